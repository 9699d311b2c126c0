"""Markdown table of each row of a sign-off run, from its values.csv: the worst figure, or with
--spread the smallest, typical and largest."""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows(config):
    found = []
    for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def extracted_cells(path):
    """Cells that a run's cells.spice took from an extraction, by signoff's header lines."""
    text = Path(path).read_text()
    names = re.findall(r"^\* (\w+), extracted by the project$", text, re.M)
    if not re.search(r"^\* The cells of bench ", text, re.M):
        raise ValueError(f"{path} has no cells header from signoff")
    return names


def netlist_label(label, extracted):
    if not extracted:
        return label
    return f"{label} ({', '.join(extracted)} extracted)"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="configuration name, ldo or ldo_core")
    parser.add_argument("values", help="values.csv of the run")
    parser.add_argument("--run", required=True, help="how the run is named in the table, e.g. 'signoff run, 2026-12-20'")
    parser.add_argument("--cells", required=True, help="a cells.spice of the same run, which names the extracted cells")
    parser.add_argument("--spread", action="store_true", help="min, typical (tt, median of its samples) and max")
    arguments = parser.parse_args(argv)

    try:
        extracted = extracted_cells(arguments.cells)
    except (OSError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    values = {}
    with open(arguments.values) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            label = netlist_label(record["netlist"], extracted)
            values.setdefault(record["row"], []).append((value, record["where"], label))

    if arguments.spread:
        spread(arguments, values)
        return 0
    print("| Row | Limit | Worst | Where | Netlist | Run | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows(arguments.config):
        unit = row.get("unit", "")
        if "max" in row:
            limit, pick = f"at most {row['max']:g} {unit}", max
        else:
            limit, pick = f"at least {row['min']:g} {unit}", min
        if row.get("stretch"):
            limit += " (stretch)"
        if row.get("statistic"):
            limit += f" ({row['statistic']})"
        measured = values.get(row["name"])
        if not measured:
            print(f"| {row['name']} | {limit.strip()} | not measured | | | | open |")
            continue
        worst, where, netlist = pick(measured, key=lambda item: item[0])
        met = worst <= row["max"] if "max" in row else worst >= row["min"]
        status = "met" if met else "missed"
        print(f"| {row['name']} | {limit.strip()} | {worst:.4g} {unit} | {where} | {netlist} | {arguments.run} | {status} |")
    return 0


def spread(arguments, values):
    print("| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist | Status |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows(arguments.config):
        unit = row.get("unit", "")
        limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        limit += " (stretch)" if row.get("stretch") else ""
        limit += f" ({row['statistic']})" if row.get("statistic") else ""
        measured = values.get(row["name"])
        if not measured:
            print(f"| {row['name']} | {limit} | | not measured | | {unit} | | | open |")
            continue
        figures = [value for value, _, _ in measured]
        typical = [value for value, where, _ in measured if where.split()[0].rstrip(",") == "tt"]
        worst, where, netlist = (max if "max" in row else min)(measured, key=lambda item: item[0])
        met = worst <= row["max"] if "max" in row else worst >= row["min"]
        typ = f"{statistics.median(typical):.4g}" if typical else ""
        print(f"| {row['name']} | {limit} | {min(figures):.4g} | {typ} | {max(figures):.4g} | {unit} | {where} | "
              f"{netlist} | {'met' if met else 'missed'} |")


if __name__ == "__main__":
    sys.exit(main())
