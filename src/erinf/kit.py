"""Where the kit lives, and which of its devices erinf knows."""

import os
from pathlib import Path

from .errors import ErinfError

KIT = "ihp-sg13g2"
HBTS = ("npn13G2",)
NX_RANGE = (1, 10)
EMITTER_W_UM = 0.07
EMITTER_L_UM = 0.90
# the card's valid collector current
MAX_IC_PER_EMITTER_MA = 3.0


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ErinfError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise ErinfError(f"PDK_ROOT={root} has no {KIT} folder")
    return path


def kit_dir() -> Path:
    return pdk_root() / KIT


def check_hbt(name: str) -> str:
    if name not in HBTS:
        raise ErinfError(f"unknown HBT '{name}'; this kit offers {', '.join(HBTS)}")
    return name


def check_nx(nx) -> int:
    if not isinstance(nx, int) or isinstance(nx, bool) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise ErinfError(f"Nx={nx!r} is outside {NX_RANGE[0]} to {NX_RANGE[1]} (whole emitters)")
    return nx


def emitter_area_um2(nx) -> float:
    """Drawn emitter area of an npn13G2 with nx emitters."""
    return nx * EMITTER_W_UM * EMITTER_L_UM


def klayout_env() -> dict:
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit_dir() / "libs.tech" / "klayout")
    env["PDK"] = KIT
    return env


def ngspice_models() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / "models"
