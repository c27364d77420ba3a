import math
import os
import re
import shutil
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


def errors_in(log_text):
    return [line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)]


def run(deck, folder, expect=(), init=(), name="deck"):
    """Run one deck in batch in its own empty folder; returns the results of RESULTS.

    Every name of expect must be printed. init lines go to the folder's .spiceinit,
    for example a mismatch seed.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")

    title, newline, rest = deck.partition("\n")
    if not newline:
        raise SpiceError("the deck has no line after its title")

    folder = _start_folder(folder)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in ("set ng_nomodcheck", *init)))
    (folder / f"{name}.sp").write_text(f"{title}\n{ONE_THREAD}\n{rest}")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / LOG, "w") as log:
        completed = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)

    log_text = (folder / LOG).read_text(errors="replace")
    found = errors_in(log_text)
    if completed.returncode != 0 or found:
        first = found[0] if found else f"exit status {completed.returncode}"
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
