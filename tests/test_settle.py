# ==============================================================================
# test_settle.py : settling-run fits and lock verdict on known data
# ==============================================================================

import subprocess

import numpy as np
import pytest

from arlinq import fit, ngspice, settle
from arlinq.measure import MeasurementError, Waveforms

PS = 1e-12
NS = 1e-9
TARGET = 2 * 25.125 * 125e6
FINE_CODES = np.array([0, 64, 128, 192, 255])


# ------------------------------------------------------------------------------
# Fine bank, DTC and TDC
# ------------------------------------------------------------------------------

def test_fine_fit_recovers_line():
    codes = FINE_CODES
    bow = 0.02e6 * np.array([2.0, -1.0, -2.0, -1.0, 2.0])
    result = fit.fine_fit(codes, 6.21e9 + 0.41e6 * codes + bow)
    assert result.lsb == pytest.approx(0.41e6, rel=1e-3)
    assert result.f0 == pytest.approx(6.21e9, abs=0.05e6)
    assert result.inl == pytest.approx(0.04e6, rel=0.01)


@pytest.mark.parametrize("frequencies", [
    6.3e9 - 0.41e6 * FINE_CODES,                          # falling bank
    [6.20e9, 6.23e9, 6.22e9, 6.26e9, 6.30e9],              # not monotonic
    [6.20e9, 6.23e9, np.nan, 6.26e9, 6.30e9],
])
def test_fine_fit_refuses_bad_bank(frequencies):
    with pytest.raises(MeasurementError):
        fit.fine_fit(FINE_CODES, frequencies)


def test_fine_fit_needs_two_codes():
    with pytest.raises(MeasurementError):
        fit.fine_fit([128, 128], [6.2e9, 6.2e9])


def test_fine_local_slope_of_a_parabola():
    codes = np.array([0, 128, 255])
    frequencies = 6.2e9 + 0.34e6 * codes + 180.0 * codes ** 2
    local = fit.fine_local(codes, frequencies, 82)
    assert local.slope == pytest.approx(0.34e6 + 2 * 180.0 * 82, rel=1e-6)
    assert local.frequency == pytest.approx(6.2e9 + 0.34e6 * 82 + 180.0 * 82 ** 2, abs=1.0)
    assert local.code == 82
    steep = fit.fine_local(codes[::-1], frequencies[::-1], 200)
    assert steep.slope == pytest.approx(0.34e6 + 2 * 180.0 * 200, rel=1e-6)
    assert steep.slope > fit.fine_fit(codes, frequencies).lsb > local.slope


def test_curve_preset_follows_the_bow():
    codes = np.array([0, 128, 255])
    bowed = 6.25031e9 + 0.34e6 * codes + 230.0 * codes ** 2         # chord code 81, curve code 86
    assert fit.fine_preset(fit.fine_fit(codes, bowed)) == 81
    assert fit.curve_preset(codes, bowed) == 86
    assert fit.curve_preset(codes[::-1], bowed[::-1]) == 86
    with pytest.raises(MeasurementError):
        fit.curve_preset(codes, bowed + 60e6)                        # target below the bank
    with pytest.raises(MeasurementError):
        fit.curve_preset(codes[:2], bowed[:2])
    with pytest.raises(MeasurementError):
        fit.curve_preset(codes, np.array([6.25e9, np.nan, 6.4e9]))


@pytest.mark.parametrize("codes, frequencies, code", [
    ([0, 128, 255], [6.3e9, 6.25e9, 6.2e9], 82),                 # falling bank
    ([0, 128, 255], [6.2e9, 6.25e9, np.nan], 82),
    ([0, 128], [6.2e9, 6.25e9], 82),                              # no curvature from two codes
    ([0, 128, 128], [6.2e9, 6.25e9, 6.25e9], 82),
    ([0, 128, 255], [6.2e9, 6.25e9], 82),
    ([0, 128, 255], [6.2e9, 6.25e9, 6.3e9], 300),                 # outside the sweep
    ([0, 128, 255], [6.2e9, 6.26e9, 6.261e9], 250),               # bank flat at the code
])
def test_fine_local_refuses_bad_sweeps(codes, frequencies, code):
    with pytest.raises(MeasurementError):
        fit.fine_local(codes, frequencies, code)


def test_dtc_fit_and_g():
    codes = np.array(fit.DTC_SWEEP)
    result = fit.dtc_fit(codes, 150 * PS + 12 * PS * codes)
    assert result.step == pytest.approx(12 * PS)
    assert result.t0 == pytest.approx(150 * PS)
    assert fit.ckfb_period() / result.step == pytest.approx(26.534, abs=0.001)
    with pytest.raises(MeasurementError):
        fit.dtc_fit(codes, 600 * PS - 12 * PS * codes)


def tdc_levels(intervals, offset, lsb):
    return np.clip(np.floor((intervals - offset) / lsb), 0, 16)


def test_tdc_fit_recovers_lsb_and_offset():
    intervals = np.linspace(-40 * PS, 240 * PS, 37)
    result = fit.tdc_fit(intervals, tdc_levels(intervals, 30 * PS, 4 * PS))
    assert result.lsb == pytest.approx(4 * PS, rel=0.03)
    assert result.offset == pytest.approx(30 * PS, abs=2 * PS)
    assert result.points == np.count_nonzero((intervals >= 34 * PS) & (intervals < 94 * PS))


