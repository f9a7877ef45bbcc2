"""Tests of the model bench's measurements and timing."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from wake_measure import MeasureError  # noqa: E402

COUNTS = {"BIAS_CYCLES": 25, "SAMPLE_CYCLES": 110, "HOLD_CYCLES": 5}


def test_figures_reads_named_values():
    text = "Doing analysis at TEMP = 27.0 and TNOM = 27.0\ngm = 0.00181\nugb                 =  1.02e+08\n"
    assert model_bench.figures(text, ["gm", "ugb"], "deck") == {"gm": 0.00181, "ugb": 1.02e8}


def test_figures_missing_value_fails():
    with pytest.raises(MeasureError):
        model_bench.figures("gm = 0.00181\n", ["gm", "ugb"], "deck")


def test_figures_garbled_value_fails():
    with pytest.raises(MeasureError):
        model_bench.figures("gm = 1.8m3x\n", ["gm"], "deck")


def test_figures_empty_value_fails():
    with pytest.raises(MeasureError):
        model_bench.figures("gm = \n", ["gm"], "deck")


def test_rtl_counts_from_the_sequencer():
    assert model_bench.rtl_counts(ROOT / "rtl" / "sequencer.sv") == COUNTS


def test_rtl_counts_garbled_file_fails(tmp_path):
    path = tmp_path / "broken.sv"
    path.write_text("module sequencer #(parameter int BIAS_CYCLES = 25) ();\nendmodule\n")
    with pytest.raises(MeasureError):
        model_bench.rtl_counts(path)


def test_bench_timing_from_the_wakeup_bench():
    release, delay = model_bench.bench_timing(ROOT / "benches" / "wakeup.sp")
    assert release == pytest.approx(2e-6)
    assert delay == pytest.approx(1.3e-6)


def test_control_edges_match_the_transistor_ready():
    # The transistor wake-up gives ready 14.403 us after pd's middle at 2.001 us.
    edges = model_bench.control_edges(2e-6, 1.3e-6, COUNTS)
    ready = edges["ready"][0]
    assert ready - 2.001e-6 == pytest.approx(14.401e-6, abs=2e-9)
    assert edges["pd"] == (None, pytest.approx(2.001e-6))


def test_control_edges_order_and_lengths():
    edges = model_bench.control_edges(2e-6, 1.3e-6, COUNTS)
    period = 100e-9
    assert edges["pre"][0] < edges["samp"][0] < edges["samp"][1] < edges["cfon"][0]
    assert edges["samp"][0] - edges["pre"][0] == pytest.approx(25 * period)
    assert edges["samp"][1] - edges["samp"][0] == pytest.approx(110 * period)
    assert edges["osten"][1] - edges["samp"][1] == pytest.approx(period)
    assert edges["cfsh"][1] == pytest.approx(edges["samp"][1])
    assert edges["ready"][0] - edges["samp"][1] == pytest.approx(5 * period)


def test_control_edges_release_in_the_low_phase():
    # pd falling while the clock is low is passed by the very next rising edge
    early = model_bench.control_edges(2.06e-6, 1.3e-6, COUNTS)
    late = model_bench.control_edges(2e-6, 1.3e-6, COUNTS)
    assert early["pre"][0] == pytest.approx(late["pre"][0])
    after = model_bench.control_edges(2.11e-6, 1.3e-6, COUNTS)
    assert after["pre"][0] - late["pre"][0] == pytest.approx(100e-9)


def test_pwl_source_levels():
    line = model_bench.pwl_source("samp", "samp", 1e-6, 2e-6, 1.2)
    assert line == "vsamp samp 0 pwl(0 0 9.975e-07 0 1.0025e-06 1.2 1.9975e-06 1.2 2.0025e-06 0)"
    assert model_bench.pwl_source("cfsh", "cfsh", None, 2e-6, 1.2).startswith("vcfsh cfsh 0 pwl(0 1.2 ")


def two_tone_table(amplitude1, amplitude2, lower, upper, f1=2.5e3, f2=3e3, points=4000, stop=2e-3):
    time = [stop * index / points for index in range(points)]
    values = [amplitude1 * math.sin(2 * math.pi * f1 * t) + amplitude2 * math.sin(2 * math.pi * f2 * t + 0.3)
              + lower * math.cos(2 * math.pi * (2 * f1 - f2) * t) + upper * math.sin(2 * math.pi * (2 * f2 - f1) * t)
              for t in time]
    return {"time": time, "v(pa)": values}


def test_tone_amplitude_known_answer():
    table = two_tone_table(1.0, 0.5, 0.01, 0.002)
    assert model_bench.tone_amplitude(table, 2.5e3, 0, 2e-3) == pytest.approx(1.0, rel=1e-6)
    assert model_bench.tone_amplitude(table, 3e3, 0, 2e-3) == pytest.approx(0.5, rel=1e-6)
    assert model_bench.tone_amplitude(table, 2e3, 0, 2e-3) == pytest.approx(0.01, rel=1e-4)


def test_imd3_picks_smaller_tone_and_larger_product_both_orders():
    dbc, level = model_bench.imd3_dbc(two_tone_table(1.0, 0.5, 0.01, 0.002), 2.5e3, 3e3, 0, 2e-3)
    assert level == pytest.approx(0.5, rel=1e-6)
    assert dbc == pytest.approx(20 * math.log10(0.01 / 0.5), abs=1e-3)
    dbc, level = model_bench.imd3_dbc(two_tone_table(0.5, 1.0, 0.002, 0.01), 2.5e3, 3e3, 0, 2e-3)
    assert level == pytest.approx(0.5, rel=1e-6)
    assert dbc == pytest.approx(20 * math.log10(0.01 / 0.5), abs=1e-3)


def test_imd3_empty_window_fails():
    with pytest.raises(MeasureError):
        model_bench.imd3_dbc(two_tone_table(1.0, 1.0, 0.01, 0.01), 2.5e3, 3e3, 3e-3, 4e-3)


def test_step_error_known_answer_and_sign():
    # closed-loop gain falls by the step: 6.0, 5.5, 5.0, 4.5 dB is exact
    assert model_bench.step_error_db([6.0, 5.5, 5.0, 4.5]) == pytest.approx(0.0)
    assert model_bench.step_error_db([6.0, 5.45, 5.0, 4.3]) == pytest.approx(0.2)
    assert model_bench.step_error_db([6.0, 4.3, 5.0, 5.45]) == pytest.approx(1.2)
    # rising gains are the wrong sign and miss by twice the step
    assert model_bench.step_error_db([6.0, 6.5, 7.0, 7.5]) == pytest.approx(3.0)


def test_step_error_wrong_count_fails():
    with pytest.raises(MeasureError):
        model_bench.step_error_db([6.0, 5.5, 5.0])


def block_figures(phase=-106.0):
    ea = {"gm": 1.8e-3, "aux_ratio": 0.0337, "rin": 40e3, "rfb": 40e3, "rf": 2e6, "cf": 20e-12,
          "r_cfon": 1.5e3, "r_cfsh": 1.4e3, "a0_db": 20 * math.log10(2700), "ugb": 100e6, "phase_ugb": phase}
    ea_range = {"isat": 167e-6, "vlim": 3.2}
    ost = {"gm_ost": 4e-6, "gout_ost": 10e-9, "c_ost": 1.25e-12, "r_park_ost": 3.2e3}
    ost_range = {"isat_ost": 2e-6, "vlim_ost": 1.6}
    hold = {"r_switch": 2.6e3, "r_precharge": 180, "r_short": 4.6e3, "c_hold": 20e-12}
    fbamp = {}
    for step in range(4):
        fbamp[f"gain{step}"] = 10 ** (step / 40)
        fbamp[f"f_fb{step}"] = 20e6 - step * 1e6
        fbamp[f"rin_fb{step}"] = 30e3 - step * 900
    return ea, ea_range, ost, ost_range, hold, fbamp


def test_model_parameters_known_answer():
    card = model_bench.model_parameters(*block_figures())
    assert card["fp2"] == pytest.approx(100e6 / math.tan(math.radians(16)), rel=1e-9)
    assert card["gout"] == pytest.approx(1.8e-3 / 2700 - 0.5e-6, rel=1e-9)
    total = 1.8e-3 / (2 * math.pi * 100e6 * math.hypot(1, math.tan(math.radians(16))))
    assert card["cout"] == pytest.approx(total - 2.3e-12, rel=1e-9)
    assert card["f_fb"] == pytest.approx(17e6)
    assert card["gain3"] == pytest.approx(10 ** 0.075)


def test_model_parameters_phase_without_second_pole_fails():
    with pytest.raises(MeasureError):
        model_bench.model_parameters(*block_figures(phase=-85.0))


def test_model_parameters_negative_value_fails():
    figures = block_figures()
    figures[4]["c_hold"] = -1e-12
    with pytest.raises(MeasureError):
        model_bench.model_parameters(*figures)


def test_percent_error_known_answer_and_reference():
    assert model_bench.percent_error(10.5, 10.0, 0.01, "x") == pytest.approx(5.0)
    assert model_bench.percent_error(9.5, 10.0, 0.01, "x") == pytest.approx(5.0)
    # the reference is the denominator
    assert model_bench.percent_error(20.0, 10.0, 0.01, "x") == pytest.approx(100.0)
    assert model_bench.percent_error(10.0, 20.0, 0.01, "x") == pytest.approx(50.0)


def test_percent_error_signed_values():
    assert model_bench.percent_error(-90.0, -100.0, 1.0, "hold") == pytest.approx(10.0)
    assert model_bench.percent_error(90.0, -100.0, 1.0, "hold") == pytest.approx(190.0)


def test_percent_error_tiny_reference_fails():
    with pytest.raises(MeasureError):
        model_bench.percent_error(0.5, 0.2, 1.0, "hold")
    with pytest.raises(MeasureError):
        model_bench.percent_error(0.5, 0.0, 1.0, "hold")


def test_percent_error_not_a_number_fails():
    with pytest.raises(MeasureError):
        model_bench.percent_error(float("nan"), 10.0, 0.01, "x")
    with pytest.raises(MeasureError):
        model_bench.percent_error(10.0, float("inf"), 0.01, "x")


def test_wake_error_known_answer():
    assert model_bench.wake_error_pct(15.4693, 15.4208) == pytest.approx(0.3145, abs=1e-3)
    assert model_bench.wake_error_pct(15.0, 16.0) == pytest.approx(6.25)
    assert model_bench.wake_error_pct(17.0, 16.0) == pytest.approx(6.25)


def test_wake_error_factor_two_and_roles():
    assert model_bench.wake_error_pct(30.8416, 15.4208) == pytest.approx(100.0)
    assert model_bench.wake_error_pct(15.4208, 30.8416) == pytest.approx(50.0)


def sample_table(level=-0.1, tau=1.8e-6, start=4.9e-6, stop=15.9e-6, overshoot=0.0, end=20e-6, points=4000):
    """Hold pair rising exponentially through SAMPLE, held after it."""
    time = [end * index / points for index in range(points + 1)]
    samp, hold_p, hold_n = [], [], []
    for t in time:
        samp.append(1.2 if start + 1e-9 <= t <= stop else 0.0)
        x = min(max(t - start, 0.0), stop - start)
        value = level * (1 - math.exp(-x / tau)) + overshoot * x / tau * math.exp(-x / tau)
        hold_p.append(1.65 + value / 2)
        hold_n.append(1.65 - value / 2)
    return {"time": time, "v(samp)": samp, "v(ndut#holdp)": hold_p, "v(ndut#holdn)": hold_n}


def test_sample_figures_known_answer():
    figures = model_bench.sample_figures(sample_table(), *model_bench.MODEL_HOLD)
    assert figures["hold_mv"] == pytest.approx(-100 * (1 - math.exp(-11 / 1.8)), rel=1e-4)
    entry = 1 - math.exp(-11 / 1.8)
    assert figures["hold_rise_us"] == pytest.approx(-1.8 * math.log(1 - 0.9 * entry), abs=0.01)


def test_sample_figures_positive_level_and_slower_loop():
    fast = model_bench.sample_figures(sample_table(level=0.1, tau=1e-6), *model_bench.MODEL_HOLD)
    slow = model_bench.sample_figures(sample_table(level=0.1, tau=2e-6), *model_bench.MODEL_HOLD)
    assert fast["hold_mv"] == pytest.approx(100, rel=1e-3)
    assert fast["hold_rise_us"] == pytest.approx(math.log(10), abs=0.01)
    entry = 1 - math.exp(-5.5)
    assert slow["hold_mv"] == pytest.approx(100 * entry, rel=1e-3)
    assert slow["hold_rise_us"] == pytest.approx(-2 * math.log(1 - 0.9 * entry), abs=0.01)


def test_sample_figures_first_crossing_with_overshoot():
    # the overshoot crosses 90% early and comes back; the first crossing counts
    plain = model_bench.sample_figures(sample_table(level=0.1, tau=1e-6), *model_bench.MODEL_HOLD)
    ringing = model_bench.sample_figures(sample_table(level=0.1, tau=1e-6, overshoot=0.05), *model_bench.MODEL_HOLD)
    assert ringing["hold_rise_us"] < plain["hold_rise_us"]


def test_sample_figures_never_reaching_fails():
    table = sample_table(level=0.1, tau=1e-6)
    difference_zero = [1.65] * len(table["time"])
    table["v(ndut#holdp)"] = difference_zero
    table["v(ndut#holdn)"] = difference_zero
    with pytest.raises(MeasureError):
        model_bench.sample_figures(table, *model_bench.MODEL_HOLD)


def test_sample_figures_sample_not_ending_fails():
    with pytest.raises(MeasureError):
        model_bench.sample_figures(sample_table(stop=25e-6), *model_bench.MODEL_HOLD)


def test_sample_figures_missing_column_fails():
    table = sample_table()
    del table["v(samp)"]
    with pytest.raises(MeasureError):
        model_bench.sample_figures(table, *model_bench.MODEL_HOLD)


def test_sample_figures_from_the_garbled_file_fails():
    with pytest.raises(MeasureError):
        model_bench.read_table(ROOT / "tests" / "cases" / "wakeup_garbled.txt")


def wake_table(tau=0.5e-6, peak=4e-3, released=2e-6, ready=16.4e-6, end=20e-6, points=8000):
    """pd released, ready later, then an input-referred error decaying from peak."""
    table = sample_table(end=end, points=points)
    time = table["time"]
    table["v(pd)"] = [1.2 if t < released else 0.0 for t in time]
    table["v(ready)"] = [1.2 if t >= ready else 0.0 for t in time]
    table["v(pa)"] = [2 * peak * math.exp(-(t - ready) / tau) if t >= ready else 0.0 for t in time]
    return table


def test_wake_figures_settling_after_ready():
    figures = model_bench.wake_figures(wake_table(), model_bench.MODEL_HOLD)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(4), abs=0.005)
    assert figures["settle_us"] == pytest.approx(figures["wake_us"] - figures["ready_us"])
    slow = model_bench.wake_figures(wake_table(tau=1e-6), model_bench.MODEL_HOLD)
    assert slow["settle_us"] == pytest.approx(math.log(4), abs=0.005)


def wake(settle, hold_mv=-100.0, rise=3.8, wake_us=15.4):
    return {"wake_us": wake_us, "settle_us": settle, "hold_mv": hold_mv, "hold_rise_us": rise}


def test_comparison_known_answers():
    errors = model_bench.comparison(wake(1.1, -101.0, 4.18, 15.5), wake(1.0, -100.0, 3.8, 15.5))
    assert errors["settle_error_pct"] == pytest.approx(10.0)
    assert errors["hold_error_pct"] == pytest.approx(1.0)
    assert errors["hold_rise_error_pct"] == pytest.approx(10.0)
    assert errors["wake_error_pct"] == pytest.approx(0.0)


def test_comparison_hold_sign_swapped():
    errors = model_bench.comparison(wake(1.0, 100.0), wake(1.0, -100.0))
    assert errors["hold_error_pct"] == pytest.approx(200.0)


def test_comparison_tiny_references_fail():
    with pytest.raises(MeasureError):
        model_bench.comparison(wake(1.0), wake(0.001))
    with pytest.raises(MeasureError):
        model_bench.comparison(wake(1.0), wake(1.0, hold_mv=0.2))


def test_model_defaults_from_the_model():
    defaults = model_bench.model_defaults()
    assert defaults["t_bias"] == pytest.approx(50e-9)
    assert defaults["fp2"] == pytest.approx(200e6)
    assert defaults["gm"] == pytest.approx(1.8e-3)
    assert defaults["g_leak"] == pytest.approx(1e-12)
    assert defaults["r_fb_out"] == pytest.approx(10.0)


def test_model_defaults_garbled_fails(tmp_path):
    path = tmp_path / "broken.va"
    path.write_text("module m;\n    parameter real gm = 1.8q from (0:inf);\nendmodule\n")
    with pytest.raises(MeasureError):
        model_bench.model_defaults(path)
    path.write_text("module m;\nendmodule\n")
    with pytest.raises(MeasureError):
        model_bench.model_defaults(path)


def full_card():
    card = model_bench.model_parameters(*block_figures())
    card.update({"t_bias": 25e-9, "g_leak": 1.4e-13, "vlogic": 1.2})
    return card


def test_parameter_table_covers_every_parameter():
    defaults = model_bench.model_defaults()
    rows = model_bench.parameter_table(full_card(), defaults)
    assert [name for name, _, _ in rows] == list(defaults)
    sources = {name: source for name, _, source in rows}
    values = {name: value for name, value, _ in rows}
    assert sources["g_leak"].startswith("benches/cells/hold_switch.sp")
    assert sources["t_bias"].startswith("bias.sp")
    assert sources["vslope"].startswith("fixed in the model")
    assert values["g_leak"] == pytest.approx(1.4e-13)
    assert values["g_off"] == pytest.approx(1e-12)
    fixed = [name for name, _, source in rows if source.startswith("fixed")]
    assert sorted(fixed) == sorted(model_bench.FIXED)


def test_parameter_table_unlisted_parameter_fails():
    card = full_card()
    del card["g_leak"]
    with pytest.raises(MeasureError):
        model_bench.parameter_table(card, model_bench.model_defaults())


def test_parameter_table_unknown_or_sourceless_fails():
    card = full_card()
    card["g_leek"] = 1e-13
    with pytest.raises(MeasureError):
        model_bench.parameter_table(card, model_bench.model_defaults())
    sources = dict(model_bench.CARD_SOURCES)
    del sources["t_bias"]
    with pytest.raises(MeasureError):
        model_bench.parameter_table(full_card(), model_bench.model_defaults(), sources=sources)


def test_bias_time_constant():
    assert model_bench.bias_time_constant(0.117417) == pytest.approx(25.497e-9, rel=1e-4)
    with pytest.raises(MeasureError):
        model_bench.bias_time_constant(0.0)
    with pytest.raises(MeasureError):
        model_bench.bias_time_constant(-0.1)


def test_leak_conductance():
    # 0.3 V split: each node sits 0.15 V from vcm and carries half the sum
    assert model_bench.leak_conductance(0.0427429, 0.3) == pytest.approx(1.42476e-13, rel=1e-4)
    assert model_bench.leak_conductance(0.9, 0.3) == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        model_bench.leak_conductance(0.0, 0.3)
    with pytest.raises(MeasureError):
        model_bench.leak_conductance(0.04, -0.3)


def test_deck_split(tmp_path):
    assert model_bench.deck_split() == pytest.approx(0.3)
    path = tmp_path / "leak.sp"
    path.write_text("title\n.param spread = 0.3\n.end\n")
    with pytest.raises(MeasureError):
        model_bench.deck_split(path)


def test_plate_net_extracted_and_schematic(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(".subckt ea vdd vss\nX1 xnetwork_cf_p outp vss rppd l=1u w=1u\n.ends\n")
    assert model_bench.plate_net(extracted) == "xnetwork_cf_p"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt ea_network vdd cf_p\nXM1 cf_p g outp vss sg13_hv_nmos\n.ends\n"
                         ".subckt ea vdd vss\nXnetwork vdd ea_network\n.ends\n")
    assert model_bench.plate_net(schematic) == "xnetwork.cf_p"
    neither = tmp_path / "other.spice"
    neither.write_text(".subckt ea vdd vss\nX1 a b vss rppd\n.ends\n")
    with pytest.raises(MeasureError):
        model_bench.plate_net(neither)


def test_ea_deck_fills_the_plate(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(".subckt ea vdd vss\nX1 xnetwork_cf_p outp vss rppd l=1u w=1u\n.ends\n")
    deck = model_bench.ea_deck(extracted)
    assert "{plate}" not in deck
    assert "v(xsh.xea.xnetwork_cf_p)" in deck


def test_with_sample_column():
    body = "title\nwrdata wakeup.txt v(pd) v(ready)\n.end\n"
    assert "wrdata wakeup.txt v(pd) v(ready) v(xdut.samp)\n" in model_bench.with_sample_column(body)
    with pytest.raises(MeasureError):
        model_bench.with_sample_column("title\nwrdata other.txt v(pd)\n.end\n")


def deck_with_harnesses(name):
    """A deck of benches/model with the harness files of benches/model that it includes."""
    text = (model_bench.DECKS / name).read_text()
    for included in re.findall(r"^\.include\s+(benches/model/\S+)\s*$", text, re.M):
        text += (ROOT / included).read_text()
    return text


@pytest.mark.parametrize("deck, sink", [
    ("ea.sp", "ib_ota"), ("ea_range.sp", "ib_ota"),
    ("ost.sp", "ib_ost"), ("ost_range.sp", "ib_ost"), ("fbamp.sp", "ib_fbamp"),
])
def test_decks_take_ib_from_the_bias_block(deck, sink):
    text = deck_with_harnesses(deck)
    ports = ["vdd", "vcm", "ib_ota", "ib_ost", "ib_fbamp"]
    instances = re.findall(r"^X\w+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+bias_on\s*$", text, re.M | re.I)
    assert len(instances) == 1
    nodes = dict(zip(ports, instances[0]))
    assert nodes[sink] == "ib_sink"
    assert all(nodes[port] == "vdd" for port in ports[2:] if port != sink)
    assert re.search(r"^Vib\s+ib\s+ib_sink\s+0\s*$", text, re.M)
    assert not re.search(r"^(R|I)\w*\s+ib\s", text, re.M | re.I)


def test_fbamp_deck_turns_off_the_surround_sink():
    text = (model_bench.DECKS / "fbamp.sp").read_text()
    surround = (ROOT / "benches" / "blocks" / "fbamp_surround.spice").read_text()
    assert re.search(r"^Iib\s+ib\s+0\s+\{ib_ideal\}\s*$", surround, re.M)
    instances = re.findall(r"^X\w+\s.*\ssurround\s.*$", text, re.M | re.I)
    assert instances and all(re.search(r"\sib_ideal=0\s*$", line) for line in instances)


def test_bias_harness_runs_the_macro_block_powered_up():
    text = (model_bench.DECKS / "bias_harness.spice").read_text()
    assert re.search(r"^Xbias\s+vdd\s+0\s+pd_h\s+pd_hb\s+vcm\s+ib_ota\s+ib_ost\s+ib_fbamp\s+\S+\s+bias\s*$", text, re.M)
    assert re.search(r"^Vpd\s+pd_h\s+0\s+0\s*$", text, re.M)


def test_log_problem():
    assert model_bench.log_problem("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None
    assert "pseudo-transient" in model_bench.log_problem(
        "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert model_bench.log_problem("Error on line 12\n") == "ngspice failed"
    assert model_bench.log_problem("doAnalyses: TRAN:  Timestep too small\n") == "ngspice failed"
