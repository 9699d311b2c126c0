import argparse
import csv
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench  # noqa: E402
from ldomeas.errors import MeasurementError  # noqa: E402
from ldomeas.patterns import burst_figures, edge_settling, walk, worst  # noqa: E402

CODES = range(32)
VCCD_EDGE = 5e-9  # code pin edges, as in benches/codestep.sp
LOAD_EDGE = 100e-9

# CODE MAP
MAP_FIRST = 4e-6
MAP_HOLD = 4e-6

# WRITE BURSTS
SEED = 1
BURSTS = 1000
LENGTH = (0.5e-6, 10e-6)
SPACING = (6e-6, 13e-6)  # release to the next step
CODE_LEAD = 5e-6  # code change ahead of its step
BURST_FIRST = 4e-6
BURST_TAIL = 4e-6
STRETCH = (2e-6, 2e-6)  # kept before the worst burst's step and after its release

CODESTEP_RUNS = ROOT / "build/signoff/ldo.sim.codestep/spec/codestep"
IMAGES = ROOT / "doc/img"


# MODEL DECKS

def pwl(name, nodes, points):
    """A PWL source over continuation lines, times in ps so that ns edges survive a long record."""
    pairs = [f"{round(time * 1e12)}p {value}" for time, value in points]
    return [f"{name} {nodes} PWL("] + ["+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)] + ["+ )"]


def code_points(bit, start, changes):
    """Pin level of one code bit through a list of (time, code) changes, with the codestep bench's edges."""
    level = lambda code: "{vccd}" if (code >> bit) & 1 else "0"
    points, now = [(0.0, level(start))], start
    for time, code in changes:
        if (code >> bit) & 1 != (now >> bit) & 1:
            points += [(time, level(now)), (time + VCCD_EDGE, level(code))]
        now = code
    return points


def load_points(bursts):
    points = [(0.0, "0.5m")]
    for burst in bursts:
        points += [(burst["step"], "0.5m"), (burst["step"] + LOAD_EDGE, "2.5m"),
                   (burst["release"], "2.5m"), (burst["release"] + LOAD_EDGE, "0.5m")]
    return points


def model_run(folder, name, card, start, changes, stop, bursts=None):
    """One transient of the model on the codestep bench's pins and sources, VOUT returned.

    The run goes 10 ns past `stop`, because ngspice can end a long record a hair short of its stop time.
    """
    lines, _ = bench.stimulus("codestep.sp")
    sources = {f"VC{bit}": pwl(f"VC{bit}", f"C{bit}_SRC 0", code_points(bit, start, changes)) for bit in range(5)}
    if bursts is not None:
        sources["BLOAD"] = pwl("ILOAD", "VOUT 0", load_points(bursts))
    body = []
    for line in lines:
        word = line.split()[0] if line.split() else ""
        if word in sources:
            body += sources.pop(word)
        else:
            body.append(re.sub(r"^XDUT (.*) ldo\s*$", r"NDUT \1 ldo_model", line))
    if sources:
        raise MeasurementError(f"benches/codestep.sp has no source {', '.join(sources)}")
    control = [".control", f"pre_osdi {bench.OSDI}", "set num_threads=1", "save v(VOUT)",
               f"tran 2n {round(stop * 1e9) + 10}n 0 5n", f"write {name}.raw v(VOUT)", ".endc", ".end"]
    bench.simulate(folder, name, f"falloff-ldo model records: {name}", "\n".join(body + [bench.model_card(card)] + control))
    result = bench.plot(folder, f"{name}.raw")
    time, vout = np.real(result.scale), np.real(result.vector("VOUT"))

    # Over a record of milliseconds ngspice writes some breakpoints twice at one time, so the later point is kept.
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name}.raw: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], vout[keep]


def fitted_card(folder):
    bench.check_setup()
    return bench.fit(folder)


# CODE MAP

def code_map(folder, card):
    """Settling of every code change at 0.5 mA, one walk from each start code out to every other code and back."""
    cells = np.full((32, 32), np.nan)
    returns = np.full((32, 32), np.nan)
    for start in CODES:
        targets = [code for code in CODES if code != start]
        edges = walk(start, targets, MAP_FIRST, MAP_HOLD)
        stop = edges[-1][0] + MAP_HOLD
        time, vout = model_run(folder, f"map_c{start:05b}", card, start, [(moment, after) for moment, _, after in edges], stop)

        # The pins cross VCCD/2 half-way up their edge, where the code_change row starts its clock.
        crossings = [(moment + VCCD_EDGE / 2, before, after) for moment, before, after in edges]
        for (_, before, after), value in zip(crossings, edge_settling(time, vout, crossings, stop)):
            (cells if before == start else returns)[before, after] = value
    return cells, returns


