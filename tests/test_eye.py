"""The eye, alignment and bit compare against a synthetic NRZ eye whose opening has closed forms.

The synthetic far-end waveform, in the UI of bit k (which starts at T0 + k*UI):
    v = main + isi
main goes from the level of bit k-1 to that of bit k (A1 for a 1, -A0 for a 0) along a straight
edge that starts at the UI's start and lasts TR (rising) or TF (falling); isi is H times the sign
of bit k-1, with the same edges one UI later (a post-cursor). Both are piecewise linear with knots at
k*UI, k*UI + TR and k*UI + TF, so the waveform written at those knots is exact under linear
interpolation. With A = (A1 + A0)/2, m = TR*TF/(TR + TF) and TR, TF < UI, worked out by hand from the
worst neighbours of a 1 and of a 0:
    opening(phi) = A(2 phi/TR - 1) + A(2 phi/TF - 1) - 2H      phi < min(TR, TF) (edges of bit k)
                 = 2(A - H)                                  max(TR, TF) <= phi <= UI (the plateau)
                 = 2(A - H)(1 - b/m)                         phi = UI + b (edges of bit k+1)
so height = 2(A - H), the opening opens at phi_L = (1 + H/A) m and closes at phi_R = UI + m, and
width = 1 - (H/A) m / UI (while phi_L < min(TR, TF), as here: 14.4 ps < 16 ps). The rails on the
left edge are ones_min = A1 - A - H + A(2 phi/TR - 1) and zeros_max = A1 - A + H - A(2 phi/TF - 1):
the rise time shapes the ones and the fall time the zeros, so a swapped edge moves them. The
threshold at the plateau is (A1 - A0)/2.
An inverted waveform -v has min(-v at 1) = -(A1 + H) and max(-v at 0) = A0 + H at every phase of the
UI, so its opening is -(A1 + A0 + 2H) throughout: a closed eye of that (negative) height.

At a threshold vth the height is h = 2 min(ones_min - vth, vth - zeros_max) at the best phase. Each
rail is at its best on the plateau (the edges only lower the ones and raise the zeros), so there
    height(vth) = 2 min(A1 - H - vth, vth + A0 - H),
which is the opening 2(A - H) only at vth = (A1 - A0)/2, and at most 0 once vth leaves the rails.
A clean +-0.1 V NRZ (H = 0) shifted by an offset c has ones at 0.1 + c and zeros at -0.1 + c:
height(0) = 2 min(0.1 + c, 0.1 - c) = 0.2 - 2|c|: 20 mV at c = +-0.09 V, -20 mV at c = +-0.11 V.
"""
import numpy as np
import pytest

from bandboost import eye, prbs

UI = 40e-12
T0 = 100e-12
A1, A0 = 0.10, 0.10
H = 0.05
TR, TF = 16e-12, 24e-12
M = TR * TF / (TR + TF)  # 9.6 ps


def synthetic(bits, a1=A1, a0=A0, h=H, tr=TR, tf=TF, lead=4, tail=4, ui=UI):
    """(t, v) of the synthetic NRZ at its knots; `lead` and `tail` UIs of the first and last bit pad it;
    one bit a `ui` (40 ps unless given)."""
    UI = ui  # noqa: N806
    bits = np.asarray(bits, dtype=int)
    level = np.where(bits == 1, a1, -a0)
    sign = np.where(bits == 1, 1.0, -1.0)

    def edge(prev, cur, tau, rising):
        d = tr if rising else tf
        return prev + (cur - prev) * min(tau / d, 1.0)

    def value(t):
        k = int(np.floor((t - T0) / UI))
        tau = t - T0 - k * UI
        kk = min(max(k, 0), bits.size - 1)
        cur, prev = level[kk], level[min(max(k - 1, 0), bits.size - 1)]
        main = edge(prev, cur, tau, cur > prev)
        s1, s2 = sign[min(max(k - 1, 0), bits.size - 1)], sign[min(max(k - 2, 0), bits.size - 1)]
        isi = h * edge(s2, s1, tau, s1 > s2)
        return main + isi

    knots = []
    for k in range(-lead, bits.size + tail):
        start = T0 + k * UI
        knots += [start, start + tr, start + tf]
    t = np.unique(np.round(np.array(knots), 18))
    return t, np.array([value(x) for x in t])


BITS = prbs.prbs7(127 + 8)[:127]


