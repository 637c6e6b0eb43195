import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import decimate, modulator, spectrum

CASES = Path(__file__).resolve().parent / "cases"
OFFSET = 10e-3


def test_no_chop_is_the_unchopped_model_bit_for_bit():
    # the record was written by the model before it knew the chopper
    record = json.loads((CASES / "model_unchopped.json").read_text())
    parameters = dataclasses.replace(modulator.nominal(), **record["parameters"])
    u = record["amplitude_v"] * np.sin(2 * np.pi * record["tone_hz"] / 256e3 * np.arange(record["cycles"]))
    for chop in ({}, {"chop": None}):
        bits, y1, y2 = modulator.run(u, parameters, record["seed"], y1_start=record["y1_start"],
                                     y2_start=record["y2_start"], **chop)
        assert bits.tolist() == record["bits"]
        assert y1.tolist() == record["y1"] and y2.tolist() == record["y2"]


def test_alternating_states():
    assert modulator.alternating(5).tolist() == [0, 1, 0, 1, 0]
    assert modulator.alternating(4, first=1).tolist() == [1, 0, 1, 0]
    assert len(modulator.alternating(0)) == 0
    for first in (2, -1, True, 0.5):
        with pytest.raises(ValueError):
            modulator.alternating(4, first)


@pytest.mark.parametrize("chop", [
    [0, 1, 0],
    [0, 1, 0, 1, 0],
    [0, 1, 2, 1],
    [0, -1, 0, 1],
    [0, 0.5, 0, 1],
    [0, math.nan, 0, 1],
    ["0", "1", "0", "1"],
    [[0, 1], [0, 1]],
], ids=["short", "long", "two", "minus_one", "half", "nan", "text", "two_rows"])
def test_bad_chop_states_fail(chop):
    with pytest.raises(ValueError):
        modulator.run(np.zeros(4), modulator.nominal(), seed=1, chop=chop)


def test_chop_states_as_sampled_are_accepted():
    # a bench hands over floats or booleans of 0 and 1
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=OFFSET)
    runs = [modulator.run(np.full(8, 0.1), parameters, seed=1, chop=states)
            for states in ([1, 0] * 4, np.array([1.0, 0.0] * 4), np.array([True, False] * 4))]
    for other in runs[1:]:
        assert all(np.array_equal(ours, theirs) for ours, theirs in zip(runs[0], other))


def test_chopped_offset_reaches_the_comparator_by_hand():
    # Offsets alone, 10 mV, nominal k1 = 1/2, k2 = 1/4, a1 = 2, a2 = 8, cp/cs1 = 0.2, cp/cs2 = 1.
    # States 1, 0 give signs -1, +1, so vx = +10 mV in cycle 0 and -10 mV in cycle 1, and the
    # cycle before is taken in state 0 with vx = -10 mV.
    # Cycle 0: u = 0.1 decides v = +1, then
    #   y1 = 0 + 0.5 (0.1 - 0.4 + 1.2 * 0.01) + (0.01 + 0.01) = -0.144 + 0.02 = -0.124
    #   y2 = 0 + 0.25 (-0.124 + 2 * 0.01) + 0.02 = -0.026 + 0.02 = -0.006
    # The charge states are y - vx: -0.134 and -0.016, so the comparator of cycle 1 sees
    #   0.35 + 2 (-0.134) + 8 (-0.016) = -0.046 from them
    #   0.35 + 2 (-0.124) + 8 (-0.006) = +0.054 from the outputs, 10 vx = +0.1 more, so v = +1.
    # Cycle 1: y1 = -0.124 + 0.5 (0.35 - 0.4 - 0.012) - 0.02 = -0.175
    #          y2 = -0.006 + 0.25 (-0.175 - 0.02) - 0.02 = -0.07475
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=OFFSET)
    bits, y1, y2 = modulator.run([0.1, 0.35], parameters, seed=1, terms={"offsets"}, chop=[1, 0])
    assert bits.tolist() == [1.0, 1.0]
    assert y1 == pytest.approx([-0.124, -0.175], abs=1e-12)
    assert y2 == pytest.approx([-0.006, -0.07475], abs=1e-12)
    assert 0.35 + 2 * y1[0] + 8 * y2[0] == pytest.approx(0.054, abs=1e-12)


def test_chopped_offset_is_clipped_with_the_output():
    # the charge state of y1 reaches -0.134 in the case above, the output only -0.124
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=OFFSET, swing_v=0.13)
    _, y1, _ = modulator.run([0.1], parameters, seed=1, terms={"offsets", "clipping"}, chop=[1])
    assert y1[0] == pytest.approx(-0.124, abs=1e-12)

    # clipped at 0.12, y2 = 0.25 (-0.12 + 0.02) + 0.02 = -0.005
    parameters = dataclasses.replace(parameters, swing_v=0.12)
    _, y1, y2 = modulator.run([0.1], parameters, seed=1, terms={"offsets", "clipping"}, chop=[1])
    assert y1[0] == -0.12
    assert y2[0] == pytest.approx(-0.005, abs=1e-12)


