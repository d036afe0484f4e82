# ==============================================================================
# test_cycles.py : ten-cycle run helpers on cases with known answers
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arlinq import counter, cycles, dco, dtc, fit, measure, tables, tdc
from arlinq.measure import MeasurementError
from arlinq.model import agreement, analog, loop
from arlinq.model.logic import fcw_word, g_word

NS     = 1e-9
PS     = 1e-12
PERIOD = 1.0 / (25.125 * 125e6)


# ------------------------------------------------------------------------------
# Schedule and detector
# ------------------------------------------------------------------------------

def test_logic_clock_and_reference_schedule():
    first = 0.3 * NS
    clocks = cycles.logic_clock(np.arange(1, 6), first)
    np.testing.assert_allclose(clocks / NS, [0.3, 4.3, 10.3, 18.3, 26.3])
    edges = cycles.reference_edge(np.arange(2, 6), first)
    np.testing.assert_allclose(edges / NS, [2.3, 6.3, 14.3, 22.3])
    with pytest.raises(MeasurementError):
        cycles.reference_edge(1, first)
    with pytest.raises(MeasurementError):
        cycles.logic_clock(0, first)


def test_pacer_windows_open_at_the_logic_clocks():
    fields = dict(item.split("=") for item in cycles.pacer(0.4 * NS).split())
    seconds = {name: float(value.rstrip("p")) * PS for name, value in fields.items()}
    assert seconds["first"] == pytest.approx(0.4 * NS)
    assert seconds["second"] == pytest.approx(4.4 * NS)
    assert seconds["regular"] == pytest.approx(10.4 * NS)
    assert seconds["period"] == pytest.approx(fit.REF_PERIOD)
    # every logic clock of the run lies at the start of a window
    clocks = cycles.logic_clock(np.arange(3, 16), 0.4 * NS)
    periods = (clocks - seconds["regular"]) / seconds["period"]
    assert np.allclose(periods, np.round(periods), atol=1e-6)
    assert seconds["width"] < seconds["period"] and seconds["step"] < 5 * PS


def test_reference_source_edges():
    text = cycles.reference_source(0.3 * NS, 28 * NS, edge=50 * PS)
    assert text.startswith("pwl(0 {vdd} ")
    values = text[4:-1].split()
    times = np.array([float(token[:-1]) * PS if token.endswith("p") else float(token) for token in values[0::2]])
    levels = np.array([1.2 if token == "{vdd}" else 0.0 for token in values[1::2]])
    assert np.all(np.diff(times) > 0)
    falls = measure.edges(times, levels, 0.6, "falling")
    rises = measure.edges(times, levels, 0.6, "rising")
    np.testing.assert_allclose(falls, cycles.logic_clock(np.arange(1, 6), 0.3 * NS), atol=1e-15)
    np.testing.assert_allclose(rises, cycles.reference_edge(np.arange(2, 6), 0.3 * NS), atol=1e-15)


def test_reference_fraction_follows_the_pipeline():
    assert cycles.reference_fraction(2, 25.125) == 0.0
    assert cycles.reference_fraction(3, 25.125) == 0.125
    assert cycles.reference_fraction(4, 25.125) == 0.25
    assert cycles.reference_fraction(10, 25.125) == 0.0
    assert cycles.reference_fraction(3, 24.75) == 0.75
    with pytest.raises(MeasurementError):
        cycles.reference_fraction(1, 25.125)


def test_dtc_target():
    assert cycles.dtc_target(0.25, 26.0, offset=1) == pytest.approx(20.5)
    assert cycles.dtc_target(0.0, 26.0, offset=1) == pytest.approx(27.0)
    with pytest.raises(MeasurementError):
        cycles.dtc_target(1.0, 26.0)
    with pytest.raises(MeasurementError):
        cycles.dtc_target(-0.1, 26.0)


def test_feedback_line_takes_the_period_from_the_tank():
    tank = 1.0 * NS + np.arange(30) * PERIOD / 2
    feedback = 1.0 * NS + 40 * PS + np.arange(15) * PERIOD + np.tile([0.3 * PS, -0.3 * PS], 8)[:15]
    period, anchor = cycles.feedback_line(tank, feedback)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert anchor == pytest.approx(1.0 * NS + 40 * PS, abs=0.05 * PS)


def test_feedback_line_refuses_short_or_broken_records():
    tank = 1.0 * NS + np.arange(30) * PERIOD / 2
    with pytest.raises(MeasurementError):
        cycles.feedback_line(tank[:6], 1.0 * NS + np.arange(10) * PERIOD)
    with pytest.raises(MeasurementError):
        cycles.feedback_line(tank, 1.0 * NS + np.array([0, 1, 3, 4, 5]) * PERIOD)


def test_fref_shift_places_the_watched_edge():
    anchor, reference, lock_delay = 1.0 * NS, 20.0 * NS, 0.6 * NS
    for error in (0.15, -0.15):
        shift = cycles.fref_shift(anchor, PERIOD, reference, lock_delay, error)
        assert 0.0 <= shift < PERIOD
        target = reference + shift + lock_delay + error * PERIOD
        cycles_to_target = (target - anchor) / PERIOD
        assert cycles_to_target == pytest.approx(round(cycles_to_target), abs=1e-6)

    # a lag places the reference earlier against the edges than a lead
    lag = cycles.fref_shift(anchor, PERIOD, reference, lock_delay, 0.15)
    lead = cycles.fref_shift(anchor, PERIOD, reference, lock_delay, -0.15)
    assert (lead - lag) % PERIOD == pytest.approx(0.3 * PERIOD)
    with pytest.raises(MeasurementError):
        cycles.fref_shift(anchor, 0.0, reference, lock_delay, 0.15)


def test_detector_error_sign_and_scale():
    offset, lsb = 35 * PS, 5 * PS
    locked = offset + fit.TDC_CENTRE * lsb
    intervals = locked + np.array([0.0, 0.1 * PERIOD, -0.2 * PERIOD, 0.0])
    residues = np.array([0.0, 0.0, 0.0, 0.02])
    error = cycles.detector_error(intervals, residues, offset, lsb, PERIOD)
    np.testing.assert_allclose(error, [0.0, 0.1, -0.2, 0.02], atol=1e-12)


def test_detector_error_refuses_bad_input():
    with pytest.raises(MeasurementError):
        cycles.detector_error([1 * PS, 2 * PS], [0.0], 35 * PS, 5 * PS, PERIOD)
    with pytest.raises(MeasurementError):
        cycles.detector_error([1 * PS], [np.nan], 35 * PS, 5 * PS, PERIOD)
    with pytest.raises(MeasurementError):
        cycles.detector_error([1 * PS], [0.0], 35 * PS, 0.0, PERIOD)


