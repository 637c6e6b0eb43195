"""The OTA's noise by device group, from ngspice's per-device noise densities."""

import re
from pathlib import Path

import numpy as np

from .transient import BenchError

GROUPS = ("pair", "sinks", "top_sources", "tail", "cascodes", "chopper", "cmfb_switches")
CHOPPER = {"chop", "chopb"}
PHASES = {"ph1", "ph1b", "ph2", "ph2b"}
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, lines = False, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside and words[0].startswith("x"):
            lines.append(words)
    raise BenchError(f"no complete subcircuit {name} in the netlist")


def role(words):
    """Device group of one instance line of the OTA: a kit transistor or a transmission gate."""
    nets = [word for word in words[1:] if "=" not in word]
    if nets and nets[-1] == "tgate" and len(nets) == 7:
        controls = set(nets[4:6])
        return "chopper" if controls & CHOPPER else "cmfb_switches" if controls & PHASES else "other"
    if len(nets) != 5 or not FET.match(nets[4]):
        return None
    drain, gate, source, _, model = nets
    if gate in CHOPPER:
        return "chopper"
    if gate in PHASES:
        return "cmfb_switches"
    if drain == source:
        return "dummy"
    if gate == "cmfb":
        return "sinks"
    if gate == "vbp":
        return "tail" if "tail" in (drain, source) else "top_sources"
    if gate in ("vbpc", "vbnc"):
        return "cascodes"
    if "pfet" in model and "tail" in (drain, source):
        return "pair"
    return "other"


def roles(netlist_text, cell="ota"):
    """Group of every noisy instance of the cell, by instance name."""
    found = {}
    for words in subcircuit_lines(netlist_text, cell):
        group = role(words)
        if group is not None:
            found[words[0]] = group
    if not found:
        raise BenchError(f"no transistors found in subcircuit {cell}")
    return found


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        data = np.array([float(word) for word in values]).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path} is not an ASCII raw file of one real plot: {error}") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def shares(vectors, groups, cell_path="xota", white_at=100e3, flicker_at=1e3):
    """Each group's share of the cell's channel thermal noise power at white_at and flicker noise power at flicker_at.

    ngspice gives each source's output noise as a density in V/sqrt(Hz), so powers add as squares.
    """
    if "frequency" not in vectors:
        raise BenchError("the noise vectors have no frequency")
    frequency = vectors["frequency"]
    rows = {}
    for at in (white_at, flicker_at):
        matches = np.flatnonzero(np.isclose(frequency, at, rtol=1e-6))
        if len(matches) != 1:
            raise BenchError(f"the noise analysis has no point at {at:g} Hz")
        rows[at] = int(matches[0])

    prefix = f"onoise.m.{cell_path}."
    white = dict.fromkeys(GROUPS + ("other",), 0.0)
    flicker = dict.fromkeys(GROUPS + ("other",), 0.0)
    for name, density in vectors.items():
        if not name.startswith(prefix):
            continue
        parts = name[len(prefix):].split(".")
        if parts[-1].startswith("msky130"):
            continue  # a device's total, which repeats its sources
        instance, source = parts[0], parts[-1]
        if instance not in groups:
            raise BenchError(f"noise of {name} comes from an instance that is not in the cell's netlist")
        group = groups[instance]
        if group == "dummy":
            continue
        if source == "1overf":
            flicker[group] += density[rows[flicker_at]] ** 2
        elif source == "id":
            white[group] += density[rows[white_at]] ** 2
    figures = {}
    for kind, powers in (("white", white), ("flicker", flicker)):
        total = sum(powers.values())
        if not total > 0:
            raise BenchError(f"the cell has no {kind} noise in the noise vectors")
        figures.update({f"noise_{kind}_share_{group}": powers[group] / total for group in powers})
    return figures
