import pytest

from benches import offset_record


def write_sample(folder, number, text):
    run = folder / f"tt_sample_{number}"
    run.mkdir()
    (run / "command.log").write_text(text)


def test_a_sweep_is_read_by_sample_and_summed_up(tmp_path):
    write_sample(tmp_path, 2, "offset_chopped_uv = -10\noffset_unchopped_uv = 1500\n")
    write_sample(tmp_path, 1, "noise\noffset_chopped_uv = 70\noffset_unchopped_uv = -2e3\n")
    samples = offset_record.read_sweep(tmp_path)
    assert list(samples) == [1, 2]
    assert samples[1] == {"offset_chopped_uv": 70.0, "offset_unchopped_uv": -2000.0}
    text = offset_record.table(samples, 50)
    # mean 30 and sample sigma of 70 and -10 is 56.6; one of the two is above 50
    assert "mean 30.0 uV, sigma 56.6 uV, 1 of 2 above 50 uV" in text
    assert "| 1 | 70.0 | -2000.0 |" in text


@pytest.mark.parametrize("text", ["offset_chopped_uv = 5\n", "offset_chopped_uv = 5\noffset_unchopped_uv = nan\n",
                                  "offset_chopped_uv = 5\noffset_chopped_uv = 6\noffset_unchopped_uv = 1\n",
                                  "offset_chopped_uv = 5,1\noffset_unchopped_uv = 1\n"])
def test_a_missing_or_garbled_sample_fails(tmp_path, text):
    write_sample(tmp_path, 1, "offset_chopped_uv = 1\noffset_unchopped_uv = 1\n")
    write_sample(tmp_path, 2, text)
    with pytest.raises(ValueError):
        offset_record.read_sweep(tmp_path)


def test_a_sweep_of_one_sample_or_none_fails(tmp_path):
    with pytest.raises(ValueError, match="0 mismatch samples"):
        offset_record.read_sweep(tmp_path)
    write_sample(tmp_path, 1, "offset_chopped_uv = 1\noffset_unchopped_uv = 1\n")
    with pytest.raises(ValueError, match="1 mismatch samples"):
        offset_record.read_sweep(tmp_path)
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(ValueError, match="no command.log"):
        offset_record.read_sweep(tmp_path)


def test_a_sweep_missing_a_sample_fails(tmp_path):
    for number in (1, 2, 4):
        write_sample(tmp_path, number, "offset_chopped_uv = 1\noffset_unchopped_uv = 1\n")
    with pytest.raises(ValueError, match="where the sweep ran 1 to 4"):
        offset_record.read_sweep(tmp_path, 4)
    assert list(offset_record.read_sweep(tmp_path)) == [1, 2, 4]
    write_sample(tmp_path, 3, "offset_chopped_uv = 1\noffset_unchopped_uv = 1\n")
    assert list(offset_record.read_sweep(tmp_path, 4)) == [1, 2, 3, 4]
