"""System model of the transmit front end: a memoryless complex-envelope chain.

Convention of the project: RF = Re{(I + jQ) exp(j w_LO t)}. The baseband x = I + jQ is in volts,
the open-circuit peak of one leg's source; the four 50 ohm legs give the available power
P_av = |a|^2 / 100 ohm for a leg amplitude a. With I = a cos(w_bb t), Q = a sin(w_bb t), i.e.
x = a exp(j w_bb t), the wanted line is f_lo + f_bb, the image f_lo - f_bb, the LO line f_lo and
CIM3 f_lo - 3 f_bb: the Fourier components of the output envelope at +1, -1, 0 and -3 f_bb.

    e1 = g_mix(|x|) * (k_i I + j k_q Q) + L      mixer: Thevenin voltage at its output
    e2 = e1 * G_cas(|e1|)                        cascode stage: AM-AM and AM-PM
    e3 = e2 * G_drv(|e2|)                        driver: AM-AM and AM-PM
    v_ant = e3 (+ n)                             peak envelope volts on the 50 ohm antenna

k_i, k_q are the complex small-signal gains of the I and Q paths, L the LO leakage phasor, g_mix
the mixer's normalised complex AM-AM (1 at small signal), G_cas and G_drv complex gains
tabulated against input amplitude. A CW line of envelope phasor V carries |V|^2 / (2 R); a
signal v carries mean(|v|^2) / (2 R) on average, R the load.

A table is interpolated against ln(amplitude) in magnitude (dB) and unwrapped phase with a
monotone piecewise-cubic (PCHIP) interpolant, so it never overshoots its points. Below its
smallest amplitude a block has the gain of its smallest point (small signal); above its largest
the model refuses (ModelError names the block and by how much): it never extrapolates a
measured curve. No figure is guessed: any input the equations do not cover raises ModelError.

Run ``python3 -m arbtx915.model PARAMS.json`` to print the model's figures as ``name = number``.
"""

import json
import math
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.signal import get_window, welch

FORMAT = "arbtx915-model 1"
NETLISTS = ("extracted", "schematic")
# Four 50 ohm legs: P_av = |a|^2 / R_AV for a leg amplitude a (volts, open-circuit peak).
R_AV = 100.0
# The mixer's AM-AM is normalised: its smallest point must be 1 within this (0.4 dB, 3 deg);
# a table written unnormalised would count the mixer's gain twice.
MIXER_NORM_TOL = 0.05
# IEEE 802.15.4 868/915 MHz BPSK PHY (915 MHz band): 600 kchip/s, raised-cosine pulses of
# roll-off 1, here truncated at +-8 chips.
CHIP_RATE = 600e3
PULSE_SPAN = 8
# Hann window (periodic): equivalent noise bandwidth 1.5 bins.
HANN_ENBW_BINS = 1.5


class ModelError(Exception):
    """A parameter file, a drive or a figure that the model cannot give."""


# -- parameters ------------------------------------------------------------------------------

def _fail(src, key, text):
    raise ModelError("%s: %s: %s" % (src, key, text))


def _key(d, key, where, src):
    if not isinstance(d, dict):
        _fail(src, where or "top level", "is not an object")
    if key not in d:
        _fail(src, (where + "." + key) if where else key, "missing")
    return d[key]


def _real(v, key, src):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        _fail(src, key, "%r is not a number" % (v,))
    v = float(v)
    if not math.isfinite(v):
        _fail(src, key, "%r is not finite" % (v,))
    return v


def _positive(v, key, src):
    v = _real(v, key, src)
    if v <= 0:
        _fail(src, key, "%r is not positive" % (v,))
    return v


def _complex(v, key, src):
    """A complex number: [re, im] (as JSON gives it) or a Python complex."""
    if isinstance(v, complex):
        z = complex(v)
        if not (math.isfinite(z.real) and math.isfinite(z.imag)):
            _fail(src, key, "%r is not finite" % (v,))
        return z
    if not isinstance(v, (list, tuple)) or len(v) != 2:
        _fail(src, key, "%r is not a complex number [re, im]" % (v,))
    return complex(_real(v[0], key + "[0]", src), _real(v[1], key + "[1]", src))


