"""Writes the recorded result of a long make target from its signoff sim log."""

import argparse
import datetime
import pathlib
import platform
import re
import subprocess
import tomllib

COMMANDS = {
    "floor": "make floor (signoff sim signoff/nahanni.toml floor --corner tt)",
    "inl_sweep": "make inl-sweep (signoff sim signoff/nahanni.toml inl_sweep --corner tt)",
    "stress": "make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot)",
}
MAIN_FIGURE = {"floor": "floor_dbc=", "inl_sweep": "inl_lsb=", "stress": "max_vds_v="}
SOURCES = {
    "floor": "the twotone bench with the die replaced by exact current sources",
    "inl_sweep": "the transistor-level schematic with estimated wire loads, without mismatch",
    "stress": "the whole circuit of signoff/nahanni.toml at full scale, where the outputs swing furthest",
}


CROSSED_CONFIG = pathlib.Path(__file__).resolve().parents[1] / "benches" / "crossed" / "crossed.toml"


def crossed_plan():
    """Corners and benches of the crossed-corner configuration, in its own order."""
    config = tomllib.loads(CROSSED_CONFIG.read_text())
    return [corner["name"] for corner in config["corner"]], [bench["name"] for bench in config["bench"]]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run_figures(log):
    """Echoed 'name = value' figures of one run log, in order."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def crossed(folder, output):
    """Table of every block bench's figures at the crossed corners, from the run logs."""
    commit = subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False
    ).stdout.strip() or "unknown"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Recorded run: crossed corners",
        "",
        "Written by `python3 -m nahanni.record` from the run logs of make crossed",
        f"(signoff sim benches/crossed/crossed.toml BENCH --corner CORNER), run at {stamp}",
        f"on commit {commit} ({platform.machine()}), on the transistor-level schematic.",
        "A dash is a run that printed no such figure.",
        "",
    ]
    corners, benches = crossed_plan()
    missing = []
    for bench in benches:
        columns = {}
        for corner in corners:
            logs = sorted((folder / f"{bench}_{corner}").glob(f"spec/{bench}/*/run.log"))
            columns[corner] = run_figures(logs[0]) if logs else {}
            if not columns[corner]:
                missing.append(f"{bench} at {corner}")
        names = list(dict.fromkeys(name for figures in columns.values() for name in figures))
        text += [f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                 "|---" * (len(corners) + 1) + "|"]
        for name in names:
            text.append(f"| {name} | " + " | ".join(columns[c].get(name, "-") for c in corners) + " |")
        text.append("")
    if missing:
        text += ["Runs that gave no figures: " + ", ".join(missing) + ".", ""]
    output.write_text("\n".join(text))
    print(output)
    if missing:
        raise SystemExit("error: no figures from " + ", ".join(missing) + "; the failure is recorded")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS) + ["crossed"])
    parser.add_argument("log", type=pathlib.Path, help="signoff sim log, or the run folder of make crossed")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    if args.bench == "crossed":
        crossed(args.log, args.output)
        return

    lines = args.log.read_text().splitlines()
    figures = [
        line for line in lines if line.startswith(f"{args.bench} ") and MAIN_FIGURE[args.bench] in line
    ]
    outcome = "It finished and printed its figures." if figures else "It failed: it printed no figures."
    commit = subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False
    ).stdout.strip() or "unknown"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        f"# Recorded run: {args.bench}",
        "",
        f"Written by `python3 -m nahanni.record` from the log of {COMMANDS[args.bench]},",
        f"run at {stamp} on commit {commit} ({platform.machine()}), on {SOURCES[args.bench]}.",
        outcome,
        "",
        "```",
        *lines,
        "```",
        "",
    ]
    args.output.write_text("\n".join(text))
    print(args.output)
    if not figures:
        raise SystemExit(f"error: {args.log} holds no figures of {args.bench}; the failure is recorded")


if __name__ == "__main__":
    main()
