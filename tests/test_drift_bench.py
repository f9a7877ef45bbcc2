"""Tests of the drift bench's referral."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import drift_bench  # noqa: E402
import model_bench  # noqa: E402
from wake_measure import MeasureError  # noqa: E402


def test_referral_of_the_planned_network():
    assert drift_bench.referral(40e3, 40e3, 2e6) == pytest.approx(2.02, rel=1e-9)


def test_referral_follows_rin_over_rfb():
    # a swapped ratio would give 1.52 here
    assert drift_bench.referral(40e3, 20e3, 2e6) == pytest.approx(3.02, rel=1e-9)


def test_drift_of_the_planned_hold_pair():
    # 0.3 pA a node, 20 pF, k = 1/30 and 2.02 give about 202 uV over 100 ms
    drift = drift_bench.drift_uv(0.3e-12, 0.3e-12, 20e-12, 1 / 30, 2.02)
    assert drift == pytest.approx(202.0, rel=1e-6)


def test_drift_counts_both_leakages_whatever_their_signs():
    both = drift_bench.drift_uv(1e-12, -0.5e-12, 18e-12, 0.0375, 2.02)
    swapped = drift_bench.drift_uv(-0.5e-12, 1e-12, 18e-12, 0.0375, 2.02)
    assert both == pytest.approx(swapped)
    assert both == pytest.approx(1.5e-12 * 0.1 / 18e-12 * 0.0375 * 2.02 * 1e6, rel=1e-9)


def test_drift_grows_with_k_and_shrinks_with_capacitance():
    base = drift_bench.drift_uv(1e-12, 1e-12, 20e-12, 0.03, 2.02)
    assert drift_bench.drift_uv(1e-12, 1e-12, 10e-12, 0.03, 2.02) == pytest.approx(2 * base)
    assert drift_bench.drift_uv(1e-12, 1e-12, 20e-12, 0.06, 2.02) == pytest.approx(2 * base)


@pytest.mark.parametrize("c_hold, aux_ratio, gain", [(0, 0.03, 2.02), (20e-12, -0.03, 2.02), (20e-12, 0.03, 0)])
def test_drift_without_a_positive_factor_fails(c_hold, aux_ratio, gain):
    with pytest.raises(MeasureError):
        drift_bench.drift_uv(1e-12, 1e-12, c_hold, aux_ratio, gain)


def test_referral_without_a_resistor_fails():
    with pytest.raises(MeasureError):
        drift_bench.referral(40e3, 0, 2e6)


def test_stop_early_cuts_the_one_transient():
    body = "title\n.control\ntran 5n 24u uic\n.endc\n"
    assert "tran 5n 16.5u uic" in model_bench.stop_early(body, "16.5u")
    assert "24u" not in model_bench.stop_early(body, "16.5u")


@pytest.mark.parametrize("body", ["title\n.control\nop\n.endc\n", "tran 5n 1u uic\ntran 5n 2u uic\n"])
def test_stop_early_without_exactly_one_transient_fails(body):
    with pytest.raises(MeasureError):
        model_bench.stop_early(body, "16.5u")


def test_stop_early_on_the_wakeup_bench():
    body = (ROOT / "benches" / "wakeup.sp").read_text()
    assert "tran 5n 16.5u uic" in model_bench.stop_early(body, drift_bench.WAKE_STOP)
