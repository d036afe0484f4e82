# ==============================================================================
# tdc.py : TDC short characterisation, table and full sweep
# ==============================================================================

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import fit, measure, ngspice
from .measure import MeasurementError

CODES = 16

# ------------------------------------------------------------------------------
# Short characterisation settings
# ------------------------------------------------------------------------------

PERIOD        = fit.REF_PERIOD
FIRST_START   = 2e-9
START_WIDTH   = PERIOD / 2
STOP_WIDTH    = 0.5 * fit.ckfb_period()
READ_AFTER    = 3e-9        # Q read after START, as the loop fit reads it
ARRIVAL_AFTER = 2e-9        # line crossings are looked for this long after START
BELOW_SPAN    = 60e-12      # set intervals of the two arrival conversions
ABOVE_SPAN    = 300e-12
SPOT_LEVELS   = (1, 6, 11, 16)
SPOT_DISTANCE = 0.25        # LSB either side of a threshold
SPOT_LANDING  = 0.1         # LSB that a spot may land off its target
END_MARGIN    = 0.2e-9
STEP          = "1p"
MAX_STEP      = "200p"
RELTOL        = "5e-4"

# arbiter probes, one skew a probe and START edge
PROBES        = 8           # of each kind
PROBE_LEAD    = 100e-12
PROBE_WIDTH   = 1.5e-9
PROBE_RAMP    = 30e-12
PROBE_READ    = 1.2e-9
PROBE_SKEWS   = (0.0, 8e-12)
KINDS         = ("rise", "fall")

DECK    = "tdc.cir"
WAVES   = "tdc_wave.txt"
TABLE   = "tdc_table.txt"
ARRIVAL = "arrival"
SPOTS   = "spots"

START_PIN = "v(start)"
STOP_PIN  = "v(stop)"
STOP_IN   = "v(stop_in)"
POWER     = "i(vdd)"
Q_BITS    = tuple(f"v(q{bit})" for bit in range(CODES))


def kind_of_bit(bit):
    """Arbiter kind of Q[bit]: rising arbiters sit at the odd line nodes."""
    return "rise" if bit % 2 == 0 else "fall"


def arbiter_of_bit(bit):
    return f"xdut.x{kind_of_bit(bit)}[{bit // 2}]"


# Arrivals are taken at the mutex inputs, behind the arbiter's equal input
# inverters, because the slow line's slower edge delays its inverter by about
# 1 ps more than the fast one's, and by a different amount at node 1.
SLOW_INPUT = tuple(f"v({arbiter_of_bit(bit)}.sb)" for bit in range(CODES))
FAST_INPUT = tuple(f"v({arbiter_of_bit(bit)}.fb)" for bit in range(CODES))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

class TdcTable(NamedTuple):
    thresholds: np.ndarray   # s, START to STOP at which level k + 1 is first read
    lsb: float               # s, least-squares line through the thresholds
    offset: float            # s, threshold k + 1 lies at offset + (k + 1) lsb, as fit.TdcFit
    span: float              # s, 16 lsb
    stop_path: float         # s, STOP driver input crossing to STOP pin
    q_settle: float          # s, latest Q crossing after STOP
    power: float             # W, mean supply power over two reference periods
    spots: np.ndarray        # rows of interval (s), expected level, level read
    bits: np.ndarray         # s, interval at which each Q bit turns on, Q[0] first
    balance: np.ndarray      # s, fast-line lag at the mutex inputs that splits each kind evenly


SCALARS = ("lsb", "offset", "span", "stop_path", "q_settle", "power")


def threshold_line(thresholds):
    """LSB and offset of the least-squares line threshold[k] = offset + (k + 1) LSB."""
    thresholds = measure._finite(thresholds, "TDC thresholds", CODES)
    if thresholds.size != CODES:
        raise MeasurementError(f"{thresholds.size} TDC thresholds, {CODES} expected")
    lsb, offset = np.polyfit(np.arange(1, CODES + 1), thresholds, 1)
    if not lsb > 0:
        raise MeasurementError("the TDC thresholds do not rise with the level")
    return float(lsb), float(offset)


