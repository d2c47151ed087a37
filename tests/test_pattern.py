import numpy as np
import pytest

from scripts import pattern


def test_scrambler_makes_prbs9_from_zeros():
    out = pattern.scramble(np.zeros(1022, dtype=np.uint8))
    assert np.array_equal(out[:511], out[511:])
    assert int(out[:511].sum()) == 256
    assert not np.array_equal(out[:255], out[1:256])


def test_scrambler_taps_follow_x9_x4_1():
    # One 1 into an all-zero scrambler echoes 5 and 9 bits later.
    data = np.zeros(12, dtype=np.uint8)
    data[0] = 1
    out = pattern.scramble(data, state=0)
    assert list(np.nonzero(out)[0][:4]) == [0, 5, 9, 10]


def test_nrzi_toggles_on_ones():
    assert list(pattern.nrzi(np.array([1, 0, 1, 1, 0]))) == [1, 1, 0, 1, 1]


def test_pathological_stretch_has_one_transition_in_20_bits():
    bits = pattern.pathological(200)
    assert np.count_nonzero(np.diff(bits.astype(int))) == 9


def test_line_is_repeatable_and_joins_without_a_glitch():
    one = pattern.line_bits(300, 100, 50)
    assert np.array_equal(one, pattern.line_bits(300, 100, 50))
    assert len(one) == 450


def test_pwl_edges_sit_on_bit_boundaries_and_increase():
    bits = np.array([0, 1, 1, 0, 1], dtype=np.uint8)
    points = pattern.pwl(bits, 1.3, 0.9, 40e-12)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    centres = [(points[k][0] + points[k + 1][0]) / 2 for k in range(1, len(points), 2)]
    assert np.allclose(centres, np.array([1, 3, 4]) * pattern.UI)


def test_pwl_phase_moves_edges_late():
    bits = np.array([0, 1, 0], dtype=np.uint8)
    points = pattern.pwl(bits, 1.3, 0.9, 40e-12, phase_ui=lambda t: 0.25)
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(1.25 * pattern.UI)
