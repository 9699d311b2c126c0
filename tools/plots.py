"""Datasheet curves from the raw files of the typical corner: of make typical, or of a sign-off run
whose spec folder is given (python3 tools/plots.py build/signoff/ldo/spec)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ldomeas.loop import read_tian  # noqa: E402
from ldomeas.raw import read_raw  # noqa: E402

RUNS = None
OUT = ROOT / "doc/img"


def folder(bench):
    if RUNS is None:
        return ROOT / f"build/signoff/ldo.sim.{bench}/spec/{bench}/tt"
    return RUNS / bench / "tt"


def transient(bench, name, *vectors):
    plot = read_raw(folder(bench) / name)[0]
    return [np.real(plot.scale)] + [np.real(plot.vector(vector)) for vector in vectors]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def burst():
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for axis, code, target in zip(axes, ("00000", "11111"), (2.0, 3.55)):
        time, vout = transient("burst", f"burst_c{code}.raw", "vout")
        keep = (time > 3.5e-6) & (time < 10.5e-6)
        axis.plot(time[keep] * 1e6, (vout[keep] - target) * 1e3)
        axis.set_ylabel(f"VOUT - {target} V (mV)")
        axis.set_title(f"code {code}, 0.5 to 2.5 mA at 4 us, back at 9 us", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    save(figure, "burst_tt.png")


def loop():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for code in ("00000", "10000", "11111"):
        frequency, ratio = read_tian(folder("loop") / f"tian_vfb_c{code}_2p5ma.raw")
        gain.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=f"code {code}")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))))
    gain.axhline(0, color="k", linewidth=0.5)
    phase.axhline(-180, color="k", linewidth=0.5)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("regulation loop at VFB, 2.5 mA", fontsize=9)
    gain.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, "loop_tt.png")


def codestep():
    time, vout, code = transient("codestep", "codestep.raw", "vout", "code0")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, vout)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("code 00000 to 11111 at 2 us and back at 7 us, 0.5 mA", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, "codestep_tt.png")


def staircase():
    time, vout = transient("staircase", "staircase.raw", "vout")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, vout)
    axis.set_xlim(8, 136)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("code 00000 up to 11111 and back, one step every 2 us, 0.5 mA", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, "staircase_tt.png")


def startup(corner="tt"):
    figure, axis = plt.subplots(figsize=(6, 3))
    place = folder("function").with_name(corner)
    for code in ("00000", "11111"):
        plot = read_raw(place / f"function_en_c{code}.raw")[0]
        axis.plot(np.real(plot.scale) * 1e6, np.real(plot.vector("v(vout)")), label=f"EN rises at 1 us, code {code}")
    for code in ("00000", "11111"):
        plot = read_raw(place / f"function_ramp_c{code}.raw")[0]
        axis.plot(np.real(plot.scale) * 1e6, np.real(plot.vector("v(vout)")), linestyle="--",
                  label=f"VIN ramps from 1 us to 11 us, code {code}")
    axis.plot(np.real(plot.scale) * 1e6, np.real(plot.vector("v(vin)")), color="0.6", linewidth=0.8, label="VIN of the ramp")
    axis.set_xlim(0, 25)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"start-up at {corner}, 1 mA", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    save(figure, f"startup_{corner}.png")


def startup_hot():
    startup("ff_hot")


def psrr():
    plot = read_raw(folder("psrr").with_name("tt_vdd_4.5") / "psrr_c11111.raw")[0]
    frequency, ripple = np.real(plot.scale), plot.vector("ripple")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogx(frequency, -20 * np.log10(np.abs(ripple)))
    axis.axvline(100e3, color="k", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("PSRR, code 11111, 2.5 mA, VIN 4.5 V", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "psrr_tt.png")


def accuracy_spread():
    """Worst error of every mismatch sample at each corner, from the run's values.csv."""
    if RUNS is None:
        return
    errors = {}
    with open(RUNS / "values.csv") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "accuracy" and "sample" in record["where"]:
                errors.setdefault(record["where"].split()[0], []).append(float(record["value"]))
    if not errors:
        raise SystemExit(f"plots: no accuracy samples in {RUNS / 'values.csv'}")
    figure, axis = plt.subplots(figsize=(6, 3))
    for position, (corner, values) in enumerate(sorted(errors.items())):
        axis.plot([position] * len(values), values, "o", alpha=0.5, markersize=4)
    axis.set_xticks(range(len(errors)), sorted(errors))
    axis.set_ylabel("worst code error (%)")
    axis.set_title("accuracy, 30 mismatch samples a corner, trim 1000, 1 mA", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, "accuracy_spread.png")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        RUNS = Path(sys.argv[1])
    OUT.mkdir(parents=True, exist_ok=True)
    for draw in (burst, loop, codestep, staircase, startup, startup_hot, psrr, accuracy_spread):
        draw()
