"""Phase generator in d_cosim, judged from the analog outputs of its wrapper."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import delay_model  # noqa: E402

VDD = 1.8
PERIOD = 1 / 512e3
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Chain cell delays (rise, fall) in ns from each corner's Liberty tables at the chain's own
# slew and load (3.7 fF). The unloaded table corner is about 10% faster.
CHAIN_DELAY = {
    "tt": (0.549, 0.561),
    "ss_cold": (1.040, 1.120),
    "ss_hot": (1.069, 1.158),
    "ff_hot": (0.388, 0.388),
}

# From the clock's 50% point to an output's 50% point: the input bridge switches at 70% of a
# 2 ns edge, d_cosim adds 0.1 ns and the output ramp takes 0.2 ns (ns)
LATENCY = 0.65

# Reset slot length planned for each corner (ns)
PLANNED_RESET = {"tt": 20.0, "ss_cold": 38.0, "ff_hot": 14.0}

OUTPUTS = ["ph1", "ph1d", "ph2", "ph2d", "phr", "phs", "phc", "dacp", "dacn", "chop", "dout",
           "dclk", "ph1e", "ph2e", "ph2de"]
SIGNALS = ["clk", "rst_n", "chop_en", "cmp"] + OUTPUTS

# chop is released 20 cell delays into R1
CHOP_RELEASE = 20

# rst_n is released at 5 us, asserted again 14 ns into an R1 slot and released so that the
# next period 1 falls on the same clock edges as before.
# cmp changes in the middle of period 2, so a bit taken on the wrong clock edge differs.
# chop_en falls in the second period 2 after the release, with chop high, and rises again two
# R1 slots later.
DECK = """\
phasegen cosim check
.param vdd={vdd}
.model phasegen_logic d_cosim simulation="{library}" delay=0.1n
.include {wrapper}

vdd vdd 0 {{vdd}}
vclk clk_source 0 PULSE(0 {{vdd}} 100n 2n 2n {high}n {period}n)
rclk clk_source clk 500
vrst rst_source 0 PWL(0 0 5u 0 5.002u {{vdd}} 21.600u {{vdd}} 21.602u 0 24.0u 0 24.002u {{vdd}})
rrst rst_source rst_n 500
vcmp cmp_source 0 PULSE(0 {{vdd}} 8.89u 2n 2n {cmp_high}n {cmp_period}n)
rcmp cmp_source cmp 1k
vchopen chop_en_source 0 PWL(0 {{vdd}} 8u {{vdd}} 8.002u 0 15u 0 15.002u {{vdd}})
rchopen chop_en_source chop_en 500

xphasegen vdd 0 clk rst_n chop_en cmp ph1 ph1d ph2 ph2d phr phs phc dacp dacn chop dout dclk
+ ph1e ph2e ph2de phasegen

