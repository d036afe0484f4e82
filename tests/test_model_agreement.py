# ==============================================================================
# test_model_agreement.py : model against settling run on known trajectories
# ==============================================================================

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arlinq import settle
from arlinq.measure import MeasurementError
from arlinq.model import agreement, analog, loop
from arlinq.model.logic import fcw_word, g_word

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
    found = settle.settling(run, run, np.zeros(100), np.ones(100))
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
        agreement.relative(phase[:31])


# ------------------------------------------------------------------------------
# The rows' model from a run's own tables
# ------------------------------------------------------------------------------

CASES  = Path(__file__).resolve().parent / "cases"
BLOCKS = CASES / "model_blocks"

_spec = importlib.util.spec_from_file_location("model_blocks", CASES / "model_blocks.py")
known = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(known)


def band_search(folder):
    """A copy of the known tables whose DCO table holds no band ends, as a band search leaves it."""
    copy = Path(shutil.copytree(BLOCKS, folder / "blocks"))
    known.drop_band_ends(copy)
    return copy


def presets_for(parameters, lock_cycles=16):
    """Presets of a run locked at the known preset code, with G and the norms from the tables."""
    band, fine = parameters.fine_band, 86
    fcw = fcw_word(parameters.frequency(band, fine) / (2 * parameters.reference_hz))
    return {"FCW": fcw, "BAND": band, "FINE": fine, "G": g_word(loop.true_g(parameters, fcw / 65536)), "GEAR": 1,
            "DCO_NORM": round(128 * parameters.reference_hz / parameters.fine_lsb),
            "TDC_NORM": loop.tdc_norm(parameters, fcw / 65536), "START_CYCLES": 3, "LOCK_CYCLES": lock_cycles}


@pytest.fixture
def tables(tmp_path):
    folder = band_search(tmp_path)
    parameters = analog.parameters_from_blocks(folder)
    return folder, parameters, presets_for(parameters)


def test_settings_as_the_logic_got_them(tables):
    _, _, presets = tables
    made = agreement.settings(presets)
    assert (made.fcw, made.band_preset, made.fine_preset, made.g_preset) == \
        (presets["FCW"], 14, 86, presets["G"])
    assert made.gear_preset and made.start_cycles == 3 and made.lock_cycles == 16
    with pytest.raises(MeasurementError, match="LOCK_CYCLES"):
        agreement.settings({name: value for name, value in presets.items() if name != "LOCK_CYCLES"})


def test_a_run_made_by_the_model_agrees_with_it(tables):
    folder, parameters, presets = tables
    run = agreement.model_run(parameters, agreement.settings(presets), 90, 0.61).phase
    figures, _ = agreement.from_tables(folder, presets, run, 20)
    assert abs(figures["agreement_start_miss_ui"]) <= agreement.START_MATCH
    assert figures["agreement_pct"] < 0.01
    assert figures["agreement_cycles"] == 37
    lsb = parameters.tdc_lsb * presets["FCW"] / 65536 * parameters.reference_hz
    assert figures["agreement_floor_pct"] == pytest.approx(100 * lsb / abs(run[0]))


def test_a_wrong_scale_in_the_tables_moves_the_figure(tables):
    folder, parameters, presets = tables
    run = agreement.model_run(parameters, agreement.settings(presets), 90, 0.61).phase
    path = folder / "tdc" / "tdc_table.txt"
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(("threshold_", "bit_")):
            words[1] = f"{float(words[1]) * 1.5:.9e}"
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    figures, _ = agreement.from_tables(folder, presets, run, 20)
    assert figures["agreement_pct"] > 5


def test_the_start_is_matched_to_the_runs_first_error(tables):
    _, parameters, presets = tables
    for first in (-0.15, -0.11, 0.12):
        model, miss = agreement.matched_run(parameters, agreement.settings(presets), first, 90)
        assert abs(model.phase[0] - first) == pytest.approx(abs(miss))
        assert abs(miss) < 0.5 * parameters.tdc_lsb * presets["FCW"] / 65536 * parameters.reference_hz


def test_pull_in_counts_the_cycles_before_the_final_window(tables):
    _, parameters, presets = tables
    logic = agreement.settings(presets)
    cycles = agreement.pull_in(parameters, logic, -0.15, 200)
    model, _ = agreement.matched_run(parameters, logic, -0.15, 200)
    lock = np.flatnonzero(model.trace.lock[3:] > 0)[0]
    assert cycles == lock - 15
    longer = agreement.settings({**presets, "LOCK_CYCLES": 32})
    assert agreement.pull_in(parameters, longer, -0.15, 200) == cycles
    with pytest.raises(MeasurementError, match="no lock"):
        agreement.pull_in(parameters, agreement.settings({**presets, "LOCK_CYCLES": 255}), -0.15, 200)


def test_from_tables_refuses_codes_it_did_not_convert_and_a_short_run(tables):
    folder, _, presets = tables
    run = decay(90)
    with pytest.raises(MeasurementError, match="did not convert"):
        agreement.from_tables(folder, presets, run, 20, codes_used=[3, 4, 25])
    with pytest.raises(MeasurementError):
        agreement.from_tables(folder, presets, run[:20], 10)
    (folder / "counter" / "counter_table.txt").unlink()
    with pytest.raises(MeasurementError):
        agreement.from_tables(folder, presets, run, 20)
