"""Recovered-clock phase and data checks from transient waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, volts, level, edge="rise"):
    """Interpolated times where a waveform crosses a level in one direction."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("time and voltage must be equal 1-D vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = volts > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges):
    """Frequency of a clock from a least-squares line through its edge times against the cycle count.

    Every edge weighs in, so an edge's own jitter moves the figure by about 1/N of what it does
    when only the first and last edges are taken.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3 or not np.all(np.isfinite(edges)):
        raise MeasureError("a frequency needs three or more finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    slope, _ = np.polyfit(np.arange(len(edges)), edges, 1)
    return float(1 / slope)


def clock_phase(edges, period, unit, reference=0.0, input_phase=None):
    """Phase of each clock edge against an ideal clock, in units of `unit`, unwrapped.

    A positive phase is a clock edge later than the ideal one. input_phase(t), in the same units,
    moves the ideal clock (the data's own phase modulation).
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    ideal = reference
    if input_phase is not None:
        ideal = reference + np.array([input_phase(t) for t in edges]) * unit
    intervals = np.diff(edges)
    if np.any(intervals < 0.5 * period) or np.any(intervals > 1.5 * period):
        raise MeasureError("clock edges are not one period apart")
    # Each edge is the next period's, so a slow slip shows as a ramp and a phase near the
    # half-period boundary does not jump.
    cycles = np.round((edges[0] - np.atleast_1d(ideal)[0]) / period) + np.arange(len(edges))
    return (edges - ideal - cycles * period) / unit


def peak_to_peak(phase):
    phase = np.asarray(phase, dtype=float)
    if len(phase) < 2 or not np.all(np.isfinite(phase)):
        raise MeasureError("no phase to measure")
    return float(phase.max() - phase.min())


def sample_bits(time, volts, level, times):
    """Logic value of a waveform at the given times."""
    time = np.asarray(time, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError("sample times lie outside the waveform")
    return (np.interp(times, time, volts) > level).astype(np.uint8)


def count_errors(received, sent, max_lag):
    """Bit errors of a received stream against the sent one, at the latency that fits best.

    received[k] is compared with sent[k + start - lag], where the best lag is chosen on the whole
    stream; returns (errors, lag).
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if len(received) == 0 or len(sent) < len(received):
        raise MeasureError("received stream is empty or longer than the sent one")
    best = None
    for lag in range(0, max_lag + 1):
        if lag + len(received) > len(sent):
            break
        errors = int(np.count_nonzero(received != sent[lag:lag + len(received)]))
        if best is None or errors < best[0]:
            best = (errors, lag)
    if best is None:
        raise MeasureError("no latency fits the sent stream")
    return best


def eye_opening(transitions, unit, reference=0.0):
    """Horizontal eye of a data output, in units of `unit`: one unit less the spread of its
    transitions about the ideal grid."""
    transitions = np.asarray(transitions, dtype=float)
    if len(transitions) < 2:
        raise MeasureError("fewer than two data transitions")
    offset = (transitions - reference) / unit
    offset -= np.round(offset)
    # Centre the spread on its circular mean so that a grid near +-0.5 does not split it.
    centre = np.angle(np.mean(np.exp(2j * np.pi * offset))) / (2 * np.pi)
    spread = offset - centre
    spread -= np.round(spread)
    return float(1.0 - (spread.max() - spread.min()))
