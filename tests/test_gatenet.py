"""The gate-network reduction and the merge that writes it, on geometries with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import gatenet  # noqa: E402
import merge_fingers  # noqa: E402


def test_finger_fed_from_one_end_reads_a_third():
    net = gatenet.Network()
    net.line("g", None, 300.0)
    assert net.solve("g") == pytest.approx(100.0)


def test_finger_fed_from_both_ends_reads_a_twelfth():
    net = gatenet.Network()
    net.resistor("g", "far", 0.0)
    net.line("g", "far", 300.0)
    assert net.solve("g") == pytest.approx(25.0, rel=1e-6)


def test_fingers_in_parallel_divide():
    net = gatenet.Network()
    for _ in range(10):
        net.line("g", None, 300.0)
    assert net.solve("g") == pytest.approx(10.0)


def test_series_resistor_adds():
    net = gatenet.Network()
    net.resistor("g", "a", 7.0)
    for _ in range(4):
        net.line("a", None, 120.0)
    assert net.solve("g") == pytest.approx(7.0 + 10.0)


def test_loaded_strap_reads_a_third_from_one_end_and_a_twelfth_from_both():
    # 200 fingers of no resistance at 1 um pitch on a 0.3 um Metal1 strap: 73.3 ohm end to end
    xs = [i + 0.5 for i in range(200)]
    r_strap = 0.110 * 200 / 0.3
    one = gatenet.Network()
    one.metal("g", "s:0", "Metal1", 0.5, 0.3)
    gatenet.strap_row(one, "s", xs, "Metal1", 0.3, 1e9)
    gatenet.fingers(one, ["s"], 200, 0.0)
    assert one.solve("g") == pytest.approx(r_strap / 3, rel=0.01)
    both = gatenet.Network()
    both.metal("g", "s:0", "Metal1", 0.5, 0.3)
    both.metal("g", "s:199", "Metal1", 0.5, 0.3)
    gatenet.strap_row(both, "s", xs, "Metal1", 0.3, 1e9)
    gatenet.fingers(both, ["s"], 200, 0.0)
    assert both.solve("g") == pytest.approx(r_strap / 12, rel=0.01)


def test_fingers_contacted_on_two_straps():
    net = gatenet.Network()
    for tag in ("a", "b"):
        net.resistor("g", "%s:0" % tag, 0.0)
        gatenet.strap_row(net, tag, [0.0], "Metal1", 1.0, 1e9)
    gatenet.fingers(net, ["a", "b"], 1, 240.0)
    assert net.solve("g") == pytest.approx(20.0, rel=1e-4)


def test_via_stack_and_runs_from_the_kit_values():
    # Metal1 to TopMetal1, four cuts a level: 4 x 9 / 4 + 2.2 / 4
    assert gatenet.stack_ohm("Metal1", "TopMetal1", 4) == pytest.approx(9.55)
    assert gatenet.cuts_ohm({"Via1": 2, "TopVia1": 1}) == pytest.approx(4.5 + 2.2)
    assert gatenet.metal_ohm("Metal1", 30.0, 0.3) == pytest.approx(11.0)
    with pytest.raises(ValueError):
        gatenet.stack_ohm("Metal3", "Metal1", 1)
    with pytest.raises(ValueError):
        gatenet.cuts_ohm({})


def test_model_part_of_a_thick_oxide_device_written_as_copies():
    # sg13_hv_nmos, 60 fingers of 10 um at l 0.45: (rgo + rshg W / (12 L) + rint / (W L)) / 60
    assert gatenet.model_part("sg13_hv_nmos", 60, 10.0, 0.45) == pytest.approx(
        (35.0 + 20.0 * 10 / (12 * 0.45) + 3.0856e-12 / (10e-6 * 0.45e-6)) / 60)


def test_model_part_of_a_thin_oxide_device_is_its_rint():
    # 1.3025e-11 ohm m2 over 5 x 0.13 um is 20.04 ohm a finger: M1's 48 fingers 0.4175 ohm,
    # a switch's 6 of 8 um 2.087 ohm
    assert gatenet.model_part("sg13_lv_nmos", 48, 5.0, 0.13) == pytest.approx(0.4175, abs=1e-4)
    assert gatenet.model_part("sg13_lv_nmos", 6, 8.0, 0.13) == pytest.approx(2.087, abs=1e-3)


def test_the_cards_rint_is_not_written_in_series():
    # ngspice keeps rint, so the series resistor of a thin-oxide device is its drawn network
    net = gatenet.Network()
    net.resistor("g", "a", 3.0)
    net.line("a", None, 30.0)
    rec = gatenet.record("test_cell", "M1", "sg13_lv_nmos", "g", ("d", "s"), 48, 5.0, 0.13,
                         net, "g")
    gatenet.RECORDS.pop("test_cell")
    assert rec["drawn_ohm"] == pytest.approx(13.0)
    assert rec["series_ohm"] == rec["drawn_ohm"]
    assert rec["model_ohm"] == pytest.approx(0.417, abs=1e-3)
    assert rec["total_ohm"] == pytest.approx(13.417, abs=1e-3)


def test_a_node_without_a_path_fails():
    net = gatenet.Network()
    net.line("g", None, 100.0)
    net.line("island", None, 100.0)
    with pytest.raises(gatenet.GateNetError):
        net.solve("g")
    with pytest.raises(gatenet.GateNetError):
        gatenet.Network().solve("g")


def _record(**kw):
    rec = {"device": "M3", "model": "sg13_hv_nmos", "gate": "g3", "nets": ["ld2", "ls2"],
           "fingers": 2, "write_as": "m", "drawn_ohm": 5.0, "series_ohm": 4.0,
           "total_ohm": 5.2}
    rec.update(kw)
    return rec


EXTRACTED = """* test cell
.subckt drv ld2 g3 ls2 vb4 lout vss
X1 ld2 g3 ls2 vss sg13_hv_nmos w=10u l=0.45u ad=2p as=1p pd=10u ps=6u pre_layout=0
X2 ls2 g3 ld2 vss sg13_hv_nmos w=10u l=0.45u ad=1p as=3p pd=6u ps=12u pre_layout=0
X3 ld2 vb4 lout ld2 sg13_lv_pmos w=5u l=0.13u ad=1p as=1p pd=6u ps=6u pre_layout=0
C1 g3 vss 1f
.ends drv
"""


def test_merge_writes_copies_and_the_gate_resistor():
    out = merge_fingers.merge_text(EXTRACTED, [_record()])
    lines = [ln.split() for ln in out.splitlines() if ln and not ln.startswith("*")]
    res = [ln for ln in lines if ln[0].lower().startswith("rg")]
    assert res == [["Rg_m3", "g3", "g3_rg_m3", "4"]]
    m3 = [ln for ln in lines if "sg13_hv_nmos" in ln][0]
    assert m3[2] == "g3_rg_m3"
    params = dict(w.split("=") for w in m3[6:])
    assert params["m"] == "2" and params["ng"] == "1" and params["w"] == "10u"
    # a finger's share of the junctions: 5 um2 of diffusion on ld2 over two fingers
    assert params["ad"] == "2.5p" and params["pd"] == "11u"
    assert params["as"] == "1p" and params["ps"] == "6u"
    assert any(ln[0] == "C1" for ln in lines)


def test_merge_leaves_a_small_network_out_and_keeps_ng_for_thin_oxide():
    rec = _record(device="M4", model="sg13_lv_pmos", gate="vb4", nets=["ld2", "lout"],
                  fingers=1, write_as="ng", series_ohm=0.4)
    out = merge_fingers.merge_text(EXTRACTED, [rec])
    assert "Rg_" not in out
    line = [ln for ln in out.splitlines() if "sg13_lv_pmos" in ln][0]
    assert " vb4 " in line and " m=" not in line and "ng=1" in line


def test_merge_refuses_a_record_with_no_device_or_a_wrong_finger_count():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_text(EXTRACTED, [_record(gate="g1")])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_text(EXTRACTED, [_record(nets=["ld2", "vss"])])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_text(EXTRACTED, [_record(fingers=3)])


TOP = """* top
.subckt top vdd vss a b
Xd a mid b vdd vss drvcell
Xe b mid a vdd vss drvcell2
.ends top
"""


def test_top_maps_leaf_nets_onto_the_flat_top():
    rec = {"device": "M1", "model": "sg13_hv_nmos", "gate": "g", "nets": ["p", "inner"]}
    out = merge_fingers.top_gates([("drvcell", [rec], ["p", "q", "r", "vdd", "vss"])], TOP)
    assert out[0]["device"] == "xd_M1"
    assert out[0]["gate"] == "xd_g"
    assert out[0]["nets"] == ["a", "xd_inner"]
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.top_gates([("nocell", [rec], ["p"])], TOP)
