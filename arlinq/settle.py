# ==============================================================================
# settle.py : settling run with transistor DTC and TDC
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import counter, fit, measure, ngspice, progress, tables
from .model import agreement, analog, loop, spectrum, transfer
from .measure import MeasurementError

LEAD_UI      = 0.15
LEAD_MIN_UI  = 0.1
LOCK_WINDOW  = 0.05
LOCK_CYCLES  = 16         # preset of the logic's LOCK_CYCLES register
STOP_AFTER   = 24         # logic clocks after the logic declares lock
JUDGED       = 32         # final cycles in the window on the logic's error and the edges
START_CYCLES = 3
MODEL_CYCLES = 300        # model runs that set the cycle limit
HARMONICS    = 3          # of the fractional tone, fitted with it
RESET_TIME   = 10e-9
LOGIC_DELAY  = 1e-12      # d_cosim output delay
INPUT_DELAY  = 1e-12      # adc_bridge rise and fall delay
LOGIC_LAG    = 4e-9       # the logic samples on the FREF falling edge
STEP         = fit.PHASE_STEP
MAX_STEP     = fit.PHASE_MAX_STEP
TRTOL        = fit.PHASE_TRTOL

TOP = "arlinq_settle_bench"
SOURCES = ("rtl/arlinq_loop.sv", "model/sv/arlinq_settle_cosim.sv", "model/sv/arlinq_dco_model.sv",
           "model/sv/arlinq_div2_model.sv", "model/sv/arlinq_counter_model.sv",
           "benches/settle/arlinq_settle_bench.sv")
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")

# A late FREF_DLY must not change which CK edge the counter model passes near
# lock, so a step back stays well under half the TDC span (about 30 ps).
REVERSAL_LIMIT = 20e-12
COLUMNS = ("time_ps", "rst_n", "running", "phase_error", "tdc_ones", "early", "count", "expected",
           "dtc_code", "fine", "g_value", "tracking", "saturated", "lock")


# ------------------------------------------------------------------------------
# Records of the run
# ------------------------------------------------------------------------------

def read_cycles(path):
    """The logic's record, one row a logic clock, as arrays by column name."""
    return measure.read_columns(path, COLUMNS)


