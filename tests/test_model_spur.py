# ==============================================================================
# test_model_spur.py : tone fit of short records and the open loop
# ==============================================================================

import cmath
import math

import numpy as np
import pytest

from arlinq.model import spectrum, transfer

REFERENCE = 125e6
OFFSET    = 0.125 * REFERENCE          # FCW 25.125, a period of 8 cycles
CYCLES    = 32

ALPHA, RHO = 307 / 4096, 4 / 4096


def pattern(fundamental=0.0142, second=0.006, third=0.003, slope=1e-3, size=CYCLES, period=8.0):
    cycle = np.arange(size)
    angle = 2 * np.pi * cycle / period
    return (fundamental * np.sin(angle + 0.7) + second * np.cos(2 * angle + 0.2) + third * np.sin(3 * angle - 1.1)
            + slope * cycle - 0.02)


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fundamental", [0.0035, 0.0142, 0.05])
@pytest.mark.parametrize("slope", [0.0, 1e-3, -4e-3])
def test_tone_with_harmonics_and_a_ramp_is_recovered(fundamental, slope):
    found = spectrum.fitted_tone(pattern(fundamental, slope=slope), OFFSET, REFERENCE)
    assert found.amplitude == pytest.approx(fundamental, abs=1e-12)
    np.testing.assert_allclose(found.harmonics, [fundamental, 0.006, 0.003], atol=1e-12)
    assert list(found.orders) == [1, 2, 3]
    assert found.residue < 1e-12


def test_noise_moves_the_tone_by_little():
    noisy = pattern() + np.random.default_rng(7).normal(0.0, 0.002, CYCLES)
    assert spectrum.fitted_tone(noisy, OFFSET, REFERENCE).amplitude == pytest.approx(0.0142, abs=0.0015)


def test_an_unfitted_third_harmonic_shows_in_the_residue():
    found = spectrum.fitted_tone(pattern(), OFFSET, REFERENCE, harmonics=2)
    assert found.amplitude == pytest.approx(0.0142, abs=1e-4)
    assert found.residue == pytest.approx(0.003 / math.sqrt(2), rel=0.05)


def test_a_pattern_of_half_the_period_gives_no_fundamental():
    found = spectrum.fitted_tone(pattern(0.0, 0.02, 0.0), OFFSET, REFERENCE)
    assert found.amplitude < 1e-12
    assert found.harmonics[1] == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("period", [16 / 5, 16 / 7])
def test_a_pattern_of_another_period_gives_nearly_zero(period):
    # The ramp fitted with the tone lets a little of any other tone through in 32 cycles.
    found = spectrum.fitted_tone(pattern(0.01, 0.0, 0.0, slope=0.0, period=period), OFFSET, REFERENCE)
    assert found.amplitude < 0.02 * 0.01


def test_harmonics_that_fold_onto_the_fundamental_are_left_out():
    # at FCW_F 0.25 the second harmonic lies at half the reference and the third folds onto the first
    found = spectrum.fitted_tone(pattern(0.01, 0.0, 0.0, period=4.0), 0.25 * REFERENCE, REFERENCE)
    assert list(found.orders) == [1, 2]
    assert found.amplitude == pytest.approx(0.01, abs=1e-12)


@pytest.mark.parametrize("size", [0, 1, 15])
def test_a_too_short_record_fails(size):
    with pytest.raises(ValueError, match="too short"):
        spectrum.fitted_tone(pattern(size=size), OFFSET, REFERENCE)


def test_a_long_period_needs_two_of_them():
    spectrum.fitted_tone(pattern(period=32.0 / 3, size=32), 3 / 32 * REFERENCE, REFERENCE)
    with pytest.raises(ValueError, match="too short"):
        spectrum.fitted_tone(pattern(period=32.0, size=32), REFERENCE / 32, REFERENCE)


@pytest.mark.parametrize("record, offset, harmonics", [
    (np.append(pattern()[:-1], np.nan), OFFSET, 3),
    (pattern().reshape(4, 8), OFFSET, 3),
    (pattern(), 0.0, 3),
    (pattern(), REFERENCE, 3),
    (pattern(), REFERENCE / 2, 3),
    (pattern(), math.nan, 3),
    (pattern(), OFFSET, 0),
    (pattern(), OFFSET, 2.0),
    (pattern(), OFFSET, True),
])
def test_garbled_input_is_refused(record, offset, harmonics):
    with pytest.raises(ValueError):
        spectrum.fitted_tone(record, offset, REFERENCE, harmonics)


def test_level_of_a_tone():
    assert spectrum.level_dbc(0.001) == pytest.approx(20 * math.log10(math.pi * 0.001), abs=1e-12)
    assert spectrum.level_dbc(0.0) == -math.inf
    for bad in (-0.001, math.nan, math.inf):
        with pytest.raises(ValueError):
            spectrum.level_dbc(bad)


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def by_hand(frequency, alpha, rho, latency, gain):
    """|L| of the type-II loop from its z-domain form, latency 1 or 1.5."""
    inverse = cmath.exp(-2j * math.pi * frequency / REFERENCE)
    hold = inverse if latency == 1 else inverse * (0.5 + 0.5 * inverse)
    return abs(gain * (alpha + rho / (1 - inverse)) * hold / (1 - inverse))


def test_open_loop_at_a_quarter_of_the_reference():
    # 1 - 1/z = 1 + j there, so |L| = gain |alpha + rho / (1 + j)| / sqrt(2)
    alpha, rho, gain = 0.075, 0.001, 0.8
    known = gain * abs(alpha + rho / (1 + 1j)) / math.sqrt(2)
    found = transfer.open_loop(REFERENCE / 4, alpha, rho, 1.0, gain)
    assert abs(found) == pytest.approx(known, rel=1e-12)
    assert abs(found) == pytest.approx(0.042710, abs=1e-6)


@pytest.mark.parametrize("gain", [0.7, 1.0, 1.3])
def test_open_loop_at_the_fractional_offset(gain):
    found = abs(transfer.open_loop(OFFSET, ALPHA, RHO, 1.5, gain))
    assert found == pytest.approx(by_hand(OFFSET, ALPHA, RHO, 1.5, gain), rel=1e-12)
    # |alpha + rho / (1 - 1/z)| cos(pi / 8) / (2 sin(pi / 8)) at a gain of one
    assert found / gain == pytest.approx(0.09107, abs=1e-5)


def test_open_loop_closes_into_the_closed_loop():
    frequencies = np.geomspace(1e4, REFERENCE / 2.01, 50)
    opened = transfer.open_loop(frequencies, ALPHA, RHO, 1.5, 0.9)
    closed = transfer.closed_loop(frequencies, ALPHA, RHO, 1.5, 0.9)
    np.testing.assert_allclose(opened / (1 + opened), closed, rtol=1e-10)
    # a type-II loop: |L| falls 40 dB a decade well below the zero
    low = np.abs(transfer.open_loop([1e3, 1e4], ALPHA, RHO, 1.5, 0.9))
    assert 20 * math.log10(low[0] / low[1]) == pytest.approx(40.0, abs=0.1)
