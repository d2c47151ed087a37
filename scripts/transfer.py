"""Jitter transfer from the model's phase traces."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts.phase import MeasureError

COLUMNS = ("time", "phase_in", "phase_out")
OPTIONAL = ("segment",)
MIN_POINTS = 16

# The input is the model's own modulation, so anything but a clean sine means the frequency or
# the trace is wrong.
MAX_INPUT_RESIDUAL = 0.03


def _whole_periods(time, freq, *traces):
    time = np.asarray(time, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]
    if time.ndim != 1 or any(trace.shape != time.shape for trace in traces):
        raise MeasureError("time and phase must be equal 1-D vectors")
    if len(time) < MIN_POINTS:
        raise MeasureError(f"a trace needs {MIN_POINTS} or more points, it has {len(time)}")
    if not all(np.all(np.isfinite(values)) for values in (time, *traces)):
        raise MeasureError("trace holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"modulation frequency {freq!r} is not a positive number")

    periods = math.floor((time[-1] - time[0]) * freq * (1 + 1e-9))
    if periods < 2:
        raise MeasureError(f"the trace spans {(time[-1] - time[0]) * freq:.2f} periods, two or more are needed")
    keep = time <= time[0] + periods / freq * (1 + 1e-9)
    if np.count_nonzero(keep) < MIN_POINTS:
        raise MeasureError("too few points in the whole periods")
    return time[keep], [trace[keep] for trace in traces]


def _fit(time, phase, freq):
    """Least-squares a + b*t + c*sin + d*cos at freq; returns (c, d, residual)."""
    omega = 2 * math.pi * freq
    # Centred and scaled time keeps the line's column in range of the others.
    span = (time - time.mean()) / (time[-1] - time[0])
    basis = np.column_stack([np.ones_like(time), span, np.sin(omega * time), np.cos(omega * time)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, phase, rcond=None)
    if rank < 4:
        raise MeasureError("the samples cannot separate a sine from a line")
    return coefficients[2], coefficients[3], phase - basis @ coefficients


def fundamental(time, phase, freq):
    """Amplitude and phase (rad) of the sine at freq in a trace, a drifting line removed."""
    time, (phase,) = _whole_periods(time, freq, phase)
    c, d, _ = _fit(time, phase, freq)
    return float(math.hypot(c, d)), float(math.atan2(d, c))


def gain(time, phase_in, phase_out, freq):
    """Output fundamental over input fundamental at the modulation frequency."""
    time, (phase_in, phase_out) = _whole_periods(time, freq, phase_in, phase_out)
    c, d, residual = _fit(time, phase_in, freq)
    amplitude = math.hypot(c, d)
    if amplitude == 0:
        raise MeasureError("the input phase is not modulated")
    # rms of the residual against the sine's own rms
    share = math.sqrt(np.mean(residual ** 2) * 2) / amplitude
    if share > MAX_INPUT_RESIDUAL:
        raise MeasureError(f"the input is not a sine at {freq:g} Hz (residual {share:.1%} of it)")
    c, d, _ = _fit(time, phase_out, freq)
    return float(math.hypot(c, d) / amplitude)


def peak_to_peak_gain(time, phase_in, phase_out, freq):
    """Ratio of the output's peak-to-peak phase to the input's over whole periods, the drift removed."""
    time, (phase_in, phase_out) = _whole_periods(time, freq, phase_in, phase_out)
    period = 1 / freq
    later = time <= time[-1] - period * (1 - 1e-9)
    spans = []
    for phase in (phase_in, phase_out):
        # The drift is the mean move over one period, which no periodic shape biases. A line
        # fitted by least squares tilts with a triangle's harmonics.
        step = np.interp(time[later] + period, time, phase) - phase[later]
        slope = float(np.mean(step)) / period
        spans.append(float(np.ptp(phase - slope * time)))
    if spans[0] == 0:
        raise MeasureError("the input phase is not modulated")
    return spans[1] / spans[0]


def corner(freqs, gains, level=1 / math.sqrt(2)):
    """First frequency at which the gain falls through level, interpolated in log frequency."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if freqs.ndim != 1 or freqs.shape != gains.shape or len(freqs) < 2:
        raise MeasureError("frequencies and gains must be equal vectors of two or more")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gains))):
        raise MeasureError("sweep holds a value that is not a number")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise MeasureError("sweep frequencies must be positive and rise")
    if np.any(gains <= 0):
        raise MeasureError("a gain is not positive")

    falls = np.nonzero((gains[:-1] >= level) & (gains[1:] < level))[0]
    if len(falls) == 0:
        raise MeasureError(f"the gain never falls through {level:.4g}")
    i = falls[0]
    share = (gains[i] - level) / (gains[i] - gains[i + 1])
    return float(freqs[i] * (freqs[i + 1] / freqs[i]) ** share)


def peaking_db(gains):
    gains = np.asarray(gains, dtype=float)
    if len(gains) == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError("no gains, or a gain that is not a positive number")
    return float(20 * np.log10(gains.max()))


def read_trace(path):
    """Columns of a whitespace text trace, by the names on its first line."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    # A row cut short can still parse as numbers, so a file must end with its last newline.
    if not text.endswith("\n"):
        raise MeasureError(f"{path} is empty or does not end with a newline, so it may be cut short")
    lines = text.splitlines()

    names = lines[0].split()
    unknown = [name for name in names if name not in COLUMNS + OPTIONAL]
    missing = [name for name in COLUMNS if name not in names]
    if unknown or missing or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header {lines[0]!r} must name {' '.join(COLUMNS)} and may add segment")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} rows, {MIN_POINTS} or more are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    return {name: table[:, index] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter transfer of a phase trace at its modulation frequency.")
    parser.add_argument("trace")
    parser.add_argument("--freq", type=float, required=True, help="modulation frequency, Hz")
    parser.add_argument("--segment", type=float, help="take only the rows of this segment")
    args = parser.parse_args(argv)

    trace = read_trace(args.trace)
    if "segment" in trace:
        segments = np.unique(trace["segment"])
        if args.segment is None and len(segments) > 1:
            raise MeasureError(f"{args.trace} holds {len(segments)} segments, pick one with --segment")
        if args.segment is not None:
            rows = trace["segment"] == args.segment
            trace = {name: values[rows] for name, values in trace.items()}
    elif args.segment is not None:
        raise MeasureError(f"{args.trace} has no segment column")

    fundamental_gain = gain(trace["time"], trace["phase_in"], trace["phase_out"], args.freq)
    swing_gain = peak_to_peak_gain(trace["time"], trace["phase_in"], trace["phase_out"], args.freq)
    print(f"gain = {fundamental_gain:.4f}")
    print(f"gain_pp = {swing_gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
