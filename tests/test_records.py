"""The records' collector: a failed run is recorded as a failure, never left out; record files
keep their header; a document without its markers fails."""

import pytest

from arbtx915 import records


def make_run(tmp_path, bench, corner, log, files=()):
    d = tmp_path / "out" / "spec" / bench / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text(log)
    for name in files:
        (d / name).write_text("a,b\n1,2\n")
    return tmp_path / "out"


def test_collect_copies_files_and_records_a_failed_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    out = make_run(tmp_path, "p1db", "typical", "gain_ss_db = 14.2\nnoise line\n",
                   ["p1db.csv"])
    make_run(tmp_path, "p1db", "slow_cold", "p1db: simulation failed\nngspice error\n")
    dest = tmp_path / "rec"
    rows = records.collect(str(out), str(dest), "make p1db", [("p1db", ["p1db.csv"])])
    assert ("typical", "p1db", "gain_ss_db", "14.2") in rows
    failed = [r for r in rows if r[0] == "slow_cold"]
    assert failed and failed[0][2] == "failed" and "ngspice error" in failed[0][3]
    head, body = records.read_record(str(dest / "p1db_typical.csv"))
    assert any("abc1234" in h for h in head) and body == [{"a": "1", "b": "2"}]
    head, body = records.read_record(str(dest / "summary.csv"))
    assert len(body) == 2


def test_read_record_refuses_missing_or_empty(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_record(str(tmp_path / "none.csv"))
    (tmp_path / "empty.csv").write_text("# only a header\na,b\n")
    with pytest.raises(records.RecordError, match="no rows"):
        records.read_record(str(tmp_path / "empty.csv"))


def test_write_between_replaces_only_between_markers(tmp_path):
    doc = tmp_path / "d.rst"
    doc.write_text("intro\n.. begin\nold\n.. end\nafter\n")
    records.write_between(str(doc), ".. begin", ".. end", ["new 1", "new 2"])
    assert doc.read_text() == "intro\n.. begin\nnew 1\nnew 2\n.. end\nafter\n"
    (tmp_path / "e.rst").write_text("no markers\n")
    with pytest.raises(records.RecordError, match="no markers"):
        records.write_between(str(tmp_path / "e.rst"), ".. begin", ".. end", ["x"])


def _values(tmp_path, rows):
    spec = tmp_path / "out" / "spec"
    spec.mkdir(parents=True)
    with open(spec / "values.csv", "w") as f:
        f.write("row,where,value,unit,netlist\n")
        for r in rows:
            f.write(",".join(r) + ",configured\n")
    return tmp_path / "out"


def test_mismatch_keeps_its_rows_in_order(tmp_path, monkeypatch):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    out = _values(tmp_path, [
        ("cim3", "slow_cold", "-46.9", "dBc"),
        ("mismatch_cim3", "slow_cold sample 2", "-47.5", "dBc"),
        ("mismatch_cim3", "slow_cold sample 1", "-46.4", "dBc"),
        ("mismatch_compression", '"typical, 3sigma of 10 samples"', "0.128", "dB")])
    rows = records.mismatch(str(out), str(tmp_path / "dest"), "make mismatch")
    assert [r[0] for r in rows] == ["mismatch_cim3", "mismatch_cim3", "mismatch_compression"]
    assert rows[1][1:3] == ("slow_cold sample 1", "-46.4")
    text = (tmp_path / "dest" / "mismatch.csv").read_text()
    assert text.startswith("# CIM3 and compression under mismatch")
    assert "on commit abc1234" in text
    assert "cim3,slow_cold,-46.9" not in text


def test_mismatch_refuses_a_missing_row(tmp_path):
    out = _values(tmp_path, [("mismatch_cim3", "slow_cold sample 1", "-46.4", "dBc")])
    with pytest.raises(records.RecordError):
        records.mismatch(str(out), str(tmp_path / "dest"), "make mismatch")
    with pytest.raises(records.RecordError):
        records.mismatch(str(tmp_path / "nothing"), str(tmp_path / "dest"), "make mismatch")
