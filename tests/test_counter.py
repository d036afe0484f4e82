# ==============================================================================
# test_counter.py : counter lead sweep, COUNT margins and table file
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from arlinq import counter, fit
from arlinq.measure import MeasurementError, Waveforms

PS = 1e-12
CK_PERIOD = 318.0 * PS
CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Lead grid
# ------------------------------------------------------------------------------

def test_lead_grid_spans_the_period_with_the_near_leads_inside():
    leads = counter.lead_grid(CK_PERIOD)
    assert leads.size == counter.TESTS
    assert leads[0] == pytest.approx(-0.45 * CK_PERIOD, abs=1e-16)
    assert leads[-1] == pytest.approx(0.45 * CK_PERIOD, abs=1e-16)
    assert np.count_nonzero(leads < -25 * PS) >= 2 and np.count_nonzero(leads > 25 * PS) >= 2
    assert np.all(np.diff(leads) > 0)
    spacing = np.diff(leads[(leads > -25 * PS) & (leads < 5 * PS)])
    assert np.max(spacing) < 5.01 * PS


def test_run_order_goes_from_the_largest_lead_down():
    leads = np.array([3.0, -1.0, 7.0, 0.0, -5.0])
    np.testing.assert_array_equal(counter.run_order(leads), [7.0, 3.0, 0.0, -1.0, -5.0])


def test_pacer_reads_its_leads_and_refuses_a_short_file(tmp_path):
    leads = [12 * PS, -7 * PS]
    image = counter.pacer_image(tmp_path, leads)
    assert (tmp_path / counter.LEAD_FILE).read_text() == "12.000\n-7.000\n"
    done = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, text=True, capture_output=True)
    assert done.returncode == 0 and "lead pacer" not in done.stdout

    (tmp_path / counter.LEAD_FILE).write_text("12.000\n")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, text=True, capture_output=True)
    assert "holds fewer than 2 leads" in done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Detector sweep
# ------------------------------------------------------------------------------

def sweep_edges(leads, delay=lambda lead: 100 * PS + np.maximum(0.0, 20 * PS - lead) / 2, boundary=-11 * PS):
    """CK rises, FREF_DLY rises at leads before CK rise 4 + 4k, and CK_TDC after the passed rise."""
    ck = np.arange(60) * CK_PERIOD + 7 * PS
    watched = ck[4 + 4 * np.arange(len(leads))]
    fref_dly = watched - np.asarray(leads)
    passed = np.asarray(leads) >= boundary
    timed = np.where(passed, watched, watched + CK_PERIOD)
    stop = timed + np.where(passed, delay(np.asarray(leads)), delay(np.full(len(leads), 300 * PS)))
    return fref_dly, ck, stop


LEADS = np.array([140.0, -140.0, 60.0, -24.0, 32.0, -20.0, 16.0, -16.0, 6.0, -13.0, 0.0, -10.0, -4.0, -7.0]) * PS


def test_gate_sweep_finds_lead_delay_and_decision():
    fref_dly, ck, stop = sweep_edges(LEADS)
    early = (LEADS >= -8 * PS).astype(int)
    sweep = counter.gate_sweep(fref_dly, ck, stop, early)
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
        counter.gate_sweep(fref_dly, ck, np.delete(stop, 3), early)          # one test without a pulse
    with pytest.raises(MeasurementError):
        counter.gate_sweep(fref_dly, ck, stop + 2 * CK_PERIOD, early)        # two rises late
    with pytest.raises(MeasurementError):
        counter.gate_sweep(fref_dly, ck, stop, early[:-1])                   # EARLY not read every test
    with pytest.raises(MeasurementError):
        counter.gate_sweep(fref_dly, ck, stop, early * 2)
    with pytest.raises(MeasurementError):
        counter.gate_sweep(fref_dly, ck[:5], stop, early)                    # CK ends inside the sweep


def test_gate_sweep_judges_a_slow_gate_by_its_settled_delay():
    # at slow the gate takes nearly a CK period, and near the boundary its tail passes the next rise
    slow = lambda lead: 0.95 * CK_PERIOD + 40 * PS * np.exp(-(lead + 11 * PS) / (2 * PS))
    fref_dly, ck, stop = sweep_edges(LEADS, delay=slow)
    sweep = counter.gate_sweep(fref_dly, ck, stop, np.ones(LEADS.size, dtype=int))
    np.testing.assert_array_equal(sweep.passed, LEADS >= -11 * PS)
    assert np.max(sweep.delay) > CK_PERIOD
    with pytest.raises(MeasurementError, match="largest lead"):
        counter.gate_sweep(fref_dly, ck, stop + 0.1 * CK_PERIOD, np.ones(LEADS.size, dtype=int))


