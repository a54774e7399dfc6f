#!/usr/bin/env python3
"""OUTLIM model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# The idle term of the model is a conductance through the origin matched at this rail
IDLE_RAIL_V = 2.5
CEILING_RAIL_V = 3.8

# Transistor surge length and model record length, for the speed ratio
SURGE_SPAN_S = 3.5e-6
RECORD_SPAN_S = 1e-3

# Power-good delays are taken from a step this far past each static threshold
PG_OVERDRIVE_V = 0.05
PG_STEP_AT = 2e-6
PG_STEP_RUN = 40e-6

# Limiter with its loop closed, fed by a current into the rail: the knee at 10 uA and 1 mA, and the
# knee at codes 2'b01 and 2'b11 for the trim step
STATIC = """\
OUTLIM limiter static points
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
alter irail dc = 10u
alter etrim1 gain = 0
alter etrim0 gain = 1
op
let v_10ua_code1_v = v(rail)
print v_10ua_code1_v
alter etrim1 gain = 1
op
let v_10ua_code3_v = v(rail)
print v_10ua_code3_v
.endc
.end
"""

# Limiter on a stiff rail: its idle current and the shunt's ceiling
FORCED = """\
OUTLIM limiter on a forced rail
.include {header}
.include {netlist}
.include {root}/benches/trim.inc
vrail rail 0 dc {idle_v}
xlim rail gate gate trim1_pin trim0_pin 0 limiter
.option method=gear reltol=1e-6
.control
op
let i_idle_a = -i(vrail)
print i_idle_a
alter vrail dc = {ceiling_v}
op
let i_ceiling_rail_a = -i(vrail)
print i_ceiling_rail_a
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
OUTLIM limiter surge of {current_ma:g} mA on transistors
.include {header}
.include {netlist}
.include {root}/benches/trim.inc
cstore rail 0 1n
isurge 0 rail pwl(0 0 1u 0 1.01u {current_ma:g}m 3.01u {current_ma:g}m 3.02u 0)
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
wrdata {name}_rail.txt v(rail)
.endc
.end
"""

# Whole top cell on its board, rail swept slowly by a stiff source each way, then the switch's drop
PG_STATIC = """\
OUTLIM power-good static thresholds
.include {header}
.include {netlist}
.param coil_peak=0
{board}
vrail VSTORE 0 dc 1.0
iload VLOAD 0 dc 0
.nodeset v(LA)=1.0 v(LB)=0
.control
dc vrail 1.0 1.5 1m
set wr_singlescale
set wr_vecnames
wrdata pg_up.txt v(VSTORE) v(PGOOD)
dc vrail 1.5 0.95 -1m
wrdata pg_down.txt v(VSTORE) v(PGOOD)
alter vrail dc = 1.5
alter iload dc = 100u
op
let switch_drop_v = v(VSTORE) - v(VLOAD)
let pgood_at_switch_v = v(PGOOD)
print switch_drop_v pgood_at_switch_v
.endc
.end
"""

# Whole top cell, rail stepped through 100 Ohm past one threshold from a settled side
PG_STEP = """\
OUTLIM power-good delay, rail stepped from {start:.4f} V to {stop:.4f} V
.include {header}
.include {netlist}
.param coil_peak=0
{board}
vsup SUP 0 pwl(0 {start:.6f} {at:.6g} {start:.6f} {edge:.6g} {stop:.6f})
rsup SUP VSTORE 100
.ic v(LA)={start:.6f} v(LB)=0 v(VSTORE)={start:.6f}
.control
save vstore pgood
tran 0.1u {run:.6g} 0 100n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(VSTORE) v(PGOOD)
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
    """Run one deck in the run folder; return its figures and the CPU seconds it took."""
    print(f"model: ngspice {name}.sp", flush=True)
    log, cpu = devices.ngspice(folder, name, deck)
    return figures(log, names), cpu


def ceiling(i_ceiling_rail, i_idle):
    """Current that the model's curve bends towards, from the limiter current on a forced 3.8 V rail.

    At 3.8 V the exponential term of the curve is far below the ceiling's, so the forced current is the
    ceiling plus the idle conductance's share at that rail.
    """
    value = i_ceiling_rail - i_idle * CEILING_RAIL_V / IDLE_RAIL_V
    if not value > 1e-3:
        raise RuntimeError(f"limiter draws {i_ceiling_rail} A at a forced {CEILING_RAIL_V} V rail, "
                           "no ceiling above the 1 mA point")
    return value


