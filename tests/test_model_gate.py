# ==============================================================================
# test_model_gate.py : stop-gate table of the loop model
# ==============================================================================

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from arlinq import counter
from arlinq.measure import MeasurementError
from arlinq.model import analog, loop
from arlinq.model.analog import AnalogParameters, AnalogPart

PS        = 1e-12
MHZ       = 1e6
REFERENCE = 125e6
FCW       = 25
TARGET    = 2 * FCW * REFERENCE
PERIOD    = 1 / (FCW * REFERENCE)          # CKFB, 320 ps
BLOCKS    = Path(__file__).resolve().parent / "cases" / "model_blocks"

CENTRE_BAND = 16
STOP        = 30 * PS
TDC_OFFSET  = 20 * PS                      # thresholds at 25, 30, ... 100 ps, centre 62.5 ps
TDC_LSB     = 5 * PS
CODE        = 4


def ideal(gate_lead=(0.0,), gate_delay=(STOP,), boundary=0.0, aperture=0.0, dtc_codes=20):
    """Linear fine bank with band CENTRE_BAND at FINE 128 on TARGET, equal DTC and TDC steps."""
    low = TARGET - 128 * 0.4 * MHZ + 40 * MHZ * (np.arange(32) - CENTRE_BAND)
    return AnalogParameters(
        band_low=low, band_high=low + 255 * 0.4 * MHZ, fine_codes=[0, 255],
        fine_frequencies=[low[CENTRE_BAND], low[CENTRE_BAND] + 255 * 0.4 * MHZ], fine_band=CENTRE_BAND,
        dtc_delays=200 * PS + 10 * PS * np.arange(dtc_codes),
        tdc_thresholds=TDC_OFFSET + TDC_LSB * np.arange(1, 17), gate_lead=gate_lead, gate_delay=gate_delay,
        divider_delay=45 * PS, boundary=boundary, aperture=aperture)


def placed(parameters, lead, code=CODE):
    """Start phase that puts a CKFB rise lead seconds after the first FREF_DLY."""
    until = 0.5 / REFERENCE + parameters.dtc_delays[code] + lead - parameters.divider_delay
    return (-TARGET * until) % 2.0


def convert(parameters, lead):
    found = AnalogPart(parameters, placed(parameters, lead)).cycle(CODE, CENTRE_BAND, 128)
    return bin(found.tdc_q).count("1"), found.early, found.edge_error


def level_of(interval):
    return int(np.searchsorted(TDC_OFFSET + TDC_LSB * np.arange(1, 17), interval, side="right"))


# ------------------------------------------------------------------------------
# Constant gate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lead", [2 * PS, 17 * PS, 31 * PS, 52 * PS])
def test_one_point_table_is_a_constant_delay(lead):
    level, early, _ = convert(ideal(), lead)
    assert level == level_of(lead + STOP)
    assert early == 1


def test_flat_table_runs_the_loop_as_one_point():
    one = ideal()
    flat = ideal(gate_lead=np.array([-100.0, 0.0, 15.0, 200.0]) * PS, gate_delay=np.full(4, STOP))
    assert one.lock_lead == pytest.approx(32.5 * PS, abs=1e-18)
    assert flat.lock_lead == pytest.approx(32.5 * PS, abs=1e-18)
    assert one.detector_slope == flat.detector_slope == 1.0
    settings = loop.settings(one, FCW + 0.125, loop.true_g(one, FCW + 0.125))
    first = loop.run(one, settings, 600)
    second = loop.run(flat, settings, 600)
    np.testing.assert_array_equal(first.phase_error, second.phase_error)
    np.testing.assert_allclose(first.edge_error, second.edge_error, rtol=0, atol=1e-12)


# ------------------------------------------------------------------------------
# Positive boundary
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lead, level, early", [
    (5 * PS, 16, 0),      # inside the boundary: the next rise, a period later, stops the TDC
    (-3 * PS, 16, 0),     # CK already high: skipped as well
    (0.0, 16, 0),
    (8 * PS, level_of(8 * PS + STOP), 1),
    (20 * PS, level_of(20 * PS + STOP), 1),
])
def test_positive_boundary_skips_a_rise_inside_it(lead, level, early):
    parameters = ideal(boundary=8 * PS, aperture=8 * PS)
    assert convert(parameters, lead)[:2] == (level, early)


def test_without_the_boundary_the_same_rise_is_passed():
    assert convert(ideal(), 5 * PS)[0] == level_of(5 * PS + STOP)
    assert convert(ideal(boundary=8 * PS), 5 * PS)[0] == 16


def test_skipped_rise_takes_the_delay_at_its_own_lead():
    # the gate is slow near the boundary and flat a period later
    table = dict(gate_lead=np.array([6.0, 12.0, 400.0]) * PS, gate_delay=np.array([-10.0, 0.0, 0.0]) * PS + 40 * PS)
    parameters = ideal(boundary=6 * PS, **table)
    assert convert(parameters, 6 * PS)[0] == level_of(6 * PS + 30 * PS)
    assert convert(parameters, 9 * PS)[0] == level_of(9 * PS + 35 * PS)
    assert convert(parameters, 12 * PS)[0] == level_of(12 * PS + 40 * PS)


# ------------------------------------------------------------------------------
# Lock lead
# ------------------------------------------------------------------------------

SLOPED = dict(gate_lead=np.array([-10.0, 0.0, 20.0, 60.0]) * PS, gate_delay=np.array([70.0, 50.0, 30.0, 20.0]) * PS)


