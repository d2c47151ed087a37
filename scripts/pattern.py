"""HD-SDI test patterns: scrambled NRZI with a pathological stretch, check-field lines, and their PWL
drive."""

import numpy as np

BIT_RATE = 1.485e9
UI = 1.0 / BIT_RATE
SEED = 292


def scramble(data, state=0x1FF):
    """Self-synchronising x^9 + x^4 + 1 scrambler, bits in the order sent.

    The output bit is the input XOR the outputs 5 and 9 bits earlier. Sent LSB first, this is the
    order in which the check field's words give their pathological patterns; the outputs 4 and 9 bits
    earlier, the time-reversed reading of the polynomial, give them only when sent MSB first."""
    history = [(state >> n) & 1 for n in range(9)]
    out = np.empty(len(data), dtype=np.uint8)
    for n, bit in enumerate(data):
        value = int(bit) ^ history[4] ^ history[8]
        out[n] = value
        history = [value] + history[:8]
    return out


def descramble(bits, state=0x1FF):
    """Inverse of scramble; from any start state it is right after the first nine bits."""
    history = [(state >> n) & 1 for n in range(9)]
    out = np.empty(len(bits), dtype=np.uint8)
    for n, bit in enumerate(bits):
        out[n] = int(bit) ^ history[4] ^ history[8]
        history = [int(bit)] + history[:8]
    return out


def nrzi(bits, level=0):
    """x + 1 precoding: a one toggles the line."""
    out = np.empty(len(bits), dtype=np.uint8)
    for n, bit in enumerate(bits):
        level ^= int(bit)
        out[n] = level
    return out


def nrzi_decode(line, level=0):
    """Inverse of nrzi: a one wherever the line changes."""
    line = np.asarray(line, dtype=np.uint8)
    return np.bitwise_xor(line, np.concatenate([[level], line[:-1]])).astype(np.uint8)