def read_edges(path):
    """CKFB rising edges written by the model, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model wrote no CKFB edges")
    try:
        edges = np.array([float(line) for line in path.read_text().split()]) * 1e-12
    except ValueError:
        raise MeasurementError(f"{path}: a CKFB edge time is not a number") from None
    edges = measure._finite(edges, "CKFB edges", 2)
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{path}: CKFB edge times do not increase")
    return edges


def match_cycles(reference, logic_times, lag=LOGIC_LAG, tolerance=1e-9):
    """The reference edge that each logic clock measures, lag before it."""
    reference = measure._window(reference)
    logic_times = measure._finite(logic_times, "logic clock times")
    index = np.searchsorted(reference, logic_times - lag + tolerance) - 1
    if np.any(index < 0):
        raise MeasurementError("a logic clock comes before any reference edge")
    offset = logic_times - reference[index] - lag
    if np.any(np.abs(offset) > tolerance):
        raise MeasurementError(f"a logic clock lies {np.max(np.abs(offset)) * 1e9:.2f} ns from its reference edge")
    return reference[index]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

class Settling(NamedTuple):
    locked: bool
    lock_index: int          # first cycle of the final in-window run, -1 without one
    lead: float              # UI, DCO lead at the first cycle against the final phase
    edge_error: np.ndarray   # UI, from edges, less its mean over the final cycles
    mismatch: float          # UI, largest logic-against-edge difference on unsaturated cycles
    held: bool               # the logic holds its lock flag at the last cycle


def settling(logic_error, edge_error, saturated, lock, window=LOCK_WINDOW, judged=JUDGED, lead_min=LEAD_MIN_UI):
    """Lock verdict of a run from the logic's and the edges' phase errors, one value a cycle.

    The edge error carries an arbitrary constant, which is taken as its mean over the last
    judged cycles. A cycle is in the window when both errors lie within it and the TDC is
    unsaturated. The run is locked when the last judged cycles are in the window, the logic
    still declares lock at the last cycle, and the DCO led by at least lead_min at the first
    cycle, since a run that starts near lock shows nothing.
    """
    logic_error = measure._finite(logic_error, "logic phase error", judged)
    edge_error = measure._finite(edge_error, "edge phase error", judged)
    saturated = measure._finite(saturated, "saturation flags", judged)
    lock = measure._finite(lock, "lock flags", judged)
    if not logic_error.size == edge_error.size == saturated.size == lock.size:
        raise MeasurementError(f"{logic_error.size} logic errors, {edge_error.size} edge errors, "
                               f"{saturated.size} saturation flags and {lock.size} lock flags")
    for name, flags in (("saturation", saturated), ("lock", lock)):
        if np.any((flags != 0) & (flags != 1)):
            raise MeasurementError(f"{name} flags must be 0 or 1")

    relative = edge_error - np.mean(edge_error[-judged:])
    inside = (np.abs(logic_error) <= window) & (np.abs(relative) <= window) & (saturated == 0)
    outside = np.flatnonzero(~inside)
    run = inside.size - (outside[-1] + 1 if outside.size else 0)
    lead = -relative[0]
    held = bool(lock[-1] == 1)
    locked = run >= judged and lead >= lead_min and held
    index = inside.size - run if run >= judged else -1

    clean = saturated == 0
    mismatch = float(np.max(np.abs(logic_error[clean] - relative[clean]))) if np.any(clean) else math.nan
    return Settling(bool(locked), int(index), float(lead), relative, mismatch, held)


def cycle_limit(pull_in, start=START_CYCLES, lock_cycles=LOCK_CYCLES, after=STOP_AFTER):
    """Logic clocks from reset that a run may take: the start clocks, the model's pull-in,
    the lock count and the cycles after lock."""
    if isinstance(pull_in, bool) or not isinstance(pull_in, (int, np.integer)) or pull_in < 0:
        raise MeasurementError(f"pull-in {pull_in!r} is not a number of cycles")
    return int(start + pull_in + lock_cycles + after)


def model_pull_in(parameters, presets, lead=LEAD_UI, cycles=MODEL_CYCLES):
    """Slowest pull-in of the rows' model from a lead and a lag of lead UI, in running cycles."""
    logic = agreement.settings(presets)
    return max(agreement.pull_in(parameters, logic, sign * lead, cycles) for sign in (-1.0, 1.0))


def model_limit(tables_folder, presets, lead=LEAD_UI):
    """The rows' model from a run's own tables, its stop-gate table included, with its slowest
    pull-in and the cycle limit that this sets."""
    parameters = analog.parameters_from_blocks(tables_folder)
    pull_in = model_pull_in(parameters, presets, lead)
    return parameters, pull_in, cycle_limit(pull_in)


# ------------------------------------------------------------------------------
# Spur of the in-lock pattern
# ------------------------------------------------------------------------------

def run_gain(fitted):
    """Loop gain of the run against the logic's calibration.

    It is the behavioural DCO's slope over the one that DCO_NORM assumes, times the TDC LSB
    that TDC_NORM assumes over the fitted one, times the slope of lead + gate(lead) at the
    lock lead of the transistor counter's table.
    """
    presets, local, tdc = fitted.presets, fitted.local, fitted.phase.tdc
    if local is None:
        raise MeasurementError("the corner fit has no local fine slope")
    fcw = presets["FCW"] / 65536
    dco_ratio = local.slope / (loop.DCO_NORM_SCALE * fit.F_REF / presets["DCO_NORM"])
    tdc_ratio = (presets["TDC_NORM"] / loop.TDC_NORM_SCALE) / (tdc.lsb * fcw * fit.F_REF)
    timing = stop_timing(fitted)
    table = fitted.clock.table
    return dco_ratio * tdc_ratio * analog.interval_slope(table.lead, table.delay, timing.margin)


