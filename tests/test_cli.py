import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldomeas.cli import main

ROOT = Path(__file__).resolve().parent.parent
CODES = ("00000", "10000", "11111")
BASE = (8e6, 60.0, 12.0)  # crossover Hz, phase margin deg, gain margin dB


# SYNTHETIC TIAN FILES

def loop_gain(crossover, phase_margin, gain_margin):
    """-20 dB/decade through `crossover`, phase straight in log frequency through -180 deg at -gain_margin dB."""
    frequency = np.logspace(np.log10(crossover) - 2, np.log10(crossover) + 3, 101)
    decades = np.log10(frequency / crossover)
    gain_db = -20 * decades
    phase = -(180 - phase_margin) - phase_margin * decades / (gain_margin / 20)
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def write_tian(path, frequency, ratio, drop=None):
    # Pick a voltage return ratio and solve the current run so that the six vectors combine to `ratio`.
    voltage_ratio = 2 * ratio + 1
    current_ratio = (1 + ratio * voltage_ratio + 2 * ratio) / (voltage_ratio - ratio)
    vectors = {
        "tian_vx_v": 1 / (1 + voltage_ratio),
        "tian_vy_v": -voltage_ratio / (1 + voltage_ratio),
        "tian_ip_v": np.full(len(frequency), 1e-3 + 0j),
        "tian_vx_i": np.ones(len(frequency), dtype=complex),
        "tian_vy_i": np.ones(len(frequency), dtype=complex),
        "tian_ip_i": -1 / (current_ratio + 1),
    }
    names = [name for name in vectors if name != drop]
    lines = [
        "Title: synthetic loop", "Date: none", "Plotname: AC Analysis", "Flags: complex",
        f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
        "\t0\tfrequency\tfrequency grid=3",
    ]
    lines += [f"\t{index + 1}\t{'i' if '_ip_' in name else 'v'}({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e},0.000000000000000e+00")
        lines += [f"\t{vectors[name][point].real:.15e},{vectors[name][point].imag:.15e}" for name in names]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def loop_folder(folder, changes=None):
    changes = changes or {}
    for probe in ("vfb", "pgate"):
        for code in CODES:
            for load in ("0ma", "0p5ma", "2p5ma"):
                key = (probe, code, load)
                write_tian(folder / f"tian_{probe}_c{code}_{load}.raw", *loop_gain(*changes.get(key, BASE)))
    return folder


def run(argv, capsys):
    status = main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured


# LOOP FIGURES

def test_synthetic_writer_round_trip(tmp_path):
    from ldomeas import margins, read_tian
    path = tmp_path / "tian.raw"
    write_tian(path, *loop_gain(5e6, 47.0, 9.0))
    loop = margins(*read_tian(path))
    assert loop.crossover == pytest.approx(5e6, rel=1e-9)
    assert loop.phase_margin == pytest.approx(47.0, abs=1e-6)
    assert loop.gain_margin == pytest.approx(9.0, abs=1e-6)


def test_all_equal(tmp_path, capsys):
    status, figures, captured = run(["loop", "--dir", str(loop_folder(tmp_path))], capsys)
    assert status == 0, captured.err
    assert figures == pytest.approx({"pm_min_deg": 60, "gm_min_db": 12, "fc_min_mhz": 8, "fc_ratio": 1, "pm_noload_deg": 60, "gm_noload_db": 12}, abs=1e-3)
    assert captured.out.count("case ") == 18


@pytest.mark.parametrize("lowest, other", [
    (("vfb", "00000", "0p5ma"), ("pgate", "11111", "2p5ma")),
    (("pgate", "11111", "2p5ma"), ("vfb", "00000", "0p5ma")),
])
def test_lowest_margins_in_both_orders(tmp_path, capsys, lowest, other):
    changes = {lowest: (8e6, 47.0, 7.0), other: (8e6, 52.0, 9.0)}
    status, figures, _ = run(["loop", "--dir", str(loop_folder(tmp_path, changes))], capsys)
    assert status == 0
    assert figures["pm_min_deg"] == pytest.approx(47, abs=1e-3)
    assert figures["gm_min_db"] == pytest.approx(7, abs=1e-3)
    assert figures["pm_noload_deg"] == pytest.approx(60, abs=1e-3)


