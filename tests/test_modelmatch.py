import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import modelmatch  # noqa: E402
from lockmeas import MeasureError  # noqa: E402


def square(time, period, delay):
    return np.where(np.mod(time - delay, period) < period / 2, 1.0, 0.0)


def test_match_known_answer():
    measured = np.array([200e-12, 180e-12, 150e-12])
    model = np.array([200e-12, 170e-12, 160e-12])
    assert modelmatch.match_pct(model, measured, 200e-12) == pytest.approx(5.0)
    assert modelmatch.match_pct(model, measured, -200e-12) == pytest.approx(5.0)
    assert modelmatch.match_pct(model, measured, 100e-12) == pytest.approx(10.0)


def test_match_both_orders():
    first = np.array([0.0, 10.0, 1.0])
    second = np.array([0.0, 1.0, 10.0])
    assert modelmatch.match_pct(first, second, 10.0) == modelmatch.match_pct(second, first, 10.0) == pytest.approx(90.0)


def test_match_takes_the_largest_difference_of_either_sign():
    # model less measured is -30 ps at the second edge and +10 ps at the third
    measured = np.array([200e-12, 120e-12, 40e-12, 0.0])
    model = np.array([200e-12, 90e-12, 50e-12, 0.0])
    assert modelmatch.match_pct(model, measured, 200e-12) == pytest.approx(15.0)
    assert modelmatch.match_pct(measured, model, 200e-12) == pytest.approx(15.0)
    assert modelmatch.match_pct(model[::-1], measured[::-1], -200e-12) == pytest.approx(15.0)


def test_match_garbled():
    with pytest.raises(MeasureError):
        modelmatch.match_pct([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(MeasureError):
        modelmatch.match_pct([], [], 1.0)
    with pytest.raises(MeasureError):
        modelmatch.match_pct([np.nan], [1.0], 1.0)
    with pytest.raises(MeasureError):
        modelmatch.match_pct([1.0], [1.0], 0.0)


def test_mode_errors_known_answer_and_sign():
    time = np.arange(0, 100e-9, 1e-12)
    reference = square(time, 10e-9, 1e-9)
    late = square(time, 10e-9, 1.3e-9)
    early = square(time, 10e-9, 0.8e-9)
    errors = modelmatch.mode_errors(time, reference, late, 20e-9, 60e-9, 0.5)
    assert errors.size == 4
    assert errors * 1e12 == pytest.approx([300.0] * 4, abs=2.0)
    errors = modelmatch.mode_errors(time, reference, early, 20e-9, 60e-9, 0.5)
    assert errors * 1e12 == pytest.approx([-200.0] * 4, abs=2.0)


def test_mode_errors_empty_window():
    time = np.arange(0, 30e-9, 1e-12)
    reference = square(time, 10e-9, 1e-9)
    with pytest.raises(MeasureError):
        modelmatch.mode_errors(time, reference, reference, 12e-9, 14e-9, 0.5)
