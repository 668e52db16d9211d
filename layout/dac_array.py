#!/usr/bin/env python3
"""Draws dac_array in Magic and writes build/layout/dac_array.mag and .gds."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahanni import floorplan  # noqa: E402
from nahanni.netlist import evaluate, read_subcircuits  # noqa: E402

NETLIST = ROOT / "build/netlist/dac_array.spice"
OUT = ROOT / "build/layout"

# drawn devices, width and length of one finger (um); the cell logic takes its sizes from the netlist
STACK = {
    "XM1": {"w": 3.0, "l": 2.0},
    "XM2": {"w": 3.0, "l": 0.5},
    "XM3P": {"w": 1.8, "l": 0.15},
    "XM3N": {"w": 1.8, "l": 0.15},
    "XM4P": {"w": 1.0, "l": 0.15},
    "XM4N": {"w": 1.0, "l": 0.15},
}

# grid unit pitch, cell column pitch and logic row width (um)
UNIT_X = 3.6
UNIT_Y = 10.2
COLUMN = 42.0
LOGIC_WIDTH = 39.0

# routing pitches (um)
TRACK = 0.52
TAP_REACH = 10.0
CLOCKS = ("WCK", "LO", "LOB", "WCKB")
SLOT = 0.8
FAN = 0.6

ORDER = ["nwell", "isosub", "ndiff", "pdiff", "psd", "nsd", "poly", "ndc", "pdc", "psc", "nsc",
         "pc", "li", "mcon", "m1", "v1", "m2", "v2", "m3", "v3", "m4"]
MAGIC = {"psd": "psubdiff", "nsd": "nsubdiff", "ndc": "ndiffc", "pdc": "pdiffc",
         "psc": "psubdiffcont", "nsc": "nsubdiffcont", "pc": "polycont", "li": "locali",
         "mcon": "viali", "m1": "metal1", "v1": "via1", "m2": "metal2", "v2": "via2",
         "m3": "metal3", "v3": "via3", "m4": "metal4", "isosub": "isosubstrate"}


def internal(value):
    """Magic's internal unit of 5 nm."""
    return int(round(value * 200))


class Cell:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.uses = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, x1, y1, x2, y2, width):
        if x1 == x2:
            self.rect(layer, x1 - width / 2, min(y1, y2), x1 + width / 2, max(y1, y2))
        else:
            self.rect(layer, min(x1, x2), y1 - width / 2, max(x1, x2), y1 + width / 2)

    def via(self, x, y, bottom, top):
        """Via stack between two metals (0 is li); pads are sized for every rule on the way."""
        if bottom == 0:
            self.box("mcon", x, y, 0.17)
            self.box("li", x, y, 0.33)
            self.box("m1", x, y, 0.3)
            bottom = 1
        pads = {1: 0.32, 2: 0.38, 3: 0.5, 4: 0.5}
        cuts = {1: ("v1", 0.26), 2: ("v2", 0.28), 3: ("v3", 0.32)}
        for level in range(bottom, top):
            layer, size = cuts[level]
            self.box(layer, x, y, size)
            self.box(f"m{level}", x, y, pads[level])
            self.box(f"m{level + 1}", x, y, pads[level + 1])

    def place(self, child, x, y):
        self.uses.append((child, x, y))

    def label(self, text, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.labels.append((text, layer, x1, y1, x2, y2))

    def tcl(self, port_numbers):
        lines = [f"load {self.name}", "select top cell"]
        for layer in ORDER:
            for shape in self.shapes:
                if shape[0] == layer:
                    x1, y1, x2, y2 = (internal(v) for v in shape[1:])
                    lines.append(f"box values {x1} {y1} {x2} {y2}")
                    lines.append(f"paint {MAGIC.get(layer, layer)}")
        for child, x, y in self.uses:
            lines.append(f"box values {internal(x)} {internal(y)} {internal(x)} {internal(y)}")
            lines.append(f"getcell {child.name} child 0 0")
        for text, layer, x1, y1, x2, y2 in self.labels:
            lines.append(f"box values {internal(x1)} {internal(y1)} {internal(x2)} {internal(y2)}")
            lines.append(f"label {text} c {MAGIC.get(layer, layer)}")
            lines.append(f"port make {port_numbers[text]}")
        lines.append(f"save {self.name}")
        return lines


# netlist

def flatten(subcircuits, name, nets, scope, prefix=""):
    """Devices of a subcircuit as dicts with type, w, l, nf, d, g, s, b and name."""
    cell = subcircuits[name]
    scope = {**{k: evaluate(v, scope) for k, v in cell["params"].items()}, **scope}
    mapping = dict(zip(cell["ports"], nets))
    devices = []
    for words in cell["lines"]:
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        local = lambda net: mapping.get(net, prefix + net)  # noqa: E731
        model = positional[-1]
        if model in subcircuits:
            inner = {k: evaluate(v, scope) for k, v in params.items()}
            devices += flatten(subcircuits, model, [local(n) for n in positional[:-1]], inner,
                               prefix + words[0] + "/")
            continue
        kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}[model]
        d, g, s, b = (local(n) for n in positional[:4])
        count = int(evaluate(params.get("m", "1"), scope))
        for copy in range(count):
            devices.append({"name": prefix + words[0] + (f"#{copy}" if count > 1 else ""),
                            "type": kind, "w": float(evaluate(params["W"], scope)),
                            "l": float(evaluate(params["L"], scope)),
                            "nf": int(evaluate(params.get("nf", "1"), scope)),
                            "d": d, "g": g, "s": s, "b": b})
    return devices


