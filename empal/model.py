"""Error-and-noise model of the filter at one corner, fitted to the OTA's own runs at that corner."""

import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .ladder import pole_radius, response, simulate, transfer
from .measure import MeasureError, error_db, harmonics, last_period_amplitude, passband_figures
from .netlist import read_ladder
from .spice import read_printed, run_deck, write_deck
from .waveform import read_wrdata

FS = 100e3
CU = 0.5e-12
BOLTZMANN = 1.380649e-23
BAND = (300.0, 3400.0)
OUTPUT_PEAK = 0.25                  # 0.5 Vpp at vout

# Kit mismatch of sky130_fd_pr__cap_mim_m3_1: its statistical model scales the area
# capacitance by 1 + N(0, 1) sw_mm_cmim / sqrt(wc lc), with sw_mm_cmim = 4.7e-3 um
# ("MIM capacitor Ca CBCM data") and each side widened by sw_cap_mim_dw = 0.15 um.
MIM_MATCHING_UM = 4.7e-3
MIM_EDGE_UM = 0.15
CAP_DRAWS = 100
CAP_SEED = 20261224

# OTA input offsets of the six filter OTAs: sigma from the offset bench's 30 samples at tt
# (doc/offset.md), drawn here with a fixed seed.
OFFSET_SIGMA_MV = 2.4
OFFSET_SEED = 7

# Filter bench stimulus, for gain_1k_db: 200 mVpp at 1 kHz for 2 ms from rest, the input
# sampled half a clock period after each rising edge.
TONE_FREQ = 1e3
TONE_AMP = 0.1
TONE_SAMPLES = 200

THD_FREQ = 1e3
THD_PERIODS = 30                    # tone periods; the 268 Hz poles decay with about 2 ms
THD_HARMONICS = 5

DECK = Path(__file__).resolve().parent.parent / "benches" / "model_ota.sp"
FIGURES = ("code", "gain", "offset_mv", "unity_hz")


class ModelError(ValueError):
    pass


@dataclass
class Blocks:
    code: int
    gain: float
    offset_mv: float
    unity_hz: float
    output: np.ndarray              # OTA output less vcm (V)
    error: np.ndarray               # input difference that holds it (V)
    noise_freq: np.ndarray
    noise_density: np.ndarray       # input-referred (V/rtHz)


# BLOCK RUNS

def run_blocks(folder, header, netlist):
    """Simulates the OTA with its load and bias at the corner of the header."""
    folder = Path(folder)
    for stale in ("transfer.dat", "noise.dat"):
        (folder / stale).unlink(missing_ok=True)
    log = run_deck(write_deck(DECK, folder, header, netlist, "blocks.sp"))
    return read_blocks(folder, log)


def read_blocks(folder, log):
    figures = read_printed(log, FIGURES)
    transfer_curve = read_wrdata(Path(folder) / "transfer.dat")
    noise = read_wrdata(Path(folder) / "noise.dat")
    for table, names in ((transfer_curve, ("output", "error")), (noise, ("frequency", "inoise_spectrum"))):
        missing = [name for name in names if name not in table]
        if missing:
            raise ModelError(f"the block run wrote no {', '.join(missing)}")
    return Blocks(int(round(figures["code"])), figures["gain"], figures["offset_mv"], figures["unity_hz"],
                  transfer_curve["output"], transfer_curve["error"], noise["frequency"], noise["inoise_spectrum"])


# OTA TRANSFER CURVE

class Remainder:
    """Input error beyond output/gain: the fitted polynomial over the swept outputs, and
    beyond them a straight continuation of its ends."""

    def __init__(self, polynomial, low, high):
        self.polynomial, self.slope = polynomial, polynomial.deriv()
        self.low, self.high = low, high

    def __call__(self, v):
        edge = np.clip(v, self.low, self.high)
        return self.polynomial(edge) + self.slope(edge) * (v - edge)


