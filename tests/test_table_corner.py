import os
import pathlib
import shutil

import pytest

from tetra_sizer import cli, corners, kit, pelgrom, sizing, tables
from tetra_sizer import spec as specs
from tetra_sizer.lookup import Lookup

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
CORNERS = ROOT / "spec" / "corners.toml"
SPEC = ROOT / "spec" / "r2r_opamp.toml"
DESIGN = ROOT / "design" / "r2r_opamp"
EXCERPT = ROOT / "tests" / "cases" / "tables" / "tt_nfet_excerpt.csv"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


def place(root, corner, text, device=NFET):
    path = tables.table_path(root, corner, device)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def excerpt_with(field, value):
    """The excerpt with one header field set to value, or without the field when value is None."""
    lines = []
    for line in EXCERPT.read_text().splitlines(keepends=True):
        if line.startswith(f"# {field} = "):
            if value is None:
                continue
            line = f"# {field} = {value}\n"
        lines.append(line)
    return "".join(lines)


def built_names():
    names = [corner.name for corner in specs.load(SPEC, root=ROOT).corners]
    for name in names:
        for device in kit.DEVICES:
            if not tables.table_path(BUILT, name, device).is_file():
                pytest.fail(f"{tables.table_path(BUILT, name, device)} is missing; make tables builds it")
    return names


def linked_tables(folder, names):
    """Every built table and the mismatch file as links under folder."""
    for name in names:
        (folder / name).mkdir(parents=True)
        for device in kit.DEVICES:
            os.symlink(tables.table_path(BUILT, name, device), tables.table_path(folder, name, device))
    os.symlink(BUILT / tables.MISMATCH_FILE, folder / tables.MISMATCH_FILE)
    return folder


# HEADER AGAINST THE CORNER

def test_the_excerpt_loads_at_its_own_corner(tmp_path):
    place(tmp_path, "tt", EXCERPT.read_text())
    assert Lookup.load(tmp_path, "tt", NFET, corner_file=CORNERS).corner == "tt"


def test_a_tt_table_in_the_ff_hot_folder_fails_naming_the_file(tmp_path):
    path = place(tmp_path, "ff_hot", EXCERPT.read_text())
    with pytest.raises(tables.TableError) as error:
        Lookup.load(tmp_path, "ff_hot", NFET, corner_file=CORNERS)
    assert str(error.value).startswith(f"{path}: header corner is tt, expected ff_hot")


def test_the_built_tt_nfet_in_the_ff_hot_folder_fails(tmp_path):
    source = tables.table_path(BUILT, "tt", NFET)
    if not source.is_file():
        pytest.fail(f"{source} is missing; make tables builds it")
    path = tables.table_path(tmp_path, "ff_hot", NFET)
    path.parent.mkdir()
    os.symlink(source, path)
    with pytest.raises(tables.TableError, match=f"^{path}: header corner is tt, expected ff_hot"):
        Lookup.load(tmp_path, "ff_hot", NFET, corner_file=CORNERS)


@pytest.mark.parametrize("field, value, message", [
    ("kit", "nokit", "header kit is nokit, expected sky130A"),
    ("corner", "tt_hot", "header corner is tt_hot, expected tt"),
    ("process", "ff", "header process is ff, expected tt"),
    ("temp", "27.001", "header temp is 27.001, expected 27"),
    ("temp", "26.999", "header temp is 26.999, expected 27"),
    ("temp", "-27", "header temp is -27, expected 27"),
    ("device", "sky130_fd_pr__pfet_g5v0d10v5", "header device is sky130_fd_pr__pfet_g5v0d10v5, "
                                                "expected sky130_fd_pr__nfet_g5v0d10v5"),
    ("kit", None, "header has no kit"),
    ("process", None, "header has no process"),
    ("temp", None, "header has no temp"),
    ("device", None, "header has no device"),
    ("temp", "warm", "temp 'warm' is not a number"),
    ("temp", "nan", "header temp is nan"),
])
def test_a_header_field_that_differs_fails_by_name(tmp_path, field, value, message):
    path = place(tmp_path, "tt", excerpt_with(field, value))
    with pytest.raises(tables.TableError) as error:
        Lookup.load(tmp_path, "tt", NFET, corner_file=CORNERS)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)


def test_the_same_temperature_written_otherwise_loads(tmp_path):
    place(tmp_path, "tt", excerpt_with("temp", "27.0"))
    assert Lookup.load(tmp_path, "tt", NFET, corner_file=CORNERS).corner == "tt"


def test_a_corner_given_as_an_object_is_checked(tmp_path):
    place(tmp_path, "tt", EXCERPT.read_text())
    with pytest.raises(tables.TableError, match="header temp is 27, expected 28"):
        Lookup.load(tmp_path, corners.Corner("tt", "tt", 28.0), NFET)


