"""Loop measurement against loops with known answers."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_measure  # noqa: E402

FREQUENCY = [10 ** (1 + index / 50) for index in range(401)]


def integrator_with_pole(unity, pole, sign=1):
    """Return ratio (unity / jf) / (1 + jf / pole), and its exact crossover and margin."""
    values = [sign * (unity / (1j * f)) / (1 + 1j * f / pole) for f in FREQUENCY]
    square = (-1 + math.sqrt(1 + 4 * unity ** 2 / pole ** 2)) * pole ** 2 / 2
    crossing = math.sqrt(square)
    margin = 90 - math.degrees(math.atan(crossing / pole))
    return values, crossing, margin


def test_tian_recovers_a_loaded_loop():
    # source -gain*v(x) behind source_impedance, load_impedance at x: loop gain gain*ZL/(ZS+ZL)
    gain, source_impedance = 100.0, 1e3
    load_side, source_side, probe, exact = [], [], [], []
    for f in FREQUENCY:
        load_impedance = 1 / (1e-3 + 2j * math.pi * f * 1e-9)
        voltage_ratio = gain + source_impedance / load_impedance
        current_ratio = (1 + gain) * load_impedance / source_impedance
        load_side.append(1.0)
        source_side.append(-voltage_ratio)
        probe.append(-1 / (1 + current_ratio))
        exact.append(gain * load_impedance / (source_impedance + load_impedance))
    result = loop_measure.tian((load_side, source_side), probe)
    for got, want in zip(result, exact):
        assert abs(got - want) <= 1e-9 * abs(want)


def test_crossover_and_margin():
    values, crossing, margin = integrator_with_pole(1e6, 3e6)
    found_crossing, found_margin = loop_measure.crossover(FREQUENCY, values)
    assert found_crossing == pytest.approx(crossing, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_margin_falls_with_a_closer_pole():
    _, _, wide = integrator_with_pole(1e6, 10e6)
    _, _, narrow = integrator_with_pole(1e6, 0.5e6)
    assert loop_measure.crossover(FREQUENCY, integrator_with_pole(1e6, 10e6)[0])[1] == pytest.approx(wide, abs=0.5)
    assert loop_measure.crossover(FREQUENCY, integrator_with_pole(1e6, 0.5e6)[0])[1] == pytest.approx(narrow, abs=0.5)
    assert narrow < wide


def test_positive_loop_has_no_margin():
    values, _, _ = integrator_with_pole(1e6, 3e6, sign=-1)
    assert loop_measure.crossover(FREQUENCY, values)[1] <= 0


def test_gain_below_one_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.crossover(FREQUENCY, [0.5 / (1 + 1j * f / 1e3) for f in FREQUENCY])


def lossy_integrator(pole):
    """Cartesian-like return ratio: 100 at DC, a 4 kHz corner, then a pole."""
    return [100 / (1 + 1j * f / 4e3) / (1 + 1j * f / pole) for f in FREQUENCY]


def write_table(path, columns):
    names = list(columns)
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    rows = [" ".join(header)]
    for index, f in enumerate(FREQUENCY):
        fields = [f"{f:.9e}"]
        for name in names:
            value = columns[name][index]
            fields += [f"{value.real:.12e}", f"{value.imag:.12e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def ideal_break(load_p, load_n, source_p, source_n, probe_p, probe_n, ratio):
    """Voltage and current columns of a break whose source side is ideal, so that the return ratio is exact."""
    count = len(ratio)
    if probe_n is None:
        return {load_p: [1.0] * count, source_p: [-r for r in ratio]}, {probe_p: [-1e-12] * count}
    voltage = {source_p: [-r / 2 for r in ratio], source_n: [r / 2 for r in ratio],
               load_p: [0.5] * count, load_n: [-0.5] * count}
    return voltage, {probe_p: [-1e-12] * count, probe_n: [1e-12] * count}


def write_state(folder, runs, *breaks):
    """One voltage and one current table for the breaks injected in the same runs."""
    voltage, current = {}, {}
    for voltage_columns, current_columns in breaks:
        voltage.update(voltage_columns)
        current.update(current_columns)
    write_table(folder / f"{runs}_voltage.txt", voltage)
    write_table(folder / f"{runs}_current.txt", current)


def common_mode_break(name, pole):
    ratio, _, _ = integrator_with_pole(5e6, pole)
    return ideal_break(f"v({name[:3]}_cmfb_in)", None, f"v({name[:3]}_cmfb_out)", None, f"i(v{name})", None, ratio)


def sample_break():
    sample, _, _ = integrator_with_pole(100e3, 1e6)
    return ideal_break("v(sense_p)", "v(sense_n)", "v(outp)", "v(outn)", "i(vsample_p)", "i(vsample_n)", sample)


SETTLE_NODES = ["v(xcore.hold_p)", "v(xcore.hold_n)", "v(xcore.vcm)", "v(outp)"]
POINTS = {"close": ("point_close_early.txt", "point_close_late.txt"),
          "sample": ("point_sample_early.txt", "point_sample_late.txt")}


def write_point(path, values):
    """An operating point as ngspice's print writes it."""
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in zip(SETTLE_NODES, values)))


