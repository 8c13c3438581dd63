"""Closed-loop poles of an integrator from its AC response, and the settling time they give."""

import math
import sys
from pathlib import Path

import numpy as np

from .post import run
from .waveform import read_wrdata

ERROR_BAND = 1e-4        # 0.01 % settling
ORDERS = (8, 10, 12, 14, 16, 18, 20)
FIT_LIMIT = 1e-5         # largest relative misfit accepted


def vector_fit(omega, response, order, iterations=30):
    """Poles, residues and constant of a rational fit of response(j omega), in rad/s."""
    omega = np.asarray(omega, float)
    response = np.asarray(response, complex)
    scale = math.sqrt(omega[0] * omega[-1])
    s = 1j * np.concatenate([omega, -omega]) / scale
    f = np.concatenate([response, response.conj()])
    weight = 1 / np.abs(f)
    peaks = np.geomspace(omega[0], omega[-1], order // 2) / scale
    poles = np.concatenate([-peaks / 100 + 1j * peaks, -peaks / 100 - 1j * peaks])

    # POLE RELOCATION
    for _ in range(iterations):
        basis = 1 / (s[:, None] - poles[None, :])
        matrix = np.hstack([basis, np.ones((len(s), 1)), -f[:, None] * basis]) * weight[:, None]
        solution = np.linalg.lstsq(matrix, f * weight, rcond=None)[0]
        sigma = solution[order + 1:]
        poles = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(order), sigma))
        poles = -np.abs(poles.real) + 1j * poles.imag

    # RESIDUES
    basis = 1 / (s[:, None] - poles[None, :])
    matrix = np.hstack([basis, np.ones((len(s), 1))]) * weight[:, None]
    solution = np.linalg.lstsq(matrix, f * weight, rcond=None)[0]
    residues, constant = solution[:order], solution[order]
    fitted = basis @ residues + constant
    misfit = float(np.max(np.abs(fitted - f) / np.abs(f)))
    return poles * scale, residues * scale, constant, misfit


def best_fit(omega, response):
    """Lowest order of ORDERS that fits within FIT_LIMIT, else the best one."""
    best = None
    for order in ORDERS:
        fit = vector_fit(omega, response, order)
        if best is None or fit[3] < best[3]:
            best = fit
        if fit[3] <= FIT_LIMIT:
            return fit
    return best


def settling(poles, residues, constant, band):
    """Slowest time constant among the modes in band that reach ERROR_BAND of a step, and its weight."""
    final = constant - np.sum(residues / poles)
    weights = np.abs(residues / poles) / abs(final)
    slow = [(-1 / p.real, w) for p, w in zip(poles, weights)
            if w >= ERROR_BAND and band[0] <= abs(p) <= band[1]]
    if not slow:
        raise ValueError("no mode in the band reaches the error band")
    return max(slow)


def phase_figures(path):
    """Slowest time constant, its weight and the misfit of one phase's response."""
    data = read_wrdata(path)
    omega = 2 * math.pi * data["frequency"]
    response = data["hre"] + 1j * data["him"]
    poles, residues, constant, misfit = best_fit(omega, response)

    # Poles below the first frequency are not resolved by the data. The deck's DC paths
    # put the floating nodes' own modes there.
    tau, weight = settling(poles, residues, constant, (omega[0], omega[-1]))
    return tau, weight, misfit


def figures(folder):
    result = {}
    times = []
    for phase in ("transfer", "hold"):
        tau, weight, misfit = phase_figures(Path(folder) / f"{phase}.txt")
        if misfit > FIT_LIMIT:
            raise ValueError(f"{phase} phase: rational fit misses the response by {misfit:.2g}")
        result[f"tau_{phase}_ns"] = tau * 1e9
        result[f"weight_{phase}"] = weight
        result[f"misfit_{phase}"] = misfit
        times.append(tau * math.log(1 / ERROR_BAND))
    result["settle_us"] = max(times) * 1e6
    return result


if __name__ == "__main__":
    sys.exit(run("settling", figures))
