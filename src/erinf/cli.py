"""Command line of erinf."""

import argparse
import math
import sys
from collections import Counter
from importlib import metadata
from pathlib import Path

from . import kit, printout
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


def _band(text):
    words = text.split(":")
    try:
        low, high = (float(word) for word in words)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not LOW:HIGH in Hz") from None
    return (low, high)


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
    from . import design, output
    from .layout import extent_um, readback, run

    kit.check_hbt(args.hbt)
    point = design.load(args.design or DESIGN_DIR / f"{args.cell}.toml")
    out = Path(args.out or BUILD / "gds" / f"{point.cell}.gds")
    with output.files(out.parent, out.name) as stage:
        run(point, stage / out.name)
    width, height = extent_um(out)
    print(f"{point.cell}: {width:.1f} x {height:.1f} um")
    drawn = readback.read(out)
    if drawn:
        rows = [[line.name, f"{line.width:.2f}", f"{line.length:.1f}", f"{point.device(line.name).size['length']:.1f}"]
                for line in drawn]
        for text in printout.aligned(["line", "width (um)", "drawn length (um)", "design length (um)"], rows):
            print(f"  {text}")
        print("no parallel runs of lines closer than the least pitch of their widths")
    print(f"wrote {out}")


def _netlist(args):
    from . import design

    paths = _write_views(args.cell, Path(args.out))
    point = design.load(DESIGN_DIR / f"{args.cell}.toml")
    kinds = Counter(device.kind for device in point.devices)
    shorts = sum(kinds[kind] for kind in design.SHORTS)
    print(f"{point.cell}: ports {', '.join(point.ports)}; both views hold every device of {point.path.name}")
    print(f"  simulation view: {len(point.devices)} devices ("
          + ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items())) + ")")
    print(f"  LVS view: {len(point.devices) - shorts} devices, each line, via and connection a short")
    lines = point.of_kind("line")
    if lines:
        total = sum(line.size["length"] for line in lines)
        print(f"  lines: {len(lines)} of TopMetal2, {total / 1e3:.3f} mm in all, each an RLGC ladder in the "
              "lines file and again in the one cut for the sp_high bench")
    for path in paths:
        print(f"wrote {path}")


def _write_views(cell, out_dir):
    from . import output
    from .schematic import netlist

    with output.files(out_dir, cell) as stage:
        written = netlist(cell, DESIGN_DIR, stage)
    return [out_dir / path.name for path in written]


def _lna_netlist(args, high=False):
    """The LNA's simulation view for check and mc; the default one is written from the committed schematic when
    it or its lines (with high, also those cut for sp_high) are missing."""
    from .lna_bench import lines_for

    netlist = Path(args.netlist)
    if netlist != BUILD / "netlist" / "lna.sim.spice":
        if not netlist.is_file():
            raise ErinfError(f"netlist {netlist} does not exist (erinf netlist --cell lna --out {netlist.parent} "
                             f"writes lna.sim.spice there)")
        return netlist
    missing = args.lines is None and not lines_for(netlist).is_file()
    missing = missing or (high and args.lines_high is None and not lines_for(netlist, True).is_file())
    if not netlist.is_file() or missing:
        print(f"writing the LNA's views into {netlist.parent} from {DESIGN_DIR / 'lna.sch'}, as erinf netlist "
              f"--cell lna does", flush=True)
        _write_views("lna", netlist.parent)
    return netlist


def _schematic(args):
    from . import design, drawing, lna_drawing, render

    if args.cell not in lna_drawing.DRAWINGS:
        raise ErinfError(f"no drawing of {args.cell}; cells drawn: {', '.join(sorted(lna_drawing.DRAWINGS))}")
    schematic = DESIGN_DIR / f"{args.cell}.sch"
    if args.png:
        out = render.png(schematic, Path(args.png), f"erinf schematic --cell {args.cell} --png {args.png}")
        print(f"wrote {out}")
        return
    if args.cell == "lna":
        raise ErinfError("the LNA's schematic is written by erinf size, with its design point")
    point = design.load(DESIGN_DIR / f"{args.cell}.toml")
    staged = schematic.with_suffix(".sch.part")
    drawing.write(lna_drawing.DRAWINGS[args.cell](point, DESIGN_DIR), staged, f"erinf schematic --cell {args.cell}",
                  notes=lna_drawing.NOTES[args.cell], directions=lna_drawing.DIRECTIONS[args.cell])
    staged.replace(schematic)
    print(f"wrote {schematic}")


