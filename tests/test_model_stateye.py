"""Known answers of the statistical eye (bandboost.stateye): a lone cursor, one post-cursor, the
per-transition chain against an enumeration of every bit pattern, random jitter alone against the
erfc bathtub, the deterministic jitter's dual-Dirac (with random jitter against its erfc bathtub,
alone on a linear edge), the height's contours at the width's BER measure, the height's worse side
in both orders, and the refusals."""
from __future__ import annotations

import itertools

import numpy as np
import pytest
from scipy.special import erfc, ndtr, ndtri

from bandboost import stateye

UI = 40e-12
SIGMA = 0.5e-3
Q12 = -ndtri(1e-12)  # 7.034: P(N(0, 1) > Q) = 1e-12
Q2 = -ndtri(2e-12)  # 6.937: the height's contours (8), where a lone tail is 2 target (BER (6) = 1e-12)


def phases(step=0.5e-12, margin=4e-12):
    return -margin + step * np.arange(int(round((UI + 2 * margin) / step)) + 1)


def flat(ph, count=4, first=-1):
    """No ISI at any phase: every cursor rho is 0."""
    return np.zeros((ph.size, count)), first


def test_lone_cursor_height_is_the_noise_contour():
    # v = +-A plus noise: at a threshold v near A the BER measure (6) is T1(v) / 2 (T0 is 1e-300 there),
    # so it reaches 1e-12 where T1 = 2e-12: Q2 sigma inside the levels, h = 2 (A - Q2 sigma).
    # The tolerance, 5 uV (0.01 sigma), is the contour's interpolation between bin edges sigma / 5
    # apart; a noise twice as large moves h by 3.5 mV, and the contours at T1 = 1e-12 (a factor 2
    # in the probability) by 97 uV.
    ph = phases()
    rho, first = flat(ph)
    for a in (0.1, 0.03):
        c = stateye.Cursors(ph, rho, rho, first, -a, a, UI)
        e = stateye.stat_eye(c, rj_s=0.4e-12, noise_v=SIGMA)
        assert e.height_v == pytest.approx(2 * (a - Q2 * SIGMA), abs=5e-6)
        assert abs(e.height_v - 2 * (a - Q12 * SIGMA)) > 50e-6
        assert e.width_ui == 1.0  # open at every phase: no edge in these cursors
        assert e.opening_v == pytest.approx(e.height_v, abs=1e-6)


def test_lone_cursor_ber_is_the_gaussian_tail():
    # A = 5 sigma: BER = Q(5) = 2.87e-7 at the threshold (the tails are exact at the bin edges).
    ph = phases()
    rho, first = flat(ph)
    a = 5 * SIGMA
    e = stateye.stat_eye(stateye.Cursors(ph, rho, rho, first, -a, a, UI), rj_s=0.0, noise_v=SIGMA)
    assert e.min_ber == pytest.approx(ndtr(-5.0), rel=1e-4)
    assert e.width_ui == 0.0  # 2.9e-7 is far above 1e-12
    assert e.height_v == pytest.approx(2 * (a - Q2 * SIGMA), abs=5e-6)  # negative: closed
    assert not e.open


@pytest.mark.parametrize("h1", [0.02, -0.02])
def test_one_post_cursor_of_known_size(h1):
    # v_n = h0 a_n + h1 a_{n-1}, a = +-1: the inner levels are h0 - |h1|, for either sign of h1, and
    # half the ones lie there, so T1(v) = Q((h0 - |h1| - v) / s) / 2 + (a term 2 |h1| / s further out)
    # and the contour, where T1 = 2e-12 (8), is q s inside them, Q(q) = 4e-12 (q = 6.84).
    # In the edges' terms: D = 2 (h0 + h1), rho(0) = -2 h1 for a rise, +2 h1 for a fall, the rest 0.
    h0 = 0.08
    ph = phases()
    rho = np.zeros((ph.size, 4))
    rho[:, 1] = -2 * h1  # column 1 is j = 0
    c = stateye.Cursors(ph, rho, -rho, -1, -(h0 + h1), h0 + h1, UI)
    e = stateye.stat_eye(c, rj_s=0.4e-12, noise_v=SIGMA)
    q = -ndtri(4e-12)
    assert e.height_v == pytest.approx(2 * (h0 - abs(h1) - q * SIGMA), abs=5e-6)


