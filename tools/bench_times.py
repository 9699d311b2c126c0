"""Run count and wall time of each bench of a sign-off run, from the time stamps of its run folders."""

import statistics
import sys
from pathlib import Path


def durations(spec):
    found = {}
    for run in sorted(spec.glob("*/*/")):
        start = run / "run.sp" if (run / "run.sp").is_file() else run / "command.log.cmd"
        logs = [path for path in run.iterdir() if path.suffix == ".log"]
        if not start.is_file() or not logs:
            continue
        end = max(path.stat().st_mtime for path in logs)
        found.setdefault(run.parent.name, []).append(end - start.stat().st_mtime)
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tools/bench_times.py build/signoff/ldo/spec")
    found = durations(Path(sys.argv[1]))
    if not found:
        sys.exit(f"bench_times: no run folders in {sys.argv[1]}")
    print("| Bench | Runs | Median (s) | Longest (s) | Sum (s) |")
    print("|---|---|---|---|---|")
    for bench, times in sorted(found.items()):
        print(f"| {bench} | {len(times)} | {statistics.median(times):.0f} | {max(times):.0f} | {sum(times):.0f} |")


if __name__ == "__main__":
    main()