@pytest.mark.parametrize("low_load, high_load", [("0p5ma", "2p5ma"), ("2p5ma", "0p5ma")])
def test_crossover_figures_in_both_orders(tmp_path, capsys, low_load, high_load):
    changes = {
        ("vfb", "10000", low_load): (6e6, 60.0, 12.0),  # ratio 8/6 on this load
        ("vfb", "11111", high_load): (9.6e6, 60.0, 12.0),  # ratio 9.6/8 on the other
        ("pgate", "00000", "0p5ma"): (1e6, 60.0, 12.0),  # the PGATE probe does not set the crossover
        ("vfb", "00000", "0ma"): (2e6, 60.0, 12.0),  # nor does the no-load case
        ("vfb", "11111", "0ma"): (20e6, 60.0, 12.0),
    }
    status, figures, _ = run(["loop", "--dir", str(loop_folder(tmp_path, changes))], capsys)
    assert status == 0
    assert figures["fc_min_mhz"] == pytest.approx(6, abs=1e-4)
    assert figures["fc_ratio"] == pytest.approx(8 / 6, abs=1e-4)


def test_crossover_is_the_highest_unity_crossing(tmp_path, capsys):
    folder = loop_folder(tmp_path)
    frequency = np.logspace(5, 10, 101)
    log_frequency = np.log10(frequency)
    gain = np.interp(log_frequency, [5, 6, 6.5, 7, 10], [20, -5, 5, 0, -60])
    phase = np.interp(log_frequency, [5, 7, 8, 10], [-90, -130, -180, -270])
    # Crossings at 10^5.8, 10^6.25 and 10^7 Hz; the margin at the last one is 50 deg.
    write_tian(folder / "tian_vfb_c11111_2p5ma.raw", frequency, 10 ** (gain / 20) * np.exp(1j * np.radians(phase)))
    status, figures, captured = run(["loop", "--dir", str(folder)], capsys)
    assert status == 0, captured.err
    assert figures["fc_ratio"] == pytest.approx(10 / 8, abs=1e-4)
    assert figures["pm_min_deg"] == pytest.approx(50, abs=1e-3)


def test_noload_margin_stays_out_of_the_loaded_figures(tmp_path, capsys):
    changes = {("pgate", "11111", "0ma"): (8e6, 40.0, 5.0)}
    status, figures, _ = run(["loop", "--dir", str(loop_folder(tmp_path, changes))], capsys)
    assert status == 0
    assert figures["pm_min_deg"] == pytest.approx(60, abs=1e-3)
    assert figures["gm_min_db"] == pytest.approx(12, abs=1e-3)
    assert figures["pm_noload_deg"] == pytest.approx(40, abs=1e-3)
    assert figures["gm_noload_db"] == pytest.approx(5, abs=1e-3)


def test_lowest_noload_margin(tmp_path, capsys):
    changes = {("pgate", "10000", "0ma"): (8e6, 50.0, 12.0), ("vfb", "00000", "2p5ma"): (8e6, 46.0, 12.0)}
    status, figures, _ = run(["loop", "--dir", str(loop_folder(tmp_path, changes))], capsys)
    assert status == 0
    assert figures["pm_noload_deg"] == pytest.approx(50, abs=1e-3)
    assert figures["pm_min_deg"] == pytest.approx(46, abs=1e-3)


# LOOP FAILURES

def assert_fails(argv, capsys, message):
    status, figures, captured = run(argv, capsys)
    assert status != 0
    assert figures == {}
    assert message in captured.err


def test_missing_file(tmp_path, capsys):
    (loop_folder(tmp_path) / "tian_pgate_c10000_2p5ma.raw").unlink()
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_pgate_c10000_2p5ma.raw")


