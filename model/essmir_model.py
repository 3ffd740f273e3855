#!/usr/bin/env python3
# ==============================================================================
# essmir_model.py               EKV error model of the Essmir outputs
# ==============================================================================
"""EKV error model of the Essmir sinks and sources.

The device equations follow Minch, "A Low-Voltage MOS Cascode Bias Circuit for
All Current Levels" (slides "Simple EKV MOS Transistor Model" and "Low-Voltage
Cascode Bias Circuit"). Every voltage is taken from the device's own rail, so
one set of equations serves the NMOS sinks and the PMOS sources. Parameters come
from model/characterize.py as a JSON file, one per corner.
"""

import json
import math
import pathlib

import numpy as np
from scipy.optimize import brentq

BOLTZMANN_OVER_Q = 8.617333262e-5


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
# Unit devices (W, L in m) and unit counts as drawn. A sink or source carries
# k units of current: f fixed bottom units, a partial unit and, at mid-scale,
# sixteen trim cells, which together make up the last unit. The generator has
# one bottom unit (M2), m units of M1 and three cascode units (M3). A boosted
# segment's cascode gate is driven by the pin's booster, so its cascode need
# not match M3. A partial unit is one device (W, L) or one unit in series with
# six units in parallel, which is six sevenths of a unit.
SERIES_SIX = ("series", 6)
DESIGN = {
    "sink": {
        "kind": "nmos",
        "hi":  dict(bottom=(6e-6, 1e-6),    partial=SERIES_SIX,         cascode=(10e-6, 5e-6),
                    m=6, k=4, f=3, c=2, boosted=True),
        "mid": dict(bottom=(6.4e-6, 10e-6), partial=SERIES_SIX,         cascode=(5e-6, 5e-6),
                    m=8, k=4, f=3, c=1, boosted=True),
        "lo":  dict(bottom=(0.6e-6, 10e-6), partial=SERIES_SIX,         cascode=(2.5e-6, 5e-6),
                    m=8, k=4, f=3, c=1, boosted=True),
    },
    "source": {
        "kind": "pmos",
        "hi":  dict(bottom=(16e-6, 1e-6),   partial=SERIES_SIX,         cascode=(2.25e-6, 0.5e-6),
                    m=6, k=4, f=3, c=4, boosted=True),
        "mid": dict(bottom=(7e-6, 4.4e-6),  partial=SERIES_SIX,         cascode=(1.5e-6, 0.5e-6),
                    m=6, k=4, f=3, c=2, boosted=True),
        "lo":  dict(bottom=(2e-6, 5e-6),    partial=SERIES_SIX,         cascode=(1e-6, 0.5e-6),
                    m=6, k=4, f=3, c=1, boosted=True),
    },
}
GENERATOR_CASCODE_UNITS = 3
BANKS = ("sink", "source")
RANGES = ("hi", "mid", "lo")


# ------------------------------------------------------------------------------
# EKV device
# ------------------------------------------------------------------------------
def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def interpolation(v):
    """EKV interpolation function log^2(1 + e^(v/2)), v in thermal voltages."""
    v = np.asarray(v, dtype=float)
    return np.logaddexp(0.0, v / 2) ** 2


def inverse_interpolation(ic):
    """Normalised voltage v with interpolation(v) = ic."""
    ic = np.asarray(ic, dtype=float)
    if np.any(ic <= 0):
        raise ModelError("inversion coefficient must be positive")
    root = np.sqrt(ic)
    return 2 * (root + np.log(-np.expm1(-root)))


def forward_current(device, pinch_off, source, ut):
    """I_F = (W/L) Is F((VP - VS)/UT)."""
    return device["ratio"] * device["specific_current"] * interpolation((pinch_off - source) / ut)


def reverse_current(device, pinch_off, drain, ut):
    """I_R = (W/L) Is F((VP - VD)/UT)."""
    return device["ratio"] * device["specific_current"] * interpolation((pinch_off - drain) / ut)


def pinch_off_voltage(device, gate):
    """VP = kappa (VG - VT0)."""
    return device["kappa"] * (gate - device["threshold"])


def length_modulation(device, vds):
    """1 + (V1/VA) log(1 + VDS/V1): drain conductance 1/VA at VDS = 0, falling as VDS grows past V1."""
    knee = device["clm_voltage"]
    return 1 + knee / device["early_voltage"] * np.log1p(np.maximum(vds, 0.0) / knee)


