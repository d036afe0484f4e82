# ==============================================================================
# test_model_analog.py : analog part, loop transfer and spurs of the loop model
# ==============================================================================

import dataclasses
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arlinq import measure
from arlinq.measure import MeasurementError
from arlinq.model import analog, spectrum, transfer
from arlinq.model.analog import AnalogParameters, AnalogPart

PS        = 1e-12
MHZ       = 1e6
REFERENCE = 125e6
CASES     = Path(__file__).resolve().parent / "cases"
BLOCKS    = CASES / "model_blocks"

ALPHA_TRACK, RHO_TRACK     = 307 / 4096, 4 / 4096
ALPHA_ACQUIRE, RHO_ACQUIRE = 614 / 4096, 16 / 4096

_spec = importlib.util.spec_from_file_location("model_blocks", CASES / "model_blocks.py")
known = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(known)


# ------------------------------------------------------------------------------
# Ideal blocks
# ------------------------------------------------------------------------------

FINE_LSB   = 0.4 * MHZ
CENTRE     = 16                  # band whose FINE 128 sits on the target
DTC_T0     = 200 * PS
TDC_OFFSET = 20 * PS
TDC_LSB    = 5 * PS              # thresholds at 25, 30, ... 100 ps
STOP       = 30 * PS
DTC_CODES  = 20


def ideal(target, dtc_step=10 * PS, boundary=0.0, aperture=0.0):
    """Linear fine bank, equal DTC steps and equal TDC LSBs, with band CENTRE at FINE 128
    on target."""
    low = target - 128 * FINE_LSB + 40 * MHZ * (np.arange(32) - CENTRE)
    return AnalogParameters(
        band_low=low, band_high=low + 255 * FINE_LSB, fine_codes=[0, 255],
        fine_frequencies=[low[CENTRE], low[CENTRE] + 255 * FINE_LSB], fine_band=CENTRE,
        dtc_delays=DTC_T0 + dtc_step * np.arange(DTC_CODES),
        tdc_thresholds=TDC_OFFSET + TDC_LSB * np.arange(1, 17), gate_lead=[0.0], gate_delay=[STOP],
        divider_delay=45 * PS, boundary=boundary, aperture=aperture)


def placed(parameters, frequency, code, lead):
    """A start phase that puts a CKFB rise lead seconds after the first FREF_DLY.

    CKFB rises one divider delay after the CKV phase passes an even whole number, and the
    first FREF rise comes half a reference period after the start.
    """
    until = 0.5 / REFERENCE + parameters.dtc_delays[code] + lead - parameters.divider_delay
    return (-frequency * until) % 2.0


def levels(words):
    return [bin(word).count("1") for word in words]


def counts(words):
    return np.array([measure.johnson_count(word) for word in words])


# ------------------------------------------------------------------------------
# Analog part
# ------------------------------------------------------------------------------

def test_integer_fcw_counts_and_dtc_steps():
    target = 2 * 25 * REFERENCE
    parameters = ideal(target)
    part = AnalogPart(parameters, placed(parameters, target, 0, 72 * PS))
    found = [part.cycle(code, CENTRE, 128) for code in range(8)]

    # each code moves FREF_DLY 10 ps later, so the interval (72 + 30 ps at code 0) shrinks by 2 LSB
    assert levels(c.tdc_q for c in found) == [16, 14, 12, 10, 8, 6, 4, 2]
    assert [c.tdc_q for c in found][2] == 0x0FFF
    assert np.all(np.diff(counts(c.count for c in found)) % 16 == 25 % 16)
    assert all(c.early == 1 for c in found)


def test_fractional_fcw_counts_follow_fcw_and_tdc_reads_the_residue():
    fcw = 25.25
    target = 2 * fcw * REFERENCE
    period = 1 / (fcw * REFERENCE)
    parameters = ideal(target, dtc_step=period / 8)

    # code for edge k: offset 1 plus (1 - PHR_F) G with G = 8, so the residue is zero
    def code(edge):
        return 1 + round(8 * (1 - (fcw * edge) % 1.0))

    part = AnalogPart(parameters, placed(parameters, target, code(1), 32 * PS))
    found = [part.cycle(code(edge), CENTRE, 128) for edge in range(1, 41)]

    assert levels(c.tdc_q for c in found) == [8] * 40
    expected = np.diff(np.floor(fcw * np.arange(1, 41))) % 16
    assert np.array_equal(np.diff(counts(c.count for c in found)) % 16, expected)
    assert np.count_nonzero(expected == 26 % 16) == 10

    # lock position at the middle of reading 8: 62.5 ps less the 30 ps gate
    assert [c.edge_error for c in found] == pytest.approx([-0.5 * PS / period] * 40, abs=1e-9)


