#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_TCL = ROOT / "flow" / "report.tcl"
NETLIST_TCL = ROOT / "flow" / "netlist.tcl"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


# REPORT PARSING

def parse_slack(text, source="slack report"):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*worst slack (max|min)\s+(\S+)\s*", line)
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise FlowError(f"{source}: worst slack {side} appears twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"{source}: worst slack {side} is '{value}', not a number") from None
        if not math.isfinite(found[side]):
            raise FlowError(f"{source}: worst slack {side} is {value}, so no path was timed")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{source}: no 'worst slack {side}' line")
    return found["max"], found["min"]


def parse_derate(text, source="SDC"):
    """Derate in percent from the set_timing_derate lines that write_sdc gives back.

    Early and late factors must cover cell and net delays, rise and fall, on
    clock and data paths, and every factor must move delays by the same amount.
    """
    kinds = ("-cell_delay", "-net_delay")
    sides = ("-early", "-late")
    paths = ("-clock", "-data")
    transitions = ("-rise", "-fall")
    covered = set()
    percents = set()
    for line in text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = set(words[1:-1])
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"{source}: unreadable derate line '{line.strip()}'") from None
        side = flags & set(sides)
        if len(side) != 1 or not flags <= {*kinds, *sides, *paths, *transitions, "-cell_check"}:
            raise FlowError(f"{source}: unexpected derate line '{line.strip()}'")
        if "-cell_check" in flags:
            continue
        side = side.pop()
        percents.add(round(((1.0 - factor) if side == "-early" else (factor - 1.0)) * 100.0, 6))
        for kind in flags & set(kinds) or kinds:
            for path in flags & set(paths) or paths:
                for transition in flags & set(transitions) or transitions:
                    covered.add((kind, side, path, transition))
    for kind in kinds:
        for side in sides:
            for path in paths:
                for transition in transitions:
                    if (kind, side, path, transition) not in covered:
                        raise FlowError(f"{source}: no {side[1:]} derate on {kind[1:]} "
                                        f"({path[1:]} paths, {transition[1:]})")
    if len(percents) != 1:
        raise FlowError(f"{source}: derates differ ({sorted(percents)} percent)")
    return percents.pop()


def parse_drc(report, count, source="DRC report"):
    """Violations in a detailed-router DRC report, checked against the marker count."""
    listed = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"{source}: unexpected line '{line.strip()}'")
    match = re.fullmatch(r"violations (\d+)\s*", count)
    if not match:
        raise FlowError(f"{source}: no marker count")
    if int(match.group(1)) != listed:
        raise FlowError(f"{source}: {listed} violations listed against {match.group(1)} markers")
    return listed


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def read_figures(drc, slack, sdc):
    """Figures from the DRC report and count, and each corner's slack report and SDC."""
    report, count = drc
    figures = {"route_violations": parse_drc(read_text(report), read_text(count), str(report))}
    derates = set()
    for corner in CORNERS:
        setup, hold = parse_slack(read_text(slack[corner]), str(slack[corner]))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.add(parse_derate(read_text(sdc[corner]), str(sdc[corner])))
    if len(derates) != 1:
        raise FlowError(f"the corners were timed with different derates ({sorted(derates)} percent)")
    figures["derate_pct"] = derates.pop()
    return figures


# FLOW

def make(work, step, target, **variables):
    log = work / f"{step}.log"
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={CORES}",
               target, *(f"{name}={value}" for name, value in variables.items())]
    # Under make -j the flags of the outer make would reach the flow's
    # Makefile, whose steps race when run in parallel.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    print(f"flow: {step} (log {log})", file=sys.stderr)
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "\n".join(read_text(log).splitlines()[-20:])
        raise FlowError(f"{step} failed (make exited with {result.returncode}); end of {log}:\n{tail}")


def main(arguments):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_work").resolve()
    work.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(work / "orfs", ignore_errors=True)
    os.environ["TMPDIR"] = "/tmp"

    make(work, "flow", "finish")

    reports = work / "orfs" / "reports" / "sky130hd" / "cal_logic" / "base"
    for step in ("drc", *CORNERS):
        make(work, f"report_{step}", "run",
             RUN_SCRIPT=REPORT_TCL, RUN_LOG_NAME_STEM=f"7_{step}", REPORT_STEP=step)

    figures = read_figures((reports / "7_drc.rpt", reports / "7_drc.count"),
                           {corner: reports / f"7_{corner}.slack" for corner in CORNERS},
                           {corner: reports / f"7_{corner}.sdc" for corner in CORNERS})
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")

    # The macro's views need the netlist with every cell's supply pins.
    if "--netlist" in arguments:
        netlist = work / "orfs" / "results" / "sky130hd" / "cal_logic" / "base" / "6_final_power.v"
        netlist.unlink(missing_ok=True)
        make(work, "netlist", "run", RUN_SCRIPT=NETLIST_TCL, RUN_LOG_NAME_STEM="7_netlist")
        if not netlist.is_file() or not netlist.stat().st_size:
            raise FlowError(f"the netlist step wrote no {netlist}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
