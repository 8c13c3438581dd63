"""Error-and-noise model of the filter at one corner, fitted to the OTA's own runs at that corner."""

import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import scnet
from .ladder import network, pole_radius, response, simulate, transfer
from .measure import MeasureError, error_db, harmonics, last_period_amplitude, passband_figures
from .netlist import read_ladder, read_plates
from .spice import read_printed, run_deck, write_deck
from .synthesis import design_values
from .waveform import read_wrdata

FS = 100e3
BOLTZMANN = 1.380649e-23
BAND = (300.0, 3400.0)
OUTPUT_PEAK = 0.25                  # 0.5 Vpp at vout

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

PLATE_FREQ = 1e6
PLATE_FIT = 1e-6                    # largest relative miss of the kit's plates from the fitted formula
SPLIT_HZ = 50e6                     # the share of the sampled OTA noise above this is printed

DECK = Path(__file__).resolve().parent.parent / "benches" / "model_ota.sp"
FIGURES = ("code", "gain", "offset_mv", "unity_hz")
LOAD_FIGURES = ("input_f", "deck_load_f")
VOUT_LOADS = {"vout_load_1meg_db": 1e6, "vout_load_10meg_db": 10e6}   # resistor from vout to vcm
POSITIONS = ("below", "chosen", "above")    # code - 1, code, code + 1: files _0, _1, _2 of the deck


class ModelError(ValueError):
    pass


@dataclass
class Amplifier:
    """The OTA at one trim code, with the deck's load."""
    code: int
    output: np.ndarray              # transfer curve: OTA output less vcm (V)
    error: np.ndarray               # input difference that holds it (V)
    freq: np.ndarray
    gain: np.ndarray                # complex A(f), output over inverting input, sign removed
    impedance: np.ndarray           # complex output impedance with the input at AC ground (ohm)
    noise: np.ndarray               # input-referred density (V/rtHz)


@dataclass
class Blocks:
    code: int
    gain: float
    offset_mv: float
    unity_hz: float
    input_f: float                  # OTA input capacitance with the output held
    deck_load_f: float              # compensation plate and wire on the deck's output
    amplifiers: dict                # position -> Amplifier


@dataclass
class Kit:
    """The kit's MIM plate at the corner: C = ca (w + dw)(l + dw), relative sigma matching / sqrt(wc lc)."""
    ca: float                       # F/um2
    dw: float                       # um
    matching: float                 # um


# BLOCK RUNS

def run_blocks(folder, header, netlist):
    """Simulates the OTA with its load and bias at the corner of the header."""
    folder = Path(folder)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    log = run_deck(write_deck(DECK, folder, header, netlist, "blocks.sp"))
    return read_blocks(folder, log)


