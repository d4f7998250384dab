"""The model bench: block runs, the system model built from them, and the transistor chain
beside it (specification, section 7; architecture, section 7; design review R9).

Run as ``python3 -m arbtx915.modelbench model`` from the project's root, under the sign-off
tool (the cells come from $SIGNOFF_NETLIST, the corner's models from $SIGNOFF_HEADER; one
folder, $SIGNOFF_DIR, one ngspice thread a run). The steps:

1. The mixer run (benches/lib/mixer_run.sp): the mixer, driven by the bench's baseband and LO
   sources at the small-signal drive and loaded by the cascode stage, gives its Thevenin
   output at rf: the I and Q paths' complex gains k_i and k_q (e1 = k_i I + j k_q Q + L), the
   LO leakage phasor L and the output impedance Z1 (from a test current at f_lo + 3 f_bb).
2. The stages' small-signal runs (.ac and .noise, benches/lib/stages_run.sp): the cascode
   stage driven through Z1 and loaded by the driver, the driver driven by the cascode stage:
   their gains at the wanted frequency, the cascode stage's output impedance Z2 at ld1, and
   the output noise at the antenna (an estimate: ngspice has no periodic noise analysis; the
   mixer's share is the thermal noise of Re Z1).
3. The chain's small-signal run (the top cell, as the gain bench): if its wanted line is not
   its strongest line from 900 to 932 MHz, the chain does not do its job and the figure
   printed as the model's error is the small-signal gain gap (design review R9).
4. The stages' CW run: a staircase of amplitudes at the wanted frequency through Z1, from
   20 dB under the large drive to full scale, gives each stage's AM-AM and AM-PM: the
   cascode stage as e2/e1 against |e1| with e2 = v(ld1) + Z2 i(Vp2) its Thevenin output, the
   driver as v(ant)/e2 against |e2|.
5. The model (arbtx915.model) from those parameters; the large drive for pout_lin_dbm of
   linear output from the model's small-signal gain, never above full scale; the chain's run
   at that drive; the model's and the chain's compression and their difference; the model's
   P1dB, EVM, spectrum and peak-to-average ratio with the BPSK signal.

The parameters are written to model_params.json in the run's folder; every figure is printed
as ``name = number``. A failed simulation, a missing vector, a drive above full scale or a
model that refuses its drive ends the bench with a non-zero exit.
"""

import json
import math
import os
import sys

import numpy as np

from . import benches, measure, model, ngrun, rawfile, spectrum
from .benches import BenchError, _env, _note, _say

# The mixer's test current at f_lo + 3 f_bb for its output impedance: 20 uA puts about 0.6 mV
# on rf, 20 dB under the wanted line at the small-signal drive and far over any line of the
# chain at that frequency.
I_INJ = 20e-6
# The stages' CW run: the first level is held 150 ns from the operating point (the coupling
# caps' and the gate feeds' start), each further level 40 ns after a 5 ns ramp, and each level
# is read over 10 periods of the wanted line. After a 21 dB step the output was within 0.15 dB
# 10 ns after the ramp and within 0.05 dB 80 ns after it (a 60 ns tail of the class-AB stages'
# bias shift; extracted cells at typical, 2026-12-20); the staircase's 2 dB steps move the
# bias far less.
# The CW run's step ceiling is 10 ps, not the chain runs' 40 ps: the trapezoidal rule's
# frequency warping at 40 ps steps, (w h)^2/12 = 0.4 % at 916 MHz, detunes the tanks where
# the signal is small enough for the error control to take the ceiling, which put 2.6 to 4.4
# deg of false AM-PM at the least levels; at 10 ps the least level agrees with the .ac gains
# within 0.03 dB and 0.4 deg (extracted cells at typical, 2026-12-20). In the chain runs the
# LO's switching holds the steps under 20 ps anyway.
T_STEP_CW = 10e-12
T_FIRST = 150e-9
T_LEVEL = 40e-9
T_RAMP = 5e-9
N_PERIODS = 10
# Levels of the CW run, in dB of drive relative to the large drive, capped at full scale; the
# top level is full scale with 6 % to spare, so that the model's envelope (with its image and
# LO leakage) stays inside the tables up to full scale.
LEVELS_DB = (-20, -8, -4, -2, 0, 2, 4, 6, 8)
TOP_MARGIN = 1.06
# The model's large drive: the same relation as the comp bench, P_av = P_lin - G_ss.
R_LEGS = 100.0


