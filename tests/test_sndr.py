"""Known-answer tests of the linear fit pulse response SNDR (bandboost.sndr).

    python3 -m pytest -q tests/test_sndr.py

A pattern's samples made as a linear pulse train, y_k = sum_j p_j s_{k + D_p - j} + c (s = +-1), fit
back to p and c with no error: SNDR very high. With seeded Gaussian noise of sigma added, the SNDR is
20 log10(p_max / sigma) (the least-squares residual is sigma sqrt(1 - unknowns / rows)); twice the
noise reads 6.02 dB less, twice the pulse 6.02 dB more: a factor of 2 caught either way.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from bandboost import prbs, sndr

PULSE = np.array([0.004, -0.01, 0.12, 0.05, 0.015, -0.006, 0.002, 0.0, 0.0, 0.0])  # V; cursor p_2
D_P = 2


def train(bits, pulse=PULSE, d_p=D_P, offset=0.003):
    s = 2.0 * np.asarray(bits, dtype=float) - 1.0
    y = np.full(s.size, offset)
    for j, pj in enumerate(pulse):
        shifted = np.zeros(s.size)
        # y_k += p_j s_{k + d_p - j}
        lo, hi = max(0, j - d_p), min(s.size, s.size + j - d_p)
        shifted[lo:hi] = s[lo + d_p - j:hi + d_p - j]
        y += pj * shifted
    return y


def bits_of(n):
    return [int(b) for b in prbs.prbs7(n)]


def test_a_linear_pulse_train_gives_its_pulse_and_a_very_high_sndr():
    bits = bits_of(600)
    f = sndr.fit(train(bits), bits, len(PULSE), D_P)
    assert f.pulse_v == pytest.approx(PULSE, abs=1e-12)
    assert f.offset_v == pytest.approx(0.003, abs=1e-12)
    assert f.p_max_v == pytest.approx(0.12, abs=1e-12)
    assert f.sndr_db > 150.0


@pytest.mark.parametrize("sigma", [1e-3, 2e-3])
def test_known_noise_gives_the_known_sndr(sigma):
    bits = bits_of(4000)
    noise = np.random.default_rng(7).normal(0.0, sigma, len(bits))
    f = sndr.fit(train(bits) + noise, bits, len(PULSE), D_P)
    expect = 20 * math.log10(0.12 / sigma)   # 41.58 dB at 1 mV, 35.56 dB at 2 mV
    assert f.sndr_db == pytest.approx(expect, abs=0.15)
    assert f.sigma_e_v == pytest.approx(sigma, rel=0.03)


def test_a_factor_of_two_in_noise_or_pulse_is_caught():
    bits = bits_of(4000)
    noise = np.random.default_rng(3).normal(0.0, 1e-3, len(bits))
    base = sndr.fit(train(bits) + noise, bits, len(PULSE), D_P).sndr_db
    twice_noise = sndr.fit(train(bits) + 2 * noise, bits, len(PULSE), D_P).sndr_db
    twice_pulse = sndr.fit(train(bits, 2 * PULSE) + noise, bits, len(PULSE), D_P).sndr_db
    assert base - twice_noise == pytest.approx(20 * math.log10(2), abs=0.01)
    assert twice_pulse - base == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sndr_of_a_waveform_picks_the_phase_of_the_peak():
    # an NRZ pulse train through a smooth pulse: the pulse h(t) = 0.1 sin^2(pi t / (2 UI)) over 2 UI
    # from each bit's start (peak 0.1 V at 1 UI), +-1 symbols; sampled at the phase of the peak
    # (phase 0 of the next UI: cursor j = D_P + 1) the fit's pulse peaks at 0.1 V
    ui = 40e-12
    bits = bits_of(400)
    s = 2.0 * np.array(bits, dtype=float) - 1.0
    t = np.arange(-2 * ui, (len(bits) + 3) * ui, 0.25e-12)
    v = np.zeros_like(t)
    for k, sk in enumerate(s):
        x = (t - k * ui) / ui
        inside = (x >= 0) & (x < 2)
        v[inside] += sk * 0.1 * np.sin(np.pi * x[inside] / 2) ** 2
    r = sndr.sndr(t, v, 0.0, ui, bits, 8, D_P, first=20, last=len(bits) - D_P, phases=8)
    assert r.phase_ui == pytest.approx(0.0)
    assert r.fit.p_max_v == pytest.approx(0.1, abs=1e-6)
    assert r.sndr_db > 100.0


@pytest.mark.parametrize("case", ["nan", "length", "bits", "rows", "singular", "polarity", "d_p", "range"])
def test_garbled_input_is_refused(case):
    bits = bits_of(300)
    y = train(bits)
    n_p, d_p, kw = len(PULSE), D_P, {}
    if case == "nan":
        y[150] = float("nan")
    elif case == "length":
        y = y[:-1]
    elif case == "bits":
        bits = list(bits)
        bits[5] = 2
    elif case == "rows":
        n_p = 150  # 151 unknowns against 149 rows
    elif case == "singular":
        bits = [1, 0] * 150  # 1010 cannot separate even and odd cursors
        y = train(bits)
    elif case == "polarity":
        y = -train(bits, np.abs(PULSE))
    elif case == "d_p":
        d_p = n_p
    elif case == "range":
        kw = {"first": 0}
    with pytest.raises(ValueError):
        sndr.fit(y, bits, n_p, d_p, **kw)
