# ==============================================================================
# fit.py : corner fits for the settling run's behavioural blocks
# ==============================================================================

import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

F_REF        = 125e6
FCW          = 25.125
BANDS        = 32
FINE_CODES   = 256
FINE_MID     = 128
DTC_STAGES   = 40
TDC_LEVELS   = 16
D_OFFSET     = 1
TDC_CENTRE   = 8.5       # TDC levels at which the loop settles, floor bias included

FINE_SWEEP   = (0, FINE_MID, 255)
DTC_SWEEP    = (0, 20, 39)
DTC_MARGIN   = 1         # codes either side of those the loop can use
TDC_COARSE   = 10
TDC_FINE     = 16
TDC_FROM     = -40e-12
TDC_TO       = 400e-12

FIELD = re.compile(r"@[A-Z_]+@")

# numerical settings shared by the fit decks and the settling run
PHASE_STEP     = "1p"
PHASE_MAX_STEP = "200p"
PHASE_TRTOL    = 1
DCO_STEP       = "2p"
DCO_SETTLE     = 1.0e-9
DCO_STOP       = 3.0e-9
EDGE_TIME      = 20e-12   # logic-side ramps into kit buffers, as the settling run's dac_bridge
REF_EDGE       = 50e-12
REF_PERIOD     = 8e-9
REF_FIRST      = 4e-9
SUPPLY_START   = 0.1e-9
SUPPLY_END     = 3e-9


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

class Line(NamedTuple):
    slope: float
    intercept: float
    residual: np.ndarray


