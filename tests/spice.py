# ============================================================================
# spice.py : run a test deck in plain ngspice and read its figures
# ============================================================================
"""Test decks feed known signals into the benches' own measurement files.

A deck names the project's root as $ROOT, as the benches do under signoff;
it is replaced here before ngspice runs. Every printed line of the form
"name = number" is a figure. An ngspice error, a missing deck or a deck that
prints no figure raises, so a broken case can never pass; so does a run
that is still going after its time-out, which ngspice has been seen to do
with d_cosim and a missing image (notes/logic-cosim-missing-image.md).
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERRORS = re.compile(r"(?i)\berror\b|no such vector|measure .* failed|failed to|not found")


class SpiceError(RuntimeError):
    pass


def run_deck(name, replace=None, timeout=120):
    """Run tests/cases/NAME (optionally with text replaced) and return its figures."""
    path = CASES / name
    text = path.read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise SpiceError(f"{name}: '{old}' is not in the deck")
        text = text.replace(old, new)
    text = text.replace("$ROOT", str(ROOT))
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work) / path.name
        deck.write_text(text)
        env = dict(os.environ, HOME=work)
        try:
            proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, env=env,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {proc.returncode}\n{log[-2000:]}")
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if bad:
        raise SpiceError(f"{name}: " + "; ".join(bad[:5]))
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SpiceError(f"{name}: no figure printed\n{log[-2000:]}")
    return figures