def test_lock_constant_across_a_wrapped_reading():
    relative = np.array([0.0, -0.01, -0.02, -0.03])
    detected = relative + 0.2
    assert cycles.lock_constant(detected, relative) == pytest.approx(0.2)
    detected[1] += 1.0
    assert cycles.lock_constant(detected, relative) == pytest.approx(0.2)
    assert cycles.lock_constant(relative - 0.45, relative) == pytest.approx(-0.45)
    with pytest.raises(MeasurementError):
        cycles.lock_constant(detected[:3], relative)
    np.testing.assert_allclose(cycles.wrap([0.2, 0.7, -0.6, 1.0]), [0.2, -0.3, 0.4, 0.0])


def test_mean_power_of_a_known_current():
    time = np.linspace(0.0, 80 * NS, 801)
    current = np.where(time < 40 * NS, -10e-3, -30e-3)
    assert measure.mean_power(time, current, 1.2, 0.0, 80 * NS) == pytest.approx(24e-3, rel=2e-3)
    assert measure.mean_power(time, current, 1.2, 50 * NS, 70 * NS) == pytest.approx(36e-3)
    assert measure.mean_power(time, current, 1.2, 10 * NS, 20 * NS) == pytest.approx(12e-3)


def test_mean_power_refuses_bad_input():
    time = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, np.full(11, 1e-3), 1.2, 0.0, 10 * NS)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, np.full(11, -1e-3), 1.2, 5 * NS, 20 * NS)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, np.full(10, -1e-3), 1.2, 0.0, 5 * NS)


def test_verdict_needs_every_check():
    judged = np.full(cycles.JUDGED_MIN, 0.1)
    right = measure.correction_sign(judged, np.r_[100, np.full(judged.size, 104)], baseline=100)
    wrong = measure.correction_sign(judged, np.r_[100, np.full(judged.size, 96)], baseline=100)
    few = measure.correction_sign(judged[:-1], np.r_[100, np.full(judged.size - 1, 104)], baseline=100)
    passing = dict(count_errors=0, correction=right, start_error=0.15, gain_ratio=1.1,
                   trajectory_error=-0.01, trajectory_limit=0.0127)
    assert cycles.verdict(**passing).passed
    assert cycles.verdict(**{**passing, "start_error": -0.15}).passed
    failing = [("count_errors", 1), ("correction", wrong), ("correction", few), ("start_error", 0.09),
               ("start_error", -0.09), ("gain_ratio", 0.5), ("gain_ratio", 2.0), ("gain_ratio", -1.0),
               ("gain_ratio", 1.25), ("gain_ratio", math.nan), ("trajectory_error", 0.013),
               ("trajectory_error", -0.013), ("trajectory_error", math.nan)]
    for name, value in failing:
        assert not cycles.verdict(**{**passing, name: value}).passed, name


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

def test_loop_gains_of_the_logic():
    gains = cycles.loop_gains()
    assert gains.alpha_track == pytest.approx(307 / 4096)
    assert gains.rho_track == pytest.approx(4 / 4096)
    assert gains.alpha_acquire == pytest.approx(614 / 4096)
    assert gains.rho_acquire == pytest.approx(16 / 4096)


def test_loop_gains_refuse_a_missing_or_garbled_parameter(tmp_path):
    text = ("    parameter int ALPHA_TRACK    = 307,\n    parameter int RHO_TRACK      = 4,\n"
            "    parameter int ALPHA_ACQUIRE  = 614,\n    parameter int RHO_ACQUIRE    = 16,\n")
    path = tmp_path / "loop.sv"
    path.write_text(text)
    assert cycles.loop_gains(path).rho_acquire == pytest.approx(16 / 4096)
    for broken in (text.replace("    parameter int RHO_TRACK      = 4,\n", ""), text.replace("= 4,", "= 4.5,"),
                   text + "    parameter int RHO_TRACK = 8,\n"):
        path.write_text(broken)
        with pytest.raises(MeasurementError):
            cycles.loop_gains(path)
    with pytest.raises(MeasurementError):
        cycles.loop_gains(tmp_path / "absent.sv")


def test_count_phase_checks_every_clock():
    assert cycles.count_phase([16384, 24576, 32768, 40960], 25.125) == 0.25
    assert cycles.count_phase([57344, 0, 8192], 25.125) == 0.875
    assert cycles.count_phase([16384, 65536 - 16384], 24.5) == 0.25
    for garbled in ([16384, 32768, 40960], [16384, 8192], [16384.5, 24576.5], [16384, np.nan], [16384],
                    [-8192, 0], [65536, 8192]):
        with pytest.raises(MeasurementError):
            cycles.count_phase(garbled, 25.125)


def test_change_fractions_and_weighted_codes():
    marks = np.array([0.0, 8.0, 16.0, 24.0]) * NS
    fractions = cycles.change_fractions(marks, np.array([2.0, 14.0, 20.0]) * NS)
    np.testing.assert_allclose(fractions, [0.75, 0.25, 0.5])
    np.testing.assert_allclose(cycles.weighted_codes([100, 104, 96, 98], fractions), [103.0, 102.0, 97.0])
    # the code before the change holds first
    np.testing.assert_allclose(cycles.weighted_codes([100, 104], [0.25]), [101.0])


def test_change_fractions_and_weighted_codes_refuse_bad_input():
    marks = np.array([0.0, 8.0, 16.0]) * NS
    for changes in ([2.0, 17.0], [9.0, 12.0], [2.0], [2.0, np.nan], [0.0, 12.0]):
        with pytest.raises(MeasurementError):
            cycles.change_fractions(marks, np.array(changes) * NS)
    for codes, fractions in (([100, 104], [0.5, 0.5]), ([100, 104, 96], [0.5]), ([100, 104], [1.5]),
                             ([100, np.nan], [0.5])):
        with pytest.raises(MeasurementError):
            cycles.weighted_codes(codes, fractions)


def edge_errors(weighted, gain, offset, start=0.1, preset=120, interval=8 * NS):
    """Edge errors of a DCO that runs offset + gain (code - preset) from its target in each interval."""
    steps = -(offset + gain * (np.asarray(weighted, dtype=float) - preset)) * interval / 2
    return start + np.concatenate(([0.0], np.cumsum(steps))), interval * np.arange(len(weighted) + 1)


@pytest.mark.parametrize("gain", [0.43e6, -0.43e6, 0.215e6])
def test_fine_response_of_a_known_dco(gain):
    weighted = [121.0, 124.5, 125.25, 123.0, 122.5, 120.75]
    errors, marks = edge_errors(weighted, gain, 1.2e6)
    response = cycles.fine_response(errors, marks, weighted, 120, fcw=25.125)
    assert response.gain == pytest.approx(gain, rel=1e-6)
    assert response.offset == pytest.approx(1.2e6, rel=1e-6)
    assert np.max(np.abs(response.residual)) < 1.0


def test_fine_response_sign_of_lag_against_code():
    # a lag that grows while the code rises is a negative gain
    weighted = np.array([121.0, 122.0, 123.0, 124.0])
    errors = np.array([0.10, 0.11, 0.13, 0.16, 0.20])
    assert cycles.fine_response(errors, 8 * NS * np.arange(5), weighted, 120, fcw=25.125).gain < 0


