#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "cal_search.so"
LIBRARY_SOURCES = [ROOT / "rtl" / "cal_search_cosim.sv", ROOT / "rtl" / "cal_search.sv"]
MODEL = ROOT / "model" / "transconductor.va"

# CLOCK AND SEQUENCE
PERIOD = 1.0 / 32768
EDGE = 5e-9
VDD = 1.8
# Verilator sees no falling edge of en at time zero, so en is held low for
# three and a half periods and the clock edges in between reset the search.
EN_AT = 3.5 * PERIOD
TOTAL_CYCLES = 240
STOP = EN_AT + 245 * PERIOD
READ_AT = STOP - PERIOD
SAME_EDGE = 100e-9               # rep_en and done apart by no more than this

# CALIBRATOR
CODES = 32
FIXED_UNITS = 31
GM_UNIT = 1e-9                   # Gm(code) = GM_UNIT * (FIXED_UNITS + code)
VREF = 0.4                       # precharge across C_rep
VS = 0.2                         # replica input from the ladder
INTEGRATE_CYCLES = 36


class BenchError(Exception):
    """A run or a result that cannot be judged."""


# TARGETS

def expected_code(tenths):
    """Nearest code to a target given in tenths of a step."""
    if tenths < 0 or tenths >= 10 * (CODES - 1) + 5:
        raise ValueError(f"target {tenths / 10:.1f} is outside the codes")
    return (tenths + 5) // 10


def case_targets():
    """Targets in tenths of a step: every code, then a tenth above and below each one."""
    on_codes = [10 * code for code in range(CODES)]
    above = [10 * code + 1 for code in range(CODES)]
    below = [10 * code + 9 for code in range(CODES - 1)]
    return on_codes + above + below


def crep_farads(tenths):
    """C_rep that integrates to exactly Vref half a step above the target.

    A high decision clears the trial bit, so the search truncates. The half
    step turns that into rounding, as the design's own C_rep does.
    """
    units = FIXED_UNITS + tenths / 10 + 0.5
    return GM_UNIT * units * VS * INTEGRATE_CYCLES * PERIOD / VREF


# READING THE RUN

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def read_figures(text):
    """Every 'name = value' line that holds a number, last one kept."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            figures[name.lower()] = number
    return figures


def clock_edges(start, stop):
    """Rising clock edges after start up to and including stop."""
    crossing = EDGE / 2
    return int((stop - crossing) // PERIOD) - int((start - crossing) // PERIOD)


def code_from_levels(levels):
    """Code from the bit voltages, LSB first; a bit between the rails cannot be read."""
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * VDD:
            code |= 1 << bit
        elif not level < 0.2 * VDD:
            raise BenchError(f"code bit {bit} sits at {level} V")
    return code


def judge(figures):
    """Final code of one run, and what is wrong with its sequence."""
    levels = []
    for bit in range(5):
        if f"level{bit}" not in figures:
            raise BenchError(f"the run printed no level{bit}")
        levels.append(figures[f"level{bit}"])
    got = code_from_levels(levels)

    problems = []
    done = figures.get("done_rise")
    rep_en = figures.get("rep_en_fall")
    if done is None:
        problems.append("done never rose")
    else:
        cycles = clock_edges(EN_AT + EDGE / 2, done)
        if cycles != TOTAL_CYCLES:
            problems.append(f"done after {cycles} cycles")
    if rep_en is None:
        problems.append("rep_en never fell")
    elif done is not None and abs(rep_en - done) > SAME_EDGE:
        problems.append(f"rep_en fell {(rep_en - done) * 1e6:.3g} us after done")
    return got, problems


# DECK

DECK = """search target {target:.1f}, expected code {expected}
.control
pre_osdi {osdi}
.endc

* CLOCK AND ENABLE
vclock clk 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
venable en 0 pwl(0 0 {en_at} 0 {en_end} {vdd})
ainputs [clk en] [clk_d en_d] threshold
.model threshold adc_bridge in_low={half} in_high={half}

* LOGIC
.model cal_search_cosim d_cosim simulation="{library}"
alogic [clk_d en_d cmp_d]
+ [done_d chop_d strobe_d precharge_d rep_en_d code4_d code3_d code2_d code1_d code0_d]
+ cal_search_cosim
aout [done_d chop_d precharge_d rep_en_d code4_d code3_d code2_d code1_d code0_d]
+ [done chop precharge rep_en code4 code3 code2 code1 code0] levels
.model levels dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

* SWITCHES
.model on_high sw vt={half} vh=0 ron=1k roff=1e15
.model on_low sw vt=-{half} vh=0 ron=1k roff=1e15

* LADDER TAPS
* The taps carry Vs only while rep_en is high, as the ladder does.
vcm cm 0 0.6
btapp tapp 0 v=0.6+{half_vs}*v(rep_en)/{vdd}
btapn tapn 0 v=0.6-{half_vs}*v(rep_en)/{vdd}

