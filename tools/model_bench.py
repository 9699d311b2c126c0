import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ldomeas.cli import code_step  # noqa: E402
from ldomeas.errors import MeasurementError  # noqa: E402
from ldomeas.fit import first_order_fit, mirror_lag, settling_tail, slew_rate, step_time_constant  # noqa: E402
from ldomeas.loop import margins, read_tian  # noqa: E402
from ldomeas.raw import read_raw  # noqa: E402
from ldomeas.transient import settling_time, undershoot_mv  # noqa: E402

OSDI = ROOT / "build/model/ldo.osdi"
SOURCE = ROOT / "model/ldo.va"
LOADS = {"0p5ma": 0.5e-3, "2p5ma": 2.5e-3}
CODES = ("00000", "11111")  # burst codes, where the block benches run
V_REF = 1.2
KNEE = 0.02  # v_knee of the model
BURST_STEP, BURST_RELEASE = 4e-6, 9e-6
TAIL_SHARE = 1.2  # XMT over XMD in ldo_ea
TIMEOUT = 900

# Fitted at both codes and interpolated in V_OUT by the model; the capacitances are averaged.
PAIRED = ("tail_follow", "tail_slope", "copy_sat", "copy_knee", "copy_shift", "tail_gain", "gm_per_amp", "i_tail", "copy_ratio", "f_gm", "gm_zero_ratio", "r_out",
          "v_rest", "gm_cas", "i_min", "i_buffer", "k_follower", "vt_follower", "g_source", "v_source", "g_kick",
          "tau_kick", "k_pass", "vt_pass", "theta_pass", "lambda_pass")
AVERAGED = ("c_ff", "c_fb", "c_gs", "c_eaout", "c_c", "c_pgate", "c_out", "tail_fixed")

# Comparisons beside the transistors: code 11111 at 2.5 mA, VIN 4.5 V for the rejection
COMPARE_LOAD = 2.5e-3
PSRR_VIN = 4.5
PSRR_FREQUENCY = 100e3
STARTUP_EDGE = 1e-6
STARTUP_LOAD = 1e-3


# SIMULATION

def simulate(folder, name, title, body):
    """Run one ngspice deck in `folder` on signoff's header and cells; any error line fails the bench."""
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [body]) + "\n")
    log = folder / f"{name}.log"
    start = clock.monotonic()
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name}: ngspice ran past {TIMEOUT} s") from error
    log.write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {run.returncode}'}), see {log}")
    print(f"# {name}: {clock.monotonic() - start:.1f} s")


def bench_body(path, parameters):
    """A bench deck without its title line, its own parameters set to the values given."""
    lines = path.read_text().splitlines()[1:]
    for name, value in parameters.items():
        pattern = re.compile(rf"^(\.param\b.*\b{name}=)(\S+)(.*)$", re.IGNORECASE)
        matches = [i for i, line in enumerate(lines) if pattern.match(line)]
        if len(matches) != 1:
            raise MeasurementError(f"{path.name} does not set .param {name} once")
        lines[matches[0]] = pattern.sub(lambda m: f"{m.group(1)}{value:.6g}{m.group(3)}", lines[matches[0]])
    return "\n".join(lines)


def plot(folder, name):
    plots = read_raw(folder / name)
    if len(plots) != 1:
        raise MeasurementError(f"{name} holds {len(plots)} plots, one expected")
    return plots[0]


def scalar(result, name):
    return float(np.real(result.vector(name)[0]))


def capacitance(frequency, admittance, low, high):
    """Median of Im(Y)/omega in a band; the admittance must be capacitive there."""
    keep = (frequency >= low) & (frequency <= high)
    if not np.any(keep):
        raise MeasurementError(f"no point between {low:.3g} and {high:.3g} Hz")
    values = admittance[keep].imag / (2 * np.pi * frequency[keep])
    if np.any(values <= 0):
        raise MeasurementError("the admittance is not capacitive in its band")
    return float(np.median(values))


