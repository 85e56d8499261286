import os
import subprocess
import sys

import pytest

from erinf import design, kit
from erinf.errors import ErinfError

from conftest import ROOT


def erinf(*args, env=None):
    return subprocess.run([sys.executable, "-m", "erinf.cli", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_unknown_hbt_stops_the_command():
    done = erinf("layout", "--cell", "lna_stage", "--hbt", "nokit", "--out", os.devnull)
    assert done.returncode != 0
    assert "unknown HBT 'nokit'" in done.stderr


def test_missing_pdk_root_stops_the_command():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = erinf("netlist", env=env)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_pdk_root_without_the_kit_stops_the_command(tmp_path):
    done = erinf("netlist", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert done.returncode != 0
    assert "has no ihp-sg13g2 folder" in done.stderr


@pytest.mark.parametrize("nx", [0, 11, 4.5, "9"])
def test_emitter_count_outside_the_model_is_refused(nx):
    with pytest.raises(ErinfError, match="outside 1 to 10"):
        kit.check_nx(nx)


def test_the_design_point_loads():
    point = design.load(ROOT / "design" / "lna" / "lna_stage.toml")
    assert point.cell == "lna_stage"
    assert point.device("Q1").size["nx"] == 9


GARBLED = {
    "not toml": "cell = lna_stage\n[[[",
    "no cell": 'ports = ["IN"]\n[hbt.Q1]\nnx = 9\nnodes = { c = "IN", b = "B", e = "E", bn = "GND" }\n',
    "missing terminal": 'cell = "x"\nports = ["IN"]\n[hbt.Q1]\nnx = 9\nnodes = { c = "IN", b = "B", e = "E" }\n',
    "negative width": 'cell = "x"\nports = ["IN"]\n[capacitor.C1]\nw = -3\nl = 3\nnodes = { plus = "IN", minus = "GND" }\n',
    "half emitter": 'cell = "x"\nports = ["IN"]\n[hbt.Q1]\nnx = 4.5\nnodes = { c = "IN", b = "B", e = "E", bn = "GND" }\n',
    "unknown section": 'cell = "x"\nports = ["IN"]\n[inductor.L1]\nw = 1\n',
    "port on no device": 'cell = "x"\nports = ["OUT"]\n[capacitor.C1]\nw = 3\nl = 3\nnodes = { plus = "IN", minus = "GND" }\n',
    "truncated": 'cell = "x"\nports = ["IN"]\n[capacitor.C1]\nw = 3\nl = 3\nnodes = { plus = "IN", min',
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_design_point_is_refused(case, tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(GARBLED[case])
    with pytest.raises(ErinfError):
        design.load(path)


def test_garbled_design_point_stops_the_command(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(GARBLED["truncated"])
    done = erinf("layout", "--design", str(path), "--out", os.devnull)
    assert done.returncode != 0
    assert "not valid TOML" in done.stderr


def test_missing_design_point_stops_the_command(tmp_path):
    done = erinf("layout", "--design", str(tmp_path / "absent.toml"), "--out", os.devnull)
    assert done.returncode != 0
    assert "does not exist" in done.stderr
