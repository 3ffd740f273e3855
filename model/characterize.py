#!/usr/bin/env python3
# ==============================================================================
# characterize.py               Model parameters from block simulations
# ==============================================================================
"""Simulate the blocks that the error model needs at one corner and fit its
parameters. The decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the
drawn cells are simulated as extracted where the configuration says so.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess

import numpy as np
from scipy.optimize import least_squares

import essmir_model as model

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice"
SWEEP_STEP = 2e-3
FIT_SPAN = (5e-3, 0.55)


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def write_spiceinit(folder):
    osdi = sorted((pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no compiled device models under the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, outputs=()):
    """Run one deck in folder; fail on a non-zero exit, an error line or a missing output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}")
    bad = log_errors(log)
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: no {output}")
    return log


def log_errors(log):
    """Error lines of an ngspice log. A singular matrix that gmin stepping
    mends is only a warning, and so is a failed stepping that the transient
    operating point then finishes: the faulty generator at ss_cold takes that
    path at the start of the 0.25 uA compliance sweep."""
    bad = []
    for line in log.splitlines():
        if re.search(r"transient op finished successfully", line, re.I):
            bad = [earlier for earlier in bad if not re.search(r"stepping failed", earlier, re.I)]
        elif re.search(r"^\s*error|timestep too small|no such vector|stepping failed|aborted|doAnalyses", line, re.I):
            bad.append(line)
    return bad


def read_figures(log, names):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"garbled figure: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"figures not printed: {', '.join(missing)}")
    return figures


