import io
import json
import math
import multiprocessing
import os
import re
import subprocess
import textwrap
import time
from contextlib import contextmanager
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.backends.backend_pdf import PdfPages
from matplotlib.ticker import FuncFormatter

from . import UpwaveError, drive, plots, receiver
from .store import write_atomic
from .tables import bilinear

PAGE = (11.69, 8.27)
PNG_DPI = 72
SLEWS_SHOWN = 5
EDGES = ("rise", "fall")
SWINGS = {"20_80": "20-80%", "0_50": "0-50%", "50_80": "50-80%"}
DRIVE_SWINGS = {"0_50": "0-50% swing (delay)", "20_80": "20-80% swing (output slew)"}
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}
CAP_UNITS = {"aF": 1e-18, "fF": 1e-15, "pF": 1e-12}
SIGNOFF_PLACE = re.compile(r"at slew ([-+0-9.eE]+) (fs|ps|ns)\b.*?\bload ([-+0-9.eE]+) (aF|fF|pF)\b")
RELATIVE = 1e-6
PS, FF, FC, UA = 1e-12, 1e-15, 1e-15, 1e-6
COMMAND = "upwave datasheets"


@dataclass(frozen=True)
class Page:
    """One page as read back from its figure: the key that --page takes, its title and its footer."""
    key: str
    title: str
    footer: str


@dataclass(frozen=True)
class Sheet:
    cell: str
    corner: str
    path: Path
    pages: list


@dataclass(frozen=True)
class Run:
    """One of signoff's own ngspice runs of a delay or slew, and the Liberty's value at that point."""
    label: str
    slew: float
    load: float
    table: float
    ngspice: float


@contextmanager
def figure(cell, corner, name):
    """Name the cell, corner and figure in any failure of the block."""
    where = f"{plots.short(cell)} at {corner}, {name}"
    try:
        yield
    except UpwaveError as error:
        raise UpwaveError(f"{where}: {error}") from None
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        raise UpwaveError(f"{where}: garbled input ({type(error).__name__} {error})") from None


def array(data, what, shape=None):
    """Finite floats, of the given shape when one is asked for; text, booleans and ragged lists are refused."""
    try:
        found = np.asarray(data)
    except ValueError:
        raise UpwaveError(f"{what} is not an array of numbers") from None
    if found.dtype.kind not in "iuf" or not np.all(np.isfinite(found)):
        raise UpwaveError(f"{what} holds a value that is not a finite number")
    found = found.astype(float)
    if shape is not None and found.shape != shape:
        raise UpwaveError(f"{what} has shape {found.shape}, not {shape}")
    return found


def rising(data, what):
    found = array(data, what)
    if found.ndim != 1 or len(found) < 2 or not np.all(np.diff(found) > 0):
        raise UpwaveError(f"{what} is not a rising list of two or more numbers")
    return found


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError:
        raise UpwaveError(f"{what} {path} is not JSON") from None


def arc_name(arc):
    return f"{arc['pin']}-{arc['output']}"


def arc_label(arc):
    return arc_name(arc) + (f" when {arc['when']}" if arc["when"] else "")


def signoff_arc(arc):
    """The arc as signoff names its items, PIN-OUTPUT with @WHEN where the arc has a side state."""
    return arc_name(arc) + (f"@{arc['when']}" if arc["when"] else "")


def output_edge(arc, in_edge):
    if arc["sense"] == "negative_unate":
        return {"rise": "fall", "fall": "rise"}[in_edge]
    if arc["sense"] == "positive_unate":
        return in_edge
    raise UpwaveError(f"arc {arc_name(arc)} is {arc['sense']}, and a datasheet draws unate arcs only")


# the commit and the run

