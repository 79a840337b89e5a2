"""Largest contributors to the integrated output noise of an ngspice .noise run.

Reads the 'onoise_total_DEVICE = VALUE' lines that ngspice prints for the
noise2 plot when the analysis is given a points-per-summary count.
"""

import argparse
import math
import re
import sys

from measure.table import MeasureError, run_file

# ngspice joins the device name with "_" or ".", depending on the device
LINE = re.compile(r"^\s*onoise_total(?:[_.](\S+))?\s*=\s*(\S+)\s*$")


def read_contributions(text):
    """Return (total_v, {device: v}) with each device's own total, generators left out."""
    total = None
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line)
        if not match:
            if line.lstrip().startswith("onoise_total"):
                raise MeasureError(f"line {number}: cannot read '{line.strip()}'")
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"line {number}: '{field}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"line {number}: noise of {name or 'total'} is {value}")
        if name is None:
            total = value
        else:
            entries[name] = value
    if total is None:
        raise MeasureError("no onoise_total line")
    if not entries:
        raise MeasureError("no device contributions; give the .noise analysis a points-per-summary count")

    # a generator is a device's name with a suffix, such as _thermal or .1overf
    devices = {
        name: value for name, value in entries.items()
        if not any(name.startswith((other + "_", other + ".")) for other in entries if other != name)
    }
    return total, devices


def block_of(device):
    """Instance that holds a device: at most two levels, without the device type or name."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1:
        parts = parts[:-1]
    return ".".join(parts[:2])


def largest(devices, count):
    return sorted(devices.items(), key=lambda item: (-item[1], item[0]))[:count]


def by_block(devices):
    power = {}
    for device, value in devices.items():
        power[block_of(device)] = power.get(block_of(device), 0.0) + value ** 2
    return {block: math.sqrt(value) for block, value in power.items()}


def report(text, count=5):
    total, devices = read_contributions(text)
    lines = [f"total output noise {total * 1e6:.2f} uV rms"]
    for rank, (device, value) in enumerate(largest(devices, count), start=1):
        share = 100.0 * value ** 2 / total ** 2 if total > 0 else 0.0
        lines.append(f"contributor {rank}: {device} {value * 1e6:.2f} uV rms, {share:.1f} % of the power")
    for block, value in largest(by_block(devices), len(devices)):
        share = 100.0 * value ** 2 / total ** 2 if total > 0 else 0.0
        lines.append(f"block {block}: {value * 1e6:.2f} uV rms, {share:.1f} % of the power")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice output with the noise2 plot printed (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--count", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        path = run_file(args.log, "run.log")
        lines = report(path.read_text(errors="replace"), args.count)
    except MeasureError as error:
        print(f"noise_top: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
