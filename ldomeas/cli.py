import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import signal as filters

from ldomeas.errors import MeasurementError
from ldomeas.fit import slew_rate, step_time_constant
from ldomeas.headroom import report as headroom_report
from ldomeas.loop import margins, read_tian
from ldomeas.raw import read_raw
from ldomeas.transient import settling_time, step_excursion_mv, undershoot_mv

LOOP_NAME = re.compile(r"^tian_(vfb|pgate)_c([01]{5})_(0ma|0p5ma|2p5ma)\.raw$")
SERVO_NAME = re.compile(r"^tian_servo_t([01]{4})\.raw$")
LOADED = ("0p5ma", "2p5ma")


def loop_file(probe, code, load):
    return f"tian_{probe}_c{code}_{load}.raw"


def servo_file(trim):
    return f"tian_servo_t{trim}.raw"


def _folder(argument):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set and no --dir was given")
    return Path(folder)


def _codes(text, width):
    codes = [code for code in text.split(",") if code]
    if not codes or any(not re.fullmatch(f"[01]{{{width}}}", code) for code in codes):
        raise MeasurementError(f"'{text}' is not a comma-separated list of {width}-bit codes")
    return codes


def _collect(folder, patterns, name_format, expected, file_name):
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is not a folder")
    found = {}
    for pattern in patterns:
        for path in sorted(folder.glob(pattern)):
            match = name_format.match(path.name)
            if not match:
                raise MeasurementError(f"{path.name} does not follow the Tian file naming")
            found[match.groups()] = path
    missing = [key for key in expected if key not in found]
    if missing:
        names = ", ".join(file_name(*key) for key in missing)
        raise MeasurementError(f"no raw file in {folder} for {names}")
    return found


def _measure(found):
    results = {}
    for key, path in found.items():
        frequency, ratio = read_tian(path)
        try:
            loop = margins(frequency, ratio)
            gain_margin = loop.gain_margin
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from error
        results[key] = (loop, gain_margin)
    return results


def _case_line(label, loop, gain_margin):
    crossings = ", ".join(f"{crossing.margin:.1f} deg at {crossing.frequency / 1e6:.4g} MHz" for crossing in loop.unity)
    return f"case {label}: pm {loop.phase_margin:.2f} deg, gm {gain_margin:.2f} dB, crossings {crossings}"


def loop_command(arguments):
    folder = _folder(arguments.dir)
    codes = _codes(arguments.codes, 5)
    if len(codes) < 2:
        raise MeasurementError("the crossover ratio needs two codes or more")
    noload_codes = _codes(arguments.noload_codes, 5)
    expected = [(probe, code, load) for probe in ("vfb", "pgate") for code in codes for load in LOADED]
    expected += [(probe, code, "0ma") for probe in ("vfb", "pgate") for code in noload_codes]
    results = _measure(_collect(folder, ("tian_vfb_*.raw", "tian_pgate_*.raw"), LOOP_NAME, expected, loop_file))

    # The stability row covers the loaded cases; the no-load margin is printed apart.
    loaded = [result for (_, _, load), result in results.items() if load in LOADED]
    unloaded = [result for (_, _, load), result in results.items() if load == "0ma"]
    pm_min = min(loop.phase_margin for loop, _ in loaded)
    gm_min = min(gain_margin for _, gain_margin in loaded)
    pm_noload = min(loop.phase_margin for loop, _ in unloaded)
    gm_noload = min(gain_margin for _, gain_margin in unloaded)
    crossover = {}
    for (probe, code, load), (loop, _) in results.items():
        if probe == "vfb" and load in LOADED:
            crossover.setdefault(load, []).append(loop.crossover)
    fc_min = min(min(values) for values in crossover.values())
    fc_ratio = max(max(values) / min(values) for values in crossover.values())

    for key in sorted(results):
        loop, gain_margin = results[key]
        print(_case_line(f"{key[0]} c{key[1]} {key[2]}", loop, gain_margin))
    print(f"pm_min_deg = {pm_min:.3f}")
    print(f"gm_min_db = {gm_min:.3f}")
    print(f"fc_min_mhz = {fc_min / 1e6:.4f}")
    print(f"fc_ratio = {fc_ratio:.4f}")
    print(f"pm_noload_deg = {pm_noload:.3f}")
    print(f"gm_noload_db = {gm_noload:.3f}")


