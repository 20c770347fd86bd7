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

from . import UpwaveError, checks, extract, header, kit as kits, liberty, ngspice, pending, playback, plots, receiver, reports, sdf, store
from . import ring as rings_module
from . import sta as sta_module
from . import arcmodel, cells as cells_module, csm as csm_module, datasheets, fresh, synthesis, verilog
from .characterise import DRIVER, Characterisation, save
from .store import write_atomic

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
    for key in ("corners", "cells", "extracted", "study"):
        if key in data and (not isinstance(data[key], list) or not all(isinstance(item, str) for item in data[key])):
            raise UpwaveError(f"{path}: {key} is not a list of names")
    left_out = data.setdefault("left_out", {})
    if not isinstance(left_out, dict) or not all(isinstance(reason, str) and reason for reason in left_out.values()):
        raise UpwaveError(f"{path}: left_out is not a table of corners, each with its reason")
    stray = [corner for corner in [*left_out, *data.get("study", [])] if corner not in data["corners"]]
    if stray:
        raise UpwaveError(f"{path}: {', '.join(stray)} is not among the corners")
    sample = data.get("sample")
    if sample is not None:
        if not isinstance(sample, dict) or set(sample) != {"cell", "corner"}:
            raise UpwaveError(f"{path}: sample is not a table of one cell and one corner")
        if sample["cell"] not in data["cells"] or sample["corner"] not in data["corners"]:
            raise UpwaveError(f"{path}: the sample's cell and corner must be among the library's")
    data.setdefault("extracted", data["cells"])
    data.setdefault("study", data["corners"])
    if "csm" in data:
        check_csm(path, data)
    return data


CSM_KEYS = ("cells", "corners", "drivers", "cases")
CSM_OPTIONAL = ("margin", "left_out", "chains")


def check_csm(path, data):
    csm = data["csm"]
    if not isinstance(csm, dict):
        raise UpwaveError(f"{path}: csm is not a table")
    missing = [key for key in CSM_KEYS if key not in csm]
    if missing:
        raise UpwaveError(f"{path}: csm lacks {', '.join(missing)}")
    stray = [key for key in csm if key not in CSM_KEYS + CSM_OPTIONAL]
    if stray:
        raise UpwaveError(f"{path}: csm has unknown key {', '.join(stray)} (known: {', '.join(CSM_KEYS + CSM_OPTIONAL)})")
    for key in ("margin",):
        margin = csm.setdefault(key, {})
        if not isinstance(margin, dict) or any(isinstance(volts, bool) or not isinstance(volts, (int, float))
                                               or not volts > 0 for volts in margin.values()):
            raise UpwaveError(f"{path}: csm.{key} is not a table of corners, each with a voltage above 0")
        stray = [corner for corner in margin if corner not in csm["corners"]]
        if stray:
            raise UpwaveError(f"{path}: csm.{key} {', '.join(stray)} is not among the model's corners")
    if "chains" in csm and (not isinstance(csm["chains"], str) or not csm["chains"].endswith(".toml")):
        raise UpwaveError(f"{path}: csm.chains is not the path of a TOML chain file")
    left_out = csm.setdefault("left_out", {})
    if not isinstance(left_out, dict) or not all(
            isinstance(keys, dict) and all(isinstance(reason, str) and reason for reason in keys.values())
            for keys in left_out.values()):
        raise UpwaveError(f"{path}: csm.left_out is not a table of gates, each a table of CELL.PIN/CORNER keys with "
                          "their reasons")
    stray = [gate for gate in left_out if gate not in pending.MODEL_GATES]
    if stray:
        raise UpwaveError(f"{path}: csm.left_out.{', '.join(stray)} is not a gate of the model "
                          f"({', '.join(pending.MODEL_GATES)})")
    for key in ("cells", "corners", "drivers"):
        names = csm[key]
        if not isinstance(names, list) or not names or not all(isinstance(item, str) and item for item in names):
            raise UpwaveError(f"{path}: csm.{key} is not a list of names")
        if len(set(names)) != len(names):
            raise UpwaveError(f"{path}: csm.{key} names one entry twice")
    if not isinstance(csm["cases"], str) or not csm["cases"].endswith(".toml"):
        raise UpwaveError(f"{path}: csm.cases is not the path of a TOML case file")
    for key, among in (("cells", "cells"), ("corners", "corners")):
        stray = [name for name in csm[key] if name not in data[among]]
        if stray:
            raise UpwaveError(f"{path}: csm.{key} {', '.join(stray)} is not among the library's {among}")
    # the playback drivers must be cells that characterisation never saw
    used = [name for name in csm["drivers"] if name in data["cells"] or name == DRIVER]
    if used:
        raise UpwaveError(f"{path}: csm.drivers {', '.join(used)} is used by characterisation")
    stray = [key for key in pending.left_out_models(left_out) if key.count("/") != 1 or key.split("/")[1] not in csm["corners"]
             or key.split("/")[0].rpartition(".")[0] not in csm["cells"] or not key.split("/")[0].rpartition(".")[2]]
    if stray:
        raise UpwaveError(f"{path}: csm.left_out {', '.join(stray)} is not a CELL.PIN/CORNER of the model")


def records_folder(arguments, corner_name):
    if arguments.models == "combined":
        return Path(arguments.build) / "char" / corner_name
    return Path(arguments.build) / "study" / arguments.models / "char" / corner_name


def corners_of(arguments, data):
    if arguments.corner:
        return arguments.corner
    return data["corners"] if arguments.models == "combined" else data["study"]


def chosen(arguments, data, key="cells"):
    return arguments.cells or data[key]


def run_extract(arguments, data):
    kit = kits.load(data["kit"])
    drivers = data["csm"]["drivers"] if "csm" in data else []
    names = list(dict.fromkeys(chosen(arguments, data, "extracted") + [DRIVER] + drivers))
    for name in names:
        extract.extract(kit, name, Path(arguments.build) / "extracted", log=log, cache=Path(arguments.build) / "cache" / "extract")


def characterise_all(arguments, data, runner):
    kit = kits.load(data["kit"])
    corners = [kit.corner(name) for name in corners_of(arguments, data)]
    jobs = [(corner, name) for corner in corners for name in chosen(arguments, data)]
    timings, records_cached = {}, []

    def one(job):
        corner, name = job
        start = time.monotonic()
        character = Characterisation(runner, kit, corner, name, extracted=Path(arguments.build) / "extracted", log=log,
                                     model_form=getattr(arguments, "model_form", "devices"), model_set=arguments.models)
        # a record made from identical inputs is taken whole; its decks would all hit the deck cache
        stored = store.entry(Path(arguments.build) / "cache" / "records", character.key(), ".json")
        if stored.is_file():
            record = json.loads(stored.read_text())
            records_cached.append(name)
        else:
            record = character.run()
            write_atomic(stored, json.dumps(record))
        save(record, records_folder(arguments, corner.name) / f"{name}.json")
        timings[f"{name} {corner.name}"] = time.monotonic() - start
        log(f"characterise {name} at {corner.name}: done in {timings[f'{name} {corner.name}']:.0f} s")

    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()
    if records_cached:
        log(f"characterise: {len(records_cached)} of {len(jobs)} records made from unchanged inputs, taken from the cache")
    return timings


