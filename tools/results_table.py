"""Markdown table of the worst figure of each row, from the values.csv of a sign-off run."""

import argparse
import csv
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows(config):
    found = []
    for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="configuration name, ldo or ldo_core")
    parser.add_argument("values", help="values.csv of the run")
    parser.add_argument("--run", required=True, help="how the run is named in the table, e.g. 'signoff run, 2026-12-20'")
    arguments = parser.parse_args()

    values = {}
    with open(arguments.values) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))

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


if __name__ == "__main__":
    main()
