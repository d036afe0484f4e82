# ==============================================================================
# test_dco.py : DCO characterisation on known tables
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from arlinq import dco
from arlinq.measure import MeasurementError, Waveforms

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "dco_known"
MHZ   = 1e6
NS    = 1e-9

_spec = importlib.util.spec_from_file_location("dco_known", CASES / "dco_known.py")
known = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(known)


# ------------------------------------------------------------------------------
# A made-up DCO for the characterisation flow
# ------------------------------------------------------------------------------
# Every band is a parabola in FINE, so a parabola through any window gives its
# slope exactly: f = BASE(band) + slope * code + curve * code^2.

class Bank:
    def __init__(self, slope=0.36e6, curve=400.0, base=5.5e9, step=40e6):
        self.slope, self.curve, self.base, self.step = slope, curve, base, step
        self.decks = []

    def frequency(self, band, fine):
        return self.base + self.step * band - 2e4 * band ** 2 + self.slope * fine + self.curve * fine ** 2

    def local(self, band, fine):
        return self.slope + 2 * self.curve * fine

    def run_deck(self, folder, corner, load, plan, startup=False):
        self.decks.append((Path(folder).name, load, [(run.band, run.fine) for run in plan], startup))
        runs = [dco.Run(run.band, run.fine, self.frequency(run.band, run.fine), 0.42, 5e-3 + 1e-5 * run.fine,
                        1.2 + 1e-4 * run.band) for run in plan]
        return runs, (3.2 if startup else float("nan"))


def nearest(bank, target, codes):
    frequency = np.array([bank.frequency(*code) for code in codes])
    return codes[int(np.argmin(np.abs(frequency - target)))]


@pytest.fixture
def bank(monkeypatch):
    made = Bank()
    monkeypatch.setattr(dco, "run_deck", made.run_deck)
    return made


@pytest.mark.parametrize("load", ["none", "divider"])
def test_search_finds_band_preset_and_local_slope(bank, tmp_path, load):
    table = dco.characterise(tmp_path, fcw=25.125, load=load)
    target = 2 * 25.125 * 125e6
    band = nearest(bank, target, [(band, 128) for band in range(dco.BANDS)])[0]
    preset = nearest(bank, target, [(band, code) for code in range(256)])[1]

    assert (table.band, table.preset) == (band, preset)
    assert table.slope == pytest.approx(bank.local(band, preset), rel=1e-6)
    assert table.slope != pytest.approx((bank.frequency(band, 255) - bank.frequency(band, 0)) / 255, rel=0.02)
    assert table.startup_gain == 3.2
    assert np.isnan(table.band_low).all() and np.isnan(table.band_high).all()
    assert table.band_middle[band] == pytest.approx(bank.frequency(band, 128), rel=1e-12)
    assert all(deck[1] is dco.LOADS[load] for deck in bank.decks)
    assert [deck[3] for deck in bank.decks].count(True) == 1

    # the last fine window is centred within REFINE_CODES of the preset
    final = dco.slope_codes(preset)
    assert set(final) <= set(table.fine_codes.astype(int))
    assert len(bank.decks) <= 6


def test_preset_estimate_off_by_a_third_reruns_the_window(monkeypatch, tmp_path):
    made = Bank(slope=0.27e6, curve=0.0)
    monkeypatch.setattr(dco, "run_deck", made.run_deck)
    table = dco.characterise(tmp_path)
    fine_decks = [deck for deck in made.decks if deck[0].startswith("fine")]
    assert len(fine_decks) == 2
    assert table.slope == pytest.approx(0.27e6, rel=1e-9)
    first, second = ({code for _, code in deck[2]} for deck in fine_decks)
    assert not first & second
    assert set(dco.slope_codes(table.preset)) <= first | second == set(table.fine_codes.astype(int))


def test_every_band_runs_both_ends_and_reads_table_back(bank, tmp_path):
    table = dco.characterise(tmp_path, every_band=True)
    first = bank.decks[0]
    assert first[0] == "bands" and first[3] is True
    assert sorted(first[2]) == sorted((band, code) for band in range(dco.BANDS) for code in (0, 255))
    assert table.band_low == pytest.approx([bank.frequency(band, 0) for band in range(dco.BANDS)], rel=1e-12)
    assert table.band_high == pytest.approx([bank.frequency(band, 255) for band in range(dco.BANDS)], rel=1e-12)

    back = dco.read_table(tmp_path)
    for name in dco.DcoTable._fields:
        assert np.allclose(getattr(back, name), getattr(table, name), rtol=1e-11, equal_nan=True), name
    assert back.vmax == pytest.approx(1.2 + 1e-4 * 31, abs=1e-12)
    assert back.power == pytest.approx(5e-3 + 1e-5 * 255, abs=1e-15)