.control
set num_threads=1
tran 0.1n 32u
set wr_singlescale
set wr_vecnames
wrdata {output} {vectors}
.endc
.end
"""


def library(corner):
    return ROOT / "build" / "cosim" / corner / "phasegen.so"


def simulate(corner, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = library(corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make cosim first")

    output = folder / f"{corner}.txt"
    deck = folder / f"{corner}.sp"
    period = PERIOD * 1e9
    deck.write_text(DECK.format(
        vdd=VDD, library=path, wrapper=ROOT / "benches" / "phasegen.spice", output=output,
        high=period / 2 - 2, period=period, cmp_high=2 * period - 2, cmp_period=4 * period,
        vectors=" ".join(f"v({name})" for name in SIGNALS)))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    for complaint in ("Cannot open", "d_cosim failed", "mismatched", "Error", "ERROR"):
        if complaint in log:
            pytest.fail(f"ngspice at {corner}: {complaint!r} in its log:\n{log[-3000:]}")
    if run.returncode != 0 or not output.is_file():
        pytest.fail(f"ngspice at {corner} failed ({run.returncode}):\n{log[-3000:]}")

    with output.open() as stream:
        header = stream.readline().split()
    data = np.loadtxt(output, skiprows=1)
    columns = {name: index for index, name in enumerate(header)}
    waves = {"time": data[:, columns["time"]] * 1e9}
    for name in SIGNALS:
        if f"v({name})" not in columns:
            pytest.fail(f"{name} missing from the ngspice output at {corner}")
        waves[name] = data[:, columns[f"v({name})"]]
    return waves


def crossings(time, voltage, level=VDD / 2):
    """Rising and falling crossing times of level, interpolated between samples."""
    above = voltage > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = time[index] + (level - voltage[index]) * (time[index + 1] - time[index]) / (
        voltage[index + 1] - voltage[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def pulses(waves, name):
    """High intervals of a signal that starts low, the last one open if it is still high."""
    assert waves[name][0] < VDD / 2, f"{name} starts high"
    rises, falls = crossings(waves["time"], waves[name])
    return [(rise, falls[falls > rise][0] if np.any(falls > rise) else np.inf) for rise in rises]


def level_at(waves, name, when):
    return np.interp(when, waves["time"], waves[name]) > VDD / 2


class Run:
    """One simulation with its pulses sorted into periods."""

    def __init__(self, corner, waves):
        self.corner = corner
        self.waves = waves
        self.rise, self.fall = CHAIN_DELAY[corner]
        self.pulse = {name: pulses(waves, name) for name in OUTPUTS}
        self.clock_edges = crossings(waves["time"], waves["clk"])[0]
        releases, asserts = crossings(waves["time"], waves["rst_n"])
        self.resets = [(0.0, releases[0])] + [
            (start, releases[releases > start][0]) for start in asserts]
        self.first_edges = [self.clock_edges[self.clock_edges > end][0] for _, end in self.resets]
        # Slots cut by the reset assertion are left out of the length checks.
        self.slots = [pulse for pulse in self.pulse["phr"] if not self.cut(pulse)]

    def cut(self, pulse):
        return any(start - 1 <= pulse[1] <= end for start, end in self.resets[1:])

    def in_reset(self, when):
        return any(start <= when <= end for start, end in self.resets)

    def reset_between(self, early, late):
        return any(start < late and end > early for start, end in self.resets)

    def next_phase(self, when):
        """The integration phase that starts first after when, with its name."""
        starts = [(pulse[0], name, pulse) for name in ("ph1", "ph2") for pulse in self.pulse[name]
                  if pulse[0] > when]
        return min(starts, key=lambda start: start[0])[1:] if starts else (None, None)

    def previous_phase(self, when):
        ends = [(pulse[1], name, pulse) for name in ("ph1", "ph2") for pulse in self.pulse[name]
                if pulse[1] < when]
        return max(ends, key=lambda end: end[0])[1:] if ends else (None, None)

    def period_one(self, pulse):
        """R1 is the slot of q = 1, where dclk (q one period late) is low."""
        return not level_at(self.waves, "dclk", (pulse[0] + min(pulse[1], pulse[0] + 50)) / 2)


RUNS = {}


def simulated(corner, tmp_path_factory):
    if corner not in RUNS:
        RUNS[corner] = Run(corner, simulate(corner, tmp_path_factory.mktemp(corner)))
    return RUNS[corner]


@pytest.fixture(params=CORNERS)
def run(request, tmp_path_factory):
    return simulated(request.param, tmp_path_factory)


def test_outputs_low_in_reset(run):
    for (start, _), edge in zip(run.resets, run.first_edges):
        window = (run.waves["time"] > start + 2) & (run.waves["time"] < edge)
        for name in OUTPUTS:
            peak = run.waves[name][window].max()
            assert peak < 0.1 * VDD, f"{name} reaches {peak:.2f} V in reset from {start:.0f} ns"


def test_first_slot_after_release(run):
    for edge in run.first_edges:
        first = min((pulse[0], name) for name in OUTPUTS for pulse in run.pulse[name]
                    if pulse[0] > edge - 1)
        assert first[1] in ("phr", "phs", "ph1e"), (
            f"{first[1]} comes first after the edge at {edge:.0f} ns")
        delay = first[0] - edge
        assert delay == pytest.approx(8 * run.rise + LATENCY, abs=0.4), (
            f"R1 starts {delay:.2f} ns after the edge")


def test_phases_never_overlap(run):
    intervals = sorted(pulse for name in ("ph1", "ph2", "phr") for pulse in run.pulse[name])
    assert len(intervals) > 20
    for before, after in zip(intervals, intervals[1:]):
        gap = after[0] - before[1]
        assert gap >= 1.0, f"gap of {gap:.2f} ns at {after[0]:.0f} ns"
    delayed = sorted(pulse for name in ("ph1d", "ph2d") for pulse in run.pulse[name])
    for before, after in zip(delayed, delayed[1:]):
        assert after[0] - before[1] >= 1.0


def test_integration_phases_fill_the_period(run):
    for name in ("ph1", "ph2"):
        widths = [fall - rise for rise, fall in run.pulse[name] if np.isfinite(fall)
                  and not run.cut((rise, fall))]
        assert widths
        expected = PERIOD * 1e9 - 52 * (run.rise if name == "ph1" else run.fall)
        for width in widths:
            assert width == pytest.approx(expected, abs=2.0), f"{name} is {width:.1f} ns"


def test_delayed_phases_trail(run):
    for name, rise, fall in (("ph1", run.rise, run.fall), ("ph2", run.fall, run.rise)):
        early = [pulse for pulse in run.pulse[name] if np.isfinite(pulse[1])]
        late = run.pulse[name + "d"]
        assert len(early) >= 3
        for pulse in early:
            partner = min(late, key=lambda other: abs(other[0] - pulse[0]))
            # q rises at a period 1 edge and falls at a period 2 edge, so the two ends of a
            # phase are timed by cells switching in opposite directions
            assert partner[0] - pulse[0] == pytest.approx(4 * rise, rel=0.1)
            if not run.cut(pulse):
                assert partner[1] - pulse[1] == pytest.approx(4 * fall, rel=0.1)


def test_reset_slot(run):
    assert len(run.slots) >= 10
    for slot in run.slots:
        width = slot[1] - slot[0]
        delay = run.rise if run.period_one(slot) else run.fall
        assert width == pytest.approx(40 * delay, rel=0.03), f"reset slot of {width:.2f} ns"
        if run.corner == "tt":
            assert width == pytest.approx(20.0, rel=0.2)

        old, old_pulse = run.previous_phase(slot[0])
        new, new_pulse = run.next_phase(slot[1])
        assert new == ("ph1" if run.period_one(slot) else "ph2")
        assert new_pulse[0] - slot[1] == pytest.approx(4 * delay, rel=0.1)
        if old is not None and not run.reset_between(old_pulse[1], slot[0]):
            assert old != new
            assert slot[0] - old_pulse[1] == pytest.approx(8 * delay, rel=0.1)
            delayed = [pulse for pulse in run.pulse[old + "d"] if pulse[1] < slot[0]][-1]
            assert slot[0] - delayed[1] == pytest.approx(4 * delay, rel=0.1)


def test_sum_and_strobe_only_in_first_slot(run):
    first = [slot for slot in run.pulse["phr"] if run.period_one(slot)]
    second = [slot for slot in run.pulse["phr"] if not run.period_one(slot)]
    assert len(first) >= 5 and len(second) >= 5
    for name in ("phs", "phc"):
        for pulse in run.pulse[name]:
            inside = any(slot[0] - 0.01 <= pulse[0] and pulse[1] <= slot[1] + 0.01
                         for slot in first)
            assert inside, f"{name} at {pulse[0]:.0f} ns is outside R1"
    for slot in first:
        sums = [pulse for pulse in run.pulse["phs"] if abs(pulse[0] - slot[0]) < 0.01]
        strobes = [pulse for pulse in run.pulse["phc"] if slot[0] < pulse[0] < slot[1]]
        assert len(sums) == 1
        assert sums[0][1] == pytest.approx(slot[1], abs=0.01)
        # a slot cut by reset may end before its strobe
        assert len(strobes) == 1 or (run.cut(slot) and not strobes)
        if not run.cut(slot):
            assert strobes[0][0] - slot[0] == pytest.approx(10 * run.rise, rel=0.1)
            assert slot[1] - strobes[0][1] == pytest.approx(4 * run.rise, rel=0.1)
    for slot in second:
        for name in ("phs", "phc"):
            assert not any(slot[0] <= pulse[0] <= slot[1] for pulse in run.pulse[name])


def test_dac_selects(run):
    for name in ("dacp", "dacn"):
        assert len(run.pulse[name]) >= 2, f"{name} never selected"
    both = (run.waves["dacp"] > VDD / 2) & (run.waves["dacn"] > VDD / 2)
    assert not np.any(both), "dacp and dacn overlap"

    phase = run.pulse["ph1"]
    delayed = run.pulse["ph1d"]
    for name in ("dacp", "dacn"):
        for pulse in run.pulse[name]:
            owner = [one for one in phase if one[0] < pulse[0] < one[1]]
            assert owner, f"{name} at {pulse[0]:.0f} ns starts outside ph1"
            late = [late for late in delayed if abs(late[0] - pulse[0]) < 0.01]
            assert late and pulse[1] == pytest.approx(late[0][1], abs=0.01)
            middle = (pulse[0] + min(pulse[1], pulse[0] + 100)) / 2
            assert level_at(run.waves, "cmp", middle) == (name == "dacp")
    for late in delayed:
        middle = (late[0] + min(late[1], late[0] + 100)) / 2
        assert level_at(run.waves, "dacp", middle) != level_at(run.waves, "dacn", middle)

    others = [pulse for name in ("phr", "ph2") for pulse in run.pulse[name]]
    for name in ("dacp", "dacn"):
        for pulse in run.pulse[name]:
            assert not any(other[0] < pulse[1] and pulse[0] < other[1] for other in others), (
                f"{name} at {pulse[0]:.0f} ns overlaps phr or ph2")


def test_early_phases(run):
    # ph1e from the start of R1 to the end of ph1, unless a reset cuts it
    for pulse in run.pulse["ph1e"]:
        slots = [slot for slot in run.pulse["phr"] if abs(slot[0] - pulse[0]) < 0.05]
        assert slots and run.period_one(slots[0]), f"ph1e at {pulse[0]:.0f} ns starts off R1"
        phases = [phase for phase in run.pulse["ph1"] if pulse[0] < phase[0] < pulse[1]]
        if phases:
            assert phases[0][1] == pytest.approx(pulse[1], abs=0.05)
        else:
            assert run.cut(pulse), f"ph1e at {pulse[0]:.0f} ns holds no ph1"
    for phase in run.pulse["ph1"]:
        assert any(pulse[0] < phase[0] and pulse[1] >= phase[1] - 0.05
                   for pulse in run.pulse["ph1e"]), f"ph1 at {phase[0]:.0f} ns outside ph1e"

    # ph2e and ph2de from the start of ph2 and ph2d over the next R1, to the end of R1 (4 cell
    # delays before ph1) and to the start of ph1 (4 cell delays before ph1d)
    first = [slot for slot in run.slots if run.period_one(slot)]
    for name, start, margin in (("ph2e", "ph2", 4 * run.rise), ("ph2de", "ph2d", 0.0)):
        assert len(run.pulse[name]) >= 5
        for pulse in run.pulse[name]:
            phase = [one for one in run.pulse[start] if abs(one[0] - pulse[0]) < 0.05]
            assert phase and phase[0][1] <= pulse[1], f"{name} at {pulse[0]:.0f} ns off {start}"
            if not np.isfinite(pulse[1]) or run.reset_between(pulse[0], pulse[1]):
                continue
            held = [slot for slot in first if pulse[0] < slot[0] and slot[1] <= pulse[1] + 0.05]
            assert len(held) == 1, f"{name} at {pulse[0]:.0f} ns holds {len(held)} R1 slots"
            if name == "ph2e":
                assert held[0][1] == pytest.approx(pulse[1], abs=0.05)
            following = min(one[0] for one in run.pulse["ph1"] if one[0] > pulse[0])
            assert following - pulse[1] == pytest.approx(margin, abs=0.4 * run.rise)

    # clear of the other phase and of R2 by at least 1 ns
    second = [slot for slot in run.pulse["phr"] if not run.period_one(slot)]
    others = {"ph1e": ["ph2", "ph2d"], "ph2e": ["ph1"], "ph2de": ["ph1d", "dacp", "dacn"]}
    for name, groups in others.items():
        against = [one for group in groups for one in run.pulse[group]] + second
        for pulse in run.pulse[name]:
            for other in against:
                gap = max(other[0] - pulse[1], pulse[0] - other[1])
                assert gap >= 1.0, f"{name} at {pulse[0]:.0f} ns within {gap:.2f} ns of a pulse"


def test_bitstream(run):
    strobes = crossings(run.waves["time"], run.waves["dclk"])[0]
    ends = [pulse[1] for pulse in run.pulse["ph1"]
            if np.isfinite(pulse[1]) and not run.cut(pulse)]
    assert len(strobes) >= 5 and len(strobes) == len(ends)
    for strobe, end in zip(strobes, ends):
        assert strobe == pytest.approx(end, abs=0.05), "dclk rises off the start of period 2"
    spacing = np.diff([strobe for strobe in strobes if strobe < run.resets[1][0]])
    assert np.allclose(spacing, 2 * PERIOD * 1e9, rtol=1e-3)

    changes = np.sort(np.concatenate(crossings(run.waves["time"], run.waves["dout"])))
    assert len(changes) >= 3
    for change in changes:
        if run.in_reset(change):
            continue
        assert np.min(np.abs(strobes - change)) < 0.05, f"dout changes at {change:.1f} ns, off dclk"

    for strobe in strobes:
        edge = run.clock_edges[run.clock_edges < strobe][-1]
        bit = level_at(run.waves, "dout", strobe + 10)
        assert bit == level_at(run.waves, "cmp", edge), f"dout wrong after {edge:.0f} ns"


def test_chop(run):
    first = [slot for slot in run.pulse["phr"] if run.period_one(slot)]
    edges = np.sort(np.concatenate(crossings(run.waves["time"], run.waves["chop"])))
    assert len(edges) >= 4
    for edge in edges:
        # the reset clears chop wherever it falls
        if run.in_reset(edge):
            continue
        owner = [slot for slot in first if slot[0] < edge < slot[1]]
        assert owner, f"chop changes at {edge:.1f} ns, outside R1"
        assert edge - owner[0][0] == pytest.approx(CHOP_RELEASE * run.rise, rel=0.03)

    # against a register that takes chop_en at the release and clears in reset
    state, previous, toggles, clears = False, 0.0, 0, 0
    for slot in first:
        if run.reset_between(previous, slot[0]) or run.cut(slot):
            state = False
        if not run.cut(slot):
            enabled = level_at(run.waves, "chop_en", slot[0] + CHOP_RELEASE * run.rise)
            expected = enabled and not state
            assert level_at(run.waves, "chop", slot[1] - 0.5) == expected, (
                f"chop wrong after R1 at {slot[0]:.0f} ns")
            toggles += enabled
            clears += state and not enabled
            state = expected
        previous = slot[1]
    assert toggles >= 4 and clears == 1


@pytest.mark.parametrize("corner", sorted(PLANNED_RESET))
def test_reset_slot_follows_corner(corner, tmp_path_factory):
    for slot in simulated(corner, tmp_path_factory).slots:
        assert slot[1] - slot[0] == pytest.approx(PLANNED_RESET[corner], rel=0.2)


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_model(corner):
    model = ROOT / "build" / "cosim" / corner / "sky130_fd_sc_hd__dlygate4sd3_1.v"
    if not model.is_file():
        pytest.fail(f"{model} is missing, run make cosim first")
    text = model.read_text()
    assert text.startswith("// Generated by rtl/delay_model.py")
    assert delay_model.LIBERTY[corner] in text.splitlines()[0]
    timing = delay_model.cell_timing(delay_model.liberty_path(corner).read_text())
    assert timing["rise"]["delay"] == pytest.approx(CHAIN_DELAY[corner][0], abs=0.001)
    assert timing["fall"]["delay"] == pytest.approx(CHAIN_DELAY[corner][1], abs=0.001)
    rise, fall = (f"{delay:.3f}" for delay in CHAIN_DELAY[corner])
    assert f"#({rise}, {fall}) X = A" in text
    assert f"#(A ? {rise} : {fall}) A" in text


def test_interpolation():
    lookup = ([0.0, 1.0, 3.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 5.0], [6.0, 11.0]])
    assert delay_model.interpolate(lookup, 1.0, 2.0) == pytest.approx(5.0)
    assert delay_model.interpolate(lookup, 0.5, 1.0) == pytest.approx(2.75)
    assert delay_model.interpolate(lookup, 2.0, 0.0) == pytest.approx(4.0)
    # beyond the table the last segment is extended
    assert delay_model.interpolate(lookup, 4.0, 0.0) == pytest.approx(8.0)
    assert delay_model.interpolate(lookup, 0.0, 4.0) == pytest.approx(5.0)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        delay_model.main(["--corner", "tt", "--liberty", str(tmp_path / "none.lib"),
                          "--output", str(tmp_path / "model.v")])
    assert not (tmp_path / "model.v").exists()


def test_garbled_liberty_fails(tmp_path):
    text = delay_model.liberty_path("tt").read_text()
    cell = text.index('cell ("sky130_fd_sc_hd__dlygate4sd3_1")')
    for broken in (text[:cell] + text[cell:].replace("cell_rise", "cell_rose", 1),
                   text.replace('cell ("sky130_fd_sc_hd__dlygate4sd3_1")', 'cell ("other")'),
                   text[:cell + 5000]):
        with pytest.raises(delay_model.LibertyError):
            delay_model.cell_timing(broken)
    with pytest.raises(delay_model.LibertyError):
        delay_model.liberty_path("typical")
