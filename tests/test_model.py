# ==============================================================================
# test_model.py                 Known answers for the EKV error model
# ==============================================================================
import copy
import json
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterize  # noqa: E402
import essmir_model as model  # noqa: E402
import figures  # noqa: E402

UT = model.thermal_voltage(27.0)


def device(ratio=1.0, specific=1e-6, kappa=0.75, threshold=0.3, early=1e9, knee=1.0):
    return {"ratio": ratio, "specific_current": specific, "kappa": kappa, "threshold": threshold,
            "early_voltage": early, "clm_voltage": knee}


# ------------------------------------------------------------------------------
# EKV device
# ------------------------------------------------------------------------------
def test_interpolation_and_its_inverse():
    for ic in (1e-4, 0.1, 1.0, 100.0):
        assert model.interpolation(model.inverse_interpolation(ic)) == pytest.approx(ic, rel=1e-9)
    # weak inversion is exponential, strong inversion square law
    assert model.interpolation(-20) == pytest.approx(math.exp(-20), rel=1e-4)
    assert model.interpolation(40) == pytest.approx(400, rel=1e-3)


def test_forward_over_reverse_saturated_device():
    # weak inversion, VDS = 6 UT: IF/IR = e^6
    unit = device()
    pinch = -20 * UT
    ratio = model.forward_current(unit, pinch, 0.0, UT) / model.reverse_current(unit, pinch, 6 * UT, UT)
    assert ratio == pytest.approx(math.exp(6), rel=1e-3)


def test_forward_over_reverse_triode_device():
    unit = device()
    pinch = 0.2
    assert model.forward_current(unit, pinch, 0.05, UT) == pytest.approx(
        model.reverse_current(unit, pinch, 0.05, UT), rel=1e-12)
    ratio = model.forward_current(unit, -20 * UT, 0.0, UT) / model.reverse_current(unit, -20 * UT, 0.5 * UT, UT)
    assert ratio == pytest.approx(math.exp(0.5), rel=1e-3)
    assert model.drain_current(unit, pinch, 0.05, 0.05, UT) == 0.0


def test_drain_current_sign_follows_drain():
    unit = device()
    assert model.drain_current(unit, 0.2, 0.0, 0.3, UT) > 0
    assert model.drain_current(unit, 0.2, 0.3, 0.0, UT) < 0


def test_saturation_voltage_at_ic_1_and_100():
    for ic in (1.0, 100.0):
        for ratio in (25.0, 100.0):
            vdssat = model.saturation_voltage(ic, ratio, UT)
            unit = device()
            pinch = model.pinch_off_for_forward_current(unit, ic * 1e-6, 0.0, UT)
            forward = model.forward_current(unit, pinch, 0.0, UT)
            reverse = model.reverse_current(unit, pinch, vdssat, UT)
            assert forward / reverse == pytest.approx(ratio, rel=1e-6)
    # the limits of the slides: UT log A in weak inversion, (1 - 1/sqrt(A)) VP in strong
    assert model.saturation_voltage(1e-4, 100.0, UT) == pytest.approx(UT * math.log(100), rel=0.01)
    strong = model.saturation_voltage(1e4, 100.0, UT)
    assert strong == pytest.approx(0.9 * UT * model.inverse_interpolation(1e4), rel=0.01)


def test_length_modulation():
    unit = device(early=2.0, knee=1e6)
    assert model.length_modulation(unit, 0.5) == pytest.approx(1.25, rel=1e-5)
    # conductance 1/VA at the origin, falling past V1
    bent = device(early=2.0, knee=0.1)
    slope_low = (model.length_modulation(bent, 1e-4) - 1) / 1e-4
    slope_high = model.length_modulation(bent, 0.5001) - model.length_modulation(bent, 0.5)
    assert slope_low == pytest.approx(0.5, rel=1e-3)
    assert slope_high / 1e-4 < 0.2


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------
def test_generator_ratio():
    assert model.generator_ratio(6, 3) == 25
    assert model.generator_ratio(8, 3) == 33