def test_gate_sweep_swapped_edges_change_the_lead_sign():
    fref_dly, ck, stop = sweep_edges(np.array([20.0, 40.0]) * PS)
    early = np.ones(2, dtype=int)
    assert np.all(counter.gate_sweep(fref_dly, ck, stop, early).lead > 0)
    with pytest.raises(MeasurementError):
        counter.gate_sweep(stop, ck, fref_dly, early)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_flip_point_in_either_order(order):
    lead = np.array([-24.0, -20.0, -16.0, -13.0, -10.0, -7.0, 0.0, 32.0]) * PS
    flags = lead >= -12 * PS
    assert counter.flip_point(lead[order], flags[order], "gate") == pytest.approx(-11.5 * PS, abs=1e-16)
    assert counter.flip_point(-lead[order], ~flags[order], "gate") == pytest.approx(11.5 * PS, abs=1e-16)


def test_flip_point_refuses_no_crossing_and_two_crossings():
    lead = np.array([-20.0, -10.0, 0.0, 10.0]) * PS
    with pytest.raises(MeasurementError):
        counter.flip_point(lead, [1, 1, 1, 1], "gate")
    with pytest.raises(MeasurementError):
        counter.flip_point(lead, [0, 0, 0, 0], "gate")
    with pytest.raises(MeasurementError):
        counter.flip_point(lead, [0, 1, 0, 1], "gate")
    with pytest.raises(MeasurementError):
        counter.flip_point(lead, [0, 1, 1], "gate")


def test_gate_table_takes_the_lead_of_the_passed_rise():
    sweep = counter.GateSweep(np.array([30.0, -20.0, 5.0, -5.0]) * PS, np.array([100.0, 99.0, 110.0, 130.0]) * PS,
                              np.array([True, False, True, True]), np.ones(4, dtype=bool),
                              np.array([30.0, 298.0, 5.0, -5.0]) * PS)
    table = counter.gate_table(sweep)
    np.testing.assert_allclose(table.lead, np.array([-5.0, 5.0, 30.0, 298.0]) * PS, atol=1e-16)
    np.testing.assert_allclose(table.delay, np.array([130.0, 110.0, 100.0, 99.0]) * PS, atol=1e-16)
    with pytest.raises(MeasurementError):
        counter.gate_table(sweep, points=5)
    twice = sweep._replace(stop_lead=np.array([30.0, 298.0, 5.0, 5.0]) * PS)
    with pytest.raises(MeasurementError):
        counter.gate_table(twice)
    before = sweep._replace(delay=np.array([100.0, 99.0, -3.0, 130.0]) * PS)
    with pytest.raises(MeasurementError):
        counter.gate_table(before)


def test_table_delay_interpolates_and_holds():
    table = counter.GateTable(np.array([-10.0, 10.0, 50.0]) * PS, np.array([150.0, 120.0, 100.0]) * PS)
    np.testing.assert_allclose(counter.table_delay(table, np.array([-30.0, 0.0, 30.0, 90.0]) * PS),
                               np.array([150.0, 135.0, 110.0, 100.0]) * PS, atol=1e-16)
    with pytest.raises(MeasurementError):
        counter.table_delay(table._replace(lead=table.lead[::-1]), 0.0)
    with pytest.raises(MeasurementError):
        counter.table_delay(table._replace(delay=table.delay[:2]), 0.0)
    with pytest.raises(MeasurementError):
        counter.table_delay(table._replace(delay=np.array([150.0, np.nan, 100.0]) * PS), 0.0)


# ------------------------------------------------------------------------------
# COUNT setup and hold
# ------------------------------------------------------------------------------

def test_retime_margins_measure_both_sides_of_each_rise():
    changes = np.array([0.0, 100.0, 200.0, 300.0, 400.0]) * PS
    retime = np.array([130.0, 290.0, 360.0]) * PS          # near the change after, before, midway
    setup, hold = counter.retime_margins(retime, changes)
    np.testing.assert_allclose(setup / PS, [30.0, 90.0, 60.0], atol=1e-9)
    np.testing.assert_allclose(hold / PS, [70.0, 10.0, 40.0], atol=1e-9)


