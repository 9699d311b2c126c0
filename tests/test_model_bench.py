import importlib.util
import re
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


# MODEL AGREEMENT

@pytest.mark.parametrize("model, transistor, expected", [(9.0, 10.0, 10.0), (11.0, 10.0, 10.0), (14.0, 16.0, 12.5)])
def test_undershoot_error_is_taken_over_the_transistors(model, transistor, expected):
    # Taken over the model's dip, 9 against 10 would read 11.1%; doubled, 20%.
    assert bench.undershoot_error_pct(model, transistor) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, transistor", [(10.0, 0.0), (10.0, -3.0), (0.0, 10.0), (-2.0, 10.0)])
def test_undershoot_error_without_a_dip_fails(model, transistor):
    with pytest.raises(MeasurementError, match="no dip"):
        bench.undershoot_error_pct(model, transistor)


@pytest.mark.parametrize("errors, code, value", [({"00000": 5.2, "11111": 12.0}, "11111", 12.0),
                                                 ({"00000": 12.0, "11111": 5.2}, "00000", 12.0),
                                                 ({"11111": 5.2, "00000": 12.0}, "00000", 12.0)])
def test_worse_code_in_either_order(errors, code, value):
    assert bench.worst_error(errors) == (code, value)


def test_no_code_compared_fails():
    with pytest.raises(MeasurementError):
        bench.worst_error({})


# MODEL CARD

def core_fit():
    return {"r1": 50e3, "r_tap": 120e3, "map_gain": 1.0, "map_offset": 0.0, "tau_switch": 25e-9, "tau_mirror": 110e-9,
            "i_mirror": 47e-6, "mirror_exponent": 0.6, "c_ripple": 70e-15, "f_ripple": 500e3, "i_ripple": 16e-6}


def block_fit(scale):
    names = bench.PAIRED + bench.AVERAGED
    return {name: scale * (index + 1) for index, name in enumerate(names)}


def test_card_keeps_each_code_on_its_own_side():
    card = bench.parameters(core_fit(), {"00000": block_fit(1.0), "11111": block_fit(3.0)})
    for index, name in enumerate(bench.PAIRED):
        assert card[f"{name}_low"] == pytest.approx(index + 1)
        assert card[f"{name}_high"] == pytest.approx(3 * (index + 1))
    for index, name in enumerate(bench.AVERAGED):
        assert card[name] == pytest.approx(2 * (len(bench.PAIRED) + index + 1))
    assert (card["vout_low"], card["vout_high"]) == (2.0, 3.55)
    assert card["mirror_exponent"] == 0.6


def test_card_with_a_parameter_of_no_kind_fails():
    low, high = block_fit(1.0), block_fit(2.0)
    low["gm_stray"] = high["gm_stray"] = 1.0
    with pytest.raises(MeasurementError, match="gm_stray"):
        bench.parameters(core_fit(), {"00000": low, "11111": high})


def verilog_parameters():
    return re.findall(r"^\s*parameter real (\w+) =", (ROOT / "model/ldo.va").read_text(), re.MULTILINE)


def test_card_names_are_parameters_of_the_model():
    card = bench.parameters(core_fit(), {"00000": block_fit(1.0), "11111": block_fit(2.0)})
    assert set(card) <= set(verilog_parameters())


def test_every_paired_parameter_of_the_model_is_fitted_at_both_codes():
    names = verilog_parameters()
    low = {name[:-4] for name in names if name.endswith("_low") and name != "vout_low"}
    high = {name[:-5] for name in names if name.endswith("_high") and name != "vout_high"}
    assert low == high == set(bench.PAIRED)


@pytest.mark.parametrize("slope, shift", [(0.0105, 0.03e-3), (0.0095, 0.1e-3), (0.012, -0.05e-3)])
def test_copy_law_follows_the_slope_at_the_low_load(slope, shift):
    low = {"pass": 0.63e-3, "copy": slope * (0.63e-3 - shift), "copy_slope": slope}
    high = {"pass": 2.6e-3, "copy": 17e-6}
    sat, knee, found = bench.copy_law(low, high)
    law = lambda i: sat * np.tanh((i - found) / knee)
    assert found == pytest.approx(shift, abs=1e-12)
    assert law(0.63e-3) == pytest.approx(low["copy"], rel=1e-4)
    assert (law(0.631e-3) - law(0.629e-3)) / 2e-6 == pytest.approx(slope, rel=1e-4)


def test_copy_that_does_not_grow_fails():
    with pytest.raises(MeasurementError, match="tail's copy"):
        bench.copy_law({"pass": 0.63e-3, "copy": 10e-6, "copy_slope": 0.01}, {"pass": 2.6e-3, "copy": 9e-6})
