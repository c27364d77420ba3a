import math
import pathlib
import sys

import numpy as np
import pytest

from tetra_sizer import kit, pelgrom, search, spice, tables
from tetra_sizer import spec as specs
from tetra_sizer.lookup import Lookup, OutsideTable
from tetra_sizer.topologies import r2r

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))
from choice import SIZED  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
AVT = {"nfet_g5v0d10v5": 12.0, "pfet_g5v0d10v5": 17.0}
IBIAS = 5e-6


def _need_tables(root=BUILT, corners=("tt",)):
    for corner in corners:
        for device in kit.DEVICES:
            path = tables.table_path(root, corner, device)
            if not path.is_file():
                pytest.fail(f"{path} is missing; make tables builds it")


@pytest.fixture(scope="module")
def start():
    _need_tables()
    sizing = r2r.size(SIZED, str(BUILT), IBIAS)
    figures = r2r.Evaluator(sizing, str(BUILT), AVT).run(r2r.Condition("tt", 3.3, 10e-12))
    return sizing, figures


def _lookup(device):
    return Lookup.load(BUILT, "tt", r2r.TABLE[device])


# STEPS

# 21 coarse and 93 or 61 fine steps, of which 3 or 12 coincide
@pytest.mark.parametrize("vdd, count", [(3.3, 21 + 93 - 3), (2.5, 21 + 61 - 12)])
def test_steps_hold_the_coarse_and_fine_grids(vdd, count):
    values, coarse = r2r.steps(vdd)
    assert values[0] == 0 and values[-1] == pytest.approx(vdd)
    assert coarse.sum() == 21
    fine = values[(values >= 0.4 - 1e-9) & (values <= vdd - 0.6 + 1e-9)]
    assert {round(0.4 + 0.025 * k, 4) for k in range(int(round((vdd - 1.0) / 0.025)) + 1)} <= set(values)
    assert len(values) == count


# SIZES

def test_start_sizes_keep_the_generators_range_and_the_loop_units(start):
    sizing, _ = start
    for name in ("pair_n", "pair_p"):
        group = sizing[name]
        assert 4.0 <= group.w <= 24.15 and 0.5 <= group.l <= 8.0 and group.units % 4 == 0
    assert sizing["stack_n"].units == 2 * sizing["float_n"].units
    assert sizing["out_n"].units == 2 * sizing.n
    assert sizing["switch_p"].units == 2 * sizing["pair_p"].units


def test_wp_follows_a_pmos_table_of_scaled_mobility(tmp_path):
    """Currents and conductances of the PMOS table times k leave gm/ID as it was, so the
    gm-matched PMOS unit must be 1/k as wide. A fixed mobility ratio would not move."""
    _need_tables()
    factor = 1.6
    for device in kit.DEVICES:
        table = tables.read_table(tables.table_path(BUILT, "tt", device))
        frame = table.data.copy()
        if device.startswith("pfet"):
            for column in ("id", "gm", "gds", "gmbs", "id_w", "ft"):
                frame[column] = frame[column] * factor
        path = tables.table_path(tmp_path, "tt", device)
        path.parent.mkdir(parents=True, exist_ok=True)
        tables.write_table(path, frame, table.meta)
    plain = r2r.size(SIZED, str(BUILT), IBIAS)
    scaled = r2r.size(SIZED, str(tmp_path), IBIAS)
    ratio_plain = plain["out_p"].width / plain["out_n"].width
    ratio_scaled = scaled["out_p"].width / scaled["out_n"].width
    assert ratio_plain / ratio_scaled == pytest.approx(factor, rel=0.02)


