import math
import re
from pathlib import Path

import numpy as np
import pytest

from empal.netlist import read_ladder
from empal.settling_post import best_fit, settling
from empal.waveform import deck_params

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "settling.sp"


def deck_values():
    text = DECK.read_text()
    inputs = sorted(set(re.findall(r"\b(cin_\w+)\s*=", text)))
    values = deck_params(DECK, ["cint3", "cload_transfer", "cload_hold", *inputs])
    return values, [values[name] for name in inputs]


def test_deck_holds_integrator_3_of_the_ladder():
    values, inputs = deck_values()
    ladder = read_ladder(ROOT / "cells" / "ladder.spice")
    third = ladder.integrators[2]
    other = 1 if third.transfer == 2 else 2

    # SAMPLING PHASE OF EACH BRANCH READING INTEGRATOR 3
    loads = {third.transfer: 0.0, other: 0.0}
    for branch in ladder.branches():
        if branch.source == 2:
            target = ladder.integrators[branch.target]
            phase = target.transfer if branch.kind == "D" else (1 if target.transfer == 2 else 2)
            loads[phase] += branch.value

    assert values["cint3"] == pytest.approx(third.cint, rel=1e-3)
    assert sorted(inputs) == pytest.approx(sorted(b.value for b in third.branches), rel=1e-3)
    assert values["cload_transfer"] == pytest.approx(loads[third.transfer], rel=1e-3)
    assert values["cload_hold"] == pytest.approx(loads[other], rel=1e-3)


def test_fit_finds_a_slow_doublet():
    poles = np.array([-2e6, -5e7, -1e8 + 3e8j, -1e8 - 3e8j, -1.01e5])
    omega = 2 * math.pi * np.geomspace(1e4, 3e9, 231)
    s = 1j * omega
    response = (1 + s / 1e5) / np.prod(1 - s[:, None] / poles[None, :], axis=1)
    fitted, residues, constant, misfit = best_fit(omega, response)
    assert misfit < 1e-5
    tau, weight = settling(fitted, residues, constant, (omega[0], omega[-1]))
    assert tau == pytest.approx(1 / 1.01e5, rel=1e-3)
    assert weight == pytest.approx(0.0099, rel=0.1)


def test_fit_ignores_modes_under_the_error_band():
    poles = np.array([-3e6, -1.01e5])
    omega = 2 * math.pi * np.geomspace(1e4, 3e9, 231)
    s = 1j * omega
    response = (1 + s / (1.01e5 * (1 - 1e-6))) / np.prod(1 - s[:, None] / poles[None, :], axis=1)
    fitted, residues, constant, _ = best_fit(omega, response)
    tau, _ = settling(fitted, residues, constant, (omega[0], omega[-1]))
    assert tau == pytest.approx(1 / 3e6, rel=1e-3)


def test_output_load_deck_holds_integrator_5_of_the_ladder():
    deck = ROOT / "benches" / "output_load.sp"
    names = ["ci5", "c54", "c56", "c5d", "c45", "c65"]
    values = deck_params(deck, names)
    ladder = read_ladder(ROOT / "cells" / "ladder.spice")
    fifth = ladder.integrators[ladder.output]
    assert values["ci5"] == pytest.approx(fifth.cint, rel=1e-3)
    own = {branch.name: branch.value for branch in fifth.branches}
    assert set(own) == {"c54", "c56", "c5d"}
    for name, value in own.items():
        assert values[name] == pytest.approx(value, rel=1e-3)
    readers = {branch.name: branch.value for branch in ladder.branches()
               if branch.source == ladder.output and branch.target != ladder.output}
    assert readers == pytest.approx({"c45": values["c45"], "c65": values["c65"]}, rel=1e-3)
