# ==============================================================================
# cycles.py : ten reference cycles with every block as transistors
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import dco, fit, measure, ngspice, progress, tables
from .measure import MeasurementError
from .model import agreement, analog

CYCLES        = 10         # closed-loop reference cycles judged
START_CYCLES  = 3          # logic clocks from reset to the aligning clock
ALIGN_CLOCK   = START_CYCLES + 1
LOCK_CYCLES   = 64         # the LOCK_CYCLES that arlinq_cosim ties to the logic
MODEL_CYCLES  = 200        # running cycles of the rows' model, most of them to find its lock point
ERROR_UI      = 0.15       # DCO lag placed at the aligning reference edge
DEADBAND_UI   = 0.05       # the logic's lock window, about two fine codes of the modulator
START_MIN_UI  = 0.1        # least start error that the run may judge
JUDGED_MIN    = 5          # least corrections judged
GAIN_LIMIT    = 0.2        # in-loop fine gain against the fitted LSB, either way
FILTER_SCALE  = 2.0 ** -12 # alpha and rho as the logic holds them
POWER_CYCLES  = 8
TANK_SWING    = 0.4        # V a side
FIRST_FALL    = 0.3e-9     # first FREF falling edge, which is the first logic clock
START_SPACING = 4e-9       # between the first two logic clocks, half the reference period
RESET_TIME    = 0.1e-9
OUTPUT_SETTLE = 1e-9       # after a logic clock, when its fine code is read at the kit buffers
COUNT_SETTLE  = 2e-9       # after a reference edge, when its COUNT is read at the logic's pins
PRE_SETTLE    = 1.5e-9     # CKFB edges before this are left out of the pre-run fit
PRE_STOP      = 4.5e-9
FINE_TRIES    = 2
FINE_LIMIT    = 2.0        # fine codes of frequency error left to the loop, 1 ps of drift a cycle
STEP          = "1p"
MAX_STEP      = "5p"       # 64 points a CKFB cycle
PACE_STEP     = 2e-12      # step limit while the FINE lines switch (note on the fast corner)
PACE_WIDTH    = 250e-12    # after a logic clock; the varactor states settle within about 100 ps
PACE_HEAD     = 0.25e-9    # start-up, while the logic's outputs leave their operating-point levels
SHUNT         = "1e9"      # ohm on every node while the operating point is sought
WAVES         = "cycles_waves.txt"
SLOW_WAVES    = "cycles_slow.txt"
RECORD_FILE   = "cycles_record.txt"
WARM_FROM     = 1e-9       # the tank has its swing and the slow nodes have taken their jump
WARM_RUNS     = 2          # pre-runs before one may place the run: the first starts cold

LOGIC   = "rtl/arlinq_loop.sv"
COSIM   = "rtl/arlinq_cosim.sv"
TOP     = "arlinq_cycles_bench"
SOURCES = (LOGIC, COSIM, "benches/cycles/arlinq_cycles_bench.sv")
RECORD  = ("time_ps", "rst_n", "running", "phr", "residue", "code", "count", "tdc_ones", "early",
           "saturated", "phase_error", "fine", "g_value", "tracking", "lock")
# Nodes behind large resistors that the tank's swing pumps away from their rest levels
SLOW    = ("xarlinq.xdco.var_p", "xarlinq.xdco.var_n", "xarlinq.xdco.var_bias", "xarlinq.xdco.vb_tail",
           *(f"xarlinq.xdco.cap_{side}[{bit}]" for side in "pn" for bit in range(5)),
           "xarlinq.xdiv.clock_p", "xarlinq.xdiv.clock_n", "xarlinq.xdiv.clock_bias", "xarlinq.xdiv.tail_gate")
SAVED   = ("v(fref)", "v(clk)", "v(xarlinq.ckfb)", "v(xarlinq.fref_dly)", "v(xarlinq.ck_tdc)",
           "v(xarlinq.tankp)", "v(xarlinq.tankn)", "i(vdd)", *(f"v(fine{bit})" for bit in range(8)),
           *(f"v(count{bit})" for bit in range(8)))


# ------------------------------------------------------------------------------
# Schedule and detector
# ------------------------------------------------------------------------------

def logic_clock(clock, first_fall=FIRST_FALL):
    """Time of logic clock number clock (1 for the first after reset).

    Clocks 1 and 2 only step the logic's start-up counter, so they come at twice the reference
    rate, with FREF pulses still long enough for the DTC. From reference edge 3 on, FREF runs
    at its own period.
    """
    clock = np.asarray(clock)
    if np.any(clock < 1):
        raise MeasurementError("logic clocks are numbered from 1")
    regular = first_fall + START_SPACING * 1.5 + (clock - 3) * fit.REF_PERIOD + fit.REF_PERIOD / 2
    return np.where(clock < 3, first_fall + (clock - 1) * START_SPACING, regular)


def reference_edge(clock, first_fall=FIRST_FALL):
    """Time of the FREF rising edge that logic clock number clock measures."""
    clock = np.asarray(clock)
    if np.any(clock < 2):
        raise MeasurementError(f"logic clock {clock} measures no reference edge")
    early = logic_clock(clock, first_fall) - START_SPACING / 2
    return np.where(clock < 3, early, logic_clock(clock, first_fall) - fit.REF_PERIOD / 2)


def reference_source(first_fall, stop, edge=fit.REF_EDGE):
    """PWL text of FREF up to stop, high at the start, with its falling edges on the logic clocks."""
    clocks = np.arange(1, int(stop / fit.REF_PERIOD) + 4)
    falls = logic_clock(clocks, first_fall)
    rises = reference_edge(clocks[1:], first_fall)
    events = sorted([(time, 0) for time in falls if time < stop] + [(time, 1) for time in rises if time < stop])
    points = ["0 {vdd}"]
    for time, level in events:
        points.append(f"{fit._seconds(time - edge / 2)} {'0' if level else '{vdd}'}")
        points.append(f"{fit._seconds(time + edge / 2)} {'{vdd}' if level else '0'}")
    return "pwl(" + " ".join(points) + ")"


