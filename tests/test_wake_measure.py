"""Wake-up measurement against waveforms with known answers."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wake_measure  # noqa: E402


def waveform(pa_of_time, t_released=2e-6, t_ready=16.4e-6, t_end=24e-6, step=5e-9, pd_level=1.2):
    """Table with pd rising at 5 ns and falling at t_released, ready rising at t_ready."""
    table = {"time": [], "v(pd)": [], "v(ready)": [], "v(pa)": []}
    count = int(round(t_end / step))
    for index in range(count + 1):
        time = index * step
        pd = pd_level if 5e-9 < time < t_released else 0.0
        ready = pd_level if time > t_ready else 0.0
        table["time"].append(time)
        table["v(pd)"].append(pd)
        table["v(ready)"].append(ready)
        table["v(pa)"].append(pa_of_time(time, t_ready))
    return table


def decaying(start, tau, floor):
    def pa(time, t_ready):
        if time < t_ready:
            return 0.0
        return floor + start * math.exp(-(time - t_ready) / tau)
    return pa


def test_known_decay():
    # 20 mV at the amplifier output is 10 mV at the input, down to 1 mV after tau * ln(10)
    figures = wake_measure.measure(waveform(decaying(20e-3, 0.5e-6, 0.4e-3)))
    expected = 16.4 - 2.0 + 0.5 * math.log((20e-3) / (2e-3 - 0.4e-3))
    assert figures["wake_us"] == pytest.approx(expected, abs=0.01)
    assert figures["ready_us"] == pytest.approx(14.4, abs=0.01)
    assert figures["residual_uv"] == pytest.approx(200.0, rel=0.01)


def test_keyup_peak_after_ready_only():
    # a 30 mV pulse before ready is muted output and does not count; 9 mV after ready is 4.5 mV at the input
    def pa(time, t_ready):
        if 3e-6 < time < 4e-6:
            return 30e-3
        if t_ready + 0.2e-6 < time < t_ready + 0.4e-6:
            return -9e-3
        return 0.1e-3
    figures = wake_measure.measure(waveform(pa))
    assert figures["keyup_peak_mv"] == pytest.approx(4.5, rel=0.01)


def test_keyup_peak_takes_the_larger_of_two():
    def pa_first_larger(time, t_ready):
        if t_ready + 0.2e-6 < time < t_ready + 0.4e-6:
            return 8e-3
        if t_ready + 1.0e-6 < time < t_ready + 1.2e-6:
            return -4e-3
        return 0.0
    def pa_second_larger(time, t_ready):
        if t_ready + 0.2e-6 < time < t_ready + 0.4e-6:
            return 4e-3
        if t_ready + 1.0e-6 < time < t_ready + 1.2e-6:
            return -8e-3
        return 0.0
    assert wake_measure.measure(waveform(pa_first_larger))["keyup_peak_mv"] == pytest.approx(4.0, rel=0.01)
    assert wake_measure.measure(waveform(pa_second_larger))["keyup_peak_mv"] == pytest.approx(4.0, rel=0.01)


def test_negative_offset_counts_the_same():
    positive = wake_measure.measure(waveform(decaying(20e-3, 0.5e-6, 0.4e-3)))
    negative = wake_measure.measure(waveform(decaying(-20e-3, 0.5e-6, -0.4e-3)))
    assert negative["wake_us"] == pytest.approx(positive["wake_us"], abs=0.01)
    assert negative["residual_uv"] == pytest.approx(positive["residual_uv"], rel=1e-6)


def test_ready_later_than_settling():
    # an error that is gone before ready leaves the wake time at ready
    def pa(time, t_ready):
        return 10e-3 if 3e-6 < time < 4e-6 else 0.1e-3
    figures = wake_measure.measure(waveform(pa))
    assert figures["wake_us"] == pytest.approx(14.4, abs=0.01)


def test_settling_later_than_ready():
    def pa(time, t_ready):
        return 10e-3 if t_ready < time < 19e-6 else 0.1e-3
    figures = wake_measure.measure(waveform(pa))
    assert figures["wake_us"] == pytest.approx(17.0, abs=0.01)


def test_released_on_falling_edge_of_pd():
    figures = wake_measure.measure(waveform(decaying(0.0, 1e-6, 0.0), t_released=3e-6))
    assert figures["ready_us"] == pytest.approx(13.4, abs=0.01)


def test_unsettled_run_gives_a_failing_lower_bound():
    figures = wake_measure.measure(waveform(decaying(20e-3, 0.5e-6, 4e-3)))
    assert figures["residual_uv"] == pytest.approx(2000.0, rel=0.01)
    assert figures["wake_us"] == pytest.approx(22.0, abs=0.01)


def test_missing_ready_fails():
    table = waveform(decaying(20e-3, 0.5e-6, 0.4e-3), t_ready=30e-6)
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.measure(table)


def test_missing_column_fails():
    table = waveform(decaying(20e-3, 0.5e-6, 0.4e-3))
    del table["v(pa)"]
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.measure(table)


def test_garbled_file_fails():
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.read_table(ROOT / "tests" / "cases" / "wakeup_garbled.txt")


def test_missing_file_exits_nonzero(tmp_path):
    assert wake_measure.main([str(tmp_path / "absent.txt")]) == 1


def test_round_trip_through_a_file(tmp_path):
    table = waveform(decaying(20e-3, 0.5e-6, 0.4e-3), step=20e-9)
    path = tmp_path / "wakeup.txt"
    names = list(table)
    rows = [" ".join(names)]
    for index in range(len(table["time"])):
        rows.append(" ".join(f"{table[name][index]:.9e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
    assert wake_measure.main([str(path)]) == 0
