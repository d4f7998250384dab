"""Drawing primitives on the IHP SG13G2 kit with klayout.db and the kit's PCells.

Every cell script in layout/ draws with these: the kit's PCells for devices and via stacks,
boxes for straight wires, and port labels on the metal's text datatype (25). Coordinates are
in um; the database unit is 1 nm. Each device cell is checked: the PCell library returns None
for an unknown name and silently ignores a misspelt parameter, so both raise here.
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
