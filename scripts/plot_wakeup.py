#!/usr/bin/env python3
"""Plot a wake-up run: ready, the input-referred offset and the hold pair."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wake_measure  # noqa: E402


def main(source, target):
    print(f"plotting {source}")
    table = wake_measure.read_table(source)
    time_us = [value * 1e6 for value in wake_measure.column(table, "time")]
    ready = wake_measure.column(table, "v(ready)")
    offset_mv = [value / wake_measure.CLOSED_LOOP_GAIN * 1e3 for value in wake_measure.column(table, "v(pa)")]
    hold_p = wake_measure.column(table, "v(xdut.xcore.hold_p)")
    hold_n = wake_measure.column(table, "v(xdut.xcore.hold_n)")
    hold_mv = [(p - n) * 1e3 for p, n in zip(hold_p, hold_n)]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=80)
    axes[0].plot(time_us, ready)
    axes[0].set_ylabel("ready (V)")
    axes[1].plot(time_us, offset_mv)
    axes[1].axhline(1, color="grey", linewidth=0.5)
    axes[1].axhline(-1, color="grey", linewidth=0.5)
    axes[1].set_ylim(-5, 5)
    axes[1].set_ylabel("offset, input (mV)")
    axes[2].plot(time_us, hold_mv)
    axes[2].set_ylabel("hold pair (mV)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("emmloop wake-up, tt, extracted core")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wakeup.py TABLE PNG")
    main(sys.argv[1], sys.argv[2])
