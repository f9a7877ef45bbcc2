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


def test_point_from_post_log():
    point = offset_range.read_point(CASES / "tt_added_offset_0.01")
    assert point["residual_uv"] == pytest.approx(37.6494)
    assert point["wake_us"] == pytest.approx(15.7027)
    assert point["ready_us"] == pytest.approx(14.4029)
    assert point["keyup_peak_mv"] == pytest.approx(10.2424)
    assert point["wake_lower_bound"] is False
    assert point["hold_mv"] == pytest.approx(-248.9)
    assert offset_range.passes(point, LIMIT)


def test_point_beyond_the_edge_fails_with_wake_as_lower_bound():
    point = offset_range.read_point(CASES / "tt_added_offset_-0.03")
    assert point["residual_uv"] == pytest.approx(1834.5)
    assert point["wake_lower_bound"] is True
    assert point["hold_mv"] == pytest.approx(1638.2)
    assert not offset_range.passes(point, LIMIT)


def test_failed_run_is_a_failure_with_its_reason():
    point = offset_range.read_point(CASES / "tt_added_offset_-0.04")
    assert "Timestep too small" in point["error"]
    assert not offset_range.passes(point, LIMIT)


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
    assert not offset_range.passes(point, LIMIT)


def test_run_folder_found_for_each_sign(tmp_path):
    wakeup = tmp_path / "spec" / "wakeup"
    for name in ("tt_added_offset_0.01", "tt_added_offset_-0.01", "tt_added_offset_-0.011"):
        (wakeup / name).mkdir(parents=True)
    assert offset_range.find_run(tmp_path, "tt", -0.01).name == "tt_added_offset_-0.01"
    assert offset_range.find_run(tmp_path, "tt", 0.01).name == "tt_added_offset_0.01"
    with pytest.raises(offset_range.SweepError, match="0.015"):
        offset_range.find_run(tmp_path, "tt", 0.015)


def fake_bench(positive_edge, negative_edge, failing=()):
    """A bench whose residual leaves its limit past a known total source offset on each side."""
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
                              "keyup_peak_mv": 4.0, "hold_mv": 500.0, "wake_lower_bound": not inside}
        return points
    return run, calls


@pytest.mark.parametrize("positive_edge, negative_edge", [(33.4e-3, -27.1e-3), (21.6e-3, -38.2e-3)])
def test_sweep_finds_unequal_edges(positive_edge, negative_edge):
    run, calls = fake_bench(positive_edge, negative_edge)
    tried = offset_range.sweep(run, LIMIT)
    good, bad = offset_range.edge(tried, 1, LIMIT)
    assert good < positive_edge - offset_range.SOURCE_OWN < bad
    assert bad - good == pytest.approx(1e-3)
    good, bad = offset_range.edge(tried, -1, LIMIT)
    assert good < -(negative_edge - offset_range.SOURCE_OWN) < bad
    assert bad - good == pytest.approx(1e-3)
    assert all(len(offsets) <= 2 for offsets in calls)
    print(f"{len(tried)} points in {len(calls)} rounds")


def test_failed_run_counts_as_the_edge():
    run, _ = fake_bench(50e-3, -50e-3, failing=[0.025])
    tried = offset_range.sweep(run, LIMIT)
    good, bad = offset_range.edge(tried, 1, LIMIT)
    assert (good, bad) == (pytest.approx(0.024), pytest.approx(0.025))
    page = offset_range.report(tried, LIMIT, 20.0, {
        "corner": "tt", "netlists": "extracted ea", "command": "signoff sim", "rounds": 1,
        "minutes": 1.0, "jobs": 2, "date": "2026-12-20", "out": "build/runs/offset_range"})
    assert "| +25.0 | +27.0 | | | | | | run failed: Timestep too small |" in page


def test_sweep_is_bounded():
    run, _ = fake_bench(1.0, -1.0)
    tried = offset_range.sweep(run, LIMIT)
    assert max(abs(offset) for offset in tried) <= offset_range.MAX_OFFSET + 1e-9
    page = offset_range.report(tried, LIMIT, 20.0, {
        "corner": "tt", "netlists": "extracted ea", "command": "signoff sim", "rounds": 1,
        "minutes": 1.0, "jobs": 2, "date": "2026-12-20", "out": "build/runs/offset_range"})
    assert "no point failed, up to +100.0 mV added" in page


def test_limits_from_the_limits_file(tmp_path):
    assert offset_range.limits(ROOT / "signoff" / "emmloop.limits.toml") == (1000, 20)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "wake"\nmax = 20\n')
    with pytest.raises(offset_range.SweepError, match="main_tt"):
        offset_range.limits(broken)


def kept_sweep(tmp_path):
    out = tmp_path / "sweep"
    wakeup = out / "round_01" / "spec" / "wakeup"
    for name in ("tt_added_offset_0.01", "tt_added_offset_-0.03"):
        shutil.copytree(CASES / name, wakeup / name)
        (wakeup / name / "run.sp").write_text("deck\n")
    netlists = out / "round_01" / "netlists"
    netlists.mkdir()
    (netlists / "ea.spice").write_text("*\n")
    (netlists / "bias.schematic.spice").write_text("*\n")
    return out


def test_page_written_again_from_kept_runs(tmp_path):
    out = kept_sweep(tmp_path)
    page = tmp_path / "offset_range.md"
    assert offset_range.main(["--report-only", "--out", str(out), "--output", str(page),
                              "--limits", str(ROOT / "signoff" / "emmloop.limits.toml")]) == 0
    text = page.read_text()
    print(text)
    assert "| +10.0 | +12.0 | 37.6 | 15.70 | 14.40 | 10.24 | -249 | pass |" in text
    assert "| -30.0 | -28.0 | 1834.5 | > 21.60 | 14.40 | 12.50 | 1638 | fail |" in text
    assert "extracted ea, schematic bias" in text
    assert "falls short of it on both sides" in text


def test_same_offset_twice_fails(tmp_path):
    out = kept_sweep(tmp_path)
    shutil.copytree(out / "round_01", out / "round_02")
    with pytest.raises(offset_range.SweepError, match="twice"):
        offset_range.collect(out, "tt")
