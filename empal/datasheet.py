"""Writes doc/datasheet.md and its plots from a sign-off run's spec tables and run folders."""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from .area import estimate
from .measure import crossings
from .netlist import read_ladder
from .waveform import read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEXT = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.7 V, -40 C, R and C high",
               "ff_hot": "ff, 1.9 V, 85 C, R and C low"}
CONFIGS = ("signoff/empal.toml", "signoff/empal_core.toml")


class DatasheetError(ValueError):
    pass


# SIGN-OFF RESULTS

def spec_rows(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    rows, path = [], Path(config)
    while True:
        data = tomllib.loads(path.read_text())
        rows = data.get("spec", []) + rows
        if "include" not in data:
            return rows
        path = Path(data["include"])


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run `signoff run` on the configuration first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path} is not a spec value table")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}") from None
        values.setdefault(row["row"], []).append((row["where"], value, row["netlist"]))
    return values


def read_status(folder):
    """Status of each row of table.md, by its description."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: cannot read {line!r}")
        status[cells[0]] = cells[7]
    return status


def run_figures(folder, bench, corner, names):
    """Figures that a bench printed at one corner, from its run folder's logs."""
    place = Path(folder) / "spec" / bench / corner
    text = "".join(log.read_text(errors="replace") for log in sorted(place.glob("*.log")) if log.is_file())
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not values:
            raise DatasheetError(f"{place} holds no {name}")
        found[name] = float(values[-1])
    return found


def limit_text(row):
    if "min" in row and row.get("min") == row.get("max"):
        return f"exactly {row['min']:g}" + (" (stretch)" if row.get("stretch") else "")
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g} or more")
    if "max" in row:
        parts.append(f"{row['max']:g} or less")
    text = " and ".join(parts) if parts else "recorded"
    return text + (" (stretch)" if row.get("stretch") else "")


