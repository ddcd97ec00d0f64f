import math
import sys
from pathlib import Path

import pytest

from hosbiq import model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

GM1, GM2, C1, C2, R1 = 0.7e-3, 0.8e-3, 5e-12, 1.7e-12, 1334.0


def filter_with(**changes):
    values = dict(ota1=model.Transconductor(GM1), ota1_forward=model.Transconductor(GM1),
                  ota2=model.Transconductor(GM2), follower1=model.Follower(gain=0.99),
                  follower2=model.Follower(gain=0.98), c1=C1, c2=C2, r1=R1)
    values.update(changes)
    return model.Filter(**values)


def test_factors_multiply_to_the_model_f0():
    parts = datasheet.factors(filter_with(wiring={"z1": 0.3e-12, "w1": 0.1e-12}))
    product = parts["passives"] * parts["gm_r"] * parts["tracking"] * parts["wiring"] * parts["devices"]
    assert product / (2 * math.pi) == pytest.approx(parts["f0"], rel=1e-9)


def test_factors_of_a_known_filter():
    parts = datasheet.factors(filter_with(wiring={"z2": 0.21 * C2}))
    assert parts["r1"] == R1
    assert parts["c"] == pytest.approx(math.sqrt(C1 * C2), rel=1e-12)
    assert parts["passives"] == pytest.approx(1 / (R1 * math.sqrt(C1 * C2)), rel=1e-12)
    assert parts["gm_r"] == pytest.approx(math.sqrt(GM1 * GM2) * R1, rel=1e-12)
    assert parts["tracking"] == pytest.approx(math.sqrt(0.99 * 0.98), rel=1e-12)
    assert parts["wiring"] == pytest.approx(1 / math.sqrt(1.21), rel=2e-3)
    assert parts["devices"] == pytest.approx(1.0, abs=2e-3)


def test_limit_text():
    assert datasheet.limit_text({"min": 28, "max": 52}) == "28 to 52"
    assert datasheet.limit_text({"max": -40}) == "-40 or less"
    assert datasheet.limit_text({"min": 55}) == "55 or more"


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(datasheet.Missing):
        datasheet.printed(tmp_path / "post.log")
