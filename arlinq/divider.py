# ==============================================================================
# divider.py : divider testbench figures from the lane table
# ==============================================================================

import sys

import numpy as np

from . import cpu, measure
from .measure import MeasurementError

TABLE      = "divider_lanes.txt"
CPU_TIME   = "divider_cpu.txt"
CYCLES     = 3
HYSTERESIS = 0.2          # band about VDD/2, fraction of VDD
LANES      = ("ck000", "ck090", "ck180", "ck270")
SUPPLY     = "vdd"
DIVIDER    = "vdd_divider"
BUFFER     = "vdd_buffer"
TANK       = "ckp"


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

def _column(name):
    """The wrdata header name of a node voltage or of a source current."""
    return f"v({name})" if name in (SUPPLY, TANK, *LANES) else f"i({name})"


def read_table(path):
    """Waveforms of the lane table, with every column that the figures need."""
    waveforms = measure.read_wrdata(path)
    names = {name.lower() for name in waveforms.names}
    missing = [_column(name) for name in (SUPPLY, TANK, DIVIDER, BUFFER, *LANES) if _column(name) not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return measure.Waveforms(waveforms.time, waveforms.values, tuple(name.lower() for name in waveforms.names))


def supply_voltage(waveforms):
    """VDD as the supply node held it over the table."""
    level = waveforms.vector(_column(SUPPLY))
    if np.ptp(level) > 1e-6 * max(abs(np.mean(level)), 1.0) or not np.mean(level) > 0:
        raise MeasurementError(f"the supply column is not one positive level ({np.min(level):g} to {np.max(level):g} V)")
    return float(np.mean(level))


# ------------------------------------------------------------------------------
# Counted cycles
# ------------------------------------------------------------------------------

def counted_edges(waveforms, cycles=CYCLES):
    """Rising and falling VDD/2 crossings of each lane over the counted cycles.

    The cycles start at the first CK000 rise of the table. Every lane keeps its first
    cycles + 1 rises from there, so the k-th rise of each lane belongs to the same
    cycle, and the falls that follow them.
    """
    vdd = supply_voltage(waveforms)
    threshold, band = vdd / 2, HYSTERESIS * vdd
    rising, falling = [], []
    for lane in LANES:
        value = waveforms.vector(_column(lane))
        rising.append(measure.edges(waveforms.time, value, threshold, "rising", band))
        falling.append(measure.edges(waveforms.time, value, threshold, "falling", band))
    if rising[0].size == 0:
        raise MeasurementError("CK000 does not rise in the table")
    first = rising[0][0]

    counted = []
    for lane, rises, falls in zip(LANES, rising, falling):
        rises = rises[rises >= first][:cycles + 1]
        if rises.size < cycles + 1:
            raise MeasurementError(f"{lane.upper()} rises {rises.size} times from the first CK000 rise, "
                                   f"{cycles + 1} needed")
        falls = falls[(falls > rises[0]) & (falls < rises[-1])]
        counted.append((rises, falls))
    return counted


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_peak_to_peak(time, value, start, stop):
    inside = (time > start) & (time < stop)
    levels = np.concatenate((np.interp([start, stop], time, value), value[inside]))
    return float(np.ptp(levels))


def figures(waveforms, cycles=CYCLES):
    """The divider testbench figures by name."""
    counted = counted_edges(waveforms, cycles)
    reference = counted[0][0]
    start, stop = reference[0], reference[-1]
    vdd = supply_voltage(waveforms)
    time = waveforms.time

    spacing = measure.quadrature_errors([rises for rises, _ in counted])
    duty = np.array([measure.duty_cycle_error(rises, falls) for rises, falls in counted])

    found = {f"lane_spacing_error_deg_{index}": float(value) for index, value in enumerate(spacing)}
    found |= {f"lane_duty_error_pct_{index}": float(value) for index, value in enumerate(duty)}
    found["divided_frequency_ghz"] = measure.mean_frequency(reference) / 1e9
    found["tank_peak_v"] = window_peak_to_peak(time, waveforms.vector(_column(TANK)), start, stop) / 2
    found["quad_error_deg"] = measure.worst(spacing)
    found["duty_error_pct"] = measure.worst(duty)

    for name, column in (("div2_power_mw", DIVIDER), ("phase_buf_power_mw", BUFFER)):
        found[name] = 1e3 * measure.mean_power(time, waveforms.vector(_column(column)), vdd, start, stop)
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_figures(folder):
    """The figures of a run folder, with the CPU time that the deck wrote."""
    found = figures(read_table(folder / TABLE))
    found["cpu_seconds"] = cpu.read_seconds(folder / CPU_TIME)
    return found


def main(argv=None):
    return measure.print_run_figures(run_figures, "Divider testbench figures from the lane table of a run.", argv)

if __name__ == "__main__":
    sys.exit(main())
