"""The far-end eye and bit compare of the lane, from a differential waveform (time in s, volts).

The chain: a waveform (t, v) from the simulator -> samples once a UI at a trial phase
(`sample_grid`) -> decisions -> the lag at which they match the sent bits (`align`) -> with the bits
known, the inner eye at the receiver's threshold over the phases of one UI (`eye_from_bits`) -> bit
errors and the bits compared (`compare`).
`receive` runs the chain once for the far end of the lane.

Every function takes the waveform as given: t strictly rising and finite, v finite, of equal length;
between points the waveform is the straight line through them (linear interpolation, as the
simulator's own output is read). Samples are never taken outside [t[0], t[-1]].
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np


def waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    """The waveform as two float arrays, checked: 1-D, equal length >= 2, finite, t strictly rising."""
    t = np.asarray(t, dtype=float) if _numeric(t) else _refuse("t")
    v = np.asarray(v, dtype=float) if _numeric(v) else _refuse("v")
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"t and v must be 1-D, not of shapes {t.shape} and {v.shape}")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v {v.size}")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 points, not {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError("t holds a value that is not finite")
    if not np.all(np.isfinite(v)):
        raise ValueError("v holds a value that is not finite")
    steps = np.diff(t)
    if not np.all(steps > 0):
        k = int(np.argmax(~(steps > 0)))
        raise ValueError(f"t does not rise at point {k + 1} ({t[k]:.6g} s then {t[k + 1]:.6g} s)")
    return t, v


def _numeric(x) -> bool:
    if x is None:
        return False
    arr = np.asarray(x)
    return arr.dtype.kind in "iuf"


def _refuse(name: str):
    raise ValueError(f"{name} must be an array of real numbers")


def _positive(x, name: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a real number, not {x!r}")
    x = float(x)
    if not math.isfinite(x) or x <= 0:
        raise ValueError(f"{name} must be positive and finite, not {x!r}")
    return x


def _real(x, name: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a real number, not {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite, not {x!r}")
    return x


def _count(n, name: str, least: int = 1) -> int:
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < least:
        raise ValueError(f"{name} must be an integer of at least {least}, not {n!r}")
    return int(n)


def _bits(bits, name: str = "bits") -> np.ndarray:
    arr = np.asarray(bits)
    if arr.ndim != 1 or arr.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if arr.dtype.kind not in "biu" or not np.all((arr == 0) | (arr == 1)):
        raise ValueError(f"{name} must be 0 or 1")
    return arr.astype(np.uint8)


@dataclass(frozen=True, eq=False)
class Trace:
    """A waveform on a uniform grid: t[k] = t[0] + k*dt (s), v (V)."""

    t: np.ndarray = field(repr=False)
    v: np.ndarray = field(repr=False)
    dt: float


# A resampled grid larger than this is refused rather than allocated (points).
MAX_GRID_POINTS = 20_000_000


def resample(t, v, dt) -> Trace:
    """v on the uniform grid t[0] + k*dt, k = 0 .. floor((t[-1] - t[0]) / dt), by linear interpolation.

    dt (s) must be positive, no longer than the waveform, and give at most MAX_GRID_POINTS points.
    """
    t, v = waveform(t, v)
    dt = _positive(dt, "dt")
    span = t[-1] - t[0]
    if dt > span:
        raise ValueError(f"dt = {dt:.6g} s is longer than the waveform ({span:.6g} s)")
    n = int(math.floor(span / dt * (1 + 1e-12))) + 1
    if n > MAX_GRID_POINTS:
        raise ValueError(f"dt = {dt:.6g} s makes {n} points, more than {MAX_GRID_POINTS}")
    grid = t[0] + dt * np.arange(n)
    grid[-1] = min(grid[-1], t[-1])
    out_v = np.interp(grid, t, v)
    grid.setflags(write=False)
    out_v.setflags(write=False)
    return Trace(t=grid, v=out_v, dt=dt)


def sample_grid(t, v, ui, t_first, n, phase) -> np.ndarray:
    """v at t_first + k*ui + phase for k = 0 .. n-1 (V), by linear interpolation.

    ui > 0 (s); every sampling instant must lie inside the waveform.
    """
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_first = _real(t_first, "t_first")
    phase = _real(phase, "phase")
    n = _count(n, "n")
    at = t_first + phase + ui * np.arange(n)
    if at[0] < t[0] or at[-1] > t[-1]:
        raise ValueError(
            f"samples from {at[0]:.6g} s to {at[-1]:.6g} s run outside the waveform ({t[0]:.6g} s to {t[-1]:.6g} s)")
    return np.interp(at, t, v)


def decide(samples, threshold: float = 0.0) -> np.ndarray:
    """Bits from samples: 1 where sample > threshold (V), else 0."""
    arr = np.asarray(samples, dtype=float) if _numeric(samples) else _refuse("samples")
    if arr.ndim != 1 or arr.size == 0:
        raise ValueError("samples must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(arr)):
        raise ValueError("samples hold a value that is not finite")
    threshold = _real(threshold, "threshold")
    return (arr > threshold).astype(np.uint8)


@dataclass(frozen=True)
class Alignment:
    """rx decision k matches sent bit k - lag, for k in rx_start .. rx_start + overlap - 1."""

    lag: int
    agreement: float  # share of the overlap that matches at lag
    runner_up: float  # the best agreement at any other lag
    overlap: int  # bits compared at lag
    rx_start: int
    sent_start: int


def _scores(sent, decided, max_lag, min_overlap) -> dict[int, tuple[float, int, int]]:
    """lag -> (agreement, bits compared, first rx index) for lags -max_lag .. max_lag."""
    scores = {}
    for lag in range(-max_lag, max_lag + 1):
        k0 = max(0, lag)  # first rx index with a sent bit: k - lag >= 0
        k1 = min(decided.size, sent.size + lag)  # k - lag < len(sent)
        count = k1 - k0
        if count < min_overlap:
            raise ValueError(
                f"lag {lag} leaves {max(count, 0)} bits to compare, fewer than {min_overlap}: "
                f"lower max_lag or give more bits")
        agree = float(np.mean(decided[k0:k1] == sent[k0 - lag : k1 - lag]))
        scores[lag] = (agree, count, k0)
    return scores


def align(sent, rx_samples, max_lag, *, threshold=0.0, min_agreement=0.9, min_margin=0.25,
          min_overlap=32) -> Alignment:
    """The lag L in -max_lag .. max_lag that maximises agreement(L) = mean(d[k] == sent[k - L]).

    d = decide(rx_samples, threshold). The match is refused (ValueError) when it is poor,
    agreement < min_agreement (0.9: a lane with one bit in ten wrong has no eye to measure, and an
    inverted waveform scores near 0), or ambiguous, when another lag scores within min_margin
    (0.25) of the best: wrong lags of a PRBS score near 0.5, so beside a clean match (1.0) a
    runner-up of 0.75 or more means a pattern too short or too regular to place. Every lag must
    leave min_overlap bits (32) to compare.
    A periodic pattern repeats its match at a whole period: keep max_lag below the period.
    """
    sent = _bits(sent, "sent")
    decided = decide(rx_samples, threshold)
    max_lag = _count(max_lag, "max_lag", least=0)
    min_agreement = _real(min_agreement, "min_agreement")
    min_margin = _real(min_margin, "min_margin")
    min_overlap = _count(min_overlap, "min_overlap")
    if not 0 < min_agreement <= 1:
        raise ValueError(f"min_agreement must be in (0, 1], not {min_agreement}")
    if not 0 <= min_margin < 1:
        raise ValueError(f"min_margin must be in [0, 1), not {min_margin}")
    scores = _scores(sent, decided, max_lag, min_overlap)
    best = max(scores, key=lambda lag: (scores[lag][0], -abs(lag)))
    agreement, count, k0 = scores[best]
    others = [score[0] for lag, score in scores.items() if lag != best]
    runner_up = max(others) if others else 0.0
    if agreement < min_agreement:
        raise ValueError(
            f"no lag matches: the best, {best}, agrees on {agreement:.3f} of {count} bits, "
            f"below {min_agreement} (an inverted or broken waveform?)")
    if others and agreement - runner_up < min_margin:
        raise ValueError(
            f"the match is ambiguous: lag {best} agrees on {agreement:.3f}, another lag on {runner_up:.3f} "
            f"(a margin below {min_margin})")
    return Alignment(lag=best, agreement=agreement, runner_up=runner_up, overlap=count,
                     rx_start=k0, sent_start=k0 - best)


def count_errors(sent, decided) -> int:
    """The number of positions k where decided[k] != sent[k]; both 0/1 and of equal length."""
    return compare(sent, decided).errors


@dataclass(frozen=True)
class Compared:
    """A bit compare: errors = #{k : decided[k] != sent[k]} over bits = #{k} positions compared."""

    errors: int
    bits: int