def test_feedback_phase_advances_by_fcw():
    target = 2 * 25.125 * REFERENCE
    parameters = ideal(target)
    part = AnalogPart(parameters, 1.25)
    found = [part.cycle(5, CENTRE, 128) for _ in range(2000)]
    phase = np.array([c.feedback_cycles for c in found], dtype=float) + [c.feedback_fraction for c in found]
    assert np.diff(phase) == pytest.approx(np.full(1999, 25.125), abs=1e-9)
    assert found[-1].feedback_cycles > 50000


@pytest.mark.parametrize("fine, rate", [(129, -1), (127, +1)])
def test_off_code_dco_drifts_at_the_known_rate(fine, rate):
    target = 2 * 25 * REFERENCE
    parameters = ideal(target)
    part = AnalogPart(parameters, placed(parameters, target, 3, 32.5 * PS))
    found = [part.cycle(3, CENTRE, fine) for _ in range(60)]

    # one fine code moves CKV/2 by FINE_LSB / 2, so the edge moves FINE_LSB / (2 FREF) UI a cycle
    errors = np.array([c.edge_error for c in found])
    assert np.diff(errors) == pytest.approx(np.full(59, rate * FINE_LSB / (2 * REFERENCE)), abs=1e-9)
    assert abs(errors[0]) < 0.01
    steps = np.diff(levels(c.tdc_q for c in found))
    assert np.all(rate * steps >= 0) and abs(sum(steps)) >= 4


@pytest.mark.parametrize("lead, boundary, level, early", [
    (150 * PS, 0.0, 16, 1),       # FREF_DLY far ahead of the edge: saturated lag
    (2 * PS, 0.0, 2, 1),
    (-10 * PS, 0.0, 16, 0),       # edge just passed: the next one is watched, saturated lead
    (-10 * PS, -50 * PS, 0, 0),   # edge just passed and still watched
    (-40 * PS, -50 * PS, 0, 0),   # STOP before START
])
def test_edge_before_fref_dly_saturates_with_early_low(lead, boundary, level, early):
    target = 2 * 25 * REFERENCE
    parameters = ideal(target, boundary=boundary)
    found = AnalogPart(parameters, placed(parameters, target, 4, lead)).cycle(4, CENTRE, 128)
    assert (levels([found.tdc_q])[0], found.early) == (level, early)


def test_count_excludes_an_edge_after_the_retiming_fall():
    target = 2 * 25 * REFERENCE
    parameters = ideal(target)
    late = AnalogPart(parameters, placed(parameters, target, 4, 2 * PS)).cycle(4, CENTRE, 128)
    early = AnalogPart(parameters, placed(parameters, target, 4, -2 * PS)).cycle(4, CENTRE, 128)

    # the rise 2 ps after FREF_DLY is counted before the retiming fall, as is the one 2 ps before
    assert measure.johnson_count(late.count) == measure.johnson_count(early.count)


def test_codes_out_of_range_are_refused():
    part = AnalogPart(ideal(6.25e9), 0.0)
    for codes in ((DTC_CODES, 16, 128), (-1, 16, 128), (0, 32, 128), (0, 16, 256)):
        with pytest.raises(ValueError):
            part.cycle(*codes)


def test_fine_shape_keeps_local_slopes():
    parameters = ideal(6.25e9)
    shaped = dataclasses.replace(parameters, fine_codes=[0, 1, 127, 128, 254, 255],
                                 fine_frequencies=[0.0, 0.3, 40.0, 40.4, 101.5, 102.0])
    low, high = shaped.band_low[3], shaped.band_high[3]
    assert shaped.frequency(3, 0) == pytest.approx(low, abs=1e-3)
    assert shaped.frequency(3, 255) == pytest.approx(high, abs=1e-3)
    assert shaped.frequency(3, 128) - shaped.frequency(3, 127) == pytest.approx((high - low) * 0.4 / 102, rel=1e-9)
    assert shaped.frequency(3, 64) == pytest.approx(low + (high - low) * (0.3 + 39.7 * 63 / 126) / 102, rel=1e-12)


