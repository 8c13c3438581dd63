import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from empal import model
from empal.ladder import Branch, Integrator, Ladder, simulate
from empal.measure import MeasureError, harmonics, passband_figures
from empal.model import BOLTZMANN
from empal.netlist import Plates, read_ladder, read_plates
from empal.spice import read_printed, run_deck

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

LOG = ("code = 7\ngain = 100.011\noffset_mv = -0.0469\nunity_hz            =  2.018049e+07\n"
       "code_0 = 6\ncode_1 = 7\ncode_2 = 8\ninput_f = 6.1e-14\ndeck_load_f = 1.33e-12\n")
GRID = np.geomspace(1, 1e9, 181)


def write_block_files(folder, k, grid=GRID):
    output = np.linspace(-0.5, 0.5, 101)
    tables = {
        "transfer": ("v-sweep output error", np.column_stack([output, output, output / 100])),
        "gain": ("frequency gain_re gain_im", np.column_stack([grid, 100 / (1 + (grid / 1e5) ** 2),
                                                              -100 * grid / 1e5 / (1 + (grid / 1e5) ** 2)])),
        "impedance": ("frequency impedance_re impedance_im", np.column_stack([grid, np.full_like(grid, 7e5),
                                                                            np.zeros_like(grid)])),
        "noise": ("frequency inoise_spectrum", np.column_stack([grid, np.full_like(grid, 4e-8)])),
    }
    for name, (names, data) in tables.items():
        np.savetxt(folder / f"{name}_{k}.dat", data, header=names, comments="")


def test_block_run_reads_the_code_and_its_neighbours(tmp_path):
    for k in range(3):
        write_block_files(tmp_path, k)
    blocks = model.read_blocks(tmp_path, LOG)
    assert [blocks.amplifiers[p].code for p in model.POSITIONS] == [6, 7, 8]
    assert blocks.amplifiers["above"].gain[0] == pytest.approx(100 - 100j * 1e-5, rel=1e-6)
    assert blocks.input_f == 6.1e-14 and blocks.deck_load_f == 1.33e-12


def test_top_code_has_one_neighbour(tmp_path):
    for k in range(2):
        write_block_files(tmp_path, k)
    log = LOG.replace("code = 7", "code = 15").replace("code_0 = 6", "code_0 = 14").replace("code_1 = 7", "code_1 = 15")
    assert sorted(model.read_blocks(tmp_path, log).amplifiers) == ["below", "chosen"]


def test_missing_block_files_fail(tmp_path):
    with pytest.raises(ValueError):
        model.read_blocks(tmp_path, LOG)
    for k in (0, 1):
        write_block_files(tmp_path, k)
    with pytest.raises(ValueError):
        model.read_blocks(tmp_path, LOG)


def test_wrong_neighbour_or_grid_fails(tmp_path):
    for k in range(3):
        write_block_files(tmp_path, k)
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, LOG.replace("code_2 = 8", "code_2 = 9"))
    write_block_files(tmp_path, 2)
    (tmp_path / "noise_2.dat").write_text((tmp_path / "noise_2.dat").read_text().replace("1.000000000000000000e+09", "2e9"))
    with pytest.raises(model.ModelError):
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


# KIT CAPACITORS

KIT_FILES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous"
TT = model.Kit(2e-15, 0.15, 4.7e-3)


def kit_header(folder, capacitors):
    names = ["parameters_fet_tt", "parameters_res_nom", f"parameters_cap_{capacitors}", "models_global",
             "models_capacitors"]
    header = folder / "header.spice"
    header.write_text("* kit capacitors\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
                      "mismatch_factor=1\n" + "".join(f".include {KIT_FILES / name}.spice\n" for name in names))
    return header


