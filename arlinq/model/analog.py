# ==============================================================================
# analog.py : DCO, divider, counter, DTC and TDC at the reference rate
# ==============================================================================

import dataclasses
import functools
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import counter, dco, dtc, measure, tdc
from ..measure import MeasurementError

REFERENCE_HZ  = 125e6
TDC_LEVELS    = tdc.CODES
TDC_MID       = 8
COUNT_MODULUS = measure.JOHNSON_MODULUS

BLOCKS        = ("dco", "dtc", "tdc", "counter")
BISECTIONS    = 200


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _table(value, what, size=None, least=1):
    array = np.array(value, dtype=float)
    if array.ndim != 1 or (size is not None and array.size != size):
        raise MeasurementError(f"{what}: {array.size} values, {size} expected")
    if array.size < least:
        raise MeasurementError(f"{what}: {array.size} values, at least {least} expected")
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


def rising_root(excess, points):
    """Highest lead among rising points at which excess crosses zero upwards.

    excess is linear between the points. Near the skip boundary a gate whose delay falls
    faster than the lead grows makes d + gate(d) fall, so it can cross the interval twice.
    The detector is stable only on the rising crossing, so the search runs down from the top
    segment and takes the first one that starts below zero and ends at or above it. None is
    returned where no segment does.
    """
    values = [excess(point) for point in points]
    for index in range(len(points) - 2, -1, -1):
        if values[index] < 0 <= values[index + 1]:
            low, high = points[index], points[index + 1]
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                if middle in (low, high):
                    break
                low, high = (middle, high) if excess(middle) < 0 else (low, middle)
            return (low + high) / 2
    return None


def solve_lock_lead(gate_lead, gate_delay, interval, boundary):
    """Lead d at or above the boundary at which the TDC reads interval, d + gate(d) = interval.

    The gate delay is linear between table points and held beyond its ends, so past the last
    point d + gate(d) rises one for one and the root there is exact. Within the table the root
    is the highest rising crossing (rising_root), where the detector is stable.
    """
    def excess(lead):
        return lead + float(np.interp(lead, gate_lead, gate_delay)) - interval

    low = float(boundary)
    high = max(float(gate_lead[-1]), low)
    if excess(high) <= 0:
        return high - excess(high)
    points = [low, *(float(lead) for lead in gate_lead if low < lead < high), high]
    root = rising_root(excess, points)
    if root is None:
        raise MeasurementError(f"the TDC interval {interval * 1e12:.1f} ps is reached only below the "
                               f"stop-gate boundary ({boundary * 1e12:.1f} ps)")
    return root


def interval_slope(gate_lead, gate_delay, lead):
    """d(lead + gate(lead)) / d lead on the table segment that holds lead, one beyond its ends."""
    gate_lead, gate_delay = np.asarray(gate_lead, dtype=float), np.asarray(gate_delay, dtype=float)
    segment = int(np.searchsorted(gate_lead, lead, side="right")) - 1
    if segment < 0 or segment >= gate_lead.size - 1:
        return 1.0
    rise = (gate_delay[segment + 1] - gate_delay[segment]) / (gate_lead[segment + 1] - gate_lead[segment])
    return 1.0 + float(rise)


@dataclasses.dataclass(frozen=True)
class AnalogParameters:
    """Measured tables of the analog blocks at one corner, in Hz and seconds.

    A band table holds NaN at both ends of a band that was not run. A bench that only searches
    the bands knows the fine band through its fine runs alone. The model then keeps to that
    band, and beyond the codes run it follows the chord through them, as the settling run's
    behavioural DCO follows one line.

    The stop gate's delay follows its table, linear between points and held beyond the ends,
    so a table of one point is a constant delay.
    """

    band_low:         np.ndarray     # CKV at FINE 0, by band
    band_high:        np.ndarray     # CKV at FINE 255, by band
    fine_codes:       np.ndarray     # codes measured in fine_band, rising
    fine_frequencies: np.ndarray
    fine_band:        int
    dtc_delays:       np.ndarray     # FREF to FREF_DLY, one a code from 0
    tdc_thresholds:   np.ndarray     # START to STOP at which level k + 1 is reached
    gate_lead:        np.ndarray     # lead of the passed CKFB rise on FREF_DLY, rising
    gate_delay:       np.ndarray     # CKFB rise to CK_TDC at each lead
    divider_delay:    float          # CKV rise to CKFB rise
    reference_hz:     float = REFERENCE_HZ
    boundary:         float = 0.0    # lead below which the gate skips a CKFB rise
    aperture:         float = 0.0    # EARLY reads 1 when the first rise's lead is this or more

    def __post_init__(self):
        def put(name, value):
            object.__setattr__(self, name, value)

        put("band_low", _band_table(self.band_low, "band table at FINE 0"))
        put("band_high", _band_table(self.band_high, "band table at FINE 255"))
        put("fine_codes", _table(self.fine_codes, "fine step codes"))
        put("fine_frequencies", _table(self.fine_frequencies, "fine step frequencies", self.fine_codes.size))
        put("dtc_delays", _table(self.dtc_delays, "DTC delays", least=2))
        put("tdc_thresholds", _table(self.tdc_thresholds, "TDC thresholds", TDC_LEVELS))
        put("gate_lead", _table(self.gate_lead, "stop-gate leads"))
        put("gate_delay", _table(self.gate_delay, "stop-gate delays", self.gate_lead.size))
        for name in ("divider_delay", "reference_hz", "boundary", "aperture"):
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
        if np.any(np.diff(self.gate_lead) <= 0):
            raise MeasurementError("the stop-gate leads do not rise")
        if np.any(self.gate_delay < 0) or self.divider_delay < 0 or self.reference_hz <= 0:
            raise MeasurementError("stop delay, divider delay and reference must not be negative")
        quarter = self.shortest_ckfb_period / 4
        if self.boundary >= quarter:
            raise MeasurementError(f"the stop-gate boundary ({self.boundary * 1e12:.1f} ps) is not below a quarter "
                                   f"CKFB period ({quarter * 1e12:.1f} ps)")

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
    def dtc_codes(self):
        return self.dtc_delays.size

    @property
    def dtc_step(self):
        return (self.dtc_delays[-1] - self.dtc_delays[0]) / (self.dtc_codes - 1)

    @property
    def shortest_ckfb_period(self):
        """CKFB period at the highest CKV frequency that the tables reach."""
        top = max(float(np.nanmax(self.band_high, initial=-np.inf)),
                  self.frequency(self.fine_band, dco.FINE_TOP))
        return 2.0 / top

    @property
    def stop_delay(self):
        """Gate delay at the largest lead of the table."""
        return float(self.gate_delay[-1])

    def gate(self, lead):
        """CKFB rise to CK_TDC for a passed rise at lead."""
        return float(np.interp(lead, self.gate_lead, self.gate_delay))

    @functools.cached_property
    def lock_lead(self):
        """Lead of the watched rise at which the TDC reads its centre, lead + gate(lead) = centre."""
        return solve_lock_lead(self.gate_lead, self.gate_delay, self.tdc_centre, self.boundary)

    @property
    def detector_slope(self):
        """Rise of the TDC interval per second of lead at the lock lead, one for a flat gate."""
        return interval_slope(self.gate_lead, self.gate_delay, self.lock_lead)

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
    """Delay of every DTC code up to the highest converted, converted or from the line."""
    table = dtc.read_table(folder)
    return dtc.code_delays(table, int(np.max(table.codes)) + 1)


