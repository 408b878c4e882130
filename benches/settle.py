"""Settling time of the bias current after each supply ramp of the startup bench."""

import math
import os
import sys

TOLERANCE = 0.05
DRIFT_WINDOW = 50e-6
DRIFT_LIMIT = 0.01
DEAD_CURRENT = 1e-6
STARTS = (("fast", 10e-6), ("slow", 10e-3), ("zero", 0.0))


def read_record(path, columns):
    """Time and one current per start, from ngspice wrdata (a time column before every vector)."""
    times, currents = [], [[] for _ in range(columns)]
    with open(path) as record:
        for number, line in enumerate(record, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise ValueError(f"{path}:{number}: expected {2 * columns} fields, found {len(fields)}")
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value not finite")
            times.append(values[0])
            for column in range(columns):
                currents[column].append(values[2 * column + 1])
    if len(times) < 2:
        raise ValueError(f"{path}: no transient record")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    return times, currents


def settle_time(times, current, ramp_end):
    """Time after ramp_end from which the current stays within TOLERANCE of its final value.

    A start that ends below DEAD_CURRENT, or still drifts by more than DRIFT_LIMIT over the
    last DRIFT_WINDOW, never settled, and the whole window after its ramp is returned.
    """
    stop = times[-1]
    final = current[-1]
    window = stop - ramp_end
    if abs(final) < DEAD_CURRENT:
        return window
    deviation = [abs(value - final) / abs(final) for value in current]
    drift = max(d for t, d in zip(times, deviation) if t >= stop - DRIFT_WINDOW)
    if drift > DRIFT_LIMIT:
        return window
    outside = [t for t, d in zip(times, deviation) if d > TOLERANCE]
    if not outside:
        return 0.0
    entered = min(t for t in times if t > outside[-1])
    return max(entered - ramp_end, 0.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times, currents = read_record(os.path.join(folder, "startup_meters.txt"), len(STARTS))
    worst = 0.0
    for (name, ramp_end), current in zip(STARTS, currents):
        settle = settle_time(times, current, ramp_end) * 1e6
        worst = max(worst, settle)
        print(f"settle_{name}_us = {settle:.4g}")
    print(f"settle_us = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