def test_unchopped_offset_by_hand():
    # u = 0.1, v = +1: y1 = 0.5 (0.1 - 0.4 - 1.2 * 0.01) = -0.156, y2 = 0.25 (-0.156 - 2 * 0.01) = -0.044
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=OFFSET)
    _, y1, y2 = modulator.run([0.1], parameters, seed=1, terms={"offsets"})
    assert (y1[0], y2[0]) == pytest.approx((-0.156, -0.044), abs=1e-12)


def test_chop_signs_multiply_the_offset_and_flicker():
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=OFFSET, comparator_offset_v=0.02)
    signs = modulator.chop_signs(modulator.alternating(4096, first=1), 4096)
    assert signs[:4].tolist() == [-1.0, 1.0, -1.0, 1.0]
    for term in ("offsets", "ota_flicker"):
        plain = modulator.noise_sequences(parameters, 4096, seed=3, terms={term})
        chopped = modulator.noise_sequences(parameters, 4096, seed=3, terms={term}, signs=signs)
        assert np.array_equal(chopped[0], signs * plain[0]) and np.array_equal(chopped[1], signs * plain[1])
        assert np.array_equal(chopped[2], plain[2])


def decimated_mean(parameters, vin, cycles, chop):
    states = modulator.alternating(cycles) if chop else None
    bits, _, _ = modulator.run(np.full(cycles, vin), parameters, seed=1, chop=states)
    return float(np.mean(decimate.sinc3(bits)[2:])) * parameters.full_scale_v


@pytest.mark.parametrize("vin", [0.1, -0.23])
def test_chopping_removes_the_offset_from_the_decimated_mean(vin):
    cycles = 2 ** 17
    clean = modulator.nominal()
    offset = dataclasses.replace(clean, ota_offset_v=OFFSET)

    chopped = decimated_mean(offset, vin, cycles, True) - decimated_mean(clean, vin, cycles, True)
    assert abs(chopped) < 1e-6

    # without the chopper it is back, opposite to the offset and scaled by (1 + cp/cs1)
    unchopped = decimated_mean(offset, vin, cycles, False) - decimated_mean(clean, vin, cycles, False)
    assert unchopped == pytest.approx(-(1 + clean.cp_f / clean.cs1_f) * OFFSET, rel=2e-3)
    assert unchopped == pytest.approx(modulator.input_offset(offset), rel=2e-3)
    assert modulator.input_offset(offset, chop=True) == 0.0


@pytest.fixture(scope="module")
def flicker_powers():
    # Raised far above quantization, so that even the chopped remainder stands above the
    # quantization noise, which moves by about 15 % between runs whose bits differ.
    parameters = dataclasses.replace(modulator.nominal(), ota_flicker_v2=1e-8)
    powers = {}
    for chop in (False, True):
        quantization = spectrum.sndr_run(parameters, -20.0, 2 ** 17, terms=set(), chop=chop)["decimated"].noise_v2
        total = spectrum.sndr_run(parameters, -20.0, 2 ** 17, terms={"ota_flicker"}, chop=chop)["decimated"].noise_v2
        powers[chop] = total - quantization
    return parameters, powers


def test_chopping_takes_the_flicker_noise_out_of_the_band(flicker_powers):
    parameters, powers = flicker_powers
    assert powers[True] > 0
    assert 10 * math.log10(powers[False] / powers[True]) >= 20
    assert 0.7 < powers[True] / modulator.inband_noise(parameters, chop=True)["ota_flicker"] < 1.45


def test_unchopped_flicker_noise_is_back(flicker_powers):
    parameters, powers = flicker_powers
    assert 0.7 < powers[False] / modulator.inband_noise(parameters)["ota_flicker"] < 1.45


def test_chopped_inband_noise_moves_only_the_flicker():
    parameters = modulator.nominal()
    plain, chopped = modulator.inband_noise(parameters), modulator.inband_noise(parameters, chop=True)
    assert list(chopped) == list(plain) == list(modulator.NOISE_TERMS)
    for name in modulator.NOISE_TERMS:
        if name != "ota_flicker":
            assert chopped[name] == plain[name]
    # integrator 1's share, 1/f moved to fs/2 - f, from 10 Hz to 1 kHz
    first = 1e-11 * 1.2 ** 2 * math.log((128e3 - 10) / (128e3 - 1e3))
    assert chopped["ota_flicker"] == pytest.approx(first, rel=1e-3)
    assert 10 * math.log10(plain["ota_flicker"] / chopped["ota_flicker"]) == pytest.approx(27.7, abs=0.1)