def run_characterise(arguments, data):
    runner = ngspice.Runner(arguments.build, log=log)
    characterise_all(arguments, data, runner)
    stats = runner.stats
    log(f"ngspice: {stats.processes} runs, {stats.model_loads} model loads, {stats.hits} cached, "
        f"{stats.analyses} analyses run, the densest {stats.densest} accepted points")
    if getattr(arguments, "cached", False) and stats.processes:
        raise UpwaveError(f"{stats.processes} decks ran, where every deck was expected in the cache")


def library_file(build, corner_name, name, folder):
    return Path(build) / folder / corner_name / f"{name}__{corner_name}.lib"


def left_out_file(library):
    """The cells left out of a library and why, beside it."""
    return library.with_suffix(".left_out.json")


def run_liberty(arguments, data):
    """A corner's whole library to build/lib and build/study/MODELS once every cell has a record, else to build/partial."""
    kit = kits.load(data["kit"])
    cells = list(dict.fromkeys([*data["cells"], *chosen(arguments, data)]))
    for corner_name in corners_of(arguments, data):
        corner = kit.corner(corner_name)
        folder = records_folder(arguments, corner.name)
        lacking = [name for name in cells if not (folder / f"{name}.json").is_file()]
        strays = [name for name in chosen(arguments, data) if name not in data["cells"]]
        whole = not lacking and not strays
        names = data["cells"] if whole else [name for name in chosen(arguments, data) if name not in lacking]
        if not names:
            raise UpwaveError(f"no cell chosen at {corner.name} has a characterisation record in {folder}")

        # cells past their own interpolation bound
        records, left_out = [], []
        for name in names:
            record = json.loads((folder / f"{name}.json").read_text())
            misses = liberty.interpolation_misses(record)
            if misses:
                log(f"liberty {corner.name}: {name} left out, " + "; ".join(misses))
                left_out.append({"cell": name, "reasons": misses})
                continue
            records.append(record)
        if not records:
            raise UpwaveError(f"no cell at {corner.name} passes its own interpolation check")
        text = liberty.library(f"{data['name']}__{corner.name}", kit, corner, records)

        # build/lib and the study hold whole libraries only, so a partial one goes aside
        if not whole:
            target = library_file(arguments.build, corner.name, data["name"], f"partial/{arguments.models}")
            write_atomic(target, text)
            write_atomic(left_out_file(target), json.dumps(left_out, indent=1))
            reasons = [f"no record for {', '.join(lacking)}"] if lacking else []
            reasons += [f"{', '.join(strays)} not in {arguments.config}"] if strays else []
            log(f"liberty {corner.name}: {len(records)} cells -> {target}, a partial library ({'; '.join(reasons)}); "
                "build/lib and build/study left as they were")
            continue

        study = library_file(arguments.build, corner.name, data["name"], f"study/{arguments.models}")
        targets = [study]
        if arguments.models == "combined" and corner.name not in data["left_out"]:
            targets.insert(0, library_file(arguments.build, corner.name, data["name"], "lib"))
        for target in targets:
            write_atomic(target, text)
        write_atomic(left_out_file(study), json.dumps(left_out, indent=1))
        if arguments.models == "combined" and corner.name in data["left_out"]:
            shutil.rmtree(Path(arguments.build) / "lib" / corner.name, ignore_errors=True)
            log(f"liberty {corner.name}: left out of build/lib, {data['left_out'][corner.name]}")
        log(f"liberty {corner.name}: {len(records)} cells -> {', '.join(str(target) for target in targets)}")
        if arguments.models == "combined" and data.get("sample", {}).get("corner") == corner.name:
            write_sample(arguments, data, kit, corner, records)


def write_sample(arguments, data, kit, corner, records):
    """One cell's library with the kit's header, which signoff compares with the copy under doc/samples."""
    cell = data["sample"]["cell"]
    chosen_records = [record for record in records if record["cell"] == cell]
    if not chosen_records:
        raise UpwaveError(f"the sample cell {cell} is left out of the library at {corner.name}")
    name = f"{data['name']}_sample__{corner.name}"
    target = Path(arguments.build) / "samples" / f"{name}.lib"
    first = f"/* written by make library (upwave liberty) to build/samples: {cell} alone at {corner.name} */\n"
    write_atomic(target, first + liberty.library(name, kit, corner, chosen_records))
    log(f"liberty {corner.name}: sample {cell} -> {target}")

def run_reports(arguments, data):
    for corner_name in corners_of(arguments, data):
        for name in chosen(arguments, data):
            path = records_folder(arguments, corner_name) / f"{name}.json"
            if not path.is_file():
                raise UpwaveError(f"{name} at {corner_name} has no characterisation record {path}")
            folder = Path(arguments.build) / ("reports" if arguments.models == "combined" else f"study/{arguments.models}/reports")
            target = reports.write(json.loads(path.read_text()), folder)
            log(f"report {name} at {corner_name} -> {target}")


def run_verilog(arguments, data):
    """The Verilog view of every written library, each delay proven against the Liberty and the records."""
    if arguments.models != "combined":
        raise UpwaveError("the Verilog views are written from build/lib, the library of the combined models")
    corners = [corner for corner in corners_of(arguments, data) if corner not in data["left_out"]]
    if not corners:
        raise UpwaveError("no written corner to give a Verilog view")
    for corner_name in corners:
        library = written_library(arguments, data, corner_name)
        loads = verilog.typical_loads(records_folder(arguments, corner_name))
        target = write_atomic(Path(arguments.build) / "verilog" / corner_name / f"{data['name']}__{corner_name}.v",
                              verilog.text(library, loads))
        modules, paths = verilog.prove(library, target, loads)
        log(f"verilog {corner_name}: {modules} modules, {paths} specify paths, every delay proven to be the entry it states "
            f"-> {target}")


def run_library(arguments, data):
    run_extract(arguments, data)
    run_characterise(arguments, data)
    run_liberty(arguments, data)
    # a partial run leaves build/lib as it was, so its views stay too
    if arguments.models == "combined" and not arguments.cells:
        run_verilog(arguments, data)
    run_reports(arguments, data)
    if "csm" in data and not arguments.cells and not arguments.corner:
        run_csm(arguments, data)


def cpu_seconds():
    mine, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return mine.ru_utime + mine.ru_stime + children.ru_utime + children.ru_stime


