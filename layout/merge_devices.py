#!/usr/bin/env python3
"""Merge the parallel fingers and the series resistor segments of a flat extracted netlist.

A finger array extracts as one MOS per finger. Fingers that share gate, bulk,
model, width and length and join the same two diffusion nets are written back
as one device of summed width, summed junction areas and perimeters and a
finger count nf, so the simulator sees about as many devices as the schematic.
The kit's models pick their bin and their narrow-width terms from the width of
one finger, so a merged device without nf would carry another model: a 31
finger nfet of 3 by 16.5 um gives 20 percent more current as one 93 um device.
Multipliers are never used, because copies made with m share one mismatch draw.

A serpentine of res_high_po extracts as one kit resistor per segment, each with
its own contact head. A chain of segments whose inner nets join nothing else
is written back as fewer, longer segments. Each merged segment is made longer
by the head and end terms that the kit's model would have given the segments
it replaces, so its resistance stays. The capacitors of a dropped inner net go
to the nearer end of its merged segment. A chain named by --chunk is split into
that many merged segments, so a resistor whose voltage coefficient matters
still sees a small voltage across each device.
"""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(tokens):
    return len(tokens) >= 6 and tokens[0][0] in "xXmM" and "fet" in tokens[5].lower()


def parse_device(line):
    tokens = line.split()
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"unparsed device field '{token}' in: {line}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line}")
    if number(parameters.get("m", "1")) != 1 or number(parameters.get("mult", "1")) != 1:
        raise NetlistError(f"device with a multiplier: {line}")
    return tokens[:6], parameters


def merge(text, chunks=(), series=False):
    """Parallel fingers merged, then (with series) resistor chains merged, subcircuit by subcircuit."""
    rules = parse_chunks(chunks)
    if not series:
        return merge_fingers(text)
    output, body, ports = [], None, set()
    for line in merge_fingers(text).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            body, ports = [], set(tokens[2:])
            output.append(line)
            continue
        if tokens and tokens[0].lower() == ".ends" and body is not None:
            output.extend(merge_series(body, ports, rules))
            body = None
        if body is not None:
            body.append(line)
        else:
            output.append(line)
    return "\n".join(output) + "\n"


def merge_fingers(text):
    output, groups, order = [], {}, []
    inside = False
    for line in joined_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = True
        if tokens and tokens[0].lower() == ".ends":
            for key in order:
                output.append(write_group(groups[key]))
            groups, order = {}, []
            inside = False
        if inside and is_mos(tokens):
            head, parameters = parse_device(line)
            name, drain, gate, source, bulk, model = head
            pair = tuple(sorted((drain, source)))
            fingers = number(parameters.get("nf", "1"))
            parameters["nf"] = f"{fingers:g}"
            key = (model.lower(), gate, bulk, pair, number(parameters["l"]), number(parameters["w"]) / fingers)
            swapped = (drain, source) != pair
            if swapped:
                parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
                parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
            if key not in groups:
                groups[key] = {"name": name, "nodes": (pair[0], gate, pair[1], bulk), "model": model,
                               "parameters": dict(parameters), "count": 1}
                order.append(key)
            else:
                group = groups[key]
                for field in SUMMED:
                    if field in group["parameters"] or field in parameters:
                        total = number(group["parameters"].get(field, "0")) + number(parameters.get(field, "0"))
                        group["parameters"][field] = f"{total:.6g}"
                group["count"] += 1
            continue
        output.append(line)
    if inside:
        raise NetlistError("netlist ends inside a .subckt")
    return "\n".join(output) + "\n"


# RES_HIGH_PO
# The kit's model is a head of HEAD_SHEET / (weff + HEAD_WIDTH) ohms in series
# with a body of RS (LENGTH + BODY_EXTRA) / weff, at the typical corner. The
# head and body move together over the res corners (within 3 percent of each
# other), so a length added back at tt holds at the other corners.
HEAD_SHEET = 345.8312
HEAD_WIDTH = 0.1558
BODY_EXTRA = 0.247
SHEET = 325.0
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)


def resistor_width(model, parameters):
    match = RESISTOR.match(model)
    if match.group(1) is not None:
        return float(f"{match.group(1)}.{match.group(2)}")
    if "w" not in parameters:
        raise NetlistError(f"res_high_po without w: {model}")
    return number(parameters["w"])


def joint_length(width):
    """Length in um that gives one dropped head and body end in the merged body."""
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = HEAD_SHEET / (effective + HEAD_WIDTH)
    return BODY_EXTRA + head * effective / SHEET


def parse_chunks(rules):
    """--chunk A,B=N rules as (pattern A, pattern B, N)."""
    parsed = []
    for rule in rules:
        match = re.fullmatch(r"([^,=\s]+),([^,=\s]+)=(\d+)", rule)
        if not match or int(match.group(3)) < 1:
            raise NetlistError(f"not a chunk rule (A,B=N): {rule}")
        parsed.append((match.group(1).lower(), match.group(2).lower(), int(match.group(3))))
    return parsed


def chunk_count(ends, rules):
    first, last = (end.lower() for end in ends)
    for a, b, count in rules:
        if ((fnmatch.fnmatchcase(first, a) and fnmatch.fnmatchcase(last, b)) or
                (fnmatch.fnmatchcase(first, b) and fnmatch.fnmatchcase(last, a))):
            return count
    return 1


