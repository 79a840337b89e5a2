#!/usr/bin/env python3
"""Merge the parallel fingers of a flat extracted netlist into one device each.

A finger array extracts as one MOS per finger. Fingers that share gate, bulk,
model and length and join the same two diffusion nets are written back as one
device of summed width and summed junction areas and perimeters, so the
simulator sees about as many devices as the schematic. Multipliers are never
used, because copies made with m share one mismatch draw.
"""
import argparse
import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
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


def merge(text):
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
            key = (model.lower(), gate, bulk, pair, number(parameters["l"]))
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


def write_group(group):
    parameters = group["parameters"]
    fields = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{group['name']} {' '.join(group['nodes'])} {group['model']} {fields}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    options = parser.parse_args(argv)
    try:
        text = Path(options.source).read_text()
        Path(options.target).write_text(merge(text))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
