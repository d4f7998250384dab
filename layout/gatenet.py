"""Gate networks of the RF devices as drawn, reduced to one series resistance each.

The capacitance-only extraction keeps no gate resistance, so the drawing scripts describe each
RF device's gate wiring here (straps, contacts, via stacks, poly fingers) with the kit's sheet
and via resistances, and the merge writes the result in series with the device's gate.

The reduction is the low-frequency one of an RC network: with every finger's gate capacitance
charging at the same rate, the series resistance seen from the gate net is the power the
charging currents dissipate over the square of their sum, R = sum(R_k I_k^2) / I^2. A poly
finger is a line with its load spread along it: it solves as a resistor with half of its load
at each end, plus R w^2 / 12 of its own (fed from one end a finger reads R/3, from both R/12).
"""

import json

import numpy as np

# Typical sheet resistance (ohm/sq) and resistance a cut (ohm) of the kit's layers
# (libs.tech/parasitics/itf/sg13g2_typ.itf). The poly value is the silicided GatPoly's.
SHEET = {"GatPoly": 7.0, "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
         "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 15.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2,
       "TopVia2": 1.1}
# The stack from poly up, with the cut between each layer and the next.
STACK = (("GatPoly", "Cont"), ("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"),
         ("Metal4", "Via4"), ("Metal5", "TopVia1"), ("TopMetal1", "TopVia2"), ("TopMetal2", None))
LAYERS = [name for name, _ in STACK]

# The kit's MOS cards, what PSP adds to the gate: rshg (ohm/sq), rgo (ohm) and rint (ohm m2,
# the silicide-to-poly contact over the gate area, rint / (W L) a finger); the kit's wrapper
# gives every instance ngcon = 2 (fingers fed from both ends). The sg13_lv cards have rint
# alone, and ngspice keeps it: M1 as merged reads 0.418 ohm at its gate at 1 GHz in an AC run
# of the device alone, 0.417 ohm from rint. It is the card's part, not a series resistor.
MODEL_GATE = {"sg13_hv_nmos": (20.0, 35.0, 3.0856e-12), "sg13_hv_pmos": (40.0, 15.0, 0.0),
              "sg13_lv_nmos": (0.0, 0.0, 1.3025e-11), "sg13_lv_pmos": (0.0, 0.0, 1e-12)}


class GateNetError(Exception):
    """A network that cannot be solved (a node with no path to the gate net)."""


def stack_ohm(bottom, top, cuts):
    """A via stack from layer bottom up to layer top with cuts cuts on every level (or a list,
    one count a level from the bottom)."""
    i, j = LAYERS.index(bottom), LAYERS.index(top)
    if j <= i:
        raise ValueError("stack from %s up to %s" % (bottom, top))
    counts = cuts if isinstance(cuts, (list, tuple)) else [cuts] * (j - i)
    if len(counts) != j - i or min(counts) < 1:
        raise ValueError("stack %s-%s: %d levels, cuts %r" % (bottom, top, j - i, cuts))
    return sum(CUT[STACK[k][1]] / n for k, n in zip(range(i, j), counts))


def cuts_ohm(counts):
    """A drawn via stack from its cut counts a layer ({'Via1': 16, 'TopVia1': 4, ...})."""
    if not counts:
        raise ValueError("a via stack with no cuts")
    return sum(CUT[name] / n for name, n in counts.items())


def metal_ohm(layer, length, width):
    """A straight run of length um and width um."""
    if width <= 0 or length < 0:
        raise ValueError("%s run %g x %g um" % (layer, length, width))
    return SHEET[layer] * length / width


class Network:
    """Resistors and loaded lines between named nodes."""

    def __init__(self):
        self.res = []      # (a, b, ohm)
        self.lines = []    # (a, b, ohm, load)
        self._open = 0

    def resistor(self, a, b, ohm):
        if ohm < 0:
            raise ValueError("negative resistance %g between %s and %s" % (ohm, a, b))
        self.res.append((a, b, float(ohm)))

    def metal(self, a, b, layer, length, width):
        self.resistor(a, b, metal_ohm(layer, length, width))

    def stack(self, a, b, bottom, top, cuts):
        self.resistor(a, b, stack_ohm(bottom, top, cuts))

    def line(self, a, b, ohm, load=1.0):
        """A finger of ohm end to end with load spread along it, contacted at a and at b
        (b None: its far end is open)."""
        if b is None:
            b = "open%d" % self._open
            self._open += 1
        self.lines.append((a, b, float(ohm), float(load)))

    def solve(self, source):
        """The series resistance from node source to the loads."""
        nodes = sorted({n for a, b, *_ in self.res + self.lines for n in (a, b)} - {source})
        if not self.lines:
            raise GateNetError("no loaded line in the network")
        idx = {n: i for i, n in enumerate(nodes)}
        n = len(nodes)
        G = np.zeros((n, n))
        sink = np.zeros(n)
        total = 0.0

        def add(a, b, g):
            for p, q in ((a, b), (b, a)):
                if p != source:
                    G[idx[p], idx[p]] += g
                    if q != source:
                        G[idx[p], idx[q]] -= g

        floor = 1e-6        # a micro-ohm stand-in for a zero resistor
        for a, b, r in self.res:
            add(a, b, 1.0 / max(r, floor))
        for a, b, r, w in self.lines:
            add(a, b, 1.0 / max(r, floor))
            for p in (a, b):
                if p != source:
                    sink[idx[p]] += w / 2
            total += w
        reached, todo = {source}, [source]
        links = {}
        for a, b, *_ in self.res + self.lines:
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
        while todo:
            for q in links.get(todo.pop(), []):
                if q not in reached:
                    reached.add(q)
                    todo.append(q)
        if len(reached) != n + 1:
            raise GateNetError("%s has no path to %s"
                               % (", ".join(sorted(set(nodes) - reached)[:3]), source))
        v = np.linalg.solve(G, -sink) if n else np.zeros(0)
        volt = lambda p: 0.0 if p == source else v[idx[p]]  # noqa: E731
        power = sum((volt(a) - volt(b)) ** 2 / max(r, floor) for a, b, r in self.res)
        for a, b, r, w in self.lines:
            power += (volt(a) - volt(b)) ** 2 / max(r, floor) + r * w * w / 12
        return power / total ** 2


