# ==============================================================================
# loop.py : closed-loop runs and rows of the sampled model
# ==============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import MeasurementError
from . import analog, spectrum, transfer
from .logic import LogicSettings, LoopLogic, fcw_word, g_from_word, g_word, ui_from_word

FCW_SPUR        = 25.125
G_OFF           = 0.30                      # start error of G, either sign
LOCK_LIMIT      = 15e-6                     # s
RUN_CYCLES      = 3750                      # twice the lock limit
SETTLE_CYCLES   = 4096
SPUR_CYCLES     = 8192
FINE_MID        = 128
START_PHASE     = 0.37                      # CKV cycles at the first logic clock
LATENCY         = 1.5                       # reference cycles, edge to the code's mid-interval
SLOPE_CODES     = 16                        # half width of the local fine slope
TDC_CENTRE      = slice(4, 12)              # thresholds of the levels around mid-scale
FRACTIONS       = (0.05, 0.15, 0.25, 0.35, 0.45)
DCO_NORM_SCALE  = 128                       # fine codes per reference-normalised CKV step, 2^-6
TDC_NORM_SCALE  = 1 << 16                   # UI, 2^-16


# ------------------------------------------------------------------------------
# Calibrated settings
# ------------------------------------------------------------------------------

def target_frequency(fcw, parameters):
    """CKV frequency at which the loop locks."""
    return 2.0 * fcw * parameters.reference_hz


def preset_band(parameters, fcw):
    """The band whose mid-scale fine code lies nearest the target, as the band search leaves it."""
    target = target_frequency(fcw, parameters)
    bands = [band for band in range(len(parameters.band_low))
             if np.isfinite(parameters.band_low[band]) or band == parameters.fine_band]
    middle = [parameters.frequency(band, FINE_MID) for band in bands]
    return bands[int(np.argmin(np.abs(np.array(middle) - target)))]


def nearest_fine(parameters, band, fcw):
    """The fine code whose frequency lies nearest the target in a band."""
    target = target_frequency(fcw, parameters)
    codes = np.arange(analog.dco.FINE_TOP + 1)
    return int(codes[np.argmin([abs(parameters.frequency(band, code) - target) for code in codes])])


def local_fine_step(parameters, band, fine):
    """CKV step of one fine code around a code, from the chord over SLOPE_CODES either side."""
    low = max(int(round(fine)) - SLOPE_CODES, 0)
    high = min(int(round(fine)) + SLOPE_CODES, analog.dco.FINE_TOP)
    return (parameters.frequency(band, high) - parameters.frequency(band, low)) / (high - low)


def tracking_gains():
    """Proportional and integral gains of the logic's tracking gear, as fractions."""
    defaults = LogicSettings(fcw=0, band_preset=0, fine_preset=0, g_preset=0, gear_preset=False,
                             dco_norm=0, tdc_norm=0)
    return defaults.alpha_track / 4096, defaults.rho_track / 4096


def codes_in_use(parameters, fcw, d_offset=1):
    """DTC codes that one CKV/2 period spans from the offset code, by the end-point step."""
    period = 1.0 / (fcw * parameters.reference_hz)
    return np.arange(d_offset, min(d_offset + int(math.ceil(period / parameters.dtc_step)) + 1, parameters.dtc_codes))


def band_lsb(parameters, band):
    """CKV step of one fine code in a band, as the DCO gain calibration measures it.

    A loop run's table holds the fine band through its fine runs alone, so there the step
    is the measured fine LSB.
    """
    if not (np.isfinite(parameters.band_low[band]) and np.isfinite(parameters.band_high[band])):
        if band != parameters.fine_band:
            raise MeasurementError(f"band {band} was not run")
        return parameters.fine_lsb
    return (parameters.band_high[band] - parameters.band_low[band]) / analog.dco.FINE_TOP


def true_g(parameters, fcw, d_offset=1):
    """DTC steps in one CKV/2 period, from the slope of the delays over the codes in use."""
    period = 1.0 / (fcw * parameters.reference_hz)
    used = codes_in_use(parameters, fcw, d_offset)
    if used.size < 2:
        raise MeasurementError("fewer than two DTC codes are in use")
    slope = np.polyfit(used, parameters.dtc_delays[used], 1)[0]
    if not slope > 0:
        raise MeasurementError("the DTC delay does not rise with the code")
    return period / slope


def tdc_norm(parameters, fcw):
    return int(round(TDC_NORM_SCALE * parameters.tdc_lsb * fcw * parameters.reference_hz))


def dco_norm(parameters, band):
    return int(round(DCO_NORM_SCALE * parameters.reference_hz / band_lsb(parameters, band)))


def settings(parameters, fcw, g_start, tracking=False, fine=FINE_MID):
    band = preset_band(parameters, fcw)
    return LogicSettings(fcw=fcw_word(fcw), band_preset=band, fine_preset=int(fine), g_preset=g_word(g_start),
                         gear_preset=bool(tracking), dco_norm=dco_norm(parameters, band),
                         tdc_norm=tdc_norm(parameters, fcw))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    edge_error: np.ndarray       # UI, from the analog part
    phase_error: np.ndarray      # UI, as the logic reads it
    output_phase: np.ndarray     # UI of CKV/2 at each FREF rise, less FCW a cycle
    g_value: np.ndarray
    fine: np.ndarray
    lock: np.ndarray
    tracking: np.ndarray


