import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "decisions.sp"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

# parameters of the case deck, its printed flips and extra sar clock edges
CASES = {
    "clean": ({}, 0, 0),
    "one_flip": ({"glitch": "1.8"}, 1, 0),
    "delay_under_window": ({"sar_delay": "100n"}, 3, 0),
    "missing_evaluation": ({"second_evaluation": "0"}, 1, 0),
    "missing_last_evaluation": ({"third_evaluation": "0"}, 1, 0),
    "missing_last_sample": ({"third_sample": "0"}, 1, 1),
}


def case_deck(folder, params, include):
    """The case deck with its parameters set after the defaults, since ngspice takes the last .param."""
    text = DECK.read_text().replace(".include benches/decisions.ctl", f".include {include}")
    lines = [f".param {name}={value}" for name, value in params.items()]
    deck = folder / "case.sp"
    deck.write_text(text.replace("\n.end\n", "\n" + "".join(line + "\n" for line in lines) + ".end\n"))
    return deck


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, log
    return float(found[0])


@pytest.mark.parametrize("case", sorted(CASES))
def test_printed_counts(case, tmp_path):
    params, flips, extra_edges = CASES[case]
    deck = case_deck(tmp_path, params, ROOT / "benches" / "decisions.ctl")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "decision_flips") == flips
    assert figure(result.stdout, "extra_clock_edges") == extra_edges


@pytest.mark.parametrize("case", ["missing_last_evaluation", "missing_last_sample"])
def test_failed_measure_is_in_the_log(case, tmp_path):
    deck = case_deck(tmp_path, CASES[case][0], ROOT / "benches" / "decisions.ctl")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert re.search(r"^ *meas tran (evaluation|sample) .* failed!$", log, re.MULTILINE), log


def test_model_bench_stops_on_a_failed_measure(tmp_path):
    deck = case_deck(tmp_path, CASES["missing_last_evaluation"][0], ROOT / "benches" / "decisions.ctl")
    with pytest.raises(bench.BenchError, match="measure"):
        bench.simulate(tmp_path, deck)


def test_calibration_decks_include_the_measure():
    for name in ("benches/system.sp", "benches/mismatch.sp", "model/calibration.cir"):
        text = (ROOT / name).read_text()
        assert re.search(r"^\.include (\$ROOT/)?benches/decisions\.ctl$", text, re.MULTILINE), name
        assert not re.search(r"^source ", text, re.MULTILINE), name
