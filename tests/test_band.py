import math

import numpy as np
import pytest

from hosbiq import band, measure

SEQUENCE = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)
HOLD = 3e-6
TAU = 50e-9


def settling(time, changes, levels, kicks, tau=TAU):
    """out that jumps by kick at each change and decays to that hold's level with time constant tau."""
    out = np.full(len(time), levels[0])
    for start, level, kick in zip(changes, levels[1:], kicks):
        after = time >= start
        out[after] = level + kick * np.exp(-(time[after] - start) / tau)
    return out


def test_one_exponential_step():
    time = np.linspace(0, 4e-6, 40001)
    out = settling(time, [1e-6], [0.9, 0.9], [0.1])
    settle = band.band_settle(time, out, [1e-6])
    assert settle[0] == pytest.approx(TAU * math.log(0.1 / 0.02), rel=1e-3)
    assert band.band_step(time, out, [1e-6])[0] == pytest.approx(0.1, rel=1e-6)


def test_several_steps_and_levels():
    changes = [1e-6, 4e-6, 7e-6]
    time = np.linspace(0, 10e-6, 100001)
    kicks = [-0.05, 0.2, 0.01]
    out = settling(time, changes, [0.9, 0.95, 0.85, 0.9], kicks)
    settles = band.band_settle(time, out, changes)
    assert settles[0] == pytest.approx(TAU * math.log(0.05 / 0.02), rel=1e-3)
    assert settles[1] == pytest.approx(TAU * math.log(0.2 / 0.02), rel=1e-3)
    assert settles[2] == 0.0
    assert band.band_step(time, out, changes) == pytest.approx([0.05, 0.2, 0.01], rel=1e-6)


def test_hold_that_never_settles_gives_its_length():
    time = np.linspace(0, 4e-6, 4001)
    out = 0.9 + 0.05 * np.cos(2 * np.pi * 10e6 * time) * (time >= 1e-6)
    assert band.band_settle(time, out, [1e-6]) == pytest.approx([3e-6])


def pins(time, changes):
    """band1, band0 at 1.8 V levels with 1 ns edges through SEQUENCE."""
    band1, band0 = np.zeros(len(time)), np.zeros(len(time))
    for start, before, after in zip(changes, SEQUENCE, SEQUENCE[1:]):
        ramp = np.clip((time - start) / 1e-9, 0, 1)
        for pin, bit in ((band1, 1), (band0, 0)):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            pin += 1.8 * (new - old) * ramp
    return band1, band0


def test_change_times_from_the_pins():
    changes = [5e-6 + HOLD * index for index in range(12)]
    time = np.arange(0, 5e-6 + 12 * HOLD, 0.1e-9)
    band1, band0 = pins(time, changes)
    found = band.change_times(time, band1, band0, np.full(len(time), 1.8))
    assert len(found) == 12
    assert found == pytest.approx([start + 0.5e-9 for start in changes], abs=1e-12)


@pytest.mark.parametrize("changes, stop", [
    ([1e-6, 5e-6], 4e-6),  # a change after the data end
    ([1e-6, 3.8e-6], 4e-6),  # the last hold is shorter than the final window
    ([1e-6, 1.2e-6], 4e-6),  # a hold inside the run that is too short
])
def test_missing_data_is_refused(changes, stop):
    time = np.linspace(0, stop, 4001)
    out = np.full(len(time), 0.9)
    with pytest.raises(measure.MeasureError):
        band.band_settle(time, out, changes)


def test_nan_is_refused():
    time = np.linspace(0, 4e-6, 4001)
    out = np.full(len(time), 0.9)
    out[2000] = np.nan
    with pytest.raises(measure.MeasureError):
        band.band_settle(time, out, [1e-6])


def write_raw(path, names, columns):
    """A binary ngspice raw file with one transient plot."""
    header = ["Title: band", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


@pytest.fixture
def run(tmp_path):
    changes = [5e-6 + HOLD * index for index in range(12)]
    time = np.arange(0, 5e-6 + 12 * HOLD + 0.5e-9, 1e-9)
    band1, band0 = pins(time, changes)
    # out answers where the pins cross half the supply, half an edge after each change starts
    crossing = [start + 0.5e-9 for start in changes]
    out = settling(time, crossing, [0.9] * 13, [0.03 * (-1) ** index for index in range(12)])
    write_raw(tmp_path / "band.raw", ["time", "v(out)", "v(band1)", "v(band0)", "v(vdd)"],
              [time, out, band1, band0, np.full(len(time), 1.8)])
    return tmp_path


def test_main_prints_every_change(run, capsys):
    assert band.main(["--dir", str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    settles = [float(line.split("=")[1]) for line in lines if line.startswith("settle_us = ")]
    assert len(settles) == 12
    assert settles == pytest.approx([TAU * math.log(0.03 / 0.02) * 1e6] * 12, rel=1e-2)
    step = [float(line.split("=")[1]) for line in lines if line.startswith("step_mv = ")]
    assert step == pytest.approx([30], rel=1e-2)


def test_main_refuses_truncated_raw(run, capsys):
    whole = (run / "band.raw").read_bytes()
    (run / "band.raw").write_bytes(whole[: len(whole) - 800])
    assert band.main(["--dir", str(run)]) == 1
    assert "truncated" in capsys.readouterr().out
