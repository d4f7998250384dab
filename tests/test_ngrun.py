"""ngspice runner: the .spiceinit, the log, and failed runs."""

import os

import pytest

from arbtx915 import ngrun
from arbtx915.ngrun import SimulationError, run, spiceinit_text

DIVIDER = """* divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 3k
.control
op
echo vout_check = $&v(out)
set filetype=binary
write div.raw v(out)
.endc
.end
"""


def test_spiceinit_names_the_kit_models():
    root = os.environ["PDK_ROOT"]
    lines = spiceinit_text().splitlines()
    osdi = root + "/ihp-sg13g2/libs.tech/ngspice/osdi/"
    assert lines == ["set num_threads=1", "set ng_nomodcheck"] + [
        "osdi " + osdi + n + ".osdi"
        for n in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]


def test_spiceinit_of_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="missing"):
        spiceinit_text()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spiceinit_text()


def test_run_writes_deck_init_and_log(tmp_path):
    log = run(DIVIDER, tmp_path, "div", expect=["div.raw"])
    assert "vout_check = 0.9" in log
    assert (tmp_path / "div.log").read_text() == log
    assert (tmp_path / "div.sp").read_text() == DIVIDER
    assert (tmp_path / ".spiceinit").read_text() == spiceinit_text()


def test_missing_output_fails_even_when_stale(tmp_path):
    (tmp_path / "old.raw").write_text("left from an earlier run")
    with pytest.raises(SimulationError, match="old.raw is missing"):
        run(DIVIDER, tmp_path, "div", expect=["div.raw", "old.raw"])


@pytest.mark.parametrize("deck", [
    DIVIDER.replace("r2 out 0 3k", "x2 out 0 nosuchcell"),
    DIVIDER.replace("op", "tran 1n 1u\nquit 3"),
    DIVIDER.replace("op", "op\nlet z = nosuchvector"),
])
def test_failed_run_raises(tmp_path, deck):
    with pytest.raises(SimulationError, match="exit status|Error"):
        run(deck, tmp_path, "bad")


@pytest.mark.parametrize("line", [
    "Error: no such vector", "ERROR: unknown subckt",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "tran simulation(s) aborted", "warning: timestep too small",
    "stdin:5: error: unknown parameter"])
def test_error_lines_in_log_are_caught(line):
    log = "Circuit: * bench\nvout = 0.9\n%s\nNote: done\n" % line
    with pytest.raises(SimulationError, match="bench"):
        ngrun.check_log(log, "bench")


def test_clean_log_passes():
    ngrun.check_log("Circuit: * bench\nWarning: vdd: no DC value, "
                    "transient time 0 value used\nvout = 0.9\n", "bench")
