"""Command line of erinf."""

import argparse
import sys
from pathlib import Path

from . import kit
from .errors import ErinfError

DESIGN_DIR = Path("design/lna")
BUILD = Path("build")


def _layout(args):
    from . import design
    from .layout import run

    kit.check_hbt(args.hbt)
    point = design.load(args.design or DESIGN_DIR / f"{args.cell}.toml")
    out = Path(args.out or BUILD / "gds" / f"{point.cell}.gds")
    run(point, out)
    print(f"wrote {out}")


def _netlist(args):
    from .schematic import netlist

    for path in netlist(args.cell, DESIGN_DIR, Path(args.out)):
        print(f"wrote {path}")


def parser():
    top = argparse.ArgumentParser(prog="erinf", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw a cell's GDS with KLayout")
    layout.add_argument("--cell", default="lna_stage")
    layout.add_argument("--design", help="design point (default design/lna/CELL.toml)")
    layout.add_argument("--hbt", default="npn13G2")
    layout.add_argument("--out", help="GDS to write (default build/gds/CELL.gds)")
    layout.set_defaults(run=_layout)

    netlist = commands.add_parser("netlist", help="write the LVS and simulation views with xschem")
    netlist.add_argument("--cell", default="lna_stage")
    netlist.add_argument("--out", default=str(BUILD / "netlist"))
    netlist.set_defaults(run=_netlist)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.pdk_root()
        args.run(args)
    except ErinfError as err:
        print(f"erinf: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
