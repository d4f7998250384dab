"""bias: the beta-multiplier reference, its start-up, the replicas and the vlob buffer.

Floor plan, bottom to top (x to the right, um):
  bottom caps CBL, CRL (merged vss bottom plates), CC with RZ beside it
  RB (rppd w 2, l 80) lying along the vss rail
  vss rail (Metal1 on a ptap1 strip)
  NMOS row: MN2 x4, MN1, MN2 x4 common-centroid, the ng mirrors, MNS, the MA1/MA2 pair (one
            ABBA device), MR3, MR2, then the sg13_lv MR1 (one 4-finger device) and MRL out of
            the thick oxide
  channel: one horizontal Metal3 track a net, fed by Metal2 drops from both rows
  PMOS row: the mirror (MP1, MP2, MPB1, MPB3 as one 103-finger device of 8 um fingers with its
            drains assigned), MPRL, MR4, MPU in one vdd n-well; MA3, MA4, MO in an sg13_lv
            n-well; MSW in its own n-well on xo
  vdd rail (Metal1 on an ntap1 strip in each vdd well)
  top caps CPG (vdd bottom plate), CB1, CB3 (merged vss bottom plates)
Each row keeps its source rail on the far side of the channel: rail strips run to the rail in
Metal1, every other strip and each gate strap drops in Metal2 to its net's track. The caps
reach the tracks in Metal4. Ports are labelled on Metal3 tracks and on the rails at x = 0.
"""

import lyt
from lyt import box, label, place, via, device

VSS_Y = 0.0          # vss rail, Metal1 y 0..1, on its ptap1
N_TOP = 13.0         # NMOS Activ tops (top aligned: the gate straps face the channel)
TRACK0 = 14.7        # lowest channel track
PITCH = 1.0          # Metal3 tracks 0.4 wide at 1.0 pitch (M3.b 0.21 with margin)
P_BOT = 32.6         # PMOS Activ bottoms (bottom aligned: gate straps face the channel)
VDD_Y = 44.0         # vdd rail, Metal1 y 44..45, on its ntap1 strips
CAP_T = 51.0         # bottom edge of the top caps
CAP_B = -8.0         # top edge of the bottom caps
RAIL_W = 1.0         # rail width: 0.25 mA in all, 1 um of Metal1 carries 1 mA
PORTS = ("bbcm", "vb1", "vb3", "vb4", "vlob")


def stack(top, x, y, bottom, upper, cols=1, rows=1):
    """The kit's via stack with 0.44 um square pads on the metals it passes (M1.d 0.09 and
    M2.d-M4.d 0.144 um2: a one-cut stack's own pads are 0.06 um2)."""
    place(top, via(top.layout(), bottom, upper, cols, rows), x, y)
    names = ["GatPoly"] + list(lyt.METALS)
    for m in names[names.index(bottom) + 1:names.index(upper) + 1]:
        if m in ("Metal1", "Metal2", "Metal3", "Metal4"):
            box(top, m, x - 0.22, y - 0.22, x + 0.22, y + 0.22)


