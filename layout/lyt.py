"""Drawing primitives on the IHP SG13G2 kit with klayout.db and the kit's PCells.

Every cell script in layout/ draws with these: the kit's PCells for devices and via stacks,
boxes for straight wires, and port labels on the metal's text datatype (25). Coordinates are
in um; the database unit is 1 nm. Each device cell is checked: the PCell library returns None
for an unknown name and silently ignores a misspelt parameter, so both raise here.

The parts at the end are shared by the leaves: the cascode and the driver draw their fingered
MOS with its own gate strap and source/drain buses (finger_cell, its gate fingers in ROWS), the
largest via array in a box (fit_via), a gate's stack up to TopMetal1 (gate_stack) and its
gate-feed rppd (gate_feed); they and the mixer take their MIMs (mim) and substrate ties (ptap)
from here.
"""

import os
import sys

_KL = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
                   "klayout", "python")
sys.path[:0] = [_KL, os.path.join(_KL, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
except ImportError as e:  # pragma: no cover
    raise SystemExit("layout: the IHP SG13G2 PCell library does not load from %s: %s"
                     % (_KL, e))

LIB = "SG13_dev"

# GDS layer numbers (the kit's sg13g2.lyp): drawing datatype 0, port text datatype 25.
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "ThickGateOx": 44,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "EXTBlock": 111, "TopVia1": 125,
    "TopMetal1": 126, "Vmim": 129, "TopVia2": 133, "TopMetal2": 134,
}
TEXT = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def layer(ly, name, datatype=0):
    return ly.layer(LAYERS[name], datatype)


def um(x):
    """um -> database units (nm)."""
    return int(round(x * 1000))


def device(ly, pcell, **params):
    """A PCell variant of the kit, e.g. device(ly, "nmos", w="10u", l="0.13u", ng=2).
    Raises on an unknown PCell or a parameter that the PCell does not take."""
    cell = ly.create_cell(pcell, LIB, params)
    if cell is None:
        raise ValueError("layout: the kit has no PCell %r" % pcell)
    known = cell.pcell_parameters_by_name()
    for k, v in params.items():
        if k not in known:
            raise ValueError("layout: PCell %s has no parameter %r" % (pcell, k))
        if str(known[k]) != str(v):
            raise ValueError("layout: PCell %s took %s = %r, not %r" % (pcell, k, known[k], v))
    return cell


def via(ly, bottom, top, columns=1, rows=1):
    """The kit's via stack from layer bottom up to layer top (e.g. 'GatPoly', 'Metal2')."""
    return device(ly, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns,
                  vn_rows=rows)


def place(parent, child, x, y, rot=0, mirror=False):
    """An instance of child in parent with its origin at (x, y) um, rotated rot degrees
    (a multiple of 90) and mirrored about the x axis first when mirror is set."""
    t = db.Trans(int(rot // 90) % 4, mirror, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), t))


def box(cell, name, x1, y1, x2, y2, datatype=0):
    """A rectangle on layer name between (x1, y1) and (x2, y2) um."""
    ly = cell.layout()
    cell.shapes(layer(ly, name, datatype)).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def wire(cell, name, points, width):
    """A straight-segment path of width um through points [(x, y), ...] um, square ends
    extended by half the width so that segments join without notches."""
    ly = cell.layout()
    pts = [db.Point(um(x), um(y)) for x, y in points]
    cell.shapes(layer(ly, name)).insert(db.Path(pts, um(width), um(width / 2),
                                                um(width / 2)))


def label(cell, metal, x, y, text):
    """A port label on metal's text datatype at (x, y) um; the point must lie on that
    metal's drawn shape, in the cell that sign-off reads."""
    ly = cell.layout()
    cell.shapes(layer(ly, metal, TEXT)).insert(db.Text(text, um(x), um(y)))


def bbox(cell):
    """(x1, y1, x2, y2) um of a cell's bounding box."""
    b = cell.bbox()
    d = cell.layout().dbu
    return b.left * d, b.bottom * d, b.right * d, b.top * d


def shapes_of(cell, name, datatype=0):
    """Boxes (x1, y1, x2, y2) um of a cell's own and its children's shapes on a layer, for
    finding a device's terminals (e.g. a MOS's Metal1 source and drain strips)."""
    ly = cell.layout()
    d = ly.dbu
    out = []
    for p in db.Region(cell.begin_shapes_rec(layer(ly, name, datatype))).each():
        b = p.bbox()
        out.append((b.left * d, b.bottom * d, b.right * d, b.top * d))
    return sorted(out)


def cuts(cell):
    """Cut count on each contact and via layer of a cell and its children ({'Via1': 16, ...}),
    for a via stack's resistance."""
    out = {}
    for name in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        n = len(shapes_of(cell, name))
        if n:
            out[name] = n
    return out


def write(ly, cell, path):
    """Writes cell and everything under it to path (GDS), keeping only that tree."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_all_cells = False
    opt.add_cell(cell.cell_index())
    ly.write(path, opt)


# ---------------------------------------------------------------------------------------------
# Parts that the leaves share (the cascode and the driver; the mixer's MIMs and ties)
# ---------------------------------------------------------------------------------------------

# Finger pitch of the kit's MOS PCells is fixed by l; every device is one PCell instance with
# 10 um fingers (the schematic's w / ng), gate fingers strapped in GatPoly + Metal1 on one side.
FINGER = 10.0
# Each finger cell's gate fingers (x centres, local um) and its strap's contact count, for
# the gate networks (layout/gatenet.py).
ROWS = {}


def finger_cell(ly, name, pcell, w, l, ng, top_bus, bot_bus, m2w, bot_upper=True, stub=False,
                top_gap=0.9, strap_w=0.3):
    """One fingered MOS with its own wiring, in local um with Activ at (0..W, 0..H), H the
    finger width (w / ng):
    even source/drain strips (0, 2, ...) run down on Metal1 into a bus under the device
    (y -0.4 - bot_bus .. -0.4; Metal2 and Metal3 stacked on it when bot_upper), odd strips get a
    Metal1-Metal2 via column and a Metal2 strip m2w wide up to a Metal2 + Metal3 bus over the
    device (y 10 + top_gap .. 10 + top_gap + top_bus); with stub, only the strip's top 1.3 um
    is contacted and the Metal2 runs from there (less Metal2 over the device, for a node that
    must stay light); the gate fingers are joined by a GatPoly bar at y 10.10-10.55 contacted
    all along to a Metal1 strap strap_w wide from y 10.25. Returns (cell, W)."""
    c = ly.create_cell(name)
    dev = device(ly, pcell, w=w, l=l, ng=ng)
    place(c, dev, 0, 0)
    strips = shapes_of(dev, "Metal1")
    gates = shapes_of(dev, "GatPoly")
    act = [b for b in shapes_of(dev, "Activ") if b[3] - b[1] > 1]
    W = max(b[2] for b in act)
    H = max(b[3] for b in act)
    # Gate strap: poly bar 0.10 um off the Activ edge (Gat.d 0.07), contacts at 0.34 um pitch.
    gx1, gx2 = gates[0][0], gates[-1][2]
    box(c, "GatPoly", gx1, H + 0.10, gx2, H + 0.55)
    ncol = int((gx2 - gx1 - 0.30) / 0.34) + 1
    place(c, via(ly, "GatPoly", "Metal1", columns=ncol), (gx1 + gx2) / 2, H + 0.33)
    box(c, "Metal1", gx1, H + 0.25, gx2, H + 0.25 + strap_w)
    ROWS[name] = {"xs": [(g[0] + g[2]) / 2 for g in gates], "contacts": ncol, "w": W,
                  "h": H, "strap_w": strap_w}
    # Odd strips: a via column the strip's length (0.41 um pitch) and a Metal2 strip to the bus.
    nrow = 3 if stub else int((H - 0.3 + 0.12) / 0.41)
    yv = H - 0.75 if stub else H / 2
    ytop = H + top_gap
    for i, s in enumerate(strips):
        xc = (s[0] + s[2]) / 2
        if i % 2:
            v = via(ly, "Metal1", "Metal2", rows=nrow)
            place(c, v, xc, yv)
            yb = yv + bbox(v)[1]
            box(c, "Metal2", xc - m2w / 2, yb, xc + m2w / 2, ytop)
        else:
            box(c, "Metal1", s[0], -0.5, s[2], 0.0)
    # Buses, as wide as the device; Metal2 + Metal3 in parallel (Metal1 too under the device).
    bx1, bx2 = 0.0, W
    _bus(ly, c, "Metal2", bx1, ytop, bx2, ytop + top_bus)
    yb2 = -0.4
    box(c, "Metal1", bx1, yb2 - bot_bus, bx2, yb2)
    if bot_upper:
        _bus(ly, c, "Metal1", bx1, yb2 - bot_bus, bx2, yb2)
    return c, W


def _bus(ly, c, bottom, x1, y1, x2, y2):
    """A bus box from layer bottom up to Metal3, joined by a via array over its area."""
    layers = ("Metal1", "Metal2", "Metal3")
    for L in layers[layers.index(bottom):]:
        box(c, L, x1, y1, x2, y2)
    place(c, fit_via(ly, bottom, "Metal3", x2 - x1, y2 - y1), (x1 + x2) / 2, (y1 + y2) / 2)


def fit_via(ly, bottom, top, w, h):
    """The largest via-stack array whose metal fits in w x h um (arrays over 3 x 3 take the
    wider V1.b1 spacing, so the pitch is read back from the drawn stack)."""
    ncol = max(1, int((w - 0.1) / 0.41))
    nrow = max(1, int((h - 0.1) / 0.41))
    while True:
        v = via(ly, bottom, top, columns=ncol, rows=nrow)
        x1, y1, x2, y2 = bbox(v)
        if x2 - x1 <= w + 1e-6 and y2 - y1 <= h + 1e-6:
            return v
        if x2 - x1 > w + 1e-6:
            ncol -= 1
        if y2 - y1 > h + 1e-6:
            nrow -= 1


def gate_stack(ly, c, x, y, w, h):
    """A Metal1-to-TopMetal1 stack for a gate feed, centred at (x, y) in a w x h um box: a
    Metal1-Metal5 via array and as many Metal5-TopMetal1 vias as fit at 1.7 um pitch (the
    kit's stack PCell draws one TopVia1 whatever its size). Returns its cut counts."""
    arr = fit_via(ly, "Metal1", "Metal5", w, h)
    place(c, arr, x, y)
    counts = cuts(arr)
    nx, ny = max(1, int((w - 1.64) / 1.7) + 1), max(1, int((h - 1.64) / 1.7) + 1)
    top = via(ly, "Metal5", "TopMetal1")
    for i in range(nx):
        for j in range(ny):
            place(c, top, x + (i - (nx - 1) / 2) * 1.7, y + (j - (ny - 1) / 2) * 1.7)
    box(c, "TopMetal1", x - (nx - 1) * 0.85 - 0.82, y - (ny - 1) * 0.85 - 0.82,
        x + (nx - 1) * 0.85 + 0.82, y + (ny - 1) * 0.85 + 0.82)
    counts["TopVia1"] = nx * ny
    return counts


def ptap(ly, c, x, y, w, h):
    """A substrate tie (ptap1) with its Activ at (x, y), w x h um."""
    place(c, device(ly, "ptap1", w="%gu" % w, l="%gu" % h), x, y)


def mim(ly, c, x, y, size):
    """A cap_cmim with its MIM at (x, y), size x size um; returns (x1, y1, x2, y2) of the MIM."""
    place(c, device(ly, "cmim", w="%gu" % size, l="%gu" % size), x, y)
    return x, y, x + size, y + size


def gate_feed(ly, c, l, x, y, gate_x, port):
    """A gate-feed rppd (w 1 um, length l um) turned to run along x, its body from x - l to x
    at y..y+1: the port end on Metal1 down to the cell's bottom edge (labelled there), the gate
    end joined on Metal1 to the gate's stack at gate_x."""
    place(c, device(ly, "rppd", w="1u", l="%gu" % l), x, y, rot=90)
    box(c, "Metal1", x + 0.13, y + 0.02, gate_x + 0.35, y + 0.98)
    box(c, "Metal1", x - l - 0.43, 0.0, x - l - 0.13, y + 0.98)
    label(c, "Metal1", x - l - 0.28, 0.1, port)