def test_truncated_file(tmp_path, capsys):
    path = loop_folder(tmp_path) / "tian_vfb_c11111_0p5ma.raw"
    path.write_bytes(path.read_bytes()[:-300])
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_vfb_c11111_0p5ma.raw")


def test_garbage_file(tmp_path, capsys):
    (loop_folder(tmp_path) / "tian_vfb_c11111_0p5ma.raw").write_bytes(os.urandom(2000))
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_vfb_c11111_0p5ma.raw")


def test_missing_vector(tmp_path, capsys):
    write_tian(loop_folder(tmp_path) / "tian_vfb_c00000_2p5ma.raw", *loop_gain(*BASE), drop="tian_ip_i")
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_ip_i")


def test_no_unity_crossing(tmp_path, capsys):
    frequency, ratio = loop_gain(*BASE)
    write_tian(loop_folder(tmp_path) / "tian_pgate_c00000_0ma.raw", frequency, ratio / 1e4)
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_pgate_c00000_0ma.raw: the loop gain never crosses 0 dB")


def test_no_gain_margin_crossing(tmp_path, capsys):
    frequency, ratio = loop_gain(*BASE)
    phase = np.clip(np.degrees(np.angle(ratio)), -150, 0)
    write_tian(loop_folder(tmp_path) / "tian_vfb_c10000_0ma.raw", frequency, np.abs(ratio) * np.exp(1j * np.radians(phase)))
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_vfb_c10000_0ma.raw")


def test_badly_named_file(tmp_path, capsys):
    write_tian(loop_folder(tmp_path) / "tian_vfb_c111_2p5ma.raw", *loop_gain(*BASE))
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "tian_vfb_c111_2p5ma.raw")


def test_empty_folder(tmp_path, capsys):
    assert_fails(["loop", "--dir", str(tmp_path)], capsys, "no raw file")


def test_no_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(["loop"], capsys, "SIGNOFF_DIR")


def test_post_script_from_the_shell(tmp_path):
    folder = loop_folder(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "ldomeas", "loop"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "pm_min_deg = 60.000" in result.stdout

    (folder / "tian_vfb_c00000_0p5ma.raw").unlink()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# SERVO

def servo_folder(folder, changes=None):
    changes = changes or {}
    for trim in ("0000", "1000", "1111"):
        write_tian(folder / f"tian_servo_t{trim}.raw", *loop_gain(*changes.get(trim, (300e3, 70.0, 15.0))))
        follower = "@m.xservo.xfol.msky130_fd_pr__nfet_g5v0d10v5"
        (folder / f"headroom_t{trim}.txt").write_text(f"{follower}[vds] = 3.0e-01\n{follower}[vdsat] = 1.0e-01\n")
    return folder


@pytest.mark.parametrize("first, second", [("0000", "1111"), ("1111", "0000")])
def test_servo_lowest_in_both_orders(tmp_path, capsys, first, second):
    changes = {first: (250e3, 48.0, 15.0), second: (200e3, 55.0, 15.0)}
    status, figures, _ = run(["servo", "--dir", str(servo_folder(tmp_path, changes))], capsys)
    assert status == 0
    assert figures == pytest.approx({"pm_deg": 48, "fc_khz": 200, "headroom_t0000_v": 0.2, "headroom_t1000_v": 0.2,
                                     "headroom_t1111_v": 0.2, "headroom_v": 0.2}, abs=1e-3)


def test_servo_missing_trim(tmp_path, capsys):
    (servo_folder(tmp_path) / "tian_servo_t1000.raw").unlink()
    assert_fails(["servo", "--dir", str(tmp_path)], capsys, "tian_servo_t1000.raw")


def test_servo_missing_headroom(tmp_path, capsys):
    (servo_folder(tmp_path) / "headroom_t1111.txt").unlink()
    status, _, captured = run(["servo", "--dir", str(tmp_path)], capsys)
    assert status != 0
    assert "headroom_t1111.txt" in captured.err
