# ==============================================================================
# dtc.py : DTC characterisation, delay table and full sweep
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

DECK        = ngspice.ROOT / "benches" / "dtc.cir"
SWEEP_DECK  = ngspice.ROOT / "benches" / "dtc_sweep.cir"
WAVES       = "dtc_wave.txt"
TABLE       = "dtc_table.txt"
STAGES      = 20
TOP_CODE    = STAGES - 1
WARM_CODE   = TOP_CODE
ORDER       = tuple(range(TOP_CODE, -1, -1))
SWEEP_ORDER = tuple(range(STAGES))
F_REF       = 125e6
FCW         = 25.125
HYSTERESIS  = 0.1       # of VDD
LINE_SLACK  = 0.2       # lines, how far a monitor may sit from a whole count
POWER_LEAD  = 0.5e-9    # the power window opens this long before a FREF edge
WARM_EDGES  = 1         # FREF edges not measured after the operating point

INPUT     = "v(fref)"
REFERENCE = "v(frefb)"
DELAYED   = "v(fref_dly)"
CODE      = "v(code)"
KEY       = "v(key)"
SUPPLY    = "v(vdd)"
CURRENT   = "i(vdd)"


def ckv2_period(fcw=FCW, reference=F_REF):
    """The CKV/2 period at a frequency control word."""
    return 1.0 / (reference * fcw)


class DtcTable(NamedTuple):
    codes: np.ndarray       # converted codes, rising
    delays: np.ndarray      # s, FREF pin crossing to FREF_DLY crossing, each code
    t0: float               # s, line through every code, at code 0
    step: float             # s a code, the same line
    inl: float              # steps, largest distance of a code from the line
    top_delay: float        # s, code 19
    range_margin: float     # s, range less 328 ps and one step
    power: float            # W, DTC supply over the walk down from code 19


# ------------------------------------------------------------------------------
# Edges and codes
# ------------------------------------------------------------------------------

def pair_edges(reference, delayed, end):
    """Delay from each FREF edge to the one FREF_DLY edge before the next FREF edge.

    The last FREF edge takes its FREF_DLY edge from the rest of the record, up to end.
    """
    reference = measure._window(reference)
    delayed = measure._window(delayed)
    if reference.size == 0:
        raise MeasurementError("no FREF edge in the record")
    if delayed.size and delayed[0] < reference[0]:
        raise MeasurementError(f"a FREF_DLY edge at {delayed[0] * 1e9:.4f} ns comes before the first FREF edge")
    if reference[-1] >= end:
        raise MeasurementError("the record ends at the last FREF edge")

    bounds = np.append(reference, end)
    found = np.searchsorted(delayed, bounds, side="left")
    counts = np.diff(found)
    for index, count in enumerate(counts):
        if count != 1:
            raise MeasurementError(f"{count} FREF_DLY edges between FREF edge {index} at "
                                   f"{reference[index] * 1e9:.4f} ns and the next")
    if found[-1] != delayed.size:
        raise MeasurementError("a FREF_DLY edge comes after the end of the record")
    return delayed[found[:-1]] - reference


def edge_codes(time, code, key, at):
    """The DTC code that the EB and EK lines hold at each given time.

    code counts the EB lines that are high and key the EK lines, both in lines.
    """
    counted = np.interp(at, time, code)
    keys = np.interp(at, time, key)
    whole = np.rint(counted)
    loose = np.flatnonzero((np.abs(counted - whole) > LINE_SLACK) | (np.abs(keys - 1.0) > LINE_SLACK))
    if loose.size:
        index = int(loose[0])
        raise MeasurementError(f"the code lines at FREF edge {index} are no DTC code "
                               f"({counted[index]:.2f} EB lines and {keys[index]:.2f} EK lines high)")
    codes = whole.astype(int) - 1
    outside = np.flatnonzero((codes < 0) | (codes >= STAGES))
    if outside.size:
        raise MeasurementError(f"code {codes[outside[0]]} at FREF edge {int(outside[0])} is outside 0 to {STAGES - 1}")
    return codes


class Conversions(NamedTuple):
    codes: np.ndarray       # in the order converted
    delays: np.ndarray      # s
    reference: np.ndarray   # s, FREF pin edges
    waves: measure.Waveforms
    vdd: float


