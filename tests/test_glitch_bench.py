"""Glitch bench: the digital part that it cuts from the macro, and its counts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import glitch_bench  # noqa: E402

NS = 1e-9


def square(edges, stop, high_first=False, step=0.1 * NS, rise=0.5 * NS):
    """A 0/1 waveform that changes at the given times, with linear edges."""
    times, values = [], []
    level = 1.0 if high_first else 0.0
    pending = list(edges)
    at = 0.0
    while at <= stop:
        while pending and at >= pending[0] + rise:
            pending.pop(0)
            level = 1.0 - level
        if pending and at >= pending[0]:
            fraction = (at - pending[0]) / rise
            value = level + (1.0 - 2.0 * level) * fraction
        else:
            value = level
        times.append(at)
        values.append(value)
        at += step
    return times, values


def test_digital_part_drops_only_the_core():
    text = (ROOT / "spice" / "emmloop_cells.spice").read_text()
    ports, digital = glitch_bench.digital_part(text)
    assert "emmloop_core" not in digital
    assert "sequencer_kit" in digital and "level_shift" in digital
    assert "inp" not in ports and "pd" in ports and "clk" in ports
    assert digital.splitlines()[0].endswith(" bias_ok_h")
    for net in glitch_bench.HIGH:
        assert f"cload_{net} {net} vss" in digital


def test_digital_part_needs_one_core():
    with pytest.raises(glitch_bench.BenchError, match="0 core instances"):
        glitch_bench.digital_part(".subckt emmloop_cells a b\nx1 a b sg13g2_buf_1\n.ends emmloop_cells\n")


def test_clock_net_is_the_gate_output():
    text = "x1 n5 clk n4 VDD VSS sg13g2_lgcp_1\nx2 q n5 d r VDD VSS sg13g2_dfrbpq_1\n"
    assert glitch_bench.clock_net(text) == "n5"
    with pytest.raises(glitch_bench.BenchError):
        glitch_bench.clock_net("x2 q n5 d r VDD VSS sg13g2_dfrbpq_1\n")


def test_crossings_find_both_directions():
    times, values = square([10 * NS, 50 * NS], 100 * NS)
    found = glitch_bench.crossings(times, values, 0.5)
    assert [way for _, way in found] == [1, -1]
    assert found[0][0] == pytest.approx(10.25 * NS, abs=0.05 * NS)


def test_clean_changes_make_no_glitch():
    times, values = square([300 * NS, 900 * NS], 2000 * NS)
    result = glitch_bench.judge(glitch_bench.crossings(times, values, 0.5), 2, 100 * NS, 0.0)
    assert result == {"changes": 2, "shortest": pytest.approx(600 * NS, rel=1e-3), "glitches": 0, "missing": 0}


def test_runt_pulse_counts():
    # cf_short high in OFF, dropping for 2 ns as the gates release, then its one change
    times, values = square([300 * NS, 302 * NS, 900 * NS], 2000 * NS, high_first=True)
    result = glitch_bench.judge(glitch_bench.crossings(times, values, 0.5), 1, 100 * NS, 0.0)
    assert result["changes"] == 3
    assert result["glitches"] == 3  # two changes too many, and one pulse shorter than a period
    assert result["shortest"] == pytest.approx(2 * NS, rel=1e-2)


def test_missing_change_is_reported():
    times, values = square([300 * NS], 2000 * NS)
    assert glitch_bench.judge(glitch_bench.crossings(times, values, 0.5), 2, 100 * NS, 0.0)["missing"] == 1


def test_changes_before_the_start_are_not_counted():
    times, values = square([5 * NS, 7 * NS, 900 * NS], 2000 * NS)
    result = glitch_bench.judge(glitch_bench.crossings(times, values, 0.5), 1, 100 * NS, 100 * NS)
    assert result["changes"] == 1 and result["glitches"] == 0


def test_table_reader(tmp_path):
    path = tmp_path / "glitch.txt"
    path.write_text(" time v(ready)\n 0 0\n 1e-9 1.2\n")
    table = glitch_bench.read_table(path)
    assert table["time"] == [0.0, 1e-9] and table["v(ready)"] == [0.0, 1.2]
    path.write_text(" time v(ready)\n 0 0 1\n")
    with pytest.raises(glitch_bench.BenchError):
        glitch_bench.read_table(path)
