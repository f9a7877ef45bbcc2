"""Readers behind the datasheet plots."""

import cmath
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_measure  # noqa: E402
import plot_loop_gain  # noqa: E402
import plot_offset_samples  # noqa: E402
import run_folder  # noqa: E402

OFFSET_LOG = """No. of Data Rows : 7610
pa_cal              =  2.288287e-04 from=  1.750000e-05 to=  1.850000e-05
ota_open            =  -2.189553e-01 from=  4.103890e-06 to=  4.355146e-06
residual_uv = {residual}
raw_uv = {raw}
hold_step_uv = 12.5
"""


def offset_run(tmp_path, samples, corner="tt"):
    for number, (raw, residual) in samples.items():
        folder = tmp_path / "spec" / "offset" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(OFFSET_LOG.format(raw=raw, residual=residual))
    return tmp_path


def test_offset_samples_in_order_with_raw_and_residual(tmp_path):
    run = offset_run(tmp_path, {2: (6955.13, 38.1), 1: (4379.11, 114.4), 10: (3786.2, 38.3),
                                **{number: (1000.0, 10.0) for number in range(3, 10)}})
    samples = plot_offset_samples.read_samples(run, "tt")
    assert [sample[0] for sample in samples] == list(range(1, 11))
    assert samples[0] == (1, 4379.11, 114.4)
    assert samples[1] == (2, 6955.13, 38.1)


def test_offset_sample_gap_fails(tmp_path):
    run = offset_run(tmp_path, {1: (4379.11, 114.4), 3: (1447.3, 10.8)})
    with pytest.raises(run_folder.RunError, match="numbered"):
        plot_offset_samples.read_samples(run, "tt")


def test_offset_sample_without_residual_fails(tmp_path):
    run = offset_run(tmp_path, {1: (4379.11, 114.4)})
    log = run / "spec" / "offset" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("residual_uv = 114.4\n", ""))
    with pytest.raises(run_folder.RunError, match="residual_uv"):
        plot_offset_samples.read_samples(run, "tt")


def test_no_samples_at_a_corner_fails(tmp_path):
    run = offset_run(tmp_path, {1: (4379.11, 114.4)})
    with pytest.raises(run_folder.RunError, match="ff_hot"):
        plot_offset_samples.read_samples(run, "ff_hot")


def test_figures_with_two_values_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("residual_uv = 1\nresidual_uv = 2\n")
    with pytest.raises(run_folder.RunError, match="twice"):
        run_folder.read_figures(log)


def test_return_ratio_of_a_negative_loop(tmp_path):
    # forward gain -100 with one pole at 4 kHz: the return ratio is +100 at DC and
    # crosses near 400 kHz with 90 degrees of margin
    rows = []
    for index in range(61):
        frequency = 10 ** (1 + index / 10)
        forward = -100 / (1 + 1j * frequency / 4e3)
        rows.append(f"{frequency:.6e} {forward.real:.9e} {forward.imag:.9e} 1 0")
    table_path = tmp_path / "cartesian_0.txt"
    table_path.write_text("frequency v(pa) v(pa) v(fb_in) v(fb_in)\n" + "\n".join(rows) + "\n")
    table = loop_measure.read_ac(table_path)
    ratio = plot_loop_gain.return_ratio(table)
    assert ratio[0].real == pytest.approx(100, rel=1e-3)
    phase = plot_loop_gain.phase_degrees(ratio)
    assert phase[0] == pytest.approx(math.degrees(cmath.phase(ratio[0])), abs=1e-6)
    assert phase[-1] == pytest.approx(-90, abs=1)
    crossing, margin = loop_measure.crossover(table["frequency"], ratio)
    assert crossing == pytest.approx(400e3, rel=0.02)
    assert margin == pytest.approx(90, abs=1)


def test_netlists_split_extracted_from_schematic(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name in ("ea.spice", "ost.spice", "bias.schematic.spice", "sg13g2_buf_1.schematic.spice"):
        (folder / name).write_text("*\n")
    assert run_folder.netlists(tmp_path) == (["ea", "ost"], ["bias"])
    assert run_folder.describe(tmp_path) == "extracted ea and ost, schematic bias"


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(run_folder.RunError, match="netlists"):
        run_folder.netlists(tmp_path)


def test_caption_dates_a_sim_run_by_its_values(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ea.spice").write_text("*\n")
    with pytest.raises(run_folder.RunError, match="values.csv"):
        run_folder.caption(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    os.utime(tmp_path / "spec" / "values.csv", (1797768000, 1797768000))
    assert run_folder.caption(tmp_path) == f"extracted ea\nrun {tmp_path}, 2026-12-20"
    with pytest.raises(run_folder.RunError, match="report.json"):
        run_folder.report_date(tmp_path)
