import numpy as np
import pytest

from empal.filter_post import last_period_offset
from empal.measure import MeasureError, error_db, last_period_amplitude, sample_at_falling, tone_fit

RATE, FREQ = 100e3, 1e3


def tone(amplitude, periods=2, phase=0.3, offset=0.02):
    t = np.arange(int(periods * RATE / FREQ)) / RATE
    return offset + amplitude * np.sin(2 * np.pi * FREQ * t + phase)


def test_known_amplitude():
    assert last_period_amplitude(tone(0.1), RATE, FREQ) == pytest.approx(0.1, rel=1e-9)


def test_mean_is_not_amplitude():
    amplitude, _, mean = tone_fit(tone(0.05, offset=0.3), RATE, FREQ)
    assert amplitude == pytest.approx(0.05, rel=1e-9) and mean == pytest.approx(0.3, rel=1e-9)


def test_only_the_last_period_counts():
    record = np.concatenate([tone(0.2, periods=1), tone(0.1, periods=1)])
    assert last_period_amplitude(record, RATE, FREQ) == pytest.approx(0.1, rel=1e-9)


def test_error_sign_and_factor_two():
    assert error_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert error_db(0.1, 0.2) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [[], [0.1, np.nan, 0.2, 0.1], np.zeros(50)])
def test_garbled_record_fails(bad):
    with pytest.raises(MeasureError):
        last_period_amplitude(bad, RATE, FREQ)


def test_non_positive_amplitude_fails():
    with pytest.raises(MeasureError):
        error_db(0.0, 0.1)


def test_falling_edge_sampling():
    time = np.linspace(0, 4e-5, 4001)
    clock = (np.floor(time / 1e-5) % 2 == 0).astype(float)
    ramp = time.copy()
    instants, values = sample_at_falling(time, clock, ramp, 0.5)
    assert instants == pytest.approx([1e-5, 3e-5], abs=2e-8)
    assert values == pytest.approx([1e-5, 3e-5], abs=2e-8)


def test_falling_not_rising():
    time = np.linspace(0, 4e-5, 4001)
    clock = (np.floor(time / 1e-5) % 2 == 1).astype(float)
    instants, _ = sample_at_falling(time, clock, time, 0.5)
    assert instants == pytest.approx([2e-5, 4e-5], abs=2e-8)


def test_unequal_waveforms_fail():
    with pytest.raises(MeasureError):
        sample_at_falling([0, 1, 2], [1, 0], [0, 1, 2], 0.5)


def test_drift_is_not_amplitude():
    record = tone(0.1, periods=1) + np.linspace(0, 0.05, 100)
    assert last_period_amplitude(record, RATE, FREQ, drift=True) == pytest.approx(0.1, rel=1e-9)
    assert abs(last_period_amplitude(record, RATE, FREQ) - 0.1) > 1e-3


# LAST-PERIOD OFFSET OF THE FILTER BENCH

def ideal_with_transient():
    t = np.arange(200) / RATE
    return 0.05 * np.sin(2 * np.pi * FREQ * t) + 0.004 * np.exp(-t / 2e-3) * np.cos(2 * np.pi * 268 * t)


def test_offset_takes_out_the_ideal_mean():
    ideal = ideal_with_transient()
    assert abs(np.mean(ideal[-100:])) > 1e-3
    assert last_period_offset(ideal + 0.002, ideal, 100) == pytest.approx(0.002, abs=1e-12)
    assert last_period_offset(ideal - 0.0015, ideal, 100) == pytest.approx(-0.0015, abs=1e-12)


def test_offset_reads_only_the_last_period():
    ideal = ideal_with_transient()
    measured = ideal + np.concatenate([np.full(100, 0.01), np.full(100, 0.001)])
    assert last_period_offset(measured, ideal, 100) == pytest.approx(0.001, abs=1e-12)


@pytest.mark.parametrize("measured, ideal, count", [
    (np.zeros(200), np.zeros(199), 100),
    (np.zeros(50), np.zeros(50), 100),
    (np.full(200, np.nan), np.zeros(200), 100),
    (np.zeros(200), np.zeros(200), 0),
])
def test_offset_of_a_garbled_record_fails(measured, ideal, count):
    with pytest.raises(ValueError):
        last_period_offset(measured, ideal, count)


