#!/usr/bin/env python3
"""OUTLIM negative surge"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402

SURGE_AT = 2e-6
SURGE_RISE = 10e-9
SURGE_HOLD = 2e-6
SURGE_CURRENT = 10e-3
HOLD_AFTER = 2e-6
RUN_AFTER = 22e-6
COIL_PERIOD = 1 / 13.56e6
PG_STOP_V = 0.9

COLUMNS = ["pin", "rail", "pgood", "diodes", "junction", "shunt", "others"]

DECK = """\
OUTLIM negative surge out of {pin}
.include {header}
.include {netlist}

.param coil_peak=2.0
{board}
* load behind the power-good switch, which the flag already holds on
rload VLOAD 0 15k

* surge drawn out of the pin, 10 ns edges
isurge {pin} 0 pwl(0 0 {start:.6g} 0 {top:.6g} {current:.6g} {fall:.6g} {current:.6g} {end:.6g} 0)

* Start with the rail loaded, the bridge latched and power-good high, as in the fade bench.
.ic v(VSTORE)=1.55 v(LA)=1.55 v(LB)=0 v(PGOOD)=1.55
.save v(LA) v(LB) v(VSTORE) v(PGOOD)
{saves}

* Loosen the tolerances, because the kit's junction diode on VSTORE stopped the fast corner with
* "timestep too small" as the rail crossed VSS, at the defaults and with them tightened alike.
.option chgtol=1e-14 abstol=1e-10 reltol=1e-3 gmin=1e-12

.control
* run to the surge's end
stop when time > {end:.6g}
tran 0.5n {last:.6g} 0 0.5n

* Run on in 0.5 us steps until power-good is high, because a stop on the flag itself ended
* the run at once with the flag still low.
* A resume that does not move the run on means that the transient was aborted, so the loop ends there
* and no data is written.
let stopped_at = time[length(time) - 1]
let flag = v(PGOOD)[length(time) - 1]
let stalled = stopped_at lt {end:.6g}
while stopped_at < {last_guard:.6g} & flag < {pg_stop} & stalled = 0
  let previous = stopped_at
  let next_stop = stopped_at + 0.5u
  delete all
  stop when time > $&next_stop
  resume
  let stopped_at = time[length(time) - 1]
  let flag = v(PGOOD)[length(time) - 1]
  let stalled = stopped_at le previous
end

* hold 2 us more for the limiter's release, unless the run has ended
let stopped_at = time[length(time) - 1]
if stopped_at < {last_guard:.6g} & stalled = 0
  let hold_until = stopped_at + {hold:.6g}
  delete all
  stop when time > $&hold_until
  resume
  let stopped_at = time[length(time) - 1]
  let stalled = (stopped_at lt hold_until - 1n) and (stopped_at lt {last_guard:.6g})
end

* sum the device currents
{sums}

* copy the nodes under names of their own, because wrdata writes a repeated vector once
let pin = v({pin})
let rail = v(VSTORE)
let pgood = v(PGOOD)
set wr_singlescale
set wr_vecnames
if stalled = 0
  wrdata negative_surge.txt pin rail pgood diodes junction shunt others
else
  echo "negative surge: the transient stopped at $&stopped_at s; no data written"