def revision(folder):
    """git's short name of HEAD in folder, with +dirty when a tracked file differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, timeout=60)
        changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise UpwaveError("git is not on PATH, and every datasheet page names its commit") from None
    if head.returncode != 0 or changed.returncode != 0 or not head.stdout.strip():
        raise UpwaveError(f"git cannot name the commit of {Path(folder).name}: {(head.stderr or changed.stderr).strip()}")
    return head.stdout.strip() + ("+dirty" if changed.stdout.strip() else "")


def utc(seconds):
    return datetime.fromtimestamp(seconds, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# what one cell's datasheet reads

class Inputs:
    def __init__(self, build, config, corner, cell, library):
        self.build, self.config, self.corner, self.cell, self.library = Path(build), config, corner, cell, library
        self.short = plots.short(cell)
        self.files = {Path(library.path)}
        self.groups = None
        with figure(cell, corner, "characterisation record"):
            path = self.build / "char" / corner / f"{cell}.json"
            self.record = read_json(path, "characterisation record")
            self.files.add(path)
            if not isinstance(self.record, dict) or self.record.get("cell") != cell or self.record.get("corner") != corner:
                raise UpwaveError(f"{path} is not the record of {cell} at {corner}")
            if not isinstance(self.record.get("arcs"), list) or not self.record["arcs"]:
                raise UpwaveError(f"{path} has no arcs")
            if cell not in library.cells:
                raise UpwaveError(f"{library.path} has no cell {cell}")

    def drive(self, arc):
        """The record's drive fit of each output edge, checked against the swing times that it was fitted to."""
        fits = arc.get("drive")
        if not isinstance(fits, dict) or set(fits) != set(EDGES):
            raise UpwaveError(f"arc {arc_name(arc)} has no drive fit of both output edges; run upwave characterise")
        for edge, fit in fits.items():
            loads = array(fit["loads"], f"the drive fit's loads, output {edge}")
            for swing in DRIVE_SWINGS:
                if "times" not in fit[swing]:
                    raise UpwaveError(f"the {edge} {SWINGS[swing]} drive fit holds no swing times; run upwave "
                                      "characterise again")
                times = array(fit[swing]["times"], f"the {edge} {SWINGS[swing]} swing times", loads.shape)
                again = drive.fit(loads, times, swing, self.record["vdd"])
                for key in ("slope", "intercept"):
                    if not math.isclose(again[key], fit[swing][key], rel_tol=RELATIVE, abs_tol=1e-18):
                        raise UpwaveError(f"the {edge} {SWINGS[swing]} drive fit's {key} {fit[swing][key]:.6g} is "
                                          f"not the fit of its own times, {again[key]:.6g}")
        return fits

    def model(self, pin):
        """(model, {gate: reason}) of the arc from pin, from build/csm or, when csm.left_out names it, build/study/csm."""
        key = f"{self.cell}.{pin}/{self.corner}"
        places = [self.build / folder / self.corner / f"{self.cell}.{pin}.json" for folder in ("csm", "study/csm")]
        found = [path for path in places if path.is_file()]
        if not found:
            raise UpwaveError(f"no model {places[0]} or {places[1]}; run upwave csm first")
        if len(found) == 2:
            raise UpwaveError(f"both {found[0]} and {found[1]} exist; run upwave csm again")
        if not isinstance(self.config.get("csm"), dict):
            raise UpwaveError("the library description has no [csm] table to say which models are left out")
        reasons = {gate: keys[key] for gate, keys in self.config["csm"].get("left_out", {}).items() if key in keys}
        study = found[0] == places[1]
        if study != bool(reasons):
            raise UpwaveError(f"{found[0]} lies {'in' if study else 'outside'} build/study/csm, but csm.left_out "
                              f"{'does not leave' if study else 'leaves'} {key} out")
        model = read_json(found[0], "model")
        self.files.add(found[0])
        if (model.get("cell"), model.get("corner"), model.get("pin")) != (self.cell, self.corner, pin):
            raise UpwaveError(f"{found[0]} is the model of {model.get('cell')} {model.get('pin')} at {model.get('corner')}")
        return model, reasons

    def playback(self, arc):
        path = self.build / "csm" / "playback" / self.corner / f"{self.cell}.{arc['pin']}.json"
        cell, corner, name, model, constant = plots.playback_record(path)
        if (cell, corner, name) != (self.cell, self.corner, arc_name(arc)):
            raise UpwaveError(f"{path} holds {cell} at {corner} arc {name}")
        self.files.add(path)
        return model, constant

    def signoff(self, arc):
        """({quantity: [points]} of the histograms, {(kind, edge): [Run]}) of signoff's runs of one arc."""
        path = self.build / "signoff" / self.config["name"] / "report.json"
        if self.groups is None:
            self.groups = plots.signoff_arcs(path)
            self.files.add(path)
        name = signoff_arc(arc)
        if (self.cell, self.corner, name) not in self.groups:
            raise UpwaveError(f"{path} has no delay or slew item of {self.cell}/{self.corner}/{name}")
        return self.groups[(self.cell, self.corner, name)], signoff_runs(path, self.cell, self.corner, name)

    def table(self, arc, name):
        """(index_1 s, index_2 F, values s) of one timing table of the written Liberty."""
        timing = self.library.cells[self.cell].timings.get((arc["output"], arc["pin"]))
        what = f"{Path(self.library.path).name}: {self.short} {arc_name(arc)} {name}"
        if timing is None:
            raise UpwaveError(f"{what}: no timing group of {arc['output']} related to {arc['pin']}")
        groups = timing.get_groups(name)
        if len(groups) != 1:
            raise UpwaveError(f"{what}: {len(groups)} tables of that name")
        group = groups[0]
        index_1 = rising(np.array(receiver.numbers(group.get("index_1"), f"{what} index_1")) * self.library.seconds,
                         f"{what} index_1")
        index_2 = rising(np.array(receiver.numbers(group.get("index_2"), f"{what} index_2")) * self.library.farads,
                         f"{what} index_2")
        rows = group.get("values")
        rows = [receiver.numbers(row, f"{what} values") for row in (rows if isinstance(rows, list) else [rows])]
        return index_1, index_2, array(rows, f"{what} values", (len(index_1), len(index_2))) * self.library.seconds

    def capacitance(self, pin, name):
        return receiver.pin_capacitance(self.library, self.library.cells[self.cell], pin, name)

    def newest(self):
        return max(path.stat().st_mtime for path in self.files)


