"""Guards of the command benches and the post-run figures: drives above full scale are refused
before any simulation, drive levels are read from the one file that sets them, and a missing
simulation output fails."""

import glob
import os
import re

import pytest

from arbtx915 import benches, measure, ngrun, post, sparams

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_drive_levels_come_from_the_bench_library():
    d = benches.drive_params(ROOT)
    assert d["a_full"] == 0.2
    assert 0 < d["a_ss"] < d["a_0dbm"] < d["a_full"]


def test_a_changed_full_scale_is_refused(tmp_path):
    lib = tmp_path / "benches" / "lib"
    lib.mkdir(parents=True)
    (lib / "drive.sp").write_text(".param a_0dbm = 0.07\n.param a_ss = 0.01\n"
                                  ".param a_full = 0.4\n")
    with pytest.raises(benches.BenchError):
        benches.drive_params(str(tmp_path))
    (lib / "drive.sp").write_text(".param a_0dbm = 0.07\n.param a_full = 0.2\n")
    with pytest.raises(benches.BenchError):
        benches.drive_params(str(tmp_path))


def test_transient_refuses_a_drive_above_full_scale(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(benches.ngrun, "run", lambda *a, **k: calls.append(a))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.AboveFullScale):
        benches.transient("x", 0.2001, ["v(ant)"])
    assert calls == []


def test_sp_post_fails_without_its_touchstone_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sparams.SParamError):
        post.sp()


def test_post_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.fn()


def test_a_bias_in_its_zero_state_is_refused():
    import numpy as np
    t = np.linspace(0, 800e-9, 4001)
    benches.check_bias_running(t, np.full_like(t, 0.077), "running")
    with pytest.raises(benches.BenchError):
        benches.check_bias_running(t, np.full_like(t, 2e-6), "zero state")
    # Running only before the window (the last 500 ns) is no pass either.
    with pytest.raises(benches.BenchError):
        benches.check_bias_running(t, np.where(t < 300e-9, 0.077, 1e-6), "fell off")


def test_the_bias_probe_reads_across_rb_under_ground_bounce():
    import numpy as np
    t = np.linspace(0, 800e-9, 40001)
    bounce = 0.1 * np.sin(2 * np.pi * 916e6 * t)
    # running: 77 mV across RB while the on-chip vss moves 0.1 V against board ground
    benches.check_bias_running(t, 0.077 + bounce, "running", v_ref=bounce)
    with pytest.raises(benches.BenchError):
        benches.check_bias_running(t, 0.077 + bounce, "against board ground")
    with pytest.raises(benches.BenchError):
        benches.check_bias_running(t, 2e-6 + bounce, "zero state", v_ref=bounce)


def test_command_decks_take_the_configurations_options(tmp_path):
    assert benches.spice_options(os.path.join(ROOT, "signoff", "arbtx915.toml")) \
        .startswith(".options method=trap")
    cfg = tmp_path / "c.toml"
    cfg.write_text("[library]\ncells = []\n")
    with pytest.raises(benches.BenchError):
        benches.spice_options(str(cfg))


def test_the_channel_comes_from_one_file(tmp_path):
    assert benches.channel(ROOT) == (914e6, 2e6)
    lib = tmp_path / "benches" / "lib"
    lib.mkdir(parents=True)
    (lib / "channel.sp").write_text(".param f_lo = 914e6\n")
    with pytest.raises(benches.BenchError):
        benches.channel(str(tmp_path))
    (lib / "channel.sp").write_text(".param f_lo = 914e6\n.param f_bb = 0\n")
    with pytest.raises(benches.BenchError):
        benches.channel(str(tmp_path))


