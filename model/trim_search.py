#!/usr/bin/env python3
# ==============================================================================
# trim_search.py                Trims one mismatch sample to its bank means
# ==============================================================================
"""Trim search on the 2.5 uA range, outputs at mid-rail, one seeded sample.

    trim_search.py            run under signoff, which sets SIGNOFF_*
    trim_search.py --refit FOLDER
"""

import json
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import characterize  # noqa: E402
import essmir_model as model  # noqa: E402
import model_bench  # noqa: E402

ROOT = characterize.ROOT
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUTS = 8
BANK_OUTPUTS = {"sink": range(0, 4), "source": range(4, 8)}
LAST_CODE = model.CODES - 1

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# The first dwell brings the macro up from a supply ramp and charges the trim
# lines, and every later dwell follows a code step of every output at once.
# The step from 0 to 31 turns on 124 cells of a trim line fed by one scaler
# unit, which then takes about 40 us to recover (design note 32).
RAMP         = 10e-6
FIRST_DWELL  = 80e-6
WIDE_DWELL   = 40e-6
NARROW_DWELL = 30e-6
EDGE         = 0.1e-6
SETTLE_GAP   = 5e-6

# Two readings SETTLE_GAP apart must agree within a twentieth of a step, which
# is about 0.22% of the output.
SETTLE_STEPS = 0.05
STEP_SHARE   = 0.0022

# The second pass must see the same draw as the first at mid-scale.
SAME_DRAW    = 1e-5


class SearchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Code picking
# ------------------------------------------------------------------------------
def estimate_code(target, low, middle, high):
    """Code that brings an output to target, interpolated from its readings
    at codes 0, 16 and 31 and held to the span."""
    for value in (target, low, middle, high):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"reading {value!r} is not a number")
    if not low < middle < high:
        raise SearchError(f"readings {low:.6g}, {middle:.6g}, {high:.6g} do not rise with the code")
    if target < middle:
        code = model.MID_SCALE + (target - middle) / ((middle - low) / model.MID_SCALE)
    else:
        code = model.MID_SCALE + (target - middle) / ((high - middle) / (LAST_CODE - model.MID_SCALE))
    return int(min(max(round(code), 0), LAST_CODE))


def trial_codes(code):
    """The code and both its neighbours, held to the span."""
    return [min(max(code + step, 0), LAST_CODE) for step in (-1, 0, 1)]


