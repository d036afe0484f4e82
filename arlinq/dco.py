# ==============================================================================
# dco.py : DCO characterisation, band and fine tables
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

CODES_FILE   = "dco_codes.txt"
WAVE_FILE    = "dco_run{}.txt"
STARTUP_FILE = "dco_startup.txt"
TABLE_FILE   = "dco_table.txt"
CODE_COLUMNS = ("transient", "sweep", "band", "fine", "start", "stop", "periods")
STARTUP_COLUMNS = ("frequency", "tank_real", "tank_imaginary", "core_gm")

BANDS        = 32
FINE_TOP     = 255
FINE_MIDDLE  = 128
STEP_CODES   = (0, 1, 127, 128, 254, 255)
BAND_SWEEP   = 1
FINE_SWEEP   = 2
F_REFERENCE  = 125e6
FCW          = 25.125
LSB_LOW      = 6.1e9
LSB_HIGH     = 6.4e9
LSB_GUESS    = 0.4e6      # Hz a code, first preset estimate from a mid-scale run only
HYSTERESIS   = 0.05       # V, on TANKP - TANKN

BAND_PERIODS = 10
FINE_PERIODS = 20
SLOPE_CODES  = 16
SLOPE_OFFSETS = (-16, -8, 0, 8, 16)
REFINE_CODES = 4          # preset move that reruns the fine window
SEARCH_LIMIT = 8          # band search decks

STARTUP_POINTS = 601
STARTUP_FROM   = 3e9
STARTUP_TO     = 9e9
CORE_GM        = "@n.xdco.xm1.nsg13_lv_nmos[gm]"
TANK_SWING     = 0.4      # V a side, the ten-cycle run's start
FIELD          = re.compile(r"@[A-Z_]+@")


class Load(NamedTuple):
    deck: str
    step: str
    max_step: str
    settle: float           # s, window start
    band_stop: float        # s, run stop of a band run
    fine_stop: float        # s, run stop of a fine run
    divided: bool           # the deck holds the divider, whose outputs are checked


# The divider deck takes the ten-cycle run's own time step, because the
# trapezoidal rule lowers a tank's frequency by about (w h)^2 / 12 and the
# preset must hold in that run.
LOADS = {
    "none":    Load("dco.cir", "3p", "3p", 1.2e-9, 3.3e-9, 4.8e-9, False),
    "divider": Load("dco_divider.cir", "1p", "5p", 1.2e-9, 3.3e-9, 4.8e-9, True),
}

TANKP, TANKN = "v(tankp)", "v(tankn)"
SUPPLY       = "v(vdd_dco)"
CURRENT      = "i(vdco)"
BAND_LINES   = tuple(f"v(band{bit})" for bit in range(5))
FINE_LINES   = tuple(f"v(fine{bit})" for bit in range(8))


# ------------------------------------------------------------------------------
# Stress pairs
# ------------------------------------------------------------------------------
# Gate-source, gate-drain and drain-source pairs of the core, clamp, tail, coarse
# switches and varactors. None is ground. Every other device sits between the rails.

def _stress_pairs():
    pairs = [("tankp", "tankn"), ("tankp", "xdco.tail"), ("tankn", "xdco.tail"),
             ("xdco.tail", "xdco.vb_tail"), ("xdco.tail", None)]
    for bit in range(5):
        band_n, cap_p, cap_n = f"xdco.band_n[{bit}]", f"xdco.cap_p[{bit}]", f"xdco.cap_n[{bit}]"
        pairs += [("xdco.tail", band_n), (cap_p, band_n), (cap_n, band_n), (cap_p, cap_n),
                  (cap_p, None), (cap_n, None)]
    pairs += [("xdco.var_p", None), ("xdco.var_n", None)]
    for bit in range(8):
        pairs += [("xdco.var_p", f"fine{bit}"), ("xdco.var_n", f"fine{bit}")]
    return tuple(pairs)