def servo_command(arguments):
    folder = _folder(arguments.dir)
    expected = [(trim,) for trim in _codes(arguments.trims, 4)]
    results = _measure(_collect(folder, ("tian_servo_*.raw",), SERVO_NAME, expected, servo_file))

    for key in sorted(results):
        loop, gain_margin = results[key]
        print(_case_line(f"servo t{key[0]}", loop, gain_margin))
    print(f"pm_deg = {min(loop.phase_margin for loop, _ in results.values()):.3f}")
    print(f"fc_khz = {min(loop.crossover for loop, _ in results.values()) / 1e3:.4f}")
    _print_headroom(folder, [(f"t{trim}", f"headroom_t{trim}.txt") for (trim,) in expected])


def _print_headroom(folder, cases):
    lowest = []
    for label, name in cases:
        lines, margin = headroom_report(label, folder / name)
        print("\n".join(lines))
        if margin is not None:
            print(f"headroom_{label}_v = {margin:.4f}")
            lowest.append(margin)
    if lowest:
        print(f"headroom_v = {min(lowest):.4f}")


def psrr_command(arguments):
    folder = _folder(arguments.dir)
    _print_headroom(folder, [(f"c{code}", f"headroom_c{code}.txt") for code in ("11111", "00000")])


def _transient(folder, name, *vectors):
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"no raw file {path}")
    plots = read_raw(path)
    if len(plots) != 1:
        raise MeasurementError(f"{name} holds {len(plots)} plots, one transient expected")
    plot = plots[0]
    return [np.real(plot.scale)] + [np.real(plot.vector(vector)) for vector in vectors]


def _crossings(time, wave, rising):
    """Times at which a logic waveform crosses half its swing, in one direction."""
    level = (wave.min() + wave.max()) / 2
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    return [time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i]) for i in index]


def _window(time, wave, end):
    keep = time <= end
    return time[keep], wave[keep]


START_RECORDS = (("en", "00000"), ("en", "11111"), ("ramp", "00000"), ("ramp", "11111"))
START_TARGETS = {"00000": 2.0, "11111": 3.55}


def startup_record(time, vout, start, target, kick, unit):
    """Settling time, peak over target in %, and the unit current at the kick's release over its final value.

    The record must end settled; the kick is read as a logic wave and must fall after `start`
    and stay low to the end. The unit current is a mean over 200 ns, at the end and at the release.
    """
    settle = settling_time(time, vout, start, target)
    after = time >= start
    peak = 100 * (vout[after].max() / target - 1)

    falls = [edge for edge in _crossings(time, kick, rising=False) if edge > start]
    level = (kick.min() + kick.max()) / 2
    if not falls or kick[-1] > level:
        raise MeasurementError("the start-up kick does not release")
    final = np.abs(_average(time, unit, time[-1] - 200e-9, time[-1]))
    if final == 0:
        raise MeasurementError("the unit current is zero at the end of the record")
    # The meter's current carries the gate's displacement current, which alternates from point to
    # point while PBIAS moves, so it is averaged over 200 ns around the release.
    window = (max(falls[-1] - 100e-9, time[0]), min(falls[-1] + 100e-9, time[-1]))
    release = abs(_average(time, unit, *window)) / final
    return settle, peak, release, len(falls)