def reference_fraction(clock, fcw=fit.FCW):
    """PHR_F of the reference edge that logic clock number clock measures.

    The logic starts PHR at zero in reset and the DTC code runs two clocks ahead, so the
    edge measured by clock k was converted with PHR_F = frac((k - 2) x FCW_F).
    """
    if clock < 2:
        raise MeasurementError(f"logic clock {clock} measures no converted reference edge")
    word = int(round(fcw * 65536)) & 0xFFFF
    return ((clock - 2) * word & 0xFFFF) / 65536.0


def dtc_target(fraction, gain, offset=fit.D_OFFSET):
    """Unrounded DTC code (1 - PHR_F) G + offset."""
    if not 0.0 <= fraction < 1.0:
        raise MeasurementError(f"PHR_F {fraction} lies outside [0, 1)")
    return (1.0 - fraction) * gain + offset


def feedback_line(tank_edges, feedback_edges):
    """CKFB period and the time of a CKFB edge on the line through them.

    The period is twice the tank period, fitted over the tank's rising zero crossings, which are
    twice as many and carry no divider delay. The CKFB edges then give only the phase.
    """
    tank_edges = measure._window(tank_edges)
    feedback_edges = measure._window(feedback_edges)
    if tank_edges.size < 8 or feedback_edges.size < 4:
        raise MeasurementError(f"{tank_edges.size} tank and {feedback_edges.size} CKFB edges, "
                               "at least 8 and 4 needed to extend them")
    period = 2.0 * fit.line_fit(np.arange(tank_edges.size), tank_edges, "tank edges").slope
    cycles = np.round((feedback_edges - feedback_edges[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise MeasurementError("CKFB edges are missing or doubled against the tank period")
    anchor = float(np.mean(feedback_edges - cycles * period))
    return float(period), anchor


def fref_shift(anchor, period, reference_time, lock_delay, error_ui):
    """Delay to add to the reference so that the watched CKFB edge lags its lock point by error_ui.

    CKFB edges lie at anchor + n x period. At the lock point the watched edge lies lock_delay
    after the reference edge. The delay is returned within one period.
    """
    if not period > 0:
        raise MeasurementError("the CKFB period must be positive")
    return float((anchor - reference_time - lock_delay - error_ui * period) % period)


def detector_error(intervals, residues, tdc_offset, tdc_lsb, period, centre=fit.TDC_CENTRE):
    """Phase error in UI that the detector would read, from FREF_DLY-to-CK_TDC intervals.

    The loop settles where the interval is tdc_offset + centre LSB less the DTC rounding residue
    (in UI of the period, as the logic holds it), so the error is positive while the DCO lags.
    """
    intervals = measure._finite(intervals, "TDC intervals")
    residues = measure._finite(residues, "DTC residues")
    if intervals.size != residues.size:
        raise MeasurementError(f"{intervals.size} TDC intervals against {residues.size} residues")
    if not tdc_lsb > 0 or not period > 0:
        raise MeasurementError("the TDC LSB and the period must be positive")
    return (intervals - tdc_offset - centre * tdc_lsb) / period + residues


def lock_constant(detected, relative):
    """Constant that takes the edge phase error to the detector's, a whole UI at most apart.

    The detector reads a lead past its margin against the following CKFB edge, a whole UI
    away, so the constant is the circular mean of the differences.
    """
    detected = measure._finite(detected, "detector errors")
    relative = measure._finite(relative, "edge errors")
    if detected.size != relative.size:
        raise MeasurementError(f"{detected.size} detector errors against {relative.size} edge errors")
    return float(np.angle(np.mean(np.exp(2j * np.pi * (detected - relative)))) / (2 * np.pi))


def wrap(value):
    """Phase in UI folded into [-0.5, 0.5)."""
    return (np.asarray(value, dtype=float) + 0.5) % 1.0 - 0.5


def start_levels(words):
    """Logic output levels at the operating point: band and fine presets, DTC code 0."""
    band, fine = int(words["BAND"]), int(words["FINE"])
    if not 0 <= band < dco.BANDS or not 0 <= fine < fit.FINE_CODES:
        raise MeasurementError(f"band {band} or fine code {fine} is outside its bank")
    levels = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(8)})
    levels.update({f"ek{bit}": int(bit == 0) for bit in range(fit.DTC_STAGES)})
    levels.update({f"eb{bit}": int(bit == 0) for bit in range(fit.DTC_STAGES)})
    return levels


def start_conditions(words, swing=TANK_SWING, warm=None):
    """The .ic list of a run: the tank's kick, the logic's output levels and any warm start."""
    terms = [f"v(xarlinq.tankp)={{vdd+{swing}/coil_q}}", f"v(xarlinq.tankn)={{vdd-{swing}/coil_q}}"]
    terms += [f"v({node})={'{vdd}' if level else 0}" for node, level in start_levels(words).items()]
    terms += [f"v({node})={value:.6g}" for node, value in (warm or {}).items()]
    return "\n+ ".join(terms)


def slow_levels(waves, start_from=WARM_FROM):
    """Levels of the slow nodes at the start of a run and their means from start_from to its end."""
    time = waves.time
    if time[-1] - start_from < 1e-9:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.2f} ns, too soon to average its slow nodes")
    window = time >= start_from
    start, mean = {}, {}
    for node in SLOW:
        values = waves.vector(f'"{node}"')
        start[node] = float(values[0])
        mean[node] = float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))
    return start, mean


def warm_start(previous, rest, mean):
    """Next .ic levels of the slow nodes.

    Their steady means are their rest levels, since only gates and capacitors load them. The tank's
    first swings shift the means within a nanosecond, and the shift then decays over some 100 ns.
    Each run moves the start by the shift that the run before it showed.
    """
    if set(previous) != set(SLOW) or set(rest) != set(SLOW) or set(mean) != set(SLOW):
        raise MeasurementError("the warm start needs every slow node")
    return {node: previous[node] + rest[node] - mean[node] for node in SLOW}


class Verdict(NamedTuple):
    count: bool
    sign: bool
    judged: bool
    start: bool
    gain: bool
    trajectory: bool

    @property
    def passed(self):
        return all(self)