def test_tdc_fit_refuses_bad_readings():
    intervals = np.linspace(0, 100 * PS, 20)
    levels = tdc_levels(intervals, 10 * PS, 5 * PS)
    with pytest.raises(MeasurementError):
        fit.tdc_fit(intervals, levels[::-1])                       # reading falls with the interval
    with pytest.raises(MeasurementError):
        fit.tdc_fit(intervals, levels + 0.5)                       # not whole levels
    with pytest.raises(MeasurementError):
        fit.tdc_fit(intervals, np.full(20, 16.0))                  # all saturated
    with pytest.raises(MeasurementError):
        fit.tdc_fit(intervals[:-1], levels)


def test_dtc_codes_at_an_eighth_fraction():
    # G 9.26 at FCW 25.125 gives codes 2 to 10, as the settling run at tt used them
    assert fit.dtc_codes(9.26453).tolist() == list(range(1, 12))
    assert fit.dtc_codes(12.9919).tolist() == list(range(2, 16))
    assert fit.dtc_codes(9.26453, margin=0).tolist() == list(range(2, 11))


def test_dtc_codes_at_an_integer_and_a_half():
    assert fit.dtc_codes(10.0, fcw=25.0).tolist() == [10, 11, 12]
    assert fit.dtc_codes(10.0, fcw=25.5, margin=0).tolist() == [6, 7, 8, 9, 10, 11]


def test_dtc_codes_margin_stops_at_the_ends():
    assert fit.dtc_codes(37.6).tolist()[-1] == fit.DTC_STAGES - 1
    assert fit.dtc_codes(0.3, offset=0).tolist() == [0, 1]


def test_dtc_codes_refuse_a_gain_beyond_the_line():
    for gain in (0.0, -3.0, np.nan, 39.0):
        with pytest.raises(MeasurementError):
            fit.dtc_codes(gain)


def test_code_delays_fill_from_the_line():
    line = fit.DtcFit(300 * PS, 30 * PS, 0.0)
    table = fit.code_delays([0, 20, 39, 5], np.array([301.0, 899.0, 1471.0, 452.0]) * PS, line)
    assert table.size == fit.DTC_STAGES
    assert table[[0, 20, 39, 5]] == pytest.approx(np.array([301.0, 899.0, 1471.0, 452.0]) * PS)
    assert table[6] == pytest.approx(480 * PS)
    for codes in ([0, 0, 1, 2], [0, 40, 1, 2], [0.5, 1, 2, 3], [0, 1, 2]):
        with pytest.raises(MeasurementError):
            fit.code_delays(codes, np.ones(4) * 100 * PS, line)


def test_tdc_thresholds_midway_and_shared():
    intervals = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * PS
    levels = np.array([0, 1, 3, 15, 16])
    thresholds = fit.tdc_thresholds(intervals, levels)
    assert thresholds.size == 16
    assert thresholds[0] == pytest.approx(5 * PS)
    assert thresholds[1:3] == pytest.approx(np.array([12.5, 17.5]) * PS)
    assert thresholds[3:15] == pytest.approx((20 + (np.arange(12) + 0.5) / 12 * 10) * PS)
    assert thresholds[15] == pytest.approx(35 * PS)
    assert np.all(np.diff(thresholds) > 0)
    shuffled = np.array([3, 0, 4, 1, 2])
    assert fit.tdc_thresholds(intervals[shuffled], levels[shuffled]) == pytest.approx(thresholds)


def test_tdc_thresholds_of_an_ideal_converter():
    lsb, offset = 4 * PS, 80 * PS
    intervals = np.linspace(60, 160, 101) * PS
    levels = np.clip(np.floor((intervals - offset) / lsb + 1e-9) + 1, 0, 16)
    thresholds = fit.tdc_thresholds(intervals, levels)
    assert thresholds == pytest.approx(offset + lsb * np.arange(16) - 0.5 * PS, abs=1e-16)


def test_tdc_thresholds_refuse_bad_sweeps():
    intervals = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    for levels in ([0, 8, 4, 16], [1, 4, 8, 16], [0, 4, 8, 15], [0, 4, 8, 17], [0, 4.5, 8, 16]):
        with pytest.raises(MeasurementError):
            fit.tdc_thresholds(intervals, np.array(levels))
    with pytest.raises(MeasurementError):
        fit.tdc_thresholds(intervals[:3], np.array([0, 8, 16, 16]))


def test_tdc_span_passes_over_early_stops():
    def levels_of(intervals):
        return np.clip(np.floor((intervals - 62 * PS) / (5 * PS)) + 1, 0, 16)

    coarse = np.array([-40.0, 0.0, 40.0, 80.0, 120.0, 160.0]) * PS
    coarse_levels = np.concatenate(([16], levels_of(coarse[1:])))
    fine = np.linspace(40, 160, 13) * PS
    intervals, levels = fit.tdc_span(coarse, coarse_levels, fine, levels_of(fine))
    assert intervals.min() == pytest.approx(40 * PS) and intervals.max() == pytest.approx(160 * PS)
    assert intervals.size == 17 and np.all(levels == levels_of(intervals))
    thresholds = fit.tdc_thresholds(intervals, levels)
    assert thresholds.size == 16 and np.all(np.diff(thresholds) >= 0)


