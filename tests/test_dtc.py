# ==============================================================================
# test_dtc.py : DTC table, figures and sweep on known waveforms
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from arlinq import dtc
from arlinq.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "dtc_known"
PS = 1e-12
NS = 1e-9

_spec = importlib.util.spec_from_file_location("dtc_known", CASES / "dtc_known.py")
known = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(known)


def write_case(folder, delays=None, sequence=known.SHORT, **options):
    delays = known.known_delays() if delays is None else delays
    known.write(Path(folder) / dtc.WAVES, *known.waves(delays, sequence, **options), names=known.NAMES)


def run_case(folder, delays=None, **options):
    write_case(folder, delays, **options)
    return dtc.measured(folder)


def straight(codes, delays):
    """Least-squares line by its sums: intercept, slope."""
    codes, delays = np.asarray(codes, dtype=float), np.asarray(delays, dtype=float)
    centre = codes - codes.mean()
    slope = np.sum(centre * (delays - delays.mean())) / np.sum(centre ** 2)
    return delays.mean() - slope * codes.mean(), slope


# ------------------------------------------------------------------------------
# Known table
# ------------------------------------------------------------------------------

def test_committed_case_matches_its_generator(tmp_path):
    write_case(tmp_path)
    assert (tmp_path / dtc.WAVES).read_text() == (KNOWN / dtc.WAVES).read_text()


def test_known_delays_of_every_code():
    table = dtc.measured(KNOWN)
    assert list(table.codes) == list(range(20))
    expected = known.known_delays()[table.codes] / PS
    assert table.delays / PS == pytest.approx(expected, abs=1e-6)
    assert table.top_delay / PS == pytest.approx(625.0, abs=1e-6)
    assert table.power == pytest.approx(known.known_walk_power(), rel=1e-9)


def test_straight_transfer_gives_its_line(tmp_path):
    table = run_case(tmp_path, known.known_delays(bows=()))
    assert table.t0 / PS == pytest.approx(150.0, abs=1e-6)
    assert table.step / PS == pytest.approx(25.0, abs=1e-6)
    assert table.inl == pytest.approx(0.0, abs=1e-6)
    assert table.range_margin / PS == pytest.approx(475.0 - 328.0 - 25.0, abs=1e-6)


def test_line_takes_every_code(tmp_path):
    delays = known.known_delays(bows=((13, 6.0 * PS), (19, 9.0 * PS)))
    table = run_case(tmp_path, delays)
    t0, slope = straight(range(20), delays)
    assert table.t0 / PS == pytest.approx(t0 / PS, abs=1e-6)
    assert table.step / PS == pytest.approx(slope / PS, abs=1e-6)
    residual = delays - (t0 + slope * np.arange(20))
    assert table.inl == pytest.approx(np.max(np.abs(residual)) / slope, abs=1e-6)
    assert table.top_delay / PS == pytest.approx(634.0, abs=1e-6)
    assert table.range_margin / PS == pytest.approx(634.0 - 150.0 - 328.0 - slope / PS, abs=1e-6)


def test_g_counts_steps_in_the_ckv2_period_of_fcw_25_125(tmp_path):
    values = dtc.figures(run_case(tmp_path, known.known_delays(bows=())))
    assert dtc.ckv2_period() / PS == pytest.approx(318.408, abs=0.001)
    assert values["dtc_g"] == pytest.approx(12.73632, abs=1e-4)


def test_doubled_step_doubles_step_and_range_and_halves_g(tmp_path):
    single = dtc.figures(run_case(tmp_path / "single", known.known_delays(bows=())))
    double = dtc.figures(run_case(tmp_path / "double", known.known_delays(step=2 * known.STEP, bows=())))
    assert double["dtc_step_ps"] == pytest.approx(2 * single["dtc_step_ps"], rel=1e-9)
    assert double["dtc_g"] == pytest.approx(single["dtc_g"] / 2, rel=1e-9)
    assert double["dtc_range_ps"] == pytest.approx(950.0, abs=1e-6)
    assert double["dtc_range_margin_ps"] == pytest.approx(950.0 - 328.0 - 50.0, abs=1e-6)