def best_trial(target, codes, readings):
    """Code and reading of the trial nearest target; the lower code wins a tie."""
    if len(codes) != len(readings) or not codes:
        raise SearchError("trials and readings differ in number")
    for value in readings:
        if not math.isfinite(value):
            raise SearchError(f"reading {value!r} is not a number")
    order = sorted(zip(codes, readings), key=lambda pair: (abs(pair[1] - target), pair[0]))
    return order[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def spread_pct(currents):
    """100 (I_first - I_last)/mean, as the mismatch bench prints it."""
    if len(currents) < 2 or not all(math.isfinite(value) and value > 0 for value in currents):
        raise SearchError(f"bank currents {currents!r} are not all positive")
    return 100 * (currents[0] - currents[-1]) / (sum(currents) / len(currents))


def out_of_span(codes, currents, targets, steps):
    """Outputs whose best code is at an end of the span and still more than
    half a step from the bank mean."""
    if not len(codes) == len(currents) == len(targets) == len(steps):
        raise SearchError("codes, currents, targets and steps differ in number")
    count = 0
    for code, current, target, step in zip(codes, currents, targets, steps):
        if not 0 <= code <= LAST_CODE or not step > 0:
            raise SearchError(f"code {code} or step {step} out of range")
        if code in (0, LAST_CODE) and abs(current - target) > step / 2:
            count += 1
    return count


def mean_step(low, high, middle):
    """Mean step of an output, in parts of its mid-scale current."""
    return (high - low) / LAST_CODE / middle


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def schedule_times(count, dwell):
    """End of each dwell, for 'count' dwells."""
    return [FIRST_DWELL + index * dwell for index in range(count)]


def bit_level(bank, code, bit):
    """Trim input level, 1 for VDD: sinks are active high, sources active low."""
    on = (code >> bit) & 1
    return on if bank == "sink" else 1 - on


def trim_drivers(schedule, dwell):
    """One PWL source a trim input, following the supply ramp and then each
    dwell's code. schedule: a list of eight codes a dwell."""
    lines = []
    ends = schedule_times(len(schedule), dwell)
    for output in range(OUTPUTS):
        bank = "sink" if output < 4 else "source"
        pin = "tsnk" if bank == "sink" else "tsrcb"
        for bit in range(model.BITS):
            levels = [bit_level(bank, codes[output], bit) for codes in schedule]
            points = ["0 0", f"{RAMP * 1e6:g}u {{{levels[0]}*vdd}}"]
            for end, before, after in zip(ends, levels, levels[1:]):
                points += [f"{end * 1e6:g}u {{{before}*vdd}}", f"{(end + EDGE) * 1e6:g}u {{{after}*vdd}}"]
            index = 5 * (output % 4) + bit
            lines.append(f"vtr{output}_{bit} tdrv{output}_{bit} 0 pwl({' '.join(points)})")
            lines.append(f"rtr{output}_{bit} tdrv{output}_{bit} {pin}{index} 1k")
    return lines


def reading_names(dwells):
    return [f"i{output}_{dwell}{late}" for dwell in range(dwells) for output in range(OUTPUTS) for late in "ab"]


def search_deck(corner, title, schedule, dwell):
    """Whole macro on code 01 with outputs at mid-rail, stepping the trim codes
    through 'schedule'; every output is read twice at the end of each dwell.
    A measure prints its own line with seven digits, and one that fails prints
    none, so the figure is missing rather than stale."""
    lines = [characterize.prologue(title, corner).rstrip("\n")]
    header = pathlib.Path(corner["header"]).read_text()
    if "sg13g2_stdcell" not in header:
        lines.append(f".include \"{pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / STDCELL}\"")
    lines += [f".include \"{ROOT}/spice/essmir_core.spice\"",
              f".include \"{ROOT}/spice/vtoi.spice\"",
              f".include \"{ROOT}/build/logic/range_decoder.spice\"",
              "",
              "* reference, range pins and supply",
              "vsrc  vsrc 0 0.2",
              "rsrc  vsrc vref 10k",
              "csrc  vref 0 1p",
              "rrng0 rng0s rng0 1k",
              "rrng1 rng1s rng1 1k",
              f"vdd   vdd  0 pwl(0 0 {RAMP * 1e6:g}u {{vdd}})",
              f"vrng0 rng0s 0 pwl(0 0 {RAMP * 1e6:g}u {{vdd}})",
              "vrng1 rng1s 0 0",
              f"vmid  mid  0 pwl(0 0 {RAMP * 1e6:g}u {{vdd/2}})",
              f".include \"{ROOT}/benches/outputs_mid.inc\"",
              "",
              "* trim codes, one dwell each"]
    lines += trim_drivers(schedule, dwell)
    lines += ["",
              "xdut vdd 0 vref rng0 rng1 snk0 snk1 snk2 snk3 src0 src1 src2 src3",
              "+ " + " ".join(f"tsnk{index}" for index in range(20)),
              "+ " + " ".join(f"tsrcb{index}" for index in range(20)) + " essmir_core"]

    ammeters = [f"vsnk{index}" for index in range(4)] + [f"vsrc{index}" for index in range(4)]
    ends = schedule_times(len(schedule), dwell)
    control = [".control",
               "save " + " ".join(f"i({name})" for name in ammeters),
               # 0.2 us steps: with 0.5 us one seeded start-up at tt stopped on a
               # timestep too small (design note 46)
               f"tran 0.2u {ends[-1] * 1e6:g}u 0 0.2u"]
    for index, end in enumerate(ends):
        for output, name in enumerate(ammeters):
            for late, time in (("a", end - SETTLE_GAP), ("b", end)):
                figure = f"i{output}_{index}{late}"
                control.append(f"meas tran {figure} find i({name}) at={time * 1e6:g}u")
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""]), reading_names(len(schedule))


