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
CHANGE_TO_RESTART = 3            # edges from a change of eeg to the restart, the first one samples it
CHANGE_TO_DONE = CHANGE_TO_RESTART + TOTAL_CYCLES - 1
RUN_ON = 245                     # periods simulated after en or after a change of eeg
SAME_EDGE = 100e-9               # rep_en and done apart by no more than this

# CALIBRATOR
CODES = 32
FIXED_UNITS = 31
GM_UNIT = 1e-9                   # ECG Gm(code) = GM_UNIT * (FIXED_UNITS + code)
VREF = 0.4                       # ECG precharge across C_rep, from vrefp and vrefn
VS = 0.2                         # replica input from the ladder, and the EEG precharge from its taps
INTEGRATE_CYCLES = 36

# MODES
# The bench's EEG replica gives 0.45 of the ECG Gm instead of the half that
# the second diode aims at. One C_rep then lands on different codes in the
# two modes, so a decision taken in the wrong mode shows in the code.
ECG, EEG = 0, 1
MODE_NAMES = ("ecg", "eeg")
GAIN = (1.0, 0.45)
PRECHARGE = (VREF, VS)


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


def integrated_units(crep, mode):
    """Gm at which the replica integrates exactly the precharge, in units of GM_UNIT."""
    return crep * PRECHARGE[mode] / (GM_UNIT * GAIN[mode] * VS * INTEGRATE_CYCLES * PERIOD)


def crep_farads(tenths, mode=ECG):
    """C_rep that integrates to exactly the precharge half a step above the target.

    A high decision clears the trial bit, so the search truncates. The half
    step turns that into rounding, as the design's own C_rep does.
    """
    units = FIXED_UNITS + tenths / 10 + 0.5
    return GM_UNIT * GAIN[mode] * units * VS * INTEGRATE_CYCLES * PERIOD / PRECHARGE[mode]


def code_of(crep, mode):
    """Code that the search keeps for a C_rep: the highest whose ramp stays short of the precharge."""
    steps = integrated_units(crep, mode) - FIXED_UNITS
    return min(CODES - 1, max(0, math.ceil(steps) - 1))


class Case:
    """One calibration, with eeg at mode when en rises and optionally flipped later.

    change_edge is the clock edge after en (1 is the first) after which eeg
    flips, change_delay the time from that edge's crossing to eeg's.
    """

    def __init__(self, mode, tenths, change_edge=0, change_delay=0.0):
        if mode not in (ECG, EEG):
            raise ValueError(f"mode {mode} is neither ECG nor EEG")
        expected_code(tenths)
        if change_edge and not EDGE < change_delay < PERIOD - EDGE:
            raise ValueError(f"a change {change_delay * 1e9:.0f} ns after an edge is on an edge")
        self.mode = mode
        self.tenths = tenths
        self.change_edge = change_edge
        self.change_delay = change_delay
        self.crep = crep_farads(tenths, mode)

    @property
    def changes(self):
        return self.change_edge > 0

    @property
    def final_mode(self):
        return 1 - self.mode if self.changes else self.mode

    @property
    def change_time(self):
        return (3 + self.change_edge) * PERIOD + EDGE / 2 + self.change_delay

    @property
    def after_done(self):
        return self.changes and self.change_edge >= TOTAL_CYCLES

    @property
    def stop(self):
        return (self.change_time if self.changes else EN_AT) + RUN_ON * PERIOD

    @property
    def read_at(self):
        return self.stop - PERIOD

    @property
    def first_code(self):
        return code_of(self.crep, self.mode)

    @property
    def final_code(self):
        return code_of(self.crep, self.final_mode)

    @property
    def name(self):
        name = f"{MODE_NAMES[self.mode]}_{self.tenths:03d}"
        if self.changes:
            name += f"_to_{MODE_NAMES[self.final_mode]}_at_{self.change_edge}"
            if self.change_delay <= PERIOD / 2:
                name += f"_plus_{self.change_delay * 1e9:.0f}ns"
            else:
                name += f"_minus_{(PERIOD - self.change_delay) * 1e9:.0f}ns"
        return name

    def describe(self):
        text = f"{MODE_NAMES[self.mode]} target {self.tenths / 10:4.1f}"
        if self.changes:
            text += (f", {MODE_NAMES[self.final_mode]} after edge {self.change_edge}"
                     f" +{self.change_delay * 1e6:.3f} us")
        return text


def mode_changes():
    """eeg flipped after done and mid-search, both ways, with targets clear of rounding in both modes."""
    half = PERIOD / 2
    return [
        Case(ECG, 77, 250, half),            # after done
        Case(EEG, 203, 250, half),
        Case(ECG, 42, 20, half),             # settle window
        Case(EEG, 259, 60, half / 3),        # first integration
        Case(ECG, 140, 130, half),           # third trial
        Case(EEG, 133, 157, half),           # restart on a decision edge
        Case(ECG, 203, 237, half),           # restart on the edge that would raise done
        Case(EEG, 168, 100, 20e-9),          # just after an edge
        Case(ECG, 112, 100, PERIOD - 20e-9), # just before an edge
    ]


