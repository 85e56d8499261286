"""The LNA's stability with its ground returns and its stub decoupling made worse, on a copy of its simulation view.

The copy doubles the inductance of every via stack and every transistor's connection in the lines file, and in
the lines file cut for the sp_high bench where the views have one. Each named decoupling capacitor then gets an
inductor between its bottom plate and its via stack, equal to its own series inductance from the kit's model at the
corner plus its via's as drawn, so with both changes that via's inductance is counted three times. Either change
can be left out, and the sp and sp_high benches run on the copy as on the view it came from.
"""

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import lna_bench, networks, schematic
from .errors import ErinfError

STUB_DECOUPLING = ("CDEC1", "CDEC2")
VIA_PREFIX = "gvia_"
CONNECTION_PREFIX = "conn_"
# Lskin is left out because Rskin across it carries most of the current above Rskin / (2 pi Lskin), about 18 GHz
# for a 16.7 um plate
SERIES_ELEMENTS = ("Lmim", "Lfeed")
ADDED = "DOUBLED"
SHORTED = "SHORTED"
# a DC block's series loss in the kit's model; the substrate branch behind Cox is left out, because at 1 GHz,
# where B1 is least, its few fF pass almost no current
LOSS_ELEMENTS = ("Rmim", "Rskin")
LOSS = "LOSS"
GROUND = schematic.GROUND


@dataclass(frozen=True)
class Perturbed:
    """The copy's views, each doubled via stack's and connection's nominal inductance and each capacitor's added
    inductance, in H."""

    views: lna_bench.Views
    returns: dict
    added: dict
    connections: dict = field(default_factory=dict)

    @property
    def changes(self):
        return len(self.returns) + len(self.added) + len(self.connections)

    def summary(self):
        returns = "ground returns as drawn"
        if self.returns:
            returns = f"ground returns doubled: {len(self.returns)} via stacks"
        if self.connections:
            returns += f" and {len(self.connections)} connections"
        added = ", ".join(f"{name} +{value * 1e12:.3g} pH" for name, value in self.added.items())
        return f"{returns}; {added}" if added else returns


def double_returns(path):
    """The lines file with every inductor of every via stack and connection doubled, each via stack's nominal
    inductance by name, and each connection's."""
    text, found = _doubled(path)
    returns = found[VIA_PREFIX]
    if not returns:
        raise ErinfError(f"{path} holds no via stack {VIA_PREFIX}NAME")
    return text, returns, found[CONNECTION_PREFIX]


def connection_inductances(path):
    """Each connection's nominal inductance in the lines file, by name."""
    return _doubled(path)[1][CONNECTION_PREFIX]


def _doubled(path):
    """The lines file with the inductors of every subcircuit gvia_NAME and conn_NAME doubled, and the nominal
    inductance of each by prefix and name."""
    rows, found, part = [], {VIA_PREFIX: {}, CONNECTION_PREFIX: {}}, None
    for row in schematic.joined_rows(path):
        fields = row.split()
        keyword = fields[0].lower() if fields else ""
        prefix = next((prefix for prefix in found if len(fields) > 1 and fields[1].lower().startswith(prefix)), None)
        if keyword == ".subckt" and prefix:
            if part is not None:
                raise ErinfError(f"{path}: .subckt {fields[1]} opens inside {part[0]}{part[1]}")
            part = (prefix, fields[1][len(prefix):].upper())
            if part[1] in found[prefix]:
                raise ErinfError(f"{path}: {prefix}{part[1]} is defined twice")
            found[prefix][part[1]] = 0.0
        elif keyword == ".ends" and part is not None:
            if not found[part[0]][part[1]] > 0:
                raise ErinfError(f"{path}: {part[0]}{part[1]} holds no inductor")
            part = None
        elif part is not None and keyword[:1] == "l":
            where = f"{path}: {fields[0]} of {part[0]}{part[1]}"
            if len(fields) < 4:
                raise ErinfError(f"{where}: '{row.strip()}' has no value")
            value = schematic.spice_number(fields[3], where)
            if not value > 0:
                raise ErinfError(f"{where}: {fields[3]} is not a positive inductance")
            fields[3] = repr(2 * value)
            found[part[0]][part[1]] += value
            row = " ".join(fields)
        rows.append(row)
    if part is not None:
        raise ErinfError(f"{path}: {part[0]}{part[1]} has no .ends")
    return "\n".join(rows) + "\n", found