def test_short_range_gives_negative_margin(tmp_path):
    table = run_case(tmp_path, known.known_delays(step=17 * PS, bows=()))
    assert table.range_margin / PS == pytest.approx(323.0 - 328.0 - 17.0, abs=1e-6)


# Each worst is tried with the larger value on either side of the smaller one.
@pytest.mark.parametrize("bows", [
    ((5, 5.0 * PS), (15, -10.0 * PS)),
    ((5, -10.0 * PS), (15, 5.0 * PS)),
    ((5, 10.0 * PS), (15, -5.0 * PS)),
])
def test_worst_inl_and_dnl_in_both_orders(tmp_path, bows):
    delays = known.known_delays(bows=bows)
    table = run_case(tmp_path, delays)
    t0, slope = straight(range(20), delays)
    residual = delays - (t0 + slope * np.arange(20))
    assert table.inl == pytest.approx(np.max(np.abs(residual)) / slope, abs=1e-9)
    assert table.inl > 0.3
    steps = np.diff(delays) / slope - 1.0
    assert dtc.figures(table)["dtc_dnl_max_steps"] == pytest.approx(np.max(np.abs(steps)), abs=1e-9)


def test_delay_that_falls_back_a_step_is_not_monotonic(tmp_path):
    assert dtc.figures(run_case(tmp_path, known.known_delays(bows=((10, -26 * PS),))))["dtc_monotonic"] == 0.0
    assert dtc.figures(run_case(tmp_path, known.known_delays(bows=((10, -24 * PS),))))["dtc_monotonic"] == 1.0


def test_first_edge_is_paired_but_not_measured(tmp_path):
    table = run_case(tmp_path, warm_delay=700 * PS)
    assert table.top_delay / PS == pytest.approx(625.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="FREF edge 0"):
        run_case(tmp_path, warm_delay=known.PERIOD + 1 * NS)


def test_power_is_read_over_the_walk_down():
    table = dtc.measured(KNOWN)
    assert table.power * 1e3 == pytest.approx(0.765, abs=1e-9)


# ------------------------------------------------------------------------------
# Figures and delays of every code
# ------------------------------------------------------------------------------

def test_figures_name_the_converted_codes():
    values = dtc.figures(dtc.measured(KNOWN))
    delays = sorted(name for name in values if name.startswith("dtc_delay_ps_"))
    assert delays == sorted(f"dtc_delay_ps_{code}" for code in range(20))
    assert values["dtc_delay_ps_13"] == pytest.approx(481.25, abs=1e-6)
    assert values["dtc_power_mw"] == pytest.approx(0.765, abs=1e-9)


def test_figures_refuse_a_folder():
    with pytest.raises(MeasurementError, match="DtcTable"):
        dtc.figures(KNOWN)


def test_code_delays_are_the_measured_delays(tmp_path):
    delays = known.known_delays(bows=((19, 5.0 * PS),))
    every = dtc.code_delays(run_case(tmp_path, delays))
    assert every.size == 20
    assert every / PS == pytest.approx(delays / PS, abs=1e-6)


def test_code_delays_refuse_a_code_beyond_the_chain():
    table = dtc.measured(KNOWN)
    with pytest.raises(MeasurementError, match="code 19"):
        dtc.code_delays(table, stages=10)


# ------------------------------------------------------------------------------
# Every code once
# ------------------------------------------------------------------------------

def test_table_without_a_code_fails():
    delays = known.known_delays()
    codes = np.delete(np.arange(20), 7)
    with pytest.raises(MeasurementError, match="no delay for DTC code 7$"):
        dtc.make_table(codes, delays[codes], 1e-3)


def test_table_with_a_code_twice_fails():
    delays = known.known_delays()
    codes = np.append(np.arange(20), 7)
    with pytest.raises(MeasurementError, match="DTC code 7 is converted more than once"):
        dtc.make_table(codes, delays[codes], 1e-3)


def test_table_with_a_code_twice_in_place_of_another_fails():
    delays = known.known_delays()
    codes = np.arange(20)
    codes[8] = 7
    with pytest.raises(MeasurementError, match="DTC code 7 is converted more than once"):
        dtc.make_table(codes, delays[codes], 1e-3)


