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
