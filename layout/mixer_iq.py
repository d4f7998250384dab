"""mixer_iq: the I and Q passive quads, their LO coupling and gate feeds, the cold-side MIM.

Floor plan (x to the right, y up, um; the switch row's centre is the cell's x = 0):
  - centre: one row of 16 units of 24 um / 3 fingers, the eight switches as half-switch units,
    each switch's two halves mirrored about x = 0 (common centroid), a one-finger dummy at each
    end and a ptap1 ring round the row. Six Metal2 tracks over the row join drains and
    sources (cold, bbin, bbqn, bbip, bbqp, rf from the bottom up); rf leaves upward and cold
    downward at x = 0.
  - LO lines: four Metal3 tracks above the row and four below in the mirrored order; rf-side
    switches take their gates from above, cold-side switches from below. Every LO net has one
    track above and one below, joined at a row end by a Metal4 link, so each net has the same
    length of track, link and feed, is crossed by the same count of gate stubs, and crosses
    each other LO net, rf, cold, vss and its side's two baseband lines the same number of
    times; vss shields beside every track give each the same neighbours.
  - left: gin (upper) and gip (lower) coupling MIMs with their gate-feed rppds on the outer
    edge, the bbip/bbin exits and the bbcm sense pair; right: gqn and gqp, bbqp/bbqn exits.
  - below the row: the cold node's 20 pF as four 58 x 58 um MIM units.
  - vlob runs along the top edge and down both outer edges to the four gate-feed rppds.
"""

import gatenet
import lyt

# ---- the switch row ---------------------------------------------------------------------
W_UNIT = "24u"     # half of a 48 um switch
NG_UNIT = 3        # three 8 um fingers: S D S D strips, 1.83 um wide
UNIT_W = 1.83
PITCH = 2.6        # unit pitch: 0.77 um between units leaves room for the gate stubs
ACT_H = 8.0        # finger width (active height)
YC = ACT_H / 2     # the row's centre line; the LO tracks are mirrored about it

# Switches (drain, gate net, source) as in the schematic; rf-side switches are gated from
# above, cold-side ones from below.
SWITCH = {
    "S1": ("rf", "gip", "bbip"), "S2": ("rf", "gin", "bbin"),
    "S3": ("cold", "gin", "bbip"), "S4": ("cold", "gip", "bbin"),
    "S5": ("rf", "gqp", "bbqp"), "S6": ("rf", "gqn", "bbqn"),
    "S7": ("cold", "gqn", "bbqp"), "S8": ("cold", "gqp", "bbqn"),
}
# Left half, outer end to centre; the right half is its mirror, so each switch's two halves
# sit at equal distances either side of x = 0. I and Q, rf and cold sides alternate so that a
# gradient along the row reaches every switch alike.
LEFT_ORDER = ["S1", "S5", "S3", "S7", "S2", "S6", "S4", "S8"]
ORDER = ["dummy"] + LEFT_ORDER + LEFT_ORDER[::-1] + ["dummy"]

# Metal2 drain/source tracks over the active: 1.0 um wide (about 1 mA/um; the rf line carries
# about 1 mA peak), 0.4 um apart.
SD_TRACK = {"cold": 0, "bbin": 1, "bbqn": 2, "bbip": 3, "bbqp": 4, "rf": 5}
SD_W = 1.0
SD_PITCH = 1.4

# LO tracks (Metal3, 1 um wide: about 0.3 mA of gate current). Above the row from the nearest
# out; below, the mirrored order, so that near and far positions pair up. A 0.4 um vss shield
# in Metal3 lies 0.4 um from each side of every track, so that every LO track has the same
# neighbours (a track's own sides would otherwise couple the inner pair gin-gqp twice and the
# outer ones once).
LO_TOP = ["gip", "gin", "gqp", "gqn"]
LO_BOT = ["gqn", "gqp", "gin", "gip"]
LO_W = 1.0
SHIELD_W = 0.4
LO_GAP = 0.4
LO_PITCH = LO_W + SHIELD_W + 2 * LO_GAP
LO_D = 7.9         # centre line to the nearest track

# Dummy: one 8 um finger at the inter-unit gap from the end unit, so that the end units see a
# neighbour as the inner ones do; one finger is enough for that (each finger is a device in the
# extracted netlist that every bench simulates).
DUMMY_W = 0.81
GAP = PITCH - UNIT_W
X_ROW = (len(ORDER) / 2 - 1) * PITCH + GAP / 2 + DUMMY_W   # half-length of the row's active