def signoff_runs(path, cell, corner, arc):
    """{(kind, edge): [Run]} of signoff's delay and slew items of one arc, placed by the slew and load of their text.

    An item gives its slew and load in words only, rounded to four digits, which places a marker well enough."""
    found = {}
    for item in json.loads(Path(path).read_text())["checks"]["arcs"]["items"]:
        parts = item["name"].split("/")
        if parts[:2] != [cell, corner] or parts[2] not in plots.SIGNOFF:
            continue
        edge = next((index for index in range(3, len(parts)) if parts[index] in EDGES), None)
        if edge is None or "/".join(parts[3:edge]) != arc:
            continue
        place = SIGNOFF_PLACE.search(str(item.get("text", "")))
        if not place:
            raise UpwaveError(f"{path}: {item['name']} does not say at which slew and load it was run")
        where = f"{path}: {item['name']}"
        try:
            slew, load = float(place[1]) * TIME_UNITS[place[2]], float(place[3]) * CAP_UNITS[place[4]]
        except ValueError:
            raise UpwaveError(f"{where}: the slew {place[1]} or load {place[3]} of its text is not a number") from None
        slowest = max(plots.number(run, f"{where} ngspice_ps") for run in item["ngspice_ps"])
        found.setdefault((parts[2], parts[edge]), []).append(
            Run("/".join(parts[edge + 1:]) or "grid point", slew, load,
                plots.number(item["table_ps"], f"{where} table_ps") * PS, slowest * PS))
    return found


# pages, each (key, title, draw) with draw filling a figure

def plain_numbers(axis):
    """Log axes labelled 20, 50, 100 rather than in powers of ten; minor ticks at 2 and 5 only."""
    minor = FuncFormatter(lambda value, _: f"{value:g}" if f"{value:.0e}"[0] in "25" else "")
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        scale.set_minor_formatter(minor)


def shown_rows(count):
    return sorted({round(index) for index in np.linspace(0, count - 1, min(SLEWS_SHOWN, count))})