@pytest.mark.parametrize("retime, setup, hold", [
    ([110.0, 290.0], [10.0, 90.0], [90.0, 10.0]),          # change just before the first rise
    ([190.0, 210.0], [90.0, 10.0], [10.0, 90.0]),          # change just after the first rise
])
def test_retime_margins_in_both_orders(retime, setup, hold):
    found_setup, found_hold = counter.retime_margins(np.array(retime) * PS, np.array([0.0, 100.0, 200.0, 300.0]) * PS)
    np.testing.assert_allclose(found_setup / PS, setup, atol=1e-9)
    np.testing.assert_allclose(found_hold / PS, hold, atol=1e-9)


def test_retime_margins_take_a_change_at_the_rise_as_setup():
    setup, hold = counter.retime_margins([200 * PS], np.array([100.0, 200.0, 300.0]) * PS)
    assert setup[0] == pytest.approx(0.0, abs=1e-18)
    assert hold[0] == pytest.approx(100 * PS, abs=1e-16)


def test_retime_margins_refuse_a_rise_without_a_change_on_one_side():
    changes = np.array([100.0, 200.0]) * PS
    with pytest.raises(MeasurementError):
        counter.retime_margins([50 * PS], changes)
    with pytest.raises(MeasurementError):
        counter.retime_margins([250 * PS], changes)
    with pytest.raises(MeasurementError):
        counter.retime_margins([], changes)
    with pytest.raises(MeasurementError):
        counter.retime_margins([150 * PS], [100 * PS, np.nan])


@pytest.mark.parametrize("kept, expected", [([True, True, False], 15.0), ([False, True, True], 30.0)])
def test_mean_response_takes_the_kept_tests_only(kept, expected):
    tests = np.array([0.0, 100.0, 200.0]) * PS
    causes = tests + 5 * PS
    effects = np.array([15.0, 125.0, 245.0]) * PS       # 10, 20 and 40 ps after their causes
    assert counter.mean_response(causes, tests, effects, kept, "COUNT") == pytest.approx(expected * PS, abs=1e-16)


def test_mean_response_stops_at_the_next_test():
    tests = np.array([0.0, 100.0]) * PS
    # the only effect lies in the second test, so the first kept test has none
    with pytest.raises(MeasurementError):
        counter.mean_response(tests, tests, [150 * PS], [True, False], "EARLY")
    assert counter.mean_response(tests, tests, [150 * PS], [True, True], "EARLY") == pytest.approx(50 * PS, abs=1e-16)


# ------------------------------------------------------------------------------
# Clock-path figures
# ------------------------------------------------------------------------------

STATE_DELAY = 80 * PS
RETIME_DELAY = 150 * PS


def clock_waves(vdd=1.2, leads=LEADS, boundary=-11 * PS, aperture=-8 * PS, retime=None, early=None, dropped=None):
    """Waveforms of a clock-path run with the sweep of sweep_edges, sampled every picosecond.

    The Johnson taps change STATE_DELAY after every CK rise, one tap a rise, and CKR rises
    retime[k] after the first CK fall of test k. The CKFB pulse nearest dropped (s) is left out.
    """
    retime = np.full(leads.size, RETIME_DELAY) if retime is None else np.asarray(retime, dtype=float)
    fref_dly, ck, stop = sweep_edges(leads, boundary=boundary)
    offset = counter.detector_start() - fref_dly[0] + 50 * PS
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
    early = (leads >= aperture).astype(int) if early is None else np.asarray(early)
    vectors = {
        "v(tankp)": 1.2 + 0.3 * np.sin(tank_phase), "v(tankn)": 1.2 - 0.3 * np.sin(tank_phase),
        "v(ip)": 0.9 + 0.2 * np.sin(quadrant_phase), "v(in)": 0.9 - 0.2 * np.sin(quadrant_phase),
        "v(ckfb)": pulses(ck if dropped is None else np.delete(ck, np.argmin(np.abs(ck - dropped))), CK_PERIOD / 2),
        "v(fref_dly)": pulses(fref_dly, 500 * PS),
        "v(ck_tdc)": pulses(stop, 60 * PS), "v(ckr_probe)": pulses((after + retime)[np.isfinite(retime)], 300 * PS),
        "v(early)": held(np.concatenate(([0.0], after + 500 * PS)), np.concatenate(([0], early))),
    }
    for bit in range(8):
        vectors[f"v(count{bit})"] = held(np.concatenate(([0.0], after + 450 * PS)),
                                         np.concatenate(([0], (np.arange(leads.size) >> bit) & 1)))

    # Johnson taps: tap k changes at rises k, k + 8, ...
    state_times = ck + STATE_DELAY
    for bit in range(8):
        flips = state_times[bit::8]
        vectors[f"v(state_probe{bit})"] = held(np.concatenate(([0.0], flips)),
                                               np.concatenate(([0], np.arange(1, flips.size + 1) & 1)))
    return Waveforms(time, np.array(list(vectors.values())), tuple(vectors))


