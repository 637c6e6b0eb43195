import dataclasses
import types

import numpy as np
import pytest

from benches import measure, mod_dc, transient
from model import loop, modulator

VDD = 1.8
PERIOD = transient.CLOCK_PERIOD


def pulses(time, starts, stops):
    """A logic waveform high from each start to its stop, with 0.2 ns edges."""
    corners = np.sort(np.concatenate([starts, starts + 0.2e-9, stops, stops + 0.2e-9]))
    levels = np.tile([0.0, VDD, VDD, 0.0], len(starts))
    return np.interp(time, corners, levels)


def waveform(y1, y2, bits, states=None, step=0.5e-9):
    """Phases, outputs, dout and chop as the modulator gives them: y1 held late in each P1, y2 late in each P2.

    chop changes 10 ns into each cycle, inside R1.
    """
    cycles = len(bits)
    states = np.zeros(cycles) if states is None else np.asarray(states, dtype=float)
    time = np.arange(0, cycles * 2 * PERIOD + PERIOD, step)
    p1_start = np.arange(cycles) * 2 * PERIOD + 26e-9
    p1_end = np.arange(cycles) * 2 * PERIOD + PERIOD
    p2_start, p2_end = p1_start + PERIOD, p1_end + PERIOD
    corners, levels = [], []
    for start, end, value in [*zip(p1_start, p1_end, y1), *zip(p2_start, p2_end, y2)]:
        corners += [start, start + 100e-9, end + 1e-9, end + 5e-9]
        levels += [0.0, value, value, 0.0]
    order = np.argsort(corners)
    output = np.interp(time, np.array(corners)[order], np.array(levels)[order])
    dout = np.interp(time, np.repeat(p1_end, 2) + np.tile([0.1e-9, 0.3e-9], cycles),
                     np.repeat(np.where(bits > 0, VDD, 0.0), 2))
    chop_edges = np.arange(cycles) * 2 * PERIOD + 10e-9
    chop = np.interp(time, np.repeat(chop_edges, 2) + np.tile([0.0, 0.2e-9], cycles),
                     np.r_[0.0, np.repeat(states * VDD, 2)[:-1]])
    return {"time": time, "v(xmod.outp)": VDD / 2 + output / 2, "v(xmod.outn)": VDD / 2 - output / 2,
            "v(ph1)": pulses(time, p1_start, p1_end), "v(ph2)": pulses(time, p2_start, p2_end),
            "v(dclk)": pulses(time, p1_end, p2_end), "v(dout)": dout, "v(chop)": chop}


def test_integrator_samples_take_each_integrator_at_the_end_of_its_phase():
    y1 = np.array([0.11, -0.23, 0.31, 0.05])
    y2 = np.array([-0.02, 0.07, -0.13, 0.17])
    bits = np.array([1.0, -1.0, -1.0, 1.0])
    got_y1, got_y2, got_bits, got_states = mod_dc.integrator_samples(waveform(y1, y2, bits, [1, 0, 0, 1]), VDD, 4)
    assert got_y1 == pytest.approx(y1, abs=1e-9)
    assert got_y2 == pytest.approx(y2, abs=1e-9)
    assert list(got_bits) == list(bits)
    assert list(got_states) == [1, 0, 0, 1]


def test_chop_state_is_the_one_of_its_own_cycle():
    # chop toggles in R1, just before the P1 whose end samples it
    states = modulator.alternating(6, first=1)
    *_, got_states = mod_dc.integrator_samples(waveform(np.zeros(6), np.zeros(6), np.ones(6), states), VDD, 6)
    assert list(got_states) == list(states)


def test_integrator_samples_refuse_a_short_run():
    wave = waveform(np.zeros(3), np.zeros(3), np.ones(3))
    with pytest.raises(transient.BenchError):
        mod_dc.integrator_samples(wave, VDD, 4)


def circuit(vin, **wrong):
    """An ideal loop with a fault in it, standing in for the transistor modulator over the whole run."""
    _, y1, y2 = loop.run(np.full(mod_dc.START + mod_dc.COUNTED, vin), **wrong)
    return y1, y2


