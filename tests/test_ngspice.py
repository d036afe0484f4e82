# ==============================================================================
# test_ngspice.py : run priority of the loop runs
# ==============================================================================

from arlinq import ngspice


def test_normal_priority_undoes_the_niceness(monkeypatch):
    steps = []

    def nice(increment):
        steps.append(increment)
        return 19 if increment == 0 else 0

    monkeypatch.setattr(ngspice.os, "nice", nice)
    assert ngspice.normal_priority() == 0
    assert steps == [0, -19]


def test_normal_priority_keeps_the_niceness_without_permission(monkeypatch):

    def nice(increment):
        if increment < 0:
            raise PermissionError("not permitted")
        return 10

    monkeypatch.setattr(ngspice.os, "nice", nice)
    assert ngspice.normal_priority() == 10


def test_corners_hold_the_crossings():
    found = ngspice.corners()
    assert {"tt", "slow", "fast", "slow_cold", "fast_hot"} <= set(found)
    assert (found["slow_cold"]["process"], found["slow_cold"]["vdd"], found["slow_cold"]["temp"]) == ("ss", 1.14, -40)
    assert ".temp -40" in ngspice.header(found["slow_cold"])
