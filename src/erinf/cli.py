"""Command line of erinf."""

import argparse
import sys
from pathlib import Path

from . import kit
from .errors import ErinfError

DESIGN_DIR = Path("design/lna")
BUILD = Path("build")


def _device(args):
    from . import device

    if args.bias_drift:
        from . import drift

        folder = drift.run(drift.Study(design=Path(args.design), corner=args.corner,
                                       out=Path(args.out) / "bias_drift", workers=args.workers,
                                       command=device.command_line()))
        print(f"wrote {folder}")
        return
    sweep = device.Sweep(hbt=args.hbt, nx=tuple(args.nx), vce=tuple(args.vce), corner=args.corner,
                         temp=args.temp, f=args.f, jc=args.jc, vbe=args.vbe, out=Path(args.out),
                         workers=args.workers, command=device.command_line())
    if sweep.vbe is not None:
        sweep.jc = None
    folder = device.run(sweep)
    print(f"wrote {folder}")


def _range(text):
    words = text.split(":")
    try:
        low, high, count = float(words[0]), float(words[1]), int(words[2])
    except (IndexError, ValueError):
        raise argparse.ArgumentTypeError(f"'{text}' is not LOW:HIGH:POINTS") from None
    if len(words) != 3:
        raise argparse.ArgumentTypeError(f"'{text}' is not LOW:HIGH:POINTS")
    return (low, high, count)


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

    device = commands.add_parser("device", help="characterise the HBT against current density")
    mode = device.add_mutually_exclusive_group()
    mode.add_argument("--jc-sweep", action="store_true",
                      help="sweep current density for each Nx and VCE (the default)")
    mode.add_argument("--bias-drift", action="store_true",
                      help="collector current of the mirror-biased stage over 0 to 100 C for "
                           "rppd, rsil and rhigh reference resistors")
    device.add_argument("--hbt", default="npn13G2")
    device.add_argument("--f", type=float, default=60e9, help="design frequency in Hz")
    device.add_argument("--nx", type=int, nargs="+", default=list(range(1, 11)))
    device.add_argument("--vce", type=float, nargs="+", default=[0.55, 0.83],
                        help="VCE in V (default: the lower and the cascode device of lna_stage)")
    bias = device.add_mutually_exclusive_group()
    bias.add_argument("--jc", type=_range, default=(1.0, 40.0, 16),
                      help="current density LOW:HIGH:POINTS in mA/um2, log-spaced (default 1:40:16)")
    bias.add_argument("--vbe", type=_range, help="VBE LOW:HIGH:POINTS in V, evenly spaced")
    device.add_argument("--corner", default="typ")
    device.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    device.add_argument("--design", default=str(DESIGN_DIR / "lna_stage.toml"),
                        help="design point whose mirror --bias-drift takes")
    device.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    device.add_argument("--out", default=str(BUILD / "device"))
    device.set_defaults(run=_device)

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
