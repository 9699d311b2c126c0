"""Writes doc/corners.md from the values.csv of a run of corners/crossings.toml."""

import argparse
import csv
import itertools
import json
import math
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONDITIONS = {"vdd": "VIN {} V", "vccd": "VCCD {} V", "temp": "{} °C"}

INTRODUCTION = """\
# Crossed corners

The locked corners pair slow transistors with slow passives and the low supply, and fast with fast and the
high supply. The ranges of the specification (VIN 4.5 to 5.5 V, VCCD 1.62 to 1.98 V, -40 to 125 °C) also
allow the crossings below. The shortest bench of every block runs at each of them and is held to the
limits of the locked rows and of the project's own rows, under the same row names. The configuration is
corners/crossings.toml, and `make corners` runs it outside CI and rewrites this file.

- VCCD is 1.62 V at -40 °C and 1.98 V at 125 °C for sf and fs, 1.62 V with ss and 1.98 V with ff, as in the
  locked corners.
- R and C are typical at sf and fs. ss_cold_4v5 equals the locked ss_cold and ff_hot_5v5 the locked ff_hot.
- The row level is taken at every pair of VIN (4.5, 5.5 V) and VCCD (1.62, 1.98 V) at each crossing. VIN
  5.5 V with VCCD 1.62 V makes the latch of ldo_ls strongest against its pull-down (design review, case
  DR7), but its output inverters are slower at 4.5 V, where the delay is often the longer. The enable rows
  of the same bench (vccd_loss, vin_first) run at the crossing's own supplies.
- psrr runs at VIN 4.5 V at every crossing, where the specification states it.
- The specification gives the quiescent current (power) at the typical corner and 5 V alone, so at a
  crossing its 600 uA limit is a reference, and a figure above it is not a miss of the specification.
- The core bench (accuracy_core) runs on nominal devices. Its mismatch samples, and those of accuracy,
  accuracy_stretch and ratio_spread, are not run here.
- Not run here either: the enable bench, the staircase bench (code_staircase, for which codestep stands),
  and function_tt (typical corner alone).
"""


def crossing_text(where):
    corner, *settings = where.split()
    found = dict(setting.partition("=")[::2] for setting in settings)
    order = [name for name in CONDITIONS if name in found] + sorted(set(found) - set(CONDITIONS))
    words = [CONDITIONS.get(name, name + " {}").format(found[name]) for name in order]
    return ", ".join([corner] + words)


def limit_text(row):
    unit = row.get("unit", "")
    text = f"at most {row['max']:g} {unit}" if "max" in row else f"at least {row['min']:g} {unit}"
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def conditions(row):
    """Every combination of the row's at settings, as text, the way values.csv writes them."""
    settings = {name: value if isinstance(value, list) else [value] for name, value in row.get("at", {}).items()}
    names = sorted(settings)
    return [" ".join(f"{name}={value:g}" for name, value in zip(names, combination))
            for combination in itertools.product(*(settings[name] for name in names))]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                figure = float(record["value"])
            except ValueError:
                continue
            if math.isnan(figure):
                continue
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append((figure, record["where"], record["netlist"]))
    return values


def ringing(run, corner):
    log = run / "spec" / "burst" / corner / "post.log"
    found = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.startswith("ring_c"):
                found[name] = float(value)
    return [found.get(f"ring_c{code}_mv") for code in ("00000", "11111")]


def posted(log, name):
    """The figure that a bench's post printed, or the reason that there is none."""
    if not log.is_file():
        return "no post.log"
    text = log.read_text().splitlines()
    for line in text:
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError:
                return f"unreadable {name}"
    return text[-1].strip() if text else "empty post.log"


def extracted_text(config):
    cells = [cell["name"] for cell in tomllib.loads(Path(config).read_text()).get("cell", []) if cell.get("extracted")]
    if not cells:
        return "every block from its schematic"
    return f"{', '.join(cells)} from {'its' if len(cells) == 1 else 'their'} extraction and every other block from its schematic"


