#!/usr/bin/env python3
"""Behavioural model of one channel against the transistors at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_measure import MeasureError, column, crossings, measure, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
VVP = ROOT / "build" / "rtl" / "sequencer.vvp"
MODEL = ROOT / "model" / "emmloop.va"
LEAK_DECK = ROOT / "benches" / "cells" / "hold_switch.sp"

# hold pair and sample control in the two wake-up waveforms
MODEL_HOLD = ("v(ndut#holdp)", "v(ndut#holdn)", "v(samp)")
TRANSISTOR_HOLD = ("v(xdut.xcore.hold_p)", "v(xdut.xcore.hold_n)", "v(xdut.samp)")

# smallest references that a percent error is taken against
HOLD_FLOOR_MV = 1.0
TIME_FLOOR_US = 0.01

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

# block run behind each parameter of the model card
CARD_SOURCES = {
    **dict.fromkeys(["gm", "aux_ratio"], "ea.sp, short-circuit output current at 10 Hz"),
    **dict.fromkeys(["rin", "rfb", "rf"], "ea.sp, network currents at 10 Hz, Cf connected"),
    **dict.fromkeys(["cf", "r_cfon"], "ea.sp, network admittance at 1 MHz, Cf connected"),
    "r_cfsh": "ea.sp, output to Cf's plate at 10 Hz with Cf connected and shorted",
    **dict.fromkeys(["gout", "cout", "fp2"], "ea.sp, open-loop gain at 10 Hz and its crossing, 2.3 pF load"),
    **dict.fromkeys(["isat", "vlim"], "ea_range.sp, input overdriven"),
    **dict.fromkeys(["gm_ost", "gout_ost", "c_ost", "r_park_ost"], "ost.sp, ac at 10 Hz and 1 MHz"),
    **dict.fromkeys(["isat_ost", "vlim_ost"], "ost_range.sp, input overdriven"),
    **dict.fromkeys(["r_switch", "r_precharge", "r_short", "c_hold"], "hold.sp, ac at 10 Hz and 1 MHz"),
    "g_leak": "benches/cells/hold_switch.sp, both hold nodes' leakage over the split",
    "t_bias": "bias.sp, the bias block's 1% start-up time over ln(100)",
    **{f"gain{step}": "fbamp.sp, gain at 10 Hz" for step in range(4)},
    **{f"rin_fb{step}": "fbamp.sp, input resistance at 10 Hz" for step in range(4)},
    "f_fb": "fbamp.sp, lowest -3 dB frequency of the four steps",
    "vlogic": "the corner's vdd_digital",
}

# model parameters that no block run gives, with the reason
FIXED = {
    "vslope": "width of each control's switching threshold; the bench drives 5 ns ramps, "
              "and the level shifters' own edges are not modelled",
    "r_fb_out": "the feedback amplifier's closed-loop output resistance, negligible against "
                "the 40 kOhm of Rfb that it drives",
    "g_limit": "slope beyond the soft output limits, a numerical shape; the limits come from the range decks",
    "v_corner": "corner width of the soft output limits, a numerical shape",
    "g_off": "conductance of the open Cf switches, which keeps their plates from floating",
}

# Verilog-A scale factors
SCALES = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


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


def model_defaults(path=MODEL):
    """Each real parameter of the Verilog-A model with its default value."""
    found = {}
    for match in re.finditer(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", Path(path).read_text(), re.M):
        name, text = match.groups()
        number = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMKkmunpfa]?)", text)
        if not number:
            raise MeasureError(f"{path}: default of {name} is not a number: {text!r}")
        found[name] = float(number.group(1)) * SCALES.get(number.group(2), 1.0)
    if not found:
        raise MeasureError(f"{path}: no parameters")
    return found


def parameter_table(card, defaults, sources=CARD_SOURCES, fixed=FIXED):
    """Name, value and source of every model parameter, from the card or fixed with a reason."""
    unknown = sorted(set(card) - set(defaults))
    if unknown:
        raise MeasureError(f"the model has no parameter {', '.join(unknown)}")
    rows = []
    for name, default in defaults.items():
        if name in card:
            if name not in sources:
                raise MeasureError(f"no source given for parameter {name}")
            rows.append((name, card[name], sources[name]))
        elif name in fixed:
            rows.append((name, default, f"fixed in the model: {fixed[name]}"))
        else:
            raise MeasureError(f"parameter {name} is neither measured nor fixed with a reason")
    return rows


def bias_time_constant(start_us):
    """The model's single bias time constant that reaches 1% of final when the block does."""
    if not start_us > 0:
        raise MeasureError(f"bias start-up time {start_us} us is not positive")
    return start_us * 1e-6 / math.log(100)


def leak_conductance(leak_sum_pa, split):
    """Conductance to vcm per hold node that gives both nodes' leakage at the split.

    The bench holds the nodes split/2 either side of vcm and sums the two
    magnitudes, so that each node carries half the sum at split/2.
    """
    if not split > 0:
        raise MeasureError(f"hold split {split} V is not positive")
    if not leak_sum_pa > 0:
        raise MeasureError(f"hold-node leakage {leak_sum_pa} pA is not positive")
    return leak_sum_pa * 1e-12 / split


