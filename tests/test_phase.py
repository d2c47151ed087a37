import math

import numpy as np
import pytest

from scripts import phase
from scripts.phase import MeasureError

UI = 673.4e-12
PERIOD = 2 * UI


def square(delay, cycles=40, step=1e-12, rise=40e-12):
    """Clock with straight edges, its rising edges at delay + k * PERIOD."""
    time = np.arange(0, cycles * PERIOD, step)
    position = ((time - delay) % PERIOD) / PERIOD
    volts = np.interp(position, [0, rise / PERIOD / 2, 0.5 - rise / PERIOD / 2, 0.5 + rise / PERIOD / 2,
                                 1 - rise / PERIOD / 2, 1], [0.9, 1.8, 1.8, 0.0, 0.0, 0.9])
    return time, volts


def test_crossings_of_a_sine_fall_on_known_times():
    time = np.linspace(0, 10e-9, 20001)
    volts = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * time)
    rising = phase.crossings(time, volts, 0.9, "rise")
    falling = phase.crossings(time, volts, 0.9, "fall")
    assert np.allclose(rising, np.arange(10) * 1e-9, atol=1e-14)
    assert np.allclose(falling, np.arange(10) * 1e-9 + 0.5e-9, atol=1e-14)


@pytest.mark.parametrize("time, volts", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([], []),
])
def test_crossings_refuse_garbled_waveforms(time, volts):
    with pytest.raises(MeasureError):
        phase.crossings(time, volts, 0.5)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(MeasureError):
        phase.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


def test_late_clock_reads_positive_phase():
    time, volts = square(0.1 * UI)
    edges = phase.crossings(time, volts, 0.9, "rise")
    measured = phase.clock_phase(edges, PERIOD, UI)
    assert np.allclose(measured, 0.1, atol=2e-3)
    early = phase.clock_phase(phase.crossings(*square(-0.25 * UI), 0.9, "rise"), PERIOD, UI)
    assert np.allclose(early, -0.25, atol=2e-3)


def test_falling_edges_are_half_a_period_away():
    time, volts = square(0.0)
    falls = phase.crossings(time, volts, 0.9, "fall")
    assert np.allclose(phase.clock_phase(falls, PERIOD, UI, reference=UI), 0.0, atol=2e-3)


def test_input_phase_moves_the_ideal_clock():
    edges = np.arange(1, 50) * PERIOD + 0.3 * UI
    measured = phase.clock_phase(edges, PERIOD, UI, input_phase=lambda t: 0.3)
    assert np.allclose(measured, 0.0, atol=1e-9)


def test_slipping_clock_unwraps_into_a_ramp():
    # 1000 ppm slow: edges drift later by 2 UI every 1000 periods
    edges = np.arange(3000) * PERIOD * 1.001
    measured = phase.clock_phase(edges, PERIOD, UI)
    assert measured[-1] == pytest.approx(2999 * 0.002, rel=1e-6)


def test_phase_at_the_half_period_boundary_does_not_jump():
    # Edges alternate 10 fs either side of half a period late, so rounding each to its nearest
    # ideal edge would put two of them on one ideal period.
    wobble = np.where(np.arange(40) % 2 == 0, 1e-14, -1e-14)
    edges = np.arange(40) * PERIOD + 0.5 * PERIOD + wobble
    measured = phase.clock_phase(edges, PERIOD, UI)
    assert np.ptp(measured) == pytest.approx(2e-14 / UI, rel=1e-3)
    assert abs(measured[0]) == pytest.approx(1.0, abs=1e-3)


def test_clock_phase_refuses_a_skipped_edge():
    edges = np.concatenate([np.arange(10), np.arange(11, 20)]) * PERIOD
    with pytest.raises(MeasureError):
        phase.clock_phase(edges, PERIOD, UI)


def test_clock_phase_refuses_a_missing_clock():
    with pytest.raises(MeasureError):
        phase.clock_phase([1e-9], PERIOD, UI)
    with pytest.raises(MeasureError):
        phase.clock_phase([0.0, 0.1 * PERIOD, PERIOD], PERIOD, UI)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.05], 0.4), ([-0.3, 0.1, 0.05], 0.4)])
def test_peak_to_peak_in_both_orders(values, expected):
    assert phase.peak_to_peak(values) == pytest.approx(expected)


def test_peak_to_peak_refuses_nothing():
    with pytest.raises(MeasureError):
        phase.peak_to_peak([0.2])


def test_count_errors_finds_latency_and_flips():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 2, 400).astype(np.uint8)
    received = sent[7:307].copy()
    received[[10, 50, 51]] ^= 1
    assert phase.count_errors(received, sent, 20) == (3, 7)


def test_count_errors_takes_the_better_lag_in_both_orders():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], dtype=np.uint8)
    received = sent[2:8].copy()
    assert phase.count_errors(received, sent, 4)[1] == 2
    reversed_sent = sent[::-1].copy()
    assert phase.count_errors(reversed_sent[1:7], reversed_sent, 4)[1] == 1


def test_count_errors_refuses_an_empty_stream():
    with pytest.raises(MeasureError):
        phase.count_errors([], [1, 0, 1], 2)


def test_sample_bits_outside_the_run_fails():
    with pytest.raises(MeasureError):
        phase.sample_bits([0, 1e-9], [0, 1.8], 0.9, [2e-9])


def test_eye_opening_of_a_known_spread():
    grid = np.arange(100) * UI
    jitter = np.where(np.arange(100) % 2, 0.1, -0.1) * UI
    assert phase.eye_opening(grid + jitter, UI) == pytest.approx(0.8)
    # The same spread centred on the grid's half-way point must not split across the wrap.
    assert phase.eye_opening(grid + 0.5 * UI + jitter, UI) == pytest.approx(0.8)


def test_eye_opening_refuses_too_few_transitions():
    with pytest.raises(MeasureError):
        phase.eye_opening([1e-9], UI)


def test_mean_frequency_of_a_jittered_clock_is_its_own():
    # Alternating +-2.5 ps on every edge, the size of the data-dependent edge jitter of the
    # whole core: the two end edges alone would be off by up to 5 ps over the window.
    count = 36
    edges = np.arange(count) * PERIOD + 2.5e-12 * (-1.0) ** np.arange(count)
    f = phase.mean_frequency(edges)
    assert abs(f * PERIOD - 1) < 1e-5


def test_mean_frequency_follows_a_known_offset():
    edges = 10e-9 + np.arange(50) * PERIOD / (1 + 100e-6)
    assert abs(phase.mean_frequency(edges) * PERIOD - (1 + 100e-6)) < 1e-9


@pytest.mark.parametrize("edges", [[0.0, 1e-9], [0.0, 2e-9, 1e-9], [0.0, float("nan"), 2e-9]])
def test_mean_frequency_refuses_too_few_or_garbled_edges(edges):
    with pytest.raises(MeasureError):
        phase.mean_frequency(edges)
