import pathlib
import shutil
import subprocess
import sys

import pytest

from tetra_sizer import corners, kit, search, spice, stage_op, tables
from tetra_sizer.topologies import r2r

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"


def test_the_committed_cells_are_what_the_generator_types_out():
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / "cells.py"), "--check"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("the class-AB bench needs ngspice")
    return stage_op.netlist(tmp_path_factory.mktemp("class_ab"))


def test_netlisting_a_missing_schematic_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        stage_op.netlist(tmp_path, schematic=tmp_path / "absent.sch")


# Second simulation of the output pair's quiescent current: the equations against an
# ngspice operating point of the drawn cell, at the corners where the two loops part most
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_output_current_against_ngspice(netlist, corner, tmp_path):
    for device in kit.DEVICES:
        if not tables.table_path(BUILT, corner, device).is_file():
            pytest.fail(f"{tables.table_path(BUILT, corner, device)} is missing; make tables builds it")
    _, choice, _, _ = search.best_choice(ROOT / "design" / "r2r_opamp" / "study.csv")
    sizing = r2r.size(choice, str(BUILT), 5e-6)
    chosen = corners.select(corners.load(ROOT / "spec" / "corners.toml"), [corner])[0]
    simulated = stage_op.simulate(kit.find(), chosen, sizing, netlist, tmp_path / "run")
    for vdd, (i_mn, i_mp) in simulated.items():
        assert i_mn == pytest.approx(i_mp, rel=1e-3)
        predicted = stage_op.predicted(sizing, str(BUILT), corner, vdd)
        # Within 12%; a factor of 2 fails, and so did the equal-split model, 2.1 times too high at ss_cold, 2.5 V
        assert predicted == pytest.approx(i_mn, rel=0.12), f"{corner}, {vdd} V"
