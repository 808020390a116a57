"""Current ratings and resistance from the drawn core"""

import importlib.util
import math
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("dc_paths", ROOT / "layout" / "dc_paths.py")
dc_paths = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_paths)

def test_gate_fed_from_both_ends():
    # a line fed at both ends with no contact resistance is R/12, from one end R/3
    assert dc_paths.gate_resistance(1200.0, 0.0, 0.0) == pytest.approx(100.0)
    assert dc_paths.gate_resistance(1200.0, 50.0, 1e12) == pytest.approx(50.0 + 400.0, rel=1e-6)
    # unequal end resistances give the same result in both orders
    assert dc_paths.gate_resistance(600.0, 20.0, 80.0) == pytest.approx(dc_paths.gate_resistance(600.0, 80.0, 20.0))


def test_band_shares():
    # two equal bands at the ends of a strip each take half, and the metal run is a fifth
    into, along = dc_paths.shares(0.0, 10.0, [(8.0, 10.0), (0.0, 2.0)])
    assert into == pytest.approx([0.5, 0.5])
    assert along == pytest.approx(0.3)
    into, along = dc_paths.shares(0.0, 10.0, [(0.0, 2.0)])
    assert into == pytest.approx([1.0])
    assert along == pytest.approx(0.8)


def test_kit_ratings():
    if not dc_paths.LEF.is_file():
        pytest.fail(f"the kit's tech LEF is missing: {dc_paths.LEF}")
    rating = dc_paths.ratings()
    print(rating)
    assert rating["m1"] == pytest.approx(2.8)
    assert rating["m3"] == pytest.approx(6.8)
    assert rating["mcon"] == pytest.approx(0.36)
    assert rating["via1"] == pytest.approx(0.29)
    assert rating["via2"] == pytest.approx(0.48)
    sheet = dc_paths.resistances()
    print(sheet)
    assert sheet["m1"] == pytest.approx(0.125)
    assert all(value > 0 and math.isfinite(value) for value in sheet.values())


def test_incomplete_kit_files_fail():
    with pytest.raises(ValueError, match="no DC rating"):
        dc_paths.ratings(CASES / "layout" / "short.tlef")
    with pytest.raises(ValueError, match="no resistance"):
        dc_paths.resistances(CASES / "layout" / "short.tech")
