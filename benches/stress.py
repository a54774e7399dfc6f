#!/usr/bin/env python3
"""OUTLIM device stress"""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402
import hbm  # noqa: E402
import negative_surge  # noqa: E402

PLAIN = ("surge", "surge20", "system")
COMMANDS = ("negative_surge", "hbm")
POLARITY = {"pos": 1, "neg": -1}
SCHEMATIC = ROOT / "cells" / "outlim_top.spice"
RESULT = "stress.json"
MOS_QUANTITIES = ("gs", "gd", "ds")
QUANTITY_NAMES = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source", "reverse": "reverse"}
VALUE = re.compile(r"^\s*(stress\w+)\s*=\s*(\S+)\s*$")


@dataclass
class Quantity:
    """One voltage of a device: v(high) - v(low), by magnitude or, for a junction, signed."""
    name: str
    high: str
    low: str
    rating: float
    signed: bool = False


def quantities(device):
    """Terminal voltages of a kit device, each with its rating."""
    if device.is_mos:
        if device.model not in devices.RATED_LENGTH:
            raise ValueError(f"no rating for {device.model} ({device.path})")
        drain, gate, source, _ = device.nets
        return [Quantity("gs", gate, source, devices.GATE_RATING_V),
                Quantity("gd", gate, drain, devices.GATE_RATING_V),
                Quantity("ds", drain, source, devices.DRAIN_SOURCE_RATING_V)]
    if device.is_diode:
        anode, cathode = device.nets
        return [Quantity("reverse", cathode, anode, devices.JUNCTION_RATING_V[device.model], signed=True)]
    return []


# Deck building

def top_nodes(text, ports):
    """Nodes of the bench that the top cell's ports connect to, from its xdut line."""
    for line in devices.logical_lines(text):
        words = line.split()
        if words[0] == "xdut":
            nets = [word for word in words[1:] if "=" not in word]
            if nets[-1] != "outlim" or len(nets) - 1 != len(ports):
                raise ValueError(f"xdut line does not match the top cell's {len(ports)} ports: {line}")
            return dict(zip(ports, nets[:-1]))
    raise ValueError("the deck has no xdut instance of the top cell")


def node_name(net, nodes):
    """ngspice node of a top-cell net, with the top cell instanced as xdut."""
    if net in nodes:
        return "0" if nodes[net] in ("0", "gnd") else nodes[net]
    return f"xdut.{net}"


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def pairs(everything, nodes):
    """Every node pair that a device quantity reads, once, with the thresholds it is judged against."""
    found = {}
    for device in everything:
        for quantity in quantities(device):
            high, low = node_name(quantity.high, nodes), node_name(quantity.low, nodes)
            if high == low:
                continue
            key = tuple(sorted((high, low)))
            found.setdefault(key, set()).add(quantity.rating)
    return {key: sorted(thresholds) for key, thresholds in sorted(found.items())}


def control_lines(pair_list):
    """ngspice lines that print, for each pair, the extremes of v(a) - v(b) and the time above each threshold.

    Time above is taken sample by sample with a linear crossing inside the step: the fraction of a step
    above zero of x is (x0+ + x1+) / (|x0| + |x1|), with x+ the positive part.
    """
    lines = ["* stress of every terminal pair",
             "let stress_n = length(time)",
             "let stress_dt = time[1,stress_n-1] - time[0,stress_n-2]",
             "let stress_end = time[stress_n-1]",
             "let stress_points = stress_n",
             "set numdgt=8",
             "print stress_end stress_points"]
    for index, ((first, second), thresholds) in enumerate(pair_list.items()):
        lines.append(f"let stress_d = {voltage(first)} - {voltage(second)}")
        lines.append(f"let stress{index}_hi = vecmax(stress_d)")
        lines.append(f"let stress{index}_lo = vecmin(stress_d)")
        lines.append(f"let stress{index}_last = stress_d[stress_n-1]")
        names = [f"stress{index}_hi", f"stress{index}_lo", f"stress{index}_last"]
        for step, threshold in enumerate(thresholds):
            for direction, sign in (("up", ""), ("dn", "-")):
                name = f"stress{index}_{direction}{step}"
                lines += [f"let stress_x = {sign}stress_d - {threshold:g}",
                          "let stress_x0 = stress_x[0,stress_n-2]",
                          "let stress_x1 = stress_x[1,stress_n-1]",
                          f"let {name} = mean(stress_dt * (stress_x0 + abs(stress_x0) + stress_x1 + abs(stress_x1))"
                          " / (2 * (abs(stress_x0) + abs(stress_x1)) + 1e-30)) * (stress_n - 1)"]
                names.append(name)
        lines.append("print " + " ".join(names))
    return lines