def _table(d, where, src):
    amp = _key(d, "amp_v", where, src)
    gain = _key(d, "gain", where, src)
    ka, kg = where + ".amp_v", where + ".gain"
    if not isinstance(amp, (list, tuple)) or len(amp) < 2:
        _fail(src, ka, "needs a list of at least 2 amplitudes")
    if not isinstance(gain, (list, tuple)):
        _fail(src, kg, "is not a list")
    if len(gain) != len(amp):
        _fail(src, kg, "has %d points, %s has %d" % (len(gain), ka, len(amp)))
    amp = [_positive(a, "%s[%d]" % (ka, i), src) for i, a in enumerate(amp)]
    for i in range(1, len(amp)):
        if not amp[i] > amp[i - 1]:
            _fail(src, "%s[%d]" % (ka, i), "%.6g V does not exceed the point before, %.6g V: "
                  "the grid must be strictly increasing" % (amp[i], amp[i - 1]))
    gain = [_complex(g, "%s[%d]" % (kg, i), src) for i, g in enumerate(gain)]
    for i, g in enumerate(gain):
        if g == 0:
            _fail(src, "%s[%d]" % (kg, i), "zero gain has no dB value")
    return {"amp_v": amp, "gain": gain}


def validate(raw, src="parameters"):
    """The parameter set raw (the parsed JSON) checked and normalised: complex numbers become
    Python complex, tables dict(amp_v=[float], gain=[complex]). Every key is required (noise
    may be null: no noise figure); anything missing or malformed raises ModelError naming src
    and the key."""
    if not isinstance(raw, dict):
        _fail(src, "top level", "is not an object")
    fmt = _key(raw, "format", "", src)
    if fmt != FORMAT:
        _fail(src, "format", "%r is not %r" % (fmt, FORMAT))
    p = {"format": fmt}
    corner = _key(raw, "corner", "", src)
    if not isinstance(corner, str) or not corner:
        _fail(src, "corner", "%r is not a corner name" % (corner,))
    p["corner"] = corner
    net = _key(raw, "netlist", "", src)
    if net not in NETLISTS:
        _fail(src, "netlist", "%r is not one of %s" % (net, ", ".join(NETLISTS)))
    p["netlist"] = net
    for k in ("f_lo_hz", "f_bb_hz", "load_ohm", "full_scale_v"):
        p[k] = _positive(_key(raw, k, "", src), k, src)
    mix = _key(raw, "mixer", "", src)
    m = {}
    for k in ("k_i", "k_q"):
        m[k] = _complex(_key(mix, k, "mixer", src), "mixer." + k, src)
        if m[k] == 0:
            _fail(src, "mixer." + k, "zero gain")
    m["lo_leak_v"] = _complex(_key(mix, "lo_leak_v", "mixer", src), "mixer.lo_leak_v", src)
    m["am_am"] = _table(_key(mix, "am_am", "mixer", src), "mixer.am_am", src)
    g0 = m["am_am"]["gain"][0]
    if abs(g0 - 1) > MIXER_NORM_TOL:
        _fail(src, "mixer.am_am.gain[0]", "%r: the mixer's AM-AM must be normalised to 1 at "
              "small signal (within %g)" % (g0, MIXER_NORM_TOL))
    p["mixer"] = m
    p["cascode"] = _table(_key(raw, "cascode", "", src), "cascode", src)
    p["driver"] = _table(_key(raw, "driver", "", src), "driver", src)
    noise = _key(raw, "noise", "", src)
    if noise is None:
        p["noise"] = None
    else:
        s = _real(_key(noise, "out_v2_per_hz", "noise", src), "noise.out_v2_per_hz", src)
        if s < 0:
            _fail(src, "noise.out_v2_per_hz", "%r is negative" % s)
        est = _key(noise, "estimate", "noise", src)
        if not isinstance(est, bool):
            _fail(src, "noise.estimate", "%r is not true or false" % (est,))
        p["noise"] = {"out_v2_per_hz": s, "estimate": est}
    return p


def load_params(path):
    """The parameter file at path (JSON, format 'arbtx915-model 1'), validated: see validate.
    An unreadable file or invalid JSON raises ModelError naming the file."""
    try:
        with open(path) as f:
            raw = json.load(f)
    except OSError as e:
        raise ModelError("%s: cannot be read: %s" % (path, e.strerror or e)) from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ModelError("%s: not valid JSON: %s" % (path, e)) from None
    p = validate(raw, str(path))
    p["source"] = str(path)
    return p


# -- the chain -------------------------------------------------------------------------------

