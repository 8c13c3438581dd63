import re
from pathlib import Path

import pytest

from empal.netlist import read_ladder
from empal.waveform import deck_params

ROOT = Path(__file__).resolve().parent.parent
LOOPS = ROOT / "benches" / "integrator_loops.inc"
LADDER = ROOT / "cells" / "ladder.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def statements(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt(path, name):
    body, inside = [], False
    for line in statements(path):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0] == ".ends":
            return body
        elif inside:
            body.append(words)
    raise AssertionError(f"{path.name} has no subcircuit {name}")


def branches(body, own_node):
    """Capacitors of a body by name: top plate, far plate, source node and the phases
    of its source switch and its vcm switch."""
    found = {}
    for words in body:
        if MIM in words:
            name = words[0][1:]
            found[name] = {"top": words[1], "far": words[2]}
    for words in body:
        if words[-1] != "tgate":
            continue
        for item in found.values():
            if words[2] == item["far"]:
                key = "vcm_phase" if words[1] == "vcm" else "source_phase"
                item[key] = words[3].rstrip("d")
                if words[1] != "vcm":
                    item["source"] = words[1]
    return {name: item for name, item in found.items() if item["top"] in own_node}


def ladder_integrators():
    """Name, cell, phase pins, summing node and output of each integrator of the ladder."""
    rows = []
    for words in subckt(LADDER, "ladder"):
        for cell in ("ki89", "nagaraj86"):
            if cell in words:
                rows.append((cell, words[4:8], words[1], words[2]))
    return rows


def test_capacitors_are_the_ladders():
    ladder = read_ladder(LADDER)
    names = [i.name for i in ladder.integrators] + [b.name for b in ladder.branches()]
    values = deck_params(LOOPS, names)
    for integrator in ladder.integrators:
        assert values[integrator.name] == pytest.approx(integrator.cint, rel=1e-6)
    for branch in ladder.branches():
        assert values[branch.name] == pytest.approx(branch.value, rel=1e-6)


def test_plates_follow_the_ladders_formula():
    assert deck_params(LOOPS, ["cu", "cmim", "dw"]) == deck_params(LADDER, ["cu", "cmim", "dw"])
    text = LOOPS.read_text()
    assert ".func side(c) {sqrt(c*cu/cmim)-dw}" in text
    for line in statements(LOOPS):
        if MIM in line:
            assert re.search(r"w=\{side\((\w+)\)\} l=\{side\(\1\)\}", line), line


def test_each_integrator_carries_its_ladder_branches():
    ladder = read_ladder(LADDER)
    cells = ladder_integrators()
    outputs = {row[3]: k for k, row in enumerate(cells)}
    ladder_body = subckt(LADDER, "ladder")
    for k, integrator in enumerate(ladder.integrators):
        body = subckt(LOOPS, f"integrator{k + 1}")
        cell, pins, y_node, out_node = cells[k]

        # CELL AND PHASE PINS
        instance = [words for words in body if words[0] == "xi"]
        assert len(instance) == 1
        assert ("ki89" if cell == "ki89" else "nagaraj86_probe") in instance[0]
        assert instance[0][4:8] == pins

        # OWN BRANCHES ON Y
        in_ladder = branches(ladder_body, {y_node})
        in_bench = branches(body, {"y"})
        assert set(in_bench) == {b.name for b in integrator.branches}
        for name, item in in_bench.items():
            assert item["source_phase"] == in_ladder[name]["source_phase"]
            assert item["vcm_phase"] == in_ladder[name]["vcm_phase"]
            expected = "out" if in_ladder[name]["source"] == out_node else "mid"
            assert item["source"] == expected

        # BRANCHES THAT SAMPLE THE OUTPUT
        readers = {b.name for b in ladder.branches() if b.source == k and b.target != k}
        sampling = branches(body, {"vcm"})
        assert set(sampling) == readers
        every = branches(ladder_body, {row[2] for row in cells})
        for name, item in sampling.items():
            assert item["source"] == "out"
            assert outputs[every[name]["source"]] == k
            assert item["source_phase"] == every[name]["source_phase"]
            assert item["vcm_phase"] == every[name]["vcm_phase"]


def test_every_loop_holds_one_phase():
    loops = {}
    for line in statements(LOOPS):
        words = line.lower().split()
        if re.fullmatch(r"xi\d_(hold|transfer)", words[0]):
            loops[words[0]] = words[1:]
    assert len(loops) == 12
    cells = ladder_integrators()
    for k, (cell, pins, _, _) in enumerate(cells):
        hold_phase = pins[0]
        for kind in ("hold", "transfer"):
            mid, p1, p1b, p2, p2b, vdd, vss, name = loops[f"xi{k + 1}_{kind}"]
            assert name == f"integrator{k + 1}"
            assert (p1, p1b) in (("vdd", "0"), ("0", "vdd")) and (p2, p2b) in (("vdd", "0"), ("0", "vdd"))
            asserted = "p1" if p1 == "vdd" else "p2"
            assert p1 != p2
            assert (asserted == hold_phase) == (kind == "hold")


def test_cell_gate_reaches_x_through_the_probe_alone():
    body = subckt(ROOT / "cells" / "nagaraj86.spice", "nagaraj86")
    amplifier = [words for words in body if words[-1] == "ota"]
    assert len(amplifier) == 1
    gate = amplifier[0][2]
    assert gate != "x"
    touching = [words for words in body if gate in words[1:-1]]
    assert len(touching) == 2
    probe = [words for words in touching if words[0].startswith("v")]
    assert probe == [["vloop", gate, "x", "0"]]