* INPUT CHOP
sinp tapp rip 0 chop on_low
sinn tapn rin 0 chop on_low
sinpx tapn rip chop 0 on_high
sinnx tapp rin chop 0 on_high

* REPLICA
nreplica rip rin rop ron cm code0 code1 code2 code3 code4 replica
.model replica transconductor_model {gm}
+ {gout}
+ alpha=0

* OUTPUT CHOP
soutp rop capa 0 chop on_low
soutn ron capb 0 chop on_low
soutpx rop capb chop 0 on_high
soutnx ron capa chop 0 on_high

* INTEGRATING CAPACITOR AND PRECHARGE TO -VREF
crep capa capb {crep:.6e}
vrefp refp 0 {refp}
vrefn refn 0 {refn}
sprea capa refn precharge 0 on_high
spreb capb refp precharge 0 on_high

* COMPARATOR
* The sign of the C_rep voltage is latched at the rising edge of strobe.
bdecision decision 0 v=v(capa)-v(capb)
asign [decision] [above] sign
alatch above strobe_d null null cmp_d null latch
.model sign adc_bridge in_low=0 in_high=0
.model latch d_dff ic=0

.control
set num_threads=1
tran 0.5u {stop} 0 1u uic
let last = time[length(time) - 1]
echo "t_end = $&last"
meas tran done_rise when v(done)={half} rise=1
meas tran rep_en_fall when v(rep_en)={half} fall=1
{levels}
echo "search_end = 1"
.endc
.end
"""


def build_deck(tenths, library, osdi):
    gm = " ".join(f"gm{code}={GM_UNIT * (FIXED_UNITS + code):.6e}" for code in range(CODES))
    gout = " ".join(f"gout{code}=0" for code in range(CODES))
    levels = "\n".join(f"meas tran level{bit} find v(code{bit}) at={READ_AT:.9e}" for bit in range(5))
    return DECK.format(
        target=tenths / 10, expected=expected_code(tenths), osdi=osdi, library=library, vdd=VDD, half=VDD / 2,
        edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD, en_at=EN_AT, en_end=EN_AT + EDGE, half_vs=VS / 2,
        gm=gm, gout=gout, crep=crep_farads(tenths), refp=0.6 + VREF / 2, refn=0.6 - VREF / 2,
        stop=STOP, levels=levels)


# RUNNING

TROUBLE = ("error", "cannot", "fail", "warning", "message:")


def complaint(line):
    """True for a log line that reports trouble other than a failed measure."""
    lower = line.lower()
    if "measure" in lower or lower.lstrip().startswith("meas "):
        return False
    return any(word in lower for word in TROUBLE)


def run_deck(text, name, workdir):
    """Run one deck and return its figures; an error or a short run fails."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=output,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    text = log.read_text(errors="replace")

    # A failed measure of done or rep_en is a case that misses and is judged
    # as one. Any other complaint voids the run, because a d_cosim library
    # that fails to load leaves ngspice running with the logic outputs low.
    errors = [line for line in text.splitlines() if complaint(line)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-30:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    figures = read_figures(text)
    if figures.get("search_end") != 1:
        raise BenchError(f"{deck.name} stopped before its last measure")
    if figures.get("t_end", 0) < STOP * (1 - 1e-5):
        raise BenchError(f"{deck.name} ended at {figures.get('t_end', 0):.6g} s, short of {STOP:.6g} s")
    return figures


def compile_model(workdir):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not installed")
    osdi = workdir / "transconductor.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {MODEL}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return osdi


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("search: SIGNOFF_DIR is not set; run under signoff", file=sys.stderr)
        return 1
    workdir = Path(workdir).resolve()
    if not LIBRARY.is_file():
        print(f"search: {LIBRARY} is missing; run make cosim", file=sys.stderr)
        return 1
    newer = [source.name for source in LIBRARY_SOURCES if source.stat().st_mtime > LIBRARY.stat().st_mtime]
    if newer:
        print(f"search: {LIBRARY} is older than {', '.join(newer)}; run make cosim", file=sys.stderr)
        return 1

    # One run for each case, because a second d_cosim instance of the
    # Verilator library in the same deck crashes ngspice.
    started = time.monotonic()
    results = []
    try:
        osdi = compile_model(workdir)
        for tenths in case_targets():
            figures = run_deck(build_deck(tenths, LIBRARY, osdi), f"target_{tenths:03d}", workdir)
            got, problems = judge(figures)
            results.append((tenths, expected_code(tenths), got, problems))
    except BenchError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    failures = 0
    lines = []
    for tenths, expected, got, problems in results:
        missed = got != expected or bool(problems)
        failures += missed
        line = f"target {tenths / 10:4.1f} expected {expected:2d} got {got:2d}"
        if problems:
            line += " (" + ", ".join(problems) + ")"
        lines.append(line)
        if missed:
            print(f"miss: {line}", file=sys.stderr)
    (workdir / "cases.txt").write_text("\n".join(lines) + "\n")
    print(f"search: {len(results)} runs in {time.monotonic() - started:.0f} s", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