class Table:
    """Complex gain G(A) of a block against its input amplitude A (volts):
    |G| in dB and arg G (unwrapped) interpolated by PCHIP against ln A; G(A) = G(A_0) for
    A <= A_0, the smallest point; A above the largest point raises ModelError."""

    def __init__(self, name, amp_v, gain):
        self.name = name
        self.amp = np.asarray(amp_v, dtype=float)
        self.gain = np.asarray(gain, dtype=complex)
        lna = np.log(self.amp)
        self._db = PchipInterpolator(lna, 20 * np.log10(np.abs(self.gain)))
        self._ph = PchipInterpolator(lna, np.unwrap(np.angle(self.gain)))

    def __call__(self, a):
        a = np.asarray(a, dtype=float)
        top = self.amp[-1]
        a_hi = float(np.max(a)) if a.size else 0.0
        if a_hi > top * (1 + 1e-12):
            raise ModelError("%s: input amplitude %.5g V is above the table's largest, "
                             "%.5g V, by %.3g dB; the model does not extrapolate a measured "
                             "curve" % (self.name, a_hi, top, 20 * math.log10(a_hi / top)))
        g = np.full(a.shape, self.gain[0], dtype=complex)
        big = a > self.amp[0]
        lna = np.log(np.minimum(a[big], top))
        g[big] = 10 ** (self._db(lna) / 20) * np.exp(1j * self._ph(lna))
        return g


class Chain:
    """The transmit chain of a validated parameter set (load_params or validate)."""

    def __init__(self, params):
        p = validate(params, params.get("source", "parameters")
                     if isinstance(params, dict) else "parameters")
        self.params = p
        m = p["mixer"]
        self.k_i, self.k_q, self.lo_leak = m["k_i"], m["k_q"], m["lo_leak_v"]
        self.mixer = Table("mixer", m["am_am"]["amp_v"], m["am_am"]["gain"])
        self.cascode = Table("cascode", p["cascode"]["amp_v"], p["cascode"]["gain"])
        self.driver = Table("driver", p["driver"]["amp_v"], p["driver"]["gain"])
        self.load_ohm = p["load_ohm"]
        self.full_scale_v = p["full_scale_v"]
        self.noise_v2_per_hz = None if p["noise"] is None else p["noise"]["out_v2_per_hz"]

    def stages(self, x):
        """(e1, e2, e3) for the baseband x (complex volts, a leg): the mixer's Thevenin voltage,
        the cascode's output and the driver's (the antenna's, without noise)."""
        x = np.asarray(x, dtype=complex)
        if not np.all(np.isfinite(x)):
            raise ModelError("baseband holds non-finite values")
        e1 = self.mixer(np.abs(x)) * (self.k_i * x.real + 1j * self.k_q * x.imag) \
            + self.lo_leak
        e2 = e1 * self.cascode(np.abs(e1))
        e3 = e2 * self.driver(np.abs(e2))
        return e1, e2, e3

    def envelope(self, x, noise=None, fs=None):
        """v_ant = e3 + n: the antenna's complex envelope (peak volts) for the baseband x.

        noise: None, or a numpy Generator that draws n; then fs, the sample rate of x in Hz, is
        required. The output noise is white over the record's band: a one-sided passband PSD S
        (V^2/Hz, noise.out_v2_per_hz) near the carrier, over the passband width fs the complex
        envelope spans, is n = n_I + j n_Q with n_I, n_Q independent Gaussian of variance S fs
        each, E|n|^2 = 2 S fs (so the passband noise power is E|n|^2 / (2 R) = S fs / R)."""
        e3 = self.stages(x)[2]
        if noise is None:
            return e3
        if self.noise_v2_per_hz is None:
            raise ModelError("noise asked for, but the parameters carry no noise figure")
        if not isinstance(noise, np.random.Generator):
            raise ModelError("noise must be a numpy Generator, is %r" % (noise,))
        if fs is None or not (math.isfinite(fs) and fs > 0):
            raise ModelError("noise needs the sample rate fs (Hz), given %r" % (fs,))
        sigma = math.sqrt(self.noise_v2_per_hz * fs)
        n = sigma * (noise.standard_normal(e3.shape) + 1j * noise.standard_normal(e3.shape))
        return e3 + n


# -- CW figures ------------------------------------------------------------------------------

def _finite(v, what):
    v = float(v)
    if not math.isfinite(v):
        raise ModelError("%s is %r" % (what, v))
    return v


def _dbm(p_w):
    if not p_w > 0:
        raise ModelError("power %r W has no dBm value" % (p_w,))
    return 10 * math.log10(p_w / 1e-3)


