# ==============================================================================
# test_model_noise.py : loop jitter by source on known inputs
# ==============================================================================

import math

import numpy as np
import pytest

from arlinq.measure import MeasurementError
from arlinq.model import analog, loop
from arlinq.model import noise

REFERENCE = 125e6
FCW       = 25.125
DTC_STEP  = 32e-12
DTC_CODES = 20
TDC_LSB   = 4e-12
ALPHA     = 307 / 4096
RHO       = 4 / 4096
LATENCY   = 1.5


def uniform(tdc_lsb=TDC_LSB):
    bands = np.arange(32)
    low = 5.6e9 + 40e6 * bands
    return analog.AnalogParameters(
        band_low=low, band_high=low + 255 * 0.4e6,
        fine_codes=np.array([0.0, 255.0]), fine_frequencies=np.array([low[16], low[16] + 255 * 0.4e6]),
        fine_band=16, dtc_delays=300e-12 + DTC_STEP * np.arange(DTC_CODES),
        tdc_thresholds=90e-12 + tdc_lsb * np.arange(16), gate_lead=[0.0], gate_delay=[60e-12],
        divider_delay=45e-12)


def only(**given):
    values = dict(tdc_variance=0.0, dtc_variance=0.0, dtc_flicker=0.0, dco_white=0.0, dco_flicker=0.0,
                  dsm_step=0.0, ckv_hz=6.28125e9)
    values.update(given)
    return noise.Sources(**values)


def impulse_energy(gain, cycles=20000):
    """Sum of the squared impulse response of the loop, run as its difference equations:
    e = x - y, u = alpha e + I with I += rho e, and y[n] = y[n-1] + gain (u[n-1] + u[n-2]) / 2
    for a latency of 1.5 cycles."""
    y = np.zeros(cycles)
    u = np.zeros(cycles)
    integral = 0.0
    for n in range(cycles):
        if n >= 1:
            y[n] = y[n - 1] + gain * (0.5 * u[n - 1] + (0.5 * u[n - 2] if n >= 2 else 0.0))
        error = (1.0 if n == 0 else 0.0) - y[n]
        integral += RHO * error
        u[n] = ALPHA * error + integral
    return float(np.sum(y ** 2))


# ------------------------------------------------------------------------------
# TDC quantisation
# ------------------------------------------------------------------------------

def test_an_even_ladder_gives_lsb_squared_over_twelve():
    variance = noise.tdc_quantisation(uniform(), FCW)
    assert variance == pytest.approx(TDC_LSB ** 2 / 12, rel=1e-3)


def test_white_tdc_noise_through_the_loop_matches_the_impulse_response():
    variance = TDC_LSB ** 2 / 12
    found = noise.jitter(only(tdc_variance=variance), ALPHA, RHO, LATENCY, 1.0, REFERENCE, low=1.0)
    assert found["tdc"] == pytest.approx(math.sqrt(variance * impulse_energy(1.0)), rel=5e-3)
    assert found["total"] == pytest.approx(found["tdc"], rel=1e-12)


def test_twice_the_lsb_gives_twice_the_jitter():
    def tdc_jitter(lsb):
        parameters = uniform(lsb)
        return noise.figures(parameters, FCW, 128, 0.0, 0.0, 0.0, 0.0)["jitter_tdc_ps"]

    assert tdc_jitter(2 * TDC_LSB) == pytest.approx(2 * tdc_jitter(TDC_LSB), rel=2e-3)


def test_a_residue_past_the_tdc_range_is_refused():
    with pytest.raises(MeasurementError):
        noise.tdc_quantisation(uniform(1e-12), FCW)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_an_inverted_loop_sign_is_refused():
    with pytest.raises(ValueError, match="unstable"):
        noise.jitter(only(tdc_variance=1e-24), ALPHA, RHO, LATENCY, -1.0, REFERENCE)


def test_the_loop_high_passes_the_dco():
    sources = only(dco_white=30.0)
    free = math.sqrt(np.trapezoid(noise.spectra(sources, noise.grid(), REFERENCE)["dco"], noise.grid()))
    locked = noise.jitter(sources, ALPHA, RHO, LATENCY, 1.0, REFERENCE)["dco"]
    assert locked < 0.2 * free


def test_the_dsm_jitter_follows_its_step():
    small = noise.jitter(only(dsm_step=0.2e6), ALPHA, RHO, LATENCY, 1.0, REFERENCE)["dsm"]
    large = noise.jitter(only(dsm_step=0.4e6), ALPHA, RHO, LATENCY, 1.0, REFERENCE)["dsm"]
    assert large == pytest.approx(2 * small, rel=1e-9)


def test_the_sources_add_in_power():
    sources = only(tdc_variance=1e-24, dtc_variance=1e-25, dco_white=20.0, dsm_step=0.3e6)
    found = noise.jitter(sources, ALPHA, RHO, LATENCY, 1.0, REFERENCE)
    parts = math.sqrt(sum(found[name] ** 2 for name in noise.SOURCES))
    assert found["total"] == pytest.approx(parts, rel=1e-12)


def test_the_lane_clock_sits_6_db_below_ckv():
    sources = only(dco_white=30.0)
    frequencies = np.array([1e8])
    lane = noise.lane_phase_noise(sources, ALPHA, RHO, LATENCY, 1.0, REFERENCE, frequencies)["dco"][0]
    high_pass = abs(1 - noise.closed_loop(frequencies, ALPHA, RHO, LATENCY, 1.0, REFERENCE)[0]) ** 2
    ckv = 10 * math.log10(30.0 / 1e16 / 2 * high_pass)
    assert lane == pytest.approx(ckv - 20 * math.log10(2), abs=1e-9)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_a_garbled_source_is_refused():
    with pytest.raises(MeasurementError):
        noise.jitter(only(dco_white=float("nan")), ALPHA, RHO, LATENCY, 1.0, REFERENCE)
    with pytest.raises(MeasurementError):
        noise.jitter(only(dtc_variance=-1e-24), ALPHA, RHO, LATENCY, 1.0, REFERENCE)


def test_a_missing_blocks_folder_is_refused(tmp_path):
    with pytest.raises(MeasurementError):
        analog.parameters_from_blocks(tmp_path / "absent")


def test_the_figures_use_the_loop_gain_of_the_model():
    parameters = uniform()
    values = noise.figures(parameters, FCW, 128, 30.0, 0.0, 1e-25, 0.0)
    gain = loop.loop_gain(parameters, FCW, 128)[0]
    sources = noise.Sources(noise.tdc_quantisation(parameters, FCW), 1e-25, 0.0, 30.0, 0.0,
                            loop.local_fine_step(parameters, loop.preset_band(parameters, FCW), 128),
                            parameters.frequency(loop.preset_band(parameters, FCW), 128))
    found = noise.jitter(sources, ALPHA, RHO, LATENCY, gain, REFERENCE)
    assert values["jitter_ps"] == pytest.approx(found["total"] * 1e12, rel=1e-12)
