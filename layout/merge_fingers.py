"""Merges the parallel fingers of an extracted netlist into one MOS instance each, and puts each
RF device's drawn gate network in series with its gate.

    python3 layout/merge_fingers.py IN.spice OUT.spice [CELL.gates.json ...] [--top TOP.sp]

The kit's extraction (Magic, through `signoff extract`) writes one sg13 MOS instance a
finger: a 60-finger M3 is 60 devices, and the chain's transients on such netlists take about
ten times as long as on the schematic (gain bench at typical: 8.5 min against 50 s). The
layout-versus-schematic match merges the same fingers. This script does that merge on the
extracted netlist and keeps everything else as extracted:

- MOS instances (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos) with the same model,
  l, gate, bulk and the same pair of source/drain nets (in either order) become one instance
  with w the sum, ng the number of fingers, and as, ad, ps, pd the sums, each junction taken
  on the net it sits on; the other parameters (pre_layout) must agree; a dummy finger (drain
  and source on one net) stays as drawn;
- every other line (resistors, MIMs, the extracted capacitors, the subcircuit lines) is copied
  unchanged, so the wiring capacitance is all there.

The gate files (build/layout/CELL.gates.json, written by the layout script) name each RF
device by its model, gate net and source/drain nets, with the series resistance of its drawn
gate network. The merge finds exactly one merged device for each, writes an sg13_hv device as
ng = 1 with m copies (the card adds its gate resistance once per instance, so a one-instance
merge would read rgo where the fingers in parallel read rgo / N), and puts the drawn network
in series with the gate where it is 1 ohm or more. With --top, the gate files are the leaves'
and TOP.sp (the schematic top cell) maps their nets onto the flat top's (x1/n becomes x1_n).

A merged device draws one mismatch sample for all its fingers, as the schematic's one instance
does; m copies share one too, and only unmatched devices are written so. Anything the script
cannot read (a continuation line, an instance with a missing parameter, two subcircuits, a MOS
outside a subcircuit, a gate record with no device or more than one) stops it with a message.
"""

import json
import os
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "as", "ad", "ps", "pd")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


class MergeError(Exception):
    """A netlist this script cannot merge."""


def value(text):
    """A SPICE number with an optional scale suffix ('1.9p', '10u', '0.5')."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise MergeError("not a number: %r" % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def merge_text(text, gates=()):
    """The merged netlist text of one extracted subcircuit; gates, the RF devices' gate
    records (nets as the netlist names them)."""
    out, groups = [], OrderedDict()
    inside = 0
    first_mos = None
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        key = words[0].lower()
        if key.startswith("+"):
            raise MergeError("line %d: continuation lines are not read" % n)
        if key == ".subckt":
            inside += 1
            if inside > 1:
                raise MergeError("line %d: more than one subcircuit" % n)
            out.append(line)
            continue
        if key == ".ends":
            if first_mos is None and groups:
                raise MergeError("line %d: devices but no place for them" % n)
            out[first_mos:first_mos] = place_gates(list(groups.values()), gates)
            first_mos = None
            out.append(line)
            continue
        if key.startswith("x") and len(words) >= 6 and words[5].lower() in MOS:
            if not inside:
                raise MergeError("line %d: a device outside the subcircuit" % n)
            d, g, s, b, model = words[1:6]
            if d == s:
                # a dummy finger, its drain on its source: no device to merge, kept as drawn
                out.append(line)
                continue
            params = {}
            for w in words[6:]:
                if "=" not in w:
                    raise MergeError("line %d: parameter %r has no value" % (n, w))
                k, v = w.split("=", 1)
                params[k.lower()] = v
            for k in SIZES + ("l",):
                if k not in params:
                    raise MergeError("line %d: %s has no %s" % (n, words[0], k))
            if params.pop("ng", "1") not in ("1", "1.0"):
                raise MergeError("line %d: %s is already multi-finger" % (n, words[0]))
            a, c = sorted((d, s))
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SIZES))
            gk = (model.lower(), g, b, a, c, rest)
            grp = groups.setdefault(gk, {"model": model, "g": g, "b": b, "a": a, "c": c,
                                         "rest": rest, "n": 0, "w": 0.0,
                                         "area": {a: 0.0, c: 0.0}, "perim": {a: 0.0, c: 0.0}})
            grp["n"] += 1
            grp["w"] += value(params["w"])
            grp["area"][d] += value(params["ad"])
            grp["area"][s] += value(params["as"])
            grp["perim"][d] += value(params["pd"])
            grp["perim"][s] += value(params["ps"])
            if first_mos is None:
                first_mos = len(out)
            continue
        out.append(line)
    if inside != 1:
        raise MergeError("no subcircuit in the netlist")
    if not groups:
        raise MergeError("no MOS device in the netlist")
    return "\n".join(out) + "\n"


# A drawn gate network under this is left out of the netlist.
R_LEAST = 1.0


def place_gates(groups, gates):
    """The merged MOS lines, each RF device of gates with its gate network: a resistor from the
    gate net to the device's own gate node, and an sg13_hv device as m copies of one finger."""
    rf = {}
    for rec in gates:
        key = (rec["model"].lower(), rec["gate"], tuple(sorted(rec["nets"])))
        found = [i for i, g in enumerate(groups)
                 if (g["model"].lower(), g["g"], (g["a"], g["c"])) == key]
        if len(found) != 1:
            raise MergeError("gate network of %s (%s, gate %s, nets %s): %d devices match"
                             % (rec["device"], rec["model"], rec["gate"], "/".join(rec["nets"]),
                                len(found)))
        if found[0] in rf:
            raise MergeError("two gate networks for one device (%s)" % rec["device"])
        if groups[found[0]]["n"] != rec["fingers"]:
            raise MergeError("%s has %d fingers drawn, %d extracted"
                             % (rec["device"], rec["fingers"], groups[found[0]]["n"]))
        rf[found[0]] = rec
    lines = []
    for i, g in enumerate(groups):
        rec = rf.get(i)
        if rec is None:
            lines.append(instance(i, g))
            continue
        name = re.sub(r"\W", "_", rec["device"]).lower()
        r = rec["series_ohm"]
        gate = g["g"]
        lines.append("* %s: gate network %.2f ohm drawn, %.2f ohm in series, %.2f ohm with the "
                     "card's own" % (rec["device"], rec["drawn_ohm"], r, rec["total_ohm"]))
        if r >= R_LEAST:
            gate = "%s_rg_%s" % (g["g"], name)
            lines.append("Rg_%s %s %s %.4g" % (name, g["g"], gate, r))
        lines.append(instance(i, g, gate=gate, copies=rec["write_as"] == "m"))
    return lines


