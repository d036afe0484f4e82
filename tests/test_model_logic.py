# ==============================================================================
# test_model_logic.py : loop logic model against the RTL
# ==============================================================================

import dataclasses
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from arlinq.model.logic import (LogicOutputs, LogicSettings, LoopLogic, LoopRegisters, fcw_from_word,
                                fcw_word, g_from_word, g_word, ui_from_word, ui_word)

ROOT    = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "tests" / "cases" / "logic_lockstep_tb.sv"
RTL     = ROOT / "rtl" / "arlinq_loop.sv"

F_REF   = 125e6
K_FINE  = 0.4e6
LSB     = 4e-12
STEP    = 24.5e-12
FCW     = 25.125
SEED    = 20261221

PARAMETER_NAMES = {
    "d_offset":       "D_OFFSET",
    "start_cycles":   "START_CYCLES",
    "alpha_track":    "ALPHA_TRACK",
    "rho_track":      "RHO_TRACK",
    "alpha_acquire":  "ALPHA_ACQUIRE",
    "rho_acquire":    "RHO_ACQUIRE",
    "integral_limit": "INTEGRAL_LIMIT",
    "lock_window":    "LOCK_WINDOW",
    "gear_reversals": "GEAR_REVERSALS",
    "gear_run_clear": "GEAR_RUN_CLEAR",
    "g_step_coarse":  "G_STEP_COARSE",
    "g_step_fine":    "G_STEP_FINE",
    "g_block":        "G_BLOCK",
    "near_integer":   "NEAR_INTEGER",
    "lfsr_seed":      "LFSR_SEED",
}


# ------------------------------------------------------------------------------
# Presets and inputs
# ------------------------------------------------------------------------------

def presets(fcw=FCW, **changes):
    period = 1.0 / (fcw * F_REF)
    values = dict(fcw=fcw_word(fcw), band_preset=12, fine_preset=130, g_preset=g_word(period / STEP),
                  gear_preset=False, dco_norm=round(64 * F_REF / (K_FINE / 2)),
                  tdc_norm=round(LSB / period * 65536))
    values.update(changes)
    return LogicSettings(**values)


def thermometer(level):
    return (1 << level) - 1


def johnson(count):
    count %= 16
    return thermometer(count) if count <= 8 else (0xFF << (count - 8)) & 0xFF


def random_inputs(rng, cycles, ref_ok=None):
    steps = []
    for cycle in range(cycles):
        tdc_q = thermometer(int(rng.integers(0, 17))) if rng.random() < 0.8 else int(rng.integers(0, 1 << 16))
        count = johnson(int(rng.integers(0, 16))) if rng.random() < 0.9 else int(rng.integers(0, 256))
        early = bool(rng.integers(0, 2))
        steps.append((tdc_q, count, early, True if ref_ok is None else bool(ref_ok[cycle])))
    return steps


# The count follows the expected count and the TDC stays within a level of
# mid-scale, so the phase error is the DTC residue and a level at most.
def following_inputs(settings, rng, cycles):
    model = LoopLogic(settings)
    steps = []
    for _ in range(cycles):
        step = (thermometer(8 + int(rng.integers(-1, 2))), johnson(model.registers.count_expected), True, True)
        model.clock(*step)
        steps.append(step)
    return steps


def snapshot(model):
    return model.outputs() + dataclasses.astuple(model.registers)


def run_model(settings, steps, logic=LoopLogic):
    model = logic(settings)
    rows = [snapshot(model)]
    for step in steps:
        model.clock(*step)
        rows.append(snapshot(model))
    return rows


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def case_random():
    return presets(), random_inputs(np.random.default_rng(SEED), 400)


def case_random_extreme():
    settings = presets(31.99, g_preset=500, gear_preset=True, dco_norm=0xFFFF, tdc_norm=0xFFFF, fine_preset=3)
    return settings, random_inputs(np.random.default_rng(SEED + 1), 300)


def case_dtc_clamp():
    settings = presets(17.7, g_preset=0xFFFF, fine_preset=250, band_preset=31)
    return settings, random_inputs(np.random.default_rng(SEED + 2), 300)


# REF_OK drops now and then, so some wrap events find no previous error.
def case_near_low():
    rng = np.random.default_rng(SEED + 3)
    return presets(25 + 2000 / 65536), random_inputs(rng, 700, rng.random(700) > 0.2)


def case_near_high():
    rng = np.random.default_rng(SEED + 4)
    return presets(26 - 1500 / 65536), random_inputs(rng, 700, rng.random(700) > 0.2)


def case_integer():
    return presets(25.0, g_preset=g_word(13.0)), random_inputs(np.random.default_rng(SEED + 5), 300)


def case_lock():
    settings = presets()
    return settings, following_inputs(settings, np.random.default_rng(SEED + 6), 500)


