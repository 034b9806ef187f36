#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# summary.py    figure line of a logic bench log
# ------------------------------------------------------------------------------
"""Prints the one 'name = N' line that ends a bench log, or fails. A log
without that line, with more than one, with a garbled one, or with a
simulator error gives no figure, so a run that broke never reads as zero."""

import argparse
import re
import sys

SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL): ", re.M)


class BadLog(Exception):
    pass


def figure(text, name, tally=None):
    """Count on the last line of the log, which must read exactly 'name = N'.
    With tally, N must equal the number of lines that start with it."""
    if SIMULATOR_ERROR.search(text):
        raise BadLog("the simulator reported an error")

    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    mentions = [line for line in lines if line.lstrip().startswith(name)]
    if not mentions:
        raise BadLog(f"no '{name} =' line")
    if len(mentions) > 1:
        raise BadLog(f"{len(mentions)} lines start with '{name}'")

    match = re.fullmatch(rf"{re.escape(name)} = (0|[1-9][0-9]*)", mentions[0])
    if not match:
        raise BadLog(f"garbled line '{mentions[0]}'")
    if lines[-1] != mentions[0]:
        raise BadLog(f"the log goes on after '{mentions[0]}'")

    count = int(match[1])
    if tally is not None:
        listed = sum(1 for line in lines if line.startswith(tally))
        if listed != count:
            raise BadLog(f"{name} = {count}, but {listed} lines start with '{tally}'")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("log")
    parser.add_argument("--tally", help="prefix of the lines that the count must match")
    args = parser.parse_args(argv)

    try:
        with open(args.log, errors="replace") as handle:
            count = figure(handle.read(), args.name, args.tally)
    except (OSError, BadLog) as error:
        print(f"summary.py: {args.log}: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