def test_a_garbled_header_line_fails(tmp_path):
    place(tmp_path, "tt", EXCERPT.read_text().replace("# temp = 27\n", "# temp 27\n"))
    with pytest.raises(tables.TableError, match="unparsed header line"):
        Lookup.load(tmp_path, "tt", NFET, corner_file=CORNERS)


def test_a_table_without_header_fails(tmp_path):
    lines = EXCERPT.read_text().splitlines(keepends=True)
    place(tmp_path, "tt", "".join(line for line in lines if not line.startswith("#")))
    with pytest.raises(tables.TableError, match="header has no kit"):
        Lookup.load(tmp_path, "tt", NFET, corner_file=CORNERS)


def test_an_unknown_corner_or_corner_file_fails(tmp_path):
    place(tmp_path, "tt", EXCERPT.read_text())
    with pytest.raises(corners.CornerError, match="no corner tt_warm"):
        Lookup.load(tmp_path, "tt_warm", NFET, corner_file=CORNERS)
    with pytest.raises(corners.CornerError, match="cannot read"):
        Lookup.load(tmp_path, "tt", NFET, corner_file=tmp_path / "corners.toml")


def test_an_unknown_device_fails(tmp_path):
    place(tmp_path, "tt", EXCERPT.read_text(), device="nfet_01v8")
    with pytest.raises(tables.TableError, match="no device nfet_01v8"):
        Lookup.load(tmp_path, "tt", "nfet_01v8", corner_file=CORNERS)


# MISMATCH FILE

def mismatch_text():
    values = {name: (1 if index % 2 else -1) * 2e-3 for device in kit.DEVICES for size in pelgrom.SIZES
              for index, name in enumerate(pelgrom.result_names(device, size))}
    return pelgrom.toml_text("sky130A", pelgrom.figures(values))


def test_the_mismatch_corner_is_the_tt_of_the_corner_file():
    tt = corners.select(corners.load(CORNERS), [pelgrom.CORNER.name])[0]
    assert (tt.process, tt.temp) == (pelgrom.CORNER.process, pelgrom.CORNER.temp)


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "nokit"', "kit is 'nokit', expected 'sky130A'"),
    ('corner = "tt"', 'corner = "ff_hot"', "corner is 'ff_hot', expected 'tt'"),
    ('process = "tt"', 'process = "ff"', "process is 'ff', expected 'tt'"),
    ("temp = 27.0", "temp = 27.1", "temp is 27.1, expected 27.0"),
    ("temp = 27.0", 'temp = "27"', "temp is '27', expected 27.0"),
    ('process = "tt"\n', "", "no process"),
    ('device = "sky130_fd_pr__nfet_g5v0d10v5"', 'device = "sky130_fd_pr__pfet_g5v0d10v5"',
     "[nfet_g5v0d10v5] device is 'sky130_fd_pr__pfet_g5v0d10v5'"),
    ('device = "sky130_fd_pr__pfet_g5v0d10v5"\n', "", "[pfet_g5v0d10v5] device is None"),
])
def test_a_mismatch_file_of_another_corner_fails(tmp_path, old, new, message):
    text = mismatch_text()
    assert text.count(old) == 1
    path = tmp_path / "pelgrom.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(pelgrom.PelgromError) as error:
        pelgrom.read(path)
    assert str(error.value).startswith(f"{path}: ") and message in str(error.value)


def test_the_mismatch_file_reads_at_its_corner(tmp_path):
    path = tmp_path / "pelgrom.toml"
    path.write_text(mismatch_text())
    assert pelgrom.read(path)["process"] == "tt"


# DIGEST

def small_tables(root):
    place(root, "tt", EXCERPT.read_text())
    place(root, "tt", excerpt_with("device", "sky130_fd_pr__pfet_g5v0d10v5"), device=PFET)
    place(root, "ss_cold", EXCERPT.read_text())
    place(root, "ss_cold", excerpt_with("device", "sky130_fd_pr__pfet_g5v0d10v5"), device=PFET)
    (root / tables.MISMATCH_FILE).write_text(mismatch_text())
    return root


def test_the_digest_follows_every_byte(tmp_path):
    root = small_tables(tmp_path)
    first = tables.digest(root, ["tt", "ss_cold"])
    assert sizing.DIGEST.fullmatch(first)
    assert tables.digest(root, ["ss_cold", "tt"]) == first

    path = tables.table_path(root, "ss_cold", PFET)
    original = path.read_bytes()
    changed = bytearray(original)
    changed[-3] = ord("7") if changed[-3] != ord("7") else ord("8")
    path.write_bytes(bytes(changed))
    assert tables.digest(root, ["tt", "ss_cold"]) != first
    path.write_bytes(original)
    assert tables.digest(root, ["tt", "ss_cold"]) == first

    mismatch = root / tables.MISMATCH_FILE
    mismatch.write_text(mismatch.read_text().replace("seed = 7", "seed = 8"))
    assert tables.digest(root, ["tt", "ss_cold"]) != first


