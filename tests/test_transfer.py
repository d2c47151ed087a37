import math

import numpy as np
import pytest

from scripts import transfer
from scripts.phase import MeasureError

FREQ = 1.44e6
AMPLITUDE = 0.1


def modulation(periods=10, points_per_period=2000):
    time = np.arange(periods * points_per_period + 1) / (points_per_period * FREQ)
    return time, AMPLITUDE * np.sin(2 * math.pi * FREQ * time)


def triangle(time, peak=AMPLITUDE):
    """Slew-limited output: a triangle of the same peak-to-peak as the sine, in phase with it."""
    return peak * 2 / math.pi * np.arcsin(np.sin(2 * math.pi * FREQ * time))


def write_trace(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fundamental_of_a_known_sine():
    time, _ = modulation()
    amplitude, angle = transfer.fundamental(time, 0.2 * np.sin(2 * math.pi * FREQ * time + 0.7), FREQ)
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert angle == pytest.approx(0.7, abs=1e-9)


def test_sine_through_unchanged():
    time, sine = modulation()
    assert transfer.gain(time, sine, sine, FREQ) == pytest.approx(1.0, abs=1e-6)
    assert transfer.peak_to_peak_gain(time, sine, sine, FREQ) == pytest.approx(1.0, abs=1e-6)


def test_triangle_out_of_the_same_swing():
    time, sine = modulation()
    out = triangle(time)
    assert transfer.gain(time, sine, out, FREQ) == pytest.approx(8 / math.pi ** 2, rel=1e-3)
    assert transfer.peak_to_peak_gain(time, sine, out, FREQ) == pytest.approx(1.0, rel=1e-6)


def test_swapped_traces_give_the_reciprocal():
    time, sine = modulation()
    out = 0.5 * AMPLITUDE * np.sin(2 * math.pi * FREQ * time - 1.0)
    assert transfer.gain(time, sine, out, FREQ) == pytest.approx(0.5, rel=1e-6)
    assert transfer.gain(time, out, sine, FREQ) == pytest.approx(2.0, rel=1e-6)
    assert transfer.peak_to_peak_gain(time, out, sine, FREQ) == pytest.approx(2.0, rel=1e-4)


def test_triangle_as_input_is_refused():
    time, sine = modulation()
    with pytest.raises(MeasureError):
        transfer.gain(time, triangle(time), sine, FREQ)


@pytest.mark.parametrize("freq", [2 * FREQ, FREQ / 2, 1.05 * FREQ, 0.95 * FREQ])
def test_wrong_frequency_raises(freq):
    time, sine = modulation()
    with pytest.raises(MeasureError):
        transfer.gain(time, sine, sine, freq)


def test_drift_on_the_output_leaves_the_gain():
    time, sine = modulation()
    out = triangle(time) + 0.3 * FREQ * time
    assert transfer.gain(time, sine, out, FREQ) == pytest.approx(8 / math.pi ** 2, rel=1e-3)
    assert transfer.peak_to_peak_gain(time, sine, out, FREQ) == pytest.approx(1.0, rel=1e-6)
    falling = sine - 0.3 * FREQ * time
    assert transfer.gain(time, sine, falling, FREQ) == pytest.approx(1.0, abs=1e-6)
    assert transfer.peak_to_peak_gain(time, sine, falling, FREQ) == pytest.approx(1.0, rel=1e-6)


def test_only_whole_periods_count():
    # Two and a half periods of a triangle: the extra half period must not move either figure.
    time, sine = modulation(periods=2.5)
    out = triangle(time) + 0.1 * FREQ * time
    assert transfer.peak_to_peak_gain(time, sine, out, FREQ) == pytest.approx(1.0, rel=1e-6)
    whole = time <= 2 / FREQ + 1e-15
    assert transfer.gain(time, sine, out, FREQ) == pytest.approx(
        transfer.gain(time[whole], sine[whole], out[whole], FREQ), rel=1e-9)


@pytest.mark.parametrize("time, phase", [
    (np.linspace(0, 3 / FREQ, 100), np.zeros(99)),
    (np.linspace(0, 3 / FREQ, 10), np.zeros(10)),
    (np.linspace(0, 1.5 / FREQ, 100), np.zeros(100)),
    (np.linspace(0, 3 / FREQ, 100)[::-1], np.zeros(100)),
    (np.linspace(0, 3 / FREQ, 100), np.where(np.arange(100) == 40, np.nan, 0.0)),
])
def test_fundamental_refuses_garbled_traces(time, phase):
    with pytest.raises(MeasureError):
        transfer.fundamental(time, phase, FREQ)


def test_unmodulated_input_is_refused():
    time, sine = modulation()
    with pytest.raises(MeasureError):
        transfer.gain(time, np.zeros_like(time), sine, FREQ)
    with pytest.raises(MeasureError):
        transfer.peak_to_peak_gain(time, np.zeros_like(time), sine, FREQ)


def test_corner_of_a_first_order_roll_off():
    pole = 1.44e6
    freqs = np.logspace(5, 7, 21)
    gains = 1 / np.sqrt(1 + (freqs / pole) ** 2)
    assert transfer.corner(freqs, gains) == pytest.approx(pole, rel=5e-3)
    assert transfer.corner(freqs, gains, level=0.5) == pytest.approx(pole * math.sqrt(3), rel=5e-3)


def crossing(f0, f1, g0, g1, level=1 / math.sqrt(2)):
    return f0 * (f1 / f0) ** ((g0 - level) / (g0 - g1))


@pytest.mark.parametrize("gains, expected", [
    # falls at 2 to 3 MHz (0.8 to 0.6), comes back, falls again at 5 to 6 MHz (0.9 to 0.3)
    ([1.0, 0.8, 0.6, 0.75, 0.9, 0.3], crossing(2e6, 3e6, 0.8, 0.6)),
    # the same crossings the other way round
    ([1.0, 0.9, 0.3, 0.75, 0.8, 0.6], crossing(2e6, 3e6, 0.9, 0.3)),
])
def test_corner_takes_the_first_crossing(gains, expected):
    freqs = [1e6, 2e6, 3e6, 4e6, 5e6, 6e6]
    assert transfer.corner(freqs, gains) == pytest.approx(expected, rel=1e-9)


def test_corner_ignores_a_rise_through_the_level():
    freqs = [1e6, 2e6, 3e6, 4e6]
    assert transfer.corner(freqs, [0.5, 0.9, 0.8, 0.6]) == pytest.approx(crossing(3e6, 4e6, 0.8, 0.6), rel=1e-9)


@pytest.mark.parametrize("freqs, gains", [
    ([1e6, 2e6, 3e6], [1.0, 0.9, 0.8]),
    ([1e6, 2e6, 3e6], [0.5, 0.9, 1.2]),
    ([1e6, 3e6, 2e6], [1.0, 0.9, 0.5]),
    ([1e6, 1e6, 2e6], [1.0, 0.9, 0.5]),
    ([1e6, 2e6], [1.0]),
])
def test_corner_refuses_a_sweep_without_a_fall(freqs, gains):
    with pytest.raises(MeasureError):
        transfer.corner(freqs, gains)


def test_peaking_is_the_true_maximum():
    assert transfer.peaking_db([1.0, 1.12, 0.5]) == pytest.approx(20 * math.log10(1.12))
    assert transfer.peaking_db([0.9, 0.5]) == pytest.approx(20 * math.log10(0.9))
    with pytest.raises(MeasureError):
        transfer.peaking_db([])


def test_read_trace_and_command_line(tmp_path, capsys):
    time, sine = modulation(points_per_period=48)
    rows = np.column_stack([time, sine, triangle(time)])
    path = write_trace(tmp_path / "trace.txt", ["time", "phase_in", "phase_out"], rows)
    trace = transfer.read_trace(path)
    assert np.allclose(trace["phase_out"], triangle(time), atol=1e-12)

    transfer.main([str(path), "--freq", str(FREQ)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain"]) == pytest.approx(8 / math.pi ** 2, abs=2e-3)
    assert float(printed["gain_pp"]) == pytest.approx(1.0, abs=1e-3)


def test_command_line_takes_one_segment(tmp_path, capsys):
    time, sine = modulation(periods=4, points_per_period=48)
    first = np.column_stack([time, sine, 0.5 * sine, np.zeros_like(time)])
    second = np.column_stack([time + time[-1] + 1e-9, sine, sine, np.ones_like(time)])
    path = write_trace(tmp_path / "trace.txt", ["segment", "time", "phase_in", "phase_out"],
                       np.vstack([first, second])[:, [3, 0, 1, 2]])
    assert set(transfer.read_trace(path)["segment"]) == {0.0, 1.0}
    with pytest.raises(MeasureError):
        transfer.main([str(path), "--freq", str(FREQ)])
    transfer.main([str(path), "--freq", str(FREQ), "--segment", "0"])
    assert "gain = 0.5000" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "time phase_in\n" + "0 0\n" * 20,
    "time phase_in phase_out jitter\n" + "0 0 0 0\n" * 20,
    "time phase_in phase_out\n" + "0 0 0\n" * 20 + "1e-6 0.1\n",
    "time phase_in phase_out\n" + "0 0 0\n" * 20 + "1e-6 0.1 x\n",
    "time phase_in phase_out\n" + "0 0 0\n" * 5,
    "time phase_in phase_out\n" + "0 0 0\n" * 20 + "1e-6 nan 0\n",
])
def test_read_trace_refuses_garbled_or_short_files(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        transfer.read_trace(path)


def test_read_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        transfer.read_trace(tmp_path / "none.txt")


def test_truncated_trace_fails_on_the_command_line(tmp_path):
    time, sine = modulation(periods=4, points_per_period=48)
    path = write_trace(tmp_path / "trace.txt", ["time", "phase_in", "phase_out"],
                       np.column_stack([time, sine, sine]))
    path.write_text(path.read_text()[:-8])
    with pytest.raises(MeasureError):
        transfer.main([str(path), "--freq", str(FREQ)])
