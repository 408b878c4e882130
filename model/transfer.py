"""Final code against input offset in the model, over the whole trim range.

usage: transfer.py MODEL_RUN OUT
MODEL_RUN is a model bench run folder (its parameters.txt); OUT gets transfer.txt.
"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# sixteen points a step, and eight steps past each end of the range
POINTS_PER_STEP = 16
BEYOND = 8


def sweep(params, out):
    step = abs(params["trim_step_v"])
    span = (64 + BEYOND) * step
    points = 2 * (64 + BEYOND) * POINTS_PER_STEP + 1
    binary = out / "transfer.vvp"
    sources = [ROOT / "model" / "vinull.sv", ROOT / "model" / "calibrate.sv", ROOT / "rtl" / "sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], check=True)
    record = out / "transfer.txt"
    # offset_v is required, and each point of the sweep replaces it
    args = [f"+{name}={params[name]:.9e}" for name in extract.PARAMETERS]
    args += [f"+offset_from_v={-span:.9e}", f"+offset_to_v={span:.9e}", f"+points={points}", f"+record={record}"]
    result = subprocess.run(["vvp", "-N", str(binary)] + args, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"transfer: the model stopped with {result.returncode}\n{result.stdout}{result.stderr}")
    rows = []
    for line in record.read_text().splitlines()[1:]:
        offset, code, prechop = line.split()
        rows.append((float(offset), int(code), float(prechop)))
    if len(rows) != points:
        raise SystemExit(f"transfer: {len(rows)} of {points} points recorded")
    return rows


def ideal_code(params, offset):
    # the largest code whose offset in calibration is above zero
    step, shift = params["trim_step_v"], params["shift_steps"]
    codes = [code for code in range(128) if offset + step * (code - 64 - shift) > 0]
    return max(codes) if codes else 0


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    params = extract.read_parameters((run / "parameters.txt").read_text())
    rows = sweep(params, out)
    step = abs(params["trim_step_v"])

    codes = [code for _, code, _ in rows]
    reached = sorted(set(codes))
    missing = [code for code in range(128) if code not in reached]
    backwards = sum(1 for a, b in zip(codes, codes[1:]) if b < a)
    wrong = [(offset, code) for offset, code, _ in rows if code != ideal_code(params, offset)]

    # trimmed within one step: the range that the search covers
    inside = [offset for offset, _, prechop in rows if abs(prechop) <= step]
    outside = len(rows) - len(inside)

    # each code's width in steps, from the sweep's resolution
    widths = {code: codes.count(code) / POINTS_PER_STEP for code in reached if code not in (0, 127)}
    # a major carry is seen when the code above follows the last point of the code below
    last = {code: index for index, code in enumerate(codes)}
    first = {code: index for index, code in reversed(list(enumerate(codes)))}
    carry_seen = all(below in last and below + 1 in first and first[below + 1] == last[below] + 1
                     for below in (15, 31, 47, 63, 79, 95, 111))

    print(f"points = {len(rows)}")
    print(f"trim_step_uv = {params['trim_step_v'] * 1e6:.3f}")
    print(f"range_low_mv = {min(inside) * 1e3:.3f}")
    print(f"range_high_mv = {max(inside) * 1e3:.3f}")
    print(f"codes_reached = {len(reached)}")
    print(f"codes_missing = {len(missing)}")
    print(f"backward_steps = {backwards}")
    print(f"off_ideal_points = {len(wrong)}")
    print(f"outside_range_points = {outside}")
    print(f"narrowest_code_steps = {min(widths.values()):.3f}")
    print(f"widest_code_steps = {max(widths.values()):.3f}")
    print(f"major_carries_adjacent = {int(carry_seen)}")
    for offset, code in wrong[:20]:
        print(f"off ideal: {offset * 1e6:.1f} uV gives {code}, ideal {ideal_code(params, offset)}")


if __name__ == "__main__":
    main()
