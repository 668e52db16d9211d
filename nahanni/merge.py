"""Parallel fingers of the drawn array's extraction merged into the schematic's form: python3 -m nahanni.merge"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from .annotate import AnnotateError, flatten_array
from .netlist import WORD, evaluate, spice_number as number

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "as", "pd", "ps")
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = ("tt", "ss", "ff")

# Plain ngspice bins an nf device by its total width, and signoff's start-up
# file (ngbehavior=hsa) by its finger width, so every size is checked both ways.
MODES = {"plain": "", "signoff": "set ngbehavior=hsa\n"}


class MergeError(Exception):
    pass


class Finger:
    def __init__(self, words, where):
        if len(words) < 6 or not MOS.fullmatch(words[5]):
            raise MergeError(f"{where}: not a transistor line")
        self.line = " ".join(words)
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = words[:6]
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise MergeError(f"{where}: {word!r} is no parameter")
            try:
                values[key.lower()] = number(value)
            except ValueError:
                raise MergeError(f"{where}: {word!r} is no number") from None
        for key in ("m", "nf", "mult"):
            if values.pop(key, 1.0) != 1.0:
                raise MergeError(f"{where}: {self.name} is already more than one finger")
        unknown = set(values) - {"w", "l", *JUNCTION}
        if unknown or "w" not in values or "l" not in values:
            raise MergeError(f"{where}: {self.name} needs w and l and nothing but junctions besides")
        self.width, self.length = values["w"], values["l"]
        self.junction = {key: values.get(key, 0.0) for key in JUNCTION}

        # one orientation per group, with the junctions following the drain
        if self.source < self.drain:
            self.drain, self.source = self.source, self.drain
            self.junction = {"ad": self.junction["as"], "as": self.junction["ad"],
                             "pd": self.junction["ps"], "ps": self.junction["pd"]}

    def key(self):
        return (self.model, self.drain, self.gate, self.source, self.bulk, round(self.length, 4), round(self.width, 4))


def schematic_forms(schematic):
    """Form of each schematic transistor by model, length, gate, bulk and channel nets: 'nf' or 'm'."""
    try:
        _, lines = flatten_array(schematic)
    except AnnotateError as error:
        raise MergeError(f"schematic: {error}") from None
    forms = {}
    for line in lines:
        words = WORD.findall(line)
        if len(words) < 6 or not MOS.fullmatch(words[5]):
            continue
        settings = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            settings[key.lower()] = value
        try:
            fingers = evaluate(settings.get("nf", "1"), {})
            length = evaluate(settings["l"], {})
        except (KeyError, NameError, SyntaxError, TypeError) as error:
            raise MergeError(f"schematic: {words[0]}: {error}") from None
        drain, gate, source, bulk = words[1:5]
        key = (words[5], gate, bulk, frozenset((drain, source)), round(length, 4))
        forms.setdefault(key, set()).add("nf" if fingers > 1 else "m")
    return forms


def form_of(finger, forms):
    found = forms.get((finger.model, finger.gate, finger.bulk, frozenset((finger.drain, finger.source)),
                       round(finger.length, 4)), set())
    if len(found) == 1:
        return next(iter(found))
    if found:
        raise MergeError(f"{finger.name}: the schematic has both forms for this device")

    # Layout dummies with drain and source on one net are dropped by LVS and carry no current.
    if finger.drain == finger.source:
        return "m"
    raise MergeError(f"{finger.name}: no schematic device of {finger.model} L={finger.length:g} "
                     f"on {finger.drain} {finger.gate} {finger.source} {finger.bulk}")


def merged_line(fingers, form, demoted=()):
    first = fingers[0]
    count = len(fingers)
    totals = {key: sum(finger.junction[key] for finger in fingers) for key in JUNCTION}
    nets = f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model}"
    if count == 1:
        return first.line, None
    summed = (first.model, round(first.width * count, 4), first.length, count)
    if form == "nf" and summed not in demoted:
        sizes = f"w={first.width * count:.10g} l={first.length:.10g} nf={count}"
        return f"{nets} {junctions(totals)} {sizes}", summed

    # The mean keeps the group's total junction where Magic put a shared diffusion on one finger.
    mean = {key: value / count for key, value in totals.items()}
    # The kit scales a device's mismatch by mult and never by m, so both are written.
    sizes = f"w={first.width:.10g} l={first.length:.10g} m={count} mult={count}"
    return f"{nets} {junctions(mean)} {sizes}", (first.model, first.width, first.length, 1)


def junctions(values):
    return " ".join(f"{key}={values[key]:.10g}" for key in JUNCTION)


def merge(extracted, schematic, demoted=()):
    """The merged netlist, and each merged size (model, w, l, nf) with the devices that use it.

    Groups whose summed size is in demoted take the m form instead of nf.
    """
    forms = schematic_forms(schematic)
    lines = extracted.splitlines()
    groups = {}
    slots = []
    for index, line in enumerate(lines, 1):
        words = line.split()
        where = f"line {index}"
        if not words or line[0] in "*.":
            slots.append(line)
        elif line[0] in "xX" and any(MOS.fullmatch(word) for word in words):
            finger = Finger(words, where)
            key = finger.key()
            if key not in groups:
                groups[key] = []
                slots.append(key)
            groups[key].append(finger)
        elif line[0] in "cCrR":
            if len(words) != 4:
                raise MergeError(f"{where}: not a two-terminal element with a value")
            try:
                number(words[3])
            except ValueError:
                raise MergeError(f"{where}: {words[3]!r} is no number") from None
            slots.append(line)
        elif line[0] in "xX" and len(words) > 2:
            slots.append(line)
        else:
            raise MergeError(f"{where}: cannot read {line!r}")
    if not groups:
        raise MergeError("no transistor in the extracted netlist")

    sizes = {}
    out = []
    for slot in slots:
        if isinstance(slot, str):
            out.append(slot)
            continue
        fingers = groups[slot]
        text, size = merged_line(fingers, form_of(fingers[0], forms), demoted)
        out.append(text)
        if size:
            sizes.setdefault(size, []).append(fingers[0].name)
    return "\n".join(out) + "\n", sizes


def check_deck(sizes, corner):
    lines = [f"merged sizes at {corner}, model check on"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for name in (f"parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    for name in (f"{corner}.spice", f"{corner}/specialized_cells.spice"):
        lines.append(f".include {KIT}/corners/{name}")
    for name in ("res_typical__cap_typical", "res_typical__cap_typical__lin"):
        lines.append(f".include {KIT}/rescap/{name}.spice")
    lines += ["vhigh high 0 1.8", "vlow low 0 0"]

    # every device fully on, so each one is evaluated in saturation
    for index, (model, width, length, fingers) in enumerate(sizes, 1):
        on = "high high low low" if "nfet" in model else "low low high high"
        lines.append(f"xs{index} {on} {model} w={width:.10g} l={length:.10g} nf={fingers}")
    lines += [".control", "set num_threads=1", "unset ng_nomodcheck", "op", "print i(vhigh) i(vlow)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_check(sizes, corner, mode, ngspice):
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    with tempfile.TemporaryDirectory(prefix="merge_check_") as folder:
        deck = pathlib.Path(folder) / "check.sp"
        deck.write_text(check_deck(sizes, corner))
        (pathlib.Path(folder) / ".spiceinit").write_text(MODES[mode])
        try:
            run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                                 text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MergeError(f"model check at {corner} ({mode}) did not run: {error}") from None
    output = run.stdout + run.stderr
    if run.returncode == 0 and not re.search(r"fatal|error", output, re.IGNORECASE) \
            and re.search(r"i\(vhigh\)\s*=", output):
        return None, output
    named = re.findall(r"instance m\.xs(\d+)\.", output)
    if not named:
        raise MergeError(f"model check at {corner} ({mode}) failed on no named device:\n{output[-2000:]}")
    return sizes[int(named[0]) - 1], output


def failing_sizes(sizes, corners=CORNERS, ngspice="ngspice"):
    """Each size that fails a model-checked operating point, with the corners, modes and the kit's complaint."""
    failed = {}
    for mode in MODES:
        for corner in corners:
            left = sorted(sizes)

            # ngspice stops at the first device that fails its check, so the deck is rerun without it
            for _ in range(len(left)):
                if not left:
                    break
                size, output = run_check(left, corner, mode, ngspice)
                if size is None:
                    break
                complaint = [line.strip() for line in output.splitlines() if line.startswith("Fatal:")]
                failed.setdefault(size, []).append((f"{corner} {mode}", complaint))
                left.remove(size)
    return failed


