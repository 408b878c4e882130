import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import transfer  # noqa: E402

SOURCES = [ROOT / "model" / "vinull.sv", ROOT / "model" / "calibrate.sv", ROOT / "rtl" / "sar.sv"]
PARAMETERS = {"gain_open": 1e6, "feedback_ratio": 0.01, "offset_v": 1e-4, "trim_step_v": -1.7e-4,
              "shift_steps": 0.5, "residual_v": 2e-6, "vdd_v": 1.8, "ref_v": 0.3}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("calibrate") / "calibrate.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(s) for s in SOURCES], check=True)
    return path


def run(binary, args):
    return subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True, timeout=60)


def plusargs(params):
    return [f"+{name}={value:.9e}" for name, value in params.items()]


def final_code(result):
    match = re.search(r"^model_code = (\d+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    return int(match.group(1))


def test_every_parameter_given(binary, tmp_path):
    record = tmp_path / "record.txt"
    result = run(binary, plusargs(PARAMETERS) + [f"+record={record}"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert final_code(result) == transfer.ideal_code(PARAMETERS, PARAMETERS["offset_v"])
    rows = [line.split() for line in record.read_text().splitlines()[1:]]
    done = [float(row[0]) for row in rows if row[4] == "1"]
    assert done and done[0] == pytest.approx(1021.0)


@pytest.mark.parametrize("name", sorted(PARAMETERS))
def test_parameter_left_out(binary, name):
    params = dict(PARAMETERS)
    del params[name]
    result = run(binary, plusargs(params))
    assert result.returncode != 0
    assert f"+{name}= is missing" in result.stdout + result.stderr
    assert "model_code" not in result.stdout


def test_parameter_misspelled(binary):
    params = dict(PARAMETERS)
    params["trim_step"] = params.pop("trim_step_v")
    result = run(binary, plusargs(params))
    assert result.returncode != 0
    assert "+trim_step_v= is missing" in result.stdout + result.stderr


@pytest.mark.parametrize("value", ["abc", "", "1e6x"])
def test_parameter_not_a_number(binary, value):
    args = [arg for arg in plusargs(PARAMETERS) if not arg.startswith("+gain_open=")]
    result = run(binary, args + [f"+gain_open={value}"])
    assert result.returncode != 0
    assert "not a number" in result.stdout + result.stderr


def test_shift_sign_moves_the_code(binary):
    codes = {}
    for shift in (0.5, -0.5):
        params = dict(PARAMETERS, offset_v=0.0, shift_steps=shift)
        result = run(binary, plusargs(params))
        assert result.returncode == 0, result.stdout + result.stderr
        codes[shift] = final_code(result)
    assert codes == {0.5: 64, -0.5: 63}


def test_sweep_waits_for_done(binary, tmp_path):
    record = tmp_path / "sweep.txt"
    span = 20 * abs(PARAMETERS["trim_step_v"])
    args = plusargs(PARAMETERS) + [f"+offset_from_v={-span:.9e}", f"+offset_to_v={span:.9e}", "+points=41",
                                   f"+record={record}"]
    result = run(binary, args)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in record.read_text().splitlines()[1:]]
    assert len(rows) == 41
    for offset, code, _ in rows:
        assert int(code) == transfer.ideal_code(PARAMETERS, float(offset))
