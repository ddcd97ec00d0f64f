#!/usr/bin/env python3
"""Places the cascade's capacitor units at tt: prints a new CAPACITORS table for tools/cascade_top.py.

Run from the project's root after `make netlist4`: python3 tools/tune_cascade.py [ROUNDS]. Each round writes the
table into tools/cascade_top.py, rebuilds the netlist, runs the ac bench at tt without mismatch, and scales each
capacitor so that both sections' fitted poles reach F_TARGET_HZ / (1 + code) and their Q the Butterworth values.
A section's pole frequency goes as 1/sqrt(C1 C2) and its Q as sqrt(C2/C1), so C1 scales by (f/ft)(Q/Qt) and C2 by
(f/ft)(Qt/Q). The four codes give four totals for three unknowns (base, band0, band1), an open bank counted at
OPEN_LOAD of its units, solved by least squares on each code's relative error (code 00 weighted ten times) and
rounded to coarse and fine units. With each section fitted on its own response the rounds settle in three,
alternating only between two placements of C1a one fine unit apart; the table in tools/cascade_top.py is the last
round's of four.
"""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

F_TARGET_HZ = 38.2e6
Q_TARGET = {"a": 0.5412, "b": 1.3066}
FINE_PER_COARSE = 34.4 / 849.0
SECTIONS = {"a": ("c1a", "c2a"), "b": ("c1b", "c2b")}
# which arrays a code switches in: base always, then band0 and band1; an open bank still loads its node with its MIM
# in series with the switch's drain capacitance, about 2.7% of its own (the bank leaf's bench)
OPEN_LOAD = 0.027
CODE_BITS = np.array([[1, 0, 0], [1, 1, 0], [1, 0, 1], [1, 1, 1]], dtype=float)
CODE_LOAD = np.where(CODE_BITS > 0, 1.0, OPEN_LOAD)
GENERATOR = Path("tools/cascade_top.py")


def load_generator():
    spec = importlib.util.spec_from_file_location("cascade_top", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def units(pair):
    coarse, fine = pair
    return coarse + fine * FINE_PER_COARSE


def quantise(total):
    total = max(total, 0.0)
    coarse = int(np.floor(total + 1e-9))
    fine = int(round((total - coarse) / FINE_PER_COARSE))
    return (coarse, fine)


def run_ac():
    subprocess.run(["make", "-s", "netlist4"], check=True)
    result = subprocess.run(["signoff", "sim", "signoff/hosbiq4.toml", "ac", "--corner", "tt", "--samples", "0",
                             "--out", "build/signoff/tune-ac"], capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith("ac tt:")), None)
    if line is None:
        sys.exit("the ac bench printed no figures:\n" + result.stdout + result.stderr)
    return {key: float(value) for key, value in re.findall(r"(\w+)=(-?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(?=,|$)", line)}


def write_table(table):
    text = GENERATOR.read_text()
    body = "CAPACITORS = {\n" + "".join(
        f'    "{name}": {{"base": {tuple(entry["base"])}, '
        f'"band0": {tuple(entry["band0"])}, "band1": {tuple(entry["band1"])}}},\n' for name, entry in table.items()) + "}"
    start = text.index("CAPACITORS = {")
    end = text.index("\n}", start) + 2
    GENERATOR.write_text(text[:start] + body + text[end:])
    subprocess.run([sys.executable, str(GENERATOR)], check=True)


def step(table, figures):
    new = {name: dict(entry) for name, entry in table.items()}
    for section, (c1, c2) in SECTIONS.items():
        want = {c1: [], c2: []}
        for code in range(4):
            f = figures[f"f{section}_c{code}_mhz"] * 1e6
            q = figures[f"q{section}_c{code}"]
            scale_f = f / (F_TARGET_HZ / (1 + code))
            for name, scale_q in ((c1, q / Q_TARGET[section]), (c2, Q_TARGET[section] / q)):
                arrays = np.array([units(table[name][bit]) for bit in ("base", "band0", "band1")])
                want[name].append(CODE_LOAD[code] @ arrays * scale_f * scale_q)
        for name in (c1, c2):
            # each code's error counted relative to its own total, and code 00 ten times over: the band's ratios
            # are taken against code 00, and the four totals are not consistent with three arrays (the pole falls
            # below 1/C as it rises), so the rest is spread over codes 01 to 11
            weight = 1.0 / np.array(want[name]) * np.array([10.0, 1.0, 1.0, 1.0])
            solved, *_ = np.linalg.lstsq(CODE_LOAD * weight[:, None], np.array(want[name]) * weight, rcond=None)
            for bit, total in zip(("base", "band0", "band1"), solved):
                new[name][bit] = quantise(total)
    return new


def poles(figures):
    """Each section's fitted pole frequency and Q at each code, on one line."""
    return ", ".join(f"{s}{c} {figures[f'f{s}_c{c}_mhz']:.2f} MHz Q {figures[f'q{s}_c{c}']:.3f}"
                     for s in "ab" for c in range(4))


def main():
    rounds = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    table = {name: dict(entry) for name, entry in load_generator().CAPACITORS.items()}
    for number in range(rounds):
        figures = run_ac()
        print(f"round {number}: {poles(figures)}")
        table = step(table, figures)
        write_table(table)
        print({name: (entry["base"], entry["band0"], entry["band1"]) for name, entry in table.items()})
    figures = run_ac()
    print(f"last: {poles(figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
