"""Running ngspice decks for command benches."""

import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?im)^\s*error\b|simulation interrupted|timestep too small|no such vector")


def simulate(folder, name, text, timeout=1800):
    """Write the deck name.sp in folder, run ngspice on it there and return its log; RuntimeError if it failed."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {timeout} s on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise RuntimeError(f"ngspice failed on {deck}; see {folder / name}.log")
    return log