def verdict(count_errors, correction, start_error, gain_ratio, trajectory_error, trajectory_limit):
    """Every check of a run. A NaN figure fails its check.

    The counts must match, every judged correction must have the right sign, at least JUDGED_MIN
    must be judged from a start at least START_MIN_UI from lock, the in-loop fine gain must lie
    within GAIN_LIMIT of the fitted LSB, and the edge errors within trajectory_limit of the model.
    """
    return Verdict(count=bool(count_errors == 0),
                   sign=bool(correction.verdict),
                   judged=bool(np.count_nonzero(correction.judged) >= JUDGED_MIN),
                   start=bool(abs(start_error) >= START_MIN_UI),
                   gain=bool(abs(gain_ratio - 1.0) <= GAIN_LIMIT),
                   trajectory=bool(abs(trajectory_error) <= trajectory_limit))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path):
    """The logic's cycle record, one row a logic clock, as arrays by column name."""
    return measure.read_columns(path, RECORD)


def clock_rows(record, first_fall, clocks):
    """Record rows of logic clocks 1 to clocks, checked against their scheduled times."""
    after_reset = np.flatnonzero(record["rst_n"] == 1)
    if after_reset.size < clocks:
        raise MeasurementError(f"{after_reset.size} logic clocks after reset, {clocks} expected")
    rows = after_reset[:clocks]
    times = record["time_ps"][rows] * 1e-12
    expected = logic_clock(np.arange(1, clocks + 1), first_fall)
    late = np.abs(times - expected)
    if np.any(late > 0.25e-9):
        raise MeasurementError(f"a logic clock lies {np.max(late) * 1e9:.2f} ns from its FREF falling edge")
    return rows


def nearest_edges(edges, times, tolerance):
    """For each scheduled time, the measured edge nearest to it."""
    edges = measure._window(edges)
    times = measure._finite(times, "scheduled times")
    if edges.size == 0:
        raise MeasurementError("no edges to match")
    index = np.clip(np.searchsorted(edges, times), 1, max(edges.size - 1, 1))
    closer = np.abs(edges[index - 1] - times) <= np.abs(edges[np.minimum(index, edges.size - 1)] - times)
    found = np.where(closer, edges[index - 1], edges[np.minimum(index, edges.size - 1)])
    if np.any(np.abs(found - times) > tolerance):
        raise MeasurementError(f"an edge lies {np.max(np.abs(found - times)) * 1e9:.3f} ns from its scheduled time")
    return found


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

class LoopGains(NamedTuple):
    alpha_track: float
    rho_track: float
    alpha_acquire: float
    rho_acquire: float


def parameter_defaults(path, names):
    """Whole-number defaults of SystemVerilog int parameters, by name."""
    path = Path(path)
    text = measure.read_text(path)
    values = {}
    for name in names:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*([^,\s)]+)", text)
        if len(found) != 1 or not found[0].isdigit():
            raise MeasurementError(f"{path}: no single whole-number default for {name}")
        values[name] = int(found[0])
    return values


def loop_gains(path=None):
    """Proportional and integral gains of both gears, from the logic's parameter defaults."""
    path = Path(path) if path else ngspice.ROOT / LOGIC
    defaults = parameter_defaults(path, [name.upper() for name in LoopGains._fields])
    return LoopGains(**{name: defaults[name.upper()] * FILTER_SCALE for name in LoopGains._fields})


def logic_presets(words, logic=None, cosim=None):
    """The run's preset words with START_CYCLES and LOCK_CYCLES as the RTL runs them.

    The cycles bench gives the logic neither, so both are the defaults of the RTL, and a default
    that has moved away from this bench's schedule is refused.
    """
    start = parameter_defaults(Path(logic) if logic else ngspice.ROOT / LOGIC, ["START_CYCLES"])["START_CYCLES"]
    lock = parameter_defaults(Path(cosim) if cosim else ngspice.ROOT / COSIM, ["LOCK"])["LOCK"]
    if start != START_CYCLES:
        raise MeasurementError(f"the logic runs {start} start clocks, the schedule is made for {START_CYCLES}")
    if lock != LOCK_CYCLES:
        raise MeasurementError(f"the logic declares lock after {lock} cycles, {LOCK_CYCLES} expected")
    return {**words, "START_CYCLES": start, "LOCK_CYCLES": lock}


def count_phase(phr, fcw=fit.FCW):
    """PHR_F of the first recorded clock, once every clock is seen to add FCW_F to it."""
    phr = measure._finite(phr, "recorded PHR", 2)
    if np.any(phr != np.round(phr)) or np.any((phr < 0) | (phr > 0xFFFF)):
        raise MeasurementError("a recorded PHR is not a 16-bit word")
    word = int(round(fcw * 65536)) & 0xFFFF
    if np.any(np.diff(phr.astype(int)) % 65536 != word):
        raise MeasurementError(f"the recorded PHR does not advance by FCW_F ({word}) every clock")
    return float(phr[0]) / 65536.0


def change_fractions(marks, changes):
    """Share of each interval between consecutive marks that lies after its code change."""
    marks = measure._finite(marks, "interval marks", 2)
    changes = measure._finite(changes, "code changes")
    if changes.size != marks.size - 1:
        raise MeasurementError(f"{changes.size} code changes for {marks.size - 1} intervals")
    if np.any(changes <= marks[:-1]) or np.any(changes >= marks[1:]):
        raise MeasurementError("a code change lies outside its interval")
    return (marks[1:] - changes) / np.diff(marks)


def weighted_codes(codes, fractions):
    """Code of each interval weighted by the time it was applied.

    Interval k holds codes[k] until its change and codes[k + 1] after it.
    """
    codes = measure._finite(codes, "fine codes", 2)
    fractions = measure._finite(fractions, "interval shares")
    if codes.size != fractions.size + 1:
        raise MeasurementError(f"{codes.size} codes for {fractions.size} intervals, one more needed")
    if np.any((fractions < 0) | (fractions > 1)):
        raise MeasurementError("an interval share lies outside 0 to 1")
    return (1.0 - fractions) * codes[:-1] + fractions * codes[1:]


class FineResponse(NamedTuple):
    gain: float        # Hz a code at the tank
    offset: float      # Hz at the tank, DCO less its target, at the preset code
    residual: np.ndarray