def conversions(folder, order):
    """Codes and delays of the measured edges of a DTC deck, which must convert order."""
    path = Path(folder) / WAVES
    waves = measure.read_wrdata(path)
    supply = waves.vector(SUPPLY)
    vdd = float(np.mean(supply))
    if not vdd > 0 or np.ptp(supply) > 1e-3 * vdd:
        raise MeasurementError(f"{path}: the supply column is not a steady positive level ({vdd:.4g} V)")

    # edges and their codes
    def rising(name):
        return measure.edges(waves.time, waves.vector(name), vdd / 2, "rising", HYSTERESIS * vdd)

    reference = rising(REFERENCE)
    delays = pair_edges(reference, rising(DELAYED), waves.time[-1])
    codes = edge_codes(waves.time, waves.vector(CODE), waves.vector(KEY), reference)

    # The first edge after the operating point is late by a few picoseconds, so
    # it is paired and checked but not measured.
    if reference.size <= WARM_EDGES:
        raise MeasurementError(f"{path}: {reference.size} FREF edges, all before the first measured one")
    if codes[0] != WARM_CODE:
        raise MeasurementError(f"{path}: the warm-up edge converts code {codes[0]}, not {WARM_CODE}")
    reference, delays, codes = reference[WARM_EDGES:], delays[WARM_EDGES:], codes[WARM_EDGES:]
    if codes.size != len(order) or np.any(codes != np.asarray(order)):
        wrong = next((index for index, (got, wanted) in enumerate(zip(codes, order)) if got != wanted),
                     min(codes.size, len(order)))
        raise MeasurementError(f"{path}: {codes.size} measured edges convert "
                               f"{' '.join(map(str, codes[:wrong + 1]))}, where the deck sets "
                               f"{' '.join(map(str, order[:wrong + 1]))}")
    return Conversions(codes, delays, reference, waves, vdd)


def buffer_delay(folder):
    """Mean delay of the reference buffer, from its input crossing to the DTC's FREF pin crossing.

    The loop runs time FREF at the buffer input, so their DTC delay is this one longer.
    """
    path = Path(folder) / WAVES
    waves = measure.read_wrdata(path)
    vdd = float(np.mean(waves.vector(SUPPLY)))
    if not vdd > 0:
        raise MeasurementError(f"{path}: no supply level")
    source, pin = (measure.edges(waves.time, waves.vector(name), vdd / 2, "rising", HYSTERESIS * vdd)
                   for name in (INPUT, REFERENCE))
    if source.size == 0 or source.size != pin.size:
        raise MeasurementError(f"{path}: {source.size} FREF edges at the buffer input against {pin.size} at the DTC")
    delays = pin - source
    if np.any(delays <= 0) or np.any(delays >= np.min(np.diff(source), initial=np.inf)):
        raise MeasurementError(f"{path}: a buffer input edge is not followed by its own DTC input edge")
    return float(np.mean(delays))


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def walk_power(found):
    """Supply power over the whole periods from the edge of code 19 to that of code 0."""
    start = np.flatnonzero(found.codes == TOP_CODE)
    stop = np.flatnonzero(found.codes == 0)
    if start.size == 0 or stop.size == 0 or not start[0] < stop[-1]:
        raise MeasurementError(f"the deck does not walk down from code {TOP_CODE} to code 0")
    window = found.reference[[start[0], stop[-1]]] - POWER_LEAD
    return measure.mean_power(found.waves.time, found.waves.vector(CURRENT), found.vdd, *window)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def make_table(codes, delays, power):
    """A DtcTable from the delay of each converted code and the supply power.

    Every code of the chain must be converted exactly once.
    """
    codes = measure._finite(codes, "DTC codes", 1)
    delays = measure._finite(delays, "DTC delays", 1)
    if codes.size != delays.size:
        raise MeasurementError(f"{codes.size} DTC codes against {delays.size} delays")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= STAGES)):
        raise MeasurementError(f"DTC codes must be whole numbers from 0 to {STAGES - 1}")
    codes = codes.astype(int)
    values, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise MeasurementError(f"DTC code {', '.join(map(str, values[counts > 1]))} is converted more than once")
    missing = sorted(set(range(STAGES)) - set(codes.tolist()))
    if missing:
        raise MeasurementError(f"no delay for DTC code {', '.join(map(str, missing))}")
    if not (np.isfinite(power) and power > 0):
        raise MeasurementError(f"{power} W is no supply power")
    if np.any(delays <= 0):
        raise MeasurementError("a DTC delay is not positive")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]

    # line through every code
    step, t0 = np.polyfit(codes, delays, 1)
    if not step > 0:
        raise MeasurementError("the DTC delay does not grow with the code")
    inl = float(np.max(np.abs(delays - (t0 + step * codes))) / step)

    top = float(delays[codes == TOP_CODE][0])
    span = top - float(delays[codes == 0][0])
    margin = span - measure.DTC_RANGE_TARGET - step
    return DtcTable(codes, delays, float(t0), float(step), inl, top, float(margin), float(power))


def code_delays(table, stages=STAGES):
    """Delay of every code up to stages, measured where converted and from the line elsewhere."""
    if int(np.max(table.codes)) >= stages:
        raise MeasurementError(f"code {int(np.max(table.codes))} is converted, but the DTC has {stages} stages")
    delays = table.t0 + table.step * np.arange(stages)
    delays[table.codes] = table.delays
    return delays


