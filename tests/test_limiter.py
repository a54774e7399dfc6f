# Leakage, step and stability bench measurements

import cmath
import math

import pytest

# stability stand-in values, as in tests/cases/stability_*/limiter.spice
GAIN = 10.0
GATE_POLE_RC = 1e3 * 1.5915e-12
SHUNT_K = 9.7e-3
RAIL_C = 1e-9
RAIL_ESR = 0.1
RAIL_LEAK = 10e6


def rail_impedance(omega):
    return 1 / (1 / RAIL_LEAK + 1 / (RAIL_ESR + 1 / (1j * omega * RAIL_C)))


def phase_margin(gm):
    """Phase margin of gain, gate pole, shunt gm and the rail, found by bisection on |loop| = 1."""
    def loop(frequency):
        omega = 2 * math.pi * frequency
        return GAIN * gm * rail_impedance(omega) / (1 + 1j * omega * GATE_POLE_RC)
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


def square_law_gm(current):
    return 2 * math.sqrt(SHUNT_K * current)


def root_law_gm(current):
    gate = (current / SHUNT_K) ** 2
    return SHUNT_K / (2 * math.sqrt(gate))


def test_leakage_known_current(bench):
    run = bench("leakage.sp", "leakage_good")
    assert abs(run.figures["limiter_ua"] - 1.0) < 0.01


def test_leakage_still_moving_prints_no_figure(bench):
    run = bench("leakage.sp", "leakage_drifting")
    assert "limiter_ua" not in run.figures


def test_step_known_decay(bench):
    run = bench("step.sp", "step_good")
    expected = 1.0 + 1.0 * math.exp(-200e-9 / 320e-9)
    assert abs(run.figures["limiter_ua"] - expected) < 0.02 * expected


def test_step_without_a_step_prints_no_figure(bench):
    run = bench("step.sp", "step_shorted_rail")
    assert "limiter_ua" not in run.figures


@pytest.mark.parametrize("case, shunt_gm, worse_current, better_current", [
    ("stability_square_law", square_law_gm, 10e-3, 1e-3),
    ("stability_root_law", root_law_gm, 1e-3, 10e-3),
])
def test_stability_takes_the_worse_current(bench, case, shunt_gm, worse_current, better_current):
    run = bench("stability.sp", case)
    margin = {current: phase_margin(shunt_gm(current)) for current in (1e-3, 10e-3)}
    assert margin[worse_current] < margin[better_current] - 5
    assert abs(run.figures["pm_1ma_deg"] - margin[1e-3]) < 1
    assert abs(run.figures["pm_10ma_deg"] - margin[10e-3]) < 1
    assert abs(run.figures["phase_margin_deg"] - margin[worse_current]) < 1


def test_stability_without_a_loop_prints_no_figure(bench):
    run = bench("stability.sp", "stability_open_loop")
    assert "phase_margin_deg" not in run.figures


def test_knee_known_curve(bench):
    run = bench("knee.sp", "knee_exponential")
    assert abs(run.figures["one_ua_v"] - 3.0) < 0.003
    assert abs(run.figures["knee_v"] - 3.1) < 0.003
    assert abs(run.figures["rail_1ma_v"] - 3.3) < 0.003
    assert abs(run.figures["rail_10ma_v"] - 3.4) < 0.003
    assert abs(run.figures["knee_to_10ma_v"] - 0.3) < 0.005
    assert abs(run.figures["rail_20ma_v"] - 3.4301) < 0.003
    assert abs(run.figures["gate_headroom_20ma_v"] - 3.4301) < 0.003


def test_knee_without_10ma_prints_no_top_point(bench):
    run = bench("knee.sp", "knee_weak")
    assert abs(run.figures["knee_v"] - 3.6) < 0.003
    assert "rail_10ma_v" not in run.figures
    assert "knee_to_10ma_v" not in run.figures
    assert "rail_20ma_v" not in run.figures