def write_table(folder, table):
    rows = [("quantity", "value")]
    rows += [(f"threshold_{level}", value) for level, value in enumerate(table.thresholds, start=1)]
    rows += [(f"bit_{bit}", value) for bit, value in enumerate(table.bits)]
    rows += [(f"balance_{kind}", value) for kind, value in zip(KINDS, table.balance)]
    rows += [(name, getattr(table, name)) for name in SCALARS]
    for number, (interval, expected, read) in enumerate(table.spots, start=1):
        rows += [(f"spot_{number}_interval", interval), (f"spot_{number}_expected", expected),
                 (f"spot_{number}_read", read)]
    text = "\n".join(f"{name:<20} {value if isinstance(value, str) else format(value, '.9e')}" for name, value in rows)
    path = Path(folder) / TABLE
    path.write_text(text + "\n")
    return path


def read_table(folder):
    """The TdcTable that characterise wrote into folder."""
    path = Path(folder) / TABLE
    text = measure.read_text(path)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != ["quantity", "value"]:
        raise MeasurementError(f"{path}: the header is not 'quantity value'")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise MeasurementError(f"{path}: line {number} does not hold a name and a value")
        try:
            value = float(row[1])
        except ValueError:
            raise MeasurementError(f"{path}: line {number}: {row[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number}: {row[0]} is not finite")
        if row[0] in values:
            raise MeasurementError(f"{path}: {row[0]} is given twice")
        values[row[0]] = value

    def take(name):
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
        return values.pop(name)

    thresholds = np.array([take(f"threshold_{level}") for level in range(1, CODES + 1)])
    bits = np.array([take(f"bit_{bit}") for bit in range(CODES)])
    balance = np.array([take(f"balance_{kind}") for kind in KINDS])
    scalars = {name: take(name) for name in SCALARS}
    spots = []
    while f"spot_{len(spots) + 1}_interval" in values:
        number = len(spots) + 1
        spots.append([take(f"spot_{number}_{field}") for field in ("interval", "expected", "read")])
    if values:
        raise MeasurementError(f"{path}: unknown entries {', '.join(sorted(values))}")
    if len(spots) < 2 * len(SPOT_LEVELS):
        raise MeasurementError(f"{path}: {len(spots)} spot conversions, at least {2 * len(SPOT_LEVELS)} expected")
    if np.any(np.diff(thresholds) < 0):
        raise MeasurementError(f"{path}: the thresholds do not rise with the level")
    if not all(scalars[name] > 0 for name in ("lsb", "span", "stop_path", "q_settle", "power")):
        raise MeasurementError(f"{path}: a quantity that must be positive is not")
    return TdcTable(thresholds=thresholds, spots=np.array(spots), bits=bits, balance=balance, **scalars)


# ------------------------------------------------------------------------------
# Thresholds from line arrivals
# ------------------------------------------------------------------------------

def crossing(waves, name, threshold, after, before):
    """First crossing of threshold, either way, between after and before."""
    value = waves.vector(name)
    found = np.concatenate([measure.edges(waves.time, value, threshold, edge) for edge in ("rising", "falling")])
    found = found[(found > after) & (found < before)]
    if not found.size:
        raise MeasurementError(f"{name} does not cross {threshold:.3g} V within "
                               f"{(before - after) * 1e9:.3g} ns after {after * 1e9:.4g} ns")
    return float(found.min())


class Conversion(NamedTuple):
    start: float             # s, START pin crossing
    interval: float          # s, START pin to STOP pin
    driven: float            # s, STOP driver input crossing to STOP pin
    lags: np.ndarray         # s, fast less slow crossing at each bit's mutex inputs
    level: int               # thermometer count read