def strap_row(net, tag, xs, layer, width, contacts_per_finger):
    """A strap of width um on layer along fingers at x positions xs (um, nearest the feed
    first), with nodes 'tag:i' at each finger and each finger's contact node 'tag:ci' below it
    through its share of the GatPoly contacts. Returns the strap's node names."""
    for i, x in enumerate(xs):
        if i:
            net.metal("%s:%d" % (tag, i - 1), "%s:%d" % (tag, i), layer, abs(x - xs[i - 1]),
                      width)
        net.resistor("%s:%d" % (tag, i), "%s:c%d" % (tag, i), CUT["Cont"] / contacts_per_finger)
    return ["%s:%d" % (tag, i) for i in range(len(xs))]


def fingers(net, tags, count, finger_ohm):
    """count poly fingers of finger_ohm end to end, each from its contact node on the strap
    tags[0] to the one on tags[1] (fed from both ends) or open (tags of one strap)."""
    for i in range(count):
        a = "%s:c%d" % (tags[0], i)
        b = "%s:c%d" % (tags[1], i) if len(tags) > 1 else None
        net.line(a, b, finger_ohm)


def poly_ohm(model, w_finger, l):
    """End-to-end resistance of one gate finger: the card's rshg where it has one, else the
    kit's GatPoly sheet (the sg13_lv cards have no rshg)."""
    rshg = MODEL_GATE[model][0] or SHEET["GatPoly"]
    return rshg * w_finger / l


def model_part(model, n_fingers, w_finger, l):
    """The gate resistance that the card itself adds to a device written as ng = 1, m = N (or,
    with no rgo, as ng = N): rgo, the fingers fed from both ends (ngcon = 2) and rint over a
    finger's gate area, N in parallel."""
    rshg, rgo, rint = MODEL_GATE[model]
    return (rgo + rshg * w_finger / (12 * l) + rint / (w_finger * l * 1e-12)) / n_fingers


def strapped_device(cell, device, model, gate, nets, xs, contacts, w_finger, l, cuts, strap_w,
                    shared=(), per_row=(), rows=("s",)):
    """Records a device whose fingers (at xs, nearest the feed first, contacted at one end)
    hang from Metal1 straps strap_w wide: a via stack of cuts from the gate net, the Metal1
    runs shared (length, width) to where the rows part, then each row's own runs per_row to its
    first finger. contacts is one row's GatPoly contact count."""
    net = Network()
    net.resistor(gate, "stack", cuts_ohm(cuts))
    node = "stack"
    for k, (length, width) in enumerate(shared):
        net.metal(node, "run%d" % k, "Metal1", length, width)
        node = "run%d" % k
    r_f = poly_ohm(model, w_finger, l)
    for tag in rows:
        prev = node
        for k, (length, width) in enumerate(per_row):
            net.metal(prev, "%s:run%d" % (tag, k), "Metal1", length, width)
            prev = "%s:run%d" % (tag, k)
        net.resistor(prev, "%s:0" % tag, 0.0)
        strap_row(net, tag, xs, "Metal1", strap_w, contacts / len(xs))
        fingers(net, [tag], len(xs), r_f)
    n = len(xs) * len(rows)
    return record(cell, device, model, gate, nets, n, w_finger, l, net, gate,
                  {"via stack": cuts_ohm(cuts), "poly fingers": r_f / 3 / n})


# Devices recorded by the drawing scripts, by cell.
RECORDS = {}


def record(cell, device, model, gate, nets, n_fingers, w_finger, l, network, source,
           parts=None):
    """One RF device's gate network: the drawn total (poly fingers included), the card's own
    part, and the series resistance the netlist adds (drawn less the card's own poly)."""
    drawn = network.solve(source)
    own = model_part(model, n_fingers, w_finger, l)
    rec = {"device": device, "model": model, "gate": gate, "nets": sorted(nets),
           "fingers": n_fingers, "w_finger_um": w_finger, "l_um": l,
           "write_as": "m" if MODEL_GATE[model][1] else "ng",
           "drawn_ohm": round(drawn, 3),
           "model_ohm": round(own, 3),
           "poly_in_model_ohm": round(MODEL_GATE[model][0] * w_finger / (12 * l) / n_fingers, 3),
           "series_ohm": round(drawn - MODEL_GATE[model][0] * w_finger / (12 * l) / n_fingers,
                               3),
           "parts": {k: round(v, 3) for k, v in (parts or {}).items()}}
    rec["total_ohm"] = round(rec["series_ohm"] + own, 3)
    RECORDS.setdefault(cell, []).append(rec)
    return rec


def write(cell, path):
    """The cell's records as JSON (generated by the layout script; read by the merge)."""
    with open(path, "w") as f:
        json.dump({"generated_by": "layout/arbtx915.py (layout/gatenet.py)", "cell": cell,
                   "devices": RECORDS.get(cell, [])}, f, indent=1)
        f.write("\n")
