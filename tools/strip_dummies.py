"""Copy an extracted netlist without the devices whose terminals all sit on one net.

Such devices are the dummies of a drawn array. LVS drops them, and they carry no current and
no capacitance between nets, but every one costs a model evaluation at every Newton iteration.
"""
import argparse
import sys
from pathlib import Path


def device_nets(line):
    words = line.split()
    for index, word in enumerate(words[1:], start=1):
        if word.startswith("sky130_fd_pr__"):
            return words[1:index]
    return None


def strip(text):
    kept, dropped = [], 0
    lines = text.splitlines()
    for number, line in enumerate(lines):
        following = lines[number + 1] if number + 1 < len(lines) else ""
        if line[:1] in "Xx" and not following.startswith("+"):
            nets = device_nets(line)
            if nets and len(set(nets)) == 1:
                dropped += 1
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    text, dropped = strip(arguments.source.read_text())
    if dropped == 0:
        sys.exit(f"{arguments.source}: no shorted device found")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(f"{arguments.target}: {dropped} shorted devices left out")


if __name__ == "__main__":
    main()