def line_fit(x, y, what="line"):
    """Least-squares straight line through at least two distinct abscissae."""
    x = measure._finite(x, f"{what} abscissae", 2)
    y = measure._finite(y, f"{what} values", 2)
    if x.size != y.size:
        raise MeasurementError(f"{what}: {x.size} abscissae against {y.size} values")
    if np.unique(x).size < 2:
        raise MeasurementError(f"{what}: fewer than two distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return Line(float(slope), float(intercept), y - (slope * x + intercept))


class FineFit(NamedTuple):
    f0: float          # Hz at FINE 0
    lsb: float         # Hz per code
    inl: float         # Hz, largest distance from the line


def fine_fit(codes, frequencies):
    """Frequency against FINE at one band. The bank must rise with the code."""
    line = line_fit(codes, frequencies, "fine sweep")
    order = np.argsort(codes)
    if line.slope <= 0 or np.any(np.diff(np.asarray(frequencies, dtype=float)[order]) <= 0):
        raise MeasurementError("the DCO frequency does not rise with FINE")
    return FineFit(line.intercept, line.slope, float(np.max(np.abs(line.residual))))


class FineLocal(NamedTuple):
    code: int          # FINE code at which the bank is taken
    frequency: float   # Hz at that code
    slope: float       # Hz per code at that code


def fine_local(codes, frequencies, code):
    """Frequency and slope of the fine bank at one code, from a parabola through the sweep.

    The bank's step grows with the code, so the chord through the sweep is not the slope that
    the loop sees near its preset. A parabola through three codes costs no run beyond the sweep.
    """
    codes = measure._finite(codes, "fine codes", 3)
    frequencies = measure._finite(frequencies, "fine frequencies", 3)
    if codes.size != frequencies.size:
        raise MeasurementError(f"fine sweep: {codes.size} codes against {frequencies.size} frequencies")
    if np.unique(codes).size < 3:
        raise MeasurementError("fine sweep: fewer than three distinct codes for a parabola")
    order = np.argsort(codes)
    if np.any(np.diff(frequencies[order]) <= 0):
        raise MeasurementError("the DCO frequency does not rise with FINE")
    if not codes.min() <= code <= codes.max():
        raise MeasurementError(f"FINE {code} lies outside the swept codes")
    curve = np.polyfit(codes - code, frequencies, 2)
    slope = float(curve[1])
    if slope <= 0:
        raise MeasurementError(f"the fine bank falls at FINE {code}")
    return FineLocal(int(code), float(curve[2]), slope)


def curve_preset(codes, frequencies, fcw=FCW):
    """FINE code nearest to the DCO target on a parabola through the fine sweep.

    The chord through the sweep misses the bank by up to its bow, several codes near mid-scale,
    and a run preset from it would start with a frequency error as well as a phase error.
    """
    codes = measure._finite(codes, "fine codes", 3)
    frequencies = measure._finite(frequencies, "fine frequencies", 3)
    if codes.size != frequencies.size or np.unique(codes).size < 3:
        raise MeasurementError("fine sweep: a parabola needs three distinct codes, one frequency each")
    target = 2.0 * fcw * F_REF
    candidates = np.arange(FINE_CODES)
    curve = np.polyval(np.polyfit(codes, frequencies, 2), candidates)
    inside = (candidates >= codes.min()) & (candidates <= codes.max())
    if not curve[inside].min() <= target <= curve[inside].max():
        raise MeasurementError(f"{target / 1e9:.5f} GHz lies outside the swept fine bank")
    return int(candidates[inside][np.argmin(np.abs(curve[inside] - target))])


class DtcFit(NamedTuple):
    t0: float          # s at code 0
    step: float        # s per code
    inl: float         # steps, largest distance from the line


def dtc_fit(codes, delays):
    line = line_fit(codes, delays, "DTC transfer")
    if line.slope <= 0:
        raise MeasurementError("the DTC delay does not grow with the code")
    return DtcFit(line.intercept, line.slope, float(np.max(np.abs(line.residual)) / line.slope))


def dtc_codes(gain, fcw=FCW, offset=D_OFFSET, margin=DTC_MARGIN):
    """DTC codes that the loop can use at fcw with gain G, with margin codes either side.

    The reference phase takes every multiple of the FCW fraction's last set bit, and the code
    of phase p is round((1 - p) G) + offset, as the logic rounds it.
    """
    if not (np.isfinite(gain) and gain > 0):
        raise MeasurementError(f"G = {gain} is no DTC gain")
    fraction = int(round(fcw * 65536)) & 0xFFFF
    spacing = fraction & -fraction if fraction else 1 << 16
    phases = np.arange(0, 1 << 16, spacing) / 65536.0
    codes = np.floor((1.0 - phases) * gain + 0.5).astype(int) + offset
    if codes.max() > DTC_STAGES - 1:
        raise MeasurementError(f"G = {gain:.2f} needs DTC code {codes.max()}, beyond {DTC_STAGES - 1}")
    return np.arange(max(codes.min() - margin, 0), min(codes.max() + margin, DTC_STAGES - 1) + 1)


def code_delays(codes, delays, line):
    """Delay of every DTC code, measured where converted and from the fitted line elsewhere."""
    codes = measure._finite(codes, "DTC codes", 1)
    delays = measure._finite(delays, "DTC delays", 1)
    if codes.size != delays.size:
        raise MeasurementError(f"{codes.size} DTC codes against {delays.size} delays")
    whole = np.all(codes == np.round(codes)) and np.all((codes >= 0) & (codes < DTC_STAGES))
    if not whole or np.unique(codes).size != codes.size:
        raise MeasurementError(f"DTC codes must be distinct whole numbers from 0 to {DTC_STAGES - 1}")
    table = line.t0 + line.step * np.arange(DTC_STAGES)
    table[codes.astype(int)] = delays
    return table


class TdcFit(NamedTuple):
    lsb: float         # s per level
    offset: float      # s, interval at which level 1 starts
    points: int        # unsaturated readings used


def tdc_readings_checked(intervals, levels, full_scale=TDC_LEVELS):
    """Intervals and whole levels of a TDC sweep as arrays, refused when garbled."""
    intervals = measure._finite(intervals, "TDC intervals", 2)
    levels = measure._finite(levels, "TDC levels", 2)
    if intervals.size != levels.size:
        raise MeasurementError(f"{intervals.size} TDC intervals against {levels.size} readings")
    if np.any(levels != np.round(levels)) or np.any((levels < 0) | (levels > full_scale)):
        raise MeasurementError(f"TDC readings must be whole levels from 0 to {full_scale}")
    return intervals, levels


def tdc_fit(intervals, levels, full_scale=TDC_LEVELS):
    """LSB and offset of level = clamp(floor((interval - offset) / LSB), 0, full_scale).

    Only unsaturated readings are used. A reading at level n spans n to n + 1 LSB past the
    offset, so the interval is regressed on n + 1/2.
    """
    intervals, levels = tdc_readings_checked(intervals, levels, full_scale)
    inside = (levels > 0) & (levels < full_scale)
    if np.count_nonzero(inside) < 4 or np.unique(levels[inside]).size < 3:
        raise MeasurementError(f"only {np.count_nonzero(inside)} unsaturated TDC readings, too few for a fit")
    line = line_fit(levels[inside] + 0.5, intervals[inside], "TDC transfer")
    if line.slope <= 0:
        raise MeasurementError("the TDC reading does not grow with the interval")
    return TdcFit(line.slope, line.intercept, int(np.count_nonzero(inside)))


def tdc_thresholds(intervals, levels, full_scale=TDC_LEVELS):
    """Interval at which each level from 1 to full_scale is first read.

    Each threshold lies midway between the longest interval read below its level and the
    shortest read at or above it. Levels that the sweep steps over share one bracket, and
    their thresholds are spread evenly across it.
    """
    intervals, levels = tdc_readings_checked(intervals, levels, full_scale)
    order = np.argsort(intervals, kind="stable")
    intervals, levels = intervals[order], levels[order]
    if np.any(np.diff(levels) < 0):
        raise MeasurementError("the TDC reading falls as the interval grows")
    if levels[0] > 0 or levels[-1] < full_scale:
        raise MeasurementError("the TDC sweep does not run from an empty to a full reading")

    thresholds = np.empty(full_scale)
    for step in np.flatnonzero(np.diff(levels) > 0):
        low, high = int(levels[step]), int(levels[step + 1])
        share = (np.arange(low, high) - low + 0.5) / (high - low)
        thresholds[low:high] = intervals[step] + share * (intervals[step + 1] - intervals[step])
    return thresholds


def span_bracket(intervals, levels, full_scale=TDC_LEVELS):
    """Intervals that bracket the TDC's unsaturated range: the last reading at 0 and the first at full scale
    after it.

    A STOP that comes before START also reads full scale, so full readings below the empty ones are passed over.
    """
    intervals = measure._finite(intervals, "TDC intervals", 2)
    levels = measure._finite(levels, "TDC levels", 2)
    if intervals.size != levels.size:
        raise MeasurementError(f"{intervals.size} TDC intervals against {levels.size} readings")
    order = np.argsort(intervals)
    intervals, levels = intervals[order], levels[order]
    empty = np.flatnonzero(levels <= 0)
    full = np.flatnonzero(levels >= full_scale)
    if empty.size:
        full = full[full > empty[-1]]
    if empty.size == 0 or full.size == 0:
        raise MeasurementError("the coarse TDC sweep does not run from an empty to a full reading")
    return float(intervals[empty[-1]]), float(intervals[full[0]])


def popcount(levels, threshold):
    """Number of Q bits above threshold, one reading for each column of levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] != TDC_LEVELS or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"TDC readings need {TDC_LEVELS} finite rows of bit levels")
    return np.count_nonzero(levels > threshold, axis=0)


def latest_before(causes, effects):
    """Delay from the latest cause at or before each effect; effects with no cause are dropped."""
    causes = measure._window(causes)
    effects = measure._window(effects)
    index = np.searchsorted(causes, effects, side="right") - 1
    caused = index >= 0
    if not np.any(caused):
        raise MeasurementError("no effect follows a cause")
    return effects[caused] - causes[index[caused]]


def first_responses(causes, effects):
    """Delay from each cause to the first effect before the next cause; causes with none are dropped."""
    causes = measure._window(causes)
    effects = measure._window(effects)
    index = np.searchsorted(effects, causes, side="left")
    following = np.append(causes[1:], np.inf)
    answered = (index < effects.size)
    answered[answered] &= effects[index[answered]] < following[answered]
    if not np.any(answered):
        raise MeasurementError("no cause is followed by an effect")
    return effects[index[answered]] - causes[answered]


class GateSweep(NamedTuple):
    lead: np.ndarray       # s, watched CK rise less FREF_DLY rise
    delay: np.ndarray      # s, from the CK rise that was passed to CK_TDC
    passed: np.ndarray     # bool, the watched CK rise was passed
    early: np.ndarray      # bool, EARLY after the test
    stop_lead: np.ndarray  # s, CK rise that was passed less FREF_DLY rise


def gate_sweep(fref_dly, ck, ck_tdc, early):
    """Lead, stop delay and decision of every FREF_DLY rise of a lead sweep.

    The watched CK rise is the one nearest to FREF_DLY, so a lead lies within half a CK period
    either way. A test is passed when the first CK_TDC rise after FREF_DLY follows the watched
    rise, and skipped when it follows the next one. early holds EARLY as read after each test.
    """
    fref_dly, ck, ck_tdc = (measure._window(edges) for edges in (fref_dly, ck, ck_tdc))
    early = np.asarray(early)
    if early.shape != fref_dly.shape or not np.all((early == 0) | (early == 1)):
        raise MeasurementError(f"{early.size} EARLY readings for {fref_dly.size} FREF_DLY rises")
    after = np.searchsorted(ck, fref_dly)
    if np.any(after == 0) or np.any(after >= ck.size):
        raise MeasurementError("a FREF_DLY rise has no CK rise on one side")
    before = ck[after - 1]
    watched = np.where(ck[after] - fref_dly <= fref_dly - before, after, after - 1)
    lead = ck[watched] - fref_dly

    index = np.searchsorted(ck_tdc, fref_dly)
    following = np.append(fref_dly[1:], np.inf)
    if np.any(index >= ck_tdc.size) or np.any(ck_tdc[np.minimum(index, ck_tdc.size - 1)] >= following):
        raise MeasurementError("a FREF_DLY rise is followed by no CK_TDC pulse")
    stop = ck_tdc[index]
    timed = np.searchsorted(ck, stop, side="right") - 1
    if np.any((timed != watched) & (timed != watched + 1)):
        raise MeasurementError("a CK_TDC pulse follows neither the watched CK rise nor the next")
    return GateSweep(lead, stop - ck[timed], timed == watched, early.astype(bool), ck[timed] - fref_dly)


def flip_point(lead, flags, what):
    """Lead midway between the largest lead without the flag and the smallest lead with it.

    The flag must hold at every lead above the point and at none below.
    """
    lead = measure._finite(lead, f"{what} leads", 2)
    flags = np.asarray(flags)
    if flags.shape != lead.shape:
        raise MeasurementError(f"{what}: {flags.size} flags for {lead.size} leads")
    flags = flags.astype(bool)
    if np.all(flags) or not np.any(flags):
        raise MeasurementError(f"{what}: the sweep does not cross the boundary")
    low, high = np.max(lead[~flags]), np.min(lead[flags])
    if low >= high:
        raise MeasurementError(f"{what}: the flag changes more than once over the sweep")
    return float((low + high) / 2)


class GateTable(NamedTuple):
    lead: np.ndarray     # s, rising
    delay: np.ndarray    # s, CK rise to CK_TDC


def gate_table(sweep, points=3):
    """CK to CK_TDC delay against the lead of the CK rise that was passed.

    A skipped test passes the next rise, almost a period after FREF_DLY, and gives the far end.
    """
    lead = np.asarray(sweep.stop_lead)
    delay = np.asarray(sweep.delay)
    if lead.size < points:
        raise MeasurementError(f"only {lead.size} tests, {points} needed for a gate-delay table")
    order = np.argsort(lead)
    lead, delay = lead[order], delay[order]
    if np.any(np.diff(lead) <= 0):
        raise MeasurementError("two tests have the same lead")
    if np.any(delay <= 0):
        raise MeasurementError("a CK_TDC pulse comes before the CK rise that it follows")
    return GateTable(lead, delay)


def table_delay(table, lead):
    """Gate delay at a lead, linear between the table points and held beyond its ends."""
    lead_points = measure._finite(table.lead, "table leads", 2)
    delays = measure._finite(table.delay, "table delays", 2)
    if lead_points.size != delays.size or np.any(np.diff(lead_points) <= 0):
        raise MeasurementError("a gate-delay table needs rising leads, one delay each")
    return np.interp(lead, lead_points, delays)


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def _check_bands(measured):
    bands = sorted(measured)
    values = np.array([measured[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("a DCO band did not oscillate")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("the DCO frequency does not rise with BAND")
    return bands, values


def next_bands(measured, target, bands=BANDS):
    """Bands to run next in the search for the band closest to target; empty once it is found.

    measured maps band codes to frequencies at mid-scale FINE. The ends and the middle come
    first, then the two bands around a guess inside the tightest bracket, until the bracket is
    two adjacent bands.
    """
    ends = [band for band in (0, bands // 2, bands - 1) if band not in measured]
    if ends:
        return ends
    codes, values = _check_bands(measured)
    if target <= values[0] or target >= values[-1]:
        return []
    above = int(np.searchsorted(values, target))
    low, high = codes[above - 1], codes[above]
    if high - low == 1:
        return []

    # The bank is a capacitance, so frequency bends down with the code: a curve
    # through the three nearest bands guesses better than a line.
    near = np.argsort(np.abs(np.array(codes) - (low + high) / 2))[:3]
    curve = np.polyfit(np.array(codes)[near], values[near], min(2, near.size - 1))
    roots = np.roots(curve - np.array([0.0] * (curve.size - 1) + [target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots > low) & (roots < high)]
    if roots.size:
        guess = roots[0]
    else:
        guess = low + (target - values[above - 1]) / (values[above] - values[above - 1]) * (high - low)
    first = int(np.clip(np.floor(guess), low + 1, high - 1))
    return [band for band in (first, first + 1) if low < band < high]


def pick_band(measured, target):
    codes, values = _check_bands(measured)
    return int(codes[int(np.argmin(np.abs(values - target)))])


def band_step(measured):
    """Mean frequency step of one band code over the measured bands."""
    codes, values = _check_bands(measured)
    return line_fit(codes, values, "band sweep").slope


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

def ckfb_period(fcw=FCW):
    return 1.0 / (fcw * F_REF)


def fine_preset(fine, fcw=FCW):
    """FINE code nearest to the DCO target on the fitted bank."""
    target = 2.0 * fcw * F_REF
    code = int(round((target - fine.f0) / fine.lsb))
    if not 0 <= code < FINE_CODES:
        raise MeasurementError(f"FINE {code} needed for {target / 1e9:.5f} GHz is outside the bank")
    return code


def presets(fine, dtc, tdc, fcw=FCW):
    """Logic preset words from the fitted fine bank, DTC and TDC."""
    period = ckfb_period(fcw)
    code = fine_preset(fine, fcw)
    gain = period / dtc.step
    if gain + D_OFFSET > DTC_STAGES - 1:
        raise MeasurementError(f"G = {gain:.2f} needs more than {DTC_STAGES} DTC stages")
    return {
        "FCW":      int(round(fcw * 65536)),
        "FINE":     code,
        "G":        int(round(gain * 1024)),
        "GEAR":     1,
        "DCO_NORM": int(round(F_REF / (fine.lsb / 2.0) * 64)),
        "TDC_NORM": int(round(tdc.lsb / period * 65536)),
    }


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def render(template, folder, values):
    """A bench body with its @NAME@ fields filled in, written into folder."""
    text = (ngspice.ROOT / "benches" / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = FIELD.search(text)
    if left:
        raise ngspice.SimulationError(f"{template}: field {left[0]} is not filled in")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / template
    body.write_text(text)
    return body


def _seconds(value):
    return f"{value * 1e12:.3f}p"


def _waves(path):
    if not Path(path).is_file():
        raise ngspice.SimulationError(f"{path}: ngspice wrote no waveform file")
    return measure.read_wrdata(path)


def dco_runs(codes, saved, stop=DCO_STOP, step=DCO_STEP):
    """Control lines for one transient a (band, fine) pair, each written to run<N>.txt."""
    lines = [f"save {' '.join(saved)}"]
    for index, (band, fine) in enumerate(codes):
        lines.append(f"echo run {index}: band {band} fine {fine}")
        lines += [f"alter vband{bit} dc = {'$&supply' if band >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"alter vfine{bit} dc = {'$&supply' if fine >> bit & 1 else 0}" for bit in range(8)]
        lines.append(f"tran {step} {_seconds(stop)} 0 {step}")
        lines.append(f"wrdata run{index}.txt {' '.join(saved)}")
        lines.append("destroy all")
    return "\n".join(lines)


def tank_frequency(waves, settle=DCO_SETTLE):
    """Mean frequency of TANKP - TANKN over the whole cycles after settle."""
    swing = waves.vector("v(tankp)") - waves.vector("v(tankn)")
    late = waves.time >= settle
    if np.ptp(swing[late]) < 0.1:
        raise MeasurementError("the DCO does not oscillate")
    rising = measure.edges(waves.time, swing, 0.0, "rising", hysteresis=0.05)
    return measure.mean_frequency(rising, start=settle)


def dco_frequencies(folder, corner, codes):
    """Tank frequency of each (band, fine) pair, from one ngspice run."""
    values = {"RUNS": dco_runs(codes, ["v(tankp)", "v(tankn)"])}
    ngspice.run_bench(render("settle_osc.cir", folder, values), folder, corner)
    return [tank_frequency(_waves(Path(folder) / f"run{index}.txt")) for index in range(len(codes))]


def choose_band(folder, corner, target):
    """Band whose mid-scale frequency lies closest to target, with every band measured."""
    measured = {}
    for attempt in range(1, BANDS + 1):
        wanted = next_bands(measured, target)
        if not wanted:
            return pick_band(measured, target), measured
        found = dco_frequencies(Path(folder) / f"band-{attempt}", corner, [(band, FINE_MID) for band in wanted])
        measured.update(zip(wanted, found))
    raise MeasurementError("the band search did not converge")


CLOCK_SAVED = ["v(tankp)", "v(tankn)", "v(ip)", "v(in)", "v(ckfb)", "v(fref_dly)", "v(ck_tdc)", "v(early)",
               *(f"v(count{bit})" for bit in range(8))]
PACER = "benches/settle/arlinq_lead_pacer.sv"
DETECTOR_TESTS   = 10
DETECTOR_FIRST   = 3.4e-9    # the pacer's delay pulse; the CKFB period settles by about 4.3 ns at slow
DETECTOR_SPACING = 4         # CK periods from one test to the next
DETECTOR_HIGH    = 2.0       # CK periods that FREF_DLY stays high
DETECTOR_TAIL    = 1.2e-9    # after the last test, for its EARLY and COUNT
DETECTOR_STEP    = "3p"      # within 0.1 ps of a 2 ps step at matched leads
DETECTOR_EDGE    = 30e-12
DETECTOR_TRTOL   = 7         # ngspice's own, which the bridges would lower to 1
EARLY_READ       = 20e-12    # EARLY is read this long before the next test


class ClockFit(NamedTuple):
    frequency: float   # Hz, tank
    divider: float     # s, tank rise to CKFB rise
    gate: float        # s, CK rise to CK_TDC rise at the largest lead of the sweep
    count: float       # s, CK fall (CKR) to COUNT
    early: float       # s, FREF_DLY rise to EARLY
    table: GateTable = None
    boundary: float = 0.0   # s, lead below which the gate skips the watched CK rise
    aperture: float = 0.0   # s, lead below which EARLY reads late
    sweep: GateSweep = None


def pacer_image(folder):
    """Icarus image of the lead pacer, built in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pacer.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "arlinq_lead_pacer",
               f"-Parlinq_lead_pacer.TESTS={DETECTOR_TESTS}",
               f"-Parlinq_lead_pacer.FIRST_PS={DETECTOR_FIRST * 1e12:.1f}",
               f"-Parlinq_lead_pacer.SPACING={DETECTOR_SPACING}",
               f"-Parlinq_lead_pacer.HIGH_CYCLES={DETECTOR_HIGH}", str(ngspice.ROOT / PACER)]
    done = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout)
    if done.returncode != 0 or not image.is_file():
        raise ngspice.SimulationError(f"iverilog failed: {(done.stdout.strip().splitlines() or ['no output'])[0]}")
    return image


