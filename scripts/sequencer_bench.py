#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sequencer"
HARMLESS = "sorry: ifnone with an edge-sensitive path"

# top module, bench sources, figure that it prints
SIMULATIONS = [
    ("sequencer_tb", ["sequencer_model.sv", "sequence_trace.sv", "sequencer_tb.sv"], "failures"),
    ("sequencer_reset_tb", ["sequencer_reset_tb.sv"], "reset_unknowns"),
]


class BenchError(Exception):
    pass


def log(message):
    print(f"sequencer_bench: {message}", file=sys.stderr, flush=True)


def count(text, name):
    """Return the count printed as 'name = N', which must appear exactly once."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"no '{name} = N' line in the simulation output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines in the simulation output")
    if not values[0].isdigit():
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing kit model {model}")
    return models


def compile_bench(top, sources, rtl, work):
    program = work / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(program), "-s", top, str(rtl)]
    command += [str(BENCH / source) for source in sources]
    for model in cell_models():
        command += ["-l", str(model)]
    log(f"compiling {top}")
    result = subprocess.run(command, capture_output=True, text=True)

    # Drop the kit models' known warning and pass on the rest
    for line in (result.stdout + result.stderr).splitlines():
        if HARMLESS not in line:
            print(line, file=sys.stderr)
    if result.returncode != 0 or not program.is_file() or program.stat().st_size == 0:
        raise BenchError(f"{top} did not compile")
    return program


def simulate(top, program, work):
    log(f"running {top}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=work)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} ended with exit code {result.returncode}")
    return result.stdout


def run(rtl, work):
    figures = {}
    for top, sources, name in SIMULATIONS:
        program = compile_bench(top, sources, rtl, work)
        figures[name] = count(simulate(top, program, work), name)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sequencer.sv", help="sequencer source")
    parser.add_argument("--work", type=Path, help="folder for the compiled benches (default: $SIGNOFF_DIR or a temporary one)")
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            Path(work).mkdir(parents=True, exist_ok=True)
            figures = run(args.rtl.resolve(), Path(work).resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="sequencer_bench.") as folder:
                figures = run(args.rtl.resolve(), Path(folder))
    except (BenchError, OSError) as error:
        log(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