def resistor_fields(line):
    tokens = line.split()
    if len(tokens) < 5 or tokens[0][0] not in "xX" or not RESISTOR.match(tokens[4]):
        return None
    parameters = {}
    for token in tokens[5:]:
        if "=" not in token:
            raise NetlistError(f"unparsed device field '{token}' in: {line}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    if "l" not in parameters:
        raise NetlistError(f"resistor without l: {line}")
    if number(parameters.get("m", "1")) != 1 or number(parameters.get("mult", "1")) != 1:
        raise NetlistError(f"resistor with a multiplier: {line}")
    return {"name": tokens[0], "nodes": tokens[1:3], "body": tokens[3], "model": tokens[4],
            "parameters": parameters}


def device_nodes(tokens):
    """Nets of a subcircuit instance: the fields between its name and its model."""
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    return nodes[:-1]


def chains(lines, ports):
    """Series chains of resistors as lists of (line index, start net, end net)."""
    resistors, uses = {}, {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        fields = resistor_fields(line)
        if fields and fields["nodes"][0] == fields["nodes"][1]:
            # a shorted dummy follows its net wherever the net is moved
            uses.setdefault(fields["body"], []).append(("body", index))
        elif fields:
            resistors[index] = fields
            for node in fields["nodes"]:
                uses.setdefault(node, []).append(("resistor", index))
            uses.setdefault(fields["body"], []).append(("body", index))
        else:
            for node in device_nodes(tokens):
                uses.setdefault(node, []).append(("device", index))

    def kind(index):
        fields = resistors[index]
        return (fields["model"].lower(), fields["body"],
                fields["parameters"].get("w", ""))

    def inner(node):
        users = uses.get(node, [])
        if node in ports or len(users) != 2 or any(role != "resistor" for role, _ in users):
            return False
        first, second = (index for _, index in users)
        return first != second and kind(first) == kind(second)

    def other_end(index, node):
        first, second = resistors[index]["nodes"]
        return second if first == node else first

    def next_device(node, index):
        return next(other for _, other in uses[node] if other != index)

    found, seen = [], set()
    for start in resistors:
        if start in seen:
            continue
        # back to the outer end of the chain, then along it
        index, node = start, resistors[start]["nodes"][0]
        for _ in range(len(resistors)):
            if not inner(node):
                break
            index = next_device(node, index)
            node = other_end(index, node)
        chain = []
        while index not in seen:
            seen.add(index)
            following = other_end(index, node)
            chain.append((index, node, following))
            node = following
            if not inner(node):
                break
            index = next_device(node, index)
        found.append(chain)
    return found, resistors


def merge_series(lines, ports, rules):
    """Replace chains of resistor segments by longer segments; returns the new lines."""
    found, resistors = chains(lines, ports)
    replaced, dropped, moved = {}, set(), {}
    for chain in found:
        if len(chain) < 2:
            continue
        count = min(chunk_count((chain[0][1], chain[-1][2]), rules), len(chain))
        size, extra = divmod(len(chain), count)
        start = 0
        for part in range(count):
            piece = chain[start:start + size + (1 if part < extra else 0)]
            start += len(piece)
            first = resistors[piece[0][0]]
            width = resistor_width(first["model"], first["parameters"])
            length = sum(number(resistors[index]["parameters"]["l"]) for index, _, _ in piece)
            length += (len(piece) - 1) * joint_length(width)
            parameters = dict(first["parameters"])
            parameters["l"] = f"{length:.6g}"
            fields = " ".join(f"{key}={value}" for key, value in parameters.items())
            replaced[piece[0][0]] = (f"{first['name']} {piece[0][1]} {piece[-1][2]} {first['body']} "
                                     f"{first['model']} {fields}")
            dropped.update(index for index, _, _ in piece[1:])
            for position, (_, _, node) in enumerate(piece[:-1]):
                # an inner net goes to the nearer end by segment count, a middle one to the start
                moved[node] = piece[0][1] if position + 1 <= len(piece) / 2 else piece[-1][2]

    output = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in replaced:
            output.append(replaced[index])
            continue
        tokens = line.split()
        if tokens and tokens[0][0] in "cC" and len(tokens) >= 4 and (tokens[1] in moved or tokens[2] in moved):
            a, b = (moved.get(node, node) for node in tokens[1:3])
            if a == b:
                continue
            output.append(" ".join([tokens[0], a, b] + tokens[3:]))
            continue
        if tokens and tokens[0][0] in "xX" and any(node in moved for node in tokens[1:3]):
            output.append(" ".join([tokens[0]] + [moved.get(node, node) for node in tokens[1:3]] + tokens[3:]))
            continue
        output.append(line)
    return output


def write_group(group):
    parameters = group["parameters"]
    fields = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{group['name']} {' '.join(group['nodes'])} {group['model']} {fields}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--series", action="store_true", help="merge series resistor segments too")
    parser.add_argument("--chunk", action="append", default=[], metavar="A,B=N",
                        help="with --series, split the chain between nets matching A and B into N segments")
    options = parser.parse_args(argv)
    try:
        text = Path(options.source).read_text()
        Path(options.target).write_text(merge(text, options.chunk, options.series))
    except (OSError, NetlistError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
