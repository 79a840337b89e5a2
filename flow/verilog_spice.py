#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# Fill cells hold no device and no diffusion, so they are left out. Taps and
# decaps stay, because their layout is part of what LVS extracts.
FILL = re.compile(r"sky130_fd_sc_hd__fill_\d+$")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)
  | (?P<range>\[\d+:\d+\])
  | (?P<number>\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<mark>[().,;=])
""", re.VERBOSE)


class ConvertError(Exception):
    pass


# VERILOG

def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConvertError(f"{source}: can't read '{text[position:position + 40].strip()}'")
        position = match.end()
        if match.lastgroup == "space":
            continue
        value = match.group()
        yield match.lastgroup, value[1:] if match.lastgroup == "escaped" else value


def statements(text, source):
    statement = []
    for kind, value in tokens(text, source):
        if value == ";":
            yield statement
            statement = []
        elif value == "endmodule" and not statement:
            yield [("name", value)]
        else:
            statement.append((kind, value))
    if statement:
        raise ConvertError(f"{source}: text after the last statement")


def read_netlist(text, source="netlist"):
    """Ports, directions and instances (master, name, {pin: net}) of a flat gate-level module."""
    module = None
    ports = []
    directions = {}
    instances = []
    ended = False
    for statement in statements(text, source):
        words = [value for _, value in statement]
        if ended:
            raise ConvertError(f"{source}: a second module or text after endmodule")
        if words[0] == "module":
            if module is not None:
                raise ConvertError(f"{source}: a second module")
            module = words[1]
            ports = [word for word in words[2:] if word not in {"(", ")", ","}]
        elif words[0] == "endmodule":
            ended = True
        elif words[0] in ("input", "output", "inout"):
            if any(kind == "range" for kind, _ in statement):
                raise ConvertError(f"{source}: bus port in '{' '.join(words)}'")
            for word in words[1:]:
                if word != ",":
                    directions[word] = words[0]
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            raise ConvertError(f"{source}: assign statement '{' '.join(words)}' has no cell to write")
        else:
            instances.append(read_instance(statement, source))
    if module is None or not ended:
        raise ConvertError(f"{source}: no complete module")
    if set(ports) != set(directions):
        raise ConvertError(f"{source}: ports {sorted(set(ports) ^ set(directions))} are declared "
                           "in the header or the body only")
    return module, ports, instances


def read_instance(statement, source):
    words = [value for _, value in statement]
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise ConvertError(f"{source}: unreadable statement '{' '.join(words)}'")
    master, name = words[0], words[1]
    pins = {}
    body = statement[3:-1]
    index = 0
    while index < len(body):
        group = [value for _, value in body[index:index + 5]]
        if group[0] == ",":
            index += 1
            continue
        if len(group) >= 4 and group[0] == "." and group[2] == "(" and group[3] == ")":
            net, step = None, 4
        elif len(group) == 5 and group[0] == "." and group[2] == "(" and group[4] == ")":
            net, step = group[3], 5
            if body[index + 3][0] == "number":
                raise ConvertError(f"{source}: {name} pin {group[1]} is tied to a constant")
        else:
            raise ConvertError(f"{source}: {name} has a connection that is not by name")
        if group[1] in pins:
            raise ConvertError(f"{source}: {name} connects pin {group[1]} twice")
        pins[group[1]] = net
        index += step
    return master, name, pins


# SPICE

def subckt_ports(text, source="SPICE"):
    """Port list of every .subckt, continuation lines joined."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    if not found:
        raise ConvertError(f"{source}: no .subckt")
    return found


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def convert(verilog, kit, reference, source="netlist"):
    """SPICE subcircuit of a routed netlist, ports in the reference's order, pins in the kit's."""
    module, ports, instances = read_netlist(verilog, source)
    reference_ports = subckt_ports(reference, "reference").get(module)
    if reference_ports is None:
        raise ConvertError(f"the reference has no .subckt {module}")
    if sorted(reference_ports) != sorted(ports):
        raise ConvertError(f"{source}: ports {sorted(set(ports) ^ set(reference_ports))} "
                           f"are not in both {module} and the reference")
    cells = subckt_ports(kit, "kit")

    nets = {}
    def net_name(net):
        name = spice_name(net)
        if nets.setdefault(name, net) != net:
            raise ConvertError(f"{source}: nets {nets[name]} and {net} are both {name} in SPICE")
        return name

    for port in ports:
        net_name(port)
    lines = [wrap([".subckt", module, *reference_ports])]
    names = set()
    for master, name, pins in instances:
        if FILL.match(master):
            continue
        if master not in cells:
            raise ConvertError(f"{source}: {name} is a {master}, which the kit does not hold")
        unknown = set(pins) - set(cells[master])
        if unknown:
            raise ConvertError(f"{source}: {name} connects {sorted(unknown)}, which {master} has not")
        instance = "X" + spice_name(name)
        if instance in names:
            raise ConvertError(f"{source}: two instances are {instance} in SPICE")
        names.add(instance)
        # An open pin gets a net of its own.
        connections = [net_name(pins[pin]) if pins.get(pin) else net_name(f"{name}.{pin}.open")
                       for pin in cells[master]]
        lines.append(wrap([instance, *connections, master]))
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Routed gate-level Verilog to a SPICE subcircuit of kit cells")
    parser.add_argument("verilog", type=Path, help="netlist written with supply pins")
    parser.add_argument("output", type=Path)
    parser.add_argument("--kit", type=Path, required=True, help="the kit's SPICE of its standard cells")
    parser.add_argument("--reference", type=Path, required=True, help="SPICE that sets the port order")
    arguments = parser.parse_args()
    texts = []
    for path in (arguments.verilog, arguments.kit, arguments.reference):
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise ConvertError(f"can't read {path}: {error.strerror}") from None
    spice = convert(*texts, source=str(arguments.verilog))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(spice)


if __name__ == "__main__":
    try:
        main()
    except ConvertError as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        sys.exit(1)