def _stacks(placed, path, returns):
    """Each via instance's stack name; the view must place exactly the stacks that the lines file defines."""
    stacks = {name: model[len(VIA_PREFIX):].upper() for name, (_, model, _) in placed.items()
              if model.lower().startswith(VIA_PREFIX)}
    if sorted(stacks.values()) != sorted(returns):
        raise ErinfError(f"{path} places the via stacks {', '.join(sorted(stacks.values())) or 'none'}, "
                         f"the lines file defines {', '.join(sorted(returns))}")
    return stacks


def _sizes(name, placed, path):
    """A cap_rfcmim instance's nets and its sizes in um."""
    where = f"{path}: X{name}"
    if name.upper() not in placed:
        raise ErinfError(f"{path} has no capacitor X{name}")
    nets, model, params = placed[name.upper()]
    if model.lower() != networks.RFCMIM or len(nets) != 3:
        raise ErinfError(f"{where} is '{' '.join(nets)} {model}', not a {networks.RFCMIM} on plus, minus and bulk")
    missing = [size for size in networks.RFCMIM_SIZES if size not in params]
    if missing:
        raise ErinfError(f"{where} gives no {', '.join(missing)}")
    return nets, [round(schematic.spice_number(params[size], where) * 1e6, 9) for size in networks.RFCMIM_SIZES]


def _capacitor(name, placed, stacks, path):
    """The capacitor's sizes in um, its bottom plate's net and the via stack on it."""
    where = f"{path}: X{name}"
    nets, sizes = _sizes(name, placed, path)
    plate = nets[1].upper()
    reached = sorted(other for other, (its, _, _) in placed.items()
                     if other != name.upper() and plate in {net.upper() for net in its})
    if len(reached) != 1 or reached[0] not in stacks:
        others = ", ".join("X" + other for other in reached) or "nothing"
        raise ErinfError(f"{where}: its bottom plate {nets[1]} reaches {others}, not one via stack alone")
    return sizes, nets[1], stacks[reached[0]]


def _elements_sum(w_um, l_um, wfeed_um, corner, names):
    elements = {element[0].lower(): element[4] for element in networks.rfcmim_elements(w_um, l_um, wfeed_um, corner)}
    missing = [name for name in names if name.lower() not in elements]
    if missing:
        raise ErinfError(f"the kit's {networks.RFCMIM} of {w_um:g} x {l_um:g} um has no {', '.join(missing)}")
    return sum(elements[name.lower()] for name in names)


def series_inductance(w_um, l_um, wfeed_um, corner):
    """Lmim and Lfeed of a cap_rfcmim from the kit's model at the capacitor corner, in H."""
    return _elements_sum(w_um, l_um, wfeed_um, corner, SERIES_ELEMENTS)


def _rewritten(path, change):
    """The view's text with each instance row for which change(name, fields) gives rows replaced by them."""
    rows = []
    for row in schematic.joined_rows(path):
        fields = row.split()
        name = fields[0][1:].upper() if fields and fields[0][0] in "Xx" else None
        replaced = change(name, fields) if name else None
        rows += [row] if replaced is None else replaced
    return "\n".join(rows) + "\n"


TERMINALS = ("c", "b", "e")


def added_at_terminals(path, devices, r_ohm, l_h, c_f):
    """The simulation view with a series R and L and a shunt C to GND added at each terminal of the named devices.

    The added parts sit between each device's pin and the net it was on, the C on the pin's side, as the review of
    the LNA added them on top of the view.
    """
    wanted = [name.upper() for name in devices]
    if not wanted or len(set(wanted)) != len(wanted):
        raise ErinfError(f"devices '{', '.join(devices)}' are none or name one twice")
    for what, value, least in (("R", r_ohm, "above 0"), ("L", l_h, "above 0"), ("C", c_f, "of 0 or more")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and (value > 0 or what == "C" and value == 0)):
            raise ErinfError(f"the added {what} of {value!r} is not a finite value {least}")
    placed = schematic.instances(path)
    nets = {net.upper() for its, _, _ in placed.values() for net in its}
    for name in wanted:
        if name not in placed:
            raise ErinfError(f"{path} has no instance X{name}")
        its, model, _ = placed[name]
        if model.lower() != "npn13g2" or len(its) != 4:
            raise ErinfError(f"{path}: X{name} is '{' '.join(its)} {model}', not an npn13G2 on c, b, e and bulk")

    def change(key, fields):
        if key not in wanted:
            return None
        rows = []
        for index, terminal in enumerate(TERMINALS, start=1):
            pin, middle = f"{key}_{terminal.upper()}_{ADDED}", f"{key}_{terminal.upper()}_{ADDED}_M"
            if pin in nets or middle in nets:
                raise ErinfError(f"{path} already has a net {pin}")
            rows += [f"R{ADDED}_{key}_{terminal} {pin} {middle} {r_ohm!r}",
                     f"L{ADDED}_{key}_{terminal} {middle} {fields[index]} {l_h!r}"]
            if c_f:
                rows.append(f"C{ADDED}_{key}_{terminal} {pin} {GROUND} {c_f!r}")
            fields[index] = pin
        return [" ".join(fields), *rows]

    return _rewritten(path, change)


