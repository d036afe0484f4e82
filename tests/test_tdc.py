# ==============================================================================
# test_tdc.py : TDC short characterisation and full sweep on known tables
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from arlinq import measure, tdc
from arlinq.measure import MeasurementError

NS   = 1e-9
PS   = 1e-12
VSUP = 1.2
RAMP = 20 * PS

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "tdc_known"

_spec = importlib.util.spec_from_file_location("tdc_known", CASES / "tdc_known.py")
known = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(known)


# ------------------------------------------------------------------------------
# Short characterisation on the known tables
# ------------------------------------------------------------------------------

def straight(levels, values):
    """Least-squares line by its sums: intercept, slope."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    centre = levels - levels.mean()
    slope = np.sum(centre * (values - values.mean())) / np.sum(centre ** 2)
    return values.mean() - slope * levels.mean(), slope


def known_waves(name):
    return measure.read_wrdata(KNOWN / name / tdc.WAVES)


def fake_decks(monkeypatch, spots=None, calls=None):
    """run_deck that hands back the known tables, or spots for the spot run."""
    def run_deck(folder, corner, intervals, probes=False, reltol=tdc.RELTOL):
        if calls is not None:
            calls.append((Path(folder).name, list(intervals), probes))
        if Path(folder).name == tdc.ARRIVAL:
            return known_waves(tdc.ARRIVAL)
        if spots is None:
            return known_waves(tdc.SPOTS)
        path = known.write(Path(folder) / tdc.WAVES, *spots)
        return measure.read_wrdata(path)
    monkeypatch.setattr(tdc, "run_deck", run_deck)
    monkeypatch.setattr(tdc.fit, "vdd_of", lambda corner: VSUP)


def test_arrival_known_answer():
    arrival = tdc.from_arrival(known_waves(tdc.ARRIVAL), VSUP)
    bits = known.known_bits()
    np.testing.assert_allclose(arrival.bits / PS, bits / PS, atol=1e-6)
    np.testing.assert_allclose(arrival.thresholds / PS, np.sort(bits) / PS, atol=1e-6)
    np.testing.assert_allclose(arrival.balance / PS, known.BALANCE / PS, atol=1e-6)
    offset, lsb = straight(np.arange(1, 17), bits)
    assert arrival.lsb / PS == pytest.approx(lsb / PS, abs=1e-6)
    assert arrival.offset / PS == pytest.approx(offset / PS, abs=1e-6)
    assert arrival.skew / PS == pytest.approx(known.SKEW / PS, abs=1e-6)
    assert arrival.stop_path / PS == pytest.approx(known.STOP_PATH / PS, abs=1e-6)
    assert arrival.q_settle / NS == pytest.approx(known.known_settle() / NS, abs=1e-9)
    assert arrival.power == pytest.approx(known.known_power(), rel=1e-6)


def test_characterise_known_answer(tmp_path, monkeypatch):
    calls = []
    fake_decks(monkeypatch, calls=calls)
    table = tdc.characterise(tmp_path)
    targets = known.spot_targets()
    assert [call[0] for call in calls] == [tdc.ARRIVAL, tdc.SPOTS]
    assert calls[0][2] and not calls[1][2]
    np.testing.assert_allclose(calls[0][1], [tdc.BELOW_SPAN, tdc.ABOVE_SPAN], rtol=1e-12)
    # STOP lands earlier than set, so the spots are set later by the skew
    np.testing.assert_allclose(np.array(calls[1][1]) / PS, (targets - known.SKEW) / PS, atol=1e-6)

    np.testing.assert_allclose(table.spots[:, 0] / PS, targets / PS, atol=1e-6)
    np.testing.assert_array_equal(table.spots[:, 1], [0, 1, 5, 6, 10, 11, 15, 16])
    np.testing.assert_array_equal(table.spots[:, 2], table.spots[:, 1])
    assert table.span == pytest.approx(16 * table.lsb, rel=1e-12)

    again = tdc.read_table(tmp_path)
    for name in tdc.TdcTable._fields:
        np.testing.assert_allclose(np.asarray(getattr(again, name)), np.asarray(getattr(table, name)), rtol=1e-8)


def test_figures_known_answer(tmp_path, monkeypatch):
    fake_decks(monkeypatch)
    values = tdc.figures(tdc.characterise(tmp_path))
    bits = known.known_bits()
    offset, lsb = straight(np.arange(1, 17), bits)
    assert values["tdc_lsb_ps"] == pytest.approx(lsb / PS, abs=1e-6)
    assert values["tdc_span_ps"] == pytest.approx(16 * lsb / PS, abs=1e-5)
    assert values["tdc_offset_ps"] == pytest.approx(offset / PS, abs=1e-6)
    assert values["tdc_monotonic"] == 1
    dnl = np.diff(bits) / lsb - 1
    assert values["tdc_dnl_max_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)
    assert values["tdc_stop_path_ps"] == pytest.approx(known.STOP_PATH / PS, abs=1e-6)
    assert values["tdc_q_settle_ns"] == pytest.approx(known.known_settle() / NS, abs=1e-9)
    assert values["tdc_power_mw"] == pytest.approx(known.known_power() * 1e3, rel=1e-6)
    assert values["tdc_spots"] == 8
    assert values["tdc_spots_ok"] == 1


@pytest.mark.parametrize("moved", [2, 13])
def test_largest_dnl_of_a_table_wherever_it_lies(moved):
    # threshold `moved` 2 ps late in an even 4 ps ladder: DNL +0.5 LSB, then -0.5 LSB
    thresholds = 85 * PS + 4 * PS * np.arange(1, 17)
    thresholds[moved] += 2 * PS
    table = tdc.read_table(KNOWN)._replace(thresholds=thresholds, lsb=4 * PS, bits=thresholds)
    values = tdc.figures(table)
    assert values["tdc_dnl_max_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert values["tdc_monotonic"] == 1


def test_bits_out_of_order_are_not_monotonic():
    table = tdc.read_table(KNOWN)
    bits = table.bits.copy()
    bits[[4, 5]] = bits[[5, 4]]
    assert tdc.figures(table._replace(bits=bits))["tdc_monotonic"] == 0


@pytest.mark.parametrize("spot", [0, 3, 7])
def test_spot_read_wrong_fails(tmp_path, monkeypatch, spot):
    targets = known.spot_targets()
    level = int(np.searchsorted(np.sort(known.known_bits()), targets[spot]))
    bit = level - 1 if spot % 2 else level
    fake_decks(monkeypatch, spots=known.waves(list(targets), wrong=(spot, bit)))
    written_table(tmp_path)
    with pytest.raises(MeasurementError, match="read level"):
        tdc.characterise(tmp_path)
    assert not (tmp_path / tdc.TABLE).exists()


def test_spot_off_target_fails(tmp_path, monkeypatch):
    targets = known.spot_targets()
    fake_decks(monkeypatch, spots=known.waves(list(targets + 0.2 * known.LSB)))
    with pytest.raises(MeasurementError, match="landed"):
        tdc.characterise(tmp_path)


@pytest.mark.parametrize("late", [(0, 0.3 * NS), (1, 0.3 * NS)])
def test_latest_settling_is_taken_from_either_conversion(tmp_path, late):
    waves = known.waves(known.arrival_intervals(), probes=True, late=late)
    path = known.write(tmp_path / tdc.WAVES, *waves)
    arrival = tdc.from_arrival(measure.read_wrdata(path), VSUP)
    assert arrival.q_settle / NS == pytest.approx((known.known_settle() + late[1]) / NS, abs=1e-9)


# ------------------------------------------------------------------------------
# Thresholds from lags
# ------------------------------------------------------------------------------

def conversion(interval, bits, balance, slope=1.0):
    """A conversion whose lags cross each bit's balance exactly at its threshold."""
    lag = np.array([balance[tdc.KINDS.index(tdc.kind_of_bit(bit))] for bit in range(16)])
    lags = lag + slope * (interval - np.asarray(bits))
    level = int(np.count_nonzero(lags > lag))
    return tdc.Conversion(0.0, interval, 44 * PS, lags, level)


