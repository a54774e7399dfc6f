# Negative-surge bench and its device classification

import os
import sys

import pytest

from conftest import CASES, ROOT, run_command_bench

sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402
import negative_surge  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def paths(devices_list):
    return sorted(device.path for device in devices_list)


def test_flat_netlist_classification():
    print("classifying the flat stand-in")
    everything, groups = devices.read_netlist(CASES / "pins_flat" / "outlim.spice")
    assert len(everything) == 14
    assert paths(groups.rectifier) == ["xdut.x0", "xdut.x1", "xdut.x2", "xdut.x3"]
    assert paths(groups.pin_diodes) == ["xdut.x4", "xdut.x5", "xdut.x6", "xdut.x7"]
    assert paths(groups.shunt) == ["xdut.x10", "xdut.x9"]
    assert "xdut.x8" in paths(groups.others)
    assert "xdut.x12" in paths(groups.others)


def test_hierarchical_netlist_classification():
    print("classifying the hierarchical stand-in")
    everything, groups = devices.read_netlist(CASES / "pins_hierarchical" / "outlim.spice")
    assert len(everything) == 11
    assert paths(groups.rectifier) == ["xdut.xrect.xcore.xmn_a", "xdut.xrect.xcore.xmn_b",
                                       "xdut.xrect.xcore.xmp_a", "xdut.xrect.xcore.xmp_b"]
    assert paths(groups.pin_diodes) == ["xdut.xpin.xdn_b", "xdut.xpin.xdp_a", "xdut.xpin.xmg_a",
                                        "xdut.xpin.xmg_s"]
    assert paths(groups.shunt) == ["xdut.xlim.xsh.xmsh"]
    inner = [device for device in everything if device.path == "xdut.xlim.xmp1"][0]
    assert inner.nets == ("xlim.n1", "gate", "vstore", "vstore")
    continued = [device for device in everything if device.path == "xdut.xrect.xcore.xmn_b"][0]
    assert continued.width == pytest.approx(80e-6)


def test_vectors_follow_the_instance_path():
    _, groups = devices.read_netlist(CASES / "pins_hierarchical" / "outlim.spice")
    clamp = [device for device in groups.pin_diodes if device.path.endswith("xmg_a")][0]
    assert clamp.vector("ibe") == "@n.xdut.xpin.xmg_a.nsg13_hv_nmos[ibe]"
    diode = [device for device in groups.pin_diodes if device.path.endswith("xdn_b")][0]
    assert diode.vectors() == ["@d.xdut.xpin.xdn_b.d1[id]", "@d.xdut.xpin.xdn_b.d2[id]", "@d.xdut.xpin.xdn_b.d3[id]"]
    assert diode.current_into("lb").startswith("-(")
    assert diode.current_into("la") is None


@pytest.mark.parametrize("order", ["narrow_first", "wide_first"])
def test_shunt_is_the_widest_group_in_either_order(order):
    wide = [devices.Device(f"xdut.w{index}", "sg13_hv_nmos", ("vstore", "g1", "vss", "vss"), {"w": "4u"})
            for index in range(3)]
    narrow = [devices.Device(f"xdut.n{index}", "sg13_hv_nmos", ("vss", "g2", "vstore", "vss"), {"w": "5u"})
              for index in range(2)]
    rectifier = [devices.Device("xdut.r", "sg13_hv_nmos", ("la", "lb", "vss", "vss"), {"w": "20u"})]
    listed = narrow + wide if order == "narrow_first" else wide + narrow
    groups = devices.classify(rectifier + listed)
    assert paths(groups.shunt) == ["xdut.w0", "xdut.w1", "xdut.w2"]


def test_netlist_without_pin_diodes():
    _, groups = devices.read_netlist(CASES / "pins_none" / "outlim.spice")
    assert groups.pin_diodes == []
    assert len(groups.rectifier) == 4
    assert paths(groups.shunt) == ["xdut.x4"]


@pytest.mark.parametrize("case", ["pins_garbled", "no_such_case"])
def test_garbled_or_missing_netlist_fails(case):
    with pytest.raises((ValueError, OSError)):
        devices.read_netlist(CASES / case / "outlim.spice")


