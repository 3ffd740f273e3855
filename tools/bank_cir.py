#!/usr/bin/env python3
# ==============================================================================
# bank_cir.py                   Writes the two output bank device lists
# ==============================================================================
"""Write xschem/nsink_bank.cir and xschem/psrc_bank.cir.

Each of the four outputs of a bank has three segments, one per range. The
trim cells of a segment repeat for five bits and four outputs, so the lists
are typed here and the schematics are typed from them by type_schematic.py.

    bank_cir.py [--check]
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 5

# Trim replica of each range: REPLICA cells in parallel take one scaler unit,
# which is a sixteenth of the bank's output current, so the step is
# Iu / (16 REPLICA) = 0.231% of Iu on every range. A cell passes 3 to 6% less
# than a replica cell, because it sees the middle node where the replica sees
# its own VGS or more, so 27 cells rather than 28 put the step and code 16
# nearest their design (design note 45).
REPLICA = 27


# ------------------------------------------------------------------------------
# Sink bank
# ------------------------------------------------------------------------------
SINK_SEGMENTS = {
    # range: (middle node, gate line, cascode gate, enable, fixed units, partial unit,
    #         cascode, lift, cell, switch)
    "H": dict(
        node="NH", gate="VGN_HI", cascode="VCH", enable="EN_HI", trim="VGT_HI",
        fixed=("w=18u l=1u ng=3", "3 units of M2H, IC about 2 at 41.9 uA"),
        cas=("w=20u l=5u ng=2", "4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage"),
        lift=("w=0.15u l=2u ng=1", "lifts the middle node when off, so the cascode is reverse biased"),
        cell=("0.6u", "11u", "6.6 um2 keeps DNL under 0.5 LSB at 3 sigma, density of the segment"),
        switch="single",
    ),
    "M": dict(
        node="NM", gate="VGN_MID", cascode="VCM", enable="EN_MID", trim="VGT_MID",
        fixed=("w=19.2u l=10u ng=3", "3 units of M2M"),
        cas=("w=5u l=5u ng=1", "one square and one drain finger for little pin leakage"),
        lift=("w=0.15u l=2u ng=1", "off lift"),
        cell=("0.32u", "55u", "17.6 um2 for DNL at 3 sigma, density of the segment"),
        switch="single",
    ),
    "L": dict(
        node="NL", gate="VGN_LO", cascode="VCL", enable="EN_LO", trim="VGT_LO",
        fixed=("w=1.8u l=10u ng=3", "3 units of M2L"),
        cas=("w=2.5u l=5u ng=1", "half a square, one drain finger"),
        lift=("w=0.15u l=2u ng=1", "off lift"),
        cell=("0.15u", "120u", "18 um2 for DNL at 3 sigma, at 0.4 of the segment density, which the source switch allows"),
        switch="tee",
    ),
}


def sink_bank():
    lines = [
        "* ==============================================================================",
        "* nsink_bank.cir                Four regulated NMOS sinks with trim cells",
        "* ==============================================================================",
        "* Written by tools/bank_cir.py; do not edit.",
    ]
    ports = [("VDD", "inout"), ("VSS", "inout"), ("EN_LO", "in"), ("EN_MID", "in"), ("EN_HI", "in"),
             ("VGN_LO", "in"), ("VGN_MID", "in"), ("VGN_HI", "in")]
    ports += [(f"VC{r}{i}", "in") for r in "LMH" for i in range(4)]
    ports += [(f"N{r}{i}", "out") for r in "LMH" for i in range(4)]
    ports += [(f"ISNK{i}", "inout") for i in range(4)]
    ports += [("VGT_LO", "inout"), ("VGT_MID", "inout"), ("VGT_HI", "inout")]
    ports += [(f"TRIM{i}_{b}", "in") for i in range(4) for b in range(BITS)]
    lines += [f".port {name:<8} {direction}" for name, direction in ports]

    for i in range(4):
        lines += ["", f"* sink {i}"]
        for r in "HML":
            seg = SINK_SEGMENTS[r]
            node = f"{seg['node']}{i}"
            lines.append(f"MB{i}{r}  {node} {seg['gate']} VSS VSS nmos {seg['fixed'][0]} ; {seg['fixed'][1]}")
            lines += partial(i, r, seg, node, "nmos", "VSS", "under")
            lines.append(f"MC{i}{r}  ISNK{i} {seg['cascode']}{i} {node} VSS nmos {seg['cas'][0]} ; {seg['cas'][1]}")
            lines.append(f"MS{i}{r}  {node} {seg['enable']} VDD VDD pmos {seg['lift'][0]} ; {seg['lift'][1]}")
            lines += sink_trim(i, r, seg, node)

    # The narrow 0.25 uA cells pass 0.45 nA at VGS = 0 at ff_hot, so their line
    # sits near 50 mV there: a replica diode would be out of saturation, and
    # the gate current of the cells that are off would pull the line with the
    # code. A follower holds the replica's drain one VGS above the line.
    lines += replicas(SINK_SEGMENTS, "nmos", "VSS", LOW_LINE, SINK_FOLLOWER)
    return "\n".join(lines) + "\n"


# gate line of the 0.25 uA sink cells, driven by the follower
LOW_LINE = "VGL_LO"


def partial(i, r, seg, node, kind, rail, side):
    """The fourth unit's fixed part: a unit over six units, six sevenths of a unit."""
    upper, lower = partial_sizes(seg)
    middle = f"X{node}"
    return [f"MF{i}{r}  {node} {seg['gate']} {middle} {rail} {kind} {upper} ; a unit in series with six, six sevenths of a unit at every corner",
            f"MQ{i}{r}  {middle} {seg['gate']} {rail} {rail} {kind} {lower} ; the six units {side} it"]


