#!/usr/bin/env python3
"""OUTLIM HBM-style discharge"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402

RUN = 1e-6

# The kit's diodevss_2kv is rated 2 kV HBM (1.33 A peak) with 58.08 um of junction perimeter, so a
# junction diode is given that current per micrometre of perimeter.
DIODE_A_PER_UM = 1.33 / 58.08

DECK = """\
OUTLIM HBM discharge of {level:g} V into {pin}
.include {header}
.include {netlist}

xdut LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 0 outlim

* tester: 100 pF through 7.5 uH and 1.5 kOhm, which gives a rise near 10 ns
chbm charged 0 100p
lhbm charged tester 7.5u
rhbm tester {pin} 1.5k

* open pins, held only by the tester's leakage
{leaks}
{mounted}
.ic v(charged)={charge:g}
.option method=gear reltol=1e-4 rshunt=1e12
.save v(charged) {nodes}
{saves}

.control
tran 0.2n {run:g} 0 0.2n uic

* sum the device currents
{sums}

set wr_singlescale
set wr_vecnames
wrdata hbm.txt {columns}
.endc
.end
"""


def deck(pin, level, polarity, mounted, header, netlist, groups, everything):
    """One discharge, saving every MOS terminal and the current of every diode path."""
    mos = [device for device in everything if device.is_mos]
    nets = sorted({devices.node(net) for device in mos for net in device.nets} - {"0"})
    columns = [f"v({net})" for net in nets]
    saves, sums = [], []
    for index, device in enumerate(groups.pin_diodes):
        saves += device.vectors()
        pin_net = [net for net in device.nets if net in devices.PINS][0]
        sums += devices.sum_lines(f"pd{index}", [f"-({device.current_into(pin_net)})"])
        columns.append(f"pd{index}")
    for index, device in enumerate(groups.rectifier):
        saves.append(device.junction())
        sums.append(f"let rj{index} = {device.junction()}")
        columns.append(f"rj{index}")
    leaks = "\n".join(f"rleak_{port} {port.upper()} 0 1g" for port in devices.PORTS if port != pin.lower())
    return DECK.format(
        level=level, pin=pin, header=header, netlist=netlist, leaks=leaks,
        mounted="\n* storage capacitor mounted\ncstore VSTORE 0 1n\n" if mounted else "",
        charge=polarity * level, nodes=" ".join(f"v({net})" for net in nets),
        saves="\n".join(f".save {name}" for name in saves), run=RUN, sums="\n".join(sums),
        columns=" ".join(columns))


def peak(values):
    """Value of largest magnitude, with its sign."""
    return max(values, key=abs)


def voltage(columns, net):
    name = devices.node(net)
    if name == "0":
        return [0.0] * len(columns["time"])
    return columns[f"v({name})"]


def stress(columns, everything):
    """Largest drain-source and gate voltage of any MOS, each with its device."""
    worst_ds, worst_gate = (0.0, None), (0.0, None)
    for device in everything:
        if not device.is_mos:
            continue
        drain, gate, source, _ = (voltage(columns, net) for net in device.nets)
        ds = max(abs(d - s) for d, s in zip(drain, source))
        gs = max(max(abs(g - d), abs(g - s)) for g, d, s in zip(gate, drain, source))
        if ds > worst_ds[0]:
            worst_ds = (ds, device)
        if gs > worst_gate[0]:
            worst_gate = (gs, device)
    return worst_ds, worst_gate


def diode_rating_a(device):
    """Peak current that a junction diode takes by the kit's 2 kV diode, or None for a MOS."""
    if not device.is_diode:
        return None
    width = devices.number(device.params.get("w", "0.78u"))
    length = devices.number(device.params.get("l", "0.78u"))
    return DIODE_A_PER_UM * 2 * (width + length) * 1e6


def figures(columns, groups, everything, tag):
    """Figures of one discharge, printed under TAG (pos, neg, cap_pos, cap_neg)."""
    found = {}
    for pin in devices.PINS:
        found[f"{tag}_{pin}_peak_v"] = peak(columns[f"v({pin})"])
    (ds, ds_device), (gate, gate_device) = stress(columns, everything)
    if ds_device is None or gate_device is None:
        raise RuntimeError("no MOS voltages in the waveforms")
    found[f"{tag}_vds_max_v"] = ds
    found[f"{tag}_vgate_max_v"] = gate
    print(f"hbm: {tag}: largest drain-source {ds:.3g} V on {ds_device.path} {ds_device.model} "
          f"{' '.join(ds_device.nets)}")
    print(f"hbm: {tag}: largest gate voltage {gate:.3g} V on {gate_device.path} {gate_device.model} "
          f"{' '.join(gate_device.nets)}" + ("" if devices.rated_length(gate_device) else ", below the rated length"))

    # diode paths against their ratings
    within = ds <= devices.DRAIN_SOURCE_RATING_V and gate <= devices.GATE_RATING_V
    diode_peak = 0.0
    for index, device in enumerate(groups.pin_diodes):
        current = peak(columns[f"pd{index}"])
        diode_peak = max(diode_peak, abs(current))
        rating = diode_rating_a(device)
        pin_voltage = voltage(columns, [net for net in device.nets if net in devices.PINS][0])
        reverse = max(abs(v) for v in pin_voltage)
        note = "" if rating is None else f", rated {rating * 1e3:.0f} mA"
        print(f"hbm: {tag}: {device.path} {device.model} peak {current * 1e3:.4g} mA into its pin{note}")
        if rating is not None and (abs(current) > rating or reverse > devices.JUNCTION_RATING_V[device.model]):
            within = False
    if groups.pin_diodes:
        found[f"{tag}_diodes_peak_ma"] = diode_peak * 1e3
    junction_peak = 0.0
    for index, device in enumerate(groups.rectifier):
        junction_peak = max(junction_peak, abs(peak(columns[f"rj{index}"])))
    found[f"{tag}_junction_peak_ma"] = junction_peak * 1e3
    found[f"{tag}_within_ratings"] = 1.0 if within else 0.0
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pin = os.environ.get("SIGNOFF_PIN", "VSTORE").upper()
    level = float(os.environ.get("SIGNOFF_LEVEL", "1000"))
    mounted = float(os.environ.get("SIGNOFF_MOUNTED", "0")) != 0
    if pin.lower() not in devices.PINS or not level > 0:
        raise RuntimeError(f"pin {pin} at {level} V is not a discharge that this bench makes")
    header = devices.prepare(folder, os.environ["SIGNOFF_HEADER"])
    everything, groups = devices.read_netlist(os.environ["SIGNOFF_NETLIST"])
    print(f"hbm: {len(everything)} devices, {len(groups.pin_diodes)} pin diode devices, "
          f"{len(groups.rectifier)} in the rectifier", flush=True)

    # Discharge both polarities
    for polarity, name in ((1, "pos"), (-1, "neg")):
        tag = f"cap_{name}" if mounted else name
        print(f"hbm: ngspice, {polarity * level:+g} V into {pin}" + (" with 1 nF on VSTORE" if mounted else ""),
              flush=True)
        text = deck(pin, level, polarity, mounted, header, os.environ["SIGNOFF_NETLIST"], groups, everything)
        _, cpu = devices.ngspice(folder, f"hbm_{name}", text)
        print(f"hbm: ngspice took {cpu:.0f} s of CPU time")
        (folder / "hbm.txt").rename(folder / f"hbm_{name}.txt")
        columns = devices.read_columns(folder / f"hbm_{name}.txt")
        for figure, value in figures(columns, groups, everything, tag).items():
            print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"hbm: {error}", file=sys.stderr)
        sys.exit(1)