def write_settle(folder, state, moves, start=(1.64, 1.66, 1.65, 1.65)):
    """Two points of a state, in which each key node has moved by its entry of moves."""
    early, late = POINTS[state]
    write_point(folder / early, start)
    write_point(folder / late, [level + move for level, move in zip(start, moves)])


def synthetic_run(folder, cartesian_poles, cm_poles):
    ea, _, _ = integrator_with_pole(20e6, 60e6)
    ea_voltage, ea_current = ideal_break("v(outp)", "v(outn)", "v(ota_outp)", "v(ota_outn)", "i(vea_p)", "i(vea_n)", ea)
    # feedback factor of 0.1 from the loaded output to the summing node, so
    # that the OTA gain is ten times the return ratio
    ea_voltage["v(xcore.xea.sump)"] = [0.05] * len(ea)
    ea_voltage["v(xcore.xea.sumn)"] = [-0.05] * len(ea)
    # the hold pair follows the OTA's output at 1e-4, and at 3e-4 at the top
    # of the sweep
    source = [p - n for p, n in zip(ea_voltage["v(ota_outp)"], ea_voltage["v(ota_outn)"])]
    scale = [3e-4 if index == len(ea) - 1 else 1e-4 for index in range(len(ea))]
    ea_voltage["v(xcore.hold_p)"] = [k * v / 2 for k, v in zip(scale, source)]
    ea_voltage["v(xcore.hold_n)"] = [-k * v / 2 for k, v in zip(scale, source)]
    write_state(folder, "ea", (ea_voltage, ea_current))
    write_state(folder, "ota_cm", common_mode_break("ota_cm", cm_poles[0]))
    write_state(folder, "sample", sample_break(), common_mode_break("ost_cm", cm_poles[1]))
    for step, pole in enumerate(cartesian_poles):
        ratio = lossy_integrator(pole)
        write_table(folder / f"cartesian_{step}.txt",
                    {"v(pa)": [-r for r in ratio], "v(fb_in)": [1.0] * len(ratio)})
    write_settle(folder, "close", [0.0] * 4)
    write_settle(folder, "sample", [0.0] * 4)


