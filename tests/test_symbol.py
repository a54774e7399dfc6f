# xschem symbol of the top cell

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SCHEMATIC = CASES / "symbol" / "outlim_use.sch"
# Net that outlim_use.sch puts on each pin, and each pin's direction
NETS = {"LA": "coil_a", "LB": "coil_b", "VSTORE": "rail", "VLOAD": "load", "PGOOD": "power_good",
        "VREF": "reference", "IBIAS": "bias", "TRIM1": "trim_high", "TRIM0": "trim_low", "VSS": "ground"}
DIRECTIONS = {"LA": "inout", "LB": "inout", "VSTORE": "inout", "VLOAD": "out", "PGOOD": "out",
              "VREF": "in", "IBIAS": "in", "TRIM1": "in", "TRIM0": "in", "VSS": "inout"}
PIN = re.compile(r"^B 5 .*\{(.*)\}\s*$")


def subckt_ports(path, name="outlim"):
    """Ports of .subckt NAME in the SPICE file PATH, in order."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise RuntimeError(f"{path} has no .subckt {name}")


def symbol_pins(path):
    """Name and direction of each pin of a symbol, in the order that @pinlist takes them."""
    pins = []
    for line in path.read_text().splitlines():
        match = PIN.match(line)
        if match:
            fields = dict(field.split("=", 1) for field in match.group(1).split())
            pins.append((fields["name"], fields.get("dir")))
    if not pins:
        raise RuntimeError(f"{path} has no pins")
    return pins


def instance_nets(netlist, cell="outlim"):
    """Nets of the one instance of CELL in a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = [line.split()[1:-1] for line in text.splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(found) != 1:
        raise RuntimeError(f"expected one instance of {cell} in the netlist, found {len(found)}")
    return found[0]


def netlist(tmp_path, symbols, schematic=SCHEMATIC):
    """Netlist SCHEMATIC as SPICE with xschem in batch, the symbol taken from the folder SYMBOLS."""
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH")
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH ${{XSCHEM_SHAREDIR}}/xschem_library/devices:{symbols}\n")
    folder = tmp_path / "netlist"
    folder.mkdir()
    print(f"netlisting {schematic.name} with the symbol in {symbols}")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder),
                             str(schematic)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "HOME": str(tmp_path)})
    output = folder / (schematic.stem + ".spice")
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"xschem failed ({result.returncode})\n{result.stdout}{result.stderr}")
    return output.read_text()


def order_errors(nets, ports):
    """Ports of the instance whose net is not the one outlim_use.sch puts on that pin."""
    if len(nets) != len(ports):
        return [f"{len(nets)} nets for {len(ports)} ports"]
    return [f"{port} on {net}, expected {NETS[port]}" for port, net in zip(ports, nets) if NETS[port] != net]


def test_ports_of_the_cell():
    ports = subckt_ports(ROOT / "cells" / "outlim.spice")
    assert sorted(ports) == sorted(NETS)


def test_symbol_pins_follow_the_cell():
    ports = subckt_ports(ROOT / "cells" / "outlim.spice")
    pins = symbol_pins(ROOT / "xschem" / "outlim.sym")
    assert [name for name, _ in pins] == ports
    assert all(direction == DIRECTIONS[name] for name, direction in pins), pins


def test_instance_nets_in_port_order(tmp_path):
    ports = subckt_ports(ROOT / "cells" / "outlim.spice")
    text = netlist(tmp_path, ROOT / "xschem")
    nets = instance_nets(text)
    print("instance:", " ".join(nets))
    assert order_errors(nets, ports) == []

    # the netlist includes the cell and its blocks from the project's own tree
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [str(ROOT / "cells" / "outlim_top.spice")]


def test_planted_swap_is_caught(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    print("netlisting with symbol_swapped.patch")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "symbol_swapped.patch")], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout
    ports = subckt_ports(ROOT / "cells" / "outlim.spice")
    errors = order_errors(instance_nets(netlist(tmp_path, tmp_path / "xschem")), ports)
    print("caught:", "; ".join(errors))
    assert errors == ["VREF on bias, expected reference", "IBIAS on reference, expected bias"]


def test_order_check_in_both_directions():
    ports = list(NETS)
    nets = [NETS[port] for port in ports]
    assert order_errors(nets, ports) == []
    assert order_errors(nets[:-1], ports) == ["9 nets for 10 ports"]
    swapped = nets[1:2] + nets[:1] + nets[2:]
    assert order_errors(swapped, ports) == ["LA on coil_b, expected coil_a", "LB on coil_a, expected coil_b"]


def test_netlist_without_the_instance_fails():
    good = "x1 coil_a coil_b rail load power_good reference bias\n+ trim_high trim_low ground outlim\n"
    assert instance_nets(good) == list(NETS.values())
    for text in ("", "* no instance\nx1 a b other\n", good + good.replace("x1", "x2")):
        with pytest.raises(RuntimeError):
            instance_nets(text)


def test_cell_without_the_subcircuit_fails(tmp_path):
    garbled = tmp_path / "outlim.spice"
    garbled.write_text(".subckt outlim_top LA LB VSS\n.ends\n")
    with pytest.raises(RuntimeError):
        subckt_ports(garbled)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="xschem is not on PATH"):
        netlist(tmp_path, ROOT / "xschem")
