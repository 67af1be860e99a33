import numpy as np
import pytest

from tramline.prbs import align_and_compare, assemble, compare, prbs7


def words_from_stream(stream, first="even"):
    pairs = np.asarray(stream).reshape(-1, 8)
    leading, trailing = pairs[:, 0::2], pairs[:, 1::2]
    return (leading, trailing) if first == "even" else (trailing, leading)


def test_prbs7_recurrence_and_period():
    bits = prbs7(300)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127


def test_prbs7_first_bits_from_all_ones():
    assert prbs7(14).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert not np.array_equal(prbs7(20, seed=0x15), prbs7(20))


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("shift", [0, 3, 10])
def test_compare_known_shift(shift):
    sent = prbs7(127)
    received = np.concatenate((np.ones(shift, dtype=int), sent, prbs7(20)))
    assert compare(sent, received, max_latency=12) == (0, 127, shift)


def test_compare_planted_errors():
    sent = prbs7(127)
    received = np.concatenate(([1, 0, 1, 1, 0], sent, prbs7(10)))
    for place in (0, 17, 18, 126):
        received[5 + place] ^= 1
    assert compare(sent, received, max_latency=10) == (4, 127, 5)


def test_compare_inverted_stream_counts_every_bit():
    sent = prbs7(127)
    errors, bits, _ = compare(sent, 1 - sent, max_latency=0)
    assert (errors, bits) == (127, 127)


def test_compare_counts_the_whole_overlap_at_the_latency_found():
    sent = prbs7(127)
    received = np.concatenate(([0, 0, 1], sent))
    received[3 + 125] ^= 1
    assert compare(sent, received, max_latency=10) == (1, 127, 3)
    assert compare(sent, received[:-1], max_latency=10) == (1, 126, 3)


@pytest.mark.parametrize("sent, received, max_latency", [
    ([], [0, 1], 0),
    ([0, 1, 1], [], 0),
    (prbs7(20), prbs7(12), 6),
    (prbs7(5), prbs7(5), 0),
    (prbs7(20), [0, 1, 2] + [0] * 17, 0),
    (prbs7(20), [0.5] * 20, 0),
    (prbs7(20), prbs7(20), -1),
])
def test_compare_refuses_bad_input(sent, received, max_latency):
    with pytest.raises(ValueError):
        compare(sent, received, max_latency)


def test_assemble_interleaves_even_first():
    even = [[1, 0, 0, 0], [0, 0, 0, 1]]
    odd = [[0, 0, 1, 0], [1, 1, 1, 1]]
    assert assemble(even, odd).tolist() == [1, 0, 0, 0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1]
    assert assemble([0b0001, 0b1000], [0b0100, 0b1111]).tolist() == assemble(even, odd).tolist()
    assert assemble(even, odd, first="odd").tolist() == [0, 1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 1]


@pytest.mark.parametrize("first", ["even", "odd"])
def test_align_finds_the_slicer_with_bit_zero(first):
    sent = prbs7(127)
    stream = np.concatenate((np.zeros(9, dtype=int), sent, prbs7(16, seed=0x2A)))
    even, odd = words_from_stream(stream, first)
    assert align_and_compare(even, odd, sent, max_latency=12) == (0, 127, 9, first)


def test_align_with_planted_errors():
    sent = prbs7(127)
    stream = np.concatenate((np.zeros(6, dtype=int), sent, np.zeros(3, dtype=int)))
    stream[[6, 40, 41]] ^= 1
    even, odd = words_from_stream(stream, "odd")
    assert align_and_compare(even, odd, sent, max_latency=8) == (3, 127, 6, "odd")


def test_align_word_order_reversed_shows_errors():
    sent = prbs7(127)
    stream = np.concatenate((np.zeros(5, dtype=int), sent, np.zeros(4, dtype=int)))
    even, odd = words_from_stream(stream)
    result = align_and_compare(even[:, ::-1], odd[:, ::-1], sent, max_latency=12)
    assert result.errors > 20


@pytest.mark.parametrize("even, odd", [
    ([], []),
    ([1, 2, 3], [1, 2]),
    ([16, 0], [0, 0]),
    ([[0, 1, 2, 0]], [[0, 0, 0, 0]]),
    ([[0, 1, 0]], [[0, 1, 0]]),
])
def test_assemble_refuses_bad_words(even, odd):
    with pytest.raises(ValueError):
        assemble(even, odd)


def test_align_too_short_raises():
    sent = prbs7(127)
    even, odd = words_from_stream(sent[:8])
    with pytest.raises(ValueError):
        align_and_compare(even, odd, sent, max_latency=4)