def with_stress(text, pair_list):
    """TEXT with every pair's node saved and the stress lines ahead of its last .endc; wrdata is left out."""
    saves = sorted({node for pair in pair_list for node in pair} - {"0"})
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not ends or not starts:
        raise ValueError("the deck has no control section")
    body = lines[:starts[0]] + [f".save v({node})" for node in saves] + lines[starts[0]:ends[-1]]
    body = [line for line in body if not line.strip().lower().startswith("wrdata")]
    return "\n".join(body + control_lines(pair_list) + lines[ends[-1]:]) + "\n"


def plain_deck(bench, header, netlist):
    """A plain deck's circuit and transient, without its own saves, measures and figures."""
    text = devices.inline(f"{bench}.sp")
    lines = text.splitlines()
    body, analysis, inside = [], [], False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            if word == "tran":
                analysis.append(line)
        elif word not in (".save", ".end"):
            body.append(line)
    if not analysis:
        raise ValueError(f"{bench}.sp runs no transient")
    head = [f"OUTLIM stress, {lines[0]}", f".include {header}", f".include {netlist}"]
    return "\n".join(head + body + [".control"] + analysis + [".endc", ".end"]) + "\n"


def bench_deck(case, header, netlist, everything, groups):
    """The deck of one case, before the stress lines go in."""
    if case.bench in PLAIN:
        return plain_deck(case.bench, header, netlist)
    if case.bench == "negative_surge":
        return negative_surge.deck(case.pin, header, netlist, groups)
    return hbm.deck(case.pin, case.level, POLARITY[case.polarity], False, header, netlist, groups, everything)


@dataclass
class Case:
    bench: str
    pin: str = ""
    polarity: str = ""
    level: float = 1000.0

    @property
    def name(self):
        return " ".join(part for part in (self.bench, self.pin, self.polarity) if part)


def case_from(environment):
    """The case that signoff's parameters name, checked for the parameters that its bench takes."""
    bench = environment.get("SIGNOFF_BENCH", "")
    pin = environment.get("SIGNOFF_PIN", "").upper()
    polarity = environment.get("SIGNOFF_POLARITY", "").lower()
    if bench not in PLAIN + COMMANDS:
        raise RuntimeError(f"bench '{bench}' is not one of {', '.join(PLAIN + COMMANDS)}")
    if bench in PLAIN and (pin or polarity):
        raise RuntimeError(f"{bench} takes no pin or polarity")
    if bench in COMMANDS and pin.lower() not in devices.PINS:
        raise RuntimeError(f"{bench} needs a pin, one of LA, LB and VSTORE")
    if bench == "negative_surge" and polarity:
        raise RuntimeError("negative_surge takes no polarity")
    if bench == "hbm" and polarity not in POLARITY:
        raise RuntimeError("hbm needs a polarity, pos or neg")
    level = float(environment.get("SIGNOFF_LEVEL", "1000"))
    if bench == "hbm" and not level > 0:
        raise RuntimeError(f"HBM level {level} V is not a discharge")
    return Case(bench, pin, polarity, level)


# Reading the run

