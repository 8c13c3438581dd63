import numpy as np
import pytest

from conftest import ROOT
from empal import synthesis
from empal.ladder import response
from empal.netlist import read_ladder

FS = 100e3


@pytest.fixture(scope="module")
def netlist():
    return read_ladder(ROOT / "cells/ladder.spice")


def db(ladder, freqs, gain=np.inf):
    return 20 * np.log10(np.abs(response(ladder, np.asarray(freqs, float), FS, gain)))


def figures(ladder, gain=np.inf):
    band = db(ladder, np.geomspace(300, 3400, 400), gain)
    at = db(ladder, [10.0, 100.0, 1000.0, 10e3], gain)
    return dict(ripple=band.max() - band.min(), atten_100=at[2] - at[1], atten_10k=at[2] - at[3],
                slope=at[1] - at[0])


# SYNTHESIS

def test_prototype_g_values():
    assert synthesis.chebyshev_g(3, 0.25) == pytest.approx([1.3034, 1.1463, 1.3034], abs=5e-5)


def test_bilinear_target():
    band = 20 * np.log10(np.abs(synthesis.bilinear_target(np.geomspace(300, 3400, 400))))
    assert band.max() - band.min() == pytest.approx(0.25, abs=0.005)
    at = 20 * np.log10(np.abs(synthesis.bilinear_target([100.0, 1000.0, 10e3])))
    assert at[1] - at[0] == pytest.approx(29.9, abs=0.1)
    assert at[1] - at[2] == pytest.approx(30.2, abs=0.1)


def test_swing_scaling():
    design = synthesis.design_ladder()
    peaks = synthesis.peak_levels(design)
    levels = peaks * synthesis.OUTPUT_PEAK / peaks[synthesis.OUTPUT]
    expected = np.full(6, synthesis.NODE_PEAK)
    expected[synthesis.OUTPUT] = synthesis.OUTPUT_PEAK
    assert levels == pytest.approx(expected, rel=1e-3)


def test_smallest_capacitor_of_each_node_is_one_unit():
    for integrator in synthesis.design_ladder().integrators:
        values = [integrator.cint] + [b.value for b in integrator.branches]
        assert min(values) == pytest.approx(1.0, abs=1e-9)


def test_hold_phase_samples_are_the_two_into_integrator_4():
    design = synthesis.design_ladder()
    held = sorted(b.name for b in design.branches() if synthesis.hold_phase_sample(design, b))
    assert held == ["c43", "c45"]


# NETLIST

def test_netlist_is_the_synthesised_network(netlist):
    final = synthesis.corrected_ladder()
    assert netlist.output == final.output
    for read, made in zip(netlist.integrators, final.integrators, strict=True):
        assert (read.name, read.transfer) == (made.name, made.transfer)
        assert read.chold == pytest.approx(made.chold, rel=1e-3)
        assert sorted((b.name, b.source, b.kind) for b in read.branches) == \
            sorted((b.name, b.source, b.kind) for b in made.branches)


def test_netlist_holds_the_corrected_values(netlist):
    final = synthesis.corrected_values()
    values = {b.name: b.value for b in netlist.branches()}
    values.update({integrator.name: integrator.cint for integrator in netlist.integrators})
    assert sorted(values) == sorted(final)
    for name, value in values.items():
        assert value == pytest.approx(final[name], rel=1e-3), name


def test_total_capacitance_within_budget(netlist):
    assert synthesis.total(netlist) <= 280


# RESPONSE OF THE MODEL

def test_ideal_response_at_design_values(netlist):
    result = figures(netlist.with_values(synthesis.design_values()))
    assert result["ripple"] <= 0.30
    assert result["atten_100"] >= 29.0
    assert result["atten_10k"] >= 28.5
    assert result["slope"] >= 55.0


@pytest.mark.parametrize("gain", [92.0, 100.0, 108.0])
def test_corrected_response_at_finite_gain(netlist, gain):
    result = figures(netlist, gain)
    assert result["ripple"] <= 0.35
    assert result["atten_100"] >= 28.0
    assert result["atten_10k"] >= 28.0


def test_difference_equations_give_the_response(netlist):
    from empal.ladder import simulate

    design = netlist.with_values(synthesis.design_values())
    rate, freq = FS, 1000.0
    tone = 0.5 * np.sin(2 * np.pi * freq * np.arange(3000) / rate)
    out = simulate(design, tone)[-100:]
    expected = 0.5 * np.abs(response(design, [freq], FS))[0]
    assert np.abs(out).max() == pytest.approx(expected, rel=0.01)
