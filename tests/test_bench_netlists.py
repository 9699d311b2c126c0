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


def bench_netlist(deck, text=None):
    lines = joined_lines((ROOT / "benches" / deck).read_text() if text is None else text)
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


def differences(bench, top):
    return {name for name in set(bench) | set(top) if bench.get(name) != top.get(name)}


# Slips written into a copy of a deck: the element moved, the line edited and its edit
SLIPS = [
    ("XEA", r"^(XEA VIN 0 VREF) FB (\S+) ", r"\1 \2 FB "),
    ("XCORE", r"^\+ T3 T2 T1 T0 TB3 TB2 TB1 TB0", "+ T2 T3 T1 T0 TB3 TB2 TB1 TB0"),
    ("CW_FB", r"^(CW_FB FB 0) 30f", r"\1 40f"),
    ("XBUFFER", r"^(XBUFFER VIN 0 EAOUT PGATE) IB_BUF ", r"\1 IB_EA "),
]


@pytest.mark.parametrize("deck", sorted(OPENED))
@pytest.mark.parametrize("name, pattern, replacement", SLIPS)
def test_a_moved_wire_in_the_deck_is_seen(deck, name, pattern, replacement):
    text, count = re.subn(pattern, replacement, (ROOT / "benches" / deck).read_text(), flags=re.MULTILINE)
    assert count == 1, f"benches/{deck} no longer holds the line that the slip edits"
    assert differences(bench_netlist(deck, text), top_netlist()) == {name}
