#!/usr/bin/env python3
"""Behavioural model of one channel against the transistors at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_measure import MeasureError, measure, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
VVP = ROOT / "build" / "rtl" / "sequencer.vvp"

# control edges after a clock edge, and their ramp
EDGE_DELAY = 1e-9
RAMP = 5e-9

# two tones around the IMD3 frequencies, and the window that holds whole periods of each
TONE_F1 = 2.5e3
TONE_F2 = 3.0e3
TONE_SETTLE = 0.5e-3
TONE_WINDOW = 2e-3
# each tone's amplitude at the input: the two together reach full scale (2 Vpp)
TONE_AMPLITUDE = 0.5
# nominal closed-loop gain and the modulator's gain, for the open-loop drive
CLOSED_LOOP_GAIN = 2.0
MODULATOR_GAIN = 4.0

STEP_TARGETS_DB = [0.0, 0.5, 1.0, 1.5]


def figures(text, required, source):
    """Values printed as 'name = number'; every required name must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: {name} is not a number: {value!r}") from None
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    for name in required:
        if not math.isfinite(found[name]):
            raise MeasureError(f"{source}: {name} is {found[name]}")
    return {name: found[name] for name in required}


def rtl_counts(path):
    """The sequencer's state counts from its parameters."""
    text = Path(path).read_text()
    counts = {}
    for name in ("BIAS_CYCLES", "SAMPLE_CYCLES", "HOLD_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise MeasureError(f"{path}: no parameter {name}")
        counts[name] = int(match.group(1))
    return counts


def bench_timing(path):
    """Power-down release and clock delay of the transistor wake-up bench."""
    text = Path(path).read_text()
    release = re.search(r"^\.param\s+t_pd\s*=\s*([\d.]+)u\s*$", text, re.M)
    delay = re.search(r"clock_source\s+level=\S+\s+delay=([\d.]+)u", text)
    if not release or not delay:
        raise MeasureError(f"{path}: no t_pd or clock delay")
    return float(release.group(1)) * 1e-6, float(delay.group(1)) * 1e-6


def control_edges(release, clock_delay, counts, period=100e-9, clock_rise=2e-9):
    """Rising and falling times of each control in a wake-up with cal_en high.

    Clock edges are numbered from the first one that the clock gate passes after pd
    falls (its middle more than 5 ns after pd's). Reset leaves its synchroniser at
    edge 2, the state enters BIAS at edge 3, and the registered controls follow the
    state one edge later.
    """
    pd_middle = release + clock_rise / 2
    first = math.floor((pd_middle + 5e-9 - clock_delay - clock_rise / 2) / period) + 1
    first = max(first, 0)

    def edge(number):
        return clock_delay + clock_rise / 2 + (first + number - 1) * period + EDGE_DELAY

    bias, sample, hold = counts["BIAS_CYCLES"], counts["SAMPLE_CYCLES"], counts["HOLD_CYCLES"]
    return {
        "pd": (None, pd_middle),
        "pre": (edge(4), edge(4 + bias)),
        "samp": (edge(4 + bias), edge(4 + bias + sample)),
        "osten": (edge(4 + bias), edge(5 + bias + sample)),
        "cfsh": (None, edge(4 + bias + sample)),
        "cfon": (edge(4 + bias + sample + hold), None),
        "ready": (edge(4 + bias + sample + hold), None),
    }


def pwl_source(name, node, rise, fall, level):
    """A PWL source for one control: high from rise to fall (None: from start or to end)."""
    points = [(0.0, 0.0 if rise is not None else level)]
    if rise is not None:
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, level)]
    if fall is not None:
        points += [(fall - RAMP / 2, level), (fall + RAMP / 2, 0.0)]
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


def tone_amplitude(table, frequency, start, stop):
    """Amplitude of one frequency over a whole number of its periods, from a uniform table."""
    time = table["time"]
    values = next(column for name, column in table.items() if name != "time")
    picked = [(t, v) for t, v in zip(time, values) if start <= t < stop]
    if len(picked) < 16:
        raise MeasureError(f"too few samples between {start} and {stop}")
    cosine = sum(v * math.cos(2 * math.pi * frequency * t) for t, v in picked)
    sine = sum(v * math.sin(2 * math.pi * frequency * t) for t, v in picked)
    return 2 * math.hypot(cosine, sine) / len(picked)


def imd3_dbc(table, f1, f2, start, stop):
    """Larger third-order product against the smaller tone, in dBc."""
    fundamental = min(tone_amplitude(table, f, start, stop) for f in (f1, f2))
    product = max(tone_amplitude(table, f, start, stop) for f in (2 * f1 - f2, 2 * f2 - f1))
    if fundamental <= 0 or product <= 0:
        raise MeasureError("a tone or product has no amplitude")
    return 20 * math.log10(product / fundamental), fundamental


def step_error_db(gains_db, targets=STEP_TARGETS_DB):
    """Worst error of the steps (drop of closed-loop gain from step 0) against their targets."""
    if len(gains_db) != len(targets):
        raise MeasureError(f"{len(gains_db)} step gains, expected {len(targets)}")
    return max(abs((gains_db[0] - gain) - target) for gain, target in zip(gains_db, targets))


