"""Writes the recorded result of a long make target from its signoff sim log."""

import argparse
import datetime
import pathlib
import platform
import subprocess

COMMANDS = {
    "floor": "make floor (signoff sim signoff/nahanni.toml floor --corner tt)",
    "inl_sweep": "make inl-sweep (signoff sim signoff/nahanni.toml inl_sweep --corner tt)",
}
MAIN_FIGURE = {"floor": "floor_dbc=", "inl_sweep": "inl_lsb="}
SOURCES = {
    "floor": "the twotone bench with the die replaced by exact current sources",
    "inl_sweep": "the transistor-level schematic with estimated wire loads, without mismatch",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)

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
