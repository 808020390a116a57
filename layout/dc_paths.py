#!/usr/bin/env python3
"""Tail current paths of the drawn core"""

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wadrota_core as core  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TECH = KIT / "libs.tech/magic/sky130A.tech"

# Tail current of the bias bench at ff_hot, 105 C, where the ratings apply. The paths are
# also held at 6.1 mA, which covers the 6.01 mA at ff, -40 C.
ITAIL = 5.47
IDESIGN = 6.1

# The injection gate's capacitance is the design review's 105 fF, above the 81 to 95 fF
# of the on device at ff to ss in ngspice. Each pair side's gate holds 60 fF at ss in
# saturation, its gate-drain part counted twice for the Miller effect.
CG_INJ = 105e-15
CG_PAIR = 60e-15
TANK_RP = 720.0
FREQ = 2.4e9

LEF_NAMES = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5",
             "mcon": "mcon", "via": "via1", "via2": "via2", "via3": "via3", "via4": "via4"}
TECH_RESIST = {"allli": "li", "allm1": "m1", "allm2": "m2", "allm3": "m3", "allm4": "m4",
               "allm5": "m5", "allpolynonres": "poly"}
TECH_CONTACT = {"ndc": "diff_licon", "pc": "poly_licon", "mcon": "mcon", "m2c": "via1",
                "m3c": "via2", "via3": "via3", "via4": "via4"}


def ratings(path=LEF):
    """DC ratings at Tj 90 C from the kit's tech LEF: mA per um of width, or per cut."""
    found, layer = {}, None
    for line in Path(path).read_text().splitlines():
        start = re.match(r"LAYER (\S+)$", line.strip())
        if start:
            layer = LEF_NAMES.get(start.group(1))
        value = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", line)
        if value and layer:
            found[layer] = float(value.group(1))
    missing = sorted(set(LEF_NAMES.values()) - set(found))
    if missing:
        raise ValueError(f"no DC rating for {', '.join(missing)} in {path}")
    return found


