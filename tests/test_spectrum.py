"""Spectra, CIM3, LO leakage, gain and compression on signals of known
closed-form content."""

import numpy as np
import pytest

from arbtx915.measure import (cim3_dbc, compression_db, gain_db,
                              lo_leak_0dbm_dbc, lo_leak_dbc, p_av_dbm, sideband)
from arbtx915.spectrum import SpectrumError, dbm, line, spectrum, window

F_LO, F_BB = 914e6, 2e6


def nonuniform_time(t_end=620e-9, seed=1):
    """A time grid with steps of 2..8 ps in random order, as an ngspice
    transient run leaves it."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 8e-12, int(t_end / 2e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


def cubic_tx(t, a, k, q_sign=1.0, gain=1.0, leak=0.0):
    """I and Q tones of amplitude a through I' = I - k I^3 (same for Q),
    upconverted as RF = I' cos(w_LO t) - Q' sin(w_LO t), times gain, plus
    a leak*cos(w_LO t) LO line."""
    i = a * np.cos(2 * np.pi * F_BB * t)
    q = q_sign * a * np.sin(2 * np.pi * F_BB * t)
    i, q = i - k * i ** 3, q - k * q ** 3
    wt = 2 * np.pi * F_LO * t
    return gain * (i * np.cos(wt) - q * np.sin(wt)) + leak * np.cos(wt)


def test_dbm_and_available_power():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-12)     # 10 mW
    assert dbm(1.0, r=100.0) == pytest.approx(10 * np.log10(5), abs=1e-12)
    assert p_av_dbm(0.2) == pytest.approx(10 * np.log10(0.4), abs=1e-12)
    # 1 V peak into 50 ohm from a = 0.1 V: 10 mW over 0.1 mW
    assert gain_db(1.0, 0.1) == pytest.approx(20.0, abs=1e-12)
    with pytest.raises(SpectrumError):
        dbm(0.0)
    with pytest.raises(SpectrumError):
        dbm(np.nan)


def test_spectrum_of_known_tones_on_nonuniform_grid():
    t = nonuniform_time()
    v = 0.3 + 0.5 * np.cos(2 * np.pi * 916e6 * t + 0.7) \
        - 0.02 * np.sin(2 * np.pi * 908e6 * t)
    f, X = spectrum(t, v, (F_LO, F_BB))
    assert f[1] - f[0] == pytest.approx(2e6)
    assert line(f, X, 0.0) == pytest.approx(0.3, abs=1e-6)
    assert abs(line(f, X, 916e6)) == pytest.approx(0.5, rel=1e-5)
    assert abs(line(f, X, 908e6)) == pytest.approx(0.02, rel=1e-4)
    assert abs(line(f, X, 914e6)) < 1e-6
    # the phase refers to the window start, t_end - 500 ns
    t0 = t[-1] - 500e-9
    want = 0.5 * np.exp(1j * (2 * np.pi * 916e6 * t0 + 0.7))
    assert abs(line(f, X, 916e6) - want) < 1e-5


def test_window_takes_the_last_500_ns():
    t = nonuniform_time()
    v = np.where(t > t[-1] - 500e-9, 1.0, 0.0) * np.cos(2 * np.pi * 10e6 * t)
    tu, vu = window(t, v)
    assert len(tu) == 20000 and tu[-1] - tu[0] == pytest.approx(
        500e-9 - 25e-12)
    assert tu[-1] < t[-1] and tu[0] == pytest.approx(t[-1] - 500e-9)


def test_short_record_fails():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(SpectrumError, match="shorter"):
        spectrum(t, np.sin(t), (F_LO, F_BB))


def test_off_bin_frequency_fails():
    t = np.linspace(0, 600e-9, 60001)
    f, X = spectrum(t, np.cos(2 * np.pi * 916e6 * t), (F_LO, F_BB))
    with pytest.raises(SpectrumError, match="not on a bin"):
        line(f, X, 915e6)
    with pytest.raises(SpectrumError, match="not on a bin"):
        line(f, X, 30e9)


@pytest.mark.parametrize("k", [3.3333, 0.5, -2.0])    # k < 0: expansion
def test_cubic_term_gives_closed_form_compression_and_cim3(k):
    t = nonuniform_time()
    a_ss, a = 0.002, 0.2
    g = 3.0
    results = {}
    for amp in (a_ss, a):
        f, X = spectrum(t, cubic_tx(t, amp, k, gain=g, leak=0.01), (F_LO, F_BB))
        results[amp] = (f, X)
    f, X = results[a]
    # fundamental a (1 - 3 k a^2 / 4); third harmonic of I and Q k a^3/4
    fund = a * (1 - 3 * k * a * a / 4)
    c = cim3_dbc(f, X, F_LO, F_BB)
    assert c["wanted_hz"] == 916e6 and c["cim3_hz"] == 908e6
    want_cim3 = 20 * np.log10(abs(k) * a ** 3 / 4 / fund)
    assert c["cim3_dbc"] == pytest.approx(want_cim3, abs=0.01)
    assert lo_leak_dbc(f, X, F_LO, F_BB) == pytest.approx(
        20 * np.log10(0.01 / (g * fund)), abs=0.01)
    g_large = gain_db(line(f, X, 916e6), a)
    g_ss = gain_db(line(*results[a_ss], 916e6), a_ss)
    # gain: (g * fund)^2 / 100 ohm over a^2 / 100 ohm
    assert g_large == pytest.approx(20 * np.log10(g * fund / a), abs=0.01)
    want_comp = 20 * np.log10((1 - 3 * k * a_ss ** 2 / 4)
                              / (1 - 3 * k * a * a / 4))
    assert abs(want_comp) > 0.02 and np.sign(want_comp) == np.sign(k)
    assert compression_db(g_ss, g_large) == pytest.approx(want_comp,
                                                          abs=0.01)


def test_negated_q_moves_cim3_to_920_mhz():
    t = nonuniform_time()
    k, a = 3.3333, 0.2
    f, X = spectrum(t, cubic_tx(t, a, k), (F_LO, F_BB))
    fn, Xn = spectrum(t, cubic_tx(t, a, k, q_sign=-1.0), (F_LO, F_BB))
    assert sideband(fn, Xn, F_LO, F_BB) == (912e6, 920e6)
    c, cn = cim3_dbc(f, X, F_LO, F_BB), cim3_dbc(fn, Xn, F_LO, F_BB)
    assert cn["wanted_hz"] == 912e6 and cn["cim3_hz"] == 920e6
    want = 20 * np.log10(k * a ** 3 / 4 / (a * (1 - 3 * k * a * a / 4)))
    assert cn["cim3_dbc"] == pytest.approx(want, abs=0.01)
    assert cn["cim3_dbc"] == pytest.approx(c["cim3_dbc"], abs=1e-4)
    # the 908 MHz bin is empty in the mirrored case
    assert abs(line(fn, Xn, 908e6)) < 1e-5 * abs(line(fn, Xn, 920e6))


def test_equal_sidebands_are_undecided():
    t = np.linspace(0, 600e-9, 60001)
    v = np.cos(2 * np.pi * 916e6 * t) + np.cos(2 * np.pi * 912e6 * t)
    f, X = spectrum(t, v, (F_LO, F_BB))
    X[np.argmin(np.abs(f - 912e6))] = X[np.argmin(np.abs(f - 916e6))]
    with pytest.raises(Exception, match="undecided"):
        cim3_dbc(f, X, F_LO, F_BB)


@pytest.mark.parametrize("g_ss,g_large,want", [
    (10.0, 10.7, -0.7), (10.0, 9.2, 0.8), (9.2, 10.0, -0.8)])
def test_compression_is_signed(g_ss, g_large, want):
    assert compression_db(g_ss, g_large) == pytest.approx(want, abs=1e-12)


def test_compression_of_nan_fails():
    with pytest.raises(Exception):
        compression_db(10.0, float("nan"))


def test_a_record_whose_tones_the_window_does_not_hold_whole_is_refused():
    # First-cut review F3: LO 915 MHz and baseband 1 MHz put the wanted line at 916 MHz, on a
    # 2 MHz bin, but the LO feed-through (915 MHz) sits between bins and leaks into the wanted
    # and CIM3 bins. Without the coherence check the compression moves with the LO line's
    # phase, with no error.
    t = nonuniform_time()
    f_lo, f_bb = 915e6, 1e6
    v_big = 1.0 * np.cos(2 * np.pi * (f_lo + f_bb) * t)
    v_leak = 0.3 * np.cos(2 * np.pi * f_lo * t + 1.0)
    with pytest.raises(SpectrumError, match="whole number"):
        spectrum(t, v_big + v_leak, (f_lo, f_bb))
    # What the check prevents: with only the wanted line's own bin checked, the same record
    # reads a wanted line off by far more than 0.2 dB.
    from arbtx915.spectrum import window
    tu, vu = window(t, v_big + v_leak)
    X = np.fft.rfft(vu) / len(vu) * 2
    f = np.fft.rfftfreq(len(vu), tu[1] - tu[0])
    err_db = 20 * np.log10(abs(line(f, X, 916e6)) / 1.0)
    assert abs(err_db) > 0.2


def test_coherent_tones_pass_and_dc_is_allowed():
    t = nonuniform_time()
    f, X = spectrum(t, np.cos(2 * np.pi * 914e6 * t), (914e6, 0.0))
    assert abs(line(f, X, 914e6)) == pytest.approx(1.0, rel=1e-5)
    with pytest.raises(SpectrumError):
        spectrum(t, np.cos(2 * np.pi * 914e6 * t), ())


@pytest.mark.parametrize("g", [3.0, 4.0])
def test_lo_leakage_at_0dbm_is_the_lo_line_in_dbm(g):
    # a 1 mV peak LO line into 50 ohm is -50 dBm: -50 dBc at 0 dBm output, whatever the
    # record's own wanted line (0.1 V a leg times g: -0.46 dBm for 3, +2.04 dBm for 4)
    t = nonuniform_time()
    f, X = spectrum(t, cubic_tx(t, 0.1, 0.0, gain=g, leak=1e-3), (F_LO, F_BB))
    assert lo_leak_0dbm_dbc(f, X, F_LO) == pytest.approx(-50.0, abs=0.01)
    assert lo_leak_dbc(f, X, F_LO, F_BB) == pytest.approx(-50.0 - dbm(0.1 * g), abs=0.01)
    with pytest.raises(SpectrumError):
        lo_leak_0dbm_dbc(f, X, F_LO + 0.5e6)