STRESS_PAIRS = _stress_pairs()
STRESS_NODES = tuple(sorted({node for pair in STRESS_PAIRS for node in pair if node}))


def _vector_name(node):
    return f'v("{node}")' if "[" in node else f"v({node})"


SAVED = (TANKP, TANKN, SUPPLY, CURRENT, *BAND_LINES,
         *(_vector_name(node) for node in STRESS_NODES if node not in ("tankp", "tankn")))
DIVIDER = ("v(ip)", "v(in)")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_codes(path):
    """The code segments of a deck: one row a segment, columns CODE_COLUMNS."""
    columns = measure.read_columns(path, CODE_COLUMNS)
    table = np.column_stack([columns[name] for name in CODE_COLUMNS])
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    integers = table[:, [0, 1, 2, 3, 6]]
    if np.any(integers != np.round(integers)):
        raise MeasurementError(f"{path}: a transient, sweep, code or period count is not whole")
    if np.any(table[:, 5] <= table[:, 4]) or np.any(table[:, 6] < 2):
        raise MeasurementError(f"{path}: a segment has no window or fewer than 2 periods")
    return {name: table[:, index] for index, name in enumerate(CODE_COLUMNS)}


def tank_signal(waves):
    return waves.vector(TANKP) - waves.vector(TANKN)


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

class Segment(NamedTuple):
    frequency: float        # NaN when the window holds too few periods
    swing: float            # largest half peak-to-peak of TANKP or TANKN
    power: float            # mean supply power over the window


def segment_frequency(time, signal, start, stop, periods):
    """Mean frequency over the given number of whole periods from the first rising
    zero crossing at or after start. NaN when they do not fit before stop."""
    crossings = measure.edges(time, signal, 0.0, "rising", HYSTERESIS)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < periods + 1:
        return float("nan")
    return periods / (inside[periods] - inside[0])


