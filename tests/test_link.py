"""Known-answer tests of the lane's far-end check (bandboost.link)."""
import numpy as np
import pytest

from bandboost import link, prbs

UI = 40e-12
PATTERN = prbs.prbs7(127)


def nrz(bits, *, amp=0.1, t0=0.0, edge=8e-12, dt=0.5e-12, jitter=0.0, ui=UI):
    """A differential NRZ wave of +-amp with linear edges of `edge` (0 to 100 %) centred on t0 + k*ui,
    each edge moved by +jitter or -jitter in turn (a crossing spread of 2*jitter)."""
    UI = ui  # noqa: N806 (the bit's UI, 40 ps unless given)
    bits = np.asarray(bits)
    t = np.arange(0.0, t0 + (bits.size + 2) * UI, dt)
    level = np.where(bits == 1, amp, -amp)
    v = np.full(t.size, level[0], dtype=float)
    edges = 0
    for k in range(1, bits.size):
        if level[k] != level[k - 1]:
            edges += 1
            tc = t0 + k * UI + (jitter if edges % 2 else -jitter)
            ramp = np.clip((t - (tc - edge / 2)) / edge, 0.0, 1.0)
            v = np.where(t >= tc - edge / 2, level[k - 1] + (level[k] - level[k - 1]) * ramp, v)
    return t, v


def stream(shift, n):
    return PATTERN[(np.arange(n) + shift) % PATTERN.size]


def test_crossing_phase_found_and_wraps():
    # Crossings at k*UI + 7 ps: recovered to 0.1 ps (the interpolation of a linear edge is exact; the
    # tolerance covers the float sums). One at 39.5 ps tests the wrap: a plain mean would give ~20 ps.
    for phase in (7e-12, 39.5e-12):
        t, v = nrz(stream(3, 200), t0=phase)
        got = link.crossing_phase(t, v, UI, 0.0, t[-1])
        err = (got - phase + UI / 2) % UI - UI / 2
        assert abs(err) < 0.1e-12, (phase, got)


def test_crossing_phase_refuses_no_grid():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        link.crossing_phase(t, np.full(t.size, 0.1), UI, 0.0, t[-1])  # no crossing
    rng = np.random.default_rng(1)
    times = np.sort(rng.uniform(0, 4e-9, 400))  # crossings spread evenly over the UI
    v = np.sin(np.pi * np.searchsorted(times, t))
    with pytest.raises(ValueError):
        link.crossing_phase(t, np.where(np.searchsorted(times, t) % 2 == 0, 0.1, -0.1), UI, 0.0, t[-1])
    with pytest.raises(ValueError):
        link.crossing_phase(t, v[:-1], UI, 0.0, t[-1])  # garbled: lengths differ


def test_cyclic_lag_known_shift_and_refusals():
    window = stream(50, 48)
    assert link.cyclic_lag(PATTERN, window).shift == 50
    two_wrong = window.copy()
    two_wrong[[3, 30]] ^= 1
    found = link.cyclic_lag(PATTERN, two_wrong)
    assert found.shift == 50 and found.agreement == pytest.approx(46 / 48)
    with pytest.raises(ValueError):
        link.cyclic_lag(PATTERN, 1 - window)  # inverted: no shift agrees
    with pytest.raises(ValueError):
        link.cyclic_lag(PATTERN, window[:20])  # too short to place
    with pytest.raises(ValueError):
        link.cyclic_lag(PATTERN, np.full(48, 2))  # not bits


def lane_wave(shift, n, *, amp=0.1, flip=None, t0=3.1e-12, jitter=0.0, ui=UI):
    bits = stream(shift, n)
    if flip is not None:
        bits = bits.copy()
        bits[flip] ^= 1
    return nrz(bits, amp=amp, t0=t0, jitter=jitter, ui=ui)