def write_map(path, cells):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["from \\ to (us)"] + [f"{code:05b}" for code in CODES])
        for start in CODES:
            table.writerow([f"{start:05b}"] + ["" if start == end else f"{cells[start, end] * 1e6:.4f}" for end in CODES])


def read_map(path):
    """The 32 x 32 map in s, the diagonal empty; any other empty or unread cell raises."""
    if not path.is_file():
        raise MeasurementError(f"no code map at {path}; make map writes it")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) != 33 or rows[0][1:] != [f"{code:05b}" for code in CODES]:
        raise MeasurementError(f"{path} is not a 32 x 32 code map")
    cells = np.full((32, 32), np.nan)
    for start, row in enumerate(rows[1:]):
        if len(row) != 33 or row[0] != f"{start:05b}":
            raise MeasurementError(f"{path}: row {start + 1} is not the row of code {start:05b}")
        for end, text in enumerate(row[1:]):
            if start == end:
                if text:
                    raise MeasurementError(f"{path}: the diagonal cell of {start:05b} holds {text}")
                continue
            try:
                cells[start, end] = float(text)
            except ValueError:
                raise MeasurementError(f"{path}: cell {start:05b} to {end:05b} reads '{text}'") from None
            if not np.isfinite(cells[start, end]) or cells[start, end] < 0:
                raise MeasurementError(f"{path}: cell {start:05b} to {end:05b} reads {text}")
    return cells * 1e-6


def map_summary(cells):
    off = ~np.eye(32, dtype=bool)
    index, value = worst(cells[off])
    pairs = [(start, end) for start in CODES for end in CODES if start != end]
    return {"worst": value, "worst_from": pairs[index][0], "worst_to": pairs[index][1],
            "median": float(np.median(cells[off])), "up": cells[0, 31], "down": cells[31, 0]}