def drain_current(device, pinch_off, source, drain, ut):
    """I = (I_F - I_R) times the length modulation of its VDS."""
    channel = forward_current(device, pinch_off, source, ut) - reverse_current(device, pinch_off, drain, ut)
    return channel * length_modulation(device, drain - source)


def inversion_coefficient(device, forward):
    return forward / (device["ratio"] * device["specific_current"])


def pinch_off_for_forward_current(device, forward, source, ut):
    """The VP at which the device carries I_F with its source at VS."""
    return source + ut * inverse_interpolation(inversion_coefficient(device, forward))


def saturation_voltage(ic, ratio, ut):
    """VDSsat = 2 UT log((e^sqrt(IC) - 1)/(e^sqrt(IC/A) - 1)), the VDS at which IF/IR = A."""
    return 2 * ut * (np.log(np.expm1(np.sqrt(ic))) - np.log(np.expm1(np.sqrt(ic / ratio))))


def units(device, count):
    """A device of count parallel units."""
    scaled = dict(device)
    scaled["ratio"] = device["ratio"] * count
    return scaled


# ------------------------------------------------------------------------------
# Minch generator
# ------------------------------------------------------------------------------
def generator_ratio(m, n):
    """IF/IR of M2 in the generator, 1 + m(1 + n)."""
    return 1 + m * (1 + n)


def generator_middle_node(bottom, m, feed_m1, feed_cascode, ut):
    """Gate pinch-off voltage and middle node V of the Minch generator.

    M1 (m units, diode) takes feed_m1 with its source at V and M2 (one unit)
    passes feed_m1 + feed_cascode. M1 is saturated, so its reverse current is
    left out and I_R2 = I_F1/m.
    """
    reverse = feed_m1 / m
    middle = 0.0
    for _ in range(50):
        forward = (feed_m1 + feed_cascode) / length_modulation(bottom, middle) + reverse
        gate = ut * inverse_interpolation(inversion_coefficient(bottom, forward))
        new = gate - ut * inverse_interpolation(inversion_coefficient(bottom, reverse))
        if abs(new - middle) < 1e-9:
            break
        middle = new
    return {"gate": float(gate), "middle": float(new), "forward": forward, "reverse": reverse}


def generator_bias(bottom, cascode, m, feed_m1, feed_cascode, ut):
    """Middle node, and the cascode gate's pinch-off voltage from M3 (three
    cascode units, diode) taking feed_cascode with its source at V."""
    bias = generator_middle_node(bottom, m, feed_m1, feed_cascode, ut)
    bias["cascode_gate"] = pinch_off_for_forward_current(
        units(cascode, GENERATOR_CASCODE_UNITS), feed_cascode, bias["middle"], ut)
    return bias


# ------------------------------------------------------------------------------
# Pin booster
# ------------------------------------------------------------------------------
def booster_transfer(booster, pin):
    """Cascode gate against (middle node - reference) with the pin at 'pin',
    between the two nearest pin levels of the booster's sweeps."""
    pins = np.asarray(booster["pins"], dtype=float)
    gates = np.asarray(booster["gate"], dtype=float)
    if pin <= pins[0]:
        return gates[0]
    if pin >= pins[-1]:
        return gates[-1]
    upper = int(np.searchsorted(pins, pin))
    share = (pin - pins[upper - 1]) / (pins[upper] - pins[upper - 1])
    return (1 - share) * gates[upper - 1] + share * gates[upper]


def booster_output(middle, reference, booster, transfer):
    """Cascode gate that the booster drives, its input held at the ends of the sweep."""
    return float(np.interp(middle - reference, booster["input"], transfer))


def segment_booster(params, bank, range_name):
    """The booster regulating a segment, or None where the bank's cascodes are plain."""
    if not (DESIGN[bank][range_name]["boosted"] and params["regulated"][bank]):
        return None
    try:
        return params["boosters"][bank][range_name]
    except KeyError:
        raise ModelError(f"no booster characterised for the {bank} {range_name} range") from None


