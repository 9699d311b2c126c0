import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

CELLS = """* The cells of bench power
* ldo_core, extracted by the project
* ldo_core
.subckt ldo_core VIN VSS
.ends
* ldo_ea
.subckt ldo_ea VIN VSS
.ends
"""


def write_run(folder, cells=CELLS):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,495.6,uA,schematic\n")
    (folder / "cells.spice").write_text(cells)


def test_the_label_comes_from_the_run(tmp_path, capsys):
    write_run(tmp_path)
    status = results_table.main(["ldo", str(tmp_path / "values.csv"), "--run", "a run",
                                 "--cells", str(tmp_path / "cells.spice")])
    assert status == 0
    line = next(row for row in capsys.readouterr().out.splitlines() if row.startswith("| power "))
    assert "| schematic (ldo_core extracted) |" in line
    assert "| 495.6 uA |" in line


def test_a_run_with_no_extracted_cell_says_schematic_alone(tmp_path, capsys):
    write_run(tmp_path, CELLS.replace("* ldo_core, extracted by the project\n", ""))
    results_table.main(["ldo", str(tmp_path / "values.csv"), "--run", "a run", "--cells", str(tmp_path / "cells.spice")])
    line = next(row for row in capsys.readouterr().out.splitlines() if row.startswith("| power "))
    assert "| schematic |" in line


@pytest.mark.parametrize("cells", ["", ".subckt ldo_core VIN VSS\n.ends\n"])
def test_cells_without_signoff_header_fail(tmp_path, cells):
    write_run(tmp_path, cells)
    assert results_table.main(["ldo", str(tmp_path / "values.csv"), "--run", "a run",
                               "--cells", str(tmp_path / "cells.spice")]) == 1


def test_missing_cells_file_fails(tmp_path):
    write_run(tmp_path)
    assert results_table.main(["ldo", str(tmp_path / "values.csv"), "--run", "a run",
                               "--cells", str(tmp_path / "nothing.spice")]) == 1