def test_per_transition_chain_matches_every_bit_pattern():
    # Rise and fall cursors that differ (a class AB booster): the chain (3) against the mean over all
    # 2^6 patterns of the bits that (1) reads, each with its Gaussian noise tail, at two thresholds;
    # within 0.1 %, or 1e-15 where the inverse FFT's round-off (about that) is the larger.
    rng = np.random.default_rng(7)
    first, count = -2, 5
    ph = np.array([0.0, 0.5e-12, 1.0e-12])
    rise = rng.uniform(-0.01, 0.01, (ph.size, count))
    fall = rng.uniform(-0.01, 0.01, (ph.size, count))
    v_zero, v_one = -0.012, 0.015
    c = stateye.Cursors(ph, rise, fall, first, v_zero, v_one, UI)
    for vth in (0.0, 0.004):
        t = stateye.tails(c, SIGMA, vth)
        m = int(round((vth - t.grid.x0_v) / t.grid.step_v))
        for p in range(ph.size):
            ones, zeros = [], []
            # bits b_{n-j} for j = first .. first + count (the last is the bit before the oldest edge)
            for bits in itertools.product((0, 1), repeat=count + 1):
                b = dict(zip(range(first, first + count + 1), bits))
                v = v_one if b[0] else v_zero
                for col in range(count):
                    j = first + col
                    if b[j] == 1 and b[j + 1] == 0:
                        v += rise[p, col]
                    elif b[j] == 0 and b[j + 1] == 1:
                        v += fall[p, col]
                (ones if b[0] else zeros).append(v)
            t1 = np.mean(ndtr((vth - np.array(ones)) / SIGMA))
            t0 = np.mean(ndtr((np.array(zeros) - vth) / SIGMA))
            assert t.ones[p, m] == pytest.approx(t1, rel=1e-3, abs=1e-15)
            assert t.zeros[p, m] == pytest.approx(t0, rel=1e-3, abs=1e-15)


def test_random_jitter_alone_against_the_erfc_bathtub():
    # Ideal edges at the UI boundaries, jitter alone (0.4 ps): with random data a sample falls in the
    # wrong UI with the neighbour's bit, which differs half the time, so
    #   BER(phi) = erfc(phi / (sqrt 2 s)) / 4 + erfc((T - phi) / (sqrt 2 s)) / 4
    # and the width at 1e-12 is 1 - 2 q s / T with q = 6.94 (Q(q) = 2e-12). The textbook Q = 7.03
    # (Q(7.03) = 1e-12) is the same bathtub with an edge at every bit; it would make the width
    # 0.0019 UI narrower, more than the 0.0007 UI allowed here (the 0.05 ps phase grid).
    rj = 0.4e-12
    step = 0.05e-12
    ph = phases(step)
    a = 0.1
    first, count = -2, 6
    j = first + np.arange(count)
    at = j[None, :] * UI + ph[:, None]
    r = np.where(at > 1e-18, 2 * a, np.where(np.abs(at) <= 1e-18, a, 0.0))  # the step, half-way at 0
    rho = r - 2 * a * (j >= 0)[None, :]
    e = stateye.stat_eye(stateye.Cursors(ph, rho, -rho, first, -a, a, UI), rj_s=rj, noise_v=SIGMA)
    q = -ndtri(2e-12)
    assert q == pytest.approx(6.94, abs=0.01)
    assert e.width_ui == pytest.approx(1 - 2 * q * rj / UI, abs=7e-4)
    assert abs(e.width_ui - (1 - 2 * Q12 * rj / UI)) > 1e-3
    analytic = 0.25 * erfc(e.phases_s / (np.sqrt(2) * rj)) + 0.25 * erfc((UI - e.phases_s) / (np.sqrt(2) * rj))
    keep = (analytic > 1e-13) & (analytic < 0.2)
    # within 15 % down to 1e-13: the midpoint weights of a step a grid point wide
    assert np.all(np.abs(np.log(e.ber[keep] / analytic[keep])) < 0.15)
    assert e.left_s == pytest.approx(q * rj, abs=0.02e-12)
    assert e.right_s == pytest.approx(UI - q * rj, abs=0.02e-12)


def step_cursors(ph, a=0.1, first=-2, count=6, ramp_s=0.0):
    """Edges at the UI boundaries from -a to +a: a jump (half-way at 0) or a linear ramp of ramp_s
    centred on the boundary; rise and fall mirrored."""
    j = first + np.arange(count)
    at = j[None, :] * UI + ph[:, None]
    if ramp_s > 0:
        r = 2 * a * np.clip(at / ramp_s + 0.5, 0.0, 1.0)
    else:
        r = np.where(at > 1e-18, 2 * a, np.where(np.abs(at) <= 1e-18, a, 0.0))
    rho = r - 2 * a * (j >= 0)[None, :]
    return stateye.Cursors(ph, rho, -rho, first, -a, a, UI)