def compare(sent, decided) -> Compared:
    """errors = the positions k where decided[k] != sent[k], bits = the positions compared.

    Both 0/1, non-empty and of equal length: bits is the length of the arrays compared, so it
    counts the decisions actually made, never a number asked for.
    """
    sent = _bits(sent, "sent")
    decided = _bits(decided, "decided")
    if sent.size != decided.size:
        raise ValueError(f"sent has {sent.size} bits and decided {decided.size}")
    return Compared(errors=int(np.count_nonzero(sent != decided)), bits=int(decided.size))


@dataclass(frozen=True)
class Rails:
    """The inner rails at one phase: the lowest sample of a 1 and the highest of a 0 (V)."""

    ones_min_v: float
    zeros_max_v: float

    @property
    def opening_v(self) -> float:
        """opening = ones_min - zeros_max (V); negative where the eye is closed."""
        return self.ones_min_v - self.zeros_max_v


def _eye_inputs(t, v, ui, t_first, bits):
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_first = _real(t_first, "t_first")
    bits = _bits(bits, "bits")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("bits must hold both ones and zeros")
    return t, v, ui, t_first, bits, ones


def _rails(t, v, base, ones, phase) -> Rails:
    at = base + phase
    if at[0] < t[0] or at[-1] > t[-1]:
        raise ValueError(
            f"the eye at phase {phase:.6g} s needs the waveform from {at[0]:.6g} s to {at[-1]:.6g} s; "
            f"it runs from {t[0]:.6g} s to {t[-1]:.6g} s")
    s = np.interp(at, t, v)
    return Rails(ones_min_v=float(s[ones].min()), zeros_max_v=float(s[~ones].max()))


