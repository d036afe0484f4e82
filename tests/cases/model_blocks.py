# ==============================================================================
# model_blocks.py : generator of a small known blocks bench folder
# ==============================================================================

"""Writes model_blocks/ with the dco, dtc, tdc and counter tables of a blocks bench run.

Every table is made up here, none is cut from a bench run, and each is written by its own
block's table writer. Run it from the work tree (.venv/bin/python tests/cases/model_blocks.py)
after a change here or to a table format.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from arlinq import counter, dco, dtc, tdc  # noqa: E402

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
STEP_BAND  = 14                   # the preset band
PRESET     = 86
STEP_CODES = PRESET + np.array([-16, -8, 0, 8, 16])
STEP_RISE  = 0.40e6 * STEP_CODES + 3e6 + 0.02e6 * np.array([1.0, -0.5, -1.0, -0.5, 1.0]) * 16

DTC_T0     = 300 * PS
DTC_STEP   = 30 * PS
DTC_BOW    = ((13, 6 * PS),)
DTC_CODES  = np.arange(20)

TDC_FIRST  = 46.25 * PS
TDC_LSB    = 5 * PS
TDC_MOVED  = (8, 2.5 * PS)        # threshold of level 9 sits half an LSB late

# The gate decides before the CK rise, so a rise less than BOUNDARY after
# FREF_DLY is skipped and the next one passed. The delay is flat but for the
# last few ps before the boundary.
CKV_HZ        = 6.28e9
CKFB_PERIOD   = 2 / CKV_HZ
STOP_DELAY_PS = 52.0
BOUNDARY      = 6 * PS
SWEEP_LEADS   = np.array([-0.45 * CKFB_PERIOD, -0.3 * CKFB_PERIOD, -20 * PS, -6 * PS, 3 * PS, 8 * PS, 12 * PS,
                          20 * PS, 0.2 * CKFB_PERIOD, 0.45 * CKFB_PERIOD])
PASSED_DELAYS = {8 * PS: 55.0 * PS, 12 * PS: 53.0 * PS, 20 * PS: 52.4 * PS, 0.2 * CKFB_PERIOD: 52.1 * PS}


def tdc_thresholds():
    thresholds = TDC_FIRST + TDC_LSB * np.arange(16)
    thresholds[TDC_MOVED[0]] += TDC_MOVED[1]
    return thresholds


def step_frequencies():
    return BAND_LOW[STEP_BAND] + STEP_RISE


def dtc_delays():
    """Delay of the converted codes: a line with a bow at code 13."""
    delays = DTC_T0 + DTC_STEP * DTC_CODES
    for code, bow in DTC_BOW:
        delays[DTC_CODES == code] += bow
    return delays


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_dco(folder):
    middle = np.full(BANDS, np.nan)
    middle[STEP_BAND] = BAND_LOW[STEP_BAND] + 0.4e6 * 128
    table = dco.DcoTable(BAND_LOW, BAND_HIGH, middle, STEP_BAND, PRESET, STEP_CODES.astype(float),
                         step_frequencies(), 0.40e6, 3.2, 1.22, 5.5e-3, 0.4, 2 * 25.125 * 125e6)
    folder.mkdir(parents=True, exist_ok=True)
    dco.write_table(folder / dco.TABLE_FILE, table)


def write_dtc(folder):
    folder.mkdir(parents=True, exist_ok=True)
    dtc.write_table(folder, dtc.make_table(DTC_CODES, dtc_delays(), 0.35e-3))


def write_tdc(folder):
    thresholds = tdc_thresholds()
    lsb, offset = tdc.threshold_line(thresholds)
    spots = []
    for level in (1, 6, 11, 16):
        for side in (-0.25, 0.25):
            interval = thresholds[level - 1] + side * lsb
            read = int(np.searchsorted(thresholds, interval, side="right"))
            spots.append((interval, read, read))
    table = tdc.TdcTable(thresholds, lsb, offset, 16 * lsb, 44 * PS, 0.7 * NS, 0.25e-3, np.array(spots),
                         thresholds, np.array([2.7 * PS, 2.6 * PS]))
    folder.mkdir(parents=True, exist_ok=True)
    tdc.write_table(folder, table)


def gate_sweep():
    """Leads, delays and decisions of the known sweep. EARLY follows the decision."""
    passed = SWEEP_LEADS >= BOUNDARY
    stop_lead = np.where(passed, SWEEP_LEADS, SWEEP_LEADS + CKFB_PERIOD)
    delays = np.array([PASSED_DELAYS.get(lead, STOP_DELAY_PS * PS) if kept else STOP_DELAY_PS * PS
                       for lead, kept in zip(SWEEP_LEADS, passed)])
    return counter.GateSweep(SWEEP_LEADS, delays, passed, passed, stop_lead)


def write_counter(folder):
    sweep = gate_sweep()
    count = SWEEP_LEADS.size
    margins = counter.Margins(SWEEP_LEADS, np.full(count, 150 * PS), np.full(count, 110 * PS),
                              np.full(count, 120 * PS), np.full(count, 80 * PS), np.ones(count, dtype=bool))
    table = counter.CounterTable(CKV_HZ, 240 * PS, STOP_DELAY_PS * PS, 150 * PS, 60 * PS,
                                 counter.gate_table(sweep), BOUNDARY, BOUNDARY, 110 * PS, 120 * PS, sweep, margins)
    folder.mkdir(parents=True, exist_ok=True)
    counter.write_table(folder, table)


def drop_band_ends(folder):
    """Rewrite the DCO table of a copied folder as a band search leaves it, with no band ends."""
    path = Path(folder) / "dco" / dco.TABLE_FILE
    lines = path.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.split()[:2] == ["band", "low"])
    for row in range(header + 1, header + BANDS + 1):
        words = lines[row].split()
        lines[row] = " ".join([words[0], "nan", "nan", words[3]])
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_dco(FOLDER / "dco")
    write_dtc(FOLDER / "dtc")
    write_tdc(FOLDER / "tdc")
    write_counter(FOLDER / "counter")
