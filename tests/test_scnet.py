import numpy as np
import pytest

from empal import scnet


def integrator(kind="D", style="conventional", cin=1.0, cint=4.0):
    net = scnet.Network()
    net.ota(scnet.GROUND, "x", "o")
    if style == "conventional":
        net.cap("x", "o", cint)
        net.switch("y", "x", [2])
        net.switch("y", scnet.GROUND, [1])
    else:
        net.cap("ci", "o", cint)
        net.cap("x", "y", 1.0)
        net.switch("ci", "x", [1])
        net.switch("ci", "y", [2])
        net.switch("y", scnet.GROUND, [1])
    net.cap("l", "y", cin)
    sample = 2 if kind == "D" else 1
    net.switch("l", scnet.INPUT, [sample])
    net.switch("l", scnet.GROUND, [3 - sample])
    return net


def steps(net, gain, vin, vos=0.0, count=3):
    E, F, g, H, maps = scnet.matrices(net, gain)
    w = np.zeros(E.shape[0])
    out = []
    for _ in range(count):
        offsets = np.zeros(H.shape[1])
        offsets[0] = vos
        w = np.linalg.solve(E, F @ w + g * vin + H @ offsets)
        out.append(w[scnet.column_of(maps, "o", 2)])
    return np.array(out)


def test_direct_branch_inverts():
    assert steps(integrator("D"), np.inf, 0.1) == pytest.approx([-0.025, -0.05, -0.075])


def test_delayed_branch_does_not_invert():
    assert steps(integrator("L"), np.inf, 0.1) == pytest.approx([0.025, 0.05, 0.075])


def test_conventional_finite_gain_first_step():
    # first step of a stray-insensitive integrator: -(Cin/Cint) u / (1 + (1 + Cin/Cint)/A)
    first = steps(integrator("D"), 100.0, 0.1, count=1)[0]
    assert first == pytest.approx(-0.025 / (1 + 1.25 / 100), rel=1e-9)


def test_goc_integrator_is_closer_to_ideal():
    ideal = steps(integrator("D"), np.inf, 0.1, count=20)
    conventional = steps(integrator("D"), 100.0, 0.1, count=20)
    goc = steps(integrator("D", "goc"), 100.0, 0.1, count=20)
    assert np.max(np.abs(goc - ideal)) < 0.25 * np.max(np.abs(conventional - ideal))


def test_goc_offset_does_not_integrate():
    drift = steps(integrator("D", "goc"), 100.0, 0.0, vos=0.005, count=20)
    conventional = steps(integrator("D"), 100.0, 0.0, vos=0.005, count=3)
    # the per-cycle offset charge shrinks by about the OTA gain
    goc_step = abs(drift[-1] - drift[-2])
    conventional_step = abs(conventional[-1] - conventional[-2])
    assert conventional_step == pytest.approx(0.25 * 0.005, rel=0.05)
    assert goc_step < conventional_step / 50


def test_shorted_outputs_fail():
    net = scnet.Network()
    net.ota(scnet.GROUND, "x", "o")
    net.ota(scnet.GROUND, "x", "p")
    net.switch("o", "p", [1])
    with pytest.raises(ValueError):
        scnet.matrices(net, 100.0)


def test_one_gain_each_matches_one_for_all():
    net = integrator("D")
    assert steps(net, [100.0], 0.1) == pytest.approx(steps(net, 100.0, 0.1), rel=1e-12)


def test_gain_each_belongs_to_its_ota():
    # The second OTA is a unity buffer of the first integrator's output, so only the
    # first gain acts on the integrator's step.
    net = integrator("D")
    net.ota("o", "b", "b")
    first = steps(net, [100.0, 1e6], 0.1, count=1)[0]
    assert first == pytest.approx(-0.025 / (1 + 1.25 / 100), rel=1e-9)
    assert steps(net, [1e6, 100.0], 0.1, count=1)[0] == pytest.approx(-0.025 / (1 + 1.25 / 1e6), rel=1e-9)


@pytest.mark.parametrize("gain", [[100.0, 50.0], [0.0], [-100.0], [np.nan]])
def test_bad_gains_fail(gain):
    with pytest.raises(ValueError):
        scnet.matrices(integrator("D"), gain)
