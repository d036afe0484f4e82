# ==============================================================================
# agreement.py : sampled model against the settling run
# ==============================================================================

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import dtc, measure
from ..measure import MeasurementError
from . import analog, loop
from .logic import LogicSettings

PAST_LOCK    = 16        # cycles compared past the first cycle of the final in-window run
HOLD         = 32        # final cycles whose mean is the phase reference, as in the settling run
START_TRIES  = 4
START_SCAN   = 0.01      # UI either way of the last try
START_POINTS = 81
START_MATCH  = 1e-6      # UI


# ------------------------------------------------------------------------------
# Figures on trajectories
# ------------------------------------------------------------------------------

def window(lock_index, cycles, past=PAST_LOCK):
    """Number of cycles compared: from the first to past cycles beyond lock_index."""
    if isinstance(lock_index, bool) or not isinstance(lock_index, (int, np.integer)):
        raise MeasurementError(f"lock index {lock_index!r} is not a cycle number")
    if lock_index < 0:
        raise MeasurementError("the run has no final in-window run, so there is nothing to compare")
    compared = int(lock_index) + past + 1
    if compared > cycles:
        raise MeasurementError(f"the window needs {compared} cycles, the run has {cycles}")
    return compared


def relative(phase, hold=HOLD):
    """Phase less its mean over the final hold cycles."""
    phase = measure._finite(phase, "phase", hold)
    return phase - np.mean(phase[-hold:])


def agreement(model_phase, run_phase, lock_index, past=PAST_LOCK):
    """Largest model-against-run phase difference over the window, in % of the run's first error.

    Returns the figure and the number of cycles compared. Both phases are in UI, one value a
    cycle from the same first cycle, with the same reference.
    """
    model_phase = measure._finite(model_phase, "model phase", 2)
    run_phase = measure._finite(run_phase, "run phase", 2)
    if model_phase.size != run_phase.size:
        raise MeasurementError(f"{model_phase.size} model cycles against {run_phase.size} run cycles")
    compared = window(lock_index, run_phase.size, past)
    first = abs(run_phase[0])
    if first == 0:
        raise MeasurementError("the run starts with no phase error")
    difference = np.max(np.abs(model_phase[:compared] - run_phase[:compared]))
    return float(100 * difference / first), compared


def floor(lsb_ui, first_error):
    """One TDC LSB in % of the run's first phase error."""
    if not (math.isfinite(lsb_ui) and lsb_ui > 0):
        raise MeasurementError(f"TDC LSB {lsb_ui} UI is not a positive number")
    if not (math.isfinite(first_error) and first_error != 0):
        raise MeasurementError(f"first phase error {first_error} UI gives no floor")
    return float(100 * lsb_ui / abs(first_error))


# ------------------------------------------------------------------------------
# The rows' model from a run's own tables
# ------------------------------------------------------------------------------

def settings(presets):
    """Logic presets as a loop run's logic got them."""
    absent = [name for name in ("FCW", "BAND", "FINE", "G", "GEAR", "DCO_NORM", "TDC_NORM", "START_CYCLES",
                                "LOCK_CYCLES") if name not in presets]
    if absent:
        raise MeasurementError(f"the run's presets hold no {', '.join(absent)}")
    return LogicSettings(fcw=int(presets["FCW"]), band_preset=int(presets["BAND"]), fine_preset=int(presets["FINE"]),
                         g_preset=int(presets["G"]), gear_preset=bool(presets["GEAR"]),
                         dco_norm=int(presets["DCO_NORM"]), tdc_norm=int(presets["TDC_NORM"]),
                         start_cycles=int(presets["START_CYCLES"]), lock_cycles=int(presets["LOCK_CYCLES"]))


class ModelRun(NamedTuple):
    phase: np.ndarray       # UI, positive while the DCO lags, less its final mean
    start_phase: float      # CKV cycles at the first logic clock
    trace: loop.Run


