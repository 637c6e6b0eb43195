import numpy as np
import pytest

from benches import measure, transient
from crossings import phasegen_slots

VDD = 1.8
PERIOD = 1000.0
EDGE = 0.2

# chop tap of the synthetic chain, off the middle of R1 so that its two margins differ
CHOP_TAP = 26


def logic(time, intervals):
    """A logic waveform high over the given intervals (ns), with EDGE ns ramps centred on each edge."""
    volts = np.zeros_like(time)
    for rise, fall in intervals:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        volts = np.maximum(volts, VDD * (up - down))
    return volts


def chain_slots(first, second, periods=8):
    """Pulses (ns) of the phase generator's outputs with a cell delay of first in period 1 and second in period 2."""
    slots = {name: [] for name in phasegen_slots.SIGNALS}
    for index in range(periods):
        start = index * PERIOD
        delay, following = (first, second) if index % 2 == 0 else (second, first)
        phase = "ph1" if index % 2 == 0 else "ph2"
        slots["phr"].append((start + 8 * delay, start + 48 * delay))
        slots[phase].append((start + 52 * delay, start + PERIOD))
        slots[phase + "d"].append((start + 56 * delay, start + PERIOD + 4 * following))
        if index % 2 == 0:
            slots["phs"].append((start + 8 * delay, start + 48 * delay))
            slots["phc"].append((start + 18 * delay, start + 44 * delay))
        if index % 4 == 0:
            slots["chop"].append((start + CHOP_TAP * delay, start + 2 * PERIOD + CHOP_TAP * delay))
    return slots


def waves(slots, periods=8):
    time = np.arange(0, periods * PERIOD + 100, 0.02)
    return {"time": time * 1e-9, **{name: logic(time, group) for name, group in slots.items()}}


@pytest.mark.parametrize("first, second", [(0.5, 0.55), (0.55, 0.5)])
def test_figures_of_a_known_chain(first, second):
    figures = phasegen_slots.slot_figures(waves(chain_slots(first, second)), VDD)
    short, long = min(first, second), max(first, second)
    assert figures["reset_slot_ns"] == pytest.approx(40 * short, abs=0.01)
    assert figures["reset_slot_max_ns"] == pytest.approx(40 * long, abs=0.01)
    assert figures["gap_ns"] == pytest.approx(4 * short, abs=0.01)
    assert figures["gap_delayed_ns"] == pytest.approx(4 * short, abs=0.01)
    assert figures["bottom_plate_ns"] == pytest.approx(4 * short, abs=0.01)
    assert figures["phase_ns"] == pytest.approx(PERIOD - 52 * long, abs=0.01)
    assert figures["strobe_ns"] == pytest.approx(26 * first, abs=0.01)
    assert figures["sum_to_strobe_ns"] == pytest.approx(10 * first, abs=0.01)
    assert figures["strobe_to_end_ns"] == pytest.approx(4 * first, abs=0.01)
    assert figures["chop_after_reset_start_ns"] == pytest.approx((CHOP_TAP - 8) * first, abs=0.01)
    assert figures["chop_before_reset_end_ns"] == pytest.approx((48 - CHOP_TAP) * first, abs=0.01)


def test_overlap_gives_a_negative_gap():
    slots = chain_slots(0.5, 0.5)
    slots["ph1"] = [(rise, fall + 9.0) for rise, fall in slots["ph1"]]
    figures = phasegen_slots.slot_figures(waves(slots), VDD)
    assert figures["gap_ns"] == pytest.approx(4 - 9.0, abs=0.01)


def test_strobe_outside_its_slot_fails():
    slots = chain_slots(0.5, 0.5)
    slots["phc"] = [(rise, fall + 30.0) for rise, fall in slots["phc"]]
    with pytest.raises(measure.MeasureError, match="outside"):
        phasegen_slots.slot_figures(waves(slots), VDD)


def test_chop_outside_its_slot_fails():
    slots = chain_slots(0.5, 0.5)
    slots["chop"] = [(rise + PERIOD, fall + PERIOD) for rise, fall in slots["chop"]]
    with pytest.raises(measure.MeasureError, match="outside R1"):
        phasegen_slots.slot_figures(waves(slots), VDD)


def test_chop_that_never_toggles_fails():
    slots = chain_slots(0.5, 0.5)
    slots["chop"] = []
    with pytest.raises(measure.MeasureError, match="chop changes 0 times"):
        phasegen_slots.slot_figures(waves(slots), VDD)


def test_missing_pulses_fail():
    slots = chain_slots(0.5, 0.5)
    slots["ph2d"] = []
    with pytest.raises(measure.MeasureError, match="ph2d"):
        phasegen_slots.slot_figures(waves(slots), VDD)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "no_such_corner")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(transient.BenchError, match="does not exist"):
        phasegen_slots.run()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(transient.BenchError, match="SIGNOFF_DIR"):
        phasegen_slots.run()