def test_the_digest_knows_which_file_holds_which_bytes(tmp_path):
    root = small_tables(tmp_path)
    first = tables.digest(root, ["tt", "ss_cold"])
    nfet, pfet = tables.table_path(root, "tt", NFET), tables.table_path(root, "tt", PFET)
    nfet_text, pfet_text = nfet.read_text(), pfet.read_text()
    nfet.write_text(pfet_text)
    pfet.write_text(nfet_text)
    assert tables.digest(root, ["tt", "ss_cold"]) != first
    assert tables.digest(root, ["tt"]) != first


@pytest.mark.parametrize("missing", ["ss_cold/pfet_g5v0d10v5.csv", "pelgrom.toml"])
def test_the_digest_of_a_missing_file_fails(tmp_path, missing):
    root = small_tables(tmp_path)
    (root / missing).unlink()
    with pytest.raises(tables.TableError, match=f"{root / missing}: cannot read"):
        tables.digest(root, ["tt", "ss_cold"])


def source_with(text, digest):
    lines = [line for line in text.splitlines(keepends=True) if not line.startswith("tables_digest = ")]
    text = "".join(lines)
    if digest is None:
        return text
    return text.replace('tables = "build/tables"\n', f'tables = "build/tables"\ntables_digest = "{digest}"\n', 1)


@pytest.mark.parametrize("digest, message", [
    ("0" * 63, "must be 64 hex digits"),
    ("0" * 65, "must be 64 hex digits"),
    ("A" * 64, "must be 64 hex digits"),
    ("g" + "0" * 63, "must be 64 hex digits"),
])
def test_a_garbled_digest_fails(digest, message):
    text = source_with((DESIGN / "sizing.toml").read_text(), digest)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(text)


def test_a_digest_of_64_hex_digits_reads():
    sizing.parse(source_with((DESIGN / "sizing.toml").read_text(), "0123456789abcdef" * 4))


# REPLAY

def replay_folder(folder, tables_root, digest):
    """A spec on tables_root, and an output folder with the study and a sizing recording digest."""
    limits = ROOT / "signoff" / "r2r_opamp.limits.toml"
    text = SPEC.read_text().replace('limits = "signoff/r2r_opamp.limits.toml"', f'limits = "{limits}"')
    text = text.replace('tables = "build/tables"', f'tables = "{tables_root}"')
    spec = folder / "spec.toml"
    spec.write_text(text)
    out = folder / "design"
    out.mkdir()
    shutil.copy(DESIGN / "study.csv", out / "study.csv")
    (out / "sizing.toml").write_text(source_with((DESIGN / "sizing.toml").read_text(), digest))
    return spec, out


def replay(spec, out):
    return cli.main(["size", "--replay", "--spec", str(spec), "--out", str(out), "--jobs", "1"])


def test_a_replay_on_a_changed_table_fails(tmp_path, capsys):
    names = built_names()
    root = linked_tables(tmp_path / "tables", names)
    recorded = tables.digest(root, names)

    # One digit of the last row of one table
    path = tables.table_path(root, "ss_hot", PFET)
    content = bytearray(path.read_bytes())
    path.unlink()
    content[-3] = ord("7") if content[-3] != ord("7") else ord("8")
    path.write_bytes(bytes(content))

    spec, out = replay_folder(tmp_path, root, recorded)
    before = (out / "sizing.toml").read_text()
    assert replay(spec, out) == 1
    error = capsys.readouterr().err
    assert f"{root}: the tables differ from those of the study" in error
    assert (out / "sizing.toml").read_text() == before
    assert not (out / "report.md").exists()


@pytest.mark.parametrize("digest, message", [
    (None, "records no tables_digest"),
    ("0" * 63, "must be 64 hex digits"),
])
def test_a_replay_without_a_recorded_digest_fails(tmp_path, capsys, digest, message):
    built_names()
    spec, out = replay_folder(tmp_path, BUILT, digest)
    assert replay(spec, out) == 1
    assert message in capsys.readouterr().err
    assert not (out / "report.md").exists()


def test_a_replay_without_a_sizing_fails(tmp_path, capsys):
    built_names()
    spec, out = replay_folder(tmp_path, BUILT, None)
    (out / "sizing.toml").unlink()
    assert replay(spec, out) == 1
    assert f"{out / 'sizing.toml'}: cannot read" in capsys.readouterr().err


def test_a_replay_with_a_tt_table_at_ff_hot_fails_naming_it(tmp_path, capsys, monkeypatch):
    names = built_names()
    root = linked_tables(tmp_path / "tables", names)
    swapped = tables.table_path(root, "ff_hot", NFET)
    swapped.unlink()
    os.symlink(tables.table_path(BUILT, "tt", NFET), swapped)

    # The digest of these very tables is recorded, so the header check is what stops the run
    spec, out = replay_folder(tmp_path, root, tables.digest(root, names))
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", "--replay", "--spec", str(spec), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert f"{swapped}: header corner is tt, expected ff_hot" in error
    assert not (out / "report.md").exists()
