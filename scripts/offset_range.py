#!/usr/bin/env python3
"""Offset correction range of the whole macro"""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift_bench  # noqa: E402
import run_folder  # noqa: E402
import wake_measure  # noqa: E402

SOURCE_OWN = 2e-3
COARSE_STEP = 10e-3
FINE_STEP = 1e-3
MAX_OFFSET = 100e-3
MAX_POINTS = 20
PLANNED_RANGE = 20e-3
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("residual_uv", "wake_us", "ready_us", "keyup_peak_mv")
LOWER_BOUND_WARNING = "wake_us is only a lower bound"


class SweepError(Exception):
    pass


def rows(path):
    data = tomllib.loads(Path(path).read_text())
    return {row["name"]: row for row in data.get("spec", [])}


def limits(path, config=None):
    """Residual (uV) and wake (us) limits of the limits file, and the key-up limit (mV) of the configuration."""
    locked = rows(path)
    try:
        found = {"residual_uv": locked["main_tt"]["max"], "wake_us": locked["wake"]["max"]}
        if config is not None:
            found["keyup_peak_mv"] = rows(config)["keyup"]["max"]
    except KeyError as error:
        raise SweepError(f"{path if config is None else config}: no limit for {error}") from None
    return found


class Limits:
    """What a point must meet: the null alone, or every row (key-up and the drift's hold split too)."""

    def __init__(self, residual_uv, keyup_mv, split_mv):
        self.residual_uv = residual_uv
        self.keyup_mv = keyup_mv
        self.split_mv = split_mv

    def null(self, point):
        return "error" not in point and point["residual_uv"] <= self.residual_uv

    def full(self, point):
        return (self.null(point) and point["keyup_peak_mv"] <= self.keyup_mv
                and abs(point["hold_mv"]) <= self.split_mv)


def read_point(folder):
    """Figures of one wake-up run from its logs, or the reason why it gave none."""
    folder = Path(folder)
    post = folder / "post.log"
    if not post.is_file():
        return {"error": f"no measurement ({tail(folder / 'run.log')})"}
    figures = run_folder.read_figures(post)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return {"error": f"no {', '.join(missing)} in post.log ({tail(post)})"}
    point = {name: figures[name] for name in FIGURES}
    point["wake_lower_bound"] = LOWER_BOUND_WARNING in post.read_text()

    # read the hold pair at the end, to show how far the correction reached
    table = wake_measure.read_table(folder / "wakeup.txt")
    hold_p = wake_measure.column(table, "v(xdut.xcore.hold_p)")
    hold_n = wake_measure.column(table, "v(xdut.xcore.hold_n)")
    point["hold_mv"] = (hold_p[-1] - hold_n[-1]) * 1e3
    return point


def tail(path):
    """Last line of a log that says something, for a failed run's note."""
    path = Path(path)
    if not path.is_file():
        return f"{path.name} missing"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else f"{path.name} empty"


def edge(tried, sign, holds):
    """Largest passing and smallest failing offset of one sign, as magnitudes (None if absent).

    holds tells whether a point meets what the edge is about. Passing points
    beyond the first failure do not widen the range.
    """
    own = {abs(offset): point for offset, point in tried.items() if offset * sign > 0}
    bad = [size for size, point in own.items() if not holds(point)]
    first_bad = min(bad) if bad else None
    good = [size for size, point in own.items() if holds(point) and (first_bad is None or size < first_bad)]
    return (max(good) if good else None), first_bad


