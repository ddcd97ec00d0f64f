import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import schematic  # noqa: E402

CELLS = ["bias", "ota", "follower", "output_follower"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_current(cell, tmp_path):
    out = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, "tools/schematic.py", f"cells/{cell}.spice", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_every_device_needs_a_reason():
    text = ".subckt a vdd vss\n* first\nXM1 vdd vdd vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1\n" \
           "XM2 vdd vdd vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1\n.ends\n"
    with pytest.raises(schematic.NetlistError, match="XM2"):
        schematic.read_cell(text)


def test_multiplier_refused():
    text = ".subckt a vdd vss\n* unit\nXM1 vdd vdd vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=2\n.ends\n"
    with pytest.raises(schematic.NetlistError, match="repeat"):
        schematic.read_cell(text)


def test_pins_land_on_labels():
    text = ".subckt a p q\n* unit\nXR1 p q q sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1\n.ends\n"
    name, ports, devices = schematic.read_cell(text)
    drawn = schematic.write_schematic(name, ports, devices, "a.spice")
    assert "lab=p" in drawn and "lab=q" in drawn and "res_high_po.sym" in drawn
