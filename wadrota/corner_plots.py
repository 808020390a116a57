"""Output power and efficiency against corner and temperature"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .errors import MeasurementError

CORNERS = ("ss_cold", "tt", "ff_hot")
TEMPERATURES = (-40, 105)
ROWS = {"pout": ("output power (dBm)", -3.0), "efficiency": ("core efficiency (%)", 12.0)}


def read_values(path):
    """Output power and efficiency at each corner and temperature, from a sign-off values table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    values = {}
    with path.open() as table:
        for entry in csv.DictReader(table):
            if entry.get("row") not in ROWS:
                continue
            corner, _, temperature = entry["where"].partition(" temp=")
            try:
                values[(entry["row"], corner, int(float(temperature)))] = float(entry["value"])
            except ValueError:
                raise MeasurementError(f"{path}: cannot read {entry}") from None
    missing = [key for key in ((row, c, t) for row in ROWS for c in CORNERS for t in TEMPERATURES) if key not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {missing}")
    return values


def main(values_path, out_path):
    values = read_values(values_path)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for (row, (label, limit)), panel in zip(ROWS.items(), axes):
        for temperature, marker in zip(TEMPERATURES, ("o", "s")):
            panel.plot(CORNERS, [values[(row, corner, temperature)] for corner in CORNERS], marker, label=f"{temperature} C")
        panel.axhline(limit, color="tab:red", linewidth=0.8, label="limit")
        panel.set(ylabel=label)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"wrote {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m wadrota.corner_plots VALUES_CSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
