#!/usr/bin/env python3
# ==============================================================================
# model_bench.py                Error model against the transistors, one corner
# ==============================================================================
"""Command bench of the error model.

At the corner that signoff sets, it characterises the blocks, predicts each
output's current against pin voltage, runs the same compliance sweeps on the
whole macro, and prints both with their largest difference. Figures go to
stdout as "name = number"; any failed simulation or fit exits 1.
"""

import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import characterize  # noqa: E402
import essmir_model as model  # noqa: E402
import figures  # noqa: E402

ROOT = characterize.ROOT
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ------------------------------------------------------------------------------
# Compliance sweeps of the macro
# ------------------------------------------------------------------------------
SWEEPS = {"25u": ("hi", "compliance_25u.sp"), "250n": ("lo", "compliance_250n.sp")}

# The sweeps are transient ramps, and each takes the time steps its own circuit
# needs, so their points differ; the curves are compared on one grid of 2 mV
# over the ramp's span.
DISTANCE = np.linspace(0.02, 0.8, 391)


def sweep_deck(corner, deck):
    """The compliance deck with the corner's header and cells in front of it."""
    body = (ROOT / "benches" / deck).read_text().splitlines()
    text = characterize.prologue(body[0], corner)
    header = pathlib.Path(corner["header"]).read_text()
    if "sg13g2_stdcell" not in header:
        stdcell = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL
        text += f".include \"{stdcell}\"\n"
    return text + "\n".join(body[1:]) + "\n"


def on_grid(distance, wave):
    """A curve read at its own sweep points, taken onto the common grid."""
    if distance[0] > DISTANCE[0] + 1e-6 or distance[-1] < DISTANCE[-1] - 1e-6:
        raise figures.FigureError(f"the sweep spans {distance[0]:.3f} to {distance[-1]:.3f} V, "
                                  f"short of {DISTANCE[0]:.3f} to {DISTANCE[-1]:.3f} V")
    return np.interp(DISTANCE, distance, wave)


