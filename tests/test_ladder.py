import numpy as np
import pytest

from conftest import ROOT
from empal import corrections
from empal.ladder import offset_weights, response
from empal.netlist import read_ladder

# Radev, Ivanov and Stanchev, "Right-Direct (BI) Type Wide Bandpass SC Ladder Filter with
# Compensation for Finite Amplifier Gain and Offset Voltage": table 1 (conventional values),
# equation (3) (conventional weights at A = 100) and equation (8) (GOC weights at A = 100).
TABLE_1 = dict(c1=3.147, c2=9.392, c3=1.0, c4=9.821, c5=1.615, c6=1.266, c7=3.435, c8=4.044,
               c9=5.433, c10=22.474, c11=3.736, c12=25.451, c13=1.0, c14=1.573, c15=1.473,
               c16=1.0, c17=2.137, c18=7.070, c19=1.0, c20=10.686, c21=1.252, c22=1.0, c23=1.0)
CONVENTIONAL = [0.614, -35.80, -0.6275, 62.71, -30.406, -27.63]
GOC = [-0.005, -0.480, 0.008, 0.833, -0.0012, -0.363]

# A printed weight that the rebuilt network misses stays here as a listed miss (signoff/pending).
CONVENTIONAL_MISSES = {4: "the printed -30.406 of the fifth weight; the rebuilt network gives 0.406, and "
                            "alpha5 of equation (2) over Delta = 1.081 gives 0.397"}
GOC_MISSES = {
    2: "the rebuilt network gives 0.0084 against 0.008 printed to one figure",
    4: "the rebuilt network gives -0.0014; the odd integrators' switch set is rebuilt, not copied",
}


@pytest.fixture(scope="module")
def ladder():
    return read_ladder(ROOT / "tests/cases/reference_ladder.spice")


def conventional(ladder):
    values = dict(TABLE_1)
    for loop in ("c7", "c8", "c15", "c16"):
        values[loop + "b"] = values[loop]
    return ladder.with_values(values)


def weight_cases(published, misses):
    cases = []
    for k, value in enumerate(published):
        marks = [pytest.mark.xfail(reason=misses[k], strict=True)] if k in misses else []
        cases.append(pytest.param(k, value, id=f"os{k + 1}", marks=marks))
    return cases


@pytest.mark.parametrize("index,published", weight_cases(CONVENTIONAL, CONVENTIONAL_MISSES))
def test_conventional_weight(ladder, index, published):
    weights = offset_weights(conventional(ladder), 100, style="conventional", phase=2)
    assert weights[index] == pytest.approx(published, rel=0.01)


def test_fifth_conventional_weight_follows_equation_2(ladder):
    # alpha2 and alpha5 of equation (2) at A = 100, over the Delta that gives the printed
    # second weight, because the printed Delta is garbled in the copy of the reference.
    c, gain = TABLE_1, 100.0
    alpha2 = -c["c1"] * c["c5"] * c["c14"] * c["c17"] * (c["c3"] + c["c6"])
    alpha5 = c["c1"] * (c["c14"] + c["c19"]) * (c["c17"] + c["c22"]) * (c["c3"] * c["c11"] - c["c5"] * c["c6"]) / gain
    delta = alpha2 / CONVENTIONAL[1]
    assert delta == pytest.approx(1.081, abs=1e-3)
    weights = offset_weights(conventional(ladder), 100, style="conventional", phase=2)
    assert alpha5 / delta == pytest.approx(0.397, abs=1e-3)
    assert weights[4] == pytest.approx(alpha5 / delta, rel=0.03)


@pytest.mark.parametrize("index,published", weight_cases(GOC, GOC_MISSES))
def test_goc_weight(ladder, index, published):
    weights = offset_weights(ladder, 100, style="goc", phase=2)
    assert weights[index] == pytest.approx(published, rel=0.01)


def test_split_capacitor():
    assert corrections.split_capacitor(3.435, 100) == pytest.approx(3.469, abs=5e-4)


def test_termination_feedback():
    others = 3.147 + 4.044 + corrections.split_capacitor(4.044, 100) + 1.252 + 1.0
    assert corrections.termination_feedback(9.392, others, 100) == pytest.approx(9.166, abs=5e-4)


def test_integrating_correction():
    assert corrections.integrating(9.821, 1.0 + 1.0 + 1.266, 100) == pytest.approx(9.691, abs=5e-4)


def test_netlist_holds_the_goc_values(ladder):
    values = {b.name: b.value for b in ladder.branches()}
    assert values["c7b"] == pytest.approx(corrections.split_capacitor(values["c7"], 100), abs=5e-4)
    assert ladder.integrators[0].cint == 9.166


def passband(ladder, gain, style):
    freqs = np.geomspace(300, 3400, 400)
    db = 20 * np.log10(np.abs(response(ladder, freqs, 1e5, gain, style=style)))
    return db.max() - db.min()


@pytest.mark.xfail(reason="the rebuilt table-1 network ripples 0.36 dB, a 0.25 dB prototype is asked", strict=True)
def test_ideal_ripple_is_the_prototype(ladder):
    assert passband(conventional(ladder), np.inf, "conventional") <= 0.25 + 0.02


def test_ideal_passband_edges(ladder):
    freqs = np.array([300.0, 1000.0, 3400.0, 5000.0, 10000.0])
    db = 20 * np.log10(np.abs(response(conventional(ladder), freqs, 1e5, np.inf, style="conventional")))
    assert db[0] - db[1] > -0.5 and db[2] - db[1] > -0.5
    assert db[3] - db[1] < -45


def test_goc_gain_insensitivity(ladder):
    assert passband(ladder, 100, "goc") < passband(conventional(ladder), 100, "conventional") - 0.5


def test_offset_free_ideal_ladder(ladder):
    weights = offset_weights(ladder, 1e9, style="goc", phase=2)
    assert np.all(np.abs(weights[[1, 3, 5]]) < 1e-4)


def test_charge_reaches_output_through_even_integrators():
    from empal.charge_post import output_offset_mv
    from empal.ladder import charge_weights

    ladder = read_ladder(ROOT / "tests/cases/reference_ladder.spice")
    weights = charge_weights(ladder, 100.0) * 1e-15 / 0.5e-12 * 1e3
    assert weights[1] == pytest.approx(42.77, rel=0.01)
    assert weights[3] == pytest.approx(-26.48, rel=0.01)
    assert max(abs(weights[0::2])) < 0.01
    assert output_offset_mv(ladder, [0, 1, 0, 0, 0, 0]) == pytest.approx(weights[1], rel=1e-9)
    assert output_offset_mv(ladder, [0, 0, 0, -1, 0, 0]) == pytest.approx(-weights[3], rel=1e-9)
    with pytest.raises(ValueError):
        output_offset_mv(ladder, [1, 1])


def test_termination_damping():
    source = 3.147 + 4.044 + corrections.split_capacitor(4.044, 100) + 1.0
    load = 1.473 + corrections.split_capacitor(1.473, 100) + 2.137
    assert corrections.termination_damping(1.252, source, 100) == pytest.approx(1.251, abs=5e-4)
    assert corrections.termination_damping(1.0, load, 100) == pytest.approx(0.9994022, abs=5e-6)
