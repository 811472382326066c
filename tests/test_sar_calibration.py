import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import sar_calibration  # noqa: E402


def test_mean_and_sigma_of_a_known_set():
    mean, sigma, _, _ = sar_calibration.summary([1e-3, 2e-3, 3e-3, 4e-3])
    assert mean == pytest.approx(2.5e-3)
    assert sigma == pytest.approx(1.2910e-3, rel=1e-4)


@pytest.mark.parametrize("residuals", [[0.5e-3, -3.5e-3, 3.2e-3], [3.2e-3, 0.5e-3, -3.5e-3]])
def test_the_worst_is_the_largest_magnitude_with_its_sign(residuals):
    _, _, worst, outside = sar_calibration.summary(residuals)
    assert worst == pytest.approx(-3.5e-3)
    assert outside == 2


def test_a_residual_at_the_limit_is_inside():
    assert sar_calibration.summary([3e-3, -3e-3])[3] == 0


def test_one_residual_is_not_a_spread():
    with pytest.raises(measure.MeasureError):
        sar_calibration.summary([1e-3])
