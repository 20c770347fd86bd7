import io
import json
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator

from . import UpwaveError
from .checks import TIMING_FLOOR, TIMING_PCT, number, share
from .store import write_atomic

SIZE = (12.0, 5.0)
DPI = 100
BINS = 40
PLAYBACK = {"delay": "delay", "out_slew": "output slew"}
SIGNOFF = {"delay": "delay", "slew": "output slew"}
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Point:
    label: str
    value: float
    reference: float

    @property
    def error(self):
        return self.value - self.reference

    @property
    def percent(self):
        return 100 * self.error / self.reference

    @property
    def share(self):
        return share(self.value, self.reference, TIMING_PCT, TIMING_FLOOR, self.label)


def point(label, value, reference, what):
    value, reference = number(value, what), number(reference, f"{what} reference")
    if reference == 0:
        raise UpwaveError(f"{what}: the reference is zero, so the error has no percent")
    return Point(label, value, reference)


def short(cell):
    return cell.split("__", 1)[-1]


def name_part(text, what):
    if not isinstance(text, str) or not text or "/" in text or text.startswith("."):
        raise UpwaveError(f"{what} {text!r} cannot name a file")
    return text


def unique(targets):
    repeated = sorted({str(target) for target in targets if targets.count(target) > 1})
    if repeated:
        raise UpwaveError(f"two figures would be written to {', '.join(repeated)}")
    return targets


def worst(points):
    """The point that uses most of its bound, 5% or 2 ps; the first listed wins a tie."""
    if not points:
        raise UpwaveError("no point to find the worst of")
    return max(points, key=lambda found: found.share)


def worded(found):
    return (f"{found.label} {found.error * 1e12:+.2f} ps ({found.percent:+.2f}%, "
            f"{found.share:.2f} of the bound)")


def heading(cell, corner, arc, panels):
    """Figure title naming the worst point over every panel of {quantity: [points]}."""
    if not panels:
        raise UpwaveError(f"{cell} {corner} {arc}: nothing to plot")
    quantity, found = max(((quantity, worst(points)) for quantity, points in panels.items()),
                          key=lambda pair: pair[1].share)
    return f"{short(cell)} {corner} {arc}, worst {quantity}: {worded(found)}"


def histograms(axes, panels, against, form, outlines=None):
    """One histogram of percent error a quantity, each on its own axis of axes."""
    for axis, (quantity, points) in zip(axes, panels.items()):
        errors = [found.percent for found in points]
        outlined = [found.percent for found in (outlines or {}).get(quantity, [])]
        reach = 1.2 * max(TIMING_PCT, *map(abs, errors + outlined))
        bins = np.linspace(-reach, reach, BINS + 1)
        axis.hist(errors, bins=bins, color="tab:blue", alpha=0.75, label=form)
        if outlined:
            axis.hist(outlined, bins=bins, histtype="step", color="black", linewidth=1.5,
                      label="constant capacitances")
        axis.axvline(-TIMING_PCT, color="tab:red", linestyle="--")
        axis.axvline(TIMING_PCT, color="tab:red", linestyle="--",
                     label=f"bound {TIMING_PCT:g}% (or {TIMING_FLOOR * 1e12:g} ps)")
        found = worst(points)
        axis.axvline(found.percent, color="tab:orange", linewidth=2, label=f"worst: {found.label}")
        axis.set_title(f"{quantity}, {len(points)} points; worst {worded(found)}", fontsize=9)
        axis.set_xlabel(f"{form} against {against} (%)")
        axis.set_ylabel("points")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.legend(fontsize=8, loc="best")


def draw(path, title, panels, against, form, outlines=None):
    """One histogram panel of percent error for each quantity, written as a PNG whose Title text is title."""
    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, dpi=DPI, layout="constrained", squeeze=False)
    try:
        histograms(axes[0], panels, against, form, outlines)
        figure.suptitle(title, fontsize=10)

        # rendered whole before the file is replaced
        rendered = io.BytesIO()
        figure.savefig(rendered, format="png", metadata={"Title": title})
    finally:
        plt.close(figure)
    return write_atomic(path, rendered.getvalue())


