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


def lowest_transitions(words):
    """Fewest transitions that repeated words give after scrambler and NRZI, over every start state."""
    data = pattern.word_bits(list(words) * 100)
    return min(np.count_nonzero(np.diff(pattern.nrzi(pattern.scramble(data, state)[200:]).astype(int)))
               for state in range(512))


def test_check_field_words_are_pathological_through_this_scrambler():
    # 1799 bits after the first 200: one transition in 20 for the PLL words, two for the equalizer's
    assert lowest_transitions(pattern.PLL_WORDS) == 90
    assert lowest_transitions(pattern.EQUALIZER_WORDS) == 180
    assert lowest_transitions(pattern.BLANKING_WORDS) > 600


def test_descrambler_and_nrzi_decoder_invert_the_coding():
    data = np.random.default_rng(5).integers(0, 2, 300).astype(np.uint8)
    sent = pattern.nrzi(pattern.scramble(data, 0x0A5), level=1)
    assert np.array_equal(pattern.descramble(pattern.nrzi_decode(sent, level=1), 0x0A5), data)
    assert np.array_equal(pattern.descramble(pattern.nrzi_decode(sent, level=1))[9:], data[9:])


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


def test_timing_words_carry_their_protection_bits():
    assert pattern.timing_word(0, 0, 1) == 0x274
    assert pattern.timing_word(0, 0, 0) == 0x200
    assert pattern.timing_word(1, 1, 1) == 0x3C4
    assert pattern.timing_word(0, 1, 0) == 0x2AC


def test_line_number_words():
    assert pattern.line_number_words(400) == [0x240, 0x20C]
    assert pattern.line_number_words(1) == [0x204, 0x200]
    with pytest.raises(ValueError):
        pattern.line_number_words(1126)


def remainder(bits):
    """Bits as sent, first bit highest, times x^18, modulo x^18 + x^5 + x^4 + 1."""
    value = 0
    for bit in list(bits) + [0] * 18:
        value = value << 1 | int(bit)
        if value >> 18:
            value ^= (1 << 18) | (1 << 5) | (1 << 4) | 1
    return value


def test_line_crc_is_the_polynomial_remainder():
    bits = np.random.default_rng(9).integers(0, 2, 137)
    crc = pattern.crc18(bits)
    assert crc == int(f"{remainder(bits):018b}"[::-1], 2)
    assert pattern.crc18([*bits, *[(crc >> n) & 1 for n in range(18)]]) == 0
    assert pattern.crc18(np.zeros(40)) == 0
    assert pattern.crc18([1]) == pattern.CRC_POLYNOMIAL


def decoded_lines(count, first=400):
    sent = pattern.check_field_lines(first, count)
    data = pattern.descramble(pattern.nrzi_decode(sent))
    words = (data.reshape(-1, 10).astype(int) << np.arange(10)).sum(axis=1)
    return sent, words.reshape(count, pattern.LINE_SAMPLES, 2)


def test_check_field_line_has_its_words_in_place():
    sent, lines = decoded_lines(2)
    assert len(sent) == 2 * pattern.LINE_BITS
    for number, line in zip((400, 401), lines):
        for channel in (0, 1):
            words = line[:, channel]
            assert list(words[1920:1924]) == [0x3FF, 0, 0, 0x274]
            assert list(words[1924:1926]) == pattern.line_number_words(number)
            crc = pattern.crc18(pattern.word_bits(words[:1926]))
            assert list(words[1926:1928]) == pattern.crc_words(crc)
            assert set(words[1928:2196]) == {pattern.BLANKING_WORDS[channel]}
            assert list(words[2196:]) == [0x3FF, 0, 0, 0x200]
            assert set(words[1:1920]) == {pattern.PLL_WORDS[channel]}
        assert line[0, 1] == pattern.PLL_WORDS[1]


def test_check_field_active_part_has_one_transition_in_20_bits():
    sent, _ = decoded_lines(3)
    for line in sent.reshape(3, -1).astype(int):
        active = np.diff(line[:20 * pattern.ACTIVE_SAMPLES])
        assert np.count_nonzero(active) == pattern.ACTIVE_SAMPLES
        assert np.all(np.nonzero(active)[0] % 20 == 8)
        assert 0.4 < np.count_nonzero(np.diff(line[20 * pattern.ACTIVE_SAMPLES:])) / 5600 < 0.6


@pytest.mark.parametrize("first, count", [(20, 2), (559, 3), (400, 0)])
def test_check_field_refuses_lines_outside_field_one(first, count):
    with pytest.raises(ValueError):
        pattern.check_field_lines(first, count)
