"""PRBS7 pattern of the slice's write and read checks."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, Fibonacci form, from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not a non-zero 7-bit value")
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