def delay_page(inputs, arc, in_edge):
    out_edge = output_edge(arc, in_edge)
    kinds = {"delay": "delay", "output slew": "slew"}
    tables = {"delay": inputs.table(arc, f"cell_{out_edge}"), "output slew": inputs.table(arc, f"{out_edge}_transition")}
    fit = inputs.drive(arc)[out_edge]
    fitted = {"delay": fit["0_50"]["times"], "output slew": fit["20_80"]["times"]}
    _, runs = inputs.signoff(arc)
    for kind in kinds.values():
        if not runs.get((kind, out_edge)):
            raise UpwaveError(f"signoff's report has no {kind} item of {signoff_arc(arc)} {out_edge}")

    def draw(page):
        for axis, (quantity, (slews, loads, table)) in zip(page.subplots(1, 2), tables.items()):
            rows = shown_rows(len(slews))
            for colour, row in zip(plt.cm.viridis(np.linspace(0, 0.85, len(rows))), rows):
                axis.plot(loads / FF, table[row] / PS, "o-", color=colour, markersize=3, linewidth=1,
                          label=f"table row, input slew {slews[row] / PS:.4g} ps")
            fine = np.geomspace(loads[0], loads[-1], 200)
            axis.plot(fine / FF, [bilinear(slews, loads, table, fit["input_slew"], load) / PS for load in fine], "--",
                      color="black", linewidth=0.8, label=f"table read at {fit['input_slew'] / PS:.3g} ps")
            axis.plot(np.array(fit["loads"]) / FF, np.array(fitted[quantity]) / PS, "s", color="black",
                      markerfacecolor="none", markersize=6, label=f"drive-fit runs at {fit['input_slew'] / PS:.3g} ps")
            for number, run in enumerate(runs[(kinds[quantity], out_edge)]):
                axis.plot([run.load / FF] * 2, [run.table / PS, run.ngspice / PS], "-", color="tab:red", linewidth=0.8)
                axis.plot(run.load / FF, run.ngspice / PS, "D", color="tab:red", markersize=4,
                          label="signoff's ngspice runs (slew beside)" if number == 0 else None)
                axis.plot(run.load / FF, run.table / PS, "D", color="tab:red", markerfacecolor="none", markersize=7,
                          label="table at those points" if number == 0 else None)
                axis.annotate(f"{run.slew / PS:.4g} ps", (run.load / FF, run.ngspice / PS), fontsize=7,
                              textcoords="offset points", xytext=(5, -9), color="tab:red")
            axis.set_xscale("log")
            axis.set_yscale("log")
            plain_numbers(axis)
            axis.set_xlabel("output load (fF)")
            axis.set_ylabel(f"{quantity} (ps)")
            axis.set_title(f"{quantity}, input {in_edge}, output {out_edge}", fontsize=10)
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=7, loc="upper left")

    return (f"delay/{arc_name(arc)}/{out_edge}",
            f"delay and output slew of {arc_label(arc)}, output {out_edge}: the written Liberty's tables and direct "
            "runs off their grid", draw)