def test_fine_response_refuses_bad_input():
    weighted = [121.0, 124.5, 125.25, 123.0]
    errors, marks = edge_errors(weighted, 0.43e6, 0.0)
    for args in ((errors[:-1], marks, weighted), (errors, marks[:-1], weighted), (errors, marks[::-1], weighted),
                 (np.r_[errors[:-1], np.nan], marks, weighted), (errors, marks, [121.0, 121.5, 121.25, 121.0]),
                 (errors[:3], marks[:3], weighted[:2])):
        with pytest.raises(MeasurementError):
            cycles.fine_response(*args, 120, fcw=25.125)


GAINS = cycles.LoopGains(alpha_track=0.1, rho_track=0.0, alpha_acquire=0.2, rho_acquire=0.01)


def loop_model(**changes):
    values = dict(gains=GAINS, codes_per_unit=100.0, logic_level=0.02, tdc_level=0.02, lsb=1e6, offset=0.0,
                  preset=120.0)
    return cycles.LoopModel(**{**values, **changes})


def test_predicted_errors_of_known_loops():
    zeros, interval = np.zeros(2), np.full(2, 8 * NS)

    # proportional only: code +1 from 0.1 UI, applied for half of the first interval
    errors = cycles.predicted_errors(loop_model(), 0.1, zeros, [0.5, 0.5], interval, [1, 1], fcw=25.125)
    np.testing.assert_allclose(errors, [0.1, 0.098, 0.09404], atol=1e-12)

    # a later change applies for less of the interval
    errors = cycles.predicted_errors(loop_model(), 0.1, zeros, [0.25, 0.25], interval, [1, 1], fcw=25.125)
    assert errors[1] == pytest.approx(0.099, abs=1e-12)

    # an offset alone moves the error by offset T / 2 a cycle
    errors = cycles.predicted_errors(loop_model(offset=0.5e6, gains=GAINS._replace(alpha_track=0.0)), 0.0,
                                     zeros, [0.5, 0.5], interval, [1, 1], fcw=25.125)
    np.testing.assert_allclose(errors, [0.0, -0.002, -0.004], atol=1e-12)

    # acquisition gear with its integral: codes 0.2 * 0.1 * 100 + 0.01 * 0.1 * 100 = 2.1
    errors = cycles.predicted_errors(loop_model(), 0.1, zeros[:1], [1.0], interval[:1], [0], fcw=25.125)
    assert errors[1] == pytest.approx(0.1 - 2.1 * 1e6 * 4 * NS, abs=1e-12)


def test_predicted_errors_saturate_at_the_tdc_span():
    model, interval = loop_model(logic_level=0.01, tdc_level=0.01), np.full(1, 8 * NS)
    errors = cycles.predicted_errors(model, 0.3, [0.0], [1.0], interval, [1], fcw=25.125)
    # eight levels of 0.01 UI read, so the code moves 0.1 * 0.08 * 100
    assert errors[1] == pytest.approx(0.3 - 0.8 * 1e6 * 4 * NS, abs=1e-12)
    # the residue shifts the span and adds to the reading
    errors = cycles.predicted_errors(model, 0.3, [0.02], [1.0], interval, [1], fcw=25.125)
    assert errors[1] == pytest.approx(0.3 - 1.0 * 1e6 * 4 * NS, abs=1e-12)
    errors = cycles.predicted_errors(model, -0.3, [0.0], [1.0], interval, [1], fcw=25.125)
    assert errors[1] == pytest.approx(-0.3 + 0.8 * 1e6 * 4 * NS, abs=1e-12)
    # the logic's own scale sets the reading, the fitted one the span
    errors = cycles.predicted_errors(model._replace(logic_level=0.02), 0.3, [0.0], [1.0], interval, [1],
                                     fcw=25.125)
    assert errors[1] == pytest.approx(0.3 - 1.6 * 1e6 * 4 * NS, abs=1e-12)


def test_predicted_errors_refuse_bad_input():
    interval = np.full(2, 8 * NS)
    for args in ((0.1, [0.0], [0.5, 0.5], interval, [1, 1]), (0.1, [0.0, 0.0], [0.5, 0.5], interval, [1, 2]),
                 (np.nan, [0.0, 0.0], [0.5, 0.5], interval, [1, 1]),
                 (0.1, [0.0, np.nan], [0.5, 0.5], interval, [1, 1])):
        with pytest.raises(MeasurementError):
            cycles.predicted_errors(loop_model(), *args, fcw=25.125)
    with pytest.raises(MeasurementError):
        cycles.predicted_errors(loop_model(lsb=-1e6), 0.1, [0.0, 0.0], [0.5, 0.5], interval, [1, 1])


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def placement_of(codes, rest=None, mean=None, shift=0.0):
    return cycles.Placement(shift, PERIOD, codes, 400 * PS, 40 * PS, 0.6 * NS, 1.0, 4.5 * NS, None, rest, mean)


def levels(value):
    return {node: value + index * 1e-3 for index, node in enumerate(cycles.SLOW)}


def test_place_starts_warm_and_moves_the_fine_preset(monkeypatch, tmp_path):
    presets = cycles.Presets(17, {}, fit.FineFit(6.2e9, 0.41e6, 0.0), None, {"FINE": 140})
    rest = levels(0.5)
    runs = iter([(9.0, rest, levels(0.52), 30 * PS), (3.4, levels(0.48), levels(0.505), 35 * PS),
                 (1.2, levels(0.49), levels(0.501), 36 * PS)])
    seen = []

    def pre_run(folder, corner, presets, vdd, nodeset, warm, shift):
        seen.append((presets.words["FINE"], warm, shift))
        codes, start, mean, found = next(runs)
        return placement_of(codes, start, mean, found)._replace(start=warm)

    monkeypatch.setattr(cycles, "pre_run", pre_run)
    moved, placement = cycles.place(tmp_path, None, presets, 1.2, None)

    # the cold run only gives the jump; its frequency error moves nothing
    assert [fine for fine, _, _ in seen] == [140, 140, 137]
    assert seen[0][1] is None and seen[0][2] == 0.0
    assert seen[1][2] == 30 * PS and seen[2][2] == 35 * PS
    node = cycles.SLOW[3]
    assert seen[1][1][node] == pytest.approx(rest[node] - 0.02)
    assert seen[2][1][node] == pytest.approx(rest[node] - 0.02 - 0.005)
    assert moved.words["FINE"] == 137 and placement.frequency_codes == 1.2
    assert placement.start is seen[2][1] and placement.rest == rest


def test_place_fails_when_the_dco_still_misses(monkeypatch, tmp_path):
    presets = cycles.Presets(17, {}, fit.FineFit(6.2e9, 0.41e6, 0.0), None, {"FINE": 140})
    errors = iter([0.0, 3.4, -2.6, 2.2])
    seen = []

    def pre_run(folder, corner, presets, vdd, nodeset, warm, shift):
        seen.append(presets.words["FINE"])
        return placement_of(next(errors), levels(0.5), levels(0.5))

    monkeypatch.setattr(cycles, "pre_run", pre_run)
    with pytest.raises(MeasurementError):
        cycles.place(tmp_path, None, presets, 1.2, None)
    assert seen == [140, 140, 137, 140]