@pytest.mark.parametrize("slope", [1.0, 0.9])
def test_bit_thresholds_known_answer(slope):
    bits = known.known_bits()
    balance = np.array([1.0, 0.25]) * PS
    found = tdc.bit_thresholds(conversion(50 * PS, bits, balance, slope),
                               conversion(300 * PS, bits, balance, slope), balance)
    np.testing.assert_allclose(found / PS, bits / PS, atol=1e-9)


def test_doubled_lsb_doubles_the_line():
    bits = 85 * PS + 4 * PS * np.arange(1, 17)
    double = 85 * PS + 8 * PS * np.arange(1, 17)
    balance = np.zeros(2)
    single = tdc.threshold_line(tdc.bit_thresholds(conversion(50 * PS, bits, balance),
                                                   conversion(300 * PS, bits, balance), balance))
    twice = tdc.threshold_line(tdc.bit_thresholds(conversion(50 * PS, double, balance),
                                                  conversion(300 * PS, double, balance), balance))
    assert single[0] / PS == pytest.approx(4, abs=1e-9) and twice[0] / PS == pytest.approx(8, abs=1e-9)
    assert single[1] / PS == pytest.approx(85, abs=1e-9) and twice[1] / PS == pytest.approx(85, abs=1e-9)


def test_each_bit_takes_the_balance_of_its_own_arbiter_kind():
    bits = 85 * PS + 4 * PS * np.arange(1, 17)
    balance = np.array([1.0, 0.0]) * PS
    below, above = conversion(50 * PS, bits, np.zeros(2)), conversion(300 * PS, bits, np.zeros(2))
    found = tdc.bit_thresholds(below, above, balance)
    np.testing.assert_allclose((found - bits)[0::2] / PS, 1.0, atol=1e-9)
    np.testing.assert_allclose((found - bits)[1::2] / PS, 0.0, atol=1e-9)
    swapped = tdc.bit_thresholds(below, above, balance[::-1])
    np.testing.assert_allclose((swapped - bits)[1::2] / PS, 1.0, atol=1e-9)


