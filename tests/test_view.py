import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VIEW = ROOT / "views" / "larkgm.sv"
BENCH = ROOT / "views" / "larkgm_tb.sv"
SEARCH = ROOT / "rtl" / "cal_search.sv"
SCHEMATIC = ROOT / "spice" / "larkgm.spice"
MACRO_LEF = ROOT / "build" / "macro" / "larkgm.lef"

sys.path.insert(0, str(ROOT / "layout"))

from lef_pins import LefError, macros, main, pins  # noqa: E402

ECG_CODES = [0, 1, 13, 30, 31, 0, 31, 21]
EEG_CODES = [0, 1, 6, 30, 31, 0, 31, 13]
RESULT = re.compile(r"^(.+?) channel (\d) ratio \S+ code (\d+) expected (\d+) done (\d+) fell (\d+)$", re.MULTILINE)


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def simulate(workdir, bench=BENCH, view=VIEW):
    need("iverilog", "vvp")
    binary = workdir / "larkgm_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(view), str(SEARCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(failures|checks) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "checks"}, result.stdout[-2000:]
    failures = int(figures["failures"])
    assert (result.returncode == 0) == (failures == 0), result.stdout[-2000:]
    return failures, int(figures["checks"]), result.stdout


def mutated(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def results(output):
    found = {}
    for step, channel, code, expected, rise, fall in RESULT.findall(output):
        found[step, int(channel)] = (int(code), int(expected), int(rise), int(fall))
    return found


# BENCH ON THE VIEW

def test_view_passes_its_bench(tmp_path):
    failures, checks, output = simulate(tmp_path)
    assert checks == 120
    assert failures == 0, "\n".join(line for line in output.splitlines() if line.startswith("FAIL"))[:4000]


def test_done_edges_and_codes(tmp_path):
    _, _, output = simulate(tmp_path)
    found = results(output)
    steps = {
        "ecg": (ECG_CODES, 240, 0),
        "eeg restart": (EEG_CODES, 242, 3),
        "ecg restart": (ECG_CODES, 242, 3),
        "en restart": (ECG_CODES, 240, 0),
        "en restart in eeg": (EEG_CODES, 240, 0),
    }
    assert {step for step, _ in found} == set(steps)
    for (step, channel), (code, expected, rise, fall) in found.items():
        codes, rise_edge, fall_edge = steps[step]
        assert (code, expected, rise, fall) == (codes[channel], codes[channel], rise_edge, fall_edge), (step, channel)


def test_ideal_codes_by_hand():
    # nearest code to r (0.7 + 0.7 k / 31) = 1
    ratios = [1 / 0.7, 31 / (0.7 * 32), 1.0, 31 / (0.7 * 61), 1 / 1.4, 1.5, 0.65, 0.858]
    nearest = [min(range(32), key=lambda k: abs(r * (0.7 + 0.7 * k / 31) - 1)) for r in ratios]
    assert nearest == ECG_CODES
    assert [min(range(32), key=lambda k: abs(r * (0.7 + 0.7 * k / 31) - 1)) for r in (1.2, 1.0)] == EEG_CODES[2::5]


# THE BENCH CATCHES

def test_bench_catches_a_wrong_expected_code(tmp_path):
    bench = mutated(tmp_path, BENCH, "    return best;\n", "    return best ^ 1;\n")
    failures, checks, output = simulate(tmp_path, bench=bench)
    assert failures == 40 and checks == 120
    assert "FAIL ecg channel 2: code 13, expected 12" in output


def test_bench_catches_a_wrong_done_count(tmp_path):
    bench = mutated(tmp_path, BENCH, "DoneEdges = 240;", "DoneEdges = 241;")
    failures, _, output = simulate(tmp_path, bench=bench)
    assert failures == 24
    assert "FAIL ecg channel 0: done at edge 240, expected 241" in output


def test_bench_catches_an_eeg_threshold_left_whole(tmp_path):
    view = mutated(tmp_path, VIEW, "threshold  = scale * (1.0 + HalfStep);", "threshold  = 1.0 + HalfStep;")
    failures, _, output = simulate(tmp_path, view=view)
    assert failures > 0
    assert "FAIL eeg restart channel 2: code 31, expected 6" in output


def test_bench_catches_a_search_without_rounding(tmp_path):
    view = mutated(tmp_path, VIEW, "threshold  = scale * (1.0 + HalfStep);", "threshold  = scale;")
    failures, _, output = simulate(tmp_path, view=view)
    assert failures > 0
    assert "FAIL ecg channel 7: code 20, expected 21" in output


def test_bench_catches_swapped_code_pins(tmp_path):
    view = mutated(tmp_path, VIEW, "assign {code4, code3, code2, code1, code0} = code;",
                   "assign {code0, code1, code2, code3, code4} = code;")
    failures, _, output = simulate(tmp_path, view=view)
    assert failures > 0
    assert "FAIL reset channel 0: done 0 code 00001 with en low" in output


def test_bench_catches_a_replica_blind_to_mode(tmp_path):
    view = mutated(tmp_path, VIEW, "(mode ? EegGmRatio : GmRatio)", "GmRatio")
    failures, _, output = simulate(tmp_path, view=view)
    assert failures == 4
    assert "FAIL eeg restart channel 2: code 13, expected 6" in output


# MAKE TARGET

def test_make_view(tmp_path):
    need("make", "verilator", "iverilog", "vvp")
    passed = subprocess.run(["make", "-s", "view"], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout[-2000:] + passed.stderr[-2000:]
    assert re.search(r"^failures = 0$", passed.stdout, re.MULTILINE)
    bench = mutated(tmp_path, BENCH, "RiseEdges = 242;", "RiseEdges = 243;")
    failed = subprocess.run(["make", "-s", "view", f"VIEW_BENCH={bench}"], cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode != 0
    assert "FAIL eeg restart channel 0: done at edge 242, expected 243" in failed.stdout


# LEF READER

def test_lef_pins_of_a_known_macro():
    lef = CASES / "larkgm_pins.lef"
    assert pins(lef, "larkgm") == ["vdd", "vss", "clk", "en", "eeg", "done", "code4", "code3", "code2", "code1",
                                   "code0", "outp", "outn", "inp", "inn", "vcm", "ibias", "vrefp", "vrefn"]
    assert pins(lef, "larkgm_tap") == ["vss", "vdd"]
    assert set(macros(lef.read_text())) == {"larkgm", "larkgm_tap"}


def test_lef_pins_command(capsys):
    assert main([str(CASES / "larkgm_pins.lef"), "larkgm_tap"]) == 0
    assert capsys.readouterr().out.split() == ["vss", "vdd"]


def test_lef_pin_written_twice_is_listed_once(tmp_path):
    text = (CASES / "larkgm_pins.lef").read_text()
    tap = text[text.index("  PIN vss\n", text.index("MACRO larkgm_tap")):text.index("END larkgm_tap")]
    lef = tmp_path / "twice.lef"
    lef.write_text(text.replace("END larkgm_tap", tap + "END larkgm_tap"))
    assert pins(lef, "larkgm_tap") == ["vss", "vdd"]


def test_missing_lef_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.lef"), "larkgm"]) == 1
    assert "No such file" in capsys.readouterr().err


def test_missing_macro_fails():
    with pytest.raises(LefError, match="no macro larkgm_core"):
        pins(CASES / "larkgm_pins.lef", "larkgm_core")


@pytest.mark.parametrize("old, new, message", [
    ("END LIBRARY\n", "", "no END LIBRARY"),
    ("  END code2\n", "  END code3\n", "closed by END code3"),
    ("  PIN eeg\n", "  PIN\n", "closed by END eeg|PIN without a name"),
    ("END larkgm\n", "", "macro larkgm is closed by END larkgm_tap"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    text = (CASES / "larkgm_pins.lef").read_text()
    assert old in text
    lef = tmp_path / "garbled.lef"
    lef.write_text(text.replace(old, new, 1))
    with pytest.raises(LefError, match=message):
        pins(lef, "larkgm")


def test_truncated_lef_fails(tmp_path):
    text = (CASES / "larkgm_pins.lef").read_text()
    lef = tmp_path / "truncated.lef"
    lef.write_text(text[:text.index("  END inp\n")])
    with pytest.raises(LefError, match="file ends inside pin inp"):
        pins(lef, "larkgm")


def test_pin_without_port_fails(tmp_path):
    text = (CASES / "larkgm_pins.lef").read_text()
    start = text.index("  PIN vcm\n")
    port = text.index("    PORT\n", start)
    lef = tmp_path / "no_port.lef"
    lef.write_text(text[:port] + text[text.index("  END vcm\n", start):])
    with pytest.raises(LefError, match="pin vcm of macro larkgm has no PORT"):
        pins(lef, "larkgm")


# PORTS

def view_ports(workdir):
    need("verilator")
    tree = workdir / "tree.json"
    run = subprocess.run(["verilator", "--json-only", "--json-only-output", str(tree), "--json-only-meta-output",
                          str(workdir / "meta.json"), "--Mdir", str(workdir), "--top-module", "larkgm",
                          str(VIEW), str(SEARCH)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    modules = [module for module in json.loads(tree.read_text())["modulesp"] if module["name"] == "larkgm"]
    assert len(modules) == 1
    types = {}

    def collect(node):
        if isinstance(node, dict):
            if node.get("type", "").endswith("DTYPE") and "addr" in node:
                types[node["addr"]] = node
            for value in node.values():
                collect(value)
        elif isinstance(node, list):
            for value in node:
                collect(value)

    collect(json.loads(tree.read_text()))
    ports = []
    for statement in modules[0]["stmtsp"]:
        if statement["type"] == "VAR" and statement.get("direction", "NONE") != "NONE":
            assert "range" not in types[statement["dtypep"]], f"port {statement['name']} is not scalar"
            ports.append(statement["name"])
    return ports


def schematic_ports():
    text = SCHEMATIC.read_text()
    match = re.search(r"^\.subckt larkgm ((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, "no .subckt larkgm in the schematic"
    return match.group(1).replace("\n+", " ").split()


def test_view_ports_are_the_schematic_ports_in_order(tmp_path):
    assert view_ports(tmp_path) == schematic_ports()
    assert len(schematic_ports()) == 19


def test_view_ports_are_the_macro_pins(tmp_path):
    if not MACRO_LEF.is_file():
        pytest.fail(f"{MACRO_LEF.relative_to(ROOT)} is missing: the macro's LEF abstract must be built "
                    "before the view's ports can be checked against its pins")
    ports = view_ports(tmp_path)
    lef = pins(MACRO_LEF, "larkgm")
    assert sorted(ports) == sorted(lef), (f"only in the view: {sorted(set(ports) - set(lef))}, "
                                          f"only in the LEF: {sorted(set(lef) - set(ports))}")
