import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldomeas.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
CARD = ROOT / "model/cards/tt.spice"
PINS = "VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # A missing tool fails these tests, as any check that cannot run.
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    out = tmp_path_factory.mktemp("model") / "ldo.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model/ldo.va"), "-o", str(out)],
                   check=True, capture_output=True)
    return out


def simulate(folder, osdi, vccd, en, code, analysis, load="0.5m", supply="5"):
    """One run of the model on the tt card, with every pin driven through 1 kOhm; VOUT and I(VIN) returned."""
    bits = [f"VC{bit} C{bit} 0 {vccd if (code >> bit) & 1 else 0}" for bit in range(5)]
    deck = [
        "falloff-ldo model states",
        f".include {CARD}",
        f"VIN VIN 0 {supply}", f"VCCD VCCD 0 {vccd}", "VREF VREF 0 1.2", f"VEN EN_SRC 0 {en}", "REN EN_SRC EN 1k",
        *bits, *[f"RC{bit} C{bit} CODE{bit} 1k" for bit in range(5)],
        f"VT3 TRIM3 0 {vccd}", "VT2 TRIM2 0 0", "VT1 TRIM1 0 0", "VT0 TRIM0 0 0",
        f"ILOAD VOUT 0 {load}",
        f"NDUT {PINS} ldo_model",
        ".control", f"pre_osdi {osdi}", "set num_threads=1", analysis, "write states.raw v(VOUT) i(VIN)", ".endc", ".end",
    ]
    (folder / "states.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "states.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "error" not in run.stdout.lower(), run.stdout + run.stderr
    plot = read_raw(folder / "states.raw")[0]
    return np.real(plot.scale), np.real(plot.vector("v(VOUT)")), -np.real(plot.vector("i(VIN)"))


def test_regulates_at_code_11111(tmp_path, osdi):
    _, vout, _ = simulate(tmp_path, osdi, 1.8, 1.8, 31, "op")
    assert vout[0] == pytest.approx(3.55, rel=0.01)


@pytest.mark.parametrize("en", [0.0, 1.8])
def test_off_with_vccd_absent(tmp_path, osdi, en):
    # Every pin at VCCD/2 read half on before the detector gated the enable.
    _, vout, supply = simulate(tmp_path, osdi, 0.0, en, 0, "op", load="0")
    assert abs(vout[0]) < 1e-3
    assert abs(supply[0]) < 1e-6


def test_sinks_do_not_pull_vout_below_vss(tmp_path, osdi):
    # EN at VCCD/2 leaves the model half on, with its minimum load sinking against the discharge.
    _, vout, _ = simulate(tmp_path, osdi, 1.8, 0.9, 0, "op", load="0")
    assert vout[0] > -0.01


def test_start_up_from_en_stays_above_vss(tmp_path, osdi):
    time, vout, _ = simulate(tmp_path, osdi, 1.8, "PWL(0 0 1u 0 1.005u 1.8)", 31, "tran 5n 10u 0 20n", load="0")
    assert vout.min() > -0.01
    assert vout[-1] == pytest.approx(3.55, rel=0.01)


def test_vin_ramp_does_not_carry_vout_past_its_target(tmp_path, osdi):
    # Without a hold until the bias is valid, VOUT followed VIN to 5 V.
    time, vout, _ = simulate(tmp_path, osdi, 1.8, 1.8, 31, "tran 5n 20u 0 20n", supply="PWL(0 0 1u 0 11u 5)")
    assert vout.max() < 3.55 * 1.05
    assert vout[-1] == pytest.approx(3.55, rel=0.01)
