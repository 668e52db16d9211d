#!/usr/bin/env python3
"""Draws dac_array in Magic and writes build/layout/dac_array.mag and .gds."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahanni import floorplan  # noqa: E402
from nahanni.netlist import evaluate, read_subcircuits  # noqa: E402

NETLIST = ROOT / "build/netlist/dac_array.spice"
OUT = ROOT / "build/layout"

# grid unit pitch and NS fan pitch (um)
UNIT_X = 3.6
UNIT_Y = 10.2
FAN = 0.6
SLOT = 0.8

# contact centre to gate edge in the stack and the slices, contact to gate centre in the logic
DENSE = 0.17
LOGIC = 0.6
TRACK = 0.52
DIFF_SPACE = 0.27
TAP_SPACE = 0.31
EDGE = 1.0
DENSE_EDGE = 0.15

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

    def x(self, x):
        return x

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


class Mirror:
    """The same drawing calls on a cell, mirrored about x = axis."""

    def __init__(self, cell, axis):
        self.cell, self.axis = cell, axis

    def x(self, x):
        return 2 * self.axis - x

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def box(self, layer, x, y, width, height=None):
        self.cell.box(layer, self.x(x), y, width, height)

    def wire(self, layer, x1, y1, x2, y2, width):
        self.cell.wire(layer, self.x(x1), y1, self.x(x2), y2, width)

    def via(self, x, y, bottom, top):
        self.cell.via(self.x(x), y, bottom, top)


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
    """Parameters of the array's cells of one weight."""
    for words in subcircuits.get("dac_array", {}).get("lines", []):
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if int(evaluate(params.get("wt", "0"), {})) == weight:
            return {k: evaluate(v, {}) for k, v in params.items()}
    return {"wt": weight}


class Devices:
    """The devices of one cell by name; each is taken exactly once by the drawing."""

    def __init__(self, subcircuits, weight):
        cell = subcircuits["dac_cell"]
        devices = flatten(subcircuits, "dac_cell", cell["ports"], cell_settings(subcircuits, weight))
        self.weight = weight
        self.all = {d["name"]: d for d in devices}
        self.taken = set()

    def peek(self, name):
        if name not in self.all:
            sys.exit(f"dac_cell of weight {self.weight} has no device {name}")
        return self.all[name]

    def take(self, name):
        device = self.peek(name)
        if name in self.taken:
            sys.exit(f"{name} drawn twice")
        self.taken.add(name)
        return device

    def copies(self, name):
        names = sorted((n for n in self.all if n == name or n.startswith(name + "#")),
                       key=lambda n: int(n.split("#")[1]) if "#" in n else 0)
        if not names:
            sys.exit(f"dac_cell of weight {self.weight} has no device {name}")
        return names

    def check(self):
        left = sorted(set(self.all) - self.taken)
        if left:
            sys.exit(f"devices of weight {self.weight} not drawn: {left}")


def finger(device, kind=None, body=None):
    """Width of one finger, checked against the type and body the drawing gives it."""
    if kind and device["type"] != kind:
        sys.exit(f"{device['name']} is not a {kind}fet")
    if body and device["b"] != body:
        sys.exit(f"{device['name']} has its body on {device['b']}, the drawing puts it on {body}")
    return device["w"] / device["nf"]


# shared diffusion

