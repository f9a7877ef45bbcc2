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


def logic_and_surroundings(lines):
    """A sequencer body, less its pin list, split into its logic and every other line.

    The logic is what the two views may differ in: the co-simulated one's
    bridges and d_cosim (XSPICE instances and their models), the kit one's
    instance of the synthesized cells.
    """
    lines = lines[1:]
    logic = [line for line in lines
             if line.startswith(("a", ".model ")) or line.split()[-1] == "sequencer_cells"]
    rest = [line for line in lines if line not in logic]
    return logic, rest


def test_sequencer_bodies_match():
    cosim = body((SPICE / "emmloop.spice").read_text(), "sequencer_cosim")
    kit = body((SPICE / "emmloop_cells.spice").read_text(), "sequencer_kit")
    cosim_logic, cosim_rest = logic_and_surroundings(cosim)
    kit_logic, kit_rest = logic_and_surroundings(kit)
    print(f"sequencer: {len(cosim_logic)} logic lines co-simulated, {len(kit_logic)} as kit cells")
    assert cosim_logic and kit_logic
    # No buffer, gate or reset inside either: each view's surroundings are
    # the macro's, which test_same_macro_but_the_sequencer compares.
    assert cosim_rest == kit_rest == []
    # The kit cells get every pin of the subcircuit, in its order.
    header = re.search(r"^\.subckt sequencer_kit (.*?)\n(?!\+)", (SPICE / "emmloop_cells.spice").read_text(),
                       re.M | re.S).group(1).replace("\n+", " ").split()
    assert kit_logic[0].split()[1:-1] == header


def test_buffer_in_one_sequencer_is_found():
    text = (SPICE / "emmloop.spice").read_text()
    changed = text.replace(".ends sequencer_cosim", "xbuf_cal cal_b cal_en vdd_seq vss sg13g2_buf_1\n.ends sequencer_cosim")
    assert changed != text
    cosim = logic_and_surroundings(body(changed, "sequencer_cosim"))[1]
    kit = logic_and_surroundings(body((SPICE / "emmloop_cells.spice").read_text(), "sequencer_kit"))[1]
    assert cosim != kit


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
    changed = text.replace("xisolate_samp samp pd_seq samp_seq", "xisolate_samp samp pd_b samp_seq")
    assert changed != text
    cosim = body((SPICE / "emmloop.spice").read_text(), "emmloop")
    cells = body(changed, "emmloop_cells")
    assert sequencer(cosim)[2] != sequencer(cells)[2]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        body("* nothing here\n", "emmloop")
    with pytest.raises(ValueError, match="0 sequencer instances"):
        sequencer(["xcore a b emmloop_core"])
