#!/usr/bin/env python3
"""README results table from a sign-off run's values.csv and the configuration's rows.

Every row of the configuration gets a line: its limit, the figure at each corner
and temperature point of the run, and whether the run met it there.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

SOURCE = {"model": "model", "logic": "model and logic", "flow": "routed layout",
          "jitter.rj_ps": "ISF estimate", "jitter.vr_sources_total_ps": "ISF estimate",
          "jitter.bw_mhz": "model", "loop.agreement_pct": "schematic against model"}


def rows(config):
    data = tomllib.loads(Path(config).read_text())
    found = []
    for include in [data.get("include")] if data.get("include") else []:
        found += tomllib.loads(Path(include).read_text()).get("spec", [])
    return found + data.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/bident.toml"
    values_path = Path(sys.argv[2] if len(sys.argv) > 2 else "build/signoff/bident/spec/values.csv")
    if not values_path.is_file():
        sys.exit(f"no values at {values_path}")
    values = defaultdict(list)
    with open(values_path) as table:
        for record in csv.DictReader(table):
            values[record["row"]].append(record)

    print("| Row | Limit | Figures (corner, temperature) | Source |")
    print("|---|---|---|---|")
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(row["figure"], SOURCE.get(bench, "schematic"))
        found = values.get(row["name"], [])
        if not found:
            figures = "not measured"
        else:
            figures = "; ".join(
                f"{record['where'].replace('temp=', '').replace('.0', ' C')}: {float(record['value']):.4g}"
                + ("" if met(row, float(record["value"])) else " (missed)")
                for record in found)
        print(f"| {row['name']} | {limit(row)} | {figures} | {source}, {bench} bench |")


if __name__ == "__main__":
    main()
