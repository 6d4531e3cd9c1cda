"""A transmitter's signal-to-noise-and-distortion ratio by the linear fit pulse response.

The method is the one test equipment reports for a transmitter (IEEE 802.3, the transmitter
characteristics of Annex 120D, 120D.3.1.6, and of Clause 163, 163.9.1.1, after the linear fit of
85.8.3.3.5): the captured waveform of a known pattern, sampled at one phase a UI, y_k, is fitted by
least squares with a pulse response of N_p UIs of which D_p come before the cursor,

    y_k ~ sum_{j=0}^{N_p-1} p_j s_{k + D_p - j} + c                                          (1)

s_k the symbols sent (NRZ: -1 for a 0, +1 for a 1) and c a constant (the waveform's offset); the
error e_k = y_k - (fit) is what no linear pulse explains (the driver's compression, jitter and
noise), and

    SNDR = 10 log10(p_max^2 / sigma_e^2)  dB                                                 (2)

p_max the largest value of the fitted pulse p, sigma_e the rms of e over the fitted samples. The
standard adds the noise measured on a quiet pattern to sigma_e^2; a simulation carries no noise,
so here sigma_n = 0 and the figure is one of distortion alone. The symbols are +-1, so p is half the
response of a lone 1 against a run of zeros (an NRZ step of 2 in symbol value), as in the standard.

`fit` fits one phase; `sndr` fits every phase of a sampled grid and reports the phase whose fitted
pulse peaks highest (the phase a receiver's sampler would sit at for the cursor), with that phase's
own error.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .eye import _bits, _count, _positive, _real, waveform


@dataclass(frozen=True)
class LinearFit:
    """The least-squares fit (1) at one sampling phase."""

    pulse_v: np.ndarray   # p_0 .. p_{N_p-1} (V); p_{D_p} is the cursor of the symbol's own UI
    offset_v: float       # c (V)
    sigma_e_v: float      # rms of the error over the fitted samples (V)
    p_max_v: float        # the largest p_j (V)
    sndr_db: float        # (2); inf where the error is exactly 0
    rows: int             # the samples fitted


def _symbols(bits) -> np.ndarray:
    return 2.0 * _bits(bits).astype(float) - 1.0


def fit(y, bits, n_p: int, d_p: int, first: int | None = None, last: int | None = None) -> LinearFit:
    """The linear fit (1) of samples y (V, y[k] sampled in UI k of the pattern `bits`, one a UI, the
    same length as bits) with a pulse of n_p UIs and d_p precursors, over rows k = first .. last - 1
    (default: every row whose symbols all lie inside the pattern). Refused: unequal lengths, a sample
    that is not finite, bits other than 0 / 1, fewer rows than twice the unknowns, or a pattern that
    does not determine the pulse (a singular fit: too short or too regular a pattern for n_p)."""
    s = _symbols(bits)
    yv = np.asarray(y)
    if yv.ndim != 1 or yv.dtype.kind not in "iuf":
        raise ValueError("y must be a 1-D array of real samples")
    yv = yv.astype(float)
    if yv.size != s.size:
        raise ValueError(f"y has {yv.size} samples and bits {s.size}")
    n_p = _count(n_p, "n_p", 2)
    if isinstance(d_p, bool) or not isinstance(d_p, (int, np.integer)) or not 0 <= d_p < n_p:
        raise ValueError(f"d_p must be an integer from 0 to n_p - 1, not {d_p!r}")
    lo = n_p - 1 - d_p            # the first row whose oldest symbol (j = n_p - 1) is inside
    hi = s.size - d_p             # rows k < hi have their newest symbol (j = 0) inside
    first = lo if first is None else int(first)
    last = hi if last is None else int(last)
    if first < lo or last > hi or last <= first:
        raise ValueError(f"rows {first} .. {last - 1} fall outside {lo} .. {hi - 1}, where every symbol is known")
    rows = np.arange(first, last)
    if not np.all(np.isfinite(yv[rows])):
        raise ValueError("a sample is not finite")
    unknowns = n_p + 1
    if rows.size < 2 * unknowns:
        raise ValueError(f"{rows.size} rows for {unknowns} unknowns: at least twice as many rows are needed")
    x = np.empty((rows.size, unknowns))
    for j in range(n_p):
        x[:, j] = s[rows + d_p - j]
    x[:, n_p] = 1.0
    rank = np.linalg.matrix_rank(x)
    if rank < unknowns:
        raise ValueError(f"the pattern does not determine a {n_p}-UI pulse and an offset (rank {rank} of {unknowns})")
    coef, *_ = np.linalg.lstsq(x, yv[rows], rcond=None)
    err = yv[rows] - x @ coef
    sigma = float(np.sqrt(np.mean(err ** 2)))
    pulse = coef[:n_p]
    p_max = float(np.max(pulse))
    if p_max <= 0 or -float(np.min(pulse)) >= p_max:
        raise ValueError("the fitted pulse's largest value is not a positive peak: polarity swapped or no signal")
    sndr = math.inf if sigma == 0 else 10.0 * math.log10(p_max ** 2 / sigma ** 2)
    return LinearFit(pulse_v=pulse, offset_v=float(coef[n_p]), sigma_e_v=sigma, p_max_v=p_max, sndr_db=sndr,
                     rows=int(rows.size))


@dataclass(frozen=True)
class Sndr:
    """The SNDR of a captured waveform at the phase of the highest fitted pulse peak."""

    sndr_db: float
    phase_ui: float       # the sampling phase within the UI (0 .. 1) of the reported fit
    fit: LinearFit


def sndr(t, v, t_first, ui, bits, n_p: int, d_p: int, first: int | None = None, last: int | None = None,
         phases: int = 40) -> Sndr:
    """SNDR (2) of the waveform (t, v) carrying `bits`, bit k in [t_first + k ui, t_first + (k + 1) ui):
    at each of `phases` sampling phases (t_first + (k + m / phases) ui, m = 0 .. phases - 1) the fit
    (1) over rows first .. last - 1 (fit), then the phase whose fitted pulse peaks highest. Every
    sample must lie inside the waveform."""
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_first = _real(t_first, "t_first")
    phases = _count(phases, "phases")
    k = np.arange(_bits(bits).size)
    best = None
    for m in range(phases):
        ts = t_first + (k + m / phases) * ui
        if ts[0] < t[0] or ts[-1] > t[-1]:
            raise ValueError("a sample falls outside the waveform")
        f = fit(np.interp(ts, t, v), bits, n_p, d_p, first, last)
        if best is None or f.p_max_v > best[1].p_max_v:
            best = (m / phases, f)
    return Sndr(sndr_db=best[1].sndr_db, phase_ui=best[0], fit=best[1])