def test_unknown_load_fails(bank, tmp_path):
    with pytest.raises(MeasurementError, match="nokit"):
        dco.characterise(tmp_path, load="nokit")


# ------------------------------------------------------------------------------
# Fine slope
# ------------------------------------------------------------------------------

def test_local_slope_of_known_bank():
    codes = np.array(known.RUN_CODES)
    local = dco.fine_local(codes, known.bank(codes), known.TARGET)
    assert local.preset == known.PRESET
    assert local.slope / MHZ == pytest.approx(known.SLOPE / MHZ, abs=1e-6)
    assert local.frequency == pytest.approx(known.TARGET - known.SLOPE / 3, abs=1.0)


def test_local_slope_is_taken_at_the_preset_not_the_window_centre():
    codes = np.array(known.RUN_CODES) + 6
    local = dco.fine_local(codes, known.bank(codes), known.TARGET)
    assert local.preset == known.PRESET
    assert local.slope / MHZ == pytest.approx(known.SLOPE / MHZ, abs=1e-6)


def test_doubled_bank_gives_double_slope_and_another_preset():
    codes = np.array(known.RUN_CODES)
    frequencies = known.TARGET + 2 * (known.bank(codes) - known.TARGET)
    local = dco.fine_local(codes, frequencies, known.TARGET)
    assert local.slope / MHZ == pytest.approx(2 * known.SLOPE / MHZ, abs=1e-6)


def test_codes_in_any_order_give_the_same_slope():
    codes = np.array(known.RUN_CODES)
    order = np.array([3, 0, 4, 2, 1])
    local = dco.fine_local(codes[order], known.bank(codes)[order], known.TARGET)
    assert (local.preset, local.slope / MHZ) == pytest.approx((known.PRESET, known.SLOPE / MHZ), abs=1e-6)


def test_codes_against_the_wrong_frequencies_fail():
    codes = np.array(known.RUN_CODES)
    with pytest.raises(MeasurementError, match="does not rise"):
        dco.fine_local(codes[::-1], known.bank(codes), known.TARGET)


@pytest.mark.parametrize("damage", ["nan", "short", "twice", "outside"])
def test_unusable_fine_runs_fail(damage):
    codes = np.array(known.RUN_CODES, dtype=float)
    frequencies = known.bank(codes)
    target = known.TARGET
    if damage == "nan":
        frequencies[2] = np.nan
    elif damage == "short":
        codes, frequencies = codes[:2], frequencies[:2]
    elif damage == "twice":
        codes[1] = codes[0]
    else:
        target = known.bank(200)
    with pytest.raises(MeasurementError):
        dco.fine_local(codes, frequencies, target)


@pytest.mark.parametrize("centre, codes", [(99, [83, 91, 99, 107, 115]), (3, [0, 8, 16, 24, 32]),
                                           (250, [223, 231, 239, 247, 255])])
def test_slope_window_stays_inside_the_bank(centre, codes):
    assert dco.slope_codes(centre) == codes


def test_next_centre_steps_along_the_line_outside_the_window():
    codes = [83, 91, 99, 107, 115]
    frequencies = 6.2e9 + 0.4e6 * np.array(codes)
    assert dco.next_centre(codes, frequencies, 6.2e9 + 0.4e6 * 140) == 140
    assert dco.next_centre(codes, frequencies, 6.2e9 + 0.4e6 * 95.2) == 95


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_band_in_either_order(reverse):
    measured = {0: 5.5e9, 17: 6.270e9, 18: 6.290e9, 31: 6.9e9}
    if reverse:
        measured = dict(reversed(list(measured.items())))
    assert dco.nearest_band(measured, 6.281e9) == 18
    assert dco.nearest_band(measured, 6.279e9) == 17


def test_middle_runs_start_at_the_chord_pair_and_extend_towards_the_target():
    low = 5.5e9 + 40e6 * np.arange(dco.BANDS)
    high = low + 100e6
    target = low[20] + 45e6                  # chord middles of bands 19 and 20 lie either side
    assert dco.middle_bands(low, high, {}, target) == [19, 20]
    assert dco.middle_bands(low, high, {19: target + 1e6, 20: target + 30e6}, target) == [18]
    assert dco.middle_bands(low, high, {19: target - 30e6, 20: target - 1e6}, target) == [21]
    assert dco.middle_bands(low, high, {19: target - 10e6, 20: target + 30e6}, target) == []
    assert dco.middle_bands(low, high, {0: low[0] + 10e6, 1: low[1] + 10e6}, low[0]) == []