def model_run(analog_parameters, logic_settings, cycles, start_phase, hold=HOLD):
    """The model's unquantised phase error over its running cycles.

    The model's logic starts from reset, so it runs start_cycles clocks before the one that
    aligns, as the settling run's logic does after rst_n.
    """
    before = logic_settings.start_cycles
    trace = loop.run(analog_parameters, logic_settings, before + cycles, start_phase)
    phase = relative(-trace.output_phase[before:], hold)
    return ModelRun(phase, start_phase, trace)


def matched_run(analog_parameters, logic_settings, first_error, cycles, hold=HOLD):
    """Model run whose first phase error is nearest the run's, and its miss in UI.

    Before the logic aligns, the DCO runs at its preset, so the first error falls by half a UI
    for each CKV cycle added to the start phase. The start is first moved by the miss of each
    of START_TRIES tries, taken within half a UI. The reference, the final mean, then still
    moves with the start by a fraction of a TDC LSB, because the loop settles into one of
    several quantised limit cycles, so starts across START_SCAN either way are tried and the
    closest is kept.
    """
    def miss_of(found):
        return found.phase[0] - first_error

    start = 0.0
    for _ in range(START_TRIES):
        miss = miss_of(model_run(analog_parameters, logic_settings, cycles, start, hold))
        start = (start + 2.0 * (miss - math.floor(miss + 0.5))) % 2.0

    best = None
    for offset in np.linspace(-START_SCAN, START_SCAN, START_POINTS):
        found = model_run(analog_parameters, logic_settings, cycles, (start + 2.0 * offset) % 2.0, hold)
        if best is None or abs(miss_of(found)) < abs(miss_of(best)):
            best = found
        if abs(miss_of(best)) <= START_MATCH:
            break
    return best, miss_of(best)


def pull_in(analog_parameters, logic_settings, first_error, cycles):
    """Running cycles before the in-window run after which the model's logic declares lock,
    from the start matched to first_error (UI, positive while the DCO lags)."""
    model, _ = matched_run(analog_parameters, logic_settings, first_error, cycles)
    flags = np.flatnonzero(model.trace.lock[logic_settings.start_cycles:] > 0)
    if flags.size == 0:
        raise MeasurementError(f"the model from {first_error:+.3f} UI declares no lock in {cycles} cycles")
    return int(flags[0]) - (logic_settings.lock_cycles - 1)


def converted_codes(folder):
    """DTC codes that a run's DTC table converted."""
    return set(np.asarray(dtc.read_table(Path(folder) / "dtc").codes, dtype=int).tolist())


def from_tables(folder, presets, run_phase, lock_index, codes_used=None, hold=HOLD):
    """Agreement figures of a loop run against the rows' model built from the run's own tables.

    folder holds the run's dco, dtc, tdc and counter tables, which are read by the same code as
    the blocks bench's. run_phase is the run's phase error from its edges, less its mean over
    the final hold cycles, one value a running cycle. codes_used, when given, are the DTC codes
    the run's logic set, and each must have been converted.
    """
    run_phase = measure._finite(run_phase, "run phase", hold)
    parameters = analog.parameters_from_blocks(folder)
    if codes_used is not None:
        missing = sorted(set(np.asarray(codes_used, dtype=int).tolist()) - converted_codes(folder))
        if missing:
            raise MeasurementError(f"the run used DTC codes {missing}, which its table did not convert")
    model, miss = matched_run(parameters, settings(presets), run_phase[0], run_phase.size, hold)
    pct, compared = agreement(model.phase, run_phase, lock_index)
    lsb = parameters.tdc_lsb * presets["FCW"] / 65536 * parameters.reference_hz
    return {
        "agreement_pct":           pct,
        "agreement_floor_pct":     floor(lsb, run_phase[0]),
        "agreement_cycles":        compared,
        "agreement_start_phase":   model.start_phase,
        "agreement_start_miss_ui": miss,
    }, model