def test_lock_lead_solves_the_equation():
    parameters = ideal(boundary=-12 * PS, **SLOPED)
    lead = parameters.lock_lead
    assert lead + parameters.gate(lead) == pytest.approx(parameters.tdc_centre, abs=1e-18)
    # 62.5 ps is reached between 20 ps (50 ps) and 60 ps (80 ps), where the interval rises 0.75 a ps
    assert lead == pytest.approx(20 * PS + 12.5 * PS / 0.75, abs=1e-18)
    assert parameters.detector_slope == pytest.approx(0.75, abs=1e-12)

    # the rise at the lock lead reads the centre and no edge error
    level, _, edge_error = convert(parameters, lead)
    assert level == 8
    assert edge_error == pytest.approx(0.0, abs=1e-9)


def test_loop_gain_takes_the_detector_slope():
    flat = loop.loop_gain(ideal(), FCW + 0.125, 128)
    sloped = loop.loop_gain(ideal(boundary=-12 * PS, **SLOPED), FCW + 0.125, 128)
    assert sloped[1] == flat[1]
    assert sloped[2] == pytest.approx(0.75 * flat[2], rel=1e-12)
    assert sloped[0] == pytest.approx(0.75 * flat[0], rel=1e-12)


def test_lock_lead_beyond_the_table_is_exact():
    parameters = ideal(gate_lead=np.array([-10.0, 10.0]) * PS, gate_delay=np.array([25.0, 20.0]) * PS)
    assert parameters.lock_lead == pytest.approx(42.5 * PS, abs=1e-18)
    assert parameters.detector_slope == 1.0


def test_lock_lead_lands_on_a_rising_crossing():
    # lead + gate rises to 70 ps at 5 ps, falls to 50 ps at 15 ps and rises again
    table = dict(gate_lead=np.array([-20.0, 5.0, 15.0, 100.0]) * PS, gate_delay=np.array([60.0, 65.0, 35.0, 35.0]) * PS)
    parameters = ideal(boundary=-20 * PS, **table)
    lead = parameters.lock_lead
    assert lead + parameters.gate(lead) == pytest.approx(parameters.tdc_centre, abs=1e-18)
    assert parameters.detector_slope > 0


def test_lock_lead_below_the_boundary_is_refused():
    parameters = ideal(boundary=40 * PS)
    with pytest.raises(MeasurementError, match="below the stop-gate boundary"):
        parameters.lock_lead


def test_the_known_folder_locks_clear_of_its_boundary():
    parameters = analog.parameters_from_blocks(BLOCKS)
    lead = parameters.lock_lead
    assert lead + parameters.gate(lead) == pytest.approx(parameters.tdc_centre, abs=1e-18)
    assert lead - parameters.boundary > parameters.dtc_step / 2
    assert parameters.detector_slope == pytest.approx(1 - 0.3 / 43.69, abs=1e-3)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_boundary_past_a_quarter_period_is_refused():
    quarter = ideal().shortest_ckfb_period / 4
    ideal(boundary=quarter - 1 * PS)
    with pytest.raises(MeasurementError, match="quarter"):
        ideal(boundary=quarter)
    with pytest.raises(MeasurementError, match="quarter"):
        ideal(boundary=PERIOD / 3)


def test_counter_table_with_a_boundary_past_a_quarter_period_is_refused(tmp_path):
    folder = Path(shutil.copytree(BLOCKS, tmp_path / "blocks"))
    path = folder / "counter" / counter.TABLE_FILE
    text = path.read_text()
    assert "boundary   6.000000000e-12" in text
    path.write_text(text.replace("boundary   6.000000000e-12", "boundary   9.000000000e-11"))
    with pytest.raises(MeasurementError, match="quarter"):
        analog.clock_path(folder / "counter")
    with pytest.raises(MeasurementError, match="quarter"):
        analog.parameters_from_blocks(folder)


@pytest.mark.parametrize("change", [
    {"gate_lead": [10 * PS, 0.0], "gate_delay": [STOP, STOP]},
    {"gate_lead": [0.0, 0.0], "gate_delay": [STOP, STOP]},
    {"gate_lead": [0.0, 10 * PS], "gate_delay": [STOP]},
    {"gate_lead": [0.0, 10 * PS], "gate_delay": [STOP, np.nan]},
    {"gate_lead": [0.0, 10 * PS], "gate_delay": [STOP, -1 * PS]},
    {"gate_lead": [], "gate_delay": []},
    {"gate_lead": [[0.0]], "gate_delay": [[STOP]]},
])
def test_garbled_gate_table_is_refused(change):
    with pytest.raises(MeasurementError):
        dataclasses.replace(ideal(), **change)


@pytest.mark.parametrize("old, new", [
    ("5.500000000e-11 1 1", "5.5e-11x 1 1"),
    ("5.500000000e-11 1 1", "nan 1 1"),
    ("5.500000000e-11 1 1", "5.500000000e-11 1"),
])
def test_garbled_counter_table_is_refused(tmp_path, old, new):
    folder = Path(shutil.copytree(BLOCKS, tmp_path / "blocks"))
    path = folder / "counter" / counter.TABLE_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        analog.parameters_from_blocks(folder)


def test_lock_lead_skips_the_falling_crossing_next_to_the_boundary():
    # the interval falls from 90.5 ps at -14 ps to 24.5 ps at 5 ps, then rises one for one
    table = dict(gate_lead=np.array([-14.0, 5.0, 100.0]) * PS, gate_delay=np.array([104.5, 19.5, 19.5]) * PS)
    parameters = ideal(boundary=-14.2 * PS, **table)
    lead = parameters.lock_lead
    assert lead + parameters.gate(lead) == pytest.approx(parameters.tdc_centre, abs=1e-18)
    assert lead > 5 * PS
    assert parameters.detector_slope == 1.0
