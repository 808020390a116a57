"""Test setup"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def run_case(folder, name):
    """Run ngspice on a deck of tests/cases in `folder`, failing the test if it cannot."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail(f"ngspice is not on PATH, so {name} cannot run")
    deck = folder / name
    shutil.copy(CASES / name, deck)
    print(f"\nrunning ngspice on {deck}")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{run.stdout}\n{run.stderr}")
    return folder


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files made by ngspice from the RC known-answer deck, in a temporary folder."""
    return run_case(tmp_path_factory.mktemp("rc_sine"), "rc_sine.cir")
