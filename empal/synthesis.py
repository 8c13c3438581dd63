"""Synthesis of the product ladder: Chebyshev prototype, bandpass leapfrog, scaling, corrections."""

import sys

import numpy as np

from . import corrections
from .ladder import Branch, Integrator, Ladder, response

FS = 100e3
T = 1 / FS
F_LOW, F_HIGH = 300.0, 3400.0
RIPPLE_DB = 0.25
ORDER = 3
A0 = 100.0

OUTPUT_PEAK = 0.25    # vout at 0.5 Vpp
NODE_PEAK = 0.35      # every other integrator output
SWING_BAND = (100.0, 10e3)

# integrator order of the leapfrog: V1, IL1, VC2, I2, V3, IL3
STATES = ("V1", "IL1", "VC2", "I2", "V3", "IL3")
KI89 = (0, 2, 4)
OUTPUT = 4


# PROTOTYPE

def chebyshev_g(order, ripple_db):
    """Element values of the doubly terminated Chebyshev lowpass, g1 to g_order."""
    beta = np.log(1 / np.tanh(ripple_db / (40 / np.log(10))))
    gamma = np.sinh(beta / (2 * order))
    a = [np.sin((2 * k - 1) * np.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma**2 + np.sin(k * np.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def prewarp(f):
    return 2 * FS * np.tan(np.pi * f / FS)


def bandpass_elements(g=None):
    """Shunt tank C1 L1, series L2 C2, shunt tank C3 L3, with Rs = RL = 1 ohm."""
    g1, g2, g3 = chebyshev_g(ORDER, RIPPLE_DB) if g is None else g
    low, high = prewarp(F_LOW), prewarp(F_HIGH)
    w0sq, bw = low * high, high - low
    return dict(C1=g1 / bw, L1=bw / (g1 * w0sq), L2=g2 / bw, C2=bw / (g2 * w0sq),
                C3=g3 / bw, L3=bw / (g3 * w0sq), Rs=1.0, RL=1.0)


def bilinear_target(freqs, elements=None):
    """Voltage across RL per volt of source, at s = 2 fs tanh(sT/2)."""
    e = bandpass_elements() if elements is None else elements
    s = 1j * prewarp(np.asarray(freqs, float))
    y1 = s * e["C1"] + 1 / (s * e["L1"]) + 1 / e["Rs"]
    z2 = s * e["L2"] + 1 / (s * e["C2"])
    y3 = s * e["C3"] + 1 / (s * e["L3"]) + 1 / e["RL"]
    # node equations of V1 and V3
    det = (y1 + 1 / z2) * (y3 + 1 / z2) - 1 / z2**2
    return (1 / e["Rs"]) * (1 / z2) / det


# LEAPFROG

def state_coefficients(e):
    """Per-period gains of the LDI leapfrog: (couplings {(target, source): k}, damping, input)."""
    k = {
        (0, 1): -T / e["C1"], (0, 3): -T / e["C1"],
        (1, 0): T / e["L1"],
        (2, 3): T / e["C2"],
        (3, 0): T / e["L2"], (3, 2): -T / e["L2"], (3, 4): -T / e["L2"],
        (4, 3): T / e["C3"], (4, 5): -T / e["C3"],
        (5, 4): T / e["L3"],
    }
    damping = {0: T / (e["Rs"] * e["C1"]), 4: T / (e["RL"] * e["C3"])}
    source = T / (e["Rs"] * e["C1"])
    return k, damping, source


def transfer_phase(i):
    return 2 if i in KI89 else 1


def branch_name(target, source):
    return f"c{target + 1}{'in' if source == 'vin' else 'd' if source == target else source + 1}"


def build(k, damping, source, node_scale=None):
    """Ladder with each node's capacitors as given (units of Cu), before corrections.

    The damped integrators' C_int is reduced by half the damping capacitor, so the
    damping acts on the mean of two output samples (LDI termination).
    """
    node_scale = node_scale or {}
    integrators = []
    for i in range(len(STATES)):
        scale = node_scale.get(i, 1.0)
        cint = scale * (1.0 - damping.get(i, 0.0) / 2)
        hold = cint if i in KI89 else 1.0
        integrators.append(Integrator(f"ci{i + 1}", cint, hold, transfer_phase(i)))
    for (target, origin), value in sorted(k.items()):
        kind = "D" if value < 0 else "L"
        integrators[target].branches.append(Branch(
            branch_name(target, origin), abs(value) * node_scale.get(target, 1.0), target, origin, kind))
    for i, value in damping.items():
        integrators[i].branches.append(Branch(branch_name(i, i), value * node_scale.get(i, 1.0), i, i, "D"))
    integrators[0].branches.append(Branch(branch_name(0, "vin"), source * node_scale.get(0, 1.0), 0, "vin", "L"))
    return Ladder(integrators, OUTPUT)


# SWING SCALING

def peak_levels(ladder, freqs=None):
    """Peak of every integrator output over the swing band, per volt of input amplitude."""
    freqs = np.geomspace(*SWING_BAND, 400) if freqs is None else freqs
    return np.array([np.abs(response(ladder, freqs, FS, node=f"o{i}")).max() for i in range(ladder.size)])


def scaled(k, damping, source):
    """Coefficients with every output but vout at NODE_PEAK when vout peaks at OUTPUT_PEAK."""
    peaks = peak_levels(build(k, damping, source))
    amplitude = OUTPUT_PEAK / peaks[OUTPUT]
    alpha = NODE_PEAK / (amplitude * peaks)
    alpha[OUTPUT] = 1.0
    k = {(i, j): value * alpha[i] / alpha[j] for (i, j), value in k.items()}
    return k, damping, source * alpha[0]


def unit_nodes(k, damping, source):
    """Scale of each summing node that makes its smallest capacitor 1 Cu."""
    ladder = build(k, damping, source)
    scale = {}
    for i, integrator in enumerate(ladder.integrators):
        smallest = min([integrator.cint] + [b.value for b in integrator.branches])
        scale[i] = 1.0 / smallest
    return scale


# CORRECTIONS FOR A0

def hold_phase_sample(ladder, branch):
    """True where a branch samples a Ki-89 output in that integrator's hold phase."""
    if branch.source == "vin" or branch.source not in KI89:
        return False
    target = ladder.integrators[branch.target].transfer
    sample = target if branch.kind == "D" else 3 - target
    return sample != ladder.integrators[branch.source].transfer


def corrected(ladder, a0=A0):
    """Capacitors in Cu by name after equations (5) to (7) of the reference for gain a0."""
    values = {integrator.name: integrator.cint for integrator in ladder.integrators}
    for branch in ladder.branches():
        value = branch.value
        if hold_phase_sample(ladder, branch):
            value = corrections.split_capacitor(value, a0)
        values[branch.name] = value
    for i, integrator in enumerate(ladder.integrators):
        names = [b.name for b in integrator.branches]
        others = sum(values[name] for name in names)
        damping = [b.name for b in integrator.branches if b.source == i]
        if damping:
            values[damping[0]] = corrections.termination_damping(
                values[damping[0]], others - values[damping[0]], a0)
            values[integrator.name] = corrections.termination_feedback(integrator.cint, others, a0)
        elif i not in KI89:
            values[integrator.name] = corrections.integrating(integrator.cint, integrator.chold + others, a0)
    return values


# PRODUCT LADDER

def design_ladder():
    """Ideal values in Cu, before the A0 corrections."""
    coefficients = scaled(*state_coefficients(bandpass_elements()))
    return build(*coefficients, node_scale=unit_nodes(*coefficients))


def design_values():
    ladder = design_ladder()
    values = {b.name: b.value for b in ladder.branches()}
    values.update({integrator.name: integrator.cint for integrator in ladder.integrators})
    return values


def corrected_values(a0=A0):
    return corrected(design_ladder(), a0)


def corrected_ladder(a0=A0):
    return design_ladder().with_values(corrected_values(a0))


def total(ladder):
    """Every integrating, hold and branch capacitor, in Cu."""
    return sum(i.cint + i.chold + sum(b.value for b in i.branches) for i in ladder.integrators)


def main():
    design, final = design_ladder(), corrected_values()
    print("| Capacitor | design (Cu) | corrected for A0 = 100 (Cu) |")
    print("|---|---|---|")
    for integrator in design.integrators:
        for name, value in [(integrator.name, integrator.cint)] + [(b.name, b.value) for b in integrator.branches]:
            print(f"| {name} | {value:.4f} | {final[name]:.4f} |")
    print(f"\ntotal {total(design):.1f} Cu before and {total(corrected_ladder()):.1f} Cu after the corrections")
    return 0


if __name__ == "__main__":
    sys.exit(main())