def test_check_lane_clean_eye_and_energy():
    # +-0.1 V with 8 ps edges, no ISI, crossings spread by 2 x 4 ps: the opening is 0.2 V at mid-UI,
    # and the eye at 0 V is open but for the crossing spread: width 1 - 8/40 = 0.8 UI, to 0.01 UI
    # (the ends are interpolated between phases 1/64 UI apart on a linear opening).
    t, v = lane_wave(17, 340, jitter=4e-12)
    p = np.full(t.size, 0.025)  # 25 mW: 1 pJ a 40 ps bit
    r = link.check_lane(t, v, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)
    assert r.errors == 0 and r.bits == 254
    assert r.eye_height_v == pytest.approx(0.2, abs=0.005)
    assert r.eye_width_ui == pytest.approx(0.8, abs=0.01)
    assert r.energy_j_per_bit == pytest.approx(1e-12, rel=1e-3)
    assert r.crossing_phase_s == pytest.approx(3.1e-12, abs=0.1e-12)
    # half the amplitude: half the height (a factor of 2 is caught)
    t2, v2 = lane_wave(17, 340, amp=0.05, jitter=4e-12)
    r2 = link.check_lane(t2, v2, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)
    assert r2.eye_height_v == pytest.approx(0.1, abs=0.003)


def test_check_lane_counts_only_counted_bits():
    t_start = 0.5e-9
    first = int(np.ceil((t_start - 3.1e-12) / UI))  # index of the first UI the check uses
    # a bit flipped among the counted ones is one error
    t, v = lane_wave(17, 340, flip=first + 48 + 100)
    p = np.full(t.size, 0.025)
    r = link.check_lane(t, v, p, ui=UI, pattern=PATTERN, t_start=t_start, align_bits=48, counted_bits=254)
    assert r.errors == 1
    assert r.eye_height_v <= 0  # that bit sits on the zero rail: the inner eye is shut
    # a bit flipped among the alignment bits is not counted, and the lag is still found
    t, v = lane_wave(17, 340, flip=first + 10)
    r = link.check_lane(t, v, p, ui=UI, pattern=PATTERN, t_start=t_start, align_bits=48, counted_bits=254)
    assert r.errors == 0 and r.eye_height_v > 0.19


def test_check_lane_refuses_inverted_short_and_sign_error():
    t, v = lane_wave(17, 340)
    p = np.full(t.size, 0.025)
    with pytest.raises(ValueError):
        link.check_lane(t, -v, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)
    with pytest.raises(ValueError):
        link.check_lane(t, v, -p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)
    # too short for the alignment window, or for any counted UI after it
    for end, why in ((0.5e-9 + 30 * UI, "before the alignment"), (0.5e-9 + 49.5 * UI, "no counted UI")):
        keep = t <= end
        with pytest.raises(ValueError, match=why):
            link.check_lane(t[keep], v[keep], p[keep], ui=UI, pattern=PATTERN, t_start=0.5e-9,
                            align_bits=48, counted_bits=254)


def test_bits_are_the_decisions_compared_not_the_request():
    """More bits asked for than the waveform holds: bits counts those compared, never the request.

    The counted UIs start at t_counted; UI k needs the waveform to t_counted + (k + 2) UI (the eye's
    phases past the UI's end), so a waveform ending at t_end holds floor((t_end - t_counted)/UI) - 1.
    """
    t, v = lane_wave(17, 340)
    p = np.full(t.size, 0.025)
    args = dict(ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48)
    full = link.check_lane(t, v, p, counted_bits=254, **args)
    assert full.bits == 254
    # asking for 400 of a wave of 340 UIs: the ones it holds
    many = link.check_lane(t, v, p, counted_bits=400, **args)
    held = int(np.floor((t[-1] - many.t_counted_s) / UI)) - 1
    assert many.bits == held and 254 < many.bits < 400
    assert many.errors == 0 and many.energy_j_per_bit == pytest.approx(1e-12, rel=1e-3)
    # cut 100 UIs after the counted bits start: 99 compared, and one fewer for each UI cut off (the
    # cut lies one 0.5 ps grid step past the whole UI, so that the last point kept is not before it)
    for cut, bits in ((100, 99), (99, 98), (60, 59)):
        keep = t <= full.t_counted_s + cut * UI + 0.5e-12
        r = link.check_lane(t[keep], v[keep], p[keep], counted_bits=254, **args)
        assert r.bits == bits and r.errors == 0
        assert r.t_counted_s == pytest.approx(full.t_counted_s, abs=1e-18)
    # a flipped bit beyond the cut is not seen; one before it is
    first = int(np.ceil((0.5e-9 - 3.1e-12) / UI))
    t2, v2 = lane_wave(17, 340, flip=first + 48 + 80)
    keep = t2 <= full.t_counted_s + 60 * UI + 0.5e-12
    assert link.check_lane(t2[keep], v2[keep], p[keep], counted_bits=254, **args).errors == 0
    keep = t2 <= full.t_counted_s + 100 * UI + 0.5e-12
    assert link.check_lane(t2[keep], v2[keep], p[keep], counted_bits=254, **args).errors == 1