def dwell_readings(figures, dwells):
    """Current magnitude of every output at the end of each dwell, once it has
    settled: dwell -> list of eight."""
    readings = []
    for dwell in range(dwells):
        row = []
        for output in range(OUTPUTS):
            try:
                early = abs(figures[f"i{output}_{dwell}a"])
                late = abs(figures[f"i{output}_{dwell}b"])
            except KeyError as error:
                raise SearchError(f"no reading {error}") from None
            if not (math.isfinite(late) and late > 0):
                raise SearchError(f"output {output} reads no current in dwell {dwell}")
            if abs(late - early) > SETTLE_STEPS * STEP_SHARE * late:
                raise SearchError(f"output {output} still moves at the end of dwell {dwell}")
            row.append(late)
        readings.append(row)
    return readings


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def first_pass(readings):
    """Targets, steps and estimated codes from the dwells at 16, 0 and 31."""
    middle, low, high = readings
    targets, steps, codes = [], [], []
    for output in range(OUTPUTS):
        bank = "sink" if output < 4 else "source"
        target = sum(middle[index] for index in BANK_OUTPUTS[bank]) / 4
        targets.append(target)
        steps.append((high[output] - low[output]) / LAST_CODE)
        codes.append(estimate_code(target, low[output], middle[output], high[output]))
    return targets, steps, codes


def second_pass(targets, codes, readings):
    """Best code and reading of every output over its three trials."""
    trials = [trial_codes(code) for code in codes]
    best = [best_trial(targets[output], trials[output], [row[output] for row in readings])
            for output in range(OUTPUTS)]
    return [code for code, _ in best], [current for _, current in best]


def run(corner, folder, simulate=True):
    first_schedule = [[16] * OUTPUTS, [0] * OUTPUTS, [LAST_CODE] * OUTPUTS]
    text, names = search_deck(corner, "Essmir trim search, codes 16, 0 and 31", first_schedule,
                               WIDE_DWELL)
    log = characterize.stage(folder, "trim_first", text, (), simulate)
    first = dwell_readings(characterize.read_figures(log, names), len(first_schedule))
    targets, steps, estimates = first_pass(first)

    # the second pass starts at 16 again to prove that it sees the same draw
    trials = [trial_codes(code) for code in estimates]
    second_schedule = [[16] * OUTPUTS] + [[trials[output][index] for output in range(OUTPUTS)] for index in range(3)]
    text, names = search_deck(corner, "Essmir trim search, chosen codes and neighbours",
                               second_schedule, NARROW_DWELL)
    log = characterize.stage(folder, "trim_second", text, (), simulate)
    second = dwell_readings(characterize.read_figures(log, names), len(second_schedule))
    for output in range(OUTPUTS):
        if abs(second[0][output] - first[0][output]) > SAME_DRAW * first[0][output]:
            raise SearchError(f"output {output} differs at mid-scale between the two passes")
    codes, currents = second_pass(targets, estimates, second[1:])

    figures = {}
    for bank, outputs in BANK_OUTPUTS.items():
        figures[f"{bank}_pct"] = spread_pct([currents[index] for index in outputs])
        figures[f"{bank}_untrimmed_pct"] = spread_pct([first[0][index] for index in outputs])
        figures[f"{bank}_lsb_pct"] = 100 * sum(mean_step(first[1][index], first[2][index], first[0][index])
                                               for index in outputs) / 4
    figures["out_of_span"] = out_of_span(codes, currents, targets, steps)
    for output, code in enumerate(codes):
        figures[f"code{output}"] = code
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def corner_from_environment():
    """The model bench's corner with the sample's seed beside it."""
    corner = model_bench.corner_from_environment()
    try:
        corner["seed"] = os.environ["SIGNOFF_SEED"]
    except KeyError as error:
        raise SearchError(f"signoff environment incomplete: {error}") from None
    return corner


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        # --refit FOLDER reads again the runs that an earlier search left there
        if argv[:1] == ["--refit"] and len(argv) == 2:
            folder = pathlib.Path(argv[1])
            corner = json.loads((folder / "corner.json").read_text())
            simulate = False
        elif not argv:
            corner = corner_from_environment()
            folder = pathlib.Path(corner["folder"])
            (folder / "corner.json").write_text(json.dumps(corner, indent=1))
            characterize.write_spiceinit(folder)
            simulate = True
        else:
            print("usage: trim_search.py [--refit FOLDER]", file=sys.stderr)
            return 2
        figures = run(corner, folder, simulate)
    except (OSError, json.JSONDecodeError, KeyError, characterize.SimulationError, SearchError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
