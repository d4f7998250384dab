"""layout/top_wires.py: the top's wiring loads from the extracted top less its leaves."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import top_wires  # noqa: E402

LEAF_NETS = {"mixer_iq": "rf vlob bbcm", "cascode": "rf vb1 ld1", "driver": "in vb3 vb4",
             "bias": "vb1 vb3 vb4 vlob bbcm"}


def write_netlists(folder, top_rf="30f", leaf_rf="4f"):
    """A top with 30 fF on rf (a coupling cap to vb1 among them) and leaves with 4 fF on each
    of their ports."""
    with open(folder / "arbtx915.spice", "w") as f:
        f.write(".subckt arbtx915 vdd vss\n")
        f.write("C0 rf vss %s\nC1 rf vb1 5f\n" % top_rf)
        for i, net in enumerate(("ld1", "vb1", "vb3", "vb4", "vlob", "bbcm")):
            f.write("C%d %s vss 20f\n" % (i + 2, net))
        f.write(".ends\n")
    for cell, ports in LEAF_NETS.items():
        with open(folder / ("%s.spice" % cell), "w") as f:
            f.write(".subckt %s %s vss\n" % (cell, ports))
            for i, p in enumerate(ports.split()):
                f.write("C%d %s vss %s\n" % (i, p, leaf_rf if p == "rf" else "4f"))
            f.write(".ends\n")


def test_known_loads(tmp_path):
    write_netlists(tmp_path)
    out = tmp_path / "wires.sp"
    top_wires.main(str(tmp_path), str(out))
    caps = {w[1]: w[3] for w in (line.split() for line in out.read_text().splitlines())
            if w and w[0].startswith("Cw_")}
    # rf: 30 + 5 (coupling to vb1) - 4 (mixer) - 4 (cascode)
    assert caps["rf"] == "27.0f"
    # vb1: 20 + 5 - 4 - 4; ld1: 20 - 4 (cascode) - 4 (the driver's in)
    assert caps["vb1"] == "17.0f"
    assert caps["ld1"] == "12.0f"


def test_leaves_over_top_fails(tmp_path):
    write_netlists(tmp_path, top_rf="1f", leaf_rf="10f")
    with pytest.raises(SystemExit):
        top_wires.main(str(tmp_path), str(tmp_path / "wires.sp"))


def test_garbled_value_fails(tmp_path):
    write_netlists(tmp_path, top_rf="3x0f")
    with pytest.raises(SystemExit):
        top_wires.main(str(tmp_path), str(tmp_path / "wires.sp"))


def test_missing_netlist_fails(tmp_path):
    write_netlists(tmp_path)
    os.remove(tmp_path / "driver.spice")
    with pytest.raises((SystemExit, OSError)):
        top_wires.main(str(tmp_path), str(tmp_path / "wires.sp"))
