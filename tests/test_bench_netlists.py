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


# METER COPIES
# Benches read a detector's or a unit's current from nominal copies of its devices outside the
# regulator. Each copy must keep the size of the device that it stands for.

SIZE = re.compile(r"\b(W|L|nf|m)=([0-9.]+)")
METERS = {
    "function.sp": {"XUA": ("ldo_core.spice", "XA"), "XUB": ("ldo_core.spice", "XB"),
                    "XUC": ("ldo_core.spice", "XC"), "XUD": ("ldo_core.spice", "XD")},
    "detect.sp": {"XUA": ("ldo_bias.spice", "XSNA"), "XUB": ("ldo_bias.spice", "XSNB"),
                  "XUC": ("ldo_bias.spice", "XSNC"), "XUD": ("ldo_bias.spice", "XSNE"),
                  "XCOPY": ("ldo_bias.spice", "XRNA"),
                  "XOKN": ("ldo_ea.spice", "XOKN"), "XOKU1": ("ldo_ea.spice", "XOKU1"),
                  "XOKU2": ("ldo_ea.spice", "XOKU2"), "XOKU3": ("ldo_ea.spice", "XOKU3"),
                  "XOKU4": ("ldo_ea.spice", "XOKU4")},
}


def device_sizes(path):
    sizes = {}
    for line in joined_lines(path.read_text()):
        words = line.split()
        if words[0].upper().startswith("X") and "fet_g5v0d10v5" in line:
            sizes.setdefault(words[0].upper(), dict(SIZE.findall(line)))
    return sizes


@pytest.mark.parametrize("bench", sorted(METERS))
def test_meter_copies_keep_their_sizes(bench):
    copies = device_sizes(ROOT / "benches" / bench)
    for copy, (cell, original) in METERS[bench].items():
        assert copy in copies, f"{bench} has no {copy}"
        wanted = device_sizes(ROOT / "spice" / cell)[original]
        assert copies[copy] == wanted, f"{bench} {copy} is {copies[copy]}, {cell} {original} is {wanted}"


def test_a_changed_copy_is_seen(tmp_path):
    text = (ROOT / "benches" / "detect.sp").read_text().replace("XOKN okn_drain okn_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5", "XOKN okn_drain okn_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=3")
    changed = tmp_path / "detect.sp"
    changed.write_text(text)
    assert device_sizes(changed)["XOKN"] != device_sizes(ROOT / "spice" / "ldo_ea.spice")["XOKN"]
