import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ringtable  # noqa: E402
from lockmeas import MeasureError  # noqa: E402
from model.params import RingCurve  # noqa: E402

VCTRL = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
FB200_MHZ = np.array([150.0, 168.0, 182.0, 193.0, 201.0, 206.0, 209.0])


def test_grid_steps_by_ten_millivolts_and_keeps_the_points():
    vctrl, frequency = ringtable.resampled(VCTRL, FB200_MHZ * 1e6)
    inside = vctrl[1:-1]
    assert np.diff(inside) * 1e3 == pytest.approx(np.full(inside.size - 1, 10.0), abs=1e-6)
    assert inside[0] == 0.3 and inside[-1] == 0.9
    for point, mhz in zip(VCTRL, FB200_MHZ):
        assert np.interp(point, vctrl, frequency) / 1e6 == pytest.approx(mhz, abs=1e-9)


def test_linear_reading_follows_the_model_curve():
    vctrl, frequency = ringtable.resampled(VCTRL, FB200_MHZ * 1e6)
    model = RingCurve(VCTRL, FB200_MHZ * 1e6)
    fine = np.linspace(0.3, 0.9, 6001)
    table_ppm = np.max(np.abs(np.interp(fine, vctrl, frequency) / model(fine) - 1)) * 1e6
    coarse_ppm = np.max(np.abs(np.interp(fine, VCTRL, FB200_MHZ * 1e6) / model(fine) - 1)) * 1e6
    assert table_ppm < 50
    assert coarse_ppm > 10 * table_ppm


def test_flat_beyond_the_points():
    vctrl, frequency = ringtable.resampled(VCTRL, FB200_MHZ * 1e6)
    assert (vctrl[0], vctrl[-1]) == (-2.0, 4.0)
    assert frequency[0] / 1e6 == pytest.approx(150.0, abs=1e-9)
    assert frequency[-1] / 1e6 == pytest.approx(209.0, abs=1e-9)
    assert np.all(np.diff(frequency)[1:-1] > 0)


def test_uneven_span_ends_on_the_last_point():
    vctrl, _ = ringtable.resampled([0.2, 0.55, 1.005], [1e8, 2e8, 2.5e8])
    assert vctrl[-2] == 1.005
    assert (vctrl[-2] - vctrl[-3]) * 1e3 == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("vctrl, frequency", [
    (VCTRL[:2], FB200_MHZ[:2]),
    (VCTRL[::-1], FB200_MHZ),
    (VCTRL, FB200_MHZ[::-1]),
    (VCTRL, np.where(VCTRL == 0.5, np.nan, FB200_MHZ)),
    (VCTRL, FB200_MHZ[:-1]),
])
def test_garbled_points_fail(vctrl, frequency):
    with pytest.raises(MeasureError):
        ringtable.resampled(vctrl, frequency)