def p_av_dbm(a):
    """Available power of the four legs at leg amplitude a: 10 log10(|a|^2 / 100 ohm / 1 mW)."""
    a = _finite(abs(a), "drive amplitude")
    if a <= 0:
        raise ModelError("drive amplitude must be non-zero, is %r" % a)
    return _dbm(a * a / R_AV)


def cw_lines(chain, a, n=64):
    """Lines of the CW drive x = a exp(j 2 pi k/n), k = 0..n-1 (one baseband period): the
    output envelope's Fourier components V_m = (1/n) sum_k v_k exp(-j 2 pi m k/n), as complex
    peak phasors (volts at the antenna): wanted V_1, image V_-1, lo V_0, cim3 V_-3."""
    a = _finite(a, "drive amplitude")
    if a <= 0:
        raise ModelError("drive amplitude must be positive, is %r" % a)
    if int(n) != n or n < 16:
        raise ModelError("n must be a whole number >= 16 (CIM3 is the -3rd line), is %r" % n)
    n = int(n)
    x = a * np.exp(2j * np.pi * np.arange(n) / n)
    V = np.fft.fft(chain.envelope(x)) / n
    return {"wanted": V[1], "image": V[-1], "lo": V[0], "cim3": V[-3]}


def cw_gain_db(chain, a):
    """Conversion gain at leg amplitude a: |V_1|^2 / (2 R) over P_av, dB."""
    w = abs(cw_lines(chain, a)["wanted"])
    if not w > 0:
        raise ModelError("the wanted line is zero at a = %.5g V" % a)
    return _dbm(w * w / (2 * chain.load_ohm)) - p_av_dbm(a)


def compression_db(chain, a_ss, a_large):
    """cw_gain_db(a_ss) - cw_gain_db(a_large), signed: negative when the gain grows with drive
    (class-AB expansion)."""
    return cw_gain_db(chain, a_ss) - cw_gain_db(chain, a_large)


def p1db(chain, a_ss, a_max, points_per_db=20):
    """The 1 dB compression point: the drive is swept on a log grid from a_ss to a_max
    (points_per_db points per dB of drive); the point is where the gain first falls to
    G_ss - 1 dB, G_ss = cw_gain_db(a_ss), linear in dB between the two grid points around it.
    The gain may rise first (class-AB expansion): only the first fall counts.
    Returns dict(a_v, pin_dbm (P_av), pout_dbm (wanted line), gain_ss_db), or None when the
    gain stays above G_ss - 1 dB up to a_max; a drive that a table refuses on the way raises
    ModelError (the point is not guessed beyond a table)."""
    a_ss = _finite(a_ss, "a_ss")
    a_max = _finite(a_max, "a_max")
    if not 0 < a_ss < a_max:
        raise ModelError("the sweep needs 0 < a_ss < a_max, given %r, %r" % (a_ss, a_max))
    if not points_per_db > 0:
        raise ModelError("points_per_db must be positive, is %r" % (points_per_db,))
    span_db = 20 * math.log10(a_max / a_ss)
    grid = np.geomspace(a_ss, a_max, int(math.ceil(span_db * points_per_db)) + 1)
    g_ss = cw_gain_db(chain, a_ss)
    target = g_ss - 1.0
    d_prev, g_prev = 20 * math.log10(a_ss), g_ss
    for a in grid[1:]:
        g = cw_gain_db(chain, a)
        d = 20 * math.log10(a)
        if g <= target:
            d_x = d_prev + (g_prev - target) / (g_prev - g) * (d - d_prev)
            a_v = 10 ** (d_x / 20)
            pin = p_av_dbm(a_v)
            return {"a_v": a_v, "pin_dbm": pin, "pout_dbm": pin + target, "gain_ss_db": g_ss}
        d_prev, g_prev = d, g
    return None


# -- the BPSK signal -------------------------------------------------------------------------

def rc_pulse(u):
    """Raised cosine of roll-off 1 at u = t/T (T the chip period):
    p(u) = sinc(u) cos(pi u) / (1 - (2u)^2), sinc(u) = sin(pi u)/(pi u); at u = +-1/2 the limit
    pi/4 sinc(1/2) = 1/2; zero beyond |u| = 8 (the truncation). p(0) = 1, p(k) = 0 for whole
    k != 0: no intersymbol interference at chip instants."""
    u = np.asarray(u, dtype=float)
    den = 1 - (2 * u) ** 2
    edge = np.abs(den) < 1e-8
    p = np.sinc(u) * np.cos(np.pi * u) / np.where(edge, 1.0, den)
    p = np.where(edge, 0.5, p)
    return np.where(np.abs(u) > PULSE_SPAN, 0.0, p)