def run_bench(arguments, data):
    """The build from an empty cache, with wall and CPU time, ngspice runs, model loads and points a second."""
    cache = Path(arguments.build) / "cache"
    if cache.exists():
        shutil.rmtree(cache)
    runner = ngspice.Runner(arguments.build, log=lambda text: None)
    steps = []
    start, start_cpu = time.monotonic(), cpu_seconds()
    for name, action in (("extract", lambda: run_extract(arguments, data)),
                         ("characterise", lambda: characterise_all(arguments, data, runner)),
                         ("liberty", lambda: run_liberty(arguments, data)),
                         ("reports", lambda: run_reports(arguments, data)),
                         ("csm", lambda: run_csm(arguments, data, runner) if "csm" in data else None),
                         ("rings", lambda: run_rings(argparse.Namespace(**{**vars(arguments), "cells": [], "corner": None}),
                                                     data, runner) if "rings" in data else None)):
        step_start, step_cpu = time.monotonic(), cpu_seconds()
        action()
        steps.append((name, time.monotonic() - step_start, cpu_seconds() - step_cpu))
    wall, cpu = time.monotonic() - start, cpu_seconds() - start_cpu
    stats = runner.stats
    corners = corners_of(arguments, data)
    log("")
    log(f"bench: {len(chosen(arguments, data))} cells at {len(corners)} corners ({', '.join(corners)}), "
        f"{arguments.models} models by {arguments.model_form}, {runner.jobs} workers")
    log(f"build: wall {wall:.0f} s, CPU {cpu:.0f} s, {stats.processes} ngspice runs, {stats.model_loads} model loads, "
        f"{stats.analyses} measured points ({stats.analyses / wall:.1f} a second), the densest analysis "
        f"{stats.densest} accepted points")
    log(f"model loading: {stats.load_seconds:.0f} s of {stats.seconds:.0f} s of ngspice run time "
        f"({share(stats.load_seconds, stats.seconds)}), {stats.load_seconds / max(stats.model_loads, 1):.2f} s a load")
    log("")
    log(f"{'step':<14}{'wall s':>8}{'CPU s':>8}")
    for name, seconds, used in steps:
        log(f"{name:<14}{seconds:>8.0f}{used:>8.0f}")
    log("")
    log(f"{'deck step':<14}{'runs':>6}{'loads':>7}{'run s':>8}{'CPU s':>8}{'loading':>9}{'points':>8}{'a CPU s':>9}")
    for name, tally in sorted(stats.by_step.items(), key=lambda item: -item[1].cpu):
        log(f"{name:<14}{tally.processes:>6}{tally.model_loads:>7}{tally.seconds:>8.0f}{tally.cpu:>8.0f}"
            f"{share(tally.load_seconds, tally.seconds):>9}{tally.analyses:>8}{tally.analyses / max(tally.cpu, 1e-9):>9.1f}")
    log("")
    log(f"{'cell and corner':<44}{'runs':>6}{'run s':>8}{'CPU s':>8}")
    for name, tally in sorted(stats.by_owner.items()):
        log(f"{name.split('__', 1)[-1]:<44}{tally.processes:>6}{tally.seconds:>8.0f}{tally.cpu:>8.0f}")


def share(part, whole):
    return f"{100 * part / whole:.0f}%" if whole > 0 else "no time"


def run_corners(arguments, data):
    reports_by_set = {models: Path(arguments.build) / "signoff" / f"{data['name']}_study-{models}" / "report.json"
                      for models in arguments.sets}
    cells_left_out = {models: {corner: left_out_file(library_file(arguments.build, corner, data["name"], f"study/{models}"))
                               for corner in data["corners"]} for models in arguments.sets}
    text = reports.corner_study(data["corners"], reports_by_set, data["left_out"], cells_left_out)
    target = write_atomic(Path(arguments.build) / "reports" / "corners.md", text)
    print(text)
    log(f"corner study -> {target}")


def csm_jobs(arguments, data):
    if "csm" not in data:
        raise UpwaveError(f"{arguments.config} has no [csm] table")
    corners = arguments.corner or data["csm"]["corners"]
    names = arguments.cells or data["csm"]["cells"]
    stray = [name for name in names if name not in data["csm"]["cells"]] + [
        corner for corner in corners if corner not in data["csm"]["corners"]]
    if stray:
        raise UpwaveError(f"{', '.join(stray)} is not among the current-source model's cells and corners")
    return [(corner, name) for corner in corners for name in names]


def arc_jobs(arguments, data):
    """(corner, cell, pin, side, stages) of every arc of the [csm] cells, from their characterisation records."""
    found = []
    for corner, name in csm_jobs(arguments, data):
        path = records_folder(arguments, corner) / f"{name}.json"
        if not path.is_file():
            raise UpwaveError(f"{name} at {corner} has no characterisation record {path}; run upwave characterise first")
        record = json.loads(path.read_text())
        for arc in record["arcs"]:
            sides = [arc["sides"][edge] for edge in ("rise", "fall")]
            if sides[0] != sides[1]:
                raise UpwaveError(f"{name} at {corner}: arc from {arc['pin']} sensitises the edges in two side states "
                                  f"({sides[0]} and {sides[1]}); the model is built for one")
            found.append((corner, name, arc["pin"], sides[0], record["stages"]))
    return found


def model_key(name, pin, corner):
    return f"{name}.{pin}/{corner}"


def csm_folder(arguments, data, corner, name, pin):
    """Written models under build/csm; a model left out goes to build/study/csm."""
    left_out = model_key(name, pin, corner) in pending.left_out_models(data["csm"]["left_out"])
    return Path(arguments.build) / ("study/csm" if left_out else "csm") / corner


def run_csm(arguments, data, runner=None):
    """Current and charge tables of every stage of every arc of the [csm] cells, with their playback subcircuits."""
    kit = kits.load(data["kit"])
    runner = runner or ngspice.Runner(arguments.build, log=log)
    jobs = arc_jobs(arguments, data)
    known = {model_key(name, pin, corner) for corner, name, pin, _, _ in jobs}
    stray = [key for key in sorted(pending.left_out_models(data["csm"]["left_out"])) if key not in known and key.split("/")[1] in (arguments.corner or data["csm"]["corners"])
             and key.split("/")[0].rpartition(".")[0] in (arguments.cells or data["csm"]["cells"])]
    if stray:
        raise UpwaveError(f"csm.left_out {', '.join(stray)} names no arc of the model")

    def one(job):
        corner_name, name, pin, side, count = job
        character = Characterisation(runner, kit, kit.corner(corner_name), name,
                                     extracted=Path(arguments.build) / "extracted", log=log)
        record = arcmodel.build(runner, character.bench, f"{character.where}, {pin}", pin, side,
                                Path(arguments.build) / "csm" / "copies",
                                data["csm"]["margin"].get(corner_name, csm_module.MARGIN), count)
        folder = csm_folder(arguments, data, corner_name, name, pin)
        other = Path(arguments.build) / ("csm" if "study" in folder.parts else "study/csm") / corner_name
        for stale in other.glob(f"{name}.{pin}.*"):
            stale.unlink()
        target = arcmodel.write(record, folder)
        log(f"csm {character.cell.short} {pin} at {corner_name}: {len(record['stages'])} stage models -> {target}")

    with ThreadPoolExecutor(max_workers=4) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()
    stats = runner.stats
    log(f"ngspice: {stats.processes} runs, {stats.hits} cached")
    if getattr(arguments, "cached", False) and stats.processes:
        raise UpwaveError(f"{stats.processes} decks ran, where every deck was expected in the cache")


