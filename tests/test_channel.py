"""The channel of a row's at values (at = {f_lo = ...}) reaches the decks, the command benches'
decks and the post-run measurement, and a measurement at another channel than the deck ran is
refused."""

import os
import re

import numpy as np
import pytest

from arbtx915 import benches, ngrun, post, rawfile
from rawwriter import write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_the_at_values_override_the_channel_file(monkeypatch):
    monkeypatch.delenv("SIGNOFF_F_LO", raising=False)
    monkeypatch.delenv("SIGNOFF_F_BB", raising=False)
    assert benches.channel(ROOT) == (914e6, 2e6)
    monkeypatch.setenv("SIGNOFF_F_LO", "900000000.0")
    assert benches.channel(ROOT) == (900e6, 2e6)
    monkeypatch.setenv("SIGNOFF_F_BB", "4e6")
    assert benches.channel(ROOT) == (900e6, 4e6)
    monkeypatch.setenv("SIGNOFF_F_LO", "900 MHz")
    with pytest.raises(benches.BenchError):
        benches.channel(ROOT)
    monkeypatch.setenv("SIGNOFF_F_LO", "-9e8")
    with pytest.raises(benches.BenchError):
        benches.channel(ROOT)


def test_a_rows_channel_reaches_the_command_decks(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.delenv("SIGNOFF_F_BB", raising=False)
    monkeypatch.setenv("SIGNOFF_F_LO", "926e6")

    def freq_lines(**kw):
        deck = benches.frontend_deck("t", 0.01, ["v(ant)"], "op", **kw)
        # the channel file after the header would win over the at value
        assert "channel.sp" not in deck
        return [ln for ln in deck.splitlines() if re.match(r"\.param f_(lo|bb)\b", ln)]

    assert freq_lines() == [".param f_lo = 926000000", ".param f_bb = 2000000"]
    assert freq_lines(dc_baseband=True) == [".param f_lo = 926000000", ".param f_bb = 0"]
    assert freq_lines(chan=(880e6, 2e6)) == [".param f_lo = 880000000",
                                             ".param f_bb = 2000000"]


def test_the_channel_record_follows_the_last_definition(tmp_path):
    # signoff repeats a row's at values after a plain deck; ngspice takes the last .param, and
    # the channel file's record nodes carry that value into the raw file
    channel = os.path.join(ROOT, "benches", "lib", "channel.sp")
    deck = ("* channel as ngspice reads it\n.include %s\nr1 chan_lo 0 1k\nr2 chan_bb 0 1k\n"
            ".param f_lo = 900e6\n.control\nop\necho chan_read = $&v(chan_lo) $&v(chan_bb)\n"
            ".endc\n.end\n" % channel)
    log = ngrun.run(deck, str(tmp_path / "run"), "chan")
    read = re.search(r"chan_read = (\S+) (\S+)", log)
    assert read, log
    assert float(read.group(1)) == pytest.approx(900)
    assert float(read.group(2)) == pytest.approx(2)


def _gain_raw(path, lo_mhz, bb_mhz):
    t = np.linspace(0, 700e-9, 1001)
    one = np.ones_like(t)
    write_raw(path, [("Transient Analysis", [
        ("time", "time", t), ("v(xdut.xbias.sr)", "voltage", 0.077 * one),
        ("v(vss)", "voltage", 0 * one), ("v(arec)", "voltage", 0.01 * one),
        ("v(chan_lo)", "voltage", lo_mhz * one), ("v(chan_bb)", "voltage", bb_mhz * one)])])
    return str(path)


def test_a_measurement_at_another_channel_than_the_deck_ran_is_refused(monkeypatch, tmp_path):
    raw = _gain_raw(tmp_path / "gain.raw", 926, 2)
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_F_BB", raising=False)
    monkeypatch.delenv("SIGNOFF_F_LO", raising=False)
    with pytest.raises(SystemExit, match="ran LO 926 MHz"):
        post._channel_run(raw)
    monkeypatch.setenv("SIGNOFF_F_LO", "926e6")
    assert post._channel_run(raw) == (926e6, 2e6)


def test_a_deck_without_its_channel_record_is_refused(monkeypatch, tmp_path):
    t = np.linspace(0, 700e-9, 11)
    raw = write_raw(tmp_path / "gain.raw", [("Transient Analysis", [
        ("time", "time", t), ("v(ant)", "voltage", 0 * t)])])
    monkeypatch.chdir(ROOT)
    with pytest.raises(rawfile.RawFileError, match="chan_lo"):
        post._channel_run(str(raw))
