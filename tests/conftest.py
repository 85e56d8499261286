import os
import shutil
import stat
from pathlib import Path

import pytest

from erinf import lna_bench

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root():
    return ROOT


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT is not set")


def hand_views(folder, body):
    """Views of a hand-written LNA subcircuit with the given body and no lines."""
    sim = folder / "lna.sim.spice"
    sim.write_text(f".subckt lna RFIN RFOUT VCC GND\n{body}\n.ends\n")
    lines = folder / "lna.lines.spice"
    lines.write_text("* no lines\n")
    return lna_bench.Views(sim, lines, folder / "lna.lvs.spice")


def fake_ngspice(folder, body):
    """An ngspice first on PATH that runs the given shell lines; returns the PATH that finds it."""
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"
