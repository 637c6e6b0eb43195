import json

import pytest

from model import modulator, records, spectrum


def parameter_file(folder, **extra):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "parameters.json"
    path.write_text(json.dumps({**json.loads(modulator.nominal().to_json()), **extra}))
    return path


def test_no_parameter_file_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        records.main(["spectra", "--output-dir", str(tmp_path)])
    assert stop.value.code == 2
    assert "made-up parameters" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("arguments", [
    ["noise", "--parameters", "x.json", "--output-dir", "out"],
    ["spectra", "--parameters", "x.json"],
    ["spectra", "--parameters", "missing.json", "--output-dir", "out"],
])
def test_bad_arguments_are_refused(arguments, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        records.main(arguments)
    assert stop.value.code == 2


def test_garbled_parameters_and_bad_lengths_are_refused(tmp_path, capsys):
    garbled = parameter_file(tmp_path / "tt", cs1_f=-1.25e-12)
    good = parameter_file(tmp_path / "ss_hot")
    for arguments in (["--parameters", str(garbled)], ["--parameters", str(good), "--cycles", "1000"],
                      ["--parameters", str(good), str(good)]):
        with pytest.raises(SystemExit):
            records.main(["spectra", *arguments, "--output-dir", str(tmp_path / "out")])
    assert "cs1_f" in capsys.readouterr().err


def test_corner_comes_from_the_key_or_else_the_folder(tmp_path):
    assert records.load(parameter_file(tmp_path / "ss_cold"))[0] == "ss_cold"
    assert records.load(parameter_file(tmp_path / "any", corner="ff_hot"))[0] == "ff_hot"


def test_short_spectra_and_budget_write_their_files(tmp_path):
    files = [str(parameter_file(tmp_path / corner)) for corner in ("tt", "ss_hot")]
    output = tmp_path / "out"
    assert records.main(["spectra", "--parameters", *files, "--output-dir", str(output), "--cycles", "8192"]) == 0
    assert records.main(["budget", "--parameters", *files, "--output-dir", str(output)]) == 0
    table = (output / "spectra.md").read_text()
    assert "| tt |" in table and "| ss_hot |" in table
    assert (output / "spectra.png").stat().st_size > 0 and (output / "budget.png").stat().st_size > 0


def test_overload_is_where_sndr_leaves_its_trend_by_6_db():
    levels = [-60, -40, -20, -10, -5, 0]
    sndr_db = [20, 40, 60, 70, 69, 55]
    intercept, overload = records.overload_level(levels, sndr_db)
    assert intercept == pytest.approx(80)
    # 6 dB under the trend is crossed between -10 (0 dB under) and -5 (6 dB under)
    assert overload == pytest.approx(-5)
    assert records.overload_level(levels, [20, 40, 60, 70, 75, 80])[1] is None


def table_rows(path):
    """The cells of each row of a generated table below its header."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("| ")]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[1:]]


def test_budget_shows_each_corner_unchopped_and_chopped(tmp_path):
    # 3 mV of offset and 1e-10 of flicker noise, so that both are plainly in the band unchopped
    path = parameter_file(tmp_path / "tt", ota_offset_v=3e-3, ota_flicker_v2=1e-10)
    assert records.main(["budget", "--parameters", str(path), "--output-dir", str(tmp_path / "out")]) == 0
    rows = {(row[0], row[1]): row for row in table_rows(tmp_path / "out" / "budget.md")}
    assert set(rows) == {("design budget", ""), ("tt", "no"), ("tt", "yes")}

    flicker = 2 + modulator.NOISE_TERMS.index("ota_flicker")
    thermal = 2 + modulator.NOISE_TERMS.index("ota_thermal")
    parameters = records.load(path)[1]
    for chop in (False, True):
        row = rows[("tt", "yes" if chop else "no")]
        expected = modulator.inband_noise(parameters, chop=chop)["ota_flicker"]
        assert float(row[flicker]) == pytest.approx(expected, rel=2e-3)
    assert float(rows[("tt", "yes")][flicker]) < 0.01 * float(rows[("tt", "no")][flicker])
    assert rows[("tt", "yes")][thermal] == rows[("tt", "no")][thermal]
    assert float(rows[("tt", "no")][-1]) == pytest.approx(-1.2 * 3e3, abs=0.1)
    assert float(rows[("tt", "yes")][-1]) == 0.0


def test_spectra_run_chopped(tmp_path):
    path = parameter_file(tmp_path / "tt", ota_offset_v=3e-3, ota_flicker_v2=1e-9)
    assert records.main(["spectra", "--parameters", str(path), "--output-dir", str(tmp_path), "--cycles", "8192"]) == 0
    [row] = table_rows(tmp_path / "spectra.md")
    parameters = records.load(path)[1]
    chopped = spectrum.sndr_run(parameters, -6.0, 8192, chop=True)["sndr_db"]
    unchopped = spectrum.sndr_run(parameters, -6.0, 8192)["sndr_db"]
    assert float(row[1]) == pytest.approx(chopped, abs=0.005)
    assert chopped > unchopped + 3