def run_line(arguments, run, netlists):
    report = run / "report.json"
    verdict = "no verdict"
    if report.is_file():
        verdict = json.loads(report.read_text()).get("verdict", verdict)
    stamp = datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    return (f"tools/corners_table.py wrote this file from the run `{arguments.command}` of "
            f"{stamp:%Y-%m-%d %H:%M} UTC (exit status {arguments.status}, {verdict}), "
            f"commit {commit}, on the netlists that signoff labels {' and '.join(sorted(netlists)) or 'unknown'}. "
            f"{arguments.config} gives {extracted_text(arguments.config)}.")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("output")
    parser.add_argument("--command", required=True)
    parser.add_argument("--status", type=int, required=True)
    arguments = parser.parse_args()

    config = tomllib.loads(Path(arguments.config).read_text())
    run = Path(arguments.run)
    values_path = run / "spec" / "values.csv"
    if not values_path.is_file():
        sys.exit(f"corners: {values_path} is missing, signoff exited with {arguments.status}")
    values = read_values(values_path)
    corners = [corner["name"] for corner in config["corner"]]

    # RESULTS
    lines, faults, misses, netlists, posts = [], [], [], set(), set()
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", corners):
            found = values.get((row["name"], corner), [])
            wanted = [f"{corner} {condition}".strip() for condition in conditions(row)]
            absent = [where for where in wanted if where not in {entry[1] for entry in found}]
            broken = []
            for where in absent:
                folder = where.replace(" ", "_").replace("=", "_")
                printed = posted(run / "spec" / bench / folder / "post.log", row["figure"].split(".", 1)[1])
                if isinstance(printed, float):
                    found.append((printed, where, "posted"))
                    continue
                broken.append(where)
                faults.append(f"{row['name']} (bench {bench}) at {crossing_text(where)}: no value ({printed}), "
                              f"see {run}/spec/{bench}/{folder}/run.log and post.log")
            if broken:
                lines.append(f"| {row['name']} | {corner} | no value | {limit_text(row)} | failed |")
                continue
            pick = max if "max" in row else min
            figure, where, netlist = pick(found)
            if netlist == "posted":
                posts.add(row["name"])
            else:
                netlists.add(netlist)
            met = figure <= row["max"] if "max" in row else figure >= row["min"]
            status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
            shown = f"{figure:.4g} {row.get('unit', '')}".strip()
            if not met:
                misses.append(f"{row['name']} at {crossing_text(where)}: {shown}")
            lines.append(f"| {row['name']} | {crossing_text(where)} | {shown} | {limit_text(row)} | {status} |")

    # RINGING ABOVE 10 MHZ
    rings = []
    for corner in corners:
        low, high = ringing(run, corner)
        if low is None or high is None:
            faults.append(f"burst ringing at {corner}: no value in {run}/spec/burst/{corner}/post.log")
        rings.append(f"| {corner} | " + " | ".join("no value" if ring is None else f"{ring:.3g} mV"
                                                    for ring in (low, high)) + " |")

    table = ["| Crossing | Process | VIN | VCCD | Temperature | R and C |", "|---|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"R {corner.get('res', 'typical')}, C {corner.get('cap', 'typical')}"
        table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                     f"{corner.get('params', {}).get('vccd', 'n/a')} V | {corner['temp']} °C | {passives} |")

    text = [INTRODUCTION, "## Crossings", "", *table, "", "## Results", "",
            "Each figure is the worst of its bench at that crossing.", "",
            "| Row | Crossing | Figure | Limit | Status |", "|---|---|---|---|---|", *lines, "",
            *([f"signoff leaves a row without values when its bench gave none at one crossing. For "
               f"{', '.join(sorted(posts))}, the figures of the other crossings are read from the post.log "
               f"of their runs.", ""] if posts else []),
            "## Burst ringing", "",
            "Largest excursion of VOUT above 10 MHz during the 2.5 mA step. The specification gives no limit.", "",
            "| Crossing | Code 00000 | Code 11111 |", "|---|---|---|", *rings, ""]
    text += ["## Missed and not measured", ""]
    text += [f"- {miss}" for miss in misses] + [f"- {fault}" for fault in faults]
    if not misses and not faults:
        text.append("Every row was met at every crossing.")
    else:
        text += ["", "Their causes, and what was mended, are in doc/failures.md, section Crossed corners. What "
                 "stays unmended is listed in signoff/pending."]
    # NOTES OF THE RUN
    # signoff's notes on the rows and benches, and the runs whose operating point ngspice reached only
    # by its transient fallback (a node may float or be unsettled there).
    report = run / "report.json"
    notes = json.loads(report.read_text()).get("checks", {}).get("spec", {}).get("notes", []) if report.is_file() else []
    fallbacks = sorted(f"{log.parent.parent.name} at {log.parent.name}"
                       for log in (run / "spec").glob("*/*/run.log") if "Transient op started" in log.read_text())
    text += ["", "## Notes of the run", ""]
    text += [f"- signoff: {note}" for note in notes] or ["- signoff gave no notes on the rows."]
    if fallbacks:
        text += [f"- The operating point came from ngspice's transient fallback in {len(fallbacks)} runs: "
                 f"{', '.join(fallbacks)}. Their figures stand as printed, and doc/failures.md (Operating point) "
                 f"gives what is known of the cause."]
    text += ["", run_line(arguments, run, netlists), ""]
    Path(arguments.output).write_text("\n".join(text))

    print(f"corners: wrote {arguments.output}")
    for miss in misses:
        print(f"corners: missed {miss}")
    for fault in faults:
        print(f"corners: {fault}", file=sys.stderr)
    if arguments.status not in (0, 1):
        print(f"corners: signoff exited with {arguments.status}", file=sys.stderr)
        return 1
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
