import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import UpwaveError, environment
from .kit import ROOT
from .readers import DeckError, data_columns, load_time, parse_output, spice_number
from .store import file_digest, stat_key, version_line, write_atomic

DECKS = Path(__file__).resolve().parent / "decks"

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.I | re.M)
DATA = re.compile(r"\bfile\s*=\s*\"?([^\"\s)]+)\"?", re.I)


_checked = set()
_named = {}
_file_lock = threading.Lock()


_environments = {}


def render(template, **params):
    folder = str(DECKS)
    with _file_lock:
        if folder not in _environments:
            _environments[folder] = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                                                       keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
        environment = _environments[folder]
    return environment.get_template(template).render(**params)


def altered(line):
    """(element, value) of an alter of an R or C, or None."""
    rest = re.sub(r"^alter\s+", "", line, flags=re.I)
    tokens = [token for token in re.split(r"[\s=]+", rest) if token]
    if len(tokens) < 2:
        return None
    element = tokens[0]
    if element.startswith("@"):
        element = element[1:].split("[", 1)[0]
    if element[:1].lower() not in "rc" or tokens[-1].startswith("[") or tokens[-1].endswith("]"):
        return None
    return element, tokens[-1]


def check_values(name, text):
    """Refuse a zero, negative or unreadable R or C before ngspice sees it."""
    in_control = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if not stripped or stripped[0] in "*.+;":
            continue
        if in_control:
            if not lower.startswith("alter"):
                continue
            found = altered(stripped)
            if found is None:
                continue
            element, value = found
        else:
            if stripped[0].lower() not in "rc":
                continue
            tokens = stripped.split()
            if len(tokens) < 4:
                raise DeckError(name, f"line {number}: element without a value: {stripped}")
            element = tokens[0]
            value = tokens[3].split("=", 1)[-1] if tokens[3].lower().startswith(("r=", "c=")) else tokens[3]
        try:
            amount = spice_number(value)
        except ValueError:
            raise DeckError(name, f"line {number}: {element} has a value that cannot be checked: {value}") from None
        if not amount > 0:
            raise DeckError(name, f"line {number}: {element} = {value} is zero or negative")


def check_netlists(name, text, folder):
    """The same for the files that a deck includes, one level deep; the model files below the section include are not read."""
    for match in re.finditer(r"^\s*\.(?:include|inc)\s+\"?([^\"\s]+)\"?", text, re.I | re.M):
        path = Path(match.group(1))
        path = path if path.is_absolute() else Path(folder) / path
        if not path.is_file():
            raise DeckError(name, f"included netlist {path} is missing")
        key = stat_key(path)
        with _file_lock:
            if key in _checked:
                continue
        try:
            check_values(name, path.read_text(errors="replace"))
        except DeckError as error:
            raise DeckError(name, f"in {path.name}: {error.reason}") from None
        with _file_lock:
            _checked.add(key)


ANALYSES = r"(tran|dc|op|ac|noise|tf|sens|pz|disto|pss|sp)"


def check_bounded(name, text):
    blocks = re.findall(r"^\s*\.control\b(.*?)^\s*\.endc\b", text, re.S | re.I | re.M)
    if not blocks:
        raise DeckError(name, "has no .control block, so its analyses are not bounded")
    body = "\n".join(blocks)
    first_stop = re.search(r"^\s*stop\s+after\s+\d+", body, re.M | re.I)
    first_analysis = re.search(rf"^\s*{ANALYSES}\b", body, re.M | re.I)
    if first_analysis and (not first_stop or first_stop.start() > first_analysis.start()):
        raise DeckError(name, "runs an analysis before any 'stop after N'")
    if re.search(rf"^\s*\.{ANALYSES}\b", text, re.M | re.I):
        raise DeckError(name, "has a dot analysis outside .control, which 'stop after' does not bound")


def named_files(text, folder):
    """[(is an include, path)] of the files that a text names, in order; a missing one is an error."""
    found = []
    for pattern in (INCLUDE, DATA):
        for match in pattern.finditer(text):
            if text[text.rfind("\n", 0, match.start()) + 1:match.start() + 1].lstrip().startswith("*"):
                continue
            path = Path(match.group(1))
            path = path if path.is_absolute() else Path(folder) / path
            if path.is_dir() or not path.exists():
                if pattern is DATA:
                    raise UpwaveError(f"data file {path} is missing")
                if pattern is INCLUDE and path.suffix:
                    raise UpwaveError(f"included file {path} is missing")
                continue
            found.append((pattern is INCLUDE, path.resolve()))
    return found


def referenced_files(text, folder, seen=None):
    """Every file that a deck reads, through nested .include and .lib, and data files."""
    seen = {} if seen is None else seen
    for included, path in named_files(text, folder):
        visit(included, path, seen)
    return seen


def visit(included, path, seen):
    if path in seen:
        return
    seen[path] = file_digest(path)
    if not included:
        return
    key = stat_key(path)
    with _file_lock:
        children = _named.get(key)
    if children is None:
        children = named_files(path.read_text(errors="replace"), path.parent)
        with _file_lock:
            _named[key] = children
    for child_included, child in children:
        visit(child_included, child, seen)


