import math

import pytest

from measure import cutoff, noise_top, settle
from measure.table import MeasureError, read_table


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def log_points(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# TABLE

def test_table_reads_named_columns_and_skips_imaginary(tmp_path):
    path = write_table(tmp_path / "t.txt", ["frequency", "g", "v", "v"], [[1, 2, 3, 4], [2, 5, 6, 7]])
    data = read_table(path, ["frequency", "v"])
    assert data["v"] == [3.0, 6.0]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.txt", ["frequency"])


def test_table_garbled_value_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency g\n1 2\n2 x3\n3 4\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path, ["frequency", "g"])


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency g\n1 2\n2\n3 4\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path, ["frequency", "g"])


def test_table_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", ["frequency", "g"], [[1, 2], [2, 3]])
    with pytest.raises(MeasureError, match="no column"):
        read_table(path, ["frequency", "gain_db"])


# CUTOFF

def butterworth_db(frequency, fc, dc_db=0.0):
    ratio = frequency / fc
    return dc_db - 10 * math.log10(1 + ratio ** 4)


def test_cutoff_of_butterworth_is_exact():
    freq = log_points(1, 10000, 20)
    gain = [butterworth_db(f, 150.0) for f in freq]
    assert cutoff.cutoff_hz(freq, gain) == pytest.approx(150.0, rel=0.005)


def test_cutoff_is_relative_to_passband_gain():
    freq = log_points(1, 10000, 20)
    gain = [butterworth_db(f, 150.0, dc_db=-6.0) for f in freq]
    assert cutoff.cutoff_hz(freq, gain) == pytest.approx(150.0, rel=0.005)


def test_cutoff_first_order():
    freq = log_points(1, 10000, 20)
    gain = [-10 * math.log10(1 + (f / 75.0) ** 2) for f in freq]
    assert cutoff.cutoff_hz(freq, gain) == pytest.approx(75.0, rel=0.005)


def test_cutoff_never_reached_fails():
    freq = log_points(1, 100, 20)
    gain = [butterworth_db(f, 150.0) for f in freq]
    with pytest.raises(MeasureError, match="never falls"):
        cutoff.cutoff_hz(freq, gain)


def test_cutoff_descending_frequency_fails():
    with pytest.raises(MeasureError, match="does not increase"):
        cutoff.cutoff_hz([10, 5, 1], [0, -1, -5])


