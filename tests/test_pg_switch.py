# Power-good switch bench measurements


def test_pg_switch_known_drop(bench):
    run = bench("pg_switch.sp", "pg_switch_good")
    assert abs(run.figures["drop_mv"] - 37.0) < 0.1


def test_pg_switch_open_prints_no_drop(bench):
    run = bench("pg_switch.sp", "pg_switch_open")
    assert "drop_mv" not in run.figures
