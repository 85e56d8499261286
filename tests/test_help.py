"""Every option of every erinf command has help with its unit and default, and erinf --version answers."""

import argparse
import os
import re
import subprocess
import sys
from importlib import metadata

import pytest

from erinf import bench, cli

from conftest import ROOT

UNITS = re.compile(r"\b(Hz|GHz|V|C|ohm|um|mA/um2)\b")


def options():
    """(command, option) for every option of every subcommand, and the option's action."""
    commands = next(action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))
    found = {}
    for name, command in commands.choices.items():
        for action in command._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            found[(name, action.option_strings[0] if action.option_strings else action.dest)] = action
    return found


OPTIONS = options()


def test_every_command_is_walked():
    assert {command for command, _ in OPTIONS} == {"device", "layout", "tline", "size", "bench", "check", "mc",
                                                   "netlist", "schematic", "sp"}


@pytest.mark.parametrize("key", sorted(OPTIONS), ids=" ".join)
def test_option_has_help_with_its_default(key):
    action = OPTIONS[key]
    assert action.help and action.help is not argparse.SUPPRESS, f"{' '.join(key)} has no help"
    flag = isinstance(action, (argparse._StoreTrueAction, argparse._StoreFalseAction))
    if action.default is not None and not flag:
        assert "default" in action.help, f"{' '.join(key)} has a default its help does not give"


def takes_numbers(action):
    """A float, a LOW:HIGH:POINTS range or a comma list of floats."""
    if action.type in (float, cli._range):
        return True
    return any(cell.cell_contents is float for cell in getattr(action.type, "__closure__", None) or ())


@pytest.mark.parametrize("key", sorted(key for key, action in OPTIONS.items() if takes_numbers(action)), ids=" ".join)
def test_number_option_states_its_unit(key):
    assert UNITS.search(OPTIONS[key].help), f"{' '.join(key)} gives no unit"


@pytest.mark.parametrize("key", sorted(key for key in OPTIONS if "corner" in key[1]), ids=" ".join)
def test_corner_option_lists_every_corner(key):
    help_text = OPTIONS[key].help
    for name, corner in bench.corners().items():
        assert f"{name} ({corner['temp']:g} C)" in help_text, f"{' '.join(key)} does not name {name}"


def test_every_command_takes_its_corner_options_into_the_help():
    assert {command for command, option in OPTIONS if "corner" in option} == {"device", "tline", "size", "check",
                                                                               "mc", "sp"}


@pytest.mark.parametrize("command", ["device", "layout", "tline", "size", "bench", "check", "mc", "netlist", "sp"])
def test_help_renders(command):
    done = subprocess.run([sys.executable, "-m", "erinf.cli", command, "--help"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: erinf {command}")


def test_unreadable_corners_are_said_in_the_help(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "LIMITS", tmp_path / "absent.toml")
    monkeypatch.setattr(bench, "CONFIG", tmp_path / "absent.toml")
    assert cli._corner_words().startswith("the corners can't be read: can't read corners from")


def test_version_is_the_package_version():
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "--version"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"erinf {metadata.version('erinf')}\n"


def test_version_needs_no_kit():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "--version"], cwd=ROOT, capture_output=True, text=True,
                          env=env)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("erinf ")
