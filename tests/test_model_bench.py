"""Tests of the model bench's measurements and timing."""

import math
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
          "r_cfon": 1.5e3, "a0_db": 20 * math.log10(2700), "ugb": 100e6, "phase_ugb": phase}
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