def run(parameters, logic_settings, cycles, start_phase=START_PHASE, stop_at_lock=False):
    """Close the loop for a number of reference cycles, the analog part between logic clocks."""
    logic = LoopLogic(logic_settings)
    blocks = analog.AnalogPart(parameters, start_phase)
    fcw = logic_settings.fcw / (1 << 16)
    names = ("edge_error", "phase_error", "output_phase", "g_value", "fine", "lock", "tracking")
    record = {name: [] for name in names}

    outputs = logic.outputs()
    for cycle in range(cycles):
        conversion = blocks.cycle(outputs.dtc_code, outputs.band, outputs.fine)
        outputs = logic.clock(conversion.tdc_q, conversion.count, conversion.early)

        ideal = fcw * cycle
        whole = math.floor(ideal)
        record["edge_error"].append(conversion.edge_error)
        record["phase_error"].append(ui_from_word(outputs.phase_error))
        record["output_phase"].append((conversion.feedback_cycles - whole) + conversion.feedback_fraction - (ideal - whole))
        record["g_value"].append(g_from_word(outputs.g_value))
        record["fine"].append(outputs.fine)
        record["lock"].append(outputs.lock)
        record["tracking"].append(outputs.tracking)
        if stop_at_lock and outputs.lock:
            break
    return Run(**{name: np.array(values, dtype=float) for name, values in record.items()})


def lock_cycle(trace):
    """First cycle at which the logic declares lock, or None."""
    found = np.flatnonzero(trace.lock > 0)
    return int(found[0]) if found.size else None


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def acquisition(parameters, fcw, signs=(+1, -1)):
    """Lock time and G error from preset band codes, G started off by G_OFF either way."""
    reference_period = 1.0 / parameters.reference_hz
    expected = true_g(parameters, fcw)
    results = []
    for sign in signs:
        trace = run(parameters, settings(parameters, fcw, expected * (1 + sign * G_OFF)), RUN_CYCLES,
                    stop_at_lock=True)
        found = lock_cycle(trace)
        at = found if found is not None else len(trace.lock) - 1
        results.append({
            "locked":     found is not None,
            "lock_time":  (at + 1) * reference_period,
            "g_error":    abs(trace.g_value[at] - expected) / expected,
            "edge_error": float(trace.edge_error[at]),
        })
    return results


def spur(parameters, fcw=FCW_SPUR):
    """Fractional spur of the lane clock and of the DCO, from a noiseless run in lock."""
    expected = true_g(parameters, fcw)
    fine = nearest_fine(parameters, preset_band(parameters, fcw), fcw)
    trace = run(parameters, settings(parameters, fcw, expected, tracking=True, fine=fine),
                SETTLE_CYCLES + SPUR_CYCLES)
    phase = trace.output_phase[SETTLE_CYCLES:]
    offset = (fcw % 1.0) * parameters.reference_hz
    lane = spectrum.spur_dbc(phase, offset, parameters.reference_hz)
    return lane, lane + 20 * math.log10(2.0), trace


def loop_gain(parameters, fcw, fine):
    """Actual over calibrated gain of the DCO and the detector at the fine code of lock.

    The detector's gain is the TDC's times the slope of lead + gate(lead) at the lock lead,
    because the stop gate's delay moves with the lead.
    """
    band = preset_band(parameters, fcw)
    local = local_fine_step(parameters, band, fine)
    calibrated = DCO_NORM_SCALE * parameters.reference_hz / dco_norm(parameters, band)
    dco_ratio = local / calibrated

    centre = np.diff(parameters.tdc_thresholds[TDC_CENTRE]).mean()
    tdc_ratio = (tdc_norm(parameters, fcw) / TDC_NORM_SCALE) / (centre * fcw * parameters.reference_hz)
    tdc_ratio *= parameters.detector_slope
    return dco_ratio * tdc_ratio, dco_ratio, tdc_ratio


def figures(parameters, fcw=FCW_SPUR):
    """Every model figure of one corner."""
    alpha, rho = tracking_gains()

    lane, dco_side, trace = spur(parameters, fcw)
    fine = float(np.mean(trace.fine[SETTLE_CYCLES:]))
    gain, dco_ratio, tdc_ratio = loop_gain(parameters, fcw, fine)

    values = {
        "model_g_true":           true_g(parameters, fcw),
        "model_loop_gain":        gain,
        "model_dco_gain_ratio":   dco_ratio,
        "model_tdc_gain_ratio":   tdc_ratio,
        "model_detector_slope":   parameters.detector_slope,
        "model_lock_lead_ps":     parameters.lock_lead * 1e12,
        "model_lock_fine":        fine,
        "bandwidth_mhz":          transfer.bandwidth_hz(alpha, rho, LATENCY, gain, parameters.reference_hz) / 1e6,
        "peaking_db":             transfer.peaking_db(alpha, rho, LATENCY, gain, parameters.reference_hz),
        "spur_dbc":               lane,
        "spur_dco_dbc":           dco_side,
    }

    starts = acquisition(parameters, fcw)
    values["model_locked"] = float(all(start["locked"] for start in starts))
    values["lock_time_us"] = max(start["lock_time"] for start in starts) * 1e6
    values["g_error_pct"] = max(start["g_error"] for start in starts) * 100
    for name, start in zip(("high", "low"), starts):
        values[f"lock_time_us_g_{name}"] = start["lock_time"] * 1e6
        values[f"g_error_pct_g_{name}"] = start["g_error"] * 100
        values[f"lock_edge_error_ui_g_{name}"] = start["edge_error"]

    worst = 0.0
    for fraction in FRACTIONS:
        for start in acquisition(parameters, math.floor(fcw) + fraction):
            worst = max(worst, start["g_error"] if start["locked"] else math.inf)
    values["g_error_fraction_pct"] = worst * 100
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m arlinq.model.loop BLOCKS_FOLDER")
        return 2
    try:
        values = figures(analog.parameters_from_blocks(Path(argv[0])))
    except (MeasurementError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
