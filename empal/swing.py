"""Model figures of the product ladder: response, node swings, offset and switch-charge weights."""

import sys

import numpy as np

from . import synthesis
from .ladder import charge_weights, offset_weights, response
from .netlist import read_ladder

FS = 100e3
CU = 0.5e-12


def passband(ladder, gain):
    freqs = np.geomspace(300, 3400, 400)
    db = 20 * np.log10(np.abs(response(ladder, freqs, FS, gain)))
    at = 20 * np.log10(np.abs(response(ladder, [10.0, 100.0, 1000.0, 10000.0], FS, gain)))
    return db.max() - db.min(), at[2], at[2] - at[1], at[2] - at[3], at[1] - at[0]


def peak_swings(ladder, gain=np.inf, freqs=None):
    """Peak of each output from 100 Hz to 10 kHz, and where, with vout peaking at 0.25 V."""
    freqs = np.geomspace(*synthesis.SWING_BAND, 400) if freqs is None else freqs
    levels = [np.abs(response(ladder, freqs, FS, gain, node=f"o{i}")) for i in range(ladder.size)]
    amplitude = synthesis.OUTPUT_PEAK / levels[ladder.output].max()
    return [(amplitude * level.max(), freqs[int(np.argmax(level))]) for level in levels]


def main():
    netlist = read_ladder("cells/ladder.spice")
    design = netlist.with_values(synthesis.design_values())
    print("| Capacitors | OTA gain A | ripple 300-3400 Hz (dB) | gain at 1 kHz (dB) "
          "| attenuation at 100 Hz (dB) | attenuation at 10 kHz (dB) | 10 Hz to 100 Hz (dB) |")
    print("|---|---|---|---|---|---|---|")
    cases = [("design", design, np.inf)] + [("corrected", netlist, gain) for gain in (np.inf, 108.0, 100.0, 92.0)]
    for label, ladder, gain in cases:
        ripple, g1k, a100, a10k, slope = passband(ladder, gain)
        print(f"| {label} | {gain:g} | {ripple:.3f} | {g1k:.2f} | {a100:.1f} | {a10k:.1f} | {slope:.1f} |")
    print()
    print(f"total capacitance {synthesis.total(netlist):.1f} Cu")
    print()
    print("| OTA | offset weight at A = 100 | switch-charge weight at A = 100 (mV/fC) "
          "| peak at 0.5 Vpp output, design, ideal (mV) | at (Hz) | corrected, A = 100 (mV) |")
    print("|---|---|---|---|---|---|")
    weights = offset_weights(netlist, 100.0)
    charge = charge_weights(netlist, 100.0) * 1e-15 / CU * 1e3
    ideal = peak_swings(design)
    finite = peak_swings(netlist, 100.0)
    for i in range(netlist.size):
        print(f"| {i + 1} | {weights[i]:.4f} | {charge[i]:.2f} | {1e3 * ideal[i][0]:.0f} "
              f"| {ideal[i][1]:.0f} | {1e3 * finite[i][0]:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
