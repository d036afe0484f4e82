# ==============================================================================
# dco_known.py : generator of known DCO characterisation tables
# ==============================================================================

"""Writes dco_known/ with a run folder, a start-up sweep and a DcoTable file.

Run it from the work tree (.venv/bin/python tests/cases/dco_known.py) after a change here.
Every value is made up here. The tank is a sine sampled so that every rising zero crossing
is a time point, and every other node is flat.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "dco_known"
sys.path.insert(0, str(HERE.parent.parent))

from arlinq import dco  # noqa: E402

VDD      = 1.2
SETTLE   = 0.3e-9
SAMPLES  = 12             # points a period
SWING    = 0.42           # V, TANKP - TANKN peak
CURRENT  = -4e-3          # A through VDCO
LEVEL    = 0.3            # V on every stress node but the tank and the code lines

# known bank: one band, a parabola in FINE with its slope known at PRESET
TARGET   = 2 * 25.125 * 125e6
PRESET   = 99
SLOPE    = 0.404e6        # Hz a code at PRESET
CURVE    = 300.0          # Hz a code squared
BAND     = 18
RUN_CODES = (83, 91, 99, 107, 115)

# known tank for the start-up gain: parallel G, L and C, and one core device's gm
TANK_G   = 2.0e-3
TANK_L   = 1.2e-9
TANK_C   = 0.55e-12
CORE_GM  = 13.0e-3


def bank(code):
    """Frequency of the known bank; it crosses TARGET a third of a code above PRESET."""
    offset = np.asarray(code, dtype=float) - PRESET
    return TARGET - SLOPE / 3 + SLOPE * offset + CURVE * offset ** 2


def startup_gain():
    return (CORE_GM / 2) / TANK_G


def waveform(frequency, periods, band, fine, divided=False, swap=False):
    """Columns of one run as the deck writes them, with the code lines at their levels."""
    step = 1 / (frequency * SAMPLES)
    time = np.arange(int((SETTLE + (periods + 3) / frequency) / step) + 1) * step
    wave = SWING * np.sin(2 * np.pi * frequency * time) * (-1 if swap else 1)
    columns = {"v(tankp)": VDD + wave / 2, "v(tankn)": VDD - wave / 2,
               "v(vdd_dco)": np.full_like(time, VDD), "i(vdco)": np.full_like(time, CURRENT)}
    for bit in range(5):
        columns[f"v(band{bit})"] = np.full_like(time, VDD * (band >> bit & 1))
    for node in dco.STRESS_NODES:
        if node not in ("tankp", "tankn"):
            columns[f"v({node})"] = np.full_like(time, LEVEL)
    for bit in range(8):
        columns[f"v(fine{bit})"] = np.full_like(time, VDD * (fine >> bit & 1))
    if divided:
        half = 0.3 * np.sin(np.pi * frequency * time)
        columns["v(ip)"], columns["v(in)"] = VDD - 0.3 + half / 2, VDD - 0.3 - half / 2
    return time, columns


def write_wrdata(path, time, columns):
    names = list(columns)
    table = np.column_stack([time, *(columns[name] for name in names)])
    np.savetxt(path, table, fmt="%.10e", header=" time " + " ".join(names), comments="")


def write_runs(folder, rows, divided=False):
    """A run folder: rows of (band, fine, frequency, periods)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(dco.CODE_COLUMNS)]
    for run, (band, fine, frequency, periods) in enumerate(rows):
        time, columns = waveform(frequency, periods, band, fine, divided)
        write_wrdata(folder / dco.WAVE_FILE.format(run), time, columns)
        lines.append(f"{run} {dco.FINE_SWEEP} {band} {fine} {SETTLE:.6e} {time[-1]:.12e} {periods}")
    (folder / dco.CODES_FILE).write_text("\n".join(lines) + "\n")
    return folder


def write_startup(path, points=601):
    frequency = np.linspace(3e9, 9e9, points)
    omega = 2 * np.pi * frequency
    voltage = 1 / (TANK_G - CORE_GM / 2 + 1j * (omega * TANK_C - 1 / (omega * TANK_L)))
    table = np.column_stack([frequency, voltage.real, voltage.imag, np.full(points, CORE_GM)])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(dco.STARTUP_COLUMNS), comments="")


def known_table():
    low = 5.51e9 + 40e6 * np.arange(dco.BANDS)
    high = low + 102e6
    codes = np.array(RUN_CODES, dtype=float)
    return dco.DcoTable(low, high, np.full(dco.BANDS, np.nan), BAND, PRESET, codes, bank(codes), SLOPE,
                        startup_gain(), 1.23, 5.5e-3, 0.42, TARGET)


def main():
    write_runs(FOLDER / "runs", [(BAND, code, float(bank(code)), 10) for code in RUN_CODES[:3]])
    write_startup(FOLDER / dco.STARTUP_FILE)
    (FOLDER / "table").mkdir(parents=True, exist_ok=True)
    dco.write_table(FOLDER / "table" / dco.TABLE_FILE, known_table())


if __name__ == "__main__":
    main()