def test_table_with_a_code_past_the_chain_fails():
    codes = np.arange(21)
    with pytest.raises(MeasurementError, match="from 0 to 19"):
        dtc.make_table(codes, 150 * PS + 25 * PS * codes, 1e-3)


# ------------------------------------------------------------------------------
# Code order
# ------------------------------------------------------------------------------

def test_codes_out_of_the_deck_order_fail(tmp_path):
    swapped = list(known.SHORT)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    with pytest.raises(MeasurementError, match="where the deck sets"):
        run_case(tmp_path, sequence=swapped)


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasurementError, match="19 measured edges"):
        run_case(tmp_path, sequence=[code for code in known.SHORT if code != 7])


def test_code_converted_twice_fails(tmp_path):
    with pytest.raises(MeasurementError, match="where the deck sets"):
        run_case(tmp_path, sequence=[*known.SHORT[:9], known.SHORT[8], *known.SHORT[10:]])


def test_warm_up_at_another_code_fails(tmp_path):
    with pytest.raises(MeasurementError, match="warm-up"):
        run_case(tmp_path, sequence=(18, *known.SHORT[1:]))


def test_code_lines_with_two_keys_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no DTC code"):
        run_case(tmp_path, key_fault=12)


def test_codes_are_read_from_the_lines():
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0])
    code = np.array([1.0, 1.0, 3.0, 3.0, 20.0, 20.0])
    key = np.ones_like(time)
    assert list(dtc.edge_codes(time, code, key, np.array([0.5, 1.5, 2.5]))) == [0, 2, 19]
    with pytest.raises(MeasurementError):
        dtc.edge_codes(time, code, key, np.array([1.03]))
    with pytest.raises(MeasurementError, match="outside 0 to 19"):
        dtc.edge_codes(time, code + 1, key, np.array([2.5]))


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def test_swapped_fref_and_fref_dly_fail(tmp_path):
    time, columns = known.waves(known.known_delays(), known.SHORT)
    known.write(tmp_path / dtc.WAVES, time, columns,
                names=("v(fref_dly)", "v(frefb)", "v(code)", "v(key)", "v(vdd)", "i(vdd)"))
    with pytest.raises(MeasurementError):
        dtc.measured(tmp_path)


def test_delay_past_the_next_fref_edge_fails(tmp_path):
    delays = known.known_delays()
    delays[5] += known.PERIOD + 3 * NS
    with pytest.raises(MeasurementError, match="0 FREF_DLY edges"):
        run_case(tmp_path, delays)


def test_pairing_takes_each_edge_own_delayed_edge():
    reference = np.array([1.0, 9.0, 17.0]) * NS
    delayed = reference + np.array([0.2, 0.3, 0.4]) * NS
    assert dtc.pair_edges(reference, delayed, 20 * NS) / PS == pytest.approx([200.0, 300.0, 400.0], abs=1e-6)


@pytest.mark.parametrize("delayed", [
    [1.2, 17.4],                # missing after the second edge
    [1.2, 9.3, 9.5, 17.4],      # two after the second edge
    [0.8, 9.3, 17.4],           # one before the first edge
    [0.8, 1.2, 9.3, 17.4],      # one more before the first edge
    [1.2, 9.3],                 # none after the last edge
    [1.2, 17.3, 17.4],          # the second's edge comes past the third
])
def test_pairing_refuses_a_missing_or_stray_edge(delayed):
    with pytest.raises(MeasurementError):
        dtc.pair_edges(np.array([1.0, 9.0, 17.0]) * NS, np.array(delayed) * NS, 20 * NS)


def test_missing_fref_dly_edge_fails(tmp_path):
    time, columns = known.waves(known.known_delays(), known.SHORT)
    edge = known.FIRST + 7 * known.PERIOD + known.known_delays()[known.SHORT[7]]
    columns[1][(time >= edge - 1 * PS) & (time <= edge + known.PERIOD / 4 + 2 * known.RAMP)] = 0.0
    known.write(tmp_path / dtc.WAVES, time, columns, names=known.NAMES)
    with pytest.raises(MeasurementError, match="0 FREF_DLY edges"):
        dtc.measured(tmp_path)


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        dtc.measured(tmp_path)