def test_clock_figures_of_known_sweep():
    table = counter.clock_figures(clock_waves(), 1.2, counter.detector_start(), tests=LEADS.size)
    assert table.frequency == pytest.approx(2 / CK_PERIOD, rel=1e-3)
    assert table.boundary == pytest.approx(-11.5 * PS, abs=0.1 * PS)
    assert table.aperture == pytest.approx(-8.5 * PS, abs=0.1 * PS)
    assert table.table.lead.size == LEADS.size
    assert table.table.lead[0] == pytest.approx(-10 * PS, abs=2 * PS)
    assert table.table.delay[0] == pytest.approx(100 * PS + 30 * PS / 2, abs=2 * PS)
    assert table.table.lead[-1] == pytest.approx(CK_PERIOD - 13 * PS, abs=2 * PS)
    assert table.gate == pytest.approx(100 * PS, abs=2 * PS)
    assert table.count == pytest.approx(450 * PS, abs=2 * PS)

    # state change 80 ps after a rise, CKR 150 ps after the fall
    assert table.setup == pytest.approx(CK_PERIOD / 2 + RETIME_DELAY - STATE_DELAY, abs=2 * PS)
    assert table.hold == pytest.approx(CK_PERIOD / 2 - RETIME_DELAY + STATE_DELAY, abs=2 * PS)
    np.testing.assert_allclose(table.margins.retime / PS, RETIME_DELAY / PS, atol=2)


def test_a_pulse_dropped_while_the_buffers_settle_is_left_out():
    start = counter.PATH_START
    early = counter.clock_figures(clock_waves(dropped=start - 5 * CK_PERIOD), 1.2, counter.detector_start(),
                                  tests=LEADS.size)
    clean = counter.clock_figures(clock_waves(), 1.2, counter.detector_start(), tests=LEADS.size)
    assert early.frequency == clean.frequency and early.divider == clean.divider


def test_a_pulse_dropped_in_the_sweep_fails():
    with pytest.raises(MeasurementError, match="drops or adds a pulse"):
        counter.clock_figures(clock_waves(dropped=counter.PATH_START + 3 * CK_PERIOD), 1.2, counter.detector_start(),
                              tests=LEADS.size)


@pytest.mark.parametrize("late_first", [True, False])
def test_clock_figures_take_the_smallest_margin_of_any_test(late_first):
    retime = np.full(LEADS.size, RETIME_DELAY)
    late, early = (0, -1) if late_first else (-1, 0)
    retime[late] = 200 * PS                 # hold 39 ps
    retime[early] = 100 * PS                # setup 179 ps
    table = counter.clock_figures(clock_waves(retime=retime), 1.2, counter.detector_start(), tests=LEADS.size)
    assert table.hold == pytest.approx(CK_PERIOD / 2 - 200 * PS + STATE_DELAY, abs=2 * PS)
    assert table.setup == pytest.approx(CK_PERIOD / 2 + 100 * PS - STATE_DELAY, abs=2 * PS)
    assert table.margins.retime[late] == pytest.approx(200 * PS, abs=2 * PS)


def test_clock_figures_see_a_state_change_after_a_late_ckr():
    # CKR past the next CK rise's state change: setup is short, from that change
    retime = np.full(LEADS.size, RETIME_DELAY)
    retime[3] = CK_PERIOD / 2 + STATE_DELAY + 5 * PS
    table = counter.clock_figures(clock_waves(retime=retime), 1.2, counter.detector_start(), tests=LEADS.size)
    assert table.setup == pytest.approx(5 * PS, abs=2 * PS)
    assert table.margins.setup[3] == pytest.approx(5 * PS, abs=2 * PS)


