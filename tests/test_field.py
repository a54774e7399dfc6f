# Field sweep measurement

import math

# rail of the stand-in: 2/pi of the coil voltage, which the 6.39 Ohm coil divides against its 1 kOhm load
RAIL_PER_VOLT = 2 / math.pi * 1000 / (1000 + 6.39)

# open-circuit peak per A/m (rms) at 13.56 MHz for the reference coil, from its four turns
COIL_AREA = sum((side * 1e-3) ** 2 for side in (42.5, 40.5, 38.5, 36.5))
VOLTS_PER_APM = math.sqrt(2) * 2 * math.pi * 13.56e6 * 4e-7 * math.pi * COIL_AREA


def test_field_known_crossing(bench):
    run = bench("field.sp", "field_linear")
    assert abs(run.figures["rail_6v_v"] - 6 * RAIL_PER_VOLT) < 0.01
    assert abs(run.figures["max_field_v"] - 3.6 / RAIL_PER_VOLT) < 0.01
    assert abs(run.figures["max_field_apm"] - 3.6 / RAIL_PER_VOLT / VOLTS_PER_APM) < 0.01


def test_field_known_breakdown(bench):
    # the largest pin voltage is the rail above LA at LA's negative peak, 1.7 times the coil voltage
    run = bench("field.sp", "field_pins")
    coil_per_volt = 1000 / (1000 + 6.39)
    assert abs(run.figures["breakdown_field_v"] - 5.3 / 1.7 / coil_per_volt) < 0.01
    assert abs(run.figures["breakdown_field_apm"] - 5.3 / 1.7 / coil_per_volt / VOLTS_PER_APM) < 0.01
    assert abs(run.figures["max_field_v"] - 3.6 * math.pi / 2 / 0.7 / coil_per_volt) < 0.02
    assert "gate_rating_field_v" not in run.figures


def test_field_without_crossing_prints_no_figure(bench):
    run = bench("field.sp", "field_weak")
    assert "max_field_v" not in run.figures
    assert "max_field_apm" not in run.figures
    assert abs(run.figures["rail_6v_v"] - 1.5 * RAIL_PER_VOLT) < 0.01


def test_field_known_gate_crossing_below_breakdown(bench):
    # The pins swing half the coil voltage about VSS, so the coil pins' difference sets the gate figure, and the
    # rail above LA (0.6 of the coil voltage) stays below 5.3 V.
    run = bench("field.sp", "field_clamped")
    coil_per_volt = (4 * 2000 / 2004) / (4 * 2000 / 2004 + 6.39)
    assert abs(run.figures["gate_rating_field_v"] - 3.3 / coil_per_volt) < 0.02
    assert abs(run.figures["gate_rating_field_apm"] - 3.3 / coil_per_volt / VOLTS_PER_APM) < 0.02
    assert "breakdown_field_v" not in run.figures
    assert "breakdown_field_apm" not in run.figures
    assert "max_field_v" not in run.figures


def test_field_garbled_circuit_fails(bench):
    run = bench("field.sp", "field_garbled")
    assert run.failed
    for name in ("max_field_v", "max_field_apm", "breakdown_field_v", "breakdown_field_apm", "gate_rating_field_v",
                 "rail_6v_v"):
        assert name not in run.figures


def test_field_stopped_run_prints_no_figure(bench):
    run = bench("field.sp", "field_stopped")
    for name in ("max_field_v", "max_field_apm", "breakdown_field_v", "breakdown_field_apm", "gate_rating_field_v"):
        assert name not in run.figures