def capacitance_page(inputs, pin):
    measured = inputs.record["pins"][pin]["capacitance"]
    band = array(measured["band"]["slews"], "the band's slews", (2,))
    band_load = float(measured["band"]["load"])
    comparison = measured["comparison"]
    if not isinstance(comparison, list) or not comparison:
        raise UpwaveError(f"pin {pin} has no comparison of the two methods")
    arcs = [arc for arc in inputs.record["arcs"] if arc["pin"] == pin]
    if not arcs:
        raise UpwaveError(f"pin {pin} has no arc, so no charge points")
    liberty = {name: inputs.capacitance(pin, name) for name in ("rise_capacitance", "fall_capacitance", "capacitance")}
    isolation = measured.get("isolation")

    # every stage row at the calibration load, refinement's too, whose mean over the band is the record's band value
    rows = {}
    for edge in EDGES:
        for swing in SWINGS:
            row = sorted((float(point["slew"]), float(array(point["charge_cap"][swing], "a charge point")))
                         for point in arcs[0]["charge_points"][edge]
                         if point["driver"] == "stage" and math.isclose(point["load"], band_load, rel_tol=RELATIVE))
            inside = [value for slew, value in row if band[0] <= slew <= band[1]]
            stored = float(measured["band_values"][f"{edge}_{swing}"])
            if not inside:
                raise UpwaveError(f"no stage point of the {edge} {SWINGS[swing]} swing lies in the band")
            if not math.isclose(float(np.mean(inside)), stored, rel_tol=RELATIVE):
                raise UpwaveError(f"the {edge} {SWINGS[swing]} band value {stored / FF:.4f} fF is not the mean of its "
                                  f"points, {np.mean(inside) / FF:.4f} fF")
            rows[(edge, swing)] = (row, stored)
    loads = sorted({float(entry["load"]) for entry in comparison})
    colours = dict(zip(loads, plt.cm.tab10(np.arange(len(loads)))))

    def draw(page):
        axes = page.subplots(2, 3, sharex=True)
        for line, edge in zip(axes, EDGES):
            for axis, swing in zip(line, SWINGS):
                row, stored = rows[(edge, swing)]
                axis.axvspan(band[0] / PS, band[1] / PS, color="0.92", label="band of the Liberty's values")
                axis.plot([slew / PS for slew, _ in row], [value / FF for _, value in row], ".-", color="0.45",
                          linewidth=0.8, label=f"charge, stage rows at {band_load / FF:.3g} fF")
                axis.plot(band / PS, [stored / FF] * 2, "-", color="black", linewidth=2,
                          label=f"band mean {stored / FF:.3f} fF")
                for load in loads:
                    chosen = [entry for entry in comparison
                              if (entry["edge"], entry["swing"]) == (edge, swing) and float(entry["load"]) == load]
                    axis.plot([entry["charge_slew"] / PS for entry in chosen], [entry["charge"] / FF for entry in chosen],
                              "o", color=colours[load], markersize=4, markerfacecolor="none",
                              label=f"charge integration at {load / FF:.3g} fF")
                    axis.plot([entry["series_slew"] / PS for entry in chosen], [entry["series"] / FF for entry in chosen],
                              "x", color=colours[load], markersize=4, label=f"series resistor at {load / FF:.3g} fF")
                if swing == "20_80":
                    written = liberty[f"{edge}_capacitance"]
                    axis.axhline(written / FF, color="tab:red", linestyle="-.",
                                 label=f"Liberty {edge}_capacitance {written / FF:.3f} fF")
                    if isolation:
                        asserted = isolation["asserted"][f"{edge}_capacitance"]
                        axis.axhline(asserted / FF, color="tab:purple", linestyle=":",
                                     label=f"{isolation['when']} asserted, {asserted / FF:.3f} fF")
                    axis.legend(fontsize=6, loc="best")
                axis.set_xscale("log")
                plain_numbers(axis)
                axis.set_title(f"{edge}, {SWINGS[swing]} swing", fontsize=10)
                axis.set_ylabel("capacitance (fF)")
                axis.grid(True, linewidth=0.3)
                if edge == "fall":
                    axis.set_xlabel("pin slew (ps), index slew for the stage rows")

    words = f"Liberty capacitance {liberty['capacitance'] / FF:.3f} fF"
    if isolation:
        words += f", the larger of each value with {isolation['when']} asserted and not"
    return f"capacitance/{pin}", f"capacitance of pin {pin} by charge integration and by the series resistor\n{words}", draw


