import subprocess
from pathlib import Path

import pytest

from benches import logic, logic_power
from benches.transient import BenchError


def test_verdict_is_read():
    assert logic.read_figure("failures = 0\n", "failures") == 0
    assert logic.read_figure("\nunknown_outputs = 3\n", "unknown_outputs") == 3
    text = "VCD info: dumpfile /tmp/run/a.vcd opened for output.\nfailures = 2\n"
    assert logic.read_figure(text, "failures", ignore=[logic.VCD_NOTE]) == 2


@pytest.mark.parametrize("text", [
    "",
    "failures =\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nphasegen_tb.sv:12: $finish called at 5 (1ps)\n",
    "unknown_outputs = 0\n",
])
def test_missing_or_garbled_verdict_fails(text):
    with pytest.raises(BenchError):
        logic.read_figure(text, "failures")


def test_vcd_note_is_an_error_unless_allowed():
    with pytest.raises(BenchError, match="unparsed"):
        logic.read_figure("VCD info: dumpfile a.vcd opened for output.\nfailures = 0\n", "failures")


def power_log(annotated=224, unannotated=0, chain="5.11019e+05 0.499 vcd",
              total="1.158959e-06 4.160677e-07 4.095419e-10 1.575436e-06 100.0%"):
    return "\n".join([
        f"vcd           {annotated}",
        f"unannotated     {unannotated}",
        f"chain input activity = {chain}",
        "Group                    Internal    Switching      Leakage        Total",
        "Sequential           1.077178e-07 2.118344e-08 3.781829e-11 1.289391e-07   8.3%",
        f"Total                {total}",
        "",
    ])


def test_power_is_read():
    assert logic_power.read_power(power_log()) == pytest.approx(1.575436e-06)


@pytest.mark.parametrize("changes", [
    {"annotated": 0},
    {"unannotated": 3},
    {"chain": "0.00000e+00 0.000 propagated"},
    {"chain": "5.11019e+05 0.499 propagated"},
    {"chain": "2.0e+05 0.5 vcd"},
    {"total": "1e-06 4e-07 4e-10 9e-06 100.0%"},
    {"total": "1e-06 4e-07 4e-10 nan 100.0%"},
    {"total": "garbled"},
])
def test_power_without_its_activity_or_total_fails(changes):
    with pytest.raises(BenchError):
        logic_power.read_power(power_log(**changes))


# The benches on the RTL, and on patched copies of it that each must fail
def run_bench(folder, rtl=logic.RTL):
    model = logic.delay_model(folder)
    return {name: logic.read_figure(logic.simulate(folder, testbench, top, model, rtl=rtl), name)
            for name, testbench, top in logic.BENCHES}


def patched(folder, changes):
    text = logic.RTL.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in the RTL exactly once"
        text = text.replace(old, new)
    copy = folder / "rtl" / "phasegen.sv"
    copy.parent.mkdir()
    copy.write_text(text)
    return copy


def test_rtl_passes(tmp_path):
    assert run_bench(tmp_path) == {"failures": 0, "unknown_outputs": 0}


CHOP = "chop <= chop_en & !chop;"
RELEASE = "localparam int ChopRelease = 28;"


@pytest.mark.parametrize("changes", [
    # chop switches in R2
    [("posedge chain[ChopRelease]", "negedge chain[ChopRelease]")],
    # chop keeps toggling after chop_en falls
    [(CHOP, "chop <= !chop;")],
    # chop stays crossed after chop_en falls
    [(CHOP, "chop <= chop_en ? !chop : chop;")],
    # chop_en taken at the clock edge, ahead of the release
    [("  // chop state\n",
      "  logic mode;\n  always_ff @(posedge clk) mode <= chop_en;\n  // chop state\n"),
     (CHOP, "chop <= mode & !chop;")],
    # released before R1, 1.1 ns into it and 1.1 ns before its end
    [(RELEASE, "localparam int ChopRelease = 4;")],
    [(RELEASE, "localparam int ChopRelease = 10;")],
    [(RELEASE, "localparam int ChopRelease = 46;")],
], ids=["in_r2", "ignores_chop_en", "holds_when_disabled", "mode_at_clock", "before_r1",
        "early_in_r1", "late_in_r1"])
def test_chop_faults_fail_the_bench(tmp_path, changes):
    figures = run_bench(tmp_path, patched(tmp_path, changes))
    assert figures["failures"] > 0


def test_chop_without_reset_is_unknown(tmp_path):
    rtl = patched(tmp_path, [("if (!rst_n) chop <= 1'b0;", "if (!rst_n) chop <= chop;")])
    assert run_bench(tmp_path, rtl)["unknown_outputs"] == 2


def test_planted_fault_applies_and_fails(tmp_path):
    patch = Path(__file__).parent / "faults" / "phasegen_reset_overlaps_phase.patch"
    copy = patched(tmp_path, [])
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert run_bench(tmp_path, copy)["failures"] > 0
