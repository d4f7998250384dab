"""cascode: the class-AB cascode stage (cells/cascode.sp) on the kit's PCells.

Floorplan (um, origin at the cell's lower left, rf's tab reaching x < 0):
  left column   XCIN, two 58 x 58 um MIM units stacked (top plates rf, bottom plates g1);
                rf's port on TopMetal1 at the left edge.
  middle        the transistor stack: ls1 bus at the bottom edge, M1 (sg13_lv, gate strap
                under it), the shared d1 bus, M2 (sg13_hv, gate strap over it, at vdd), the ld1
                bus; ptap1 ties on both sides, between M1 and the stack's side ties, and over
                the ld1 bus. XCEX1 (26 x 26 um) and XRB1 to its left, XC1 (18 x 18 um) above,
                ld1's port on TopMetal1 at the top edge.
  right column  XCD, two 58 x 58 um MIM units stacked (top plates vdd, bottom plates dd),
                XRD (rppd) under them; vdd's port on TopMetal1 at the right edge.
Metal use: Metal1 device strips, gate straps and ties; Metal2 + Metal3 in parallel for the
source/drain buses; Metal4 the vss rail that joins the ties; Metal5 MIM bottom plates and their
tabs; TopMetal1 MIM top plates and the rf, g1, vdd and ld1 runs.
"""

import gatenet
import lyt


