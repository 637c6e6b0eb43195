"""Whole-modulator transients: the deck around ip/modulator.spice and the phase generator, and its run."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 1 / 512e3
CYCLE = 2 * CLOCK_PERIOD
FULL_SCALE = 0.4
VCMI = 0.5
CLOCK_DELAY = 200e-9
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_1v98", "ff_hot_1v62", "ff_cold_1v98", "ss_cold_rclow", "ff_hot_rchigh")


class BenchError(Exception):
    """The bench cannot run or its simulation failed."""


@dataclass
class Conditions:
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        if missing := [name for name in needed if not os.environ.get(name)]:
            raise BenchError(f"missing {', '.join(missing)}; run this bench through signoff")
        corner = os.environ["SIGNOFF_CORNER"]
        if corner not in CORNERS:
            raise BenchError(f"no phase-generator library is built for corner {corner!r}; known: {', '.join(CORNERS)}")
        conditions = cls(corner, float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                         Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        for path in (conditions.header, conditions.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        return conditions

    @property
    def cosim(self):
        return ROOT / "build" / "cosim" / self.corner / "phasegen.so"


def input_volts(name="SIGNOFF_VIN"):
    """The differential DC input of this run, inside the full scale."""
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set; the row must give at = {{vin = [...]}}")
    try:
        volts = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not abs(volts) < FULL_SCALE:
        raise BenchError(f"vin = {volts} V lies outside the full scale of +-{FULL_SCALE} V")
    return volts


def deck(conditions, title, sources, stop, probes, output, step=100e-9, chopped=True):
    """The deck text: models, cells, the modulator and phase generator, the bench's own sources, a transient.

    chopped sets the phase generator's chop_en, high for the chopped first stage.

    step caps the simulator's own step between edges, where the truncation-error control sets it
    anyway. From 20 to 100 ns it cut a 20-cycle tt run from 33 to 29 s and moved no sample of y1
    or y2 by more than 0.1 mV.
    """
    for path in (conditions.cosim, ROOT / "ip" / "modulator.spice", ROOT / "ip" / "wiring.spice",
                 ROOT / "benches" / "phasegen.spice"):
        if not path.is_file():
            raise BenchError(f"{path} does not exist" + "; run make first" * (path == conditions.cosim))
    return "\n".join([
        f"{title} at {conditions.corner}",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{ROOT / "ip" / "modulator.spice"}"',
        f'.include "{ROOT / "ip" / "wiring.spice"}"',
        f'.include "{ROOT / "benches" / "phasegen.spice"}"',
        # d_cosim moves every output by its own delay, 1 ns unless set
        f'.model phasegen_logic d_cosim simulation="{conditions.cosim}" delay=0.1n',
        sources,
        mode_input(chopped),
        "xmod vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias ph1 ph1d ph2 ph2d phr phs phc dacp dacn chop cmp ph1e ph2e ph2de"
        " modulator",
        "* estimated wiring between the modulator's drawn cells",
        "xwiring_nodes 0 xmod.sump xmod.sumn xmod.outp xmod.outn node_wiring",
        "xwiring_phases 0 xmod.p1 xmod.p1b xmod.p2 xmod.p2b phase_wiring",
        "xwiring_phases_reset 0 xmod.p1e xmod.p2de xmod.p2e xmod.p2deb phase_wiring",
        "xgen vdd 0 clk rst_n chop_en cmp ph1 ph1d ph2 ph2d phr phs phc dacp dacn chop dout dclk ph1e ph2e ph2de"
        " phasegen",
        "* logic input load",
        "cclk clk 0 5f",
        "* A charge tolerance of 0.1 pC relaxes the truncation-error control only on charges below",
        "* it (switch, driver and adder nodes) and keeps it on the integrator capacitors. Against the",
        "* default it ran a 60-cycle tt run 1.7 times faster, with the same bits and y1 steps within 9 uV.",
        ".options chgtol=1e-13",
        f".tran {step:g} {stop:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(probes),
        "run",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])


def references():
    """Bench references and bias, each through its source impedance."""
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "vcmsrc vcm_source 0 {vdd/2}",
        "rcm vcm_source vcm 500",
        f"vcmisrc vcmi_source 0 {VCMI}",
        "rcmi vcmi_source vcmi 500",
        "vrefpsrc vrefp_source 0 {vdd/2+0.2}",
        "rrefp vrefp_source vrefp 500",
        "vrefnsrc vrefn_source 0 {vdd/2-0.2}",
        "rrefn vrefn_source vrefn 500",
        "* bias current drawn from the supply, so it counts in the supply current",
        "iref vdd ibias 1u",
    ])


def clock(release):
    """512 kHz clock with 2 ns edges, and rst_n released at the given time."""
    high = CLOCK_PERIOD / 2 - 2e-9
    return "\n".join([
        f"vclksrc clk_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:g} 2n 2n {high:g} {CLOCK_PERIOD:g})",
        "rclk clk_source clk 500",
        f"vrstsrc rst_source 0 pwl(0 0 {release:g} 0 {release + 2e-9:g} {{vdd}})",
        "rrst rst_source rst_n 500",
        "crst rst_n 0 5f",
    ])


def chop_mode(name="SIGNOFF_CHOP"):
    """The modulator's mode for this run: True for the chopped first stage, the default, False for unchopped."""
    text = os.environ.get(name)
    if text is None:
        return True
    try:
        level = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not 0 or 1") from None
    if level not in (0.0, 1.0):
        raise BenchError(f"{name} = {text!r} is not 0 or 1")
    return level == 1.0


def mode_input(chopped):
    """chop_en, a static mode input, through the same impedance as the other logic inputs."""
    level = "{vdd}" if chopped else "0"
    return "\n".join([
        f"vchopensrc chop_en_source 0 {level}",
        "rchopen chop_en_source chop_en 500",
        "cchopen chop_en 0 5f",
    ])


def dc_input(volts):
    """Differential DC input around vcm, 1 kOhm a side."""
    return "\n".join([
        f"vinpsrc vinp_source 0 {{vdd/2+{volts / 2:.6g}}}",
        "rinp vinp_source vinp 1k",
        f"vinnsrc vinn_source 0 {{vdd/2-{volts / 2:.6g}}}",
        "rinn vinn_source vinn 1k",
    ])


def simulate(conditions, name, text):
    """Run ngspice on the deck in the run folder and return its log; a failed run raises BenchError."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    path = conditions.folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=conditions.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (conditions.folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {path.name}: {failed[0] if failed else f'exit code {done.returncode}'}")
    # ngspice keeps the first of two definitions of a subcircuit, so a schematic included beside
    # the extracted cell would run in its place as soon as the include order turned.
    redefined = [line.strip() for line in log.splitlines() if "redefinition of .subckt" in line.lower()]
    if redefined:
        raise BenchError(f"{path.name} defines a subcircuit twice: {redefined[0]}")
    return log


def read_table(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    wanted = [scale, *names]
    if [word.lower() for word in header] != [word.lower() for word in wanted]:
        raise BenchError(f"{path} has columns {header}, not {wanted}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def main(name, body):
    """Run a bench's body and turn its failures into a message and a non-zero exit."""
    try:
        body()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
