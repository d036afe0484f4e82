# ==============================================================================
# measure.py : figures from ngspice waveforms
# ==============================================================================

import argparse
import os
from pathlib import Path
from typing import NamedTuple

import numpy as np

DTC_RANGE_TARGET = 328e-12
JOHNSON_MODULUS  = 16


class MeasurementError(ValueError):
    pass


def _finite(values, what, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{what}: expected a sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{what}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: not finite at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    return array


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

class Waveforms(NamedTuple):
    time: np.ndarray
    values: np.ndarray
    names: tuple

    def vector(self, name):
        if name not in self.names:
            raise MeasurementError(f"no vector {name!r} among {', '.join(self.names) or 'unnamed columns'}")
        return self.values[self.names.index(name)]


def read_text(path):
    """The text of a table that a run wrote, refused when it is missing or not UTF-8."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None


def read_wrdata(path, single_scale=False):
    """Time and vectors of an ngspice wrdata file, one row of values for each vector.

    A header line (set wr_vecnames) decides the layout and gives the names. Without one, the
    file holds time/value pairs, or one time column when single_scale is set (set wr_singlescale).
    """
    path = Path(path)
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    names = ()
    try:
        [float(token) for token in lines[0]]
    except ValueError:
        header, lines = lines[0], lines[1:]
        scales = [index for index, token in enumerate(header) if token.lower() == "time"]
        single_scale = scales == [0]
        if not single_scale and scales != list(range(0, len(header), 2)):
            raise MeasurementError(f"{path}: header is neither time/value pairs nor one time column")
        names = tuple(token for token in header if token.lower() != "time")
    if not lines:
        raise MeasurementError(f"{path}: no data rows")
    if names and len(lines[0]) != len(names) + (1 if single_scale else len(names)):
        raise MeasurementError(f"{path}: {len(lines[0])} data columns under a header of {len(names)} vectors")

    # table
    width = len(lines[0])
    for number, row in enumerate(lines, start=1):
        if len(row) != width:
            raise MeasurementError(f"{path}: data row {number} has {len(row)} columns, the first has {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric data") from None
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 1
        raise MeasurementError(f"{path}: NaN or infinite value in data row {row}")

    # layout
    if single_scale:
        if width < 2:
            raise MeasurementError(f"{path}: {width} column, at least time and one vector needed")
        time, values = table[:, 0], table[:, 1:].T
    else:
        if width < 2 or width % 2:
            raise MeasurementError(f"{path}: {width} columns do not form time/value pairs")
        scales = table[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise MeasurementError(f"{path}: the time columns of the pairs differ")
        time, values = table[:, 0], table[:, 1::2].T

    # ngspice can write an accepted point twice at a breakpoint, equal to rounding
    same = np.isclose(values[:, 1:], values[:, :-1], rtol=1e-6, atol=1e-9).all(axis=0)
    repeated = np.flatnonzero((np.diff(time) == 0) & same)
    if repeated.size:
        time, values = np.delete(time, repeated + 1), np.delete(values, repeated + 1, axis=1)

    if time.size < 2:
        raise MeasurementError(f"{path}: a single time point")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 2
        raise MeasurementError(f"{path}: time does not increase at data row {row}")
    return Waveforms(time, np.ascontiguousarray(values), names)


def read_columns(path, columns):
    """A table with a header line, as arrays by column name (the logic's cycle records, for one).

    The first line must name exactly the given columns. Lines that start with # are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table was written")
    lines = [line.split() for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise MeasurementError(f"{path}: the header is not {' '.join(columns)}")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: no rows under the header")
    if any(len(row) != len(columns) for row in rows):
        raise MeasurementError(f"{path}: a row does not have {len(columns)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number (an unknown logic level, in a cycle record)") from None
    return {name: table[:, index] for index, name in enumerate(columns)}


# ------------------------------------------------------------------------------
# Edges, periods and frequency
# ------------------------------------------------------------------------------

def edges(time, value, threshold, edge="rising", hysteresis=0.0):
    """Times at which value crosses threshold, by linear interpolation.

    With hysteresis (the full width of a band centred on threshold) an edge counts only once the
    signal has left the band on the far side, and the time given is its last threshold crossing.
    """
    time = _finite(time, "time", 2)
    value = _finite(value, "value", 2)
    if time.size != value.size:
        raise MeasurementError(f"{time.size} time points against {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be rising or falling, not {edge!r}")
    if not hysteresis >= 0:
        raise MeasurementError(f"hysteresis must not be negative ({hysteresis})")

    # falling edges are rising edges of the negated signal
    sign = 1.0 if edge == "rising" else -1.0
    level, centre = sign * value, sign * threshold

    # level state with the band held
    state = np.where(level >= centre + hysteresis / 2, 1, np.where(level < centre - hysteresis / 2, -1, 0))
    last = np.maximum.accumulate(np.where(state != 0, np.arange(state.size), 0))
    held = state[last]
    events = np.flatnonzero((held[1:] == 1) & (held[:-1] == -1)) + 1

    # last threshold crossing before each event
    crossings = np.flatnonzero((level[:-1] < centre) & (level[1:] >= centre))
    before = crossings[np.searchsorted(crossings, events) - 1]
    fraction = (centre - level[before]) / (level[before + 1] - level[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def _window(edge_times, start=None, stop=None):
    edge_times = _finite(edge_times, "edges", 0)
    if np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("edge times do not increase")
    keep = np.ones(edge_times.size, dtype=bool)
    if start is not None:
        keep &= edge_times >= start
    if stop is not None:
        keep &= edge_times <= stop
    return edge_times[keep]


def periods(edge_times):
    """The period of every cycle between consecutive edges."""
    edge_times = _window(edge_times)
    if edge_times.size < 2:
        raise MeasurementError(f"{edge_times.size} edges, at least 2 needed for a period")
    return np.diff(edge_times)


def frequencies(edge_times):
    return 1.0 / periods(edge_times)


def mean_period(edge_times, start=None, stop=None):
    """Mean period of the whole cycles between the first and last edge in the window."""
    inside = _window(edge_times, start, stop)
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} edges in the window, at least 2 needed for a period")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def mean_frequency(edge_times, start=None, stop=None):
    return 1.0 / mean_period(edge_times, start, stop)


def frequencies_between(edge_times, marks):
    """Mean frequency of a signal over each interval between consecutive marks.

    The cycles in an interval are its edge count interpolated at both marks, so the marks need
    not fall on edges. Every mark must lie within the edge record.
    """
    edge_times = _window(edge_times)
    marks = _finite(marks, "marks", 2)
    if np.any(np.diff(marks) <= 0):
        raise MeasurementError("the marks do not increase")
    if edge_times.size < 2:
        raise MeasurementError(f"{edge_times.size} edges, at least 2 needed for a frequency")
    if marks[0] < edge_times[0] or marks[-1] > edge_times[-1]:
        raise MeasurementError("a mark lies outside the edge record")
    cycles = np.interp(marks, edge_times, np.arange(edge_times.size, dtype=float))
    return np.diff(cycles) / np.diff(marks)


def edge_delays(start_edges, stop_edges):
    """Delay from each start edge to the first stop edge at or after it.

    Start edges at the end of the record that have no stop edge after them are dropped.
    """
    start_edges = _window(start_edges)
    stop_edges = _window(stop_edges)
    index = np.searchsorted(stop_edges, start_edges, side="left")
    paired = index < stop_edges.size
    if not np.any(paired):
        raise MeasurementError("no stop edge follows any start edge")
    return stop_edges[index[paired]] - start_edges[paired]


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def phase_error(reference_edges, feedback_edges, fcw, anchor=0):
    """Phase error in CKV/2 UI at every reference edge, positive while the DCO lags.

    The reference phase advances by fcw (a number, or one value for each reference cycle) and the
    DCO phase is the CKFB edge count interpolated at the reference edge. The constant is removed
    at reference cycle anchor, or over the mean when anchor is "mean".
    """
    reference = _window(reference_edges)
    feedback = _window(feedback_edges)
    if reference.size < 2 or feedback.size < 2:
        raise MeasurementError(f"{reference.size} reference and {feedback.size} feedback edges, 2 of each needed")
    if reference[0] < feedback[0] or reference[-1] > feedback[-1]:
        raise MeasurementError("reference edges lie outside the feedback edges, trim them first")

    # reference phase
    word = np.asarray(fcw, dtype=float)
    if word.ndim == 0:
        word = np.full(reference.size - 1, float(word))
    word = _finite(word, "fcw")
    if word.size != reference.size - 1:
        raise MeasurementError(f"{word.size} FCW values for {reference.size - 1} reference cycles")
    reference_phase = np.concatenate(([0.0], np.cumsum(word)))

    # DCO phase against it
    dco_phase = np.interp(reference, feedback, np.arange(feedback.size, dtype=float))
    error = reference_phase - dco_phase

    if isinstance(anchor, str):
        if anchor != "mean":
            raise MeasurementError(f"anchor must be a cycle index or 'mean', not {anchor!r}")
        return error - error.mean()
    if int(anchor) != anchor or not -error.size <= anchor < error.size:
        raise MeasurementError(f"anchor cycle {anchor} is not one of {error.size} reference cycles")
    anchor = int(anchor)
    return error - error[anchor]


# ------------------------------------------------------------------------------
# Johnson count
# ------------------------------------------------------------------------------

def johnson_state(count):
    """The 8-bit Johnson state that holds count (modulo 16)."""
    count = int(count) % JOHNSON_MODULUS
    if count <= 8:
        return (1 << count) - 1
    return (0xFF << (count - 8)) & 0xFF


def johnson_count(state):
    """Count of one 8-bit Johnson state: popcount with MSB low, 16 - popcount with MSB high."""
    state = int(state)
    if not 0 <= state <= 0xFF:
        raise MeasurementError(f"Johnson state {state} is not an 8-bit value")
    ones = bin(state).count("1")
    count = JOHNSON_MODULUS - ones if state & 0x80 else ones
    if johnson_state(count) != state:
        raise MeasurementError(f"{state:08b} is not a Johnson state")
    return count % JOHNSON_MODULUS


def levels_to_states(levels, threshold):
    """Integer states from sampled bit levels, one row for each bit with bit 0 first."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or not np.all(np.isfinite(levels)):
        raise MeasurementError("levels must be a finite table of bits by samples")
    weights = 1 << np.arange(levels.shape[0])
    return ((levels > threshold).astype(int) * weights[:, None]).sum(axis=0)


def _count_steps(cycles, fcw, phase):
    accumulated = np.floor(phase + fcw * np.arange(cycles))
    return np.diff(accumulated).astype(int) % JOHNSON_MODULUS


def count_mismatches(states, fcw, phase):
    """Cycles in which the sampled count does not advance as FCW accumulates from phase.

    Sample k is taken to hold floor(phase + k * fcw) plus a constant, so the count advances by
    floor or ceil of FCW modulo 16. The phase is the PHR_F that the logic recorded for the first
    sample. A state that is not a Johnson state makes a mismatch of both steps it takes part in.
    """
    states = list(states)
    if len(states) < 2:
        raise MeasurementError(f"{len(states)} sampled counts, at least 2 needed")
    fcw = float(fcw)
    try:
        phase = float(phase)
    except (TypeError, ValueError):
        raise MeasurementError(f"the count phase {phase!r} is not a number") from None
    if not np.isfinite(phase) or not np.isfinite(fcw):
        raise MeasurementError(f"the count phase {phase} or FCW {fcw} is not finite")

    # measured advance
    table = {johnson_state(count): count for count in range(JOHNSON_MODULUS)}
    counts = [table.get(int(state)) for state in states]
    valid = np.array([count is not None for count in counts])
    counts = np.array([count if count is not None else 0 for count in counts])
    measured = np.diff(counts) % JOHNSON_MODULUS
    usable = valid[1:] & valid[:-1]

    expected = _count_steps(len(states), fcw, phase % 1.0)
    return int(np.count_nonzero(~usable | (measured != expected)))


# ------------------------------------------------------------------------------
# Correction sign
# ------------------------------------------------------------------------------

class Correction(NamedTuple):
    right: np.ndarray
    judged: np.ndarray
    verdict: bool


def correction_sign(error, code, lag=1, baseline=None, deadband=0.0):
    """Whether the code moved the way that reduces each phase error.

    The correction for reference cycle k is code[k + lag] less the baseline (code[0] by default,
    which must precede the first correction). A positive error (DCO lagging) wants a larger code.
    Cycles whose error lies within the deadband are not judged, and the verdict fails when no
    cycle is judged.
    """
    if int(lag) != lag or lag < 0:
        raise MeasurementError(f"lag must be a whole number of cycles, not {lag}")
    lag = int(lag)
    error = _finite(error, "phase error")
    code = _finite(code, "code", lag + 1)
    cycles = min(error.size, code.size - lag)
    origin = code[0] if baseline is None else float(baseline)

    correction = code[lag:lag + cycles] - origin
    error = error[:cycles]
    judged = np.abs(error) > deadband
    right = ~judged | (np.sign(correction) == np.sign(error))
    return Correction(right, judged, bool(judged.any() and right.all()))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def mean_power(time, current, supply, start, stop):
    """Mean power delivered by a supply source over [start, stop], from its branch current.

    ngspice gives a source that delivers power a negative current.
    """
    time = _finite(time, "time", 2)
    current = _finite(current, "supply current", 2)
    if time.size != current.size:
        raise MeasurementError(f"{time.size} time points against {current.size} currents")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the power window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    power = -supply * np.trapezoid(values, grid) / (stop - start)
    if not power > 0:
        raise MeasurementError(f"the supply delivers no power ({power:.4g} W)")
    return float(power)


def worst(values, sense="magnitude"):
    """The worst of several values: largest magnitude, lowest or highest."""
    # NaN is refused because max() and min() treat it differently by position, which makes the
    # answer depend on the order of the inputs.
    values = _finite(np.ravel(np.asarray(values, dtype=float)), "values to pick the worst of")
    if sense == "magnitude":
        return float(np.max(np.abs(values)))
    if sense == "low":
        return float(np.min(values))
    if sense == "high":
        return float(np.max(values))
    raise MeasurementError(f"sense must be magnitude, low or high, not {sense!r}")


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = _finite(np.ravel(np.asarray(values, dtype=float)), "values to pick the largest of")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Duty cycle and quadrature
# ------------------------------------------------------------------------------

def duty_cycle(rising_edges, falling_edges):
    """High time over period, summed over the whole cycles of the record."""
    rising = _window(rising_edges)
    falling = _window(falling_edges)
    if rising.size < 2:
        raise MeasurementError(f"{rising.size} rising edges, at least 2 needed for a cycle")
    index = np.searchsorted(falling, rising[:-1], side="right")
    whole = index < falling.size
    if not np.any(whole):
        raise MeasurementError("no falling edge follows a rising edge")
    start, stop, fall = rising[:-1][whole], rising[1:][whole], falling[index[whole]]
    if np.any(fall >= stop):
        raise MeasurementError("a cycle has no falling edge between its rising edges")
    return float(np.sum(fall - start) / np.sum(stop - start))


def duty_cycle_error(rising_edges, falling_edges):
    """Duty cycle less 50%, in percent."""
    return 100.0 * (duty_cycle(rising_edges, falling_edges) - 0.5)


def worst_duty_cycle_error(phases):
    """Largest duty-cycle error in percent over (rising, falling) edge pairs."""
    return worst([duty_cycle_error(rising, falling) for rising, falling in phases])


def lane_phases(lanes):
    """Phase in degrees of each lane's rising edges against the first lane, circular mean."""
    if len(lanes) < 2:
        raise MeasurementError(f"{len(lanes)} lanes, at least 2 needed")
    reference = _window(lanes[0])
    if reference.size < 2:
        raise MeasurementError("the first lane needs at least 2 rising edges")
    cycle = np.arange(reference.size, dtype=float)
    phases = []
    for number, lane in enumerate(lanes):
        lane = _window(lane)
        lane = lane[(lane >= reference[0]) & (lane < reference[-1])]
        if lane.size == 0:
            raise MeasurementError(f"lane {number} has no rising edge within the first lane's cycles")
        angle = 2 * np.pi * (np.interp(lane, reference, cycle) % 1.0)
        phases.append(np.degrees(np.angle(np.mean(np.exp(1j * angle)))) % 360.0)
    return np.array(phases)


def quadrature_errors(lanes):
    """Spacing error in degrees from each lane to the next, the last back to the first.

    Lanes are given in phase order (CK000, CK090, CK180, CK270) and should sit 360/n apart.
    """
    phases = lane_phases(lanes)
    spacing = np.roll(phases, -1) - phases
    return (spacing - 360.0 / phases.size + 180.0) % 360.0 - 180.0


def worst_quadrature_error(lanes):
    return worst(quadrature_errors(lanes))


# ------------------------------------------------------------------------------
# DTC transfer
# ------------------------------------------------------------------------------

class DtcTransfer(NamedTuple):
    step: float
    gain: float
    inl: np.ndarray
    dnl: np.ndarray
    range: float
    margin: float


def dtc_transfer(delays, period, required=DTC_RANGE_TARGET):
    """Step, G, INL and DNL (in steps, end-point fit) and range of a DTC.

    delays holds the delay at each code from 0 up, and period is the CKV/2 period, so the
    gain is G, the number of steps in one CKV/2 period. The margin is range - required - step.
    """
    delays = _finite(delays, "DTC delays", 2)
    period = float(period)
    if not period > 0:
        raise MeasurementError(f"period must be positive ({period})")

    codes = np.arange(delays.size)
    span = delays[-1] - delays[0]
    step = span / (delays.size - 1)
    if step == 0:
        raise MeasurementError("DTC delay does not change from the first code to the last")

    inl = (delays - delays[0] - codes * step) / step
    dnl = np.diff(delays) / step - 1.0
    return DtcTransfer(step, period / step, inl, dnl, span, span - required - step)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_run_figures(figures, description, argv=None):
    """Print the figures of a finished run folder, given or in $SIGNOFF_DIR, as name = value lines.

    Errors go to standard output too, because sign-off reads a post script's output there.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        values = figures(Path(folder))
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
