# Bench runner for measurement tests

import os
import re
import shutil
import subprocess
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


@pytest.fixture
def bench(tmp_path):
    def run(deck, case, params=None):
        return run_bench(tmp_path, deck, case, params)
    return run
