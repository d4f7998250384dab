"""Figures of the plain-deck benches, read from the files each deck writes.

Run as ``python3 -m arbtx915.post BENCH`` after the deck, in the project's root, with
SIGNOFF_DIR naming the run's folder. Figures go to stdout as ``name = number``; every other
line goes to stderr. Any missing file, vector or event raises, and the exit is non-zero.
"""

import os
import sys

import numpy as np

from . import benches, measure, rawfile, sparams, spectrum


def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        raise SystemExit("post: SIGNOFF_DIR is not set to a folder")
    return d


def _say(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise SystemExit("post: %s is not finite" % name)
    print("%s = %.6g" % (name, value))


def _note(text):
    print(text, file=sys.stderr)


def _param(name):
    """A deck parameter that the deck echoed into params.txt as 'name value'."""
    path = os.path.join(_dir(), "params.txt")
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) == 2 and w[0] == name:
                return float(w[1])
    raise SystemExit("post: %s not in %s" % (name, path))


def _spectrum(raw, node):
    """Spectrum of the last 500 ns of a node, refused unless the LO and the baseband of
    benches/lib/channel.sp are coherent with the window."""
    v = rawfile.read_vectors(raw, ["time", node])
    return spectrum.spectrum(v["time"], v[node], benches.channel())


def sp():
    """S22 over 902-928 MHz, least K and greatest |Delta| over 0.1-5 GHz, worst of the
    driver alone and both stages (the output port is the same antenna port), and the chain's
    gain at the band's edges and centre."""
    figs = {}
    for name in ("driver", "chain"):
        figs[name] = sparams.figures(os.path.join(_dir(), name + ".s2p"))
        for k, v in figs[name].items():
            _note("%s: %s %.4g" % (name, k, v))
    _say("s22_max_db", measure.worst({n: f["s22_max_db"] for n, f in figs.items()}, "max")[1])
    _say("k_min", measure.worst({n: f["k_min"] for n, f in figs.items()}, "min")[1])
    _say("delta_max", measure.worst({n: f["delta_max"] for n, f in figs.items()}, "max")[1])
    for f_hz, g in _chain_gain_db(os.path.join(_dir(), "chain.s2p"), CHAIN_GAIN_HZ):
        _say("chain_gain_%d_db" % round(f_hz / 1e6), g)


# The chain's transducer gain (50 ohm at rf and at the antenna, |S21|^2) at the band's edges and
# its centre: a cheap stand-in for the conversion gain's change with the board's parts, as the
# mixer ahead of rf hardly sees them.
CHAIN_GAIN_HZ = (902e6, 916e6, 928e6)


def _chain_gain_db(path, freqs):
    """(f, 20 log10 |S21|) of a Touchstone two-port at each of freqs, each a point of the sweep."""
    net = sparams._read(path)
    out = []
    for f_hz in freqs:
        k = int(np.argmin(np.abs(net.f - f_hz)))
        if abs(net.f[k] - f_hz) > 1e3:
            raise SystemExit("post: %s has no point at %.6g MHz" % (path, f_hz / 1e6))
        out.append((f_hz, 20 * np.log10(abs(net.s[k, 1, 0]))))
    return out


def _drive(raw):
    """The leg amplitude a that the deck recorded as the node arec."""
    a = rawfile.read_vectors(raw, ["arec"])["arec"]
    if not np.allclose(a, a[0]) or a[0] <= 0:
        raise SystemExit("post: the recorded drive in %s is not one positive value" % raw)
    return float(a[0])


def fn():
    """Wanted-line margin over 900-932 MHz at the antenna, from power-up."""
    raw = os.path.join(_dir(), "fn.raw")
    _bias_running(raw)
    a = _drive(raw)
    f_lo, f_bb = benches.channel()
    f, X = _spectrum(raw, "v(ant)")
    w = spectrum.dbm(abs(spectrum.line(f, X, f_lo + f_bb)))
    _say("wanted_margin_db", measure.wanted_margin_db(f, X, f_lo + f_bb))
    _say("pout_dbm", w)
    _say("gain_at_drive_db", measure.gain_db(abs(spectrum.line(f, X, f_lo + f_bb)), a))
    c = measure.cim3_dbc(f, X, f_lo, f_bb)
    _note("fn: wanted line at %.0f MHz, CIM3 at %.0f MHz" % (c["wanted_hz"] / 1e6,
                                                            c["cim3_hz"] / 1e6))
    _say("cim3_dbc", c["cim3_dbc"])
    _say("lo_leak_dbc", measure.lo_leak_dbc(f, X, f_lo, f_bb))
    _say("image_dbc", spectrum.dbm(abs(spectrum.line(f, X, f_lo - f_bb))) - w)


