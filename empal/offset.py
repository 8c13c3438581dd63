"""Output offset of one mismatch sample: six OTA offsets at the code the replica's search picks,
and the residual switch charge at node 6 at that code."""

import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .ladder import Ladder, charge_weights, offset_weights, simulate
from .netlist import read_ladder
from .spice import read_printed, run_deck, write_deck

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "offset.sp"
CHARGE_TEMPLATE = ROOT / "benches" / "offset_charge.sp"
NAGARAJ86_CELL = ROOT / "cells" / "nagaraj86.spice"
KI89_CELL = ROOT / "cells" / "ki89.spice"
LADDER = ROOT / "cells" / "ladder.spice"

THRESHOLD = 102.0     # 1 Cu : 101 Cu divider, replica input counted
FIRST_TRIAL = 0b1000
CU = 0.5e-12
OTAS = 6

TRIALS = [f"trial_{kind}_{k}" for k in range(1, 5) for kind in ("code", "chord")]
NAMES = TRIALS + ["code", "replica_chord", "replica_gain"] + \
    [f"offset_{k}_mv" for k in range(1, OTAS + 1)] + [f"gain_{k}" for k in range(1, OTAS + 1)]
CHARGE_NAMES = ["hold_offset_mv", "step_1_uv", "step_2_uv"]
STEP_AGREEMENT_UV = 1.0     # 0.018 fC at node 6


class OffsetError(ValueError):
    pass


# SEARCH

def search(chord_of_code, threshold=THRESHOLD):
    """Code and trials of trim_search's rule: MSB first from 1000, a trial bit stays
    set while the replica's chord at the trial code is below the threshold."""
    code, trials = 0, []
    bit = FIRST_TRIAL
    while bit:
        code |= bit
        chord = chord_of_code(code)
        trials.append((code, chord))
        if not chord < threshold:
            code &= ~bit
        bit >>= 1
    return code, trials


def check_search(values):
    """The code the deck chose must follow from its own trial table by the rule above."""
    table = {}
    for k in range(1, 5):
        table.setdefault(int(round(values[f"trial_code_{k}"])), values[f"trial_chord_{k}"])

    def chord(code):
        if code not in table:
            raise OffsetError(f"the deck never tried code {code}")
        return table[code]

    code, trials = search(chord)
    visited = [int(round(values[f"trial_code_{k}"])) for k in range(1, 5)]
    if [c for c, _ in trials] != visited or code != int(round(values["code"])):
        raise OffsetError(f"the deck chose code {values['code']:g} after {visited}, "
                          f"and the search rule gives {code} after {[c for c, _ in trials]}")
    return code


# WEIGHTING

def output_offset(ladder, offsets_v, gains, charge_fc):
    """Output offset (V) and its two shares: the OTA offsets (V) through the GOC offset
    weights at the six gains, and a charge (fC) entering summing node 6 once a cycle."""
    offsets_v = np.asarray(offsets_v, float)
    gains = np.asarray(gains, float)
    if offsets_v.shape != (ladder.size,) or gains.shape != (ladder.size,):
        raise OffsetError(f"{ladder.size} offsets and {ladder.size} gains are needed")
    offset_share = float(offset_weights(ladder, gains) @ offsets_v)
    charges = np.zeros(ladder.size)
    charges[ladder.size - 1] = charge_fc * 1e-15 / CU
    charge_share = float(charge_weights(ladder, gains) @ charges)
    return offset_share + charge_share, offset_share, charge_share


# SWITCH CHARGE

def charged_integrator(ladder):
    """Integrator 6 as the charge deck reads it: a Nagaraj-86 taking charge in phase 1
    through one input branch."""
    integrator = ladder.integrators[ladder.size - 1]
    if integrator.transfer != 1 or integrator.chold == integrator.cint or len(integrator.branches) != 1:
        raise OffsetError(f"{integrator.name} is not the one-branch Nagaraj-86 of phase 1 "
                          "that benches/offset_charge.sp reads")
    return integrator


