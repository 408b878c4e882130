"""Centroids of matched devices, read from a built GDS through Magic's extraction."""

import math
import os
import shlex
import subprocess
from pathlib import Path

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def extract(gds, cell, workdir):
    """Flatten the cell and extract it, so every finger is one device record with its nets."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "extract.tcl"
    script.write_text(
        f"gds read {Path(gds).resolve()}\n"
        f"load {cell}\n"
        f"flatten {cell}_flat\n"
        f"load {cell}_flat\n"
        "select top cell\n"
        "extract all\n"
        "quit -noprompt\n"
    )
    with open(workdir / "magic.log", "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
            cwd=workdir, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
            check=True, timeout=600,
        )
    ext = workdir / f"{cell}_flat.ext"
    if not ext.is_file():
        raise RuntimeError(f"magic wrote no {ext.name}; see {workdir / 'magic.log'}")
    return parse(ext.read_text())


def parse(text):
    """Device records of a flat .ext file: model, centre in um, w and l in um, gate and other nets."""
    scale = None
    records = []
    for line in text.splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == "scale":
            # length unit in 1e-8 um
            scale = float(words[3]) * 1e-8
            continue
        if words[0] != "device":
            continue
        if scale is None:
            raise ValueError("device record before the scale line")
        kind, model = words[1], words[2]
        x1, y1, x2, y2 = (float(v) for v in words[3:7])
        rest = words[7:]
        params = {}
        while rest and "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            params[key] = float(value) * scale
        rest.pop(0)  # substrate
        # each terminal is a net, a length and its attributes
        terminals = rest[0::3]
        # a transistor's first terminal is its gate, a resistor's its body
        gate, others = terminals[0], terminals[1:]
        records.append({
            "model": model,
            "x": 0.5 * (x1 + x2) * scale,
            "y": 0.5 * (y1 + y2) * scale,
            "w": params.get("w", 1.0),
            "l": params.get("l", 1.0),
            "gate": gate,
            "nets": others,
        })
    if scale is None:
        raise ValueError("no scale line")
    return records


def select(records, member):
    """Devices of one member: model substring, size, gate net, nets that its other terminals must
    hold or avoid, and a net shared with the other terminals of another member (for nets with no
    label)."""
    shared = None
    if "beside" in member:
        neighbour = member["beside"]
        shared = {net for d in select(records, neighbour) for net in d["nets"]}
        shared -= set(neighbour.get("nets", [])) | {"vdd", "vss"}
    found = []
    for record in records:
        if member.get("model", "") not in record["model"]:
            continue
        if "gate" in member and record["gate"] != member["gate"]:
            continue
        if any(key in member and abs(record[key] - member[key]) > 1e-3 for key in ("w", "l")):
            continue
        if not all(net in record["nets"] for net in member.get("nets", [])):
            continue
        if any(net in record["nets"] for net in member.get("avoid", [])):
            continue
        if shared is not None and not shared & set(record["nets"]):
            continue
        found.append(record)
    return found


def centroid(devices):
    """Centroid weighted by gate or body area."""
    area = sum(d["w"] * d["l"] for d in devices)
    x = sum(d["x"] * d["w"] * d["l"] for d in devices) / area
    y = sum(d["y"] * d["w"] * d["l"] for d in devices) / area
    return x, y, area


def spread(records, members):
    """Largest distance between the centroids of a set's members, in um, with each member's centroid."""
    points = {}
    for name, member in members.items():
        devices = select(records, member)
        if len(devices) != member.get("count", len(devices)) or not devices:
            raise ValueError(f"member {name}: {len(devices)} devices, expected {member.get('count', 'some')}")
        points[name] = centroid(devices)
    names = list(points)
    worst = 0.0
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            worst = max(worst, math.dist(points[a][:2], points[b][:2]))
    return worst, points