def test_generator_middle_node_weak_inversion():
    # feeds I1 and 3 I1 in weak inversion: V = UT log(1 + m(1 + n))
    unit = device(specific=1e-3)
    for m in (6, 8):
        bias = model.generator_middle_node(unit, m, 1e-9, 3e-9, UT)
        assert bias["middle"] == pytest.approx(UT * math.log(model.generator_ratio(m, 3)), rel=1e-3)
        assert bias["forward"] / bias["reverse"] == pytest.approx(model.generator_ratio(m, 3), rel=1e-6)


def test_generator_middle_node_rises_with_m():
    unit = device(specific=1e-6, early=3.0, knee=0.2)
    six = model.generator_middle_node(unit, 6, 1e-6, 3e-6, UT)["middle"]
    sixty = model.generator_middle_node(unit, 60, 1e-6, 3e-6, UT)["middle"]
    assert sixty > six + UT


# ------------------------------------------------------------------------------
# Stack and compliance
# ------------------------------------------------------------------------------
def test_ideal_cascode_compliance_is_ut_log_100():
    # weak-inversion stack with no drain conductance: I = I_inf (1 - e^(-Vpin/UT)),
    # so the current leaves the 1% band at UT log 100 whatever the sizes
    distance = np.arange(0.002, 0.6, 1e-4)
    for bottom_ratio, cascode_ratio in ((1.0, 4.0), (4.0, 1.0)):
        bottom = device(ratio=bottom_ratio, specific=1e-6)
        cascode = device(ratio=cascode_ratio, specific=1e-6)
        current = [model.stack_current(pin, bottom, cascode, -22 * UT, -20 * UT, UT) for pin in distance]
        found = figures.compliance(distance, np.array(current), 0.55)
        assert found == pytest.approx(UT * math.log(100), abs=2e-4)


def linear_booster(gain=300.0, offset=0.0, ceiling=0.9, balance=0.55, reference=0.1, pins=(0.6,)):
    """Tabulated booster of known gain, offset and ceiling, the same at every pin level."""
    inputs = np.arange(-reference, 0.03, 1e-5)
    gate = np.clip(balance + gain * (offset - inputs), 0.0, ceiling)
    return {"gain": gain, "offset": offset, "ceiling": ceiling, "gate_at_balance": balance,
            "reference": reference, "pins": list(pins), "input": inputs.tolist(),
            "gate": [gate.tolist() for _ in pins]}


def test_booster_holds_middle_node_until_its_ceiling():
    bottom = device(ratio=4.0, specific=1e-6, kappa=0.75, threshold=0.3, early=3.0, knee=1.0)
    cascode = device(ratio=16.0, specific=1e-6, kappa=0.75, threshold=0.3, early=3.0, knee=1.0)
    booster = linear_booster()
    reference = 0.1
    gate = 0.02
    high = model.stack_current(0.6, bottom, cascode, gate, 0.0, UT, booster=booster, reference=reference)
    mid = model.stack_current(0.3, bottom, cascode, gate, 0.0, UT, booster=booster, reference=reference)
    low = model.stack_current(0.04, bottom, cascode, gate, 0.0, UT, booster=booster, reference=reference)
    assert mid == pytest.approx(high, rel=2e-3)
    assert low < 0.9 * high
    # a lower ceiling gives up sooner
    capped = linear_booster(ceiling=0.45)
    assert model.stack_current(0.1, bottom, cascode, gate, 0.0, UT, booster=capped, reference=reference) < \
        0.985 * model.stack_current(0.1, bottom, cascode, gate, 0.0, UT, booster=booster, reference=reference)


def test_booster_middle_node_sits_at_reference_plus_offset():
    bottom = device(ratio=4.0, specific=1e-6, early=3.0, knee=1.0)
    cascode = device(ratio=16.0, specific=1e-6, early=3.0, knee=1.0)
    gate = 0.02
    plain = model.stack_current(0.6, bottom, cascode, gate, 0.0, UT, booster=linear_booster(gain=1e4),
                                reference=0.1)
    shifted = model.stack_current(0.6, bottom, cascode, gate, 0.0, UT,
                                  booster=linear_booster(gain=1e4, offset=0.01), reference=0.1)
    # the same bottom device with its drain held 10 mV higher
    assert plain == pytest.approx(float(model.drain_current(bottom, gate, 0.0, 0.1, UT)), rel=1e-3)
    assert shifted == pytest.approx(float(model.drain_current(bottom, gate, 0.0, 0.11, UT)), rel=1e-3)


