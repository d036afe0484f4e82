# ==============================================================================
# test_model_agreement.py : model against settling run on known trajectories
# ==============================================================================

import math

import numpy as np
import pytest

from arlinq import counter, fit, settle, tables
from arlinq.measure import MeasurementError
from arlinq.model import agreement

PS = 1e-12
LIMIT = 20.0


def decay(cycles, start=-0.15, rate=1.0):
    return start * 0.9 ** (rate * np.arange(cycles))


# ------------------------------------------------------------------------------
# Figures on trajectories
# ------------------------------------------------------------------------------

def test_identical_trajectories_agree_exactly():
    run = decay(100)
    assert agreement.agreement(run, run.copy(), 20) == (0.0, 37)


def test_a_model_ten_percent_slow():
    # 0.9^(0.9 k) - 0.9^k peaks at k = 10 with 0.9^9 - 0.9^10
    run, model = decay(100), decay(100, rate=0.9)
    pct, compared = agreement.agreement(model, run, 20)
    assert pct == pytest.approx(100 * (0.9 ** 9 - 0.9 ** 10))
    assert pct == pytest.approx(3.874205, abs=1e-6)
    assert compared == 37


def test_window_ends_sixteen_past_the_final_entry():
    # out at the start, in from 5, out again at 10 to 12, in for good from 13
    run = np.zeros(100)
    run[:5] = [-0.15, -0.12, -0.09, -0.07, -0.06]
    run[10:13] = [0.08, 0.07, 0.06]
    found = settle.settling(run, run, np.zeros(100))
    assert found.locked and found.lock_index == 13

    model = run.copy()
    model[13 + 16] += 0.03
    model[13 + 17] += 0.09
    pct, compared = agreement.agreement(model, found.edge_error, found.lock_index)
    assert compared == 30
    assert pct == pytest.approx(20.0)
    model[13 + 16] -= 0.03
    assert agreement.agreement(model, found.edge_error, found.lock_index)[0] == 0.0


def test_an_inverted_model_fails_the_limit():
    run = decay(100)
    pct, _ = agreement.agreement(-run, run, 20)
    assert pct == pytest.approx(200.0)
    assert pct > LIMIT


def test_floor_is_one_lsb_of_the_start_error():
    assert agreement.floor(0.0125, -0.125) == pytest.approx(10.0)
    for lsb, first in ((0.0, -0.1), (math.nan, -0.1), (0.01, 0.0), (0.01, math.inf)):
        with pytest.raises(MeasurementError):
            agreement.floor(lsb, first)


@pytest.mark.parametrize("model, run, lock_index", [
    (decay(100)[:99], decay(100), 20),
    (np.append(decay(99), np.nan), decay(100), 20),
    (decay(100), np.append(decay(99), np.inf), 20),
    (decay(100), decay(100), -1),
    (decay(100), decay(100), 84),
    (decay(100), decay(100), 20.0),
    (decay(100), decay(100, start=0.0), 20),
    (decay(100).reshape(10, 10), decay(100).reshape(10, 10), 2),
    (None, decay(100), 20),
    ([], [], 0),
])
def test_missing_or_garbled_input(model, run, lock_index):
    with pytest.raises(MeasurementError):
        agreement.agreement(model, run, lock_index)


def test_relative_takes_the_final_mean():
    phase = np.concatenate((np.full(36, 0.3), np.full(64, 0.1)))
    assert agreement.relative(phase)[0] == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        agreement.relative(phase[:63])


# ------------------------------------------------------------------------------
# Model from a settling fit
# ------------------------------------------------------------------------------

TABLE = counter.GateTable(np.array([-17.0, 0.0, 20.0, 60.0, 150.0]) * PS, np.array([176.0, 120.0, 80.0, 70.0, 66.0]) * PS)


def fitted_corner(gain=9.3):
    period = fit.ckfb_period()
    dtc = fit.DtcFit(450 * PS, period / gain, 0.0)
    tdc = fit.TdcFit(4 * PS, 85 * PS, 12)
    delays = dtc.t0 + dtc.step * np.arange(fit.DTC_STAGES)
    phase = tables.PhaseFit(dtc, tdc, 44 * PS, delays, np.arange(fit.DTC_STAGES), tdc.offset + tdc.lsb * np.arange(16))
    clock = counter.CounterTable(6.28e9, 244 * PS, 66 * PS, 246 * PS, 411 * PS, TABLE, -17 * PS, -11 * PS,
                                 95 * PS, 120 * PS, None, None)
    fine = fit.FineFit(6.2469e9, 0.42e6, 2e6)
    local = fit.FineLocal(85, 2 * fit.FCW * fit.F_REF - 0.15e6, 0.40e6)
    return tables.Fit(23, {23: 6.2988e9}, 35.7e6, fine, clock, phase, fit.presets(fine, dtc, tdc), local)


