import pathlib
import shutil
import sys

import pytest

from tetra_sizer import cli, confirm, kit, report, search, tables
from tetra_sizer import spec as specs

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))
from choice import SIZED  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "r2r_opamp.limits.toml"
SPEC = ROOT / "spec" / "r2r_opamp.toml"


@pytest.fixture(scope="module")
def spec():
    for corner in specs.load(SPEC, root=ROOT).corners:
        for device in kit.DEVICES:
            if not tables.table_path(BUILT, corner.name, device).is_file():
                pytest.fail(f"{tables.table_path(BUILT, corner.name, device)} is missing; make tables builds it")
    return specs.load(SPEC, root=ROOT)


@pytest.fixture(scope="module")
def digest(spec):
    return tables.digest(spec.tables, [corner.name for corner in spec.corners])


def _spec_copy(folder, limits_text=None, tables_root=BUILT, extra=""):
    limits = folder / "limits.toml"
    limits.write_text(limits_text if limits_text is not None else LIMITS.read_text())
    text = SPEC.read_text()
    text = text.replace('limits = "signoff/r2r_opamp.limits.toml"', f'limits = "{limits}"')
    text = text.replace('tables = "build/tables"', f'tables = "{tables_root}"')
    path = folder / "spec.toml"
    path.write_text(text + extra)
    return path


def test_a_fixed_seed_gives_the_same_trials_twice(spec, digest, tmp_path):
    runs = [search.run(spec, tmp_path / f"{name}.journal", "study", digest, trials=4, seed=3, jobs=1, batch=4)
            for name in ("first", "second")]
    first, second = (search.trials_frame(outcome.study) for outcome in runs)
    assert first.equals(second)
    assert first["trial"].tolist() == [0, 1, 2, 3]


def test_the_first_trial_is_the_starting_point(spec, digest, tmp_path):
    outcome = search.run(spec, tmp_path / "study.journal", "study", digest, trials=1, seed=3, jobs=1, batch=1)
    from tetra_sizer.topologies import r2r
    assert outcome.finished == 1
    assert outcome.study.trials[0].params == r2r.START


def test_an_infeasible_spec_names_its_rows_and_keeps_the_sizing(tmp_path, capsys):
    text = LIMITS.read_text().replace('figure = "loop.gain_db"\nmin = 75', 'figure = "loop.gain_db"\nmin = 300')
    assert "min = 300" in text
    path = _spec_copy(tmp_path, text)
    out = tmp_path / "design"
    out.mkdir()
    (out / "sizing.toml").write_text("previous\n")
    status = cli.main(["size", "--spec", str(path), "--out", str(out), "--trials", "2", "--jobs", "1",
                       "--storage", str(tmp_path / "study.journal")])
    error = capsys.readouterr().err
    assert status == 1
    # Two trials of this space do not size (the start's cascode bias diodes are too narrow), so the
    # rows are named from a choice that sizes
    assert "no sizing meets" in error and "no trial could be sized" in error
    assert (out / "sizing.toml").read_text() == "previous\n"
    assert not (out / "report.md").exists() and not (out / "study.csv").exists()
    lines = report.failing(search.Evaluation(specs.load(path))(SIZED))
    assert any(line.startswith("gain_3v3 at ") and "needs >= 300 dB" in line for line in lines)


def _row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1, f"the report has {len(lines)} lines of row {name}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.mark.parametrize("psrr_min", [70, 150])
def test_the_report_does_not_judge_the_psrr_estimate(tmp_path, spec, psrr_min):
    # The PSRR estimate leaves out the input stage's path, so the report gives it as not judged
    # whether the estimate meets the limit (70 dB) or not (150 dB); the other rows keep yes and no
    text = LIMITS.read_text()
    if psrr_min != 70:
        text = text.replace('figure = "psrr.psrr_dc_db"\nmin = 70', f'figure = "psrr.psrr_dc_db"\nmin = {psrr_min}')
        assert f"min = {psrr_min}" in text
    path = _spec_copy(tmp_path, text)
    loaded = specs.load(path)
    found = search.Evaluation(loaded)(SIZED)
    (psrr,) = [passes for row, _, _, passes in found.rows if row.name == "psrr_dc"]
    assert psrr is (psrr_min == 70)
    written = report.render(found, loaded, "test", "test")
    assert _row_line(written, "psrr_dc")[4] == "not judged (estimate)"
    assert _row_line(written, "gain_3v3")[4] == "yes"
    assert _row_line(written, "area")[4] == "**no**"


