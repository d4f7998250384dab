"""Worst-case picks, drive search, device stress, in-band margin and
spurs, on inputs with known answers."""

import math

import numpy as np
import pytest

from arbtx915.measure import (AboveFullScale, MeasureError, NoConvergence,
                              find_drive, largest_spur_dbc, stress,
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
    assert wanted_margin_db(F, X) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("extra,want_db,want_f", [
    ({1500e6: 0.003, 1860e6: 0.001}, 20 * math.log10(0.003), 1500e6),
    ({1500e6: 0.001, 1860e6: 0.003}, 20 * math.log10(0.003), 1860e6),
    ({1500e6: 0.003, 4999e6 - 1e6: 0.01}, -40.0, 4998e6),
])
def test_largest_spur_ignores_mixing_products(extra, want_db, want_f):
    lines = {**BASE, **extra}
    lines[2738e6] = 0.1        # 3 f_lo - 2 f_bb: a mixing product
    lines[1858e6] = 0.2        # 2 f_lo + 15 f_bb: the last product kept out
    lines[4570e6 + 30e6] = 0.3  # 5 f_lo + 15 f_bb
    lines[5.2e9] = 0.5         # out of the band
    lines[50e6] = 0.5          # out of the band
    dbc, f = largest_spur_dbc(F, spectrum_with(lines))
    assert dbc == pytest.approx(want_db, abs=1e-9)
    assert f == want_f


def test_largest_spur_relative_to_lower_sideband():
    lines = {912e6: 0.5, 920e6: 0.01, 1500e6: 0.005}
    dbc, f = largest_spur_dbc(F, spectrum_with(lines))
    assert (dbc, f) == (pytest.approx(-40.0, abs=1e-9), 1500e6)