def test_pair_balance_follows_the_body_bias_of_the_nmos_table(tmp_path):
    """With the NMOS curves of each VSB replaced by those of the next VSB up, the NMOS pair
    alone at the VDD step sits at a stronger reverse body bias, which raises its gm/ID."""
    _need_tables()
    for device in kit.DEVICES:
        table = tables.read_table(tables.table_path(BUILT, "tt", device))
        frame = table.data.copy()
        if device.startswith("nfet"):
            shape = tuple(len(np.unique(frame[axis])) for axis in ("l", "vsb", "vds", "vgs"))
            for column in tables.VALUES + tables.DERIVED:
                values = frame[column].to_numpy().reshape(shape)
                shifted = np.concatenate([values[:, 1:], values[:, -1:]], axis=1)
                frame[column] = shifted.reshape(-1)
        path = tables.table_path(tmp_path, "tt", device)
        path.parent.mkdir(parents=True, exist_ok=True)
        tables.write_table(path, frame, table.meta)

    # The start's NMOS pair, at L = 2 um
    choice = {**SIZED, **{name: r2r.START[name] for name in ("pair_n_units", "pair_n_w", "pair_n_l")}}

    def balance(root):
        sizing = r2r.size(choice, str(root), IBIAS)
        figures = r2r.Evaluator(sizing, str(root), AVT).run(r2r.Condition("tt", 3.3, 10e-12))
        return figures["gm_n"][-1] / figures["gm_p"][0], figures["v_sn"][-1]

    plain, source = balance(BUILT)
    stronger, _ = balance(tmp_path)
    assert source > 1.5
    # One VSB step more raises it by 1.3% on this choice, and by 2% or more on the search's start
    assert stronger > plain * 1.01


# EQUATIONS AGAINST A HAND CALCULATION AT tt, 3.3 V, MID-SUPPLY

def test_gbw_against_the_pairs_gm_over_cc(start):
    sizing, figures = start
    mid = figures["mid"]
    vdd = 3.3
    gm = 0.0
    for name, current, vsb, vds in (("pair_n", figures["i_n"][mid], figures["v_sn"][mid],
                                     vdd - 0.4 - figures["v_sn"][mid]),
                                    ("pair_p", figures["i_p"][mid], 0.0, figures["v_sp"][mid] - 0.4)):
        group = sizing[name]
        lookup = _lookup(group.device)
        density = current / 2 / group.width
        # Below the lookup's floor a device is deep in weak inversion, at the plateau of gm/ID
        try:
            gm_id = lookup("GM_ID", group.l, id_w=density, vds=vds, vsb=vsb)
        except OutsideTable:
            gm_id = lookup.gm_id_range(group.l, vds=vds, vsb=vsb)[1]
        gm += current / 2 * gm_id
    i_q = figures["i_q_ua"][mid] * 1e-6
    cgd = sum(sizing[name].width * _lookup(sizing[name].device)("CGD_W", sizing[name].l,
                                                                 id_w=i_q / sizing[name].width, vds=vdd / 2)
              for name in ("out_n", "out_p"))
    hand = gm / (2 * math.pi * (sizing.cc + cgd)) / 1e6
    assert figures["gbw_mhz"][mid] == pytest.approx(hand, rel=0.04)


def test_output_pole_against_the_miller_equation_with_c1(start):
    sizing, figures = start
    mid = figures["mid"]
    i_q = figures["i_q_ua"][mid] * 1e-6
    gm_out = 0.0
    c1 = 0.015 * sizing.cc
    cgd = 0.0
    for name in ("out_n", "out_p"):
        group = sizing[name]
        lookup = _lookup(group.device)
        density = i_q / group.width
        gm_out += i_q * lookup("GM_ID", group.l, id_w=density, vds=1.65)
        # Cgd of the output devices belongs to the Miller capacitance, the rest of Cgg to C1
        overlap = group.width * lookup("CGD_W", group.l, id_w=density, vds=1.65)
        c1 += group.width * lookup("CGG_W", group.l, id_w=density, vds=1.65) - overlap
        cgd += overlap
    cc = sizing.cc + cgd
    c2 = 10e-12
    hand = gm_out * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2))) / 1e6
    # Without C1 the pole would be gm_out / (2 pi C2), 30% higher at these sizes
    assert figures["p2_mhz"][mid] == pytest.approx(hand, rel=0.10)
    assert figures["p2_mhz"][mid] < 0.85 * gm_out / (2 * math.pi * c2) / 1e6


