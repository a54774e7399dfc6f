# Rectifier bench measurements


def test_rectifier_known_rails(bench):
    run = bench("rectifier.sp", "rectifier_good")
    assert abs(run.figures["loaded_rail_v"] - 1.6) < 0.002
    assert abs(run.figures["unloaded_rail_v"] - 1.65) < 0.002


def test_rectifier_rising_rail_prints_no_loaded_figure(bench):
    run = bench("rectifier.sp", "rectifier_rising")
    assert "loaded_rail_v" not in run.figures
