import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# the record holds 100 uV at code 64, -170 uV a code, a half unit of 0.5 units and 2 uV
# chopped, each multiplied by the closed-loop gain of 1e6 / (1 + 1e6 * 0.01)
def test_known_record():
    params = extract.parameters(read("model_blocks.log"), read("model_chopped.log"))
    assert params["gain_open"] == pytest.approx(1e6)
    assert params["feedback_ratio"] == pytest.approx(0.01)
    assert params["offset_v"] == pytest.approx(100e-6, rel=1e-6)
    assert params["trim_step_v"] == pytest.approx(-170e-6, rel=1e-6)
    assert params["shift_steps"] == pytest.approx(0.5, rel=1e-6)
    assert params["residual_v"] == pytest.approx(2e-6, rel=1e-6)


def test_closed_gain_is_finite_gain():
    params = {"gain_open": 1e6, "feedback_ratio": 0.01}
    assert extract.closed_gain(params) == pytest.approx(99.990001, rel=1e-9)


def test_step_sign_follows_the_record():
    swapped = (read("model_blocks.log").replace("out_60_v", "out_x_v")
               .replace("out_68_v", "out_60_v").replace("out_x_v", "out_68_v"))
    params = extract.parameters(swapped, read("model_chopped.log"))
    assert params["trim_step_v"] == pytest.approx(170e-6, rel=1e-6)


def test_pmos_currents_of_either_sign():
    negative = read("model_blocks.log").replace("= 1.5E-08", "= -1.5E-08").replace("= 3.81E-06", "= -3.81E-06")
    params = extract.parameters(negative, read("model_chopped.log"))
    assert params["shift_steps"] == pytest.approx(0.5, rel=1e-6)


def test_missing_figure_fails():
    with pytest.raises(extract.ExtractError, match="out_68_v"):
        extract.parameters(read("model_blocks_short.log"), read("model_chopped.log"))


def test_garbled_figure_fails():
    with pytest.raises(extract.ExtractError, match="gain_open"):
        extract.parameters(read("model_blocks_garbled.log"), read("model_chopped.log"))


def test_empty_record_fails():
    with pytest.raises(extract.ExtractError, match="missing"):
        extract.parameters("", read("model_chopped.log"))


def test_figure_printed_twice_fails():
    twice = read("model_blocks.log") + "out_64_v = 1.0E-03\n"
    with pytest.raises(extract.ExtractError, match="twice"):
        extract.parameters(twice, read("model_chopped.log"))


def test_non_finite_figure_fails():
    broken = read("model_blocks.log").replace("feedback_ratio = 0.01", "feedback_ratio = nan")
    with pytest.raises(extract.ExtractError, match="feedback_ratio"):
        extract.parameters(broken, read("model_chopped.log"))


def test_opposite_half_unit_fails():
    opposite = read("model_blocks.log").replace("= 1.5E-08", "= -1.5E-08")
    with pytest.raises(extract.ExtractError, match="sign"):
        extract.parameters(opposite, read("model_chopped.log"))
