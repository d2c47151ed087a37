import numpy as np
import pytest

from scripts.phase import MeasureError
from scripts.slew import ramp_slope, slew_pair


def limited_step(step, slew, start=0.2e-6, stop=1.4e-6, points=4000):
    """Phase that follows a step at a limited slew rate (UI and UI/s)."""
    time = np.linspace(0, stop, points)
    phase = np.clip((time - start) * slew, 0, abs(step)) * np.sign(step)
    return time, phase


def test_slope_of_a_known_ramp():
    time, phase = limited_step(0.3, 0.5e6)
    assert ramp_slope(time, phase, 0.2e-6, 1.4e-6) == pytest.approx(0.5e6, rel=1e-3)


def test_factor_of_two_and_sign_show():
    time, phase = limited_step(-0.3, 1.0e6)
    slope = ramp_slope(time, phase, 0.2e-6, 1.4e-6)
    assert slope == pytest.approx(-1.0e6, rel=1e-3)


def test_ramp_that_never_moves_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        ramp_slope(time, np.zeros(100), 0.2e-6, 1e-6)


def test_garbled_phase_fails():
    time, phase = limited_step(0.3, 0.5e6)
    phase[500] = np.nan
    with pytest.raises(MeasureError):
        ramp_slope(time, phase, 0.2e-6, 1.4e-6)


def test_pair_mean_and_offset_in_both_orders():
    assert slew_pair(0.55e6, -0.45e6) == pytest.approx((0.5e6, 0.05e6))
    assert slew_pair(0.45e6, -0.55e6) == pytest.approx((0.5e6, -0.05e6))


def test_pair_with_a_wrong_sign_fails():
    with pytest.raises(MeasureError):
        slew_pair(-0.5e6, -0.5e6)


def test_known_step_fits_a_ramp_that_has_not_ended():
    time, phase = limited_step(0.3, 0.25e6)
    assert ramp_slope(time, phase, 0.2e-6, 1.4e-6, step=0.3) == pytest.approx(0.25e6, rel=1e-3)
    with pytest.raises(MeasureError):
        ramp_slope(time, phase, 0.2e-6, 0.5e-6, step=0.3)
