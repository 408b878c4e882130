"""Markdown tables of every row's figures from a signoff run, for the datasheet.

usage: characteristics.py SIGNOFF_RUN CONFIG...
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast", "fs", "sf")


def rows(configs):
    found = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            found += rows([include])
        found += data.get("spec", [])
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    centre = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - centre))


LOGIC = ("sar_bench", "sar_reset", "flow")


def number(value):
    return f"{value:.6g}" if abs(value) >= 1000 else f"{value:.4g}"


def met(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def main():
    run = Path(sys.argv[1])
    figures = {}
    with open(run / "spec" / "values.csv") as table:
        for record in csv.DictReader(table):
            figures.setdefault(record["row"], []).append((record["where"], float(record["value"])))

    print("| row | limit | " + " | ".join(CORNERS) + " | worst | met |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    sampled, logic = [], []
    for row in rows(sys.argv[2:]):
        values = figures.get(row["name"])
        if values is None:
            raise SystemExit(f"no figure for {row['name']}")
        if row.get("samples"):
            sampled.append((row, values))
            continue
        if row["figure"].split(".")[0] in LOGIC:
            logic.append((row, values))
            continue
        by_corner = dict(values)
        cells = [number(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
        least = worst(row, [value for _, value in values])
        held = all(met(row, value) for _, value in values)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name}: {row['about']} | {limit(row)} | " + " | ".join(cells)
              + f" | {number(least)} | {'yes' if held else 'no'} |")

    print()
    print("| row | limit | samples | least | greatest | worst | outside |")
    print("|---|---|---|---|---|---|---|")
    for row, values in sampled:
        numbers = [value for _, value in values]
        outside = sum(1 for value in numbers if not met(row, value))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name}: {row['about']} | {limit(row)} | {len(numbers)} | {number(min(numbers))} | "
              f"{number(max(numbers))} | {number(worst(row, numbers))} | {outside} |")


    print()
    print("| row | limit | value | met |")
    print("|---|---|---|---|")
    for row, values in logic:
        value = values[0][1]
        print(f"| {row['name']}: {row['about']} | {limit(row)} | {number(value)} | {'yes' if met(row, value) else 'no'} |")


if __name__ == "__main__":
    main()
