# ==============================================================================
# test_tables.py : loop-run tables from known block tables
# ==============================================================================

import numpy as np
import pytest

from arlinq import counter, dco, dtc, fit, tables, tdc
from arlinq.measure import MeasurementError

PS = 1e-12
CODES = np.arange(20)


def dtc_table(t0=380 * PS, step=34 * PS):
    return dtc.make_table(CODES, t0 + step * CODES, 0.35e-3)


def tdc_table(offset=85 * PS, lsb=4 * PS, stop_path=44 * PS):
    thresholds = offset + lsb * np.arange(1, 17)
    return tdc.TdcTable(thresholds, lsb, offset, 16 * lsb, stop_path, 0.7e-9, 0.25e-3,
                        np.zeros((8, 3)), thresholds, np.zeros(2))


def dco_table(preset=99, slope=0.4e6, curve=0.0):
    codes = preset + np.array([-16, -8, 0, 8, 16])
    frequencies = 6.28125e9 + slope * (codes - preset) + curve * (codes - preset) ** 2
    middle = np.full(dco.BANDS, np.nan)
    middle[[17, 18, 19]] = [6.24e9, 6.27e9, 6.30e9]
    return dco.DcoTable(np.full(dco.BANDS, np.nan), np.full(dco.BANDS, np.nan), middle, 18, preset, codes,
                        frequencies, slope, 3.2, 1.22, 5.5e-3, 0.4, 6.28125e9)


# ------------------------------------------------------------------------------
# Phase path
# ------------------------------------------------------------------------------

def test_phase_fit_takes_the_lines_and_adds_the_buffer():
    phase = tables.phase_fit(dtc_table(), tdc_table(), buffer=75 * PS)
    assert phase.dtc.t0 == pytest.approx(455 * PS, abs=1e-3 * PS)
    assert phase.dtc.step == pytest.approx(34 * PS, abs=1e-3 * PS)
    assert phase.tdc.lsb == pytest.approx(4 * PS, abs=1e-6 * PS)
    assert phase.tdc.offset == pytest.approx(85 * PS, abs=1e-6 * PS)
    assert phase.stop_path == pytest.approx(44 * PS, abs=1e-6 * PS)
    assert phase.dtc_delays.size == fit.DTC_STAGES
    assert phase.dtc_delays[0] == pytest.approx(455 * PS, abs=1e-3 * PS)
    assert phase.dtc_delays[19] == pytest.approx(455 * PS + 19 * 34 * PS, abs=1e-3 * PS)
    assert set(phase.dtc_converted.tolist()) == set(CODES.tolist())
    np.testing.assert_allclose(phase.tdc_thresholds / PS, 85 + 4 * np.arange(1, 17))


def test_phase_fit_without_a_buffer_keeps_the_pin_delays():
    phase = tables.phase_fit(dtc_table(), tdc_table())
    assert phase.dtc.t0 == pytest.approx(380 * PS, abs=1e-3 * PS)


# ------------------------------------------------------------------------------
# DCO
# ------------------------------------------------------------------------------

def test_dco_fit_slope_and_bands_of_a_known_bank():
    fine, local, bands = tables.dco_fit(dco_table(slope=0.4e6, curve=1e3))
    assert local.code == 99
    assert local.slope == pytest.approx(0.4e6, rel=1e-6)
    assert local.frequency == pytest.approx(6.28125e9, abs=1.0)
    assert fine.lsb == pytest.approx(0.4e6, rel=1e-6)
    assert fit.fine_preset(fine) == 99
    assert bands == {17: 6.24e9, 18: 6.27e9, 19: 6.30e9}
    assert tables.band_step(bands) == pytest.approx(30e6)


def test_dco_fit_of_a_halved_bank_halves_the_slope():
    _, local, _ = tables.dco_fit(dco_table(slope=0.2e6))
    assert local.slope == pytest.approx(0.2e6, rel=1e-6)


def test_band_step_needs_two_bands():
    with pytest.raises(MeasurementError):
        tables.band_step({18: 6.27e9})


# ------------------------------------------------------------------------------
# Whole corner
# ------------------------------------------------------------------------------

def test_measure_corner_puts_the_counter_at_the_dco_preset(monkeypatch, tmp_path):
    asked = {}
    table = counter.GateTable(np.array([-10.0, 60.0]) * PS, np.array([110.0, 100.0]) * PS)
    clock = counter.CounterTable(6.28e9, 45 * PS, 100 * PS, 30 * PS, 30 * PS, table, -12 * PS, -6 * PS,
                                 95 * PS, 120 * PS, None, None)

    def characterise_dco(folder, corner, fcw, load="none"):
        asked["load"] = load
        return dco_table()

    def characterise_counter(folder, corner, *, band, fine, fcw):
        asked["codes"] = (band, fine)
        return clock

    monkeypatch.setattr(dco, "characterise", characterise_dco)
    monkeypatch.setattr(counter, "characterise", characterise_counter)
    monkeypatch.setattr(dtc, "characterise", lambda folder, corner: dtc_table())
    monkeypatch.setattr(dtc, "buffer_delay", lambda folder: 75 * PS)
    monkeypatch.setattr(tdc, "characterise", lambda folder, corner: tdc_table())
    fitted = tables.measure_corner(tmp_path, {"vdd": 1.2})
    assert asked == {"load": "divider", "codes": (18, 99)}
    assert fitted.band == 18 and fitted.clock is clock
    assert fitted.presets["FINE"] == 99
    assert fitted.presets["G"] == int(round(fit.ckfb_period() / (34 * PS) * 1024))
    assert fitted.phase.dtc.t0 == pytest.approx(455 * PS, abs=1e-3 * PS)
    assert fitted.band_step == pytest.approx(30e6)
    assert fitted.local.slope == pytest.approx(0.4e6, rel=1e-6)
