#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "reset_tb.sv", ROOT / "rtl" / "cal_search.sv"]
FIGURES = ("runs", "incomplete_runs", "checks", "unknown_bits", "checked_bits")
OUTPUT_BITS = 11


class BenchError(Exception):
    """A run or a result that cannot be judged."""


def read_figures(text):
    """The integer figures that the testbench prints; a missing or garbled one fails."""
    found = dict(re.findall(r"^(\w+) = (-?\d+)\s*$", text, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return {name: int(found[name]) for name in FIGURES}


def problems(figures):
    """What the figures of a finished run say is wrong."""
    found = []
    if figures["unknown_bits"] != 0:
        found.append(f"{figures['unknown_bits']} output bits unknown")
    if figures["incomplete_runs"] != 0:
        found.append(f"{figures['incomplete_runs']} of {figures['runs']} runs without done at 240 cycles")
    if figures["checked_bits"] < OUTPUT_BITS:
        found.append(f"only {figures['checked_bits']} of {OUTPUT_BITS} output bits checked")
    if figures["runs"] == 0 or figures["checks"] == 0:
        found.append("nothing was checked")
    return found


def run(command, workdir):
    try:
        return subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None


def simulate(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    binary = workdir / "reset_tb.vvp"
    build = run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES], workdir)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout[-2000:]}{build.stderr[-2000:]}")
    result = run(["vvp", "-n", str(binary)], workdir)
    (workdir / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"vvp failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("reset: SIGNOFF_DIR is not set; run under signoff", file=sys.stderr)
        return 1
    workdir = Path(workdir).resolve()

    try:
        output = simulate(workdir)
        figures = read_figures(output)
    except BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith(("UNKNOWN", "FAIL")):
            print(line, file=sys.stderr)
    found = problems(figures)
    for problem in found:
        print(f"reset: {problem}", file=sys.stderr)

    print(f"unknown_bits = {figures['unknown_bits']}")
    print(f"checked_bits = {figures['checked_bits']}")
    print(f"incomplete_runs = {figures['incomplete_runs']}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
