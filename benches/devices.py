"""OUTLIM netlist devices"""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PINS = ("la", "lb", "vstore")
RAILS = ("vss", "vstore")

# Kit MOS subcircuits and the sign that turns their reported currents into currents into the device
MOS = {"sg13_hv_nmos": 1, "sg13_lv_nmos": 1, "sg13_hv_pmos": -1, "sg13_lv_pmos": -1}

# Kit junction diodes, each a subcircuit of an area, a perimeter and a corner diode
DIODES = ("dantenna", "dpantenna")
DIODE_PARTS = ("d1", "d2", "d3")

# Kit ratings: HV gate 3.3 V at a rated length, drain-source breakdown at least 5.3 V, junction breakdown
# from the diode models' bv
GATE_RATING_V = 3.3
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
DRAIN_SOURCE_RATING_V = 5.3
JUNCTION_RATING_V = {"dantenna": 11.64, "dpantenna": 12.14}

# Top cell ports as the benches name their nets
PORTS = ["la", "lb", "vstore", "vload", "pgood", "vref", "ibias", "trim1", "trim0"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Device:
    path: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    @property
    def is_mos(self):
        return self.model in MOS

    @property
    def is_diode(self):
        return self.model in DIODES

    @property
    def sign(self):
        return MOS[self.model]

    @property
    def width(self):
        return number(self.params.get("w", "0"))

    def vector(self, quantity, part=None):
        """Name of one of the device's saved quantities in ngspice."""
        if self.is_mos:
            return f"@n.{self.path}.n{self.model}[{quantity}]"
        return f"@d.{self.path}.{part}[{quantity}]"

    def vectors(self):
        """Every vector that the current expressions below need."""
        if self.is_mos:
            return [self.vector(name) for name in ("ide", "ise", "ibe", "sdint")]
        if self.is_diode:
            return [self.vector("id", part) for part in DIODE_PARTS]
        return []

    def current_into(self, net):
        """ngspice expression for the current flowing into the device from NET, or None if no terminal is on it.

        PSP reports its currents in its own frame: source and drain swap where sdint is -1, and a PMOS gives
        every current with the opposite sign. Gate current is left out.
        """
        terms = []
        if self.is_mos:
            drain, _, source, bulk = self.nets
            ide, ise = self.vector("ide"), self.vector("ise")
            sdint = self.vector("sdint")
            sign = "" if self.sign > 0 else "-"
            if drain == net:
                terms.append(f"{sign}(({sdint} gt 0)*{ide} + ({sdint} lt 0)*{ise})")
            if source == net:
                terms.append(f"{sign}(({sdint} gt 0)*{ise} + ({sdint} lt 0)*{ide})")
            if bulk == net:
                terms.append(f"{sign}{self.vector('ibe')}")
        elif self.is_diode:
            anode, cathode = self.nets
            diode = " + ".join(self.vector("id", part) for part in DIODE_PARTS)
            if anode == net:
                terms.append(f"({diode})")
            if cathode == net:
                terms.append(f"-({diode})")
        return " + ".join(terms) if terms else None

    def junction(self):
        """ngspice expression for a MOS's forward junction current, positive for NMOS and PMOS alike."""
        return self.vector("ibe")


def node(net):
    """ngspice name of a net seen from the top cell's side, in a bench that names the top cell xdut."""
    if net in ("vss", "0"):
        return "0"
    if net in PORTS:
        return net
    return f"xdut.{net}"


def rated_length(device):
    """Whether a MOS has the length for which the kit states its gate rating."""
    rated = RATED_LENGTH.get(device.model)
    return rated is not None and number(device.params.get("l", "0")) >= rated - 1e-9


@dataclass
class Groups:
    rectifier: list
    pin_diodes: list
    shunt: list
    others: list


def number(text):
    """Value of a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines of a netlist, lowercased, with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Subcircuits of a netlist, each as its ports and its instance lines."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} is not closed")
            if len(words) < 3:
                raise ValueError(f"subcircuit without ports: {line}")
            current = words[1]
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            subckts[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return subckts


def flatten(subckts, top="outlim", instance="xdut"):
    """Kit devices of subcircuit TOP, each with its instance path and its nets as seen from TOP's ports.

    A net inside TOP keeps TOP's own name (la, vss) or its path below TOP (xrect.n1).
    """
    if top not in subckts:
        raise ValueError(f"no subcircuit {top} in the netlist")
    ports = subckts[top][0]
    devices = []

    # Walk the hierarchy
    def walk(name, path, netmap, inner, depth):
        if depth > 20:
            raise ValueError(f"subcircuit {name} nests too deep")
        for words in subckts[name][1]:
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise ValueError(f"instance with no nets: {' '.join(words)}")
            label, nets, model = positional[0], positional[1:-1], positional[-1]

            # Name each net from the top cell's side
            def resolve(net):
                if net == "0":
                    return "0"
                if net in netmap:
                    return netmap[net]
                return f"{inner}{net}"
            resolved = [resolve(net) for net in nets]
            child_path = f"{path}.{label}"
            if model in subckts:
                child_ports = subckts[model][0]
                if len(child_ports) != len(resolved):
                    raise ValueError(f"{label} gives {len(resolved)} nets to {model}, which has {len(child_ports)}")
                walk(model, child_path, dict(zip(child_ports, resolved)), f"{inner}{label}.", depth + 1)
            else:
                if model in MOS and len(resolved) != 4:
                    raise ValueError(f"MOS {label} has {len(resolved)} nets")
                if model in DIODES and len(resolved) != 2:
                    raise ValueError(f"diode {label} has {len(resolved)} nets")
                devices.append(Device(child_path, model, tuple(resolved), params))

    walk(top, instance, {port: port for port in ports}, "", 0)
    return devices


def classify(devices):
    """Rectifier, pin diode and shunt devices, from their nets alone."""
    rectifier, pin_diodes, others = [], [], []
    candidates = {}
    for device in devices:
        if device.is_diode:
            pin_diodes.append(device)
            continue
        if not device.is_mos:
            continue
        drain, gate, source, _ = device.nets
        channel = {drain, source}
        if gate in ("la", "lb") and channel <= {"la", "lb", "vss", "vstore"}:
            rectifier.append(device)
        elif gate == "vss" and "vss" in channel and len(channel) == 2 and (channel - {"vss"}) <= set(PINS):
            pin_diodes.append(device)
        else:
            others.append(device)
            if device.sign > 0 and channel == {"vstore", "vss"} and gate not in ("vss", "vstore", "la", "lb"):
                candidates.setdefault(gate, []).append(device)

    # The shunt is the widest NMOS from the rail to VSS under one gate
    shunt = []
    if candidates:
        shunt = max(candidates.values(), key=lambda group: sum(device.width for device in group))
    return Groups(rectifier, pin_diodes, shunt, others)


def read_netlist(path, top="outlim", instance="xdut"):
    """Flattened and classified devices of a netlist file."""
    text = Path(path).read_text()
    devices = flatten(read_subckts(text), top, instance)
    if not any(device.is_mos for device in devices):
        raise ValueError(f"no MOS device in {path}")
    return devices, classify(devices)


def sum_lines(name, terms):
    """ngspice control lines that add TERMS into the vector NAME, one term a line."""
    lines = [f"let {name} = 0*time"]
    lines += [f"let {name} = {name} + {term}" for term in terms if term]
    return lines


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = line.split()
        if len(values) != len(names):
            raise ValueError(f"{path}: a row has {len(values)} values for {len(names)} names")
        for name, value in zip(names, values):
            number_value = float(value)
            if not math.isfinite(number_value):
                raise ValueError(f"{path}: {name} is not finite")
            columns[name].append(number_value)
    return columns


def mean(time, values, start, stop):
    """Time average of VALUES between START and STOP, trapezoidal, with both ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start} to {stop} lies outside the waveform ({time[0]} to {time[-1]})")
    points = [(start, interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def interpolate(time, values, at):
    """VALUES at time AT, linear between samples."""
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
    raise ValueError(f"time {at} lies past the waveform")


OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def inline(name="fixture.inc"):
    """A bench file with its includes inlined, leaving out the cells, which come from signoff's netlist."""
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].endswith("outlim.spice"):
            continue
        if words[:1] == [".include"]:
            lines.append(inline(words[1]))
            continue
        lines.append(line)
    return "\n".join(lines)


def prepare(folder, header):
    """Write the run folder's start-up file and a copy of the corner header that ngspice can read.

    Text parameters given on signoff's command line (pin=LA) come into the header as .param lines that
    ngspice would take for expressions, so the copy leaves them out.
    """
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1"] + [f"osdi '{pdk / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    kept = []
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and not re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?[a-z]*", match.group(2), re.IGNORECASE):
            continue
        kept.append(line)
    path = folder / "corner.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def ngspice(folder, name, deck):
    """Run one deck in FOLDER; return its log and the CPU seconds it took, and fail on any error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    returncode, log, cpu = timed(["ngspice", "-b", path.name], folder, name)
    if returncode != 0 or re.search(r"^\s*Error|timestep too small", log, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {path.name}, see {name}.log")
    return log, cpu


def timed(command, folder, name):
    """Run COMMAND in FOLDER, keep its output as NAME.log, and return its exit code, log and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return result.returncode, log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
