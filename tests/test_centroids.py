from pathlib import Path

import pytest

import centroids

ROOT = Path(__file__).resolve().parent.parent

# largest distance between the centroids of a set's members
TOLERANCE_UM = 1.0

PAIR_CASCODE_P = {"model": "pfet", "gate": "vss", "nets": ["fold_p"]}
PAIR_CASCODE_N = {"model": "pfet", "gate": "vss", "nets": ["fold_n"]}
SINK_CASCODE_P = {"model": "nfet", "gate": "bias_sink", "nets": ["fold_p"]}
SINK_CASCODE_N = {"model": "nfet", "gate": "bias_sink", "nets": ["fold_n"]}

# the core's inner nets carry no label, so the pair and sinks are found beside their cascodes
SETS = {
    "core": {
        "pair": {
            "p": {"model": "pfet", "w": 50, "l": 1, "beside": PAIR_CASCODE_P, "count": 20},
            "n": {"model": "pfet", "w": 50, "l": 1, "beside": PAIR_CASCODE_N, "count": 20},
        },
        "pair_cascodes": {
            "p": dict(PAIR_CASCODE_P, count=4),
            "n": dict(PAIR_CASCODE_N, count=4),
        },
        "sinks": {
            "p": {"model": "nfet", "w": 7.55, "l": 4, "beside": SINK_CASCODE_P, "count": 13},
            "n": {"model": "nfet", "w": 7.55, "l": 4, "beside": SINK_CASCODE_N, "count": 13},
        },
        "sink_cascodes": {
            "p": dict(SINK_CASCODE_P, count=13),
            "n": dict(SINK_CASCODE_N, count=13),
        },
    },
    # one unit among 99: r1 can sit no nearer than half a pitch (0.95 um) to rf's centroid
    "feedback": {
        "r1_rf": {
            "r1": {"model": "res_high_po", "nets": ["fb", "ref"], "count": 1},
            "rf": {"model": "res_high_po", "avoid": ["ref", "vss"], "count": 99},
        },
    },
}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    cache = {}

    def records(cell):
        if cell not in cache:
            gds = ROOT / "build" / "layout" / f"{cell}.gds"
            assert gds.is_file(), f"{gds} is not built (make layout)"
            cache[cell] = centroids.extract(gds, cell, tmp_path_factory.mktemp(cell))
        return cache[cell]

    return records


@pytest.mark.parametrize(
    "cell,name", [(cell, name) for cell, sets in SETS.items() for name in sets]
)
def test_matched_set_is_centred(extracted, cell, name):
    worst, points = centroids.spread(extracted(cell), SETS[cell][name])
    for member, (x, y, area) in points.items():
        print(f"{cell} {name} {member}: centroid {x:.3f} {y:.3f} um, {area:.1f} um2")
    print(f"{cell} {name}: spread {worst:.3f} um")
    assert worst <= TOLERANCE_UM


# abba fingers are centred, aabb fingers 10 um apart (5 nm units)
def rows_text():
    lines = ["scale 1000 1 500000"]
    for y, nets in ((0, "out_a out_b out_b out_a"), (2000, "row_a row_a row_b row_b")):
        for k, net in enumerate(nets.split()):
            x = 1000 * k
            lines.append(
                f'device msubckt sky130_fd_pr__pfet_01v8 {x} {y} {x + 1} {y + 1} l=200 w=4000 '
                f'"vdd" "bias" 200 0 "{net}" 4000 0 "vdd" 4000 0'
            )
    return "\n".join(lines)


def test_spread_of_written_rows():
    records = centroids.parse(rows_text())
    centred, _ = centroids.spread(records, {"a": {"nets": ["out_a"]}, "b": {"nets": ["out_b"]}})
    apart, _ = centroids.spread(records, {"a": {"nets": ["row_a"]}, "b": {"nets": ["row_b"]}})
    assert centred == pytest.approx(0.0)
    assert apart == pytest.approx(10.0)
    assert apart > TOLERANCE_UM
