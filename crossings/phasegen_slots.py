"""Slot lengths of the phase generator in d_cosim, built from one corner's Liberty delays."""

import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from benches import measure, transient

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 512e3
RELEASE = 2e-6
STOP = 18e-6

OUTPUTS = ["ph1", "ph1d", "ph2", "ph2d", "phr", "phs", "phc"]
SIGNALS = OUTPUTS + ["chop"]

# cmp toggles every second modulator cycle, so both DAC selects and both bit values occur
DECK = """\
phasegen slots at {corner}
.param vdd={vdd}
.model phasegen_logic d_cosim simulation="{library}" delay=0.1n
.include "{wrapper}"

vdd vdd 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} 100n 2n 2n {high:g}n {period:g}n)
rclk clk_source clk 500
vrst rst_source 0 pwl(0 0 {release:g} 0 {release_end:g} {{vdd}})
rrst rst_source rst_n 500
vcmp cmp_source 0 pulse(0 {{vdd}} 3.3u 2n 2n {cmp_high:g}n {cmp_period:g}n)
rcmp cmp_source cmp 1k
vchopen chop_en_source 0 {{vdd}}
rchopen chop_en_source chop_en 500

xgen vdd 0 clk rst_n chop_en cmp ph1 ph1d ph2 ph2d phr phs phc dacp dacn chop dout dclk ph1e ph2e ph2de
+ phasegen

.control
tran 0.05n {stop:g}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {output} {vectors}
.endc
.end
"""


def pulses(time, volts, level):
    """Complete high intervals (rise, fall) of a logic waveform."""
    rises = measure.crossings(time, volts, level, rising=True)
    falls = measure.crossings(time, volts, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def gaps(*groups):
    """Time from the end of each pulse to the start of the next one among the groups, negative on overlap."""
    merged = sorted(pulse for group in groups for pulse in group)
    return [after[0] - before[1] for before, after in zip(merged, merged[1:])]


def trail(early, late):
    """For each early pulse, how much later its partner among late rises and falls."""
    starts, ends = [], []
    for pulse in early:
        partner = min(late, key=lambda other: abs(other[0] - pulse[0]))
        starts.append(partner[0] - pulse[0])
        ends.append(partner[1] - pulse[1])
    return starts, ends


def chop_margins(time, volts, sums, level):
    """Shortest time from the start of R1 to a chop edge and from a chop edge to its end.

    R1 is the slot of the adder sum (phs), and every chop edge must fall inside one.
    """
    edges = np.sort(np.concatenate([measure.crossings(time, volts, level, rising=rising)
                                    for rising in (True, False)]))
    if len(edges) < 3:
        raise measure.MeasureError(f"chop changes {len(edges)} times, fewer than three")
    after, before = [], []
    for edge in edges:
        owner = [slot for slot in sums if slot[0] < edge < slot[1]]
        if len(owner) != 1:
            raise measure.MeasureError(f"chop changes at {edge * 1e9:.1f} ns, outside R1")
        after.append(edge - owner[0][0])
        before.append(owner[0][1] - edge)
    return min(after), min(before)


def slot_figures(waves, vdd):
    """Shortest slots of a run, in ns. Every output must pulse at least three times."""
    level = vdd / 2
    found = {name: pulses(waves["time"], waves[name], level) for name in OUTPUTS}
    if short := [name for name, group in found.items() if len(group) < 3]:
        raise measure.MeasureError(f"{', '.join(short)} pulse fewer than three times")

    reset = [fall - rise for rise, fall in found["phr"]]
    phase = [fall - rise for name in ("ph1", "ph2") for rise, fall in found[name]]
    early = gaps(found["ph1"], found["ph2"], found["phr"])
    delayed = gaps(found["ph1d"], found["ph2d"], found["phr"])
    starts, ends = [], []
    for name in ("ph1", "ph2"):
        rise, fall = trail(found[name], found[name + "d"])
        starts += rise
        ends += fall

    # sum to strobe, and strobe end to the end of its slot
    settle, margin = [], []
    for rise, fall in found["phc"]:
        owner = [slot for slot in found["phs"] if slot[0] < rise and fall < slot[1]]
        if len(owner) != 1:
            raise measure.MeasureError(f"the strobe at {rise * 1e9:.1f} ns lies outside the sum slot")
        settle.append(rise - owner[0][0])
        margin.append(owner[0][1] - fall)

    chop_after, chop_before = chop_margins(waves["time"], waves["chop"], found["phs"], level)

    return {
        "reset_slot_ns": min(reset) * 1e9,
        "reset_slot_max_ns": max(reset) * 1e9,
        "phase_ns": min(phase) * 1e9,
        "gap_ns": min(early) * 1e9,
        "gap_delayed_ns": min(delayed) * 1e9,
        "bottom_plate_ns": min(starts + ends) * 1e9,
        "strobe_ns": min(fall - rise for rise, fall in found["phc"]) * 1e9,
        "sum_to_strobe_ns": min(settle) * 1e9,
        "strobe_to_end_ns": min(margin) * 1e9,
        "chop_after_reset_start_ns": chop_after * 1e9,
        "chop_before_reset_end_ns": chop_before * 1e9,
    }


def run():
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"]
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise transient.BenchError(f"missing {', '.join(missing)}; run this bench through signoff")
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    library = ROOT / "build" / "cosim" / corner / "phasegen.so"
    if not library.is_file():
        raise transient.BenchError(f"{library} does not exist; run make cosim-crossings first")

    output = folder / "slots.data"
    period = PERIOD * 1e9
    text = DECK.format(
        corner=corner, vdd=vdd, library=library, wrapper=ROOT / "benches" / "phasegen.spice",
        high=period / 2 - 2, period=period, release=RELEASE, release_end=RELEASE + 2e-9,
        cmp_high=2 * period - 2, cmp_period=4 * period, stop=STOP, output=output,
        vectors=" ".join(f"v({name})" for name in SIGNALS))
    transient.simulate(SimpleNamespace(folder=folder), "slots", text)
    table = transient.read_table(output, [f"v({name})" for name in SIGNALS])
    waves = {"time": table["time"], **{name: table[f"v({name})"] for name in SIGNALS}}
    for name, value in slot_figures(waves, vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    transient.main("phasegen_slots", run)