def test_empty_waves_fail(tmp_path):
    (tmp_path / dtc.WAVES).write_text("")
    with pytest.raises(MeasurementError):
        dtc.measured(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda line: line.replace("e-", "x-", 1),
    lambda line: line.replace(line.split()[2], "nan", 1),
])
def test_garbled_waves_fail(tmp_path, garble):
    text = (KNOWN / dtc.WAVES).read_text().split("\n")
    text[300] = garble(text[300])
    (tmp_path / dtc.WAVES).write_text("\n".join(text))
    with pytest.raises(MeasurementError):
        dtc.measured(tmp_path)


def test_waves_with_bytes_that_are_not_utf8_fail(tmp_path):
    data = (KNOWN / dtc.WAVES).read_bytes()
    (tmp_path / dtc.WAVES).write_bytes(data[:5000] + b"\xff\xfe" + data[5000:])
    with pytest.raises(MeasurementError, match="not a text file"):
        dtc.measured(tmp_path)


def test_cut_waves_fail(tmp_path):
    text = (KNOWN / dtc.WAVES).read_text().split("\n")
    (tmp_path / dtc.WAVES).write_text("\n".join(text[:400]))
    with pytest.raises(MeasurementError):
        dtc.measured(tmp_path)


def test_waves_without_a_column_fail(tmp_path):
    time, columns = known.waves(known.known_delays(), known.SHORT)
    known.write(tmp_path / dtc.WAVES, time, columns[:5], names=known.NAMES[:5])
    with pytest.raises(MeasurementError, match="i\\(vdd\\)"):
        dtc.measured(tmp_path)


def test_waves_of_the_earlier_bench_fail(tmp_path):
    known.write(tmp_path / dtc.WAVES, *known.waves(known.known_delays()))
    with pytest.raises(MeasurementError, match="frefb"):
        dtc.measured(tmp_path)


def test_supply_that_draws_no_power_fails(tmp_path):
    time, columns = known.waves(known.known_delays(), known.SHORT)
    columns[5] = -columns[5]
    known.write(tmp_path / dtc.WAVES, time, columns, names=known.NAMES)
    with pytest.raises(MeasurementError, match="no power"):
        dtc.measured(tmp_path)


# ------------------------------------------------------------------------------
# Delay table file
# ------------------------------------------------------------------------------

def test_table_file_reads_back(tmp_path):
    table = dtc.measured(KNOWN)
    dtc.write_table(tmp_path, table)
    again = dtc.read_table(tmp_path)
    assert list(again.codes) == list(table.codes)
    assert again.delays / PS == pytest.approx(table.delays / PS, abs=1e-9)
    for field in ("t0", "step", "top_delay", "range_margin"):
        assert getattr(again, field) / PS == pytest.approx(getattr(table, field) / PS, abs=1e-9)
    assert again.inl == pytest.approx(table.inl, abs=1e-9)
    assert again.power == pytest.approx(table.power, rel=1e-9)


