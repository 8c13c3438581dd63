"""Post-processing of the whole-filter bench: tone error against the ladder at its design values."""

import sys

import numpy as np

from .ladder import simulate
from .measure import crossings, error_db, last_period_amplitude, phase_windows, sample_at_falling
from .netlist import read_ladder
from .synthesis import design_values
from .post import run
from .waveform import read_tone_run

STIMULUS = ("tone_start", "tone_freq", "tone_amp", "fclk", "reset_cycles")
PINS = (("vdd", "isup"), ("vcm", "icm"), ("vref", "iref"))


def last_period_offset(measured, ideal, count):
    """Mean of the measured output less the ideal ladder's over the last count samples.

    The ideal ladder's own last-period mean is not zero, because its 268 Hz pole pair
    still holds the tone's start transient after 2 ms, so it is taken out.
    """
    measured, ideal = np.asarray(measured, float), np.asarray(ideal, float)
    if measured.shape != ideal.shape or measured.ndim != 1:
        raise ValueError("measured and ideal records differ in length")
    if count < 1 or len(measured) < count:
        raise ValueError(f"{len(measured)} samples are shorter than one period of {count}")
    difference = measured[-count:] - ideal[-count:]
    if not np.all(np.isfinite(difference)):
        raise ValueError("the output record holds a value that is not a number")
    return float(np.mean(difference))


def last_period_power(time, wave, freq):
    """Supply power over the last tone period of the run."""
    window = time >= time[-1] - 1 / freq
    energy = np.trapezoid(wave["vd"][window] * wave["isup"][window], time[window])
    return energy / (time[window][-1] - time[window][0])


def pin_currents(time, wave, start, end, window):
    """Mean and largest sample of the current into each supply pin (uA) from start to end."""
    keep = (time >= start) & (time <= end)
    if np.count_nonzero(keep) < 2 or end <= start:
        raise ValueError(f"the {window} window from {start:.4g} s to {end:.4g} s holds no interval of the run")
    span = time[keep]
    result = {}
    for pin, column in PINS:
        current = wave[column][keep]
        result[f"current_{pin}_{window}_ua"] = 1e6 * np.trapezoid(current, span) / (span[-1] - span[0])
        result[f"current_{pin}_{window}_peak_ua"] = 1e6 * current[np.argmax(np.abs(current))]
    return result


def calibration_state(time, wave, start):
    """Trim code at the end of the run, and the index where cal_done first rose, which
    must come before the stimulus starts."""
    supply = wave["vd"][-1]
    code = sum(weight * int(wave[bit][-1] > 0.5 * supply)
               for weight, bit in ((8, "b3"), (4, "b2"), (2, "b1"), (1, "b0")))
    done = np.nonzero(wave["done"] > 0.5 * supply)[0]
    if len(done) == 0 or time[done[0]] > start:
        raise ValueError("calibration did not finish before the stimulus started")
    return code, done[0]


def output_window(time, wave, start, tolerance=1e-3, guard=10e-9):
    """Glitch of vout after each clock edge and the time after the falling clock edge
    (the start of phase 2) from which vout stays within tolerance of its value at the
    end of phase 2, over every whole period after start.

    The value at the end of a phase is read a guard time before the next clock edge,
    because vout kicks at the edge itself."""
    keep = time > start
    supply = wave["vd"][-1]
    time, phase2, vout = time[keep], supply - wave["ck"][keep], (wave["vo"] - wave["vc"])[keep]
    _, glitch2, _, glitch1 = phase_windows(time, phase2, vout, 0.5 * supply, tolerance, guard)

    # Trapezoidal integration rings on alternate time points by up to 1 mV peak to peak
    # through the quiet part of a phase, so the valid time is read from the means of
    # neighbouring points inside the phase, against the mean of its last two points.
    half = 0.5 * supply
    rises = crossings(time, phase2, half, True)
    falls = crossings(time, phase2, half, False)
    valid = []
    for begin in rises:
        ends = falls[falls > begin]
        if len(ends) == 0:
            break
        inside = np.nonzero((time > begin) & (time < ends[0] - guard))[0]
        if len(inside) < 3:
            raise ValueError(f"phase 2 at {begin:.4g} s holds fewer than three time points")
        pair_time = 0.5 * (time[inside][1:] + time[inside][:-1])
        pair_mean = 0.5 * (vout[inside][1:] + vout[inside][:-1])
        outside = np.nonzero(np.abs(pair_mean - pair_mean[-1]) > tolerance)[0]
        valid.append((pair_time[outside[-1] + 1] if len(outside) else pair_time[0]) - begin)
    valid = np.array(valid)

    return {
        "vout_glitch_p2_mv": 1e3 * float(glitch2[np.argmax(np.abs(glitch2))]),
        "vout_glitch_p1_mv": 1e3 * float(glitch1[np.argmax(np.abs(glitch1))]),
        "vout_valid_us": 1e6 * float(valid.max()),
        "vout_valid_median_us": 1e6 * float(np.median(valid)),
    }


