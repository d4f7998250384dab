"""Worst-case picks, drive search, device stress, in-band margin and
spurs, on inputs with known answers."""

import math

import numpy as np
import pytest

from arbtx915.spectrum import spectrum
from arbtx915.measure import (AboveFullScale, MeasureError, NoConvergence,
                              find_drive, harmonic_dbc, largest_spur_cw_dbc, stress,
                              wanted_margin_db, worst)


# worst-case picks ----------------------------------------------------------

@pytest.mark.parametrize("kind,values,want", [
    ("max", {"ss": -31.0, "ff": -27.5, "tt": -29.0}, ("ff", -27.5)),
    ("max", {"ff": -27.5, "ss": -31.0}, ("ff", -27.5)),
    ("max", {"ss": -31.0, "ff": -27.5}, ("ff", -27.5)),
    ("min", {"ss": 1.2, "ff": 1.9}, ("ss", 1.2)),
    ("min", {"ff": 1.9, "ss": 1.2}, ("ss", 1.2)),
    ("max", [0.3, 0.1, 0.7], (2, 0.7)),
    ("max", [0.7, 0.1, 0.3], (0, 0.7)),
    ("min", [-0.3, 0.1, -0.7], (2, -0.7)),
    ("min", [-0.7, 0.1, -0.3], (0, -0.7)),
])
def test_worst_picks_in_both_orders(kind, values, want):
    assert worst(values, kind) == want


@pytest.mark.parametrize("values", [{}, [], [1.0, float("nan")],
                                    {"a": float("nan"), "b": 1.0}])
def test_worst_of_empty_or_nan_fails(values):
    with pytest.raises(MeasureError):
        worst(values, "max")


def test_worst_of_unknown_kind_fails():
    with pytest.raises(ValueError):
        worst([1.0], "largest")


# drive search --------------------------------------------------------------

def compressing_pa(g=10.0, a_sat=0.25):
    """P_out in dBm of a soft-limiting stage: output peak
    v = g a / sqrt(1 + (a/a_sat)^2) into 50 ohm. P_out(0.2 V) = 13.87 dBm."""
    calls = []

    def pout(a):
        calls.append(a)
        v2 = g * g * a * a / (1 + (a / a_sat) ** 2)
        return 10 * math.log10(v2 / 100 / 1e-3)
    return pout, calls


@pytest.mark.parametrize("target,a_want", [(0.0, 0.03188), (12.0, 0.1457),
                                           (13.8, 0.19731)])
def test_find_drive_converges_on_a_known_curve(target, a_want):
    pout, calls = compressing_pa()
    a, p = find_drive(pout, target, 0.01)
    assert abs(p - target) <= 0.1 and p == pout(a)
    v2 = 100 * 10 ** (target / 10) * 1e-3          # 2 * 50 ohm * P
    a_exact = math.sqrt(v2 / (100.0 - v2 / 0.25 ** 2))
    assert a_exact == pytest.approx(a_want, abs=1e-4)
    # dP/d(20 log a) = 1/(1 + (a/a_sat)^2): 0.1 dB in P is 0.1/slope in a
    slope = 1 / (1 + (a_exact / 0.25) ** 2)
    assert abs(20 * math.log10(a / a_exact)) <= 0.1 / slope + 1e-3
    assert len(calls) <= 9 and max(calls) <= 0.2


def test_find_drive_refuses_above_full_scale_without_simulating_it():
    pout, calls = compressing_pa()
    with pytest.raises(AboveFullScale, match="full scale"):
        find_drive(pout, 15.0, 0.01)
    assert max(calls) == 0.2 and all(a <= 0.2 for a in calls)


def test_find_drive_refuses_a_start_above_full_scale():
    pout, calls = compressing_pa()
    with pytest.raises(AboveFullScale):
        find_drive(pout, 10.0, 0.25)
    assert calls == []


def test_find_drive_stops_after_the_count():
    calls = []

    def noisy(a):                      # jumps 1 dB from call to call
        calls.append(a)
        return 20 * math.log10(a) + 30 + (1 if len(calls) % 2 else -1)
    with pytest.raises(NoConvergence):
        find_drive(noisy, 10.0, 0.05, max_iter=5)
    assert len(calls) == 5


