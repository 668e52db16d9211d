"""Wiring capacitance per net of an extracted netlist: python3 -m nahanni.wiring NETLIST [NET ...]"""

import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6}


def net_capacitance(text):
    """Total capacitance on each net in fF, counting a coupling capacitor on both of its nets."""
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in "cC":
            continue
        words = line.split()
        match = re.fullmatch(r"([-+0-9.eE]+)([fpn]?)", words[3]) if len(words) >= 4 else None
        if match is None:
            raise ValueError(f"line {number}: no capacitance in {line!r}")
        value = float(match.group(1)) * SCALE[match.group(2)]
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ValueError("no capacitor in the netlist")
    return totals


def main(argv):
    totals = net_capacitance(open(argv[0]).read())
    for net in argv[1:] or sorted(totals):
        if net not in totals:
            sys.exit(f"no net {net}")
        print(f"{net} = {totals[net]:.1f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
