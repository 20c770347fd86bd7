import os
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
    kit = Kit(name=name, pdk=data["pdk"], library=data["library"], supplies=dict(supplies),
              **{key: expand(data[key], name) for key in keys[2:]})
    for corner, entry in data.get("corners", {}).items():
        try:
            kit.corners[corner] = Corner(corner, entry["section"], float(entry["vdd"]), float(entry["temp"]),
                                         expand(entry["liberty"], name))
        except KeyError as error:
            raise UpwaveError(f"kit {name}: corner {corner} lacks {error.args[0]}") from None
    return kit