def add_decoupling(path, capacitors, corner, returns):
    """The simulation view with an inductor under each named capacitor's bottom plate, and each inductor in H."""
    if len({name.upper() for name in capacitors}) != len(capacitors):
        raise ErinfError(f"capacitors {', '.join(capacitors)} name one twice")
    placed = schematic.instances(path)
    stacks = _stacks(placed, path, returns)
    nets = {net.upper() for its, _, _ in placed.values() for net in its}

    added, plates = {}, {}
    for name in capacitors:
        sizes, plate, stack = _capacitor(name, placed, stacks, path)
        element, net = f"L{ADDED}_{name}", f"{plate}_{ADDED}"
        if net.upper() in nets:
            raise ErinfError(f"{path} already has a net {net}")
        added[name] = series_inductance(*sizes, corner) + returns[stack]
        plates[name.upper()] = (name, element, net, plate)

    def change(key, fields):
        if key not in plates:
            return None
        name, element, net, plate = plates.pop(key)
        fields[2] = net
        return [" ".join(fields), f"{element} {net} {plate} {added[name]!r}"]

    return _rewritten(path, change), added


def perturb(views, folder, corner="typ", capacitors=STUB_DECOUPLING, returns=True) -> Perturbed:
    """A copy of views in folder with the ground returns, the connections and the named capacitors' series
    inductance doubled.

    corner is the capacitor corner of the kit's models (typ, bcs or wcs).
    """
    if not returns and not capacitors:
        raise ErinfError("neither the ground returns nor a capacitor are to be changed")
    folder = Path(folder)
    high = None if views.high is None else Path(views.high)
    copy = lna_bench.Views(folder / views.sim.name, folder / views.lines.name, folder / views.lvs.name,
                           None if high is None else folder / high.name)
    pairs = [(views.sim, copy.sim), (views.lines, copy.lines), (views.lvs, copy.lvs)]
    if high is not None:
        pairs.append((high, copy.high))
    for original, target in pairs:
        if not Path(original).is_file():
            raise ErinfError(f"{original} does not exist")
        if target.resolve() == Path(original).resolve():
            raise ErinfError(f"the perturbed copy would overwrite {original}")

    lines, stacks, connections = double_returns(views.lines)
    sim, added = add_decoupling(views.sim, tuple(capacitors), corner, stacks)
    lines_high = None
    if high is not None:
        lines_high, high_stacks, _ = double_returns(high)
        if high_stacks != stacks:
            raise ErinfError(f"{high} holds other via stacks than {views.lines}: "
                             f"{', '.join(sorted(high_stacks))} against {', '.join(sorted(stacks))}")
    folder.mkdir(parents=True, exist_ok=True)
    if returns:
        copy.lines.write_text(lines)
        if high is not None:
            copy.high.write_text(lines_high)
    else:
        shutil.copy(views.lines, copy.lines)
        if high is not None:
            shutil.copy(high, copy.high)
    copy.sim.write_text(sim)
    shutil.copy(views.lvs, copy.lvs)
    return Perturbed(copy, stacks if returns else {}, added, connections if returns else {})


def figures(folder, header_lines, views, corner, capacitors=STUB_DECOUPLING, returns=True,
            bench_path=lna_bench.BENCHES / "lna_sp.sp", f=lna_bench.F_DESIGN, band=None):
    """The sp bench's figures on the perturbed copy of views at corner, and the copy."""
    for key in ("cap", "temp"):
        if key not in corner:
            raise ErinfError(f"corner {corner.get('name', corner)} gives no {key}")
    folder = Path(folder)
    perturbed = perturb(views, folder / "views", corner["cap"], capacitors, returns)
    found = lna_bench.sp_figures(folder / "sp", header_lines, perturbed.views, float(corner["temp"]), bench_path, f,
                                 band)
    return found, perturbed


def high_figures(folder, header_lines, views, corner, capacitors=STUB_DECOUPLING, returns=True,
                 bench_path=lna_bench.BENCHES / "lna_sp.sp"):
    """The sp_high bench's figures on the perturbed copy of views at corner, and the copy."""
    if "cap" not in corner:
        raise ErinfError(f"corner {corner.get('name', corner)} gives no cap")
    folder = Path(folder)
    perturbed = perturb(views, folder / "views", corner["cap"], capacitors, returns)
    return lna_bench.sp_high_figures(folder / "sp_high", header_lines, perturbed.views, bench_path), perturbed