def read_columns(path, count, monotonic=True):
    """Scale and count vectors of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: {table.shape} is not {count} clean vectors")
    if monotonic and np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path}: the scale does not rise")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def prologue(title, corner):
    return (f"{title}\n"
            f".include \"{corner['header']}\"\n"
            f".include \"{corner['netlist']}\"\n")


# ------------------------------------------------------------------------------
# Bias core: converter, scaler and generators
# ------------------------------------------------------------------------------
FEEDS = [  # (bank, range, leg)
    (bank, range_name, leg)
    for bank in model.BANKS for range_name in model.RANGES for leg in ("m1", "cascode")
]
TRIM_FEEDS = [(bank, range_name) for bank in model.BANKS for range_name in model.RANGES]
SETTLED = 60e-6


def feed_nodes(bank, range_name, leg):
    prefix = {"sink": {"m1": "gn", "cascode": "cn"}, "source": {"m1": "gp", "cascode": "cp"}}[bank][leg]
    return f"s{prefix}_{range_name}", f"v{prefix}_{range_name}"


def trim_feed_nodes(bank, range_name):
    """Scaler node, held node and the generator gate that holds it, for one trim feed."""
    tag = "gt" if bank == "sink" else "gtp"
    gate = "vgn" if bank == "sink" else "vgp"
    return f"s{tag}_{range_name}", f"h{tag}_{range_name}", f"{gate}_{range_name}"


def enables(range_name):
    """Decoder lines with one range selected, as (node, level in units of vdd)."""
    levels = [("off", 0), ("offb", 1)]
    for name in model.RANGES:
        selected = int(name == range_name)
        levels += [(f"en_{name}", selected), (f"enb_{name}", 1 - selected)]
    return levels


def bias_deck(corner, range_name):
    """Bias core brought up by a 10 us supply ramp, so no operating point can
    settle in the zero-current state; figures are read once it has settled."""
    lines = [prologue(f"Essmir model bias core, {range_name} range", corner)]
    lines.append(f".include \"{ROOT}/spice/vtoi.spice\"")
    lines.append("vdd vdd 0 pwl(0 0 10u {vdd})")
    lines.append("vsrc vsrc 0 0.2\nrsrc vsrc vref 10k\ncsrc vref 0 1p")
    lines.append("xvtoi vdd 0 vref imst vtoi")

    # enables follow the supply ramp
    for node, level in enables(range_name):
        lines.append(f"v{node} {node} 0 pwl(0 0 10u {{{level}*vdd}})")
    lines.append("xscaler vdd 0 imst en_lo en_mid en_hi enb_lo enb_mid enb_hi off offb"
                 " sgn_lo scn_lo sgn_mid scn_mid sgn_hi scn_hi"
                 " sgp_lo scp_lo sgp_mid scp_mid sgp_hi scp_hi vbb"
                 " sgt_lo sgt_mid sgt_hi sgtp_lo sgtp_mid sgtp_hi range_scaler")

    # ammeters carry the feed current in its own direction
    for bank, name, leg in FEEDS:
        scaler, generator = feed_nodes(bank, name, leg)
        if bank == "sink":
            lines.append(f"va_{bank}_{name}_{leg} {scaler} {generator} 0")
        else:
            lines.append(f"va_{bank}_{name}_{leg} {generator} {scaler} 0")

    # trim feeds held at the generator gate of their range, where the replicas sit
    for bank, name in TRIM_FEEDS:
        scaler, held, gate = trim_feed_nodes(bank, name)
        if bank == "sink":
            lines.append(f"va_{bank}_{name}_trim {scaler} {held} 0")
        else:
            lines.append(f"va_{bank}_{name}_trim {held} {scaler} 0")
        lines.append(f"et_{bank}_{name} {held} 0 {gate} 0 1")

    lines.append("xnbias 0 enb_lo enb_mid enb_hi vgn_lo vcn_lo vgn_mid vcn_mid vgn_hi vcn_hi"
                 " vx_lo vx_mid vx_hi nbias_gen")
    lines.append("xpbias vdd 0 en_lo en_mid en_hi vgp_lo vcp_lo vgp_mid vcp_mid vgp_hi vcp_hi"
                 " vxp_lo vxp_mid vxp_hi pbias_gen")

    reads = {f"feed_{bank}_{leg}": f"i(va_{bank}_{name}_{leg})"
             for bank, name, leg in FEEDS if name == range_name}
    reads.update({f"feed_{bank}_trim": f"i(va_{bank}_{name}_trim)"
                  for bank, name in TRIM_FEEDS if name == range_name})
    reads["sink_reference"] = f"v(vx_{range_name})"
    reads["bias_line"] = "v(vbb)"
    reads["source_reference"] = f"v(vxp_{range_name})"
    control = [".control", f"tran 0.1u {SETTLED * 1e6:g}u"]
    for figure, vector in reads.items():
        control += [f"let {figure} = 0",
                    f"meas tran {figure} find {vector} at={SETTLED * 1e6:g}u",
                    f"echo \"{figure} = $&{figure}\""]
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""]), list(reads), ()


# ------------------------------------------------------------------------------
# Pin booster
# ------------------------------------------------------------------------------
# Every level is a distance from the bank's own rail: VSS for the sink
# booster, VDD for the source booster.
BOOSTER_CELLS = {
    "sink":   {"cell": "sink_boost",   "sense": "n", "idle_sense": "{vdd}", "idle_reference": "0",
               "device": "sg13_lv_nmos", "bulk": "0"},
    "source": {"cell": "source_boost", "sense": "p", "idle_sense": "0",     "idle_reference": "{vdd}",
               "device": "sg13_lv_pmos", "bulk": "vdd"},
}
BOOSTER_SPAN_UP = 0.03
BOOSTER_PINS = (0.12, 0.16, 0.2, 0.25, 0.3, 0.4)


def booster_pins(vdd):
    """Pin levels at which the booster is swept, up to mid-rail."""
    return [pin for pin in BOOSTER_PINS if pin < vdd / 2] + [vdd / 2]


def booster_files(bank, range_name, index):
    stem = f"booster_{bank}_{range_name}_{index}"
    return f"{stem}_up.txt", f"{stem}_down.txt"


def booster_deck(corner, bank, range_name, reference, bias_line):
    """One pin booster driving its segment's cascode, the cascode's source on
    the sense input and its drain at the pin, with the sense input swept from
    the reference both ways at each pin level. The cascode is there for its
    gate current, which at 125 C loads the booster output by tens of nA near
    the knee. The bias line is at the scaler's level and the idle inputs sit
    where the macro puts them: idle middle nodes at the opposite rail, idle
    generator nodes at their own. An input far above the reference is left out
    because the open-loop operating point fails there at ss_cold."""
    cell = BOOSTER_CELLS[bank]
    tag = cell["sense"]
    sign = 1 if bank == "sink" else -1
    rail = "0" if bank == "sink" else "vdd"
    design = model.DESIGN[bank][range_name]
    width, length = design["cascode"]
    lines = [prologue(f"Essmir model {bank} booster transfer, {range_name} range", corner),
             "vdd vdd 0 {vdd}",
             f"vbb vbb 0 {bias_line:.6g}",
             "vdist dist 0 0",
             f"esense sense {rail} dist 0 {sign}",
             f"vpin pin {rail} 0"]
    lines += [f"v{node} {node} 0 {{{level}*vdd}}" for node, level in enables(range_name)]
    for name in model.RANGES:
        if name == range_name:
            level = f"{reference:.6g}" if bank == "sink" else f"{{vdd-{reference:.6g}}}"
            lines.append(f"vx_{name} vx_{name} 0 {level}")
            lines.append(f"v{tag}_{name} sense {tag}_{name} 0")
        else:
            lines.append(f"vx_{name} vx_{name} 0 {cell['idle_reference']}")
            lines.append(f"v{tag}_{name} {tag}_{name} 0 {cell['idle_sense']}")
    lines.append(f"xboost vdd 0 vbb off offb en_lo en_mid en_hi enb_lo enb_mid enb_hi"
                 f" vx_lo vx_mid vx_hi {tag}_lo {tag}_mid {tag}_hi vc_lo vc_mid vc_hi {cell['cell']}")
    lines.append(f"xload pin vc_{range_name} sense {cell['bulk']} {cell['device']}"
                 f" w={design['c'] * width:.4g} l={length:.4g} ng={design['c']}")

    outputs = []
    lines.append(".control")
    for index, pin in enumerate(booster_pins(corner["vdd"])):
        up, down = booster_files(bank, range_name, index)
        lines += [f"alter vpin dc={sign * pin:.6g}",
                  f"dc vdist {reference:.6g} {reference + BOOSTER_SPAN_UP:.6g} 0.02m",
                  f"wrdata {up} v(vc_{range_name})",
                  f"dc vdist {reference:.6g} 0 -0.05m",
                  f"wrdata {down} v(vc_{range_name})"]
        outputs += [up, down]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tuple(outputs)


def read_booster(folder, bank, range_name, vdd):
    """Sense input and cascode gate at each pin level, all as distances from
    the bank's rail. Returns the pins, the rising input and one gate row a pin."""
    rows = []
    for index, _ in enumerate(booster_pins(vdd)):
        up_file, down_file = booster_files(bank, range_name, index)
        up, (rising,) = read_columns(folder / up_file, 1, monotonic=False)
        down, (falling,) = read_columns(folder / down_file, 1, monotonic=False)
        sweep = np.concatenate([down[::-1], up[1:]])
        gate = np.concatenate([falling[::-1], rising[1:]])
        if bank == "source":
            gate = vdd - gate
        if np.any(np.diff(sweep) <= 0):
            raise SimulationError(f"{bank} {range_name} booster sweep does not rise")
        if rows and (len(sweep) != len(rows[0][0]) or np.max(np.abs(sweep - rows[0][0])) > 1e-9):
            raise SimulationError(f"{bank} {range_name} booster sweeps differ between pin levels")
        rows.append((sweep, gate))
    return booster_pins(vdd), rows[0][0], [gate for _, gate in rows]