def rails(t, v, ui, t_first, bits, phase) -> Rails:
    """ones_min = min v(t_k) over bits[k] = 1, zeros_max = max v(t_k) over bits[k] = 0, t_k = t_first + k*ui + phase.

    bits[k] is the bit sent in the UI that starts at t_first + k*ui (s); both values must occur.
    """
    t, v, ui, t_first, bits, ones = _eye_inputs(t, v, ui, t_first, bits)
    phase = _real(phase, "phase")
    return _rails(t, v, t_first + ui * np.arange(bits.size), ones, phase)


@dataclass(frozen=True)
class Eye:
    """The inner eye of a waveform with known bits, at a decision threshold.

    height_v: the largest eye height h(phi) over the phases (V), where
        h(phi) = 2 min(ones_min(phi) - vth, vth - zeros_max(phi)),
    at the given threshold vth, or, with no threshold given, at the middle of the rails at each
    phase (a floating threshold: then h = ones_min - zeros_max, the opening). It is at most 0
    where the eye is shut at vth, negative for a closed eye, never clipped to 0.
    width_ui: the share of the UI over which h stays positive, around the best phase (1.0 where it
    is positive at every phase: a waveform with no jitter and no ISI).
    best_phase_s: the phase of the largest h, after t_first + k*ui (s); where the open run crosses
    an edge of the UI it may lie outside [0, ui), and t_first + k*ui + best_phase_s is still the
    instant at which bit k is best sampled.
    threshold_v: the threshold the height is taken at (V): vth when one is given, else the middle
    of the rails at the best phase.
    ones_min_v, zeros_max_v: the inner rails at the best phase (V).
    left_s, right_s: where h crosses zero on either side of the best phase (s, after t_first; equal
    to best_phase_s for a closed eye).
    """

    height_v: float
    width_ui: float
    best_phase_s: float
    threshold_v: float
    ones_min_v: float
    zeros_max_v: float
    left_s: float
    right_s: float
    phases: int
    bits: int

    @property
    def opening_v(self) -> float:
        """ones_min - zeros_max at the best phase (V): the height a floating threshold would see."""
        return self.ones_min_v - self.zeros_max_v


