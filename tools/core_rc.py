"""Compare the core bench on an extraction with resistance against one with capacitance only."""
import argparse
import re
import sys
from pathlib import Path

CODES = 32
LEVEL = re.compile(r"^level\s*=\s*(\S+)\s*$", re.M)


def levels(path):
    """V_OUT at every code, in the order the core bench measured them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no run log")
    values = []
    for match in LEVEL.finditer(path.read_text()):
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise ValueError(f"{path}: unreadable level {match.group(1)!r}") from None
    if len(values) != CODES:
        raise ValueError(f"{path}: {len(values)} levels, expected {CODES}")
    return values


def shifts(capacitance, resistance):
    # V_OUT with resistance against V_OUT with capacitance only, in percent
    return [100.0 * (rc / c - 1.0) for c, rc in zip(capacitance, resistance)]


def worst(values):
    code = max(range(len(values)), key=lambda k: abs(values[k]))
    return code, values[code]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capacitance", help="run.log of the core bench on the extraction with capacitance only")
    parser.add_argument("resistance", help="run.log of the core bench on the extraction with resistance")
    parser.add_argument("--limit", type=float, default=0.05, help="largest shift allowed at any code, in percent")
    arguments = parser.parse_args(argv)
    try:
        base, wired = levels(arguments.capacitance), levels(arguments.resistance)
    except ValueError as error:
        sys.exit(f"core_rc: {error}")

    moved = shifts(base, wired)
    print("| Code | V_OUT, C (V) | V_OUT, RC (V) | Shift (%) |")
    print("|---|---|---|---|")
    for code, (c, rc, shift) in enumerate(zip(base, wired, moved)):
        print(f"| {code:05b} | {c:.6f} | {rc:.6f} | {shift:+.4f} |")
    code, shift = worst(moved)
    print(f"worst_shift_pct = {shift:+.4f} at code {code:05b} (limit {arguments.limit})")
    if abs(shift) > arguments.limit:
        sys.exit(f"core_rc: wire resistance moves V_OUT by {shift:+.4f}% at code {code:05b}")


if __name__ == "__main__":
    main()
