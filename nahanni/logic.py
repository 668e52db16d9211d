"""Figures of one run of the logic testbench, read from its log."""

import argparse
import pathlib
import re
import sys

NAMES = ("checks", "failures", "reset_unknowns")


class LogicLogError(Exception):
    pass


def figures(text):
    """Counts printed by the testbench. Every one must appear exactly once."""
    found = {name: [] for name in NAMES}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (.*)", line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))

    counts = {}
    for name, values in found.items():
        if len(values) != 1:
            raise LogicLogError(f"{name} printed {len(values)} times")
        if not values[0].isdigit():
            raise LogicLogError(f"{name} is not a count: {values[0]!r}")
        counts[name] = int(values[0])

    # a run that checked nothing has not happened
    if counts["checks"] == 0:
        raise LogicLogError("the testbench made no checks")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--prefix", default="", help="put before each printed name")
    args = parser.parse_args(argv)

    try:
        counts = figures(args.log.read_text())
    except (OSError, LogicLogError) as error:
        print(f"error: {args.log}: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}failures = {counts['failures']}")
    print(f"{args.prefix}reset_unknowns = {counts['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
