#!/usr/bin/env python3
# ==============================================================================
# figures.py                    Output-current figures from bench waveforms
# ==============================================================================
"""Turn the waveforms that a bench wrote into its figures.

    python3 benches/figures.py function    [FILE]
    python3 benches/figures.py compliance  [FILE]
    python3 benches/figures.py idle        [FILE]

FILE defaults to function.txt or compliance.txt (idle reads compliance.txt) in $SIGNOFF_DIR (or the
current folder). Figures are printed as "name = number". A missing, short or
garbled file exits 1 with a message and prints no figure.
"""

import os
import pathlib
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
OUTPUTS = [f"sink{n}" for n in range(4)] + [f"source{n}" for n in range(4)]

# ngspice's i(V) is the current into the source's plus node
SIGNS = {name: (-1.0 if name.startswith("sink") else 1.0) for name in OUTPUTS}


class FigureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one scale."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(names):
        raise FigureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    if table.shape[0] < 10:
        raise FigureError(f"{path}: only {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: values that are not numbers")
    # a ramp that falls is read from its low end
    if table[-1, 0] < table[0, 0]:
        table = table[::-1]
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise FigureError(f"{path}: the scale is not monotonic")
    return scale, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Function bench
# ------------------------------------------------------------------------------
# read times in seconds: two readings at mid-rail (a, b) and one near the rail
PHASES = {
    "mid": dict(a=100e-6, b=150e-6, near=170e-6, unit=2.5e-6, scale=1.0),
    "high": dict(a=260e-6, b=310e-6, near=330e-6, unit=25e-6, scale=10.0),
    "low": dict(a=790e-6, b=840e-6, near=860e-6, unit=0.25e-6, scale=0.1),
}
OFF_READS = (948e-6, 975e-6)
FUNCTION_NAMES = OUTPUTS + ["replica"]


def sample(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise FigureError(f"no sample at {at * 1e6:.1f} us, the run ends at {time[-1] * 1e6:.1f} us")
    return float(np.interp(at, time, wave))


def function_figures(time, waves):
    currents = {name: SIGNS[name] * waves[name] for name in OUTPUTS}
    replica = -waves["replica"]

    err, unit_err, settle, track = 0.0, 0.0, 0.0, 0.0
    at_mid = {}
    for phase, reads in PHASES.items():
        master = sample(time, replica, reads["b"])
        if master <= 0:
            raise FigureError("the replica resistor carries no current")
        for name, wave in currents.items():
            first = sample(time, wave, reads["a"])
            held = sample(time, wave, reads["b"])
            near = sample(time, wave, reads["near"])
            if held <= 0:
                raise FigureError(f"{name} carries no current on the {phase} range")
            err = max(err, abs(near / held - 1) * 100)
            unit_err = max(unit_err, abs(held / reads["unit"] - 1) * 100)
            settle = max(settle, abs(held / first - 1) * 100)
            track = max(track, abs(held / (reads["scale"] * master) - 1) * 100)
            at_mid[phase, name] = held

    off = max(abs(sample(time, wave, at)) for wave in currents.values() for at in OFF_READS)

    ratios = [at_mid["high", name] / at_mid["low", name] for name in OUTPUTS]
    ratio = max(ratios, key=lambda value: abs(value - 100))

    return {
        "err_pct": err,
        "unit_err_pct": unit_err,
        "off_na": off * 1e9,
        "range_ratio": ratio,
        "settle_pct": settle,
        "track_pct": track,
    }


# ------------------------------------------------------------------------------
# Compliance bench
# ------------------------------------------------------------------------------
# The sweep variable is the distance of every output from its own rail.
BAND = 0.01


def compliance(distance, current, middle):
    """Distance from the rail at which the current first leaves the 1% band."""
    held = float(np.interp(middle, distance, current))
    if held <= 0:
        raise FigureError("an output carries no current at mid-rail")
    below = distance <= middle
    outside = below & (np.abs(current / held - 1) > BAND)
    if not np.any(below & ~outside):
        raise FigureError("no point of the sweep lies in the band")
    if not np.any(outside):
        if distance[below].min() > 0.1:
            raise FigureError("the sweep does not reach the rail")
        return float(distance[below].min())
    return float(distance[outside].max())


def output_resistance(distance, current, middle, span=0.05):
    low = float(np.interp(middle - span, distance, current))
    high = float(np.interp(middle + span, distance, current))
    if high == low:
        return float("inf")
    return 2 * span / abs(high - low)


def compliance_figures(distance, waves, supply):
    middle = supply / 2
    if distance.min() > 0.1 or distance.max() < middle + 0.05:
        raise FigureError("the sweep does not span the rail to beyond mid-rail")
    sink = max(compliance(distance, SIGNS[n] * waves[n], middle) for n in OUTPUTS if n.startswith("sink"))
    source = max(compliance(distance, SIGNS[n] * waves[n], middle) for n in OUTPUTS if n.startswith("source"))
    rout = min(output_resistance(distance, SIGNS[n] * waves[n], middle) for n in OUTPUTS if n.startswith("sink"))
    return {"sink_mv": sink * 1e3, "source_mv": source * 1e3, "sink_rout_mohm": rout / 1e6}


# ------------------------------------------------------------------------------
# Idle pins
# ------------------------------------------------------------------------------
# The idle segments' leakage matters through its change along the pin, which
# eats the compliance band of the lowest range.
IDLE_NEAR = 0.25


def idle_figures(distance, waves, supply):
    middle = supply / 2
    if distance.min() > IDLE_NEAR or distance.max() < middle:
        raise FigureError("the sweep does not span 0.25 V from the rail to mid-rail")
    span = (distance >= IDLE_NEAR) & (distance <= middle)
    change, level = 0.0, 0.0
    for name in OUTPUTS:
        current = SIGNS[name] * waves[name]
        held = float(np.interp(middle, distance, current))
        band = np.append(current[span], np.interp(IDLE_NEAR, distance, current))
        change = max(change, float(np.max(np.abs(band - held))))
        level = max(level, float(np.max(np.abs(band))))
    return {"idle_change_na": change * 1e9, "idle_pin_na": level * 1e9}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("function", "compliance", "idle"):
        print("usage: figures.py function|compliance|idle [FILE]", file=sys.stderr)
        return 2
    kind = argv[0]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    default = "function.txt" if kind == "function" else "compliance.txt"
    path = pathlib.Path(argv[1]) if len(argv) > 1 else folder / default
    try:
        if kind == "function":
            time, waves = read_wrdata(path, FUNCTION_NAMES)
            figures = function_figures(time, waves)
        else:
            distance, waves = read_wrdata(path, OUTPUTS + ["supply"])
            measure = compliance_figures if kind == "compliance" else idle_figures
            figures = measure(distance, waves, float(np.median(waves["supply"])))
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
