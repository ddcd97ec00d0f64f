import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hosbiq import measure

SPEC = importlib.util.spec_from_file_location("records", Path(__file__).resolve().parent.parent / "tools" / "records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

F0, Q = 40e6, 1 / np.sqrt(2)


def biquad(frequency, delay=0.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * F0
    return w0 ** 2 / (s ** 2 + s * w0 / Q + w0 ** 2) * np.exp(-s * delay)


def biquad_delay(frequency):
    w, w0 = 2 * np.pi * frequency, 2 * np.pi * F0
    return (w0 / Q) * (w0 ** 2 + w ** 2) / ((w0 ** 2 - w ** 2) ** 2 + (w * w0 / Q) ** 2)


def test_group_delay_of_an_ideal_biquad():
    frequency = np.logspace(5, 9, 801)
    delay = measure.group_delay(frequency, biquad(frequency))
    for hertz in (1e6, 40e6, 100e6):
        where = np.argmin(np.abs(frequency - hertz))
        assert delay[where] == pytest.approx(biquad_delay(frequency[where]), rel=1e-3)
    assert delay[0] == pytest.approx(1 / (2 * np.pi * F0 * Q), rel=1e-3)


def test_group_delay_follows_a_wrapping_phase():
    # 5 ns more delay wraps the phase many times by 1 GHz
    frequency = np.logspace(5, 9, 801)
    delay = measure.group_delay(frequency, biquad(frequency, delay=5e-9))
    where = np.argmin(np.abs(frequency - 500e6))
    assert delay[where] == pytest.approx(biquad_delay(frequency[where]) + 5e-9, rel=1e-3)


def synthetic_two_tone(low_dbc, high_dbc):
    low_hz, high_hz = 3.75e6, 4.25e6
    low_v, high_v = 0.05, 0.04
    rng = np.random.default_rng(1)
    # an uneven time grid, as a transient run gives
    time = np.sort(np.concatenate([[0.0, 7e-6], rng.uniform(0, 7e-6, 60000)]))
    value = (0.9 + low_v * np.cos(2 * np.pi * low_hz * time + 0.3) + high_v * np.sin(2 * np.pi * high_hz * time)
             + low_v * 10 ** (low_dbc / 20) * np.cos(2 * np.pi * (2 * low_hz - high_hz) * time + 1.1)
             + high_v * 10 ** (high_dbc / 20) * np.cos(2 * np.pi * (2 * high_hz - low_hz) * time - 0.7)
             + 1e-3 * np.cos(2 * np.pi * 2 * low_hz * time))
    return time, value


def test_two_tone_reads_im3_on_each_side():
    time, value = synthetic_two_tone(-60.0, -70.0)
    frequency, spectrum = records.record_spectrum(time, value, 3e-6, 7e-6, 16384)
    found = records.two_tone(frequency, spectrum, 3.75e6, 4.25e6)
    assert found["tone_low"] == pytest.approx(0.05, rel=1e-3)
    assert found["tone_high"] == pytest.approx(0.04, rel=1e-3)
    assert found["im3_low_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["im3_high_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_record_spectrum_bins_and_peak_amplitude():
    time = np.linspace(0, 4e-6, 40001)
    frequency, spectrum = records.record_spectrum(time, 0.2 * np.cos(2 * np.pi * 5e6 * time), 0, 4e-6, 4096)
    assert frequency[1] == pytest.approx(250e3)
    assert abs(records.line(frequency, spectrum, 5e6)) == pytest.approx(0.2, rel=1e-4)


def test_a_tone_off_its_bin_is_refused():
    frequency = np.arange(100) * 250e3
    with pytest.raises(records.RecordError):
        records.line(frequency, np.ones(100), 4.1e6)


def test_log_interpolation_and_its_range():
    frequency = np.array([1e3, 1e4, 1e5])
    values = np.array([1.0, 2.0, 3.0])
    assert records.log_interpolate(frequency, values, [1e3, np.sqrt(1e3 * 1e4), 1e5]) == pytest.approx([1.0, 1.5, 3.0])
    with pytest.raises(records.RecordError):
        records.log_interpolate(frequency, values, [2e5])