def charge_deck_lines(ladder, code, template=CHARGE_TEMPLATE):
    """Cells and parameters that the charge deck takes from the ladder and the search."""
    charged_integrator(ladder)
    values = {integrator.name: integrator.cint for integrator in ladder.integrators}
    values.update({branch.name: branch.value for branch in ladder.branches()})
    text = Path(template).read_text()
    used = set(re.findall(r"\{(ci\d+)\*cu\}", text)) | set(re.findall(r"w=\{side\((\w+)\)\}", text))
    if used != set(values):
        raise OffsetError(f"{Path(template).name} holds {', '.join(sorted(used ^ set(values)))} "
                          "apart from cells/ladder.spice")
    params = " ".join(f"{name}={value:.10g}" for name, value in values.items())
    return [f".include {NAGARAJ86_CELL}", f".include {KI89_CELL}", f".param {params} trim_code={int(code)}"]


def own_offset_charge(ladder, gain):
    """Charge (Cu V) a cycle that integrator 6 alone, its branch on a quiet source, takes
    per volt of its OTA's input offset at finite gain."""
    integrator = charged_integrator(ladder)
    alone = replace(integrator, branches=[replace(b, source="vin") for b in integrator.branches])
    output = simulate(Ladder([alone], output=0, output_phase=1), np.zeros(3), gain=gain, vos=[1.0])
    return -(output[2] - output[1]) * integrator.cint


def switch_charge(ladder, step_v, hold_offset_v, gain):
    """Residual switch charge (fC) into node 6 a cycle, and the input offset (V) of the
    charge deck's OTA 6: the output step a cycle of that deck, less the share of its offset."""
    integrator = charged_integrator(ladder)
    offset = hold_offset_v * (1 + 1 / gain)
    measured = -step_v * integrator.cint
    return (measured - own_offset_charge(ladder, gain) * offset) * CU * 1e15, offset


def charge_step(charge_values):
    """Output step a cycle (V) of the charge deck, the mean of its two cycles, which must
    agree: a step that the time steps made shows in one cycle alone."""
    first, second = charge_values["step_1_uv"], charge_values["step_2_uv"]
    if abs(first - second) > STEP_AGREEMENT_UV:
        raise OffsetError(f"the charge deck's two cycles step by {first:.4g} and {second:.4g} uV")
    return 0.5e-6 * (first + second)


def figures(values, charge_values, ladder):
    code = check_search(values)
    offsets = [values[f"offset_{k}_mv"] * 1e-3 for k in range(1, OTAS + 1)]
    gains = [values[f"gain_{k}"] for k in range(1, OTAS + 1)]
    # The charge deck's OTA 6 is a draw of its own at the same code, and takes the gain
    # of OTA 6 in the first deck. Its offset is taken out, so OTA 6 counts once.
    charge, deck_offset = switch_charge(ladder, charge_step(charge_values),
                                        charge_values["hold_offset_mv"] * 1e-3, gains[-1])
    total, offset_share, charge_share = output_offset(ladder, offsets, gains, charge)
    result = {"output_mv": 1e3 * total, "offset_share_mv": 1e3 * offset_share,
              "charge_share_mv": 1e3 * charge_share, "switch_charge_fc": charge,
              "charge_deck_offset_mv": 1e3 * deck_offset, "code": code,
              "replica_chord": values["replica_chord"], "replica_gain": values["replica_gain"]}
    for k in range(1, OTAS + 1):
        result[f"offset_{k}_mv"] = values[f"offset_{k}_mv"]
        result[f"gain_{k}"] = values[f"gain_{k}"]
    return result


# RUN

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"offset: {missing} is not set", file=sys.stderr)
        return 2
    try:
        ladder = read_ladder(LADDER)
        deck = write_deck(TEMPLATE, folder, header, netlist, "offset.sp")
        values = read_printed(run_deck(deck), NAMES)
        lines = charge_deck_lines(ladder, check_search(values))
        charge_deck = write_deck(CHARGE_TEMPLATE, folder, header, netlist, "offset_charge.sp", lines)
        charge_values = read_printed(run_deck(charge_deck), CHARGE_NAMES)
        result = figures(values, charge_values, ladder)
    except (OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
