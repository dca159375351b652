"""Process-kit lookup. Every tool step asks here for the kit's files; a missing kit
stops the run with an error that starts with `nokit:` and names the kit."""
import os
from pathlib import Path

SUPPORTED = ("sky130A",)


class NoKit(RuntimeError):
    """The process kit is not installed (message starts with 'nokit:')."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set; the sky130A kit cannot be found")
    return Path(root)


def kit(name: str = None) -> Path:
    """Return the kit folder $PDK_ROOT/<name>, or raise NoKit naming the kit."""
    name = name or os.environ.get("PDK", "sky130A")
    if name not in SUPPORTED:
        raise NoKit(f"nokit: kit '{name}' is not supported (supported: {', '.join(SUPPORTED)})")
    path = pdk_root() / name
    if not (path / "libs.tech").is_dir():
        raise NoKit(f"nokit: kit '{name}' not found under PDK_ROOT={pdk_root()}")
    return path


def spice_lib(name: str = None) -> Path:
    """The combined ngspice model library (loads in ~2 s; libs.tech/ngspice takes 13-18 s)."""
    p = kit(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise NoKit(f"nokit: kit '{name or 'sky130A'}' has no {p.name}")
    return p


def magicrc(name: str = None) -> Path:
    n = name or os.environ.get("PDK", "sky130A")
    return kit(n) / "libs.tech" / "magic" / f"{n}.magicrc"


def netgen_setup(name: str = None) -> Path:
    n = name or os.environ.get("PDK", "sky130A")
    return kit(n) / "libs.tech" / "netgen" / f"{n}_setup.tcl"
