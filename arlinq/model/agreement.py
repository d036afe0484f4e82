# ==============================================================================
# agreement.py : sampled model against the settling run
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

from .. import counter, fit, measure
from ..measure import MeasurementError
from . import analog, loop
from .logic import LogicSettings

PAST_LOCK    = 16        # cycles compared past the first cycle of the final in-window run
HOLD         = 64        # final cycles whose mean is the phase reference, as in the settling run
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
# Model from the settling fit
# ------------------------------------------------------------------------------

def _given(value):
    """A real parameter as Icarus received it, at 12 significant digits."""
    return float(f"{value:.12g}")


def parameters(fitted, presets, lock_lead):
    """Analog tables that reproduce the settling run's own blocks.

    Every band gets the run's straight DCO line, with the fine slope taken at the preset, so
    any band and fine code give the behavioural DCO's frequency. The stop delay is the gate
    delay at the lead at which the loop locks.
    """
    phase, clock = fitted.phase, fitted.clock
    if phase.dtc_delays is None or phase.tdc_thresholds is None:
        raise MeasurementError("the settling fit holds no DTC delay table or TDC thresholds")
    if clock.table is None:
        raise MeasurementError("the clock path fit has no gate-delay table")

    band0, band_step, slope = (_given(presets[name]) for name in ("F_BAND0", "F_BAND_STEP", "K_FINE"))
    low = band0 + band_step * np.arange(analog.dco.BANDS)
    high = low + slope * analog.dco.FINE_TOP
    band = int(presets["BAND"])
    return analog.AnalogParameters(
        band_low=low, band_high=high, fine_codes=[0, analog.dco.FINE_TOP],
        fine_frequencies=[low[band], high[band]], fine_band=band,
        dtc_delays=phase.dtc_delays, tdc_thresholds=phase.tdc_thresholds,
        stop_delay=float(counter.table_delay(clock.table, lock_lead)),
        divider_delay=_given(presets["DIV_DELAY_PS"]) * 1e-12, reference_hz=1.0 / fit.REF_PERIOD,
        boundary=clock.boundary, aperture=clock.aperture)


def settings(presets):
    """Logic presets as the settling run's logic got them."""
    return LogicSettings(fcw=int(presets["FCW"]), band_preset=int(presets["BAND"]), fine_preset=int(presets["FINE"]),
                         g_preset=int(presets["G"]), gear_preset=bool(presets["GEAR"]),
                         dco_norm=int(presets["DCO_NORM"]), tdc_norm=int(presets["TDC_NORM"]),
                         start_cycles=int(presets["START_CYCLES"]))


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


def from_fit(fitted, presets, lock_lead, run_phase, lock_index, codes_used=None, hold=HOLD):
    """Agreement figures of a settling run against the model built from its own fit.

    run_phase is the run's phase error from its edges, less its mean over the final hold
    cycles, one value a running cycle. codes_used, when given, are the DTC codes the run's
    logic set, and each must have been converted by the fit.
    """
    run_phase = measure._finite(run_phase, "run phase", hold)
    if codes_used is not None:
        converted = set(np.asarray(fitted.phase.dtc_converted).tolist())
        missing = sorted(set(np.asarray(codes_used, dtype=int).tolist()) - converted)
        if missing:
            raise MeasurementError(f"the run used DTC codes {missing}, which the fit did not convert")
    model, miss = matched_run(parameters(fitted, presets, lock_lead), settings(presets), run_phase[0], run_phase.size,
                              hold)
    pct, compared = agreement(model.phase, run_phase, lock_index)
    lsb = fitted.phase.tdc.lsb / fit.ckfb_period(presets["FCW"] / 65536)
    return {
        "agreement_pct":         pct,
        "agreement_floor_pct":   floor(lsb, run_phase[0]),
        "agreement_cycles":      compared,
        "agreement_start_phase": model.start_phase,
        "agreement_start_miss_ui": miss,
    }, model
