#!/usr/bin/env python3
"""Datasheet table

Prints the specification rows at each corner, and their mismatch spread, from the
values.csv of one whole signoff run, as a Markdown table for the datasheet.

usage: datasheet_table.py VALUES_CSV LIMITS_TOML [CONFIG_TOML]
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
# Where each figure comes from; the drawn cells are extracted in every bench that holds them
SOURCE = {
    "dnl": "model, CAPDAC netlist",
    "model_agreement": "model against the channel",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_violations": "routed logic",
    "flow_slack_slow": "routed logic",
    "flow_slack_fast": "routed logic",
}
EXTRACTED = "extracted amplifier, CAPDAC and comparator, schematic DAC and bias"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    values = {}
    with open(argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            corner = where[0]
            sample = "sample" in record["where"]
            key = (record["row"], "mismatch" if sample else corner)
            values.setdefault(key, []).append(float(record["value"]))
    specs = []
    for path in argv[2:]:
        specs += tomllib.loads(Path(path).read_text())["spec"]

    # Print one line for each row
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Mismatch | From | Status |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for spec in specs:
        name = spec["name"]
        cells = []
        for corner in CORNERS:
            found = values.get((name, corner))
            cells.append(" / ".join(f"{value:.4g}" for value in found) if found else "")
        spread = values.get((name, "mismatch"))
        mismatch = f"{min(spread):.4g} to {max(spread):.4g} ({len(spread)} samples)" if spread else ""
        if "statistic" in spec:
            # A statistic row holds one figure over its samples
            cells = [""] * len(CORNERS)
            mismatch = f"{spec['statistic']} {spread[0]:.4g} ({spec['samples']} samples)" if spread else ""
        measured = [value for key, group in values.items() if key[0] == name for value in group]
        if not measured:
            status = "not measured"
        else:
            low, high = spec.get("min", float("-inf")), spec.get("max", float("inf"))
            status = "met" if all(low <= value <= high for value in measured) else "missed"
            if spec.get("stretch"):
                status += " (stretch)"
        print(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
              + f" | {mismatch} | {SOURCE.get(name, EXTRACTED)} | {status} |")


if __name__ == "__main__":
    main(sys.argv)
