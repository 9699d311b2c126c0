import runpy
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_core_netlist_is_what_its_generator_writes(tmp_path, monkeypatch):
    generator = runpy.run_path(str(ROOT / "tools/ldo_core.py"))
    assert "\n".join(generator["out"]) + "\n" == (ROOT / "spice/ldo_core.spice").read_text()
