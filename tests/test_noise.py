# ==============================================================================
# test_noise.py : ISF, device noise and edge jitter on known tables
# ==============================================================================

import math

import numpy as np
import pytest

from arlinq import noise
from arlinq.measure import MeasurementError

PERIOD    = 160e-12
CHARGE    = 4e-15
AMPLITUDE = 1.5e12        # rad/C
OFFSET    = 0.3e12
KICKS     = 12
GAP       = 5


def sensitivity(phase):
    return OFFSET + AMPLITUDE * np.sin(2 * math.pi * phase)


def crossings(kicks, sensitivity_of, periods=200):
    """Rising crossings of an unkicked and a kicked tank, and the phase of each kick in the
    kicked tank, which every kick moves at once by the shift its sensitivity gives."""
    reference = PERIOD * np.arange(periods)
    delay = np.zeros(periods)
    phases = []
    for time in kicks:
        late = delay[np.flatnonzero(reference + delay < time)[-1]]
        phase = ((time - late) % PERIOD) / PERIOD
        phases.append(phase)
        delay[reference + delay > time] += -sensitivity_of(phase) * CHARGE / (2 * math.pi) * PERIOD
    return reference, reference + delay, np.array(phases)


def kick_table(sensitivity_of=sensitivity):
    spacing = 2 * GAP * PERIOD + PERIOD / KICKS
    times = 3 * PERIOD + 0.4 * PERIOD + spacing * np.arange(KICKS)
    reference, kicked, phases = crossings(times, sensitivity_of)
    return noise.kick_shifts(reference, kicked, times, CHARGE), phases


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def test_kicks_read_back_a_sinusoidal_isf():
    table, phases = kick_table()
    assert table.phases == pytest.approx(phases, abs=1e-9)
    assert table.sensitivity == pytest.approx(sensitivity(table.phases), rel=1e-3, abs=1e-3 * AMPLITUDE)
    assert table.settle < 1e-6


def test_the_fit_keeps_the_mean_and_the_fundamental():
    table, _ = kick_table()
    coefficients = noise.fourier_fit(table.phases, table.sensitivity)
    assert coefficients[0] == pytest.approx(OFFSET, rel=1e-3)
    assert coefficients[1 + noise.HARMONICS] == pytest.approx(AMPLITUDE, rel=1e-3)
    grid = np.linspace(0, 1, 50)
    assert noise.fourier_values(coefficients, grid) == pytest.approx(sensitivity(grid), abs=2e-3 * AMPLITUDE)


def test_a_kick_without_crossings_after_it_is_refused():
    reference = PERIOD * np.arange(20)
    with pytest.raises(MeasurementError):
        noise.kick_shifts(reference, reference, [19.5 * PERIOD], CHARGE)


def test_runs_of_different_length_are_refused():
    reference = PERIOD * np.arange(40)
    with pytest.raises(MeasurementError):
        noise.kick_shifts(reference, reference[:30], [5.5 * PERIOD], CHARGE)


def test_too_few_kicks_for_the_harmonics_are_refused():
    with pytest.raises(MeasurementError):
        noise.fourier_fit(np.linspace(0, 1, 6), np.zeros(6))
    with pytest.raises(MeasurementError):
        noise.fourier_fit(np.linspace(0, 1, 12), np.full(12, np.nan))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def quiet(points=noise.BIAS_POINTS):
    zeros = np.zeros(3 * points)
    return noise.DeviceNoise(zeros, zeros, zeros, zeros)


def test_coil_noise_through_a_sinusoidal_isf():
    tank = np.zeros(2 * noise.HARMONICS + 1)
    tank[1 + noise.HARMONICS] = AMPLITUDE
    tail = np.zeros_like(tank)
    sources = noise.phase_noise_sources(tank, tail, quiet(), 1e-22)
    # TANKN sees the same ISF half a period later, so across the tank it doubles.
    assert sources["coil"][0] == pytest.approx(2 * AMPLITUDE ** 2 * 1e-22 / (2 * math.pi) ** 2, rel=1e-9)
    assert sources["pair"] == (0.0, 0.0)


def test_flicker_follows_the_mean_of_the_isf():
    tank = np.zeros(2 * noise.HARMONICS + 1)
    tail = np.zeros_like(tank)
    tail[0] = OFFSET
    points = noise.BIAS_POINTS
    flicker = np.zeros(3 * points)
    flicker[2::3] = 4e-14
    devices = noise.DeviceNoise(np.zeros(3 * points), np.zeros(3 * points), np.zeros(3 * points), flicker)
    sources = noise.phase_noise_sources(tank, tail, devices, 0.0)
    assert sources["tail"][1] == pytest.approx(OFFSET ** 2 * 4e-14 / (2 * math.pi) ** 2, rel=1e-9)


