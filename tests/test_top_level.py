"""The macro with kit cells against the co-simulated macro."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"


def body(text, name):
    """Element lines of one subcircuit, continuations joined, comments dropped."""
    match = re.search(rf"^\.subckt {name} (.*?)^\.ends {name}$", text, re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(" ".join(line.split()))
    return lines


def sequencer(lines):
    """The sequencer instance's subcircuit, and every other line."""
    instances = [line for line in lines if line.startswith("xseq ")]
    if len(instances) != 1:
        raise ValueError(f"{len(instances)} sequencer instances")
    words = instances[0].split()
    rest = [line for line in lines if line is not instances[0]]
    return words[-1], words[1:-1], rest


def test_same_macro_but_the_sequencer():
    cosim = body((SPICE / "emmloop.spice").read_text(), "emmloop")
    cells = body((SPICE / "emmloop_cells.spice").read_text(), "emmloop_cells")
    print(f"top level: {len(cosim)} lines with co-simulation, {len(cells)} with kit cells")
    cosim_name, cosim_nodes, cosim_rest = sequencer(cosim)
    cells_name, cells_nodes, cells_rest = sequencer(cells)
    assert (cosim_name, cells_name) == ("sequencer_cosim", "sequencer_kit")
    assert cosim_nodes == cells_nodes
    assert cosim_rest == cells_rest


def test_sequencer_pins_match():
    cosim = (SPICE / "emmloop.spice").read_text()
    kit = (SPICE / "emmloop_cells.spice").read_text()
    ports = {}
    for name, text in (("sequencer_cosim", cosim), ("sequencer_kit", kit)):
        header = re.search(rf"^\.subckt {name} (.*?)\n(?!\+)", text, re.M | re.S).group(1)
        ports[name] = header.replace("\n+", " ").split()
    assert ports["sequencer_cosim"] == ports["sequencer_kit"]


def test_changed_line_is_found(tmp_path):
    text = (SPICE / "emmloop_cells.spice").read_text()
    changed = text.replace("xisolate_samp samp pd_b samp_seq", "xisolate_samp samp pd samp_seq")
    assert changed != text
    cosim = body((SPICE / "emmloop.spice").read_text(), "emmloop")
    cells = body(changed, "emmloop_cells")
    assert sequencer(cosim)[2] != sequencer(cells)[2]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        body("* nothing here\n", "emmloop")
    with pytest.raises(ValueError, match="0 sequencer instances"):
        sequencer(["xcore a b emmloop_core"])