end
.endc
.end
"""


def deck(pin, header, netlist, groups):
    """The deck, with the saved vectors and the sums that the figures need."""
    net = pin.lower()
    saves = []
    for device in groups.rectifier + groups.pin_diodes + groups.shunt:
        saves += device.vectors()
    saves += [device.junction() for device in groups.others if device.is_mos]
    sums = []
    sums += devices.sum_lines("diodes", [f"-({device.current_into(net)})" for device in groups.pin_diodes
                                         if device.current_into(net)])
    sums += devices.sum_lines("junction", [device.junction() for device in groups.rectifier])
    sums += devices.sum_lines("shunt", [device.current_into("vstore") for device in groups.shunt])
    sums += devices.sum_lines("others", [device.junction() for device in groups.others if device.is_mos])
    start = SURGE_AT
    end = start + SURGE_HOLD + 2 * SURGE_RISE
    return DECK.format(
        pin=pin, header=header, netlist=netlist, board=devices.inline(),
        saves="\n".join(f".save {name}" for name in saves),
        sums="\n".join(sums), start=start, top=start + SURGE_RISE, fall=start + SURGE_RISE + SURGE_HOLD,
        end=end, current=SURGE_CURRENT, pg_stop=PG_STOP_V, last=end + RUN_AFTER,
        last_guard=end + RUN_AFTER - 10e-9, hold=HOLD_AFTER)


def pg_margin(pgood, rail):
    """Power-good above half the rail counts as high, and only once the rail is above 1 V."""
    return [flag - 0.5 * volts - (0.5 if volts < 1.0 else 0.0) for flag, volts in zip(pgood, rail)]


def return_time(time, margin, since):
    """First time after SINCE from which power-good stays high to the end, or None if it is low at the end."""
    if margin[-1] <= 0:
        return None
    last_low = None
    for index, (t, value) in enumerate(zip(time, margin)):
        if t >= since and value <= 0:
            last_low = index
    if last_low is None:
        return since
    t0, t1 = time[last_low], time[last_low + 1]
    m0, m1 = margin[last_low], margin[last_low + 1]
    return t0 + (t1 - t0) * (0 - m0) / (m1 - m0)


def figures(columns, has_diodes, has_shunt):
    """Figures of one run from its waveforms, each left out when its event is missing."""
    time = columns["time"]
    start = SURGE_AT
    top, fall = start + SURGE_RISE, start + SURGE_RISE + SURGE_HOLD
    end = fall + SURGE_RISE
    margin = pg_margin(columns["pgood"], columns["rail"])
    found = {}

    # operating before the surge
    before = [value for t, value in zip(time, margin) if start - 1e-6 <= t <= start]
    if not before or min(before) <= 0:
        print("negative_surge: power-good was not high before the surge; no figures")
        return found
    if time[-1] < end:
        print("negative_surge: run ended before the surge did; no figures")
        return found
    found["rail_before_v"] = devices.mean(time, columns["rail"], start - 1e-6, start)

    # pin and currents through the surge
    found["pin_min_v"] = min(value for t, value in zip(time, columns["pin"]) if t >= start)
    junction = devices.mean(time, columns["junction"], top, fall) * 1e3
    found["junction_ma"] = junction
    if has_diodes:
        diodes = devices.mean(time, columns["diodes"], top, fall) * 1e3
        found["diodes_ma"] = diodes
        if diodes > 0:
            found["junction_ratio"] = junction / diodes
        else:
            print("negative_surge: pin diodes carry no current; no ratio")
    else:
        print("negative_surge: no pin diode devices in the netlist; no ratio")
    found["others_junction_ma"] = devices.mean(time, columns["others"], top, fall) * 1e3

    # power-good return
    returned = return_time(time, margin, end)
    if returned is None:
        print("negative_surge: power-good is low at the end of the run; no return time")
    else:
        found["pg_return_us"] = (returned - end) * 1e6

    # limiter and rail over the last seven coil cycles, at least 2 us after the surge
    window = 7 * COIL_PERIOD
    settled_from = max(end, returned if returned is not None else end)
    if time[-1] - window >= settled_from + 1e-6:
        if has_shunt:
            found["limiter_after_ua"] = devices.mean(time, columns["shunt"], time[-1] - window, time[-1]) * 1e6
        found["rail_after_v"] = devices.mean(time, columns["rail"], time[-1] - window, time[-1])
    else:
        print("negative_surge: run too short after the surge; no limiter figure")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pin = os.environ.get("SIGNOFF_PIN", "LA").upper()
    if pin.lower() not in devices.PINS:
        raise RuntimeError(f"pin {pin} is not one of LA, LB and VSTORE")
    header = devices.prepare(folder, os.environ["SIGNOFF_HEADER"])

    # Classify the devices
    everything, groups = devices.read_netlist(os.environ["SIGNOFF_NETLIST"])
    print(f"negative_surge: {len(everything)} devices, {len(groups.rectifier)} in the rectifier, "
          f"{len(groups.pin_diodes)} pin diode devices, {len(groups.shunt)} in the shunt", flush=True)

    # Run the surge
    print(f"negative_surge: ngspice, 10 mA out of {pin}", flush=True)
    _, cpu = devices.ngspice(folder, "negative_surge", deck(pin, header, os.environ["SIGNOFF_NETLIST"], groups))
    print(f"negative_surge: ngspice took {cpu:.0f} s of CPU time")
    columns = devices.read_columns(folder / "negative_surge.txt")
    missing = [name for name in ["time"] + COLUMNS if name not in columns]
    if missing:
        raise RuntimeError(f"negative_surge.txt holds no {', '.join(missing)}")

    for name, value in figures(columns, bool(groups.pin_diodes), bool(groups.shunt)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"negative_surge: {error}", file=sys.stderr)
        sys.exit(1)
