"""The kernel's switch wiring against the rotation and cross-swap rule.

In slot t the ring phase is t mod 5 and S flips at each return to phase 0. Pair k is
in stage (t - k) mod 5: stage 0 samples an input, stages 1 to 3 share with Ch1 to Ch3
of one half, stage 4 is idle. Every capacitor keeps one half through a journey and
takes the other half in the next one.
"""

import os
import re

import pytest

KERNEL = os.path.join(os.path.dirname(__file__), "..", "spice", "kernel.spice")
INPUTS = {"vinp": ("p", 0), "vinn": ("n", 0)}
HISTORY = {f"ch{j}{half}": (half, j) for j in (1, 2, 3) for half in "pn"}
ROTATING = [f"r{cap}{k}" for k in range(5) for cap in "ab"]


def kernel_switches(path=KERNEL):
    """(rotating node, other node, gate net) for every rotating switch of the kernel."""
    with open(path) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt kernel .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    switches = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or fields[-1] not in ("sample_tg", "share_tg"):
            continue
        a, b, gate, gate_b = fields[1:5]
        if gate_b != gate + "_b":
            raise AssertionError(f"{fields[0]}: complement {gate_b} does not pair with {gate}")
        if a in ROTATING or b in ROTATING:
            rotating, other = (a, b) if a in ROTATING else (b, a)
            switches.append((rotating, other, gate))
    return switches


def connections(switches, slot):
    ring = slot % 5
    journey_bit = 1 - (slot // 5) % 2
    active = f"p{ring}s{journey_bit}"
    return [(rotating, other) for rotating, other, gate in switches if gate == active]


def test_every_rotating_capacitor_has_eight_switches():
    switches = kernel_switches()
    for node in ROTATING:
        assert sum(1 for rotating, _, _ in switches if rotating == node) == 8, node


def test_each_node_meets_one_capacitor_per_slot():
    switches = kernel_switches()
    for slot in range(20):
        linked = connections(switches, slot)
        for node in list(INPUTS) + list(HISTORY):
            assert sum(1 for _, other in linked if other == node) == 1, (slot, node)
        for node in ROTATING:
            assert sum(1 for rotating, _ in linked if rotating == node) <= 1, (slot, node)


def test_stages_follow_the_rotation():
    switches = kernel_switches()
    for slot in range(20):
        linked = dict(connections(switches, slot))
        for k in range(5):
            stage = (slot - k) % 5
            for cap in "ab":
                node = f"r{cap}{k}"
                if stage == 4:
                    assert node not in linked, (slot, node)
                elif stage == 0:
                    assert linked[node] in INPUTS, (slot, node)
                else:
                    assert HISTORY[linked[node]][1] == stage, (slot, node)


def test_capacitors_cross_halves_every_journey():
    switches = kernel_switches()
    for k in range(5):
        for cap in "ab":
            node = f"r{cap}{k}"
            halves = []
            for journey in range(4):
                seen = set()
                for stage in range(4):
                    other = dict(connections(switches, k + 5 * journey + stage))[node]
                    seen.add((INPUTS.get(other) or HISTORY[other])[0])
                assert len(seen) == 1, (node, journey, seen)
                halves.append(seen.pop())
            assert all(a != b for a, b in zip(halves, halves[1:])), (node, halves)


def test_a_mislabelled_complement_fails(tmp_path):
    path = tmp_path / "kernel.spice"
    with open(KERNEL) as handle:
        text = handle.read()
    path.write_text(text.replace("Xsa0p vinp ra0 p0s1 p0s1_b", "Xsa0p vinp ra0 p0s1 p0s0_b"))
    assert path.read_text() != text
    with pytest.raises(AssertionError):
        kernel_switches(str(path))
