# Model bench measurements

import math
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def test_ceiling_takes_the_idle_share_off_the_forced_current():
    # 30 mA at 3.8 V with 1 mA at 2.5 V leaves 30 mA - 1.52 mA
    assert model.ceiling(30e-3, 1e-3) == pytest.approx(28.48e-3, rel=1e-6)
    assert model.ceiling(30.6e-3, 0.16e-6) == pytest.approx(30.59976e-3, rel=1e-6)
    for forced, idle in ((0.5e-3, 0.0), (float("nan"), 0.0), (30e-3, 20e-3)):
        with pytest.raises(RuntimeError):
            model.ceiling(forced, idle)


def test_trim_step_in_both_orders():
    assert model.trim_step(3.11, 3.03) == pytest.approx(0.04)
    with pytest.raises(RuntimeError):
        model.trim_step(3.03, 3.11)
    with pytest.raises(RuntimeError):
        model.trim_step(3.07, float("nan"))


def test_lag_of_a_known_crossover():
    assert model.lag_s(1.0, 45.0) == pytest.approx(159.155e-9, rel=1e-4)
    assert model.lag_s(1.0, 60.0) == pytest.approx(91.888e-9, rel=1e-4)
    assert model.lag_s(2.0, 60.0) == pytest.approx(45.944e-9, rel=1e-4)
    assert model.lag_s(1.0, 95.0) == 0.0
    with pytest.raises(RuntimeError):
        model.lag_s(0.0, 60.0)
    with pytest.raises(RuntimeError):
        model.lag_s(1.0, float("nan"))


def test_error_in_both_orders():
    assert model.error_mv(3.20, 3.15) == pytest.approx(50.0)
    assert model.error_mv(3.15, 3.20) == pytest.approx(50.0)


def test_speed_ratio_of_known_runs():
    # 2 s for 3.5 us against 1 s for 1 ms
    assert model.speed_ratio(2.0, 3.5e-6, 1.0, 1e-3) == pytest.approx(571.43, rel=1e-4)
    assert model.speed_ratio(1.0, 3.5e-6, 2.0, 1e-3) == pytest.approx(142.86, rel=1e-4)
    with pytest.raises(RuntimeError):
        model.speed_ratio(2.0, 3.5e-6, 0.0, 1e-3)


def test_figures_refuse_missing_or_garbled_values():
    assert model.figures("a_v = 3.1\nb_v = 2e-3\n", ["a_v", "b_v"]) == {"a_v": 3.1, "b_v": 2e-3}
    with pytest.raises(RuntimeError):
        model.figures("a_v = 3.1\n", ["a_v", "b_v"])
    with pytest.raises(RuntimeError):
        model.figures("a_v = nan\n", ["a_v"])


def sweep(start, stop, threshold):
    """A DC sweep whose flag follows the rail above THRESHOLD and sits at zero below it."""
    count = round(abs(stop - start) / 0.002)
    rail = [start + (stop - start) * index / count for index in range(count + 1)]
    pgood = [r if r > threshold else 0.0 for r in rail]
    return {"v-sweep": rail, "v(VSTORE)": rail, "v(PGOOD)": pgood}


def test_static_thresholds_of_known_sweeps():
    # The flag steps between samples 2 mV apart; the half-rail margin puts the crossing halfway
    assert model.static_threshold(sweep(1.0, 1.5, 1.301), rising=True) == pytest.approx(1.301, abs=1e-4)
    assert model.static_threshold(sweep(1.5, 0.95, 1.099), rising=False) == pytest.approx(1.099, abs=1e-4)
    assert model.static_threshold(sweep(1.0, 1.5, 1.201), rising=True) == pytest.approx(1.201, abs=1e-4)


def test_static_threshold_refuses_a_flag_that_never_moves_or_starts_wrong():
    with pytest.raises(RuntimeError):
        model.static_threshold(sweep(1.0, 1.5, 1.6), rising=True)
    with pytest.raises(RuntimeError):
        model.static_threshold(sweep(1.5, 0.95, 1.099), rising=True)
    with pytest.raises(KeyError):
        model.static_threshold({"v-sweep": [1.0, 1.1]}, rising=True)


def step(rise_at, rising):
    """A flag that swings over 1 us, starting at RISE_AT, on a 1.35 V rail sampled every 100 ns."""
    time = [index * 1e-7 for index in range(400)]
    swing = [min(1.0, max(0.0, (t - rise_at) / 1e-6)) for t in time]
    pgood = [1.35 * (s if rising else 1.0 - s) for s in swing]
    return {"time": time, "v(VSTORE)": [1.35] * len(time), "v(PGOOD)": pgood}