def cases():
    """Every target in each mode with eeg steady, then the mode changes."""
    steady = [Case(mode, tenths) for mode in (ECG, EEG) for tenths in case_targets()]
    return steady + mode_changes()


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


def level_bit(figures, name):
    """One logic level read from the run; a level between the rails cannot be read."""
    if name not in figures:
        raise BenchError(f"the run printed no {name}")
    level = figures[name]
    if level > 0.8 * VDD:
        return 1
    if level < 0.2 * VDD:
        return 0
    raise BenchError(f"{name} sits at {level} V")


def read_code(figures, prefix):
    for bit in range(5):
        if f"{prefix}{bit}" not in figures:
            raise BenchError(f"the run printed no {prefix}{bit}")
    return code_from_levels([figures[f"{prefix}{bit}"] for bit in range(5)])


def check_edge(figures, name, start, edges, what):
    """Problem if the event name is missing or not exactly edges clock edges after start."""
    time = figures.get(name)
    if time is None:
        return [f"{what} never came"]
    if time <= start:
        return [f"{what} came before the {'change' if start > EN_AT + EDGE else 'enable'}"]
    counted = clock_edges(start, time)
    if counted != edges:
        return [f"{what} after {counted} cycles"]
    return []


def same_time(figures, first, second):
    return first in figures and second in figures and abs(figures[first] - figures[second]) <= SAME_EDGE


def judge(case, figures):
    """Final code of one run, and what is wrong with its sequence."""
    got = read_code(figures, "level")
    problems = []
    en = EN_AT + EDGE / 2
    change = case.change_time

    # mode
    mode = level_bit(figures, "mode_level")
    if mode != case.final_mode:
        problems.append(f"mode {MODE_NAMES[mode]} at the end")
    moves = []
    if case.mode == EEG:
        moves.append((en, 1, "mode rise"))
    if case.changes:
        moves.append((change, CHANGE_TO_RESTART, "mode switch"))
    if not moves:
        if "mode_first" in figures:
            problems.append("mode moved")
    else:
        problems += check_edge(figures, "mode_first", *moves[0])
        problems += check_edge(figures, "mode_last", *moves[-1])

    # done and rep_en
    if not case.changes:
        problems += check_edge(figures, "done_rise", en, TOTAL_CYCLES, "done")
    elif case.after_done:
        problems += check_edge(figures, "done_rise", en, TOTAL_CYCLES, "first done")
        problems += check_edge(figures, "done_drop", change, CHANGE_TO_RESTART, "done fall")
        problems += check_edge(figures, "rep_en_back", change, CHANGE_TO_RESTART, "rep_en rise")
        before = read_code(figures, "before")
        if before != case.first_code:
            problems.append(f"code {before} before the change, expected {case.first_code}")
    else:
        problems += check_edge(figures, "done_rise", change, CHANGE_TO_DONE, "done")
    if case.changes:
        problems += check_edge(figures, "done_last", change, CHANGE_TO_DONE, "last done")
    elif "done_rise" in figures and not same_time(figures, "done_rise", "done_last"):
        problems.append("done rose twice")
    if "done_last" in figures:
        if "rep_en_fall" not in figures:
            problems.append("rep_en never fell")
        elif not same_time(figures, "done_last", "rep_en_fall"):
            problems.append(f"rep_en fell {(figures['rep_en_fall'] - figures['done_last']) * 1e6:.3g} us "
                            "after done")
    return got, problems


# DECK

