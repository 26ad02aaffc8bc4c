# ------------------------------------------------------------------------------
# spice.py  ngspice sessions, result cache and job pool
# ------------------------------------------------------------------------------

import hashlib
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from functools import lru_cache
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import settings

SPICEINIT = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
)

DECKS = Path(__file__).resolve().parent.parent / "decks"

FATAL = re.compile(r"(?i)(^\s*(error|fatal)|aborted|timestep too small|singular matrix|"
                   r"segmentation fault|not available|no such|unknown parameter|cannot open|too many args)")
MEASURE = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>\S+)(?:\s|$)", re.I)
MEASURE_FAILED = re.compile(r"^\s*meas\s+\S+\s+(?P<name>[a-z_][a-z0-9_]*)\s.*failed!\s*$", re.I)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(?P<name>[a-z_][a-z0-9_]*)\s", re.I)
PROMPT = re.compile(r"^ngspice \d+ -> ?")

POLL_SECONDS = 0.5

_step_seconds = 0.0


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# session input
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def ngspice_version(binary="ngspice"):
    path = shutil.which(binary)
    if path is None:
        raise SpiceError(f"ngspice not found: {binary!r} is not on PATH")
    result = subprocess.run([path, "--version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise SpiceError(f"{path} --version printed no ngspice version")
    return match.group(1)


INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+\"?([^\s\"]+)\"?(?:[ \t]+(\S+))?", re.I | re.M)


def _included(text, folder, seen):
    for match in INCLUDE.finditer(text):
        keyword, name = match.group(1).lower(), match.group(2)
        if keyword == "lib" and match.group(3) is None:
            continue
        path = (folder / name).resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SpiceError(f"included file not found: {path}")
        seen.add(path)
        content = path.read_bytes()
        yield name, hashlib.sha256(content).hexdigest()
        yield from _included(content.decode(errors="replace"), path.parent, seen)


def include_digests(deck, folder):
    """Content hash of every file the deck includes, nested includes too, by the name written."""
    return sorted(_included(deck, Path(folder), set()))


# ------------------------------------------------------------------------------
# templates
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def _environment(folder):
    return Environment(loader=FileSystemLoader(folder), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def template(name, folder=DECKS):
    return _environment(str(folder)).get_template(name)


class Deck:
    """A deck template rendered with its values and simulator setting, and its step macro.

    A deck of a family runs at the family's setting unless another is given.
    """

    def __init__(self, name, folder=DECKS, setting=None, **values):
        source = template(name, folder)
        if setting is None and name in settings.DECKS:
            setting = settings.of_deck(name)
        if setting is not None:
            values["setting"] = setting
        self.name    = name
        self.setting = setting
        self.text    = source.render(**values)
        if not self.text.startswith("*"):
            raise SpiceError(f"deck {name} does not start with its title line")
        self._module = source.make_module(values)

    def step(self, **values):
        return str(self._module.step(**values)).strip() + "\n"


# ------------------------------------------------------------------------------
# cache
# ------------------------------------------------------------------------------

class Cache:
    """Raw measured values keyed by the complete session input."""

    def __init__(self, folder):
        self.folder = Path(folder) if folder else None

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, measures, may_fail=()):
        """Values of the entry, or None on a miss; an unreadable entry is a miss."""
        if self.folder is None:
            return None
        path = self._path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
        except OSError as error:
            return self._unreadable(path, error.strerror or type(error).__name__)
        except ValueError:
            return self._unreadable(path, "truncated or not JSON")
        values = entry.get("values") if isinstance(entry, dict) else None
        if not isinstance(values, dict) or set(values) != set(measures):
            return self._unreadable(path, "no values of the step's measures")
        for name, value in values.items():
            if value is None and name in may_fail:
                continue
            if type(value) is not float or not math.isfinite(value):
                return self._unreadable(path, f"measure {name} is not a finite number")
        return values

    @staticmethod
    def _unreadable(path, reason):
        print(f"udspine: unreadable cache entry {path} ({reason}), simulating the step again",
              file=sys.stderr, flush=True)
        return None

    def put(self, key, values):
        if self.folder is None:
            return
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.part")
        partial.write_text(json.dumps({"values": values}, sort_keys=True))
        os.replace(partial, path)


# ------------------------------------------------------------------------------
# session
# ------------------------------------------------------------------------------

def _value(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"measure {name} gave an unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"measure {name} gave an unreadable value {text!r}")
    return value


def parse_step(lines, measures, may_fail=()):
    """Measured values of one step; a failed run or an unread line raises."""
    values = {}
    failed = set()
    for raw in lines:
        line = PROMPT.sub("", raw).rstrip()
        if not line.strip():
            continue
        failure = MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line)
        if failure:
            failed.add(failure.group("name").lower())
            continue
        if FATAL.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")
        match = MEASURE.match(line.strip())
        if match and match.group("name").lower() in measures:
            name = match.group("name").lower()
            values[name] = _value(name, match.group("value"))
    for name in measures:
        if name in values:
            continue
        if name in failed and name in may_fail:
            values[name] = None
        elif name in failed:
            raise SpiceError(f"measure {name} failed")
        else:
            raise SpiceError(f"measure {name} missing from the ngspice output")
    unexpected = failed - set(may_fail)
    if unexpected:
        raise SpiceError(f"measure {sorted(unexpected)[0]} failed")
    return values


class Session:
    """One ngspice process on one deck, driven one step at a time."""

    def __init__(self, deck, runs, cache, files=None, binary="ngspice", spiceinit=SPICEINIT, private=False):
        """A private session runs in a folder of its worker's own, for decks that write files."""
        self.deck      = deck
        self.files     = dict(files or {})
        self.binary    = binary
        self.spiceinit = tuple(spiceinit)
        self.cache     = cache
        self.process   = None
        self.count     = 0
        self.simulated = 0
        self.unsent    = []
        self.version   = ngspice_version(binary)
        base = hashlib.sha256(json.dumps({
            "deck": deck,
            "files": self.files,
            "spiceinit": self.spiceinit,
            "ngspice": self.version,
        }, sort_keys=True).encode()).hexdigest()
        self.folder = Path(runs) / base[:20] / (f"worker{os.getpid()}" if private else "")
        self._stage()
        digests = include_digests(deck, self.folder)
        self.history = hashlib.sha256((base + json.dumps(digests)).encode()).hexdigest()

    def _stage(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        staged = dict(self.files)
        staged[".spiceinit"] = "\n".join(self.spiceinit) + "\n"
        staged["deck.sp"] = self.deck
        for name, text in staged.items():
            partial = self.folder / f"{name}.{os.getpid()}.part"
            partial.write_text(text)
            os.replace(partial, self.folder / name)

    def _start(self):
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(
                [self.binary, "-p", "deck.sp"], cwd=self.folder, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except OSError as error:
            raise SpiceError(f"cannot start {self.binary}: {error}") from error
        self._exchange("echo @@ready", "@@ready")

    def _exchange(self, commands, marker):
        # The commands go in from a thread of their own, because a step longer than the
        # pipe's buffer would otherwise block both ends: ngspice on its full output, and
        # this side on its input.
        failed = []

        def send():
            try:
                self.process.stdin.write(commands + f"\necho {marker}\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError) as error:
                failed.append(error)

        writer = threading.Thread(target=send, daemon=True)
        writer.start()
        lines = []
        for line in self.process.stdout:
            if PROMPT.sub("", line).strip() == marker:
                writer.join()
                return lines
            lines.append(line)
        writer.join()
        if failed:
            raise SpiceError(f"ngspice in {self.folder} stopped: {failed[0]}")
        raise SpiceError(f"ngspice in {self.folder} ended before {marker}:\n" + "".join(lines[-20:]))

    def next_key(self, commands, may_fail=()):
        """Cache key of the session input up to and with these commands."""
        allowed = ",".join(sorted(name.lower() for name in may_fail))
        return hashlib.sha256((self.history + commands + "\0" + allowed).encode()).hexdigest()

    def step(self, commands, measures, may_fail=(), table=None):
        """Runs one step (alters, analysis, measures) and returns its values.

        A table, if given, names a file that the commands write and the function that reads named
        values from it; those values are cached beside the measures.
        """
        measures = [name.lower() for name in measures]
        may_fail = {name.lower() for name in may_fail}
        self.count += 1
        self.history = self.next_key(commands, may_fail)
        cached = self.cache.get(self.history, measures, may_fail) if self.cache else None
        if cached is not None:
            self.unsent.append((commands, measures, may_fail, table))
            count_transient()
            return cached

        # Steps served from the cache never reached ngspice, and their alters are part of
        # the state this step's key stands for, so they are run first in the same order.
        if self.process is None:
            self._start()
        for index, (earlier, names, allowed, written) in enumerate(self.unsent):
            self._run(earlier, names, allowed, f"@@catchup{self.count}_{index}", written)
        self.unsent = []

        values = self._run(commands, measures, may_fail, f"@@step{self.count}", table)
        if self.cache:
            self.cache.put(self.history, values)
        count_transient()
        return values

    def _run(self, commands, measures, may_fail, marker, table=None):
        global _step_seconds
        path = None
        if table is not None:
            path = self.folder / table[0]
            path.unlink(missing_ok=True)
        started = time.monotonic()
        lines = self._exchange(commands.rstrip("\n"), marker)
        _step_seconds += time.monotonic() - started
        (self.folder / "last_step.txt").write_text(commands + "".join(lines))
        read = {}
        if path is not None:
            if not path.is_file():
                raise SpiceError(f"ngspice wrote no {table[0]} in {self.folder}")
            read = table[1](path)
            path.unlink()
        values = parse_step(lines, [name for name in measures if name not in read], may_fail)
        for name in measures:
            if name in read:
                values[name] = _value(name, str(read[name]))
        self.simulated += 1
        return values

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
            self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def step_seconds():
    """Seconds this process has spent in simulated steps, with the model loads at session start left out."""
    return _step_seconds


# ------------------------------------------------------------------------------
# transient count
# ------------------------------------------------------------------------------

_transients = None


def _share_transients(counter):
    global _transients
    _transients = counter


def count_transient():
    """Adds one finished transient, cached or simulated, to the count of the running jobs."""
    if _transients is not None:
        with _transients.get_lock():
            _transients.value += 1


# ------------------------------------------------------------------------------
# job pool
# ------------------------------------------------------------------------------

def run_jobs(jobs, workers=None, progress=True, label="ngspice", unit="table", counts=None):
    """Runs (function, arguments) pairs, one worker per core; returns results in order.

    The bar counts finished jobs and shows the transients finished so far beside them.
    A counts dictionary, if given, receives the final number of jobs and transients.
    """
    jobs = list(jobs)
    workers = workers or len(os.sched_getaffinity(0))
    results = [None] * len(jobs)
    counter = multiprocessing.Value("q", 0)

    # inline jobs
    if workers == 1:
        previous = _transients
        _share_transients(counter)
        try:
            for index, (function, arguments) in enumerate(jobs):
                results[index] = function(*arguments)
        finally:
            _share_transients(previous)
        if counts is not None:
            counts.update(jobs=len(jobs), transients=counter.value)
        return results

    # pooled jobs
    from tqdm import tqdm
    shown = 0
    with ProcessPoolExecutor(max_workers=workers, initializer=_share_transients,
                             initargs=(counter,)) as pool:
        futures = {pool.submit(function, *arguments): index
                   for index, (function, arguments) in enumerate(jobs)}
        pending = set(futures)
        with tqdm(total=len(futures), disable=not progress, desc=label, unit=unit) as bar:
            try:
                while pending:
                    done, pending = wait(pending, timeout=POLL_SECONDS, return_when=FIRST_COMPLETED)
                    for future in done:
                        results[futures[future]] = future.result()
                    transients = counter.value
                    if transients != shown:
                        shown = transients
                        bar.set_postfix(transients=shown)
                    bar.update(len(done))
            except BaseException:
                pool.shutdown(wait=False, cancel_futures=True)
                raise
    if counts is not None:
        counts.update(jobs=len(jobs), transients=counter.value)
    return results
