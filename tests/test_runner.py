import os

import pytest

from upwave import UpwaveError, ngspice, readers
from upwave.ngspice import Deck, check_bounded, check_values, deck_key
from upwave.readers import DeckError, parse_output


def rc_text(title, points=5000, level=0.9, source=None, elements="r1 s a 5k\nc1 a 0 10f", control=""):
    source = source or "vs s 0 pwl(0 0 50p 0 51p 1.8 1n 1.8)"
    return f"""* {title}
{source}
{elements}
.control
set num_threads=1
stop after {points}
{control}
tran 1p 500p
meas tran t50 when v(a)={level} rise=1
echo "@@ t50 $&t50"
echo "@@end"
.endc
.end
"""


def rc_deck(title, **options):
    return Deck(title, rc_text(title, **options), ("t50",), models=False)


def cache_entries(runner):
    return sorted(runner.cache.rglob("*.json")) if runner.cache.exists() else []


def test_rc_half_time(runner):
    values = runner.run([rc_deck("rc")])[0]

    assert values["t50"] / (50.5e-12 + 5e3 * 10e-15 * 0.6931) == pytest.approx(1, rel=0.01)
    assert runner.stats.processes == 1
    assert runner.stats.hits == 0
    assert len(cache_entries(runner)) == 1


def test_cache_hit_runs_nothing(runner, block_ngspice):
    first = runner.run([rc_deck("rc")])[0]

    block_ngspice()
    second = runner.run([rc_deck("rc")])[0]

    assert second == first
    assert runner.stats.hits == 1
    assert runner.stats.processes == 1


def test_changed_deck_misses(runner):
    runner.run([rc_deck("rc")])
    runner.run([rc_deck("rc", elements="r1 s a 6k\nc1 a 0 10f")])

    assert runner.stats.hits == 0
    assert runner.stats.processes == 2


@pytest.fixture
def chain(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "outer.inc").write_text('.include "middle.inc"\n')
    (models / "middle.inc").write_text('.include "inner.inc"\n')
    (models / "inner.inc").write_text("r1 s a 5k\n")
    wave = tmp_path / "wave.txt"
    wave.write_text("0 0\n50e-12 0\n51e-12 1.8\n1e-9 1.8\n")
    source = (f'a1 %v([s]) step\n'
              f'.model step filesource (file="{wave}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 '
              f'timerelative=false amplstep=false)')
    text = rc_text("include chain", source=source, elements=f'.include "{models / "outer.inc"}"\nc1 a 0 10f')
    return {"text": text, "inner": models / "inner.inc", "wave": wave, "folder": tmp_path}


def test_nested_include_change_misses(runner, chain):
    deck = Deck("include chain", chain["text"], ("t50",), models=False)
    before = deck_key(chain["text"], chain["folder"])
    slow = runner.run([deck])[0]["t50"]

    chain["inner"].write_text("r1 s a 10k\n")
    after = deck_key(chain["text"], chain["folder"])
    slower = runner.run([deck])[0]["t50"]

    assert after != before
    assert runner.stats.hits == 0
    assert runner.stats.processes == 2
    assert (slower - 50.5e-12) / (slow - 50.5e-12) == pytest.approx(2, rel=0.02)


def test_data_file_change_misses(runner, chain):
    deck = Deck("include chain", chain["text"], ("t50",), models=False)
    before = deck_key(chain["text"], chain["folder"])
    early = runner.run([deck])[0]["t50"]

    chain["wave"].write_text("0 0\n100e-12 0\n101e-12 1.8\n1e-9 1.8\n")
    after = deck_key(chain["text"], chain["folder"])
    late = runner.run([deck])[0]["t50"]

    assert after != before
    assert runner.stats.hits == 0
    assert (late - early) / 50e-12 == pytest.approx(1, rel=0.02)


def test_restored_content_hits(runner, chain):
    deck = Deck("include chain", chain["text"], ("t50",), models=False)
    runner.run([deck])

    chain["inner"].write_text("r1 s a 10k\n")
    runner.run([deck])
    chain["inner"].write_text("r1 s a 5k\n")
    runner.run([deck])

    assert runner.stats.processes == 2
    assert runner.stats.hits == 1


def test_same_size_edit_misses(chain):
    before = deck_key(chain["text"], chain["folder"])
    stat = chain["inner"].stat()

    chain["inner"].write_text("r1 s a 9k\n")
    os.utime(chain["inner"], ns=(stat.st_atime_ns, stat.st_mtime_ns))

    assert deck_key(chain["text"], chain["folder"]) != before


def test_missing_files_refused(tmp_path):
    with pytest.raises(UpwaveError, match="gone.txt"):
        deck_key(rc_text("data", source=f'a1 %v([s]) step\n.model step filesource (file="{tmp_path}/gone.txt")'), tmp_path)
    with pytest.raises(UpwaveError, match="gone.inc"):
        deck_key(rc_text("include", elements=f'.include "{tmp_path}/gone.inc"'), tmp_path)


def test_file_in_comment_ignored(tmp_path):
    deck_key(rc_text("rc", elements="* the step once came from file=old_wave.txt\nr1 s a 5k\nc1 a 0 10f"), tmp_path)


def test_failed_measure_names_deck(runner):
    deck = rc_deck("rc to an unreachable level", level=5)

    with pytest.raises(DeckError, match="failed!") as caught:
        runner.run_one(deck)

    assert caught.value.deck == "rc to an unreachable level"
    assert "deck rc to an unreachable level" in str(caught.value)
    assert cache_entries(runner) == []


def test_run_collects_deck_errors(runner):
    with pytest.raises(UpwaveError, match="deck rc to an unreachable level"):
        runner.run([rc_deck("rc"), rc_deck("rc to an unreachable level", level=5)])


