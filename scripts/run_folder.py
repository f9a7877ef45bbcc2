#!/usr/bin/env python3
"""Facts about a finished signoff run"""

import datetime
import math
import re
from pathlib import Path

DEFAULT_RUN = "build/signoff/emmloop"

# kit standard cells around the sequencer, not blocks of the macro
KIT_PREFIX = "sg13g2_"


class RunError(Exception):
    pass


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def report_date(run):
    """Date (UTC) at which the run wrote its report.json."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise RunError(f"{report}: missing")
    return file_date(report)


def run_date(run):
    """Date of a signoff run's report, or of the values that signoff sim leaves without one."""
    for name in ("report.json", "spec/values.csv"):
        path = Path(run) / name
        if path.is_file():
            return file_date(path)
    raise RunError(f"{run}: neither report.json nor spec/values.csv")


def netlists(run):
    """Blocks simulated from extracted layouts, and blocks simulated from schematics."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise RunError(f"{folder}: missing")
    extracted = []
    schematic = []
    for path in sorted(folder.glob("*.spice")):
        name = path.name[:-len(".spice")]
        if name.endswith(".schematic"):
            name = name[:-len(".schematic")]
            if not name.startswith(KIT_PREFIX):
                schematic.append(name)
        elif not name.startswith(KIT_PREFIX):
            extracted.append(name)
    if not extracted and not schematic:
        raise RunError(f"{folder}: no netlists")
    return extracted, schematic


CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by .+)?$")


def bench_cells(path):
    """Blocks in one run's cells.spice, and those of them that come from an extracted layout."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise RunError(f"{path}: does not start with '* The cells of bench'")
    cells = set()
    extracted = set()
    for line in lines[1:]:
        match = CELL_HEADER.match(line)
        if match and not match.group(1).startswith(KIT_PREFIX):
            cells.add(match.group(1))
            if match.group(2):
                extracted.add(match.group(1))
    return cells, extracted


def join(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def describe(run):
    """Short words for what the run simulated, for a plot's caption."""
    extracted, schematic = netlists(run)
    if not extracted:
        return "schematic"
    words = f"extracted {join(extracted)}"
    if schematic:
        words += f", schematic {join(schematic)}"
    return words


def caption(run):
    """Two lines naming the netlists, the run and its date."""
    return f"{describe(run)}\nrun {run}, {run_date(run)}"


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def read_figures(path):
    """Every 'name = number' line that a bench or its script printed to a log."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is not a number ({text})") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise RunError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise RunError(f"{path}: no line '{name} = number'")
    return figures[name]


def save_plot(figure, target, caption, bottom=0.05):
    """Write the run's caption under a figure and save it."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey", va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")
