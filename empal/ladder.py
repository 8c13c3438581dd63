"""The EMPAL ladder as a switched-capacitor network, and its charge-conservation model."""

from dataclasses import dataclass, field, replace

import numpy as np

from . import scnet


@dataclass
class Branch:
    name: str
    value: float          # capacitance in units of Cu
    target: int           # integrator whose summing node takes the charge
    source: object        # integrator index, or "vin"
    kind: str             # "D": sampled in the target's transfer phase, "L": in the other phase


@dataclass
class Integrator:
    name: str
    cint: float
    chold: float
    transfer: int = 2     # phase in which its summing node takes charge
    branches: list = field(default_factory=list)


@dataclass
class Ladder:
    integrators: list
    output: int
    output_phase: int = 2

    @property
    def size(self):
        return len(self.integrators)

    def branches(self):
        for integrator in self.integrators:
            yield from integrator.branches

    def with_values(self, values):
        """Copy with capacitor values replaced by name (missing names keep theirs)."""
        integrators = []
        for old in self.integrators:
            branches = [replace(b, value=values.get(b.name, b.value)) for b in old.branches]
            cint = values.get(old.name, old.cint)
            # a Ki-89 hold capacitor follows its integrating capacitor
            chold = cint if old.chold == old.cint else old.chold
            integrators.append(replace(old, cint=cint, chold=chold, branches=branches))
        return replace(self, integrators=integrators)


def _other(phase):
    return 1 if phase == 2 else 2


def _source_node(branch):
    return scnet.INPUT if branch.source == "vin" else f"o{branch.source}"


def network(ladder, style="goc"):
    """Two-phase network of the ladder with GOC or conventional integrators."""
    net = scnet.Network()
    for i, integ in enumerate(ladder.integrators):
        x, y, ci, out = f"x{i}", f"y{i}", f"ci{i}", f"o{i}"
        t, h = integ.transfer, _other(integ.transfer)
        net.ota(scnet.GROUND, x, out)

        # INTEGRATOR CORE
        if style == "goc":
            # c_int holds the output from x, then moves onto the error-corrected node y
            net.cap(ci, out, integ.cint)
            net.cap(x, y, integ.chold)
            net.switch(ci, x, [h])
            net.switch(ci, y, [t])
            net.switch(y, scnet.GROUND, [h])
        elif style == "conventional":
            net.cap(x, out, integ.cint)
            net.switch(y, x, [t])
            net.switch(y, scnet.GROUND, [h])
        else:
            raise ValueError(f"unknown integrator style {style}")

        # INPUT BRANCHES
        names = {b.name for b in integ.branches}
        for b in integ.branches:
            # the split loop pair of the GOC ladder is one unswitched capacitor in the conventional
            if style == "conventional" and b.name.endswith("b") and b.name[:-1] in names:
                continue
            if style == "conventional" and b.name + "b" in names:
                net.cap(_source_node(b), x, b.value)
                continue
            left = f"l_{b.name}"
            net.cap(left, y, b.value)
            sample = t if b.kind == "D" else h
            net.switch(left, _source_node(b), [sample])
            net.switch(left, scnet.GROUND, [_other(sample)])
    return net


def _solved(ladder, gain, style):
    net = network(ladder, style)
    E, F, g, H, maps = scnet.matrices(net, gain)
    return E, F, g, H, maps


def _out_column(ladder, maps, phase=None, node=None):
    phase = ladder.output_phase if phase is None else phase
    node = f"o{ladder.output}" if node is None else node
    return scnet.column_of(maps, node, phase)


def offset_weights(ladder, gain, style="goc", phase=None):
    """Steady output per volt of each OTA's input offset."""
    E, F, g, H, maps = _solved(ladder, gain, style)
    solution = np.linalg.solve(E - F, H)
    return solution[_out_column(ladder, maps, phase)]


def response(ladder, freqs, fs, gain=np.inf, style="goc", phase=None, node=None):
    """Output per volt of input, the input held for a whole period."""
    E, F, g, H, maps = _solved(ladder, gain, style)
    column = _out_column(ladder, maps, phase, node)
    z = np.exp(2j * np.pi * np.asarray(freqs, float) / fs)
    return np.array([np.linalg.solve(E - F / zk, g)[column] for zk in z])