def drive_page(inputs, arc):
    fits = inputs.drive(arc)

    def draw(page):
        for line, edge in zip(page.subplots(2, 2), EDGES):
            for axis, (swing, words) in zip(line, DRIVE_SWINGS.items()):
                fit, loads = fits[edge][swing], np.array(fits[edge]["loads"])
                reach = np.linspace(0, loads[-1], 50)
                axis.plot(loads / FF, np.array(fit["times"]) / PS, "o", color="tab:blue",
                          label=f"runs at input slew {fits[edge]['input_slew'] / PS:.3g} ps")
                axis.plot(reach / FF, (fit["slope"] * reach + fit["intercept"]) / PS, "-", color="black", linewidth=1,
                          label="least-squares line")
                axis.plot(0, fit["intercept"] / PS, "*", color="tab:red", markersize=11,
                          label=f"intercept {fit['intercept'] / PS:.2f} ps")
                axis.text(0.97, 0.05, f"current {fit['current'] / UA:.1f} uA\nR eff {fit['resistance'] / 1e3:.3f} kOhm\n"
                          f"residual rms {fit['residual_rms'] / PS:.2f} ps, max {fit['residual_max'] / PS:.2f} ps",
                          transform=axis.transAxes, ha="right", va="bottom", fontsize=8,
                          bbox={"facecolor": "white", "edgecolor": "0.7"})
                axis.set_xlim(left=-0.02 * loads[-1] / FF)
                axis.set_xlabel("output load (fF)")
                axis.set_ylabel("swing time (ps)")
                axis.set_title(f"output {edge}, {words}", fontsize=10)
                axis.grid(True, linewidth=0.3)
                axis.legend(fontsize=7, loc="upper left")

    return (f"drive/{arc_name(arc)}", f"drive fit of {arc_label(arc)}: swing time against load, swing-averaged "
            "current and effective resistance", draw)


def model_page(inputs, arc):
    model, reasons = inputs.model(arc["pin"])
    stages = model["stages"]
    if not isinstance(stages, list) or not stages:
        raise UpwaveError("the model has no stage")
    surfaces = []
    for number, stage in enumerate(stages, 1):
        grid = rising(stage["grid"], f"stage {number} grid")
        if not np.allclose(np.diff(grid), grid[1] - grid[0], rtol=RELATIVE, atol=1e-12):
            raise UpwaveError(f"stage {number} grid is not evenly spaced")
        held = stage.get("held")
        level = held["levels"].index(held["rest"]) if held else None
        shape = (len(held["levels"]), len(grid), len(grid)) if held else (len(grid), len(grid))
        tables = {}
        for key in ("current", "charge_pin", "charge_output"):
            table = array(stage[key], f"stage {number} {key}", shape)
            tables[key] = table[level] if held else table
        nodes = stage["nodes"]
        note = f", {nodes['held']} held at its rest level {held['rest']:g} V" if held else ""
        surfaces.append((number, grid, tables, nodes, note))
    place = "build/study/csm, left out" if reasons else "build/csm"
    why = "; ".join(f"{gate} gate: {reason}" for gate, reason in sorted(reasons.items()))
    vdd = float(inputs.record["vdd"])

    def draw(page):
        axes = page.subplots(len(surfaces), 3, squeeze=False)
        for line, (number, grid, tables, nodes, note) in zip(axes, surfaces):
            panels = (("current", UA, "uA", f"I pushed out of {nodes['output']}", "RdBu_r"),
                      ("charge_pin", FC, "fC", f"Q into {nodes['pin']}", "viridis"),
                      ("charge_output", FC, "fC", f"Q into {nodes['output']}", "viridis"))
            for axis, (key, unit, name, words, colours) in zip(line, panels):
                surface = tables[key].T / unit
                span = np.max(np.abs(surface)) if key == "current" else None
                step = (grid[1] - grid[0]) / 2
                mesh = axis.imshow(surface, origin="lower", aspect="auto", cmap=colours, interpolation="nearest",
                                   extent=(grid[0] - step, grid[-1] + step, grid[0] - step, grid[-1] + step),
                                   vmin=-span if span else None, vmax=span)
                axis.contour(grid, grid, surface, levels=[0.0] if key == "current" else 8, colors="black",
                             linewidths=0.6)
                for volts in (0.0, vdd):
                    axis.axvline(volts, color="white", linestyle="--", linewidth=0.6)
                    axis.axhline(volts, color="white", linestyle="--", linewidth=0.6)
                page.colorbar(mesh, ax=axis, label=f"{words} ({name})")
                axis.set_xlabel(f"V_in, {nodes['pin']} (V)")
                axis.set_ylabel(f"V_out, {nodes['output']} (V)")
                axis.set_title(textwrap.fill(f"stage {number}: {words}{note}" + (", black line I = 0" if key == "current"
                                                                                  else ""), 48), fontsize=8)
        if why:
            page.text(0.5, 0.022, textwrap.fill(why, 190), ha="center", va="bottom", fontsize=7, color="tab:red")

    return (f"model/{arc_name(arc)}", f"current-source model of {arc_label(arc)} ({place}): output current and charge "
            "surfaces of each stage", draw)


