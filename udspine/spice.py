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
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from contextlib import contextmanager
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
        count_entry()


# ------------------------------------------------------------------------------
# timed runs
# ------------------------------------------------------------------------------

_timed = None


@contextmanager
def simulated_only(what):
    """Refuses a session on a cache while something is timed, because a step read from the cache
    takes no simulation time."""
    global _timed
    outer, _timed = _timed, what
    try:
        yield
    finally:
        _timed = outer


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
        if _timed is not None and cache is not None and cache.folder is not None:
            raise SpiceError(f"{_timed} is timed, so it must be simulated, but a session on the cache "
                             f"{cache.folder} was opened inside it")
        self.deck      = deck
        self.files     = dict(files or {})
        self.binary    = binary
        self.spiceinit = tuple(spiceinit)
        self.cache     = cache
        self.process   = None
        self.busy      = False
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
        # ngspice runs in a session of its own, so that a Ctrl-C at the terminal never cuts a
        # transient short and lets its measures be read from part of the waveform.
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(
                [self.binary, "-p", "deck.sp"], cwd=self.folder, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1, start_new_session=True)
        except OSError as error:
            raise SpiceError(f"cannot start {self.binary}: {error}") from error
        _running.add(self.process)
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

        self.busy = True
        writer = threading.Thread(target=send, daemon=True)
        writer.start()
        lines = []
        for line in self.process.stdout:
            if PROMPT.sub("", line).strip() == marker:
                writer.join()
                self.busy = False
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
        if self.process is None:
            return
        if self.busy:
            # A step cut short, by an interrupt or an error, leaves its output unread and may
            # run on for long, so its ngspice is ended rather than asked to quit.
            self.process.kill()
        else:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
        self.process.wait()
        _running.discard(self.process)
        self.process = None
        self.busy = False

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def step_seconds():
    """Seconds this process has spent in simulated steps, with the model loads at session start left out."""
    return _step_seconds


# ------------------------------------------------------------------------------
# transient and cache entry counts
# ------------------------------------------------------------------------------

_transients = None
_entries    = None


def _share_transients(counter):
    global _transients
    _transients = counter


def count_transient():
    """Adds one finished transient, cached or simulated, to the count of the running jobs."""
    if _transients is not None:
        with _transients.get_lock():
            _transients.value += 1


def _entry_counter():
    global _entries
    if _entries is None:
        _entries = multiprocessing.Value("q", 0)
    return _entries


def count_entry():
    counter = _entry_counter()
    with counter.get_lock():
        counter.value += 1


def entries_written():
    """Cache entries that this process and its pool workers have written."""
    return _entry_counter().value


# ------------------------------------------------------------------------------
# interrupt
# ------------------------------------------------------------------------------

_running = set()


def _end_worker(signum, frame):
    for process in list(_running):
        process.kill()
    os._exit(128 + signum)


def _start_worker(transients, entries):
    """Pool worker set-up: a Ctrl-C is the parent's to handle, and the parent's SIGTERM ends the
    worker's ngspice runs with it."""
    global _entries
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
    signal.signal(signal.SIGTERM, _end_worker)
    _running.clear()
    _share_transients(transients)
    _entries = entries


@contextmanager
def _sigint_held():
    """Holds a Ctrl-C back until the block ends, so that workers forked in it start with SIGINT
    blocked and never see it before their set-up ignores it."""
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


@contextmanager
def _sigint_ignored():
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


def _stop(pool):
    """Cancels the jobs not started and ends the workers at once, without waiting for the running
    jobs; a second Ctrl-C meanwhile is dropped."""
    # ProcessPoolExecutor has no public call that ends busy workers, so its own table of them is read.
    processes = list((pool._processes or {}).values())
    with _sigint_ignored():
        pool.shutdown(wait=False, cancel_futures=True)
        for process in processes:
            process.terminate()
        for process in processes:
            process.join()


