import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from hosbiq import figures, measure, raw

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
from make_cases import write_ascii  # noqa: E402


def biquad(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def peaking(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0


# reference response from ngspice: RLC with f0 = 40 MHz, Q = 0.8

def test_ngspice_biquad_figures():
    found = figures.ac(CASES)
    assert found["f0_mhz"] == pytest.approx(40.0, rel=2e-3)
    assert found["q"] == pytest.approx(0.8, rel=2e-3)
    assert found["peaking_db"] == pytest.approx(peaking(0.8), abs=0.01)
    assert found["rejection_200m_db"] == pytest.approx(20 * math.log10(math.hypot(24, 5 / 0.8)), abs=0.01)


@pytest.mark.parametrize("f0, q", [(20e6, 0.707), (40e6, 0.6), (52e6, 0.95)])
def test_analytic_biquad(f0, q):
    frequency = np.logspace(5, 9, 201)
    response = biquad(frequency, f0, q)
    fitted_f0, fitted_q = measure.fit_biquad(frequency, response)
    assert fitted_f0 == pytest.approx(f0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-3)
    assert measure.peaking_db(frequency, response) == pytest.approx(peaking(q), abs=0.01)


def test_dc_gain_window_refuses_dead_filter():
    frequency = np.logspace(5, 9, 201)
    with pytest.raises(measure.MeasureError):
        measure.fit_biquad(frequency, biquad(frequency, 40e6, 0.7, gain=0.5))
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(frequency, biquad(frequency, 40e6, 0.7, gain=1.1))
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(frequency, biquad(frequency, 40e6, 0.7, gain=1e-3), 200e6)


def test_rejection_grows_with_frequency():
    frequency = np.logspace(5, 9, 201)
    response = biquad(frequency, 40e6, 0.707)
    assert measure.rejection_db(frequency, response, 200e6) == pytest.approx(40 * math.log10(5), abs=0.2)
    assert measure.rejection_db(frequency, response, 400e6) > measure.rejection_db(frequency, response, 200e6)


# tone: 90 mV fundamental with 1 mV second and 0.5 mV third harmonics, uneven time steps

def test_tone_thd_and_gain():
    found = figures.tone_offset(CASES)
    assert found["thd_db"] == pytest.approx(20 * math.log10(math.hypot(1e-3, 0.5e-3) / 0.09), abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert found["thd_in_db"] < -90


def test_tone_gain_after_power_up(tmp_path):
    # the same tone from the operating point, and at half the amplitude after power-up
    shutil.copy(CASES / "tone.raw", tmp_path / "tone.raw")
    text = (CASES / "tone.raw").read_text().splitlines()
    values = text.index("Values:")
    halved = text[:values + 1]
    for index, line in enumerate(text[values + 1:]):
        if index % 3 == 1:
            number = float(line.split()[-1])
            line = f"\t{0.9 + (number - 0.9) / 2:.15e}"
        halved.append(line)
    (tmp_path / "power_up.raw").write_text("\n".join(halved) + "\n")
    found = figures.tone(tmp_path)
    assert found["gain_op_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.45), abs=0.01)


def test_tone_without_power_up_run_fails(tmp_path):
    shutil.copy(CASES / "tone.raw", tmp_path / "tone.raw")
    with pytest.raises(raw.RawError):
        figures.tone(tmp_path)


def test_tone_from_dead_operating_point_fails():
    time = np.linspace(0, 2.5e-6, 5001)
    source = 0.9 + 0.1 * np.sin(2 * np.pi * 4e6 * time)
    with pytest.raises(measure.MeasureError, match="not working"):
        measure.check_dc_follow(time, np.full(len(time), 1.75), source, 4e6)


def test_thd_catches_doubled_harmonic():
    time = np.linspace(0, 2e-6, 4001)
    w = 2 * np.pi * 4e6
    small = measure.thd_db(time, np.sin(w * time) + 0.01 * np.sin(2 * w * time), 4e6)
    large = measure.thd_db(time, np.sin(w * time) + 0.02 * np.sin(2 * w * time), 4e6)
    assert small == pytest.approx(-40, abs=0.05)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, np.sin(2 * np.pi * 4e6 * time), 4e6)


# noise: 20 nV/rtHz with a first-order corner at 50 MHz

def test_integrated_noise():
    found = figures.noise(CASES)
    expected = math.sqrt((20e-9) ** 2 * 50e6 * (math.atan(200e6 / 50e6) - math.atan(1e3 / 50e6)))
    assert found["out_uvrms"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_noise_band_must_be_covered():
    frequency = np.logspace(4, 8, 50)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, np.ones(50), 1e3, 200e6)


# start-up: settles 0.5 us ln(100) after the ramp, or never

def test_settle_time():
    found = figures.startup(CASES / "startup_settles")
    assert found["settle_us"] == [pytest.approx(0.5 * math.log(100), abs=0.03)]


def test_dead_bias_never_settles():
    found = figures.startup(CASES / "startup_dead")
    assert found["settle_us"] == [pytest.approx(11.0)]


# start-up with supply dips: a 10 ns ramp, then each dip case from the operating point

def write_raw(path, plotname, names, columns):
    path.write_text(write_ascii(path, plotname, names, columns))


def write_dips(folder, dead=()):
    """Bias settling with 0.5 us after a 10 ns ramp, and with 0.3 us after each dip's return at 1.52 us."""
    write_raw(folder / "op.raw", "Operating Point", ["time", "v(xdut.xbias.rb)"], [np.array([0.0]), np.array([0.2])])
    time = np.linspace(0, 10e-6, 1001)
    supply = np.minimum(time / 10e-9, 1) * 1.8
    node = 0.2 * (1 - np.exp(-np.maximum(time - 10e-9, 0) / 0.5e-6))
    write_raw(folder / "startup.raw", "Transient Analysis", ["time", "v(vdd)", "v(xdut.xbias.rb)", "i(vsupply)"],
              [time, supply, node, np.full(len(time), -1e-3)])
    time = np.linspace(0, 9.52e-6, 953)
    for case, depth in (("dip_zero", 0.0), ("dip_low", 1.0)):
        supply = np.interp(time, [0, 0.5e-6, 0.51e-6, 1.51e-6, 1.52e-6, 1], [1.8, 1.8, depth, depth, 1.8, 1.8])
        if case in dead:
            node = np.where(time < 0.5e-6, 0.2, 1e-6)
        else:
            node = np.where(time < 0.5e-6, 0.2, 0.2 * (1 - np.exp(-np.maximum(time - 1.52e-6, 0) / 0.3e-6)))
        write_raw(folder / f"{case}.raw", "Transient Analysis", ["time", "v(vdd)", "v(xdut.xbias.rb)"],
                  [time, supply, node])


def test_dips_settle_from_the_return(tmp_path):
    write_dips(tmp_path)
    found = figures.startup(tmp_path)
    assert found["settle_us"] == [pytest.approx(0.5 * math.log(100), abs=0.03),
                                  pytest.approx(0.3 * math.log(100), abs=0.03),
                                  pytest.approx(0.3 * math.log(100), abs=0.03)]
    assert found["idd_ma"] == pytest.approx(1.0)


def test_dead_dip_never_settles(tmp_path):
    write_dips(tmp_path, dead=("dip_low",))
    assert figures.startup(tmp_path)["settle_us"][2] == pytest.approx(9.52)


def test_missing_dip_fails(tmp_path):
    write_dips(tmp_path)
    (tmp_path / "dip_zero.raw").unlink()
    with pytest.raises(raw.RawError):
        figures.startup(tmp_path)


def test_settle_takes_last_exit():
    time = np.linspace(0, 10, 1001)
    value = np.ones_like(time)
    value[(time > 2) & (time < 3)] = 1.5
    value[(time > 6) & (time < 6.5)] = 0.9
    assert measure.settle_time(time, value, 1.0, after=1.0) == pytest.approx(5.5, abs=0.011)


# loop gain: two-pole loop of known phase margin, probed as a two-port

def probe_runs(frequency, dc_gain, poles, load):
    s = 2j * np.pi * frequency
    forward = dc_gain / np.prod([1 + s / (2 * np.pi * pole) for pole in poles], axis=0)
    output = 1e-3 * np.ones_like(s)
    gm = forward * (output + load)
    # voltage run: v_load = v_driver + 1, and the driver's output and the load share one probe current
    v_load = output / (output + gm + load)
    v_driver = v_load - 1
    # current run: 1 A into the joined node; the load takes i_probe of it
    node = 1 / (output + gm + load)
    return forward, (v_driver, v_load), (load * node, np.ones_like(s))


def test_tian_loop_gain_and_phase_margin():
    frequency = np.logspace(3, 10, 2001)
    forward, voltage, current = probe_runs(frequency, 100.0, [1e6, 200e6], load=1e-4 * np.ones(len(frequency)))
    loop = measure.loop_gain_tian(voltage, current)
    expected = forward
    assert np.allclose(loop, expected, rtol=1e-9)
    margin, unity = measure.phase_margin(frequency, loop)
    crossing = frequency[np.argmin(np.abs(np.abs(expected) - 1))]
    assert unity == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(expected[np.argmin(np.abs(np.abs(expected) - 1))])), abs=0.3)
    assert 40 < margin < 70


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 * np.ones(100, complex))


# worst-of

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(list(reversed(values)), "max") == 3.0
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(list(reversed(values)), "min") == 1.0


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")


# broken raw files must fail

def test_missing_raw(tmp_path):
    with pytest.raises(raw.RawError):
        figures.ac(tmp_path)


def test_truncated_raw(tmp_path):
    shutil.copy(CASES / "ac_truncated.raw", tmp_path / "ac.raw")
    with pytest.raises(raw.RawError, match="truncated"):
        figures.ac(tmp_path)


def test_garbled_raw():
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(CASES / "startup_garbled.raw")


def test_empty_raw(tmp_path):
    (tmp_path / "ac.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        figures.ac(tmp_path)


def test_cli_fails_on_broken_input(tmp_path, capsys):
    shutil.copy(CASES / "ac_truncated.raw", tmp_path / "ac.raw")
    assert figures.main(["ac", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out
