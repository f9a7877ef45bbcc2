#!/usr/bin/env python3
"""Offset before and after cancellation, every mismatch sample"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_folder  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_UV = 1000.0


def read_samples(run, corner):
    """Sample number, raw and residual offset (uV) of each sample run at one corner."""
    folder = Path(run) / "spec" / "offset"
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = []
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        match = pattern.match(path.name)
        if not match:
            continue
        log = path / "run.log"
        samples.append((int(match.group(1)),
                        run_folder.figure(log, "raw_uv"),
                        run_folder.figure(log, "residual_uv")))
    if not samples:
        raise run_folder.RunError(f"{folder}: no sample runs at {corner}")
    samples.sort()
    numbers = [sample[0] for sample in samples]
    if numbers != list(range(1, len(numbers) + 1)):
        raise run_folder.RunError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
    return samples


def plot(run, target, corners=CORNERS):
    run = Path(run)
    caption = run_folder.caption(run)
    figure, axes = plt.subplots(figsize=(7.5, 4.6), dpi=80)

    # plot each sample, raw above residual
    position = 0
    ticks = []
    for corner in corners:
        samples = read_samples(run, corner)
        print(f"{corner}: {len(samples)} samples, raw up to {max(s[1] for s in samples):.0f} uV, "
              f"residual up to {max(s[2] for s in samples):.1f} uV")
        colour = COLOURS.get(corner)
        start = position
        for number, raw, residual in samples:
            axes.plot([position, position], [raw, residual], color=colour, linewidth=0.6)
            axes.plot([position], [raw], "o", markerfacecolor="white", color=colour, markersize=5)
            axes.plot([position], [residual], "o", color=colour, markersize=5)
            position += 1
        ticks.append(((start + position - 1) / 2, f"{corner}\n{len(samples)} samples"))
        position += 2

    # draw the limit and labels
    axes.axhline(LIMIT_UV, color="black", linewidth=0.8, linestyle=":")
    axes.text(position - 2.5, LIMIT_UV * 1.15, "1 mV limit", fontsize=8, ha="right")
    axes.set_yscale("log")
    axes.set_ylim(0.3, 1e5)
    axes.set_xticks([tick[0] for tick in ticks], [tick[1] for tick in ticks])
    axes.set_ylabel("offset, input-referred (uV)")
    axes.set_title("emmloop offset of each mismatch sample", fontsize=11)
    keys = [Line2D([], [], marker="o", linestyle="", color="black", markerfacecolor="white"),
            Line2D([], [], marker="o", linestyle="", color="black")]
    axes.legend(keys, ["before cancellation", "after cancellation"], loc="upper right", fontsize=8, ncol=2)
    axes.grid(True, axis="y", linewidth=0.3)
    run_folder.save_plot(figure, target, caption, bottom=0.06)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=run_folder.DEFAULT_RUN)
    parser.add_argument("png", nargs="?", default="doc/plots/offset_samples.png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.run, arguments.png, arguments.corners.split(","))
    except (run_folder.RunError, OSError) as error:
        print(f"plot_offset_samples: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