def height_at(r: Rails, threshold: float | None) -> float:
    """h = 2 min(ones_min - vth, vth - zeros_max) (V); vth = (ones_min + zeros_max)/2 when None.

    With vth in the middle of the rails h is the opening ones_min - zeros_max; at any other vth it is
    smaller, and at most 0 once a 1 lies at or below vth or a 0 at or above it.
    """
    if threshold is None:
        return r.opening_v
    return 2.0 * min(r.ones_min_v - threshold, threshold - r.zeros_max_v)


def eye_from_bits(t, v, ui, t_first, bits, phases=64, *, threshold=None) -> Eye:
    """The inner eye at a threshold vth: h(phi) = 2 min(ones_min(phi) - vth, vth - zeros_max(phi)).

    ones_min(phi) = min v(t_k) over bits[k] = 1 and zeros_max(phi) = max v(t_k) over bits[k] = 0,
    t_k = t_first + k*ui + phi. h is evaluated at phi = j*ui/phases, j = 0 .. phases-1 (one UI);
    the best phase is the one of the largest h, and the height is that h (V): the eye at the
    receiver's threshold, at most 0 where the eye is shut at vth, negative when closed, never
    clipped to 0. The width is the contiguous run of phases around the best one where h is
    positive (every 1 above vth and every 0 below it), as a share of the UI; the run may cross
    either edge of [0, ui), where phi goes on past the edge with the same bits (the wrap of a
    folded eye diagram), up to one UI in all. Its ends are where h, linear between two neighbouring
    phases, crosses zero. bits[k] is the bit sent in the UI that starts at t_first + k*ui; both
    values must occur. The waveform must hold every instant evaluated (ValueError if not).

    threshold: vth (V). None takes vth at the middle of the rails at each phase (a floating
    threshold), where h is the opening ones_min - zeros_max: the eye a slicer with an ideal
    threshold would see, not the receiver's.
    """
    t, v, ui, t_first, bits, ones = _eye_inputs(t, v, ui, t_first, bits)
    phases = _count(phases, "phases", least=2)
    if threshold is not None:
        threshold = _real(threshold, "threshold")
    base = t_first + ui * np.arange(bits.size)
    step = ui / phases
    cache: dict[int, Rails] = {}

    def at(j: int) -> Rails:
        if j not in cache:
            cache[j] = _rails(t, v, base, ones, j * step)
        return cache[j]

    def height(j: int) -> float:
        return height_at(at(j), threshold)

    def made(j: int, left_s: float, right_s: float, width_ui: float) -> Eye:
        r = at(j)
        vth = 0.5 * (r.ones_min_v + r.zeros_max_v) if threshold is None else threshold
        return Eye(height_v=height(j), width_ui=width_ui, best_phase_s=j * step, threshold_v=vth,
                   ones_min_v=r.ones_min_v, zeros_max_v=r.zeros_max_v, left_s=left_s, right_s=right_s,
                   phases=phases, bits=int(bits.size))

    values = [height(j) for j in range(phases)]
    best = int(np.argmax(values))
    if values[best] <= 0:
        return made(best, best * step, best * step, 0.0)
    # Walk out from the best phase while h stays positive, at most one UI in all.
    left, right = best, best
    while right - left + 1 < phases and height(right + 1) > 0:
        right += 1
    while right - left + 1 < phases and height(left - 1) > 0:
        left -= 1
    peak = max(range(left, right + 1), key=lambda j: (height(j), -abs(j - best)))
    if right - left + 1 >= phases:
        left_s, right_s = left * step, (right + 1) * step
    else:
        h_in, h_out = height(left), height(left - 1)
        left_s = (left - h_in / (h_in - h_out)) * step
        h_in, h_out = height(right), height(right + 1)
        right_s = (right + h_in / (h_in - h_out)) * step
    return made(peak, left_s, right_s, min((right_s - left_s) / ui, 1.0))