def playback_file(arguments, corner, name, pin):
    return Path(arguments.build) / "csm" / "playback" / corner / f"{name}.{pin}.json"


def run_check_csm(arguments, data):
    """Every arc's model, and the constant-capacitor form of a one-stage arc, played back on the unseen cases beside
    the netlist; the gate. Then the chains of models against the chains of netlists."""
    kit = kits.load(data["kit"])
    runner = ngspice.Runner(arguments.build, log=log)
    extracted = Path(arguments.build) / "extracted"
    cases = playback.load_cases(data["csm"]["cases"], data["csm"]["cells"], data["csm"]["drivers"])
    jobs = arc_jobs(arguments, data)
    models, plans = {}, []
    for corner_name, name, pin, _, _ in jobs:
        folder = csm_folder(arguments, data, corner_name, name, pin)
        path = folder / f"{name}.{pin}.json"
        if not path.is_file():
            raise UpwaveError(f"{name} {pin} at {corner_name} has no model {path}; run upwave csm first")
        models[(corner_name, name, pin)] = json.loads(path.read_text())
        forms = [("netlist", extracted / f"{name}.spice"), ("model", folder / f"{name}.{pin}.sp")]
        if (folder / f"{name}.{pin}.constant.sp").is_file():
            forms.append(("constant", folder / f"{name}.{pin}.constant.sp"))
        for form, dut in forms:
            plans.append((corner_name, name, pin, form, dut))

    def one(plan):
        corner_name, name, pin, form, dut = plan
        corner = kit.corner(corner_name)
        model = models[(corner_name, name, pin)]
        mine = playback.by_pin(playback.for_cell(cases, name), cells_module.load(kit, name, extracted)).get(pin)
        if not mine:
            raise UpwaveError(f"no case plays back {name} from {pin}")
        netlists = [extracted / f"{name}.spice"] + [extracted / f"{driver}.spice" for driver in data["csm"]["drivers"]]
        include = playback.models(kit, corner, arguments.build, netlists)
        probes = sorted(model["internal"].values() if form == "model" else model["internal"]) if form != "constant" else ()
        return playback.run(runner, kit, corner, name, dut, mine, include, extracted, pin=pin, side=model["side"],
                            probes=probes)

    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        found = dict(zip(plans, pool.map(one, plans)))

    verdicts, playbacks, misses = [], [], []
    for corner_name, name, pin, _, _ in jobs:
        model = models[(corner_name, name, pin)]
        record_path = records_folder(arguments, corner_name) / f"{name}.json"
        record = json.loads(record_path.read_text())
        results = {plan[3]: found[plan] for plan in plans if plan[:3] == (corner_name, name, pin)}
        forms = [form for form in ("netlist", "model", "constant") if form in results]
        arc = f"{model['pin']}-{model['output']}"
        merged = []
        for index, netlist in enumerate(results["netlist"]):
            case = {key: value for key, value in netlist.items() if key in playback.Case.__dataclass_fields__}
            figures = {form: {key: value for key, value in results[form][index].items() if key not in case}
                       for form in forms}
            figures["liberty"] = checks.table_values(record, model["pin"], case["edge"], figures["netlist"]["in_slew"],
                                                     case["load"])
            merged.append({**case, **figures})
        axes = arcmodel.axes(model)
        spans = {"pin": axes[model["pin"]], "out": axes[model["output"]]}
        beyond = set()
        if "constant" in forms:
            beyond = {entry.split()[0] for entry in checks.in_table(merged, spans, "constant")}
            for case in merged:
                case["constant"]["inside"] = case["name"] not in beyond
        outside = checks.in_table(merged, spans, "netlist")
        if outside:
            raise UpwaveError(f"{name} at {corner_name}: the netlist goes past the model's table ({'; '.join(outside)}); "
                              "widen csm.margin")
        outside = checks.probes_in_table(merged, {model["internal"][net]: axes[model["internal"][net]]
                                                  for net in model["internal"]}, "netlist",
                                          names={label: net for net, label in model["internal"].items()})
        if outside:
            raise UpwaveError(f"{name} at {corner_name}: the netlist's internal node goes past the model's table "
                              f"({'; '.join(outside)}); widen csm.margin")
        outside = checks.in_table(merged, spans, "model") + checks.probes_in_table(
            merged, {node: axes[node] for node in model["internal"].values()}, "model")
        if outside:
            raise UpwaveError(f"{name} {pin} at {corner_name}: the model left its table in {'; '.join(outside)}")
        playback_record = {"cell": name, "corner": corner_name, "arc": arc, "grid": list(spans["pin"]),
                           "output_grid": list(spans["out"]), "cases": merged}
        write_atomic(playback_file(arguments, corner_name, name, pin), json.dumps(playback_record, indent=1))
        playbacks.append(playback_record)
        inside = [case for case in merged if case["name"] not in beyond]
        worst = {form: {quantity: checks.worst(checks.timing_items(cases_of, form), quantity) for quantity in checks.TIMING}
                 for form, cases_of in (("model", merged), ("constant", inside), ("liberty", merged))
                 if form in forms or form == "liberty"}
        passed = all(entry["passed"] for entry in worst["model"].values())
        words = "; ".join(checks.describe(entry, "s") for entry in worst["model"].values())
        node = model.get("node_check")
        if node and not node["passed"]:
            passed = False
            words += (f"; the internal node's charge is {node['error'] * 1e15:+.3f} fC off the whole cell's "
                      f"(bound {node['bound'] * 1e15:.2f} fC)")
        key = model_key(name, pin, corner_name)
        verdict, problem = pending.excused(data["csm"]["left_out"], "csm", key, passed)
        if problem:
            misses.append(f"{problem} on {arc}: {words}")
        verdicts.append({"cell": name, "corner": corner_name, "arc": arc, "cases": len(merged), "worst": worst,
                         "verdict": verdict, "constant_beyond": sorted(beyond), "node_check": node})
        log(f"check csm {key} {arc}: {verdict}, {words}")

    chains = run_chains(arguments, data, runner, kit)
    misses += [line for entry in chains for line in entry["misses"]]
    misses += pending.left_out_listed(data["csm"]["left_out"], PENDING)
    text = reports.csm_text([models[job[:3]] for job in jobs], playbacks, verdicts, chains)
    target = write_atomic(Path(arguments.build) / "reports" / "csm.md", text)
    log(f"check csm: report -> {target}")
    if misses:
        raise UpwaveError("the current-source model's playback gate: " + " | ".join(misses))


