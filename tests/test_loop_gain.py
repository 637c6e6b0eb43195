"""Known answers for the loop-gain measurements that ota_loop and ota_cmloop include.

Each case in tests/cases is a small loop whose return ratio has a closed form. It carries the
same injection as its bench and includes the bench's own measurement file, so the formulas
tested here are the ones the sign-off figures come from.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# both measurement files sweep ac dec 40 1k 1g
SWEEP = np.logspace(3, 9, 241)

TOLERANCE = {"ugf_hz": 0.005, "margin_deg": 0.2, "gain_db": 0.01}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBLEM = re.compile(r"(?im)^\s*(error|fatal)\b|failed|no such vector|not available|undefined|invalid")


class SimulationError(Exception):
    pass


def figures(text, names):
    """The named figures printed as 'name = number'. A problem in the log or a missing name raises."""
    problems = [line.strip() for line in text.split("\n") if PROBLEM.search(line)]
    if problems:
        raise SimulationError(f"ngspice reported: {problems[:3]}")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if len(values) != 1:
            raise SimulationError(f"{name} printed {len(values)} times")
        found[name] = float(values[0])
    return found


def simulate(case, folder, names, **params):
    """Run a case with some of its .param values replaced, and read the named figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise SimulationError(f"{case} has no .param {name}")
    text = text.replace("../../benches/", f"{ROOT / 'benches'}/")
    deck = folder / case
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}: {done.stderr[-500:]}")
    return figures(done.stdout + done.stderr, names)


def expected(loop_gain):
    """UGF, phase margin and low-frequency gain of a return ratio, read the way the benches read theirs.

    The phase is continuous from its principal value at the first frequency, as ngspice's cph gives it.
    """
    gain = loop_gain(SWEEP)
    below = np.flatnonzero(np.abs(gain) < 1)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain crosses unity outside the sweep")
    low, high = SWEEP[below[0] - 1], SWEEP[below[0]]
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(np.array([middle]))[0]) > 1 else (low, middle)
    frequencies = np.append(SWEEP[: below[0]], low)
    phase = np.degrees(np.unwrap(np.angle(loop_gain(frequencies))))
    return {"ugf_hz": low, "margin_deg": 180 + phase[-1], "gain_db": 20 * np.log10(abs(gain[0]))}


def assert_close(measured, truth):
    assert measured["ugf_hz"] == pytest.approx(truth["ugf_hz"], rel=TOLERANCE["ugf_hz"])
    assert measured["margin_deg"] == pytest.approx(truth["margin_deg"], abs=TOLERANCE["margin_deg"])
    assert measured["gain_db"] == pytest.approx(truth["gain_db"], abs=TOLERANCE["gain_db"])


def assert_far(measured, wrong):
    """At least one figure lies well outside its tolerance of a wrong answer."""
    misses = [abs(measured["ugf_hz"] / wrong["ugf_hz"] - 1) / TOLERANCE["ugf_hz"],
              abs(measured["margin_deg"] - wrong["margin_deg"]) / TOLERANCE["margin_deg"],
              abs(measured["gain_db"] - wrong["gain_db"]) / TOLERANCE["gain_db"]]
    assert max(misses) > 10


# two-pole differential loop of tests/cases/loop_tian_two_pole.spice
TIAN = {"a0": 2000.0, "r1": 1e6, "c1": 159.155e-12, "rf": 100e3, "rg": 100e3, "cin": 1.59155e-12}


def tian_loop_gain(frequency, a0=TIAN["a0"], sign=1):
    """Return ratio of the amplifier: a0 through its RC pole, then the divider loaded by the input capacitance."""
    s = 2j * np.pi * frequency
    ground_leg = 1 / (1 / TIAN["rg"] + s * TIAN["cin"])
    divider = ground_leg / (TIAN["rf"] + ground_leg)
    return sign * a0 * divider / (1 + s * TIAN["r1"] * TIAN["c1"])


