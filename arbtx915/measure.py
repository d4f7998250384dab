"""Figures of the transmit front end from spectra and numbers.

Drive: four 50 ohm baseband legs, each of open-circuit peak amplitude a;
the I and Q sources together have the available power P_av = a^2/(100 ohm).
Conversion gain = P_out(wanted line into the 50 ohm load) / P_av.
RF = Re{(I + jQ) exp(j w_LO t)}: the wanted line is f_LO + f_BB and the
counter-intermodulation (CIM3) f_LO - 3 f_BB; with Q negated both mirror
about f_LO.
"""

import math

import numpy as np

from .spectrum import dbm, line


class MeasureError(Exception):
    """A figure that cannot be decided from its inputs."""


class AboveFullScale(MeasureError):
    """The target output needs a drive above full scale."""


class NoConvergence(MeasureError):
    """The drive search did not reach the target within its count."""


def _finite(x, what):
    x = float(x)
    if not math.isfinite(x):
        raise MeasureError("%s is %r" % (what, x))
    return x


def _db20(num, den, what):
    num, den = abs(num), abs(den)
    if not (math.isfinite(num) and math.isfinite(den)) or num <= 0 or den <= 0:
        raise MeasureError("%s: amplitude ratio %r/%r has no dB value"
                           % (what, num, den))
    return 20 * math.log10(num / den)


def p_av_dbm(a):
    """Available baseband power in dBm for leg amplitude a (V peak)."""
    a = _finite(a, "drive amplitude")
    if a <= 0:
        raise MeasureError("drive amplitude must be positive, is %r" % a)
    return 10 * math.log10(a * a / 100.0 / 1e-3)


def gain_db(vout_pk, a, r_load=50.0):
    """Conversion gain in dB: wanted output power into r_load over P_av."""
    return dbm(vout_pk, r_load) - p_av_dbm(a)


def compression_db(g_ss_db, g_large_db):
    """Gain compression g_ss - g_large in dB, signed: negative means the
    gain grows with drive (class-AB expansion)."""
    return _finite(g_ss_db, "small-signal gain") - _finite(g_large_db,
                                                           "large-signal gain")


def sideband(freqs, X, f_lo, f_bb):
    """(wanted frequency, CIM3 frequency): the stronger of f_lo +- f_bb is
    the wanted line; CIM3 lies three baseband steps on the other side."""
    up = abs(line(freqs, X, f_lo + f_bb))
    lo = abs(line(freqs, X, f_lo - f_bb))
    if not (math.isfinite(up) and math.isfinite(lo)) or up == lo:
        raise MeasureError("sideband undecided: |X(f_lo+f_bb)| = %r, "
                           "|X(f_lo-f_bb)| = %r" % (up, lo))
    if up > lo:
        return f_lo + f_bb, f_lo - 3 * f_bb
    return f_lo - f_bb, f_lo + 3 * f_bb


def cim3_dbc(freqs, X, f_lo, f_bb):
    """CIM3 relative to the wanted line: dict(wanted_hz, cim3_hz, cim3_dbc)."""
    fw, fc = sideband(freqs, X, f_lo, f_bb)
    return {"wanted_hz": fw, "cim3_hz": fc,
            "cim3_dbc": _db20(line(freqs, X, fc), line(freqs, X, fw), "CIM3")}


def lo_leak_dbc(freqs, X, f_lo, f_bb):
    """LO leakage (line at f_lo) relative to the wanted line, dBc."""
    fw, _ = sideband(freqs, X, f_lo, f_bb)
    return _db20(line(freqs, X, f_lo), line(freqs, X, fw), "LO leakage")


# The carrier that the LO leakage row names.
CARRIER_0DBM = 0.0


def lo_leak_0dbm_dbc(freqs, X, f_lo, r_load=50.0):
    """LO leakage at 0 dBm output, dBc: the LO line's power into r_load in dBm, referred to a
    0 dBm carrier. The LO line moves far less than the wanted line with the drive, so a record
    whose wanted line is a dB or so off 0 dBm still gives it closely."""
    return dbm(line(freqs, X, f_lo), r_load) - CARRIER_0DBM


def _in(freqs, band):
    return (freqs >= band[0] - 1.0) & (freqs <= band[1] + 1.0)


def wanted_margin_db(freqs, X, f_wanted, band=(900e6, 932e6)):
    """Wanted line in dB over the strongest other bin of the band
    (band edges included)."""
    freqs = np.asarray(freqs, dtype=float)
    xw = line(freqs, X, f_wanted)
    others = _in(freqs, band) & (np.abs(freqs - f_wanted) > 1.0)
    if not np.any(others):
        raise MeasureError("no other bin in the band %r" % (band,))
    return _db20(xw, np.max(np.abs(np.asarray(X)[others])), "wanted margin")