def table_lines(tmp_path):
    dtc.write_table(tmp_path, dtc.measured(KNOWN))
    return (tmp_path / dtc.TABLE).read_text().split("\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        dtc.read_table(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + lines[2:], "not a DTC table"),
    (lambda lines: lines[1:], "not a DTC table"),
    (lambda lines: [lines[0].replace("power_w", "power")] + lines[1:], "not a DTC table"),
    (lambda lines: lines[:5] + [lines[5].split()[0]] + lines[6:], "one code and one delay"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " nan"] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [lines[5].replace("e-", "x-")] + lines[6:], "not a number"),
    (lambda lines: lines[:9] + lines[10:], "no delay for DTC code 7"),
    (lambda lines: lines + [lines[9]], "DTC code 7 is converted more than once"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " -1e-10"] + lines[6:], "not positive"),
    (lambda lines: [lines[0].split()[0] + " 0"] + lines[1:], "no supply power"),
    (lambda lines: lines[:2], "not a DTC table"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    lines = table_lines(tmp_path)
    (tmp_path / dtc.TABLE).write_text("\n".join(edit(lines)))
    with pytest.raises(MeasurementError, match=message):
        dtc.read_table(tmp_path)


def test_table_with_bytes_that_are_not_utf8_fails(tmp_path):
    lines = table_lines(tmp_path)
    (tmp_path / dtc.TABLE).write_bytes("\n".join(lines).encode() + b"\n7 \xff\n")
    with pytest.raises(MeasurementError, match="not a text file"):
        dtc.read_table(tmp_path)


# ------------------------------------------------------------------------------
# Full sweep
# ------------------------------------------------------------------------------

def sweep_delays(tmp_path, shifts):
    delays = known.known_delays()
    for code, shift in shifts:
        delays[code] += shift
    write_case(tmp_path, delays, sequence=known.SWEEP)
    return dtc.sweep_delays(tmp_path)


# The larger difference is tried on either side of the smaller one and with
# either sign.
@pytest.mark.parametrize("shifts, worst", [
    (((5, 0.3 * PS), (12, -0.7 * PS)), 0.7),
    (((5, -0.7 * PS), (12, 0.3 * PS)), 0.7),
    (((5, 0.7 * PS), (12, -0.3 * PS)), 0.7),
    (((19, -1.5 * PS), (0, 0.2 * PS)), 1.5),
])
def test_sweep_difference_in_both_orders(tmp_path, shifts, worst):
    values = dtc.sweep_figures(dtc.measured(KNOWN), sweep_delays(tmp_path, shifts))
    assert values["dtc_sweep_delay_diff_ps"] == pytest.approx(worst, abs=1e-6)


def test_sweep_transfer_is_end_point(tmp_path):
    values = dtc.sweep_figures(dtc.measured(KNOWN), sweep_delays(tmp_path, ((19, 3.8 * PS),)))
    assert values["dtc_sweep_range_ps"] == pytest.approx(478.8, abs=1e-6)
    assert values["dtc_sweep_step_ps"] == pytest.approx(25.2, abs=1e-6)


def test_sweep_in_another_order_fails(tmp_path):
    write_case(tmp_path, sequence=known.SHORT)
    with pytest.raises(MeasurementError, match="where the deck sets"):
        dtc.sweep_delays(tmp_path)


def test_sweep_shorter_than_the_table_fails():
    with pytest.raises(MeasurementError, match="code 19"):
        dtc.sweep_figures(dtc.measured(KNOWN), known.known_delays()[:15])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_figures(capsys):
    assert dtc.main([str(KNOWN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "dtc_delay_ps_19 = 625" in lines
    assert len(lines) == 9 + 20


def test_main_characterises_at_a_corner(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(dtc.ngspice, "corners", lambda: {"fast": {"name": "fast"}})
    monkeypatch.setattr(dtc, "characterise", lambda folder, corner: calls.append((folder, corner)) or dtc.measured(KNOWN))
    assert dtc.main(["somewhere", "--corner", "fast"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert calls == [("somewhere", {"name": "fast"})]
    assert "dtc_delay_ps_19 = 625" in lines
    assert lines[-1].startswith("cpu_seconds = ")
    assert dtc.main(["somewhere", "--corner", "ff"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_main_fails_on_missing_waves(tmp_path, capsys):
    assert dtc.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error:")


# ------------------------------------------------------------------------------
# Reference buffer
# ------------------------------------------------------------------------------

def test_buffer_delay_from_its_input_to_the_dtc_pin(tmp_path):
    time, columns = known.waves(known.known_delays(), known.SHORT, buffer=75 * PS)
    known.write(tmp_path / dtc.WAVES, time, columns, names=("v(fref)", *known.NAMES))
    assert dtc.buffer_delay(tmp_path) / PS == pytest.approx(75.0, abs=1e-6)
    assert dtc.measured(tmp_path).top_delay / PS == pytest.approx(625.0, abs=1e-6)


def test_buffer_with_swapped_ends_fails(tmp_path):
    time, columns = known.waves(known.known_delays(), known.SHORT, buffer=75 * PS)
    known.write(tmp_path / dtc.WAVES, time, columns, names=("v(frefb)", "v(fref)", *known.NAMES[1:]))
    with pytest.raises(MeasurementError, match="own DTC input edge"):
        dtc.buffer_delay(tmp_path)


def test_buffer_without_its_input_fails():
    with pytest.raises(MeasurementError, match="v\\(fref\\)"):
        dtc.buffer_delay(KNOWN)
