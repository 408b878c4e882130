import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import solvers  # noqa: E402

MISMATCH = {"trim_code": 63, "prechop_offset_uv": 36.6, "residual_offset_uv": 0.15, "decision_flips": 0}
SYSTEM = {"trim_code": 63, "residual_offset_uv": 0.14, "step_mv": 100.0, "decision_flips": 0}


def write_run(folder, bench, where, figures, extra=""):
    run = folder / "nominal" / "spec" / bench / where
    run.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (run / "run.log").write_text("noise line\n" + "\n".join(lines) + "\n" + extra)


def runs(folder, mismatch=MISMATCH, system=SYSTEM):
    write_run(folder, "mismatch", "tt", mismatch)
    write_run(folder, "system", "tt", system)
    return solvers.runs(folder)


def test_equal_runs_agree(tmp_path):
    rows, faults = solvers.compare(runs(tmp_path / "a"), runs(tmp_path / "b"))
    assert faults == 0
    assert len(rows) == 2


@pytest.mark.parametrize("name, value, note", [
    ("trim_code", 64, "code differs"),
    ("residual_offset_uv", 0.15 + 0.6, "residual differs"),
    ("prechop_offset_uv", 36.6 - 5.5, "pre-chop differs"),
    ("decision_flips", 1, "decision flips"),
])
def test_one_difference_is_found_either_way(tmp_path, name, value, note):
    changed = dict(MISMATCH, **{name: value})
    for first, second in ((changed, MISMATCH), (MISMATCH, changed)):
        folder = tmp_path / f"{first is changed}"
        rows, faults = solvers.compare(runs(folder / "a", first), runs(folder / "b", second))
        assert faults == 1
        assert note in [n for _, _, _, notes in rows for n in notes]


def test_differences_within_the_accuracy_pass(tmp_path):
    close = dict(MISMATCH, prechop_offset_uv=36.6 + 4.9, residual_offset_uv=0.15 - 0.49)
    _, faults = solvers.compare(runs(tmp_path / "a", close), runs(tmp_path / "b"))
    assert faults == 0


def test_missing_figure_fails(tmp_path):
    short = {name: value for name, value in MISMATCH.items() if name != "prechop_offset_uv"}
    write_run(tmp_path, "mismatch", "tt", short)
    with pytest.raises(ValueError, match="missing prechop_offset_uv"):
        solvers.runs(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "mismatch", "tt", dict(MISMATCH, trim_code="nan"))
    with pytest.raises(ValueError, match="trim_code"):
        solvers.runs(tmp_path)


def test_run_missing_at_the_reference_fails(tmp_path):
    setting = runs(tmp_path / "a")
    write_run(tmp_path / "b", "system", "tt", SYSTEM)
    with pytest.raises(ValueError, match="no run at the reference"):
        solvers.compare(setting, solvers.runs(tmp_path / "b"))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no calibration run"):
        solvers.runs(tmp_path)