def detector_start():
    """Earliest FREF_DLY rise of the sweep proper; the pacer's delay pulse comes before it."""
    return DETECTOR_FIRST + 2.5 * ckfb_period()


def detector_stop():
    return DETECTOR_FIRST + (1 + DETECTOR_SPACING * DETECTOR_TESTS) * ckfb_period() + DETECTOR_TAIL


def clock_path(folder, corner, band, fine, vdd):
    """Divider, CKFB buffer and counter delays at one code pair, with FREF_DLY swept in lead.

    The lead pacer places FREF_DLY from 24 ps after to 60 ps before a CK rise, so the one
    run gives the gate-delay table, its pass and skip boundary and the EARLY aperture.
    """
    image = pacer_image(folder)
    values = {"VVP": image.name, "EDGE": _seconds(DETECTOR_EDGE), "TRTOL": DETECTOR_TRTOL,
              "RUNS": dco_runs([(band, fine)], CLOCK_SAVED, detector_stop(), DETECTOR_STEP)}
    ngspice.run_bench(render("settle_dco.cir", folder, values), folder, corner)
    return clock_figures(_waves(Path(folder) / "run0.txt"), vdd)


def clock_figures(waves, vdd, first=None, tests=DETECTOR_TESTS):
    """Frequency, clock path delays and the detector sweep from the waveforms of a clock path run."""
    first = detector_start() if first is None else first

    def crossings(name, edge, threshold=vdd / 2, other=None, start=DCO_SETTLE):
        value = waves.vector(name) - (waves.vector(other) if other else 0.0)
        found = measure.edges(waves.time, value, threshold, edge, hysteresis=0.1 * vdd if not other else 0.05)
        return found[found >= start]

    tank = crossings("v(tankp)", "rising", 0.0, "v(tankn)")
    quadrant = crossings("v(ip)", "rising", 0.0, "v(in)")
    ckfb = crossings("v(ckfb)", "rising")
    ckfb_fall = crossings("v(ckfb)", "falling")
    fref_dly = crossings("v(fref_dly)", "rising", start=first)
    ck_tdc = crossings("v(ck_tdc)", "rising", start=first)
    early_edges = np.sort(np.concatenate([crossings("v(early)", edge, start=first)
                                          for edge in ("rising", "falling")]))
    count = np.unique(np.concatenate([crossings(f"v(count{bit})", edge, start=first)
                                      for bit in range(8) for edge in ("rising", "falling")]))

    frequency = measure.mean_frequency(tank)
    if abs(measure.mean_frequency(ckfb) * 2 / frequency - 1) > 0.01:
        raise MeasurementError("CKFB is not the tank frequency divided by two")
    if fref_dly.size != tests:
        raise MeasurementError(f"{fref_dly.size} FREF_DLY rises in the sweep, {tests} expected")
    if early_edges.size == 0:
        raise MeasurementError("EARLY never changed, so its delay cannot be fitted")
    if count.size == 0:
        raise MeasurementError("COUNT never changed, so its delay cannot be fitted")

    # EARLY as the logic would read it, just before the next test and at the end
    reads = np.append(fref_dly[1:] - EARLY_READ, waves.time[-1])
    if reads[-1] - fref_dly[-1] < DETECTOR_TAIL / 2:
        raise MeasurementError("the run ends before the last test's EARLY has settled")
    early = (np.interp(reads, waves.time, waves.vector("v(early)")) > vdd / 2).astype(int)

    sweep = gate_sweep(fref_dly, ckfb, ck_tdc, early)
    table = gate_table(sweep)

    # CKR is the first CK fall after each FREF_DLY rise
    after = np.searchsorted(ckfb_fall, fref_dly)
    retime = ckfb_fall[after[after < ckfb_fall.size]]
    divider = np.mean(latest_before(tank, quadrant)) + np.mean(latest_before(quadrant, ckfb))
    return ClockFit(frequency, float(divider), float(table.delay[-1]),
                    float(np.mean(first_responses(retime, count))),
                    float(np.mean(first_responses(fref_dly, early_edges))),
                    table, flip_point(sweep.lead, sweep.passed, "stop gate"),
                    flip_point(sweep.lead, sweep.early, "EARLY"), sweep)


