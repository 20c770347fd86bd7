import os
import signal
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from upwave import UpwaveError, cli, store

ROOT = Path(__file__).resolve().parent.parent
HOLD = """
import sys
sys.path.insert(0, {root!r})
from upwave import UpwaveError, store
try:
    store.lock({build!r})
except UpwaveError as error:
    print(error, flush=True)
    sys.exit(1)
print("held", flush=True)
sys.stdin.read()
"""
LIBRARY = """name = "sky130_ring"
kit = "sky130hd"
corners = ["tt_025C_1v80"]
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]
"""


def start(build):
    return subprocess.Popen([sys.executable, "-c", HOLD.format(root=str(ROOT), build=str(build))],
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)


@pytest.fixture
def holder(tmp_path):
    """A child process that holds the lock of tmp_path/build until it is killed."""
    process = start(tmp_path / "build")
    try:
        assert process.stdout.readline().strip() == "held"
        yield process
    finally:
        process.kill()
        process.wait()


def test_second_build_names_the_holder(tmp_path, holder, capsys):
    path = tmp_path / "library.toml"
    path.write_text(LIBRARY)

    status = cli.main(["--config", str(path), "--build", str(tmp_path / "build"), "liberty"])

    error = capsys.readouterr().err
    assert status == 1
    assert len(error.strip().splitlines()) == 1
    assert f"is in use by process {holder.pid} (" in error and "store.lock" in error
    assert not (tmp_path / "build" / "lib").exists()


def test_lock_function_names_the_holder(tmp_path, holder):
    with pytest.raises(UpwaveError, match=f"build folder {tmp_path / 'build'} is in use by process {holder.pid} "):
        store.lock(tmp_path / "build")


def test_killed_build_does_not_block(tmp_path, holder):
    os.kill(holder.pid, signal.SIGKILL)
    holder.wait()
    assert (tmp_path / "build" / "lock").read_text().startswith(f"{holder.pid} ")

    store.lock(tmp_path / "build")

    assert (tmp_path / "build" / "lock").read_text().startswith(f"{os.getpid()} ")
    later = start(tmp_path / "build")
    output, _ = later.communicate(timeout=60)
    assert later.returncode == 1
    assert f"is in use by process {os.getpid()} (" in output


@pytest.mark.parametrize("text", [b"", b"\n", b"garbled\n", b"12x python\n", b"\xff\xfe\x00", b"1234\n"])
def test_garbled_lock_file_without_holder(tmp_path, text):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "lock").write_bytes(text)

    store.lock(tmp_path / "build")

    pid, command = (tmp_path / "build" / "lock").read_text().split(" ", 1)
    assert int(pid) == os.getpid() and command.strip()


def test_live_pid_without_the_lock_does_not_block(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "lock").write_text(f"{os.getppid()} upwave library\n")

    store.lock(tmp_path / "build")

    assert (tmp_path / "build" / "lock").read_text().startswith(f"{os.getpid()} ")


def test_garbled_lock_file_of_a_live_holder(tmp_path, holder):
    (tmp_path / "build" / "lock").write_text("garbled\n")

    with pytest.raises(UpwaveError, match="in use by a process that has not written its name into the lock"):
        store.lock(tmp_path / "build")


def test_lock_taken_again_by_its_holder(tmp_path):
    first = store.lock(tmp_path / "build")

    assert store.lock(tmp_path / "build") == first


def test_pending_takes_no_lock(tmp_path, holder, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")

    assert cli.main(["--build", str(tmp_path / "build"), "pending", "--file", str(pending)]) == 0

    assert "signoff/pending: 0 open rows" in capsys.readouterr().out


def test_write_syncs_file_before_rename_and_folder_after(tmp_path, monkeypatch):
    steps = []
    fsync, replace = os.fsync, os.replace

    def synced(descriptor):
        steps.append("folder" if stat.S_ISDIR(os.fstat(descriptor).st_mode) else "file")
        fsync(descriptor)

    def renamed(source, target):
        steps.append("rename")
        replace(source, target)

    monkeypatch.setattr(store.os, "fsync", synced)
    monkeypatch.setattr(store.os, "replace", renamed)

    store.write_atomic(tmp_path / "out" / "entry.json", "{}")
    store.write_atomic(tmp_path / "out" / "entry.bin", b"\0")

    assert steps == ["file", "rename", "folder"] * 2
    assert (tmp_path / "out" / "entry.json").read_text() == "{}"
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["entry.bin", "entry.json"]
