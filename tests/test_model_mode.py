"""Known answers of the link model in the half-rate mode (bandboost.model (10)): the mode's far end at
an 80 ps bit, its statistical eye and its lane eye against the 25 Gb/s model on steps twice as fast
(time scaled by 2: a factor of 2 in the bit period fails), the two UI widths' offsets and the
crossings they put (a swapped width fails), the boost at 6.25 GHz over 781.25 MHz on single-pole and
overshooting steps (against |H| of their transfer), the choice in both orders, and the refusals."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bandboost import model, prbs  # noqa: E402
from test_model import DT, NO_PAD, UI, flat_loss_channel, step, through  # noqa: E402

T_MODE = 80e-12


def test_the_mode_s_bit_is_two_slots():
    assert model.MODE_BIT_S == pytest.approx(2 * UI) and model.MODE_NYQUIST_HZ == pytest.approx(6.25e9)
    assert model.BOOST_LF_HZ == pytest.approx(781.25e6)


def test_mode_far_end_keeps_the_edges_and_drops_the_after_edge_set():
    st = step(ramp_s=15e-12, overshoot=0.04)
    st = model.StepResponse(code=3, dt_s=st.dt_s, edge_s=st.edge_s, rise_v=st.rise_v, fall_v=st.fall_v,
                            v_low=st.v_low, v_high=st.v_high, rise_edge_v=st.rise_v - 0.01, fall_edge_v=st.fall_v + 0.01)
    fe = model.far_end(st, 100.0, channel=flat_loss_channel(), load=NO_PAD)
    fm = model.mode_far_end(fe)
    assert fe.has_edge_set and not fm.has_edge_set
    assert fm.ui_s == pytest.approx(80e-12) and fe.ui_s == pytest.approx(40e-12)
    assert np.array_equal(fm.rise_v, fe.rise_v) and fm.t_ref_s == fe.t_ref_s and fm.v_one == fe.v_one
    with pytest.raises(ValueError, match="40 ps slots"):
        model.mode_far_end(fm)  # applied twice: a 160 ps bit
    with pytest.raises(ValueError):
        model.mode_far_end("not a far end")


def _eye(st, half, rj, dj, channel=None):
    a = model.Assumptions(rj_s=rj, dj_s=dj)
    ch = flat_loss_channel() if channel is None else channel
    return model.choose_code({st.code: st}, 100.0, "tt", channel=ch, load=NO_PAD, assumptions=a, half=half)


def _through(dt):
    return model.channel_on_grid(through(), dt)


@pytest.mark.parametrize("ramp_s, overshoot", [(120e-12, 0.0), (60e-12, 0.06)])
def test_mode_stat_eye_is_the_25g_eye_of_a_step_twice_as_fast(ramp_s, overshoot):
    # Time scaled by 2: the mode's eye (80 ps bits) of a step of ramp R, overshoot time constant tau,
    # random and deterministic jitter rj and dj, on a 0.5 ps grid, is the 25 Gb/s eye (40 ps) of a step
    # of R / 2, tau / 2, rj / 2, dj / 2 on a 0.25 ps grid, through a through (1 THz): the same width in
    # UI and the same height. The 120 ps ramp spills into the next bit (ISI), so a 40 ps bit in the
    # mode, or the after-edge set, fails.
    slow = step(4, ramp_s=ramp_s, overshoot=overshoot, tau_s=40e-12, after_ui=30)
    fast = step(4, ramp_s=ramp_s / 2, overshoot=overshoot, tau_s=20e-12, after_ui=30, dt=DT / 2)
    for rj, dj in ((0.0, 0.0), (0.4e-12, 3e-12)):
        mode = _eye(slow, True, 2 * rj, 2 * dj, _through(DT))
        rate = _eye(fast, False, rj, dj, _through(DT / 2))
        assert mode.half and not rate.half
        assert mode.widths_ui[4] == pytest.approx(rate.widths_ui[4], abs=0.001)
        assert mode.heights_v[4] == pytest.approx(rate.heights_v[4], rel=0.003)
    # and not the 25 Gb/s eye of the same step: the mode's is the wider by far
    same = _eye(slow, False, 2 * rj, 2 * dj, _through(DT))
    assert mode.widths_ui[4] > same.widths_ui[4] + 0.1


def test_mode_stat_eye_of_a_fast_edge_opens_its_extra_40_ps():
    # No ISI (a 10 ps ramp): the mode's eye is open for the 25 Gb/s eye's time plus the 40 ps more of
    # its bit: w_mode 80 ps = w_25 40 ps + 40 ps, within the phase grid's step.
    st = step(2, ramp_s=10e-12)
    mode, rate = _eye(st, True, 0.4e-12, 2.5e-12), _eye(st, False, 0.4e-12, 2.5e-12)
    assert mode.widths_ui[2] * 80e-12 == pytest.approx(rate.widths_ui[2] * 40e-12 + 40e-12, abs=0.6e-12)
    assert mode.heights_v[2] == pytest.approx(rate.heights_v[2], rel=0.01)


@pytest.mark.parametrize("fast_code, slow_code", [(6, 3), (3, 6)])
def test_mode_choice_takes_the_wider_eye_in_both_orders(fast_code, slow_code):
    responses = {slow_code: step(slow_code, ramp_s=150e-12, after_ui=30), fast_code: step(fast_code, ramp_s=20e-12)}
    for order in (responses, dict(reversed(list(responses.items())))):
        choice = model.choose_code(order, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD, half=True)
        assert choice.code == fast_code and choice.half
        assert choice.widths_ui[fast_code] > choice.widths_ui[slow_code] + 0.03
        assert choice.assumptions.dj_s == pytest.approx(model.STATED_DJ_S["ss"])  # the corner's, as at 25 Gb/s


# ---- the two UI widths (10c) ------------------------------------------------------------------------

def test_mode_offsets_put_each_bit_at_its_ui_s_start():
    # W_0 = 90 ps (ck0's rise to ck180's), W_1 = 70 ps: mode UI 0 starts 5 ps early, UI 1 5 ps late
    # against the even 80 ps grid (their mean taken out); swapped widths swap the signs
    d = model.mode_offsets((90e-12, 70e-12), 4, 0)
    assert d == pytest.approx([-5e-12, 5e-12, -5e-12, 5e-12], abs=1e-18)
    assert model.mode_offsets((70e-12, 90e-12), 4, 0) == pytest.approx([5e-12, -5e-12, 5e-12, -5e-12], abs=1e-18)
    assert model.mode_offsets((90e-12, 70e-12), 3, 1) == pytest.approx([5e-12, -5e-12, 5e-12], abs=1e-18)


@pytest.mark.parametrize("widths, first", [((90e-12, 80e-12), 0), ((-10e-12, 170e-12), 0), ((float("nan"), 80e-12), 0),
                                           ((40e-12, 40e-12, 40e-12, 40e-12), 0), ((80e-12, 80e-12), 2),
                                           ((80e-12, 80e-12), True), ((40e-12, 40e-12), 0)])
def test_mode_offsets_refuse_garbled_widths(widths, first):
    with pytest.raises(ValueError):
        model.mode_offsets(widths, 4, first)
    with pytest.raises(ValueError):
        model.ModeWidths(widths, "garbled", first)


def test_mode_widths_from_the_lane_s_four_slots():
    lane = model.LaneWidths((50e-12, 40e-12, 38e-12, 32e-12), "the corrector's model", first_slot=2)
    mw = model.ModeWidths.from_lane(lane)
    assert mw.widths_s == pytest.approx((90e-12, 70e-12)) and mw.first_slot == 1
    assert "slots 0 + 1 and 2 + 3" in mw.source and "the corrector's model" in mw.source
    with pytest.raises(ValueError, match="not a mode boundary"):
        model.ModeWidths.from_lane(model.LaneWidths((50e-12, 40e-12, 38e-12, 32e-12), "x", first_slot=1))
    assert model.mode_widths(None) is None and model.mode_widths(mw) is mw
    with pytest.raises(ValueError):
        model.mode_widths((90e-12, 70e-12))


@pytest.mark.parametrize("w0, w1", [(90e-12, 70e-12), (70e-12, 90e-12)])
def test_the_widths_set_the_time_from_a_rise_to_the_next_fall(w0, w1):
    # 1010... at 80 ps bits, bit 0 (a 1) in mode UI 0: every rise starts UI 0 and every fall UI 1, so a
    # one lasts W_0 and a zero W_1 at the far end (a fast edge through the flat channel)
    fe = model.mode_far_end(model.far_end(step(ramp_s=10e-12), 100.0, channel=flat_loss_channel(), load=NO_PAD))
    bits = np.array([1, 0] * 20, dtype=np.int8)
    t, v = model.far_end_waveform(fe, bits, prev_bit=0, offsets_s=model.mode_offsets((w0, w1), bits.size, 0))
    flips = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    tc = t[flips] - v[flips] * (t[flips + 1] - t[flips]) / (v[flips + 1] - v[flips])
    rising = v[flips + 1] > v[flips]
    highs = [tc[k + 1] - tc[k] for k in range(4, tc.size - 1) if rising[k]]
    lows = [tc[k + 1] - tc[k] for k in range(4, tc.size - 1) if not rising[k]]
    assert np.mean(highs) == pytest.approx(w0, abs=0.3e-12) and np.mean(lows) == pytest.approx(w1, abs=0.3e-12)


# ---- the lane's eye in the mode (10d) ----------------------------------------------------------------

def test_mode_lane_eye_is_the_25g_lane_eye_of_a_step_twice_as_fast():
    # Time scaled by 2, with the lane's history (zeros, then PRBS7 from sent bit 0) and widths: the
    # mode's eye at 80 ps bits and widths (W_0, W_1) of a step of 80 ps ramp on a 0.5 ps grid is the
    # 25 Gb/s eye at 40 ps bits of a step of 40 ps ramp on a 0.25 ps grid with the four slot widths
    # (W_0, W_1, W_0, W_1) / 2, which put the same edges at half the times
    pattern = prbs.prbs7(127)
    slow = {5: step(5, ramp_s=80e-12, overshoot=0.05, tau_s=60e-12, after_ui=30)}
    fast = {5: step(5, ramp_s=40e-12, overshoot=0.05, tau_s=30e-12, after_ui=30, dt=DT / 2)}
    w0, w1 = 86e-12, 74e-12
    mode = model.mode_lane_sent_eye_height(slow, 100.0, 5, pattern, 40, 127, channel=_through(DT), load=NO_PAD,
                                           widths=model.ModeWidths((w0, w1), "test"))
    lw = model.LaneWidths((w0 / 2, w1 / 2, w0 / 2, w1 / 2), "test")
    rate = model.lane_sent_eye_height(fast, 100.0, 5, pattern, 40, 127, channel=_through(DT / 2), load=NO_PAD,
                                      widths=lw)
    assert mode == pytest.approx(rate, rel=0.002)
    # the lane's four slot widths give the mode's two (slots 0 + 1, 2 + 3): the same eye
    four = model.LaneWidths((w0 / 2 + 3e-12, w0 / 2 - 3e-12, w1 / 2 - 1e-12, w1 / 2 + 1e-12), "test")
    assert model.mode_lane_sent_eye_height(slow, 100.0, 5, pattern, 40, 127, channel=_through(DT), load=NO_PAD,
                                           widths=four) == pytest.approx(mode, abs=1e-9)
    # and the widths matter: the even grid's eye is the more open, and the 25 Gb/s eye of the same
    # step far less open
    even = model.mode_lane_sent_eye_height(slow, 100.0, 5, pattern, 40, 127, channel=_through(DT), load=NO_PAD)
    assert even > mode + 1e-3
    assert model.lane_sent_eye_height(slow, 100.0, 5, pattern, 40, 127, channel=_through(DT), load=NO_PAD) < mode - 0.02


@pytest.mark.parametrize("kwargs", [dict(first_index=-1), dict(first_index=1.5), dict(count=4), dict(code=3),
                                    dict(pattern=[0, 1, 2, 1]), dict(pattern=[1] * 20)])
def test_mode_lane_eye_refuses_garbled_input(kwargs):
    args = dict(responses={5: step(5, ramp_s=20e-12)}, zdd=100.0, code=5, pattern=prbs.prbs7(127), first_index=3,
                count=20)
    args |= kwargs
    with pytest.raises(ValueError):
        model.mode_lane_sent_eye_height(args["responses"], args["zdd"], args["code"], args["pattern"],
                                        args["first_index"], args["count"], channel=flat_loss_channel(), load=NO_PAD)


# ---- the boost at 6.25 GHz over 781.25 MHz (10e) --------------------------------------------------------

def pole_step(tau_s, k=0.0, tau_k_s=None, code=0, swing=0.3, dt=DT, lead_ui=4, after_ui=15):
    """A pad step D (1 - exp(-t / tau)) plus an overshoot k D exp(-t / tau_k) (tau_k = tau when None) from
    the boundary: H(s) = 1 / (1 + s tau) + k s tau_k / (1 + s tau_k) for the transitions."""
    n = int(round((lead_ui + after_ui) * UI / dt)) + 1
    edge = lead_ui * UI
    t = np.arange(n) * dt - edge
    tk = tau_s if tau_k_s is None else tau_k_s
    shape = np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau_s) + k * np.exp(-np.clip(t, 0, None) / tk), 0.0)
    lo, hi = -swing / 2, swing / 2
    return model.StepResponse(code=code, dt_s=dt, edge_s=edge, rise_v=lo + swing * shape, fall_v=hi - swing * shape,
                              v_low=lo, v_high=hi)


def h_db(f, tau_s, k=0.0, tau_k_s=None):
    s = 2j * np.pi * f
    tk = tau_s if tau_k_s is None else tau_k_s
    return 20 * np.log10(abs(1 / (1 + s * tau_s) + k * s * tk / (1 + s * tk)))


@pytest.mark.parametrize("tau_s, k, tau_k_s", [(20e-12, 0.0, None), (8e-12, 0.4, 40e-12), (12e-12, 0.6, 30e-12)])
def test_mode_boost_is_the_transfer_s_gain_at_6_25_ghz_over_781_mhz(tau_s, k, tau_k_s):
    # The fundamental of a square wave through H is |H(f)| times the square's: the boost is
    # 20 log10 |H(6.25 GHz)| - 20 log10 |H(781.25 MHz)|. A single pole of 20 ps reads -2.05 dB at
    # 6.25 GHz and -5.36 dB at 12.5 GHz (a factor 2 in the period fails); an overshoot reads above 0
    # (a swapped ratio fails).
    st = pole_step(tau_s, k, tau_k_s)
    want = h_db(6.25e9, tau_s, k, tau_k_s) - h_db(781.25e6, tau_s, k, tau_k_s)
    assert model.mode_boost_db(st) == pytest.approx(want, abs=0.02)
    want_hf = h_db(12.5e9, tau_s, k, tau_k_s) - h_db(781.25e6, tau_s, k, tau_k_s)
    assert model.superposed_boost_db(st, (1, 0)) == pytest.approx(want_hf, abs=0.03)
    assert abs(want - want_hf) > 0.5
    if k == 0:
        assert want == pytest.approx(-2.05, abs=0.01) and want_hf == pytest.approx(-5.36, abs=0.01)
    else:
        assert want > 0.5


def test_mode_boost_takes_the_after_run_set_and_1010_the_after_edge_set():
    # 1100 at 40 ps slots: every edge follows a slot with no transition (the after-run set); 1010: every
    # edge follows one (the after-edge set); 16 ones and 16 zeros: after a run. After-run steps of a
    # 10 ps pole and after-edge steps of a 20 ps pole: 1100 reads the 10 ps pole's boost, 1010 the 20 ps
    # pole's gain at 12.5 GHz over the 10 ps pole's at 781.25 MHz.
    run, edge = pole_step(10e-12), pole_step(20e-12)
    both = model.StepResponse(code=0, dt_s=run.dt_s, edge_s=run.edge_s, rise_v=run.rise_v, fall_v=run.fall_v,
                              v_low=run.v_low, v_high=run.v_high, rise_edge_v=edge.rise_v, fall_edge_v=edge.fall_v)
    assert model.mode_boost_db(both) == pytest.approx(h_db(6.25e9, 10e-12) - h_db(781.25e6, 10e-12), abs=0.02)
    assert model.superposed_boost_db(both, (1, 0)) == pytest.approx(h_db(12.5e9, 20e-12) - h_db(781.25e6, 10e-12),
                                                                    abs=0.03)


@pytest.mark.parametrize("unit", [(1, 1, 1, 0), (1, 1, 0, 0, 1, 1), (1, 2, 0, 0), ()])
def test_superposed_boost_refuses_a_pattern_it_does_not_read(unit):
    with pytest.raises(ValueError):
        model.superposed_boost_db(pole_step(20e-12), unit)


def test_mode_boost_refuses_a_garbled_step():
    st = pole_step(20e-12)
    bad = model.StepResponse(code=0, dt_s=st.dt_s, edge_s=st.edge_s, rise_v=st.fall_v, fall_v=st.rise_v,
                             v_low=st.v_low, v_high=st.v_high)  # swapped edges
    with pytest.raises(ValueError):
        model.mode_boost_db(bad)