def _table(path, names):
    table = read_wrdata(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise ModelError(f"{Path(path).name} holds no {', '.join(missing)}")
    return table


def read_amplifier(folder, k, code):
    folder = Path(folder)
    curve = _table(folder / f"transfer_{k}.dat", ("output", "error"))
    gain = _table(folder / f"gain_{k}.dat", ("frequency", "gain_re", "gain_im"))
    impedance = _table(folder / f"impedance_{k}.dat", ("frequency", "impedance_re", "impedance_im"))
    noise = _table(folder / f"noise_{k}.dat", ("frequency", "inoise_spectrum"))
    freq = gain["frequency"]
    for other in (impedance, noise):
        if len(other["frequency"]) != len(freq) or not np.allclose(other["frequency"], freq, rtol=1e-9):
            raise ModelError(f"the AC and noise runs of code {code} are on different frequency grids")
    return Amplifier(code, curve["output"], curve["error"], freq,
                     gain["gain_re"] + 1j * gain["gain_im"],
                     impedance["impedance_re"] + 1j * impedance["impedance_im"],
                     noise["inoise_spectrum"])


def read_blocks(folder, log):
    figures = read_printed(log, FIGURES)
    loads = read_printed(log, LOAD_FIGURES)
    code = int(round(figures["code"]))
    amplifiers = {}
    for k, position in enumerate(POSITIONS):
        trial = code + k - 1
        if not 0 <= trial <= 15:
            continue
        printed = int(round(read_printed(log, [f"code_{k}"])[f"code_{k}"]))
        if printed != trial:
            raise ModelError(f"the run printed code_{k} = {printed}, not {trial}")
        amplifiers[position] = read_amplifier(folder, k, trial)
    if loads["input_f"] <= 0 or loads["deck_load_f"] <= 0:
        raise ModelError("the run printed a capacitance that is not positive")
    return Blocks(code, figures["gain"], figures["offset_mv"], figures["unity_hz"],
                  loads["input_f"], loads["deck_load_f"], amplifiers)


# KIT CAPACITORS

def kit_plates(folder, header, sides):
    """Area capacitance and edge of the kit's MIM plate at the corner of the header.

    Square plates of the given sides are simulated in the kit's own model, and sqrt(C) is
    fitted as a straight line in the side, so that C = ca (side + dw)^2.
    """
    sides = sorted({round(float(side), 6) for side in sides})
    if len(sides) < 2 or sides[0] <= 0:
        raise ModelError("the plate fit needs two or more positive sides")
    lines = ["MIM plates of the model at the corner", f".include {header}"]
    for k, side in enumerate(sides):
        lines += [f"Vplate{k} plate{k} 0 dc 0 ac 1",
                  f"Xplate{k} plate{k} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]
    lines += [".control", f"ac lin 1 {PLATE_FREQ:g} {PLATE_FREQ:g}", "set numdgt = 12"]
    for k in range(len(sides)):
        lines += [f"let plate_{k} = imag(-i(vplate{k}))/(2*pi*{PLATE_FREQ:g})", f"print plate_{k}"]
    lines += [".endc", ".end", ""]
    deck = Path(folder) / "plates.sp"
    deck.write_text("\n".join(lines))
    printed = read_printed(run_deck(deck), [f"plate_{k}" for k in range(len(sides))])
    values = np.array([printed[f"plate_{k}"] for k in range(len(sides))])
    if np.any(values <= 0):
        raise ModelError("the kit gave a plate that is not a positive capacitance")
    slope, intercept = np.polyfit(sides, np.sqrt(values), 1)
    ca, dw = slope**2, intercept / slope
    miss = np.max(np.abs(ca * (np.array(sides) + dw) ** 2 / values - 1))
    if miss > PLATE_FIT:
        raise ModelError(f"the kit's MIM plates miss ca (w + dw)(l + dw) by up to {miss:.2g}")
    return ca, dw


def kit_matching(header):
    """sw_mm_cmim (um) from the kit files that the header includes."""
    found = set()
    for name in re.findall(r"(?im)^\s*\.include\s+(\S+)", Path(header).read_text()):
        path = Path(name.strip("\"'"))
        if path.is_file():
            found.update(float(v) for v in
                         re.findall(r"(?i)\bsw_mm_cmim\s*=\s*([-+0-9.]+(?:e[-+]?\d+)?)", path.read_text()))
    if len(found) != 1:
        raise ModelError(f"the header's kit files set sw_mm_cmim {len(found)} ways")
    return found.pop()


def read_kit(folder, header, ladder, plates):
    return Kit(*kit_plates(folder, header, plate_sides(ladder, plates)), kit_matching(header))


def plate_sides(ladder, plates):
    sides = [plates.compensation_um]
    for integrator in ladder.integrators:
        sides += [plates.side(integrator.cint, plates.core), plates.side(integrator.chold, plates.core)]
        sides += [plates.side(b.value, plates.branch) for b in integrator.branches]
    return sides


def plate_value(side, kit):
    return kit.ca * (side + kit.dw) ** 2


def mim_sigma(side, kit):
    """Relative sigma of one square MIM plate of the given drawn side."""
    return kit.matching / (side + kit.dw)


def at_corner(ladder, plates, kit, rng=None):
    """Copy with every integrating, hold and branch capacitor at the corner, in units of the
    ladder's cu, each with its own matching draw where rng is given."""
    def value(design_cu, design):
        side = plates.side(design_cu, design)
        draw = 1.0 if rng is None else 1 + mim_sigma(side, kit) * rng.standard_normal()
        return plate_value(side, kit) * draw / plates.cu

    integrators = []
    for integrator in ladder.integrators:
        branches = [replace(b, value=value(b.value, plates.branch)) for b in integrator.branches]
        cint = value(integrator.cint, plates.core)
        chold = value(integrator.chold, plates.core)
        integrators.append(replace(integrator, cint=cint, chold=chold, branches=branches))
    return replace(ladder, integrators=integrators)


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


# OTA LOOPS

def loops(ladder, plates, kit, input_f):
    """Feedback factor and output load (F) of every OTA in each phase, as arrays [OTA, phase - 1].

    The output's group is driven with 1 V and every group that floats settles on its
    capacitors. The other OTAs' outputs and inverting inputs count as ground, since their own
    loops hold them. The compensation plate, the OTA's input capacitance and the wire
    estimates join the ladder's capacitors.
    """
    net = network(ladder, "goc")
    compensation = plate_value(plates.compensation_um, kit)
    for i in range(ladder.size):
        net.cap(f"o{i}", scnet.GROUND, (compensation + plates.out_wire[i]) / plates.cu)
        net.cap(f"y{i}", scnet.GROUND, plates.y_wire[i] / plates.cu)
        net.cap(f"x{i}", scnet.GROUND, (plates.x_wire + input_f) / plates.cu)
        net.cap(f"ci{i}", scnet.GROUND, plates.ci_wire / plates.cu)

    beta, load = np.zeros((ladder.size, 2)), np.zeros((ladder.size, 2))
    for phase in (1, 2):
        groups, count = scnet.groups(net, phase)
        laplacian = np.zeros((count, count))
        for a, b, value in net.caps:
            ga, gb = groups[a], groups[b]
            if ga != gb:
                laplacian[[ga, gb], [ga, gb]] += value
                laplacian[ga, gb] -= value
                laplacian[gb, ga] -= value
        for j, (_, inverting, out) in enumerate(net.otas):
            others = [k for k in range(ladder.size) if k != j]
            fixed = {groups[scnet.GROUND], groups[scnet.INPUT]}
            fixed |= {groups[net.otas[k][2]] for k in others} | {groups[net.otas[k][1]] for k in others}
            driven = groups[out]
            if driven in fixed or groups[inverting] in fixed or groups[inverting] == driven:
                raise ModelError(f"OTA {j + 1} has no capacitive loop in phase {phase}")
            floating = [g for g in range(count) if g not in fixed and g != driven and laplacian[g, g] > 0]
            v = np.zeros(count)
            v[driven] = 1.0
            block = laplacian[np.ix_(floating, floating)]
            v[floating] = np.linalg.solve(block, -laplacian[floating, driven])
            beta[j, phase - 1] = v[groups[inverting]]
            load[j, phase - 1] = laplacian[driven] @ v * plates.cu
    return beta, load


def phase_gain(freq, gain, impedance, deck_load, load):
    """A(f) of the OTA with another output load: its transconductance A/Z and its bare output
    admittance 1/Z less the deck's own load, from the deck's A(f) and Z(f)."""
    s = 2j * np.pi * np.asarray(freq, float)
    transconductance = gain / impedance
    bare = 1 / impedance - s * deck_load
    return transconductance / (bare + s * load)


# NOISE

def _shaped(freq, density, gain, beta):
    freq, density, gain = np.asarray(freq, float), np.asarray(density, float), np.asarray(gain, complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0 or not np.all(np.isfinite(freq)):
        raise ModelError("the noise spectrum is not a rising, positive frequency grid")
    if density.shape != freq.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise density is not finite and positive on the frequency grid")
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise ModelError("A(f) is not finite on the frequency grid")
    if not 0 < beta <= 1:
        raise ModelError(f"feedback factor {beta} is outside (0, 1]")
    closed = gain / (1 + beta * gain)
    return freq, density**2 * np.abs(closed / closed[0]) ** 2


def _integral(freq, shaped):
    # trapezoids in log frequency follow the 20-a-decade grid
    return float(np.trapezoid(shaped * freq, np.log(freq)))


def sampled_variance(freq, density, gain, beta):
    """Variance of the OTA's input noise as one sample, referred to its input.

    The density is weighted by the closed loop A/(1 + beta A) relative to its value at the
    lowest frequency, which is what the ladder's charge equations apply to an input offset.
    """
    return _integral(*_shaped(freq, density, gain, beta))


def noise_parts(ladder, gain, temperature_c, ota_variance, unit, freqs=None):
    """In-band output variance (V^2) of each source: kT/C of each integrator's switched
    capacitors, then each OTA's sample in phases 1 and 2.

    Capacitors are in units of unit (F). ota_variance is one input variance for every OTA
    and phase, or an array [OTA, phase - 1].
    """
    freqs = np.linspace(*BAND, 400) if freqs is None else freqs
    kt = BOLTZMANN * (temperature_c + 273.15)
    variance = np.broadcast_to(np.asarray(ota_variance, float), (ladder.size, 2))
    inputs, variances = [], []
    for i, integrator in enumerate(ladder.integrators):
        # 2kT/C for each branch (sampling and transfer), kT/C for the hold reset, as charge
        charge = sum(2 * kt * b.value * unit for b in integrator.branches) + kt * integrator.chold * unit
        inputs.append(("charge", i))
        variances.append(charge / unit**2)
    for j in range(ladder.size):
        for phase in (1, 2):
            inputs.append(("offset", j, phase))
            variances.append(variance[j, phase - 1])
    gains = np.abs(transfer(ladder, freqs, FS, inputs, gain)) ** 2
    return np.trapezoid(2 / FS * gains * np.asarray(variances), freqs, axis=0)


def band_noise(ladder, gain, temperature_c, ota_variance, unit, freqs=None):
    """In-band output noise (V rms) from kT/C of every switched capacitor and from the OTAs."""
    parts = noise_parts(ladder, gain, temperature_c, ota_variance, unit, freqs)
    return float(np.sqrt(parts[:ladder.size].sum())), float(np.sqrt(parts[ladder.size:].sum()))


def ota_samples(amplifier, blocks, beta, load):
    """Sampled input variance of every OTA in each phase, [OTA, phase - 1], and the largest
    share of one of them that comes from above SPLIT_HZ."""
    variance, share = np.zeros(beta.shape), 0.0
    high = amplifier.freq >= SPLIT_HZ
    for index in np.ndindex(beta.shape):
        gain = phase_gain(amplifier.freq, amplifier.gain, amplifier.impedance, blocks.deck_load_f, load[index])
        freq, shaped = _shaped(amplifier.freq, amplifier.noise, gain, beta[index])
        variance[index] = _integral(freq, shaped)
        share = max(share, _integral(freq[high], shaped[high]) / variance[index])
    return variance, share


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


def code_figures(amplifier, blocks, ladder, plates, kit, temperature_c, loop):
    """Figures of the filter with every OTA at one trim code; ladder holds design values."""
    gain, remainder = transfer_fit(amplifier.output, amplifier.error)
    corner = at_corner(ladder, plates, kit)
    radius = pole_radius(corner, gain)
    if radius >= 1:
        raise ModelError(f"the ladder is unstable at A = {gain:.4g}, with a pole at radius {radius:.6f}")
    offsets = np.random.default_rng(OFFSET_SEED).normal(0.0, OFFSET_SIGMA_MV * 1e-3, ladder.size)

    freqs = np.unique(np.concatenate([np.geomspace(10, 50e3, 600), [100.0, BAND[0], 1e3, BAND[1], 10e3]]))
    nominal = 20 * np.log10(np.abs(response(corner, freqs, FS, gain)))
    ripple, atten_100, atten_10k = passband_figures(freqs, nominal, BAND)
    rng = np.random.default_rng(CAP_SEED)
    drawn = np.array([passband_figures(
        freqs, 20 * np.log10(np.abs(response(at_corner(ladder, plates, kit, rng), freqs, FS, gain))), BAND)
        for _ in range(CAP_DRAWS)])

    thd, hd2, hd3, fundamental = distortion(corner, gain, remainder, offsets)
    variance, share = ota_samples(amplifier, blocks, *loop)
    parts = noise_parts(corner, gain, temperature_c, variance, plates.cu)
    ktc_rms, ota_rms = np.sqrt(parts[:ladder.size].sum()), np.sqrt(parts[ladder.size:].sum())
    noise_rms = np.hypot(ktc_rms, ota_rms)

    values = {
        "code": amplifier.code,
        "ota_gain": gain,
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
        "ota_sample_min_uv": 1e6 * np.sqrt(variance.min()),
        "ota_sample_max_uv": 1e6 * np.sqrt(variance.max()),
        "ota_share_above_50mhz": share,
        "noise_ktc_uv": 1e6 * ktc_rms,
        "noise_ota_uv": 1e6 * ota_rms,
        "noise_uv": 1e6 * noise_rms,
        "noise_ota_share": (ota_rms / noise_rms) ** 2,
        "dr_db": 20 * np.log10(OUTPUT_PEAK / np.sqrt(2) / noise_rms),
        "gain_1k_db": tone_gain(corner, gain, remainder, offsets),
        "gain_1k_steady_db": float(np.interp(np.log(1e3), np.log(freqs), nominal)),
        "output_resistance_kohm": 1e-3 * output_resistance(amplifier),
    }
    for name, ohms in VOUT_LOADS.items():
        values[name] = loaded_gain_change(corner, gain, output_resistance(amplifier), ohms)
    return values, (freqs, nominal), (variance, parts[ladder.size:].reshape(ladder.size, 2) / noise_rms**2)


def output_resistance(amplifier):
    """The OTA's output resistance with its trim load, from Z(f) at the AC run's lowest frequency."""
    resistance = float(amplifier.impedance[0].real)
    if resistance <= 0:
        raise ModelError("the OTA's output resistance is not positive")
    return resistance


def loaded_gain_change(ladder, gain, resistance, load):
    """Largest change of the passband gain (dB, with its sign) when a resistor from vout to vcm
    lowers the output OTA's gain to A load / (load + Rout)."""
    gains = np.full(ladder.size, gain)
    gains[ladder.output] = gain * load / (load + resistance)
    freqs = np.geomspace(*BAND, 200)
    loaded, bare = (np.abs(response(ladder, freqs, FS, g)) for g in (gains, gain))
    change = 20 * np.log10(loaded / bare)
    return float(change[np.argmax(np.abs(change))])


# Row figures and how the worst of the codes is taken
WORST = {"ripple_db": max, "atten_100_db": min, "atten_10k_db": min, "thd_dbc": max, "dr_db": min,
         "noise_uv": max, "noise_ota_uv": max}


def worst(figures_by_position, reference_gain_db):
    """Row figures as the worst over the codes; gain_1k_db is the one farthest from the reference."""
    found = list(figures_by_position.values())
    if not found:
        raise ModelError("no trim code was simulated")
    result = {name: pick(f[name] for f in found) for name, pick in WORST.items()}
    result["gain_1k_db"] = max((f["gain_1k_db"] for f in found), key=lambda g: abs(g - reference_gain_db))
    return result


def _positioned(name, position):
    """ripple_db at position below is ripple_below_db, and code is code_below."""
    match = re.fullmatch(r"(.*)_(db|dbc|uv)", name)
    return f"{match[1]}_{position}_{match[2]}" if match else f"{name}_{position}"


def figures(blocks, ladder, plates, kit, temperature_c):
    if "chosen" not in blocks.amplifiers:
        raise ModelError("the run holds no figures at the chosen code")
    corner = at_corner(ladder, plates, kit)
    loop = loops(corner, plates, kit, blocks.input_f)
    by_position, samples = {}, None
    for position, amplifier in blocks.amplifiers.items():
        by_position[position], spectrum, noise = code_figures(amplifier, blocks, ladder, plates, kit,
                                                              temperature_c, loop)
        if position == "chosen":
            response_curve, samples = spectrum, noise
    # the filter bench's ideal ladder: synthesis values, ideal amplifiers
    ideal_gain = tone_gain(ladder.with_values(design_values()), np.inf, None, np.zeros(ladder.size))

    chosen = by_position["chosen"]
    values = {
        "code": blocks.code,
        "ota_gain": blocks.gain,
        "ota_gain_curve": chosen["ota_gain"],
        "ota_offset_mv": blocks.offset_mv,
        "unity_mhz": blocks.unity_hz / 1e6,
        "mim_ca_ff_um2": kit.ca * 1e15,
        "mim_dw_um": kit.dw,
        "ota_input_ff": blocks.input_f * 1e15,
        "pole_radius": max(f["pole_radius"] for f in by_position.values()),
    }
    values.update(worst(by_position, ideal_gain))
    values["gain_1k_ideal_db"] = ideal_gain
    for name in ("ripple_nominal_db", "atten_100_nominal_db", "atten_10k_nominal_db", "hd2_dbc", "hd3_dbc",
                 "thd_output_mv", "ota_sample_min_uv", "ota_sample_max_uv", "ota_share_above_50mhz",
                 "noise_ktc_uv", "noise_ota_share", "gain_1k_steady_db", "output_resistance_kohm",
                 *VOUT_LOADS):
        values[name] = chosen[name]
    for position, found in by_position.items():
        for name in ("code", "ota_gain", "ripple_db", "atten_100_db", "atten_10k_db", "thd_dbc", "noise_uv",
                     "dr_db", "gain_1k_db"):
            values[_positioned(name, position)] = found[name]
    return values, response_curve, (loop, samples)


def write_loops(path, loop, samples):
    """Each OTA's loop in each phase, its sample and its share of the in-band output variance."""
    (beta, load), (variance, share) = loop, samples
    rows = [(j + 1, phase + 1, beta[j, phase], load[j, phase] * 1e12, 1e6 * np.sqrt(variance[j, phase]),
             share[j, phase]) for j in range(beta.shape[0]) for phase in range(2)]
    np.savetxt(path, rows, delimiter=",", header="integrator,phase,beta,load_pf,sample_uv,output_share",
               comments="", fmt=["%d", "%d", "%.5f", "%.4f", "%.2f", "%.4f"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        ladder, plates = read_ladder("cells/ladder.spice"), read_plates("cells/ladder.spice")
        kit = read_kit(folder, header, ladder, plates)
        blocks = run_blocks(folder, header, netlist)
        values, (freqs, gains_db), (loop, samples) = figures(blocks, ladder, plates, kit, temperature)
    except (OSError, ValueError, KeyError, ArithmeticError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "response.csv", np.column_stack([freqs, gains_db]), delimiter=",",
               header="freq_hz,gain_db", comments="", fmt="%.6g")
    write_loops(folder / "loops.csv", loop, samples)
    print("The noise figures are estimates: kT/C of every switched capacitor and the OTA's .noise "
          "input spectrum sampled through each integrator's closed loop, because ngspice has no "
          "periodic noise analysis.")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
