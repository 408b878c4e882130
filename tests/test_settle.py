import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

STEP = 0.01e-6


def approach(tau, ramp_end, stop, level=5e-6, start=0.0):
    times = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    current = [start if t <= ramp_end else level + (start - level) * math.exp(-(t - ramp_end) / tau)
               for t in times]
    return times, current


def write_record(folder, times, columns):
    lines = []
    for index, t in enumerate(times):
        lines.append(" ".join(f"{t:.9e} {column[index]:.9e}" for column in columns))
    (folder / "startup_meters.txt").write_text("\n".join(lines) + "\n")


def run_main(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def test_exponential_settles_in_three_time_constants():
    times, current = approach(1e-6, 0.0, 60e-6)
    assert settle.settle_time(times, current, 0.0) == pytest.approx(math.log(20) * 1e-6, abs=2 * STEP)


def test_double_time_constant_doubles_the_time():
    times, current = approach(2e-6, 0.0, 80e-6)
    assert settle.settle_time(times, current, 0.0) == pytest.approx(2 * math.log(20) * 1e-6, abs=2 * STEP)


def test_time_counts_from_the_end_of_the_ramp():
    times, current = approach(1e-6, 10e-6, 70e-6)
    assert settle.settle_time(times, current, 10e-6) == pytest.approx(math.log(20) * 1e-6, abs=2 * STEP)


def test_negative_meter_current_gives_the_same_time():
    times, current = approach(1e-6, 0.0, 60e-6)
    negative = [-value for value in current]
    assert settle.settle_time(times, negative, 0.0) == pytest.approx(settle.settle_time(times, current, 0.0))


def test_approach_from_above():
    times, current = approach(1e-6, 0.0, 60e-6, start=7.5e-6)
    assert settle.settle_time(times, current, 0.0) == pytest.approx(math.log(10) * 1e-6, abs=2 * STEP)


def test_dead_start_reports_the_whole_window():
    times, current = approach(1e-6, 0.0, 60e-6, level=1e-9)
    assert settle.settle_time(times, current, 0.0) == pytest.approx(60e-6)


def test_drifting_start_reports_the_whole_window():
    times = [index * STEP for index in range(6001)]
    current = [5e-6 * (1 + t / 20e-6) for t in times]
    assert settle.settle_time(times, current, 0.0) == pytest.approx(60e-6)


@pytest.mark.parametrize("fast_tau, zero_tau", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_worst_of_three_in_either_order(tmp_path, fast_tau, zero_tau):
    times, fast = approach(fast_tau, 10e-6, 80e-6)
    _, zero = approach(zero_tau, 0.0, 80e-6)
    slow = [5e-6] * len(times)
    write_record(tmp_path, times, [fast, slow, zero])
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx(2 * math.log(20), abs=0.05)
    assert values["settle_us"] == max(values["settle_fast_us"], values["settle_slow_us"], values["settle_zero_us"])
    assert values["settle_slow_us"] == 0


@pytest.mark.parametrize("case", [None, "settle_garbled.txt", "settle_short_row.txt"])
def test_missing_or_garbled_record_fails(tmp_path, case):
    if case:
        (tmp_path / "startup_meters.txt").write_text((ROOT / "tests" / "cases" / case).read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_record_with_nan_or_backwards_time_fails(tmp_path):
    with pytest.raises(ValueError):
        path = tmp_path / "nan.txt"
        path.write_text("0 1e-6 0 1e-6 0 1e-6\n1e-6 nan 1e-6 1e-6 1e-6 1e-6\n")
        settle.read_record(path, 3)
    with pytest.raises(ValueError):
        path = tmp_path / "backwards.txt"
        path.write_text("1e-6 1e-6 1e-6 1e-6 1e-6 1e-6\n0 1e-6 0 1e-6 0 1e-6\n")
        settle.read_record(path, 3)