def test_height_width_and_ends_closed_form():
    t, v = synthetic(BITS)
    e = eye.eye_from_bits(t, v, UI, T0, BITS, phases=64)
    a = (A1 + A0) / 2
    # The plateau is sampled exactly; the ends are linear interpolation inside one linear piece of the
    # opening, exact up to rounding. Tolerances are far below the changes a factor of 2 makes
    # (height 0.1 -> 0.05 or 0.2 V; width 0.88 -> 0.76 UI).
    assert e.height_v == pytest.approx(2 * (a - H), abs=1e-12)
    assert e.left_s == pytest.approx((1 + H / a) * M, abs=1e-16)
    assert e.right_s == pytest.approx(UI + M, abs=1e-16)
    assert e.width_ui == pytest.approx(1 - (H / a) * M / UI, abs=1e-9)
    assert max(TR, TF) <= e.best_phase_s <= UI
    assert e.threshold_v == pytest.approx(0.0, abs=1e-12)
    assert e.bits == 127 and e.phases == 64


@pytest.mark.parametrize("phase", [14.0e-12, 15.5e-12])
def test_rails_on_the_left_edge_follow_rise_and_fall(phase):
    """Rise shapes the ones, fall the zeros: swapping TR and TF moves each rail."""
    t, v = synthetic(BITS)
    a = (A1 + A0) / 2
    r = eye.rails(t, v, UI, T0, BITS, phase)
    assert r.ones_min_v == pytest.approx(a * (2 * phase / TR - 1) - H, abs=1e-12)
    assert r.zeros_max_v == pytest.approx(-a * (2 * phase / TF - 1) + H, abs=1e-12)
    swapped_t, swapped_v = synthetic(BITS, tr=TF, tf=TR)
    s = eye.rails(swapped_t, swapped_v, UI, T0, BITS, phase)
    assert abs(s.ones_min_v - r.ones_min_v) > 0.01
    assert abs(s.zeros_max_v - r.zeros_max_v) > 0.01


@pytest.mark.parametrize("a1, a0", [(0.13, 0.07), (0.07, 0.13)])
def test_unequal_rails_both_orders(a1, a0):
    t, v = synthetic(BITS, a1=a1, a0=a0)
    e = eye.eye_from_bits(t, v, UI, T0, BITS)
    a = (a1 + a0) / 2
    assert e.height_v == pytest.approx(a1 + a0 - 2 * H, abs=1e-12)
    assert e.ones_min_v == pytest.approx(a1 - H, abs=1e-12)
    assert e.zeros_max_v == pytest.approx(-a0 + H, abs=1e-12)
    assert e.threshold_v == pytest.approx((a1 - a0) / 2, abs=1e-12)
    assert e.width_ui == pytest.approx(1 - (H / a) * M / UI, abs=1e-9)


def test_inverted_waveform_is_a_closed_eye():
    t, v = synthetic(BITS)
    e = eye.eye_from_bits(t, -v, UI, T0, BITS)
    assert e.height_v == pytest.approx(-(A1 + A0 + 2 * H), abs=1e-12)
    assert e.height_v < 0 and e.width_ui == 0.0
    # at 0 V: 2 min(-(A1 + H), -(A0 + H))
    at0 = eye.eye_from_bits(t, -v, UI, T0, BITS, threshold=0.0)
    assert at0.height_v == pytest.approx(-2 * (max(A1, A0) + H), abs=1e-12)
    assert at0.width_ui == 0.0


@pytest.mark.parametrize("a1, a0, vth, height", [
    # 2 min(A1 - H - vth, vth + A0 - H): the ones' margin binds in one order, the zeros' in the other
    (0.13, 0.07, 0.01, 2 * min(0.13 - H - 0.01, 0.01 + 0.07 - H)),  # 0.06
    (0.07, 0.13, 0.01, 2 * min(0.07 - H - 0.01, 0.01 + 0.13 - H)),  # 0.02
    (0.13, 0.07, 0.03, 2 * (0.10 - H)),  # vth at the middle of the rails: the opening, 0.10
])
def test_height_at_a_threshold_closed_form_both_orders(a1, a0, vth, height):
    t, v = synthetic(BITS, a1=a1, a0=a0)
    e = eye.eye_from_bits(t, v, UI, T0, BITS, threshold=vth)
    assert e.height_v == pytest.approx(height, abs=1e-12)
    assert e.threshold_v == vth
    # The rail that binds is on its plateau at the best phase (the other, with margin to spare, may
    # not have settled yet: the best phase is the first of equal heights, as before).
    if a1 - H - vth <= vth + a0 - H:
        assert e.ones_min_v == pytest.approx(a1 - H, abs=1e-12)
    else:
        assert e.zeros_max_v == pytest.approx(-a0 + H, abs=1e-12)
    # the floating-threshold eye of the same waveform is the opening, whatever vth
    floating = eye.eye_from_bits(t, v, UI, T0, BITS)
    assert floating.height_v == pytest.approx(a1 + a0 - 2 * H, abs=1e-12)
    assert floating.opening_v == floating.height_v