def bpsk_rc(n_chips, sps, seed):
    """The IEEE 802.15.4 868/915 MHz BPSK PHY's baseband at 600 kchip/s: a burst of n_chips
    chips c_k = +-1 drawn by numpy default_rng(seed), x(t) = sum_k c_k p(t/T - k), p = rc_pulse
    (roll-off 1, truncated at +-8 chips), sampled sps times a chip, normalised to unit rms over
    the record. The record holds the whole burst: sample m lies at t/T = (m - m0)/sps with
    m0 = 8 sps, for m = 0 .. (n_chips - 1 + 16) sps, so chip k's instant is sample m0 + k sps
    (its ramps in and out, 8 chips each, are part of the record and its mean power).
    Real-valued (Q = 0). The random chips stand in for the PHY's spread and differentially
    encoded chips, which share their spectrum and peaks. Returns (x, fs, chips, m0)."""
    if int(n_chips) != n_chips or n_chips < 1:
        raise ModelError("n_chips must be a positive whole number, is %r" % (n_chips,))
    if int(sps) != sps or sps < 2:
        raise ModelError("sps must be a whole number >= 2, is %r" % (sps,))
    n_chips, sps = int(n_chips), int(sps)
    chips = np.random.default_rng(seed).integers(0, 2, n_chips) * 2 - 1
    m0 = PULSE_SPAN * sps
    taps = rc_pulse((np.arange(2 * m0 + 1) - m0) / sps)
    impulses = np.zeros((n_chips - 1) * sps + 1)
    impulses[::sps] = chips
    x = np.convolve(impulses, taps)
    x /= math.sqrt(np.mean(x * x))
    return x, CHIP_RATE * sps, chips, m0


def papr_db(x):
    """Peak-to-average power ratio over the whole record: 10 log10(max|x|^2 / mean|x|^2)."""
    p = np.abs(np.asarray(x)) ** 2
    if p.size == 0 or not np.all(np.isfinite(p)) or not np.mean(p) > 0:
        raise ModelError("a record that is empty, non-finite or zero has no peak-to-average "
                         "ratio")
    return 10 * math.log10(np.max(p) / np.mean(p))


def _mean_pout_dbm(chain, x):
    v = chain.envelope(x)
    return _dbm(np.mean(np.abs(v) ** 2) / (2 * chain.load_ohm))


def scale_for_pout(chain, x, pout_dbm, tol_db=0.002, max_iter=200):
    """The real scale s > 0 with mean(|v|^2)/(2 R) of v = chain.envelope(s x) at pout_dbm
    (within tol_db), by bisection on ln s between s_fs 1e-3^k and s_fs, s_fs = full_scale_v /
    max|x|; a drive the tables refuse counts as too high. Refuses (ModelError) when the target
    needs s max|x| above full scale or above the tables' range, or lies below what the LO
    leakage alone gives."""
    pout_dbm = _finite(pout_dbm, "target output power")
    x = np.asarray(x)
    peak = float(np.max(np.abs(x))) if x.size else 0.0
    if not (math.isfinite(peak) and peak > 0):
        raise ModelError("the signal to scale is empty, zero or non-finite")
    s_hi = chain.full_scale_v / peak

    def level(s):
        try:
            return _mean_pout_dbm(chain, s * x), None
        except ModelError as e:
            return None, e

    p_hi, why = level(s_hi)
    if p_hi is not None and p_hi < pout_dbm - tol_db:
        raise ModelError("%.3f dBm mean output needs more than full scale: %.3f dBm at "
                         "%.4g V peak a leg" % (pout_dbm, p_hi, chain.full_scale_v))
    s_lo = s_hi
    for _ in range(4):
        s_lo *= 1e-3
        p_lo, _e = level(s_lo)
        if p_lo is not None and p_lo < pout_dbm:
            break
    else:
        raise ModelError("%.3f dBm mean output is below what the chain gives at %.3g of full "
                         "scale (%s)" % (pout_dbm, s_lo / s_hi, "LO leakage" if p_lo is not None
                                        else _e))
    for _ in range(max_iter):
        s = math.sqrt(s_lo * s_hi)
        p, e = level(s)
        if p is not None and abs(p - pout_dbm) <= tol_db:
            return s
        if p is not None and p < pout_dbm:
            s_lo = s
        else:
            s_hi, why = s, (e or why)
        if s_hi / s_lo - 1 < 1e-13:
            break
    if why is not None:
        raise ModelError("%.3f dBm mean output lies beyond the tables' range, at %.4g V peak a "
                         "leg: %s" % (pout_dbm, s_hi * peak, why))
    raise ModelError("no scale within %.3g dB of %.3f dBm after %d bisections (is the output "
                     "power monotonic in the drive?)" % (tol_db, pout_dbm, max_iter))


