"""The short table that `make run` prints at its end: what the fn bench printed for its run of
the whole front end at typical, each figure with its name and unit.

Run as ``python3 -m arbtx915.runtable FOLDER [SIGNOFF_OUTPUT]``, FOLDER being the fn run's
folder (the deck's log run.log and the measurement's log post.log, each holding
``name = number`` lines) and SIGNOFF_OUTPUT what `signoff sim` printed, whose row lines are
printed above the table. A missing log or figure fails with a message: the table never shows
a blank.
"""

import os
import re
import sys

from . import benches, records

# (figure, what it is, unit), in the order printed.
ROWS = (
    ("pout_dbm", "output power, 916 MHz line into the 50 ohm antenna", "dBm"),
    ("gain_at_drive_db", "conversion gain at this drive", "dB"),
    ("wanted_margin_db", "916 MHz line over every other line, 900-932 MHz", "dB"),
    ("cim3_dbc", "CIM3, 908 MHz line", "dBc"),
    # The window starts 200 ns after the LO does, so the power-up's settling still sits at
    # 914 MHz: about -70.6 dBc at typical, where the lo bench reads about -76 dBc.
    ("lo_leak_dbc", "LO leakage, 914 MHz line (floor of this run's settling)", "dBc"),
    ("image_dbc", "image, 912 MHz line", "dBc"),
    ("idd_drive_ma", "supply current drawn at this drive", "mA"),
    ("vlob_shift_pct", "mixer bias vlob, shift from LO start to the window", "%"),
)


# The bench's figures as `signoff sim` prints them in one line ("fn typical: name=value, ...");
# the table gives the same figures with their names and units.
FIGURE_LINE = re.compile(r"^fn [^:]*: [A-Za-z_][A-Za-z_0-9]*=")


def figures(folder):
    """name -> value from the fn run's logs (the last value printed under a name wins)."""
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            raise SystemExit("runtable: %s is missing" % path)
        records.figures(path, found)
    return found


def tool_lines(text):
    """What `signoff sim` printed, less the bench's own figure line."""
    return [line for line in text.splitlines() if not FIGURE_LINE.match(line)]


def table(found, title):
    missing = [name for name, _, _ in ROWS if name not in found]
    if missing:
        raise SystemExit("runtable: the run printed no %s" % ", ".join(missing))
    # The supply current is printed as the current drawn from the supply; a negative one is
    # the source's branch current, a sign slip in the deck.
    if found["idd_drive_ma"] < 0:
        raise SystemExit("runtable: idd_drive_ma is negative (%g mA), a branch current and "
                         "not the current drawn" % found["idd_drive_ma"])
    width = max(len(what) for _, what, _ in ROWS)
    out = [title, ""]
    for name, what, unit in ROWS:
        out.append("  %-*s  %9.2f %s" % (width, what, found[name], unit))
    return "\n".join(out)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: python3 -m arbtx915.runtable FN_RUN_FOLDER [SIGNOFF_OUTPUT]")
    if len(argv) == 3:
        with open(argv[2], errors="replace") as f:
            print("\n".join(tool_lines(f.read())))
        print()
    a = benches.drive_params()["a_0dbm"]
    print(table(figures(argv[1]),
                "arbtx915 at typical (tt, 1.2 V, 27 C), extracted leaves, from power-up,\n"
                "at the 0 dBm drive (a = %.0f mV a leg):" % (1000 * a)))


if __name__ == "__main__":
    main(sys.argv)