def test_counted_span():
    assert link.counted_span(10e-9, 0.0, UI, 254) == 249  # 250 UIs after t_counted: 249 fit
    assert link.counted_span(10e-9, 0.0, UI, 100) == 100  # no more than asked
    assert link.counted_span(UI, 0.0, UI, 10) == 0
    assert link.counted_span(0.0, 1e-9, UI, 10) == 0  # ends before: none


@pytest.mark.parametrize("offset, height", [(0.09, 0.02), (-0.09, 0.02), (0.0, 0.2)])
def test_lane_eye_height_is_taken_at_the_zero_threshold(offset, height):
    """+-0.1 V, no ISI, shifted by an offset: at 0 V, 2 min(0.1 + c, 0.1 - c) = 0.2 - 2|c| (V).

    The old reading ignored the threshold and gave 0.2 V for every offset. The plateau is sampled
    (64 phases, 8 ps edges in a 40 ps UI), so the figure is exact but for float sums.
    """
    t, v = lane_wave(17, 340)
    p = np.full(t.size, 0.025)
    r = link.check_lane(t, v + offset, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48,
                        counted_bits=254)
    assert r.errors == 0 and r.bits == 254
    assert r.eye_height_v == pytest.approx(height, abs=1e-9)


@pytest.mark.parametrize("offset", [0.11, -0.11])
def test_lane_shut_at_the_zero_threshold_is_refused(offset):
    # the wave never crosses 0 V: there is no UI grid to find (and no decision that differs), so no
    # eye is reported
    t, v = lane_wave(17, 340)
    p = np.full(t.size, 0.025)
    with pytest.raises(ValueError, match="zero crossings"):
        link.check_lane(t, v + offset, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48,
                        counted_bits=254)


def test_width_is_taken_at_the_zero_threshold():
    # Rising edges late and falling edges early by 4 ps (duty-cycle distortion): an eye whose
    # threshold may float stays open over the whole UI, but at 0 V it is 1 - 8/40 = 0.8 UI wide.
    from bandboost import eye
    bits = stream(5, 300)
    t, v = nrz(bits, t0=3.1e-12, jitter=4e-12)
    floating = eye.eye_from_bits(t, v, UI, 3.1e-12 + 10 * UI, bits[10:280])
    fixed = eye.eye_from_bits(t, v, UI, 3.1e-12 + 10 * UI, bits[10:280], threshold=0.0)
    assert floating.width_ui == pytest.approx(1.0, abs=1e-6)
    assert fixed.width_ui == pytest.approx(0.8, abs=0.01)
    # the duty-cycle distortion moves the edges, not the plateau: the height is the full 0.2 V either way
    assert floating.height_v == pytest.approx(0.2, abs=1e-9)
    assert fixed.height_v == pytest.approx(0.2, abs=1e-9)
    # the same eye lifted 0.15 V: every 0 lies above 0 V, so at 0 V it is shut, and its height there
    # is 2 min(0.25, -0.05) = -0.1 V (it read the floating 0.2 V before the height was taken at 0 V)
    lifted = eye.eye_from_bits(t, v + 0.15, UI, 3.1e-12 + 10 * UI, bits[10:280], threshold=0.0)
    assert lifted.width_ui == 0.0
    assert lifted.height_v == pytest.approx(-0.1, abs=1e-9)


# ---------------------------------------------------------------- the 12.5 Gb/s mode's 80 ps UI

