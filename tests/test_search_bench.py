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
Circuit: search ecg target 12.1, expected code 12
No. of Data Rows : 15179
t_end = 0.00758362
done_rise           =  7.415777e-03
done_last           =  7.415777e-03
rep_en_fall         =  7.415777e-03
mode_level          =  0.000000e+00
level0              =  0.000000e+00
level1              =  0.000000e+00
level2              =  1.800000e+00
level3              =  1.800000e+00
level4              =  0.000000e+00
search_end = 1
"""


def figures_of(text):
    return search.read_figures(text)


def edge_after(start, count):
    """Time just after the count-th rising clock edge after start, as the bridges give it."""
    first = math.floor((start - search.EDGE / 2) / search.PERIOD) + 1
    return (first + count - 1) * search.PERIOD + search.EDGE / 2 + 1e-9


EN = search.EN_AT + search.EDGE / 2
ECG_CASE = search.Case(search.ECG, 121)
STOP = ECG_CASE.stop


def healthy_figures(case):
    """Figures that a correct search would give for a case."""
    figures = {"level0": 0.0, "level1": 0.0, "level2": 0.0, "level3": 0.0, "level4": 0.0,
               "mode_level": search.VDD * case.final_mode}
    for bit in range(5):
        figures[f"level{bit}"] = search.VDD * (case.final_code >> bit & 1)
    first_done = edge_after(EN, search.TOTAL_CYCLES)
    if case.changes:
        change = case.change_time
        last_done = edge_after(change, search.CHANGE_TO_DONE)
        switch = edge_after(change, search.CHANGE_TO_RESTART)
        figures.update(mode_first=edge_after(EN, 1) if case.mode else switch, mode_last=switch)
        if case.after_done:
            figures.update(done_drop=switch, rep_en_back=switch)
            for bit in range(5):
                figures[f"before{bit}"] = search.VDD * (case.first_code >> bit & 1)
        else:
            first_done = last_done
    else:
        last_done = first_done
        if case.mode:
            figures.update(mode_first=edge_after(EN, 1), mode_last=edge_after(EN, 1))
    figures.update(done_rise=first_done, done_last=last_done, rep_en_fall=last_done)
    return figures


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


@pytest.mark.parametrize("mode", [search.ECG, search.EEG])
def test_crep_makes_the_truncating_search_round(mode):
    integrate = search.INTEGRATE_CYCLES * search.PERIOD
    for tenths in search.case_targets():
        crep = search.crep_farads(tenths, mode)
        gm = [search.GM_UNIT * search.GAIN[mode] * (31 + code) for code in range(32)]
        short = [code for code in range(32) if gm[code] * search.VS * integrate < crep * search.PRECHARGE[mode]]
        assert max(short) == search.expected_code(tenths) == search.code_of(crep, mode)


def test_crep_at_a_known_target():
    # 43.5 units of 1 nS, 0.2 V over 36 periods, onto 0.4 V in ECG
    assert search.crep_farads(120) == pytest.approx(43.5e-9 * 0.2 * 36 / 32768 / 0.4, rel=1e-12)
    # 0.45 of that Gm onto the taps' 0.2 V in EEG
    assert search.crep_farads(120, search.EEG) == pytest.approx(0.45 * 43.5e-9 * 0.2 * 36 / 32768 / 0.2,
                                                                rel=1e-12)


def test_one_crep_gives_different_codes_in_the_two_modes():
    # ECG target 7.7: 39.2 units, 43.56 in EEG, so EEG keeps code 12
    crep = search.crep_farads(77, search.ECG)
    assert search.code_of(crep, search.ECG) == 8
    assert search.code_of(crep, search.EEG) == 12
    # EEG target 20.3: 51.8 units, 46.62 in ECG, so ECG keeps code 15
    crep = search.crep_farads(203, search.EEG)
    assert search.code_of(crep, search.EEG) == 20
    assert search.code_of(crep, search.ECG) == 15


def test_code_of_stays_within_the_codes():
    assert search.code_of(search.crep_farads(0) * 0.5, search.ECG) == 0
    assert search.code_of(search.crep_farads(310) * 2, search.ECG) == 31


# CASES

def test_cases_cover_both_modes_and_both_changes():
    cases = search.cases()
    names = [case.name for case in cases]
    assert len(names) == len(set(names)) == 2 * 95 + 9
    for mode in (search.ECG, search.EEG):
        steady = {case.tenths for case in cases if case.mode == mode and not case.changes}
        assert steady == set(search.case_targets())
    changes = [case for case in cases if case.changes]
    assert {case.mode for case in changes if case.after_done} == {search.ECG, search.EEG}
    assert {case.mode for case in changes if not case.after_done} == {search.ECG, search.EEG}


def test_change_cases_stay_clear_of_rounding_in_both_modes():
    for case in search.cases():
        if not case.changes:
            continue
        for mode in (case.mode, case.final_mode):
            steps = search.integrated_units(case.crep, mode) - search.FIXED_UNITS
            assert 0.5 < steps < 31
            assert min(steps % 1, 1 - steps % 1) > 0.15, case.name
        assert case.first_code != case.final_code, case.name


def test_change_times_fall_between_edges():
    case = search.Case(search.ECG, 100, 100, 20e-9)
    assert case.change_time == pytest.approx(103 * search.PERIOD + search.EDGE / 2 + 20e-9, abs=1e-15)
    assert search.clock_edges(case.change_time, edge_after(case.change_time, 1)) == 1
    assert edge_after(case.change_time, 1) == pytest.approx(104 * search.PERIOD + search.EDGE / 2 + 1e-9)
    with pytest.raises(ValueError):
        search.Case(search.ECG, 100, 100, 1e-9)
    with pytest.raises(ValueError):
        search.Case(2, 100)


def test_change_to_done_is_within_10_ms():
    longest = max(case.stop - case.change_time for case in search.cases() if case.changes)
    assert search.CHANGE_TO_DONE * search.PERIOD < longest
    assert (search.CHANGE_TO_DONE + 1) * search.PERIOD < 10e-3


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
    assert search.judge(ECG_CASE, figures_of(HEALTHY_LOG)) == (12, [])


@pytest.mark.parametrize("case", [search.Case(search.EEG, 120)] + search.mode_changes(), ids=lambda case: case.name)
def test_healthy_runs_of_every_kind_pass(case):
    assert search.judge(case, healthy_figures(case)) == (case.final_code, [])


def test_a_missing_code_bit_fails_the_bench():
    with pytest.raises(search.BenchError):
        search.judge(ECG_CASE, figures_of(HEALTHY_LOG.replace("level3 ", "levelx ")))
    with pytest.raises(search.BenchError):
        search.judge(ECG_CASE, figures_of(HEALTHY_LOG.replace("1.800000e+00", "nan")))
    with pytest.raises(search.BenchError):
        search.judge(ECG_CASE, figures_of(HEALTHY_LOG.replace("mode_level ", "mode_levelx ")))
    with pytest.raises(search.BenchError):
        search.judge(ECG_CASE, figures_of(HEALTHY_LOG.replace("mode_level          =  0.000000e+00",
                                                              "mode_level = 0.9")))


def test_sequence_errors_are_misses():
    late = HEALTHY_LOG.replace("7.415777e-03", f"{7.415777e-03 + search.PERIOD:.6e}")
    assert search.judge(ECG_CASE, figures_of(late))[1] == ["done after 241 cycles"]
    no_done = "\n".join(line for line in HEALTHY_LOG.splitlines() if not line.startswith("done_"))
    assert search.judge(ECG_CASE, figures_of(no_done))[1] == ["done never came"]
    rep_en_late = HEALTHY_LOG.replace("rep_en_fall         =  7.415777e-03", "rep_en_fall = 7.446e-03")
    assert len(search.judge(ECG_CASE, figures_of(rep_en_late))[1]) == 1
    twice = HEALTHY_LOG.replace("done_last           =  7.415777e-03", "done_last = 7.9e-03")
    assert search.judge(ECG_CASE, figures_of(twice))[1][0] == "done rose twice"


def test_a_wrong_mode_is_a_miss():
    assert search.judge(ECG_CASE, figures_of(HEALTHY_LOG.replace("mode_level          =  0.000000e+00",
                                                                 "mode_level = 1.8")))[1] == ["mode eeg at the end"]
    moved = HEALTHY_LOG + "mode_first = 1e-3\n"
    assert search.judge(ECG_CASE, figures_of(moved))[1] == ["mode moved"]
    eeg = search.Case(search.EEG, 120)
    figures = healthy_figures(eeg)
    del figures["mode_first"], figures["mode_last"]
    assert search.judge(eeg, figures)[1] == ["mode rise never came", "mode rise never came"]


def test_a_change_without_restart_is_a_miss():
    case = search.mode_changes()[0]
    figures = healthy_figures(case)
    for name in ("done_drop", "rep_en_back"):
        del figures[name]
    figures["done_last"] = figures["rep_en_fall"] = figures["done_rise"]
    problems = search.judge(case, figures)[1]
    assert "done fall never came" in problems
    assert "rep_en rise never came" in problems
    assert any(problem.startswith("last done came") for problem in problems)


def test_a_done_before_a_mid_search_restart_is_a_miss():
    case = search.Case(search.ECG, 140, 130, search.PERIOD / 2)
    figures = healthy_figures(case)
    figures["done_rise"] = edge_after(EN, search.TOTAL_CYCLES)
    assert search.judge(case, figures)[1] == ["done after 110 cycles"]


@pytest.mark.parametrize("shift, message", [(-1, "mode switch after 2 cycles"), (1, "mode switch after 4 cycles")])
def test_a_restart_a_cycle_early_or_late_is_a_miss(shift, message):
    case = search.Case(search.ECG, 140, 130, search.PERIOD / 2)
    figures = healthy_figures(case)
    figures["mode_first"] = figures["mode_last"] = figures["mode_last"] + shift * search.PERIOD
    assert message in search.judge(case, figures)[1]


def test_a_wrong_code_before_the_change_is_a_miss():
    case = search.mode_changes()[0]
    figures = healthy_figures(case)
    figures["before0"] = search.VDD - figures["before0"]
    assert search.judge(case, figures)[1] == [f"code {case.first_code ^ 1} before the change, "
                                              f"expected {case.first_code}"]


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
    figures = search.run_deck("deck\n", "case", tmp_path, STOP)
    assert figures["level2"] == 1.8


def test_a_failed_measure_is_not_a_bench_error(tmp_path, monkeypatch):
    log = HEALTHY_LOG.replace(
        "done_rise           =  7.415777e-03",
        "Error: measure  done_rise  when(WHEN) : out of interval\n meas tran done_rise when v(done)=0.9 rise=1 failed!")
    fake_ngspice(tmp_path, monkeypatch, log)
    assert search.judge(ECG_CASE, search.run_deck("deck\n", "case", tmp_path, STOP))[1] == ["done never came"]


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
        search.run_deck("deck\n", "case", tmp_path, STOP)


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