def kit_value(folder, side, header):
    deck = folder / "one_plate.sp"
    deck.write_text(f"one plate\n.include {header}\nXone top 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n"
                    "Vone top 0 0\n.control\nop\nset numdgt = 12\nlet one = @c.xone.c1[capacitance]\n"
                    "print one\n.endc\n.end\n")
    return read_printed(run_deck(deck), ["one"])["one"]


@pytest.mark.parametrize("capacitors", ["nom", "high", "low"])
def test_plate_from_the_formula_is_the_kits(tmp_path, capacitors):
    # the plates of the ladder set ca and dw; the 28 pF C_int of integrator 3 is checked
    header = kit_header(tmp_path, capacitors)
    ladder, plates = read_ladder(ROOT / "cells/ladder.spice"), read_plates(ROOT / "cells/ladder.spice")
    kit = model.read_kit(tmp_path, header, ladder, plates)
    side = plates.side(ladder.integrators[2].cint, plates.core)
    assert model.plate_value(side, kit) == pytest.approx(kit_value(tmp_path, side, header), rel=1e-9)
    # an odd side that no plate of the ladder has
    assert model.plate_value(7.3, kit) == pytest.approx(kit_value(tmp_path, 7.3, header), rel=1e-9)
    assert kit.matching == 4.7e-3


def test_edge_moves_with_the_capacitor_corner(tmp_path):
    sides = [10.0, 40.0]
    low = model.kit_plates(tmp_path, kit_header(tmp_path, "low"), sides)[1]
    high = model.kit_plates(tmp_path, kit_header(tmp_path, "high"), sides)[1]
    assert low < 0.15 < high


def test_plates_that_fail_fail(tmp_path):
    header = tmp_path / "empty.spice"
    header.write_text("* no kit\n")
    with pytest.raises(ValueError):
        model.kit_plates(tmp_path, header, [10.0, 40.0])
    with pytest.raises(model.ModelError):
        model.kit_plates(tmp_path, kit_header(tmp_path, "nom"), [10.0])
    with pytest.raises(model.ModelError):
        model.kit_matching(header)


def test_netlist_plates():
    plates = read_plates(ROOT / "cells/ladder.spice")
    assert plates.cu == 0.5e-12 and plates.branch == (2e-15, 0.15) and plates.core == (2e-15, 0.15)
    assert plates.side(1.0, plates.branch) == pytest.approx(np.sqrt(250) - 0.15, rel=1e-12)
    assert plates.compensation_um == 25.345
    assert plates.out_wire == pytest.approx([30e-15] * 6) and plates.y_wire == pytest.approx([5e-15] * 6)
    assert (plates.x_wire, plates.ci_wire) == pytest.approx((3e-15, 5e-15))


def test_netlist_without_a_plate_design_fails(tmp_path):
    for name in ("ladder.spice", "nagaraj86.spice"):
        (tmp_path / name).write_text((ROOT / "cells" / name).read_text())
    text = (tmp_path / "ladder.spice").read_text()
    (tmp_path / "ladder.spice").write_text(text.replace(".param cmim=2e-15 dw=0.15", ".param cmim=2e-15"))
    with pytest.raises(ValueError):
        read_plates(tmp_path / "ladder.spice")
    (tmp_path / "ladder.spice").write_text(text)
    cell = (tmp_path / "nagaraj86.spice").read_text()
    (tmp_path / "nagaraj86.spice").write_text(cell.replace("xccomp out vss", "xccomp out vdd"))
    with pytest.raises(ValueError):
        read_plates(tmp_path / "ladder.spice")


def test_design_values_at_tt_and_high_capacitors():
    ladder, plates = read_ladder(ROOT / "cells/ladder.spice"), read_plates(ROOT / "cells/ladder.spice")
    at_tt = model.at_corner(ladder, plates, TT)
    assert at_tt.integrators[2].cint == pytest.approx(ladder.integrators[2].cint, rel=1e-12)
    assert at_tt.integrators[1].chold == pytest.approx(1.0, rel=1e-12)
    # a unit plate, side sqrt(250) - 0.15 um, at 2.23 fF/um2 and dw 0.245 um
    high = model.at_corner(ladder, plates, model.Kit(2.23e-15, 0.245, 4.7e-3))
    unit = [b for b in high.integrators[1].branches if b.name == "c21"][0]
    assert unit.value == pytest.approx(2.23e-15 * (np.sqrt(250) + 0.095) ** 2 / 0.5e-12, rel=1e-12)


