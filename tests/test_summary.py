import pathlib

import pytest

from tetra_sizer import corners, summary, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def rows():
    chosen = corners.select(corners.load(ROOT / "spec" / "corners.toml"), ["tt", "ss_cold"])
    for corner in chosen:
        for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
            if not tables.table_path(BUILT, corner.name, device).is_file():
                pytest.fail(f"{tables.table_path(BUILT, corner.name, device)} is missing; make tables builds it")
    return {(row[0], row[1]): row for row in summary.rows(BUILT, chosen)}


# Second simulation: the plan's probe of W/L = 10 at 10 uA and VSB = 0 read VGS of
# 0.91 and 1.01 V (nfet) and VSG of 1.20 and 1.35 V (pfet) at tt 27 C and ss -40 C.
@pytest.mark.parametrize("corner, device, volts", [
    ("tt", "nfet_g5v0d10v5", 0.91),
    ("ss_cold", "nfet_g5v0d10v5", 1.01),
    ("tt", "pfet_g5v0d10v5", 1.20),
    ("ss_cold", "pfet_g5v0d10v5", 1.35),
])
def test_reference_vgs(rows, corner, device, volts):
    assert float(rows[(corner, device)][2]) == pytest.approx(volts, abs=0.015)


def test_markdown_table(rows):
    text = summary.markdown(list(rows.values()), pelgrom={"nfet_g5v0d10v5": 12.3})
    lines = text.splitlines()
    assert lines[0] == "# Device tables"
    assert sum(line.startswith("| tt ") or line.startswith("| ss_cold ") for line in lines) == 4
    assert "- nfet_g5v0d10v5: 12.30 mV um" in lines
