import re

import pytest

from empal import model, offset
from empal.spice import SpiceError, check_log, read_printed, write_deck

MODEL_LOG = "code = 7\ngain = 100.011\noffset_mv = -0.0469\nunity_hz            =  2.018049e+07\n"


def offset_log(values):
    return "Circuit: offset\n" + "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


# PRINTED FIGURES

def test_reads_the_model_figures():
    assert read_printed(MODEL_LOG, model.FIGURES) == {"code": 7, "gain": 100.011, "offset_mv": -0.0469,
                                                      "unity_hz": 2.018049e7}


def test_reads_every_offset_value():
    values = {name: float(k) for k, name in enumerate(offset.NAMES)}
    assert read_printed(offset_log(values), offset.NAMES) == values


@pytest.mark.parametrize("text", [MODEL_LOG.replace("gain = 100.011\n", ""), MODEL_LOG.replace("100.011", "nan"),
                                  MODEL_LOG + "code = 8\n", MODEL_LOG.replace("-0.0469", "")])
def test_garbled_or_missing_model_figures_fail(text):
    with pytest.raises(SpiceError):
        read_printed(text, model.FIGURES)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("gain_6 =", "gain_six ="),
    lambda text: re.sub(r"offset_3_mv = \S+", "offset_3_mv = x2", text),
    lambda text: text + "code = 7\n",
    lambda text: re.sub(r"replica_chord = \S+", "replica_chord = nan", text),
    lambda text: re.sub(r"gain_2 = \S+", "gain_2 = inf", text),
    lambda text: "",
])
def test_garbled_or_missing_offset_values_fail(garble):
    values = {name: float(k + 1) for k, name in enumerate(offset.NAMES)}
    with pytest.raises(SpiceError):
        read_printed(garble(offset_log(values)), offset.NAMES)


# RUN

@pytest.mark.parametrize("returncode, log", [
    (1, "Circuit: offset\n"),
    (0, "Error: measure  a6  find(AT) : out of interval\n"),
    (0, "tran simulation(s) aborted\n"),
    (0, "doAnalyses: TRAN:  Timestep too small\n"),
])
def test_failed_run_fails(returncode, log):
    with pytest.raises(SpiceError):
        check_log(returncode, log)


@pytest.mark.parametrize("template", [offset.TEMPLATE, model.DECK])
def test_deck_takes_the_header_and_netlist(tmp_path, template):
    deck = write_deck(template, tmp_path, "/run/header.spice", "/run/cells.spice", "bench.sp").read_text()
    lines = deck.splitlines()
    assert lines[0] == template.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$SIGNOFF" not in deck
    assert not (tmp_path / ".spiceinit").exists()