def test_plate_matching():
    # 0.5 pF plate: side 15.66 um plus the kit's edge
    assert model.mim_sigma(15.66, TT) == pytest.approx(4.7e-3 / 15.81, rel=1e-9)
    assert model.mim_sigma(15.66, model.Kit(2.23e-15, 0.245, 4.7e-3)) == pytest.approx(4.7e-3 / 15.905, rel=1e-9)
    assert model.mim_sigma(4 * 15.66, TT) < model.mim_sigma(15.66, TT) / 3.9


# NOISE

def single_pole(freq, a0, pole):
    return a0 / (1 + 1j * freq / pole)


@pytest.mark.parametrize("beta", [1.0, 0.5])
def test_single_pole_amplifier_sample(beta):
    # white density d through A0/(1 + beta A0)/(1 + jf/fc), fc = fp (1 + beta A0): d^2 fc (atan(f2/fc) - atan(f1/fc))
    freq = np.geomspace(1, 1e9, 3000)
    a0, pole, density = 100.0, 1.6e5, 40e-9
    closed = pole * (1 + beta * a0)
    expected = density**2 * closed * (np.arctan(1e9 / closed) - np.arctan(1 / closed))
    variance = model.sampled_variance(freq, np.full_like(freq, density), single_pole(freq, a0, pole), beta)
    assert variance == pytest.approx(expected, rel=1e-4)


def test_load_moves_the_single_pole():
    # gm 140 uS into 700 kohm: the deck's 1.33 pF and a 4 pF load give poles at 1/(2 pi R C)
    freq = np.geomspace(1, 1e9, 3000)
    gm, resistance, deck, load = 140e-6, 7e5, 1.33e-12, 4e-12
    s = 2j * np.pi * freq
    impedance = resistance / (1 + s * resistance * deck)
    loaded = model.phase_gain(freq, gm * impedance, impedance, deck, load)
    assert loaded == pytest.approx(gm * resistance / (1 + s * resistance * load), rel=1e-9)
    closed = (1 + 0.5 * gm * resistance) / (2 * np.pi * resistance * load)
    expected = 1e-15 * closed * (np.arctan(1e9 / closed) - np.arctan(1 / closed))
    assert model.sampled_variance(freq, np.full_like(freq, np.sqrt(1e-15)), loaded, 0.5) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("freq, density, gain, beta", [
    ([1.0, 10.0, 5.0], [1e-8] * 3, [100.0] * 3, 1.0),
    ([1.0, 10.0, 100.0], [1e-8, np.nan, 1e-8], [100.0] * 3, 1.0),
    ([1.0, 10.0, 100.0], [1e-8] * 3, [100.0] * 2, 1.0),
    ([1.0, 10.0, 100.0], [1e-8] * 3, [100.0] * 3, 0.0),
])
def test_garbled_noise_inputs_fail(freq, density, gain, beta):
    with pytest.raises(model.ModelError):
        model.sampled_variance(freq, density, gain, beta)


def one_integrator(cint=4.0, chold=1.0, damping=0.5, source=True):
    branches = [Branch("cd", damping, 0, 0, "D")] + ([Branch("cin", 1.0, 0, "vin", "L")] if source else [])
    return Ladder([Integrator("ci", cint, chold, transfer=1, branches=branches)], output=0, output_phase=1)


