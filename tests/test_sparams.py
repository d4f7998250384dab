"""Output match and stability from Touchstone files of known two-ports."""

import numpy as np
import pytest

from arbtx915.ngrun import run
from arbtx915.sparams import SParamError, figures, s22_db


def write_s2p(path, rows):
    """rows: (f_hz, s11, s21, s12, s22), complex; RI format, 50 ohm."""
    lines = ["! two-port of known S-parameters", "# Hz S RI R 50"]
    for f, *s in rows:
        lines.append("%.9e " % f + " ".join("%.9e %.9e" % (x.real, x.imag)
                                            for x in np.asarray(s, complex)))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edge", [902e6, 928e6])
def test_s22_worst_in_band_edges_included(tmp_path, edge):
    s22 = {800e6: 0.5, 902e6: 0.1, 915e6: 0.1j, 928e6: -0.1, 1e9: 0.5}
    s22[edge] = 0.2j                       # worst at one band edge
    rows = [(f, 0.0, 0.5, 0.05, s) for f, s in s22.items()]
    got = figures(write_s2p(tmp_path / "a.s2p", rows))
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-9)


def test_known_k_and_delta(tmp_path):
    rows = [(500e6, 0.5, 2.0, 0.1, 0.5),     # K 1.25625, |D| 0.05
            (915e6, 0.5, 2.0, 0.2, 0.5),     # K 0.653125, |D| 0.15
            (4e9, 0.5, 2.0, 0.1, 0.5),
            (6e9, 0.5, 2.0, 0.5, 0.5)]       # outside the span: ignored
    got = figures(write_s2p(tmp_path / "k.s2p", rows))
    assert got["k_min"] == pytest.approx(0.653125, abs=1e-9)
    assert got["delta_max"] == pytest.approx(0.15, abs=1e-9)
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    rows[1] = (915e6, 0.5, 2.0, 0.1, 0.5)
    got = figures(write_s2p(tmp_path / "k2.s2p", rows))
    assert got["k_min"] == pytest.approx(1.25625, abs=1e-9)
    assert got["delta_max"] == pytest.approx(0.05, abs=1e-9)


def test_no_point_in_band_fails(tmp_path):
    rows = [(800e6, 0.1, 0.5, 0.05, 0.1), (1e9, 0.1, 0.5, 0.05, 0.1)]
    with pytest.raises(SParamError, match="no frequency point in the band"):
        figures(write_s2p(tmp_path / "a.s2p", rows))


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "g.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.2 0.3\n")
    with pytest.raises(SParamError):
        figures(path)
    with pytest.raises(SParamError):
        figures(tmp_path / "none.s2p")


L_NETWORK = """* series 50 ohm, then 200 ohm shunt at port 2
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50
R2 p2 0 200
.csparam Rbase=50
.control
sp lin 246 100meg 5g
wrs2p lnet.s2p
.endc
.end
"""


def test_ngspice_written_touchstone(tmp_path):
    # ABCD = [[1.25, 50], [0.005, 1]]: S11 = 2/7, S22 = 1/7, S21 = S12 = 4/7,
    # |Delta| = 2/7, K = 1.5
    run(L_NETWORK, tmp_path, "lnet", expect=["lnet.s2p"])
    got = figures(tmp_path / "lnet.s2p")
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(1 / 7), abs=1e-4)
    assert got["k_min"] == pytest.approx(1.5, abs=1e-5)
    assert got["delta_max"] == pytest.approx(2 / 7, abs=1e-6)


def test_s22_db_every_point(tmp_path):
    rows = [(800e6, 0.0, 0.5, 0.05, 0.5), (915e6, 0.0, 0.5, 0.05, 0.1j),
            (1e9, 0.0, 0.5, 0.05, -0.2)]
    f, s = s22_db(write_s2p(tmp_path / "s.s2p", rows))
    assert f == [800e6, 915e6, 1e9]
    assert s == pytest.approx([20 * np.log10(0.5), -20.0, 20 * np.log10(0.2)], abs=1e-9)
    (tmp_path / "bad.s2p").write_text("# Hz S RI R 50\n1e9 0 0 0\n")
    with pytest.raises(SParamError):
        s22_db(tmp_path / "bad.s2p")
