import dataclasses
import pathlib
import re

import pytest

from tetra_sizer import annotate, cli, passives, sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "annotate_small.sch"
PASSIVES = ROOT / "tests" / "cases" / "annotate_passives.sch"


@pytest.fixture
def pairs():
    loaded = sizing.load(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    return {
        "pair_n": dataclasses.replace(loaded["pair_n"], w=12.5, l=1.0, units=4),
        "pair_p": dataclasses.replace(loaded["pair_p"], w=20.0, l=2.0, units=16),
    }


def instance_block(text, name):
    start = text.index(f"{{name={name}")
    return text[start:text.index("}\n", start)]


def test_values_written(pairs):
    result = annotate.annotate_text(CASE.read_text(), pairs)
    assert result.instances == ["M1", "M2", "M3"]
    for name in ("M1", "M2"):
        block = instance_block(result.text, name)
        assert "\nW=12.5\n" in block
        assert "\nL=1\n" in block
        assert "\nmult=4\n" in block
    assert "W=20 L=2 nf=1 mult=16" in instance_block(result.text, "M3")


def test_other_text_untouched(pairs):
    result = annotate.annotate_text(CASE.read_text(), pairs)
    assert 'descr="keep W=99 and mult=3 here"' in result.text
    assert "tclcommand=\"puts \\{W=7\\}\"" in result.text
    assert "{sizing=pair_n W=10 in a text is not an instance}" in result.text
    assert "\nW=10\nL=1\nnf=1\nmult=1\n" in instance_block(result.text, "M9")


def test_second_pass_changes_nothing(pairs):
    once = annotate.annotate_text(CASE.read_text(), pairs)
    twice = annotate.annotate_text(once.text, pairs)
    assert twice.changes == []
    assert twice.text == once.text


def test_missing_attribute_added(pairs):
    text = CASE.read_text().replace("name=M3 W=10 ", "name=M3 ")
    result = annotate.annotate_text(text, pairs)
    assert "M3 W absent -> 20" in [str(change) for change in result.changes]
    assert "mult=16 model=pfet_g5v0d10v5 spiceprefix=X sizing=pair_p W=20}" in result.text


def test_fingers_written(pairs):
    fingered = {key: dataclasses.replace(entry, nf=2) for key, entry in pairs.items()}
    result = annotate.annotate_text(CASE.read_text(), fingered)
    assert "\nnf=2\n" in instance_block(result.text, "M1")
    assert "W=20 L=2 nf=2 mult=16" in instance_block(result.text, "M3")
    assert "M2 nf 1 -> 2" in [str(change) for change in result.changes]


def test_repeated_attribute_written_in_every_copy(pairs):
    text = CASE.read_text().replace("sizing=pair_p}", "sizing=pair_p W=30}")
    result = annotate.annotate_text(text, pairs)
    assert "name=M3 W=20 L=2 nf=1 mult=16 model=pfet_g5v0d10v5 spiceprefix=X sizing=pair_p W=20}" in result.text
    changes = [str(change) for change in result.changes]
    assert "M3 W 10 -> 20" in changes and "M3 W 30 -> 20" in changes
    assert annotate.annotate_text(result.text, pairs).changes == []


def test_passives_written():
    entries = {
        "res_z": passives.Resistor("res_z", "sky130_fd_pr__res_xhigh_po_0p69", 12.5),
        "cap_c": passives.Capacitor("cap_c", "sky130_fd_pr__cap_mim_m3_1", 10.0, 20.0),
    }
    result = annotate.annotate_text(PASSIVES.read_text(), entries)
    assert result.instances == ["R1", "C1", "R2"]
    assert "\nL=12.5\n" in instance_block(result.text, "R1") and "\nmult=1\n" in instance_block(result.text, "R1")
    assert "\nL=12.5\n" in instance_block(result.text, "R2") and "\nmult=1" in instance_block(result.text, "R2")
    assert "W=10 L=20 MF=1" in instance_block(result.text, "C1")
    changes = [str(change) for change in result.changes]
    assert "R1 mult 2 -> 1" in changes and "R2 mult absent -> 1" in changes and "C1 MF 2 -> 1" in changes


def test_unknown_entry(pairs):
    text = CASE.read_text().replace("sizing=pair_p", "sizing=pair_x")
    with pytest.raises(annotate.AnnotateError, match=r"M3 names unknown sizing entry \[pair_x\]"):
        annotate.annotate_text(text, pairs)


def test_unterminated_brace(pairs):
    text = CASE.read_text().rstrip().rstrip("}")
    with pytest.raises(annotate.AnnotateError, match="unterminated brace"):
        annotate.annotate_text(text, pairs)


def test_malformed_record(pairs):
    text = CASE.read_text().replace("160 -80 0 0 {name=M3", "160 -80 0 {name=M3")
    with pytest.raises(annotate.AnnotateError, match="malformed instance record"):
        annotate.annotate_text(text, pairs)


def test_no_sized_instance(tmp_path, pairs):
    path = tmp_path / "plain.sch"
    path.write_text(CASE.read_text().replace("sizing=", "note="))
    with pytest.raises(annotate.AnnotateError, match="no instance carries a sizing attribute"):
        annotate.annotate_file(path, pairs)


# COMMAND LINE

def test_check_and_write(tmp_path, capsys):
    schematic = tmp_path / "case.sch"
    schematic.write_text(CASE.read_text())
    source = tmp_path / "sizing.toml"
    text = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    head, entry = text.split("[pair_n]\n", 1)
    entry, tail = entry.split("\n\n", 1)
    entry = re.sub(r"^units = \d+$", "units = 4", entry, flags=re.M)
    source.write_text(head + "[pair_n]\n" + entry + "\n\n" + tail)

    # The case schematic draws M1 with mult=8
    assert cli.main(["annotate", "--check", "--pairs", "--sizing", str(source), str(schematic)]) == 1
    assert "M1 mult 8 -> 4" in capsys.readouterr().err
    assert cli.main(["annotate", "--pairs", "--sizing", str(source), str(schematic)]) == 0
    assert cli.main(["annotate", "--check", "--pairs", "--sizing", str(source), str(schematic)]) == 0


def test_missing_schematic(tmp_path, capsys):
    assert cli.main(["annotate", str(tmp_path / "absent.sch")]) == 1
    assert "cannot read" in capsys.readouterr().err


SIZED_CELLS = ("r2r_pair_n", "r2r_pair_p", "r2r_bias", "r2r_constant_gm", "r2r_summing", "r2r_class_ab",
               "r2r_compensation")


def test_committed_schematics_match_sizing():
    # Every cell with devices; the block r2r_opamp holds instances of these only
    drawn = {path.stem for path in (ROOT / "xschem").glob("*.sch")} - {"r2r_opamp"}
    assert drawn == set(SIZED_CELLS)
    schematics = [str(ROOT / "xschem" / f"{cell}.sch") for cell in SIZED_CELLS]
    sizing_path = str(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    assert cli.main(["annotate", "--check", "--sizing", sizing_path, *schematics]) == 0


def test_a_changed_group_rewrites_exactly_its_devices(tmp_path, capsys):
    source = tmp_path / "sizing.toml"
    text = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    entry = re.search(r"\[devices\.bias_copy_n\]\n(?:.*\n)*?w = (\S+)\n", text)
    changed = text[:entry.start(1)] + "7.77" + text[entry.end(1):]
    source.write_text(changed)
    schematics = []
    for cell in SIZED_CELLS:
        schematics.append(tmp_path / f"{cell}.sch")
        schematics[-1].write_text((ROOT / "xschem" / f"{cell}.sch").read_text())
    assert cli.main(["annotate", "--sizing", str(source), *map(str, schematics)]) == 0
    for path in schematics:
        before = (ROOT / "xschem" / path.name).read_text().splitlines()
        after = path.read_text().splitlines()
        differ = [(old, new) for old, new in zip(before, after) if old != new]
        if path.stem == "r2r_bias":
            # MB2 and MB3 are the group's two devices, one W line each
            assert len(differ) == 2 and all(new == "W=7.77" for _, new in differ)
        else:
            assert differ == []
    # The committed bias cell is now stale against that sizing
    assert cli.main(["annotate", "--check", "--sizing", str(source), str(ROOT / "xschem" / "r2r_bias.sch")]) == 1
    assert capsys.readouterr().err.count("-> 7.77") == 2


# RANGE CELLS

RANGE = ROOT / "layout" / "pair_range.toml"


def test_range_entry_sizes_a_design_schematic(tmp_path, capsys):
    schematic = tmp_path / "r2r_pair_n_max.sch"
    schematic.write_text((ROOT / "xschem" / "r2r_pair_n.sch").read_text())
    assert cli.main(["annotate", "--range", "--sizing", str(RANGE), "--entry", "pair_n=pair_n_max", str(schematic)]) == 0
    corner = sizing.load(RANGE, entries=sizing.RANGE_ENTRIES)["pair_n_max"]
    text = schematic.read_text()
    assert f"W={annotate.format_number(corner.w)}" in text and f"mult={corner.units}" in text
    assert cli.main(["annotate", "--check", "--range", "--sizing", str(RANGE), "--entry", "pair_n=pair_n_max",
                     str(schematic)]) == 0


@pytest.mark.parametrize("entry, message", [
    ("pair_n", "--entry wants SCHEMATIC=FILE"),
    ("pair_n=", "--entry wants SCHEMATIC=FILE"),
    ("pair_n=pair_n_huge", "no entry [pair_n_huge]"),
])
def test_bad_entry_map(tmp_path, capsys, entry, message):
    schematic = tmp_path / "cell.sch"
    schematic.write_text((ROOT / "xschem" / "r2r_pair_n.sch").read_text())
    assert cli.main(["annotate", "--range", "--sizing", str(RANGE), "--entry", entry, str(schematic)]) == 1
    assert message in capsys.readouterr().err


def test_params_hold_range_corners(tmp_path):
    out = tmp_path / "params.tcl"
    assert cli.main(["params", "--sizing", str(ROOT / "design" / "r2r_opamp" / "sizing.toml"),
                     "--range", str(RANGE), "--out", str(out)]) == 0
    names = [line.split()[1] for line in out.read_text().splitlines() if line.startswith("set ")]
    assert names == ["pair_n", "pair_p", "pair_n_min", "pair_n_max", "pair_p_min", "pair_p_max"]


def test_range_entries_stay_out_of_the_sizing_file(tmp_path, capsys):
    sizing_file = tmp_path / "sizing.toml"
    sizing_file.write_text((ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text() + "\n" + RANGE.read_text())
    assert cli.main(["params", "--sizing", str(sizing_file), "--range", str(RANGE), "--out", str(tmp_path / "p.tcl")]) == 1
    assert "unknown entry [pair_n_min]" in capsys.readouterr().err


def test_a_stale_compensation_fails_the_check(tmp_path, capsys):
    schematic = tmp_path / "r2r_compensation.sch"
    schematic.write_text((ROOT / "xschem" / "r2r_compensation.sch").read_text())
    source = tmp_path / "sizing.toml"
    text = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    old = re.search(r"^res_l = (\S+)$", text, re.M).group(1)
    source.write_text(text.replace(f"res_l = {old}", "res_l = 12.5"))
    assert cli.main(["annotate", "--check", "--sizing", str(source), str(schematic)]) == 1
    error = capsys.readouterr().err
    assert f"R1 L {annotate.format_number(float(old))} -> 12.5" in error and "R2 L" in error
    assert "C1" not in error