def simulate(ladder, vin, gain=np.inf, vos=None, style="goc", phase=None, remainder=None):
    """Output samples for input samples vin (one a period), from rest.

    remainder, one function for all OTAs or one each, gives the input error of an OTA
    beyond output/gain as a function of its output, so that the input error is
    output/gain + remainder(output), solved by Newton's method on the OTA outputs.
    """
    E, F, g, H, maps = _solved(ladder, gain, style)
    vos = np.zeros(ladder.size) if vos is None else np.asarray(vos, float)
    step = np.linalg.solve(E, F)
    drive = np.linalg.solve(E, g)
    bias = np.linalg.solve(E, H @ vos)
    column = _out_column(ladder, maps, phase)
    w = np.zeros(E.shape[0])
    out = np.empty(len(vin))
    if remainder is None:
        for k, u in enumerate(vin):
            w = step @ w + drive * u + bias
            out[k] = w[column]
        return out

    # OTA output rows of both phases, with the remainder of the OTA that drives each
    rows = np.array([scnet.column_of(maps, f"o{j}", p) for j in range(ladder.size) for p in (1, 2)])
    if isinstance(remainder, (list, tuple)):
        if len(remainder) != ladder.size:
            raise ValueError(f"{ladder.size} remainder functions are needed")
        owners = [remainder[j] for j in range(ladder.size) for _ in (1, 2)]

        def curve(v):
            return np.array([f(x) for f, x in zip(owners, v)])
    else:
        # one function for all OTAs takes the whole vector at once
        def curve(v):
            return np.broadcast_to(np.asarray(remainder(v), float), v.shape)

    correction = np.linalg.inv(E)[:, rows]
    coupling = correction[rows]
    identity = np.eye(len(rows))
    step_v = 1e-6
    for k, u in enumerate(vin):
        linear = step @ w + drive * u + bias
        # Newton on the OTA outputs alone: v = linear_rows - coupling r(v)
        v = linear[rows].copy()
        for _ in range(50):
            residual = v - linear[rows] + coupling @ curve(v)
            slope = (curve(v + step_v) - curve(v - step_v)) / (2 * step_v)
            change = np.linalg.solve(identity + coupling * slope, residual)
            v -= change
            if np.max(np.abs(change)) < 1e-13:
                break
        else:
            raise ArithmeticError("the OTA transfer curve did not converge in a period")
        w = linear - correction @ curve(v)
        out[k] = w[column]
    return out


def pole_radius(ladder, gain=np.inf, style="goc"):
    """Largest pole magnitude of the period-to-period state update; 1 or more is unstable."""
    E, F, g, H, maps = _solved(ladder, gain, style)
    return float(np.max(np.abs(np.linalg.eigvals(np.linalg.solve(E, F)))))


def transfer(ladder, freqs, fs, inputs, gain=np.inf):
    """Output per unit of each input, once a period, at each frequency (rows).

    inputs names what enters: ("charge", i) is charge (Cu V) into the summing node of
    integrator i at the start of its transfer phase, ("offset", j, p) an input voltage
    of OTA j during phase p alone.
    """
    E, F, g, H, maps = _solved(ladder, gain, "goc")
    net = network(ladder, "goc")
    columns = []
    for item in inputs:
        if item[0] == "charge":
            i = item[1]
            columns.append(scnet.charge_inputs(net, maps, [(f"ci{i}", ladder.integrators[i].transfer)])[:, 0])
        elif item[0] == "offset":
            j, rows = item[1], scnet.phase_columns(maps, item[2])
            column = np.zeros(E.shape[0])
            column[rows] = H[rows, j]
            columns.append(column)
        else:
            raise ValueError(f"unknown input {item!r}")
    B = np.column_stack(columns)
    out = _out_column(ladder, maps)
    z = np.exp(2j * np.pi * np.asarray(freqs, float) / fs)
    return np.array([np.linalg.solve(E - F / zk, B)[out] for zk in z])


def charge_weights(ladder, gain):
    """Steady output (V) per charge (Cu V) entering each summing node once a period, at the
    start of its transfer phase."""
    E, F, g, H, maps = _solved(ladder, gain, "goc")
    net = network(ladder, "goc")
    injections = [(f"ci{i}", integ.transfer) for i, integ in enumerate(ladder.integrators)]
    Q = scnet.charge_inputs(net, maps, injections)
    solution = np.linalg.solve(E - F, Q)
    return solution[_out_column(ladder, maps)]
