"""Command benches of the front end: comp, cim3, lo and stress.

Run as ``python3 -m arbtx915.benches BENCH`` from the project's root. Each writes its own
ngspice decks around the sign-off run's models ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST),
with the top cell, the board harness and the bench circuit from benches/lib, runs them in
$SIGNOFF_DIR (one folder a run, one ngspice thread), and prints its figures as
``name = number``. A failed simulation, a missing vector or a drive above full scale ends the
bench with a non-zero exit and a message on stderr.
"""

import math
import os
import re
import sys
import tomllib

import numpy as np

from . import measure, netlist, ngrun, rawfile, spectrum

# Transient: settling and a coherent 500 ns window (architecture, section 6: at most 300 ns of
# settling). 200 ns leaves what is still settling 72 dB under the wanted line, which moves
# compression and CIM3 by under 0.2 dB; the LO leakage, a small line, takes 300 ns (the residue
# falls to -86 dBc; -72 dBc after 200 ns, -79 dBc after 250 ns; nominal transients at
# typical). The step is set by the trapezoidal rule's error control (7-8 ps at the 0 dBm
# drive); the 40 ps ceiling only bounds it while nothing moves.
T_SETTLE = 200e-9
T_SETTLE_LO = 300e-9
T_WINDOW = 500e-9
T_STEP = 40e-12
# The lo bench alone: a 12 ps step ceiling and reltol 5e-4. At 40 ps and 1e-4 the error control
# rejected 30 % of the time points; here the ceiling sets most steps. The 30 samples at typical
# took 59.2 CPU-minutes against 87.4, the worst lo_leak_dbc moved 0.04 dB, no sample more than
# 0.27 dB, and the worst wanted_margin_db 0.001 dB (signoff sim lo --corner typical --samples 30
# on 5affbcf and with these two values). Margins that the 908 MHz line sets rose by up to 3.1 dB,
# as that line read 2-3 dB high at the 40 ps ceiling. Looser settings fail: reltol 3e-4 at
# the 40 ps or at a 15 ps ceiling moved sample 6 (-69.6 dBc) by 1.2 dB, and 250 ns of settling
# moved samples 6 and 8 by 0.9 dB.
T_STEP_LO = 12e-12
OPTIONS_LO = "reltol=5e-4"
# The spur run (baseband at a DC offset): a window of 100 LO periods, sampled 48 times a period.
CW_PERIODS = 100
CW_SAMPLES = 48
CONFIG = os.path.join("signoff", "arbtx915.toml")
# Full scale of the baseband: 0.2 V a leg (architecture, section 2); no bench drives above it.
FULL_SCALE = 0.2


class BenchError(Exception):
    """A bench that cannot give its figure."""


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError("%s is not set: run under the sign-off tool" % name)
    return v


