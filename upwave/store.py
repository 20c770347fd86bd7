import fcntl
import hashlib
import os
import shlex
import subprocess
import sys
import threading
from pathlib import Path

from . import UpwaveError


def write_atomic(path, data):
    """Write through a synced partial file and a rename, so that a killed build or a crash leaves the old file or the new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    with open(partial, "w" if isinstance(data, str) else "wb") as handle:
        handle.write(data)
        handle.flush()
        os.fsync(handle.fileno())
    os.replace(partial, path)

    # the rename is durable only once the folder's entry is on disk
    folder = os.open(path.parent, os.O_RDONLY | os.O_DIRECTORY)
    try:
        os.fsync(folder)
    finally:
        os.close(folder)
    return path


LOCK = "lock"
_held = {}


def holder(text):
    """The process named by a lock file's text, or a note that it names none."""
    pid, _, command = text.strip().partition(" ")
    if not pid.isdigit() or not command:
        return "a process that has not written its name into the lock"
    return f"process {pid} ({command})"


def lock(folder):
    """Hold folder/lock for the life of this process, or fail naming the process that holds it."""
    path = (Path(folder) / LOCK).resolve()
    if path in _held:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)

    # flock rather than the pid in the file: the kernel drops it when the holder dies, however it dies
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        text = os.pread(descriptor, 4096, 0).decode(errors="replace")
        os.close(descriptor)
        raise UpwaveError(f"build folder {Path(folder)} is in use by {holder(text)}; "
                          "wait for it to end or stop it") from None

    command = " ".join(shlex.join(sys.orig_argv).split())
    os.ftruncate(descriptor, 0)
    os.pwrite(descriptor, f"{os.getpid()} {command}\n".encode(), 0)
    _held[path] = descriptor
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


_file_hashes = {}
_digest_lock = threading.Lock()


def stat_key(path):
    stat = path.stat()
    return (str(path), stat.st_ino, stat.st_mtime_ns, stat.st_ctime_ns, stat.st_size)


def file_digest(path):
    key = stat_key(path)
    with _digest_lock:
        if key in _file_hashes:
            return _file_hashes[key]
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    with _digest_lock:
        _file_hashes[key] = digest
    return digest


_version = None


def version_line():
    global _version
    if _version is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except FileNotFoundError:
            raise UpwaveError("ngspice is not on PATH") from None
        lines = [line for line in (done.stdout + done.stderr).splitlines() if "ngspice-" in line]
        if not lines:
            raise UpwaveError("ngspice -v printed no version line")
        _version = lines[0].strip()
    return _version