def largest_spur_cw_dbc(freqs, X, f_carrier, band=(0.1e9, 5e9)):
    """Strongest bin of the band that is no harmonic m f_carrier (m >= 0)
    of a single carrier, relative to the carrier's line: (dBc, Hz).

    For a record of the chain driven with the baseband held at a DC offset,
    in which the carrier (the LO) and its harmonics are the only lines the
    circuit makes: any other line is an oscillation or a spur, wherever it
    falls. A line between bins leaks into its neighbours and is read there
    (within 3.9 dB with a rectangular window)."""
    freqs = np.asarray(freqs, dtype=float)
    X = np.asarray(X)
    carrier = line(freqs, X, f_carrier)
    df = freqs[1] - freqs[0]
    ratio = f_carrier / df
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise MeasureError("the carrier %.6g Hz is not on the bin grid of "
                           "%.6g Hz" % (f_carrier, df))
    cand = _in(freqs, band)
    cand &= np.abs(freqs / f_carrier - np.round(freqs / f_carrier)) \
        * f_carrier > 1.0
    if not np.any(cand):
        raise MeasureError("no bin left in the band %r after removing the "
                           "carrier's harmonics" % (band,))
    idx = np.flatnonzero(cand)
    k = idx[np.argmax(np.abs(X[idx]))]
    return _db20(X[k], carrier, "largest spur"), float(freqs[k])


def harmonic_dbc(freqs, X, f_wanted, order):
    """The order-th harmonic of the wanted line relative to it, dBc."""
    if int(order) != order or order < 2:
        raise MeasureError("harmonic order must be a whole number >= 2, "
                           "is %r" % (order,))
    return _db20(line(freqs, X, order * f_wanted), line(freqs, X, f_wanted),
                 "harmonic %d" % order)


def supply_power_w(t, v, i, t_len):
    """Mean power a supply delivers over the last t_len of a record, from its voltage v and its
    source's branch current i (negative while it delivers), on the record's own time steps."""
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    if not (t.shape == v.shape == i.shape) or t.size < 2:
        raise MeasureError("supply power: time, voltage and current differ in length")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise MeasureError("supply power: the record is not finite")
    if not t_len > 0 or t[-1] - t[0] < t_len * (1 - 1e-9):
        raise MeasureError("supply power: the record is shorter than the %.3g s window" % t_len)
    t0 = t[-1] - t_len
    grid = np.concatenate(([t0], t[t > t0]))
    p = -np.interp(grid, t, v) * np.interp(grid, t, i)
    return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(grid)) / t_len)


def worst(values, kind):
    """(key, value) of the largest ('max') or smallest ('min') value of a
    mapping name -> value or of a sequence (key = index). The first one
    wins a tie. Empty or non-finite input raises."""
    if kind not in ("max", "min"):
        raise ValueError("kind must be 'max' or 'min', is %r" % (kind,))
    items = list(values.items()) if hasattr(values, "items") \
        else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst of")
    best = None
    for key, v in items:
        v = _finite(v, "value of %r" % (key,))
        if best is None or (v > best[1] if kind == "max" else v < best[1]):
            best = (key, v)
    return best


def find_drive(pout_of_a, target_dbm, a_start, tol_db=0.1, full_scale=0.2,
               max_iter=8):
    """Leg amplitude a with |P_out(a) - target| <= tol_db: secant steps on
    P_out in dBm against 20 log10(a) (the first step assumes a slope of
    1 dB/dB). pout_of_a is called at most max_iter times and never with
    a > full_scale; returns (a, P_out in dBm)."""
    target_dbm = _finite(target_dbm, "target power")
    a = _finite(a_start, "start amplitude")
    if a <= 0:
        raise MeasureError("start amplitude must be positive, is %r" % a)
    if a > full_scale:
        raise AboveFullScale("start amplitude %.4g V is above full scale "
                             "%.4g V" % (a, full_scale))
    history = []
    for _ in range(max_iter):
        p = _finite(pout_of_a(a), "P_out(a = %.6g V)" % a)
        history.append((a, p))
        if abs(p - target_dbm) <= tol_db:
            return a, p
        x = 20 * math.log10(a)
        slope = 1.0
        if len(history) > 1:
            a0, p0 = history[-2]
            dx = x - 20 * math.log10(a0)
            if dx != 0:
                slope = max((p - p0) / dx, 0.05)
        a_next = 10 ** ((x + (target_dbm - p) / slope) / 20)
        if a_next > full_scale:
            if a >= full_scale:
                raise AboveFullScale(
                    "target %.3f dBm needs more than full scale: P_out = "
                    "%.3f dBm at a = %.4g V" % (target_dbm, p, full_scale))
            a_next = full_scale
        a = a_next
    raise NoConvergence("P_out not within %.3g dB of %.3f dBm after %d "
                        "simulations: %s" % (tol_db, target_dbm, max_iter,
                        ", ".join("a=%.5g V: %.3f dBm" % h for h in history)))


