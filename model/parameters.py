"""Parameters of the transconductor model and the filter's node capacitances at one corner.

Every figure comes from transistor-level runs of the netlist that signoff gives
the bench ($SIGNOFF_NETLIST) under the corner's header, so the model follows
the drawn cells at the same corner and nothing is carried between benches.
"""

import math
import re
from pathlib import Path

from measure.ngspice import run_deck
from measure.results import read_results
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
ALPHA_INPUT = 0.3
POLE_HZ = 1000.0
NOISE_LOW_HZ = 1.0
NOISE_HIGH_HZ = 1000.0
MIM = "sky130_fd_pr__cap_mim_m3_1"
NODES = {"1": ("n1p", "n1n"), "2": ("outp", "outn")}

TRANSCONDUCTOR = """transconductor model parameters
{options}
.include {header}
.include {netlist}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 0.6
ibias ibias 0 100n
xbias ibias pbias vdd 0 bias

* CODE BITS
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* INPUT FROM 10 KOHM A SIDE
vdiff diff 0 dc 0 ac 1
vicm icm 0 0.6
einp sourcep icm diff 0 0.5
einn sourcen icm diff 0 -0.5
rinp sourcep inp 10k noisy=0
rinn sourcen inn 10k noisy=0

* CELL UNDER TEST
veeg eeg 0 {eeg_level}
xgm inp inn outp outn cmc pbias vdd eeg code0 code1 code2 code3 code4 vdd 0 transconductor
xcmfb outp outn vcm cmc pbias vdd vdd 0 cmfb
{output}

.control
{steps}
.endc
.end
"""

# the outputs held by a 0 V short, so i(vsense) is the short-circuit current
SHORT = "vsense outp outn 0"
# for .noise the outputs see a load well below 1 / gout, so the CMFB keeps its loop
LOAD = "rload outp outn 20meg noisy=0"

CAPACITOR = """MIM unit capacitance
.include {header}
{instances}
.control
ac lin 1 1000 1000
{prints}
.endc
.end
"""


# SPICE TEXT
MODES = ("ecg", "eeg")


def mode_level(mode, vdd):
    """Level of the eeg pin: low for ECG, high for EEG."""
    if mode not in MODES:
        raise MeasureError(f"mode '{mode}' is neither ecg nor eeg")
    return vdd if mode == "eeg" else 0.0


def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


def alter_code(code, vdd):
    return "\n".join(f"alter vcode{bit} dc = {level}" for bit, level in enumerate(code_levels(code, vdd)))


def sweep_steps(vdd):
    """Gm and gout at every code, then alpha at the middle code.

    Each code takes two AC runs at 1 Hz with the outputs held by the 0 V
    short: the input driven gives Gm as the short-circuit current, and the
    short driven gives gout. Every DC point of this circuit needs gmin
    stepping (the DC operating point does not converge from a neighbouring
    point), so two operating points a code cost far less than a nine-point
    DC sweep; the two methods agree within 0.05 percent.
    """
    steps = []
    for code in range(CODES):
        steps += [
            alter_code(code, vdd),
            "alter @vdiff[acmag] = 1",
            "alter @vsense[acmag] = 0",
            "ac lin 1 1 1",
            "let gm = real(i(vsense))",
            f'echo "gm{code} = $&gm"',
            "alter @vdiff[acmag] = 0",
            "alter @vsense[acmag] = 1",
            "ac lin 1 1 1",
            "let gout = -real(i(vsense))",
            f'echo "gout{code} = $&gout"',
        ]
    steps += [
        alter_code(13, vdd),
        "alter vsense dc = 0",
        "alter @vdiff[acmag] = 1",
        "alter @vsense[acmag] = 0",
        # one step past the input, because rounding leaves the last grid point just short of it
        f"dc vdiff {-ALPHA_INPUT} {ALPHA_INPUT + 0.05:g} 0.05",
        f"meas dc ineg find i(vsense) at={-ALPHA_INPUT}",
        "meas dc izero find i(vsense) at=0",
        f"meas dc ipos find i(vsense) at={ALPHA_INPUT}",
        'set ineg = "$&ineg"',
        'set izero = "$&izero"',
        'set ipos = "$&ipos"',
        "dc vdiff -0.005 0.005 0.005",
        "meas dc ismall_neg find i(vsense) at=-0.005",
        "meas dc ismall_pos find i(vsense) at=0.005",
        "let gm_small = (ismall_pos - ismall_neg) / 0.01",
        f"let alpha_pos = 1 - (($ipos) - ($izero)) / (gm_small * {ALPHA_INPUT})",
        f"let alpha_neg = 1 - (($ineg) - ($izero)) / (gm_small * {-ALPHA_INPUT})",
        "print alpha_pos alpha_neg",
        f"ac lin 1 {POLE_HZ} {POLE_HZ}",
        "let phase = cph(i(vsense))",
        f"let tau = tan(-phase) / (2 * pi * {POLE_HZ})",
        "print tau",
    ]
    return "\n".join(steps)


