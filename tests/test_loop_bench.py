"""The loop bench (benches/loop.sch as make benches netlists it) at tt and 3.3 V, at the mid-supply and
VDD steps, against a second simulation: the same block open-loop, its output held at mid-supply by a
DC servo (a 1 GH inductor into the level shift, 1 F from the AC source), with the figures measured by
ngspice's own meas lines. The deck runs as signoff runs it, with the kit's models at the corner,
.temp, .param vdd and cload, and the block's netlist included ahead of the deck.
"""

import re
from pathlib import Path

import pytest

from tetra_sizer import confirm, corners, kit, loop, opbench, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "loop.spice"
NETLIST = ROOT / "build" / "netlist" / "r2r_opamp.spice"
CLOAD = 10e-12  # the corners' cload in signoff/r2r_opamp.limits.toml
STEPS = [1.65, 3.3]


def header(title):
    if not DECK.is_file() or not NETLIST.is_file():
        pytest.fail(f"{DECK} or {NETLIST} is missing; make benches builds them")
    corner = corners.select(corners.load(ROOT / "spec" / "corners.toml"), ["tt"])[0]
    return confirm.header(title, kit.find().lib_line(corner.process), corner, CLOAD, NETLIST)


def probe_deck(body):
    """The bench itself at the two steps, with its own AC sweep."""
    return confirm.probe_deck(body, header("loop bench, two steps"), STEPS, points=10, sweep=(0.1, 1e9))


def servo_deck(body):
    control = [".control"]
    for number, vcm in enumerate(STEPS):
        control += [f"alter vcm dc = {vcm:g}", "op", "ac dec 50 0.1 1e9",
                    "let gain = -v(out) / v(fb)", "let gain_db = db(gain)",
                    "let phase_deg = cph(gain) * 180 / pi",
                    "meas ac dc_db find gain_db at=0.1",
                    "meas ac ugf when gain_db=0 fall=1",
                    "meas ac phase_at_ugf find phase_deg at=ugf",
                    f"echo \"gain_db_{number} = $&dc_db\" >> {spice.RESULTS}",
                    f"echo \"ugf_hz_{number} = $&ugf\" >> {spice.RESULTS}",
                    f"echo \"phase_deg_{number} = $&phase_at_ugf\" >> {spice.RESULTS}",
                    "destroy all"]
    control.append(".endc")
    body = confirm.CONTROL.sub(lambda _: "\n".join(control), body.replace(confirm.PROBE, confirm.SERVO))
    return "\n".join(header("open-loop r2r_opamp with a DC servo") + [body]) + "\n"


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_bench")
    body = confirm.bench_body(DECK)
    spice.run(probe_deck(body), folder / "probe", init=("set ngbehavior=hsa",), name="probe")
    probed = loop.read_run(folder / "probe", confirm.VDD, STEPS, [True, True])
    expect = [f"{key}_{number}" for number in range(len(STEPS)) for key in ("gain_db", "ugf_hz", "phase_deg")]
    served = spice.run(servo_deck(body), folder / "servo", expect=expect, init=("set ngbehavior=hsa",),
                       name="servo")
    return probed, served


@pytest.mark.parametrize("number", range(len(STEPS)))
def test_the_probe_agrees_with_the_open_loop_servo(both, number):
    probed, served = both
    step = probed[number]
    # The servo's DC phase is 0, so the margin is 180 deg plus the phase at the UGF
    assert step.gain_db == pytest.approx(served[f"gain_db_{number}"], abs=0.5)
    assert step.ugf_mhz == pytest.approx(served[f"ugf_hz_{number}"] / 1e6, rel=0.03)
    assert step.pm_deg == pytest.approx(180 + served[f"phase_deg_{number}"], abs=1.5)


RETRY = re.compile(r"^\s*if abs\(vvdd#branch \+ vvss#branch\) gt (\S+) \* abs\(vvdd#branch\)\n"
                   r"\s*option gminsteps=1\n\s*op\n\s*option gminsteps=0\n\s*end$", re.M)


def test_the_bench_and_the_probe_deck_retry_an_operating_point_at_one_share():
    # The loop bench's control is typed out by xschem/cells.py, which does not import the tool, so
    # its share of parted supply currents is written twice; both must be opbench's KCL_SHARE
    bench = (ROOT / "benches" / "loop.sch").read_text()
    probe = confirm.probe_deck("* body\n.control\nop\n.endc\n", ["* head"], [1.65, 3.3])
    shares = [float(found) for found in RETRY.findall(bench)]
    assert shares == [opbench.KCL_SHARE]
    assert [float(found) for found in RETRY.findall(probe)] == [opbench.KCL_SHARE] * 2
    assert bench.count("  reset\n") == 1 and probe.count("reset\n") == 2
