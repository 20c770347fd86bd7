import importlib.metadata
import os
import re
import shutil
from pathlib import Path

from . import UpwaveError, readers, store

PACKAGES = ("numpy", "scipy", "liberty-parser", "Jinja2")
READERS = Path(readers.__file__).resolve()
CODE_MODEL = re.compile(r"^\s*codemodel\s+(\S+)", re.I | re.M)
HOME_FILES = (".spiceinit", "spice.rc")
ICARUS_FLAGS = ("-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=")

_packages = {}
_code_models = {}
_binary = None


def package_version(name):
    if name not in _packages:
        try:
            _packages[name] = importlib.metadata.version(name)
        except importlib.metadata.PackageNotFoundError:
            raise UpwaveError(f"Python package {name} is not installed") from None
    return _packages[name]


def prefix():
    """The install prefix of the ngspice on PATH: the folder above its bin."""
    global _binary
    if _binary is None:
        found = shutil.which("ngspice")
        if not found:
            raise UpwaveError("ngspice is not on PATH")
        _binary = Path(found).resolve()
    return _binary.parent.parent


def spinit():
    """The script that ngspice reads first, from where ngspice itself looks for it."""
    if os.environ.get("SPICE_SCRIPTS"):
        path = Path(os.environ["SPICE_SCRIPTS"]) / "spinit"
    elif os.environ.get("SPICE_LIB_DIR"):
        path = Path(os.environ["SPICE_LIB_DIR"]) / "scripts" / "spinit"
    else:
        path = prefix() / "share" / "ngspice" / "scripts" / "spinit"
    if not path.is_file():
        raise UpwaveError(f"ngspice's start-up script {path} is missing")
    return path


def code_models(script):
    """The code-model files that the start-up script loads; a missing one is an error."""
    key = store.stat_key(script)
    if key not in _code_models:
        found = []
        for name in CODE_MODEL.findall(script.read_text(errors="replace")):
            # ngspice opens a relative path from the run folder, which the Runner empties
            if not Path(name).is_absolute():
                raise UpwaveError(f"{script} loads the code model {name} by a relative path")
            found.append(Path(name))
        _code_models[key] = found
    for path in _code_models[key]:
        if not path.is_file():
            raise UpwaveError(f"{script} loads the code model {path}, which is missing")
    return _code_models[key]


def home_files():
    home = Path.home()
    return [home / name for name in HOME_FILES if (home / name).is_file()]


def part():
    """The part of every cache key that comes from the machine rather than from the project's inputs."""
    script = spinit()
    files = [script, *code_models(script), *home_files()]
    parts = [store.version_line(), store.tool_version(["magic", "--version"]), store.tool_version(["iverilog", "-V"]),
             store.tool_version(["vvp", "-V"])]
    parts += [f"{name} {package_version(name)}" for name in PACKAGES]
    parts += [f"{path.name} {store.file_digest(path)}" for path in files]
    parts += [f"readers {store.file_digest(READERS)}", "icarus " + " ".join(ICARUS_FLAGS)]
    return store.digest(*parts)
