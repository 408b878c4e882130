import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

BLOCKS = ("out_64_v", "out_60_v", "out_68_v", "half_a", "units_a", "gain_open", "feedback_ratio")
CHOPPED = ("out_chopped_v",)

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

    # the half unit against the mean unit: both are pmos drain currents, so the signs cancel
    half = blocks["half_a"]
    unit = blocks["units_a"] / UNITS
    if half * unit <= 0:
        raise ExtractError(f"half unit {half} and unit {unit} differ in sign or are zero")

    step = (blocks["out_68_v"] - blocks["out_60_v"]) / (HIGH_CODE - LOW_CODE) / closed_gain
    if step == 0:
        raise ExtractError("the trim step is zero")

    return {
        "gain_open": gain_open,
        "feedback_ratio": ratio,
        "offset_v": blocks["out_64_v"] / closed_gain,
        "trim_step_v": step,
        "shift_steps": half / unit,
        "residual_v": chopped["out_chopped_v"] / closed_gain,
    }


def closed_gain(params):
    return params["gain_open"] / (1 + params["gain_open"] * params["feedback_ratio"])