def test_phase_window_of_a_known_glitch():
    # a 10 mV spike decaying at 0.2 us after each rise of a 5 us phase, settled by the fall
    time = np.linspace(0, 30e-6, 30001)
    clock = (np.floor(time / 5e-6) % 2 == 1).astype(float)
    since_rise = np.mod(time - 5.01e-6, 10e-6)
    signal = 0.3 + 0.01 * np.exp(-since_rise / 0.2e-6) * (since_rise < 4e-6)
    from empal.measure import phase_windows
    starts, glitch, valid, low = phase_windows(time, clock, signal, 0.5, 1e-3)
    assert starts == pytest.approx([5e-6, 15e-6], abs=2e-9)
    assert glitch == pytest.approx([0.01, 0.01], rel=0.01)
    assert valid == pytest.approx(0.01e-6 + 0.2e-6 * np.log(10), rel=0.01)
    assert low == pytest.approx([0, 0], abs=1e-6)


def test_phase_window_needs_a_whole_phase():
    from empal.measure import phase_windows
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError):
        phase_windows(time, np.ones_like(time), time, 0.5, 1e-3)


def test_output_window_follows_the_falling_clock_edge():
    from empal.filter_post import output_window
    time = np.linspace(0, 40e-6, 40001)
    clock = 1.8 * (np.mod(time, 10e-6) < 5e-6)
    since_fall = np.mod(time - 5.01e-6, 10e-6)
    vout = 0.9 + 0.02 * np.exp(-since_fall / 0.1e-6) * (since_fall < 4e-6)
    wave = {"ck": clock, "vd": np.full_like(time, 1.8), "vo": vout, "vc": np.full_like(time, 0.9)}
    window = output_window(time, wave, 2e-6)
    assert window["vout_glitch_p2_mv"] == pytest.approx(20, rel=0.01)
    assert window["vout_glitch_p1_mv"] == pytest.approx(0, abs=1e-3)
    assert window["vout_valid_us"] == pytest.approx(0.01 + 0.1 * np.log(20), rel=0.02)


def test_pin_currents_mean_and_peak():
    from empal.filter_post import pin_currents
    time = np.linspace(0, 20e-6, 20001)
    spikes = np.where(np.abs(time - 12e-6) < 0.5e-9, -3e-3, 0.0)
    wave = {"isup": 300e-6 + 100e-6 * (np.mod(time, 10e-6) < 2.5e-6),
            "icm": 2e-6 * np.sin(2 * np.pi * time / 10e-6) + spikes,
            "iref": np.full_like(time, -1e-6)}
    found = pin_currents(time, wave, 0, 20e-6, "tone")
    assert found["current_vdd_tone_ua"] == pytest.approx(325, rel=1e-3)
    assert found["current_vdd_tone_peak_ua"] == pytest.approx(400, rel=1e-9)
    # the one-sample spike of 3 mA holds 3 pC over the 20 us window
    assert found["current_vcm_tone_ua"] == pytest.approx(-0.15, rel=1e-2)
    assert found["current_vcm_tone_peak_ua"] == pytest.approx(-3000, rel=1e-3)
    assert found["current_vref_tone_ua"] == pytest.approx(-1, rel=1e-9)
    high = pin_currents(time, wave, 10e-6, 15e-6, "cal")
    assert high["current_vdd_cal_ua"] == pytest.approx(350, rel=1e-3)
    low = pin_currents(time, wave, 15e-6, 19.9e-6, "cal")
    assert low["current_vdd_cal_ua"] == pytest.approx(300, rel=1e-9)
    assert low["current_vcm_cal_peak_ua"] == pytest.approx(-2, rel=1e-3)


def test_pin_currents_refuse_an_empty_window():
    from empal.filter_post import pin_currents
    time = np.linspace(0, 1e-6, 11)
    wave = {name: np.zeros_like(time) for name in ("isup", "icm", "iref")}
    with pytest.raises(ValueError):
        pin_currents(time, wave, 2e-6, 3e-6, "tone")
    with pytest.raises(ValueError):
        pin_currents(time, wave, 0.5e-6, 0.5e-6, "cal")


def test_deck_params_take_the_last_value(tmp_path):
    from empal.waveform import WaveformError, deck_params
    deck = tmp_path / "run.sp"
    deck.write_text(".param tone_amp=0\n.param fclk=100e3 tone_amp=0.1\nv1 a 0 1\n.param tone_amp=0.25\n")
    assert deck_params(deck, ["tone_amp", "fclk"]) == {"tone_amp": 0.25, "fclk": 100e3}
    with pytest.raises(WaveformError):
        deck_params(deck, ["tone_amp", "supply_tone"])