@pytest.mark.parametrize("slip", [0, 1])
def test_clock_figures_leave_a_slipped_ckr_out_of_the_aperture(slip):
    # LEADS[0] is +140 ps and LEADS[1] is -140 ps. A CKR a period late reads EARLY 1 at either.
    retime = np.full(LEADS.size, RETIME_DELAY)
    retime[slip] = CK_PERIOD + RETIME_DELAY
    early = (LEADS >= -8 * PS).astype(int)
    early[slip] = 1
    waves = clock_waves(retime=retime, early=early)
    table = counter.clock_figures(waves, 1.2, counter.detector_start(), tests=LEADS.size)
    assert table.aperture == pytest.approx(-8.5 * PS, abs=0.1 * PS)
    np.testing.assert_array_equal(counter.slipped(table.margins, CK_PERIOD), np.arange(LEADS.size) == slip)
    found = counter.figures(table)
    assert found["counter_retime_slips"] == 1
    assert found["counter_retime_ps"] == pytest.approx(RETIME_DELAY / PS, abs=2)


def test_clock_figures_measure_the_stop_to_ckr_order():
    table = known_table()
    passed = table.sweep.passed
    # a passed rise stops before CKR, 309 ps after it; a skipped one stops after CKR
    assert np.all(table.margins.stop_to_ckr[passed] > 0)
    assert np.all(table.margins.stop_to_ckr[~passed] < 0)


def test_aperture_refuses_a_sweep_of_slips_only():
    table = known_table()
    margins = table.margins._replace(retime=np.full(LEADS.size, CK_PERIOD))
    with pytest.raises(MeasurementError):
        counter.aperture_of(table.sweep, margins, CK_PERIOD)
    with pytest.raises(MeasurementError):
        counter.retime_delay(table._replace(margins=margins, frequency=2 / CK_PERIOD))


def test_clock_figures_give_no_margin_to_a_test_without_ckr():
    retime = np.full(LEADS.size, RETIME_DELAY)
    retime[4] = np.nan
    table = counter.clock_figures(clock_waves(retime=retime), 1.2, counter.detector_start(), tests=LEADS.size)
    np.testing.assert_array_equal(table.margins.retimed, np.arange(LEADS.size) != 4)
    assert table.setup == 0.0 and table.hold == 0.0
    found = counter.figures(table)
    assert found["counter_retime_misses"] == 1
    assert found["counter_margin_fraction"] == 0.0
    assert table.aperture == pytest.approx(-8.5 * PS, abs=0.1 * PS)


def test_clock_figures_refuse_two_ckr_rises_in_one_test():
    waves = clock_waves()
    extra = waves.values.copy()
    row = waves.names.index("v(ckr_probe)")
    fref = counter.detector_start() + 50 * PS
    extra[row][(waves.time > fref + 20 * PS) & (waves.time < fref + 40 * PS)] = 1.2
    with pytest.raises(MeasurementError):
        counter.clock_figures(waves._replace(values=extra), 1.2, counter.detector_start(), tests=LEADS.size)


def test_clock_figures_refuse_a_short_sweep():
    with pytest.raises(MeasurementError):
        counter.clock_figures(clock_waves(), 1.2, counter.detector_start(), tests=LEADS.size + 1)
    with pytest.raises(MeasurementError):
        counter.clock_figures(clock_waves(boundary=-400 * PS), 1.2, counter.detector_start(), tests=LEADS.size)


def test_clock_figures_refuse_missing_probes():
    waves = clock_waves()
    names = tuple("v(other)" if name == "v(ckr_probe)" else name for name in waves.names)
    with pytest.raises(MeasurementError):
        counter.clock_figures(waves._replace(names=names), 1.2, counter.detector_start(), tests=LEADS.size)
    flat = waves.values.copy()
    flat[waves.names.index("v(ckr_probe)")] = 0.0
    with pytest.raises(MeasurementError):
        counter.clock_figures(waves._replace(values=flat), 1.2, counter.detector_start(), tests=LEADS.size)


# ------------------------------------------------------------------------------
# Table file and figures
# ------------------------------------------------------------------------------

def known_table():
    return counter.clock_figures(clock_waves(), 1.2, counter.detector_start(), tests=LEADS.size)


def test_table_file_round_trip(tmp_path):
    table = known_table()
    counter.write_table(tmp_path, table)
    again = counter.read_table(tmp_path)
    for name in ("frequency", "divider", "gate", "count", "early", "boundary", "aperture"):
        assert getattr(again, name) == pytest.approx(getattr(table, name), rel=1e-8, abs=1e-18)
    assert again.setup == pytest.approx(table.setup, abs=1e-18)
    assert again.hold == pytest.approx(table.hold, abs=1e-18)
    np.testing.assert_allclose(again.table.lead, table.table.lead, atol=1e-18)
    np.testing.assert_array_equal(again.sweep.passed, table.sweep.passed)
    np.testing.assert_array_equal(again.sweep.early, table.sweep.early)