def test_span_bracket_in_either_order():
    intervals = np.linspace(fit.TDC_FROM, fit.TDC_TO, fit.TDC_COARSE)
    levels = tdc_levels(intervals, 30 * PS, 4 * PS)
    low, high = fit.span_bracket(intervals, levels)
    assert low <= 30 * PS + 4 * PS and high >= 30 * PS + 64 * PS
    assert high - low < 64 * PS + 2 * (intervals[1] - intervals[0])
    assert fit.span_bracket(intervals[::-1], levels[::-1]) == (low, high)
    with pytest.raises(MeasurementError):
        fit.span_bracket(intervals, np.minimum(levels, 15))
    with pytest.raises(MeasurementError):
        fit.span_bracket(intervals, levels[::-1])


def test_span_bracket_passes_over_stop_before_start():
    intervals = np.array([-40.0, 12.0, 64.0, 115.0, 167.0, 219.0, 270.0, 321.0]) * PS
    levels = np.array([16, 16, 0, 0, 0, 6, 16, 16])
    assert fit.span_bracket(intervals, levels) == (167.0 * PS, 270.0 * PS)
    assert fit.span_bracket(intervals[::-1], levels[::-1]) == (167.0 * PS, 270.0 * PS)
    with pytest.raises(MeasurementError):
        fit.span_bracket(intervals[:5], levels[:5])


def test_popcount_of_thermometer():
    bits = np.zeros((16, 3))
    bits[:5, 0] = 1.2
    bits[:, 2] = 1.2
    assert list(fit.popcount(bits, 0.6)) == [5, 0, 16]
    with pytest.raises(MeasurementError):
        fit.popcount(bits[:8], 0.6)


