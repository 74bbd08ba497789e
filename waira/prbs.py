"""Pseudo-random bit sequences of ITU-T O.150, as lists of 0 and 1.

The state holds the first bits sent, most significant bit first, and every
later bit follows the recurrence of the polynomial (x^7 + x^6 + 1 gives
b[n] = b[n-7] xor b[n-6]).
"""


def _sequence(count, state, length, tap):
    if count < 0:
        raise ValueError(f"count must be 0 or more, not {count}")
    if not 0 < state < 1 << length:
        raise ValueError(f"state must be a non-zero {length}-bit number, not {state:#x}")
    bits = [(state >> (length - 1 - index)) & 1 for index in range(length)]
    while len(bits) < count:
        n = len(bits)
        bits.append(bits[n - length] ^ bits[n - length + tap])
    return bits[:count]


def prbs7(count, state=0x7F):
    return _sequence(count, state, 7, 1)


def prbs31(count, state=0x7FFFFFFF):
    return _sequence(count, state, 31, 3)
