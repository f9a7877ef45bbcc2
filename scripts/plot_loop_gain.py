#!/usr/bin/env python3
"""Cartesian loop gain at each feedback gain step"""

import argparse
import cmath
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure  # noqa: E402
import run_folder  # noqa: E402

STEPS = 4
LIMIT_DEG = 55.0


def return_ratio(table):
    """Return ratio of the Cartesian loop, positive at DC for a negative loop."""
    return [-p / f for p, f in zip(loop_measure.vector(table, "v(pa)"), loop_measure.vector(table, "v(fb_in)"))]


def phase_degrees(ratio):
    """Unwrapped phase, started within (-180, 180] as the margin measurement does."""
    phase = loop_measure.unwrap([math.degrees(cmath.phase(value)) for value in ratio])
    return [value - 360 * round(phase[0] / 360) for value in phase]


def plot(run, target, corner="tt"):
    run = Path(run)
    folder = run / "spec" / "loop" / corner
    caption = run_folder.caption(run)
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 6), dpi=80)

    # plot each step, marking its crossover
    for step in range(STEPS):
        source = folder / f"cartesian_{step}.txt"
        print(f"reading {source}")
        table = loop_measure.read_ac(source)
        frequency = table["frequency"]
        ratio = return_ratio(table)
        crossing, margin = loop_measure.crossover(frequency, ratio)
        label = f"step {step} ({0.5 * step:.1f} dB): {crossing / 1e3:.0f} kHz, {margin:.1f} deg"
        print(f"step {step}: crossover {crossing / 1e3:.1f} kHz, margin {margin:.2f} deg")
        lines = magnitude_axes.semilogx(frequency, [20 * math.log10(abs(value)) for value in ratio],
                                        linewidth=1, label=label)
        phase_axes.semilogx(frequency, phase_degrees(ratio), linewidth=1, color=lines[0].get_color())
        phase_axes.plot([crossing], [margin - 180], "o", color=lines[0].get_color(), markersize=4)

    # draw references and labels
    magnitude_axes.axhline(0, color="black", linewidth=0.8, linestyle=":")
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.set_ylim(-80, 50)
    magnitude_axes.set_title(f"emmloop Cartesian loop gain T at {corner}, loop broken at the demodulator input",
                             fontsize=10)
    magnitude_axes.legend(loc="lower left", fontsize=8, title="step: crossover, phase margin",
                          title_fontsize=8)
    phase_axes.axhline(-180, color="black", linewidth=0.8, linestyle=":")
    phase_axes.axhline(LIMIT_DEG - 180, color="grey", linewidth=0.8, linestyle="--")
    phase_axes.text(12, LIMIT_DEG - 180 + 5, "55 deg margin", fontsize=8, color="grey")
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_ylim(-300, 30)
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(10, 1e8)
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    run_folder.save_plot(figure, target, caption, bottom=0.05)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=run_folder.DEFAULT_RUN)
    parser.add_argument("png", nargs="?", default="doc/plots/cartesian_loop_gain.png")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.run, arguments.png, arguments.corner)
    except (run_folder.RunError, loop_measure.MeasureError, OSError) as error:
        print(f"plot_loop_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
