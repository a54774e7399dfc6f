# Bench runner for measurement tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# Take every "name = number" at the start of a line, as signoff does, meas results included
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
CORNER_PARAMS = ".param vdd=2.5 vref=0.6 ibias=50e-9\n"


class BenchRun:
    def __init__(self, figures, log, returncode):
        self.figures = figures
        self.log = log
        self.returncode = returncode

    @property
    def failed(self):
        return self.returncode != 0 or "Error" in self.log


def run_bench(tmp_path, deck, case, params=None):
    """Run benches/DECK with the stub cells of tests/cases/CASE in place of the circuit.

    PARAMS maps a .param of the deck to the value that replaces the deck's own, as signoff's at does.
    """
    benches = tmp_path / "benches"
    cells = tmp_path / "cells"
    benches.mkdir()
    shutil.copytree(CASES / case, cells)

    # copy the deck and its includes, with the corner parameters signoff would add
    for source in (ROOT / "benches").glob("*.inc"):
        shutil.copy(source, benches)
    lines = (ROOT / "benches" / deck).read_text().splitlines(keepends=True)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)\S+")
        matches = [index for index, line in enumerate(lines) if pattern.match(line)]
        assert matches, f"{deck} has no .param {name}"
        for index in matches:
            lines[index] = pattern.sub(rf"\g<1>{value}", lines[index])
    (benches / deck).write_text(lines[0] + CORNER_PARAMS + "".join(lines[1:]))
    (benches / ".spiceinit").write_text("set num_threads=1\n")

    print(f"running {deck} on case {case}")
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=benches, capture_output=True, text=True,
        env={**os.environ, "HOME": str(tmp_path)})
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return BenchRun(figures, log, result.returncode)


def run_command_bench(script, tmp_path, header, netlist, **settings):
    """Run benches/SCRIPT as signoff runs a command bench, with SIGNOFF_<NAME> from SETTINGS.

    Gives the result and the figures that it printed as "name = number".
    """
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update({"HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(netlist)})
    env.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in settings.items() if value})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return result, found


@pytest.fixture
def bench(tmp_path):
    def run(deck, case, params=None):
        return run_bench(tmp_path, deck, case, params)
    return run
