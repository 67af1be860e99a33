from typing import NamedTuple

import numpy as np

PERIOD = 127
WORD_BITS = 4

# any 7 error-free bits of PRBS7 fix the register state, hence the latency
MIN_COMPARED_BITS = 7


class Comparison(NamedTuple):
    errors: int
    bits: int
    latency: int


class Alignment(NamedTuple):
    errors: int
    bits: int
    latency: int
    first: str


def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as 0/1; each bit is the feedback bit shifted in."""
    if int(n) != n or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {n!r}")
    if int(seed) != seed or not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be 1 to 0x7f, not {seed!r}")
    state = int(seed)
    bits = np.empty(int(n), dtype=np.int8)
    for index in range(int(n)):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits


def _as_bits(values, what):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{what} is empty")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{what} is not numeric ({array.dtype})")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(np.int8)


def compare(sent, received, max_latency):
    """Count errors of received against sent at the latency that fits best.

    Sent bit k is compared with received bit k + latency for latency 0 to
    max_latency. The latency is chosen on the bits that every latency can
    reach, so the counts are comparable, and ties go to the smaller latency.
    Errors and bits are then counted over all bits that overlap at that latency.
    """
    sent = _as_bits(sent, "sent bits")
    received = _as_bits(received, "received bits")
    if int(max_latency) != max_latency or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, not {max_latency!r}")
    max_latency = int(max_latency)

    common = min(sent.size, received.size - max_latency)
    if common < MIN_COMPARED_BITS:
        raise ValueError(
            f"{received.size} received and {sent.size} sent bits leave {common} to compare "
            f"at latencies up to {max_latency}; at least {MIN_COMPARED_BITS} are needed")

    counts = [np.count_nonzero(sent[:common] != received[latency:latency + common])
              for latency in range(max_latency + 1)]
    latency = int(np.argmin(counts))

    bits = min(sent.size, received.size - latency)
    errors = int(np.count_nonzero(sent[:bits] != received[latency:latency + bits]))
    return Comparison(errors, bits, latency)


def _as_words(words, what):
    array = np.asarray(words)
    if array.size == 0:
        raise ValueError(f"{what} are empty")
    if not np.issubdtype(array.dtype, np.integer) and array.dtype != bool:
        if not np.issubdtype(array.dtype, np.number) or not np.all(array == np.round(array)):
            raise ValueError(f"{what} are not integers")
    array = array.astype(np.int64)
    if array.ndim == 1:
        if np.any((array < 0) | (array >= 1 << WORD_BITS)):
            raise ValueError(f"{what} hold values outside 0 to 15")
        return (array[:, None] >> np.arange(WORD_BITS)) & 1
    if array.ndim == 2 and array.shape[1] == WORD_BITS:
        if np.any((array != 0) & (array != 1)):
            raise ValueError(f"{what} hold bits other than 0 and 1")
        return array
    raise ValueError(f"{what} must be integers 0 to 15 or rows of 4 bits, got shape {array.shape}")


def assemble(even_words, odd_words, first="even"):
    """Interleave the two deserialisers' words into one bit stream.

    Words are integers 0 to 15 with bit i holding q[i], or rows of four bits
    q[0] to q[3]; q[0] is the earliest bit of a word. The slicer named by
    first supplies bits 0, 2, 4, ... and the other bits 1, 3, 5, ...
    """
    even = _as_words(even_words, "even words")
    odd = _as_words(odd_words, "odd words")
    if even.shape != odd.shape:
        raise ValueError(f"{len(even)} even words against {len(odd)} odd words")
    if first == "even":
        leading, trailing = even, odd
    elif first == "odd":
        leading, trailing = odd, even
    else:
        raise ValueError(f"first must be 'even' or 'odd', not {first!r}")

    stream = np.empty((len(even), 2 * WORD_BITS), dtype=np.int8)
    stream[:, 0::2] = leading
    stream[:, 1::2] = trailing
    return stream.reshape(-1)


def align_and_compare(even_words, odd_words, sent, max_latency):
    """Compare with both slicer orders and keep the one with fewer errors.

    Ties go to the smaller latency, then to the even slicer first.
    """
    results = []
    for first in ("even", "odd"):
        errors, bits, latency = compare(sent, assemble(even_words, odd_words, first), max_latency)
        results.append(Alignment(errors, bits, latency, first))
    return min(results, key=lambda result: (result.errors, result.latency))