def test_latest_before():
    delays = fit.latest_before([0.0, 10.0, 20.0], [-1.0, 3.0, 14.0, 25.0])
    np.testing.assert_allclose(delays, [3.0, 4.0, 5.0])
    with pytest.raises(MeasurementError):
        fit.latest_before([5.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        fit.latest_before([0.0, np.nan], [1.0])


def test_first_responses_stop_at_the_next_cause():
    delays = fit.first_responses([0.0, 10.0, 20.0, 30.0], [4.0, 5.0, 27.0, 29.0])
    np.testing.assert_allclose(delays, [4.0, 7.0])
    with pytest.raises(MeasurementError):
        fit.first_responses([10.0, 20.0], [1.0, 2.0])


# ------------------------------------------------------------------------------
# Detector sweep
# ------------------------------------------------------------------------------

CK_PERIOD = 318.0 * PS


def sweep_edges(leads, delay=lambda lead: 100 * PS + np.maximum(0.0, 20 * PS - lead) / 2, boundary=-11 * PS):
    """CK rises, FREF_DLY rises at leads before CK rise 4 + 4k, and CK_TDC after the passed rise."""
    ck = np.arange(60) * CK_PERIOD + 7 * PS
    watched = ck[4 + 4 * np.arange(len(leads))]
    fref_dly = watched - np.asarray(leads)
    passed = np.asarray(leads) >= boundary
    timed = np.where(passed, watched, watched + CK_PERIOD)
    stop = timed + np.where(passed, delay(np.asarray(leads)), delay(np.full(len(leads), 300 * PS)))
    return fref_dly, ck, stop


LEADS = np.array([60.0, -24.0, 32.0, -20.0, 16.0, -16.0, 6.0, -13.0, 0.0, -10.0, -4.0, -7.0]) * PS


def test_gate_sweep_finds_lead_delay_and_decision():
    fref_dly, ck, stop = sweep_edges(LEADS)
    early = (LEADS >= -8 * PS).astype(int)
    sweep = fit.gate_sweep(fref_dly, ck, stop, early)
    np.testing.assert_allclose(sweep.lead, LEADS, atol=1e-16)
    np.testing.assert_array_equal(sweep.passed, LEADS >= -11 * PS)
    expected = np.where(LEADS >= -11 * PS, 100 * PS + np.maximum(0.0, 20 * PS - LEADS) / 2, 100 * PS)
    np.testing.assert_allclose(sweep.delay, expected, atol=1e-16)
    np.testing.assert_array_equal(sweep.early, LEADS >= -8 * PS)
    np.testing.assert_allclose(sweep.stop_lead, np.where(LEADS >= -11 * PS, LEADS, LEADS + CK_PERIOD), atol=1e-16)


def test_gate_sweep_refuses_missing_or_misplaced_pulses():
    fref_dly, ck, stop = sweep_edges(LEADS)
    early = np.ones(LEADS.size, dtype=int)
    with pytest.raises(MeasurementError):
        fit.gate_sweep(fref_dly, ck, np.delete(stop, 3), early)          # one test without a pulse
    with pytest.raises(MeasurementError):
        fit.gate_sweep(fref_dly, ck, stop + 2 * CK_PERIOD, early)        # two rises late
    with pytest.raises(MeasurementError):
        fit.gate_sweep(fref_dly, ck, stop, early[:-1])                   # EARLY not read every test
    with pytest.raises(MeasurementError):
        fit.gate_sweep(fref_dly, ck, stop, early * 2)
    with pytest.raises(MeasurementError):
        fit.gate_sweep(fref_dly, ck[:5], stop, early)                    # CK ends inside the sweep


def test_gate_sweep_swapped_edges_change_the_lead_sign():
    fref_dly, ck, stop = sweep_edges(np.array([20.0, 40.0]) * PS)
    early = np.ones(2, dtype=int)
    assert np.all(fit.gate_sweep(fref_dly, ck, stop, early).lead > 0)
    with pytest.raises(MeasurementError):
        fit.gate_sweep(stop, ck, fref_dly, early)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_flip_point_in_either_order(order):
    lead = np.array([-24.0, -20.0, -16.0, -13.0, -10.0, -7.0, 0.0, 32.0]) * PS
    flags = lead >= -12 * PS
    assert fit.flip_point(lead[order], flags[order], "gate") == pytest.approx(-11.5 * PS)
    assert fit.flip_point(-lead[order], ~flags[order], "gate") == pytest.approx(11.5 * PS)


def test_flip_point_refuses_no_crossing_and_two_crossings():
    lead = np.array([-20.0, -10.0, 0.0, 10.0]) * PS
    with pytest.raises(MeasurementError):
        fit.flip_point(lead, [1, 1, 1, 1], "gate")
    with pytest.raises(MeasurementError):
        fit.flip_point(lead, [0, 0, 0, 0], "gate")
    with pytest.raises(MeasurementError):
        fit.flip_point(lead, [0, 1, 0, 1], "gate")
    with pytest.raises(MeasurementError):
        fit.flip_point(lead, [0, 1, 1], "gate")


def test_gate_table_takes_the_lead_of_the_passed_rise():
    sweep = fit.GateSweep(np.array([30.0, -20.0, 5.0, -5.0]) * PS, np.array([100.0, 99.0, 110.0, 130.0]) * PS,
                          np.array([True, False, True, True]), np.ones(4, dtype=bool),
                          np.array([30.0, 298.0, 5.0, -5.0]) * PS)
    table = fit.gate_table(sweep)
    np.testing.assert_allclose(table.lead, np.array([-5.0, 5.0, 30.0, 298.0]) * PS)
    np.testing.assert_allclose(table.delay, np.array([130.0, 110.0, 100.0, 99.0]) * PS)
    with pytest.raises(MeasurementError):
        fit.gate_table(sweep, points=5)
    twice = sweep._replace(stop_lead=np.array([30.0, 298.0, 5.0, 5.0]) * PS)
    with pytest.raises(MeasurementError):
        fit.gate_table(twice)
    before = sweep._replace(delay=np.array([100.0, 99.0, -3.0, 130.0]) * PS)
    with pytest.raises(MeasurementError):
        fit.gate_table(before)


def test_table_delay_interpolates_and_holds():
    table = fit.GateTable(np.array([-10.0, 10.0, 50.0]) * PS, np.array([150.0, 120.0, 100.0]) * PS)
    np.testing.assert_allclose(fit.table_delay(table, np.array([-30.0, 0.0, 30.0, 90.0]) * PS),
                               np.array([150.0, 135.0, 110.0, 100.0]) * PS)
    with pytest.raises(MeasurementError):
        fit.table_delay(table._replace(lead=table.lead[::-1]), 0.0)
    with pytest.raises(MeasurementError):
        fit.table_delay(table._replace(delay=table.delay[:2]), 0.0)
    with pytest.raises(MeasurementError):
        fit.table_delay(table._replace(delay=np.array([150.0, np.nan, 100.0]) * PS), 0.0)


def clock_waves(vdd=1.2, leads=LEADS, boundary=-11 * PS, aperture=-8 * PS):
    """Waveforms of a clock path run with the sweep of sweep_edges, sampled every picosecond."""
    fref_dly, ck, stop = sweep_edges(leads, boundary=boundary)
    offset = fit.detector_start() - fref_dly[0] + 50 * PS
    fref_dly, ck, stop = fref_dly + offset, ck + offset, stop + offset
    ck = np.concatenate((ck[0] - CK_PERIOD * np.arange(1, 40)[::-1], ck))
    time = np.arange(0.0, ck[-1] - 50 * PS, 1 * PS)

    def pulses(rises, width):
        level = np.zeros_like(time)
        for rise in rises:
            level[(time >= rise) & (time < rise + width)] = vdd
        return level

    def held(changes, values):
        return np.asarray(values)[np.searchsorted(changes, time, side="right") - 1] * vdd

    tank_phase = 2 * np.pi * (time - ck[0] + 40 * PS) / (CK_PERIOD / 2)
    quadrant_phase = 2 * np.pi * (time - ck[0] + 20 * PS) / CK_PERIOD
    falls = ck + CK_PERIOD / 2
    after = falls[np.searchsorted(falls, fref_dly)]                    # CK fall after each FREF_DLY rise
    early = (leads >= aperture).astype(int)
    vectors = {
        "v(tankp)": 1.2 + 0.3 * np.sin(tank_phase), "v(tankn)": 1.2 - 0.3 * np.sin(tank_phase),
        "v(ip)": 0.9 + 0.2 * np.sin(quadrant_phase), "v(in)": 0.9 - 0.2 * np.sin(quadrant_phase),
        "v(ckfb)": pulses(ck, CK_PERIOD / 2), "v(fref_dly)": pulses(fref_dly, 500 * PS),
        "v(ck_tdc)": pulses(stop, 60 * PS),
        "v(early)": held(np.concatenate(([0.0], after + 500 * PS)), np.concatenate(([0], early))),
    }
    for bit in range(8):
        vectors[f"v(count{bit})"] = held(np.concatenate(([0.0], after + 450 * PS)),
                                         np.concatenate(([0], (np.arange(leads.size) >> bit) & 1)))
    return Waveforms(time, np.array(list(vectors.values())), tuple(vectors))


def test_clock_figures_of_known_sweep():
    clock = fit.clock_figures(clock_waves(), 1.2, tests=LEADS.size)
    assert clock.frequency == pytest.approx(2 / CK_PERIOD, rel=1e-3)
    assert clock.boundary == pytest.approx(-11.5 * PS, abs=0.1 * PS)
    assert clock.aperture == pytest.approx(-8.5 * PS, abs=0.1 * PS)
    assert clock.table.lead.size == LEADS.size
    assert clock.table.lead[0] == pytest.approx(-10 * PS, abs=2 * PS)
    assert clock.table.delay[0] == pytest.approx(100 * PS + 30 * PS / 2, abs=2 * PS)
    assert clock.table.lead[-1] == pytest.approx(CK_PERIOD - 13 * PS, abs=2 * PS)
    assert clock.gate == pytest.approx(100 * PS, abs=2 * PS)
    assert clock.count == pytest.approx(450 * PS, abs=2 * PS)


def test_clock_figures_refuse_a_short_sweep():
    with pytest.raises(MeasurementError):
        fit.clock_figures(clock_waves(), 1.2, tests=LEADS.size + 1)
    with pytest.raises(MeasurementError):
        fit.clock_figures(clock_waves(boundary=-40 * PS), 1.2, tests=LEADS.size)      # never skips


# ------------------------------------------------------------------------------
# Band choice and presets
# ------------------------------------------------------------------------------

def search(frequency, target=TARGET):
    measured, runs = {}, 0
    while wanted := fit.next_bands(measured, target):
        runs += 1
        measured.update({band: frequency(band) for band in wanted})
    return fit.pick_band(measured, target), runs, measured


def test_band_search_finds_closest():
    band, runs, measured = search(lambda band: 5.75e9 + 35.5e6 * band)
    assert band == 15
    assert runs <= 4 and len(measured) <= 8
    band, _, _ = search(lambda band: 5.75e9 + 35.5e6 * band + 2e5 * band ** 2)
    assert band == round(min(range(32), key=lambda b: abs(5.75e9 + 35.5e6 * b + 2e5 * b ** 2 - TARGET)))


def test_band_search_at_the_ends():
    assert search(lambda band: 6.3e9 + 30e6 * band)[0] == 0
    assert search(lambda band: 5.2e9 + 30e6 * band)[0] == 31


def test_pick_band_either_side():
    assert fit.pick_band({14: TARGET - 10e6, 15: TARGET + 5e6}, TARGET) == 15
    assert fit.pick_band({14: TARGET - 5e6, 15: TARGET + 10e6}, TARGET) == 14


def test_band_search_refuses_dead_or_falling_bands():
    with pytest.raises(MeasurementError):
        fit.next_bands({0: 6.5e9, 16: 6.3e9, 31: 6.0e9}, TARGET)
    with pytest.raises(MeasurementError):
        fit.pick_band({0: 0.0, 31: 6.9e9}, TARGET)


def test_presets_known_words():
    fine = fit.FineFit(6.2469e9, 0.4e6, 0.0)
    dtc = fit.DtcFit(150 * PS, fit.ckfb_period() / 26.53, 0.0)
    tdc = fit.TdcFit(fit.ckfb_period() / 79.6, 30 * PS, 10)
    words = fit.presets(fine, dtc, tdc)
    assert words["FCW"] == 1646592
    assert words["FINE"] == 86
    assert words["G"] == 27167
    assert words["DCO_NORM"] == 40000
    assert words["TDC_NORM"] == 823
    with pytest.raises(MeasurementError):
        fit.presets(fit.FineFit(6.0e9, 0.4e6, 0.0), dtc, tdc)
    with pytest.raises(MeasurementError):
        fit.presets(fine, fit.DtcFit(150 * PS, 7 * PS, 0.0), tdc)


def test_fine_preset_alone():
    assert fit.fine_preset(fit.FineFit(6.2469e9, 0.4e6, 0.0)) == 86
    with pytest.raises(MeasurementError):
        fit.fine_preset(fit.FineFit(6.0e9, 0.4e6, 0.0))


# ------------------------------------------------------------------------------
# Waveforms and decks
# ------------------------------------------------------------------------------

def test_tank_frequency_of_known_tone():
    time = np.arange(0, 4 * NS, 2 * PS)
    phase = 2 * np.pi * 6.3e9 * time
    waves = Waveforms(time, np.array([1.2 + 0.3 * np.sin(phase), 1.2 - 0.3 * np.sin(phase)]), ("v(tankp)", "v(tankn)"))
    assert fit.tank_frequency(waves) == pytest.approx(6.3e9, rel=1e-4)
    still = Waveforms(time, np.full((2, time.size), 1.2), ("v(tankp)", "v(tankn)"))
    with pytest.raises(MeasurementError):
        fit.tank_frequency(still)


def test_code_sources_one_hot_and_enables():
    text = fit.code_sources([3, 5], [0.0, 4 * NS])
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vek3"].endswith("pwl(0 {vdd} 4000.000p {vdd} 4050.000p 0)")
    assert lines["vek5"].endswith("pwl(0 0 4000.000p 0 4050.000p {vdd})")
    assert lines["veb4"].endswith("pwl(0 0 4000.000p 0 4050.000p {vdd})")
    assert lines["veb0"].endswith("pwl(0 {vdd})")
    assert lines["veb6"].endswith("pwl(0 0)")


def test_code_sources_inverted():
    text = fit.code_sources([3, 5], [0.0, 4 * NS], inverted=True)
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vek3"] == "ek_n3 0 pwl(0 0 4000.000p 0 4050.000p {vdd})"
    assert lines["vek5"] == "ek_n5 0 pwl(0 {vdd} 4000.000p {vdd} 4050.000p 0)"
    assert lines["veb0"] == "eb_n0 0 pwl(0 0)"
    assert lines["veb6"] == "eb_n6 0 pwl(0 {vdd})"


def test_render_refuses_unfilled_field(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        fit.render("settle_osc.cir", tmp_path, {})


def test_measure_corner_joins_the_side_by_side_fits(monkeypatch, tmp_path):
    phase = fit.PhaseFit(fit.DtcFit(150 * PS, fit.ckfb_period() / 26.53, 0.0),
                         fit.TdcFit(fit.ckfb_period() / 79.6, 30 * PS, 10), 30 * PS)
    clock = fit.ClockFit(6.28e9, 45 * PS, 75 * PS, 30 * PS, 30 * PS)
    asked = []

    def clock_path(folder, corner, band, fine, vdd):
        asked.append((band, fine))
        return clock

    bands = {0: 5.6e9, 15: 6.2469e9 + 0.4e6 * 128, 16: 6.3e9, 31: 6.9e9}
    monkeypatch.setattr(fit, "choose_band", lambda folder, corner, target: (15, bands))
    monkeypatch.setattr(fit, "dco_frequencies",
                        lambda folder, corner, codes: [6.2469e9 + 0.4e6 * fine for _, fine in codes])
    monkeypatch.setattr(fit, "clock_path", clock_path)
    monkeypatch.setattr(fit, "phase_path", lambda folder, corner, vdd, for_model: phase if for_model else None)
    fitted = fit.measure_corner(tmp_path, {"vdd": 1.2})
    assert asked == [(15, 86)]
    assert fitted.presets["FINE"] == 86
    assert fitted.fine.lsb == pytest.approx(0.4e6)
    assert fitted.clock is clock and fitted.phase is phase
    assert fitted.local.code == 86 and fitted.local.slope == pytest.approx(0.4e6)


def test_side_by_side_keeps_order_and_passes_errors():
    assert ngspice.side_by_side(lambda: 1, lambda: "two", lambda: 3.0) == [1, "two", 3.0]

    def fails():
        raise MeasurementError("no edges")

    with pytest.raises(MeasurementError):
        ngspice.side_by_side(lambda: 1, fails)


def test_alignment_edge():
    assert settle.alignment_edge() == pytest.approx(36 * NS)


# ------------------------------------------------------------------------------
# Records and lock verdict
# ------------------------------------------------------------------------------

def test_read_cycles(tmp_path):
    path = tmp_path / "cycles.txt"
    header = " ".join(settle.COLUMNS)
    path.write_text(f"{header}\n# lead placed\n1.0 1 1 -655 3 0 4 4 12 86 27168 1 0 0\n")
    record = settle.read_cycles(path)
    assert record["phase_error"][0] == -655 and record["g_value"][0] == 27168
    path.write_text(f"{header}\n1.0 1 1 x 3 0 4 4 12 86 27168 1 0 0\n")
    with pytest.raises(MeasurementError):
        settle.read_cycles(path)
    path.write_text(f"{header}\n1.0 1 1 3 0\n")
    with pytest.raises(MeasurementError):
        settle.read_cycles(path)
    with pytest.raises(MeasurementError):
        settle.read_cycles(tmp_path / "absent.txt")


def test_read_edges(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("100.0\n418.3\n736.6\n")
    np.testing.assert_allclose(settle.read_edges(path), [100 * PS, 418.3 * PS, 736.6 * PS])
    path.write_text("100.0\n90.0\n")
    with pytest.raises(MeasurementError):
        settle.read_edges(path)
    path.write_text("100.0\nnone\n")
    with pytest.raises(MeasurementError):
        settle.read_edges(path)
    with pytest.raises(MeasurementError):
        settle.read_edges(tmp_path / "absent.txt")


def test_match_cycles():
    reference = np.array([2.0, 10.0, 18.0, 26.0]) * NS
    logic = np.array([6.003, 14.0, 21.998]) * NS
    np.testing.assert_allclose(settle.match_cycles(reference, logic), reference[:3])
    with pytest.raises(MeasurementError):
        settle.match_cycles(reference, np.array([6.0, 16.5]) * NS)


def settled(cycles=150, lead=0.15, tau=12.0):
    logic = -lead * np.exp(-np.arange(cycles) / tau)
    saturated = (np.abs(logic) > 0.1).astype(float)
    return logic, logic + 0.37, saturated


def test_settling_from_a_lead():
    logic, edge, saturated = settled()
    result = settle.settling(logic, edge, saturated)
    assert result.locked
    assert result.lead == pytest.approx(0.15, abs=1e-3)
    assert result.lock_index == int(np.flatnonzero(np.abs(logic) > 0.05)[-1]) + 1
    assert result.mismatch == pytest.approx(0.0, abs=1e-3)


def test_settling_refuses_lag_small_lead_and_late_saturation():
    logic, edge, saturated = settled()
    assert not settle.settling(-logic, -edge, saturated).locked
    assert not settle.settling(*settled(lead=0.05)).locked
    late = saturated.copy()
    late[-10] = 1
    assert not settle.settling(logic, edge, late).locked
    wander = edge.copy()
    wander[-20:] += 0.12
    assert not settle.settling(logic, wander, saturated).locked


def test_settling_refuses_garbled_input():
    logic, edge, saturated = settled()
    with pytest.raises(MeasurementError):
        settle.settling(logic[:-1], edge, saturated)
    with pytest.raises(MeasurementError):
        settle.settling(logic[:40], edge[:40], saturated[:40])
    with pytest.raises(MeasurementError):
        settle.settling(logic, edge, saturated * 2)
    bad = logic.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        settle.settling(bad, edge, saturated)


TABLE = fit.GateTable(np.array([-10.0, 0.0, 20.0, 60.0]) * PS, np.array([140.0, 132.0, 116.0, 100.0]) * PS)


def fitted_corner(table=TABLE, boundary=-12 * PS, aperture=-6 * PS, offset=120 * PS):
    phase = fit.PhaseFit(fit.DtcFit(200 * PS, 12 * PS, 0.0), fit.TdcFit(4 * PS, offset, 12), 30 * PS)
    clock = fit.ClockFit(6.28e9, 45 * PS, float(table.delay[-1]), 30 * PS, 30 * PS, table, boundary, aperture)
    local = fit.FineLocal(86, 6.2469e9 + 0.4e6 * 86 + 2e6, 0.36e6)
    return fit.Fit(15, {15: 6.28e9}, 35e6, fit.FineFit(6.2469e9, 0.4e6, 0.0), clock, phase,
                   {"FCW": 1646592, "FINE": 86}, local)


def test_lock_lead_on_the_flat_and_the_slope():
    flat = fit.GateTable(np.array([-10.0, 60.0]) * PS, np.array([100.0, 100.0]) * PS)
    assert settle.lock_lead(flat, 150 * PS) == pytest.approx(50 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 135 * PS) == pytest.approx(15 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 131 * PS) == pytest.approx(-5 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 128 * PS) == pytest.approx(-12 * PS, abs=1e-15)
    with pytest.raises(MeasurementError):
        settle.lock_lead(flat, 400 * PS)
    with pytest.raises(MeasurementError):
        settle.lock_lead(flat._replace(lead=flat.lead[::-1]), 150 * PS)


def test_lock_lead_on_the_rising_side_of_a_slow_gate():
    slow = fit.GateTable(np.array([-10.4, -3.8, 4.5, 23.9, 56.0, 280.5]) * PS,
                         np.array([160.0, 141.8, 129.3, 112.6, 102.8, 96.9]) * PS)
    lead = settle.lock_lead(slow, 163.9 * PS)
    assert lead == pytest.approx(61.1 * PS, abs=0.2 * PS)
    assert lead + fit.table_delay(slow, lead) == pytest.approx(163.9 * PS, abs=1e-15)
    assert settle.lock_lead(slow, 140 * PS) > 4.5 * PS


def test_stop_timing_takes_the_deck_path_out_of_the_table():
    fitted = fitted_corner()
    timing = settle.stop_timing(fitted)
    path = settle.LOGIC_DELAY + fit.EDGE_TIME / 2 + 30 * PS
    np.testing.assert_allclose(timing.lead, TABLE.lead - settle.INPUT_DELAY)
    np.testing.assert_allclose(timing.delay, TABLE.delay - path)
    assert timing.boundary == pytest.approx(-12 * PS - settle.INPUT_DELAY)
    assert timing.aperture == pytest.approx(-6 * PS - settle.INPUT_DELAY)
    assert timing.excess == 0
    assert timing.margin == pytest.approx(50 * PS, abs=1e-15)
    assert timing.lock_delay == pytest.approx(200 * PS + 12 * PS + timing.margin)
    short = fitted._replace(clock=fitted.clock._replace(table=TABLE._replace(delay=TABLE.delay - 90 * PS)))
    assert settle.stop_timing(short).excess == pytest.approx(path - 10 * PS)
    assert np.min(settle.stop_timing(short).delay) == 0
    with pytest.raises(MeasurementError):
        settle.stop_timing(fitted._replace(clock=fitted.clock._replace(table=None)))


def test_model_parameters_use_the_local_fine_slope():
    fitted = fitted_corner()
    words = settle.model_parameters(fitted)
    assert words["K_FINE"] == pytest.approx(0.36e6)
    frequency = words["F_BAND0"] + words["F_BAND_STEP"] * words["BAND"] + words["K_FINE"] * 86
    assert frequency == pytest.approx(6.2469e9 + 0.4e6 * 86 + 2e6, abs=1.0)
    assert words["BOUNDARY_PS"] == pytest.approx(-13.0)
    assert words["APERTURE_PS"] == pytest.approx(-7.0)
    with pytest.raises(MeasurementError):
        settle.model_parameters(fitted._replace(local=None))


def test_fitted_figures_print_boundary_aperture_and_slope():
    fitted = fitted_corner()
    fitted = fitted._replace(phase=fitted.phase._replace(dtc=fit.DtcFit(200 * PS, 12 * PS, 0.0)),
                             presets={**fitted.presets, "FINE": 82})
    figures = settle.fitted_figures(fitted)
    assert figures["settle_gate_boundary_ps"] == pytest.approx(-12.0)
    assert figures["settle_early_aperture_ps"] == pytest.approx(-6.0)
    assert figures["settle_fine_slope_mhz"] == pytest.approx(0.36)
    assert figures["settle_fine_gain_ratio"] == pytest.approx(0.9)
    assert figures["settle_fine_offset_mhz"] == pytest.approx(0.4 * 86 + 2 - 2 * 25.125 * 125 + 6246.9, abs=1e-6)
    assert figures["settle_fine_preset"] == 86 and figures["settle_fine_chord_preset"] == 82
    assert figures["settle_gate_near_ps"] == pytest.approx(140.0)
    assert figures["settle_gate_delay_ps"] == pytest.approx(100.0)
    assert figures["settle_gate_points"] == 4
    assert figures["settle_lock_margin_ps"] == pytest.approx(50.0)


def test_gate_include_holds_the_table(tmp_path):
    timing = settle.stop_timing(fitted_corner())
    text = settle.gate_include(tmp_path, timing).read_text()
    assert "localparam int GATE_POINTS = 4;" in text
    assert "gate_lead[0] = -11.0000; gate_delay[0] = 99.0000;" in text
    assert "gate_lead[3] = 59.0000; gate_delay[3] = 59.0000;" in text
    with pytest.raises(MeasurementError):
        settle.gate_include(tmp_path, timing._replace(lead=timing.lead[::-1]))
    with pytest.raises(MeasurementError):
        settle.gate_include(tmp_path, timing._replace(delay=timing.delay[:3]))
    with pytest.raises(MeasurementError):
        settle.gate_include(tmp_path, timing._replace(delay=timing.delay * np.nan))


# ------------------------------------------------------------------------------
# Counter model
# ------------------------------------------------------------------------------

MODEL_BENCH = """
`timescale 1ps/1fs
module bench;
    logic ck = 1'b0, fref = 1'b0, rstn = 1'b0;
    wire [7:0] count;
    wire early, ck_tdc, ref_ok;
    real leads [0:5] = '{30.0, 0.0, -4.0, -8.0, -11.0, -14.0};
    real rise = 0.0;
    arlinq_counter_model #(.GATE_DELAY_PS(100.0), .BOUNDARY_PS(-12.0), .APERTURE_PS(-5.0),
                           .EARLY_DELAY_PS(500.0)) counter (ck, fref, rstn, count, early, ck_tdc, ref_ok);
    always #160 ck = ~ck;
    always @(posedge ck) rise = $realtime;
    always @(posedge ck_tdc) $display("stop = %0.3f", $realtime - rise);
    initial begin
        #100 rstn = 1'b1;
        for (int test = 0; test < 6; test++) begin
            #(160.0 + 320.0 * (4 + 4 * test) - leads[test] - $realtime) fref = 1'b1;
            #500 fref = 1'b0;
            #300 $display("early = %0d", early);
        end
        $finish;
    end
endmodule
"""


def run_model(tmp_path, table_text):
    bench = tmp_path / "bench.sv"
    bench.write_text(MODEL_BENCH)
    command = ["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp")]
    if table_text is not None:
        (tmp_path / "gate.svh").write_text(table_text)
        command.append(f'-DARLINQ_GATE_TABLE="{tmp_path / "gate.svh"}"')
    done = subprocess.run([*command, str(bench), str(ngspice.ROOT / "model/sv/arlinq_counter_model.sv")],
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        return None
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, timeout=60)
    lines = done.stdout.splitlines()
    return ([float(line.split("=")[1]) for line in lines if line.startswith("stop")],
            [int(line.split("=")[1]) for line in lines if line.startswith("early")])


def test_counter_model_follows_table_boundary_and_aperture(tmp_path):
    fitted = fitted_corner(fit.GateTable(np.array([-9.0, 11.0, 51.0]) * PS, np.array([150.0, 120.0, 100.0]) * PS))
    timing = settle.stop_timing(fitted)._replace(delay=np.array([150.0, 120.0, 100.0]) * PS)
    stops, early = run_model(tmp_path, settle.gate_include(tmp_path, timing).read_text())
    # leads 30, 0, -4, -8, -11 pass the watched rise; -14 passes the next at the held end
    np.testing.assert_allclose(stops, [110.0, 135.0, 141.0, 147.0, 150.0, 100.0], atol=1e-3)
    assert early == [1, 1, 1, 0, 0, 0]


def test_counter_model_without_a_table_keeps_one_delay(tmp_path):
    stops, early = run_model(tmp_path, None)
    np.testing.assert_allclose(stops, [100.0] * 6, atol=1e-3)
    assert early == [1, 1, 1, 0, 0, 0]


def test_counter_model_refuses_a_garbled_table(tmp_path):
    assert run_model(tmp_path, "localparam int GATE_POINTS = 3;\nreal gate_lead [0:2];\n") is None
