#!/usr/bin/env python3
# ==============================================================================
# trim_figures.py               Fine-trim figures from the trim benches
# ==============================================================================
"""Turn the sweeps of the trim benches into their figures.

    python3 benches/trim_figures.py dac         [FOLDER]
    python3 benches/trim_figures.py compliance  [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (or the current folder). Figures are printed
as "name = number". A missing, short or garbled file exits 1 with a message
and prints no figure.
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402

RANGES = ("lo", "mid", "hi")
CODES = 32
OUTPUTS = figures.OUTPUTS
COLUMNS = OUTPUTS + [f"full_{name}" for name in OUTPUTS] + [f"fixed_{name}" for name in OUTPUTS]


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer of one output
# ------------------------------------------------------------------------------
def transfer(codes, current, full, fixed):
    """Step, mid-scale error, DNL, INL and off-cell leakage of one output.

    current is the output at each code, full the untrimmed bottom and fixed
    the bottom without trim cells, each at the same gate line and middle
    node. Step and errors are in % of the untrimmed output, DNL and INL in
    steps of the mean step.
    """
    codes = np.asarray(codes)
    current, full, fixed = (np.abs(np.asarray(x, dtype=float)) for x in (current, full, fixed))
    if len(codes) != CODES or not np.array_equal(np.round(codes), np.arange(CODES)):
        raise TrimError(f"expected codes 0 to {CODES - 1}")
    reference = full[16]
    if reference <= 0:
        raise TrimError("no untrimmed output at code 16")
    step = (current[-1] - current[0]) / (CODES - 1)
    if step <= 0:
        raise TrimError("the output does not rise with the code")
    line = current[0] + step * np.arange(CODES)
    return dict(
        lsb_pct=100 * step / reference,
        mid_pct=100 * abs(current[16] - reference) / reference,
        dnl_lsb=float(np.max(np.abs(np.diff(current) / step - 1))),
        inl_lsb=float(np.max(np.abs(current - line) / step)),
        leak_pct=100 * abs(current[0] - fixed[0]) / reference,
    )


def dac_figures(sweeps):
    """Worst figures over the outputs of every range; sweeps maps range to (codes, waves)."""
    results = []
    for name in RANGES:
        if name not in sweeps:
            raise TrimError(f"no sweep of the {name} range")
        codes, waves = sweeps[name]
        for output in OUTPUTS:
            results.append(transfer(codes, waves[output], waves[f"full_{output}"], waves[f"fixed_{output}"]))
    steps = [r["lsb_pct"] for r in results]
    return {
        "lsb_min_pct": min(steps),
        "lsb_max_pct": max(steps),
        "mid_pct": max(r["mid_pct"] for r in results),
        "dnl_lsb": max(r["dnl_lsb"] for r in results),
        "inl_lsb": max(r["inl_lsb"] for r in results),
        "leak_pct": max(r["leak_pct"] for r in results),
    }


def read_sweep(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    if table.shape != (CODES, 2 * len(COLUMNS)) or not np.all(np.isfinite(table)):
        raise TrimError(f"{path}: expected {CODES} rows of {2 * len(COLUMNS)} numbers")
    return table[:, 0], {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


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
    if not argv or argv[0] not in ("dac", "compliance"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[0] == "dac":
            results = dac_figures({name: read_sweep(folder / f"trim_{name}.txt") for name in RANGES})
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
