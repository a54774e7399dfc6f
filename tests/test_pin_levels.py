# Pin levels bench

import pytest


def test_pin_levels_of_a_known_stand_in(bench):
    run = bench("pin_levels.sp", "pin_levels_good")
    assert not run.failed, run.log

    # 50 nA on 10 MOhm, 0.6 V on 1 GOhm, 100 uA through 300 Ohm
    assert run.figures["ibias_pin_min_v"] == pytest.approx(0.5, rel=0.01)
    assert run.figures["ibias_pin_max_v"] == pytest.approx(0.5, rel=0.01)
    assert run.figures["vref_current_max_pa"] == pytest.approx(600.0, rel=0.01)
    assert run.figures["switch_drop_2v5_mv"] == pytest.approx(30.0, rel=0.01)
    assert run.figures["switch_drop_1v15_mv"] == pytest.approx(30.0, rel=0.01)

    # 5 kOhm high and 2 kOhm low, each seen from its own side
    assert run.figures["pgood_high_kohm"] == pytest.approx(5.0, rel=0.01)
    assert run.figures["pgood_low_kohm"] == pytest.approx(2.0, rel=0.01)


def test_pin_levels_print_nothing_of_a_flag_that_never_rises(bench):
    run = bench("pin_levels.sp", "pin_levels_no_flag")
    for name in ("ibias_pin_min_v", "switch_drop_2v5_mv", "switch_drop_1v15_mv", "pgood_high_kohm"):
        assert name not in run.figures
