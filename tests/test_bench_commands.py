from pathlib import Path

import numpy as np
import pytest

from ldomeas.cli import main

STEP = 4e-6
RELEASE = 9e-6


def write_transient(path, time, **vectors):
    names = list(vectors)
    lines = [
        "Title: synthetic transient", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime",
    ]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(time):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def figures(capsys):
    output = capsys.readouterr().out
    return {name.strip(): float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


# BURST

def dip(depth_mv, level=2.0):
    """A smooth dip of `depth_mv` that bottoms 200 ns after the step."""
    time = np.linspace(0, 12e-6, 12001)
    after = np.clip(time - STEP, 0, None) / 0.2e-6
    return time, level - depth_mv * 1e-3 * after * np.exp(1 - after)


@pytest.mark.parametrize("low, high", [(123.0, 87.0), (87.0, 123.0)])
def test_burst_reports_the_deeper_dip_of_either_code(tmp_path, capsys, low, high):
    write_transient(tmp_path / "burst_c00000.raw", *dip(low)[:1], vout=dip(low)[1])
    write_transient(tmp_path / "burst_c11111.raw", *dip(high, 3.55)[:1], vout=dip(high, 3.55)[1])
    assert main(["burst", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["undershoot_c00000_mv"] == pytest.approx(low, abs=0.5)
    assert result["undershoot_c11111_mv"] == pytest.approx(high, abs=0.5)
    assert result["undershoot_mv"] == pytest.approx(123.0, abs=0.5)


def test_burst_sees_ringing_above_10_mhz(tmp_path, capsys):
    time, vout = dip(100.0)
    ringing = 5e-3 * np.sin(2 * np.pi * 40e6 * time) * (time > STEP)
    write_transient(tmp_path / "burst_c00000.raw", time, vout=vout + ringing)
    write_transient(tmp_path / "burst_c11111.raw", time, vout=vout)
    assert main(["burst", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["ring_c00000_mv"] == pytest.approx(5.0, rel=0.1)
    assert result["ring_c11111_mv"] < 0.5


# An overshoot, or VOUT held at 0 V by a regulator that never started, which reads exactly zero
@pytest.mark.parametrize("low, high", [((-80.0, 2.0), (100.0, 3.55)), ((100.0, 2.0), (-80.0, 3.55)),
                                       ((0.0, 0.0), (100.0, 3.55)), ((100.0, 2.0), (0.0, 0.0))])
def test_burst_without_a_dip_at_either_code_fails(tmp_path, capsys, low, high):
    for code, (depth, level) in (("00000", low), ("11111", high)):
        time, vout = dip(depth, level)
        write_transient(tmp_path / f"burst_c{code}.raw", time, vout=vout)
    assert main(["burst", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no dip" in captured.err


def test_burst_without_its_second_code_fails(tmp_path, capsys):
    write_transient(tmp_path / "burst_c00000.raw", *dip(100.0)[:1], vout=dip(100.0)[1])
    assert main(["burst", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# CODE STEP

def code_step(rise_tau, fall_tau):
    time = np.linspace(0, 12e-6, 24001)
    code = np.interp(time, [0, 2e-6, 2.005e-6, 7e-6, 7.005e-6, 12e-6], [0, 0, 1.8, 1.8, 0, 0])
    rising = 3.55 - 1.55 * np.exp(-np.clip(time - 2e-6, 0, None) / rise_tau)
    falling = 2.0 + (rising[np.searchsorted(time, 7e-6)] - 2.0) * np.exp(-np.clip(time - 7e-6, 0, None) / fall_tau)
    vout = np.where(time < 2e-6, 2.0, np.where(time < 7e-6, rising, falling))
    return time, vout, code


@pytest.mark.parametrize("rise_tau, fall_tau, worst", [(0.5e-6, 0.3e-6, "up"), (0.3e-6, 0.5e-6, "down")])
def test_codestep_reports_the_slower_edge(tmp_path, capsys, rise_tau, fall_tau, worst):
    time, vout, code = code_step(rise_tau, fall_tau)
    write_transient(tmp_path / "codestep.raw", time, vout=vout, code0=code)
    assert main(["codestep", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    up = rise_tau * np.log(1.55 / 0.0355)
    down = fall_tau * np.log(1.55 / 0.02)
    edge = 2.5e-9
    assert result["settle_up_us"] == pytest.approx((up - edge) * 1e6, abs=0.01)
    assert result["settle_down_us"] == pytest.approx((down - edge) * 1e6, abs=0.01)
    assert result["settle_us"] == pytest.approx(max(result["settle_up_us"], result["settle_down_us"]))
    assert (result["settle_up_us"] > result["settle_down_us"]) == (worst == "up")


@pytest.mark.parametrize("up_dip, down_peak", [(0.6, 0.3), (0.3, 0.6)])
def test_codestep_excursion_of_each_edge(tmp_path, capsys, up_dip, down_peak):
    # Narrow bumps 20 ns after each edge, read against 2.0 V going up and 3.55 V going down.
    time, vout, code = code_step(0.3e-6, 0.3e-6)
    base_up = np.interp(2.02e-6, time, vout)
    base_down = np.interp(7.02e-6, time, vout)
    vout = vout - up_dip * np.exp(-(((time - 2.02e-6) / 2e-9) ** 2))
    vout = vout + down_peak * np.exp(-(((time - 7.02e-6) / 2e-9) ** 2))
    write_transient(tmp_path / "codestep.raw", time, vout=vout, code0=code)
    assert main(["codestep", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["excursion_up_mv"] == pytest.approx((2.0 - base_up + up_dip) * 1e3, abs=1)
    assert result["excursion_down_mv"] == pytest.approx((base_down + down_peak - 3.55) * 1e3, abs=1)


def test_burst_reports_the_overshoot_at_release(tmp_path, capsys):
    time, vout = dip(50.0)
    bump = 0.07 * np.exp(-(((time - RELEASE - 0.2e-6) / 50e-9) ** 2))
    write_transient(tmp_path / "burst_c00000.raw", time, vout=vout + bump)
    write_transient(tmp_path / "burst_c11111.raw", time, vout=vout + 0.5 * bump)
    assert main(["burst", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["overshoot_c00000_mv"] == pytest.approx(70.0, abs=0.5)
    assert result["overshoot_c11111_mv"] == pytest.approx(35.0, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(70.0, abs=0.5)


def test_codestep_that_never_settles_fails(tmp_path, capsys):
    time, vout, code = code_step(0.5e-6, 0.3e-6)
    write_transient(tmp_path / "codestep.raw", time, vout=vout + 0.1 * (time > 7e-6), code0=code)
    assert main(["codestep", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# START-UP

RECORDS = (("en", "00000"), ("en", "11111"), ("ramp", "00000"), ("ramp", "11111"))
TARGETS = {"00000": 2.0, "11111": 3.55}


def start_up(path, start_kind, code, delay=0.2e-6, tau=1e-6, bump=0.0, release_fraction=0.9, kick_again=False):
    """VOUT that rises to its target `delay` after the start with `tau`, plus a bump of `bump` x target at 10 us.

    The unit current rises from the start as 1 - exp(-t / 1 us), and the kick falls when it reaches
    `release_fraction` of its final value.
    """
    end = 42e-6 if (start_kind, code) == ("en", "00000") else 22e-6
    time = np.linspace(0, end, int(end / 5e-9) + 1)
    target = TARGETS[code]
    vout = target * (1 - np.exp(-np.clip(time - 1e-6 - delay, 0, None) / tau))
    vout += bump * target * np.exp(-(((time - 10e-6) / 0.1e-6) ** 2))
    unit = -1e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    release = 1e-6 - 1e-6 * np.log(1 - release_fraction)
    kick = np.where((time > 1e-6) & (time < release), 5.0, 0.0)
    if kick_again:
        kick = np.where(time > 20e-6, 5.0, kick)
    if start_kind == "en":
        enable = np.interp(time, [0, 1e-6, 1.005e-6, end], [0, 0, 1.8, 1.8])
        supply = np.full(len(time), 5.0)
    else:
        enable = np.full(len(time), 1.8)
        supply = np.interp(time, [0, 1e-6, 11e-6, end], [0, 0, 5.0, 5.0])
    vectors = {"vout": vout, "en": enable, "vin": supply, "xdut.xbias.su": kick, "vunit": unit}
    write_transient(path / f"function_{start_kind}_c{code}.raw", time, **vectors)


def start_ups(path, changes=None):
    for start_kind, code in RECORDS:
        start_up(path, start_kind, code, **(changes or {}).get((start_kind, code), {}))


def test_function_known_answers(tmp_path, capsys):
    start_ups(tmp_path)
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    for start_kind, code in RECORDS:
        assert result[f"startup_{start_kind}_c{code}_us"] == pytest.approx(0.2 + np.log(100), abs=0.01)
        assert result[f"release_{start_kind}_c{code}"] == pytest.approx(0.9, abs=0.002)
        assert result[f"startup_peak_{start_kind}_c{code}_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["startup_us"] == pytest.approx(0.2 + np.log(100), abs=0.01)


@pytest.mark.parametrize("slow", RECORDS)
def test_function_reports_the_slowest_of_four(tmp_path, capsys, slow):
    start_ups(tmp_path, {slow: {"tau": 2e-6}, RECORDS[(RECORDS.index(slow) + 1) % 4]: {"tau": 1.5e-6}})
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["startup_us"] == pytest.approx(0.2 + 2 * np.log(100), abs=0.01)
    assert result[f"startup_{slow[0]}_c{slow[1]}_us"] == pytest.approx(result["startup_us"])


@pytest.mark.parametrize("high, low", [(("en", "11111"), ("ramp", "00000")), (("ramp", "00000"), ("en", "11111"))])
def test_function_reports_the_higher_peak_in_either_order(tmp_path, capsys, high, low):
    start_ups(tmp_path, {high: {"bump": 0.04}, low: {"bump": 0.02}})
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["startup_peak_pct"] == pytest.approx(4.0, abs=0.05)
    assert result[f"startup_peak_{low[0]}_c{low[1]}_pct"] == pytest.approx(2.0, abs=0.05)


def test_function_peak_is_over_the_code_target(tmp_path, capsys):
    # A record at 11111 that peaks at 2.2 V is 38% under its target, not 10% over 2.0 V.
    start_ups(tmp_path, {("en", "11111"): {"bump": -0.38}})
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["startup_peak_en_c11111_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.5, 0.98), (0.98, 0.5)])
def test_function_release_extremes_in_either_order(tmp_path, capsys, early, late):
    start_ups(tmp_path, {("en", "00000"): {"release_fraction": early}, ("ramp", "11111"): {"release_fraction": late}})
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["release_min"] == pytest.approx(min(early, late, 0.9), abs=0.002)
    assert result["release_max"] == pytest.approx(max(early, late, 0.9), abs=0.002)


@pytest.mark.parametrize("changes, message", [
    ({("ramp", "11111"): {"kick_again": True}}, "does not release"),
    ({("en", "11111"): {"tau": 6e-6}}, "end of the record"),
])
def test_function_failures(tmp_path, capsys, changes, message):
    start_ups(tmp_path, changes)
    assert main(["function", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert message in captured.err


def test_function_without_a_record_fails(tmp_path, capsys):
    start_ups(tmp_path)
    (tmp_path / "function_ramp_c11111.raw").unlink()
    assert main(["function", "--dir", str(tmp_path)]) == 1
    assert "function_ramp_c11111.raw" in capsys.readouterr().err


def test_function_garbled_record_fails(tmp_path, capsys):
    start_ups(tmp_path)
    path = tmp_path / "function_en_c11111.raw"
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    assert main(["function", "--dir", str(tmp_path)]) == 1
    assert "function_en_c11111.raw" in capsys.readouterr().err


# ACCURACY

def code_walk(errors, wrong_bit_at=None):
    """VOUT steps through the 32 codes every 2 us from 1 us, with a relative error per code."""
    time = np.linspace(0, 65e-6, 65001)
    code = np.clip(np.floor((time - 1e-6) / 2e-6), 0, 31).astype(int)
    vout = (2.0 + 0.05 * code) * (1 + np.array([errors.get(k, 0.0) for k in range(32)])[code])
    # I_R1 = (16 + code) / 10 x I_R0, so the ratio is 4.7 at code 11111 alone.
    vectors = {"vout": vout, "vam_r1": (16 + code) * 1e-7, "vam_r0": 1e-6 * np.ones_like(time)}
    for bit in (4, 3, 2, 1, 0):
        level = ((code >> bit) & 1) * 5.0
        if wrong_bit_at is not None and bit == 0:
            level = np.where(code == wrong_bit_at, 5.0 - level, level)
        vectors[f"b{bit}"] = level
    vectors.update(en_h=5.0 * np.ones_like(time), t3=5.0 * np.ones_like(time), vin=5.0 * np.ones_like(time))
    # FB sits 1.5 mV above VREF at code 11111 and 0.4 mV below it at every other code
    vectors.update(fb=np.where(code == 31, 1.2015, 1.1996), vref=1.2 * np.ones_like(time))
    return time, vectors


@pytest.mark.parametrize("first, second", [(0.005, -0.008), (-0.008, 0.005)])
def test_accuracy_reports_the_worst_code_in_either_order(tmp_path, capsys, first, second):
    time, vectors = code_walk({5: first, 27: second})
    write_transient(tmp_path / "accuracy.raw", time, **vectors)
    assert main(["accuracy", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["error_pct"] == pytest.approx(0.8, abs=1e-3)
    assert result["worst_code"] == (27 if second == -0.008 else 5)
    assert result["ratio_11111"] == pytest.approx(4.7, rel=1e-6)
    assert result["drift_max_mv"] < 1e-6
    assert result["fb_offset_mv"] == pytest.approx(1.5, abs=1e-3)


def test_accuracy_ratio_is_read_at_code_11111(tmp_path, capsys):
    # The ratio reads 4.6 one code early and 1.6 at 00000, and the last code is lifted to 4.9.
    time, vectors = code_walk({})
    vectors["vam_r1"] = np.where(vectors["vam_r1"] > 4.65e-6, 4.9e-6, vectors["vam_r1"])
    write_transient(tmp_path / "accuracy.raw", time, **vectors)
    assert main(["accuracy", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["ratio_11111"] == pytest.approx(4.9, rel=1e-6)


def test_accuracy_with_a_wrong_level_shifter_fails(tmp_path, capsys):
    time, vectors = code_walk({}, wrong_bit_at=12)
    write_transient(tmp_path / "accuracy.raw", time, **vectors)
    assert main(["accuracy", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_accuracy_record_cut_short_fails(tmp_path, capsys):
    time, vectors = code_walk({})
    keep = time < 40e-6
    write_transient(tmp_path / "accuracy.raw", time[keep], **{name: wave[keep] for name, wave in vectors.items()})
    assert main(["accuracy", "--dir", str(tmp_path)]) == 1


# STAIRCASE

def staircase(dips=None, peaks=None, end=136e-6, error=0.0):
    """VOUT walks 00000 up to 11111 and back every 2 us from 10 us, 20 ns behind the code, with dips
    (or peaks) in mV 0.3 us after chosen steps."""
    time = np.linspace(0, end, int(end / 5e-9) + 1)
    step = np.clip(np.floor((time - 10.02e-6) / 2e-6), 0, 62).astype(int)
    code = np.where(step <= 31, step, 62 - step)
    vout = (2.0 + 0.05 * code) * (1 + error)
    for chosen, size in list((dips or {}).items()) + [(k, -v) for k, v in (peaks or {}).items()]:
        centre = 10e-6 + chosen * 2e-6 + 0.3e-6
        vout = vout - size * 1e-3 * np.exp(-(((time - centre) / 50e-9) ** 2))
    return time, vout


@pytest.mark.parametrize("up, down", [(80.0, 12.0), (62.0, 30.0)])
def test_staircase_reports_the_larger_excursion_in_either_order(tmp_path, capsys, up, down):
    time, vout = staircase(dips={16: up, 47: down})
    write_transient(tmp_path / "staircase.raw", time, vout=vout)
    assert main(["staircase", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    # A dip after an up step is read from the lower level, 50 mV under the new one.
    assert result["excursion_up_mv"] == pytest.approx(up - 50, abs=0.1)
    assert result["excursion_down_mv"] == pytest.approx(down, abs=0.1)
    assert result["worst_up_from"] == 15
    assert result["worst_down_from"] == 16
    assert result["excursion_mv"] == pytest.approx(max(up - 50, down), abs=0.1)


# 01111 to 10000 is step 16, where a 70 mV dip lies 20 mV under 2.75 V. Step 40 goes from 3.15 to
# 3.10 V, where an 85 mV peak stands 35 mV above the upper level.
@pytest.mark.parametrize("bumps, direction, expected, worst_from", [
    ({"dips": {16: 70.0}}, "up", 20.0, 15),
    ({"peaks": {40: 85.0}}, "down", 35.0, 23),
])
def test_staircase_single_excursion(tmp_path, capsys, bumps, direction, expected, worst_from):
    time, vout = staircase(**bumps)
    write_transient(tmp_path / "staircase.raw", time, vout=vout)
    assert main(["staircase", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    other = "down" if direction == "up" else "up"
    assert result[f"excursion_{direction}_mv"] == pytest.approx(expected, abs=0.1)
    assert result[f"worst_{direction}_from"] == worst_from
    assert result[f"excursion_{other}_mv"] == pytest.approx(0.0, abs=0.1)
    assert result["excursion_mv"] == pytest.approx(expected, abs=0.1)


def test_staircase_cut_short_fails(tmp_path, capsys):
    time, vout = staircase(end=100e-6)
    write_transient(tmp_path / "staircase.raw", time, vout=vout)
    assert main(["staircase", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_staircase_off_target_fails(tmp_path, capsys):
    time, vout = staircase(error=-0.1)
    write_transient(tmp_path / "staircase.raw", time, vout=vout)
    assert main(["staircase", "--dir", str(tmp_path)]) == 1


def test_staircase_without_its_file_fails(tmp_path, capsys):
    assert main(["staircase", "--dir", str(tmp_path)]) == 1


def buffer_steps(path, tau=0.6366e-9, slew=200e6, small=0.01, large=0.5, source=110e-6, supply=120e-6):
    time = np.linspace(0, 1e-6, 20001)
    pgate = np.full_like(time, -1.3)
    after = time >= 100e-9
    pgate[after] += small * (1 - np.exp(-(time[after] - 100e-9) / tau))
    ramp = time >= 500e-9
    pgate[ramp] += np.minimum(slew * (time[ramp] - 500e-9), large)
    write_transient(path / "model_buffer_step.raw", time, pgate=pgate)
    if source is not None:
        write_transient(path / "model_buffer_op.raw", np.array([0.0, 1.0]), supply=np.full(2, supply),
                        source=np.full(2, source), pgate=np.full(2, -1.3))


def test_buffer_pole_and_slew(tmp_path, capsys):
    buffer_steps(tmp_path)
    assert main(["buffer", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["pole_mhz"] == pytest.approx(250, rel=0.01)
    assert found["slew_v_per_us"] == pytest.approx(200, rel=0.02)
    assert found["slew_current_ua"] == pytest.approx(110, rel=1e-6)


def test_buffer_slew_current_is_the_source_not_the_supply(tmp_path, capsys):
    buffer_steps(tmp_path, source=11e-6, supply=21e-6)
    assert main(["buffer", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["slew_current_ua"] == pytest.approx(11, rel=1e-6)


def test_buffer_without_small_step_fails(tmp_path):
    buffer_steps(tmp_path, small=0.0)
    assert main(["buffer", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("source", [None, 0.0, -5e-6])
def test_buffer_without_a_source_current_fails(tmp_path, capsys, source):
    buffer_steps(tmp_path, source=source)
    assert main(["buffer", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_function_release_reading_ignores_alternating_points(tmp_path, capsys):
    # A meter current that alternates 4% from point to point around its true value reads the true value.
    start_ups(tmp_path)
    path = tmp_path / "function_en_c00000.raw"
    end = 42e-6
    time = np.linspace(0, end, int(end / 5e-9) + 1)
    unit = -1e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    unit = unit * (1 + 0.04 * (-1) ** np.arange(len(time)) * (time < 20e-6))
    vout = 2.0 * (1 - np.exp(-np.clip(time - 1.2e-6, 0, None) / 1e-6))
    release = 1e-6 - 1e-6 * np.log(0.1)
    kick = np.where((time > 1e-6) & (time < release), 5.0, 0.0)
    enable = np.interp(time, [0, 1e-6, 1.005e-6, end], [0, 0, 1.8, 1.8])
    write_transient(path, time, vout=vout, en=enable, vin=np.full(len(time), 5.0), **{"xdut.xbias.su": kick, "vunit": unit})
    assert main(["function", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["release_en_c00000"] == pytest.approx(0.9, abs=0.003)
