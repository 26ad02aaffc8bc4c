# ------------------------------------------------------------------------------
# test_spice.py  session keys, result cache and ngspice failures
# ------------------------------------------------------------------------------

import math
import threading
from pathlib import Path

import pytest

from udspine import spice
from udspine.spice import SPICEINIT, Cache, Session, SpiceError, count_transient, parse_step, run_jobs

RC_DECK = """* rc step response
v1 in 0 pwl(0 0 1n 0 1.1n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.end
"""

INCLUDING_DECK = """* rc step response, capacitor included
.include "{path}"
v1 in 0 pwl(0 0 1n 0 1.1n 1 10n 1)
r1 in out 1k
.end
"""

FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
while read -r line; do
    case "$line" in
        "echo "*) echo "${line#echo }" ;;
        meas*)    echo "delay               =  1.38#502e-09 targ=  2.4e-09 trig=  1.05e-09" ;;
        quit)     exit 0 ;;
    esac
done
"""


def step(ohms=1000, stop="10n", target=0.5):
    return (f"alter r1 = {ohms}\n"
            f"tran 10p {stop}\n"
            f"meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val={target} rise=1\n")


def entries(folder):
    return sorted(folder.rglob("*.json"))


def bump(times):
    for _ in range(times):
        count_transient()
    return times


def fail(message):
    raise ValueError(message)


def rc_steps(folder, ohms):
    with Session(RC_DECK, Path(folder) / "runs", Cache(Path(folder) / "cache")) as session:
        return [session.step(step(ohms=value), ["delay"])["delay"] for value in ohms]


# ------------------------------------------------------------------------------
# cache key
# ------------------------------------------------------------------------------

def test_key_repeats_for_the_same_input(tmp_path):
    first  = Session(RC_DECK, tmp_path / "runs", None)
    second = Session(RC_DECK, tmp_path / "runs", None)
    assert first.next_key(step()) == second.next_key(step())


def test_key_follows_an_alter_value(tmp_path):
    session = Session(RC_DECK, tmp_path / "runs", None)
    assert session.next_key(step(ohms=1000)) != session.next_key(step(ohms=1001))


def test_key_follows_a_spiceinit_line(tmp_path):
    changed = tuple(line.replace("num_threads=1", "num_threads=2") for line in SPICEINIT)
    assert changed != SPICEINIT
    plain   = Session(RC_DECK, tmp_path / "runs", None)
    altered = Session(RC_DECK, tmp_path / "runs", None, spiceinit=changed)
    assert plain.next_key(step()) != altered.next_key(step())


@pytest.mark.parametrize("changed", ["part.inc", "inner.inc"])
def test_key_follows_an_included_file(tmp_path, changed):
    part, inner = tmp_path / "part.inc", tmp_path / "inner.inc"
    part.write_text('c1 out 0 1p\n.include "inner.inc"\n')
    inner.write_text("r2 out 0 1meg\n")
    deck = INCLUDING_DECK.format(path=part)
    before = Session(deck, tmp_path / "runs", None).next_key(step())

    path = tmp_path / changed
    path.write_text(path.read_text().replace("1", "2", 1))
    after = Session(deck, tmp_path / "runs", None).next_key(step())
    assert before != after


# ------------------------------------------------------------------------------
# cache entries
# ------------------------------------------------------------------------------

def test_step_writes_one_entry_and_replays(tmp_path):
    cache = Cache(tmp_path / "cache")
    with Session(RC_DECK, tmp_path / "runs", cache) as first:
        values = first.step(step(), ["delay"])
    assert first.simulated == 1
    assert len(entries(tmp_path / "cache")) == 1
    assert values["delay"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.05)

    with Session(RC_DECK, tmp_path / "runs", cache) as second:
        assert second.step(step(), ["delay"]) == values
    assert second.simulated == 0
    assert len(entries(tmp_path / "cache")) == 1


def test_step_longer_than_the_pipe_buffer(tmp_path):
    # 3000 measures of about 90 characters each, in and out, well past a 64 kB pipe
    names = [f"delay_{index:04d}" for index in range(3000)]
    commands = "alter r1 = 1000\ntran 10p 10n\n" + "".join(
        f"meas tran {name} trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n" for name in names)
    assert len(commands) > 3 * 65536
    session = Session(RC_DECK, tmp_path / "runs", None)
    found = {}
    worker = threading.Thread(target=lambda: found.update(session.step(commands, names)), daemon=True)
    worker.start()
    worker.join(timeout=120)

    # a step that hangs is killed, so that the test fails instead of waiting
    if worker.is_alive():
        session.process.kill()
        pytest.fail("the step did not finish within 120 s")
    session.close()
    values = found
    assert len(values) == 3000
    assert values["delay_2999"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.05)


@pytest.mark.parametrize("commands, message", [
    (step(stop="-5n"),    "TSTOP"),
    (step(target=5.0),    "measure delay failed"),
])
def test_failed_step_raises_and_caches_nothing(tmp_path, commands, message):
    with Session(RC_DECK, tmp_path / "runs", Cache(tmp_path / "cache")) as session:
        with pytest.raises(SpiceError, match=message):
            session.step(commands, ["delay"])
        assert session.simulated == 0
    assert entries(tmp_path / "cache") == []


# ------------------------------------------------------------------------------
# unreadable cache entries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", [
    lambda good: good[:10],
    lambda good: b"\xff\xfe\x00 ngspice \x00",
    lambda good: b'{"values": {"delay": "1.38#502e-09"}}',
    lambda good: b'{"values": {"delay": 5}}',
    lambda good: b'{"values": {"delay": NaN}}',
    lambda good: b'{"values": {"delay": null}}',
    lambda good: b'{"values": {"skew": 6.93e-10}}',
    lambda good: b'{"values": [6.93e-10]}',
    lambda good: b'[6.93e-10]',
], ids=["truncated", "not JSON", "garbled value", "integer", "NaN", "null", "other measure", "list",
        "no values"])
def test_unreadable_entry_is_simulated_again(tmp_path, capsys, garble):
    cache = Cache(tmp_path / "cache")
    with Session(RC_DECK, tmp_path / "runs", cache) as first:
        values = first.step(step(), ["delay"])
    path, = entries(tmp_path / "cache")
    good = path.read_bytes()
    path.write_bytes(garble(good))
    capsys.readouterr()

    with Session(RC_DECK, tmp_path / "runs", cache) as second:
        assert second.step(step(), ["delay"]) == values
    assert values["delay"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.05)
    assert (second.count, second.simulated) == (1, 1)
    assert path.read_bytes() == good

    note = capsys.readouterr().err
    assert note.startswith(f"udspine: unreadable cache entry {path} (")
    assert note.count("\n") == 1


def test_miss_after_hits_runs_the_earlier_steps_first(tmp_path, capsys):
    # the second step keeps the first step's 2 kohm, so a fresh ngspice alone would give half the delay
    chain = [step(ohms=2000), "tran 10p 10n\nmeas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"]
    cache = Cache(tmp_path / "cache")
    with Session(RC_DECK, tmp_path / "runs", cache) as first:
        values = [first.step(commands, ["delay"]) for commands in chain]
    assert values[1]["delay"] == pytest.approx(2e3 * 1e-12 * math.log(2), rel=0.05)
    path, = (tmp_path / "cache").rglob(f"{first.history}.json")
    path.write_text(path.read_text()[:10])

    with Session(RC_DECK, tmp_path / "runs", cache) as second:
        assert [second.step(commands, ["delay"]) for commands in chain] == values
    assert (second.count, second.simulated) == (2, 2)
    assert str(path) in capsys.readouterr().err


def test_entry_of_a_measure_allowed_to_fail(tmp_path, capsys):
    cache = Cache(tmp_path / "cache")
    for expected in (1, 0):
        with Session(RC_DECK, tmp_path / "runs", cache) as session:
            assert session.step(step(target=5.0), ["delay"], may_fail=["delay"]) == {"delay": None}
        assert session.simulated == expected
    assert capsys.readouterr().err == ""


# ------------------------------------------------------------------------------
# unreadable output and missing binary
# ------------------------------------------------------------------------------

def test_garbled_measure_from_ngspice(tmp_path):
    binary = tmp_path / "ngspice"
    binary.write_text(FAKE_NGSPICE)
    binary.chmod(0o755)
    with Session(RC_DECK, tmp_path / "runs", Cache(tmp_path / "cache"), binary=str(binary)) as session:
        assert session.version == "45"
        with pytest.raises(SpiceError, match=r"measure delay gave an unreadable value '1\.38#502e-09'"):
            session.step(step(), ["delay"])
    assert entries(tmp_path / "cache") == []


def test_parse_step_reads_a_measure():
    line = "delay               =  1.386502e-09 targ=  2.436502e-09 trig=  1.050000e-09\n"
    assert parse_step([line], ["delay"]) == {"delay": 1.386502e-09}


@pytest.mark.parametrize("lines, message", [
    (["delay = 1.2.3e-09\n"],                          "unreadable value '1.2.3e-09'"),
    (["ngspice 7 -> delay =  1,386e-09 targ= 1e-09\n"], "unreadable value '1,386e-09'"),
    (["del\x00ay = \x1b[K\n"],                         "measure delay missing"),
    (["delay ="],                                      "measure delay missing"),
    (["Error: no such vector v(out)\n"],               "ngspice: Error: no such vector"),
    (["alter: too many args.\n", "delay = 1e-09\n"],    "ngspice: alter: too many args"),
])
def test_parse_step_refuses_garbled_lines(lines, message):
    with pytest.raises(SpiceError, match=message):
        parse_step(lines, ["delay"])


@pytest.mark.spice
def test_alter_of_too_long_a_pwl_fails(tmp_path):
    deck = "* long pwl\nvin in 0 pwl(0 0 1n 0 1.1n 1.8)\nr1 in out 1k\nc1 out 0 1p\n.end\n"
    points = " ".join(f"{index * 1e-12:.6e} 0" for index in range(500))
    with Session(deck, tmp_path, None) as session:
        with pytest.raises(SpiceError, match="too many args"):
            session.step(f"alter @vin[pwl] = [ {points} ]\ntran 1p 2n\nmeas tran level find v(out) at=1.5n", ["level"])


def test_missing_binary(tmp_path):
    with pytest.raises(SpiceError, match="'no-such-ngspice-binary' is not on PATH"):
        Session(RC_DECK, tmp_path / "runs", None, binary="no-such-ngspice-binary")


# ------------------------------------------------------------------------------
# job pool
# ------------------------------------------------------------------------------

def test_pool_counts_the_transients_of_every_worker(capsys):
    counts = {}
    results = run_jobs([(bump, (n,)) for n in range(1, 6)], workers=2, counts=counts)
    assert results == [1, 2, 3, 4, 5]
    assert counts == {"jobs": 5, "transients": 15}
    assert capsys.readouterr().err.splitlines()[-1] == "ngspice: 5 of 5 tables done, 15 transients"


@pytest.mark.parametrize("workers", [1, 2])
def test_progress_off_a_terminal_is_a_plain_line_a_job(capsys, workers):
    run_jobs([(bump, (n,)) for n in (1, 2, 3)], workers=workers, label="Magic", unit="search")
    err = capsys.readouterr().err
    lines = err.splitlines()
    assert "\r" not in err and len(lines) == 3
    assert [line.split(",")[0] for line in lines] == [f"Magic: {done} of 3 searches done" for done in (1, 2, 3)]
    assert lines[-1] == "Magic: 3 of 3 searches done, 6 transients"


def test_inline_jobs_count_transients_too(capsys):
    counts = {}
    assert run_jobs([(bump, (2,)), (bump, (3,))], workers=1, progress=False, counts=counts) == [2, 3]
    assert counts == {"jobs": 2, "transients": 5}
    assert spice._transients is None
    assert capsys.readouterr().err == ""


def test_pool_without_progress_prints_nothing(capsys):
    counts = {}
    run_jobs([(bump, (4,)), (bump, (4,))], workers=2, progress=False, counts=counts)
    assert counts["transients"] == 8
    assert capsys.readouterr().err == ""


def test_pool_counts_session_steps_cached_or_simulated(tmp_path):
    jobs = [(rc_steps, (str(tmp_path / "a"), [1000, 2000])), (rc_steps, (str(tmp_path / "b"), [1500]))]
    first, again = {}, {}
    delays = run_jobs(jobs, workers=2, progress=False, counts=first)
    assert run_jobs(jobs, workers=2, progress=False, counts=again) == delays
    assert first["transients"] == again["transients"] == 3
    assert len(entries(tmp_path)) == 3


def test_failed_job_raises_from_the_pool():
    jobs = [(bump, (1,)), (fail, ("bench broke",)), (bump, (2,))]
    with pytest.raises(ValueError, match="bench broke"):
        run_jobs(jobs, workers=2, progress=False)
