"""The system model on chains and signals of known closed-form answers."""

import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from arbtx915 import model
from arbtx915.model import Chain, ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model", "example.json")
R = 50.0


def table(amp, gain):
    return {"amp_v": [float(a) for a in amp], "gain": [complex(g) for g in gain]}


FLAT = table([1e-3, 100.0], [1, 1])


def params(k_i=1, k_q=None, leak=0, mixer=FLAT, cascode=FLAT, driver=FLAT, noise=None,
           full_scale=0.2):
    """A parameter set in Python form (complex numbers as complex)."""
    return {"format": "arbtx915-model 1", "corner": "typical", "netlist": "schematic",
            "f_lo_hz": 914e6, "f_bb_hz": 2e6, "load_ohm": R, "full_scale_v": full_scale,
            "mixer": {"k_i": complex(k_i), "k_q": complex(k_i if k_q is None else k_q),
                      "lo_leak_v": complex(leak), "am_am": copy.deepcopy(mixer)},
            "cascode": copy.deepcopy(cascode), "driver": copy.deepcopy(driver),
            "noise": None if noise is None else {"out_v2_per_hz": noise, "estimate": True}}


def to_json(obj):
    """Complex numbers as [re, im], as the parameter file holds them."""
    if isinstance(obj, complex):
        return [obj.real, obj.imag]
    if isinstance(obj, dict):
        return {k: to_json(v) for k, v in obj.items()}
    if isinstance(obj, list):
        return [to_json(v) for v in obj]
    return obj


def dbm(v):
    return 10 * math.log10(abs(v) ** 2 / (2 * R) / 1e-3)


# CW figures -------------------------------------------------------------------------------

def test_available_power_and_linear_gain():
    assert model.p_av_dbm(0.2) == pytest.approx(10 * math.log10(0.4), abs=1e-12)
    # a voltage gain g from the leg to the 50 ohm antenna: P_out/P_av = g^2 (100/100)
    for g in (1.0, 2.0, 0.5j):
        chain = Chain(params(k_i=g))
        assert model.cw_gain_db(chain, 0.01) == pytest.approx(20 * math.log10(abs(g)),
                                                              abs=1e-9)
    with pytest.raises(ModelError):
        model.p_av_dbm(0.0)


