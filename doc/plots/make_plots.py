#!/usr/bin/env python3
# ==============================================================================
# make_plots.py                 Datasheet curves from fresh bench runs
# ==============================================================================
import argparse
import csv
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
PLOTS = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "signoff"

MACRO = "signoff/essmir.toml"
DATASHEET = "doc/plots/datasheet.toml"
CONFIG_NAMES = {MACRO: "essmir", DATASHEET: "datasheet"}

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
USAGE_CORNERS = ["tt", "ff_hot"]
CORES = 3
SAMPLES = 200

SINKS = [f"sink{n}" for n in range(4)]
SOURCES = [f"source{n}" for n in range(4)]
OUTPUTS = SINKS + SOURCES

# ngspice's i(V) is the current into the source's plus node
SIGNS = {name: (-1.0 if name in SINKS else 1.0) for name in OUTPUTS}

COLOURS = {
    "tt":      "black",
    "ss_cold": "tab:blue",
    "ss_hot":  "tab:orange",
    "ff_hot":  "tab:red",
    "ff_cold": "tab:green",
}

# nbias_gen, nsink_bank and sink_boost extracted, the other blocks schematic
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"

SIZE_INCHES = (6.0, 4.0)
DPI = 100
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
def bench_folder(config, bench):
    return RUNS / f"{CONFIG_NAMES[config]}.sim.{bench}" / "spec" / bench


def run_bench(config, bench, corners, samples=None):
    # The old folder goes first, so that a run which stops early can leave no
    # stale file behind to be plotted.
    shutil.rmtree(RUNS / f"{CONFIG_NAMES[config]}.sim.{bench}", ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(CORES)]
    if samples:
        command += ["--samples", str(samples)]
    print("+ " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise PlotError(f"cannot run signoff: {error}") from None
    if result.returncode == 0:
        return

    # signoff sim also exits 1 when a row is missed, which still leaves a curve
    # worth plotting. A failed run leaves its rows with no value at all.
    rows = bench_rows(ROOT / config, bench)
    table = RUNS / f"{CONFIG_NAMES[config]}.sim.{bench}" / "spec" / "values.csv"
    if not every_row_measured(table, rows, corners, samples):
        raise PlotError(f"signoff sim {config} {bench} exited with {result.returncode}")
    print(f"note: signoff sim {bench} exited with {result.returncode} for a missed row, "
          "and every run gave its figures", flush=True)


def bench_rows(config, bench):
    """Rows whose figure the bench prints, in a configuration and its includes."""
    rows = []
    path = pathlib.Path(config)
    while path:
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"cannot read {path}: {error}") from None
        rows += [spec["name"] for spec in settings.get("spec", []) if spec.get("figure", "").startswith(bench + ".")]
        path = ROOT / settings["include"] if "include" in settings else None
    return rows


def every_row_measured(table, rows, corners, samples=None):
    """True where each row has a value at every corner, or its statistic."""
    if not rows:
        return False
    try:
        with open(table, newline="") as handle:
            values = [(row["row"], row["where"], row["value"]) for row in csv.DictReader(handle)]
    except (OSError, KeyError, csv.Error):
        return False
    for row in rows:
        found = [where for name, where, value in values if name == row and (value or "").strip()]
        if samples:
            if not found:
                return False
        elif not set(corners) <= set(found):
            return False
    return True


def run_all():
    for bench in ("compliance_25u", "compliance_250n", "loop", "boost", "startup"):
        run_bench(MACRO, bench, CORNERS)
    run_bench(DATASHEET, "temperature", ["tt"])
    run_bench(DATASHEET, "rng_midrail", USAGE_CORNERS)
    run_bench(MACRO, "mismatch", ["tt"], samples=SAMPLES)
    run_bench(MACRO, "model", CORNERS)


# ------------------------------------------------------------------------------
# Bench output files
# ------------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})[ \t]*$", re.MULTILINE)


