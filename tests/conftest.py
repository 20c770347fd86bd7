import pytest

from upwave import environment, ngspice


class NgspiceStarted(Exception):
    pass


@pytest.fixture
def runner(tmp_path):
    return ngspice.Runner(tmp_path / "build", jobs=1, log=lambda text: None)


@pytest.fixture
def block_ngspice(monkeypatch):
    """Once called, any process started raises NgspiceStarted."""
    def refuse(*args, **kwargs):
        raise NgspiceStarted(args[0] if args else kwargs.get("args"))

    def block():
        environment.part()
        monkeypatch.setattr(ngspice.subprocess, "run", refuse)
        monkeypatch.setattr(ngspice.subprocess, "Popen", refuse)
        monkeypatch.setenv("PATH", "")

    return block


@pytest.fixture
def no_ngspice(block_ngspice):
    block_ngspice()
