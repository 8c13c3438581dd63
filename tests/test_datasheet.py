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


# SUPPLY, LOADS, OVERLOAD AND VIEWS

def write_log(folder, bench, corner, text):
    place = folder / "spec" / bench / corner
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.log").write_text(text)


def test_status_keeps_the_verdict_and_drops_the_netlist_word():
    assert datasheet.status_text("met on the schematic") == "met"
    assert datasheet.status_text("met on the schematic (stretch)") == "met (stretch)"
    assert datasheet.status_text("missed (stretch)") == "missed (stretch)"


def test_supply_tables_take_each_corner(tmp_path):
    for number, corner in enumerate(datasheet.CORNERS):
        lines = [f"power_mw = {0.5 + number}"]
        for window in ("tone", "cal"):
            for pin, base in (("vdd", 300), ("vcm", -2), ("vref", 0.5)):
                lines += [f"current_{pin}_{window}_ua = {base + number}",
                          f"current_{pin}_{window}_peak_ua = {10 * base + number}"]
        write_log(tmp_path, "filter", corner, "\n".join(lines) + "\n")
    text = datasheet.supply_tables(tmp_path)
    assert "0.500 mW at tt, 1.500 mW at ss_cold, 2.500 mW at ff_hot" in text
    assert "| ss_cold | 301.0 | -1.0 | 1.5 | 3001.0 | -19.0 | 6.0 |" in text
    write_log(tmp_path, "filter", "ff_hot", "power_mw = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_tables(tmp_path)


def test_input_of_the_product_ladder():
    text = datasheet.input_text()
    assert "0.50 pF input capacitor" in text
    assert "20 Mohm" in text
    assert "96.6 to 99.7 kHz and 100.3 to 103.4 kHz" in text


def test_largest_output_load(tmp_path):
    settle = {"5p": (0.9, 1.1, 0.8), "20p": (2.8, 3.9, 2.5), "50p": (6.4, 6.8, 5.9), "30p": (3.5, 4.2, 3.2)}
    for load, times in settle.items():
        for corner, value in zip(datasheet.CORNERS, times):
            write_log(tmp_path, "output_load", f"{corner}_cload_{load}", f"settle_us = {value}\n")
    largest, table = datasheet.output_load(tmp_path)
    assert largest == pytest.approx(20e-12)
    assert table.splitlines()[2] == "| 5 | 0.90 | 1.10 | 0.80 |"
    assert table.splitlines()[4] == "| 30 | 3.50 | 4.20 | 3.20 |"
    write_log(tmp_path, "output_load", "tt_cload_10p", "settle_us = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.output_load(tmp_path)


def test_clipping_names_the_integrators_beyond_the_bound(tmp_path):
    peaks = [488, 501, 120, 330, 200, 150]
    text = "".join(f"peak_o{k}_mv = {peak}\n" for k, peak in enumerate(peaks, start=1))
    text += "error_db_period_1 = -0.31\nerror_db = 0.012\nrecovery_1db_us = 1000\n"
    write_log(tmp_path, "overload", "ss_cold_overload_amp_0.85_tone_freq_4000.0", text)
    table = datasheet.clipping_table([tmp_path]).splitlines()
    assert table[2] == "| ss_cold | 0.85 V, 4000 Hz | 501 | 2 | -0.31 | +0.012 | 1000 |"
    write_log(tmp_path, "overload", "tt_overload_amp_0.9", text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.clipping_table([tmp_path])


def test_views_need_their_sources(tmp_path):
    assert "| routed search logic | exists |" in datasheet.views_table()
    assert "| LEF abstract | not yet | |" in datasheet.views_table()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.views_table(tmp_path)


def test_supply_rejection_from_the_run(tmp_path):
    write_log(tmp_path, "psrr", "tt", "supply_tone_mv = 10\noutput_tone_uv = 89\nrejection_db = 41.0\n")
    assert "a supply rejection of 41.0 dB" in datasheet.supply_rejection_text(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_rejection_text(tmp_path / "none")


def test_supply_rejection_run_named_by_its_parameters(tmp_path):
    # make psrr's folder, as signoff names it from --at tone_amp=0 --at supply_tone=0.01
    write_log(tmp_path, "psrr", "tt_supply_tone_0.01_tone_amp_0.0", "supply_tone_mv = 10\noutput_tone_uv = 212\nrejection_db = 33.5\n")
    assert "a supply rejection of 33.5 dB" in datasheet.supply_rejection_text(tmp_path)
    write_log(tmp_path, "psrr", "tt_supply_tone_0.02_tone_amp_0.0", "supply_tone_mv = 20\noutput_tone_uv = 424\nrejection_db = 33.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_rejection_text(tmp_path)


def test_resistive_load_text_takes_the_corner_that_moves_most(tmp_path):
    for corner, change in (("tt", 0.02), ("ss_cold", -0.05), ("ff_hot", 0.03)):
        write_log(tmp_path, "model", corner, f"output_resistance_kohm = 770\nvout_load_1meg_db = {change}\n"
                                             f"vout_load_10meg_db = {change / 10}\n")
    text = datasheet.output_resistive_text(tmp_path)
    assert "-0.050 dB with 1 Mohm" in text and "at ss_cold" in text
    write_log(tmp_path, "model", "tt", "vout_load_1meg_db = 0.02\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.output_resistive_text(tmp_path)