def test_every_front_end_deck_takes_the_channel_file():
    # The decks set no frequency of their own: frontend.sp reads f_lo and f_bb from
    # channel.sp, which each deck includes just before it.
    for deck in ("lib/fn_run", "gain", "iq"):
        text = open(os.path.join(ROOT, "benches", deck + ".sp")).read()
        assert ".include benches/lib/channel.sp\n.include benches/lib/frontend.sp" in text
        assert "914" not in text and "f_lo =" not in text
    front = open(os.path.join(ROOT, "benches", "lib", "frontend.sp")).read()
    assert ".param f_lo" not in front and ".param f_bb" not in front


def test_the_lo_amplitude_is_the_bench_librarys(monkeypatch, tmp_path):
    # the value that ngspice reads from the file, through a source set to it
    monkeypatch.delenv("SIGNOFF_LO_AMP", raising=False)
    drive = os.path.join(ROOT, "benches", "lib", "drive.sp")
    deck = ("* lo_amp as ngspice reads it\n.include %s\nv1 a 0 {lo_amp}\nr1 a 0 1k\n"
            ".control\nop\necho lo_amp_read = $&v(a)\n.endc\n.end\n" % drive)
    log = ngrun.run(deck, str(tmp_path / "run"), "lo_amp")
    read = re.search(r"lo_amp_read = (\S+)", log)
    assert read, log
    assert benches.lo_amp(ROOT) == pytest.approx(float(read.group(1)), rel=1e-9)
    lib = tmp_path / "benches" / "lib"
    lib.mkdir(parents=True)
    (lib / "drive.sp").write_text(".param a_0dbm = 0.0438\n.param a_ss = 0.01\n"
                                  ".param a_full = 0.2\n")
    with pytest.raises(benches.BenchError):
        benches.lo_amp(str(tmp_path))


def test_a_rows_lo_amplitude_reaches_the_command_decks(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def lo_lines():
        deck = benches.frontend_deck("t", 0.01, ["v(ant)"], "op")
        return [ln for ln in deck.splitlines() if re.match(r"\.param lo_amp\b", ln)]

    monkeypatch.delenv("SIGNOFF_LO_AMP", raising=False)
    assert lo_lines() == [".param lo_amp = %.9g" % benches.lo_amp(ROOT)]
    monkeypatch.setenv("SIGNOFF_LO_AMP", "0.4")
    assert benches.lo_amp(ROOT) == 0.4
    assert lo_lines() == [".param lo_amp = 0.4"]
    monkeypatch.setenv("SIGNOFF_LO_AMP", "0.4V")
    with pytest.raises(benches.BenchError):
        benches.lo_amp(ROOT)


def test_no_deck_sets_its_own_lo_amplitude():
    # The decks that drive the LO include drive.sp; only the idle bench (LO off) sets its own.
    # Every deck that a configuration names is read, and the bench library.
    for deck in ("lib/fn_run", "gain", "iq", "mixer_iq_conv"):
        text = open(os.path.join(ROOT, "benches", deck + ".sp")).read()
        assert ".include benches/lib/drive.sp\n" in text
    named = set()
    for cfg in glob.glob(os.path.join(ROOT, "signoff", "*.toml")):
        named |= set(re.findall(r'(?m)^deck\s*=\s*"([^"]+)"', open(cfg).read()))
    decks = [os.path.join(ROOT, d) for d in named] + \
        glob.glob(os.path.join(ROOT, "benches", "lib", "*.sp"))
    own = sorted(os.path.basename(p) for p in decks
                 if re.search(r"(?im)^\.param\s+lo_amp\b", open(p).read()))
    assert set(own) <= {"drive.sp", "idle.sp"} and "drive.sp" in own


def test_inner_probes_take_their_flat_names_on_the_extracted_top():
    assert post.flat_name("v(xdut.xbias.sr)") == "v(xdut.xbias_sr)"
    assert post.flat_name("v(xdut.vlob)") == "v(xdut.vlob)"
    assert post.flat_name("v(ant)") == "v(ant)"
    assert post.flat_name("v(xdut.xcas.x1.n)") == "v(xdut.xcas_x1_n)"
