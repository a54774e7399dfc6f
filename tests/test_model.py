# Rail model and model bench

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

MODEL = ROOT / "model"
BUGS = ["model_double_capacitor", "model_load_sign", "model_nan_current", "model_thresholds_exchanged",
        "model_no_hysteresis", "model_load_while_low", "model_idle_doubled", "model_ceiling_halved",
        "model_trim_sign", "model_switch_doubled", "model_no_delay"]
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
# Exponential through 3.0 V at 10 uA and 3.1 V at 1 mA, with no idle term, ceiling, lag or quiescent draw
KNOWN_CURVE = {"V_10UA": 3.0, "V_1MA": 3.1, "I_IDLE": 0.0, "I_CEILING": 1e9, "T_LAG": 0.0, "I_QUIESCENT": 0.0}
DECADE_V = 0.1 / math.log(100.0)


def run_testbench(folder):
    """Compile and run the rail model's own testbench from FOLDER."""
    binary = folder / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(folder / "outlim_rail.sv"),
                               str(folder / "tb_outlim_rail.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def run_model_bench(folder, bench, params):
    """Run model/BENCH.sv on the model with PARAMS in FOLDER, and return its exit code and its figures."""
    binary = folder / f"{bench}.vvp"
    overrides = [item for name, value in params.items() for item in ("-P", f"{bench}.{name}={value}")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, str(MODEL / "outlim_rail.sv"),
                               str(MODEL / f"{bench}.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    print(f"running {bench} with {params}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_rail_model_passes_its_testbench(tmp_path):
    shutil.copytree(MODEL, tmp_path / "model")
    print("running tb_outlim_rail on the model")
    result = run_testbench(tmp_path / "model")
    assert result.returncode == 0, result.stdout
    assert "tb_outlim_rail: PASS" in result.stdout


@pytest.mark.parametrize("bug", BUGS)
def test_rail_model_testbench_catches_planted_bug(tmp_path, bug):
    shutil.copytree(MODEL, tmp_path / "model")
    print(f"running tb_outlim_rail on the model with {bug}")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / f"{bug}.patch")], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout
    result = run_testbench(tmp_path / "model")
    assert result.returncode != 0
    assert "FAIL" in result.stdout


# v = 3.1 V + DECADE_V ln(i / 1 mA) on the known curve, with no lag and so no overshoot
@pytest.mark.parametrize("surge, settled", [(10e-3, 3.15), (20e-3, 3.1 + DECADE_V * math.log(20.0))],
                         ids=["10mA", "20mA"])
def test_surge_bench_on_a_known_curve(tmp_path, surge, settled):
    code, figures = run_model_bench(tmp_path, "tb_surge", {**KNOWN_CURVE, "I_SURGE": surge})
    assert code == 0
    assert figures["settled_v"] == pytest.approx(settled, abs=0.001)
    assert figures["peak_v"] == pytest.approx(settled, abs=0.001)
    assert (tmp_path / "tb_surge_rail.txt").stat().st_size > 0


def test_surge_bench_refuses_a_falling_curve(tmp_path):
    code, figures = run_model_bench(tmp_path, "tb_surge", {**KNOWN_CURVE, "V_1MA": 2.9})
    assert code != 0
    assert "peak_v" not in figures and "settled_v" not in figures


# A 5 mV/us ramp puts each edge the delay's worth of ramp past its threshold: 1.31 + 0.01 V and 1.085 - 0.02 V
def test_ramp_bench_of_known_thresholds(tmp_path):
    code, figures = run_model_bench(tmp_path, "tb_ramp", {"T_PG_RISE": 2e-6, "T_PG_FALL": 4e-6, "I_QUIESCENT": 0.0,
                                                          "T_STEP": 10e-9})
    assert code == 0
    assert figures["rise_v"] == pytest.approx(1.320, abs=0.001)
    assert figures["fall_v"] == pytest.approx(1.065, abs=0.001)
    assert (tmp_path / "tb_ramp.txt").stat().st_size > 0


def test_ramp_bench_fails_without_a_rise(tmp_path):
    code, figures = run_model_bench(tmp_path, "tb_ramp", {"V_PG_RISE": 1.6, "T_STEP": 10e-9})
    assert code != 0
    assert "rise_v" not in figures and "fall_v" not in figures


# 200 uA settle the rail at 3.1 V + DECADE_V ln(0.2), and 10.2 mA during a surge at 3.1 V + DECADE_V ln(10.2)
def test_record_bench_on_a_known_curve(tmp_path):
    code, figures = run_model_bench(tmp_path, "tb_record", {**KNOWN_CURVE, "T_STEP": 20e-9})
    assert code == 0
    assert figures["record_steps"] == 50000
    assert figures["record_pgood_rises"] == 1
    assert figures["record_final_v"] == pytest.approx(3.1 + DECADE_V * math.log(0.2), abs=0.001)
    assert figures["record_peak_v"] == pytest.approx(3.1 + DECADE_V * math.log(10.2), abs=0.001)


def test_record_bench_fails_on_a_rail_that_is_not_finite(tmp_path):
    code, figures = run_model_bench(tmp_path, "tb_record", {"I_QUIESCENT": "1e400", "T_STEP": 20e-9})
    assert code != 0
    assert not figures


# 1/i = A exp(-(v - 3.1)/slope) + 1/i_max; the gentle curve's first trial slope is far too steep for expm1
@pytest.mark.parametrize("slope, i_max", [(0.02, 5e-3), (0.05, 2.5e-3)], ids=["sharp", "gentle"])
def test_drive_limit_of_a_known_bent_curve(slope, i_max):
    a = 1 / 1e-3 - 1 / i_max
    v_10ua = 3.1 - slope * math.log((1 / 10e-6 - 1 / i_max) / a)
    r_1ma = slope / (1e-3 ** 2 * a)
    assert model.drive_limit(v_10ua, 3.1, r_1ma) == pytest.approx(i_max, rel=1e-3)


def test_drive_limit_of_a_steepening_curve_is_infinite():
    assert model.drive_limit(3.0, 3.1, 15.0) == math.inf


@pytest.mark.parametrize("points", [(3.1, 3.0, 20.0), (3.0, 3.1, 0.0), (3.0, 3.1, float("nan"))])
def test_drive_limit_refuses_a_garbled_curve(points):
    with pytest.raises(RuntimeError):
        model.drive_limit(*points)


def test_lag_of_a_known_crossover():
    assert model.lag_s(1.0, 45.0) == pytest.approx(159.155e-9, rel=1e-4)
    assert model.lag_s(1.0, 60.0) == pytest.approx(91.888e-9, rel=1e-4)
    assert model.lag_s(2.0, 60.0) == pytest.approx(45.944e-9, rel=1e-4)
    assert model.lag_s(1.0, 95.0) == 0.0
    with pytest.raises(RuntimeError):
        model.lag_s(0.0, 60.0)
    with pytest.raises(RuntimeError):
        model.lag_s(1.0, float("nan"))


def test_settled_error_in_both_orders():
    assert model.settled_error_mv(3.20, 3.15) == pytest.approx(50.0)
    assert model.settled_error_mv(3.15, 3.20) == pytest.approx(50.0)


def test_figures_refuse_missing_or_garbled_values():
    assert model.figures("a_v = 3.1\nb_v = 2e-3\n", ["a_v", "b_v"]) == {"a_v": 3.1, "b_v": 2e-3}
    with pytest.raises(RuntimeError):
        model.figures("a_v = 3.1\n", ["a_v", "b_v"])
    with pytest.raises(RuntimeError):
        model.figures("a_v = nan\n", ["a_v"])


def test_model_surge_on_a_known_curve(tmp_path):
    # The exponential through 3.0 V at 10 uA and 3.1 V at 1 mA gives 10 mA at 3.15 V
    figures = model.model_surge(tmp_path, 3.0, 3.1, math.inf, 10e-9)
    assert figures["settled_v"] == pytest.approx(3.15, abs=0.001)


def test_model_surge_past_the_drive_limit_runs_away(tmp_path):
    # A curve bent towards 5 mA leaves 5 mA of a 10 mA surge on 1 nF for 2 us
    figures = model.model_surge(tmp_path, 3.0, 3.1, 5e-3, 10e-9)
    assert figures["settled_v"] > 10.0


def run_bench(tmp_path, case):
    """Run benches/model.py on the stand-in limiter of tests/cases/CASE."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=2.5\n")
    env = {**os.environ, "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(CASES / case / "limiter.spice")}
    print(f"running the model bench on case {case}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_model_bench_on_an_exponential_limiter(tmp_path):
    result = run_bench(tmp_path, "model_exponential")
    assert result.returncode == 0, result.stderr
    found = model.figures(result.stdout, ["v_10ua_v", "v_1ma_v", "r_1ma_ohm", "fc_1ma_mhz", "pm_1ma_deg", "settled_v",
                                          "transistor_settled_v", "settled_error_mv"])
    assert found["v_10ua_v"] == pytest.approx(3.0, abs=0.001)
    assert found["v_1ma_v"] == pytest.approx(3.1, abs=0.001)
    assert found["r_1ma_ohm"] == pytest.approx(21.71, rel=0.005)
    assert found["fc_1ma_mhz"] == pytest.approx(7.33, rel=0.03)
    assert found["pm_1ma_deg"] > 85.0
    assert found["settled_v"] == pytest.approx(3.15, abs=0.002)
    assert found["transistor_settled_v"] == pytest.approx(3.15, abs=0.002)
    assert found["settled_error_mv"] < 3.0


def test_model_bench_fails_on_a_broken_limiter(tmp_path):
    result = run_bench(tmp_path, "model_broken")
    assert result.returncode != 0
    assert "settled_error_mv" not in result.stdout