DECK = """search {description}, expected code {expected}
.control
pre_osdi {osdi}
.endc

* CLOCK, ENABLE AND MODE
vclock clk 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
venable en 0 pwl(0 0 {en_at} 0 {en_end} {vdd})
veeg eeg 0 {eeg_source}
ainputs [clk en eeg] [clk_d en_d eeg_d] threshold
.model threshold adc_bridge in_low={half} in_high={half}

* LOGIC
.model cal_search_cosim d_cosim simulation="{library}"
alogic [clk_d en_d eeg_d cmp_d]
+ [done_d chop_d strobe_d precharge_d rep_en_d mode_d code4_d code3_d code2_d code1_d code0_d]
+ cal_search_cosim
aout [done_d chop_d precharge_d rep_en_d mode_d code4_d code3_d code2_d code1_d code0_d]
+ [done chop precharge rep_en mode code4 code3 code2 code1 code0] levels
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
* One model for each mode, its input taken from the chopper while mode
* selects it and otherwise held at the common mode.
secgp rip ecgp 0 mode on_low
secgn rin ecgn 0 mode on_low
seegp rip eegp mode 0 on_high
seegn rin eegn mode 0 on_high
recgp ecgp cm 1g
recgn ecgn cm 1g
reegp eegp cm 1g
reegn eegn cm 1g
necg ecgp ecgn rop ron cm code0 code1 code2 code3 code4 replica_ecg
neeg eegp eegn rop ron cm code0 code1 code2 code3 code4 replica_eeg
.model replica_ecg transconductor_model {gm_ecg}
+ {gout}
+ alpha=0
.model replica_eeg transconductor_model {gm_eeg}
+ {gout}
+ alpha=0

* OUTPUT CHOP
soutp rop capa 0 chop on_low
soutn ron capb 0 chop on_low
soutpx rop capb chop 0 on_high
soutnx ron capa chop 0 on_high

* INTEGRATING CAPACITOR AND PRECHARGE
* -Vref from vrefp and vrefn in ECG, -Vs from the taps in EEG.
crep capa capb {crep:.6e}
vrefp refp 0 {refp}
vrefn refn 0 {refn}
sprea capa prea precharge 0 on_high
spreb capb preb precharge 0 on_high
secga refn prea 0 mode on_low
secgb refp preb 0 mode on_low
seega tapn prea mode 0 on_high
seegb tapp preb mode 0 on_high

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
{measures}
echo "search_end = 1"
.endc
.end
"""


def measures(case):
    """Measure lines of one case; events that the case does not expect are still measured."""
    half = VDD / 2
    lines = [
        f"meas tran done_rise when v(done)={half} rise=1",
        f"meas tran done_last when v(done)={half} rise=last",
        f"meas tran rep_en_fall when v(rep_en)={half} fall=last",
        f"meas tran mode_first when v(mode)={half} cross=1",
        f"meas tran mode_last when v(mode)={half} cross=last",
        f"meas tran mode_level find v(mode) at={case.read_at:.9e}",
    ]
    lines += [f"meas tran level{bit} find v(code{bit}) at={case.read_at:.9e}" for bit in range(5)]
    if case.after_done:
        before = case.change_time - 1e-6
        lines += [f"meas tran before{bit} find v(code{bit}) at={before:.9e}" for bit in range(5)]
        lines += [f"meas tran done_drop when v(done)={half} fall=1 td={case.change_time:.9e}",
                  f"meas tran rep_en_back when v(rep_en)={half} rise=1 td={case.change_time:.9e}"]
    return "\n".join(lines)


def eeg_source(case):
    """eeg at the case's first mode, crossing mid-rail at the change time if it changes."""
    first = VDD * case.mode
    if not case.changes:
        return f"{first}"
    final = VDD * case.final_mode
    start = case.change_time - EDGE / 2
    return f"pwl(0 {first} {start:.9e} {first} {start + EDGE:.9e} {final})"


def build_deck(case, library, osdi):
    def gm_list(mode):
        return " ".join(f"gm{code}={GM_UNIT * GAIN[mode] * (FIXED_UNITS + code):.6e}" for code in range(CODES))
    gout = " ".join(f"gout{code}=0" for code in range(CODES))
    return DECK.format(
        description=case.describe(), expected=case.final_code, osdi=osdi, library=library, vdd=VDD,
        half=VDD / 2, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD, en_at=EN_AT, en_end=EN_AT + EDGE,
        eeg_source=eeg_source(case), half_vs=VS / 2, gm_ecg=gm_list(ECG), gm_eeg=gm_list(EEG), gout=gout,
        crep=case.crep, refp=0.6 + VREF / 2, refn=0.6 - VREF / 2, stop=case.stop, measures=measures(case))


# RUNNING

TROUBLE = ("error", "cannot", "fail", "warning", "message:")


def complaint(line):
    """True for a log line that reports trouble other than a failed measure."""
    lower = line.lower()
    if "measure" in lower or lower.lstrip().startswith("meas "):
        return False
    return any(word in lower for word in TROUBLE)


def run_deck(text, name, workdir, stop):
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

    # A failed measure of an event is a case that misses and is judged as
    # one. Any other complaint voids the run, because a d_cosim library
    # that fails to load leaves ngspice running with the logic outputs low.
    errors = [line for line in text.splitlines() if complaint(line)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-30:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    figures = read_figures(text)
    if figures.get("search_end") != 1:
        raise BenchError(f"{deck.name} stopped before its last measure")
    if figures.get("t_end", 0) < stop * (1 - 1e-5):
        raise BenchError(f"{deck.name} ended at {figures.get('t_end', 0):.6g} s, short of {stop:.6g} s")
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
        for case in cases():
            figures = run_deck(build_deck(case, LIBRARY, osdi), case.name, workdir, case.stop)
            got, problems = judge(case, figures)
            results.append((case, got, problems))
    except BenchError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    failures = 0
    lines = []
    for case, got, problems in results:
        missed = got != case.final_code or bool(problems)
        failures += missed
        line = f"{case.describe()}: expected {case.final_code:2d} got {got:2d}"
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