def test_warm_start_moves_by_the_jump():
    rest, mean = levels(0.5), levels(0.53)
    first = cycles.warm_start(rest, rest, mean)
    assert all(first[node] == pytest.approx(rest[node] - 0.03) for node in cycles.SLOW)
    second = cycles.warm_start(first, rest, levels(0.49))
    assert all(second[node] == pytest.approx(rest[node] - 0.02) for node in cycles.SLOW)
    with pytest.raises(MeasurementError):
        cycles.warm_start(rest, rest, {node: 0.5 for node in cycles.SLOW[1:]})


def test_slow_levels_read_the_start_and_the_mean(tmp_path):
    time = np.linspace(0, 4.5 * NS, 901)
    columns = {}
    for index, node in enumerate(cycles.SLOW):
        # a jump of 20 mV at 0.5 ns and a swing that averages out over whole periods
        columns[node] = (0.6 + index * 1e-3 + 0.02 * (time > 0.5 * NS)
                         + 0.1 * np.sin(2 * np.pi * time / (0.35 * NS)))
    path = tmp_path / cycles.SLOW_WAVES
    header = " time " + " ".join(f'"{node}"' for node in cycles.SLOW)
    rows = [" ".join(f"{value:.9e}" for value in [t, *(columns[node][k] for node in cycles.SLOW)])
            for k, t in enumerate(time)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    start, mean = cycles.slow_levels(measure.read_wrdata(path), 1 * NS)
    node = cycles.SLOW[4]
    assert start[node] == pytest.approx(0.604)
    assert mean[node] == pytest.approx(0.624, abs=2e-3)
    with pytest.raises(MeasurementError):
        cycles.slow_levels(measure.read_wrdata(path), 4 * NS)


def test_start_conditions_carry_the_warm_start():
    words = {"BAND": 3, "FINE": 129}
    text = cycles.start_conditions(words, warm={"xarlinq.xdco.vb_tail": 0.55888})
    assert "v(xarlinq.xdco.vb_tail)=0.55888" in text
    assert "vb_tail" not in cycles.start_conditions(words)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_record(path, rows):
    lines = [" ".join(cycles.RECORD)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def record_row(time_ps, rst_n=1, running=0):
    return [time_ps, rst_n, running, 16384, -512, 21, 255, 9, 1, 0, 1200, 130, 27168, 1, 0]


def test_read_record_columns(tmp_path):
    path = write_record(tmp_path / "record.txt", [record_row(300.0), record_row(8300.0, running=1)])
    record = cycles.read_record(path)
    assert set(record) == set(cycles.RECORD)
    np.testing.assert_array_equal(record["time_ps"], [300.0, 8300.0])
    np.testing.assert_array_equal(record["running"], [0, 1])
    assert record["residue"][0] == -512


def test_read_record_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        cycles.read_record(tmp_path / "absent.txt")
    unknown = record_row(300.0)
    unknown[10] = "x"
    with pytest.raises(MeasurementError):
        cycles.read_record(write_record(tmp_path / "unknown.txt", [unknown]))
    with pytest.raises(MeasurementError):
        cycles.read_record(write_record(tmp_path / "short.txt", [record_row(300.0)[:-1]]))
    with pytest.raises(MeasurementError):
        cycles.read_record(write_record(tmp_path / "empty.txt", []))
    header = tmp_path / "header.txt"
    header.write_text("time_ps rst_n\n300 1\n")
    with pytest.raises(MeasurementError):
        cycles.read_record(header)


def test_clock_rows_skip_reset_and_check_times(tmp_path):
    first = 0.4 * NS
    times = cycles.logic_clock(np.arange(1, 6), first) / PS + 25.0
    rows = [record_row(100.0, rst_n=0)] + [record_row(time) for time in times]
    record = cycles.read_record(write_record(tmp_path / "record.txt", rows))
    np.testing.assert_array_equal(cycles.clock_rows(record, first, 4), [1, 2, 3, 4])
    with pytest.raises(MeasurementError):
        cycles.clock_rows(record, first, 6)
    with pytest.raises(MeasurementError):
        cycles.clock_rows(record, first + 1 * NS, 4)


def test_nearest_edges():
    edges = np.array([2.3, 6.3, 14.3, 22.3]) * NS
    found = cycles.nearest_edges(edges, np.array([14.29, 2.31, 22.3]) * NS, 0.1 * NS)
    np.testing.assert_allclose(found, np.array([14.3, 2.3, 22.3]) * NS)
    with pytest.raises(MeasurementError):
        cycles.nearest_edges(edges, np.array([5.0]) * NS, 0.1 * NS)
    with pytest.raises(MeasurementError):
        cycles.nearest_edges([], np.array([5.0]) * NS, 0.1 * NS)


def test_start_levels_hold_the_presets():
    levels = cycles.start_levels({"BAND": 17, "FINE": 158})
    assert [levels[f"band{bit}"] for bit in range(5)] == [1, 0, 0, 0, 1]
    assert sum(levels[f"fine{bit}"] << bit for bit in range(8)) == 158
    assert levels["ek0"] == levels["eb0"] == 1
    assert not any(levels[f"ek{bit}"] or levels[f"eb{bit}"] for bit in range(1, 20))
    with pytest.raises(MeasurementError):
        cycles.start_levels({"BAND": 32, "FINE": 10})
    with pytest.raises(MeasurementError):
        cycles.start_levels({"BAND": 3, "FINE": 256})


# ------------------------------------------------------------------------------
# Whole analysis on a synthetic run
# ------------------------------------------------------------------------------

VDD       = 1.2
STEP      = 12 * PS
GAIN      = PERIOD / STEP
DTC_ZERO  = 400 * PS
GATE      = 40 * PS
TDC_LSB   = 5 * PS
TDC_START = 35 * PS
FINE      = 140
LSB       = 0.41e6
DCO_NORM  = 39024        # 64 F_REF / (LSB / 2)
TDC_NORM  = 1029         # 65536 TDC_LSB / PERIOD
ALPHA     = 307 / 4096   # tracking gear of the logic
RHO       = 4 / 4096
TARGET    = 2 * 25.125 * 125e6
SWING     = 0.8
SLOPE     = 1 * PS


def square(edges_up, edges_down, start_high=False):
    """(time, level) corners of a logic signal with linear edges of SLOPE."""
    events = sorted([(time, 1) for time in edges_up] + [(time, 0) for time in edges_down])
    corners = [(0.0, VDD if start_high else 0.0)]
    level = start_high
    for time, new in events:
        if new != level:
            corners += [(time - SLOPE / 2, VDD if level else 0.0), (time + SLOPE / 2, VDD if new else 0.0)]
            level = new
    return corners


def steps(changes):
    """(time, value) corners of a held value that takes each (time, value) at once."""
    corners = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        corners += [(time - SLOPE / 2, corners[-1][1]), (time + SLOPE / 2, value)]
    return corners


def tank_phase(times, breaks, frequencies):
    """Tank cycles from time zero, for a frequency that takes frequencies[i] from breaks[i]."""
    phases = np.concatenate(([0.0], np.cumsum(np.diff(breaks) * frequencies[:-1])))
    index = np.searchsorted(breaks, times, side="right") - 1
    return phases[index] + (times - breaks[index]) * frequencies[index]


def tank_times(targets, breaks, frequencies):
    """Times at which the tank reaches the target phases."""
    phases = np.concatenate(([0.0], np.cumsum(np.diff(breaks) * frequencies[:-1])))
    index = np.searchsorted(phases, targets, side="right") - 1
    return breaks[index] + (targets - phases[index]) / frequencies[index]


def synthetic_run(folder, lag_ui, dco_gain=1.0, offset_codes=0.0, logic_sign=1, late_carry=False,
                  late_gate=0.0, start_step=0.0):
    """Waveforms and a logic record of a loop run that starts with a known DCO lag.

    The logic reads the error through an ideal TDC and sets each fine code with its tracking
    filter. The DCO answers with dco_gain times LSB and runs offset_codes fast at the preset.
    logic_sign -1 moves the code the wrong way, late_carry delays every carry of the count by one
    cycle, and late_gate delays the last CK_TDC edge, as a stop gate that slows near FREF_DLY does.
    start_step (Hz) raises the tank at the first judged edge until the aligning clock.
    """
    first = cycles.FIRST_FALL
    clocks = np.arange(1, cycles.ALIGN_CLOCK + cycles.CYCLES)
    falls = cycles.logic_clock(clocks, first)
    measured = np.arange(2, clocks[-1] + 2)
    rises = cycles.reference_edge(measured, first)
    stop = cycles.loop_stop(first)

    # DTC codes and the lock point of the CKFB edge that each one watches
    fractions = np.array([cycles.reference_fraction(clock) for clock in measured])
    exact = np.array([cycles.dtc_target(fraction, GAIN) for fraction in fractions])
    codes = np.floor(exact + 0.5)
    residues = (codes - exact) / GAIN
    fref_dly = rises + DTC_ZERO + codes * STEP
    lock = rises + DTC_ZERO + exact * STEP + TDC_START + fit.TDC_CENTRE * TDC_LSB - GATE

    # closed loop, one logic clock at a time
    breaks = [0.0, rises[cycles.ALIGN_CLOCK - 2]]
    frequencies = [TARGET + offset_codes * LSB, TARGET + offset_codes * LSB + start_step]
    theta = (float(tank_phase(lock[cycles.ALIGN_CLOCK - 2], np.array(breaks), np.array(frequencies)))
             + 2 * lag_ui) % 2.0
    fine, readings, levels, integral = [FINE] * (cycles.ALIGN_CLOCK - 1), {}, {}, 0.0
    for clock in range(cycles.ALIGN_CLOCK, clocks[-1] + 1):
        index = clock - 2
        half_cycles = (tank_phase(lock[index], np.array(breaks), np.array(frequencies)) - theta) / 2
        error = np.round(half_cycles) - half_cycles
        level = int(np.clip(np.floor(fit.TDC_CENTRE + (error - residues[index]) * PERIOD / TDC_LSB), 0, 16))
        reading = residues[index] + (level - 8) * TDC_NORM / 65536
        integral += RHO * reading
        code = int(np.clip(np.round(FINE + logic_sign * (ALPHA * reading + integral) * DCO_NORM / 64), 0, 255))
        fine.append(code)
        readings[clock], levels[clock] = reading, level
        breaks.append(falls[clock - 1] + 1 * PS)
        frequencies.append(TARGET + (offset_codes + dco_gain * (code - FINE)) * LSB)
    breaks, frequencies = np.array(breaks), np.array(frequencies)

    # tank and CKFB edges
    total = float(tank_phase(stop, breaks, frequencies))
    quarters = np.arange(int(4 * total)) / 4
    swing = [(time, SWING * [0, 1, 0, -1][index % 4])
             for index, time in enumerate(tank_times(quarters, breaks, frequencies))]
    ckfb = tank_times(theta + 2 * np.arange(int((total - theta) / 2) + 1), breaks, frequencies)
    ckfb = ckfb[(ckfb > 0.2 * NS) & (ckfb < stop)]
    ck_tdc = np.array([ckfb[np.searchsorted(ckfb, edge)] for edge in fref_dly]) + GATE
    ck_tdc[cycles.CYCLES - 1] += late_gate

    # Johnson count of the watched edge, held from 1 ns after each reference edge
    counts = np.array([np.searchsorted(ckfb, point + PERIOD / 2) for point in lock])
    if late_carry:
        carries = np.flatnonzero(np.diff(counts) == 26) + 1
        counts[carries] -= 1
    states = [measure.johnson_state(count % 16) for count in counts]
    fine_changes = [(0.0, FINE)] + [(time + 1 * PS, code) for time, code in zip(falls[cycles.ALIGN_CLOCK - 1:],
                                                                              fine[cycles.ALIGN_CLOCK - 1:])]
    count_changes = [(0.0, 0)] + [(edge + 1 * NS, state) for edge, state in zip(rises, states)]

    signals = {
        "v(fref)":             square(rises, falls, start_high=True),
        "v(clk)":              square(falls, rises),
        "v(xarlinq.ckfb)":     square(ckfb, ckfb + PERIOD / 2),
        "v(xarlinq.fref_dly)": square(fref_dly, fref_dly + 4 * NS),
        "v(xarlinq.ck_tdc)":   square(ck_tdc, ck_tdc + PERIOD / 2),
        "v(xarlinq.tankp)":    [(time, VDD + value / 2) for time, value in swing],
        "v(xarlinq.tankn)":    [(time, VDD - value / 2) for time, value in swing],
        "i(vdd)":              [(0.0, -50e-3), (stop, -50e-3)],
    }
    for bit in range(8):
        signals[f"v(fine{bit})"] = [(time, VDD * (code >> bit & 1)) for time, code in steps(fine_changes)]
        signals[f"v(count{bit})"] = [(time, VDD * (state >> bit & 1)) for time, state in steps(count_changes)]
    grid = np.unique(np.concatenate([[time for time, _ in corners] for corners in signals.values()] + [[stop]]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    table = [grid] + [np.interp(grid, *zip(*corners)) for corners in signals.values()]
    header = "time " + " ".join(signals)
    np.savetxt(folder / "cycles_waves.txt", np.column_stack(table), fmt="%.15e", header=header, comments="")

    # logic record, one row a clock after reset
    rows = [record_row(50.0, rst_n=0)]
    for clock, time in zip(clocks, falls):
        index = clock - 2
        known = clock >= 2
        level = levels.get(clock, 16)
        rows.append([time / PS + 20.0, 1, int(clock >= cycles.ALIGN_CLOCK),
                     int(round(fractions[index] * 65536)) if known else 0,
                     int(round(residues[index] * 65536)) if known else 0,
                     int(codes[index]) if known else 0, states[index] if known else 0, level, 1,
                     int(level in (0, 16)), int(round(readings.get(clock, 0.0) * 65536)), fine[clock - 1],
                     int(GAIN * 1024), 1, 0])
    write_record(folder / "cycles_record.txt", rows)

    phase = tables.PhaseFit(fit.DtcFit(DTC_ZERO, STEP, 0.0), fit.TdcFit(TDC_LSB, TDC_START, 10), 30 * PS)
    words = {"FCW": 1646592, "BAND": 17, "FINE": FINE, "G": int(GAIN * 1024), "GEAR": 1,
             "DCO_NORM": DCO_NORM, "TDC_NORM": TDC_NORM}
    presets = cycles.Presets(17, {}, fit.FineFit(6.2e9, LSB, 0.0), phase, words)
    placement = cycles.Placement(0.0, PERIOD, 0.0, DTC_ZERO, GATE, 0.0, 1.0, 4.5 * NS)
    return presets, placement


def test_loop_figures_of_a_run_with_a_known_lag(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["locked"] == 1
    assert figures["count_errors"] == 0
    assert figures["correction_ok"] == 1
    assert figures["cycles_corrections_judged"] == cycles.CYCLES
    assert figures["phase_error_start_ui"] == pytest.approx(0.15, abs=2e-3)
    assert 0.03 < figures["phase_error_end_ui"] < 0.1
    assert figures["cycles_count_phase"] == 0.25
    assert figures["cycles_fine_gain_ratio"] == pytest.approx(1.0, abs=0.01)
    assert abs(figures["cycles_dco_residual_mhz"]) < 0.01
    assert abs(figures["cycles_trajectory_error_ui"]) < 0.5 * figures["cycles_trajectory_limit_ui"]
    assert figures["cycles_trajectory_limit_ui"] == pytest.approx(TDC_LSB / PERIOD)
    assert figures["power_mw"] == pytest.approx(60.0, rel=1e-6)
    assert figures["cycles_dtc_code_error_steps"] < 1e-3
    assert figures["cycles_detector_spread_ui"] < 2e-3
    assert figures["cycles_gate_delay_max_ps"] == pytest.approx(GATE / PS, abs=0.1)


def test_loop_figures_measure_the_gain_and_offset_of_the_dco(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, dco_gain=0.85, offset_codes=3.0)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["cycles_fine_gain_mhz"] == pytest.approx(0.85 * LSB / 1e6, rel=0.01)
    assert figures["cycles_fine_gain_ratio"] == pytest.approx(0.85, abs=0.01)
    assert figures["cycles_frequency_offset_mhz"] == pytest.approx(3.0 * LSB / 1e6, abs=0.02)
    assert figures["cycles_start_offset_mhz"] == pytest.approx(3.0 * LSB / 1e6, abs=0.01)
    assert figures["cycles_gain_ok"] == 1
    assert figures["locked"] == 1

    # the tank runs 0.15 LSB a code short of the fitted line, most where the code moved most
    table = np.loadtxt(tmp_path / "cycles_table.txt", skiprows=1)
    names = (tmp_path / "cycles_table.txt").read_text().split("\n")[0].split()
    moved = np.max(table[:, names.index("fine_mean")]) - FINE
    assert figures["cycles_dco_residual_mhz"] == pytest.approx(-0.15 * LSB * moved / 1e6, abs=0.01)


def test_loop_figures_fail_a_dco_at_half_its_gain(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, dco_gain=0.5)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["cycles_fine_gain_ratio"] == pytest.approx(0.5, abs=0.01)
    assert figures["cycles_gain_ok"] == 0
    assert figures["correction_ok"] == 1
    assert figures["locked"] == 0


def test_loop_figures_fail_a_dco_that_answers_the_wrong_way(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, dco_gain=-1.0)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    # the logic raises the code for a lag, so the sign check alone passes
    assert figures["correction_ok"] == 1
    assert figures["cycles_fine_first"] > FINE
    assert figures["phase_error_end_ui"] > figures["phase_error_start_ui"] + 0.05
    assert figures["cycles_fine_gain_ratio"] == pytest.approx(-1.0, abs=0.02)
    assert figures["cycles_gain_ok"] == 0
    assert figures["cycles_trajectory_ok"] == 0
    assert figures["locked"] == 0


def test_loop_figures_fail_a_carry_one_cycle_late(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, late_carry=True)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["count_errors"] == 2
    assert figures["correction_ok"] == 1 and figures["cycles_gain_ok"] == 1
    assert figures["locked"] == 0

    # the late pattern is a right one at another phase, which a phase chosen to fit would find
    record = cycles.read_record(tmp_path / "cycles_record.txt")
    states = record["count"][cycles.ALIGN_CLOCK:]
    assert measure.count_mismatches(states, 25.125, 0.25) == 2
    assert min(measure.count_mismatches(states, 25.125, phase) for phase in np.arange(16) / 16) == 0


def test_loop_figures_ignore_a_slow_stop_gate(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, late_gate=40 * PS)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["phase_error_start_ui"] == pytest.approx(0.15, abs=2e-3)
    assert figures["cycles_gate_delay_max_ps"] == pytest.approx((GATE + 40 * PS) / PS, abs=0.1)
    assert figures["locked"] == 1


def test_loop_figures_catch_a_correction_of_the_wrong_sign(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, logic_sign=-1)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["cycles_fine_first"] < FINE
    assert figures["correction_ok"] == 0
    assert figures["locked"] == 0


def test_loop_figures_read_a_lead_as_negative(tmp_path):
    presets, placement = synthetic_run(tmp_path, -0.12)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["phase_error_start_ui"] == pytest.approx(-0.12, abs=2e-3)
    assert figures["cycles_fine_first"] < FINE
    assert figures["cycles_fine_gain_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["locked"] == 1


def test_loop_figures_fail_a_start_close_to_lock(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.08)
    figures = cycles.loop_figures(tmp_path, presets, placement, VDD)
    assert figures["cycles_start_ok"] == 0
    assert figures["cycles_judged_ok"] == 1 and figures["cycles_gain_ok"] == 1
    assert figures["cycles_trajectory_ok"] == 1 and figures["count_errors"] == 0
    assert figures["locked"] == 0


def test_loop_figures_refuse_a_short_run(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15)
    waves = (tmp_path / "cycles_waves.txt").read_text().splitlines()
    (tmp_path / "cycles_waves.txt").write_text("\n".join(waves[: len(waves) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        cycles.loop_figures(tmp_path, presets, placement, VDD)


def test_loop_figures_refuse_a_garbled_phr(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15)
    lines = (tmp_path / "cycles_record.txt").read_text().splitlines()
    fields = lines[cycles.ALIGN_CLOCK + 3].split()
    fields[3] = str((int(fields[3]) + 8192) % 65536)
    lines[cycles.ALIGN_CLOCK + 3] = " ".join(fields)
    (tmp_path / "cycles_record.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        cycles.loop_figures(tmp_path, presets, placement, VDD)


def test_loop_figures_refuse_a_fine_code_that_never_moves(tmp_path):
    presets, placement = synthetic_run(tmp_path, 0.15, dco_gain=1.0, logic_sign=0)
    with pytest.raises(MeasurementError):
        cycles.loop_figures(tmp_path, presets, placement, VDD)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

RAW = """Title: loop
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(xarlinq.tankp)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(n.xarlinq.xm1.nsg13_lv_nmos#di)\tvoltage
\t4\tv(xs000a.out_p)\tvoltage
Values:
 0\t1.2
\t1.19531
\t-0.0176
\t0.31
\t0.491684
"""


def test_read_operating_point_keeps_circuit_nodes(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    voltages = cycles.read_operating_point(path)
    assert voltages == {"v(vdda)": 1.2, "v(xarlinq.tankp)": 1.19531, "v(xs000a.out_p)": 0.491684}
    text = cycles.nodeset_text(voltages)
    assert text.startswith(".nodeset v(vdda)=1.2\n+ v(xarlinq.tankp)=1.19531\n")


def test_read_operating_point_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        cycles.read_operating_point(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.replace("\t0.491684\n", ""))
    with pytest.raises(MeasurementError):
        cycles.read_operating_point(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.replace("1.19531", "nan"))
    with pytest.raises(MeasurementError):
        cycles.read_operating_point(garbled)
    words = tmp_path / "words.raw"
    words.write_text(RAW.replace("1.19531", "x"))
    with pytest.raises(MeasurementError):
        cycles.read_operating_point(words)


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

def test_measure_presets_joins_the_block_tables(monkeypatch, tmp_path):
    codes = np.arange(20)
    delays = dtc.make_table(codes, 150 * PS + PERIOD / 13.0 * codes, 0.35e-3)
    thresholds = 30 * PS + PERIOD / 79.6 * np.arange(1, 17)
    quantiser = tdc.TdcTable(thresholds, PERIOD / 79.6, 30 * PS, 16 * PERIOD / 79.6, 30 * PS, 0.7e-9, 0.25e-3,
                             np.zeros((8, 3)), thresholds, np.zeros(2))
    fine_codes = 86 + np.array([-16, -8, 0, 8, 16])
    middle = np.full(dco.BANDS, np.nan)
    middle[[14, 15, 16]] = [6.26e9, 6.2981e9, 6.33e9]
    bank = dco.DcoTable(middle, middle, middle, 15, 86, fine_codes, 6.2469e9 + 0.4e6 * fine_codes, 0.4e6,
                        3.1, 1.22, 5.5e-3, 0.4, 6.28125e9)
    calls = []

    def characterise(folder, corner, fcw=fit.FCW, load="none"):
        calls.append(("dco", Path(folder).name, load))
        return bank

    def clock_path(folder, corner=None, *, band, fine, fcw=fit.FCW):
        calls.append(("counter", Path(folder).name, band, fine))
        return "clock table"

    monkeypatch.setattr(dco, "characterise", characterise)
    monkeypatch.setattr(counter, "characterise", clock_path)
    monkeypatch.setattr(dtc, "characterise", lambda folder, corner: calls.append(("dtc", Path(folder).name)) or delays)
    monkeypatch.setattr(dtc, "buffer_delay", lambda folder: 75 * PS)
    monkeypatch.setattr(tdc, "characterise", lambda folder, corner: calls.append(("tdc", Path(folder).name)) or quantiser)
    presets = cycles.measure_presets(tmp_path, None)
    assert sorted(calls) == [("counter", "counter", 15, 86), ("dco", "dco", "divider"), ("dtc", "dtc"), ("tdc", "tdc")]
    assert calls.index(("dco", "dco", "divider")) < calls.index(("counter", "counter", 15, 86))
    assert presets.phase.dtc.t0 == pytest.approx(225 * PS, abs=1e-3 * PS)
    assert presets.phase.tdc.lsb == pytest.approx(PERIOD / 79.6, abs=1e-6 * PS)
    assert presets.fine.lsb == pytest.approx(0.4e6, rel=1e-9)
    assert presets.words["BAND"] == 15
    assert presets.words["FINE"] == 86
    assert presets.words["G"] == 13312

# ------------------------------------------------------------------------------
# Rows' model
# ------------------------------------------------------------------------------

BLOCKS = Path(__file__).resolve().parent / "cases" / "model_blocks"


@pytest.fixture(scope="module")
def model_tables():
    """The known block tables and the presets of a run locked at their preset code."""
    parameters = analog.parameters_from_blocks(BLOCKS)
    band, fine = parameters.fine_band, 86
    fcw = fcw_word(parameters.frequency(band, fine) / (2 * parameters.reference_hz))
    words = {"FCW": fcw, "BAND": band, "FINE": fine, "G": g_word(loop.true_g(parameters, fcw / 65536)), "GEAR": 1,
             "DCO_NORM": round(128 * parameters.reference_hz / parameters.fine_lsb),
             "TDC_NORM": loop.tdc_norm(parameters, fcw / 65536)}
    return parameters, cycles.logic_presets(words)


def model_made(parameters, words, first):
    found, _ = agreement.matched_run(parameters, agreement.settings(words), first, cycles.MODEL_CYCLES)
    return found.phase[:cycles.CYCLES]


def test_logic_presets_as_the_rtl_runs_them(tmp_path):
    words = {"FCW": 1646592, "FINE": 120}
    assert cycles.logic_presets(words) == {**words, "START_CYCLES": 3, "LOCK_CYCLES": 64}
    logic = tmp_path / "loop.sv"
    cosim = tmp_path / "cosim.sv"
    logic.write_text("    parameter int D_OFFSET       = 1,\n    parameter int START_CYCLES   = 3,\n")
    cosim.write_text("    parameter int LOCK     = 64         // LOCK_CYCLES\n")
    assert cycles.logic_presets(words, logic, cosim)["LOCK_CYCLES"] == 64
    for path, text in ((logic, "    parameter int START_CYCLES   = 4,\n"), (cosim, "    parameter int LOCK = 16\n"),
                       (cosim, "    parameter int LOCKED = 64\n"), (logic, "    parameter int START_CYCLES = x,\n")):
        kept = path.read_text()
        path.write_text(text)
        with pytest.raises(MeasurementError):
            cycles.logic_presets(words, logic, cosim)
        path.write_text(kept)
    cosim.write_bytes(b"    parameter int LOCK = 64 // \xff\xfe\n")
    with pytest.raises(MeasurementError, match="not a text file"):
        cycles.logic_presets(words, logic, cosim)
    with pytest.raises(MeasurementError, match="cannot read"):
        cycles.logic_presets(words, logic, tmp_path / "absent.sv")


def test_trajectory_difference_of_known_trajectories():
    run = 0.15 * 0.9 ** np.arange(10)
    slow = 0.15 * 0.9 ** (0.9 * np.arange(10))
    # 0.9^(0.9 k) - 0.9^k rises up to k = 10, so the last cycle holds the worst
    assert cycles.trajectory_difference(slow, run) == pytest.approx(100 * (0.9 ** 8.1 - 0.9 ** 9), abs=1e-9)
    assert cycles.trajectory_difference(run, run.copy()) == 0.0
    assert cycles.trajectory_difference(-run, run) == pytest.approx(200.0)
    assert cycles.trajectory_difference(run, 2 * run) == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02), (0.03, -0.02), (-0.02, 0.03)])
def test_trajectory_difference_takes_the_largest_either_way(first, second):
    run = np.linspace(0.15, 0.06, 10)
    model = run.copy()
    model[2] += first
    model[5] += second
    assert cycles.trajectory_difference(model, run) == pytest.approx(100 * 0.03 / 0.15)


@pytest.mark.parametrize("model, run", [
    (np.ones(9), np.ones(10)),
    (np.append(np.ones(9), np.nan), np.ones(10)),
    (np.ones(10), np.append(np.ones(9), np.inf)),
    (np.ones(10), np.zeros(10)),
    (np.ones(10).reshape(2, 5), np.ones(10).reshape(2, 5)),
    (None, np.ones(10)),
])
def test_trajectory_difference_refuses_bad_input(model, run):
    with pytest.raises(MeasurementError):
        cycles.trajectory_difference(model, run)


def test_model_agreement_of_a_model_made_run(model_tables):
    parameters, words = model_tables
    lsb = parameters.tdc_lsb * words["FCW"] / 65536 * parameters.reference_hz
    for first in (0.14, 0.3):
        run = model_made(parameters, words, first)
        found = cycles.model_agreement(parameters, words, run)
        assert found.percent < 0.01
        assert found.floor == pytest.approx(100 * lsb / run[0])
        assert abs(found.miss) <= agreement.START_MATCH
        np.testing.assert_allclose(found.model, run, atol=1e-9)


def test_model_agreement_of_a_run_ten_percent_slower(model_tables):
    parameters, words = model_tables
    model = model_made(parameters, words, 0.14)
    cycle = np.arange(cycles.CYCLES)
    run = np.interp(0.9 * cycle, cycle, model)
    found = cycles.model_agreement(parameters, words, run)
    known = 100 * np.max(np.abs(model - run)) / 0.14
    assert found.percent == pytest.approx(known, abs=0.01)
    assert 3.5 < found.percent < 5.5


def test_model_agreement_refuses_a_short_or_garbled_run(model_tables):
    parameters, words = model_tables
    run = model_made(parameters, words, 0.14)
    for broken in (run[:cycles.CYCLES - 1], np.append(run[:-1], np.nan), np.zeros(cycles.CYCLES), None):
        with pytest.raises(MeasurementError):
            cycles.model_agreement(parameters, words, broken)
    with pytest.raises(MeasurementError, match="cycles of lock"):
        cycles.model_agreement(parameters, words, run, cycles=cycles.CYCLES + 10)
    with pytest.raises(MeasurementError, match="LOCK_CYCLES"):
        cycles.model_agreement(parameters, {name: value for name, value in words.items() if name != "LOCK_CYCLES"},
                               run)


def test_model_agreement_refuses_a_start_it_cannot_match(model_tables):
    parameters, words = model_tables
    # FINE 0 leaves the DCO far below its target, so the model never reaches a lock point
    run = model_made(parameters, words, 0.14)
    with pytest.raises(MeasurementError, match="misses"):
        cycles.model_agreement(parameters, {**words, "FINE": 0}, run)


def deck_from(source, checks):
    """A stand-in for run_deck that copies a synthetic run into the run folder."""
    def run_deck(folder, corner, words, first_fall, stop, nodeset, warm=None):
        checks.append(Path(folder, cycles.RECORD_FILE).exists())
        for name in (cycles.WAVES, cycles.RECORD_FILE):
            shutil.copy(source / name, Path(folder) / name)
        return None, 120.0
    return run_deck


def test_loop_run_follows_the_record_and_compares_the_model(monkeypatch, tmp_path, capsys):
    source, folder = tmp_path / "source", tmp_path / "loop"
    source.mkdir()
    folder.mkdir()
    presets, placement = synthetic_run(source, 0.15)
    (folder / cycles.RECORD_FILE).write_text("time_ps phase_error fine g_value\n1 65536 99 1024\n")
    checks, seen = [], {}

    def model_agreement(parameters, words, errors):
        seen.update(band=parameters.fine_band, words=words, errors=errors)
        return cycles.Agreement(12.5, 8.0, 0.001, 0.9 * errors)

    monkeypatch.setattr(cycles, "run_deck", deck_from(source, checks))
    monkeypatch.setattr(cycles, "model_agreement", model_agreement)
    figures = cycles.loop_run(folder, None, presets, placement, VDD, None, BLOCKS)
    assert checks == [False]
    assert figures["cycles_agreement_pct"] == 12.5 and figures["cycles_agreement_floor_pct"] == 8.0
    assert seen["band"] == 14
    assert seen["words"] == {**presets.words, "START_CYCLES": 3, "LOCK_CYCLES": 64}
    assert seen["errors"].size == cycles.CYCLES
    assert seen["errors"][0] == pytest.approx(figures["phase_error_start_ui"], abs=1e-12)
    judged = np.genfromtxt(folder / "cycles_table.txt", names=True)["error_ui"]
    np.testing.assert_allclose(seen["errors"], judged, atol=1e-4)
    assert figures["cpu_seconds_per_cycle"] == pytest.approx(120.0 * fit.REF_PERIOD / cycles.loop_stop(cycles.FIRST_FALL))

    # one line a logic clock of this run, none of the record left before it
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("cycle")]
    rows = (source / cycles.RECORD_FILE).read_text().splitlines()[1:]
    assert len(lines) == len(rows)
    assert "fine  99" not in "\n".join(lines)
    table = measure.read_columns(folder / "cycles_agreement.txt", ("edge", "error_ui", "model_ui"))
    np.testing.assert_allclose(table["model_ui"], 0.9 * table["error_ui"], atol=2e-4)


def test_loop_run_without_a_model_leaves_its_figures_nan(monkeypatch, tmp_path, capsys):
    source, folder, tables_folder = tmp_path / "source", tmp_path / "loop", tmp_path / "fit"
    source.mkdir()
    folder.mkdir()
    shutil.copytree(BLOCKS, tables_folder)
    shutil.rmtree(tables_folder / "counter")
    presets, placement = synthetic_run(source, 0.15)
    monkeypatch.setattr(cycles, "run_deck", deck_from(source, []))
    figures = cycles.loop_run(folder, None, presets, placement, VDD, None, tables_folder)
    assert "no counter table" in capsys.readouterr().out
    assert math.isnan(figures["cycles_agreement_pct"]) and math.isnan(figures["cycles_agreement_floor_pct"])
    assert figures["locked"] == 1 and figures["count_errors"] == 0
