# Surge and system bench measurements


def test_surge_known_waveform(bench):
    run = bench("surge.sp", "surge_good")
    assert abs(run.figures["peak_v"] - 3.7) < 0.005
    assert abs(run.figures["settled_v"] - 3.45) < 0.005


def test_surge_from_a_wrong_rail_prints_no_figure(bench):
    run = bench("surge.sp", "surge_low_start")
    assert "peak_v" not in run.figures
    assert "settled_v" not in run.figures


def test_system_known_waveform(bench):
    run = bench("system.sp", "system_good")
    assert abs(run.figures["surge_settled_v"] - 3.4) < 0.005
    assert abs(run.figures["surge_peak_v"] - 3.42) < 0.005
    assert abs(run.figures["surge_ripple_mv"] - 40.0) < 1.0
    assert run.figures["surge_ripple_half_mv"] < 0.5
    assert abs(run.figures["surge_ripple_carrier_mv"] - 20.0) < 0.5
    assert run.figures["surge_ripple_double_mv"] < 0.5


def test_system_ripple_components(bench):
    run = bench("system.sp", "system_ripple")
    assert abs(run.figures["surge_ripple_half_mv"] - 30.0) < 0.5
    assert abs(run.figures["surge_ripple_carrier_mv"] - 20.0) < 0.5
    assert abs(run.figures["surge_ripple_double_mv"] - 10.0) < 0.5


def test_system_rail_still_moving_prints_no_ripple_component(bench):
    run = bench("system.sp", "system_rail_moving")
    assert "surge_settled_v" in run.figures
    assert "surge_ripple_half_mv" not in run.figures
    assert "surge_ripple_carrier_mv" not in run.figures


def test_system_rail_not_returned_prints_no_figure(bench):
    run = bench("system.sp", "system_no_return")
    assert "surge_settled_v" not in run.figures
    assert "surge_peak_v" not in run.figures
    assert "surge_ripple_half_mv" not in run.figures


def test_system_power_good_lost_prints_no_figure(bench):
    run = bench("system.sp", "system_pgood_drops")
    assert "surge_settled_v" not in run.figures


def test_system_latched_shunt_prints_no_figure(bench):
    run = bench("system.sp", "system_latched")
    assert "surge_settled_v" not in run.figures
