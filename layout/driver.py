"""driver: the folded-cascode class-AB driver (cells/driver.sp) on the kit's PCells.

Floorplan (um, origin at the cell's lower left):
  bottom band   XCC (55 x 55 um; in at the left edge, g3) with XRB3 under it (vb3 at the bottom
                edge); XCEX2 (17 x 17 um); the transistor stack: the ls2 bus at the bottom edge,
                M3 (sg13_hv, gate strap under it), the shared ld2 bus with an ntap1, M4A, the
                lout bus, M4B (M4 as two 60-finger sg13_hv PMOS), the upper ld2 bus with an
                ntap1, one NWell box over M4 and both ntaps; the ld2 join on the stack's left
                (Metal2 + Metal3, port at the bottom edge); XRL, XC3 and XC4 right of the stack
                (lout and rfout at the bottom edge on TopMetal1).
  top band      XCB4 (two 58 x 58 um units, top plates vb4, port at the top edge), XCD (two
                units, top plates vdd, port at the right edge); XRD under XCD's corner.
Metal use as in the cascode: Metal1 strips, straps and ties; Metal2 + Metal3 buses; Metal4 the
vss rail; Metal5 MIM bottom plates; TopMetal1 MIM top plates and the in, g3, vb4, lout, rfout
and vdd runs.
"""

import klayout.db as db

import lyt
import gatenet


def trim_strips(ly, cell, keep_drain=None, keep_source=None):
    """Cuts a finger cell's Metal1 source/drain strips and their contacts back along the finger:
    the drain strips (odd: up to the bus over the device) keep the contacts of their top
    keep_drain um, the source strips (even: down to the bus under it) those of their bottom
    keep_source um (None: the whole strip). The diffusion stays as drawn, so the device and its
    junctions are the same; the cut Metal1 no longer runs beside the other terminal's strips.
    The device's PCell instance is flattened into the cell so that its strips can be cut."""
    for inst in list(cell.each_inst()):
        if inst.cell.name.startswith(("pmosHV", "nmosHV", "pmos", "nmos")):
            inst.flatten()
    d = ly.dbu
    m1, m1p, co = (lyt.layer(ly, "Metal1"), lyt.layer(ly, "Metal1", 2), lyt.layer(ly, "Cont"))
    strips = sorted((s for s in cell.shapes(m1).each() if s.is_box()
                     and abs(s.box.height() * d - lyt.FINGER) < 1e-6 and s.box.bottom == 0),
                    key=lambda s: s.box.left)
    for i, s in enumerate(strips):
        keep = keep_drain if i % 2 else keep_source
        if keep is None:
            continue
        x1, x2 = s.box.left, s.box.right
        lo, hi = ((lyt.FINGER - keep) / d, lyt.FINGER / d) if i % 2 else (0.0, keep / d)
        kept = []
        for c in list(cell.shapes(co).each_overlapping(db.Box(x1, 0, x2, round(lyt.FINGER / d)))):
            b = c.box
            if b.bottom >= lo - 1 and b.top <= hi + 1:
                kept.append(b)
            else:
                cell.shapes(co).erase(c)
        y1 = min(b.bottom for b in kept) - round(0.07 / d)
        y2 = max(b.top for b in kept) + round(0.07 / d)
        if i % 2 == 0:
            y1 = 0
        else:
            y2 = round(lyt.FINGER / d)
        for L in (m1, m1p):
            for t in list(cell.shapes(L).each_overlapping(db.Box(x1 + 1, 1, x2 - 1, 2))):
                if t.is_box() and t.box.left == x1 and t.box.right == x2:
                    cell.shapes(L).erase(t)
            cell.shapes(L).insert(db.Box(x1, y1, x2, y2))