def fine_response(errors, marks, weighted, preset, fcw=fit.FCW):
    """Fine gain and frequency offset of the DCO in the loop, from the edge-error steps.

    Each step is the CKV/2 count that the reference asked for less the count made, so it gives
    the mean tank frequency of its interval. That is regressed on the weighted code.
    """
    errors = measure._finite(errors, "edge errors", 4)
    marks = measure._finite(marks, "reference edges", 4)
    weighted = measure._finite(weighted, "weighted codes", 3)
    if not errors.size == marks.size == weighted.size + 1:
        raise MeasurementError(f"{errors.size} edge errors and {marks.size} edges for {weighted.size} intervals")
    if np.any(np.diff(marks) <= 0):
        raise MeasurementError("the reference edges do not increase")
    if np.ptp(weighted) < 1.0:
        raise MeasurementError(f"the fine code moved {np.ptp(weighted):.2f} codes, too little to measure its gain")
    frequencies = 2.0 * (fcw - np.diff(errors)) / np.diff(marks) - 2.0 * fcw * fit.F_REF
    line = fit.line_fit(weighted - preset, frequencies, "in-loop fine response")
    return FineResponse(line.slope, line.intercept, line.residual)


class LoopModel(NamedTuple):
    gains: LoopGains
    codes_per_unit: float  # fine codes a reference-normalised frequency, DCO_NORM / 64
    logic_level: float     # UI a TDC level as the logic scales it, TDC_NORM / 65536
    tdc_level: float       # UI a TDC level, fitted
    lsb: float             # Hz a fine code at the tank, fitted
    offset: float          # Hz at the tank, DCO less its target, at the preset code
    preset: float


def predicted_errors(model, start, residues, fractions, intervals, tracking, fcw=fit.FCW):
    """Edge errors that the logic's filter and the fitted gains predict from the start error.

    The detector is exact up to the TDC's span and saturates beyond it, the modulator passes
    the filter's code unquantised, and each clock uses the gear held before it.
    """
    residues = measure._finite(residues, "DTC residues")
    fractions = measure._finite(fractions, "interval shares")
    intervals = measure._finite(intervals, "reference intervals")
    tracking = measure._finite(tracking, "gears")
    if not residues.size == fractions.size == intervals.size == tracking.size:
        raise MeasurementError(f"{residues.size} residues, {fractions.size} shares, {intervals.size} intervals "
                               f"and {tracking.size} gears")
    if not np.all(np.isin(tracking, (0, 1))):
        raise MeasurementError("a gear is neither 0 nor 1")
    if not (model.codes_per_unit > 0 and model.logic_level > 0 and model.tdc_level > 0 and model.lsb > 0):
        raise MeasurementError("the loop model needs positive gains")
    if not np.isfinite(start) or not np.isfinite(model.offset):
        raise MeasurementError("the start error and the frequency offset must be finite")

    half = fit.TDC_LEVELS // 2
    errors, integral, previous = [float(start)], 0.0, float(model.preset)
    for residue, fraction, interval, gear in zip(residues, fractions, intervals, tracking):
        alpha = model.gains.alpha_track if gear else model.gains.alpha_acquire
        rho = model.gains.rho_track if gear else model.gains.rho_acquire

        # detector and filter
        levels = np.clip((errors[-1] - residue) / model.tdc_level, -half, half)
        reading = residue + levels * model.logic_level
        integral += rho * reading
        code = float(np.clip(model.preset + (alpha * reading + integral) * model.codes_per_unit,
                             0, fit.FINE_CODES - 1))

        # DCO over the interval
        applied = (1.0 - fraction) * previous + fraction * code
        frequency = model.offset + model.lsb * (applied - model.preset)
        errors.append(errors[-1] + fcw * (1.0 - interval * fit.F_REF) - frequency * interval / 2.0)
        previous = code
    return np.array(errors)


# ------------------------------------------------------------------------------
# Rows' model
# ------------------------------------------------------------------------------

def trajectory_difference(model, errors):
    """Largest model-against-run difference in % of the run's first error, both in UI."""
    model = measure._finite(model, "model phase", 2)
    errors = measure._finite(errors, "edge errors", 2)
    if model.size != errors.size:
        raise MeasurementError(f"{model.size} model cycles against {errors.size} run cycles")
    if errors[0] == 0:
        raise MeasurementError("the run starts with no phase error")
    return float(100 * np.max(np.abs(model - errors)) / abs(errors[0]))


class Agreement(NamedTuple):
    percent: float       # largest difference, % of the run's first error
    floor: float         # one TDC LSB, % of the run's first error
    miss: float          # UI, model's first error less the run's
    model: np.ndarray    # UI, model's phase error over the judged cycles


def model_agreement(parameters, words, errors, cycles=MODEL_CYCLES):
    """The rows' model against the run's edge errors over the judged cycles.

    The model starts from reset with the run's presets (words, with START_CYCLES and LOCK_CYCLES),
    its start matched to the first error. Its phase is taken less its final mean, while the run's
    error is zero where the detector reads zero, so the model runs for cycles running cycles, long
    enough for that mean to be its lock point, and only its first cycles are compared.
    """
    errors = measure._finite(errors, "edge errors", CYCLES)
    if cycles < errors.size + agreement.HOLD:
        raise MeasurementError(f"{cycles} model cycles leave no {agreement.HOLD} cycles of lock after "
                               f"{errors.size} judged ones")
    if errors[0] == 0:
        raise MeasurementError("the run starts with no phase error")
    found, miss = agreement.matched_run(parameters, agreement.settings(words), float(errors[0]), cycles)
    model = found.phase[:errors.size]
    lsb = parameters.tdc_lsb * words["FCW"] / 65536 * parameters.reference_hz
    if not abs(miss) <= lsb:
        raise MeasurementError(f"the model's first error misses the run's by {miss:+.4f} UI, more than one "
                               f"TDC LSB ({lsb:.4f} UI)")
    return Agreement(trajectory_difference(model, errors), agreement.floor(lsb, float(errors[0])), float(miss),
                     model)


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

class Presets(NamedTuple):
    band: int
    bands: dict
    fine: fit.FineFit
    phase: tables.PhaseFit
    words: dict