def model_parameters(ea, ea_range, ost, ost_range, hold, fbamp, open_load=2.3e-12):
    """Model card values from the block runs."""
    # OTA poles from the open-loop gain: one dominant pole and fp2 from the phase at the crossing
    a0 = 10 ** (ea["a0_db"] / 20)
    lag = -ea["phase_ugb"] - 90
    if not 0 < lag < 90:
        raise MeasureError(f"phase at the OTA crossing {ea['phase_ugb']} deg gives no second pole")
    fp2 = ea["ugb"] / math.tan(math.radians(lag))
    total = ea["gm"] / (2 * math.pi * ea["ugb"] * math.hypot(1, ea["ugb"] / fp2))
    gout = ea["gm"] / a0 - 1 / ea["rf"]
    if gout <= 0 or total <= open_load:
        raise MeasureError("open-loop gain and crossing give no positive output conductance or capacitance")
    card = {
        "gm": ea["gm"], "aux_ratio": ea["aux_ratio"], "gout": gout, "cout": total - open_load,
        "fp2": fp2, "isat": ea_range["isat"], "vlim": ea_range["vlim"],
        "rin": ea["rin"], "rfb": ea["rfb"], "rf": ea["rf"], "cf": ea["cf"], "r_cfon": ea["r_cfon"],
        "gm_ost": ost["gm_ost"], "gout_ost": ost["gout_ost"], "c_ost": ost["c_ost"],
        "r_park_ost": ost["r_park_ost"], "isat_ost": ost_range["isat_ost"], "vlim_ost": ost_range["vlim_ost"],
        "r_switch": hold["r_switch"], "r_precharge": hold["r_precharge"], "r_short": hold["r_short"],
        "c_hold": hold["c_hold"],
        "f_fb": min(fbamp[f"f_fb{step}"] for step in range(4)),
    }
    for step in range(4):
        card[f"gain{step}"] = fbamp[f"gain{step}"]
        card[f"rin_fb{step}"] = fbamp[f"rin_fb{step}"]
    for name, value in card.items():
        if not value > 0:
            raise MeasureError(f"model parameter {name} = {value} is not positive")
    return card


def two_tone_deck():
    """The two-tone deck with its settling time and window filled in."""
    text = (DECKS / "two_tone.sp").read_text()
    if "{t_start}" not in text or "{t_stop}" not in text:
        raise MeasureError("two_tone.sp has no {t_start} or {t_stop} in its tran line")
    return text.replace("{t_start}", f"{TONE_SETTLE:g}").replace("{t_stop}", f"{TONE_SETTLE + TONE_WINDOW:g}")


class Runner:
    """Writes and runs decks in the run folder."""

    def __init__(self, folder, header, netlist, label="model"):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        self.netlist = netlist
        self.label = label

    def deck(self, name, body, with_netlist=True):
        lines = body.splitlines()
        title, rest = lines[0], lines[1:]
        text = [title, self.header]
        if with_netlist:
            text.append(f".include {self.netlist}")
        for line in rest:
            match = re.match(r"\.include\s+(\S+)\s*$", line)
            if match and (ROOT / match.group(1)).exists():
                line = f".include {ROOT / match.group(1)}"
            text.append(line)
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def run(self, name, body, required, with_netlist=True):
        path = self.deck(name, body, with_netlist)
        print(f"{self.label}: running {name}", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*(Error|error:)|Timestep too small|failed!", log, re.M):
            raise MeasureError(f"{name}: ngspice failed, see {self.folder / (name + '.log')}")
        return figures(log, required, name)


def stop_early(body, stop):
    """A deck's one transient from zero, cut to end at stop."""
    lines = re.findall(r"^tran\s+\S+\s+\S+\s+uic\s*$", body, re.M)
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} transients from zero in the deck, expected one")
    step = lines[0].split()[1]
    return body.replace(lines[0], f"tran {step} {stop} uic")


def kit_cells():
    """The kit's standard-cell netlist, for the buffers and gates around the sequencer."""
    path = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
            / "sg13g2_stdcell.spice")
    if not path.is_file():
        raise MeasureError(f"no kit cell netlist {path}")
    return path


