import os
import shutil
import subprocess

import pytest

from conftest import ROOT, need

# make builds the device tables, the design, the netlists and the layout; the fast tests follow. Generous,
# because CI runs this on two cores beside nothing else, and a count of seconds here only stops a hung run.
MAKE_S = 1800
TESTS_S = 1800


@pytest.mark.slow
def test_fresh_clone_builds_and_passes_its_fast_tests_in_an_empty_environment(tmp_path):
    need("git")
    need("make")
    clone = tmp_path / "erinf"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True, timeout=300)
    # only what the issue allows: HOME (the caller's, so pip finds the wheels it already has), PATH and PDK_ROOT
    env = {"HOME": os.environ["HOME"], "PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}

    made = subprocess.run(["make"], cwd=clone, env=env, capture_output=True, text=True, timeout=MAKE_S)
    assert made.returncode == 0, made.stdout[-3000:] + made.stderr[-3000:]
    for built in ("build/netlist/lna.sim.spice", "build/netlist/lna_stage.lvs.spice", "build/gds/lna_stage.gds"):
        assert (clone / built).is_file(), built

    tested = subprocess.run([str(clone / ".venv" / "bin" / "python"), "-m", "pytest", "-q", "-x", "-m", "not slow",
                             "-p", "no:cacheprovider"], cwd=clone, env=env, capture_output=True, text=True,
                            timeout=TESTS_S)
    assert tested.returncode == 0, tested.stdout[-3000:] + tested.stderr[-3000:]
    assert " passed" in tested.stdout.splitlines()[-1]
    shutil.rmtree(clone / ".venv", ignore_errors=True)
