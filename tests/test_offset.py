import re

import numpy as np
import pytest

from empal.netlist import read_ladder
from empal.offset import (NAMES, SWITCH_CHARGE_FC, OffsetError, TEMPLATE, THRESHOLD, check_search, figures,
                          output_offset, search)

LADDER = read_ladder("cells/ladder.spice")


def table(gains):
    return lambda code: gains[code]


# SEARCH RULE

def test_search_keeps_bits_below_the_threshold():
    gains = [90 + 1.5 * code for code in range(16)]      # 100.5 at code 7, 102.0 at code 8
    code, trials = search(table(gains))
    assert code == 7
    assert [c for c, _ in trials] == [8, 4, 6, 7]


@pytest.mark.parametrize("at_eight, expected", [(THRESHOLD - 0.01, 8), (THRESHOLD + 0.01, 7),
                                                (THRESHOLD, 7)])
def test_search_on_both_sides_of_the_threshold(at_eight, expected):
    gains = [94.0 + code for code in range(16)]         # 101 at code 7, 103 at code 9
    gains[8] = at_eight
    assert search(table(gains))[0] == expected


@pytest.mark.parametrize("level, expected", [(95.0, 15), (110.0, 0)])
def test_search_at_the_ends(level, expected):
    assert search(table([level] * 16))[0] == expected


def deck_values(code, trials, **changes):
    values = {name: 0.0 for name in NAMES}
    for k, (trial, chord) in enumerate(trials, start=1):
        values[f"trial_code_{k}"] = float(trial)
        values[f"trial_chord_{k}"] = chord
    values["code"] = float(code)
    values.update({f"gain_{k}": 100.0 for k in range(1, 7)})
    values.update(changes)
    return values


def test_deck_choice_is_checked():
    gains = [90 + 1.5 * code for code in range(16)]
    code, trials = search(table(gains))
    assert check_search(deck_values(code, trials)) == 7
    with pytest.raises(OffsetError):
        check_search(deck_values(6, trials))
    with pytest.raises(OffsetError):
        check_search(deck_values(code, trials, trial_code_3=5.0))


def test_deck_holds_the_same_rule():
    text = TEMPLATE.read_text()
    assert float(re.search(r"let threshold = (\S+)", text).group(1)) == THRESHOLD
    assert int(re.search(r"let trial = (\d+)", text).group(1)) == 8
    assert re.search(r"if chord >= threshold\n\s+let code = code - trial", text)


# WEIGHTING

def test_only_ota_6_offset_reaches_the_output():
    total, offset_share, charge_share = output_offset(LADDER, [0, 0, 0, 0, 0, 0.01], [100] * 6, 0.0)
    assert total == pytest.approx(-0.0099 * 0.01, rel=0.02)
    assert offset_share == total and charge_share == 0.0
    others, _, _ = output_offset(LADDER, [0.01, -0.01, 0.01, -0.01, 0.01, 0], [100] * 6, 0.0)
    assert abs(others) < 1e-7


def test_charge_share_is_two_millivolts_a_femtocoulomb():
    total, offset_share, charge_share = output_offset(LADDER, np.zeros(6), [100] * 6, 1.0)
    assert total == pytest.approx(2.0e-3, rel=0.01)
    assert offset_share == 0.0
    total, _, _ = output_offset(LADDER, np.zeros(6), [100] * 6, -0.5)
    assert total == pytest.approx(-1.0e-3, rel=0.01)


def test_shares_add():
    offsets = [0.003, -0.002, 0.001, 0.004, -0.003, -0.004]
    total, offset_share, charge_share = output_offset(LADDER, offsets, [96, 98, 100, 102, 104, 106], 0.3)
    assert total == pytest.approx(offset_share + charge_share)
    assert offset_share == pytest.approx(0.0099 * 0.004, rel=0.1)


def test_figures_carry_millivolts_and_the_recorded_charge():
    gains = [90 + 1.5 * code for code in range(16)]
    code, trials = search(table(gains))
    values = deck_values(code, trials, offset_6_mv=10.0)
    result = figures(values, "tt", LADDER)
    charge_mv = 2.0 * SWITCH_CHARGE_FC["tt"]
    assert result["charge_share_mv"] == pytest.approx(charge_mv, rel=0.01)
    assert result["offset_share_mv"] == pytest.approx(-0.099, rel=0.02)
    assert result["output_mv"] == pytest.approx(charge_mv - 0.099, rel=0.02)
    assert result["code"] == 7


def test_wrong_count_fails():
    with pytest.raises(OffsetError):
        output_offset(LADDER, [0.001] * 5, [100] * 6, 0.0)


def test_unknown_corner_fails():
    gains = [90 + 1.5 * code for code in range(16)]
    code, trials = search(table(gains))
    with pytest.raises(OffsetError):
        figures(deck_values(code, trials), "nokit_corner", LADDER)