def draw(ly):
    top = ly.create_cell("cascode")
    via = lambda b, t, cols=1, rows=1: lyt.via(ly, b, t, columns=cols, rows=rows)  # noqa: E731

    # ---- Transistor stack. M1 mirrored (gate strap under it, ls1 bus at the bottom edge),
    # M2 upright; both buses under their devices' even strips are the shared d1 bus.
    # M1: sg13_lv 48 x 5 um, l 0.13 (short fingers for a low gate resistance: the sg13_lv card
    # has none of its own, so the poly is all there is); ls1 bus 4 um of Metal2 + Metal3 (class-AB peaks of a few
    # mA, and the shortest run to the ls1 pad).
    m1, w1 = lyt.finger_cell(ly, "cascode_m1", "nmos", "240u", "0.13u", 48, top_bus=4.1,
                             bot_bus=3.0, m2w=0.4, bot_upper=False)
    # M2: sg13_hv 50 x 10 um, l 0.45; ld1 bus 4 um of Metal2 + Metal3, d1 bus 3 um of
    # Metal1 + Metal2 + Metal3 along the device (M2's outer strips reach M1 along it).
    m2, w2 = lyt.finger_cell(ly, "cascode_m2", "nmosHV", "500u", "0.45u", 50, top_bus=4.0,
                             bot_bus=3.0, m2w=0.6)
    x2 = 100.0
    x1 = x2 + (w2 - w1) / 2
    h1 = lyt.ROWS["cascode_m1"]["h"]
    y1 = 5.0 + h1                   # M1 Activ 5..10 (mirrored), ls1 bus 0..4.1
    y2 = y1 + 3.8                   # M2 Activ 13.8..23.8, d1 bus 10.4..13.4 shared
    lyt.place(top, m1, x1, y1, mirror=True)
    lyt.place(top, m2, x2, y2)
    m1c = x1 + w1 / 2
    ld1_y1, ld1_y2 = y2 + 10.9, y2 + 14.9          # ld1 bus

    # ---- Substrate ties (vss): long ptap1 strips left and right of the stack, a strip over the
    # ld1 bus, and strips 1.5 um from each side of M1, joined to the side strips on Metal1.
    xl, xr = x2 - 3.0, x2 + w2 + 1.7               # left and right strips, 0.78 um wide
    lyt.ptap(ly, top, xl, 5.5, 0.78, ld1_y2 + 0.8 - 5.5)      # abuts the top strip
    lyt.ptap(ly, top, xr, 0.3, 0.78, y2 + 9.2 - 0.3)   # stops under M2's gate exit to vdd
    lyt.ptap(ly, top, xl, ld1_y2 + 0.8, w2 + 3.0, 0.78)
    lyt.box(top, "Metal1", xl + 0.14, ld1_y2, xl + 0.64, ld1_y2 + 1.4)
    lyt.ptap(ly, top, x1 - 2.28, 5.5, 0.78, h1 - 1.0)
    lyt.ptap(ly, top, x1 + w1 + 1.5, 5.5, 0.78, h1 - 1.0)
    lyt.box(top, "Metal1", xl + 0.14, 6.5, x1 - 1.64, 7.5)
    lyt.box(top, "Metal1", x1 + w1 + 1.64, 6.5, xr + 0.64, 7.5)
    # Metal4 vss rail over the side strips and across the top, tied down every 4 um.
    yt1, yt2 = ld1_y2 + 2.5, ld1_y2 + 4.5           # top rail
    lyt.box(top, "Metal4", xl - 0.1, 5.5, xl + 0.88, yt2)
    lyt.box(top, "Metal4", xr - 0.1, 0.3, xr + 0.88, yt2)
    lyt.box(top, "Metal4", xl - 0.1, yt1, xr + 0.88, yt2)
    for yy in range(7, int(ld1_y2), 4):
        lyt.place(top, via("Metal1", "Metal4", 2, 2), xl + 0.39, yy)
    for yy in range(2, int(y2 + 8), 4):
        lyt.place(top, via("Metal1", "Metal4", 2, 2), xr + 0.39, yy)
    # vss port: the right strip's Metal1 down to the bottom edge.
    lyt.box(top, "Metal1", xr + 0.14, 0.0, xr + 0.64, 1.0)
    lyt.label(top, "Metal1", xr + 0.39, 0.1, "vss")

    # ---- ls1: the bus reaches the bottom edge (port on Metal3, the shortest run to the pad).
    lyt.label(top, "Metal3", m1c, 0.1, "ls1")

    # ---- XCEX1 (26 x 26 um, top plate g1, bottom plate ls1) left of the stack; its bottom
    # plate reaches ls1's bus by a Metal5 tab over M1 (2.5 um wide, a few mA at most).
    cx, cy = 66.0, 5.0
    lyt.mim(ly, top, cx, cy, 26)
    lyt.box(top, "Metal5", cx + 26, 5.5, m1c + 1.25, 8.0)
    lyt.box(top, "Metal5", m1c - 1.25, 1.0, m1c + 1.25, 8.0)
    lyt.place(top, via("Metal3", "Metal5", 4, 4), m1c, 2.0)

    # ---- g1: M1's gate strap (Metal1, y 4.45-4.75) runs left to a Metal1-TopMetal1 stack at
    # (95, 2.5); TopMetal1 joins it to XCEX1's top plate; XRB1 feeds it on Metal1 from the left.
    # The strap widens into a Metal1 plate under the ls1 bus (g1 to ls1 is Cex1's own pair, so
    # the plate's few fF there cost nothing), fed by a stack with four TopVia1.
    gy1, gy2 = y1 - h1 - 0.55, y1 - h1 - 0.25
    gxs = 95.0
    lyt.box(top, "Metal1", gxs - 1.7, 1.0, x1 + w1, gy2)
    g1_cuts = lyt.gate_stack(ly, top, gxs, 2.9, 3.4, 3.4)
    lyt.box(top, "TopMetal1", cx + 24, 1.0, gxs + 1.7, cy + 2.0)
    # XRB1: rppd w 1 um, l 11.2 um, turned to run along x under XCEX1: vb1 at its left end
    # (port on Metal1 at the bottom edge), g1 at its right end.
    lyt.gate_feed(ly, top, 11.2, 80.0, 1.0, gxs, "vb1")  # body x 68.8..80, y 1..2

    # ---- XCIN: two 58 x 58 um units (top plates rf, bottom plates g1), left column.
    a = lyt.mim(ly, top, 0.6, 5.0, 58)
    b = lyt.mim(ly, top, 0.6, 66.0, 58)
    lyt.box(top, "TopMetal1", 10.0, a[3] - 1.0, 50.0, b[1] + 1.0)     # rf bridge
    lyt.box(top, "Metal5", 10.0, a[3], 50.0, b[1])                   # g1 bridge
    # rf port: a TopMetal1 tab at the left edge (8 um, the chain's signal input).
    lyt.box(top, "TopMetal1", -2.0, 30.0, 1.0, 38.0)
    lyt.label(top, "TopMetal1", -1.8, 34.0, "rf")
    # g1 from XCIN's bottom plates to XCEX1's top plate: a Metal5 tab out of XCIN_a, a
    # Metal5-TopMetal1 stack between the two MIMs, TopMetal1 onto XCEX1.
    lyt.box(top, "Metal5", a[2], 18.0, 62.8, 26.0)
    for yy in (19.5, 22.0, 24.5):
        lyt.place(top, via("Metal5", "TopMetal1"), 62.4, yy)
    lyt.box(top, "TopMetal1", 61.58, 18.5, cx + 1.0, 25.5)

    # ---- M2's gate (vdd): its strap runs right past the right tie strip to a Metal1-TopMetal1
    # stack, TopMetal1 onto XCD's top plate.
    # The strap is 2 um wide (under the ld1 bus, about 3 fF on ld1), fed by a stack with
    # four TopVia1.
    sy1, sy2 = y2 + 10.25, y2 + 12.25
    vsx = xr + 3.2
    lyt.box(top, "Metal1", x2, sy1, vsx + 1.7, sy2)
    m2_cuts = lyt.gate_stack(ly, top, vsx, (sy1 + sy2) / 2, 3.4, 3.4)

    # ---- XCD: two 58 x 58 um units (top plates vdd, bottom plates dd), right column.
    dx = vsx + 4.0
    c = lyt.mim(ly, top, dx, 5.0, 58)
    d = lyt.mim(ly, top, dx, 66.0, 58)
    lyt.box(top, "TopMetal1", dx + 10.0, c[3] - 1.0, dx + 50.0, d[1] + 1.0)  # vdd bridge
    lyt.box(top, "Metal5", dx + 10.0, c[3], dx + 50.0, d[1])                # dd bridge
    lyt.box(top, "TopMetal1", vsx - 1.7, (sy1 + sy2) / 2 - 1.7, dx + 1.0,
            (sy1 + sy2) / 2 + 1.7)
    # vdd port: a TopMetal1 tab at the right edge (8 um wide: the stage's supply).
    lyt.box(top, "TopMetal1", c[2] - 1.0, 30.0, c[2] + 2.0, 38.0)
    lyt.label(top, "TopMetal1", c[2] + 1.8, 34.0, "vdd")
    # XRD: rppd w 16.4 um, l 0.5 um under XCD_a; its upper end (dd) climbs to XCD's bottom
    # plate, its lower end (vss) joins the right tie strip on Metal1.
    rd = lyt.device(ly, "rppd", w="16.4u", l="0.5u")
    rdx, rdy = dx + 2.0, 1.0
    lyt.place(top, rd, rdx, rdy)
    lyt.box(top, "Metal1", xr + 0.14, rdy - 0.43, rdx + 16.38, rdy - 0.13)
    lyt.box(top, "Metal1", rdx + 0.02, rdy + 0.63, rdx + 16.38, rdy + 2.2)
    lyt.place(top, via("Metal1", "Metal5", 30, 2), rdx + 8.2, rdy + 1.7)
    lyt.box(top, "Metal5", rdx + 0.02, rdy + 1.2, rdx + 16.38, c[1])

    # ---- XC1 (18 x 18 um, top plate ld1, bottom plate vss) over the stack: ld1's bus climbs to
    # its top plate by a Metal3-TopMetal1 stack, and on to ld1's port at the top edge on
    # TopMetal1 (3 um wide over nothing: little capacitance, the stage's drain current).
    ex, ey = m1c - 9.0, yt2 + 3.0
    e = lyt.mim(ly, top, ex, ey, 18)
    for xx in (m1c - 2.0, m1c + 2.0):
        lyt.place(top, via("Metal3", "TopMetal1", 4, 4), xx, (ld1_y1 + ld1_y2) / 2)
    lyt.box(top, "TopMetal1", m1c - 3.0, ld1_y1, m1c + 3.0, ey + 1.0)
    lyt.box(top, "TopMetal1", m1c - 1.5, e[3] - 1.0, m1c + 1.5, b[3] + 0.6)
    lyt.label(top, "TopMetal1", m1c, b[3] + 0.5, "ld1")
    # C1's bottom plate to the vss rail: a Metal5 tab down onto the Metal4 rail.
    lyt.box(top, "Metal5", ex - 0.6, yt1, ex + 4.0, ey)
    lyt.place(top, via("Metal4", "Metal5", 6, 4), ex + 1.7, (yt1 + yt2) / 2)

    # ---- Gate networks as drawn (layout/gatenet.py)
    row = lyt.ROWS["cascode_m1"]
    xs = [x1 + x for x in row["xs"]]
    gatenet.strapped_device("cascode", "M1", "sg13_lv_nmos", "g1", ("d1", "ls1"), xs,
                            row["contacts"], h1, 0.13, g1_cuts, gy2 - 1.0,
                            shared=[(xs[0] - gxs, gy2 - 1.0)])
    row = lyt.ROWS["cascode_m2"]
    xs = [x2 + x for x in row["xs"]][::-1]
    gatenet.strapped_device("cascode", "M2", "sg13_hv_nmos", "vdd", ("d1", "ld1"), xs,
                            row["contacts"], lyt.FINGER, 0.45, m2_cuts, sy2 - sy1,
                            shared=[(vsx - xs[0], sy2 - sy1)])
    return top
