import math

from . import UpwaveError
from .bench import opposite
from .tables import bilinear

TIMING_PCT = 5.0
TIMING_FLOOR = 2e-12
CAPACITANCE_PCT = 5.0
CAPACITANCE_FLOOR = 0.1e-15
TIMING = ("delay", "out_slew")
SWINGS = ("20_80", "0_50", "50_80")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UpwaveError(f"{what} is not a number: {value!r}")
    return float(value)


def share(found, reference, percent, floor, what):
    """How much of its bound an error uses: over 1 misses."""
    found, reference = number(found, what), number(reference, f"{what} reference")
    return abs(found - reference) / max(percent / 100 * abs(reference), floor)


def item(case, quantity, found, reference, percent, floor):
    what = f"case {case} {quantity}"
    used = share(found, reference, percent, floor, what)
    return {"case": case, "quantity": quantity, "found": found, "reference": reference, "error": found - reference,
            "percent": 100 * (found - reference) / reference if reference else math.inf, "share": used,
            "passed": used <= 1.0}


def judged(results, form, keys, percent, floor):
    """Items of each case's form against its netlist, for each (quantity, path) in keys."""
    if not results:
        raise UpwaveError("no playback result to judge")
    found = []
    for result in results:
        for quantity, path in keys:
            try:
                value, reference = result[form], result["netlist"]
                for key in path:
                    value, reference = value[key], reference[key]
            except (KeyError, TypeError):
                raise UpwaveError(f"case {result.get('name', '?')}: no {quantity} in its {form} or netlist result") from None
            found.append(item(result["name"], quantity, value, reference, percent, floor))
    return found


def timing_items(results, form="model"):
    """Delay and output slew of each case's model against its netlist."""
    return judged(results, form, [(quantity, (quantity,)) for quantity in TIMING], TIMING_PCT, TIMING_FLOOR)


def charge_items(results, form="model"):
    """Each swing's charge over swing volts of each case's model against its netlist."""
    return judged(results, form, [(f"capacitance {swing}", ("charge_cap", swing)) for swing in SWINGS],
                  CAPACITANCE_PCT, CAPACITANCE_FLOOR)


def worst(items, quantity=None):
    """The item that uses the most of its bound; the first listed wins a tie."""
    chosen = [entry for entry in items if quantity is None or entry["quantity"] == quantity]
    if not chosen:
        raise UpwaveError(f"no {quantity or 'item'} to pick the worst of")
    best = chosen[0]
    for entry in chosen[1:]:
        if entry["share"] > best["share"]:
            best = entry
    return best


def in_table(results, spans, form="model"):
    """Every playback's pin and output stayed inside its table's span, strictly; table2d takes its ends as outside.

    spans is {"pin": (low, high), "out": (low, high)}."""
    outside = []
    for result in results:
        for node in ("pin", "out"):
            low, high = spans[node]
            try:
                least, most = result[form][f"{node}_min"], result[form][f"{node}_max"]
            except (KeyError, TypeError):
                raise UpwaveError(f"case {result.get('name', '?')}: the {form} playback has no extremes of its {node}") from None
            if not low < number(least, "extreme") <= number(most, "extreme") < high:
                outside.append(f"{result['name']} {node} {least:.3f} to {most:.3f} V")
    return outside


def probes_in_table(results, axes, form="model", names=None):
    """Every internal node of axes, probed in each playback, stayed strictly inside the span of the tables that read it.

    names maps a node of axes to the name that the form probed it by, where the two differ."""
    outside = []
    for result in results:
        probes = result.get(form, {}).get("probes") if isinstance(result.get(form), dict) else None
        if not isinstance(probes, dict):
            raise UpwaveError(f"case {result.get('name', '?')}: the {form} playback has no probes")
        probes = {node: probes[probed] for node, probed in (names or {}).items() if probed in probes} | probes
        for node, (low, high) in axes.items():
            if node not in probes:
                raise UpwaveError(f"case {result.get('name', '?')}: the {form} playback did not probe {node}")
            least, most = (number(value, f"case {result.get('name', '?')} probe {node}") for value in probes[node])
            if not low < least <= most < high:
                outside.append(f"{result['name']} {node} {least:.3f} to {most:.3f} V")
    return outside


def describe(entry, unit):
    scale, name = (1e12, "ps") if unit == "s" else (1e15, "fF")
    return (f"{entry['quantity']} {entry['error'] * scale:+.3g} {name} ({entry['percent']:+.2f}%) in case {entry['case']}, "
            f"{entry['share']:.2f} of the bound")


def table_values(record, pin, edge, slew, load):
    """The Liberty arc's delay and output slew at a pin slew and load, as a reader interpolates them."""
    arcs = [arc for arc in record["arcs"] if arc["pin"] == pin]
    if len(arcs) != 1:
        raise UpwaveError(f"{record['cell']}: {len(arcs)} arcs from pin {pin}")
    arc = arcs[0]
    out = edge if arc["sense"] == "positive_unate" else opposite(edge)
    found = {}
    for quantity, name in (("delay", f"cell_{out}"), ("out_slew", f"{out}_transition")):
        table = arc["tables"].get(name)
        if table is None:
            raise UpwaveError(f"{record['cell']}: arc from {pin} has no {name} table")
        found[quantity] = float(bilinear(table["index_1"], table["index_2"], table["values"], slew, load))
    return found
