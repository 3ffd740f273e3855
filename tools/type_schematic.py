#!/usr/bin/env python3
# ==============================================================================
# type_schematic.py          Types an xschem leaf from its device list
# ==============================================================================
"""Write xschem/CELL.sch from xschem/CELL.cir.

The .cir file is a device list in SPICE order with the reason for each size
after a semicolon. Every device pin gets a net label, so the drawing is a
regular grid and the labels carry the connectivity.

    .port VDD inout
    M1  d g s b  nmos  w=2u l=4u ng=1   ; reason
    R1  p m b    rhigh w=0.5u l=20u b=0 ; reason
    C1  p m      cmim  w=10u l=10u      ; reason
    X1  p m      cpara c=5f             ; estimated wire load
"""

import argparse
import pathlib
import sys

PRIMITIVES = "sg13g2_pr"

# symbol, pin names in SPICE order, pin offsets from the origin, default params
KINDS = {
    "nmos":  (f"{PRIMITIVES}/sg13_lv_nmos.sym", ["D", "G", "S", "B"],
              [(20, -30), (-20, 0), (20, 30), (20, 0)], "sg13_lv_nmos"),
    "pmos":  (f"{PRIMITIVES}/sg13_lv_pmos.sym", ["D", "G", "S", "B"],
              [(20, 30), (-20, 0), (20, -30), (20, 0)], "sg13_lv_pmos"),
    "rhigh": (f"{PRIMITIVES}/rhigh.sym", ["P", "M"],
              [(0, -30), (0, 30)], "rhigh"),
    "rppd":  (f"{PRIMITIVES}/rppd.sym", ["P", "M"],
              [(0, -30), (0, 30)], "rppd"),
    "cmim":  (f"{PRIMITIVES}/cap_cmim.sym", ["c0", "c1"],
              [(0, -30), (0, 30)], "cap_cmim"),
    "cpara": (f"{PRIMITIVES}/cap_cpara.sym", ["c0", "c1"],
              [(0, -30), (0, 30)], "cparasitic"),
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

COLUMNS = 6
PITCH_X = 400
PITCH_Y = 200


class CirError(Exception):
    pass


def parse(text, source):
    ports, devices = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line, _, reason = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{source}:{number}"
        if words[0] == ".port":
            if len(words) != 3 or words[2] not in PIN_SYMBOLS:
                raise CirError(f"{where}: expected '.port NAME in|out|inout'")
            ports.append((words[1], words[2]))
            continue
        kind = next((w for w in words[1:] if w in KINDS), None)
        if kind is None:
            raise CirError(f"{where}: no known device kind in '{line.strip()}'")
        split = words.index(kind)
        nets, params = words[1:split], words[split + 1:]
        body = None
        if kind in ("rhigh", "rppd"):
            if len(nets) != 3:
                raise CirError(f"{where}: a resistor needs plus, minus and body")
            body = nets.pop()
        if len(nets) != len(KINDS[kind][1]):
            raise CirError(f"{where}: {kind} needs {len(KINDS[kind][1])} nets")
        if any("=" not in p for p in params):
            raise CirError(f"{where}: parameters must be name=value")
        if any(p.split("=")[0] == "m" for p in params):
            raise CirError(f"{where}: repeat the device instead of m=")
        devices.append(dict(name=words[0], kind=kind, nets=nets, body=body,
                            params=params, reason=reason.strip()))
    if not ports:
        raise CirError(f"{source}: no .port lines")
    return ports, devices


def label(x, y, net, index, flip=False):
    rotation = "0 1" if flip else "0 0"
    return f"C {{lab_pin.sym}} {x} {y} {rotation} {{name=l{index} sig_type=std_logic lab={net}}}\n"


def render(cell, ports, devices, generator_note):
    out = ["v {xschem version=3.4.8RC file_version=1.3}\n",
           "G {}\nK {}\nV {}\nS {}\nE {}\n",
           f"T {{{cell}: {generator_note}}} 0 -200 0 0 0.4 0.4 {{}}\n"]
    labels = 0

    for row, (name, direction) in enumerate(ports):
        out.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {row * 40} 0 0 "
                   f"{{name=p{row} lab={name}}}\n")

    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        symbol, _, offsets, model = KINDS[device["kind"]]
        attributes = [f"name={device['name']}", f"model={model}"]
        if device["kind"] in ("nmos", "pmos"):
            attributes.append("spiceprefix=X")
            attributes.append("m=1")
        if device["kind"] == "cpara":
            attributes.append("spiceprefix=X")
        if device["body"] is not None:
            attributes.append(f"body={device['body']}")
            attributes.append("m=1")
        if device["kind"] == "cmim":
            attributes.append("m=1")
        for param in device["params"]:
            key, value = param.split("=", 1)
            attributes.append(f"{'C' if key == 'c' else key}={value}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(attributes)}}}\n")

        for (dx, dy), net in zip(offsets, device["nets"]):
            out.append(label(x + dx, y + dy, net, labels, flip=dx < 0))
            labels += 1

        if device["reason"]:
            out.append(f"T {{{device['reason']}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}\n")
    return "".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cir", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    for path in args.cir:
        try:
            ports, devices = parse(path.read_text(), str(path))
        except (CirError, OSError) as error:
            print(f"type_schematic: {error}", file=sys.stderr)
            return 1
        note = f"typed by tools/type_schematic.py from {path.name}, edit that file"
        path.with_suffix(".sch").write_text(render(path.stem, ports, devices, note))
    return 0


if __name__ == "__main__":
    sys.exit(main())
