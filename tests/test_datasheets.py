import json
import re
import subprocess

import numpy as np
import pytest

from upwave import UpwaveError, cli, datasheets, drive, receiver

from test_receiver import CELL, CORNER, FF, PS, small_record, write

SHORT = CELL.split("__", 1)[-1]
NAME = "switch_cells"
CONFIG = {"name": NAME, "csm": {"left_out": {}}}
REVISION = "abc1234"
BAND_LOAD = 6 * FF
DRIVE_LOADS = [3 * FF, 6 * FF, 12 * FF, 24 * FF, 48 * FF, 96 * FF]
GRID = [-0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5]
PAGES = ["summary", "delay/A-Y/fall", "delay/A-Y/rise", "capacitance/A", "drive/A-Y", "model/A-Y", "errors/A-Y"]


def band_charge(edge, swing, slew):
    return FF * ({"rise": 2.0, "fall": 1.9}[edge] + {"20_80": 0.0, "0_50": 0.1, "50_80": -0.1}[swing] + slew / (200 * PS))


def record():
    """The receiver tests' small record with what a datasheet reads besides: drive fits, both capacitance methods and
    stage rows at the calibration load."""
    found = small_record()
    found |= {"vdd": CORNER.vdd, "temp": CORNER.temp, "kind": "one stage", "models": "combined"}
    arc = found["arcs"][0]
    arc["drive"] = {}
    for edge in ("rise", "fall"):
        fits = {"input_slew": 40 * PS, "loads": DRIVE_LOADS}
        for swing, (intercept, ohms) in {"0_50": (20 * PS, 3e3), "20_80": (8 * PS, 4e3)}.items():
            times = [intercept + ohms * load * (1 + 0.01 * (-1) ** index) for index, load in enumerate(DRIVE_LOADS)]
            fits[swing] = drive.fit(DRIVE_LOADS, times, swing, CORNER.vdd)
        arc["drive"][edge] = fits

    # stage rows at the calibration load, two inside the 10 to 100 ps band and one past it
    values = {}
    for edge in ("rise", "fall"):
        for slew in (20 * PS, 60 * PS, 300 * PS):
            arc["charge_points"][edge].append({"slew": slew, "load": BAND_LOAD, "driver": "stage", "on_grid": False,
                                               "charge_cap": {swing: band_charge(edge, swing, slew)
                                                              for swing in ("20_80", "0_50", "50_80")}})
        for swing in ("20_80", "0_50", "50_80"):
            values[f"{edge}_{swing}"] = float(np.mean([band_charge(edge, swing, slew) for slew in (20 * PS, 60 * PS)]))
    comparison = [{"edge": edge, "swing": swing, "load": load, "ohms": 5e3, "series_slew": slew * 1.02,
                   "charge_slew": slew, "charge_driver": "stage", "series": 1.05 * band_charge(edge, swing, slew),
                   "charge": band_charge(edge, swing, slew), "spread": 0.05}
                  for edge in ("rise", "fall") for swing in ("20_80", "0_50", "50_80") for load in (1 * FF, BAND_LOAD)
                  for slew in (20 * PS, 60 * PS)]
    found["pins"]["A"]["capacitance"] |= {"comparison": comparison, "band": {"slews": [10 * PS, 100 * PS], "load": BAND_LOAD},
                                          "band_values": values}
    return found


def model():
    current = [[1e-4 * (0.9 - pin) * (1 + 0.1 * output) for output in GRID] for pin in GRID]
    charge = [[1e-15 * (pin - 0.3 * output) for output in GRID] for pin in GRID]
    stage = {"grid": GRID, "current": current, "charge_pin": charge, "charge_output": [row[::-1] for row in charge],
             "nodes": {"pin": "A", "output": "Y"}}
    return {"cell": CELL, "corner": CORNER.name, "pin": "A", "output": "Y", "stages": [stage]}


def playback():
    cases = [{"name": f"inv-{edge}-{load}fF", "edge": edge,
              "netlist": {"delay": 30 * PS + load * PS, "out_slew": 20 * PS + load * PS},
              "model": {"delay": 30.3 * PS + load * PS, "out_slew": 19.8 * PS + load * PS}}
             for edge in ("rise", "fall") for load in (1, 5)]
    return {"cell": CELL, "corner": CORNER.name, "arc": "A-Y", "cases": cases}


