# ==============================================================================
# test_blocks.py : figures that combine the block benches
# ==============================================================================

import pytest

from arlinq import blocks, ngspice
from arlinq.measure import MeasurementError


def test_tdc_span_in_dtc_steps():
    assert blocks.derived({"tdc_span_ps": 64.0, "dtc_step_ps": 34.0})["tdc_span_steps"] == pytest.approx(64 / 34)
    assert blocks.derived({"tdc_span_ps": 34.0, "dtc_step_ps": 64.0})["tdc_span_steps"] == pytest.approx(34 / 64)


@pytest.mark.parametrize("values", [{"tdc_span_ps": 64.0}, {"dtc_step_ps": 34.0}, {},
                                    {"tdc_span_ps": -64.0, "dtc_step_ps": 34.0},
                                    {"tdc_span_ps": 64.0, "dtc_step_ps": 0.0}])
def test_tdc_span_refuses_missing_or_bad(values):
    with pytest.raises(MeasurementError):
        blocks.derived(values)


def test_deck_and_tables_may_not_both_give_a_figure(monkeypatch, tmp_path):
    class Tables:
        @staticmethod
        def figures(folder):
            return {"dtc_step_ps": 34.0}

    monkeypatch.setattr(blocks.importlib, "import_module", lambda name: Tables)
    monkeypatch.setattr(ngspice, "run_bench", lambda body, folder, corner: {"dtc_power_mw": 0.5})
    assert blocks.bench_figures("dtc", tmp_path) == {"dtc_power_mw": 0.5, "dtc_step_ps": 34.0}

    monkeypatch.setattr(ngspice, "run_bench", lambda body, folder, corner: {"dtc_step_ps": 30.0})
    with pytest.raises(MeasurementError):
        blocks.bench_figures("dtc", tmp_path)


def test_benches_gathered_side_by_side(monkeypatch, tmp_path):
    given = {name: {f"{name}_figure": float(index)} for index, name in enumerate(blocks.BENCHES)}
    monkeypatch.setattr(blocks, "bench_figures", lambda name, folder, corner: given[name])
    found = blocks.measure(tmp_path)
    assert found == {key: value for figures in given.values() for key, value in figures.items()}


def test_two_benches_may_not_give_the_same_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "bench_figures", lambda name, folder, corner: {"shared_figure": 1.0})
    with pytest.raises(MeasurementError):
        blocks.measure(tmp_path)


def test_failed_bench_fails_the_run(monkeypatch, tmp_path):
    def bench(name, folder, corner):
        if name == "dco":
            raise ngspice.SimulationError("dco: ngspice stopped")
        return {f"{name}_figure": 1.0}

    monkeypatch.setattr(blocks, "bench_figures", bench)
    with pytest.raises(ngspice.SimulationError):
        blocks.measure(tmp_path)


def test_main_runs_at_lowest_priority(monkeypatch, tmp_path, capsys):
    asked = []
    monkeypatch.setattr(blocks.os, "nice", lambda increment: asked.append(increment))
    monkeypatch.setattr(blocks, "measure", lambda folder, corner: {"tdc_span_ps": 64.0, "dtc_step_ps": 32.0})
    monkeypatch.setattr(blocks, "model_figures", lambda folder, values, corner: {"bandwidth_mhz": 1.9})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main() == 0
    assert asked == [19]
    printed = capsys.readouterr().out
    assert "tdc_span_steps = 2" in printed
    assert "bandwidth_mhz = 1.9" in printed


def stub_model(monkeypatch, loop_figures, noise_figures):
    asked = []
    monkeypatch.setattr(blocks.model_analog, "parameters_from_blocks", lambda folder: "tables")
    monkeypatch.setattr(blocks.model_loop, "figures", lambda parameters: dict(loop_figures))
    monkeypatch.setattr(blocks.model_loop, "preset_band", lambda parameters, fcw: 18)
    monkeypatch.setattr(blocks.model_loop, "nearest_fine", lambda parameters, band, fcw: 97)

    def estimates(folder, parameters, corner, band, fine, fcw):
        asked.append((folder.name, parameters, corner, band, fine, fcw))
        return dict(noise_figures)

    monkeypatch.setattr(blocks.noise, "noise_figures", estimates)
    return asked


def test_model_may_not_repeat_a_bench_figure(monkeypatch, tmp_path):
    stub_model(monkeypatch, {"dtc_step_ps": 30.0, "spur_dbc": -60.0}, {"jitter_ps": 0.4})
    with pytest.raises(blocks.MeasurementError, match="dtc_step_ps"):
        blocks.model_figures(tmp_path, {"dtc_step_ps": 34.0})
    assert blocks.model_figures(tmp_path, {"tdc_lsb_ps": 4.0}) == {"dtc_step_ps": 30.0, "spur_dbc": -60.0,
                                                                   "jitter_ps": 0.4}


def test_noise_runs_at_the_codes_of_lock(monkeypatch, tmp_path):
    asked = stub_model(monkeypatch, {"spur_dbc": -60.0}, {"jitter_ps": 0.4})
    blocks.model_figures(tmp_path, {}, "slow")
    assert asked == [("noise", "tables", "slow", 18, 97, 25.125)]


def test_model_and_noise_may_not_give_the_same_figure(monkeypatch, tmp_path):
    stub_model(monkeypatch, {"jitter_ps": 0.3}, {"jitter_ps": 0.4})
    with pytest.raises(blocks.MeasurementError, match="jitter_ps"):
        blocks.model_figures(tmp_path, {})


def test_model_failure_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(blocks.os, "nice", lambda increment: None)
    monkeypatch.setattr(blocks, "measure", lambda folder, corner: {"tdc_span_ps": 64.0, "dtc_step_ps": 32.0})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main() == 1
    assert "no dco, dtc, tdc, counter bench folder" in capsys.readouterr().out
