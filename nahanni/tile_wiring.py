"""Wiring budget of the drawn cell tile, from a C-only extraction of dac_array.

python3 -m nahanni.tile_wiring [NETLIST] [--table]; NETLIST defaults to $SIGNOFF_NETLIST.
"""

import math
import os
import sys

from nahanni.floorplan import WEIGHTS
from nahanni.netlist import spice_number
from nahanni.wiring import net_capacitance

# Device load on a net, from the tt model cards of sky130_fd_pr__nfet_01v8 and pfet_01v8: a gate
# counts its channel at full inversion, W (L - 2 DLC) EPSROX eps0 / TOXE, and both overlaps,
# W (CGSO + CGDO); a source or drain counts its junction, CJS A + CJSWS (P - W) + CJSWGS W, each
# term at 0.9 V of reverse bias, (1 + 0.9 / PB) ** -M, with A and P as the extraction gives them.
EPS0 = 8.854e-12
MODELS = {
    "sky130_fd_pr__nfet_01v8": {"toxe": 4.148e-9, "dlc": 9.87908e-9, "overlap": 2 * 2.449068e-10,
                                "cj": (1.3459e-3, 0.729, 0.44), "cjsw": (3.6001e-11, 0.2, 0.0009),
                                "cjswg": (2.3347e-10, 0.95578, 0.8)},
    "sky130_fd_pr__pfet_01v8": {"toxe": 4.23e-9, "dlc": -3.0e-9, "overlap": 2 * 5.248925e-11,
                                "cj": (7.4079e-4, 0.6587, 0.34629), "cjsw": (9.88e-11, 0.7418, 0.29781),
                                "cjswg": (2.3894e-10, 1.4338, 0.9274)},
}
BIAS = 0.9

# switch finger gate capacitance at tt, from the operating point the plan's budget names
FINGER_FF = 1.64
LINE_LIMIT_FF = 500.0
INNER_LIMIT_FF = 10.0
RATIO_LIMIT = 1 / 3

STACK = ("ns", "com", "dp", "dn")
SWITCH = ("sp", "sn")
LINES = ("LO", "LOB", "WCK")
def devices(text):
    """MOS devices of the netlist as (drain, gate, source, model, parameters)."""
    found = []
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        if not line[:1] in "xXmM":
            continue
        words = line.split()
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(nets) < 5 or nets[4] not in MODELS:
            raise ValueError(f"line {number}: not a MOS device of the kit: {line!r}")
        try:
            sizes = {k: spice_number(params[k]) for k in ("w", "l", "ad", "pd", "as", "ps")}
        except KeyError as missing:
            raise ValueError(f"line {number}: no {missing} in {line!r}") from None
        sizes["m"] = spice_number(params.get("m", "1"))
        found.append((nets[0], nets[1], nets[2], nets[4], sizes))
    if not found:
        raise ValueError("no device in the netlist")
    return found


def junction(model, area, perimeter, width):
    """Junction capacitance in fF for an area in um2 and perimeters in um."""
    card = MODELS[model]
    total = 0.0
    for (c, pb, m), size in ((card["cj"], area * 1e-12), (card["cjsw"], max(perimeter - width, 0.0) * 1e-6),
                             (card["cjswg"], width * 1e-6)):
        total += c * size * (1 + BIAS / pb) ** -m
    return total * 1e15


def gate(model, width, length):
    """Gate capacitance in fF for a width and length in um."""
    card = MODELS[model]
    channel = width * 1e-6 * (length * 1e-6 - 2 * card["dlc"]) * 3.9 * EPS0 / card["toxe"]
    return (channel + width * 1e-6 * card["overlap"]) * 1e15