def test_booster_output_gain_and_clip():
    booster = linear_booster(gain=100.0, offset=0.002, ceiling=1.0, balance=0.5)
    transfer = model.booster_transfer(booster, 0.6)
    assert model.booster_output(0.102, 0.1, booster, transfer) == pytest.approx(0.5)
    assert model.booster_output(0.101, 0.1, booster, transfer) == pytest.approx(0.6)
    assert model.booster_output(0.0, 0.1, booster, transfer) == 1.0
    assert model.booster_output(0.2, 0.1, booster, transfer) == 0.0


def test_booster_transfer_between_pin_levels():
    booster = linear_booster(pins=(0.2, 0.4))
    booster["gate"][0] = [0.2] * len(booster["input"])
    booster["gate"][1] = [0.6] * len(booster["input"])
    assert model.booster_transfer(booster, 0.25)[0] == pytest.approx(0.3)
    assert model.booster_transfer(booster, 0.35)[0] == pytest.approx(0.5)
    # held at the nearest level outside the swept pins
    assert model.booster_transfer(booster, 0.1)[0] == pytest.approx(0.2)
    assert model.booster_transfer(booster, 0.6)[0] == pytest.approx(0.6)


def test_segment_booster_selection():
    regulated = params()
    assert model.segment_booster(regulated, "sink", "hi") is regulated["boosters"]["sink"]["hi"]
    plain = copy.deepcopy(regulated)
    plain["regulated"]["source"] = False
    assert model.segment_booster(plain, "source", "hi") is None
    missing = copy.deepcopy(regulated)
    del missing["boosters"]["sink"]["lo"]
    with pytest.raises(model.ModelError):
        model.segment_booster(missing, "sink", "lo")


def test_regulated_sink_knee_below_plain_cascode():
    regulated = params()
    plain = copy.deepcopy(regulated)
    plain["regulated"]["sink"] = False
    distance = np.arange(0.02, 0.8, 2.5e-3)
    knees = {}
    for name, values in (("regulated", regulated), ("plain", plain)):
        current, _ = model.output_curve(values, "sink", "hi", distance)
        knees[name] = figures.compliance(distance, current, 0.6)
    assert knees["regulated"] < knees["plain"]


def test_compliance_delta_both_orders_and_signs():
    low = {"sink_25u": 100.0, "source_25u": 200.0}
    high = {"sink_25u": 130.0, "source_25u": 190.0}
    assert model.compliance_delta(low, high) == pytest.approx(30.0)
    assert model.compliance_delta(high, low) == pytest.approx(30.0)
    swapped = {"source_25u": 200.0, "sink_25u": 100.0}
    assert model.compliance_delta(swapped, high) == pytest.approx(30.0)
    with pytest.raises(model.ModelError):
        model.compliance_delta(low, {"sink_25u": 1.0})


# ------------------------------------------------------------------------------
# Mismatch and noise
# ------------------------------------------------------------------------------
def test_mismatch_sigma_weak_inversion():
    # gm/I = kappa/UT in weak inversion, Pelgrom over 100 um2
    unit = device(kappa=0.8)
    coefficients = {"threshold": 0.004, "mobility": 0.005}
    sigma = model.current_mismatch_sigma(unit, -20 * UT, 100e-12, coefficients, UT)
    expected = math.hypot(0.8 / UT * 0.0004, 0.0005)
    assert sigma == pytest.approx(expected, rel=1e-3)
    assert model.transconductance_over_current(unit, 40 * UT, UT) == pytest.approx(
        2 * 0.8 / (40 * UT), rel=0.02)


