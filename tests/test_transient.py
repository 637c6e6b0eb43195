import pytest

from benches import transient


def test_input_outside_full_scale_stops_the_bench(monkeypatch):
    for text in ("0.4", "-0.45", "nan"):
        monkeypatch.setenv("SIGNOFF_VIN", text)
        with pytest.raises(transient.BenchError):
            transient.input_volts()
    monkeypatch.setenv("SIGNOFF_VIN", "0.2x")
    with pytest.raises(transient.BenchError):
        transient.input_volts()
    monkeypatch.delenv("SIGNOFF_VIN")
    with pytest.raises(transient.BenchError):
        transient.input_volts()
    monkeypatch.setenv("SIGNOFF_VIN", "-0.2")
    assert transient.input_volts() == -0.2


def test_unknown_corner_and_missing_files_stop_the_bench(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_CORNER": "nokit_corner", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(transient.BenchError, match="no phase-generator library"):
        transient.Conditions.from_environment()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(transient.BenchError, match="does not exist"):
        transient.Conditions.from_environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(transient.BenchError, match="SIGNOFF_HEADER"):
        transient.Conditions.from_environment()


def test_missing_cosim_library_and_ngspice_stop_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(transient, "ROOT", tmp_path)
    conditions = transient.Conditions("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(transient.BenchError, match="run make first"):
        transient.deck(conditions, "title", "", 1e-6, ["v(a)"], tmp_path / "out")
    monkeypatch.setattr(transient.shutil, "which", lambda name: None)
    with pytest.raises(transient.BenchError, match="ngspice is not on PATH"):
        transient.simulate(conditions, "deck", "title\n.end\n")


def test_read_table(tmp_path):
    path = tmp_path / "wave.data"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 1.6 2.6\n")
    table = transient.read_table(path, ["v(a)", "v(b)"])
    assert list(table["v(b)"]) == [2.0, 2.5, 2.6]
    with pytest.raises(transient.BenchError, match="columns"):
        transient.read_table(path, ["v(b)", "v(a)"])
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 x\n 2e-9 1.6 2.6\n")
    with pytest.raises(transient.BenchError):
        transient.read_table(path, ["v(a)", "v(b)"])
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5\n 2e-9 1.6 2.6\n")
    with pytest.raises(transient.BenchError):
        transient.read_table(path, ["v(a)", "v(b)"])
    with pytest.raises(transient.BenchError, match="not written"):
        transient.read_table(tmp_path / "absent.data", ["v(a)"])