def cell_settings(subcircuits, weight):
    """Parameters of the array's cells of one weight, such as their driver slices."""
    for words in subcircuits.get("dac_array", {}).get("lines", []):
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if int(evaluate(params.get("wt", "0"), {})) == weight:
            return {k: evaluate(v, {}) for k, v in params.items()}
    return {"wt": weight}


def cell_devices(subcircuits, weight):
    cell = subcircuits["dac_cell"]
    devices = flatten(subcircuits, "dac_cell", cell["ports"], cell_settings(subcircuits, weight))
    stack = {d["name"]: d for d in devices if d["name"] in STACK}
    if set(stack) != set(STACK):
        sys.exit(f"dac_cell lacks drawn devices: {sorted(set(STACK) - set(stack))}")
    for name, device in stack.items():
        finger = device["w"] / device["nf"]
        if device["nf"] != weight or abs(finger - STACK[name]["w"]) > 1e-6 or abs(device["l"] - STACK[name]["l"]) > 1e-6:
            sys.exit(f"{name} at weight {weight} is W={device['w']} L={device['l']} nf={device['nf']}, not the size table's")
    logic = [d for d in devices if d["name"] not in STACK]
    for device in logic:
        body = "VSSL" if device["type"] == "n" else "VDDL"
        if device["b"] != body or device["nf"] != 1:
            sys.exit(f"{device['name']}: body {device['b']} or nf {device['nf']} not drawable in the logic row")
    return stack, logic


# devices