@pytest.mark.parametrize("stage", ["mixer", "cascode", "driver"])
def test_cubic_am_am_gives_closed_form_p1db(stage):
    # gain 1 - c|e|^2 densely tabulated in one block; the others flat (cascode 2 exp(j0.4))
    c = 1.0
    amp = np.geomspace(1e-3, 0.8, 400)
    cubic = table(amp, 1 - c * amp ** 2)
    g_cas = 2 * np.exp(0.4j)
    k = 0.5 + 0.5j
    blocks = {"mixer": FLAT, "cascode": table([1e-3, 100.0], [g_cas, g_cas]), "driver": FLAT}
    if stage == "cascode":
        blocks["cascode"] = cubic
        g_cas = 1.0
    else:
        blocks[stage] = cubic
    chain = Chain(params(k_i=k, **blocks))
    # the block's input amplitude per volt of drive
    before = {"mixer": 1.0, "cascode": abs(k), "driver": abs(k * g_cas)}[stage]
    e_1db = math.sqrt((1 - 10 ** (-1 / 20)) / c)
    a_1db = e_1db / before
    gain_ss = 20 * math.log10(abs(k * g_cas))
    got = model.p1db(chain, 1e-4, 0.75 / before)
    assert got["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-3)
    assert got["a_v"] == pytest.approx(a_1db, rel=0.05 / 8.686)
    assert got["pin_dbm"] == pytest.approx(model.p_av_dbm(a_1db), abs=0.05)
    assert got["pout_dbm"] == pytest.approx(model.p_av_dbm(a_1db) + gain_ss - 1, abs=0.05)
    # on a coarse grid (0.5 dB of drive) the linear interpolation still holds it
    coarse = model.p1db(chain, 1e-4, 0.75 / before, points_per_db=2)
    assert coarse["pin_dbm"] == pytest.approx(model.p_av_dbm(a_1db), abs=0.05)


def test_p1db_after_class_ab_expansion():
    # G(A) = 1 + b A^2 - c A^4 rises to +0.27 dB before it falls: only the first fall counts
    b, c = 0.5, 2.0
    amp = np.geomspace(1e-3, 0.7, 500)
    chain = Chain(params(driver=table(amp, 1 + b * amp ** 2 - c * amp ** 4)))
    d = 1 - 10 ** (-1 / 20)
    a_1db = math.sqrt((b + math.sqrt(b * b + 4 * c * d)) / (2 * c))
    got = model.p1db(chain, 1e-4, 0.69)
    assert got["pin_dbm"] == pytest.approx(model.p_av_dbm(a_1db), abs=0.05)
    assert got["pout_dbm"] == pytest.approx(model.p_av_dbm(a_1db) - 1, abs=0.05)
    # in the expansion the compression is negative, by the closed form
    a = 0.35
    want = -20 * math.log10(1 + b * a ** 2 - c * a ** 4)
    assert want < -0.2
    assert model.compression_db(chain, 1e-4, a) == pytest.approx(want, abs=0.01)


def test_p1db_is_none_when_the_gain_never_drops_a_db():
    amp = np.geomspace(1e-3, 1.0, 50)
    # 0.9 dB of compression at the top of the sweep, no more
    chain = Chain(params(cascode=table(amp, 10 ** (-0.9 / 20 * (amp / 1.0) ** 2))))
    assert model.p1db(chain, 1e-3, 1.0) is None
    assert model.p1db(Chain(params()), 1e-3, 10.0) is None


@pytest.mark.parametrize("phi_deg", [10.0, -10.0, 3.0])
def test_iq_phase_error_gives_its_image_on_the_minus_one_line(phi_deg):
    phi = math.radians(phi_deg)
    k_i = 0.8 * np.exp(0.3j)
    g = 2 * np.exp(-0.7j)
    chain = Chain(params(k_i=k_i, k_q=k_i * np.exp(1j * phi),
                         cascode=table([1e-3, 100.0], [g, g])))
    a = 0.05
    lines = model.cw_lines(chain, a)
    # I + j e^{j phi} Q = a/2 [(1 + e^{j phi}) e^{j w t} + (1 - e^{j phi}) e^{-j w t}]
    assert lines["wanted"] == pytest.approx(g * k_i * a * (1 + np.exp(1j * phi)) / 2,
                                            abs=1e-12)
    assert lines["image"] == pytest.approx(g * k_i * a * (1 - np.exp(1j * phi)) / 2,
                                           abs=1e-12)
    ratio = abs(lines["image"]) / abs(lines["wanted"])
    assert ratio == pytest.approx(abs(math.tan(phi / 2)), rel=1e-9)
    assert abs(lines["lo"]) < 1e-12 and abs(lines["cim3"]) < 1e-12


@pytest.mark.parametrize("eps", [0.1, -0.1])
def test_iq_gain_error_gives_its_image(eps):
    chain = Chain(params(k_i=0.5, k_q=0.5 * (1 + eps)))
    lines = model.cw_lines(chain, 0.1)
    assert abs(lines["image"]) / abs(lines["wanted"]) == pytest.approx(
        abs(eps) / abs(2 + eps), rel=1e-9)
    # the image has the sign of k_i - k_q: (k_i - k_q) a / 2
    assert lines["image"] == pytest.approx(-0.5 * eps * 0.1 / 2, abs=1e-12)


def test_cim3_of_an_image_through_a_cubic_stage():
    # e1 = W e^{jwt} + M e^{-jwt} through e (1 - c|e|^2): the -3 line is -c W* M^2 and the
    # +3 line -c W^2 M* (no other product reaches +-3)
    c, eps, a = 1.0, 0.2, 0.3
    amp = np.geomspace(1e-3, 0.6, 600)
    chain = Chain(params(k_i=1.0, k_q=1 + eps, cascode=table(amp, 1 - c * amp ** 2)))
    W, M = a * (2 + eps) / 2, -a * eps / 2
    lines = model.cw_lines(chain, a)
    assert lines["cim3"] == pytest.approx(-c * np.conj(W) * M ** 2, rel=0.01)
    x = a * np.exp(2j * np.pi * np.arange(64) / 64)
    V = np.fft.fft(chain.envelope(x)) / 64
    assert V[3] == pytest.approx(-c * W ** 2 * np.conj(M), rel=0.01)
    assert abs(V[3]) > 5 * abs(V[-3])


def test_swapped_q_puts_the_whole_signal_on_the_image():
    lines = model.cw_lines(Chain(params(k_i=0.5, k_q=-0.5)), 0.1)
    assert abs(lines["wanted"]) < 1e-12
    assert lines["image"] == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("stage", ["cascode", "driver"])
@pytest.mark.parametrize("beta", [0.2, -0.2])
def test_am_pm_rotates_the_output_by_the_known_angle(stage, beta):
    # phase beta ln(A/a0) and a gain (A/a0)^0.1: both straight lines in ln A, which the
    # interpolation holds exactly; the other stage a flat 2 (cascode) or 1.5 (driver)
    a0 = 1e-3
    amp = np.geomspace(a0, 10.0, 9)
    curve = table(amp, (amp / a0) ** 0.1 * np.exp(1j * beta * np.log(amp / a0)))
    g_other = 2.0 if stage == "driver" else 1.5
    other = table([1e-3, 100.0], [g_other, g_other])
    blocks = {"cascode": other, "driver": curve} if stage == "driver" \
        else {"cascode": curve, "driver": other}
    k = 0.5
    chain = Chain(params(k_i=k, **blocks))
    for a in (0.01, 0.1):
        A = k * a * (2.0 if stage == "driver" else 1.0)     # the block's input amplitude
        w = model.cw_lines(chain, a)["wanted"]
        assert np.angle(w) == pytest.approx(beta * math.log(A / a0), abs=1e-9)
        assert abs(w) == pytest.approx(k * a * g_other * (A / a0) ** 0.1, rel=1e-9)
    # below the table's smallest point the gain is that point's
    w = model.cw_lines(chain, a0 / 10)["wanted"]
    assert w == pytest.approx(k * a0 / 10 * abs(other["gain"][0]), rel=1e-12)


def test_table_interpolation_does_not_overshoot():
    amp = [1e-3, 1e-2, 2e-2, 1e-1, 1.0]
    db = [0.0, 0.0, -3.0, -3.0, -3.0]
    t = model.Table("cascode", amp, [10 ** (d / 20) for d in db])
    a = np.geomspace(1e-4, 1.0, 2000)
    g = 20 * np.log10(np.abs(t(a)))
    assert np.all(g <= 1e-12) and np.all(g >= -3 - 1e-12)
    assert np.all(np.diff(g) <= 1e-12)
    assert np.allclose(20 * np.log10(np.abs(t(np.array(amp)))), db, atol=1e-12)


def test_lo_leakage_is_the_zero_line():
    leak = 0.004 - 0.003j                          # |L| = 5 mV
    g = 2 * np.exp(0.3j)
    chain = Chain(params(k_i=0.5, leak=leak, cascode=table([1e-3, 100.0], [g, g]),
                         driver=table([1e-3, 100.0], [1.5, 1.5])))
    a = 0.1
    lines = model.cw_lines(chain, a)
    assert lines["lo"] == pytest.approx(3 * np.exp(0.3j) * leak, abs=1e-12)
    assert abs(lines["lo"]) == pytest.approx(0.015, rel=1e-12)
    assert lines["wanted"] == pytest.approx(3 * np.exp(0.3j) * 0.5 * a, abs=1e-12)
    assert 20 * np.log10(abs(lines["lo"]) / abs(lines["wanted"])) == pytest.approx(
        20 * math.log10(0.005 / 0.05), abs=1e-9)
    assert chain.envelope(np.zeros(4)) == pytest.approx(np.full(4, 3 * np.exp(0.3j) * leak))


# the BPSK signal ---------------------------------------------------------------------------

def rc_independent(u):
    """sinc(u) cos(pi u)/(1 - 4u^2), limit 1/2 at u = +-1/2, zero beyond 8 chips."""
    if abs(u) > 8:
        return 0.0
    if abs(abs(2 * u) - 1) < 1e-12:
        return 0.5
    if u == 0:
        return 1.0
    return math.sin(math.pi * u) / (math.pi * u) * math.cos(math.pi * u) / (1 - 4 * u * u)


def test_pulse_has_zero_isi_and_its_limit_point():
    assert model.rc_pulse(0.0) == 1.0
    for k in range(1, 9):
        assert abs(model.rc_pulse(k)) < 1e-15 and abs(model.rc_pulse(-k)) < 1e-15
    assert model.rc_pulse(0.5) == 0.5 and model.rc_pulse(-0.5) == 0.5
    # continuous through the limit point, and the formula elsewhere
    for d in (1e-4, -1e-4, 1e-7):
        assert model.rc_pulse(0.5 + d) == pytest.approx(0.5, abs=2e-4)
    for u in (0.25, 0.7, 1.5, 3.3, -2.75):
        assert model.rc_pulse(u) == pytest.approx(rc_independent(u), abs=1e-14)
    assert model.rc_pulse(8.5) == 0.0
    # in the signal: the chip instants carry the chips alone
    x, fs, chips, m0 = model.bpsk_rc(300, 8, 11)
    rms = 1 / abs(x[m0])
    assert np.allclose(x[m0 + 8 * np.arange(300)] * rms, chips, atol=1e-12, rtol=0)


def test_bpsk_signal_and_its_peak_to_average_ratio():
    n, sps = 60, 8
    x, fs, chips, m0 = model.bpsk_rc(n, sps, 7)
    assert fs == 600e3 * sps and m0 == 8 * sps
    assert set(np.unique(chips)) == {-1, 1}
    assert np.isrealobj(x) and np.mean(x ** 2) == pytest.approx(1.0, rel=1e-12)
    # direct sum of the pulse formula over the chips
    N = (n - 1 + 16) * sps + 1
    ref = np.array([sum(c * rc_independent((m - 8 * sps) / sps - k)
                        for k, c in enumerate(chips)) for m in range(N)])
    ref /= math.sqrt(np.mean(ref ** 2))
    assert len(x) == N
    assert np.allclose(x, ref, atol=1e-12, rtol=0)
    papr = 10 * math.log10(np.max(ref ** 2) / np.mean(ref ** 2))
    assert model.papr_db(x) == pytest.approx(papr, abs=1e-9)
    assert model.papr_db(np.exp(1j * np.arange(10))) == pytest.approx(0.0, abs=1e-12)


def test_bpsk_occupied_bandwidth_is_the_raised_cosine_s():
    # |P(f)|^2 = cos^4(pi f T/2), |f| < 1/T: 99 % of it within +-f99
    T = 1 / 600e3
    F = lambda th: 3 * th / 8 + math.sin(2 * th) / 4 + math.sin(4 * th) / 32  # int cos^4
    th = brentq(lambda th: F(th) / (3 * math.pi / 16) - 0.99, 0, math.pi / 2)
    want = 2 * (2 * th / (math.pi * T))
    x, fs, _, _ = model.bpsk_rc(8192, 16, 1)
    f, p = model.psd_rbw(0.1 * x, fs, rbw=10e3)
    assert model.obw_hz(f, p) == pytest.approx(want, rel=0.01)


def test_obw_of_a_flat_band():
    df = 1e3
    f = np.arange(-200, 201) * df
    for lo, hi in ((-30, 30), (10, 90)):
        p = np.where((f >= lo * df) & (f <= hi * df), 0.0, -300.0)
        width = (hi - lo + 1) * df
        assert model.obw_hz(f, p) == pytest.approx(0.99 * width, rel=1e-9)
        assert model.obw_hz(f[::-1], p[::-1], 0.5) == pytest.approx(0.5 * width, rel=1e-9)


# EVM and noise -----------------------------------------------------------------------------

def test_evm_of_a_known_additive_noise():
    rng = np.random.default_rng(5)
    ref = rng.integers(0, 2, 50000) * 2 - 1.0
    sigma = 0.03                                   # E|n|^2 = sigma^2, |c ref| = 2
    y = 2 * np.exp(0.3j) * ref + sigma / math.sqrt(2) * (rng.standard_normal(50000)
                                                          + 1j * rng.standard_normal(50000))
    assert model.evm_pct(y, ref, np.arange(50000)) == pytest.approx(100 * sigma / 2, rel=0.02)
    assert model.evm_pct(2j * ref, ref, np.arange(50000)) == pytest.approx(0.0, abs=1e-12)


def test_output_noise_gives_its_psd_and_its_evm():
    S = 4e-12                                      # V^2/Hz, one-sided, at the antenna
    g = 3 * np.exp(-0.2j)
    chain = Chain(params(cascode=table([1e-3, 100.0], [g, g]), noise=S))
    x, fs, chips, m0 = model.bpsk_rc(20000, 8, 3)
    # the noise alone: E|n|^2 = 2 S fs; in 100 kHz it carries S rbw / R
    n = chain.envelope(np.zeros(200000), noise=np.random.default_rng(1), fs=fs)
    assert np.mean(np.abs(n) ** 2) == pytest.approx(2 * S * fs, rel=0.01)
    f, p = model.psd_rbw(n, fs)
    assert np.mean(10 ** (p / 10)) * 1e-3 == pytest.approx(S * 100e3 / R, rel=0.02)
    # with the signal: EVM = rms(n) / |g s x_chip|
    s = 0.05
    y = chain.envelope(s * x, noise=np.random.default_rng(2), fs=fs)
    want = 100 * math.sqrt(2 * S * fs) / (3 * s * abs(x[m0]))
    assert 2 < want < 10
    got = model.evm_pct(y, chips, m0 + 8 * np.arange(len(chips)))
    assert got == pytest.approx(want, rel=0.025)
    # the same generator seed gives the same record
    y2 = chain.envelope(s * x, noise=np.random.default_rng(2), fs=fs)
    assert np.array_equal(y, y2)
    with pytest.raises(ModelError, match="fs"):
        chain.envelope(x, noise=np.random.default_rng(2))
    with pytest.raises(ModelError, match="no noise"):
        Chain(params()).envelope(x, noise=np.random.default_rng(2), fs=fs)


# spectrum and mask -------------------------------------------------------------------------

def test_psd_integrates_to_the_average_power():
    # exact for a constant-envelope record; within the scatter for a modulated one
    fs = 9.6e6
    t = np.arange(50000) / fs
    y = 0.3 * np.exp(2j * np.pi * 123.4e3 * t + 0.2j)
    f, p = model.psd_rbw(y, fs)
    df = f[1] - f[0]
    assert df == pytest.approx(100e3 / 1.5)
    total = np.sum(10 ** (p / 10) * 1e-3) * df / 100e3
    assert total == pytest.approx(0.3 ** 2 / (2 * R), rel=1e-9)
    chain = Chain(params(k_i=0.7, driver=table(np.geomspace(1e-3, 1, 30),
                                               1 - 0.3 * np.geomspace(1e-3, 1, 30) ** 2),
                         noise=1e-13))
    x, fs, _, _ = model.bpsk_rc(4096, 16, 2)
    y = chain.envelope(0.15 * x, noise=np.random.default_rng(3), fs=fs)
    f, p = model.psd_rbw(y, fs)
    total = np.sum(10 ** (p / 10) * 1e-3) * (f[1] - f[0]) / 100e3
    assert total == pytest.approx(np.mean(np.abs(y) ** 2) / (2 * R), rel=0.005)


@pytest.mark.parametrize("k", [5, -5, 30, -71])
def test_cw_line_puts_its_power_in_one_rbw_at_its_offset(k):
    fs = 9.6e6
    f0 = k * fs / 144
    t = np.arange(30000) / fs
    y = 0.2 * np.exp(2j * np.pi * f0 * t)
    f, p = model.psd_rbw(y, fs)
    i = int(np.argmax(p))
    assert f[i] == pytest.approx(f0, abs=1e-6)
    assert p[i] == pytest.approx(dbm(0.2), abs=1e-9)
    # the Hann window's neighbours hold a quarter each; two bins away nothing
    assert p[i - 1] == pytest.approx(dbm(0.2) - 6.0206, abs=1e-3)
    assert p[(i + 2) % len(p)] < dbm(0.2) - 200


def test_psd_refuses_a_rbw_without_a_whole_segment():
    with pytest.raises(ModelError, match="segment"):
        model.psd_rbw(np.ones(10000), 9.6e6, rbw=101e3)


def mask_case(ref, line, side, reverse):
    f = np.arange(-72, 72) * 9.6e6 / 144
    p = np.full(len(f), -60.0)
    p[72] = ref                                     # the carrier
    p[72 + side * 30] = line                        # 2 MHz off
    return (f[::-1], p[::-1]) if reverse else (f, p)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("ref,line,rel,ab", [
    (5.0, -18.0, 3.0, -2.0),       # above the absolute limit, below the relative one
    (5.0, -22.0, 7.0, 2.0),        # below both
    (-10.0, -28.0, -2.0, 8.0),     # above the relative limit, below the absolute one
    (-10.0, -32.0, 2.0, 12.0),     # below both
])
def test_mask_margins_with_a_line_each_side_of_each_limit(ref, line, rel, ab, side, reverse):
    f, p = mask_case(ref, line, side, reverse)
    got = model.mask_margin_db(f, p)
    assert got["rel_margin_db"] == pytest.approx(rel, abs=1e-9)
    assert got["abs_margin_db"] == pytest.approx(ab, abs=1e-9)
    assert got["worst_offset_hz"] == pytest.approx(side * 2e6, abs=1e-3)
    assert got["f_max_hz"] == pytest.approx(4.8e6)


def test_mask_edges():
    df = 9.6e6 / 144
    f = np.arange(-72, 72) * df
    base = np.full(len(f), -60.0)
    base[72] = -10.0
    # the reference span ends at 600 kHz (bin 9) inclusive
    p = base.copy()
    p[72 + 9] = -5.0
    assert model.mask_margin_db(f, p)["rel_margin_db"] == pytest.approx(-5 - 20 + 60)
    p = base.copy()
    p[72 + 10] = -5.0
    assert model.mask_margin_db(f, p)["rel_margin_db"] == pytest.approx(-10 - 20 + 60)
    # the mask starts beyond 1.2 MHz (bin 18): a line on 1.2 MHz is not judged
    p = base.copy()
    p[72 - 18] = -25.0
    assert model.mask_margin_db(f, p)["rel_margin_db"] == pytest.approx(-10 - 20 + 60)
    p = base.copy()
    p[72 - 19] = -25.0
    got = model.mask_margin_db(f, p)
    assert got["rel_margin_db"] == pytest.approx(-10 - 20 + 25)
    assert got["worst_offset_hz"] == pytest.approx(-19 * df)
    with pytest.raises(ModelError, match="beyond"):
        model.mask_margin_db(f[60:85], base[60:85])


# scaling and the BPSK report ---------------------------------------------------------------

def test_scale_for_pout_hits_the_target():
    amp = np.geomspace(1e-3, 2.0, 60)
    chain = Chain(params(k_i=4.0, driver=table(amp, 1 - 0.1 * amp ** 2)))
    x, fs, _, _ = model.bpsk_rc(2000, 8, 4)
    for target in (-10.0, 0.0, 5.0):
        s = model.scale_for_pout(chain, x, target)
        v = chain.envelope(s * x)
        assert dbm(math.sqrt(np.mean(np.abs(v) ** 2))) == pytest.approx(target, abs=0.01)
    with pytest.raises(ModelError, match="full scale"):
        model.scale_for_pout(chain, x, 12.0)


def test_scale_for_pout_refuses_beyond_the_tables():
    chain = Chain(params(k_i=4.0, driver=table([1e-3, 0.3], [1, 0.9])))
    x, _, _, _ = model.bpsk_rc(2000, 8, 4)
    # 0 dBm needs 0.316 V rms at the antenna, 0.39 V at its peaks: beyond the driver's table
    with pytest.raises(ModelError, match="driver"):
        model.scale_for_pout(chain, x, 0.0)


def test_bpsk_report_of_a_linear_chain():
    chain = Chain(params(k_i=4 * np.exp(0.5j)))
    r = model.bpsk_report(chain, n_chips=2048)
    assert r["evm_pct"] < 1e-9
    assert r["pout_dbm"] == pytest.approx(0.0, abs=0.01)
    assert r["papr_out_db"] == pytest.approx(r["papr_in_db"], abs=1e-9)
    assert r["f_max_hz"] >= 4e6
    assert r["rel_margin_db"] > 30 and r["abs_margin_db"] > 30
    assert r["peak_leg_v"] == pytest.approx(r["scale"] * 10 ** (r["papr_in_db"] / 20),
                                            rel=1e-9)
    assert not r["noise_added"]


# parameter files ---------------------------------------------------------------------------

def write(tmp_path, obj, name="params.json"):
    path = tmp_path / name
    path.write_text(obj if isinstance(obj, str) else json.dumps(obj))
    return str(path)


def valid():
    return to_json(params(k_i=0.5 + 0.1j, leak=0.001j, noise=1.2e-17))


def test_a_valid_file_loads_with_complex_numbers(tmp_path):
    p = model.load_params(write(tmp_path, valid()))
    assert p["mixer"]["k_i"] == 0.5 + 0.1j and isinstance(p["cascode"]["gain"][0], complex)
    assert p["noise"] == {"out_v2_per_hz": 1.2e-17, "estimate": True}
    Chain(p)
    Chain(model.load_params(CASE))


def drop(*keys):
    def f(p):
        d = p
        for k in keys[:-1]:
            d = d[k]
        del d[keys[-1]]
    return f


def put(value, *keys):
    def f(p):
        d = p
        for k in keys[:-1]:
            d = d[k]
        d[keys[-1]] = value(d[keys[-1]]) if callable(value) else value
    return f


@pytest.mark.parametrize("change,key", [
    (drop("format"), "format"),
    (drop("corner"), "corner"),
    (drop("f_lo_hz"), "f_lo_hz"),
    (drop("full_scale_v"), "full_scale_v"),
    (drop("mixer", "k_q"), "mixer.k_q"),
    (drop("mixer", "lo_leak_v"), "mixer.lo_leak_v"),
    (drop("mixer", "am_am", "gain"), "mixer.am_am.gain"),
    (drop("cascode", "amp_v"), "cascode.amp_v"),
    (drop("driver"), "driver"),
    (drop("noise"), "noise"),
    (drop("noise", "estimate"), "noise.estimate"),
    (put("arbtx915-model 2", "format"), "format"),
    (put(float("nan"), "load_ohm"), "load_ohm"),
    (put(float("inf"), "f_lo_hz"), "f_lo_hz"),
    (put(lambda g: [g[0], [float("nan"), 0.0]] + g[2:], "cascode", "gain"), "cascode.gain[1]"),
    (put([1e-3, 1e-3], "driver", "amp_v"), "driver.amp_v[1]"),
    (put([1e-2, 1e-3], "cascode", "amp_v"), "cascode.amp_v[1]"),
    (put([-1e-3, 100.0], "cascode", "amp_v"), "cascode.amp_v[0]"),
    (put([1e-3], "driver", "amp_v"), "driver.amp_v"),
    (put([1e-3, 1.0, 100.0], "driver", "amp_v"), "driver.gain"),
    (put([[1.0, 0.0], [0.0, 0.0]], "driver", "gain"), "driver.gain[1]"),
    (put([0.0, 0.0], "mixer", "k_i"), "mixer.k_i"),
    (put([1.0, 0.0, 0.0], "mixer", "k_q"), "mixer.k_q"),
    (put(0.5, "mixer", "k_q"), "mixer.k_q"),
    (put("0.5", "load_ohm"), "load_ohm"),
    (put(True, "full_scale_v"), "full_scale_v"),
    (put("yes", "noise", "estimate"), "noise.estimate"),
    (put("layout", "netlist"), "netlist"),
    (put([[2.0, 0.0], [2.0, 0.0]], "mixer", "am_am", "gain"), "mixer.am_am.gain[0]"),
])
def test_garbled_parameter_files_fail_naming_file_and_key(tmp_path, change, key):
    p = valid()
    change(p)
    path = write(tmp_path, p)
    with pytest.raises(ModelError) as e:
        model.load_params(path)
    assert path in str(e.value) and key in str(e.value)


def test_unreadable_parameter_files_fail(tmp_path):
    for text in ("{ not json", "", "[1, 2]"):
        path = write(tmp_path, text)
        with pytest.raises(ModelError, match="params.json"):
            model.load_params(path)
    with pytest.raises(ModelError, match="absent.json"):
        model.load_params(str(tmp_path / "absent.json"))


@pytest.mark.parametrize("block", ["mixer", "cascode", "driver"])
def test_the_model_refuses_a_drive_above_a_table(block):
    short = table([1e-3, 0.1], [1.0, 1.0])
    chain = Chain(params(k_i=1.0, **{block: short}))
    chain.envelope(np.array([0.1]))                    # the largest point itself
    with pytest.raises(ModelError, match=r"%s: .*above.* by 6\.02 dB" % block):
        chain.envelope(np.array([0.05, 0.2j]))
    with pytest.raises(ModelError, match=block):
        model.cw_gain_db(chain, 0.2)


# the command -------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "arbtx915.model", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_the_figures():
    r = run(CASE)
    assert r.returncode == 0, r.stderr
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ", 1)
            figs[name] = value
    for name in ("p1db_out_dbm", "p1db_in_dbm", "gain_ss_db", "evm_pct", "papr_db",
                 "papr_out_db", "obw_hz",
                 "mask_rel_margin_db", "mask_abs_margin_db", "mask_f_max_hz",
                 "noise_out_dbm_per_hz_estimate"):
        assert name in figs
    chain = Chain(model.load_params(CASE))
    assert float(figs["gain_ss_db"]) == pytest.approx(model.cw_gain_db(chain, 0.002), abs=1e-4)
    assert float(figs["noise_out_dbm_per_hz_estimate"]) == pytest.approx(
        10 * math.log10(1.2e-17 / 50 / 1e-3), abs=1e-3)


def test_command_fails_on_a_bad_file(tmp_path):
    p = valid()
    del p["driver"]["gain"]
    r = run(write(tmp_path, p))
    assert r.returncode != 0 and "driver.gain" in r.stderr and r.stdout == ""
