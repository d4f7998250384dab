"""The model bench's own measurements: phasors referred to t = 0, the Thevenin equivalents of
the block runs, the I/Q gains from the wanted and image lines, the source impedance's network,
the stage tables and the noise vectors of the kit's poly resistors."""

import cmath
import math

import numpy as np
import pytest

from arbtx915 import modelbench as mb
from arbtx915.benches import BenchError


def test_phasor_is_referred_to_time_zero_in_a_window_that_does_not_start_there():
    f = 916e6
    t = np.linspace(0, 300e-9, 60001)
    amp, phi = 0.37, 1.1
    v = amp * np.cos(2 * np.pi * f * t + phi)
    t_len = 10 / f
    # a window ending at an arbitrary time inside the record, and the record's end
    for t_end in (t[45000], None):
        p = mb.phasor(t, v, f, (f,), t_len, 40 * f, t_end)
        assert abs(p) == pytest.approx(amp, rel=1e-4)
        assert cmath.phase(p) == pytest.approx(phi, abs=1e-3)


def test_phasor_refuses_a_window_end_between_time_points():
    f = 916e6
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(BenchError, match="window's end"):
        mb.phasor(t, np.cos(2 * np.pi * f * t), f, (f,), 10 / f, 40 * f, t_end=50.0123e-9)


def test_output_impedance_and_thevenin_of_a_known_source():
    e, z, z_load = 0.5 - 0.2j, 48.0 - 3.0j, 17.0 - 135.0j
    # signal: the source drives the load
    i_sig = e / (z + z_load)
    v_sig = i_sig * z_load
    assert mb.thevenin(v_sig, i_sig, z) == pytest.approx(e, abs=1e-12)
    # test current into the node, the source itself silent: it divides between z and the load
    i_inj = -1j * 20e-6
    v = i_inj * (z * z_load / (z + z_load))
    i_load = v / z_load
    assert mb.output_impedance(v, i_load, i_inj) == pytest.approx(z, abs=1e-9)
    # the load's current taken with the wrong sign would give another impedance
    assert abs(mb.output_impedance(v, -i_load, i_inj) - z) > 1


@pytest.mark.parametrize("k_i,k_q", [(0.69 - 0.07j, 0.70 - 0.06j), (0.5j, 0.45 + 0.1j)])
def test_iq_gains_from_the_wanted_and_image_lines(k_i, k_q):
    a = 0.01
    # e1 = k_i I + j k_q Q, I = a cos, Q = a sin, sampled over one baseband period
    n = 64
    th = 2 * np.pi * np.arange(n) / n
    e1 = k_i * a * np.cos(th) + 1j * k_q * a * np.sin(th)
    lines = np.fft.fft(e1) / n
    wanted, image = lines[1], lines[-1]
    got_i, got_q = mb.iq_gains(wanted, image, a)
    assert got_i == pytest.approx(k_i, abs=1e-12)
    assert got_q == pytest.approx(k_q, abs=1e-12)
    # the lines swapped give other gains (a negated Q moves the wanted line to the image)
    swapped = mb.iq_gains(image, wanted, a)
    assert abs(swapped[1] - k_q) > 0.1


def test_source_impedance_network():
    f = 916e6
    w = 2 * math.pi * f
    lines = mb.z1_lines(48.3 - 0.79j, f)
    assert lines[0] == "Rz1 s1 z1m 48.3"
    c = float(lines[1].split()[-1])
    assert -1 / (w * c) == pytest.approx(-0.79, rel=1e-9)
    lines = mb.z1_lines(40 + 5j, f)
    assert float(lines[1].split()[-1]) * w == pytest.approx(5, rel=1e-9)
    assert lines[1].startswith("Lz1")
    assert mb.z1_lines(48.3 + 1e-6j, f) == ["Rz1 s1 rf 48.3"]
    with pytest.raises(BenchError):
        mb.z1_lines(-5 + 1j, f)


def test_stage_table_sorted_and_strictly_increasing():
    t = mb._table([0.2, 0.1], [2 + 0j, 1 + 1j])
    assert t["amp_v"] == [0.1, 0.2]
    assert t["gain"] == [[1.0, 1.0], [2.0, 0.0]]
    with pytest.raises(BenchError, match="strictly increasing"):
        mb._table([0.1, 0.1], [1 + 0j, 1 + 0j])


def test_rppd_noise_vectors_of_the_listed_cells(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n"
                   ".subckt cascode rf vb1 ld1 ls1 vdd vss\n"
                   "X42 vb1 g1 vss rppd l=11.2u w=1u b=0\n"
                   "X1 ld1 vss cap_cmim l=18u w=18u\n"
                   ".ends\n"
                   ".subckt mixer_iq a b\n"
                   "X4 a b vss rppd l=15u w=2u b=0\n"
                   ".ends\n"
                   ".subckt driver in out\n"
                   "XRL lout vss vss rppd w=10u l=8.5u\n"
                   ".ends\n")
    got = mb.rppd_noise_vectors(str(net), {"cascode": "xcas", "driver": "xdrv"})
    assert got == ["onoise_n.xcas.x42.nr1", "onoise_n.xdrv.xrl.nr1"]
    with pytest.raises(BenchError, match="no rppd"):
        mb.rppd_noise_vectors(str(net), {"bias": "xbias"})
