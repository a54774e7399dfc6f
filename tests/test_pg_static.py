# Static power-good bench measurements


def test_pg_static_known_thresholds_and_delay(bench):
    run = bench("pg_static.sp", "pg_static_good")
    assert abs(run.figures["static_rise_v"] - 1.33) < 0.002
    assert abs(run.figures["static_fall_v"] - 1.12) < 0.002
    assert abs(run.figures["fall_delay_us"] - 3.1) < 0.05
    assert not run.failed


def test_pg_static_without_a_fall_prints_no_fall_or_delay(bench):
    run = bench("pg_static.sp", "pg_static_no_fall")
    assert abs(run.figures["static_rise_v"] - 1.33) < 0.002
    assert "static_fall_v" not in run.figures
    assert "fall_delay_us" not in run.figures
    assert run.failed