# ------------------------------------------------------------------------------
# Idle segments
# ------------------------------------------------------------------------------
def trim_code_levels(code, on, off, outputs=4, bits=5):
    """Trim input nodes of a bank, every output at one code, bit 0 first."""
    return [on if (code >> bit) & 1 else off for _ in range(outputs) for bit in range(bits)]


def idle_deck(corner):
    """Both banks with every segment idle, as the off code leaves them, and the
    pins swept from their rails. On a range this counts that range's own
    segment idle as well, which on the 0.25 uA range, the one that it moves,
    is the smallest cascode of the pin."""
    lines = [prologue("Essmir model idle pin leakage", corner),
             "vdd vdd 0 {vdd}",
             "vpin pin 0 0",
             "esnk snk 0 pin 0 1",
             "esrc src vdd pin 0 -1"]
    for index in range(4):
        lines += [f"vsnk{index} snk snk{index} 0", f"vsrc{index} src{index} src 0"]

    # idle cascode gates at the pin's own rail, middle nodes left to the lifts
    sink_middles = " ".join(f"n{name}{index}" for name in "lmh" for index in range(4))
    source_middles = " ".join(f"p{name}{index}" for name in "lmh" for index in range(4))
    # trim lines at the rail, as the off scaler leaves them, and every code at 16
    sink_codes = " ".join(trim_code_levels(16, "vdd", "0"))
    source_codes = " ".join(trim_code_levels(16, "0", "vdd"))
    lines.append("xsinks vdd 0 0 0 0 0 0 0 " + " ".join(["0"] * 12) + f" {sink_middles}"
                 f" snk0 snk1 snk2 snk3 0 0 0 {sink_codes} nsink_bank")
    lines.append("xsources vdd 0 0 0 0 vdd vdd vdd " + " ".join(["vdd"] * 12) + f" {source_middles}"
                 f" src0 src1 src2 src3 vdd vdd vdd {source_codes} psrc_bank")
    lines += [".control",
              f"dc vpin 0 {corner['vdd'] - 0.02:.4g} {SWEEP_STEP}",
              "let sink = (i(vsnk0) + i(vsnk1) + i(vsnk2) + i(vsnk3))/4",
              "let source = (i(vsrc0) + i(vsrc1) + i(vsrc2) + i(vsrc3))/4",
              "wrdata idle.txt sink source",
              ".endc", ".end", ""]
    return "\n".join(lines), ("idle.txt",)


# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------
def device_block(tag, kind, width, length, current, source):
    """A unit device biased by a diode copy at 'current', its drain on vsw and a
    second copy with its gate on vgsw, both with the source at 'source' from the rail."""
    model_name = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    size = f"w={width:.4g} l={length:.4g} ng=1"
    sign = 1 if kind == "nmos" else -1
    bulk = "0" if kind == "nmos" else "vdd"
    src = f"{{{'' if kind == 'nmos' else 'vdd-'}{source:.6g}}}"
    feed = f"0 g_{tag}" if kind == "nmos" else f"g_{tag} 0"
    return [
        f"* {tag}",
        f"vs_{tag} s_{tag} 0 {src}",
        f"i_{tag} {feed} dc {current:.6g} ac 1",
        f"xr_{tag} g_{tag} g_{tag} s_{tag} {bulk} {model_name} {size}",
        f"e_{tag} d_{tag} s_{tag} vsw 0 {sign}",
        f"vm_{tag} d_{tag} dt_{tag} 0",
        f"xt_{tag} dt_{tag} g_{tag} s_{tag} {bulk} {model_name} {size}",
        f"eg_{tag} gg_{tag} s_{tag} vgsw 0 {sign}",
        f"vdg_{tag} dg_{tag} s_{tag} {sign * 0.5}",
        f"vmg_{tag} dg_{tag} dgt_{tag} 0",
        f"xg_{tag} dgt_{tag} gg_{tag} s_{tag} {bulk} {model_name} {size}",
    ]


def noise_block(tag, kind, width, length):
    """Copy of the unit on the diode's gate through an RC that shorts the diode's noise."""
    model_name = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    bulk = "0" if kind == "nmos" else "vdd"
    drain = "0.6" if kind == "nmos" else "{vdd-0.6}"
    return [
        f"rn_{tag} g_{tag} gn_{tag} 1meg",
        f"cn_{tag} gn_{tag} s_{tag} 1",
        f"vn_{tag} dn_{tag} 0 {drain}",
        f"xn_{tag} dn_{tag} gn_{tag} s_{tag} {bulk} {model_name} w={width:.4g} l={length:.4g} ng=1",
        f"hn_{tag} no_{tag} 0 vn_{tag} 1",
    ]


