#!/usr/bin/env python3
# ==============================================================================
# booster_offset.py             Offset split of the sink booster
# ==============================================================================
"""Split the sink booster's input offset sigma between its matched pairs.

An operating point of the booster schematic at tt, regulating a 25 uA
segment, gives each device's gm and drain current. Each matched pair then
adds its threshold and current-factor mismatch (the kit's Pelgrom
coefficients) referred to the input through gm_pair. Writes a table to
runs/boost_offset.md.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

# threshold (V um) and current factor (um) mismatch, sg13g2_moslv_mismatch.lib
PELGROM = {"nmos": (3.9e-3, 0.005), "pmos": (2.2e-3, 0.0033)}

# matched pairs of the 25 uA range: one device of each, its kind and size (um)
PAIRS = {
    "input pair":     ("xmsh", "pmos", 16.0, 4.0),
    "folding sinks":  ("xmn1", "nmos", 1.5, 25.0),
    "output mirror":  ("xmp1", "pmos", 2.0, 2.0),
}
INPUT = "xmsh"


class OffsetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def pair_sigma(kind, width, length, gm, current, gm_input):
    """Input-referred sigma (V) of one matched pair."""
    threshold, factor = PELGROM[kind]
    area = math.sqrt(width * length)
    per_device = math.hypot(threshold / area * gm, factor / area * current)
    return math.sqrt(2) * per_device / gm_input


def split(points):
    """points maps an instance to (gm, current); returns sigma per pair and total."""
    missing = [name for name, *_ in PAIRS.values() if name not in points]
    if missing:
        raise OffsetError(f"no operating point for {', '.join(missing)}")
    gm_input = points[INPUT][0]
    if gm_input <= 0:
        raise OffsetError("the input pair has no transconductance")
    parts = {label: pair_sigma(kind, width, length, *points[name], gm_input)
             for label, (name, kind, width, length) in PAIRS.items()}
    return parts, math.sqrt(sum(value ** 2 for value in parts.values()))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
DECK = """Sink booster operating point, 25 uA range, tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
vdd   vdd 0 1.2
ibias vbb 0 0.3125u
xline vbb vbb vdd vdd sg13_lv_pmos w=4u l=4u ng=2
ven   en  0 1.2
venb  enb 0 0
vx    vx  0 0.13
xcasc mid vch nh 0 sg13_lv_nmos w=20u l=5u ng=2
vmid  mid 0 0.6
ibot  nh  0 25u
xdut vdd 0 vbb enb vdd enb enb en vdd vdd enb 0 0 vx vdd vdd nh vcl vcm vch sink_boost
.control
op
{prints}
.endc
.end
"""


def device(kind):
    return f"n{'sg13_lv_' + kind}"


def run(netlist):
    prints = "\n".join(f"print @n.xdut.{name}.{device(kind)}[gm] @n.xdut.{name}.{device(kind)}[ids]"
                       for name, kind, *_ in PAIRS.values())
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (folder / "deck.sp").write_text(DECK.format(models=MODELS, netlist=pathlib.Path(netlist).resolve(), prints=prints))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return result.stdout + result.stderr


def read_points(log):
    points = {}
    for name, kind, *_ in PAIRS.values():
        values = {}
        for quantity in ("gm", "ids"):
            match = re.search(rf"@n\.xdut\.{name}\.{device(kind)}\[{quantity}\]\s*=\s*([-+0-9.eE]+)", log)
            if match:
                values[quantity] = abs(float(match.group(1)))
        if len(values) == 2:
            points[name] = (values["gm"], values["ids"])
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "build/xschem/sink_boost.spice"))
    parser.add_argument("--commit", default="working tree")
    parser.add_argument("-o", "--output", default=str(ROOT / "runs/boost_offset.md"))
    args = parser.parse_args(argv)
    if not pathlib.Path(args.netlist).is_file():
        print(f"booster_offset: no netlist {args.netlist}", file=sys.stderr)
        return 1
    try:
        parts, total = split(read_points(run(args.netlist)))
    except OffsetError as error:
        print(f"booster_offset: {error}", file=sys.stderr)
        return 1
    lines = ["# Sink booster offset split", "",
             f"Written by make booster-offset on commit {args.commit}: an operating point of the",
             "sink_boost schematic at tt on the 25 uA range, with the kit's Pelgrom",
             "coefficients, input-referred.", "",
             "| Matched pair | Offset sigma (mV) |", "|---|---|"]
    lines += [f"| {label} | {value * 1e3:.3f} |" for label, value in parts.items()]
    lines += [f"| total | {total * 1e3:.3f} |", ""]
    pathlib.Path(args.output).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
