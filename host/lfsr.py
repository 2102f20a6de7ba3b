# ---------------------------------------------------------------------------
# lfsr.py    dither codes of the 31-bit sampler LFSR
# ---------------------------------------------------------------------------

import numpy as np

STATE_BITS = 31
TAP_BITS   = 28
CODE_BITS  = 8

# The codes are bytes of the LFSR bit sequence taken from bit 23 of the
# seed on: after 8 k steps the register holds bits 8 k .. 8 k + 30 of the
# sequence (seed bit 30 first) and its low byte is bits 8 k + 23 .. 8 k + 30,
# oldest as the MSB, which is the np.packbits order.
CODE_OFFSET = STATE_BITS - CODE_BITS


def _first_bytes(seed, count):
    bits = [(seed >> (STATE_BITS - 1 - j)) & 1 for j in range(STATE_BITS)]
    while len(bits) < CODE_OFFSET + CODE_BITS * count:
        bits.append(bits[-STATE_BITS] ^ bits[-TAP_BITS])
    return np.packbits(np.array(bits[CODE_OFFSET:], dtype=np.uint8))


# Codes 0 .. count - 1 of a record started from seed
def dither_codes(seed, count):
    if not 0 < seed < 1 << STATE_BITS:
        raise ValueError(f"seed {seed:#x} is not a nonzero 31-bit value")
    if count < 0:
        raise ValueError(f"code count {count} is negative")

    codes = np.empty(max(count, STATE_BITS), dtype=np.uint8)
    codes[:STATE_BITS] = _first_bytes(seed, STATE_BITS)

    # ---------------------------------------------------------------------
    # Leap by squaring
    # ---------------------------------------------------------------------
    # Over GF(2) the square of x^31 + x^28 + 1 is x^62 + x^56 + 1, so for
    # a power of two m the bits also obey b[n] = b[n - 31 m] ^ b[n - 28 m].
    # With m = 8 span every byte follows from two earlier bytes, and a
    # block of 28 span bytes follows from bytes already written.
    filled = STATE_BITS
    span = 1
    while filled < count:
        while STATE_BITS * 2 * span <= filled:
            span *= 2
        block = min(TAP_BITS * span, count - filled)
        oldest = filled - STATE_BITS * span
        tap = filled - TAP_BITS * span
        np.bitwise_xor(codes[oldest:oldest + block], codes[tap:tap + block],
                       out=codes[filled:filled + block])
        filled += block

    return codes[:count]
