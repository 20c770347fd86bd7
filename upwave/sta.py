import json
import math
import re
import subprocess
from pathlib import Path

from . import UpwaveError

SCRIPT = Path(__file__).resolve().parent / "tcl" / "ring_sta.tcl"
READ_SCRIPT = Path(__file__).resolve().parent / "tcl" / "read_views.tcl"
SETTLE = 0.01e-12
PASS_LIMIT = 20
TIMEOUT = 600
RESULT = re.compile(r"^@@ (\S+) (\S+)$")
PIN = re.compile(r"^@@pin (\S+) (\S+) (\S+) (\S+) (\S+)$")
COMPLAINT = re.compile(r"^(Warning|Error)\b.*$", re.M)
BLACK_BOX = re.compile(r"black box", re.I)
ANNOTATION = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")


def tcl_list(items):
    return "{" + " ".join("{" + str(item) + "}" for item in items) + "}"


def run(folder, name, libraries, verilog, top, input_port, output_port, start, loads, watched, controls=None, spef=None,
        sdf=None):
    """One OpenSTA run of an opened ring: its complaints, black boxes, annotation, both trips' paths and lengths, each
    watched pin's arrivals and slews, and the settled input slews.

    start is {"rise": seconds, "fall": seconds}, loads {port: (rise farads, fall farads)} and watched the pins whose
    arrivals and slews are printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*libraries, verilog, *(item for item in (spef, sdf) if item)]:
        if not Path(path).is_file():
            raise UpwaveError(f"sta {name}: no file {path}")
    reports = {edge: folder / f"{name}.{edge}.json" for edge in ("rise", "fall")}
    for report in reports.values():
        report.unlink(missing_ok=True)
    params = folder / f"{name}.params.tcl"
    lines = [f"set libraries {tcl_list(Path(path).resolve() for path in libraries)}",
             f"set verilog {{{Path(verilog).resolve()}}}", f"set top {top}",
             f"set spef {{{Path(spef).resolve() if spef else ''}}}", f"set sdf {{{Path(sdf).resolve() if sdf else ''}}}",
             f"set controls {tcl_list(item for port, level in (controls or {}).items() for item in (port, level))}",
             f"set loads {tcl_list(item for port, (rise, fall) in loads.items() for item in (port, f'{rise:.9g}', f'{fall:.9g}'))}",
             f"set input {input_port}", f"set output {output_port}", f"set watched {tcl_list(watched)}",
             f"set rise_slew {start['rise']:.9g}", f"set fall_slew {start['fall']:.9g}",
             f"set settle {SETTLE:g}", f"set pass_limit {PASS_LIMIT}",
             f"set rise_report {{{reports['rise'].resolve()}}}", f"set fall_report {{{reports['fall'].resolve()}}}",
             f"source {{{SCRIPT}}}"]
    params.write_text("\n".join(lines) + "\n")
    output, returncode = sta(params, folder, name)
    return parse(name, output, returncode, reports)


def finite(text, what, name):
    try:
        value = float(text)
    except ValueError:
        raise UpwaveError(f"sta {name}: {what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise UpwaveError(f"sta {name}: {what} is {text}")
    return value


def unannotated(output, name):
    """Drivers that the SPEF left without parasitics, or None where the run printed no annotation report."""
    lines = [line.strip() for line in output.splitlines()]
    heads = [index for index, line in enumerate(lines) if ANNOTATION.match(line)]
    if not heads:
        return None
    start = heads[0]
    end = next((index for index in range(start + 1, len(lines)) if PARTIAL.match(lines[index])), None)
    if end is None:
        raise UpwaveError(f"sta {name}: the annotation report has no line of partially annotated drivers")
    names = [line for line in lines[start + 1:end] if line]
    if len(names) != int(ANNOTATION.match(lines[start]).group(1)):
        raise UpwaveError(f"sta {name}: the annotation report counts {lines[start]} but lists {len(names)}")
    return {"drivers": names, "partial": int(PARTIAL.match(lines[end]).group(1))}


def read_views(folder, name, libraries, verilog, top, spef, sdf, controls=None):
    """OpenSTA reading a closed ring's Liberty, netlist, SPEF and SDF, which it cannot time around the loop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*libraries, verilog, spef, sdf]:
        if not Path(path).is_file():
            raise UpwaveError(f"sta {name}: no file {path}")
    params = folder / f"{name}.params.tcl"
    lines = [f"set libraries {tcl_list(Path(path).resolve() for path in libraries)}",
             f"set verilog {{{Path(verilog).resolve()}}}", f"set top {top}",
             f"set spef {{{Path(spef).resolve()}}}", f"set sdf {{{Path(sdf).resolve()}}}",
             f"set controls {tcl_list(item for port, level in (controls or {}).items() for item in (port, level))}",
             f"source {{{READ_SCRIPT}}}"]
    params.write_text("\n".join(lines) + "\n")
    output, returncode = sta(params, folder, name)
    found = parse(name, output, returncode, {})
    found["timed"] = False
    return found


