# Comparator bench measurements


def test_comparator_known_offsets(bench):
    run = bench("comparator.sp", "comparator_good")
    assert abs(run.figures["offset_mv"] - 15.0) < 0.3
    assert abs(run.figures["offset_fall_mv"] + 10.0) < 0.3


def test_comparator_without_flag_prints_nothing(bench):
    run = bench("comparator.sp", "comparator_no_pgood")
    assert "offset_mv" not in run.figures
    assert "offset_fall_mv" not in run.figures


def test_comparator_flag_stuck_high_prints_no_falling_offset(bench):
    run = bench("comparator.sp", "comparator_no_fall")
    assert abs(run.figures["offset_mv"] - 15.0) < 0.3
    assert "offset_fall_mv" not in run.figures
