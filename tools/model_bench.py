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
from ldomeas.fit import first_order_fit, settling_tail, slew_rate, square_law_lag, step_time_constant  # noqa: E402
from ldomeas.raw import read_raw  # noqa: E402
from ldomeas.transient import undershoot_mv  # noqa: E402

OSDI = ROOT / "build/model/ldo.osdi"
SOURCE = ROOT / "model/ldo.va"
LOADS = {"0p5ma": 0.5e-3, "2p5ma": 2.5e-3}
V_REF = 1.2
KNEE = 0.02  # v_knee of the model
BURST_STEP, BURST_RELEASE = 4e-6, 9e-6
TAIL_SHARE = 1.2  # XMT over XMD in ldo_ea
TIMEOUT = 900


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
    tau, reference, _ = square_law_lag(time, mirror, [3e-6, 6e-6])
    fb = plot(folder, "model_core_fb.raw")
    c_fb = capacitance(np.real(fb.scale), fb.vector("fb_current"), 1e6, 10e6)

    # Map V_REF*(1 + gain*(16 + code)/10*R1/R_tap) + offset through codes 00000 and 11111
    ratio = r1 / r_tap
    vout = V_REF + np.array([low, high]) * r1
    gain = (vout[1] - vout[0]) / (V_REF * 3.1 * ratio)
    offset = vout[0] - V_REF * (1 + gain * 1.6 * ratio)
    return {"r1": r1, "r_tap": r_tap, "map_gain": gain, "map_offset": offset, "tau_mirror": tau,
            "i_mirror": reference, "ir1": (low, high), "c_fb_core": c_fb, "i_r0": V_REF / r_tap}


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
        zout = first_order_fit(frequency, impedance, band=(1e3, 30e6))
        gm = first_order_fit(frequency, run.vector("gain") / impedance, band=(1e5, 50e6), zero=True)
        c_ff = capacitance(frequency, -run.vector("ff"), 1e5, 10e6)
        coupled = plot(folder, f"model_ea_tail_ac_{load}.raw")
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
            "c_c": cc.gain, "f_x": cc.pole_hz, "r_out": zout.gain, "c_eaout": 1 / (2 * np.pi * zout.pole_hz * zout.gain),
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
    source = scalar(op, "supply") - ibias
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

def parameters(core, ea, buffer, passing, wires, ibias):
    low, high = ea["0p5ma"], ea["2p5ma"]
    card = {key: core[key] for key in ("r1", "r_tap", "map_gain", "map_offset", "tau_mirror", "i_mirror")}

    # Feedback node: the amplifier's input capacitance is mostly the input device's gate to the tail
    # node, which follows FB by about half and rises with the load. The bench leaves EAOUT free, so
    # the tail node moves with the pass current too in its FB run, and the capacitance to VSS is
    # what the input current leaves over once the gate's share is taken at the tail node's motion.
    card["c_ff"] = float(np.mean([found["c_ff"] for found in ea.values()]))
    card["c_gs"] = float(np.mean([found["c_gs"] for found in ea.values()]))
    card["tail_follow"] = float(np.mean([found["tail_follow"] for found in ea.values()]))
    card["tail_slope"] = (high["tail_node"] - low["tail_node"]) / (high["pass"] - low["pass"])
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
    card["v_rest"] = float(np.mean([found["eaout"] - found["gm"] * card["r_out"] * found["offset"] for found in ea.values()]))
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

    for name, value in card.items():
        if not np.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
    return card


def model_card(card):
    return ".model ldo_model ldo " + " ".join(f"{name}={value:.6g}" for name, value in card.items())


# STIMULUS DECKS

def stimulus(deck, code=None):
    """Netlist and tran line of a whole-circuit deck, with its top netlist left to the caller."""
    text = (ROOT / "benches" / deck).read_text()
    netlist, control = re.split(r"^\.control\s*$", text, maxsplit=1, flags=re.MULTILINE)
    lines = [line for line in netlist.splitlines()[1:] if not line.lower().startswith(".include")]
    if code is not None:
        lines = [f".param code={int(code == '11111')}" if re.match(r"\.param code=", line) else line for line in lines]
    tran = [line for line in control.splitlines() if line.strip().startswith("tran ")]
    if len(tran) < 1 or not any(line.startswith("XDUT ") for line in lines):
        raise MeasurementError(f"benches/{deck} has no XDUT line or no tran")
    return lines, tran[0].strip()