# -- figures of a signal ---------------------------------------------------------------------

def evm_pct(y, ref, idx):
    """rms EVM of y at the sample indices idx (the chip instants) against ref, the ideal values
    there (one per index, e.g. the chips): with the least-squares gain
    c = <y, ref>/<ref, ref>, EVM = 100 rms(y[idx] - c ref) / rms(c ref)."""
    y = np.asarray(y)
    idx = np.asarray(idx, dtype=int)
    r = np.asarray(ref, dtype=complex)
    if idx.ndim != 1 or r.shape != idx.shape or idx.size == 0:
        raise ModelError("ref must hold one value per index: %s against %s"
                         % (r.shape, idx.shape))
    if y.ndim != 1 or idx.min() < 0 or idx.max() >= len(y):
        raise ModelError("the indices must lie within the 1-D record of %d samples" % y.size)
    ys = y[idx]
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(r))):
        raise ModelError("non-finite samples in the EVM")
    rr = np.vdot(r, r).real
    if not rr > 0:
        raise ModelError("the reference is zero")
    c = np.vdot(r, ys) / rr
    if c == 0:
        raise ModelError("the signal holds none of the reference")
    e = ys - c * r
    return 100 * math.sqrt(np.mean(np.abs(e) ** 2) / np.mean(np.abs(c * r) ** 2))


def psd_rbw(y, fs, rbw=100e3, r_load=50.0):
    """Average power in a resolution bandwidth rbw against offset from the carrier: (f in Hz,
    ascending, from -fs/2; dBm per rbw). Welch's average of Hann-windowed periodograms
    (scipy.signal.welch, two-sided, no detrending, half-overlapping segments) of the envelope
    y (peak volts) as a density S_y (V^2/Hz); the segment length N = 1.5 fs / rbw makes the
    window's noise bandwidth 1.5 fs/N equal rbw, and the power in it is
    P(f) = S_y(f) rbw / (2 r_load). A CW line on a bin shows its whole power |V|^2/(2 R) there;
    sum_f P(f) (fs/N) / rbw is the average power."""
    y = np.asarray(y, dtype=complex)
    fs, rbw, r_load = (_finite(v, k) for v, k in ((fs, "fs"), (rbw, "rbw"),
                                                  (r_load, "r_load")))
    if not (fs > 0 and rbw > 0 and r_load > 0):
        raise ModelError("fs, rbw and r_load must be positive")
    nseg = HANN_ENBW_BINS * fs / rbw
    n = int(round(nseg))
    if abs(nseg - n) > 1e-6 * nseg or n < 8:
        raise ModelError("1.5 fs/rbw = %.6g is not a whole segment length >= 8: no segment "
                         "gives a noise bandwidth of %.6g Hz at fs = %.6g Hz"
                         % (nseg, rbw, fs))
    if y.ndim != 1 or len(y) < n or not np.all(np.isfinite(y)):
        raise ModelError("the record must be 1-D, finite and at least %d samples" % n)
    w = get_window("hann", n)
    enbw = fs * np.sum(w ** 2) / np.sum(w) ** 2
    f, s = welch(y, fs=fs, window=w, nperseg=n, noverlap=n // 2, detrend=False,
                 return_onesided=False, scaling="density")
    f, s = np.fft.fftshift(f), np.fft.fftshift(s)
    with np.errstate(divide="ignore"):
        p_dbm = 10 * np.log10(s * enbw / (2 * r_load) / 1e-3)
    return f, p_dbm


def _spectrum(f, p_dbm):
    f = np.asarray(f, dtype=float)
    p = np.asarray(p_dbm, dtype=float)
    if f.ndim != 1 or f.shape != p.shape or len(f) < 2:
        raise ModelError("frequencies and powers must be 1-D, of equal length, >= 2 points")
    if not np.all(np.isfinite(f)) or np.any(np.isnan(p)) or np.any(p == np.inf):
        raise ModelError("the spectrum holds non-finite values")
    order = np.argsort(f)
    return f[order], p[order]


