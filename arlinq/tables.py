# ==============================================================================
# tables.py : block tables of a loop run at one corner
# ==============================================================================

from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import counter, dco, dtc, fit, ngspice, tdc
from .measure import MeasurementError

# ------------------------------------------------------------------------------
# Loop-run tables
# ------------------------------------------------------------------------------

class PhaseFit(NamedTuple):
    dtc: fit.DtcFit
    tdc: fit.TdcFit
    stop_path: float                 # s, STOP driver input crossing to STOP
    dtc_delays: np.ndarray = None    # s, FREF to FREF_DLY of every code, converted or from the line
    dtc_converted: np.ndarray = None # codes converted by the DTC deck
    tdc_thresholds: np.ndarray = None


class Fit(NamedTuple):
    band: int
    bands: dict
    band_step: float
    fine: fit.FineFit
    clock: counter.CounterTable
    phase: PhaseFit
    presets: dict
    local: fit.FineLocal = None


def phase_fit(delays, quantiser, buffer=0.0):
    """The DTC line and the TDC line and thresholds of the loop from the two block tables.

    The loop runs time FREF at the reference buffer's input, so buffer, that buffer's delay,
    is added to every DTC delay.
    """
    shifted = delays._replace(delays=np.asarray(delays.delays) + buffer, t0=delays.t0 + buffer,
                              top_delay=delays.top_delay + buffer)
    return PhaseFit(fit.DtcFit(shifted.t0, shifted.step, shifted.inl),
                    fit.TdcFit(quantiser.lsb, quantiser.offset, fit.TDC_LEVELS),
                    quantiser.stop_path, dtc.code_delays(shifted, fit.DTC_STAGES), np.asarray(shifted.codes),
                    np.asarray(quantiser.thresholds))


def dco_fit(bank):
    """Fine line and local slope at the preset over the fine runs of a DCO table, and the
    band frequencies at mid-scale FINE that were run."""
    fine = fit.fine_fit(bank.fine_codes, bank.fine_frequencies)
    local = fit.fine_local(bank.fine_codes, bank.fine_frequencies, bank.preset)
    bands = {band: float(frequency) for band, frequency in enumerate(bank.band_middle) if np.isfinite(frequency)}
    return fine, local, bands


def band_step(bands):
    """Mean frequency step of one band code over the bands run at mid-scale FINE."""
    if len(bands) < 2:
        raise MeasurementError("a band step needs two bands")
    codes = sorted(bands)
    return fit.line_fit(codes, [bands[code] for code in codes], "band sweep").slope


def clock_chain(dco_folder, counter_folder, corner=None, fcw=fit.FCW):
    """The DCO as the loop loads it, with the divider, then the counter at its preset codes."""
    bank = dco.characterise(dco_folder, corner, fcw, load="divider")
    return bank, counter.characterise(counter_folder, corner, band=bank.band, fine=bank.preset, fcw=fcw)


def measure_corner(folder, corner=None, fcw=fit.FCW):
    """Every table of the settling run at one corner, each block in its own subfolder.

    The DCO is characterised as the loop loads it, with the divider, and the counter at the
    preset codes that this gives. The DTC and the TDC share no deck with them, so the three
    chains run side by side.
    """
    folder = Path(folder)
    (bank, clock), delays, quantiser = ngspice.side_by_side(
        lambda: clock_chain(folder / "dco", folder / "counter", corner, fcw),
        lambda: dtc.characterise(folder / "dtc", corner),
        lambda: tdc.characterise(folder / "tdc", corner))
    phase = phase_fit(delays, quantiser, dtc.buffer_delay(folder / "dtc"))
    fine, local, bands = dco_fit(bank)
    words = fit.presets(fine, phase.dtc, phase.tdc, fcw)
    return Fit(bank.band, bands, band_step(bands), fine, clock, phase, words, local)
