import re
import tomllib
from pathlib import Path

import pytest

from benches import transient

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def listed_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "tokeel.toml").read_text())
    return set(configuration["library"]["cells"])


def definitions(path, seen=None):
    """Subcircuits that a deck defines, itself or through its relative includes, with the file of each."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return {}
    seen.add(path)
    text = path.read_text()
    found = {name.lower(): path for name in SUBCIRCUIT.findall(text)}
    for included in INCLUDE.findall(text):
        if "{" in included or Path(included).is_absolute():
            continue
        target = path.parent / included
        assert target.is_file(), f"{path} includes {included}, which does not exist"
        found.update(definitions(target, seen))
    return found


def decks():
    return sorted([*ROOT.glob("benches/**/*.spice"), ROOT / "ip" / "modulator.spice", ROOT / "ip" / "wiring.spice"])


def test_the_modulator_and_the_cells_are_listed():
    assert {"ota", "bias", "comparator", "sc_network", "driver"} <= listed_cells()


@pytest.mark.parametrize("deck", decks(), ids=lambda path: str(path.relative_to(ROOT)))
def test_no_deck_brings_a_schematic_of_a_listed_cell(deck):
    listed = listed_cells()
    clashes = {name: str(path.relative_to(ROOT)) for name, path in definitions(deck).items() if name in listed}
    assert not clashes, f"{deck.name} defines listed cells from their schematics: {clashes}"


def test_the_definitions_reader_sees_a_nested_include(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt ota a b\n.ends\n")
    (tmp_path / "outer.spice").write_text('title\n.include "inner.spice"\n.subckt wiring a\n.ends\n')
    assert set(definitions(tmp_path / "outer.spice")) == {"ota", "wiring"}
    (tmp_path / "outer.spice").write_text('title\n.include "missing.spice"\n')
    with pytest.raises(AssertionError, match="does not exist"):
        definitions(tmp_path / "outer.spice")


def test_a_subcircuit_defined_twice_stops_the_bench(tmp_path):
    conditions = transient.Conditions("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    body = ".subckt load a b\nr1 a b 1k\n.ends\nv1 n 0 1\nx1 n 0 load\n.op\n.end\n"
    assert "Error" not in transient.simulate(conditions, "once", "one definition\n" + body)
    twice = "two definitions\n.subckt load a b\nr1 a b 2k\n.ends\n" + body
    with pytest.raises(transient.BenchError, match="defines a subcircuit twice"):
        transient.simulate(conditions, "twice", twice)
