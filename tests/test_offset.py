import re

import numpy as np
import pytest

from empal.ladder import charge_weights, offset_weights
from empal.netlist import read_ladder
from empal.offset import (CHARGE_NAMES, CHARGE_TEMPLATE, NAMES, OffsetError, TEMPLATE, THRESHOLD, charge_deck_lines,
                          check_search, figures, output_offset, own_offset_charge, search, switch_charge)
from empal.spice import SpiceError, read_printed, write_deck

LADDER = read_ladder("cells/ladder.spice")
CINT6 = 36.5892 * 0.5e-12     # ci6 of cells/ladder.spice
C65 = 1.0 * 0.5e-12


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


# In phase 2 c65 takes -vout onto its node-6 plate and gives it up in phase 1, so at DC
# node 6 balances when c65 vout equals the charge entering it: vout = +q/c65.

def test_charge_share_is_charge_over_c65():
    for charge_fc in (1.0, -0.5):
        expected = charge_fc * 1e-15 / C65
        total, offset_share, charge_share = output_offset(LADDER, np.zeros(6), [np.inf] * 6, charge_fc)
        assert total == pytest.approx(expected, rel=1e-6)
        assert offset_share == 0.0
        total, _, _ = output_offset(LADDER, np.zeros(6), [100] * 6, charge_fc)
        assert total == pytest.approx(expected, rel=0.01)


def test_shares_add():
    offsets = [0.003, -0.002, 0.001, 0.004, -0.003, -0.004]
    total, offset_share, charge_share = output_offset(LADDER, offsets, [96, 98, 100, 102, 104, 106], 0.3)
    assert total == pytest.approx(offset_share + charge_share)
    assert offset_share == pytest.approx(0.0099 * 0.004, rel=0.1)


def test_other_nodes_carry_no_charge_weight():
    weights = charge_weights(LADDER, 100)
    assert np.all(np.abs(weights[:5]) < 1e-3 * abs(weights[5]))


# SWITCH CHARGE

def step_of(charge_fc):
    """Output step a cycle (V) of the charge deck's integrator for a charge into node 6."""
    return -charge_fc * 1e-15 / CINT6


def steps(step_v, hold_offset_mv=0.0, spread_uv=0.0):
    return {"step_1_uv": 1e6 * step_v - spread_uv / 2, "step_2_uv": 1e6 * step_v + spread_uv / 2,
            "hold_offset_mv": hold_offset_mv}


@pytest.mark.parametrize("charge_fc", [0.25, -0.6])
def test_known_charge_reaches_the_output(charge_fc):
    gains = [90 + 1.5 * code for code in range(16)]
    code, trials = search(table(gains))
    charge_values = steps(step_of(charge_fc))
    result = figures(deck_values(code, trials), charge_values, LADDER)
    assert result["switch_charge_fc"] == pytest.approx(charge_fc, rel=1e-6)
    assert result["output_mv"] == pytest.approx(1e3 * charge_fc * 1e-15 / C65, rel=0.01)
    assert result["offset_share_mv"] == 0.0


def test_charge_deck_offset_is_taken_out():
    # With the OTA's offset stored on C_h, what is left at node 6 is about -c65 vos/A
    # a cycle, so a flat output with a positive offset means a positive switch charge.
    charge, offset = switch_charge(LADDER, 0.0, 2e-3, 100.0)
    assert offset == pytest.approx(2.02e-3)
    assert charge == pytest.approx(1e15 * C65 * 2.02e-3 / 100, rel=0.03)
    charge, _ = switch_charge(LADDER, step_of(0.1), -2e-3, 100.0)
    assert charge == pytest.approx(0.1 - 1e15 * C65 * 2.02e-3 / 100, rel=0.03)


def test_charge_deck_offset_matches_the_ota_6_weight():
    # The charge that an OTA offset leaves at node 6 alone is the ladder's own route
    # from OTA 6 to vout, so taking it out leaves no double count.
    for gain in (96.0, 104.0):
        through_charge = charge_weights(LADDER, gain)[5] * own_offset_charge(LADDER, gain)
        assert through_charge == pytest.approx(offset_weights(LADDER, gain)[5], rel=0.02)


def test_figures_carry_millivolts_and_both_shares():
    gains = [90 + 1.5 * code for code in range(16)]
    code, trials = search(table(gains))
    values = deck_values(code, trials, offset_6_mv=10.0)
    result = figures(values, steps(step_of(0.05)), LADDER)
    assert result["charge_share_mv"] == pytest.approx(0.1, rel=0.01)
    assert result["offset_share_mv"] == pytest.approx(-0.099, rel=0.02)
    assert result["output_mv"] == pytest.approx(0.1 - 0.099, abs=0.003)
    assert result["code"] == 7