def device_deck(corner, devices, stage_name, noise_tags=()):
    """devices: tag -> (kind, width, length, current, source)."""
    lines = [prologue("Essmir model unit devices", corner), "vdd vdd 0 {vdd}", "vsw vsw 0 0", "vgsw vgsw 0 0"]
    for tag, (kind, width, length, current, source) in devices.items():
        lines += device_block(tag, kind, width, length, current, source)
        if tag in noise_tags:
            lines += noise_block(tag, kind, width, length)
    tags = list(devices)
    control = [".control",
               f"dc vsw 0 0.6 {SWEEP_STEP}",
               f"wrdata {stage_name}_drain.txt " + " ".join(f"i(vm_{tag})" for tag in tags),
               f"dc vgsw 0 1.0 {SWEEP_STEP}",
               f"wrdata {stage_name}_gate.txt " + " ".join(f"i(vmg_{tag})" for tag in tags)]
    outputs = [f"{stage_name}_drain.txt", f"{stage_name}_gate.txt"]
    # each noise run leaves its integrated plot current, the spectrum before it
    for tag in noise_tags:
        control += [f"noise v(no_{tag}) i_{tag} dec 10 10 1meg",
                    "setplot previous",
                    f"wrdata noise_{tag}.txt onoise_spectrum"]
        outputs.append(f"noise_{tag}.txt")
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""]), tags, outputs


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def fit_drain_sweep(vds, current, ratio, ut):
    """Forward current, inversion coefficient and length modulation from I(VDS) at fixed gate."""
    current = np.abs(current)
    keep = (vds >= FIT_SPAN[0]) & (vds <= FIT_SPAN[1])
    if np.count_nonzero(keep) < 50 or np.any(current[keep] <= 0):
        raise SimulationError("drain sweep has too few points or no current")
    vds, current = vds[keep], current[keep]

    def shape(p):
        forward, ic, early, knee = np.exp(p)
        device = {"early_voltage": early, "clm_voltage": knee}
        pinch = ut * model.inverse_interpolation(ic)
        channel = forward - forward / ic * model.interpolation((pinch - vds) / ut)
        return channel * model.length_modulation(device, vds)

    level = np.log(current[-1])
    fit = least_squares(lambda p: np.log(np.maximum(shape(p), 1e-30) / current),
                        [level, np.log(2.0), np.log(3.0), np.log(0.1)],
                        bounds=([level - 2, np.log(1e-3), np.log(0.05), np.log(1e-3)],
                                [level + 2, np.log(1e3), np.log(1e4), np.log(100)]))
    forward, ic, early, knee = np.exp(fit.x)
    return {"specific_current": forward / (ic * ratio), "early_voltage": early, "clm_voltage": knee,
            "forward": forward, "ic": ic, "fit_error": float(np.max(np.abs(fit.fun)))}


def fit_gate_sweep(vgs, current, source, device, ut, window):
    """Slope factor and threshold from I(VG) in saturation, with Is and VA held."""
    current = np.abs(current)
    low, high = window
    keep = (current >= low) & (current <= high)
    if np.count_nonzero(keep) < 8:
        raise SimulationError("gate sweep has too few points in its window")
    gate = source + vgs[keep]
    current = current[keep]
    scale = device["ratio"] * device["specific_current"] * model.length_modulation(device, 0.5)

    def residual(p):
        kappa, threshold = p
        return np.log(scale * model.interpolation((kappa * (gate - threshold) - source) / ut) / current)

    fit = least_squares(residual, [0.75, 0.3], bounds=([0.3, -0.5], [1.0, 1.0]))
    return {"kappa": float(fit.x[0]), "threshold": float(fit.x[1]),
            "gate_fit_error": float(np.max(np.abs(fit.fun)))}


