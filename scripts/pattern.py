"""HD-SDI test pattern: scrambled NRZI with a pathological stretch, and its PWL drive."""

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


def nrzi(bits, level=0):
    """x + 1 precoding: a one toggles the line."""
    out = np.empty(len(bits), dtype=np.uint8)
    for n, bit in enumerate(bits):
        level ^= int(bit)
        out[n] = level
    return out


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
