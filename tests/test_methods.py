import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import methods  # noqa: E402

RUN = {"extra_clock_edges": 0, "decision_flips": 0, "trim_code": 63, "pretrim_offset_uv": -150.0}


def write(folder, place, **changes):
    run = folder / "spec" / "mismatch" / place
    run.mkdir(parents=True)
    found = dict(RUN, **changes)
    run.joinpath("run.log").write_text("\n".join(f"{name} = {value}" for name, value in found.items()) + "\n")


def both(tmp_path, trap_changes, gear_changes, place="tt_temp_27.0_vdd_1.62_sample_3"):
    write(tmp_path / "trap", place, **trap_changes)
    write(tmp_path / "gear", place, **gear_changes)
    return methods.compare(methods.runs(tmp_path / "trap"), methods.runs(tmp_path / "gear"))


def test_equal_runs_agree(tmp_path):
    rows, totals, faults = both(tmp_path, {}, {})
    assert faults == 0
    assert rows[0][0] == "sample 3, 27 C"
    assert totals["trap"]["extra_clock_edges"] == 0


@pytest.mark.parametrize("trap, gear, note", [
    ({"extra_clock_edges": 1}, {}, "clock edges at trap"),
    ({}, {"extra_clock_edges": 2}, "clock edges at gear"),
    ({"decision_flips": 1}, {}, "decision flips at trap"),
    ({"trim_code": 64}, {}, "code differs"),
    ({}, {"pretrim_offset_uv": -139.0}, "pre-trim offset differs"),
])
def test_one_difference_is_a_fault(tmp_path, trap, gear, note):
    rows, _, faults = both(tmp_path, trap, gear)
    assert faults == 1
    assert note in rows[0][3]


def test_totals_add_up(tmp_path):
    write(tmp_path / "trap", "tt_temp_-40.0_vdd_1.62_sample_1", extra_clock_edges=1)
    write(tmp_path / "trap", "tt_temp_85.0_vdd_1.62_sample_1", extra_clock_edges=2)
    write(tmp_path / "gear", "tt_temp_-40.0_vdd_1.62_sample_1")
    write(tmp_path / "gear", "tt_temp_85.0_vdd_1.62_sample_1")
    _, totals, faults = methods.compare(methods.runs(tmp_path / "trap"), methods.runs(tmp_path / "gear"))
    assert totals["trap"]["extra_clock_edges"] == 3
    assert faults == 2


def test_run_without_figures_is_a_fault(tmp_path):
    write(tmp_path / "trap", "tt_temp_27.0_vdd_1.62_sample_1")
    run = tmp_path / "gear" / "spec" / "mismatch" / "tt_temp_27.0_vdd_1.62_sample_1"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("trim_code = 63\n")
    rows, _, faults = methods.compare(methods.runs(tmp_path / "trap"), methods.runs(tmp_path / "gear"))
    assert faults == 1
    assert "no figures at gear" in rows[0][3]


def test_run_at_one_method_only_fails(tmp_path):
    write(tmp_path / "trap", "tt_temp_27.0_vdd_1.62_sample_1")
    write(tmp_path / "gear", "tt_temp_27.0_vdd_1.62_sample_2")
    with pytest.raises(ValueError, match="one method only"):
        methods.compare(methods.runs(tmp_path / "trap"), methods.runs(tmp_path / "gear"))


def test_other_folder_fails(tmp_path):
    write(tmp_path / "trap", "slow_corner")
    with pytest.raises(ValueError, match="not a run of the mismatch bench"):
        methods.runs(tmp_path / "trap")