def test_swapped_conversions_are_refused():
    bits, balance = known.known_bits(), np.zeros(2)
    below, above = conversion(50 * PS, bits, balance), conversion(300 * PS, bits, balance)
    with pytest.raises(MeasurementError, match="not 0 and 16"):
        tdc.bit_thresholds(above, below, balance)


def test_swapped_lines_are_refused():
    bits, balance = known.known_bits(), np.zeros(2)
    below, above = conversion(50 * PS, bits, balance), conversion(300 * PS, bits, balance)
    below, above = below._replace(lags=-below.lags), above._replace(lags=-above.lags)
    with pytest.raises(MeasurementError, match="bracket"):
        tdc.bit_thresholds(below, above, balance)


def test_line_refuses_falling_thresholds():
    with pytest.raises(MeasurementError, match="do not rise"):
        tdc.threshold_line(150 * PS - 4 * PS * np.arange(16))


# ------------------------------------------------------------------------------
# Arbiter balance and spots
# ------------------------------------------------------------------------------

def test_balance_point_known_answer_in_both_orders():
    lags = np.array([-2.0, -1.0, 0.0, 0.5, 1.0, 2.0]) * PS
    decisions = np.array([0, 0, 0, 1, 1, 1])
    assert tdc.balance_point(lags, decisions) / PS == pytest.approx(0.25, abs=1e-12)
    assert tdc.balance_point(lags[::-1], decisions[::-1]) / PS == pytest.approx(0.25, abs=1e-12)
    order = np.array([3, 0, 5, 1, 4, 2])
    assert tdc.balance_point(lags[order], decisions[order]) / PS == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("decisions", [[0] * 6, [1] * 6, [0, 0, 1, 0, 1, 1], [0, 0, 0.5, 1, 1, 1]])
def test_balance_point_refuses_missed_or_crossed_decisions(decisions):
    with pytest.raises(MeasurementError):
        tdc.balance_point(np.array([-2.0, -1.0, 0.0, 0.5, 1.0, 2.0]) * PS, decisions)


def test_spot_targets_either_side_of_the_chosen_levels():
    thresholds = 85 * PS + 4 * PS * np.arange(1, 17)
    targets = tdc.spot_targets(thresholds, 4 * PS)
    expected = np.array([89, 89, 109, 109, 129, 129, 149, 149]) * PS + np.array([-1, 1] * 4) * PS
    np.testing.assert_allclose(targets / PS, expected / PS, atol=1e-9)


