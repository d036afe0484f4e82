# ==============================================================================
# transfer.py : closed-loop phase transfer of the sampled loop
# ==============================================================================

import math

import numpy as np
from numpy.polynomial import polynomial
from scipy import optimize

REFERENCE_HZ = 125e6
GRID_POINTS  = 4000
LOWEST       = 1e-6       # of the reference, where the grid starts


# ------------------------------------------------------------------------------
# Loop polynomials
# ------------------------------------------------------------------------------

def loop_polynomials(alpha, rho, latency, gain=1.0):
    """Forward path and loop denominator as polynomials in 1/z, lowest power first.

    The error sampled at reference edge k sets the DCO frequency from (k + latency - 1)
    reference periods for one period, so a latency of 1 is the plain accumulator and
    1.5 is a code that changes half a period after its edge. The open loop is
    gain (alpha + rho / (1 - 1/z)) z^-(1 + m) ((1 - mu) + mu / z) / (1 - 1/z), with
    latency - 1 = m + mu.
    """
    alpha, rho, latency, gain = float(alpha), float(rho), float(latency), float(gain)
    if not all(math.isfinite(value) for value in (alpha, rho, latency, gain)):
        raise ValueError("alpha, rho, latency and gain must be finite")
    if latency < 1:
        raise ValueError(f"latency {latency} is below the one cycle of the DCO accumulator")
    whole = int(math.floor(latency - 1))
    part = latency - 1 - whole

    hold = np.zeros(whole + 3)
    hold[whole + 1] = 1.0 - part
    hold[whole + 2] = part
    # Without rho the integrator is left out, so its pole at z = 1 does not read as unstable.
    if rho == 0:
        return gain * alpha * hold, np.array([1.0, -1.0])
    forward = gain * polynomial.polymul([alpha + rho, -alpha], hold)
    denominator = polynomial.polymul([1.0, -1.0], [1.0, -1.0])
    return forward, denominator


def open_loop(frequencies_hz, alpha, rho, latency, gain=1.0, reference_hz=REFERENCE_HZ):
    """Complex open-loop transfer L from the detector's error to the DCO phase.

    The error that the detector reads is its own error over 1 + L, so L times the error read
    is the output phase that a detector error moves, H times that error.
    """
    forward, denominator = loop_polynomials(alpha, rho, latency, gain)
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies_hz, dtype=float) / reference_hz)
    return polynomial.polyval(inverse, forward) / polynomial.polyval(inverse, denominator)


def closed_loop(frequencies_hz, alpha, rho, latency, gain=1.0, reference_hz=REFERENCE_HZ):
    """Complex transfer from reference phase to DCO phase at the sampling instants."""
    forward, denominator = loop_polynomials(alpha, rho, latency, gain)
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies_hz, dtype=float) / reference_hz)
    through = polynomial.polyval(inverse, forward)
    return through / (polynomial.polyval(inverse, denominator) + through)


def poles(alpha, rho, latency, gain=1.0):
    forward, denominator = loop_polynomials(alpha, rho, latency, gain)
    size = max(forward.size, denominator.size)
    characteristic = np.pad(forward, (0, size - forward.size)) + np.pad(denominator, (0, size - denominator.size))
    characteristic = np.trim_zeros(characteristic, "b")
    return 1.0 / polynomial.polyroots(characteristic)


def stable(alpha, rho, latency, gain=1.0):
    return bool(np.all(np.abs(poles(alpha, rho, latency, gain)) < 1.0))


# ------------------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------------------

def _magnitude(alpha, rho, latency, gain, reference_hz):
    if not stable(alpha, rho, latency, gain):
        raise ValueError(f"the loop is unstable (alpha {alpha}, rho {rho}, latency {latency}, gain {gain})")
    grid = np.geomspace(LOWEST * reference_hz, reference_hz / 2, GRID_POINTS)

    def magnitude(frequency):
        return float(np.abs(closed_loop(frequency, alpha, rho, latency, gain, reference_hz)))

    return grid, np.abs(closed_loop(grid, alpha, rho, latency, gain, reference_hz)), magnitude


def bandwidth_hz(alpha, rho, latency, gain=1.0, reference_hz=REFERENCE_HZ):
    """Lowest frequency at which |H| falls through -3 dB."""
    grid, values, magnitude = _magnitude(alpha, rho, latency, gain, reference_hz)
    level = 1 / math.sqrt(2)
    below = np.flatnonzero(values < level)
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to half the reference")
    index = int(below[0])
    if index == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency")
    return float(optimize.brentq(lambda frequency: magnitude(frequency) - level,
                                 grid[index - 1], grid[index], xtol=1e-6 * grid[index]))


def peaking_db(alpha, rho, latency, gain=1.0, reference_hz=REFERENCE_HZ):
    """Largest |H| in dB up to half the reference."""
    grid, values, magnitude = _magnitude(alpha, rho, latency, gain, reference_hz)
    index = int(np.argmax(values))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
    found = optimize.minimize_scalar(lambda frequency: -magnitude(frequency), bounds=(low, high),
                                     method="bounded", options={"xatol": 1e-9 * high})
    return 20 * math.log10(max(values[index], -found.fun))
