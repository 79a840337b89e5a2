import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case_files(tmp_path, drc_count="violations 13\n"):
    count = tmp_path / "drc.count"
    count.write_text(drc_count)
    return {
        "drc": (CASES / "flow_drc.txt", count),
        "slack": {"slow": CASES / "flow_slack_slow.txt", "fast": CASES / "flow_slack_fast.txt"},
        "sdc": {"slow": CASES / "flow_final_sdc.txt", "fast": CASES / "flow_final_sdc.txt"},
    }


# KNOWN ANSWER

def test_figures_from_final_reports(tmp_path):
    figures = flow.read_figures(**case_files(tmp_path))
    assert figures["route_violations"] == 13
    assert figures["setup_slack_slow_ns"] == pytest.approx(24412.1445, abs=1e-4)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.5651, abs=1e-4)
    assert figures["setup_slack_fast_ns"] == pytest.approx(24413.3223, abs=1e-4)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1643, abs=1e-4)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-9)


def test_clean_drc_report_is_zero():
    assert flow.parse_drc("", "violations 0\n") == 0


def test_derate_split_by_kind_and_path():
    text = ("set_timing_derate -cell_delay -early 0.9000\n"
            "set_timing_derate -net_delay -early 0.9000\n"
            "set_timing_derate -late -clock 1.1000\n"
            "set_timing_derate -late -data\\\n    1.1000\n")
    assert flow.parse_derate(text) == pytest.approx(10.0, abs=1e-9)


# MISSING OR GARBLED

def test_missing_slack_report_fails(tmp_path):
    files = case_files(tmp_path)
    files["slack"]["fast"] = tmp_path / "absent.slack"
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.read_figures(**files)


def test_missing_drc_count_fails(tmp_path):
    files = case_files(tmp_path)
    files["drc"] = (CASES / "flow_drc.txt", tmp_path / "absent.count")
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.read_figures(**files)


def test_drc_count_mismatch_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="13 violations listed against 0"):
        flow.read_figures(**case_files(tmp_path, drc_count="violations 0\n"))


def test_empty_drc_count_fails():
    with pytest.raises(flow.FlowError, match="no marker count"):
        flow.parse_drc("", "")


@pytest.mark.parametrize("text, message", [
    ("worst slack max 24412.1445\n", "no 'worst slack min' line"),
    ("worst slack max INF\nworst slack min INF\n", "no path was timed"),
    ("worst slack max 12.5x\nworst slack min 0.5\n", "not a number"),
    ("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n", "appears twice"),
    ("", "no 'worst slack max' line"),
])
def test_garbled_slack_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slack(text)


@pytest.mark.parametrize("text, message", [
    ("", "no early derate"),
    ("set_timing_derate -early 0.9500\n", "no late derate"),
    ("set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n",
     "on net_delay"),
    ("set_timing_derate -early -rise 0.95\nset_timing_derate -late 1.05\n", "fall"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n", "derates differ"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late one\n", "unreadable"),
])
def test_incomplete_derate_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_derate(text)
