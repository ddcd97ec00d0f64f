import dataclasses

import numpy as np
import pytest

from hosbiq import blocks4, cascade, measure, model, model4, raw
from hosbiq.spice import NetlistError

FREQUENCY = np.logspace(5, 9, 161)


def flat_table(value):
    return model.Table([1e3, 1e10], [value, value])


def test_ideal_cascade_gives_butterworth_poles():
    butterworth = model4.butterworth(40e6)
    (fa, qa), (fb, qb) = butterworth.poles(FREQUENCY)
    assert (fa, fb) == pytest.approx((40e6, 40e6), rel=1e-4)
    assert (qa, qb) == pytest.approx((0.5412, 1.3066), rel=1e-4)
    assert butterworth.corner_frequency(FREQUENCY) == pytest.approx(40e6, rel=3e-3)


def test_loop_poles_of_ideal_sections():
    for section, q in zip(model4.butterworth(25e6).sections, (0.5412, 1.3066)):
        assert model4.section_f0_q(section, 30e6) == pytest.approx((25e6, q), rel=1e-4)


def test_split_of_an_ideal_section_is_empty():
    section = model4.butterworth(40e6).sections[1]
    f0, q, parts, together = model4.split(section, 40e6)
    assert (f0, q) == pytest.approx((40e6, 1.3066), rel=1e-4)
    assert all(value == pytest.approx((0, 0), abs=1e-9) for value in parts.values())
    assert together == pytest.approx((0, 0), abs=1e-9)


def test_follower_lag_lowers_inverse_q_by_its_phase():
    section = model4.butterworth(40e6).sections[1]
    lag = np.radians(3.0)
    hertz = np.logspace(6, 9, 61)
    # a lag proportional to frequency, 3 degrees at 40 MHz
    gain = np.exp(-1j * lag * hertz / 40e6)
    lagging = dataclasses.replace(section, follower1=model.Follower(measured=model.Table(hertz, gain)))
    _, _, parts, _ = model4.split(lagging, 40e6)
    assert parts["follower1"][0] == pytest.approx(-np.sin(lag), rel=0.05)
    assert parts["ota2"][0] == pytest.approx(0, abs=1e-9)


def test_open_couplings_leave_the_product():
    sections = model4.butterworth(40e6).sections
    quiet = model4.InputPorts(flat_table(0), flat_table(0), flat_table(0))
    coupled = model4.Cascade(sections, inputs=(quiet, quiet), outputs=(flat_table(0), flat_table(0)))
    assert np.allclose(coupled.response(FREQUENCY), model4.Cascade(sections).response(FREQUENCY))


def test_source_and_gate_make_a_pole():
    sections = model4.butterworth(40e6).sections
    capacitance = 1e-12
    gate = model4.InputPorts(model.Table(FREQUENCY, 2j * np.pi * FREQUENCY * capacitance), flat_table(0),
                             flat_table(0))
    quiet = model4.InputPorts(flat_table(0), flat_table(0), flat_table(0))
    coupled = model4.Cascade(sections, inputs=(gate, quiet), outputs=(flat_table(0), flat_table(0)),
                             source_ohm=100.0)
    ratio = coupled.response(FREQUENCY) / model4.Cascade(sections).response(FREQUENCY)
    expected = 1 / (1 + 2j * np.pi * FREQUENCY * 100.0 * capacitance)
    assert np.allclose(ratio, expected, rtol=1e-3)


NETLIST = """
.subckt blk_ota vdd vss inp inn z ib pdb
R1 inp z 1k
.ends
.subckt blk_follower vdd vss inp inn out ib pdb
R1 inp out 1k
.ends
.subckt blk_array top vdd vss band1 band0 ready
XC0 top vss cap_mim W=1 L=1
xdriver gate vdd vss band0 ready blk_driver
xbank top gate vss blk_bank
.ends
.subckt blk_driver gate vdd vss bit ready
R1 gate bit 1k
.ends
.subckt blk_bank top gate vss
XC top plate cap_mim W=2 L=2
R1 plate vss 1k
.ends
.subckt blk_bias vdd vss pd pdb ready l1 l2 l3 l4 l5 l6 l7 l8
R1 vdd l1 1k
.ends
.subckt part vdd vss vcm in w2 z1 z2 i1 i2 i3 pdb
xota1 vdd vss in w2 z1 i1 pdb blk_ota
xfol1 vdd vss z1 w1 w1 i3 pdb blk_follower
xota2 vdd vss w1 vcm z2 i2 pdb blk_ota
XR1 z2 vcm vss res_high_po L=4.6
.ends
.subckt hosbiq4 vdd vss vcm in out band1 band0 pd
xbias vdd vss pd pdb ready a1 a2 a3 a4 b1 b2 b3 b4 blk_bias
xa vdd vss vcm in mid z1a z2a a1 a2 a3 pdb part
xfol2a vdd vss z2a mid mid a4 pdb blk_follower
xc1a z1a vdd vss band1 band0 ready blk_array
xb vdd vss vcm mid out z1b z2b b1 b2 b3 pdb part
xfol2b vdd vss z2b out out b4 pdb blk_follower
.ends
"""


def test_netlist_sections_and_fixture():
    cells = blocks4.definitions(NETLIST)
    flat = blocks4.flatten(cells)
    first, second = blocks4.find_sections(cells, flat)
    assert (first.z1, first.w2, second.z2, second.w2) == ("z1a", "mid", "z2b", "out")
    assert blocks4.ideal_groups(cells, next(item for item in flat if item.name == "xc1a")) == {
        None: [["cap_mim", "W=1", "L=1"]], "band0": [["cap_mim", "W=2", "L=2"]]}
    built = blocks4.fixture(cells, flat)
    # the loops are opened at OTA1's inputs and a copy keeps each gate on the net that it left
    assert "xota1_xa vdd 0 fixture_a_drive fixture_a_return" in built.text
    assert "xota1_xb_dummy2 vdd 0 mid vcm vcm" in built.text
    assert {role for role, _ in built.ammeters[("b", "z2")]} == {"ota", "r1", "follower"}


def test_netlist_without_a_loop_is_refused():
    broken = NETLIST.replace("xfol2b vdd vss z2b out out b4 pdb blk_follower", "")
    cells = blocks4.definitions(broken)
    with pytest.raises(NetlistError, match="sections"):
        blocks4.find_sections(cells, blocks4.flatten(cells))


def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    # no simulator: the run fails and no figure is printed
    monkeypatch.setenv("PATH", str(tmp_path))
    assert blocks4.main() == 1
    printed = capsys.readouterr().out
    assert printed.startswith("Error: model4") and "f0_error_pct" not in printed


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "cascade_c0.raw").write_text("Title: x\nPlotname: AC Analysis\nNo. Variables: two\n")
    with pytest.raises(raw.RawError):
        blocks4.only_plot(tmp_path / "cascade_c0.raw")


def test_dead_section_refused():
    response = 0.01 * model4.butterworth(40e6).response(FREQUENCY)
    with pytest.raises(measure.MeasureError):
        cascade.fit_fourth_order(FREQUENCY, response)


def test_unset_environment_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert blocks4.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().out