@pytest.mark.parametrize("offset, height", [
    (0.0, 0.2),  # a clean eye gives its full height
    (+0.09, 0.02), (-0.09, 0.02),  # nearly shut at 0 V, from above and from below
    (+0.11, -0.02), (-0.11, -0.02),  # shut at 0 V: every 0 above it, or every 1 below it
])
def test_offset_eye_is_measured_at_the_threshold(offset, height):
    """A clean +-0.1 V NRZ shifted by an offset: height(0 V) = 0.2 - 2|offset| (module docstring)."""
    t, v = synthetic(BITS, h=0.0)
    e = eye.eye_from_bits(t, v + offset, UI, T0, BITS, threshold=0.0)
    assert e.height_v == pytest.approx(height, abs=1e-12)
    assert e.threshold_v == 0.0
    if height > 0:
        # best where the binding rail has settled: the zeros (fall TF) for a lifted eye, the ones
        # (rise TR) for a lowered one
        settled = TF if offset > 0 else TR
        assert e.width_ui > 0 and settled <= e.best_phase_s <= UI
    else:
        assert e.height_v <= 0 and e.width_ui == 0.0
    # a floating threshold follows the offset and would read the full 0.2 V: the old reading
    assert eye.eye_from_bits(t, v + offset, UI, T0, BITS).height_v == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("ones_min, zeros_max, vth, h", [
    (0.08, -0.02, 0.0, 0.04), (0.02, -0.08, 0.0, 0.04),  # unequal margins, both orders: the smaller
    (0.08, -0.02, 0.05, 0.06), (0.08, -0.02, -0.01, 0.02),
    (0.08, -0.02, None, 0.10),  # floating: the opening
    (0.08, -0.02, 0.09, -0.02), (0.08, -0.02, -0.03, -0.02),  # vth outside the rails: shut
])
def test_height_at_known_rails(ones_min, zeros_max, vth, h):
    assert eye.height_at(eye.Rails(ones_min, zeros_max), vth) == pytest.approx(h, abs=1e-15)


@pytest.mark.parametrize("offset", [-UI / 2, UI / 2])
def test_eye_found_across_the_ui_edge(offset):
    """t_first half a UI off: the open run crosses phase UI (offset < 0) or 0 (offset > 0), found whole."""
    t, v = synthetic(BITS)
    ref = eye.eye_from_bits(t, v, UI, T0, BITS)
    e = eye.eye_from_bits(t, v, UI, T0 + offset, BITS)
    assert e.height_v == pytest.approx(ref.height_v, abs=1e-12)
    assert e.width_ui == pytest.approx(ref.width_ui, abs=1e-9)
    assert e.left_s == pytest.approx(ref.left_s - offset, abs=1e-16)
    assert e.right_s == pytest.approx(ref.right_s - offset, abs=1e-16)
    if offset < 0:
        assert e.left_s < UI < e.right_s
    else:
        assert e.left_s < 0 < e.right_s


def test_one_flipped_bit_is_one_error_and_closes_the_known_bit_eye():
    sent = BITS
    wrong = sent.copy()
    wrong[50] ^= 1
    t, v = synthetic(wrong)
    clean = eye.eye_from_bits(*synthetic(sent), UI, T0, sent)
    samples = eye.sample_grid(t, v, UI, T0, sent.size, clean.best_phase_s)
    decided = eye.decide(samples, clean.threshold_v)
    assert eye.count_errors(sent, decided) == 1
    assert eye.count_errors(sent, sent) == 0
    assert eye.eye_from_bits(t, v, UI, T0, sent).height_v < 0


