import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

RESULTS = "results.txt"
LOG = "ngspice.log"

# Lines the decks write to RESULTS, as `print NAME >> results.txt` or `echo "NAME = $&NAME" >> ...`
RESULT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# ngspice keeps going after most errors in a control block and still exits 0,
# so the log is searched for them.
ERROR_LINE = re.compile(r"\berror\b|\bfailed!|\bfatal\b|not available or has zero length|"
                        r"unknown subckt|could not find|singular matrix|timestep too small", re.IGNORECASE)


# ngspice runs BSIM4 on two OpenMP threads unless the deck says otherwise, and
# ignores OMP_NUM_THREADS. Two such runs on two cores spin against each other and
# took 254 s instead of 6 s, so every deck gets this line after its title.
ONE_THREAD = ".option num_threads=1"


# TIME-OUTS
# Seconds per deck kind, eight to ten times the longest run of the kind measured on
# this machine with every core busy, so that only a hang reaches them. Kinds that ran
# in well under a second get 10 s. Every other limit of a run is a count.
TIMEOUTS = {
    "class_ab": 30,  # 3.6 s, tests/test_class_ab.py
    "devices": 30,  # 3.6 s, the sweeps of tests/test_lookup_accuracy.py
    "miller": 10,  # 0.01 s, tests/test_poles.py
    "mc": 150,  # 15.3 s, a tt deck of tetra_sizer.mcbench on 2 cores of the loaded machine
    "op": 40,  # 4.1 s, ff_hot at 3.3 V in tetra_sizer.opbench
    "passives": 30,  # 3.4 s, tests/test_passives.py
    "pelgrom": 300,  # 37.6 s, beside the seven corners of tetra-sizer tables
    "plain": 10,  # 0.01 s, tests/test_spice.py
    "probe": 80,  # 8.8 s, the 10 pF load in tetra_sizer.confirm
    "pz": 50,  # 5.0 s, tetra_sizer.confirm
    "servo": 40,  # 4.0 s, tests/test_loop_bench.py
    "startup": 120,  # 14.3 s, ff_cold at 3.3 V in tetra_sizer.startup
    "supply": 40,  # 4.1 s, tests/test_supply_bench.py
    "supply_current": 30,  # 3.8 s, benches/probes/supply_current.py in tests/test_supply_bench.py
    "tables": 240,  # 26.9 s, ss_hot of tetra-sizer tables, seven corners at once
}


class SpiceError(Exception):
    pass


def _start_folder(folder):
    folder = Path(folder)
    if folder.exists():
        if any(folder.iterdir()):
            raise SpiceError(f"{folder}: run folder is not empty")
    else:
        folder.mkdir(parents=True)
    return folder


def parse_results(text, label="results"):
    """name -> float for every `name = number` line; any other non-empty line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise SpiceError(f"{label}:{number}: unparsed line {line.strip()!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{label}:{number}: {name} is not a number ({word!r})") from None
        if not math.isfinite(value):
            raise SpiceError(f"{label}:{number}: {name} is {word}")
        if name in values:
            raise SpiceError(f"{label}:{number}: {name} given twice")
        values[name] = value
    return values


def _kill_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.kill()
    process.wait()


def errors_in(log_text):
    return [line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)]


def run(deck, folder, expect=(), init=(), *, name, timeout=None):
    """Run one deck in batch in its own empty folder; returns the results of RESULTS.

    name is the deck's kind, a key of TIMEOUTS, and timeout overrides its time-out.
    Every name of expect must be printed. init lines go to the folder's .spiceinit,
    for example a mismatch seed.
    """
    if name not in TIMEOUTS:
        raise SpiceError(f"deck kind {name!r} has no time-out in spice.TIMEOUTS")
    if timeout is None:
        timeout = TIMEOUTS[name]

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")

    title, newline, rest = deck.partition("\n")
    if not newline:
        raise SpiceError("the deck has no line after its title")

    folder = _start_folder(folder)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in ("set ng_nomodcheck", *init)))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(f"{title}\n{ONE_THREAD}\n{rest}")

    # ngspice gets a process group of its own, so that a time-out or an interrupt
    # kills it with anything it started
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen([ngspice, "-b", deck_path.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            _kill_group(process)
            raise SpiceError(f"{deck_path}: the {name} deck was still running after its time-out "
                             f"of {timeout:g} s and ngspice was killed") from None
        except BaseException:
            _kill_group(process)
            raise

    log_text = (folder / LOG).read_text(errors="replace")
    found = errors_in(log_text)
    if returncode != 0 or found:
        first = found[0] if found else f"exit status {returncode}"
        raise SpiceError(f"{folder / LOG}: {first}")

    results_path = folder / RESULTS
    if not results_path.is_file():
        if expect:
            raise SpiceError(f"{folder}: the deck wrote no {RESULTS}")
        return {}
    values = parse_results(results_path.read_text(), label=str(results_path))
    missing = [key for key in expect if key not in values]
    if missing:
        raise SpiceError(f"{results_path}: missing {', '.join(missing)}")
    return values