def test_table_file_of_the_project_case():
    table = counter.read_table(CASES / "counter_table")
    assert table.frequency == pytest.approx(6.28e9, rel=1e-9)
    assert table.boundary == pytest.approx(-14.5 * PS, abs=1e-16)
    assert table.setup == pytest.approx(140 * PS, abs=1e-16)        # third test
    assert table.hold == pytest.approx(60 * PS, abs=1e-16)          # first test
    assert table.gate == pytest.approx(95 * PS, abs=1e-16)          # skipped test at -15 ps
    assert table.table.lead[-1] == pytest.approx(303 * PS, abs=1e-16)
    np.testing.assert_array_equal(table.sweep.passed, [True, False, True, True])


def garble(tmp_path, old, new):
    text = (CASES / "counter_table" / counter.TABLE_FILE).read_text()
    assert old in text
    (tmp_path / counter.TABLE_FILE).write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("frequency", "frequence"),                                             # unknown scalar
    ("boundary   -1.450000000e-11\n", ""),                                  # scalar missing
    ("lead delay passed", "lead delay pass"),                               # column line garbled
    (" 2.100000000e-10 1\n", " 2.100000000e-10\n"),                        # a row short of one column
    ("-1.400000000e-11", "nan"),
    ("-1.400000000e-11", "-1.4e-11ps"),
    (" 1 1 ", " 2 1 "),                                                     # a flag neither 0 nor 1
])
def test_garbled_table_is_refused(tmp_path, old, new):
    garble(tmp_path, old, new)
    with pytest.raises(MeasurementError):
        counter.read_table(tmp_path)


def test_missing_or_binary_table_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        counter.read_table(tmp_path)
    (tmp_path / counter.TABLE_FILE).write_bytes(b"frequency \xff\xfe 6.28e9\n")
    with pytest.raises(MeasurementError, match="not a text file"):
        counter.read_table(tmp_path)


@pytest.mark.parametrize("setup, hold", [(100 * PS, 80 * PS), (80 * PS, 100 * PS)])
def test_figures_of_a_table(setup, hold):
    table = known_table()
    margins = table.margins._replace(setup=np.full(LEADS.size, 150 * PS), hold=np.full(LEADS.size, 150 * PS))
    margins.setup[3], margins.hold[5] = setup, hold
    table = table._replace(frequency=6.25e9, setup=setup, hold=hold, margins=margins)
    found = counter.figures(table)
    assert found["counter_setup_ps"] == pytest.approx(setup / PS, abs=1e-9)
    assert found["counter_hold_ps"] == pytest.approx(hold / PS, abs=1e-9)
    assert found["counter_margin_fraction"] == pytest.approx(0.25, rel=1e-9)
    assert found["counter_stop_delay_ps"] == pytest.approx(table.gate / PS, abs=1e-9)
    assert found["counter_boundary_ps"] == pytest.approx(-11.5, abs=0.1)
    assert found["counter_aperture_ps"] == pytest.approx(-8.5, abs=0.1)
    assert found["counter_divider_delay_ps"] == pytest.approx(table.divider / PS, abs=1e-9)


def test_sweep_gives_both_and_their_difference(monkeypatch, tmp_path):
    table = known_table()
    monkeypatch.setattr(counter, "preset", lambda folder, corner, fcw: (23, 130))
    monkeypatch.setattr(counter, "characterise", lambda folder, corner, band, fine, fcw: table)
    monkeypatch.setattr(counter.ngspice, "run_bench",
                        lambda body, folder, corner: {"counter_stop_delay_ps": 90.0, "counter_fmax_ok": 1.0})
    found = counter.sweep(tmp_path, {"vdd": 1.2})
    assert found["counter_stop_delay_ps_sweep"] == 90.0
    assert found["counter_stop_delay_ps"] == pytest.approx(table.gate / PS, abs=1e-9)
    assert found["counter_stop_delay_difference_ps"] == pytest.approx(90.0 - table.gate / PS, abs=1e-9)
    assert found["counter_fmax_ok"] == 1.0


