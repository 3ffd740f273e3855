# ==============================================================================
# test_model.py                 Known answers for the EKV error model
# ==============================================================================
import copy
import json
import math
import os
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
# Fine trim
# ------------------------------------------------------------------------------
def test_code_bits_known_and_garbled():
    assert model.code_bits(16) == [0, 0, 0, 0, 16]
    assert model.code_bits(31) == [1, 2, 4, 8, 16]
    assert model.code_bits(5) == [1, 0, 4, 0, 0]
    assert sum(model.code_bits(0)) == 0
    for bad in (-1, 32, 3.5, True, "5", None):
        with pytest.raises(model.ModelError):
            model.code_bits(bad)


def test_code_currents_known_answers():
    levels = model.code_currents(1.0, 0.01)
    assert len(levels) == 32
    assert levels[0] == pytest.approx(1.0)
    assert levels[16] == pytest.approx(1.16)
    assert levels[31] == pytest.approx(1.31)
    assert np.all(np.diff(levels) == pytest.approx(0.01))
    # a strong bit 4 lifts every code above 15 and makes a wide step at mid-scale
    skewed = model.code_currents(1.0, 0.01, [0, 0, 0, 0, 0.1])
    assert skewed[16] == pytest.approx(1.176) and skewed[15] == pytest.approx(1.15)
    assert skewed[16] - skewed[15] == pytest.approx(0.026)


@pytest.mark.parametrize("fixed,cell,errors", [
    (1.0, 0.01, [0, 0, 0, 0]), (1.0, 0.01, [0, 0, float("nan"), 0, 0]), (-1.0, 0.01, None),
    (1.0, 0.0, None), (float("inf"), 0.01, None)])
def test_code_currents_garbled_fails(fixed, cell, errors):
    with pytest.raises(model.ModelError):
        model.code_currents(fixed, cell, errors)


def trim_params(feed=1e-6):
    """Weak-inversion devices with no length modulation, so the currents follow UT alone.
    The high threshold keeps every diode's drain many UT above its source."""
    values = params()
    weak = device(ratio=1.0, specific=1e-3, threshold=0.8, early=1e9, knee=1.0)
    for bank in model.BANKS:
        for name in model.RANGES:
            values["devices"][bank][name] = {"bottom": dict(weak), "cascode": dict(weak),
                                             "trim": dict(weak, ratio=0.05), "leg": dict(weak, ratio=0.5)}
            values["trim"][bank][name]["feed"] = feed
    return values


def test_trim_line_weak_inversion():
    # the replica's diode carries the feed: VP = UT ln(feed / (28 W/L Is))
    values = trim_params(feed=1e-9)
    pinch = model.trim_line(values, "sink", "mid")
    assert pinch == pytest.approx(UT * math.log(1e-9 / (28 * 0.05 * 1e-3)), abs=1e-4)
    # a replica of half as many cells sits UT ln 2 higher
    values["trim"]["sink"]["mid"]["replica"] = 14
    assert model.trim_line(values, "sink", "mid") - pinch == pytest.approx(UT * math.log(2), abs=1e-4)


def test_trim_step_weak_inversion():
    # a cell at the middle node V = UT ln 33 loses 1/33 of the replica cell's current
    values = trim_params(feed=1e-6)
    step = model.trim_step(values, "sink", "mid")
    ratio = model.generator_ratio(model.DESIGN["sink"]["mid"]["m"], 3)
    assert step["cell"] == pytest.approx(1e-6 / 28 * (1 - 1 / ratio), rel=1e-3)
    assert step["unit"] == pytest.approx(4e-6, rel=1e-3)
    # the partial unit is one unit over six
    assert step["fixed"] == pytest.approx((3 + 6 / 7) * 4e-6, rel=1e-3)
    assert step["levels"][16] == pytest.approx(step["fixed"] + 16 * step["cell"], rel=1e-9)
    assert step["lsb"] == pytest.approx(step["cell"] / step["levels"][16], rel=1e-9)