def test_cutoff_command(tmp_path, capsys):
    freq = log_points(1, 10000, 20)
    path = write_table(tmp_path / "ac.txt", ["frequency", "gain_db"], [[f, butterworth_db(f, 150.0)] for f in freq])
    assert cutoff.main([str(path)]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "fc_hz" and float(value) == pytest.approx(150.0, rel=0.005)


def test_cutoff_command_missing_table_fails(tmp_path, capsys):
    assert cutoff.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such table" in capsys.readouterr().err


# SETTLING

def test_settle_of_exponential():
    tau, start, step, band = 1e-4, 1e-3, 0.3, 0.02
    time = [start + index * 1e-6 for index in range(2000)]
    value = [0.6 + step * math.exp(-(t - start) / tau) for t in time]
    result = settle.settle_time(time, value, 0.6, band, start)
    assert result == pytest.approx(tau * math.log(step / band), rel=0.01)


def test_settle_takes_the_last_excursion():
    time = [index * 1e-5 for index in range(1000)]
    value = [0.6] * 1000
    value[100] = 0.7
    value[600] = 0.5
    assert settle.settle_time(time, value, 0.6, 0.02) == pytest.approx(600.8e-5, rel=0.01)
    value[100], value[600] = 0.5, 0.6
    assert settle.settle_time(time, value, 0.6, 0.02) == pytest.approx(100.8e-5, rel=0.01)


def test_settle_still_outside_fails():
    time = [index * 1e-5 for index in range(100)]
    with pytest.raises(MeasureError, match="still"):
        settle.settle_time(time, [0.7] * 100, 0.6, 0.02)


def test_settle_command_missing_column_fails(tmp_path, capsys):
    path = write_table(tmp_path / "t.txt", ["time", "vcm_out"], [[0, 0.6], [1, 0.6]])
    assert settle.main([str(path), "--signal", "other", "--target", "0.6", "--band", "0.02"]) == 1
    assert "no column" in capsys.readouterr().err


# NOISE CONTRIBUTORS

NOISE_LOG = """
No. of Data Rows : 1
inoise_total = 1.0e-04
onoise_total = {total:e}
onoise_total_r.xgm1.r1 = {r1:e}
onoise_total_r.xgm1.r1_thermal = {r1:e}
onoise_total_m.xgm3.xm2.msky130_fd_pr__nfet_01v8 = {m2:e}
onoise_total_m.xgm3.xm2.msky130_fd_pr__nfet_01v8_id = {m2:e}
onoise_total_m.xgm3.xm2.msky130_fd_pr__nfet_01v8_1overf = 0.0
"""


def test_noise_top_ranks_largest_first_in_both_orders():
    for r1, m2 in ((30e-6, 40e-6), (40e-6, 30e-6)):
        text = NOISE_LOG.format(total=50e-6, r1=r1, m2=m2)
        total, devices = noise_top.read_contributions(text)
        assert total == pytest.approx(50e-6)
        assert set(devices) == {"r.xgm1.r1", "m.xgm3.xm2.msky130_fd_pr__nfet_01v8"}
        ranked = noise_top.largest(devices, 5)
        assert ranked[0][1] == pytest.approx(40e-6)
        assert ranked[0][0] == ("m.xgm3.xm2.msky130_fd_pr__nfet_01v8" if m2 > r1 else "r.xgm1.r1")


def test_noise_top_report_shares_and_blocks():
    lines = noise_top.report(NOISE_LOG.format(total=50e-6, r1=30e-6, m2=40e-6))
    assert lines[0] == "total output noise 50.00 uV rms"
    assert "64.0 %" in lines[1] and "xgm3" in lines[1]
    assert any(line.startswith("block xgm1: 30.00 uV") for line in lines)


NOISE_LOG_DOTTED = """
onoise_total = 3.0e-05
onoise_total.m.xcore.xgm1.xmp1.msky130_fd_pr__pfet_01v8_lvt = {m1:e}
onoise_total.m.xcore.xgm1.xmp1.msky130_fd_pr__pfet_01v8_lvt.id = {m1:e}
onoise_total.m.xcore.xgm1.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf = 0.0
onoise_total_r.xcore.xgm4.xrd7.rbody = {r7:e}
onoise_total_r.xcore.xgm4.xrd7.rbody_thermal = {r7:e}
onoise_total_rinp = 1.0e-07
"""


def test_noise_top_reads_dotted_names_in_both_orders():
    for m1, r7 in ((2e-5, 1e-5), (1e-5, 2e-5)):
        total, devices = noise_top.read_contributions(NOISE_LOG_DOTTED.format(m1=m1, r7=r7))
        assert total == pytest.approx(3e-5)
        assert set(devices) == {
            "m.xcore.xgm1.xmp1.msky130_fd_pr__pfet_01v8_lvt", "r.xcore.xgm4.xrd7.rbody", "rinp"}
        top_block = noise_top.largest(noise_top.by_block(devices), 1)[0]
        assert top_block[0] == ("xcore.xgm1" if m1 > r7 else "xcore.xgm4")
        assert top_block[1] == pytest.approx(2e-5)


def test_noise_top_without_total_fails():
    with pytest.raises(MeasureError, match="no onoise_total"):
        noise_top.read_contributions("onoise_total_r1 = 1e-6\n")


def test_noise_top_without_summary_fails():
    with pytest.raises(MeasureError, match="points-per-summary"):
        noise_top.read_contributions("onoise_total = 1e-6\n")


def test_noise_top_garbled_value_fails():
    with pytest.raises(MeasureError, match="cannot read|not a number"):
        noise_top.read_contributions("onoise_total = 1e-6\nonoise_total_r1 = 1e-6x\n")


def test_noise_top_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(NOISE_LOG.format(total=50e-6, r1=30e-6, m2=40e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_top.main([]) == 0
    assert "contributor 1: m.xgm3" in capsys.readouterr().out


def test_noise_top_command_without_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_top.main([]) == 1
    assert "no such file" in capsys.readouterr().err


# RESULTS

from measure.results import code_from_levels, read_results


def test_results_takes_last_value_of_each_name():
    text = "tdone = 1.0e-3\nnoise\ntdone = 7.5e-3\ncode0 = 1.8\n"
    assert read_results(text, ["tdone", "code0"]) == {"tdone": 7.5e-3, "code0": 1.8}


def test_results_missing_name_fails():
    with pytest.raises(MeasureError, match="printed no tdone"):
        read_results("code0 = 1.8\n", ["tdone"])


def test_results_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_results("tdone = failed\n", ["tdone"])


def test_code_from_levels_is_lsb_first():
    assert code_from_levels([1.8, 0.0, 1.8, 1.8, 0.0], 1.8) == 13
    assert code_from_levels([0.0, 1.8, 1.8, 0.0, 1.8], 1.8) == 22


def test_code_from_levels_midway_bit_fails():
    with pytest.raises(MeasureError, match="bit 2"):
        code_from_levels([1.8, 0.0, 0.9, 1.8, 0.0], 1.8)


def test_settle_command_windows_the_record(tmp_path, capsys):
    rows = [[index * 1e-5, 0.1 if 50 <= index < 60 or 150 <= index < 170 else 0.0] for index in range(300)]
    path = write_table(tmp_path / "t.txt", ["time", "cm_error"], rows)
    common = [str(path), "--signal", "cm_error", "--target", "0", "--band", "0.02"]
    assert settle.main(common + ["--start", "0.0001", "--stop", "0.0012", "--name", "first_ms"]) == 0
    assert settle.main(common + ["--start", "0.0012", "--name", "second_ms"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["first_ms"]) == pytest.approx(0.498, abs=0.01)
    assert float(out["second_ms"]) == pytest.approx(0.498, abs=0.01)
