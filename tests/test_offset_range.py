"""Offset-range sweep: run logs and edge search with known answers."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_range  # noqa: E402
import run_folder  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_range"
LIMIT = 1000.0
BOUNDS = offset_range.Limits(LIMIT, 1.0, 300.0)


def test_point_from_post_log():
    point = offset_range.read_point(CASES / "tt_added_offset_0.01")
    assert point["residual_uv"] == pytest.approx(37.6494)
    assert point["wake_us"] == pytest.approx(15.7027)
    assert point["ready_us"] == pytest.approx(14.4029)
    assert point["keyup_peak_mv"] == pytest.approx(10.2424)
    assert point["wake_lower_bound"] is False
    assert point["hold_mv"] == pytest.approx(-248.9)
    assert BOUNDS.null(point)
    assert not BOUNDS.full(point)


def test_point_beyond_the_edge_fails_with_wake_as_lower_bound():
    point = offset_range.read_point(CASES / "tt_added_offset_-0.03")
    assert point["residual_uv"] == pytest.approx(1834.5)
    assert point["wake_lower_bound"] is True
    assert point["hold_mv"] == pytest.approx(1638.2)
    assert not BOUNDS.null(point)


def test_failed_run_is_a_failure_with_its_reason():
    point = offset_range.read_point(CASES / "tt_added_offset_-0.04")
    assert "Timestep too small" in point["error"]
    assert not BOUNDS.null(point)


def test_garbled_figure_stops_the_sweep():
    with pytest.raises(run_folder.RunError, match="residual_uv"):
        offset_range.read_point(CASES / "tt_added_offset_0.035")


def test_missing_waveform_stops_the_sweep(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "tt_added_offset_0.01", folder)
    (folder / "wakeup.txt").unlink()
    with pytest.raises(OSError):
        offset_range.read_point(folder)


def test_missing_figure_is_a_failure(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "post.log").write_text("wake_us = 15.4\nready_us = 14.4\nkeyup_peak_mv = 3.9\n")
    point = offset_range.read_point(folder)
    assert "residual_uv" in point["error"]
    assert not BOUNDS.null(point)


def test_run_folder_found_for_each_sign(tmp_path):
    wakeup = tmp_path / "spec" / "wakeup"
    for name in ("tt_added_offset_0.01", "tt_added_offset_-0.01", "tt_added_offset_-0.011"):
        (wakeup / name).mkdir(parents=True)
    assert offset_range.find_run(tmp_path, "tt", -0.01).name == "tt_added_offset_-0.01"
    assert offset_range.find_run(tmp_path, "tt", 0.01).name == "tt_added_offset_0.01"
    with pytest.raises(offset_range.SweepError, match="0.015"):
        offset_range.find_run(tmp_path, "tt", 0.015)


def fake_bench(positive_edge, negative_edge, split_per_volt=11.7, failing=()):
    """A bench whose residual leaves its limit past a known total source offset on each side.

    The hold pair's split grows with the source offset, so that every row
    holds only over a narrower range.
    """
    calls = []

    def run(offsets, round_number):
        calls.append(offsets)
        points = {}
        for offset in offsets:
            total = offset_range.SOURCE_OWN + offset
            if any(abs(offset - bad) < 1e-9 for bad in failing):
                points[offset] = {"error": "Timestep too small"}
                continue
            inside = negative_edge < total < positive_edge
            points[offset] = {"residual_uv": 30.0 if inside else 2500.0, "wake_us": 15.5, "ready_us": 14.4,
                              "keyup_peak_mv": 0.4, "hold_mv": -1e3 * split_per_volt * total,
                              "wake_lower_bound": not inside}
        return points
    return run, calls


def check_edge(tried, sign, holds, edge_at):
    good, bad = offset_range.edge(tried, sign, holds)
    assert good < sign * (edge_at - offset_range.SOURCE_OWN) < bad
    assert bad - good == pytest.approx(1e-3)


@pytest.mark.parametrize("positive_edge, negative_edge", [(43.4e-3, -37.1e-3), (31.6e-3, -48.2e-3)])
def test_sweep_finds_unequal_edges_of_both_ranges(positive_edge, negative_edge):
    run, calls = fake_bench(positive_edge, negative_edge)
    tried = offset_range.sweep(run, BOUNDS, per_sign=2)
    check_edge(tried, 1, BOUNDS.null, positive_edge)
    check_edge(tried, -1, BOUNDS.null, negative_edge)
    # the split reaches 300 mV at 25.6 mV at the source, on both sides
    check_edge(tried, 1, BOUNDS.full, 0.3 / 11.7)
    check_edge(tried, -1, BOUNDS.full, -0.3 / 11.7)
    assert all(len(offsets) <= 4 for offsets in calls)
    print(f"{len(tried)} points in {len(calls)} rounds")


def test_key_up_limits_the_full_range_alone():
    points = {0.01: {"residual_uv": 30.0, "keyup_peak_mv": 1.5, "hold_mv": 10.0}}
    assert BOUNDS.null(points[0.01])
    assert not BOUNDS.full(points[0.01])


def test_hold_split_counts_in_either_sign():
    point = {"residual_uv": 30.0, "keyup_peak_mv": 0.5, "hold_mv": -301.0}
    assert not BOUNDS.full(point)
    point["hold_mv"] = 301.0
    assert not BOUNDS.full(point)
    point["hold_mv"] = -299.0
    assert BOUNDS.full(point)


def test_failed_run_counts_as_the_edge():
    run, _ = fake_bench(60e-3, -60e-3, split_per_volt=1.0, failing=[0.03])
    tried = offset_range.sweep(run, BOUNDS)
    good, bad = offset_range.edge(tried, 1, BOUNDS.null)
    assert (good, bad) == (pytest.approx(0.029), pytest.approx(0.03))
    page = offset_range.report({"tt": (tried, CONTEXT)}, BOUNDS, 20.0, "signoff sim", "build/runs/offset_range")
    assert "| +30.0 | +32.0 | | | | | | run failed: Timestep too small | fail |" in page


def test_sweep_is_bounded():
    run, _ = fake_bench(1.0, -1.0, split_per_volt=0.0)
    tried = offset_range.sweep(run, BOUNDS)
    assert max(abs(offset) for offset in tried) <= offset_range.MAX_OFFSET + 1e-9
    page = offset_range.report({"tt": (tried, CONTEXT)}, BOUNDS, 20.0, "signoff sim", "build/runs/offset_range")
    assert "the null held at every point, up to +100.0 mV added" in page
    assert "no failure found on the positive and negative side" in page


def test_ranges_per_corner_in_the_table():
    run, _ = fake_bench(43.4e-3, -37.1e-3)
    tried = offset_range.sweep(run, BOUNDS)
    page = offset_range.report({"ss_cold": (tried, dict(CONTEXT, corner="ss_cold"))}, BOUNDS, 20.0,
                               "signoff sim", "build/runs/offset_range")
    print(page)
    assert "| ss_cold | -25.0 to +25.0 mV | -37.0 to +43.0 mV |" in page
    assert "## ss_cold" in page


def test_limits_from_the_limits_file_and_the_configuration(tmp_path):
    found = offset_range.limits(ROOT / "signoff" / "emmloop.limits.toml", ROOT / "signoff" / "emmloop.toml")
    assert found == {"residual_uv": 1000, "wake_us": 20, "keyup_peak_mv": 1}
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "wake"\nmax = 20\n')
    with pytest.raises(offset_range.SweepError, match="main_tt"):
        offset_range.limits(broken)
    with pytest.raises(offset_range.SweepError, match="keyup"):
        offset_range.limits(ROOT / "signoff" / "emmloop.limits.toml", broken)


CONTEXT = {"corner": "tt", "netlists": "extracted ea", "rounds": 1, "runs": 2, "minutes": 1.0, "jobs": 4,
           "date": "2026-12-20"}


def kept_sweep(tmp_path):
    out = tmp_path / "sweep"
    wakeup = out / "tt" / "round_01" / "spec" / "wakeup"
    for name in ("tt_added_offset_0.01", "tt_added_offset_-0.03"):
        shutil.copytree(CASES / name, wakeup / name)
        (wakeup / name / "run.sp").write_text("deck\n")
    netlists = out / "tt" / "round_01" / "netlists"
    netlists.mkdir()
    (netlists / "ea.spice").write_text("*\n")
    (netlists / "bias.schematic.spice").write_text("*\n")
    return out


def test_page_written_again_from_kept_runs(tmp_path):
    out = kept_sweep(tmp_path)
    page = tmp_path / "offset_range.md"
    assert offset_range.main(["--report-only", "--out", str(out), "--output", str(page), "--corners", "tt",
                              "--limits", str(ROOT / "signoff" / "emmloop.limits.toml")]) == 0
    text = page.read_text()
    print(text)
    assert "| +10.0 | +12.0 | 37.6 | 15.70 | 14.40 | 10.24 | -249 | pass | fail |" in text
    assert "| -30.0 | -28.0 | 1834.5 | > 21.60 | 14.40 | 12.50 | 1638 | fail | fail |" in text
    assert "extracted ea, schematic bias" in text
    assert "| tt | no passing point on one side | no passing point on one side |" in text


def test_same_offset_twice_fails(tmp_path):
    out = kept_sweep(tmp_path)
    shutil.copytree(out / "tt" / "round_01", out / "tt" / "round_02")
    with pytest.raises(offset_range.SweepError, match="twice"):
        offset_range.collect(out / "tt", "tt")
