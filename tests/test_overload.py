from pathlib import Path

import numpy as np
import pytest

from empal.ladder import simulate
from empal.netlist import read_ladder
from empal.overload_post import burst_input, excursions, figures, recovery_time
from empal.synthesis import design_values
from empal.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "cells" / "ladder.spice"
RATE, FREQ = 100e3, 1e3
PARAMS = {"fclk": RATE, "tone_freq": FREQ, "tone_amp": 0.1, "overload_amp": 0.5,
          "overload_time": 0.5e-3, "tone_start": 20e-6}
VCM, VDD = 0.9, 1.8
STEPS = 20           # time points per clock period


def ideal_output(params):
    """The ideal ladder on the input samples the post script takes, one a clock period."""
    start, stop = params["tone_start"], params["stop"]
    instants = np.arange(start + 4.25e-6, stop, 1 / RATE)
    ladder = read_ladder(LADDER).with_values(design_values())
    return simulate(ladder, burst_input(params, instants))


def write_run(folder, output=None, swings=None, drop=None, params=None):
    """A run folder whose vout, sampled at the end of each phase 2, is output(ideal, k)."""
    params = dict(PARAMS, **(params or {}))
    params["stop"] = params["tone_start"] + params["overload_time"] + 5e-3
    ideal = ideal_output(params)
    values = ideal if output is None else output(ideal, np.arange(len(ideal)))

    # phase 1 then phase 2 in each clock period, vout held from one phase 1 to the next
    time = np.arange(int(round(params["stop"] * RATE)) * STEPS) / (RATE * STEPS)
    position = np.round((time * RATE) % 1 * STEPS).astype(int) % STEPS
    p1d = np.where(position < 9, VDD, 0.0)
    p2 = np.where((position >= 10) & (position < 19), VDD, 0.0)
    period = np.floor(time * RATE + 1e-9).astype(int)
    first = int(round(params["tone_start"] * RATE))
    index = np.clip(period - first, 0, len(values) - 1)
    vo = np.where(period >= first, VCM + values[index], VCM)

    columns = {
        "time": time, "p2": p2, "p1d": p1d, "vo": vo, "vc": np.full_like(time, VCM),
        "vd": np.full_like(time, VDD), "isup": np.full_like(time, 300e-6),
        "done": np.where(time > 10e-6, VDD, 0.0),
        "b3": np.zeros_like(time), "b2": np.full_like(time, VDD),
        "b1": np.full_like(time, VDD), "b0": np.full_like(time, VDD),
    }
    for name in ("o1", "o2", "o3", "o4", "o6"):
        columns[name] = np.full_like(time, VCM)
    for name, shape in (swings or {}).items():
        columns[name] = VCM + shape(time)
    for name in drop or ():
        del columns[name]

    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(folder / "overload.dat", "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.12e")
    (folder / "run.sp").write_text(
        "overload test\n"
        f".param fclk={RATE} tone_freq={FREQ} tone_amp={params['tone_amp']} "
        f"overload_amp={params['overload_amp']} overload_time={params['overload_time']}\n"
        f".param tone_start={params['tone_start']} reset_cycles=1\n")
    return folder