def _pwl(changes, rise=EDGE_TIME, high="{vdd}"):
    """PWL text of a logic level that takes each (time, level) of changes with a ramp."""
    level = changes[0][1]
    points = [f"0 {high if level else 0}"]
    for time, new in changes[1:]:
        if new != level:
            points.append(f"{_seconds(time)} {high if level else 0}")
            points.append(f"{_seconds(time + rise)} {high if new else 0}")
            level = new
    return "pwl(" + " ".join(points) + ")"


def code_sources(codes, times, inverted=False):
    """EK and EB sources that hold codes[k] from times[k] on.

    With inverted set, the sources drive the complements ek_n and eb_n into kit inverters.
    """
    lines = []
    for bit in range(DTC_STAGES):
        ek = [(time, (code == bit) != inverted) for time, code in zip(times, codes)]
        eb = [(time, (bit <= code) != inverted) for time, code in zip(times, codes)]
        names = (f"ek_n{bit}", f"eb_n{bit}") if inverted else (f"dtc_ek{bit}", f"dtc_eb{bit}")
        lines.append(f"vek{bit} {names[0]} 0 {_pwl(ek, 50e-12)}")
        lines.append(f"veb{bit} {names[1]} 0 {_pwl(eb, 50e-12)}")
    return "\n".join(lines)