def wire_loads():
    """Estimated wire capacitances of the top netlist, by net."""
    loads = {}
    for line in (ROOT / "spice/ldo.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("CW_"):
            value = re.fullmatch(r"([\d.]+)([fp])", words[3].lower())
            if not value:
                raise MeasurementError(f"wire load value {words[3]} not read")
            loads[words[1].upper()] = float(value.group(1)) * {"f": 1e-15, "p": 1e-12}[value.group(2)]
    for net in ("PGATE", "EAOUT", "FB", "VOUT"):
        if net not in loads:
            raise MeasurementError(f"spice/ldo.spice has no wire load on {net}")
    return loads


def overdrive(v, knee):
    return 0.5 * (v + np.sqrt(v * v + 4 * knee * knee))


def mobility_law(points, knee=KNEE):
    """k, vt and theta of k * o^2 / (1 + theta * o), o = overdrive(vsg - vt), through the current and gm at two points."""
    def residuals(unknowns):
        k, vt, theta = np.exp(unknowns[0]), unknowns[1], np.exp(unknowns[2])
        found = []
        for p in points:
            x = p["vsg"] - vt
            o = overdrive(x, knee)
            slope = 0.5 * (1 + x / np.sqrt(x * x + 4 * knee * knee))
            found += [np.log(k * o * o / (1 + theta * o) / p["pass"]),
                      np.log(k * o * (2 + theta * o) / (1 + theta * o) ** 2 * slope / p["gm"])]
        return found

    k = float(np.exp(np.mean([np.log(p["gm"] ** 2 / (4 * p["pass"])) for p in points])))
    vt = float(np.mean([p["vsg"] - np.sqrt(p["pass"] / k) for p in points]))
    fit = optimize.least_squares(residuals, [np.log(k), vt, np.log(0.1)])
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > 0.03:
        raise MeasurementError(f"a square law with mobility reduction misses the pass device by {100 * worst:.1f}%")
    return float(np.exp(fit.x[0])), float(fit.x[1]), float(np.exp(fit.x[2]))


def square_law(current, gm, gate, knee=KNEE):
    """k and vt of k * overdrive(vgs - vt)^2 with the model's smooth knee, through a current, its gm and its gate."""
    def gm_of(value):
        x = value - knee**2 / value
        return 2 * current / value * 0.5 * (1 + x / np.sqrt(x * x + 4 * knee**2))

    # gm over the knee peaks and then falls as 2 I / overdrive; the strong-inversion side is wanted.
    peak = optimize.minimize_scalar(lambda v: -gm_of(v), bounds=(knee / 10, 1.0), method="bounded").x
    if not gm_of(peak) > gm > gm_of(5.0):
        raise MeasurementError(f"no square law gives {gm:.3g} S at {current:.3g} A")
    value = optimize.brentq(lambda v: gm_of(v) - gm, peak, 5.0)
    return current / value**2, gate - (value - knee**2 / value)


# BLOCK BENCHES

def core_bench(folder):
    simulate(folder, "model_core", "falloff-ldo model bench: core", bench_body(ROOT / "benches/model_core.sp", {}))
    step = plot(folder, "model_core_step.raw")
    time = np.real(step.scale)
    mirror = np.real(step.vector("mirror"))
    settled = lambda end: float(np.mean(np.interp(np.linspace(end - 100e-9, end, 11), time, mirror)))
    low, high = settled(3e-6), settled(6e-6)
    r1 = float(np.median(np.real(step.vector("r1"))))
    r_tap = V_REF / float(np.median(np.real(step.vector("string"))))
    lag = mirror_lag(time, mirror, [3e-6, 6e-6])
    fb = plot(folder, "model_core_fb.raw")
    c_fb = capacitance(np.real(fb.scale), fb.vector("fb_current"), 1e6, 10e6)

    # I_R1 ripple from VIN, a capacitance with a pole, in the units at code 00000
    ripple = plot(folder, "model_core_ripple.raw")
    frequency = np.real(ripple.scale)
    coupling = first_order_fit(frequency, ripple.vector("ripple") / (2j * np.pi * frequency), band=(1e4, 1e6))

    # Map V_REF*(1 + gain*(16 + code)/10*R1/R_tap) + offset through codes 00000 and 11111
    ratio = r1 / r_tap
    vout = V_REF + np.array([low, high]) * r1
    gain = (vout[1] - vout[0]) / (V_REF * 3.1 * ratio)
    offset = vout[0] - V_REF * (1 + gain * 1.6 * ratio)
    return {"r1": r1, "r_tap": r_tap, "map_gain": gain, "map_offset": offset, "tau_switch": lag.tau_switch,
            "tau_mirror": lag.tau_high, "i_mirror": lag.current_high, "mirror_exponent": lag.exponent,
            "tau_mirror_low": lag.tau_low, "ir1": (low, high), "c_fb_core": c_fb, "i_r0": V_REF / r_tap,
            "c_ripple": coupling.gain, "f_ripple": coupling.pole_hz, "i_ripple": low}


def ea_bench(folder, vout, ir1, ibias):
    body = bench_body(ROOT / "benches/model_ea.sp", {"vout": vout, "ir1": ir1, "ibias": ibias})
    simulate(folder, "model_ea", "falloff-ldo model bench: error amplifier", body)
    found = {}
    for load in LOADS:
        op = plot(folder, f"model_ea_op_{load}.raw")
        if abs(scalar(op, "residue")) > 1e-7:
            raise MeasurementError(f"model_ea at {load}: the FB servo leaves {scalar(op, 'residue'):.3g} A at EAOUT")
        run = plot(folder, f"model_ea_gm_{load}.raw")
        frequency = np.real(run.scale)
        zout_run = plot(folder, f"model_ea_zout_{load}.raw")
        impedance = zout_run.vector("zout")
        coupled = plot(folder, f"model_ea_tail_ac_{load}.raw")
        # EAOUT's own impedance, without the path through the pass device's copy into the tail:
        # EAOUT moves by K per ampere into the tail node, read from the tail run with the copy's
        # own current added to the injected ampere, and the impedance run's copy current is taken
        # back out at that K. The model carries the copy in its tail current instead.
        per_tail = coupled.vector("tail_eaout") / (1 + coupled.vector("tail_copy"))
        own = impedance - per_tail * zout_run.vector("zout_copy")
        zout = first_order_fit(frequency, own, band=(1e3, 30e6))
        # Of each ampere into the tail node, EAOUT takes K over its own impedance.
        flat = (frequency >= 1e3) & (frequency <= 1e4)
        tail_gain = float(np.median(np.real(per_tail[flat] / own[flat])))
        # The copy's share of a small change of the pass current, at this load
        copy_slope = float(np.median(np.real(zout_run.vector("zout_copy")[flat] / zout_run.vector("zout_pass")[flat])))
        gm = first_order_fit(frequency, run.vector("gain") / impedance, band=(1e5, 50e6), zero=True)
        c_ff = capacitance(frequency, -run.vector("ff"), 1e5, 10e6)
        c_gs = capacitance(frequency, coupled.vector("coupled") / coupled.vector("tail"), 1e5, 10e6)
        # The tail node follows FB by the input device's gm over the tail node's conductance.
        low = (frequency >= 1e5) & (frequency <= 1e6)
        tail_impedance = float(np.median(np.real(coupled.vector("tail")[low])))
        cc_run = plot(folder, f"model_ea_cc_{load}.raw")
        cc = first_order_fit(frequency, cc_run.vector("cc") / impedance / (2j * np.pi * frequency), band=(1e5, 300e6))
        found[load] = {
            "gm": gm.gain, "f_pole": gm.pole_hz, "f_zero": gm.zero_hz, "c_ff": c_ff,
            "c_gs": c_gs, "tail_node": scalar(op, "tail"), "frequency": frequency,
            "follow": run.vector("follow"), "fb_ac": run.vector("fb"), "tail_follow": gm.gain * tail_impedance,
            "c_c": cc.gain, "f_x": cc.pole_hz, "r_out": zout.gain, "tail_gain": tail_gain, "copy_slope": copy_slope, "c_eaout": 1 / (2 * np.pi * zout.pole_hz * zout.gain),
            "copy": scalar(op, "copy"), "pass": scalar(op, "pass"), "i_min": scalar(op, "minimum"),
            "eaout": scalar(op, "eaout"), "offset": scalar(op, "offset"),
        }
        if gm.gain <= 0 or cc.gain <= 0 or zout.gain <= 0:
            raise MeasurementError(f"model_ea at {load}: a gain, Cc or output resistance is not positive")
    return found


def buffer_bench(folder, vout, ir1, ibias, imin):
    body = bench_body(ROOT / "benches/model_buffer.sp", {"vout": vout, "ir1": ir1, "ibias": ibias, "imin": imin})
    simulate(folder, "model_buffer", "falloff-ldo model bench: buffer", body)
    op = plot(folder, "model_buffer_op.raw")
    step = plot(folder, "model_buffer_step.raw")
    time, pgate = np.real(step.scale), np.real(step.vector("pgate"))
    eaout = np.real(step.vector("eaout"))
    if abs(pgate[0] - scalar(op, "pgate")) > 1e-3:
        raise MeasurementError("model_buffer: the transient does not start from the operating point")
    source = scalar(op, "source")
    if source <= 0:
        raise MeasurementError("model_buffer: the source current is not positive")
    settled = lambda wave, start, end: np.interp(end, time, wave) - np.interp(start, time, wave)
    # A weak source leaves no kick to tell apart, and the small step is then one pole.
    try:
        share, tau_slow, tau_fast = settling_tail(time, pgate, 100e-9, 490e-9)
    except MeasurementError:
        share, tau_slow, tau_fast = 0.0, 0.0, step_time_constant(time, pgate, 100e-9, 490e-9)
    return {"i_buffer": source, "shift": scalar(op, "shift"), "pgate": scalar(op, "pgate"),
            "gain": settled(pgate, 99e-9, 490e-9) / settled(eaout, 99e-9, 490e-9),
            "share": share, "tau_slow": tau_slow, "tau": tau_fast,
            "slew": slew_rate(time, pgate, 500e-9, 990e-9), "swing": settled(pgate, 499e-9, 990e-9)}


def pass_bench(folder, vout, ir1, ibias, imin):
    body = bench_body(ROOT / "benches/model_pass.sp", {"vout": vout, "ir1": ir1, "ibias": ibias, "imin": imin})
    simulate(folder, "model_pass", "falloff-ldo model bench: pass device", body)
    found = {}
    for load in LOADS:
        op = plot(folder, f"model_pass_op_{load}.raw")
        gate_run = plot(folder, f"model_pass_gm_{load}.raw")
        frequency = np.real(gate_run.scale)
        low = frequency <= 100e3
        gm = -np.median(np.real(gate_run.vector("drain")[low] / gate_run.vector("gate")[low]))
        out_run = plot(folder, f"model_pass_out_{load}.raw")
        gds = -float(np.median(np.real(out_run.vector("drain")[low])))
        if gm <= 0 or gds <= 0:
            raise MeasurementError(f"model_pass at {load}: gm {gm:.3g} S or gds {gds:.3g} S is not positive")
        found[load] = {"gm": gm, "gds": gds, "pass": scalar(op, "pass"), "vsg": scalar(op, "vsg"),
                       "vsd": scalar(op, "vsd"), "c_out": capacitance(frequency, out_run.vector("output"), 0.5e6, 5e6)}
    return found


# PARAMETERS

def copy_law(low, high):
    """copy_sat * tanh((I_pass - copy_shift) / copy_knee) for the tail's copy: the line through the
    copy at 0.5 mA with its small-signal slope there, where a load step starts, and a knee far
    above the loads.

    At 0.5 mA the copy grows about as fast as the pass current, or faster (its share of a small
    change is up to 1.18 times its share of the whole), and at DC its limiter has flattened it to
    a fifth of that by 2.5 mA. Over the 100 ns of a load step the copy follows its slope: a law
    through the two currents alone read the burst 16.5% low at ff_cold, and one that also bent
    through the copy at 2.5 mA read it 15 to 16% low at tt, ss_cold and ff_cold.
    """
    i_low, c_low, slope = low["pass"], low["copy"], low["copy_slope"]
    if not (np.isfinite(slope) and slope > 0 and c_low > 0 and high["copy"] > c_low):
        raise MeasurementError(f"the tail's copy reads {c_low:.3g} and {high['copy']:.3g} A, with a slope of {slope:.3g}")
    knee = 100 * high["pass"]
    return slope * knee, knee, i_low - c_low / slope


def block_parameters(core, ea, buffer, passing, wires, ibias):
    """Parameters of the amplifier, buffer and pass device from their benches at one code."""
    low, high = ea["0p5ma"], ea["2p5ma"]
    card = {}

    # Feedback node: the amplifier's input capacitance is mostly the input device's gate to the tail
    # node, which follows FB by about half and rises with the load. The bench leaves EAOUT free, so
    # the tail node moves with the pass current too in its FB run, and the capacitance to VSS is
    # what the input current leaves over once the gate's share is taken at the tail node's motion.
    card["c_ff"] = float(np.mean([found["c_ff"] for found in ea.values()]))
    card["c_gs"] = float(np.mean([found["c_gs"] for found in ea.values()]))
    card["tail_follow"] = float(np.mean([found["tail_follow"] for found in ea.values()]))
    # The tail node rises as the log of the tail current, whose copy of the pass current flattens
    # under the copy's limiter, so early in a load step it rises faster than the chord between the
    # two loads. Taken on the chord, the model read the burst 16% low at tt.
    fixed = TAIL_SHARE * ibias
    if min(low["copy"], high["copy"]) <= 0 or high["copy"] <= low["copy"]:
        raise MeasurementError(f"the tail's copy of the pass current reads {low['copy']:.3g} A and {high['copy']:.3g} A")
    card["copy_sat"], card["copy_knee"], card["copy_shift"] = copy_law(low, high)
    card["tail_fixed"] = fixed
    card["tail_slope"] = (high["tail_node"] - low["tail_node"]) / np.log((fixed + high["copy"]) / (fixed + low["copy"]))
    grounds = []
    for found in ea.values():
        band = (found["frequency"] >= 1e5) & (found["frequency"] <= 10e6)
        omega = 2 * np.pi * found["frequency"][band]
        grounds.append(np.real(found["fb_ac"][band] / (1j * omega) - found["c_ff"] - found["c_gs"] * (1 - found["follow"][band])))
    to_ground = float(np.median(np.concatenate(grounds)))
    if to_ground < -0.05 * card["c_gs"]:
        raise MeasurementError(f"the amplifier's FB capacitance to VSS comes out at {to_ground:.3g} F")
    card["c_fb"] = max(to_ground, 0.0) + core["c_fb_core"] + wires["FB"]

    # Error amplifier: gm follows the tail, a fixed part of 1.2 times the bias current (the tail
    # source over the bias diode, as drawn) and the measured copy of the pass current. The tail
    # only limits the slew, and the model takes it from gm so that gm is exact at both loads.
    for found in ea.values():
        found["tail"] = TAIL_SHARE * ibias + found["copy"]
    per_amp = float(np.mean([found["gm"] / found["tail"] for found in ea.values()]))
    tails = [found["gm"] / per_amp for found in (low, high)]
    card["gm_per_amp"] = per_amp
    card["copy_ratio"] = (tails[1] - tails[0]) / (high["pass"] - low["pass"])
    card["i_tail"] = tails[0] - card["copy_ratio"] * low["pass"]
    card["f_gm"] = float(np.mean([found["f_pole"] for found in ea.values()]))
    card["gm_zero_ratio"] = float(np.mean([found["f_pole"] / found["f_zero"] for found in ea.values()]))
    card["r_out"] = float(np.mean([found["r_out"] for found in ea.values()]))
    card["tail_gain"] = float(np.mean([found["tail_gain"] for found in ea.values()]))
    card["v_rest"] = float(np.mean([found["eaout"] - card["r_out"] * (found["gm"] * found["offset"] + card["tail_gain"] * found["copy"])
                                    for found in ea.values()]))
    card["c_eaout"] = float(np.mean([found["c_eaout"] for found in ea.values()])) + wires["EAOUT"]
    card["c_c"] = float(np.mean([found["c_c"] for found in ea.values()]))
    card["gm_cas"] = 2 * np.pi * float(np.mean([found["f_x"] for found in ea.values()])) * card["c_c"]
    card["i_min"] = float(np.mean([found["i_min"] for found in ea.values()]))

    # Buffer: the small step settles in a fast part, the PGATE pole, and a slow tail, the source's
    # gate kicked through its drain capacitance. The fast part's gain and the settled gain split
    # the pole's conductance into the follower's gm, the source's output conductance and the kick.
    # The kick also takes current from the slew, so C_PGATE comes from the slew with it.
    gain = buffer["gain"]
    if not 0.5 < gain < 1:
        raise MeasurementError(f"model_buffer: a follower gain of {gain:.3f}")
    fast_gain = gain * (1 - buffer["share"])
    kick_rate = (1 - fast_gain) / buffer["tau"] - fast_gain * (1 / gain - 1) / buffer["tau"]
    c_pgate = buffer["i_buffer"] / (buffer["slew"] + kick_rate * 0.35 * buffer["swing"])
    gm_follower = fast_gain * c_pgate / buffer["tau"]
    card["i_buffer"] = buffer["i_buffer"]
    card["g_source"] = gm_follower * (1 / gain - 1)
    if buffer["share"]:
        card["g_kick"] = kick_rate * c_pgate
        card["tau_kick"] = buffer["tau_slow"] * (gm_follower + card["g_source"]) / (gm_follower + card["g_source"] + card["g_kick"])
        if card["g_kick"] <= 0:
            raise MeasurementError("model_buffer: the slow tail gives no kick conductance")
    else:
        # No kick: tau_kick only has to be a valid time constant
        card["g_kick"], card["tau_kick"] = 0.0, 5e-9
    card["v_source"] = -buffer["pgate"]
    card["c_pgate"] = c_pgate + wires["PGATE"]
    card["k_follower"], card["vt_follower"] = square_law(buffer["i_buffer"], gm_follower, buffer["shift"])

    # Pass device: square law with mobility reduction through the current and gm at both loads,
    # output conductance as channel-length modulation
    points = list(passing.values())
    k_at, card["vt_pass"], card["theta_pass"] = mobility_law(points)
    ratio = float(np.exp(np.mean([np.log(p["gds"] / p["pass"]) for p in points])))
    vsd = float(np.mean([p["vsd"] for p in points]))
    card["lambda_pass"] = ratio / (1 - ratio * vsd)
    card["k_pass"] = k_at / (1 + card["lambda_pass"] * vsd)
    card["c_out"] = float(np.mean([p["c_out"] for p in points])) + wires["VOUT"]

    return card


def parameters(core, blocks):
    """The model card from the core bench and the block parameters at each burst code."""
    card = {key: core[key] for key in ("r1", "r_tap", "map_gain", "map_offset", "tau_switch", "tau_mirror",
                                       "i_mirror", "mirror_exponent", "c_ripple", "f_ripple", "i_ripple")}
    low, high = blocks[CODES[0]], blocks[CODES[1]]
    for name in AVERAGED:
        card[name] = (low[name] + high[name]) / 2
    card["vout_low"], card["vout_high"] = code_vout(CODES[0]), code_vout(CODES[1])
    for name in PAIRED:
        card[f"{name}_low"], card[f"{name}_high"] = low[name], high[name]
    missing = set(low) - set(AVERAGED) - set(PAIRED)
    if missing:
        raise MeasurementError(f"block parameters {', '.join(sorted(missing))} are neither paired nor averaged")
    for name, value in card.items():
        if not np.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
    return card


def code_vout(code):
    return 2.0 + 0.05 * int(code, 2)


def model_card(card):
    return ".model ldo_model ldo " + " ".join(f"{name}={value:.6g}" for name, value in card.items())


# STIMULUS DECKS

def netlist(deck, code=None, replace=None):
    """Netlist lines of a bench deck without its title, includes and control, and its control text.

    `code` sets .param code, and `replace` maps the name of a source to the lines that stand in its place.
    """
    text = (ROOT / "benches" / deck).read_text()
    body, control = re.split(r"^\.control\s*$", text, maxsplit=1, flags=re.MULTILINE)
    replace = dict(replace or {})
    lines = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if line.lower().startswith(".include"):
            continue
        if code is not None and re.match(r"\.param code=", line):
            line = f".param code={int(code == '11111')}"
        if words and words[0] in replace:
            lines += replace.pop(words[0])
        else:
            lines.append(line)
    if replace:
        raise MeasurementError(f"benches/{deck} has no source {', '.join(replace)}")
    return lines, control


def stimulus(deck, code=None, replace=None):
    """Netlist and tran line of a whole-circuit deck, with its top netlist left to the caller."""
    lines, control = netlist(deck, code, replace)
    tran = [line for line in control.splitlines() if line.strip().startswith("tran ")]
    if len(tran) < 1 or not any(line.startswith("XDUT ") for line in lines):
        raise MeasurementError(f"benches/{deck} has no XDUT line or no tran")
    return lines, tran[0].strip()


def run_deck(folder, name, lines, card, control, vfb=False, top=True):
    """Run a whole-circuit netlist on the transistors (card None) or on the model with `card`."""
    if card is None:
        body = ([f".include {ROOT / 'spice/ldo.spice'}"] if top else []) + lines
        setup = []
    else:
        instance = r"NDUT \1 VFB ldo_model" if vfb else r"NDUT \1 ldo_model"
        body = [re.sub(r"^XDUT (.*) ldo\s*$", instance, line) for line in lines] + [model_card(card)]
        if not any(line.startswith("NDUT ") for line in body):
            raise MeasurementError(f"{name}: no XDUT line to put the model in")
        setup = [f"pre_osdi {OSDI}"]
    simulate(folder, name, f"falloff-ldo model bench: {name}", "\n".join(body + [".control", *setup, "set num_threads=1", *control, ".endc", ".end"]))


def whole_circuit(folder, name, deck, code, card, saves, replace=None, tran=None):
    lines, deck_tran = stimulus(deck, code, replace)
    control = [f"save {' '.join(saves)}", tran or deck_tran, f"write {name}.raw {' '.join(saves)}"]
    run_deck(folder, name, lines, card, control)
    result = plot(folder, f"{name}.raw")
    return [np.real(result.scale)] + [np.real(result.vector(save[2:-1])) for save in saves]


def regulating(folder, name, target):
    """VOUT of an operating point written to NAME_op.raw, which must lie within 3% of `target`."""
    vout = scalar(plot(folder, f"{name}_op.raw"), "v(VOUT)")
    if abs(vout / target - 1) > 0.03:
        raise MeasurementError(f"{name}: VOUT is {vout:.4f} V, not in regulation at {target:.2f} V")


# COMPARISONS

def burst(folder, name, code, card):
    time, vout = whole_circuit(folder, name, "burst.sp", code, card, ["v(VOUT)"])
    return undershoot_mv(time, vout, BURST_STEP, after=BURST_RELEASE - BURST_STEP)


def codestep(folder, name, card):
    time, vout, code = whole_circuit(folder, name, "codestep.sp", None, card, ["v(VOUT)", "v(CODE0)"])
    step = code_step(time, vout, code, 3.55, 2.0)
    return max(step["settle_up"], step["settle_down"]), step


def undershoot_error_pct(model_mv, transistor_mv):
    """Error of the model's undershoot in % of the transistors' undershoot."""
    if transistor_mv <= 0 or model_mv <= 0:
        raise MeasurementError(f"an undershoot of {transistor_mv:.3f} mV (transistors) or {model_mv:.3f} mV (model) "
                               "is no dip to compare")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def worst_error(errors):
    """Code and error of the worse code, from a map of code to error."""
    if not errors:
        raise MeasurementError("no code was compared")
    code = max(errors, key=lambda key: errors[key])
    return code, errors[code]


# Both runs of a Tian probe at VFB; the operating point of the first AC run is kept for the check
TIAN_CONTROL = """alter @vprb_vfb[acmag] = 1
alter @iprb_vfb[acmag] = 0
ac dec 20 10k 2g
set voltage_plot = $curplot
setplot previous
write NAME_op.raw v(VOUT)
setplot $voltage_plot
alter @vprb_vfb[acmag] = 0
alter @iprb_vfb[acmag] = 1
ac dec 20 10k 2g
let tian_vx_v = {$voltage_plot}.v(VFB)
let tian_vy_v = {$voltage_plot}.v(VOUT)
let tian_ip_v = {$voltage_plot}.i(vprb_vfb)
let tian_vx_i = v(VFB)
let tian_vy_i = v(VOUT)
let tian_ip_i = i(vprb_vfb)
write NAME.raw tian_vx_v tian_vy_v tian_ip_v tian_vx_i tian_vy_i tian_ip_i"""


def loop(folder, name, card):
    """Crossover (Hz) and phase margin (deg) at VFB, code 11111 at 2.5 mA."""
    probe = ["VPRB_VFB VFB VOUT dc 0 ac 0", "IPRB_VFB 0 VOUT dc 0 ac 0", ".option keepopinfo"]
    if card is None:
        # The loop bench places the leaf cells itself, with VFB apart from VOUT.
        replace = {f"VC{bit}": [f"VC{bit} C{bit}_SRC 0 {{vccd}}"] for bit in range(5)}
        replace["BLOAD"] = [f"BLOAD VOUT 0 I = {COMPARE_LOAD:g} * tanh(max(v(VOUT), 0) / 0.2)"]
        lines, _ = netlist("loop.sp", replace=replace)
        lines += [".option keepopinfo"]
    else:
        lines, _ = stimulus("burst.sp", "11111", {"BLOAD": [f"ILOAD VOUT 0 {COMPARE_LOAD:g}"] + probe})
    run_deck(folder, name, lines, card, TIAN_CONTROL.replace("NAME", name).splitlines(), vfb=True, top=False)
    regulating(folder, name, code_vout("11111"))
    found = margins(*read_tian(folder / f"{name}.raw"))
    return found.crossover, found.phase_margin


def rejection(folder, name, card):
    """PSRR in dB at 100 kHz, code 11111, 2.5 mA, VIN 4.5 V."""
    replace = {"VIN": [f"VIN VIN_SRC 0 {PSRR_VIN:g} ac 1"],
               "BLOAD": [f"BLOAD VOUT 0 I = {COMPARE_LOAD:g} * tanh(max(v(VOUT), 0) / 0.2)", ".option keepopinfo"]}
    lines, _ = stimulus("burst.sp", "11111", replace)
    control = [f"ac lin 1 {PSRR_FREQUENCY:g} {PSRR_FREQUENCY:g}", f"write {name}.raw v(VOUT) v(VIN)",
               "setplot previous", f"write {name}_op.raw v(VOUT)"]
    run_deck(folder, name, lines, card, control)
    regulating(folder, name, code_vout("11111"))
    result = plot(folder, f"{name}.raw")
    return float(-20 * np.log10(np.abs(result.vector("v(VOUT)")[0] / result.vector("v(VIN)")[0])))


def rising_edge(time, wave):
    """First time at which a logic waveform rises through half its swing."""
    level = (wave.min() + wave.max()) / 2
    above = np.nonzero(wave > level)[0]
    if wave.max() - wave.min() < 0.5 or len(above) == 0 or above[0] == 0:
        raise MeasurementError("the enable does not rise")
    i = above[0]
    return time[i - 1] + (level - wave[i - 1]) / (wave[i] - wave[i - 1]) * (time[i] - time[i - 1])


def startup(folder, name, card):
    """Time from EN to VOUT within 1% of its target at code 11111 and 1 mA."""
    replace = {"VEN": [f"VEN EN_SRC 0 PWL(0 0 {STARTUP_EDGE:g} 0 {STARTUP_EDGE + 5e-9:g} {{vccd}})"],
               # A load that fades out below 0.2 V, as in the function bench, so VOUT is not pulled below VSS
               "BLOAD": [f"BLOAD VOUT 0 I = {STARTUP_LOAD:g} * tanh(max(v(VOUT), 0) / 0.2)"]}
    time, vout, enable = whole_circuit(folder, name, "burst.sp", "11111", card, ["v(VOUT)", "v(EN)"], replace,
                                       tran="tran 5n 30u 0 20n")
    return settling_time(time, vout, rising_edge(time, enable), code_vout("11111"))


# MAIN

def check_setup():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise MeasurementError(f"{variable} is not set; run the bench through signoff")
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasurementError(f"{OSDI} is older than {SOURCE}; run make model")


def fit(folder):
    """Core bench, then the block benches at both burst codes, each in a folder of its own; the model card."""
    core = core_bench(folder)
    wires = wire_loads()
    blocks = {}
    for index, code in enumerate(CODES):
        place = folder / f"fit_c{code}"
        place.mkdir(exist_ok=True)
        vout, ir1 = code_vout(code), core["ir1"][index]
        ea = ea_bench(place, vout, ir1, core["i_r0"])
        imin = float(np.mean([found["i_min"] for found in ea.values()]))
        buffer = buffer_bench(place, vout, ir1, core["i_r0"], imin)
        passing = pass_bench(place, vout, ir1, core["i_r0"], imin)
        blocks[code] = block_parameters(core, ea, buffer, passing, wires, core["i_r0"])
    card = parameters(core, blocks)
    (folder / "ldo_model.spice").write_text(model_card(card) + "\n")
    for name, value in card.items():
        print(f"# {name} {value:.6g}")
    print(f"# mirror time constant at {core['ir1'][0] * 1e6:.2f} uA: {core['tau_mirror_low'] * 1e9:.2f} ns")
    return card


def run():
    check_setup()
    folder = Path(os.environ["SIGNOFF_DIR"])
    card = fit(folder)

    dips, errors = {}, {}
    for code in CODES:
        dips[code] = (burst(folder, f"burst_c{code}_transistor", code, None), burst(folder, f"burst_c{code}_model", code, card))
        errors[code] = undershoot_error_pct(dips[code][1], dips[code][0])
    worst_code, worst = worst_error(errors)
    model_settle, model_step = codestep(folder, "codestep_model", card)
    transistor_settle, transistor_step = codestep(folder, "codestep_transistor", None)
    loops = {"transistor": loop(folder, "loop_transistor", None), "model": loop(folder, "loop_model", card)}
    rejections = {"transistor": rejection(folder, "psrr_transistor", None), "model": rejection(folder, "psrr_model", card)}
    startups = {"transistor": startup(folder, "startup_transistor", None), "model": startup(folder, "startup_model", card)}

    print(f"mirror_exponent = {card['mirror_exponent']:.4f}")
    print(f"tau_mirror_ns = {card['tau_mirror'] * 1e9:.2f}")
    for code in CODES:
        print(f"undershoot_transistor_c{code}_mv = {dips[code][0]:.3f}")
        print(f"undershoot_model_c{code}_mv = {dips[code][1]:.3f}")
        print(f"undershoot_error_c{code}_pct = {errors[code]:.3f}")
    print(f"worst_code = {int(worst_code, 2)}")
    print(f"undershoot_error_pct = {worst:.3f}")
    print(f"settle_up_transistor_us = {transistor_step['settle_up'] * 1e6:.4f}")
    print(f"settle_up_model_us = {model_step['settle_up'] * 1e6:.4f}")
    print(f"settle_down_transistor_us = {transistor_step['settle_down'] * 1e6:.4f}")
    print(f"settle_down_model_us = {model_step['settle_down'] * 1e6:.4f}")
    print(f"settle_transistor_us = {transistor_settle * 1e6:.4f}")
    print(f"settle_model_us = {model_settle * 1e6:.4f}")
    for side in ("transistor", "model"):
        print(f"fc_{side}_mhz = {loops[side][0] / 1e6:.4f}")
        print(f"pm_{side}_deg = {loops[side][1]:.3f}")
    for side in ("transistor", "model"):
        print(f"psrr_{side}_db = {rejections[side]:.3f}")
    for side in ("transistor", "model"):
        print(f"startup_{side}_us = {startups[side] * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block fits at both burst codes, then the Verilog-A "
                                                 "model against the transistors")
    parser.parse_args(argv)
    try:
        run()
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