@pytest.mark.parametrize("change", [
    {"dtc_delays": [300 * PS]},
    {"tdc_thresholds": np.arange(16)[::-1] * PS + PS},
    {"band_high": np.zeros(32)},
    {"fine_codes": [0, 128], "fine_frequencies": [0.0, 1.0]},
    {"dtc_delays": np.full(DTC_CODES, np.nan)},
])
def test_bad_tables_are_refused(change):
    with pytest.raises(MeasurementError):
        dataclasses.replace(ideal(6.25e9), **change)


# ------------------------------------------------------------------------------
# Intake from a blocks bench folder
# ------------------------------------------------------------------------------

def test_committed_folder_matches_its_generator(tmp_path):
    for name, write in (("dco", known.write_dco), ("dtc", known.write_dtc), ("tdc", known.write_tdc),
                        ("counter", known.write_counter)):
        write(tmp_path / name)
        for path in sorted((BLOCKS / name).iterdir()):
            assert (tmp_path / name / path.name).read_text() == path.read_text(), path


def test_intake_reads_the_known_folder():
    parameters = analog.parameters_from_blocks(BLOCKS)
    assert parameters.band_low == pytest.approx(known.BAND_LOW, rel=1e-12)
    assert parameters.band_high == pytest.approx(known.BAND_HIGH, rel=1e-12)
    assert parameters.fine_band == known.STEP_BAND
    np.testing.assert_array_equal(parameters.fine_codes, [0, *known.STEP_CODES, 255])
    assert parameters.fine_frequencies[1:-1] == pytest.approx(known.step_frequencies(), rel=1e-12)
    assert parameters.fine_frequencies[0] == pytest.approx(known.BAND_LOW[known.STEP_BAND], rel=1e-12)
    assert parameters.fine_frequencies[-1] == pytest.approx(known.BAND_HIGH[known.STEP_BAND], rel=1e-12)
    assert parameters.dtc_codes == known.DTC_CODES.size == 20
    assert parameters.dtc_delays / PS == pytest.approx(known.dtc_delays() / PS, abs=1e-6)
    assert parameters.tdc_thresholds / PS == pytest.approx(known.tdc_thresholds() / PS, abs=1e-6)
    assert parameters.stop_delay / PS == pytest.approx(known.STOP_DELAY_PS, abs=1e-9)
    assert parameters.divider_delay / PS == pytest.approx(240.0, abs=1e-9)
    assert (parameters.boundary / PS, parameters.aperture / PS) == pytest.approx((6.0, 6.0), abs=1e-9)

    # skipped tests give the far end of the gate table, a CKFB period later
    sweep = known.gate_sweep()
    assert parameters.gate_lead / PS == pytest.approx(np.sort(sweep.stop_lead) / PS, abs=1e-6)
    assert parameters.gate_lead[0] / PS == pytest.approx(8.0, abs=1e-6)
    assert parameters.gate(8 * PS) / PS == pytest.approx(55.0, abs=1e-6)
    assert parameters.gate(10 * PS) / PS == pytest.approx(54.0, abs=1e-6)
    assert parameters.fine_lsb == pytest.approx(114e6 / 255)
    assert parameters.tdc_lsb / PS == pytest.approx(5.0, abs=1e-9)
    assert parameters.dtc_step / PS == pytest.approx(30.0, abs=0.2)


@pytest.fixture
def blocks_copy(tmp_path):
    return Path(shutil.copytree(BLOCKS, tmp_path / "blocks"))


@pytest.mark.parametrize("path", ["dco/dco_table.txt", "dtc/dtc_table.txt", "tdc/tdc_table.txt",
                                  "counter/counter_table.txt"])
def test_missing_table_is_refused(blocks_copy, path):
    (blocks_copy / path).unlink()
    with pytest.raises(MeasurementError):
        analog.parameters_from_blocks(blocks_copy)


def test_missing_bench_folder_is_refused(blocks_copy):
    shutil.rmtree(blocks_copy / "tdc")
    with pytest.raises(MeasurementError, match="tdc"):
        analog.parameters_from_blocks(blocks_copy)


def test_band_table_without_both_ends_is_refused(blocks_copy):
    path = blocks_copy / "dco" / "dco_table.txt"
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.split()[:1] == ["7"])
    words = lines[row].split()
    words[2] = "nan"
    lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="both ends"):
        analog.parameters_from_blocks(blocks_copy)