def next_offsets(tried, sign, criteria, count):
    """Next added offsets of one sign, at most count, or none once every edge is found to the fine step.

    The sweep goes outward in coarse steps until the last criterion (the
    null) fails, then splits the gap around each criterion's edge, the first
    criterion first, until it is one fine step wide.
    """
    own = {abs(offset): point for offset, point in tried.items() if offset * sign > 0}
    room = min(count, MAX_POINTS - len(own))
    if room <= 0:
        return []
    if edge(tried, sign, criteria[-1])[1] is None:
        start = max(own, default=0.0)
        sizes = [round(start + COARSE_STEP * (index + 1), 6) for index in range(room)]
        return [sign * size for size in sizes if size <= MAX_OFFSET + 1e-12]
    picks = []
    for holds in criteria:
        good, bad = edge(tried, sign, holds)
        if bad is None:
            continue
        low = good or 0.0
        parts = room - len(picks) + 1
        for index in range(1, parts):
            size = round(round((low + (bad - low) * index / parts) / FINE_STEP) * FINE_STEP, 6)
            if low < size < bad and size not in own and size not in picks:
                picks.append(size)
        if len(picks) >= room:
            break
    return [sign * size for size in picks[:room]]


def volts(value):
    return f"{value:.6g}"


def run_pattern(corner):
    return re.compile(rf"^{re.escape(corner)}_added_offset_(-?[0-9.eE+-]+)$")


def find_run(out, corner, offset):
    """The run folder that signoff sim made for one added offset."""
    folder = Path(out) / "spec" / "wakeup"
    for path in sorted(folder.glob(f"{corner}_added_offset_*")):
        match = run_pattern(corner).match(path.name)
        if match and abs(float(match.group(1)) - offset) < 1e-9:
            return path
    raise SweepError(f"{folder}: no run folder for added_offset={volts(offset)}")


def collect(out, corner):
    """Every point of a kept sweep, read again from its run folders, and the rounds' folders."""
    rounds = sorted(Path(out).glob("round_*"))
    if not rounds:
        raise SweepError(f"{out}: no rounds")
    tried = {}
    for folder in rounds:
        for path in sorted((folder / "spec" / "wakeup").glob(f"{corner}_added_offset_*")):
            match = run_pattern(corner).match(path.name)
            if not match:
                raise SweepError(f"{path}: not a run of one added offset")
            offset = round(float(match.group(1)), 9)
            if offset in tried:
                raise SweepError(f"{path}: added_offset={volts(offset)} was run twice")
            tried[offset] = read_point(path)
    if not tried:
        raise SweepError(f"{out}: no runs at {corner}")
    return tried, rounds


def timing(rounds):
    """Minutes from the first run's deck to the last file written, and the date it ended."""
    decks = list(rounds[0].glob("spec/wakeup/*/run.sp"))
    written = [path for folder in rounds for path in folder.glob("spec/wakeup/*/*") if path.is_file()]
    if not decks or not written:
        raise SweepError(f"{rounds[0]}: no run decks")
    start = min(path.stat().st_mtime for path in decks)
    end = max(path.stat().st_mtime for path in written)
    date = datetime.datetime.fromtimestamp(end, datetime.timezone.utc).strftime("%Y-%m-%d")
    return (end - start) / 60, date


