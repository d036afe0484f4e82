# ==============================================================================
# spectrum.py : spurs of a phase sequence sampled at the reference rate
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

REFERENCE_HZ = 125e6
LOBE_BINS    = 4          # half width of the main lobe of the window, in bins
MINIMUM      = 64         # samples
FIT_PERIODS  = 2          # of the fundamental, fewest in a fitted record
FIT_SAMPLES  = 16
ALIAS        = 1e-9       # of the reference, within which two tones are one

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


def level_dbc(amplitude_ui):
    """Level of one sideband of a phase tone of peak amplitude_ui, in dBc.

    A phase of a sin(w t) in UI is a modulation index of 2 pi a radians, so each first
    sideband is J1(2 pi a), close to pi a, against the carrier.
    """
    if not (math.isfinite(amplitude_ui) and amplitude_ui >= 0):
        raise ValueError(f"tone amplitude {amplitude_ui} UI is not a finite amplitude")
    if amplitude_ui == 0:
        return -math.inf
    return 20 * math.log10(math.pi * amplitude_ui)


def spur_dbc(phase_ui, offset_hz, reference_hz=REFERENCE_HZ, lobe_bins=LOBE_BINS):
    """Level of one sideband of the spur at offset_hz, in dBc."""
    return level_dbc(tone_amplitude(phase_ui, offset_hz, reference_hz, lobe_bins))


# ------------------------------------------------------------------------------
# Tone of a short record
# ------------------------------------------------------------------------------

class FittedTone(NamedTuple):
    amplitude: float         # UI, peak, at the offset
    harmonics: np.ndarray    # UI, peak, of each harmonic kept, the fundamental first
    orders: np.ndarray       # harmonic order of each, the fundamental first
    residue: float           # UI, RMS of what the fit leaves


def folded(frequency):
    """A frequency as a fraction of the reference, folded into 0 to one half."""
    part = frequency % 1.0
    return min(part, 1.0 - part)


def fitted_tone(phase_ui, offset_hz, reference_hz=REFERENCE_HZ, harmonics=3):
    """Peak amplitude of the tone at offset_hz in a short record taken once a reference cycle.

    A tone at the offset, its harmonics up to the given order and a straight line are fitted
    by least squares. A record of a few whole periods holds no window and no bins, so this
    takes the place of tone_amplitude there. Harmonics fold about half the reference, and one
    that folds onto a lower order, onto DC or onto the fundamental is left out, because the
    record cannot tell the two apart. At exactly half the reference only the cosine is kept.
    """
    phase = np.asarray(phase_ui, dtype=float)
    if phase.ndim != 1:
        raise ValueError("the phase record must be one sequence")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record is not finite")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics {harmonics!r} must be a whole number from 1")
    if not (math.isfinite(offset_hz) and math.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError("the offset and the reference must be finite, and the reference positive")
    fundamental = folded(offset_hz / reference_hz)
    if not ALIAS < fundamental < 0.5 - ALIAS:
        raise ValueError(f"offset {offset_hz:.6g} Hz falls on DC or on half the reference")
    size = phase.size
    needed = max(FIT_SAMPLES, int(math.ceil(FIT_PERIODS / fundamental)))
    if size < needed:
        raise ValueError(f"a record of {size} cycles is too short for the tone at {offset_hz:.6g} Hz, "
                         f"{needed} are needed")

    # columns: line, then a cosine and a sine for each order kept
    samples = np.arange(size, dtype=float)
    columns = [np.ones(size), samples - samples.mean()]
    orders, kept, widths = [], [], []
    for order in range(1, harmonics + 1):
        frequency = folded(order * fundamental)
        if frequency < ALIAS or any(abs(frequency - other) < ALIAS for other in kept):
            continue
        angle = 2 * np.pi * frequency * samples
        columns.append(np.cos(angle))
        if frequency < 0.5 - ALIAS:
            columns.append(np.sin(angle))
        orders.append(order)
        kept.append(frequency)
        widths.append(2 if frequency < 0.5 - ALIAS else 1)
    matrix = np.column_stack(columns)
    if size <= matrix.shape[1]:
        raise ValueError(f"a record of {size} cycles cannot fit {matrix.shape[1]} terms")

    solution, _, rank, _ = np.linalg.lstsq(matrix, phase, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the tone, its harmonics and the line cannot be told apart in this record")
    amplitudes, column = [], 2
    for width in widths:
        amplitudes.append(float(np.hypot(*solution[column:column + width])) if width == 2
                          else abs(float(solution[column])))
        column += width
    residue = float(np.sqrt(np.mean((phase - matrix @ solution) ** 2)))
    return FittedTone(amplitudes[0], np.array(amplitudes), np.array(orders), residue)
