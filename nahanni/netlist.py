"""Reading the xschem SPICE netlists of the blocks: subcircuits, their instances and parameters."""

import re

WORD = re.compile(r"\S+?='[^']*'|\S+")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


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


def spice_number(text):
    """A number as SPICE reads it, with its scale suffix; ValueError if it is none."""
    match = NUMBER.fullmatch(text.strip("'"))
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
