#!/usr/bin/env python3
"""Calibration and clock spur of the larkgm macro from its flat extraction, logic as transistors.

The transient calibrates in ECG mode from vdd through 10 ohm, then keeps the
clock running with the inputs quiet, and the spur is read at the clock and
its harmonics on the differential output. ngspice cannot take an AC response
from the end of a transient, so the cutoff comes from a second deck on a copy
of the same netlist, with the code and mode nets cut from the logic's drivers
and held at the code that the transient left.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cutoff import cutoff_hz  # noqa: E402
from measure.ngspice import run_deck  # noqa: E402
from measure.results import code_from_levels, read_results  # noqa: E402
from measure.spur import spur_amplitudes  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

PERIOD = 1.0 / 32768
EN_AT = 3.5 * PERIOD
# done comes 240 cycles after en; the spur window opens eight cycles later
WINDOW_AT = EN_AT + 250 * PERIOD
WINDOW_PERIODS = 32
STOP = WINDOW_AT + (WINDOW_PERIODS + 1) * PERIOD
HARMONICS = 3
SUPPLY_OHMS = 10
HELD = ["code0", "code1", "code2", "code3", "code4", "mode"]

PORTS = "inp inn outp outn vcm ibias vrefp vrefn clk en eeg done code0 code1 code2 code3 code4"

BENCH = """\
* SUPPLY THROUGH THE PACKAGE
vsupply supply 0 {vdd}
rsupply supply core_vdd {ohms}

* REFERENCES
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

TRANSIENT = """macro transient
.include {header}
.include {netlist}

xdut core_vdd 0 {ports} larkgm

{bench}
* CLOCK, ENABLE AND MODE
vclock clocksource 0 pulse(0 {vdd} 0 5n 5n {half} {period})
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 {en_at} 0 {en_edge} {vdd})
renable enablesource en 1k
veeg eeg 0 0

.save v(en) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(outp) v(outn) i(vsupply)
+ v(xdut.cmp) v(xdut.strobe) v(core_vdd)
* trtol 1 is the value ngspice sets for the co-simulated benches (XSPICE).
* No whole run of this bench has been made with it, and it has not been
* shown to let the flat logic reach done (Design failures, Hard macro).
.options klu trtol=1
.control
tran 1u {stop} uic
let half = {half_vdd}
meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
meas tran level0 find v(code0) at={window_at}
meas tran level1 find v(code1) at={window_at}
meas tran level2 find v(code2) at={window_at}
meas tran level3 find v(code3) at={window_at}
meas tran level4 find v(code4) at={window_at}
meas tran supply_current avg i(vsupply) from={window_at} to={window_end}
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {wave} vout v(done) v(en) v(xdut.cmp) v(xdut.strobe) v(code4) v(code3) v(core_vdd)
.endc
.end
"""

AC = """macro cutoff at the trimmed code
.include {header}
.include {netlist}

xdut core_vdd 0 {ports} held_mode larkgm

{bench}
* LOGIC IDLE, CODE AND MODE HELD
vclock clk 0 0
venable en 0 {vdd}
veeg eeg 0 0
{held}

.options klu
.control
ac dec 40 1 10k
set wr_singlescale
set wr_vecnames
let gain_db = db(v(outp) - v(outn))
wrdata {table} gain_db
.endc
.end
"""

MOS = re.compile(r"sky130_fd_pr__[np]fet")


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run under signoff") from None
    return header, netlist, workdir, vdd