def test_find_drive_nan_fails():
    with pytest.raises(MeasureError):
        find_drive(lambda a: float("nan"), 10.0, 0.05)


# device stress -------------------------------------------------------------

T = np.linspace(0, 1, 401)               # sin(2 pi T) hits +-1 exactly
S = np.sin(2 * np.pi * T)
WAVES = {"a": 1.0 + 0.5 * S, "b": -0.4 * S, "c": np.full_like(T, 2.1),
         "hvd": 3.0 + 0.2 * S}
M1 = ("x1.m1", "lv", {"d": "a", "g": "b", "s": "0", "b": "0"})   # dg 1.9
M2 = ("x1.m2", "lv", {"d": "c", "g": "a", "s": "0", "b": "gnd"})  # ds 2.1
M3 = ("x1.m3", "hv", {"d": "hvd", "g": "0", "s": "0", "b": "0"})  # dg 3.2


def test_stress_of_known_waves():
    got = stress(WAVES, [M1, M3])
    assert got["lv"] == {"v": pytest.approx(1.9, abs=1e-12),
                         "instance": "x1.m1", "pair": "dg"}
    assert got["hv"] == {"v": pytest.approx(3.2, abs=1e-12),
                         "instance": "x1.m3", "pair": "dg"}


@pytest.mark.parametrize("devices", [[M1, M2, M3], [M3, M2, M1]])
def test_stress_worst_instance_in_both_orders(devices):
    got = stress(WAVES, devices)
    assert got["lv"]["instance"] == "x1.m2" and got["lv"]["pair"] == "ds"
    assert got["lv"]["v"] == pytest.approx(2.1, abs=1e-12)
    assert got["hv"]["instance"] == "x1.m3"


@pytest.mark.parametrize("order", [1, -1])
def test_stress_worst_pair_sb(order):
    m = ("xm", "lv", {"d": "0", "g": "0", "s": "a", "b": "b"})  # sb 1.9
    m2 = ("xn", "lv", {"d": "b", "g": "0", "s": "0", "b": "0"})  # 0.4
    got = stress(WAVES, [m, m2][::order])
    assert got["lv"] == {"v": pytest.approx(1.9, abs=1e-12),
                         "instance": "xm", "pair": "sb"}


def test_stress_counts_negative_differences():
    # a pMOS with its source and bulk on 2.1 V and drain, gate at 0: every
    # difference to the source is -2.1 V
    m = ("x1.mp", "lv", {"d": "0", "g": "0", "s": "c", "b": "c"})
    got = stress(WAVES, [m])
    assert got["lv"] == {"v": pytest.approx(2.1, abs=1e-12),
                         "instance": "x1.mp", "pair": "ds"}


def test_stress_missing_node_or_nan_fails():
    with pytest.raises(MeasureError, match="no wave"):
        stress(WAVES, [("xm", "lv", {"d": "zz", "g": "0", "s": "0",
                                     "b": "0"})])
    bad = dict(WAVES, a=np.where(T > 0.5, np.nan, 0.0))
    with pytest.raises(MeasureError, match="non-finite"):
        stress(bad, [M1])
    with pytest.raises(MeasureError):
        stress(WAVES, [])


# in-band margin and spurs --------------------------------------------------

F = np.arange(0, 20e9, 2e6)


def spectrum_with(lines):
    X = np.full(len(F), 1e-9, dtype=complex)
    for f, amp in lines.items():
        X[int(round(f / 2e6))] = amp
    return X


BASE = {916e6: 1.0, 908e6: 0.01, 914e6: 0.003}


@pytest.mark.parametrize("f_spur,amp,want", [
    (932e6, 0.05, 20 * math.log10(20)),      # band edge is in the band
    (924e6, 0.05j, 20 * math.log10(20)),
    (934e6, 0.05, 40.0),                      # outside: CIM3 is the worst
    (900e6, 0.005, 40.0),                     # weaker than CIM3
])
def test_wanted_margin(f_spur, amp, want):
    X = spectrum_with({**BASE, f_spur: amp})
    assert wanted_margin_db(F, X, 916e6) == pytest.approx(want, abs=1e-9)


