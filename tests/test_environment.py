import importlib.metadata
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from upwave import UpwaveError, environment, extract, logic, ngspice, store
from upwave.characterise import Characterisation
from upwave.ngspice import Deck
from upwave.readers import DeckError

from test_cache import CELL, switch_build
from test_figures import CORNER, DRIVER, switch_kit
from test_runner import cache_entries, rc_text

TOOLS = ("ngspice", "magic", "iverilog", "vvp")


@pytest.fixture
def home(tmp_path, monkeypatch):
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return folder


def record_key(work, extracted):
    runner = ngspice.Runner(work / "build", jobs=1, log=lambda text: None)
    return Characterisation(runner, switch_kit(), CORNER, CELL, extracted=extracted, log=lambda text: None,
                            driver=DRIVER).key()


def magic_kit(folder):
    layouts = folder / "mag"
    layouts.mkdir(parents=True)
    (layouts / f"{CELL}.mag").write_text("magic\n<< end >>\n")
    (folder / "magicrc").write_text("tech load sky130A\n")
    return replace(switch_kit(), magicrc=folder / "magicrc", layouts=layouts)


def test_start_up_file_changes_record_key(switch_build, home):
    work, extracted = switch_build
    before = record_key(work, extracted)

    (home / ".spiceinit").write_text("option gmin=1e-6\n")
    added = record_key(work, extracted)
    (home / ".spiceinit").write_text("option gmin=1e-12\n")

    assert len({before, added, record_key(work, extracted)}) == 3


@pytest.mark.parametrize("name", environment.HOME_FILES)
def test_start_up_file_changes_deck_key(name, tmp_path, home):
    text = rc_text("rc")
    before = ngspice.deck_key(text, tmp_path)

    (home / name).write_text("option gmin=1e-6\n")
    added = ngspice.deck_key(text, tmp_path)
    (home / name).write_text("option gmin=1e-12\n")

    assert len({before, added, ngspice.deck_key(text, tmp_path)}) == 3


def test_icarus_flags_change_truth_key(monkeypatch):
    testbench = "module tb;\nendmodule\n"
    before = logic.truth_key(switch_kit(), testbench)

    monkeypatch.setattr(environment, "ICARUS_FLAGS", (*environment.ICARUS_FLAGS[:-1], "-DUNIT_DELAY=#1"))

    assert logic.truth_key(switch_kit(), testbench) != before


def test_parser_change_changes_every_key(switch_build, monkeypatch):
    work, extracted = switch_build
    kit = magic_kit(work / "kit")
    readers = work / "readers.py"
    readers.write_text(environment.READERS.read_text())
    monkeypatch.setattr(environment, "READERS", readers)

    def keys():
        return (ngspice.deck_key(rc_text("rc"), work), record_key(work, extracted),
                extract.extraction_key(kit, CELL, ["A", "Y"]))

    before = keys()
    readers.write_text(readers.read_text().replace('END = "@@end"', 'END = "@@done"'))
    after = keys()

    assert [old != new for old, new in zip(before, after)] == [True, True, True]


def test_spinit_and_code_models_are_digested(tmp_path, monkeypatch):
    model = tmp_path / "lib" / "analog.cm"
    model.parent.mkdir()
    model.write_bytes(b"first")
    script = tmp_path / "scripts" / "spinit"
    script.parent.mkdir()
    script.write_text(f"if $?xspice_enabled\n codemodel {model}\nend\n")
    monkeypatch.delenv("SPICE_SCRIPTS", raising=False)
    monkeypatch.setenv("SPICE_LIB_DIR", str(tmp_path))
    first = environment.part()

    model.write_bytes(b"second")
    second = environment.part()
    script.write_text(f"* edited\nif $?xspice_enabled\n codemodel {model}\nend\n")

    assert len({first, second, environment.part()}) == 3
    model.unlink()
    with pytest.raises(UpwaveError, match="analog.cm, which is missing"):
        environment.part()


@pytest.mark.parametrize("where", ["SPICE_SCRIPTS", "SPICE_LIB_DIR", "prefix"])
def test_missing_spinit_fails(where, tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_SCRIPTS", raising=False)
    monkeypatch.delenv("SPICE_LIB_DIR", raising=False)
    if where == "prefix":
        monkeypatch.setattr(environment, "_binary", tmp_path / "bin" / "ngspice")
    else:
        monkeypatch.setenv(where, str(tmp_path))

    with pytest.raises(UpwaveError, match=rf"start-up script {re.escape(str(tmp_path))}/\S*spinit is missing"):
        environment.part()


def test_relative_code_model_fails(tmp_path, monkeypatch):
    (tmp_path / "spinit").write_text("codemodel lib/analog.cm\n")
    monkeypatch.setenv("SPICE_SCRIPTS", str(tmp_path))

    with pytest.raises(UpwaveError, match="by a relative path"):
        environment.part()


@pytest.mark.parametrize("tool", TOOLS)
def test_tool_not_on_path_fails(tool, tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_SCRIPTS", str(environment.spinit().parent))
    folder = tmp_path / "bin"
    folder.mkdir()
    for other in TOOLS:
        if other != tool:
            wrapper = folder / other
            wrapper.write_text(f'#!/bin/sh\nPATH="{os.environ["PATH"]}" exec "{shutil.which(other)}" "$@"\n')
            wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setattr(store, "_versions", {})
    monkeypatch.setattr(store, "_version", None)

    with pytest.raises(UpwaveError, match=rf"^{tool} is not on PATH$"):
        environment.part()


def test_missing_package_fails(monkeypatch):
    def missing(name):
        raise importlib.metadata.PackageNotFoundError(name)

    monkeypatch.setattr(environment, "_packages", {})
    monkeypatch.setattr(environment.importlib.metadata, "version", missing)

    with pytest.raises(UpwaveError, match="^Python package numpy is not installed$"):
        environment.part()


def test_model_deck_without_load_time_fails(runner):
    text = rc_text("rc with models")

    with pytest.raises(DeckError, match="no 'Netlist loading time' line") as caught:
        runner.run_one(Deck("rc with models", text, ("t50",)))

    assert caught.value.deck == "rc with models"
    assert cache_entries(runner) == []
    runner.run_one(Deck("rc with models", text.replace("stop after", "rusage netloadtime\nstop after"), ("t50",)))
    assert runner.stats.model_loads == 2
    assert runner.stats.load_seconds > 0
    assert len(cache_entries(runner)) == 1


def test_environment_imports_neither_logic_nor_ngspice():
    code = "import sys, upwave.environment; print(' '.join(sorted(name for name in sys.modules if name.startswith('upwave'))))"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                          cwd=Path(__file__).resolve().parent.parent)
    loaded = done.stdout.split()
    assert "upwave.environment" in loaded
    assert "upwave.logic" not in loaded and "upwave.ngspice" not in loaded