def row(view, x0, y0, kind, width, lengths, gaps, below=0.13, above=0.13, bare=()):
    """Gates on one diffusion from x0, each gap the distance from a contact centre to the
    next gate edge; returns the contact and gate centres. The contacts numbered in bare are left
    out, for a node that only joins the two devices on either side of it."""
    contacts, gates = [x0 + 0.17], []
    for length, gap in zip(lengths, gaps):
        left = contacts[-1] + gap
        view.rect("poly", left, y0 - below, left + length, y0 + width + above)
        gates.append(left + length / 2)
        contacts.append(left + length + gap)
    end = contacts[-1] + 0.17
    view.rect("ndiff" if kind == "n" else "pdiff", x0, y0, end, y0 + width)
    for k, x in enumerate(contacts):
        if k in bare:
            continue
        view.rect("ndc" if kind == "n" else "pdc", x - 0.085, y0 + 0.06, x + 0.085, y0 + width - 0.06)
        view.rect("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + width + 0.02)
    return contacts, gates, end


def tap_strip(cell, x1, x2, y, kind):
    """Tap diffusion 0.42 um tall with a contact row, its li and metal1."""
    cell.rect("psd" if kind == "n" else "nsd", x1, y, x2, y + 0.42)
    cell.rect("psc" if kind == "n" else "nsc", x1 + 0.12, y + 0.125, x2 - 0.12, y + 0.295)
    cell.rect("li", x1 + 0.04, y + 0.045, x2 - 0.04, y + 0.375)
    cell.rect("mcon", x1 + 0.12, y + 0.125, x2 - 0.12, y + 0.295)
    cell.rect("m1", x1, y, x2, y + 0.42)


# the tile: stack, driver slices, logic groups

class Tile:
    def __init__(self, devices, width):
        self.devices = devices
        self.weight = devices.weight
        self.width = width
        self.centre = width / 2
        self.cell = Cell(f"dac_tile_{self.weight}")
        self.buses = {}
        self.dummy_contacts = []

    def bus(self, net, y1, y2):
        """A metal4 bus across the tile; the row joins the tiles' buses."""
        self.cell.rect("m4", 0, y1, self.width, y2)
        self.buses.setdefault(net, []).append((y1, y2))


def draw_stack(tile):
    """Cascode, output cascodes and switches from the bottom up, P half on the left as the mirror
    image of the N half; returns the height of the switch row's top."""
    cell, devices, weight, xc = tile.cell, tile.devices, tile.weight, tile.centre
    m2, m3, m4 = (devices.take(n) for n in ("XM2", "XM3N", "XM4N"))
    m3p, m4p = devices.take("XM3P"), devices.take("XM4P")
    for device in (m2, m3, m4, m3p, m4p):
        if device["nf"] != weight:
            sys.exit(f"{device['name']} has nf={device['nf']}, not the weight {weight}")
        finger(device, "n", "VSS")
    if (m3["w"], m3["l"], m4["w"], m4["l"]) != (m3p["w"], m3p["l"], m4p["w"], m4p["l"]):
        sys.exit("the P and N halves of the stack differ in size")
    if m3["l"] != m4["l"]:
        sys.exit("M3 and M4 must share a finger pitch, so that their drain contacts line up")
    wa, la = finger(m2), m2["l"]
    wb, lb = finger(m4), m4["l"]
    wc, lc = finger(m3), m3["l"]

    # substrate tap and VSS bus
    cell.rect("psd", 0.2, 0.2, tile.width - 0.2, 0.62)
    cell.rect("psc", 0.3, 0.325, tile.width - 0.3, 0.495)
    cell.rect("li", 0.22, 0.245, tile.width - 0.22, 0.575)
    cell.rect("mcon", 0.3, 0.325, tile.width - 0.3, 0.495)
    cell.rect("m1", 0.2, 0.2, tile.width - 0.2, 0.62)
    tile.bus("VSS", 0.0, 1.2)
    for x in [1.0 + 2.0 * k for k in range(int((tile.width - 1.0) / 2.0))]:
        if abs(x - xc) > 1.2:
            cell.via(x, 0.41, 1, 4)

    # M2 over its NS strap, VCAS bar below, COM strap above
    ya = 2.75
    span = weight * (la + 2 * DENSE) + 0.34
    xa = xc - span / 2
    contacts, _, end = row(cell, xa, ya, "n", wa, [la] * weight, [DENSE] * weight, below=0.48)
    cell.rect("poly", xa - 0.8, ya - 0.48, end + 0.8, ya - 0.18)
    for k, x in enumerate(contacts):
        if k % 2 == 0:
            cell.rect("li", x - 0.085, ya - 0.88, x + 0.085, ya)
            cell.box("mcon", x, ya - 0.715, 0.17)
        else:
            cell.rect("li", x - 0.085, ya + wa, x + 0.085, ya + wa + 0.58)
            cell.box("mcon", x, ya + wa + 0.415, 0.17)
    cell.rect("m1", xa, ya - 1.55, end, ya - 0.55)
    com = ya + wa + 0.45
    cell.rect("m1", xa, com - 0.2, end, com + 0.2)
    vcas = ya - 0.33
    for x in (xa - 0.6, end + 0.6):
        cell.box("poly", x, vcas, 0.33)
        cell.box("pc", x, vcas, 0.17)
        cell.via(x, vcas, 0, 4)
    tile.bus("VCAS", vcas - 0.45, vcas + 0.45)

    # NS from below the tile
    cell.wire("m3", xc, 0.0, xc, ya - 1.05, 0.4)
    cell.via(xc, ya - 1.05, 1, 3)

    # levels of the halves
    out = ya + wa + 1.1
    vdd = ya + wa + 1.6
    yb = ya + wa + 1.9
    drain = yb + wb + 0.5
    com2 = yb + wb + 1.15
    yc = yb + wb + 1.65
    inner = xc + TAP_SPACE + 0.205

    # VDD bar across both halves, contacted in the middle
    half = weight * (lb + 2 * DENSE) + 0.34
    cell.rect("poly", 2 * xc - inner - half, vdd - 0.15, inner + half, vdd + 0.15)
    cell.box("poly", xc, vdd, 0.33)
    cell.box("pc", xc, vdd, 0.17)
    cell.via(xc, vdd, 0, 4)
    tile.bus("VDD", vdd - 0.4, vdd + 0.4)

    # COM straps joined by two metal2 links
    cell.rect("m1", 2 * xc - inner - half, com2 - 0.2, inner + half, com2 + 0.2)
    for x in (xc - 0.6, xc + 0.6):
        cell.via(x, com, 1, 2)
        cell.wire("m2", x, com, x, com2, 0.38)
        cell.via(x, com2, 1, 2)

    buses = {"OUTP": (vdd - 2.35, vdd - 0.85), "OUTN": (vdd + 0.85, vdd + 2.35)}
    for net, (y1, y2) in buses.items():
        tile.bus(net, y1, y2)
    for view, suffix in ((cell, "N"), (Mirror(cell, xc), "P")):
        contacts4, _, end4 = row(view, inner, yb, "n", wb, [lb] * weight, [DENSE] * weight, below=0.45)
        contacts3, _, _ = row(view, inner, yc, "n", wc, [lc] * weight, [DENSE] * weight, above=0.49)
        for k, x in enumerate(contacts4):
            if k % 2 == 0:
                view.rect("li", x - 0.085, out - 0.165, x + 0.085, yb)
                view.box("mcon", x, out, 0.17)
            else:
                view.rect("li", x - 0.085, yb + wb, x + 0.085, drain + 0.165)
                view.box("mcon", x, drain, 0.17)
        for k, x in enumerate(contacts3):
            target = com2 if k % 2 == 0 else drain
            view.rect("li", x - 0.085, target - 0.165, x + 0.085, yc)
            view.box("mcon", x, target, 0.17)
        view.rect("m1", inner, out - 0.2, end4, out + 0.2)
        view.rect("m1", inner, drain - 0.2, end4, drain + 0.2)

        # output straps up or down to their buses, clear of the COM links
        x = max(end4 - 0.4, xc + 1.5)
        view.rect("m1", end4 - 0.2, out - 0.2, x + 0.16, out + 0.2)
        net = "OUT" + suffix
        middle = sum(buses[net]) / 2
        view.via(x, out, 1, 3)
        view.wire("m3", x, out, x, middle, 0.4)
        view.via(x, middle, 3, 4)
    return yc + wc, inner, (wc, lc)


def slice_roles(weight):
    """Role of each of the 18 contacts of a 17-slice row: source, or the drain of slices that
    drive the switch gate (gate) or the dummy (dummy). The row starts on a source when the weight
    is even and on a drain when it is odd, so that no drain is shared by both kinds."""
    roles = []
    for contact in range(18):
        if (contact % 2 == 0) == (weight % 2 == 0):
            roles.append("source")
        else:
            fingers = [f for f in (contact - 1, contact) if 0 <= f < 17]
            kinds = {"gate" if f < weight else "dummy" for f in fingers}
            if len(kinds) != 1:
                sys.exit(f"slice drain {contact} of weight {weight} is shared by both kinds")
            roles.append(kinds.pop())
    return roles


def draw_drivers(tile, top, inner, switch):
    """The 17 slices of each driver stand above the switch fingers, n slices first, then the p
    slices in the n-well and the dummy fingers (M3L) above them; returns the top and the IN
    contacts."""
    cell, devices, weight, xc = tile.cell, tile.devices, tile.weight, tile.centre
    wc, lc = switch
    bar = (top + 0.22, top + 0.49)
    y_n = top + 0.83
    entries = {}
    for view, side in ((cell, "N"), (Mirror(cell, xc), "P")):
        driver = f"XD{side}"
        drive_n = devices.copies(f"{driver}/XM2N")
        drive_p = devices.copies(f"{driver}/XM2P")
        spare_n = devices.copies(f"{driver}/XM3N")
        spare_p = devices.copies(f"{driver}/XM3P")
        loads = devices.copies(f"{driver}/XM3L")
        if len(drive_n) != weight or len(drive_p) != weight or len(spare_n) + weight != 17 \
                or len(spare_p) != len(spare_n) or len(loads) != len(spare_n):
            sys.exit(f"{driver} of weight {weight} does not have 17 slices with one finger each")
        nfets = [devices.take(n) for n in drive_n + spare_n]
        pfets = [devices.take(n) for n in drive_p + spare_p]
        dummies = [devices.take(n) for n in loads]
        wn = {finger(d, "n", "VSSL") for d in nfets}
        wp = {finger(d, "p", "VDDL") for d in pfets}
        lengths = {d["l"] for d in nfets + pfets}
        if len(wn) != 1 or len(wp) != 1 or len(lengths) != 1:
            sys.exit(f"{driver} slices differ in size")
        wn, wp, length = wn.pop(), wp.pop(), lengths.pop()
        y_p = y_n + wn + 0.7
        roles = slice_roles(weight)
        gaps = [DENSE] * 17
        contacts, gates, end = row(view, inner, y_n, "n", wn, [length] * 17, gaps, above=0.0)
        row(view, inner, y_p, "p", wp, [length] * 17, gaps, below=0.0)
        for x in gates:
            view.rect("poly", x - length / 2, y_n + wn, x + length / 2, y_p)
        y_in = y_n + wn + 0.33
        view.rect("poly", gates[0] - length / 2, y_in - 0.15, gates[-1] + length / 2, y_in + 0.15)

        # sources on a narrow metal1 line along each row, joined at the centre taps; the drain
        # straps cross under it, so it is kept to the width of its contacts
        for y, w in ((y_n, wn), (y_p, wp)):
            view.rect("m1", xc + 0.2, y + w / 2 - 0.145, end, y + w / 2 + 0.145)
        for x, role in zip(contacts, roles):
            if role == "source":
                view.box("mcon", x, y_n + wn / 2, 0.17)
                view.box("mcon", x, y_p + wp / 2, 0.17)

        # IN on a source column near the middle
        sources = [x for x, role in zip(contacts, roles) if role == "source"]
        x_in = sources[len(sources) // 2]
        view.rect("poly", x_in - 0.17, y_in - 0.165, x_in + 0.17, y_in + 0.165)
        view.box("pc", x_in, y_in, 0.17)
        view.box("li", x_in, y_in, 0.33, 0.17)
        view.box("mcon", x_in, y_in, 0.17)
        view.via(x_in, y_in, 1, 3)
        entries[f"X{side}"] = (view.x(x_in), y_in)

        # switch gate bar with its fingers below, dummy bar with its fingers above
        gate_x = [x for x, role in zip(contacts, roles) if role == "gate"]
        dummy_x = [x for x, role in zip(contacts, roles) if role == "dummy"]
        switch_gates = [inner + 0.17 + DENSE + lc / 2 + k * (lc + 2 * DENSE) for k in range(weight)]
        low = min(gate_x + [g - lc / 2 for g in switch_gates]) - 0.165
        high = max(gate_x + [g + lc / 2 for g in switch_gates]) + 0.165
        view.rect("poly", low, bar[0], high, bar[1])
        y_sw = sum(bar) / 2
        for x in gate_x:
            view.box("pc", x, y_sw, 0.17)
            view.rect("li", x - 0.085, y_sw - 0.165, x + 0.085, y_p + wp + 0.02)
        y_dummy_bar = (y_p + wp + 0.34, y_p + wp + 0.67)
        y_dummy = sum(y_dummy_bar) / 2
        y_m = y_p + wp + 0.95
        wm = {finger(d, "n", "VSSL") for d in dummies}
        lm = {d["l"] for d in dummies}
        if len(wm) > 1 or len(lm) > 1:
            sys.exit(f"{driver} dummy fingers differ in size")
        wm = wm.pop() if wm else wc
        if dummies:
            lm = lm.pop()
            start = contacts[weight] - 0.17
            m_contacts, m_gates, _ = row(view, start, y_m, "n", wm, [lm] * len(dummies),
                                         [DENSE] * len(dummies), below=y_m - y_dummy_bar[0])
            low = min(dummy_x + [g - lm / 2 for g in m_gates]) - 0.165
            high = max(dummy_x + [g + lm / 2 for g in m_gates]) + 0.165
            view.rect("poly", low, y_dummy_bar[0], high, y_dummy_bar[1])
            for x in dummy_x:
                view.box("pc", x, y_dummy, 0.17)
                view.rect("li", x - 0.085, y_n - 0.02, x + 0.085, y_dummy + 0.165)
            tile.dummy_contacts.append((view, m_contacts, y_m + wm))
        tile.driver_top = y_m + wm
        tile.driver_rows = (y_n, wn, y_p, wp)

    # centre taps, wells and the supply lines over the rows
    y_n, wn, y_p, wp = tile.driver_rows
    tap_strip(cell, xc - 0.205, xc + 0.205, y_n + wn / 2 - 0.21, "n")
    tap_strip(cell, xc - 0.205, xc + 0.205, y_p + wp / 2 - 0.21, "p")
    cell.rect("nwell", 0, y_n + wn + 0.4, tile.width, y_p + wp + 0.3)
    for net, y in (("VSSL", y_n + wn / 2), ("VDDL", y_p + wp / 2)):
        cell.via(xc, y, 1, 4)
        tile.bus(net, y - 0.3, y + 0.3)
    return tile.driver_top, bar[0] - 0.1, entries


# logic groups: a row of n devices and a row of p devices on shared diffusion, each in the order
# written here, with a channel of metal1 tracks between them. The bottom row reaches the tracks
# in li1 and the top row in metal2, so that their drops never meet.

# (instance, device, terminal on the left): d or s. Flop B's outputs come down on the left and
# flop A's on the right, so each multiplexer input sits on the side of the flop that drives it.
MUX_N = [("XMP", "MBN1", "s"), ("XMP", "MBN2", "s"), ("XMP", "MAN2", "d"), ("XMP", "MAN1", "d"),
         ("XMN", "MBN1", "s"), ("XMN", "MBN2", "s"), ("XMN", "MAN2", "d"), ("XMN", "MAN1", "d")]
MUX_P = [("XMP", "MBP1", "s"), ("XMP", "MBP2", "s"), ("XMP", "MAP2", "d"), ("XMP", "MAP1", "d"),
         ("XMN", "MBP1", "s"), ("XMN", "MBP2", "s"), ("XMN", "MAP2", "d"), ("XMN", "MAP1", "d")]

GROUPS = [
    ("mux", [(f"{i}/X{d}", s) for i, d, s in MUX_N], [(f"{i}/X{d}", s) for i, d, s in MUX_P]),
]

# nets that leave the logic for a bus, the data line or a driver
OUTSIDE = ("LO", "LOB", "WCK", "D", "XP", "XN")
SUPPLIES = ("VDDL", "VSSL")


def chains(devices, order, kind):
    """Consecutive devices share a contact where their nets meet, and where their widths differ
    only if both contacts are wide enough for the diffusion to step between them."""
    groups = []
    for name, side in order:
        device = devices.take(name)
        finger(device, kind, "VSSL" if kind == "n" else "VDDL")
        if device["nf"] != 1:
            sys.exit(f"{name} has nf={device['nf']}; the logic rows draw one finger a device")
        left = device[side]
        item = (device, left, device["s"] if side == "d" else device["d"])
        if groups:
            last = groups[-1][-1]
            steps = min(logic_gap(last[0]["l"]), logic_gap(device["l"])) >= 0.3
            if last[2] == left and (finger(last[0]) == finger(device) or steps):
                groups[-1].append(item)
                continue
        groups.append([item])
    return groups


def logic_gap(length):
    return max(DENSE, LOGIC - length / 2)


def layout_strip(chain_list, x0):
    """Contact and gate positions of a row of chains from x0."""
    placed = []
    x = x0
    for chain in chain_list:
        contacts, gates = [x + 0.17], []
        for device, _, _ in chain:
            gap = logic_gap(device["l"])
            gates.append((contacts[-1] + gap + device["l"] / 2, device["g"], device["l"]))
            contacts.append(contacts[-1] + 2 * gap + device["l"])
        nets = [chain[0][1]] + [right for _, _, right in chain]
        widths = [finger(d) for d, _, _ in chain]
        heights = [max(widths[max(k - 1, 0):k + 1]) for k in range(len(contacts))]
        placed.append({"x0": x, "contacts": list(zip(contacts, nets)), "gates": gates,
                       "widths": widths, "heights": heights, "width": max(widths),
                       "lengths": [d["l"] for d, _, _ in chain]})
        x = contacts[-1] + 0.17 + DIFF_SPACE
    return placed, x - DIFF_SPACE - x0


class Group:
    def __init__(self, devices, name, bottom_order, top_order, flipped, width):
        self.name, self.flipped = name, flipped
        self.kinds = ("p", "n") if flipped else ("n", "p")
        self.bottom = chains(devices, bottom_order, self.kinds[0])
        self.top = chains(devices, top_order, self.kinds[1])
        self.w_bottom = max(finger(c[0][0]) for c in self.bottom)
        self.w_top = max(finger(c[0][0]) for c in self.top)
        _, span_b = layout_strip(self.bottom, 0.0)
        _, span_t = layout_strip(self.top, 0.0)
        self.span = max(span_b, span_t)
        self.layout_b, _ = layout_strip(self.bottom, (width - span_b) / 2)
        self.layout_t, _ = layout_strip(self.top, (width - span_t) / 2)
        self.points = []
        for side, layout in (("bottom", self.layout_b), ("top", self.layout_t)):
            for chain in layout:
                for (x, net), height in zip(chain["contacts"], chain["heights"]):
                    if net not in SUPPLIES:
                        self.points.append((net, x, side, "contact", height))
                for x, net, _ in chain["gates"]:
                    self.points.append((net, x, side, "gate", chain["width"]))
        self.nets = {p[0] for p in self.points}


def track_rows(group, spans, priority):
    """Left-edge packing of the group's nets onto channel tracks. A net with a metal3 column keeps
    its track over the whole span of its pins in every group, wherever its column lands, and takes
    the lowest tracks, so that no metal2 drop of the top row passes a column's via."""
    pins = {}
    for net, x, *_ in group.points:
        pins.setdefault(net, []).append(x)
    routed = {net: xs for net, xs in pins.items() if len(xs) > 1 or net in spans}
    rows, assignment = [], {}
    for tier in (sorted((n for n in routed if n in spans), key=priority),
                 sorted((n for n in routed if n not in spans), key=lambda n: (min(routed[n]), n))):
        base = len(rows)
        for net in tier:
            xs = routed[net] + list(spans.get(net, ()))
            low, high = min(xs) - 0.16, max(xs) + 0.16
            for k in range(base, len(rows)):
                if all(high + 0.2 < a or b + 0.2 < low for a, b in rows[k]):
                    rows[k].append((low, high))
                    assignment[net] = k
                    break
            else:
                rows.append([(low, high)])
                assignment[net] = len(rows) - 1
    return assignment, len(rows)


def passing_drops(group, assignment, net):
    """x of the top row's metal2 drops that pass the track of net."""
    row_of = assignment[net]
    return [x for other, x, side, *_ in group.points
            if side == "top" and other != net and other in assignment and assignment[other] < row_of]


def plan_columns(tile, groups, fixed, avoid=(), first=(), extra=None):
    """Column x of every net that joins groups or leaves the logic: inside the span of its pins,
    clear of the drops that pass its track, of the places in avoid and of the other columns."""
    where = {}
    for group in groups:
        for net in group.nets:
            where.setdefault(net, []).append(group)
    wanted = {net: found for net, found in where.items() if len(found) > 1 or net in OUTSIDE}
    extra = extra or {}
    wanted.update({net: where.get(net, []) for net in list(fixed) + list(extra)})
    rank = {net: (net not in first, net not in fixed, -len(wanted[net]), net) for net in wanted}
    spans = {}
    for net, found in wanted.items():
        xs = [p[1] for group in found for p in group.points if p[0] == net] + \
            ([fixed[net]] if net in fixed else []) + extra.get(net, [])
        spans[net] = (min(xs), max(xs))
    # a column that finds no room inside its span widens the span, and the tracks are packed again
    candidates = [EDGE + 0.3 + 0.05 * k for k in range(int((tile.width - 2 * EDGE - 0.6) / 0.05) + 1)]
    for _ in range(len(wanted)):
        rows = {group.name: track_rows(group, {n: spans[n] for n in group.nets if n in wanted},
                                       rank.get)[0] for group in groups}
        chosen, widened = dict(fixed), False
        for net in sorted(wanted, key=rank.get):
            if net in chosen:
                continue
            drops = [x for group in wanted[net] for x in passing_drops(group, rows[group.name], net)]
            drops += list(avoid)
            pins = [p[1] for group in wanted[net] for p in group.points if p[0] == net] or [tile.centre]
            target = sum(pins) / len(pins)
            low, high = spans[net]
            free = [x for x in candidates if all(abs(x - d) >= 0.6 for d in drops)
                    and all(abs(x - other) >= 0.9 for other in chosen.values())]
            if not free:
                sys.exit(f"no metal3 column left for {net}")
            inside = [x for x in free if low <= x <= high]
            chosen[net] = min(inside or free, key=lambda x: abs(x - target))
            if not inside:
                spans[net] = (min(low, chosen[net]), max(high, chosen[net]))
                widened = True
        if not widened:
            break
    else:
        sys.exit("the metal3 columns found no stable place")
    return chosen, wanted, rank, spans


def draw_row(cell, layout, y0, kind, top, bare):
    """A row of chains. The diffusion steps to the wider neighbour's width inside a contact,
    0.1 um clear of the narrower gate. Every gate has a poly pad on the channel side, reached
    through a neck no wider than the pad, which keeps a long gate's poly over the field small."""
    diffusion, contact = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
    for chain in layout:
        widths, heights = chain["widths"], chain["heights"]
        pad = y0 - 0.4 if top else y0 + chain["width"] + 0.4
        edges = []
        for (x, _, length), width in zip(chain["gates"], widths):
            cell.rect("poly", x - length / 2, y0 - 0.13, x + length / 2, y0 + width + 0.13)
            cell.rect(diffusion, x - length / 2, y0, x + length / 2, y0 + width)
            neck = min(length, 0.33) / 2
            cell.rect("poly", x - neck, pad, x + neck, y0 if top else y0 + width)
            cell.box("poly", x, pad, 0.33)
            cell.box("pc", x, pad, 0.17)
            edges.append((x - length / 2, x + length / 2))
        for k, ((x, net), height) in enumerate(zip(chain["contacts"], heights)):
            left = edges[k - 1][1] if k > 0 else x - 0.17
            right = edges[k][0] if k < len(edges) else x + 0.17
            beside = [widths[j] for j in (k - 1, k) if 0 <= j < len(widths)]
            cell.rect(diffusion, left, y0, right, y0 + min(beside))
            if height > min(beside):
                low = left + 0.1 if k > 0 and widths[k - 1] < height else left
                high = right - 0.1 if k < len(widths) and widths[k] < height else right
                cell.rect(diffusion, low, y0, high, y0 + height)
            if net in bare:
                continue
            cell.rect(contact, x - 0.085, y0 + 0.06, x + 0.085, y0 + height - 0.06)
            cell.rect("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + height + 0.02)


def draw_group(tile, group, y0, columns, rank, spans, rows_needed):
    """One logic group on the rail at y0; returns the y of its top rail and of its rows."""
    cell = tile.cell
    y_b = y0 + 0.42 + TAP_SPACE
    pad_b = y_b + group.w_bottom + 0.4
    assignment, count = track_rows(group, {net: spans[net] for net in columns}, rank.get)
    for net, x in columns.items():
        if any(abs(x - d) < 0.6 for d in passing_drops(group, assignment, net)):
            sys.exit(f"group {group.name}: a metal2 drop passes the column of {net}")
    count = max(count, rows_needed)
    first = pad_b + 0.465
    track_y = {net: first + k * TRACK for net, k in assignment.items()}
    y_t = first + (count - 1) * TRACK + 0.95
    pad_t = y_t - 0.4
    y_rail = y_t + group.w_top + TAP_SPACE
    counts = {}
    for net, *_ in group.points:
        counts[net] = counts.get(net, 0) + 1
    bare = {net for net, _, _, what, _ in group.points
            if what == "contact" and counts[net] == 1 and net not in columns}
    draw_row(cell, group.layout_b, y_b, group.kinds[0], False, bare)
    draw_row(cell, group.layout_t, y_t, group.kinds[1], True, bare)

    # drops onto the tracks; tracks and drops are narrow between their pads, which keeps the
    # coupling between neighbouring drops and tracks down
    for net, y in track_y.items():
        xs = [p[1] for p in group.points if p[0] == net] + ([columns[net]] if net in columns else [])
        cell.rect("m1", min(xs), y - 0.1, max(xs), y + 0.1)
        for x in xs:
            cell.box("m1", x, y, 0.32)
    for net, x, side, what, width in group.points:
        y = track_y.get(net)
        if net in bare:
            continue
        if side == "bottom":
            pad = y_b + width + 0.4
            low = pad - 0.165 if what == "gate" else y_b + width
            high = y + 0.165 if y is not None else pad + 0.165
            cell.rect("li", x - 0.085, low, x + 0.085, high)
            if y is not None:
                cell.box("mcon", x, y, 0.17)
        elif y is not None:
            y_pad = pad_t if what == "gate" else y_t + width / 2
            cell.via(x, y_pad, 0, 2)
            cell.wire("m2", x, y, x, y_pad, 0.38 if abs(y_pad - y) < 1.0 else 0.2)
            cell.via(x, y, 1, 2)
    for net, x in columns.items():
        y = track_y[net]
        near = [p[1] for p in group.points if p[0] == net and p[2] == "top" and abs(p[1] - x) < 0.6]
        if near:
            cell.wire("m2", near[0], y, x, y, 0.38)
            cell.via(x, y, 2, 3)
        else:
            cell.via(x, y, 1, 3)
        tile.column_ends.setdefault(net, []).append(y)

    # supply contacts out to the rails
    for chain in group.layout_b:
        for x, net in chain["contacts"]:
            if net in SUPPLIES:
                cell.rect("li", x - 0.085, y0 + 0.2, x + 0.085, y_b)
    for chain in group.layout_t:
        for (x, net), height in zip(chain["contacts"], chain["heights"]):
            if net in SUPPLIES:
                cell.rect("li", x - 0.085, y_t + height, x + 0.085, y_rail + 0.2)
    return y_rail, (y_b, y_t), count


# Flops and the WCK inverter at standard-cell density. A dense group is an n row and a p row
# across a gap that holds three pad lanes, L beside the n row, U beside the p row and M between
# them. A pair that shares its gate stands on one vertical poly, neighbours share their diffusion
# where their nets meet, a stacked pair shares it with no contact, and the inner nets run in li1
# along the lanes. The clock pair of each flop is joined on a metal1 line in the middle of the gap
# and a metal2 line over the n row.

GAP = 1.53
PAD_GAP = 0.265
STEP_GAP = 0.2
LANE = 0.32
LANE_MID = 0.765
LINE_M1 = 0.765
# contact-free diffusion between two stacked gates, wide enough for both gates' pads on lane L
SERIES = 0.17

# (n device, p device, n terminal on the left, p terminal on the left, pad) in the flop's own
# order, D on the left. A pad is "split" for a pair with two gates, or a lane. Each latch's
# keeper is a clocked pair (G, H) stacked on its inverter (F, K).
FLOP_CHAINS = [
    [("MTN", "MTP", "d", "s", "split"), ("MGN", "MGP", "d", "d", "split"), ("MFN", "MFP", "d", "d", "L"),
     ("MIN", "MIP", "s", "s", "M"), ("MSN", "MSP", "d", "s", "split"), ("MHN", "MHP", "d", "d", "split"),
     ("MKN", "MKP", "d", "d", "L"), ("MQN", "MQP", "s", "s", "M")],
    [("MRN", "MRP", "d", "d", None), ("MON", "MOP", "s", "s", "L")],
]
WCK_CHAIN = [("XMWN", "XMWP", "s", "s", "U")]

# inner routing of a flop by (chain, contact or gate): li1 on a lane, poly between two gates with
# only contacts between them, metal1 on a lane where a strap stands in the way. m and s cross the
# split keeper clocks on lane M, which no clock pad uses.
FLOP_LI = [("M", ("c", 0, 1), ("g", 0, 3)), ("L", ("g", 0, 2), ("c", 0, 4)),
           ("M", ("c", 0, 5), ("g", 0, 7)), ("L", ("g", 0, 6), ("c", 0, 8))]
FLOP_POLY = [(("g", 0, 7), ("g", 1, 0))]
FLOP_M1 = [("L", ("c", 0, 8), ("g", 1, 1))]
# clock pads: CK on the n gates of S and G and the p gates of T and H, CKB on the others
FLOP_CK = [(0, 4, "n"), (0, 1, "n"), (0, 0, "p"), (0, 5, "p")]
FLOP_CKB = [(0, 0, "n"), (0, 5, "n"), (0, 4, "p"), (0, 1, "p")]


class Frame:
    """Local group coordinates (n row at the bottom, x from a chosen origin) in a tile cell."""

    def __init__(self, cell, x0, sign, y0, flip_height=None):
        self.cell, self.x0, self.sign, self.y0, self.flip = cell, x0, sign, y0, flip_height

    def x(self, x):
        return self.x0 + self.sign * x

    def y(self, y):
        return self.y0 + (self.flip - y if self.flip is not None else y)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, x, y, bottom, top):
        self.cell.via(self.x(x), self.y(y), bottom, top)


def dense_chains(devices, prefix, spec, start=0.0):
    """Chains of gate columns from x = start in local coordinates: contacts and gates with their
    nets, widths and positions."""
    placed = []
    x = start
    for chain_spec in spec:
        gates = []
        for n_name, p_name, n_side, p_side, pad in chain_spec:
            pair = []
            for name, kind, side in ((n_name, "n", n_side), (p_name, "p", p_side)):
                device = devices.take(prefix + name)
                finger(device, kind, "VSSL" if kind == "n" else "VDDL")
                if device["nf"] != 1:
                    sys.exit(f"{prefix}{name} has nf={device['nf']}; the logic rows draw one finger a device")
                left = device[side]
                pair.append((device, left, device["s"] if side == "d" else device["d"]))
            if pair[0][0]["l"] != pair[1][0]["l"]:
                sys.exit(f"{prefix}{n_name} and {p_name} differ in length and cannot share a gate column")
            gates.append({"n": pair[0], "p": pair[1], "pad": pad, "l": pair[0][0]["l"],
                          "shared": pair[0][0]["g"] == pair[1][0]["g"]})
        nets = {}
        for kind in ("n", "p"):
            row_nets = [gates[0][kind][1]]
            for k, gate in enumerate(gates):
                if k and gate[kind][1] != gates[k - 1][kind][2]:
                    sys.exit(f"{prefix}: {gates[k - 1][kind][0]['name']} and {gate[kind][0]['name']} share no net")
                row_nets.append(gate[kind][2])
            nets[kind] = row_nets
        contacts = []
        for k, (n_net, p_net) in enumerate(zip(nets["n"], nets["p"])):
            if n_net == "VSSL" and p_net == "VDDL":
                role = "supply"
            elif n_net == p_net and n_net not in SUPPLIES:
                role = "strap"
            elif 0 < k < len(gates) and not {n_net, p_net} & set(SUPPLIES):
                role = "series"
            else:
                sys.exit(f"{prefix}: contact {k} joins {n_net} and {p_net}")
            beside = [gates[j] for j in (k - 1, k) if 0 <= j < len(gates)]
            widths = {kind: [finger(g[kind][0]) for g in beside] for kind in ("n", "p")}
            step = any(len(set(w)) > 1 for w in widths.values())
            if role == "series" and step:
                sys.exit(f"{prefix}: the stacked pair at contact {k} differs in width")
            contacts.append({"net": n_net, "role": role, "widths": widths, "step": step})

        # side gaps: wider beside a strap where the gate has its pad at the gate, and at a step
        def side(gate, contact):
            if contact["role"] == "series":
                return SERIES
            gap = DENSE
            if gate["pad"] and contact["role"] == "strap":
                gap = PAD_GAP
            return max(gap, STEP_GAP) if contact["step"] else gap

        contacts[0]["x"] = x + 0.17
        for k, gate in enumerate(gates):
            left = contacts[k]["x"] + side(gate, contacts[k])
            gate["x"] = left + gate["l"] / 2
            contacts[k + 1]["x"] = left + gate["l"] + side(gate, contacts[k + 1])
        for k, contact in enumerate(contacts):
            contact["left"] = gates[k - 1]["x"] + gates[k - 1]["l"] / 2 if k else contact["x"] - 0.17
            contact["right"] = gates[k]["x"] - gates[k]["l"] / 2 if k < len(gates) else contact["x"] + 0.17
        placed.append({"gates": gates, "contacts": contacts})
        x = contacts[-1]["x"] + 0.17 + DIFF_SPACE
    return placed


def band(group, kind, width):
    """y range of a device of this width, aligned at the gap edge of its row."""
    if kind == "n":
        return group.ntop - width, group.ntop
    return group.yp, group.yp + width


def pad_place(group, gate, kind):
    """(x, lane) of the pad that a gate column gives its n or p gate, or None."""
    pad = gate["pad"]
    if pad is None:
        return None
    if pad == "split":
        return gate["x"], "L" if kind == "n" else "U"
    return gate["x"], pad


def draw_dense_chain(group, view, chain):
    for gate in chain["gates"]:
        x, length = gate["x"], gate["l"]
        wn, wp = finger(gate["n"][0]), finger(gate["p"][0])
        n_low, n_high = band(group, "n", wn)
        p_low, p_high = band(group, "p", wp)
        view.rect("ndiff", x - length / 2, n_low, x + length / 2, n_high)
        view.rect("pdiff", x - length / 2, p_low, x + length / 2, p_high)
        if gate["shared"]:
            view.rect("poly", x - length / 2, n_low - 0.13, x + length / 2, p_high + 0.13)
        else:
            view.rect("poly", x - length / 2, n_low - 0.13, x + length / 2, group.lane["L"] + 0.165)
            view.rect("poly", x - length / 2, group.lane["U"] - 0.165, x + length / 2, p_high + 0.13)
        places = {pad_place(group, gate, kind) for kind in ("n", "p")} - {None}
        for px, lane in places:
            y = group.lane[lane]
            view.rect("poly", px - 0.135, y - 0.165, px + 0.135, y + 0.165)
            view.box("pc", px, y, 0.17)
            view.rect("li", px - 0.085, y - 0.165, px + 0.085, y + 0.165)

    for contact in chain["contacts"]:
        x, left, right = contact["x"], contact["left"], contact["right"]
        if contact["role"] == "series":
            for kind, layer in (("n", "ndiff"), ("p", "pdiff")):
                low, high = band(group, kind, min(contact["widths"][kind]))
                view.rect(layer, left, low, right, high)
            continue
        for kind, layer, cut in (("n", "ndiff", "ndc"), ("p", "pdiff", "pdc")):
            widths = contact["widths"][kind]
            narrow = min(widths)
            low, high = band(group, kind, narrow)
            view.rect(layer, left, low, right, high)
            if len(widths) == 2 and widths[0] != widths[1]:
                wide = max(widths)
                w_low, w_high = band(group, kind, wide)
                if widths[0] > widths[1]:
                    view.rect(layer, left, w_low, right - 0.1, w_high)
                else:
                    view.rect(layer, left + 0.1, w_low, right, w_high)
            elif len(widths) == 1:
                w_low, w_high = band(group, kind, widths[0])
                view.rect(layer, left, w_low, right, w_high)
            view.rect(cut, x - 0.085, low + 0.06, x + 0.085, high - 0.06)
        n_low, n_high = band(group, "n", min(contact["widths"]["n"]))
        p_low, p_high = band(group, "p", min(contact["widths"]["p"]))
        if contact["role"] == "strap":
            view.rect("li", x - 0.085, n_low - 0.02, x + 0.085, p_high + 0.02)
        else:
            # the supply contacts reach the rails; wide li keeps its enclosure off the lanes
            view.rect("li", x - 0.165, 0.2, x + 0.165, n_high - 0.06)
            view.rect("li", x - 0.165, p_low + 0.06, x + 0.165, group.height + 0.2)


def locate(chains, ref):
    what, chain, k = ref
    return chains[chain]["contacts" if what == "c" else "gates"][k]


def ref_x(group, chains, ref):
    item = locate(chains, ref)
    return item["x"] if ref[0] == "c" else pad_place(group, item, "n")[0]


def shift(chains, dx):
    for chain in chains:
        for item in chain["contacts"] + chain["gates"]:
            item["x"] += dx
        for contact in chain["contacts"]:
            contact["left"] += dx
            contact["right"] += dx


def flop_part(devices, instance, anchor, x_anchor, sign, inverter=False, reach=0.0):
    """One flop as a part of a dense group, D on the left in its own order; the contact named by
    anchor ("D" or "Q") is put at x_anchor, and sign -1 mirrors it. reach moves the output
    inverters that much further out. The capture flop carries the WCK inverter on its D side,
    WCKB next to the T gates."""
    chains = dense_chains(devices, f"{instance}/X", FLOP_CHAINS)
    shift(chains[1:], reach)
    extra = []
    if inverter:
        extra = dense_chains(devices, "", [WCK_CHAIN])
        shift(extra, -(extra[-1]["contacts"][-1]["x"] + 0.17 + DIFF_SPACE))
    local = chains[0]["contacts"][0]["x"] if anchor == "D" else chains[1]["contacts"][0]["x"]
    return {"instance": instance, "flop": chains, "inverter": extra, "sign": sign,
            "x0": x_anchor - sign * local}


def part_extent(part):
    xs = [part["x0"] + part["sign"] * (c["x"] + d) for chain in part["flop"] + part["inverter"]
          for c in chain["contacts"] for d in (-0.17, 0.17)]
    return min(xs), max(xs)


class DenseGroup:
    """A dense group of flop parts: rows and lanes in local y, n row at the bottom."""

    def __init__(self, name, parts, flipped, lines):
        self.name, self.parts, self.flipped, self.lines = name, parts, flipped, lines
        chains = [chain for part in parts for chain in part["flop"] + part["inverter"]]
        self.wn = max(finger(g["n"][0]) for c in chains for g in c["gates"])
        self.wp = max(finger(g["p"][0]) for c in chains for g in c["gates"])
        self.ntop = 0.42 + TAP_SPACE + self.wn
        self.yp = self.ntop + GAP
        self.height = self.yp + self.wp + TAP_SPACE
        self.lane = {"L": self.ntop + LANE, "M": self.ntop + LANE_MID, "U": self.yp - LANE}
        self.line = {"m1": self.ntop + LINE_M1, "m2": self.ntop - self.wn / 2}


def frame(tile, group, y0, x0=0.0, sign=1):
    return Frame(tile.cell, x0, sign, y0, group.height + 0.42 if group.flipped else None)


def clock_net(part, chain, k, kind):
    return part["flop"][chain]["gates"][k][kind][0]["g"]


def dense_clock_pads(group, part):
    """(net, x in the tile, lane) of every clock pad of a part."""
    pads = []
    for chain, k, kind in FLOP_CK + FLOP_CKB:
        x, lane = pad_place(group, part["flop"][chain]["gates"][k], kind)
        pads.append((clock_net(part, chain, k, kind), part["x0"] + part["sign"] * x, lane))
    for chain in part["inverter"]:
        for gate in chain["gates"]:
            x, lane = pad_place(group, gate, "n")
            pads.append((gate["n"][0]["g"], part["x0"] + part["sign"] * x, lane))
    return pads


def draw_dense_group(tile, group, y0, columns, outputs):
    """Draws a dense group on the rail at y0 and returns the next rail's y. outputs maps a flop
    output net to its column x; it is jogged there in metal2 over the p row."""
    lines = {layer: [] for layer in group.lines}
    for part in group.parts:
        view = frame(tile, group, y0, part["x0"], part["sign"])
        for chain in part["flop"] + part["inverter"]:
            draw_dense_chain(group, view, chain)
        chains = part["flop"]
        for lane, start, end in FLOP_LI:
            xs = [ref_x(group, chains, ref) for ref in (start, end)]
            y = group.lane[lane]
            view.rect("li", min(xs) - 0.085, y - 0.085, max(xs) + 0.085, y + 0.085)
        for start, end in FLOP_POLY:
            xs = [locate(chains, ref)["x"] for ref in (start, end)]
            y = group.lane["M"]
            view.rect("poly", min(xs), y - 0.1, max(xs), y + 0.1)
        for lane, start, end in FLOP_M1:
            xs = [ref_x(group, chains, ref) for ref in (start, end)]
            y = group.lane[lane]
            for x in xs:
                view.box("mcon", x, y, 0.17)
            view.rect("m1", min(xs) - 0.115, y - 0.145, max(xs) + 0.115, y + 0.145)
        for chain in part["inverter"]:
            for contact in chain["contacts"]:
                if contact["role"] == "strap":
                    layer = next(layer for layer, net in group.lines.items() if net == contact["net"])
                    # contacted on lane L, clear of the inverter's own pad on lane U
                    x, y = contact["x"], group.lane["L"]
                    view.box("mcon", x, y, 0.17)
                    view.rect("m1", x - 0.115, y - 0.145, x + 0.115, group.line[layer] + 0.07)
                    lines[layer].append(part["x0"] + part["sign"] * contact["x"])
    whole = frame(tile, group, y0)
    for net, x, lane in [pad for part in group.parts for pad in dense_clock_pads(group, part)]:
        layer = next(layer for layer, line_net in group.lines.items() if line_net == net)
        dense_pad_to_line(group, whole, x, lane, layer)
        lines[layer].append(x)

    # clock lines and their columns
    ends = {}
    for layer, net in group.lines.items():
        y = group.line[layer]
        xs = lines[layer]
        if net in columns:
            x = columns[net]
            xs.append(x)
            whole.via(x, y, int(layer[1]), 3)
            ends.setdefault(net, []).append(whole.y(y))
        whole.rect(layer, min(xs) - 0.115, y - 0.07, max(xs) + 0.115, y + 0.07)

    # flop outputs: a metal2 jog over the p row at one of two heights, then the column
    straps = {}
    for part in group.parts:
        for contact in part["flop"][1]["contacts"]:
            if contact["net"] in outputs:
                straps[contact["net"]] = part["x0"] + part["sign"] * contact["x"]
    levels = (group.yp + 0.2, group.yp + 0.72)
    plan = output_levels(straps, outputs)
    for net, level in plan.items():
        x, column = straps[net], outputs[net]
        y = levels[level]
        whole.box("li", x, y, 0.17, 0.33)
        whole.box("mcon", x, y, 0.17)
        whole.via(x, y, 1, 2)
        whole.rect("m2", min(x, column) - 0.07, y - 0.07, max(x, column) + 0.07, y + 0.07)
        whole.via(column, y, 2, 3)
        ends.setdefault(net, []).append(whole.y(y))

    whole.rect("nwell", 0, group.yp - 0.25, tile.width, group.height + 0.42 + 0.4)
    return y0 + group.height, ends


def output_levels(straps, columns):
    """Two heights for the output jogs, such that no jog passes another net's via at its height."""
    nets = sorted(straps)
    for choice in range(2 ** len(nets)):
        levels = {net: (choice >> k) & 1 for k, net in enumerate(nets)}
        fine = True
        for net in nets:
            low, high = sorted((straps[net], columns[net]))
            for other in nets:
                if other == net or levels[other] != levels[net]:
                    continue
                o_low, o_high = sorted((straps[other], columns[other]))
                if not (high + 0.5 < o_low or o_high + 0.5 < low):
                    fine = False
        if fine:
            return levels
    sys.exit(f"no two heights hold the output jogs {nets}")


def dense_pad_to_line(group, view, x, lane, layer):
    y = group.lane[lane]
    line = group.line[layer]
    view.box("mcon", x, y, 0.17)
    if layer == "m1":
        view.rect("m1", x - 0.115, min(y - 0.145, line), x + 0.115, max(y + 0.145, line))
    else:
        view.via(x, y, 1, 2)
        view.rect("m2", x - 0.1, min(y, line), x + 0.1, max(y, line))


# The retiming flops' outputs stand beyond the capture flop's D column, which lies over them,
# so that their own columns find room outside the clock pads.
OUTPUT_REACH = 1.6


def dense_groups(devices, width):
    """Retiming flops B (left, mirrored) and A (right) on one diffusion that shares QC in the middle
    of the tile, and above them the capture flop, mirrored, with its Q over that contact."""
    middle = width / 2
    retime = DenseGroup("retime", [flop_part(devices, "XFB", "D", middle, -1, reach=OUTPUT_REACH),
                                   flop_part(devices, "XFA", "D", middle, 1, reach=OUTPUT_REACH)], True,
                        {"m1": "LOB", "m2": "LO"})
    capture = DenseGroup("capture", [flop_part(devices, "XFC", "Q", middle, -1, inverter=True)], False,
                         {"m1": "WCKB", "m2": "WCK"})
    return retime, capture


def spine(tile, net):
    return 0.45 if net == "VSSL" else tile.width - 0.45


def draw_rail(tile, y, kind, passes=()):
    """A tap strip on its rail. Where an li1 net passes the rail, the strip's li1 and contacts
    stop short of it and its metal1 runs on over it."""
    net = "VSSL" if kind == "n" else "VDDL"
    edges = [0.2] + [e for x in sorted(passes) for e in (x - 0.3, x + 0.3)] + [tile.width - 0.2]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        tap_strip(tile.cell, x1, x2, y, kind)
    for x in passes:
        tile.cell.rect("m1", x - 0.3, y, x + 0.3, y + 0.42)
    tile.cell.via(spine(tile, net), y + 0.21, 1, 4)
    tile.bus(net, y + 0.21 - 0.3, y + 0.21 + 0.3)


def draw_tile(subcircuits, weight, width, rows_needed):
    devices = Devices(subcircuits, weight)
    tile = Tile(devices, width)
    tile.column_ends = {}
    cell = tile.cell

    top, inner, switch = draw_stack(tile)
    driver_top, iso_bottom, entries = draw_drivers(tile, top, inner, switch)
    groups = [Group(devices, name, bottom, upper, k % 2 == 1, width)
              for k, (name, bottom, upper) in enumerate(GROUPS)]
    retime, capture = dense_groups(devices, width)
    devices.take("XM1")  # its units are in the grid
    devices.check()

    # the flop outputs drop onto the multiplexer tracks under their gates; D lands on the capture
    # flop's D contact and WCK over its S gate
    mux = groups[0]
    straps = {contact["net"]: part["x0"] + part["sign"] * contact["x"]
              for part in retime.parts for contact in part["flop"][1]["contacts"]}
    flop_c = capture.parts[0]
    d_x = flop_c["x0"] + flop_c["sign"] * flop_c["flop"][0]["contacts"][0]["x"]
    s_x = flop_c["x0"] + flop_c["sign"] * flop_c["flop"][0]["gates"][3]["x"]
    fixed = {net: x for net, (x, _) in entries.items()}
    fixed.update({"D": d_x, "WCK": s_x})
    avoid = [x for part in retime.parts for net, x, _ in dense_clock_pads(retime, part)
             if net == retime.lines["m2"]]
    chosen, wanted, rank, spans = plan_columns(tile, groups, fixed, avoid, first=set(entries),
                                               extra={net: [straps[net]] for net in ("QA", "QAN", "QB", "QBN")})
    outputs = {net: chosen[net] for net in ("QA", "QAN", "QB", "QBN")}

    # dummy fingers up to the first rail, the multiplexers, then the dense groups
    y = driver_top + 0.35
    for view, contacts, y_top in tile.dummy_contacts:
        for x in contacts:
            view.rect("li", x - 0.085, y_top, x + 0.085, y + 0.2)
    draw_rail(tile, y, "n")
    counts = {}
    columns = {net: chosen[net] for net in mux.nets if net in wanted}
    y_next, (_, y_t), counts[mux.name] = draw_group(tile, mux, y, columns, rank, spans,
                                                      rows_needed.get(mux.name, 0))
    cell.rect("nwell", 0, y_t - 0.6, tile.width, y_next + 0.82)
    y = y_next
    draw_rail(tile, y, "p")
    middle = tile.width / 2
    y_retime = y
    y, ends = draw_dense_group(tile, retime, y, chosen, outputs)
    for net, found in ends.items():
        tile.column_ends.setdefault(net, []).extend(found)
    draw_rail(tile, y, "n", passes=[middle])
    y_capture = y
    y, ends = draw_dense_group(tile, capture, y, chosen, {})
    for net, found in ends.items():
        tile.column_ends.setdefault(net, []).extend(found)
    draw_rail(tile, y, "p")
    cell.rect("isosub", 0, iso_bottom, tile.width, y + 0.62)

    # QC straight up in li1 from the shared D contact of flops A and B to Q of the capture flop
    low = frame(tile, retime, y_retime).y(retime.ntop)
    high = frame(tile, capture, y_capture).y(capture.ntop)
    cell.rect("li", middle - 0.085, low, middle + 0.085, high)

    # D from its column onto the capture flop's D contact, over the p row
    y_d = frame(tile, capture, y_capture).y(capture.yp + capture.wp / 2)
    cell.box("mcon", d_x, y_d, 0.17)
    cell.via(d_x, y_d, 1, 3)
    tile.column_ends.setdefault("D", []).append(y_d)

    # every supply line of the tile joined by a metal3 spine at its edge
    for net in SUPPLIES:
        x = spine(tile, net)
        lines = [sum(span) / 2 for span in tile.buses[net]]
        for line in lines[:1]:
            cell.via(x, line, 3, 4)
        cell.wire("m3", x, min(lines) - 0.25, x, max(lines) + 0.25, 0.4)

    # clock buses above the logic, and the columns
    bus_y = y + 1.2
    clocks = {}
    for net in ("WCK", "LO", "LOB"):
        clocks[net] = bus_y + 0.4
        tile.bus(net, bus_y, bus_y + 0.8)
        bus_y += 1.3
    tile.height = bus_y + 0.2
    for net, ends in tile.column_ends.items():
        x = chosen[net]
        low, high = min(ends) - 0.2, max(ends) + 0.2
        if net in entries:
            low = entries[net][1]
        if net in clocks:
            high = clocks[net]
            cell.via(x, high, 3, 4)
        if net == "D":
            high = tile.height
            tile.d_column = x
        cell.wire("m3", x, low, x, high, 0.4)
    tile.counts = counts
    return tile


def slice_span(length):
    return 17 * (length + 2 * DENSE) + 0.34


def tile_width(subcircuits):
    """Tile pitch: the wider of the two driver halves and the widest logic row."""
    need = 0.0
    for weight in sorted(set(floorplan.WEIGHTS.values())):
        devices = Devices(subcircuits, weight)
        lengths = [devices.peek(n)["l"] for n in devices.copies("XDN/XM2N")]
        switch = devices.peek("XM3N")["l"]
        span = slice_span(max(lengths + [switch]))
        need = max(need, 2 * (TAP_SPACE + 0.205 + span + 0.2))
        m2 = devices.peek("XM2")
        need = max(need, weight * (m2["l"] + 2 * DENSE) + 0.34 + 2.0)
        for k, (name, bottom, upper) in enumerate(GROUPS):
            group = Group(devices, name, bottom, upper, k % 2 == 1, 0.0)
            need = max(need, group.span + 2 * EDGE)
        for group in dense_groups(devices, 0.0):
            for part in group.parts:
                need = max(need, 2 * max(abs(x) for x in part_extent(part)) + 2 * DENSE_EDGE)
    return round(need + 0.05, 1)


def draw_tiles(subcircuits):
    width = tile_width(subcircuits)
    weights = sorted(set(floorplan.WEIGHTS.values()))
    rows_needed = {}
    for _ in range(2):
        tiles = {weight: draw_tile(subcircuits, weight, width, rows_needed) for weight in weights}
        for tile in tiles.values():
            for name, count in tile.counts.items():
                rows_needed[name] = max(rows_needed.get(name, 0), count)
    heights = {round(tile.height, 3) for tile in tiles.values()}
    if len(heights) != 1:
        sys.exit(f"tiles of different heights: {sorted(heights)}")
    return tiles


# current-source grid

def draw_grid(places, unit):
    cell = Cell("dac_grid")
    count = floorplan.GRID + 2
    width = count * UNIT_X
    yd = 1.5
    w, length = unit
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
    track_pitch = 0.52

    for row in range(count):
        oy = row * UNIT_Y
        cell.rect("psd", 0.05, oy + 0.14, width - 0.05, oy + 0.56)
        cell.rect("psc", 0.2, oy + 0.265, width - 0.2, oy + 0.435)
        cell.rect("li", 0.12, oy + 0.1, width - 0.12, oy + 0.6)
        cell.rect("mcon", 0.2, oy + 0.265, width - 0.2, oy + 0.435)
        cell.rect("m1", 0.1, oy, width - 0.1, oy + 0.6)
        for column in range(count):
            ox = column * UNIT_X
            inside = 0 < row < count - 1 and 0 < column < count - 1
            name = places[(column - 1, row - 1)] if inside else None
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
            track = oy + 1.7 + (column - 1) * track_pitch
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


def unit_size(subcircuits):
    """Finger width and length of M1, the same at every weight."""
    sizes = set()
    for weight in sorted(set(floorplan.WEIGHTS.values())):
        device = Devices(subcircuits, weight).take("XM1")
        if device["nf"] != weight or device["type"] != "n" or device["b"] != "VSS":
            sys.exit(f"XM1 at weight {weight} is not {weight} fingers of an nfet on VSS")
        sizes.add((device["w"] / device["nf"], device["l"]))
    if len(sizes) != 1:
        sys.exit(f"M1 differs between weights: {sorted(sizes)}")
    return sizes.pop()


# top cell

def draw_top(subcircuits):
    places = floorplan.grid_assignment()
    order = floorplan.row_order()
    tiles = draw_tiles(subcircuits)
    grid_cell = draw_grid(places, unit_size(subcircuits))

    top = Cell("dac_array")
    pitch = tiles[16].width
    row_width = len(order) * pitch
    grid_x = round((row_width - grid_cell.width) / 2 / 0.005) * 0.005
    fan_y = grid_cell.height + 1.0
    top.place(grid_cell, grid_x, 0.0)
    risers = {name: k * pitch + tiles[floorplan.WEIGHTS[name]].centre for k, name in enumerate(order)}

    # NS fan: metal3 bus over the grid, metal2 across, metal3 up to the tile. Where a tile's
    # riser stands over another cell's grid bus, the riser's track is put two above the bus's.
    buses = {name: grid_x + grid_cell.bus_x[name] for name in order}
    below = {name: {other for other in order if other != name and abs(risers[name] - buses[other]) < SLOT}
             for name in order}
    tracks, waiting = {}, list(order)
    while waiting:
        ready = [name for name in waiting if below[name] <= set(tracks)]
        if not ready:
            sys.exit(f"NS fan risers and grid buses cross in a loop: {waiting}")
        name = ready[0]
        start = max([tracks[other] + 2 for other in below[name]] + [len(tracks) and max(tracks.values()) + 1])
        tracks[name] = start
        waiting.remove(name)
    row_y = fan_y + max(tracks.values()) * FAN + 2.0
    height = tiles[16].height
    for position, name in enumerate(order):
        tile = tiles[floorplan.WEIGHTS[name]]
        x = position * pitch
        top.place(tile.cell, x, row_y)
        d_x = x + tile.d_column
        top.label(name, "m3", d_x - 0.2, row_y + height - 1.0, d_x + 0.2, row_y + height)
    for name in order:
        bus, track = buses[name], fan_y + tracks[name] * FAN
        top.wire("m3", bus, grid_cell.height - 0.5, bus, track, 0.4)
        top.via(bus, track, 2, 3)
        top.wire("m2", bus, track, risers[name], track, 0.2)
        top.via(risers[name], track, 2, 3)
        top.wire("m3", risers[name], track, risers[name], row_y + 0.2, 0.4)
    for x in grid_cell.straps:
        top.wire("m4", grid_x + x, grid_cell.height, grid_x + x, row_y + 1.0, 1.0)

    # ports on the buses at the middle of the row, where LO, LOB and WCK are fed
    middle = round(row_width / 2 / 0.005) * 0.005
    for net, spans in tiles[16].buses.items():
        low, high = spans[-1] if net in ("VDDL", "VSSL") else spans[0]
        top.label(net, "m4", middle - 1.0, row_y + low, middle + 1.0, row_y + high)
    top.label("VB", "m3", grid_x + UNIT_X - 0.4, -2.6, grid_x + UNIT_X + 1.6, -1.6)
    return top, [grid_cell] + [tiles[w].cell for w in sorted(tiles)], order


def main():
    subcircuits = read_subcircuits((pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST).read_text())
    top, children, order = draw_top(subcircuits)
    ports = subcircuits["dac_array"]["ports"]
    numbers = {name: k + 1 for k, name in enumerate(ports)}
    labelled = {text for text, *_ in top.labels}
    if set(ports) != labelled:
        sys.exit(f"ports and labels differ: {sorted(set(ports) ^ labelled)}")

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
    print(f"tile {children[1].name}: row order " + " ".join(order))


if __name__ == "__main__":
    main()
