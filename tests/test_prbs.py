"""PRBS7 and PRBS31 against sequences worked out by hand from the polynomials, and word packing."""
import numpy as np
import pytest

from bandboost import prbs

# PRBS7, x^7 + x^6 + 1, a[n] = a[n-6] ^ a[n-7], seed all ones (a[0..6] = 1), worked by hand:
# a7 = a0^a1 = 0, ... a12 = a5^a6 = 0, a13 = a6^a7 = 1, a14..a18 = 0, a19 = a12^a13 = 1,
# a20 = a13^a14 = 1, a21..a24 = 0, a25 = a18^a19 = 1, a26 = a19^a20 = 0, a27 = a20^a21 = 1,
# a28..a30 = 0, a31 = a24^a25 = 1, a32 = a25^a26 = 1, a33 = a26^a27 = 1, a34 = a27^a28 = 1.
PRBS7_FIRST = "1111111" "0000001" "0000011" "0000101" "0001111"

# PRBS31, x^31 + x^28 + 1, a[n] = a[n-28] ^ a[n-31], seed all ones, worked by hand:
# a31..a58 = 1^1 = 0 (28 zeros); a59..a61 = a28..a30 ^ a31..a33 = 1; a62..a86 = a34..a58 = 0
# (a[n-31] is 0 there); a87..a89 = a59..a61 = 1; a90..a92 = a59..a61 ^ a62..a64 = 1; a93 = a62^a65 = 0.
PRBS31_FIRST = "1" * 31 + "0" * 28 + "111" + "0" * 25 + "111" + "111" + "0"


def as_bits(text: str) -> np.ndarray:
    return np.array([int(c) for c in text], dtype=np.uint8)


def test_prbs7_first_bits_by_hand():
    bits = prbs.prbs7(len(PRBS7_FIRST))
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits)) == PRBS7_FIRST


def test_prbs7_seed_leaves_first_msb_first():
    # Seed 0b1000000: the first seven bits are 1000000, then a7 = a0^a1 = 1, a8 = a1^a2 = 0.
    bits = prbs.prbs7(9, seed=0x40)
    assert "".join(map(str, bits)) == "100000010"


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    # No shorter period: a maximal-length sequence visits all 127 non-zero 7-bit states once.
    states = {int("".join(map(str, np.roll(bits[:127], -k)[:7])), 2) for k in range(127)}
    assert len(states) == 127 and 0 not in states
    assert int(bits[:127].sum()) == 64  # 2^(7-1) ones a period, 63 zeros


def test_prbs31_first_bits_by_hand():
    bits = prbs.prbs31(len(PRBS31_FIRST))
    assert "".join(map(str, bits)) == PRBS31_FIRST


def test_prbs31_recurrence_and_balance():
    bits = prbs.prbs31(1 << 20).astype(int)
    n = np.arange(31, bits.size)
    assert np.array_equal(bits[n], bits[n - 28] ^ bits[n - 31])
    # Over 2^20 bits of an m-sequence the share of ones is 1/2 within a few 1/sqrt(N) (about 0.001).
    assert abs(bits.mean() - 0.5) < 0.005


def test_words_bit_k_of_word_j():
    bits = np.zeros(32, dtype=np.uint8)
    bits[0] = 1  # word 0, bit 0
    bits[16 + 15] = 1  # word 1, bit 15
    bits[16 + 1] = 1  # word 1, bit 1
    assert prbs.words(bits, 16) == [0x0001, 0x8002]


def test_words_round_trip():
    bits = prbs.prbs7(127 * 16)
    packed = prbs.words(bits, 16)
    assert len(packed) == 127
    assert np.array_equal(prbs.bits_from_words(packed, 16), bits)
    assert prbs.words(prbs.bits_from_words([0xBEEF, 0x1234], 16)) == [0xBEEF, 0x1234]


@pytest.mark.parametrize("call", [
    lambda: prbs.prbs7(10, seed=0),
    lambda: prbs.prbs7(10, seed=128),
    lambda: prbs.prbs31(10, seed=0),
    lambda: prbs.prbs7(-1),
    lambda: prbs.prbs7(2.5),
    lambda: prbs.words(np.ones(17, dtype=np.uint8), 16),
    lambda: prbs.words([0, 1, 2, 0], 2),
    lambda: prbs.words([0, 1], 0),
    lambda: prbs.words(np.ones((2, 16), dtype=np.uint8), 16),
    lambda: prbs.bits_from_words([1 << 16], 16),
    lambda: prbs.bits_from_words([-1], 16),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_unknown_keyword_fails():
    with pytest.raises(TypeError):
        prbs.prbs7(10, sead=1)
