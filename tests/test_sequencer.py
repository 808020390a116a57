"""Sequencer on the phase model"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from wadrota import PATTERN, evm_of_points

SEQUENCER = ROOT / "rtl" / "wadrota_seq.sv"
MODEL = ROOT / "model" / "wadrota_adler.sv"
BENCH = CASES / "seq_points_tb.sv"
WRONG_WAY = CASES / "seq_wrong_way.patch"
SYMBOLS = PATTERN * 2


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the sequencer cannot be simulated")
    return path


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def patched(sequencer, patch, folder):
    """A copy of the sequencer with a deliberate bug applied."""
    copy = folder / "rtl" / sequencer.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(sequencer, copy)
    run([tool("patch"), "-p1", "--quiet", "-i", str(patch)], folder)
    return copy


def symbol_points(sequencer, folder, indices, direction, clocks):
    """Envelope points amplitude * exp(j phase) at the end of every symbol."""
    symbols = folder / "symbols.hex"
    symbols.write_text("".join(f"{index:x}\n" for index in indices))
    image = folder / "seq_points.vvp"

    # compile the bench and run it
    print(f"simulating {len(indices)} symbols, dir {direction}, {clocks} clocks a symbol")
    run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(sequencer), str(MODEL)], folder)
    output = run(
        [tool("vvp"), "-n", str(image), f"+symbols={symbols}", f"+count={len(indices)}", f"+clocks={clocks}", f"+dir={direction}"],
        folder,
    )

    # read every symbol's point back in order
    rows = re.findall(r"^point (\d+) (\d+) (\S+) (\S+)$", output, re.M)
    assert "points done" in output, output
    assert [int(row[0]) for row in rows] == list(range(len(indices)))
    assert [int(row[1]) for row in rows] == list(indices)
    phase = np.array([float(row[2]) for row in rows])
    amplitude = np.array([float(row[3]) for row in rows])
    return amplitude * np.exp(1j * phase)


@pytest.mark.parametrize("clocks", [8, 4])
@pytest.mark.parametrize("direction", [0, 1])
def test_every_symbol_arrives(tmp_path, direction, clocks):
    points = symbol_points(SEQUENCER, tmp_path, SYMBOLS, direction, clocks)
    result = evm_of_points(points, SYMBOLS, direction)
    print(f"dir {direction}: evm {result.evm_pct:.4f}%, {result.symbol_errors} wrong")
    assert result.symbol_errors == 0
    assert result.evm_pct < 1.0


@pytest.mark.parametrize("direction", [0, 1])
def test_sequencer_counting_the_wrong_way_is_caught(tmp_path, direction):
    sequencer = patched(SEQUENCER, WRONG_WAY, tmp_path)
    points = symbol_points(sequencer, tmp_path, SYMBOLS, direction, 8)
    result = evm_of_points(points, SYMBOLS, direction)
    print(f"dir {direction}, wrong way: {result.symbol_errors} wrong")
    assert result.symbol_errors > 0
