"""The lane's far-end check: where the UIs fall, the latency, the bit compare, the eye and the energy.

The chain, on the far-end differential waveform v(t) (V, s) of a periodic pattern:
  1. UI grid: the zero crossings after t_start, taken modulo the UI, give the crossing phase
     phi_x = arg( mean( exp(j 2 pi t_x / ui) ) ) * ui / (2 pi); bit k's UI starts at
     t_first + k*ui with t_first = the first t >= t_start with t = phi_x (mod ui).
  2. Latency, on the first align_bits UIs only (not counted afterwards): decisions at mid-UI,
     d_k = v(t_first + (k + 1/2) ui) > 0, against every cyclic shift L of the pattern:
     agreement(L) = mean_k( d_k == pattern[(k + L) mod P] ); the best L must agree on 0.9 or more, and
     no other shift come within 0.25 of it.
  3. The counted bits: the next counted_bits UIs, or as many of them as the waveform holds (each
     counted UI k needs the waveform to t_counted + (k + 2) ui, for the eye's phases past the UI's
     end), against pattern[(k + L) mod P]. The eye with those bits known, at the receiver's 0 V
     threshold vth (bandboost.eye.eye_from_bits):
         h(phi) = 2 min( min_{ones} v(t_k + phi) - vth, vth - max_{zeros} v(t_k + phi) ),
         eye height = max_phi h(phi) (at most 0 when the eye is shut at vth),
         eye width = the run of phi around the best phase where h(phi) > 0, over ui;
     and the decisions against 0 V at mid-UI of the crossing grid, where a receiver whose clock
     recovery locks to the crossings samples. bits = the number of those decisions compared with
     the pattern (bandboost.eye.compare), never the number asked for: a waveform that ends early
     gives fewer (and none at all is refused).
  4. Energy per bit: the integral of the supply power over the counted UIs, over the bits compared.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import eye as eyes
from . import measure


@dataclass(frozen=True)
class Lag:
    shift: int  # L: bit k of the window is pattern[(k + L) mod P]
    agreement: float
    runner_up: float


@dataclass(frozen=True)
class LaneResult:
    errors: int  # decisions that differ from the pattern, over the bits compared
    bits: int  # decisions made and compared with the pattern (fewer than asked if the waveform ends early)
    eye_height_v: float
    eye_width_ui: float
    energy_j_per_bit: float
    lag_bits: int
    crossing_phase_s: float
    t_counted_s: float  # the start of the first counted UI


def crossing_phase(t, v, ui, t0, t1) -> float:
    """phi_x in [0, ui): the circular mean of the zero-crossing times in [t0, t1], modulo ui (s).

    Crossings are found by linear interpolation between samples of opposite sign. Fewer than 8
    crossings, or crossings spread so widely that their mean direction is weak (|mean| < 0.5), are
    refused: such a waveform has no UI grid to find.
    """
    t, v = eyes.waveform(t, v)
    if not (ui > 0 and t1 > t0):
        raise ValueError("ui must be positive and t1 after t0")
    inside = (t >= t0) & (t <= t1)
    ts, vs = t[inside], v[inside]
    flips = np.nonzero(np.signbit(vs[:-1]) != np.signbit(vs[1:]))[0]
    if flips.size < 8:
        raise ValueError(f"only {flips.size} zero crossings in [{t0:.6g}, {t1:.6g}] s")
    ta, tb, va, vb = ts[flips], ts[flips + 1], vs[flips], vs[flips + 1]
    tx = ta + (tb - ta) * va / (va - vb)
    mean = np.mean(np.exp(2j * np.pi * tx / ui))
    if abs(mean) < 0.5:
        raise ValueError(f"the crossings are spread over the UI (|mean direction| = {abs(mean):.2f})")
    return float((np.angle(mean) / (2 * np.pi) % 1.0) * ui)


def cyclic_lag(pattern, decided, *, min_agreement=0.9, min_margin=0.25) -> Lag:
    """The shift L that maximises mean(decided[k] == pattern[(k + L) mod P]) over L = 0 .. P-1.

    The window must be at least as long as the pattern's shortest run that fixes its state (for a
    PRBS of order m, m bits; 32 are asked for); a poor best (< min_agreement) or a runner-up within
    min_margin of the best is refused.
    """
    pattern = eyes._bits(pattern, "pattern")
    decided = eyes._bits(decided, "decided")
    if decided.size < 32:
        raise ValueError(f"{decided.size} decisions are too few to place a pattern (32 are needed)")
    period = pattern.size
    index = (np.arange(decided.size)[None, :] + np.arange(period)[:, None]) % period
    scores = np.mean(pattern[index] == decided[None, :], axis=1)
    best = int(np.argmax(scores))
    runner_up = float(np.max(np.delete(scores, best))) if period > 1 else 0.0
    if scores[best] < min_agreement:
        raise ValueError(f"no shift matches: the best, {best}, agrees on {scores[best]:.3f}")
    if scores[best] - runner_up < min_margin:
        raise ValueError(f"the match is ambiguous: {scores[best]:.3f} against {runner_up:.3f}")
    return Lag(shift=best, agreement=float(scores[best]), runner_up=runner_up)


def counted_span(t_end_s: float, t_counted_s: float, ui: float, asked: int) -> int:
    """The counted UIs the waveform holds: min(asked, floor((t_end - t_counted) / ui) - 1), at least 0.

    Counted UI k (from 0) starts at t_counted + k*ui; the eye's phases and the walk past the UI's
    end reach t_counted + (k + 2) ui, so the last one needs t_counted + (k + 2) ui <= t_end. A tiny
    relative slack (1e-9 of a UI) absorbs the rounding of a stop time that lands on a UI boundary.
    """
    fit = int(np.floor((t_end_s - t_counted_s) / ui + 1e-9)) - 1
    return max(0, min(int(asked), fit))


def check_lane(t, v, p, *, ui, pattern, t_start, align_bits, counted_bits, phases=64) -> LaneResult:
    """Steps 1 to 4 of the module's chain; p is the power the supplies deliver (W).

    The alignment window (align_bits UIs after t_first) must lie inside the waveform; the counted
    bits are as many of the counted_bits asked for as the waveform holds after it, and
    LaneResult.bits says how many were compared (fewer than asked when it ends early). A waveform
    that holds no counted UI at all is refused.
    """
    t, v = eyes.waveform(t, v)
    pattern = eyes._bits(pattern, "pattern")
    if align_bits < 32 or counted_bits < 1:
        raise ValueError("align_bits must be 32 or more and counted_bits positive")
    t_end = min(t_start + (align_bits + counted_bits + 1) * ui, t[-1])
    if t_start + (align_bits + 1) * ui > t[-1]:
        raise ValueError(f"the waveform ends at {t[-1]:.6g} s, before the alignment UIs end "
                         f"({t_start + (align_bits + 1) * ui:.6g} s)")
    phase = crossing_phase(t, v, ui, t_start, t_end)
    t_first = t_start + ((phase - t_start) % ui)
    mid = eyes.sample_grid(t, v, ui, t_first, align_bits, 0.5 * ui)
    lag = cyclic_lag(pattern, eyes.decide(mid))
    period = pattern.size
    t_counted = t_first + align_bits * ui
    n = counted_span(t[-1], t_counted, ui, counted_bits)
    if n < 1:
        raise ValueError(f"the waveform ends at {t[-1]:.6g} s and holds no counted UI after "
                         f"{t_counted:.6g} s")
    k = np.arange(align_bits, align_bits + n)
    sent = pattern[(k + lag.shift) % period]
    eye = eyes.eye_from_bits(t, v, ui, t_counted, sent, phases=phases, threshold=0.0)
    decided = eyes.decide(eyes.sample_grid(t, v, ui, t_counted, n, 0.5 * ui))
    compared = eyes.compare(sent, decided)
    energy = measure.energy_per_bit(t, p, t_counted, t_counted + compared.bits * ui, compared.bits)
    return LaneResult(
        errors=compared.errors,
        bits=compared.bits,
        eye_height_v=float(eye.height_v),
        eye_width_ui=float(eye.width_ui),
        energy_j_per_bit=float(energy),
        lag_bits=int(lag.shift),
        crossing_phase_s=float(phase),
        t_counted_s=float(t_counted),
    )
