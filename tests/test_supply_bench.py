"""The supply bench of r2r_opamp (benches/supply.sch), netlisted by xschem and run once at tt outside
signoff, against the probe benches/probes/supply_current.py.

It reads what make netlist builds: the annotated cells and symbols in build/xschem, and the block's
netlist build/netlist/r2r_opamp.spice. The deck is run as signoff runs it: the kit's models at the
corner, .temp, .param vdd and cload, the block's netlist included ahead of the deck (so ngspice keeps
that definition of each subcircuit over the deck's own), and ngbehavior=hsa.
"""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from tetra_sizer import corners, kit, netlister, spice

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "xschem"
NETLIST = ROOT / "build" / "netlist" / "r2r_opamp.spice"
TESTBENCH = ROOT / "benches" / "supply.sch"
PROBE = ROOT / "benches" / "probes" / "supply_current.py"
CORNER = "tt"
CLOAD = 10e-12  # the corners' cload in signoff/r2r_opamp.limits.toml
IBIAS_UA = 5.0
PRINTED = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


def _probe():
    spec = importlib.util.spec_from_file_location("supply_current", PROBE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(folder):
    """The testbench netlisted as make benches does it: from inside a copy of build/xschem, as a top level."""
    if not (BUILT / "r2r_opamp.sym").is_file() or not NETLIST.is_file():
        pytest.fail(f"{BUILT} or {NETLIST} is missing; make netlist builds them")
    work = Path(folder) / "xschem"
    shutil.copytree(BUILT, work)
    shutil.copy(TESTBENCH, work / "supply.sch")
    try:
        return netlister.netlist(work / "supply.sch", folder, subcircuit=False).read_text()
    except netlister.NetlistError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """(what the bench printed, the probe's figures), both at tt."""
    if shutil.which("ngspice") is None:
        pytest.fail("the supply bench needs ngspice")
    folder = tmp_path_factory.mktemp("supply")
    deck = netlist(folder)
    assert re.search(r"(?m)^xdut .* r2r_opamp$", deck), "the deck does not instantiate r2r_opamp"
    corner = corners.select(corners.load(ROOT / "spec" / "corners.toml"), [CORNER])[0]
    title, _, body = deck.partition("\n")
    text = "\n".join([title, kit.find().lib_line(corner.process), f".temp {corner.temp:g}",
                      ".param vdd=3.3", f".param cload={CLOAD:g}", f".include {NETLIST}", body])
    spice.run(text, folder / "bench", init=("set ngbehavior=hsa",), name="supply")
    printed = {name: word for name, word in PRINTED.findall((folder / "bench" / spice.LOG).read_text())}
    probed, _ = _probe().simulate(corner, folder / "probe", NETLIST)
    return printed, probed


def test_bench_prints_iq_and_agrees_with_the_probe(figures):
    printed, probed = figures
    assert "iq_ua" in printed, f"the bench printed no iq_ua (only {sorted(printed)})"
    iq = float(printed["iq_ua"])
    # Within 2% of the probe's whole supply current: a factor of 2 or a wrong unit fails
    assert iq == pytest.approx(probed["iq_ua"], rel=0.02)
    # The bias reference is in: the bench's figure is the block's own current plus 5 uA
    assert iq - probed["block_ua"] == pytest.approx(IBIAS_UA, abs=0.5)
    # The buffer sits at mid-supply
    assert float(printed["vout_v"]) == pytest.approx(1.65, abs=0.05)