# ------------------------------------------------------------------------------
# Output stack
# ------------------------------------------------------------------------------
def stack_current(pin, bottom, cascode, gate, cascode_pinch_off, ut, booster=None, reference=None, trim=None):
    """Output current of a bottom device under a cascode, pin at 'pin' from the rail.

    The middle node is found where both devices carry the same current. With a
    booster the cascode gate follows the middle node through the booster's
    transfer at this pin, which holds its offset, gain, ceiling and the load
    of the cascode's own gate current. trim is the (device, pinch-off) of the
    trim cells that are switched on beside the bottom device.
    """
    if booster is not None:
        transfer = booster_transfer(booster, pin)

    def cascode_current(middle):
        if booster is None:
            pinch = cascode_pinch_off
        else:
            pinch = pinch_off_voltage(cascode, booster_output(middle, reference, booster, transfer))
        return drain_current(cascode, pinch, middle, pin, ut)

    def bottom_current(middle):
        current = drain_current(bottom, gate, 0.0, middle, ut)
        if trim is not None:
            current = current + drain_current(trim[0], trim[1], 0.0, middle, ut)
        return current

    def balance(middle):
        return bottom_current(middle) - cascode_current(middle)

    if pin <= 0:
        return 0.0
    middle = brentq(balance, 0.0, pin, xtol=1e-9)
    return float(bottom_current(middle))


def output_curve(params, bank, range_name, distances):
    """Output current against the pin's distance from its rail."""
    ut = thermal_voltage(params["temp"])
    design = DESIGN[bank][range_name]
    devices = params["devices"][bank][range_name]
    feeds = params["feeds"][bank][range_name]

    unit = devices["bottom"]
    bottom = units(unit, fixed_units(bank, range_name))
    cascode_unit = devices["cascode"]
    cascode = units(cascode_unit, design["c"])
    cells = (units(devices["trim"], MID_SCALE), trim_line(params, bank, range_name))

    bias = generator_bias(unit, cascode_unit, design["m"], feeds["m1"], feeds["cascode"], ut)
    booster = segment_booster(params, bank, range_name)
    stack = np.array([
        stack_current(pin, bottom, cascode, bias["gate"], bias["cascode_gate"], ut,
                      booster=booster, reference=bias["middle"], trim=cells)
        for pin in distances
    ])
    return stack + idle_leakage(params, bank, distances), bias


def idle_leakage(params, bank, distances):
    """Current of the idle segments on a pin, from the bank with every segment idle."""
    idle = params["idle"]
    return np.interp(distances, idle["distance"], idle[bank])


# ------------------------------------------------------------------------------
# Compliance
# ------------------------------------------------------------------------------
def compliance_delta(model, transistors):
    """Largest difference between model and transistor compliance, over every figure they share."""
    if set(model) != set(transistors) or not model:
        raise ModelError("model and transistor figures do not match")
    return max(abs(model[name] - transistors[name]) for name in model)


# ------------------------------------------------------------------------------
# Mismatch and noise
# ------------------------------------------------------------------------------
def transconductance_over_current(device, pinch_off, ut):
    """gm/I in saturation, kappa/UT times d(log F)/dv at v = VP/UT."""
    half = pinch_off / ut / 2
    logistic = 1 / (1 + np.exp(-half))
    return float(device["kappa"] / ut * logistic / np.logaddexp(0.0, half))


def current_mismatch_sigma(device, pinch_off, area, coefficients, ut):
    """Relative sigma of one device's current from Pelgrom threshold and mobility mismatch."""
    root_area = math.sqrt(area * 1e12)
    threshold = coefficients["threshold"] / root_area
    mobility = coefficients["mobility"] / root_area
    return math.hypot(transconductance_over_current(device, pinch_off, ut) * threshold, mobility)


def output_pair_sigma(params, bank, range_name):
    """Sigma of (I_a - I_b)/I_mean for two outputs at mid-scale, from their bottom devices."""
    return math.sqrt(2) * output_sigma(params, bank, range_name)


def output_sigma(params, bank, range_name, code=16):
    """Relative current sigma of one output at a code, from its fixed units,
    its partial unit and the trim cells switched on. Each part is weighted by
    its share of the output current."""
    ut = thermal_voltage(params["temp"])
    design = DESIGN[bank][range_name]
    devices = params["devices"][bank][range_name]
    feeds = params["feeds"][bank][range_name]
    coefficients = params["mismatch"][DESIGN[bank]["kind"]]
    bias = generator_bias(devices["bottom"], devices["cascode"], design["m"], feeds["m1"], feeds["cascode"], ut)
    step = trim_step(params, bank, range_name)

    width, length = design["bottom"]
    unit_sigma = current_mismatch_sigma(devices["bottom"], bias["gate"], width * length, coefficients, ut)
    partial_sigma = current_mismatch_sigma(devices["bottom"], bias["gate"], partial_area(bank, range_name),
                                           coefficients, ut)
    parts = [(design["f"] * step["unit"], unit_sigma / math.sqrt(design["f"])),
             (partial_ratio(bank, range_name) * step["unit"], partial_sigma)]
    cells = sum(code_bits(code))
    if cells:
        parts.append((cells * step["cell"], trim_cell_sigma(params, bank, range_name) / math.sqrt(cells)))
    total = sum(current for current, _ in parts)
    return math.sqrt(sum((current / total * sigma) ** 2 for current, sigma in parts))