def test_wrong_count_fails():
    with pytest.raises(OffsetError):
        output_offset(LADDER, [0.001] * 5, [100] * 6, 0.0)


# CHARGE DECK

def test_charge_deck_gets_every_parameter(tmp_path):
    deck = write_deck(CHARGE_TEMPLATE, tmp_path, "/run/header.spice", "/run/cells.spice", "charge.sp",
                      charge_deck_lines(LADDER, 9)).read_text()
    params = dict(re.findall(r"(\w+)=([-+.\deE]+)", re.search(r"(?m)^\.param ci1=.*$", deck).group(0)))
    assert float(params["ci6"]) == 36.5892 and float(params["c65"]) == 1.0 and params["trim_code"] == "9"
    assert len(params) == 6 + 13 + 1
    assert "cells/nagaraj86.spice" in deck and "cells/ki89.spice" in deck


def test_charge_deck_out_of_step_with_the_ladder_fails():
    renamed = LADDER.with_values({})
    renamed.integrators[3].branches[0].name = "c42"
    with pytest.raises(OffsetError, match="c41, c42"):
        charge_deck_lines(renamed, 7)


def switch_lines(text):
    found = {}
    for line in text.lower().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in ("tgate", "ki89", "nagaraj86"):
            found[words[0]] = words
    return found


def test_charge_deck_switches_as_in_the_ladder():
    ladder = switch_lines(open("cells/ladder.spice").read())
    deck = switch_lines(CHARGE_TEMPLATE.read_text())
    assert set(deck) == set(ladder)
    for name, words in ladder.items():
        if words[-1] == "tgate":
            # sources on vcm, so no loop closes, but o6 keeps its own load
            source = "o6" if name == "xs56" else "vcm"
            assert deck[name] == [name, source] + words[2:5] + ["vdd", "0", "tgate"]
        else:
            output = "o5" if words[2] == "vout" else words[2]
            assert deck[name][1:9] == [words[1], output] + words[3:9]
            assert deck[name][-1] == words[-1]


def test_charge_deck_draws_its_switches_from_the_cells():
    text = CHARGE_TEMPLATE.read_text().lower()
    assert "nfet" not in text and "pfet" not in text
    assert "nagaraj86" in text and "tgate" in text


def test_charge_deck_reads_at_the_phase_ends():
    text = CHARGE_TEMPLATE.read_text()
    params = {name: round(float(value.rstrip("u")), 6) for name, value in
              re.findall(r"(release|first_read)=(\S+)", text)}
    assert re.search(r"pulse\(0 \{vdd\} 2\.5u 5n 5n \{5u-5n\} 10u\)", text)
    # clock high, phase 1, from 2.5 to 7.5 us of each 10 us
    assert 2.5 < params["release"] % 10 < 7.5
    assert 2.4 <= round((params["release"] - 2.6) % 10, 6) < 2.5
    assert 7.4 <= round(params["first_read"] % 10, 6) < 7.5
    assert params["release"] + 10 <= params["first_read"] < params["release"] + 15
    reads = re.findall(r"read(\d)_o6 find v\(o6\) at=\{first_read(?:\+(\d+)u)?\}", text)
    assert [(int(k), int(late or 0)) for k, late in reads] == [(0, 0), (1, 10), (2, 20)]


def test_cycles_that_disagree_fail():
    gains = [90 + 1.5 * code for code in range(16)]
    code, trials = search(table(gains))
    result = figures(deck_values(code, trials), steps(step_of(0.1), spread_uv=0.9), LADDER)
    assert result["switch_charge_fc"] == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(OffsetError):
        figures(deck_values(code, trials), steps(step_of(0.1), spread_uv=1.1), LADDER)


def charge_log(hold, first, second):
    return f"hold_offset_mv      =  {hold}\nstep_1_uv           =  {first}\nstep_2_uv           =  {second}\n"


@pytest.mark.parametrize("text", [charge_log("1.2", "-0.3", "-0.2").replace("step_2_uv", "step_2"),
                                  charge_log("1.2", "nan", "-0.2"),
                                  charge_log("1.2", "-0.3", "-0.2") + "step_1_uv = 1\n",
                                  charge_log("", "-0.3", "-0.2"), ""])
def test_garbled_or_missing_charge_values_fail(text):
    assert read_printed(charge_log("1.2", "-0.3", "-0.2"), CHARGE_NAMES) == \
        {"hold_offset_mv": 1.2, "step_1_uv": -0.3, "step_2_uv": -0.2}
    with pytest.raises(SpiceError):
        read_printed(text, CHARGE_NAMES)


def test_ladder_without_the_charged_integrator_fails():
    odd = LADDER.with_values({})
    odd.integrators[5].transfer = 2
    with pytest.raises(OffsetError):
        charge_deck_lines(odd, 7)
