"""Batch ngspice runs for the command benches."""

import subprocess

from measure.table import MeasureError


def run_deck(text, name, workdir):
    """Write NAME.sp in workdir, run it, and return its log; any error fails."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "\nError" in text or "error:" in text.lower():
        tail = "\n".join(text.splitlines()[-30:])
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    return text
