"""The table that `make run` prints: every figure with its name and unit, none left blank."""

import pytest

from arbtx915 import runtable


# What `signoff sim signoff/arbtx915.toml fn --corner typical` printed in the run of 5affbcf.
SIGNOFF_OUTPUT = """\
fn typical: vlob_lo_start_v=0.8079, vlob_window_v=0.80769, vlob_shift_pct=0.026649, \
idd_drive_a=-0.012315, idd_drive_ma=12.315, wanted_margin_db=43.683, pout_dbm=0.01648, \
gain_at_drive_db=14.281, cim3_dbc=-48.646, lo_leak_dbc=-70.634, image_dbc=-43.683
row function_typical, met: 43.6831 dB (at least 20) at typical
row function, met: 43.6831 dB (at least 20) at typical
Not a sign-off. Configured netlists; runs in build/run/spec
"""


def write_logs(tmp_path, drop=None, idd_ma=11.879):
    run = {"vlob_lo_start_v": 0.8079, "vlob_shift_pct": 0.0247, "idd_drive_ma": idd_ma}
    post = {"wanted_margin_db": 43.6379, "pout_dbm": 0.093348, "gain_at_drive_db": 14.6763,
            "cim3_dbc": -49.3029, "lo_leak_dbc": -70.5034, "image_dbc": -43.6379}
    for name, figs in (("run.log", run), ("post.log", post)):
        lines = ["%s = %r" % kv for kv in figs.items() if kv[0] != drop]
        # a measure line with more words after the number is no figure
        lines.append("vlob_window_v       =  8.077013e-01 from=  1.2e-06 to=  1.7e-06")
        (tmp_path / name).write_text("\n".join(lines) + "\n")


def rows(text):
    """The table's lines with their runs of spaces as one."""
    return [" ".join(line.split()) for line in text.splitlines()]


def test_table_names_each_figure_with_its_unit(tmp_path):
    write_logs(tmp_path)
    text = runtable.table(runtable.figures(str(tmp_path)), "title")
    assert "output power, 916 MHz line into the 50 ohm antenna 0.09 dBm" in rows(text)
    assert "supply current drawn at this drive 11.88 mA" in rows(text)
    assert "-49.30 dBc" in text
    assert "vlob_window_v" not in runtable.figures(str(tmp_path))


@pytest.mark.parametrize("drop", ["idd_drive_ma", "cim3_dbc"])
def test_a_missing_figure_fails(tmp_path, drop):
    write_logs(tmp_path, drop)
    with pytest.raises(SystemExit, match=drop):
        runtable.table(runtable.figures(str(tmp_path)), "title")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        runtable.figures(str(tmp_path))


def test_the_supply_current_is_the_current_drawn(tmp_path):
    write_logs(tmp_path, idd_ma=12.3148)
    (tmp_path / "run.log").write_text(
        (tmp_path / "run.log").read_text()
        + "idd_drive_a         =  1.231484e-02 from=  1.200000e-06 to=  1.700000e-06\n")
    text = runtable.table(runtable.figures(str(tmp_path)), "title")
    assert "supply current drawn at this drive 12.31 mA" in rows(text)


def test_a_negative_supply_current_fails(tmp_path):
    write_logs(tmp_path, idd_ma=-12.3148)
    with pytest.raises(SystemExit, match="idd_drive_ma is negative"):
        runtable.table(runtable.figures(str(tmp_path)), "title")


def test_the_lo_line_says_it_is_the_settling_floor(tmp_path):
    write_logs(tmp_path)
    text = runtable.table(runtable.figures(str(tmp_path)), "title")
    assert "LO leakage, 914 MHz line (floor of this run's settling) -70.50 dBc" in rows(text)


def test_signoff_figure_line_is_left_out():
    assert runtable.tool_lines(SIGNOFF_OUTPUT) == [
        "row function_typical, met: 43.6831 dB (at least 20) at typical",
        "row function, met: 43.6831 dB (at least 20) at typical",
        "Not a sign-off. Configured netlists; runs in build/run/spec"]


def test_make_run_prints_the_row_lines_then_the_table(tmp_path, capsys):
    write_logs(tmp_path)
    (tmp_path / "signoff.log").write_text(SIGNOFF_OUTPUT)
    runtable.main(["runtable", str(tmp_path), str(tmp_path / "signoff.log")])
    out = capsys.readouterr().out
    assert "fn typical:" not in out and "idd_drive_a" not in out
    assert out.index("row function, met") < out.index("arbtx915 at typical")
    assert out.rstrip().endswith("0.02 %")
