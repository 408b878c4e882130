"""The datasheet's curves, from the records of a signoff run and of make transfer.

usage: plots.py SIGNOFF_RUN TRANSFER DOC [--run TEXT]
SIGNOFF_RUN is signoff's output folder (its spec/ holds one folder a bench and corner),
TRANSFER the folder of make transfer, DOC the folder for the PNGs.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100


def columns(path, count):
    """wrdata columns: time or frequency, then one value a vector, each with its own scale."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise SystemExit(f"{path}: a row with {len(fields)} fields, {2 * count} expected")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SystemExit(f"{path}: no rows")
    scale = [row[0] for row in rows]
    return scale, [[row[2 * k + 1] for row in rows] for k in range(count)]


def figures(path, names):
    return extract.figures(Path(path).read_text(errors="replace"), names)


def finish(figure, axes, label, path):
    figure.text(0.01, 0.01, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def calibration(spec, out, label):
    folder = spec / "model" / "tt"
    time, (level, ref, code) = columns(folder / "calibration.txt", 3)
    model = [line.split() for line in (folder / "model_calibration.txt").read_text().splitlines()[1:]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.plot([t * 1e6 for t in time], [v - r for v, r in zip(level, ref)], lw=0.8)
    top.set_ylabel("out - ref (V)")
    bottom.step([t * 1e6 for t in time], code, where="post", lw=0.9, label="transistors")
    bottom.step([float(row[0]) for row in model], [int(row[2]) for row in model], where="post",
                lw=0.9, ls="--", label="model")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    finish(figure, top, label + ", tt", out / "calibration.png")


def step(spec, out, label):
    time, (level, ref) = columns(spec / "system" / "tt" / "system_record.txt", 2)
    pairs = [(t * 1e6, (v - r) * 1e3) for t, v, r in zip(time, level, ref) if t >= 1240e-6]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([p[0] for p in pairs], [p[1] for p in pairs], lw=0.6)
    axes.axvline(1300, color="0.6", lw=0.6, ls=":")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out - ref (mV)")
    axes.set_title("chopped output, 1 mV input step at 1300 us", fontsize=9)
    finish(figure, axes, label + ", tt", out / "step.png")


def loop(spec, out, label):
    frequency, (gain, phase) = columns(spec / "loop" / "tt" / "loop_record.txt", 2)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.semilogx(frequency, gain, lw=0.9)
    top.axhline(0, color="0.6", lw=0.6, ls=":")
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase, lw=0.9)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    finish(figure, top, label + ", tt", out / "loop.png")


def transfer(spec, transfer_folder, out, label):
    rows = [line.split() for line in (transfer_folder / "transfer.txt").read_text().splitlines()[1:]]
    parameters = figures(transfer_folder / "run" / "spec" / "model" / "tt" / "parameters.txt", ("trim_step_v",))
    step_v = abs(parameters["trim_step_v"])
    offsets = [float(row[0]) / step_v for row in rows]
    codes = [int(row[1]) for row in rows]

    # transistors: each run's offset at code 64 in its own trim steps, skewed runs included
    points = []
    benches = ("model", "model_skew_plus", "model_skew_minus")
    for log in [log for bench in benches for log in sorted((spec / bench).glob("*/command.log"))]:
        found = figures(log, ("offset_uv", "trim_step_uv", "transistor_code"))
        points.append((found["offset_uv"] / abs(found["trim_step_uv"]), found["transistor_code"]))
    if not points:
        raise SystemExit("no model bench runs found")

    figure, (whole, near) = plt.subplots(1, 2, figsize=SIZE)
    for axes in (whole, near):
        axes.step(offsets, codes, where="post", lw=0.9, label="model, tt parameters")
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", ms=3, color="C3",
                  label="transistors, corners, samples, skews")
        axes.set_xlabel("offset at code 64 (steps)")
    whole.set_ylabel("final trim code")
    low = min(p[0] for p in points) - 2
    high = max(p[0] for p in points) + 2
    near.set_xlim(low, high)
    near.set_ylim(64 + low - 2, 64 + high + 2)
    whole.legend(fontsize=6, loc="upper left")
    finish(figure, whole, label, out / "transfer.png")


def mismatch(spec, out, label):
    prechop, residual = [], []
    for log in sorted((spec / "mismatch").glob("*sample*/run.log")):
        found = figures(log, ("prechop_offset_uv", "residual_offset_uv"))
        prechop.append(found["prechop_offset_uv"])
        residual.append(found["residual_offset_uv"])
    if not prechop:
        raise SystemExit("no mismatch samples found")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(range(1, len(prechop) + 1), prechop, "s", ms=3, label="pre-chop")
    axes.plot(range(1, len(residual) + 1), residual, "o", ms=3, label="residual, chopped")
    axes.axhline(300, color="C0", lw=0.6, ls=":", label="pre-chop limit")
    axes.axhline(25, color="C1", lw=0.6, ls=":", label="residual limit")
    axes.set_yscale("log")
    axes.set_xlabel("mismatch run")
    axes.set_ylabel("input offset (uV)")
    axes.legend(fontsize=7)
    finish(figure, axes, label + f", {len(prechop)} runs at 1.62 V, -40 and 85 C", out / "mismatch.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff_run", type=Path)
    parser.add_argument("transfer", type=Path)
    parser.add_argument("doc", type=Path)
    parser.add_argument("--run", default="signoff run", help="names the run in each plot")
    args = parser.parse_args()
    spec = args.signoff_run / "spec"
    calibration(spec, args.doc, args.run)
    step(spec, args.doc, args.run)
    loop(spec, args.doc, args.run)
    transfer(spec, args.transfer, args.doc, args.run + "; model curve from make transfer")
    mismatch(spec, args.doc, args.run)


if __name__ == "__main__":
    sys.exit(main())
