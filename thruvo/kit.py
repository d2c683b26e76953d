import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thruvo.errors import ThruvoError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise ThruvoError(f"kit {KIT} not found under PDK_ROOT={root}")
    return root


def kit_path(*parts):
    return pdk_root() / KIT / Path(*parts)


def child_env(extra=None):
    """Environment for every tool thruvo starts.

    The machine sets PDK=sky130A, and the kit's .spiceinit and magicrc read $PDK,
    so it is overridden here for every child process (design review R1).
    """
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["KLAYOUT_PATH"] = str(kit_path("libs.tech", "klayout"))
    env.setdefault("TMPDIR", "/tmp")
    if extra:
        env.update(extra)
    return env


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise ThruvoError(f"{name} not found on PATH")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def model_lines(self):
        return [
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
        ]


def corners(limits=LIMITS):
    """The corners of the locked limits, by name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise ThruvoError(f"limits file {limits} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ThruvoError(f"limits file {limits} does not parse: {error}") from None
    if data.get("kit") != KIT:
        raise ThruvoError(f"limits file {limits} names kit {data.get('kit')!r}, not {KIT}")
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
        )
    if not found:
        raise ThruvoError(f"limits file {limits} has no corners")
    return found


def pick_corners(text, limits=LIMITS):
    known = corners(limits)
    picked = []
    for name in [part.strip() for part in text.split(",") if part.strip()]:
        if name not in known:
            raise ThruvoError(f"unknown corner {name!r}; corners: {', '.join(known)}")
        picked.append(known[name])
    if not picked:
        raise ThruvoError("no corner given")
    return picked