def noise_steps(vdd):
    return "\n".join([
        alter_code(13, vdd),
        f"noise v(outp,outn) vdiff dec 3 {NOISE_LOW_HZ} {NOISE_HIGH_HZ}",
        "setplot noise1",
        "let input_low = inoise_spectrum[0]^2",
        "let input_high = inoise_spectrum[length(inoise_spectrum) - 1]^2",
        "print input_low input_high",
    ])


# TRANSCONDUCTOR

def transconductor(header, netlist, vdd, workdir, mode="ecg"):
    """Gm and gout for each code; alpha, the mirror pole and input-referred noise at the middle code, in one mode."""
    common = dict(header=header, netlist=netlist, vdd=vdd, eeg_level=mode_level(mode, vdd))
    names = [f"gm{code}" for code in range(CODES)] + [f"gout{code}" for code in range(CODES)]
    names += ["alpha_pos", "alpha_neg", "tau"]
    # KLU for the sweeps, never for .noise, which it breaks
    text = run_deck(TRANSCONDUCTOR.format(output=SHORT, steps=sweep_steps(vdd), options=".options klu", **common),
                    f"transconductor_{mode}", workdir)
    swept = read_results(text, names)
    text = run_deck(TRANSCONDUCTOR.format(output=LOAD, steps=noise_steps(vdd), options="", **common),
                    f"transconductor_noise_{mode}", workdir)
    noise = read_results(text, ["input_low", "input_high"])

    gm = [swept[f"gm{code}"] for code in range(CODES)]
    gout = [swept[f"gout{code}"] for code in range(CODES)]
    if min(gm) <= 0:
        raise MeasureError(f"Gm is not positive at every code ({min(gm):.3g} S)")
    if min(gout) < 0:
        raise MeasureError(f"gout is negative at some code ({min(gout):.3g} S)")
    for low, high in zip(gm, gm[1:]):
        if not high > low:
            raise MeasureError("Gm does not rise with the code")
    if swept["tau"] < 0:
        raise MeasureError(f"Gm leads in phase at {POLE_HZ:g} Hz (tau {swept['tau']:.3g} s)")
    alpha = (swept["alpha_pos"] + swept["alpha_neg"]) / 2
    white, flicker = split_noise(noise["input_low"], noise["input_high"])
    return {"gm": gm, "gout": gout, "alpha": alpha, "tau": swept["tau"], "alpha_pos": swept["alpha_pos"],
            "alpha_neg": swept["alpha_neg"], "noise_white": white, "noise_flicker": flicker}


def split_noise(low, high, low_hz=NOISE_LOW_HZ, high_hz=NOISE_HIGH_HZ):
    """White density and flicker density at 1 Hz of S(f) = white + flicker / f through two points."""
    if not (low > 0 and high > 0):
        raise MeasureError(f"noise densities must be positive ({low:.3g}, {high:.3g})")
    flicker = (low - high) / (1 / low_hz - 1 / high_hz)
    white = high - flicker / high_hz
    if flicker < 0 or white < 0:
        raise MeasureError(f"noise falls with frequency nowhere like white plus 1/f ({low:.3g} at {low_hz} Hz, "
                           f"{high:.3g} at {high_hz} Hz)")
    return white, flicker


# NODE CAPACITANCES

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Every .subckt of a netlist as (ports, element lines), names in lower case.

    A schematic netlist repeats a leaf under each parent that holds it. ngspice
    keeps the first definition, so an equal repeat is dropped, and a repeat
    that differs is an error.
    """
    definitions = []
    current = None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            definitions.append(current)
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)

    subcircuits = {}
    for name, ports, elements in definitions:
        if name in subcircuits:
            if subcircuits[name] != (ports, elements):
                raise MeasureError(f"subcircuit {name} is defined twice, differently")
            continue
        subcircuits[name] = (ports, elements)
    return subcircuits


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk]?)[a-z]*", text)
    if not match:
        raise MeasureError(f"'{text}' is not a value")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def capacitors(subcircuits, cell, nets=None, prefix=""):
    """Capacitors of CELL, flattened: (net, net, farads or None, MIM size or None, count)."""
    if cell not in subcircuits:
        raise MeasureError(f"the netlist defines no {cell}")
    ports, elements = subcircuits[cell]
    nets = nets or {port: port for port in ports}
    found = []

    def net(name):
        return nets.get(name, f"{prefix}{name}")

    for words in elements:
        kind = words[0][0]
        if kind == "c":
            found.append((net(words[1]), net(words[2]), number(words[3]), None, 1))
        elif kind == "x":
            pins = [word for word in words[1:] if "=" not in word]
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = pins[-1]
            if model == MIM:
                size = (number(settings["w"]), number(settings["l"]))
                count = int(number(settings.get("m", "1")))
                found.append((net(pins[0]), net(pins[1]), None, size, count))
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(pins) - 1:
                    raise MeasureError(f"{words[0]} gives {model} {len(pins) - 1} nets for {len(child_ports)} ports")
                mapping = {port: net(pin) for port, pin in zip(child_ports, pins[:-1])}
                found += capacitors(subcircuits, model, mapping, f"{prefix}{words[0]}.")
    return found


def unit_capacitances(sizes, header, workdir):
    """Capacitance of one MIM unit of each size, under the corner's models."""
    sizes = sorted(sizes)
    instances = []
    prints = []
    for index, (width, length) in enumerate(sizes):
        instances += [f"vunit{index} plate{index} 0 dc 0 ac 1",
                      f"xunit{index} plate{index} 0 {MIM} w={width} l={length}"]
        prints.append(f"let unit{index} = abs(imag(i(vunit{index}))) / (2 * pi * 1000)")
    prints.append("print " + " ".join(f"unit{index}" for index in range(len(sizes))))
    text = run_deck(CAPACITOR.format(header=header, instances="\n".join(instances), prints="\n".join(prints)),
                    "mim_unit", workdir)
    values = read_results(text, [f"unit{index}" for index in range(len(sizes))])
    return {size: values[f"unit{index}"] for index, size in enumerate(sizes)}


