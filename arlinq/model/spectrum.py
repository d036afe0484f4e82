# ==============================================================================
# spectrum.py : spurs of a phase sequence sampled at the reference rate
# ==============================================================================

import math

import numpy as np

REFERENCE_HZ = 125e6
LOBE_BINS    = 4          # half width of the main lobe of the window, in bins
MINIMUM      = 64         # samples

# 4-term Blackman-Harris, sidelobes 92 dB down
HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def blackman_harris(size):
    """Periodic 4-term Blackman-Harris window."""
    angle = 2 * np.pi * np.arange(size) / size
    return sum((-1) ** order * weight * np.cos(order * angle) for order, weight in enumerate(HARRIS))


def tone_amplitude(phase_ui, offset_hz, reference_hz=REFERENCE_HZ, lobe_bins=LOBE_BINS):
    """Peak amplitude in UI of the sinusoid at offset_hz in a sequence taken once a reference cycle.

    The mean and a straight line are fitted out first, so a frequency error left in the run
    does not leak into the spur. The windowed spectrum's power is summed over the main lobe
    around the nearest bin, which holds a tone's power wherever it falls between two bins.
    A tone a sin(2 pi f k / fs) puts N (a^2 / 4) sum(w^2) into the bins of its positive
    frequency, hence a = sqrt(4 P / (N sum(w^2))).
    """
    phase = np.asarray(phase_ui, dtype=float)
    if phase.ndim != 1 or phase.size < MINIMUM:
        raise ValueError(f"a phase sequence of at least {MINIMUM} samples is needed")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase sequence is not finite")
    size = phase.size
    resolution = reference_hz / size
    centre = int(round(offset_hz / resolution))
    if centre - lobe_bins < 1 or centre + lobe_bins >= size // 2:
        raise ValueError(f"offset {offset_hz:.6g} Hz is within {lobe_bins} bins of DC or of half the reference")

    # trend out
    samples = np.arange(size)
    slope, intercept = np.polyfit(samples, phase, 1)
    residue = phase - (slope * samples + intercept)

    # windowed spectrum, main lobe summed
    window = blackman_harris(size)
    spectrum = np.fft.rfft(residue * window)
    lobe = spectrum[centre - lobe_bins:centre + lobe_bins + 1]
    power = float(np.sum(np.abs(lobe) ** 2))
    return math.sqrt(4 * power / (size * np.sum(window ** 2)))


def spur_dbc(phase_ui, offset_hz, reference_hz=REFERENCE_HZ, lobe_bins=LOBE_BINS):
    """Level of one sideband of the spur at offset_hz, in dBc.

    A phase of a sin(w t) in UI is a modulation index of 2 pi a radians, so each first
    sideband is J1(2 pi a), close to pi a, against the carrier.
    """
    amplitude = tone_amplitude(phase_ui, offset_hz, reference_hz, lobe_bins)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * amplitude)
