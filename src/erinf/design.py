"""The design point of a cell: devices, their sizes and the nodes they join."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import conn, kit, networks, via
from .errors import ErinfError

TERMINALS = {
    "hbt": ("c", "b", "e", "bn"),
    "resistor": ("p", "n", "bn"),
    "capacitor": ("plus", "minus"),
    "rfcmim": ("plus", "minus", "bn"),
    "line": ("a", "b"),
    "via": ("a", "b"),
    "conn": ("a", "b"),
    "pmos": ("d", "g", "s", "b"),
    "nmos": ("d", "g", "s", "b"),
    "hvpmos": ("d", "g", "s", "b"),
}
SIZES = {
    "hbt": ("nx",),
    "resistor": ("w", "l"),
    "capacitor": ("w", "l"),
    "rfcmim": ("w", "l", "wfeed"),
    "line": ("w", "length"),
    "via": ("top", "columns", "rows", "pitch"),
    "conn": conn.KEYS,
    "pmos": ("w", "l", "ng"),
    "nmos": ("w", "l", "ng"),
    "hvpmos": ("w", "l", "ng"),
}
# sizes that are not a positive number of um
COUNTS = ("nx", "columns", "rows", "ng")
NAMES = ("top", "bottom", "metal")
# in the LVS view these are shorts between their two nets
SHORTS = ("line", "via", "conn")


@dataclass
class Device:
    kind: str
    name: str
    nodes: dict
    size: dict
    extra: dict = field(default_factory=dict)


@dataclass
class DesignPoint:
    cell: str
    ports: list
    devices: list
    path: Path

    def of_kind(self, kind):
        return [device for device in self.devices if device.kind == kind]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise ErinfError(f"{self.path}: no device {name}")


def load(path) -> DesignPoint:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ErinfError(f"design point {path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ErinfError(f"design point {path} is not valid TOML: {err}") from None

    cell = data.get("cell")
    ports = data.get("ports")
    if not isinstance(cell, str) or not cell:
        raise ErinfError(f"{path}: 'cell' is missing")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise ErinfError(f"{path}: 'ports' must be a list of names")

    unknown = set(data) - {"cell", "ports", *TERMINALS}
    if unknown:
        raise ErinfError(f"{path}: unknown section(s) {', '.join(sorted(unknown))}")

    devices = []
    for kind, terminals in TERMINALS.items():
        for name, entry in data.get(kind, {}).items():
            devices.append(_device(path, kind, name, entry, terminals))
    if not devices:
        raise ErinfError(f"{path}: no devices")

    names = [device.name for device in devices]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise ErinfError(f"{path}: device names used twice: {', '.join(sorted(duplicates))}")

    nets = {node for device in devices for node in device.nodes.values()}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ErinfError(f"{path}: port(s) {', '.join(missing)} reach no device")
    return DesignPoint(cell, ports, devices, path)


def _device(path, kind, name, entry, terminals):
    where = f"{path}: {kind} {name}"
    if not isinstance(entry, dict):
        raise ErinfError(f"{where} is not a table")
    nodes = entry.get("nodes")
    if not isinstance(nodes, dict) or set(nodes) != set(terminals):
        raise ErinfError(f"{where}: nodes must name exactly {', '.join(terminals)}")
    if not all(isinstance(node, str) and node for node in nodes.values()):
        raise ErinfError(f"{where}: every node must be a name")

    size = {}
    for key in SIZES[kind]:
        value = entry.get(key)
        if kind == "conn" and key in ("columns", "rows", "pitch"):
            # a connection without a stack gives 0 for each
            if isinstance(value, bool) or not isinstance(value, int if key != "pitch" else (int, float)) \
                    or value < 0:
                raise ErinfError(f"{where}: {key} must be a number of at least 0, not {value!r}")
            size[key] = float(value) if key == "pitch" else value
        elif kind == "hbt":
            size[key] = kit.check_nx(value)
        elif key in COUNTS:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ErinfError(f"{where}: {key} must be a whole number of at least 1, not {value!r}")
            size[key] = value
        elif key in NAMES:
            if not isinstance(value, str) or not value:
                raise ErinfError(f"{where}: {key} must be a name, not {value!r}")
            size[key] = value
        elif not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ErinfError(f"{where}: {key} must be a positive number of um, not {value!r}")
        else:
            size[key] = float(value)

    # a size the kit can't build stops the load
    try:
        if kind == "via":
            via.check(via.Array(**size))
        elif kind == "conn":
            conn.check(conn.Connection(**size))
        elif kind == "rfcmim":
            networks.rfcmim_check(size["w"], size["l"], size["wfeed"])
    except ErinfError as err:
        raise ErinfError(f"{where}: {err}") from None

    extra = {key: value for key, value in entry.items() if key not in ("nodes", *SIZES[kind])}
    allowed = {"line": {"meander"}}.get(kind, set())
    if set(extra) - allowed:
        raise ErinfError(f"{where}: unknown key(s) {', '.join(sorted(set(extra) - allowed))}")
    return Device(kind, name, dict(nodes), size, extra)