def output_noise_density(unit_density, k):
    """Output current noise PSD of k bottom units and the generator unit mirrored by k."""
    return (k + k * k) * unit_density


# ------------------------------------------------------------------------------
# Fine trim
# ------------------------------------------------------------------------------
# Each output's code T switches 2^b trim cells in for every bit b that is set.
# The cells' gates sit on a trim line that a replica of 'replica' cells sets
# from one scaler feed, so one cell carries about feed/replica at its own VDS.
BITS = 5
CODES = 2 ** BITS
MID_SCALE = 16


def code_bits(code):
    """Cells switched on by each bit of a code, bit 0 first."""
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ModelError(f"trim code {code!r} is not 0 to {CODES - 1}")
    return [2 ** bit if (code >> bit) & 1 else 0 for bit in range(BITS)]


def code_currents(fixed, cell, errors=None):
    """Output current at every code, from the fixed part, one cell's current and
    each bit's relative error."""
    errors = np.zeros(BITS) if errors is None else np.asarray(errors, dtype=float)
    if errors.shape != (BITS,) or not np.all(np.isfinite(errors)):
        raise ModelError(f"bit errors must be {BITS} numbers")
    if not (math.isfinite(fixed) and math.isfinite(cell)) or fixed <= 0 or cell <= 0:
        raise ModelError("fixed and cell currents must be positive")
    weights = cell * 2.0 ** np.arange(BITS) * (1 + errors)
    bits = (np.arange(CODES)[:, None] >> np.arange(BITS)) & 1
    return fixed + bits @ weights


def fixed_units(bank, range_name):
    """Fixed bottom units of a segment, the partial unit counted by its W/L."""
    return DESIGN[bank][range_name]["f"] + partial_ratio(bank, range_name)


def partial_ratio(bank, range_name):
    """Current of the partial unit in units."""
    design = DESIGN[bank][range_name]
    width, length = design["bottom"]
    if design["partial"][0] == "series":
        below = design["partial"][1]
        return below / (below + 1)
    partial_width, partial_length = design["partial"]
    return (partial_width / partial_length) / (width / length)


def partial_area(bank, range_name):
    """Gate area that sets the partial unit's mismatch; a series stack counts all its units."""
    design = DESIGN[bank][range_name]
    width, length = design["bottom"]
    if design["partial"][0] == "series":
        return (design["partial"][1] + 1) * width * length
    partial_width, partial_length = design["partial"]
    return partial_width * partial_length


def trim_line(params, bank, range_name):
    """Pinch-off voltage of the trim line: the replica, diode connected, takes the trim feed."""
    ut = thermal_voltage(params["temp"])
    trim = params["trim"][bank][range_name]
    replica = units(params["devices"][bank][range_name]["trim"], trim["replica"])

    def residual(pinch):
        gate = replica["threshold"] + pinch / replica["kappa"]
        return drain_current(replica, pinch, 0.0, gate, ut) - trim["feed"]

    start = pinch_off_for_forward_current(replica, trim["feed"], 0.0, ut)
    try:
        return float(brentq(residual, start - 0.3, start + 0.3, xtol=1e-9))
    except ValueError:
        raise ModelError(f"no trim line found for the {bank} {range_name} replica") from None


def trim_step(params, bank, range_name):
    """Currents of one unit and one cell, both at the segment's middle node,
    the output at mid-scale, and the step in parts of it."""
    ut = thermal_voltage(params["temp"])
    design = DESIGN[bank][range_name]
    devices = params["devices"][bank][range_name]
    feeds = params["feeds"][bank][range_name]
    bias = generator_bias(devices["bottom"], devices["cascode"], design["m"], feeds["m1"], feeds["cascode"], ut)
    middle = bias["middle"]
    unit = float(drain_current(devices["bottom"], bias["gate"], 0.0, middle, ut))
    cell = float(drain_current(devices["trim"], trim_line(params, bank, range_name), 0.0, middle, ut))
    fixed = fixed_units(bank, range_name) * unit
    levels = code_currents(fixed, cell)
    return {"unit": unit, "cell": cell, "fixed": fixed, "levels": levels,
            "lsb": cell / levels[MID_SCALE]}