def deck_split(path=LEAK_DECK):
    """The hold-pair split that the hold switch's leakage deck applies."""
    match = re.search(r"^\.param\s+split\s*=\s*([\d.]+)\s*$", Path(path).read_text(), re.M)
    if not match:
        raise MeasureError(f"{path}: no .param split")
    return float(match.group(1))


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
        "r_cfsh": ea["r_cfsh"],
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


def value_at(time, values, instant):
    """Linear interpolation of values at instant."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant} is outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= instant:
            step = time[index] - time[index - 1]
            fraction = (instant - time[index - 1]) / step if step > 0 else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def sample_figures(table, positive, negative, sample):
    """Hold pair's differential at HOLD entry (mV) and its time from SAMPLE entry to 90% of it (us)."""
    time = column(table, "time")
    control = column(table, sample)
    difference = [p - n for p, n in zip(column(table, positive), column(table, negative))]

    threshold = max(control) / 2
    if threshold <= 0:
        raise MeasureError(f"{sample} never rises")
    rises = crossings(time, control, threshold, +1)
    if not rises:
        raise MeasureError(f"{sample} never rises")
    start = rises[0]
    falls = [edge for edge in crossings(time, control, threshold, -1) if edge > start]
    if not falls:
        raise MeasureError(f"{sample} never falls after SAMPLE entry")
    entry = value_at(time, difference, falls[0])
    if entry == 0:
        raise MeasureError("the hold pair has no differential at HOLD entry")

    # first crossing of 90% of the entry value, in its direction
    direction = 1 if entry > 0 else -1
    reached = [edge for edge in crossings(time, difference, 0.9 * entry, direction) if start <= edge <= falls[0]]
    if not reached:
        raise MeasureError("the hold pair never reaches 90% of its HOLD-entry value during SAMPLE")
    return {"hold_mv": entry * 1e3, "hold_rise_us": (reached[0] - start) * 1e6}


def wake_figures(table, hold):
    """Wake-up figures, the hold pair's and the settling time from ready to the 1 mV band."""
    figures = measure(table)
    figures.update(sample_figures(table, *hold))
    figures["settle_us"] = figures["wake_us"] - figures["ready_us"]
    return figures


def percent_error(value, reference, floor, name):
    """Error of value against reference in % of the reference, which must reach floor."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError(f"{name}: {value} against {reference}")
    if abs(reference) < floor:
        raise MeasureError(f"{name}: reference {reference:g} is below {floor:g}, too small for a percent error")
    return 100 * abs(value - reference) / abs(reference)


def wake_error_pct(model_us, transistor_us):
    """Wake time of the model against the transistors', in %."""
    return percent_error(model_us, transistor_us, TIME_FLOOR_US, "wake time")


def comparison(model, transistor):
    """Percent errors of the model's wake-up figures against the transistors'."""
    return {
        "wake_error_pct": wake_error_pct(model["wake_us"], transistor["wake_us"]),
        "hold_error_pct": percent_error(model["hold_mv"], transistor["hold_mv"], HOLD_FLOOR_MV, "hold pair"),
        "hold_rise_error_pct": percent_error(model["hold_rise_us"], transistor["hold_rise_us"],
                                             TIME_FLOOR_US, "hold pair's rise"),
        "settle_error_pct": percent_error(model["settle_us"], transistor["settle_us"],
                                          TIME_FLOOR_US, "settling after ready"),
    }


def plate_net(netlist):
    """Cf's switched plate inside ea, as the extracted or the schematic netlist names it."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+ea\s.*?^\.ends", text, re.M | re.S | re.I)
    if body and re.search(r"\sxnetwork_cf_p\s", body.group(0)):
        return "xnetwork_cf_p"
    if re.search(r"^\.subckt\s+ea_network\s", text, re.M | re.I) and re.search(r"\scf_p\s", text):
        return "xnetwork.cf_p"
    raise MeasureError(f"{netlist}: no net for Cf's switched plate in ea")


def ea_deck(netlist):
    """The ea characterisation deck with the plate's net filled in."""
    text = (DECKS / "ea.sp").read_text()
    if "{plate}" not in text:
        raise MeasureError("ea.sp has no {plate} in its probe")
    return text.replace("{plate}", plate_net(netlist))


def two_tone_deck():
    """The two-tone deck with its settling time and window filled in."""
    text = (DECKS / "two_tone.sp").read_text()
    if "{t_start}" not in text or "{t_stop}" not in text:
        raise MeasureError("two_tone.sp has no {t_start} or {t_stop} in its tran line")
    return text.replace("{t_start}", f"{TONE_SETTLE:g}").replace("{t_stop}", f"{TONE_SETTLE + TONE_WINDOW:g}")