def trim_step(v_code1, v_code3):
    """Knee fall for each step up of the trim code, from the knee at codes 2'b01 and 2'b11."""
    step = (v_code1 - v_code3) / 2.0
    if not step > 0:
        raise RuntimeError(f"knee at code 2'b01 ({v_code1} V) is not above the knee at 2'b11 ({v_code3} V)")
    return step


def lag_s(fc_mhz, margin_deg):
    """Time constant of the first-order lag that gives the model's loop the limiter's crossover and margin.

    The rail capacitor already gives 90 degrees at the crossover, so the lag supplies the rest of the phase,
    and none when the margin is 90 degrees or more.
    """
    if not fc_mhz > 0 or not 0 < margin_deg < 180:
        raise RuntimeError(f"crossover {fc_mhz} MHz with {margin_deg} degrees of margin is not a loop")
    return max(0.0, math.tan(math.radians(90.0 - margin_deg))) / (2.0 * math.pi * fc_mhz * 1e6)


def error_mv(model_v, transistor_v):
    return abs(model_v - transistor_v) * 1000.0


def speed_ratio(transistor_cpu_s, transistor_span_s, model_cpu_s, model_span_s):
    """How many times more simulated time the model covers than the transistors for the same CPU time."""
    if not (transistor_cpu_s > 0 and model_cpu_s > 0 and transistor_span_s > 0 and model_span_s > 0):
        raise RuntimeError("speed ratio needs positive CPU times and spans")
    return (transistor_cpu_s / transistor_span_s) / (model_cpu_s / model_span_s)


def lower(columns):
    return {name.lower(): values for name, values in columns.items()}


def static_threshold(columns, rising):
    """Rail at the first change of the flag along a DC sweep, interpolated between the two points."""
    columns = lower(columns)
    rail = columns["v(vstore)"]
    pgood = columns["v(pgood)"]
    margin = [p - 0.5 * r for p, r in zip(pgood, rail)]
    if (margin[0] > 0) == rising:
        raise RuntimeError("power-good is already {} at the start of the sweep".format("high" if rising else "low"))
    for index in range(1, len(margin)):
        if (margin[index] > 0) == rising:
            m0, m1 = margin[index - 1], margin[index]
            return rail[index - 1] + (rail[index] - rail[index - 1]) * m0 / (m0 - m1)
    raise RuntimeError("power-good never {} along the sweep".format("rose" if rising else "fell"))


def flag_delay(columns, since, rising):
    """Time from SINCE to the first change of the flag after it, interpolated between samples."""
    columns = lower(columns)
    time = columns["time"]
    rail = columns["v(vstore)"]
    pgood = columns["v(pgood)"]
    margin = [p - 0.5 * r for p, r in zip(pgood, rail)]
    first = next((index for index, t in enumerate(time) if t >= since), None)
    if first is None or first == 0:
        raise RuntimeError(f"the waveform does not reach {since} s")
    if (margin[first - 1] > 0) == rising:
        raise RuntimeError("power-good is already {} at the step".format("high" if rising else "low"))
    for index in range(first, len(time)):
        if (margin[index] > 0) == rising:
            m0, m1 = margin[index - 1], margin[index]
            crossing = time[index - 1] + (time[index] - time[index - 1]) * m0 / (m0 - m1)
            return max(0.0, crossing - since)
    raise RuntimeError("power-good never {} after the step".format("rose" if rising else "fell"))


def verilog(folder, bench, parameters, span_label):
    """Compile one model testbench with its parameters, run it, and return its log and CPU seconds."""
    binary = folder / f"{bench}.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary)]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise RuntimeError(f"model parameter {name} is {value}")
        compile_line += ["-P", f"{bench}.{name}={value:.9g}"]
    compile_line += [str(ROOT / "model" / "outlim_rail.sv"), str(ROOT / "model" / f"{bench}.sv")]
    print(f"model: iverilog {bench} ({span_label})", flush=True)
    result = subprocess.run(compile_line, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}: {result.stderr.strip()}")
    returncode, log, cpu = devices.timed(["vvp", "-n", str(binary)], folder, bench)
    if returncode != 0:
        raise RuntimeError(f"the model run failed, see {bench}.log")
    return log, cpu