def run_sweeps(corner, folder):
    """Both compliance decks side by side, each in a folder of its own since
    both write compliance.txt; each curve then goes to compliance_LABEL.txt."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWEEPS)) as pool:
        futures = {}
        for label, (_, deck) in SWEEPS.items():
            side = characterize.side_folder(folder, f"sweep_{label}")
            futures[label] = (side, pool.submit(characterize.run_deck, side, f"sweep_{label}",
                                                 sweep_deck(corner, deck), ("compliance.txt",)))
        concurrent.futures.wait([future for _, future in futures.values()])
    for label, (side, future) in futures.items():
        future.result()
        (side / "compliance.txt").replace(folder / f"compliance_{label}.txt")


def transistor_compliance(folder):
    """Compliance of each bank from the curves that run_sweeps left in folder."""
    results, curves = {}, {}
    for label in SWEEPS:
        path = folder / f"compliance_{label}.txt"
        try:
            distance, waves = figures.read_wrdata(path, figures.OUTPUTS + ["supply"])
            middle = float(np.median(waves["supply"])) / 2
            for bank in model.BANKS:
                names = [name for name in figures.OUTPUTS if name.startswith(bank)]
                values = [figures.compliance(distance, figures.SIGNS[n] * waves[n], middle) for n in names]
                results[f"{bank}_{label}"] = max(values) * 1e3
                mean = np.mean([figures.SIGNS[n] * waves[n] for n in names], axis=0)
                curves[f"{bank}_{label}"] = on_grid(distance, mean)
        except figures.FigureError as error:
            raise characterize.SimulationError(str(error)) from None
    return DISTANCE, middle, results, curves


# ------------------------------------------------------------------------------
# Model predictions
# ------------------------------------------------------------------------------
def model_compliance(params, distance, middle):
    results, curves, biases = {}, {}, {}
    for label, (range_name, _) in SWEEPS.items():
        for bank in model.BANKS:
            current, bias = model.output_curve(params, bank, range_name, distance)
            try:
                results[f"{bank}_{label}"] = figures.compliance(distance, current, middle) * 1e3
            except figures.FigureError as error:
                raise model.ModelError(f"model {bank} {label}: {error}") from None
            curves[f"{bank}_{label}"] = current
            biases[f"{bank}_{label}"] = bias
    return results, curves, biases


OUTPUTS_PER_BANK = 4


def trim_prediction(params, bank, range_name):
    """Step, its spread and the trimmed spread of one bank on one range, in % of Iu."""
    step = model.trim_step(params, bank, range_name)
    replica = params["trim"][bank][range_name]["replica"]
    cell_sigma = model.trim_cell_sigma(params, bank, range_name)
    feed_sigma = model.feed_leg_sigma(params, bank, range_name)
    output_sigma = model.output_sigma(params, bank, range_name)
    fixed_sigma = model.output_sigma(params, bank, range_name, code=0)
    spread = model.trimmed_spread(step["lsb"], cell_sigma, fixed_sigma, replica, OUTPUTS_PER_BANK,
                                  feed_sigma=feed_sigma)
    levels = step["levels"]
    # the step's spread is that of the bank's mean step, as the trim search prints it
    spread_of_step = model.step_sigma(cell_sigma, output_sigma, replica, feed_sigma, OUTPUTS_PER_BANK)
    return {
        "lsb_pct": 100 * step["lsb"],
        "lsb_sigma_pct": 100 * step["lsb"] * spread_of_step,
        "dnl_sigma_lsb": model.midscale_dnl_sigma(cell_sigma),
        "code0_pct": 100 * (levels[0] / levels[model.MID_SCALE] - 1),
        "code31_pct": 100 * (levels[-1] / levels[model.MID_SCALE] - 1),
        "trimmed_sigma_pct": 100 * spread["pair_sigma"],
        "out_of_span_pct": 100 * model.out_of_span_share(step["lsb"], output_sigma, OUTPUTS_PER_BANK),
    }


def write_curves(path, distance, transistor, predicted):
    names = sorted(predicted)
    columns = [distance] + [transistor[name] for name in names] + [predicted[name] for name in names]
    header = "distance " + " ".join(f"transistor_{n}" for n in names) + " " + " ".join(f"model_{n}" for n in names)
    np.savetxt(path, np.column_stack(columns), header=header)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"],
                "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"],
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]),
                "folder": os.environ["SIGNOFF_DIR"]}
    except (KeyError, ValueError) as error:
        raise characterize.SimulationError(f"signoff environment incomplete: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        # --refit FOLDER fits again from the runs that an earlier bench left there
        if argv[:1] == ["--refit"] and len(argv) == 2:
            folder = pathlib.Path(argv[1])
            corner = json.loads((folder / "corner.json").read_text())
            simulate = False
        elif not argv:
            corner = corner_from_environment()
            folder = pathlib.Path(corner["folder"])
            (folder / "corner.json").write_text(json.dumps(corner, indent=1))
            simulate = True
        else:
            print("usage: model_bench.py [--refit FOLDER]", file=sys.stderr)
            return 2

        # the compliance sweeps of the whole macro need no fitted parameter, so
        # they run beside the characterisation
        ranges = tuple(sorted({range_name for range_name, _ in SWEEPS.values()}))
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            sweeps = pool.submit(run_sweeps, corner, folder) if simulate else None
            try:
                params = characterize.characterize(corner, folder, simulate, booster_ranges=ranges)
            finally:
                if sweeps is not None:
                    concurrent.futures.wait([sweeps])
            if sweeps is not None:
                sweeps.result()
        (folder / "params.json").write_text(json.dumps(params, indent=1))
        params = model.load_params(folder / "params.json")

        distance, middle, transistor, transistor_curves = transistor_compliance(folder)
        predicted, predicted_curves, biases = model_compliance(params, distance, middle)
        delta = model.compliance_delta(predicted, transistor)
        write_curves(folder / "model_iv.txt", distance, transistor_curves, predicted_curves)

        sigma = {bank: model.output_pair_sigma(params, bank, "mid") * 100 for bank in model.BANKS}
        trims = {bank: trim_prediction(params, bank, "mid") for bank in model.BANKS}
        noise = {bank: model.output_noise_density(params["noise"][bank], model.DESIGN[bank]["mid"]["k"]) ** 0.5
                 for bank in model.BANKS}
    except (OSError, json.JSONDecodeError, characterize.SimulationError, model.ModelError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"compliance_delta_mv = {delta:.4g}")
    for name in sorted(predicted):
        print(f"model_{name}_mv = {predicted[name]:.4g}")
        print(f"transistor_{name}_mv = {transistor[name]:.4g}")
    ut = model.thermal_voltage(params["temp"])
    for name in sorted(biases):
        print(f"model_{name}_middle_ut = {biases[name]['middle'] / ut:.4g}")
    for bank in model.BANKS:
        for range_name, booster in sorted(params["boosters"][bank].items()):
            name = f"booster_{bank}_{range_name}"
            print(f"{name}_gain = {booster['gain']:.4g}")
            print(f"{name}_offset_mv = {booster['offset'] * 1e3:.4g}")
            print(f"{name}_ceiling_v = {booster['ceiling']:.4g}")
            print(f"{name}_reference_ut = {booster['reference'] / ut:.4g}")
    print(f"model_sink_sigma_pct = {sigma['sink']:.4g}")
    print(f"model_source_sigma_pct = {sigma['source']:.4g}")
    for bank in model.BANKS:
        for name, value in trims[bank].items():
            print(f"model_{bank}_{name} = {value:.4g}")
    inside = np.prod([(1 - trims[bank]["out_of_span_pct"] / 100) ** OUTPUTS_PER_BANK for bank in model.BANKS])
    print(f"model_out_of_span_pct = {100 * (1 - inside):.3g}")
    print("note: output noise below is an estimate from .noise of the unit devices, 2.5 uA range, 1 kHz")
    print(f"model_sink_noise_pa_rthz = {noise['sink'] * 1e12:.4g}")
    print(f"model_source_noise_pa_rthz = {noise['source'] * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