def test_point_limit_fails(runner):
    with pytest.raises(DeckError, match="stop +after 10"):
        runner.run_one(rc_deck("rc with a short limit", points=10))

    assert cache_entries(runner) == []


def test_point_limit_is_the_reason(runner):
    with pytest.raises(DeckError) as caught:
        runner.run_one(rc_deck("rc with a short limit", points=10))

    assert "point limit" in caught.value.reason


def test_nonzero_exit_fails(runner):
    deck = Deck("rc that quits", rc_text("rc that quits").replace('echo "@@end"', 'echo "@@end"\nquit 3'),
                ("t50",), models=False)

    with pytest.raises(DeckError, match="exited 3"):
        runner.run_one(deck)

    assert runner.stats.processes == 1
    assert cache_entries(runner) == []
    with pytest.raises(DeckError):
        runner.run_one(deck)
    assert runner.stats.hits == 0


def test_parse_output():
    assert parse_output("good", "@@ t50 8.5E-11\n@@ n0 120\n@@end\n", ("t50",)) == {"t50": 8.5e-11, "n0": 120.0}


@pytest.mark.parametrize("text, reason", [
    ("@@ t50 8.5E-11\n", "truncated"),
    ("@@ t50 8.5E-11\n@@ n0 12", "truncated"),
    ("@@ t50 abc\n@@end\n", "not a number"),
    ("@@ t50 \n@@end\n", "unparsed"),
    ("@@ t50 1 2\n@@end\n", "unparsed"),
    ("@@ t50 nan\n@@end\n", "nan"),
    ("@@ n0 3\n@@end\n", "missing: t50"),
    ("Error: no such vector a\n@@ t50 1\n@@end\n", "error"),
    ("tran simulation interrupted\n@@ t50 1\n@@end\n", "point limit"),
])
def test_garbled_output_fails(text, reason):
    with pytest.raises(DeckError, match=reason) as caught:
        parse_output("garbled", text, ("t50",))

    assert "deck garbled" in str(caught.value)


def test_infinite_result_fails():
    with pytest.raises(DeckError):
        parse_output("infinite", "@@ t50 inf\n@@end\n", ("t50",))


@pytest.mark.parametrize("elements", [
    "r1 s a 5k\nc1 a 0 -10f",
    "r1 s a 5k\nc1 a 0 c=-10f",
    "r1 s a 0\nc1 a 0 10f",
    "r1 s a 0k\nc1 a 0 10f",
    "r1 s a\nc1 a 0 10f",
    "r1 s a 5k\nc1 a 0 cten",
])
def test_bad_element_refused(elements, runner, no_ngspice):
    with pytest.raises(DeckError, match="line"):
        runner.run_one(rc_deck("bad element", elements=elements))


@pytest.mark.parametrize("control", ["alter c1 = -1f", "alter r1 = 0", "ALTER C1 = -1f", "alter c1=-1f"])
def test_bad_alter_refused(control):
    with pytest.raises(DeckError, match="line 8"):
        check_values("bad alter", rc_text("bad alter", control=control))


def test_good_values_pass():
    check_values("good", rc_text("good", control="alter c1 = 20f\nalter r1 = 1meg"))


def test_bad_parameter_alter_refused():
    with pytest.raises(DeckError):
        check_values("bad alter", rc_text("bad alter", control="alter @c1[capacitance] = -1f"))


def test_alter_without_spaces_passes():
    check_values("good", rc_text("good", control="alter c1=20f"))


def test_bad_included_element_refused(tmp_path, runner, no_ngspice):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("c9 a 0 -3f\n")

    with pytest.raises(DeckError):
        runner.run_one(rc_deck("bad netlist", elements=f'.include "{netlist}"\nr1 s a 5k\nc1 a 0 10f'))


def test_unbounded_analysis_refused(runner, no_ngspice):
    text = rc_text("unbounded").replace("stop after 5000\n\ntran 1p 500p", "tran 1p 500p\nstop after 5000")

    with pytest.raises(DeckError, match="before any 'stop after N'"):
        runner.run_one(Deck("unbounded", text, ("t50",), models=False))


@pytest.mark.parametrize("text, reason", [
    ("* no control\nr1 a 0 1k\n.tran 1p 1n\n.end\n", "no .control"),
    (rc_text("dot").replace(".control", ".tran 1p 1n\n.control"), "dot analysis"),
    (rc_text("no stop").replace("stop after 5000\n", ""), "before any"),
])
def test_unbounded_decks_refused(text, reason):
    with pytest.raises(DeckError, match=reason):
        check_bounded("unbounded", text)


def test_bounded_deck_passes():
    check_bounded("bounded", rc_text("bounded"))


# data files

def test_data_columns_read_by_column():
    assert readers.data_columns("deck", " 0.0  1.5e-3 \n 0.5  2.0e-3 \n", 2) == [[0.0, 0.5], [1.5e-3, 2.0e-3]]


@pytest.mark.parametrize("text, reason", [("0 1\n0.5\n", "columns"), ("0 1\n0.5 x\n", "not numbers"),
                                          ("", "empty"), ("0 nan\n", "not finite")])
def test_garbled_data_file_fails(text, reason):
    with pytest.raises(readers.DeckError, match=reason):
        readers.data_columns("deck", text, 2)


def test_missing_data_file_fails(runner):
    deck = ngspice.Deck("no data", "* no data\nr1 a 0 1k\nv1 a 0 1\n.control\nstop after 10\nop\necho \"@@end\"\n.endc\n.end\n",
                        models=False, data=(("never.txt", 2),))

    with pytest.raises(UpwaveError, match="never.txt"):
        runner.run([deck])
