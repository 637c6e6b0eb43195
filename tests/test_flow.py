import pytest

from benches import flow
from benches.transient import BenchError

# early arrivals (ns) of a chain of 0.35 ns cells after a 0.4 ns clock-to-q, falling 2 % faster,
# and of the chop register 0.3 ns (rise) and 0.25 ns (fall) after tap 28 rises
CELL = 0.35
CHOP_RISE = 0.4 + 28 * CELL + 0.3
CHOP_FALL = 0.4 + 28 * CELL + 0.25
CHOP = (f"{CHOP_RISE:.6f}", f"{CHOP_FALL:.6f}")


def timing_log(skip=None, setup="1460.9713", hold="0.2287", chop=CHOP):
    lines = ["[INFO ODB-0227] LEF file", f"worst slack max {setup}", f"worst slack min {hold}",
             "stages = 56", "register = q$_DFF_PN0_/Q", "chop register = _210_/Q"]
    for edge, arrival in zip(("rise", "fall"), chop):
        if ("chop", edge) != skip:
            lines.append(f"chop {edge} = {arrival}")
    for tap in flow.TAPS:
        for edge, scale in (("rise", 1.0), ("fall", 0.98)):
            if (tap, edge) != skip:
                lines.append(f"tap {tap} {edge} = {0.4 + tap * CELL * scale:.6f}")
    return "\n".join(lines) + "\n"


def test_timing_and_slots_are_read():
    found = flow.parse_timing(timing_log())
    assert found["setup"] == pytest.approx(1460.9713)
    assert found["hold"] == pytest.approx(0.2287)
    assert found["stages"] == 56
    lengths = flow.slots(found["taps"])
    assert lengths["reset_slot"] == pytest.approx(40 * CELL * 0.98, abs=1e-5)
    assert lengths["nonoverlap_before_reset"] == pytest.approx(8 * CELL * 0.98, abs=1e-5)
    assert lengths["nonoverlap_after_reset"] == pytest.approx(4 * CELL * 0.98, abs=1e-5)
    assert lengths["bottom_plate_delay"] == pytest.approx(4 * CELL * 0.98, abs=1e-5)
    assert lengths["strobe_delay"] == pytest.approx(10 * CELL * 0.98, abs=1e-5)


def test_chop_edge_within_the_first_reset_slot():
    found = flow.parse_timing(timing_log())
    assert found["chop"] == pytest.approx({"rise": CHOP_RISE, "fall": CHOP_FALL})
    margins = flow.chop_margins(found["taps"], found["chop"])
    assert margins["chop_after_reset_start"] == pytest.approx(20 * CELL + 0.25, abs=1e-5)
    assert margins["chop_before_reset_end"] == pytest.approx(20 * CELL - 0.3, abs=1e-5)


def test_chop_edge_ahead_of_its_tap_fails():
    # an unpropagated chop clock leaves only the register's own delay
    found = flow.parse_timing(timing_log(chop=("0.3", "0.25")))
    with pytest.raises(BenchError, match="before tap 28"):
        flow.chop_margins(found["taps"], found["chop"])


@pytest.mark.parametrize("log", [
    timing_log(skip=(48, "fall")),
    timing_log(skip=(28, "rise")),
    timing_log(skip=("chop", "fall")),
    timing_log(chop=("0.3", "nan")),
    timing_log() + f"chop rise = {CHOP_RISE}\n",
    timing_log(setup="INF"),
    timing_log(hold="nan"),
    timing_log().replace("stages = 56\n", ""),
    timing_log() + "worst slack max 3.0\n",
    "",
])
def test_incomplete_timing_fails(log):
    with pytest.raises(BenchError):
        flow.parse_timing(log)


def test_route_violations_take_the_last_count_and_the_report():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log, "") == 0
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n"
    assert flow.route_violations(log, report) == 2
    with pytest.raises(BenchError):
        flow.route_violations("[INFO DRT-0195] Start detail routing.\n", "")


def test_missing_routed_design_asks_for_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "ODB", tmp_path / "6_final.odb")
    with pytest.raises(BenchError, match="run make flow"):
        flow.run()
