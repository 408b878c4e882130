"""Calibration figures of two signoff sim runs side by side, one per solver setting."""

import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
FIGURES = {
    "system": ("trim_code", "residual_offset_uv", "step_mv", "decision_flips"),
    "mismatch": ("trim_code", "prechop_offset_uv", "residual_offset_uv", "decision_flips"),
}

# the accuracy that a setting must keep against the reference
RESIDUAL_UV = 0.5
PRECHOP_UV = 5.0


def figures(log, names):
    """The last value printed as 'name = number' for each of names in one run's log."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log}: missing " + ", ".join(missing))
    return found


def runs(folder):
    """Figures of every run under a signoff sim folder, keyed by bench and place."""
    table = {}
    for bench, names in FIGURES.items():
        for log in sorted(Path(folder).glob(f"*/spec/{bench}/*/run.log")):
            table[(bench, f"{log.parents[3].name} {log.parent.name}")] = figures(log, names)
    if not table:
        raise ValueError(f"{folder}: no calibration run")
    return table


def compare(setting, reference):
    """Rows of the side-by-side table and the number of disagreements."""
    rows, faults = [], 0
    for key in sorted(setting):
        if key not in reference:
            raise ValueError(f"{key[0]} at {key[1]} has no run at the reference setting")
        ours, theirs = setting[key], reference[key]
        notes = []
        if ours["trim_code"] != theirs["trim_code"]:
            notes.append("code differs")
        if abs(ours["residual_offset_uv"] - theirs["residual_offset_uv"]) > RESIDUAL_UV:
            notes.append("residual differs")
        if "prechop_offset_uv" in ours and abs(ours["prechop_offset_uv"] - theirs["prechop_offset_uv"]) > PRECHOP_UV:
            notes.append("pre-chop differs")
        if ours["decision_flips"] or theirs["decision_flips"]:
            notes.append("decision flips")
        faults += bool(notes)
        rows.append((key, ours, theirs, notes))
    return rows, faults


def main(setting_folder, reference_folder):
    rows, faults = compare(runs(setting_folder), runs(reference_folder))
    print("| bench | where | code | reference code | pre-chop (uV) | reference | residual (uV) | reference | note |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (bench, where), ours, theirs, notes in rows:
        prechop = f"{ours['prechop_offset_uv']:.2f} | {theirs['prechop_offset_uv']:.2f}" if bench == "mismatch" else " | "
        print(f"| {bench} | {where} | {ours['trim_code']:.0f} | {theirs['trim_code']:.0f} | {prechop} | "
              f"{ours['residual_offset_uv']:.3f} | {theirs['residual_offset_uv']:.3f} | {', '.join(notes)} |")
    print(f"disagreements = {faults}")
    return 1 if faults else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: solvers.py SETTING_RUNS REFERENCE_RUNS")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except ValueError as error:
        sys.exit(f"solvers: {error}")
