#!/usr/bin/env python3
# ==============================================================================
# crossings.py                  Short benches at the corner crossings
# ==============================================================================
"""Run the shortest bench of each block at the crossings and write a record."""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

BENCHES = ["loop", "startup_bound", "bias_points", "compliance_25u", "compliance_250n", "boost", "function"]

# name, corner of the specification, supply, passives taken from another corner
CROSSINGS = [
    ("ss_cold at 1.32 V",          "ss_cold", 1.32, None),
    ("ff_hot at 1.08 V",           "ff_hot",  1.08, None),
    ("ff_cold at 1.08 V",          "ff_cold", 1.08, None),
    ("ss at 125 C, bcs passives",  "ss_hot",  None, "bcs"),
]

FIGURES = re.compile(r"^(\w+) (\w+)(?: vdd=[\d.]+)?: (.*)$")
ROW     = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: (.*)$")


class CrossingError(Exception):
    pass


def crossing_config(config, corner, passives, folder):
    """Copy the configuration with one more corner whose passives differ."""
    text = pathlib.Path(config).read_text()
    root = pathlib.Path(config).resolve().parent.parent
    text = re.sub(r'^include\s*=\s*"([^"]+)"', lambda m: f'include = "{root / m.group(1)}"', text, flags=re.M)
    limits = (root / re.search(r'include = "([^"]+)"', text).group(1)).read_text()
    block = re.search(rf'\[\[corner\]\]\nname\s*=\s*"{corner}"\n(.*?)(?=\n\n|\Z)', limits, re.S)
    if not block:
        raise CrossingError(f"no corner {corner} in the limits")
    body = re.sub(r'^(res|cap|hbt)(\s*)=\s*"\w+"', rf'\1\2= "{passives}"', block.group(1), flags=re.M)
    name = f"{corner}_{passives}"
    text += f'\n[[corner]]\nname = "{name}"\n{body}\n'
    path = folder / "essmir_crossing.toml"
    path.write_text(text)
    return path, name


def parse_output(text):
    figures, rows = {}, []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows.append(row.groups())
            continue
        found = FIGURES.match(line)
        if found and found.group(1) in BENCHES:
            figures[found.group(1)] = found.group(3)
    return figures, rows


def run_case(config, corner, vdd, benches):
    command = ["signoff", "sim", str(config), *benches, "--corner", corner]
    if vdd is not None:
        command += ["--at", f"vdd={vdd}"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures, rows = parse_output(result.stdout)
    silent = [bench for bench in benches if bench not in figures]
    if silent or not rows:
        raise CrossingError(f"{' '.join(command)} printed no figures for {', '.join(silent) or 'any row'}:\n"
                            f"{result.stdout}\n{result.stderr}")
    return figures, rows


def typical_rows(config):
    """Rows that gate nothing away from typical: tt-only rows and stretch rows."""
    names = {}
    for path in (config, *re.findall(r'^include\s*=\s*"([^"]+)"', pathlib.Path(config).read_text(), re.M)):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("corners") == ["tt"]:
                    names[row["name"]] = "held at tt only"
                elif row.get("stretch"):
                    names[row["name"]] = "stretch, gates nothing"
    return names


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/essmir.toml")
    parser.add_argument("--out", default="runs/crossings.md")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    folder = pathlib.Path("build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    declared = re.findall(r'^name\s*=\s*"(\w+)"', pathlib.Path(args.config).read_text(), re.M)
    benches = [bench for bench in BENCHES if bench in declared]

    lines = ["# Crossings", "",
             f"Written by make crossings on commit {args.commit}. Each case runs the benches "
             f"{', '.join(benches)} once; the drawn cells are simulated from their extracted netlists "
             "and the others from their schematics.", ""]
    missed, typical = [], typical_rows(args.config)
    for title, corner, vdd, passives in CROSSINGS:
        config = args.config
        if passives:
            config, corner = crossing_config(args.config, corner, passives, folder)
        figures, rows = run_case(config, corner, vdd, benches)
        lines += [f"## {title}", "", "| Bench | Figures |", "|---|---|"]
        lines += [f"| {bench} | {figures.get(bench, 'no figures printed')} |" for bench in benches]
        lines += ["", "| Row | Verdict | Figure |", "|---|---|---|"]
        for name, verdict, figure in rows:
            if name in typical:
                verdict = f"{verdict}, {typical[name]}"
            lines.append(f"| {name} | {verdict} | {figure} |")
            if verdict not in ("met",) and name not in typical:
                missed.append(f"{name} at {title}: {verdict}, {figure}")
        lines.append("")
    lines += ["## Rows not met at a crossing", ""]
    lines += [f"- {item}" for item in missed] or ["None."]
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(missed) or "every row met at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