def simulate(offsets, out, corner, config, jobs, signoff="signoff"):
    """Run the wake-up bench at these added offsets, and read each run's logs."""
    command = [signoff, "sim", config, "wakeup", "--corner", corner,
               "--at", "added_offset=" + ",".join(volts(offset) for offset in offsets),
               "--out", str(out), "-j", str(min(jobs, len(offsets)))]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise SweepError(f"signoff sim exited with {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return {offset: read_point(find_run(out, corner, offset)) for offset in offsets}


def sweep(run, limits, per_sign=2, max_rounds=40):
    """Sweep both signs outward until each edge is found, per_sign points of each sign a round."""
    criteria = [limits.full, limits.null]
    tried = {}
    for round_number in range(1, max_rounds + 1):
        offsets = [offset for sign in (1, -1) for offset in next_offsets(tried, sign, criteria, per_sign)]
        if not offsets:
            return tried
        points = run(offsets, round_number)
        for offset in offsets:
            point = points[offset]
            tried[offset] = point
            if "error" in point:
                print(f"  added {offset * 1e3:+.1f} mV: run failed, {point['error']}", flush=True)
            else:
                print(f"  added {offset * 1e3:+.1f} mV: residual {point['residual_uv']:.1f} uV, "
                      f"key-up {point['keyup_peak_mv']:.2f} mV, hold pair {point['hold_mv']:.0f} mV, "
                      f"wake {point['wake_us']:.2f} us", flush=True)
    raise SweepError(f"no edge found in {max_rounds} rounds")


def millivolts(value):
    return f"{value * 1e3:+.1f}".replace("+0.0", "0.0")


def source_range(tried, holds):
    """Source offsets (V) at the edges of a range: the last passing point of each sign, or None."""
    ends = []
    for sign in (-1, 1):
        last_good, _ = edge(tried, sign, holds)
        ends.append(None if last_good is None else SOURCE_OWN + sign * last_good)
    return ends


def range_words(tried, holds):
    low, high = source_range(tried, holds)
    if low is None or high is None:
        return "no passing point on one side"
    words = f"{low * 1e3:+.1f} to {high * 1e3:+.1f} mV"
    open_ends = [side for side, sign in (("positive", 1), ("negative", -1)) if edge(tried, sign, holds)[1] is None]
    if open_ends:
        words += f" (no failure found on the {' and '.join(open_ends)} side)"
    return words


def edge_words(tried, sign, holds, name):
    last_good, first_bad = edge(tried, sign, holds)
    side = "positive" if sign > 0 else "negative"
    if first_bad is None:
        reach = f"{sign * last_good * 1e3:+.1f} mV" if last_good is not None else "any point"
        return f"On the {side} side {name} held at every point, up to {reach} added."
    if last_good is None:
        return f"On the {side} side {name} failed at the first point, {sign * first_bad * 1e3:+.1f} mV added."
    return (f"On the {side} side {name} holds with {sign * last_good * 1e3:+.1f} mV added "
            f"({(SOURCE_OWN + sign * last_good) * 1e3:+.1f} mV at the source) and fails with "
            f"{sign * first_bad * 1e3:+.1f} mV added ({(SOURCE_OWN + sign * first_bad) * 1e3:+.1f} mV at the source).")


def corner_section(tried, limits, wake_limit, context):
    """One corner's edges and points."""
    lines = [
        f"## {context['corner']}",
        "",
        edge_words(tried, -1, limits.full, "every row"),
        edge_words(tried, 1, limits.full, "every row"),
        edge_words(tried, -1, limits.null, "the null"),
        edge_words(tried, 1, limits.null, "the null"),
        "",
    ]
    slow = [offset for offset, point in tried.items() if limits.null(point) and point["wake_us"] > wake_limit]
    if slow:
        lines += [f"Inside the null's range the wake-up took longer than {wake_limit:g} us at "
                  + ", ".join(f"{offset * 1e3:+.1f} mV" for offset in sorted(slow)) + " added.", ""]
    else:
        lines += [f"Every point inside the null's range woke within {wake_limit:g} us.", ""]
    lines += [
        "| added offset (mV) | source offset (mV) | residual (uV) | wake (us) | ready (us) | key-up peak (mV) "
        "| hold pair (mV) | null | every row |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for offset in sorted(tried):
        point = tried[offset]
        total = millivolts(SOURCE_OWN + offset)
        if "error" in point:
            lines.append(f"| {millivolts(offset)} | {total} | | | | | | run failed: {point['error']} | fail |")
            continue
        wake = f"{point['wake_us']:.2f}"
        if point["wake_lower_bound"]:
            wake = "> " + wake
        null = "pass" if limits.null(point) else "fail"
        full = "pass" if limits.full(point) else "fail"
        lines.append(f"| {millivolts(offset)} | {total} | {point['residual_uv']:.1f} | {wake} | "
                     f"{point['ready_us']:.2f} | {point['keyup_peak_mv']:.2f} | {point['hold_mv']:.0f} | "
                     f"{null} | {full} |")
    lines += [
        "",
        f"{context['runs']} runs in {context['rounds']} round{'s' if context['rounds'] != 1 else ''} and "
        f"{context['minutes']:.0f} minutes on {context['jobs']} cores, ending on {context['date']}, "
        f"simulated with {context['netlists']}.",
        "",
    ]
    return lines


def report(results, limits, wake_limit, command, out):
    """The generated page: both ranges at each corner, then every point."""
    lines = [
        "# Offset correction range",
        "",
        "<!-- generated by scripts/offset_range.py through `make offset-range`; do not edit -->",
        "",
        "The correction range is the span of offset at the baseband source over which the wake-up "
        "still works. It is found on the whole macro's wake-up (bench wakeup) with the sequencer "
        "co-simulated and the core as in CI. The baseband source keeps its own "
        f"{SOURCE_OWN * 1e3:g} mV, and the sweep adds to it in both signs, outward in steps of "
        f"{COARSE_STEP * 1e3:g} mV and then by splitting the gap around each edge down to "
        f"{FINE_STEP * 1e3:g} mV. The null also carries the demodulator's 5 mV and the circuit's own "
        "offset, so the range is not centred on zero source offset.",
        "",
        "Two ranges are given. Within the full range every row holds: the residual within "
        f"{limits.residual_uv:g} uV, the key-up peak after ready within {limits.keyup_mv:g} mV "
        "(both input-referred), and the hold pair's differential within "
        f"{limits.split_mv:g} mV, the split at which the drift row is judged. Within the wider null "
        "range only the residual holds, and the drift and key-up limits are not met at its edges.",
        "",
        "| corner | full range at the source (mV) | null range at the source (mV) |",
        "|---|---|---|",
    ]
    for corner, (tried, _) in results.items():
        lines.append(f"| {corner} | {range_words(tried, limits.full)} | {range_words(tried, limits.null)} |")
    lines += [
        "",
        "The residual is the input-referred output offset over the last microsecond of the run, and "
        "wake is the time from pd falling until the offset stays within 1 mV. A wake time marked "
        "with > is a lower bound, because the offset was still above 1 mV when the run ended. The hold "
        "pair is its differential voltage at the end of the run.",
        "",
    ]
    for corner, (tried, context) in results.items():
        lines += corner_section(tried, limits, wake_limit, context)
    lines += [
        "## Run",
        "",
        f"`make offset-range` ran `{command}` once a round at each corner. The run folders are kept "
        f"under `{out}/CORNER/`, and `python3 scripts/offset_range.py --report-only` writes this page "
        "again from them.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/emmloop.toml")
    parser.add_argument("--limits", default="signoff/emmloop.limits.toml")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/runs/offset_range")
    parser.add_argument("--per-sign", type=int, default=2, help="points of each sign a round")
    parser.add_argument("--output", default="doc/offset_range.md")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--report-only", action="store_true", help="write the page from a kept sweep")
    arguments = parser.parse_args(argv)
    jobs = 2 * arguments.per_sign

    try:
        found = limits(arguments.limits, arguments.config)
        bounds = Limits(found["residual_uv"], found["keyup_peak_mv"], drift_bench.HOLD_SPLIT * 1e3)
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not corners:
            raise SweepError("no corner given")

        results = {}
        for corner in corners:
            out = Path(arguments.out) / corner

            # run one signoff sim a round, each in its own folder
            def run(offsets, round_number, out=out, corner=corner):
                return simulate(offsets, out / f"round_{round_number:02d}", corner, arguments.config, jobs,
                                arguments.signoff)

            if not arguments.report_only:
                print(f"offset range at {corner}", flush=True)
                for stale in sorted(out.glob("round_*")):
                    shutil.rmtree(stale)
                sweep(run, bounds, arguments.per_sign)

            # read the corner again from its kept run folders
            tried, rounds = collect(out, corner)
            minutes, date = timing(rounds)
            results[corner] = (tried, {
                "corner": corner, "netlists": run_folder.describe(rounds[0]), "rounds": len(rounds),
                "runs": len(tried), "minutes": minutes, "jobs": jobs, "date": date})

        command = (f"signoff sim {arguments.config} wakeup --corner CORNER --at added_offset=A,B,... "
                   f"--out {arguments.out}/CORNER/round_NN -j {jobs}")
        Path(arguments.output).write_text(report(results, bounds, found["wake_us"], command, arguments.out))
    except (SweepError, run_folder.RunError, wake_measure.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"offset_range: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
