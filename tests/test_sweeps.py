# ==============================================================================
# test_sweeps.py : full-sweep runner
# ==============================================================================

from arlinq import counter, dco, dtc, ngspice, sweeps, tdc


def stub(monkeypatch, failing=None):
    for module in (dco, dtc, tdc, counter):
        name = module.__name__.split(".")[-1]

        def sweep(folder, corner, name=name):
            if name == failing:
                raise ngspice.SimulationError(f"{name}: ngspice stopped")
            return {f"{name}_sweep_difference": 1.5}

        monkeypatch.setattr(module, "sweep", sweep)


def test_every_block_swept_in_its_own_folder(monkeypatch, tmp_path):
    stub(monkeypatch)
    found = sweeps.run(tmp_path, {"vdd": 1.2})
    assert set(found) == set(sweeps.BLOCKS)
    assert found["tdc"] == ({"tdc_sweep_difference": 1.5}, None)


def test_failed_sweep_is_reported_and_fails_the_command(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, failing="dtc")
    assert sweeps.main(["tt", "--dir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "Error: dtc: dtc: ngspice stopped" in printed
    assert "dco_sweep_difference = 1.5" in printed
    assert "dtc_sweep_difference" not in printed


def test_all_sweeps_passing_exit_zero(monkeypatch, tmp_path, capsys):
    stub(monkeypatch)
    assert sweeps.main(["slow", "--dir", str(tmp_path), "--block", "tdc"]) == 0
    assert "tdc_sweep_difference = 1.5" in capsys.readouterr().out
