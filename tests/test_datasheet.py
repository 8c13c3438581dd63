import pytest

from empal import datasheet

VALUES = """row,where,value,unit,netlist
ota_gain,tt,100.0,,schematic
ota_gain,ss_cold,100.5,,schematic
ota_gain_mismatch,tt sample 1,98.5,,schematic
ota_gain_mismatch,tt sample 2,107.1,,schematic
"""


def write_run(folder, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_values_by_row_and_corner(tmp_path):
    values = datasheet.read_values(write_run(tmp_path))
    assert values["ota_gain"] == [("tt", 100.0, "schematic"), ("ss_cold", 100.5, "schematic")]
    cells = datasheet.corner_cells({"name": "ota_gain_mismatch", "samples": 10}, values["ota_gain_mismatch"])
    assert cells == {"tt": "98.5 to 107.1 (2 samples)"}


def test_statistic_of_samples(tmp_path):
    entries = [("tt sample 1", 3.2, "configured")]
    cells = datasheet.corner_cells({"samples": 30, "statistic": "3sigma"}, entries)
    assert cells == {"tt": "3.2 (3sigma of 30 samples)"}


@pytest.mark.parametrize("text", [VALUES.replace("100.5", "none"), "row,value\nota_gain,1\n", ""])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_run(tmp_path, text))


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_bench_figures_from_the_run_folder(tmp_path):
    place = tmp_path / "spec" / "cal" / "tt"
    place.mkdir(parents=True)
    (place / "run.log").write_text("cycles = 17\ncode = 7\nota_gain            =  1.000200e+02\n")
    assert datasheet.run_figures(tmp_path, "cal", "tt", ["code", "ota_gain"]) == {"code": 7.0, "ota_gain": 100.02}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figures(tmp_path, "cal", "tt", ["chord_gain"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figures(tmp_path, "cal", "ff_hot", ["code"])


def test_limits_read_both_ways():
    assert datasheet.limit_text({"min": 92, "max": 108}) == "92 or more and 108 or less"
    assert datasheet.limit_text({"max": 0.35, "stretch": True}) == "0.35 or less (stretch)"
    assert datasheet.limit_text({"min": 0, "max": 0}) == "exactly 0"


def test_model_agreement(tmp_path):
    run = write_run(tmp_path, VALUES + "gain_1k_model,tt,-5.959,dB,configured\ngain_1k_transistor,tt,-5.978,dB,configured\n")
    assert "0.019 dB from the transistors'" in datasheet.goal_text(run)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.goal_text(write_run(tmp_path / "other"))