def measure_presets(folder, corner):
    """Band, fine code, G and TDC normalisation from the block tables at this corner.

    The tables are the settling run's own (the DCO with its divider load, the counter at the
    preset codes, the DTC and the TDC), so the rows' model can be built from the same folder.
    """
    fitted = tables.measure_corner(folder, corner)
    words = {**fitted.presets, "BAND": fitted.band}
    return Presets(fitted.band, fitted.bands, fitted.fine, fitted.phase, words)


def compile_logic(folder, words):
    """Icarus image of the loop logic with the presets, in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "cycles.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP,
               *(f"-P{TOP}.{name}={int(value)}" for name, value in words.items()),
               *(str(ngspice.ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout)
    if done.returncode != 0 or not image.is_file():
        raise ngspice.SimulationError(f"iverilog failed: {(done.stdout.strip().splitlines() or ['no output'])[0]}")
    return image


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def render_deck(folder, words, first_fall, stop, analysis, nodeset=None, options="", warm=None):
    """The loop deck in folder, with its logic image."""
    folder = Path(folder)
    image = compile_logic(folder, words)
    values = {
        "FREF_SOURCE": reference_source(first_fall, stop),
        "RESET_TIME":  fit._seconds(RESET_TIME),
        "RESET_END":   fit._seconds(RESET_TIME + fit.EDGE_TIME),
        "EDGE":        fit._seconds(fit.EDGE_TIME),
        "VVP":         image.name,
        "START":       start_conditions(words, warm=warm),
        "NODESET":     f'.include "{Path(nodeset).resolve()}"' if nodeset else "",
        "OPTIONS":     options,
        "ANALYSIS":    analysis,
        "PACE_STEP":   fit._seconds(PACE_STEP),
        "PACE_WIDTH":  fit._seconds(PACE_WIDTH),
        "PACER":       pacer(first_fall),
    }
    return fit.render("cycles.cir", folder, values)


def pacer(first_fall):
    """Parameters of the pacer device: short steps at start-up and after every logic clock."""
    first, second, regular = logic_clock(np.array([1, 2, 3]), first_fall)
    return (f"head={fit._seconds(PACE_HEAD)} first={fit._seconds(first)} second={fit._seconds(second)} "
            f"regular={fit._seconds(regular)} period={fit._seconds(fit.REF_PERIOD)} "
            f"width={fit._seconds(PACE_WIDTH)} step={fit._seconds(PACE_STEP)}")


def transient(stop):
    # wrdata takes a bracketed node name only in quotes
    slow = " ".join(f'"{node}"' for node in SLOW)
    return "\n".join([f"save {' '.join(SAVED)} {' '.join(f'v({node})' for node in SLOW)}",
                      f"tran {STEP} {fit._seconds(stop)} 0 {MAX_STEP}",
                      f"wrdata {WAVES} {' '.join(SAVED)}", f"wrdata {SLOW_WAVES} {slow}"])


def run_deck(folder, corner, words, first_fall, stop, nodeset, warm=None):
    """One run of the loop deck. Returns its waveforms and CPU seconds."""
    folder = Path(folder)
    body = render_deck(folder, words, first_fall, stop, transient(stop), nodeset, warm=warm)
    before = ngspice.child_seconds()
    ngspice.run_bench(body, folder, corner)
    seconds = ngspice.child_seconds() - before
    return measure.read_wrdata(folder / WAVES), seconds


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def read_operating_point(path):
    """Node voltages at the first point of an ngspice ASCII raw file, by v(node) name.

    Device-internal nodes (their names hold a #) are left out, since .nodeset cannot name them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: ngspice wrote no operating point")
    lines = path.read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
        variables = [line.split() for line in lines[first:values_at]]
        numbers = [float(token) for line in lines[values_at + 1:] for token in line.split()]
    except ValueError:
        raise MeasurementError(f"{path}: not an ASCII raw file of numbers") from None
    if not variables or any(len(fields) != 3 for fields in variables):
        raise MeasurementError(f"{path}: the variable list is garbled")
    # each point is its index followed by one value a variable
    if not numbers or len(numbers) % (len(variables) + 1):
        raise MeasurementError(f"{path}: {len(numbers)} numbers do not make whole points of {len(variables)} variables")
    voltages = {name: value for (_, name, kind), value in zip(variables, numbers[1:])
                if kind == "voltage" and "#" not in name}
    if not voltages or not all(np.isfinite(list(voltages.values()))):
        raise MeasurementError(f"{path}: no finite node voltages")
    return voltages


def nodeset_text(voltages):
    return ".nodeset " + "\n+ ".join(f"{name}={value:.6g}" for name, value in voltages.items()) + "\n"


def operating_point(folder, corner, words):
    """A .nodeset file from the operating point found with a shunt on every node, and its CPU seconds.

    The point is the first of a transient of two femtoseconds, because plain op ignores .ic.
    """
    folder = Path(folder)
    analysis = "tran 1f 2f 0 1f\nset filetype=ascii\nwrite operating_point.raw all"
    body = render_deck(folder, words, FIRST_FALL, PRE_STOP, analysis, options=f"rshunt={SHUNT}")
    before = ngspice.child_seconds()
    ngspice.run_bench(body, folder, corner)
    seconds = ngspice.child_seconds() - before
    path = folder / "nodeset.spice"
    path.write_text(nodeset_text(read_operating_point(folder / "operating_point.raw")))
    return path, seconds


class Placement(NamedTuple):
    shift: float             # s added to the reference
    period: float            # s, CKFB, from the pre-run
    frequency_codes: float   # fine codes of DCO frequency error
    dtc_zero: float          # s, FREF to FREF_DLY at code 0
    gate: float              # s, CKFB to CK_TDC
    lock_delay: float        # s, aligning reference edge to its locked CKFB edge
    seconds: float           # CPU of the pre-run
    simulated: float         # s of circuit time in the pre-run
    start: dict = None       # V, .ic levels of the slow nodes in the pre-run, None when cold
    rest: dict = None        # V, slow node levels at the start of the pre-run, cold in a placement
    mean: dict = None        # V, their means from WARM_FROM on


def pre_run(folder, corner, presets, vdd, nodeset, warm=None, shift=0.0):
    """The deck for a few nanoseconds: CKFB phase and period, DTC zero delay, stop gate and slow levels.

    A run given the shift of an earlier one reads the stop gate at the CKFB spacing of the loop run.
    """
    words = presets.words
    first_fall = FIRST_FALL + shift
    waves, seconds = run_deck(folder, corner, words, first_fall, PRE_STOP, nodeset, warm)
    rest, mean = slow_levels(measure.read_wrdata(Path(folder) / SLOW_WAVES))
    threshold, hysteresis = vdd / 2, 0.1 * vdd

    def rising(name):
        return measure.edges(waves.time, waves.vector(name), threshold, "rising", hysteresis)

    ckfb = rising("v(xarlinq.ckfb)")
    swing = waves.vector("v(xarlinq.tankp)") - waves.vector("v(xarlinq.tankn)")
    tank = measure.edges(waves.time, swing, 0.0, "rising", 0.05)
    fref = nearest_edges(rising("v(fref)"), reference_edge(np.array([2]), first_fall), 0.1e-9)

    # The DTC holds code 0 from reset until logic clock 2, so this edge gives its zero delay.
    start = fref + measure.edge_delays(fref, rising("v(xarlinq.fref_dly)"))[:1]
    stop = start + measure.edge_delays(start, rising("v(xarlinq.ck_tdc)"))[:1]
    dtc_zero = float(start[0] - fref[0])
    gate = float(fit.latest_before(ckfb, stop)[0])

    phase = presets.phase
    target = dtc_target(reference_fraction(ALIGN_CLOCK), words["G"] / 1024.0)
    lock_delay = (dtc_zero + target * phase.dtc.step + phase.tdc.offset
                  + fit.TDC_CENTRE * phase.tdc.lsb - gate)
    # The phase buffers can take 2 ns to start toggling at slow, so the fit starts one
    # CKFB period after the first edge.
    settle = max(PRE_SETTLE, float(ckfb[1])) if ckfb.size > 1 else PRE_SETTLE
    period, anchor = feedback_line(tank[tank >= settle], ckfb[ckfb >= settle])
    residual = fref_shift(anchor, period, float(reference_edge(ALIGN_CLOCK, first_fall)), lock_delay, ERROR_UI)
    shift += (residual + period / 2) % period - period / 2
    error = (2.0 / period - 2.0 * fit.FCW * fit.F_REF) / presets.fine.lsb
    return Placement(shift, period, float(error), dtc_zero, gate, float(lock_delay), seconds, PRE_STOP,
                     warm, rest, mean)


def place(folder, corner, presets, vdd, nodeset):
    """Pre-runs, with the fine preset moved while the DCO misses 6.28125 GHz by more than FINE_LIMIT codes.

    The first run starts cold and gives the jump of the slow nodes, so every later run starts warm and
    at the shift found by the run before it. The preset is moved at most FINE_TRIES times, and a DCO
    still outside the limit after that fails the run.
    """
    warm, rest, shift, moves = None, None, 0.0, 0
    for attempt in range(1, WARM_RUNS + FINE_TRIES + 1):
        placement = pre_run(Path(folder) / f"pre-{attempt}", corner, presets, vdd, nodeset, warm, shift)
        rest = rest or placement.rest
        if attempt >= WARM_RUNS and abs(placement.frequency_codes) <= FINE_LIMIT:
            return presets, placement._replace(rest=rest)
        warm, shift = warm_start(warm or rest, rest, placement.mean), placement.shift
        if attempt < WARM_RUNS:
            continue
        if moves == FINE_TRIES:
            break
        moves += 1
        code = presets.words["FINE"] - int(round(placement.frequency_codes))
        if not 0 <= code < fit.FINE_CODES:
            raise MeasurementError(f"FINE {code} needed in the loop is outside the bank")
        presets = presets._replace(words={**presets.words, "FINE": code})
    raise MeasurementError(f"the DCO still misses its target by {placement.frequency_codes:.2f} fine codes "
                           f"at FINE {presets.words['FINE']} after {FINE_TRIES} moves, against {FINE_LIMIT}")


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def loop_stop(first_fall):
    return float(reference_edge(ALIGN_CLOCK + CYCLES, first_fall)) + COUNT_SETTLE + 0.2e-9


def loop_run(folder, corner, presets, placement, vdd, nodeset, fit_folder):
    """The ten-cycle run, its figures and its agreement with the rows' model built from fit_folder."""
    folder = Path(folder)
    first_fall = FIRST_FALL + placement.shift
    stop = loop_stop(first_fall)

    # A record left by an earlier run in this folder would be printed as this run's.
    (folder / RECORD_FILE).unlink(missing_ok=True)
    with progress.follow(folder / RECORD_FILE):
        _, seconds = run_deck(folder, corner, presets.words, first_fall, stop, nodeset, placement.start)

    result = loop_result(folder, presets, placement, vdd)
    figures = {**result.figures, "cycles_loop_cpu_seconds": seconds,
               "cpu_seconds_per_cycle": seconds / (stop / fit.REF_PERIOD)}

    # No row reads the agreement, so a model that cannot be built leaves its figures NaN.
    try:
        found = model_agreement(analog.parameters_from_blocks(fit_folder), logic_presets(presets.words),
                                result.errors)
    except (MeasurementError, ValueError) as error:
        print(f"note: no agreement figures, the model could not run: {error}")
        return {**figures, "cycles_agreement_pct": math.nan, "cycles_agreement_floor_pct": math.nan,
                "cycles_agreement_start_miss_ui": math.nan}
    write_table(folder / "cycles_agreement.txt", {"edge": np.arange(ALIGN_CLOCK, ALIGN_CLOCK + CYCLES),
                                                  "error_ui": result.errors, "model_ui": found.model})
    return {**figures, "cycles_agreement_pct": found.percent, "cycles_agreement_floor_pct": found.floor,
            "cycles_agreement_start_miss_ui": found.miss}


class LoopResult(NamedTuple):
    figures: dict
    errors: np.ndarray     # UI, edge phase error of each judged cycle, positive while the DCO lags


def loop_figures(folder, presets, placement, vdd):
    """Figures of a finished ten-cycle run, from its waveforms and the logic's record."""
    return loop_result(folder, presets, placement, vdd).figures


def loop_result(folder, presets, placement, vdd):
    """Figures and judged edge errors of a finished ten-cycle run."""
    folder = Path(folder)
    words = presets.words
    first_fall = FIRST_FALL + placement.shift
    judged = np.arange(ALIGN_CLOCK, ALIGN_CLOCK + CYCLES)
    edges = reference_edge(np.arange(ALIGN_CLOCK, ALIGN_CLOCK + CYCLES + 1), first_fall)
    stop = loop_stop(first_fall)
    waves = measure.read_wrdata(folder / "cycles_waves.txt")
    if waves.time[-1] < stop - 1e-12:
        raise MeasurementError(f"the run ends at {waves.time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    threshold, hysteresis = vdd / 2, 0.1 * vdd

    def rising(name):
        return measure.edges(waves.time, waves.vector(name), threshold, "rising", hysteresis)

    def levels(name, bits, times):
        table = np.array([np.interp(times, waves.time, waves.vector(f"v({name}{bit})")) for bit in range(bits)])
        return measure.levels_to_states(table, threshold)

    # logic clocks from the aligning one on
    record = read_record(folder / RECORD_FILE)
    rows = clock_rows(record, first_fall, int(judged[-1]))
    running = record["running"][rows]
    if np.any(running[:ALIGN_CLOCK - 1] != 0) or np.any(running[ALIGN_CLOCK - 1:] != 1):
        raise MeasurementError(f"the logic did not start running at logic clock {ALIGN_CLOCK}")
    loop = rows[ALIGN_CLOCK - 1:]
    phr = count_phase(record["phr"][loop])
    if abs(phr - reference_fraction(ALIGN_CLOCK)) > 1e-9:
        raise MeasurementError(f"PHR_F at the aligning clock is {phr}, {reference_fraction(ALIGN_CLOCK)} expected")
    clock_times = record["time_ps"][loop] * 1e-12

    # The co-simulator cannot take back a rejected time step, so the fine codes that the logic
    # drove are read again at the kit buffers.
    if np.any(levels("fine", 8, clock_times + OUTPUT_SETTLE) != record["fine"][loop]):
        raise MeasurementError("a fine code of the logic did not reach the DCO's kit buffers")

    # phase error from the reference and CKFB edges
    reference = nearest_edges(rising("v(fref)"), edges, 0.1e-9)
    relative = measure.phase_error(reference, rising("v(xarlinq.ckfb)"), fit.FCW)

    # Its constant is taken where the detector would read zero, with the median stop gate delay
    # of the run. The gate slows when a CKFB edge comes close to FREF_DLY, and the pre-run's
    # single edge can fall there (129 ps against 110 ps in the loop at slow), which moved the
    # zero by 0.06 UI.
    ckfb = rising("v(xarlinq.ckfb)")
    fref_dly = reference[:CYCLES] + measure.edge_delays(reference[:CYCLES], rising("v(xarlinq.fref_dly)"))
    spacing = measure.edge_delays(fref_dly, ckfb)
    stops = fref_dly + measure.edge_delays(fref_dly, rising("v(xarlinq.ck_tdc)"))
    if fref_dly.size != CYCLES or spacing.size != CYCLES or stops.size != CYCLES:
        raise MeasurementError(f"{fref_dly.size} FREF_DLY, {spacing.size} CKFB and {stops.size} CK_TDC edges "
                               f"for {CYCLES} cycles")
    gates = fit.latest_before(ckfb, stops)
    gate = float(np.median(gates))
    phase = presets.phase
    detected = detector_error(spacing + gate, record["residue"][loop] / 65536.0, phase.tdc.offset,
                              phase.tdc.lsb, placement.period)
    error = relative + lock_constant(detected, relative[:CYCLES])

    # DTC code against the delay to FREF_DLY
    code_error = (fref_dly - reference[:CYCLES] - placement.dtc_zero) / phase.dtc.step - record["code"][loop]
    if np.max(np.abs(code_error)) > 1.0:
        raise MeasurementError(f"FREF_DLY lies {np.max(np.abs(code_error)):.2f} DTC steps from the logic's code")

    # count, as the counter holds it, and the logic's copy
    states = levels("count", 8, edges + COUNT_SETTLE)
    if np.any(states[:CYCLES] != record["count"][loop]):
        raise MeasurementError("the logic sampled a COUNT that differs from the counter's")
    count_errors = measure.count_mismatches(states, fit.FCW, phr)

    # corrections
    codes = np.concatenate(([words["FINE"]], record["fine"][loop]))
    correction = measure.correction_sign(error[:CYCLES], codes, lag=1, baseline=words["FINE"],
                                         deadband=DEADBAND_UI)

    # in-loop fine gain
    fractions = change_fractions(reference, clock_times)
    weighted = weighted_codes(codes, fractions)
    response = fine_response(error, reference, weighted, words["FINE"])

    # tank frequency of every cycle, the first at the preset code
    swing = waves.vector("v(xarlinq.tankp)") - waves.vector("v(xarlinq.tankn)")
    tank = measure.edges(waves.time, swing, 0.0, "rising", 0.05)
    before = nearest_edges(rising("v(fref)"), reference_edge(np.array([ALIGN_CLOCK - 1]), first_fall), 0.1e-9)
    tank_error = measure.frequencies_between(tank, np.concatenate((before, reference))) - 2.0 * fit.FCW * fit.F_REF
    start_offset = float(tank_error[0])
    dco_residual = tank_error[1:] - (start_offset + presets.fine.lsb * (weighted - words["FINE"]))

    # trajectory against the loop model
    model = LoopModel(loop_gains(), words["DCO_NORM"] / 64.0, words["TDC_NORM"] / 65536.0,
                      phase.tdc.lsb / placement.period, presets.fine.lsb, start_offset, words["FINE"])
    gears = record["tracking"][rows[ALIGN_CLOCK - 2:-1]]
    predicted = predicted_errors(model, error[0], record["residue"][loop] / 65536.0, fractions,
                                 np.diff(reference), gears)
    trajectory = measure.largest(error - predicted)
    quantum = model.tdc_level
    checks = verdict(count_errors, correction, error[0], response.gain / presets.fine.lsb, trajectory, quantum)

    # power over the last cycles
    power = measure.mean_power(waves.time, waves.vector("i(vdd)"), vdd, reference[-1 - POWER_CYCLES], reference[-1])

    clean = record["saturated"][loop] == 0
    logic_error = record["phase_error"][loop] / 65536.0
    write_table(folder / "cycles_table.txt", {
        "edge":          np.arange(ALIGN_CLOCK, ALIGN_CLOCK + CYCLES),
        "error_ui":      error[:CYCLES],
        "logic_ui":      logic_error,
        "tdc":           record["tdc_ones"][loop],
        "early":         record["early"][loop],
        "fine":          record["fine"][loop],
        "count":         [measure.johnson_count(state) for state in states[:CYCLES]],
        "dly_to_ckfb_ps": spacing * 1e12,
        "gate_ps":       gates * 1e12,
        "fine_mean":     weighted,
        "tank_mhz":      tank_error[1:] / 1e6,
        "model_ui":      predicted[:CYCLES],
    })
    return LoopResult({
        "locked":                      int(checks.passed),
        "count_errors":                count_errors,
        "correction_ok":               int(correction.verdict),
        "cycles_judged_ok":            int(checks.judged),
        "cycles_start_ok":             int(checks.start),
        "cycles_gain_ok":              int(checks.gain),
        "cycles_trajectory_ok":        int(checks.trajectory),
        "cycles_count_phase":          phr,
        "cycles_fine_gain_mhz":        response.gain / 1e6,
        "cycles_fine_gain_ratio":      response.gain / presets.fine.lsb,
        "cycles_frequency_offset_mhz": response.offset / 1e6,
        "cycles_start_offset_mhz":     start_offset / 1e6,
        "cycles_dco_residual_mhz":     measure.largest(dco_residual) / 1e6,
        "cycles_trajectory_error_ui":  trajectory,
        "cycles_trajectory_limit_ui":  quantum,
        "power_mw":                    power * 1e3,
        "phase_error_start_ui":        error[0],
        "phase_error_end_ui":          error[-1],
        "cycles_run":                  CYCLES,
        "cycles_simulated_ns":         stop * 1e9,
        "cycles_corrections_judged":   int(np.count_nonzero(correction.judged)),
        "cycles_fine_first":           codes[1],
        "cycles_fine_last":            codes[-1],
        "cycles_detector_spread_ui":   float(np.max(np.abs(wrap(detected - error[:CYCLES])))),
        "cycles_logic_mismatch_ui":    (float(np.max(np.abs(logic_error[clean] - error[:CYCLES][clean])))
                                        if np.any(clean) else math.nan),
        "cycles_saturated_readings":   int(np.count_nonzero(~clean)),
        "cycles_dtc_code_error_steps": float(np.max(np.abs(code_error))),
        "cycles_gate_delay_median_ps": gate * 1e12,
        "cycles_gate_delay_min_ps":    float(np.min(gates)) * 1e12,
        "cycles_gate_delay_max_ps":    float(np.max(gates)) * 1e12,
    }, error[:CYCLES].copy())


def write_table(path, columns):
    """One line a judged cycle, for the record."""
    names = list(columns)
    rows = zip(*(np.asarray(columns[name], dtype=float) for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.4f}".rstrip("0").rstrip(".") for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_setup(path, presets, placement):
    """Presets and placement of a run, kept beside it for the record and never read back."""
    setup = {"words": presets.words, "band": presets.band, "bands": {str(band): value for band, value in presets.bands.items()},
             "fine": presets.fine._asdict(), "dtc": presets.phase.dtc._asdict(), "tdc": presets.phase.tdc._asdict(),
             "placement": placement._asdict()}
    Path(path).write_text(json.dumps(setup, indent=2, default=float) + "\n")


def preset_figures(presets, placement):
    phase, fine = presets.phase, presets.fine
    return {
        "cycles_band":              presets.band,
        "cycles_fine_preset":       presets.words["FINE"],
        "cycles_fine_lsb_mhz":      fine.lsb / 1e6,
        "cycles_g":                 presets.words["G"] / 1024.0,
        "cycles_tdc_codes_per_ui":  65536.0 / presets.words["TDC_NORM"],
        "cycles_dtc_step_ps":       phase.dtc.step * 1e12,
        "cycles_tdc_lsb_ps":        phase.tdc.lsb * 1e12,
        "cycles_tdc_offset_ps":     phase.tdc.offset * 1e12,
        "cycles_dtc_zero_ps":       placement.dtc_zero * 1e12,
        "cycles_gate_delay_ps":     placement.gate * 1e12,
        "cycles_fref_shift_ps":     placement.shift * 1e12,
        "cycles_pre_error_codes":   placement.frequency_codes,
        "cycles_slow_shift_mv":     max(abs(placement.mean[node] - placement.rest[node]) for node in SLOW) * 1e3,
        "cycles_pre_cpu_seconds":   placement.seconds,
        "cycles_pre_cpu_seconds_per_ns": placement.seconds / (placement.simulated * 1e9),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ten reference cycles of the loop at one corner, every "
                                                 "analog block as transistors, the logic co-simulated.")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--dir")
    arguments = parser.parse_args(argv)
    ngspice.normal_priority()

    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = None if signoff else ngspice.corners()[arguments.corner]
    name = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.dir or ngspice.ROOT / "run" / "cycles" / f"cycles-{name}")

    print(f"note: corner {name}. Every analog block is schematic transistors; the logic is its RTL under d_cosim.")
    try:
        vdd = fit.vdd_of(corner)
        start, began = ngspice.child_seconds(), time.monotonic()
        presets = measure_presets(folder / "fit", corner)
        fit_seconds, fit_wall = ngspice.child_seconds() - start, time.monotonic() - began
        nodeset, op_seconds = operating_point(folder / "op", corner, presets.words)
        presets, placement = place(folder, corner, presets, vdd, nodeset)
        write_setup(folder / "setup.json", presets, placement)
        figures = preset_figures(presets, placement)
        figures["cycles_fit_cpu_seconds"] = fit_seconds
        figures["cycles_fit_wall_seconds"] = fit_wall
        figures["cycles_op_cpu_seconds"] = op_seconds
        figures.update(loop_run(folder / "loop", corner, presets, placement, vdd, nodeset, folder / "fit"))
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"Error: {error}")
        return 1
    figures["cpu_seconds"] = ngspice.child_seconds()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