def describe(failed, sizes):
    lines = []
    for size, corners in sorted(failed.items()):
        devices = ", ".join(sizes[size][:4]) + (" ..." if len(sizes[size]) > 4 else "")
        lines.append(f"{devices}: {size[0]} w={size[1]:g} l={size[2]:g} nf={size[3]} fails at "
                     + "; ".join(f"{corner} ({' '.join(complaint)})" for corner, complaint in corners))
    return "\n".join(lines)


def merge_checked(extracted, schematic, fallback=False, ngspice="ngspice"):
    """The merged netlist once every merged size passes the model check, and the groups moved to m."""
    text, sizes = merge(extracted, schematic)
    failed = failing_sizes(sizes, ngspice=ngspice)
    moved = {}
    if failed and fallback and all(size[3] > 1 for size in failed):
        moved = {size: sizes[size] for size in failed}
        text, sizes = merge(extracted, schematic, demoted=set(failed))
        failed = failing_sizes(sizes, ngspice=ngspice)
    if failed:
        raise MergeError("merged size fails the model check:\n" + describe(failed, sizes))
    return text, sizes, moved


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nahanni.merge")
    parser.add_argument("extracted", help="signoff's C-only extraction, build/extracted/dac_array.spice")
    parser.add_argument("out", help="merged netlist to write")
    parser.add_argument("--schematic", default="build/netlist/dac_array.spice")
    parser.add_argument("--nf-fallback", action="store_true",
                        help="a group whose summed nf size fails the model check takes m at its drawn width")
    args = parser.parse_args(argv)
    try:
        extracted = pathlib.Path(args.extracted).read_text()
        text, sizes, moved = merge_checked(extracted, pathlib.Path(args.schematic).read_text(), args.nf_fallback)
    except (MergeError, OSError) as error:
        sys.exit(f"merge: {error}")
    for size, devices in sorted(moved.items()):
        print(f"merge: m instead of nf for {', '.join(devices)} ({size[0]} w={size[1]:g} l={size[2]:g} "
              f"nf={size[3]} fails the model check)", file=sys.stderr)
    header = f"* generated by python3 -m nahanni.merge from {args.extracted}; do not edit\n"
    pathlib.Path(args.out).write_text(header + text)
    devices = sum(1 for line in text.splitlines() if line[:1] in "xX")
    print(f"{args.out}: {devices} devices, {len(sizes)} merged sizes pass the model check at {', '.join(CORNERS)}, "
          f"plain and in signoff's mode")


if __name__ == "__main__":
    main(sys.argv[1:])