def obw_hz(f, p_dbm, fraction=0.99):
    """Occupied bandwidth: the width between the frequencies below and above which
    (1 - fraction)/2 of the power lies each. Each point's power is spread evenly over its bin
    (width the uniform grid step, centred on it); the edges are interpolated linearly in the
    cumulative power."""
    f, p = _spectrum(f, p_dbm)
    if not 0 < fraction < 1:
        raise ModelError("fraction must lie in (0, 1), is %r" % (fraction,))
    df = np.diff(f)
    if np.any(np.abs(df - df[0]) > 1e-6 * df[0]) or not df[0] > 0:
        raise ModelError("the frequency grid is not uniform")
    w = 10 ** (p / 10)
    cum = np.concatenate([[0.0], np.cumsum(w)])
    if not cum[-1] > 0:
        raise ModelError("the spectrum holds no power")
    cum /= cum[-1]
    edges = f[0] - df[0] / 2 + df[0] * np.arange(len(f) + 1)

    def at(q):
        k = int(np.searchsorted(cum, q, side="left"))      # cum[k-1] < q <= cum[k]
        k = min(max(k, 1), len(cum) - 1)
        return edges[k - 1] + (q - cum[k - 1]) / (cum[k] - cum[k - 1]) * df[0]

    tail = (1 - fraction) / 2
    return float(at(1 - tail) - at(tail))


def mask_margin_db(f, p_dbm, offset_hz=1.2e6, rel_db=-20, abs_dbm=-20, ref_within_hz=600e3):
    """Margins to the band's transmit PSD mask (IEEE 802.15.4, 868/915 MHz BPSK: beyond
    1.2 MHz from the carrier at most 20 dB under the reference and at most -20 dBm, each in
    100 kHz). The reference is the highest point with |f| <= ref_within_hz; each point with
    |f| > offset_hz must lie at most ref + rel_db and at most abs_dbm (a point within 1 Hz of an
    edge counts as on it: in the reference span, not beyond the offset).
    Returns dict(rel_margin_db, abs_margin_db (limit less the worst point; positive when met),
    worst_offset_hz (the point of least margin of the two), f_max_hz (the highest offset the
    spectrum holds, fs/2 for psd_rbw))."""
    f, p = _spectrum(f, p_dbm)
    near = np.abs(f) <= ref_within_hz + 1.0
    far = np.abs(f) > offset_hz + 1.0
    if not np.any(near) or not np.isfinite(np.max(p[near])):
        raise ModelError("no power within %.6g Hz of the carrier to refer the mask to"
                         % ref_within_hz)
    if not np.any(far):
        raise ModelError("the spectrum ends at %.6g Hz, not beyond the mask's %.6g Hz"
                         % (np.max(np.abs(f)), offset_hz))
    ref = np.max(p[near])
    rel = ref + rel_db - p[far]
    ab = abs_dbm - p[far]
    k = int(np.argmin(np.minimum(rel, ab)))
    return {"rel_margin_db": float(np.min(rel)), "abs_margin_db": float(np.min(ab)),
            "worst_offset_hz": float(f[far][k]), "f_max_hz": float(np.max(np.abs(f)))}


# -- reports ---------------------------------------------------------------------------------

# 16 samples a chip put fs at 9.6 MHz: the spectrum reaches 4.8 MHz, past the 4 MHz the mask
# must be seen to, and the 5th-order regrowth of the 1.2 MHz wide signal (+-3 MHz) does not
# fold back. The 100 kHz resolution bandwidth is then a 144-sample segment; 8192 chips make
# 1822 half-overlapping segments, so each point of the PSD scatters by about 0.1 dB, and the
# whole report takes about a second.
BPSK_CHIPS = 8192
BPSK_SPS = 16
BPSK_SEED = 915


