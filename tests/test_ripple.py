# Ripple diagnosis bench measurements


def test_clamp_known_components(bench):
    run = bench("ripple_clamp.sp", "ripple_clamp_known")
    assert abs(run.figures["clamp_rail_v"] - 3.2) < 0.002
    assert abs(run.figures["clamp_half_mv"] - 20.0) < 0.5
    assert run.figures["clamp_carrier_mv"] < 0.5
    assert abs(run.figures["clamp_double_mv"] - 10.0) < 0.5
    assert abs(run.figures["clamp_rect_avg_ma"] - 10.0) < 0.1
    assert abs(run.figures["clamp_rect_half_ma"] - 5.0) < 0.1
    assert abs(run.figures["clamp_rect_carrier_ma"] - 8.0) < 0.1
    assert run.figures["clamp_rect_double_ma"] < 0.1
    assert abs(run.figures["clamp_flips_per_cycle"] - 1.0) < 0.01


def test_clamp_with_power_good_low_prints_no_figure(bench):
    run = bench("ripple_clamp.sp", "ripple_clamp_pgood_low")
    assert not run.failed
    assert "clamp_half_mv" not in run.figures
    assert "clamp_flips_per_cycle" not in run.figures


def test_bridge_known_components(bench):
    run = bench("ripple_bridge.sp", "ripple_bridge_known")
    assert abs(run.figures["bridge_rect_avg_ma"] + 20.0) < 0.1
    assert abs(run.figures["bridge_rect_half_ma"] - 6.0) < 0.1
    assert abs(run.figures["bridge_rect_carrier_ma"] - 9.0) < 0.1
    assert run.figures["bridge_rect_third_ma"] < 0.1
    assert abs(run.figures["bridge_rect_double_ma"] - 4.0) < 0.1
    assert abs(run.figures["bridge_flips_per_cycle"] - 2.0) < 0.01


def test_bridge_current_still_moving_prints_no_figure(bench):
    run = bench("ripple_bridge.sp", "ripple_bridge_drifting")
    assert not run.failed
    assert "bridge_rect_half_ma" not in run.figures
    assert "bridge_flips_per_cycle" not in run.figures


def test_limiter_known_components(bench):
    params = {"feed_avg": "10m", "feed_carrier": "5m", "feed_double": "3m"}
    run = bench("ripple_limiter.sp", "ripple_limiter_known", params)
    assert abs(run.figures["wave_rail_v"] - 3.2) < 0.002
    assert run.figures["wave_half_mv"] < 0.5
    assert abs(run.figures["wave_carrier_mv"] - 38.06) < 0.5
    assert abs(run.figures["wave_double_mv"] - 15.18) < 0.5
    assert abs(run.figures["wave_gate_half_mv"] - 300.0) < 3.0
    assert abs(run.figures["wave_gate_carrier_mv"] - 100.0) < 1.0
    assert abs(run.figures["steady_rail_v"] - 3.2) < 0.002
    assert run.figures["steady_carrier_mv"] < 0.5
    assert abs(run.figures["steady_gate_half_mv"] - 300.0) < 3.0


def test_limiter_rail_still_moving_prints_no_figure(bench):
    params = {"feed_avg": "10m", "feed_carrier": "5m", "feed_double": "3m"}
    run = bench("ripple_limiter.sp", "ripple_limiter_drifting", params)
    assert not run.failed
    assert "wave_half_mv" not in run.figures
    assert "steady_half_mv" not in run.figures


def test_limiter_half_carrier_feed(bench):
    params = {"feed_avg": "10m", "feed_half": "4m", "feed_carrier": "0", "feed_double": "0"}
    run = bench("ripple_limiter.sp", "ripple_limiter_known", params)
    assert abs(run.figures["wave_half_mv"] - 36.80) < 0.5
    assert run.figures["wave_carrier_mv"] < 0.5
    assert run.figures["steady_half_mv"] < 0.5
