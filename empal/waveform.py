"""Readers for ngspice output files."""

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def deck_params(path, names):
    """Numeric .param values of a deck, by name. As in ngspice, the last .param of a name
    wins, so a value that signoff appends for --at overrides the deck's default."""
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)\b", line[6:]):
            if key.lower() in names:
                found[key.lower()] = float(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise WaveformError(f"{path} sets no {', '.join(missing)}")
    return found


def read_tone_run(folder, stimulus, columns, data="filter.dat", periods=2):
    """The stimulus parameters and the wrdata columns of a whole-filter run in folder,
    which must reach the given number of periods of its tone."""
    folder = Path(folder)
    params = deck_params(folder / "run.sp", stimulus)
    wave = read_wrdata(folder / data)
    for name in columns:
        if name not in wave:
            raise KeyError(f"{data} has no column {name}")
    if periods and wave["time"][-1] < params["tone_start"] + periods / params["tone_freq"]:
        raise ValueError(f"the run ends before {periods} tone periods")
    return params, wave
