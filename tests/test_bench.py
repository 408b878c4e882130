import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import extract  # noqa: E402

FINGER = "X2 common gate_p fold_p common sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1"


def read(name):
    return (CASES / name).read_text()


def extracted_core():
    """A core in the layout extraction's form: flat devices, 20 fingers a side with either orientation."""
    lines = [".subckt core inp inn ref fold_p fold_n casc_p casc_n c1 c1b c2 c2b f1 f2 calon calonb bias_tail bias_sink vdd vss",
             "X0 fold_n bias_sink vss vss sky130_fd_pr__nfet_01v8 ad=1.1165 pd=7.99 as=1.1165 ps=7.99 w=7.7 l=4",
             "X1 common bias_tail vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.29 as=5.8 ps=40.29 w=40 l=1",
             FINGER]
    number = 3
    for side, gate, fold in (("p", "gate_p", "fold_p"), ("n", "gate_n", "fold_n")):
        for finger in range(20 if side == "n" else 19):
            ends = f"common {gate} {fold}" if finger % 2 else f"{fold} {gate} common"
            lines.append(f"X{number} {ends} common sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1")
            number += 1
    lines += [f"X{number} gate_p c1b inp vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
              f"X{number + 1} gate_p calon ref vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
              "C0 gate_p vss 0.16p", "C1 fold_p vss 0.176p", ".ends core"]
    return "\n".join(lines) + "\n"


def core_lines(text):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt core"))
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends core"))
    return lines[start:end + 1]


@pytest.mark.parametrize("drain", ["fold_p", "drain_p"])
def test_skew_moves_the_gate_p_fingers(drain):
    original = extracted_core().replace(" fold_p ", f" {drain} ")
    skewed = bench.skew_netlist(original, 2e-3)
    lines = core_lines(skewed)
    fingers = [line for line in lines if " gate_skew " in line and "sky130_fd_pr__pfet_01v8" in line]
    assert len(fingers) == 20
    assert all(drain in line.split()[1:4] and "common" in line.split()[1:4] for line in fingers)
    assert lines[-2] == "vskew gate_skew gate_p 2.000000e-03"
    assert len(skewed.splitlines()) == len(original.splitlines()) + 1


def gate_n_lines(text):
    return [line for line in text.splitlines() if " gate_n " in line]


def test_skew_leaves_the_fold_n_side():
    original = extracted_core()
    skewed = bench.skew_netlist(original, -2e-3)
    assert gate_n_lines(skewed) == gate_n_lines(original)
    assert "vskew gate_skew gate_p -2.000000e-03" in skewed


def test_skew_keeps_other_cells():
    other = ".subckt load a b\nX0 fold_p gate_p common common sky130_fd_pr__pfet_01v8 w=50 l=1\n.ends load\n"
    skewed = bench.skew_netlist(other + extracted_core(), 1e-3)
    assert skewed.startswith(other)


def test_skew_reads_a_continuation_line():
    split = FINGER.replace(" sky130_fd_pr__pfet_01v8", "\n+ sky130_fd_pr__pfet_01v8")
    text = extracted_core().replace(FINGER, split)
    assert split in text
    skewed = bench.skew_netlist(text, 2e-3)
    assert FINGER.replace("gate_p", "gate_skew") in skewed


def test_skew_on_the_schematic_core_fails():
    with pytest.raises(bench.BenchError, match="1 pair fingers"):
        bench.skew_netlist((ROOT / "spice" / "core.sp").read_text(), 2e-3)


def test_skew_with_a_finger_missing_fails():
    text = extracted_core().replace(FINGER + "\n", "")
    with pytest.raises(bench.BenchError, match="19 pair fingers"):
        bench.skew_netlist(text, 2e-3)


def test_skew_without_a_core_fails():
    with pytest.raises(bench.BenchError, match="0 subckt core"):
        bench.skew_netlist(".subckt load a b\n.ends load\n", 2e-3)


def test_skew_twice_fails():
    once = bench.skew_netlist(extracted_core(), 2e-3)
    with pytest.raises(bench.BenchError, match="gate_skew"):
        bench.skew_netlist(once, 2e-3)


@pytest.mark.parametrize("text, volts", [("2m", 2e-3), ("-2m", -2e-3), ("+1.5m", 1.5e-3), ("2e-3", 2e-3),
                                         ("400u", 4e-4), ("0", 0.0)])
def test_skew_values(text, volts):
    assert bench.skew_value(text) == pytest.approx(volts)


@pytest.mark.parametrize("text", ["two", "2mv", "2 m", "", "m"])
def test_bad_skew_values(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bench.skew_value(text)


@pytest.mark.parametrize("argv, volts", [(["--skew=2m"], 2e-3), (["--skew=-2m"], -2e-3), ([], None)])
def test_skew_option(argv, volts):
    assert bench.options(argv).skew == (pytest.approx(volts) if volts is not None else None)


def test_model_run_with_an_unknown_parameter_fails(tmp_path):
    params = {"gain_open": 1e6, "feedback_ratio": 0.01, "offset_v": 1e-4, "trim_step_v": -1.7e-4,
              "shift_steps": 0.5, "residual_v": 2e-6, "vdd_v": 1.8, "ref_v": 0.3, "half_a": 1e-8}
    with pytest.raises(extract.ExtractError, match="unknown parameter: half_a"):
        bench.model_code(tmp_path, params)
    assert not (tmp_path / "calibrate.vvp").exists()
