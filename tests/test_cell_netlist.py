"""Cell netlist conversion against a small known netlist."""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import cell_netlist  # noqa: E402

EXPECTED = [
    ".subckt small_cells clk reset_n enable q_0 q_1 VDD VSS",
    "x1 q_0 clk n8 reset_n VDD VSS sg13g2_dfrbpq_1",
    "x2 q_1 clk VSS reset_n VDD VSS sg13g2_dfrbpq_1",
    "x3 n8 enable n7 VDD VSS demo_nand2",
    "x4 n7 VDD VSS sg13g2_tiehi",
    ".ends small_cells",
]


@pytest.fixture
def netlist():
    return json.loads((CASES / "netlist_small.json").read_text())


@pytest.fixture
def library():
    return cell_netlist.kit_ports((CASES / "cells_small.spice").read_text())


def convert(netlist, library):
    return cell_netlist.convert(netlist, library, "small", "small_cells")


def cells(netlist):
    return netlist["modules"]["small"]["cells"]


def test_library_order_across_lines(library):
    assert library["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert library["demo_nand2"] == ["Y", "A", "B", "VDD", "VSS"]


def test_known_netlist(netlist, library):
    assert convert(netlist, library) == EXPECTED


def test_pins_by_name_not_position(netlist, library):
    for cell in cells(netlist).values():
        cell["connections"] = dict(reversed(list(cell["connections"].items())))
    assert convert(netlist, library) == EXPECTED


def test_missing_cell_fails(netlist, library):
    cells(netlist)["gate"]["type"] = "demo_nand3"
    with pytest.raises(cell_netlist.NetlistError, match="not in the library"):
        convert(netlist, library)


@pytest.mark.parametrize("change", ["missing", "unknown"])
def test_pin_mismatch_fails(netlist, library, change):
    connections = cells(netlist)["flop0"]["connections"]
    if change == "missing":
        del connections["RESET_B"]
    else:
        connections["SET_B"] = [3]
    with pytest.raises(cell_netlist.NetlistError, match="sg13g2_dfrbpq_1"):
        convert(netlist, library)


def test_shared_port_net_fails(netlist, library):
    netlist["modules"]["small"]["ports"]["q[1]"]["bits"] = [5]
    with pytest.raises(cell_netlist.NetlistError, match="one net"):
        convert(netlist, library)


def test_undefined_bit_fails(netlist, library):
    cells(netlist)["flop1"]["connections"]["D"] = ["x"]
    with pytest.raises(cell_netlist.NetlistError, match="'x'"):
        convert(netlist, library)


def test_ports_in_the_order_given(netlist, library):
    order = ["q_1", "q_0", "enable", "reset_n", "clk"]
    lines = cell_netlist.convert(netlist, library, "small", "small_cells", order)
    assert lines[0] == ".subckt small_cells q_1 q_0 enable reset_n clk VDD VSS"
    assert lines[1:] == EXPECTED[1:]


@pytest.mark.parametrize("order", [
    ["clk", "reset_n", "enable", "q_0"],
    ["clk", "reset_n", "enable", "q_0", "q_2"],
    ["clk", "reset_n", "enable", "q_0", "q_0"],
])
def test_port_order_mismatch_fails(netlist, library, order):
    with pytest.raises(cell_netlist.NetlistError, match="do not match"):
        cell_netlist.convert(netlist, library, "small", "small_cells", order)


def test_wire_load_on_every_net(netlist, library):
    lines = cell_netlist.convert(netlist, library, "small", "small_cells", wire="2f")
    wires = [line for line in lines if line.startswith("cw_")]
    assert wires == [f"cw_{net} {net} VSS 2f" for net in ["clk", "reset_n", "enable", "q_0", "q_1", "n7", "n8"]]
    assert lines[:len(EXPECTED) - 1] == EXPECTED[:-1]
    assert lines[-1] == EXPECTED[-1]


@pytest.mark.parametrize("wire", ["2x", "", "-2f", "2 f"])
def test_garbled_wire_load_fails(netlist, library, wire):
    with pytest.raises(cell_netlist.NetlistError, match="not a capacitance"):
        cell_netlist.convert(netlist, library, "small", "small_cells", wire=wire)


def test_command_line(tmp_path, netlist):
    out = tmp_path / "small_cells.spice"
    arguments = [str(CASES / "netlist_small.json"), str(CASES / "cells_small.spice"), str(out),
                 "--top", "small", "--subckt", "small_cells"]
    assert cell_netlist.main(arguments) == 0
    assert out.read_text().splitlines()[2:] == EXPECTED

    ordered = tmp_path / "ordered.spice"
    assert cell_netlist.main(arguments[:2] + [str(ordered)] + arguments[3:]
                             + ["--ports", "q_1 q_0 enable reset_n clk", "--wire", "1.5f"]) == 0
    lines = ordered.read_text().splitlines()[2:]
    assert lines[0] == ".subckt small_cells q_1 q_0 enable reset_n clk VDD VSS"
    assert "cw_n8 n8 VSS 1.5f" in lines
    assert cell_netlist.main(arguments + ["--ports", "clk reset_n enable"]) == 1

    broken = copy.deepcopy(netlist)
    cells(broken)["tie"]["type"] = "sg13g2_tielo"
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    arguments[0] = str(tmp_path / "broken.json")
    assert cell_netlist.main(arguments) == 1