# follower of each bank's 0.25 uA trim line: drain rail, follower and bias sizes
SINK_FOLLOWER = ("VDD", "w=0.3u l=1u ng=1 ; follower, drain of the replica about 0.1 V above the line at ff_hot",
                 "w=2.4u l=10u ng=4 ; follower bias, 4 units of M2L")
SOURCE_FOLLOWER = ("VSS", "w=1u l=1u ng=1 ; follower, drain of the replica below the line",
                   "w=8u l=5u ng=4 ; follower bias, 4 units of M2L")


def replicas(segments, kind, rail, low_line, follower):
    """Diode replicas of the 25 uA and 2.5 uA trim lines, and the 0.25 uA
    replica with the follower that drives its cells' line."""
    lines = ["", "* trim replicas, one scaler unit each"]
    for r in "HM":
        seg = segments[r]
        width, length, _ = seg["cell"]
        lines.append(f"MR{r}   {seg['trim']} {seg['trim']} {rail} {rail} {kind} w={scale(width, REPLICA)} l={length} ng={REPLICA}"
                     f" ; {REPLICA} cells set the trim line for one scaler unit")
    seg = segments["L"]
    width, length, _ = seg["cell"]
    drain, follower_size, bias_size = follower
    feed = "take one scaler unit on their drain" if kind == "nmos" else "give one scaler unit from their drain"
    lines.append(f"MRL   {seg['trim']} {low_line} {rail} {rail} {kind} w={scale(width, REPLICA)} l={length} ng={REPLICA}"
                 f" ; {REPLICA} cells {feed}")
    lines.append(f"MYL   {drain} {seg['trim']} {low_line} {'VSS' if kind == 'nmos' else 'VDD'} {kind} {follower_size}")
    lines.append(f"MXL   {low_line} {seg['gate']} {rail} {rail} {kind} {bias_size}")
    lines.append(f"CRL   {seg['trim']} {rail} cmim w=36u l=36u ; 2 pF on the replica drain, the loop's dominant pole")
    return lines


