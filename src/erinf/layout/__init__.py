"""Layout of erinf's cells, drawn by KLayout with the kit's PCells."""

import json
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from ..errors import ErinfError

HERE = Path(__file__).resolve().parent
SCRIPTS = {"lna_stage": HERE / "stage.py"}
MINUTES = 5


def run(point, out_gds):
    """Draw point's cell into out_gds with `klayout -zz -r`."""
    script = SCRIPTS.get(point.cell)
    if script is None:
        raise ErinfError(f"no layout generator for cell {point.cell}; there is one for {', '.join(SCRIPTS)}")
    if shutil.which("klayout") is None:
        raise ErinfError("klayout is not on PATH")
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out_gds.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "point.json"
        spec.write_text(json.dumps(_as_json(point)))
        argv = ["klayout", "-zz", "-r", str(script), "-rd", f"point={spec}", "-rd", f"out={out_gds.resolve()}",
                "-rd", f"source={HERE.parent.parent}"]
        try:
            done = subprocess.run(argv, env=kit.klayout_env(), capture_output=True, text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ErinfError(f"klayout took more than {MINUTES} minutes on {point.cell}") from None
    if done.returncode != 0 or not out_gds.is_file():
        raise ErinfError(f"klayout wrote no layout of {point.cell}: {_complaint(done)}")
    check_pitches(out_gds)


def extent_um(gds):
    """Width and height of the top cell of gds in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def check_pitches(gds):
    """Fail on parallel runs of lines in gds that lie closer than the line model's least pitch."""
    from .pitch import gds_pitch_faults

    faults = gds_pitch_faults(gds)
    if faults:
        pairs = "; ".join(f"{a} and {b} with edges {gap:g} um apart" for a, b, gap in faults)
        raise ErinfError(f"{gds} has parallel runs closer than the least pitch of their widths "
                         f"(3% of L'): {pairs}")


def _as_json(point):
    devices = [{"kind": d.kind, "name": d.name, "nodes": d.nodes, "size": d.size, "extra": d.extra} for d in point.devices]
    return {"cell": point.cell, "ports": point.ports, "devices": devices}


def _complaint(done):
    lines = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
    errors = [line for line in lines if "Error" in line or "error" in line]
    return (errors or lines or [f"exit code {done.returncode}"])[-1]
