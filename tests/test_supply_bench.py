"""Tests of the supply bench's sums and checks."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supply"
sys.path.insert(0, str(ROOT / "scripts"))

import supply_bench  # noqa: E402
from model_bench import figures  # noqa: E402
from wake_measure import MeasureError  # noqa: E402

VLOGIC = 1.32


def case(name):
    return (CASES / name).read_text()


def test_power_down_sums_every_source_by_magnitude():
    # The baseband pins source what the demodulator pins sink, so a signed sum
    # would nearly cancel.
    result = supply_bench.power_down_case(case("pd_high.log"), VLOGIC, "pd_high")
    assert result["supplies_ua"] == pytest.approx(0.0876, abs=1e-9)
    assert result["baseband_ua"] == pytest.approx(1.4822, abs=1e-9)
    assert result["demodulator_ua"] == pytest.approx(1.4800, abs=1e-9)
    assert result["logic_ua"] == pytest.approx(0.0045, abs=1e-9)
    assert result["vdd_ua"] == pytest.approx(0.0812, abs=1e-9)
    assert result["digital_ua"] == pytest.approx(0.0064, abs=1e-9)
    assert result["total_ua"] == pytest.approx(3.0543, abs=1e-9)
    assert result["early_ua"] == pytest.approx(3.0583, abs=1e-9)


def test_larger_case_in_either_order():
    high = {"total_ua": 0.412}
    low = {"total_ua": 0.398}
    assert supply_bench.larger_case({"high": high, "low": low}) == "high"
    assert supply_bench.larger_case({"high": low, "low": high}) == "low"
    assert supply_bench.larger_case({"low": high, "high": low}) == "low"


def test_no_case_fails():
    with pytest.raises(MeasureError):
        supply_bench.larger_case({})


@pytest.mark.parametrize("name", ["pd_missing.log", "pd_garbled.log"])
def test_bad_power_down_log_fails(name):
    with pytest.raises(MeasureError):
        supply_bench.power_down_case(case(name), VLOGIC, name)


def test_not_finite_current_fails():
    text = case("pd_high.log").replace("vfbn_ua = 0.7402", "vfbn_ua = nan")
    with pytest.raises(MeasureError):
        supply_bench.power_down_case(text, VLOGIC, "pd_nan")


def test_awake_macro_fails():
    with pytest.raises(MeasureError, match="ready"):
        supply_bench.power_down_case(case("pd_awake.log"), VLOGIC, "pd_awake")


def test_switched_supply_left_part_way_up_fails():
    text = case("pd_high.log").replace("vdd_seq_max_v = 0.0003", "vdd_seq_max_v = 0.3")
    with pytest.raises(MeasureError, match="supply"):
        supply_bench.power_down_case(text, VLOGIC, "pd_high")


def test_active_current_known_answer():
    values = figures(case("active.log"), supply_bench.ACTIVE_FIGURES, "active")
    assert supply_bench.active_current(values, 1.2) == pytest.approx(1.0973, abs=1e-9)


def test_active_current_before_ready_fails():
    values = figures(case("active.log"), supply_bench.ACTIVE_FIGURES, "active")
    values["t_ready_us"] = 17.6
    with pytest.raises(MeasureError):
        supply_bench.active_current(values, 1.2)


def test_active_log_without_ready_fails():
    text = "\n".join(line for line in case("active.log").splitlines() if not line.startswith("t_ready_us"))
    with pytest.raises(MeasureError):
        figures(text, supply_bench.ACTIVE_FIGURES, "active")


def test_power_down_deck_has_every_counted_source():
    deck = (ROOT / "benches" / "supply_pd.sp").read_text()
    sources = set(re.findall(r"^(v\w+) ", deck, re.M))
    assert sources == set(supply_bench.SOURCES)
    foreach = re.search(r"^foreach source (.+)$", deck, re.M).group(1).split()
    assert set(foreach) == set(supply_bench.SOURCES)


def test_other_corner_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="ss_cold", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "supply_bench.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert not list(tmp_path.iterdir())


class StubRunner:
    """Hands back a stored log for each power-down case."""

    def __init__(self, folder, logs):
        self.folder = folder
        self.logs = logs
        self.bodies = {}

    def run(self, name, body, required):
        self.bodies[name] = body
        (self.folder / f"{name}.log").write_text(self.logs[name])
        return {}


def test_power_down_runs_both_splits_and_prints_the_larger(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(supply_bench, "kit_cells", lambda: Path("/kit/cells.spice"))
    high = case("pd_high.log")
    low = high.replace("vinp_ua = -0.7413", "vinp_ua = 0.9413")
    runner = StubRunner(tmp_path, {"supply_pd_high": high, "supply_pd_low": low})
    supply_bench.run_power_down(runner, VLOGIC)
    printed = figures(capsys.readouterr().out, ["pd_high_ua", "pd_low_ua", "pd_ua"], "printed")
    assert printed["pd_high_ua"] == pytest.approx(3.0543, abs=1e-6)
    assert printed["pd_low_ua"] == pytest.approx(3.2543, abs=1e-6)
    assert printed["pd_ua"] == printed["pd_low_ua"]
    for name, split in (("high", 0.2), ("low", -0.2)):
        assert f".include supply_split_{name}.spice" in runner.bodies[f"supply_pd_{name}"]
        assert (tmp_path / f"supply_split_{name}.spice").read_text() == f".param split = {split}\n"