def node_capacitances(header, netlist, workdir):
    """The floating and grounded capacitance of node 1 and the output node of lpf_core.

    A capacitor between the two sides of a node is floating. One from a side
    to any other net counts to ground, because every other net (supplies,
    source gates, code bits, the other node) is quiet or common to both sides
    for a differential signal. The transistors' own capacitances are left out.
    """
    subcircuits = read_subcircuits(Path(netlist).read_text(errors="replace"))
    found = capacitors(subcircuits, "lpf_core")
    units = unit_capacitances({size for _, _, _, size, _ in found if size}, header, workdir)

    totals = {}
    for node, (positive, negative) in NODES.items():
        floating = grounded_p = grounded_n = 0.0
        for first, second, farads, size, count in found:
            value = farads if size is None else units[size] * count
            pair = {first, second}
            if pair == {positive, negative}:
                floating += value
            elif first == second:
                continue
            elif positive in pair:
                grounded_p += value
            elif negative in pair:
                grounded_n += value
        if floating <= 0:
            raise MeasureError(f"no capacitor joins {positive} and {negative}")
        totals[f"c{node}"] = floating
        totals[f"c{node}p"] = grounded_p
        totals[f"c{node}n"] = grounded_n
    return totals


# MODEL CARD

def model_card(blocks, name="transconductor_card"):
    """Model card from BLOCKS = {mode: transconductor figures}, for the modes measured.

    A mode left out keeps the model's default parameters, so a run in that
    mode must be refused (card_modes).
    """
    if not blocks or any(mode not in MODES for mode in blocks):
        raise MeasureError(f"the model card takes figures of {' and '.join(MODES)}, not {', '.join(blocks) or 'none'}")
    fields = [f"vref={ALPHA_INPUT}"]
    for mode in MODES:
        if mode not in blocks:
            continue
        block = blocks[mode]
        fields += [f"gm_{mode}{code}={value:.6e}" for code, value in enumerate(block["gm"])]
        fields += [f"gout_{mode}{code}={value:.6e}" for code, value in enumerate(block["gout"])]
        fields += [f"{name}_{mode}={block[name]:.6e}" for name in ("alpha", "tau", "noise_white", "noise_flicker")]
    lines = [f".model {name} transconductor_model"]
    lines += ["+ " + " ".join(fields[start:start + 4]) for start in range(0, len(fields), 4)]
    return "\n".join(lines) + "\n"


def card_modes(text):
    """The modes whose measured parameters a model card carries."""
    return [mode for mode in MODES if re.search(rf"\bgm_{mode}0=", text)]


def capacitance_parameters(nodes):
    return " ".join(f"{name}={value:.6e}" for name, value in nodes.items())


def effective_differential(nodes, node):
    """Differential capacitance of a node: floating part plus the two sides in series."""
    positive, negative = nodes[f"c{node}p"], nodes[f"c{node}n"]
    series = positive * negative / (positive + negative) if positive + negative > 0 else 0.0
    return nodes[f"c{node}"] + series


def osdi_library():
    library = ROOT / "build" / "model" / "transconductor.osdi"
    if not library.is_file():
        raise MeasureError(f"{library} is missing; run make model")
    return library


def nominal_cutoff(parameters, nodes, code):
    """w0 / 2 pi = Gm / (2 pi sqrt(C1 C2)) from the model's own parameters, for a first look."""
    c1 = effective_differential(nodes, "1")
    c2 = effective_differential(nodes, "2")
    return parameters["gm"][code] / (2 * math.pi * math.sqrt(c1 * c2))
