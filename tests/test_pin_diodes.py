# Pin diodes bench measurements


def test_pin_diodes_known_clamp(bench):
    run = bench("pin_diodes.sp", "pin_diodes_good")
    assert abs(run.figures["la_min_v"] + 0.7929) < 0.002


def test_pin_diodes_open_pin_prints_no_figure(bench):
    run = bench("pin_diodes.sp", "pin_diodes_open")
    assert "la_min_v" not in run.figures


def test_pin_diodes_pin_off_rest_prints_no_figure(bench):
    run = bench("pin_diodes.sp", "pin_diodes_off_rest")
    assert "la_min_v" not in run.figures