def signoff_item(kind, edge, tail, table, runs, slew="40 ps", load="4 fF"):
    name = f"{CELL}/{CORNER.name}/{kind}/A-Y/{edge}" + (f"/{tail}" if tail else "")
    return {"name": name, "status": "pass", "gate": True, "table_ps": table, "ngspice_ps": runs,
            "text": f"the table gives {table} ps at slew {slew} (the library's driver waveform), load {load}; ngspice"}


def report():
    items = [{"name": f"{CELL}/{CORNER.name}/capacitance/A", "status": "pass", "text": "capacitance"}]
    for edge in ("rise", "fall"):
        items += [signoff_item("delay", edge, "", 41.0, [41.5, 41.2]), signoff_item("slew", edge, "", 30.0, [30.4, 30.4]),
                  signoff_item("delay", edge, "between", 61.0, [60.0, 60.0], "70 ps", "12.5 fF"),
                  signoff_item("slew", edge, "between", 50.0, [51.0, 51.0], "70 ps", "12.5 fF")]
    return {"verdict": "PARTIAL", "checks": {"arcs": {"status": "pass", "items": items}}}


def dump(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def built(tmp_path):
    """A build folder with a record, its library, a model, its playback and a signoff report: (build, library)."""
    build, path = write(tmp_path, record())
    dump(build / "csm" / CORNER.name / f"{CELL}.A.json", model())
    dump(build / "csm" / "playback" / CORNER.name / f"{CELL}.A.json", playback())
    dump(build / "signoff" / NAME / "report.json", report())
    return build, receiver.read_library(path)


def sheet(built, config=CONFIG):
    build, library = built
    return datasheets.write(build, config, CORNER.name, CELL, library, REVISION, build / "datasheets")


def prepared(built, config=CONFIG):
    """Every page's key and title, the data read and checked but nothing drawn."""
    build, library = built
    return [(key, title) for key, title, _ in datasheets.pages(datasheets.Inputs(build, config, CORNER.name, CELL, library))]


def target(built):
    return built[0] / "datasheets" / CORNER.name / f"{CELL}.pdf"


def pdf_pages(path):
    return len(re.findall(rb"/Type\s*/Page\b(?!s)", path.read_bytes()))


def to_study(build):
    folder = build / "study" / "csm" / CORNER.name
    folder.mkdir(parents=True)
    (build / "csm" / CORNER.name / f"{CELL}.A.json").rename(folder / f"{CELL}.A.json")


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def fails(built, message, config=CONFIG):
    with pytest.raises(UpwaveError, match=message) as error:
        sheet(built, config)
    assert not target(built).exists()
    return str(error.value)


# a whole sheet

def test_sheet_has_its_pages_each_with_its_footer(built):
    written = sheet(built)

    assert written.path == target(built)
    assert pdf_pages(written.path) == len(PAGES)
    assert [page.key for page in written.pages] == PAGES
    for number, page in enumerate(written.pages, 1):
        assert page.footer.startswith(f"{SHORT} {CORNER.name}, page {number} of {len(PAGES)}  |  commit {REVISION}  |  "
                                      "upwave datasheets at ")
        assert "from inputs written up to" in page.footer and "/tmp" not in page.footer
    assert written.pages[3].title.startswith("capacitance of pin A by charge integration and by the series resistor")
    assert "(build/csm)" in written.pages[5].title


def test_left_out_model_is_read_from_the_study_and_says_so(built):
    build, _ = built
    to_study(build)
    config = {"name": NAME, "csm": {"left_out": {"capacitance": {f"{CELL}.A/{CORNER.name}": "pin charge 6% high"}}}}

    titles = dict(prepared(built, config))

    assert "(build/study/csm, left out)" in titles["model/A-Y"]


def test_png_of_one_page(built, tmp_path):
    build, library = built

    page = datasheets.write_png(build, CONFIG, CORNER.name, CELL, library, REVISION, "delay/A-Y/fall", tmp_path / "page.png")

    assert (tmp_path / "page.png").read_bytes().startswith(b"\x89PNG")
    assert page.footer.startswith(f"{SHORT} {CORNER.name}, page 2 of 7  |  commit {REVISION}")
    with pytest.raises(UpwaveError, match="has no page delay/A-Y/sideways"):
        datasheets.write_png(build, CONFIG, CORNER.name, CELL, library, REVISION, "delay/A-Y/sideways", tmp_path / "x.png")


def test_a_failed_sheet_removes_the_old_one(built, monkeypatch):
    build, library = built
    target(built).parent.mkdir(parents=True)
    target(built).write_bytes(b"%PDF-1.4 of an earlier run")
    other = dict(CONFIG, name="elsewhere")
    monkeypatch.setenv("UPWAVE_JOBS", "1")

    written, failures = datasheets.write_many(build, other, {CORNER.name: library}, [(CORNER.name, CELL)], REVISION,
                                              build / "datasheets", log=lambda text: None)

    assert written == []
    assert len(failures) == 1 and "error histograms of A-Y" not in failures[0]
    assert f"{SHORT} at {CORNER.name}, delay and slew of A-Y from a rise input" in failures[0]
    assert "run signoff first" in failures[0]
    assert not target(built).exists()


# missing figures

def test_cell_without_a_model_fails(built):
    (built[0] / "csm" / CORNER.name / f"{CELL}.A.json").unlink()

    message = fails(built, "no model")
    assert message.startswith(f"{SHORT} at {CORNER.name}, current-source model of A-Y: no model ")
    assert "run upwave csm first" in message


def test_model_in_the_study_that_is_not_left_out_fails(built):
    build, _ = built
    to_study(build)

    fails(built, "current-source model of A-Y: .* lies in build/study/csm, but csm.left_out does not leave")


def test_model_in_both_folders_fails(built):
    dump(built[0] / "study" / "csm" / CORNER.name / f"{CELL}.A.json", model())

    fails(built, "current-source model of A-Y: both .* exist")


def test_record_without_its_drive_fit_fails(built):
    edit(built[0] / "char" / CORNER.name / f"{CELL}.json", lambda data: data["arcs"][0].pop("drive"))

    fails(built, "delay and slew of A-Y from a rise input: arc A-Y has no drive fit of both output edges")


def test_drive_fit_without_its_times_fails(built):
    edit(built[0] / "char" / CORNER.name / f"{CELL}.json", lambda data: data["arcs"][0]["drive"]["fall"]["20_80"].pop("times"))

    fails(built, "the fall 20-80% drive fit holds no swing times")


@pytest.mark.parametrize("share, passes", [(1.5e-6, False), (0.5e-6, True)])
def test_drive_fit_that_is_not_the_fit_of_its_times(built, share, passes):
    def shift(data):
        data["arcs"][0]["drive"]["rise"]["0_50"]["slope"] *= 1 + share

    edit(built[0] / "char" / CORNER.name / f"{CELL}.json", shift)

    if passes:
        assert [key for key, _ in prepared(built)] == PAGES
    else:
        fails(built, "the rise 0-50% drive fit's slope .* is not the fit of its own times")


def test_no_signoff_report_fails(built):
    (built[0] / "signoff" / NAME / "report.json").unlink()

    fails(built, f"{SHORT} at {CORNER.name}, delay and slew of A-Y from a rise input: .*report.json is missing; "
          "run signoff first")


def test_signoff_report_without_the_arc_fails(built):
    edit(built[0] / "signoff" / NAME / "report.json",
         lambda data: [item.update(name=item["name"].replace("/A-Y/", "/B-Y/")) for item in data["checks"]["arcs"]["items"]])

    fails(built, "has no delay or slew item of .*/A-Y")


def test_no_playback_fails(built):
    (built[0] / "csm" / "playback" / CORNER.name / f"{CELL}.A.json").unlink()

    fails(built, "error histograms of A-Y: playback record .* is missing")


# garbled inputs

def test_record_that_is_not_json_fails(built):
    (built[0] / "char" / CORNER.name / f"{CELL}.json").write_text("{")

    fails(built, "characterisation record: characterisation record .* is not JSON")


@pytest.mark.parametrize("key, value, message", [
    ("current", "1e-4", "stage 1 current holds a value that is not a finite number"),
    ("current", [[1e-4] * len(GRID)] * 3, r"stage 1 current has shape \(3, 7\), not \(7, 7\)"),
    ("charge_pin", [[None] * len(GRID)] * len(GRID), "stage 1 charge_pin holds a value that is not a finite number"),
    ("grid", [0.0, 0.5, 0.4, 1.0, 1.5, 2.0, 2.5], "stage 1 grid is not a rising list"),
    ("grid", [-0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.6], "stage 1 grid is not evenly spaced")])
def test_garbled_model_fails(built, key, value, message):
    edit(built[0] / "csm" / CORNER.name / f"{CELL}.A.json", lambda data: data["stages"][0].update({key: value}))

    fails(built, f"current-source model of A-Y: {message}")


def test_model_of_another_pin_fails(built):
    edit(built[0] / "csm" / CORNER.name / f"{CELL}.A.json", lambda data: data.update(pin="B"))

    fails(built, "is the model of .* B at")


@pytest.mark.parametrize("share, passes", [(1.5e-6, False), (0.5e-6, True)])
def test_band_value_must_be_the_mean_of_its_points(built, share, passes):
    def shift(data):
        data["pins"]["A"]["capacitance"]["band_values"]["fall_50_80"] *= 1 + share

    edit(built[0] / "char" / CORNER.name / f"{CELL}.json", shift)

    if passes:
        assert [key for key, _ in prepared(built)] == PAGES
    else:
        fails(built, "capacitance of pin A: the fall 50-80% band value .* is not the mean of its points")


def test_signoff_item_that_gives_no_place_fails(built):
    edit(built[0] / "signoff" / NAME / "report.json",
         lambda data: data["checks"]["arcs"]["items"][1].update(text="the table gives 41 ps; ngspice 41.5 ps"))

    fails(built, "delay/A-Y/rise does not say at which slew and load it was run")


def test_garbled_drive_loads_fail(built):
    edit(built[0] / "char" / CORNER.name / f"{CELL}.json",
         lambda data: data["arcs"][0]["drive"]["rise"].update(loads=["3e-15"] * len(DRIVE_LOADS)))

    fails(built, "the drive fit's loads, output rise holds a value that is not a finite number")


# signoff's runs

@pytest.mark.parametrize("runs", [[60.0, 61.5], [61.5, 60.0]])
def test_signoff_run_is_its_slowest_side_state_placed_by_its_text(tmp_path, runs):
    path = dump(tmp_path / "report.json", {"checks": {"arcs": {"items": [
        signoff_item("delay", "fall", "between", 61.0, runs, "1.27 ns", "0.15 pF"),
        signoff_item("slew", "fall", "", 50.0, [50.0]),
        signoff_item("delay", "rise", "", 40.0, [40.0]) | {"name": f"{CELL}/{CORNER.name}/delay/A-Y@B/rise"}]}}})

    found = datasheets.signoff_runs(path, CELL, CORNER.name, "A-Y")

    assert set(found) == {("delay", "fall"), ("slew", "fall")}
    run = found[("delay", "fall")][0]
    assert run.label == "between"
    assert (run.slew, run.load, run.table, run.ngspice) == pytest.approx((1.27e-9, 0.15e-12, 61e-12, 61.5e-12))


def test_output_edge_follows_the_sense():
    assert datasheets.output_edge({"sense": "negative_unate"}, "rise") == "fall"
    assert datasheets.output_edge({"sense": "positive_unate"}, "rise") == "rise"
    with pytest.raises(UpwaveError, match="draws unate arcs only"):
        datasheets.output_edge({"pin": "A", "output": "Y", "sense": "non_unate"}, "rise")


# the commit

def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


def test_revision_is_marked_dirty_when_a_tracked_file_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm", "one")
    (tmp_path / "untracked.txt").write_text("stray\n")

    clean = datasheets.revision(tmp_path)
    (tmp_path / "a.txt").write_text("two\n")

    assert re.fullmatch(r"[0-9a-f]{7,}", clean)
    assert datasheets.revision(tmp_path) == f"{clean}+dirty"


def test_revision_outside_a_repository_fails(tmp_path):
    with pytest.raises(UpwaveError, match="git cannot name the commit"):
        datasheets.revision(tmp_path)



# the command

DESCRIPTION = f"""name = "{NAME}"
kit = "sky130hd"
corners = ["{CORNER.name}"]
cells = ["{CELL}"]
"""


def command(tmp_path, capsys, *arguments):
    path = tmp_path / "library.toml"
    path.write_text(DESCRIPTION)
    status = cli.main(["--config", str(path), "--build", str(tmp_path / "build"), "datasheets", *arguments])
    return status, capsys.readouterr().err


def test_command_without_a_written_library_fails(tmp_path, capsys):
    status, error = command(tmp_path, capsys)

    assert status == 1
    assert "no written library under" in error


@pytest.mark.parametrize("arguments", [["--png", "page.png"], ["--page", f"{SHORT}/{CORNER.name}/summary"],
                                       ["--png", "page.png", "--page", f"{SHORT}/summary"]])
def test_command_png_needs_a_whole_page_name(tmp_path, capsys, arguments):
    status, error = command(tmp_path, capsys, "--corner", CORNER.name, *arguments)

    assert status == 1
    assert "--png and --page go together, the page as CELL/CORNER/PAGE" in error