def test_netlist_without_the_top_cell_fails():
    with pytest.raises(ValueError):
        devices.flatten(devices.read_subckts(".subckt other a b\nx1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n"))


def test_numbers_with_scale():
    assert devices.number("0.45u") == pytest.approx(0.45e-6)
    assert devices.number("2meg") == pytest.approx(2e6)
    assert devices.number("1.5") == 1.5
    with pytest.raises(ValueError):
        devices.number("wide")


def test_mean_of_a_known_ramp():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert devices.mean(time, values, 1.0, 3.0) == pytest.approx(2.0)
    assert devices.mean(time, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        devices.mean(time, values, 3.0, 5.0)


# Junction and pin currents of real kit devices in a known DC case, in a transient as the bench saves them
SIGN_DECK = """\
junction sign
.include {header}
.subckt top p q vss
xn p vss vss vss sg13_hv_nmos w=20u l=0.6u ng=2
xp q vss vss q sg13_hv_pmos w=20u l=0.5u ng=2
xd vss p dantenna w=10u l=10u
.ends
vp p 0 -0.7
vq q 0 -0.7
xdut p q 0 top
.control
tran 1n 20n
{sums}
meas tran n_junction avg n_junction from=10n to=20n
meas tran p_junction avg p_junction from=10n to=20n
meas tran clamp avg clamp from=10n to=20n
meas tran diode avg diode from=10n to=20n
meas tran source avg i(vp) from=10n to=20n
.endc
.end
"""


def test_junction_and_pin_current_signs(tmp_path):
    header = tmp_path / "header.spice"
    models = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_tt\n.lib {models}/cornerDIO.lib dio_tt\n"
                      f".include {models}/diodes.lib\n.temp 27\n")
    devices.prepare(tmp_path, header)
    nmos = devices.Device("xdut.xn", "sg13_hv_nmos", ("p", "vss", "vss", "vss"))
    pmos = devices.Device("xdut.xp", "sg13_hv_pmos", ("q", "vss", "vss", "q"))
    diode = devices.Device("xdut.xd", "dantenna", ("vss", "p"))
    sums = (devices.sum_lines("n_junction", [nmos.junction()]) + devices.sum_lines("p_junction", [pmos.junction()])
            + devices.sum_lines("clamp", [f"-({nmos.current_into('p')})"])
            + devices.sum_lines("diode", [f"-({diode.current_into('p')})"]))
    print("running the sign deck on kit devices")
    log, _ = devices.ngspice(tmp_path, "sign", SIGN_DECK.format(header=tmp_path / "corner.spice",
                                                               sums="\n".join(sums)))
    found = {line.split()[0]: float(line.split()[2]) for line in log.splitlines()
             if line.split()[:1] and line.split()[0] in ("n_junction", "p_junction", "clamp", "diode", "source")}

    # NMOS drain 0.7 V below its body, PMOS well 0.7 V below its drain: both forward
    assert 1e-8 < found["n_junction"] < 1e-5
    assert 1e-8 < found["p_junction"]

    # Clamp and diode deliver into the pin what its source takes out
    assert found["clamp"] > 1e-5
    assert found["diode"] > 0
    assert found["clamp"] + found["diode"] == pytest.approx(found["source"], rel=0.02)


def waveform(pgood_low=None, diodes=10e-3, junction=0.5e-3, end=12e-6, step=10e-9):
    """Stand-in waveforms of one run: the rail at 1.5 V, power-good low over PGOOD_LOW (a time pair)."""
    columns = {name: [] for name in ["time"] + negative_surge.COLUMNS}
    count = int(round(end / step))
    surge = (negative_surge.SURGE_AT, negative_surge.SURGE_AT + 2.02e-6)
    for index in range(count + 1):
        t = index * step
        inside = surge[0] + 10e-9 <= t <= surge[1] - 10e-9
        low = pgood_low is not None and pgood_low[0] <= t < pgood_low[1]
        columns["time"].append(t)
        columns["pin"].append(-0.8 if inside else 1.5)
        columns["rail"].append(1.5)
        columns["pgood"].append(0.0 if low else 1.5)
        columns["diodes"].append(diodes if inside else 0.0)
        columns["junction"].append(junction if inside else 0.0)
        columns["shunt"].append(2e-9)
        columns["others"].append(0.0)
    return columns