def test_sweep_refuses_a_deck_without_its_stop_delay(monkeypatch, tmp_path):
    monkeypatch.setattr(counter, "preset", lambda folder, corner, fcw: (23, 130))
    monkeypatch.setattr(counter, "characterise", lambda folder, corner, band, fine, fcw: known_table())
    monkeypatch.setattr(counter.ngspice, "run_bench", lambda body, folder, corner: {"counter_fmax_ok": 1.0})
    with pytest.raises(MeasurementError):
        counter.sweep(tmp_path, {"vdd": 1.2})


# ------------------------------------------------------------------------------
# Detector slope
# ------------------------------------------------------------------------------

def slope_sweep(leads_ps, delay_ps, passed, period_ps=318.0):
    lead = np.asarray(leads_ps, dtype=float) * PS
    passed = np.asarray(passed, dtype=bool)
    stop_lead = np.where(passed, lead, lead + period_ps * PS)
    return counter.GateSweep(lead, np.asarray(delay_ps, dtype=float) * PS, passed, passed.copy(), stop_lead)


SLOPE_LEADS = np.array([-140.0, -60.0, -24.0, -20.0, -17.0, -14.0, -11.0, -8.0, -5.0, -2.0, 2.0, 8.0, 20.0, 35.0, 64.0, 143.0])
SLOPE_PASSED = SLOPE_LEADS > -12.5


def test_slope_of_a_gate_timed_by_ck_alone_is_one():
    sweep = slope_sweep(SLOPE_LEADS, np.full(SLOPE_LEADS.size, 150.0), SLOPE_PASSED)
    slopes = counter.detector_slopes(sweep, -12.5 * PS)
    np.testing.assert_allclose(slopes, 1.0, atol=1e-9)
    # seven passed pairs from -5 ps up, and skipped pairs from -140 and -60 ps (-24 has no partner)
    assert slopes.size == 9


def test_slope_pairs_each_test_with_the_next_one_a_span_away():
    leads = np.array([20.0, 23.0, 26.0, 29.0, 32.0, 45.0])
    delay = np.array([150.0, 150.4, 149.6, 150.4, 149.6, 150.0])      # 0.4 ps of read noise
    slopes = counter.detector_slopes(slope_sweep(leads, delay, np.ones(6, dtype=bool)), 0.0)
    # 20-32, 23-45, 26-45, 29-45, 32-45; over 3 ps the same noise would read 0.73 to 1.27
    np.testing.assert_allclose(slopes, [1 - 0.4 / 12, 1 - 0.4 / 22, 1 + 0.4 / 19, 1 - 0.4 / 16, 1 + 0.4 / 13], atol=1e-9)


def test_slope_reads_a_kink_above_the_boundary():
    # the delay sags by 0.4 ps a ps below 20 ps, as a gate partly timed by FREF_DLY would
    delay = 150.0 + 0.4 * np.maximum(0.0, 20.0 - SLOPE_LEADS)
    slopes = counter.detector_slopes(slope_sweep(SLOPE_LEADS, delay, SLOPE_PASSED), -12.5 * PS)
    assert np.min(slopes) == pytest.approx(0.6, abs=1e-9)
    assert np.max(slopes) == pytest.approx(1.0, abs=1e-9)


def test_reversed_slope_fails_the_range():
    delay = 220.0 - 1.8 * SLOPE_LEADS
    found = counter.detector_slopes(slope_sweep(SLOPE_LEADS, delay, SLOPE_PASSED), -12.5 * PS)
    assert np.min(found) == pytest.approx(-0.8, abs=1e-9)
    assert not (0.9 <= np.min(found) and np.max(found) <= 1.1)


@pytest.mark.parametrize("distance, counted", [(4.9, False), (5.1, True)])
def test_slope_leaves_out_tests_near_the_boundary(distance, counted):
    leads = np.array([-100.0, -60.0, distance, 20.0, 40.0])
    delay = np.array([150.0, 150.0, 400.0, 150.0, 150.0])
    slopes = counter.detector_slopes(slope_sweep(leads, delay, leads > 0), 0.0)
    assert (np.min(slopes) < 0) == counted
    assert slopes.size == (3 if counted else 2)
    assert slopes.size == 3 or np.all(slopes == pytest.approx(1.0, abs=1e-9))


def test_slope_pairs_only_tests_that_pass_the_same_rise():
    # a skipped and a passed test sit next to each other across the excluded band
    leads = np.array([-30.0, -20.0, 20.0, 30.0])
    slopes = counter.detector_slopes(slope_sweep(leads, [150.0, 150.0, 150.0, 150.0], leads > 0), 0.0)
    np.testing.assert_allclose(slopes, [1.0, 1.0], atol=1e-9)


