import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("search_bench", ROOT / "benches" / "search.py")
search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(search)

HEALTHY_LOG = """\
Circuit: search target 12.1, expected code 12
No. of Data Rows : 15179
t_end = 0.00758362
done_rise           =  7.415777e-03
rep_en_fall         =  7.415777e-03
level0              =  0.000000e+00
level1              =  0.000000e+00
level2              =  1.800000e+00
level3              =  1.800000e+00
level4              =  0.000000e+00
search_end = 1
"""


def figures_of(text):
    return search.read_figures(text)


# TARGETS

@pytest.mark.parametrize("tenths, code", [
    (0, 0), (1, 0), (9, 1), (120, 12), (121, 12), (129, 13), (300, 30), (309, 31), (310, 31), (311, 31), (314, 31)])
def test_expected_code_is_the_nearest(tenths, code):
    assert search.expected_code(tenths) == code


@pytest.mark.parametrize("tenths", [-1, -10, 315, 319, 320])
def test_targets_outside_the_codes_are_refused(tenths):
    with pytest.raises(ValueError):
        search.expected_code(tenths)


def test_cases_cover_every_code_and_both_fractions():
    targets = search.case_targets()
    assert len(targets) == len(set(targets)) == 95
    assert {tenths for tenths in targets if tenths % 10 == 0} == {10 * code for code in range(32)}
    assert {tenths // 10 for tenths in targets if tenths % 10 == 1} == set(range(32))
    assert {tenths // 10 for tenths in targets if tenths % 10 == 9} == set(range(31))
    assert {tenths % 10 for tenths in targets} == {0, 1, 9}
    for tenths in targets:
        search.expected_code(tenths)


def test_crep_makes_the_truncating_search_round():
    integrate = search.INTEGRATE_CYCLES * search.PERIOD
    for tenths in search.case_targets():
        crep = search.crep_farads(tenths)
        short = [code for code in range(32)
                 if search.GM_UNIT * (31 + code) * search.VS * integrate < crep * search.VREF]
        assert max(short) == search.expected_code(tenths)


def test_crep_at_a_known_target():
    # 43.5 units of 1 nS, 0.2 V over 36 periods, onto 0.4 V
    assert search.crep_farads(120) == pytest.approx(43.5e-9 * 0.2 * 36 / 32768 / 0.4, rel=1e-12)


# READING THE RUN

def test_clock_edges_count_from_en_to_done():
    en = search.EN_AT + search.EDGE / 2
    edge = 243 * search.PERIOD + search.EDGE / 2
    assert search.clock_edges(en, edge + 3e-9) == 240
    assert search.clock_edges(en, edge - 3e-9) == 239
    assert search.clock_edges(en, edge + search.PERIOD + 3e-9) == 241


def test_figures_are_read_and_garbled_ones_dropped():
    figures = figures_of("a = 1\nb = 2.5e-3\nc = nan\nd = 1.2.3\ne = x\na = 4\n")
    assert figures == {"a": 4.0, "b": 2.5e-3}


def test_code_from_levels():
    assert search.code_from_levels([0, 0, 1.8, 1.8, 0]) == 12
    assert search.code_from_levels([1.8] * 5) == 31
    with pytest.raises(search.BenchError):
        search.code_from_levels([0, 0.9, 0, 0, 0])
    with pytest.raises(search.BenchError):
        search.code_from_levels([0, math.nan, 0, 0, 0])


def test_a_healthy_run_passes():
    assert search.judge(figures_of(HEALTHY_LOG)) == (12, [])


def test_a_missing_code_bit_fails_the_bench():
    with pytest.raises(search.BenchError):
        search.judge(figures_of(HEALTHY_LOG.replace("level3 ", "levelx ")))
    with pytest.raises(search.BenchError):
        search.judge(figures_of(HEALTHY_LOG.replace("1.800000e+00", "nan")))


def test_sequence_errors_are_misses():
    late = HEALTHY_LOG.replace("7.415777e-03", f"{7.415777e-03 + search.PERIOD:.6e}")
    assert search.judge(figures_of(late))[1] == ["done after 241 cycles"]
    no_done = "\n".join(line for line in HEALTHY_LOG.splitlines() if not line.startswith("done_rise"))
    assert search.judge(figures_of(no_done))[1] == ["done never rose"]
    rep_en_late = HEALTHY_LOG.replace("rep_en_fall         =  7.415777e-03", "rep_en_fall = 7.446e-03")
    assert len(search.judge(figures_of(rep_en_late))[1]) == 1


# RUNNING

def fake_ngspice(tmp_path, monkeypatch, log, status=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "log.txt").write_text(log)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{tools / 'log.txt'}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_run_deck_reads_a_healthy_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, HEALTHY_LOG)
    figures = search.run_deck("deck\n", "case", tmp_path)
    assert figures["level2"] == 1.8


def test_a_failed_measure_is_not_a_bench_error(tmp_path, monkeypatch):
    log = HEALTHY_LOG.replace(
        "done_rise           =  7.415777e-03",
        "Error: measure  done_rise  when(WHEN) : out of interval\n meas tran done_rise when v(done)=0.9 rise=1 failed!")
    fake_ngspice(tmp_path, monkeypatch, log)
    assert search.judge(search.run_deck("deck\n", "case", tmp_path))[1] == ["done never rose"]


@pytest.mark.parametrize("log, status", [
    ("", 0),
    ("garbage\n", 0),
    (HEALTHY_LOG.replace("search_end = 1\n", ""), 0),
    (HEALTHY_LOG.replace("t_end = 0.00758362", "t_end = 0.004"), 0),
    (HEALTHY_LOG.replace("t_end = 0.00758362", "t_end = $&last"), 0),
    ("Cannot open shared library /x/cal_search.so\n" + HEALTHY_LOG, 0),
    ("Instance: alogic   Message: d_cosim failed to load simulation binary\n" + HEALTHY_LOG, 0),
    ("Error: incomplete or empty netlist\n" + HEALTHY_LOG, 0),
    (HEALTHY_LOG, 1),
])
def test_a_broken_run_fails_the_bench(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    with pytest.raises(search.BenchError):
        search.run_deck("deck\n", "case", tmp_path)


def test_the_bench_fails_without_figures_on_a_garbled_run(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "garbage\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setattr(search, "LIBRARY", tmp_path / "cal_search.so")
    (tmp_path / "cal_search.so").write_bytes(b"")
    monkeypatch.setattr(search, "compile_model", lambda workdir: workdir / "transconductor.osdi")
    assert search.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_the_bench_fails_without_the_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(search, "LIBRARY", tmp_path / "cal_search.so")
    assert search.main() != 0
    assert "make cosim" in capsys.readouterr().err


def test_the_bench_fails_on_a_stale_library(tmp_path, monkeypatch, capsys):
    library = tmp_path / "cal_search.so"
    library.write_bytes(b"")
    source = tmp_path / "cal_search.sv"
    source.write_text("module cal_search; endmodule\n")
    os.utime(library, (1_000_000, 1_000_000))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(search, "LIBRARY", library)
    monkeypatch.setattr(search, "LIBRARY_SOURCES", [source])
    assert search.main() != 0
    assert "older than cal_search.sv" in capsys.readouterr().err
