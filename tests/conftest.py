import pytest


@pytest.fixture
def printed(capsys):
    """The figures printed as name = value since the last call."""

    def read():
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                assert name not in figures, f"{name} printed twice"
                figures[name] = float(value)
        return figures

    return read


@pytest.fixture
def run_main(monkeypatch, capsys):
    """Exit code and stderr of run.main on a folder that must fail, called as signoff calls it."""
    from measure.run import main

    def call(measure, folder):
        monkeypatch.setattr("sys.argv", ["post", str(folder)])
        with pytest.raises(SystemExit) as stop:
            main(measure)
        return stop.value.code, capsys.readouterr().err

    return call
