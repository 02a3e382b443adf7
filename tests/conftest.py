"""Shared test fixtures"""

import os
import shutil
from pathlib import Path

import pytest

from atoll import kit
from atoll.layout import template

KIT = "ihp-sg13g2"


@pytest.fixture(scope="session")
def tech():
    return template.make()


@pytest.fixture
def fake_pdk(tmp_path):
    """A kit folder under tmp_path with the real layer map, technology LEF and extraction rules and no rule file."""
    real = Path(os.environ["PDK_ROOT"]) / KIT
    root = tmp_path / "pdk"
    for key in ("layers", "tech_lef", "extraction"):
        target = root / KIT / kit.KITS[KIT][key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / kit.KITS[KIT][key], target)
    rules = root / KIT / kit.KITS[KIT]["rules"]
    rules.parent.mkdir(parents=True, exist_ok=True)
    return root, rules


def pieces(routing, net, tracks):
    """Connected pieces of one routed net, the rail counted as one piece of metal."""
    parts = routing.nets[net]
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    # Collect the used nodes
    for c, k in parts["m1"]:
        parent["m1", c, k] = ("m1", c, k)
    for c, k in parts["m2"]:
        parent["m2", c, k] = ("m2", c, k)

    # Join along wires, vias and the rail
    for a, b in parts["m1_edges"]:
        join(("m1", *a), ("m1", *b))
    for a, b in parts["m2_edges"]:
        join(("m2", *a), ("m2", *b))
    for c, k in parts["vias"]:
        join(("m1", c, k), ("m2", c, k))
    rail = {"VSS": 0, "VDD": tracks}.get(net)
    if rail is not None:
        on_rail = [node for node in parent if node[0] == "m1" and node[2] == rail]
        for node in on_rail[1:]:
            join(node, on_rail[0])
    return len({find(node) for node in parent})


@pytest.fixture(scope="session")
def count_pieces():
    return pieces
