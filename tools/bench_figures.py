#!/usr/bin/env python3
# ==============================================================================
# bench_figures.py                 Sums Icarus testbench logs into figures
# ==============================================================================
"""Print failures and unknown_outputs summed over Icarus testbench logs.

Each log must hold exactly one of each count line and the testbench's closing
line, with at least one check of each kind. A log that does not is counted as
failed, and the script then exits 1 after printing failing figures.
"""

import argparse
import pathlib
import re
import sys

COUNTS  = ("checks", "reset_checks", "failures", "unknown_outputs")
FIGURES = ("failures", "unknown_outputs")
DONE    = re.compile(r"^\S+ done$")
LINE    = re.compile(r"^(\w+) = (\d+)$")

# Printed for each figure when a log can't be read
UNPARSED = 999


class LogError(Exception):
    pass


def parse(text):
    """Return the count lines of one log as a dict."""
    counts = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if DONE.match(line):
            done = True
            continue
        match = LINE.match(line)
        if match and match.group(1) in COUNTS:
            name = match.group(1)
            if name in counts:
                raise LogError(f"{name} printed twice")
            counts[name] = int(match.group(2))
    if not done:
        raise LogError("testbench did not finish")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise LogError(f"no {' '.join(missing)}")
    if counts["checks"] == 0 or counts["reset_checks"] == 0:
        raise LogError("testbench made no checks")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)

    status = 0
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for log in args.logs:
            counts = parse(log.read_text())
            for name in FIGURES:
                totals[name] += counts[name]
    except (OSError, UnicodeDecodeError, LogError) as error:
        print(f"bench_figures: {log}: {error}", file=sys.stderr)
        totals = dict.fromkeys(FIGURES, UNPARSED)
        status = 1

    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
