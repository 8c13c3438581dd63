"""Charge conservation of a two-phase switched-capacitor network with finite-gain OTAs."""

from dataclasses import dataclass, field

import numpy as np

GROUND = "0"
INPUT = "vin"


@dataclass
class Network:
    caps: list = field(default_factory=list)        # (a, b, value)
    switches: list = field(default_factory=list)    # (a, b, phases)
    otas: list = field(default_factory=list)        # (inp, inn, out)

    def cap(self, a, b, value):
        self.caps.append((a, b, value))

    def switch(self, a, b, phases):
        self.switches.append((a, b, tuple(phases)))

    def ota(self, inp, inn, out):
        self.otas.append((inp, inn, out))

    def nodes(self):
        names = {GROUND, INPUT}
        for a, b, _ in self.caps + self.switches:
            names.update((a, b))
        for triple in self.otas:
            names.update(triple)
        return sorted(names)


def groups(network, phase):
    """Group index of every node with the switches of one phase closed, and the group count."""
    parent = {n: n for n in network.nodes()}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b, phases in network.switches:
        if phase in phases:
            parent[find(a)] = find(b)
    roots = sorted({find(n) for n in parent})
    index = {r: k for k, r in enumerate(roots)}
    return {n: index[find(n)] for n in parent}, len(roots)


def matrices(network, gain):
    """E, F, g, H with E w(n) = F w(n-1) + g vin(n) + H vos; w holds the group voltages of
    phase 1 then phase 2 of period n. Also returns the node-to-column maps of both phases.
    gain is one OTA gain for all, or one for each OTA in the order they were added."""
    maps, sizes = zip(*(groups(network, p) for p in (1, 2)))
    offset = (0, sizes[0])
    width = sizes[0] + sizes[1]
    E = np.zeros((width, width))
    F = np.zeros((width, width))
    g = np.zeros(width)
    H = np.zeros((width, len(network.otas)))
    inverse = inverse_gains(gain, len(network.otas))

    def column(node, phase):
        return offset[phase - 1] + maps[phase - 1][node]

    for phase in (1, 2):
        nodes_of = {}
        for node, k in maps[phase - 1].items():
            nodes_of.setdefault(k, []).append(node)
        for k, members in nodes_of.items():
            row = offset[phase - 1] + k
            if GROUND in members and INPUT in members:
                raise ValueError("the input is switched onto ground")
            if GROUND in members:
                E[row, row] = 1.0
                continue
            if INPUT in members:
                E[row, row] = 1.0
                g[row] = 1.0
                continue
            driven = [j for j, (_, _, out) in enumerate(network.otas) if out in members]
            if len(driven) > 1:
                raise ValueError("two OTA outputs are shorted together")
            if driven:
                j = driven[0]
                inp, inn, _ = network.otas[j]
                # inv * V = vin+ + vos - vin-
                E[row, row] += inverse[j]
                E[row, column(inp, phase)] -= 1.0
                E[row, column(inn, phase)] += 1.0
                H[row, j] = 1.0
                continue

            # floating group: plate charges at the end of this phase equal those at the end
            # of the previous phase (phase 2 of the last period for phase 1)
            previous = 2 if phase == 1 else 1
            target = F if phase == 1 else E
            sign = 1.0 if phase == 1 else -1.0
            total = 0.0
            for a, b, value in network.caps:
                for plate, other in ((a, b), (b, a)):
                    if plate not in members:
                        continue
                    total += value
                    E[row, column(plate, phase)] += value
                    E[row, column(other, phase)] -= value
                    target[row, column(plate, previous)] += sign * value
                    target[row, column(other, previous)] -= sign * value
            if total == 0.0:
                E[row, :] = 0.0
                F[row, :] = 0.0
                E[row, row] = 1.0
    return E, F, g, H, maps


def inverse_gains(gain, count):
    """1/A for each OTA, from one gain for all or one gain each (inf for an ideal OTA)."""
    gains = np.broadcast_to(np.asarray(gain, float), (count,))
    if np.any(gains <= 0) or np.any(np.isnan(gains)):
        raise ValueError("OTA gains must be positive")
    return np.where(np.isinf(gains), 0.0, 1.0 / gains)


def phase_columns(maps, phase):
    """The slice of w that holds the group voltages of one phase."""
    first = 0 if phase == 1 else max(maps[0].values()) + 1
    return slice(first, first + max(maps[phase - 1].values()) + 1)


def column_of(maps, node, phase):
    return phase_columns(maps, phase).start + maps[phase - 1][node]


def charge_inputs(network, maps, injections):
    """Matrix Q so that E w(n) = F w(n-1) + g vin + H vos + Q q, where q holds charges
    entering the floating group of each (node, phase) of injections once a period."""
    outputs = {out for _, _, out in network.otas}
    Q = np.zeros((max(maps[0].values()) + max(maps[1].values()) + 2, len(injections)))
    for k, (node, phase) in enumerate(injections):
        group = maps[phase - 1][node]
        members = {n for n, g in maps[phase - 1].items() if g == group}
        if members & ({GROUND, INPUT} | outputs):
            raise ValueError(f"{node} is driven in phase {phase}, so it holds no injected charge")
        Q[column_of(maps, node, phase), k] = 1.0
    return Q
