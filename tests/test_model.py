# Rail model and model bench

import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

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

