#!/usr/bin/env python3
"""Supply current of the macro, active at tt and powered down at ff_hot."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import Runner, cosim_top, figures, kit_cells  # noqa: E402
from wake_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP_INCLUDE = ".include spice/emmloop.spice"
SPLIT_INCLUDE = ".include supply_split.spice"

# baseband common mode against the demodulator's vdd/2, in V
SPLITS = {"high": 0.2, "low": -0.2}

# sources of the power-down deck, by group
GROUPS = {
    "supplies": ["vsupply", "vdigital"],
    "baseband": ["vinp", "vinn"],
    "demodulator": ["vfbp", "vfbn"],
    "logic": ["vpd", "vclk", "vcal", "vgain1", "vgain0"],
}
SOURCES = [source for sources in GROUPS.values() for source in sources]
CONTROLS = ["ready_max_v", "cfsh_min_v", "clock_seq_min_v", "vdd_seq_max_v"]
PD_FIGURES = [f"{source}_ua" for source in SOURCES] + [f"{source}_early_ua" for source in SOURCES] + CONTROLS
ACTIVE_FIGURES = ["t_ready_us", "window_start_us", "ready_min_v", "vdd_ma", "digital_ma"]


def deck_body(name, top=None):
    """A deck with the kit cells included, and optionally its top level replaced."""
    lines = (BENCHES / name).read_text().splitlines()
    if TOP_INCLUDE not in lines:
        raise MeasureError(f"{name} does not include spice/emmloop.spice")
    if top is not None:
        lines[lines.index(TOP_INCLUDE)] = f".include {top}"
    return "\n".join([lines[0], f".include {kit_cells()}"] + lines[1:]) + "\n"


def active_current(values, vlogic):
    """Both supplies in CLOSE, in mA, once ready has risen ahead of the window."""
    if not values["t_ready_us"] < values["window_start_us"]:
        raise MeasureError(f"ready rose at {values['t_ready_us']:.4g} us, not before the window at "
                           f"{values['window_start_us']:.4g} us")
    if not values["ready_min_v"] > vlogic / 2:
        raise MeasureError(f"ready fell to {values['ready_min_v']:.4g} V in the window")
    return abs(values["vdd_ma"]) + abs(values["digital_ma"])


def check_asleep(values, vlogic):
    """The sleeping macro's controls at their power-down levels, its switched supply near 0 V."""
    threshold = vlogic / 2
    faults = []
    if not values["ready_max_v"] < threshold:
        faults.append(f"ready reached {values['ready_max_v']:.4g} V")
    if not values["cfsh_min_v"] > threshold:
        faults.append(f"cf_short fell to {values['cfsh_min_v']:.4g} V")
    if not values["clock_seq_min_v"] > threshold:
        faults.append(f"the sequencer's clock fell to {values['clock_seq_min_v']:.4g} V")
    if not values["vdd_seq_max_v"] < vlogic / 10:
        faults.append(f"the sequencer's supply reached {values['vdd_seq_max_v']:.4g} V")
    if faults:
        raise MeasureError("macro not asleep: " + ", ".join(faults))


def group_currents(values, suffix="_ua"):
    """Each group's current, with every source counted by its magnitude."""
    return {group: sum(abs(values[f"{source}{suffix}"]) for source in sources)
            for group, sources in GROUPS.items()}


def power_down_case(text, vlogic, source):
    """Totals and split of one common-mode case from its log."""
    values = figures(text, PD_FIGURES, source)
    check_asleep(values, vlogic)
    groups = group_currents(values)
    case = {f"{group}_ua": current for group, current in groups.items()}
    case["vdd_ua"] = abs(values["vsupply_ua"])
    case["digital_ua"] = abs(values["vdigital_ua"])
    case["total_ua"] = sum(groups.values())
    case["early_ua"] = sum(group_currents(values, "_early_ua").values())
    for name in CONTROLS:
        case[name] = values[name]
    return case


def larger_case(cases):
    """Name of the case with the larger total."""
    if not cases:
        raise MeasureError("no power-down case")
    return max(cases, key=lambda name: cases[name]["total_ua"])


def run_active(runner, vlogic):
    body = deck_body("supply_active.sp", cosim_top(runner.folder))
    values = runner.run("supply_active", body, ACTIVE_FIGURES)
    active = active_current(values, vlogic)
    print(f"active_vdd_ma = {abs(values['vdd_ma']):.6g}")
    print(f"active_digital_ma = {abs(values['digital_ma']):.6g}")
    print(f"t_ready_us = {values['t_ready_us']:.6g}")
    print(f"active_ma = {active:.6g}")


def run_power_down(runner, vlogic):
    body = deck_body("supply_pd.sp")
    if SPLIT_INCLUDE not in body:
        raise MeasureError("supply_pd.sp does not include supply_split.spice")
    cases = {}
    for name, split in SPLITS.items():
        (runner.folder / f"supply_split_{name}.spice").write_text(f".param split = {split}\n")
        runner.run(f"supply_pd_{name}", body.replace(SPLIT_INCLUDE, f".include supply_split_{name}.spice"), [])
        log = (runner.folder / f"supply_pd_{name}.log").read_text()
        cases[name] = power_down_case(log, vlogic, f"supply_pd_{name}")
        for figure, value in cases[name].items():
            label = "ua" if figure == "total_ua" else figure
            print(f"pd_{name}_{label} = {value:.6g}", flush=True)
    print(f"pd_ua = {cases[larger_case(cases)]['total_ua']:.6g}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in ("tt", "ff_hot"):
        raise MeasureError(f"no supply figure at corner {corner}: active_ma is taken at tt, pd_ua at ff_hot")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vlogic = float(os.environ["SIGNOFF_VDD_DIGITAL"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], label="supply")
    print(f"supply: corner {corner}, vdd {os.environ.get('SIGNOFF_VDD')} V", file=sys.stderr)
    if corner == "tt":
        run_active(runner, vlogic)
    else:
        run_power_down(runner, vlogic)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"supply_bench: {error}", file=sys.stderr)
        sys.exit(1)
