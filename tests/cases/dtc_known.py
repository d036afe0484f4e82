# ==============================================================================
# dtc_known.py : generator of known DTC bench waveforms
# ==============================================================================

"""Writes dtc_known/dtc_wave.txt, a generated stand-in for the table of benches/dtc.cir.

Run it from the work tree (.venv/bin/python tests/cases/dtc_known.py) after a change here.
Every signal is piecewise linear on the written time points, so every crossing and every
average is exact. The default names of write are those of the earlier all-code bench,
whose waves the DTC module must refuse.
"""

from pathlib import Path

import numpy as np

VDD       = 1.2
PERIOD    = 8e-9
FIRST     = 4.5e-9
RAMP      = 40e-12
LINE_RAMP = 100e-12
CODES     = 20
T0        = 150e-12
STEP      = 25e-12
BOW_CODE  = 13
BOW       = 6.25e-12         # a quarter step, so INL and DNL are both near 0.25 step
BASE      = 0.5e-3           # A drawn at every time
KICK      = 0.1e-3           # A for each line of the code, during KICK_TIME after FREF
KICK_TIME = 1e-9

# the short deck and the full sweep, each after a warm-up edge at code 19
SHORT = (19, *range(19, -1, -1))
SWEEP = (19, *range(20))
NAMES = ("v(frefb)", "v(fref_dly)", "v(code)", "v(key)", "v(vdd)", "i(vdd)")
WARM_DELAY = 900e-12
HERE = Path(__file__).resolve().parent


def known_delays(step=STEP, t0=T0, bows=((BOW_CODE, BOW),)):
    delays = t0 + step * np.arange(CODES)
    for code, bow in bows:
        delays[code] += bow
    return delays


def _pulses(starts, width, ramp, levels, rest=0.0):
    """Breakpoints of trapezoids of the given heights that start at starts."""
    points = [(0.0, rest)]
    for start, level in zip(starts, levels):
        points += [(start, rest), (start + ramp, level), (start + width, level), (start + width + ramp, rest)]
    return points


def _steps(changes, ramp, levels, first):
    """Breakpoints of a level that ramps to levels[k] at changes[k]."""
    points = [(0.0, first)]
    level = first
    for change, new in zip(changes, levels):
        points += [(change, level), (change + ramp, new)]
        level = new
    return points


def waves(delays, sequence=SHORT, stop=None, key_fault=None, warm_delay=WARM_DELAY, buffer=None):
    """Time and the bench's columns for the given delays of codes 0 to 19.

    With buffer given, a first column holds the reference that many seconds earlier.
    """
    sequence = list(sequence)
    edges = FIRST + PERIOD * np.arange(len(sequence))
    changes = edges - PERIOD / 2
    stop = stop or edges[-1] + PERIOD / 2
    delayed = edges + np.array([delays[code] for code in sequence])
    delayed[0] = edges[0] + warm_delay

    reference = _pulses(edges, PERIOD / 2, RAMP, [VDD] * len(edges))
    late = _pulses(delayed, PERIOD / 4, RAMP, [VDD] * len(edges))
    code = _steps(changes, LINE_RAMP, [value + 1 for value in sequence], 0.0)
    key = _steps(changes, LINE_RAMP, [1.0] * len(sequence), 0.0)
    if key_fault is not None:
        key = _steps(changes, LINE_RAMP, [2.0 if index == key_fault else 1.0 for index in range(len(sequence))], 0.0)
    current = _pulses(edges, KICK_TIME, 10e-12, [-BASE - KICK * (value + 1) for value in sequence], -BASE)

    signals = [reference, late, code, key, [(0.0, VDD)], current]
    if buffer is not None:
        signals.insert(0, _pulses(edges - buffer, PERIOD / 2, RAMP, [VDD] * len(edges)))
    corners = np.concatenate([[time for time, _ in signal] for signal in signals] + [[stop]])
    grid = np.unique(np.concatenate((corners, np.linspace(0.0, stop, 201))))
    grid = grid[grid <= stop]
    columns = []
    for signal in signals:
        times = np.array([time for time, _ in signal] + [stop + 1.0])
        levels = np.array([level for _, level in signal] + [signal[-1][1]])
        columns.append(np.interp(grid, times, levels))
    return grid, columns


def write(path, time, columns, names=("v(fref)", "v(fref_dly)", "v(code)", "v(key)", "v(vdd)", "i(vdd)")):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["time", *names])]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.12e}" for value in (moment, *(column[index] for column in columns))))
    path.write_text("\n".join(lines) + "\n")


def known_walk_power():
    """Power in W over the periods of codes 19 down to 1, whose lines number 20 down to 2."""
    return VDD * (BASE + KICK * np.mean(np.arange(2, 21)) * KICK_TIME / PERIOD)


if __name__ == "__main__":
    write(HERE / "dtc_known" / "dtc_wave.txt", *waves(known_delays(), SHORT), names=NAMES)