def read_values(log, names):
    """Printed stress values by name; every name must be there, finite."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    for name in names:
        if not math.isfinite(found[name]):
            raise RuntimeError(f"{name} is not finite")
    return found


def expected_names(pair_list):
    names = ["stress_end", "stress_points"]
    for index, thresholds in enumerate(pair_list.values()):
        names += [f"stress{index}_hi", f"stress{index}_lo", f"stress{index}_last"]
        names += [f"stress{index}_{direction}{step}" for step in range(len(thresholds)) for direction in ("up", "dn")]
    return names


def figure(quantity, nodes, pair_list, values):
    """Largest value, time above the rating and whether the run ends above it, for one quantity."""
    high, low = node_name(quantity.high, nodes), node_name(quantity.low, nodes)
    if high == low:
        return {"max": 0.0, "over_s": 0.0, "at_end": False, "rating": quantity.rating}
    key = tuple(sorted((high, low)))
    index = list(pair_list).index(key)
    step = pair_list[key].index(quantity.rating)
    hi, lo = values[f"stress{index}_hi"], values[f"stress{index}_lo"]
    up, down = values[f"stress{index}_up{step}"], values[f"stress{index}_dn{step}"]
    last = values[f"stress{index}_last"]
    forward = key == (high, low)
    if quantity.signed:
        peak, over, end = (hi, up, last) if forward else (-lo, down, -last)
    else:
        peak, over, end = max(hi, -lo), up + down, abs(last)
    return {"max": peak, "over_s": over, "at_end": end > quantity.rating, "rating": quantity.rating}


# Block names

class Blocks:
    """Block of each extracted device, from its nets and the top cell's schematic.

    A net that the extractor names after a block's inner net (xcmp_d1) gives that block. Otherwise the
    blocks that every named net of the device reaches are kept, and among them those whose schematic
    holds a device of that model on the same nets. A device that no schematic holds is layout only.
    """

    def __init__(self, schematic=SCHEMATIC):
        text = []
        for line in Path(schematic).read_text().splitlines():
            words = line.split()
            if words[:1] == [".include"]:
                text.append((Path(schematic).parent / words[1]).read_text())
        subckts = devices.read_subckts("\n".join(text))
        if "outlim" not in subckts:
            raise ValueError(f"no top cell outlim in {schematic}")
        self.instances, self.leaves, self.ports = [], {}, {}
        for words in subckts["outlim"][1]:
            words = [word for word in words if "=" not in word]
            label, nets, model = words[0], words[1:-1], words[-1]
            if model not in subckts:
                raise ValueError(f"block {model} of {label} is not in the schematic")
            self.instances.append(label)
            self.leaves[label] = devices.flatten(subckts, model, label)
            self.ports[label] = {}
            for port, net in zip(subckts[model][0], nets):
                self.ports[label].setdefault(net, set()).add(port)

    def named(self, net):
        return any(net in ports for ports in self.ports.values())

    def owner(self, net):
        """Block whose inner net the extractor named NET after (xcmp_d1), or None."""
        for label in self.instances:
            if net.startswith(f"{label}_"):
                return label
        return None

    def place(self, device):
        """Block of DEVICE and the device turned, drain for source, the way its schematic draws it."""
        owners = {self.owner(net) for net in device.nets} - {None}
        if owners:
            candidates = owners
        else:
            candidates = set(self.instances)
            for net in device.nets:
                if self.named(net):
                    candidates &= {label for label, ports in self.ports.items() if net in ports}
        orders = [tuple(device.nets)]
        if device.is_mos:
            drain, gate, source, bulk = device.nets
            orders.append((source, gate, drain, bulk))
        matched = {}
        for label in sorted(candidates):
            for nets in orders:
                if any(leaf.model == device.model and all(self.fits(label, extracted, drawn)
                                                          for extracted, drawn in zip(nets, leaf.nets))
                       for leaf in self.leaves[label]):
                    matched.setdefault(label, nets)
                    break
        if matched:
            block, nets = "/".join(sorted(matched)), next(iter(matched.values()))
        else:
            block = f"{next(iter(candidates))}, layout only" if len(candidates) == 1 else "layout only"
            nets = min(orders)
        return block, devices.Device(device.path, device.model, nets, device.params)

    def fits(self, label, extracted, drawn):
        """Whether an extracted net can be the schematic's net DRAWN inside block LABEL."""
        if extracted.startswith(f"{label}_"):
            return drawn.replace(".", "_") == extracted[len(label) + 1:]
        if self.named(extracted):
            return drawn in self.ports[label].get(extracted, set())
        return True


def rows(everything, blocks):
    """Devices grouped by block, model, nets and size, because parallel fingers share every voltage."""
    grouped = {}
    for device in everything:
        if not (device.is_mos or device.is_diode):
            continue
        block, placed = blocks.place(device)
        key = (block, placed.model, placed.nets, placed.params.get("w", ""), placed.params.get("l", ""))
        grouped.setdefault(key, []).append(placed)
    return grouped


def measure(case, folder, header, netlist):
    """Run one case and return its record."""
    text = Path(netlist).read_text()
    subckts = devices.read_subckts(text)
    everything, groups = devices.read_netlist(netlist)
    ports = subckts["outlim"][0]
    base = bench_deck(case, header, netlist, everything, groups)
    nodes = top_nodes(base, ports)
    pair_list = pairs(everything, nodes)
    if not pair_list:
        raise RuntimeError("no device has two terminals on different nodes")
    print(f"stress: {case.name}: {len(everything)} devices, {len(pair_list)} terminal pairs", flush=True)

    # Run the bench
    print(f"stress: ngspice, {case.name}", flush=True)
    log, cpu = devices.ngspice(folder, "stress", with_stress(base, pair_list))
    print(f"stress: ngspice took {cpu:.0f} s of CPU time")
    values = read_values(log, expected_names(pair_list))
    if values["stress_points"] < 3 or values["stress_end"] <= 0:
        raise RuntimeError("the run holds no waveform")

    # Figures of each device group
    blocks = Blocks()
    found = []
    for (block, model, nets, width, length), members in rows(everything, blocks).items():
        first = members[0]
        found.append({
            "block": block, "model": model, "nets": list(nets), "w": width, "l": length, "count": len(members),
            "instances": [device.path for device in members],
            "rated_length": devices.rated_length(first) if first.is_mos else None,
            "figures": {quantity.name: figure(quantity, nodes, pair_list, values) for quantity in quantities(first)}})
    return {"bench": case.bench, "pin": case.pin, "polarity": case.polarity, "case": case.name,
            "corner": os.environ.get("SIGNOFF_CORNER", ""), "end_s": values["stress_end"], "cpu_s": cpu,
            "rows": found}