def flat_name(probe):
    """The name a probe of an inner net takes when the whole top is one flat extracted netlist:
    v(xdut.xbias.sr) becomes v(xdut.xbias_sr) (the extraction joins the levels under the top's
    instance with '_')."""
    inner = probe[probe.index("(") + 1:probe.rindex(")")]
    head, _, rest = inner.partition(".")
    return "%s(%s.%s)" % (probe[:probe.index("(")], head, rest.replace(".", "_")) if rest \
        else probe


def _bias_running(raw):
    """Refuse a run whose self-biased loop sat in its zero state (see benches). The probe is
    read under its schematic name, or under its flat name on the extracted top."""
    names = rawfile.vector_names(raw)
    probe = benches.BIAS_PROBE
    if probe.lower() not in names:
        probe = flat_name(probe)
    v = rawfile.read_vectors(raw, ["time", probe, benches.BIAS_REF])
    try:
        benches.check_bias_running(v["time"], v[probe], raw, v_ref=v[benches.BIAS_REF])
    except benches.BenchError as e:
        raise SystemExit("post: %s" % e)


def _channel_run(raw):
    """The channel that the measurement takes (benches.channel: the channel file's, or a row's
    at values), refused unless the deck ran at it: channel.sp records f_lo and f_bb in MHz as
    the nodes chan_lo and chan_bb."""
    f_lo, f_bb = benches.channel()
    v = rawfile.read_vectors(raw, ["v(chan_lo)", "v(chan_bb)"])
    ran = (float(v["v(chan_lo)"][0]) * 1e6, float(v["v(chan_bb)"][0]) * 1e6)
    if abs(ran[0] - f_lo) > 1 or abs(ran[1] - f_bb) > 1:
        raise SystemExit("post: the deck ran LO %.6g MHz and baseband %.6g MHz, the measurement "
                         "is at %.6g and %.6g MHz" % (ran[0] / 1e6, ran[1] / 1e6, f_lo / 1e6,
                                                     f_bb / 1e6))
    _note("channel: LO %.6g MHz, baseband %.6g MHz, wanted line %.6g MHz (as the deck ran)"
          % (f_lo / 1e6, f_bb / 1e6, (f_lo + f_bb) / 1e6))
    return f_lo, f_bb


def gain():
    """Small-signal conversion gain and the per-stage lines (design review R1)."""
    raw = os.path.join(_dir(), "gain.raw")
    _bias_running(raw)
    a = _drive(raw)
    f_lo, f_bb = _channel_run(raw)
    amp = {}
    for node in ("v(ant)", "v(xdut.rf)", "v(ld1)", "v(xdut.xdrv.g3)", "v(lout)"):
        f, X = _spectrum(raw, node)
        amp[node] = abs(spectrum.line(f, X, f_lo + f_bb))
    _say("gain_db", measure.gain_db(amp["v(ant)"], a))
    _say("mixer_vrf_over_a", amp["v(xdut.rf)"] / a)
    _say("cascode_gain_db", 20 * np.log10(amp["v(ld1)"] / amp["v(xdut.rf)"]))
    _say("driver_gain_db", 20 * np.log10(amp["v(ant)"] / amp["v(ld1)"]))
    _say("interstage_ld1_to_g3_db", 20 * np.log10(amp["v(xdut.xdrv.g3)"] / amp["v(ld1)"]))


BENCHES = {"sp": sp, "fn": fn, "gain": gain}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit("usage: python3 -m arbtx915.post {%s}" % "|".join(sorted(BENCHES)))
    BENCHES[argv[1]]()


if __name__ == "__main__":
    main(sys.argv)
