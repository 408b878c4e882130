"""Residual offsets of the mismatch samples of one signoff sim run, grouped by temperature and duty."""

import math
import re
import sys
from pathlib import Path

from solvers import figures

NAMES = ("trim_code", "prechop_offset_uv", "residual_offset_uv", "decision_flips", "extra_clock_edges")
PLACE = re.compile(r"^tt(?:_duty_(?P<duty>[0-9.]+))?_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>\d+)$")

# the specification's limits on a mismatch sample, and its stretch row
PRECHOP_UV = 300.0
RESIDUAL_UV = 25.0
STRETCH_UV = 5.0


def runs(folder):
    """Figures of every mismatch sample under a signoff sim folder, keyed by duty, temperature and sample."""
    table = {}
    for log in sorted(Path(folder).glob("spec/mismatch/*_sample_*/run.log")):
        place = PLACE.match(log.parent.name)
        if not place:
            raise ValueError(f"{log.parent.name}: not a mismatch sample at tt")
        duty = float(place.group("duty") or 0.5)
        key = (duty, float(place.group("temp")), int(place.group("sample")))
        table[key] = figures(log, NAMES)
    if not table:
        raise ValueError(f"{folder}: no mismatch sample")
    return table


def summary(table):
    """One row for each duty and temperature, and the number of samples that break a binding limit."""
    rows, faults = [], 0
    for duty, temp in sorted({key[:2] for key in table}):
        samples = [table[key] for key in sorted(table) if key[:2] == (duty, temp)]
        residuals = [sample["residual_offset_uv"] for sample in samples]
        broken = sum(1 for sample in samples
                     if sample["residual_offset_uv"] > RESIDUAL_UV or sample["prechop_offset_uv"] > PRECHOP_UV
                     or sample["decision_flips"] or sample["extra_clock_edges"])
        faults += broken
        rows.append({
            "duty": duty, "temp": temp, "samples": len(samples),
            "worst_prechop_uv": max(sample["prechop_offset_uv"] for sample in samples),
            "worst_residual_uv": max(residuals),
            "rms_residual_uv": math.sqrt(sum(value * value for value in residuals) / len(residuals)),
            "over_stretch": sum(1 for value in residuals if value > STRETCH_UV),
            "broken": broken,
        })
    return rows, faults


def main(argv):
    if len(argv) != 2:
        print("usage: samples.py SIGNOFF_SIM_FOLDER", file=sys.stderr)
        return 2
    table = runs(argv[1])
    print("duty  temp  sample  code  prechop_uv  residual_uv")
    for (duty, temp, sample), found in sorted(table.items()):
        print(f"{duty:4.2f}  {temp:4.0f}  {sample:6d}  {found['trim_code']:4.0f}  "
              f"{found['prechop_offset_uv']:10.2f}  {found['residual_offset_uv']:11.2f}")
    rows, faults = summary(table)
    print()
    print(f"duty  temp  samples  worst_prechop_uv  worst_residual_uv  rms_residual_uv  over_{STRETCH_UV:g}_uv  broken")
    for row in rows:
        print(f"{row['duty']:4.2f}  {row['temp']:4.0f}  {row['samples']:7d}  {row['worst_prechop_uv']:16.2f}  "
              f"{row['worst_residual_uv']:17.2f}  {row['rms_residual_uv']:15.2f}  {row['over_stretch']:8d}  {row['broken']:6d}")
    print(f"samples breaking a binding limit: {faults}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