def test_output_noise_density():
    assert model.output_noise_density(1.0, 4) == 20.0
    assert model.output_noise_density(2.0, 1) == 4.0


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def params():
    unit = device(ratio=1.0, specific=5e-7, early=3.0, knee=0.3)
    return {
        "temp": 27.0, "vdd": 1.2, "corner": "tt",
        "devices": {bank: {name: {"bottom": dict(unit), "cascode": dict(unit)} for name in model.RANGES}
                    for bank in model.BANKS},
        "feeds": {bank: {name: {"m1": 1e-6, "cascode": 3e-6} for name in model.RANGES} for bank in model.BANKS},
        "regulated": {"sink": True, "source": True},
        "boosters": {bank: {name: linear_booster(offset=0.001, ceiling=1.2, balance=0.5, pins=(0.2, 0.6))
                            for name in ("hi", "lo")} for bank in model.BANKS},
        "mismatch": {"nmos": {"threshold": 0.0039, "mobility": 0.005},
                     "pmos": {"threshold": 0.0022, "mobility": 0.0033}},
        "idle": {"distance": list(np.linspace(0, 1.2, 20)), "sink": [1e-12] * 20, "source": [2e-12] * 20},
        "noise": {"sink": 1e-24, "source": 1e-24},
    }


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params()))
    loaded = model.load_params(path)
    for bank in model.BANKS:
        current, bias = model.output_curve(loaded, bank, "lo", np.array([0.3, 0.6]))
        assert current[1] > current[0] > 0
        assert bias["middle"] > 0
    # no booster was characterised on the 2.5 uA range
    with pytest.raises(model.ModelError):
        model.output_curve(loaded, "sink", "mid", np.array([0.3, 0.6]))


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "none.json")


def test_params_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params())[:-40])
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("damage", [
    "missing_device_key", "string_value", "nan_value", "no_booster", "short_idle", "regulated_unset",
    "regulated_string", "regulated_without_booster", "unknown_booster_range", "short_transfer",
    "transfers_for_pins", "pins_falling", "booster_without_gain"])
def test_params_damaged_set_fails(tmp_path, damage):
    broken = copy.deepcopy(params())
    if damage == "missing_device_key":
        del broken["devices"]["source"]["lo"]["cascode"]["early_voltage"]
    elif damage == "string_value":
        broken["feeds"]["sink"]["hi"]["m1"] = "1e-6"
    elif damage == "nan_value":
        broken["devices"]["sink"]["mid"]["bottom"]["kappa"] = float("nan")
    elif damage == "no_booster":
        del broken["boosters"]
    elif damage == "short_idle":
        broken["idle"]["sink"] = broken["idle"]["sink"][:5]
    elif damage == "regulated_unset":
        del broken["regulated"]["source"]
    elif damage == "regulated_string":
        broken["regulated"]["sink"] = "yes"
    elif damage == "regulated_without_booster":
        broken["boosters"]["source"] = {}
    elif damage == "unknown_booster_range":
        broken["boosters"]["sink"]["top"] = broken["boosters"]["sink"]["hi"]
    elif damage == "short_transfer":
        broken["boosters"]["sink"]["hi"]["gate"][1] = broken["boosters"]["sink"]["hi"]["gate"][1][:-3]
    elif damage == "transfers_for_pins":
        broken["boosters"]["source"]["lo"]["pins"] = [0.2, 0.4, 0.6]
    elif damage == "pins_falling":
        broken["boosters"]["sink"]["lo"]["pins"] = [0.6, 0.2]
    else:
        broken["boosters"]["sink"]["hi"]["gain"] = 0.5
    path = tmp_path / "params.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(model.ModelError):
        model.load_params(path)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_drain_fit_recovers_known_device():
    truth = device(ratio=2.0, specific=4e-7, early=2.5, knee=0.15)
    vds = np.arange(0.0, 0.6 + 1e-9, 2e-3)
    pinch = model.pinch_off_for_forward_current(truth, 2e-6, 0.0, UT)
    current = model.drain_current(truth, pinch, 0.0, vds, UT)
    fit = characterize.fit_drain_sweep(vds, current, 2.0, UT)
    assert fit["specific_current"] == pytest.approx(4e-7, rel=0.02)
    assert fit["early_voltage"] == pytest.approx(2.5, rel=0.05)
    assert fit["ic"] == pytest.approx(2e-6 / (2.0 * 4e-7), rel=0.02)
    # a PMOS sweep reads negative and must fit the same
    assert characterize.fit_drain_sweep(vds, -current, 2.0, UT)["ic"] == pytest.approx(fit["ic"], rel=1e-6)


