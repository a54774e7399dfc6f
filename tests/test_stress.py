# Device stress bench

import json
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_command_bench

sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402
import stress  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

# Known answers of the stand-ins, in volts and seconds: a hold plus the parts of both edges above the rating
# drain 0 to 6 V with 100 ns edges, held 1 us, gate at -1 V
DRAIN_OVER_5V3 = 1e-6 + 2 * 0.1e-6 * (6 - 5.3) / 6
GATE_DRAIN_OVER_3V3 = 1e-6 + 2 * 0.1e-6 * (7 - 3.3) / 6
# gate 0 to -8 V with 100 ns edges, held 0.3 us
PULSE_OVER_3V3 = 0.3e-6 + 2 * 0.1e-6 * (8 - 3.3) / 8
# cathode 0 to 12 V with 100 ns edges, held 1 us
CATHODE_OVER_RATING = 1e-6 + 2 * 0.1e-6 * (12 - 11.64) / 12
# gate 0 to 4 V in 100 ns at 3 us, held to the end of the 3.5 us surge run
HELD_OVER_3V3 = 3.5e-6 - 3e-6 - 0.1e-6 * 3.3 / 4

def run_bench(tmp_path, case, bench="surge", pin="", polarity=""):
    """Run the stress bench on the stand-in netlist of tests/cases/CASE; return the result and printed figures."""
    header = tmp_path / "header.spice"
    models = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_tt\n.lib {models}/cornerDIO.lib dio_tt\n.temp 27\n"
                      f".param vdd=2.5 vref=0.6 ibias=5e-08\n.param bench={bench}\n")
    print(f"running the stress bench on case {case}, {bench} {pin} {polarity}")
    return run_command_bench("stress.py", tmp_path, header, CASES / case / "outlim.spice", bench=bench, corner="tt",
                             pin=pin, polarity=polarity)


def rows_by_device(tmp_path):
    record = json.loads((tmp_path / stress.RESULT).read_text())
    return {(row["model"], tuple(row["nets"])): row for row in record["rows"]}


@pytest.mark.parametrize("case", ["stress_known", "stress_swapped"])
def test_bench_on_known_voltages(tmp_path, case):
    result, found = run_bench(tmp_path, case)
    assert result.returncode == 0, result.stderr

    # worst gate on the PMOS pulse, worst drain-source on the NMOS, in either order
    assert found["gate_max_v"] == pytest.approx(8.0, abs=0.01)
    assert found["drain_source_max_v"] == pytest.approx(6.0, abs=0.01)
    assert found["reverse_max_v"] == pytest.approx(12.0, abs=0.01)
    assert found["over_rating_rows"] == 4
    named = [line for line in result.stdout.splitlines() if line.startswith("stress: gate_max_v")]
    assert len(named) == 1 and "gate-source on " in named[0] and "sg13_hv_pmos vss,xcmp_h,vss,vss" in named[0]

    rows = rows_by_device(tmp_path)
    nmos = rows[("sg13_hv_nmos", ("xlim_d", "xlim_g", "xlim_s", "vss"))]["figures"]
    assert nmos["gs"]["max"] == pytest.approx(1.0, abs=0.01)
    assert nmos["gs"]["over_s"] == 0
    assert nmos["gd"]["max"] == pytest.approx(7.0, abs=0.01)
    assert nmos["gd"]["over_s"] == pytest.approx(GATE_DRAIN_OVER_3V3, rel=0.01)
    assert nmos["ds"]["max"] == pytest.approx(6.0, abs=0.01)
    assert nmos["ds"]["over_s"] == pytest.approx(DRAIN_OVER_5V3, rel=0.01)
    assert not nmos["ds"]["at_end"] and not nmos["gd"]["at_end"]
    held = rows[("sg13_hv_nmos", ("vss", "xcmp_j", "vss", "vss"))]["figures"]["gs"]
    assert held["max"] == pytest.approx(4.0, abs=0.01)
    assert held["over_s"] == pytest.approx(HELD_OVER_3V3, rel=0.01)
    assert held["at_end"]
    pmos = rows[("sg13_hv_pmos", ("vss", "xcmp_h", "vss", "vss"))]
    assert pmos["rated_length"] is False
    assert pmos["figures"]["gs"]["max"] == pytest.approx(8.0, abs=0.01)
    assert pmos["figures"]["gs"]["over_s"] == pytest.approx(PULSE_OVER_3V3, rel=0.01)
    assert pmos["figures"]["ds"]["max"] == 0
    diode = rows[("dantenna", ("vss", "xpin_k"))]["figures"]["reverse"]
    assert diode["max"] == pytest.approx(12.0, abs=0.01)
    assert diode["over_s"] == pytest.approx(CATHODE_OVER_RATING, rel=0.01)
    assert not diode["at_end"]


