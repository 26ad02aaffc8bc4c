# ------------------------------------------------------------------------------
# test_interrupt.py  Ctrl-C during a run, with a stand-in ngspice
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest
from conftest import CASES, ROOT

from udspine.spice import Cache

CELL     = "sky130_fd_sc_hd__buf_2"
STAND_IN = CASES / "ngspice_standin.py"
KEPT     = re.compile(r"^udspine: interrupted; the (\d+) cache entr(?:y|ies) finished before it (?:is|are) kept in "
                      r"(\S+), so a new run simulates only what is missing$")

# subprocess limits of the test itself
START_SECONDS = 20
END_SECONDS   = 15


@pytest.fixture
def stand_in(tmp_path):
    """A root holding the buf_2 netlist, and a PATH whose ngspice is the stand-in."""
    netlists = tmp_path / "root" / "build" / "tt" / "netlists"
    netlists.mkdir(parents=True)
    shutil.copy(ROOT / "build" / "tt" / "netlists" / f"{CELL}.spice", netlists)
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(STAND_IN, folder / "ngspice")
    # The stand-in's own python3 saves a version manager's start-up on every session.
    (folder / "python3").symlink_to(Path(sys.executable).resolve())
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "root", folder, environment


def stand_ins_left(folder):
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and str(folder) in (entry / "cmdline").read_text():
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def interrupted_run(root, environment, jobs):
    """Runs `udspine lib` on buf_2 and sends Ctrl-C to its process group once a cache entry exists
    and, with a pool, once the pin capacitance job has ended, so that one worker waits idle and the
    other simulates."""
    cache = root / "build" / "cache"
    process = subprocess.Popen(
        [sys.executable, "-m", "udspine.cli", "--root", str(root), "lib", "--cells", CELL, "--jobs", str(jobs)],
        cwd=ROOT, env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
        start_new_session=True)
    lines = []

    def collect():
        for line in process.stderr:
            lines.append(line)

    reader = threading.Thread(target=collect, daemon=True)
    reader.start()

    def ready():
        return list(cache.glob("*/*.json")) and (jobs == 1 or any(" 1 of 2 tables done" in line for line in lines))

    try:
        deadline = time.monotonic() + START_SECONDS
        while not ready() and process.poll() is None and time.monotonic() < deadline:
            time.sleep(0.05)
        assert process.poll() is None, "udspine ended before the interrupt:\n" + "".join(lines)
        assert ready(), f"no cache entry and finished job within {START_SECONDS} s:\n" + "".join(lines)
        os.killpg(process.pid, signal.SIGINT)
        process.wait(timeout=END_SECONDS)
        reader.join(timeout=END_SECONDS)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    return process.returncode, "".join(lines)


@pytest.mark.parametrize("jobs", [2, 1])
def test_interrupt_keeps_the_finished_entries(stand_in, jobs):
    root, folder, environment = stand_in
    status, err = interrupted_run(root, environment, jobs)

    assert status == 130, err
    assert "Traceback" not in err, err
    lines = err.splitlines()
    assert sum(line.startswith("udspine:") for line in lines) == 1, err
    kept = KEPT.match(lines[-1])
    assert kept, err
    entries = sorted((root / "build" / "cache").glob("*/*.json"))
    assert int(kept.group(1)) == len(entries)
    assert Path(kept.group(2)).resolve() == (root / "build" / "cache").resolve()
    assert not list((root / "build" / "cache").glob("*/*.part"))
    for entry in entries:
        values = json.loads(entry.read_text())["values"]
        assert values and all(type(value) is float and math.isfinite(value) for value in values.values()), entry

    deadline = time.monotonic() + END_SECONDS
    while stand_ins_left(folder) and time.monotonic() < deadline:
        time.sleep(0.1)
    assert not stand_ins_left(folder)
    assert not (folder / "interrupted").exists(), "the Ctrl-C reached ngspice"


def test_partial_entries_are_never_read(tmp_path, capsys):
    cache = Cache(tmp_path)
    kept, cut = "ab" + "0" * 62, "cd" + "0" * 62
    cache.put(kept, {"delay": 1.5e-10})
    for key in (kept, cut):
        partial = tmp_path / key[:2] / f"{key}.4242.part"
        partial.parent.mkdir(exist_ok=True)
        partial.write_text('{"values": {"de')
    assert cache.get(kept, ["delay"]) == {"delay": 1.5e-10}
    assert cache.get(cut, ["delay"]) is None
    assert capsys.readouterr().err == ""


# ------------------------------------------------------------------------------
# a set of cells of its own
# ------------------------------------------------------------------------------

def test_fewer_cells_than_the_sample_write_a_library_of_their_own(stand_in):
    root, _, environment = stand_in
    result = subprocess.run(
        [sys.executable, "-m", "udspine.cli", "--root", str(root), "lib", "--cells", CELL, "--jobs", "2"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    folder = root / "build" / "lib" / "tt" / "cells" / "buf_2"
    written = folder / "udspine_buf_2_tt.lib"
    assert f"wrote {written}" in result.stdout
    assert written.is_file() and (folder / "report.md").is_file() and (folder / "results.json").is_file()
    assert sorted(path.name for path in (root / "build" / "lib" / "tt").iterdir()) == ["cells"]
    assert not (root / "build" / "tt" / "results.json").exists()
    header = written.read_text().split("\n", 1)[0]
    assert "a set of cells of its own" in header and "CI sample" not in header
    assert "\r" not in result.stderr
    assert [line for line in result.stderr.splitlines() if "tables done" in line][-1].startswith(
        "ngspice: 2 of 2 tables done")
