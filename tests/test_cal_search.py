import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_search.sv"
TESTBENCH = ROOT / "tests" / "cases" / "cal_search_tb.sv"


def simulate(rtl, workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = workdir / "cal_search_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(rtl)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = dict(re.findall(r"^(failures|cases) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "cases"}, result.stdout[-2000:]
    return int(figures["failures"]), int(figures["cases"]), result.stdout


def mutated(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text, f"{old!r} is not in the RTL"
    path = tmp_path / "cal_search.sv"
    path.write_text(text.replace(old, new))
    return path


# SEQUENCE AND SEARCH

def test_search_passes_its_testbench(tmp_path):
    failures, cases, output = simulate(RTL, tmp_path)
    assert cases == 93
    assert failures == 0, "\n".join(line for line in output.splitlines() if line.startswith("FAIL"))[:4000]


def test_every_run_takes_240_cycles(tmp_path):
    _, _, output = simulate(RTL, tmp_path)
    runs = re.findall(r"^target .* done (\d+) ", output, re.MULTILINE)
    assert len(runs) == 91
    assert set(runs) == {"240"}


def test_both_modes_and_both_changes_are_run(tmp_path):
    _, _, output = simulate(RTL, tmp_path)
    modes = re.findall(r"^target .* mode (\d) .*", output, re.MULTILINE)
    assert modes.count("0") >= 40 and modes.count("1") >= 40
    changes = re.findall(r"^target .* mode (\d) .* after a change at edge (\d+)$", output, re.MULTILINE)
    assert {mode for mode, _ in changes} == {"0", "1"}
    assert any(int(edge) > 240 for _, edge in changes)
    assert any(int(edge) < 240 for _, edge in changes)


# THE TESTBENCH CATCHES

def test_testbench_catches_an_extra_settle_cycle(tmp_path):
    rtl = mutated(tmp_path, "ResetPhase     = 6'd1", "ResetPhase     = 6'd0")
    failures, _, output = simulate(rtl, tmp_path)
    assert failures > 0
    assert "done after 241 cycles" in output


def test_testbench_catches_an_inverted_decision(tmp_path):
    rtl = mutated(tmp_path, "cmp ? code & ~trial : code", "cmp ? code : code & ~trial")
    failures, _, _ = simulate(rtl, tmp_path)
    assert failures > 0


def test_testbench_catches_a_late_chop(tmp_path):
    rtl = mutated(tmp_path, "ChopFirst      = 6'd21", "ChopFirst      = 6'd22")
    failures, _, output = simulate(rtl, tmp_path)
    assert failures > 0
    assert "chop at 19" in output


def test_testbench_catches_a_missing_restart(tmp_path):
    rtl = mutated(tmp_path, "assign restart = armed && eeg_sync != mode;", "assign restart = 1'b0;")
    failures, _, output = simulate(rtl, tmp_path)
    assert failures > 0
    assert ": done 1" in output


def test_testbench_catches_a_mode_taken_from_the_pin(tmp_path):
    rtl = mutated(tmp_path, "else     mode <= eeg_sync;", "else     mode <= eeg;")
    failures, _, _ = simulate(rtl, tmp_path)
    assert failures > 0


def test_testbench_catches_a_mode_without_reset(tmp_path):
    rtl = mutated(tmp_path, "if (!en) mode <= 1'b0;", "if (!en) mode <= eeg;")
    failures, _, output = simulate(rtl, tmp_path)
    assert failures > 0
    assert "reset state" in output