def run_chains(arguments, data, runner, kit):
    """Each chain of csm.chains at each corner, once with every cell as its model and once as its extracted netlist;
    the delay from the first pin to the last output and the last output's slew are held to 5% or 2 ps."""
    if "chains" not in data["csm"] or arguments.cells:
        return []
    extracted = Path(arguments.build) / "extracted"
    chains = playback.load_chains(data["csm"]["chains"], data["csm"]["cells"], data["csm"]["drivers"])
    names = list(dict.fromkeys(name for chain in chains for name in chain.cells))
    results = []
    for corner_name in arguments.corner or data["csm"]["corners"]:
        corner = kit.corner(corner_name)
        models, files = {}, {}
        for name in names:
            inputs = cells_module.load(kit, name, extracted).inputs
            if len(inputs) != 1:
                raise UpwaveError(f"chain cell {name} has {len(inputs)} inputs; a chain takes cells of one input")
            folder = csm_folder(arguments, data, corner_name, name, inputs[0])
            path = folder / f"{name}.{inputs[0]}.json"
            if not path.is_file():
                raise UpwaveError(f"{name} at {corner_name} has no model {path}; run upwave csm first")
            models[name] = json.loads(path.read_text())
            files[name] = folder / f"{name}.{inputs[0]}.sp"
        netlists = [extracted / f"{name}.spice" for name in names]
        netlists += [extracted / f"{driver}.spice" for driver in data["csm"]["drivers"]]
        include = playback.models(kit, corner, arguments.build, netlists)
        found = {
            "netlist": playback.run_chain(runner, kit, corner, chains, {name: extracted / f"{name}.spice" for name in names},
                                          include, extracted, probes={name: sorted(models[name]["internal"])
                                                                      for name in names if models[name]["internal"]}),
            "model": playback.run_chain(runner, kit, corner, chains, files, include, extracted,
                                        probes={name: sorted(models[name]["internal"].values())
                                                for name in names if models[name]["internal"]})}
        for index, chain in enumerate(chains):
            netlist, model = found["netlist"][index], found["model"][index]
            items = [checks.item(f"chain {chain.name} at {corner_name}", quantity, model[quantity], netlist[quantity],
                                 checks.TIMING_PCT, checks.TIMING_FLOOR) for quantity in checks.TIMING]
            outside = chain_outside(chain, model, models)
            misses = [f"chain {chain.name} at {corner_name} {checks.describe(item, 's')}" for item in items
                      if not item["passed"]]
            if outside:
                raise UpwaveError(f"chain {chain.name} at {corner_name}: the models left their tables in {'; '.join(outside)}")
            results.append({**chain.asdict(), "corner": corner_name, "netlist": netlist, "model": model, "items": items,
                            "misses": misses})
            log(f"check csm chain {chain.name} at {corner_name}: delay {netlist['delay'] * 1e12:.2f} ps "
                f"({items[0]['percent']:+.2f}%), slew {netlist['out_slew'] * 1e12:.2f} ps ({items[1]['percent']:+.2f}%)")
    return results


def chain_outside(chain, result, models):
    """Each model's input and output, and its internal nodes, inside the tables that read them."""
    outside = []
    before = (result["pin_min"], result["pin_max"])
    for number, (name, stage) in enumerate(zip(chain.cells, result["stages"]), 1):
        model = models[name]
        axes = arcmodel.axes(model)
        spans = [(f"stage {number} input", before, axes[model["pin"]]),
                 (f"stage {number} output", (stage["out_min"], stage["out_max"]), axes[model["output"]])]
        spans += [(f"stage {number} {node}", tuple(stage["probes"][node]), axes[node]) for node in model["internal"].values()]
        for what, (least, most), (low, high) in spans:
            if not low < least <= most < high:
                outside.append(f"{what} {least:.3f} to {most:.3f} V")
        before = (stage["out_min"], stage["out_max"])
    return outside


def run_check(arguments, data):
    {"csm": run_check_csm, "capacitance": run_check_capacitance, "sta": run_check_sta,
     "rings": run_check_rings, "yosys": run_check_yosys}[arguments.gate](arguments, data)


def run_check_yosys(arguments, data):
    """ABC maps the isolation design onto every written library, and Yosys proves each mapped netlist equal to it
    with the cells of that corner's Verilog."""
    if arguments.cells:
        raise UpwaveError(f"check yosys takes no cells or rings ({', '.join(arguments.cells)})")
    synthesis.require_yosys()
    libraries = sorted((Path(arguments.build) / "lib").glob("*/*.lib"))
    if arguments.corner:
        stray = [corner for corner in arguments.corner if corner not in {path.parent.name for path in libraries}]
        if stray:
            raise UpwaveError(f"no written library at {', '.join(stray)} under {Path(arguments.build) / 'lib'}")
        libraries = [path for path in libraries if path.parent.name in arguments.corner]
    if not libraries:
        raise UpwaveError(f"no written library under {Path(arguments.build) / 'lib'}; run upwave library first")
    results, failures = [], []
    for library in libraries:
        corner = library.parent.name
        verilog = Path(arguments.build) / "verilog" / corner / f"{library.stem}.v"
        start = time.monotonic()
        try:
            found = synthesis.check(library, verilog, synthesis.DESIGN, Path(arguments.build) / "yosys" / corner)
        except UpwaveError as error:
            results.append({"corner": corner, "problem": str(error)})
            failures.append(f"{corner}: {error}")
            log(f"check yosys {corner}: {error}")
            continue
        results.append({"corner": corner, **found})
        log(f"check yosys {corner}: {synthesis.summary(found)} in {time.monotonic() - start:.1f} s -> {found['mapped']}")
    text = synthesis.report(synthesis.DESIGN, results, store.tool_version(["yosys", "-V"]))
    target = write_atomic(Path(arguments.build) / "reports" / "yosys.md", text)
    log(f"check yosys: report -> {target}")
    if failures:
        raise UpwaveError("; ".join(failures))


def fresh_points(arguments, data, libraries, stored):
    """Items of the pin charge at fresh points in both receiver tables of every edge of every written library."""
    kit = kits.load(data["kit"])
    runner = ngspice.Runner(arguments.build, log=log)
    worst_of = receiver.worst_test_points(stored)
    jobs = [(library, cell) for library in map(receiver.read_library, libraries) for cell in library.cells.values()]

    def one(job):
        library, cell = job
        record = json.loads((records_folder(arguments, library.corner) / f"{cell.name}.json").read_text())
        character = Characterisation(runner, kit, kit.corner(library.corner), cell.name,
                                     extracted=Path(arguments.build) / "extracted", log=log)
        found = [item for arc in record["arcs"]
                 for item in fresh.arc_items(character.context, library, cell, arc,
                                             record["pins"][arc["pin"]]["calibration_load"], worst_of)]
        log(f"check capacitance {cell.name} at {library.corner}: {len(found)} table readings at fresh points, "
            f"{sum(not item.passed for item in found)} past the bound")
        return found

    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        items = [item for found in pool.map(one, jobs) for item in found]
    if not items:
        raise UpwaveError("no fresh receiver point was measured")
    stats = runner.stats
    log(f"check capacitance: fresh points ran {stats.processes} ngspice decks in {stats.cpu:.0f} s of CPU, "
        f"{stats.hits} taken from the cache")
    return items