def test_phase_noise_in_dbc():
    assert noise.pn_dbc_hz(2e-12 * 1e12, 0.0, 1e6) == pytest.approx(-120.0, abs=1e-9)


def test_coil_noise_of_the_series_loss():
    series = 2 * math.pi * noise.COIL_Q_AT * noise.COIL_INDUCTANCE / 10
    reactance = 2 * math.pi * 6.25e9 * noise.COIL_INDUCTANCE
    expected = 4 * noise.BOLTZMANN * 300.15 * series / (reactance ** 2 + series ** 2)
    assert noise.coil_noise(6.25e9, 10, 27) == pytest.approx(expected, rel=1e-12)


def test_tail_fingers_follow_the_band():
    assert noise.tail_fingers(0) == 58
    assert noise.tail_fingers(21) == 58 + 1 + 4 + 16


# ------------------------------------------------------------------------------
# Device noise tables
# ------------------------------------------------------------------------------

def write_tables(folder, rows=2, psd="1e-20 1e-22", bias="1e-3 2e-2"):
    (folder / noise.DEVICE_TABLE).write_text("entry psd_low psd_high\n" + "".join(f"{n} {psd}\n" for n in range(rows)))
    (folder / noise.BIAS_TABLE).write_text("entry ids gm\n" + "".join(f"{n} {bias}\n" for n in range(rows)))


def test_flicker_and_white_split_from_two_points(tmp_path):
    write_tables(tmp_path)
    found = noise.read_device_noise(tmp_path, 2, 1e9, 1e6)
    flicker = (1e-20 - 1e-22) / (1 / 1e6 - 1 / 1e9)
    assert found.flicker == pytest.approx([flicker, flicker], rel=1e-12)
    assert found.white == pytest.approx([1e-22 - flicker / 1e9] * 2, rel=1e-12)
    assert found.ids == pytest.approx([1e-3, 1e-3])


def test_a_missing_device_table_is_refused(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_device_noise(tmp_path, 2, 1e9)


def test_a_garbled_device_table_is_refused(tmp_path):
    write_tables(tmp_path, psd="nan 1e-22")
    with pytest.raises(MeasurementError):
        noise.read_device_noise(tmp_path, 2, 1e9)
    write_tables(tmp_path, rows=1)
    with pytest.raises(MeasurementError):
        noise.read_device_noise(tmp_path, 2, 1e9)


def test_a_missing_isf_wave_is_refused(tmp_path):
    with pytest.raises(MeasurementError):
        noise.isf_tables(tmp_path, 2e-9)


def test_a_template_value_left_out_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="CODE"):
        noise.fill(noise.DTC_BODY, {"STOP": 1, "STEP": 1}, tmp_path)


# ------------------------------------------------------------------------------
# Edge jitter
# ------------------------------------------------------------------------------

def test_node_jitter_of_a_known_ramp():
    slope, supply, current, white = 1.2e10, 1.2, 1e-3, 4e-23
    variance, flicker = noise.node_jitter(slope, supply, current, white, 1e-13, 27)
    capacitance = current / slope
    ramp = supply / 2 / slope
    kt = noise.BOLTZMANN * 300.15
    assert variance == pytest.approx((kt * capacitance + white * ramp / 2) / current ** 2, rel=1e-12)
    assert flicker == pytest.approx(1e-13 * (ramp / current) ** 2, rel=1e-12)


def test_a_node_without_current_is_refused():
    with pytest.raises(MeasurementError):
        noise.node_jitter(1e10, 1.2, 0.0, 1e-23, 0.0, 27)


def test_the_dtc_path_grows_by_two_nodes_a_code():
    assert len(noise.dtc_path(5)) - len(noise.dtc_path(4)) == 2
    assert noise.dtc_path(3)[2].name == "xdut.chain[4]"


def test_band_rms_of_white_and_flicker():
    white = noise.band_rms(1e-26, 0.0)
    assert white == pytest.approx(math.sqrt(1e-26 * (62.5e6 - 10e3) / 62.5e6), rel=1e-12)
    both = noise.band_rms(0.0, 1e-28)
    assert both == pytest.approx(math.sqrt(1e-28 * math.log(6250)), rel=1e-12)
