#!/usr/bin/env python3
"""Loop gain, crossover and phase margin from the loop bench's ac tables."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


class TableError(MeasureError):
    """A table that is missing, garbled or short of a vector."""


def read_rows(path, first):
    """Read an ngspice wrdata table: its header names and its rows of finite numbers."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty file")
    names = lines[0].split()
    if len(names) < 2 or names[0] != first:
        raise TableError(f"{path}: header does not start with {first} and vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two rows")
    return names, rows


def read_ac(path):
    """Read an ngspice wrdata table of complex vectors (re, im column pairs)."""
    names, rows = read_rows(path, "frequency")
    if len(names) < 3 or (len(names) - 1) % 2:
        raise TableError(f"{path}: header is not frequency and column pairs")
    vectors = names[1::2]
    if names[2::2] != vectors:
        raise TableError(f"{path}: columns do not come in re, im pairs")
    table = {"frequency": [row[0] for row in rows]}
    for index, name in enumerate(vectors):
        table[name.lower()] = [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
    return table


def read_point(path):
    """Read an operating point that ngspice's print wrote: one 'name = value' line a node."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    point = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip():
            raise TableError(f"{path}:{number}: not a 'name = value' line")
        try:
            number_value = float(value)
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: value not finite")
        point[name.strip().lower()] = number_value
    if not point:
        raise TableError(f"{path}: empty file")
    return point


def vector(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise TableError(f"no vector {name}") from None


def tian(voltage_run, current_run, injected=1.0):
    """Return ratio from a voltage and a current injection at one break.

    voltage_run: lists (x, y) of the load-side and source-side voltages with the
    series source on. current_run: the current through the series source
    (ngspice sign, into its x terminal) with the shunt source of size injected on.
    """
    load_side, source_side = voltage_run
    result = []
    for x, y, probe in zip(load_side, source_side, current_run):
        if x == 0 or probe == 0:
            raise MeasureError("a probe reads zero")
        voltage_ratio = -y / x
        into_load = -probe
        current_ratio = (injected - into_load) / into_load
        result.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return result


def unwrap(phases):
    """Phases in degrees, with jumps of more than 180 degrees taken out."""
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 360 * round(step / 360)
        result.append(result[-1] + step)
    return result


def crossover(frequency, gain):
    """First frequency where |gain| falls through 1, and the phase margin there.

    The margin is 180 degrees plus the phase of the return ratio, which starts
    near 0 degrees for a negative loop.
    """
    magnitude = [abs(value) for value in gain]
    phase = unwrap([math.degrees(cmath.phase(value)) for value in gain])
    # Start the unwrapped phase within (-180, 180] at the lowest frequency, and
    # below -90 degrees for a loop that is positive there (phase above 45 degrees), so that its margin
    # comes out at zero or below.
    phase = [value - 360 * round(phase[0] / 360) for value in phase]
    if phase[0] > 45:
        phase = [value - 360 for value in phase]
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            low = math.log10(magnitude[index - 1])
            high = math.log10(magnitude[index])
            fraction = low / (low - high)
            log_frequency = math.log10(frequency[index - 1]) + fraction * (
                math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            return 10 ** log_frequency, 180 + crossing_phase
    raise MeasureError("the loop gain never falls through 1")


def at_frequency(frequency, values, target):
    """Value at the sample nearest to target, on a log scale."""
    nearest = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / target)))
    return values[nearest]


def differential(table, positive, negative):
    return [p - n for p, n in zip(vector(table, positive), vector(table, negative))]


def differential_current(table, positive, negative):
    return [(p - n) / 2 for p, n in zip(vector(table, positive), vector(table, negative))]


def error_amplifier(folder, figures):
    voltage = read_ac(folder / "ea_voltage.txt")
    current = read_ac(folder / "ea_current.txt")
    load_side = differential(voltage, "v(outp)", "v(outn)")
    source_side = differential(voltage, "v(ota_outp)", "v(ota_outn)")
    ratio = tian((load_side, source_side), differential_current(current, "i(vea_p)", "i(vea_n)"))
    crossing, margin = crossover(voltage["frequency"], ratio)
    figures["ea_crossover_mhz"] = crossing / 1e6
    figures["ea_pm_deg"] = margin

    # OTA gain under its load: the return ratio over the feedback factor from
    # the loaded output to the summing node
    summing = differential(voltage, "v(xcore.xea.sump)", "v(xcore.xea.sumn)")
    gain = [r * x / s for r, x, s in zip(ratio, load_side, summing)]
    figures["ugb_mhz"] = crossover(voltage["frequency"], gain)[0] / 1e6

    # how far the OTA's output swing reaches the hold pair, which the
    # auxiliary pair returns to the summing node
    hold = differential(voltage, "v(xcore.hold_p)", "v(xcore.hold_n)")
    ratios = [abs(h / s) for h, s in zip(hold, source_side) if s != 0]
    if not ratios:
        raise MeasureError("the OTA's output reads zero at every frequency")
    figures["hold_coupling"] = max(ratios)


def common_mode(folder, figures):
    margins = []
    # the transconductor's common-mode loop was injected in the same runs as
    # the sampling loop
    for name, nodes, probe, runs in (("ota_cm", "ota_cmfb", "i(vota_cm)", "ota_cm"),
                                     ("ost_cm", "ost_cmfb", "i(vost_cm)", "sample")):
        voltage = read_ac(folder / f"{runs}_voltage.txt")
        current = read_ac(folder / f"{runs}_current.txt")
        ratio = tian((vector(voltage, f"v({nodes}_in)"), vector(voltage, f"v({nodes}_out)")),
                     vector(current, probe))
        try:
            margin = crossover(voltage["frequency"], ratio)[1]
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        figures[f"{name}_pm_deg"] = margin
        margins.append(margin)
    figures["cmfb_pm_deg"] = min(margins)


def sampling(folder, figures):
    voltage = read_ac(folder / "sample_voltage.txt")
    current = read_ac(folder / "sample_current.txt")
    ratio = tian((differential(voltage, "v(sense_p)", "v(sense_n)"), differential(voltage, "v(outp)", "v(outn)")),
                 differential_current(current, "i(vsample_p)", "i(vsample_n)"))
    crossing, margin = crossover(voltage["frequency"], ratio)
    figures["sample_crossover_khz"] = crossing / 1e3
    figures["sample_pm_deg"] = margin


def cartesian(folder, figures):
    # the demodulator input draws no current, so the voltage ratio is the return ratio
    margins = []
    for step in range(4):
        table = read_ac(folder / f"cartesian_{step}.txt")
        forward = [p / f for p, f in zip(vector(table, "v(pa)"), vector(table, "v(fb_in)"))]
        if step == 0:
            figures["loop_gain_100hz"] = at_frequency(table["frequency"], forward, 100.0).real
        crossing, margin = crossover(table["frequency"], [-value for value in forward])
        figures[f"loop_step{step}_khz"] = crossing / 1e3
        figures[f"loop_step{step}_pm_deg"] = margin
        margins.append(margin)
    figures["loop_pm_deg"] = min(margins)


SETTLE_POINTS = (("close", "point_close_early.txt", "point_close_late.txt"),
                 ("sample", "point_sample_early.txt", "point_sample_late.txt"))


def settling(folder, figures):
    """How far each state's key nodes move between two of its points, 10 us apart.

    A point that is a true equilibrium does not move. One that a transient
    operating point left short of it (a hold pair still charging) keeps moving.
    """
    for state, early_name, late_name in SETTLE_POINTS:
        early = read_point(folder / early_name)
        late = read_point(folder / late_name)
        if set(early) != set(late):
            raise TableError(f"{early_name} and {late_name} name different nodes")
        moved = max(abs(late[name] - early[name]) for name in early)
        figures[f"settle_{state}_mv"] = moved * 1e3
    point = read_point(folder / SETTLE_POINTS[1][2])
    try:
        hold = (point["v(xcore.hold_p)"] + point["v(xcore.hold_n)"]) / 2 - point["v(xcore.vcm)"]
    except KeyError as error:
        raise TableError(f"{SETTLE_POINTS[1][2]}: no vector {error}") from None
    figures["sample_hold_cm_mv"] = hold * 1e3


LOOPS = (("error amplifier", error_amplifier), ("common mode", common_mode),
         ("sampling", sampling), ("Cartesian", cartesian), ("operating point", settling))


def measure(folder):
    """Figures of every loop, and a message for each loop that could not be judged.

    A loop whose gain never reaches 1 gets no figure, so that its row is
    reported as not measured. A missing or garbled table stops the run.
    """
    folder = Path(folder)
    figures = {}
    problems = []
    for name, function in LOOPS:
        try:
            function(folder, figures)
        except MeasureError as error:
            if isinstance(error, TableError):
                raise
            problems.append(f"{name} loop: {error}")
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    print(f"reading the ac tables in {arguments.folder}", file=sys.stderr)
    try:
        figures, problems = measure(arguments.folder)
    except MeasureError as error:
        print(f"loop_measure: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"loop_measure: {problem}; its figures are left out", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
