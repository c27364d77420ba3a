import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")

# Table name -> the kit's subcircuit
DEVICES = {
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/sky130A
    library: Path

    def lib_line(self, process, mismatch=False):
        if process not in PROCESSES:
            raise KitError(f"kit {self.name}: no process corner '{process}' (have {', '.join(PROCESSES)})")
        section = f"{process}_mm" if mismatch else process
        return f".lib {self.library} {section}"


def find(name=None, pdk_root=None):
    """The kit named by name (default $PDK, then sky130A) under pdk_root (default $PDK_ROOT)."""
    name = name or os.environ.get("PDK") or KIT
    if name != KIT:
        raise KitError(f"kit {name}: tetra-sizer characterises {KIT} only")

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit can't be found")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name}: {root} does not exist")
    library = root / LIBRARY
    if not library.is_file():
        raise KitError(f"kit {name}: {library} is missing")
    return Kit(name=name, root=root, library=library)
