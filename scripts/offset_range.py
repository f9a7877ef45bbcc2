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
import run_folder  # noqa: E402
import wake_measure  # noqa: E402

SOURCE_OWN = 2e-3
COARSE_START = 10e-3
COARSE_STEP = 5e-3
FINE_STEP = 1e-3
MAX_OFFSET = 100e-3
MAX_POINTS = 20
PLANNED_RANGE = 20e-3
FIGURES = ("residual_uv", "wake_us", "ready_us", "keyup_peak_mv")
LOWER_BOUND_WARNING = "wake_us is only a lower bound"


class SweepError(Exception):
    pass


def limits(path):
    """Residual (uV) and wake (us) limits of the main rows of the limits file."""
    data = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    try:
        return rows["main_tt"]["max"], rows["wake"]["max"]
    except KeyError as error:
        raise SweepError(f"{path}: no limit for {error}") from None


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


def passes(point, residual_limit):
    return "error" not in point and point["residual_uv"] <= residual_limit


def next_offset(tried, sign, residual_limit):
    """Next added offset of one sign, or None once its edge is found to the fine step.

    tried maps each added offset (V) to its point. The sweep goes outward in
    coarse steps until a point fails, then in fine steps outward from the
    last passing point.
    """
    own = {offset: point for offset, point in tried.items() if offset * sign > 0}
    good = [abs(offset) for offset, point in own.items() if passes(point, residual_limit)]
    bad = [abs(offset) for offset, point in own.items() if not passes(point, residual_limit)]
    if len(own) >= MAX_POINTS:
        return None
    if not bad:
        size = round(max(good) + COARSE_STEP, 6) if good else COARSE_START
        return sign * size if size <= MAX_OFFSET + 1e-12 else None
    first_bad = min(bad)
    last_good = max([size for size in good if size < first_bad], default=0.0)
    size = round(last_good + FINE_STEP, 6)
    if size >= first_bad - 1e-9:
        return None
    return sign * size


def edge(tried, sign, residual_limit):
    """Largest passing and smallest failing offset of one sign, as magnitudes (None if absent)."""
    own = {abs(offset): point for offset, point in tried.items() if offset * sign > 0}
    bad = [size for size, point in own.items() if not passes(point, residual_limit)]
    first_bad = min(bad) if bad else None
    good = [size for size, point in own.items()
            if passes(point, residual_limit) and (first_bad is None or size < first_bad)]
    return (max(good) if good else None), first_bad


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


def sweep(run, residual_limit, max_rounds=40):
    """Sweep both signs outward until each one's edge is found, one point of each sign a round."""
    tried = {}
    for round_number in range(1, max_rounds + 1):
        offsets = [offset for offset in (next_offset(tried, sign, residual_limit) for sign in (1, -1))
                   if offset is not None]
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
                      f"wake {point['wake_us']:.2f} us", flush=True)
    raise SweepError(f"no edge found in {max_rounds} rounds")


def millivolts(value):
    return f"{value * 1e3:+.1f}".replace("+0.0", "0.0")


def edge_words(tried, sign, residual_limit):
    last_good, first_bad = edge(tried, sign, residual_limit)
    side = "positive" if sign > 0 else "negative"
    if first_bad is None:
        reach = f"{sign * last_good * 1e3:+.1f} mV" if last_good is not None else "any point"
        return f"On the {side} side no point failed, up to {reach} added."
    if last_good is None:
        return f"On the {side} side the first point, {sign * first_bad * 1e3:+.1f} mV added, already failed."
    total_good = SOURCE_OWN + sign * last_good
    total_bad = SOURCE_OWN + sign * first_bad
    return (f"On the {side} side the residual is within its limit with {sign * last_good * 1e3:+.1f} mV added "
            f"({total_good * 1e3:+.1f} mV at the source) and leaves it with {sign * first_bad * 1e3:+.1f} mV "
            f"added ({total_bad * 1e3:+.1f} mV at the source).")


def planned_words(tried, residual_limit):
    short = []
    for sign, side in ((1, "positive"), (-1, "negative")):
        last_good, _ = edge(tried, sign, residual_limit)
        reach = 0.0 if last_good is None else abs(SOURCE_OWN + sign * last_good)
        if reach < PLANNED_RANGE - 1e-9:
            short.append(side)
    words = (f"The plan sets the correction range at +-{PLANNED_RANGE * 1e3:g} mV at the input "
             "(emmloop architecture, Budgets). ")
    if short:
        sides = "both sides" if len(short) == 2 else f"the {short[0]} side"
        return words + f"The range found falls short of it on {sides}."
    return words + "The range found covers it on both sides."