def test_check_spots_in_both_orders():
    thresholds = 85 * PS + 4 * PS * np.arange(1, 17)
    targets = tdc.spot_targets(thresholds, 4 * PS)
    levels = np.array([0, 1, 5, 6, 10, 11, 15, 16])
    table = tdc.check_spots(thresholds, 4 * PS, targets, targets, levels)
    np.testing.assert_array_equal(table[:, 1], levels)
    backward = tdc.check_spots(thresholds, 4 * PS, targets[::-1], targets[::-1], levels[::-1])
    np.testing.assert_array_equal(backward[:, 1], levels[::-1])
    for wrong in (0, 7):
        read = levels.copy()
        read[wrong] += 1
        with pytest.raises(MeasurementError, match="read level"):
            tdc.check_spots(thresholds, 4 * PS, targets, targets, read)


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

def written_table(folder):
    (folder / tdc.TABLE).write_text((KNOWN / tdc.TABLE).read_text())
    return folder


def test_table_case_reads_back():
    table = tdc.read_table(KNOWN)
    np.testing.assert_allclose(table.thresholds / PS, np.sort(known.known_bits()) / PS, atol=1e-6)
    assert table.spots.shape == (8, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        tdc.read_table(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("threshold_7 ", "threshold_x "),
    lambda text: re.sub(r"^lsb +\S+", "lsb nan", text, flags=re.M),
    lambda text: re.sub(r"^threshold_3 +\S+", "threshold_3 inf", text, flags=re.M),
    lambda text: re.sub(r"^power +\S+", "power abc", text, flags=re.M),
    lambda text: re.sub(r"^offset +\S+", "offset", text, flags=re.M),
    lambda text: text.replace("quantity", "name"),
    lambda text: text + "lsb 1e-12\n",
    lambda text: text + "extra 1\n",
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("spot_8")),
    lambda text: re.sub(r"^stop_path +", "stop_path -", text, flags=re.M),
    lambda text: re.sub(r"^threshold_2 +\S+", "threshold_2 1e-9", text, flags=re.M),
    lambda text: "",
])
def test_garbled_table_fails(tmp_path, damage):
    path = written_table(tmp_path) / tdc.TABLE
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasurementError):
        tdc.read_table(tmp_path)


def test_non_utf8_table_fails(tmp_path):
    path = written_table(tmp_path) / tdc.TABLE
    path.write_bytes(path.read_bytes().replace(b"lsb", b"ls\xff\xfe"))
    with pytest.raises(MeasurementError, match="not a text file"):
        tdc.read_table(tmp_path)


def test_missing_wave_column_fails(tmp_path):
    grid, columns = known.waves(known.arrival_intervals(), probes=True)
    names = [name for name in columns if name != tdc.FAST_INPUT[9]]
    path = known.write(tmp_path / tdc.WAVES, grid, columns, names)
    with pytest.raises(MeasurementError, match=r"xfall\[4\]\.fb"):
        tdc.from_arrival(measure.read_wrdata(path), VSUP)