def bpsk_report(chain, pout_dbm=0.0, n_chips=BPSK_CHIPS, sps=BPSK_SPS, seed=BPSK_SEED):
    """The raised-cosine BPSK signal (bpsk_rc) through the chain at pout_dbm average output
    (the scale set without noise), with the output noise added (Generator default_rng([seed, 1]))
    when the parameters carry it. Returns dict(evm_pct (at the chip instants, against the
    chips), papr_in_db, papr_out_db, obw_hz (99 %), the mask's rel_margin_db, abs_margin_db,
    worst_offset_hz and f_max_hz (mask_margin_db), scale, peak_leg_v, pout_dbm (the mean output
    of the noisy record), fs_hz, n_chips, sps, seed, noise_added)."""
    x, fs, chips, m0 = bpsk_rc(n_chips, sps, seed)
    s = scale_for_pout(chain, x, pout_dbm)
    noisy = chain.noise_v2_per_hz is not None
    rng = np.random.default_rng([seed, 1]) if noisy else None
    y = chain.envelope(s * x, noise=rng, fs=fs)
    idx = m0 + sps * np.arange(len(chips))
    f, p = psd_rbw(y, fs, r_load=chain.load_ohm)
    mask = mask_margin_db(f, p)
    return {"evm_pct": evm_pct(y, chips, idx), "papr_in_db": papr_db(x),
            "papr_out_db": papr_db(y), "obw_hz": obw_hz(f, p), **mask, "scale": s,
            "peak_leg_v": s * float(np.max(np.abs(x))),
            "pout_dbm": _dbm(np.mean(np.abs(y) ** 2) / (2 * chain.load_ohm)),
            "fs_hz": fs, "n_chips": int(n_chips), "sps": int(sps), "seed": seed,
            "noise_added": noisy}


def _largest_cw_drive(chain, a_limit, count=60):
    """The largest CW leg amplitude up to a_limit that every table accepts (bisection)."""
    def ok(a):
        try:
            cw_lines(chain, a)
            return True
        except ModelError:
            return False
    if ok(a_limit):
        return a_limit
    lo, hi = a_limit * 1e-6, a_limit
    if not ok(lo):
        raise ModelError("the tables refuse even a = %.3g V" % lo)
    for _ in range(count):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return lo


def report(params_path, out=None):
    """Prints the model's figures for a parameter file as `name = number` lines (to out,
    stdout by default) and returns them as a dict. The small-signal drive is 40 dB under full
    scale; the P1dB sweep ends at full scale or where a table ends, whichever is lower; the
    BPSK figures are bpsk_report's at 0 dBm mean output (the evm row's level). The CW figures
    are printed before the BPSK run, so a refusal there still leaves them."""
    out = out or sys.stdout
    p = load_params(params_path)
    chain = Chain(p)
    fig = {}

    def say(name, value, why=None):
        fig[name] = value
        if value is None:
            print("%s = none (%s)" % (name, why), file=out, flush=True)
        else:
            print("%s = %.6g" % (name, value), file=out, flush=True)

    print("# arbtx915 system model: corner %s, %s netlist, %s"
          % (p["corner"], p["netlist"], params_path), file=out)
    a_ss = p["full_scale_v"] / 100
    a_top = _largest_cw_drive(chain, p["full_scale_v"])
    say("gain_ss_db", cw_gain_db(chain, a_ss))
    comp = p1db(chain, a_ss, a_top) if a_top > a_ss else None
    why = "the gain stays within 1 dB of its small-signal value up to a = %.4g V a leg, %s" \
        % (a_top, "full scale" if a_top >= p["full_scale_v"] else "where a table ends")
    say("p1db_in_dbm", comp and comp["pin_dbm"], why)
    say("p1db_out_dbm", comp and comp["pout_dbm"], why)
    nz = p["noise"]
    if nz is None:
        say("noise_out_dbm_per_hz", None, "the parameters carry no noise figure")
    else:
        s = nz["out_v2_per_hz"]
        say("noise_out_dbm_per_hz" + ("_estimate" if nz["estimate"] else ""),
            _dbm(s / p["load_ohm"]) if s > 0 else -math.inf)
        if nz["estimate"]:
            print("# the output noise is an estimate (a small-signal .noise run); the BPSK "
                  "figures include it", file=out)
    b = bpsk_report(chain)
    say("bpsk_pout_dbm", b["pout_dbm"])
    say("evm_pct", b["evm_pct"])
    say("papr_db", b["papr_in_db"])            # the BPSK signal's, at the baseband
    say("papr_out_db", b["papr_out_db"])       # the same signal at the antenna
    say("obw_hz", b["obw_hz"])
    for k in ("rel_margin_db", "abs_margin_db", "worst_offset_hz", "f_max_hz"):
        say("mask_" + k, b[k])
    say("peak_leg_v", b["peak_leg_v"])
    return fig


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m arbtx915.model PARAMS.json", file=sys.stderr)
        return 2
    try:
        report(argv[0])
    except ModelError as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