# A preset G below 1.0 loads as 1.0, whose reciprocal climbs to 0xFFFF while the loop waits.
def case_reference_lost():
    ref_ok = np.ones(400, dtype=bool)
    for start, stop in ((0, 30), (40, 48), (120, 122), (200, 261), (330, 331)):
        ref_ok[start:stop] = False
    return presets(g_preset=700), random_inputs(np.random.default_rng(SEED + 7), 400, ref_ok)


# G starts 30 % high, so the LMS runs one way long enough to clear the reversals.
def case_g_slewing():
    settings = presets(g_preset=round(1.3 * presets().g_preset))
    return settings, following_inputs(settings, np.random.default_rng(SEED + 8), 600)


def case_parameters_gear():
    settings = presets(d_offset=3, start_cycles=5, alpha_acquire=900, rho_acquire=30, alpha_track=100,
                       rho_track=2, integral_limit=1 << 22, lock_window=5000, lock_cycles=8,
                       gear_reversals=10, gear_run_clear=4, g_step_fine=5, g_block=8, lfsr_seed=0x1234)
    return settings, following_inputs(settings, np.random.default_rng(SEED + 9), 400)


def case_parameters_near():
    settings = presets(25 + 3000 / 65536, integral_limit=1 << 22, g_step_coarse=48, near_integer=4096)
    return settings, random_inputs(np.random.default_rng(SEED + 10), 500)


CASES = {
    "random":          case_random,
    "random_extreme":  case_random_extreme,
    "dtc_clamp":       case_dtc_clamp,
    "near_low":        case_near_low,
    "near_high":       case_near_high,
    "integer":         case_integer,
    "lock":            case_lock,
    "reference_lost":  case_reference_lost,
    "g_slewing":       case_g_slewing,
    "parameters_gear": case_parameters_gear,
    "parameters_near": case_parameters_near,
}


# ------------------------------------------------------------------------------
# RTL runs
# ------------------------------------------------------------------------------

class Harness:
    def __init__(self, folder):
        self.folder = folder
        self.images = {}
        self.results = {}

    def image(self, settings):
        overrides = tuple(f"-Plogic_lockstep_tb.{rtl_name}={getattr(settings, name)}"
                          for name, rtl_name in PARAMETER_NAMES.items())
        if overrides not in self.images:
            image = self.folder / f"lockstep_{len(self.images)}.vvp"
            done = subprocess.run(["iverilog", "-g2012", "-s", "logic_lockstep_tb", *overrides, "-o", str(image),
                                   str(HARNESS), str(RTL)], text=True, capture_output=True, timeout=300)
            assert done.returncode == 0, done.stdout + done.stderr
            self.images[overrides] = image
        return self.images[overrides]

    def run(self, name):
        if name not in self.results:
            settings, steps = CASES[name]()
            vectors = self.folder / f"{name}.vectors"
            outputs = self.folder / f"{name}.outputs"
            lines = [" ".join(str(int(getattr(settings, field))) for field in
                              ("fcw", "band_preset", "fine_preset", "g_preset", "gear_preset", "dco_norm", "tdc_norm",
                               "lock_cycles"))]
            lines += [f"{tdc_q} {count} {int(early)} {int(ref_ok)}" for tdc_q, count, early, ref_ok in steps]
            vectors.write_text("\n".join(lines) + "\n")
            done = subprocess.run(["vvp", "-n", str(self.image(settings)), f"+vectors={vectors}", f"+outputs={outputs}"],
                                  text=True, capture_output=True, timeout=300)
            assert done.returncode == 0, done.stdout + done.stderr
            assert f"lockstep_cycles = {len(steps)}" in done.stdout, done.stdout
            rows = [tuple(int(word) for word in line.split()) for line in outputs.read_text().splitlines()]
            self.results[name] = settings, steps, rows
        return self.results[name]


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the RTL cannot be run"
    return Harness(tmp_path_factory.mktemp("lockstep"))


COLUMNS = LogicOutputs._fields + tuple(f"loop.{field.name}" for field in dataclasses.fields(LoopRegisters))


def mismatches(expected, found):
    assert len(expected) == len(found), f"{len(found)} RTL rows for {len(expected)} model rows"
    wrong = []
    for cycle, (model, rtl) in enumerate(zip(expected, found)):
        assert len(rtl) == len(COLUMNS), f"row {cycle} has {len(rtl)} values for {len(COLUMNS)} columns"
        wrong += [(cycle, label, int(rtl_value), int(model_value))
                  for label, model_value, rtl_value in zip(COLUMNS, model, rtl) if int(model_value) != int(rtl_value)]
    return wrong


# ------------------------------------------------------------------------------
# Lock-step against the RTL
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(CASES))
def test_lockstep(harness, name):
    settings, steps, rows = harness.run(name)
    wrong = mismatches(run_model(settings, steps), rows)
    assert not wrong, f"{len(wrong)} mismatches, first (cycle, output, RTL, model): {wrong[:5]}"


