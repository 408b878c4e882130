import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sensitivity  # noqa: E402

BENCH = (ROOT / "benches" / "sensitivity.sp").read_text()


def listed(name):
    found = re.search(rf"^set {name} = \( (.*) \)$", BENCH, re.M)
    assert found, f"no {name} list in the sensitivity bench"
    return found.group(1).split()


def transistors(cell):
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    return re.findall(r"^(x\w+) .* sky130_fd_pr__([np])fet_01v8", text, re.M)


def test_every_load_transistor_is_moved():
    devices = listed("devices")
    for name, kind in transistors("load"):
        assert f"xload.{name}.${kind}fet" in devices, name


def test_output_transistors_are_moved():
    devices = listed("devices")
    assert "xstage.xno.$nfet" in devices
    assert "xstage.xpo.$pfet" in devices


def test_one_figure_for_each_device():
    labels = listed("labels")
    devices = listed("devices")
    assert len(labels) == len(devices)
    assert len(set(labels)) == len(labels)
    assert all(label.endswith("_uv_per_mv") for label in labels)


def test_nothing_before_the_demodulator_is_moved():
    for device in listed("devices"):
        assert not device.startswith("xcore."), device

LABELS = ["ncascode_p_uv_per_mv", "pcascode_out_uv_per_mv", "load_a_uv_per_mv"]


def log_with(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("Circuit: bench\nunchopped_offset_uv = 0.01\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("first, second", [(-2.5, 1.0), (1.0, -2.5)])
def test_worst_is_the_largest_magnitude_in_either_order(tmp_path, first, second):
    log = log_with(tmp_path, [f"ncascode_p_uv_per_mv = {first}", f"pcascode_out_uv_per_mv = {second}",
                              "load_a_uv_per_mv = 0.02"])
    name, value = sensitivity.worst(sensitivity.shifts(log, LABELS))
    assert value == 2.5
    assert name == ("ncascode_p_uv_per_mv" if first == -2.5 else "pcascode_out_uv_per_mv")


@pytest.mark.parametrize("lines, message", [
    (["ncascode_p_uv_per_mv = 1", "pcascode_out_uv_per_mv = 1"], "missing"),
    (["ncascode_p_uv_per_mv = 1", "pcascode_out_uv_per_mv = 1", "load_a_uv_per_mv = 1", "other_uv_per_mv = 1"], "unknown"),
    (["ncascode_p_uv_per_mv = 1", "ncascode_p_uv_per_mv = 2", "pcascode_out_uv_per_mv = 1", "load_a_uv_per_mv = 1"], "twice"),
    (["ncascode_p_uv_per_mv = nan", "pcascode_out_uv_per_mv = 1", "load_a_uv_per_mv = 1"], "nan"),
])
def test_a_bad_log_fails(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        sensitivity.shifts(log_with(tmp_path, lines), LABELS)


def test_labels_of_the_bench():
    assert sensitivity.expected(ROOT / "benches" / "sensitivity.sp") == listed("labels")
