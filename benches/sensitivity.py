"""Worst unchopped offset per mV of threshold over the devices that the sensitivity bench moves."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+_uv_per_mv) = (\S+)$")


def expected(deck):
    """The labels that the bench prints, one for each device it moves."""
    found = re.search(r"^set labels = \( (.*) \)$", Path(deck).read_text(), re.M)
    if not found:
        raise ValueError(f"{deck}: no labels list")
    return found.group(1).split()


def shifts(log, labels):
    """Each device's figure from a run's log, which must hold every label once."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) == "worst_sensitivity_uv_per_mv":
            continue
        name, text = match.groups()
        if name in values:
            raise ValueError(f"{log}: {name} printed twice")
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{log}: {name} is {text}")
        values[name] = value
    missing = [label for label in labels if label not in values]
    unknown = [name for name in values if name not in labels]
    if missing or unknown:
        raise ValueError(f"{log}: missing {missing}, unknown {unknown}")
    return values


def worst(values):
    name = max(values, key=lambda label: abs(values[label]))
    return name, abs(values[name])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    values = shifts(Path(folder) / "run.log", expected(ROOT / "benches" / "sensitivity.sp"))
    name, value = worst(values)
    print(f"worst device: {name}")
    print(f"worst_sensitivity_uv_per_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
