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


def test_groups_gathered_into_one_set():
    groups = {"dco": {"band_low_ghz": 5.6}, "tdc": {"tdc_lsb_ps": 4.0}, "bias": {"ib_ua": 50.0}}
    assert blocks.gather(groups) == {"band_low_ghz": 5.6, "tdc_lsb_ps": 4.0, "ib_ua": 50.0}


def test_two_blocks_may_not_give_the_same_figure():
    with pytest.raises(MeasurementError, match="shared_figure"):
        blocks.gather({"dco": {"shared_figure": 1.0}, "dtc": {"shared_figure": 2.0}})


class Bank:
    band, preset, slope, startup_gain = 18, 99, 0.4e6, 3.1


def stub_blocks(monkeypatch, failing=None):
    """Every block's characterisation stubbed, recording the options that each folder got."""
    asked = {}

    def stub(name, result):
        def characterise(folder, corner=None, *positional, **options):
            asked[folder.name] = options
            if name == failing:
                raise ngspice.SimulationError(f"{name}: ngspice stopped")
            return result
        return characterise

    for module in (blocks.dco, blocks.dtc, blocks.tdc, blocks.counter):
        name = module.__name__.split(".")[-1]
        monkeypatch.setattr(module, "characterise", stub(name, Bank() if name == "dco" else name))
        monkeypatch.setattr(module, "figures", lambda value, name=name: {f"{name}_figure": 1.0})
    monkeypatch.setattr(ngspice, "run_bench", lambda body, folder, corner: {"ib_ua": 50.0})
    return asked


def test_characterise_runs_every_block_and_the_counter_at_the_loaded_preset(monkeypatch, tmp_path):
    asked = stub_blocks(monkeypatch)
    groups = blocks.characterise(tmp_path)
    assert asked["dco"] == {"every_band": True}
    assert asked["dco-divider"] == {"load": "divider"}
    assert asked["counter"] == {"band": 18, "fine": 99, "fcw": 25.125}
    assert set(asked) == {"dco", "dco-divider", "counter", "dtc", "tdc"}
    assert groups["bias"] == {"ib_ua": 50.0}
    assert groups["loaded"]["dco_loaded_preset"] == 99
    assert blocks.gather(groups)["dtc_figure"] == 1.0


def test_failed_block_fails_the_run(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, failing="dco")
    with pytest.raises(ngspice.SimulationError):
        blocks.characterise(tmp_path)


def test_main_runs_at_lowest_priority(monkeypatch, tmp_path, capsys):
    asked = []
    monkeypatch.setattr(blocks.os, "nice", lambda increment: asked.append(increment))
    monkeypatch.setattr(blocks, "characterise", lambda folder, corner: {"tdc": {"tdc_span_ps": 64.0},
                                                                       "dtc": {"dtc_step_ps": 32.0}})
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
    monkeypatch.setattr(blocks, "characterise", lambda folder, corner: {"tdc": {"tdc_span_ps": 64.0},
                                                                       "dtc": {"dtc_step_ps": 32.0}})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main() == 1
    assert "no dco, dtc, tdc, counter table folder" in capsys.readouterr().out