def column(harness, name, label):
    _, _, rows = harness.run(name)
    return [row[COLUMNS.index(label)] for row in rows]


def test_cases_reach_their_rules(harness):
    for name in ("near_low", "near_high", "parameters_near"):
        assert len(set(column(harness, name, "g_value")[2:])) > 1

    settings, _, _ = harness.run("integer")
    assert set(column(harness, "integer", "g_value")[2:]) == {settings.g_preset}
    assert column(harness, "integer", "tracking")[-1]

    for name in ("lock", "g_slewing", "parameters_gear"):
        tracking = column(harness, name, "tracking")
        assert not tracking[10] and tracking[-1]
        assert column(harness, name, "lock")[-1]

    running = column(harness, "reference_lost", "running")
    assert not any(running[:31]) and running[32]
    assert 0xFFFF in column(harness, "reference_lost", "loop.g_recip")

    assert max(column(harness, "dtc_clamp", "dtc_code")) == 19
    assert {0, 255} <= set(column(harness, "random_extreme", "fine"))
    assert {1 << 22, -(1 << 22)} <= set(column(harness, "parameters_near", "loop.integral"))


def test_inverted_error_sign_fails_lockstep(harness):
    class Inverted(LoopLogic):
        def phase_error_now(self, integer_term, tdc_term, residue_ui):
            return -super().phase_error_now(integer_term, tdc_term, residue_ui)

    for name in ("random", "lock"):
        settings, steps, rows = harness.run(name)
        assert mismatches(run_model(settings, steps, Inverted), rows)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def expected_code(phr, g_value, d_offset):
    exact = (1 - Fraction(phr, 65536)) * Fraction(g_value, 1024) + d_offset
    return min(19, int(exact + Fraction(1, 2)))


# With REF_OK low the loop never starts, so G stays at its preset and the
# code after edge k is that of PHR_F = (k - 1) FCW_F. Edge 2 still carries the
# code computed with the reset G.
@pytest.mark.parametrize("fcw, g_value, d_offset", [(FCW, 13.0, 1), (25 + 0x1234 / 65536, 9.26, 1),
                                                    (25.0, 9.5, 2), (25.7, 6.6, 0)])
def test_dtc_code_of_each_edge(fcw, g_value, d_offset):
    settings = presets(fcw, g_preset=g_word(g_value), d_offset=d_offset)
    fraction = settings.fcw % 65536
    sequences = []
    for g_value in (settings.g_preset, 2 * settings.g_preset):
        model = LoopLogic(dataclasses.replace(settings, g_preset=g_value))
        codes = [model.clock(0x00FF, 0, True, False).dtc_code for _ in range(80)]
        expected = [expected_code((edge - 1) * fraction % 65536, g_value, d_offset) for edge in range(3, 81)]
        assert codes[2:] == expected
        sequences.append(codes)
    assert sequences[0] != sequences[1]


def test_reset_state():
    settings = presets()
    assert LoopLogic(settings).outputs() == LogicOutputs(0, 1, 1, 12, 128, 0, 1024, False, False, False, False)


def test_words():
    assert fcw_word(25.125) == 1646592 and fcw_from_word(1646592) == 25.125
    assert g_word(26.5) == 27136 and g_from_word(27136) == 26.5
    assert ui_word(0.05) == 3277 and ui_from_word(-32768) == -0.5


# ------------------------------------------------------------------------------
# Garbled settings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (dict(fcw=1 << 21), "fcw = 2097152 does not fit 21"),
    (dict(fcw=-1), "fcw = -1 does not fit 21"),
    (dict(band_preset=-1), "band_preset = -1 does not fit 5"),
    (dict(fine_preset=256), "fine_preset = 256 does not fit 8"),
    (dict(g_preset=26.5), "g_preset = 26.5 is not an integer"),
    (dict(gear_preset=2), "gear_preset = 2 is not a single bit"),
    (dict(tdc_norm=1 << 16), "tdc_norm = 65536 does not fit 16"),
    (dict(d_offset=1 << 31), "d_offset = 2147483648 does not fit a 32-bit"),
    (dict(lfsr_seed=0x10000), "lfsr_seed = 65536 does not fit 16"),
])
def test_garbled_setting(change, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(presets(), **change)


def test_garbled_words_and_inputs():
    with pytest.raises(ValueError, match="FCW word = 2621440 does not fit 21"):
        fcw_word(40.0)
    with pytest.raises(ValueError, match="G word = -1024 does not fit 16"):
        g_word(-1.0)
    model = LoopLogic(presets())
    with pytest.raises(ValueError, match="tdc_q = 65536 does not fit 16"):
        model.clock(1 << 16, 0, True)
    with pytest.raises(ValueError, match="count = -1 does not fit 8"):
        model.clock(0, -1, True)
