"""Output match and stability from a two-port Touchstone file.

Port 2 is the output. s22_max_db is the worst |S22| over the band (edges
included); k_min and delta_max are the Rollett factor
K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) and
|Delta| = |S11 S22 - S12 S21| over the span.
"""

import numpy as np
import skrf


class SParamError(Exception):
    """A Touchstone file that does not give the figures."""


def _mask(f, lo_hi, what):
    lo, hi = lo_hi
    m = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if not np.any(m):
        raise SParamError("no frequency point in the %s %.6g-%.6g Hz"
                          % (what, lo, hi))
    return m


def _read(path_s2p):
    try:
        net = skrf.Network(str(path_s2p))
    except Exception as e:
        raise SParamError("cannot read %s: %s" % (path_s2p, e))
    if net.s.ndim != 3 or net.s.shape[1:] != (2, 2):
        raise SParamError("%s is not a two-port" % path_s2p)
    if not (np.all(np.isfinite(net.s)) and np.all(np.isfinite(net.f))):
        raise SParamError("%s holds non-finite values" % path_s2p)
    return net


def s22_db(path_s2p):
    """(frequencies in Hz, 20 log10 |S22|) of a two-port Touchstone file, every point."""
    net = _read(path_s2p)
    s22 = np.abs(net.s[:, 1, 1])
    if np.any(s22 == 0):
        raise SParamError("S22 = 0 has no dB value")
    return [float(f) for f in net.f], [float(v) for v in 20 * np.log10(s22)]


def figures(path_s2p, band=(902e6, 928e6), span=(0.1e9, 5e9)):
    """dict(s22_max_db, k_min, delta_max) of a two-port Touchstone file."""
    net = _read(path_s2p)
    s = net.s
    f = net.f
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    b = _mask(f, band, "band")
    if np.any(np.abs(s22[b]) == 0):
        raise SParamError("S22 = 0 has no dB value")
    s22_max_db = float(np.max(20 * np.log10(np.abs(s22[b]))))
    m = _mask(f, span, "span")
    delta = np.abs(s11 * s22 - s12 * s21)[m]
    rev = np.abs(s12 * s21)[m]
    if np.any(rev == 0):
        raise SParamError("S12 S21 = 0: K is undefined (unilateral)")
    k = (1 - np.abs(s11[m]) ** 2 - np.abs(s22[m]) ** 2 + delta ** 2) \
        / (2 * rev)
    return {"s22_max_db": s22_max_db, "k_min": float(np.min(k)),
            "delta_max": float(np.max(delta))}