def function_command(arguments):
    folder = _folder(arguments.dir)
    results = {}
    for start_kind, code in START_RECORDS:
        name = f"function_{start_kind}_c{code}.raw"
        time, vout, enable, supply, kick, unit = _transient(folder, name, "vout", "en", "vin", "xdut.xbias.su", "vunit")
        if start_kind == "en":
            edges = _crossings(time, enable, rising=True)
            if len(edges) != 1:
                raise MeasurementError(f"{name}: EN rises {len(edges)} times, once expected")
            start = edges[0]
        else:
            moving = np.nonzero(supply > supply[0] + 1e-4 * np.ptp(supply))[0]
            if len(moving) == 0 or moving[0] == 0:
                raise MeasurementError(f"{name}: VIN does not ramp up from zero")
            start = time[moving[0] - 1]
        if code == "00000" and start_kind == "en":
            keep = time <= arguments.first_code_change
            time, vout, kick, unit = time[keep], vout[keep], kick[keep], unit[keep]
        try:
            results[(start_kind, code)] = startup_record(time, vout, start, START_TARGETS[code], kick, unit)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from error

    for (start_kind, code), (settle, peak, release, releases) in results.items():
        print(f"startup_{start_kind}_c{code}_us = {settle * 1e6:.4f}")
        print(f"startup_peak_{start_kind}_c{code}_pct = {peak:.4f}")
        print(f"release_{start_kind}_c{code} = {release:.4f}")
        print(f"releases_{start_kind}_c{code} = {releases}")
    values = list(results.values())
    print(f"startup_us = {max(value[0] for value in values) * 1e6:.4f}")
    print(f"startup_peak_pct = {max(value[1] for value in values):.4f}")
    print(f"release_min = {min(value[2] for value in values):.4f}")
    print(f"release_max = {max(value[2] for value in values):.4f}")