@pytest.mark.parametrize("polarity", ["pos", "neg"])
def test_bench_runs_the_hbm_deck(tmp_path, polarity):
    # 1 kV through the tester into 10 Ohm peaks at 6.068 V, across the NMOS from VSTORE to VSS
    result, found = run_bench(tmp_path, "hbm_resistor", "hbm", "VSTORE", polarity)
    assert result.returncode == 0, result.stderr
    rows = rows_by_device(tmp_path)
    clamp = rows[("sg13_hv_nmos", ("vstore", "vss", "vss", "vss"))]["figures"]
    assert clamp["ds"]["max"] == pytest.approx(6.068, rel=0.01)
    assert clamp["gd"]["max"] == pytest.approx(6.068, rel=0.01)
    assert clamp["gs"]["max"] == 0
    assert 0 < clamp["ds"]["over_s"] < 100e-9
    assert found["drain_source_max_v"] == pytest.approx(6.068, rel=0.01)


@pytest.mark.parametrize("case", ["pins_garbled", "no_such_case"])
def test_bench_fails_on_a_garbled_or_missing_netlist(tmp_path, case):
    result, found = run_bench(tmp_path, case)
    assert result.returncode != 0
    assert found == {}
    assert not (tmp_path / stress.RESULT).exists()


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_BENCH": "knee"},
    {"SIGNOFF_BENCH": "surge", "SIGNOFF_PIN": "LA"},
    {"SIGNOFF_BENCH": "hbm", "SIGNOFF_PIN": "VSTORE"},
    {"SIGNOFF_BENCH": "negative_surge", "SIGNOFF_PIN": "VLOAD"},
    {}])
def test_cases_that_the_benches_do_not_take(environment):
    with pytest.raises(RuntimeError):
        stress.case_from(environment)


def test_case_names():
    assert stress.case_from({"SIGNOFF_BENCH": "hbm", "SIGNOFF_PIN": "la", "SIGNOFF_POLARITY": "neg"}).name == \
        "hbm LA neg"
    assert stress.case_from({"SIGNOFF_BENCH": "system"}).name == "system"


def test_values_must_all_be_printed_and_finite():
    pair_list = {("a", "b"): [3.3]}
    names = stress.expected_names(pair_list)
    good = "\n".join(f"{name} = 1.0" for name in names)
    assert stress.read_values(good, names)["stress0_up0"] == 1.0
    with pytest.raises(RuntimeError):
        stress.read_values(good.replace("stress0_dn0 = 1.0", ""), names)
    with pytest.raises(RuntimeError):
        stress.read_values(good.replace("stress0_hi = 1.0", "stress0_hi = nan"), names)
    with pytest.raises(ValueError):
        stress.read_values(good.replace("stress0_lo = 1.0", "stress0_lo = garbled"), names)


def test_figure_signs():
    # v(a) - v(b) spans -2 V to 5 V and ends at 4 V; 1 ns above 3.3 V, 0 ns below -3.3 V
    pair_list = {("a", "b"): [3.3, 11.64]}
    values = {"stress0_hi": 5.0, "stress0_lo": -2.0, "stress0_last": 4.0, "stress0_up0": 1e-9, "stress0_dn0": 0.0,
              "stress0_up1": 0.0, "stress0_dn1": 0.0}
    nodes = {"a": "a", "b": "b"}
    gate = stress.figure(stress.Quantity("gs", "b", "a", 3.3), nodes, pair_list, values)
    assert gate == {"max": 5.0, "over_s": 1e-9, "at_end": True, "rating": 3.3}
    reverse = stress.figure(stress.Quantity("reverse", "b", "a", 11.64, signed=True), nodes, pair_list, values)
    assert reverse["max"] == 2.0 and not reverse["at_end"]
    forward = stress.figure(stress.Quantity("reverse", "a", "b", 11.64, signed=True), nodes, pair_list, values)
    assert forward["max"] == 5.0


def test_deck_saves_every_pair_and_drops_the_bench_measures():
    everything, _ = devices.read_netlist(CASES / "stress_known" / "outlim.spice")
    base = stress.plain_deck("surge", "h.spice", "n.spice")
    assert "meas" not in base and "wrdata" not in base and "tran 0.2n 3.5u 0 1n" in base
    nodes = stress.top_nodes(base, ["la", "lb", "vstore", "vload", "pgood", "vref", "ibias", "trim1", "trim0", "vss"])
    assert nodes["vss"] == "0" and nodes["la"] == "la"
    text = stress.with_stress(base, stress.pairs(everything, nodes))
    assert ".save v(xdut.xlim_d)" in text and ".save v(xdut.xpin_k)" in text
    assert text.index("let stress_n") > text.index("tran 0.2n") and text.index("let stress_n") < text.index(".endc")