def log_problem(log):
    """Why an ngspice log voids its run, or None."""
    if re.search(r"^\s*(Error|error:)|Timestep too small|failed!", log, re.M):
        return "ngspice failed"
    # A pseudo-transient operating point can end before the bias block's slow nodes settle.
    if re.search(r"^Note: Transient op started", log, re.M):
        return "the operating point fell back to a pseudo-transient"
    return None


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
        problem = "ngspice failed" if result.returncode != 0 else log_problem(log)
        if problem:
            raise MeasureError(f"{name}: {problem}, see {self.folder / (name + '.log')}")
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


def with_sample_column(body):
    """The wake-up deck with the sequencer's sample control added to its waveform file."""
    lines = re.findall(r"^wrdata wakeup\.txt .*$", body, re.M)
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} wrdata lines for wakeup.txt in the wake-up deck, expected one")
    return body.replace(lines[0], lines[0] + " v(xdut.samp)")


def transistor_wakeup(runner):
    """The wake-up bench on the transistors."""
    runner.run("transistor_wakeup", with_sample_column(transistor_wakeup_deck(runner)), [])
    return wake_figures(read_table(runner.folder / "wakeup.txt"), TRANSISTOR_HOLD)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vlogic = float(os.environ["SIGNOFF_VDD_DIGITAL"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER')}, vdd {vdd} V", file=sys.stderr)

    # block runs
    ea = runner.run("ea", ea_deck(runner.netlist),
                    ["gm", "aux_ratio", "rin", "rfb", "rf", "cf", "r_cfon", "r_cfsh", "a0_db", "ugb", "phase_ugb"])
    ea_range = runner.run("ea_range", (DECKS / "ea_range.sp").read_text(), ["isat", "vlim", "bias_ea_ua"])
    ost = runner.run("ost", (DECKS / "ost.sp").read_text(), ["gm_ost", "gout_ost", "c_ost", "r_park_ost"])
    ost_range = runner.run("ost_range", (DECKS / "ost_range.sp").read_text(),
                          ["isat_ost", "vlim_ost", "bias_ost_ua"])
    hold = runner.run("hold", (DECKS / "hold.sp").read_text(), ["r_switch", "r_precharge", "r_short", "c_hold"])
    fbamp = runner.run("fbamp", (DECKS / "fbamp.sp").read_text(),
                       [f"{name}{step}" for step in range(4) for name in ("gain", "f_fb", "rin_fb")]
                       + ["bias_fbamp_ua"])
    bias = runner.run("bias", (DECKS / "bias.sp").read_text(), ["bias_start_us", "bias_final_ua"])
    leak = runner.run("hold_leak", LEAK_DECK.read_text(), ["leak_sum_pa"])

    # model card
    card = model_parameters(ea, ea_range, ost, ost_range, hold, fbamp)
    card["t_bias"] = bias_time_constant(bias["bias_start_us"])
    card["g_leak"] = leak_conductance(leak["leak_sum_pa"], deck_split())
    card["vlogic"] = vlogic
    words = " ".join(f"{name}={value:.6g}" for name, value in card.items())
    (folder / "model_card.spice").write_text(f".model emmloop_channel emmloop_model {words}\n")

    # every parameter with its source
    rows = parameter_table(card, model_defaults())
    table = ["| parameter | value | source |", "|---|---|---|"]
    for name, value, source in rows:
        print(f"param_{name} = {value:.6g}")
        print(f"  source of {name}: {source}")
        table.append(f"| {name} | {value:.6g} | {source} |")
    (folder / "model_parameters.md").write_text("\n".join(table) + "\n")

    # bias block's current into each characterised block, and into bias.sp's load
    print(f"bias_ea_ua = {ea_range['bias_ea_ua']:.6g}")
    print(f"bias_ost_ua = {ost_range['bias_ost_ua']:.6g}")
    print(f"bias_fbamp_ua = {fbamp['bias_fbamp_ua']:.6g}")
    print(f"bias_block_ua = {bias['bias_final_ua']:.6g}")

    # model wake-up in the sequencer's timing
    release, clock_delay = bench_timing(ROOT / "benches" / "wakeup.sp")
    edges = control_edges(release, clock_delay, rtl_counts(ROOT / "rtl" / "sequencer.sv"))
    sources = [pwl_source(name, name, rise, fall, vlogic) for name, (rise, fall) in edges.items()]
    sources += ["vg0 g0 0 0", "vg1 g1 0 0"]
    (folder / "controls.spice").write_text("\n".join(sources) + "\n")
    runner.run("model_wakeup", (DECKS / "wakeup_model.sp").read_text(), [], with_netlist=False)
    model = wake_figures(read_table(folder / "model_wakeup.txt"), MODEL_HOLD)

    # transistor wake-up of the same corner
    transistor = transistor_wakeup(runner)
    for view, figures_of_view in (("model", model), ("transistor", transistor)):
        for name in ("wake_us", "ready_us", "settle_us", "hold_mv", "hold_rise_us", "residual_uv", "keyup_peak_mv"):
            print(f"{view}_{name} = {figures_of_view[name]:.6g}")
    for name, value in comparison(model, transistor).items():
        print(f"{name} = {value:.6g}")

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
