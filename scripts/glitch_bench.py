#!/usr/bin/env python3
"""Glitches on the kit-cell sequencer's outputs through one wake-up.

ngspice does not run the kit cells clocked through a whole macro wake-up
(benches/supply_pd.sp), so this bench runs the macro's digital part alone:
spice/emmloop_cells.spice's top level with the analog core taken out and a
gate load on each level-shifted control in its place. That keeps the pin
buffers, the clock gate, the switched supply with its reset, the synthesized
sequencer, its output buffers, the always-on gates and the level shifters,
line for line as the macro has them.

The sequencer is the same RTL synthesized with short counts (BIAS 3,
SAMPLE 4, HOLD 3 cycles, build/sequencer/sequencer_cells_short.spice from
make cells): on the kit cells ngspice takes about 15 to 20 s a clock cycle,
so the 145 cycles of the real counts would take most of an hour at each
corner. Every state, and every change of every output, is kept.

The kit's transistor model turns every node NaN when a large time step
lands on the cells while they switch, so the deck puts breakpoints every
0.25 ns through the first 6 ns after each clock and pd edge, and lets the
step grow to 5 ns between them.

The run powers down, wakes up with cal_en high and gain 3, goes through
BIAS, SAMPLE and HOLD into CLOSE, and powers down again. Every control is
read on both sides of the level shifters, and each must change as often as
the wake-up table says and never for less than a clock period. A glitch is
one change more than the table's, or one pulse shorter than a clock period.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "emmloop_cells.spice"
CELLS = ROOT / "build" / "sequencer" / "sequencer_cells_short.spice"
INCLUDES = [ROOT / "spice" / "emmloop.spice", TOP, CELLS]

# Timeline: the clock's rising edges start at 60 ns and every 100 ns after;
# pd falls at 50 ns, so the reset's synchroniser takes the edges at 60 and
# 160 ns (or 160 and 260 ns), the sequencer's own clock starts one edge
# later, BIAS shows from about 0.56 us, SAMPLE from 0.86 us, HOLD from
# 1.26 us and CLOSE with ready from 1.56 us (each 100 ns later if the first
# edge comes too soon after pd); pd rises at 1.85 us, in CLOSE.
PERIOD = 100e-9      # clock period
CLOCK_DELAY = 60e-9  # first rising edge
CLOCK_EDGE = 2e-9    # rise and fall time
T_WAKE = 50e-9       # pd falls
T_BIAS_OK = 0.5e-6   # bias_ok_h rises, within BIAS
T_SLEEP = 1.85e-6    # pd rises again, in CLOSE
T_STOP = 1.95e-6
STEP_MAX = 5e-9      # largest time step
WINDOW = 6e-9        # dense breakpoints after each edge
SPACING = 0.25e-9
GATE_LOAD = "50f"    # each level-shifted control into the core, as the level shifter's block bench

# Controls on the low side (the always-on gates' outputs) and on the high
# side (the level shifters' outputs), with the changes that the wake-up
# table gives for this run: each control's value in OFF, BIAS, SAMPLE,
# HOLD and CLOSE, with cal_en high and gain 3, then OFF again.
LOW = ["pre", "samp", "osten", "cfsh", "cfon", "g0", "g1", "ready"]
EXPECTED = {
    # control: changes from pd falling to pd rising and after
    "pre": 2,     # up in BIAS, down in SAMPLE
    "samp": 2,    # up in SAMPLE, down in HOLD
    "osten": 2,   # up in SAMPLE, down after HOLD's first cycle
    "cfsh": 2,    # down in HOLD, up at pd
    "cfon": 2,    # up in CLOSE, down at pd
    "g0": 2,      # gain latched as BIAS starts, cleared at pd
    "g1": 2,
    "ready": 2,   # up in CLOSE, down at pd
    "pd_b": 2,    # the power-down pin's buffer: down, up
}
HIGH = ["pd_h", "pd_hb", "pre_h", "pre_hb", "samp_h", "samp_hb", "osten_h", "osten_hb",
        "cfsh_h", "cfsh_hb", "cfon_h", "cfon_hb", "g0_h", "g0_hb", "g1_h", "g1_hb"]


class BenchError(Exception):
    pass


def log(message):
    print(f"glitch_bench: {message}", file=sys.stderr, flush=True)


def subcircuit(text, name):
    """Header words and body lines of one subcircuit, continuations joined."""
    match = re.search(rf"^\.subckt {name} (.*?)^\.ends {name}$", text, re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines[0].split(), lines[1:]


def digital_part(text):
    """The kit-cell macro without its analog core, as subcircuit emmloop_digital.

    The core's instance gives way to a gate load on each control that it
    took, and bias_ok_h, which the core's bias cell drives, becomes a pin.
    """
    ports, lines = subcircuit(text, "emmloop_cells")
    cores = [line for line in lines if line.split() and line.split()[-1] == "emmloop_core"]
    if len(cores) != 1:
        raise BenchError(f"{len(cores)} core instances in emmloop_cells")
    body = [line for line in lines if line is not cores[0]]
    nets = set(" ".join(line.split(";")[0] for line in body if not line.startswith("*")).split())
    missing = [net for net in HIGH + ["bias_ok_h"] if net not in nets]
    if missing:
        raise BenchError(f"emmloop_cells has no net {', '.join(missing)} outside its core")
    kept = [port for port in ports if port in nets]
    out = [f".subckt emmloop_digital {' '.join(kept)} bias_ok_h"]
    out += body
    out.append("* gate loads of the core, in place of it")
    out += [f"cload_{net} {net} vss {GATE_LOAD}" for net in HIGH]
    out.append(".ends emmloop_digital")
    return kept, "\n".join(out) + "\n"


def clock_net(text):
    """Output net of the synthesized sequencer's clock gate, the flops' clock."""
    gates = [line.split() for line in text.splitlines() if line.split() and line.split()[-1] == "sg13g2_lgcp_1"]
    if len(gates) != 1:
        raise BenchError(f"{len(gates)} clock gates in the synthesized sequencer")
    return gates[0][1]


def breakpoints():
    """Times at which the run must land: every SPACING through WINDOW after each edge."""
    edges = [T_WAKE, T_SLEEP, T_BIAS_OK]
    at = CLOCK_DELAY
    while at < T_STOP:
        edges += [at, at + PERIOD / 2]
        at += PERIOD
    points = set()
    for edge in edges:
        for index in range(int(round(WINDOW / SPACING)) + 1):
            point = edge + index * SPACING
            if 0 < point < T_STOP:
                points.add(round(point, 13))
    return sorted(points)


def deck(header, netlist, kit, ports, flop_clock):
    """The bench deck around emmloop_digital."""
    pins = {"vdd": "vdd", "vss": "0", "vdd_digital": "vdd_digital", "pd": "pd", "clk": "clk",
            "cal_en": "cal_en", "gain1": "gain1", "gain0": "gain0", "ready": "ready"}
    unknown = [port for port in ports if port not in pins]
    if unknown:
        raise BenchError(f"emmloop_digital has pins that the bench does not drive: {', '.join(unknown)}")
    nodes = " ".join(pins[port] for port in ports)
    saved = ["v(ready)", "v(pd)"] + [f"v(xdig.{net})" for net in LOW if net != "ready"]
    saved += [f"v(xdig.{net})" for net in HIGH] + ["v(xdig.pd_b)", "v(xdig.pd_seq)", "v(xdig.vdd_seq)",
                                                   f"v(xdig.xseq.xcells.{flop_clock})"]
    lines = [
        "emmloop digital part through one wake-up, kit cells",
        Path(header).read_text(),
        f".include {netlist}",
        f".include {kit}",
    ]
    lines += [f".include {path}" for path in INCLUDES]
    lines += [
        ".include digital.spice",
        ".csparam vlow = {vdd_digital}",
        ".csparam vhigh = {vdd}",
        "vsupply vdd 0 {vdd}",
        "vdigital vdd_digital 0 {vdd_digital}",
        "* pins through 50 Ohm, the clock with 2 ns edges",
        f"vpd pd_src 0 pwl(0 {{vdd_digital}} {T_WAKE} {{vdd_digital}} {T_WAKE + 2e-9} 0 "
        f"{T_SLEEP} 0 {T_SLEEP + 2e-9} {{vdd_digital}})",
        "rpd pd_src pd 50",
        f"vclk clk_src 0 pulse(0 {{vdd_digital}} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} "
        f"{PERIOD / 2 - CLOCK_EDGE} {PERIOD})",
        "rclk clk_src clk 50",
        "vcal cal_src 0 {vdd_digital}",
        "rcal cal_src cal_en 50",
        "vgain1 gain1_src 0 {vdd_digital}",
        "rgain1 gain1_src gain1 50",
        "vgain0 gain0_src 0 {vdd_digital}",
        "rgain0 gain0_src gain0 50",
        "* bias_ok from the bias cell, on the high side",
        f"vbias_ok bias_ok_h 0 pwl(0 0 {T_BIAS_OK} 0 {T_BIAS_OK + 10e-9} {{vdd}})",
        "cready ready 0 50f",
        "* breakpoints only, driving nothing",
        "vbreak break 0 pwl(0 0 " + " ".join(f"{point:.5e} {index % 2}"
                                            for index, point in enumerate(breakpoints())) + ")",
        "rbreak break 0 1k",
        f"xdig {nodes} bias_ok_h emmloop_digital",
        "* KLU: the default sparse solver takes most of the run's time on the cells",
        ".option method=gear klu",
        ".control",
        "save " + " ".join(saved),
        f"tran 1n {T_STOP} 0 {STEP_MAX}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata glitch.txt " + " ".join(saved),
        "echo \"vlow = $&vlow\"",
        "echo \"vhigh = $&vhigh\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Columns of a wrdata file with one time scale, by vector name."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        words = row.split()
        if not words:
            continue
        if len(words) != len(names):
            raise BenchError(f"{path.name}: a row of {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if not columns.get(names[0]):
        raise BenchError(f"{path.name} holds no points")
    return columns


def crossings(times, values, level):
    """Times at which values cross level, each with its direction (+1 up, -1 down)."""
    found = []
    above = values[0] > level
    for index in range(1, len(values)):
        now = values[index] > level
        if now != above:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
            found.append((at, 1 if now else -1))
            above = now
    return found


def judge(edges, expected, period, start):
    """Changes after start, the shortest pulse between them, and the glitches they make."""
    times = [at for at, _ in edges if at >= start]
    pulses = [later - earlier for earlier, later in zip(times, times[1:])]
    short = sum(1 for pulse in pulses if pulse < period)
    extra = max(0, len(times) - expected)
    return {"changes": len(times), "shortest": min(pulses) if pulses else None,
            "glitches": extra + short, "missing": max(0, expected - len(times))}


def measure(table, vlow, vhigh):
    """Figures of the run, by name."""
    time = table["time"]
    results = {}

    def column(net):
        for name in (f"v(xdig.{net})", f"v({net})", f"xdig.{net}", net):
            if name in table:
                return table[name]
        raise BenchError(f"no vector for {net} in the run's table")

    figures = {}
    total = 0
    missing = []
    # From just before pd falls, so that each change of the wake-up counts
    start = T_WAKE - 10e-9
    for net in LOW + ["pd_b"]:
        results[net] = judge(crossings(time, column(net), vlow / 2), EXPECTED[net], PERIOD, start)
    for net in HIGH:
        source = net[:-3] if net.endswith("_hb") else net[:-2]
        low = "pd_b" if source == "pd" else source
        results[net] = judge(crossings(time, column(net), vhigh / 2), EXPECTED[low], PERIOD, start)
    for net, result in results.items():
        total += result["glitches"]
        if result["missing"]:
            missing.append(f"{net} changed {result['changes']} times, the table {result['changes'] + result['missing']}")
        figures[f"{net}_changes"] = result["changes"]
        if result["shortest"] is not None:
            figures[f"{net}_shortest_ns"] = result["shortest"] * 1e9
    if missing:
        raise BenchError("the wake-up did not run through: " + "; ".join(missing))
    figures["glitches"] = total

    # cf_short, which is high in OFF, never below half way from pd falling to HOLD
    ready_up = [at for at, way in crossings(time, column("ready"), vlow / 2) if way > 0]
    pd_seq_down = [at for at, way in crossings(time, column("pd_seq"), vlow / 2) if way < 0]
    if not ready_up or not pd_seq_down:
        raise BenchError("ready never rose, or the sequencer's reset never ended")
    figures["release_ns"] = (pd_seq_down[0] - T_WAKE) * 1e9
    figures["t_ready_us"] = (ready_up[0] - T_WAKE) * 1e6
    # HOLD entry is cf_short's last fall before ready
    hold = [at for at, way in crossings(time, column("cfsh"), vlow / 2) if way < 0 and at < ready_up[0]]
    end = hold[-1] - 20e-9 if hold else ready_up[0]
    window = [index for index, at in enumerate(time) if T_WAKE <= at <= end]
    figures["cfsh_wake_min_v"] = min(column("cfsh")[index] for index in window)
    figures["cfsh_h_wake_min_v"] = min(column("cfsh_h")[index] for index in window)

    # the flops' clock after ready: no edge until pd (design review R27)
    flop = next((name for name in table if "xseq.xcells." in name), None)
    if flop is None:
        raise BenchError("no vector of the sequencer's own clock in the run's table")
    late = [at for at, way in crossings(time, table[flop], vlow / 2)
            if way > 0 and ready_up[0] + 10e-9 < at < T_SLEEP]
    figures["clock_edges_after_ready"] = len(late)
    return figures


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in [kit, CELLS] + INCLUDES:
        if not path.is_file():
            raise BenchError(f"missing {path} (make cells builds the synthesized sequencers)")
    ports, digital = digital_part(TOP.read_text())
    (folder / "digital.spice").write_text(digital)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kit, ports,
                clock_net(CELLS.read_text()))
    (folder / "glitch.sp").write_text(text)
    log(f"corner {corner}: running glitch.sp")
    result = subprocess.run(["ngspice", "-b", "glitch.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "glitch.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)|Timestep too small|failed!", output, re.M):
        raise BenchError(f"ngspice failed, see {folder / 'glitch.log'}")
    levels = dict(re.findall(r"^(vlow|vhigh) = (\S+)$", output, re.M))
    if set(levels) != {"vlow", "vhigh"}:
        raise BenchError("the run printed no supply levels")
    figures = measure(read_table(folder / "glitch.txt"), float(levels["vlow"]), float(levels["vhigh"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"glitch_bench: {error}", file=sys.stderr)
        sys.exit(1)