@pytest.mark.parametrize("delay", [0, 5, -3])
def test_align_finds_the_lag(delay):
    sent = prbs.prbs7(127)
    # The receiver's UI k carries sent[k - delay].
    rx_bits = np.roll(sent, delay)
    t, v = synthetic(rx_bits)
    samples = eye.sample_grid(t, v, UI, T0, rx_bits.size, UI / 2 + M)
    a = eye.align(sent, samples, max_lag=10)
    assert a.lag == delay
    assert a.agreement == 1.0
    assert a.runner_up < 0.7
    k = np.arange(a.rx_start, a.rx_start + a.overlap)
    assert np.array_equal(eye.decide(samples)[k], sent[k - a.lag])


def test_align_refuses_an_inverted_or_ambiguous_match():
    sent = prbs.prbs7(127)
    t, v = synthetic(sent)
    samples = eye.sample_grid(t, v, UI, T0, sent.size, UI / 2 + M)
    with pytest.raises(ValueError, match="no lag matches"):
        eye.align(sent, -samples, max_lag=10)
    alternating = np.tile([1, 0], 64).astype(np.uint8)
    with pytest.raises(ValueError, match="ambiguous"):
        eye.align(alternating, np.where(alternating == 1, 0.1, -0.1), max_lag=4)
    with pytest.raises(ValueError, match="fewer than"):
        eye.align(sent, samples, max_lag=120)


@pytest.mark.parametrize("delay, flip", [(3, None), (-2, 60), (0, 200)])
def test_receive_runs_the_chain(delay, flip):
    sent = prbs.prbs7(254)
    # The receiver's UI k carries sent[k - delay] (PRBS7 repeats every 127 bits), over three periods.
    rx_bits = np.roll(prbs.prbs7(3 * 127), delay)
    if flip is not None:
        rx_bits[flip] ^= 1
    t, v = synthetic(rx_bits)
    r = eye.receive(t, v, UI, T0, sent, max_lag=8)
    assert r.alignment.lag == delay
    assert r.errors == (0 if flip is None else 1)
    assert r.bits == r.alignment.overlap == 254 - max(0, -delay)
    # receive measures its eye at its own threshold (0 V): the reference is taken there too (with the
    # floating threshold of before, the width differs, 0.88 against 0.70 UI, as the slower fall
    # time moves the 0 V crossing of the zeros)
    ref = eye.eye_from_bits(t, v, UI, T0, rx_bits, threshold=0.0)
    if flip is None:
        assert r.eye.height_v == pytest.approx(ref.height_v, abs=1e-12)
        assert r.eye.width_ui == pytest.approx(ref.width_ui, abs=1e-9)
    else:
        assert r.eye.height_v < 0  # the sent bits do not fit the flipped one: closed with them
        # shut at 0 V: the decisions are at the alignment's trial phase, not at the phase of the
        # largest (negative) height, which lies on an edge and counted about 100 errors for one
        assert r.eye.width_ui == 0.0 and r.decision_phase_s != r.eye.best_phase_s
        assert 0.0 <= r.decision_phase_s < UI


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_receive_measures_the_eye_at_its_threshold(offset):
    """Rails +-(A - H) = +-0.05 V shifted by +-0.03 V: at 0 V, h = 2 (0.05 - 0.03) = 0.04 V, no error."""
    sent = prbs.prbs7(254)
    t, v = synthetic(prbs.prbs7(3 * 127))
    r = eye.receive(t, v + offset, UI, T0, sent, max_lag=8)
    assert r.eye.height_v == pytest.approx(2 * (A1 - H - abs(offset)), abs=1e-12)
    assert r.eye.threshold_v == 0.0 and r.errors == 0 and r.bits == 254
    assert r.decision_phase_s == r.eye.best_phase_s
    lifted = eye.receive(t, v + offset, UI, T0, sent, max_lag=8, threshold=offset)
    assert lifted.eye.height_v == pytest.approx(2 * (A1 - H), abs=1e-12)


def test_compare_counts_the_bits_compared():
    c = eye.compare([1, 0, 1, 1, 0], [1, 1, 1, 0, 0])
    assert (c.errors, c.bits) == (2, 5)
    assert eye.compare([1, 0] * 20, [1, 0] * 20) == eye.Compared(errors=0, bits=40)
    with pytest.raises(ValueError):
        eye.compare([1, 0, 1], [1, 0])  # unequal: nothing is compared
    with pytest.raises(ValueError):
        eye.compare([], [])


def test_receive_refuses_an_inverted_far_end():
    sent = prbs.prbs7(254)
    t, v = synthetic(sent)
    with pytest.raises(ValueError, match="no lag matches"):
        eye.receive(t, -v, UI, T0, sent, max_lag=8)