def pattern_spur(error, gain, fcw, judged=JUDGED, harmonics=HARMONICS):
    """Lane-clock spur (dBc) implied by the last judged cycles of a logic phase error (UI).

    The tone at the fractional offset is fitted with its harmonics and a line. The error the
    logic reads is the detector's own error over 1 + L, so |L| times the fitted tone is the
    output phase tone. Returns the level, the tone in UI and |L|.
    """
    error = measure._finite(error, "logic phase error", judged)
    offset = (fcw % 1.0) * fit.F_REF
    tone = spectrum.fitted_tone(error[-judged:], offset, fit.F_REF, harmonics)
    alpha, rho = loop.tracking_gains()
    magnitude = float(np.abs(transfer.open_loop(offset, alpha, rho, loop.LATENCY, gain, fit.F_REF)))
    return spectrum.level_dbc(magnitude * tone.amplitude), tone.amplitude, magnitude


# ------------------------------------------------------------------------------
# Model and deck
# ------------------------------------------------------------------------------

class StopTiming(NamedTuple):
    lead: np.ndarray   # s, leads of the gate table as the model's counter sees them
    delay: np.ndarray  # s, CK to CK_TDC in the model at those leads
    boundary: float    # s, model lead below which the watched CK rise is skipped
    aperture: float    # s, model lead below which EARLY reads 0
    excess: float      # s, by which the deck's stop path exceeds the transistor counter's
    lock_delay: float  # s, FREF to the locked CKFB edge at DTC code D_OFFSET
    margin: float      # s, CK after FREF_DLY at the transistor counter, in lock


def lock_lead(table, interval, span=fit.ckfb_period() / 2, boundary=None):
    """Lead d of the watched CK rise at which the TDC reads interval, so d + gate(d) = interval.

    The root is the highest rising crossing within span, from the boundary up when one is
    given, since the gate passes no rise below it. Near the boundary the transistor gate's
    delay falls faster than the lead grows, so d + gate(d) falls there and may cross the
    interval on its falling side as well, where the detector is not stable.
    """
    def excess(lead):
        return lead + float(counter.table_delay(table, lead)) - interval

    low, high = -span if boundary is None else max(-span, boundary), span
    points = [low, *(float(lead) for lead in table.lead if low < lead < high), high]
    root = analog.rising_root(excess, points) if excess(high) > 0 else None
    if root is None:
        raise MeasurementError(f"no lead within {span * 1e12:.0f} ps gives a TDC interval of {interval * 1e12:.1f} ps")
    return root


def stop_timing(fitted):
    """The model's gate table, boundary and aperture that give the transistor counter's.

    The co-simulated counter sees FREF_DLY late by the adc_bridge delay, so its leads are
    shorter by that delay. Its CK_TDC reaches STOP through the d_cosim delay, the dac_bridge
    ramp and a kit buffer, which are taken out of every delay, so that the TDC reads what it
    would behind the transistor counter. Where they exceed a delay it is zero and the excess is
    reported.
    """
    clock, phase = fitted.clock, fitted.phase
    path = LOGIC_DELAY + fit.EDGE_TIME / 2 + phase.stop_path
    seen = INPUT_DELAY
    table = clock.table
    if table is None:
        raise MeasurementError("the clock path fit has no gate-delay table")
    delay = np.asarray(table.delay) - path
    excess = max(0.0, -float(np.min(delay)))
    interval = phase.tdc.offset + fit.TDC_CENTRE * phase.tdc.lsb
    margin = lock_lead(table, interval, boundary=clock.boundary)
    lock_delay = phase.dtc.t0 + fit.D_OFFSET * phase.dtc.step + margin
    return StopTiming(np.asarray(table.lead) - seen, np.maximum(delay, 0.0), clock.boundary - seen,
                      clock.aperture - seen, excess, lock_delay, margin)


