import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from hosbiq import cascade, figures4, measure, raw

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
from make_cases import write_ascii  # noqa: E402

FREQUENCY = np.logspace(5, 9, 4 * 40 + 1)


def section(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def test_butterworth_cascade():
    response = section(FREQUENCY, 40e6, 0.5412) * section(FREQUENCY, 40e6, 1.3066)
    (fa, qa), (fb, qb) = cascade.fit_fourth_order(FREQUENCY, response)
    assert fa == pytest.approx(40e6, rel=1e-4) and fb == pytest.approx(40e6, rel=1e-4)
    assert qa == pytest.approx(0.5412, rel=1e-4) and qb == pytest.approx(1.3066, rel=1e-4)
    # a Butterworth response is 3.01 dB down at its pole frequency
    assert cascade.corner_frequency(FREQUENCY, response) == pytest.approx(40e6, rel=2e-3)


@pytest.mark.parametrize("first, second", [((30e6, 0.6), (45e6, 1.1)), ((45e6, 1.1), (30e6, 0.6))])
def test_other_qs_in_either_order(first, second):
    response = section(FREQUENCY, *first) * section(FREQUENCY, *second)
    (fa, qa), (fb, qb) = cascade.fit_fourth_order(FREQUENCY, response)
    assert (fa, qa) == pytest.approx((30e6, 0.6), rel=1e-4)
    assert (fb, qb) == pytest.approx((45e6, 1.1), rel=1e-4)


def test_section_below_half_q():
    response = section(FREQUENCY, 20e6, 0.45) * section(FREQUENCY, 25e6, 0.9) * 0.98
    (fa, qa), (fb, qb) = cascade.fit_fourth_order(FREQUENCY, response)
    assert (fa, qa) == pytest.approx((20e6, 0.45), rel=1e-4)
    assert (fb, qb) == pytest.approx((25e6, 0.9), rel=1e-4)


def test_ngspice_cascade():
    found = figures4.ac(CASES / "cascade")
    assert found["fa_c0_mhz"] == pytest.approx(40.0, rel=2e-3)
    assert found["qa_c0"] == pytest.approx(0.541, rel=2e-3)
    assert found["qb_c0"] == pytest.approx(1.307, rel=2e-3)
    assert found["f3db_c0_mhz"] == pytest.approx(40.0, rel=3e-3)
    # fourth order: 80 dB a decade, so 5 f0 lies about 56 dB down
    assert found["rejection_5f0_db"][0] == pytest.approx(80 * np.log10(5), abs=0.5)


def test_truncated_cascade_raw(tmp_path):
    shutil.copy(CASES / "cascade_truncated.raw", tmp_path / "ac.raw")
    with pytest.raises(raw.RawError, match="truncated"):
        figures4.ac(tmp_path)


def test_dead_filter_refused():
    response = 0.01 * section(FREQUENCY, 40e6, 0.5412) * section(FREQUENCY, 40e6, 1.3066)
    with pytest.raises(measure.MeasureError):
        cascade.fit_fourth_order(FREQUENCY, response)


def test_power_down_current():
    time = np.linspace(0, 20e-6, 20001)
    pd = np.where(time >= 4e-6, 1.8, 0.0)
    # 4 mA running, then a decay to 0.3 uA of leakage
    current = np.where(time < 4e-6, 4e-3, 0.3e-6 + 4e-3 * np.exp(-(time - 4e-6) / 50e-9))
    assert cascade.power_down_current(time, current, pd, 0.9) == pytest.approx(0.3e-6, rel=1e-3)


def test_power_down_too_short():
    time = np.linspace(0, 12e-6, 5001)
    pd = np.where(time >= 4e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError, match="less than"):
        cascade.power_down_current(time, np.zeros(len(time)), pd, 0.9)


def test_power_down_never():
    time = np.linspace(0, 5e-6, 11)
    with pytest.raises(measure.MeasureError, match="never"):
        cascade.power_down_current(time, np.zeros(11), np.zeros(11), 0.9)


def test_excess_delay_left_out():
    # the stages' own high poles act like a delay of a few ns, which must not move the sections
    response = section(FREQUENCY, 40e6, 0.5412) * section(FREQUENCY, 40e6, 1.3066) * np.exp(-2j * np.pi * FREQUENCY * 1.5e-9)
    (fa, qa), (fb, qb) = cascade.fit_fourth_order(FREQUENCY, response)
    assert (fa, qa, fb, qb) == pytest.approx((40e6, 0.5412, 40e6, 1.3066), rel=1e-3)


def test_ac_without_the_sections_junction_fails(tmp_path):
    response = section(FREQUENCY, 40e6, 0.5412) * section(FREQUENCY, 40e6, 1.3066)
    names = ["frequency", "v(out)", "v(drive)"]
    columns = [FREQUENCY.astype(complex), response, np.ones(len(FREQUENCY), complex)]
    (tmp_path / "ac.raw").write_text(write_ascii(tmp_path / "ac.raw", "AC Analysis", names, columns, complex_data=True))
    with pytest.raises(raw.RawError, match="mid"):
        figures4.ac(tmp_path)