def _root():
    return os.getcwd()


def block_deck(title, body, saves, control):
    """A deck of a model block run: the corner's models and the sign-off netlist (the leaves),
    the board harness and the drawn top's wiring loads, the run's own circuit (body), the bias
    hints for a bias cell instanced as xbias, the configuration's options and the vectors to
    keep (saves; None keeps all). No top cell: the block runs wire the leaves themselves."""
    root = _root()
    return "\n".join([
        "arbtx915 %s" % title,
        ".include %s" % _env("SIGNOFF_HEADER"),
        ".include %s" % _env("SIGNOFF_NETLIST"),
        ".include %s/benches/lib/board.sp" % root,
        ".include %s/benches/lib/top_wires.sp" % root] + body
        + benches.bias_hints("") + [
        benches.spice_options()]
        + ([".save %s" % " ".join(saves)] if saves else []) + [
        ".control",
        "set filetype=binary",
        control,
        ".endc",
        ".end", ""])


def phasor(t, v, f, tones, t_len, fs, t_end=None):
    """Complex peak phasor of the line f in the window of length t_len ending at t_end (the
    record's end by default), referred to t = 0: v = Re{P e^{j 2 pi f t}}."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_end is not None:
        keep = t <= t_end * (1 + 1e-12) + 1e-15
        t, v = t[keep], v[keep]
        if abs(t[-1] - t_end) > 1e-12:
            raise BenchError("no time point at the window's end %.4g s (last %.6g s)"
                             % (t_end, t[-1]))
    fr, X = spectrum.spectrum(t, v, tones, t_len, fs)
    t0 = t[-1] - t_len
    return complex(spectrum.line(fr, X, f)) * np.exp(-2j * np.pi * f * t0)


def z1_lines(z1, f):
    """The mixer's output impedance at f as a series resistor and reactance from node s1 to rf
    (a capacitor for a negative reactance, an inductor for a positive one)."""
    r, x = z1.real, z1.imag
    if r <= 0:
        raise BenchError("the mixer's output resistance %.4g ohm is not positive" % r)
    w = 2 * np.pi * f
    if abs(x) < 1e-3 * r:
        return ["Rz1 s1 rf %.9g" % r]
    if x < 0:
        return ["Rz1 s1 z1m %.9g" % r, "Cz1 z1m rf %.9g" % (-1 / (w * x))]
    return ["Rz1 s1 z1m %.9g" % r, "Lz1 z1m rf %.9g" % (x / w)]


def mixer_run(folder, a):
    """The mixer's small-signal parameters from one run at leg amplitude a: dict with k_i,
    k_q, lo (L, the LO line's peak phasor in e1, V), z1 (ohm) and v_rf_over_e1 (how far the
    cascode stage loads rf: |v(rf)| over |e1| at the wanted line)."""
    root = _root()
    f_lo, f_bb = benches.channel()
    f_inj = f_lo + 3 * f_bb
    saves = ["v(rf)", "i(vp1)", "v(xbias.sr)", "v(vss)"]
    body = [".param a_leg = %.9g" % a,
            ".param lo_amp = %.9g" % benches.lo_amp(root),
            ".param t_on = 0",
            ".param v_start = {vdd}",
            ".param t_ramp = 1n",
            # the channel as values: after signoff's header channel.sp would win over a row's
            ".param f_lo = %.12g" % f_lo,
            ".param f_bb = %.12g" % f_bb,
            ".param i_inj = %.6g" % I_INJ,
            ".param f_inj = %.12g" % f_inj,
            ".include %s/benches/lib/mixer_run.sp" % root]
    t_stop = benches.T_SETTLE + benches.T_WINDOW
    raw = "model_mixer.raw"
    deck = block_deck("model mixer run", body, saves,
                      "tran %g %g 0 %g\nwrite %s %s" % (benches.T_STEP, t_stop, benches.T_STEP,
                                                       raw, " ".join(saves)))
    ngrun.run(deck, folder, "model_mixer", expect=[raw])
    vec = rawfile.read_vectors(os.path.join(folder, raw), ["time"] + saves)
    t = vec["time"]
    benches.check_bias_running(t, vec["v(xbias.sr)"], "model_mixer", v_ref=vec["v(vss)"])
    tones = (f_lo, f_bb)

    def ph(node, f):
        return phasor(t, vec[node], f, tones, benches.T_WINDOW, 40e9)

    # The test current SIN(0 I f) = I sin(w t) = Re{-j I e^{j w t}} flows into rf.
    z1 = output_impedance(ph("v(rf)", f_inj), ph("i(vp1)", f_inj), -1j * I_INJ)

    def e1(f):
        return thevenin(ph("v(rf)", f), ph("i(vp1)", f), z1)

    w = e1(f_lo + f_bb)
    k_i, k_q = iq_gains(w, e1(f_lo - f_bb), a)
    return {"k_i": k_i, "k_q": k_q, "lo": e1(f_lo), "z1": z1,
            "v_rf_over_e1": abs(ph("v(rf)", f_lo + f_bb)) / abs(w)}


def output_impedance(v, i_load, i_inj):
    """A source's output impedance from a test current i_inj injected into its output node,
    where the node's voltage is v and i_load flows on into the load: the source takes
    i_inj - i_load, so Z = v / (i_inj - i_load) (phasors at the test frequency, where the
    source itself makes nothing)."""
    return v / (i_inj - i_load)


def thevenin(v, i_load, z):
    """A source's Thevenin voltage from its terminal voltage v, the current i_load it drives
    into its load and its output impedance z: e = v + z i_load."""
    return v + z * i_load


def iq_gains(wanted, image, a):
    """(k_i, k_q) of e1 = k_i I + j k_q Q + L from the wanted (f_lo + f_bb) and image
    (f_lo - f_bb) phasors of e1 under I = a cos, Q = a sin: e1's envelope is
    a (k_i + k_q)/2 e^{j w_bb t} + a (k_i - k_q)/2 e^{-j w_bb t} + L."""
    return (wanted + image) / a, (wanted - image) / a


def _stage_body(z1, f_w, source, driver=True):
    root = _root()
    body = [".param bb_cm = 0.3", source] + z1_lines(z1, f_w) + [
        ".include %s/benches/lib/stages_run.sp" % root]
    if driver:
        body += ["Vp2 ld1 ld1d 0", "Xdrv ld1d vb3 vb4 ld2 ls2 lout rfout vdd vss driver"]
    return body


def stages_small_signal(folder, z1):
    """The stages at small signal at the wanted frequency: dict with g_cas (e2/e1), g_drv
    (v_ant/e2), z2 (ohm, the cascode stage's output at ld1 with its L1 branch and wiring) and
    the output noise at the antenna (V^2/Hz, one-sided, an estimate) with the share of the
    kit's poly resistors in it (a check that they make noise)."""
    f_lo, f_bb = benches.channel()
    f_w = f_lo + f_bb
    # The cascode stage's output impedance at ld1: the driver left out, a 1 A test current.
    raw_z = "model_z2.raw"
    body = _stage_body(z1, f_w, "Vs1 s1 0 DC {bb_cm} AC 0", driver=False) + [
        "Rant ant 0 50", "Iz2 0 ld1 DC 0 AC 1"]
    deck = block_deck("model cascode output impedance", body, ["v(ld1)"],
                      "ac lin 1 %.12g %.12g\nwrite %s v(ld1)" % (f_w, f_w, raw_z))
    ngrun.run(deck, folder, "model_z2", expect=[raw_z])
    z2 = complex(rawfile.read_vectors(os.path.join(folder, raw_z), ["v(ld1)"])["v(ld1)"][0])
    # Gains, then the output noise with the antenna as a noiseless load (its own noise is no
    # output of the transmitter), keeping the total and each of the kit's poly resistors' share.
    raw_g, raw_n = "model_ac.raw", "model_noise.raw"
    body = _stage_body(z1, f_w, "Vs1 s1 0 DC {bb_cm} AC 1") + ["Rant ant 0 50 noisy=0"]
    rppd = rppd_noise_vectors(_env("SIGNOFF_NETLIST"), STAGE_INSTANCES)
    control = "\n".join([
        "ac lin 1 %.12g %.12g" % (f_w, f_w),
        "write %s v(ld1) i(vp2) v(ant)" % raw_g,
        "noise v(ant) vs1 lin 1 %.12g %.12g 1" % (f_w, f_w),
        "setplot noise1",
        "write %s onoise_spectrum %s" % (raw_n, " ".join(rppd))])
    # No .save: the noise analysis keeps nothing when a .save list names only node voltages.
    deck = block_deck("model stages small signal", body, None, control)
    ngrun.run(deck, folder, "model_ac", expect=[raw_g, raw_n])
    ac = rawfile.read_vectors(os.path.join(folder, raw_g), ["v(ld1)", "i(vp2)", "v(ant)"])
    v_ld1, i_p2, v_ant = (complex(ac[k][0]) for k in ("v(ld1)", "i(vp2)", "v(ant)"))
    e2 = thevenin(v_ld1, i_p2, z2)
    nvec = rawfile.read_vectors(os.path.join(folder, raw_n), ["onoise_spectrum"] + rppd)
    s_out = float(abs(nvec["onoise_spectrum"][0])) ** 2
    s_rppd = sum(float(abs(nvec[n][0])) ** 2 for n in rppd)
    return {"g_cas": e2, "g_drv": v_ant / e2, "z2": z2, "noise_v2_hz": s_out,
            "noise_rppd_v2_hz": s_rppd, "n_rppd": len(rppd)}


# The leaves of the stages' run and their instance names there.
STAGE_INSTANCES = {"cascode": "xcas", "driver": "xdrv", "bias": "xbias"}


def rppd_noise_vectors(netlist, instances):
    """ngspice's output-noise vectors of every rppd resistor of the given cells (cell ->
    instance name in the deck), from the netlist's subcircuits: onoise_n.INST.X.nr1, nr1 being
    the kit's r3_cmc device inside its rppd subcircuit."""
    names, cell = [], None
    with open(netlist, errors="replace") as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt":
                cell = w[1].lower() if len(w) > 1 else None
            elif w[0].lower() == ".ends":
                cell = None
            elif cell in instances and w[0][0] in "xX" and len(w) > 4 \
                    and w[4].lower() == "rppd":
                names.append("onoise_n.%s.%s.nr1" % (instances[cell], w[0].lower()))
    if not names:
        raise BenchError("%s holds no rppd resistor in %s" % (netlist, ", ".join(instances)))
    return names


def stages_cw(folder, z1, z2, e_levels):
    """The stages' AM-AM and AM-PM from one staircase of CW amplitudes e_levels (V peak of
    the Thevenin source e1 at the wanted frequency): lists (e1, e2, v_ant) of complex
    phasors, one a level."""
    f_lo, f_bb = benches.channel()
    f_w = f_lo + f_bb
    t_win = N_PERIODS / f_w
    pts, ends = [(0.0, e_levels[0])], []
    t = T_FIRST + t_win
    ends.append(t)
    for e in e_levels[1:]:
        pts += [(t, pts[-1][1]), (t + T_RAMP, e)]
        t += T_RAMP + T_LEVEL + t_win
        ends.append(t)
    pts.append((t, e_levels[-1]))
    pwl = " ".join("%.12g %.9g" % p for p in pts)
    source = "\n".join(["Venv env 0 PWL(%s)" % pwl,
                        "Bs1 s1 0 V = {bb_cm} + v(env)*cos(2*pi*%.12g*time)" % f_w])
    body = _stage_body(z1, f_w, source) + ["Rant ant 0 50"]
    saves = ["v(ld1)", "i(vp2)", "v(ant)", "v(xbias.sr)", "v(vss)"]
    raw = "model_cw.raw"
    deck = block_deck("model stages CW staircase", body, saves,
                      "tran %g %g 0 %g\nwrite %s %s" % (T_STEP_CW, t, T_STEP_CW, raw,
                                                       " ".join(saves)))
    ngrun.run(deck, folder, "model_cw", expect=[raw])
    vec = rawfile.read_vectors(os.path.join(folder, raw), ["time"] + saves)
    tt = vec["time"]
    benches.check_bias_running(tt, vec["v(xbias.sr)"], "model_cw", t_len=t - T_FIRST,
                               v_ref=vec["v(vss)"])
    fs = 40 * f_w
    out = []
    for e, t_end in zip(e_levels, ends):
        v_ld1, i_p2, v_ant = (phasor(tt, vec[n], f_w, (f_w,), t_win, fs, t_end)
                              for n in ("v(ld1)", "i(vp2)", "v(ant)"))
        out.append((complex(e), thevenin(v_ld1, i_p2, z2), v_ant))
    return out


def _table(amp, gain):
    order = np.argsort(amp)
    amp = [float(amp[i]) for i in order]
    gain = [gain[i] for i in order]
    if any(b <= a for a, b in zip(amp, amp[1:])):
        raise BenchError("a stage's input amplitudes are not strictly increasing: %s"
                         % ", ".join("%.5g" % x for x in amp))
    return {"amp_v": amp, "gain": [[g.real, g.imag] for g in gain]}


def _cplx(z):
    return [float(z.real), float(z.imag)]


def params_dict(corner, mix, ss, cw, full_scale):
    """The model's parameter file (arbtx915.model's format) from the block runs. The
    stages' tables start with their small-signal gains (at a tenth of the least CW level)
    and go on with the CW staircase."""
    f_lo, f_bb = benches.channel()
    e_min = min(abs(p[0]) for p in cw)
    e1 = [e_min / 10] + [abs(p[0]) for p in cw]
    g_cas = [ss["g_cas"]] + [p[1] / p[0] for p in cw]
    e2 = [e_min / 10 * abs(ss["g_cas"])] + [abs(p[1]) for p in cw]
    g_drv = [ss["g_drv"]] + [p[2] / p[1] for p in cw]
    return {
        "format": "arbtx915-model 1",
        "corner": corner,
        "netlist": netlist_kind(),
        "f_lo_hz": f_lo, "f_bb_hz": f_bb,
        "load_ohm": 50.0,
        "full_scale_v": full_scale,
        "mixer": {"k_i": _cplx(mix["k_i"]), "k_q": _cplx(mix["k_q"]),
                  "lo_leak_v": _cplx(mix["lo"]),
                  # The mixer is linear in the model (specification, section 7: the mixer's
                  # gain); its own compression is a limit of the model (doc/datasheet.rst).
                  "am_am": {"amp_v": [1e-4, full_scale * TOP_MARGIN],
                            "gain": [[1.0, 0.0], [1.0, 0.0]]}},
        "cascode": _table(e1, g_cas),
        "driver": _table(e2, g_drv),
        "noise": {"out_v2_per_hz": ss["noise_v2_hz"], "estimate": True},
    }


def netlist_kind():
    """'extracted' when the sign-off netlist holds the extraction's parasitic capacitors of
    the leaves, else 'schematic' (the configuration decides which it gives)."""
    path = _env("SIGNOFF_NETLIST")
    with open(path, errors="replace") as f:
        text = f.read().lower()
    return "extracted" if "extract" in text or "magic" in text else "schematic"


def chain_gain(name, a, f_w):
    """The chain (the top cell) at leg amplitude a: (gain dB, wanted margin dB, output dBm)."""
    spec, _ = benches.transient(name, a, ["v(ant)"])
    fr, X = spec["v(ant)"]
    w = spectrum.line(fr, X, f_w)
    return (measure.gain_db(abs(w), a), measure.wanted_margin_db(fr, X, f_w),
            float(spectrum.dbm(abs(w))))


def small_signal_blocks(folder, a_ss):
    """Steps 1 and 2: the mixer run and the stages' small-signal runs, their figures printed.
    Returns (mix, ss, k_w, the model's small-signal gain in dB)."""
    mix = mixer_run(folder, a_ss)
    k_w = (mix["k_i"] + mix["k_q"]) / 2
    ratio = mix["k_q"] / mix["k_i"]
    _note("model: mixer e1 = %.4f a at %.1f deg; Z1 = %.2f%+.2fj ohm; rf at %.3f of e1"
          % (abs(k_w), math.degrees(np.angle(k_w)), mix["z1"].real, mix["z1"].imag,
             mix["v_rf_over_e1"]))
    _say("mixer_e1_per_v", abs(k_w))
    _say("mixer_iq_gain_error_db", 20 * math.log10(abs(ratio)))
    _say("mixer_iq_phase_error_deg", math.degrees(np.angle(ratio)))
    _say("mixer_lo_leak_dbc", 20 * math.log10(abs(mix["lo"]) / (abs(k_w) * a_ss)))
    _say("mixer_z1_re_ohm", mix["z1"].real)
    _say("mixer_z1_im_ohm", mix["z1"].imag)

    ss = stages_small_signal(folder, mix["z1"])
    _note("model: Z2 = %.1f%+.1fj ohm; cascode stage %.2f dB, driver %.2f dB (voltage, small "
          "signal)" % (ss["z2"].real, ss["z2"].imag, 20 * math.log10(abs(ss["g_cas"])),
                       20 * math.log10(abs(ss["g_drv"]))))
    # The kit's poly resistors must make noise (a silent rppd would make the estimate low).
    if not ss["noise_rppd_v2_hz"] > 0:
        raise BenchError("the noise run shows no noise from the %d rppd resistors of the "
                         "stages and the bias" % ss["n_rppd"])
    _say("noise_rppd_share_pct", 100 * ss["noise_rppd_v2_hz"] / ss["noise_v2_hz"])
    g_ss_model = 20 * math.log10(abs(k_w * ss["g_cas"] * ss["g_drv"])) \
        + 10 * math.log10(R_LEGS / (2 * 50.0))
    _say("model_gain_ss_db", g_ss_model)
    return mix, ss, k_w, g_ss_model


def large_drive(target_dbm, g_ss_db, full):
    """Leg amplitude for target_dbm of linear output at the small-signal gain g_ss_db (the
    comp bench's relation, P_av = P_lin - G_ss); above full scale the bench stops."""
    a = math.sqrt(R_LEGS * 1e-3 * 10 ** ((target_dbm - g_ss_db) / 10))
    if a > full * (1 + 1e-9):
        raise measure.AboveFullScale("model: the drive for %.2f dBm linear is %.4g V a leg, "
                                     "above full scale %.3g V" % (target_dbm, a, full))
    return a


def stage_model(folder, corner, mix, ss, k_w, a_large, full):
    """Steps 4 and 5: the stages' CW staircase around a_large, the parameter file
    model_params.json in folder, and the model built from it."""
    levels = sorted({min(a_large * 10 ** (db / 20), full) for db in LEVELS_DB}
                    | {full * TOP_MARGIN})
    cw = stages_cw(folder, mix["z1"], ss["z2"], [abs(k_w) * a for a in levels])
    low = cw[0]
    _say("stages_cw_vs_ac_db", 20 * math.log10(abs(low[2] / low[0])
                                              / abs(ss["g_cas"] * ss["g_drv"])))
    params = params_dict(corner, mix, ss, cw, full)
    path = os.path.join(folder, "model_params.json")
    with open(path, "w") as f:
        json.dump(params, f, indent=1)
    return model.Chain(model.load_params(path))


def _setup():
    """What both benches take from the sign-off run and the bench files: the run's folder, the
    corner, the linear output that sets the large drive (dBm), the small-signal and full-scale
    drives (V a leg) and the wanted line's frequency."""
    d = benches.drive_params()
    f_lo, f_bb = benches.channel()
    return (_env("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER", ""),
            float(_env("SIGNOFF_POUT_LIN_DBM")), d["a_ss"], d["a_full"], f_lo + f_bb)


def model_bench():
    folder, corner, target, a_ss, full, f_w = _setup()

    mix, ss, k_w, g_ss_model = small_signal_blocks(folder, a_ss)

    g_ss_chain, margin_ss, _ = chain_gain("model_chain_ss", a_ss, f_w)
    _say("chain_gain_ss_db", g_ss_chain)
    _say("chain_wanted_margin_ss_db", margin_ss)
    gap = g_ss_model - g_ss_chain
    _say("gain_gap_db", gap)
    if margin_ss <= 0:
        # Design review R9: the chain does not make its wanted line; no compression figure
        # means anything, so the model's error is the small-signal gap.
        _note("model: the chain's %.0f MHz line is %.1f dB under its strongest line from 900 "
              "to 932 MHz; the error printed is the small-signal gain gap, %.2f dB"
              % (f_w / 1e6, -margin_ss, gap))
        _say("compression_error_db", abs(gap))
        return

    # The large drive from the model's small-signal gain, never above full scale.
    a_large = large_drive(target, g_ss_model, full)
    _note("model: +%.2f dBm linear needs a = %.4g V a leg by the model's gain" % (target, a_large))
    _say("drive_large_v", a_large)
    chain = stage_model(folder, corner, mix, ss, k_w, a_large, full)

    g_large_chain, margin_l, p_large = chain_gain("model_chain_large", a_large, f_w)
    _say("chain_gain_large_db", g_large_chain)
    _say("chain_pout_large_dbm", p_large)
    if margin_l <= 0:
        _note("model: at the large drive the chain's %.0f MHz line is not its strongest; the "
              "error printed is the small-signal gain gap" % (f_w / 1e6))
        _say("compression_error_db", abs(gap))
        return
    comp_model = model.compression_db(chain, a_ss, a_large)
    comp_chain = measure.compression_db(g_ss_chain, g_large_chain)
    _say("model_compression_db", comp_model)
    _say("chain_compression_db", comp_chain)
    _say("compression_error_db", abs(comp_model - comp_chain))

    report_model(chain, a_ss, full, ss["noise_v2_hz"])


# The P1dB record (make p1db): the chain's drive from 4 dB under the model's 0 dBm drive in
# 1 dB steps, until the gain lies 1.5 dB under its small-signal value or the drive reaches
# full scale; the model's curve on a 0.25 dB grid beside it. The sweep must start under 0 dBm
# out for the 0 dBm figures: at slow_cold the class-AB stages expand by up to 1.9 dB, which put
# a start 2 dB under at +0.35 dBm.
P1DB_STEP_DB = 1.0
P1DB_START_DB = -4.0
P1DB_STOP_DB = 1.5


def p1db_bench():
    """The full P1dB sweep on the transistors (a record, outside CI): output power, gain and
    supply current against available input power, the 1 dB point interpolated, the supply
    current and the efficiency at 0 dBm and at P1dB, and the model's curve beside it
    (p1db.csv in the run's folder)."""
    folder, corner, target, a_ss, full, f_w = _setup()
    vdd = float(_env("SIGNOFF_VDD"))
    mix, ss, k_w, g_ss_model = small_signal_blocks(folder, a_ss)
    chain = stage_model(folder, corner, mix, ss, k_w, large_drive(target, g_ss_model, full),
                        full)
    rows = []
    p_full = measure.p_av_dbm(full)
    for p_av in np.arange(-40.0, p_full + 1e-9, 0.25):
        a = math.sqrt(R_LEGS * 1e-3 * 10 ** (p_av / 10))
        g = model.cw_gain_db(chain, a)
        rows.append(("model", a, p_av, p_av + g, g, float("nan")))

    def run(k, a):
        spec, vec = benches.transient("p1db_%02d" % k, a, ["v(ant)"], keep=["i(vsup)"])
        w = abs(spectrum.line(*spec["v(ant)"], f_w))
        t = vec["time"]
        idd = -1000 * float(np.mean(vec["i(vsup)"][t >= t[-1] - benches.T_WINDOW]))
        p_out = float(spectrum.dbm(w))
        row = ("chain", a, measure.p_av_dbm(a), p_out, measure.gain_db(w, a), idd)
        _note("p1db: a = %.4g V a leg, P_av %.2f dBm: %.3f dBm out, gain %.3f dB, %.2f mA"
              % (a, row[2], p_out, row[4], idd))
        rows.append(row)
        return row

    ss_row = run(0, a_ss)
    g_ss = ss_row[4]
    p_av = -g_ss_model + P1DB_START_DB
    k = 1
    while True:
        a = min(math.sqrt(R_LEGS * 1e-3 * 10 ** (p_av / 10)), full)
        row = run(k, a)
        k += 1
        if a >= full or (row[3] > 0 and row[4] < g_ss - P1DB_STOP_DB):
            break
        p_av += P1DB_STEP_DB
    with open(os.path.join(folder, "p1db.csv"), "w") as f:
        f.write("source,a_v,pin_dbm,pout_dbm,gain_db,idd_ma\n")
        for r in rows:
            f.write("%s,%.6g,%.4f,%.4f,%.4f,%.4f\n" % r)
    sweep = [r for r in rows if r[0] == "chain"][1:]
    _say("gain_ss_db", g_ss)
    _say("idd_small_signal_ma", ss_row[5])
    pts = [(r[2], r[3], r[4], r[5]) for r in sweep]
    idd0 = measure.interpolate_at([p[1] for p in pts], [p[3] for p in pts], 0.0)
    _say("idd_0dbm_ma", idd0)
    _say("efficiency_0dbm_pct", 100 * 1e-3 / (vdd * idd0 * 1e-3))
    p1 = measure.p1db_from_sweep([p[0] for p in pts], [p[2] for p in pts], g_ss)
    if p1 is None:
        _note("p1db: the gain did not fall 1 dB under %.2f dB by full scale" % g_ss)
    else:
        _say("p1db_in_dbm", p1[0])
        _say("p1db_out_dbm", p1[1])
        idd1 = measure.interpolate_at([p[0] for p in pts], [p[3] for p in pts], p1[0])
        _say("idd_p1db_ma", idd1)
        _say("efficiency_p1db_pct", 100 * 10 ** (p1[1] / 10) * 1e-3 / (vdd * idd1 * 1e-3))
    pm = model.p1db(chain, a_ss, full)
    if pm is None:
        _note("p1db: the model's gain does not fall 1 dB by full scale")
    else:
        _say("model_p1db_in_dbm", pm["pin_dbm"])
        _say("model_p1db_out_dbm", pm["pout_dbm"])


def report_model(chain, a_ss, full, noise_v2_hz, r_load=50.0):
    """The model's own figures: P1dB, the BPSK signal's EVM, spectrum and peak-to-average
    ratio at 0 dBm average output, the LO line and the output noise (an estimate)."""
    p1 = model.p1db(chain, a_ss, full)
    if p1 is None:
        _note("model: the gain does not fall 1 dB under its small-signal value by full scale")
    else:
        _say("p1db_out_dbm", p1["pout_dbm"])
        _say("p1db_in_dbm", p1["pin_dbm"])
    r = model.bpsk_report(chain, pout_dbm=0.0)
    # At the chip instants every chip of the raised-cosine BPSK signal has the same envelope,
    # so a memoryless chain's AM-AM and AM-PM leave those samples on one complex gain, which
    # the EVM's fit takes out: the EVM is then set by the noise and the LO leakage. The same
    # fit over every sample of the waveform shows the distortion between the chips.
    x, _, _, _ = model.bpsk_rc(r["n_chips"], r["sps"], r["seed"])
    y = chain.envelope(r["scale"] * x)
    _say("evm_pct", r["evm_pct"])
    _say("evm_waveform_pct", model.evm_pct(y, r["scale"] * x, np.arange(len(x))))
    # The output spectrum (without the noise, 70 dB under the mask) for the datasheet.
    f, p = model.psd_rbw(y, r["fs_hz"], r_load=r_load)
    with open(os.path.join(_env("SIGNOFF_DIR"), "model_psd.csv"), "w") as out:
        out.write("f_offset_hz,p_dbm_per_100khz\n")
        for fi, pi in zip(f, p):
            out.write("%.6g,%.4f\n" % (fi, pi))
    _say("papr_db", r["papr_in_db"])
    _say("papr_out_db", r["papr_out_db"])
    _say("obw_hz", r["obw_hz"])
    _say("mask_rel_margin_db", r["rel_margin_db"])
    _say("mask_abs_margin_db", r["abs_margin_db"])
    # The noise voltage at the antenna, one-sided PSD S (V^2/Hz) across its 50 ohm, delivers
    # S / R watts a hertz to it.
    _say("noise_out_dbm_hz", 10 * math.log10(noise_v2_hz / r_load / 1e-3))
    print("noise_out_dbm_hz is an estimate from .noise at the operating point (ngspice has "
          "no periodic noise analysis)", flush=True)


# Conversion gain against frequency for the datasheet (make datasheet): the wanted line from
# 880 to 950 MHz in 10 MHz steps, the LO f_bb under it, each channel a small-signal run of the
# chain as the gain bench's (every frequency a whole multiple of 2 MHz, so the 500 ns window
# stays coherent).
GAINF_HZ = tuple(880e6 + 10e6 * k for k in range(8))


def gainf_bench():
    """Small-signal conversion gain of the chain at each wanted frequency of GAINF_HZ (a
    record, outside CI): gainf.csv in the run's folder and one figure a frequency."""
    folder = _env("SIGNOFF_DIR")
    d = benches.drive_params()
    _, f_bb = benches.channel()
    rows = []
    for f_w in GAINF_HZ:
        chan = (f_w - f_bb, f_bb)
        spec, _ = benches.transient("gainf_%d" % round(f_w / 1e6), d["a_ss"], ["v(ant)"],
                                    chan=chan)
        fr, X = spec["v(ant)"]
        g = measure.gain_db(abs(spectrum.line(fr, X, f_w)), d["a_ss"])
        rows.append((f_w, g))
        _say("gain_%d_db" % round(f_w / 1e6), g)
    with open(os.path.join(folder, "gainf.csv"), "w") as f:
        f.write("f_hz,gain_db\n")
        for r in rows:
            f.write("%.6g,%.4f\n" % r)


BENCHES = {"model": model_bench, "p1db": p1db_bench, "gainf": gainf_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit("usage: python3 -m arbtx915.modelbench {%s}"
                         % "|".join(sorted(BENCHES)))
    try:
        BENCHES[argv[1]]()
    except (BenchError, measure.MeasureError, ngrun.SimulationError, rawfile.RawFileError,
            spectrum.SpectrumError, model.ModelError, OSError, ValueError) as e:
        print("%s: %s" % (argv[1], e), file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
