import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).parent.parent / "tools" / "strip_dummies.py"


def run(source, target):
    return subprocess.run([sys.executable, str(TOOL), str(source), str(target)], capture_output=True, text=True)


def test_only_devices_on_one_net_go(tmp_path):
    target = tmp_path / "ldo_core.spice"
    result = run(CASES / "dummies.spice", target)
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in target.read_text().splitlines() if line[:1] in "XC"]
    assert names == ["X0", "X4", "X5", "C0", "C1"]
    assert "3 shorted devices" in result.stdout


def test_netlist_without_dummies_fails(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text(".subckt x A B\nX0 A B sky130_fd_pr__res_high_po_2p85 l=4\n.ends x\n")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