def test_drain_fit_fails_without_current():
    vds = np.arange(0.0, 0.6, 2e-3)
    with pytest.raises(characterize.SimulationError):
        characterize.fit_drain_sweep(vds, np.zeros_like(vds), 1.0, UT)


def test_gate_fit_recovers_slope_and_threshold():
    truth = device(ratio=1.5, specific=6e-7, kappa=0.78, threshold=0.32, early=3.0, knee=0.3)
    vgs = np.arange(0.0, 1.0, 2e-3)
    source = 0.1
    current = model.drain_current(truth, model.pinch_off_voltage(truth, source + vgs), source, source + 0.5, UT)
    held = {key: truth[key] for key in ("ratio", "specific_current", "early_voltage", "clm_voltage")}
    fit = characterize.fit_gate_sweep(vgs, current, source, held, UT, (1e-8, 1e-5))
    assert fit["kappa"] == pytest.approx(0.78, rel=1e-3)
    assert fit["threshold"] == pytest.approx(0.32, abs=1e-3)


def test_booster_fit_recovers_offset_and_gain():
    params_set = params()
    cascode = params_set["devices"]["sink"]["hi"]["cascode"]
    design = model.DESIGN["sink"]["hi"]
    feeds = params_set["feeds"]["sink"]["hi"]
    current = design["k"] * (feeds["m1"] + feeds["cascode"])
    reference, offset, gain = 0.12, 0.0015, 250.0
    pinch = model.pinch_off_for_forward_current(model.units(cascode, design["c"]), current, reference + offset, UT)
    balance = cascode["threshold"] + pinch / cascode["kappa"]
    sweep = np.arange(0.0, 0.15, 2e-5)
    output = np.clip(balance + gain * (reference + offset - sweep), 0.0, 1.2)
    fit = characterize.fit_booster(params_set, "sink", "hi", sweep, output, reference, UT)
    assert fit["offset"] == pytest.approx(offset, abs=2e-5)
    assert fit["gain"] == pytest.approx(gain, rel=0.02)
    assert fit["ceiling"] == pytest.approx(1.2)
    # an output that never reaches the balance gate fails
    with pytest.raises(characterize.SimulationError):
        characterize.fit_booster(params_set, "sink", "hi", sweep, np.full_like(sweep, 0.05), reference, UT)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_read_figures_known_missing_and_garbled():
    log = "feed_sink_m1 = 1.5E-06\nfeed_sink_cascode   =  4.5e-06\n"
    assert characterize.read_figures(log, ["feed_sink_m1", "feed_sink_cascode"]) == {
        "feed_sink_m1": 1.5e-6, "feed_sink_cascode": 4.5e-6}
    with pytest.raises(characterize.SimulationError):
        characterize.read_figures(log, ["feed_sink_m1", "booster_reference"])
    with pytest.raises(characterize.SimulationError):
        characterize.read_figures("feed_sink_m1 = 1.5E-0x6\n", ["feed_sink_m1"])


def test_log_errors_recovered_operating_point():
    recovered = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                 "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert characterize.log_errors(recovered) == []
    # a failure after the recovery still counts, as does one never recovered
    assert characterize.log_errors(recovered + "Warning: source stepping failed\n")
    assert characterize.log_errors("Warning: source stepping failed\nNote: Transient op started\n")
    assert characterize.log_errors("Error: no such vector v(x)\nNote: Transient op finished successfully\n")
    assert characterize.log_errors("doAnalyses: TRAN:  Timestep too small\n")


def test_read_columns_garbled_fails(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(20.0), np.arange(20.0) * 2]))
    scale, (column,) = characterize.read_columns(good, 1)
    assert column[3] == 6.0
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(characterize.SimulationError):
        characterize.read_columns(bad, 1)
    with pytest.raises(characterize.SimulationError):
        characterize.read_columns(tmp_path / "none.txt", 1)
    with pytest.raises(characterize.SimulationError):
        characterize.read_columns(good, 2)