def stop_source(times, width):
    changes = [(0.0, False)]
    for time in times:
        changes += [(time, True), (time + width, False)]
    return _pwl(changes)


def reference_source():
    return (f"pulse(0 {{vdd}} {_seconds(REF_FIRST)} {_seconds(REF_EDGE)} {_seconds(REF_EDGE)} "
            f"{_seconds(REF_PERIOD / 2 - REF_EDGE)} {_seconds(REF_PERIOD)})")


PHASE_SAVED = ["v(fref)", "v(fref_dly)", "v(stop)", "v(stop_in)", *(f"v(q{bit})" for bit in range(TDC_LEVELS))]


def phase_deck(folder, corner, codes, stops, vdd):
    """One reference edge a code, with a STOP pulse after each. Returns the waveforms."""
    edges = REF_FIRST + REF_PERIOD * np.arange(len(codes))
    changes = np.concatenate(([0.0], edges[1:] - REF_PERIOD / 2))
    values = {
        "FREF_SOURCE":  reference_source(),
        "CODE_SOURCES": code_sources(list(codes), list(changes), inverted=True),
        "STOP_SOURCE":  stop_source(list(edges + np.asarray(stops)), 0.5 * ckfb_period()),
        "SAVED":        " ".join(PHASE_SAVED),
        "RAMP_START":   _seconds(SUPPLY_START),
        "RAMP_END":     _seconds(SUPPLY_END),
        "STEP":         PHASE_STEP,
        "MAX_STEP":     PHASE_MAX_STEP,
        "TRTOL":        PHASE_TRTOL,
        "STOP_TIME":    _seconds(edges[-1] + REF_PERIOD / 2),
    }
    ngspice.run_bench(render("settle_phase.cir", folder, values), folder, corner)
    return _waves(Path(folder) / "phase.txt"), edges