def short_instances(path, names, opened=()):
    """The simulation view with each named two-terminal instance replaced by a 0 V source across its nets, and
    each opened instance left out."""
    wanted = {name.upper() for name in names}
    dropped = {name.upper() for name in opened}
    if not wanted | dropped or len(wanted) != len(names) or len(dropped) != len(opened):
        raise ErinfError(f"instances to short: '{', '.join(names)}', to open: '{', '.join(opened)}' are none or "
                         f"name one twice")
    if wanted & dropped:
        raise ErinfError(f"{', '.join(sorted(wanted & dropped))} is both shorted and opened")
    placed = schematic.instances(path)
    done = set()

    def change(key, fields):
        if key in dropped:
            done.add(key)
            return []
        if key not in wanted:
            return None
        nets = placed[key][0]
        if len(nets) < 2:
            raise ErinfError(f"{path}: X{key} has no two nets to short")
        done.add(key)
        return [f"V{SHORTED}_{key} {nets[0]} {nets[1]} dc 0"]

    text = _rewritten(path, change)
    missing = sorted((wanted | dropped) - done)
    if missing:
        raise ErinfError(f"{path} has no instance {', '.join('X' + name for name in missing)}")
    return text


def without(folder, header_lines, views, corner, names, bench_path=lna_bench.BENCHES / "lna_sp.sp",
            f=lna_bench.F_DESIGN, band=None, opened=(), high=False):
    """The sp bench's figures, or with high the sp_high bench's, with the named resistors shorted and the opened
    instances left out, to price what each measure costs."""
    folder = Path(folder)
    copy = lna_bench.Views(folder / "views" / views.sim.name, views.lines, views.lvs, views.high)
    if copy.sim.resolve() == Path(views.sim).resolve():
        raise ErinfError(f"the copy would overwrite {views.sim}")
    copy.sim.parent.mkdir(parents=True, exist_ok=True)
    copy.sim.write_text(short_instances(views.sim, tuple(names), tuple(opened)))
    if high:
        return lna_bench.sp_high_figures(folder / "sp_high", header_lines, copy, bench_path)
    return lna_bench.sp_figures(folder / "sp", header_lines, copy, float(corner["temp"]), bench_path, f, band)


def series_loss(w_um, l_um, wfeed_um, corner):
    """Rmim and Rskin of a cap_rfcmim from the kit's model at the capacitor corner, in ohm."""
    return _elements_sum(w_um, l_um, wfeed_um, corner, LOSS_ELEMENTS)


def add_loss(path, blocks, corner, share):
    """The simulation view with a resistor of share x each named block's series loss ahead of its top plate."""
    if not share > 0:
        raise ErinfError(f"a share of {share:g} adds no loss; ngspice's noise needs a positive resistor")
    if not blocks or len({name.upper() for name in blocks}) != len(blocks):
        raise ErinfError(f"blocks '{', '.join(blocks)}' is empty or names one twice")
    placed = schematic.instances(path)
    nets = {net.upper() for its, _, _ in placed.values() for net in its}
    added = {}
    for name in blocks:
        its, sizes = _sizes(name, placed, path)
        if f"{its[0]}_{LOSS}".upper() in nets:
            raise ErinfError(f"{path} already has a net {its[0]}_{LOSS}")
        added[name.upper()] = share * series_loss(*sizes, corner)
    def change(key, fields):
        if key not in added:
            return None
        top = fields[1]
        fields[1] = f"{top}_{LOSS}"
        return [f"R{LOSS}_{key} {top} {fields[1]} {added[key]!r}", " ".join(fields)]

    return _rewritten(path, change), added


def with_loss(folder, header_lines, views, corner, blocks, share, bench_path=lna_bench.BENCHES / "lna_sp.sp",
              f=lna_bench.F_DESIGN, band=None):
    """The sp bench's figures with the named blocks' series loss raised by share, and the ohms added."""
    folder = Path(folder)
    copy = lna_bench.Views(folder / "views" / views.sim.name, views.lines, views.lvs)
    if copy.sim.resolve() == Path(views.sim).resolve():
        raise ErinfError(f"the copy would overwrite {views.sim}")
    text, added = add_loss(views.sim, tuple(blocks), corner["cap"], share)
    copy.sim.parent.mkdir(parents=True, exist_ok=True)
    copy.sim.write_text(text)
    return lna_bench.sp_figures(folder / "sp", header_lines, copy, float(corner["temp"]), bench_path, f, band), added
