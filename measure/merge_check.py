"""Gm and alpha of the transconductor on one extracted netlist against another.

Each folder is the spec/alpha folder of one signoff sim run of the alpha bench,
with one subfolder a corner. Both runs must hold the same corners. The first
netlist is held to 0.2 percent of the second's Gm and 0.02 points of its
alpha, unless --no-limits asks for the table alone.
"""

import argparse
import sys
from pathlib import Path

from measure.results import read_results
from measure.table import MeasureError

CODES = (0, 13, 31)
GM_LIMIT_PCT = 0.2
ALPHA_LIMIT_POINTS = 0.02


def read_corners(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    names = [f"gm_ns_code{code}" for code in CODES] + [f"alpha_pct_code{code}" for code in CODES]
    corners = {}
    for path in sorted(folder.iterdir()):
        log = path / "run.log"
        if not path.is_dir():
            continue
        if not log.is_file():
            raise MeasureError(f"{log}: missing, so corner {path.name} did not finish")
        try:
            corners[path.name] = read_results(log.read_text(errors="replace"), names)
        except MeasureError as error:
            raise MeasureError(f"{log}: {error}") from None
    if not corners:
        raise MeasureError(f"{folder}: no corner folders")
    return corners


def compare(merged, unmerged):
    """Rows of corner, code, both Gm, their difference in percent and both alphas with their difference."""
    if sorted(merged) != sorted(unmerged):
        raise MeasureError(f"corners differ: {sorted(merged)} and {sorted(unmerged)}")
    rows = []
    for corner in sorted(merged):
        for code in CODES:
            gm_merged = merged[corner][f"gm_ns_code{code}"]
            gm_unmerged = unmerged[corner][f"gm_ns_code{code}"]
            if gm_unmerged <= 0 or gm_merged <= 0:
                raise MeasureError(f"{corner} code {code}: Gm is not positive")
            alpha_merged = abs(merged[corner][f"alpha_pct_code{code}"])
            alpha_unmerged = abs(unmerged[corner][f"alpha_pct_code{code}"])
            rows.append({"corner": corner, "code": code, "gm_merged": gm_merged, "gm_unmerged": gm_unmerged,
                         "gm_pct": 100 * (gm_merged / gm_unmerged - 1), "alpha_merged": alpha_merged,
                         "alpha_unmerged": alpha_unmerged, "alpha_points": alpha_merged - alpha_unmerged})
    return rows


def worst(rows):
    """The largest Gm difference (percent) and alpha difference (points), as magnitudes."""
    return max(abs(row["gm_pct"]) for row in rows), max(abs(row["alpha_points"]) for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("merged")
    parser.add_argument("unmerged")
    parser.add_argument("--no-limits", action="store_true", help="print the table and worst differences only")
    args = parser.parse_args(argv)
    try:
        rows = compare(read_corners(args.merged), read_corners(args.unmerged))
    except MeasureError as error:
        print(f"merge_check: {error}", file=sys.stderr)
        return 1
    print("| Corner | Code | Gm merged (nS) | Gm unmerged (nS) | Gm difference (%) "
          "| alpha merged (%) | alpha unmerged (%) | alpha difference (points) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['code']} | {row['gm_merged']:.4f} | {row['gm_unmerged']:.4f} "
              f"| {row['gm_pct']:+.3f} | {row['alpha_merged']:.4f} | {row['alpha_unmerged']:.4f} "
              f"| {row['alpha_points']:+.4f} |")
    gm_worst, alpha_worst = worst(rows)
    print(f"gm_difference_pct = {gm_worst:.4g}")
    print(f"alpha_difference_points = {alpha_worst:.4g}")
    if not args.no_limits and (gm_worst > GM_LIMIT_PCT or alpha_worst > ALPHA_LIMIT_POINTS):
        print(f"merge_check: merged netlist outside {GM_LIMIT_PCT} percent of Gm or "
              f"{ALPHA_LIMIT_POINTS} points of alpha", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