def test_offset_against_the_pelgrom_sum_with_mirror_weighting(start):
    sizing, figures = start
    mid = figures["mid"]
    gm = figures["gm"][mid]
    terms = {"pair_n": figures["gm_n"][mid], "pair_p": figures["gm_p"][mid]}
    for name, current in (("mirror_p", figures["i_float"][mid] + figures["i_n"][mid] / 2),
                          ("mirror_n", sizing.i_source), ("copy_n", figures["i_seen"][mid] / 2)):
        group = sizing[name]
        terms[name] = current * _lookup(group.device)("GM_ID", group.l, id_w=current / group.width, vds=0.4)
    total = 0.0
    for name, gm_device in terms.items():
        group = sizing[name]
        sigma = AVT[r2r.TABLE[group.device]] * 1e-3 / math.sqrt(group.width * group.l)
        total += (gm_device * sigma) ** 2
    hand = math.sqrt(total) / gm * 1e3
    assert figures["offset_mv"][mid] == pytest.approx(hand, rel=0.05)


# DESIGN CHECKS OF THE SEARCH

class _Spec:
    design = {"pair_balance": 0.10, "switch_share_max": 0.90, "switch_sigmas": 4.5}


def _checks(share, ratio, sigma=0.01, shares=None, sigmas=None):
    sizing = r2r.Sizing(groups={}, iref=5e-6, ib=20e-6, n=4, cc=2e-12, rz=4e3, v_extra=0.3, i_cascode=5e-6,
                        i_source=20e-6, ibias=5e-6)
    found = {"switch_share": np.array(shares or [0.0, share]), "switch_sigma": np.array(sigmas or [0.05, sigma]),
             "gm_n": np.array([1.0, ratio]), "gm_p": np.array([1.0, 1.0])}
    checks = []
    r2r._design_checks(sizing, _Spec, {("tt", 3.3): found}, checks)
    return {check.name: check for check in checks}


def test_switch_share_just_past_its_limit_on_each_side():
    assert _checks(0.899, 1.0)["switch_share"].shortfall == 0
    assert _checks(0.901, 1.0)["switch_share"].shortfall > 0


@pytest.mark.parametrize("sigma, met", [(0.0246, True), (0.0248, False)])
def test_switch_margin_in_sigmas_just_past_its_limit_on_each_side(sigma, met):
    """At a share of 0.9 the sink is 0.1 / 0.9 above the switch current, 4.5 sigmas of 2.469%."""
    assert (_checks(0.9, 1.0, sigma)["switch_sigmas"].shortfall == 0) == met


def test_a_switch_that_never_conducts_needs_no_margin():
    checks = _checks(None, 1.0, shares=[0.0, 0.0], sigmas=[0.05, 0.05])
    assert checks["switch_sigmas"].value == math.inf and checks["switch_sigmas"].shortfall == 0


@pytest.mark.parametrize("shares, sigmas", [([0.6, 0.9], [0.05, 0.01]), ([0.9, 0.6], [0.01, 0.05])])
def test_the_margin_is_taken_at_the_largest_share_in_either_order(shares, sigmas):
    """The margin is read where the share is largest, with the sigma of that step."""
    checks = _checks(None, 1.0, shares=shares, sigmas=sigmas)
    assert checks["switch_share"].value == 0.9
    assert checks["switch_sigmas"].value == pytest.approx(0.1 / 0.9 / 0.01)


