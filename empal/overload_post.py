"""Post-processing of the overload bench: recovery after a 1 Vpp burst, against the ladder at its design values."""

import sys

import numpy as np

from .filter_post import calibration_state, last_period_offset, last_period_power
from .ladder import simulate
from .measure import error_db, last_period_amplitude, sample_at_falling, tone_fit
from .netlist import read_ladder
from .synthesis import design_values
from .post import run
from .waveform import read_tone_run

STIMULUS = ("tone_start", "tone_freq", "tone_amp", "overload_amp", "overload_time", "fclk")
COLUMNS = ("time", "p2", "p1d", "vo", "vc", "vd", "isup", "done", "b3", "b2", "b1", "b0",
           "o1", "o2", "o3", "o4", "o6")
INTEGRATORS = ("o1", "o2", "o3", "o4", "vo", "o6")
SWING = 0.35         # integrator output range about vcm, V
BOUNDS_DB = (1.0, 0.1)
LEAD = 50e-9         # output read this long before the end of phase 2


def burst_input(params, instants):
    """Source voltage about vcm at the given instants: the burst, then the tone."""
    start, end = params["tone_start"], params["tone_start"] + params["overload_time"]
    amplitude = np.where(instants < end, params["overload_amp"], params["tone_amp"])
    phase = 2 * np.pi * params["tone_freq"] * (instants - start)
    return np.where(instants >= start, amplitude * np.sin(phase), 0.0)


def period_errors(measured, reference, rate, freq):
    """Amplitude error in dB of each whole tone period."""
    count = int(round(rate / freq))
    errors = []
    for first in range(0, len(measured) - count + 1, count):
        window = slice(first, first + count)
        errors.append(error_db(tone_fit(measured[window], rate, freq, drift=True)[0],
                               tone_fit(reference[window], rate, freq, drift=True)[0]))
    return np.array(errors)


def recovery_time(measured, reference, rate, freq, bound_db):
    """Time from the first sample to the end of the first one-period window after which every
    window, advanced a sample at a time, keeps its amplitude within bound_db of the reference.

    None when the last window is outside. One tone period is the shortest answer.
    """
    count = int(round(rate / freq))
    if len(measured) < count:
        raise ValueError("fewer samples than one tone period after the burst")
    inside = []
    for first in range(len(measured) - count + 1):
        window = slice(first, first + count)
        error = error_db(tone_fit(measured[window], rate, freq, drift=True)[0],
                         tone_fit(reference[window], rate, freq, drift=True)[0])
        inside.append(abs(error) <= bound_db)
    inside = np.array(inside)
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return (first + count) / rate


def excursions(time, wave, start, swing=SWING):
    """Peak distance from vcm and time spent outside vcm +- swing, for each integrator output."""
    keep = time >= start
    found = {}
    for number, name in enumerate(INTEGRATORS, start=1):
        offset = wave[name][keep] - wave["vc"][keep]
        outside = (np.abs(offset) > swing).astype(float)
        found[number] = (float(np.max(np.abs(offset))), float(np.trapezoid(outside, time[keep])))
    return found


def clock_means(time, value, edges):
    """Mean of value between successive edges."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / np.diff(edges)


def figures(folder, ladder_file="cells/ladder.spice"):
    params, wave = read_tone_run(folder, STIMULUS, COLUMNS, data="overload.dat", periods=0)
    time = wave["time"]
    rate, freq = params["fclk"], params["tone_freq"]
    start = params["tone_start"]
    burst_end = start + params["overload_time"]
    if time[-1] < burst_end + 1 / freq:
        raise ValueError("the run ends before one tone period after the burst")

    # output before the end of phase 2, input where its capacitor leaves it
    half = 0.5 * wave["p2"].max()
    t_out, _ = sample_at_falling(time, wave["p2"], wave["p2"], half)
    t_in, _ = sample_at_falling(time, wave["p1d"], wave["p1d"], half)
    t_out = t_out[t_out > start + 0.5 / rate]
    t_in = t_in[t_in > start]
    # Read a little early, because vout carries single-sample spikes at the edge itself.
    v_out = np.interp(t_out - LEAD, time, wave["vo"] - wave["vc"])
    v_in = burst_input(params, t_in)
    count = min(len(v_out), len(v_in))
    v_out, v_in, t_in = v_out[:count], v_in[:count], t_in[:count]
    after = int(np.count_nonzero(t_in < burst_end))
    last = int(round(rate / freq))
    if count - after < last:
        raise ValueError("fewer samples than one tone period after the burst")

    # design values and ideal amplifiers on the same input samples, from rest
    ideal = simulate(read_ladder(ladder_file).with_values(design_values()), v_in)
    measured, reference = v_out[after:], ideal[after:]
    errors = period_errors(measured, reference, rate, freq)
    amplitude = last_period_amplitude(measured, rate, freq, drift=True)
    ideal_amplitude = last_period_amplitude(reference, rate, freq, drift=True)
    tone = last_period_amplitude(v_in[after:], rate, freq, drift=True)

    # state the calibration left, and whether the burst disturbed it
    code, done = calibration_state(time, wave, start)
    held = bool(np.all(wave["done"][done:] > 0.5 * wave["vd"][-1]))

    # supply current, a clock period at a time, for signs of latch-up
    edges = np.arange(start - 4 / rate, time[-1], 1 / rate)
    means = clock_means(time, wave["isup"], edges)
    before = means[:4].mean()
    tail = edges[1:] > time[-1] - 1 / freq

    result = {
        "error_db": error_db(amplitude, ideal_amplitude),
        "gain_1k_db": error_db(amplitude, tone),
        "vout_amplitude_mv": 1e3 * amplitude,
        "offset_mv": 1e3 * last_period_offset(measured, reference, last),
        "ideal_mean_mv": 1e3 * float(np.mean(reference[-last:])),
    }
    for number, error in enumerate(errors, start=1):
        result[f"error_db_period_{number}"] = error
    for bound in BOUNDS_DB:
        label = f"{bound:g}".replace(".", "p")
        delay = recovery_time(measured, reference, rate, freq, bound)
        result[f"recovered_{label}db"] = int(delay is not None)
        if delay is not None:
            result[f"recovery_{label}db_us"] = 1e6 * delay
    swings = excursions(time, wave, start)
    for number, (peak, outside) in swings.items():
        result[f"peak_o{number}_mv"] = 1e3 * peak
        result[f"outside_o{number}_us"] = 1e6 * outside
    result["peak_worst_mv"] = 1e3 * max(peak for peak, _ in swings.values())
    result.update({
        "supply_before_ua": 1e6 * before,
        "supply_max_ua": 1e6 * means[4:].max(),
        "supply_last_ua": 1e6 * means[tail].mean(),
        "power_mw": 1e3 * last_period_power(time, wave, freq),
        "trim_code": code,
        "cal_done_held": int(held),
        "samples": count,
    })
    return result


if __name__ == "__main__":
    sys.exit(run("overload", figures))