TDC_SAVED = ["v(start)", "v(stop)", *(f"v(q{bit})" for bit in range(TDC_LEVELS))]


def tdc_deck(folder, corner, intervals):
    """One START a reference period, each but the first followed by STOP after about the interval.

    The first conversion after the supply ramp resolves the arbiter latches slowly, so the first
    START has no STOP and sets them.
    """
    starts = REF_FIRST + REF_PERIOD * np.arange(len(intervals) + 1)
    values = {
        "START_SOURCE": stop_source(list(starts), REF_PERIOD / 2),
        "STOP_SOURCE":  stop_source(list(starts[1:] + np.asarray(intervals)), 0.5 * ckfb_period()),
        "SAVED":        " ".join(TDC_SAVED),
        "STEP":         PHASE_STEP,
        "MAX_STEP":     PHASE_MAX_STEP,
        "TRTOL":        PHASE_TRTOL,
        "STOP_TIME":    _seconds(starts[-1] + REF_PERIOD / 2),
        "RAMP_START":   _seconds(SUPPLY_START),
        "RAMP_END":     _seconds(SUPPLY_END),
    }
    ngspice.run_bench(render("settle_tdc.cir", folder, values), folder, corner)
    return _waves(Path(folder) / "tdc.txt")


class PhaseFit(NamedTuple):
    dtc: DtcFit
    tdc: TdcFit
    stop_path: float                 # s, STOP driver input crossing to STOP
    dtc_delays: np.ndarray = None    # s, FREF to FREF_DLY of every code, converted or from the line
    dtc_converted: np.ndarray = None # codes converted by the decks
    tdc_thresholds: np.ndarray = None