def source_text(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "offset":
        return "extracted core under mismatch, model weights"
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed layout"
    return "extracted layout" if set(netlists) == {"layout"} else "extracted core"


def corner_cells(row, entries):
    """Text of each corner's column: one value, or the spread and statistic of samples."""
    cells = {}
    for corner in CORNERS:
        mine = [(where, value) for where, value, _ in entries if re.split(r"[ ,]", where)[0] == corner]
        if not mine:
            continue
        if "samples" not in row:
            cells[corner] = "; ".join(f"{value:.4g}" if where == corner else f"{value:.4g} ({where[len(corner):].strip()})"
                                      for where, value in mine)
        else:
            # The values file gives a sampled row's extremes, or its statistic's bounds.
            values = [value for _, value in mine]
            count = row.get("samples", len(values))
            statistic = row.get("statistic")
            spread = f"{min(values):.4g} to {max(values):.4g}" if len(values) > 1 else f"{values[0]:.4g}"
            if statistic is None:
                cells[corner] = f"{spread} ({count} samples)"
            elif statistic == "3sigma":
                cells[corner] = f"{spread} (mean +- 3 sigma of {count} samples)"
            else:
                cells[corner] = f"{spread} ({statistic} of {count} samples)"
    return cells


def goal_text(folder):
    """The model agreement: the model's 1 kHz gain against the transistors', at tt."""
    values = read_values(folder)
    try:
        model = dict((where, value) for where, value, _ in values["gain_1k_model"])["tt"]
        transistor = dict((where, value) for where, value, _ in values["gain_1k_transistor"])["tt"]
    except KeyError as error:
        raise DatasheetError(f"the run holds no tt value of {error}") from None
    return (f"The model's 1 kHz gain ({model:.3f} dB) lies {abs(model - transistor):.3f} dB from the transistors' "
            f"({transistor:.3f} dB) at tt, against the specification's 0.5 dB (goal model_agreement_db).")


def status_text(status):
    """signoff's verdict without its netlist word: the Source column says what was extracted."""
    return status.replace(" on the schematic", "")


def results_table(run_folders):
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Status | Source |", "|---|---|---|---|---|---|---|---|"]
    for config, folder in zip(CONFIGS, run_folders):
        values, status = read_values(folder), read_status(folder)
        for row in spec_rows(config):
            entries = values.get(row["name"], [])
            cells = corner_cells(row, entries)
            state = status_text(status.get(row.get("about", ""), "not run"))
            source = source_text(row, [netlist for _, _, netlist in entries]) if entries else ""
            lines.append(f"| {row['name']}: {row.get('about', '')} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells.get(corner, "") for corner in CORNERS) + f" | {state} | {source} |")
    return "\n".join(lines)


# PLOTS

def pyplot():
    """matplotlib's pyplot on a backend that needs no display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def plot_response(folder, out):
    import matplotlib.ticker
    plt = pyplot()

    figure, (wide, narrow) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    limit = None
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        path = Path(folder) / "spec" / "model" / corner / "response.csv"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        freq, gain = np.loadtxt(path, delimiter=",", skiprows=1, unpack=True)
        point = run_figures(folder, "filter", corner, ["gain_1k_db"])["gain_1k_db"]
        limit = np.interp(np.log(1e3), np.log(freq), gain) - 26 if limit is None else limit
        for axes in (wide, narrow):
            line, = axes.semilogx(freq, gain, style, label=f"{corner} model")
            axes.plot([1e3], [point], "o", color=line.get_color(), label=f"{corner} transistors, 2 ms tone")
    wide.set_xlim(10, 50e3)
    wide.set_ylim(-80, 0)
    wide.plot([100, 10e3], [limit, limit], "k|", ms=8)
    narrow.set_xlim(250, 4e3)
    narrow.set_ylim(-6.6, -5.7)
    narrow.set_xticks([300, 500, 1000, 2000, 3400])
    narrow.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    narrow.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axes in (wide, narrow):
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    wide.set_ylabel("gain (dB)")
    wide.set_title("bars: 26 dB below the 1 kHz gain", fontsize=8)
    narrow.legend(fontsize=6, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_trim(folder, out):
    plt = pyplot()

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    codes = np.arange(16)
    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        gains = run_figures(folder, "ota_codes", corner, [f"gain_code{code}" for code in codes])
        axes.plot(codes, [gains[f"gain_code{code}"] for code in codes], marker=marker, ms=4, label=corner)
    axes.axhline(102, color="k", lw=0.8, ls="--", label="search threshold 102")
    axes.axhspan(92, 108, color="0.9", label="limit 92 to 108")
    axes.set_xlabel("trim code")
    axes.set_ylabel("OTA DC gain")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def calibration_trace(folder, corner, step=1e-6, end=240e-6):
    """Trim code and cal_done on a grid of step, 0.5 us off the clock edges so no bit is
    caught switching."""
    wave = read_wrdata(Path(folder) / "spec" / "filter" / corner / "filter.dat")
    supply = wave["vd"][-1]
    time = np.arange(0.5e-6, end, step)
    level = {name: np.interp(time, wave["time"], wave[name]) > 0.5 * supply for name in ("b3", "b2", "b1", "b0", "done")}
    code = 8 * level["b3"] + 4 * level["b2"] + 2 * level["b1"] + level["b0"]
    return time, code, level["done"]


def plot_calibration(folder, out):
    plt = pyplot()

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    styles = {"tt": ("-", 4.0), "ss_cold": ("--", 1.5), "ff_hot": ("-.", 1.5)}
    for corner in CORNERS:
        time, code, done = calibration_trace(folder, corner)
        style, width = styles.get(corner, ("-", 1.5))
        line, = axes.step(1e6 * time, code, where="post", ls=style, lw=width, alpha=0.6 if width > 2 else 1.0,
                          label=f"trim code, {corner}")
        if done.any():
            axes.axvline(1e6 * time[np.argmax(done)], color=line.get_color(), lw=0.8, ls=":")
    axes.set_xlabel("time from supply on (us); thin dotted lines: cal_done")
    axes.set_ylabel("trim code")
    axes.set_yticks(range(0, 16, 2))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_output(folder, out):
    """vout over the last two clock periods of the whole-filter run at each corner."""
    plt = pyplot()

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        wave = read_wrdata(Path(folder) / "spec" / "filter" / corner / "filter.dat")
        time, clock = wave["time"], wave["ck"]
        rises = crossings(time, clock, 0.5 * wave["vd"][-1], True)
        if len(rises) < 3:
            raise DatasheetError(f"the filter run at {corner} holds fewer than two clock periods")
        start, end = rises[-3], rises[-1]
        keep = (time >= start) & (time <= end)
        axes.plot(1e6 * (time[keep] - start), 1e3 * (wave["vo"] - wave["vc"])[keep], lw=1, label=corner)
    for low in (5, 15):
        axes.axvspan(low, low + 5, color="0.92")
    axes.set_xlabel("time from a rising clock edge (us); shaded: clk low, phase 2")
    axes.set_ylabel("vout - vcm (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def output_window_text(folder):
    """vout's glitch and valid window at the corners, from the filter bench's post figures."""
    names = ["vout_glitch_p2_mv", "vout_glitch_p1_mv", "vout_valid_us"]
    found = {corner: run_figures(folder, "filter", corner, names) for corner in CORNERS}
    glitch = max(max(abs(f["vout_glitch_p2_mv"]), abs(f["vout_glitch_p1_mv"])) for f in found.values())
    valid = max(f["vout_valid_us"] for f in found.values())
    return (f"It is a sampled output: after each clock edge it deviates by up to {glitch:.0f} mV from its settled value, "
            f"and it is valid (within 1 mV of its value at the end of phase 2) from {valid:.2f} us after clk falls until "
            f"clk rises, at every corner of the whole-filter run. It is loaded by 5 pF in every run.")


# SUPPLY, PINS, LOADS AND AREA

FS = 100e3
BAND = (300.0, 3400.0)
CU = 0.5e-12
LEAVES = ("ota", "trim_load", "bias", "tgate", "ng_switches", "nonoverlap", "preamp", "strongarm")
PLATE_OVERHEAD = 1.3          # spacing, dummy rings and routing of a unit-cell array, from the plan
SETTLING_LIMIT_US = 4.0
CLIP_V = 0.5
PINS = ("vdd", "vcm", "vref")


def supply_tables(folder):
    """Power and pin currents at each corner, in the last tone period and during calibration."""
    tables = []
    for window, title in (("tone", "Last tone period"), ("cal", "Calibration, rst_n release to cal_done")):
        names = [f"current_{pin}_{window}_ua" for pin in PINS] + [f"current_{pin}_{window}_peak_ua" for pin in PINS]
        head = f"| {title} | " + " | ".join(f"{pin} mean (uA)" for pin in PINS) + " | " \
            + " | ".join(f"{pin} largest sample (uA)" for pin in PINS) + " |"
        lines = [head, "|---" * 7 + "|"]
        for corner in CORNERS:
            found = run_figures(folder, "filter", corner, names)
            lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.1f}" for name in names) + " |")
        tables.append("\n".join(lines))
    power = {corner: run_figures(folder, "filter", corner, ["power_mw"])["power_mw"] for corner in CORNERS}
    text = ", ".join(f"{value:.3f} mW at {corner}" for corner, value in power.items())
    return f"The supply power in the last tone period is {text}.\n\n" + "\n\n".join(tables)


def input_text(ladder_file="cells/ladder.spice"):
    """vin's sampling capacitor, its mean input resistance and the bands that alias into the passband."""
    ladder = read_ladder(ladder_file)
    sampling = [branch.value for branch in ladder.branches() if branch.source == "vin"]
    if len(sampling) != 1:
        raise DatasheetError(f"the ladder has {len(sampling)} input branches from vin")
    capacitance = sampling[0] * CU
    resistance = 1 / (FS * capacitance)
    bands = "; ".join(f"{(k * FS - BAND[1]) / 1e3:.1f} to {(k * FS - BAND[0]) / 1e3:.1f} kHz and "
                      f"{(k * FS + BAND[0]) / 1e3:.1f} to {(k * FS + BAND[1]) / 1e3:.1f} kHz" for k in (1, 2))
    lowest = FS - BAND[1]
    corner = 20e3
    attenuation = 10 * np.log10(1 + (lowest / corner) ** 4)
    droop = 10 * np.log10(1 + (BAND[1] / corner) ** 4)
    return (f"vin is sampled once a clock period by the {1e12 * capacitance:.2f} pF input capacitor of integrator 1 "
            f"and its switches, so it draws a mean current as a resistor of {resistance / 1e6:.0f} Mohm to vcm at 100 kHz, "
            f"in charge packets at the clock edges that the source must settle within phase 1. The filter samples its "
            f"input, so signals in the bands {bands}, and so on around every multiple of 100 kHz, fold into the passband "
            f"with the passband gain. A prefilter must attenuate them by as much as the application needs: for the 26 dB "
            f"of the specification's stopband rows, a second-order Butterworth lowpass at {corner / 1e3:.0f} kHz gives "
            f"{attenuation:.1f} dB at {lowest / 1e3:.1f} kHz and {droop:.3f} dB of droop at {BAND[1] / 1e3:.1f} kHz.")


def output_load(folder):
    """Settling time of integrator 5 with each vout load, and the largest load that meets the limit at every corner."""
    place = Path(folder) / "spec" / "output_load"
    runs = {}
    for run in sorted(place.glob("*_cload_*")):
        corner, load = run.name.split("_cload_")
        if corner not in CORNERS:
            raise DatasheetError(f"{run} is not a run at a sign-off corner")
        text = "".join(log.read_text(errors="replace") for log in sorted(run.glob("*.log")))
        values = re.findall(r"(?m)^\s*settle_us\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not values:
            raise DatasheetError(f"{run} holds no settle_us")
        farads = float(load[:-1]) * {"p": 1e-12, "n": 1e-9}[load[-1]] if load[-1] in "pn" else float(load)
        runs.setdefault(farads, {})[corner] = float(values[-1])
    if not runs:
        raise DatasheetError(f"{place} holds no run: make output_load")
    loads = sorted(runs)
    if any(set(runs[load]) != set(CORNERS) for load in loads):
        raise DatasheetError("make output_load did not run every load at every corner")
    largest = None
    for load in loads:
        if max(runs[load].values()) > SETTLING_LIMIT_US:
            break
        largest = load
    lines = ["| vout load (pF) | " + " | ".join(f"settling at {corner} (us)" for corner in CORNERS) + " |",
             "|---" * 4 + "|"]
    for load in loads:
        lines.append(f"| {1e12 * load:g} | " + " | ".join(f"{runs[load][c]:.2f}" for c in CORNERS) + " |")
    return largest, "\n".join(lines)


def output_resistive_text(folder):
    """The model's passband gain change with a resistive load from vout to vcm, at each corner."""
    names = ["vout_load_1meg_db", "vout_load_10meg_db", "output_resistance_kohm"]
    found = {corner: run_figures(folder, "model", corner, names) for corner in CORNERS}
    worst = max(CORNERS, key=lambda corner: abs(found[corner]["vout_load_1meg_db"]))
    figures = found[worst]
    return (f"vout is integrator 5's output, whose gain is set by its trim load (an output resistance of "
            f"{figures['output_resistance_kohm']:.0f} kohm at {worst}). A resistor from vout to vcm lowers that gain, "
            f"and the calibration does not see it. In the model the largest change of the passband gain is "
            f"{figures['vout_load_1meg_db']:+.3f} dB with 1 Mohm and {figures['vout_load_10meg_db']:+.4f} dB with "
            f"10 Mohm at {worst}, the worst corner, and it goes as 1/R above a few Mohm.")


def supply_rejection_text(folder):
    # signoff names a run folder by its corner and the --at values that make psrr sets
    runs = sorted(path.name for path in (Path(folder) / "spec" / "psrr").glob("tt*") if path.is_dir())
    if len(runs) != 1:
        raise DatasheetError(f"{folder} holds {len(runs)} supply rejection runs at tt, not one")
    found = run_figures(folder, "psrr", runs[0], ["supply_tone_mv", "output_tone_uv", "rejection_db"])
    return (f"With vin at vcm and a {found['supply_tone_mv']:.1f} mV, 1 kHz tone on vdd, the last tone period of vout "
            f"carries {found['output_tone_uv']:.0f} uV at 1 kHz at tt, a supply rejection of {found['rejection_db']:.1f} dB "
            f"(`make psrr`, the whole filter on transistors).")


def clipping_table(folders):
    """Integrator peaks and recovery of overload runs whose burst is large enough to clip."""
    names = ["peak_o1_mv", "peak_o2_mv", "peak_o3_mv", "peak_o4_mv", "peak_o5_mv", "peak_o6_mv",
             "error_db_period_1", "error_db", "recovery_1db_us"]
    lines = ["| Corner | Burst (V, Hz) | Largest integrator peak from vcm (mV) | Integrators beyond vcm +- 0.5 V "
             "| Error, first period after the burst (dB) | Error, last period (dB) | Recovery to 1 dB (us) |",
             "|---" * 7 + "|"]
    for folder in folders:
        runs = sorted((Path(folder) / "spec" / "overload").glob("*"))
        if len(runs) != 1:
            raise DatasheetError(f"{folder} holds {len(runs)} overload runs, not one")
        match = re.fullmatch(r"(\w+?)_overload_amp_([0-9.]+)(?:_tone_freq_([0-9.]+))?", runs[0].name)
        if not match or match.group(1) not in CORNERS:
            raise DatasheetError(f"{runs[0]} is not an overload run at a sign-off corner with its amplitude")
        corner, amplitude, freq = match.group(1), float(match.group(2)), float(match.group(3) or 1e3)
        found = run_figures(folder, "overload", runs[0].name, names)
        peaks = [found[f"peak_o{k}_mv"] for k in range(1, 7)]
        beyond = ", ".join(str(k) for k, peak in enumerate(peaks, start=1) if peak > 1e3 * CLIP_V) or "none"
        lines.append(f"| {corner} | {amplitude:g} V, {freq:g} Hz | {max(peaks):.0f} | {beyond} | "
                     f"{found['error_db_period_1']:+.2f} | {found['error_db']:+.3f} | {found['recovery_1db_us']:.0f} |")
    return "\n".join(lines)


def views_table(root="."):
    """What exists of the IP and what does not yet; sources that should exist must."""
    root = Path(root)
    rows = [
        ("schematic netlist of every block", "cells/*.spice", "hand-written SPICE"),
        ("GDS of ota, bias, trim_load and ng_switches", "layout/*.tcl", "drawn by `make layout` into build/gds/"),
        ("extracted netlists of the same cells", "layout/*.tcl", "capacitance only, by `make layout` into build/extracted/"),
        ("error-and-noise model", "empal/model.py", "Python, run by `make model` at one corner"),
        ("RTL of the search and sequencer", "rtl/trim_search.sv", "SystemVerilog, with its bench in rtl/tb/"),
        ("routed search logic", "flow/config.mk", "the kit's OpenROAD flow on sky130hd, `bash flow/run.sh` into build/flow/"),
    ]
    lines = ["| View | State | Source |", "|---|---|---|"]
    for view, pattern, how in rows:
        if not list(root.glob(pattern)):
            raise DatasheetError(f"nothing matches {pattern}, the source of the {view}")
        lines.append(f"| {view} | exists | {how} |")
    for view in ("GDS of tgate, nonoverlap, preamp, strongarm, the calibrator's switches and divider, and the capacitor arrays",
                 "top-level GDS and floorplan", "LEF abstract", "Liberty timing model"):
        lines.append(f"| {view} | not yet | |")
    return "\n".join(lines)


def area_text(core_folder, cells=("cells",)):
    """Drawn cell areas from the drawn core's sign-off, and the estimate of the whole."""
    report = Path(core_folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing")
    figures = json.loads(report.read_text()).get("figures", {})
    drawn = {name[:-len(".area_um2")]: value for name, value in figures.items() if name.endswith(".area_um2")}
    if not drawn:
        raise DatasheetError(f"{report} gives no cell area")
    paths = sorted(path for folder in cells for path in Path(folder).glob("*.spice"))
    rows, plates, (slope, per_device) = estimate("empal", set(LEAVES), drawn, paths, PLATE_OVERHEAD)
    lines = ["| Block | Instances | Area of one (um2) | Area (mm2) | Source |", "|---|---|---|---|---|"]
    total = 0.0
    for name, count, one, kind in rows:
        total += count * one
        lines.append(f"| {name} | {count} | {one:.0f} | {count * one / 1e6:.4f} | {kind} |")
    arrays = plates * PLATE_OVERHEAD
    lines.append(f"| MIM plates of every capacitor, bare | | | {plates / 1e6:.4f} | from the netlists |")
    lines.append(f"| the same with spacing, dummies and routing (x {PLATE_OVERHEAD:g}) | | | {arrays / 1e6:.4f} | estimated |")
    lines.append(f"| whole filter | | | {(total + arrays) / 1e6:.3f} | estimated |")
    return ("\n".join(lines) + "\n\n"
            f"The drawn areas are the bounding boxes of the drawn cells. An undrawn leaf is estimated as "
            f"{slope:.2f} times its device area (gates, resistors and its own plates) plus {per_device:.1f} um2 for each "
            f"device, the least-squares fit to the drawn cells, with the kit's own size for its standard cells. The "
            f"plate overhead is the plan's allowance for one drawn array, not yet measured. Routing between the leaves "
            f"and the top-level floorplan are not in the estimate.")


# DOCUMENT

def run_name(folder):
    """Date and commit of a signoff run. The run's report lists the sha256 of each source it
    read; a tracked source whose hash differs from the file at HEAD is named as a local change.
    Build products (GDS, compiled logic) are made from the tracked sources and are not compared."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing: run `signoff run` first")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    inputs = json.loads(report.read_text()).get("inputs")
    if not inputs:
        raise DatasheetError(f"{report} lists no inputs, so its commit cannot be checked")
    changed = []
    for path, digest in sorted(inputs.items()):
        blob = subprocess.run(["git", "show", f"HEAD:{path}"], capture_output=True)
        if blob.returncode != 0:
            if path.startswith("build/"):
                continue
            changed.append(path)
        elif hashlib.sha256(blob.stdout).hexdigest() != digest:
            changed.append(path)
    text = f"`signoff run` of {date} on commit {commit or 'unknown'}"
    return text + (f" with local changes ({', '.join(changed)})" if changed else "")


def calibration_table(folder):
    lines = ["| Corner | Cycles from reset release to cal_done | Chosen code | Filter OTA gain at that code |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        found = run_figures(folder, "cal", corner, ["cycles", "code", "ota_gain"])
        lines.append(f"| {corner} | {found['cycles']:.0f} | {found['code']:.0f} ({int(found['code']):04b}) "
                     f"| {found['ota_gain']:.1f} |")
    return "\n".join(lines)


def model_table(folder):
    names = ["code", "ota_gain", "ripple_db", "atten_100_db", "atten_10k_db", "thd_dbc", "noise_uv", "dr_db",
             "gain_1k_db"]
    lines = ["| Corner | Code | OTA gain | Ripple (dB) | 100 Hz (dB) | 10 kHz (dB) | THD (dBc) "
             "| Output noise (uV rms) | Dynamic range (dB) | 1 kHz gain, 2 ms tone (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = run_figures(folder, "model", corner, names)
        lines.append(f"| {corner} | {found['code']:.0f} | {found['ota_gain']:.1f} | {found['ripple_db']:.3f} "
                     f"| {found['atten_100_db']:.1f} | {found['atten_10k_db']:.1f} | {found['thd_dbc']:.0f} "
                     f"| {found['noise_uv']:.0f} | {found['dr_db']:.1f} | {found['gain_1k_db']:.2f} |")
    return "\n".join(lines)


def open_items(path):
    """The pending list as a table: every row is a key, two or more spaces, and its reason."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = ["| Item | Reason |", "|---|---|"]
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: {line!r} has no reason")
        key, reason = parts
        lines.append(f"| {key} | {reason.strip()} |")
    if len(lines) == 2:
        return "Nothing is open."
    return "\n".join(lines)


def write(run_folders, doc, extra, pending="signoff/pending"):
    """extra holds the folders of the runs outside the sign-off: psrr, output_load and a list of overload runs."""
    doc = Path(doc)
    main_run, core_run = run_folders
    plots = {"response": plot_response, "trim": plot_trim, "calibration": plot_calibration, "output": plot_output}
    for name, plot in plots.items():
        plot(main_run, doc / f"datasheet_{name}.png")
    largest, load_table = output_load(extra["output_load"])
    if largest is None:
        load_limit = "none of the stepped loads keeps integrator 5 within 4 us of settling at every corner (signoff/pending)"
        load_text = ("The settling bench of integrator 5 misses 4 us at one corner even with the smallest load stepped, "
                     "so no load is given (signoff/pending):")
    else:
        load_limit = f"up to {1e12 * largest:g} pF with integrator 5 settling in 4 us (below)"
        load_text = (f"Integrator 5 settles to 0.01 % within 4 us at every corner with up to {1e12 * largest:g} pF "
                     "on vout:")
    text = TEMPLATE.format(
        run=run_name(main_run), core_run=run_name(core_run), results=results_table(run_folders),
        calibration=calibration_table(main_run), model=model_table(main_run), goal=goal_text(main_run),
        open_items=open_items(pending), output_window=output_window_text(main_run),
        supply=supply_tables(main_run), input=input_text(), output_resistive=output_resistive_text(main_run),
        load_limit=load_limit, load_text=load_text, output_load=load_table, supply_rejection=supply_rejection_text(extra["psrr"]),
        clip_v=f"{CLIP_V:g}", clipping=clipping_table(extra["overload"]), views=views_table(), area=area_text(core_run))
    (doc / "datasheet.md").write_text(text)


TEMPLATE = """\
# EMPAL datasheet

Generated by `make datasheet` (empal/datasheet.py) from the spec tables and run folders of {run} (signoff/empal.toml) and {core_run} (signoff/empal_core.toml). Edit the generator, not this file. The plots beside it are written by the same command.

EMPAL is a self-calibrating sixth-order switched-capacitor bandpass filter for the voice band of a telephony codec, on SKY130. It passes 300 to 3400 Hz at a 100 kHz clock from one 1.7 to 1.9 V supply. The filter is a two-phase leapfrog of the doubly terminated third-order 0.25 dB Chebyshev bandpass, built from gain- and offset-compensated integrators: Ki-89 integrators at the odd positions and Nagaraj-86 integrators at the even ones, sized with the A0 = 100 corrections of Radev, Ivanov and Stanchev, "Right-Direct (BI) Type Wide Bandpass SC Ladder Filter with Compensation for Finite Amplifier Gain and Offset Voltage" (section 3). Each OTA is a folded cascode whose gain of about 100 is set by a trimmed res_high_po load, and a start-up calibration chooses the trim code that all seven OTAs share.

## Block diagram

```
 clk, rst_n --> nonoverlap --> p1, p1d, p2, p2d (and complements) to every switch
                    |
                    v
               trim_search (RTL) <-- strongarm <-- preamp <-- replica ota + 1 Cu : 101 Cu divider
                    |                                               ^ vref, vcm
                    +-- trim[3:0] to the trim_load of all seven OTAs

 vin --> KI1 (V1) <--> NG2 (IL1)
           ^
           +----> NG4 (I2) <--> KI3 (VC2)
                     ^
                     +----> KI5 (V3) <--> NG6 (IL3)      vout = output of KI5 (load termination)

 bias (constant-gm with start-up) --> vbn, vbp, vcn, vcp to the seven OTAs and the preamp
```

## Pins

The names are those of the top-level subcircuit `empal` (cells/empal.spice).

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | the one analog supply |
| vcm | input | vdd/2 | signal ground and OTA load return, from a source of 100 ohm or less |
| vref | input | vcm + 0.25 V | calibration reference |
| clk | input | 100 kHz, CMOS | master clock: a 10 us period with high and low times of 4.5 to 5.5 us each (doc/logic.md). Each phase must leave the integrators their 4 us settling time and the nonoverlap gaps, so a shorter phase is not a legal clock for the filter even where the logic still works. |
| rst_n | input | CMOS | low holds the filter and the search in reset. It must stay low until vdd is inside 1.7 to 1.9 V with the clock running. Calibration starts nine clock cycles after its rise. A later low pulse recalibrates: the reset is asynchronous, and the logic bench shows a 20 ns pulse, its shortest, restarting the search and ending on the expected code. |
| vin | input | vcm +- 0.5 V | filter input, sampled by the input capacitor of integrator 1 at the end of p1d (below) |
| vout | output | vcm +- 0.25 V at 0.5 Vpp | output of integrator 5, read by the filter bench at the end of phase 2 (clk low). {output_window} It drives no resistive load (below). |
| t3, t2, t1, t0 | output | CMOS | the chosen trim code, t3 the MSB, for test |
| cal_done | output | CMOS | high once the search has ended |

![vout over the last two clock periods of the whole-filter run at each corner](datasheet_output.png)

## Operating conditions

| Item | Range |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| clock | 100 kHz, high and low times of 4.5 to 5.5 us |
| input swing | 1 Vpp for 0.5 Vpp output (the passband gain is -6 dB) |
| output load | 5 pF in every run; {load_limit} |
| source impedances in every run | vin 1 kohm, vcm and vref 100 ohm, clk 50 ohm with 5 ns edges |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).

## Calibration

After rst_n rises, trim_search waits nine clock cycles so that the bias has settled. Each of the four comparisons then takes two cycles, MSB first. In the first cycle the replica OTA is autozeroed while the divider's free plate sits at vref, and in the second the plate falls to vcm and the preamp's reference input rises to vref, so the preamp's input changes sign where the replica's gain over the 0.25 V step equals 102. The StrongARM decides at the end of that phase, and the search keeps the trial bit while the gain is below 102. cal_done rises 17 clock cycles after rst_n (the specification's limit is 40), the replica, preamp and comparator are then disabled and the integrators are released.

| Step | Cycles |
|---|---|
| wait after rst_n rises | 9 |
| four comparisons, two cycles each | 8 |
| cal_done | at the 17th rising clock edge |

From the cal bench of the same run:

{calibration}

![Trim code during calibration in the whole-filter run at each corner](datasheet_calibration.png)

![OTA gain against trim code at each corner (ota_codes bench)](datasheet_trim.png)

## Supply current

From the filter bench of the same run, at each corner. A pin's current is the current it delivers into the IP. The largest sample is the largest simulated current at the run's time points, which follows the clock edges.

{supply}

## Input and output

{input}

{output_resistive}

A capacitive load on vout slows integrator 5. `make output_load` steps it in the integrator's transfer-phase and hold-phase connections. {load_text}

{output_load}

{supply_rejection}

## Overload and clipping

A 1 Vpp input takes every integrator to about vcm +- 0.35 V, and the overload runs of doc/corners.md recover from a 0.5 ms, 1 Vpp burst without clipping. The runs below raise the burst until an integrator output leaves vcm +- {clip_v} V, then drop to the 200 mVpp tone for 2 ms (`make overload CORNER=... AMPLITUDE=...`). The error is against the ideal ladder fed with the same samples.

{clipping}

## Views and area

{views}

{area}

## Results

Every row of the specification and of the project, from the run named above. A source of "extracted core" means that the OTA, bias, trim_load and ng_switches were simulated from their extracted layouts (capacitance only) and the other cells from their schematics, "model" the error-and-noise model fitted to the OTA's runs at that corner, and "extracted layout" the drawn core alone. The Status column is signoff's verdict. signoff writes "met on the schematic" for a row whose runs held any cell from its schematic, which here is every run of the whole filter's benches, because the leaves not yet drawn are schematics, so the Source column says which cells were extracted instead. Rows marked stretch gate nothing.

{results}

{goal}

The model, at each corner (model bench of the same run):

{model}

The noise figures are estimates. ngspice has no periodic noise analysis, so the model adds kT/C of every switched capacitor to one sample of each OTA's input noise from .noise in each phase, weighted by that integrator's closed loop with its own feedback factor and load. The dynamic range is the 0.5 Vpp output over that in-band noise. Each model figure is the worst over the search's trim code and its two neighbours.

![Filter response at each corner: model, with the transistor-level 1 kHz gain of the 2 ms tone](datasheet_response.png)

## Layout

The drawn core is one OTA with its bias and trim_load, and the switches of one Nagaraj-86 integrator (doc/layout.md).

![The four drawn cells: ota, bias, trim_load, ng_switches](core_layout.png)

## Deviations from the specification

- The load termination is on the fifth integrator (a Ki-89), not the sixth. The prototype is of odd order, so both end tanks sit on integrators of one parity, and a damped sixth integrator would drop a transmission zero at DC.
- The ladder is the leapfrog member of the reference's family of decompositions, not the right-direct (BI) member. The right-direct form of this prototype closes a capacitive loop between two OTAs that take charge in the same phase, which cannot settle in a phase and ripples 0.87 dB at A = 92.
- There is no unswitched loop capacitor to split. The split-capacitor correction applies instead to the branches that sample a Ki-89 output in its hold phase.
- The switch set of the Ki-Temes Ki-89 circuit was not available. The ki89 cell reproduces the property the reference uses (its equation (4)), and the ki89 bench shows it on transistors.

## Open items

These are the rows of `signoff/pending` when the datasheet was written: figures not met yet, and misses of the project's own tests.

{open_items}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/empal")
    parser.add_argument("--core-run", default="build/signoff/empal_core")
    parser.add_argument("--psrr", default="build/psrr")
    parser.add_argument("--output-load", default="build/output_load")
    parser.add_argument("--overload", action="append", required=True, help="an overload run folder that clips")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    extra = {"psrr": args.psrr, "output_load": args.output_load, "overload": args.overload}
    try:
        write((args.run, args.core_run), args.doc, extra)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
