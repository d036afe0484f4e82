# ==============================================================================
# noise.py : lane clock jitter of the loop by source
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

from ..measure import MeasurementError
from . import analog, loop, transfer

BAND_LOW     = 10e3
BAND_HIGH    = 62.5e6
GRID_POINTS  = 4000
RESIDUE_GRID = 4001
FCW          = 25.125
SOURCES      = ("tdc", "dtc", "dco", "dsm")


class Sources(NamedTuple):
    """Noise of each source as the loop sees it, all in seconds of the output edge."""

    tdc_variance: float      # s^2 a reference sample, white
    dtc_variance: float      # s^2 a reference sample, white
    dtc_flicker: float       # s^2, so the PSD is dtc_flicker / f
    dco_white: float         # rad^2 Hz of CKV, so S_phi = dco_white / f^2 + dco_flicker / f^3
    dco_flicker: float       # rad^2 Hz^2 of CKV
    dsm_step: float          # Hz of CKV, one fine code
    ckv_hz: float

    def check(self):
        for name, value in self._asdict().items():
            if not (math.isfinite(value) and value >= 0):
                raise MeasurementError(f"noise source {name} = {value} is not finite and positive")
        if not self.ckv_hz > 0:
            raise MeasurementError("the CKV frequency must be positive")


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def closed_loop(frequencies, alpha, rho, latency, gain, reference_hz):
    """H at the frequencies, refused for a loop that is not stable."""
    if not transfer.stable(alpha, rho, latency, gain):
        raise ValueError(f"the loop is unstable (alpha {alpha}, rho {rho}, latency {latency}, gain {gain})")
    return transfer.closed_loop(frequencies, alpha, rho, latency, gain, reference_hz)


def grid(low=BAND_LOW, high=BAND_HIGH):
    return np.geomspace(low, high, GRID_POINTS)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def tdc_quantisation(parameters, fcw, d_offset=1):
    """Variance (s^2) of the TDC reading against the interval, for a residue spread evenly
    over the DTC step of the codes in use, read with the calibrated LSB."""
    lane_period = 1.0 / (fcw * parameters.reference_hz)
    step = lane_period / loop.true_g(parameters, fcw, d_offset)
    lsb = loop.tdc_norm(parameters, fcw) / loop.TDC_NORM_SCALE * lane_period
    if not lsb > 0:
        raise MeasurementError("the calibrated TDC LSB is not positive")
    intervals = parameters.tdc_centre + step * (np.arange(RESIDUE_GRID) + 0.5) / RESIDUE_GRID - step / 2
    levels = np.searchsorted(parameters.tdc_thresholds, intervals, side="right")
    if levels.min() == 0 or levels.max() == analog.TDC_LEVELS:
        raise MeasurementError("the residue of the codes in use runs past the TDC range")
    error = intervals - (parameters.tdc_centre + (levels - analog.TDC_MID) * lsb)
    return float(np.var(error))


def spectra(sources, frequencies, reference_hz):
    """One-sided PSD (s^2/Hz) of the output edge time of each source before the loop."""
    sources.check()
    frequencies = np.asarray(frequencies, dtype=float)
    radians = 2 * math.pi * sources.ckv_hz
    delay = np.abs(1 - np.exp(-2j * math.pi * frequencies / reference_hz)) ** 2
    dsm_phase = (2 * math.pi * sources.dsm_step / reference_hz) ** 2 / 12 * (2 / reference_hz) * delay
    return {
        "tdc": np.full(frequencies.shape, 2 * sources.tdc_variance / reference_hz),
        "dtc": 2 * sources.dtc_variance / reference_hz + sources.dtc_flicker / frequencies,
        "dco": (sources.dco_white / frequencies ** 2 + sources.dco_flicker / frequencies ** 3) / radians ** 2,
        "dsm": dsm_phase / radians ** 2,
    }


def output_spectra(sources, alpha, rho, latency, gain, reference_hz, frequencies):
    """Output edge-time PSD of each source: the detector side through |H|^2, the DCO side through |1 - H|^2."""
    closed = closed_loop(frequencies, alpha, rho, latency, gain, reference_hz)
    low_pass, high_pass = np.abs(closed) ** 2, np.abs(1 - closed) ** 2
    before = spectra(sources, frequencies, reference_hz)
    return {name: before[name] * (low_pass if name in ("tdc", "dtc") else high_pass) for name in SOURCES}


def jitter(sources, alpha, rho, latency, gain, reference_hz, low=BAND_LOW, high=BAND_HIGH):
    """RMS output jitter (s) of each source and of all, integrated from low to high."""
    frequencies = grid(low, high)
    found = output_spectra(sources, alpha, rho, latency, gain, reference_hz, frequencies)
    result = {name: math.sqrt(np.trapezoid(psd, frequencies)) for name, psd in found.items()}
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def lane_phase_noise(sources, alpha, rho, latency, gain, reference_hz, frequencies):
    """Single-sideband phase noise (dBc/Hz) of the lane clock, CKV/2, by source and in all."""
    found = output_spectra(sources, alpha, rho, latency, gain, reference_hz, np.asarray(frequencies, dtype=float))
    radians = math.pi * sources.ckv_hz
    found["total"] = sum(found.values())
    # A source set to zero reads as minus infinity, not as a warning.
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(psd * radians ** 2 / 2) for name, psd in found.items()}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def figures(parameters, fcw, fine, dco_white, dco_flicker, dtc_white, dtc_flicker):
    """Jitter of the lane clock at one corner, in all and by source (ps)."""
    band = loop.preset_band(parameters, fcw)
    gain = loop.loop_gain(parameters, fcw, fine)[0]
    alpha, rho = loop.tracking_gains()
    sources = Sources(tdc_variance=tdc_quantisation(parameters, fcw), dtc_variance=dtc_white,
                      dtc_flicker=dtc_flicker, dco_white=dco_white, dco_flicker=dco_flicker,
                      dsm_step=loop.local_fine_step(parameters, band, fine), ckv_hz=parameters.frequency(band, fine))
    found = jitter(sources, alpha, rho, loop.LATENCY, gain, parameters.reference_hz)
    values = {"jitter_ps": found["total"] * 1e12}
    for name in SOURCES:
        values[f"jitter_{name}_ps"] = found[name] * 1e12
    return values
