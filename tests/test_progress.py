# ==============================================================================
# test_progress.py : cycle lines of the loop runs
# ==============================================================================

import io
import threading

from arlinq import progress

HEADER = "time_ps rst_n running phase_error fine g_value tracking lock\n"


def test_line_scales_the_words():
    row = {"phase_error": -3277.0, "fine": 117.0, "g_value": 9488.0, "running": 1.0, "tracking": 1.0, "lock": 0.0}
    assert progress.cycle_line(7, row) == "cycle    7: phase error -0.0500 UI, fine 117, G 9.2656 (running, tracking)"


def test_every_line_is_printed_once_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(progress, "POLL", 0.01)
    path = tmp_path / "record.txt"
    out = io.StringIO()
    written = threading.Event()
    with progress.follow(path, out) as follower:
        path.write_text(HEADER + "100 1 1 6554 120 9216 1 0\n200 1 1 -65")
        while follower.cycle < 1:
            written.wait(0.01)
        with path.open("a") as record:
            record.write("536 121 9216 1 1\n")
    lines = out.getvalue().splitlines()
    assert lines == ["cycle    0: phase error +0.1000 UI, fine 120, G 9.0000 (running, tracking)",
                     "cycle    1: phase error -1.0000 UI, fine 121, G 9.0000 (running, tracking, lock)"]


def test_note_is_printed_as_it_stands(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(HEADER + "# lead placed at 120.000 ps by 0.1500 UI\n100 1 1 0 120 9216 1 0\n")
    out = io.StringIO()
    with progress.follow(path, out):
        pass
    lines = out.getvalue().splitlines()
    assert lines[0] == "# lead placed at 120.000 ps by 0.1500 UI" and lines[1].startswith("cycle    0:")


def test_garbled_line_is_shown_as_such(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(HEADER + "100 1 1 x 120 9216 1 0\n100 1 1 0 120 9216\n")
    out = io.StringIO()
    with progress.follow(path, out):
        pass
    lines = out.getvalue().splitlines()
    assert len(lines) == 2 and all("not understood" in line for line in lines)


def test_missing_record_prints_nothing(tmp_path):
    out = io.StringIO()
    with progress.follow(tmp_path / "absent.txt", out):
        pass
    assert out.getvalue() == ""
