import argparse
import json
import os
import resource
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import UpwaveError, extract, kit as kits, liberty, ngspice, pending, reports
from .characterise import DRIVER, Characterisation, save

CONFIG = "library.toml"


def log(text):
    print(text, flush=True)


def config(path):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"no library description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UpwaveError(f"{path} is not valid TOML: {error}") from None
    for key in ("name", "kit", "corners", "cells"):
        if key not in data:
            raise UpwaveError(f"{path} lacks {key}")
    for key in ("corners", "cells", "extracted"):
        if key in data and (not isinstance(data[key], list) or not all(isinstance(item, str) for item in data[key])):
            raise UpwaveError(f"{path}: {key} is not a list of names")
    data.setdefault("extracted", data["cells"])
    return data


def chosen(arguments, data, key="cells"):
    return arguments.cells or data[key]


def run_extract(arguments, data):
    kit = kits.load(data["kit"])
    names = list(dict.fromkeys(chosen(arguments, data, "extracted") + [DRIVER]))
    for name in names:
        extract.extract(kit, name, Path(arguments.build) / "extracted", log=log)


def characterise_all(arguments, data, runner):
    kit = kits.load(data["kit"])
    corners = [kit.corner(name) for name in (arguments.corner or data["corners"])]
    jobs = [(corner, name) for corner in corners for name in chosen(arguments, data)]
    timings = {}

    def one(job):
        corner, name = job
        start = time.monotonic()
        record = Characterisation(runner, kit, corner, name, extracted=Path(arguments.build) / "extracted", log=log,
                                  model_form=getattr(arguments, "model_form", "section")).run()
        save(record, Path(arguments.build) / "char" / corner.name / f"{name}.json")
        timings[f"{name} {corner.name}"] = time.monotonic() - start
        log(f"characterise {name} at {corner.name}: done in {timings[f'{name} {corner.name}']:.0f} s")

    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()
    return timings


def run_characterise(arguments, data):
    runner = ngspice.Runner(arguments.build, log=log)
    characterise_all(arguments, data, runner)
    stats = runner.stats
    log(f"ngspice: {stats.processes} runs, {stats.model_loads} model loads, {stats.hits} cached, "
        f"{stats.analyses} analyses run, the densest {stats.densest} accepted points")
    if getattr(arguments, "cached", False) and stats.processes:
        raise UpwaveError(f"{stats.processes} decks ran, where every deck was expected in the cache")


def run_liberty(arguments, data):
    kit = kits.load(data["kit"])
    for corner_name in arguments.corner or data["corners"]:
        corner = kit.corner(corner_name)
        records = []
        for name in chosen(arguments, data):
            path = Path(arguments.build) / "char" / corner.name / f"{name}.json"
            if not path.is_file():
                raise UpwaveError(f"{name} at {corner.name} has no characterisation record {path}")
            record = json.loads(path.read_text())
            misses = liberty.interpolation_misses(record)
            if misses:
                log(f"liberty {corner.name}: {name} left out, " + "; ".join(misses))
                continue
            records.append(record)
        if not records:
            raise UpwaveError(f"no cell at {corner.name} passes its own interpolation check")
        text = liberty.library(f"{data['name']}__{corner.name}", kit, corner, records)
        target = Path(arguments.build) / "lib" / corner.name / f"{data['name']}__{corner.name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        log(f"liberty {corner.name}: {len(records)} cells -> {target}")


def run_reports(arguments, data):
    for corner_name in arguments.corner or data["corners"]:
        for name in chosen(arguments, data):
            path = Path(arguments.build) / "char" / corner_name / f"{name}.json"
            if not path.is_file():
                raise UpwaveError(f"{name} at {corner_name} has no characterisation record {path}")
            target = reports.write(json.loads(path.read_text()), Path(arguments.build) / "reports")
            log(f"report {name} at {corner_name} -> {target}")


def run_library(arguments, data):
    run_extract(arguments, data)
    run_characterise(arguments, data)
    run_liberty(arguments, data)
    run_reports(arguments, data)


def run_bench(arguments, data):
    cache = Path(arguments.build) / "cache"
    if cache.exists():
        shutil.rmtree(cache)
    start = time.monotonic()
    run_extract(arguments, data)
    runner = ngspice.Runner(arguments.build, log=lambda text: None)
    timings = characterise_all(arguments, data, runner)
    wall = time.monotonic() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    stats = runner.stats
    log("")
    log(f"bench on {runner.jobs} workers, models by {arguments.model_form}: wall {wall:.0f} s, "
        f"ngspice CPU {children.ru_utime + children.ru_stime:.0f} s")
    log(f"ngspice runs {stats.processes}, model loads {stats.model_loads}, cache hits {stats.hits}, "
        f"{stats.analyses} analyses, the densest {stats.densest} accepted points")
    log(f"model loading {stats.load_seconds:.0f} s of {stats.seconds:.0f} s of ngspice time "
        f"({share(stats.load_seconds, stats.seconds)}), {stats.load_seconds / max(stats.model_loads, 1):.2f} s a load")
    for name, seconds in timings.items():
        _, loads, busy = stats.by_owner.get(name, (0, 0, 0.0))
        log(f"  {name}: {seconds:.0f} s wall, {loads} model loads, {busy:.0f} s of ngspice time")
    for step, (count, seconds, loading) in sorted(stats.by_step.items()):
        log(f"  step {step}: {count} decks, {seconds:.0f} s of ngspice time, {share(loading, seconds)} loading models")


def share(part, whole):
    return f"{100 * part / whole:.0f}%" if whole > 0 else "no time"


def run_pending(arguments, data):
    rows = pending.read(arguments.file)
    print(pending.show(rows))
    pending.check(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upwave", description="characterise cells with ngspice and write their models")
    parser.add_argument("--config", default=CONFIG, help="library description (default library.toml)")
    parser.add_argument("--build", default="build", help="build folder")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, help_text in (("extract", "extract cells from the kit's layouts with Magic"),
                            ("characterise", "run ngspice and write build/char/CORNER/CELL.json"),
                            ("liberty", "write build/lib/CORNER/NAME__CORNER.lib"),
                            ("reports", "write the lab-method reports under build/reports"),
                            ("library", "extract, characterise, write Liberty and reports"),
                            ("bench", "build from an empty cache and print times and counts")):
        step = steps.add_parser(name, help=help_text)
        step.add_argument("cells", nargs="*", help="cells (default: those of the library description)")
        step.add_argument("--corner", action="append", help="corner (default: those of the library description)")
        if name in ("characterise", "library"):
            step.add_argument("--cached", action="store_true", help="fail if any deck is not in the cache")
        if name == "bench":
            step.add_argument("--model-form", choices=("section", "lib"), default="section",
                              help="load the models from the section include (default) or by .lib, as before")
    check = steps.add_parser("pending", help="print signoff/pending and fail if an accuracy check stands on it")
    check.add_argument("--file", default="signoff/pending")
    arguments = parser.parse_args(argv)
    actions = {"extract": run_extract, "characterise": run_characterise, "liberty": run_liberty,
               "reports": run_reports, "library": run_library, "bench": run_bench, "pending": run_pending}
    try:
        data = config(arguments.config) if arguments.step != "pending" else {}
        actions[arguments.step](arguments, data)
    except UpwaveError as error:
        print(f"upwave {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
