# ==============================================================================
# progress.py : a line a reference cycle while a loop run goes
# ==============================================================================

import contextlib
import sys
import threading
from pathlib import Path

POLL = 2.0        # s between looks at the record, not a limit of any run
UI   = 65536.0    # phase error word per UI
G    = 1024.0     # G word per DTC step


def cycle_line(cycle, row):
    """Cycle, phase error, fine code and G of one logic clock, as a designer reads them."""
    text = (f"cycle {cycle:4d}: phase error {row['phase_error'] / UI:+.4f} UI, fine {row['fine']:3.0f}, "
            f"G {row['g_value'] / G:.4f}")
    flags = [name for name, column in (("running", "running"), ("tracking", "tracking"), ("lock", "lock"))
             if row.get(column) == 1]
    return text + (f" ({', '.join(flags)})" if flags else "")


class Follower:
    """Reads the whole lines added to a record since the last look."""

    def __init__(self, path, out):
        self.path, self.out = Path(path), out
        self.offset, self.columns, self.cycle = 0, None, 0

    def look(self):
        try:
            with self.path.open("rb") as record:
                record.seek(self.offset)
                added = record.read()
        except FileNotFoundError:
            return
        end = added.rfind(b"\n") + 1
        self.offset += end
        for raw in added[:end].splitlines():
            self.show(raw.decode("utf-8", "replace").split())

    def show(self, words):
        if words and words[0].startswith("#"):
            print(" ".join(words), file=self.out, flush=True)
            return
        if self.columns is None:
            self.columns = words
            return
        try:
            row = dict(zip(self.columns, (float(word) for word in words), strict=True))
            text = cycle_line(self.cycle, row)
        except (ValueError, KeyError):
            text = f"cycle {self.cycle:4d}: record line not understood: {' '.join(words)}"
        print(text, file=self.out, flush=True)
        self.cycle += 1


@contextlib.contextmanager
def follow(path, out=None):
    """Print a line for every line that a run adds to its cycle record while the block runs.

    The record starts with a header of column names, which must hold phase_error, fine and
    g_value. A line that starts with # is a note and is printed as it stands. Lines still
    unread when the block ends are printed then.
    """
    follower = Follower(path, out or sys.stdout)
    done = threading.Event()

    def watch():
        while not done.wait(POLL):
            follower.look()

    watcher = threading.Thread(target=watch, daemon=True)
    watcher.start()
    try:
        yield follower
    finally:
        done.set()
        watcher.join()
        follower.look()