def test_whole_run_picks_the_worst_step_in_either_order(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    synthetic_run(first, [4e6, 1e6, 4e6, 4e6], [20e6, 5e6])
    synthetic_run(second, [4e6, 4e6, 4e6, 1e6], [5e6, 20e6])
    worst_loop = loop_measure.crossover(FREQUENCY, lossy_integrator(1e6))[1]
    best_loop = loop_measure.crossover(FREQUENCY, lossy_integrator(4e6))[1]
    assert worst_loop < best_loop - 5
    _, _, worst_cm = integrator_with_pole(5e6, 5e6)
    for folder in (first, second):
        figures, problems = loop_measure.measure(folder)
        assert problems == []
        assert figures["loop_pm_deg"] == pytest.approx(worst_loop, abs=0.5)
        assert figures["cmfb_pm_deg"] == pytest.approx(worst_cm, abs=0.5)
        _, _, ea_margin = integrator_with_pole(20e6, 60e6)
        assert figures["ea_pm_deg"] == pytest.approx(ea_margin, abs=0.5)
        assert figures["ugb_mhz"] == pytest.approx(
            loop_measure.crossover(FREQUENCY, [10 * value for value in integrator_with_pole(20e6, 60e6)[0]])[0] / 1e6,
            rel=0.01)
        assert figures["loop_gain_100hz"] == pytest.approx(-100, rel=0.01)
        assert figures["hold_coupling"] == pytest.approx(3e-4, rel=1e-6)


def test_loop_below_unity_is_left_out(tmp_path):
    synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
    weak = [0.5 / (1 + 1j * f / 1e3) for f in FREQUENCY]
    weak_break = ideal_break("v(ost_cmfb_in)", None, "v(ost_cmfb_out)", None, "i(vost_cm)", None, weak)
    write_state(tmp_path, "sample", sample_break(), weak_break)
    figures, problems = loop_measure.measure(tmp_path)
    assert "cmfb_pm_deg" not in figures and "ost_cm_pm_deg" not in figures
    assert "ea_pm_deg" in figures and "loop_pm_deg" in figures and "sample_pm_deg" in figures
    assert len(problems) == 1 and "ost_cm" in problems[0]


def test_missing_table_fails(tmp_path):
    synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
    (tmp_path / "sample_current.txt").unlink()
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.measure(tmp_path)
    assert loop_measure.main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("frequency v(a) v(a)\n1e3 0.5 nonsense\n")
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.read_ac(path)


def test_settling_takes_the_largest_move_in_either_order(tmp_path):
    for moves in ([-3e-3, 1e-3, 0.0, 0.5e-3], [0.5e-3, 1e-3, 0.0, -3e-3]):
        synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
        write_settle(tmp_path, "close", moves)
        write_settle(tmp_path, "sample", [2e-3, 0.0, 0.0, 0.0])
        figures, problems = loop_measure.measure(tmp_path)
        assert problems == []
        assert figures["settle_close_mv"] == pytest.approx(3.0, rel=1e-6)
        assert figures["settle_sample_mv"] == pytest.approx(2.0, rel=1e-6)


def test_hold_common_mode_keeps_its_sign(tmp_path):
    synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
    write_settle(tmp_path, "sample", [0.0] * 4, start=(1.60, 1.66, 1.65, 1.65))
    assert loop_measure.measure(tmp_path)[0]["sample_hold_cm_mv"] == pytest.approx(-20.0, rel=1e-6)
    write_settle(tmp_path, "sample", [0.0] * 4, start=(1.64, 1.70, 1.65, 1.65))
    assert loop_measure.measure(tmp_path)[0]["sample_hold_cm_mv"] == pytest.approx(20.0, rel=1e-6)


def test_hold_common_mode_comes_from_the_later_point(tmp_path):
    synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
    write_settle(tmp_path, "sample", [-40e-3, 0.0, 0.0, 0.0], start=(1.64, 1.66, 1.65, 1.65))
    assert loop_measure.measure(tmp_path)[0]["sample_hold_cm_mv"] == pytest.approx(-20.0, rel=1e-6)


def test_missing_point_fails(tmp_path):
    synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
    (tmp_path / "point_sample_late.txt").unlink()
    with pytest.raises(loop_measure.TableError):
        loop_measure.measure(tmp_path)
    assert loop_measure.main([str(tmp_path)]) == 1


def test_points_of_unlike_nodes_fail(tmp_path):
    synthetic_run(tmp_path, [4e6] * 4, [20e6, 20e6])
    (tmp_path / "point_close_late.txt").write_text("v(outp) = 1.65\n")
    with pytest.raises(loop_measure.TableError):
        loop_measure.measure(tmp_path)


def test_garbled_point_fails(tmp_path):
    path = tmp_path / "point.txt"
    for text in ("v(a) = 1.65\nv(b) = nan\n", "v(a) = 1.65\nv(b) 1.66\n", "v(a) = high\n", "\n"):
        path.write_text(text)
        with pytest.raises(loop_measure.TableError):
            loop_measure.read_point(path)


def test_point_is_read_by_name(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("v(xcore.hold_p) = 1.6478692748e+00\nV(OUTP) = -2.5e-03\n")
    assert loop_measure.read_point(path) == {"v(xcore.hold_p)": 1.6478692748, "v(outp)": -2.5e-3}
