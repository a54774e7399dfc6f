# HBM-style bench

import os
import sys

import pytest

from conftest import CASES, ROOT, run_command_bench

sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402
import hbm  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def mos(path, nets, length="0.6u"):
    return devices.Device(path, "sg13_hv_nmos", nets, {"w": "1u", "l": length})


def columns_for(voltages, count=3):
    """Waveform columns holding each named net's voltages."""
    found = {"time": [index * 1e-9 for index in range(count)]}
    for net, values in voltages.items():
        found[f"v({devices.node(net)})"] = values
    return found


def test_node_names_from_the_top_cell():
    assert devices.node("vss") == "0"
    assert devices.node("la") == "la"
    assert devices.node("xlim.n1") == "xdut.xlim.n1"
    assert devices.node("net_8_25") == "xdut.net_8_25"


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0)])
def test_peak_keeps_the_sign_of_the_largest_value(values, expected):
    assert hbm.peak(values) == expected


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_stress_picks_the_worst_device_in_either_order(order):
    high = mos("xdut.high", ("la", "g1", "vss", "vss"))
    low = mos("xdut.low", ("lb", "g2", "vss", "vss"))
    waves = columns_for({"la": [0.0, 6.0, 1.0], "lb": [0.0, 2.0, 1.0], "g1": [0.0, 0.5, 0.0],
                         "g2": [0.0, -4.0, 0.0]})
    listed = [high, low] if order == "high_first" else [low, high]
    (ds, ds_device), (gate, gate_device) = hbm.stress(waves, listed)
    assert ds == pytest.approx(6.0)
    assert ds_device is high
    # gate against drain: 5.5 V on the first, 6.0 V on the second
    assert gate == pytest.approx(6.0)
    assert gate_device is low


def test_gate_stress_against_drain_and_source():
    device = mos("xdut.m", ("la", "lb", "vss", "vss"))
    (ds, _), (gate, _) = hbm.stress(columns_for({"la": [0.0, -5.0, 0.0], "lb": [0.0, 1.0, 0.0]}), [device])
    assert ds == pytest.approx(5.0)
    assert gate == pytest.approx(6.0)


def test_diode_rating_from_the_kit_diode_perimeter():
    diode = devices.Device("xdut.xd", "dantenna", ("vss", "la"), {"w": "20u", "l": "20u"})
    assert hbm.diode_rating_a(diode) == pytest.approx(1.33 / 58.08 * 80, rel=1e-6)
    assert hbm.diode_rating_a(mos("xdut.m", ("la", "vss", "vss", "vss"))) is None


def test_rated_length():
    assert devices.rated_length(mos("xdut.m", ("la", "vss", "vss", "vss"), "0.6u"))
    assert not devices.rated_length(mos("xdut.m", ("la", "vss", "vss", "vss"), "0.45u"))


def test_deck_holds_the_tester_and_the_mounted_capacitor():
    everything, groups = devices.read_netlist(CASES / "pins_hierarchical" / "outlim.spice")
    bare = hbm.deck("LA", 500, -1, False, "h.spice", "c.spice", groups, everything)
    assert "chbm charged 0 100p" in bare and "lhbm charged tester 7.5u" in bare
    assert "rhbm tester LA 1.5k" in bare
    assert ".ic v(charged)=-500" in bare
    assert "cstore" not in bare
    assert "rleak_la" not in bare and "rleak_vstore VSTORE 0 1g" in bare
    mounted = hbm.deck("VSTORE", 2000, 1, True, "h.spice", "c.spice", groups, everything)
    assert "cstore VSTORE 0 1n" in mounted and ".ic v(charged)=2000" in mounted
    assert "v(xdut.xlim.n1)" in mounted


def run_bench(tmp_path, case, level):
    header = tmp_path / "header.spice"
    models = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_tt\n.temp 27\n.param pin=VSTORE\n")
    print(f"running the HBM bench on case {case} at {level} V")
    return run_command_bench("hbm.py", tmp_path, header, CASES / case / "outlim.spice", pin="VSTORE", level=level)


def test_bench_on_a_known_resistor(tmp_path):
    # Series RLC of 100 pF, 7.5 uH and 1510 Ohm: the current peaks at 17.8 ns at 0.6068 mA a volt,
    # so 250 V gives 1.517 V across 10 Ohm
    result, found = run_bench(tmp_path, "hbm_resistor", 250)
    assert result.returncode == 0, result.stderr
    assert found["pos_vstore_peak_v"] == pytest.approx(1.517, rel=0.01)
    assert found["neg_vstore_peak_v"] == pytest.approx(-1.517, rel=0.01)
    assert found["pos_vds_max_v"] == pytest.approx(found["pos_vstore_peak_v"], rel=1e-6)
    assert found["pos_within_ratings"] == 1.0


def test_bench_marks_a_discharge_over_the_ratings(tmp_path):
    result, found = run_bench(tmp_path, "hbm_resistor", 1000)
    assert result.returncode == 0, result.stderr
    assert found["pos_vstore_peak_v"] == pytest.approx(6.068, rel=0.01)
    assert found["pos_within_ratings"] == 0.0


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    result, found = run_bench(tmp_path, "pins_garbled", 250)
    assert result.returncode != 0
    assert found == {}


def test_figures_fail_on_a_missing_column():
    everything, groups = devices.read_netlist(CASES / "pins_none" / "outlim.spice")
    with pytest.raises(KeyError):
        hbm.figures({"time": [0.0, 1e-9]}, groups, everything, "pos")
