import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import samples  # noqa: E402

GOOD = {"trim_code": 63, "prechop_offset_uv": 40.0, "residual_offset_uv": 3.0, "decision_flips": 0, "extra_clock_edges": 0}


def write(folder, place, **changes):
    run = folder / "spec" / "mismatch" / place
    run.mkdir(parents=True)
    found = dict(GOOD, **changes)
    run.joinpath("run.log").write_text("noise\n" + "\n".join(f"{name} = {value}" for name, value in found.items()) + "\n")


def test_known_summary(tmp_path):
    write(tmp_path, "tt_temp_-40_vdd_1.62_sample_1", residual_offset_uv=3.0)
    write(tmp_path, "tt_temp_-40_vdd_1.62_sample_2", residual_offset_uv=4.0, prechop_offset_uv=120.0)
    write(tmp_path, "tt_temp_85_vdd_1.62_sample_1", residual_offset_uv=6.0)
    rows, faults = samples.summary(samples.runs(tmp_path))
    assert faults == 0
    cold, hot = rows
    assert (cold["temp"], cold["duty"], cold["samples"]) == (-40, 0.5, 2)
    assert cold["worst_residual_uv"] == 4.0
    assert cold["worst_prechop_uv"] == 120.0
    assert math.isclose(cold["rms_residual_uv"], math.sqrt(12.5))
    assert cold["over_stretch"] == 0
    assert hot["over_stretch"] == 1


@pytest.mark.parametrize("order", [(2.0, 9.0), (9.0, 2.0)])
def test_worst_in_either_order(tmp_path, order):
    for sample, value in enumerate(order, 1):
        write(tmp_path, f"tt_duty_0.55_temp_85_vdd_1.62_sample_{sample}", residual_offset_uv=value)
    rows, _ = samples.summary(samples.runs(tmp_path))
    assert rows[0]["worst_residual_uv"] == 9.0
    assert rows[0]["duty"] == 0.55


@pytest.mark.parametrize("changes", [{"residual_offset_uv": 25.5}, {"prechop_offset_uv": 301.0},
                                     {"decision_flips": 1}, {"extra_clock_edges": 1}])
def test_a_broken_sample_is_counted(tmp_path, changes):
    write(tmp_path, "tt_temp_-40_vdd_1.62_sample_1")
    write(tmp_path, "tt_temp_-40_vdd_1.62_sample_2", **changes)
    _, faults = samples.summary(samples.runs(tmp_path))
    assert faults == 1
    assert samples.main(["samples.py", str(tmp_path)]) == 1


def test_duties_are_kept_apart(tmp_path):
    write(tmp_path, "tt_duty_0.45_temp_-40_vdd_1.62_sample_1", residual_offset_uv=1.0)
    write(tmp_path, "tt_duty_0.55_temp_-40_vdd_1.62_sample_1", residual_offset_uv=2.0)
    rows, _ = samples.summary(samples.runs(tmp_path))
    assert [(row["duty"], row["worst_residual_uv"]) for row in rows] == [(0.45, 1.0), (0.55, 2.0)]


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "mismatch" / "tt_temp_-40_vdd_1.62_sample_1"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("trim_code = 63\nresidual_offset_uv = 1.0\n")
    with pytest.raises(ValueError, match="missing"):
        samples.runs(tmp_path)


def test_nominal_runs_are_left_out(tmp_path):
    write(tmp_path, "fs", residual_offset_uv=30.0)
    write(tmp_path, "tt_temp_85_vdd_1.62_sample_1")
    assert list(samples.runs(tmp_path)) == [(0.5, 85.0, 1)]


def test_other_sample_place_fails(tmp_path):
    write(tmp_path, "slow_temp_85_vdd_1.62_sample_1")
    with pytest.raises(ValueError, match="not a mismatch sample"):
        samples.runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no mismatch sample"):
        samples.runs(tmp_path)
