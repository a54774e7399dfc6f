# Threshold and quiescent bench measurements


def test_thresholds_known_crossings(bench):
    run = bench("thresholds.sp", "thresholds_good")
    assert abs(run.figures["rise_v"] - 1.3) < 0.002
    assert abs(run.figures["fall_v"] - 1.1) < 0.002


def test_thresholds_without_flag_print_nothing(bench):
    run = bench("thresholds.sp", "thresholds_no_pgood")
    assert "rise_v" not in run.figures
    assert "fall_v" not in run.figures


def test_quiescent_known_current(bench):
    run = bench("quiescent.sp", "quiescent_good")
    assert abs(run.figures["rail_na"] - 450) < 2


def test_quiescent_leaves_out_the_coil_hold_resistors(bench):
    run = bench("quiescent.sp", "quiescent_lb_latched")
    assert abs(run.figures["rail_na"] - 450) < 2


def test_quiescent_with_flag_low_prints_nothing(bench):
    run = bench("quiescent.sp", "quiescent_pgood_low")
    assert "rail_na" not in run.figures


def test_fade_known_droop(bench):
    run = bench("fade.sp", "fade_good")
    assert abs(run.figures["unloaded_rail_v"] - 1.6) < 0.002
    assert abs(run.figures["droop_mv"] - 150.0) < 1.0
    assert abs(run.figures["faded_rail_v"] - 1.45) < 0.002


def test_fade_with_flag_lost_prints_no_droop(bench):
    run = bench("fade.sp", "fade_pgood_drops")
    assert "droop_mv" not in run.figures
