import os
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as a deck writes it, with an optional scale suffix (5p, 100n, 1.4meg)."""
    text = text.strip().lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if text.endswith(suffix) and text[:-len(suffix)]:
            return float(text[:-len(suffix)]) * SCALES[suffix]
    return float(text)


# A singular-matrix warning while gmin stepping is not among these. ngspice
# drops a garbled element line and an unknown vector with only a warning.
FAILURES = ("rror", "failed!", "Timestep too small", "aborted", "no such vector",
            "is not a valid", "is not available")


def run_deck(folder, name, text, timeout=900):
    """Write text as folder/name.sp and run it in batch; return the log.

    Any error line, a failed measure, a non-zero exit or an operating point
    that fell back to a transient one fails the run.
    """
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice run {name} did not end within {timeout} s, see {log}") from None
    with open(log) as handle:
        output = handle.read()
    bad = [line for line in output.splitlines() if any(word in line for word in FAILURES)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice run {name} failed ({bad[:2]}), see {log}")
    if "Transient op started" in output:
        raise SimulationError(f"the operating point of run {name} did not converge, see {log}")
    return output


def read_numbers(path, count):
    """The count finite numbers that a run echoed into path, in order."""
    try:
        with open(path) as handle:
            values = np.array(handle.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if values.size != count or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: expected {count} numbers")
    return values