@pytest.mark.parametrize("vin", [-0.3, -0.2, 0.0, 0.2, 0.3])
def test_rms_ratios_of_a_sound_loop_are_one(vin):
    assert mod_dc.rms_ratios(vin, *circuit(vin)) == pytest.approx((1.0, 1.0))


def test_rms_ratios_follow_the_circuit_into_another_limit_cycle():
    # Started from another state, the loop at 0.2 V settles into a limit cycle with 1.76 times the
    # y2 rms of the one reached from zero, and the reference must follow it there.
    _, y1, y2 = loop.run(np.full(mod_dc.START + mod_dc.COUNTED, 0.2), y1_start=-0.05, y2_start=-0.025)
    zero_start = loop.dc(0.2, mod_dc.START, mod_dc.COUNTED)["y2_rms"]
    assert np.sqrt(np.mean(y2[mod_dc.START:] ** 2)) / zero_start == pytest.approx(1.756, abs=0.01)
    assert mod_dc.rms_ratios(0.2, y1, y2) == pytest.approx((1.0, 1.0))


def test_rms_ratios_restart_the_reference_from_the_circuit_each_window():
    # A circuit that leaves its limit cycle for another one at a window's start, as a lossy loop can
    # while the lossless ideal loop walks on, is followed there by the reference.
    first = mod_dc.START + mod_dc.WINDOW
    _, y1_a, y2_a = loop.run(np.full(first, 0.2))
    y1_a[-1], y2_a[-1] = -0.05, -0.025
    _, y1_b, y2_b = loop.run(np.full(mod_dc.COUNTED - mod_dc.WINDOW, 0.2), y1_start=-0.05, y2_start=-0.025)
    y1, y2 = np.concatenate([y1_a, y1_b]), np.concatenate([y2_a, y2_b])
    assert mod_dc.rms_ratios(0.2, y1, y2) == pytest.approx((1.0, 1.0), abs=0.01)
    _, _, single = loop.run(np.full(mod_dc.COUNTED, 0.2), y1_start=y1[mod_dc.START - 1], y2_start=y2[mod_dc.START - 1])
    circuit_rms = np.sqrt(np.mean(y2[mod_dc.START:] ** 2))
    assert circuit_rms / np.sqrt(np.mean(single ** 2)) > 1.2


def test_the_reference_covers_the_counted_cycles_in_whole_windows():
    assert mod_dc.COUNTED % mod_dc.WINDOW == 0
    bits, y1, y2 = mod_dc.ideal_reference(0.2, *loop.run(np.full(mod_dc.START + mod_dc.COUNTED, 0.2))[1:])
    assert len(bits) == len(y1) == len(y2) == mod_dc.COUNTED


@pytest.mark.parametrize("vin", [-0.3, -0.2, 0.0, 0.2, 0.3])
def test_rms_ratios_see_a_dead_second_integrator(vin):
    assert mod_dc.rms_ratios(vin, *circuit(vin, k2=0.0))[1] == 0.0


@pytest.mark.parametrize("vin", [-0.2, 0.2])
def test_rms_ratios_see_a_missing_first_adder_weight(vin):
    assert mod_dc.rms_ratios(vin, *circuit(vin, a1=0.0))[0] > 1.4


@pytest.mark.parametrize("vin", [-0.3, 0.3])
@pytest.mark.parametrize("wrong", [{"a2": 16.0}, {"a1": 4.0}])
def test_rms_ratios_see_a_doubled_adder_weight_at_overload(vin, wrong):
    assert mod_dc.rms_ratios(vin, *circuit(vin, **wrong))[1] > 1.4


@pytest.mark.xfail(strict=True, reason="listed miss: a halved second adder weight leaves the y2 rms at +-0.3 V unchanged")
@pytest.mark.parametrize("vin", [-0.3, 0.3])
def test_rms_ratios_see_a_halved_second_adder_weight_at_overload(vin):
    assert mod_dc.rms_ratios(vin, *circuit(vin, a2=4.0))[1] < 0.7


@pytest.mark.parametrize("vin", [-0.2, 0.0, 0.2])
def test_rms_ratios_miss_a_wrong_adder_weight_at_the_locked_inputs(vin):
    # a blind spot entered in the design review: these limit cycles do not move with the weights
    for wrong in ({"a2": 16.0}, {"a2": 4.0}, {"a1": 4.0}):
        assert mod_dc.rms_ratios(vin, *circuit(vin, **wrong)) == pytest.approx((1.0, 1.0))