def errors_page(inputs, arc):
    model, constant = inputs.playback(arc)
    panels, _ = inputs.signoff(arc)

    def draw(page):
        axes = page.subplots(2, 2)
        plots.histograms(axes[0], model, "netlist", "model", outlines=constant)
        plots.histograms(axes[1], panels, "signoff's ngspice", "Liberty table")
        for line, source in zip(axes, ("playback", "signoff")):
            for axis in line:
                axis.set_title(textwrap.fill(f"{source}: {axis.get_title()}", 80), fontsize=8)

    return (f"errors/{arc_name(arc)}", f"errors of {arc_label(arc)}: the current-source model against the netlist, "
            "and the Liberty against signoff's ngspice runs", draw)


def summary_page(inputs, keys):
    record = inputs.record
    lines = [f"function {', '.join(f'{output} = {text}' for output, text in record['function'].items())}, "
             f"{record['kind']}, {record['vdd']:g} V, {record['temp']:g} C, {record['models']} device models", ""]
    for pin in record["inputs"]:
        found = [inputs.capacitance(pin, name) / FF for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
        lines.append(f"pin {pin}: capacitance {found[0]:.3f} fF (rise {found[1]:.3f}, fall {found[2]:.3f})")
    for arc in record["arcs"]:
        lines.append(f"arc {arc_label(arc)}: {arc['sense']}, max_capacitance {arc['max_capacitance'] / FF:.1f} fF")
    lines += ["", "Table curves are the written Liberty's rows, each value a direct ngspice run at its grid point.",
              "Markers off the grid are signoff's own ngspice runs (report.json, the slowest side state, placed by the "
              "slew and load its items give) and the drive fit's runs at its input slew.", "", "pages:"]
    lines += [f"  {index}. {key}" for index, key in enumerate(keys, 2)]

    def draw(page):
        page.text(0.06, 0.9, "\n".join(textwrap.fill(line, 110, subsequent_indent="    ") for line in lines), va="top",
                  ha="left", fontsize=10, family="monospace")

    return "summary", f"{inputs.short} at {inputs.corner}", draw


def pages(inputs):
    """Every page of one cell's datasheet, its data read and checked before anything is drawn."""
    found = []
    for arc in inputs.record["arcs"]:
        for in_edge in EDGES:
            with figure(inputs.cell, inputs.corner, f"delay and slew of {arc_name(arc)} from a {in_edge} input"):
                found.append(delay_page(inputs, arc, in_edge))
    for pin in inputs.record["inputs"]:
        with figure(inputs.cell, inputs.corner, f"capacitance of pin {pin}"):
            found.append(capacitance_page(inputs, pin))
    for arc in inputs.record["arcs"]:
        for name, build in (("drive fit", drive_page), ("current-source model", model_page),
                            ("error histograms", errors_page)):
            with figure(inputs.cell, inputs.corner, f"{name} of {arc_name(arc)}"):
                found.append(build(inputs, arc))
    with figure(inputs.cell, inputs.corner, "summary"):
        found.insert(0, summary_page(inputs, [key for key, _, _ in found]))
    return found


# drawing

def footer(inputs, revision_name, now, number, count):
    return (f"{inputs.short} {inputs.corner}, page {number} of {count}  |  commit {revision_name}  |  "
            f"{COMMAND} at {utc(now)} from inputs written up to {utc(inputs.newest())}")


def drawn(inputs, key, title, draw, text):
    """A figure of one page, with its title and footer; the caller closes it."""
    page = plt.figure(figsize=PAGE, layout="constrained")
    # room for the footer, and under a model's surfaces for the reason it is left out
    bottom = 0.07 if key.startswith("model/") else 0.025
    page.get_layout_engine().set(rect=(0, bottom, 1, 1 - bottom))
    with figure(inputs.cell, inputs.corner, f"page {key}"):
        draw(page)
    page.suptitle(title, fontsize=11)
    page.text(0.01, 0.008, text, fontsize=7, color="0.3")
    return page


def read_back(page, key):
    """The title and footer as the figure holds them; the footer is its last text."""
    return Page(key, page.get_suptitle(), page.texts[-1].get_text())


def write(build, config, corner, cell, library, revision_name, folder, now=None):
    """build/datasheets/CORNER/CELL.pdf, or an error naming the cell, corner and figure with no file written."""
    now = datetime.now(timezone.utc).timestamp() if now is None else now
    inputs = Inputs(build, config, corner, cell, library)
    found = pages(inputs)
    buffer, read = io.BytesIO(), []
    with PdfPages(buffer, metadata={"Title": f"{inputs.short} {corner}", "Subject": f"commit {revision_name}",
                                    "Creator": COMMAND}) as pdf:
        for number, (key, title, draw) in enumerate(found, 1):
            page = drawn(inputs, key, title, draw, footer(inputs, revision_name, now, number, len(found)))
            try:
                read.append(read_back(page, key))
                pdf.savefig(page)
            finally:
                plt.close(page)
    target = write_atomic(Path(folder) / corner / f"{cell}.pdf", buffer.getvalue())
    return Sheet(cell, corner, target, read)


def write_png(build, config, corner, cell, library, revision_name, key, target, now=None):
    """One page of a datasheet as a PNG, for the documents."""
    now = datetime.now(timezone.utc).timestamp() if now is None else now
    inputs = Inputs(build, config, corner, cell, library)
    found = pages(inputs)
    keys = [entry[0] for entry in found]
    if key not in keys:
        raise UpwaveError(f"{inputs.short} at {corner} has no page {key} (pages: {', '.join(keys)})")
    number = keys.index(key) + 1
    _, title, draw = found[number - 1]
    page = drawn(inputs, key, title, draw, footer(inputs, revision_name, now, number, len(found)))
    try:
        buffer = io.BytesIO()
        page.savefig(buffer, format="png", dpi=PNG_DPI, metadata={"Title": title})
        read = read_back(page, key)
    finally:
        plt.close(page)
    write_atomic(target, buffer.getvalue())
    return read


# every sheet of a run

_libraries = {}


def _one(job):
    build, config, corner, cell, path, revision_name, folder, now = job
    start = time.monotonic()
    try:
        sheet = write(build, config, corner, cell, _libraries[path], revision_name, folder, now)
    except UpwaveError as error:
        (Path(folder) / corner / f"{cell}.pdf").unlink(missing_ok=True)
        return cell, corner, None, str(error), time.monotonic() - start
    return cell, corner, sheet, None, time.monotonic() - start


def workers():
    return int(os.environ.get("UPWAVE_JOBS", 0)) or len(os.sched_getaffinity(0)) or 1


def write_many(build, config, libraries, cells, revision_name, folder, log):
    """Each (corner, cell) of cells to folder/CORNER/CELL.pdf, a process a sheet; a sheet that fails is removed.
    Returns the sheets written and the failures."""
    if not cells:
        raise UpwaveError("no cell to write a datasheet of")
    now = datetime.now(timezone.utc).timestamp()

    # forked workers inherit the parsed libraries, which take about two seconds each to parse again
    _libraries.clear()
    _libraries.update({str(library.path): library for library in libraries.values()})
    jobs = [(build, config, corner, cell, str(libraries[corner].path), revision_name, folder, now) for corner, cell in cells]
    sheets, failures = [], []
    with multiprocessing.get_context("fork").Pool(min(workers(), len(jobs))) as pool:
        for cell, corner, sheet, error, seconds in pool.imap(_one, jobs):
            if error:
                failures.append(error)
                log(f"datasheets: {error}")
                continue
            sheets.append(sheet)
            log(f"datasheets: {plots.short(cell)} at {corner}, {len(sheet.pages)} pages in {seconds:.1f} s -> {sheet.path}")
    return sheets, failures