def test_ktc_of_one_branch():
    # a damping branch alone: v(n) = a v(n-1) - q/(C_I + C_d) with a = C_I/(C_I + C_d) and
    # charge variance kT (2 C_d + C_h), so the whole band holds kT/(C_I + C_d/2) (1 + C_h/(2 C_d))
    cint, chold, damping, unit, kt = 4.0, 1.0, 0.5, 0.5e-12, BOLTZMANN * 300.0
    expected = kt / ((cint + damping / 2) * unit) * (1 + chold / (2 * damping))
    freqs = np.linspace(0, 50e3, 40001)
    ktc, ota = model.band_noise(one_integrator(cint, chold, damping, source=False), np.inf, 300.0 - 273.15, 0.0,
                                unit, freqs)
    assert ktc**2 == pytest.approx(expected, rel=1e-6)
    assert ota == 0.0


def test_ktc_noise_follows_temperature():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    cold, _ = model.band_noise(ladder, 100.0, -40.0, 0.0, 0.5e-12)
    hot, _ = model.band_noise(ladder, 100.0, 85.0, 0.0, 0.5e-12)
    assert hot / cold == pytest.approx(np.sqrt(358.15 / 233.15), rel=1e-9)


def test_ota_noise_scales_with_its_sample():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    _, small = model.band_noise(ladder, 100.0, 27.0, 1e-9, 0.5e-12)
    _, large = model.band_noise(ladder, 100.0, 27.0, 4e-9, 0.5e-12)
    assert large == pytest.approx(2 * small, rel=1e-9)
    one = np.zeros((6, 2))
    one[3, 1] = 4e-9
    _, alone = model.band_noise(ladder, 100.0, 27.0, one, 0.5e-12)
    assert 0 < alone < large
    # kT/C of the six integrators first, then OTA j in phase p at 6 + 2 j + p - 1
    parts = model.noise_parts(ladder, 100.0, 27.0, one, 0.5e-12)
    assert parts[13] == pytest.approx(alone**2, rel=1e-12)
    assert np.count_nonzero(parts[6:]) == 1 and np.all(parts[:6] > 0)


def bare_plates(compensation_um=10.0):
    return Plates(0.5e-12, (2e-15, 0.15), (2e-15, 0.15), compensation_um, [0.0], [0.0], 0.0, 0.0)


def test_loops_of_one_integrator():
    # hold phase (2): C_int from out to x, C_h from x to the grounded y, input capacitance at x;
    # transfer phase (1): C_int to the y group, which holds C_h to x and the input branch to ground
    cint, chold, unit, gate = 4.0, 1.0, 0.5e-12, 0.1e-12
    plates, kit = bare_plates(), TT
    beta, load = model.loops(one_integrator(cint, chold, 0.5), plates, kit, gate)
    compensation = model.plate_value(10.0, kit)
    cx = gate / unit
    hold = cint / (cint + chold + cx)
    assert beta[0, 1] == pytest.approx(hold, rel=1e-12)
    assert load[0, 1] == pytest.approx(compensation + cint * (1 - hold) * unit, rel=1e-12)
    # the damping branch joins out and the y group in the transfer phase, the input branch sits at ground
    series = chold * cx / (chold + cx)
    y = (cint + 0.5) / (cint + 0.5 + 1.0 + series)
    assert beta[0, 0] == pytest.approx(y * chold / (chold + cx), rel=1e-12)
    assert load[0, 0] == pytest.approx(compensation + (cint + 0.5) * (1 - y) * unit, rel=1e-12)


def test_product_loops_match_their_integrators():
    ladder, plates = read_ladder(ROOT / "cells/ladder.spice"), read_plates(ROOT / "cells/ladder.spice")
    beta, load = model.loops(ladder, plates, TT, 60e-15)
    # Ki-89 hold phase: C_int over C_int + C_h (equal) and the input capacitance
    for j in (0, 2, 4):
        hold = 2 - ladder.integrators[j].transfer
        assert 0.48 < beta[j, hold] < 0.5
    # Nagaraj-86 hold phase: C_h is one unit, and x carries the gate and the x and ci wires
    for j in (1, 3, 5):
        cint = ladder.integrators[j].cint
        assert beta[j, 1] == pytest.approx(cint / (cint + 1 + 68e-15 / 0.5e-12), rel=1e-9)
    assert np.all(load > model.plate_value(25.345, TT))