def sta(params, folder, name):
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(params.resolve())],
                              capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    except FileNotFoundError:
        raise UpwaveError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise UpwaveError(f"sta {name}: OpenSTA ran past {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.sta.log").write_text(output)
    return output, done.returncode


def parse(name, output, returncode, reports):
    complaints = [match.group(0).strip() for match in COMPLAINT.finditer(output)]
    values, pins = {}, {}
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("@@pin"):
            match = PIN.match(line)
            if not match:
                raise UpwaveError(f"sta {name}: unparsed pin line: {line}")
            numbers = [finite(value, f"a figure of {match.group(1)}", name) for value in match.groups()[1:]]
            pins[match.group(1)] = dict(zip(("arrival_rise", "arrival_fall", "slew_rise", "slew_fall"), numbers))
        elif line.startswith("@@ "):
            match = RESULT.match(line)
            if not match:
                raise UpwaveError(f"sta {name}: unparsed result line: {line}")
            values[match.group(1)] = match.group(2)
    found = {"complaints": complaints, "black_boxes": [line for line in complaints if BLACK_BOX.search(line)],
             "returncode": returncode, "finished": "@@end" in output.split() and returncode == 0, "trips": {},
             "pins": pins, "lengths": {}, "annotation": unannotated(output, name)}
    if not found["finished"] or not reports:
        return found
    for key in ("passes", "rise_slew", "fall_slew"):
        if key not in values:
            raise UpwaveError(f"sta {name}: the run printed no {key.replace('_', ' ')}")
    found["passes"] = int(finite(values["passes"], "the pass count", name))
    found["slews"] = {edge: finite(values[f"{edge}_slew"], f"the {edge} slew", name) for edge in ("rise", "fall")}
    found["lengths"] = {edge: finite(values[f"{edge}_trip"], f"the {edge} trip", name)
                        for edge in ("rise", "fall") if f"{edge}_trip" in values}
    for edge, report in reports.items():
        if not report.is_file():
            raise UpwaveError(f"sta {name}: OpenSTA wrote no {edge} report {report}")
        try:
            checks = json.loads(report.read_text())["checks"]
        except (ValueError, KeyError, TypeError):
            raise UpwaveError(f"sta {name}: the {edge} report {report} is not OpenSTA's JSON") from None
        found["trips"][edge] = [points(name, check) for check in checks if check]
    return found


def points(name, check):
    try:
        return [{"pin": point["pin"], "instance": point.get("instance", ""), "cell": point.get("cell", ""),
                 "arrival": float(point["arrival"]), "slew": float(point["slew"])} for point in check["source_path"]]
    except (KeyError, TypeError, ValueError):
        raise UpwaveError(f"sta {name}: a path point lacks its pin, arrival or slew") from None


def problems(found, name, unannotated_allowed=None):
    """Why an OpenSTA run cannot stand: complaints, black boxes, an unfinished run, a trip with no path or more than one
    or with no length, and with unannotated_allowed given, a driver other than those that the SPEF left bare."""
    reasons = [f"black box: {line}" for line in found["black_boxes"]]
    reasons += [line for line in found["complaints"] if line not in found["black_boxes"]]
    if not found["finished"]:
        reasons.append(f"the run did not finish (exit {found['returncode']})")
    for edge in ("rise", "fall"):
        if not found["finished"] or not found.get("timed", True):
            continue
        count = len(found["trips"].get(edge, []))
        if count != 1:
            reasons.append(f"the {edge} trip has {count} paths, not one")
        elif edge not in found["lengths"]:
            reasons.append(f"the {edge} trip has a path but the run printed no length")
    if unannotated_allowed is not None and found["finished"]:
        annotation = found["annotation"]
        if annotation is None:
            reasons.append("the run printed no parasitic annotation report")
        else:
            bare = sorted(set(annotation["drivers"]) - set(unannotated_allowed))
            if bare:
                reasons.append(f"the SPEF gives no parasitics to the nets of {', '.join(bare)}")
            if annotation["partial"]:
                reasons.append(f"the SPEF annotates {annotation['partial']} drivers' nets in part")
    return [f"{name}: {reason}" for reason in reasons]


def stage(found, instance, input_pin, output_pin, in_edge, out_edge):
    """A stage's cell delay and output slew for one input edge, in seconds."""
    source, target = (found["pins"].get(f"{instance}/{pin}") for pin in (input_pin, output_pin))
    if source is None or target is None:
        raise UpwaveError(f"OpenSTA gave no arrival at {instance}/{input_pin} or {instance}/{output_pin}")
    return {"instance": instance, "delay": target[f"arrival_{out_edge}"] - source[f"arrival_{in_edge}"],
            "out_slew": target[f"slew_{out_edge}"]}