# Row ends: ring side bar, two LO links a side (inner, outer), the baseband exits.
X_RING = X_ROW + 0.5           # ring side bar inner edge
LINK_IN, LINK_OUT = 26.0, 28.0
LINKS = {"gin": -LINK_IN, "gip": -LINK_OUT, "gqn": LINK_IN, "gqp": LINK_OUT}
X_TRK = LINK_OUT + 0.5         # every LO track spans -X_TRK..X_TRK: equal lengths
X_SHLD = 29.6                  # vss shield between the outer links and the baseband exits
BB_COL = {"bbip": -31.5, "bbin": -34.0, "bbqp": 31.5, "bbqn": 34.0}
BB_W = 1.5

# ---- passives -----------------------------------------------------------------------------
LO_CAP = 52.0      # 4 pF coupling MIM, as in the schematic
X_LOCAP = 69.0     # inner edge of the coupling MIMs, 9 um clear of the cold block
COLD_CAP = 58.0    # four units of the 20 pF (116 x 116 um) cold MIM
COLD_GAP = 2.0
COLD_TOP = -20.0   # top edge of the cold MIM block, 9 um under the lowest LO feed (gip)
Y_TOP = 62.0       # the cell's top edge, where the port lines end
Y_VLOB = 60.0      # vlob line along the top


def trk_y(net, side):
    """Centre y of an LO net's track above (side 'top') or below ('bot') the row."""
    k = (LO_TOP if side == "top" else LO_BOT).index(net)
    d = LO_D + k * LO_PITCH
    return YC + d if side == "top" else YC - d


def sd_y(net):
    return SD_TRACK[net] * SD_PITCH + SD_W / 2


