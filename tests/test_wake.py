import sys
from pathlib import Path

import numpy as np
import pytest

from hosbiq import figures4, measure

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from make_cases import write_ascii  # noqa: E402

TONE_HZ = 20e6
STEADY_START = 0.7e-6
EVENT = 3.5e-6


def wake_run(folder, stop, gain_after=1.0, step_at=None):
    """A 20 MHz tone through a gain of 0.8, which falls to 0.8 gain_after from step_at onwards."""
    time = np.arange(0, stop, 0.25e-9)
    time = np.append(time, stop)
    source = 0.9 + 0.1 * np.sin(2 * np.pi * TONE_HZ * time)
    gain = np.full(len(time), 0.8)
    if step_at is not None:
        gain[time >= step_at] *= gain_after
    output = 0.9 + 0.1 * gain * np.sin(2 * np.pi * TONE_HZ * time - 0.4)
    ready = np.where(time > EVENT + 1.5e-6, 1.8, 0.0)
    names = ["time", "v(out)", "v(in)", "v(xdut.ready)", "steady", "event"]
    columns = [time, output, source, ready, np.full(len(time), STEADY_START), np.full(len(time), EVENT)]
    (folder / "wake.raw").write_text(write_ascii(folder / "wake.raw", "Transient Analysis", names, columns))


def test_steady_tone_has_no_error(tmp_path):
    wake_run(tmp_path, EVENT + 6e-6)
    found = figures4.wake(tmp_path)
    assert found["gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert found["steady_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-3)
    assert found["ready_us"] == pytest.approx(1.5, abs=1e-3)


def test_gain_step_inside_the_window(tmp_path):
    # half the amplitude from 5.4 us after the event, on a slice boundary: 6.02 dB
    wake_run(tmp_path, EVENT + 6e-6, gain_after=0.5, step_at=EVENT + 5.4e-6)
    found = figures4.wake(tmp_path)
    assert found["gain_error_db"] == pytest.approx(6.021, abs=1e-2)
    assert found["wake_gain_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-2)


def test_gain_lost_before_the_window_and_not_regained(tmp_path):
    wake_run(tmp_path, EVENT + 6e-6, gain_after=0.5, step_at=EVENT + 2e-6)
    found = figures4.wake(tmp_path)
    assert found["gain_error_db"] == pytest.approx(6.021, abs=1e-2)
    assert found["steady_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-3)


def test_run_ending_before_its_window_fails(tmp_path):
    wake_run(tmp_path, EVENT + 5.5e-6)
    with pytest.raises(measure.MeasureError, match="before its window"):
        figures4.wake(tmp_path)