def readings(waves, vsup, count):
    """The conversions of a run: a START without STOP, then count conversions with STOP."""
    half = vsup / 2
    starts = measure.edges(waves.time, waves.vector(START_PIN), half, "rising", 0.1 * vsup)
    stops = measure.edges(waves.time, waves.vector(STOP_PIN), half, "rising", 0.1 * vsup)
    inputs = measure.edges(waves.time, waves.vector(STOP_IN), half, "rising", 0.1 * vsup)
    if starts.size != count + 1:
        raise MeasurementError(f"{starts.size} START edges, {count + 1} expected")
    if stops.size != count or inputs.size != count:
        raise MeasurementError(f"{stops.size} STOP edges and {inputs.size} STOP driver edges, {count} expected")
    if stops[0] < starts[1] or np.any(stops > starts[1:] + ARRIVAL_AFTER / 4):
        raise MeasurementError("a STOP edge does not follow its START edge within a quarter of the arrival window")

    found = []
    for start, stop, source in zip(starts[1:], stops, inputs):
        window = (start, start + ARRIVAL_AFTER)
        lags = np.array([crossing(waves, fast, half, *window) - crossing(waves, slow, half, *window)
                         for slow, fast in zip(SLOW_INPUT, FAST_INPUT)])
        bits = np.array([np.interp(start + READ_AFTER, waves.time, waves.vector(name)) for name in Q_BITS])
        found.append(Conversion(start, stop - start, stop - source, lags, int(np.count_nonzero(bits > half))))
    return found


def bit_thresholds(below, above, balance):
    """Interval at which each Q bit turns on, from one conversion below the span and one above.

    Bit k turns on once the fast line reaches its node more than the arbiter's balance lag
    after the slow line. The lag is taken as linear in the interval between the two.
    """
    lag = np.array([balance[KINDS.index(kind_of_bit(bit))] for bit in range(CODES)])
    if below.level != 0 or above.level != CODES:
        raise MeasurementError(f"the arrival conversions read {below.level} and {above.level}, not 0 and {CODES}")
    if not above.interval > below.interval:
        raise MeasurementError("the conversion above the span is not the longer one")
    if np.any(below.lags >= lag) or np.any(above.lags <= lag):
        raise MeasurementError("the line lags of the arrival conversions do not bracket the arbiter balance")
    slope = (above.lags - below.lags) / (above.interval - below.interval)
    return below.interval + (lag - below.lags) / slope