HALF_UI = 80e-12


def test_check_lane_at_80_ps_known_answers():
    # +-0.1 V, 8 ps edges, crossings spread by 2 x 4 ps, one bit an 80 ps UI: at 0 V the eye is open
    # but for the spread, 1 - 8/80 = 0.9 UI (0.8 at 40 ps: a factor of 2 in the UI is caught); 25 mW
    # for an 80 ps bit is 2 pJ a bit (1 pJ at 40 ps)
    t, v = lane_wave(17, 340, jitter=4e-12, t0=6.2e-12, ui=HALF_UI)
    p = np.full(t.size, 0.025)
    r = link.check_lane(t, v, p, ui=HALF_UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)
    assert r.errors == 0 and r.bits == 254
    assert r.eye_height_v == pytest.approx(0.2, abs=0.005)
    assert r.eye_width_ui == pytest.approx(0.9, abs=0.01)
    assert r.energy_j_per_bit == pytest.approx(2e-12, rel=1e-3)
    assert r.crossing_phase_s == pytest.approx(6.2e-12, abs=0.1e-12)
    # the first counted UI starts on the 80 ps grid after the alignment's 48 UIs
    first = int(np.ceil((0.5e-9 - 6.2e-12) / HALF_UI))
    assert r.t_counted_s == pytest.approx(6.2e-12 + (first + 48) * HALF_UI, abs=0.2e-12)
    # the lag in 80 ps bits: the window's first bit is PATTERN[(first + 48 + lag) ...], shift 17
    assert (r.lag_bits - (first + 17)) % PATTERN.size == 0


def test_check_lane_at_the_wrong_ui_fails():
    # an 80 ps stream read at 40 ps (each bit read twice) and a 40 ps stream read at 80 ps (every
    # other bit): neither is PRBS7, and neither passes as a lane
    t, v = lane_wave(17, 340, ui=HALF_UI)
    p = np.full(t.size, 0.025)
    with pytest.raises(ValueError, match="match"):
        link.check_lane(t, v, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)
    # (at 80 ps the 40 ps crossings fall at both halves of the UI: no grid is found)
    t, v = lane_wave(17, 700)
    p = np.full(t.size, 0.025)
    with pytest.raises(ValueError, match="spread over the UI"):
        link.check_lane(t, v, p, ui=HALF_UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)


def test_check_lane_at_80_ps_counts_one_flipped_bit_and_a_sign_error():
    t_start = 0.5e-9
    first = int(np.ceil((t_start - 3.1e-12) / HALF_UI))
    t, v = lane_wave(17, 340, flip=first + 48 + 100, ui=HALF_UI)
    p = np.full(t.size, 0.025)
    r = link.check_lane(t, v, p, ui=HALF_UI, pattern=PATTERN, t_start=t_start, align_bits=48, counted_bits=254)
    assert r.errors == 1 and r.eye_height_v <= 0
    with pytest.raises(ValueError):
        link.check_lane(t, -v, p, ui=HALF_UI, pattern=PATTERN, t_start=t_start, align_bits=48, counted_bits=254)
    with pytest.raises(ValueError):
        link.check_lane(t, v, -p, ui=HALF_UI, pattern=PATTERN, t_start=t_start, align_bits=48, counted_bits=254)
    for bad in (0.0, -HALF_UI, float("nan")):
        with pytest.raises(ValueError):
            link.check_lane(t, v, p, ui=bad, pattern=PATTERN, t_start=t_start, align_bits=48, counted_bits=254)


@pytest.mark.parametrize("offset, height", [(0.03, 0.14), (-0.03, 0.14)])
def test_lane_at_80_ps_eye_height_at_zero_threshold_both_signs(offset, height):
    # 2 min(0.1 + c, 0.1 - c) = 0.2 - 2|c|, the same for either sign of the offset
    t, v = lane_wave(17, 340, ui=HALF_UI)
    p = np.full(t.size, 0.025)
    r = link.check_lane(t, v + offset, p, ui=HALF_UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48,
                        counted_bits=254)
    assert r.errors == 0 and r.eye_height_v == pytest.approx(height, abs=1e-9)