def _ringing_mv(time, wave, start, end, corner):
    """Largest excursion of VOUT above `corner` in frequency, between start and end."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasurementError(f"ringing window {start:.3g} to {end:.3g} s is not inside the record")
    step = 1 / (20 * corner)
    grid = np.arange(start, end, step)
    uniform = np.interp(grid, time, wave)
    high_pass = filters.butter(4, corner, btype="highpass", fs=1 / step, output="sos")
    return np.abs(filters.sosfiltfilt(high_pass, uniform)).max() * 1e3


def burst_command(arguments):
    folder = _folder(arguments.dir)
    lines, dips, peaks = [], [], []
    for code in ("00000", "11111"):
        time, vout = _transient(folder, f"burst_c{code}.raw", "vout")
        dips.append(undershoot_mv(time, vout, arguments.step, after=arguments.release - arguments.step))
        # A load step always pulls VOUT down, so no dip means a broken run or a wrong window.
        if dips[-1] <= 0:
            raise MeasurementError(f"burst_c{code}.raw: the undershoot is {dips[-1]:.3f} mV, no dip")
        ring = _ringing_mv(time, vout, arguments.step + 0.3e-6, arguments.release, 10e6)

        # The release is read as an undershoot of the inverted output.
        peaks.append(undershoot_mv(time, -vout, arguments.release))
        lines += [f"undershoot_c{code}_mv = {dips[-1]:.3f}", f"ring_c{code}_mv = {ring:.4f}",
                  f"overshoot_c{code}_mv = {peaks[-1]:.3f}"]
    print("\n".join(lines))
    print(f"overshoot_mv = {max(peaks):.3f}")
    print(f"undershoot_mv = {max(dips):.3f}")


def code_step(time, vout, code, high, low):
    """Settling and excursions of VOUT for a code that rises once and falls once, in s and mV."""
    up = _crossings(time, code, rising=True)
    down = _crossings(time, code, rising=False)
    if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
        raise MeasurementError("the code must rise once and then fall once")
    rising_time, rising_wave = _window(time, vout, down[0])
    settle_up = settling_time(rising_time, rising_wave, up[0], high)
    settle_down = settling_time(time, vout, down[0], low)
    excursion_up, _, _ = step_excursion_mv(time, vout, up[0], down[0])
    excursion_down, _, _ = step_excursion_mv(time, vout, down[0], time[-1])
    return {"excursion_up_mv": excursion_up, "excursion_down_mv": excursion_down,
            "settle_up": settle_up, "settle_down": settle_down}


def buffer_command(arguments):
    folder = _folder(arguments.dir)
    time, pgate = _transient(folder, "model_buffer_step.raw", "pgate")
    tau = step_time_constant(time, pgate, arguments.small, arguments.large - 10e-9)
    slew = slew_rate(time, pgate, arguments.large, arguments.end)

    # The source's current lifts PGATE, and the model takes its gate slew from it.
    path = folder / "model_buffer_op.raw"
    plots = read_raw(path)
    if len(plots) != 1:
        raise MeasurementError(f"{path.name} holds {len(plots)} plots, one operating point expected")
    source = float(np.real(plots[0].vector("source")[0]))
    if source <= 0:
        raise MeasurementError(f"{path.name}: the buffer's source carries {source:.3g} A")
    print(f"pole_mhz = {1e-6 / (2 * np.pi * tau):.4f}")
    print(f"slew_v_per_us = {abs(slew) * 1e-6:.4f}")
    print(f"slew_current_ua = {source * 1e6:.3f}")


def codestep_command(arguments):
    folder = _folder(arguments.dir)
    time, vout, code = _transient(folder, "codestep.raw", "vout", "code0")
    try:
        step = code_step(time, vout, code, arguments.high, arguments.low)
    except MeasurementError as error:
        raise MeasurementError(f"codestep.raw: {error}") from error
    print(f"excursion_up_mv = {step['excursion_up_mv']:.3f}")
    print(f"excursion_down_mv = {step['excursion_down_mv']:.3f}")
    print(f"settle_up_us = {step['settle_up'] * 1e6:.4f}")
    print(f"settle_down_us = {step['settle_down'] * 1e6:.4f}")
    print(f"settle_us = {max(step['settle_up'], step['settle_down']) * 1e6:.4f}")


def staircase_code(step):
    """Code held during step `step` of the staircase: 0 up to 31, then back down to 0."""
    return step if step <= 31 else 62 - step


def staircase_command(arguments):
    folder = _folder(arguments.dir)
    time, vout = _transient(folder, "staircase.raw", "vout")
    end = arguments.start + 63 * arguments.hold
    if time[-1] < end:
        raise MeasurementError(f"staircase.raw ends at {time[-1]:.4g} s, before the last step ends at {end:.4g} s")

    worst = {"up": (0.0, 0), "down": (0.0, 0)}
    for step in range(1, 63):
        edge = arguments.start + step * arguments.hold
        excursion, before, after = step_excursion_mv(time, vout, edge, edge + arguments.hold)
        for level, code in ((before, staircase_code(step - 1)), (after, staircase_code(step))):
            target = 2.0 + 0.05 * code
            if abs(level / target - 1) > 0.03:
                raise MeasurementError(f"VOUT settles at {level:.4f} V at code {code:05b}, not near {target:.2f} V")
        direction = "up" if step <= 31 else "down"
        if excursion >= worst[direction][0]:
            worst[direction] = (excursion, step)

    for direction in ("up", "down"):
        excursion, step = worst[direction]
        print(f"worst_{direction}_from = {staircase_code(step - 1)}")
        print(f"excursion_{direction}_mv = {excursion:.3f}")
    print(f"excursion_mv = {max(worst['up'][0], worst['down'][0]):.3f}")


def _average(time, wave, start, end):
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    values = np.interp(grid, time, wave)
    return np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (end - start)


def accuracy_command(arguments):
    folder = _folder(arguments.dir)
    names = ("vout", "vam_r1", "vam_r0", "b4", "b3", "b2", "b1", "b0", "en_h", "t3", "vin", "fb", "vref")
    time, vout, i_r1, i_r0, *bits, enable, trim, supply, feedback, reference = _transient(folder, "accuracy.raw", *names)
    if time[-1] < arguments.start + 32 * arguments.hold:
        raise MeasurementError(f"accuracy.raw ends at {time[-1]:.3g} s, before the last code")

    errors, drifts, faults = [], [], []
    # Each reading stops 20 ns short of the next code's edge.
    guard = 20e-9
    for code in range(32):
        end = arguments.start + (code + 1) * arguments.hold - guard
        window = arguments.window
        level = _average(time, vout, end - window, end)
        earlier = _average(time, vout, end - 2 * window, end - window)
        errors.append(100 * abs(level / (2.0 + 0.05 * code) - 1))
        drifts.append(abs(level - earlier) * 1e3)

        # Level-shifter outputs must carry the code at the end of its step
        middle = end - window / 2
        half = np.interp(middle, time, supply) / 2
        wanted = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
        seen = [int(np.interp(middle, time, wave) > half) for wave in bits]
        if seen != wanted or np.interp(middle, time, enable) < half or np.interp(middle, time, trim) < half:
            faults.append(code)
    if faults:
        raise MeasurementError(f"level-shifter outputs are wrong at codes {faults}")

    end = arguments.start + 32 * arguments.hold - guard
    ratio = _average(time, i_r1, end - arguments.window, end) / _average(time, i_r0, end - arguments.window, end)
    offset = _average(time, feedback - reference, end - arguments.window, end)
    worst = int(np.argmax(errors))
    print(f"worst_code = {worst}")
    print(f"drift_max_mv = {max(drifts):.4f}")
    print(f"ratio_11111 = {ratio:.6f}")
    print(f"fb_offset_mv = {offset * 1e3:.4f}")
    print(f"error_pct = {errors[worst]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ldomeas")
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="margins of the regulation and PGATE loops")
    loop.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    loop.add_argument("--codes", default="00000,10000,11111", help="codes run at 0.5 and 2.5 mA")
    loop.add_argument("--noload-codes", default="00000,10000,11111", help="codes run with no load")
    loop.set_defaults(run=loop_command)

    servo = commands.add_parser("servo", help="margin of the reference-current servo")
    servo.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    servo.add_argument("--trims", default="0000,1000,1111", help="trim codes run")
    servo.set_defaults(run=servo_command)

    psrr = commands.add_parser("psrr", help="headroom of the reference branch at the psrr bench's operating points")
    psrr.add_argument("--dir", help="folder of the headroom files (default $SIGNOFF_DIR)")
    psrr.set_defaults(run=psrr_command)

    function = commands.add_parser("function", help="start-up at codes 00000 and 11111 from EN and from a VIN ramp")
    function.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    function.add_argument("--first-code-change", type=float, default=22e-6, help="end of the start-up at 00000 from EN, s")
    function.set_defaults(run=function_command)

    burst = commands.add_parser("burst", help="undershoot and ringing of the write burst")
    burst.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    burst.add_argument("--step", type=float, default=4e-6, help="start of the load step, s")
    burst.add_argument("--release", type=float, default=9e-6, help="start of the load release, s")
    burst.set_defaults(run=burst_command)

    buffer = commands.add_parser("buffer", help="PGATE pole and slew of the gate buffer from steps of EAOUT")
    buffer.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    buffer.add_argument("--small", type=float, default=100e-9, help="time of the small step, s")
    buffer.add_argument("--large", type=float, default=500e-9, help="time of the large step, s")
    buffer.add_argument("--end", type=float, default=990e-9, help="end of the large step's record, s")
    buffer.set_defaults(run=buffer_command)

    codestep = commands.add_parser("codestep", help="settling after a code change up and back")
    codestep.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    codestep.add_argument("--high", type=float, default=3.55, help="VOUT at code 11111, V")
    codestep.add_argument("--low", type=float, default=2.0, help="VOUT at code 00000, V")
    codestep.set_defaults(run=codestep_command)

    staircase = commands.add_parser("staircase", help="largest excursion outside each one-step code change")
    staircase.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    staircase.add_argument("--start", type=float, default=10e-6, help="time at which code 00000 starts, s")
    staircase.add_argument("--hold", type=float, default=2e-6, help="time each code is held, s")
    staircase.set_defaults(run=staircase_command)

    accuracy = commands.add_parser("accuracy", help="error of every code from a transient that walks the codes")
    accuracy.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    accuracy.add_argument("--start", type=float, default=1e-6, help="time at which code 00000 starts, s")
    accuracy.add_argument("--hold", type=float, default=2e-6, help="time each code is held, s")
    accuracy.add_argument("--window", type=float, default=100e-9, help="averaging window at the end of each step, s")
    accuracy.set_defaults(run=accuracy_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasurementError as error:
        print(f"ldomeas {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
