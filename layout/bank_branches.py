#!/usr/bin/env python3
"""Bank branches as drawn"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dc_paths  # noqa: E402

core = dc_paths.core

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
FREQUENCY = 2.4e9
TRIAL_VDS = 1e-3


def count(layout, cell, layer, box):
    """Shapes of a layer that touch a box."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return region.interacting(db.Region(db.DBox(*box).to_itype(layout.dbu))).count()


def branch_wiring(switch, tune, ohm):
    """Resistance of the left plate's strips, strap and drop, from the band drawn on a scratch layout.

    The right plate is its mirror image. Local interconnect carries no lateral current,
    since every licon has an mcon above it along the strip.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("band")
    canvas = core.Canvas(layout, cell)
    bus, half = core.bus_lines()
    units, unit = (1, core.MIM_DIR) if tune == "dir" else (2 ** int(tune[-1]), core.MIM_UNIT)
    row, n_band, p_band = core.draw_band(canvas, 0.0, switch, units, unit, tune, bus, half)[3]
    finger = row.top - row.bottom
    layers = core.LAYERS

    # strips of the left plate, each weighted by the fingers it serves
    regions = [region for region, net in zip(row.regions, row.nets) if net == "p"]
    fingers = [1 if index in (0, len(row.regions) - 1) else 2 for index, net in enumerate(row.nets) if net == "p"]
    total = sum(fingers)
    strip_ohm = 0.0
    strap_ohm = 0.0
    for (x0, x1), served in zip(regions, fingers):
        box = (x0, row.bottom, x1, row.top)
        licons = count(layout, cell, layers["licon"], box)
        mcons = count(layout, cell, layers["mcon"], box)
        vias = count(layout, cell, layers["via1"], (x0, p_band[0], x1, p_band[1]))
        if not licons or not mcons or not vias:
            raise SystemExit(f"{tune}: a strip at x = {x0:.3f} has no licon, mcon or via1")

        # metal 1 outside the strap carries its share of the finger current to the vias
        sheet = ohm["m1"] / (x1 - x0 - 0.03)
        below = p_band[0] - row.bottom
        above = row.top - p_band[1]
        metal = sheet * (below**3 + above**3) / (3 * finger**2)
        share = served / total
        strip_ohm += (ohm["diff_licon"] / licons + ohm["mcon"] / mcons + metal + ohm["via1"] / vias) * share**2

    # strap current grows strip by strip toward the drop at its left end
    drop_x = -(half + 0.975)
    height = p_band[1] - p_band[0]
    carried = 0.0
    edges = sorted(((x0 + x1) / 2, served) for (x0, x1), served in zip(regions, fingers))
    for index, (x, served) in enumerate(reversed(edges)):
        carried += served / total
        next_x = edges[-index - 2][0] if index < len(edges) - 1 else drop_x
        strap_ohm += ohm["m2"] * (x - next_x) / height * carried**2

    drops = count(layout, cell, layers["via2"], (-(half + 1.35), p_band[0], -(half + 0.6), p_band[1]))
    if not drops:
        raise SystemExit(f"{tune}: no via2 joins the left strap to its plate")
    stub = ohm["m3"] * (half + 1.5 - (half + 0.975)) / height
    return {"strips": strip_ohm, "strap": strap_ohm, "drop": ohm["via2"] / drops + stub}


def branch_lines(name, switch, units, unit, level, vdd):
    """One branch, driven differentially at 2.4 GHz, with its pull-downs and park devices."""
    width, fingers = switch
    finger = width / fingers
    regions = (fingers + 1) // 2
    area = round(regions * core.SD * finger, 4)
    perimeter = round(regions * 2 * (finger + core.SD), 4)
    pull = (core.PULL_W, core.PULL_L, round(core.PULL_W * core.SD, 4), round(2 * (core.PULL_W + core.SD), 4))
    park = (core.PARK_W, core.PARK_L, round(core.PARK_W * core.SD, 4), round(2 * (core.PARK_W + core.SD), 4))
    gate = "vdd" if level else "0"
    lines = [
        f"v{name}p {name}_outp 0 dc {vdd} ac 0.5\nv{name}n {name}_outn 0 dc {vdd} ac 0.5 180\n",
        f"x{name}cp {name}_outp {name}_p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m={units}\n",
        f"x{name}cn {name}_outn {name}_n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m={units}\n",
        f"x{name}s {name}_p {gate} {name}_n 0 {core.SWITCH_MODEL} w={width} l={core.SWITCH_L} nf={fingers} "
        f"ad={area} as={area} pd={perimeter} ps={perimeter}\n",
    ]
    for side in ("p", "n"):
        plate = f"{name}_{side}"
        lines.append(f"x{name}d{side} {plate} {gate} low 0 sky130_fd_pr__nfet_01v8 w={pull[0]} l={pull[1]} "
                     f"ad={pull[2]} as={pull[2]} pd={pull[3]} ps={pull[3]}\n")
        lines.append(park_string(f"x{name}r{side}", plate, f"{plate}_q"))
        lines.append(f"x{name}g{side} {plate}_q {gate} mid mid sky130_fd_pr__pfet_01v8_lvt w={park[0]} l={park[1]} "
                     f"ad={park[2]} as={park[2]} pd={park[3]} ps={park[3]}\n")
    if level:
        lines.append(f"e{name}cs {name}_cs 0 low 0 1\nv{name}ch {name}_ch {name}_cs {TRIAL_VDS}\n"
                     f"x{name}ch {name}_ch vdd {name}_cs 0 {core.SWITCH_MODEL} "
                     f"w={width} l={core.SWITCH_L} nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}\n")
    return "".join(lines)


def park_string(prefix, a, b):
    """One park resistor, its segments in series from a to b."""
    nodes = [a] + [f"{prefix}_{k}" for k in range(1, core.PARK_SEGMENTS)] + [b]
    return "".join(f"{prefix}{k} {nodes[k]} {nodes[k + 1]} 0 sky130_fd_pr__res_high_po_0p35 l={core.PARK_BODY}\n"
                   for k in range(core.PARK_SEGMENTS))


def divider_lines():
    """The drawn divider: vdd, a low segment, a park string, mid, a park string, low, a low segment, ground."""
    return (f"xdivt vdd divt 0 sky130_fd_pr__res_high_po_0p35 l={core.LOW_BODY}\n"
            + park_string("xdivu", "divt", "mid") + park_string("xdivl", "mid", "low")
            + f"xdivb low 0 0 sky130_fd_pr__res_high_po_0p35 l={core.LOW_BODY}\n")


def simulate(branches, corner, vdd, temp):
    """Channel resistance and admittance at 2.4 GHz of every branch, on and off, in one ngspice run."""
    lines = [f"* bank branches\n.lib \"{MODELS}\" {corner}\n.temp {temp}\n.option num_threads=1\n",
             f"vdd vdd 0 {vdd}\n", divider_lines()]
    control = ["op\n", "print v(mid) v(low)\n"]
    names = []
    for tune, switch, units, unit in branches:
        for level in (1, 0):
            name = f"{tune}_{'on' if level else 'off'}"
            names.append(name)
            lines.append(branch_lines(name, switch, units, unit, level, vdd))
        control.append(f"print {TRIAL_VDS} / (-i(v{tune}_onch))\n")
    control.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}\n")
    for name in names:
        control.append(f"print -i(v{name}p) / (v({name}_outp) - v({name}_outn))\n")
    deck = "".join(lines) + ".control\n" + "".join(control) + ".endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "branches.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    channels = [float(value) for value in re.findall(r"^\S+ / \(-i\(v\S+_onch\)\) = (\S+)", text, re.M)]
    admittances = [complex(float(a), float(b)) for a, b in
                   re.findall(r"^-i\(v\S+p\) / \(\S+ - \S+\) = (\S+),\s*(\S+)", text, re.M)]
    rails = {name: float(value) for name, value in re.findall(r"^v\((mid|low)\) = (\S+)", text, re.M)}
    if result.returncode != 0 or len(channels) != len(branches) or len(admittances) != len(names) or len(rails) != 2:
        raise SystemExit(f"the branch simulation failed\n{text[-3000:]}")
    print(f"divider: mid {rails['mid']:.3f} V, low {rails['low']:.3f} V", flush=True)
    return {tune: (channels[i], admittances[2 * i], admittances[2 * i + 1]) for i, (tune, *_) in enumerate(branches)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()

    ohm = dc_paths.resistances()
    print(f"sheet and contact resistances from {dc_paths.TECH.name}: " + ", ".join(f"{k} {v:g}" for k, v in ohm.items()), flush=True)
    omega = 2 * math.pi * FREQUENCY
    branches = [(f"tune{bit}", core.BIT_SWITCH[bit], 2**bit, core.MIM_UNIT) for bit in range(core.BITS)]
    branches.append(("dir", core.DIR_SWITCH, 1, core.MIM_DIR))

    # simulate every branch at once, then count what each band draws
    print(f"simulating every branch, on and off, at {args.corner}, {args.vdd:g} V, {args.temp:g} C", flush=True)
    results = simulate(branches, args.corner, args.vdd, args.temp)
    rows = []
    for tune, switch, units, unit in branches:
        print(f"{tune}: counting the drawn contacts and vias", flush=True)
        wiring = branch_wiring(switch, tune, ohm)
        channel, on, off = results[tune]
        side = wiring["strips"] + wiring["strap"] + wiring["drop"]
        series = channel + 2 * side
        impedance = 1 / on
        c_on = -1 / (omega * impedance.imag)
        rows.append((tune, switch, units * unit * unit, channel, side, series, c_on, 1 / (omega * c_on * series),
                     -impedance.imag / impedance.real, off.imag / omega, off.imag / off.real))

    # report
    print()
    print("| Branch | Switch | MIM a side (um2) | Channel (ohm) | Wiring a side (ohm) | On, drawn (ohm) "
          "| C on (fF) | Q on, drawn | Q on, model only | C off (fF) | Q off |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for tune, switch, area, channel, side, series, c_on, q_on, q_model, c_off, q_off in rows:
        print(f"| {tune} | {switch[0]:g} um in {switch[1]} | {area:g} | {channel:.2f} | {side:.2f} | {series:.2f} "
              f"| {c_on * 1e15:.2f} | {q_on:.1f} | {q_model:.1f} | {c_off * 1e15:.2f} | {q_off:.1f} |")
    print()
    print(f"Channel: kit model, {TRIAL_VDS * 1e3:g} mV across the switch with its gate at {args.vdd:g} V and its source at the low rail. Wiring: licons, "
          "mcons, metal 1 beyond the strap, via1s, the metal 2 strap, the via2 drop and the metal 3 stub of one side, "
          "counted in the drawn band. C and Q: AC simulation of one branch at 2.4 GHz, kit devices with the drawn "
          "sizes, the park strings and PMOS to mid and the pull-downs to the low rail of the divider; the off figures leave out wiring "
          "resistance and extracted wiring capacitance.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
