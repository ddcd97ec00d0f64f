#!/usr/bin/env python3
"""Writes spice/hosbiq4.spice, the cascade's top, from the table of capacitor units below.

Run from the project's root: python3 tools/cascade_top.py. Each capacitor is a base array of plain MIM units and
two banks of switched leaves (bank, bank_fine) with one driver each (bank_driver); the counts place each code's pole
frequency and Q.
"""
import sys
from pathlib import Path

OUTPUT = Path("spice/hosbiq4.spice")
COARSE_SIDE = 20.45
FINE_SIDE = 4.0

# (coarse, fine) units of the base and of the banks on band0 and band1
CAPACITORS = {
    "c1a": {"base": (5, 7), "band0": (4, 25), "band1": (10, 4)},
    "c2a": {"base": (2, 7), "band0": (1, 24), "band1": (3, 20)},
    "c1b": {"base": (2, 6), "band0": (1, 24), "band1": (4, 2)},
    "c2b": {"base": (4, 5), "band0": (5, 6), "band1": (10, 3)},
}


def mim(name, side):
    return f"XC{name} top vss sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} MF=1 m=1"


def capacitor(name, table):
    lines = [f"* {name.upper()}: base, then the banks on band0 and band1",
             f".subckt {name} top vdd vss band1 band0 ready"]
    coarse, fine = table["base"]
    lines += [mim(f"base{index}", COARSE_SIDE) for index in range(coarse)]
    lines += [mim(f"basefine{index}", FINE_SIDE) for index in range(fine)]
    for bit in ("band0", "band1"):
        coarse, fine = table[bit]
        # one driver for each bank, whose gate line runs to every switch of the bank
        lines.append(f"x{bit}_driver gate_{bit} vdd vss {bit} ready bank_driver")
        lines += [f"x{bit}_{index} top gate_{bit} vss bank" for index in range(coarse)]
        lines += [f"x{bit}_fine{index} top gate_{bit} vss bank_fine" for index in range(fine)]
    lines.append(f".ends {name}")
    return "\n".join(lines)


TOP = """\
* hosbiq4: fourth-order Butterworth cascade with four bands and power-down
.subckt hosbiq4 vdd vss vcm in out band1 band0 pd

* bias with power-down, one leg for each stage; ready opens the banks once Z has settled, and pdb clamps
* the stages' gate lines while pd is high
xbias vdd vss pd pdb ready ib_ota1a ib_ota2a ib_fol1a ib_fol2a ib_ota1b ib_ota2b ib_fol1b ib_fol2b bias4

* section A, Q 0.541: mid drives only gates, so its output stage is the light follower
xa vdd vss vcm in mid z1a z2a ib_ota1a ib_ota2a ib_fol1a pdb section
xfol2a vdd vss z2a mid mid ib_fol2a pdb follower_fast
xc1a z1a vdd vss band1 band0 ready c1a
xc2a z2a vdd vss band1 band0 ready c2a

* section B, Q 1.307, drives the ADC
xb vdd vss vcm mid out z1b z2b ib_ota1b ib_ota2b ib_fol1b pdb section
xfol2b vdd vss z2b out out ib_fol2b pdb output_follower_fast
xc1b z1b vdd vss band1 band0 ready c1b
xc2b z2b vdd vss band1 band0 ready c2b

* holds out at vcm while pd is high and the followers are off
XMhold out pd vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.ends hosbiq4
"""


def main():
    parts = ["* hosbiq4 top and its capacitor arrays, written by tools/cascade_top.py from its table; edit the table there",
             ""]
    for name, table in CAPACITORS.items():
        parts += [capacitor(name, table), ""]
    parts.append(TOP)
    OUTPUT.write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
