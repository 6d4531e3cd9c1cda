"""Known-answer tests of the lane's far-end check (bandboost.link)."""
import numpy as np
import pytest

from bandboost import link, prbs

UI = 40e-12
PATTERN = prbs.prbs7(127)


def nrz(bits, *, amp=0.1, t0=0.0, edge=8e-12, dt=0.5e-12, jitter=0.0):
    """A differential NRZ wave of +-amp with linear edges of `edge` (0 to 100 %) centred on t0 + k*UI,
    each edge moved by +jitter or -jitter in turn (a crossing spread of 2*jitter)."""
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


def lane_wave(shift, n, *, amp=0.1, flip=None, t0=3.1e-12, jitter=0.0):
    bits = stream(shift, n)
    if flip is not None:
        bits = bits.copy()
        bits[flip] ^= 1
    return nrz(bits, amp=amp, t0=t0, jitter=jitter)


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
        link.check_lane(t, v, p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=400)
    with pytest.raises(ValueError):
        link.check_lane(t, v, -p, ui=UI, pattern=PATTERN, t_start=0.5e-9, align_bits=48, counted_bits=254)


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
    # the same eye lifted 0.15 V: every 0 lies above 0 V, so at 0 V it is shut
    lifted = eye.eye_from_bits(t, v + 0.15, UI, 3.1e-12 + 10 * UI, bits[10:280], threshold=0.0)
    assert lifted.width_ui == 0.0