def test_middle_runs_fail_without_a_band_or_with_a_hole():
    low = 5.5e9 + 40e6 * np.arange(dco.BANDS)
    with pytest.raises(MeasurementError, match="no band reaches"):
        dco.middle_bands(low, low + 100e6, {}, 8e9)
    low[4] = np.nan
    with pytest.raises(MeasurementError, match="missing"):
        dco.middle_bands(low, low + 100e6, {}, 6.28e9)


@pytest.mark.parametrize("curve, fcw", [(400.0, 25.125), (1500.0, 25.125), (1500.0, 24.6), (0.0, 25.5)])
def test_every_band_and_search_choose_the_same_band_and_preset(monkeypatch, tmp_path, curve, fcw):
    made = Bank(curve=curve, slope=0.42e6 - curve * 255)
    monkeypatch.setattr(dco, "run_deck", made.run_deck)
    every = dco.characterise(tmp_path / "every", fcw=fcw, every_band=True)
    search = dco.characterise(tmp_path / "search", fcw=fcw)
    target = 2 * fcw * 125e6
    band = nearest(made, target, [(band, 128) for band in range(dco.BANDS)])[0]
    assert every.band == search.band == band
    assert every.preset == search.preset == nearest(made, target, [(band, code) for code in range(256)])[1]
    assert every.slope == pytest.approx(made.local(band, every.preset), rel=1e-6)


def test_nearest_band_takes_the_lower_band_on_a_tie():
    assert dco.nearest_band({18: 6.29e9, 17: 6.27e9}, 6.28e9) == 17


@pytest.mark.parametrize("target", [6.28125e9, 5.61e9, 6.84e9])
def test_search_brackets_the_target_in_few_decks(target):
    bank = Bank()
    measured, decks = {}, 0
    assert dco.next_bands(measured, target) == [0, 31]
    while wanted := dco.next_bands(measured, target):
        assert all(band not in measured for band in wanted)
        measured.update((band, bank.frequency(band, 128)) for band in wanted)
        decks += 1
    assert decks <= 3
    assert dco.nearest_band(measured, target) == nearest(bank, target, [(band, 128) for band in range(32)])[0]


def test_search_ends_when_the_target_is_off_the_bank():
    assert dco.next_bands({0: 5.5e9, 31: 6.9e9}, 7.0e9) == []
    with pytest.raises(MeasurementError, match="rise with BAND"):
        dco.next_bands({0: 6.9e9, 31: 5.5e9}, 6.28e9)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_known_run_folder():
    runs = dco.measure_runs(KNOWN / "runs")
    assert [(run.band, run.fine) for run in runs] == [(known.BAND, code) for code in known.RUN_CODES[:3]]
    for run in runs:
        assert run.frequency / MHZ == pytest.approx(known.bank(run.fine) / MHZ, abs=1e-6)
        assert run.swing == pytest.approx(known.SWING / 2, abs=1e-3)
        assert run.power * 1e3 == pytest.approx(-known.CURRENT * known.VDD * 1e3, abs=1e-9)
        assert run.vmax == pytest.approx(known.VDD + known.SWING / 2 - known.LEVEL, abs=1e-3)


def copy_runs(tmp_path):
    return Path(shutil.copytree(KNOWN / "runs", tmp_path / "runs"))


def test_code_lines_that_disagree_with_the_plan_fail(tmp_path):
    folder = copy_runs(tmp_path)
    path = folder / dco.CODES_FILE
    path.write_text(path.read_text().replace(f" {known.BAND} 91 ", f" {known.BAND} 90 "))
    with pytest.raises(MeasurementError, match="FINE 91"):
        dco.measure_runs(folder)


def test_divider_that_stops_fails(tmp_path):
    frequency = float(known.bank(99))
    folder = known.write_runs(tmp_path / "good", [(known.BAND, 99, frequency, 10)], divided=True)
    assert dco.measure_runs(folder)[0].frequency == pytest.approx(frequency, rel=1e-9)

    waves = dco.measure.read_wrdata(folder / dco.WAVE_FILE.format(0))
    values = waves.values.copy()
    values[waves.names.index("v(ip)"), waves.time > 0.8 * NS] = known.VDD - 0.3
    values[waves.names.index("v(in)"), waves.time > 0.8 * NS] = known.VDD - 0.3
    columns = {name: values[index] for index, name in enumerate(waves.names)}
    known.write_wrdata(folder / dco.WAVE_FILE.format(0), waves.time, columns)
    with pytest.raises(MeasurementError, match="divider"):
        dco.measure_runs(folder)


