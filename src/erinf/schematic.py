"""The LVS and simulation views of a cell, written by xschem from its schematic, and the subcircuits of its lines,
via stacks and connections."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import conn, design, kit, ladder, stability, tline, via
from .errors import ErinfError

TIMEOUT_S = 120
# LVS view: each line, via and connection instance (lvs_ignore=short) is dropped and its two nets joined
VIEWS = {
    "lvs": "set lvs_ignore 1",
    "sim": "set lvs_ignore 0",
}
# xschem exits 0 when a symbol is missing, and says so only in its log and the netlist
MISSING_SYMBOL = re.compile(r"Symbol not found: (\S+)")
# the cell's ground port, the return of every line
GROUND = "GND"
LINE_PARAMETERS = ("w", "length", "meander")
VIA_PARAMETERS = ("top", "columns", "rows", "pitch")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def netlist(cell, design_dir, out_dir=Path("build/netlist"), command=None) -> list:
    """LVS and simulation views, then the lines files if the simulation view agrees with the design point: one
    cut for 110 GHz and one for the stability bench above the band."""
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
    lines_path = out_dir / f"{cell}.lines.spice"
    high_path = out_dir / f"{cell}.{ladder.HIGH_LINES}.spice"
    lines_path.unlink(missing_ok=True)
    high_path.unlink(missing_ok=True)
    for view in VIEWS:
        for suffix in ("spice", "log"):
            (out_dir / f"{cell}.{view}.{suffix}").unlink(missing_ok=True)
    env = environment(design_dir)
    views = {view: _run(xschem, rcfile, schematic, cell, view, setting, out_dir, env)
             for view, setting in VIEWS.items()}

    point = design.load(design_dir / f"{cell}.toml")
    check_lines(point, views["sim"])
    check_vias(point, views["sim"])
    check_connections(point, views["sim"])
    check_devices(point, views["sim"], views["lvs"])
    command = command or f"erinf netlist --cell {cell}"
    lines_path.write_text(lines_file(point, command))
    high_path.write_text(lines_file(point, command, stability.F_HIGH))
    return [*views.values(), lines_path, high_path]


def meander(point, device) -> bool:
    if "meander" not in device.extra:
        raise ErinfError(f"{point.path}: line {device.name} has no meander = true or false")
    value = device.extra["meander"]
    if not isinstance(value, bool):
        raise ErinfError(f"{point.path}: line {device.name} has meander = {value!r}, not true or false")
    return value


def lines_file(point, command, top=ladder.F_TOP) -> str:
    """One ladder subcircuit tline_NAME for every line of the design point, cut for frequencies up to top, then
    gvia_NAME for every via and conn_NAME for every connection."""
    cut = "" if top == ladder.F_TOP else f" cut for {top / 1e9:g} GHz"
    parts = [f"* TopMetal2 lines of {point.cell}{cut}, written by {command} from {point.path.name}"]
    for device in point.of_kind("line"):
        line = ladder.build(device.name, device.size["w"], device.size["length"], meander(point, device), top=top)
        parts.append(ladder.subcircuit(line))
    parts += [via_subcircuit(device) for device in point.of_kind("via")]
    parts += [conn.subcircuit(device.name, connection(device)) for device in point.of_kind("conn")]
    return "\n".join(parts)


def connection(device):
    return conn.Connection(**{key: device.size[key] for key in conn.KEYS})


def via_subcircuit(device) -> str:
    """SPICE text of a via stack as .subckt gvia_NAME a b: R and L in series, R following the metals' TC."""
    resistance, inductance = via.impedance(via.Array(**{key: device.size[key] for key in VIA_PARAMETERS}))
    tc1, tc2 = tline.metal_tc()
    size = device.size
    return "\n".join([
        f"* {device.name}: {size['top']} to Metal1, {size['columns']} x {size['rows']} cuts at {size['pitch']:g} um",
        f".subckt gvia_{device.name} a b {via_parameters(device, 'u')}",
        f"R1 a m {resistance:.6e} tc1={tc1:g} tc2={tc2:g}",
        f"L1 m b {inductance:.6e}",
        f".ends gvia_{device.name}",
        "",
    ])