# TRIM CODE AND ITS NEIGHBOURS

def position_figures(ripple, atten, thd, dr, gain):
    return {"ripple_db": ripple, "atten_100_db": atten, "atten_10k_db": atten + 1, "thd_dbc": thd, "dr_db": dr,
            "noise_uv": 100 - dr, "noise_ota_uv": 90 - dr, "gain_1k_db": gain}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_codes(order):
    found = [position_figures(0.30, 29.9, -111, 58.3, -5.95), position_figures(0.32, 29.7, -105, 57.9, -6.04),
             position_figures(0.31, 29.8, -108, 58.1, -6.01)][::order]
    worst = model.worst(dict(zip(model.POSITIONS, found)), -6.0)
    assert (worst["ripple_db"], worst["atten_100_db"], worst["atten_10k_db"]) == (0.32, 29.7, 30.7)
    assert (worst["thd_dbc"], worst["dr_db"], worst["noise_uv"]) == (-105, 57.9, 100 - 57.9)
    assert worst["gain_1k_db"] == -5.95


def test_rows_read_the_worst():
    limits = tomllib.loads((ROOT / "signoff/empal.limits.toml").read_text())
    figures = {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith("model.")}
    worst = model.worst({"chosen": position_figures(0.3, 29.9, -111, 58.3, -5.95)}, -6.0)
    assert figures and figures <= set(worst)
    with pytest.raises(model.ModelError):
        model.worst({}, -6.0)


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


def test_one_curve_for_all_is_six_of_it():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    vin = 0.5 * np.sin(2 * np.pi * FREQ * np.arange(100) / RATE)
    curve = lambda v: 2e-3 * v**3 - 1e-4 * v**2  # noqa: E731
    assert simulate(ladder, vin, 100.0, remainder=curve) == pytest.approx(
        simulate(ladder, vin, 100.0, remainder=[curve] * 6), abs=1e-15)


def test_unstable_ladder_is_refused(tmp_path):
    # c65 sampled in phase 1 turns the last delayed coupling into a direct one
    text = (ROOT / "cells/ladder.spice").read_text()
    text = text.replace("xs65 vout l65 p2d p2db", "xs65 vout l65 p1d p1db").replace("xr65 vcm l65 p1d p1db", "xr65 vcm l65 p2d p2db")
    (tmp_path / "ladder.spice").write_text(text)
    write_block_files(tmp_path, 1)
    amplifier = model.read_amplifier(tmp_path, 1, 7)
    blocks = model.Blocks(7, 100.0, 0.0, 2e7, 60e-15, 1.33e-12, {"chosen": amplifier})
    with pytest.raises(model.ModelError):
        model.figures(blocks, read_ladder(tmp_path / "ladder.spice"), read_plates(ROOT / "cells/ladder.spice"),
                      TT, 27.0)


def test_resistive_load_on_vout_lowers_the_gain_as_its_divider():
    ladder = read_ladder(ROOT / "cells/ladder.spice")
    light = model.loaded_gain_change(ladder, 100.0, 770e3, 1e12)
    heavy = model.loaded_gain_change(ladder, 100.0, 770e3, 1e6)
    tenfold = model.loaded_gain_change(ladder, 100.0, 770e3, 10e6)
    assert abs(light) < 1e-6
    assert abs(heavy) > abs(tenfold) > 0
    # far from the OTA's own resistance the change goes as 1/R
    assert model.loaded_gain_change(ladder, 100.0, 770e3, 1e9) == pytest.approx(tenfold / 100, rel=0.05)