def write_table(folder, table):
    path = Path(folder) / TABLE
    lines = [f"power_w {table.power:.12e}", "code delay_s"]
    lines += [f"{code:d} {delay:.12e}" for code, delay in zip(table.codes, table.delays)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(folder):
    """The DtcTable that characterise wrote in folder."""
    path = Path(folder) / TABLE
    rows = [line.split() for line in measure.read_text(path).splitlines() if line.strip()]
    if len(rows) < 3 or len(rows[0]) != 2 or rows[0][0] != "power_w" or rows[1] != ["code", "delay_s"]:
        raise MeasurementError(f"{path}: not a DTC table (a power_w line, then a code delay_s header)")
    if any(len(row) != 2 for row in rows[2:]):
        raise MeasurementError(f"{path}: a row does not hold one code and one delay")
    try:
        power = float(rows[0][1])
        values = np.array(rows[2:], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    try:
        return make_table(values[:, 0], values[:, 1], power)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Characterisation and figures
# ------------------------------------------------------------------------------

def measured(folder):
    """The DtcTable of a finished benches/dtc.cir run in folder, from its waveforms."""
    found = conversions(folder, ORDER)
    return make_table(found.codes, found.delays, walk_power(found))


def characterise(folder, corner=None):
    """Run the short DTC deck in folder, write its table there and return it."""
    folder = Path(folder)
    ngspice.run_bench(DECK, folder, corner)
    table = measured(folder)
    write_table(folder, table)
    return table


def figures(table):
    """DTC figures of a DtcTable."""
    if not isinstance(table, DtcTable):
        raise MeasurementError(f"DTC figures need a DtcTable, not {type(table).__name__}")
    dnl = np.diff(table.delays) / table.step - 1.0
    values = {
        "dtc_step_ps":         table.step * 1e12,
        "dtc_t0_ps":           table.t0 * 1e12,
        "dtc_range_ps":        float(table.top_delay - table.delays[0]) * 1e12,
        "dtc_range_margin_ps": table.range_margin * 1e12,
        "dtc_g":               ckv2_period() / table.step,
        "dtc_inl_max_steps":   table.inl,
        "dtc_dnl_max_steps":   measure.worst(dnl),
        "dtc_monotonic":       float(np.all(np.diff(table.delays) > 0)),
        "dtc_power_mw":        table.power * 1e3,
    }
    values.update({f"dtc_delay_ps_{code}": float(delay) * 1e12 for code, delay in zip(table.codes, table.delays)})
    return values


# ------------------------------------------------------------------------------
# Full sweep
# ------------------------------------------------------------------------------

def sweep_delays(folder):
    """Delay of every code, from a finished benches/dtc_sweep.cir run in folder."""
    found = conversions(folder, SWEEP_ORDER)
    return found.delays


def sweep_figures(table, delays):
    """Difference of the full sweep from the short characterisation, and the sweep's own transfer."""
    delays = measure._finite(delays, "swept DTC delays", 2)
    if delays.size <= int(np.max(table.codes)):
        raise MeasurementError(f"the sweep gives {delays.size} codes, the table holds code {int(np.max(table.codes))}")
    difference = delays[table.codes] - table.delays
    span = delays[-1] - delays[0]
    return {
        "dtc_sweep_delay_diff_ps": measure.worst(difference) * 1e12,
        "dtc_sweep_step_ps":       span / (delays.size - 1) * 1e12,
        "dtc_sweep_range_ps":      span * 1e12,
    }


def sweep(folder, corner=None):
    """Run the short characterisation and the all-code deck side by side, in subfolders."""
    folder = Path(folder)

    def every():
        ngspice.run_bench(SWEEP_DECK, folder / "sweep", corner)
        return sweep_delays(folder / "sweep")

    table, delays = ngspice.side_by_side(lambda: characterise(folder / "short", corner), every)
    return sweep_figures(table, delays)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DTC figures of a finished benches/dtc.cir run folder, "
                                                 "or the short characterisation or the full sweep run at a corner.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="run the short characterisation at this corner in folder")
    parser.add_argument("--sweep", metavar="CORNER", help="run the full sweep at this corner in folder")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        if arguments.sweep:
            values = sweep(folder, ngspice.corners()[arguments.sweep])
            values["cpu_seconds"] = ngspice.child_seconds()
        elif arguments.corner:
            values = figures(characterise(folder, ngspice.corners()[arguments.corner]))
            values["cpu_seconds"] = ngspice.child_seconds()
        else:
            values = figures(measured(folder))
    except (MeasurementError, ngspice.SimulationError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