def _rising(waves, name, vdd):
    return measure.edges(waves.time, waves.vector(name), vdd / 2, "rising", 0.1 * vdd)


def dtc_readings(waves, codes, vdd):
    """FREF to FREF_DLY delay of each code of a DTC deck, in the order converted."""
    delays = measure.edge_delays(_rising(waves, "v(fref)", vdd), _rising(waves, "v(fref_dly)", vdd))
    if delays.size != len(codes):
        raise MeasurementError(f"{delays.size} FREF_DLY edges for {len(codes)} DTC codes")
    return delays


def tdc_readings(waves, points, vdd):
    """START to STOP interval and level of each point of a TDC deck."""
    start = _rising(waves, "v(start)", vdd)[1:]
    stop = _rising(waves, "v(stop)", vdd)
    if start.size != points or stop.size != points:
        raise MeasurementError(f"{start.size} START and {stop.size} STOP edges for {points} TDC points")
    bits = np.array([np.interp(start + 3e-9, waves.time, waves.vector(f"v(q{bit})")) for bit in range(TDC_LEVELS)])
    return stop - start, popcount(bits, vdd / 2)


def tdc_span(coarse, coarse_levels, fine, fine_levels):
    """Readings of the coarse sweep and the fine sweep that lie across the span the coarse one found."""
    low, high = span_bracket(coarse, coarse_levels)
    intervals = np.concatenate((coarse, fine))
    levels = np.concatenate((coarse_levels, fine_levels))
    inside = (intervals >= low) & (intervals <= high)
    return intervals[inside], levels[inside]


