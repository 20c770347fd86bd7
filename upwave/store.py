import hashlib
import os
import subprocess
import threading
from pathlib import Path

from . import UpwaveError


def write_atomic(path, data):
    """Write through a partial file and a rename, so that a killed build leaves the old file or the new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    if isinstance(data, str):
        partial.write_text(data)
    else:
        partial.write_bytes(data)
    os.replace(partial, path)
    return path


def digest(*parts):
    """sha256 of labelled parts, each bytes or text."""
    found = hashlib.sha256()
    for part in parts:
        found.update(part if isinstance(part, bytes) else str(part).encode())
        found.update(b"\0")
    return found.hexdigest()


def entry(folder, key, suffix):
    return Path(folder) / key[:2] / f"{key}{suffix}"


_versions = {}


def tool_version(command):
    if command[0] not in _versions:
        try:
            done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
        except FileNotFoundError:
            raise UpwaveError(f"{command[0]} is not on PATH") from None
        lines = (done.stdout + done.stderr).strip().splitlines()
        if done.returncode != 0 or not lines:
            raise UpwaveError(f"{' '.join(command)} printed no version")
        _versions[command[0]] = lines[0]
    return _versions[command[0]]