def gate_include(folder, timing):
    """Include file of the model's gate-delay table, written into the run folder."""
    lead, delay = np.asarray(timing.lead), np.asarray(timing.delay)
    if lead.size < 2 or lead.size != delay.size or np.any(np.diff(lead) <= 0) or not np.all(np.isfinite(delay)):
        raise MeasurementError("the gate-delay table needs two or more rising leads, one finite delay each")
    lines = [f"localparam int GATE_POINTS = {lead.size};",
             f"real gate_lead  [0:{lead.size - 1}];",
             f"real gate_delay [0:{lead.size - 1}];",
             "initial begin"]
    lines += [f"    gate_lead[{index}] = {value * 1e12:.4f}; gate_delay[{index}] = {time * 1e12:.4f};"
              for index, (value, time) in enumerate(zip(lead, delay))]
    lines.append("end")
    path = Path(folder).resolve() / "settle_gate.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_parameters(fitted, lead=LEAD_UI):
    """Icarus parameters of the settling-run top from the corner fit.

    FINE is the code nearest the target on the curve through the fine sweep, so the run starts
    with a phase error alone. The DCO takes the bank's slope and frequency at that code, not the
    chord that the logic's DCO_NORM holds, so the loop gain is not unity by construction.
    """
    clock, local = fitted.clock, fitted.local
    if local is None:
        raise MeasurementError("the corner fit has no local fine slope")
    timing = stop_timing(fitted)
    return {
        **fitted.presets,
        "FINE":           local.code,
        "BAND":           fitted.band,
        "F_BAND0":        local.frequency - local.slope * local.code - fitted.band_step * fitted.band,
        "F_BAND_STEP":    fitted.band_step,
        "K_FINE":         local.slope,
        "DIV_DELAY_PS":   clock.divider * 1e12,
        "COUNT_DELAY_PS": clock.count * 1e12,
        "EARLY_DELAY_PS": clock.early * 1e12,
        "GATE_DELAY_PS":  timing.delay[-1] * 1e12,
        "BOUNDARY_PS":    timing.boundary * 1e12,
        "APERTURE_PS":    timing.aperture * 1e12,
        "LOCK_DELAY_PS":  timing.lock_delay * 1e12,
        "LEAD_UI":        lead,
        "T_REF_PS":       fit.REF_PERIOD * 1e12,
        "START_CYCLES":   START_CYCLES,
        "LOCK_CYCLES":    LOCK_CYCLES,
        "STOP_AFTER":     STOP_AFTER,
    }


def _parameter(value):
    return str(value) if isinstance(value, int) else f"{value:.12g}"