def deck_key(text, folder):
    digest = hashlib.sha256()
    digest.update(f"{environment.part()}\n".encode())
    digest.update(text.replace(str(ROOT), "<root>").encode())
    files = referenced_files(text, folder)
    for path in sorted(files):
        digest.update(f"\n{path.name} {files[path]}".encode())
    return digest.hexdigest()


@dataclass
class Deck:
    name: str
    text: str
    expects: tuple = ()
    models: bool = True
    owner: str = ""
    data: tuple = ()


@dataclass
class Tally:
    """ngspice work of one step or owner: processes, model loads, wall and CPU seconds, analyses."""
    processes: int = 0
    model_loads: int = 0
    seconds: float = 0.0
    cpu: float = 0.0
    load_seconds: float = 0.0
    analyses: int = 0

    def add(self, models, seconds, cpu, load_seconds):
        self.processes += 1
        self.model_loads += int(models)
        self.seconds += seconds
        self.cpu += cpu
        self.load_seconds += load_seconds


@dataclass
class Stats(Tally):
    hits: int = 0
    densest: int = 0
    by_step: dict = field(default_factory=dict)
    by_owner: dict = field(default_factory=dict)


class Runner:
    def __init__(self, build="build", jobs=None, log=print, timeout=3600):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.jobs = jobs or int(os.environ.get("UPWAVE_JOBS", 0)) or os.cpu_count() or 1
        self.log = log
        self.timeout = timeout
        self.stats = Stats()
        self.folders = queue.Queue()
        for worker in range(self.jobs):
            self.folders.put(self.build / "run" / f"w{worker}")
        self.lock = threading.Lock()

    def entry(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def run_one(self, deck, step="other"):
        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            key = deck_key(deck.text, folder)
            entry = self.entry(key)
            # an entry exists only for a deck of this very text that passed the checks below and ran
            if entry.is_file():
                try:
                    values = json.loads(entry.read_text())["values"]
                except (ValueError, KeyError):
                    raise DeckError(deck.name, f"cache entry {entry} is unreadable; remove it to run the deck again") from None
                with self.lock:
                    self.stats.hits += 1
                return values
            check_values(deck.name, deck.text)
            check_bounded(deck.name, deck.text)
            check_netlists(deck.name, deck.text, folder)
            for old in folder.iterdir():
                if old.is_file():
                    old.unlink()
                else:
                    shutil.rmtree(old)
            returncode, output, seconds, cpu = self.ngspice(deck, folder)
            load_seconds = load_time(output)
            with self.lock:
                for tally in (self.stats, self.stats.by_step.setdefault(step, Tally()),
                              self.stats.by_owner.setdefault(deck.owner, Tally())):
                    tally.add(deck.models, seconds, cpu, load_seconds or 0.0)
            if returncode != 0:
                raise DeckError(deck.name, f"ngspice exited {returncode}", output)
            values = parse_output(deck.name, output, deck.expects)
            if deck.models and load_seconds is None:
                raise DeckError(deck.name, "loads models but its log has no 'Netlist loading time' line; "
                                           "the deck needs 'rusage netloadtime'", output)
            for name, count in deck.data:
                path = folder / name
                if not path.is_file():
                    raise DeckError(deck.name, f"wrote no data file {name}", output)
                values[name] = data_columns(deck.name, path.read_text(), count)
            points = [int(value) for key, value in values.items() if re.fullmatch(r"n\d+", key)]
            with self.lock:
                for tally in (self.stats, self.stats.by_step[step], self.stats.by_owner[deck.owner]):
                    tally.analyses += len(points)
                self.stats.densest = max([self.stats.densest, *points])
            write_atomic(entry, json.dumps({"deck": deck.name, "values": values, "log": output}))
            return values
        finally:
            self.folders.put(folder)

    def ngspice(self, deck, folder):
        """(exit code, output, wall seconds, CPU seconds) of one batch run in folder."""
        (folder / "deck.sp").write_text(deck.text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        start = time.monotonic()
        with open(folder / "output.txt", "w") as output:
            try:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=output,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            except FileNotFoundError:
                raise UpwaveError("ngspice is not on PATH") from None
            # a backstop only: every analysis is bounded by its point count
            timer = threading.Timer(self.timeout, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = time.monotonic() - start
        if seconds >= self.timeout:
            raise DeckError(deck.name, f"ngspice ran past {self.timeout} s")
        text = (folder / "output.txt").read_text(errors="replace")
        return process.returncode, text, seconds, usage.ru_utime + usage.ru_stime

    def run(self, decks, step="other"):
        if not decks:
            return []
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run_one, deck, step) for deck in decks]
            results, errors = [], []
            for future in futures:
                try:
                    results.append(future.result())
                except UpwaveError as error:
                    errors.append(error)
                    results.append(None)
        if errors:
            raise UpwaveError("\n".join(str(error) for error in errors))
        return results
