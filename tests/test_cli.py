import pytest

from upwave import cli

LIBRARY = """name = "sky130_ring"
kit = "sky130hd"
corners = ["tt_025C_1v80"]
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]
"""


def run(tmp_path, text, capsys):
    path = tmp_path / "library.toml"
    path.write_text(text)
    status = cli.main(["--config", str(path), "--build", str(tmp_path / "build"), "liberty"])
    return status, capsys.readouterr().err


@pytest.mark.parametrize("text, reason", [
    (LIBRARY.replace('corners = ["tt_025C_1v80"]', 'corners = ["tt_025C_1v80"'), "is not valid TOML"),
    (LIBRARY.replace('kit = "sky130hd"\n', ""), "lacks kit"),
    (LIBRARY.replace('corners = ["tt_025C_1v80"]', 'corners = "tt_025C_1v80"'), "corners is not a list of names"),
    (LIBRARY.replace('cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]', "cells = [1]"), "cells is not a list of names"),
])
def test_garbled_library_description(tmp_path, capsys, text, reason):
    status, error = run(tmp_path, text, capsys)

    assert status == 1
    assert len(error.strip().splitlines()) == 1
    assert str(tmp_path / "library.toml") in error
    assert reason in error
    assert "Traceback" not in error


def test_missing_library_description(tmp_path, capsys):
    status = cli.main(["--config", str(tmp_path / "gone.toml"), "liberty"])

    assert status == 1
    assert "no library description" in capsys.readouterr().err