def pathological(count, start=1):
    """PLL pathological line: twenty bits high, twenty low, so one transition in 20 bits."""
    return np.array([(start + n // 20) % 2 for n in range(count)], dtype=np.uint8)


def line_bits(scrambled, stretch, tail=0, seed=SEED):
    """Scrambled NRZI of random words, then a pathological stretch, then scrambled data again."""
    rng = np.random.default_rng(seed)
    head = nrzi(scramble(rng.integers(0, 2, scrambled)))
    parts = [head, pathological(stretch, start=1 - int(head[-1]))]
    if tail:
        parts.append(nrzi(scramble(rng.integers(0, 2, tail)), level=int(parts[-1][-1])))
    return np.concatenate(parts)


# HD-SDI line of 2200 samples in SMPTE 274M's numbering, from the first active sample
LINE_SAMPLES = 2200
ACTIVE_SAMPLES = 1920
EAV_SAMPLE = 1920
LINE_NUMBER_SAMPLE = 1924
CRC_SAMPLE = 1926
SAV_SAMPLE = 2196
LINE_BITS = 20 * LINE_SAMPLES
BLANKING_WORDS = (0x200, 0x040)
PLL_WORDS = (0x200, 0x110)
EQUALIZER_WORDS = (0x300, 0x198)
FIELD_ONE_ACTIVE = (21, 560)

# x^18 + x^5 + x^4 + 1 for a register that shifts right, LSB first
CRC_POLYNOMIAL = 0x23000


def timing_word(field, vertical, eav):
    """XYZ word of a timing reference, with its protection bits."""
    f, v, h = int(field), int(vertical), int(eav)
    return (0x200 | f << 8 | v << 7 | h << 6 | (v ^ h) << 5 | (f ^ h) << 4 | (f ^ v) << 3
            | (f ^ v ^ h) << 2)


def _with_not_b8(word):
    return (word & 0x1FF) | (((word >> 8) & 1) ^ 1) << 9


def line_number_words(number):
    """LN0 and LN1."""
    if not 1 <= number <= 1125:
        raise ValueError(f"line {number} is not a line of a 1125-line frame")
    return [_with_not_b8((number & 0x7F) << 2), _with_not_b8(((number >> 7) & 0xF) << 2)]


def crc18(bits, crc=0):
    """Line CRC over bits in the order sent."""
    for bit in bits:
        feedback = (crc ^ int(bit)) & 1
        crc >>= 1
        if feedback:
            crc ^= CRC_POLYNOMIAL
    return crc


def crc_words(crc):
    """CR0 and CR1."""
    return [_with_not_b8(crc & 0x1FF), _with_not_b8((crc >> 9) & 0x1FF)]


def word_bits(words):
    """10-bit words as bits, LSB first."""
    words = np.asarray(words, dtype=np.int64)
    return ((words[:, None] >> np.arange(10)) & 1).astype(np.uint8).ravel()


def line_words(number, active_c, active_y, field=0, vertical=0):
    """One line's C and Y words: active video, EAV, line number, CRC, blanking and SAV. The CRC of
    each channel covers its active words, EAV and line number."""
    channels = []
    for active, blank in zip((active_c, active_y), BLANKING_WORDS):
        words = np.full(LINE_SAMPLES, blank, dtype=np.int64)
        words[:ACTIVE_SAMPLES] = active
        words[EAV_SAMPLE:EAV_SAMPLE + 4] = [0x3FF, 0, 0, timing_word(field, vertical, 1)]
        words[LINE_NUMBER_SAMPLE:LINE_NUMBER_SAMPLE + 2] = line_number_words(number)
        words[CRC_SAMPLE:CRC_SAMPLE + 2] = crc_words(crc18(word_bits(words[:CRC_SAMPLE])))
        words[SAV_SAMPLE:] = [0x3FF, 0, 0, timing_word(field, vertical, 0)]
        channels.append(words)
    return channels


def serial_words(c_words, y_words):
    """C and Y interleaved sample by sample, C first, as the words are sent."""
    return np.column_stack([c_words, y_words]).ravel()


def _state_after(scrambled, state):
    history = np.concatenate([[(state >> n) & 1 for n in range(9)][::-1], scrambled])
    return sum(int(history[-1 - n]) << n for n in range(9))


def _pathological_entry(state):
    """First C word of the active part that takes the scrambler from state into the PLL pattern's
    pathological phase, one scrambled one in 20 bits on each C word's bit 9."""
    scrambled = [1 if n % 20 == 9 else 0 for n in range(10)]
    history = [(state >> n) & 1 for n in range(9)]

    def earlier(n, back):
        return scrambled[n - back] if n >= back else history[back - n - 1]

    bits = [scrambled[n] ^ earlier(n, 5) ^ earlier(n, 9) for n in range(10)]
    return sum(bit << n for n, bit in enumerate(bits))


def check_field_lines(first, count, state=0x1FF, level=0):
    """`count` lines of the check field's PLL part from line number `first` of field one, scrambled
    and NRZI coded as sent. A check field meets the pathological phase only when the scrambler state
    happens to line up, about one line in 512, so the first C word of each line is chosen to enter
    it. The rest of the active part is the PLL words, one transition in 20 bits."""
    if count < 1 or not (FIELD_ONE_ACTIVE[0] <= first and first + count - 1 <= FIELD_ONE_ACTIVE[1]):
        raise ValueError(f"lines {first} to {first + count - 1} are not all active lines of field one")
    parts = []
    for number in range(first, first + count):
        active_c = np.full(ACTIVE_SAMPLES, PLL_WORDS[0], dtype=np.int64)
        active_c[0] = _pathological_entry(state)
        c_words, y_words = line_words(number, active_c, PLL_WORDS[1])
        scrambled = scramble(word_bits(serial_words(c_words, y_words)), state)
        state = _state_after(scrambled, state)
        line = nrzi(scrambled, level)
        level = int(line[-1])
        parts.append(line)
    return np.concatenate(parts)


def edge_times(bits, phase_ui=None, start=0.0):
    """Times of the bit boundaries where the line changes, with the input phase added (in UI)."""
    times = []
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = start + n * UI
            if phase_ui is not None:
                t += phase_ui(t) * UI
            times.append((t, int(bits[n])))
    return times


def pwl(bits, high, low, rise, phase_ui=None, start=0.0):
    """PWL points of one pin, a straight edge of the given 0-100 % time centred on each boundary."""
    level = high if bits[0] else low
    points = [(0.0, level)]
    for t, bit in edge_times(bits, phase_ui, start):
        new = high if bit else low
        points.append((t - rise / 2, level))
        points.append((t + rise / 2, new))
        level = new
    return points


def pwl_text(points):
    """ngspice PWL body, four points a continuation line."""
    lines, row = [], []
    for t, v in points:
        row.append(f"{t * 1e12:.4f}p {v:.4f}")
        if len(row) == 4:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "\n".join(lines)