def draw(ly):
    top = ly.create_cell("mixer_iq")
    B = lambda layer, x1, y1, x2, y2: lyt.box(top, layer, x1, y1, x2, y2)  # noqa: E731
    V = {}

    def via(bottom, topl, cols, rows, x, y):
        key = (bottom, topl, cols, rows)
        if key not in V:
            V[key] = lyt.via(ly, bottom, topl, cols, rows)
        lyt.place(top, V[key], x, y)

    unit = lyt.device(ly, "nmos", w=W_UNIT, l="0.13u", ng=NG_UNIT)
    dummy = lyt.device(ly, "nmos", w="8u", l="0.13u", ng=1)
    # Strip centres (x) of the unit: sources at 0 and 2, drains at 1 and 3.
    strips = [0.15, 0.66, 1.17, 1.68]
    poly_x = (0.34, 1.49)

    # ---- the row of units -----------------------------------------------------------------
    halves = {}                         # switch -> stub length of each half unit
    for i, name in enumerate(ORDER):
        cx = (i - (len(ORDER) - 1) / 2) * PITCH        # unit centre
        x0 = cx - UNIT_W / 2
        if name == "dummy":
            # Dummy: gate strapped above, strips and gate joined in Metal1 to the ring (vss).
            x0 = -X_ROW if i == 0 else X_ROW - DUMMY_W
            lyt.place(top, dummy, x0, 0)
            B("GatPoly", x0 + 0.255, ACT_H + 0.18, x0 + 0.555, ACT_H + 0.6)
            via("GatPoly", "Metal1", 1, 1, x0 + 0.405, ACT_H + 0.45)
            B("Metal1", x0 + 0.07, ACT_H - 0.1, x0 + DUMMY_W - 0.07, ACT_H + 1.6)
            continue
        lyt.place(top, unit, x0, 0)
        drain, gate, source = SWITCH[name]
        # Drain strips to the rf or cold track, source strips to the baseband track; two Via1
        # a strip (one 1 x 2 stack) is within each 1 um track.
        for j, sx in enumerate(strips):
            via("Metal1", "Metal2", 1, 2, x0 + sx, sd_y(source if j % 2 == 0 else drain))
        # Gate fingers strapped in GatPoly on the side of the unit's LO track, a
        # GatPoly-to-Metal2 stack, and a 0.4 um Metal2 stub to the Metal3 track.
        up = drain == "rf"
        if up:
            B("GatPoly", x0 + poly_x[0], ACT_H + 0.18, x0 + poly_x[1], ACT_H + 0.6)
            yg = ACT_H + 0.45
        else:
            B("GatPoly", x0 + poly_x[0], -0.6, x0 + poly_x[1], -0.18)
            yg = -0.45
        via("GatPoly", "Metal2", 1, 1, cx, yg)
        B("Metal1", cx - 0.2, yg - 0.15, cx + 0.2, yg + 0.15)   # Metal1 minimum area
        yt = trk_y(gate, "top" if up else "bot")
        B("Metal2", cx - 0.2, min(yg, yt), cx + 0.2, max(yg, yt))
        via("Metal2", "Metal3", 1, 2, cx, yt)
        halves.setdefault(name, []).append(abs(yt - yg))

    # Drain/source tracks over the whole row; the baseband tracks run on to their side's exit.
    for net, k in SD_TRACK.items():
        y1 = k * SD_PITCH
        x1, x2 = -X_ROW + 0.5, X_ROW - 0.5
        if net in BB_COL:
            if BB_COL[net] < 0:
                x1 = BB_COL[net] - BB_W / 2
            else:
                x2 = BB_COL[net] + BB_W / 2
        B("Metal2", x1, y1, x2, y1 + SD_W)

    # ---- substrate ring: ptap1 bars round the row, tied to vss ------------------------------
    ring_lo, ring_hi = -2.2, ACT_H + 2.2
    side_h = round(ring_hi - ring_lo, 3)
    bar_len = round(2 * X_RING, 3)
    lyt.ptap(ly, top, -X_RING - 1.0, ring_lo, 1, side_h)
    lyt.ptap(ly, top, X_RING, ring_lo, 1, side_h)
    lyt.ptap(ly, top, -X_RING, ring_lo, bar_len, 1)
    lyt.ptap(ly, top, -X_RING, ring_hi - 1.0, bar_len, 1)
    for sx in (-1, 1):                      # Metal1 corners join the bars' Metal1
        for y1 in (ring_lo, ring_hi - 1.0):
            x_in = sx * (X_RING + 1.0)
            B("Metal1", x_in, y1 + 0.1, sx * (X_RING - 1.0), y1 + 0.9)

    # ---- LO tracks and links --------------------------------------------------------------
    for side_name in ("top", "bot"):
        for net in LO_TOP:
            y = trk_y(net, side_name)
            B("Metal3", -X_TRK, y - LO_W / 2, X_TRK, y + LO_W / 2)
    # vss shields beside every track, tied to the ring by a Metal2 line down each side bar.
    off = [LO_D - LO_PITCH / 2 + j * LO_PITCH for j in range(len(LO_TOP) + 1)]
    for sgn in (1, -1):
        for d in off:
            y = YC + sgn * d
            B("Metal3", -X_TRK, y - SHIELD_W / 2, X_TRK, y + SHIELD_W / 2)
            for sx in (-1, 1):
                via("Metal2", "Metal3", 2, 1, sx * (X_RING + 0.5), y)
    for sx in (-1, 1):
        x = sx * (X_RING + 0.5)
        via("Metal1", "Metal2", 2, 2, x, ring_hi - 0.5)
        B("Metal2", x - 0.5, ring_hi - 0.9, x + 0.5, YC + off[-1] + 0.3)
    for net, x in LINKS.items():
        ya, yb = trk_y(net, "top"), trk_y(net, "bot")
        B("Metal4", x - 0.5, yb - 0.5, x + 0.5, ya + 0.5)
        via("Metal3", "Metal4", 2, 2, x, ya)
        via("Metal3", "Metal4", 2, 2, x, yb)

    # ---- rf and cold exits at the row's centre --------------------------------------------
    # rf: Metal4, 2 um wide, from its track straight up to the top edge.
    via("Metal2", "Metal4", 2, 2, 0, sd_y("rf"))
    B("Metal4", -1.0, sd_y("rf") - 0.4, 1.0, Y_TOP)
    lyt.label(top, "Metal4", 0, Y_TOP - 0.5, "rf")
    # cold: Metal4 down past the lower LO tracks, then up to TopMetal1 into the cold MIMs.
    y_cold_via = -12.6                  # just under the lowest shield
    via("Metal2", "Metal4", 2, 2, 0, sd_y("cold"))
    B("Metal4", -1.0, y_cold_via - 0.4, 1.0, sd_y("cold") + 0.4)
    via("Metal4", "TopMetal1", 2, 2, 0, y_cold_via)

    # ---- cold MIM: four 58 x 58 um units in 2 x 2 ------------------------------------------
    xs = (-COLD_GAP / 2 - COLD_CAP, COLD_GAP / 2)
    ys = (COLD_TOP - COLD_CAP, COLD_TOP - 2 * COLD_CAP - COLD_GAP)
    for x in xs:
        for y in ys:
            lyt.mim(ly, top, x, y, COLD_CAP)
    y_bot = COLD_TOP - 2 * COLD_CAP - COLD_GAP
    x_half = COLD_CAP + COLD_GAP / 2
    # Bottom plates (vss) joined into one Metal5 plane; top plates (cold) by a TopMetal1 cross
    # in the gaps, 3 um wide, fed from the row at its top.
    B("Metal5", -x_half - 0.6, y_bot - 0.6, x_half + 0.6, COLD_TOP + 0.6)
    B("TopMetal1", -1.5, y_cold_via - 0.8, 1.5, y_bot + 1.0)
    y_gap = COLD_TOP - COLD_CAP - COLD_GAP / 2
    B("TopMetal1", -x_half + 1.0, y_gap - 1.5, x_half - 1.0, y_gap + 1.5)
    lyt.label(top, "Metal5", 0, y_bot - 0.3, "vss")
    # The ring to the vss plane: Metal2 down each side bar, under the lower LO tracks.
    for sx in (-1, 1):
        x = sx * (X_RING + 0.5)
        via("Metal1", "Metal2", 2, 2, x, ring_lo + 0.5)
        B("Metal2", x - 0.5, COLD_TOP - 0.5, x + 0.5, ring_lo + 0.9)
        via("Metal2", "Metal5", 2, 2, x, COLD_TOP - 0.2)

    # ---- baseband exits: Metal4 columns beyond the links, from below the lower feed to the
    # top edge, so that both LO feeds of a side cross both baseband lines of that side.
    y_bb_lo = trk_y("gip", "bot") - 1.5
    for net, x in BB_COL.items():
        via("Metal2", "Metal4", 2, 2, x, sd_y(net))
        B("Metal4", x - BB_W / 2, y_bb_lo, x + BB_W / 2, Y_TOP)
        lyt.label(top, "Metal4", x, Y_TOP - 0.5, net)
    # A 0.6 um vss shield in Metal4 between the outer link and the baseband columns, tied to
    # the cold MIM's vss plane, so that both links of a side see the baseband lines alike
    # (without it the outer link coupled 0.55 fF more to the nearer baseband column).
    for sx in (-1, 1):
        x = sx * X_SHLD
        B("Metal4", x - 0.3, COLD_TOP - 0.9, x + 0.3, trk_y("gqn", "top") + 1.5)
        via("Metal4", "Metal5", 1, 2, x, COLD_TOP - 0.4)

    # ---- LO coupling MIMs, feeds, gate-feed rppds ------------------------------------------
    rg = lyt.device(ly, "rppd", w="1u", l="38u")
    x_out = X_LOCAP + LO_CAP            # outer edge of a coupling MIM
    x_rg = x_out + 2.0                  # gate-feed rppd (1 um wide) outside it
    x_vl = x_out + 5.0                  # vlob column
    # (net, pin, side sign, upper?) ; each feed is its own track continued outward at its y.
    caps = [("gin", "loin", -1, True), ("gip", "loip", -1, False),
            ("gqn", "loqn", 1, True), ("gqp", "loqp", 1, False)]
    for net, pin, sx, upper in caps:
        yf = trk_y(net, "top" if upper else "bot")
        ybase = YC + 1.0 if upper else YC - 1.0 - LO_CAP     # MIM bottom edge
        xin = sx * X_LOCAP
        xcap = xin if sx > 0 else xin - LO_CAP
        lyt.mim(ly, top, xcap, ybase, LO_CAP)
        # Feed: Metal3 from the track end to a Metal5 tab on the bottom plate.
        x_tab = sx * (X_LOCAP - 2.0)
        B("Metal3", sx * X_TRK, yf - LO_W / 2, x_tab + sx * 0.5, yf + LO_W / 2)
        via("Metal3", "Metal5", 2, 2, x_tab, yf)
        B("Metal5", x_tab - sx * 0.5, yf - 0.5, sx * (X_LOCAP - 0.3), yf + 0.5)
        # LO pin: a TopMetal1 tab from the top plate to the cell's outer edge.
        ym = ybase + LO_CAP / 2
        B("TopMetal1", sx * (x_out - 1.0), ym - 1.5, sx * (x_vl + 1.5), ym + 1.5)
        lyt.label(top, "TopMetal1", sx * (x_vl + 1.0), ym, pin)
        # Gate feed: 10 kohm rppd, 38 um, vertical beside the MIM's outer edge; its gate end
        # reaches the bottom plate through a Metal1-Metal5 stack and a Metal5 tab, its vlob end
        # the vlob column.
        if upper:
            y0 = ybase + 3.0                 # gate end at the bottom, vlob end at the top
            yg, yv = y0 - 0.28, y0 + 38.0 + 0.28
        else:
            y0 = ybase + LO_CAP - 3.0 - 38.0  # gate end at the bottom, vlob end at the top
            yg, yv = y0 - 0.28, y0 + 38.0 + 0.28
        xr = sx * x_rg - 0.5
        lyt.place(top, rg, xr, y0)
        via("Metal1", "Metal5", 3, 1, xr + 0.5, yg)
        B("Metal5", sx * (x_rg - 0.55), yg - 0.4, sx * (x_out - 0.3), yg + 0.4)
        B("Metal1", min(xr + 0.5, sx * x_vl), yv - 0.15, max(xr + 0.5, sx * x_vl), yv + 0.15)
        via("Metal1", "Metal2", 1, 2, sx * x_vl, yv)

    # vlob: Metal2 along the top edge and down each outer edge to the lower gate feed.
    # The column runs on past the lower feed's gate end, so that it passes both gate ends of
    # a side alike.
    y_vl_lo = YC - 1.0 - LO_CAP + 3.0 - 0.28 - 1.5
    for sx in (-1, 1):
        B("Metal2", sx * x_vl - 0.5, y_vl_lo, sx * x_vl + 0.5, Y_VLOB + 0.5)
    B("Metal2", -x_vl - 0.5, Y_VLOB - 0.5, x_vl + 0.5, Y_VLOB + 0.5)
    B("Metal2", -x_vl + 4.5, Y_VLOB, -x_vl + 5.5, Y_TOP)
    lyt.label(top, "Metal2", -x_vl + 5.0, Y_TOP - 0.5, "vlob")

    # ---- bbcm sense pair: 2 x 2 kohm rppd (w 2, l 15), beside the I exits ------------------
    rs = lyt.device(ly, "rppd", w="2u", l="15u")
    xa, xb = -38.0, -41.0                 # left edges of RS2 (bbin) and RS1 (bbip)
    ya, yb = 20.5, 18.0
    lyt.place(top, rs, xa, ya)            # bbin - bbcm
    lyt.place(top, rs, xb, yb)            # bbip - bbcm
    # RS2's low end: Metal1 to the bbin column.
    B("Metal1", xa + 0.02, ya - 0.43, BB_COL["bbin"] + 0.35, ya - 0.13)
    via("Metal1", "Metal4", 3, 1, BB_COL["bbin"], ya - 0.28)
    # RS1's low end: up to Metal2, under the bbin column, to the bbip column.
    via("Metal1", "Metal2", 3, 1, xb + 1.0, yb - 0.28)
    B("Metal2", xb + 0.6, yb - 0.58, BB_COL["bbip"] + 0.35, yb + 0.02)
    via("Metal2", "Metal4", 3, 1, BB_COL["bbip"], yb - 0.28)
    # High ends joined in Metal1 (bbcm), then a Metal3 line to the top edge.
    yat, ybt = ya + 15.28, yb + 15.28
    B("Metal1", xb + 0.5, ybt - 0.15, xb + 1.5, yat + 0.15)
    B("Metal1", xb + 0.5, yat - 0.15, xa + 1.98, yat + 0.15)
    via("Metal1", "Metal3", 3, 1, xb + 1.0, yat)
    B("Metal3", xb + 0.5, yat, xb + 1.5, Y_TOP)
    lyt.label(top, "Metal3", xb + 1.0, Y_TOP - 0.5, "bbcm")

    # ---- gate networks as drawn (layout/gatenet.py): from the unit's LO track down its stub
    # and contact to the middle finger, along the GatPoly bar to the outer ones. The tracks,
    # links and feeds are the LO net itself and are not counted.
    r_f = gatenet.poly_ohm("sg13_lv_nmos", ACT_H, 0.13)
    contact = gatenet.cuts_ohm(lyt.cuts(V[("GatPoly", "Metal2", 1, 1)]))
    landing = gatenet.cuts_ohm(lyt.cuts(V[("Metal2", "Metal3", 1, 2)]))
    bar = gatenet.metal_ohm("GatPoly", strips[1] - strips[0], 0.42)
    for name in sorted(halves):
        drain, gate, source = SWITCH[name]
        net = gatenet.Network()
        for k, stub in enumerate(halves[name]):
            h = "h%d" % k
            net.resistor(gate, h + ":v", landing)
            net.metal(h + ":v", h + ":s", "Metal2", stub, 0.4)
            net.resistor(h + ":s", h + ":b", contact)
            net.line(h + ":b", None, r_f)
            for side in ("l", "r"):
                net.resistor(h + ":b", h + side, bar)
                net.line(h + side, None, r_f)
        gatenet.record("mixer_iq", name, "sg13_lv_nmos", gate, (drain, source),
                       NG_UNIT * len(halves[name]), ACT_H, 0.13, net, gate,
                       {"contacts and stubs": (landing + contact) / len(halves[name]),
                        "poly fingers": r_f / 3 / (NG_UNIT * len(halves[name]))})
    return top