def finger_array(cell, x0, y0, fingers, width, length, kind="n"):
    """Fingers on one diffusion; even contacts go down to the strap below, odd ones up to the strap above."""
    region = 0.34
    pitch = length + region
    x1 = x0 + fingers * pitch + region
    cell.rect("ndiff" if kind == "n" else "pdiff", x0, y0, x1, y0 + width)
    for k in range(fingers):
        gate = x0 + region + k * pitch
        cell.rect("poly", gate, y0 - 0.48, gate + length, y0 + width + 0.15)
    contact = "ndc" if kind == "n" else "pdc"
    for k in range(fingers + 1):
        x = x0 + region / 2 + k * pitch
        cell.rect(contact, x - 0.085, y0 + 0.06, x + 0.085, y0 + width - 0.06)
        if k % 2 == 0:
            cell.rect("li", x - 0.085, y0 - 0.88, x + 0.085, y0 + width + 0.02)
            cell.box("mcon", x, y0 - 0.715, 0.17)
        else:
            cell.rect("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + width + 0.58)
            cell.box("mcon", x, y0 + width + 0.415, 0.17)
    return x1


def strap_below(cell, x0, x1, y0):
    cell.rect("m1", x0, y0 - 1.55, x1, y0 - 0.55)


def strap_above(cell, x0, x1, y0, width):
    cell.rect("m1", x0, y0 + width + 0.25, x1, y0 + width + 1.25)


def gate_bar(cell, x0, x1, y0, contact_x):
    """Poly bar under a finger array, out to a poly contact at contact_x, lifted to metal3."""
    left, right = min(x0, contact_x - 0.165), max(x1, contact_x + 0.165)
    cell.rect("poly", left, y0 - 0.48, right, y0 - 0.18)
    y = y0 - 0.33
    cell.box("poly", contact_x, y, 0.33)
    cell.box("pc", contact_x, y, 0.17)
    cell.via(contact_x, y, 0, 3)
    return y


def single(cell, x0, yb, device, top_pad):
    """One transistor on its own diffusion; returns the x and y of its source, gate and drain drops."""
    w, length = device["w"], device["l"]
    lead = max(0.14, 0.6 - length / 2)
    xs = x0 + 0.145
    gate0 = xs + lead
    gate1 = gate0 + length
    xd = gate1 + lead
    xg = (gate0 + gate1) / 2
    diffusion, contact = ("ndiff", "ndc") if device["type"] == "n" else ("pdiff", "pdc")
    cell.rect(diffusion, x0, yb, xd + 0.145, yb + w)
    cell.rect("poly", gate0, yb - 0.15, gate1, top_pad)
    cell.rect("poly", xg - max(0.165, length / 2), top_pad - 0.33, xg + max(0.165, length / 2), top_pad)
    ypc = top_pad - 0.165
    cell.box("pc", xg, ypc, 0.17)
    cell.box("li", xg, ypc, 0.33)
    cell.box("mcon", xg, ypc, 0.17)
    drops = []
    for x in (xs, xd):
        cell.rect(contact, x - 0.085, yb + 0.06, x + 0.085, yb + w - 0.06)
        cell.rect("li", x - 0.085, yb - 0.02, x + 0.085, yb + w + 0.02)
        cell.rect("mcon", x - 0.085, yb + w - 0.23, x + 0.085, yb + w - 0.06)
        drops.append((x, yb + w - 0.29))
    return xd + 0.145, [(device["s"], *drops[0]), (device["g"], xg, ypc - 0.15), (device["d"], *drops[1])]


def tap(cell, x0, yb, kind):
    diffusion, contact = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
    cell.rect(diffusion, x0, yb, x0 + 0.41, yb + 0.42)
    x = x0 + 0.205
    cell.box(contact, x, yb + 0.21, 0.17)
    cell.rect("li", x - 0.085, yb + 0.04, x + 0.085, yb + 0.38)
    cell.box("mcon", x, yb + 0.21, 0.17)
    return x0 + 0.41, (x, yb + 0.065)


# cell column: the stack at the bottom, its buses, the logic above

ARRAY_X = 3.6
# OUTP and OUTN sit between two quiet buses at equal spacing, so that both outputs see the same wiring
BANDS = {"VSS": (0.0, 1.2), "VDD": (13.8, 14.8), "OUTP": (15.8, 19.8), "OUTN": (20.8, 24.8), "VCAS": (25.8, 26.8)}
LOGIC_Y = 28.3
BUS_GAP = 1.5
# every clock bus lies between two supply buses, LO and LOB as mirror images
TOP_BUSES = [("VSSL", 2.0), ("WCK", 1.0), ("VDDL", 2.0), ("LO", 1.0), ("VSSL", 2.0), ("LOB", 1.0), ("VDDL", 2.0)]


def draw_stack(cell, weight):
    size = STACK
    ya = 2.75
    yb = ya + size["XM2"]["w"] + 1.8
    yc = yb + size["XM3P"]["w"] + 1.8
    if yc + size["XM4P"]["w"] + 1.25 + 0.4 > BANDS["VDD"][0]:
        sys.exit("the stack no longer fits under the bus band")
    x = ARRAY_X

    # substrate tap and VSS bus
    cell.rect("psd", 0.5, 0.2, COLUMN - 0.5, 0.62)
    cell.rect("psc", 0.6, 0.325, COLUMN - 0.6, 0.495)
    cell.rect("li", 0.52, 0.245, COLUMN - 0.52, 0.575)
    cell.rect("mcon", 0.6, 0.325, COLUMN - 0.6, 0.495)
    cell.rect("m1", 0.5, 0.2, COLUMN - 0.5, 0.62)
    cell.rect("m4", 0, BANDS["VSS"][0], COLUMN, BANDS["VSS"][1])
    riser = x + min(1.0, (weight * 0.84 + 0.34) / 2)
    for stack_x in [v + 0.5 for v in range(2, int(COLUMN) - 1, 4)]:
        if abs(stack_x - riser) > 1.2:
            cell.via(stack_x, 0.41, 1, 4)

    # M2 over its NS strap, COM above
    end_a = finger_array(cell, x, ya, weight, size["XM2"]["w"], size["XM2"]["l"])
    strap_below(cell, x, end_a, ya)

    # switch pair on the COM strap
    end_p = finger_array(cell, x, yb, weight, size["XM3P"]["w"], size["XM3P"]["l"])
    start_n = end_p + 1.0
    end_n = finger_array(cell, start_n, yb, weight, size["XM3N"]["w"], size["XM3N"]["l"])

    # VCAS is taken at both ends, so that the columns beside SP and SN are mirror images
    gate_bar(cell, x, end_a, ya, x - 2.6)
    gate_bar(cell, x, end_a, ya, end_n + 2.6)
    cell.rect("m1", x, ya + size["XM2"]["w"] + 0.25, max(end_a, end_n), ya + size["XM2"]["w"] + 1.25)
    gate_bar(cell, x, end_p, yb, x - 0.6)
    gate_bar(cell, start_n, end_n, yb, end_n + 0.6)
    strap_above(cell, x, end_p, yb, size["XM3P"]["w"])
    strap_above(cell, start_n, end_n, yb, size["XM3N"]["w"])

    # output cascodes
    finger_array(cell, x, yc, weight, size["XM4P"]["w"], size["XM4P"]["l"])
    finger_array(cell, start_n, yc, weight, size["XM4N"]["w"], size["XM4N"]["l"])
    gate_bar(cell, x, end_p, yc, x - 1.6)
    gate_bar(cell, start_n, end_n, yc, end_n + 1.6)
    strap_above(cell, x, end_p, yc, size["XM4P"]["w"])
    strap_above(cell, start_n, end_n, yc, size["XM4N"]["w"])

    # risers to the band buses
    strap = yc + size["XM4P"]["w"] + 0.75
    rises = [("OUTP", (x + end_p) / 2, strap, 1), ("OUTN", (start_n + end_n) / 2, strap, 1),
             ("VDD", x - 1.6, yc - 0.33, 3), ("VDD", end_n + 1.6, yc - 0.33, 3),
             ("VCAS", x - 2.6, ya - 0.33, 3), ("VCAS", end_n + 2.6, ya - 0.33, 3)]
    for net, rx, ry, level in rises:
        if level == 1:
            cell.via(rx, ry, 1, 3)
        low, high = BANDS[net]
        cell.wire("m3", rx, ry, rx, (low + high) / 2, 0.4)
        cell.via(rx, (low + high) / 2, 3, 4)
    for net in ("OUTP", "OUTN", "VDD", "VCAS"):
        cell.rect("m4", 0, BANDS[net][0], COLUMN, BANDS[net][1])

    # NS from below the column
    cell.wire("m3", riser, 0.0, riser, ya - 1.05, 0.4)
    cell.via(riser, ya - 1.05, 1, 3)

    # SP and SN turn to neighbouring columns at the middle of the pair, mirror images of each other
    jog = LOGIC_Y - 1.0
    centre = (x + end_n) / 2
    ends = {}
    for net, gate_x, column_x in (("SP", x - 0.6, centre - SLOT / 2), ("SN", end_n + 0.6, centre + SLOT / 2)):
        cell.wire("m3", gate_x, yb - 0.33, gate_x, jog, 0.4)
        cell.via(gate_x, jog, 2, 3)
        cell.wire("m2", gate_x, jog, column_x, jog, 0.38)
        cell.via(column_x, jog, 2, 3)
        ends[net] = (column_x, jog)
    return {**ends, "NS": riser}


def track_order(net):
    """Tracks of the two drivers mirror each other about SN and SP, so both see the same neighbours."""
    side = {"SN": -1, "SP": 1}.get(net, -1 if net.startswith("XDN/") else 1 if net.startswith("XDP/") else 0)
    if side == 0:
        return (0, 0)
    rank = {"SN": 0, "SP": 0, "x": 1, "dummy": 2, "f": 3, "f2": 4}[net.split("/")[-1]]
    return (1, side * (rank + 0.5))


def draw_logic(cell, devices, fixed):
    """Devices in rows of one type each, every net on its own metal2 track in the row's channel
    and its own metal3 column across the rows."""
    # the switch drivers go next to the stack so that SP and SN stay short, P and N slices of
    # both drivers interleaved so that the two nets see the same wiring
    drivers = [d for d in devices if d["name"].startswith(("XDP/", "XDN/"))]
    drivers.sort(key=lambda d: (d["l"] > 1, d["name"].split("/", 1)[1], not d["name"].startswith("XDP/")))
    # flops A and B, and the two multiplexers, interleaved device by device to match LO and LOB
    others = [d for d in devices if d not in drivers]
    others.sort(key=lambda d: (d["name"].split("/")[-1], d["name"]))
    groups = [("p", drivers), ("n", drivers), ("n", others), ("p", others)]

    rows = []
    for kind, group in groups:
        current = None
        for device in [d for d in group if d["type"] == kind]:
            lead = max(0.14, 0.6 - device["l"] / 2)
            span = 2 * lead + device["l"] + 0.6
            if current is None or current["width"] + span > LOGIC_WIDTH:
                current = {"kind": kind, "items": [None], "width": 1.72, "since_tap": 0.0}
                rows.append(current)
            if current["since_tap"] + span > TAP_REACH:
                current["items"].append(None)
                current["width"] += 0.72
                current["since_tap"] = 0.0
            current["items"].append(device)
            current["width"] += span
            current["since_tap"] += span

    y = LOGIC_Y
    row_tracks = []
    well = None
    for number, row in enumerate(rows):
        wmax = max(d["w"] for d in row["items"] if d is not None)
        top_pad = y + wmax + 0.565
        supply = "VSSL" if row["kind"] == "n" else "VDDL"
        drops = []
        x = 1.0
        for device in row["items"]:
            if device is None:
                x_end, drop = tap(cell, x, y, row["kind"])
                drops.append((supply, *drop))
            else:
                x_end, terminals = single(cell, x, y, device, top_pad)
                drops += terminals
            x = x_end + 0.31
        nets = sorted(dict.fromkeys(net for net, _, _ in drops), key=track_order)

        # every clock track lies between two tracks of the row's supply, so that LO, LOB and
        # WCK kick no flop node through the channel
        clocks = [net for net in nets if net in CLOCKS]
        order = [supply]
        for clock in clocks:
            order += [clock, supply]
        order += [net for net in nets if net not in order]
        first = top_pad + 0.6
        tracks = [(net, first + k * TRACK) for k, net in enumerate(order)]
        landing = {}
        for net, track_y in tracks:
            landing.setdefault(net, track_y)
        for net, dx, dy in drops:
            cell.wire("m1", dx, dy, dx, landing[net] + 0.16, 0.23)
            cell.box("v1", dx, landing[net], 0.26)
            cell.box("m1", dx, landing[net], 0.32)
            cell.box("m2", dx, landing[net], 0.38)
        row_tracks.append((tracks, drops))
        nets = order
        if row["kind"] == "p" and well is None:
            well = y - 1.0
        y = first + len(nets) * TRACK + 0.5
        if well is not None and (number + 1 == len(rows) or rows[number + 1]["kind"] == "n"):
            cell.rect("nwell", 0, well, COLUMN, y - 0.6)
            well = None
    logic_top = y
    cell.rect("isosub", 0, LOGIC_Y - 1.0, COLUMN, logic_top + 0.2)

    # metal3 columns
    appearances = {}
    for tracks, _ in row_tracks:
        for net in dict.fromkeys(net for net, _ in tracks):
            appearances[net] = appearances.get(net, 0) + 1
    external = {name for name, _ in TOP_BUSES} | {"D"} | set(fixed)
    columns = dict((net, x) for net, (x, _) in fixed.items())
    free = [0.8 + k * SLOT for k in range(int((COLUMN - 1.2) / SLOT))]
    free = [s for s in free if all(abs(s - x) >= SLOT for x in columns.values())]

    # LO and LOB take columns in the middle, inside every row's span, so that their tracks have
    # the same length; every clock column keeps an empty slot on each side
    middle = min(range(len(free) - 1), key=lambda k: abs(free[k] - COLUMN / 2)) - 3
    for k, net in enumerate(CLOCKS):
        columns[net] = free[middle + 2 * k]
    del free[middle - 1:middle + 2 * len(CLOCKS)]
    for net in appearances:
        if net in columns or (appearances[net] < 2 and net not in external):
            continue
        if not free:
            sys.exit(f"no metal3 column left for {net}")
        columns[net] = free.pop(0)

    spans = {}
    for tracks, drops in row_tracks:
        shield = [dx for n, dx, _ in drops if n in CLOCKS] + [columns[n] for n, _ in tracks if n in CLOCKS]
        landed = set()
        for net, track_y in tracks:
            xs = [dx for n, dx, _ in drops if n == net] if net not in landed else []
            landed.add(net)
            if not xs or net == tracks[0][0]:
                xs = xs + shield
            if net in columns:
                xs.append(columns[net])
                cell.box("v2", columns[net], track_y, 0.28)
                cell.box("m2", columns[net], track_y, 0.38)
                cell.box("m3", columns[net], track_y, 0.4)
                low, high = spans.get(net, (track_y, track_y))
                spans[net] = (min(low, track_y), max(high, track_y))
            cell.wire("m2", min(xs), track_y, max(xs), track_y, 0.38)

    return logic_top, spans, columns


def draw_buses(cell, logic, bus_y):
    """Top buses at a height common to every column, and the metal3 columns that reach them."""
    _, spans, columns = logic
    buses = {}
    for name, width in TOP_BUSES:
        buses.setdefault(name, []).append((bus_y + bus_y + width) / 2)
        cell.rect("m4", 0, bus_y, COLUMN, bus_y + width)
        bus_y += width + BUS_GAP
    top = bus_y + 0.4
    ends = {}
    for net, (low, high) in spans.items():
        if net in cell.fixed:
            low = cell.fixed[net][1]
        for middle in buses.get(net, []):
            high = max(high, middle)
            cell.via(columns[net], middle, 3, 4)
        if net == "D":
            high = top
            ends["D"] = columns[net]
        cell.wire("m3", columns[net], low - 0.2, columns[net], high + 0.2, 0.4)
    return top, ends


def draw_columns(subcircuits):
    cells, logics = {}, {}
    for weight in sorted(set(floorplan.WEIGHTS.values())):
        cell = Cell(f"dac_column_{weight}")
        _, logic = cell_devices(subcircuits, weight)
        entries = draw_stack(cell, weight)
        cell.fixed = {"SP": entries["SP"], "SN": entries["SN"]}
        logics[weight] = draw_logic(cell, logic, cell.fixed)
        cell.entries = {"NS": entries["NS"]}
        cells[weight] = cell
    bus_y = max(logic[0] for logic in logics.values()) + 0.6
    for weight, cell in cells.items():
        cell.height, ends = draw_buses(cell, logics[weight], bus_y)
        cell.entries["D"] = ends["D"]
    return cells


# current-source grid

def draw_grid(places):
    cell = Cell("dac_grid")
    count = floorplan.GRID + 2
    width = count * UNIT_X
    yd = 1.5
    w, length = STACK["XM1"]["w"], STACK["XM1"]["l"]
    drain = 0.81 + length
    margin = UNIT_X - 0.2
    offsets = (0.9, 1.9)
    if drain + 0.17 > UNIT_X - 0.6 or drain - max(offsets) < 0.6 or yd + w + 0.5 > UNIT_Y:
        sys.exit(f"the grid unit of {UNIT_X} by {UNIT_Y} um does not hold M1 at W={w} L={length}")
    slots = [c * UNIT_X + offset for c in range(1, count - 1) for offset in offsets]
    names = floorplan.UNARY + list(floorplan.BINARY)
    step = len(slots) / len(names)
    bus_x = {name: slots[int(k * step + step / 2)] for k, name in enumerate(names)}
    bus_low = {}

    for row in range(count):
        oy = row * UNIT_Y
        cell.rect("psd", 0.05, oy + 0.14, width - 0.05, oy + 0.56)
        cell.rect("psc", 0.2, oy + 0.265, width - 0.2, oy + 0.435)
        cell.rect("li", 0.12, oy + 0.1, width - 0.12, oy + 0.6)
        cell.rect("mcon", 0.2, oy + 0.265, width - 0.2, oy + 0.435)
        cell.rect("m1", 0.1, oy, width - 0.1, oy + 0.6)
        for column in range(count):
            ox = column * UNIT_X
            inner = 0 < row < count - 1 and 0 < column < count - 1
            name = places[(column - 1, row - 1)] if inner else None
            xd = ox + drain
            cell.rect("ndiff", ox + 0.3, oy + yd, xd + 0.17, oy + yd + w)
            cell.rect("poly", ox + 0.64, oy + yd - 0.48, ox + 0.64 + length, oy + yd + w + 0.15)
            for x in (ox + 0.47, xd):
                cell.rect("ndc", x - 0.085, oy + yd + 0.06, x + 0.085, oy + yd + w - 0.06)
            cell.rect("li", ox + 0.385, oy + 0.1, ox + 0.555, oy + yd + w + 0.02)
            if name is None:
                gate = ox + 0.64 + length / 2
                cell.rect("li", xd - 0.085, oy + 0.1, xd + 0.085, oy + yd + w + 0.02)
                cell.box("pc", gate, oy + yd - 0.33, 0.17)
                cell.rect("li", gate - 0.165, oy + 0.1, gate + 0.165, oy + yd - 0.165)
                continue

            # the VB bar runs through every active unit of the row
            cell.rect("poly", ox, oy + yd - 0.48, ox + UNIT_X, oy + yd - 0.18)
            track = oy + 1.7 + (column - 1) * TRACK
            cell.rect("li", xd - 0.085, oy + yd - 0.02, xd + 0.085, oy + yd + w + 0.02)
            cell.rect("mcon", xd - 0.085, oy + yd + 0.06, xd + 0.085, oy + yd + w - 0.06)
            cell.rect("m1", xd - 0.115, oy + yd, xd + 0.115, max(oy + yd + w, track + 0.16))
            cell.via(xd, track, 1, 2)
            cell.box("m2", xd, track, 0.38)
            cell.wire("m2", xd, track, bus_x[name], track, 0.38)
            cell.box("v2", bus_x[name], track, 0.28)
            cell.box("m2", bus_x[name], track, 0.38)
            bus_low[name] = min(bus_low.get(name, track), track)

        # VB bar ends and VSS via stacks
        if 0 < row < count - 1:
            for x in (margin, (count - 2) * UNIT_X + margin):
                cell.rect("poly", x - 0.165, oy + yd - 0.48, x + 0.2, oy + yd - 0.18)
                cell.box("poly", x, oy + yd - 0.33, 0.33)
                cell.box("pc", x, oy + yd - 0.33, 0.17)
                cell.via(x, oy + yd - 0.33, 0, 3)
        for column in range(1, count - 2):
            cell.via(column * UNIT_X + margin, oy + 0.3, 1, 4)

    height = count * UNIT_Y
    for x in (margin, (count - 2) * UNIT_X + margin):
        cell.wire("m3", x, -2.0, x, height - UNIT_Y + yd, 0.4)
    for name, x in bus_x.items():
        cell.wire("m3", x, bus_low[name] - 0.2, x, height, 0.4)
    cell.rect("m3", margin - 0.2, -2.6, (count - 2) * UNIT_X + margin + 0.2, -1.6)
    cell.rect("m4", 0, -5.0, width, -3.0)
    straps = [column * UNIT_X + margin for column in range(1, count - 2)]
    for x in straps:
        cell.wire("m4", x, -5.0, x, height, 1.0)
    cell.width, cell.height = width, height
    cell.bus_x, cell.bus_low, cell.straps = bus_x, bus_low, straps
    return cell


# top cell

def draw_top(subcircuits):
    places = floorplan.grid_assignment()
    order = floorplan.row_order()
    columns = draw_columns(subcircuits)
    grid_cell = draw_grid(places)

    top = Cell("dac_array")
    row_width = len(order) * COLUMN
    grid_x = round((row_width - grid_cell.width) / 2 / 0.005) * 0.005
    fan_y = grid_cell.height + 1.0
    row_y = fan_y + len(order) * FAN + 1.0
    top.place(grid_cell, grid_x, 0.0)

    risers = {}
    for position, name in enumerate(order):
        column = columns[floorplan.WEIGHTS[name]]
        x = position * COLUMN
        top.place(column, x, row_y)
        risers[name] = x + column.entries["NS"]
        d_x = x + column.entries["D"]
        top.label(name, "m3", d_x - 0.2, row_y + column.height - 1.0, d_x + 0.2, row_y + column.height)

    # NS fan: metal3 bus over the grid, metal2 across, metal3 up to the column
    for k, name in enumerate(order):
        bus = grid_x + grid_cell.bus_x[name]
        track = fan_y + k * FAN
        for other, riser in risers.items():
            other_track = fan_y + order.index(other) * FAN
            if other != name and abs(riser - bus) < SLOT and other_track < track + 0.5:
                sys.exit(f"NS riser of {other} crosses the grid bus of {name}")
        top.wire("m3", bus, grid_cell.height - 0.5, bus, track, 0.4)
        top.via(bus, track, 2, 3)
        top.wire("m2", bus, track, risers[name], track, 0.2)
        top.via(risers[name], track, 2, 3)
        top.wire("m3", risers[name], track, risers[name], row_y + 0.2, 0.4)
    for x in grid_cell.straps:
        top.wire("m4", grid_x + x, grid_cell.height, grid_x + x, row_y + 1.0, 1.0)

    # ports
    middle = row_width / 2
    height = columns[16].height
    for net, (low, high) in BANDS.items():
        top.label(net, "m4", middle - 1.0, row_y + low, middle + 1.0, row_y + high)
    bus_y = row_y + height - 0.4 - sum(w + BUS_GAP for _, w in TOP_BUSES)
    for net, width in TOP_BUSES:
        if net not in {text for text, *_ in top.labels}:
            top.label(net, "m4", middle - 1.0, bus_y, middle + 1.0, bus_y + width)
        bus_y += width + BUS_GAP
    top.label("VB", "m3", grid_x + UNIT_X - 0.4, -2.6, grid_x + UNIT_X + 1.6, -1.6)
    return top, [grid_cell] + list(columns.values()), order


def main():
    subcircuits = read_subcircuits((pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST).read_text())
    top, children, order = draw_top(subcircuits)
    ports = subcircuits["dac_array"]["ports"]
    numbers = {name: k + 1 for k, name in enumerate(ports)}
    missing = set(ports) - {text for text, *_ in top.labels}
    if missing:
        sys.exit(f"ports without a label: {sorted(missing)}")

    OUT.mkdir(parents=True, exist_ok=True)
    script = ["drc off", "snap internal", "cif ostyle gdsii", "gds compress 0"]
    for cell in children + [top]:
        script += cell.tcl(numbers)
    script += ["load dac_array", "gds write dac_array.gds", "quit -noprompt"]
    (OUT / "dac_array.tcl").write_text("\n".join(script) + "\n")
    for stale in OUT.glob("*.mag"):
        stale.unlink()
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "dac_array.tcl"],
                            cwd=OUT, capture_output=True, text=True)
    (OUT / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (OUT / "dac_array.gds").exists():
        sys.exit("magic failed, see build/layout/magic.log")
    print("row order: " + " ".join(order))


if __name__ == "__main__":
    main()
