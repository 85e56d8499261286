"""The LVS and simulation views of a cell, written by xschem from its schematic."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit
from .errors import ErinfError

TIMEOUT_S = 120
# LVS view: each line instance (lvs_ignore=short) is dropped and its two nets joined
VIEWS = {
    "lvs": "set lvs_ignore 1",
    "sim": "set lvs_ignore 0",
}
# xschem exits 0 when a symbol is missing, and says so only in its log and the netlist
MISSING_SYMBOL = re.compile(r"Symbol not found: (\S+)")


def netlist(cell, design_dir, out_dir=Path("build/netlist")) -> list:
    design_dir = Path(design_dir).resolve()
    out_dir = Path(out_dir)
    schematic = design_dir / f"{cell}.sch"
    if not schematic.is_file():
        raise ErinfError(f"schematic {schematic} does not exist")
    rcfile = kit.kit_dir() / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise ErinfError(f"the kit has no xschemrc at {rcfile}")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise ErinfError("xschem is not on PATH")

    out_dir.mkdir(parents=True, exist_ok=True)
    for view in VIEWS:
        for suffix in ("spice", "log"):
            (out_dir / f"{cell}.{view}.{suffix}").unlink(missing_ok=True)
    env = _environment(design_dir)
    return [_run(xschem, rcfile, schematic, cell, view, setting, out_dir, env)
            for view, setting in VIEWS.items()]


def _environment(design_dir):
    home = os.environ.get("HOME")
    if not home:
        raise ErinfError("HOME is not set; xschem keeps its settings in $HOME/.xschem")
    Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    # The kit's xschemrc sources the files of the kit named by $PDK.
    env["PDK"] = kit.KIT
    env["XSCHEM_USER_LIBRARY_PATH"] = str(design_dir)
    return env


def _run(xschem, rcfile, schematic, cell, view, setting, out_dir, env):
    path = out_dir / f"{cell}.{view}.spice"
    log = out_dir / f"{cell}.{view}.log"
    # top_is_subckt: otherwise the cell's .subckt and .ends are written as comments
    command = [
        xschem, "-n", "-s", "-q", "-x", "--no_readline",
        "--rcfile", str(rcfile),
        "--tcl", f"set undo_type memory; set top_is_subckt 1; {setting}",
        "-o", str(out_dir.resolve()), "-N", path.name, "-l", str(log.resolve()),
        str(schematic),
    ]
    try:
        done = subprocess.run(command, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ErinfError(f"xschem took over {TIMEOUT_S} s on the {view} view of {cell}") from None

    messages = "\n".join(part for part in (done.stdout, done.stderr,
                                           log.read_text() if log.is_file() else "") if part)
    if done.returncode != 0:
        raise ErinfError(f"xschem failed on the {view} view of {cell} "
                         f"(exit {done.returncode}); see {log}\n{_diagnostics(messages)}")
    if not path.is_file():
        raise ErinfError(f"xschem wrote no {view} view of {cell} ({path} is missing); see {log}")
    text = path.read_text()
    missing = sorted(set(MISSING_SYMBOL.findall(messages)))
    if missing or "IS MISSING" in text:
        raise ErinfError(f"the {view} view of {cell} lacks symbol(s) "
                         f"{', '.join(missing) or '(unnamed)'}; see {log}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
        raise ErinfError(f"{path} has no .subckt {cell}")
    return path


def _diagnostics(messages):
    lines = [line for line in messages.splitlines() if re.search(r"error|warning", line, re.I)]
    return "\n".join(lines[:20])