@pytest.mark.parametrize("damage", ["missing", "header", "nan", "bytes", "truncated"])
def test_garbled_run_folder_fails(tmp_path, damage):
    folder = copy_runs(tmp_path)
    codes, wave = folder / dco.CODES_FILE, folder / dco.WAVE_FILE.format(1)
    if damage == "missing":
        wave.unlink()
    elif damage == "header":
        codes.write_text(codes.read_text().replace("periods", "cycles"))
    elif damage == "nan":
        codes.write_text(codes.read_text().replace(" 10\n", " nan\n", 1))
    elif damage == "bytes":
        codes.write_bytes(codes.read_bytes() + b"\xff\xfe 2 1\n")
    else:
        lines = wave.read_text().splitlines()
        wave.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    with pytest.raises(MeasurementError):
        dco.measure_runs(folder)


def test_exchanged_tank_keeps_frequency():
    frequency = 6.25e9
    time, columns = known.waveform(frequency, 20, 0, 0, swap=True)
    names = tuple(columns)
    waves = Waveforms(time, np.array([columns[name] for name in names]), names)
    found = dco.segment_frequency(time, dco.tank_signal(waves), known.SETTLE, time[-1], 20)
    assert found == pytest.approx(frequency, rel=1e-9)


def test_short_window_is_a_failed_run():
    time, columns = known.waveform(6.25e9, 14, 0, 0)
    signal = columns["v(tankp)"] - columns["v(tankn)"]
    assert np.isnan(dco.segment_frequency(time, signal, known.SETTLE, known.SETTLE + 10 / 6.25e9, 14))


# ------------------------------------------------------------------------------
# Start-up gain
# ------------------------------------------------------------------------------

def test_startup_gain_of_known_tank():
    assert dco.startup_gain(KNOWN / dco.STARTUP_FILE) == pytest.approx(known.startup_gain(), rel=1e-6)
    assert known.startup_gain() == pytest.approx(3.25, abs=1e-12)


def test_startup_gain_follows_gm(tmp_path):
    path = tmp_path / dco.STARTUP_FILE
    known.write_startup(path)
    text = path.read_text().splitlines()
    gm = f"{known.CORE_GM:.12e}"
    path.write_text("\n".join([text[0]] + [line.replace(gm, f"{known.CORE_GM / 2:.12e}") for line in text[1:]]))
    # halving the recorded gm while the tank keeps its admittance halves G_tank's share
    tank = known.TANK_G - known.CORE_GM / 2 + known.CORE_GM / 4
    assert dco.startup_gain(path) == pytest.approx((known.CORE_GM / 4) / tank, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "column", "nan", "bytes", "flat", "gm"])
def test_garbled_startup_fails(tmp_path, damage):
    path = tmp_path / dco.STARTUP_FILE
    known.write_startup(path)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text("\n".join([lines[0].replace(" core_gm", "")] + [line.rsplit(" ", 1)[0] for line in lines[1:]]))
    elif damage == "nan":
        path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:]))
    elif damage == "bytes":
        path.write_bytes(path.read_bytes()[:200] + b"\x80\x81" + path.read_bytes()[200:])
    elif damage == "flat":
        path.write_text("\n".join(lines[:40]))        # up to 3.4 GHz, below resonance
    else:
        path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0] + " 0.0"] + lines[6:]))
    with pytest.raises(MeasurementError):
        dco.startup_gain(path)


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

def test_known_table_reads_back():
    table = dco.read_table(KNOWN / "table")
    made = known.known_table()
    assert (table.band, table.preset) == (known.BAND, known.PRESET)
    assert table.slope / MHZ == pytest.approx(known.SLOPE / MHZ, abs=1e-9)
    assert table.band_low == pytest.approx(made.band_low, rel=1e-12)
    assert np.isnan(table.band_middle).all()
    assert table.fine_codes.tolist() == list(known.RUN_CODES)


def copy_table(tmp_path):
    shutil.copy(KNOWN / "table" / dco.TABLE_FILE, tmp_path / dco.TABLE_FILE)
    return tmp_path / dco.TABLE_FILE


