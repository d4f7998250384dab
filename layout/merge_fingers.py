"""Merges the parallel fingers of an extracted netlist into one MOS instance each.

    python3 layout/merge_fingers.py IN.spice OUT.spice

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

A merged device draws one mismatch sample for all its fingers, as the schematic's one instance
does. Anything the script cannot read (a continuation line, an instance with a missing
parameter, two subcircuits, a MOS outside a subcircuit) stops it with a message.
"""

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


def merge_text(text):
    """The merged netlist text of one extracted subcircuit."""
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
            out[first_mos:first_mos] = [instance(i, g) for i, g in enumerate(groups.values())]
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


def instance(i, g):
    """One merged MOS line: drain on the first net of the pair, source on the second."""
    d, s = g["a"], g["c"]
    rest = " ".join("%s=%s" % kv for kv in g["rest"])
    return ("Xm%d %s %s %s %s %s w=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s"
            % (i, d, g["g"], s, g["b"], g["model"], g["w"] * 1e6, g["n"],
               g["area"][d] * 1e12, g["area"][s] * 1e12, g["perim"][d] * 1e6,
               g["perim"][s] * 1e6, rest)).rstrip()


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as f:
            text = merge_text(f.read())
    except (OSError, MergeError) as e:
        raise SystemExit("merge_fingers: %s: %s" % (argv[1], e))
    with open(argv[2], "w") as f:
        f.write("* merged by layout/merge_fingers.py from %s (generated; do not edit)\n"
                % argv[1])
        f.write(text)


if __name__ == "__main__":
    main(sys.argv)
