"""Reads the ladder's capacitors and switch phases from its SPICE subcircuit."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .ladder import Branch, Integrator, Ladder

MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(ValueError):
    pass


def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _subckt(lines, name):
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise NetlistError(f"no subcircuit {name}")


def _params(body):
    params = {}
    for line in body:
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line[6:]):
                params[key.lower()] = float(value)
    return params


def _param_name(expression, params):
    names = [word for word in re.findall(r"[a-z_]\w*", expression.lower()) if word in params]
    names = [word for word in names if word not in ("cu", "cmim", "dw")]
    if len(names) != 1:
        raise NetlistError(f"cannot tell the capacitor of {expression!r}")
    return names[0]


def read_ladder(path="cells/ladder.spice", output_phase=2):
    """Ladder object of the subcircuit `ladder` in a SPICE file."""
    text = Path(path).read_text()
    body = _subckt(_statements(text), "ladder")
    params = _params(body)
    integrators, outputs, ynodes = [], {}, {}
    caps, gates = [], []
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            continue
        lower = [w.lower() for w in words]
        if "nagaraj86" in lower or "ki89" in lower:
            cell = lower.index("nagaraj86" if "nagaraj86" in lower else "ki89")
            match = re.search(r"cint\s*=\s*\{([^}]*)\}", line, re.I)
            if not match:
                raise NetlistError(f"integrator without cint: {line}")
            name = _param_name(match.group(1), params)
            hold = re.search(r"chold\s*=\s*\{([^}]*)\}", line, re.I)
            chold = 1.0
            if lower[cell] == "ki89":
                if hold:
                    raise NetlistError(f"a Ki-89 integrator takes no chold: {line}")
                chold = params[name]
            elif hold:
                words_in = re.findall(r"[a-z_]\w*", hold.group(1).lower())
                chold = params[_param_name(hold.group(1), params)] if set(words_in) - {"cu"} else 1.0
            phases = lower[4:8]
            if phases == ["p1", "p1b", "p2", "p2b"]:
                transfer = 2
            elif phases == ["p2", "p2b", "p1", "p1b"]:
                transfer = 1
            else:
                raise NetlistError(f"integrator phases {phases}: {line}")
            index = len(integrators)
            integrators.append(Integrator(name, params[name], chold, transfer))
            ynodes[lower[1]] = index
            outputs[lower[2]] = index
            if cell < 3:
                raise NetlistError(f"integrator line too short: {line}")
        elif MIM in lower:
            width = re.search(r"\bw\s*=\s*\{([^}]*)\}", line, re.I)
            if not width:
                raise NetlistError(f"capacitor without a sized width: {line}")
            caps.append((_param_name(width.group(1), params), lower[1], lower[2]))
        elif lower[-1] == "tgate" and len(lower) == 8:
            gates.append(lower[1:7])
    if not integrators:
        raise NetlistError("no integrator found")
    for name, top, left in caps:
        if top not in ynodes:
            raise NetlistError(f"capacitor {name} does not reach a summing node")
        to_source = [g for g in gates if g[1] == left and g[0] != "vcm"]
        to_vcm = [g for g in gates if g[1] == left and g[0] == "vcm"]
        if len(to_source) != 1 or len(to_vcm) != 1:
            raise NetlistError(f"capacitor {name} needs one source switch and one vcm switch")
        source, phase = to_source[0][0], to_source[0][2]
        sample = {"p2d": 2, "p1d": 1}.get(phase)
        if sample is None or to_vcm[0][2] == phase:
            raise NetlistError(f"capacitor {name}: switch phases {phase}, {to_vcm[0][2]}")
        if source != "vin" and source not in outputs:
            raise NetlistError(f"capacitor {name}: unknown source {source}")
        target = ynodes[top]
        kind = "D" if sample == integrators[target].transfer else "L"
        integrators[target].branches.append(
            Branch(name, params[name], target, "vin" if source == "vin" else outputs[source], kind))
    if "vout" not in outputs:
        raise NetlistError("no integrator drives vout")
    return Ladder(integrators, outputs["vout"], output_phase)


# PLATES AND WIRE ESTIMATES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Plates:
    cu: float                   # ladder unit capacitor (F)
    branch: tuple               # design (cmim F/um2, dw um) of the ladder's branch plates
    core: tuple                 # the same for C_int and C_h in the integrator cell
    compensation_um: float      # side of the integrator's output compensation plate
    out_wire: list              # F, at each integrator's output
    y_wire: list                # F, at each summing node
    x_wire: float               # F, at the OTA's inverting input, in the cell
    ci_wire: float              # F, at the C_int plate that the switches move, in the cell

    def side(self, value_cu, design):
        """Drawn side (um) of a square plate sized for value_cu units by a design (cmim, dw)."""
        cmim, dw = design
        return math.sqrt(value_cu * self.cu / cmim) - dw


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _plate_design(params, where):
    missing = [name for name in ("cmim", "dw") if name not in params]
    if missing:
        raise NetlistError(f"{where} sets no {', '.join(missing)}")
    return params["cmim"], params["dw"]


def _wires(body):
    """Plain capacitors to vss, by node."""
    wires = {}
    for line in body:
        words = line.lower().split()
        if words[0].startswith("c") and len(words) == 4 and words[2] == "vss":
            wires[words[1]] = wires.get(words[1], 0.0) + spice_number(words[3])
    return wires


def read_plates(path="cells/ladder.spice", cell="nagaraj86.spice"):
    """Plate designs, compensation plate and wire estimates of the ladder and its integrator
    cell, which lies beside it; integrators in the order of read_ladder."""
    path = Path(path)
    body = _subckt(_statements(path.read_text()), "ladder")
    params = _params(body)
    if "cu" not in params:
        raise NetlistError(f"{path} sets no cu")
    cell_body = _subckt(_statements((path.parent / cell).read_text()), "nagaraj86")
    cell_params = _params(cell_body)

    wires = _wires(body)
    out_wire, y_wire = [], []
    for line in body:
        lower = line.lower().split()
        if "nagaraj86" in lower or "ki89" in lower:
            y_wire.append(wires.get(lower[1], 0.0))
            out_wire.append(wires.get(lower[2], 0.0))

    compensation = None
    for line in cell_body:
        lower = line.lower().split()
        if MIM in lower and lower[1:3] == ["out", "vss"]:
            sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+)", line.lower()))
            if set(sizes) != {"w", "l"} or sizes["w"] != sizes["l"]:
                raise NetlistError(f"the compensation plate is not a sized square: {line}")
            compensation = float(sizes["w"])
    if compensation is None:
        raise NetlistError(f"no compensation plate from out to vss in {cell}")
    # a drawn cell loses its wire estimates, so a node without one carries none
    cell_wires = _wires(cell_body)
    return Plates(params["cu"], _plate_design(params, path.name), _plate_design(cell_params, cell),
                  compensation, out_wire, y_wire, cell_wires.get("x", 0.0), cell_wires.get("ci", 0.0))