def remove_partials(folder):
    """Removes the partial entries that writers ended part-way left in a cache folder."""
    for path in Path(folder).glob("*/*.part"):
        path.unlink(missing_ok=True)


def interrupted(folder):
    """The line that ends an interrupted run: what it leaves in the cache folder, once the partial
    entries are gone. A further Ctrl-C is ignored from here on, because the run is ending."""
    if threading.current_thread() is threading.main_thread():
        signal.signal(signal.SIGINT, signal.SIG_IGN)
    remove_partials(folder)
    count = entries_written()
    try:
        shown = Path(folder).resolve().relative_to(Path.cwd())
    except ValueError:
        shown = folder
    if count == 0:
        return f"interrupted; no cache entry was finished before it, so {shown} holds what it held before"
    entries = ("the 1 cache entry finished before it is" if count == 1
               else f"the {count} cache entries finished before it are")
    return f"interrupted; {entries} kept in {shown}, so a new run simulates only what is missing"


# ------------------------------------------------------------------------------
# job pool
# ------------------------------------------------------------------------------

def _plural(unit):
    return unit + ("es" if unit.endswith(("s", "sh", "ch", "x")) else "s")


class _Progress:
    """Finished jobs on stderr: tqdm's bar on a terminal, and elsewhere, such as a CI log, one
    plain line a job."""

    def __init__(self, total, enabled, label, unit, counter):
        self.total      = total
        self.enabled    = enabled
        self.label      = label
        self.noun       = unit if total == 1 else _plural(unit)
        self.counter    = counter
        self.done       = 0
        self.transients = 0
        self.bar        = None
        if enabled and sys.stderr.isatty():
            from tqdm import tqdm
            self.bar = tqdm(total=total, desc=label, unit=unit)

    def update(self, finished):
        transients = self.counter.value
        if self.bar is not None:
            if transients != self.transients:
                self.bar.set_postfix(transients=transients)
            self.bar.update(finished)
        elif self.enabled:
            for _ in range(finished):
                self.done += 1
                line = f"{self.label}: {self.done} of {self.total} {self.noun} done"
                if transients:
                    line += f", {transients} transient" + ("" if transients == 1 else "s")
                print(line, file=sys.stderr, flush=True)
        self.transients = transients

    def close(self):
        if self.bar is not None:
            self.bar.close()


def run_jobs(jobs, workers=None, progress=True, label="ngspice", unit="table", counts=None):
    """Runs (function, arguments) pairs, one worker per core; returns results in order.

    The progress counts finished jobs and shows the transients finished so far beside them.
    A counts dictionary, if given, receives the final number of jobs and transients. On a Ctrl-C
    the jobs not started are cancelled and the workers are ended without waiting for theirs.
    """
    jobs = list(jobs)
    workers = workers or len(os.sched_getaffinity(0))
    results = [None] * len(jobs)
    counter = multiprocessing.Value("q", 0)
    report = _Progress(len(jobs), progress, label, unit, counter)

    # inline jobs
    if workers == 1:
        previous = _transients
        _share_transients(counter)
        try:
            for index, (function, arguments) in enumerate(jobs):
                results[index] = function(*arguments)
                report.update(1)
        finally:
            _share_transients(previous)
            report.close()
        if counts is not None:
            counts.update(jobs=len(jobs), transients=counter.value)
        return results

    # pooled jobs
    with ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                             initargs=(counter, _entry_counter())) as pool:
        try:
            with _sigint_held():
                futures = {pool.submit(function, *arguments): index
                           for index, (function, arguments) in enumerate(jobs)}
            pending = set(futures)
            while pending:
                done, pending = wait(pending, timeout=POLL_SECONDS, return_when=FIRST_COMPLETED)
                for future in done:
                    results[futures[future]] = future.result()
                report.update(len(done))
        except KeyboardInterrupt:
            _stop(pool)
            raise
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
        finally:
            report.close()
    if counts is not None:
        counts.update(jobs=len(jobs), transients=counter.value)
    return results