@pytest.mark.parametrize("old, new", [
    ("slope = ", "gain = "),                 # a value missing by name
    ("preset = 99", "preset = 99.5"),
    ("preset = 99", "preset = 300"),
    ("startup_gain = 3.25", "startup_gain = nan"),
    ("vmax = 1.23", "vmax = inf"),
    ("band low high middle", "band low high"),
    ("fine frequency", "fine"),
    ("\n3 ", "\n4 "),                        # band rows out of order
    ("\n99 ", "\n99 x"),
    ("\n91 ", "\n91.5 "),
    ("\n107 ", "\n83 "),                     # fine codes out of order
    ("\n107 6", "\n107 nan\n#"),
])
def test_garbled_table_fails(tmp_path, old, new):
    path = copy_table(tmp_path)
    text = path.read_text()
    if new.startswith("\n107 nan"):
        old, new = f"\n107 {known.bank(107):.12g}", "\n107 nan"
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        dco.read_table(tmp_path)


def test_missing_or_binary_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        dco.read_table(tmp_path)
    copy_table(tmp_path).write_bytes(b"band = 18\n\xff\xfe\xfd\n")
    with pytest.raises(MeasurementError, match="not a text file"):
        dco.read_table(tmp_path)


def test_short_fine_table_fails(tmp_path):
    path = copy_table(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasurementError, match="fewer than 3"):
        dco.read_table(tmp_path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_known_table():
    made = known.known_table()
    values = dco.figures(made)
    high = made.band_high
    reach = (high >= 6.1e9) & (made.band_low <= 6.4e9)
    assert values["band_low_ghz"] == pytest.approx(5.51, abs=1e-9)
    assert values["band_high_ghz"] == pytest.approx((5.51e9 + 31 * 40e6 + 102e6) / 1e9, abs=1e-9)
    assert values["band_overlap_pct"] == pytest.approx(100 * 62 / 102, abs=1e-9)
    assert values["band_monotonic"] == 1
    assert values["fine_lsb_mhz"] == pytest.approx(102 / 255, abs=1e-9)
    assert np.count_nonzero(reach) > 1
    assert values["dco_fine_slope_mhz"] == pytest.approx(0.404, abs=1e-9)
    assert (values["dco_preset_band"], values["dco_preset_fine"]) == (18, 99)
    assert values["dco_startup_gain"] == pytest.approx(3.25, abs=1e-9)
    assert values["dco_vmax_v"] == pytest.approx(1.23, abs=1e-12)
    assert values["dco_power_mw"] == pytest.approx(5.5, abs=1e-9)
    assert values["dco_swing_v"] == pytest.approx(0.42, abs=1e-12)
    assert values["fine_monotonic"] == 1
    assert values["dco_failed_runs"] == 0


def test_figures_of_a_loop_table_leave_out_the_band_rows():
    made = known.known_table()._replace(band_low=np.full(dco.BANDS, np.nan), band_high=np.full(dco.BANDS, np.nan))
    values = dco.figures(made)
    assert "band_low_ghz" not in values and "band_overlap_pct" not in values
    assert values["dco_fine_slope_mhz"] == pytest.approx(0.404, abs=1e-9)


@pytest.mark.parametrize("narrow_band, upper", [(3, False), (27, False), (3, True), (27, True)])
def test_overlap_uses_least_pair_and_narrower_band(narrow_band, upper):
    low = 5.6e9 + 40e6 * np.arange(dco.BANDS)
    high = low + 100e6
    # band narrow_band loses 20 MHz at its top (it is the lower band of the least
    # pair) or at its bottom (it is the upper band), and that pair overlaps by 50%
    if upper:
        low[narrow_band] += 20e6
    else:
        high[narrow_band] -= 20e6
    assert dco.band_figures(low, high)["band_overlap_pct"] == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("band", [1, 30])
def test_band_order_fault_is_caught(band):
    low = 5.6e9 + 40e6 * np.arange(dco.BANDS)
    low[band] = low[band - 1] - 1e6
    assert dco.band_figures(low, low + 100e6)["band_monotonic"] == 0


def test_dead_band_end_fails_its_rows():
    made = known.known_table()
    low = made.band_low.copy()
    low[4] = np.nan
    values = dco.figures(made._replace(band_low=low))
    assert values["dco_failed_runs"] == 1
    assert np.isnan(values["band_low_ghz"]) and np.isnan(values["band_overlap_pct"])


def test_falling_fine_run_clears_monotonic():
    made = known.known_table()
    frequencies = made.fine_frequencies.copy()
    frequencies[[1, 2]] = frequencies[[2, 1]]
    assert dco.figures(made._replace(fine_frequencies=frequencies))["fine_monotonic"] == 0


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def stress_waves(peaks):
    """Nodes at 0 V with the given (node, value) peaks, each in its own sample."""
    time = np.linspace(0, 1 * NS, 11)
    names, values = [], []
    for node in dco.STRESS_NODES:
        level = np.zeros_like(time)
        for sample, (peak_node, value) in enumerate(peaks, start=2):
            if peak_node == node:
                level[sample:] = value
        names.append(f"v({node})")
        values.append(level)
    return Waveforms(time, np.array(values), tuple(names))


@pytest.mark.parametrize("peaks, expected", [
    ([("tankp", 1.3), ("fine3", -1.1)], 1.3),               # TANKP - TANKN, TANKP - TAIL
    ([("tankp", 1.1), ("fine3", -1.3)], 1.3),               # VAR_P - FINE[3]
    ([("xdco.band_n[4]", 0.6), ("xdco.cap_n[4]", -0.8)], 1.4),
    ([("xdco.vb_tail", -1.45)], 1.45),                      # TAIL - VB_TAIL
])
def test_stress_known_nodes(peaks, expected):
    assert dco.stress(stress_waves(peaks)) == pytest.approx(expected, abs=1e-12)


def test_stress_needs_every_node():
    waves = stress_waves([])
    waves = Waveforms(waves.time, waves.values[1:], waves.names[1:])
    with pytest.raises(MeasurementError):
        dco.stress(waves)


# ------------------------------------------------------------------------------
# Full sweep and command line
# ------------------------------------------------------------------------------

def test_sweep_difference_from_the_short_slope(bank, tmp_path):
    short = dco.characterise(tmp_path / "alone")
    values = dco.sweep(tmp_path)
    band, preset = short.band, short.preset
    assert values["dco_sweep_slope_mhz"] == pytest.approx(bank.local(band, preset) / MHZ, abs=1e-6)
    assert values["dco_sweep_gain_diff_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["dco_sweep_lsb_min_mhz"] == pytest.approx((bank.frequency(band, 1) - bank.frequency(band, 0)) / MHZ,
                                                            abs=1e-6)
    assert values["dco_sweep_monotonic"] == 1


def test_sweep_reports_a_short_slope_that_is_5_percent_high(bank, tmp_path, monkeypatch):
    characterise = dco.characterise

    def high(*arguments, **options):
        table = characterise(*arguments, **options)
        return table._replace(slope=table.slope * 1.05)

    monkeypatch.setattr(dco, "characterise", high)
    values = dco.sweep(tmp_path)
    assert values["dco_sweep_gain_diff_pct"] == pytest.approx(100 * (1 / 1.05 - 1), abs=1e-6)


def test_main_prints_figures_of_a_table(capsys):
    assert dco.main([str(KNOWN / "table")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "dco_fine_slope_mhz = 0.404" in lines
    assert any(line.startswith("band_overlap_pct = ") for line in lines)


def test_main_fails_on_missing_folder(tmp_path, capsys):
    assert dco.main([str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out.startswith("Error:")


# ------------------------------------------------------------------------------
# Deck bodies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("load", ["none", "divider"])
def test_body_holds_every_run_and_its_code_table(tmp_path, load):
    plan = dco.band_plan([3]) + dco.fine_plan(18, [99, 107])
    body = dco.write_body(tmp_path, dco.LOADS[load], plan, startup=True).read_text()
    assert "@" not in body.replace(dco.CORE_GM, "")
    assert body.index("ac lin 601") < body.index("tran ")
    assert body.count("tran ") == 3 and body.count("destroy all") == 4
    assert ("v(ip) v(in)" in body) == (load == "divider")
    # FINE 99 sets bits 0, 1, 5 and 6 only
    run = body[body.index("echo run 1:"):body.index("echo run 2:")]
    high = {int(line.split()[1][5:]) for line in run.splitlines() if line.startswith("alter vfine") and "supply" in line}
    assert high == {0, 1, 5, 6}
    codes = dco.read_codes(tmp_path / dco.CODES_FILE)
    assert codes["periods"].tolist() == [dco.BAND_PERIODS, dco.FINE_PERIODS, dco.FINE_PERIODS]
    assert codes["stop"].tolist() == [dco.LOADS[load].band_stop] + [dco.LOADS[load].fine_stop] * 2
