# ==============================================================================
# test_model_loop.py : closed-loop rows of the sampled model
# ==============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from arlinq.measure import MeasurementError
from arlinq.model import analog, loop
from arlinq.model.logic import LoopLogic

CASES = Path(__file__).parent / "cases" / "model_blocks"

REFERENCE = 125e6
FINE_LSB  = 0.4e6
DTC_STEP  = 34e-12
DTC_CODES = 20
TDC_LSB   = 4e-12


def uniform(dtc_delays=None, fine_lsb=FINE_LSB):
    bands = np.arange(32)
    low = 5.6e9 + 40e6 * bands
    return analog.AnalogParameters(
        band_low=low, band_high=low + 255 * fine_lsb,
        fine_codes=np.array([0.0, 255.0]), fine_frequencies=np.array([low[16], low[16] + 255 * fine_lsb]),
        fine_band=16,
        dtc_delays=300e-12 + DTC_STEP * np.arange(DTC_CODES) if dtc_delays is None else dtc_delays,
        tdc_thresholds=90e-12 + TDC_LSB * np.arange(16), gate_lead=[0.0], gate_delay=[60e-12],
        divider_delay=45e-12)


# ------------------------------------------------------------------------------
# Calibrated settings
# ------------------------------------------------------------------------------

def test_norms_follow_the_rtl_scaling():
    parameters = uniform()
    assert loop.tdc_norm(parameters, 25.125) == 823
    assert loop.dco_norm(parameters, 16) == 40000


def test_g_is_the_period_in_dtc_steps():
    expected = 1 / (25.125 * REFERENCE) / DTC_STEP
    assert loop.true_g(uniform(), 25.125) == pytest.approx(expected, rel=1e-9)
    assert loop.true_g(uniform(), 24.5) == pytest.approx(1 / (24.5 * REFERENCE) / DTC_STEP, rel=1e-9)


def test_g_refuses_a_falling_dtc():
    with pytest.raises(MeasurementError):
        loop.true_g(uniform(dtc_delays=1.7e-9 - DTC_STEP * np.arange(DTC_CODES)), 25.125)


def test_preset_band_is_nearest_at_mid_scale():
    parameters = uniform()
    target = 2 * 25.125 * REFERENCE
    band = loop.preset_band(parameters, 25.125)
    middle = np.array([parameters.frequency(number, 128) for number in range(32)])
    assert abs(middle[band] - target) == np.min(np.abs(middle - target))


def test_gain_of_uniform_tables_is_one():
    gain, dco_ratio, tdc_ratio = loop.loop_gain(uniform(), 25.125, 100)
    assert gain == pytest.approx(1.0, abs=2e-3)
    assert dco_ratio == pytest.approx(1.0, abs=1e-4)


def test_gain_follows_the_local_fine_slope():
    parameters = uniform()
    steps = np.array([0.4, 0.6, 0.4]) * 1e6
    codes = np.array([0.0, 64.0, 192.0, 255.0])
    bowed = dataclasses.replace(parameters, fine_codes=codes,
                                fine_frequencies=6e9 + np.concatenate([[0], np.cumsum(steps * np.diff(codes))]))
    chord = np.sum(steps * np.diff(codes)) / 255
    assert loop.loop_gain(bowed, 25.125, 100)[1] == pytest.approx(0.6e6 / chord, rel=1e-3)
    assert loop.loop_gain(bowed, 25.125, 30)[1] == pytest.approx(0.4e6 / chord, rel=1e-3)


# ------------------------------------------------------------------------------
# Acquisition
# ------------------------------------------------------------------------------

def test_loop_locks_and_calibrates_g_from_either_side():
    for start in loop.acquisition(uniform(), 25.125):
        assert start["locked"]
        assert start["lock_time"] < loop.LOCK_LIMIT
        assert start["g_error"] < 0.02


def test_g_off_by_two_fails_the_g_error(monkeypatch):
    honest = loop.true_g
    monkeypatch.setattr(loop, "true_g", lambda parameters, fcw, d_offset=1: 2 * honest(parameters, fcw, d_offset))
    # A doubled G sets codes up to 25, so this line is longer than the DTC.
    starts = loop.acquisition(uniform(dtc_delays=300e-12 + DTC_STEP * np.arange(2 * DTC_CODES)), 25.125)
    assert max(start["g_error"] for start in starts) > 0.3


def test_inverted_phase_error_never_locks(monkeypatch):
    original = LoopLogic.phase_error_now

    def inverted(self, *arguments, **keywords):
        return -original(self, *arguments, **keywords)

    monkeypatch.setattr(LoopLogic, "phase_error_now", inverted)
    for start in loop.acquisition(uniform(), 25.125):
        assert not start["locked"]
        assert start["lock_time"] > loop.LOCK_LIMIT


# ------------------------------------------------------------------------------
# Spur and rows
# ------------------------------------------------------------------------------

def test_dtc_inl_raises_the_spur():
    codes = np.arange(DTC_CODES)
    bowed = 300e-12 + DTC_STEP * codes + 4e-12 * np.sin(2 * np.pi * codes / 10.0)
    clean, _, _ = loop.spur(uniform())
    dirty, dco_side, _ = loop.spur(uniform(dtc_delays=bowed))
    assert dirty > clean + 10
    assert dco_side == pytest.approx(dirty + 20 * math.log10(2))


def test_rows_from_a_bench_folder():
    values = loop.figures(analog.parameters_from_blocks(CASES))
    for name in ("bandwidth_mhz", "peaking_db", "spur_dbc", "lock_time_us", "g_error_pct", "g_error_fraction_pct"):
        assert math.isfinite(values[name])
    assert values["model_locked"] == 1
    assert 1.0 < values["bandwidth_mhz"] < 3.0


def test_rows_refuse_a_missing_table(tmp_path):
    with pytest.raises(MeasurementError):
        analog.parameters_from_blocks(tmp_path)


def loop_run_tables():
    """The uniform tables as a loop run holds them: the fine band through its fine runs alone."""
    full = uniform()
    unrun = np.full(32, np.nan)
    codes = np.arange(112.0, 145.0, 8.0)
    return full, dataclasses.replace(full, band_low=unrun, band_high=unrun, fine_codes=codes,
                                     fine_frequencies=full.band_low[16] + FINE_LSB * codes)


def test_a_loop_run_table_gives_the_preset_band_and_its_fine_lsb():
    full, run = loop_run_tables()
    assert loop.preset_band(run, 25.125) == 16
    assert loop.band_lsb(run, 16) == pytest.approx(FINE_LSB, rel=1e-12)
    assert loop.dco_norm(run, 16) == loop.dco_norm(full, 16)
    with pytest.raises(MeasurementError, match="band 15 was not run"):
        loop.band_lsb(run, 15)


def test_a_loop_run_table_gives_the_spur_of_the_full_table():
    full, run = loop_run_tables()
    assert loop.spur(run)[0] == pytest.approx(loop.spur(full)[0], abs=0.5)
