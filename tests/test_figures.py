import re
import sys
from pathlib import Path

import numpy as np
import pytest

from hosbiq import figures, headroom, raw

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
from make_cases import write_ascii  # noqa: E402


def plot_of(tmp_path, plotname, names, columns):
    path = tmp_path / "case.raw"
    path.write_text(write_ascii(path, plotname, names, columns))
    return raw.find(raw.read(path), plotname)


# inner nets by schematic path or by flat name

def test_inner_net_by_schematic_path(tmp_path):
    plot = plot_of(tmp_path, "Operating Point", ["v(vdd)", "v(xdut.xbias.rb)"], [np.array([1.8]), np.array([0.09])])
    assert figures.inner(plot, "v(xdut.xbias.rb)")[0] == pytest.approx(0.09)


def test_inner_net_by_flat_name(tmp_path):
    plot = plot_of(tmp_path, "Operating Point", ["v(vdd)", "v(xdut.xbias_rb)"], [np.array([1.8]), np.array([0.07])])
    assert figures.inner(plot, "v(xdut.xbias.rb)")[0] == pytest.approx(0.07)


def test_inner_net_missing_fails(tmp_path):
    plot = plot_of(tmp_path, "Operating Point", ["v(vdd)", "v(xdut.xbias_rc)"], [np.array([1.8]), np.array([0.07])])
    with pytest.raises(raw.RawError):
        figures.inner(plot, "v(xdut.xbias.rb)")


# fold current of OTA2 in the tone

FOLD = ["i(@m.xdut.xota2.xmf1.msky130_fd_pr__pfet_01v8[id])", "i(@m.xdut.xota2.xmf2.msky130_fd_pr__pfet_01v8[id])",
        "i(@m.xdut.xota2.xmm2.msky130_fd_pr__nfet_01v8[id])"]


def fold_case(folder, bias, swing, drop=None):
    # each fold branch swings by a half of the output current, in opposite phase; the mirror copies branch 1
    time = np.linspace(0, 6e-6, 6001)
    wave = np.sin(2 * np.pi * 4e6 * time)
    fold1, fold2 = bias + swing * wave, bias - swing * wave
    columns = [time, 0.9 + 0.1 * wave, 0.9 + 0.1 * wave, -fold1, -fold2, fold1]
    names = ["time", "v(out)", "v(in)"] + FOLD
    if drop:
        index = names.index(drop)
        names.pop(index)
        columns.pop(index)
    (folder / "fold_current.raw").write_text(write_ascii(folder / "fold_current.raw", "Transient Analysis", names, columns))


def test_fold_current_known_answer(tmp_path):
    fold_case(tmp_path, 100e-6, 30e-6)
    found = figures.fold_current(tmp_path)
    assert found["fold_least_ua"] == pytest.approx(70.0, rel=1e-3)
    assert found["fold_mean_ua"] == pytest.approx(100.0, rel=1e-3)
    # the output is fold 2 less the mirrored fold 1: twice one branch's swing
    assert found["signal_peak_ua"] == pytest.approx(60.0, rel=1e-3)
    assert found["fold_ratio"] == pytest.approx(70.0 / 60.0, rel=1e-3)


def test_fold_current_missing_branch_fails(tmp_path):
    fold_case(tmp_path, 100e-6, 30e-6, drop=FOLD[2])
    with pytest.raises(raw.RawError):
        figures.fold_current(tmp_path)


# headroom on extracted and hierarchical netlists

def test_flat_netlist_keeps_stage_devices_and_drops_start_up_detector():
    devices = headroom.transistors((CASES / "flat_and_bias.spice").read_text())
    assert [name for name, _ in devices] == ["@m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt"]


def test_bias_leaf_drops_start_up_detector():
    devices = headroom.transistors((CASES / "flat_and_bias.spice").read_text(), top="top")
    assert [name for name, _ in devices] == ["@m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8"]
