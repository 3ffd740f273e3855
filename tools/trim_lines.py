#!/usr/bin/env python3
# ==============================================================================
# trim_lines.py                 Writes the static trim code include
# ==============================================================================
"""Write the trim includes of the benches: benches/trim_static.inc holds the
40 trim inputs of the analog core at the codes trim0 to trim7 (default 16),
benches/trim_swept.inc sets every output to the code given by the voltage of
node code, and benches/trim_refs.inc places the untrimmed four-unit bottom
and the fixed bottom of every segment at its own gate line and middle node.

    trim_lines.py [--check]
"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bank_cir  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 5
OUTPUTS = 8


def bit(code, b):
    return f"(floor({code}/{2 ** b}) - 2*floor({code}/{2 ** (b + 1)}))"


def text():
    lines = [
        "* ==============================================================================",
        "* trim_static.inc               Trim inputs held at static codes",
        "* ==============================================================================",
        "* Written by tools/trim_lines.py; do not edit.",
        "* Outputs 0 to 3 are the sinks (active high), 4 to 7 the sources (active low).",
        "* Each input follows the supply node vdd of the including deck.",
        ".param " + " ".join(f"trim{k}=16" for k in range(OUTPUTS)),
        "",
    ]
    def source(k, b, sink):
        level = f"{{{bit(f'trim{k}', b)}}}" if sink else f"{{1 - {bit(f'trim{k}', b)}}}"
        return f"etr{k}_{b} tdrv{k}_{b} 0 vdd 0 {level}"

    return "\n".join(lines + drivers(source)) + "\n"


def drivers(source):
    """Each trim input through 1 kohm from the source that source(k, b, sink) gives."""
    lines = []
    for k in range(OUTPUTS):
        sink = k < 4
        pin = "tsnk" if sink else "tsrcb"
        lines.append(f"* output {k}")
        for b in range(BITS):
            lines.append(source(k, b, sink))
            lines.append(f"rtr{k}_{b} tdrv{k}_{b} {pin}{5 * (k % 4) + b} 1k")
    return lines


def smooth_bit(b, node="code"):
    """Bit b of the code on a node, each step of 1 V eased over about a
    third of a step, so a transient that ramps the code sees no jump."""
    gain = 0.6 / math.sin(math.pi / 2 ** (b + 1))
    return f"min(max(0.5 - {gain:.4g}*sin({math.pi / 2 ** b:.6g}*(v({node}) + 0.5)), 0), 1)"


def swept():
    lines = [
        "* ==============================================================================",
        "* trim_swept.inc                Every trim code set by the voltage of node code",
        "* ==============================================================================",
        "* Written by tools/trim_lines.py; do not edit.",
        "* Output k takes its code from node code<k>. One volt is one code step.",
        "* Each bit is exact at whole codes and changes smoothly in between, so a",
        "* ramped code needs no step in the solution.",
    ]
    def source(k, b, sink):
        bit = smooth_bit(b, f"code{k}")
        level = bit if sink else f"(1 - {bit})"
        return f"btr{k}_{b} tdrv{k}_{b} 0 v = v(vdd)*{level}"

    return "\n".join(lines + drivers(source)) + "\n"


def references():
    lines = [
        "* ==============================================================================",
        "* trim_refs.inc                 Untrimmed and fixed bottoms beside every segment",
        "* ==============================================================================",
        "* Written by tools/trim_lines.py from the sizes in tools/bank_cir.py; do not edit.",
        "* Each reference sits on its segment's gate line with its drain held at the",
        "* segment's middle node, so i(efull...) is the untrimmed build's output and",
        "* i(efixed...) the trimmed build's bottom with every trim cell off.",
    ]
    banks = (("n", bank_cir.SINK_SEGMENTS, "nmos", "0 0"), ("p", bank_cir.SOURCE_SEGMENTS, "pmos", "vdd vdd"))
    for side, segments, kind, rails in banks:
        for r, seg in segments.items():
            full = bank_cir.full_unit(seg)
            lines.append(f"* {'sink' if side == 'n' else 'source'} segments, range {r}")
            for i in range(4):
                node = f"{seg['node']}{i}".lower()
                gate = f"xdut.{seg['gate'].lower()}"
                lines.append(f"efull{side}{r.lower()}{i} rfull{side}{r.lower()}{i} 0 xdut.{node} 0 1")
                lines.append(f"xfull{side}{r.lower()}{i} rfull{side}{r.lower()}{i} {gate} {rails} sg13_lv_{kind} {full}")
                lines.append(f"efixed{side}{r.lower()}{i} rfixed{side}{r.lower()}{i} 0 xdut.{node} 0 1")
                lines.append(f"xfixa{side}{r.lower()}{i} rfixed{side}{r.lower()}{i} {gate} {rails} sg13_lv_{kind} {seg['fixed'][0]}")
                name = f"{side}{r.lower()}{i}"
                upper, lower = bank_cir.partial_sizes(seg)
                rail = rails.split()[0]
                lines.append(f"xfixb{name} rfixed{name} {gate} xfixm{name} {rail} sg13_lv_{kind} {upper}")
                lines.append(f"xfixc{name} xfixm{name} {gate} {rails} sg13_lv_{kind} {lower}")
    return "\n".join(lines) + "\n"


# frame shifted by the register bench: sink 0 to 31 and source 0 to 0, the
# others kept at 16
SHIFT_CODES = (31, 16, 16, 16, 0, 16, 16, 16)
SHIFT_START = 60e-6
SHIFT_PERIOD = 1e-6
EDGE = 10e-9


def shifted():
    bits = [code >> b & 1 for code in SHIFT_CODES for b in reversed(range(BITS))]
    lines = [
        "* ==============================================================================",
        "* trim_shift.inc                Serial frame into the trim register",
        "* ==============================================================================",
        "* Written by tools/trim_lines.py; do not edit.",
        f"* Codes {' '.join(str(c) for c in SHIFT_CODES)} for outputs 0 to 7, output 0 first and",
        "* most significant bit first. SDI changes on the falling edge of SCK, CSB",
        "* falls half a period before the first rising edge and rises half a period",
        "* after the last falling edge, all after the supply has settled.",
    ]
    def pwl(points):
        text = " ".join(f"{t * 1e6:.3f}u {{vdd*{v}}}" for t, v in points)
        return text
    sdi, level = [(0, 0)], 0
    for k, bit in enumerate(bits):
        t = SHIFT_START + k * SHIFT_PERIOD
        if bit != level:
            sdi += [(t, level), (t + EDGE, bit)]
            level = bit
    sdi += [(SHIFT_START + len(bits) * SHIFT_PERIOD, level), (SHIFT_START + len(bits) * SHIFT_PERIOD + EDGE, 0)]
    end = SHIFT_START + len(bits) * SHIFT_PERIOD
    csb = [(0, 1), (SHIFT_START, 1), (SHIFT_START + EDGE, 0), (end + SHIFT_PERIOD / 2, 0), (end + SHIFT_PERIOD / 2 + EDGE, 1)]
    lines.append(f"vsdi  sdid 0 pwl({pwl(sdi)})")
    lines.append(f"vcsb  csbd 0 pwl({pwl(csb)})")
    half = SHIFT_PERIOD / 2
    lines.append(f"vsck  sckd 0 pulse(0 {{vdd}} {(SHIFT_START + half) * 1e6:.3f}u {EDGE * 1e9:.0f}n {EDGE * 1e9:.0f}n "
                 f"{(half - EDGE) * 1e6:.3f}u {SHIFT_PERIOD * 1e6:.3f}u {len(bits)})")
    for name in ("sdi", "csb", "sck"):
        lines.append(f"r{name}  {name}d {name} 1k")
    return "\n".join(lines) + "\n"


TARGETS = {"trim_static.inc": text, "trim_swept.inc": swept, "trim_refs.inc": references,
           "trim_shift.inc": shifted}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if a committed include differs")
    args = parser.parse_args(argv)
    status = 0
    for name, make in TARGETS.items():
        target = ROOT / "benches" / name
        if args.check:
            if not target.exists() or target.read_text() != make():
                print(f"trim_lines: {name} differs from its generator", file=sys.stderr)
                status = 1
        else:
            target.write_text(make())
    return status


if __name__ == "__main__":
    sys.exit(main())