def worst(record, names):
    """Row and figure of the largest value among the quantities NAMES."""
    best = None
    for row in record["rows"]:
        for name in names:
            if name in row["figures"] and (best is None or row["figures"][name]["max"] > best[1]["max"]):
                best = (row, row["figures"][name], name)
    return best


def label(row):
    return f"{row['block']} {row['model']} {','.join(row['nets'])}"


def report(record):
    """Print a case's figures: the worst gate, drain-source and junction voltages and the count over rating."""
    printed = {}
    for figure_name, names in (("gate_max_v", ("gs", "gd")), ("drain_source_max_v", ("ds",)),
                               ("reverse_max_v", ("reverse",))):
        found = worst(record, names)
        if found is None:
            continue
        row, values, name = found
        print(f"stress: {figure_name}: {values['max']:.4g} V {QUANTITY_NAMES[name]} on {label(row)}")
        printed[figure_name] = values["max"]
    if "gate_max_v" not in printed or "drain_source_max_v" not in printed:
        raise RuntimeError("no MOS figures")
    over = [row for row in record["rows"] if any(values["over_s"] > 0 for values in row["figures"].values())]
    for row in over:
        for name, values in row["figures"].items():
            if values["over_s"] > 0:
                print(f"stress: over {values['rating']:g} V: {label(row)} {QUANTITY_NAMES[name]} "
                      f"{values['max']:.4g} V for {values['over_s'] * 1e9:.4g} ns"
                      + (", still above at the end of the run" if values["at_end"] else ""))
    printed["over_rating_rows"] = len(over)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


# Summary over runs

def read_records(folder):
    """Every stress record under FOLDER, all of one netlist."""
    paths = sorted(Path(folder).rglob(RESULT))
    if not paths:
        raise RuntimeError(f"no {RESULT} under {folder}")
    records = []
    for path in paths:
        record = json.loads(path.read_text())
        for key in ("case", "corner", "cpu_s", "rows"):
            if key not in record:
                raise ValueError(f"{path} holds no {key}")
        if not record["rows"]:
            raise ValueError(f"{path} holds no devices")
        records.append(record)
    keys = [sorted(row_key(row) for row in record["rows"]) for record in records]
    if any(key != keys[0] for key in keys):
        raise ValueError(f"the records under {folder} come from different netlists")
    return records


def row_key(row):
    return (row["block"], row["model"], tuple(row["nets"]), row["w"], row["l"])


def merge(records):
    """For each row and quantity, the worst value and the longest time above rating, each with its run."""
    merged = {}
    for record in records:
        run = f"{record['case']}, {record['corner']}"
        for row in record["rows"]:
            entry = merged.setdefault(row_key(row), {"row": row, "worst": {}, "longest": {}, "over": []})
            for name, values in row["figures"].items():
                if name not in entry["worst"] or values["max"] > entry["worst"][name][0]:
                    entry["worst"][name] = (values["max"], run)
                if name not in entry["longest"] or values["over_s"] > entry["longest"][name][0]:
                    entry["longest"][name] = (values["over_s"], run, values["at_end"])
                if values["over_s"] > 0:
                    entry["over"].append((name, values["max"], values["over_s"], values["rating"], run))
    return merged


def duration(seconds, at_end=False):
    """Time above a rating in ns or us, marked when the run ends above it."""
    if seconds <= 0:
        return "0"
    text = f"{seconds * 1e9:.3g} ns" if seconds < 0.9995e-6 else f"{seconds * 1e6:.3g} us"
    return text + (" to the end" if at_end else "")


def longest_text(longest):
    seconds, run, at_end = longest
    return f"{duration(seconds, at_end)} ({run})" if seconds > 0 else "0"


def size(text):
    return f"{devices.number(text) * 1e6:g}" if text else ""


