#!/usr/bin/env python3
"""Sequencer through the OpenROAD flow on ihp-sg13g2."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORES = 2
DERATE = {"early": 0.95, "late": 1.05}

# figure names of the four slacks by path type and corner
SLACKS = {
    "setup_slack_ns": ("max", "slow"),
    "setup_slack_fast_ns": ("max", "fast"),
    "hold_slack_slow_ns": ("min", "slow"),
    "hold_slack_ns": ("min", "fast"),
}

# The stages run in order. make drc is left out, because the platform points
# it at its minimal deck, and the kit's own DRC runs after finish instead.
# make lvs is left out too: the platform names no LVS deck, so the target
# writes only a placeholder line and compares nothing.
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

KIT_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
DRC_DIR = "kit_drc"

# The global density rules are met by fill on the whole chip, so they are
# printed but not counted on this block.
CHIP_RULES = {"AFil.g", "GFil.g", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c"}

# one rule of each deck that the kit's runner merges into its report
DECK_RULES = {"main": "M1.a", "extra": "LU.a", "antenna": "Ant.a", "density": "M1.j"}

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# Report parsing

def path_slacks(text):
    """Path type, corner and slack of every path in an OpenSTA report_checks report."""
    paths = []
    for block in re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)[1:]:
        fields = {}
        slacks = []
        for line in block.splitlines():
            key, colon, value = line.partition(":")
            if colon and key in ("Path Type", "Corner"):
                fields[key] = value.strip()
            match = SLACK_LINE.match(line)
            if match:
                slacks.append(number(match.group(1), "slack"))
            elif "slack (" in line:
                raise FlowError(f"unreadable slack line: {line.strip()!r}")
        if len(slacks) != 1 or "Path Type" not in fields or "Corner" not in fields:
            raise FlowError("a path without exactly one slack, path type and corner")
        paths.append((fields["Path Type"], fields["Corner"], slacks[0]))
    return paths


def worst_slack(text, path_type, corner):
    slacks = [slack for kind, name, slack in path_slacks(text) if kind == path_type and name == corner]
    if not slacks:
        raise FlowError(f"no {path_type} path at corner {corner}")
    return min(slacks)


def derates(sdc_text):
    """Global early and late derates set in an SDC."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set_timing_derate" and words[1] in ("-early", "-late"):
            found[words[1][1:]] = number(words[2], "derate")
    return found


def route_metrics(metrics_text):
    """Routing DRC and antenna violations from the detailed route metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    counts = {}
    for name, key in (("routing", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: no count {key}")
        counts[name] = value
    return counts


def drc_items(lyrdb_text):
    """Counted and chip-level items of the kit's merged KLayout DRC report."""
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("DRC report: no categories or items")

    rules = {category.findtext("name", "").strip().strip("'") for category in categories.iter("category")}
    for deck, rule in DECK_RULES.items():
        if rule not in rules:
            raise FlowError(f"DRC report: no rule {rule}, so the kit's {deck} rules did not run")

    counted = 0
    chip = 0
    for item in items.findall("item"):
        name = item.findtext("category", "").strip().strip("'")
        if name not in rules:
            raise FlowError(f"DRC report: item of unknown rule {name!r}")
        if name in CHIP_RULES:
            chip += 1
        else:
            counted += 1
    return counted, chip


def figures(reports, logs, results):
    """The bench's figures from one finished run."""
    reports, logs, results = Path(reports), Path(logs), Path(results)

    # check the derates
    factors = derates(read_text(results / "6_final.sdc"))
    for edge, factor in DERATE.items():
        if edge not in factors or abs(factors[edge] - factor) > 1e-6:
            raise FlowError(f"final SDC: {edge} derate is {factors.get(edge)}, expected {factor}")

    # count violations
    route = route_metrics(read_text(logs / "5_2_route.json"))
    drc, chip = drc_items(read_text(reports / DRC_DIR / f"6_final_{DESIGN}_full.lyrdb"))
    print(f"routing DRC {route['routing']}, antenna nets {route['antenna']}, "
          f"kit DRC {drc} (global density markers not counted: {chip})", file=sys.stderr)

    # read the corner slacks
    paths = read_text(reports / "6_corner_slack.rpt")
    values = {"violations": route["routing"] + route["antenna"] + drc, "drc_violations": drc}
    for name, (path_type, corner) in SLACKS.items():
        values[name] = worst_slack(paths, path_type, corner)
    return values


# Flow

def prepare(run_dir):
    design = run_dir / "design"
    design.mkdir(parents=True, exist_ok=True)
    for source in sorted((ROOT / "flow").iterdir()):
        shutil.copy(source, design)
    shutil.copy(ROOT / "rtl" / "sequencer.sv", design)
    return design


def run_flow(run_dir, cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    design = prepare(run_dir)
    work = run_dir / "work"
    log_path = run_dir / "make.log"

    # Keep the caller's make settings out of the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={design / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    started = time.monotonic()
    with open(log_path, "w") as log:
        for stage in STAGES:
            print(f"flow: {stage}", file=sys.stderr, flush=True)
            result = subprocess.run(command + [stage], stdout=log, stderr=subprocess.STDOUT,
                                    env=environment)
            if result.returncode != 0:
                log.flush()
                tail = log_path.read_text().splitlines()[-30:]
                print("\n".join(tail), file=sys.stderr)
                raise FlowError(f"make {stage} failed, see {log_path}")
    print(f"flow: done in {time.monotonic() - started:.0f} s", file=sys.stderr)

    tail = Path(PLATFORM) / DESIGN / "base"
    reports, logs, results = work / "reports" / tail, work / "logs" / tail, work / "results" / tail
    run_drc(results / "6_final.gds", reports / DRC_DIR, run_dir / "drc.log")
    return reports, logs, results


def run_drc(gds, drc_dir, log_path):
    """The kit's main, extra, antenna and density rules on the final GDS, on one core."""
    runner = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_DRC
    if not runner.is_file():
        raise FlowError(f"no DRC runner at {runner}")
    if drc_dir.exists():
        shutil.rmtree(drc_dir)
    drc_dir.mkdir(parents=True)
    command = [sys.executable, str(runner), f"--path={gds}", f"--run_dir={drc_dir}",
               f"--topcell={DESIGN}", "--antenna", "--density_thr=1"]

    started = time.monotonic()
    print("flow: kit DRC", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)

    # The runner exits with 1 when it finds markers, which the report counts.
    if result.returncode not in (0, 1):
        raise FlowError(f"kit DRC exited with {result.returncode}, see {log_path}")
    print(f"flow: kit DRC done in {time.monotonic() - started:.0f} s", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", help="folder for the flow's copies and results")
    parser.add_argument("--cores", type=int, default=CORES)
    arguments = parser.parse_args(argv)

    if arguments.run_dir:
        run_dir = Path(arguments.run_dir)
    elif "SIGNOFF_DIR" in os.environ:
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        run_dir = Path(tempfile.mkdtemp(prefix="sequencer_flow_"))
    run_dir = run_dir.resolve()
    print(f"flow: running in {run_dir}", file=sys.stderr)

    try:
        values = figures(*run_flow(run_dir, arguments.cores))
    except (FlowError, OSError) as error:
        print(f"flow_run: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
