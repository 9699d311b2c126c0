import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ldomeas.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "tools/model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def device(k, vt, theta, vsg):
    """Current and gm of the model's pass-device law at one gate voltage."""
    knee = bench.KNEE
    x = vsg - vt
    o = bench.overdrive(x, knee)
    slope = 0.5 * (1 + x / np.sqrt(x * x + 4 * knee * knee))
    return {"pass": k * o * o / (1 + theta * o), "gm": k * o * (2 + theta * o) / (1 + theta * o) ** 2 * slope, "vsg": vsg}


def test_mobility_law_gives_back_its_device():
    points = [device(0.0167, 0.93, 0.66, vsg) for vsg in (1.14, 1.38)]
    k, vt, theta = bench.mobility_law(points)
    assert (k, vt, theta) == pytest.approx((0.0167, 0.93, 0.66), rel=1e-3)


def test_mobility_law_rejects_a_device_it_cannot_be():
    points = [device(0.0167, 0.93, 0.66, vsg) for vsg in (1.14, 1.38)]
    points[1]["gm"] *= 3
    with pytest.raises(MeasurementError, match="misses"):
        bench.mobility_law(points)


def test_follower_law_gives_its_current_gm_and_gate():
    k, vt = bench.square_law(110e-6, 1e-3, 1.09)
    knee = bench.KNEE
    overdrive = bench.overdrive(1.09 - vt, knee)
    slope = 0.5 * (1 + (1.09 - vt) / np.sqrt((1.09 - vt) ** 2 + 4 * knee * knee))
    assert k * overdrive**2 == pytest.approx(110e-6, rel=1e-6)
    assert 2 * k * overdrive * slope == pytest.approx(1e-3, rel=1e-6)


def test_follower_law_without_a_solution_fails():
    with pytest.raises(MeasurementError, match="no square law"):
        bench.square_law(110e-6, 1.0, 1.09)


def test_bench_parameters_are_set_and_a_missing_one_fails():
    body = bench.bench_body(ROOT / "benches/model_ea.sp", {"vout": 3.55, "ibias": 9e-6})
    assert ".param iload=0.5m ir1=16u vout=3.55 ibias=9e-06" in body
    with pytest.raises(MeasurementError, match="imin"):
        bench.bench_body(ROOT / "benches/model_ea.sp", {"imin": 1e-4})


def test_wire_loads_come_from_the_top_netlist():
    loads = bench.wire_loads()
    assert loads["PGATE"] == pytest.approx(60e-15)
    assert loads["VOUT"] == pytest.approx(150e-15)
