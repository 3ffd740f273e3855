#!/usr/bin/env python3
# ==============================================================================
# trim_figures.py               Fine-trim figures from the trim benches
# ==============================================================================
"""Turn the sweeps of the trim benches into their figures.

    python3 benches/trim_figures.py dac         [FOLDER]
    python3 benches/trim_figures.py compliance  [FOLDER]
    python3 benches/trim_figures.py bank        [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (or the current folder). Figures are printed
as "name = number". A missing, short or garbled file exits 1 with a message
and prints no figure.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402

RANGES = ("lo", "mid", "hi")
CODES = 32
BITS = 5
OUTPUTS = figures.OUTPUTS
COLUMNS = OUTPUTS + [f"full_{name}" for name in OUTPUTS] + [f"fixed_{name}" for name in OUTPUTS]

# codes that the trim bench holds in turn, each for the range's dwell, read
# just before the next; code 0 is held for two dwells and read the second time
SEQUENCE = (0, 0, 1, 2, 4, 8, 16, 31)
HELD = (16, 0, 1, 2, 4, 8, 31)
DWELL = {"lo": 60e-6, "mid": 60e-6, "hi": 30e-6}
READ_EARLY = 0.5e-6


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer of one output
# ------------------------------------------------------------------------------
def transfer(levels, full, fixed):
    """Step, mid-scale error, DNL, INL and off-cell leakage of one output.

    levels maps each held code to the output there; the other codes are the
    sum of the bit weights, I(c) = I(0) + sum of (I(2^b) - I(0)) over the bits
    of c. full is the untrimmed bottom at code 16 and fixed the bottom
    without trim cells at code 0, each at the same gate line and middle node.
    Step and errors are in % of the untrimmed output, DNL and INL in steps
    of the mean step from code 0 to code 31.
    """
    missing = [code for code in (0, 16, 31) + tuple(2 ** b for b in range(BITS)) if code not in levels]
    if missing:
        raise TrimError(f"no reading at codes {missing}")
    level = {code: abs(float(value)) for code, value in levels.items()}
    reference, fixed = abs(float(full)), abs(float(fixed))
    if reference <= 0:
        raise TrimError("no untrimmed output")
    weights = [level[2 ** b] - level[0] for b in range(BITS)]
    curve = np.array([level[0] + sum(w for b, w in enumerate(weights) if code >> b & 1) for code in range(CODES)])
    curve[-1] = level[31]
    step = (level[31] - level[0]) / (CODES - 1)
    if step <= 0:
        raise TrimError("the output does not rise with the code")
    line = level[0] + step * np.arange(CODES)
    return dict(
        lsb_pct=100 * step / reference,
        mid_pct=100 * abs(level[16] - reference) / reference,
        dnl_lsb=float(np.max(np.abs(np.diff(curve) / step - 1))),
        inl_lsb=float(np.max(np.abs(curve - line) / step)),
        leak_pct=100 * abs(level[0] - fixed) / reference,
    )


def held_levels(time, wave, dwell):
    """The output at the end of each held code."""
    levels = {}
    for k, code in enumerate(SEQUENCE):
        levels[code] = figures.sample(time, wave, (k + 1) * dwell - READ_EARLY)
    return levels


def dac_figures(runs):
    """Worst figures over the outputs of every range; runs maps range to (time, waves)."""
    results = []
    for name in RANGES:
        if name not in runs:
            raise TrimError(f"no run of the {name} range")
        time, waves = runs[name]
        dwell = DWELL[name]
        at16 = (len(SEQUENCE) - 1) * dwell - READ_EARLY
        at0 = (len(SEQUENCE) - SEQUENCE[::-1].index(0)) * dwell - READ_EARLY
        for output in OUTPUTS:
            full = figures.sample(time, waves[f"full_{output}"], at16)
            fixed = figures.sample(time, waves[f"fixed_{output}"], at0)
            results.append(transfer(held_levels(time, waves[output], dwell), full, fixed))
    steps = [r["lsb_pct"] for r in results]
    return {
        "lsb_min_pct": min(steps),
        "lsb_max_pct": max(steps),
        "mid_pct": max(r["mid_pct"] for r in results),
        "dnl_lsb": max(r["dnl_lsb"] for r in results),
        "inl_lsb": max(r["inl_lsb"] for r in results),
        "leak_pct": max(r["leak_pct"] for r in results),
    }


def read_run(path):
    try:
        return figures.read_wrdata(path, COLUMNS)
    except figures.FigureError as error:
        raise TrimError(str(error)) from None


# ------------------------------------------------------------------------------
# The sink bank alone
# ------------------------------------------------------------------------------
BANK_FILE = "nsink_trim.txt"
BANK_OUTPUTS = 4


def read_bank(path):
    """Codes and the four currents at each, from the bench's print lines
    'code = ...', 'i0 = ...' to 'i3 = ...', one group a code."""
    names = ["code"] + [f"i{output}" for output in range(BANK_OUTPUTS)]
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    rows, row = [], {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        # print names a vector with its plot where two plots hold one name
        match = re.fullmatch(r"\s*(?:\w+\.)?(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            raise TrimError(f"{path}: unread line {line!r}")
        name, value = match.groups()
        if name == "code":
            row = {}
            rows.append(row)
        elif not rows or name in row:
            raise TrimError(f"{path}: {name} out of place")
        try:
            row[name] = float(value)
        except ValueError:
            raise TrimError(f"{path}: {name} = {value} is not a number") from None
    table = np.array([[row.get(name, np.nan) for name in names] for row in rows])
    if table.shape != (len(HELD), len(names)) or not np.all(np.isfinite(table)):
        raise TrimError(f"{path}: {len(rows)} codes, expected {len(HELD)} each with {', '.join(names)}")
    return table


def bank_figures(folder):
    """Steps, DNL and INL of the bank-alone bench, in % of each output at
    code 16 and in steps, from its four currents at each held code."""
    path = folder / BANK_FILE
    table = read_bank(path)
    codes = [int(round(code)) for code in table[:, 0]]
    if sorted(codes) != sorted(HELD):
        raise TrimError(f"{path}: codes {codes}, expected {sorted(HELD)}")
    results = []
    for output in range(BANK_OUTPUTS):
        levels = dict(zip(codes, table[:, 1 + output]))
        results.append(transfer(levels, levels[16], levels[0]))
    steps = [r["lsb_pct"] for r in results]
    return {
        "lsb_min_pct": min(steps),
        "lsb_max_pct": max(steps),
        "dnl_lsb": max(r["dnl_lsb"] for r in results),
        "inl_lsb": max(r["inl_lsb"] for r in results),
    }


# ------------------------------------------------------------------------------
# Compliance at the end codes
# ------------------------------------------------------------------------------
CASES = {"25u": "hi", "250n": "lo"}
END_CODES = (0, 31)


def compliance_figures(folder):
    figures_out = {}
    for label, name in CASES.items():
        worst = {"sink": 0.0, "source": 0.0}
        for code in END_CODES:
            path = folder / f"compliance_{name}_{code}.txt"
            try:
                distance, waves = figures.read_wrdata(path, OUTPUTS + ["supply"])
            except figures.FigureError as error:
                raise TrimError(str(error)) from None
            middle = float(np.median(waves["supply"])) / 2
            for output in OUTPUTS:
                bank = "sink" if output.startswith("sink") else "source"
                knee = figures.compliance(distance, figures.SIGNS[output] * waves[output], middle)
                worst[bank] = max(worst[bank], knee)
        for bank, value in worst.items():
            figures_out[f"{bank}_{label}_mv"] = 1e3 * value
    return figures_out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("dac", "compliance", "bank"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[0] == "dac":
            results = dac_figures({name: read_run(folder / f"trim_{name}.txt") for name in RANGES})
        elif argv[0] == "bank":
            results = bank_figures(folder)
        else:
            results = compliance_figures(folder)
    except (TrimError, figures.FigureError) as error:
        print(f"trim_figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
