"""Post-processing of the supply rejection run: the whole filter with vin at vcm and a tone on vdd."""

import sys

import numpy as np

from .measure import last_period_amplitude, sample_at_falling, tone_fit
from .post import run
from .waveform import read_tone_run

STIMULUS = ("tone_start", "tone_freq", "tone_amp", "supply_tone", "fclk")


def supply_rejection(v_out, supply_amplitude, rate, freq):
    """Supply tone over the last-period output tone at the same frequency, in dB."""
    if supply_amplitude <= 0:
        raise ValueError("the run puts no tone on the supply")
    output = last_period_amplitude(v_out, rate, freq, drift=True)
    if output <= 0:
        raise ValueError("the output holds no tone at the supply's frequency")
    return 20 * np.log10(supply_amplitude / output), output


def figures(folder):
    params, wave = read_tone_run(folder, STIMULUS, ("time", "p2", "vo", "vc", "vd"))
    if params["tone_amp"] != 0:
        raise ValueError(f"vin carries a {params['tone_amp']:g} V tone; the supply rejection run needs tone_amp = 0")
    time = wave["time"]
    rate, freq = params["fclk"], params["tone_freq"]

    # vout at the end of each phase 2, as the filter bench reads it, and vdd at the same
    # instants, whose tone amplitude must be the one the deck asked for
    half = 0.5 * wave["p2"].max()
    t_out, v_out = sample_at_falling(time, wave["p2"], wave["vo"] - wave["vc"], half)
    _, v_dd = sample_at_falling(time, wave["p2"], wave["vd"], half)
    keep = t_out > params["tone_start"] + 0.5 / rate
    per_period = int(round(rate / freq))
    if np.count_nonzero(keep) < per_period:
        raise ValueError("fewer samples than one tone period after the supply tone starts")
    supply = tone_fit(v_dd[keep][-per_period:], rate, freq)[0]
    rejection, output = supply_rejection(v_out[keep], supply, rate, freq)
    return {
        "supply_tone_mv": 1e3 * supply,
        "output_tone_uv": 1e6 * output,
        "rejection_db": rejection,
    }


if __name__ == "__main__":
    sys.exit(run("psrr", figures))