def _say(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise BenchError("%s is not finite" % name)
    print("%s = %.6g" % (name, value), flush=True)


def _note(text):
    print(text, file=sys.stderr, flush=True)


def _lib_params(name, keys, root="."):
    """The numeric .param lines of benches/lib/NAME.sp; each of keys must be there."""
    path = os.path.join(root, "benches", "lib", name)
    vals = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
    for k in keys:
        if k not in vals:
            raise BenchError("%s has no .param %s" % (path, k))
    return vals, path


def channel(root="."):
    """(f_lo, f_bb) in Hz: benches/lib/channel.sp's, or a row's at values (SIGNOFF_F_LO,
    SIGNOFF_F_BB). A plain deck runs at the at values too, as signoff repeats them after the
    deck; a command deck must write them itself (frontend_deck does)."""
    vals, path = _lib_params("channel.sp", ("f_lo", "f_bb"), root)
    for k in ("f_lo", "f_bb"):
        at = os.environ.get("SIGNOFF_" + k.upper())
        if at:
            try:
                vals[k] = float(at)
            except ValueError:
                raise BenchError("SIGNOFF_%s = %r is not a number" % (k.upper(), at))
    if not (vals["f_lo"] > 0 and vals["f_bb"] > 0):
        raise BenchError("%s: f_lo and f_bb must be positive" % path)
    return vals["f_lo"], vals["f_bb"]


def drive_params(root="."):
    """The drive levels of benches/lib/drive.sp (a_0dbm, a_ss, a_full), in volts."""
    vals, path = _lib_params("drive.sp", ("a_0dbm", "a_ss", "a_full"), root)
    if vals["a_full"] != FULL_SCALE:
        raise BenchError("%s gives full scale %.4g V, not the specification's %.3g V"
                         % (path, vals["a_full"], FULL_SCALE))
    return vals


def lo_amp(root="."):
    """The LO's open-circuit peak a leg (V): benches/lib/drive.sp's lo_amp, or a row's at value
    (SIGNOFF_LO_AMP). The header that signoff gives a command bench sets the at value ahead of
    the bench's own lines, where a .param of the bench would win, so every command deck writes
    this value itself."""
    vals, path = _lib_params("drive.sp", ("lo_amp",), root)
    value = vals["lo_amp"]
    at = os.environ.get("SIGNOFF_LO_AMP")
    if at:
        try:
            value = float(at)
        except ValueError:
            raise BenchError("SIGNOFF_LO_AMP = %r is not a number" % at)
    if not value > 0:
        raise BenchError("lo_amp %.4g V (%s or SIGNOFF_LO_AMP) is not positive" % (value, path))
    return value


def spice_options(config=CONFIG):
    """The configuration's [spice] options, the same for the command benches' own decks."""
    with open(config, "rb") as f:
        opts = tomllib.load(f).get("spice", {}).get("options")
    if not opts:
        raise BenchError("%s has no [spice] options" % config)
    return ".options " + opts


def bias_hints(prefix):
    """The running state of the bias loops as .nodeset lines, a hint to an operating point at
    full supply (design review F4), for a bench whose bias cell is {prefix}xbias and whose vlob
    net is {prefix}vlob (prefix "xdut." under the top cell, "" where a bench wires the leaves)."""
    p = prefix
    return [".include %s/benches/lib/bias_hint.sp" % os.getcwd(),
            ".nodeset v(%sxbias.pg)={hint_pg} v(%sxbias.ng)={hint_ng} v(%sxbias.sn)=0 "
            "v(%sxbias.sr)={hint_sr} v(%sxbias.vrep)={hint_vlob} v(%svlob)={hint_vlob} "
            "v(%sxbias.y)={hint_y} v(%sxbias.a)={hint_a} v(%sxbias.xo)={hint_xo} "
            "v(%svb1)={hint_vb1} v(%svb3)={hint_vb3} v(%svb4)={hint_vb4}"
            % ((p,) * 12)]


def frontend_deck(title, a_leg, saves, control, t_on="0", v_start="{vdd}", t_ramp="1n",
                  dc_baseband=False, chan=None, options=""):
    """A deck of the whole front end from benches/lib/frontend.sp, at channel() (the
    channel file's or a row's) or at chan = (f_lo, f_bb); with dc_baseband the baseband sits at a
    DC offset (I = a_leg, Q = 0: the same envelope as the tone, with the LO's harmonics the
    only lines made). options, if given, follow the configuration's [spice] options and
    override them for this deck."""
    root = os.getcwd()
    # A power-up from zero supply starts from the all-zero operating point, with no hints.
    hints = [] if v_start == "0" else bias_hints("xdut.")
    # The channel as values, not channel.sp: after signoff's header the file would win over a
    # row's at values.
    f_lo, f_bb = chan or channel(root)
    freq = [".param f_lo = %.12g" % f_lo, ".param f_bb = %.12g" % (0 if dc_baseband else f_bb)]
    return "\n".join([
        "arbtx915 %s" % title,
        ".include %s" % _env("SIGNOFF_HEADER"),
        ".include %s" % _env("SIGNOFF_NETLIST"),
        ".include %s/cells/arbtx915.sp" % root,
        ".include %s/benches/lib/board.sp" % root,
        ".param a_leg = %.9g" % a_leg,
        ".param lo_amp = %.9g" % lo_amp(root),
        ".param t_on = %s" % t_on,
        ".param v_start = %s" % v_start,
        ".param t_ramp = %s" % t_ramp] + freq + [
        ".include %s/benches/lib/frontend.sp" % root,
        # the drawn top's wiring between the leaves (the top is its schematic here)
        ".include %s/benches/lib/top_wires.sp" % root,
        "Xwires xdut.rf ld1 xdut.vb1 xdut.vb3 xdut.vb4 xdut.vlob xdut.bbcm vss top_wires"]
        + hints + [
        spice_options()] + ([".options " + options] if options else []) + [
        ".save %s" % " ".join(saves),
        ".control",
        "set filetype=binary",
        control,
        ".endc",
        ".end", ""])


def transient(name, a_leg, nodes, folder=None, settle=T_SETTLE, dc_baseband=False, keep=(),
              chan=None, step=T_STEP, options=""):
    """One front-end transient from the operating point at leg amplitude a_leg, settle seconds
    and the coherent window; returns node -> (freqs, spectrum) of the window and the raw
    vectors. The window is 500 ns (2 MHz bins); with dc_baseband it is 100 LO periods (bins
    f_lo/100 apart, sampled at 48 f_lo), as only the LO must be coherent. The vectors in keep
    are saved too, with no spectrum taken; chan = (f_lo, f_bb) puts the run on another
    channel than benches/lib/channel.sp's; step is the step ceiling and options override the
    configuration's for this run."""
    if a_leg > FULL_SCALE * (1 + 1e-9):
        raise measure.AboveFullScale("a = %.4g V a leg is above full scale %.3g V"
                                     % (a_leg, FULL_SCALE))
    folder = folder or _env("SIGNOFF_DIR")
    raw = name + ".raw"
    saved = nodes + [n for n in (BIAS_PROBE, BIAS_REF) + tuple(keep) if n not in nodes]
    f_lo, f_bb = chan or channel()
    if dc_baseband:
        tones, t_len, fs = (f_lo,), CW_PERIODS / f_lo, CW_SAMPLES * f_lo
    else:
        tones, t_len, fs = (f_lo, f_bb), T_WINDOW, 40e9
    deck = frontend_deck(name, a_leg, saved,
                         "tran %g %g 0 %g\nwrite %s %s" % (step, settle + t_len, step, raw,
                                                          " ".join(saved)),
                         dc_baseband=dc_baseband, chan=chan, options=options)
    ngrun.run(deck, folder, name, expect=[raw])
    vec = rawfile.read_vectors(os.path.join(folder, raw), ["time"] + saved)
    check_bias_running(vec["time"], vec[BIAS_PROBE], name, t_len, vec[BIAS_REF])
    spec = {n: spectrum.spectrum(vec["time"], vec[n], tones, t_len, fs) for n in nodes}
    return spec, vec


# The voltage across the beta multiplier's RB, its top sr against the on-chip vss: 77 mV
# running at typical (55-100 mV over the corners), microvolts in the zero state. Both ends are
# probed, because under large drive the on-chip vss moves by up to 0.1 V against board ground
# with the stages' return current (bond-wire bounce) while the drop across RB stays within a few
# mV.
BIAS_PROBE = "v(xdut.xbias.sr)"
BIAS_REF = "v(vss)"


def check_bias_running(t, v_sr, name, t_len=T_WINDOW, v_ref=None):
    """A failed operating point silently becomes a transient one, which can leave the
    self-biased loop in its zero state: refuse a run whose bias is not running over the
    window (the last t_len of the record). v_ref is the node under RB (the on-chip vss)."""
    t, v_sr = np.asarray(t, dtype=float), np.asarray(v_sr, dtype=float)
    if v_ref is not None:
        v_sr = v_sr - np.asarray(v_ref, dtype=float)
    v = v_sr[t >= t[-1] - t_len]
    if float(np.min(v)) < 0.02:
        raise BenchError("%s: the bias is not running (%.3g V across RB)" % (name, np.min(v)))


def _line(spec, node, f):
    fr, X = spec[node]
    return abs(spectrum.line(fr, X, f))


def comp():
    """Compression at the drive for pout_lin_dbm of linear output (design review R5, R7), the
    harmonics at the antenna there (first-cut review F1), and the largest spur under the same
    drive (R10, F2)."""
    d = drive_params()
    f_lo, f_bb = channel()
    f_w = f_lo + f_bb
    target = float(_env("SIGNOFF_POUT_LIN_DBM"))
    nodes = ["v(ant)", "v(xdut.xcas.d1)", "v(ls1)"]
    ss, _ = transient("comp_ss", d["a_ss"], nodes[:1])
    g_ss = measure.gain_db(_line(ss, "v(ant)", f_w), d["a_ss"])
    # Linear output P_lin = G_ss + P_av, so the drive is P_av = P_lin - G_ss.
    p_av = target - g_ss
    a = math.sqrt(100.0 * 1e-3 * 10 ** (p_av / 10))
    _note("comp: G_ss %.3f dB; +%.2f dBm linear needs P_av %.2f dBm, a = %.4g V a leg"
          % (g_ss, target, p_av, a))
    if a > FULL_SCALE:
        raise measure.AboveFullScale("comp: the drive for %.2f dBm linear is %.4g V a leg, "
                                     "above full scale %.3g V" % (target, a, FULL_SCALE))
    big, vec = transient("comp_large", a, nodes)
    v_out = _line(big, "v(ant)", f_w)
    g_large = measure.gain_db(v_out, a)
    _say("gain_ss_db", g_ss)
    _say("gain_large_db", g_large)
    _say("compression_db", measure.compression_db(g_ss, g_large))
    _say("pout_large_dbm", spectrum.dbm(v_out))
    fr, X = big["v(ant)"]
    _say("h2_dbc", measure.harmonic_dbc(fr, X, f_w, 2))
    _say("h3_dbc", measure.harmonic_dbc(fr, X, f_w, 3))
    t = vec["time"]
    win = t >= t[-1] - T_WINDOW
    vds1 = (vec["v(xdut.xcas.d1)"] - vec["v(ls1)"])[win]
    _say("m1_vds_min_v", float(np.min(vds1)))
    # Spurs: the same drive with the baseband at a DC offset (the same envelope), where the
    # LO's harmonics are the only lines the chain makes, so that a line anywhere else, near
    # the carrier too, is an oscillation (first-cut review F2).
    cw, _ = transient("comp_cw", a, ["v(ant)"], dc_baseband=True)
    fr, X = cw["v(ant)"]
    spur, f_spur = measure.largest_spur_cw_dbc(fr, X, f_lo)
    _note("comp: largest spur %.1f dBc at %.2f MHz (baseband at DC)" % (spur, f_spur / 1e6))
    _say("spur_dbc", spur)
    _say("spur_hz", f_spur)


def cim3():
    """CIM3 at 0 dBm +- 0.1 dB output, found by a drive search (design review R6, R9)."""
    d = drive_params()
    f_lo, f_bb = channel()
    f_w = f_lo + f_bb
    nodes = ["v(ant)", "v(xdut.rf)", "v(xdut.xcas.g1)", "v(xdut.xdrv.g3)"]
    runs = {}

    def pout(a):
        k = len(runs)
        spec, vec = transient("cim3_%d" % k, a, nodes, keep=("v(vsup)", "i(vsup)"))
        runs[a] = spec, vec
        p = spectrum.dbm(_line(spec, "v(ant)", f_w))
        _note("cim3: a = %.5g V a leg gives %.3f dBm" % (a, p))
        return p

    a, p = measure.find_drive(pout, 0.0, d["a_0dbm"], tol_db=0.1, full_scale=FULL_SCALE,
                              max_iter=4)
    spec, vec = runs[a]
    fr, X = spec["v(ant)"]
    c = measure.cim3_dbc(fr, X, f_lo, f_bb)
    _note("cim3: wanted line at %.0f MHz, CIM3 at %.0f MHz"
          % (c["wanted_hz"] / 1e6, c["cim3_hz"] / 1e6))
    _say("cim3_dbc", c["cim3_dbc"])
    _say("cim3_hz", c["cim3_hz"])
    _say("pout_dbm", p)
    _say("drive_a_v", a)
    # Supply at this drive: the whole chip from the board supply, over the window.
    p_dc = measure.supply_power_w(vec["time"], vec["v(vsup)"], vec["i(vsup)"], T_WINDOW)
    v_dd = float(np.mean(vec["v(vsup)"][vec["time"] >= vec["time"][-1] - T_WINDOW]))
    _say("idd_drive_ma", 1e3 * p_dc / v_dd)
    _say("efficiency_pct", 100 * 1e-3 * 10 ** (p / 10) / p_dc)
    for node, name in (("v(xdut.rf)", "rf"), ("v(xdut.xcas.g1)", "g1"),
                       ("v(xdut.xdrv.g3)", "g3")):
        w = _line(spec, node, f_w)
        # The 3 LO - BB line (2740 MHz) at the mixer output and at the class-AB gates of M1 and
        # M3, over the wanted line at the same node (design review R6).
        _say("line2740_%s_dbc" % name, 20 * np.log10(_line(spec, node, 3 * f_lo - f_bb) / w))


def lo():
    """LO leakage at 0 dBm output, one mismatch sample a run, at the typical 0 dBm drive; the
    same record gives the image (f_lo - f_bb) and the wanted line's margin over every other
    line from 900 to 932 MHz under mismatch."""
    d = drive_params()
    f_lo, f_bb = channel()
    spec, _ = transient("lo", d["a_0dbm"], ["v(ant)"], settle=T_SETTLE_LO, step=T_STEP_LO,
                        options=OPTIONS_LO)
    fr, X = spec["v(ant)"]
    w = _line(spec, "v(ant)", f_lo + f_bb)
    # The drive stays fixed, so under mismatch the wanted line lands up to 1.8 dB off 0 dBm.
    # The LO line moves less with the drive (1.6 dB for 2 dB), so it is referred to a 0 dBm
    # carrier: within 0.3 dB of a run at the sample's own 0 dBm drive, where the ratio to the
    # sample's own wanted line (printed beside it) was up to 1.9 dB off.
    _say("lo_leak_dbc", measure.lo_leak_0dbm_dbc(fr, X, f_lo))
    _say("lo_leak_own_dbc", measure.lo_leak_dbc(fr, X, f_lo, f_bb))
    _say("wanted_dbm", spectrum.dbm(w))
    _say("image_dbc", 20 * np.log10(_line(spec, "v(ant)", f_lo - f_bb) / w))
    _say("wanted_margin_db", measure.wanted_margin_db(fr, X, f_lo + f_bb))


def stress():
    """Greatest voltage between any two terminals of each MOS, from power-up through
    full-scale drive (design review R8)."""
    d = drive_params()
    root = os.getcwd()
    folder = _env("SIGNOFF_DIR")
    top = os.path.join(folder, "stress_top.sp")
    # The bench's own instance lines, for the flattener: the chip and its harness.
    with open(top, "w") as f:
        f.write("stress top\nXdut vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 "
                "lout rfout ls1 ls2 arbtx915\n.end\n")
    devices = netlist.flatten([_env("SIGNOFF_NETLIST"), os.path.join(root, "cells",
                                                                     "arbtx915.sp")], top,
                              others=KIT_PASSIVES)
    if not devices:
        raise BenchError("stress: no MOS device found in the netlist")
    nodes = sorted({n for dev in devices for n in dev.nodes.values()} - {"0", "gnd"})
    saves = ["v(%s)" % n for n in nodes]
    raw = "stress.raw"
    # Power-up from zero with a 200 ns supply ramp (from the operating point with the supply at
    # 0 V: every node of the chip at 0 V, the baseband legs at their common mode; uic's all-zero
    # start was inconsistent with the legs and the trapezoidal rule rang on it, timestep too
    # small at 0.3 ps at ff, 1.08 V, 85 C), the bias settled by 1000 ns (at
    # slow_cold the core starts about 250 ns after the ramp, vlob 250 ns later), then
    # full-scale baseband and the LO for 200 ns of settling and the 500 ns window.
    deck = frontend_deck("stress", d["a_full"], saves,
                         "tran %g 1700n 0 %g\nwrite %s %s" % (T_STEP, T_STEP, raw,
                                                             " ".join(saves)),
                         t_on="1000n", v_start="0", t_ramp="200n")
    ngrun.run(deck, folder, "stress", expect=[raw])
    vec = rawfile.read_vectors(os.path.join(folder, raw), ["time"] + saves)
    waves = {n: vec["v(%s)" % n] for n in nodes}
    worst = measure.stress(waves, [(dv.name, dv.kind, dv.nodes) for dv in devices])
    for kind in ("lv", "hv"):
        if kind not in worst:
            raise BenchError("stress: no sg13_%s device found" % kind)
        w = worst[kind]
        print("stress worst %s device: %s pair %s" % (kind, w["instance"], "-".join(w["pair"])))
        _say("%s_max_v" % kind, w["v"])
    for n in ("vdd", "vss", "xdut.vlob"):
        if n not in waves:
            raise BenchError("stress: the on-chip %s node was not saved" % n)
    _say("vdd_vss_peak_v", float(np.max(waves["vdd"] - waves["vss"])))
    # vlob at LO start and its mean over the last 500 ns, one whole period of the 2 MHz tone,
    # which vlob follows through bbcm by design (design review R11).
    t = vec["time"]
    lo_start = float(np.interp(1000e-9, t, waves["xdut.vlob"]))
    _, v_win = spectrum.window(t, waves["xdut.vlob"])
    window = float(np.mean(v_win))
    _say("vlob_lo_start_v", lo_start)
    _say("vlob_window_v", window)
    _say("vlob_shift_pct", 100 * abs(window - lo_start) / lo_start)


# The kit's resistors and capacitors: instances the stress flattener passes over.
KIT_PASSIVES = ("cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil")

BENCHES = {"comp": comp, "cim3": cim3, "lo": lo, "stress": stress}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit("usage: python3 -m arbtx915.benches {%s}" % "|".join(sorted(BENCHES)))
    try:
        BENCHES[argv[1]]()
    except (BenchError, measure.MeasureError, ngrun.SimulationError, rawfile.RawFileError,
            netlist.NetlistError, spectrum.SpectrumError, OSError) as e:
        print("%s: %s" % (argv[1], e), file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
