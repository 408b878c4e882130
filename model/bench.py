import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402

ROOT = Path.cwd().resolve()
MODEL = ROOT / "model"
PARENTS = ("spice/amplifier.sp", "spice/vinull.sp")
PAIR_FINGERS = 20
PAIR_DEVICE = "sky130_fd_pr__pfet_01v8"
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6}


class BenchError(Exception):
    pass


def copy_parents(run):
    # vinull.sp names the sar's library under $ROOT, which only signoff's own decks expand,
    # so the bench expands it in every file that it writes
    copies = []
    for parent in PARENTS:
        copy = run / Path(parent).name
        copy.write_text((ROOT / parent).read_text().replace("$ROOT", str(ROOT)))
        copies.append(copy)
    return copies


def skew_value(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([mu]?)", text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a voltage such as 2m, -1.5m or 2e-3")
    return float(match.group(1)) * SCALES[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def skew_netlist(text, skew_v):
    """The cell netlist with skew_v in series with the gate of the pair's gate_p side, inside core."""
    if "gate_skew" in text:
        raise BenchError("the netlist already has a node gate_skew")
    lines = []
    cores = 0
    inside = False
    replaced = 0
    for line in logical_lines(text):
        fields = line.split()
        words = [field.lower() for field in fields]
        if words[:2] == [".subckt", "core"]:
            cores += 1
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines.append(f"vskew gate_skew gate_p {skew_v:.6e}")
            inside = False
        elif inside and len(fields) > 5 and words[0][0] in "xm" and words[5] == PAIR_DEVICE:
            drain, gate, source = fields[1:4]
            if gate == "gate_p" and "common" in (drain, source):
                fields[2] = "gate_skew"
                line = " ".join(fields)
                replaced += 1
        lines.append(line)
    if cores != 1 or inside:
        raise BenchError(f"the netlist has {cores} subckt core, or one without .ends")
    if replaced != PAIR_FINGERS:
        raise BenchError(f"{replaced} pair fingers on gate_p and common, {PAIR_FINGERS} expected")
    return "\n".join(lines) + "\n"


def write_deck(run, name, body, includes):
    lines = [f"vinull model bench: {name}"] + [f".include {path}" for path in includes]
    lines += [(MODEL / body).read_text().replace("$ROOT", str(ROOT)), ".end", ""]
    deck = run / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def simulate(run, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with {result.returncode} on {deck.name}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE):
            raise BenchError(f"{deck.name}: {line.strip()}")
    return text


def model_code(run, params):
    extract.check_parameters(params)
    binary = run / "calibrate.vvp"
    sources = [MODEL / "vinull.sv", MODEL / "calibrate.sv", ROOT / "rtl" / "sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], check=True)
    args = [f"+{name}={value:.9e}" for name, value in params.items()]
    args.append(f"+record={run / 'model_calibration.txt'}")
    result = subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True)
    (run / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run stopped with {result.returncode}, see {run / 'model.log'}")
    match = re.search(r"^model_code = (\d+)$", result.stdout, re.MULTILINE)
    if not match:
        raise BenchError("the model printed no final code")
    return int(match.group(1))


def options(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--skew", type=skew_value,
                        help="volts in series with the gate_p side's pair gate, as --skew=2m or --skew=-2m")
    return parser.parse_args(argv)


def main():
    args = options()

    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "run")
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")

    # the block decks and the calibration deck share one netlist, skewed or not
    if args.skew is not None:
        skewed = run / "cells_skew.spice"
        skewed.write_text(skew_netlist(Path(netlist).read_text(), args.skew))
        netlist = skewed
    includes = [header, netlist] + copy_parents(run)

    # block simulations
    blocks = simulate(run, write_deck(run, "blocks", "blocks.cir", includes))
    chopped = simulate(run, write_deck(run, "chopped", "chopped.cir", includes))
    params = extract.parameters(blocks, chopped)
    params["vdd_v"] = float(os.environ["SIGNOFF_VDD"])
    params["ref_v"] = 0.3
    extract.check_parameters(params)

    # the parameters as a record, for make transfer and the plots
    (run / "parameters.txt").write_text("".join(f"{name} = {params[name]:.9e}\n" for name in extract.PARAMETERS))

    # model calibration, then the transistors'
    model = model_code(run, params)
    calibration = simulate(run, write_deck(run, "calibration", "calibration.cir", includes))
    record = extract.figures(calibration, ("transistor_code", "calibration_done", "out_reset_v", "decision_flips",
                                           "extra_clock_edges"))
    if record["calibration_done"] != 1:
        raise BenchError("the transistors' calibration did not end")
    transistor = int(record["transistor_code"])

    gain = extract.closed_gain(params)
    if args.skew is not None:
        print(f"skew_mv = {args.skew * 1e3:.3f}")
    print(f"offset_uv = {params['offset_v'] * 1e6:.3f}")
    print(f"reset_offset_uv = {record['out_reset_v'] / gain * 1e6:.3f}")
    print(f"trim_step_uv = {params['trim_step_v'] * 1e6:.3f}")
    print(f"shift_steps = {params['shift_steps']:.4f}")
    print(f"gain_open_db = {20 * math.log10(params['gain_open']):.2f}")
    print(f"feedback_ratio = {params['feedback_ratio']:.6f}")
    print(f"residual_uv = {params['residual_v'] * 1e6:.3f}")
    print(f"model_code = {model}")
    print(f"transistor_code = {transistor}")
    print(f"code_error_lsb = {abs(model - transistor)}")
    print(f"decision_flips = {record['decision_flips']:.0f}")
    print(f"extra_clock_edges = {record['extra_clock_edges']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