def figures(folder, ladder_file="cells/ladder.spice"):
    params, wave = read_tone_run(folder, STIMULUS, ("time", "ck", "p2", "p1d", "vo", "vc", "vd", "isup",
                                                    "icm", "iref", "done", "b3", "b2", "b1", "b0"))
    time = wave["time"]
    rate, freq = params["fclk"], params["tone_freq"]

    # output at the end of phase 2, input where its capacitor leaves it
    # The first phase 2 to count ends one clock period after the tone starts, because
    # the one ending at the tone's first edge belongs to the cycle before.
    half = 0.5 * wave["p2"].max()
    t_out, v_out = sample_at_falling(time, wave["p2"], wave["vo"] - wave["vc"], half)
    t_in, _ = sample_at_falling(time, wave["p1d"], wave["p1d"], half)
    keep_out = t_out > params["tone_start"] + 0.5 / rate
    keep_in = t_in > params["tone_start"]
    t_out, v_out, t_in = t_out[keep_out], v_out[keep_out], t_in[keep_in]
    # The input samples are the tone source at the instants the input capacitor opens.
    # The vin node itself kicks by millivolts at those edges, and an interpolated read
    # of it moved the reference by 0.15 dB between two time-step settings.
    v_in = params["tone_amp"] * np.sin(2 * np.pi * freq * (t_in - params["tone_start"]))
    count = min(len(v_out), len(v_in))
    if count < int(round(rate / freq)):
        raise ValueError("fewer samples than one tone period after the tone starts")
    v_out, v_in = v_out[:count], v_in[:count]

    # design values and ideal amplifiers on the same input samples, from rest
    ideal = simulate(read_ladder(ladder_file).with_values(design_values()), v_in)
    # Switch charge leaves a slowly settling offset that the ideal ladder has not, so
    # the amplitude fit takes out a straight line along with the tone.
    measured = last_period_amplitude(v_out, rate, freq, drift=True)
    reference = last_period_amplitude(ideal, rate, freq, drift=True)
    source = last_period_amplitude(v_in, rate, freq, drift=True)
    last = int(round(rate / freq))
    code, done = calibration_state(time, wave, params["tone_start"])

    return {
        "error_db": error_db(measured, reference),
        "gain_1k_db": error_db(measured, source),
        "ideal_gain_1k_db": error_db(reference, source),
        "vout_amplitude_mv": 1e3 * measured,
        "offset_mv": 1e3 * last_period_offset(v_out, ideal, last),
        "ideal_mean_mv": 1e3 * float(np.mean(ideal[-last:])),
        "power_mw": 1e3 * last_period_power(time, wave, freq),
        "trim_code": code,
        "cal_done_us": 1e6 * time[done],
        "samples": count,
        **output_window(time, wave, params["tone_start"]),
        **pin_currents(time, wave, time[-1] - 1 / freq, time[-1], "tone"),
        **pin_currents(time, wave, params["reset_cycles"] / rate, time[done], "cal"),
    }


if __name__ == "__main__":
    sys.exit(run("filter", figures))