def stepped(k1=0.5, k2=0.25, previous=0.0, vin=0.1, pattern=None):
    """Integrator samples built from the step equations with a Cs1 that keeps a share of the last DAC level."""
    cycles = mod_dc.START + mod_dc.COUNTED
    bits = np.where(np.random.default_rng(7).random(cycles) < 0.5, 1.0, -1.0) if pattern is None else pattern
    y1, y2 = np.zeros(cycles), np.zeros(cycles)
    for n in range(1, cycles):
        y1[n] = y1[n - 1] + k1 * (vin - loop.FULL_SCALE * bits[n]) + k1 * previous * loop.FULL_SCALE * bits[n - 1]
        y2[n] = y2[n - 1] + k2 * y1[n]
    return y1, y2, bits


def test_step_regression_finds_the_loop_coefficients():
    steps = mod_dc.step_regression(*stepped(k1=0.55, k2=0.2))
    assert steps["k1"] == pytest.approx(0.55, rel=1e-9)
    assert steps["k2"] == pytest.approx(0.2, rel=1e-9)
    assert steps["previous_bit_share"] == pytest.approx(0.0, abs=1e-9)


def test_step_regression_sees_a_sampling_capacitor_that_keeps_the_last_bit():
    # keeping 10 % of the last DAC level converts with no error, so only the regression sees it
    steps = mod_dc.step_regression(*stepped(previous=0.1))
    assert steps["k1"] == pytest.approx(0.5, rel=1e-9)
    assert steps["previous_bit_share"] == pytest.approx(-0.1, rel=1e-9)


def test_step_regression_on_the_ideal_loop():
    bits, y1, y2 = loop.run(np.full(mod_dc.START + mod_dc.COUNTED, 0.2))
    steps = mod_dc.step_regression(y1, y2, bits)
    assert (steps["k1"], steps["k2"]) == pytest.approx((loop.K1, loop.K2), rel=1e-9)


