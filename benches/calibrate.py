#!/usr/bin/env python3
"""Whole-circuit calibration of larkgm, then the cutoff of the filter at the trimmed code.

The first deck runs larkgm with cal_search in co-simulation from en to done.
The second holds the filter at the code that the first one left and takes its
AC response, because ngspice cannot run an AC analysis from the end state of
a co-simulated transient.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cutoff import cutoff_hz  # noqa: E402
from measure.netlist_kind import cell_kind  # noqa: E402
from measure.ngspice import run_deck  # noqa: E402
from measure.results import code_from_levels, read_results  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.0 / 32768
# Verilator sees no falling edge of en at time zero, so the search is reset
# by clock edges while en is still low.
EN_AT = 3.5 * PERIOD
STOP = EN_AT + 245 * PERIOD
TRIALS = 5

# The mode change comes ten cycles after the first done, halfway between clock
# edges, and the run stops 10 ms after it, so a slow restart fails its measure.
CHANGE_AT = EN_AT + 250 * PERIOD
CHANGE_STOP = CHANGE_AT + 10e-3 + PERIOD

# A net of gm1 that the flat extraction of lpf_core names xgm1_sp and the
# schematic names xgm1.sp. The transient reads it under the name that the
# netlist given by signoff holds, so the log shows which core was simulated.
PROBE_NET = "sp"

# One instance of each drawn leaf in larkgm. Some leaves (switch_tg,
# integrator_crep) have no inner net at all, so each is probed through a
# wiring capacitor that only its extraction holds: ngspice fails on the
# transient if the instance was simulated from its schematic.
INSTANCES = {
    "transconductor": "xdut.xcal.xreplica",
    "cmfb": "xdut.xfilter.xcmfb1",
    "bias": "xdut.xbias",
    "ref_ladder": "xdut.xcal.xladder",
    "integrator_crep": "xdut.xcal.xcrep",
    "strongarm": "xdut.xcal.xcomparator",
    "switch_tg": "xdut.xcal.xchop_in1",
}

BENCH = """\
* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcm vcm 0 0.6
ibias ibias 0 100n
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4

* INPUT FROM THE AMPLIFIER
vinp sourcep 0 dc 0.6 ac 0.5
vinn sourcen 0 dc 0.6 ac -0.5
rinp sourcep inp 10k
rinn sourcen inn 10k

* ADC LOAD
cloadp outp 0 2p
cloadn outn 0 2p
"""

TRANSIENT = """calibrate transient
.include {header}
.include {netlist}
.include {root}/spice/larkgm.spice
.model cal_search_cosim d_cosim simulation="{library}"

xdut vdd 0 inp inn outp outn vcm ibias vrefp vrefn clk en eeg done code0 code1 code2 code3 code4 larkgm

{bench}
* CLOCK, ENABLE AND MODE
vclock clocksource 0 pulse(0 {{vdd}} 0 5n 5n {half} {period})
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 {en_at} 0 {en_edge} {{vdd}})
renable enablesource en 1k
{eeg_source}
reeg eegsource eeg 1k

.save v(en) v(eeg) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.strobe)
+ v(xdut.precharge) v(xdut.xcal.rop) v(xdut.xcal.ron) v(xdut.xcal.capa) v(xdut.xcal.capb)
+ v(xdut.xfilter.xcore.{probe})
{solver}
.control
* A 1 us step limit halves the run against 0.2 us and moves no decision
* margin by more than 2 uV at ss_cold.
tran 1u {stop} uic
let half = {half_vdd}
let strobe_low = {strobe_low}
meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
let rep_cm = (v(xdut.xcal.rop) + v(xdut.xcal.ron)) / 2
let decision = v(xdut.xcal.capa) - v(xdut.xcal.capb)
{trials}
meas tran rep_cm_strobe1 find rep_cm at=t_strobe1
meas tran core_probe find v(xdut.xfilter.xcore.{probe}) at={stop_read}
meas tran level0 find v(code0) at={stop_read}
meas tran level1 find v(code1) at={stop_read}
meas tran level2 find v(code2) at={stop_read}
meas tran level3 find v(code3) at={stop_read}
meas tran level4 find v(code4) at={stop_read}
{change}
{probes}
set wr_singlescale
set wr_vecnames
wrdata {wave} decision rep_cm v(xdut.strobe)
.endc
.end
"""

# one trial: precharge release to strobe
TRIAL = """meas tran t_release{index} when v(xdut.precharge)=half fall={index}
meas tran t_strobe{index} when v(xdut.strobe)=half rise={index}
meas tran rep_cm_min{index} min rep_cm from=t_release{index} to=t_strobe{index}
meas tran margin{index} find decision when v(xdut.strobe)=strobe_low rise={index}"""

# the first calibration's code is read half a cycle before eeg rises
CHANGE = """meas tran t_change when v(eeg)=half rise=1
meas tran t_undone when v(done)=half fall=1
meas tran t_done2 when v(done)=half rise=2
meas tran first_level0 find v(code0) at={change_read}
meas tran first_level1 find v(code1) at={change_read}
meas tran first_level2 find v(code2) at={change_read}
meas tran first_level3 find v(code3) at={change_read}
meas tran first_level4 find v(code4) at={change_read}"""

AC = """calibrate cutoff at the trimmed code
.include {header}
.include {netlist}
.include {root}/spice/filter.spice