def p1db_from_sweep(pin_dbm, gain_db, g_ss_db):
    """The 1 dB compression point of a measured sweep: the first point, in order of rising
    input power, whose gain lies more than 1 dB under g_ss_db, interpolated linearly in dB
    against the point before it. Gain expansion before it is normal (class-AB), so the gain
    need not fall monotonically. Returns (input dBm, output dBm) or None when no point of the
    sweep lies 1 dB under (the caller says so plainly)."""
    pin = [_finite(p, "input power") for p in pin_dbm]
    gain = [_finite(g, "gain") for g in gain_db]
    g_ss = _finite(g_ss_db, "small-signal gain")
    if len(pin) != len(gain) or len(pin) < 2:
        raise MeasureError("a P1dB sweep needs at least two points of input power and gain, "
                           "as many of each (%d, %d)" % (len(pin), len(gain)))
    order = sorted(range(len(pin)), key=lambda k: pin[k])
    pin = [pin[k] for k in order]
    gain = [gain[k] for k in order]
    if any(b == a for a, b in zip(pin, pin[1:])):
        raise MeasureError("the sweep holds one input power twice")
    target = g_ss - 1.0
    if gain[0] < target:
        raise MeasureError("the sweep's least drive is already past 1 dB of compression "
                           "(%.3f dB under %.3f dB)" % (g_ss - gain[0], g_ss))
    for k in range(1, len(pin)):
        if gain[k] < target:
            f = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
            p_in = pin[k - 1] + f * (pin[k] - pin[k - 1])
            return p_in, p_in + target
    return None


def interpolate_at(x_points, y_points, x):
    """y at x by straight lines between the points (x rising after sorting); x must lie
    within the points' span: a record is never extrapolated."""
    xs = [_finite(v, "abscissa") for v in x_points]
    ys = [_finite(v, "ordinate") for v in y_points]
    x = _finite(x, "abscissa")
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("interpolation needs at least two points, as many x as y")
    order = sorted(range(len(xs)), key=lambda k: xs[k])
    xs = [xs[k] for k in order]
    ys = [ys[k] for k in order]
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError("%.4g lies outside the points' span %.4g to %.4g"
                           % (x, xs[0], xs[-1]))
    return float(np.interp(x, xs, ys))


PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"),
         ("s", "b"))
GROUND = ("0", "gnd")


def stress(waves, devices):
    """Worst terminal voltage per device kind.

    waves: node name -> voltage array on one time base (ground '0' or
    'gnd' may be left out); devices: (instance, kind 'lv'|'hv',
    {'d','g','s','b' -> node}) items. Returns kind -> dict(v, instance,
    pair): the max over time of |V_x - V_y| over the six terminal pairs."""
    w = {str(k).lower(): np.asarray(v, dtype=float) for k, v in waves.items()}
    lengths = {len(v) for v in w.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError("waves must be non-empty and of one length")
    for k, v in w.items():
        if not np.all(np.isfinite(v)):
            raise MeasureError("wave of node %r holds non-finite values" % k)
    zero = np.zeros(lengths.pop())

    def wave(node):
        node = str(node).lower()
        if node in w:
            return w[node]
        if node in GROUND:
            return zero
        raise MeasureError("no wave for node %r" % node)

    if not devices:
        raise MeasureError("no devices to check")
    out = {}
    for dev in devices:
        inst, kind, term = dev[0], dev[1], dev[2]
        if kind not in ("lv", "hv"):
            raise MeasureError("%s: kind must be 'lv' or 'hv', is %r"
                               % (inst, kind))
        for x, y in PAIRS:
            try:
                nx, ny = term[x], term[y]
            except KeyError as e:
                raise MeasureError("%s: terminal %s not given" % (inst, e))
            v = float(np.max(np.abs(wave(nx) - wave(ny))))
            if kind not in out or v > out[kind]["v"]:
                out[kind] = {"v": v, "instance": inst, "pair": x + y}
    return out