def trim_cell_sigma(params, bank, range_name):
    """Relative current sigma of one trim cell."""
    ut = thermal_voltage(params["temp"])
    width, length = params["trim"][bank][range_name]["cell"]
    return current_mismatch_sigma(params["devices"][bank][range_name]["trim"], trim_line(params, bank, range_name),
                                  width * length, params["mismatch"][DESIGN[bank]["kind"]], ut)


def feed_leg_sigma(params, bank, range_name):
    """Relative current sigma of the scaler leg that feeds a trim line."""
    ut = thermal_voltage(params["temp"])
    trim = params["trim"][bank][range_name]
    leg = params["devices"][bank][range_name]["leg"]
    width, length = trim["leg"]
    kind = "pmos" if DESIGN[bank]["kind"] == "nmos" else "nmos"
    pinch = pinch_off_for_forward_current(leg, trim["feed"], 0.0, ut)
    return current_mismatch_sigma(leg, pinch, width * length, params["mismatch"][kind], ut)


def step_sigma(cell_sigma, output_sigma, replica, feed_sigma=0.0, outputs=1):
    """Relative sigma over samples of the mean step (I(31) - I(0))/(31 I(16))
    of 'outputs' outputs of a bank. The replica and its feed leg are common to
    the bank; the 31 cells and the output's own spread are not."""
    common = cell_sigma ** 2 / replica + feed_sigma ** 2
    own = cell_sigma ** 2 / (CODES - 1) + output_sigma ** 2
    return math.sqrt(common + own / outputs)


def midscale_dnl_sigma(cell_sigma):
    """Sigma in steps of the DNL from code 15 to 16, where 16 cells replace 15."""
    return cell_sigma * math.sqrt(CODES - 1)


def trimmed_spread(lsb, cell_sigma, fixed_sigma, replica, outputs=4, draws=4000, seed=1, feed_sigma=0.0):
    """Seeded Monte Carlo of a bank trimmed to its own mean at mid-scale.

    Each output's fixed part and every bit have their own draw, the replica
    and its feed leg one draw for the bank. Each output takes the code nearest the bank mean.
    Returns the sigma of (I_0 - I_last)/mean in parts of Iu and the share of
    outputs whose best code is at an end of the span and still more than half
    a step from the mean."""
    for value in (lsb, cell_sigma, fixed_sigma, feed_sigma):
        if not math.isfinite(value) or value < 0:
            raise ModelError("trim spread needs finite, non-negative sigmas and step")
    if lsb <= 0 or outputs < 2 or draws < 100:
        raise ModelError("trim spread needs a step, two outputs and a hundred draws")
    generator = np.random.default_rng(seed)
    bits = (np.arange(CODES)[:, None] >> np.arange(BITS)) & 1
    cells = 2.0 ** np.arange(BITS)

    fixed = (1 - MID_SCALE * lsb) * (1 + fixed_sigma * generator.standard_normal((draws, outputs, 1)))
    errors = cell_sigma / np.sqrt(cells) * generator.standard_normal((draws, outputs, BITS))
    common = math.sqrt(cell_sigma ** 2 / replica + feed_sigma ** 2)
    gain = 1 + common * generator.standard_normal((draws, 1, 1))
    levels = fixed + lsb * gain * np.einsum("cb,dob->doc", bits, cells * (1 + errors))

    target = levels[:, :, MID_SCALE].mean(axis=1, keepdims=True)
    best = np.argmin(np.abs(levels - target[:, :, None]), axis=2)
    trimmed = np.take_along_axis(levels, best[:, :, None], axis=2)[:, :, 0]
    pair = (trimmed[:, 0] - trimmed[:, -1]) / trimmed.mean(axis=1)
    outside = (np.isin(best, (0, CODES - 1))) & (np.abs(trimmed - target) > lsb / 2)
    return {"pair_sigma": float(np.std(pair)), "out_of_span": float(outside.mean())}


