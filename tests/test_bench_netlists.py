import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Nets that a bench opens with a probe or an ammeter, mapped back to the net of spice/ldo.spice
OPENED = {
    "loop.sp": {"VFB": "VOUT", "PGATE_PASS": "PGATE"},
    "accuracy.sp": {"VFB_CORE": "VOUT", "VTOP_CORE": "VTOP"},
}


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s;|\$ ", line)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def elements(lines, rename):
    """Instances and wire loads as (name, nodes), with the ground written as VSS."""
    found = {}
    for line in lines:
        words = line.split()
        name = words[0].upper()
        if name[0] == "X":
            nodes = [rename(word) for word in words[1:]]
        elif name.startswith("CW_"):
            nodes = [rename(word) for word in words[1:3]] + [words[3].lower()]
        else:
            continue
        found[name] = tuple(nodes)
    return found


def top_netlist():
    lines = joined_lines((ROOT / "spice/ldo.spice").read_text())
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt ldo "))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return elements(lines[start + 1:end], lambda node: node.upper())


def bench_netlist(deck):
    lines = joined_lines((ROOT / "benches" / deck).read_text())
    cut = next(i for i, line in enumerate(lines) if line.lower().startswith(".control"))
    opened = OPENED[deck]

    def rename(node):
        node = node.upper()
        node = "VSS" if node in ("0", "GND") else node
        return opened.get(node, node)

    return elements(lines[:cut], rename)


@pytest.mark.parametrize("deck", sorted(OPENED))
def test_bench_wires_the_leaves_as_the_top_netlist(deck):
    assert bench_netlist(deck) == top_netlist()


@pytest.mark.parametrize("deck", sorted(OPENED))
def test_a_moved_wire_is_seen(deck):
    bench = bench_netlist(deck)
    name = "XEA"
    nodes = list(bench[name])
    nodes[3], nodes[4] = nodes[4], nodes[3]
    bench[name] = tuple(nodes)
    assert bench != top_netlist()
