# Late-reference start-up bench measurements


def test_startup_late_bias_first(bench):
    run = bench("startup_late.sp", "startup_late_good")
    assert abs(run.figures["pg_rise_us"] - 7.75) < 0.02
    assert abs(run.figures["pg_rise_rail_v"] - 1.6) < 0.005
    assert abs(run.figures["pg_rise_vref_v"] - 0.3) < 0.01
    assert not run.failed


def test_startup_late_reference_first(bench):
    run = bench("startup_late.sp", "startup_late_good", {"bias_lead": -6})
    assert abs(run.figures["pg_rise_us"] - 1.75) < 0.02
    assert abs(run.figures["pg_rise_rail_v"] - 1.4) < 0.005
    assert abs(run.figures["pg_rise_vref_v"] - 0.3) < 0.01


def test_startup_late_flag_high_at_a_low_rail_reads_low(bench):
    run = bench("startup_late.sp", "startup_late_pgood_early")
    assert abs(run.figures["pg_rise_rail_v"] - 1.1) < 0.005
    assert abs(run.figures["pg_rise_vref_v"]) < 0.01


def test_startup_late_without_power_good_prints_no_figure(bench):
    run = bench("startup_late.sp", "startup_late_no_pgood")
    assert "pg_rise_rail_v" not in run.figures
    assert "pg_rise_vref_v" not in run.figures
    assert "pg_rise_us" not in run.figures
    assert run.failed
