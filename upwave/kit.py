import os
import re
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import UpwaveError
from .store import write_atomic

ROOT = Path(__file__).resolve().parent.parent
KITS = ROOT / "kits"
ROLES = {"primary_power", "primary_ground", "backup_power", "backup_ground", "nwell", "pwell"}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: Path
    techlef: Path = None


@dataclass
class Kit:
    name: str
    pdk: str
    library: str
    models: Path
    magicrc: Path
    layouts: Path
    spice: Path
    verilog: Path
    primitives: Path
    lef: Path
    supplies: dict
    corners: dict = field(default_factory=dict)
    isolation_enable: tuple = ()
    model_sets: dict = field(default_factory=dict)

    def corner(self, name):
        if name not in self.corners:
            raise UpwaveError(f"kit {self.name} describes no corner {name} (it has {', '.join(self.corners)})")
        return self.corners[name]

    def model_library(self, model_set="combined"):
        if model_set == "combined":
            return self.models
        if model_set not in self.model_sets:
            raise UpwaveError(f"kit {self.name} has no model set '{model_set}' (it has {', '.join(['combined', *self.model_sets])})")
        return self.model_sets[model_set]

    def role(self, port):
        return self.supplies.get(port)

    def supply_ports(self, ports):
        return [port for port in ports if port in self.supplies]


def expand(text, kit_name):
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise UpwaveError(f"kit {kit_name}: {text} names an unset variable")
    return Path(expanded)


def load(name, folder=KITS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = sorted(p.stem for p in Path(folder).glob("*.toml"))
        raise UpwaveError(f"no kit description for '{name}': {path} is missing (described kits: {', '.join(known) or 'none'})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UpwaveError(f"kit {name}: {path} is not valid TOML: {error}") from None
    keys = ("pdk", "library", "models", "magicrc", "layouts", "spice", "verilog", "primitives", "lef")
    missing = [key for key in keys if key not in data]
    if missing:
        raise UpwaveError(f"kit {name}: {path} lacks {', '.join(missing)}")
    supplies = data.get("supplies", {})
    for port, role in supplies.items():
        if role not in ROLES:
            raise UpwaveError(f"kit {name}: supply {port} has unknown role '{role}' (known: {', '.join(sorted(ROLES))})")
    enable = data.get("isolation_enable", [])
    if not isinstance(enable, list) or not all(isinstance(pin, str) for pin in enable):
        raise UpwaveError(f"kit {name}: isolation_enable is not a list of pin names")
    sets = data.get("model_sets", {})
    if not isinstance(sets, dict) or not all(isinstance(path, str) for path in sets.values()) or "combined" in sets:
        raise UpwaveError(f"kit {name}: model_sets is not a table of model library paths other than the combined one")
    kit = Kit(name=name, pdk=data["pdk"], library=data["library"], supplies=dict(supplies),
              isolation_enable=tuple(enable), model_sets={key: expand(path, name) for key, path in sets.items()},
              **{key: expand(data[key], name) for key in keys[2:]})
    for corner, entry in data.get("corners", {}).items():
        try:
            kit.corners[corner] = Corner(corner, entry["section"], float(entry["vdd"]), float(entry["temp"]),
                                         expand(entry["liberty"], name),
                                         expand(entry["techlef"], name) if "techlef" in entry else None)
        except KeyError as error:
            raise UpwaveError(f"kit {name}: corner {corner} lacks {error.args[0]}") from None
    return kit


SECTION_INCLUDE = re.compile(r'^(\s*\.(?:include|inc|lib))\s+"?([^"\s]+)"?(.*)$', re.I)


def section_lines(kit, section, model_set="combined"):
    """The lines of one section of a model library of the kit, with every file given by its full path."""
    library = kit.model_library(model_set)
    if not library.is_file():
        raise UpwaveError(f"kit {kit.name}: model library {library} is missing")
    text = library.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl(?:[ \t]+{re.escape(section)})?[ \t]*$",
                      text, re.M | re.S | re.I)
    if not match:
        known = re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M | re.I)
        raise UpwaveError(f"kit {kit.name}: {library} has no section '{section}' "
                          f"(its sections: {', '.join(known) or 'none'})")
    lines = []
    for line in match.group(1).splitlines():
        found = SECTION_INCLUDE.match(line)
        if found:
            card, name, rest = found.groups()
            path = Path(name) if Path(name).is_absolute() else Path(os.path.normpath(library.parent / name))
            if not path.is_file():
                raise UpwaveError(f"kit {kit.name}: section '{section}' of {library} names {path}, which is missing")
            line = f'{card.strip()} "{path}"{rest}'
        lines.append(line)
    return lines


def statements(path, seen=()):
    """Top-level statements of a SPICE file, includes followed in place, each as a list of lines with its
    continuations; comments are dropped."""
    path = Path(path)
    if path in seen:
        raise UpwaveError(f"{path} includes itself")
    if not path.is_file():
        raise UpwaveError(f"model file {path} is missing")
    current = None
    for line in path.read_text(errors="replace").replace("\r", "").splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise UpwaveError(f"{path}: continuation line with nothing to continue: {stripped}")
            current.append(line)
            continue
        if current is not None:
            yield current
            current = None
        found = SECTION_INCLUDE.match(line)
        if found and found.group(1).strip().lower() == ".lib":
            raise UpwaveError(f"{path}: a .lib inside a model section is not followed: {stripped}")
        if found:
            name = found.group(2)
            target = Path(name) if Path(name).is_absolute() else Path(os.path.normpath(path.parent / name))
            yield from statements(target, seen + (path,))
            continue
        current = [line]
    if current is not None:
        yield current


