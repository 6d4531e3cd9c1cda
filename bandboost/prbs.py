"""Pseudo-random bit sequences of the lane: PRBS7 and PRBS31, and their packing into logic words.

Both generators are Fibonacci shift registers as the polynomials are written for PRBS generators: the
taps are the register's last stage and one more, so that for x^p + x^q + 1 the stream obeys

    a[n] = a[n - q] XOR a[n - p]

PRBS7 is x^7 + x^6 + 1 (a[n] = a[n-6] ^ a[n-7]) and PRBS31 is x^31 + x^28 + 1 (a[n] = a[n-28] ^ a[n-31]).

Which bit leaves first: the register's last stage. The register holds the seed with its most
significant bit in the last stage, so the first p bits of the stream are the seed, most significant
bit first; each new bit enters the first stage. In SystemVerilog terms, for PRBS7:
`q_d = {q_q[5:0], q_q[6] ^ q_q[5]}` with the output bit `q_q[6]`. With the all-ones seed PRBS7 starts
1111111 0000001 0000011 0000101 ...

No compliance with any standard's pattern (inversion, start phase) is claimed.
"""
from __future__ import annotations

import numpy as np

PRBS7_PERIOD = 2**7 - 1
PRBS31_PERIOD = 2**31 - 1


def _count(n) -> int:
    """A bit count: a non-negative integer (bool refused)."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise ValueError(f"a bit count must be an integer, not {n!r}")
    if n < 0:
        raise ValueError(f"a bit count must not be negative, not {n}")
    return int(n)


def _fibonacci(n: int, seed: int, p: int, q: int) -> np.ndarray:
    """a[n] = a[n-q] XOR a[n-p], the first p bits being the seed, most significant bit first."""
    n = _count(n)
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"a seed must be an integer, not {seed!r}")
    seed = int(seed)
    if not 0 < seed < 2**p:
        raise ValueError(f"a seed of the {p}-bit register must be in 1 .. {2**p - 1} (all zeros locks it), not {seed}")
    out = np.empty(max(n, p), dtype=np.uint8)
    out[:p] = [(seed >> (p - 1 - k)) & 1 for k in range(p)]
    # A block of q new bits depends only on bits already made: a[m .. m+q-1] needs a[m-p .. m-1].
    m = p
    while m < n:
        k = min(q, n - m)
        out[m : m + k] = out[m - q : m - q + k] ^ out[m - p : m - p + k]
        m += k
    return out[:n].copy()


def prbs7(n: int, seed: int = 0x7F) -> np.ndarray:
    """n bits of PRBS7, x^7 + x^6 + 1: a[n] = a[n-6] XOR a[n-7]; uint8 0/1, period 127.

    The first 7 bits are the seed, most significant bit first (all ones by default).
    """
    return _fibonacci(n, seed, 7, 6)


def prbs31(n: int, seed: int = 0x7FFFFFFF) -> np.ndarray:
    """n bits of PRBS31, x^31 + x^28 + 1: a[n] = a[n-28] XOR a[n-31]; uint8 0/1, period 2^31 - 1.

    The first 31 bits are the seed, most significant bit first (all ones by default).
    """
    return _fibonacci(n, seed, 31, 28)


def _bit_array(bits) -> np.ndarray:
    """A 1-D array of 0/1 values as uint8; anything else raises ValueError."""
    arr = np.asarray(bits)
    if arr.ndim != 1:
        raise ValueError(f"bits must be a 1-D sequence, not of shape {arr.shape}")
    if arr.size and (arr.dtype.kind not in "biu" or not np.all((arr == 0) | (arr == 1))):
        raise ValueError("bits must be 0 or 1")
    return arr.astype(np.uint8)


def _width(width) -> int:
    if isinstance(width, bool) or not isinstance(width, (int, np.integer)) or width < 1:
        raise ValueError(f"a word width must be a positive integer, not {width!r}")
    return int(width)


def words(bits, width: int = 16) -> list[int]:
    """Pack a bit stream into words: bit k of word j is bits[width*j + k] (d0 leaves first).

    The stream must hold a whole number of words.
    """
    arr = _bit_array(bits)
    width = _width(width)
    if arr.size % width:
        raise ValueError(f"{arr.size} bits are not a whole number of {width}-bit words")
    weights = [1 << k for k in range(width)]
    return [int(sum(int(b) * w for b, w in zip(row, weights))) for row in arr.reshape(-1, width)]


def bits_from_words(values, width: int = 16) -> np.ndarray:
    """Unpack words into a bit stream: bits[width*j + k] is bit k of word j (the inverse of words)."""
    width = _width(width)
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2**width:
            raise ValueError(f"a {width}-bit word must be an integer in 0 .. {2**width - 1}, not {value!r}")
        out.extend((int(value) >> k) & 1 for k in range(width))
    return np.array(out, dtype=np.uint8)


def doubled(bits) -> np.ndarray:
    """Each bit twice, in order: the half-rate mode's stream at the 25 Gb/s UI (rtl/bbtx_word_src.sv:
    bit j of the mode's 16 goes out on d_{2j} and d_{2j+1}), so doubled(prbs7(n)) is what the logic
    sends in the mode as 2 n bits of 40 ps, that is prbs7(n) at one bit an 80 ps UI."""
    return np.repeat(_bit_array(bits), 2)