def transfer_fit(output, error, degree=7):
    """Small-signal gain at vcm and the remainder of the input error beyond output/gain."""
    output, error = np.asarray(output, float), np.asarray(error, float)
    if len(output) < degree + 2 or np.any(np.diff(output) <= 0):
        raise ModelError("the transfer curve needs a rising output over enough points")
    polynomial = np.polynomial.Polynomial.fit(output, error, degree)
    slope = polynomial.deriv()(0.0)
    if slope <= 0:
        raise ModelError("the transfer curve falls at vcm")
    gain = 1.0 / slope
    linear = np.polynomial.Polynomial([0.0, slope])
    remainder = polynomial - linear.convert(domain=polynomial.domain, window=polynomial.window)
    return gain, Remainder(remainder, output[0], output[-1])


# CAPACITOR MISMATCH

def mim_sigma(value_cu):
    """Relative sigma of one square MIM capacitor of the netlist's plate size."""
    farads = value_cu * CU
    side = 0.025 + (np.sqrt(0.1444 + 2e15 * farads) - 0.38) / 2 + MIM_EDGE_UM
    return MIM_MATCHING_UM / side


def mismatched(ladder, rng):
    """Copy with every integrating, hold and branch capacitor drawn at its own matching."""
    integrators = []
    for integrator in ladder.integrators:
        branches = [replace(b, value=b.value * (1 + mim_sigma(b.value) * rng.standard_normal()))
                    for b in integrator.branches]
        cint = integrator.cint * (1 + mim_sigma(integrator.cint) * rng.standard_normal())
        chold = integrator.chold * (1 + mim_sigma(integrator.chold) * rng.standard_normal())
        integrators.append(replace(integrator, cint=cint, chold=chold, branches=branches))
    return replace(ladder, integrators=integrators)


# NOISE

def sampled_variance(freq, density, unity_hz):
    """Variance of the OTA's input noise as one sample, band-limited by the loop at unity gain."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise spectrum is not a rising, finite frequency grid")
    shaped = density**2 / (1 + (freq / unity_hz) ** 2)
    return float(np.trapezoid(shaped, freq))


def band_noise(ladder, gain, temperature_c, ota_variance, freqs=None):
    """In-band output noise (V rms) from kT/C of every switched capacitor and from the OTAs."""
    freqs = np.linspace(*BAND, 400) if freqs is None else freqs
    kt = BOLTZMANN * (temperature_c + 273.15)
    inputs, variances = [], []
    for i, integrator in enumerate(ladder.integrators):
        # 2kT/C for each branch (sampling and transfer), kT/C for the hold reset, as charge
        charge = sum(2 * kt * b.value * CU for b in integrator.branches) + kt * integrator.chold * CU
        inputs.append(("charge", i))
        variances.append(charge / CU**2)
    for j in range(ladder.size):
        for phase in (1, 2):
            inputs.append(("offset", j, phase))
            variances.append(ota_variance)
    gains = np.abs(transfer(ladder, freqs, FS, inputs, gain)) ** 2
    density = 2 / FS * gains * np.asarray(variances)
    charge_part = np.trapezoid(density[:, :ladder.size].sum(axis=1), freqs)
    ota_part = np.trapezoid(density[:, ladder.size:].sum(axis=1), freqs)
    return float(np.sqrt(charge_part)), float(np.sqrt(ota_part))


# FIGURES

def tone_gain(ladder, gain, remainder, offsets):
    """Last-period gain of the filter bench's 2 ms tone, from rest."""
    k = np.arange(TONE_SAMPLES)
    vin = TONE_AMP * np.sin(2 * np.pi * TONE_FREQ * (k + 0.5) / FS)
    out = simulate(ladder, vin, gain, vos=offsets, remainder=remainder)
    return error_db(last_period_amplitude(out, FS, TONE_FREQ, drift=True),
                    last_period_amplitude(vin, FS, TONE_FREQ, drift=True))


