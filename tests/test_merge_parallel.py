"""Parallel devices of the extracted core merged"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_parallel", Path(__file__).resolve().parent.parent / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """* core, extracted by Magic
.subckt core a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=6 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=6 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 a vss vss sky130_fd_pr__res_high_po_0p35 l=10
C0 a vss 1.5f
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def values(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_swapped_fingers_merge_and_keep_each_nets_diffusion():
    text, merged, groups = merge_parallel.reduce_netlist(NETLIST, "core")
    assert (merged, groups) == (5, 3)
    (pair,) = [tokens for tokens in devices(text) if "w=6" in tokens]
    numbers = values(pair)
    assert numbers["m"] == numbers["mult"] == "2"

    # net a holds 1 + 5 of area and net b 2 + 3, shared over two devices
    drain, source = pair[1], pair[3]
    area = {drain: float(numbers["ad"]), source: float(numbers["as"])}
    perimeter = {drain: float(numbers["pd"]), source: float(numbers["ps"])}
    assert area == {"a": 3.0, "b": 2.5}
    assert perimeter == {"a": 8.0, "b": 7.0}


def test_other_widths_resistors_and_parasitics_stay_apart():
    text, _, _ = merge_parallel.reduce_netlist(NETLIST, "core")
    lines = devices(text)
    assert sum("w=3" in tokens and "sky130_fd_pr__nfet_01v8" in tokens for tokens in lines) == 1
    assert sum("sky130_fd_pr__res_high_po_0p35" in tokens for tokens in lines) == 1
    (mim,) = [tokens for tokens in lines if "sky130_fd_pr__cap_mim_m3_1" in tokens]
    assert values(mim)["m"] == "2"
    assert "C0 a vss 1.5f" in text


def test_device_without_geometry_fails():
    broken = NETLIST.replace("ad=3 pd=8 as=5 ps=12 ", "")
    with pytest.raises(merge_parallel.NetlistError, match="junction geometry"):
        merge_parallel.reduce_netlist(broken, "core")


def test_missing_cell_fails():
    with pytest.raises(merge_parallel.NetlistError, match="one .subckt other"):
        merge_parallel.reduce_netlist(NETLIST, "other")