def test_ideal_filter_recovers_at_once(tmp_path):
    found = figures(write_run(tmp_path), LADDER)
    assert found["error_db"] == pytest.approx(0, abs=1e-6)
    assert found["error_db_period_1"] == pytest.approx(0, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["recovery_1db_us"] == pytest.approx(1000, abs=1e-3)
    assert found["recovery_0p1db_us"] == pytest.approx(1000, abs=1e-3)
    assert found["gain_1k_db"] == pytest.approx(-6.0, abs=0.1)
    assert found["trim_code"] == 7
    assert found["cal_done_held"] == 1
    assert found["power_mw"] == pytest.approx(0.54, rel=1e-6)


@pytest.mark.parametrize("loss_db", [-2.0, 2.0])
def test_error_sign_and_recovery(tmp_path, loss_db):
    # The first three periods after the burst are off by loss_db, the rest ideal.
    after = 50 + 300
    scale = 10 ** (loss_db / 20)
    found = figures(write_run(tmp_path, lambda ideal, k: np.where(k < after, scale, 1.0) * ideal), LADDER)
    for number in (1, 2, 3):
        assert found[f"error_db_period_{number}"] == pytest.approx(loss_db, abs=1e-6)
    assert found["error_db_period_4"] == pytest.approx(0, abs=1e-6)
    assert 3000 < found["recovery_1db_us"] < found["recovery_0p1db_us"] <= 4000


def test_half_amplitude_is_six_db(tmp_path):
    found = figures(write_run(tmp_path, lambda ideal, k: 0.5 * ideal), LADDER)
    assert found["error_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["offset_mv"] == pytest.approx(-0.5 * found["ideal_mean_mv"], rel=1e-6)
    assert found["recovered_1db"] == 0
    assert "recovery_1db_us" not in found


def test_recovery_needs_the_last_window():
    reference = np.sin(2 * np.pi * FREQ * np.arange(500) / RATE)
    measured = reference.copy()
    measured[-50:] *= 0.5
    assert recovery_time(measured, reference, RATE, FREQ, 0.1) is None
    assert recovery_time(reference, reference, RATE, FREQ, 0.1) == pytest.approx(1e-3)


def test_burst_input_steps_at_its_end():
    instants = np.array([10e-6, 20e-6, 270e-6, 520e-6, 770e-6])
    values = burst_input(PARAMS, instants)
    assert values == pytest.approx([0, 0, 0.5, 0, -0.1], abs=1e-9)


def test_worst_excursion_in_both_orders(tmp_path):
    # o1 swings 0.4 V up for 100 us, o3 0.45 V down for 50 us
    up = lambda t: np.where((t > 300e-6) & (t < 400e-6), 0.4, 0.0)
    down = lambda t: np.where((t > 300e-6) & (t < 350e-6), -0.45, 0.0)
    for shapes, worst in (({"o1": up, "o3": down}, 450), ({"o1": down, "o3": up}, 450),
                          ({"o2": up}, 400)):
        found = figures(write_run(tmp_path, swings=shapes), LADDER)
        assert found["peak_worst_mv"] == pytest.approx(worst, abs=1e-6)
    found = figures(write_run(tmp_path, swings={"o1": up, "o3": down}), LADDER)
    assert found["peak_o1_mv"] == pytest.approx(400, abs=1e-6)
    assert found["outside_o1_us"] == pytest.approx(100, abs=1)
    assert found["outside_o3_us"] == pytest.approx(50, abs=1)
    assert found["outside_o2_us"] == 0


def test_excursion_counts_from_the_start_only():
    time = np.linspace(0, 1e-3, 1001)
    wave = {name: np.full_like(time, VCM) for name in ("vc", "o1", "o2", "o3", "o4", "vo", "o6")}
    wave["o4"] = np.where(time < 0.2e-3, VCM + 0.5, VCM + 0.1)
    found = excursions(time, wave, 0.3e-3)
    assert found[4][0] == pytest.approx(0.1)
    assert found[4][1] == 0


def test_missing_column_fails(tmp_path):
    with pytest.raises(KeyError):
        figures(write_run(tmp_path, drop=["o4"]), LADDER)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "overload.dat").unlink()
    with pytest.raises(WaveformError):
        figures(tmp_path, LADDER)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "overload.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        figures(tmp_path, LADDER)


def test_deck_without_burst_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "run.sp"
    path.write_text(path.read_text().replace("overload_amp", "burst_amp"))
    with pytest.raises(WaveformError):
        figures(tmp_path, LADDER)


def test_deck_sets_every_stimulus_value():
    from empal.overload_post import STIMULUS
    from empal.waveform import deck_params
    values = deck_params(ROOT / "benches" / "overload.sp", STIMULUS)
    assert values["overload_amp"] == 0.5
    assert values["overload_time"] == 0.5e-3
    assert values["tone_amp"] == 0.1
