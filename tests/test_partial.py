import argparse
import json

import pytest

from upwave import UpwaveError, cli, liberty

CORNER = "tt_025C_1v80"
FIRST = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
SECOND = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
LIBRARY = f"""name = "sky130_ring"
kit = "sky130hd"
corners = ["{CORNER}", "ff_n40C_1v95"]
cells = ["{FIRST}", "{SECOND}"]
"""
MISS = {"pin": "A", "output": "Y", "timing_type": "combinational",
        "refinement": [{"edge": "rise", "worst": {"cell_rise": {"error_of_bound": 1.2, "slew": 5e-12, "load": 0.5e-15}}}]}


@pytest.fixture
def work(tmp_path, monkeypatch):
    """A folder with library.toml, a Liberty writer that names the cells it is given and a kit root that needs no files."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(liberty, "library", lambda name, kit, corner, records:
                        f"library {name}: " + ", ".join(record["cell"] for record in records) + "\n")
    (tmp_path / "library.toml").write_text(LIBRARY)
    return tmp_path


def record(work, cell, arcs=(), models="combined"):
    folder = work / "build" / ("char" if models == "combined" else f"study/{models}/char") / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps({"cell": cell, "corner": CORNER, "arcs": list(arcs)}))


def liberty_step(work, *cells, models="combined", text=LIBRARY):
    path = work / "library.toml"
    path.write_text(text)
    return cli.main(["--config", str(path), "--build", str(work / "build"), "--models", models,
                     "liberty", *cells, "--corner", CORNER])


def written(work, folder):
    return work / "build" / folder / CORNER / f"sky130_ring__{CORNER}.lib"


@pytest.mark.parametrize("cells", [[FIRST], []])
def test_missing_record_leaves_written_library(work, capsys, cells):
    record(work, FIRST)
    target = written(work, "lib")
    target.parent.mkdir(parents=True)
    target.write_bytes(b"library sky130_ring__tt_025C_1v80: both cells, as written before\n")

    assert liberty_step(work, *cells) == 0

    assert target.read_bytes() == b"library sky130_ring__tt_025C_1v80: both cells, as written before\n"
    assert written(work, "partial/combined").read_text() == f"library sky130_ring__{CORNER}: {FIRST}\n"
    assert not (work / "build" / "study").exists()
    lines = [line for line in capsys.readouterr().out.splitlines() if "partial" in line]
    assert len(lines) == 1
    assert f"no record for {SECOND}" in lines[0] and "build/lib and build/study left as they were" in lines[0]


def test_every_record_writes_whole_library(work):
    record(work, FIRST)
    record(work, SECOND)

    assert liberty_step(work, FIRST) == 0

    text = f"library sky130_ring__{CORNER}: {FIRST}, {SECOND}\n"
    assert written(work, "lib").read_text() == text
    assert written(work, "study/combined").read_text() == text
    assert json.loads(written(work, "study/combined").with_suffix(".left_out.json").read_text()) == []
    assert not (work / "build" / "partial").exists()


def test_other_model_set_reads_its_own_records(work):
    record(work, FIRST, models="discrete")
    record(work, SECOND, models="discrete")

    assert liberty_step(work, models="discrete") == 0

    assert written(work, "study/discrete").read_text() == f"library sky130_ring__{CORNER}: {FIRST}, {SECOND}\n"
    assert not (work / "build" / "lib").exists()


def test_partial_on_other_model_set_leaves_study(work):
    record(work, FIRST, models="discrete")
    record(work, SECOND)
    study = written(work, "study/discrete")
    study.parent.mkdir(parents=True)
    study.write_text("as written before\n")

    assert liberty_step(work, models="discrete") == 0

    assert study.read_text() == "as written before\n"
    assert written(work, "partial/discrete").read_text() == f"library sky130_ring__{CORNER}: {FIRST}\n"


def test_cell_not_in_library_description_is_partial(work, capsys):
    record(work, FIRST)
    record(work, SECOND)
    record(work, "sky130_fd_sc_hd__lpflow_clkinvkapwr_16")

    assert liberty_step(work, "sky130_fd_sc_hd__lpflow_clkinvkapwr_16") == 0

    assert not written(work, "lib").exists()
    assert written(work, "partial/combined").read_text() == \
        f"library sky130_ring__{CORNER}: sky130_fd_sc_hd__lpflow_clkinvkapwr_16\n"
    assert "sky130_fd_sc_hd__lpflow_clkinvkapwr_16 not in" in capsys.readouterr().out


def test_no_chosen_record_fails(work, capsys):
    record(work, FIRST)

    assert liberty_step(work, SECOND) == 1

    assert f"no cell chosen at {CORNER} has a characterisation record" in capsys.readouterr().err
    assert not (work / "build" / "partial").exists()


def test_left_out_corner_stays_out_of_build_lib(work):
    record(work, FIRST)
    record(work, SECOND)
    stale = written(work, "lib")
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")

    assert liberty_step(work, text=LIBRARY + f'\n[left_out]\n{CORNER} = "kit median over 10%"\n') == 0

    assert not stale.parent.exists()
    assert written(work, "study/combined").read_text() == f"library sky130_ring__{CORNER}: {FIRST}, {SECOND}\n"


def test_cell_past_interpolation_bound_listed_with_reason(work):
    record(work, FIRST)
    record(work, SECOND, arcs=[MISS])

    assert liberty_step(work) == 0

    assert written(work, "lib").read_text() == f"library sky130_ring__{CORNER}: {FIRST}\n"
    found = json.loads(written(work, "study/combined").with_suffix(".left_out.json").read_text())
    assert found == [{"cell": SECOND, "reasons": ["A->Y rise input cell_rise: 1.20 of the bound at 5 ps, 0.5 fF"]}]


def test_run_liberty_with_one_record_of_two(work):
    record(work, FIRST)
    data = cli.config(work / "library.toml")
    arguments = argparse.Namespace(build=str(work / "build"), models="combined", corner=[CORNER], cells=[FIRST],
                                       config=str(work / "library.toml"))
    target = written(work, "lib")
    target.parent.mkdir(parents=True)
    target.write_bytes(b"as written before\n")

    cli.run_liberty(arguments, data)

    assert target.read_bytes() == b"as written before\n"
    assert written(work, "partial/combined").is_file()

    record(work, SECOND)
    cli.run_liberty(arguments, data)

    assert target.read_text() == f"library sky130_ring__{CORNER}: {FIRST}, {SECOND}\n"


def test_every_cell_past_its_bound_fails(work):
    record(work, FIRST, arcs=[MISS])
    record(work, SECOND, arcs=[MISS])
    data = cli.config(work / "library.toml")
    arguments = argparse.Namespace(build=str(work / "build"), models="combined", corner=[CORNER], cells=[],
                                       config=str(work / "library.toml"))

    with pytest.raises(UpwaveError, match=f"no cell at {CORNER} passes its own interpolation check"):
        cli.run_liberty(arguments, data)


SAMPLE = LIBRARY + f"""
[sample]
cell = "{FIRST}"
corner = "{CORNER}"
"""


def sample_file(work):
    return work / "build" / "samples" / f"sky130_ring_sample__{CORNER}.lib"


def test_sample_is_its_cell_alone_with_the_command_on_its_first_line(work):
    record(work, FIRST)
    record(work, SECOND)

    assert liberty_step(work, text=SAMPLE) == 0

    first, rest = sample_file(work).read_text().split("\n", 1)
    assert first.startswith("/* written by make library (upwave liberty)") and first.endswith("*/")
    assert rest == f"library sky130_ring_sample__{CORNER}: {FIRST}\n"


def test_sample_not_written_by_partial_or_other_model_set(work):
    record(work, FIRST)
    assert liberty_step(work, text=SAMPLE) == 0
    record(work, FIRST, models="discrete")
    record(work, SECOND, models="discrete")
    assert liberty_step(work, text=SAMPLE, models="discrete") == 0

    assert not sample_file(work).exists()


def test_sample_cell_left_out_fails(work, capsys):
    record(work, FIRST, arcs=[MISS])
    record(work, SECOND)

    assert liberty_step(work, text=SAMPLE) == 1
    assert f"the sample cell {FIRST} is left out of the library at {CORNER}" in capsys.readouterr().err


@pytest.mark.parametrize("table", ['[sample]\ncell = "nokit__cell"\ncorner = "tt_025C_1v80"\n',
                                   f'[sample]\ncell = "{FIRST}"\ncorner = "nokit_corner"\n',
                                   f'[sample]\ncell = "{FIRST}"\n', 'sample = "one cell"\n'])
def test_garbled_sample_refused(work, capsys, table):
    text = LIBRARY + table if table.startswith("[") else LIBRARY.replace('name = ', table + 'name = ', 1)

    assert liberty_step(work, text=text) == 1
    assert "sample" in capsys.readouterr().err