def test_step_regression_refuses_an_alternating_bit_pattern():
    cycles = mod_dc.START + mod_dc.COUNTED
    with pytest.raises(measure.MeasureError):
        mod_dc.step_regression(*stepped(vin=0.0, pattern=np.tile([1.0, -1.0], cycles // 2)))


def test_step_regression_refuses_a_short_run():
    y1, y2, bits = stepped()
    with pytest.raises(transient.BenchError):
        mod_dc.step_regression(y1[:-1], y2[:-1], bits[:-1])


def quiet(**change):
    """Nominal parameters with the noise terms negligible, so that two runs of the model decide alike."""
    return dataclasses.replace(modulator.nominal(), temperature_k=1e-6, ota_thermal_v2_hz=0.0, ota_flicker_v2=0.0,
                               **change)


def test_model_reference_follows_the_circuit_chop_states():
    # the model itself with 10 mV of offset stands in for the chopped circuit, started in state 1 after reset
    parameters = quiet(ota_offset_v=10e-3)
    cycles, vin = mod_dc.START + mod_dc.COUNTED, 0.2
    states = modulator.alternating(cycles, first=1)
    bits, y1, y2 = modulator.run(np.full(cycles, vin), parameters, seed=3, chop=states)
    counted = slice(mod_dc.START, cycles)

    model_bits, model_y1, model_y2 = mod_dc.model_reference(vin, y1, y2, parameters, states[counted])
    assert np.array_equal(model_bits, bits[counted])
    assert model_y1 == pytest.approx(y1[counted], abs=1e-5)
    assert model_y2 == pytest.approx(y2[counted], abs=1e-5)

    # states one cycle late, or none at all, leave the reference far from the circuit
    for wrong in (states[mod_dc.START - 1:cycles - 1], None):
        _, wrong_y1, _ = mod_dc.model_reference(vin, y1, y2, parameters, wrong)
        assert np.max(np.abs(wrong_y1 - y1[counted])) > 0.01


def test_model_reference_refuses_states_of_another_length():
    y1 = y2 = np.zeros(mod_dc.START + mod_dc.COUNTED)
    with pytest.raises(ValueError):
        mod_dc.model_reference(0.0, y1, y2, quiet(), modulator.alternating(mod_dc.COUNTED + 1))


@pytest.mark.parametrize("vin", [-0.2, 300e-6, 0.0, 0.2])
@pytest.mark.parametrize("offset", [0.0, 2.7e-3, -1.1e-3])
def test_input_offset_of_a_loop_with_a_planted_offset(vin, offset):
    # the circuit converts vin + offset, so the estimate less vin is the offset, to within far less than 1 uV
    bits, y1, _ = loop.run(np.full(mod_dc.START + mod_dc.COUNTED, vin + offset))
    assert mod_dc.input_offset(vin, y1, bits, loop.K1) == pytest.approx(offset, abs=1e-9)


def test_input_offset_of_the_chopped_model():
    # 10 mV of OTA offset is gone chopped and reads -(1 + cp/cs1) 10 mV unchopped
    parameters = quiet(ota_offset_v=10e-3)
    cycles, vin = mod_dc.START + mod_dc.COUNTED, 0.0
    k1 = parameters.cs1_f / parameters.ci1_f
    found = {}
    for mode, chop in (("chopped", modulator.alternating(cycles, first=1)), ("unchopped", None)):
        bits, y1, _ = modulator.run(np.full(cycles, vin), parameters, seed=3, terms={"offsets"}, chop=chop)
        found[mode] = mod_dc.input_offset(vin, y1, bits, k1)
    assert found["chopped"] == pytest.approx(0.0, abs=1e-12)
    assert found["unchopped"] == pytest.approx(-12e-3, abs=1e-12)


def test_input_offset_refuses_a_short_run():
    bits, y1, _ = loop.run(np.full(mod_dc.START + mod_dc.COUNTED - 1, 0.0))
    with pytest.raises(measure.MeasureError):
        mod_dc.input_offset(0.0, y1, bits, loop.K1)


def test_counted_cycles_are_even():
    assert mod_dc.COUNTED % 2 == 0


@pytest.mark.parametrize("mode", ["1", "0"])
def test_main_runs_in_the_chop_mode_and_prints_the_offset(mode, monkeypatch, tmp_path, capsys):
    # the model with 2 mV of offset stands in for the transistor run at 0 V, its finite gain
    # raised so that the offset alone moves the estimate
    chopped = mode == "1"
    parameters = quiet(ota_offset_v=2e-3, ota_gain=1e9)
    cycles = mod_dc.START + mod_dc.COUNTED
    states = modulator.alternating(cycles, first=1) if chopped else np.zeros(cycles, dtype=int)
    bits, y1, y2 = modulator.run(np.zeros(cycles), parameters, seed=3, chop=states if chopped else None)
    wave = waveform(y1, y2, bits, states, step=1e-9)
    release = transient.CLOCK_DELAY + 2 * transient.CLOCK_PERIOD + 100e-9
    wave["time"] = wave["time"] + release
    decks = []

    monkeypatch.setenv("SIGNOFF_VIN", "0")
    monkeypatch.setenv("SIGNOFF_CHOP", mode)
    monkeypatch.setattr(transient.Conditions, "from_environment",
                        classmethod(lambda cls: types.SimpleNamespace(corner="tt", vdd=VDD, folder=tmp_path)))
    monkeypatch.setattr(mod_dc.model_params, "simulate", lambda conditions: (parameters, {}))
    monkeypatch.setattr(transient, "deck", lambda *arguments, **options: decks.append((arguments, options)) or "deck")
    monkeypatch.setattr(transient, "simulate", lambda *arguments: "")
    monkeypatch.setattr(transient, "read_table", lambda path, names: {name: wave[name] for name in ["time", *names]})
    mod_dc.main()

    assert decks[0][1]["chopped"] is chopped and "v(chop)" in decks[0][0][4]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["chopped"] == float(chopped)
    assert figures["model_error_fs"] == 0.0
    expected = 0.0 if chopped else -1.2 * 2e-3 * 1e6
    assert figures["offset_uv"] == pytest.approx(expected, abs=0.5)
    assert figures["offset_abs_uv"] == pytest.approx(abs(expected), abs=0.5)
