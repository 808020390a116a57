#!/usr/bin/env python3
"""Tank balance of the extracted core"""

import re
import sys
from collections import defaultdict
from pathlib import Path

EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted" / "wadrota_core.spice"
TANK = ("outp", "outn")
BALANCE_FF = 1.0
INJ_COUPLING_FF = 0.2
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(f|p|a)?$", re.I)
SCALE = {None: 1.0, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def wiring(text):
    """Wiring capacitance of each net and of each pair of nets, in fF, from the C lines."""
    totals = defaultdict(float)
    coupling = defaultdict(float)
    count = 0
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"capacitor line with {len(words)} fields: {line!r}")
        first, second, value = words[1].lower(), words[2].lower(), farads(words[3]) * 1e15
        totals[first] += value
        totals[second] += value
        coupling[frozenset((first, second))] += value
        count += 1
    if count == 0:
        raise ValueError("no wiring capacitors found")
    return totals, coupling


def main(path=EXTRACTED):
    path = Path(path)
    if not path.is_file():
        print(f"{path} not found: run signoff extract signoff/core.toml wadrota_core", file=sys.stderr)
        return 1
    print(f"reading {path}", flush=True)
    totals, coupling = wiring(path.read_text())

    # total of each tank line and their difference
    for net in TANK:
        print(f"{net}: {totals[net]:.2f} fF of wiring, {coupling[frozenset((net, 'inj'))]:.3f} fF to inj")
    difference = totals["outn"] - totals["outp"]
    print(f"outn - outp: {difference:+.2f} fF (budget {BALANCE_FF:g} fF)")

    # every other net, its coupling to each tank line
    others = sorted({net for pair in coupling for net in pair} - set(TANK))
    print(f"{'net':<16}{'to outp':>10}{'to outn':>10}")
    for net in others:
        values = [coupling[frozenset((net, tank))] for tank in TANK]
        if any(values):
            print(f"{net:<16}{values[0]:>10.3f}{values[1]:>10.3f}")

    worst_inj = max(coupling[frozenset((net, "inj"))] for net in TANK)
    met = abs(difference) <= BALANCE_FF and worst_inj <= INJ_COUPLING_FF
    print(f"balance {'within' if met else 'outside'} its budget")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
