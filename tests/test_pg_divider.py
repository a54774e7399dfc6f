# Divider bench measurements


def test_divider_known_ratios(bench):
    run = bench("divider.sp", "divider_good")
    assert not run.failed, run.log
    assert abs(run.figures["rise_v"] - 0.6 / (1 / 2)) < 0.002
    assert abs(run.figures["fall_v"] - 0.6 / (2 / 3)) < 0.002


def test_divider_with_open_upper_leg_prints_nothing(bench):
    run = bench("divider.sp", "divider_open_upper")
    assert "rise_v" not in run.figures
    assert "fall_v" not in run.figures