def distortion(ladder, gain, remainder, offsets):
    """THD, HD2 and HD3 (dBc) at 0.5 Vpp output and 1 kHz in the steady state.

    The linear response to the same samples is subtracted, so what is left of the
    start-up transient cancels and only the OTA's curvature remains at the harmonics.
    """
    amplitude = OUTPUT_PEAK / abs(response(ladder, [THD_FREQ], FS, gain)[0])
    per_period = int(round(FS / THD_FREQ))
    k = np.arange(THD_PERIODS * per_period)
    vin = amplitude * np.sin(2 * np.pi * THD_FREQ * k / FS)
    curved = simulate(ladder, vin, gain, vos=offsets, remainder=remainder)
    straight = simulate(ladder, vin, gain, vos=offsets)
    window = slice(-10 * per_period, None)
    fundamental = harmonics(curved[window], FS, THD_FREQ, 1)[0]
    levels = harmonics(curved[window] - straight[window], FS, THD_FREQ, THD_HARMONICS)[1:]
    db = 20 * np.log10(np.maximum(levels, 1e-300) / fundamental)
    thd = 10 * np.log10(np.sum(10 ** (db / 10)))
    return thd, db[0], db[1], fundamental


def figures(blocks, ladder, temperature_c):
    gain, remainder = transfer_fit(blocks.output, blocks.error)
    radius = pole_radius(ladder, gain)
    if radius >= 1:
        raise ModelError(f"the ladder is unstable at A = {gain:.4g}, with a pole at radius {radius:.6f}")
    offsets = np.random.default_rng(OFFSET_SEED).normal(0.0, OFFSET_SIGMA_MV * 1e-3, ladder.size)

    freqs = np.unique(np.concatenate([np.geomspace(10, 50e3, 600), [100.0, BAND[0], 1e3, BAND[1], 10e3]]))
    nominal = 20 * np.log10(np.abs(response(ladder, freqs, FS, gain)))
    ripple, atten_100, atten_10k = passband_figures(freqs, nominal, BAND)
    rng = np.random.default_rng(CAP_SEED)
    drawn = [passband_figures(freqs, 20 * np.log10(np.abs(response(mismatched(ladder, rng), freqs, FS, gain))), BAND)
             for _ in range(CAP_DRAWS)]
    drawn = np.array(drawn)

    thd, hd2, hd3, fundamental = distortion(ladder, gain, remainder, offsets)
    ota_variance = sampled_variance(blocks.noise_freq, blocks.noise_density, blocks.unity_hz)
    ktc_rms, ota_rms = band_noise(ladder, gain, temperature_c, ota_variance)
    noise_rms = np.hypot(ktc_rms, ota_rms)

    values = {
        "code": blocks.code,
        "ota_gain": blocks.gain,
        "ota_gain_curve": gain,
        "ota_offset_mv": blocks.offset_mv,
        "unity_mhz": blocks.unity_hz / 1e6,
        "pole_radius": radius,
        "ripple_db": float(drawn[:, 0].max()),
        "ripple_nominal_db": ripple,
        "atten_100_db": float(drawn[:, 1].min()),
        "atten_100_nominal_db": atten_100,
        "atten_10k_db": float(drawn[:, 2].min()),
        "atten_10k_nominal_db": atten_10k,
        "thd_dbc": thd,
        "hd2_dbc": hd2,
        "hd3_dbc": hd3,
        "thd_output_mv": 1e3 * fundamental,
        "ota_sample_uv": 1e6 * np.sqrt(ota_variance),
        "noise_ktc_uv": 1e6 * ktc_rms,
        "noise_ota_uv": 1e6 * ota_rms,
        "noise_uv": 1e6 * noise_rms,
        "dr_db": 20 * np.log10(OUTPUT_PEAK / np.sqrt(2) / noise_rms),
        "gain_1k_db": tone_gain(ladder, gain, remainder, offsets),
        "gain_1k_steady_db": float(np.interp(np.log(1e3), np.log(freqs), nominal)),
    }
    return values, (freqs, nominal)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        blocks = run_blocks(folder, header, netlist)
        values, (freqs, gains_db) = figures(blocks, read_ladder("cells/ladder.spice"), temperature)
    except (OSError, ValueError, KeyError, ArithmeticError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "response.csv", np.column_stack([freqs, gains_db]), delimiter=",",
               header="freq_hz,gain_db", comments="", fmt="%.6g")
    print("The noise figures are estimates: kT/C of every switched capacitor and the OTA's .noise "
          "input spectrum folded into the band, because ngspice has no periodic noise analysis.")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
