"""Bench transmitter"""

import numpy as np

POLYNOMIALS = {
    7: (7, 6),
    31: (31, 28),
}

BIT_RATE = 2e9
EDGE = 60e-12
SWING_OPEN = 1.6
COMMON_MODE = 0.85
SOURCE_RESISTANCE = 50.0


def prbs(order, count, seed=None):
    """Fibonacci PRBS of x^a + x^b + 1: bit n = bit(n - a) xor bit(n - b), seed all ones by default."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}, expected one of {sorted(POLYNOMIALS)}")
    if count < 0:
        raise ValueError("count must be >= 0")
    length, tap = POLYNOMIALS[order]
    mask = (1 << length) - 1
    state = mask if seed is None else int(seed)
    if state & mask == 0 or state != state & mask:
        raise ValueError(f"PRBS{order} seed must be a non-zero {length}-bit value")

    # state bit k holds the bit sent k + 1 bits ago
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)


def waveform(bits, bit_rate=BIT_RATE, edge=EDGE, start=1e-9):
    """PWL corners of the normalised data (+1/-1); the 50 % crossing of bit k is at start + k/bit_rate."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    bit_time = 1.0 / bit_rate
    if not 0 < edge < bit_time:
        raise ValueError("edge must be positive and shorter than a bit")
    if start < edge / 2:
        raise ValueError("start must leave room for the first half edge")

    # hold the first level from t = 0, then a linear 0-100 % ramp centred on each change
    level = 2.0 * bits - 1.0
    times = [0.0]
    values = [level[0]]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            crossing = start + index * bit_time
            times += [crossing - edge / 2, crossing + edge / 2]
            values += [level[index - 1], level[index]]
    times.append(start + bits.size * bit_time)
    values.append(level[-1])
    centres = start + (np.arange(bits.size) + 0.5) * bit_time
    return np.array(times), np.array(values), centres


def write_source(path, bits, positive="txp", negative="txn", bit_rate=BIT_RATE, edge=EDGE,
                 swing=SWING_OPEN, common=COMMON_MODE, resistance=SOURCE_RESISTANCE, start=1e-9,
                 title="bench transmitter"):
    """Write the PWL source pair with its series resistors; returns (bits, bit centre times)."""
    bits = np.asarray(bits, dtype=np.uint8)
    times, values, centres = waveform(bits, bit_rate, edge, start)
    half = swing / 4

    lines = [
        f"* {title}: {bits.size} bits at {bit_rate / 1e9:g} Gb/s, {edge * 1e12:g} ps edges (0-100 %)",
        f"* {swing:g} Vppd open circuit behind {resistance:g} ohm a side, common mode {common:g} V",
    ]
    for name, node, sign in (("p", positive, 1), ("n", negative, -1)):
        corners = [f"{time:.6g} {common + sign * half * value:.6g}" for time, value in zip(times, values)]
        lines.append(f"vtx{name} {node}_src 0 pwl(")
        for first in range(0, len(corners), 8):
            lines.append("+ " + " ".join(corners[first:first + 8]))
        lines.append("+ )")
        lines.append(f"rtx{name} {node}_src {node} {resistance:g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return bits, centres