class Row:
    """Devices of one row. side 'P': channel below, rail above; 'N': channel above, rail below."""

    def __init__(self, top, side, rail_net, rail_y, dx=0.0):
        self.top, self.side, self.rail_net, self.rail_y = top, side, rail_net, rail_y
        self.dx = dx             # the row's shift, chosen so that the drops can be ordered
        self.drops = []          # (net, x, y) Metal2 drops to the channel

    def mos(self, pcell, x, strips, rail=None, **p):
        """A PCell device with its Activ's lower-left corner at x and its strips' nets."""
        ly = self.top.layout()
        x += self.dx
        c = device(ly, pcell, **p)
        w = float(p["w"].rstrip("u")) / p.get("ng", 1)
        y0 = P_BOT if self.side == "P" else N_TOP - w
        place(self.top, c, x, y0)
        m1 = sorted({b for b in lyt.shapes_of(c, "Metal1") if abs(b[3] - b[1] - w) < 1e-6})
        gates = sorted({b for b in lyt.shapes_of(c, "GatPoly") if b[3] - b[1] > w})
        assert len(m1) == len(strips) == len(gates) + 1, (pcell, p, m1, gates)
        rail_net, rail_y = rail or (self.rail_net, self.rail_y)
        for (x1, _, x2, _), net in zip(m1, strips):
            xc = x + (x1 + x2) / 2
            if net == rail_net:
                # rail strips run in Metal1 straight to the rail beside the row
                if self.side == "P":
                    box(self.top, "Metal1", xc - 0.08, y0 + w, xc + 0.08, rail_y)
                else:
                    box(self.top, "Metal1", xc - 0.08, rail_y + RAIL_W, xc + 0.08, y0)
            else:
                rows = 3 if w >= 1.5 else 1
                dy = 0.6 if w >= 1.5 else w / 2
                yv = y0 + dy if self.side == "P" else y0 + w - dy
                place(self.top, via(ly, "Metal1", "Metal2", 1, rows), xc, yv)
                if w < 0.6:
                    # a 0.3 um strip and its via hold under M1.d's 0.09 um2
                    box(self.top, "Metal1", xc - 0.16, y0, xc + 0.16, y0 + w)
                self.drops.append((net, xc, yv))
        return dict(x=x, y0=y0, w=w, gates=[(x + g[0], x + g[2]) for g in gates])

    def strap(self, devs, net, fingers=None, far=False):
        """Joins gate fingers by a GatPoly bar on the channel side (far: the rail side) and
        takes them to the channel from a poly contact 0.8 um past the last finger (0.21 um of
        Metal2 from the last strip's drop)."""
        gs = [g for d in devs for g in d["gates"]]
        if fingers is not None:
            gs = [gs[i] for i in fingers]
        d = devs[0]
        x1, x2 = gs[0][0], gs[-1][1]
        xc = x2 + 0.8
        if self.side == "P":
            y1, y2 = d["y0"] - 0.62, d["y0"] - 0.16
        elif not far:
            y1, y2 = N_TOP + 0.16, N_TOP + 0.62
        else:
            # below the Activ, clear of the fingers that stay off this bar (Gat.b 0.18)
            y1, y2 = d["y0"] - 0.78, d["y0"] - 0.38
            for g in gs:
                box(self.top, "GatPoly", g[0], y1, g[1], d["y0"] - 0.1)
        box(self.top, "GatPoly", x1, y1, xc + 0.2, y2)
        yc = (y1 + y2) / 2
        stack(self.top, xc, yc, "GatPoly", "Metal2")
        self.drops.append((net, xc, yc))
        return xc


def cap(top, x, y, side_up, s, top_net, bot_net, tx, bx, drops):
    """A cmim of s x s um at (x, y), its TopMetal1 plate and Metal5 bottom plate each taken by a
    tab toward the channel (side_up: the channel is above) to a Metal4 drop at tx / bx."""
    ly = top.layout()
    place(top, device(ly, "cmim", w="%gu" % s, l="%gu" % s), x, y)
    sgn = 1 if side_up else -1
    edge = y + s if side_up else y
    # top plate: a 2 um TopMetal1 tab (TM1.a 1.64) to a via stack 2.6 um out, whose Metal5
    # island clears the bottom plate's 0.6 um rim by 1.7 um. The tab starts 1 um inside the
    # plate: one that only meets the MIM's edge leaves the plate open in extraction and fails
    # MIM.e and TM1.b.
    yt = edge + sgn * 2.6
    box(top, "TopMetal1", tx - 1.0, edge - sgn * 1.0, tx + 1.0, yt + sgn * 0.82)
    place(top, via(ly, "Metal4", "TopMetal1", 2, 2), tx, yt)
    drops.append((top_net, tx, yt))
    if bot_net is None:
        return
    yb = edge + sgn * 2.2
    box(top, "Metal5", bx - 0.5, edge, bx + 0.5, yb + sgn * 0.5)
    place(top, via(ly, "Metal4", "Metal5", 2, 2), bx, yb)
    drops.append((bot_net, bx, yb))


class Crossing(Exception):
    """Metal2 drops of two nets that no track order keeps apart."""


def order_tracks(pdrops, ndrops):
    """Track order from the top: a P drop of net A spans from its track up, an N drop of net B
    from its track down; where they share an x (Metal2 within 0.6 um), A's track is above B's."""
    nets = sorted({d[0] for d in pdrops + ndrops})
    above = {n: set() for n in nets}
    for a, xa, _ in pdrops:
        for b, xb, _ in ndrops:
            if a != b and abs(xa - xb) < 0.6:
                above[b].add(a)
    # P-heavy nets first among those free, so that drops stay short
    share = {n: sum(d[0] == n for d in pdrops) - sum(d[0] == n for d in ndrops) for n in nets}
    out = []
    while len(out) < len(nets):
        free = [n for n in nets if n not in out and above[n] <= set(out)]
        if not free:
            raise Crossing({n: above[n] - set(out) for n in nets if n not in out})
        out.append(max(free, key=lambda n: (share[n], n)))
    return out