def tdc_thresholds(folder):
    """START to STOP interval at which each TDC level from 1 to 16 is reached."""
    return np.asarray(tdc.read_table(folder).thresholds, dtype=float)


class ClockPath(NamedTuple):
    gate: counter.GateTable  # s, CK rise to CK_TDC against the lead of the passed rise
    divider_delay: float     # s, tank rise to CKFB rise
    boundary: float          # s, lead below which the gate skips a CK rise
    aperture: float          # s, lead below which EARLY reads late

    @property
    def stop_delay(self):
        return float(self.gate.delay[-1])


def clock_path(folder):
    """Gate-delay table, divider delay, skip boundary and EARLY aperture of a counter table."""
    table = counter.read_table(folder)
    found = ClockPath(table.table, float(table.divider), float(table.boundary), float(table.aperture))
    delays = np.asarray(found.gate.delay, dtype=float)
    if not (np.all(np.isfinite(delays)) and np.all(delays >= 0)):
        raise MeasurementError(f"{folder}: a stop-gate delay is no delay")
    if not (math.isfinite(found.divider_delay) and found.divider_delay >= 0):
        raise MeasurementError(f"{folder}: divider delay {found.divider_delay} s is no delay")
    quarter = counter.ckfb_period(table) / 4
    if not found.boundary < quarter:
        raise MeasurementError(f"{folder}: the stop-gate boundary ({found.boundary * 1e12:.1f} ps) is not below "
                               f"a quarter CKFB period ({quarter * 1e12:.1f} ps)")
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
        gate_lead=path.gate.lead, gate_delay=path.gate.delay, divider_delay=path.divider_delay,
        reference_hz=reference_hz, boundary=path.boundary, aperture=path.aperture)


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
        if not 0 <= code < parameters.dtc_codes:
            raise ValueError(f"DTC code {code} is outside 0 to {parameters.dtc_codes - 1}")
        frequency = parameters.frequency(band, fine)
        period = 2.0 / frequency
        reference_period = 1.0 / parameters.reference_hz
        rise = reference_period / 2
        delayed = rise + parameters.dtc_delays[code]
        if parameters.boundary >= period / 4:
            raise ValueError(f"the stop-gate boundary is not below a quarter CKFB period at {frequency:.6g} Hz")
        if delayed + 2 * period + float(np.max(parameters.gate_delay)) >= reference_period:
            raise ValueError("the conversion runs into the next logic clock")

        # CKFB at FREF_DLY
        whole, fraction = self._feedback(frequency, delayed)
        high = fraction < 0.5
        count = measure.johnson_state((whole + (0 if high else 1)) % COUNT_MODULUS)

        # watched rise and EARLY, as the behavioural counter decides them
        before = -fraction * period
        after = (1.0 - fraction) * period if fraction > 0 else 0.0
        judged = before if (high and fraction > 0) else after
        if high and before >= parameters.boundary:
            watched = before
        elif after >= parameters.boundary:
            watched = after
        else:
            watched = after + period
        early = int(judged >= parameters.aperture)

        # TDC
        interval = max(watched + parameters.gate(watched), 0.0)
        level = int(np.searchsorted(parameters.tdc_thresholds, interval, side="right"))

        # CKFB rise nearest its lock position
        offset = after / period - parameters.lock_lead / period
        edge_error = offset - math.floor(offset + 0.5)

        feedback_cycles, feedback_fraction = self._feedback(frequency, rise)

        # advance to the next logic clock
        self.fraction += frequency * reference_period
        step = math.floor(self.fraction)
        self.cycles += step
        self.fraction -= step
        return Conversion(count, thermometer(level), early, edge_error, feedback_cycles, feedback_fraction)
