# ==============================================================================
# analog.py : DCO, divider, counter, DTC and TDC at the reference rate
# ==============================================================================

import dataclasses
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import counter, dco, dtc, measure, tdc
from ..measure import MeasurementError

REFERENCE_HZ  = 125e6
DTC_STAGES    = dtc.STAGES
TDC_LEVELS    = tdc.CODES
TDC_MID       = 8
COUNT_MODULUS = measure.JOHNSON_MODULUS

BLOCKS        = ("dco", "dtc", "tdc", "counter")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _table(value, what, size=None):
    array = np.array(value, dtype=float)
    if array.ndim != 1 or (size is not None and array.size != size):
        raise MeasurementError(f"{what}: {array.size} values, {size} expected")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: not finite at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    array.flags.writeable = False
    return array


def _band_table(value, what):
    """A band table, NaN where a band was not run."""
    array = np.array(value, dtype=float)
    if array.shape != (dco.BANDS,):
        raise MeasurementError(f"{what}: {array.size} values, {dco.BANDS} expected")
    if np.any(np.isinf(array)):
        raise MeasurementError(f"{what}: infinite at band {int(np.flatnonzero(np.isinf(array))[0])}")
    array.flags.writeable = False
    return array


@dataclasses.dataclass(frozen=True)
class AnalogParameters:
    """Measured tables of the analog blocks at one corner, in Hz and seconds.

    A band table holds NaN at both ends of a band that was not run. A bench that only searches
    the bands knows the fine band through its fine runs alone. The model then keeps to that
    band, and beyond the codes run it follows the chord through them, as the settling run's
    behavioural DCO follows one line.
    """

    band_low:         np.ndarray     # CKV at FINE 0, by band
    band_high:        np.ndarray     # CKV at FINE 255, by band
    fine_codes:       np.ndarray     # codes measured in fine_band, rising
    fine_frequencies: np.ndarray
    fine_band:        int
    dtc_delays:       np.ndarray     # FREF to FREF_DLY, codes 0 to 39
    tdc_thresholds:   np.ndarray     # START to STOP at which level k + 1 is reached
    stop_delay:       float          # CKFB rise to CK_TDC
    divider_delay:    float          # CKV rise to CKFB rise
    reference_hz:     float = REFERENCE_HZ
    boundary:         float = 0.0    # a CKFB rise this far before FREF_DLY is still the watched one
    aperture:         float = 0.0    # EARLY reads 1 when the watched rise leads FREF_DLY by this or more

    def __post_init__(self):
        def put(name, value):
            object.__setattr__(self, name, value)

        put("band_low", _band_table(self.band_low, "band table at FINE 0"))
        put("band_high", _band_table(self.band_high, "band table at FINE 255"))
        put("fine_codes", _table(self.fine_codes, "fine step codes"))
        put("fine_frequencies", _table(self.fine_frequencies, "fine step frequencies", self.fine_codes.size))
        put("dtc_delays", _table(self.dtc_delays, "DTC delays", DTC_STAGES))
        put("tdc_thresholds", _table(self.tdc_thresholds, "TDC thresholds", TDC_LEVELS))
        for name in ("stop_delay", "divider_delay", "reference_hz", "boundary", "aperture"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            put(name, value)

        codes = self.fine_codes
        if codes.size < 2 or codes[0] < 0 or codes[-1] > dco.FINE_TOP or np.any(np.diff(codes) <= 0):
            raise MeasurementError(f"fine step codes {codes.tolist()} do not rise within 0 to {dco.FINE_TOP}")
        if not self.fine_frequencies[-1] > self.fine_frequencies[0]:
            raise MeasurementError("the fine step frequency at the last code is not above that at the first")
        run = np.isfinite(self.band_low)
        if np.any(run != np.isfinite(self.band_high)):
            raise MeasurementError(f"band {int(np.flatnonzero(run != np.isfinite(self.band_high))[0])} "
                                   "has one end only")
        if np.any(self.band_high[run] <= self.band_low[run]):
            raise MeasurementError(f"band {int(np.flatnonzero(run & ~(self.band_high > self.band_low))[0])} "
                                   "does not rise from FINE 0 to FINE 255")
        if not 0 <= self.fine_band < dco.BANDS:
            raise MeasurementError(f"fine step band {self.fine_band} is not a band")
        if run[self.fine_band] and (codes[0] != 0 or codes[-1] != dco.FINE_TOP):
            raise MeasurementError(f"fine step codes {codes.tolist()} of a band with both ends run do not "
                                   f"rise from 0 to {dco.FINE_TOP}")
        if np.any(self.dtc_delays <= 0):
            raise MeasurementError("a DTC delay is not positive")
        if np.any(np.diff(self.tdc_thresholds) < 0) or self.tdc_thresholds[0] <= 0:
            raise MeasurementError("the TDC thresholds are not positive and rising")
        if self.stop_delay < 0 or self.divider_delay < 0 or self.reference_hz <= 0:
            raise MeasurementError("stop delay, divider delay and reference must not be negative")
        if self.boundary > 0:
            raise MeasurementError(f"the stop-gate boundary ({self.boundary:.3g} s) must not be positive")

    def frequency(self, band, fine):
        """CKV frequency at a band and fine code. Every band takes the fine shape of the
        measured band, scaled to its own range, so the local slopes of the steps are kept."""
        band, fine = int(band), int(fine)
        if not (0 <= band < dco.BANDS and 0 <= fine <= dco.FINE_TOP):
            raise ValueError(f"band {band} or fine code {fine} out of range")
        codes, measured = self.fine_codes, self.fine_frequencies
        if not np.isfinite(self.band_low[band]):
            if band != self.fine_band:
                raise ValueError(f"band {band} was not run")
            if codes[0] <= fine <= codes[-1]:
                return float(np.interp(fine, codes, measured))
            end = 0 if fine < codes[0] else -1
            return float(measured[end] + (fine - codes[end]) * self.fine_lsb)
        shape = (np.interp(fine, codes, measured) - measured[0]) / (measured[-1] - measured[0])
        return float(self.band_low[band] + (self.band_high[band] - self.band_low[band]) * shape)

    @property
    def dtc_step(self):
        return (self.dtc_delays[-1] - self.dtc_delays[0]) / (DTC_STAGES - 1)

    @property
    def tdc_lsb(self):
        return (self.tdc_thresholds[-1] - self.tdc_thresholds[0]) / (TDC_LEVELS - 1)

    @property
    def tdc_centre(self):
        """START to STOP interval at the middle of the reading that the logic takes as zero."""
        return (self.tdc_thresholds[TDC_MID - 1] + self.tdc_thresholds[TDC_MID]) / 2

    @property
    def fine_lsb(self):
        """Mean fine step over the codes run in the measured band."""
        return (self.fine_frequencies[-1] - self.fine_frequencies[0]) / (self.fine_codes[-1] - self.fine_codes[0])


# ------------------------------------------------------------------------------
# Intake from a blocks bench folder
# ------------------------------------------------------------------------------

def dco_tables(folder):
    """Band table and fine runs of a DCO table, with the band ends at FINE 0 and 255 where
    they were run.

    The fine runs lie 16 codes either side of the preset in the preset band, so the model's
    fine shape between them is the bank's own, and a chord from the band ends elsewhere. A
    table from a band search holds no band ends, and the model keeps to its fine runs.
    """
    table = dco.read_table(folder)
    low, high = np.asarray(table.band_low, dtype=float), np.asarray(table.band_high, dtype=float)
    if np.any(np.isfinite(low) != np.isfinite(high)):
        raise MeasurementError(f"{folder}: the DCO table does not hold both ends of every band it ran")
    band = int(table.band)
    points = {0: low[band], dco.FINE_TOP: high[band]} if np.isfinite(low[band]) else {}
    points.update({int(code): float(frequency) for code, frequency in zip(table.fine_codes, table.fine_frequencies)})
    codes = np.array(sorted(points), dtype=float)
    return low, high, codes, np.array([points[int(code)] for code in codes]), band


def dtc_delays(folder):
    """Delay of every DTC code, converted or from the line through codes 0 to 19."""
    return dtc.code_delays(dtc.read_table(folder), DTC_STAGES)


def tdc_thresholds(folder):
    """START to STOP interval at which each TDC level from 1 to 16 is reached."""
    return np.asarray(tdc.read_table(folder).thresholds, dtype=float)


class ClockPath(NamedTuple):
    stop_delay: float      # s, CK rise to CK_TDC at the largest lead of the sweep
    divider_delay: float   # s, tank rise to CKFB rise
    boundary: float        # s, lead below which the gate skips the watched CK rise
    aperture: float        # s, lead below which EARLY reads late


def clock_path(folder):
    """Stop delay, divider delay, skip boundary and EARLY aperture of a counter table."""
    table = counter.read_table(folder)
    found = ClockPath(float(table.gate), float(table.divider), float(table.boundary), float(table.aperture))
    for name in ("stop_delay", "divider_delay"):
        value = getattr(found, name)
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{folder}: {name.replace('_', ' ')} {value} s is no delay")
    return found


def parameters_from_blocks(folder, reference_hz=REFERENCE_HZ):
    """Parameters from a folder with the subfolders dco, dtc, tdc and counter of one run."""
    folder = Path(folder)
    missing = [name for name in BLOCKS if not (folder / name).is_dir()]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)} table folder")

    low, high, codes, steps, band = dco_tables(folder / "dco")
    path = clock_path(folder / "counter")
    return AnalogParameters(
        band_low=low, band_high=high, fine_codes=codes, fine_frequencies=steps, fine_band=band,
        dtc_delays=dtc_delays(folder / "dtc"), tdc_thresholds=tdc_thresholds(folder / "tdc"),
        stop_delay=path.stop_delay, divider_delay=path.divider_delay, reference_hz=reference_hz,
        boundary=path.boundary, aperture=path.aperture)