def table(records):
    """Markdown table of the worst stress of every device over all runs."""
    merged = merge(records)
    cpu = sum(record["cpu_s"] for record in records)
    corners = sorted({record["corner"] for record in records})
    cases = sorted({record["case"] for record in records})
    lines = [
        "# Device stress",
        "",
        f"Largest voltage across each device of the extracted top cell in {len(records)} runs "
        f"({', '.join(cases)}) at {', '.join(corners)}, {cpu / 60:.1f} min of ngspice CPU time in all.",
        "",
        "Extracted devices are renumbered, so each row is named by its block and its terminal nets as the "
        "extracted top cell names them: drain, gate, source and bulk for a MOS, anode and cathode for a diode. "
        "The block comes from an inner net named after it (xcmp_d1) or else from the blocks that the nets "
        "reach and whose schematic holds such a device; a row that fits more than one block names them all. "
        "Parallel fingers on the same nets with the same size share a row, and their count is given. Drain and "
        "source are as extracted. The gate rating is 3.3 V and holds only at the rated length (L of at least "
        f"0.6 um NMOS, 0.5 um PMOS); drain-source is rated {devices.DRAIN_SOURCE_RATING_V:g} V, and a junction "
        "diode at its model's breakdown voltage. A time above a rating is summed over the run, and is marked "
        "\"to the end\" when the run ends above the rating, so that the time is cut off by the run's length "
        "(1 us for an HBM-style discharge).",
        "",
        "## MOS devices",
        "",
        "| Block | Model | Drain, gate, source, bulk | W (um) | L (um) | Fingers | Rated length "
        "| VGS (V) | Run | VGD (V) | Run | VDS (V) | Run | Longest over rating |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    ordered = sorted(merged.values(), key=lambda entry: row_key(entry["row"]))
    for entry in ordered:
        row = entry["row"]
        if row["rated_length"] is None:
            continue
        cells = [row["block"], row["model"], ", ".join(row["nets"]), size(row["w"]), size(row["l"]),
                 str(row["count"]), "yes" if row["rated_length"] else "no"]
        for name in MOS_QUANTITIES:
            value, run = entry["worst"][name]
            cells += [f"{value:.3f}", run]
        cells.append(longest_text(max(entry["longest"].values())))
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Junction diodes", "",
              "| Block | Model | Anode, cathode | W (um) | L (um) | Count | Reverse (V) | Run | Rating (V) "
              "| Longest over rating |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in ordered:
        row = entry["row"]
        if "reverse" not in row["figures"]:
            continue
        value, run = entry["worst"]["reverse"]
        lines.append("| " + " | ".join([
            row["block"], row["model"], ", ".join(row["nets"]), size(row["w"]), size(row["l"]), str(row["count"]),
            f"{value:.3f}", run, f"{row['figures']['reverse']['rating']:g}",
            longest_text(entry["longest"]["reverse"])]) + " |")

    lines += ["", "## Over the ratings", ""]
    over = [(entry, name) for entry in ordered for name in entry["row"]["figures"] if entry["longest"][name][0] > 0]
    if over:
        lines += ["Each voltage that exceeds its rating in any run, with its peak and longest time above the rating "
                  "over all runs, and the number of runs in which it exceeds the rating.", "",
                  "| Block | Model | Terminals | Rated length | Voltage | Rating (V) | Peak (V) | Run "
                  "| Longest above | Run | Runs over |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for entry, name in over:
            row = entry["row"]
            rated = "" if row["rated_length"] is None else ("yes" if row["rated_length"] else "no")
            peak, peak_run = entry["worst"][name]
            seconds, longest_run, at_end = entry["longest"][name]
            runs = sum(1 for item in entry["over"] if item[0] == name)
            lines.append("| " + " | ".join([
                row["block"], row["model"], ", ".join(row["nets"]), rated, QUANTITY_NAMES[name],
                f"{row['figures'][name]['rating']:g}", f"{peak:.3f}", peak_run, duration(seconds, at_end), longest_run,
                f"{runs} of {len(records)}"]) + " |")
    else:
        lines.append("No device exceeds its rating in any run.")
    return "\n".join(lines) + "\n"


def summarize(folder):
    records = read_records(folder)
    print(f"stress: {len(records)} runs under {folder}", flush=True)
    text = table(records)
    path = Path(folder) / "stress.md"
    path.write_text(text)
    print(text)
    print(f"stress: wrote {path}")


def main():
    if sys.argv[1:2] == ["--summary"]:
        if len(sys.argv) != 3:
            raise RuntimeError("usage: stress.py --summary FOLDER")
        summarize(sys.argv[2])
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    case = case_from(os.environ)
    header = devices.prepare(folder, os.environ["SIGNOFF_HEADER"])
    record = measure(case, folder, header, os.environ["SIGNOFF_NETLIST"])
    report(record)
    (folder / RESULT).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
