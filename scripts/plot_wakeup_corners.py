#!/usr/bin/env python3
"""Wake-up at several corners"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_folder  # noqa: E402
import wake_measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_MV = 1.0


def corner_trace(table):
    """Time from pd falling (us), input-referred offset (mV) and the measured figures."""
    figures = wake_measure.measure(table)
    time = wake_measure.column(table, "time")
    pd = wake_measure.column(table, "v(pd)")
    released = wake_measure.crossings(time, pd, max(pd) / 2, -1)[-1]
    time_us = [(value - released) * 1e6 for value in time]
    offset_mv = [value / wake_measure.CLOSED_LOOP_GAIN * 1e3 for value in wake_measure.column(table, "v(pa)")]
    return time_us, offset_mv, figures


def plot(run, target, corners=CORNERS):
    run = Path(run)
    caption = run_folder.caption(run)
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7.5, 6), dpi=80)

    # plot each corner, marking ready and wake
    readies = []
    for corner in corners:
        source = run / "spec" / "wakeup" / corner / "wakeup.txt"
        print(f"reading {source}")
        time_us, offset_mv, figures = corner_trace(wake_measure.read_table(source))
        colour = COLOURS.get(corner)
        label = f"{corner}: ready {figures['ready_us']:.2f} us, wake {figures['wake_us']:.2f} us"
        for axes in (whole, zoom):
            axes.plot(time_us, offset_mv, color=colour, linewidth=1, label=label)
            axes.axvline(figures["ready_us"], color=colour, linestyle="--", linewidth=0.8)
        at_wake = numpy.interp(figures["wake_us"], time_us, offset_mv)
        zoom.plot([figures["wake_us"]], [at_wake], "o", color=colour, markersize=4)
        readies.append(figures["ready_us"])

    # draw the limit, zoom and labels
    for axes in (whole, zoom):
        for level in (LIMIT_MV, -LIMIT_MV):
            axes.axhline(level, color="black", linewidth=0.8, linestyle=":")
        axes.set_ylim(-5, 5)
        axes.set_ylabel("offset, input (mV)")
        axes.grid(True, linewidth=0.3)
    whole.set_xlim(0, None)
    whole.text(0.3, LIMIT_MV + 0.2, "1 mV limit", fontsize=8)
    whole.set_title("emmloop wake-up from pd falling", fontsize=11)
    whole.legend(loc="lower left", fontsize=8)
    zoom.set_xlim(min(readies) - 0.5, max(readies) + 3.5)
    zoom.set_xlabel("time from pd falling (us); dashed: ready rises, dot: wake")
    run_folder.save_plot(figure, target, caption, bottom=0.05)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=run_folder.DEFAULT_RUN)
    parser.add_argument("png", nargs="?", default="doc/plots/wakeup_corners.png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.run, arguments.png, arguments.corners.split(","))
    except (run_folder.RunError, wake_measure.MeasureError, OSError) as error:
        print(f"plot_wakeup_corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
