"""Flow report reading against reports with known answers."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    return blocks[0] + "".join(reversed(blocks[1:]))


def run_folder(tmp_path, **replaced):
    """Reports, logs and results of a clean run, with any file replaced by a case."""
    files = {
        "reports/6_corner_slack.rpt": "corner_slack_met.rpt",
        "reports/6_drc.lyrdb": "drc_mixed.lyrdb",
        "logs/5_2_route.json": "route_metrics.json",
        "results/6_final.sdc": "final_derated.sdc",
    }
    files.update(replaced)
    for target, source in files.items():
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        if source is not None:
            shutil.copy(CASES / source, path)
    return tmp_path / "reports", tmp_path / "logs", tmp_path / "results"


def test_known_slacks():
    text = case("corner_slack_met.rpt")
    assert flow_run.worst_slack(text, "max", "slow") == pytest.approx(77.9312, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "fast") == pytest.approx(0.1146, abs=1e-6)


def test_worst_of_several_in_either_order():
    text = reversed_paths(case("corner_slack_met.rpt"))
    assert text != case("corner_slack_met.rpt")
    assert flow_run.worst_slack(text, "max", "slow") == pytest.approx(77.9312, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "fast") == pytest.approx(0.1146, abs=1e-6)


def test_other_corner_is_not_judged():
    # the fast setup path (76.5) and the slow hold path (0.05) are smaller but not judged
    text = case("corner_slack_met.rpt")
    assert flow_run.worst_slack(text, "max", "fast") == pytest.approx(76.5, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "slow") == pytest.approx(0.05, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = case("corner_slack_violated.rpt")
    assert flow_run.worst_slack(text, "max", "slow") == pytest.approx(-1.25, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "fast") == pytest.approx(-0.032, abs=1e-6)


def test_missing_corner_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(case("corner_slack_violated.rpt"), "max", "fast")


def test_garbled_slack_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(case("corner_slack_garbled.rpt"), "max", "slow")


def test_truncated_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(case("corner_slack_truncated.rpt"), "min", "fast")


def test_empty_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack("No paths found.\n", "max", "slow")


def test_drc_counts_all_but_density():
    assert flow_run.drc_items(case("drc_mixed.lyrdb")) == (2, 2)


def test_truncated_drc_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_items(case("drc_truncated.lyrdb"))


def test_route_counts():
    assert flow_run.route_metrics(case("route_metrics.json")) == {"routing": 3, "antenna": 2}


def test_route_metrics_without_antenna_count_fail():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_metrics(case("route_metrics_no_antenna.json"))


def test_derates_read():
    assert flow_run.derates(case("final_derated.sdc")) == {"early": 0.95, "late": 1.05}


def test_figures_of_a_run(tmp_path):
    figures = flow_run.figures(*run_folder(tmp_path))
    assert figures == {
        "violations": 3 + 2 + 2,
        "setup_slack_ns": pytest.approx(77.9312, abs=1e-6),
        "hold_slack_ns": pytest.approx(0.1146, abs=1e-6),
    }


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "reports/6_drc.lyrdb",
                                     "logs/5_2_route.json", "results/6_final.sdc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(*run_folder(tmp_path, **{missing: None}))


def test_missing_derate_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(*run_folder(tmp_path, **{"results/6_final.sdc": "final_late_only.sdc"}))


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow_run.main(["--run-dir", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out
