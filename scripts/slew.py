"""Slew of the recovered phase after a step of the input phase."""

import numpy as np

from scripts.phase import MeasureError


def ramp_slope(time, phase, start, stop, step=None, low=0.2, high=0.8):
    """Slope (phase units per second) of a straight-line fit to the ramp that carries the phase
    from its level before `start` towards the step's end.

    The fit takes the points between `low` and `high` of the way, from the first time the phase
    passes `low` to the first time it passes `high`, within start..stop. The step is the input's
    where it is known, else the phase's own move by the end of the window.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or len(time) < 4 or not np.all(np.isfinite(phase)):
        raise MeasureError("time and phase must be equal vectors of finite values")
    before = phase[time < start]
    window = (time >= start) & (time <= stop)
    if len(before) < 2 or np.count_nonzero(window) < 4:
        raise MeasureError("no phase before the step, or too little after it")
    initial = float(np.mean(before[-min(len(before), 20):]))
    t, p = time[window], phase[window]
    if step is None:
        step = float(np.mean(p[-min(len(p), 20):])) - initial
    if step == 0:
        raise MeasureError("the phase did not move")
    share = (p - initial) / step
    passed_low = np.nonzero(share >= low)[0]
    passed_high = np.nonzero(share >= high)[0]
    if len(passed_low) == 0 or len(passed_high) == 0:
        raise MeasureError("the phase never crossed the fit window")
    first, last = passed_low[0], passed_high[0]
    if last - first < 3:
        raise MeasureError("too few points on the ramp to fit")
    slope, _ = np.polyfit(t[first:last + 1], p[first:last + 1], 1)
    return float(slope)


def slew_pair(rising, falling):
    """Slew (mean magnitude) and offset (half the difference) of a rising and a falling ramp."""
    if rising <= 0 or falling >= 0:
        raise MeasureError(f"ramps have the wrong sign: rising {rising:g}, falling {falling:g}")
    return (rising - falling) / 2, (rising + falling) / 2