def resistances(path=TECH):
    """Sheet resistance in ohm per square and contact resistance in ohm per cut from Magic's tech file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "resist":
            name = re.match(r"\(?([^)/]+)", words[1]).group(1)
            if name in TECH_RESIST:
                found.setdefault(TECH_RESIST[name], float(words[2]) / 1000)
        if len(words) >= 3 and words[0] == "contact":
            for name in words[1].split(","):
                if name in TECH_CONTACT:
                    found.setdefault(TECH_CONTACT[name], float(words[2]) / 1000)
    missing = sorted((set(TECH_RESIST.values()) | set(TECH_CONTACT.values())) - set(found))
    if missing:
        raise ValueError(f"no resistance for {', '.join(missing)} in {path}")
    return found


class Drawn:
    """The drawn core, read back by layer."""

    def __init__(self):
        self.layout, self.cell, self.parts = core.draw()
        self.shapes = {}
        for name, spec in core.LAYERS.items():
            index = self.layout.find_layer(*spec)
            boxes = []
            if index is not None:
                for shape in self.cell.shapes(index).each():
                    boxes.append(shape.dbbox())
            self.shapes[name] = boxes

    def count(self, layer, x0, y0, x1, y1):
        """Cuts of one layer wholly inside a box."""
        area = db.DBox(x0 - 1e-4, y0 - 1e-4, x1 + 1e-4, y1 + 1e-4)
        return sum(1 for box in self.shapes[layer] if area.contains(box.p1) and area.contains(box.p2))

    def mirrored(self, layer, x0, y0, x1, y1):
        """Cuts in a box and in its mirror image."""
        return self.count(layer, x0, y0, x1, y1) + self.count(layer, -x1, y0, -x0, y1)


def shares(bottom, top, bands):
    """For a strip with its own bands, the current share of each band and the largest share on metal 1."""
    bands = sorted(bands)
    width = top - bottom
    splits = [bottom] + [(a[1] + b[0]) / 2 for a, b in zip(bands, bands[1:])] + [top]
    into = [(splits[i + 1] - splits[i]) / width for i in range(len(bands))]
    along = [bands[0][0] - bottom, top - bands[-1][1]] + [(b[0] - a[1]) / 2 for a, b in zip(bands, bands[1:])]
    return into, max(along) / width


def finger_counts(row):
    """Active fingers beside each region; the end gates are dummies."""
    counts = [0] * len(row.regions)
    for gate in range(1, len(row.gates) - 1):
        counts[gate] += 1
        counts[gate + 1] += 1
    return counts


def gate_resistance(r_line, r_low, r_high):
    """Series resistance of a distributed gate line fed from both ends through r_low and r_high.

    Fed directly at both ends it gives r_line / 12, against r_line / 3 from one end.
    """
    return (r_low * r_high + r_line * (r_low + r_high) / 3 + r_line**2 / 12) / (r_low + r_high + r_line)


def main():
    rating = ratings()
    sheet = resistances()
    drawn = Drawn()
    parts = drawn.parts
    tail, inj, pair = parts["tail"], parts["inj"], parts["pair"]
    rows = []

    def wire(path, element, width, current, layer):
        rows.append((path, element, f"{width:.2f} um", current, rating[layer] * width))

    def cuts(path, element, count, current, layer):
        rows.append((path, element, f"{count} cuts", current, rating[layer] * count))

    def strips(path, row, net, bands, per_finger):
        """Metal 1, via1 and mcon of the busiest strip of one net."""
        worst = None
        for (x0, x1), region_net, fingers in zip(row.regions, row.nets, finger_counts(row)):
            if region_net != net or not fingers:
                continue
            current = fingers * per_finger
            if worst is None or current > worst[0]:
                worst = (current, x0, x1)
        current, x0, x1 = worst
        into, along = shares(row.bottom, row.top, bands)
        band_cuts = [drawn.count("via1", x0, y0, x1, y1) for y0, y1 in sorted(bands)]
        loads = [share * current / count for share, count in zip(into, band_cuts)]
        busiest = loads.index(max(loads))
        wire(path, f"{net} strip, metal 1", x1 - x0 - 0.03, current * along, "m1")
        cuts(path, f"{net} strip, via1 to its band", band_cuts[busiest], current * into[busiest], "via1")
        cuts(path, f"{net} strip, mcon", drawn.count("mcon", x0, row.bottom, x1, row.top), current, "mcon")
        return current

    # vss pin to the tail source
    vss_band, pad = parts["vss_band"], parts["vss_pad"]
    height = vss_band[1] - vss_band[0]
    via4 = drawn.count("via4", -core.FEED_LANDING, vss_band[0], core.FEED_LANDING, vss_band[1])
    via3 = drawn.mirrored("via3", pad[0], vss_band[0], pad[1], vss_band[1])
    via2 = drawn.mirrored("via2", pad[0], vss_band[0], pad[1], vss_band[1])
    path = "vss pin to tail source"
    wire(path, "feed, metal 5", core.FEED_W, ITAIL, "m5")
    cuts(path, "via4 to metal 4", via4, ITAIL, "via4")
    wire(path, "metal 4 plate, each side", height, ITAIL / 2, "m4")
    cuts(path, "via3 to the metal 3 pads", via3, ITAIL, "via3")
    wire(path, "metal 3 pad, each side", height, ITAIL / 2, "m3")
    cuts(path, "via2 to the source band", via2, ITAIL, "via2")
    wire(path, "source band, metal 2, each side", height, ITAIL / 2, "m2")
    per_tail = ITAIL / core.TAIL_NF
    strips(path, tail, "vss", [vss_band], per_tail)

    # tail drains to the injection switch
    tail_band, riser = parts["tail_band"], parts["riser"]
    inj_tail = parts["inj_bands"]["tail"]
    path = "tail to injection switch"
    strips(path, tail, "tail", [tail_band], per_tail)
    wire(path, "drain band, metal 2, each side", tail_band[1] - tail_band[0], ITAIL / 2, "m2")
    cuts(path, "via2 to the risers, each side", drawn.count("via2", riser[0], tail_band[0], riser[1], tail_band[1]), ITAIL / 2, "via2")
    wire(path, "riser, metal 3, each side", riser[1] - riser[0], ITAIL / 2, "m3")
    into_bands = sum(drawn.count("via2", riser[0], y0, riser[1], y1) for y0, y1 in inj_tail)
    cuts(path, "via2 to the switch's tail bands, each side", into_bands, ITAIL / 2, "via2")
    wire(path, "switch tail band, metal 2, each side", inj_tail[0][1] - inj_tail[0][0], ITAIL / 4, "m2")

    # injection switch to the common source
    inj_cs, pair_cs, cs_riser = parts["inj_bands"]["cs"][0], parts["pair_bands"]["cs"][0], parts["cs_riser"]
    per_inj = ITAIL / core.INJ_NF
    path = "injection switch"
    strips(path, inj, "tail", inj_tail, per_inj)
    strips(path, inj, "cs", [inj_cs], per_inj)
    path = "common source"
    wire(path, "switch cs band, metal 2, each side", inj_cs[1] - inj_cs[0], ITAIL / 2, "m2")
    cuts(path, "via2 to the cs risers, each side", drawn.count("via2", cs_riser[0], inj_cs[0], cs_riser[1], inj_cs[1]), ITAIL / 2, "via2")
    wire(path, "cs riser, metal 3, each side", cs_riser[1] - cs_riser[0], ITAIL / 2, "m3")
    cuts(path, "via2 to the pair's cs strap, each side", drawn.count("via2", cs_riser[0], pair_cs[0], cs_riser[1], pair_cs[1]), ITAIL / 2, "via2")
    wire(path, "pair cs strap, metal 2, each side", pair_cs[1] - pair_cs[0], ITAIL / 2, "m2")

    # pair sources and drains to the tank lines
    per_pair = ITAIL / (2 * core.PAIR_NF)
    outp_band = parts["pair_bands"]["outp"][0]
    stack_x, buses = parts["stack_x"], parts["buses"]
    low, high = buses[pair.bottom, "outn"][0], buses[pair.top, "outn"][1]
    path = "pair to tank lines"
    strips(path, pair, "cs", [pair_cs], per_pair)
    strips(path, pair, "outp", [outp_band], per_pair)
    wire(path, "drain strap, metal 2, each side", outp_band[1] - outp_band[0], ITAIL / 2, "m2")
    for layer in ("via2", "via3", "via4"):
        cuts(path, f"tank tap {layer}, each side", drawn.count(layer, -stack_x[1], low, -stack_x[0], high), ITAIL / 2, layer)
    wire(path, "tank line, metal 5, each side", core.TANK_X[1] - core.TANK_X[0], ITAIL / 2, "m5")

    # print the table
    print(f"\nDC paths at a tail current of {ITAIL} mA (bias bench, ff_hot, 105 C); ratings at Tj 90 C")
    print(f"{'path':26s} {'element':44s} {'size':>10s} {'mA':>7s} {'rating':>8s} {'use':>6s}")
    worst = 0.0
    for path, element, size, current, limit in rows:
        use = current / limit
        worst = max(worst, use)
        print(f"{path:26s} {element:44s} {size:>10s} {current:7.3f} {limit:8.3f} {use:6.0%}")
    print(f"largest use {worst:.0%} at {ITAIL} mA, {worst * IDESIGN / ITAIL:.0%} at the {IDESIGN} mA design current")

    # add up the vss return, distributed parts at a third of their end-to-end value
    vss_regions = [(x0, x1) for (x0, x1), net, n in zip(tail.regions, tail.nets, finger_counts(tail)) if net == "vss" and n]
    via1 = sum(drawn.count("via1", x0, vss_band[0], x1, vss_band[1]) for x0, x1 in vss_regions)
    mcon = sum(drawn.count("mcon", x0, tail.bottom, x1, tail.top) for x0, x1 in vss_regions)
    licon = sum(drawn.count("licon", x0, tail.bottom, x1, tail.top) for x0, x1 in vss_regions)
    strip_count = core.TAIL_NF / 2
    reach = max(pad[0], -tail.left - pad[1])
    terms = [
        ("feed, metal 5", sheet["m5"] * sum(vss_band) / 2 / core.FEED_W),
        ("via4", sheet["via4"] / via4),
        ("metal 4 plate", sheet["m4"] * sum(pad) / 2 / height / 2),
        ("via3", sheet["via3"] / via3),
        ("via2", sheet["via2"] / via2),
        ("source band, metal 2", sheet["m2"] * reach / height / 3 / 2),
        ("via1", sheet["via1"] / via1),
        ("source strips, metal 1", sheet["m1"] * (tail.top - vss_band[1]) / (core.SD - 0.03) / 3 / strip_count),
    ]
    print("\nvss pin to the tail's source metal")
    for name, value in terms:
        print(f"  {name:28s} {value:7.3f} ohm")
    metal = sum(value for _, value in terms)
    contacts = sheet["mcon"] / mcon + sheet["diff_licon"] / licon
    print(f"  {'total':28s} {metal:7.3f} ohm (budget 1 ohm), {metal * ITAIL:.1f} mV")
    print(f"  source contacts, mcon and licon, {contacts:.3f} ohm more, {mcon} mcon and {licon} licon")
    print("  The reference unit's source sits on the source band, so this drop does not come off the tail's Vgs.")

    # injection gate: fingers fed at both ends, the upper bar through metal 3 over the switch
    # Poly stubs are taken at finger width from the diffusion up to the licons.
    omega = 2 * math.pi * FREQ
    n = core.INJ_NF
    finger = sheet["poly"] * (core.INJ_W / n) / core.INJ_L
    stub = sheet["poly"] * 0.21 / core.INJ_L
    inj_line = core.bus_lines()[0]["inj"]
    landing, upper = parts["landing"], parts["upper"]

    def stack(x0, y0, x1, y1):
        return sheet["via1"] / drawn.count("via1", x0, y0, x1, y1) + sheet["via2"] / drawn.count("via2", x0, y0, x1, y1)

    strap = sheet["m3"] * (upper[1] - landing[3]) / (inj_line[1] - inj_line[0])
    x0, x1 = inj.gates[1][0], inj.gates[-2][1]
    arms = (sum(inj_line) / 2 - x0, x1 - sum(inj_line) / 2)
    bar = sheet["m1"] / 0.29 * sum(arm**3 for arm in arms) / (3 * sum(arms) ** 2)
    ends = []
    for (y0, y1), feed in (((inj.bottom - 0.47, inj.bottom - 0.12), stack(*landing)),
                           ((inj.top + 0.12, inj.top + 0.47), stack(*upper) + strap)):
        contacts = (sheet["poly_licon"] / drawn.count("licon", x0, y0, x1, y1)
                    + sheet["mcon"] / drawn.count("mcon", x0, y0, x1, y1))
        ends.append(stub + n * (contacts + bar + feed))
    device = gate_resistance(finger, *ends) / n
    line = sheet["m3"] * landing[1] / (inj_line[1] - inj_line[0])
    print(f"\ninjection gate: {n} fingers of {core.INJ_W / n:g} um contacted at both ends")
    print(f"  poly fingers, contacts, bars and the feed to both bars {device:.1f} ohm, line from the pin {line:.1f} ohm")
    for name, value in (("device", device), ("from the inj pin", device + line)):
        print(f"  {name:18s} Rg {value:5.1f} ohm x Cg {CG_INJ * 1e15:.0f} fF = {value * CG_INJ * 1e12:.2f} ps (budget 5 ps)")

    # pair gates: couples fed at both ends from the gate buses
    finger = sheet["poly"] * (core.PAIR_W / core.PAIR_NF) / core.PAIR_L
    stub = sheet["poly"] * 0.2 / core.PAIR_L
    gate_couples = core.PAIR_NF // 2
    pad_licons = drawn.count("licon", pair.gates[1][0], pair.top, pair.gates[2][1], pair.top + 0.8)
    pad_mcons = drawn.count("mcon", pair.gates[1][0], pair.top, pair.gates[2][1], pair.top + 0.8)
    end = stub + 2 * (sheet["poly_licon"] / pad_licons + sheet["mcon"] / pad_mcons + sheet["via1"] / 2)
    riser = sheet["m1"] * (sum(buses[pair.top, "outn"]) / 2 - pair.top - 0.45) / 0.32
    couple = gate_resistance(finger, end + 2 * riser, end + 2 * riser) / 2
    bus = sheet["m2"] * (stack_x[0] + pair.right / 2) / 0.6 / 2
    side_rg = couple / gate_couples + bus
    q = 1 / (omega * side_rg * CG_PAIR)
    shunt = side_rg * (1 + q**2)
    print(f"\npair gates: {gate_couples} couples a side, each pad with {pad_licons} licons, fed from both ends")
    print(f"  Rg {side_rg:.1f} ohm a side with Cg {CG_PAIR * 1e15:.0f} fF is a shunt of {shunt / 1e3:.1f} kohm at {FREQ / 1e9:g} GHz,"
          f" {shunt / TANK_RP:.0f} times the tank's {TANK_RP:.0f} ohm (budget 20)")


if __name__ == "__main__":
    sys.exit(main())
