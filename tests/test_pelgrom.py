import shutil
from pathlib import Path

import pytest

from tetra_sizer import kit as kits
from tetra_sizer import pelgrom, spice

# Enough for the deck text, which never opens the library
PAPER_KIT = kits.Kit(name="sky130A", root=Path("/no/pdk/sky130A"),
                     library=Path("/no/pdk/sky130A/libs.tech/combined/sky130.lib.spice"))


def synthetic_values(millivolts):
    """Results of the deck with every pair of a device and size at +-millivolts in turn."""
    values = {}
    for device in kits.DEVICES:
        for size in pelgrom.SIZES:
            for index, name in enumerate(pelgrom.result_names(device, size)):
                values[name] = (1 if index % 2 else -1) * millivolts[device, size] * 1e-3
    return values


def good_text():
    groups = [(device, size) for device in kits.DEVICES for size in pelgrom.SIZES]
    millivolts = {group: 2.0 + index for index, group in enumerate(groups)}
    return pelgrom.toml_text("sky130A", pelgrom.figures(synthetic_values(millivolts)))


# FIT

def test_fit_by_hand():
    assert pelgrom.pair_avt(4.0, 10.0) == pytest.approx(12.649, abs=1e-3)
    assert pelgrom.pair_avt(2.0, 40.0) == pytest.approx(12.649, abs=1e-3)
    assert pelgrom.fit_avt([4.0, 2.0], [10.0, 40.0]) == pytest.approx(12.649, abs=1e-3)

    # (4/sqrt(10) + 3/sqrt(40)) / (1/10 + 1/40)
    assert pelgrom.fit_avt([4.0, 3.0], [10.0, 40.0]) == pytest.approx(13.914, abs=1e-3)


def test_figures_of_synthetic_results():
    millivolts = {(device, size): 1.0 for device in kits.DEVICES for size in pelgrom.SIZES}
    result = pelgrom.figures(synthetic_values(millivolts))

    # 100 samples of +-1 mV with ddof=1: sqrt(100/99) mV
    for device in kits.DEVICES:
        assert result[device]["w10_l1"]["sigma_mv"] == pytest.approx(1.00504, abs=1e-5)
        assert result[device]["w10_l1"]["avt_mv_um"] == pytest.approx(1.00504 * 10 ** 0.5, abs=1e-4)
        assert result[device]["w10_l4"]["avt_mv_um"] == pytest.approx(1.00504 * 40 ** 0.5, abs=1e-4)


# FILE

def test_good_file_reads(tmp_path):
    path = tmp_path / "pelgrom.toml"
    path.write_text(good_text())
    data = pelgrom.read(path)

    assert path.read_text().startswith("# written by tetra_sizer.pelgrom: kit sky130A, corner tt")
    assert data["seed"] == pelgrom.SEED
    assert data["sigma_relative_error"] == pytest.approx(0.0711, abs=1e-4)
    assert set(data["nfet_g5v0d10v5"]) == {"device", "avt_mv_um", "w10_l1", "w10_l4"}


@pytest.mark.parametrize("old, new, message", [
    ("seed = 7\n", "", "no seed"),
    ("avt_mv_um = ", "avt = ", "[nfet_g5v0d10v5] has no avt_mv_um"),
    ("sigma_mv = ", "sigma = ", "[nfet_g5v0d10v5.w10_l1] has no sigma_mv"),
    ("sigma_mv = 2.0101", "sigma_mv = 2.01x", "garbled"),
    ("sigma_mv = 2.0101", 'sigma_mv = "2.0101"', "is not a number"),
    ("sigma_mv = 2.0101", "sigma_mv = -2.0101", "not a positive number"),
    ("avt_mv_um = 8.8990", "avt_mv_um = 0.0", "not a positive number"),
    ("avt_mv_um = 8.8990", "avt_mv_um = nan", "not a positive number"),
    ("avt_mv_um = 6.3564", "avt_mv_um = inf", "not a positive number"),
])
def test_bad_file(tmp_path, old, new, message):
    text = good_text()
    assert old in text
    path = tmp_path / "pelgrom.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(pelgrom.PelgromError) as error:
        pelgrom.read(path)
    assert message in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="cannot read"):
        pelgrom.read(tmp_path / "pelgrom.toml")


# DECK

def test_deck_pairs():
    text, names = pelgrom.deck(PAPER_KIT)
    lines = text.splitlines()

    assert len(names) == len(set(names)) == 2 * 2 * 100
    assert [line for line in lines if line.startswith(".lib")] == [f".lib {PAPER_KIT.library} tt_mm"]
    assert ".temp 27" in lines
    assert ".option seed=7" in lines

    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 800
    for subcircuit in kits.DEVICES.values():
        for width, length in pelgrom.SIZES.values():
            assert sum(f" {subcircuit} w={width:g} l={length:g} nf=1" in line for line in instances) == 200

    for name in names:
        assert f"let {name} = v({name}_a) - v({name}_b)" in lines
        assert f"print {name} >> results.txt" in lines


# REAL RUNS

@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def real_kit(ngspice):
    try:
        return kits.find()
    except kits.KitError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def first_run(real_kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("pelgrom") / "pelgrom.toml"
    return out, pelgrom.run(real_kit, out)


def test_real_run(first_run):
    out, data = first_run
    assert pelgrom.read(out) == data
    for device in kits.DEVICES:
        entry = data[device]
        assert 5 < entry["avt_mv_um"] < 40
        assert 5 < entry["w10_l1"]["avt_mv_um"] < 40
        assert 5 < entry["w10_l4"]["avt_mv_um"] < 40
        assert entry["w10_l1"]["sigma_mv"] > entry["w10_l4"]["sigma_mv"]


# Hand figure from the kit's mismatch parameters: each device draws a VT shift of
# sw_mm_vth0 / sqrt(W L), with sw_mm_vth0 = 8.2 mV um (nfet) and 12.0 mV um (pfet),
# so a pair difference has AVT = sqrt(2) sw_mm_vth0 = 11.60 and 16.97 mV um.
@pytest.mark.parametrize("device, hand", [("nfet_g5v0d10v5", 11.60), ("pfet_g5v0d10v5", 16.97)])
def test_avt_against_kit_parameter(first_run, device, hand):
    _, data = first_run
    # Three standard errors of the fit over two sizes of 100 samples
    assert data[device]["avt_mv_um"] == pytest.approx(hand, rel=0.15)


def test_same_seed_same_figures(real_kit, first_run, tmp_path):
    out, data = first_run
    assert pelgrom.run(real_kit, tmp_path / "pelgrom.toml") == data

    results = [path.parent / "run" / "pelgrom" / spice.RESULTS for path in (out, tmp_path / "pelgrom.toml")]
    assert results[0].read_bytes() == results[1].read_bytes()


def test_failed_run_leaves_no_file(ngspice, tmp_path):
    out = tmp_path / "pelgrom.toml"
    out.write_text(good_text())
    with pytest.raises(pelgrom.PelgromError, match="ngspice.log"):
        pelgrom.run(PAPER_KIT, out)
    assert not out.exists()
