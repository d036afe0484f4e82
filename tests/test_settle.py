# ==============================================================================
# test_settle.py : settling-run fits and lock verdict on known data
# ==============================================================================

import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from arlinq import counter, fit, ngspice, settle, tables
from arlinq.model import agreement, analog, loop
from arlinq.measure import MeasurementError, Waveforms

PS = 1e-12
NS = 1e-9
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


def test_latest_before():
    delays = fit.latest_before([0.0, 10.0, 20.0], [-1.0, 3.0, 14.0, 25.0])
    np.testing.assert_allclose(delays, [3.0, 4.0, 5.0])
    with pytest.raises(MeasurementError):
        fit.latest_before([5.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        fit.latest_before([0.0, np.nan], [1.0])


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------


def test_presets_known_words():
    fine = fit.FineFit(6.2469e9, 0.4e6, 0.0)
    dtc = fit.DtcFit(150 * PS, fit.ckfb_period() / 17.5, 0.0)
    tdc = fit.TdcFit(fit.ckfb_period() / 79.6, 30 * PS, 10)
    words = fit.presets(fine, dtc, tdc)
    assert words["FCW"] == 1646592
    assert words["FINE"] == 86
    assert words["G"] == 17920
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


def test_render_refuses_unfilled_field(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        fit.render("settle.cir", tmp_path, {})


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


def lock_flags(logic, saturated, count=settle.LOCK_CYCLES, window=settle.LOCK_WINDOW):
    """The logic's lock flag: set once the error has held the window for count cycles."""
    flags, held = np.zeros(logic.size), 0
    for cycle, (error, saturation) in enumerate(zip(logic, saturated)):
        held = held + 1 if abs(error) <= window and not saturation else 0
        flags[cycle] = held >= count
    return flags


def settled(cycles=150, lead=0.15, tau=12.0):
    logic = -lead * np.exp(-np.arange(cycles) / tau)
    saturated = (np.abs(logic) > 0.1).astype(float)
    return logic, logic + 0.37, saturated, lock_flags(logic, saturated)


def stepped(inside, late=0):
    """A run whose logic error enters the window inside cycles before its end, with the edge
    error entering late cycles after it."""
    cycles = 60
    logic = np.full(cycles, -0.15)
    logic[cycles - inside:] = 0.01
    edge = logic + 0.37
    edge[cycles - inside:cycles - inside + late] = -0.15 + 0.37
    saturated = np.zeros(cycles)
    return logic, edge, saturated, lock_flags(logic, saturated)


def test_settling_from_a_lead():
    logic, edge, saturated, lock = settled()
    result = settle.settling(logic, edge, saturated, lock)
    assert result.locked and result.held
    assert result.lead == pytest.approx(0.15, abs=1e-3)
    assert result.lock_index == int(np.flatnonzero(np.abs(logic) > 0.05)[-1]) + 1
    assert result.mismatch == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("inside, locked", [(31, False), (32, True), (40, True)])
def test_settling_judges_thirty_two_cycles(inside, locked):
    result = settle.settling(*stepped(inside))
    assert result.locked == locked
    assert result.lock_index == (60 - inside if locked else -1)


def test_edge_error_a_cycle_late_still_locks():
    logic, edge, saturated, lock = stepped(40, late=1)
    result = settle.settling(logic, edge, saturated, lock)
    assert result.locked and result.lock_index == 21
    logic, edge, saturated, lock = stepped(40, late=9)
    assert not settle.settling(logic, edge, saturated, lock).locked


def test_edges_drifting_out_fail_while_the_logic_holds():
    logic, edge, saturated, lock = settled()
    drift = edge + np.concatenate((np.zeros(110), np.linspace(0.0, 0.2, 40)))
    assert lock[-1] == 1 and np.all(np.abs(logic[-40:]) <= 0.05)
    assert not settle.settling(logic, drift, saturated, lock).locked


def test_settling_refuses_lag_small_lead_late_saturation_and_a_dropped_flag():
    logic, edge, saturated, lock = settled()
    assert not settle.settling(-logic, -edge, saturated, lock).locked
    assert not settle.settling(*settled(lead=0.05)).locked
    late = saturated.copy()
    late[-10] = 1
    assert not settle.settling(logic, edge, late, lock).locked
    wander = edge.copy()
    wander[-20:] += 0.12
    assert not settle.settling(logic, wander, saturated, lock).locked
    dropped = lock.copy()
    dropped[-1] = 0
    found = settle.settling(logic, edge, saturated, dropped)
    assert not found.locked and not found.held


def test_settling_refuses_garbled_input():
    logic, edge, saturated, lock = settled()
    with pytest.raises(MeasurementError):
        settle.settling(logic[:-1], edge, saturated, lock)
    with pytest.raises(MeasurementError):
        settle.settling(logic[:20], edge[:20], saturated[:20], lock[:20])
    with pytest.raises(MeasurementError):
        settle.settling(logic, edge, saturated * 2, lock)
    with pytest.raises(MeasurementError):
        settle.settling(logic, edge, saturated, lock * 3)
    bad = logic.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        settle.settling(bad, edge, saturated, lock)


def test_cycle_limit_counts_start_pull_in_lock_and_stop():
    assert settle.cycle_limit(19) == 3 + 19 + 16 + 24
    assert settle.cycle_limit(np.int64(0)) == 43
    for bad in (-1, 2.5, True, None):
        with pytest.raises(MeasurementError):
            settle.cycle_limit(bad)


def test_outcome_refuses_a_missing_or_garbled_record(tmp_path):
    fitted = fitted_corner()
    with pytest.raises(MeasurementError, match="settle_cycles.txt"):
        settle.outcome(tmp_path, tmp_path, fitted, 1.2, 100)
    header = " ".join(settle.COLUMNS)
    rows = [f"{36000 + 4000 + 8000 * cycle:.3f} 1 1 0 8 1 4 4 5 86 9500 1 0 1" for cycle in range(40)]
    (tmp_path / "settle_cycles.txt").write_text("\n".join([header, *rows]) + "\n")
    (tmp_path / "settle_wave.txt").write_text("0 0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(MeasurementError):
        settle.outcome(tmp_path, tmp_path, fitted, 1.2, 100)
    with pytest.raises(MeasurementError, match="ran 40 cycles"):
        settle.outcome(tmp_path, tmp_path, fitted, 1.2, 40)


TABLE = counter.GateTable(np.array([-10.0, 0.0, 20.0, 60.0]) * PS, np.array([140.0, 132.0, 116.0, 100.0]) * PS)


def fitted_corner(table=TABLE, boundary=-12 * PS, aperture=-6 * PS, offset=120 * PS):
    phase = tables.PhaseFit(fit.DtcFit(200 * PS, 12 * PS, 0.0), fit.TdcFit(4 * PS, offset, 12), 30 * PS)
    clock = counter.CounterTable(6.28e9, 45 * PS, float(table.delay[-1]), 30 * PS, 30 * PS, table, boundary, aperture,
                                 95 * PS, 120 * PS, None, None)
    local = fit.FineLocal(86, 6.2469e9 + 0.4e6 * 86 + 2e6, 0.36e6)
    return tables.Fit(15, {15: 6.28e9}, 35e6, fit.FineFit(6.2469e9, 0.4e6, 0.0), clock, phase,
                   {"FCW": 1646592, "FINE": 86}, local)


def test_lock_lead_on_the_flat_and_the_slope():
    flat = counter.GateTable(np.array([-10.0, 60.0]) * PS, np.array([100.0, 100.0]) * PS)
    assert settle.lock_lead(flat, 150 * PS) == pytest.approx(50 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 135 * PS) == pytest.approx(15 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 131 * PS) == pytest.approx(-5 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 128 * PS) == pytest.approx(-12 * PS, abs=1e-15)
    with pytest.raises(MeasurementError):
        settle.lock_lead(flat, 400 * PS)
    with pytest.raises(MeasurementError):
        settle.lock_lead(flat._replace(lead=flat.lead[::-1]), 150 * PS)


def test_lock_lead_on_the_rising_side_of_a_slow_gate():
    slow = counter.GateTable(np.array([-10.4, -3.8, 4.5, 23.9, 56.0, 280.5]) * PS,
                         np.array([160.0, 141.8, 129.3, 112.6, 102.8, 96.9]) * PS)
    lead = settle.lock_lead(slow, 163.9 * PS)
    assert lead == pytest.approx(61.1 * PS, abs=0.2 * PS)
    assert lead + counter.table_delay(slow, lead) == pytest.approx(163.9 * PS, abs=1e-15)
    assert settle.lock_lead(slow, 140 * PS) > 4.5 * PS


def test_lock_lead_keeps_to_leads_the_gate_passes():
    assert settle.lock_lead(TABLE, 131 * PS, boundary=-12 * PS) == pytest.approx(-5 * PS, abs=1e-15)
    assert settle.lock_lead(TABLE, 154 * PS, boundary=6 * PS) == pytest.approx(50 * PS, abs=1e-15)
    with pytest.raises(MeasurementError):
        settle.lock_lead(TABLE, 131 * PS, boundary=0.0)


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
# Model limit and spur
# ------------------------------------------------------------------------------

BLOCKS = Path(__file__).resolve().parent / "cases" / "model_blocks"
WORDS  = {"FCW": 1646592, "BAND": 14, "FINE": 86, "G": 10868, "GEAR": 1, "DCO_NORM": 40000, "TDC_NORM": 823}


def test_model_limit_runs_the_model_with_the_gate_table(monkeypatch):
    seen = []

    def pull_in(parameters, logic, first_error, cycles):
        seen.append((parameters, first_error, cycles))
        return 30 if first_error > 0 else 41

    monkeypatch.setattr(agreement, "pull_in", pull_in)
    parameters, found, limit = settle.model_limit(BLOCKS, {**WORDS, "START_CYCLES": 3, "LOCK_CYCLES": 16})
    assert (found, limit) == (41, settle.cycle_limit(41))
    assert sorted(first for _, first, _ in seen) == [-settle.LEAD_UI, settle.LEAD_UI]
    table = counter.read_table(BLOCKS / "counter").table
    for used, _, cycles in seen:
        assert used is parameters and cycles == settle.MODEL_CYCLES
        np.testing.assert_array_equal(used.gate_lead, table.lead)
        np.testing.assert_array_equal(used.gate_delay, table.delay)
        assert used.boundary == pytest.approx(6 * PS, abs=1e-18)


def test_run_gain_of_the_fitted_corner():
    fitted = fitted_corner()
    fitted = fitted._replace(presets={**fitted.presets, "DCO_NORM": 40000, "TDC_NORM": 823})
    # DCO 0.36 against 0.4 MHz, TDC 823 / 65536 UI against 4 ps at 3.140625 GHz, and the
    # table rising 0.6 ps a ps at the lock lead of 50 ps
    expected = 0.9 * (823 / 65536) / (4e-12 * 25.125 * 125e6) * 0.6
    assert settle.run_gain(fitted) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(MeasurementError):
        settle.run_gain(fitted._replace(local=None))


def eight_cycle_pattern(fundamental, cycles=40):
    cycle = np.arange(cycles)
    angle = 2 * np.pi * cycle / 8
    return fundamental * np.sin(angle + 0.4) + 0.3 * fundamental * np.sin(2 * angle) + 2e-4 * cycle - 0.02


def test_pattern_spur_of_a_known_pattern():
    # |L| at 15.625 MHz: |alpha + rho / (1 - 1/z)| cos(pi / 8) / (2 sin(pi / 8)), times the gain
    inverse = np.exp(-1j * np.pi / 4)
    alpha, rho = 307 / 4096, 4 / 4096
    for gain in (0.8, 1.0):
        magnitude = abs(gain * (alpha + rho / (1 - inverse)) * inverse * (0.5 + 0.5 * inverse) / (1 - inverse))
        level, tone, found = settle.pattern_spur(eight_cycle_pattern(0.0142), gain, 25.125)
        assert tone == pytest.approx(0.0142, abs=1e-12)
        assert found == pytest.approx(magnitude, rel=1e-12)
        assert level == pytest.approx(20 * np.log10(np.pi * 0.0142 * magnitude), abs=1e-9)
    # the case of the review at slow: 0.0142 UI gives about -48 dBc
    assert settle.pattern_spur(eight_cycle_pattern(0.0142), 1.0, 25.125)[0] == pytest.approx(-47.9, abs=0.1)


def test_pattern_spur_reads_only_the_judged_cycles():
    quiet = eight_cycle_pattern(0.0035)
    loud = np.concatenate((eight_cycle_pattern(0.05, 24), quiet[-settle.JUDGED:]))
    assert settle.pattern_spur(loud, 1.0, 25.125)[1] == pytest.approx(0.0035, abs=1e-12)


def test_pattern_spur_refuses_a_short_or_garbled_record():
    with pytest.raises(MeasurementError):
        settle.pattern_spur(eight_cycle_pattern(0.01, settle.JUDGED - 1), 1.0, 25.125)
    with pytest.raises(MeasurementError):
        settle.pattern_spur(np.append(eight_cycle_pattern(0.01)[:-1], np.nan), 1.0, 25.125)
    with pytest.raises(ValueError):
        settle.pattern_spur(eight_cycle_pattern(0.01), 1.0, 25.0)


def uniform_tables():
    low = 5.6e9 + 40e6 * np.arange(32)
    return analog.AnalogParameters(
        band_low=low, band_high=low + 255 * 0.4e6, fine_codes=[0.0, 255.0],
        fine_frequencies=[low[16], low[16] + 255 * 0.4e6], fine_band=16, dtc_delays=300 * PS + 34 * PS * np.arange(20),
        tdc_thresholds=90 * PS + 4 * PS * np.arange(16), gate_lead=[0.0], gate_delay=[60 * PS], divider_delay=45 * PS)


def test_spur_figures_set_the_run_beside_the_model():
    fitted = fitted_corner()
    fitted = fitted._replace(presets={**fitted.presets, "DCO_NORM": 40000, "TDC_NORM": 823})
    model = agreement.ModelRun(None, 0.0, SimpleNamespace(phase_error=eight_cycle_pattern(0.0035, 60)))
    parameters = uniform_tables()
    found = settle.spur_figures(fitted, eight_cycle_pattern(0.0142), model, parameters)
    gain = settle.run_gain(fitted)
    assert found["settle_spur_loop_gain"] == pytest.approx(gain, rel=1e-12)
    assert found["settle_spur_pattern_dbc"] == pytest.approx(settle.pattern_spur(eight_cycle_pattern(0.0142), gain,
                                                                                 25.125)[0], abs=1e-9)
    assert found["settle_spur_pattern_ui"] == pytest.approx(0.0142, abs=1e-12)
    assert found["settle_spur_agreement_db"] == pytest.approx(20 * np.log10(0.0142 / 0.0035), abs=1e-9)
    assert found["settle_spur_model_dbc"] == pytest.approx(found["settle_spur_pattern_dbc"]
                                                           - found["settle_spur_agreement_db"], abs=1e-9)
    assert found["settle_spur_model_rows_dbc"] == pytest.approx(loop.spur(parameters, 25.125)[0], abs=1e-9)

    # without the model only the run's own figures stand, and an integer FCW has none
    alone = settle.spur_figures(fitted, eight_cycle_pattern(0.0142))
    assert alone["settle_spur_pattern_dbc"] == found["settle_spur_pattern_dbc"]
    assert all(np.isnan(alone[name]) for name in ("settle_spur_model_dbc", "settle_spur_model_rows_dbc",
                                                  "settle_spur_agreement_db"))
    integer = fitted._replace(presets={**fitted.presets, "FCW": 25 * 65536})
    assert np.isnan(settle.spur_figures(integer, eight_cycle_pattern(0.0142), model, parameters)
                    ["settle_spur_pattern_dbc"])


# ------------------------------------------------------------------------------
# Counter model
# ------------------------------------------------------------------------------

MODEL_BENCH = """
`timescale 1ps/1fs
module bench;
    logic ck = 1'b0, fref = 1'b0, rstn = 1'b0;
    wire [7:0] count;
    wire early, ck_tdc, ref_ok;
    real leads [0:5] = '{@LEADS@};
    real rise = 0.0;
    real arrival = 0.0;
    arlinq_counter_model #(.GATE_DELAY_PS(100.0), .BOUNDARY_PS(@BOUNDARY@), .APERTURE_PS(@APERTURE@),
                           .EARLY_DELAY_PS(500.0)) counter (ck, fref, rstn, count, early, ck_tdc, ref_ok);
    always #160 ck = ~ck;
    always @(posedge ck) rise = $realtime;
    always @(posedge fref) arrival = $realtime;
    always @(posedge ck_tdc) $display("stop = %0.3f", $realtime - rise);
    always @(posedge ck_tdc) $display("passed = %0.3f", rise - arrival);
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


def run_model(tmp_path, table_text, boundary=-12.0, aperture=-5.0, leads=(30.0, 0.0, -4.0, -8.0, -11.0, -14.0)):
    bench = tmp_path / "bench.sv"
    bench.write_text(MODEL_BENCH.replace("@LEADS@", ", ".join(f"{lead:.1f}" for lead in leads))
                     .replace("@BOUNDARY@", f"{boundary:.1f}").replace("@APERTURE@", f"{aperture:.1f}"))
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
            [int(line.split("=")[1]) for line in lines if line.startswith("early")],
            [float(line.split("=")[1]) for line in lines if line.startswith("passed")])


def test_counter_model_follows_table_boundary_and_aperture(tmp_path):
    fitted = fitted_corner(counter.GateTable(np.array([-9.0, 11.0, 51.0]) * PS, np.array([150.0, 120.0, 100.0]) * PS))
    timing = settle.stop_timing(fitted)._replace(delay=np.array([150.0, 120.0, 100.0]) * PS)
    stops, early, passed = run_model(tmp_path, settle.gate_include(tmp_path, timing).read_text())
    # leads 30, 0, -4, -8, -11 pass the watched rise; -14 passes the next at the held end
    np.testing.assert_allclose(stops, [110.0, 135.0, 141.0, 147.0, 150.0, 100.0], atol=1e-3)
    np.testing.assert_allclose(passed, [30.0, 0.0, -4.0, -8.0, -11.0, 306.0], atol=1e-3)
    assert early == [1, 1, 1, 0, 0, 0]


def test_counter_model_without_a_table_keeps_one_delay(tmp_path):
    stops, early, _ = run_model(tmp_path, None)
    np.testing.assert_allclose(stops, [100.0] * 6, atol=1e-3)
    assert early == [1, 1, 1, 0, 0, 0]


def test_counter_model_with_a_positive_boundary_skips_rises_inside_it(tmp_path):
    # leads 30 and 8 pass their rise; 5, 2 and 0 lie inside the 6 ps boundary and -4 came
    # while CK was high, so each passes the next rise, a period later
    table = settle.StopTiming(np.array([6.0, 16.0, 400.0]) * PS, np.array([110.0, 100.0, 100.0]) * PS,
                              6 * PS, 6 * PS, 0.0, 0.0, 0.0)
    stops, early, passed = run_model(tmp_path, settle.gate_include(tmp_path, table).read_text(), boundary=6.0,
                                     aperture=6.0, leads=(30.0, 8.0, 5.0, 2.0, 0.0, -4.0))
    np.testing.assert_allclose(passed, [30.0, 8.0, 325.0, 322.0, 320.0, 316.0], atol=1e-3)
    np.testing.assert_allclose(stops, [100.0, 108.0, 100.0, 100.0, 100.0, 100.0], atol=1e-3)
    assert early == [1, 1, 0, 0, 0, 0]
    stops, _, passed = run_model(tmp_path, None, boundary=0.0, aperture=0.0, leads=(30.0, 8.0, 5.0, 2.0, 0.0, -4.0))
    np.testing.assert_allclose(passed, [30.0, 8.0, 5.0, 2.0, 0.0, 316.0], atol=1e-3)


def test_counter_model_refuses_a_garbled_table(tmp_path):
    assert run_model(tmp_path, "localparam int GATE_POINTS = 3;\nreal gate_lead [0:2];\n") is None


def test_lock_lead_skips_the_falling_crossing_next_to_the_boundary():
    # the interval falls from 90.5 ps at -14 ps to 24.5 ps at 5 ps, then rises one for one
    fast = counter.GateTable(np.array([-14.0, 5.0, 100.0]) * PS, np.array([104.5, 19.5, 19.5]) * PS)
    assert settle.lock_lead(fast, 80 * PS, boundary=-14.2 * PS) == pytest.approx(60.5 * PS, abs=1e-15)
    assert settle.lock_lead(fast, 80 * PS) == pytest.approx(60.5 * PS, abs=1e-15)