@pytest.mark.parametrize("ratio, met", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_pair_balance_just_past_its_limit_on_each_side(ratio, met):
    assert (_checks(0.5, ratio)["pair_balance"].shortfall == 0) == met


def test_the_class_ab_current_stays_at_ib_over_the_common_mode(start):
    """The half copy of the switch-current device at the summing sources cancels the PMOS
    pair's share, so the floating pair keeps IB at every step up to the PMOS tail's error."""
    sizing, figures = start
    assert np.max(np.abs(figures["i_float"] / sizing.ib - 1)) < 0.05


# SEARCH SPACE

def test_every_pair_size_of_the_space_is_one_the_generator_draws():
    """W and L on the 10 nm grid and inside the generator's range, units a multiple of 4 up to 32."""
    for name in ("pair_n", "pair_p"):
        kind, low, high, step = r2r.SPACE[f"{name}_w"]
        widths = np.arange(low, high + step / 2, step)
        assert widths.min() >= 4.0 and widths.max() <= 24.15
        assert np.allclose(np.round(widths * 100), widths * 100)
        lengths = r2r.SPACE[f"{name}_l"][1]
        assert min(lengths) >= 0.5 and max(lengths) <= 8.0
        assert all(abs(round(value * 100) - value * 100) < 1e-9 for value in lengths)
        assert all(units % 4 == 0 and 4 <= units <= 32 for units in r2r.SPACE[f"{name}_units"][1])


@pytest.mark.parametrize("name, value", [("n", 9), ("pair_n_units", 6), ("cc_pf", math.nan), ("l_out_n", 0.7),
                                         ("iref_ua", "5")])
def test_a_choice_off_the_space_fails(name, value):
    choice = dict(r2r.START)
    choice[name] = value
    with pytest.raises(r2r.DesignError, match=name):
        r2r.check_choice(choice)


def test_a_choice_without_a_variable_fails():
    choice = dict(r2r.START)
    del choice["rz_kohm"]
    with pytest.raises(r2r.DesignError, match="rz_kohm"):
        r2r.check_choice(choice)


# CASCODE BIAS AGAINST NGSPICE

@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_the_cascode_gates_against_the_drawn_bias_cell(corner, tmp_path):
    """The cascode bias diodes take what their feeds give at their own VDS. On the committed sizing the
    NMOS gate comes within 5 mV of ngspice at tt and ff 125 C on 3.3 V, and with the feed held at
    i_cascode it would read 12 and 14 mV low."""
    netlist = ROOT / "build" / "netlist" / "r2r_opamp.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make cells builds it")
    spec = specs.load(ROOT / "spec" / "r2r_opamp.toml")
    chosen = next(found for found in spec.corners if found.name == corner)
    _, choice, _, _ = search.best_choice(ROOT / "design" / "r2r_opamp" / "study.csv")
    sizing = r2r.size(choice, str(BUILT), 5e-6)
    evaluator = r2r.Evaluator(sizing, str(BUILT), search.avt(BUILT))
    evaluator._place([r2r.Condition(corner=corner, vdd=3.3, cload=10e-12, temp=chosen.temp)], [1])
    predicted = {"ncas": float(evaluator._cascode_bias("n")[0]), "pcas": 3.3 - float(evaluator._cascode_bias("p")[0])}

    deck = "\n".join([
        f"r2r_bias cascode gates, {corner}",
        kit.find().lib_line(chosen.process),
        f".temp {chosen.temp:g}",
        f".include {netlist}",
        "x1 ibias vdd 0 pb_source pb_tail pcas ncas nsource r2r_bias",
        "vvdd vdd 0 3.3",
        "ibias vdd ibias 5u",
        ".control", "op", "let ncas = v(ncas)", "let pcas = v(pcas)", f"print ncas > {spice.RESULTS}",
        f"print pcas >> {spice.RESULTS}", ".endc", ".end",
    ]) + "\n"
    simulated = spice.run(deck, tmp_path / "run", expect=("ncas", "pcas"), name="op")
    for net in ("ncas", "pcas"):
        assert predicted[net] == pytest.approx(simulated[net], abs=0.010), net