def test_a_missing_table_is_named(tmp_path, capsys):
    partial = tmp_path / "tables"
    shutil.copytree(BUILT / "tt", partial / "tt")
    path = _spec_copy(tmp_path, tables_root=partial)
    status = cli.main(["size", "--spec", str(path), "--out", str(tmp_path / "design"), "--trials", "1"])
    error = capsys.readouterr().err
    assert status == 1
    assert "tt_cold/nfet_g5v0d10v5.csv: no table" in error


@pytest.mark.parametrize("change, message", [
    (("trials = 8000", "trials = 0"), "'trials' = 0 is outside"),
    (("seed = 20261225", 'seed = "x"'), "'seed' must be an integer"),
    (("topology = \"r2r\"", "topology = \"miller\""), "topology 'miller'"),
    (("[search]", "[search]\ntime_limit = 60"), "unknown keys time_limit"),
    (("ibias_ua = 5.0", "ibias_ua = 5.0 ="), "not valid TOML"),
    (("offset_target_mv = 1.69", ""), "lacks 'offset_target_mv'"),
])
def test_a_malformed_spec_file_fails_naming_it(tmp_path, capsys, change, message):
    path = _spec_copy(tmp_path)
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    status = cli.main(["size", "--spec", str(path), "--out", str(tmp_path / "design"), "--trials", "1"])
    error = capsys.readouterr().err
    assert status == 1
    assert str(path) in error and message in error


def test_a_limits_row_the_equations_do_not_know_fails(tmp_path, spec):
    text = LIMITS.read_text().replace('figure = "slew.sr_vus"', 'figure = "slew.sr_kvus"')
    path = _spec_copy(tmp_path, text)
    evaluate = search.Evaluation(specs.load(path))
    from tetra_sizer.topologies import r2r
    with pytest.raises(r2r.DesignError, match="no figure slew.sr_kvus"):
        evaluate(SIZED)


def test_a_study_without_a_feasible_trial_can_not_be_replayed(tmp_path):
    study = tmp_path / "study.csv"
    study.write_text("# generated by the test: optuna TPE, seed 1, 1 trials\ntrial,cost,violation\n0,10000,10\n")
    with pytest.raises(search.SearchError, match="lacks the columns"):
        search.best_choice(study)


def test_a_study_without_its_header_can_not_be_replayed(tmp_path):
    study = tmp_path / "study.csv"
    study.write_text("trial,cost,violation\n0,10000,10\n")
    with pytest.raises(search.SearchError, match="seed and trial count"):
        search.best_choice(study)


def test_the_committed_sizing_is_the_replay_of_its_study(tmp_path, spec, monkeypatch):
    design = ROOT / "design" / "r2r_opamp"
    out = tmp_path / "design"
    out.mkdir()
    shutil.copy(design / "study.csv", out / "study.csv")
    shutil.copy(design / search.REJECTED, out / search.REJECTED)
    shutil.copy(design / "sizing.toml", out / "sizing.toml")
    monkeypatch.chdir(ROOT)
    status = cli.main(["size", "--replay", "--out", str(out), "--jobs", "1"])
    assert status == 0
    for name in ("sizing.toml", "report.md"):
        written = (out / name).read_text().replace(str(out), "design/r2r_opamp")
        committed = (design / name).read_text()
        if name == "report.md":
            assert confirm.SECTION in committed, "make check-prediction has not written into report.md"
            committed = confirm.without_section(committed)
        assert written == committed, f"{name} differs from the replay of its study"