def test_band_search_table_keeps_to_its_fine_runs(blocks_copy):
    known.drop_band_ends(blocks_copy)
    parameters = analog.parameters_from_blocks(blocks_copy)
    band = known.STEP_BAND
    np.testing.assert_array_equal(parameters.fine_codes, known.STEP_CODES)
    steps = known.step_frequencies()
    for code, frequency in zip(known.STEP_CODES, steps):
        assert parameters.frequency(band, code) == pytest.approx(frequency, rel=1e-12)
    middle = (steps[2] + steps[3]) / 2
    assert parameters.frequency(band, known.PRESET + 4) == pytest.approx(middle, rel=1e-12)
    chord = (steps[-1] - steps[0]) / 32
    assert parameters.fine_lsb == pytest.approx(chord, rel=1e-12)

    # beyond the runs the chord goes on, and no other band is known
    assert parameters.frequency(band, known.STEP_CODES[0] - 10) == pytest.approx(steps[0] - 10 * chord, rel=1e-12)
    assert parameters.frequency(band, 255) == pytest.approx(steps[-1] + (255 - known.STEP_CODES[-1]) * chord,
                                                            rel=1e-12)
    for other in (band - 1, band + 1):
        with pytest.raises(ValueError, match="not run"):
            parameters.frequency(other, known.PRESET)


@pytest.mark.parametrize("path, old, new", [
    ("dco/dco_table.txt", "band = 14", "band = 1x4"),
    ("tdc/tdc_table.txt", "threshold_9 ", "threshold_99 "),
    ("counter/counter_table.txt", "gate ", "gait "),
    ("dtc/dtc_table.txt", "e-10", "e-10 nan"),
])
def test_garbled_table_is_refused(blocks_copy, path, old, new):
    text = (blocks_copy / path).read_text()
    assert old in text
    (blocks_copy / path).write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        analog.parameters_from_blocks(blocks_copy)


def test_table_that_is_not_text_is_refused(blocks_copy):
    (blocks_copy / "counter" / "counter_table.txt").write_bytes(b"frequency \xff\xfe\n")
    with pytest.raises(MeasurementError):
        analog.parameters_from_blocks(blocks_copy)


# ------------------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------------------

def simulated_transfer(alpha, rho, latency, gain, cycles=4096, slices=4):
    """Impulse response of the loop by its difference equations, with the DCO frequency
    held on a grid of slices a reference period, and its DFT."""
    lag = int(round((latency - 1) * slices))
    rate = np.zeros((cycles + latency.__ceil__() + 2) * slices)
    phase = np.zeros(cycles + 1)
    integral = 0.0
    for edge in range(cycles):
        error = (1.0 if edge == 0 else 0.0) - phase[edge]
        integral += rho * error
        start = edge * slices + lag
        rate[start:start + slices] = gain * (alpha * error + integral)
        phase[edge + 1] = phase[edge] + rate[edge * slices:(edge + 1) * slices].sum() / slices
    frequencies = np.fft.rfftfreq(cycles, 1 / REFERENCE)
    return frequencies, np.fft.rfft(phase[:cycles])


@pytest.mark.parametrize("alpha, rho, latency, gain", [
    (ALPHA_TRACK, RHO_TRACK, 1.5, 1.0),
    (ALPHA_ACQUIRE, RHO_ACQUIRE, 2.25, 0.7),
])
def test_closed_loop_matches_the_difference_equations(alpha, rho, latency, gain):
    frequencies, simulated = simulated_transfer(alpha, rho, latency, gain)
    assert transfer.closed_loop(frequencies, alpha, rho, latency, gain) == pytest.approx(simulated, abs=1e-9)

    # half a cycle more latency is a visible change
    other = transfer.closed_loop(frequencies, alpha, rho, latency + 0.5, gain)
    assert np.max(np.abs(other - simulated)) > 0.01


