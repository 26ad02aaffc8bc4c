# ------------------------------------------------------------------------------
# test_cli.py  command-line options, help and refusals
# ------------------------------------------------------------------------------

import argparse

import pytest
from conftest import ROOT

from udspine import cli, wire
from udspine.wire import SpineError


def _options(command, path=("udspine",)):
    for action in command._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, child in action.choices.items():
                yield from _options(child, path + (name,))
        elif not isinstance(action, argparse._HelpAction):
            yield path, action


def test_every_option_has_help_with_its_default():
    found = list(_options(cli.parser()))
    assert len(found) > 60
    for path, action in found:
        where = f"{' '.join(path)} {'/'.join(action.option_strings) or action.dest}"
        assert action.help, f"{where} has no help"
        if action.option_strings and not action.required:
            assert "default" in action.help, f"{where} gives no default"


@pytest.mark.parametrize("option, word", [("--width", " um"), ("--lead", " um"), ("--miller", "Miller factor"),
                                          ("--jobs", "workers")])
def test_options_name_their_unit(option, word):
    command = "lib" if option == "--jobs" else "spine"
    help_text = next(action.help for path, action in _options(cli.parser())
                     if path == ("udspine", command) and option in action.option_strings)
    assert word in help_text


@pytest.mark.parametrize("argv, message", [
    (["lib", "--jobs", "0"], "udspine: --jobs must be 1 or more, got 0"),
    (["lib", "--jobs", "-1"], "udspine: --jobs must be 1 or more, got -1"),
    (["check", "macro", "--jobs", "0"], "udspine: --jobs must be 1 or more, got 0"),
    (["spine", "--miller", "-1"], "udspine: --miller must be 0 or more, got -1"),
    (["spine", "--miller", "-1", "--neighbours"], "udspine: --miller must be 0 or more, got -1"),
    (["spine", "--miller", "nan", "--neighbours"], "udspine: --miller must be 0 or more, got nan"),
])
def test_counts_and_factors_out_of_range_give_one_line(tmp_path, capsys, argv, message):
    assert cli.main(["--root", str(tmp_path), *argv]) != 0
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [message]
    assert captured.out == ""
    assert not (tmp_path / "build").exists()


def test_least_counts_and_factors_are_taken():
    for argv in (["lib", "--jobs", "1"], ["spine", "--miller", "0"], ["spine", "--miller", "0", "--neighbours"]):
        assert cli.refusal(cli.parser().parse_args(argv)) is None


@pytest.mark.parametrize("neighbours", [False, True])
def test_hand_model_refuses_a_negative_miller_factor(kit, neighbours):
    described = wire.describe(kit, "met2", 0.14, "sky130_fd_sc_hd__dfrtp_1", 8, neighbours,
                              "sky130_fd_sc_hd__clkbuf_8", 0.0)
    hand = wire.HandModel(kit, described, ROOT)
    assert hand.spine_farad(0.0) > 0
    with pytest.raises(SpineError, match="Miller factor must be 0 or more, got -0.01"):
        hand.network("pi", 1, -0.01)
