#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ngspice_standin.py  recorded ngspice for the delay and pin capacitance decks
# ------------------------------------------------------------------------------

import os
import re
import signal
import sys
import time
from pathlib import Path

VERSION = "standin"

# seconds each transient takes, so that a table runs for several seconds
TRAN_SECONDS = 0.1

# recorded answers in seconds and coulombs: buf_2's delays and slews at its middle slew and load,
# and its pin charges over 1.8 V, as lib/udspine_cells_tt.lib holds them
ANSWERS = {
    "cell_rise":       1.577149e-10,
    "cell_fall":       1.894686e-10,
    "rise_transition": 7.945446e-11,
    "fall_transition": 4.814318e-11,
    "charge_rise":     -3.457960e-15,
    "charge_fall":     3.456450e-15,
}

MEASURE = re.compile(r"^meas\s+tran\s+([a-z_][a-z0-9_]*)\s", re.I)

# A SIGINT is noted in a file beside this script, and the session carries on as ngspice's
# does. udspine starts ngspice outside the terminal's process group, so the file must not appear.
INTERRUPTED = Path(__file__).with_name("interrupted")


def interrupted(signum, frame):
    with INTERRUPTED.open("a") as note:
        note.write(f"{os.getpid()}\n")


def say(text):
    try:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()
    except BrokenPipeError:
        os._exit(0)


def answer(command):
    words = command.split()
    if not words:
        return
    if words[0] == "echo":
        say(command[len("echo"):].strip())
    elif words[0] == "tran":
        time.sleep(TRAN_SECONDS)
    elif words[0] == "quit":
        os._exit(0)
    elif words[0] == "meas":
        found = MEASURE.match(command)
        name = found.group(1).lower() if found else None
        if name not in ANSWERS:
            say(f"Error: the stand-in holds no answer for {command}")
        else:
            say(f"{name:<20}=  {ANSWERS[name]:.6e} targ=  2.000000e-09 trig=  1.000000e-09")


def main():
    if sys.argv[1:] == ["--version"]:
        say(f"** ngspice-{VERSION} : Circuit level simulation program")
        return
    if sys.argv[1:2] != ["-p"] or len(sys.argv) != 3:
        say(f"Error: the stand-in runs as ngspice -p DECK, not {' '.join(sys.argv[1:])}")
        os._exit(1)
    signal.signal(signal.SIGINT, interrupted)
    title = Path(sys.argv[2]).read_text().split("\n", 1)[0]
    say(f"\nCircuit: {title}\n")
    for count, line in enumerate(iter(sys.stdin.readline, ""), start=1):
        command = line.strip()
        say(f"ngspice {count} -> {command}")
        answer(command)
    say(f"ngspice-{VERSION} done")


if __name__ == "__main__":
    main()
