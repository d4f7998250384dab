"""Coherent spectra of transient records.

The window is the last t_len of the record, resampled on fs-spaced uniform
points (ngspice time steps are not uniform) with a cubic spline, and taken
with a rectangular window: with t_len = 500 ns the bins are 2 MHz apart and
the LO (914 MHz), the wanted line (916 MHz) and CIM3 (908 MHz) fall on bins.
Amplitudes are one-sided peak values: a*cos(2*pi*f*t + phi) on a bin gives
a*exp(j*phi') there.

A rectangular window is exact only for lines that the window holds a whole
number of periods of; any other line leaks into every bin. So a spectrum is
taken only for a record whose tones (the LO and the baseband: every line of
the chain is a product m f_lo + n f_bb of them) are all coherent with the
window; otherwise it is refused.
"""

import numpy as np
from scipy.interpolate import CubicSpline


class SpectrumError(Exception):
    """A record or a frequency that does not give a defined spectral line."""


def window(t, v, t_len=500e-9, fs=40e9):
    """Uniform samples (t_u, v_u) of the last t_len of the record (t, v):
    n = t_len*fs points t_end - t_len + k/fs, k = 0..n-1 (one period of a
    periodic signal, the end point left out)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise SpectrumError("time and value vectors must be 1-D, of equal "
                            "length and at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpectrumError("record holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise SpectrumError("time vector is not increasing")
    n = int(round(t_len * fs))
    if n < 2 or abs(n - t_len * fs) > 1e-6 * n:
        raise SpectrumError("t_len*fs = %g is not a whole number of samples"
                            % (t_len * fs))
    t0 = t[-1] - t_len
    if t0 < t[0] - 1e-6 / fs:
        raise SpectrumError("record is %.4g s long, shorter than the %.4g s "
                            "window" % (t[-1] - t[0], t_len))
    tu = t0 + np.arange(n) / fs
    tu[0] = max(tu[0], t[0])
    # fit only the part of the record the window needs, plus a margin
    i0 = max(np.searchsorted(t, t0) - 3, 0)
    spline = CubicSpline(t[i0:], v[i0:])
    return tu, spline(tu)


def coherent(tones, t_len):
    """Raises SpectrumError unless the window t_len holds a whole number of
    periods of every tone (Hz; 0 for DC is allowed)."""
    tones = list(tones)
    if not tones:
        raise SpectrumError("no tones given: coherence cannot be checked")
    for f in tones:
        f = float(f)
        if not np.isfinite(f) or f < 0:
            raise SpectrumError("tone %r Hz is not a frequency" % (f,))
        periods = f * t_len
        if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise SpectrumError("the %.6g s window holds %.6g periods of the "
                                "%.6g Hz tone, not a whole number: its "
                                "lines would leak into every bin"
                                % (t_len, periods, f))


def spectrum(t, v, tones, t_len=500e-9, fs=40e9):
    """One-sided spectrum of the last t_len of the record: (freqs in Hz,
    complex peak phasors in the unit of v). tones are the frequencies the
    record is made of (f_lo, f_bb); each must be coherent with the window."""
    coherent(tones, t_len)
    tu, vu = window(t, v, t_len, fs)
    n = len(vu)
    X = np.fft.rfft(vu) / n
    top = n // 2 if n % 2 == 0 else len(X)   # the Nyquist bin stays single
    X[1:top] *= 2
    return np.fft.rfftfreq(n, 1.0 / fs), X


def line(freqs, X, f):
    """Complex amplitude of the bin at frequency f (it must lie within
    1 Hz of a bin)."""
    freqs = np.asarray(freqs, dtype=float)
    df = freqs[1] - freqs[0]
    k = int(round((f - freqs[0]) / df))
    if k < 0 or k >= len(freqs) or abs(freqs[k] - f) > 1.0:
        raise SpectrumError("%.6g Hz is not on a bin of this spectrum "
                            "(spacing %.6g Hz, top %.6g Hz)"
                            % (f, df, freqs[-1]))
    return X[k]


def dbm(vpeak, r=50.0):
    """Power in dBm of a sine of peak amplitude |vpeak| into r ohm."""
    a = np.abs(vpeak)
    if not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise SpectrumError("amplitude %r has no power in dBm" % (vpeak,))
    p = 10 * np.log10(a ** 2 / (2 * r) / 1e-3)
    return float(p) if np.ndim(p) == 0 else p
