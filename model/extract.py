import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

BLOCKS = ("out_64_v", "out_60_v", "out_68_v", "half_p_a", "half_n_a", "half_p_cal_a", "half_n_cal_a", "units_a",
          "gain_open", "feedback_ratio")
CHOPPED = ("out_chopped_v",)
PARAMETERS = ("gain_open", "feedback_ratio", "offset_v", "trim_step_v", "shift_steps", "residual_v", "vdd_v", "ref_v")

# codes of the two static points either side of 64
LOW_CODE = 60
HIGH_CODE = 68
UNITS = 127


class ExtractError(Exception):
    pass


def figures(text, names):
    """Values printed as 'name = number' for each of names; any other line is ignored."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ExtractError(f"{name}: '{value}' is not a number") from None
        if not math.isfinite(number):
            raise ExtractError(f"{name}: {value} is not finite")
        if name in found:
            raise ExtractError(f"{name} is printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError("missing: " + ", ".join(missing))
    return found


def parameters(blocks_text, chopped_text):
    """The model's inputs, in volts and codes, from the two block records."""
    blocks = figures(blocks_text, BLOCKS)
    chopped = figures(chopped_text, CHOPPED)

    gain_open = blocks["gain_open"]
    ratio = blocks["feedback_ratio"]
    if gain_open <= 1:
        raise ExtractError(f"open-loop gain {gain_open} is not above 1")
    if not 0 < ratio < 1:
        raise ExtractError(f"divider ratio {ratio} is outside 0 to 1")
    closed_gain = gain_open / (1 + gain_open * ratio)

    # pmos drain currents all carry one sign convention, which the ratios cancel
    unit = blocks["units_a"] / UNITS
    for state in ("", "_cal"):
        half = blocks[f"half_p{state}_a"] + blocks[f"half_n{state}_a"]
        if half * unit <= 0:
            raise ExtractError(f"half unit {half} and unit {unit} differ in sign or are zero")

    # one code up adds two units to i(fold_p) - i(fold_n), and shift_steps counts the codes
    # down that the half unit's move into calibration amounts to
    amplify = blocks["half_p_a"] - blocks["half_n_a"]
    calibrate = blocks["half_p_cal_a"] - blocks["half_n_cal_a"]
    shift = (amplify - calibrate) / (2 * unit)

    step = (blocks["out_68_v"] - blocks["out_60_v"]) / (HIGH_CODE - LOW_CODE) / closed_gain
    if step == 0:
        raise ExtractError("the trim step is zero")

    return {
        "gain_open": gain_open,
        "feedback_ratio": ratio,
        "offset_v": blocks["out_64_v"] / closed_gain,
        "trim_step_v": step,
        "shift_steps": shift,
        "residual_v": chopped["out_chopped_v"] / closed_gain,
    }


def closed_gain(params):
    return params["gain_open"] / (1 + params["gain_open"] * params["feedback_ratio"])


def check_parameters(params):
    """The model's parameters, each name once and nothing else, every value finite."""
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ExtractError("unknown parameter: " + ", ".join(unknown))
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ExtractError("missing parameter: " + ", ".join(missing))
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"{name}: {value!r} is not a finite number")
    return params


def read_parameters(text):
    """A parameters.txt record, where every line must be 'name = number'."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ExtractError(f"unreadable line: {line.strip()!r}")
        name, value = match.groups()
        if name in found:
            raise ExtractError(f"{name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ExtractError(f"{name}: '{value}' is not a number") from None
    return check_parameters(found)