def partial_sizes(seg):
    """Sizes of the upper unit and the six units under it."""
    unit, length, _ = unit_size(seg)
    return f"w={unit:.4g}u l={length} ng=1", f"w={6 * unit:.4g}u l={length} ng=6"


def unit_size(seg):
    """Finger width (um), length and count of a segment's fixed units."""
    words = dict(word.split("=") for word in seg["fixed"][0].split())
    units = int(words["ng"])
    return float(words["w"].rstrip("u")) / units, words["l"], units


def sink_trim(i, r, seg, node):
    width, length, reason = seg["cell"]
    lines = []
    for b in reversed(range(BITS)):
        source = f"T{node}_{b}"
        count = 2 ** b
        why = reason if b == 0 else f"{count} cells"
        line = LOW_LINE if r == "L" else seg["trim"]
        lines.append(f"MT{i}{r}{b} {node} {line} {source} VSS nmos w={scale(width, count)} l={length} ng={count} ; {why}")
        gate = f"TRIM{i}_{b}"
        if seg["switch"] == "single":
            sw = scale("0.3u", count) if r == "H" else "0.3u"
            why = ("source switch scaled with the bit, a few mV at most across it" if r == "H"
                   else "source switch, under 0.3 mV at 16 cells")
            lines.append(f"MW{i}{r}{b} {source} {gate} VSS VSS nmos w={sw} l=0.13u ng=1 ; {why}")
        else:
            tee = f"U{node}_{b}"
            lines.append(f"MW{i}{r}{b} {source} {gate} {tee} VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA")
            lines.append(f"MV{i}{r}{b} {tee} {gate} VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch")
            lines.append(f"MU{i}{r}{b} {tee} {gate} VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off")
    return lines


# ------------------------------------------------------------------------------
# Source bank
# ------------------------------------------------------------------------------
LIFT = ("w=0.3u l=0.13u ng=1", "pulls the middle node down to about a PMOS threshold when idle; "
        "selected, its gate sits above its source and it leaks far less than an NMOS lift")

SOURCE_SEGMENTS = {
    "H": dict(
        node="PH", gate="VGP_HI", cascode="VCH", enable="EN_HI", trim="VGTP_HI",
        fixed=("w=48u l=1u ng=3", "3 units of M2H, IC about 2 at 41.9 uA"),
        cas=("w=9u l=0.5u ng=4", "18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter"),
        cell=("1.6u", "11u", "17.6 um2, density of the segment"),
        switch="single",
    ),
    "M": dict(
        node="PM", gate="VGP_MID", cascode="VCM", enable="EN_MID", trim="VGTP_MID",
        fixed=("w=21u l=4.4u ng=3", "3 units of M2M"),
        cas=("w=3u l=0.5u ng=2", "6 squares, one drain finger for little pin leakage"),
        cell=("0.35u", "24.5u", "8.6 um2 for DNL at 3 sigma, density of the segment"),
        switch="tee",
    ),
    "L": dict(
        node="PL", gate="VGP_LO", cascode="VCL", enable="EN_LO", trim="VGTP_LO",
        fixed=("w=6u l=5u ng=3", "3 units of M2L"),
        cas=("w=1u l=0.5u ng=1", "2 squares, the smallest drain"),
        cell=("0.2u", "55u", "11 um2 for DNL at 3 sigma, density of the segment"),
        switch="tee",
    ),
}