xbias ibias pbias vdd 0 bias
xfilter inp inn outp outn vcm pbias mode code0 code1 code2 code3 code4 vdd 0 filter
{codes}
{bench}
.control
{options}
ac dec 40 1 10k
set wr_singlescale
set wr_vecnames
let gain_db = db(v(outp) - v(outn))
wrdata {table} gain_db
.endc
.end
"""


def core_netlist(netlist):
    """Return 'extracted' or 'schematic' for the lpf_core that the netlist defines."""
    text = Path(netlist).read_text(errors="replace").lower()
    start = text.find(".subckt lpf_core ")
    if start < 0 or text.find(".subckt lpf_core ", start + 1) >= 0:
        raise MeasureError(f"{netlist} must define lpf_core exactly once")
    body = text[start:text.find(".ends", start)]
    if f" xgm1_{PROBE_NET} " in body.replace("\n", " "):
        return "extracted"
    if "\nxgm1 " in body:
        return "schematic"
    raise MeasureError(f"lpf_core in {netlist} is neither the schematic nor the extraction")


def first_capacitor(text, cell):
    """Name of the first capacitor in the one definition of CELL."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell])
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line[:1] in "cC":
            return line.split()[0].lower()
    raise MeasureError(f"the extraction of {cell} holds no wiring capacitor to probe")


def extraction_probes(netlist):
    """For each drawn leaf: the ngspice vector of a wiring capacitor of its extraction, or None."""
    text = Path(netlist).read_text(errors="replace")
    probes = {}
    for cell, instance in INSTANCES.items():
        if cell_kind(text, cell) == "extracted":
            probes[cell] = f"@c.{instance}.{first_capacitor(text, cell)}[capacitance]"
        else:
            probes[cell] = None
    return probes


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run under signoff") from None
    library = ROOT / "build" / "cosim" / "cal_search.so"
    if not library.is_file():
        raise MeasureError(f"{library} is missing; run make cosim")
    return dict(header=header, netlist=netlist, root=ROOT, bench=BENCH), workdir, vdd, library


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"the run gave no {name}")
    return figures[name]


def restart_ms(figures, trials=TRIALS):
    """Time from the eeg change to the second done, in ms, once the events show one whole restart."""
    events = [("the last trial before the change", f"t_strobe{trials}"), ("the first done", "t_done"),
              ("the eeg change", "t_change"), ("done falling", "t_undone"),
              ("the first trial after the change", f"t_strobe{trials + 1}"),
              ("the last trial", f"t_strobe{2 * trials}"), ("the second done", "t_done2")]
    times = [(event, figure(figures, name)) for event, name in events]
    for (before, earlier), (after, later) in zip(times, times[1:]):
        if not later > earlier:
            raise MeasureError(f"{after} at {later * 1e3:.4f} ms is not after {before} at {earlier * 1e3:.4f} ms")
    return (figures["t_done2"] - figures["t_change"]) * 1e3


def smallest_margin(figures, first, count=TRIALS):
    """Smallest decision magnitude of trials first to first + count - 1, in V."""
    return min(abs(figure(figures, f"margin{index}")) for index in range(first, first + count))


def calibrate(common, workdir, vdd, library, mode="ecg", solver="klu"):
    """Run larkgm from en to done (to the second done for a mode change); return the core's kind,
    its probe, the figures, the final code and the cell probes."""
    kind = core_netlist(common["netlist"])
    probe = f"xgm1_{PROBE_NET}" if kind == "extracted" else f"xgm1.{PROBE_NET}"
    cells = extraction_probes(common["netlist"])
    probes = "\n".join(f"let probe_{cell} = {vector}\necho \"probe_{cell} = $&probe_{cell}\""
                       for cell, vector in cells.items() if vector)
    sources = {"ecg": "veeg eegsource 0 0", "eeg": "veeg eegsource 0 {vdd}",
               "change": f"veeg eegsource 0 pwl(0 0 {CHANGE_AT} 0 {CHANGE_AT + 5e-9} {{vdd}})"}
    trials = 2 * TRIALS if mode == "change" else TRIALS
    stop = CHANGE_STOP if mode == "change" else STOP
    change = CHANGE.format(change_read=CHANGE_AT - PERIOD / 2) if mode == "change" else ""
    text = run_deck(TRANSIENT.format(
        probe=probe, library=library, half_vdd=vdd / 2, strobe_low=0.1 * vdd, half=PERIOD / 2 - 5e-9,
        period=PERIOD, en_at=EN_AT, en_edge=EN_AT + 5e-9, eeg_source=sources[mode], stop=stop,
        stop_read=stop - PERIOD, solver=".options klu" if solver == "klu" else "",
        trials="\n".join(TRIAL.format(index=index) for index in range(1, trials + 1)), change=change,
        wave=workdir / "calibration.txt", probes=probes, **common), "transient", workdir)
    names = ["t_en", "t_done", "rep_cm_strobe1", "core_probe"] + [f"level{bit}" for bit in range(5)]
    for index in range(1, trials + 1):
        names += [f"t_strobe{index}", f"rep_cm_min{index}", f"margin{index}"]
    if mode == "change":
        names += ["t_change", "t_undone", "t_done2"] + [f"first_level{bit}" for bit in range(5)]
    names += [f"probe_{cell}" for cell, vector in cells.items() if vector]
    figures = read_results(text, names)
    code = code_from_levels([figures[f"level{bit}"] for bit in range(5)], vdd)
    return kind, probe, figures, code, cells


