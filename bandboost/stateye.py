"""The statistical eye from per-transition cursors: ISI distribution, noise, random jitter, the
deterministic jitter as a dual-Dirac, bathtub, and the eye's width and height at a target bit error
rate, both on the one BER measure (6).

Notation (SI units: V, s). Bit n is sent in the UI that starts, at the far end, at t0 + n T, and it is
sampled at t0 + n T + phi. The far-end voltage is the superposition of edge responses (a rising edge
with the rise step r, a falling edge with the fall step f; the driver's booster acts per transition):

    v(t) = v_zero + sum_k [b_k = 1, b_{k-1} = 0] r(t - kT) + [b_k = 0, b_{k-1} = 1] f(t - kT)

where r rises from 0 to D = v_one - v_zero and f falls from 0 to -D. At phase phi this is

    v_n = v(b_n) + sum_j rho(b_{n-j}, b_{n-j-1}; j)                                              (1)

    rho(1, 0; j) = r(jT + phi) - D [j >= 0],   rho(0, 1; j) = f(jT + phi) + D [j >= 0],   rho(b, b; j) = 0

with v(0) = v_zero and v(1) = v_one. The rho are the cursors (V), j = first .. first + K - 1 (first <= 0:
the precursors, the edges after bit n's). For a linear driver f = -r, rho_f = -rho_r, and (1) is the sum
of the pulse response's cursors times the symbols of the classical statistical eye.

A driver with a memory of the edge before (bandboost.model (7b, 7c)): an edge that follows a
transition one UI before takes the after-edge steps r_e, f_e, an edge after a UI with none the
after-run steps r, f. The superposition is then data-dependent through the bit before the edge's:

    v_n = v(b_n) + sum_j rho(b_{n-j}, b_{n-j-1}, b_{n-j-2}; j)                                   (1b)

    rho(1, 0, 0; j) = rho_r(j),  rho(1, 0, 1; j) = rho_r^e(j),  rho(0, 1, 1; j) = rho_f(j),
    rho(0, 1, 0; j) = rho_f^e(j),  rho(b, b, x; j) = 0,

rho^e from r_e and f_e as rho from r and f. What it assumes: the driver's memory reaches one UI back
(an edge's response depends on whether the UI before it held a transition, not on earlier ones),
and each edge's response adds linearly to the others' (the channel and the far end are linear).
Cursors without an after-edge set (Cursors.rise_edge_v None) are (1).

In the bits' basis. With g = (rho_r - rho_f) / 2 (the edge's odd part) and h = (rho_r + rho_f) / 2
(its even part, zero for a linear driver), sigma_k = b_k - b_{k-1} and |sigma_k| = [b_k != b_{k-1}],
(1) is exactly

    v_n = v_zero + sum_{i = first}^{last + 1} b_{n-i} c(i) + sum_{j = first}^{last} [b_{n-j} != b_{n-j-1}] h(j)   (2)

    c(i) = g(i) - g(i - 1) (g = 0 outside first .. last), and c(0) also holds D:

c are the cursors of the pulse response and h those of the booster's per-transition excess. Both are
small where (1)'s terms are large and cancel (a slowly settling edge), which keeps the voltage grid
of (4a) small. (1b) adds, for each transition that follows a transition,

    v_n += sum_{j = first}^{last} [b_{n-j} != b_{n-j-1}] [b_{n-j-1} != b_{n-j-2}] (m(j) + (2 b_{n-j} - 1) n(j))   (2b)

    m = (dr + df) / 2,  n = (dr - df) / 2,  dr = rho_r^e - rho_r,  df = rho_f^e - rho_f

(a rise after an edge adds dr = m + n, a fall df = m - n): small too, the after-edge step's
departure from the after-run one.

ISI distribution. Bits are independent and equiprobable. The characteristic function
G(nu) = E[exp(-2 pi i nu v_n)] (nu in 1/V) is built by one pass over the bits, oldest first, carrying
one function per value of the newest bit (G[b] = E[exp(..) 1{b_k = b}]); it starts from the oldest bit,
G[0] = 1/2, G[1] = exp(-2 pi i nu c(last + 1)) / 2, and for j = last down to first (bit k = n - j):

    G'[0] = (G[0] + G[1] e_h) / 2,   G'[1] = e_c (G[1] + G[0] e_h) / 2,
    e_c = exp(-2 pi i nu c(j)),   e_h = exp(-2 pi i nu h(j))                                        (3)

and from j = 0 on the functions are kept apart by b_n; at the end G is multiplied by
exp(-2 pi i nu v_zero). Each step convolves the ISI distribution with the distribution of one cursor
given the bit before it; with h = 0 it is the product of (1 + exp(-2 pi i nu c(j))) / 2 terms of the
classical statistical eye.

With (2b) the pass carries four functions, one per pair of newest bits (G[ab] = E[exp(..)
1{b_{k-1} = a, b_k = b}]); it starts from the oldest bit of (2) and the one before it (no cursor of
its own: it sets the oldest edge's class), G[a0] = 1/4, G[a1] = exp(-2 pi i nu c(last + 1)) / 4, and
for j = last down to first, with e_p = exp(-2 pi i nu (m(j) + n(j))), e_m = exp(-2 pi i nu (m(j) - n(j))):

    G'[00] = (G[00] + G[10]) / 2,            G'[01] = e_c e_h (G[00] + G[10] e_p) / 2,
    G'[10] = e_h (G[11] + G[01] e_m) / 2,    G'[11] = e_c (G[01] + G[11]) / 2                      (3b)

(a transition from state 'a b' to 'b c' is after an edge where a != b); from j = 0 on the four are
kept apart by b_n, and G_b is the sum of b_n = b's four. With m = n = 0, G'[00] + G'[10] and
G'[01] + G'[11] are (3)'s G'[0] and G'[1]: (3b) is (3). It is exact for (1b) with independent,
equiprobable bits, the class of each edge a function of the bits the pass carries.

Noise: Gaussian of rms sigma_n, independent: G times exp(-2 pi^2 sigma_n^2 nu^2), which is below 1e-18
for nu above 1.45 / sigma_n, where the sums stop. On a grid of N bins of width dv from x_0 (period
L = N dv, spanning the whole range that (2) can reach plus 12 sigma_n), the distribution function of
that band-limited density is, exactly, at the edges e_m = x_0 + m dv,

    F(e_m) = m / N + sum_{k != 0} G~_k (exp(2 pi i k m / N) - 1) / (2 pi i k),
    G~_k = G(nu_k) exp(-2 pi^2 sigma_n^2 nu_k^2) exp(2 pi i nu_k x_0),  nu_k = k / L                  (4a)

(one inverse FFT), so the tails below carry no bin-width error.

Tails at phase phi (bin edges e_m, the threshold on an edge):
    T1(e_m) = P(v_n < e_m | b_n = 1) = F1(e_m),   T0(e_m) = P(v_n > e_m | b_n = 0) = 1 - F0(e_m)      (4)

Random jitter: a timing offset tau ~ N(0, sigma_j), independent of the data and the noise, moves every
cursor of the sample together, so the tails of the jittered sample are

    T_j(v, phi) = E_tau[T(v, phi + tau)] = sum_i w_i T(v, phi + tau_i)                            (5)

on a phase grid of step at most sigma_j / 8, with w_i the Gaussian's probability of each step (to
+-8 sigma_j); between the computed phases the tails are interpolated linearly in log T.

Deterministic jitter, as a dual-Dirac: the sampled phase is phi + tau + d, with d = -DJ/2 or +DJ/2
with probability 1/2 each, independent of tau, the data and the noise (DJ peak to peak, s), so

    T_dj(v, phi) = (T_j(v, phi - DJ/2) + T_j(v, phi + DJ/2)) / 2                                  (5b)

(each term (5), the tails at phi +- DJ/2 + tau_i interpolated as in (5)). With DJ = 0, (5b) is (5).
Where DJ comes from (the transmitter's four UIs after correction): the four UIs of the serialiser's
clock phases have widths w_k = T + e_{k+1} - e_k (k = 0 .. 3, e_4 = e_0), e_k the k-th edge's error
in position (s), and sum_k w_k = 4 T. With u_k = w_k - T (sum 0) and the spread s = max w - min w =
max u - min u, every edge error differs from every other by at most s:

    |e_j - e_i| <= s for all i, j                                                                  (9)

Proof: e_j - e_i is a sum S of m cyclically consecutive u_k (m = 1, 2 or 3), and -S is the sum of the
other 4 - m. Since the u_k sum to 0, max u >= 0 >= min u. m = 1: S = u_i <= max u <= s, and
S >= min u >= -s. m = 3: S = -u_c (the one left out), so |S| <= max(max u, -min u) <= s. m = 2:
S = u_a + u_b <= 2 max u and S = -(u_c + u_d) <= -2 min u, so S <= min(2 max u, -2 min u) <=
max u - min u = s; the same for -S. So the edges' peak-to-peak error is at most the UI spread, and
DJ = the UI spread is a conservative bound on it. (The dual-Dirac puts half the samples at each
end of that range; the four edges may put three of four at one end, a factor 1.5 on that side's
tail, which moves its contour by about 0.06 rms of the random jitter, 0.02 ps at 0.4 ps: the bound
on the range, not the weights, is what (9) proves.)

Bathtub: BER(phi) = (T1_dj(vth, phi) + T0_dj(vth, phi)) / 2 at the threshold vth.                   (6)
Width at a target BER: the contiguous run of phases around the lowest BER where BER <= target,
its ends where log BER, linear between grid phases, crosses log target; as a share of T. The
sampling phase is the middle of that run.                                                          (7)
Height at the threshold, on the same BER measure: at a threshold v the measure (6) is
(T1(v) + T0(v)) / 2, and at each inner contour of an open eye one tail alone is present (the other
lies beyond the eye's opening), so the contour where (6) reaches the target is where that tail
reaches 2 target: v1 the largest v with T1_dj(v) <= 2 target, v0 the smallest v with
T0_dj(v) <= 2 target, h(phi) = 2 min(v1 - vth, vth - v0). For a lone level +-A with noise sigma,
h = 2 (A - q sigma) with Q(q) = 2 target (q = 6.94 at 1e-12, not 7.03). Each contour counts its own
tail alone: where the two are comparable at the threshold (an eye near closing, or closed) the
height's zero lies where the larger tail is 2 target, the BER (6) there between the target and
2 target. The height is the largest h over the phases (negative when the contours cross the
threshold), searched at every phase of the grid. (Searched before at the three best phases without
jitter, the phase of the lowest BER and two phases either side of each, which on the flat top of the
half-rate mode's 80 ps eye missed the largest: 220.48 against 223.30 mV at ff, code 6, on the blocks
stage's boost runs of eb30fc4's CI run, transistors' steps, the model; at 25 Gb/s every code's height
at tt, ss and ff was the same from both searches, and so the same from the one that stands.)     (8)

The inverse FFT leaves a round-off floor of about 1e-15 in the tails: BERs below it are not resolved.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.special import ndtr

from . import eye as _eye

# The noise's characteristic function is dropped where it falls below this (relative to 1).
CF_FLOOR = 1e-18
# Tails below this are taken as this (the inverse FFT's round-off floor is about 1e-15).
TAIL_FLOOR = 1e-30


_finite = _eye._real  # a real, finite number, or ValueError (the package's one check)


def _positive(x, name: str) -> float:
    x = _finite(x, name)
    if x <= 0:
        raise ValueError(f"{name} must be positive, not {x!r}")
    return x


@dataclass(frozen=True, eq=False)
class Cursors:
    """The cursors rho of equation (1) at each phase, and the settled levels.

    phases_s: (P,) uniform phase grid phi (s) after the far-end UI start t0 + n T.
    rise_v, fall_v: (P, K) rho_r and rho_f (V) for j = first .. first + K - 1.
    first: the j of column 0 (<= 0, so that j = 0, the bit's own edge, is a column).
    v_zero, v_one: the settled far-end levels of a 0 and a 1 (V).
    ui_s: the unit interval T (s).
    """

    phases_s: np.ndarray = field(repr=False)
    rise_v: np.ndarray = field(repr=False)
    fall_v: np.ndarray = field(repr=False)
    first: int
    v_zero: float
    v_one: float
    ui_s: float
    rise_edge_v: np.ndarray | None = field(default=None, repr=False)  # (1b): after an edge; None: as rise_v
    fall_edge_v: np.ndarray | None = field(default=None, repr=False)

    def __post_init__(self) -> None:
        phases = np.asarray(self.phases_s, dtype=float)
        rise = np.asarray(self.rise_v, dtype=float)
        fall = np.asarray(self.fall_v, dtype=float)
        if (self.rise_edge_v is None) != (self.fall_edge_v is None):
            raise ValueError("the after-edge cursors need both rise_edge_v and fall_edge_v")
        if self.rise_edge_v is not None:
            for name in ("rise_edge_v", "fall_edge_v"):
                arr = np.asarray(getattr(self, name), dtype=float)
                if arr.shape != rise.shape:
                    raise ValueError(f"{name} must have the shape of rise_v {rise.shape}, not {arr.shape}")
                if not np.all(np.isfinite(arr)):
                    raise ValueError(f"{name}: a cursor is not finite")
                object.__setattr__(self, name, arr)
        if phases.ndim != 1 or phases.size < 2:
            raise ValueError("phases_s must be a 1-D grid of at least 2 phases")
        steps = np.diff(phases)
        if not np.all(np.isfinite(phases)) or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise ValueError("phases_s must be finite, rising and uniform")
        if rise.ndim != 2 or rise.shape != fall.shape or rise.shape[0] != phases.size:
            raise ValueError(f"rise_v and fall_v must both be (phases, cursors) = ({phases.size}, K), "
                             f"not {rise.shape} and {fall.shape}")
        if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
            raise ValueError("a cursor is not finite")
        if isinstance(self.first, bool) or not isinstance(self.first, (int, np.integer)):
            raise ValueError(f"first must be an integer, not {self.first!r}")
        if not (self.first <= 0 < self.first + rise.shape[1]):
            raise ValueError(f"the cursors j = {self.first} .. {self.first + rise.shape[1] - 1} must include j = 0")
        _finite(self.v_zero, "v_zero")
        _finite(self.v_one, "v_one")
        _positive(self.ui_s, "ui_s")
        if not self.v_one > self.v_zero:
            raise ValueError(f"v_one ({self.v_one!r} V) must lie above v_zero ({self.v_zero!r} V)")
        object.__setattr__(self, "phases_s", phases)
        object.__setattr__(self, "rise_v", rise)
        object.__setattr__(self, "fall_v", fall)
        object.__setattr__(self, "first", int(self.first))

    @property
    def phase_step_s(self) -> float:
        """The phase grid's step (s)."""
        return float(self.phases_s[1] - self.phases_s[0])


@dataclass(frozen=True)
class VoltageGrid:
    """Bins of width step_v whose lower edges are x0_v + m step_v, m = 0 .. n - 1; the threshold is an edge."""

    x0_v: float
    step_v: float
    n: int

    @property
    def edges_v(self) -> np.ndarray:
        """e_m = x0 + m dv, m = 0 .. n (V)."""
        return self.x0_v + self.step_v * np.arange(self.n + 1)


@dataclass(frozen=True, eq=False)
class BitCursors:
    """Equation (1) in the bits' basis, (2): c (P, K + 1) for i = first .. first + K, c(0) holding D,
    and h (P, K) for j = first .. first + K - 1 (V); m and n (P, K), (2b): the after-edge set's
    excess, None where there is none."""

    c: np.ndarray = field(repr=False)
    h: np.ndarray = field(repr=False)
    first: int
    v_zero: float
    m: np.ndarray | None = field(default=None, repr=False)
    n: np.ndarray | None = field(default=None, repr=False)


def bit_cursors(c: Cursors) -> BitCursors:
    """Equation (2): g = (rho_r - rho_f) / 2, h = (rho_r + rho_f) / 2, c(i) = g(i) - g(i - 1), c(0) += D;
    (2b): m = (dr + df) / 2, n = (dr - df) / 2, dr = rho_r^e - rho_r, df = rho_f^e - rho_f."""
    g = 0.5 * (c.rise_v - c.fall_v)
    h = 0.5 * (c.rise_v + c.fall_v)
    zero = np.zeros((g.shape[0], 1))
    pulse = np.diff(np.concatenate([zero, g, zero], axis=1), axis=1)
    pulse[:, -c.first] += c.v_one - c.v_zero
    m = n = None
    if c.rise_edge_v is not None:
        dr, df = c.rise_edge_v - c.rise_v, c.fall_edge_v - c.fall_v
        m, n = 0.5 * (dr + df), 0.5 * (dr - df)
    return BitCursors(c=pulse, h=h, first=c.first, v_zero=c.v_zero, m=m, n=n)


def reach_v(c: Cursors) -> tuple[float, float]:
    """(lowest, highest) value that equation (2) can take (V): cursor j adds 0, h, c or c + h, and
    with (2b) also h + m - n (a fall after an edge) or c + h + m + n (a rise after an edge)."""
    bc = bit_cursors(c)
    k = bc.h.shape[1]
    choices = [np.zeros_like(bc.h), bc.h, bc.c[:, :k], bc.c[:, :k] + bc.h]
    if bc.m is not None:
        choices += [bc.h + bc.m - bc.n, bc.c[:, :k] + bc.h + bc.m + bc.n]
    options = np.stack(choices)
    oldest = bc.c[:, k]
    low = options.min(axis=0).sum(axis=1) + np.minimum(0.0, oldest)
    high = options.max(axis=0).sum(axis=1) + np.maximum(0.0, oldest)
    return float(bc.v_zero + low.min()), float(bc.v_zero + high.max())


def voltage_grid(c: Cursors, noise_v: float, threshold_v: float) -> VoltageGrid:
    """Bins of noise_v / 5 over the reach of (2) widened by 12 noise_v, with the threshold on an edge.

    The tails are exact at the edges (4a); between edges the contours of (8) are interpolated
    linearly in log T, which the edges a fifth of the noise's rms apart keep within a few uV.
    """
    noise_v = _positive(noise_v, "noise_v")
    step = noise_v / 5
    low, high = reach_v(c)
    low, high = low - 12 * noise_v, high + 12 * noise_v
    m_low = math.floor((min(low, threshold_v) - threshold_v) / step)
    m_high = math.ceil((max(high, threshold_v) - threshold_v) / step)
    n = m_high - m_low
    n += n % 2
    return VoltageGrid(x0_v=threshold_v + m_low * step, step_v=step, n=int(n))


def frequencies(grid: VoltageGrid, noise_v: float) -> np.ndarray:
    """nu_k = k / (N dv), k = 0 .. while exp(-2 pi^2 sigma_n^2 nu^2) >= CF_FLOOR (1/V)."""
    nu_max = math.sqrt(-math.log(CF_FLOOR) / (2 * math.pi**2)) / noise_v
    span = grid.n * grid.step_v
    k_max = min(grid.n // 2, int(math.ceil(nu_max * span)))
    return np.arange(k_max + 1) / span


PHASOR_BLOCK = 32


def phasors(nu: np.ndarray, x: np.ndarray) -> np.ndarray:
    """exp(-2 pi i nu_k x_p), shape (P, F), for nu_k = k dnu (k = 0 .. F - 1, uniform from 0).

    As exp(-2 pi i (B m) dnu x) exp(-2 pi i r dnu x), k = B m + r: two small tables of exponentials
    and one product an entry (each factor exact to rounding, so the product is too).
    """
    f = nu.size
    dnu = nu[1] - nu[0] if f > 1 else 0.0
    blocks = -(-f // PHASOR_BLOCK)
    x = np.asarray(x, dtype=float)[:, None]
    coarse = np.exp(-2j * np.pi * dnu * PHASOR_BLOCK * np.arange(blocks)[None, :] * x)
    fine = np.exp(-2j * np.pi * dnu * np.arange(PHASOR_BLOCK)[None, :] * x)
    return (coarse[:, :, None] * fine[:, None, :]).reshape(x.shape[0], -1)[:, :f]


def isi_characteristic(c: Cursors, nu: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(G_0, G_1): E[exp(-2 pi i nu v_n) | b_n = b] of equation (2) by the pass (3), or of (2b) by the
    pass (3b) where the cursors carry an after-edge set; shapes (P, F)."""
    nu = np.asarray(nu, dtype=float)
    bc = bit_cursors(c)
    if bc.m is not None:
        return _isi_memory(bc, nu)
    k = bc.h.shape[1]
    g1 = 0.5 * phasors(nu, bc.c[:, k])  # the oldest bit, b_{n - last - 1}
    g0 = np.full_like(g1, 0.5)
    split = None  # after j = 0: [[G(b_n=0, b_k=0), G(0, 1)], [G(1, 0), G(1, 1)]]
    for col in range(k - 1, -1, -1):
        j = bc.first + col
        ec = phasors(nu, bc.c[:, col])
        eh = phasors(nu, bc.h[:, col])

        def step(a0, a1):
            return 0.5 * (a0 + a1 * eh), 0.5 * ec * (a1 + a0 * eh)

        if split is None:
            g0, g1 = step(g0, g1)
            if j == 0:
                zero = np.zeros_like(g0)
                split = [[g0, zero], [zero.copy(), g1]]
        else:
            split = [list(step(*split[0])), list(step(*split[1]))]
    level = phasors(nu, np.array([bc.v_zero]))
    return 2 * level * (split[0][0] + split[0][1]), 2 * level * (split[1][0] + split[1][1])


def _isi_memory(bc: BitCursors, nu: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The pass (3b): four functions, one per (b_{k-1}, b_k), G[ab] = E[exp(..) 1{b_{k-1} = a, b_k = b}]."""
    k = bc.h.shape[1]
    e_old = phasors(nu, bc.c[:, k])  # the oldest bit of (2), b_{n - last - 1}; the one before it has no cursor
    quarter = np.full_like(e_old, 0.25)
    g = {"00": quarter, "10": quarter.copy(), "01": 0.25 * e_old, "11": 0.25 * e_old.copy()}
    split = None  # after j = 0: {b_n: the four functions}
    for col in range(k - 1, -1, -1):
        j = bc.first + col
        ec = phasors(nu, bc.c[:, col])
        eh = phasors(nu, bc.h[:, col])
        ep = phasors(nu, bc.m[:, col] + bc.n[:, col])
        em = phasors(nu, bc.m[:, col] - bc.n[:, col])

        def step(s):
            return {"00": 0.5 * (s["00"] + s["10"]),
                    "01": 0.5 * ec * eh * (s["00"] + s["10"] * ep),
                    "10": 0.5 * eh * (s["11"] + s["01"] * em),
                    "11": 0.5 * ec * (s["01"] + s["11"])}

        if split is None:
            g = step(g)
            if j == 0:
                zero = np.zeros_like(g["00"])
                split = {0: {"00": g["00"], "10": g["10"], "01": zero, "11": zero},
                         1: {"01": g["01"], "11": g["11"], "00": zero, "10": zero}}
        else:
            split = {b: step(split[b]) for b in (0, 1)}
    level = phasors(nu, np.array([bc.v_zero]))
    return tuple(2 * level * sum(split[b].values()) for b in (0, 1))  # type: ignore[return-value]


@dataclass(frozen=True, eq=False)
class Tails:
    """T1 and T0 of equation (4) at every phase and bin edge: (P, N + 1) each."""

    grid: VoltageGrid
    phases_s: np.ndarray = field(repr=False)
    ones: np.ndarray = field(repr=False)  # P(v < e_m | 1)
    zeros: np.ndarray = field(repr=False)  # P(v > e_m | 0)


def tails(c: Cursors, noise_v: float, threshold_v: float = 0.0) -> Tails:
    """Equation (4): the ISI characteristic times the noise's, integrated exactly on the grid's edges."""
    noise_v = _positive(noise_v, "noise_v")
    threshold_v = _finite(threshold_v, "threshold_v")
    grid = voltage_grid(c, noise_v, threshold_v)
    nu = frequencies(grid, noise_v)
    g0, g1 = isi_characteristic(c, nu)
    k = np.arange(nu.size)
    factor = np.exp(-2 * np.pi**2 * noise_v**2 * nu**2) * np.exp(2j * np.pi * nu * grid.x0_v)
    full = grid.n // 2 + 1
    m = np.arange(grid.n + 1)

    def cdf(g):
        spec = np.zeros((g.shape[0], full), dtype=complex)
        spec[:, 1 : nu.size] = g[:, 1:] * factor[None, 1:] / (2j * np.pi * k[None, 1:])
        wave = np.fft.irfft(spec, grid.n, axis=1) * grid.n
        wave = np.concatenate([wave, wave[:, :1]], axis=1)  # the edge at the top is the bottom's, a period on
        return m[None, :] / grid.n + wave - wave[:, :1]

    ones = cdf(g1)
    zeros = 1.0 - cdf(g0)
    return Tails(grid=grid, phases_s=c.phases_s, ones=np.clip(ones, TAIL_FLOOR, 1.0),
                 zeros=np.clip(zeros, TAIL_FLOOR, 1.0))


def jitter_weights(step_s: float, rj_s: float) -> np.ndarray:
    """w_i = Phi((i + 1/2) d / sigma_j) - Phi((i - 1/2) d / sigma_j), |i| <= ceil(8 sigma_j / d), normalised."""
    if rj_s == 0:
        return np.ones(1)
    half = int(math.ceil(8 * rj_s / step_s))
    i = np.arange(-half, half + 1)
    w = ndtr((i + 0.5) * step_s / rj_s) - ndtr((i - 0.5) * step_s / rj_s)
    return w / w.sum()


def refine(phases_s: np.ndarray, values: np.ndarray, factor: int) -> tuple[np.ndarray, np.ndarray]:
    """The phase grid split `factor` times, values (P, ...) interpolated linearly in log (for tails)."""
    if factor == 1:
        return phases_s, values
    logs = np.log(values)
    step = phases_s[1] - phases_s[0]
    fine = phases_s[0] + step / factor * np.arange((phases_s.size - 1) * factor + 1)
    pos = (fine - phases_s[0]) / step
    lo = np.minimum(np.floor(pos).astype(int), phases_s.size - 2)
    a = (pos - lo).reshape((-1,) + (1,) * (values.ndim - 1))
    return fine, np.exp((1 - a) * logs[lo] + a * logs[lo + 1])


def jittered(values: np.ndarray, weights: np.ndarray) -> np.ndarray:
    """Equation (5) along axis 0: sum_i w_i T(phi + tau_i), the grid's end values held beyond it."""
    half = weights.size // 2
    if half == 0:
        return values.copy()
    pad = np.concatenate([np.repeat(values[:1], half, axis=0), values, np.repeat(values[-1:], half, axis=0)])
    out = np.zeros_like(values)
    for i, w in enumerate(weights):
        out += w * pad[i : i + values.shape[0]]
    return out


def shifted(phases_s: np.ndarray, values: np.ndarray, at_s: np.ndarray) -> np.ndarray:
    """values (P, ...) on the uniform grid phases_s, at the phases at_s: linear in log between grid
    phases (as refine), held at the grid's ends (for tails; equation 5b's phi +- DJ/2)."""
    logs = np.log(values)
    step = phases_s[1] - phases_s[0]
    pos = np.clip((np.asarray(at_s, dtype=float) - phases_s[0]) / step, 0.0, phases_s.size - 1)
    lo = np.minimum(np.floor(pos).astype(int), phases_s.size - 2)
    a = (pos - lo).reshape((-1,) + (1,) * (values.ndim - 1))
    return np.exp((1 - a) * logs[lo] + a * logs[lo + 1])


@dataclass(frozen=True, eq=False)
class StatEye:
    """The statistical eye at a target BER (equations 6 to 8), with random jitter (5) and the
    deterministic jitter's dual-Dirac (5b).

    width_ui: the width at the target (share of the UI, 0 when the target is met nowhere).
    height_v: the height at the threshold (V, negative when closed): 2 min(v1 - vth, vth - v0), the
    contours where each tail reaches 2 target (8).
    opening_v: v1 - v0 at the phase of the height (V).
    best_phase_s: the sampling phase: the middle of the width, or where the eye is closed at the
    target, the phase of the lowest BER (s after the far-end UI start).
    height_phase_s: the phase of the height (s).
    left_s, right_s: the ends of the width (s; both best_phase_s when closed).
    phases_s, ber: the bathtub of equation (6) on the fine phase grid.
    min_ber: the lowest BER over the phases (below about 1e-15 it is the numerics' round-off floor).
    dj_s: the deterministic jitter, peak to peak (s), of (5b); rj_s the random jitter's rms (s).
    """

    width_ui: float
    height_v: float
    opening_v: float
    best_phase_s: float
    height_phase_s: float
    left_s: float
    right_s: float
    min_ber: float
    target_ber: float
    rj_s: float
    noise_v: float
    threshold_v: float
    ui_s: float
    phases_s: np.ndarray = field(repr=False)
    ber: np.ndarray = field(repr=False)
    tails: Tails = field(repr=False)
    dj_s: float = 0.0

    @property
    def open(self) -> bool:
        """The eye is open at the target: the BER (6) at the threshold is at most the target at some phase."""
        return self.min_ber <= self.target_ber


def _crossing(x_in: float, x_out: float, y_in: float, y_out: float, y: float) -> float:
    """Where log y, linear from (x_in, log y_in) to (x_out, log y_out), reaches log y."""
    a, b, t = math.log(y_in), math.log(y_out), math.log(y)
    if b == a:
        return x_in
    return x_in + (x_out - x_in) * (t - a) / (b - a)


def width(phases_s: np.ndarray, ber: np.ndarray, target: float, ui_s: float) -> tuple[float, float, float, int]:
    """Equation (7): (width_ui, left_s, right_s, best index)."""
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0, float(phases_s[best]), float(phases_s[best]), best
    left, right = best, best
    while right + 1 < ber.size and ber[right + 1] <= target:
        right += 1
    while left - 1 >= 0 and ber[left - 1] <= target:
        left -= 1
    left_s = float(phases_s[0]) if left == 0 else _crossing(phases_s[left], phases_s[left - 1], ber[left], ber[left - 1], target)
    right_s = float(phases_s[-1]) if right == ber.size - 1 else _crossing(
        phases_s[right], phases_s[right + 1], ber[right], ber[right + 1], target)
    return min((right_s - left_s) / ui_s, 1.0), left_s, right_s, best


def contours(edges_v: np.ndarray, ones: np.ndarray, zeros: np.ndarray, level: float) -> tuple[float, float]:
    """(v1, v0): where T1 (rising in v) and T0 (falling) cross `level`, log-linear; equation (8) takes
    them at level = 2 target."""
    above = np.nonzero(ones > level)[0]
    m = int(above[0])  # T1 at the grid's top edge is 1
    v1 = edges_v[0] if m == 0 else _crossing(edges_v[m - 1], edges_v[m], ones[m - 1], ones[m], level)
    above = np.nonzero(zeros > level)[0]
    m = int(above[-1])  # T0 at the grid's bottom edge is 1
    v0 = edges_v[-1] if m == zeros.size - 1 else _crossing(edges_v[m + 1], edges_v[m], zeros[m + 1], zeros[m], level)
    return float(v1), float(v0)


def _jittered_tail(log_tail, rows, lo, a, weights, level: float) -> np.ndarray:
    """Equations (5) and (5b) at one phase: sum_i w_i exp((1 - a_i) log T[lo_i] + a_i log T[lo_i + 1]).

    Computed only in the columns where the rows' least and greatest values straddle `level` (and
    one column either side); elsewhere the least row's value stands (it is on the same side).
    """
    block = log_tail[rows]
    low, high = block.min(axis=0), block.max(axis=0)
    cols = np.nonzero((low <= math.log(level)) & (high >= math.log(level)))[0]
    out = np.exp(low)
    if cols.size:
        c0, c1 = max(int(cols[0]) - 1, 0), min(int(cols[-1]) + 2, log_tail.shape[1])
        part = log_tail[:, c0:c1]
        out[c0:c1] = (weights[:, None] * np.exp((1 - a) * part[lo] + a * part[lo + 1])).sum(axis=0)
    return out


def _height(edges_v, ones, zeros, level: float, threshold_v: float) -> tuple[float, float]:
    """(h, v1 - v0) of equation (8) at one phase, the contours at `level` (2 target)."""
    v1, v0 = contours(edges_v, ones, zeros, level)
    return 2 * min(v1 - threshold_v, threshold_v - v0), v1 - v0


# The height's contours lie where each tail reaches this many times the target BER (8).
CONTOUR_PER_TARGET = 2.0


def stat_eye(c: Cursors, *, rj_s: float = 0.4e-12, noise_v: float = 0.5e-3, target_ber: float = 1e-12,
             threshold_v: float = 0.0, dj_s: float = 0.0) -> StatEye:
    """The statistical eye of the cursors with random jitter rj_s (s rms), deterministic jitter dj_s
    (s peak to peak, the dual-Dirac of (5b)) and noise noise_v (V rms); equations (4) to (8)."""
    rj_s = _finite(rj_s, "rj_s")
    if rj_s < 0:
        raise ValueError(f"rj_s must not be negative, not {rj_s!r}")
    dj_s = _finite(dj_s, "dj_s")
    if dj_s < 0:
        raise ValueError(f"dj_s must not be negative, not {dj_s!r}")
    target_ber = _positive(target_ber, "target_ber")
    if not target_ber < 0.5:
        raise ValueError(f"target_ber must be below 0.5, not {target_ber!r}")
    level = CONTOUR_PER_TARGET * target_ber
    t = tails(c, noise_v, threshold_v)
    m_th = int(round((threshold_v - t.grid.x0_v) / t.grid.step_v))
    step = c.phase_step_s
    factor = 1 if rj_s == 0 else max(1, int(math.ceil(step / (rj_s / 8))))
    fine_step = step / factor
    weights = jitter_weights(fine_step, rj_s)
    # (5b): the two Diracs at -DJ/2 and +DJ/2, each of weight 1/2 (one at 0 when DJ = 0)
    diracs = (0.0,) if dj_s == 0 else (-0.5 * dj_s, 0.5 * dj_s)
    # Bathtub (6) on the fine grid.
    at_th = np.stack([t.ones[:, m_th], t.zeros[:, m_th]], axis=1)
    fine, at_fine = refine(c.phases_s, at_th, factor)
    if dj_s > 0:
        at_fine = sum(jittered(shifted(c.phases_s, at_th, fine + d), weights) for d in diracs) / len(diracs)
    else:
        at_fine = jittered(at_fine, weights)
    ber = 0.5 * (at_fine[:, 0] + at_fine[:, 1])
    w_ui, left, right, best = width(fine, ber, target_ber, c.ui_s)
    # Height (8): with the jitter (5, 5b) at every coarse phase.
    edges = t.grid.edges_v
    coarse_best = int(round((fine[best] - c.phases_s[0]) / step))
    candidates = range(c.phases_s.size)
    log_ones, log_zeros = np.log(t.ones), np.log(t.zeros)
    half = weights.size // 2
    # every sample's offset from phi (coarse steps) and its weight: tau_i + d, w_i / (number of Diracs)
    offsets = np.concatenate([np.arange(-half, half + 1) / factor + d / step for d in diracs])
    all_weights = np.concatenate([weights / len(diracs)] * len(diracs))
    best_h, best_open, best_phase = -math.inf, -math.inf, float(c.phases_s[coarse_best])
    for p in candidates:
        # The tails at phi_p + tau_i + d from the coarse grid (log-linear), held at the ends.
        pos = np.clip(p + offsets, 0, c.phases_s.size - 1)
        lo = np.minimum(np.floor(pos).astype(int), c.phases_s.size - 2)
        a = (pos - lo)[:, None]
        rows = np.arange(lo.min(), lo.max() + 2)
        # The jittered tail lies between the least and the greatest of the rows it averages, so its
        # crossing of the contour's level lies in the columns where those two straddle it.
        one = _jittered_tail(log_ones, rows, lo, a, all_weights, level)
        zero = _jittered_tail(log_zeros, rows, lo, a, all_weights, level)
        h, opening = _height(edges, one, zero, level, threshold_v)
        if h > best_h:
            best_h, best_open, best_phase = h, opening, float(c.phases_s[p])
    # The sampling phase: the middle of the width (the lowest BER, where the eye is open, lies at
    # the numerics' round-off floor, about 1e-15, and is no better a guide); where closed, the lowest BER.
    centre = 0.5 * (left + right) if w_ui > 0 else float(fine[best])
    return StatEye(width_ui=float(w_ui), height_v=float(best_h), opening_v=float(best_open),
                   best_phase_s=float(centre), height_phase_s=best_phase, left_s=float(left),
                   right_s=float(right), min_ber=float(ber[best]), target_ber=target_ber, rj_s=rj_s,
                   noise_v=float(noise_v), threshold_v=float(threshold_v), ui_s=c.ui_s, phases_s=fine,
                   ber=ber, tails=t, dj_s=dj_s)
