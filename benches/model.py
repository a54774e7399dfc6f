#!/usr/bin/env python3
"""OUTLIM model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Limiter with its loop closed and the trim code of the benches, fed by a current into the rail
STATIC = """\
OUTLIM limiter static curve at 10 uA and 1 mA
.include {header}
.include {netlist}
.include {root}/benches/trim.inc
irail 0 rail dc 10u
xlim rail gate gate trim1_pin trim0_pin 0 limiter
.nodeset v(rail)={{vdd + 0.5}}
.option method=gear reltol=1e-6
.control
op
let v_10ua_v = v(rail)
print v_10ua_v
alter irail dc = 1m
op
let v_1ma_v = v(rail)
print v_1ma_v
* slope from 10% either side of 1 mA, taken in ln(i) so that an exponential gives its own slope exactly
dc irail 0.9090909m 1.1m 0.1909091m
let r_1ma_ohm = (v(rail)[1] - v(rail)[0]) / (1m * ln(1.1 * 1.1))
print r_1ma_ohm
.endc
.end
"""

# Loop broken between DRIVE and GATE at 1 mA, as in the stability bench
# The stability bench itself is not reused, because its 10 mA run fails outright on a limiter that cannot sink 10 mA.
CROSSOVER = """\
OUTLIM limiter loop crossover at 1 mA
.include {header}
.include {netlist}
iload 0 rail dc 1m
rleak rail 0 10meg
cext ext 0 1n
resr rail ext 0.1
xlim rail drive gate rail 0 0 limiter
vinj gate drive dc 0 ac 1
iinj 0 gate dc 0 ac 0
.nodeset v(rail)={{vdd + 0.9}}
.option method=gear reltol=1e-4
.control
op
ac dec 40 10k 10g
set vplot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g
set iplot = $curplot
let tv = -{{$vplot}}.v(drive) / {{$vplot}}.v(gate)
let ti = {{$iplot}}.i(vinj) / (1 - {{$iplot}}.i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc when loop_db=0 fall=1
meas ac phase find loop_deg at=fc
let fc_1ma_mhz = fc / 1e6
let pm_1ma_deg = 180 + phase
print fc_1ma_mhz pm_1ma_deg
.endc
.end
"""

# Limiter alone on 1 nF, under the surge of the surge bench
SURGE = """\
OUTLIM limiter surge on transistors
.include {header}
.include {netlist}
.include {root}/benches/trim.inc
cstore rail 0 1n
isurge 0 rail pwl(0 0 1u 0 1.01u 10m 3.01u 10m 3.02u 0)
xlim rail gate gate trim1_pin trim0_pin 0 limiter
.ic v(rail)=2.5
.option method=gear reltol=1e-4
.control
tran 0.2n 3.5u 0 1n
meas tran rail_before_v avg v(rail) from=0.8u to=1u
meas tran transistor_peak_v max v(rail) from=1u to=3.01u
meas tran transistor_settled_v avg v(rail) from=2.91u to=3.01u
print rail_before_v transistor_peak_v transistor_settled_v
set wr_singlescale
wrdata surge_rail.txt v(rail)
.endc
.end
"""


def figures(log, names):
    """Take the named "name = number" lines of a log, and fail on any that is missing or not finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def ngspice(folder, name, deck, names):
    """Run one deck in the run folder and return its figures."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"model: ngspice {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {path.name}, see {name}.log")
    return figures(log, names)


def drive_limit(v_10ua, v_1ma, r_1ma, low=10e-6, high=1e-3):
    """Current that the static curve bends towards, from its two points and its slope at the upper one.

    The curve is 1/i = A exp(-(v - v_1ma)/slope) + 1/i_max. A curve that is at least as steep at 1 mA as the
    exponential through both points has no bend, and gives infinity.
    """
    rise = v_1ma - v_10ua
    if not rise > 0 or not r_1ma > 0:
        raise RuntimeError(f"static curve not rising: {v_10ua} V, {v_1ma} V, {r_1ma} Ohm")
    if r_1ma * high <= rise / math.log(high / low):
        return math.inf

    # Find the slope that meets both points with the curve's resistance at 1 mA
    def excess(slope):
        # A slope small enough to overflow expm1 is far too steep, so its excess is positive.
        if rise / slope > 700:
            return math.inf
        return slope / (r_1ma * high ** 2) * math.expm1(rise / slope) - (1 / low - 1 / high)
    lower, upper = 1e-6, r_1ma * high
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if excess(middle) > 0:
            lower = middle
        else:
            upper = middle
    slope = math.sqrt(lower * upper)
    return 1.0 / (1 / high - slope / (r_1ma * high ** 2))


def lag_s(fc_mhz, margin_deg):
    """Time constant of the first-order lag that gives the model's loop the limiter's crossover and margin.

    The rail capacitor already gives 90 degrees at the crossover, so the lag supplies the rest of the phase,
    and none when the margin is 90 degrees or more.
    """
    if not fc_mhz > 0 or not 0 < margin_deg < 180:
        raise RuntimeError(f"crossover {fc_mhz} MHz with {margin_deg} degrees of margin is not a loop")
    return max(0.0, math.tan(math.radians(90.0 - margin_deg))) / (2.0 * math.pi * fc_mhz * 1e6)


def model_surge(folder, v_10ua, v_1ma, i_max, lag, quiescent=0.0):
    """Run the rail model under the surge in Icarus and return its peak and settled rail."""
    if not v_1ma > v_10ua:
        raise RuntimeError(f"rail at 1 mA ({v_1ma} V) is not above the rail at 10 uA ({v_10ua} V)")
    binary = folder / "tb_surge.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary),
                    "-P", f"tb_surge.V_10UA={v_10ua:.9g}", "-P", f"tb_surge.V_1MA={v_1ma:.9g}",
                    "-P", f"tb_surge.I_MAX={min(i_max, 1e9):.9g}",
                    "-P", f"tb_surge.T_LAG={lag:.9g}", "-P", f"tb_surge.I_QUIESCENT={quiescent:.9g}",
                    str(ROOT / "model" / "outlim_rail.sv"), str(ROOT / "model" / "tb_surge.sv")]
    print("model: iverilog tb_surge", flush=True)
    result = subprocess.run(compile_line, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "tb_surge.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError("the model run failed, see tb_surge.log")
    return figures(log, ["peak_v", "settled_v"])


def settled_error_mv(model_v, transistor_v):
    return abs(model_v - transistor_v) * 1000.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1"] + [f"osdi '{pdk / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT}

    # Simulate the limiter's parameters, never its 10 mA point
    static = ngspice(folder, "static", STATIC.format(**paths), ["v_10ua_v", "v_1ma_v", "r_1ma_ohm"])
    crossover = ngspice(folder, "crossover", CROSSOVER.format(**paths), ["fc_1ma_mhz", "pm_1ma_deg"])
    lag = lag_s(crossover["fc_1ma_mhz"], crossover["pm_1ma_deg"])
    i_max = drive_limit(static["v_10ua_v"], static["v_1ma_v"], static["r_1ma_ohm"])
    print(f"v_10ua_v = {static['v_10ua_v']:.6f}")
    print(f"v_1ma_v = {static['v_1ma_v']:.6f}")
    print(f"r_1ma_ohm = {static['r_1ma_ohm']:.4f}")
    print(f"i_max_ma = {i_max * 1e3:.4f}" if math.isfinite(i_max) else "model: static curve has no bend")
    print(f"fc_1ma_mhz = {crossover['fc_1ma_mhz']:.4f}")
    print(f"pm_1ma_deg = {crossover['pm_1ma_deg']:.3f}")
    print(f"lag_ns = {lag * 1e9:.4f}")

    # Run the surge on the model and on the transistors
    model = model_surge(folder, static["v_10ua_v"], static["v_1ma_v"], i_max, lag)
    transistors = ngspice(folder, "surge", SURGE.format(**paths),
                          ["rail_before_v", "transistor_peak_v", "transistor_settled_v"])
    if abs(transistors["rail_before_v"] - 2.5) > 0.05:
        raise RuntimeError(f"transistor rail started at {transistors['rail_before_v']} V, not 2.5 V")
    print(f"transistor_peak_v = {transistors['transistor_peak_v']:.6f}")
    print(f"transistor_settled_v = {transistors['transistor_settled_v']:.6f}")
    print(f"peak_v = {model['peak_v']:.6f}")
    print(f"settled_v = {model['settled_v']:.6f}")
    print(f"settled_error_mv = {settled_error_mv(model['settled_v'], transistors['transistor_settled_v']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