def cutoff(common, workdir, vdd, code, name="cutoff", supply=None, temperature=None, eeg=False):
    """Cutoff and passband gain of the filter held at CODE in the given mode, at the corner or at
    another supply or temperature."""
    supply = vdd if supply is None else supply
    codes = "\n".join(f"vcode{bit} code{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(5))
    codes += f"\nvmode mode 0 {supply if eeg else 0}"
    bench = common["bench"].replace("vdd vdd 0 {vdd}", f"vdd vdd 0 {supply}")
    options = f"option temp={temperature}" if temperature is not None else ""
    table = workdir / f"{name}.txt"
    run_deck(AC.format(codes=codes, table=table, options=options, **dict(common, bench=bench)), name, workdir)
    data = read_table(table, ["frequency", "gain_db"])
    return cutoff_hz(data["frequency"], data["gain_db"]), data["gain_db"][0]


def report_cells(kind, probe, figures, cells):
    """Say on stderr which netlist each cell ran from, and print the counts."""
    print(f"calibrate: lpf_core {kind}, v({probe}) = {figures['core_probe']:.4g} V at the end", file=sys.stderr)
    for cell, vector in cells.items():
        if vector:
            print(f"calibrate: {cell} extracted, {vector} = {figures['probe_' + cell]:.4g} F", file=sys.stderr)
        else:
            print(f"calibrate: {cell} from its schematic", file=sys.stderr)
    print(f"core_extracted = {1 if kind == 'extracted' else 0}")
    # lpf_core holds both integrating capacitors
    extracted = sum(1 for vector in cells.values() if vector) + (3 if kind == "extracted" else 0)
    print(f"cells_extracted = {extracted}")
    print(f"cells_schematic = {len(cells) + 3 - extracted}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-circuit calibration of larkgm and the trimmed cutoff.")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--eeg", action="store_const", dest="mode", const="eeg", default="ecg",
                       help="eeg high from the start (75 Hz)")
    modes.add_argument("--mode-change", action="store_const", dest="mode", const="change",
                       help="calibrate in ECG mode, raise eeg, and calibrate again")
    parser.add_argument("--default-solver", action="store_const", dest="solver", const="default", default="klu",
                        help="run the transient without KLU, to compare")
    args = parser.parse_args(argv)

    try:
        common, workdir, vdd, library = environment()
        kind, probe, figures, code, cells = calibrate(common, workdir, vdd, library, args.mode, args.solver)
        if args.mode == "change":
            restart = restart_ms(figures)
            first_code = code_from_levels([figures[f"first_level{bit}"] for bit in range(5)], vdd)
            first_fc, _ = cutoff(common, workdir, vdd, first_code, "cutoff_ecg")
            fc, passband = cutoff(common, workdir, vdd, code, "cutoff_eeg", eeg=True)
        else:
            fc, passband = cutoff(common, workdir, vdd, code, eeg=args.mode == "eeg")
    except MeasureError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1

    report_cells(kind, probe, figures, cells)
    print(f"cal_ms = {(figures['t_done'] - figures['t_en']) * 1e3:.5g}")
    if args.mode == "change":
        print(f"ecg_code = {first_code}")
        print(f"ecg_fc_hz = {first_fc:.5g}")
        print(f"ecg_margin_min_mv = {smallest_margin(figures, 1) * 1e3:.4g}")
        print(f"mode_change_ms = {restart:.5g}")
        print(f"eeg_code = {code}")
        print(f"eeg_code_margin = {min(code, 31 - code)}")
        print(f"eeg_fc_hz = {fc:.5g}")
        print(f"eeg_margin_min_mv = {smallest_margin(figures, TRIALS + 1) * 1e3:.4g}")
        print(f"eeg_passband_db = {passband:.4g}")
        return 0

    print(f"fc_hz = {fc:.5g}")
    print(f"code = {code}")
    print(f"code_margin = {min(code, 31 - code)}")
    # lowest common mode while the replica integrates, from precharge release to strobe
    print(f"rep_cm_min_v = {min(figures[f'rep_cm_min{index}'] for index in range(1, TRIALS + 1)):.4g}")
    print(f"rep_cm_strobe1_v = {figures['rep_cm_strobe1']:.4g}")
    print(f"margin_min_mv = {smallest_margin(figures, 1) * 1e3:.4g}")
    print(f"passband_db = {passband:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
