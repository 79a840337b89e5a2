"""Spread of the trimmed cutoff and code over the mismatch samples of one calibrate run."""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.results import read_results
from measure.table import MeasureError

SAMPLE = re.compile(r"_sample_(\d+)$")


def read_samples(folder, log="command.log", corner=None):
    """Return (sample number, fc_hz, code) for every sample folder of CORNER (or of all), in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    samples = []
    for path in folder.iterdir():
        match = SAMPLE.search(path.name)
        if not match or not path.is_dir():
            continue
        if corner is not None and path.name[:match.start()] != corner:
            continue
        record = path / log
        if not record.is_file():
            raise MeasureError(f"{record}: missing, so sample {match.group(1)} did not finish")
        try:
            figures = read_results(record.read_text(errors="replace"), ["fc_hz", "code"])
        except MeasureError as error:
            raise MeasureError(f"{record}: {error}") from None
        if figures["code"] != int(figures["code"]):
            raise MeasureError(f"{record}: code = {figures['code']} is not a whole number")
        samples.append((int(match.group(1)), figures["fc_hz"], int(figures["code"])))
    if len(samples) < 2:
        raise MeasureError(f"{folder}: {len(samples)} mismatch samples, two or more are needed")
    return sorted(samples)


def spread(cutoffs, codes, target):
    """Mean, sample sigma, the cutoff farthest from target, and the count of each code."""
    if len(cutoffs) != len(codes) or len(cutoffs) < 2:
        raise MeasureError("the spread needs two or more samples of cutoff and code")
    mean = sum(cutoffs) / len(cutoffs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in cutoffs) / (len(cutoffs) - 1))
    worst = max(cutoffs, key=lambda value: abs(value - target))
    counts = {}
    for code in codes:
        counts[code] = counts.get(code, 0) + 1
    return {"mean": mean, "sigma": sigma, "worst": worst, "codes": dict(sorted(counts.items()))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the calibrate bench's folder under spec/, holding CORNER_sample_N runs")
    parser.add_argument("--target", type=float, default=150.0, help="cutoff the trim aims at, in Hz")
    parser.add_argument("--log", default="command.log", help="name of each run's figure log")
    parser.add_argument("--corner", help="only the samples of this corner")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(args.folder, args.log, args.corner)
        result = spread([fc for _, fc, _ in samples], [code for _, _, code in samples], args.target)
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    if args.corner:
        print(f"corner: {args.corner}")
    print(f"samples = {len(samples)}")
    print(f"fc_mean_hz = {result['mean']:.5g}")
    print(f"fc_sigma_hz = {result['sigma']:.4g}")
    print(f"fc_sigma_pct = {100 * result['sigma'] / result['mean']:.3g}")
    print(f"fc_worst_hz = {result['worst']:.5g}")
    print(f"fc_mean_error_pct = {100 * (result['mean'] / args.target - 1):.3g}")
    print(f"code_min = {min(result['codes'])}")
    print(f"code_max = {max(result['codes'])}")
    print("codes: " + ", ".join(f"{code} x{count}" for code, count in result["codes"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
