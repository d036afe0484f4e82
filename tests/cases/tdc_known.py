# ==============================================================================
# tdc_known.py : generator of known TDC short-deck tables
# ==============================================================================

"""Writes tdc_known/arrival/tdc_wave.txt and tdc_known/spots/tdc_wave.txt, generated
stand-ins for the two runs of benches/tdc.cir.

Run it from the work tree (.venv/bin/python tests/cases/tdc_known.py) after a change here.
Every signal is piecewise linear and every edge is a ramp centred on its crossing time, so
each crossing at half the supply is exact.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from arlinq import tdc  # noqa: E402

VDD         = 1.2
RAMP        = 20e-12
START_DELAY = 40e-12          # START driver, source to pin
STOP_PATH   = 44.5e-12        # STOP driver, input to pin
SKEW        = -7.25e-12       # STOP pin less STOP as set, against START
OFFSET      = 85e-12
LSB         = 4e-12
DNL         = np.array([0.1, -0.1, 0.2, -0.2, 0.3, 0.0, -0.3, 0.1, 0.0, 0.2, -0.1, 0.0, 0.1, -0.2, 0.0, 0.1]) * LSB
SLOW_FIRST  = 150e-12         # START pin to the first mutex input of the slow line
SLOW_STAGE  = 32e-12
Q_FIRST     = 0.5e-9          # STOP to the first Q bit
Q_STAGE     = 20e-12
PROBE_INPUT = 60e-12          # probe source to its mutex inputs
PROBE_SPLIT = 2.7e-12         # fast stage of a probe quicker than the slow one
PROBE_GRANT = 0.4e-9
CURRENT     = (-0.1e-3, -0.3e-3)   # A in the two arrival cycles
IDLE        = -1e-3                # A elsewhere

# Balances on the probes' lag grid, midway between two of its points, so the probes find them exactly.
_GRID = np.linspace(*tdc.PROBE_SKEWS, tdc.PROBES * 3) - PROBE_SPLIT
BALANCE = np.array([(_GRID[10] + _GRID[11]) / 2, (_GRID[8] + _GRID[9]) / 2])


def known_bits():
    return OFFSET + LSB * np.arange(1, tdc.CODES + 1) + DNL


def known_power():
    return -VDD * np.mean(CURRENT)


def known_settle():
    return Q_FIRST + Q_STAGE * (tdc.CODES - 1)


class Signal:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, time, level, ramp=RAMP):
        """Ramp to level, crossing halfway at time."""
        if level != self.points[-1][1]:
            self.points += [(time - ramp / 2, self.points[-1][1]), (time + ramp / 2, level)]


def waves(intervals, bits=None, probes=False, wrong=None, late=None):
    """Table of one run: a START without STOP, then one conversion a reference period.

    wrong gives (conversion, bit) whose Q bit reads the other way, and late (conversion,
    seconds) a conversion whose last bit moves that much later.
    """
    bits = known_bits() if bits is None else np.asarray(bits)
    starts = tdc.FIRST_START + tdc.PERIOD * np.arange(len(intervals) + 1)
    signals = {name: Signal(0.0) for name in (tdc.START_PIN, tdc.STOP_PIN, tdc.STOP_IN, *tdc.Q_BITS)}
    signals[tdc.POWER] = Signal(IDLE)
    slow_first = SLOW_FIRST + SLOW_STAGE * np.arange(tdc.CODES)
    balance = np.array([BALANCE[tdc.KINDS.index(tdc.kind_of_bit(bit))] for bit in range(tdc.CODES)])
    fast_first = balance + slow_first - bits
    for bit in range(tdc.CODES):
        idle = VDD if tdc.kind_of_bit(bit) == "rise" else 0.0
        signals[tdc.SLOW_INPUT[bit]] = Signal(idle)
        signals[tdc.FAST_INPUT[bit]] = Signal(idle)

    # conversions
    for number, source in enumerate(starts):
        start = source + START_DELAY
        signals[tdc.START_PIN].step(start, VDD)
        signals[tdc.START_PIN].step(start + tdc.START_WIDTH, 0.0)
        if number == 0:
            for name in tdc.Q_BITS:
                signals[name].step(start + 1e-9, VDD)
            continue
        interval = intervals[number - 1]
        stop = start + interval
        signals[tdc.STOP_IN].step(stop - STOP_PATH, VDD)
        signals[tdc.STOP_IN].step(stop - STOP_PATH + tdc.STOP_WIDTH, 0.0)
        signals[tdc.STOP_PIN].step(stop, VDD)
        signals[tdc.STOP_PIN].step(stop + tdc.STOP_WIDTH, 0.0)
        for bit in range(tdc.CODES):
            idle = signals[tdc.SLOW_INPUT[bit]].points[0][1]
            for name, time in ((tdc.SLOW_INPUT[bit], start + slow_first[bit]), (tdc.FAST_INPUT[bit], stop + fast_first[bit])):
                signals[name].step(time, VDD - idle)
                signals[name].step(start + tdc.START_WIDTH + 0.5e-9, idle)
            level = VDD if interval > bits[bit] else 0.0
            if wrong == (number - 1, bit):
                level = VDD - level
            moved = stop + Q_FIRST + Q_STAGE * bit
            if late and late[0] == number - 1 and bit == tdc.CODES - 1:
                moved += late[1]
            signals[tdc.Q_BITS[bit]].step(moved, level)
        if number <= len(CURRENT):
            signals[tdc.POWER].step(start, CURRENT[number - 1], 1e-15)
    signals[tdc.POWER].step(starts[1] + START_DELAY + len(CURRENT) * tdc.PERIOD, IDLE, 1e-15)

    # probes
    if probes:
        skews = tdc.probe_skews(len(starts))
        for kind, balance_kind in zip(tdc.KINDS, BALANCE):
            idle = VDD if kind == "rise" else 0.0
            for probe in range(tdc.PROBES):
                name = f"{kind[0]}{probe}"
                slow, fast, grant = Signal(idle), Signal(idle), Signal(0.0)
                for source, skew in zip(starts, skews[probe]):
                    time = source + tdc.PROBE_LEAD + PROBE_INPUT
                    slow.step(time, VDD - idle)
                    fast.step(time + skew - PROBE_SPLIT, VDD - idle)
                    grant.step(time + PROBE_GRANT, VDD if skew - PROBE_SPLIT > balance_kind else 0.0)
                    for signal in (slow, fast):
                        signal.step(source + tdc.PROBE_LEAD + tdc.PROBE_WIDTH + PROBE_INPUT, idle)
                    grant.step(source + tdc.PROBE_LEAD + tdc.PROBE_WIDTH + PROBE_GRANT, 0.0)
                signals[f"v(xpq_{name}.sb)"], signals[f"v(xpq_{name}.fb)"], signals[f"v(pq_{name})"] = slow, fast, grant

    end = starts[-1] + tdc.PERIOD + tdc.END_MARGIN
    grid = np.unique(np.concatenate([[point[0] for point in signal.points] for signal in signals.values()] + [[end]]))
    columns = {name: np.interp(grid, *zip(*signal.points)) for name, signal in signals.items()}
    return grid, columns


def spot_targets():
    bits = known_bits()
    lsb, _ = tdc.threshold_line(np.sort(bits))
    return tdc.spot_targets(np.sort(bits), lsb)


def write(path, grid, columns, names=None):
    names = list(columns) if names is None else names
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["time", *names])]
    table = np.column_stack([grid, *(columns[name] for name in names)])
    lines += [" ".join(f"{value:.13g}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def arrival_intervals():
    return [tdc.BELOW_SPAN + SKEW, tdc.ABOVE_SPAN + SKEW]


def known_table():
    bits = known_bits()
    thresholds = np.sort(bits)
    lsb, offset = tdc.threshold_line(thresholds)
    targets = spot_targets()
    levels = np.searchsorted(thresholds, targets).astype(float)
    return tdc.TdcTable(thresholds, lsb, offset, tdc.CODES * lsb, STOP_PATH, known_settle(), known_power(),
                        np.column_stack((targets, levels, levels)), bits, BALANCE)


if __name__ == "__main__":
    write(HERE / "tdc_known" / tdc.ARRIVAL / tdc.WAVES, *waves(arrival_intervals(), probes=True))
    write(HERE / "tdc_known" / tdc.SPOTS / tdc.WAVES, *waves(list(spot_targets())))
    tdc.write_table(HERE / "tdc_known", known_table())
