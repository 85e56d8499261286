"""Summary and plots of a device sweep."""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import kit, printout  # noqa: E402
from .device_probe import PROBE_HZ  # noqa: E402
from .errors import ErinfError  # noqa: E402

TARGET_OHM = 50.0


def _groups(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row["vce_v"], {}).setdefault(row["nx"], []).append(row)
    for by_nx in groups.values():
        for points in by_nx.values():
            points.sort(key=lambda row: row["jc_ma_um2"])
    return groups


def least_nfmin(rows):
    """The row of least NFmin; of equal ones, the lower current density."""
    if not rows:
        raise ErinfError("no rows to pick the least NFmin from")
    return min(rows, key=lambda row: (row["nfmin_db"], row["jc_ma_um2"]))


def crossings(points, key, target):
    """Current densities where a column crosses target, by interpolation in log JC."""
    found = []
    for low, high in zip(points, points[1:]):
        a, b = low[key] - target, high[key] - target
        if a == 0:
            found.append(low["jc_ma_um2"])
        elif a * b < 0:
            share = a / (a - b)
            log_jc = math.log(low["jc_ma_um2"]) + share * (math.log(high["jc_ma_um2"]) - math.log(low["jc_ma_um2"]))
            found.append(math.exp(log_jc))
    if points and points[-1][key] == target:
        found.append(points[-1]["jc_ma_um2"])
    return found


def interpolate(points, key, jc):
    for low, high in zip(points, points[1:]):
        if low["jc_ma_um2"] <= jc <= high["jc_ma_um2"]:
            share = (math.log(jc) - math.log(low["jc_ma_um2"])) / (math.log(high["jc_ma_um2"]) - math.log(low["jc_ma_um2"]))
            return low[key] + share * (high[key] - low[key])
    return points[0][key]


def summary(rows, sweep, path):
    lines = [
        f"<!-- written by {sweep.command} -->",
        f"# {sweep.hbt} at {sweep.corner}, {sweep.temp:g} C, {sweep.f / 1e9:g} GHz",
        "",
        f"The table `table.csv` holds {len(rows)} bias points. fT and fmax are read at "
        f"{PROBE_HZ / 1e9:g} GHz, where |h21| and the root of Mason's U fall at -20 dB/decade "
        f"(each point's slope from {PROBE_HZ / 2e9:g} to {PROBE_HZ * 2 / 1e9:g} GHz is in the table). "
        f"NFmin, Rn and Zopt are taken at {sweep.f / 1e9:g} GHz and every noise figure is referred to 290 K. "
        "JC is IC over the drawn emitter area Nx x 0.07 x 0.9 um2, and the emitter length in "
        "equation 4.3 is the total drawn length Nx x 0.9 um, because the kit's card scales with Nx "
        "and ignores the PCell's le.",
        "",
        "RB is rbx + 1/gx: the card's extrinsic base resistance at the run's temperature, and the "
        "intrinsic one as ngspice reports it at the operating point (rbi/qb). rb_zin is the real "
        f"part of the input impedance at {sweep.f / 1e9:g} GHz with the collector AC-shorted, less RE, "
        "for comparison.",
    ]
    for vce, by_nx in _groups(rows).items():
        lines += [
            "",
            f"## VCE {vce:g} V",
            "",
            "Each row is the bias point of least NFmin for that Nx. The closed forms are the "
            "thesis' equations 4.1 (full), 4.2 (simplified) and 4.3.",
            "",
            "| " + " | ".join(HEAD) + " |",
            "|---" * len(HEAD) + "|",
        ]
        lines += ["| " + " | ".join(cells) + " |" for cells in best_cells(by_nx)]

        lines += ["", f"Rs,opt of {TARGET_OHM:g} ohm:", ""]
        reached = target_points(by_nx)
        lines += [f"- {point_words(*point)}" for point in reached]
        if reached:
            lines += ["", f"The lowest NFmin with Rs,opt at {TARGET_OHM:g} ohm is {lowest_words(reached)}."]
        else:
            lines.append("- not reached by any Nx in this sweep")
    Path(path).write_text("\n".join(lines) + "\n")


HEAD = ("Nx", "JC (mA/um2)", "IC (mA)", "fT (GHz)", "NFmin (dB)", "Fmin 4.1 (dB)", "Fmin 4.2 (dB)", "Rs,opt (ohm)",
        "Rs,opt 4.3 (ohm)", "RB (ohm)", "peak fT")