_cut = {}
_cut_lock = threading.Lock()


def device_models(kit, section, devices, model_set="combined"):
    """The section flattened, with only the subcircuits and models that the named devices reach.

    Every parameter, option and function statement is kept in its place, so the kept devices evaluate
    exactly as they do under the whole section."""
    lines = section_lines(kit, section, model_set)
    files = sorted({str(path) for line in lines if SECTION_INCLUDE.match(line)
                    for path in reached(Path(SECTION_INCLUDE.match(line).group(2)))})
    key = (tuple(lines), tuple(sorted(devices)), tuple((name, os.stat(name).st_mtime_ns, os.stat(name).st_size) for name in files))
    with _cut_lock:
        if key in _cut:
            return list(_cut[key])
    found = cut(lines, section, devices, model_set)
    with _cut_lock:
        _cut[key] = found
    return list(found)


_includes = {}


def reached(path, seen=None):
    """A model file and every file that it includes, at any depth."""
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return seen
    seen.add(path)
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    with _cut_lock:
        children = _includes.get(key)
    if children is None:
        children = []
        for line in path.read_text(errors="replace").splitlines():
            found = SECTION_INCLUDE.match(line)
            if found:
                name = found.group(2)
                children.append(Path(name) if Path(name).is_absolute() else Path(os.path.normpath(path.parent / name)))
        with _cut_lock:
            _includes[key] = children
    for child in children:
        reached(child, seen)
    return seen


def cut(lines, section, devices, model_set):
    blocks, depth, block = [], 0, None
    for statement in (item for line in lines for item in (
            statements(SECTION_INCLUDE.match(line).group(2)) if SECTION_INCLUDE.match(line) else [[line]])):
        head = statement[0].strip().lower()
        if head.startswith(".subckt"):
            depth += 1
            if depth == 1:
                block = {"kind": "subckt", "name": statement[0].split()[1].lower(), "lines": []}
        if block is not None:
            block["lines"] += statement
            if head.startswith(".ends"):
                depth -= 1
                if depth == 0:
                    blocks.append(block)
                    block = None
            continue
        if head.startswith(".ends"):
            raise UpwaveError(f"section '{section}': .ends outside a subcircuit")
        if head.startswith(".model"):
            blocks.append({"kind": "model", "name": statement[0].split()[1].lower().split(".")[0], "lines": statement})
        else:
            blocks.append({"kind": "other", "name": "", "lines": statement})
    if block is not None:
        raise UpwaveError(f"section '{section}': subcircuit {block['name']} has no .ends")
    wanted, words = {device.lower() for device in devices}, set()
    subcircuits = {item["name"] for item in blocks if item["kind"] == "subckt"}
    missing = sorted(wanted - subcircuits)
    if missing:
        raise UpwaveError(f"section '{section}' of the {model_set} models defines no subcircuit {', '.join(missing)}")
    while True:
        words = {word.lower() for item in blocks if item["kind"] == "subckt" and item["name"] in wanted
                 for line in item["lines"] for word in re.split(r"[\s=(){}',]+", line)}
        grown = wanted | (words & subcircuits)
        if grown == wanted:
            break
        wanted = grown
    kept = [item for item in blocks if item["kind"] == "other" or (item["kind"] == "subckt" and item["name"] in wanted)
            or (item["kind"] == "model" and item["name"] in words)]
    return [line for item in kept for line in item["lines"]]


def model_card(kit, corner, folder, form="section", model_set="combined", devices=()):
    """The deck line that loads the corner's device models.

    The section form includes a file, generated here, that holds exactly the lines of the corner's
    section; ngspice otherwise parses every section of the library to use one. The devices form
    includes the section flattened and cut down to the subcircuits of the devices named, which loads
    in a tenth of the time."""
    library = kit.model_library(model_set)
    if form == "lib":
        return f'.lib "{library}" {corner.section}'
    if form == "section":
        lines = section_lines(kit, corner.section, model_set)
        name = f"{kit.name}.{model_set}.{corner.section}.spice"
    elif form == "devices":
        lines = device_models(kit, corner.section, devices, model_set)
        name = f"{kit.name}.{model_set}.{corner.section}.{'.'.join(sorted(devices)) or 'no_devices'}.spice"
    else:
        raise UpwaveError(f"unknown model form '{form}' (known: devices, section, lib)")
    text = "\n".join([f"* section {corner.section} of {library}" + (f", for {', '.join(sorted(devices))}" if form == "devices" else ""),
                      "* generated by upwave.kit.model_card at build time; do not edit", *lines]) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    if not target.is_file() or target.read_text() != text:
        write_atomic(target, text)
    return f'.include "{target.resolve()}"'