def test_figures_of_a_known_surge():
    print("measuring a stand-in surge with power-good back 5 us after it")
    found = negative_surge.figures(waveform(pgood_low=(3e-6, 9.02e-6)), True, True)
    assert found["pin_min_v"] == pytest.approx(-0.8)
    assert found["diodes_ma"] == pytest.approx(10.0, rel=0.01)
    assert found["junction_ma"] == pytest.approx(0.5, rel=0.01)
    assert found["junction_ratio"] == pytest.approx(0.05, rel=0.01)
    assert found["pg_return_us"] == pytest.approx(5.0, abs=0.02)
    assert found["limiter_after_ua"] == pytest.approx(0.002, rel=0.01)


def test_ratio_is_junction_over_diodes_not_the_reverse():
    found = negative_surge.figures(waveform(diodes=1e-3, junction=4e-3), True, True)
    assert found["junction_ratio"] == pytest.approx(4.0, rel=0.01)


def test_power_good_held_returns_at_once():
    found = negative_surge.figures(waveform(), True, True)
    assert found["pg_return_us"] == 0.0


def test_no_pin_diodes_prints_no_ratio():
    found = negative_surge.figures(waveform(), False, True)
    assert "junction_ratio" not in found
    assert "diodes_ma" not in found
    assert found["junction_ma"] == pytest.approx(0.5, rel=0.01)


def test_power_good_low_at_the_end_gives_no_return():
    found = negative_surge.figures(waveform(pgood_low=(3e-6, 20e-6)), True, True)
    assert "pg_return_us" not in found


def test_power_good_low_before_the_surge_gives_no_figures():
    assert negative_surge.figures(waveform(pgood_low=(0.0, 3e-6)), True, True) == {}


def test_run_too_short_after_the_surge_gives_no_limiter_figure():
    found = negative_surge.figures(waveform(end=5e-6), True, True)
    assert "limiter_after_ua" not in found
    assert "pin_min_v" in found


def test_bench_fails_on_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    print("running the negative-surge bench on a missing netlist")
    result, _ = run_command_bench("negative_surge.py", tmp_path, header, tmp_path / "missing.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    result, _ = run_command_bench("negative_surge.py", tmp_path, header, CASES / "pins_garbled" / "outlim.spice",
                                  pin="LA")
    assert result.returncode != 0


def test_deck_saves_and_sums_the_classified_devices():
    _, groups = devices.read_netlist(CASES / "pins_hierarchical" / "outlim.spice")
    text = negative_surge.deck("LA", "header.spice", "cells.spice", groups)
    assert "isurge LA 0 pwl(" in text
    assert ".save @n.xdut.xpin.xmg_a.nsg13_hv_nmos[sdint]" in text
    assert "let junction = junction + @n.xdut.xrect.xcore.xmn_a.nsg13_hv_nmos[ibe]" in text
    # Only the devices on the surged pin feed the diode sum
    assert "xmg_a" in "".join(line for line in text.splitlines() if line.startswith("let diodes"))
    assert "xmg_s" not in "".join(line for line in text.splitlines() if line.startswith("let diodes"))
    assert "fixture" not in text and "outlim.spice" not in text


def test_bench_fails_when_the_transient_is_aborted(tmp_path):
    # The hierarchical stand-in has no power-good path, and its transient stops with "timestep too small"
    # in the dantenna on LB at about 1.3 us, before the surge ends.
    header = tmp_path / "header.spice"
    models = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_tt\n.lib {models}/cornerDIO.lib dio_tt\n"
                      f".include {models}/diodes.lib\n.temp 27\n.param vref=0.6 ibias=50n\n")
    print("running the negative-surge bench on a stand-in whose transient stops early")
    result, found = run_command_bench("negative_surge.py", tmp_path, header,
                                      CASES / "pins_hierarchical" / "outlim.spice", pin="VSTORE")
    assert result.returncode != 0
    assert found == {}
    assert "no data written" in (tmp_path / "negative_surge.log").read_text()
    assert not (tmp_path / "negative_surge.txt").exists()
