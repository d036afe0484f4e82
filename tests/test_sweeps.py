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


class Done:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.returncode = stdout, returncode


def test_settling_runs_at_both_fcw_ends_at_slow(monkeypatch, tmp_path, capsys):
    stub(monkeypatch)
    commands = []

    def fake(command, **options):
        commands.append(command)
        fcw = float(command[command.index("--fcw") + 1])
        if fcw > 25:
            return Done("note: corner slow\nError: CKFB drops or adds a pulse at 2.07 ns\n", 1)
        return Done("locked = 1\nlock_time_ns = 176\n")

    monkeypatch.setattr(sweeps.subprocess, "run", fake)
    assert sweeps.main(["slow", "--dir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "settle_2441_locked = 1" in printed and "settle_2441_lock_time_ns = 176" in printed
    assert "Error: settle-ends 25.59: FCW 25.59: Error: CKFB drops or adds a pulse at 2.07 ns" in printed
    assert "dco_sweep_difference = 1.5" in printed
    assert sorted(command[command.index("--fcw") + 1] for command in commands) == ["24.41", "25.59"]
    assert all(command[3] == "slow" for command in commands)
    assert (tmp_path / "settle" / "fcw-24.41" / "settle.log").read_text().startswith("locked = 1")


def test_settling_ends_are_not_run_at_typical(monkeypatch, tmp_path, capsys):
    stub(monkeypatch)
    monkeypatch.setattr(sweeps.subprocess, "run", lambda *args, **kwargs: Done("locked = 1\n"))
    assert sweeps.main(["tt", "--dir", str(tmp_path)]) == 0
    assert "settle_" not in capsys.readouterr().out
    assert sweeps.main(["tt", "--dir", str(tmp_path), "--block", "settle-ends"]) == 1
    assert "made at slow and fast" in capsys.readouterr().out
