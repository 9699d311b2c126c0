"""Markdown table of the worst figure of each row, from the values.csv of a sign-off run."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows():
    found = []
    for name in ("signoff/ldo.limits.toml", "signoff/ldo.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def main(values_path):
    values = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
            except ValueError:
                continue

    print("| Row | Limit | Worst | Where | Status |")
    print("|---|---|---|---|---|")
    for row in rows():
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
            print(f"| {row['name']} | {limit.strip()} | not measured | | open |")
            continue
        worst, where = pick(measured)
        met = worst <= row["max"] if "max" in row else worst >= row["min"]
        print(f"| {row['name']} | {limit.strip()} | {worst:.4g} {unit} | {where} | {'met' if met else 'missed'} |")


if __name__ == "__main__":
    main(sys.argv[1])