def phase_path(folder, corner, vdd, for_model=False):
    """DTC transfer and STOP driver delay, beside the TDC transfer in two sweeps.

    With for_model set, a second DTC deck converts every code that the loop can use, and the
    TDC thresholds of every level are found, for the sampled model. Without it the delay table
    holds the three sweep codes and the line, and the thresholds are None.
    """
    def convert(name, codes):
        waves, _ = phase_deck(Path(folder) / name, corner, codes, [1.5e-9] * len(codes), vdd)
        return waves, dtc_readings(waves, codes, vdd)

    # DTC, with STOP late so that the TDC runs its full cycle. The line comes from the sweep
    # codes alone, and G from the line gives the codes that the loop can use, which the second
    # deck converts one a reference edge in rising order.
    def dtc_path():
        waves, delays = convert("dtc", DTC_SWEEP)
        stop_path = float(np.mean(measure.edge_delays(_rising(waves, "v(stop_in)", vdd),
                                                      _rising(waves, "v(stop)", vdd))))
        line = dtc_fit(DTC_SWEEP, delays)
        codes, found = list(DTC_SWEEP), delays
        wanted = []
        if for_model:
            wanted = [int(code) for code in dtc_codes(ckfb_period() / line.step) if code not in DTC_SWEEP]
        if wanted:
            _, more = convert("dtc-codes", wanted)
            codes, found = codes + wanted, np.concatenate((delays, more))
        return line, stop_path, code_delays(codes, found, line), np.sort(codes)

    # TDC, coarse then across the span found
    def sweep(name, targets):
        waves = tdc_deck(Path(folder) / name, corner, targets)
        return tdc_readings(waves, targets.size, vdd)

    def tdc_path():
        coarse, coarse_levels = sweep("tdc-coarse", np.linspace(TDC_FROM, TDC_TO, TDC_COARSE))
        low, high = span_bracket(coarse, coarse_levels)
        fine, fine_levels = sweep("tdc-fine", np.linspace(low, high, TDC_FINE))
        intervals, levels = tdc_span(coarse, coarse_levels, fine, fine_levels)
        return tdc_fit(intervals, levels), tdc_thresholds(intervals, levels) if for_model else None

    (dtc, stop_path, delays, converted), (tdc, thresholds) = ngspice.side_by_side(dtc_path, tdc_path)
    return PhaseFit(dtc, tdc, stop_path, delays, converted, thresholds)


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

class Fit(NamedTuple):
    band: int
    bands: dict
    band_step: float
    fine: FineFit
    clock: ClockFit
    phase: PhaseFit
    presets: dict
    local: FineLocal = None


def vdd_of(corner):
    if corner is not None:
        return float(corner["vdd"])
    return float(ngspice.corner_from_environment()["vdd"])


def measure_corner(folder, corner=None, fcw=FCW):
    """Every fit of the settling run at one corner, each deck in its own subfolder.

    The clock path and the phase path share no deck, so they run side by side.
    """
    folder = Path(folder)
    vdd = vdd_of(corner)
    target = 2.0 * fcw * F_REF

    # The band search has already run the chosen band at mid-scale FINE.
    def clock_chain():
        band, bands = choose_band(folder, corner, target)
        ends = [code for code in FINE_SWEEP if code != FINE_MID]
        found = dict(zip(ends, dco_frequencies(folder / "fine", corner, [(band, code) for code in ends])))
        found[FINE_MID] = bands[band]
        swept = [found[code] for code in FINE_SWEEP]
        fine = fine_fit(FINE_SWEEP, swept)
        code = curve_preset(FINE_SWEEP, swept, fcw)
        local = fine_local(FINE_SWEEP, swept, code)
        return band, bands, fine, local, clock_path(folder / "clock", corner, band, code, vdd)

    (band, bands, fine, local, clock), phase = ngspice.side_by_side(clock_chain,
                                                                    lambda: phase_path(folder, corner, vdd, True))
    words = presets(fine, phase.dtc, phase.tdc, fcw)
    step = band_step(bands) if len(bands) > 1 else 0.0
    return Fit(band, bands, step, fine, clock, phase, words, local)
