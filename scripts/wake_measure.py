#!/usr/bin/env python3
"""Wake-up time and residual offset from a wake-up waveform file."""

import argparse
import os
import sys
from pathlib import Path

# nominal closed-loop gain from the baseband input to the power amplifier output
CLOSED_LOOP_GAIN = 2.0


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata table with a header of vector names."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name} (have {', '.join(table)})")


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), interpolated."""
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - level
        after = values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def average(time, values, start, stop):
    """Time average of values between start and stop (trapezoidal)."""
    total = 0.0
    span = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], stop)
        if right <= left:
            continue
        step = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / step
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / step
        total += 0.5 * (value_left + value_right) * (right - left)
        span += right - left
    if span <= 0:
        raise MeasureError(f"no samples between {start} and {stop}")
    return total / span


def measure(table, limit=1e-3, window=1e-6):
    """Wake time (from pd falling) and residual input-referred offset."""
    time = column(table, "time")
    pd = column(table, "v(pd)")
    ready = column(table, "v(ready)")
    pa = column(table, "v(pa)")

    threshold = max(pd) / 2
    if threshold <= 0:
        raise MeasureError("pd never rises")
    falls = crossings(time, pd, threshold, -1)
    if not falls:
        raise MeasureError("pd never falls")
    released = falls[-1]

    rises = [edge for edge in crossings(time, ready, threshold, +1) if edge > released]
    if not rises:
        raise MeasureError("ready never rises after pd falls")
    ready_at = rises[0]

    end = time[-1]
    if end - window <= ready_at:
        raise MeasureError("the run ends too soon after ready")
    residual = abs(average(time, pa, end - window, end)) / CLOSED_LOOP_GAIN

    # last instant at which the input-referred error exceeds the limit
    error = [abs(value) / CLOSED_LOOP_GAIN for value in pa]
    settled = ready_at
    above = [index for index in range(len(time)) if time[index] > released and error[index] > limit]
    if above:
        last = above[-1]
        if last == len(time) - 1:
            settled = max(settled, time[last])
        else:
            fraction = (error[last] - limit) / (error[last] - error[last + 1])
            settled = max(settled, time[last] + fraction * (time[last + 1] - time[last]))

    # largest input-referred error after ready, the key-up transient
    after = [error[index] for index in range(len(time)) if time[index] >= ready_at]
    keyup = max(after)

    return {
        "wake_us": (settled - released) * 1e6,
        "ready_us": (ready_at - released) * 1e6,
        "residual_uv": residual * 1e6,
        "keyup_peak_mv": keyup * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ.get("SIGNOFF_DIR", ".")) / "wakeup.txt"
    parser.add_argument("table", nargs="?", default=str(default))
    arguments = parser.parse_args(argv)
    print(f"reading {arguments.table}", file=sys.stderr)
    try:
        figures = measure(read_table(arguments.table))
    except (MeasureError, OSError) as error:
        print(f"wake_measure: {error}", file=sys.stderr)
        return 1
    if figures["residual_uv"] > 1e3:
        print("wake_measure: the offset is still above 1 mV at the end of the run, "
              "so wake_us is only a lower bound", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
