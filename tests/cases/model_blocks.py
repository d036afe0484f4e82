# ==============================================================================
# model_blocks.py : generator of a small known blocks bench folder
# ==============================================================================

"""Writes model_blocks/ with the dco, dtc, tdc and counter tables of a blocks bench run.

Every table is made up here, none is cut from a bench run. Run it from the work tree
(.venv/bin/python tests/cases/model_blocks.py) after a change here. The tank is a
triangle and every other signal is piecewise linear on the written time points, so every
crossing is exact.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dtc_known  # noqa: E402

FOLDER = HERE / "model_blocks"
PS     = 1e-12
NS     = 1e-9
VDD    = 1.2

# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------

BANDS      = 32
BAND_LOW   = 5.6e9 + 40e6 * np.arange(BANDS)
BAND_HIGH  = BAND_LOW + 100e6 + 1e6 * np.arange(BANDS)
STEP_BAND  = 14                   # the first band that reaches 6.25 GHz
STEP_CODES = (0, 1, 127, 128, 254, 255)
STEP_RISE  = np.array([0.0, 0.38e6, 56e6, 56.45e6, 113.4e6, 114e6])

DTC_T0     = 300 * PS
DTC_STEP   = 30 * PS
DTC_BOW    = ((13, 6 * PS), (27, -3 * PS))

TDC_FIRST  = 46.25 * PS
TDC_LSB    = 5 * PS
TDC_MOVED  = (8, 2.5 * PS)        # threshold of level 9 sits half a sweep step late
TDC_SWEEP  = (30 * PS, 130 * PS, 2.5 * PS)

STOP_DELAY_PS = 42.5


def tdc_thresholds():
    thresholds = TDC_FIRST + TDC_LSB * np.arange(16)
    thresholds[TDC_MOVED[0]] += TDC_MOVED[1]
    return thresholds


def step_frequencies():
    return BAND_LOW[STEP_BAND] + STEP_RISE


# ------------------------------------------------------------------------------
# DCO
# ------------------------------------------------------------------------------

def write_dco(folder, periods=2):
    """One transient with every segment in turn, each a triangle tank wave of its frequency."""
    rows = []
    for band in range(BANDS):
        rows += [(1, band, 0, BAND_LOW[band]), (1, band, 255, BAND_HIGH[band])]
    rows += [(2, STEP_BAND, code, frequency) for code, frequency in zip(STEP_CODES, step_frequencies())]

    amplitude = 0.4
    times, levels = [0.0, 0.1 * NS], [0.0, -amplitude]
    start = 0.2 * NS
    lines = ["transient sweep band fine start stop periods"]
    for sweep, band, fine, frequency in rows:
        period = 1.0 / frequency
        for cycle in range(periods + 2):
            corner = start + cycle * period
            times += [corner, corner + period / 4, corner + period / 2, corner + 3 * period / 4]
            levels += [0.0, amplitude, 0.0, -amplitude]
        lines.append(f"0 {sweep} {band} {fine} {start - period / 8:.15e} {start + (periods + 1) * period:.15e} {periods}")
        start += (periods + 2) * period
    times.append(start)
    levels.append(0.0)

    time, tank = np.array(times), np.array(levels)
    table = np.column_stack([time, VDD + tank / 2, VDD - tank / 2, np.full_like(time, VDD), np.full_like(time, -4e-3)])
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "dco_run0.txt", table, fmt="%.15e", header="time v(tankp) v(tankn) v(vdd_dco) i(vdco)",
               comments="")
    (folder / "dco_codes.txt").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# DTC
# ------------------------------------------------------------------------------

def dtc_delays():
    return dtc_known.known_delays(step=DTC_STEP, t0=DTC_T0, bows=DTC_BOW)


def write_dtc(folder):
    dtc_known.write(folder / "dtc_wave.txt", *dtc_known.waves(dtc_delays()))


# ------------------------------------------------------------------------------
# TDC
# ------------------------------------------------------------------------------

class Signal:
    def __init__(self, level):
        self.times, self.levels = [0.0], [level]

    def step(self, time, level, ramp=20 * PS):
        self.times += [time - ramp / 2, time + ramp / 2]
        self.levels += [self.levels[-1], level]

    def pulse(self, time, width):
        self.step(time, VDD)
        self.step(time + width, 0.0)


def write_tdc(folder, tconv=2.5 * NS, tref=8 * NS, tread=1.8 * NS, tlate=4.5 * NS, settle=0.55 * NS):
    """A latch-setting START, the fine sweep, then the hold pair at the sweep ends."""
    low, high, step = TDC_SWEEP
    delays = list(low + step * np.arange(int(round((high - low) / step)) + 1))
    thresholds = tdc_thresholds()
    start, stop, supply = Signal(0.0), Signal(0.0), Signal(-0.3e-3)
    bits = [Signal(0.0) for _ in range(16)]

    first = 1 * NS
    start.pulse(first, 1.5 * NS)
    times = [first + (number + 1) * tconv for number in range(len(delays))]
    hold = first + len(delays) * tconv + tref
    times += [hold, hold + tref]
    delays += [low, high]
    for number, (time, delay) in enumerate(zip(times, delays)):
        start.pulse(time, 1.5 * NS if number < len(times) - 2 else tref / 2)
        stop.pulse(time + delay, 156 * PS)
        code = int(np.searchsorted(thresholds, delay, side="right"))
        for bit, signal in enumerate(bits):
            level = VDD if code > bit else 0.0
            if level != signal.levels[-1]:
                signal.step(time + delay + settle, level)
    end = hold + 2 * tref + 0.2 * NS

    signals = {"v(start)": start, "v(stop)": stop, "i(VDD)": supply,
               **{f"v(q{bit})": signal for bit, signal in enumerate(bits)}}
    grid = np.unique(np.concatenate([signal.times for signal in signals.values()] + [[end]]))
    table = np.column_stack([grid, *(np.interp(grid, signal.times, signal.levels) for signal in signals.values())])
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "tdc_fine.txt", table, fmt="%.10e", header=" ".join(["time", *signals]), comments="")
    (folder / "tdc_sweep.txt").write_text(
        "vsup tref tconv tread tlate nconv sweep_low sweep_high sweep_step\n"
        f"{VDD} {tref} {tconv} {tread} {tlate} {len(delays) - 2} {low} {high} {step}\n")


# ------------------------------------------------------------------------------
# Counter
# ------------------------------------------------------------------------------

def write_counter(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "counter.log").write_text(
        "No. of Data Rows : 3531\n"
        "counter_count_ok = 1\n"
        "counter_early_ok = 1\n"
        "counter_stop_ok = 1\n"
        f"counter_stop_delay_ps = {STOP_DELAY_PS}\n"
        "counter_stop_spread_ps = 3.5\n"
        "Note: Simulation executed from .control section\n")


if __name__ == "__main__":
    write_dco(FOLDER / "dco")
    write_dtc(FOLDER / "dtc")
    write_tdc(FOLDER / "tdc")
    write_counter(FOLDER / "counter")
