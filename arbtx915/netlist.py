"""Flattener of SPICE netlists down to the kit's MOS devices.

Gives every instance of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and
sg13_hv_pmos with its hierarchical name and its d, g, s, b nodes as ngspice
names them in a flattened run: instance xm1 of subcircuit instance xdut
inside xtop is xtop.xdut.xm1; internal node n1 there is xtop.xdut.n1; a
port takes the node of the parent; 0, gnd and .global nodes stay as they
are. Only X lines instantiate subcircuits; other elements are ignored.
"""

import re
from typing import NamedTuple

LEAVES = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
          "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
TERMINALS = ("d", "g", "s", "b")


class NetlistError(Exception):
    """A netlist that cannot be flattened."""


class Device(NamedTuple):
    name: str       # hierarchical instance name, e.g. xtop.xdut.xm1
    kind: str       # 'lv' or 'hv'
    nodes: dict     # 'd', 'g', 's', 'b' -> flattened node name
    model: str      # e.g. sg13_lv_nmos


class Subckt(NamedTuple):
    name: str
    ports: list
    instances: list   # (name, nodes, subckt name)


def logical_lines(text, title=False):
    """Lines of a SPICE text, lower case, comments removed, '+' lines
    joined; the first line is dropped when it is a deck title."""
    out = []
    for i, raw in enumerate(text.splitlines()):
        if title and i == 0:
            continue
        line = re.split(r"(?:^|\s)[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing to "
                                   "continue: %r" % raw)
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [re.sub(r"\s*=\s*", "=", x) for x in out]


def _head(words):
    """Words before the parameters (name=value or 'params:')."""
    for i, w in enumerate(words):
        if "=" in w or w == "params:":
            return words[:i]
    return words


def parse(text, title=False):
    """(subckts by name, top-level instances, global nodes) of a text."""
    subckts, top, glob = {}, [], set()
    cur = None
    control = False
    for line in logical_lines(text, title):
        words = line.split()
        key = words[0]
        if control:
            control = key != ".endc"
            continue
        if key == ".control":
            control = True
        elif key == ".subckt":
            if cur is not None:
                raise NetlistError("nested .subckt %s inside %s"
                                   % (words[1], cur.name))
            head = _head(words)
            if len(head) < 2:
                raise NetlistError("garbled .subckt line: %r" % line)
            cur = Subckt(head[1], head[2:], [])
        elif key == ".ends":
            if cur is None:
                raise NetlistError(".ends without .subckt")
            if cur.name in subckts:
                raise NetlistError("subckt %s defined twice" % cur.name)
            subckts[cur.name] = cur
            cur = None
        elif key == ".global":
            glob.update(words[1:])
        elif key.startswith("x"):
            head = _head(words)
            if len(head) < 2:
                raise NetlistError("garbled instance line: %r" % line)
            inst = (head[0], head[1:-1], head[-1])
            (cur.instances if cur is not None else top).append(inst)
    if cur is not None:
        raise NetlistError("subckt %s lacks .ends" % cur.name)
    return subckts, top, glob


def flatten_text(lib_texts, deck_text, others=()):
    """Leaf devices of a deck (first line a title) whose subcircuits are
    defined in the deck or in lib_texts. Instances of the subcircuits named
    in others (the kit's resistors and capacitors) are no MOS and are
    passed over; any other undefined subcircuit raises."""
    others = {o.lower() for o in others}
    subckts, glob = {}, {"0", "gnd"}
    for text, title in [(t, False) for t in lib_texts] + [(deck_text, True)]:
        s, top, g = parse(text, title)
        for name in s:
            if name in subckts:
                raise NetlistError("subckt %s defined twice" % name)
        subckts.update(s)
        glob |= g
    devices = []

    def walk(instances, prefix, nodemap, stack):
        for name, nodes, sub in instances:
            full = prefix + name
            mapped = [n if n in glob else nodemap.get(n, prefix + n)
                      for n in nodes]
            if sub in LEAVES:
                if len(mapped) != 4:
                    raise NetlistError("%s: %s takes 4 nodes, %d given"
                                       % (full, sub, len(mapped)))
                devices.append(Device(full, LEAVES[sub],
                                      dict(zip(TERMINALS, mapped)), sub))
                continue
            if sub in others:
                continue
            if sub not in subckts:
                raise NetlistError("%s: subckt %s is not defined"
                                   % (full, sub))
            if sub in stack:
                raise NetlistError("%s: subckt %s instantiates itself"
                                   % (full, sub))
            sc = subckts[sub]
            if len(sc.ports) != len(mapped):
                raise NetlistError("%s: subckt %s has %d ports, %d nodes "
                                   "given" % (full, sub, len(sc.ports),
                                              len(mapped)))
            walk(sc.instances, full + ".", dict(zip(sc.ports, mapped)),
                 stack + (sub,))

    walk(top, "", {}, ())
    return devices


def flatten(lib_paths, deck_path, others=()):
    """Leaf devices of the bench deck deck_path, its subcircuits defined
    in it or in the files lib_paths (.include lines are not followed);
    others as in flatten_text."""
    def read(p):
        try:
            with open(p) as f:
                return f.read()
        except OSError as e:
            raise NetlistError("cannot read %s: %s" % (p, e))
    return flatten_text([read(p) for p in lib_paths], read(deck_path), others)