def test_output_sigma_parts():
    values = trim_params()
    coefficients = values["mismatch"]["nmos"]
    width, length = model.DESIGN["sink"]["mid"]["bottom"]
    unit = values["devices"]["sink"]["mid"]["bottom"]
    feeds = values["feeds"]["sink"]["mid"]
    gate = model.generator_bias(unit, unit, 8, feeds["m1"], feeds["cascode"], UT)["gate"]
    slope = model.transconductance_over_current(unit, gate, UT)

    def pelgrom(area):
        root = math.sqrt(area * 1e12)
        return math.hypot(slope * coefficients["threshold"] / root, coefficients["mobility"] / root)

    partial = model.partial_ratio("sink", "mid")
    total = 3 + partial
    expected = math.hypot(3 / total * pelgrom(width * length) / math.sqrt(3),
                          partial / total * pelgrom(7 * width * length))
    assert model.output_sigma(values, "sink", "mid", code=0) == pytest.approx(expected, rel=0.01)
    # at mid-scale the cells add their own term; the pair is root two of one output
    assert model.output_sigma(values, "sink", "mid") != pytest.approx(expected, rel=1e-6)
    assert model.output_pair_sigma(values, "sink", "mid") == pytest.approx(
        math.sqrt(2) * model.output_sigma(values, "sink", "mid"), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.output_sigma(values, "sink", "mid", code=40)


def test_feed_leg_sigma_weak_inversion():
    # the sink's trim line is fed by a PMOS leg, the source's by an NMOS one
    values = trim_params(feed=1e-9)
    for bank, kind in (("sink", "pmos"), ("source", "nmos")):
        coefficients = values["mismatch"][kind]
        expected = math.hypot(0.75 / UT * coefficients["threshold"], coefficients["mobility"]) / math.sqrt(8)
        assert model.feed_leg_sigma(values, bank, "mid") == pytest.approx(expected, rel=0.01)


def test_trimmed_spread_feed_leg_moves_the_step_only():
    # a common gain error of the step leaves the quantisation of the pair alone
    plain = model.trimmed_spread(0.002, 0.0, 0.006, 28, draws=4000, seed=3)
    fed = model.trimmed_spread(0.002, 0.0, 0.006, 28, draws=4000, seed=3, feed_sigma=0.05)
    assert fed["pair_sigma"] == pytest.approx(plain["pair_sigma"], rel=0.1)
    with pytest.raises(model.ModelError):
        model.trimmed_spread(0.002, 0.0, 0.006, 28, feed_sigma=float("nan"))


def test_trim_cell_sigma_from_its_area():
    values = trim_params()
    values["trim"]["sink"]["mid"]["cell"] = [0.32e-6, 55e-6]
    small = model.trim_cell_sigma(values, "sink", "mid")
    values["trim"]["sink"]["mid"]["cell"] = [1.28e-6, 55e-6]
    assert model.trim_cell_sigma(values, "sink", "mid") == pytest.approx(small / 2, rel=1e-6)


def test_step_and_dnl_sigma():
    assert model.step_sigma(0.02, 0.0, 28) == pytest.approx(0.02 * math.sqrt(1 / 28 + 1 / 31))
    assert model.step_sigma(0.0, 0.004, 28) == pytest.approx(0.004)
    assert model.step_sigma(0.0, 0.0, 28, feed_sigma=0.03) == pytest.approx(0.03)
    # over four outputs the own parts average down, the common ones do not
    assert model.step_sigma(0.0, 0.004, 28, outputs=4) == pytest.approx(0.002)
    assert model.step_sigma(0.0, 0.004, 28, 0.03, outputs=4) == pytest.approx(math.hypot(0.03, 0.002))
    assert model.midscale_dnl_sigma(0.02) == pytest.approx(0.02 * math.sqrt(31))


def test_trimmed_spread_quantisation():
    # with ideal cells every output lands within half a step: the pair is lsb / root 6
    spread = model.trimmed_spread(0.002, 0.0, 0.006, 28, draws=4000, seed=3)
    assert spread["pair_sigma"] == pytest.approx(0.002 / math.sqrt(6), rel=0.05)
    assert spread["out_of_span"] == 0
    # cell mismatch can only widen it
    assert model.trimmed_spread(0.002, 0.05, 0.006, 28, draws=4000, seed=3)["pair_sigma"] > spread["pair_sigma"]


def test_trimmed_spread_out_of_span_against_tails():
    # a spread far beyond the span leaves about as many outside as the Gaussian tails say
    spread = model.trimmed_spread(0.002, 0.0, 0.05, 28, draws=4000, seed=5)
    tails = model.out_of_span_share(0.002, 0.05 * (1 - 16 * 0.002))
    assert tails == pytest.approx(0.445, abs=0.005)
    assert spread["out_of_span"] == pytest.approx(tails, abs=0.03)


@pytest.mark.parametrize("arguments", [
    (-0.002, 0.0, 0.01, 28), (0.002, float("nan"), 0.01, 28), (0.002, 0.0, -0.01, 28), (0.0, 0.0, 0.01, 28)])
def test_trimmed_spread_garbled_fails(arguments):
    with pytest.raises(model.ModelError):
        model.trimmed_spread(*arguments)
    with pytest.raises(model.ModelError):
        model.trimmed_spread(0.002, 0.0, 0.01, 28, draws=10)


def test_out_of_span_share_known_and_garbled():
    # 16.5 and 15.5 steps at a spread of one step each side
    assert model.out_of_span_share(0.01, 0.01 / math.sqrt(0.75)) == pytest.approx(
        0.5 * (math.erfc(16.5 / math.sqrt(2)) + math.erfc(15.5 / math.sqrt(2))), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.out_of_span_share(0.002, 0.0)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def params():
    unit = device(ratio=1.0, specific=5e-7, early=3.0, knee=0.3)
    return {
        "temp": 27.0, "vdd": 1.2, "corner": "tt",
        "devices": {bank: {name: {"bottom": dict(unit), "cascode": dict(unit), "trim": dict(unit, ratio=0.05),
                                  "leg": dict(unit, ratio=0.5)}
                           for name in model.RANGES}
                    for bank in model.BANKS},
        "feeds": {bank: {name: {"m1": 1e-6, "cascode": 3e-6} for name in model.RANGES} for bank in model.BANKS},
        "trim": {bank: {name: {"cell": [0.5e-6, 10e-6], "replica": 28, "feed": 1e-6, "leg": [2e-6, 4e-6]}
                        for name in model.RANGES}
                 for bank in model.BANKS},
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
    "transfers_for_pins", "pins_falling", "booster_without_gain", "no_trim_cell", "trim_replica_fraction",
    "trim_feed_negative", "trim_cell_one_size", "no_trim", "no_feed_leg", "feed_leg_string"])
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
    elif damage == "no_trim_cell":
        del broken["devices"]["source"]["mid"]["trim"]
    elif damage == "trim_replica_fraction":
        broken["trim"]["sink"]["mid"]["replica"] = 27.5
    elif damage == "trim_feed_negative":
        broken["trim"]["source"]["hi"]["feed"] = -1e-7
    elif damage == "trim_cell_one_size":
        broken["trim"]["sink"]["lo"]["cell"] = [0.5e-6]
    elif damage == "no_trim":
        del broken["trim"]
    elif damage == "no_feed_leg":
        del broken["devices"]["sink"]["hi"]["leg"]
    elif damage == "feed_leg_string":
        broken["trim"]["source"]["lo"]["leg"] = ["2u", "4u"]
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
        assert bottom[2] == design["f"] and bottom[0] == pytest.approx(design["f"] * width)
        assert bottom[1] == pytest.approx(length)
        partial = out[f"MF{prefix}{suffix}"]
        if design["partial"][0] == "series":
            # one unit over six units in parallel
            below = out[f"MQ{prefix}{suffix}"]
            assert partial[:3] == pytest.approx((width, length, 1))
            assert below[:3] == pytest.approx((design["partial"][1] * width, length, design["partial"][1]))
            assert model.partial_ratio(bank, range_name) == pytest.approx(6 / 7)
        else:
            assert partial[2] == 1 and partial[:2] == pytest.approx(design["partial"])
        # the partial unit and sixteen trim cells make up the last unit; a
        # single-finger partial unit is sized against the fingers of a unit, so
        # its W/L sits within a quarter of the seventh it stands for
        assert design["k"] - design["f"] - model.partial_ratio(bank, range_name) == pytest.approx(1 / 7, rel=0.25)
        cascode = out[f"MC{prefix}{suffix}"]
        assert cascode[2] == design["c"]
        assert cascode[0] / design["c"] == pytest.approx(design["cascode"][0])
        assert cascode[1] == pytest.approx(design["cascode"][1])
        assert design["boosted"]


@pytest.mark.parametrize("bank", model.BANKS)
def test_trim_cells_from_the_banks(bank):
    cells = characterize.read_trim_cells(bank)
    out = devices_of(characterize.BANK_CELLS[bank])
    for range_name, letter in characterize.RANGE_LETTERS.items():
        width, length, count = out[f"MT0{letter}0"]
        assert count == 1 and cells[range_name]["cell"] == pytest.approx([width, length])
        assert cells[range_name]["replica"] == out[f"MR{letter}"][2] == 27
    assert cells["mid"]["cell"] == pytest.approx([0.32e-6, 55e-6] if bank == "sink" else [0.35e-6, 24.5e-6])


def test_trim_feed_legs_from_the_scaler():
    text = (ROOT / "xschem" / "range_scaler.cir").read_text()
    legs = characterize.trim_feed_legs(text)
    assert legs["sink"]["mid"] == pytest.approx([2e-6, 4e-6])
    assert legs["source"]["hi"] == pytest.approx([10e-6, 4e-6])
    # the 0.25 uA sink feed is ten 2u/4u units in series
    assert legs["sink"]["lo"] == pytest.approx([2e-6, 40e-6])
    assert legs["source"]["lo"] == pytest.approx([0.5e-6, 20e-6])
    for old, new in (("MPTM  PTM", "* MPTM  PTM"), ("MPTL4 PTL_5 GPL PTL_4 VDD pmos w=2u", "MPTL4 PTL_5 GPL PTL_4 VDD pmos w=3u"),
                     ("MNTHC VGTP_HI", "MNTH0 NTH GNH VSS VSS nmos w=1u l=4u ng=1\nMNTHC VGTP_HI")):
        assert old in text
        with pytest.raises(characterize.SimulationError):
            characterize.trim_feed_legs(text.replace(old, new))


def test_trim_cells_damaged_lists_fail():
    text = (ROOT / "xschem" / "nsink_bank.cir").read_text()
    assert characterize.trim_cells(text)["lo"]["cell"] == pytest.approx([0.15e-6, 120e-6])
    for old, new in (("MT0M3 NM0 VGT_MID TNM0_3 VSS nmos w=2.56u l=55u ng=8", "MT0M3 NM0 VGT_MID TNM0_3 VSS nmos w=2.56u l=55u ng=4"),
                     ("MT0H2 NH0 VGT_HI TNH0_2 VSS nmos w=2.4u l=11u", "MT0H2 NH0 VGT_HI TNH0_2 VSS nmos w=2.4u l=12u"),
                     ("MRL   VGT_LO", "* MRL   VGT_LO"),
                     ("MRM   VGT_MID VGT_MID VSS VSS nmos w=8.64u", "MRM   VGT_MID VGT_MID VSS VSS nmos w=9.6u")):
        assert old in text
        with pytest.raises(characterize.SimulationError):
            characterize.trim_cells(text.replace(old, new))
    with pytest.raises(characterize.SimulationError):
        characterize.trim_cells("")


# ------------------------------------------------------------------------------
# Decks against the cells' ports
# ------------------------------------------------------------------------------
SOURCE_BOOST_PORTS = ("VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI"
                      " VX_LO VX_MID VX_HI PL PM PH VCL VCM VCH").split()
PSRC_BANK_PORTS = (["VDD", "VSS", "EN_LO", "EN_MID", "EN_HI", "VGP_LO", "VGP_MID", "VGP_HI"]
                   + [f"VC{name}{index}" for name in "LMH" for index in range(4)]
                   + [f"P{name}{index}" for name in "LMH" for index in range(4)]
                   + [f"ISRC{index}" for index in range(4)]
                   + ["VGTP_LO", "VGTP_MID", "VGTP_HI"]
                   + [f"TRIMB{index}_{bit}" for index in range(4) for bit in range(5)])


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
    # each trim feed is held at its range's generator gate and read on the selected range
    wiring = dict(zip(ports_of("range_scaler"), instance(deck, "xscaler")[0]))
    assert reads == ["feed_sink_m1", "feed_sink_cascode", "feed_source_m1", "feed_source_cascode",
                     "feed_sink_trim", "feed_source_trim", "sink_reference", "bias_line", "source_reference"]
    assert f"va_sink_lo_trim {wiring['VGT_LO']} hgt_lo 0" in deck
    assert f"va_source_mid_trim hgtp_mid {wiring['VGTP_MID']} 0" in deck
    assert "et_sink_hi hgt_hi 0 vgn_hi 0 1" in deck and "et_source_lo hgtp_lo 0 vgp_lo 0 1" in deck
    assert "i(va_sink_lo_trim) at=" in deck and "i(va_sink_mid_trim) at=" not in deck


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
    sinks = dict(zip(ports_of("nsink_bank"), nodes))
    nodes, cell = instance(deck, "xsources")
    assert ports_of("psrc_bank") == PSRC_BANK_PORTS
    assert cell == "psrc_bank" and len(nodes) == len(PSRC_BANK_PORTS)
    sources = dict(zip(PSRC_BANK_PORTS, nodes))

    # every segment idle: enables low, sink gates at VSS, source gates at VDD
    assert {sinks[name] for name in sinks if name.startswith(("EN_", "VGN_", "VC"))} == {"0"}
    assert {sources[name] for name in sources if name.startswith("EN_")} == {"0"}
    assert {sources[name] for name in sources if name.startswith(("VGP_", "VC"))} == {"vdd"}
    assert [sinks[f"ISNK{index}"] for index in range(4)] == ["snk0", "snk1", "snk2", "snk3"]
    assert [sources[f"ISRC{index}"] for index in range(4)] == ["src0", "src1", "src2", "src3"]

    # trim lines at their rail, every code at 16: bit 4 on, sinks high and sources low
    assert {sinks[f"VGT_{name}"] for name in ("LO", "MID", "HI")} == {"0"}
    assert {sources[f"VGTP_{name}"] for name in ("LO", "MID", "HI")} == {"vdd"}
    for index in range(4):
        assert [sinks[f"TRIM{index}_{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "vdd"]
        assert [sources[f"TRIMB{index}_{bit}"] for bit in range(5)] == ["vdd", "vdd", "vdd", "vdd", "0"]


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


def write_sweep(path, distance, unit):
    """A wrdata table of eight outputs that settle above 0.1 V, sinks negative."""
    current = unit * (1 - np.exp(-distance / 0.02))
    columns = []
    for name in ["sink"] * 4 + ["source"] * 4:
        columns += [distance, -current if name == "sink" else current]
    columns += [distance, np.full_like(distance, 1.2)]
    np.savetxt(path, np.column_stack(columns))


def test_bench_takes_sweeps_of_unequal_lengths_onto_one_grid(tmp_path):
    import model_bench
    write_sweep(tmp_path / "compliance_25u.txt", np.linspace(0.8, 0.02, 1083), 25e-6)
    write_sweep(tmp_path / "compliance_250n.txt", np.linspace(0.8, 0.02, 1008), 0.25e-6)
    distance, middle, results, curves = model_bench.transistor_compliance(tmp_path)
    assert len(distance) == len(model_bench.DISTANCE)
    assert middle == pytest.approx(0.6)
    assert {len(curve) for curve in curves.values()} == {len(distance)}
    # the curves keep their own range's current and are read from the low end
    assert curves["sink_25u"][-1] == pytest.approx(25e-6, rel=1e-6)
    assert curves["source_250n"][-1] == pytest.approx(0.25e-6, rel=1e-6)
    assert curves["sink_25u"][0] < curves["sink_25u"][-1]


def test_bench_refuses_a_sweep_short_of_the_grid(tmp_path):
    import model_bench
    write_sweep(tmp_path / "compliance_25u.txt", np.linspace(0.8, 0.1, 500), 25e-6)
    write_sweep(tmp_path / "compliance_250n.txt", np.linspace(0.8, 0.02, 500), 0.25e-6)
    with pytest.raises(model_bench.characterize.SimulationError):
        model_bench.transistor_compliance(tmp_path)


# ------------------------------------------------------------------------------
# Decks side by side
# ------------------------------------------------------------------------------
FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: the deck's first line says how long to take, what to
# write and how to end
set -- $(head -n 1 "$2")
sleep "$1"
[ "$2" = none ] || echo "$1" > "$2"
echo "ran $PWD"
exit "$3"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return work


def test_stages_run_side_by_side_and_keep_the_order(fake_ngspice):
    import characterize
    import time
    jobs = [("slow", "0.6 slow.txt 0\n", ("slow.txt",)), ("quick", "0.3 quick.txt 0\n", ("quick.txt",)),
            ("third", "0.6 third.txt 0\n", ("third.txt",))]
    start = time.monotonic()
    logs = characterize.stages(fake_ngspice, jobs, simulate=True)
    assert time.monotonic() - start < 1.4
    assert all(log.startswith("ran ") for log in logs)
    assert (fake_ngspice / "slow.txt").read_text() == "0.6\n" and (fake_ngspice / "quick.txt").read_text() == "0.3\n"
    # with simulate False the same logs are read back in the order of the jobs
    assert characterize.stages(fake_ngspice, jobs, simulate=False) == logs


@pytest.mark.parametrize("failing", [0, 2])
def test_stages_finish_every_deck_and_raise_the_first_failure(fake_ngspice, failing):
    import characterize
    jobs = [(f"deck{index}", f"0.2 out{index}.txt {1 if index >= failing else 0}\n", (f"out{index}.txt",))
            for index in range(3)]
    with pytest.raises(characterize.SimulationError, match=f"deck{failing}: ngspice exited 1"):
        characterize.stages(fake_ngspice, jobs, simulate=True)
    assert all((fake_ngspice / f"out{index}.txt").is_file() for index in range(3))


def test_stages_fail_on_a_missing_output_or_earlier_log(fake_ngspice):
    import characterize
    with pytest.raises(characterize.SimulationError, match="no lost.txt"):
        characterize.stages(fake_ngspice, [("deck", "0 none 0\n", ("lost.txt",))], simulate=True)
    with pytest.raises(characterize.SimulationError, match="no earlier run of other"):
        characterize.stages(fake_ngspice, [("other", "", ())], simulate=False)


def test_side_folder_has_its_own_spiceinit(tmp_path, monkeypatch):
    import characterize
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    if not list((pathlib.Path("/opt/pdk") / characterize.KIT_MODELS / "osdi").glob("*.osdi")):
        pytest.fail("no compiled device models under /opt/pdk")
    side = characterize.side_folder(tmp_path, "sweep_25u")
    assert side == tmp_path / "sweep_25u"
    assert "osdi " in (side / ".spiceinit").read_text()