# common-mode two-port of tests/cases/loop_cm_two_pole.spice
CM = {"gm": 100e-6, "ro": 1e6, "co": 1e-12, "cc": 150e-15, "cg": 100e-15, "rgate": 300e3, "cgate": 1e-12}


def cm_loop_gain(frequency, gm=CM["gm"], sign=1):
    """Return ratio of the sinks from the nodal equations, with a test current in their place."""
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * np.pi * f
        output = 1 / CM["ro"] + s * (CM["co"] + CM["cc"])
        # nodes outp, outn, cmfb, gate
        nodal = np.array([
            [output, 0, -s * CM["cc"], 0],
            [0, output, -s * CM["cc"], 0],
            [-s * CM["cc"], -s * CM["cc"], s * (2 * CM["cc"] + CM["cg"]) + 1 / CM["rgate"], -1 / CM["rgate"]],
            [0, 0, -1 / CM["rgate"], 1 / CM["rgate"] + s * CM["cgate"]],
        ])
        # 1 A drawn from the outputs, half from each, as the sinks draw theirs
        voltages = np.linalg.solve(nodal, np.array([-0.5, -0.5, 0, 0]))
        result.append(-sign * gm * voltages[3])
    return np.array(result)


TIAN_NAMES = ["loop_ugf_hz_1", "phase_margin_deg", "loop_gain_db"]
CM_NAMES = ["cm_ugf_hz_1", "phase_margin_deg", "cm_loop_gain_db"]


def as_loop(found, names):
    return dict(zip(["ugf_hz", "margin_deg", "gain_db"], (found[name] for name in names)))


@pytest.mark.parametrize("sign", [1, -1])
def test_tian_injection_gives_the_return_ratio(tmp_path, sign):
    measured = as_loop(simulate("loop_tian_two_pole.spice", tmp_path, TIAN_NAMES, sign=sign), TIAN_NAMES)
    assert_close(measured, expected(lambda f: tian_loop_gain(f, sign=sign)))
    assert_far(measured, expected(lambda f: tian_loop_gain(f, a0=2 * TIAN["a0"], sign=sign)))
    assert_far(measured, expected(lambda f: tian_loop_gain(f, sign=-sign)))


@pytest.mark.parametrize("sign", [1, -1])
def test_common_mode_two_port_gives_the_return_ratio(tmp_path, sign):
    measured = as_loop(simulate("loop_cm_two_pole.spice", tmp_path, CM_NAMES, sign=sign), CM_NAMES)
    assert_close(measured, expected(lambda f: cm_loop_gain(f, sign=sign)))
    assert_far(measured, expected(lambda f: cm_loop_gain(f, gm=2 * CM["gm"], sign=sign)))
    assert_far(measured, expected(lambda f: cm_loop_gain(f, sign=-sign)))


def test_common_mode_case_holds_its_fixtures(tmp_path):
    found = simulate("loop_cm_two_pole.spice", tmp_path, ["cm_error_mv", "fixture_error_mv"])
    assert abs(found["cm_error_mv"]) < 1e-6
    assert found["fixture_error_mv"] < 1e-6


def test_figures_refuse_a_failed_measure():
    with pytest.raises(SimulationError):
        figures("meas ac loop_ugf_hz_1 when tian_mag=1 failed!\nloop_ugf_hz_1 = 1e6\n", ["loop_ugf_hz_1"])


def test_figures_refuse_a_missing_or_garbled_value():
    with pytest.raises(SimulationError):
        figures("phase_margin_deg = 60\n", ["loop_gain_db"])
    with pytest.raises(SimulationError):
        figures("phase_margin_deg = sixty\n", ["phase_margin_deg"])
    with pytest.raises(SimulationError):
        figures("phase_margin_deg = 60\nphase_margin_deg = 61\n", ["phase_margin_deg"])


def test_a_case_without_the_parameter_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        simulate("loop_tian_two_pole.spice", tmp_path, TIAN_NAMES, gain=3)