def test_mismatch_coefficients_from_kit():
    coefficients = characterize.mismatch_coefficients()
    assert coefficients["nmos"]["threshold"] == pytest.approx(0.0039)
    assert coefficients["pmos"]["mobility"] == pytest.approx(0.0033)


# ------------------------------------------------------------------------------
# Design table against the circuits
# ------------------------------------------------------------------------------
def devices_of(cell):
    found = {}
    for line in (ROOT / "xschem" / f"{cell}.cir").read_text().splitlines():
        match = re.match(r"(M\w+)\s.*\bw=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", line)
        if match:
            found[match.group(1)] = (float(match.group(2)) * 1e-6, float(match.group(3)) * 1e-6, int(match.group(4)))
    return found


@pytest.mark.parametrize("bank,generator,cell,prefix", [
    ("sink", "nbias_gen", "nsink_bank", "0"), ("source", "pbias_gen", "psrc_bank", "0")])
def test_design_table_matches_circuits(bank, generator, cell, prefix):
    gen = devices_of(generator)
    out = devices_of(cell)
    for range_name, suffix in (("hi", "H"), ("mid", "M"), ("lo", "L")):
        design = model.DESIGN[bank][range_name]
        width, length = design["bottom"]
        assert gen[f"M2{suffix}"][:2] == pytest.approx((width, length))
        assert gen[f"M1{suffix}"][2] == design["m"]
        assert gen[f"M1{suffix}"][0] == pytest.approx(design["m"] * width)
        bottom = out[f"MB{prefix}{suffix}"]
        assert bottom[2] == design["k"] and bottom[0] == pytest.approx(design["k"] * width)
        cascode = out[f"MC{prefix}{suffix}"]
        assert cascode[2] == design["c"]
        assert cascode[0] / design["c"] == pytest.approx(design["cascode"][0])
        assert cascode[1] == pytest.approx(design["cascode"][1])
        assert design["boosted"]


# ------------------------------------------------------------------------------
# Decks against the cells' ports
# ------------------------------------------------------------------------------
SOURCE_BOOST_PORTS = ("VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI"
                      " VX_LO VX_MID VX_HI PL PM PH VCL VCM VCH").split()
PSRC_BANK_PORTS = (["VDD", "VSS", "EN_LO", "EN_MID", "EN_HI", "VGP_LO", "VGP_MID", "VGP_HI"]
                   + [f"VC{name}{index}" for name in "LMH" for index in range(4)]
                   + [f"P{name}{index}" for name in "LMH" for index in range(4)]
                   + [f"ISRC{index}" for index in range(4)])


def ports_of(cell):
    return [line.split()[1] for line in (ROOT / "xschem" / f"{cell}.cir").read_text().splitlines()
            if line.startswith(".port")]


def instance(deck, name):
    """Nodes and cell of the first instance whose name starts with 'name'."""
    for line in deck.splitlines():
        if line.startswith(name):
            words = line.split()
            cell = next(word for word in reversed(words) if "=" not in word)
            return words[1:words.index(cell)], cell
    raise AssertionError(f"no {name} in the deck")


CORNER = {"name": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "temp": 27.0}


def test_bias_deck_ports():
    deck, reads, _ = characterize.bias_deck(CORNER, "lo")
    for name, cell in (("xscaler", "range_scaler"), ("xnbias", "nbias_gen"), ("xpbias", "pbias_gen")):
        nodes, found = instance(deck, name)
        assert found == cell and len(nodes) == len(ports_of(cell))
    assert {"sink_reference", "source_reference", "bias_line"} <= set(reads)


