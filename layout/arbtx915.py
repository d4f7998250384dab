"""Draws the arbtx915 core: the four leaves and the top cell, one GDS a cell.

    $PYTHON_EXE layout/arbtx915.py [OUT_DIR] [CELL ...]      (make layout)

OUT_DIR defaults to build/layout; with no CELL every cell is drawn. Each cell's drawing is in
layout/CELL.py (a function draw(ly) that returns the cell), on the kit's PCells through
layout/lyt.py. The top cell places the leaves, so its GDS holds them too.
"""

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gatenet  # noqa: E402
import lyt  # noqa: E402

CELLS = ("mixer_iq", "cascode", "driver", "bias", "top")
# The top cell's drawing is layout/top.py (a module named arbtx915 would be this script).
NAMES = {"top": "arbtx915"}


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join("build", "layout")
    wanted = argv[2:] or [c for c in CELLS if os.path.isfile(
        os.path.join(os.path.dirname(os.path.abspath(__file__)), c + ".py"))]
    for name in wanted:
        mod = "top" if name in ("top", "arbtx915") else name
        if mod not in CELLS:
            raise SystemExit("layout: no cell %r (cells: %s)" % (name, ", ".join(CELLS)))
        ly = lyt.new_layout()
        gatenet.RECORDS.clear()
        cell = importlib.import_module(mod).draw(ly)
        path = os.path.join(out, NAMES.get(mod, mod) + ".gds")
        lyt.write(ly, cell, path)
        x1, y1, x2, y2 = lyt.bbox(cell)
        print("layout: %s %.1f x %.1f um -> %s" % (cell.name, x2 - x1, y2 - y1, path))
        # The leaves' RF gate networks, for the merge (the top's come from its leaves).
        if mod != "top":
            gates = os.path.join(out, mod + ".gates.json")
            gatenet.write(mod, gates)
            for rec in gatenet.RECORDS.get(mod, []):
                print("layout: %s %s gate network %.2f ohm drawn, %.2f ohm in series, %.2f ohm "
                      "in all" % (mod, rec["device"], rec["drawn_ohm"], rec["series_ohm"],
                                  rec["total_ohm"]))


if __name__ == "__main__":
    main(sys.argv)
