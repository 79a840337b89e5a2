import pytest

from measure import spread
from measure.table import MeasureError


def write_run(folder, name, fc=None, code=None, text=None):
    run = folder / name
    run.mkdir(parents=True)
    if text is None:
        text = f"fc_hz = {fc}\ncal_ms = 7.309\ncode = {code}\ncode_margin = {min(code, 31 - code)}\n"
    (run / "command.log").write_text(text)
    return run


# STATISTICS

def test_spread_known_answer():
    result = spread.spread([148.0, 150.0, 152.0, 154.0], [13, 14, 14, 15], 150.0)
    assert result["mean"] == pytest.approx(151.0)
    # sample sigma of 148, 150, 152 and 154
    assert result["sigma"] == pytest.approx(2.5820, rel=1e-4)
    assert result["codes"] == {13: 1, 14: 2, 15: 1}


def test_spread_worst_is_farthest_from_target_in_both_orders():
    cutoffs = [151.0, 145.5, 153.0]
    assert spread.spread(cutoffs, [14, 12, 15], 150.0)["worst"] == 145.5
    assert spread.spread(cutoffs[::-1], [15, 12, 14], 150.0)["worst"] == 145.5
    assert spread.spread([149.0, 156.0, 147.0], [13, 16, 13], 150.0)["worst"] == 156.0
    assert spread.spread([147.0, 156.0, 149.0], [13, 16, 13], 150.0)["worst"] == 156.0


def test_spread_single_sample_fails():
    with pytest.raises(MeasureError, match="two or more"):
        spread.spread([150.0], [14], 150.0)


# RUN FOLDERS

def test_read_samples_skips_nominal_and_sorts(tmp_path):
    write_run(tmp_path, "tt", 152.81, 14)
    write_run(tmp_path, "tt_sample_10", 155.5, 15)
    write_run(tmp_path, "tt_sample_2", 152.0, 14)
    assert spread.read_samples(tmp_path) == [(2, 152.0, 14), (10, 155.5, 15)]


def test_read_samples_missing_log_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", 152.0, 14)
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(MeasureError, match="did not finish"):
        spread.read_samples(tmp_path)


def test_read_samples_garbled_cutoff_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", 152.0, 14)
    write_run(tmp_path, "tt_sample_2", text="fc_hz = 15x2\ncode = 14\n")
    with pytest.raises(MeasureError, match="not a number"):
        spread.read_samples(tmp_path)


def test_read_samples_without_code_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", 152.0, 14)
    write_run(tmp_path, "tt_sample_2", text="fc_hz = 152.0\n")
    with pytest.raises(MeasureError, match="no code"):
        spread.read_samples(tmp_path)


def test_read_samples_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such run folder"):
        spread.read_samples(tmp_path / "absent")


# COMMAND

def test_spread_command(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", 150.0, 14)
    write_run(tmp_path, "tt_sample_2", 154.0, 15)
    assert spread.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "fc_mean_hz = 152\n" in output
    assert "fc_sigma_hz = 2.828\n" in output
    assert "fc_worst_hz = 154\n" in output
    assert "code_min = 14\n" in output and "code_max = 15\n" in output


def test_spread_command_with_one_sample_fails(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", 150.0, 14)
    assert spread.main([str(tmp_path)]) == 1
    assert "two or more" in capsys.readouterr().err


def test_read_samples_of_one_corner(tmp_path):
    write_run(tmp_path, "tt_sample_1", 152.0, 14)
    write_run(tmp_path, "tt_sample_2", 151.0, 14)
    write_run(tmp_path, "ss_cold_sample_1", 149.0, 24)
    write_run(tmp_path, "ss_cold_sample_2", 150.5, 23)
    assert spread.read_samples(tmp_path, corner="ss_cold") == [(1, 149.0, 24), (2, 150.5, 23)]
    assert spread.read_samples(tmp_path, corner="tt") == [(1, 152.0, 14), (2, 151.0, 14)]
    with pytest.raises(spread.MeasureError):
        spread.read_samples(tmp_path, corner="ff_hot")