def whole_circuit(folder, name, deck, code, card, saves):
    lines, tran = stimulus(deck, code)
    if card is None:
        body = [f".include {ROOT / 'spice/ldo.spice'}"] + lines
        setup = []
    else:
        body = [re.sub(r"^XDUT (.*) ldo\s*$", r"NDUT \1 ldo_model", line) for line in lines] + [model_card(card)]
        setup = [f"pre_osdi {OSDI}"]
    control = [".control", *setup, "set num_threads=1", f"save {' '.join(saves)}", tran,
               f"write {name}.raw {' '.join(saves)}", ".endc", ".end"]
    simulate(folder, name, f"falloff-ldo model bench: {name}", "\n".join(body + control))
    result = plot(folder, f"{name}.raw")
    return [np.real(result.scale)] + [np.real(result.vector(save[2:-1])) for save in saves]


def burst(folder, name, code, card):
    time, vout = whole_circuit(folder, name, "burst.sp", code, card, ["v(VOUT)"])
    return undershoot_mv(time, vout, BURST_STEP, after=BURST_RELEASE - BURST_STEP)


def codestep(folder, name, card):
    time, vout, code = whole_circuit(folder, name, "codestep.sp", None, card, ["v(VOUT)", "v(CODE0)"])
    step = code_step(time, vout, code, 3.55, 2.0)
    return max(step["settle_up"], step["settle_down"]), step


# MAIN

def check_setup():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise MeasurementError(f"{variable} is not set; run the bench through signoff")
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasurementError(f"{OSDI} is older than {SOURCE}; run make model")


def fit(folder, code):
    """Block benches at the corner, then the model card; every block bench runs at `code`."""
    vout = 2.0 + 0.05 * int(code, 2)
    core = core_bench(folder)
    ir1 = core["ir1"][int(code == "11111")]
    ea = ea_bench(folder, vout, ir1, core["i_r0"])
    imin = float(np.mean([found["i_min"] for found in ea.values()]))
    buffer = buffer_bench(folder, vout, ir1, core["i_r0"], imin)
    passing = pass_bench(folder, vout, ir1, core["i_r0"], imin)
    card = parameters(core, ea, buffer, passing, wire_loads(), core["i_r0"])
    (folder / "ldo_model.spice").write_text(model_card(card) + "\n")
    for name, value in card.items():
        print(f"# {name} {value:.6g}")
    return card


def run(arguments):
    check_setup()
    folder = Path(os.environ["SIGNOFF_DIR"])
    card = fit(folder, arguments.code)

    model_dip = burst(folder, "burst_model", arguments.code, card)
    transistor_dip = burst(folder, "burst_transistor", arguments.code, None)
    model_settle, model_step = codestep(folder, "codestep_model", card)
    transistor_settle, transistor_step = codestep(folder, "codestep_transistor", None)
    if transistor_dip <= 0:
        raise MeasurementError("the transistors show no undershoot to compare with")

    beta = card["c_ff"] / (card["c_ff"] + card["c_fb"] + card["c_gs"] * (1 - card["tail_follow"]))
    print(f"burst_code = {int(arguments.code, 2)}")
    print(f"beta = {beta:.4f}")
    print(f"tau_mirror_ns = {card['tau_mirror'] * 1e9:.2f}")
    print(f"undershoot_transistor_mv = {transistor_dip:.3f}")
    print(f"undershoot_model_mv = {model_dip:.3f}")
    print(f"undershoot_error_pct = {100 * abs(model_dip - transistor_dip) / transistor_dip:.3f}")
    print(f"settle_up_transistor_us = {transistor_step['settle_up'] * 1e6:.4f}")
    print(f"settle_up_model_us = {model_step['settle_up'] * 1e6:.4f}")
    print(f"settle_down_transistor_us = {transistor_step['settle_down'] * 1e6:.4f}")
    print(f"settle_down_model_us = {model_step['settle_down'] * 1e6:.4f}")
    print(f"settle_transistor_us = {transistor_settle * 1e6:.4f}")
    print(f"settle_model_us = {model_settle * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block fits, then the Verilog-A model against the transistors")
    parser.add_argument("--code", choices=("00000", "11111"), default="11111", help="code of the write burst")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