def draw(ly):
    """The NMOS row is shifted by the first step of 0.05 um whose Metal2 drops, against the
    PMOS row's, admit one track order."""
    for i in range(40):
        top = ly.create_cell("bias")
        try:
            return _draw(ly, top, 0.05 * i)
        except Crossing:
            ly.delete_cell(top.cell_index())
    raise SystemExit("bias: no shift of the NMOS row lets the drops be ordered")


def _draw(ly, top, dx):
    P = Row(top, "P", "vdd", VDD_Y)
    N = Row(top, "N", "vss", VSS_Y, dx)

    # ---------------- PMOS row ----------------
    # The mirror: MP1 (A, ng), MP2 (B, pg), MPB1 (M, vb1, 58 fingers), MPB3 (T, vb3, 33) as one
    # pmosHV of 103 fingers of 8 um, l 0.5 um. Each drain strip serves two fingers, except the
    # last one (T), which serves the odd finger of MPB3 at the right end. A B B M A A B in the
    # middle; MPB1 and MPB3 spread over both flanks, the right flank's T strips one strip nearer
    # the middle than the left's mirror image, against that odd finger. Centroids, counted in
    # fingers from the left (the device's centre at 51): MP1 and MP2 50.5, MPB1 51.05, MPB3
    # 51.09.
    order = "MTMMTMTMMTMMTMMTMTMMTM" + "ABBMAAB" + "TMMTMTMMTMMTMMTMTMMTMM" + "T"
    net = {"A": "ng", "B": "pg", "M": "vb1", "T": "vb3"}
    strips = [d for k in order for d in ("vdd", net[k])]
    mir = P.mos("pmosHV", 3.0, strips, w="824u", l="0.5u", ng=103)
    # MPRL: three 8.4 um fingers (half of MP2, widened 5 %), beside the mirror on the same gate
    mprl = P.mos("pmosHV", 94.78, ["vdd", "vrep", "vdd", "vrep"], w="25.2u", l="0.5u", ng=3)
    P.strap([mir, mprl], "pg")
    mr4 = P.mos("pmosHV", 99.88, ["vdd", "vb4", "vdd", "vb4", "vdd"], w="25u", l="0.4u", ng=4)
    P.strap([mr4], "vb4")
    # MPU: the 20 um long, 0.3 um wide pull-up lies along the row
    mpu = P.mos("pmosHV", 105.48, ["vdd", "sn"], w="0.3u", l="20u")
    P.strap([mpu], "vss")
    hv_p = (2.0, 127.88)
    # sg13_lv PMOS, in their own vdd n-well, 2.6 um clear of the thick oxide
    ma3 = P.mos("pmos", 130.48, ["vdd", "a"], w="4u", l="0.5u")
    ma4 = P.mos("pmos", 133.28, ["vdd", "y"], w="4u", l="0.5u")
    P.strap([ma3, ma4], "a")
    mo = P.mos("pmos", 136.08, ["vdd", "xo"] * 3 + ["vdd"], w="48u", l="0.5u", ng=6)
    P.strap([mo], "y")
    lv_p = (129.48, 143.68)
    # MSW: its own n-well on xo (NW.b1 1.8 um from the vdd wells), sources on a local xo rail
    msw = P.mos("pmosHV", 147.88, ["xo", "vlob"] * 2 + ["xo"], rail=("xo", VDD_Y), w="40u",
                l="0.4u", ng=4)
    xmsw = P.strap([msw], "vss")
    sw_p = (146.28, 153.68)
    ly_ = top.layout()
    for (x1, x2), tgo in ((hv_p, True), (lv_p, False), (sw_p, True)):
        box(top, "NWell", x1, P_BOT - 1.0, x2, VDD_Y + RAIL_W + 0.5)
        if tgo:
            box(top, "ThickGateOx", x1, P_BOT - 1.0, x2, VDD_Y - 0.6)
        # ntap1 strip under the rail, 1 um wide (NBL.a), rotated along x
        t = device(ly_, "ntap1", w="1u", l="%gu" % (x2 - x1 - 1.0))
        place(top, t, x2 - 0.5, VDD_Y, rot=90)
    box(top, "Metal1", 0.0, VDD_Y, lv_p[1], VDD_Y + RAIL_W)              # vdd rail
    box(top, "Metal1", sw_p[0] + 0.3, VDD_Y, sw_p[1], VDD_Y + RAIL_W)     # xo rail
    # xo: the local rail to the channel, 0.9 um past MSW's gate contact
    place(top, via(ly_, "Metal1", "Metal2", 1, 3), xmsw + 0.9, VDD_Y + 0.5)
    P.drops.append(("xo", xmsw + 0.9, VDD_Y + 0.5))
    # vdd to the channel (MR2's gate) at the left edge
    place(top, via(ly_, "Metal1", "Metal2", 1, 3), 0.5, VDD_Y + 0.5)
    P.drops.append(("vdd", 0.5, VDD_Y + 0.5))

    # ---------------- NMOS row ----------------
    # MN1 (A) and MN2 (B) in units of two 8 um fingers, l 2 um: B B B B A B B B B, one
    # centroid.
    units = []
    for i, u in enumerate("BBBBABBBB"):
        s = ["sr", "pg", "sr"] if u == "B" else ["vss", "ng", "vss"]
        units.append(N.mos("nmosHV", 3.0 + 5.76 * i, s, w="16u", l="2u", ng=2))
    # the ng mirrors beside the core, on its gate strap
    mnb4 = N.mos("nmosHV", 54.84, ["vss", "vb4"] * 2 + ["vss"], w="40u", l="2u", ng=4)
    ms = N.mos("nmosHV", 65.34, ["vss", "vlob"] * 3 + ["vss"], w="48u", l="2u", ng=6)
    mncm = N.mos("nmosHV", 80.64, ["vss", "bbcm"], w="8u", l="2u")
    mat = N.mos("nmosHV", 84.04, ["vss", "ta"], w="8u", l="2u")
    mpd = N.mos("nmosHV", 87.44, ["vss", "sn"], w="8u", l="2u")
    N.strap(units + [mnb4, ms, mncm, mat, mpd], "ng")
    mns = N.mos("nmosHV", 92.0, ["vss", "pg"], w="1u", l="0.45u")
    N.strap([mns], "sn")
    # MA1/MA2: one device of four 10 um fingers, ABBA: strips a ta y ta a. The outer fingers
    # (MA1, vlob) join under the Activ, the inner ones (MA2, vrep) above it, whose contact sits
    # over the second finger (0.45 um of Metal2 from the strips' drops either side).
    ma = N.mos("nmosHV", 95.0, ["a", "ta", "y", "ta", "a"], w="40u", l="1u", ng=4)
    N.strap([ma], "vlob", fingers=[0, 3], far=True)
    g1, g2 = ma["gates"][1], ma["gates"][2]
    box(top, "GatPoly", g1[0], N_TOP + 0.16, g2[1], N_TOP + 0.62)
    xc = (g1[0] + g1[1]) / 2
    stack(top, xc, N_TOP + 0.39, "GatPoly", "Metal2")
    N.drops.append(("vrep", xc, N_TOP + 0.39))
    # MR3, MR2 and MR1 keep their vb1 and vb3 drops under MPU's body: a PMOS drop of a net
    # whose track lies below theirs (vb4, pg) over one of them would leave no track order.
    mr3 = N.mos("nmosHV", 104.6, ["vss", "vb3", "vss", "vb3"], w="30u", l="0.45u", ng=3)
    N.strap([mr3], "vb3")
    mr2 = N.mos("nmosHV", 109.1, ["xr1", "vb1", "xr1", "vb1", "xr1"], w="40u", l="0.45u",
                ng=4)
    N.strap([mr2], "vdd")
    hv_n = (2.2 + dx, 114.7 + dx)
    box(top, "ThickGateOx", hv_n[0], N_TOP - 10.0 - 1.0, hv_n[1], N_TOP + 0.9)
    # sg13_lv NMOS, 2.1 um clear of the thick oxide; MR1's four fingers are one device
    mr1 = N.mos("nmos", 116.8, ["vss", "xr1", "vss", "xr1", "vss"], w="20u", l="0.13u", ng=4)
    N.strap([mr1], "vb1")
    mrl = N.mos("nmos", 121.0, ["bbcm", "vrep"], w="1.5u", l="0.13u")
    N.strap([mrl], "vrep")
    xr_n = 124.4
    t = device(ly_, "ptap1", w="1u", l="%gu" % (xr_n - 0.6))
    place(top, t, xr_n, VSS_Y, rot=90)
    box(top, "Metal1", 0.0, VSS_Y, xr_n, VSS_Y + RAIL_W)                  # vss rail
    place(top, via(ly_, "Metal1", "Metal2", 1, 3), 1.5, VSS_Y + 0.5)
    N.drops.append(("vss", 1.5, VSS_Y + 0.5))

    # ---------------- resistors and caps ----------------
    T, B = [], []          # Metal4 drops from above (top caps) and below
    # RB: w 2 um, l 80 um (40 squares, 10.4 kohm), straight along the vss rail, 1 um under it;
    # its right end is vss, its left end sr.
    rb = device(ly_, "rppd", w="2u", l="80u")
    place(top, rb, 84.5, -3.0, rot=90)
    box(top, "Metal1", 84.63, -1.5, 84.93, VSS_Y + 0.2)
    stack(top, 4.22, -2.0, "Metal1", "Metal4")
    B.append(("sr", 4.22, -2.0))
    # Top caps: CPG 36 x 36 (pg over vdd), CB1 and CB3 36 x 36 (vb1, vb3 over vss). Caps on one
    # bottom net stand 2 um apart (top plates 1.92 um, TM1.b 1.64) with Metal5 filled between;
    # on two nets 3 um (bottom plates 1.8 um apart, M5.f 0.6).
    cap(top, 3.0, CAP_T, False, 36, "pg", None, 21.0, None, T)
    box(top, "Metal5", 5.0, VDD_Y + 0.2, 7.0, CAP_T - 0.3)   # CPG's bottom plate to vdd
    stack(top, 6.0, VDD_Y + 0.5, "Metal1", "Metal5", 2, 2)
    cap(top, 42.0, CAP_T, False, 36, "vb1", "vss", 60.0, 50.0, T)
    cap(top, 80.0, CAP_T, False, 36, "vb3", None, 98.0, None, T)
    box(top, "Metal5", 77.5, CAP_T, 80.5, CAP_T + 36)
    # Bottom caps: CBL 36 x 36 (vlob) and CRL 10 x 10 (vrep) over vss, merged; CC 30 x 30 (y
    # over cz), RZ (w 1, l 20 um) beside it from cz to vlob.
    cap(top, 3.0, CAP_B - 36, True, 36, "vlob", "vss", 20.0, 30.0, B)
    cap(top, 41.0, CAP_B - 10, True, 10, "vrep", None, 46.0, None, B)
    box(top, "Metal5", 38.5, CAP_B - 10, 41.5, CAP_B)
    cap(top, 54.0, CAP_B - 30, True, 30, "y", None, 69.0, None, B)
    rz = device(ly_, "rppd", w="1u", l="20u")
    place(top, rz, 86.0, -30.0)
    stack(top, 86.5, -30.28, "Metal1", "Metal5", 2, 1)
    box(top, "Metal5", 84.0, -30.6, 86.8, -29.96)                        # cz to CC's plate
    stack(top, 86.5, -9.72, "Metal1", "Metal4", 2, 1)
    B.append(("vlob", 86.5, -9.72))

    # ---------------- channel ----------------
    nets = order_tracks(P.drops, N.drops)
    ty = {n: TRACK0 + PITCH * (len(nets) - 1 - i) for i, n in enumerate(nets)}
    assert ty[nets[0]] + 0.2 < P_BOT - 0.8, "channel too tall for the rows"
    xs = {}
    for net, x, y in P.drops + N.drops:
        box(top, "Metal2", x - 0.1, min(y, ty[net]), x + 0.1, max(y, ty[net]))
        xs.setdefault(net, []).append(x)
    # A PMOS and an NMOS drop of one net that meet their track under 0.6 um apart share one
    # via, with a Metal2 bar between them: two vias there break V2.b and their pads M2.b.
    shared = set()
    for net, x, _ in N.drops:
        for i, (n, xp, _) in enumerate(P.drops):
            if n == net and abs(xp - x) < 0.6:
                y = ty[net]
                box(top, "Metal2", min(x, xp) - 0.1, y - 0.2, max(x, xp) + 0.1, y + 0.2)
                shared.add(i)
    for i, (net, x, _) in enumerate(P.drops + N.drops):
        if i not in shared:
            place(top, via(ly_, "Metal2", "Metal3"), x, ty[net])
    for net, x, y in T + B:
        assert net in ty, net
        box(top, "Metal4", x - 0.15, min(y, ty[net]), x + 0.15, max(y, ty[net]))
        place(top, via(ly_, "Metal3", "Metal4"), x, ty[net])
        xs[net].append(x)
    for net, x in xs.items():
        x1 = 0.0 if net in PORTS else min(x) - 0.3
        box(top, "Metal3", x1, ty[net] - 0.2, max(x) + 0.3, ty[net] + 0.2)
        if net in PORTS:
            label(top, "Metal3", 0.1, ty[net], net)
    label(top, "Metal1", 0.1, VDD_Y + 0.5, "vdd")
    label(top, "Metal1", 0.1, VSS_Y + 0.5, "vss")
    return top