def test_resample_and_sample_grid_on_a_known_line():
    t = np.array([0.0, 1e-12, 5e-12, 10e-12])
    v = 2.0 + 3e10 * t  # a straight line: interpolation is exact
    r = eye.resample(t, v, 0.5e-12)
    assert r.t.size == 21 and r.t[-1] == pytest.approx(10e-12)
    assert np.allclose(r.v, 2.0 + 3e10 * r.t, rtol=0, atol=1e-12)
    s = eye.sample_grid(t, v, 2e-12, 1e-12, 4, 0.5e-12)
    assert np.allclose(s, 2.0 + 3e10 * (1.5e-12 + 2e-12 * np.arange(4)), rtol=0, atol=1e-12)


GOOD_T = np.linspace(0, 1e-9, 101)
GOOD_V = np.sin(GOOD_T * 1e10)


@pytest.mark.parametrize("t, v", [
    (GOOD_T, np.where(np.arange(101) == 7, np.nan, GOOD_V)),  # NaN
    (GOOD_T[:1], GOOD_V[:1]),  # a single point
    (GOOD_T, GOOD_V[:-1]),  # unequal lengths
    (GOOD_T[::-1], GOOD_V),  # time running back
    (np.where(np.arange(101) == 9, GOOD_T[8], GOOD_T), GOOD_V),  # a repeated time
    (None, GOOD_V),  # missing
    (GOOD_T, ["a"] * 101),  # not numbers
    (GOOD_T.reshape(1, -1), GOOD_V.reshape(1, -1)),  # not 1-D
])
def test_garbled_waveforms_fail_everywhere(t, v):
    bits = np.tile([1, 0], 10)
    calls = [
        lambda: eye.waveform(t, v),
        lambda: eye.resample(t, v, 1e-12),
        lambda: eye.sample_grid(t, v, UI, 0.0, 10, 0.0),
        lambda: eye.eye_from_bits(t, v, UI, 0.0, bits),
        lambda: eye.rails(t, v, UI, 0.0, bits, 0.0),
    ]
    for call in calls:
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("call", [
    lambda: eye.resample(GOOD_T, GOOD_V, 0.0),
    lambda: eye.resample(GOOD_T, GOOD_V, -1e-12),
    lambda: eye.resample(GOOD_T, GOOD_V, 2e-9),
    lambda: eye.resample(GOOD_T, GOOD_V, float("nan")),
    lambda: eye.resample(GOOD_T, GOOD_V, 1e-22),  # too many points
    lambda: eye.sample_grid(GOOD_T, GOOD_V, UI, 0.9e-9, 10, 0.0),  # past the end
    lambda: eye.sample_grid(GOOD_T, GOOD_V, UI, -1e-12, 3, 0.0),  # before the start
    lambda: eye.sample_grid(GOOD_T, GOOD_V, 0.0, 0.0, 3, 0.0),
    lambda: eye.sample_grid(GOOD_T, GOOD_V, UI, 0.0, 0, 0.0),
    lambda: eye.eye_from_bits(GOOD_T, GOOD_V, UI, 0.0, np.ones(10, dtype=int)),  # no zeros
    lambda: eye.eye_from_bits(GOOD_T, GOOD_V, UI, 0.0, [0, 1, 2, 1]),  # not bits
    lambda: eye.eye_from_bits(GOOD_T, GOOD_V, UI, 0.0, np.tile([1, 0], 20)),  # runs past the end
    lambda: eye.eye_from_bits(GOOD_T, GOOD_V, UI, 0.0, [1, 0], phases=1),
    lambda: eye.count_errors([1, 0, 1], [1, 0]),
    lambda: eye.count_errors([1, 0, 1], [1, 0, 3]),
    lambda: eye.count_errors([], []),
    lambda: eye.decide([0.1, float("nan")]),
    lambda: eye.align([1, 0] * 40, [0.1] * 80, max_lag=-1),
])
def test_bad_arguments_fail(call):
    with pytest.raises(ValueError):
        call()


def test_unknown_keyword_fails():
    with pytest.raises(TypeError):
        eye.eye_from_bits(GOOD_T, GOOD_V, UI, 0.0, [1, 0], phase=3)


# ---------------------------------------------------------------- an 80 ps UI (the 12.5 Gb/s mode)

HALF_UI = 80e-12


