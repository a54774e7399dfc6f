# Start-up bench measurements


def test_startup_known_waveforms(bench):
    run = bench("startup.sp", "startup_good")
    assert abs(run.figures["pg_rise_us"] - 3.0) < 0.02
    assert abs(run.figures["loaded_rail_v"] - 1.6) < 0.005
    assert run.figures["zero_crossings_per_cycle"] == 2


def test_startup_counts_a_toggling_latch(bench):
    run = bench("startup.sp", "startup_toggling")
    assert run.figures["zero_crossings_per_cycle"] == 6


def test_startup_without_power_good_prints_no_figure(bench):
    run = bench("startup.sp", "startup_no_pgood")
    assert "pg_rise_us" not in run.figures
    assert "loaded_rail_v" not in run.figures
    assert run.failed


def test_startup_flag_falling_under_load_prints_no_rail(bench):
    run = bench("startup.sp", "startup_pgood_drops")
    assert abs(run.figures["pg_rise_us"] - 3.0) < 0.02
    assert "loaded_rail_v" not in run.figures


def test_startup_flag_falling_before_the_load_prints_no_figure(bench):
    run = bench("startup.sp", "startup_pgood_falls_early")
    assert "pg_rise_us" not in run.figures
    assert "loaded_rail_v" not in run.figures


def test_startup_flag_above_half_a_low_rail_is_the_rise(bench):
    run = bench("startup.sp", "startup_low_rail_glitch")
    assert "pg_rise_us" not in run.figures
    assert "loaded_rail_v" not in run.figures
