import pytest

from measure.ngspice import run_deck
from measure.results import read_results
from measure.table import MeasureError


def fake_ngspice(tmp_path, monkeypatch, stdout, stderr, status=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "out.txt").write_text(stdout)
    (tools / "err.txt").write_text(stderr)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{tools / 'out.txt'}'\ncat '{tools / 'err.txt'}' >&2\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_a_note_on_stderr_stays_out_of_the_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "gout28 = 1.94266E-11\ngm0 = 2.5e-08\n",
                 "Note: Starting dynamic gmin stepping")
    text = run_deck("deck\n", "sweep", tmp_path)
    assert read_results(text, ["gout28", "gm0"]) == {"gout28": 1.94266e-11, "gm0": 2.5e-08}
    assert "gmin" in (tmp_path / "sweep.err").read_text()
    assert (tmp_path / "sweep.sp").read_text() == "deck\n"


@pytest.mark.parametrize("stdout, stderr, status", [
    ("gm0 = 1\n", "Error: unknown subckt: transconductor\n", 0),
    ("gm0 = 1\n", "", 1),
    ("Error on line 3\n", "", 0),
])
def test_an_error_on_either_stream_or_a_failed_exit_fails(tmp_path, monkeypatch, stdout, stderr, status):
    fake_ngspice(tmp_path, monkeypatch, stdout, stderr, status)
    with pytest.raises(MeasureError):
        run_deck("deck\n", "sweep", tmp_path)