def test_slope_of_the_project_case():
    table = counter.read_table(CASES / "counter_table")
    found = counter.figures(table)
    # passed tests at 10 and 100 ps; the one at -14 ps lies within 5 ps of the boundary
    assert found["counter_slope_min"] == pytest.approx(60.0 / 90.0, abs=1e-9)
    assert found["counter_slope_max"] == pytest.approx(60.0 / 90.0, abs=1e-9)


def test_slope_refuses_a_sweep_without_pairs():
    leads = np.array([-40.0, -2.0, 3.0, 40.0])
    with pytest.raises(MeasurementError, match="no two tests"):
        counter.detector_slopes(slope_sweep(leads, [150.0] * 4, leads > 0), 0.0)
    leads = np.array([-40.0, 30.0, 36.0])                                  # the two passed tests lie 6 ps apart
    with pytest.raises(MeasurementError, match="10 ps apart"):
        counter.detector_slopes(slope_sweep(leads, [150.0] * 3, leads > 0), 0.0)


@pytest.mark.parametrize("column", ["delay", "stop_lead"])
def test_slope_refuses_a_garbled_sweep(column):
    sweep = slope_sweep(SLOPE_LEADS, np.full(SLOPE_LEADS.size, 150.0), SLOPE_PASSED)
    broken = getattr(sweep, column).copy()
    broken[-3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        counter.detector_slopes(sweep._replace(**{column: broken}), -12.5 * PS)
    with pytest.raises(MeasurementError, match="unequal length"):
        counter.detector_slopes(sweep._replace(**{column: broken[:-1]}), -12.5 * PS)


def test_slope_refuses_a_missing_sweep(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        counter.figures(counter.read_table(tmp_path))
    with pytest.raises(MeasurementError):
        counter.detector_slopes(slope_sweep([], [], []), 0.0)


# ------------------------------------------------------------------------------
# COUNT margin over the sweep
# ------------------------------------------------------------------------------

def margin_table(setup_ps, hold_ps, frequency=6.4e9):
    table = known_table()
    size = len(setup_ps)
    lead = np.linspace(-100, 100, size) * PS
    sweep = table.sweep._replace(lead=lead)
    margins = table.margins._replace(lead=lead, setup=np.asarray(setup_ps) * PS, hold=np.asarray(hold_ps) * PS)
    return table._replace(frequency=frequency, sweep=sweep, margins=margins)


@pytest.mark.parametrize("setup, hold, expected", [
    ([120.0, 90.0, 130.0], [110.0, 100.0, 140.0], 90.0 / 312.5),    # setup smaller
    ([120.0, 95.0, 130.0], [110.0, 100.0, 80.0], 80.0 / 312.5),     # hold smaller, in another test
])
def test_margin_fraction_takes_the_smaller_side_over_every_test(setup, hold, expected):
    assert counter.margin_fraction(margin_table(setup, hold)) == pytest.approx(expected, rel=1e-9)


def test_margin_fraction_of_known_edges():
    # J changes at 0, 312.5 and 625 ps; CKR rises at 390 ps, then at 900 ps
    changes = np.array([0.0, 312.5, 625.0, 937.5]) * PS
    setup, hold = counter.retime_margins(np.array([390.0, 900.0]) * PS, changes)
    np.testing.assert_allclose(setup, np.array([77.5, 275.0]) * PS, atol=1e-18)
    np.testing.assert_allclose(hold, np.array([235.0, 37.5]) * PS, atol=1e-18)
    fraction = counter.margin_fraction(margin_table(setup / PS, hold / PS))
    assert fraction == pytest.approx(37.5 / 312.5, rel=1e-9)
    assert fraction < 0.25


def test_margin_fraction_is_zero_for_a_test_that_never_sampled():
    assert counter.margin_fraction(margin_table([120.0, 0.0, 130.0], [110.0, 0.0, 140.0])) == 0.0


def test_margin_fraction_refuses_a_garbled_sweep():
    with pytest.raises(MeasurementError):
        counter.margin_fraction(margin_table([120.0, np.nan, 130.0], [110.0, 100.0, 140.0]))
    table = margin_table([120.0, 90.0, 130.0], [110.0, 100.0, 140.0])
    with pytest.raises(MeasurementError, match="for"):
        counter.margin_fraction(table._replace(margins=table.margins._replace(hold=table.margins.hold[:2])))

