"""Runs an ngspice deck in batch mode with the kit's device models."""

import os
import subprocess

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
ERROR_MARKS = ("error:", "doanalyses", "simulation(s) aborted",
               "timestep too small")


class SimulationError(Exception):
    """An ngspice run that failed or left no usable output."""


def spiceinit_text():
    """Text of the .spiceinit for a run on the IHP SG13G2 kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice",
                            "osdi", name + ".osdi")
        if not os.path.isfile(path):
            raise SimulationError("device model %s is missing" % path)
        lines.append("osdi %s" % path)
    return "\n".join(lines) + "\n"


def _tail(text, n=20):
    return "\n".join(text.splitlines()[-n:])


def check_log(text, name="ngspice"):
    """Raise SimulationError on the first line of an ngspice log that
    reports an error, an aborted analysis or a too small time step."""
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or any(m in low for m in ERROR_MARKS):
            raise SimulationError("%s: %s\n%s" % (name, line.strip(),
                                                  _tail(text)))


def run(deck_text, folder, name, expect=(), timeout=None):
    """Write folder/name.sp and folder/.spiceinit, run `ngspice -b name.sp`
    there, keep the log as folder/name.log and return its text. Raises
    SimulationError on a failed run or a missing expected output file."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit_text())
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(deck_text)
    for out in expect:              # no stale output may pass for new
        path = os.path.join(folder, out)
        if os.path.isfile(path):
            os.remove(path)
    log_path = os.path.join(folder, name + ".log")
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: ngspice still running after %s s"
                              % (name, timeout))
    with open(log_path, errors="replace") as f:
        text = f.read()
    if proc.returncode != 0:
        raise SimulationError("%s: ngspice exit status %d\n%s"
                              % (name, proc.returncode, _tail(text)))
    check_log(text, name)
    for out in expect:
        if not os.path.isfile(os.path.join(folder, out)):
            raise SimulationError("%s: expected output %s is missing\n%s"
                                  % (name, out, _tail(text)))
    return text
