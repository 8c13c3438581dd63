import hashlib
import json
import subprocess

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
    assert cells == {"tt": "98.5 to 107.1 (10 samples)"}


def test_statistic_of_samples():
    entries = [("tt, 3sigma of 30 samples", -0.0037, "configured"), ("tt, 3sigma of 30 samples", 0.1008, "configured")]
    cells = datasheet.corner_cells({"samples": 30, "statistic": "3sigma"}, entries)
    assert cells == {"tt": "-0.0037 to 0.1008 (mean +- 3 sigma of 30 samples)"}
    cells = datasheet.corner_cells({"samples": 30, "statistic": "sigma"}, [("tt, sigma of 30 samples", 2.4, "configured")])
    assert cells == {"tt": "2.4 (sigma of 30 samples)"}


def test_corner_names_do_not_overlap():
    entries = [("ss_cold", 1.0, "configured"), ("ss_cold temp=85.0", 2.0, "configured"), ("tt", 3.0, "configured")]
    cells = datasheet.corner_cells({}, entries)
    assert cells["tt"] == "3"
    assert cells["ss_cold"] == "1; 2 (temp=85.0)"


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


# OPEN ITEMS

def test_open_items_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("empal:spec:thd          -58 dBc at ff_hot\ntrim range    the codes span 0.77 to 1.26\n\n")
    table = datasheet.open_items(pending).splitlines()
    assert table[2] == "| empal:spec:thd | -58 dBc at ff_hot |"
    assert table[3] == "| trim range | the codes span 0.77 to 1.26 |"


def test_open_items_without_a_reason_or_list_fail(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("empal:spec:thd\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.open_items(pending)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.open_items(tmp_path / "absent")


def test_empty_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    assert datasheet.open_items(pending) == "Nothing is open."


def git_repo(folder, text):
    subprocess.run(["git", "init", "-q", str(folder)], check=True)
    (folder / "deck.sp").write_text(text)
    subprocess.run(["git", "-C", str(folder), "add", "deck.sp"], check=True)
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@example.com",
                    "commit", "-q", "-m", "deck"], check=True)


def test_run_name_compares_the_run_inputs_with_head(tmp_path, monkeypatch):
    git_repo(tmp_path, "deck at head\n")
    monkeypatch.chdir(tmp_path)
    run = tmp_path / "build" / "run"
    run.mkdir(parents=True)
    same = hashlib.sha256(b"deck at head\n").hexdigest()
    run.joinpath("report.json").write_text(json.dumps({"inputs": {"deck.sp": same, "build/gds/x.gds": "0" * 64}}))
    assert "local changes" not in datasheet.run_name(run)
    run.joinpath("report.json").write_text(json.dumps({"inputs": {"deck.sp": "1" * 64}}))
    assert datasheet.run_name(run).endswith("with local changes (deck.sp)")
    run.joinpath("report.json").write_text(json.dumps({"inputs": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_name(run)