def unit_ratio(size):
    width, length = size
    return width / length


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def mismatch_coefficients():
    """Pelgrom coefficients of the kit (mV um and fraction um for threshold and mobility)."""
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS / "models/sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's mismatch library: {error}") from None
    values = {}
    for kind in ("nmos", "pmos"):
        for key, name in (("threshold", "delvto"), ("mobility", "factuo")):
            match = re.search(rf"sg13g2_lv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise SimulationError(f"no {name} coefficient for {kind} in {path}")
            values.setdefault(kind, {})[key] = float(match.group(1))
    return values


BANK_CELLS = {"sink": "nsink_bank", "source": "psrc_bank"}
RANGE_LETTERS = {"hi": "H", "mid": "M", "lo": "L"}
SIZE = re.compile(r"\bw=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)")


def trim_cells(text, where="bank"):
    """Trim cell (W, L in m) and replica count of each range, from output 0
    of a bank's device list. Every bit must be 2^b cells of the same size."""
    sizes = {}
    for line in text.splitlines():
        words = line.split()
        match = SIZE.search(line)
        if words and match and re.fullmatch(r"MT0[HML][0-4]|MR[HML]", words[0]):
            sizes[words[0]] = (float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6, int(match.group(3)))
    found = {}
    for range_name, letter in RANGE_LETTERS.items():
        try:
            width, length, count = sizes[f"MT0{letter}0"]
            bits = [sizes[f"MT0{letter}{bit}"] for bit in range(model.BITS)]
            replica = sizes[f"MR{letter}"]
        except KeyError as error:
            raise SimulationError(f"{where}: no trim device {error}") from None
        for bit, (bit_width, bit_length, bit_count) in enumerate(bits):
            if bit_count != 2 ** bit or abs(bit_width - 2 ** bit * width) > 1e-3 * bit_width or bit_length != length:
                raise SimulationError(f"{where}: bit {bit} of the {range_name} range is not {2 ** bit} cells")
        if count != 1 or abs(replica[0] - replica[2] * width) > 1e-3 * replica[0] or replica[1] != length:
            raise SimulationError(f"{where}: the {range_name} replica is not made of trim cells")
        found[range_name] = {"cell": [width, length], "replica": replica[2]}
    return found


FEED_LEGS = {"sink": "MPT", "source": "MNT"}


def trim_feed_legs(text, where="range_scaler"):
    """Bottom device (W, L in m) of the scaler leg that feeds each trim line;
    a series stack counts as one device of its summed length."""
    sizes = {}
    for line in text.splitlines():
        words = line.split()
        match = SIZE.search(line)
        if words and match and re.fullmatch(r"M[PN]T[HML]\d?", words[0]):
            sizes[words[0]] = (float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6)
    found = {bank: {} for bank in model.BANKS}
    for bank, prefix in FEED_LEGS.items():
        for range_name, letter in RANGE_LETTERS.items():
            name = prefix + letter
            stack = [size for device, size in sorted(sizes.items()) if re.fullmatch(rf"{name}\d", device)]
            if (name in sizes) == bool(stack):
                raise SimulationError(f"{where}: no single trim feed leg {name}")
            legs = stack or [sizes[name]]
            if len({width for width, _ in legs}) != 1:
                raise SimulationError(f"{where}: the stack {name} has units of different widths")
            found[bank][range_name] = [legs[0][0], sum(length for _, length in legs)]
    return found


def read_trim_cells(bank):
    path = ROOT / "xschem" / f"{BANK_CELLS[bank]}.cir"
    try:
        return trim_cells(path.read_text(), path.name)
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None


def stage(folder, name, text, outputs, simulate):
    """Run a deck, or with simulate False take the log and outputs that an
    earlier run left in folder."""
    if simulate:
        return run_deck(folder, name, text, outputs)
    try:
        log = (folder / f"{name}.log").read_text()
    except OSError as error:
        raise SimulationError(f"no earlier run of {name}: {error}") from None
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"no earlier {output}")
    return log