def record(folder, parameters):
    """Build the millisecond record with Verilator and run it; return its log and the run's CPU seconds.

    Icarus spends about 0.75 us on an empty event, so a millisecond at 1 ns steps cannot run in about a
    second there; the record takes a compiled simulator, as a chip simulation of that length would. The
    build is not timed.
    """
    build = folder / "record"
    command = ["verilator", "--binary", "--timing", "-O3", "-CFLAGS", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_record", "-Mdir", str(build)]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise RuntimeError(f"model parameter {name} is {value}")
        command.append(f"-G{name}={value:.9g}")
    command += [str(ROOT / "model" / "outlim_rail.sv"), str(ROOT / "model" / "tb_record.sv")]
    print("model: verilator tb_record (1 ms)", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "record_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (build / "Vtb_record").is_file():
        raise RuntimeError("verilator failed on tb_record, see record_build.log")
    returncode, log, cpu = devices.timed([str(build / "Vtb_record")], folder, "tb_record")
    if returncode != 0:
        raise RuntimeError("the model record failed, see tb_record.log")
    return log, cpu


def start(folder):
    header = devices.prepare(folder, os.environ["SIGNOFF_HEADER"])
    return {"header": header, "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT}


def limiter(folder):
    paths = start(folder)

    # Simulate the limiter's parameters, never its 10 mA or 20 mA points
    static, _ = ngspice(folder, "static", STATIC.format(**paths),
                        ["v_10ua_v", "v_1ma_v", "v_10ua_code1_v", "v_10ua_code3_v"])
    forced, _ = ngspice(folder, "forced", FORCED.format(idle_v=IDLE_RAIL_V, ceiling_v=CEILING_RAIL_V, **paths),
                        ["i_idle_a", "i_ceiling_rail_a"])
    crossover, _ = ngspice(folder, "crossover", CROSSOVER.format(**paths), ["fc_1ma_mhz", "pm_1ma_deg"])
    parameters = {
        "V_10UA": static["v_10ua_v"],
        "V_1MA": static["v_1ma_v"],
        "I_IDLE": forced["i_idle_a"],
        "I_CEILING": ceiling(forced["i_ceiling_rail_a"], forced["i_idle_a"]),
        "T_LAG": lag_s(crossover["fc_1ma_mhz"], crossover["pm_1ma_deg"]),
        "I_QUIESCENT": 0.0,
    }
    step = trim_step(static["v_10ua_code1_v"], static["v_10ua_code3_v"])
    if not parameters["V_1MA"] > parameters["V_10UA"]:
        raise RuntimeError(f"rail at 1 mA ({parameters['V_1MA']} V) is not above the rail at 10 uA")
    print(f"v_10ua_v = {parameters['V_10UA']:.6f}")
    print(f"v_1ma_v = {parameters['V_1MA']:.6f}")
    print(f"i_idle_ua = {parameters['I_IDLE'] * 1e6:.5f}")
    print(f"i_ceiling_ma = {parameters['I_CEILING'] * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.3f}")
    print(f"fc_1ma_mhz = {crossover['fc_1ma_mhz']:.4f}")
    print(f"pm_1ma_deg = {crossover['pm_1ma_deg']:.3f}")
    print(f"lag_ns = {parameters['T_LAG'] * 1e9:.4f}")

    # Run the surges on the model and on the transistors
    results = {}
    for current_ma in (10, 20):
        log, _ = verilog(folder, "tb_surge", {**parameters, "I_SURGE": current_ma * 1e-3}, f"{current_ma} mA")
        model = figures(log, ["peak_v", "settled_v"])
        os.replace(folder / "tb_surge_rail.txt", folder / f"tb_surge_{current_ma}ma_rail.txt")
        name = f"surge_{current_ma}ma"
        transistors, cpu = ngspice(folder, name, SURGE.format(current_ma=current_ma, name=name, **paths),
                                   ["rail_before_v", "transistor_peak_v", "transistor_settled_v"])
        if abs(transistors["rail_before_v"] - 2.5) > 0.05:
            raise RuntimeError(f"transistor rail started at {transistors['rail_before_v']} V, not 2.5 V")
        results[current_ma] = (model, transistors, cpu)

    model, transistors, _ = results[10]
    print(f"transistor_peak_v = {transistors['transistor_peak_v']:.6f}")
    print(f"transistor_settled_v = {transistors['transistor_settled_v']:.6f}")
    print(f"peak_v = {model['peak_v']:.6f}")
    print(f"settled_v = {model['settled_v']:.6f}")
    print(f"settled_error_mv = {error_mv(model['settled_v'], transistors['transistor_settled_v']):.3f}")
    model, transistors, _ = results[20]
    print(f"transistor_settled_20ma_v = {transistors['transistor_settled_v']:.6f}")
    print(f"settled_20ma_v = {model['settled_v']:.6f}")
    print(f"settled_error_20ma_mv = {error_mv(model['settled_v'], transistors['transistor_settled_v']):.3f}")

    # Time a millisecond of the model against the transistor surge of the same run
    log, model_cpu = record(folder, parameters)
    steps = figures(log, ["record_steps", "record_final_v"])["record_steps"]
    if steps != round(RECORD_SPAN_S / 1e-9):
        raise RuntimeError(f"the record took {steps:.0f} steps, not one every nanosecond")
    transistor_cpu = results[10][2]
    print(f"transistor_surge_cpu_s = {transistor_cpu:.3f}")
    print(f"model_record_cpu_s = {model_cpu:.3f}")
    print(f"speed_ratio = {speed_ratio(transistor_cpu, SURGE_SPAN_S, model_cpu, RECORD_SPAN_S):.0f}")


def power_good(folder):
    paths = start(folder)
    board = devices.inline()

    # Simulate the static thresholds and the switch on the whole top cell
    static, _ = ngspice(folder, "pg_static", PG_STATIC.format(board=board, **paths),
                        ["switch_drop_v", "pgood_at_switch_v"])
    if not static["pgood_at_switch_v"] > 0.75:
        raise RuntimeError(f"power-good reads {static['pgood_at_switch_v']} V at a 1.5 V rail, not high")
    rise = static_threshold(devices.read_columns(folder / "pg_up.txt"), rising=True)
    fall = static_threshold(devices.read_columns(folder / "pg_down.txt"), rising=False)
    if not rise > fall:
        raise RuntimeError(f"rise threshold {rise} V is not above the fall threshold {fall} V")

    # Step the rail past each threshold for the flag's delay
    delays = {}
    for name, begin, end, rising in (("pg_rise_step", 1.0, rise + PG_OVERDRIVE_V, True),
                                     ("pg_fall_step", 1.5, fall - PG_OVERDRIVE_V, False)):
        deck = PG_STEP.format(board=board, name=name, start=begin, stop=end, at=PG_STEP_AT,
                              edge=PG_STEP_AT + 10e-9, run=PG_STEP_AT + PG_STEP_RUN, **paths)
        ngspice(folder, name, deck, [])
        delays[name] = flag_delay(devices.read_columns(folder / f"{name}.txt"), PG_STEP_AT, rising)
    parameters = {
        "V_PG_RISE": rise,
        "V_PG_FALL": fall,
        "T_PG_RISE": delays["pg_rise_step"],
        "T_PG_FALL": delays["pg_fall_step"],
        "R_SWITCH": static["switch_drop_v"] / 100e-6,
    }
    print(f"pg_rise_static_v = {rise:.5f}")
    print(f"pg_fall_static_v = {fall:.5f}")
    print(f"pg_rise_delay_us = {parameters['T_PG_RISE'] * 1e6:.3f}")
    print(f"pg_fall_delay_us = {parameters['T_PG_FALL'] * 1e6:.3f}")
    print(f"switch_ohm = {parameters['R_SWITCH']:.2f}")

    # Run the thresholds bench's ramp on the transistors and on the model
    deck = devices.inline("thresholds.sp").split("\n", 1)
    deck = f"{deck[0]}\n.include {paths['header']}\n.include {paths['netlist']}\n{deck[1]}\n"
    transistors, _ = ngspice(folder, "thresholds", deck, ["rise_v", "fall_v"])
    log, _ = verilog(folder, "tb_ramp", parameters, "ramp")
    model = figures(log, ["rise_v", "fall_v"])
    print(f"transistor_rise_v = {transistors['rise_v']:.5f}")
    print(f"transistor_fall_v = {transistors['fall_v']:.5f}")
    print(f"model_rise_v = {model['rise_v']:.5f}")
    print(f"model_fall_v = {model['fall_v']:.5f}")
    print(f"rise_error_mv = {error_mv(model['rise_v'], transistors['rise_v']):.3f}")
    print(f"fall_error_mv = {error_mv(model['fall_v'], transistors['fall_v']):.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    part = sys.argv[1] if len(sys.argv) > 1 else "limiter"
    if part == "limiter":
        limiter(folder)
    elif part == "power-good":
        power_good(folder)
    else:
        raise RuntimeError(f"no part {part}: limiter or power-good")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
