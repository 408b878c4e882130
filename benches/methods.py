"""Clock edges, decision flips and codes of two signoff sim runs of the mismatch bench side by side, one per integration method."""

import re
import sys
from pathlib import Path

from solvers import figures

NAMES = ("extra_clock_edges", "decision_flips", "trim_code", "pretrim_offset_uv")

# the offset at code 64 before the search, which the same mismatch draw keeps within this at both methods
PRETRIM_UV = 10.0
PLACE = re.compile(r"^(?P<corner>[^_]+)_temp_(?P<temp>[-0-9.]+)(_vdd_(?P<vdd>[0-9.]+))?(_sample_(?P<sample>\d+))?$")


def place(folder):
    """Sort key and label of one run's folder: the samples by temperature and number, then the nominal runs."""
    match = PLACE.match(folder.name)
    if not match:
        raise ValueError(f"{folder}: not a run of the mismatch bench")
    temp, sample = float(match["temp"]), match["sample"]
    if sample is None:
        return (1, temp, 0), f"nominal, {temp:g} C"
    return (0, temp, int(sample)), f"sample {sample}, {temp:g} C"


def runs(folder):
    """Figures of every run of the mismatch bench under a signoff sim folder, keyed by place, or None for a run without them."""
    table = {}
    for run in sorted(path for path in Path(folder).glob("spec/mismatch/*") if path.is_dir()):
        try:
            table[place(run)] = figures(run / "run.log", NAMES)
        except (OSError, ValueError):
            table[place(run)] = None
    if not table:
        raise ValueError(f"{folder}: no run of the mismatch bench")
    return table


def compare(trapezoidal, gear):
    """Rows of the side-by-side table, the totals of each method and the number of faults."""
    rows, faults = [], 0
    totals = {method: dict.fromkeys(NAMES[:2], 0) for method in ("trap", "gear")}
    for key in sorted(set(trapezoidal) | set(gear)):
        if key not in trapezoidal or key not in gear:
            raise ValueError(f"{key[1]} has a run at one method only")
        ours, theirs = trapezoidal[key], gear[key]
        notes = [f"no figures at {method}" for method, run in (("trap", ours), ("gear", theirs)) if run is None]
        if notes:
            faults += 1
            rows.append((key[1], ours, theirs, notes))
            continue
        for method, run in (("trap", ours), ("gear", theirs)):
            for name in NAMES[:2]:
                totals[method][name] += run[name]
            if run["extra_clock_edges"]:
                notes.append(f"clock edges at {method}")
            if run["decision_flips"]:
                notes.append(f"decision flips at {method}")
        if ours["trim_code"] != theirs["trim_code"]:
            notes.append("code differs")
        if abs(ours["pretrim_offset_uv"] - theirs["pretrim_offset_uv"]) > PRETRIM_UV:
            notes.append("pre-trim offset differs")
        faults += bool(notes)
        rows.append((key[1], ours, theirs, notes))
    return rows, totals, faults


def main(trapezoidal_folder, gear_folder):
    rows, totals, faults = compare(runs(trapezoidal_folder), runs(gear_folder))
    print("| run | extra clock edges, trap | gear | decision flips, trap | gear | code, trap | gear | note |")
    print("|---|---|---|---|---|---|---|---|")
    for label, ours, theirs, notes in rows:
        cells = [f"{run[name]:.0f}" if run else "none" for name in NAMES[:3] for run in (ours, theirs)]
        print(f"| {label} | " + " | ".join(cells) + f" | {', '.join(notes)} |")
    trap, gear = totals["trap"], totals["gear"]
    print(f"| total of {len(rows)} runs | {trap['extra_clock_edges']:.0f} | {gear['extra_clock_edges']:.0f} | "
          f"{trap['decision_flips']:.0f} | {gear['decision_flips']:.0f} | | | |")
    print(f"runs with a fault = {faults}")
    return 1 if faults else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: methods.py TRAPEZOIDAL_RUNS GEAR_RUNS")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except ValueError as error:
        sys.exit(f"methods: {error}")
