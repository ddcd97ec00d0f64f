from pathlib import Path

import pytest

from hosbiq import headroom

CASES = Path(__file__).resolve().parent / "cases"


def test_transistors_of_a_hierarchy():
    devices = headroom.transistors((CASES / "two_level.spice").read_text())
    assert [name for name, _ in devices] == [
        "@m.xdut.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "@m.xdut.xota1.xm2.msky130_fd_pr__pfet_01v8",
    ]


def test_missing_top_fails():
    with pytest.raises(headroom.NetlistError):
        headroom.transistors((CASES / "two_level.spice").read_text(), top="nokit_top")


def test_margins_skip_off_devices_and_use_magnitudes():
    devices = [("@m.a.m1", "n"), ("@m.a.m2", "p"), ("@m.a.m3", "n")]
    log = "\n".join([
        "@m.a.m1[vds] = 0.5", "@m.a.m1[vdsat] = 0.2", "@m.a.m1[id] = 1e-5",
        "@m.a.m2[vds] = -0.3", "@m.a.m2[vdsat] = -0.25", "@m.a.m2[id] = -2e-5",
        "@m.a.m3[vds] = 0.01", "@m.a.m3[vdsat] = 0.1", "@m.a.m3[id] = 1e-12",
    ])
    found = headroom.margins(log, devices)
    assert found == pytest.approx({"@m.a.m1": 0.3, "@m.a.m2": 0.05})


def test_unprinted_device_fails():
    with pytest.raises(headroom.NetlistError):
        headroom.margins("@m.a.m1[vds] = 0.5\n", [("@m.a.m1", "n")])
