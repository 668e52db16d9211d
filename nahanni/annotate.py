"""Schematic dac_array carrying the drawn array's extracted capacitors: python3 -m nahanni.annotate"""

import argparse
import pathlib
import re
import sys

from .netlist import WORD, evaluate, read_subcircuits

CELL_NET = re.compile(r"(x[tb]\d+)_(.*)")
MIRROR = {"sp": "sn", "yp": "yn", "dp": "dn", "qa": "qan", "qbn": "qb"}
MIRROR.update({value: key for key, value in MIRROR.items()})


class AnnotateError(Exception):
    pass


def substitute(expression, scope):
    for name, value in scope.items():
        expression = re.sub(rf"(?<![\w.]){name}(?!\w)", str(value), expression)
    return expression


def expand(subcircuits, name, nets, prefix, scope):
    cell = subcircuits[name]
    mapping = dict(zip(cell["ports"], nets))
    lines = []
    for words in cell["lines"]:
        positional = [w for w in words[1:] if "=" not in w]
        settings = [w for w in words[1:] if "=" in w]
        model = positional[-1]
        local = [mapping.get(net, (prefix + net).lower()) for net in positional[:-1]]
        if model in subcircuits:
            inner = {}
            for setting in settings:
                key, value = setting.split("=", 1)
                inner[key] = evaluate(value, scope)
            lines += expand(subcircuits, model, local, prefix + words[0].lower() + "_", {**scope, **inner})
        else:
            body = substitute(" ".join(local + [model] + settings), scope)
            lines.append(f"{prefix}{words[0]} {body}")
    return lines


def flatten_array(schematic, top="dac_array"):
    """Device lines of the top subcircuit with flat, extraction-style net names."""
    subcircuits = read_subcircuits(schematic)
    if top not in subcircuits:
        raise AnnotateError(f"no subcircuit {top} in the schematic")
    lines = []
    for words in subcircuits[top]["lines"]:
        positional = [w for w in words[1:] if "=" not in w]
        scope = {}
        for setting in (w for w in words[1:] if "=" in w):
            key, value = setting.split("=", 1)
            scope[key] = evaluate(value, {})
        lines += expand(subcircuits, positional[-1], positional[:-1], words[0].lower() + "_", scope)
    return subcircuits[top]["ports"], lines


def capacitors(extracted):
    """(name, net, net, farads) of every capacitor in an extracted netlist."""
    found = []
    for number, line in enumerate(extracted.splitlines(), 1):
        if line[:1] not in "cC":
            continue
        words = line.split()
        try:
            found.append((words[0], words[1], words[2], float(words[3])))
        except (IndexError, ValueError):
            raise AnnotateError(f"line {number}: no capacitor in {line!r}") from None
    if not found:
        raise AnnotateError("no capacitor in the extracted netlist")
    return found


def mirror(net):
    """The same net on the other side of a cell (SP path against SN path)."""
    if net in ("OUTP", "OUTN"):
        return "OUTN" if net == "OUTP" else "OUTP"
    match = CELL_NET.fullmatch(net)
    if not match:
        return net
    cell, local = match.groups()
    if local in MIRROR:
        return f"{cell}_{MIRROR[local]}"
    for this, other in (("xdp_", "xdn_"), ("xdn_", "xdp_")):
        if local.startswith(this):
            return f"{cell}_{other}{local[len(this):]}"
    return net


def symmetric(caps):
    """Every capacitor split in halves, one on its own nets and one on their mirror."""
    result = []
    for name, first, second, value in caps:
        result.append((name + "a", first, second, value / 2))
        result.append((name + "b", mirror(first), mirror(second), value / 2))
    return result


def annotate(schematic, extracted, keep=None, drop=None, balance=False):
    ports, devices = flatten_array(schematic)
    nets = set(ports)
    for line in devices:
        nets.update(WORD.findall(line)[1:5])
    caps = capacitors(extracted)
    for _, first, second, _ in caps:
        for net in (first, second):
            if net not in nets:
                raise AnnotateError(f"extracted net {net} is not in the schematic")
    line_of = lambda cap: f"{cap[0]} {cap[1]} {cap[2]} {cap[3]:.6e}"  # noqa: E731
    if keep:
        caps = [cap for cap in caps if re.search(keep, line_of(cap))]
    if drop:
        caps = [cap for cap in caps if not re.search(drop, line_of(cap))]
    if balance:
        caps = symmetric(caps)
    text = [".subckt dac_array " + " ".join(ports)] + devices + [line_of(cap) for cap in caps]
    return "\n".join(text + [".ends dac_array"]) + "\n", len(caps)


def swap_run_folder(folder, netlist):
    """A signoff run folder's schematic dac_array replaced, and its flop names made flat."""
    folder = pathlib.Path(folder)
    cells = (folder / "cells.spice").read_text()
    start = cells.index(".subckt dac_array ")
    end = cells.index("\n", cells.index(".ends", start)) + 1
    (folder / "cells.spice").write_text(cells[:start] + netlist + cells[end:])
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"xdut\.xarr\.(x[tb]\d+)\.(x\w+)\.(\w+)", r"xdut.xarr.\1_\2_\3", deck)
    deck = re.sub(r"xdut\.xarr\.(x[tb]\d+)\.(\w+)", r"xdut.xarr.\1_\2", deck)
    (folder / "run.sp").write_text(deck)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nahanni.annotate")
    parser.add_argument("schematic", help="build/netlist/dac_array.spice")
    parser.add_argument("extracted", help="the C-only extraction of the drawn array")
    parser.add_argument("out", help="annotated netlist to write")
    parser.add_argument("--keep", help="keep only capacitors whose line matches")
    parser.add_argument("--drop", help="leave out capacitors whose line matches")
    parser.add_argument("--balance", action="store_true", help="make every cell's SP and SN paths equal")
    parser.add_argument("--run", help="a copied signoff run folder whose dac_array is replaced")
    args = parser.parse_args(argv)
    try:
        text, count = annotate(pathlib.Path(args.schematic).read_text(), pathlib.Path(args.extracted).read_text(),
                               args.keep, args.drop, args.balance)
        pathlib.Path(args.out).write_text(text)
        if args.run:
            swap_run_folder(args.run, text)
    except (AnnotateError, OSError, ValueError) as error:
        sys.exit(f"annotate: {error}")
    print(f"{args.out}: {count} capacitors")


if __name__ == "__main__":
    main(sys.argv[1:])