def map_command(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    card = fitted_card(folder)
    begin = clock.monotonic()
    cells, returns = code_map(folder, card)
    off = ~np.eye(32, dtype=bool)
    repeat = float(np.max(np.abs(cells[off] - returns[off])))
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    write_map(out / f"code_map_{os.environ['SIGNOFF_CORNER']}.csv", cells)
    summary = map_summary(cells)
    print(f"map_worst_us = {summary['worst'] * 1e6:.4f}")
    print(f"map_worst_from = {summary['worst_from']}")
    print(f"map_worst_to = {summary['worst_to']}")
    print(f"map_median_us = {summary['median'] * 1e6:.4f}")
    print(f"map_up_us = {summary['up'] * 1e6:.4f}")
    print(f"map_down_us = {summary['down'] * 1e6:.4f}")
    print(f"map_repeat_us = {repeat * 1e6:.4f}")
    print(f"map_runs_s = {clock.monotonic() - begin:.1f}")


# WRITE BURSTS

def pattern(seed=SEED, count=BURSTS):
    """Bursts of random code, length and spacing from a fixed seed, starting from code 00000."""
    rng = np.random.default_rng(seed)
    bursts, release = [], BURST_FIRST
    for _ in range(count):
        code = int(rng.integers(0, 32))
        spacing, length = rng.uniform(*SPACING), rng.uniform(*LENGTH)
        step = release + spacing
        release = step + length
        bursts.append({"code": code, "change": step - CODE_LEAD, "step": step, "release": release})
    return bursts


def bursts_command(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    card = fitted_card(folder)
    begin = clock.monotonic()
    bursts = pattern()
    stop = bursts[-1]["release"] + BURST_TAIL
    time, vout = model_run(folder, "bursts", card, 0, [(burst["change"], burst["code"]) for burst in bursts], stop, bursts)
    figures = burst_figures(time, vout, bursts, stop)

    corner = os.environ["SIGNOFF_CORNER"]
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    names = ["burst", "code", "change_us", "step_us", "release_us", "undershoot_mv",
             "settle_step_us", "step_settled", "settle_release_us", "release_settled"]
    with open(out / f"bursts_{corner}.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(names)
        for index, (burst, found) in enumerate(zip(bursts, figures)):
            table.writerow([index, f"{burst['code']:05b}", *(f"{burst[key] * 1e6:.6f}" for key in ("change", "step", "release")),
                            f"{found['undershoot_mv']:.6f}", f"{found['settle_step'] * 1e6:.6f}", int(found["step_settled"]),
                            f"{found['settle_release'] * 1e6:.6f}", int(found["release_settled"])])

    # Worst stretch, around the deepest undershoot
    deepest, _ = worst([found["undershoot_mv"] for found in figures])
    burst = bursts[deepest]
    keep = (time >= burst["step"] - STRETCH[0]) & (time <= burst["release"] + STRETCH[1])
    load = np.interp(time[keep], *zip(*[(moment, float(value[:-1]) * 1e-3) for moment, value in load_points(bursts)]))
    changes = [0.0] + [item["change"] for item in bursts]
    codes = [0] + [item["code"] for item in bursts]
    code = np.array(codes)[np.searchsorted(changes, time[keep], side="right") - 1]
    with open(out / f"bursts_worst_{corner}.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["time_us", "vout_v", "load_ma", "code", "burst"])
        for row in zip(time[keep], vout[keep], load, code):
            table.writerow([f"{row[0] * 1e6:.5f}", f"{row[1]:.6f}", f"{row[2] * 1e3:.4f}", int(row[3]), deepest])

    print_bursts(bursts, figures)
    print(f"bursts_run_s = {clock.monotonic() - begin:.1f}")


def bursts_summary(bursts, figures):
    """Worst undershoot, and worst settling after a step and after a release, each with its burst."""
    summary = {"count": len(bursts)}
    summary["undershoot"] = worst([found["undershoot_mv"] for found in figures])
    for edge in ("step", "release"):
        settled = [index for index, found in enumerate(figures) if found[f"{edge}_settled"]]
        summary[f"unsettled_{edge}"] = [index for index, found in enumerate(figures) if not found[f"{edge}_settled"]]
        if not settled:
            raise MeasurementError(f"VOUT settles after no {edge}")
        index, value = worst([figures[i][f"settle_{edge}"] for i in settled])
        summary[f"settle_{edge}"] = (settled[index], value)
    return summary


def print_bursts(bursts, figures):
    summary = bursts_summary(bursts, figures)
    index, value = summary["undershoot"]
    print(f"bursts = {summary['count']}")
    print(f"bursts_undershoot_mv = {value:.3f}")
    print(f"bursts_undershoot_burst = {index}")
    print(f"bursts_undershoot_code = {bursts[index]['code']}")
    for edge in ("step", "release"):
        index, value = summary[f"settle_{edge}"]
        print(f"bursts_settle_{edge}_us = {value * 1e6:.4f}")
        print(f"bursts_settle_{edge}_burst = {index}")
        print(f"bursts_settle_{edge}_code = {bursts[index]['code']}")
        print(f"bursts_unsettled_{edge} = {len(summary[f'unsettled_{edge}'])}")


# REPORTS

def codestep_figures(corner):
    """settle_up_us, settle_down_us and settle_us of the transistors' codestep run at a corner."""
    path = CODESTEP_RUNS / corner / "post.log"
    if not path.is_file():
        raise MeasurementError(f"no transistor codestep run at {corner} ({path})")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(settle_up_us|settle_down_us|settle_us) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = {"settle_up_us", "settle_down_us", "settle_us"} - set(found)
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(sorted(missing))}")
    return found


def heat_map(cells, corner, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.6, 3.8))
    image = axis.imshow(np.ma.masked_invalid(cells * 1e6), origin="lower", cmap="viridis", interpolation="nearest")
    axis.set_xlabel("to code")
    axis.set_ylabel("from code")
    axis.set_xticks(range(0, 32, 4))
    axis.set_yticks(range(0, 32, 4))
    axis.set_title(f"model, {corner}: settling to 1% at 0.5 mA (us)", fontsize=9)
    figure.colorbar(image, ax=axis, fraction=0.046, pad=0.04)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def map_report(arguments):
    rows = []
    for corner in arguments.corners.split(","):
        cells = read_map(ROOT / arguments.out / f"code_map_{corner}.csv")
        summary = map_summary(cells)
        transistors = codestep_figures(corner)
        heat_map(cells, corner, IMAGES / f"code_map_{corner}.png")
        rows.append((corner, summary, transistors))

    print("| Corner | Worst cell (us) | Worst from, to | Median (us) | 00000 to 11111, model (us) "
          "| 00000 to 11111, transistors (us) | 11111 to 00000, model (us) | 11111 to 00000, transistors (us) "
          "| codestep.settle_us, transistors |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, summary, transistors in rows:
        print(f"| {corner} | {summary['worst'] * 1e6:.3f} | {summary['worst_from']:05b}, {summary['worst_to']:05b} "
              f"| {summary['median'] * 1e6:.3f} | {summary['up'] * 1e6:.3f} | {transistors['settle_up_us']:.3f} "
              f"| {summary['down'] * 1e6:.3f} | {transistors['settle_down_us']:.3f} | {transistors['settle_us']:.3f} |")


def read_bursts(path):
    if not path.is_file():
        raise MeasurementError(f"no burst record at {path}; make bursts writes it")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if len(records) != BURSTS:
        raise MeasurementError(f"{path} holds {len(records)} bursts, {BURSTS} expected")
    bursts, figures = [], []
    try:
        for record in records:
            bursts.append({"code": int(record["code"], 2), **{key: float(record[f"{key}_us"]) * 1e-6 for key in ("change", "step", "release")}})
            found = {"undershoot_mv": float(record["undershoot_mv"])}
            for edge in ("step", "release"):
                found[f"settle_{edge}"] = float(record[f"settle_{edge}_us"]) * 1e-6
                found[f"{edge}_settled"] = {"1": True, "0": False}[record[f"{edge}_settled"]]
            figures.append(found)
    except (KeyError, ValueError, TypeError) as error:
        raise MeasurementError(f"{path}: a burst does not read ({error})") from None
    return bursts, figures


def stretch_plot(path, corner, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if len(records) < 2:
        raise MeasurementError(f"{path} holds no stretch")
    time, vout, load, code = (np.array([float(record[key]) for record in records]) for key in ("time_us", "vout_v", "load_ma", "code"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, (vout - (2.0 + 0.05 * code)) * 1e3, linewidth=0.8)
    top.set_ylabel("VOUT - target (mV)")
    top.set_title(f"model, {corner}: deepest undershoot of the pattern, burst {records[0]['burst']}, "
                  f"code {int(code[len(code) // 2]):05b}", fontsize=9)
    bottom.plot(time, load, color="C1", linewidth=0.8)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def bursts_report(arguments):
    rows = []
    for corner in arguments.corners.split(","):
        bursts, figures = read_bursts(ROOT / arguments.out / f"bursts_{corner}.csv")
        rows.append((corner, bursts, figures, bursts_summary(bursts, figures)))

    # Many bursts of one code tie for the worst to within the solver's noise, so all within 0.1% are counted.
    print("| Corner | Figure | Worst | Code of the worst | Bursts within 0.1% of the worst | Edges not settled in their window |")
    print("|---|---|---|---|---|---|")
    for corner, bursts, figures, summary in rows:
        unsettled = {"undershoot": "", "settle_step": len(summary["unsettled_step"]),
                     "settle_release": len(summary["unsettled_release"])}
        for key, label, scale, unit in (("undershoot", "undershoot", 1, "mV"), ("settle_step", "settling after a step", 1e6, "us"),
                                        ("settle_release", "settling after a release", 1e6, "us")):
            index, value = summary[key]
            values = np.array([found["undershoot_mv" if key == "undershoot" else key] for found in figures])
            if key != "undershoot":
                values = np.where([found[f"{key[7:]}_settled"] for found in figures], values, -np.inf)
            close = np.nonzero(values >= 0.999 * value)[0]
            codes = sorted({bursts[i]["code"] for i in close})
            print(f"| {corner} | {label} | {value * scale:.3f} {unit} | {bursts[index]['code']:05b} "
                  f"| {len(close)}, at {', '.join(f'{code:05b}' for code in codes)} | {unsettled[key]} |")

    deepest = max(rows, key=lambda row: row[3]["undershoot"][1])[0]
    stretch_plot(ROOT / arguments.out / f"bursts_worst_{deepest}.csv", deepest, IMAGES / "bursts_worst.png")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the Verilog-A model alone: the code map and long write-burst patterns")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, text in (("map", map_command, "block fits, then the 32 x 32 code-transition map on the model"),
                            ("bursts", bursts_command, "block fits, then 1,000 write bursts on the model"),
                            ("map-report", map_report, "map tables and heat maps, beside the transistors' codestep"),
                            ("bursts-report", bursts_report, "burst table and the worst stretch")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--out", required=True, help="folder of the records, from the project's root")
        if name.endswith("report"):
            command.add_argument("--corners", required=True, help="comma-separated corners")
        command.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasurementError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
