import os
import re
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import UpwaveError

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

    def corner(self, name):
        if name not in self.corners:
            raise UpwaveError(f"kit {self.name} describes no corner {name} (it has {', '.join(self.corners)})")
        return self.corners[name]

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
    kit = Kit(name=name, pdk=data["pdk"], library=data["library"], supplies=dict(supplies),
              isolation_enable=tuple(enable), **{key: expand(data[key], name) for key in keys[2:]})
    for corner, entry in data.get("corners", {}).items():
        try:
            kit.corners[corner] = Corner(corner, entry["section"], float(entry["vdd"]), float(entry["temp"]),
                                         expand(entry["liberty"], name))
        except KeyError as error:
            raise UpwaveError(f"kit {name}: corner {corner} lacks {error.args[0]}") from None
    return kit


SECTION_INCLUDE = re.compile(r'^(\s*\.(?:include|inc|lib))\s+"?([^"\s]+)"?(.*)$', re.I)


def section_lines(kit, section):
    """The lines of one section of the kit's model library, with every file given by its full path."""
    if not kit.models.is_file():
        raise UpwaveError(f"kit {kit.name}: model library {kit.models} is missing")
    text = kit.models.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl(?:[ \t]+{re.escape(section)})?[ \t]*$",
                      text, re.M | re.S | re.I)
    if not match:
        known = re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M | re.I)
        raise UpwaveError(f"kit {kit.name}: {kit.models} has no section '{section}' "
                          f"(its sections: {', '.join(known) or 'none'})")
    lines = []
    for line in match.group(1).splitlines():
        found = SECTION_INCLUDE.match(line)
        if found:
            card, name, rest = found.groups()
            path = Path(name) if Path(name).is_absolute() else Path(os.path.normpath(kit.models.parent / name))
            if not path.is_file():
                raise UpwaveError(f"kit {kit.name}: section '{section}' of {kit.models} names {path}, which is missing")
            line = f'{card.strip()} "{path}"{rest}'
        lines.append(line)
    return lines


def model_card(kit, corner, folder, form="section"):
    """The deck line that loads the corner's device models.

    The section form includes a file, generated here, that holds exactly the lines of the corner's
    section; ngspice otherwise parses every section of the library to use one."""
    if form == "lib":
        return f'.lib "{kit.models}" {corner.section}'
    if form != "section":
        raise UpwaveError(f"unknown model form '{form}' (known: section, lib)")
    lines = section_lines(kit, corner.section)
    text = "\n".join([f"* section {corner.section} of {kit.models}",
                      "* generated by upwave.kit.model_card at build time; do not edit", *lines]) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{kit.name}.{corner.section}.spice"
    if not target.is_file() or target.read_text() != text:
        partial = target.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(text)
        os.replace(partial, target)
    return f'.include "{target.resolve()}"'