def via_parameters(device, unit):
    """The instance's parameters, pitch in um followed by unit ('u' or 'e-6')."""
    size = device.size
    return (f'top="{size["top"]}" columns={size["columns"]} rows={size["rows"]} '
            f"pitch={size['pitch']:g}{unit}")


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ErinfError(f"{where}: '{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def joined_rows(path):
    """Lines of a netlist with every '+' continuation joined to the line it continues."""
    path = Path(path)
    if not path.is_file():
        raise ErinfError(f"netlist {path} does not exist")
    rows = []
    for row in path.read_text().splitlines():
        if row.startswith("+") and rows:
            rows[-1] += " " + row[1:]
        else:
            rows.append(row)
    return rows


def _placed(path, prefix):
    """Rows of the X instances whose subcircuit's name starts with prefix, by instance name."""
    placed = {}
    for row in joined_rows(path):
        fields = row.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if positional and positional[-1].lower().startswith(prefix):
            placed.setdefault(fields[0][1:].upper(), []).append(row)
    return placed


def check_lines(point, path):
    """Every line of the design point as X<name> <a> <b> GND tline_<name> w= length= meander= in the view."""
    if GROUND not in point.ports:
        raise ErinfError(f"{point.path}: the cell has no ground port {GROUND} for its lines")

    def want(device):
        return (f"X{device.name} {device.nodes['a']} {device.nodes['b']} {GROUND} tline_{device.name} "
                f"w={device.size['w']:g}u length={device.size['length']:g}u "
                f"meander={int(meander(point, device))}")

    _check_placed(point, path, "line", "tline", want, lambda row, device: _line_agrees(row, device, point, path))


def check_vias(point, path):
    """Every via of the design point as X<name> <a> <b> gvia_<name> top="" columns= rows= pitch= in the view."""
    def want(device):
        return (f"X{device.name} {device.nodes['a']} {device.nodes['b']} gvia_{device.name} "
                f"{via_parameters(device, 'e-6')}")

    _check_placed(point, path, "via", "gvia", want, lambda row, device: _via_agrees(row, device, path))


def check_connections(point, path):
    """Every connection as X<name> <a> <b> GND conn_<name> bottom="" top="" columns= rows= pitch= metal="" w= length=
    in the view."""
    if point.of_kind("conn") and GROUND not in point.ports:
        raise ErinfError(f"{point.path}: the cell has no ground port {GROUND} for its connections")

    def want(device):
        return (f"X{device.name} {device.nodes['a']} {device.nodes['b']} {GROUND} conn_{device.name} "
                f"{conn.parameters(connection(device), 'e-6')}")

    _check_placed(point, path, "conn", "conn_", want, lambda row, device: _connection_agrees(row, device, path))


def _connection_agrees(row, device, path):
    fields = row.split()
    positional = [field for field in fields[1:] if "=" not in field]
    pairs = [field.split("=", 1) for field in fields[1:] if "=" in field]
    params = dict(pairs)
    nodes = [device.nodes["a"], device.nodes["b"], GROUND, f"conn_{device.name}"]
    if positional != nodes or len(params) != len(pairs) or set(params) != set(conn.KEYS):
        return False
    size = device.size
    where = f"{path}: X{device.name}"
    if any(params[key] != f'"{size[key]}"' for key in conn.METAL_KEYS):
        return False
    if params["columns"] != str(size["columns"]) or params["rows"] != str(size["rows"]):
        return False
    return all(math.isclose(spice_number(params[key], where), size[key] * 1e-6, rel_tol=1e-9, abs_tol=1e-15)
               for key in ("pitch", "w", "length"))


def _check_placed(point, path, kind, prefix, want, agrees):
    """Each device of kind placed exactly once as its own subcircuit prefix_NAME, as want gives it, and no stray."""
    path = Path(path)
    placed = _placed(path, prefix)
    expected = {device.name.upper(): device for device in point.of_kind(kind)}
    stray = sorted(set(placed) - set(expected))
    if stray:
        raise ErinfError(f"{path}: {kind} instance(s) {', '.join('X' + name for name in stray)} "
                         f"are not in the design point {point.path}")
    for key, device in expected.items():
        found = placed.get(key, [])
        if len(found) != 1:
            raise ErinfError(f"{path}: {kind} {device.name} is placed {len(found)} times, "
                             f"expected once as '{want(device)}'")
        if not agrees(found[0], device):
            raise ErinfError(f"{path}: '{found[0].strip()}' differs from the design point {point.path}, "
                             f"which gives '{want(device)}'")


def _via_agrees(row, device, path):
    fields = row.split()
    positional = [field for field in fields[1:] if "=" not in field]
    pairs = [field.split("=", 1) for field in fields[1:] if "=" in field]
    params = dict(pairs)
    nodes = [device.nodes["a"], device.nodes["b"], f"gvia_{device.name}"]
    if positional != nodes or len(params) != len(pairs) or set(params) != set(VIA_PARAMETERS):
        return False
    size = device.size
    where = f"{path}: X{device.name}"
    return (params["top"] == f'"{size["top"]}"' and params["columns"] == str(size["columns"])
            and params["rows"] == str(size["rows"])
            and math.isclose(spice_number(params["pitch"], where), size["pitch"] * 1e-6, rel_tol=1e-9))


MODELS = {"hbt": "npn13G2", "resistor": "rppd", "capacitor": "cap_cmim", "rfcmim": "cap_rfcmim",
          "pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos", "hvpmos": "sg13_hv_pmos"}
ORDER = {"hbt": ("c", "b", "e", "bn"), "resistor": ("p", "n", "bn"), "capacitor": ("plus", "minus"),
         "rfcmim": ("plus", "minus", "bn"), "pmos": ("d", "g", "s", "b"), "nmos": ("d", "g", "s", "b"),
         "hvpmos": ("d", "g", "s", "b")}


def instances(path):
    """X instances of a view's one subcircuit: name -> (nets, model, parameters)."""
    found = {}
    for row in joined_rows(path):
        fields = row.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if not positional:
            raise ErinfError(f"{path}: can't read instance '{row.strip()}'")
        if fields[0][1:].upper() in found:
            raise ErinfError(f"{path}: instance {fields[0]} is written twice")
        found[fields[0][1:].upper()] = (positional[:-1], positional[-1], params)
    return found


def check_devices(point, sim_path, lvs_path):
    """Every device of the design point, device by device, in both views.

    The simulation view holds each device on its own nodes, the LVS view on the nets that remain once each
    line, via and connection is a short. Neither holds a device the design point lacks, the LVS view holds no
    line, via or connection, and no subcircuit of ours carries m=.
    """
    from .sheet import kept_names

    kept = kept_names(point)
    own = ({point.cell.upper()} | {f"TLINE_{line.name}".upper() for line in point.of_kind("line")}
           | {f"GVIA_{stack.name}".upper() for stack in point.of_kind("via")}
           | {f"CONN_{joint.name}".upper() for joint in point.of_kind("conn")})
    for view, path, rename in (("simulation", sim_path, lambda net: net), ("LVS", lvs_path, kept.get)):
        placed = instances(path)
        for name, (_, model, params) in placed.items():
            if model.upper() in own and "m" in {key.lower() for key in params}:
                raise ErinfError(f"{path}: X{name} puts m= on our own subcircuit {model}")
        wanted = {device.name.upper(): device for device in point.devices
                  if device.kind not in design.SHORTS or view == "simulation"}
        extra = sorted(set(placed) - set(wanted))
        missing = sorted(set(wanted) - set(placed))
        if extra or missing:
            raise ErinfError(f"{path}: the {view} view differs from {point.path}: "
                             f"extra {', '.join(extra) or 'none'}, missing {', '.join(missing) or 'none'}")
        for key, device in wanted.items():
            if device.kind in design.SHORTS:
                continue
            nets, model, params = placed[key]
            where = f"{path}: X{device.name}"
            want = [rename(device.nodes[terminal]) for terminal in ORDER[device.kind]]
            if device.kind == "resistor":
                want = want[:2] + [device.nodes["bn"]]
            if [net.upper() for net in nets] != [net.upper() for net in want] or model != MODELS[device.kind]:
                raise ErinfError(f"{where} is '{' '.join(nets)} {model}', the design point gives "
                                 f"'{' '.join(want)} {MODELS[device.kind]}'")
            if device.kind == "hbt":
                agree = params.get("Nx") == str(device.size["nx"])
            elif device.kind in ("pmos", "nmos", "hvpmos"):
                agree = (params.get("ng") == str(device.size["ng"]) and params.get("m") == "1"
                         and all(key in params and math.isclose(spice_number(params[key], where),
                                                                device.size[key] * 1e-6, rel_tol=1e-9)
                                 for key in ("w", "l")))
            else:
                agree = all(key in params and math.isclose(spice_number(params[key], where),
                                                           device.size[key] * 1e-6, rel_tol=1e-9)
                            for key in design.SIZES[device.kind])
            if not agree:
                raise ErinfError(f"{where} has sizes {params}, not those of the design point {device.size}")


def _line_agrees(row, device, point, path):
    fields = row.split()
    positional = [field for field in fields[1:] if "=" not in field]
    pairs = [field.split("=", 1) for field in fields[1:] if "=" in field]
    params = dict(pairs)
    nodes = [device.nodes["a"], device.nodes["b"], GROUND, f"tline_{device.name}"]
    if positional != nodes or len(params) != len(pairs) or set(params) != set(LINE_PARAMETERS):
        return False
    where = f"{path}: X{device.name}"
    for key in ("w", "length"):
        if not math.isclose(spice_number(params[key], where), device.size[key] * 1e-6, rel_tol=1e-9):
            return False
    return params["meander"] == str(int(meander(point, device)))


def environment(design_dir):
    """What every xschem run needs, whatever the caller's environment holds."""
    home = os.environ.get("HOME")
    if not home:
        raise ErinfError("HOME is not set; xschem keeps its settings in $HOME/.xschem")
    Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    # The kit's xschemrc reads $PWD, which make and env -i leave unset, and sources the files of the kit named
    # by $PDK.
    env["PWD"] = os.getcwd()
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
        raise ErinfError(f"xschem failed on the {view} view of {cell} (exit {done.returncode}), "
                         f"{_diagnostics(messages)}; see {log}")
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


def first_error(messages):
    """The first error of an xschem log with the lines that explain it, or None.

    A Tcl error in the rc file comes first and is what matters: everything after it (missing symbols, undriven
    nodes) follows from it.
    """
    rows = [row.strip() for row in messages.splitlines()]
    for index, row in enumerate(rows):
        if not re.search(r"\berror\b|symbol not found", row, re.I):
            continue
        quoted = [row]
        if row.endswith(":"):
            quoted += [more for more in rows[index + 1:index + 3] if more]
        return " ".join(quoted)
    return None


def _diagnostics(messages):
    first = first_error(messages)
    return f"first error: {first}" if first else "the log names no error"
