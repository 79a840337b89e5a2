"""Batch ngspice runs for the command benches."""

import subprocess

from measure.table import MeasureError


def run_deck(text, name, workdir):
    """Write NAME.sp in workdir, run it, and return what it printed; any error fails.

    ngspice writes its notes (gmin stepping, for one) to stderr, which is not
    line-buffered against stdout, so a note can land inside a printed figure.
    The two streams are kept apart: stdout in NAME.log, stderr in NAME.err.
    """
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    err = workdir / f"{name}.err"
    deck.write_text(text)
    with open(log, "w") as output, open(err, "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=output, stderr=errors)
    text = log.read_text(errors="replace")
    both = text + "\n" + err.read_text(errors="replace")
    failed = any(line.lstrip().startswith("Error") for line in both.splitlines()) or "error:" in both.lower()
    if result.returncode != 0 or failed:
        tail = "\n".join(both.splitlines()[-30:])
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    return text
