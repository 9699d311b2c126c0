import re
from pathlib import Path

from ldomeas.errors import MeasurementError

LINE = re.compile(r"^@m\.(?P<device>\S+?)\.msky130_fd_pr__[np]fet_g5v0d10v5\[(?P<field>vdsat|vds)\]\s*=\s*(?P<value>.*)$")
EMPTY = re.compile(r"^\(\s*\)$")

# GROUPS
# The first pattern that a device path ends with names its group. A device that is not in the
# netlist (a cell simulated from its extracted layout) prints with its inner dots turned into
# underscores, as xcore.xm0_1_xd, so a separator is either.
GROUPS = (
    ("follower", re.compile(r"xservo[._]xfol$")),
    ("servo tail and load", re.compile(r"xservo[._]x(tail|load)$")),
    ("M0", re.compile(r"xcore[._]xm0_\d+[._]xd$")),
    ("unit stacks", re.compile(r"xcore[._]xu[0-9f]_\d+[._]xs[._]xd$")),
    ("unit cascodes", re.compile(r"xcore[._]xu[0-9f]_\d+[._]xk$")),
    ("cascode bias unit", re.compile(r"xcore[._]xuc[._]xd$")),
    ("dump keeper XNDK", re.compile(r"xcore[._]xndk$")),
    ("bias copy XREF", re.compile(r"xbias[._]xrefd$")),
    ("PCAS replica and sink", re.compile(r"xbias[._]xp(rc|cs)$")),
)


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.search(device):
            return name
    raise MeasurementError(f"device {device} belongs to no headroom group")


def read_headroom(path):
    """V_DS - V_dsat of each device listed in an ngspice `print all` file, in V.

    Devices whose two values print empty, as those of an extracted cell do, come back in a list apart.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no headroom file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        text = match.group("value").strip()
        if EMPTY.match(text):
            value = None
        else:
            try:
                value = float(text)
            except ValueError as error:
                raise MeasurementError(f"{path.name} line {number}: '{text}' is not a number") from error
        values.setdefault(match.group("device"), {})[match.group("field")] = value
    if not values:
        raise MeasurementError(f"{path.name} lists no device")

    margins, missing = {}, []
    for device, fields in values.items():
        if set(fields) != {"vds", "vdsat"}:
            raise MeasurementError(f"{path.name}: {device} lacks one of vds and vdsat")
        if fields["vds"] is None or fields["vdsat"] is None:
            missing.append(device)
            continue
        margins[device] = abs(fields["vds"]) - abs(fields["vdsat"])
    return margins, missing


def worst_by_group(margins):
    """Lowest margin of each group, with the device that has it."""
    worst = {}
    for device, margin in margins.items():
        group = group_of(device)
        if group not in worst or margin < worst[group][1]:
            worst[group] = (device, margin)
    return worst


def report(label, path):
    """Lines to print for one headroom file, and its lowest margin (None when no device was read)."""
    margins, missing = read_headroom(path)
    lines = []
    for group, (device, margin) in sorted(worst_by_group(margins).items(), key=lambda item: item[1][1]):
        lines.append(f"headroom {label}: {group}, worst {device}, {margin:+.3f} V")
    if missing:
        groups = sorted({group_of(device) for device in missing})
        lines.append(f"headroom {label}: {len(missing)} devices not in this netlist ({', '.join(groups)})")
    if not margins:
        return lines, None
    device = min(margins, key=margins.get)
    lines.append(f"headroom {label}: lowest {device}, {margins[device]:+.3f} V")
    return lines, margins[device]
