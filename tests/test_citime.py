"""CI time per cell (covast/citime.py): what is printed, and what is never read as zero."""
import pytest

from covast import citime


def test_lines_per_cell_and_total():
    entries = [{"cell": "c1", "what": "signoff", "seconds": 100.0},
               {"cell": "c1", "what": "fault a", "seconds": 20.0},
               {"cell": "c1", "what": "fault b", "seconds": 30.0}]
    lines = citime.lines(entries, total_s=1800)
    assert lines[0] == "CI TIME cell c1: sign-off 100 s, 2 planted faults 50 s, together 150 s"
    assert lines[1].startswith("CI TIME total: 1800 s of the statement of work's 60 minutes (50 %")


def test_a_missing_signoff_time_is_not_a_zero():
    lines = citime.lines([{"cell": "c1", "what": "fault a", "seconds": 20.0}])
    assert "sign-off not recorded" in lines[0]


def test_an_unknown_entry_is_an_error():
    with pytest.raises(ValueError, match="unknown CI time entry"):
        citime.summary([{"cell": "c1", "what": "lunch", "seconds": 1.0}])


def test_no_entries_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(citime, "folder", lambda: tmp_path / "none")
    assert citime.main([]) == 2
    assert "no sign-off or fault time was recorded" in capsys.readouterr().err


def test_a_garbled_entry_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "x.json").write_text('{"cell": "c1", "what": "signoff"}')
    monkeypatch.setattr(citime, "folder", lambda: tmp_path)
    assert citime.main([]) == 2