def _sp(args):
    from . import small_signal
    from .device import command_line

    study = small_signal.Study(bench=Path(args.bench), design_dir=DESIGN_DIR, cell=args.cell,
                               corners=tuple(args.corner), f=args.f, out=Path(args.out),
                               netlist_dir=BUILD / "netlist", workers=args.workers, command=command_line())
    results = small_signal.run(study)
    small_signal.show(results, study)
    for corner in results:
        folder = study.out / f"{study.cell}_{corner}"
        print(f"wrote {folder / 'summary.md'}")


def _size(args):
    from . import size

    request = size.Request(f=args.f, zs=args.zs, stages=args.stages, vcc=args.vcc,
                           design_dir=Path(args.design), device_dir=Path(args.device_dir), out=Path(args.out),
                           match_corner=args.match_corner, workers=args.workers, s22_band=args.s22_band)
    size.run(request)


def _bench(args):
    from . import signoff_bench

    signoff_bench.signoff_run(args.bench)


def _list(kind, unit):
    def parse(text):
        words = [word.strip() for word in text.split(",")]
        if not all(words):
            raise argparse.ArgumentTypeError(f"'{text}' is not a comma list")
        if kind is str:
            return tuple(words)
        try:
            return tuple(float(word) for word in words)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of numbers in {unit}") from None
    return parse


def _check(args):
    from . import check, pool
    from .device import command_line

    corners = tuple(check.CROSSINGS) if args.crossings else args.corners
    out = Path(args.out or BUILD / ("crossings" if args.crossings else "check"))
    request = check.Request(corners=corners, vccs=args.vcc, temps=args.temps, netlist=_lna_netlist(args, True),
                            lines=Path(args.lines) if args.lines else None,
                            lines_high=Path(args.lines_high) if args.lines_high else None, out=out,
                            workers=args.workers, f=args.f, command=command_line(), crossings=args.crossings)
    check.run(request)
    if args.proofs:
        from . import proof

        _, views = check.validate(request)
        proof.run(corners=tuple(args.corners), out=out.with_name(f"{out.name}_proofs"),
                  workers=args.workers or pool.cores(), views=views)


def _mc(args):
    from . import mc
    from .device import command_line

    request = mc.Request(samples=args.n, seed=args.seed, corners=args.corners, vcc=args.vcc,
                         netlist=_lna_netlist(args), lines=Path(args.lines) if args.lines else None,
                         benches=Path(args.benches), out=Path(args.out), workers=args.workers,
                         command=command_line())
    mc.run(request)


def _tline(args):
    from . import bench, tline

    known = bench.corners()
    if args.corner not in known:
        raise ErinfError(f"unknown corner {args.corner}; known: {', '.join(sorted(known))}")
    s = tline.stack()
    w, length = args.w * 1e-6, args.length * 1e-6
    line = tline.figures(w, args.f, args.temp, s, cover=not args.no_cover)
    theta = line.beta * length
    alpha_db = line.alpha * 20 / math.log(10)
    rows = [
        ("width", f"{args.w:g} um"),
        ("length", f"{args.length:g} um"),
        ("frequency", f"{args.f / 1e9:g} GHz"),
        ("temperature", f"{args.temp:g} C"),
        ("Z0", f"{line.z0:.2f} ohm"),
        ("effective permittivity", f"{line.eps_phase:.3f} from the phase constant, as a measured line gives it "
                                   f"({line.eps_eff:.3f} from C' alone)"),
        ("L'", f"{line.l * 1e9:.1f} nH/m (air-filled line; {line.l_int * 1e9:.1f} nH/m more inside the metals)"),
        ("C'", f"{line.c * 1e12:.1f} pF/m"),
        ("R'", f"{line.r:.0f} ohm/m ({line.r * length:.3f} ohm over the length; {line.r - line.r_smooth:.0f} "
               f"ohm/m of it the metals' roughness of {tline.ROUGHNESS * 1e6:g} um rms)"),
        ("G'", f"{line.g:.3g} S/m (the oxide's stated loss tangent of {tline.LOSS_TANGENT:g})"),
        ("attenuation", f"{alpha_db / 1e3:.3f} dB/mm ({alpha_db * length:.3f} dB over the length)"),
        ("electrical length", f"{math.degrees(theta):.1f} degrees ({theta:.3f} rad)"),
        ("least pitch", f"{tline.least_pitch(w, s=s) * 1e6:.1f} um between centres of parallel runs "
                        f"({tline.MAX_SHARE:.0%} of L')"),
    ]
    print(f"TopMetal2 over Metal1, stack from {s.source}")
    for name, value in rows:
        print(f"{name:24s}{value}")
    if args.no_cover:
        print("note: without the cover of oxide and nitride over the strip (plain Hammerstad and Jensen)")
    if args.corner != "typ":
        print(f"note: the kit gives its stack at the typical corner only, so corner {args.corner} changes "
              f"no figure here; only the temperature of {args.temp:g} C does")