def stages(folder, jobs, simulate):
    """Run independent decks side by side, each a single-threaded ngspice:
    jobs is a list of (name, text, outputs). Every deck runs to its end, and
    then the first failure in the order of jobs is raised. With simulate
    False, take the logs and outputs of an earlier run."""
    if not simulate:
        return [stage(folder, name, text, outputs, False) for name, text, outputs in jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(len(jobs), 1)) as pool:
        futures = [pool.submit(run_deck, folder, name, text, outputs) for name, text, outputs in jobs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def side_folder(folder, name):
    """A folder of its own, with its own .spiceinit, for a deck that writes a
    file name that another deck running beside it writes too."""
    side = pathlib.Path(folder) / name
    side.mkdir(exist_ok=True)
    write_spiceinit(side)
    return side


def characterize(corner, folder, simulate=True, booster_ranges=model.RANGES):
    """corner: dict with name, header, netlist, vdd, temp. Boosters are
    characterised on booster_ranges only. Returns the parameter set."""
    folder = pathlib.Path(folder)
    if simulate:
        write_spiceinit(folder)
    ut = model.thermal_voltage(corner["temp"])
    params = {"temp": corner["temp"], "vdd": corner["vdd"], "corner": corner["name"],
              "regulated": {"sink": True, "source": True},
              "feeds": {bank: {} for bank in model.BANKS},
              "devices": {bank: {name: {} for name in model.RANGES} for bank in model.BANKS},
              "mismatch": mismatch_coefficients()}

    # generator and trim feeds and booster levels
    levels = {}
    params["trim"] = {bank: read_trim_cells(bank) for bank in model.BANKS}
    path = ROOT / "xschem" / "range_scaler.cir"
    try:
        legs = trim_feed_legs(path.read_text(), path.name)
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    for bank in model.BANKS:
        for range_name in model.RANGES:
            params["trim"][bank][range_name]["leg"] = legs[bank][range_name]
    for range_name in model.RANGES:
        text, names, outputs = bias_deck(corner, range_name)
        figures = read_figures(stage(folder, f"bias_{range_name}", text, outputs, simulate), names)
        for bank in model.BANKS:
            params["feeds"][bank][range_name] = {leg: figures[f"feed_{bank}_{leg}"] for leg in ("m1", "cascode")}
            params["trim"][bank][range_name]["feed"] = figures[f"feed_{bank}_trim"]
        levels[range_name] = figures

    # booster transfer on each range that is asked for, and the idle segments
    # on the pins, side by side: no deck reads another's output
    jobs, references = [], {}
    for bank in model.BANKS:
        for range_name in booster_ranges:
            figures = levels[range_name]
            reference = figures[f"{bank}_reference"]
            if bank == "source":
                reference = corner["vdd"] - reference
            references[bank, range_name] = reference
            text, outputs = booster_deck(corner, bank, range_name, reference, figures["bias_line"])
            jobs.append((f"booster_{bank}_{range_name}", text, outputs))
    text, outputs = idle_deck(corner)
    jobs.append(("idle", text, outputs))
    stages(folder, jobs, simulate)
    transfers = {}
    for (bank, range_name), reference in references.items():
        transfers[bank, range_name] = (*read_booster(folder, bank, range_name, corner["vdd"]), reference)
    pins, (sink_idle, source_idle) = read_columns(folder / "idle.txt", 2)
    params["idle"] = {"distance": pins.tolist(), "sink": sink_idle.tolist(), "source": source_idle.tolist()}

    # bottom units at the generator's unit current
    bottoms = {}
    for bank in model.BANKS:
        kind = model.DESIGN[bank]["kind"]
        for range_name in model.RANGES:
            feeds = params["feeds"][bank][range_name]
            width, length = model.DESIGN[bank][range_name]["bottom"]
            bottoms[f"{bank}_{range_name}_b"] = (kind, width, length, feeds["m1"] + feeds["cascode"], 0.0)
    noise_tags = ("sink_mid_b", "source_mid_b")
    text, tags, outputs = device_deck(corner, bottoms, "bottoms", noise_tags)
    stage(folder, "bottoms", text, outputs, simulate)
    fit_devices(folder, "bottoms", params, bottoms, tags, "bottom", ut)
    params["noise"] = {tag.split("_")[0]: unit_noise(folder / f"noise_{tag}.txt") for tag in noise_tags}

    # cascode units with their source at the generator's middle node
    cascodes = {}
    for bank in model.BANKS:
        kind = model.DESIGN[bank]["kind"]
        for range_name in model.RANGES:
            design = model.DESIGN[bank][range_name]
            feeds = params["feeds"][bank][range_name]
            bottom = params["devices"][bank][range_name]["bottom"]
            middle = model.generator_middle_node(bottom, design["m"], feeds["m1"], feeds["cascode"], ut)["middle"]
            width, length = design["cascode"]
            current = design["k"] * (feeds["m1"] + feeds["cascode"]) / design["c"]
            cascodes[f"{bank}_{range_name}_c"] = (kind, width, length, current, middle)
    text, tags, outputs = device_deck(corner, cascodes, "cascodes")
    stage(folder, "cascodes", text, outputs, simulate)
    fit_devices(folder, "cascodes", params, cascodes, tags, "cascode", ut)

    # trim cells at their replica's current
    cells = {}
    for bank in model.BANKS:
        kind = model.DESIGN[bank]["kind"]
        for range_name in model.RANGES:
            trim = params["trim"][bank][range_name]
            width, length = trim["cell"]
            cells[f"{bank}_{range_name}_t"] = (kind, width, length, trim["feed"] / trim["replica"], 0.0)
    text, tags, outputs = device_deck(corner, cells, "trims")
    stage(folder, "trims", text, outputs, simulate)
    fit_devices(folder, "trims", params, cells, tags, "trim", ut)

    # scaler legs that feed the trim lines, of the opposite kind to their bank
    legs = {}
    for bank in model.BANKS:
        kind = "pmos" if model.DESIGN[bank]["kind"] == "nmos" else "nmos"
        for range_name in model.RANGES:
            trim = params["trim"][bank][range_name]
            width, length = trim["leg"]
            legs[f"{bank}_{range_name}_l"] = (kind, width, length, trim["feed"], 0.0)
    text, tags, outputs = device_deck(corner, legs, "legs")
    stage(folder, "legs", text, outputs, simulate)
    fit_devices(folder, "legs", params, legs, tags, "leg", ut)

    # booster fits need the cascode that each booster drives
    params["boosters"] = {bank: {} for bank in model.BANKS}
    for (bank, range_name), (pins, sweep, gates, reference) in transfers.items():
        try:
            booster = fit_booster(params, bank, range_name, sweep, gates[-1], reference, ut)
        except SimulationError as error:
            raise SimulationError(f"{bank} {range_name} booster: {error}") from None
        booster.update(pins=list(pins), input=(sweep - reference).tolist(), gate=[gate.tolist() for gate in gates])
        params["boosters"][bank][range_name] = booster
    return params


def fit_devices(folder, stage_name, params, devices, tags, role, ut):
    vds, drains = read_columns(folder / f"{stage_name}_drain.txt", len(tags))
    vgs, gates = read_columns(folder / f"{stage_name}_gate.txt", len(tags))
    for tag, drain, gate in zip(tags, drains, gates):
        bank, range_name, _ = tag.split("_")
        kind, width, length, current, source = devices[tag]
        ratio = unit_ratio((width, length))
        device = {"ratio": ratio}
        device.update(fit_drain_sweep(vds, drain, ratio, ut))

        # a boosted cascode runs up to a far higher gate than the generator's
        boosted = model.DESIGN[bank][range_name]["boosted"] and params["regulated"][bank]
        high = 40 if (role == "cascode" and boosted) else 10
        device.update(fit_gate_sweep(vgs, gate, source, device, ut, (current / 10, current * high)))
        device["source"] = source
        device["current"] = current
        params["devices"][bank][range_name][role] = device


def unit_noise(path):
    """Drain current noise PSD of one unit at 1 kHz, A^2/Hz."""
    frequency, (density,) = read_columns(path, 1)
    if np.any(density <= 0):
        raise SimulationError(f"{path}: noise density is not positive")
    return float(np.exp(np.interp(np.log(1e3), np.log(frequency), np.log(density)))) ** 2


def fit_booster(params, bank, range_name, sweep, output, reference, ut):
    """Gain, offset and ceiling of a booster about the gate that its cascode
    needs, from its transfer with the pin at mid-rail. Sweep and output are
    distances from the bank's rail, sweep rising."""
    design = model.DESIGN[bank][range_name]
    device = params["devices"][bank][range_name]["cascode"]
    cascode = model.units(device, design["c"])
    feeds = params["feeds"][bank][range_name]
    current = design["k"] * (feeds["m1"] + feeds["cascode"])

    offset = 0.0
    falling = output[::-1]
    for _ in range(5):
        pinch = model.pinch_off_for_forward_current(cascode, current, reference + offset, ut)
        balance = device["threshold"] + pinch / device["kappa"]
        if not falling.min() < balance < falling.max():
            raise SimulationError(f"output never crosses the balance gate {balance:.3f} V")
        crossing = float(np.interp(balance, falling, sweep[::-1]))
        offset = crossing - reference
    slope = np.gradient(output, sweep)
    gain = float(-np.interp(crossing, sweep, slope))
    if gain <= 1:
        raise SimulationError("gain is not above 1 at the balance point")
    return {"gain": gain, "offset": offset, "ceiling": float(output.max()),
            "gate_at_balance": float(balance), "reference": reference}