def playback_record(path):
    """(cell, corner, arc, {quantity: [model points]}, {quantity: [constant points]} or None) of a playback JSON."""
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"playback record {path} is missing; run the playback check first")
    try:
        record = json.loads(path.read_text())
        cell, corner, arc, cases = record["cell"], record["corner"], record["arc"], record["cases"]
    except (ValueError, KeyError, TypeError):
        raise UpwaveError(f"{path} is not a playback record with cell, corner, arc and cases") from None
    for what, text in (("cell", cell), ("corner", corner), ("arc", arc)):
        name_part(text, f"{path}: {what}")
    if not isinstance(cases, list) or not cases or not all(isinstance(case, dict) for case in cases):
        raise UpwaveError(f"{path}: cases is not a list of playback cases")

    # the constant form is given for every case or for none
    constant = sum("constant" in case for case in cases)
    if constant not in (0, len(cases)):
        raise UpwaveError(f"{path}: {constant} of {len(cases)} cases have a constant form")

    forms = ("model", "constant") if constant else ("model",)
    found = {form: {quantity: [] for quantity in PLAYBACK.values()} for form in forms}
    for index, case in enumerate(cases):
        name = case.get("name")
        if not isinstance(name, str) or not name:
            raise UpwaveError(f"{path}: case {index + 1} has no name")
        for form in forms:
            # a case that took the constant form past its table is marked so by the playback check
            if form == "constant" and case[form].get("inside") is False:
                continue
            for key, quantity in PLAYBACK.items():
                where = f"{path}: case {name}"
                try:
                    value, reference = case[form][key], case["netlist"][key]
                except (KeyError, TypeError):
                    raise UpwaveError(f"{where}: no {key} in its {form} or netlist result") from None
                found[form][quantity].append(point(name, value, reference, f"{where} {form} {key}"))
    return cell, corner, arc, found["model"], found.get("constant")


def playback_histograms(paths, folder):
    """playback__CELL__CORNER__ARC.png for each playback record, the model's error against the netlist."""
    records = [playback_record(path) for path in paths]
    if not records:
        raise UpwaveError("no playback record to plot")
    targets = unique([Path(folder) / f"playback__{short(cell)}__{corner}__{arc}.png" for cell, corner, arc, _, _ in records])
    return [draw(target, heading(cell, corner, arc, model), model, "netlist", "model", outlines=constant)
            for target, (cell, corner, arc, model, constant) in zip(targets, records)]


def signoff_arcs(report):
    """{(cell, corner, arc): {quantity: [table points]}} from the delay and slew items of signoff's arcs check.

    ngspice_ps holds the least and the greatest of signoff's runs over the side states. A delay is held to the
    slowest side state, the greatest; the slew of that state is not recorded, so slews are taken at their greatest too."""
    path = Path(report)
    if not path.is_file():
        raise UpwaveError(f"signoff report {path} is missing; run signoff first")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except (ValueError, KeyError, TypeError):
        raise UpwaveError(f"{path} has no arcs check with items") from None
    if not isinstance(items, list) or not items:
        raise UpwaveError(f"{path}: the arcs check has no items")

    groups = {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        parts = name.split("/") if isinstance(name, str) else []
        if len(parts) < 4 or not all(parts):
            raise UpwaveError(f"{path}: arcs item {name!r} is not named CELL/CORNER/KIND/...")
        cell, corner, kind = parts[:3]
        if kind not in SIGNOFF:
            continue

        # CELL/CORNER/KIND/ARC/EDGE, then between or bendN where the point is not on the grid
        edge = next((index for index in range(4, len(parts)) if parts[index] in EDGES), None)
        if edge is None:
            raise UpwaveError(f"{path}: {kind} item {name} names no arc and edge")
        arc = name_part("/".join(parts[3:edge]), f"{path}: {kind} item {name}: arc")
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise UpwaveError(f"{path}: {kind} item {name} has no table_ps or ngspice_ps")
        runs = item["ngspice_ps"]
        if not isinstance(runs, list) or not runs:
            raise UpwaveError(f"{path}: {kind} item {name}: ngspice_ps is not a list of numbers: {runs!r}")
        slowest = max(number(run, f"{path}: {kind} item {name} ngspice_ps") for run in runs)
        label = f"{parts[edge]} {'/'.join(parts[edge + 1:]) or 'grid point'}"
        panels = groups.setdefault((cell, corner, arc), {quantity: [] for quantity in SIGNOFF.values()})
        panels[SIGNOFF[kind]].append(point(label, number(item["table_ps"], f"{path}: {kind} item {name} table_ps") * 1e-12,
                                           slowest * 1e-12, f"{path}: {kind} item {name}"))
    if not groups:
        raise UpwaveError(f"{path}: the arcs check has no delay or slew item")
    for (cell, corner, arc), panels in groups.items():
        absent = [quantity for quantity, points in panels.items() if not points]
        if absent:
            raise UpwaveError(f"{path}: {cell}/{corner} arc {arc} has no {' or '.join(absent)} item")
    return groups


def signoff_histograms(report, folder):
    """signoff__CELL__CORNER__ARC.png for each timing arc of a signoff report, the table's error against ngspice."""
    groups = sorted(signoff_arcs(report).items())
    for (cell, corner, _), _ in groups:
        name_part(cell, f"{report}: cell")
        name_part(corner, f"{report}: corner")
    targets = unique([Path(folder) / f"signoff__{short(cell)}__{corner}__{arc}.png" for (cell, corner, arc), _ in groups])
    return [draw(target, heading(cell, corner, arc, panels), panels, "signoff's ngspice", "Liberty table")
            for target, ((cell, corner, arc), panels) in zip(targets, groups)]