def source_bank():
    lines = [
        "* ==============================================================================",
        "* psrc_bank.cir                 Four regulated PMOS sources with trim cells",
        "* ==============================================================================",
        "* Written by tools/bank_cir.py; do not edit.",
    ]
    ports = [("VDD", "inout"), ("VSS", "inout"), ("EN_LO", "in"), ("EN_MID", "in"), ("EN_HI", "in"),
             ("VGP_LO", "in"), ("VGP_MID", "in"), ("VGP_HI", "in")]
    ports += [(f"VC{r}{i}", "in") for r in "LMH" for i in range(4)]
    ports += [(f"P{r}{i}", "out") for r in "LMH" for i in range(4)]
    ports += [(f"ISRC{i}", "inout") for i in range(4)]
    ports += [("VGTP_LO", "inout"), ("VGTP_MID", "inout"), ("VGTP_HI", "inout")]
    ports += [(f"TRIMB{i}_{b}", "in") for i in range(4) for b in range(BITS)]
    lines += [f".port {name:<8} {direction}" for name, direction in ports]

    for i in range(4):
        lines += ["", f"* source {i}"]
        for r in "HML":
            seg = SOURCE_SEGMENTS[r]
            node = f"{seg['node']}{i}"
            lines.append(f"MB{i}{r}  {node} {seg['gate']} VDD VDD pmos {seg['fixed'][0]} ; {seg['fixed'][1]}")
            lines += partial(i, r, seg, node, "pmos", "VDD", "over")
            lines.append(f"MC{i}{r}  ISRC{i} {seg['cascode']}{i} {node} VDD pmos {seg['cas'][0]} ; {seg['cas'][1]}")
            lines.append(f"MS{i}{r}  {node} {seg['enable']} VSS VDD pmos {LIFT[0]} ; {LIFT[1]}")
            lines += source_trim(i, r, seg, node)
        lines.append(f"XW{i}   ISRC{i} VSS cpara c=30f ; estimated wire load to the pin")

    # As on the sinks, a follower drives the 0.25 uA cells' gate line, so the
    # line no longer settles on the 20 us of a replica diode and the cells'
    # gate current does not move it with the code.
    lines += replicas(SOURCE_SEGMENTS, "pmos", "VDD", LOW_SOURCE_LINE, SOURCE_FOLLOWER)
    return "\n".join(lines) + "\n"


# gate line of the 0.25 uA source cells, driven by the follower
LOW_SOURCE_LINE = "VGLP_LO"


def source_trim(i, r, seg, node):
    width, length, reason = seg["cell"]
    lines = []
    for b in reversed(range(BITS)):
        source = f"T{node}_{b}"
        count = 2 ** b
        why = reason if b == 0 else f"{count} cells"
        line = LOW_SOURCE_LINE if r == "L" else seg["trim"]
        lines.append(f"MT{i}{r}{b} {node} {line} {source} VDD pmos w={scale(width, count)} l={length} ng={count} ; {why}")
        gate = f"TRIMB{i}_{b}"
        if seg["switch"] == "single":
            sw = scale("0.3u", count) if r == "H" else "0.3u"
            why = ("source switch scaled with the bit" if r == "H" else "source switch")
            lines.append(f"MW{i}{r}{b} {source} {gate} VDD VDD pmos w={sw} l=0.13u ng=1 ; {why}")
        else:
            tee = f"U{node}_{b}"
            lines.append(f"MW{i}{r}{b} {source} {gate} {tee} VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off")
            lines.append(f"MV{i}{r}{b} {tee} {gate} VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch")
            lines.append(f"MU{i}{r}{b} {tee} {gate} VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off")
    return lines


def full_unit(seg):
    """Size of the untrimmed bottom of a segment: the fixed units and one more."""
    width, length, units = unit_size(seg)
    return f"w={width * (units + 1):.4g}u l={length} ng={units + 1}"


def scale(width, count):
    value = float(width.rstrip("u")) * count
    return f"{value:.4g}u"


OUTPUTS = {"xschem/nsink_bank.cir": sink_bank, "xschem/psrc_bank.cir": source_bank}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if a committed list differs")
    args = parser.parse_args(argv)
    status = 0
    for path, make in OUTPUTS.items():
        text = make()
        target = ROOT / path
        if args.check:
            if not target.exists() or target.read_text() != text:
                print(f"bank_cir: {path} differs from its generator", file=sys.stderr)
                status = 1
        else:
            target.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
