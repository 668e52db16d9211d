"""Voltage stress of every MOS device in a whole-circuit run, from its binary raw file."""

import os
import pathlib
import re
import sys

import numpy as np

from .post import supply_deviation
from .waveform import WaveformError

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_01v8")
TOP_NETLISTS = ["spice/nahanni_tx.spice", "spice/wire_loads.spice"]
SUPPLY_TOP = 1.98
CASCODE_LIMIT = 1.8
# Each supply domain: the source's two pins, then the die's two rails after the bond wires
SUPPLY_NODES = (
    ("vdd", ("vdd_src", "vss_src", "vdd", "vss")),
    ("vddl", ("vddl_src", "vssl_src", "vddl", "vssl")),
)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def leading_nodes(words):
    """Words before the first parameter, which may hold spaces inside quotes."""
    nodes = []
    for word in words:
        if "=" in word:
            break
        nodes.append(word.lower())
    return nodes


def parse_subckts(texts):
    """Ports and subcircuit instances of every .subckt, by lowercase name."""
    subckts = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = leading_nodes(words[2:])
                current = subckts.setdefault(words[1].lower(), (ports, []))
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = leading_nodes(words[1:])
                current[1].append((keyword, nodes[:-1], nodes[-1]))
    return subckts


def flatten(subckts, cell, path, nets):
    """(device, model, drain, gate, source) of every MOS device below one instance."""
    if cell not in subckts:
        raise WaveformError(f"no subcircuit {cell}")
    ports, instances = subckts[cell]

    def net(name):
        if name == "0":
            return "0"
        return nets.get(name, f"{path}.{name}")

    devices = []
    for name, nodes, target in instances:
        if MOS_MODEL.match(target):
            if len(nodes) != 4:
                raise WaveformError(f"{path}.{name}: a MOS device needs four nodes")
            devices.append((f"{path}.{name}", target, net(nodes[0]), net(nodes[1]), net(nodes[2])))
        elif target in subckts:
            inner_ports = subckts[target][0]
            if len(inner_ports) != len(nodes):
                raise WaveformError(f"{path}.{name}: {len(nodes)} nodes for {len(inner_ports)} ports of {target}")
            devices += flatten(subckts, target, f"{path}.{name}", dict(zip(inner_ports, map(net, nodes))))
    return devices


def read_raw(path):
    """Vector names and data of a binary ngspice raw file with real values."""
    try:
        blob = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: no variable or point count") from error
    if fields.get("Flags", "").strip() != "real":
        raise WaveformError(f"{path}: only real data is read")
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start : start + count]]
    data = np.frombuffer(blob[marker + len(b"Binary:\n") :], dtype="<f8")
    if data.size != count * points:
        raise WaveformError(f"{path}: {data.size} values for {count} vectors of {points} points")
    return names, data.reshape(points, count)


def stress(devices, names, data):
    """Worst |VGS|, |VGD| and |VDS| over time of every device."""
    columns = {name: index for index, name in enumerate(names)}

    def wave(net):
        if net == "0":
            return np.zeros(len(data))
        key = f"v({net})" if f"v({net})" in columns else net
        if key not in columns:
            raise WaveformError(f"the run saved no voltage of {net}")
        return data[:, columns[key]]

    worst = []
    for device, model, drain, gate, source in devices:
        d, g, s = wave(drain), wave(gate), wave(source)
        worst.append((device, float(np.max(np.abs(g - s))), float(np.max(np.abs(g - d))), float(np.max(np.abs(d - s)))))
    return worst


def supply_ripple(names, data):
    """Ripple and bounce (mV) of each supply domain over the run, as the twotone bench prints them."""
    columns = {name: index for index, name in enumerate(names)}
    result = {}
    for domain, nodes in SUPPLY_NODES:
        missing = [node for node in nodes if f"v({node})" not in columns]
        if missing:
            raise WaveformError(f"the run saved no voltage of {', '.join(missing)}")
        ripple, bounce = supply_deviation(*(data[:, columns[f"v({node})"]] for node in nodes))
        result[f"{domain}_ripple_mv"] = ripple * 1e3
        result[f"{domain}_bounce_mv"] = bounce * 1e3
    return result


def output_cascodes(devices):
    """Devices whose drain is an output and whose gate is VDD, in either view."""
    return {device for device, model, drain, gate, source in devices if drain in ("outp", "outn") and gate == "vdd"}


def figures(worst, cascode_names, ripple=None):
    """Worst of each voltage over all devices and over the output cascodes.

    With the supply ripple given (mV, by domain), devices are also counted
    against the top of the supply plus the larger domain's ripple, which is
    the most that a device between its two rails sees from the supply, and
    against the top plus the larger of every ripple and bounce, which is the
    most that a device between a rail and a signal from off the die (CLK,
    LO_IN, the data lines) or from the other domain sees from it.
    """
    if not worst:
        raise WaveformError("no MOS devices")
    result = {}
    for index, label in ((1, "vgs"), (2, "vgd"), (3, "vds")):
        top = max(worst, key=lambda row: row[index])
        result[f"max_{label}_v"] = top[index]
        result[f"max_{label}_device"] = top[0]
    cascodes = [row for row in worst if row[0] in cascode_names]
    if not cascodes:
        raise WaveformError("no output cascodes among the devices")
    result["cascode_max_vds_v"] = max(row[3] for row in cascodes)
    result["cascode_max_vgd_v"] = max(row[2] for row in cascodes)
    result["devices"] = len(worst)
    result["over_supply"] = sum(1 for row in worst if max(row[1:]) > SUPPLY_TOP)
    result["cascodes_over_limit"] = sum(1 for row in cascodes if max(row[2], row[3]) >= CASCODE_LIMIT)
    if ripple is not None:
        result.update(ripple)
        ripples = [value for name, value in ripple.items() if name.endswith("_ripple_mv")]
        for label, deviation in (("ripple", max(ripples)), ("bounce", max(ripple.values()))):
            allowance = SUPPLY_TOP + deviation * 1e-3
            result[f"{label}_allowance_v"] = allowance
            result[f"over_{label}_allowance"] = sum(1 for row in worst if max(row[1:]) > allowance)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = pathlib.Path(argv[0]) if argv else folder / "stress.raw"
    try:
        # the cells exactly as the run simulated them, drawn or not
        texts = [(folder / "cells.spice").read_text()] + [pathlib.Path(name).read_text() for name in TOP_NETLISTS]
        subckts = parse_subckts(texts)
        ports = subckts["nahanni_tx"][0]
        devices = flatten(subckts, "nahanni_tx", "xdut", {port: port for port in ports})
        names, data = read_raw(raw)
        result = figures(stress(devices, names, data), output_cascodes(devices), supply_ripple(names, data))
    except (WaveformError, OSError) as error:
        print(f"error: stress: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
