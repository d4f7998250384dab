"""Netlist flattening: hierarchical names and nodes of the kit's MOS
devices, checked by hand and against a flattened ngspice run."""

import os

import pytest

from arbtx915.ngrun import run
from arbtx915.netlist import NetlistError, flatten, flatten_text
from arbtx915.rawfile import read_raw

CELLS = """* two inverters in a buffer, with a high-voltage clamp
.SUBCKT inv in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down
XM2 out in vdd vdd sg13_lv_pmos w=2u
* a comment between continuation lines
+ l=0.13u ng=1 ; pull-up
R1 out vss 1meg
.ENDS inv
.subckt buf a y vdd vss params: gain=1
xi1 a n1 vdd vss inv
xi2 n1 y
+ vdd vss inv
xh1 y y n1 0 sg13_hv_nmos w = 1u l = 0.45u
.ends
"""

DECK = """* buffer bench
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cells.spice
vdd vdd 0 1.2
vin in 0 0.3
Xtop in out vdd gnd buf
.control
op
set filetype=ascii
write buf.raw all
.endc
.end
"""

WANT = {
    "xtop.xi1.xm1": ("lv", "sg13_lv_nmos",
                     {"d": "xtop.n1", "g": "in", "s": "gnd", "b": "gnd"}),
    "xtop.xi1.xm2": ("lv", "sg13_lv_pmos",
                     {"d": "xtop.n1", "g": "in", "s": "vdd", "b": "vdd"}),
    "xtop.xi2.xm1": ("lv", "sg13_lv_nmos",
                     {"d": "out", "g": "xtop.n1", "s": "gnd", "b": "gnd"}),
    "xtop.xi2.xm2": ("lv", "sg13_lv_pmos",
                     {"d": "out", "g": "xtop.n1", "s": "vdd", "b": "vdd"}),
    "xtop.xh1": ("hv", "sg13_hv_nmos",
                 {"d": "out", "g": "out", "s": "xtop.n1", "b": "0"}),
}


def test_two_level_hierarchy_gives_ngspice_names():
    devs = flatten_text([CELLS], DECK.format(pdk="/nokit"))
    got = {d.name: (d.kind, d.model, d.nodes) for d in devs}
    assert got == WANT


def test_internal_node_of_a_deeper_level():
    deck = """* bench
.subckt top p q
xb p q vdd 0 buf
.ends
xt1 a b top
xt2 b a top
"""
    devs = {d.name: d.nodes for d in flatten_text([CELLS], deck)}
    assert devs["xt1.xb.xi1.xm1"] == {"d": "xt1.xb.n1", "g": "a",
                                      "s": "0", "b": "0"}
    assert devs["xt2.xb.xi2.xm2"] == {"d": "a", "g": "xt2.xb.n1",
                                      "s": "xt2.vdd", "b": "xt2.vdd"}
    assert devs["xt2.xb.xh1"]["s"] == "xt2.xb.n1"
    assert len(devs) == 10


def test_global_node_stays():
    deck = "* bench\n.global vdd\n.subckt top p q\nxb p q vdd 0 buf\n" \
           ".ends\nxt1 a b top\n"
    devs = {d.name: d.nodes for d in flatten_text([CELLS], deck)}
    assert devs["xt1.xb.xi1.xm2"]["s"] == "vdd"


def test_undefined_subckt_fails():
    with pytest.raises(NetlistError, match="not defined"):
        flatten_text([CELLS], "* bench\nx1 a b c d bufx\n")


@pytest.mark.parametrize("deck", ["* bench\nx1 a b c buf\n",
                                  "* bench\nx1 a b c d e buf\n",
                                  "* bench\nxm a b c sg13_lv_nmos w=1u\n"])
def test_port_count_mismatch_fails(deck):
    with pytest.raises(NetlistError, match="ports|nodes"):
        flatten_text([CELLS], deck)


def test_unclosed_subckt_fails():
    with pytest.raises(NetlistError, match="lacks .ends"):
        flatten_text([CELLS.replace(".ends\n", "")], "* bench\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        flatten([tmp_path / "none.spice"], tmp_path / "none.sp")


def test_names_match_a_flattened_ngspice_run(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = DECK.format(pdk=pdk)
    run(deck, tmp_path, "buf", expect=["buf.raw"])
    names = set(read_raw(tmp_path / "buf.raw")[0].vectors)
    devs = flatten([tmp_path / "cells.spice"], tmp_path / "buf.sp")
    assert len(devs) == 5
    for d in devs:
        # the kit's device inside the leaf subckt: n.<instance>.n<model>
        inner = "v(n.%s.n%s#" % (d.name, d.model)
        assert any(n.startswith(inner) for n in names), inner
        for node in d.nodes.values():
            assert node in ("0", "gnd") or "v(%s)" % node in names, node


PASSIVES = """* a MOS beside kit passives
.subckt rc a b vss
XR1 a m vss rppd w=1u l=10u
XC1 m b cap_cmim w=10u l=10u
XM1 b a vss vss sg13_hv_nmos w=1u l=0.45u
.ends rc
"""


def test_kit_passives_are_passed_over_only_when_named():
    deck = "* bench\nXa in out 0 rc\n.end\n"
    devs = flatten_text([PASSIVES], deck, others=("rppd", "cap_cmim"))
    assert [(d.name, d.kind, d.nodes) for d in devs] == [
        ("xa.xm1", "hv", {"d": "out", "g": "in", "s": "0", "b": "0"})]
    # Not named: an undefined subcircuit is an error, not a silent skip.
    with pytest.raises(NetlistError):
        flatten_text([PASSIVES], deck, others=("rppd",))