def run_check_capacitance(arguments, data):
    """The receiver tables of every written library against fresh pin-charge runs and their own samples, and each
    model's pin charge against the netlist's in every unseen case."""
    libraries = sorted((Path(arguments.build) / "lib").glob("*/*.lib"))
    items, text = receiver.compared(arguments.build, libraries)
    misses = [item for item in items if not item.passed]
    failures = [receiver.miss_line(misses, items)] if misses else []
    fresh_items = fresh_points(arguments, data, libraries, items)
    text = receiver.fresh_report(fresh_items) + "\n\n" + text
    misses = [item for item in fresh_items if not item.passed]
    if misses:
        failures.append("fresh points: " + receiver.miss_line(misses, fresh_items))

    rows = []
    for corner_name, name, pin, _, _ in arc_jobs(arguments, data):
        path = playback_file(arguments, corner_name, name, pin)
        if not path.is_file():
            raise UpwaveError(f"{name} {pin} at {corner_name} has no playback {path}; run upwave check csm first")
        found = json.loads(path.read_text())
        charges = checks.charge_items(found["cases"])
        worst = checks.worst(charges)
        key = model_key(name, pin, corner_name)
        verdict, problem = pending.excused(data["csm"]["left_out"], "capacitance", key, worst["passed"])
        if problem:
            failures.append(f"{problem}, pin charge {checks.describe(worst, 'F')}")
        rows.append([name.split("__", 1)[-1], pin, corner_name, len(found["cases"]), worst["case"], worst["quantity"],
                     f"{worst['reference'] * 1e15:.3f}", f"{worst['error'] * 1e15:+.4f}", f"{worst['percent']:+.2f}%",
                     f"{worst['share']:.2f}", verdict])
    text += ("\n\nEach model's pin charge over each swing against the netlist's in the unseen cases of "
             "`upwave check csm`, held to 5% or 0.1 fF, whichever is larger; the worst point of each model:\n\n"
             + reports.table(["cell", "pin", "corner", "cases", "worst case", "swing", "netlist fF", "error fF", "error",
                              "of bound", "verdict"], rows) + "\n")
    target = write_atomic(Path(arguments.build) / "reports" / "capacitance.md", "# Capacitance check\n\n" + text)
    log(f"check capacitance: {len(fresh_items)} fresh and {len(items)} stored receiver points, {len(rows)} models -> {target}")
    if failures:
        raise UpwaveError("; ".join(failures))


# rings

def ring_setup(arguments, data):
    if "rings" not in data or not isinstance(data["rings"], dict) or not isinstance(data["rings"].get("cases"), str):
        raise UpwaveError(f"{arguments.config} has no [rings] table with the folder of its cases")
    kit = kits.load(data["kit"])
    signed = [corner for corner in data["corners"] if corner not in data["left_out"]]
    corners = arguments.corner or signed
    stray = [corner for corner in corners if corner not in signed]
    if stray:
        raise UpwaveError(f"{', '.join(stray)} is not a corner of the written library")
    names = getattr(arguments, "cells", None) or None
    return kit, corners, rings_module.load_all(data["rings"]["cases"], kit, names)


def ring_folder(arguments, corner):
    return Path(arguments.build) / "rings" / corner


def written_library(arguments, data, corner):
    path = library_file(arguments.build, corner, data["name"], "lib")
    if not path.is_file():
        raise UpwaveError(f"no written library {path}; run upwave library first")
    return path


def thresholds(corner):
    attributes = header.read(corner)["attributes"]
    return {"delay": float(attributes["input_threshold_pct_rise"]) / 100,
            "lower": float(attributes["slew_lower_threshold_pct_rise"]) / 100,
            "upper": float(attributes["slew_upper_threshold_pct_rise"]) / 100}


def run_rings(arguments, data, runner=None):
    """Verilog, SPEF and SDF of every ring and its opened copy at each corner, and the ngspice ring."""
    kit, corners, cases = ring_setup(arguments, data)
    runner = runner or ngspice.Runner(arguments.build, log=log)
    extracted = Path(arguments.build) / "extracted"
    decks, plans = [], []
    for corner_name in corners:
        corner = kit.corner(corner_name)
        if corner.techlef is None:
            raise UpwaveError(f"kit {kit.name} gives corner {corner_name} no techlef for the wires")
        cell_names = sorted({name for case in cases for name in case.cells})
        library = sdf.read_liberty(written_library(arguments, data, corner_name), cell_names)
        folder = ring_folder(arguments, corner_name)
        levels = thresholds(corner)
        include = playback.models(kit, corner, arguments.build, [extracted / f"{name}.spice" for name in cell_names])
        for case in cases:
            prediction, written = rings_module.write_views(case, corner, kit, library, corner.techlef, folder)
            inverting = {row["instance"]: row["out_edge"] != row["in_edge"] for row in prediction.stages}
            half = sum(prediction.trips.values()) / 2
            record = {"ring": case.name, "corner": corner_name, "views": written, "passes": prediction.passes,
                      "slews": prediction.slews, "loads": prediction.loads, "stages": prediction.stages,
                      "trips": prediction.trips, "iopaths": prediction.iopaths, "interconnects": prediction.interconnects}
            write_atomic(folder / f"{case.name}.prediction.json", json.dumps(record, indent=1))
            decks.append(rings_module.truth_deck(case, kit, corner, written["closed"]["spef"], extracted, include, half,
                                                 levels, inverting))
            plans.append((corner_name, case, inverting))
            log(f"rings {case.name} at {corner_name}: views -> {folder}, the tables give a half-period of {half * 1e12:.1f} ps")
    results = runner.run(decks, step="rings")
    for (corner_name, case, inverting), values in zip(plans, results):
        where = f"ring {case.name} at {corner_name}"
        found = rings_module.truth(values, case, inverting, where)
        found |= {"ring": case.name, "corner": corner_name, "points": values["n0"]}
        write_atomic(ring_folder(arguments, corner_name) / f"{case.name}.sim.json", json.dumps(found, indent=1))
        log(f"rings {case.name} at {corner_name}: ngspice high {found['high'] * 1e12:.2f} ps, low {found['low'] * 1e12:.2f} ps")
    stats = runner.stats
    log(f"ngspice: {stats.processes} runs, {stats.hits} cached")