def read_figures(path, names):
    """Figures printed as "name = number" in a run log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def near(value, target, span):
    return abs(value - target) <= 1e-3 * abs(span) + 1e-3 * abs(target)


def read_wrdata(path, names, first, last, min_rows=10):
    """Vectors written by one wrdata command, on a scale from first to last."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(names):
        raise PlotError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    if table.shape[0] < min_rows:
        raise PlotError(f"{path}: {table.shape[0]} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: values that are not numbers")

    scale = table[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(table[:, 2 * k], scale):
            raise PlotError(f"{path}: the scale of {names[k]} differs from that of {names[0]}")
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: the scale does not rise")
    if not (near(scale[0], first, last - first) and near(scale[-1], last, last - first)):
        raise PlotError(f"{path}: the scale runs from {scale[0]:g} to {scale[-1]:g}, expected {first:g} to {last:g}")
    return scale, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def normalised(distance, current, middle):
    """Current over its own value at the distance 'middle' from the rail."""
    held = float(np.interp(middle, distance, current))
    if not held > 0:
        raise PlotError("an output carries no current at mid-rail")
    return current / held


def output_resistance(voltage, current, span=0.025):
    """dV/dI from a straight line fitted within span of each point."""
    resistance = np.full(len(voltage), np.nan)
    for k, centre in enumerate(voltage):
        window = np.abs(voltage - centre) <= span * (1 + 1e-9)
        if np.count_nonzero(window) < 3:
            continue
        slope = np.polyfit(voltage[window] - centre, current[window], 1)[0]
        if slope != 0:
            resistance[k] = 1 / slope
    return resistance


def sigma(values):
    return float(np.std(values, ddof=1))


# ------------------------------------------------------------------------------
# Data sets
# ------------------------------------------------------------------------------
SWEEP = (0.02, 0.8)


def read_compliance(folder):
    distance, columns = read_wrdata(folder / "compliance.txt", OUTPUTS + ["supply"], *SWEEP, min_rows=100)
    supply = float(np.median(columns["supply"]))
    currents = {name: SIGNS[name] * columns[name] for name in OUTPUTS}
    return distance, currents, supply


TEMPERATURES = (-40.0, 125.0)


def read_temperature(folder):
    celsius, columns = read_wrdata(folder / "temperature.txt", OUTPUTS + ["replica"], *TEMPERATURES, min_rows=8)
    currents = {
        "sink": np.mean([columns[name] for name in SINKS], axis=0),
        "source": np.mean([columns[name] for name in SOURCES], axis=0),
        "replica": columns["replica"],
    }
    for name, current in currents.items():
        if not np.all(current > 0):
            raise PlotError(f"{folder}: the {name} current is not positive at every temperature")
    return celsius, currents


def read_bode(path, first, last):
    return read_wrdata(path, ["gain_db", "phase"], first, last, min_rows=50)


def read_startup(folder):
    return read_wrdata(folder / "startup.txt", ["supply", "imst"], 0.0, 40e-6, min_rows=100)


MISMATCH = {"sink_pct": "sink_mismatch", "source_pct": "source_mismatch"}


def read_mismatch(folder, samples):
    """Per-sample output errors, checked against the sigma that signoff wrote."""
    runs = {path.name for path in folder.glob("tt_sample_*")}
    expected = {f"tt_sample_{n}" for n in range(1, samples + 1)}
    if runs != expected:
        raise PlotError(f"{folder}: {len(runs & expected)} of {samples} sample runs, {len(runs - expected)} others")

    values = {name: [] for name in MISMATCH}
    for n in range(1, samples + 1):
        figures = read_figures(folder / f"tt_sample_{n}" / "run.log", list(MISMATCH))
        for name, value in figures.items():
            if abs(value) >= 999:
                raise PlotError(f"{folder}: sample {n} printed a failing {name}")
            values[name].append(value)
    values = {name: np.array(value) for name, value in values.items()}

    table = folder.parent / "values.csv"
    try:
        with open(table, newline="") as handle:
            rows = {row["row"]: row for row in csv.DictReader(handle)}
    except (OSError, KeyError, csv.Error) as error:
        raise PlotError(f"cannot read {table}: {error}") from None
    for name, row_name in MISMATCH.items():
        try:
            written = float(rows[row_name]["value"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{table}: no value for {row_name}") from None
        if not np.isclose(written, sigma(values[name]), rtol=1e-6, atol=0):
            raise PlotError(f"{table}: {row_name} is {written:g}, the samples give {sigma(values[name]):g}")
    return values


MODEL_CURVES = [f"{source}_{kind}_{range_name}" for source in ("transistor", "model")
                for kind in ("sink", "source") for range_name in ("250n", "25u")]


def read_model_curves(path):
    """Mean transistor and model output current against distance, as the model bench wrote them."""
    try:
        with open(path) as handle:
            header = handle.readline()
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    names = header.lstrip("#").split()
    if names[:1] != ["distance"] or sorted(names[1:]) != sorted(MODEL_CURVES):
        raise PlotError(f"{path}: unexpected columns {' '.join(names)}")
    if table.shape[1] != len(names) or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not clean curves")
    distance = table[:, 0]
    if not (near(distance[0], SWEEP[0], 0.01) and near(distance[-1], SWEEP[1], 0.01)):
        raise PlotError(f"{path}: the sweep runs from {distance[0]:g} to {distance[-1]:g} V")
    return distance, {name: table[:, index] for index, name in enumerate(names) if index}


SUPPLY_NAMES = [f"{kind}_pins_{level}_ua" for kind in ("supply", "sources") for level in ("mid", "vss", "vdd")]


def read_supply(folder, corners):
    return {corner: read_figures(folder / corner / "run.log", SUPPLY_NAMES) for corner in corners}


def read_all():
    data = {"compliance": {}}
    for bench in ("compliance_25u", "compliance_250n"):
        folder = bench_folder(MACRO, bench)
        data["compliance"][bench] = {corner: read_compliance(folder / corner) for corner in CORNERS}

    loop = bench_folder(MACRO, "loop")
    boost = bench_folder(MACRO, "boost")
    data["loop"] = {corner: read_bode(loop / corner / "loop.txt", 10, 1e9) for corner in CORNERS}
    data["boost"] = {
        (corner, pin): read_bode(boost / corner / f"boost_hi_{pin}.txt", 1, 1e9)
        for corner in CORNERS for pin in ("mid", "near")
    }
    data["startup"] = {corner: read_startup(bench_folder(MACRO, "startup") / corner) for corner in CORNERS}
    data["temperature"] = read_temperature(bench_folder(DATASHEET, "temperature") / "tt")
    data["supply"] = read_supply(bench_folder(DATASHEET, "rng_midrail"), USAGE_CORNERS)
    data["mismatch"] = read_mismatch(bench_folder(MACRO, "mismatch"), SAMPLES)
    model = bench_folder(MACRO, "model")
    data["model"] = {corner: read_model_curves(model / corner / "model_iv.txt") for corner in CORNERS}
    return data


# ------------------------------------------------------------------------------
# Usage figures
# ------------------------------------------------------------------------------
PIN_LEVELS = [("VDD/2", "-", "mid"), ("VSS", "00", "vss"), ("VDD", "11", "vdd")]


def usage_table(supply, commit):
    corners = list(supply)
    lines = [
        f"Generated by make datasheet (doc/plots/make_plots.py) from commit {commit}. Do not edit.",
        "",
        "Supply current (uA) with RNG0 and RNG1 driven through 1 kohm and every",
        "output at mid-rail, from the rng_midrail bench of doc/plots/datasheet.toml.",
        "The supply current includes the current of the four source outputs.",
        "nbias_gen, nsink_bank and sink_boost are simulated from their extracted",
        "layouts, the other blocks from their schematics.",
        "",
    ]
    header = f"{'Pins':<7} {'Code':<5}" + "".join(f" {corner + ' supply':>14} {corner + ' sources':>15}" for corner in corners)
    lines.append(header.rstrip())
    for label, code, level in PIN_LEVELS:
        row = f"{label:<7} {code:<5}"
        for corner in corners:
            row += f" {supply[corner][f'supply_pins_{level}_ua']:>14.2f} {supply[corner][f'sources_pins_{level}_ua']:>15.2f}"
        lines.append(row)
    return "\n".join(lines) + "\n"


def commit_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots/*.png",
                                  ":!doc/plots/usage_figures.txt"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot name the commit: {error}") from None
    return f"{commit} with local changes" if changes else commit


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def save(figure, name):
    path = PLOTS / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > MAX_BYTES:
        raise PlotError(f"{path} is {path.stat().st_size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)}")


def corner_legend(axes, extra=(), **options):
    handles = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    axes.legend(handles=handles + list(extra), fontsize=7, **options)


COMPLIANCE_PLOTS = {
    "compliance_25u": ("25 uA", 0.3),
    "compliance_250n": ("0.25 uA", 0.25),
}


def plot_compliance(bench, kind, sets):
    label, limit = COMPLIANCE_PLOTS[bench]
    names = SINKS if kind == "sink" else SOURCES
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.axhspan(-1, 1, color="0.9", lw=0)
    axes.axvline(limit, color="0.5", ls="--", lw=0.8)
    for corner in CORNERS:
        distance, currents, supply = sets[corner]
        for name in names:
            error = 100 * (normalised(distance, currents[name], supply / 2) - 1)
            axes.plot(distance, error, color=COLOURS[corner], lw=0.8)
    axes.set_xlim(0, SWEEP[1])
    axes.set_ylim(-3, 1.5)
    rail = "VSS" if kind == "sink" else "VDD"
    axes.set_xlabel(f"Pin voltage from {rail} (V)")
    axes.set_ylabel("Current against mid-rail value (%)")
    axes.set_title(f"{kind.capitalize()} current, {label} range, four outputs, {EXTRACTED}", fontsize=10)
    axes.grid(alpha=0.3)
    extra = [matplotlib.patches.Patch(color="0.9", label="1% band"),
             plt.Line2D([], [], color="0.5", ls="--", lw=0.8, label=f"{limit} V")]
    corner_legend(axes, extra, loc="lower right")
    figure.tight_layout()
    save(figure, f"{bench}_{kind}.png")


def plot_resistance(sets):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.axhline(5, color="0.5", ls="--", lw=0.8)
    for corner in CORNERS:
        distance, currents, supply = sets[corner]
        for name in SINKS:
            resistance = output_resistance(distance, currents[name])
            shown = np.where(resistance > 0, resistance / 1e6, np.nan)
            axes.plot(distance, shown, color=COLOURS[corner], lw=0.8)
    axes.set_yscale("log")
    axes.set_xlim(0, SWEEP[1])
    axes.set_ylim(0.01, 1e4)
    axes.set_xlabel("Pin voltage (V)")
    axes.set_ylabel("Output resistance (Mohm)")
    axes.set_title(f"Sink output resistance, 25 uA range, four outputs, {EXTRACTED}", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    corner_legend(axes, [plt.Line2D([], [], color="0.5", ls="--", lw=0.8, label="5 Mohm")], loc="lower right")
    figure.tight_layout()
    save(figure, "rout_25u_sink.png")


def plot_temperature(celsius, currents):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(celsius, 1e6 * currents["sink"], "o-", color="tab:blue", label="sinks")
    axes.plot(celsius, 1e6 * currents["source"], "s-", color="tab:red", label="sources")
    axes.plot(celsius, 1e6 * currents["replica"], "--", color="0.4", label="VREF/R of a replica rhigh")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Unit current (uA)")
    axes.set_title(f"Unit current, mean of four outputs, 2.5 uA range, tt, {EXTRACTED}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "temperature_2u5.png")


def histogram_edges(values, width=0.25, least=2.5):
    """Bin edges symmetric about zero that hold every sample."""
    reach = max(least, width * np.ceil(np.max(np.abs(values)) / width + 1e-9))
    return width * np.arange(-round(reach / width), round(reach / width) + 1)


def plot_mismatch(values):
    figure, panels = plt.subplots(1, 2, figsize=SIZE_INCHES, sharey=True)
    for axes, (name, title, colour) in zip(panels, [("sink_pct", "Sinks", "tab:blue"),
                                                    ("source_pct", "Sources", "tab:red")]):
        counts, _, _ = axes.hist(values[name], bins=histogram_edges(values[name]), color=colour, alpha=0.8)
        if counts.sum() != len(values[name]):
            raise PlotError(f"the {name} histogram holds {counts.sum():g} of {len(values[name])} samples")
        axes.set_title(f"{title}, sigma {sigma(values[name]):.2f}%", fontsize=10)
        axes.set_xlabel("Output 0 less output 3 (% of mean)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel(f"Samples of {len(values['sink_pct'])}")
    figure.suptitle(f"Mismatch, 2.5 uA range, tt, 27 C, {EXTRACTED}", fontsize=10)
    figure.tight_layout()
    save(figure, "mismatch_2u5.png")


def plot_bode(curves, title, name, styles):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for (corner, style), (frequency, columns) in curves.items():
        gain_axes.semilogx(frequency, columns["gain_db"], color=COLOURS[corner], ls=style, lw=0.9)
        phase_axes.semilogx(frequency, columns["phase"], color=COLOURS[corner], ls=style, lw=0.9)
    gain_axes.axhline(0, color="0.5", lw=0.8)
    phase_axes.axhline(-180, color="0.5", lw=0.8)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title(title, fontsize=10)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    corner_legend(gain_axes, loc="lower left", ncol=2)
    if styles:
        handles = [plt.Line2D([], [], color="0.3", ls=style, label=label) for label, style in styles]
        phase_axes.legend(handles=handles, fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, name)


BOOST_PINS = {"mid": ("-", "pin at mid-rail"), "near": ("--", "pin 0.3 V from VSS")}


def plot_startup(runs):
    figure, (supply_axes, current_axes) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for corner in CORNERS:
        time, columns = runs[corner]
        supply_axes.plot(1e6 * time, columns["supply"], color=COLOURS[corner], lw=0.9)
        current_axes.plot(1e6 * time, 1e6 * columns["imst"], color=COLOURS[corner], lw=0.9)
    supply_axes.set_ylabel("VDD (V)")
    current_axes.set_ylabel("IMST (uA)")
    current_axes.set_xlabel("Time (us)")
    supply_axes.set_title(f"V-to-I start-up from a 10 us supply ramp, {SCHEMATIC}", fontsize=10)
    for axes in (supply_axes, current_axes):
        axes.grid(alpha=0.3)
    corner_legend(supply_axes, loc="lower right", ncol=2)
    figure.tight_layout()
    save(figure, "startup.png")


def plot_model(curves, supplies):
    figure, grid = plt.subplots(2, 2, figsize=(6.4, 4.8), sharex=True, sharey=True)
    panels = [("sink", "25u", 0.3), ("source", "25u", 0.3), ("sink", "250n", 0.25), ("source", "250n", 0.25)]
    for axes, (kind, range_name, limit) in zip(grid.flat, panels):
        axes.axhspan(-1, 1, color="0.9", lw=0)
        axes.axvline(limit, color="0.5", ls="--", lw=0.8)
        for corner in CORNERS:
            distance, columns = curves[corner]
            supply = supplies[corner]
            for source, style in (("transistor", "-"), ("model", ":")):
                current = columns[f"{source}_{kind}_{range_name}"]
                error = 100 * (normalised(distance, current, supply / 2) - 1)
                axes.plot(distance, error, color=COLOURS[corner], ls=style, lw=0.9)
        label = "25 uA" if range_name == "25u" else "0.25 uA"
        axes.set_title(f"{kind.capitalize()}, {label}", fontsize=9)
        axes.set_xlim(0, 0.5)
        axes.set_ylim(-3, 1.5)
        axes.grid(alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("Pin voltage from its rail (V)")
    for axes in grid[:, 0]:
        axes.set_ylabel("Against mid-rail (%)")
    extra = [plt.Line2D([], [], color="0.3", ls="-", label="transistors"),
             plt.Line2D([], [], color="0.3", ls=":", label="EKV model")]
    corner_legend(grid[1, 1], extra, loc="lower right", ncol=2)
    figure.suptitle(f"Error model against the transistors, mean of four outputs, {EXTRACTED}", fontsize=10)
    figure.tight_layout()
    save(figure, "model_iv.png")


def draw_all(data):
    for bench, sets in data["compliance"].items():
        for kind in ("sink", "source"):
            plot_compliance(bench, kind, sets)
    plot_resistance(data["compliance"]["compliance_25u"])
    plot_temperature(*data["temperature"])
    plot_mismatch(data["mismatch"])
    plot_bode({(corner, "-"): data["loop"][corner] for corner in CORNERS},
              f"V-to-I converter loop, broken at the follower gate, {SCHEMATIC}", "loop_vtoi.png", None)
    plot_bode({(corner, BOOST_PINS[pin][0]): data["boost"][corner, pin]
               for corner in CORNERS for pin in BOOST_PINS},
              f"Sink booster loop, sink 0, 25 uA range, {EXTRACTED}", "loop_boost.png",
              [(label, style) for style, label in BOOST_PINS.values()])
    plot_startup(data["startup"])
    supplies = {corner: data["compliance"]["compliance_25u"][corner][2] for corner in CORNERS}
    plot_model(data["model"], supplies)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet benches and plot them.")
    parser.add_argument("--plot-only", action="store_true", help="plot the last runs in build/signoff")
    args = parser.parse_args(argv)
    try:
        if not args.plot_only:
            run_all()
        data = read_all()
        commit = commit_name()
        draw_all(data)
        usage = PLOTS / "usage_figures.txt"
        usage.write_text(usage_table(data["supply"], commit))
        print(f"wrote {usage.relative_to(ROOT)}")
    except PlotError as error:
        print(f"make_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
