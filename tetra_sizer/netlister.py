"""xschem netlists of the cells and testbenches, outside make."""

import os
import shutil
import subprocess
from pathlib import Path


class NetlistError(Exception):
    def __init__(self, message, path=None):
        super().__init__(message)
        self.path = path  # the netlist xschem left, if any


def netlist(schematic, out, subcircuit=True):
    """xschem's netlist of schematic as out/<stem>.spice, with an xschem home of its own in out.

    xschem runs from the schematic's folder, which must hold the symbols it instantiates.
    A cell is written as a subcircuit, a testbench (subcircuit=False) as a top level."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or shutil.which("xschem") is None:
        raise NetlistError(f"netlisting {schematic} needs xschem and PDK_ROOT")
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    if not schematic.is_file():
        raise NetlistError(f"xschem made no netlist of {schematic}: the schematic is missing")
    (out / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    path = out / f"{schematic.stem}.spice"
    tcl = "set undo_type memory; set top_is_subckt 1" if subcircuit else "set undo_type memory"
    result = subprocess.run(["xschem", "--rcfile", f"{pdk}/sky130A/libs.tech/xschem/xschemrc", "--tcl", tcl,
                             "-n", "-s", "-q", "-x", "-o", str(out), "-N", path.name, schematic.name],
                            cwd=schematic.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, HOME=str(out / "home")))
    said = (result.stdout + result.stderr)[-300:]
    if not path.is_file():
        raise NetlistError(f"xschem made no netlist of {schematic}: {said}")
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with status {result.returncode} on {schematic}: {said}", path)
    text = path.read_text()
    if subcircuit and f".subckt {schematic.stem} " not in text:
        raise NetlistError(f"{path}: no .subckt {schematic.stem}")
    if subcircuit and "IS MISSING" in text:
        raise NetlistError(f"{path}: xschem found no schematic for a subcircuit")
    return path
