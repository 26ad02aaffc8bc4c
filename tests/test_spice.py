# ------------------------------------------------------------------------------
# test_spice.py  session keys, result cache and ngspice failures
# ------------------------------------------------------------------------------

import math

import pytest

from udspine.spice import SPICEINIT, Cache, Session, SpiceError, parse_step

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
])
def test_parse_step_refuses_garbled_lines(lines, message):
    with pytest.raises(SpiceError, match=message):
        parse_step(lines, ["delay"])


def test_missing_binary(tmp_path):
    with pytest.raises(SpiceError, match="'no-such-ngspice-binary' is not on PATH"):
        Session(RC_DECK, tmp_path / "runs", None, binary="no-such-ngspice-binary")
