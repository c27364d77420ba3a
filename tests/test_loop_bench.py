"""The loop bench (benches/loop.sch as make benches netlists it) at tt and 3.3 V, at the mid-supply and
VDD steps, against a second simulation: the same block open-loop, its output held at mid-supply by a
DC servo (a 1 GH inductor into the level shift, 1 F from the AC source), with the figures measured by
ngspice's own meas lines. The deck runs as signoff runs it, with the kit's models at the corner,
.temp, .param vdd and cload, and the block's netlist included ahead of the deck.
"""

import re
from pathlib import Path

import pytest

from tetra_sizer import corners, kit, loop, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "loop.spice"
NETLIST = ROOT / "build" / "netlist" / "r2r_opamp.spice"
CLOAD = 10e-12  # the corners' cload in signoff/r2r_opamp.limits.toml
VDD = 3.3
STEPS = [1.65, 3.3]
PROBE = "vprobe fb out dc 0 ac 1"
CONTROL = re.compile(r"(?ms)^\.control$.*?^\.endc$")


def header(title):
    corner = corners.select(corners.load(ROOT / "spec" / "corners.toml"), ["tt"])[0]
    return [title, kit.find().lib_line(corner.process), f".temp {corner.temp:g}", f".param vdd={VDD:g}",
            f".param cload={CLOAD:g}", f".include {NETLIST}"]


def bench_body():
    if not DECK.is_file() or not NETLIST.is_file():
        pytest.fail(f"{DECK} or {NETLIST} is missing; make benches builds them")
    text = DECK.read_text()
    assert PROBE in text, "the loop bench has no voltage probe between out and fb"
    assert len(CONTROL.findall(text)) == 1, "the loop bench has not exactly one control block"
    return text


def probe_deck(body):
    """The bench itself, with its step loop cut to the two steps."""
    control = [".control", "set filetype=ascii", "set appendwrite"]
    for vcm in STEPS:
        control += [f"alter vcm dc = {vcm:g}", "op", f"write {loop.OP_FILE}", "ac dec 10 0.1 1e9",
                    f"write {loop.AC_FILE} v(out) v(fb)", "destroy all"]
    control.append(".endc")
    return "\n".join(header("loop bench, two steps") + [CONTROL.sub("\n".join(control), body)]) + "\n"


def servo_deck(body):
    servo = "lservo out fb 1e9\ncservo fb inject 1\nvinject inject 0 dc 0 ac 1"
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
    body = CONTROL.sub("\n".join(control), body.replace(PROBE, servo))
    return "\n".join(header("open-loop r2r_opamp with a DC servo") + [body]) + "\n"


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_bench")
    body = bench_body()
    spice.run(probe_deck(body), folder / "probe", init=("set ngbehavior=hsa",), name="probe")
    probed = loop.read_run(folder / "probe", VDD, STEPS, [True, True])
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
