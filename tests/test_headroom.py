import pytest

from ldomeas import MeasurementError
from ldomeas.cli import main
from ldomeas.headroom import read_headroom, report

PFET = "msky130_fd_pr__pfet_g5v0d10v5"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"


def headroom_file(path, devices, extra=None):
    """A `print all` file: devices maps a path to (kind, vds, vdsat), None for a device that prints empty."""
    lines = ["vir0#branch = 1.000000e-05"]
    for device, values in devices.items():
        kind = NFET if values[0] == "n" else PFET
        for field, value in (("vds", values[1]), ("vdsat", values[2])):
            text = "(  )" if value is None else f"{value:.6e}"
            lines.append(f"@m.{device}.{kind}[{field}] = {text}")
    lines += extra or []
    path.write_text("\n".join(lines) + "\n")
    return path


BRANCH = {
    "xservo.xfol": ("n", 0.30, 0.10),
    "xservo.xtail": ("p", -2.0, -1.7),
    "xcore.xuf_1.xs.xd": ("p", -1.5, -0.9),
    "xcore.xuf_1.xk": ("p", -0.45, -0.30),
    "xcore.xuc.xd": ("p", -0.50, -0.35),
    "xbias.xpcs": ("n", 0.60, 0.30),
}


def test_margins_are_magnitudes_of_either_sign(tmp_path):
    margins, missing = read_headroom(headroom_file(tmp_path / "h.txt", BRANCH))
    assert missing == []
    assert margins["xservo.xfol"] == pytest.approx(0.20)
    assert margins["xservo.xtail"] == pytest.approx(0.30)
    assert margins["xcore.xuf_1.xk"] == pytest.approx(0.15)


@pytest.mark.parametrize("low, high", [("xcore.xuf_1.xk", "xservo.xfol"), ("xservo.xfol", "xcore.xuf_1.xk")])
def test_lowest_device_in_either_order(tmp_path, low, high):
    devices = dict(BRANCH)
    devices[low] = (devices[low][0], 0.12 if devices[low][0] == "n" else -0.12, 0.07 if devices[low][0] == "n" else -0.07)
    devices[high] = (devices[high][0], 0.40 if devices[high][0] == "n" else -0.40, 0.06 if devices[high][0] == "n" else -0.06)
    lines, lowest = report("t0000", headroom_file(tmp_path / "h.txt", devices))
    assert lowest == pytest.approx(0.05)
    assert lines[-1] == f"headroom t0000: lowest {low}, +0.050 V"


def test_device_in_triode_reads_negative(tmp_path):
    devices = dict(BRANCH, **{"xcore.xuc.xd": ("p", -0.07, -0.73)})
    _, lowest = report("t0000", headroom_file(tmp_path / "h.txt", devices))
    assert lowest == pytest.approx(-0.66)


def test_renamed_devices_are_listed_apart(tmp_path):
    devices = dict(BRANCH, **{"xcore.xuf_1.xs.xd": ("p", None, None), "xcore.xuf_1.xk": ("p", None, None)})
    lines, lowest = report("c11111", headroom_file(tmp_path / "h.txt", devices))
    assert lowest == pytest.approx(0.15)
    assert "headroom c11111: 2 devices not in this netlist (unit cascodes, unit stacks)" in lines


def test_devices_missing_from_an_extracted_cell_print_with_underscores(tmp_path):
    devices = dict(BRANCH, **{"xcore.xm0_1_xd": ("p", None, None), "xcore.xuf_1_xs_xd": ("p", None, None)})
    lines, lowest = report("t0000", headroom_file(tmp_path / "h.txt", devices))
    assert lowest == pytest.approx(0.15)
    assert "headroom t0000: 2 devices not in this netlist (M0, unit stacks)" in lines


def test_garbled_value_fails(tmp_path):
    path = headroom_file(tmp_path / "h.txt", BRANCH, extra=[f"@m.xcore.xndk.{PFET}[vds] = -3.7.1"])
    with pytest.raises(MeasurementError, match="not a number"):
        read_headroom(path)


def test_half_a_device_fails(tmp_path):
    path = headroom_file(tmp_path / "h.txt", BRANCH, extra=[f"@m.xcore.xndk.{PFET}[vds] = -3.7"])
    with pytest.raises(MeasurementError, match="lacks"):
        read_headroom(path)


def test_unknown_device_fails(tmp_path):
    path = headroom_file(tmp_path / "h.txt", dict(BRANCH, **{"xea.xmt": ("p", -1.0, -0.5)}))
    with pytest.raises(MeasurementError, match="no headroom group"):
        report("t1000", path)


def test_servo_and_psrr_commands_print_the_lowest(tmp_path, capsys):
    for code, fol in (("11111", 0.25), ("00000", 0.18)):
        headroom_file(tmp_path / f"headroom_c{code}.txt", dict(BRANCH, **{"xservo.xfol": ("n", fol, 0.1)}))
    assert main(["psrr", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "headroom_c11111_v = 0.1500" in output
    assert "headroom_c00000_v = 0.0800" in output
    assert "headroom_v = 0.0800" in output


def test_psrr_without_its_file_fails(tmp_path, capsys):
    headroom_file(tmp_path / "headroom_c11111.txt", BRANCH)
    assert main(["psrr", "--dir", str(tmp_path)]) == 1
    assert "headroom_c00000.txt" in capsys.readouterr().err