def balance_point(lags, decisions, what="arbiter"):
    """Lag midway between the largest that the fast line wins and the smallest that the slow line wins."""
    lags = measure._finite(lags, f"{what} lags", 2)
    decisions = measure._finite(decisions, f"{what} decisions", 2)
    if lags.size != decisions.size:
        raise MeasurementError(f"{what}: {lags.size} lags against {decisions.size} decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError(f"{what}: decisions must be 0 or 1")
    if decisions.all() or not decisions.any():
        raise MeasurementError(f"{what}: every probe went the same way, so the skews miss the balance")
    fast, slow = lags[decisions == 0].max(), lags[decisions == 1].min()
    if fast > slow:
        raise MeasurementError(f"{what}: the fast line wins at {fast * 1e12:.3g} ps and loses at {slow * 1e12:.3g} ps")
    return float((fast + slow) / 2)


def probe_skews(events):
    """Source skew of every probe (rows) at every event (columns), each event across the window."""
    return np.linspace(*PROBE_SKEWS, PROBES * events).reshape(PROBES, events)


def probe_readings(waves, starts, vsup, kind):
    """Lag at the probe's arbiter inputs and its decision, one pair a probe and START."""
    half = vsup / 2
    lags, decisions = [], []
    for number in range(PROBES):
        name = f"{kind[0]}{number}"
        for start in starts:
            window = (start, start + PROBE_LEAD + PROBE_WIDTH)
            lags.append(crossing(waves, f"v(xpq_{name}.fb)", half, *window)
                        - crossing(waves, f"v(xpq_{name}.sb)", half, *window))
            decisions.append(float(np.interp(start + PROBE_READ, waves.time, waves.vector(f"v(pq_{name})")) > half))
    return np.array(lags), np.array(decisions)


def settle(waves, start, stop, vsup):
    """Latest Q crossing after STOP, up to the read point."""
    read = start + READ_AFTER
    latest = stop
    for name in Q_BITS:
        value = waves.vector(name)
        for edge in ("rising", "falling"):
            moved = measure.edges(waves.time, value, vsup / 2, edge)
            moved = moved[(moved > stop) & (moved <= read)]
            if moved.size:
                latest = max(latest, float(moved.max()))
    return latest - stop


# ------------------------------------------------------------------------------
# Spots
# ------------------------------------------------------------------------------

def spot_targets(thresholds, lsb, levels=SPOT_LEVELS):
    """Intervals a quarter LSB either side of the given levels' thresholds."""
    thresholds = measure._finite(thresholds, "TDC thresholds", CODES)
    targets = []
    for level in levels:
        targets += [thresholds[level - 1] - SPOT_DISTANCE * lsb, thresholds[level - 1] + SPOT_DISTANCE * lsb]
    return np.array(targets)


def check_spots(thresholds, lsb, targets, intervals, levels):
    """Expected and read level of every spot. A spot off target or read wrong raises."""
    targets = measure._finite(targets, "spot targets", 1)
    intervals = measure._finite(intervals, "spot intervals", 1)
    levels = measure._finite(levels, "spot levels", 1)
    if not targets.size == intervals.size == levels.size:
        raise MeasurementError(f"{targets.size} spot targets, {intervals.size} intervals and {levels.size} readings")
    off = np.abs(intervals - targets) > SPOT_LANDING * lsb
    if np.any(off):
        number = int(np.flatnonzero(off)[0])
        raise MeasurementError(f"spot {number + 1} landed at {intervals[number] * 1e12:.3f} ps, "
                               f"{(intervals[number] - targets[number]) / lsb:+.2f} LSB off its target")
    expected = np.searchsorted(np.sort(thresholds), intervals, side="right").astype(float)
    wrong = np.flatnonzero(expected != levels)
    if wrong.size:
        number = int(wrong[0])
        raise MeasurementError(f"spot conversion at {intervals[number] * 1e12:.3f} ps read level "
                               f"{levels[number]:.0f}, the thresholds predict {expected[number]:.0f}")
    return np.column_stack((intervals, expected, levels))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _saved(names):
    """Names for save (bare) and for wrdata (quoted where they hold brackets)."""
    bare = [name[2:-1] if name.startswith("v(") else name for name in names]
    quoted = [f'v("{name[2:-1]}")' if "[" in name or "." in name else name for name in names]
    return " ".join(bare), " ".join(quoted)


def probe_lines(starts):
    """Sources, stages and arbiter of every probe, and the vectors they add."""
    lines, names = ["VPROBE vprobe 0 {vdd}"], []
    skews = probe_skews(len(starts))
    for kind in KINDS:
        # The stage inverts, so a rising arbiter gets falling sources. The latch
        # enables sit at their idle levels, as in the TDC when the lines arrive.
        idle = kind == "rise"
        enable = "0" if kind == "rise" else "vprobe"
        for number in range(PROBES):
            name = f"{kind[0]}{number}"
            slow, fast = [(0.0, idle)], [(0.0, idle)]
            for start, skew in zip(starts, skews[number]):
                time = start + PROBE_LEAD
                slow += [(time, not idle), (time + PROBE_WIDTH, idle)]
                fast += [(time + skew, not idle), (time + skew + PROBE_WIDTH, idle)]
            lines += [f"VPS_{name} pin_s_{name} 0 {fit._pwl(slow, PROBE_RAMP, '{vdd}')}",
                      f"VPF_{name} pin_f_{name} 0 {fit._pwl(fast, PROBE_RAMP, '{vdd}')}",
                      f"XPA_{name} pin_s_{name} pin_f_{name} ps_{name} pf_{name} vprobe 0 tdc_stage",
                      f"XPB_{name} ps_{name} pf_{name} pbs_{name} pbf_{name} vprobe 0 tdc_stage",
                      f"XPQ_{name} ps_{name} pf_{name} {enable} pq_{name} vprobe 0 tdc_arbiter_{kind}"]
            names += [f"v(xpq_{name}.sb)", f"v(xpq_{name}.fb)", f"v(pq_{name})"]
    return "\n".join(lines), names


def run_deck(folder, corner, intervals, probes=False, reltol=RELTOL):
    """One START without STOP, then one START a reference period, each followed by STOP."""
    starts = FIRST_START + PERIOD * np.arange(len(intervals) + 1)
    names = [START_PIN, STOP_PIN, STOP_IN, POWER, *Q_BITS, *SLOW_INPUT, *FAST_INPUT]
    probe_text = "* none in this run"
    if probes:
        probe_text, more = probe_lines(list(starts))
        names += more
    saved, written = _saved(names)
    values = {
        "START_SOURCE": fit.stop_source(list(starts), START_WIDTH),
        "STOP_SOURCE":  fit.stop_source(list(starts[1:] + np.asarray(intervals)), STOP_WIDTH),
        "PROBES":       probe_text,
        "SAVED":        saved,
        "VECTORS":      written,
        "STEP":         STEP,
        "MAX_STEP":     MAX_STEP,
        "RELTOL":       reltol,
        "STOP_TIME":    fit._seconds(starts[-1] + PERIOD + END_MARGIN),
    }
    ngspice.run_bench(fit.render(DECK, folder, values), folder, corner)
    path = Path(folder) / WAVES
    if not path.is_file():
        raise MeasurementError(f"{path}: ngspice wrote no waveform table")
    return measure.read_wrdata(path)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

class Arrival(NamedTuple):
    bits: np.ndarray         # s, interval at which each Q bit turns on
    thresholds: np.ndarray   # s, the same in level order
    lsb: float
    offset: float
    balance: np.ndarray      # s, rise and fall arbiters
    skew: float              # s, STOP pin less STOP set, against START
    stop_path: float
    q_settle: float
    power: float


def from_arrival(waves, vsup):
    """Thresholds and the other quantities of the run with the two arrival conversions."""
    below, above = readings(waves, vsup, 2)
    starts = FIRST_START + PERIOD * np.arange(3)
    balance = np.array([balance_point(*probe_readings(waves, starts, vsup, kind), f"{kind} arbiter probes")
                        for kind in KINDS])
    bits = bit_thresholds(below, above, balance)
    thresholds = np.sort(bits)
    lsb, offset = threshold_line(thresholds)
    skew = float(np.mean([below.interval - BELOW_SPAN, above.interval - ABOVE_SPAN]))
    q_settle = max(settle(waves, below.start, below.start + below.interval, vsup),
                   settle(waves, above.start, above.start + above.interval, vsup))
    power = measure.mean_power(waves.time, waves.vector(POWER), vsup, below.start, below.start + 2 * PERIOD)
    stop_path = float(np.mean([below.driven, above.driven]))
    return Arrival(bits, thresholds, lsb, offset, balance, skew, stop_path, q_settle, power)


def from_spots(waves, vsup, arrival, targets):
    """Spot table of the checking run: interval, expected level and level read."""
    found = readings(waves, vsup, len(targets))
    return check_spots(arrival.thresholds, arrival.lsb, targets,
                       [spot.interval for spot in found], [spot.level for spot in found])


def characterise(folder, corner=None, reltol=RELTOL):
    """Thresholds, LSB, offset, STOP path, Q settling and power of the TDC at one corner.

    The first run converts once below and once above the span, with arbiter probes beside
    it, and the second checks the predicted thresholds by spot conversions. A spot that
    reads a level other than predicted raises MeasurementError.
    """
    folder = Path(folder)
    (folder / TABLE).unlink(missing_ok=True)
    vsup = fit.vdd_of(corner)
    arrival = from_arrival(run_deck(folder / ARRIVAL, corner, [BELOW_SPAN, ABOVE_SPAN], True, reltol), vsup)
    targets = spot_targets(arrival.thresholds, arrival.lsb)
    waves = run_deck(folder / SPOTS, corner, list(targets - arrival.skew), False, reltol)
    spots = from_spots(waves, vsup, arrival, targets)
    table = TdcTable(arrival.thresholds, arrival.lsb, arrival.offset, CODES * arrival.lsb, arrival.stop_path,
                     arrival.q_settle, arrival.power, spots, arrival.bits, arrival.balance)
    write_table(folder, table)
    return table


def figures(table):
    """Figures of a TdcTable, in ps, ns, mW and LSB."""
    dnl = np.diff(table.thresholds) / table.lsb - 1
    spots = np.asarray(table.spots)
    return {
        "tdc_lsb_ps":        table.lsb * 1e12,
        "tdc_span_ps":       table.span * 1e12,
        "tdc_offset_ps":     table.offset * 1e12,
        "tdc_monotonic":     float(np.all(np.diff(table.bits) > 0)),
        "tdc_dnl_max_lsb":   measure.worst(dnl),
        "tdc_stop_path_ps":  table.stop_path * 1e12,
        "tdc_q_settle_ns":   table.q_settle * 1e9,
        "tdc_power_mw":      table.power * 1e3,
        "tdc_spots":         float(spots.shape[0]),
        "tdc_spots_ok":      float(np.all(spots[:, 1] == spots[:, 2])),
    }


# ------------------------------------------------------------------------------
# Full sweep
# ------------------------------------------------------------------------------

SWEEP_DECK   = "tdc_sweep.cir"
SWEEP_FINE   = 64
SWEEP_MARGIN = 12e-12       # beyond one LSB either side of the short thresholds
SWEEP        = "tdc_sweep.txt"
WAVEFORMS    = "tdc_fine.txt"
SETTINGS     = ("vsup", "tref", "tconv", "tread", "tlate", "nconv", "sweep_low", "sweep_high", "sweep_step")
START        = "v(start)"
STOP         = "v(stop)"
SUPPLY       = "i(VDD)"
BITS         = Q_BITS
SETTLE_FIRST = 0.3e-9
SETTLE_GRID  = 0.1e-9
HOLD_AFTER   = 1.0e-9
HOLD_PAIR    = 2


class Transfer(NamedTuple):
    edges: np.ndarray
    lsb: float
    span: float
    offset: float
    monotonic: bool
    dnl: np.ndarray


def transfer(delays, codes):
    """Code edges, end-point fit and DNL of a TDC sweep.

    Edge k lies halfway between the highest delay that reads below code k and the lowest
    that reads k or more. The fit puts edge k at offset + k * LSB, so the span is 16 LSB.
    """
    delays = measure._finite(delays, "TDC delays", 2)
    codes = measure._finite(codes, "TDC codes", 2)
    if delays.size != codes.size:
        raise MeasurementError(f"{delays.size} delays against {codes.size} codes")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODES:
        raise MeasurementError(f"TDC codes must be whole numbers from 0 to {CODES}")
    if not np.all(delays > 0):
        raise MeasurementError(f"STOP precedes START by {-delays.min() * 1e12:.3g} ps")
    if codes.min() > 0 or codes.max() < CODES:
        raise MeasurementError(f"the sweep reads codes {codes.min():.0f} to {codes.max():.0f}, "
                               f"not 0 to {CODES}")

    # edges
    edges = np.empty(CODES)
    monotonic = True
    for code in range(1, CODES + 1):
        low = delays[codes < code].max()
        high = delays[codes >= code].min()
        monotonic &= bool(high >= low)
        edges[code - 1] = (low + high) / 2

    # end-point fit
    lsb = (edges[-1] - edges[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"code 16 lies {-lsb * (CODES - 1) * 1e12:.3g} ps below code 1; "
                               "is the code order inverted?")
    return Transfer(edges, lsb, CODES * lsb, edges[0] - lsb, monotonic, np.diff(edges) / lsb - 1)


def levels(waveforms, times, threshold):
    """Bit levels at the given times, one row for each bit with Q[0] first."""
    return np.array([np.interp(times, waveforms.time, waveforms.vector(name)) for name in BITS]) > threshold


def settle_time(waveforms, stop, read, threshold):
    """Earliest point of the 0.1 ns grid after STOP from which Q holds its value at read.

    The grid starts 0.3 ns after STOP and runs up to read. When even the last grid point
    differs, the figure is the time from STOP to read.
    """
    grid = stop + SETTLE_FIRST + SETTLE_GRID * np.arange(int(np.floor((read - stop - SETTLE_FIRST) / SETTLE_GRID + 1e-6)) + 1)
    if grid.size == 0:
        raise MeasurementError(f"Q is read {(read - stop) * 1e9:.3g} ns after STOP, before the first grid point")
    final = levels(waveforms, [read], threshold)[:, 0]
    same = np.all(levels(waveforms, grid, threshold) == final[:, None], axis=0)
    if not same[-1]:
        return read - stop
    changed = np.flatnonzero(~same)
    return grid[changed[-1] + 1] - stop if changed.size else grid[0] - stop


class Conversions(NamedTuple):
    delays: np.ndarray
    codes: np.ndarray
    settle: np.ndarray
    held: np.ndarray
    hold_start: float


def conversions(waveforms, settings):
    """Delay and code of every conversion of the sweep, output timing of the hold pair.

    The first START only sets the latches. Then come nconv conversions read tread after
    START and the hold pair read tlate after START, a reference period apart.
    """
    threshold = settings["vsup"] / 2
    starts = measure.edges(waveforms.time, waveforms.vector(START), threshold)
    stops = measure.edges(waveforms.time, waveforms.vector(STOP), threshold)
    short = int(settings["nconv"])
    if starts.size != short + 1 + HOLD_PAIR:
        raise MeasurementError(f"{starts.size} START edges, {short + 1 + HOLD_PAIR} expected")
    if stops.size and stops[0] < starts[1]:
        raise MeasurementError(f"STOP at {stops[0] * 1e9:.4g} ns comes before the first conversion")

    # pairs
    reads = np.concatenate((starts[1:short + 1] + settings["tread"], starts[short + 1:] + settings["tlate"]))
    starts = starts[1:]
    index = np.searchsorted(stops, starts)
    if np.any(index >= stops.size):
        raise MeasurementError("the last conversion has no STOP")
    stops = stops[index]
    ends = np.append(starts[1:], waveforms.time[-1])
    if np.any(stops >= reads - HOLD_AFTER) or np.any(reads >= ends):
        number = int(np.flatnonzero((stops >= reads - HOLD_AFTER) | (reads >= ends))[0])
        raise MeasurementError(f"conversion {number}: STOP at {(stops[number] - starts[number]) * 1e12:.4g} ps "
                               "leaves no room to read Q before the next START")

    # codes, and timing of the hold pair
    bits = levels(waveforms, reads, threshold)
    held = np.all(levels(waveforms, stops[short:] + HOLD_AFTER, threshold) == bits[:, short:], axis=0)
    settle = np.array([settle_time(waveforms, stop, read, threshold) for stop, read in zip(stops[short:], reads[short:])])
    return Conversions((stops - starts)[:short], bits.sum(axis=0)[:short].astype(float), settle, held, starts[short])


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the testbench wrote no sweep settings")
    table = measure.read_columns(path, SETTINGS)
    if table["vsup"].size != 1:
        raise MeasurementError(f"{path}: {table['vsup'].size} rows of settings, 1 expected")
    settings = {name: float(values[0]) for name, values in table.items()}
    if not all(settings[name] > 0 for name in ("vsup", "tref", "tconv", "tread", "tlate", "nconv", "sweep_step")):
        raise MeasurementError(f"{path}: a setting that must be positive is not")
    if not settings["sweep_low"] < settings["sweep_high"]:
        raise MeasurementError(f"{path}: the sweep runs from {settings['sweep_low']} to {settings['sweep_high']}")
    return settings


def sweep_transfer(folder):
    """Settings, conversions and transfer of a finished sweep folder."""
    folder = Path(folder)
    settings = read_settings(folder / SWEEP)
    waveforms = measure.read_wrdata(folder / WAVEFORMS)
    for name in (START, STOP, SUPPLY, *BITS):
        waveforms.vector(name)
    found = conversions(waveforms, settings)
    window = (found.hold_start, found.hold_start + HOLD_PAIR * settings["tref"])
    power = measure.mean_power(waveforms.time, waveforms.vector(SUPPLY), settings["vsup"], *window)
    return settings, found, transfer(found.delays, found.codes), power


def sweep_figures(folder):
    """Figures of the two-way transfer that benches/tdc_sweep.cir wrote in folder."""
    settings, found, swept, power = sweep_transfer(folder)
    return {
        "tdc_sweep_lsb_ps":        swept.lsb * 1e12,
        "tdc_sweep_span_ps":       swept.span * 1e12,
        "tdc_sweep_offset_ps":     swept.offset * 1e12,
        "tdc_sweep_monotonic":     float(swept.monotonic),
        "tdc_sweep_dnl_max_lsb":   measure.worst(swept.dnl),
        "tdc_sweep_q_held":        float(np.all(found.held)),
        "tdc_sweep_q_settle_ns":   measure.worst(found.settle, "high") * 1e9,
        "tdc_sweep_power_mw":      power * 1e3,
        "tdc_sweep_low_ps":        settings["sweep_low"] * 1e12,
        "tdc_sweep_high_ps":       settings["sweep_high"] * 1e12,
    }


def threshold_difference(table, edges):
    """Largest difference, in LSB of the table, between the sweep's code edges and the thresholds."""
    edges = measure._finite(edges, "sweep code edges", CODES)
    if edges.size != CODES:
        raise MeasurementError(f"{edges.size} sweep code edges, {CODES} expected")
    return measure.worst((edges - table.thresholds) / table.lsb)


def sweep_range(table):
    """Set delays of the sweep: one LSB and a margin beyond the short thresholds.

    STOP reaches its pin about 7 ps earlier against START than set, so the margin is
    mostly used up at the upper end.
    """
    reach = table.lsb + SWEEP_MARGIN
    return table.thresholds[0] - reach, table.thresholds[-1] + reach


def sweep(folder, corner=None):
    """Short characterisation and the two-way transfer, each in a subfolder, and their difference."""
    folder = Path(folder)
    table = characterise(folder / "short", corner)
    low, high = sweep_range(table)
    values = {"NFINE": SWEEP_FINE, "LOW": fit._seconds(low), "HIGH": fit._seconds(high)}
    ngspice.run_bench(fit.render(SWEEP_DECK, folder / "sweep", values), folder / "sweep", corner)
    _, _, swept, _ = sweep_transfer(folder / "sweep")
    return {"tdc_sweep_threshold_diff_lsb": threshold_difference(table, swept.edges),
            **sweep_figures(folder / "sweep")}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    return measure.print_run_figures(lambda folder: figures(read_table(folder)),
                                     "Print the TDC figures of a finished short characterisation.", argv)


if __name__ == "__main__":
    sys.exit(main())