def test_closed_form_at_80_ps():
    """The same closed forms with UI = 80 ps: height 2(A - H) = 0.1 V as at 40 ps, the ends at
    (1 + H/A) m = 14.4 ps and UI + m = 89.6 ps, width 1 - (H/A) m / UI = 0.94 (0.88 at 40 ps: a factor
    of 2 in the UI is caught)."""
    t, v = synthetic(BITS, ui=HALF_UI)
    e = eye.eye_from_bits(t, v, HALF_UI, T0, BITS, phases=64)
    a = (A1 + A0) / 2
    assert e.height_v == pytest.approx(2 * (a - H), abs=1e-12)
    assert e.left_s == pytest.approx((1 + H / a) * M, abs=1e-16)
    assert e.right_s == pytest.approx(HALF_UI + M, abs=1e-16)
    assert e.width_ui == pytest.approx(1 - (H / a) * M / HALF_UI, abs=1e-9)
    assert e.width_ui == pytest.approx(0.94, abs=1e-9)
    assert max(TR, TF) <= e.best_phase_s <= HALF_UI
    # the 80 ps waveform read at 40 ps with the bits one a UI: the known-bit eye is closed; with each
    # bit on two 40 ps UIs (what the mode sends) it is open, the 0.1 V plateau with ISI only a bit back
    shut = eye.eye_from_bits(t, v, UI, T0, BITS, phases=64)
    assert shut.height_v < 0 and shut.width_ui == 0.0
    twice = eye.eye_from_bits(t, v, UI, T0, np.repeat(BITS, 2)[:200], phases=64)
    assert twice.height_v == pytest.approx(2 * (a - H), abs=1e-12)


@pytest.mark.parametrize("a1, a0", [(0.13, 0.07), (0.07, 0.13)])
def test_unequal_rails_both_orders_at_80_ps(a1, a0):
    t, v = synthetic(BITS, a1=a1, a0=a0, ui=HALF_UI)
    e = eye.eye_from_bits(t, v, HALF_UI, T0, BITS)
    assert e.height_v == pytest.approx(a1 + a0 - 2 * H, abs=1e-12)
    assert e.ones_min_v == pytest.approx(a1 - H, abs=1e-12)
    assert e.zeros_max_v == pytest.approx(-a0 + H, abs=1e-12)
    at0 = eye.eye_from_bits(t, v, HALF_UI, T0, BITS, threshold=0.0)
    assert at0.height_v == pytest.approx(2 * min(a1 - H, a0 - H), abs=1e-12)


@pytest.mark.parametrize("phase", [14.0e-12, 15.5e-12])
def test_swapped_edges_move_the_rails_at_80_ps(phase):
    t, v = synthetic(BITS, ui=HALF_UI)
    a = (A1 + A0) / 2
    r = eye.rails(t, v, HALF_UI, T0, BITS, phase)
    assert r.ones_min_v == pytest.approx(a * (2 * phase / TR - 1) - H, abs=1e-12)
    assert r.zeros_max_v == pytest.approx(-a * (2 * phase / TF - 1) + H, abs=1e-12)
    st, sv = synthetic(BITS, tr=TF, tf=TR, ui=HALF_UI)
    s = eye.rails(st, sv, HALF_UI, T0, BITS, phase)
    assert abs(s.ones_min_v - r.ones_min_v) > 0.01 and abs(s.zeros_max_v - r.zeros_max_v) > 0.01


@pytest.mark.parametrize("delay, flip", [(3, None), (-2, 60)])
def test_receive_at_80_ps(delay, flip):
    sent = prbs.prbs7(254)
    rx_bits = np.roll(prbs.prbs7(3 * 127), delay)
    if flip is not None:
        rx_bits[flip] ^= 1
    t, v = synthetic(rx_bits, ui=HALF_UI)
    r = eye.receive(t, v, HALF_UI, T0, sent, max_lag=8)
    assert r.alignment.lag == delay
    assert r.errors == (0 if flip is None else 1)
    if flip is None:
        # at its 0 V threshold (the slower fall moves the zeros' crossing): the reference at 0 V
        ref = eye.eye_from_bits(t, v, HALF_UI, T0, rx_bits, threshold=0.0)
        assert r.eye.width_ui == pytest.approx(ref.width_ui, abs=1e-9)
        assert r.eye.height_v == pytest.approx(ref.height_v, abs=1e-12)
        assert 0.0 <= r.decision_phase_s < HALF_UI
    with pytest.raises(ValueError, match="no lag matches"):
        eye.receive(t, -v, HALF_UI, T0, sent, max_lag=8)
