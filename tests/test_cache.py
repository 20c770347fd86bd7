import json
import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

from upwave import UpwaveError, header, kit as kits, ngspice
from upwave.characterise import Characterisation

from test_figures import CORNER, DRIVER, SWITCH, switch_kit

CELL = "switch__inv_strong_pulldown"
TESTS = Path(__file__).resolve().parent
BUILD_SCRIPT = """
import sys
sys.path[:0] = [{tests!r}, {root!r}]
from pathlib import Path
from upwave import ngspice
from upwave.characterise import Characterisation
from test_figures import CORNER, DRIVER, switch_kit
runner = ngspice.Runner(Path({build!r}), jobs=1, log=lambda text: None)
Characterisation(runner, switch_kit(), CORNER, {cell!r}, extracted=Path({extracted!r}), log=lambda text: None,
                 driver=DRIVER).run()
"""


def body(card):
    return f"* key test\n{card}\n.control\nstop after 10\nop\n.endc\n.end\n"


def test_cache_keys_differ_between_corners_and_model_sets(tmp_path):
    kit = kits.load("sky130hd")
    keys = {}
    for corner_name, models in (("tt_025C_1v80", "combined"), ("ss_100C_1v60", "combined"), ("ff_n40C_1v95", "combined"),
                                ("tt_025C_1v80", "discrete"), ("ss_100C_1v60", "discrete")):
        card = kits.model_card(kit, kit.corner(corner_name), tmp_path / "models", model_set=models)
        keys[(corner_name, models)] = ngspice.deck_key(body(card), tmp_path)

    again = kits.model_card(kit, kit.corner("ss_100C_1v60"), tmp_path / "models", model_set="discrete")
    assert ngspice.deck_key(body(again), tmp_path) == keys[("ss_100C_1v60", "discrete")]
    assert len(set(keys.values())) == len(keys)


def test_sections_of_one_set_differ_in_content(tmp_path):
    kit = kits.load("sky130hd")
    files = {}
    for name in ("tt_025C_1v80", "ss_100C_1v60"):
        card = kits.model_card(kit, kit.corner(name), tmp_path / "models")
        files[name] = ngspice.referenced_files(body(card), tmp_path)

    assert set(files["tt_025C_1v80"]) != set(files["ss_100C_1v60"])


def test_unknown_model_set_refused(tmp_path):
    kit = kits.load("sky130hd")

    with pytest.raises(UpwaveError, match=r"kit sky130hd has no model set 'nokit' \(it has combined, discrete\)"):
        kits.model_card(kit, kit.corner("tt_025C_1v80"), tmp_path, model_set="nokit")


def test_corner_without_matching_kit_liberty():
    kit = kits.load("sky130hd")
    slow = replace(kit.corner("ss_100C_1v60"), liberty=kit.corner("tt_025C_1v80").liberty)

    with pytest.raises(UpwaveError, match=r"corner ss_100C_1v60 \(1.6 V, 100.0 C\) has no kit Liberty of matching voltage "
                                          r"and temperature: sky130_fd_sc_hd__tt_025C_1v80.lib is 1.8\d* V, 25\.\d+ C"):
        header.read(slow)


def test_each_corner_reads_its_own_header():
    kit = kits.load("sky130hd")

    for name in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        corner = kit.corner(name)
        conditions = header.read(corner)["operating_conditions"]
        assert (float(conditions["voltage"]), float(conditions["temperature"])) == (corner.vdd, corner.temp)


@pytest.fixture
def switch_build(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in (CELL, DRIVER):
        shutil.copy(SWITCH / f"{name}.spice", extracted)
    return tmp_path, extracted


def characterise(build, extracted):
    runner = ngspice.Runner(build, jobs=2, log=lambda text: None)
    record = Characterisation(runner, switch_kit(), CORNER, CELL, extracted=extracted, log=lambda text: None,
                              driver=DRIVER).run()
    return record, runner.stats


def test_template_change_reruns_only_its_decks(switch_build, monkeypatch):
    work, extracted = switch_build
    decks = work / "decks"
    shutil.copytree(ngspice.DECKS, decks)
    monkeypatch.setattr(ngspice, "DECKS", decks)
    first, stats = characterise(work / "build", extracted)
    assert stats.processes > 20 and stats.by_step["power"].processes == 1

    again, warm = characterise(work / "build", extracted)
    assert warm.processes == 0 and again == first

    template = decks / "leakage.sp.j2"
    template.write_text(template.read_text().replace(".end\n", "* edited\n.end\n"))
    edited, after = characterise(work / "build", extracted)
    assert after.processes == 1
    assert set(after.by_step) == {"power"}
    assert edited == first

    template = decks / "transient.sp.j2"
    template.write_text(template.read_text().replace(".end\n", "* edited\n.end\n"))
    _, after = characterise(work / "build", extracted)
    assert after.processes == stats.processes - stats.by_step["power"].processes - stats.by_step["logic"].processes
    assert "power" not in after.by_step and "logic" not in after.by_step


def entries(cache):
    return [path for path in cache.rglob("*") if path.is_file() and not path.name.endswith(".part")]


def test_killed_build_leaves_no_corrupt_entry(switch_build):
    work, extracted = switch_build
    build = work / "build"
    script = BUILD_SCRIPT.format(tests=str(TESTS), root=str(TESTS.parent), build=str(build), cell=CELL,
                                 extracted=str(extracted))
    process = subprocess.Popen([sys.executable, "-c", script], start_new_session=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    try:
        for _ in range(6000):
            if len(entries(build / "cache")) >= 12 or process.poll() is not None:
                break
            time.sleep(0.01)
    finally:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
    assert process.returncode == -signal.SIGKILL, process.stdout.read().decode()[-2000:]

    stored = entries(build / "cache")
    assert len(stored) >= 12
    for path in stored:
        assert path.suffix in (".json", ".txt")
        if path.suffix == ".json":
            assert set(json.loads(path.read_text())) == {"deck", "values", "log"}

    resumed, stats = characterise(build, extracted)
    fresh, clean = characterise(work / "clean", extracted)
    assert stats.hits >= len([path for path in stored if path.suffix == ".json"])
    assert stats.processes + stats.hits == clean.processes + clean.hits
    assert resumed == fresh


def test_record_key_follows_every_input(switch_build, monkeypatch):
    work, extracted = switch_build
    package = work / "package"
    shutil.copytree(Path(ngspice.__file__).parent, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr("upwave.characterise.PACKAGE", package)
    runner = ngspice.Runner(work / "build", jobs=1, log=lambda text: None)

    def key(cell=CELL, corner=CORNER, model_set="combined"):
        return Characterisation(runner, switch_kit(), corner, cell, extracted=extracted, log=lambda text: None,
                                driver=DRIVER, model_set=model_set).key()

    first = key()
    assert key() == first

    template = package / "decks" / "leakage.sp.j2"
    template.write_text(template.read_text() + "* edited\n")
    edited = key()
    assert edited != first

    netlist = extracted / f"{CELL}.spice"
    netlist.write_text(netlist.read_text().replace(".ends", "C99 Y 0 1f\n.ends"))
    assert key() not in (first, edited)

    assert key(corner=replace(CORNER, name="tt_025C_1v80_copy")) != key()