@pytest.mark.parametrize("alpha", [0.05, 0.2])
def test_first_order_bandwidth_known_answer(alpha):
    # H = alpha / (z - (1 - alpha)): |H|^2 = 1/2 where cos(w) = (1 + (1 - alpha)^2 - 2 alpha^2) / (2 (1 - alpha))
    keep = 1 - alpha
    angle = math.acos((1 + keep ** 2 - 2 * alpha ** 2) / (2 * keep))
    assert transfer.bandwidth_hz(alpha, 0.0, 1.0) == pytest.approx(angle / (2 * math.pi) * REFERENCE, rel=1e-6)
    assert transfer.peaking_db(alpha, 0.0, 1.0) == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_follows_the_loop_gain():
    nominal = transfer.bandwidth_hz(ALPHA_TRACK, RHO_TRACK, 1.5)
    double = transfer.bandwidth_hz(ALPHA_TRACK, RHO_TRACK, 1.5, gain=2.0)
    half = transfer.bandwidth_hz(ALPHA_TRACK, RHO_TRACK, 1.5, gain=0.5)
    assert 1.5 < double / nominal < 2.5
    assert 0.4 < half / nominal < 0.75
    assert transfer.peaking_db(ALPHA_TRACK, RHO_TRACK, 1.5, gain=0.5) > transfer.peaking_db(ALPHA_TRACK, RHO_TRACK, 1.5)


@pytest.mark.parametrize("gain", [-1.0, -0.5])
def test_inverted_loop_is_refused(gain):
    assert not transfer.stable(ALPHA_TRACK, RHO_TRACK, 1.5, gain)
    with pytest.raises(ValueError, match="unstable"):
        transfer.bandwidth_hz(ALPHA_TRACK, RHO_TRACK, 1.5, gain)
    with pytest.raises(ValueError, match="unstable"):
        transfer.peaking_db(ALPHA_TRACK, RHO_TRACK, 1.5, gain)


@pytest.mark.parametrize("gain", [0.57, 1.0, 1.59])
def test_peaking_is_the_largest_magnitude(gain):
    grid = np.linspace(1e3, REFERENCE / 2, 400001)
    largest = 20 * np.log10(np.max(np.abs(transfer.closed_loop(grid, ALPHA_TRACK, RHO_TRACK, 1.5, gain))))
    assert transfer.peaking_db(ALPHA_TRACK, RHO_TRACK, 1.5, gain) == pytest.approx(largest, abs=1e-4)


def test_latency_below_one_cycle_is_refused():
    with pytest.raises(ValueError):
        transfer.closed_loop([1e6], ALPHA_TRACK, RHO_TRACK, 0.5)


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

PERIOD = 320 * PS                 # CKV/2 at FCW 25
OFFSET = 0.125 * REFERENCE        # fractional spur at FCW_F 1/8


def tone(size, amplitude, offset=OFFSET, start=0.3):
    """A sinusoidal DTC error of amplitude seconds as phase in UI, on a drift and an offset."""
    edges = np.arange(size)
    return amplitude / PERIOD * np.sin(2 * np.pi * offset / REFERENCE * edges + start) + 1e-4 * edges + 0.2


# A DTC error A sin(w t) moves the edges by A / T UI, a phase modulation of index
# 2 pi A / T radians, whose first sidebands stand J1 ~ pi A / T against the carrier.
@pytest.mark.parametrize("size", [8192, 10007])
@pytest.mark.parametrize("amplitude", [1 * PS, 2 * PS, 4.5 * PS])
def test_known_spur_level(size, amplitude):
    expected = 20 * math.log10(math.pi * amplitude / PERIOD)
    assert spectrum.spur_dbc(tone(size, amplitude), OFFSET) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("first, second", [(1 * PS, 3 * PS), (3 * PS, 1 * PS)])
def test_each_spur_at_its_own_offset(first, second):
    other = 2.5 * OFFSET
    phase = tone(8192, first) + tone(8192, second, offset=other, start=1.1)
    assert spectrum.spur_dbc(phase, OFFSET) == pytest.approx(20 * math.log10(math.pi * first / PERIOD), abs=0.1)
    assert spectrum.spur_dbc(phase, other) == pytest.approx(20 * math.log10(math.pi * second / PERIOD), abs=0.1)


def test_spur_elsewhere_is_not_reported():
    phase = tone(8192, 4 * PS, offset=2 * OFFSET)
    assert spectrum.spur_dbc(phase, OFFSET) < 20 * math.log10(math.pi * 4 * PS / PERIOD) - 80


@pytest.mark.parametrize("offset", [0.0, 10e3, REFERENCE / 2])
def test_offset_outside_the_spectrum_is_refused(offset):
    with pytest.raises(ValueError):
        spectrum.spur_dbc(tone(8192, PS), offset)
