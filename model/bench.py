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


class BenchError(Exception):
    pass


def copy_parents(run):
    # vinull.sp names the sar's library under $ROOT, which only signoff's own decks expand
    copies = []
    for parent in PARENTS:
        copy = run / Path(parent).name
        copy.write_text((ROOT / parent).read_text().replace("$ROOT", str(ROOT)))
        copies.append(copy)
    return copies


def write_deck(run, name, body, includes):
    lines = [f"vinull model bench: {name}"] + [f".include {path}" for path in includes]
    lines += [(MODEL / body).read_text(), ".end", ""]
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


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "run")
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")

    includes = [header, netlist] + copy_parents(run)

    # block simulations
    blocks = simulate(run, write_deck(run, "blocks", "blocks.cir", includes))
    chopped = simulate(run, write_deck(run, "chopped", "chopped.cir", includes))
    params = extract.parameters(blocks, chopped)
    params["vdd_v"] = float(os.environ["SIGNOFF_VDD"])
    params["ref_v"] = 0.3

    # the parameters as a record, for make transfer and the plots
    (run / "parameters.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in params.items()))

    # model calibration, then the transistors'
    model = model_code(run, params)
    calibration = simulate(run, write_deck(run, "calibration", "calibration.cir", includes))
    record = extract.figures(calibration, ("transistor_code", "calibration_done", "out_reset_v"))
    if record["calibration_done"] != 1:
        raise BenchError("the transistors' calibration did not end by 1008 us")
    transistor = int(record["transistor_code"])

    gain = extract.closed_gain(params)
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
