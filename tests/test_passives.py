import math
import pathlib

import pytest

from tetra_sizer import kit, passives, sizing, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_square_and_strip_against_the_hand_figures():
    # 35.03 um square: 2.0001 fF/um2 x 1227.1 um2 + 0.15 fF/um x 140.12 um = 2475.3 fF
    assert passives.square_for(2.475e-12) == pytest.approx(35.03, abs=0.011)
    assert passives.capacitance(35.03, 35.03) == pytest.approx(2.4753e-12, rel=1e-4)
    # 59 kOhm: (59000 + 37.1) / 3155.6 = 18.71 um
    assert passives.length_for(59e3) == pytest.approx(18.71, abs=0.006)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_a_capacitance_that_cant_be_drawn_fails(value):
    with pytest.raises(passives.PassiveError):
        passives.square_for(value)


@pytest.mark.parametrize("value", [0.0, 1000.0, math.nan])
def test_a_resistance_under_the_shortest_strip_fails(value):
    with pytest.raises(passives.PassiveError):
        passives.length_for(value)


def test_the_drawn_pair_against_ngspice(tmp_path):
    """Second simulation: the committed compensation's capacitor and resistor in ngspice."""
    groups = sizing.load_groups(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    capacitor, resistor = groups["cap_c"], groups["res_z"]
    deck = "\n".join([
        "tetra-sizer compensation passives",
        kit.find().lib_line("tt"),
        "v1 a 0 dc 0 ac 1",
        f"xc a 0 {capacitor.device} w={capacitor.w:g} l={capacitor.l:g} mf=1",
        "v2 b 0 dc 1",
        f"xr b 0 0 {resistor.device} l={resistor.l:g} mult=1",
        ".control", "op", "let r = -1/i(v2)", f"print r >> {spice.RESULTS}",
        "ac lin 1 1meg 1meg", "let c = imag(-i(v1))/(2*pi*1e6)", f"print c >> {spice.RESULTS}",
        ".endc", ".end",
    ]) + "\n"
    values = spice.run(deck, tmp_path / "run", expect=["r", "c"], name="passives")
    design = sizing.parse_groups((ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text())
    assert values["c"] == pytest.approx(passives.capacitance(capacitor.w, capacitor.l), rel=0.005)
    assert values["r"] == pytest.approx(passives.resistance(resistor.l), rel=0.005)
    assert set(design) >= {"cap_c", "res_z"}


@pytest.mark.parametrize("old, new, message", [
    ('cap_device = "sky130_fd_pr__cap_mim_m3_1"', 'cap_device = "nokit_cap"', "'cap_device' must be"),
    ("res_l = ", "res_w = 0.69\nres_l = ", "unknown key 'res_w'"),
    ("cap_w = ", "cap_x = ", "lacks 'cap_w'"),
])
def test_a_garbled_compensation_fails(old, new, message):
    text = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    assert old in text
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse_groups(text.replace(old, new, 1))


def test_a_sizing_without_compensation_fails():
    text = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    head, rest = text.split("[compensation]\n", 1)
    rest = rest.split("\n\n", 1)[1]
    with pytest.raises(sizing.SizingError, match=r"\[compensation\] is missing"):
        sizing.parse_groups(head + rest)
