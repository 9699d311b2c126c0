import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import core_rc  # noqa: E402

TOOL = Path(__file__).parent.parent / "tools" / "core_rc.py"


def write_log(path, values):
    lines = ["Note: Compatibility modes selected: hs a", "level_of_detail = 3"]
    for value in values:
        lines += [f"level               =  {value:.6e}", "out                 =  1.6e-05"]
    lines.append("vout_00000_v = 2.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def targets():
    return [2.0 + 0.05 * code for code in range(32)]


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)


def test_shift_is_read_per_code_in_percent(tmp_path):
    base = targets()
    wired = [v * 1.0004 for v in base]
    wired[7] = base[7] * 0.9990
    c = write_log(tmp_path / "c.log", base)
    rc = write_log(tmp_path / "rc.log", wired)
    moved = core_rc.shifts(core_rc.levels(c), core_rc.levels(rc))
    assert moved[0] == pytest.approx(0.04, abs=1e-4)
    assert moved[7] == pytest.approx(-0.10, abs=1e-4)
    assert core_rc.worst(moved) == (7, pytest.approx(-0.10, abs=1e-4))


def test_worst_is_the_largest_magnitude_in_either_order():
    assert core_rc.worst([0.01, -0.03, 0.02])[0] == 1
    assert core_rc.worst([0.02, -0.03, 0.01][::-1])[0] == 1
    assert core_rc.worst([0.0, 0.004, -0.002])[0] == 1
    assert core_rc.worst([-0.002, 0.004, 0.0])[0] == 1


def test_passes_under_the_limit_and_fails_over_it(tmp_path):
    base = targets()
    c = write_log(tmp_path / "c.log", base)
    small = write_log(tmp_path / "small.log", [v * 1.0002 for v in base])
    large = write_log(tmp_path / "large.log", base[:31] + [base[31] * 1.001])
    result = run(c, small)
    assert result.returncode == 0, result.stderr
    assert "worst_shift_pct = +0.0200" in result.stdout
    result = run(c, large)
    assert result.returncode != 0
    assert "11111" in result.stderr


def test_missing_short_and_garbled_logs_fail(tmp_path):
    c = write_log(tmp_path / "c.log", targets())
    short = write_log(tmp_path / "short.log", targets()[:31])
    garbled = tmp_path / "garbled.log"
    garbled.write_text(c.read_text().replace("2.050000e+00", "2.05x", 1))
    for other in (tmp_path / "absent.log", short, garbled):
        result = run(c, other)
        assert result.returncode != 0
        assert "core_rc:" in result.stderr
