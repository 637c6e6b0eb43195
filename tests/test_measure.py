import dataclasses

import numpy as np
import pytest

from benches import measure
from model import loop, modulator


def test_crossings_of_a_sine_fall_on_its_zeros():
    time = np.linspace(0, 3e-6, 30001)
    wave = np.sin(2 * np.pi * 1e6 * time + 0.3)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    expected_rising = (np.arange(1, 4) - 0.3 / (2 * np.pi)) * 1e-6
    assert rising == pytest.approx(expected_rising, abs=1e-11)
    assert falling == pytest.approx(expected_rising[:3] - 0.5e-6, abs=1e-11)


def test_crossings_find_a_level_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, wave, 0.25, rising=False) == pytest.approx([1.75])


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.sample(time, np.array([0.0, 2.0, 6.0]), [0.5, 1.5]) == pytest.approx([1.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.sample(time, np.array([0.0, 2.0, 6.0]), [2.5])


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(time, wave):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, 0.5, rising=True)


def test_settle_time_counts_from_the_last_exit():
    instants = np.arange(6.0)
    assert measure.settle_time(instants, [0.05, -0.02, 0.005, 0.02, 0.004, -0.003], 0.01) == 4.0
    assert measure.settle_time(instants, [0.004, -0.003, 0.05, -0.02, 0.005, 0.002], 0.01) == 4.0
    assert measure.settle_time(instants, [0.001] * 6, 0.01) == 0.0


def test_settle_time_of_a_value_that_leaves_again_is_none():
    assert measure.settle_time(np.arange(4.0), [0.05, 0.001, 0.002, 0.03], 0.01) is None


def test_settle_time_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0], [0.0], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0], [0.0, np.nan], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([], [], 0.01)


def tanh_output(low_side, high_side, gain=1000.0):
    """An amplifier that saturates at high_side above zero and low_side below, with its incremental gain."""
    vin = np.linspace(-3e-3, 3e-3, 6001)
    scale = np.where(vin >= 0, high_side, low_side)
    output = scale * np.tanh(gain * vin / scale)
    return output, gain * (1 - (output / scale) ** 2)


def test_swing_limit_is_where_the_gain_halves():
    # The gain of a tanh stage halves at 1/sqrt(2) of its saturation level.
    output, gain = tanh_output(0.5, 0.5)
    assert measure.swing_limit(output, gain) == pytest.approx(0.5 / np.sqrt(2), rel=2e-3)


@pytest.mark.parametrize("low_side, high_side", [(0.4, 0.8), (0.8, 0.4)])
def test_swing_limit_takes_the_smaller_side(low_side, high_side):
    output, gain = tanh_output(low_side, high_side)
    assert measure.swing_limit(output, gain) == pytest.approx(0.4 / np.sqrt(2), rel=2e-3)


def test_swing_limit_needs_a_sweep_past_the_limit():
    output = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(measure.MeasureError):
        measure.swing_limit(output, np.full(101, 1000.0))
    with pytest.raises(measure.MeasureError):
        measure.swing_limit(np.linspace(0.01, 0.1, 10), np.full(10, 1000.0))


def test_rms_ratio():
    assert measure.rms_ratio([3.0, -3.0], [1.0, -1.0]) == pytest.approx(3.0)
    assert measure.rms_ratio([1.0, -1.0], [2.0, 2.0]) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.rms_ratio([1.0], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.rms([])


def test_average_of_a_pulse_train_on_uneven_points():
    # 1 uA for a tenth of each 1 us period, so 0.1 uA on average, sampled unevenly as a simulator does
    edges = np.concatenate([[k * 1e-6, k * 1e-6 + 1e-12, k * 1e-6 + 0.1e-6, k * 1e-6 + 0.1e-6 + 1e-12] for k in range(10)])
    time = np.sort(np.concatenate([edges, np.linspace(0, 10e-6, 37)]))
    wave = np.where((time % 1e-6 > 0.5e-12) & (time % 1e-6 < 0.1e-6 + 0.5e-12), 1e-6, 0.0)
    assert measure.average(time, wave, 0.0, 9e-6) == pytest.approx(0.1e-6, rel=1e-3)
    assert measure.average(time, wave, 0.05e-6, 0.1e-6) == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average(time, wave, 5e-6, 11e-6)


START, COUNTED = 32, 192


def ideal_counted(vin):
    """Counted bits and y1 of the ideal loop at a DC input, y1 from just before the first counted step."""
    bits, y1, _ = loop.run(np.full(START + COUNTED, vin))
    return bits[START:], y1[START - 1:]


@pytest.mark.parametrize("vin", [300e-6, -300e-6, 650e-6, -650e-6, -2.7e-3])
def test_incremental_input_reads_back_a_small_dc_input(vin):
    bits, y1 = ideal_counted(vin)
    tolerance = 2e-6
    assert measure.incremental_input(bits, y1, loop.K1, loop.FULL_SCALE) == pytest.approx(vin, abs=tolerance)

    # the mean alone, a swapped correction, a doubled and a halved one all miss by more
    mean = loop.FULL_SCALE * np.mean(bits)
    correction = (y1[-1] - y1[0]) / (loop.K1 * COUNTED)
    for wrong in (mean, mean - correction, mean + 2 * correction, mean + correction / 2):
        assert abs(wrong - vin) > 10 * tolerance


def test_incremental_input_of_the_chopped_model_has_no_offset():
    # 10 mV of OTA offset rides on y1 with the chop state, which is the same at both ends of an
    # even count, and unchopped it reads as -(1 + cp/cs1) offset
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=10e-3)
    cycles, vin = START + COUNTED, 400e-6
    k1 = parameters.cs1_f / parameters.ci1_f
    for chop, expected in ((modulator.alternating(cycles, first=1), vin), (None, vin - 1.2 * 10e-3)):
        bits, y1, _ = modulator.run(np.full(cycles, vin), parameters, seed=1, terms={"offsets"}, chop=chop)
        assert measure.incremental_input(bits[START:], y1[START - 1:], k1, 0.4) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("change", [
    {"bits": np.ones(191), "y1": np.zeros(192)},
    {"y1": np.zeros(192)},
    {"y1": np.zeros(194)},
    {"bits": np.ones(0), "y1": np.zeros(1)},
    {"y1": np.r_[np.zeros(192), np.nan]},
    {"bits": np.r_[np.ones(191), np.inf]},
    {"bits": np.r_[np.ones(191), 0.0]},
    {"k1": 0.0},
    {"k1": -0.5},
    {"k1": np.nan},
    {"full_scale": 0.0},
], ids=["odd", "short_y1", "long_y1", "empty", "nan_y1", "infinite_bit", "zero_bit", "zero_k1", "negative_k1",
        "nan_k1", "zero_full_scale"])
def test_incremental_input_refuses_bad_input(change):
    arguments = {"bits": np.ones(192), "y1": np.zeros(193), "k1": 0.5, "full_scale": 0.4, **change}
    with pytest.raises(measure.MeasureError):
        measure.incremental_input(**arguments)