@pytest.mark.parametrize("bank", ["sink", "source"])
def test_booster_deck_ports_and_levels(bank):
    deck, outputs = characterize.booster_deck(CORNER, bank, "lo", 0.12, 0.95)
    nodes, cell = instance(deck, "xboost")
    ports = ports_of(cell)
    if bank == "source":
        assert ports == SOURCE_BOOST_PORTS
    assert len(nodes) == len(ports)
    wiring = dict(zip(ports, nodes))
    # the selected pair senses the swept node against the reference, the cascode gate comes back
    sense = wiring["NL" if bank == "sink" else "PL"]
    assert wiring["VCL"] == "vc_lo"
    assert f" sense {sense} 0" in deck
    reference = "0.12" if bank == "sink" else "{vdd-0.12}"
    assert f"vx_lo {wiring['VX_LO']} 0 {reference}" in deck
    load, _ = instance(deck, "xload")
    assert load[1] == "vc_lo" and load[2] == "sense"
    width, length = model.DESIGN[bank]["lo"]["cascode"]
    assert f"ng={model.DESIGN[bank]['lo']['c']}" in deck
    pins = characterize.booster_pins(CORNER["vdd"])
    assert pins[-1] == pytest.approx(0.6) and len(outputs) == 2 * len(pins)
    # the source booster's levels are below VDD
    sign = "-" if bank == "source" else ""
    assert f"alter vpin dc={sign}0.12" in deck


def test_idle_deck_ports():
    deck, _ = characterize.idle_deck(CORNER)
    nodes, cell = instance(deck, "xsinks")
    assert cell == "nsink_bank" and len(nodes) == len(ports_of("nsink_bank"))
    nodes, cell = instance(deck, "xsources")
    assert ports_of("psrc_bank") == PSRC_BANK_PORTS
    assert cell == "psrc_bank" and len(nodes) == len(PSRC_BANK_PORTS)
    # every segment idle: sink gates at VSS, source gates at VDD, pins last
    sinks, _ = instance(deck, "xsinks")
    assert set(sinks[2:20]) == {"0"} and sinks[-4:] == ["snk0", "snk1", "snk2", "snk3"]
    sources, _ = instance(deck, "xsources")
    assert sources[-4:] == ["src0", "src1", "src2", "src3"]


def write_booster_sweeps(folder, bank, reference, vdd, shift=0.0):
    for index, pin in enumerate(characterize.booster_pins(vdd)):
        up_file, down_file = characterize.booster_files(bank, "hi", index)
        up = np.arange(reference, reference + 0.03, 2e-4)
        down = np.arange(reference, -1e-9, -5e-4)
        level = pin if bank == "sink" else vdd - pin
        np.savetxt(folder / up_file, np.column_stack([up, np.full_like(up, level)]))
        np.savetxt(folder / down_file, np.column_stack([down + shift * index, np.full_like(down, level)]))


@pytest.mark.parametrize("bank", model.BANKS)
def test_read_booster_levels(tmp_path, bank):
    write_booster_sweeps(tmp_path, bank, 0.12, 1.2)
    pins, sweep, gates = characterize.read_booster(tmp_path, bank, "hi", 1.2)
    assert np.all(np.diff(sweep) > 0)
    assert sweep[0] == pytest.approx(0.0, abs=1e-9) and sweep[-1] == pytest.approx(0.12 + 0.03 - 2e-4)
    # every gate read back as a distance from the bank's own rail
    for pin, gate in zip(pins, gates):
        assert gate[0] == pytest.approx(pin)


def test_read_booster_uneven_or_missing_sweeps_fail(tmp_path):
    write_booster_sweeps(tmp_path, "sink", 0.12, 1.2, shift=1e-4)
    with pytest.raises(characterize.SimulationError):
        characterize.read_booster(tmp_path, "sink", "hi", 1.2)
    (tmp_path / characterize.booster_files("sink", "hi", 0)[0]).unlink()
    with pytest.raises(characterize.SimulationError):
        characterize.read_booster(tmp_path, "sink", "hi", 1.2)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def test_bench_fails_without_signoff_environment(monkeypatch):
    import model_bench
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


def test_bench_refit_needs_an_earlier_run(tmp_path):
    import model_bench
    assert model_bench.main(["--refit", str(tmp_path)]) == 1
    (tmp_path / "corner.json").write_text(json.dumps({"name": "tt", "header": "h", "netlist": "n",
                                                      "vdd": 1.2, "temp": 27.0, "folder": str(tmp_path)}))
    assert model_bench.main(["--refit", str(tmp_path)]) == 1
    assert model_bench.main(["--other"]) == 2