def draw(ly):
    top = ly.create_cell("driver")
    via = lambda b, t, cols=1, rows=1: lyt.via(ly, b, t, columns=cols, rows=rows)  # noqa: E731

    # ---- Transistor stack (x from 92). M3 mirrored at the bottom: its odd strips (ls2) run
    # down to the ls2 bus at the bottom edge, its even strips (ld2) up into the shared ld2 bus.
    # M3: sg13_hv 60 x 10 um, l 0.45; ls2 bus 4 um of Metal2 + Metal3 (10-20 mA class-B peaks,
    # the shortest run to the ls2 pad); ld2 buses 4 um of Metal1 + Metal2 + Metal3.
    m3, w3 = lyt.finger_cell(ly, "driver_m3", "nmosHV", "600u", "0.45u", 60, top_bus=4.0,
                             bot_bus=4.0, m2w=0.6)
    # M4: sg13_hv PMOS 120 x 10 um, l 0.4, as two instances of 60 fingers (47 um wide, the width
    # of M3) mirrored about one shared lout bus: lout has one 3 um bus, not two. To keep lout
    # light its drain strips are contacted at the strap end only (Metal1 strips of 6 ohm each,
    # 0.1 ohm in parallel), its Metal2 stubs are 0.3 um (a third of an mA each at the peaks),
    # and the bus sits 1.5 um off the vb4 straps.
    g4 = 1.5
    m4, w4 = lyt.finger_cell(ly, "driver_m4", "pmosHV", "600u", "0.4u", 60, top_bus=3.0,
                             bot_bus=4.0, m2w=0.3, stub=True, top_gap=g4, strap_w=0.9)
    # lout's drawn capacitance (under 100 fF with the top's wiring, first-cut review F7) is
    # mostly M4's drain strips beside its source strips (ld2) and gate fingers (vb4) along the
    # 10 um fingers: each drain strip keeps only its top 5 um of contacts (14 of 29), where its
    # Metal2 stub leaves; the drain current runs the rest of the finger in the silicided
    # diffusion, about 0.15 ohm in all at an estimated 7 ohm/sq, against lout's 104 ohm. No
    # deeper cut: the output match sits above the band at fast_hot, and every fF taken from
    # lout moves it further up.
    trim_strips(ly, m4, keep_drain=5.0)
    x3 = 92.0
    x4 = x3 + (w3 - w4) / 2
    y3 = 14.9                       # M3 Activ 4.9..14.9 (mirrored), ls2 bus 0..4
    ya = y3 + 4.8                   # M4A Activ 19.7..29.7; shared ld2 bus 15.3..19.3
    yb = ya + 2 * (10.0 + g4) + 3.0  # M4B Activ 35.7..45.7 (mirrored); lout bus 31.2..34.2
    lyt.place(top, m3, x3, y3, mirror=True)
    lyt.place(top, m4, x4, ya)
    lyt.place(top, m4, x4, yb, mirror=True)
    mc = x3 + w3 / 2
    lo1, lo2 = ya + 10.0 + g4, ya + 13.0 + g4      # lout bus
    ld_top1, ld_top2 = yb + 0.4, yb + 4.4           # upper ld2 bus

    # ---- M4's n-well tied to its source (ld2): an ntap1 (1 um, NBL.a) in each ld2 bus next
    # to M4, one NWell box over both instances and both ties.
    nx1, nx2 = x4 - 0.5, x4 + w4 + 0.5
    lyt.place(top, lyt.device(ly, "ntap1", w="%gu" % (nx2 - nx1), l="1u"), nx1, y3 + 2.6)
    lyt.place(top, lyt.device(ly, "ntap1", w="%gu" % (nx2 - nx1), l="1u"), nx1, yb + 1.4)
    lyt.box(top, "NWell", x4 - 1.2, y3 + 2.2, x4 + w4 + 1.2, yb + 2.8)

    # ---- Substrate ties (vss) on both sides of M3, joined over M3 on Metal4, and a Metal4 rail
    # along the bottom edge to XRL, XC4 and XRD.
    pl, pr = x3 - 2.3, x3 + w3 + 1.5
    lyt.ptap(ly, top, pl, 5.3, 0.78, 9.7)               # starts over M3's g3 strap exit
    lyt.ptap(ly, top, pr, 0.3, 0.78, 14.7)
    # A third tie along the bottom edge under the g3 plate, its Metal1 0.33 um below the plate
    # and joined to the right tie's: M3's diffusion is 50 um wide, so the end ties alone leave
    # its middle 13 um more than 20 um from a tie (LU.b); this one is 14.1 um from M3's far edge.
    lyt.ptap(ly, top, x3, 0.03, pr - 0.3 - x3, 0.78)
    lyt.box(top, "Metal1", pr - 1.0, 0.17, pr + 0.64, 0.67)
    lyt.box(top, "pSD", pr - 0.5, 0.27, pr + 0.1, 0.84)  # one implant with the right tie's (pSD.b)
    for xx in (pl, pr):
        for yy in (7.0, 10.5, 13.5):
            lyt.place(top, via("Metal1", "Metal4", 2, 2), xx + 0.39, yy)
    lyt.box(top, "Metal4", pl - 0.1, 7.0, pr + 0.88, 9.0)
    lyt.box(top, "Metal4", pr - 0.1, 0.0, pr + 0.88, 14.0)

    # ---- ls2: the bus reaches the bottom edge (port on Metal3).
    lyt.label(top, "Metal3", mc, 0.1, "ls2")

    # ---- ld2 join: Metal2 + Metal3, 4 um wide, left of the stack from the bottom edge (port)
    # to both ld2 buses (the fold node carries M3's and M4's class-B peaks and L2's feed).
    jx1, jx2 = x3 - 8.0, x3 - 4.0
    for L in ("Metal2", "Metal3"):
        lyt.box(top, L, jx1, 0.0, jx2, ld_top2)
        lyt.box(top, L, jx2 - 0.5, y3 + 0.4, x4 + 0.5, y3 + 4.4)
        lyt.box(top, L, jx2 - 0.5, ld_top1, x4 + 0.5, ld_top2)
    for yy in (2.0, 6.0, 10.0, 14.0, 18.0, 22.0, 26.0, 30.0, 34.0, 38.0, 42.0, 46.0):
        lyt.place(top, lyt.fit_via(ly, "Metal2", "Metal3", 3.5, 3.0), (jx1 + jx2) / 2, yy)
    lyt.label(top, "Metal3", (jx1 + jx2) / 2, 0.1, "ld2")

    # ---- vb4: both M4 gate straps run left under the ld2 join to a Metal1 riser and a
    # Metal1-TopMetal1 stack, then TopMetal1 up onto XCB4's top plate.
    # The straps (0.9 um, kept 0.35 um off the lout bus) meet in a Metal1 plate left of M4,
    # fed by a stack with four TopVia1.
    sa1, sa2 = ya + 10.25, ya + 11.15               # M4A strap (Metal1)
    sb1, sb2 = yb - 11.15, yb - 10.25               # M4B strap
    vx = x3 - 10.5
    lyt.box(top, "Metal1", vx - 1.7, sa1, x4 - 0.3, sb2)
    lyt.box(top, "Metal1", vx, sa1, x4 + 0.5, sa2)
    lyt.box(top, "Metal1", vx, sb1, x4 + 0.5, sb2)
    vb4_cuts = lyt.gate_stack(ly, top, vx, (sa1 + sb2) / 2, 3.4, 3.4)

    # ---- g3: M3's gate strap runs left to a Metal1-TopMetal1 stack; TopMetal1 onto XCEX2's top
    # plate; XCC's bottom plate joins it through a Metal5-TopMetal1 stack; XRB3 feeds it.
    # The strap widens into a Metal1 plate under the ls2 bus (g3 to ls2 is Cex2's own pair),
    # fed by a stack with four TopVia1.
    g1y, g2y = y3 - 10.55, y3 - 10.25
    gx = x3 - 12.0
    lyt.box(top, "Metal1", gx - 1.7, 1.0, x3 + w3, g2y)
    g3_cuts = lyt.gate_stack(ly, top, gx, 2.9, 3.4, 3.4)
    ex, ey = 60.0, 4.0
    lyt.mim(ly, top, ex, ey, 17)                        # XCEX2: top plate g3, bottom plate ls2
    lyt.box(top, "TopMetal1", ex + 15.0, 1.0, gx + 1.7, ey + 3.0)
    # XCEX2's bottom plate to the ls2 bus: a Metal5 tab under the g3 stack's level and over
    # the ld2 join, down onto the bus through a Metal3-Metal5 stack.
    lyt.box(top, "Metal5", ex + 17.0, 5.5, mc + 1.5, 8.0)
    lyt.box(top, "Metal5", mc - 1.5, 1.0, mc + 1.5, 8.0)
    lyt.place(top, via("Metal3", "Metal5", 4, 4), mc, 2.0)
    # XCC: 55 x 55 um, top plate in (port at the left edge), bottom plate g3.
    cc = lyt.mim(ly, top, 0.6, 4.0, 55)
    lyt.box(top, "TopMetal1", -2.0, 26.0, 3.0, 34.0)
    lyt.label(top, "TopMetal1", -1.8, 30.0, "in")
    lyt.box(top, "Metal5", cc[2], 8.0, 58.5, 16.0)
    for yy in (9.5, 12.0, 14.5):                    # TopMetal1 1.64 um off XCC's top plate
        lyt.place(top, via("Metal5", "TopMetal1"), 58.1, yy)
    lyt.box(top, "TopMetal1", 57.28, 8.5, ex + 2.5, 15.5)
    # XRB3: rppd w 1 um, l 30 um, along x under XCC: vb3 at its left end (port at the bottom
    # edge on Metal1), g3 at its right end, joined to the g3 stack on Metal1.
    lyt.gate_feed(ly, top, 30.0, 45.0, 1.0, gx, "vb3")    # body x 15..45, y 1..2

    # ---- lout: the shared bus runs right to XRL's lout end and a Metal3-TopMetal1 stack onto
    # XC3's top plate; from that plate a 2 um TopMetal1 run to the bottom edge (port).
    lx = x4 + w4
    cx3 = lx + 14.0                                 # XC3's MIM, 36.5 um
    lyt.box(top, "Metal2", lx - 0.5, lo1, cx3 - 3.0, lo2)
    lyt.box(top, "Metal3", lx - 0.5, lo1, cx3 - 3.0, lo2)
    lyt.place(top, via("Metal3", "TopMetal1", 2, 4), cx3 - 4.2, (lo1 + lo2) / 2)
    lyt.box(top, "TopMetal1", cx3 - 5.02, lo1 - 0.2, cx3 + 2.5, lo2 + 0.2)
    c3 = lyt.mim(ly, top, cx3, 14.0, 36.5)
    lyt.box(top, "TopMetal1", cx3 + 17.25, 0.0, cx3 + 19.25, c3[1] + 2.5)
    lyt.label(top, "TopMetal1", cx3 + 18.25, 0.1, "lout")
    # XRL: rppd w 10 um, l 8.5 um, turned to run along x under the lout bus: lout at its left
    # end (Metal1 up to a Metal1-Metal3 stack on the bus), vss at its right end.
    rl = lyt.device(ly, "rppd", w="10u", l="8.5u")
    rlx, rly = lx + 11.0, 18.0                      # body x lx+2.5..lx+11, y 18..28
    lyt.place(top, rl, rlx, rly, rot=90)
    lyt.box(top, "Metal1", rlx - 8.93, rly + 0.02, rlx - 8.63, lo1 + 1.0)
    lyt.box(top, "Metal1", rlx - 9.4, lo1 + 0.2, rlx - 8.63, lo1 + 1.3)
    lyt.place(top, via("Metal1", "Metal3", 2, 2), rlx - 9.0, lo1 + 0.75)
    lyt.box(top, "Metal1", rlx + 0.13, rly + 0.02, rlx + 0.43, rly + 9.98)
    lyt.box(top, "Metal1", rlx + 0.13, rly + 0.02, rlx + 1.2, rly + 2.0)
    lyt.place(top, via("Metal1", "Metal4", 2, 2), rlx + 0.7, rly + 1.0)
    lyt.box(top, "Metal4", rlx + 0.2, 0.0, rlx + 1.2, rly + 2.0)
    lyt.box(top, "Metal4", pr - 0.1, 0.0, rlx + 1.2, 1.5)
    # XC4: 14 x 14 um, top plate rfout (joined to XC3's bottom plate, port at the bottom edge),
    # bottom plate vss (down to the Metal4 rail).
    c4x = c3[2] + 5.0
    c4 = lyt.mim(ly, top, c4x, 14.0, 14)
    lyt.box(top, "Metal5", c3[2], 18.0, c4x - 1.9, 26.0)
    for yy in (19.5, 22.0, 24.5):                   # TopMetal1 1.64 um off XC3's top plate
        lyt.place(top, via("Metal5", "TopMetal1"), c4x - 2.3, yy)
    lyt.box(top, "TopMetal1", c4x - 3.12, 18.5, c4x + 2.5, 25.5)
    lyt.box(top, "TopMetal1", c4x + 6.0, 0.0, c4x + 8.0, c4[1] + 2.5)
    lyt.label(top, "TopMetal1", c4x + 7.0, 0.1, "rfout")
    lyt.box(top, "Metal5", c4x + 10.0, 2.0, c4x + 13.0, c4[1])
    lyt.place(top, via("Metal4", "Metal5", 4, 4), c4x + 11.5, 3.0)
    lyt.box(top, "Metal4", rlx + 0.2, 0.0, c4x + 13.0, 4.0)
    lyt.box(top, "Metal4", pr - 0.1, 0.0, c4x + 13.0, 1.5)
    # vss port: the right tie strip's Metal1 at the bottom edge, where the rail starts.
    lyt.box(top, "Metal1", pr + 0.14, 0.0, pr + 0.64, 1.0)
    lyt.label(top, "Metal1", pr + 0.39, 0.1, "vss")

    # ---- Top band: XCB4 (top plates vb4) and XCD (top plates vdd), 58 x 58 um units in a row.
    yt = ld_top2 + 12.0
    units = [lyt.mim(ly, top, 0.6 + 62.0 * i, yt, 58) for i in range(4)]
    b4a, b4b, cda, cdb = units
    for p, q in ((b4a, b4b), (cda, cdb)):
        lyt.box(top, "TopMetal1", p[2] - 2.5, yt + 10.0, q[0] + 2.5, yt + 48.0)   # top plates
        lyt.box(top, "Metal5", p[2], yt + 10.0, q[0], yt + 48.0)                  # bottom
    # vdd: XCB4's bottom plates to XCD's top plates through a Metal5 tab and TopVia1 cuts.
    # The Metal5 tab ends 0.7 um off XCD_a's bottom plate (M5.f: 0.6 um beside a plate over
    # 10 um wide along a run over 10 um). Bare TopVia1 cuts, 0.14 um inside the tab's end and
    # 0.46 um inside the TopMetal1 run: the kit's via_stack pad would reach past the run's
    # edge, which keeps 1.64 um off XCB4's top plate (TM1.b).
    lyt.box(top, "Metal5", b4b[2], yt + 20.0, b4b[2] + 2.7, yt + 38.0)
    for yy in range(22, 38, 3):
        lyt.box(top, "TopVia1", b4b[2] + 2.14, yt + yy - 0.21, b4b[2] + 2.56, yt + yy + 0.21)
    lyt.box(top, "TopMetal1", b4b[2] + 1.68, yt + 20.5, cda[0] + 2.5, yt + 38.5)
    lyt.box(top, "TopMetal1", cdb[2] - 2.5, yt + 25.0, cdb[2] + 2.0, yt + 33.0)
    lyt.label(top, "TopMetal1", cdb[2] + 1.8, yt + 29.0, "vdd")
    # vb4: the riser's TopMetal1 up onto XCB4_b's top plate; port at the top edge.
    lyt.box(top, "TopMetal1", vx - 1.5, (sa1 + sb2) / 2 - 0.82, vx + 1.5, yt + 2.5)
    lyt.box(top, "TopMetal1", b4a[0] + 26.0, b4a[3] - 2.5, b4a[0] + 32.0, b4a[3] + 2.0)
    lyt.label(top, "TopMetal1", b4a[0] + 29.0, b4a[3] + 1.8, "vb4")
    # XRD: rppd w 16.4 um, l 0.5 um, in the corner under XCD_b: dd from XCD's bottom plate
    # on Metal5 above, vss on Metal4 from the rail.
    rd = lyt.device(ly, "rppd", w="16.4u", l="0.5u")
    rdx, rdy = cdb[0] + 20.0, yt - 6.0
    lyt.place(top, rd, rdx, rdy)
    lyt.box(top, "Metal1", rdx + 0.02, rdy + 0.63, rdx + 16.38, rdy + 2.2)
    lyt.place(top, via("Metal1", "Metal5", 30, 2), rdx + 8.2, rdy + 1.7)
    lyt.box(top, "Metal5", rdx + 0.02, rdy + 1.2, rdx + 16.38, yt)
    lyt.box(top, "Metal1", rdx + 0.02, rdy - 0.43, rdx + 16.38, rdy - 2.0)
    lyt.place(top, via("Metal1", "Metal4", 30, 2), rdx + 8.2, rdy - 1.6)
    lyt.box(top, "Metal4", rdx + 0.02, rdy - 2.2, rdx + 16.38, rdy - 1.0)
    lyt.box(top, "Metal4", rdx + 14.0, 0.0, rdx + 16.38, rdy - 1.0)
    lyt.box(top, "Metal4", c4x + 10.0, 0.0, rdx + 16.38, 1.5)
    # ptap1 next to XRD (its bulk is the substrate) on the same vss rail.
    lyt.ptap(ly, top, rdx + 17.5, 1.0, 0.78, rdy - 2.0)
    for yy in range(3, int(rdy) - 2, 6):
        lyt.place(top, via("Metal1", "Metal4", 2, 2), rdx + 17.89, yy)
    lyt.box(top, "Metal4", rdx + 16.0, 0.0, rdx + 18.9, rdy - 1.0)

    # ---- Gate networks as drawn (layout/gatenet.py)
    row = lyt.ROWS["driver_m3"]
    xs = [x3 + x for x in row["xs"]]
    gatenet.strapped_device("driver", "M3", "sg13_hv_nmos", "g3", ("ld2", "ls2"), xs,
                            row["contacts"], lyt.FINGER, 0.45, g3_cuts, g2y - 1.0,
                            shared=[(xs[0] - gx, g2y - 1.0)])
    row = lyt.ROWS["driver_m4"]
    xs = [x4 + x for x in row["xs"]]
    gatenet.strapped_device("driver", "M4", "sg13_hv_pmos", "vb4", ("ld2", "lout"), xs,
                            row["contacts"], lyt.FINGER, 0.4, vb4_cuts, row["strap_w"],
                            shared=[(x4 - 0.3 - vx, sb2 - sa1)],
                            per_row=[(xs[0] - x4 + 0.3, row["strap_w"])], rows=("a", "b"))
    return top