def _corner_words():
    """The known corners with their temperatures, for the help of every option that takes a corner."""
    from . import bench

    try:
        known = bench.corners()
    except ErinfError as err:
        return f"the corners can't be read: {err}"
    words = [f"{name} ({corner['temp']:g} C)" for name, corner in known.items()]
    return ", ".join(words[:-1]) + " or " + words[-1] if len(words) > 1 else words[0]


def parser():
    corners = _corner_words()
    top = argparse.ArgumentParser(prog="erinf", description=__doc__)
    top.add_argument("--version", action="version", version=f"%(prog)s {metadata.version('erinf')}",
                     help="print the version and stop")
    commands = top.add_subparsers(dest="command", required=True)

    device = commands.add_parser("device", help="characterise the HBT against current density")
    mode = device.add_mutually_exclusive_group()
    mode.add_argument("--jc-sweep", action="store_true",
                      help="sweep current density for each Nx and VCE (the default)")
    mode.add_argument("--bias-drift", action="store_true",
                      help="Q1's collector current over 0 to 100 C with the bandgap's RBGP, RBGA and "
                           "RBGB of rppd, rsil and rhigh")
    device.add_argument("--hbt", default="npn13G2", help="HBT of the kit (default %(default)s)")
    device.add_argument("--f", type=float, default=60e9, help="design frequency in Hz (default 60e9)")
    device.add_argument("--nx", type=int, nargs="+", default=list(range(1, 11)),
                        help="emitter counts Nx, each 1 to 10 (default 1 to 10)")
    device.add_argument("--vce", type=float, nargs="+", default=[0.55, 0.83],
                        help="VCE in V (default 0.55 and 0.83: the lower and the cascode device of lna_stage)")
    bias = device.add_mutually_exclusive_group()
    bias.add_argument("--jc", type=_range, default=(1.0, 40.0, 16),
                      help="current density LOW:HIGH:POINTS in mA/um2, log-spaced (default 1:40:16)")
    bias.add_argument("--vbe", type=_range, help="VBE LOW:HIGH:POINTS in V, evenly spaced, in place of --jc")
    device.add_argument("--corner", default="typ", help=f"corner: {corners}; default %(default)s")
    device.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    device.add_argument("--design", default=str(DESIGN_DIR / "lna.toml"),
                        help="design point whose bandgap and stage 1 --bias-drift takes (default %(default)s)")
    device.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    device.add_argument("--out", default=str(BUILD / "device"), help="output folder (default %(default)s)")
    device.set_defaults(run=_device)

    layout = commands.add_parser("layout", help="draw a cell's GDS with KLayout")
    layout.add_argument("--cell", default="lna_stage",
                        help="cell to draw (default lna_stage; the LNA is not drawn yet)")
    layout.add_argument("--design", help="design point (default design/lna/CELL.toml)")
    layout.add_argument("--hbt", default="npn13G2", help="HBT of the kit (default %(default)s)")
    layout.add_argument("--out", help="GDS to write (default build/gds/CELL.gds)")
    layout.set_defaults(run=_layout)

    line = commands.add_parser("tline", help="Z0, permittivity, L', C', R', G' and loss of a TopMetal2 line")
    line.add_argument("--w", type=float, default=10.0, help="width in um (default %(default)g)")
    line.add_argument("--length", type=float, default=100.0, help="centreline length in um (default %(default)g)")
    line.add_argument("--f", type=float, default=60e9, help="frequency in Hz (default 60e9)")
    line.add_argument("--temp", type=float, default=27.0, help="temperature in C (default %(default)g)")
    line.add_argument("--corner", default="typ",
                      help=f"corner, for the record, since the kit gives the stack at typ only: {corners}; "
                           "default %(default)s")
    line.add_argument("--no-cover", action="store_true", help="leave out the oxide and nitride over the strip")
    line.set_defaults(run=_tline)

    sizing = commands.add_parser("size", help="size the LNA and write its design point, schematic and benches")
    sizing.add_argument("--f", type=float, default=60e9, help="design frequency in Hz (default 60e9)")
    sizing.add_argument("--zs", type=float, default=50.0,
                        help="source and load impedance in ohm (default %(default)g)")
    sizing.add_argument("--stages", type=int, default=2,
                        help="number of cascode stages; only 2 is sized (default %(default)s)")
    sizing.add_argument("--vcc", type=float, default=1.5, help="supply in V (default %(default)g)")
    sizing.add_argument("--match-corner", default="slow",
                        help=f"corner the networks are matched at: {corners}; default %(default)s")
    sizing.add_argument("--s22-band", type=_band, metavar="LOW:HIGH",
                        help="band LOW:HIGH in Hz over which the largest S22 is judged, inside 1 to 110 GHz "
                             "(default f x 57/60 to f x 66/60, which is 57 to 66 GHz at 60 GHz)")
    sizing.add_argument("--design", default=str(DESIGN_DIR),
                        help="folder the design is written to (default %(default)s)")
    sizing.add_argument("--device-dir", default=str(BUILD / "device"),
                        help="folder of the device tables (default %(default)s)")
    sizing.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    sizing.add_argument("--out", default=str(BUILD / "size"),
                        help="folder of the runs and plots (default %(default)s)")
    sizing.set_defaults(run=_size)

    benches = commands.add_parser("bench", help="a bench of the LNA as signoff runs it (sp, sp_high, dc or ring)")
    benches.add_argument("bench", choices=("sp", "sp_high", "dc", "ring"),
                         help="the bench: sp (S-parameters, noise and stability from 1 to 110 GHz), sp_high "
                              "(stability from 110 GHz to the devices' fmax), dc (power, currents and VCEs) "
                              "or ring (start-up and ringing)")
    benches.set_defaults(run=_bench)

    checks = commands.add_parser("check", help="the LNA's sp, sp_high, dc, noise and start-up benches at every "
                                               "corner, supply and temperature")
    checks.add_argument("--corners", type=_list(str, ""), default=("typ", "fast", "slow"),
                        help=f"comma list of corners out of {corners}; default typ,fast,slow")
    checks.add_argument("--vcc", type=_list(float, "V"), default=(1.35, 1.5),
                        help="comma list of supplies in V (default 1.35,1.5)")
    checks.add_argument("--temps", type=_list(float, "C"), default=(0.0, 25.0, 50.0, 75.0, 100.0),
                        help="comma list of temperatures in C (default 0,25,50,75,100)")
    checks.add_argument("--netlist", default=str(BUILD / "netlist" / "lna.sim.spice"),
                        help="netlist of the LNA (default build/netlist/lna.sim.spice, the simulation view)")
    checks.add_argument("--lines", help="the lines' ladders (default NAME.lines.spice beside NAME.sim.spice)")
    checks.add_argument("--lines-high", help="the lines' ladders cut for the sp_high bench (default "
                                             "NAME.lines_high.spice beside NAME.sim.spice)")
    checks.add_argument("--f", type=float, default=60e9, help="design frequency in Hz (default 60e9)")
    checks.add_argument("--workers", type=int, help="parallel ngspice runs, at most the cores (default: the cores)")
    checks.add_argument("--out", help="output folder (default build/check, or build/crossings with --crossings)")
    checks.add_argument("--crossings", action="store_true",
                        help="run the crossings outside the corners instead (slow at 0 C, fast at 100 C, the "
                             "passives at one extreme against the HBT at the other, cold and hot) and judge them "
                             "against the rows at each supply; --corners and --temps are then not used")
    checks.add_argument("--proofs", action="store_true",
                        help="then compare the cascade of the tool's two-port models with ngspice and the Friis "
                             "sum with .noise at each corner asked for, at its own temperature and 1.5 V, and "
                             "print the FOM at typ")
    checks.set_defaults(run=_check)

    mismatch = commands.add_parser("mc", help="the LNA's yield over mismatch samples at each corner of the yield row")
    mismatch.add_argument("--n", type=int, default=40, help="samples at each corner (default %(default)s)")
    mismatch.add_argument("--seed", type=int, default=7, help="base seed of the samples (default %(default)s)")
    mismatch.add_argument("--corners", type=_list(str, ""),
                          help=f"comma list of corners out of {corners}; default the yield row's, "
                               "typ,fast,slow")
    mismatch.add_argument("--vcc", type=float, help="supply in V (default: the yield row's, 1.35)")
    mismatch.add_argument("--netlist", default=str(BUILD / "netlist" / "lna.sim.spice"),
                          help="netlist of the LNA (default build/netlist/lna.sim.spice, the simulation view)")
    mismatch.add_argument("--lines", help="the lines' ladders (default NAME.lines.spice beside NAME.sim.spice)")
    mismatch.add_argument("--benches", default=str(DESIGN_DIR / "benches"),
                          help="folder of the LNA's benches lna_sp.sp and lna_dc.sp (default design/lna/benches)")
    mismatch.add_argument("--workers", type=int, help="parallel ngspice runs, at most the cores (default: the cores)")
    mismatch.add_argument("--out", default=str(BUILD / "mc"), help="output folder (default build/mc)")
    mismatch.set_defaults(run=_mc)

    netlist = commands.add_parser("netlist", help="write the LVS and simulation views with xschem")
    netlist.add_argument("--cell", default="lna_stage",
                         help="cell whose schematic design/lna/CELL.sch is netlisted (default %(default)s)")
    netlist.add_argument("--out", default=str(BUILD / "netlist"), help="output folder (default %(default)s)")
    netlist.set_defaults(run=_netlist)

    drawn = commands.add_parser("schematic", help="draw a cell's xschem schematic from its design point, or render "
                                                   "the committed one to PNG")
    drawn.add_argument("--cell", default="lna_stage",
                       help="lna_stage or lna (default lna_stage); erinf size writes lna's schematic")
    drawn.add_argument("--png", help="render design/lna/CELL.sch to this PNG file instead of writing the schematic")
    drawn.set_defaults(run=_schematic)

    sp = commands.add_parser("sp", help="S-parameters and noise of a cell at one frequency, per corner")
    sp.add_argument("--cell", default="lna_stage", help="cell placed by the bench (default %(default)s)")
    sp.add_argument("--bench", default=str(DESIGN_DIR / "benches" / "stage_sp.sp"),
                    help="bench deck (default %(default)s)")
    sp.add_argument("--corner", nargs="+", default=["typ"],
                    help=f"one or more corners out of {corners}; default typ")
    sp.add_argument("--f", type=float, default=60e9, help="frequency in Hz (default 60e9)")
    sp.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    sp.add_argument("--out", default=str(BUILD / "sp"), help="output folder (default %(default)s)")
    sp.set_defaults(run=_sp)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.pdk_root()
        args.run(args)
    except ErinfError as err:
        print(f"erinf: error: {err}", file=sys.stderr)
        return 1
    except OSError as err:
        # outside the staging, such as a full disk: one line naming the path, no traceback
        where = f"{err.filename}: " if err.filename else ""
        print(f"erinf: error: {where}{err.strerror or err}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("erinf: interrupted; earlier outputs are left as they were", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