# spurs on the DC-baseband record (first-cut review F2) ------------------------

F_LO = 914e6


def cw_record(extra, t_len=100 / F_LO, fs=48 * F_LO, seed=3):
    """A carrier at F_LO with its harmonics (the only lines the chain makes with the
    baseband at DC) plus extra {Hz: peak amplitude} lines, on an ngspice-like grid."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-12, 8e-12, 60000))])
    t = t[t <= 300e-9]
    v = np.cos(2 * np.pi * F_LO * t) + 0.18 * np.cos(2 * np.pi * 2 * F_LO * t + 0.3) \
        + 0.17 * np.cos(2 * np.pi * 3 * F_LO * t + 1.1)
    for f, amp in extra.items():
        v = v + amp * np.cos(2 * np.pi * f * t + 0.5)
    return spectrum(t, v, (F_LO,), t_len, fs)


@pytest.mark.parametrize("f_osc", [921e6, 2749e6, 1500e6, 4.5e9])
def test_an_oscillation_at_minus_10_dbc_is_reported_wherever_it_falls(f_osc):
    # 921 and 2749 MHz sit 7 MHz from an LO harmonic, where the tone record's spur figure
    # passed over every bin; off the bin grid a rectangular window reads a line at most
    # 3.9 dB low.
    f, X = cw_record({f_osc: 10 ** (-10 / 20)})
    dbc, f_at = largest_spur_cw_dbc(f, X, F_LO)
    assert -14.0 < dbc < -9.5
    assert abs(f_at - f_osc) < F_LO / 100


def test_the_carriers_harmonics_are_no_spur():
    # 164 and 285 bins of f_lo/100: on the grid, so read exactly
    f, X = cw_record({164 * F_LO / 100: 10 ** (-60 / 20), 285 * F_LO / 100: 10 ** (-70 / 20)})
    dbc, f_at = largest_spur_cw_dbc(f, X, F_LO)
    assert dbc == pytest.approx(-60.0, abs=0.05)
    assert f_at == pytest.approx(164 * F_LO / 100, abs=1.0)


@pytest.mark.parametrize("lines,want_f", [
    ({1508.1e6: 0.003, 1983.38e6: 0.001}, 1508.1e6),
    ({1508.1e6: 0.001, 1983.38e6: 0.003}, 1983.38e6)])
def test_the_largest_spur_in_both_orders(lines, want_f):
    F2 = np.arange(0, 20e9, F_LO / 100)
    X = np.full(len(F2), 1e-9, dtype=complex)
    X[100] = 1.0                       # the carrier
    X[200] = 0.5                       # its second harmonic: excluded
    for fx, amp in lines.items():
        X[int(round(fx / (F_LO / 100)))] = amp
    dbc, f_at = largest_spur_cw_dbc(F2, X, F_LO)
    assert dbc == pytest.approx(20 * math.log10(0.003), abs=1e-9)
    assert f_at == pytest.approx(want_f, abs=F_LO / 200)


def test_a_carrier_off_the_grid_fails():
    F2 = np.arange(0, 20e9, 2e6)
    X = np.ones(len(F2), dtype=complex)
    with pytest.raises(Exception):
        largest_spur_cw_dbc(F2, X, 915e6)


@pytest.mark.parametrize("order,amp", [(2, 0.18), (3, 0.05)])
def test_harmonic_of_the_wanted_line(order, amp):
    X = spectrum_with({916e6: 0.5, order * 916e6: amp, 5 * 916e6: 0.3})
    assert harmonic_dbc(F, X, 916e6, order) == pytest.approx(
        20 * math.log10(amp / 0.5), abs=1e-9)
    with pytest.raises(MeasureError):
        harmonic_dbc(F, X, 916e6, 1)


# P1dB of a measured sweep -----------------------------------------------------

def _cubic_sweep(c, pins):
    """Gain of v_out = v (1 - c v^2) against input power, as dB: the 1 dB point has
    1 - c v^2 = 10^(-1/20)."""
    v = np.sqrt(10 ** (np.asarray(pins) / 10))
    return list(20 * np.log10(1 - c * v ** 2))


def test_p1db_from_sweep_of_a_known_cubic_in_both_orders():
    from arbtx915.measure import p1db_from_sweep
    c = 0.05
    v1 = math.sqrt((1 - 10 ** (-1 / 20)) / c)
    p_want = 20 * math.log10(v1)
    pins = list(np.arange(-20.0, 5.0, 0.05))
    gains = _cubic_sweep(c, pins)
    p_in, p_out = p1db_from_sweep(pins, gains, 0.0)
    assert p_in == pytest.approx(p_want, abs=0.01)
    assert p_out == pytest.approx(p_want - 1.0, abs=0.01)
    p_in2, _ = p1db_from_sweep(pins[::-1], gains[::-1], 0.0)
    assert p_in2 == pytest.approx(p_in, abs=1e-12)


def test_p1db_from_sweep_passes_over_expansion_and_interpolates():
    from arbtx915.measure import p1db_from_sweep
    # +0.5 dB of expansion, then the gain falls to -0.5 and -1.5 dB: the point is halfway
    p_in, p_out = p1db_from_sweep([0, 1, 2, 3], [10.0, 10.5, 9.5, 8.5], 10.0)
    assert p_in == pytest.approx(2.5)
    assert p_out == pytest.approx(2.5 + 9.0)


def test_p1db_from_sweep_not_reached_or_garbled():
    from arbtx915.measure import p1db_from_sweep
    assert p1db_from_sweep([0, 1, 2], [10.0, 9.8, 9.1], 10.0) is None
    with pytest.raises(MeasureError):
        p1db_from_sweep([0, 1], [10.0], 10.0)
    with pytest.raises(MeasureError):
        p1db_from_sweep([0, 1, 2], [10.0, float("nan"), 8.0], 10.0)
    with pytest.raises(MeasureError, match="already past"):
        p1db_from_sweep([0, 1], [8.5, 8.0], 10.0)
    with pytest.raises(MeasureError, match="twice"):
        p1db_from_sweep([0, 0, 1], [10.0, 10.0, 8.0], 10.0)


def test_interpolate_at_inside_and_outside():
    from arbtx915.measure import interpolate_at
    assert interpolate_at([2, 0, 1], [20, 0, 10], 1.5) == pytest.approx(15)
    with pytest.raises(MeasureError, match="outside"):
        interpolate_at([0, 1], [0, 10], 1.5)


def test_supply_power_on_uneven_steps():
    from arbtx915.measure import supply_power_w
    # 1.2 V, 5 mA DC plus a 3 mA sine whose whole periods fill the window, on uneven steps
    t = np.sort(np.concatenate((np.linspace(0, 1e-6, 4001), np.linspace(0.5e-6, 0.6e-6, 777))))
    i = -(5e-3 + 3e-3 * np.sin(2 * np.pi * 10e6 * t))
    v = np.full_like(t, 1.2)
    assert supply_power_w(t, v, i, 0.5e-6) == pytest.approx(6e-3, rel=1e-4)
    # the last 0.1 us only: a ramp of current from 0 to 10 mA reads its mean, 5 mA
    i2 = -10e-3 * np.clip((t - 0.9e-6) / 0.1e-6, 0, 1)
    assert supply_power_w(t, v, i2, 0.1e-6) == pytest.approx(6e-3, rel=1e-3)


def test_supply_power_refuses_a_short_or_garbled_record():
    from arbtx915.measure import supply_power_w
    t = np.linspace(0, 1e-7, 11)
    with pytest.raises(MeasureError):
        supply_power_w(t, np.ones(11), -np.ones(11), 0.5e-6)
    with pytest.raises(MeasureError):
        supply_power_w(t, np.ones(10), -np.ones(11), 0.5e-7)
    with pytest.raises(MeasureError):
        supply_power_w(t, np.full(11, np.nan), -np.ones(11), 0.5e-7)
