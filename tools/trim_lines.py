#!/usr/bin/env python3
# ==============================================================================
# trim_lines.py                 Writes the static trim code include
# ==============================================================================
"""Write benches/trim_static.inc: the 40 trim inputs of the analog core held
at the codes trim0 to trim7 (default 16), each through its own resistor.

    trim_lines.py [--check]
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "benches" / "trim_static.inc"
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
    for k in range(OUTPUTS):
        sink = k < 4
        pin = "tsnk" if sink else "tsrcb"
        lines.append(f"* output {k}")
        for b in range(BITS):
            index = 5 * (k % 4) + b
            level = f"{{{bit(f'trim{k}', b)}}}" if sink else f"{{1 - {bit(f'trim{k}', b)}}}"
            lines.append(f"etr{k}_{b} tdrv{k}_{b} 0 vdd 0 {level}")
            lines.append(f"rtr{k}_{b} tdrv{k}_{b} {pin}{index} 1k")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if the committed include differs")
    args = parser.parse_args(argv)
    if args.check:
        if not TARGET.exists() or TARGET.read_text() != text():
            print(f"trim_lines: {TARGET.name} differs from its generator", file=sys.stderr)
            return 1
        return 0
    TARGET.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
