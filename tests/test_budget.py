import os
import re
import subprocess
from pathlib import Path

import pytest

from hosbiq import budget

TYPICAL = budget.Corner("tt", "tt", 1.8, 27.0)


def test_unit_resistor_by_hand():
    # head 345.8312 / (2.849 + 0.1558); body 325 * 4.847 / 2.849 less 514 ppm/K for 3 K below tnom
    head, body = budget.resistor(2.85, 4.6, TYPICAL)
    assert head == pytest.approx(115.09, abs=0.01)
    assert body == pytest.approx(552.08, abs=0.02)
    # the same unit in ngspice with the kit's tt models reads 667.1685 Ohm
    assert head + body == pytest.approx(667.1685, abs=0.01)


def test_sheet_corners():
    hot_high = budget.Corner("x", "tt", 1.8, 30.0, "high", "high")
    cold_low = budget.Corner("x", "tt", 1.8, 30.0, "low", "low")
    _, body_high = budget.resistor(10.0, 10.0, hot_high)
    _, body_low = budget.resistor(10.0, 10.0, cold_low)
    nominal = budget.resistor(10.0, 10.0, budget.Corner("x", "tt", 1.8, 30.0))[1]
    assert body_high / nominal == pytest.approx(370 / 325, rel=1e-9)
    assert body_low / nominal == pytest.approx(277 / 325, rel=1e-9)


def test_body_temperature_coefficient():
    cold = budget.resistor(2.85, 4.92, budget.Corner("x", "tt", 1.8, -40.0))[1]
    hot = budget.resistor(2.85, 4.92, budget.Corner("x", "tt", 1.8, 95.0))[1]
    assert hot / cold == pytest.approx((1 + 0.514e-3 * 65 + 0.122e-5 * 65 ** 2) / (1 - 0.514e-3 * 70 + 0.122e-5 * 70 ** 2), rel=1e-9)


def test_mim_unit():
    assert budget.capacitor(22.2, 22.2, TYPICAL) == pytest.approx(2e-15 * 22.35 ** 2, rel=1e-12)
    high = budget.capacitor(22.2, 22.2, budget.Corner("x", "tt", 1.8, 27, "high", "high"))
    assert high == pytest.approx(2.23e-15 * 22.445 ** 2, rel=1e-12)


def test_passive_spread_of_locked_corners():
    result = budget.budget()
    assert set(result.passive) >= {"tt", "slow_cold", "slow_hot", "slow_cold_low_rc", "fast_cold"}
    assert result.passive["tt"] == pytest.approx(1.0)
    # f0 is lowest at slow_hot and highest with R and C low and cold
    assert min(result.passive, key=result.passive.get) == "slow_hot"
    assert max(result.passive, key=result.passive.get) in ("slow_cold_low_rc", "fast_cold")
    assert 1.75 < result.passive_ratio < 1.82
    assert result.window_ratio == pytest.approx(52 / 28)


def test_longer_units_widen_the_spread():
    short = budget.budget(budget.Design(res_length=2.0)).passive_ratio
    long = budget.budget(budget.Design(res_length=20.0)).passive_ratio
    assert long > short


def test_centre_puts_extremes_symmetric_in_the_window():
    result = budget.budget()
    high = max(result.corner_f0_mhz.values())
    low = min(result.corner_f0_mhz.values())
    assert 52 / high == pytest.approx(low / 28, rel=1e-9)


def test_fixed_width_unit_in_ngspice(tmp_path):
    # the drawn unit, sky130_fd_pr__res_high_po_2p85 at L = 4.6 um, against the budget's equations at tt
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    includes = [
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "rescap/res_typical__cap_typical.spice",
    ]
    deck = tmp_path / "unit.sp"
    deck.write_text("\n".join(
        ["* fixed-width resistor unit", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 mismatch_factor=1 corner_factor=1 process_mc_factor=1"]
        + [f".include {models / name}" for name in includes]
        + [".temp 27", "Vtest a 0 0.1", "Xunit a 0 0 sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1",
           ".control", "op", "print 0.1 / (-i(vtest))", ".endc", ".end"]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    found = re.search(r"0\.1 / \(-i\(vtest\)\) = (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    head, body = budget.resistor(2.85, 4.6, TYPICAL)
    assert float(found[1]) == pytest.approx(head + body, rel=1e-4)