def test_deck_without_the_top_cell_fails():
    with pytest.raises(ValueError):
        stress.top_nodes("title\nr1 a 0 1\n.end\n", ["la", "vss"])


def extracted(nets, model="sg13_hv_nmos"):
    return devices.Device("xdut.x0", model, nets, {"w": "1u", "l": "0.6u"})


@pytest.mark.parametrize("nets, block, placed", [
    (("vss", "vss", "p", "vss"), "xcl", ("p", "vss", "vss", "vss")),
    (("vss", "p", "q", "vss"), "xsw", ("q", "p", "vss", "vss")),
    (("xsw_n", "p", "vss", "vss"), "xsw", ("xsw_n", "p", "vss", "vss")),
    (("vss", "vss", "vss", "vss"), "layout only", ("vss", "vss", "vss", "vss"))])
def test_block_and_orientation_from_the_schematic(nets, block, placed):
    blocks = stress.Blocks(CASES / "stress_blocks" / "outlim_top.spice")
    found, device = blocks.place(extracted(nets))
    assert found == block
    assert device.nets == placed


def test_fingers_turned_either_way_share_a_row():
    blocks = stress.Blocks(CASES / "stress_blocks" / "outlim_top.spice")
    grouped = stress.rows([extracted(("q", "p", "vss", "vss")), extracted(("vss", "p", "q", "vss"))], blocks)
    assert [len(members) for members in grouped.values()] == [2]


def record(corner, case, gate, drain_source, over_s):
    row = {"block": "xsw", "model": "sg13_hv_pmos", "nets": ["vload", "pgoodb", "vstore", "vstore"], "w": "5u",
           "l": "0.4u", "count": 12, "instances": ["xdut.x21"], "rated_length": False,
           "figures": {"gs": {"max": gate, "over_s": over_s, "at_end": over_s > 0, "rating": 3.3},
                       "gd": {"max": 1.0, "over_s": 0.0, "at_end": False, "rating": 3.3},
                       "ds": {"max": drain_source, "over_s": 0.0, "at_end": False, "rating": 5.3}}}
    return {"bench": case, "pin": "", "polarity": "", "case": case, "corner": corner, "end_s": 1e-6, "cpu_s": 30.0,
            "rows": [row]}


def write_records(folder, records):
    for index, item in enumerate(records):
        (folder / f"run{index}").mkdir(parents=True)
        (folder / f"run{index}" / stress.RESULT).write_text(json.dumps(item))


def summary(folder):
    print(f"summarizing {folder}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py"), "--summary", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_run_in_either_order(tmp_path, order):
    runs = [record("tt", "surge", 2.0, 4.0, 0.0), record("slow", "hbm VSTORE pos", 4.5, 3.0, 20e-9)]
    write_records(tmp_path, runs[::order])
    result = summary(tmp_path)
    assert result.returncode == 0, result.stderr
    table = (tmp_path / "stress.md").read_text()
    line = [text for text in table.splitlines() if text.startswith("| xsw | sg13_hv_pmos")][0]
    assert "| 4.500 | hbm VSTORE pos, slow |" in line
    assert "| 4.000 | surge, tt |" in line
    assert "| no |" in line and "20 ns to the end (hbm VSTORE pos, slow)" in line
    over = table[table.index("## Over the ratings"):]
    assert "gate-source | 3.3 | 4.500 | hbm VSTORE pos, slow | 20 ns to the end | hbm VSTORE pos, slow | 1 of 2 |" \
        in over
    assert "gate-drain" not in over
    assert "1.0 min of ngspice CPU time" in table


def test_summary_fails_on_missing_garbled_or_mixed_records(tmp_path):
    assert summary(tmp_path / "empty").returncode != 0
    garbled = tmp_path / "garbled"
    (garbled / "run0").mkdir(parents=True)
    (garbled / "run0" / stress.RESULT).write_text('{"case": "surge", "rows": [')
    assert summary(garbled).returncode != 0
    assert not (garbled / "stress.md").exists()
    mixed = tmp_path / "mixed"
    other = record("tt", "system", 1.0, 1.0, 0.0)
    other["rows"][0]["nets"] = ["vload", "pgood", "vstore", "vstore"]
    write_records(mixed, [record("tt", "surge", 1.0, 1.0, 0.0), other])
    assert summary(mixed).returncode != 0