@dataclass(frozen=True)
class Reception:
    """The far end received: the lag of the sent bits, the eye with those bits, and the errors."""

    alignment: Alignment
    eye: Eye
    errors: int  # decisions that differ from the sent bits, at decision_phase_s
    bits: int  # decisions compared with sent bits
    t_first_s: float  # the start of the UI of the first bit compared (s)
    sent_start: int  # the index in `sent` of the first bit compared
    threshold_v: float  # the decision threshold (V)
    decision_phase_s: float  # the decisions' phase after t_first_s + k*ui (s)


def receive(t, v, ui, t_first, sent, max_lag, *, phases=64, scan=8, threshold=0.0) -> Reception:
    """Align, measure the eye, and count errors: errors = count_errors(sent[k - lag], d[k]).

    The receiver's UIs start at t_first + k*ui (s), k = 0 .. n-1, n the UIs that fit in the waveform
    with two to spare (for phases past the UI's end). Of `scan` trial phases over the UI, each votes
    for its best lag if that agrees on 0.9 or more; the lag most phases vote for is the one whose bit
    is sampled inside UI k over most of the UI, and `align` confirms it at the best of its phases.
    With the sent bits at that lag, the eye is `eye_from_bits` over the bits compared at the
    receiver's `threshold` (V; 0 for the differential receiver): its height and width are taken
    at that threshold, and each decision d[k] is v against it at the eye's best phase, or, where
    the eye is shut at the threshold (width 0, so no phase has every bit right), at the trial phase
    the alignment chose: the largest h of a shut eye lies where its worst bit is least wrong, often
    on an edge, where a clock locked to the data would not sample. `bits` is the number of
    decisions compared with sent bits. Every refusal of `align` and `eye_from_bits` holds.
    """
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_first = _real(t_first, "t_first")
    sent = _bits(sent, "sent")
    max_lag = _count(max_lag, "max_lag", least=0)
    scan = _count(scan, "scan")
    threshold = _real(threshold, "threshold")
    if t_first < t[0]:
        raise ValueError(f"t_first = {t_first:.6g} s comes before the waveform ({t[0]:.6g} s)")
    n = min(int(math.floor((t[-1] - t_first) / ui)) - 2, sent.size + max_lag)
    if n < 1:
        raise ValueError("the waveform holds no whole UI after t_first")
    # At each trial phase, the lag that agrees most. Phases early in the UI may still sample the bit
    # before: the lag kept is the one that most trial phases agree on (at 0.9 or better), and the
    # trial phase the best of those, the middle one of a tie.
    votes: dict[int, list[tuple[float, int]]] = {}
    for j in range(scan):
        decided = decide(sample_grid(t, v, ui, t_first, n, j * ui / scan), threshold)
        scores = _scores(sent, decided, max_lag, 32)
        lag = max(scores, key=lambda key: (scores[key][0], -abs(key)))
        if scores[lag][0] >= 0.9:
            votes.setdefault(lag, []).append((scores[lag][0], j))
    if votes:
        lag = max(votes, key=lambda key: (len(votes[key]), max(votes[key])[0]))
        top = max(score for score, _ in votes[lag])
        tied = [j for score, j in votes[lag] if score == top]
        phase = tied[len(tied) // 2] * ui / scan
    else:
        phase = 0.0  # no trial phase matches: align below says so
    found = align(sent, sample_grid(t, v, ui, t_first, n, phase), max_lag, threshold=threshold)
    start = t_first + found.rx_start * ui
    bits = sent[found.sent_start : found.sent_start + found.overlap]
    measured = eye_from_bits(t, v, ui, start, bits, phases=phases, threshold=threshold)
    at = measured.best_phase_s if measured.width_ui > 0 else phase
    decided = decide(sample_grid(t, v, ui, start, bits.size, at), threshold)
    compared = compare(bits, decided)
    return Reception(alignment=found, eye=measured, errors=compared.errors, bits=compared.bits,
                     t_first_s=start, sent_start=found.sent_start, threshold_v=threshold,
                     decision_phase_s=float(at))
