"""Output offset of one mismatch sample: six OTA offsets at the code the replica's search picks."""

import os
import sys
from pathlib import Path

import numpy as np

from .ladder import charge_weights, offset_weights
from .netlist import read_ladder
from .spice import read_printed, run_deck, write_deck

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "offset.sp"
LADDER = ROOT / "cells" / "ladder.spice"

THRESHOLD = 102.0     # 1 Cu : 101 Cu divider, replica input counted
FIRST_TRIAL = 0b1000
CU = 0.5e-12
OTAS = 6

# Residual charge of integrator 6 a cycle (fC), nominal devices, from the
# switch_charge bench at each corner (doc/offset.md). A transient of integrator 6
# fine enough to resolve it takes minutes, so the offset bench does not rerun it.
SWITCH_CHARGE_FC = {"tt": 0.0219535, "ss_cold": -0.13904, "ff_hot": 0.27305}

TRIALS = [f"trial_{kind}_{k}" for k in range(1, 5) for kind in ("code", "chord")]
NAMES = TRIALS + ["code", "replica_chord", "replica_gain"] + \
    [f"offset_{k}_mv" for k in range(1, OTAS + 1)] + [f"gain_{k}" for k in range(1, OTAS + 1)]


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


def figures(values, corner, ladder):
    charge = SWITCH_CHARGE_FC.get(corner)
    if charge is None:
        raise OffsetError(f"no switch charge of integrator 6 is recorded for corner {corner}")
    code = check_search(values)
    offsets = [values[f"offset_{k}_mv"] * 1e-3 for k in range(1, OTAS + 1)]
    gains = [values[f"gain_{k}"] for k in range(1, OTAS + 1)]
    total, offset_share, charge_share = output_offset(ladder, offsets, gains, charge)
    result = {"output_mv": 1e3 * total, "offset_share_mv": 1e3 * offset_share,
              "charge_share_mv": 1e3 * charge_share, "code": code,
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
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"offset: {missing} is not set", file=sys.stderr)
        return 2
    try:
        deck = write_deck(TEMPLATE, folder, header, netlist, "offset.sp")
        values = read_printed(run_deck(deck), NAMES)
        result = figures(values, corner, read_ladder(LADDER))
    except (OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
