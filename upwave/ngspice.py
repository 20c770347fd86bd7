import hashlib
import json
import math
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

from . import UpwaveError
from .kit import ROOT

PARSER_VERSION = "1"
DECKS = Path(__file__).resolve().parent / "decks"

FAILURES = [
    (re.compile(r"simulation interrupted|pause requested|condition met: stop", re.I), "the analysis stopped on its point limit"),
    (re.compile(r"^\s*error\b", re.I | re.M), "ngspice printed an error"),
    (re.compile(r"\bfailed!", re.I), "a .measure failed"),
    (re.compile(r"timestep too small|singular matrix|gmin stepping failed|source stepping failed", re.I), "the analysis did not converge"),
    (re.compile(r"no such (vector|variable)", re.I), "a measurement was missing"),
    (re.compile(r"^\s*fatal\b", re.I | re.M), "ngspice stopped"),
]
RESULT = re.compile(r"^@@ (\S+) (\S+)\s*$")
LOAD_TIME = re.compile(r"^Netlist loading time\s*=\s*([-+\d.eE]+)", re.M)
END = "@@end"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.I | re.M)
DATA = re.compile(r"\bfile\s*=\s*\"?([^\"\s)]+)\"?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class DeckError(UpwaveError):
    def __init__(self, deck, reason, log=""):
        tail = "\n".join(log.strip().splitlines()[-15:])
        super().__init__(f"deck {deck}: {reason}" + (f"\n{tail}" if tail else ""))
        self.deck = deck
        self.reason = reason


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def render(template, **params):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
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
        try:
            check_values(name, path.read_text(errors="replace"))
        except DeckError as error:
            raise DeckError(name, f"in {path.name}: {error.reason}") from None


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


_file_hashes = {}
_file_lock = threading.Lock()


def file_digest(path):
    stat = path.stat()
    key = (str(path), stat.st_ino, stat.st_mtime_ns, stat.st_ctime_ns, stat.st_size)
    with _file_lock:
        if key in _file_hashes:
            return _file_hashes[key]
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    with _file_lock:
        _file_hashes[key] = digest
    return digest


def referenced_files(text, folder, seen=None):
    """Every file that a deck reads, through nested .include and .lib, and data files."""
    seen = {} if seen is None else seen
    text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    for pattern in (INCLUDE, DATA):
        for match in pattern.finditer(text):
            path = Path(match.group(1))
            path = path if path.is_absolute() else Path(folder) / path
            if path.is_dir() or not path.exists():
                if pattern is DATA:
                    raise UpwaveError(f"data file {path} is missing")
                if pattern is INCLUDE and path.suffix:
                    raise UpwaveError(f"included file {path} is missing")
                continue
            path = path.resolve()
            if path in seen:
                continue
            seen[path] = file_digest(path)
            if pattern is INCLUDE:
                referenced_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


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


def init_files():
    found = []
    for folder in (Path.home(), ):
        candidate = folder / ".spiceinit"
        if candidate.is_file():
            found.append(candidate)
    return found


def deck_key(text, folder):
    digest = hashlib.sha256()
    digest.update(f"parser {PARSER_VERSION}\n{version_line()}\n".encode())
    digest.update(text.replace(str(ROOT), "<root>").encode())
    files = referenced_files(text, folder)
    for path in init_files():
        files[path.resolve()] = file_digest(path)
    for path in sorted(files):
        digest.update(f"\n{path.name} {files[path]}".encode())
    return digest.hexdigest()


def parse_output(name, text, expects=()):
    for pattern, reason in FAILURES:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise DeckError(name, f"{reason}: {line.strip()}", text)
    if END not in text.split():
        raise DeckError(name, "output is truncated (no end marker)", text)
    values = {}
    for line in text.splitlines():
        if line.startswith("@@ "):
            match = RESULT.match(line)
            if not match:
                raise DeckError(name, f"unparsed result line: {line}", text)
            key, value = match.groups()
            if key in values:
                raise DeckError(name, f"result {key} is given twice", text)
            try:
                number = float(value)
            except ValueError:
                raise DeckError(name, f"result {key} is not a number: {value}", text) from None
            if not math.isfinite(number):
                raise DeckError(name, f"result {key} is {value}", text)
            values[key] = number
    missing = [key for key in expects if key not in values]
    if missing:
        raise DeckError(name, f"results missing: {', '.join(missing[:5])}", text)
    return values


@dataclass
class Deck:
    name: str
    text: str
    expects: tuple = ()
    models: bool = True
    owner: str = ""


@dataclass
class Stats:
    processes: int = 0
    model_loads: int = 0
    hits: int = 0
    seconds: float = 0.0
    load_seconds: float = 0.0
    analyses: int = 0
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
        check_values(deck.name, deck.text)
        check_bounded(deck.name, deck.text)
        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            check_netlists(deck.name, deck.text, folder)
            key = deck_key(deck.text, folder)
            entry = self.entry(key)
            if entry.is_file():
                try:
                    values = json.loads(entry.read_text())["values"]
                except (ValueError, KeyError):
                    raise DeckError(deck.name, f"cache entry {entry} is unreadable; remove it to run the deck again") from None
                with self.lock:
                    self.stats.hits += 1
                return values
            for old in folder.iterdir():
                if old.is_file():
                    old.unlink()
                else:
                    shutil.rmtree(old)
            (folder / "deck.sp").write_text(deck.text)
            env = dict(os.environ, OMP_NUM_THREADS="1")
            start = time.monotonic()
            try:
                done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                                      text=True, stdin=subprocess.DEVNULL, timeout=self.timeout)
            except subprocess.TimeoutExpired:
                raise DeckError(deck.name, f"ngspice ran past {self.timeout} s") from None
            except FileNotFoundError:
                raise UpwaveError("ngspice is not on PATH") from None
            seconds = time.monotonic() - start
            output = done.stdout + done.stderr
            loading = LOAD_TIME.search(output)
            load_seconds = float(loading.group(1)) if loading else 0.0
            with self.lock:
                self.stats.processes += 1
                self.stats.model_loads += int(deck.models)
                self.stats.seconds += seconds
                self.stats.load_seconds += load_seconds
                count, total, loads = self.stats.by_step.get(step, (0, 0.0, 0.0))
                self.stats.by_step[step] = (count + 1, total + seconds, loads + load_seconds)
                count, loads, total = self.stats.by_owner.get(deck.owner, (0, 0, 0.0))
                self.stats.by_owner[deck.owner] = (count + 1, loads + int(deck.models), total + seconds)
            if done.returncode != 0:
                raise DeckError(deck.name, f"ngspice exited {done.returncode}", output)
            values = parse_output(deck.name, output, deck.expects)
            points = [int(value) for key, value in values.items() if re.fullmatch(r"n\d+", key)]
            with self.lock:
                self.stats.analyses += len(points)
                self.stats.densest = max([self.stats.densest, *points])
            entry.parent.mkdir(parents=True, exist_ok=True)
            partial = entry.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
            partial.write_text(json.dumps({"deck": deck.name, "values": values, "log": output}))
            os.replace(partial, entry)
            return values
        finally:
            self.folders.put(folder)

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