def instance(i, g, gate=None, copies=False):
    """One merged MOS line: drain on the first net of the pair, source on the second; with
    copies, N copies of one finger (w, as, ad, ps, pd a finger's share)."""
    d, s = g["a"], g["c"]
    rest = " ".join("%s=%s" % kv for kv in g["rest"])
    n, k = (g["n"], g["n"]) if copies else (1, g["n"])
    mult = " m=%d" % n if copies else ""
    return ("Xm%d %s %s %s %s %s w=%.6gu ng=%d%s ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s"
            % (i, d, gate or g["g"], s, g["b"], g["model"], g["w"] * 1e6 / n, 1 if copies else k,
               mult, g["area"][d] * 1e12 / n, g["area"][s] * 1e12 / n, g["perim"][d] * 1e6 / n,
               g["perim"][s] * 1e6 / n, rest)).rstrip()


def top_gates(leaf_gates, top_text):
    """The leaves' gate records with their nets as the flat top netlist names them: a leaf's
    port takes the top's net on that port, an inner net n of instance X becomes x_n."""
    insts = []
    for line in top_text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower().startswith("x"):
            insts.append((w[0].lower(), w[1:-1], w[-1]))
    out = []
    for cell, recs, cell_ports in leaf_gates:
        inst = [x for x in insts if x[2] == cell]
        if len(inst) != 1:
            raise MergeError("the top places %s %d times" % (cell, len(inst)))
        name, nets, _ = inst[0]
        if len(nets) != len(cell_ports):
            raise MergeError("%s: %d ports, %d nets on %s" % (cell, len(cell_ports), len(nets),
                                                              name))
        pmap = dict(zip(cell_ports, nets))

        def net(n):
            return pmap.get(n, "%s_%s" % (name, n))

        for rec in recs:
            r = dict(rec)
            r["device"] = "%s_%s" % (name, rec["device"])
            r["gate"] = net(rec["gate"])
            r["nets"] = sorted(net(n) for n in rec["nets"])
            out.append(r)
    return out


def read_gates(path):
    """(cell, records) of a gate file."""
    try:
        with open(path) as f:
            d = json.load(f)
        return d["cell"], d["devices"]
    except (ValueError, KeyError) as e:
        raise MergeError("%s: not a gate file (%s)" % (path, e))


def subckt_ports(text, cell):
    """The port list of .subckt cell in text."""
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise MergeError("no .subckt %s" % cell)


def main(argv):
    args = argv[1:]
    top = None
    if "--top" in args:
        k = args.index("--top")
        if k + 1 >= len(args):
            raise SystemExit("merge_fingers: --top needs the top cell's schematic")
        top = args[k + 1]
        del args[k:k + 2]
    if len(args) < 2:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice [CELL.gates.json ...] "
                         "[--top TOP.sp]")
    try:
        gates = [read_gates(p) for p in args[2:]]
        if top:
            with open(top) as f:
                top_text = f.read()
            leaves = []
            for cell, recs in gates:
                with open(os.path.join(os.path.dirname(top), cell + ".sp")) as f:
                    leaves.append((cell, recs, subckt_ports(f.read(), cell)))
            records = top_gates(leaves, top_text)
        else:
            records = [r for _, recs in gates for r in recs]
        with open(args[0]) as f:
            text = merge_text(f.read(), records)
    except (OSError, MergeError) as e:
        raise SystemExit("merge_fingers: %s: %s" % (args[0], e))
    argv = [argv[0]] + args[:2]
    with open(argv[2], "w") as f:
        f.write("* merged by layout/merge_fingers.py from %s (generated; do not edit)\n"
                % argv[1])
        f.write(text)


if __name__ == "__main__":
    main(sys.argv)
