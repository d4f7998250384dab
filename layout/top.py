"""arbtx915: the core, the four leaves placed and wired (cells/arbtx915.sp).

Each leaf is drawn by its own module in this layout object; its size and its ports (text on a
metal's datatype 25, and that metal's piece at the nearest edge of the leaf's box) are read
from the drawn cell, so a leaf that changes size or moves a port along its edge moves the
wiring with it. A port that moves to another edge stops the drawing (the wiring's topology
assumes the edges below).

Floor plan (um, core origin at the lower left, signal flow left to right):
  left margin   vss: the mixer's Metal5 edge to a TopMetal2 column down to the vss rail.
  mixer_iq      turned 90 degrees clockwise, so that rf, the baseband pins, bbcm and vlob face
                the cascode; its LO pins face the top and bottom edges of the core.
  channel G1    rf (Metal4 stub, TopMetal1 column down to the cascode's rf tab); the baseband
                pins' Metal4 columns to the top (I) and bottom (Q) edges; the bias block's
                feeds: bbcm and vlob (Metal3) to the mixer, vb1 and vb3 (Metal2) down to the
                bottom channel, vb4 (TopMetal2) over the bias block to the driver's top, and
                the bias block's vss and vdd (TopMetal2 columns) down to their rails.
  cascode       bottom on the bottom channel; the bias block sits on top of it, left of ld1.
  channel G2    the cascode's vdd (TopMetal2 column down to the vdd rail); ld1 (TopMetal1) from
                the cascode's top, down to the driver's input.
  driver        bottom on the bottom channel; right margin: its vdd (TopMetal2) to the vdd rail.
  bottom channel  TopMetal2 rails: vss (y 2..10) and vdd (y 15..23); Metal2 lines: vb3, vb1.
                The pad nets (ls1, ls2, ld2, lout, rfout, the Q baseband and LO pins) cross it
                straight down to the core's bottom edge on their own metals.
Top-level ports are labelled on their metal at the core's edge. TopMetal2 is used by no leaf,
so it carries the supplies and vb4 over the leaves; every other wire stays outside the leaves.
"""

import importlib

import klayout.db as db

import lyt
from lyt import box, label, place

# ---- bottom channel (y, um) ----
VSS_RAIL = (2.0, 10.0)     # TopMetal2 8 um: supply returns of all leaves (about 1 mA/um is
VDD_RAIL = (15.5, 23.0)    # far below TopMetal2's limit); 5.5 um apart (TM2.bR: 5 um)
VB3_Y = 25.0               # Metal2 0.5 um bias lines (DC, microamps)
VB1_Y = 26.6
YB = 29.0                  # bottom of the cascode and the driver
YM = 2.0                   # bottom of the mixer (its LO pins reach the edge in 2 um)
XM = 12.0                  # left of the mixer: the vss column at x 2..10
G1 = 58.0                  # mixer to cascode: the columns listed in the module's notes
G2 = 23.0                  # cascode to driver: vdd column, then ld1
MARGIN_R = 12.0            # driver to the right edge: the vdd column
GAP_BIAS = 4.0             # cascode top to bias bottom
TOP_MARGIN = 2.0
SUP_W = 8.0                # supply columns, TopMetal2