# ------------------------------------------------------------------------------
# One reference cycle
# ------------------------------------------------------------------------------

class Conversion(NamedTuple):
    count:             int     # Johnson state at CKR, 8 bits
    tdc_q:             int     # thermometer code, 16 bits
    early:             int
    edge_error:        float   # UI of CKV/2, positive when the DCO lags
    feedback_cycles:   int     # CKFB phase at the FREF rise, whole cycles
    feedback_fraction: float   # and its fraction


def thermometer(level):
    return (1 << level) - 1


class AnalogPart:
    """DCO, divide-by-two, counter, DTC and TDC, stepped from one logic clock (FREF fall) to
    the next. The codes given to cycle() are those the logic sets at the current clock.

    The DCO phase is kept as whole CKV cycles and a fraction from start_phase at the first
    clock. CKFB rises one divider delay after the phase passes an even whole number, and the
    Johnson count is that number of rises modulo 16.
    """

    def __init__(self, parameters: AnalogParameters, start_phase=0.0):
        if not (math.isfinite(start_phase) and start_phase >= 0):
            raise ValueError(f"start phase {start_phase} must be a finite number of CKV cycles, not negative")
        self.parameters = parameters
        self.cycles = int(math.floor(start_phase))
        self.fraction = float(start_phase - self.cycles)

    def _feedback(self, frequency, elapsed):
        """CKFB phase (whole, fraction) at elapsed seconds after the current logic clock."""
        parity = self.cycles % 2
        local = parity + self.fraction + frequency * (elapsed - self.parameters.divider_delay)
        half = math.floor(local / 2)
        return (self.cycles - parity) // 2 + half, local / 2 - half

    def cycle(self, dtc_code, band, fine):
        """Run from this logic clock to the next and convert the FREF rise between them.

        The DCO takes band and fine at once, and the DTC converts that rise with dtc_code.
        Returns the Conversion that the logic reads at its next clock. Note that edge_error
        still holds the DTC rounding residue, which the logic adds back, so lock is better
        judged from the CKFB phase against the accumulated FCW.
        """
        parameters = self.parameters
        code = int(dtc_code)
        if not 0 <= code < DTC_STAGES:
            raise ValueError(f"DTC code {code} is outside 0 to {DTC_STAGES - 1}")
        frequency = parameters.frequency(band, fine)
        period = 2.0 / frequency
        reference_period = 1.0 / parameters.reference_hz
        rise = reference_period / 2
        delayed = rise + parameters.dtc_delays[code]
        if delayed + 2 * period + parameters.stop_delay >= reference_period:
            raise ValueError("the conversion runs into the next logic clock")

        # CKFB at FREF_DLY
        whole, fraction = self._feedback(frequency, delayed)
        high = fraction < 0.5
        count = measure.johnson_state((whole + (0 if high else 1)) % COUNT_MODULUS)

        # watched rise and EARLY, as the behavioural counter decides them
        before = -fraction * period
        after = (1.0 - fraction) * period if fraction > 0 else 0.0
        judged = before if (high and fraction > 0) else after
        watched = before if (fraction == 0 or (high and before >= parameters.boundary)) else after
        early = int(judged >= parameters.aperture)

        # TDC
        interval = max(watched + parameters.stop_delay, 0.0)
        level = int(np.searchsorted(parameters.tdc_thresholds, interval, side="right"))

        # CKFB rise nearest its lock position
        lock = parameters.tdc_centre - parameters.stop_delay
        offset = after / period - lock / period
        edge_error = offset - math.floor(offset + 0.5)

        feedback_cycles, feedback_fraction = self._feedback(frequency, rise)

        # advance to the next logic clock
        self.fraction += frequency * reference_period
        step = math.floor(self.fraction)
        self.cycles += step
        self.fraction -= step
        return Conversion(count, thermometer(level), early, edge_error, feedback_cycles, feedback_fraction)