def out_of_span_share(lsb, output_sigma, outputs=4):
    """Share of outputs left outside the span, from the Gaussian tails of an
    output about its bank mean, for the seeded draws that see none."""
    spread = output_sigma * math.sqrt(1 - 1 / outputs)
    if spread <= 0 or lsb <= 0:
        raise ModelError("out-of-span share needs a spread and a step")
    low = (MID_SCALE + 0.5) * lsb / spread
    high = (CODES - 1 - MID_SCALE + 0.5) * lsb / spread
    return 0.5 * (math.erfc(low / math.sqrt(2)) + math.erfc(high / math.sqrt(2)))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
DEVICE_KEYS = ("ratio", "specific_current", "kappa", "threshold", "early_voltage", "clm_voltage")
BOOSTER_KEYS = ("gain", "offset", "ceiling", "gate_at_balance", "reference")


def _number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"{where} is not a number")
    return float(value)


def _rising(values, where, shortest):
    values = [_number(value, where) for value in values]
    if len(values) < shortest or any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{where} is short or does not rise")
    return values


def check_booster(booster, where):
    for key in BOOSTER_KEYS:
        _number(booster[key], f"{where} {key}")
    if booster["gain"] <= 1 or booster["ceiling"] <= booster["gate_at_balance"]:
        raise ModelError(f"{where} has no gain or no headroom")
    _rising(booster["pins"], f"{where} pins", 1)
    inputs = _rising(booster["input"], f"{where} input", 10)
    if len(booster["gate"]) != len(booster["pins"]):
        raise ModelError(f"{where} has {len(booster['gate'])} transfers for {len(booster['pins'])} pins")
    for row in booster["gate"]:
        if len(row) != len(inputs):
            raise ModelError(f"{where} transfer and input differ in length")
        for value in row:
            _number(value, f"{where} gate")


def check_trim(trim, where):
    for part in ("cell", "leg"):
        size = [_number(value, f"{where} {part}") for value in trim[part]]
        if len(size) != 2 or min(size) <= 0:
            raise ModelError(f"{where} {part} size is not a width and a length")
    replica = trim["replica"]
    if not isinstance(replica, int) or isinstance(replica, bool) or replica < 1:
        raise ModelError(f"{where} replica is not a count of cells")
    if _number(trim["feed"], f"{where} feed") <= 0:
        raise ModelError(f"{where} feed must be positive")


def check_params(params):
    """Fail on a parameter set that is missing a value or holds one that is not a number."""
    try:
        _number(params["temp"], "temp")
        _number(params["vdd"], "vdd")
        for bank in BANKS:
            for range_name in RANGES:
                for role in ("bottom", "cascode", "trim", "leg"):
                    device = params["devices"][bank][range_name][role]
                    for key in DEVICE_KEYS:
                        value = _number(device[key], f"{bank}.{range_name}.{role}.{key}")
                        if key != "threshold" and value <= 0:
                            raise ModelError(f"{bank}.{range_name}.{role}.{key} must be positive")
                for key in ("m1", "cascode"):
                    if _number(params["feeds"][bank][range_name][key], f"feed {key}") <= 0:
                        raise ModelError(f"{bank}.{range_name} feed {key} must be positive")
                check_trim(params["trim"][bank][range_name], f"{bank}.{range_name} trim")
        idle = params["idle"]
        if not (len(idle["distance"]) == len(idle["sink"]) == len(idle["source"]) >= 10):
            raise ModelError("idle leakage curves are short or unequal")
        for value in idle["distance"] + idle["sink"] + idle["source"]:
            _number(value, "idle leakage")
        for bank in BANKS:
            if not isinstance(params["regulated"][bank], bool):
                raise ModelError(f"regulated.{bank} is not true or false")
            boosters = params["boosters"][bank]
            if params["regulated"][bank] and not boosters:
                raise ModelError(f"the {bank} bank is regulated but no booster is characterised")
            for range_name, booster in boosters.items():
                if range_name not in RANGES:
                    raise ModelError(f"booster for an unknown range {range_name}")
                check_booster(booster, f"{bank}.{range_name} booster")
        for kind in ("nmos", "pmos"):
            for key in ("threshold", "mobility"):
                _number(params["mismatch"][kind][key], f"mismatch.{kind}.{key}")
    except (KeyError, TypeError) as error:
        raise ModelError(f"parameter missing: {error}") from None
    return params


def load_params(path):
    path = pathlib.Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return check_params(params)
