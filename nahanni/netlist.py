"""Reading the xschem SPICE netlists of the blocks: subcircuits, their instances and parameters."""

import re

WORD = re.compile(r"\S+?='[^']*'|\S+")


def read_subcircuits(text):
    """Each subcircuit's ports, default parameters and instance lines (split into words)."""
    subcircuits = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        words = WORD.findall(line)
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"ports": [w for w in words[2:] if "=" not in w], "params": params, "lines": []}
            subcircuits[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current["lines"].append(words)
    return subcircuits


def evaluate(expression, scope):
    """A parameter expression of the netlist, with the given parameters in scope."""
    return eval(expression.strip("'"), {"__builtins__": {}, "int": int}, dict(scope))
