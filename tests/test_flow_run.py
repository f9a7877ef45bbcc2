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


def swapped_corners(text):
    return text.replace("Corner: slow", "Corner: FAST").replace("Corner: fast", "Corner: slow") \
        .replace("Corner: FAST", "Corner: fast")


DRC_REPORT = "reports/kit_drc/6_final_sequencer_full.lyrdb"


def run_folder(tmp_path, texts=None, **replaced):
    """Reports, logs and results of a clean run, with any file replaced by a case or a text."""
    files = {
        "reports/6_corner_slack.rpt": "corner_slack_met.rpt",
        DRC_REPORT: "drc_kit.lyrdb",
        "logs/5_2_route.json": "route_metrics.json",
        "results/6_final.sdc": "final_derated.sdc",
    }
    files.update(replaced)
    for target, source in files.items():
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        if source is not None:
            shutil.copy(CASES / source, path)
    for target, text in (texts or {}).items():
        (tmp_path / target).write_text(text)
    return tmp_path / "reports", tmp_path / "logs", tmp_path / "results"


MET = {
    "violations": 3 + 2 + 3,
    "drc_violations": 3,
    "setup_slack_ns": pytest.approx(77.9312, abs=1e-6),
    "setup_slack_fast_ns": pytest.approx(76.5, abs=1e-6),
    "hold_slack_slow_ns": pytest.approx(0.05, abs=1e-6),
    "hold_slack_ns": pytest.approx(0.1146, abs=1e-6),
}


def test_known_slacks():
    text = case("corner_slack_met.rpt")
    assert flow_run.worst_slack(text, "max", "slow") == pytest.approx(77.9312, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "fast") == pytest.approx(0.1146, abs=1e-6)


def test_worst_of_several_in_either_order():
    text = reversed_paths(case("corner_slack_met.rpt"))
    assert text != case("corner_slack_met.rpt")
    assert flow_run.worst_slack(text, "max", "slow") == pytest.approx(77.9312, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "fast") == pytest.approx(0.1146, abs=1e-6)


def test_each_corner_keeps_its_own_paths():
    text = case("corner_slack_met.rpt")
    assert flow_run.worst_slack(text, "max", "fast") == pytest.approx(76.5, abs=1e-6)
    assert flow_run.worst_slack(text, "min", "slow") == pytest.approx(0.05, abs=1e-6)

    swapped = swapped_corners(text)
    assert flow_run.worst_slack(swapped, "max", "slow") == pytest.approx(76.5, abs=1e-6)
    assert flow_run.worst_slack(swapped, "max", "fast") == pytest.approx(77.9312, abs=1e-6)
    assert flow_run.worst_slack(swapped, "min", "slow") == pytest.approx(0.1146, abs=1e-6)
    assert flow_run.worst_slack(swapped, "min", "fast") == pytest.approx(0.05, abs=1e-6)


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


def test_drc_counts_all_but_global_density():
    # the slit density rule is local to a wide plate, so it counts
    assert flow_run.drc_items(case("drc_kit.lyrdb")) == (3, 2)


def test_truncated_drc_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_items(case("drc_truncated.lyrdb"))


@pytest.mark.parametrize("rule", sorted(flow_run.DECK_RULES.values()))
def test_drc_report_without_a_deck_fails(rule):
    text = case("drc_kit.lyrdb")
    cut = text.replace(f"<name>{rule}</name>", "<name>other</name>")
    assert cut != text
    with pytest.raises(flow_run.FlowError, match=rule):
        flow_run.drc_items(cut)


def test_drc_item_of_unknown_rule_fails():
    text = case("drc_kit.lyrdb").replace("<category>'Slt.i_M1'</category>", "<category>'M9.z'</category>")
    with pytest.raises(flow_run.FlowError, match="M9.z"):
        flow_run.drc_items(text)


def test_route_counts():
    assert flow_run.route_metrics(case("route_metrics.json")) == {"routing": 3, "antenna": 2}


def test_route_metrics_without_antenna_count_fail():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_metrics(case("route_metrics_no_antenna.json"))


def test_derates_read():
    assert flow_run.derates(case("final_derated.sdc")) == {"early": 0.95, "late": 1.05}


def test_figures_of_a_run(tmp_path):
    assert flow_run.figures(*run_folder(tmp_path)) == MET


def test_figures_follow_the_corner_labels(tmp_path):
    swapped = swapped_corners(case("corner_slack_met.rpt"))
    figures = flow_run.figures(*run_folder(tmp_path, texts={"reports/6_corner_slack.rpt": swapped}))
    assert figures == {
        **MET,
        "setup_slack_ns": pytest.approx(76.5, abs=1e-6),
        "setup_slack_fast_ns": pytest.approx(77.9312, abs=1e-6),
        "hold_slack_slow_ns": pytest.approx(0.1146, abs=1e-6),
        "hold_slack_ns": pytest.approx(0.05, abs=1e-6),
    }


def test_figures_keep_a_negative_slow_hold(tmp_path):
    text = case("corner_slack_met.rpt").replace("0.0500   slack (MET)", "-0.0500   slack (VIOLATED)")
    figures = flow_run.figures(*run_folder(tmp_path, texts={"reports/6_corner_slack.rpt": text}))
    assert figures == {**MET, "hold_slack_slow_ns": pytest.approx(-0.05, abs=1e-6)}


def test_figures_without_a_corner_section_fail(tmp_path):
    # the violated case has no fast setup and no slow hold path
    with pytest.raises(flow_run.FlowError, match="max path at corner fast"):
        flow_run.figures(*run_folder(tmp_path, **{"reports/6_corner_slack.rpt": "corner_slack_violated.rpt"}))


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", DRC_REPORT,
                                     "logs/5_2_route.json", "results/6_final.sdc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(*run_folder(tmp_path, **{missing: None}))


def test_missing_derate_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(*run_folder(tmp_path, **{"results/6_final.sdc": "final_late_only.sdc"}))


def test_missing_drc_runner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow_run.FlowError, match="no DRC runner"):
        flow_run.run_drc(tmp_path / "6_final.gds", tmp_path / "drc", tmp_path / "drc.log")


@pytest.mark.parametrize("code, fails", [(0, False), (1, False), (2, True), (-6, True)])
def test_drc_runner_exit_codes(tmp_path, monkeypatch, code, fails):
    # exit 1 only means markers were found, which the report then counts
    runner = tmp_path / "kit" / flow_run.KIT_DRC
    runner.parent.mkdir(parents=True)
    kill = "import os, signal; os.kill(os.getpid(), signal.SIGABRT)"
    runner.write_text(kill if code < 0 else f"raise SystemExit({code})\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    arguments = (tmp_path / "6_final.gds", tmp_path / "drc", tmp_path / "drc.log")
    if fails:
        with pytest.raises(flow_run.FlowError, match="kit DRC exited"):
            flow_run.run_drc(*arguments)
    else:
        flow_run.run_drc(*arguments)
        assert (tmp_path / "drc").is_dir()


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow_run.main(["--run-dir", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out