def test_flag_delays_of_known_steps():
    # Half the swing is reached 0.5 us after it starts
    assert model.flag_delay(step(5e-6, True), 2e-6, rising=True) == pytest.approx(3.5e-6, rel=1e-6)
    assert model.flag_delay(step(9e-6, False), 2e-6, rising=False) == pytest.approx(7.5e-6, rel=1e-6)
    assert model.flag_delay(step(9e-6, True), 2e-6, rising=True) == pytest.approx(7.5e-6, rel=1e-6)


def test_flag_delay_refuses_a_wrong_start_a_missing_edge_or_a_short_run():
    with pytest.raises(RuntimeError):
        model.flag_delay(step(1e-6, True), 2e-6, rising=True)
    with pytest.raises(RuntimeError):
        model.flag_delay(step(5e-6, True), 2e-6, rising=False)
    with pytest.raises(RuntimeError):
        model.flag_delay(step(50e-6, True), 2e-6, rising=True)
    with pytest.raises(RuntimeError):
        model.flag_delay(step(5e-6, True), 80e-6, rising=True)


def run_bench(tmp_path, case, part, cell):
    """Run benches/model.py PART with the stand-in cell of tests/cases/CASE."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=2.5 vref=0.6 ibias=50e-9\n")
    env = {**os.environ, "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(CASES / case / f"{cell}.spice")}
    print(f"running the model bench's {part} part on case {case}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), part], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_model_bench_on_a_limiter_with_the_model_curve(tmp_path):
    result = run_bench(tmp_path, "model_curve", "limiter", "limiter")
    assert result.returncode == 0, result.stderr
    found = model.figures(result.stdout, ["v_10ua_v", "v_1ma_v", "i_idle_ua", "i_ceiling_ma", "trim_step_mv",
                                          "fc_1ma_mhz", "pm_1ma_deg", "settled_v", "transistor_settled_v",
                                          "settled_error_mv", "settled_20ma_v", "transistor_settled_20ma_v",
                                          "settled_error_20ma_mv", "speed_ratio"])

    # Exponential share of 10 uA less 0.24 uA of idle current, and 1 mA at 3.1 V less 5 uV
    a = 1 / 1e-3 - 1 / 30e-3
    assert found["v_10ua_v"] == pytest.approx(3.1 - 0.02 * math.log((1 / 9.7595e-6 - 1 / 30e-3) / a), abs=2e-4)
    assert found["v_1ma_v"] == pytest.approx(3.1, abs=2e-4)
    assert found["i_idle_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["i_ceiling_ma"] == pytest.approx(30.0, rel=1e-3)
    assert found["trim_step_mv"] == pytest.approx(40.0, rel=1e-3)

    # Loop gain crossover at gm / 2 pi C with gm = i (1 - i / 30 mA) / 20 mV at 1 mA
    assert found["fc_1ma_mhz"] == pytest.approx(7.69, rel=0.03)
    assert found["pm_1ma_deg"] > 85.0

    # 10 mA settles at 3.1 + 20 mV ln(A / (100 - 33.3)), 20 mA at 3.1 + 20 mV ln(A / (50 - 33.3))
    assert found["transistor_settled_v"] == pytest.approx(3.1535, abs=0.002)
    assert found["settled_v"] == pytest.approx(3.1535, abs=0.002)
    assert found["transistor_settled_20ma_v"] == pytest.approx(3.1812, abs=0.002)
    assert found["settled_20ma_v"] == pytest.approx(3.1812, abs=0.002)
    assert found["settled_error_mv"] < 1.0
    assert found["settled_error_20ma_mv"] < 1.0
    assert found["speed_ratio"] > 0


def test_model_bench_fails_on_a_broken_limiter(tmp_path):
    result = run_bench(tmp_path, "model_broken", "limiter", "limiter")
    assert result.returncode != 0
    assert "settled_error_mv" not in result.stdout


def test_model_bench_fails_on_a_missing_top_cell(tmp_path):
    result = run_bench(tmp_path, "model_broken", "power-good", "limiter")
    assert result.returncode != 0
    assert "rise_error_mv" not in result.stdout


def test_model_bench_refuses_an_unknown_part(tmp_path):
    result = run_bench(tmp_path, "model_curve", "shunt", "limiter")
    assert result.returncode != 0