def device_load(text):
    """Gate and junction capacitance on each net in fF."""
    load = {}
    for drain, gate_net, source, model, sizes in devices(text):
        w, m = sizes["w"], sizes["m"]
        parts = ((gate_net, gate(model, w, sizes["l"])),
                 (drain, junction(model, sizes["ad"], sizes["pd"], w)),
                 (source, junction(model, sizes["as"], sizes["ps"], w)))
        for net, capacitance in parts:
            load[net] = load.get(net, 0.0) + m * capacitance
    return load


def cell_prefix(name):
    return f"x{name.lower()}_"


def classify(net):
    """(cell, kind, local name) of a net inside a cell, kind one of inner, switch, stack."""
    for name in WEIGHTS:
        prefix = cell_prefix(name)
        if net.lower().startswith(prefix):
            local = net[len(prefix):].lower()
            kind = "switch" if local in SWITCH else "stack" if local in STACK else "inner"
            return name, kind, local
    return None


def budget(text):
    """Per-net rows and the worst figures of the budget."""
    wiring = net_capacitance(text)
    load = device_load(text)
    rows = []
    for net, wire in wiring.items():
        found = classify(net)
        if found is None:
            continue
        cell, kind, local = found
        if kind == "inner":
            if load.get(net, 0.0) <= 0.0:
                raise ValueError(f"inner net {net} has no device on it")
            rows.append((cell, kind, local, wire, load[net], wire / load[net]))
        elif kind == "switch":
            fingers = FINGER_FF * WEIGHTS[cell]
            rows.append((cell, kind, local, wire, fingers, wire / fingers))
        else:
            rows.append((cell, kind, local, wire, load.get(net, 0.0), None))
    for name in WEIGHTS:
        for local in SWITCH:
            if not any(r[0] == name and r[2] == local for r in rows):
                raise ValueError(f"no wiring on {cell_prefix(name)}{local}")
        if not any(r[0] == name and r[1] == "inner" for r in rows):
            raise ValueError(f"no inner net of cell {name}")
    for line in LINES:
        if line not in wiring:
            raise ValueError(f"no wiring on {line}")
    inner = [r for r in rows if r[1] == "inner"]
    switch = [r for r in rows if r[1] == "switch"]
    figures = {
        "inner_max_ff": max(r[3] for r in inner),
        "inner_ratio_max": max(r[5] for r in inner),
        "inner_over": sum(1 for r in inner if r[3] > INNER_LIMIT_FF or r[5] > RATIO_LIMIT),
        "inner_count": len(inner),
        "switch_max_ff": max(r[3] for r in switch),
        "switch_ratio_max": max(r[5] for r in switch),
        **{f"{line.lower()}_ff": wiring[line] for line in LINES},
    }
    return figures, rows


def table(rows):
    """Per local net and weight: the largest wiring, its load and ratio over the cells of that weight."""
    worst = {}
    for cell, kind, local, wire, load, ratio in rows:
        key = (kind, local, WEIGHTS[cell])
        if key not in worst or wire > worst[key][0]:
            worst[key] = (wire, load, ratio)
    lines = ["| Net | Kind | Weight | Wiring (fF) | Device load (fF) | Ratio |", "|---|---|---|---|---|---|"]
    for (kind, local, weight), (wire, load, ratio) in sorted(worst.items(), key=lambda i: (i[0][0], i[0][1], -i[0][2])):
        shown = "" if ratio is None else f"{ratio:.2f}"
        lines.append(f"| {local} | {kind} | {weight} | {wire:.1f} | {load:.1f} | {shown} |")
    return "\n".join(lines)


def main(argv):
    paths = [a for a in argv if not a.startswith("--")]
    path = paths[0] if paths else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("no netlist: give a path or set SIGNOFF_NETLIST")
    with open(path) as handle:
        text = handle.read()
    try:
        figures, rows = budget(text)
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    if "--table" in argv:
        print(table(rows))
        return
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")
    if not all(math.isfinite(v) for v in figures.values()):
        sys.exit("a figure is not finite")


if __name__ == "__main__":
    main(sys.argv[1:])
