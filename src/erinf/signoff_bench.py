"""erinf bench NAME: one of the LNA's benches as signoff runs it, in signoff's folder and on its header."""

import os
from pathlib import Path

from . import mc, ring, stability
from .errors import ErinfError
from .lna_bench import BENCHES, HIGH_NAMES, Views, check_handed, dc_figures, sp_figures, sp_high_figures


def signoff_header():
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise ErinfError("SIGNOFF_HEADER is not set; this command is run by signoff")
    path = Path(header)
    if not path.is_file():
        raise ErinfError(f"$SIGNOFF_HEADER {path} does not exist")
    return f".include {path.resolve()}\n"


def signoff_run(which):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise ErinfError(f"{name} is not set; this command is run by signoff")
    views = Views.built()
    check_handed(os.environ["SIGNOFF_NETLIST"], views)
    simulated = views
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = signoff_header()
    asked = mc.signoff_yield(os.environ, os.environ["SIGNOFF_HEADER"])
    if asked is not None and which != "sp":
        raise ErinfError(f"bench {which} has no yield figure; the yield row is the sp bench's")
    if which == "sp":
        if asked is not None:
            die, lines = mc.read_lines(views).write(asked.seed, folder, "erinf bench sp")
            simulated = Views(views.sim, lines, views.lvs)
            print(f"* lines of seed {asked.seed}: {die.words()}")
        figures = sp_figures(folder / "sp", header, simulated, float(os.environ["SIGNOFF_TEMP"]))
        names = ("s21_db", "s11_db", "nf_db", "nf_circuit_db", "s22_max_db", "k_min", "k_min_ghz",
                 "b1_min", "b1_min_ghz")
    elif which == "sp_high":
        simulated = views.above()
        figures = sp_high_figures(folder / "sp_high", header, views)
        names = HIGH_NAMES
        print(f"* {figures['stability_points']} points from {stability.BAND_TOP_HZ / 1e9:g} to "
              f"{stability.F_HIGH / 1e9:g} GHz with {figures['windows']} windows refined, run time "
              f"{figures['run_s']:.1f} s")
    elif which == "dc":
        figures = dc_figures(folder / "dc", header, views)
        names = [name for name in figures if not name.endswith("_device")]
    elif which == "ring":
        figures = ring.figures(folder / "ring", header, views, BENCHES / "lna_ring.sp")
        names = ["ring_ratio", *sorted(name for name in figures if name.startswith("ring_ratio_"))]
        for row in figures["rows"]:
            print(f"* {row}")
        print(f"* largest: {figures['ring_event']} at {figures['ring_node']}, "
              f"{figures['run_s']:.0f} s in ngspice")
    else:
        raise ErinfError(f"unknown bench {which}; the LNA has sp, sp_high, dc and ring")
    print(f"* simulated: the schematic's simulation view {simulated.sim.name} with {simulated.lines.name}")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    if asked is not None:
        passed = mc.passes(figures["s21_db"], figures["nf_db"], asked.s21_min_db, asked.nf_max_db)
        figures["yield_pass"] = int(passed)
        print(f"yield_pass = {figures['yield_pass']}")
    return figures
