import numpy as np
import pytest

from conftest import ROOT
from empal import model
from empal.ladder import simulate
from empal.measure import MeasureError, harmonics, passband_figures
from empal.netlist import read_ladder

RATE, FREQ = 100e3, 1e3


def sine(amplitude, periods=10):
    t = np.arange(int(periods * RATE / FREQ)) / RATE
    return amplitude * np.sin(2 * np.pi * FREQ * t + 0.4)


# HARMONICS

def test_cubic_gives_its_third_harmonic():
    # x + a x^3 on a sine of amplitude A: fundamental A + 3aA^3/4, third harmonic aA^3/4
    amplitude, a = 0.25, 0.2
    x = sine(amplitude)
    levels = harmonics(x + a * x**3, RATE, FREQ, 5)
    assert levels[0] == pytest.approx(amplitude + 0.75 * a * amplitude**3, rel=1e-9)
    assert levels[2] == pytest.approx(0.25 * a * amplitude**3, rel=1e-9)
    assert levels[1] == pytest.approx(0.0, abs=1e-12)


def test_square_gives_its_second_harmonic_and_no_third():
    amplitude, a = 0.25, 0.1
    x = sine(amplitude)
    levels = harmonics(x + a * x**2, RATE, FREQ, 3)
    assert levels[1] == pytest.approx(0.5 * a * amplitude**2, rel=1e-9)
    assert levels[2] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bad", [sine(0.1)[:150], np.r_[sine(0.1)[:99], np.nan], []])
def test_garbled_record_fails(bad):
    with pytest.raises(MeasureError):
        harmonics(bad, RATE, FREQ, 3)


def test_harmonic_above_nyquist_fails():
    with pytest.raises(MeasureError):
        harmonics(sine(0.1), RATE, FREQ, 50)


# PASSBAND

def known_response(low=-30.0, high=-20.0):
    freqs = np.unique(np.r_[np.geomspace(10, 50e3, 500), 100.0, 300.0, 1e3, 3400.0, 10e3])
    gains = np.full_like(freqs, -6.0)
    inside = (freqs >= 300) & (freqs <= 3400)
    gains[inside] += 0.2 * np.sin(np.log(freqs[inside]))
    gains[freqs < 300] = low
    gains[freqs > 3400] = high
    gains[freqs == 1e3] = -6.0
    return freqs, gains


def test_known_spectrum():
    freqs, gains = known_response()
    ripple, atten_100, atten_10k = passband_figures(freqs, gains)
    inside = (freqs >= 300) & (freqs <= 3400)
    assert ripple == pytest.approx(np.ptp(gains[inside]), abs=1e-3)
    assert atten_100 == pytest.approx(24.0) and atten_10k == pytest.approx(14.0)


def test_attenuation_points_are_not_swapped():
    freqs, gains = known_response(low=-20.0, high=-30.0)
    _, atten_100, atten_10k = passband_figures(freqs, gains)
    assert atten_100 == pytest.approx(14.0) and atten_10k == pytest.approx(24.0)


@pytest.mark.parametrize("cut", [slice(0, 400), slice(150, None)])
def test_response_short_of_the_points_fails(cut):
    freqs, gains = known_response()
    with pytest.raises(MeasureError):
        passband_figures(freqs[cut], gains[cut])


def test_garbled_response_fails():
    freqs, gains = known_response()
    gains[10] = np.nan
    with pytest.raises(MeasureError):
        passband_figures(freqs, gains)
    with pytest.raises(MeasureError):
        passband_figures(freqs[::-1], gains[::-1])


# BLOCK RUN

LOG = "code = 7\ngain = 100.011\noffset_mv = -0.0469\nunity_hz            =  2.018049e+07\n"


def test_missing_block_files_fail(tmp_path):
    with pytest.raises(ValueError):
        model.read_blocks(tmp_path, LOG)


def test_transfer_fit_finds_gain_and_curvature():
    output = np.linspace(-0.5, 0.5, 101)
    error = output / 95.0 + 2e-4 * output**3 + 1e-5
    gain, remainder = model.transfer_fit(output, error)
    assert gain == pytest.approx(95.0, rel=1e-6)
    assert remainder(0.3) == pytest.approx(2e-4 * 0.027 + 1e-5, rel=1e-6)


def test_falling_transfer_curve_fails():
    output = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(model.ModelError):
        model.transfer_fit(output, -output / 100)


# NOISE AND MATCHING

def test_white_noise_sample_variance():
    # white density d, single pole at fu, up to fmax: d^2 fu atan(fmax / fu)
    freq = np.geomspace(1, 1e9, 4000)
    density = np.full_like(freq, 40e-9)
    expected = 40e-9**2 * 20e6 * np.arctan(1e9 / 20e6)
    assert model.sampled_variance(freq, density, 20e6) == pytest.approx(expected, rel=1e-3)


def test_garbled_noise_spectrum_fails():
    with pytest.raises(model.ModelError):
        model.sampled_variance([1.0, 10.0, 5.0], [1e-8] * 3, 1e7)


def test_ktc_noise_follows_temperature():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    cold, _ = model.band_noise(ladder, 100.0, -40.0, 0.0)
    hot, _ = model.band_noise(ladder, 100.0, 85.0, 0.0)
    assert hot / cold == pytest.approx(np.sqrt(358.15 / 233.15), rel=1e-9)


def test_ota_noise_scales_with_its_sample():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    _, small = model.band_noise(ladder, 100.0, 27.0, 1e-9)
    _, large = model.band_noise(ladder, 100.0, 27.0, 4e-9)
    assert large == pytest.approx(2 * small, rel=1e-9)


def test_unit_capacitor_matching():
    # 0.5 pF plate: side 15.65 um plus the 0.15 um edge of the kit's model
    assert model.mim_sigma(1.0) == pytest.approx(4.7e-3 / 15.80, rel=2e-3)
    assert model.mim_sigma(64.0) < model.mim_sigma(1.0) / 7


# TRANSFER CURVE IN THE LADDER

def test_flat_remainder_is_linear():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    vin = 0.5 * np.sin(2 * np.pi * FREQ * np.arange(200) / RATE)
    linear = simulate(ladder, vin, 100.0)
    assert simulate(ladder, vin, 100.0, remainder=lambda v: 0.0) == pytest.approx(linear, abs=1e-15)


def test_curvature_distorts_and_grows_with_it():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    small = model.distortion(ladder, 100.0, lambda v: 1e-3 * v**3, np.zeros(6))[2]
    large = model.distortion(ladder, 100.0, lambda v: 4e-3 * v**3, np.zeros(6))[2]
    assert large - small == pytest.approx(20 * np.log10(4), abs=0.2)


def test_unstable_ladder_is_refused(tmp_path):
    # c65 sampled in phase 1 turns the last delayed coupling into a direct one
    text = (ROOT / "cells/ladder.spice").read_text()
    text = text.replace("xs65 vout l65 p2d p2db", "xs65 vout l65 p1d p1db").replace("xr65 vcm l65 p1d p1db", "xr65 vcm l65 p2d p2db")
    (tmp_path / "ladder.spice").write_text(text)
    blocks = model.Blocks(7, 100.0, 0.0, 2e7, np.linspace(-0.5, 0.5, 51), np.linspace(-0.5, 0.5, 51) / 100,
                          np.geomspace(1, 1e9, 100), np.full(100, 4e-8))
    with pytest.raises(model.ModelError):
        model.figures(blocks, read_ladder(tmp_path / "ladder.spice"), 27.0)