def test_parameters_reproduce_the_behavioural_dco():
    fitted = fitted_corner()
    presets = settle.model_parameters(fitted)
    made = agreement.parameters(fitted, presets, settle.stop_timing(fitted).margin)
    for band, code in ((23, 85), (23, 0), (23, 255), (5, 40), (31, 200)):
        expected = presets["F_BAND0"] + presets["F_BAND_STEP"] * band + presets["K_FINE"] * code
        assert made.frequency(band, code) == pytest.approx(expected, rel=1e-13)
    assert made.frequency(23, 85) == pytest.approx(fitted.local.frequency, rel=1e-12)
    assert made.dtc_delays == pytest.approx(fitted.phase.dtc_delays)
    assert made.tdc_thresholds == pytest.approx(fitted.phase.tdc_thresholds)
    assert made.boundary == -17 * PS and made.aperture == -11 * PS


def test_stop_delay_is_the_gate_at_the_lock_lead():
    fitted = fitted_corner()
    lead = settle.stop_timing(fitted).margin
    made = agreement.parameters(fitted, settle.model_parameters(fitted), lead)
    interval = fitted.phase.tdc.offset + fit.TDC_CENTRE * fitted.phase.tdc.lsb
    assert lead + made.stop_delay == pytest.approx(interval)


def test_settings_as_the_logic_got_them():
    fitted = fitted_corner()
    presets = settle.model_parameters(fitted)
    made = agreement.settings(presets)
    assert (made.fcw, made.band_preset, made.fine_preset, made.g_preset) == (1646592, 23, 85, presets["G"])
    assert made.gear_preset and made.start_cycles == settle.START_CYCLES


def test_a_run_made_by_the_model_agrees_with_it():
    fitted = fitted_corner()
    presets = settle.model_parameters(fitted)
    lead = settle.stop_timing(fitted).margin
    made = agreement.parameters(fitted, presets, lead)
    run = agreement.model_run(made, agreement.settings(presets), 90, 0.61).phase
    figures, model = agreement.from_fit(fitted, presets, lead, run, 20)
    assert abs(figures["agreement_start_miss_ui"]) <= agreement.START_MATCH
    assert figures["agreement_pct"] < 0.01
    assert figures["agreement_cycles"] == 37
    lsb = fitted.phase.tdc.lsb / fit.ckfb_period()
    assert figures["agreement_floor_pct"] == pytest.approx(100 * lsb / abs(run[0]))


def test_the_start_is_matched_to_the_runs_first_error():
    fitted = fitted_corner()
    presets = settle.model_parameters(fitted)
    made = agreement.parameters(fitted, presets, settle.stop_timing(fitted).margin)
    for first in (-0.15, -0.11, 0.12):
        model, miss = agreement.matched_run(made, agreement.settings(presets), first, 90)
        assert abs(model.phase[0] - first) == pytest.approx(abs(miss))
        assert abs(miss) < 0.5 * fitted.phase.tdc.lsb / fit.ckfb_period()


def test_from_fit_refuses_codes_it_did_not_convert_and_a_fit_without_tables():
    fitted = fitted_corner()
    presets = settle.model_parameters(fitted)
    lead = settle.stop_timing(fitted).margin
    run = decay(90)
    partial = fitted._replace(phase=fitted.phase._replace(dtc_converted=np.array([0, 1, 2, 3, 20, 39])))
    with pytest.raises(MeasurementError, match="did not convert"):
        agreement.from_fit(partial, presets, lead, run, 20, codes_used=[3, 4, 5])
    bare = fitted._replace(phase=fitted.phase._replace(tdc_thresholds=None))
    with pytest.raises(MeasurementError):
        agreement.from_fit(bare, presets, lead, run, 20)
    with pytest.raises(MeasurementError):
        agreement.from_fit(fitted, presets, lead, run[:40], 20)