def ring_record(arguments, corner, case, kind):
    path = ring_folder(arguments, corner) / f"{case.name}.{kind}.json"
    if not path.is_file():
        raise UpwaveError(f"ring {case.name} at {corner} has no {path}; run upwave rings first")
    return json.loads(path.read_text())


def time_ring(arguments, case, corner_name, libraries, library, prediction, label, with_sdf=True):
    """One OpenSTA run of the opened ring: with the SDF, or from the Liberty and SPEF alone."""
    opened = prediction["views"]["opened"]
    first = case.stages[0]
    caps = library[first.cell].capacitance[first.input]
    loads = {rings_module.output_port(case): (caps["rise"], caps["fall"])}
    loads |= {rings_module.fanout_port(fanout): (fanout.load, fanout.load) for fanout in case.fanouts}
    start = {edge: prediction["slews"][f"{first.instance}:{edge}"] for edge in rings_module.EDGES}
    return sta_module.run(ring_folder(arguments, corner_name) / "sta", f"{case.name}.{label}", libraries, opened["verilog"],
                          opened["top"], rings_module.input_port(case), rings_module.output_port(case), start, loads,
                          rings_module.watched(case), case.controls, opened["spef"], opened["sdf"] if with_sdf else None)


def run_check_sta(arguments, data):
    """OpenSTA reads every opened ring's Liberty, netlist, SPEF and SDF with no error, warning or black box."""
    kit, corners, cases = ring_setup(arguments, data)
    failures = []
    for corner_name in corners:
        path = written_library(arguments, data, corner_name)
        library = sdf.read_liberty(path, sorted({name for case in cases for name in case.cells}))
        for case in cases:
            prediction = ring_record(arguments, corner_name, case, "prediction")
            name = f"{case.name} at {corner_name}"
            sdf.check(Path(prediction["views"]["opened"]["sdf"]).read_text(), case.instances)
            record, problems = {}, []
            for label, with_sdf in (("sdf", True), ("liberty", False)):
                found = time_ring(arguments, case, corner_name, [path], library, prediction, label, with_sdf)
                problems += sta_module.problems(found, f"{name} ({label})", rings_module.bare_drivers(case))
                record[label] = found
            if not problems:
                problems += rings_module.sdf_applied(record["sdf"], prediction["trips"], name)

            # the closed ring's own views, which OpenSTA reads but cannot time around the loop
            closed = prediction["views"]["closed"]
            record["closed"] = sta_module.read_views(ring_folder(arguments, corner_name) / "sta", f"{case.name}.closed",
                                                     [path], closed["verilog"], closed["top"], closed["spef"],
                                                     closed["sdf"], case.controls)
            problems += sta_module.problems(record["closed"], f"{name} (closed)", rings_module.bare_drivers(case, False))
            write_atomic(ring_folder(arguments, corner_name) / f"{case.name}.sta.json", json.dumps(record, indent=1))
            failures += problems
            log(f"check sta {name}: " + ("; ".join(problems) if problems else "no error, warning or black box; "
                                         "both trips are the SDF's sums"))
    if failures:
        raise UpwaveError("OpenSTA: " + " | ".join(failures))


PENDING = "signoff/pending"
STAGE_ROW = "upwave:case:ring-stages:"


def stage_rows_listed(results, path):
    """Every ring and corner with a stage past its bound stands on signoff/pending, and no other."""
    missed = {f"{STAGE_ROW}{entry['ring']}/{entry['corner']}" for entry in results
              if not all(item["passed"] for item in entry["sdf"]["stages"])}
    checked = {f"{STAGE_ROW}{entry['ring']}/{entry['corner']}" for entry in results}
    listed = {key for key, _ in pending.read(path) if key.startswith(STAGE_ROW)}
    problems = [f"{key} has a stage past {rings_module.STAGE_PCT:g}% and no row on {path}" for key in sorted(missed - listed)]
    problems += [f"{key} stands on {path} but no stage misses" for key in sorted((listed & checked) - missed)]
    return problems


def run_check_rings(arguments, data):
    """Each OpenSTA trip of every ring against the ngspice ring's high or low time, and each stage beside it."""
    kit, corners, cases = ring_setup(arguments, data)
    results, failures = [], []
    for corner_name in corners:
        corner = kit.corner(corner_name)
        cell_names = sorted({name for case in cases for name in case.cells})
        kit_library = sdf.read_liberty(corner.liberty, cell_names)
        for case in cases:
            prediction = ring_record(arguments, corner_name, case, "prediction")
            simulated = ring_record(arguments, corner_name, case, "sim")
            timed = ring_record(arguments, corner_name, case, "sta")
            edges = {(row["instance"], row["in_edge"]): row["out_edge"] for row in prediction["stages"]}
            name = f"{case.name} at {corner_name}"
            problems = [line for label in ("sdf", "liberty")
                        for line in sta_module.problems(timed[label], f"{name} ({label})", rings_module.bare_drivers(case))]
            problems = problems or rings_module.sdf_applied(timed["sdf"], prediction["trips"], name)
            if problems:
                raise UpwaveError("; ".join(problems) + "; run upwave check sta on the views of upwave rings")
            kit_found = time_ring(arguments, case, corner_name, [corner.liberty], kit_library, prediction, "kit", False)
            kit_problems = sta_module.problems(kit_found, f"{name} (kit Liberty)", rings_module.bare_drivers(case))
            entry = {"ring": case.name, "corner": corner_name, "simulated": simulated, "sums": prediction["trips"],
                     "kit_problems": kit_problems}
            for label, found in (("sdf", timed["sdf"]), ("liberty", timed["liberty"]), ("kit", kit_found)):
                if label == "kit" and kit_problems:
                    continue
                trip_items, stage_items = rings_module.compared(name, simulated, found, case, edges)
                entry[label] = {"trips": trip_items, "stages": stage_items}
            worst = checks.worst(entry["sdf"]["trips"])
            if not worst["passed"]:
                failures.append(f"{name}: the {worst['case'].split()[-2]} trip is {worst['percent']:+.2f}% off the ngspice ring, "
                                f"past {rings_module.TRIP_PCT:g}%")
            results.append(entry)
            log(f"check rings {name}: high {simulated['high'] * 1e12:.2f} ps, low {simulated['low'] * 1e12:.2f} ps; "
                + ", ".join(f"{item['case'].split()[-2]} trip {item['found'] * 1e12:.2f} ps ({item['percent']:+.2f}%)"
                            for item in entry["sdf"]["trips"]))
    failures += stage_rows_listed(results, PENDING)
    write_atomic(Path(arguments.build) / "rings" / "rings.json", json.dumps(results, indent=1))
    target = write_atomic(Path(arguments.build) / "reports" / "rings.md", reports.rings_text(results))
    log(f"check rings: report -> {target}")
    if failures:
        raise UpwaveError("; ".join(failures))


