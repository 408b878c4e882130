import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# the record holds 100 uV at code 64, -170 uV a code, a half unit of 0.5 units on fold_p
# with cal low and on fold_n with cal high, and 2 uV chopped, each multiplied by the
# closed-loop gain of 1e6 / (1 + 1e6 * 0.01)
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


def test_swapped_half_unit_gives_a_negative_shift():
    params = extract.parameters(read("model_blocks_half_swapped.log"), read("model_chopped.log"))
    assert params["shift_steps"] == pytest.approx(-0.5, rel=1e-6)


def test_half_unit_that_never_moves_gives_no_shift():
    params = extract.parameters(read("model_blocks_half_stuck.log"), read("model_chopped.log"))
    assert params["shift_steps"] == pytest.approx(0, abs=1e-9)


def test_shift_follows_each_steering_current():
    # 0.6 units reach fold_p with cal low and 0.4 units reach fold_n with cal high
    uneven = read("model_blocks.log").replace("half_p_a = 1.5E-08", "half_p_a = 1.8E-08")
    uneven = uneven.replace("half_n_cal_a = 1.5E-08", "half_n_cal_a = 1.2E-08")
    params = extract.parameters(uneven, read("model_chopped.log"))
    assert params["shift_steps"] == pytest.approx(0.5, rel=1e-6)


def test_ngspice_record_at_tt():
    params = extract.parameters(read("model_blocks_tt.log"), read("model_chopped.log"))
    unit = 3.89582e-06 / 127
    assert params["shift_steps"] == pytest.approx((1.70087e-08 + 1.70087e-08) / (2 * unit), rel=1e-5)
    assert params["shift_steps"] == pytest.approx(0.5545, abs=1e-4)
    closed = 876303 / (1 + 876303 * 0.01)
    assert params["trim_step_v"] == pytest.approx((-0.0848438 - 0.057146) / 8 / closed, rel=1e-6)
    assert params["offset_v"] == pytest.approx(-0.0135554 / closed, rel=1e-6)


def test_missing_cal_high_current_fails():
    short = read("model_blocks.log").replace("half_n_cal_a = 1.5E-08\n", "")
    with pytest.raises(extract.ExtractError, match="half_n_cal_a"):
        extract.parameters(short, read("model_chopped.log"))


def test_opposite_half_unit_with_cal_high_fails():
    opposite = read("model_blocks.log").replace("half_n_cal_a = 1.5E-08", "half_n_cal_a = -1.5E-08")
    with pytest.raises(extract.ExtractError, match="sign"):
        extract.parameters(opposite, read("model_chopped.log"))


PARAMETERS = {"gain_open": 1e6, "feedback_ratio": 0.01, "offset_v": 1e-4, "trim_step_v": -1.7e-4,
              "shift_steps": 0.5, "residual_v": 2e-6, "vdd_v": 1.8, "ref_v": 0.3}


def test_complete_parameters_pass():
    assert extract.check_parameters(dict(PARAMETERS)) == PARAMETERS


@pytest.mark.parametrize("name", sorted(PARAMETERS))
def test_missing_parameter_fails(name):
    params = dict(PARAMETERS)
    del params[name]
    with pytest.raises(extract.ExtractError, match=f"missing parameter: {name}"):
        extract.check_parameters(params)


def test_unknown_parameter_fails():
    params = dict(PARAMETERS, shift_step=0.5)
    with pytest.raises(extract.ExtractError, match="unknown parameter: shift_step"):
        extract.check_parameters(params)


def test_misspelled_parameter_fails():
    params = dict(PARAMETERS)
    params["ref_vv"] = params.pop("ref_v")
    with pytest.raises(extract.ExtractError, match="unknown parameter: ref_vv"):
        extract.check_parameters(params)


def test_parameter_record_reads_back():
    text = "".join(f"{name} = {value:.9e}\n" for name, value in PARAMETERS.items())
    assert extract.read_parameters(text) == pytest.approx(PARAMETERS)


def test_parameter_record_with_unknown_name_fails():
    text = "".join(f"{name} = {value:.9e}\n" for name, value in PARAMETERS.items()) + "offset_uv = 100\n"
    with pytest.raises(extract.ExtractError, match="unknown parameter: offset_uv"):
        extract.read_parameters(text)


def test_parameter_record_with_stray_line_fails():
    text = "".join(f"{name} = {value:.9e}\n" for name, value in PARAMETERS.items()) + "done\n"
    with pytest.raises(extract.ExtractError, match="unreadable"):
        extract.read_parameters(text)
