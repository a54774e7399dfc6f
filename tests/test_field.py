# Field sweep measurement

import math

# rail of the stand-in: 2/pi of the coil voltage, which the 6.39 Ohm coil divides against its 1 kOhm load
RAIL_PER_VOLT = 2 / math.pi * 1000 / (1000 + 6.39)


def test_field_known_crossing(bench):
    run = bench("field.sp", "field_linear")
    assert abs(run.figures["rail_6v_v"] - 6 * RAIL_PER_VOLT) < 0.01
    assert abs(run.figures["max_field_v"] - 3.6 / RAIL_PER_VOLT) < 0.01


def test_field_without_crossing_prints_no_figure(bench):
    run = bench("field.sp", "field_weak")
    assert "max_field_v" not in run.figures
    assert abs(run.figures["rail_6v_v"] - 1.5 * RAIL_PER_VOLT) < 0.01