# ---------------------------------------------------------------------------------------------
# Leaves: placement and ports
# ---------------------------------------------------------------------------------------------
class Leaf:
    """A leaf drawn by its module and placed with rotation rot (degrees, counter-clockwise)
    so that its box's lower left is at (x, y); ports in core um."""

    def __init__(self, ly, name, rot=0):
        self.name = name
        self.cell = importlib.import_module(name).draw(ly)
        self.rot = rot
        r = db.DTrans(rot // 90, False, 0, 0)
        b = self.cell.dbbox().transformed(r)
        self.w, self.h = b.width(), b.height()
        self._rb = b
        self.raw = _ports(self.cell)

    def place(self, top, x, y):
        self.x, self.y = x, y
        ox, oy = x - self._rb.left, y - self._rb.bottom
        place(top, self.cell, ox, oy, rot=self.rot)
        t = db.DTrans(self.rot // 90, False, ox, oy)
        ti = db.ICplxTrans(db.CplxTrans(top.layout().dbu).inverted() * db.DCplxTrans(t)
                           * db.CplxTrans(top.layout().dbu))
        self.box = (x, y, x + self.w, y + self.h)
        self.ports = {}
        for net, (metal, pt, piece, others) in self.raw.items():
            p = t * pt
            d = {"L": p.x - x, "R": x + self.w - p.x, "B": p.y - y, "T": y + self.h - p.y}
            side = min(d, key=d.get)
            edge = {"L": x, "R": x + self.w, "B": y, "T": y + self.h}[side]
            q = piece.transformed(ti)
            self.ports[net] = dict(net=net, metal=metal, side=side, edge=edge,
                                   at=p.y if side in "LR" else p.x,
                                   piece=q, others=others.transformed(ti),
                                   box=tuple(v * top.layout().dbu for v in
                                             (q.bbox().left, q.bbox().bottom,
                                              q.bbox().right, q.bbox().top)))
        return self

    def port(self, net, side):
        p = self.ports[net]
        if p["side"] != side:
            raise SystemExit("top: %s's port %s is on side %s, the wiring expects %s"
                             % (self.name, net, p["side"], side))
        return p

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.w

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return self.y + self.h


BAND = 2.0      # the depth of a leaf's edge band in which its port metal is looked for


def _ports(cell):
    """{net: (metal, text point, piece, others)} of a leaf in its own database units: each port
    text on a metal's datatype 25, the polygon of that metal under it within BAND um of the box
    edge nearest it, and the leaf's other shapes of that metal in the band."""
    ly = cell.layout()
    dbu = ly.dbu
    bb = cell.bbox()
    e = lyt.um(BAND)
    bands = [db.Box(bb.left, bb.bottom, bb.left + e, bb.top),
             db.Box(bb.right - e, bb.bottom, bb.right, bb.top),
             db.Box(bb.left, bb.bottom, bb.right, bb.bottom + e),
             db.Box(bb.left, bb.top - e, bb.right, bb.top)]
    out = {}
    for metal in lyt.METALS:
        tl = lyt.layer(ly, metal, lyt.TEXT)
        metal_r = None
        for s in cell.shapes(tl).each():
            if not s.is_text():
                continue
            t = s.text
            pt = db.Point(t.x, t.y)
            if metal_r is None:
                metal_r = db.Region(cell.begin_shapes_rec(lyt.layer(ly, metal))).merged()
            inside = [b for b in bands if b.contains(pt)]
            if not inside:
                raise SystemExit("top: %s's port %s is not at its edge" % (cell.name, t.string))
            band = min(inside, key=lambda b: min(pt.x - bb.left, bb.right - pt.x)
                       if b.height() > b.width() else min(pt.y - bb.bottom, bb.top - pt.y))
            near = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
            inband = (metal_r & db.Region(band)).merged()
            piece = inband.interacting(near)
            if piece.is_empty():
                raise SystemExit("top: %s's port %s has no %s under it" % (cell.name, t.string,
                                                                           metal))
            out[t.string] = (metal, db.DPoint(t.x * dbu, t.y * dbu), piece, inband - piece)
    return out


# ---------------------------------------------------------------------------------------------
# Wiring helpers (core um)
# ---------------------------------------------------------------------------------------------
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# a stub's clearance to the leaf's other shapes of its metal (M1.b/Mn.b with margin, TM1.b)
CLEAR = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3,
         "TopMetal1": 1.7, "TopMetal2": 2.0}


def stub(top, p, to, lo=None, hi=None, metal=None):
    """A straight wire from port p's metal out to the coordinate `to` (x for a side port, y for
    a top or bottom one), across lo..hi along the edge (default: the span of the port's metal
    where it lies nearest the edge). Inside the leaf it goes only as deep as the whole span
    first meets the port's metal, and it must clear the leaf's other shapes of that metal.
    Returns the wire's centre line."""
    ly = top.layout()
    m = metal or p["metal"]
    s = p["side"]
    piece = p["piece"]
    horiz = s in "LR"              # the wire runs along x
    sign = {"L": 1, "R": -1, "B": 1, "T": -1}[s]     # inward direction
    edge = lyt.um(p["edge"])
    band = lyt.um(BAND)

    def strip(a, b, d0, d1):
        """A box a..b along the edge, d0..d1 deep from it (database units)."""
        u0, u1 = sorted((edge + sign * d0, edge + sign * d1))
        return db.Box(u0, a, u1, b) if horiz else db.Box(a, u0, b, u1)

    if lo is None:
        # the span of the piece's outermost stretch that holds the label's along-edge place
        for d in range(0, band, 5):
            seg = (piece & db.Region(strip(-10 ** 9, 10 ** 9, d, d + 5))).merged()
            if not seg.is_empty():
                break
        at = lyt.um(p["at"])
        segs = sorted(seg.each(), key=lambda q: 0 if (q.bbox().bottom <= at <= q.bbox().top
                      if horiz else q.bbox().left <= at <= q.bbox().right) else 1)
        bb_ = segs[0].bbox()
        a, b = (bb_.bottom, bb_.top) if horiz else (bb_.left, bb_.right)
    else:
        a, b = lyt.um(lo), lyt.um(hi)
    # depth: the first where the whole span lies in the piece
    for d in range(0, band, 5):
        full = db.Region(strip(a, b, d, d + 5))
        if (full - piece).is_empty():
            break
    else:
        raise SystemExit("top: the stub to %s does not meet its metal across its width" % p["net"])
    d += 5
    inner = db.Region(strip(a, b, 0, d))
    clash = p["others"].interacting(inner.sized(lyt.um(CLEAR[m])))
    if not clash.is_empty() and m == p["metal"]:
        raise SystemExit("top: the stub to %s comes near other %s of the leaf" % (p["net"], m))
    u_in = (edge + sign * d) * ly.dbu
    if horiz:
        box(top, m, u_in, a * ly.dbu, to, b * ly.dbu)
    else:
        box(top, m, a * ly.dbu, u_in, b * ly.dbu, to)
    return (a + b) / 2 * ly.dbu


def tower(top, x1, y1, x2, y2, bottom, upper):
    """Via stacks from bottom to upper on a grid over the rectangle (at least one, at its
    centre), with every metal from bottom to upper drawn over the whole rectangle. The grid's
    pitch clears every cut spacing: 2.4 um with TopVia2 (1.96 um), else 1.2 um (TopVia1 0.84)."""
    ly = top.layout()
    pitch = 2.4 if upper == "TopMetal2" else 1.2
    v = lyt.via(ly, bottom, upper)
    nx = max(1, int((x2 - x1 - 2.0) // pitch) + 1)
    ny = max(1, int((y2 - y1 - 2.0) // pitch) + 1)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            place(top, v, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch)
    for m in STACK[STACK.index(bottom):STACK.index(upper) + 1]:
        box(top, m, x1, y1, x2, y2)


def small_via(top, x, y, bottom, upper):
    """A one-cut via stack between adjacent low metals with 0.5 x 0.5 um pads (M2.d etc.)."""
    place(top, lyt.via(top.layout(), bottom, upper), x, y)
    for m in (bottom, upper):
        box(top, m, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# ---------------------------------------------------------------------------------------------
def draw(ly):
    top = ly.create_cell("arbtx915")
    # mixer turned clockwise: its top edge (rf, baseband, bbcm, vlob) faces the cascode
    mix = Leaf(ly, "mixer_iq", rot=270)
    cas = Leaf(ly, "cascode")
    drv = Leaf(ly, "driver")
    bia = Leaf(ly, "bias")

    # ---- placement ----
    mix.place(top, XM, YM)
    XR = mix.right
    # the bias block stands on the cascode with its box 4 um left of ld1's TopMetal1 (TM1.b is
    # 1.64 um), and leaves G1 its width at its own height
    ld1_rel = cas.raw["ld1"][2].bbox().left * ly.dbu - cas.cell.dbbox().left
    xc = max(XR + G1, XR + G1 + bia.w + 4.0 - ld1_rel)
    cas.place(top, xc, YB)
    bia.place(top, xc + ld1_rel - 4.0 - bia.w, cas.top + GAP_BIAS)
    assert bia.left >= XR + G1 - 1e-6
    drv.place(top, cas.right + G2, YB)
    W = drv.right + MARGIN_R
    H = max(mix.top, bia.top) + TOP_MARGIN

    def edge_label(metal, x, y, net):
        label(top, metal, x, y, net)

    # ---- mixer: LO pins straight to the top and bottom edges (TopMetal1, their own width) ----
    for net in ("loip", "loin", "loqp", "loqn"):
        p = mix.ports[net]
        assert p["side"] in "TB", (net, p["side"])
        to = H if p["side"] == "T" else 0.0
        xcen = stub(top, p, to)
        edge_label(p["metal"], xcen, to - 0.5 if to else 0.5, net)

    # ---- mixer vss: its Metal5 edge to the left margin, a tower up to TopMetal2, a column
    # down to the vss rail ----
    p = mix.port("vss", "L")
    y1, y2 = p["box"][1], p["box"][3]
    stub(top, p, 2.0)
    yc = (y1 + y2) / 2
    th = min(40.0, y2 - y1)                         # 40 um of the 119 um edge carry the vias
    tower(top, 2.0, yc - th / 2, XM - 2.0, yc + th / 2, "Metal5", "TopMetal2")
    box(top, "TopMetal2", 2.0, VSS_RAIL[0], 2.0 + SUP_W, yc + th / 2)

    # ---- rf: mixer's Metal4 pin -> tower to TopMetal1 -> column down -> cascode's rf tab ----
    prf = mix.port("rf", "R")
    y_rf = (prf["box"][1] + prf["box"][3]) / 2
    stub(top, prf, XR + 12.0)
    box(top, "Metal4", XR + 8.0, y_rf - 2.0, XR + 12.0, y_rf + 2.0)
    tower(top, XR + 8.0, y_rf - 2.0, XR + 12.0, y_rf + 2.0, "Metal4", "TopMetal1")
    pcr = cas.port("rf", "L")
    yc1, yc2 = pcr["box"][1], pcr["box"][3]
    ycr = (yc1 + yc2) / 2
    # 4 um of TopMetal1 (1 mA peak; half the tab's 8 um keeps the column's capacitance low)
    RF_W = 4.0
    box(top, "TopMetal1", XR + 8.0, min(y_rf, ycr) - RF_W / 2, XR + 8.0 + RF_W,
        max(y_rf, ycr) + RF_W / 2)
    box(top, "TopMetal1", XR + 8.0, y_rf - 2.0, XR + 12.0, y_rf + 2.0)
    stub(top, pcr, XR + 8.0, lo=ycr - RF_W / 2, hi=ycr + RF_W / 2)

    # ---- baseband pins: Metal4 columns, I up to the top edge, Q down to the bottom edge.
    # The pin farthest from rf turns nearest the mixer, so no column crosses another stub. ----
    bb = [mix.port(n, "R") for n in ("bbip", "bbin", "bbqp", "bbqn")]
    for up in (True, False):
        grp = [p for p in bb if ((p["box"][1] + p["box"][3]) / 2 > y_rf) == up]
        grp.sort(key=lambda p: -abs((p["box"][1] + p["box"][3]) / 2 - y_rf))
        for i, p in enumerate(grp):
            xcol = XR + 2.5 + 3.0 * i                # 1.5 um columns at 3 um pitch
            w = p["box"][3] - p["box"][1]
            stub(top, p, xcol + w / 2)
            yp = (p["box"][1] + p["box"][3]) / 2
            to = H if up else 0.0
            box(top, "Metal4", xcol - w / 2, yp, xcol + w / 2, to)
            edge_label("Metal4", xcol, to - 0.5 if up else 0.5, p["net"])
    assert 2.5 + 3.0 * (len(bb) // 2 - 1) + 0.75 <= 8.0 - 0.5, "baseband columns reach rf"

    # ---- bias block's left edge: stubs into G1 ----
    X_VSS = XR + 17.0          # bias vss column (TopMetal2), left of the vdd rail's start
    X_VDD = XR + 31.0          # bias vdd column, where the vdd rail begins
    X_BBCM = XR + 44.0         # bbcm's jog down to the mixer's bbcm pin
    X_VB3 = XR + 47.0          # vb3 and vb1 Metal2 columns down to the bottom channel
    X_VB1 = XR + 49.0
    X_VB4 = XR + 53.0          # vb4's tower up to TopMetal2
    assert X_VB4 + 2.0 <= bia.left

    # bias vss: Metal1 edge -> tower -> TopMetal2 column down to the vss rail
    p = bia.port("vss", "L")
    yv = (p["box"][1] + p["box"][3]) / 2
    stub(top, p, X_VSS)
    tower(top, X_VSS, yv - 1.2, X_VSS + SUP_W, yv + 1.2, "Metal1", "TopMetal2")
    box(top, "TopMetal2", X_VSS, VSS_RAIL[0], X_VSS + SUP_W, yv + 1.2)
    # bias vdd: likewise to the vdd rail
    p = bia.port("vdd", "L")
    yd = (p["box"][1] + p["box"][3]) / 2
    stub(top, p, X_VDD)
    tower(top, X_VDD, yd - 1.2, X_VDD + SUP_W, yd + 1.2, "Metal1", "TopMetal2")
    box(top, "TopMetal2", X_VDD, VDD_RAIL[0], X_VDD + SUP_W, yd + 1.2)

    # bbcm: Metal3 from the bias track left to X_BBCM, down to the mixer pin's height, left into
    # the mixer's bbcm pin (0.6 um: a DC sense line)
    pb = bia.port("bbcm", "L")
    pm = mix.port("bbcm", "R")
    yb_ = (pb["box"][1] + pb["box"][3]) / 2
    ym_ = (pm["box"][1] + pm["box"][3]) / 2
    stub(top, pb, X_BBCM - 0.3)
    box(top, "Metal3", X_BBCM - 0.3, min(yb_, ym_) - 0.2, X_BBCM + 0.3, max(yb_, ym_) + 0.2)
    stub(top, pm, X_BBCM + 0.3, lo=ym_ - 0.3, hi=ym_ + 0.3)
    # vlob: Metal3 straight left from the bias track; the mixer's vlob runs along its whole
    # facing edge in Metal2, reached by a Metal2 stub at the same height
    pv = bia.port("vlob", "L")
    pmv = mix.port("vlob", "R")
    yl = (pv["box"][1] + pv["box"][3]) / 2
    assert pmv["box"][1] + 1.0 < yl < pmv["box"][3] - 1.0, "vlob's height misses the mixer's"
    stub(top, pv, XR + 1.5)
    small_via(top, XR + 1.5, yl, "Metal2", "Metal3")
    stub(top, pmv, XR + 1.75, lo=yl - 0.25, hi=yl + 0.25)
    # vb1, vb3: Metal3 stubs to Metal2 columns down to their bottom-channel lines
    for net, xcol, yline in (("vb3", X_VB3, VB3_Y), ("vb1", X_VB1, VB1_Y)):
        p = bia.port(net, "L")
        yp = (p["box"][1] + p["box"][3]) / 2
        stub(top, p, xcol)
        small_via(top, xcol, yp, "Metal2", "Metal3")
        box(top, "Metal2", xcol - 0.25, yline - 0.25, xcol + 0.25, yp)
    # vb1 line to the cascode's vb1 pin (Metal1 at its bottom edge)
    p = cas.port("vb1", "B")
    xv = (p["box"][0] + p["box"][2]) / 2
    box(top, "Metal2", X_VB1 - 0.25, VB1_Y - 0.25, xv + 0.25, VB1_Y + 0.25)
    small_via(top, xv, VB1_Y, "Metal1", "Metal2")
    stub(top, p, VB1_Y)
    # vb3 line to the driver's vb3 pin
    p = drv.port("vb3", "B")
    xv = (p["box"][0] + p["box"][2]) / 2
    box(top, "Metal2", X_VB3 - 0.25, VB3_Y - 0.25, xv + 0.25, VB3_Y + 0.25)
    small_via(top, xv, VB3_Y, "Metal1", "Metal2")
    stub(top, p, VB3_Y)
    box(top, "Metal1", xv - 0.25, VB3_Y - 0.25, xv + 0.25, VB3_Y + 0.25)

    # vb4: Metal3 stub -> tower to TopMetal2 -> over the bias block -> down to the driver's top
    p = bia.port("vb4", "L")
    y4 = (p["box"][1] + p["box"][3]) / 2
    stub(top, p, X_VB4)
    tower(top, X_VB4 - 1.0, y4 - 1.0, X_VB4 + 1.0, y4 + 1.0, "Metal3", "TopMetal2")
    p4 = drv.port("vb4", "T")
    x4 = (p4["box"][0] + p4["box"][2]) / 2
    w4 = min(3.0, p4["box"][2] - p4["box"][0])       # 3 um of TopMetal2 (DC)
    stub(top, p4, drv.top + 4.0)
    tower(top, x4 - 1.5, drv.top + 1.5, x4 + 1.5, drv.top + 4.5, "TopMetal1", "TopMetal2")
    box(top, "TopMetal2", X_VB4 - 1.0, y4 - w4 / 2, x4 + w4 / 2, y4 + w4 / 2)
    box(top, "TopMetal2", x4 - w4 / 2, drv.top + 1.5, x4 + w4 / 2, y4 + w4 / 2)

    # ---- cascode ----
    # ls1: Metal3 straight down to the edge, the bus's own width
    p = cas.port("ls1", "B")
    xl = stub(top, p, 0.0)
    edge_label("Metal3", xl, 0.5, "ls1")
    # vss: its Metal1 edge down to the vss rail, towers along it
    p = cas.port("vss", "B")
    x1, x2 = p["box"][0], p["box"][2]
    stub(top, p, VSS_RAIL[0])
    tower(top, x1, VSS_RAIL[0], x2, VSS_RAIL[1], "Metal1", "TopMetal2")
    # vdd: TopMetal1 tab -> tower -> TopMetal2 column in G2 down to the vdd rail
    p = cas.port("vdd", "R")
    yv1, yv2 = p["box"][1], p["box"][3]
    xg = cas.right + 1.0
    stub(top, p, xg + SUP_W)
    tower(top, xg, yv1, xg + SUP_W, yv2, "TopMetal1", "TopMetal2")
    box(top, "TopMetal2", xg, VDD_RAIL[0], xg + SUP_W, yv2)
    # ld1: TopMetal1 up to the top edge; a branch right above the cascode (2 um clear of its
    # top for TM1.b), down G2 to the driver's input tab. 5 um: a few mA of RF current.
    p = cas.port("ld1", "T")
    xl = stub(top, p, H)
    edge_label("TopMetal1", xl, H - 0.5, "ld1")
    pin_ = drv.port("in", "L")
    yi1, yi2 = pin_["box"][1], pin_["box"][3]
    xd = cas.right + 13.0
    LD_W = 5.0
    yh = cas.top + 2.0
    box(top, "TopMetal1", p["box"][0], yh, xd + LD_W, yh + LD_W)
    box(top, "TopMetal1", xd, yi1, xd + LD_W, yh + LD_W)
    stub(top, pin_, xd)
    assert xg + SUP_W + 3.0 < xd and xd + LD_W + 3.0 < drv.left

    # ---- driver ----
    for net, metal in (("ls2", "Metal3"), ("ld2", "Metal3"), ("lout", "TopMetal1"),
                       ("rfout", "TopMetal1")):
        p = drv.port(net, "B")
        assert p["metal"] == metal, (net, p["metal"])
        # at most 25 um wide (Slt.c: no slits needed under 30 um); 25 um of Metal3 carries
        # the driver's 10-20 mA class-B peaks
        x1, x2 = p["box"][0], p["box"][2]
        xc_ = p["at"] if x2 - x1 > 25.0 else (x1 + x2) / 2
        xc_ = min(max(xc_, x1 + 12.5), x2 - 12.5) if x2 - x1 > 25.0 else xc_
        xl = stub(top, p, 0.0, *((xc_ - 12.5, xc_ + 12.5) if x2 - x1 > 25.0 else (None, None)))
        edge_label(metal, xl, 0.5, net)
    # vss: Metal1 down to the vss rail, widened to 2 um under the leaf
    # (at the label: the port's Metal1 also holds the tie strip along the driver's bottom edge)
    p = drv.port("vss", "B")
    xv = p["at"]
    stub(top, p, YB - 1.0)
    box(top, "Metal1", xv - 1.0, VSS_RAIL[0], xv + 1.0, YB - 1.0)
    tower(top, xv - 1.0, VSS_RAIL[0], xv + 1.0, VSS_RAIL[1], "Metal1", "TopMetal2")
    # vdd: TopMetal1 tab -> tower -> TopMetal2 column at the right edge down to the vdd rail
    p = drv.port("vdd", "R")
    yv1, yv2 = p["box"][1], p["box"][3]
    xg = W - SUP_W
    stub(top, p, W)
    tower(top, xg, yv1, W, yv2, "TopMetal1", "TopMetal2")
    box(top, "TopMetal2", xg, VDD_RAIL[0], W, yv2)
    edge_label("TopMetal2", W - 0.5, (yv1 + yv2) / 2, "vdd")

    # ---- rails ----
    box(top, "TopMetal2", 0.0, VSS_RAIL[0], xv + 1.0, VSS_RAIL[1])
    edge_label("TopMetal2", 0.5, sum(VSS_RAIL) / 2, "vss")
    box(top, "TopMetal2", X_VDD, VDD_RAIL[0], W, VDD_RAIL[1])

    b = top.dbbox()
    assert b.left >= -1e-6 and b.bottom >= -1e-6 and b.right <= W + 1e-6 and b.top <= H + 1e-6, b
    return top