@pytest.mark.parametrize("dj", [3.0e-12, 1.2e-12])
def test_dual_dirac_against_its_erfc_bathtub(dj):
    # Ideal edges, random jitter s = 0.4 ps and the dual-Dirac of DJ (5b): a sample falls in the wrong
    # UI with the neighbour's bit (which differs half the time) when phi + tau + d < 0, d = +-DJ/2
    # with probability 1/2 each, so
    #   BER(phi) = sum_{d = +-DJ/2} [erfc((phi + d) / (sqrt 2 s)) + erfc((T - phi - d) / (sqrt 2 s))] / 8
    # and the width at 1e-12 is 1 - (DJ + 2 q s) / T with Q(q) = 4e-12 (q = 6.84): the Dirac at
    # +DJ/2 carries half the samples. DJ / 2 in place of DJ moves the width by 0.015 to 0.038 UI,
    # a Dirac of full weight (Q(q) = 2e-12) by 0.0019 UI; 0.0007 UI is allowed (the 0.05 ps grid).
    rj = 0.4e-12
    ph = phases(0.05e-12, margin=6e-12)
    e = stateye.stat_eye(step_cursors(ph), rj_s=rj, noise_v=SIGMA, dj_s=dj)
    q = -ndtri(4e-12)
    assert e.width_ui == pytest.approx(1 - (dj + 2 * q * rj) / UI, abs=7e-4)
    assert e.dj_s == dj
    x = e.phases_s
    analytic = sum(erfc((x + d) / (np.sqrt(2) * rj)) + erfc((UI - x - d) / (np.sqrt(2) * rj))
                   for d in (-dj / 2, dj / 2)) / 8
    keep = (analytic > 1e-13) & (analytic < 0.2)
    assert np.all(np.abs(np.log(e.ber[keep] / analytic[keep])) < 0.15)
    assert e.left_s == pytest.approx(dj / 2 + q * rj, abs=0.02e-12)
    assert e.right_s == pytest.approx(UI - dj / 2 - q * rj, abs=0.02e-12)


def test_dual_dirac_alone_narrows_a_linear_edge_s_eye_by_dj():
    # No random jitter, a linear 10 ps edge (slope 2a / ramp = 20 mV/ps) and 0.5 mV of noise. Near the
    # eye's left end only the bits after a transition err, BER = Q(x) / 2, x = slope phi / sigma, so
    # the end lies where Q(x) = 2e-12. With the dual-Dirac the Dirac at +DJ/2 sets it, with half the
    # samples: BER = Q(x(phi - DJ/2)) / 4, Q = 4e-12. So each end moves in by DJ/2 less
    # (q(2e-12) - q(4e-12)) sigma / slope (0.0025 ps), and the width falls by
    #   DJ - 2 (q(2e-12) - q(4e-12)) sigma / slope        (DJ exactly for a steep edge)
    # within 0.001 ps (the log-linear crossing on the 0.025 ps grid; DJ / 2 would be 1 to 1.5 ps off).
    ramp, a = 10e-12, 0.1
    ph = phases(0.025e-12, margin=6e-12)
    c = step_cursors(ph, a=a, ramp_s=ramp)
    base = stateye.stat_eye(c, rj_s=0.0, noise_v=SIGMA)
    slope = 2 * a / ramp
    for dj in (2e-12, 3e-12):
        e = stateye.stat_eye(c, rj_s=0.0, noise_v=SIGMA, dj_s=dj)
        drop = dj - 2 * (Q2 + ndtri(4e-12)) * SIGMA / slope
        assert (base.width_ui - e.width_ui) * UI == pytest.approx(drop, abs=0.001e-12)
        assert 0.5 * (e.left_s + e.right_s) == pytest.approx(0.5 * (base.left_s + base.right_s), abs=0.001e-12)
        # the height at the eye's middle: the edges are far from it, so the dual-Dirac leaves it alone
        assert e.height_v == pytest.approx(base.height_v, abs=1e-6)


def test_no_deterministic_jitter_gives_the_figures_without_it():
    # DJ = 0 takes the path without the Diracs; a DJ of 1e-20 s takes the other, whose Diracs sit on
    # the grid phases to round-off: the same figures to round-off.
    ph = phases(0.5e-12)
    c = step_cursors(ph, ramp_s=8e-12)
    zero = stateye.stat_eye(c, rj_s=0.4e-12, noise_v=SIGMA, dj_s=0.0)
    tiny = stateye.stat_eye(c, rj_s=0.4e-12, noise_v=SIGMA, dj_s=1e-20)
    assert tiny.width_ui == pytest.approx(zero.width_ui, abs=1e-9)
    assert tiny.height_v == pytest.approx(zero.height_v, abs=1e-9)
    assert np.allclose(tiny.ber, zero.ber, rtol=1e-6, atol=1e-300)
    assert zero.dj_s == 0.0 and stateye.stat_eye(c, noise_v=SIGMA).width_ui == zero.width_ui


