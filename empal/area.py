"""Area of the whole filter, estimated from the schematics and the drawn cells' areas."""

import math
import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet|res)\w*")
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


class AreaError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    defaults: dict
    lines: list = field(default_factory=list)


@dataclass
class Content:
    """What a cell holds below it: leaf instances, kit cells, devices (um2) and MIM plates (um2)."""
    leaves: Counter = field(default_factory=Counter)
    kit_cells: Counter = field(default_factory=Counter)
    devices: list = field(default_factory=list)
    plates: list = field(default_factory=list)


# NETLISTS

def statements(text):
    """Lines with comments dropped and continuation lines joined, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$|;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(words):
    """name=value pairs of a list of words, with spaces around '=' allowed."""
    text = " ".join(words)
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text))


def read_subckts(paths):
    found = {}
    for path in paths:
        current = None
        for line in statements(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                plain = [w for w in words[2:] if "=" not in w]
                current = Subckt(words[1], assignments(words[2 + len(plain):]))
                found[current.name] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current.lines.append(line)
    return found


def value(text, scope):
    """A SPICE number or {expression} in the scope of parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}, "sqrt": math.sqrt}, dict(scope)))
        except Exception as error:
            raise AreaError(f"cannot evaluate {text}: {error}") from None
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text)
    if not match:
        raise AreaError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def scope_of(subckt, given, outer):
    """Parameters inside one instance: the subcircuit's defaults, the instance's values
    and the subcircuit's own .param lines, in that order."""
    scope = dict(outer)
    for name, text in subckt.defaults.items():
        scope[name] = value(text, outer)
    for name, text in given.items():
        scope[name] = value(text, outer)
    for line in subckt.lines:
        if line.startswith(".param"):
            for name, text in assignments(line.split()[1:]).items():
                scope[name] = value(text, scope)
    return scope


# HIERARCHY

def content(subckts, name, leaves, scope=None):
    """Content of a cell. Leaf cells are counted, not opened; parents are opened."""
    if name not in subckts:
        raise AreaError(f"no subcircuit {name}")
    scope = scope_of(subckts[name], {}, {}) if scope is None else scope
    found = Content()
    for line in subckts[name].lines:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        cell = plain[-1]
        params = assignments(words[1 + len(plain):])
        local = {key: value(text, scope) for key, text in params.items()}
        if cell == MIM:
            found.plates.append(local["w"] * local["l"])
        elif DEVICE.fullmatch(cell):
            found.devices.append(local["w"] * local["l"])
        elif KIT_CELL.fullmatch(cell):
            found.kit_cells[cell] += 1
        elif cell in leaves:
            found.leaves[cell] += 1
        elif cell in subckts:
            inner = content(subckts, cell, leaves, scope_of(subckts[cell], params, scope))
            found.leaves.update(inner.leaves)
            found.kit_cells.update(inner.kit_cells)
            found.devices += inner.devices
            found.plates += inner.plates
        else:
            raise AreaError(f"{name}: unknown cell {cell}")
    return found


def kit_cell_areas(names, lef=None):
    """Area (um2) of each kit standard cell, from the kit's LEF."""
    lef = Path(lef or Path(os.environ.get("PDK_ROOT", "/nonexistent"), LEF))
    if not lef.is_file():
        raise AreaError(f"{lef} is missing")
    text = lef.read_text()
    areas = {}
    for name in names:
        match = re.search(rf"^MACRO {name}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.M | re.S)
        if not match:
            raise AreaError(f"{lef} has no size for {name}")
        areas[name] = float(match.group(1)) * float(match.group(2))
    return areas


# ESTIMATE

def layout_model(drawn, contents):
    """Area = a * device area + b * device count, fitted to the drawn cells."""
    names = sorted(drawn)
    if len(names) < 2:
        raise AreaError("two drawn cells at least are needed to fit the layout model")
    matrix = np.array([[sum(contents[n].devices), len(contents[n].devices)] for n in names])
    areas = np.array([drawn[n] for n in names])
    (slope, per_device), *_ = np.linalg.lstsq(matrix, areas, rcond=None)
    if slope <= 0 or per_device <= 0:
        raise AreaError(f"the drawn cells give no positive layout model ({slope:.3g}, {per_device:.3g})")
    return slope, per_device


def estimate(top, leaves, drawn, paths, plate_overhead, lef=None):
    """Rows of (cell, instances, area of one, whether drawn) and the plate area (um2)."""
    subckts = read_subckts(paths)
    whole = content(subckts, top, leaves)
    inside = {leaf: content(subckts, leaf, set()) for leaf in leaves}
    kit = kit_cell_areas(sorted(set(whole.kit_cells) | {c for v in inside.values() for c in v.kit_cells}), lef)
    slope, per_device = layout_model(drawn, inside)

    rows = []
    for leaf in sorted(whole.leaves):
        if leaf in drawn:
            one, kind = drawn[leaf], "drawn"
        else:
            part = inside[leaf]
            one = slope * sum(part.devices) + per_device * len(part.devices) + sum(part.plates) * plate_overhead \
                + sum(kit[c] * n for c, n in part.kit_cells.items())
            kind = "estimated"
        rows.append((leaf, whole.leaves[leaf], one, kind))
    loose = slope * sum(whole.devices) + per_device * len(whole.devices) + sum(kit[c] * n for c, n in whole.kit_cells.items())
    rows.append(("devices and kit cells of the parents", 1, loose, "estimated"))
    return rows, sum(whole.plates), (slope, per_device)