def cut_drivers(text, nets=HELD):
    """Copy of the netlist whose larkgm has each net in NETS cut from the transistors that drive it.

    A net keeps the gates that it feeds, and the drains and sources on it move
    to NET_driver. mode, an inner net, becomes a last port named held_mode.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "larkgm"]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist defines larkgm {len(starts)} times")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError("larkgm has no .ends")

    # ports may run on over continuation lines
    header_end = start
    while header_end + 1 < end and lines[header_end + 1].startswith("+"):
        header_end += 1
    ports = " ".join(line.lstrip("+") for line in lines[start:header_end + 1]).split()[2:]
    if "mode" in ports:
        raise MeasureError("mode is already a port of larkgm")
    for net in nets:
        if net != "mode" and net not in ports:
            raise MeasureError(f"{net} is not a port of larkgm")

    cut = {net: 0 for net in nets}
    body = []
    for line in lines[header_end + 1:end]:
        words = line.split()
        model = next((word for word in words[1:] if MOS.match(word)), None)
        if words and words[0][0] in "xXmM" and model and words.index(model) == 5:
            for position in (1, 3):
                if words[position] in cut:
                    cut[words[position]] += 1
                    words[position] += "_driver"
            line = " ".join(words)
        body.append(line)
    missing = [net for net, count in cut.items() if count == 0]
    if missing:
        raise MeasureError(f"no transistor drives {', '.join(missing)} in larkgm")

    renamed = [" ".join([".subckt", "larkgm", *ports, "mode"])]
    return "\n".join(lines[:start] + renamed + body + lines[end:]) + "\n"


def calibrate(header, netlist, workdir, vdd):
    text = run_deck(TRANSIENT.format(
        header=header, netlist=netlist, ports=PORTS, bench=BENCH.format(vdd=vdd, ohms=SUPPLY_OHMS), vdd=vdd,
        half=PERIOD / 2 - 5e-9, period=PERIOD, en_at=EN_AT, en_edge=EN_AT + 5e-9, stop=STOP, half_vdd=vdd / 2,
        window_at=WINDOW_AT, window_end=WINDOW_AT + WINDOW_PERIODS * PERIOD, wave=workdir / "output.txt"),
        "transient", workdir)
    figures = read_results(text, ["t_en", "t_done", "supply_current"] + [f"level{bit}" for bit in range(5)])
    if not figures["t_done"] < WINDOW_AT - 4 * PERIOD:
        raise MeasureError(f"done at {figures['t_done'] * 1e3:.4f} ms leaves no settling before the spur window")
    code = code_from_levels([figures[f"level{bit}"] for bit in range(5)], vdd)
    wave = read_table(workdir / "output.txt", ["time", "vout"])
    spurs = spur_amplitudes(wave["time"], wave["vout"], 1 / PERIOD, WINDOW_AT, WINDOW_PERIODS, HARMONICS)
    return figures, code, spurs


def cutoff(header, netlist, workdir, vdd, code):
    held_netlist = workdir / "held.spice"
    held_netlist.write_text(cut_drivers(netlist.read_text(errors="replace")))
    held = "\n".join(f"vhold{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    held += "\nvhold_mode held_mode 0 0"
    table = workdir / "cutoff.txt"
    run_deck(AC.format(header=header, netlist=held_netlist, ports=PORTS, bench=BENCH.format(vdd=vdd, ohms=SUPPLY_OHMS),
                       vdd=vdd, held=held, table=table), "cutoff", workdir)
    data = read_table(table, ["frequency", "gain_db"])
    return cutoff_hz(data["frequency"], data["gain_db"])


def main():
    try:
        header, netlist, workdir, vdd = environment()
        figures, code, spurs = calibrate(header, netlist, workdir, vdd)
        fc = cutoff(header, netlist, workdir, vdd, code)
    except MeasureError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1

    print(f"fc_hz = {fc:.5g}")
    print(f"code = {code}")
    print(f"cal_ms = {(figures['t_done'] - figures['t_en']) * 1e3:.5g}")
    for harmonic, amplitude in enumerate(spurs, start=1):
        print(f"spur_uv_h{harmonic} = {amplitude * 1e6:.4g}")
    print(f"spur_uv = {max(spurs) * 1e6:.4g}")
    print(f"supply_ua = {-figures['supply_current'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