def test_missing_or_garbled_wave_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / tdc.WAVES)
    (tmp_path / tdc.WAVES).write_bytes(b"time v(start)\n0 \xff\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / tdc.WAVES)


def test_command_line(tmp_path, capsys):
    assert tdc.main([str(written_table(tmp_path))]) == 0
    assert "tdc_spots_ok = 1" in capsys.readouterr().out
    (tmp_path / tdc.TABLE).unlink()
    assert tdc.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Sweep against the short thresholds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("moved, shift", [(2, 0.3), (13, -0.3), (2, -0.1)])
def test_threshold_difference_takes_the_largest_either_way(moved, shift):
    table = tdc.read_table(KNOWN)
    edges = table.thresholds.copy()
    edges[moved] += shift * table.lsb
    edges[15 - moved] += 0.05 * table.lsb
    assert tdc.threshold_difference(table, edges) == pytest.approx(abs(shift), abs=1e-9)


def test_sweep_range_covers_the_span():
    table = tdc.read_table(KNOWN)
    low, high = tdc.sweep_range(table)
    assert low < table.thresholds[0] - table.lsb and high > table.thresholds[-1] + table.lsb


SETTINGS = {"vsup": VSUP, "tref": 8 * NS, "tconv": 2.5 * NS, "tread": 1.8 * NS, "tlate": 4.5 * NS,
            "sweep_low": 30 * PS, "sweep_high": 110 * PS, "nfine": 40}


# ------------------------------------------------------------------------------
# Synthetic transfers and records
# ------------------------------------------------------------------------------

def ideal_codes(delays, offset, lsb):
    return np.clip(np.floor((np.asarray(delays) - offset) / lsb), 0, 16)


def fine_delays(low, high, steps):
    """Delays of the fine pass in the order the testbench sets them, upward and downward in turn."""
    step = (high - low) / steps
    upward = low + step * np.arange(steps + 1)
    downward = high - step / 2 - step * np.arange(steps)
    order = np.empty(2 * steps + 1)
    order[0::2], order[1::2] = upward, downward
    return order


class Signal:
    def __init__(self, level):
        self.times, self.levels = [0.0], [level]

    def step(self, time, level, ramp=RAMP):
        """Move to level with a ramp centred on time."""
        self.times += [time - ramp / 2, time + ramp / 2]
        self.levels += [self.levels[-1], level]

    def pulse(self, time, width):
        self.step(time, VSUP)
        self.step(time + width, 0.0)


def record(delays, codes, settle=0.55 * NS, late=(), late_settle=1.05 * NS, current=(-0.5e-3, -1.5e-3),
           idle_current=-10e-3, settings=SETTINGS):
    """Waveforms of a fine pass: a START without STOP, the conversions, then the hold pair.

    Q takes the thermometer code of each conversion settle after STOP, or late_settle after STOP
    for the conversions listed in late. The supply draws current in the two hold cycles and
    idle_current elsewhere.
    """
    tconv, tref = settings["tconv"], settings["tref"]
    start, stop, supply = Signal(0.0), Signal(0.0), Signal(idle_current)
    bits = [Signal(0.0) for _ in range(16)]

    # short conversions, then the hold pair at the sweep limits
    first = 1 * NS
    start.pulse(first, 1.5 * NS)
    times = [first + (number + 1) * tconv for number in range(len(delays))]
    hold = first + len(delays) * tconv + tref
    times += [hold, hold + tref]
    delays = [*delays, settings["sweep_low"], settings["sweep_high"]]
    codes = [*codes, *ideal_codes([settings["sweep_low"], settings["sweep_high"]], 40.5 * PS, 4 * PS)]

    for number, (time, delay, code) in enumerate(zip(times, delays, codes)):
        width = 1.5 * NS if number < len(times) - 2 else tref / 2
        start.pulse(time, width)
        stop.pulse(time + delay, 156 * PS)
        stop.pulse(time + delay + 320 * PS, 156 * PS)
        moved = time + delay + (late_settle if number in late else settle)
        for bit, signal in enumerate(bits):
            level = VSUP if code > bit else 0.0
            if level != signal.levels[-1]:
                signal.step(moved, level)

    supply.step(hold, current[0], 1e-15)
    supply.step(hold + tref, current[1], 1e-15)
    supply.step(hold + 2 * tref, idle_current, 1e-15)

    end = hold + 2 * tref + 0.2 * NS
    signals = {tdc.START: start, tdc.STOP: stop, tdc.SUPPLY: supply, **dict(zip(tdc.BITS, bits))}
    grid = np.unique(np.concatenate([signal.times for signal in signals.values()] + [[end]]))
    return {name: np.interp(grid, signal.times, signal.levels) for name, signal in signals.items()}, grid


def write_run(folder, waves, grid, settings=SETTINGS, conversions=None, names=None):
    names = names or list(waves)
    nconv = conversions if conversions is not None else 2 * settings["nfine"] + 1
    step = (settings["sweep_high"] - settings["sweep_low"]) / settings["nfine"]
    (folder / tdc.SWEEP).write_text(
        " ".join(tdc.SETTINGS) + "\n"
        + f"{VSUP} {settings['tref']} {settings['tconv']} {settings['tread']} {settings['tlate']} {nconv} "
        + f"{settings['sweep_low']} {settings['sweep_high']} {step}\n")
    table = np.column_stack([grid, *(waves[name] for name in names)])
    np.savetxt(folder / tdc.WAVEFORMS, table, fmt="%.10e", header=" ".join(["time", *names]), comments="")
    return folder


def known_run(folder, **options):
    delays = fine_delays(SETTINGS["sweep_low"], SETTINGS["sweep_high"], SETTINGS["nfine"])
    codes = options.pop("codes", ideal_codes(delays, 40.5 * PS, 4 * PS))
    return write_run(folder, *record(delays, codes, **options))


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_transfer_known_answer():
    delays = np.arange(20, 120, 0.5) * PS
    fit = tdc.transfer(delays, ideal_codes(delays, 40.25 * PS, 4 * PS))
    assert fit.lsb == pytest.approx(4 * PS, rel=1e-9)
    assert fit.span == pytest.approx(64 * PS, rel=1e-9)
    assert fit.offset == pytest.approx(40.25 * PS, rel=1e-9)
    np.testing.assert_allclose(fit.edges, (40.25 + 4 * np.arange(1, 17)) * PS, rtol=1e-12)
    np.testing.assert_allclose(fit.dnl, 0, atol=1e-9)
    assert fit.monotonic


def test_transfer_does_not_depend_on_sweep_order():
    delays = fine_delays(30 * PS, 110 * PS, 40)
    codes = ideal_codes(delays, 40.5 * PS, 4 * PS)
    forward = tdc.transfer(delays, codes)
    backward = tdc.transfer(delays[::-1], codes[::-1])
    assert forward.lsb == pytest.approx(4 * PS, rel=1e-9)
    assert backward.lsb == forward.lsb and backward.offset == forward.offset


def test_doubled_lsb_doubles_lsb_and_span():
    delays = np.arange(20, 200, 0.5) * PS
    single = tdc.transfer(delays, ideal_codes(delays, 40.25 * PS, 4 * PS))
    double = tdc.transfer(delays, ideal_codes(delays, 40.25 * PS, 8 * PS))
    assert double.lsb == pytest.approx(2 * single.lsb, rel=1e-9)
    assert double.span == pytest.approx(128 * PS, rel=1e-9)
    assert double.offset == pytest.approx(single.offset, rel=1e-9)


@pytest.mark.parametrize("moved", [3, 13])
def test_largest_dnl_is_found_wherever_it_lies(moved):
    # edge `moved` 2 ps late and the next one 1 ps late: DNL +0.5, -0.25 and -0.25 LSB
    delays = np.arange(20.125, 120, 0.25) * PS
    edges = (40.25 + 4 * np.arange(1, 17)) * PS
    edges[moved - 1] += 2 * PS
    edges[moved] += 1 * PS
    fit = tdc.transfer(delays, np.searchsorted(edges, delays, side="right"))
    np.testing.assert_allclose(fit.edges, edges, rtol=1e-12)
    assert fit.lsb == pytest.approx(4 * PS, rel=1e-9)
    assert measure.worst(fit.dnl) == pytest.approx(0.5, rel=1e-9)
    assert np.argmax(np.abs(fit.dnl)) == moved - 2


def test_non_monotonic_transfer():
    delays = np.arange(20, 120, 0.5) * PS
    codes = ideal_codes(delays, 40.25 * PS, 4 * PS)
    codes[np.flatnonzero(codes == 6)[0]] = 8
    assert not tdc.transfer(delays, codes).monotonic


def test_negative_delays_are_refused():
    delays = np.arange(20, 120, 0.5) * PS
    codes = ideal_codes(delays, 40.25 * PS, 4 * PS)
    with pytest.raises(MeasurementError, match="STOP precedes START"):
        tdc.transfer(-delays, codes[::-1])


def test_inverted_code_order_is_refused():
    delays = np.arange(20, 120, 0.5) * PS
    codes = ideal_codes(delays, 40.25 * PS, 4 * PS)
    with pytest.raises(MeasurementError, match="inverted"):
        tdc.transfer(delays, 16 - codes)


@pytest.mark.parametrize("window", [(45, 120), (20, 100)])
def test_sweep_missing_code_0_or_16_is_refused(window):
    delays = np.arange(*window, 0.5) * PS
    with pytest.raises(MeasurementError, match="not 0 to 16"):
        tdc.transfer(delays, ideal_codes(delays, 40.25 * PS, 4 * PS))


@pytest.mark.parametrize("codes", [[0, 16, 8.5], [0, 16, 17], [0, 16, -1], [0, 16, np.nan]])
def test_bad_codes_are_refused(codes):
    with pytest.raises(MeasurementError):
        tdc.transfer([30 * PS, 120 * PS, 60 * PS], codes)


# ------------------------------------------------------------------------------
# Whole records
# ------------------------------------------------------------------------------

def test_record_known_answer(tmp_path):
    values = tdc.sweep_figures(known_run(tmp_path))
    assert values["tdc_sweep_lsb_ps"] == pytest.approx(4.0, rel=1e-6)
    assert values["tdc_sweep_span_ps"] == pytest.approx(64.0, rel=1e-6)
    assert values["tdc_sweep_offset_ps"] == pytest.approx(40.5, rel=1e-6)
    assert values["tdc_sweep_monotonic"] == 1
    assert values["tdc_sweep_dnl_max_lsb"] == pytest.approx(0, abs=1e-4)
    assert values["tdc_sweep_q_held"] == 1
    assert values["tdc_sweep_q_settle_ns"] == pytest.approx(0.6, abs=1e-6)
    assert values["tdc_sweep_power_mw"] == pytest.approx(1.2, rel=1e-4)
    assert values["tdc_sweep_low_ps"] == pytest.approx(30.0)
    assert values["tdc_sweep_high_ps"] == pytest.approx(110.0)


def test_record_with_doubled_lsb(tmp_path):
    settings = {**SETTINGS, "sweep_high": 190 * PS}
    delays = fine_delays(settings["sweep_low"], settings["sweep_high"], settings["nfine"])
    values = tdc.sweep_figures(write_run(tmp_path, *record(delays, ideal_codes(delays, 40.5 * PS, 8 * PS),
                                                     settings=settings), settings=settings))
    assert values["tdc_sweep_lsb_ps"] == pytest.approx(8.0, rel=1e-6)
    assert values["tdc_sweep_span_ps"] == pytest.approx(128.0, rel=1e-6)


def test_record_non_monotonic(tmp_path):
    delays = fine_delays(SETTINGS["sweep_low"], SETTINGS["sweep_high"], SETTINGS["nfine"])
    codes = ideal_codes(delays, 40.5 * PS, 4 * PS)
    codes[np.flatnonzero(codes == 6)[0]] = 9
    assert tdc.sweep_figures(known_run(tmp_path, codes=codes))["tdc_sweep_monotonic"] == 0


@pytest.mark.parametrize("late", [81, 82])
def test_late_bit_clears_held_and_sets_settle(tmp_path, late):
    values = tdc.sweep_figures(known_run(tmp_path, late=(late,)))
    assert values["tdc_sweep_q_held"] == 0
    assert values["tdc_sweep_q_settle_ns"] == pytest.approx(1.1, abs=1e-6)


def test_short_conversions_do_not_set_the_output_timing(tmp_path):
    values = tdc.sweep_figures(known_run(tmp_path, late=(3, 70)))
    assert values["tdc_sweep_q_held"] == 1
    assert values["tdc_sweep_q_settle_ns"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("settle, expected", [(0.35 * NS, 0.4), (0.92 * NS, 1.0)])
def test_settle_on_the_grid(tmp_path, settle, expected):
    values = tdc.sweep_figures(known_run(tmp_path, settle=settle))
    assert values["tdc_sweep_q_settle_ns"] == pytest.approx(expected, abs=1e-6)
    assert values["tdc_sweep_q_held"] == 1


def test_late_bit_in_the_hold_pair(tmp_path):
    late = 2 * SETTINGS["nfine"] + 2
    values = tdc.sweep_figures(known_run(tmp_path, late=(late,), late_settle=3.0 * NS))
    assert values["tdc_sweep_q_held"] == 0
    assert values["tdc_sweep_q_settle_ns"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("current, expected", [((-0.5e-3, -1.5e-3), 1.2), ((-1.5e-3, -0.5e-3), 1.2),
                                               ((-2e-3, -2e-3), 2.4)])
def test_power_over_the_hold_pair_only(tmp_path, current, expected):
    assert tdc.sweep_figures(known_run(tmp_path, current=current))["tdc_sweep_power_mw"] == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

def test_swapped_start_and_stop_are_refused(tmp_path):
    delays = fine_delays(SETTINGS["sweep_low"], SETTINGS["sweep_high"], SETTINGS["nfine"])
    waves, grid = record(delays, ideal_codes(delays, 40.5 * PS, 4 * PS))
    waves[tdc.START], waves[tdc.STOP] = waves[tdc.STOP], waves[tdc.START]
    with pytest.raises(MeasurementError, match="START edges"):
        tdc.sweep_figures(write_run(tmp_path, waves, grid))


def test_lost_stop_is_refused(tmp_path):
    delays = fine_delays(SETTINGS["sweep_low"], SETTINGS["sweep_high"], SETTINGS["nfine"])
    delays[-1] = 2.0 * NS
    waves, grid = record(delays, ideal_codes(np.minimum(delays, 100 * PS), 40.5 * PS, 4 * PS))
    with pytest.raises(MeasurementError, match="no room"):
        tdc.sweep_figures(write_run(tmp_path, waves, grid))


def test_wrong_conversion_count_is_refused(tmp_path):
    delays = fine_delays(SETTINGS["sweep_low"], SETTINGS["sweep_high"], SETTINGS["nfine"])
    waves, grid = record(delays, ideal_codes(delays, 40.5 * PS, 4 * PS))
    with pytest.raises(MeasurementError, match="START edges"):
        tdc.sweep_figures(write_run(tmp_path, waves, grid, conversions=len(delays) - 1))


@pytest.mark.parametrize("name", [tdc.WAVEFORMS, tdc.SWEEP])
def test_missing_table_is_refused(tmp_path, name):
    known_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        tdc.sweep_figures(tmp_path)


@pytest.mark.parametrize("name", [tdc.WAVEFORMS, tdc.SWEEP])
def test_empty_table_is_refused(tmp_path, name):
    known_run(tmp_path)
    (tmp_path / name).write_text("")
    with pytest.raises(MeasurementError):
        tdc.sweep_figures(tmp_path)


@pytest.mark.parametrize("name, damage", [
    (tdc.WAVEFORMS, lambda text: text.replace("e-", "x-", 1).replace("\n1", "\nx", 1)),
    (tdc.WAVEFORMS, lambda text: "\n".join(text.split("\n")[:len(text.split("\n")) // 2] + ["1.0 2.0"])),
    (tdc.SWEEP, lambda text: text.replace("vsup", "supply")),
    (tdc.SWEEP, lambda text: text.split("\n")[0] + "\n1.2 8e-9 2.5e-9\n"),
    (tdc.SWEEP, lambda text: text.replace("\n1.2 ", "\nabc ")),
])
def test_garbled_table_is_refused(tmp_path, name, damage):
    known_run(tmp_path)
    path = tmp_path / name
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasurementError):
        tdc.sweep_figures(tmp_path)


def test_missing_vector_is_refused(tmp_path):
    delays = fine_delays(SETTINGS["sweep_low"], SETTINGS["sweep_high"], SETTINGS["nfine"])
    waves, grid = record(delays, ideal_codes(delays, 40.5 * PS, 4 * PS))
    with pytest.raises(MeasurementError, match="q15"):
        tdc.sweep_figures(write_run(tmp_path, waves, grid, names=[name for name in waves if name != tdc.BITS[15]]))


# ------------------------------------------------------------------------------
# Arbiter names
# ------------------------------------------------------------------------------

def test_bits_map_to_the_arbiters_of_the_cell():
    # Q[2j] comes from xrise[j] at node 2j + 1, Q[2j + 1] from xfall[j] at node 2j + 2
    assert [tdc.arbiter_of_bit(bit) for bit in (0, 1, 2, 14, 15)] == [
        "xdut.xrise[0]", "xdut.xfall[0]", "xdut.xrise[1]", "xdut.xrise[7]", "xdut.xfall[7]"]
    assert tdc.SLOW_INPUT[3] == "v(xdut.xfall[1].sb)" and tdc.FAST_INPUT[3] == "v(xdut.xfall[1].fb)"