def run_histograms(arguments, data):
    folder = Path(arguments.build) / "datasheets" / "histograms"
    paths = sorted((Path(arguments.build) / "csm" / "playback").glob("*/*.json"))
    if not paths:
        raise UpwaveError("no playback result under build/csm/playback; run upwave check csm first")
    written = plots.playback_histograms(paths, folder)
    written += plots.signoff_histograms(Path(arguments.build) / "signoff" / data["name"] / "report.json", folder)
    log(f"histograms: {len(written)} figures -> {folder}")


def run_datasheets(arguments, data):
    """build/datasheets/CORNER/CELL.pdf for every cell of every written library; a cell whose figure lacks its data
    fails, and its old sheet is removed. With --png, one page of one sheet instead."""
    build = Path(arguments.build)
    corners = arguments.corner or [corner for corner in data["corners"]
                                   if library_file(build, corner, data["name"], "lib").is_file()]
    if not corners:
        raise UpwaveError(f"no written library under {build / 'lib'}; run upwave library first")
    revision = datasheets.revision(Path(__file__).resolve().parent.parent)
    folder = build / "datasheets"
    if arguments.png or arguments.page:
        parts = (arguments.page or "").split("/", 2)
        if not arguments.png or len(parts) != 3 or not all(parts):
            raise UpwaveError("--png and --page go together, the page as CELL/CORNER/PAGE "
                              "(lpflow_clkinvkapwr_1/tt_025C_1v80/delay/A-Y/fall)")
        cell, corner, key = parts
        library = receiver.read_library(written_library(arguments, data, corner))
        names = [name for name in library.cells if cell in (name, plots.short(name))]
        if not names:
            raise UpwaveError(f"{cell} is not a cell of the library at {corner}")
        datasheets.write_png(build, data, corner, names[0], library, revision, key, Path(arguments.png))
        log(f"datasheets: {plots.short(names[0])} at {corner} page {key} -> {arguments.png}")
        return

    start = time.monotonic()
    libraries = {corner: receiver.read_library(written_library(arguments, data, corner)) for corner in corners}
    jobs = []
    for corner, library in libraries.items():
        stray = [name for name in arguments.cells if name not in library.cells]
        if stray:
            raise UpwaveError(f"{', '.join(stray)} is not a cell of the library at {corner}")
        jobs += [(corner, name) for name in arguments.cells or library.cells]
    sheets, failures = datasheets.write_many(build, data, libraries, jobs, revision, folder, log)
    log(f"datasheets: {len(sheets)} of {len(jobs)} written, {sum(len(sheet.pages) for sheet in sheets)} pages, in "
        f"{time.monotonic() - start:.0f} s, commit {revision}")
    if failures:
        raise UpwaveError(f"{len(failures)} datasheets not written: " + " | ".join(failures))


def run_pending(arguments, data):
    rows = pending.read(arguments.file)
    print(pending.show(rows))
    pending.check(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upwave", description="characterise cells with ngspice and write their models")
    parser.add_argument("--config", default=CONFIG, help="library description (default library.toml)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--models", default="combined",
                        help="model set of the kit (default combined; others build the corner study under build/study)")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, help_text in (("extract", "extract cells from the kit's layouts with Magic"),
                            ("characterise", "run ngspice and write build/char/CORNER/CELL.json"),
                            ("liberty", "write build/lib/CORNER/NAME__CORNER.lib once every cell has a record, else build/partial"),
                            ("reports", "write the lab-method reports under build/reports"),
                            ("library", "extract, characterise, write Liberty and reports"),
                            ("bench", "build from an empty cache and print times and counts")):
        step = steps.add_parser(name, help=help_text)
        step.add_argument("cells", nargs="*", help="cells (default: those of the library description)")
        step.add_argument("--corner", action="append", help="corner (default: those of the library description)")
        if name in ("characterise", "library"):
            step.add_argument("--cached", action="store_true", help="fail if any deck is not in the cache")
        step.add_argument("--model-form", choices=("devices", "section", "lib"), default="devices",
                          help="load the section cut down to the devices used (default), the whole section, or by .lib")
    view = steps.add_parser("verilog", help="write build/verilog/CORNER/NAME__CORNER.v from build/lib and prove its delays")
    view.add_argument("--corner", action="append", help="corner (default: those of the written library)")
    model = steps.add_parser("csm", help="current and charge tables of the [csm] cells and their playback subcircuits")
    model.add_argument("cells", nargs="*", help="cells (default: those of [csm])")
    model.add_argument("--corner", action="append", help="corner (default: those of [csm])")
    model.add_argument("--cached", action="store_true", help="fail if any deck is not in the cache")
    ring_step = steps.add_parser("rings", help="Verilog, SPEF and SDF of each ring case and its ngspice ring under build/rings")
    ring_step.add_argument("cells", nargs="*", help="rings (default: every case of [rings])")
    ring_step.add_argument("--corner", action="append", help="corner (default: those of the written library)")
    check = steps.add_parser("check", help="the project's own gates: csm (playback), capacitance, sta, rings or yosys")
    check.add_argument("gate", choices=("csm", "capacitance", "sta", "rings", "yosys"))
    check.add_argument("cells", nargs="*", help="cells of [csm] or rings of [rings] (default: all)")
    check.add_argument("--corner", action="append", help="corner (default: those of [csm])")
    steps.add_parser("histograms", help="error histograms of the playback and of signoff's arc runs under build/datasheets")
    sheets = steps.add_parser("datasheets", help="a PDF datasheet of every cell of every written library under build/datasheets")
    sheets.add_argument("cells", nargs="*", help="cells (default: every cell of each library)")
    sheets.add_argument("--corner", action="append", help="corner (default: every written library's)")
    sheets.add_argument("--png", help="write one page as a PNG here instead, the page named by --page")
    sheets.add_argument("--page", help="CELL/CORNER/PAGE, such as lpflow_clkinvkapwr_1/tt_025C_1v80/delay/A-Y/fall")
    study = steps.add_parser("corners", help="tabulate the kit median of each corner and model set, and the cells each library left out")
    study.add_argument("--sets", nargs="+", default=["combined", "discrete"], help="model sets (default combined discrete)")
    listed = steps.add_parser("pending", help="print signoff/pending and fail if an accuracy check stands on it")
    listed.add_argument("--file", default="signoff/pending")
    arguments = parser.parse_args(argv)
    actions = {"extract": run_extract, "characterise": run_characterise, "liberty": run_liberty,
               "reports": run_reports, "library": run_library, "bench": run_bench, "corners": run_corners,
               "pending": run_pending, "csm": run_csm, "check": run_check, "histograms": run_histograms,
               "datasheets": run_datasheets, "rings": run_rings, "verilog": run_verilog}
    try:
        data = config(arguments.config) if arguments.step != "pending" else {}
        if arguments.step != "pending":
            store.lock(arguments.build)
        actions[arguments.step](arguments, data)
    except UpwaveError as error:
        print(f"upwave {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