def report(tried, residual_limit, wake_limit, context):
    """The generated page: what ran, the points, and the edge of each sign."""
    lines = [
        "# Offset correction range",
        "",
        "<!-- generated by scripts/offset_range.py through `make offset-range`; do not edit -->",
        "",
        "The correction range is the largest offset at the baseband input that the wake-up still "
        "nulls to within the residual limit of "
        f"{residual_limit:g} uV. It was found on the whole macro's wake-up (bench wakeup, at "
        f"{context['corner']}) with the sequencer co-simulated and the core as in CI: "
        f"{context['netlists']}. The baseband source keeps its own {SOURCE_OWN * 1e3:g} mV, and "
        "the sweep adds to it in both signs, outward in steps of "
        f"{COARSE_STEP * 1e3:g} mV from {COARSE_START * 1e3:g} mV and then in steps of "
        f"{FINE_STEP * 1e3:g} mV from the last passing point. The null also carries the "
        "demodulator's 5 mV and the circuit's own offset, so the range is not centred on zero "
        "source offset.",
        "",
        "## Edge",
        "",
        edge_words(tried, 1, residual_limit),
        edge_words(tried, -1, residual_limit),
        "",
        planned_words(tried, residual_limit),
        "",
    ]
    slow = [offset for offset, point in tried.items()
            if passes(point, residual_limit) and point["wake_us"] > wake_limit]
    if slow:
        words = (f"Inside that range, the wake-up took longer than {wake_limit:g} us at "
                 + ", ".join(f"{offset * 1e3:+.1f} mV" for offset in sorted(slow)) + " added.")
    else:
        words = f"Every point inside that range woke within {wake_limit:g} us."
    inside = [point["keyup_peak_mv"] for point in tried.values() if passes(point, residual_limit)]
    if inside:
        words += (f" The key-up peak after ready, which has no limit, grows with the offset and reached "
                  f"{max(inside):.1f} mV (input-referred) inside the range.")
    lines += [words, ""]
    lines += [
        "## Points",
        "",
        "The residual is the input-referred output offset over the last microsecond of the run, and "
        "wake is the time from pd falling until the offset stays within 1 mV. A wake time marked "
        "with > is a lower bound, because the offset was still above 1 mV when the run ended. The hold "
        "pair is its differential voltage at the end of the run.",
        "",
        "| added offset (mV) | source offset (mV) | residual (uV) | wake (us) | ready (us) | key-up peak (mV) "
        "| hold pair (mV) | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for offset in sorted(tried):
        point = tried[offset]
        total = millivolts(SOURCE_OWN + offset)
        if "error" in point:
            lines.append(f"| {millivolts(offset)} | {total} | | | | | | run failed: {point['error']} |")
            continue
        wake = f"{point['wake_us']:.2f}"
        if point["wake_lower_bound"]:
            wake = "> " + wake
        result = "pass" if passes(point, residual_limit) else "fail"
        lines.append(f"| {millivolts(offset)} | {total} | {point['residual_uv']:.1f} | {wake} | "
                     f"{point['ready_us']:.2f} | {point['keyup_peak_mv']:.2f} | {point['hold_mv']:.0f} | {result} |")
    lines += [
        "",
        "## Run",
        "",
        f"`make offset-range` ran `{context['command']}` once a round, with one point of each sign a "
        f"round, {len(tried)} runs in {context['rounds']} round{'s' if context['rounds'] != 1 else ''} "
        f"and {context['minutes']:.0f} minutes "
        f"on {context['jobs']} cores, ending on {context['date']}. The run folders are kept under "
        f"`{context['out']}/`, and `python3 scripts/offset_range.py --report-only` writes this page "
        "again from them.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/emmloop.toml")
    parser.add_argument("--limits", default="signoff/emmloop.limits.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/runs/offset_range")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/offset_range.md")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--report-only", action="store_true", help="write the page from a kept sweep")
    arguments = parser.parse_args(argv)

    try:
        residual_limit, wake_limit = limits(arguments.limits)

        # run one signoff sim a round, each in its own folder
        def run(offsets, round_number):
            out = Path(arguments.out) / f"round_{round_number:02d}"
            return simulate(offsets, out, arguments.corner, arguments.config, arguments.jobs, arguments.signoff)

        if not arguments.report_only:
            for stale in sorted(Path(arguments.out).glob("round_*")):
                shutil.rmtree(stale)
            sweep(run, residual_limit)

        # write the page from the kept run folders
        tried, rounds = collect(arguments.out, arguments.corner)
        minutes, date = timing(rounds)
        context = {
            "corner": arguments.corner,
            "netlists": run_folder.describe(rounds[0]),
            "command": f"signoff sim {arguments.config} wakeup --corner {arguments.corner} "
                       f"--at added_offset=A,B --out {arguments.out}/round_NN -j {arguments.jobs}",
            "rounds": len(rounds),
            "minutes": minutes,
            "jobs": arguments.jobs,
            "date": date,
            "out": arguments.out,
        }
        Path(arguments.output).write_text(report(tried, residual_limit, wake_limit, context))
    except (SweepError, run_folder.RunError, wake_measure.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"offset_range: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