def cosim_top(folder):
    """A copy of the top level whose sequencer runs the run folder's link to the compiled RTL."""
    top = (ROOT / "spice" / "emmloop.spice").read_text()
    if "$ROOT/build/rtl/sequencer.vvp" not in top:
        raise MeasureError("spice/emmloop.spice names no sequencer.vvp under $ROOT")
    if not VVP.is_file():
        raise MeasureError(f"no compiled sequencer {VVP}")
    link = Path(folder) / "sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    path = Path(folder) / "emmloop_top.spice"
    path.write_text(top.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    return path


def transistor_wakeup_deck(runner, stop=None):
    """The wake-up bench's deck on the transistors, with its own copy of the top level."""
    top = cosim_top(runner.folder)
    body = (ROOT / "benches" / "wakeup.sp").read_text().replace(
        ".include spice/emmloop.spice", f".include {kit_cells()}\n.include {top.name}")
    if stop is not None:
        body = stop_early(body, stop)
    return body


def transistor_wakeup(runner):
    """The wake-up bench on the transistors."""
    runner.run("transistor_wakeup", transistor_wakeup_deck(runner), [])
    return measure(read_table(runner.folder / "wakeup.txt"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vlogic = float(os.environ["SIGNOFF_VDD_DIGITAL"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER')}, vdd {vdd} V", file=sys.stderr)

    # block runs
    ea = runner.run("ea", (DECKS / "ea.sp").read_text(),
                    ["gm", "aux_ratio", "rin", "rfb", "rf", "cf", "r_cfon", "a0_db", "ugb", "phase_ugb"])
    ea_range = runner.run("ea_range", (DECKS / "ea_range.sp").read_text(), ["isat", "vlim"])
    ost = runner.run("ost", (DECKS / "ost.sp").read_text(), ["gm_ost", "gout_ost", "c_ost", "r_park_ost"])
    ost_range = runner.run("ost_range", (DECKS / "ost_range.sp").read_text(), ["isat_ost", "vlim_ost"])
    hold = runner.run("hold", (DECKS / "hold.sp").read_text(), ["r_switch", "r_precharge", "r_short", "c_hold"])
    fbamp = runner.run("fbamp", (DECKS / "fbamp.sp").read_text(),
                       [f"{name}{step}" for step in range(4) for name in ("gain", "f_fb", "rin_fb")])

    # model card
    card = model_parameters(ea, ea_range, ost, ost_range, hold, fbamp)
    card["vlogic"] = vlogic
    for name, value in card.items():
        print(f"param_{name} = {value:.6g}")
    words = " ".join(f"{name}={value:.6g}" for name, value in card.items())
    (folder / "model_card.spice").write_text(f".model emmloop_channel emmloop_model {words}\n")

    # model wake-up in the sequencer's timing
    release, clock_delay = bench_timing(ROOT / "benches" / "wakeup.sp")
    edges = control_edges(release, clock_delay, rtl_counts(ROOT / "rtl" / "sequencer.sv"))
    sources = [pwl_source(name, name, rise, fall, vlogic) for name, (rise, fall) in edges.items()]
    sources += ["vg0 g0 0 0", "vg1 g1 0 0"]
    (folder / "controls.spice").write_text("\n".join(sources) + "\n")
    runner.run("model_wakeup", (DECKS / "wakeup_model.sp").read_text(), [], with_netlist=False)
    model = measure(read_table(folder / "model_wakeup.txt"))

    # transistor wake-up of the same corner
    transistor = transistor_wakeup(runner)
    error = 100 * abs(model["wake_us"] - transistor["wake_us"]) / transistor["wake_us"]
    print(f"model_wake_us = {model['wake_us']:.6g}")
    print(f"model_residual_uv = {model['residual_uv']:.6g}")
    print(f"model_keyup_peak_mv = {model['keyup_peak_mv']:.6g}")
    print(f"transistor_wake_us = {transistor['wake_us']:.6g}")
    print(f"transistor_residual_uv = {transistor['residual_uv']:.6g}")
    print(f"wake_error_pct = {error:.6g}")

    # gain steps, model alone
    steps = runner.run("steps", (DECKS / "steps.sp").read_text(),
                       [f"closed_gain{step}_db" for step in range(4)], with_netlist=False)
    gains = [steps[f"closed_gain{step}_db"] for step in range(4)]
    print(f"step_error_db = {step_error_db(gains):.6g}")

    # two tones, loop closed, then open at the same output level
    def two_tone(name, amplitude, closed):
        loop = "vloop fb_in pa 0" if closed else "vloop fb_in 0 0"
        (folder / "two_tone_params.spice").write_text(
            f".param amplitude={amplitude:.6g} f1={TONE_F1:g} f2={TONE_F2:g}\n{loop}\n")
        runner.run(name, two_tone_deck(), [], with_netlist=False)
        (folder / "two_tone.txt").rename(folder / f"{name}.txt")
        return imd3_dbc(read_table(folder / f"{name}.txt"), TONE_F1, TONE_F2,
                        TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)

    closed_dbc, closed_level = two_tone("two_tone_closed", TONE_AMPLITUDE, True)
    gain_open = MODULATOR_GAIN * card["rf"] / card["rin"] / math.hypot(
        1, 2 * math.pi * TONE_F2 * card["rf"] * card["cf"])
    amplitude = closed_level / gain_open
    for attempt in range(3):
        open_dbc, open_level = two_tone("two_tone_open", amplitude, False)
        amplitude *= closed_level / open_level
    print(f"imd3_closed_dbc = {closed_dbc:.6g}")
    print(f"imd3_open_dbc = {open_dbc:.6g}")
    print(f"imd3_level_ratio = {open_level / closed_level:.6g}")
    print(f"imd3_improvement_db = {open_dbc - closed_dbc:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, StopIteration) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
