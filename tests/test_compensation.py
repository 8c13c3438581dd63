import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "nagaraj86.spice"
BENCHES = ["model_ota.sp"]
MIM = r"sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)"


def plate(path, name):
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(name)]
    assert len(lines) == 1, f"{path.name}: {len(lines)} lines start with {name}"
    match = re.search(MIM, lines[0])
    assert match, f"{path.name}: {lines[0]}"
    return float(match.group(1)), float(match.group(2))


def test_integrator_capacitor_is_square():
    width, length = plate(CELL, "xccomp")
    assert width == length


# The model's block bench loads the OTA with a copy of the integrator's compensation capacitor.
@pytest.mark.parametrize("bench", BENCHES)
def test_bench_load_matches_the_integrator(bench):
    assert plate(ROOT / "benches" / bench, "xccomp") == plate(CELL, "xccomp")