def test_height_and_width_on_one_ber_measure():
    # A lone level +-A, no jitter: the BER (6) at the threshold is Q(A / sigma). At A / sigma = Q2
    # (6.94) it is 2e-12: closed in width, and the height is 0 (to the contour's 5 uV): both figures
    # put the eye's edge at the same A. At 7.2 both call it open. The old rule (height contours at
    # T = 1e-12) gave -97 uV at A / sigma = 6.94, closing the eye in height a factor 2 of probability
    # before the width did. Between the two (A / sigma = 7.0, BER 1.3e-12), as (8) states, the width is
    # 0 and the height 2 (7.0 - 6.94) sigma = +63 uV: each contour counts its own tail alone.
    ph = phases()
    rho, first = flat(ph)
    for ratio, open_ in ((Q2, False), (7.2, True), (7.0, False)):
        a = ratio * SIGMA
        e = stateye.stat_eye(stateye.Cursors(ph, rho, rho, first, -a, a, UI), rj_s=0.0, noise_v=SIGMA)
        assert e.min_ber == pytest.approx(ndtr(-ratio), rel=1e-3)
        assert e.open is open_ and (e.width_ui > 0) is open_
        assert e.height_v == pytest.approx(2 * (a - Q2 * SIGMA), abs=5e-6)
        assert abs(e.height_v - 2 * (a - Q12 * SIGMA)) > 50e-6


@pytest.mark.parametrize("levels", [(-0.05, 0.1), (-0.1, 0.05)])
def test_height_takes_the_worse_side_in_either_order(levels):
    # h = 2 min(v1 - vth, vth - v0): with the levels off centre the smaller side sets it, whichever it is.
    ph = phases()
    rho, first = flat(ph)
    v_zero, v_one = levels
    e = stateye.stat_eye(stateye.Cursors(ph, rho, rho, first, v_zero, v_one, UI), noise_v=SIGMA)
    assert e.height_v == pytest.approx(2 * (0.05 - Q2 * SIGMA), abs=5e-6)
    assert e.opening_v == pytest.approx(0.15 - 2 * Q2 * SIGMA, abs=5e-6)


def test_threshold_moves_the_height():
    ph = phases()
    rho, first = flat(ph)
    e = stateye.stat_eye(stateye.Cursors(ph, rho, rho, first, -0.1, 0.1, UI), noise_v=SIGMA, threshold_v=0.02)
    assert e.height_v == pytest.approx(2 * (0.08 - Q2 * SIGMA), abs=5e-6)


def test_jitter_weights_are_the_gaussian():
    w = stateye.jitter_weights(0.05e-12, 0.4e-12)
    tau = 0.05e-12 * (np.arange(w.size) - w.size // 2)
    assert w.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(w * tau**2)) == pytest.approx(0.4e-12, rel=0.01)


@pytest.mark.parametrize("change, message", [
    (dict(first=1), "j = 0"),
    (dict(v_one=-0.2), "above"),
    (dict(rise_v=np.zeros((2, 4))), "phases, cursors"),
    (dict(phases_s=np.array([0.0, 1e-12, 3e-12])), "uniform"),
    (dict(rise_v=np.full((3, 4), np.nan)), "not finite"),
])
def test_cursors_refuse_what_they_cannot_be(change, message):
    args = dict(phases_s=np.array([0.0, 1e-12, 2e-12]), rise_v=np.zeros((3, 4)), fall_v=np.zeros((3, 4)),
                first=-1, v_zero=-0.1, v_one=0.1, ui_s=UI)
    args.update(change)
    with pytest.raises(ValueError, match=message):
        stateye.Cursors(**args)


def test_stat_eye_refuses_bad_assumptions():
    ph = phases()
    rho, first = flat(ph)
    c = stateye.Cursors(ph, rho, rho, first, -0.1, 0.1, UI)
    with pytest.raises(ValueError):
        stateye.stat_eye(c, noise_v=0.0)
    with pytest.raises(ValueError):
        stateye.stat_eye(c, rj_s=-1e-12)
    with pytest.raises(ValueError):
        stateye.stat_eye(c, target_ber=0.7)
    with pytest.raises(TypeError):
        stateye.stat_eye(c, jitter=1e-12)  # an unknown keyword
    for dj in (-1e-12, float("nan"), float("inf"), "2"):
        with pytest.raises(ValueError, match="dj_s"):
            stateye.stat_eye(c, dj_s=dj)