def compile_model(folder, parameters, table):
    """Icarus image of the loop model with the fitted parameters and gate table, in the run folder.

    iverilog runs in the folder, so the image path is made absolute for a relative --dir.
    """
    folder = Path(folder).resolve()
    image = folder / "settle.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP, f'-DARLINQ_GATE_TABLE="{table}"',
               *(f"-P{TOP}.{name}={_parameter(value)}" for name, value in parameters.items()),
               *(str(ngspice.ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (Path(folder) / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout)
    if done.returncode != 0 or not image.is_file():
        raise ngspice.SimulationError(f"iverilog failed: {(done.stdout.strip().splitlines() or ['no output'])[0]}")
    return image


def alignment_edge():
    """The reference edge at which the logic starts running, START_CYCLES clocks after reset."""
    first_fall = fit.REF_FIRST + fit.REF_PERIOD / 2
    falls = first_fall + fit.REF_PERIOD * math.ceil((RESET_TIME - first_fall) / fit.REF_PERIOD)
    return falls + (START_CYCLES - 1) * fit.REF_PERIOD + fit.REF_PERIOD / 2


def deck(folder, image, cycles):
    """The closed-loop deck, run for at most cycles logic clocks."""
    stop = alignment_edge() + (cycles - 1) * fit.REF_PERIOD + LOGIC_LAG + 0.5e-9
    values = {
        "FREF_SOURCE": fit.reference_source(),
        "RAMP_START":  fit._seconds(fit.SUPPLY_START),
        "RAMP_END":    fit._seconds(fit.SUPPLY_END),
        "RESET_TIME":  fit._seconds(RESET_TIME),
        "RESET_END":   fit._seconds(RESET_TIME + fit.EDGE_TIME),
        "EDGE":        fit._seconds(fit.EDGE_TIME),
        "VVP":         image.name,
        "STEP":        STEP,
        "MAX_STEP":    MAX_STEP,
        "TRTOL":       TRTOL,
        "STOP_TIME":   fit._seconds(stop),
    }
    return fit.render("settle.cir", folder, values)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_cosim(body, folder, corner):
    """Run the closed-loop deck. Returns the count and the largest of the shim's steps back.

    ngspice can reject a time step after Icarus has run to its end. The shim then reports a
    time reversal and goes on from where Icarus stands, so an input in that step reaches the
    logic late by at most the rejected step. The run fails when one exceeds REVERSAL_LIMIT.
    """
    folder = Path(folder).resolve()
    text = ngspice.compose(body, ngspice.corner_header(folder, corner), ngspice.cell_netlists())
    _, log = ngspice.run(text, folder, Path(body).stem)
    reversals = [float(match[1]) - float(match[2]) for match in REVERSAL.finditer(log)]
    largest = max(reversals, default=0.0)
    if largest > REVERSAL_LIMIT:
        raise ngspice.SimulationError(f"{folder}: Icarus was asked to step back {largest * 1e12:.1f} ps")
    return len(reversals), largest


def run(folder, corner, fitted, tables_folder, lead=LEAD_UI):
    """The closed-loop run and its figures.

    The rows' model is built from the run's own tables, and its slowest pull-in sets the cycle
    limit. The run ends STOP_AFTER logic clocks after the logic declares lock, or at that limit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    presets = model_parameters(fitted, lead)
    _, pull_in, limit = model_limit(tables_folder, presets, lead)
    print(f"note: the model pulls in within {pull_in} cycles, so the run may take {limit} logic clocks.", flush=True)
    image = compile_model(folder, presets, gate_include(folder, stop_timing(fitted)))

    record = folder / "settle_cycles.txt"
    record.unlink(missing_ok=True)
    before = ngspice.child_seconds()
    with progress.follow(record):
        reversals, largest = run_cosim(deck(folder, image, limit - START_CYCLES), folder, corner)
    loop_seconds = ngspice.child_seconds() - before

    figures, simulated = outcome(folder, tables_folder, fitted, fit.vdd_of(corner), limit, lead)
    figures.update({
        "settle_model_pull_in":     pull_in,
        "cpu_seconds_per_cycle":    loop_seconds / simulated,
        "settle_loop_cpu_seconds":  loop_seconds,
        "settle_cosim_reversals":   reversals,
        "settle_cosim_reversal_ps": largest * 1e12,
    })
    return figures


def outcome(folder, tables_folder, fitted, vdd, limit, lead=LEAD_UI):
    """Figures of a finished closed-loop run from its records, and the reference cycles simulated.

    limit counts logic clocks from reset. The rows' model, built from the run's tables in
    tables_folder, is run from the same presets and start error for the agreement figures,
    which are left out when the run has no final in-window run.
    """
    folder = Path(folder)

    # cycles that the logic ran
    record = read_cycles(folder / "settle_cycles.txt")
    running = (record["running"] == 1) & (record["rst_n"] == 1)
    ran = int(np.count_nonzero(running))
    if not JUDGED <= ran <= limit - START_CYCLES:
        raise MeasurementError(f"the logic ran {ran} cycles, {JUDGED} to {limit - START_CYCLES} expected")
    logic_times = record["time_ps"][running] * 1e-12
    logic_error = record["phase_error"][running] / 65536.0
    saturated = record["saturated"][running]
    lock = record["lock"][running]

    # phase error from the reference and CKFB edges
    waves = measure.read_wrdata(folder / "settle_wave.txt")
    reference = measure.edges(waves.time, waves.vector("v(fref)"), vdd / 2, "rising", 0.1 * vdd)
    measured = match_cycles(reference, logic_times)
    edge_error = measure.phase_error(measured, read_edges(folder / "settle_ckfb.txt"), fitted.presets["FCW"] / 65536)

    result = settling(logic_error, edge_error, saturated, lock)
    lock_flags = np.flatnonzero(lock == 1)
    figures = {
        "locked":                      int(result.locked),
        "lock_time_ns":                ((measured[result.lock_index] - measured[0]) * 1e9
                                        if result.lock_index >= 0 else math.nan),
        "final_phase_error_ui":        logic_error[-1],
        "cycles_run":                  ran,
        "settle_cycle_limit":          limit,
        "settle_reference_cycles":     reference.size,
        "settle_start_lead_ui":        result.lead,
        "settle_final_edge_error_ui":  result.edge_error[-1],
        "settle_detector_mismatch_ui": result.mismatch,
        "settle_logic_lock_ns":        ((measured[lock_flags[0]] - measured[0]) * 1e9
                                        if lock_flags.size else math.nan),
        "settle_lock_held":            int(result.held),
        "settle_final_g":              record["g_value"][running][-1] / 1024,
        "settle_final_fine":           record["fine"][running][-1],
    }

    # The model runs from the same start. The code set at the clock before the first running
    # one converts the edge that this clock reads, so it counts among the codes in use.
    # A model that cannot be built leaves the agreement figures out, so their row fails on its
    # own and the lock verdict of the run still stands.
    model, parameters = None, None
    if result.lock_index >= 0:
        converting = record["dtc_code"][np.flatnonzero(running)[0] - 1:]
        try:
            found, model = agreement.from_tables(tables_folder, model_parameters(fitted, lead), result.edge_error,
                                                 result.lock_index, converting, JUDGED)
            parameters = analog.parameters_from_blocks(tables_folder)
        except (MeasurementError, ValueError) as error:
            print(f"note: no agreement figures, the model could not run: {error}")
            model = None
        else:
            figures.update(found)
    else:
        figures.update({"agreement_pct": math.nan, "agreement_floor_pct": math.nan, "agreement_cycles": 0})
    figures.update(spur_figures(fitted, logic_error, model, parameters))
    return figures, reference.size


def spur_figures(fitted, logic_error, model=None, parameters=None):
    """Spur implied by the run's in-lock pattern, and beside it the matched model's and the rows'.

    The matched model's spur takes the same window and the same |L|, so the two differ by their
    patterns alone. Figures that cannot be made read NaN, so their rows fail, and a note says why.
    """
    fcw = fitted.presets["FCW"] / 65536
    gain = run_gain(fitted)
    figures = {
        "settle_spur_pattern_dbc":    math.nan,
        "settle_spur_pattern_ui":     math.nan,
        "settle_spur_loop_gain":      gain,
        "settle_spur_open_loop":      math.nan,
        "settle_spur_model_dbc":      math.nan,
        "settle_spur_model_rows_dbc": math.nan,
        "settle_spur_agreement_db":   math.nan,
    }
    try:
        pattern, tone, magnitude = pattern_spur(logic_error, gain, fcw)
    except ValueError as error:
        print(f"note: no spur figures: {error}")
        return figures
    figures.update({"settle_spur_pattern_dbc": pattern, "settle_spur_pattern_ui": tone,
                    "settle_spur_open_loop": magnitude})
    if model is None or parameters is None:
        return figures
    try:
        matched = pattern_spur(model.trace.phase_error, gain, fcw)[0]
        rows = loop.spur(parameters, fcw)[0]
    except (MeasurementError, ValueError) as error:
        print(f"note: no model spur figures: {error}")
        return figures
    figures.update({"settle_spur_model_dbc": matched, "settle_spur_model_rows_dbc": rows,
                    "settle_spur_agreement_db": pattern - matched})
    return figures


def fitted_figures(fitted):
    phase, clock, fine, local = fitted.phase, fitted.clock, fitted.fine, fitted.local
    period = fit.ckfb_period(fitted.presets["FCW"] / 65536)
    timing = stop_timing(fitted)
    return {
        "settle_band":              fitted.band,
        "settle_fdco_ghz":          fitted.bands[fitted.band] / 1e9,
        "settle_fine_preset":       local.code,
        "settle_fine_chord_preset": fitted.presets["FINE"],
        "settle_fine_lsb_mhz":      fine.lsb / 1e6,
        "settle_fine_inl_mhz":      fine.inl / 1e6,
        "settle_fine_slope_mhz":    local.slope / 1e6,
        "settle_fine_gain_ratio":   local.slope / fine.lsb,
        "settle_fine_offset_mhz":   (local.frequency - 2.0 * fitted.presets["FCW"] / 65536 * fit.F_REF) / 1e6,
        "settle_fdco_preset_ghz":   local.frequency / 1e9,
        "settle_band_step_mhz":     fitted.band_step / 1e6,
        "settle_div_delay_ps":      clock.divider * 1e12,
        "settle_gate_delay_ps":     clock.gate * 1e12,
        "settle_count_delay_ps":    clock.count * 1e12,
        "settle_early_delay_ps":    clock.early * 1e12,
        "settle_dtc_t0_ps":         phase.dtc.t0 * 1e12,
        "settle_dtc_step_ps":       phase.dtc.step * 1e12,
        "settle_dtc_inl_steps":     phase.dtc.inl,
        "settle_g":                 period / phase.dtc.step,
        "settle_tdc_lsb_ps":        phase.tdc.lsb * 1e12,
        "settle_tdc_offset_ps":     phase.tdc.offset * 1e12,
        "settle_tdc_codes_per_ui":  period / phase.tdc.lsb,
        "settle_tdc_fit_points":    phase.tdc.points,
        "settle_stop_path_ps":      phase.stop_path * 1e12,
        "settle_gate_near_ps":      clock.table.delay[0] * 1e12,
        "settle_gate_points":       clock.table.lead.size,
        "settle_gate_boundary_ps":  clock.boundary * 1e12,
        "settle_early_aperture_ps": clock.aperture * 1e12,
        "settle_model_gate_ps":     timing.delay[-1] * 1e12,
        "settle_stop_excess_ps":    timing.excess * 1e12,
        "settle_lock_margin_ps":    timing.margin * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling run at one corner: transistor DTC and TDC, "
                                                 "behavioural DCO, divider and counter fitted at that corner.")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--fcw", type=float, default=fit.FCW, help="frequency control word, 24.4 to 25.6")
    parser.add_argument("--dir")
    arguments = parser.parse_args(argv)
    ngspice.normal_priority()

    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = None if signoff else ngspice.corners()[arguments.corner]
    name = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.dir or ngspice.ROOT / "run" / "settle" / f"settle-{name}")

    print(f"note: corner {name}, FCW {arguments.fcw}. DTC, TDC and the kit buffers at the logic's pins are "
          "transistors.")
    print("note: the DCO, divider, CKFB buffer and counter are behavioural models fitted at this corner.")
    try:
        start, began = ngspice.child_seconds(), time.monotonic()
        fitted = tables.measure_corner(folder / "fit", corner, arguments.fcw)
        fit_seconds = ngspice.child_seconds() - start
        figures = fitted_figures(fitted)
        figures["settle_fit_cpu_seconds"] = fit_seconds
        figures["settle_fit_wall_seconds"] = time.monotonic() - began
        figures.update(run(folder / "loop", corner, fitted, folder / "fit"))
    except (ngspice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    figures["settle_fcw"] = arguments.fcw
    figures["cpu_seconds"] = ngspice.child_seconds()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