def _window_mean(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than 2 time points from {start:.4g} s to {stop:.4g} s")
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def measure_segment(waves, start, stop, periods):
    # The table holds the run stop as ngspice echoes it, which can lie a rounding
    # step past the last time point.
    time = waves.time
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    frequency = segment_frequency(time, tank_signal(waves), start, stop, periods)
    keep = (time >= start) & (time <= stop)
    swing = max(np.ptp(waves.vector(TANKP)[keep]), np.ptp(waves.vector(TANKN)[keep])) / 2
    power = -_window_mean(time, waves.vector(CURRENT) * waves.vector(SUPPLY), start, stop)
    return Segment(frequency, swing, power)


def stress(waves):
    """Largest voltage across any pair of STRESS_PAIRS over the whole record."""
    largest = 0.0
    for high, low in STRESS_PAIRS:
        difference = waves.vector(f"v({high})") - (waves.vector(f"v({low})") if low else 0.0)
        largest = max(largest, measure.worst(difference))
    return largest


def applied_codes(waves, start, stop):
    """BAND and FINE as the code lines held them over the window, each bit read at half supply."""
    keep = (waves.time >= start) & (waves.time <= stop)
    half = np.mean(waves.vector(SUPPLY)[keep]) / 2

    def code(lines):
        value = 0
        for bit, name in enumerate(lines):
            level = waves.vector(name)[keep]
            if np.all(level > half):
                value |= 1 << bit
            elif not np.all(level < half):
                raise MeasurementError(f"{name} crosses half supply inside the window")
        return value

    return code(BAND_LINES), code(FINE_LINES)


def divider_toggles(waves, start, stop, periods):
    """Whether IP - IN rises once every two tank periods through the counted window."""
    tank = measure.edges(waves.time, tank_signal(waves), 0.0, "rising", HYSTERESIS)
    tank = tank[(tank >= start) & (tank <= stop)][:periods + 1]
    if tank.size < periods + 1:
        return True
    divided = measure.edges(waves.time, waves.vector(DIVIDER[0]) - waves.vector(DIVIDER[1]), 0.0, "rising",
                            HYSTERESIS)
    inside = np.count_nonzero((divided >= tank[0]) & (divided <= tank[-1]))
    return abs(inside - periods / 2) <= 1


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

class Run(NamedTuple):
    band: int
    fine: int
    frequency: float        # Hz, NaN when the tank did not give the periods
    swing: float            # V
    power: float            # W
    vmax: float             # V, largest voltage across a device over the run


def _one(mask, what):
    index = np.flatnonzero(mask)
    if index.size != 1:
        raise MeasurementError(f"{index.size} segments for {what}, exactly 1 expected")
    return int(index[0])


def measure_runs(folder):
    """One Run a row of the folder's code table, with the codes checked on their lines."""
    folder = Path(folder)
    codes = read_codes(folder / CODES_FILE)
    found = []
    for row in range(codes["transient"].size):
        transient = int(codes["transient"][row])
        path = folder / WAVE_FILE.format(transient)
        waves = measure.read_wrdata(path)
        start, stop = codes["start"][row], codes["stop"][row]
        band, fine = int(codes["band"][row]), int(codes["fine"][row])
        segment = measure_segment(waves, start, stop, int(codes["periods"][row]))
        if DIVIDER[0] in waves.names and not divider_toggles(waves, start, stop, int(codes["periods"][row])):
            raise MeasurementError(f"{path}: the divider does not divide by two through the window")
        held = applied_codes(waves, start, stop)
        if held != (band, fine):
            raise MeasurementError(f"{path}: the lines held BAND {held[0]} FINE {held[1]}, "
                                   f"the plan gave BAND {band} FINE {fine}")
        found.append(Run(band, fine, segment.frequency, segment.swing, segment.power, stress(waves)))
    return found


def startup_gain(path):
    """Start-up loop gain from the operating point and AC sweep at the tank.

    The gain is (gm/2) / (Re Y + gm/2) at the first zero of Im Y, where Y is the
    differential admittance of coil, banks, load and core and gm is one core device.
    """
    columns = measure.read_columns(path, STARTUP_COLUMNS)
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: NaN or infinite value in {name}")
    frequency = columns["frequency"]
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequency does not rise over at least 3 points")
    voltage = columns["tank_real"] + 1j * columns["tank_imaginary"]
    if np.any(voltage == 0):
        raise MeasurementError(f"{path}: zero tank voltage")
    admittance = 1.0 / voltage
    susceptance, conductance = admittance.imag, admittance.real
    change = np.flatnonzero(np.sign(susceptance[:-1]) * np.sign(susceptance[1:]) <= 0)
    if change.size == 0:
        raise MeasurementError(f"{path}: the tank has no resonance in the sweep")
    index = int(change[0])
    fraction = susceptance[index] / (susceptance[index] - susceptance[index + 1])
    resonance_g = conductance[index] + fraction * (conductance[index + 1] - conductance[index])
    gm = float(np.mean(columns["core_gm"]))
    if np.ptp(columns["core_gm"]) != 0 or not gm > 0:
        raise MeasurementError(f"{path}: the core device's gm is {gm:.4g} S, not one positive value")
    return (gm / 2) / (resonance_g + gm / 2)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _seconds(value):
    return f"{value * 1e12:.3f}p"


def _code_lines(band, fine):
    lines = [f"alter vband{bit} dc = {'$&supply' if band >> bit & 1 else 0}" for bit in range(5)]
    lines += [f"alter vfine{bit} dc = {'$&supply' if fine >> bit & 1 else 0}" for bit in range(8)]
    return lines


def startup_lines():
    """Operating point and AC sweep at BAND 0, FINE 0, before any transient.

    They run first because an operating point taken after the transients can land
    on a state with the tank far below ground (note "DCO Testbench Operating Point After
    Transients").
    """
    return [*_code_lines(0, 0), "op",
            f"let core_gm = {CORE_GM}",
            'set core_gm_text = "$&core_gm"',
            f"ac lin {STARTUP_POINTS} {STARTUP_FROM:g} {STARTUP_TO:g}",
            "let tank_real = real(v(tankp) - v(tankn))",
            "let tank_imaginary = imag(v(tankp) - v(tankn))",
            "let core_gm = 0 * tank_real + $core_gm_text",
            f"wrdata {STARTUP_FILE} tank_real tank_imaginary core_gm",
            "destroy all"]


class Planned(NamedTuple):
    sweep: int
    band: int
    fine: int
    periods: int


def band_plan(bands, codes=(FINE_MIDDLE,)):
    return [Planned(BAND_SWEEP, band, code, BAND_PERIODS) for band in bands for code in codes]


def fine_plan(band, codes):
    return [Planned(FINE_SWEEP, band, code, FINE_PERIODS) for code in codes]


def _stop(run, load):
    return load.band_stop if run.sweep == BAND_SWEEP else load.fine_stop


def run_lines(plan, load):
    """Control lines for one transient a planned run."""
    saved = " ".join(SAVED + (DIVIDER if load.divided else ()))
    lines = []
    for index, run in enumerate(plan):
        lines += [f"echo run {index}: band {run.band} fine {run.fine}", *_code_lines(run.band, run.fine),
                  f"tran {load.step} {_seconds(_stop(run, load))} 0 {load.max_step}",
                  f"wrdata {WAVE_FILE.format(index)} {saved}",
                  "destroy all"]
    return lines


def write_body(folder, load, plan, startup=False):
    """The deck body with its control section, and the code table of its runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (ngspice.ROOT / "benches" / load.deck).read_text()
    control = (startup_lines() if startup else []) + run_lines(plan, load)
    text = text.replace("@RUNS@", "\n".join(control)).replace("@SWING@", f"{TANK_SWING:g}")
    left = FIELD.search(text)
    if left:
        raise ngspice.SimulationError(f"{load.deck}: field {left[0]} is not filled in")
    body = folder / load.deck
    body.write_text(text)
    rows = [" ".join(CODE_COLUMNS)]
    rows += [f"{index} {run.sweep} {run.band} {run.fine} {load.settle:.6e} {_stop(run, load):.6e} {run.periods}"
             for index, run in enumerate(plan)]
    (folder / CODES_FILE).write_text("\n".join(rows) + "\n")
    return body


def run_deck(folder, corner, load, plan, startup=False):
    """Run one deck of the plan. Returns its Runs and the start-up gain (NaN without it)."""
    for path in Path(folder).glob("dco_*.txt"):
        path.unlink()
    body = write_body(folder, load, plan, startup)
    ngspice.run_bench(body, folder, corner)
    gain = startup_gain(Path(folder) / STARTUP_FILE) if startup else float("nan")
    return measure_runs(folder), gain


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


def next_bands(measured, target):
    """Bands to run next in the search for the band whose mid-scale frequency is nearest
    target; empty once the two bands around it are known.

    measured maps band codes to mid-scale frequencies. The ends come first. The coarse
    bank adds capacitance in equal steps, so 1/f^2 is close to a line in BAND, and the
    guess is taken on that line between the nearest measured bands either side.
    """
    ends = [band for band in (0, BANDS - 1) if band not in measured]
    if ends:
        return ends
    codes, values = _check_bands(measured)
    if target <= values[0] or target >= values[-1]:
        return []
    above = int(np.searchsorted(values, target))
    low, high = codes[above - 1], codes[above]
    if high - low == 1:
        return []
    share = (values[above - 1] ** -2 - target ** -2) / (values[above - 1] ** -2 - values[above] ** -2)
    guess = low + share * (high - low)
    first = int(np.clip(np.floor(guess), low + 1, high - 1))
    return [band for band in (first, first + 1) if low < band < high]


def nearest_band(measured, target):
    """The measured band whose frequency lies nearest target; the lower band on a tie."""
    codes, values = _check_bands(measured)
    return int(codes[int(np.argmin(np.abs(values - target)))])


def middle_bands(low, high, measured, target):
    """Bands to run at mid-scale next when every band end is known; empty once two
    adjacent measured bands lie either side of target, or the bank ends.

    The bands are then chosen by their mid-scale frequency, as the band search of the
    loops chooses them. The middles of the chords pick the first pair, and a band is
    added on the side that the bank's bow leaves open.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("a band end is missing or did not oscillate")
    if not low.min() <= target <= high.max():
        raise MeasurementError(f"no band reaches {target / 1e9:.5f} GHz")
    if not measured:
        above = int(np.clip(np.searchsorted((low + high) / 2, target), 1, BANDS - 1))
        return [above - 1, above]
    codes, values = _check_bands(measured)
    if target < values[0] and codes[0] > 0:
        return [codes[0] - 1]
    if target > values[-1] and codes[-1] < BANDS - 1:
        return [codes[-1] + 1]
    return []


# ------------------------------------------------------------------------------
# Fine bank
# ------------------------------------------------------------------------------

class FineLocal(NamedTuple):
    preset: int             # FINE code nearest the target
    slope: float            # Hz a code at the preset
    frequency: float        # Hz at the preset


def slope_codes(centre):
    """Codes of the slope window around centre, moved inside the bank at its ends."""
    centre = int(np.clip(centre, SLOPE_CODES, FINE_TOP - SLOPE_CODES))
    return [centre + offset for offset in SLOPE_OFFSETS]


def fine_local(codes, frequencies, target):
    """Preset and local slope from fine runs in one band.

    A parabola through the runs gives the code nearest target and its derivative
    there. The preset must lie inside the codes run, so the slope is never an
    extrapolation.
    """
    codes = measure._finite(codes, "fine codes", 3)
    frequencies = measure._finite(frequencies, "fine frequencies", 3)
    if codes.size != frequencies.size:
        raise MeasurementError(f"{codes.size} fine codes against {frequencies.size} frequencies")
    if np.unique(codes).size != codes.size:
        raise MeasurementError("a fine code was run twice")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the DCO frequency does not rise with FINE")
    centre = codes.mean()
    curve = np.polyfit(codes - centre, frequencies, 2)
    candidates = np.arange(int(codes[0]), int(codes[-1]) + 1)
    values = np.polyval(curve, candidates - centre)
    if not values[0] <= target <= values[-1]:
        raise MeasurementError(f"{target / 1e9:.5f} GHz lies outside FINE {int(codes[0])} to {int(codes[-1])}")
    preset = int(candidates[np.argmin(np.abs(values - target))])
    slope = float(np.polyval(np.polyder(curve), preset - centre))
    if not slope > 0:
        raise MeasurementError(f"the fine bank falls at FINE {preset}")
    return FineLocal(preset, slope, float(np.polyval(curve, preset - centre)))


def preset_estimate(low, high, middle, band, target):
    """First FINE estimate: on a parabola through both ends and mid-scale of the band,
    or from its mid-scale run alone."""
    ends = np.array([low[band], middle[band], high[band]])
    if np.all(np.isfinite(ends)):
        codes = np.arange(FINE_TOP + 1)
        curve = np.polyval(np.polyfit([0, FINE_MIDDLE, FINE_TOP], ends, 2), codes)
        code = codes[np.argmin(np.abs(curve - target))]
    else:
        code = FINE_MIDDLE + (target - middle[band]) / LSB_GUESS
    return int(np.clip(round(code), 0, FINE_TOP))


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

class DcoTable(NamedTuple):
    band_low: np.ndarray          # Hz at FINE 0 by band, NaN where not run
    band_high: np.ndarray         # Hz at FINE 255 by band, NaN where not run
    band_middle: np.ndarray       # Hz at FINE 128 by band, NaN where not run
    band: int                     # band chosen for the target
    preset: int                   # FINE code nearest the target
    fine_codes: np.ndarray        # codes run in the chosen band
    fine_frequencies: np.ndarray  # Hz
    slope: float                  # Hz a code at the preset
    startup_gain: float
    vmax: float                   # V
    power: float                  # W
    swing: float                  # V
    target: float                 # Hz


def _load(load):
    if load not in LOADS:
        raise MeasurementError(f"load {load!r} is none of {', '.join(LOADS)}")
    return LOADS[load]


def characterise(folder, corner=None, fcw=FCW, every_band=False, load="none"):
    """Band table, preset and local fine slope of the DCO at one corner, each deck in
    a subfolder of folder. The table is also written to folder/dco_table.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = _load(load)
    target = 2.0 * fcw * F_REFERENCE
    low, high, middle = (np.full(BANDS, np.nan) for _ in range(3))
    runs = []

    # band ends or band search
    if every_band:
        found, gain = run_deck(folder / "bands", corner, deck, band_plan(range(BANDS), (0, FINE_TOP)), True)
        runs += found
        for run in found:
            (low if run.fine == 0 else high)[run.band] = run.frequency
        measured = {}
        for attempt in range(1, SEARCH_LIMIT + 1):
            wanted = middle_bands(low, high, measured, target)
            if not wanted:
                break
            found, _ = run_deck(folder / f"middle-{attempt}", corner, deck, band_plan(wanted))
            runs += found
            measured.update((run.band, run.frequency) for run in found)
        else:
            raise MeasurementError(f"the mid-scale runs did not bracket the target within {SEARCH_LIMIT} decks")
    else:
        measured, gain = {}, None
        for attempt in range(1, SEARCH_LIMIT + 1):
            wanted = next_bands(measured, target)
            if not wanted:
                break
            found, startup = run_deck(folder / f"band-{attempt}", corner, deck, band_plan(wanted), gain is None)
            gain = startup if gain is None else gain
            runs += found
            measured.update((run.band, run.frequency) for run in found)
        else:
            raise MeasurementError(f"the band search did not end within {SEARCH_LIMIT} decks")
    for number, frequency in measured.items():
        middle[number] = frequency
    band = nearest_band(measured, target)

    # fine window, moved once when the preset lies away from its centre
    fine = {}
    codes = slope_codes(preset_estimate(low, high, middle, band, target))
    for attempt in (1, 2):
        wanted = [code for code in codes if code not in fine]
        found, _ = run_deck(folder / f"fine-{attempt}", corner, deck, fine_plan(band, wanted))
        runs += found
        fine.update((run.fine, run.frequency) for run in found)
        moved = slope_codes(next_centre(codes, [fine[code] for code in codes], target))
        if attempt == 2 or abs(moved[2] - codes[2]) <= REFINE_CODES:
            break
        codes = moved
    local = fine_local(codes, [fine[code] for code in codes], target)

    table = DcoTable(low, high, middle, band, local.preset,
                     np.array(sorted(fine), dtype=float), np.array([fine[code] for code in sorted(fine)]),
                     local.slope, gain, max(run.vmax for run in runs),
                     max(run.power for run in runs), max(run.swing for run in runs), target)
    write_table(folder / TABLE_FILE, table)
    return table


def next_centre(codes, frequencies, target):
    """Preset from a fine window, or a step along its line when target lies outside it."""
    values = measure._finite(frequencies, "fine frequencies", len(codes))
    if values.min() <= target <= values.max():
        return fine_local(codes, values, target).preset
    slope = np.polyfit(codes, values, 1)[0]
    if not slope > 0:
        raise MeasurementError("the DCO frequency does not rise with FINE")
    middle = len(codes) // 2
    return int(np.clip(round(codes[middle] + (target - values[middle]) / slope), 0, FINE_TOP))


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

SCALARS = ("band", "preset", "slope", "startup_gain", "vmax", "power", "swing", "target")
BAND_HEADER = ("band", "low", "high", "middle")
FINE_HEADER = ("fine", "frequency")


def write_table(path, table):
    lines = [f"{name} = {float(getattr(table, name)):.12g}" for name in SCALARS]
    lines.append(" ".join(BAND_HEADER))
    lines += [f"{band} {table.band_low[band]:.12g} {table.band_high[band]:.12g} {table.band_middle[band]:.12g}"
              for band in range(BANDS)]
    lines.append(" ".join(FINE_HEADER))
    lines += [f"{int(code)} {frequency:.12g}" for code, frequency in zip(table.fine_codes, table.fine_frequencies)]
    Path(path).write_text("\n".join(lines) + "\n")


def _numbers(path, row, width):
    if len(row) != width:
        raise MeasurementError(f"{path}: a row has {len(row)} values, {width} expected")
    try:
        return [float(token) for token in row]
    except ValueError:
        raise MeasurementError(f"{path}: {' '.join(row)!r} is not a row of numbers") from None


def read_table(folder):
    """The DcoTable that characterise wrote into folder."""
    path = Path(folder) / TABLE_FILE
    lines = [line.split() for line in measure.read_text(path).splitlines() if line.strip()]
    scalars = {}
    for row in lines[:len(SCALARS)]:
        if len(row) != 3 or row[1] != "=":
            raise MeasurementError(f"{path}: {' '.join(row)!r} is not a 'name = value' line")
        scalars[row[0]] = _numbers(path, row[2:], 1)[0]
    if tuple(scalars) != SCALARS:
        raise MeasurementError(f"{path}: the values are not {', '.join(SCALARS)}")
    rest = lines[len(SCALARS):]
    if not rest or tuple(rest[0]) != BAND_HEADER or len(rest) < BANDS + 2 \
            or tuple(rest[BANDS + 1]) != FINE_HEADER:
        raise MeasurementError(f"{path}: the band table of {BANDS} rows or the fine table header is missing")
    bands = np.array([_numbers(path, row, len(BAND_HEADER)) for row in rest[1:BANDS + 1]])
    fine = np.array([_numbers(path, row, len(FINE_HEADER)) for row in rest[BANDS + 2:]]).reshape(-1, 2)
    if np.any(bands[:, 0] != np.arange(BANDS)):
        raise MeasurementError(f"{path}: the band rows are not 0 to {BANDS - 1} in order")

    # every scalar and fine run must be a number; band ends may be NaN (not run)
    for name in SCALARS:
        if not math.isfinite(scalars[name]):
            raise MeasurementError(f"{path}: {name} is not finite")
    if fine.shape[0] < 3 or not np.all(np.isfinite(fine)):
        raise MeasurementError(f"{path}: fewer than 3 fine runs, or one is not finite")
    codes = fine[:, 0]
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > FINE_TOP:
        raise MeasurementError(f"{path}: the fine codes are not whole, rising codes of the bank")
    if np.any(np.isinf(bands)):
        raise MeasurementError(f"{path}: an infinite band frequency")
    for name in ("band", "preset"):
        if scalars[name] != round(scalars[name]):
            raise MeasurementError(f"{path}: {name} is not a whole code")
    band, preset = int(scalars["band"]), int(scalars["preset"])
    if not (0 <= band < BANDS and 0 <= preset <= FINE_TOP):
        raise MeasurementError(f"{path}: BAND {band} or FINE {preset} lies outside the banks")
    return DcoTable(bands[:, 1], bands[:, 2], bands[:, 3], band, preset, fine[:, 0], fine[:, 1],
                    scalars["slope"], scalars["startup_gain"], scalars["vmax"], scalars["power"],
                    scalars["swing"], scalars["target"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def band_figures(low, high):
    """Figures of the band table (frequency at FINE 0 and 255 by band)."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (BANDS,) or high.shape != (BANDS,):
        raise MeasurementError(f"band table needs {BANDS} bands")
    ranges = high - low
    narrow = np.minimum(ranges[:-1], ranges[1:])
    overlap = 100 * (high[:-1] - low[1:]) / narrow
    reach = (high >= LSB_LOW) & (low <= LSB_HIGH)
    lsb = ranges[reach] / FINE_TOP if np.any(reach) else np.array([np.nan])
    return {
        "band_low_ghz":     np.min(low) / 1e9,
        "band_high_ghz":    np.max(high) / 1e9,
        "band_overlap_pct": np.min(overlap),
        "band_monotonic":   float(np.all(np.diff(low) > 0)),
        "fine_lsb_mhz":     np.mean(lsb) / 1e6,
        "dco_failed_runs":  float(np.count_nonzero(~np.isfinite(low)) + np.count_nonzero(~np.isfinite(high))),
    }


def figures(table):
    """Every DCO figure of a DcoTable. The band figures need every band end."""
    ends = np.concatenate((table.band_low, table.band_high))
    values = {}
    if np.any(np.isfinite(ends)):
        values.update(band_figures(table.band_low, table.band_high))
    rising = np.all(np.diff(np.asarray(table.fine_frequencies)[np.argsort(table.fine_codes)]) > 0)
    if np.any(np.isfinite(ends)):
        rising = rising and np.all(table.band_high > table.band_low)
    values.update({
        "fine_monotonic":     float(rising),
        "dco_fine_slope_mhz": table.slope / 1e6,
        "dco_preset_band":    float(table.band),
        "dco_preset_fine":    float(table.preset),
        "dco_startup_gain":   table.startup_gain,
        "dco_vmax_v":         table.vmax,
        "dco_power_mw":       table.power * 1e3,
        "dco_swing_v":        table.swing,
    })
    return {name: float(value) for name, value in values.items()}


# ------------------------------------------------------------------------------
# Full sweep
# ------------------------------------------------------------------------------

def sweep(folder, corner=None):
    """Every fine code of the preset band, against the short characterisation.

    The slope is fitted over the same window of 16 codes either side of the preset.
    The two halves of the bank run side by side.
    """
    folder = Path(folder)
    table = characterise(folder / "short", corner)

    def half(number):
        codes = range(number * FINE_MIDDLE, (number + 1) * FINE_MIDDLE)
        return run_deck(folder / f"sweep-{number}", corner, LOADS["none"], fine_plan(table.band, codes))[0]

    found = ngspice.side_by_side(lambda: half(0), lambda: half(1))
    frequency = np.array([run.frequency for runs in found for run in runs])
    if frequency.size != FINE_TOP + 1 or not np.all(np.isfinite(frequency)):
        raise MeasurementError("a run of the full fine sweep failed")
    window = np.array(slope_codes(table.preset))
    near = np.arange(window[0], window[-1] + 1)
    local = fine_local(near, frequency[near], table.target)
    steps = np.diff(frequency)
    return {
        "dco_sweep_slope_mhz":     local.slope / 1e6,
        "dco_sweep_preset_fine":   float(local.preset),
        "dco_sweep_gain_diff_pct": 100 * (local.slope - table.slope) / table.slope,
        "dco_sweep_lsb_min_mhz":   np.min(steps) / 1e6,
        "dco_sweep_lsb_max_mhz":   np.max(steps) / 1e6,
        "dco_sweep_monotonic":     float(np.all(steps > 0)),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the DCO at one corner, or print the figures "
                                                 "of a folder's DCO table.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="run the characterisation at this corner first")
    parser.add_argument("--every-band", action="store_true", help="both ends of all 32 bands")
    parser.add_argument("--load", default="none", choices=sorted(LOADS))
    parser.add_argument("--fcw", type=float, default=FCW)
    parser.add_argument("--sweep", action="store_true", help="every fine code of the preset band")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder given and SIGNOFF_DIR is not set")
        return 1
    corner = ngspice.corners()[arguments.corner] if arguments.corner else None
    try:
        if arguments.sweep:
            values = sweep(folder, corner)
        else:
            if arguments.corner:
                characterise(folder, corner, arguments.fcw, arguments.every_band, arguments.load)
            values = figures(read_table(folder))
    except (MeasurementError, ngspice.SimulationError) as error:
        print(f"Error: {error}")
        return 1
    values["cpu_seconds"] = ngspice.child_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
