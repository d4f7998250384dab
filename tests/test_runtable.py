"""The table that `make run` prints: every figure with its name and unit, none left blank."""

import pytest

from arbtx915 import runtable


def write_logs(tmp_path, drop=None):
    run = {"vlob_lo_start_v": 0.8079, "vlob_shift_pct": 0.0247, "idd_drive_ma": 11.879}
    post = {"wanted_margin_db": 43.6379, "pout_dbm": 0.093348, "gain_at_drive_db": 14.6763,
            "cim3_dbc": -49.3029, "lo_leak_dbc": -70.5034, "image_dbc": -43.6379}
    for name, figs in (("run.log", run), ("post.log", post)):
        lines = ["%s = %r" % kv for kv in figs.items() if kv[0] != drop]
        # a measure line with more words after the number is no figure
        lines.append("vlob_window_v       =  8.077013e-01 from=  1.2e-06 to=  1.7e-06")
        (tmp_path / name).write_text("\n".join(lines) + "\n")


def test_table_names_each_figure_with_its_unit(tmp_path):
    write_logs(tmp_path)
    text = runtable.table(runtable.figures(str(tmp_path)), "title")
    assert "output power, 916 MHz line into the 50 ohm antenna       0.09 dBm" in text
    assert "supply current at this drive" in text and "11.88 mA" in text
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
