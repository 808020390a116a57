#!/usr/bin/env python3
"""Parallel devices of an extracted netlist merged"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The extracted netlist cannot be reduced as written."""


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def device_key(tokens, model, values):
    """Nets and sizes that make two devices one device in parallel.

    A MOSFET is symmetric, so its drain and source are taken as a pair in either order.
    """
    if "fet" in model:
        drain, gate, source, bulk = tokens[1:5]
        sizes = tuple((name, values[name]) for name in ("w", "l", "nf", "nrd", "nrs") if name in values)
        return ("mos", model, gate, bulk, tuple(sorted((drain, source))), sizes)
    if "cap_mim" in model:
        return ("mim", model, tokens[1], tokens[2], values.get("w"), values.get("l"))
    return None


def merged_mos(name, key, members):
    """One MOSFET line for `members` in parallel, with m and the kit's mult both set to their count.

    Junction area and perimeter are summed at each net and shared out per device again,
    so each net keeps the diffusion that the extraction gave it.
    """
    _, model, gate, bulk, (first, second), sizes = key
    area = defaultdict(float)
    perimeter = defaultdict(float)
    for tokens, values in members:
        drain, source = tokens[1], tokens[3]
        try:
            area[drain] += float(values["ad"])
            perimeter[drain] += float(values["pd"])
            area[source] += float(values["as"])
            perimeter[source] += float(values["ps"])
        except (KeyError, ValueError) as error:
            raise NetlistError(f"{tokens[0]}: no usable junction geometry ({error})") from None
    count = len(members)
    share = 2 * count if first == second else count
    geometry = {
        "ad": area[first] / share,
        "pd": perimeter[first] / share,
        "as": area[second] / share,
        "ps": perimeter[second] / share,
    }
    fields = [name, first, gate, second, bulk, model]
    fields += [f"{field}={geometry[field]:.6g}" for field in GEOMETRY]
    fields += [f"{size}={value}" for size, value in sizes]
    if count > 1:
        fields += [f"m={count}", f"mult={count}"]
    return " ".join(fields)


def merged_mim(name, key, count):
    _, model, top, bottom, width, length = key
    line = f"{name} {top} {bottom} {model} l={length} w={width}"
    return line + (f" m={count}" if count > 1 else "")


def reduce_subcircuit(body):
    """Lines of one subcircuit with each parallel group of MOSFETs and MIM units merged."""
    kept = []
    groups = {}
    order = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            kept.append(line)
            continue
        models = [token for token in tokens[1:] if token.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise NetlistError(f"{tokens[0]}: no kit model on the line")
        values = parameters(tokens)
        key = device_key(tokens, models[0], values)
        if key is None or "m" in values or "mult" in values:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((tokens, values))

    merged = []
    for number, key in enumerate(order):
        name = f"X{'M' if key[0] == 'mos' else 'C'}{number}"
        if key[0] == "mos":
            merged.append(merged_mos(name, key, groups[key]))
        else:
            merged.append(merged_mim(name, key, len(groups[key])))
    devices = sum(len(members) for members in groups.values())
    return kept + merged, devices, len(order)


def reduce_netlist(text, cell):
    """The netlist text with the parallel devices of subcircuit `cell` merged."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise NetlistError(f"expected one .subckt {cell}, found {len(start)}")
    begin = start[0]
    ends = [index for index in range(begin + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise NetlistError(f"subckt {cell} has no .ends")
    end = ends[0]

    # join continuation lines first, so each device is one line
    body = []
    for line in lines[begin + 1 : end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
    reduced, devices, groups = reduce_subcircuit(body)
    header = [f"* {cell}: {devices} extracted devices merged into {groups} by layout/merge_parallel.py"]
    return "\n".join(lines[:begin] + header + [lines[begin]] + reduced + lines[end:]) + "\n", devices, groups


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="wadrota_core")
    arguments = parser.parse_args()
    try:
        text, devices, groups = reduce_netlist(arguments.source.read_text(), arguments.cell)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"merge_parallel: {arguments.cell}, {devices} devices merged into {groups}, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
