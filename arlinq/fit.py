# ==============================================================================
# fit.py : fits, preset words and deck helpers of the loop runs
# ==============================================================================

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

F_REF        = 125e6
FCW          = 25.125
FINE_CODES   = 256
DTC_STAGES   = 20
TDC_LEVELS   = 16
D_OFFSET     = 1
TDC_CENTRE   = 8.5       # TDC levels at which the loop settles, floor bias included

FIELD = re.compile(r"@[A-Z_]+@")

# numerical settings shared by the settling run and its decks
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


class DtcFit(NamedTuple):
    t0: float          # s at code 0
    step: float        # s per code
    inl: float         # steps, largest distance from the line


class TdcFit(NamedTuple):
    lsb: float         # s per level
    offset: float      # s, interval at which level 1 starts
    points: int        # unsaturated readings used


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


def vdd_of(corner):
    if corner is not None:
        return float(corner["vdd"])
    return float(ngspice.corner_from_environment()["vdd"])