def best_cells(by_nx):
    """For each Nx, its point of least NFmin beside the closed forms, and its peak fT."""
    found = []
    for nx, points in sorted(by_nx.items()):
        row = least_nfmin(points)
        peak = max(points, key=lambda point: (point["ft_ghz"], -point["jc_ma_um2"]))
        found.append([
            f"{nx}", f"{row['jc_ma_um2']:.3g}", f"{row['ic_ma']:.3g}", f"{row['ft_ghz']:.0f}",
            f"{row['nfmin_db']:.2f}", f"{row['fmin_full_db']:.2f}", f"{row['fmin_simple_db']:.2f}",
            f"{row['rsopt_ohm']:.1f}", f"{row['rsopt_closed_ohm']:.1f}", f"{row['rb_ohm']:.2f}",
            f"{peak['ft_ghz']:.0f} GHz at {peak['jc_ma_um2']:.3g} mA/um2"])
    return found


def target_points(by_nx):
    """NFmin, Nx and JC wherever Rs,opt crosses TARGET_OHM, by Nx and then JC."""
    found = []
    for nx, points in sorted(by_nx.items()):
        for jc in crossings(points, "rsopt_ohm", TARGET_OHM):
            found.append((interpolate(points, "nfmin_db", jc), nx, jc))
    return found


def point_words(nfmin, nx, jc):
    return f"Nx {nx} at {jc:.3g} mA/um2 ({jc * kit.emitter_area_um2(nx):.3g} mA), NFmin {nfmin:.2f} dB"


def lowest_words(reached):
    nfmin, nx, jc = min(reached)
    return f"{nfmin:.2f} dB, with Nx {nx} at {jc:.3g} mA/um2"


def show(rows, sweep):
    """The summary's tables on the terminal."""
    print(f"{sweep.hbt} at {sweep.corner}, {sweep.temp:g} C, {sweep.f / 1e9:g} GHz: each Nx at its bias point of "
          "least NFmin, noise figures at 290 K")
    print("closed forms: the thesis' equations 4.1 (full Fmin), 4.2 (simplified Fmin) and 4.3 (Rs,opt)")
    for vce, by_nx in _groups(rows).items():
        print(f"VCE {vce:g} V")
        for line in printout.aligned(list(HEAD), best_cells(by_nx)):
            print(f"  {line}")
        reached = target_points(by_nx)
        if not reached:
            print(f"  Rs,opt of {TARGET_OHM:g} ohm: not reached by any Nx in this sweep")
            continue
        print(f"  Rs,opt of {TARGET_OHM:g} ohm:")
        for point in reached:
            print(f"    {point_words(*point)}")
        print(f"  lowest NFmin there: {lowest_words(reached)}")


def plots(rows, sweep, folder):
    # closed forms of "Design of a 60 GHz Low Noise Amplifier in a 0.13 um SiGe BiCMOS Process", section 4.2
    figures = (
        ("ft", "fT (GHz)", (("ft_ghz", "-", None),)),
        ("nfmin", f"NFmin at {sweep.f / 1e9:g} GHz, 290 K (dB)",
         (("nfmin_db", "-", "NFmin, ngspice"), ("fmin_full_db", "--", "Fmin, the thesis' equation 4.1 (full)"),
          ("fmin_simple_db", ":", "Fmin, the thesis' equation 4.2 (simplified)"))),
        ("rsopt", "Rs,opt (ohm)", (("rsopt_ohm", "-", "Rs,opt, ngspice"),
                                   ("rsopt_closed_ohm", "--", "Rs,opt, the thesis' equation 4.3"))),
    )
    for vce, by_nx in _groups(rows).items():
        for name, label, curves in figures:
            figure, axes = plt.subplots(figsize=(7, 4.5))
            colours = plt.cm.viridis([index / max(1, len(by_nx) - 1) for index in range(len(by_nx))])
            for colour, (nx, points) in zip(colours, sorted(by_nx.items())):
                jc = [point["jc_ma_um2"] for point in points]
                for key, style, _ in curves:
                    axes.plot(jc, [point[key] for point in points], style, color=colour,
                              label=f"Nx {nx}" if style == "-" else None)
            # the line styles in the legend, drawn in grey
            if len(curves) > 1:
                for _, style, meaning in curves:
                    axes.plot([], [], style, color="grey", label=meaning)
            axes.set_xscale("log")
            axes.set_xlabel("JC (mA/um2)")
            axes.set_ylabel(label)
            axes.set_title(f"{sweep.hbt}, {sweep.corner}, {sweep.temp:g} C, VCE {vce:g} V", fontsize=9)
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(fontsize=7, ncol=2)
            figure.tight_layout()
            figure.savefig(folder / f"{name}_vce{vce:g}.png", dpi=110)
            plt.close(figure)
