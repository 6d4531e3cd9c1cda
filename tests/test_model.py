"""Known answers of the link model (bandboost.model): the driver's Thevenin source into a single-pole
far end, the project channel's DC gain, a scikit-rf line of known loss through Touchstone and back,
the choice of code in both orders and on a tie, the eye on given bits, the long run's error count,
and the refusals of the step responses, the input file and the command line."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.special import ndtr

from bandboost import eye, model, prbs, stateye

ROOT = Path(__file__).resolve().parent.parent
UI = 40e-12
DT = 0.5e-12


def step(code=0, swing=0.3, ramp_s=0.0, overshoot=0.0, tau_s=20e-12, fall_scale=1.0, dt=DT, lead_ui=4, after_ui=16):
    """A pad step: -swing/2 to +swing/2 (and back) with a linear ramp of ramp_s centred on the edge
    (a jump at the edge when 0: half-way at its sample), plus an overshoot a exp(-t / tau) after it (the fall's times
    fall_scale: a booster that differs between its edges)."""
    n = int(round((lead_ui + after_ui) * UI / dt)) + 1
    edge = lead_ui * UI
    t = np.arange(n) * dt - edge
    if ramp_s > 0:
        base = np.clip(t / ramp_s + 0.5, 0.0, 1.0)
    else:
        base = np.where(np.abs(t) < dt / 2, 0.5, (t > 0).astype(float))  # half-way at the edge sample
    boost = overshoot * np.exp(-np.clip(t, 0, None) / tau_s) * (t > 0)
    lo, hi = -swing / 2, swing / 2
    return model.StepResponse(code=code, dt_s=dt, edge_s=edge, rise_v=lo + swing * base + boost,
                              fall_v=hi - swing * base - fall_scale * boost, v_low=lo, v_high=hi)


def through(f_max=1e12, step_hz=62.5e6):
    """A differential through (Sdd21 = 1, no reflection), 100 ohm, DC to f_max."""
    f = skrf.Frequency.from_f(step_hz * np.arange(0, int(f_max / step_hz) + 1), unit="hz")
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    return skrf.Network(frequency=f, s=s, z0=100.0, name="through")


def lossy_line_4port(loss_db=6.0, delay_s=200e-12, f_max=50e9, f_step=50e6):
    """Two uncoupled 50 ohm lines (p and n) of frequency-flat loss_db and delay, as a 4-port in_p, in_n,
    out_p, out_n: a scikit-rf line of known loss (DefinedGammaZ0)."""
    freq = skrf.Frequency.from_f(f_step * np.arange(1, int(f_max / f_step) + 1), unit="hz")
    length = 0.03  # m
    alpha = loss_db / 8.685889638 / length  # Np/m
    beta = 2 * np.pi * freq.f * delay_s / length
    line = skrf.media.DefinedGammaZ0(frequency=freq, z0_port=50.0, z0=50.0, gamma=alpha + 1j * beta).line(length, "m")
    s4 = np.zeros((len(freq), 4, 4), dtype=complex)
    for side in (0, 1):
        i, o = side, side + 2
        s4[:, i, i], s4[:, i, o], s4[:, o, i], s4[:, o, o] = line.s[:, 0, 0], line.s[:, 0, 1], line.s[:, 1, 0], line.s[:, 1, 1]
    return skrf.Network(frequency=freq, s=s4, z0=50.0, name="line")


NO_PAD = model.FarEndLoad(r_side_ohm=50.0, c_side_f=0.0)


# ---- the driver as a Thevenin source, the far end as a single pole --------------------------------

@pytest.mark.parametrize("zdd", [100.0, 50.0])
def test_single_pole_far_end_through_a_through(zdd):
    # A jump at the pad into the 100 ohm bench: V_oc = V_pad (100 + Zdd) / 100 behind Zdd. Through a
    # through into 50 ohm and 200 fF a side (100 ohm || 100 fF differential) the far end is
    # V_far = V_oc 100 / (100 + Zdd) / (1 + j w tau), tau = (Zdd || 100) 100 fF: a single pole of DC
    # gain 1, so r(t) = D (1 - exp(-t / tau)): tau 5.0 ps with Zdd = 100, 3.33 ps with 50. A factor 2
    # in the capacitance or a dropped (100 + Zdd) / 100 fails by far more than the 1 % allowed
    # (the 0.8 to 1 THz taper of the grid).
    fe = model.far_end(step(), zdd, channel=through())
    tau = (zdd * 100 / (zdd + 100)) * 100e-15
    d = fe.v_one - fe.v_zero
    assert d == pytest.approx(0.3, rel=1e-6)
    for t in (tau, 2 * tau, 4 * tau):
        r, f = model.edge_at(fe, np.array([t]))
        assert r[0] == pytest.approx(d * (1 - np.exp(-t / tau)), abs=0.01 * d)
        assert f[0] == pytest.approx(-d * (1 - np.exp(-t / tau)), abs=0.01 * d)
    assert fe.t_ref_s == pytest.approx(tau * np.log(2), abs=0.3e-12)


def test_project_channel_dc_gain_and_delay():
    # DC: the lines' 10 ohm/m over 0.15 m, 1.5 ohm a side, in series between the 100 ohm source and
    # the 100 ohm load: gain 2 x 100 / 203 = 0.98522. The far-end UI starts after the channel's
    # 1.03 ns and the far-end pole.
    fe = model.far_end(step(ramp_s=15e-12), 100.0)
    assert (fe.v_one - fe.v_zero) / 0.3 == pytest.approx(200 / 203, rel=2e-4)
    assert 1.03e-9 < fe.t_ref_s < 1.12e-9


def test_closure_keeps_a_long_run_from_drifting():
    # Every rise settles at D and every fall at -D (6), so a long alternating pattern stays centred.
    st = step(ramp_s=15e-12, overshoot=0.05)
    st = model.StepResponse(code=0, dt_s=st.dt_s, edge_s=st.edge_s, rise_v=st.rise_v + 0.004, fall_v=st.fall_v,
                            v_low=st.v_low, v_high=st.v_high)  # the record ends 4 mV off its level
    fe = model.far_end(st, 100.0, channel=through(), load=NO_PAD)
    assert fe.rise_v[-1] == pytest.approx(0.3, abs=1e-6)
    bits = np.tile([1, 1, 1, 1, 0, 0, 0, 0], 200)
    t, v = model.far_end_waveform(fe, bits)
    assert v[-1] == pytest.approx(fe.v_zero, abs=1e-6)


# ---- Touchstone -------------------------------------------------------------------------------------

def test_line_of_known_loss_through_touchstone_and_back(tmp_path):
    # A 6 dB line written as a 4-port Touchstone file and read back: SDD21 is -6 dB at 12.5 GHz, and
    # through the model (matched ends, no pads) the far-end swing is 10^(-6/20) of the pad's.
    net = lossy_line_4port()
    path = tmp_path / "line.s4p"
    net.write_touchstone(str(path.with_suffix("")))
    back = model.read_touchstone(path)
    sdd = model.sdd_of(back)
    k = int(np.argmin(np.abs(sdd.f - 12.5e9)))
    assert 20 * np.log10(abs(sdd.s[k, 1, 0])) == pytest.approx(-6.0, abs=0.01)
    fe = model.far_end(step(ramp_s=15e-12), 100.0, channel=back, load=NO_PAD)
    assert (fe.v_one - fe.v_zero) / 0.3 == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    assert fe.t_ref_s == pytest.approx(200e-12, abs=1e-12)
    r, _ = model.edge_at(fe, np.array([fe.t_ref_s + 3 * UI]))
    assert r[0] == pytest.approx(0.3 * 10 ** (-6 / 20), rel=0.01)


def test_ports_are_taken_in_the_order_given(tmp_path):
    # The same line written with its ports in the order in_p, out_p, in_n, out_n: read with
    # --ports 1,3,2,4 it is the same channel; read as 1,2,3,4 its SDD21 is no through at all.
    net = lossy_line_4port()
    order = [0, 2, 1, 3]  # file port k holds the network's port order[k]
    s = net.s[:, order][:, :, order]
    shuffled = skrf.Network(frequency=net.frequency, s=s, z0=50.0)
    path = tmp_path / "shuffled.s4p"
    shuffled.write_touchstone(str(path.with_suffix("")))
    right = model.sdd_of(model.read_touchstone(path, model.parse_ports("1,3,2,4")))
    wrong = model.sdd_of(model.read_touchstone(path, model.parse_ports("1,2,3,4")))
    k = int(np.argmin(np.abs(right.f - 12.5e9)))
    assert 20 * np.log10(abs(right.s[k, 1, 0])) == pytest.approx(-6.0, abs=0.01)
    assert abs(wrong.s[k, 1, 0]) < 0.01


# ---- the choice ------------------------------------------------------------------------------------


def _climbing(widths, bers=None):
    """evaluate for model.climb over a fixed table of widths (and BER floors: 1e-15, the numerics'
    floor, where the eye is open and 0.1 where it is closed, unless given), recording each round's codes."""
    rounds = []
    if bers is None:
        bers = [1e-15 if w > 0 else 0.1 for w in widths]

    def evaluate(codes):
        rounds.append(list(codes))
        return {c: (widths[c], bers[c]) for c in codes}
    return evaluate, rounds


def _exhaustive(widths, bers=None):
    evaluate, _ = _climbing(widths, bers)
    got = evaluate(list(range(8)))
    return model.choose({c: v[0] for c, v in got.items()}, {c: v[1] for c, v in got.items()})


# the blocks stage's widths at ss, tt and ff (CI run of 7a2142b, model on transistor responses)
SS = [0, 0, 0, 0.0241, 0.4548, 0.6508, 0.6815, 0.5988]
TT = [0, 0, 0, 0.4145, 0.6098, 0.7144, 0.6715, 0.5959]
# every eye closed (a channel too lossy for the boost): the BER floors fall to code 7, as on the
# ladder scaled to 24 dB (code 7 at 6.8e-5, code 0 at 0.34)
CLOSED_BERS = [0.34, 0.2, 0.08, 0.02, 4e-3, 8e-4, 2e-4, 6.8e-5]


@pytest.mark.parametrize("table, bers", [(SS, None), (TT, None), (SS[::-1], None), (TT[::-1], None),
                                         ([0.1 * k for k in range(8)], None), ([round(0.7 - 0.1 * k, 6) for k in range(8)], None),
                                         ([0.0] * 8, CLOSED_BERS), ([0.0] * 8, CLOSED_BERS[::-1]),
                                         ([0.0] * 8, [0.3, 0.2, 0.1, 0.01, 1e-3, 0.02, 0.1, 0.2]),
                                         ([0, 0.5, 0.5, 0.5, 0.5, 0.5, 0.2, 0], None)])
def test_climb_finds_the_exhaustive_choice_on_one_peak(table, bers):
    evaluate, rounds = _climbing(table, bers)
    code, known = model.climb(evaluate)
    assert code == _exhaustive(table, bers)
    assert all(known[c][0] == table[c] for c in known)
    assert rounds[0] == sorted(model.CLIMB_START)


def test_climb_asks_only_what_it_needs():
    evaluate, rounds = _climbing(TT)   # peak at 5: one round more, for 4
    assert model.climb(evaluate, start=(5, 6)) == (5, {4: (TT[4], 1e-15), 5: (TT[5], 1e-15), 6: (TT[6], 1e-15)})
    assert rounds == [[5, 6], [4]]
    evaluate, rounds = _climbing(SS)   # peak at 6: one round more, for 7
    assert model.climb(evaluate, start=(5, 6))[0] == 6 and rounds == [[5, 6], [7]]
    evaluate, rounds = _climbing([0.1 * k for k in range(8)][::-1])   # falling: walks down to 0
    assert model.climb(evaluate, start=(5, 6))[0] == 0 and rounds == [[5, 6], [4], [3], [2], [1], [0]]
    evaluate, rounds = _climbing([0.1 * k for k in range(8)])   # rising: walks up to 7
    assert model.climb(evaluate, start=(5, 6))[0] == 7 and rounds == [[5, 6], [7]]


def test_climb_from_its_own_start():
    # the default start (6, 7): a peak at 7 needs no round more (6 is known, 8 is no code); a peak at 6
    # one round more, for 5; a peak at 5 two, for 5 then 4
    assert model.CLIMB_START == (6, 7)
    evaluate, rounds = _climbing(SS[:7] + [0.7])   # peak at 7
    assert model.climb(evaluate)[0] == 7 and rounds == [[6, 7]]
    evaluate, rounds = _climbing(SS)               # peak at 6
    assert model.climb(evaluate)[0] == 6 and rounds == [[6, 7], [5]]
    evaluate, rounds = _climbing(TT)               # peak at 5
    assert model.climb(evaluate)[0] == 5 and rounds == [[6, 7], [5], [4]]


def test_climb_with_every_eye_closed_climbs_the_ber_floor():
    # Every width 0: the climb goes where the BER floor falls, and ends at the lowest one, code 7
    # (not code 0, the lowest code of equal widths, which (5) alone would give); in the other order,
    # it walks down to code 0.
    evaluate, rounds = _climbing([0.0] * 8, CLOSED_BERS)
    code, known = model.climb(evaluate, start=(5, 6))
    assert code == 7 and rounds == [[5, 6], [7]] and known[7] == (0.0, 6.8e-5)
    evaluate, rounds = _climbing([0.0] * 8, CLOSED_BERS[::-1])
    assert model.climb(evaluate, start=(5, 6))[0] == 0 and rounds == [[5, 6], [4], [3], [2], [1], [0]]
    # an open eye beside closed ones outranks them all, however low their floors
    evaluate, rounds = _climbing([0, 0, 0, 0, 0, 0, 0.01, 0], [0.3, 0.2, 0.1, 0.05, 0.01, 1e-11, 1e-15, 1e-3])
    assert model.climb(evaluate, start=(5, 6))[0] == 6


def test_choose_takes_the_lowest_ber_only_when_every_eye_is_closed():
    # in both orders, and the lower code on a tie
    assert model.choose({2: 0.0, 5: 0.0}, {2: 1e-3, 5: 1e-5}) == 5
    assert model.choose({2: 0.0, 5: 0.0}, {2: 1e-5, 5: 1e-3}) == 2
    assert model.choose({2: 0.0, 5: 0.0}, {2: 1e-5, 5: 1e-5}) == 2
    assert model.choose({2: 0.1, 5: 0.0}, {2: 1e-12, 5: 1e-30}) == 2   # an open eye first
    assert model.choose({2: 0.3, 5: 0.4}, {2: 1e-16, 5: 1e-13}) == 5   # open: by width alone
    for widths, bers in (({}, {}), ({1: 0.0}, {2: 0.1}), ({1: float("nan")}, {1: 0.1}), ({1: 0.0}, {1: 1.5}),
                         ({1: -0.1}, {1: 0.1})):
        with pytest.raises(ValueError):
            model.choose(widths, bers)


def test_climb_misses_a_second_peak_as_stated():
    table = [0.9, 0.1, 0.1, 0.2, 0.3, 0.5, 0.3, 0.2]   # a higher peak at 0 beyond a dip
    evaluate, _ = _climbing(table)
    assert model.climb(evaluate)[0] == 5 and _exhaustive(table) == 0


def test_climb_refuses_bad_input():
    evaluate, _ = _climbing(TT)
    with pytest.raises(ValueError):
        model.climb(evaluate, start=())
    with pytest.raises(ValueError):
        model.climb(evaluate, start=(8,))
    with pytest.raises(ValueError, match="no width"):
        model.climb(lambda codes: {})
    with pytest.raises(ValueError, match="not finite"):
        model.climb(lambda codes: {c: (float("nan"), 0.1) for c in codes})
    with pytest.raises(ValueError, match="pair"):
        model.climb(lambda codes: {c: 0.5 for c in codes})
    with pytest.raises(ValueError, match="probability"):
        model.climb(lambda codes: {c: (0.0, 2.0) for c in codes})


def flat_loss_channel(dt=DT, loss_db=10.0):
    return model.channel_on_grid(lossy_line_4port(loss_db=loss_db, delay_s=100e-12), dt)


@pytest.mark.parametrize("fast_code, slow_code", [(5, 2), (2, 5)])
def test_choose_code_takes_the_wider_eye_in_both_orders(fast_code, slow_code):
    # A fast edge against one so slow that it spills into the next UI: the fast one's eye is wider,
    # whichever code carries it.
    ch = flat_loss_channel()
    responses = {fast_code: step(fast_code, ramp_s=10e-12), slow_code: step(slow_code, ramp_s=70e-12)}
    choice = model.choose_code(responses, 100.0, "tt", channel=ch, load=NO_PAD)
    assert choice.code == fast_code
    assert choice.widths_ui[fast_code] > choice.widths_ui[slow_code] + 0.03
    assert set(choice.heights_v) == {fast_code, slow_code}


def test_choose_code_tie_goes_to_the_lower_code():
    ch = flat_loss_channel()
    responses = {6: step(6, ramp_s=10e-12), 3: step(3, ramp_s=10e-12)}
    choice = model.choose_code(responses, 100.0, "tt", channel=ch, load=NO_PAD)
    assert choice.widths_ui[6] == choice.widths_ui[3]
    assert choice.code == 3


@pytest.mark.parametrize("wide_code, narrow_code", [(1, 4), (4, 1)])
def test_choose_code_on_a_channel_too_lossy_for_the_boost(wide_code, narrow_code):
    # 40 dB of flat loss: the far end is +-1.5 mV (0.3 V pad swing) or +-1.0 mV (0.2 V) against
    # 0.5 mV of noise: every eye is closed at 1e-12, and the BER floor is Q(A / sigma), Q(3) = 1.3e-3
    # and Q(2) = 2.3e-2, within the test line's +-5 % ringing (its 50 GHz band edge: Q of A x 1.05
    # and x 0.95 bracket it). The choice is the code of the lower floor, whichever code has it, said
    # in one line; code 0's rule (the lower code of equal widths) would pick the other in one order.
    from scipy.special import ndtr

    responses = {wide_code: step(wide_code, ramp_s=10e-12), narrow_code: step(narrow_code, ramp_s=10e-12, swing=0.2)}
    choice = model.choose_code(responses, 100.0, "tt", channel=flat_loss_channel(loss_db=40.0), load=NO_PAD)
    assert choice.closed and choice.open_codes == {1: False, 4: False}
    assert choice.code == wide_code
    for code, a in ((wide_code, 1.5e-3), (narrow_code, 1.0e-3)):
        assert choice.widths_ui[code] == 0 and choice.heights_v[code] < 0
        assert ndtr(-1.05 * a / 0.5e-3) < choice.min_ber[code] < ndtr(-0.95 * a / 0.5e-3)
    line = choice.closed_line()
    assert line.startswith("closed eyes: no boost code of 1, 4 opens the eye at an estimated BER of 1e-12")
    assert f"code {wide_code} is chosen, the one of the lowest estimated BER" in line and "\n" not in line
    # an eye that opens: no such line
    open_choice = model.choose_code(responses, 100.0, "tt", channel=flat_loss_channel(), load=NO_PAD)
    assert not open_choice.closed and open_choice.closed_line() is None


def test_choose_code_uses_the_corner_s_stated_deterministic_jitter():
    # The stated figure of each corner (model.STATED_DJ_S) unless the assumptions are given; an
    # unknown corner with no assumptions fails. A clean 10 ps edge through 10 dB: the widths differ
    # by the DJs' difference, 3.59 - 2.52 = 1.07 ps (0.027 UI); against no DJ (at ss's 3.59 ps, many times
    # the random jitter), by DJ less
    # 2 (q(2e-12) - q(4e-12)) rj = 0.08 ps (with the Diracs each end's tail is at 4e-12, not 2e-12,
    # stateye (5b)); to 0.002 UI (0.08 ps: the edge's slope against the noise, the line's ringing).
    responses = {3: step(3, ramp_s=10e-12)}
    ch = flat_loss_channel()
    tt = model.choose_code(responses, 100.0, "tt", channel=ch, load=NO_PAD)
    ss = model.choose_code(responses, 100.0, "ss", channel=ch, load=NO_PAD)
    assert tt.assumptions.dj_s == model.STATED_DJ_S["tt"] == 2.52e-12
    assert ss.assumptions.dj_s == model.STATED_DJ_S["ss"] == 3.59e-12 and model.STATED_DJ_S["ff"] == 3.04e-12
    assert tt.widths_ui[3] - ss.widths_ui[3] == pytest.approx(1.07e-12 / UI, abs=0.002)
    none = model.choose_code(responses, 100.0, "ss", channel=ch, load=NO_PAD, assumptions=model.Assumptions())
    from scipy.special import ndtri

    # the dual-Dirac's known answer at 3.24 ps given (the check of the width's law, apart from the
    # stated figure)
    given = model.choose_code(responses, 100.0, "ss", channel=ch, load=NO_PAD,
                              assumptions=model.Assumptions(dj_s=3.24e-12, dj_source="a test's"))
    assert none.widths_ui[3] - given.widths_ui[3] == pytest.approx(
        (3.24e-12 - 2 * (ndtri(4e-12) - ndtri(2e-12)) * 0.4e-12) / UI, abs=0.002)
    with pytest.raises(ValueError, match="no stated deterministic jitter"):
        model.choose_code(responses, 100.0, "nokit", channel=ch, load=NO_PAD)


@pytest.mark.parametrize("change", [dict(dj_s=-1e-12), dict(dj_s=float("nan")), dict(dj_s=float("inf")),
                                    dict(rj_s=-0.1e-12), dict(noise_v=0.0), dict(target_ber=0.6)])
def test_assumptions_refuse_what_they_cannot_be(change):
    with pytest.raises(ValueError):
        model.Assumptions(**change)
    with pytest.raises(ValueError):
        model.corner_assumptions("ss", change.get("dj_s", float("nan")))


def test_a_fourth_precursor_above_one_percent_is_kept(monkeypatch):
    # A pad step with a bump of 3 % of the swing from 3.8 to 3.2 UI before its edge, through a through:
    # in the middle of the UI the 4th precursor is c(-4) = +0.03 D and c(-3) = -0.03 D, so the sample
    # moves by 0.03 D (b_{n+4} - b_{n+3}) and the height falls by 2 x 0.03 D = 18 mV (D = 0.3 V). The
    # span is extended to 4 precursors (0.03 D is above 1 % of the main cursor); cut at 3, the bump
    # is lost (c(-3) = g(-3) = 0 there) and the height stays that of the clean step. 1 mV allowed:
    # the grid's contours. The edge is a 30 ps ramp, so the eye is fully open only from 15 to 25 ps,
    # inside the bump's phases (0.2 to 0.8 UI); a bump reaching 0.9 UI would also be a 5th precursor
    # at the phases beyond the UI (1.1 UI), which the span counts too.
    st = step(lead_ui=6, ramp_s=30e-12)
    t = np.arange(st.rise_v.size) * DT - st.edge_s
    bump = 0.03 * 0.3 * ((t >= -3.8 * UI) & (t <= -3.2 * UI))
    bumped = model.StepResponse(code=0, dt_s=DT, edge_s=st.edge_s, rise_v=st.rise_v + bump, fall_v=st.fall_v - bump,
                                v_low=st.v_low, v_high=st.v_high)
    plain = model.Assumptions()
    clean = model.stat_eye_of(model.far_end(st, 100.0, channel=through(), load=NO_PAD), plain)
    fe = model.far_end(bumped, 100.0, channel=through(), load=NO_PAD)
    c = model.cursors(fe, margin_s=4e-12)
    assert c.first == -4
    assert model.cursors(model.far_end(st, 100.0, channel=through(), load=NO_PAD)).first == -model.PRECURSORS
    e = model.stat_eye_of(fe, plain)
    assert e.height_v == pytest.approx(clean.height_v - 2 * 0.03 * 0.3, abs=1e-3)
    assert model.precursor_count(fe, c.phases_s, share=0.05) == 3  # 3 % is not above 5 %
    # a precursor still above 1 % at the start of the record (5 UI before the edge, 6 UI of lead):
    # the span cannot be bounded, and the model says so
    early = 0.03 * 0.3 * ((t >= -5.8 * UI) & (t <= -4.2 * UI))
    garbled = model.StepResponse(code=0, dt_s=DT, edge_s=st.edge_s, rise_v=st.rise_v + early,
                                 fall_v=st.fall_v - early, v_low=st.v_low, v_high=st.v_high)
    with pytest.raises(ValueError, match="start of the edges' record"):
        model.cursors(model.far_end(garbled, 100.0, channel=through(), load=NO_PAD))
    # the span cut at 3 (no precursor is above the whole main cursor): the bump is lost
    monkeypatch.setattr(model, "PRECURSOR_SHARE", 1.0)
    cut = model.cursors(fe, margin_s=4e-12)
    assert cut.first == -3
    assert stateye.stat_eye(cut, noise_v=0.5e-3).height_v == pytest.approx(clean.height_v, abs=1e-3)


def test_choose_code_refuses_a_misfiled_response():
    with pytest.raises(ValueError, match="filed under code 2"):
        model.choose_code({2: step(4)}, 100.0, "tt", channel=flat_loss_channel())


# ---- the eye on given bits, and the model's error ---------------------------------------------------

def test_lane_eye_height_of_a_clean_edge_is_the_swing():
    # A jump through a through into 100 ohm: the far end is the pad's square wave, +-0.15 V: h = 0.3 V.
    bits = prbs.prbs7(254)
    h = model.lane_eye_height({4: step(4)}, 100.0, 4, bits, UI, channel=through(), load=NO_PAD)
    assert h == pytest.approx(0.3, abs=1e-6)


def test_lane_eye_height_is_the_eye_of_the_superposed_waveform():
    # The cyclic warm-up against a long stream of the same bits measured by bandboost.eye directly.
    st = step(4, ramp_s=15e-12, overshoot=0.04, fall_scale=0.6)
    ch = flat_loss_channel()
    bits = prbs.prbs7(254)
    h = model.lane_eye_height({4: st}, 100.0, 4, bits, UI, channel=ch)
    fe = model.far_end(st, 100.0, channel=ch)
    stream = np.tile(bits, 4)
    t, v = model.far_end_waveform(fe, stream)
    direct = eye.eye_from_bits(t, v, UI, fe.t_ref_s + 2 * 254 * UI, bits, phases=64, threshold=0.0)
    assert h == pytest.approx(direct.height_v, abs=1e-5)


def test_model_error_pct_in_both_orders():
    assert model.model_error_pct(0.09, 0.1) == pytest.approx(10.0)
    assert model.model_error_pct(0.11, 0.1) == pytest.approx(10.0)
    assert model.model_error_pct(0.1, 0.09) == pytest.approx(100 / 9)
    with pytest.raises(ValueError):
        model.model_error_pct(0.1, 0.0)


# ---- long runs ---------------------------------------------------------------------------------

def test_long_run_counts_noise_errors():
    # A clean eye of +-A sampled mid-UI with noise of A / 3.09: BER = Q(3.09) = 1.0e-3, so 2e5 bits
    # give 200 errors, +-3 sigma of the count (42) allowed; with 0.5 mV of noise, none.
    fe = model.far_end(step(), 100.0, channel=through(), load=NO_PAD)
    bits = prbs.prbs31(200_000)
    a = 0.15
    noisy = model.Assumptions(rj_s=0.0, noise_v=a / 3.09)
    run = model.long_run(fe, bits, 20e-12, assumptions=noisy, seed=3)
    expected = ndtr(-3.09) * run.bits
    assert abs(run.errors - expected) < 3 * np.sqrt(expected)
    assert model.long_run(fe, bits, 20e-12, seed=3).errors == 0


def test_long_run_counts_jitter_errors_near_the_edge():
    # A linear 10 ps edge centred on the far-end UI start, sampled 1 ps after it with 0.4 ps of jitter
    # and no noise to speak of: a bit is wrong when tau < -1 ps and the bit before differs, so
    # BER = Q(2.5) / 2 = 3.1e-3; 2e5 bits give 621, +-3 sigma (75) allowed.
    fe = model.far_end(step(ramp_s=10e-12), 100.0, channel=through(), load=NO_PAD)
    bits = prbs.prbs31(200_000)
    run = model.long_run(fe, bits, 1e-12 + (fe.t_ref_s - fe.t_ref_s), assumptions=model.Assumptions(noise_v=1e-6), seed=5)
    expected = 0.5 * ndtr(-2.5) * run.bits
    assert abs(run.errors - expected) < 3 * np.sqrt(expected)


# ---- refusals -----------------------------------------------------------------------------------

def test_step_refusals():
    good = step()
    swapped = model.StepResponse(code=0, dt_s=DT, edge_s=good.edge_s, rise_v=good.fall_v, fall_v=good.rise_v,
                                 v_low=good.v_low, v_high=good.v_high)
    with pytest.raises(ValueError, match="start at its settled level"):
        model.check_step(swapped)
    nan = good.rise_v.copy()
    nan[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        model.check_step(model.StepResponse(0, DT, good.edge_s, nan, good.fall_v, good.v_low, good.v_high))
    with pytest.raises(ValueError, match="last 14 UI"):
        short = step(after_ui=10)
        model.check_step(short)
    with pytest.raises(ValueError, match="whole number"):
        model.check_step(step(dt=0.3e-12))
    with pytest.raises(ValueError, match="above v_low"):
        model.check_step(model.StepResponse(0, DT, good.edge_s, good.rise_v, good.fall_v, 0.15, -0.15))


def test_inputs_file_round_trip_and_refusals(tmp_path):
    f = np.linspace(1e8, 3e10, 50)
    z = 100 / (1 + 2j * np.pi * f * 100 * 100e-15)
    path = model.save_inputs(tmp_path / "in.npz", {0: step(0), 3: step(3)}, {0: (f, z), 3: (f, z)},
                             corner="ss", source="a test")
    back = model.load_inputs(path)
    assert back.corner == "ss" and sorted(back.responses) == [0, 3]
    assert np.array_equal(back.responses[3].rise_v, step(3).rise_v)
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not an npz file at all")
    with pytest.raises(ValueError, match="not a file of the model's inputs"):
        model.load_inputs(garbled)
    np.savez(tmp_path / "partial.npz", corner=np.array("ss"), source=np.array("x"), codes=np.array([0]))
    with pytest.raises(ValueError, match="missing"):
        model.load_inputs(tmp_path / "partial.npz")


def test_measured_impedance_is_extended_as_documented():
    f = np.linspace(1e8, 3e10, 60)
    z = 100 / (1 + 2j * np.pi * f * 100 * 100e-15)
    zf = model.impedance_function((f, z))
    assert zf(np.array([0.0]))[0] == pytest.approx(z[0].real)
    assert zf(np.array([60e9]))[0] == pytest.approx(100 / (1 + 2j * np.pi * 60e9 * 100 * 100e-15), rel=1e-6)
    with pytest.raises(ValueError):
        model.impedance_function((f, -z))


# ---- the command line --------------------------------------------------------------------------

def run_cli(args, capsys):
    code = model.main(args)
    out = capsys.readouterr()
    return code, out.out, out.err


def test_cli_refuses_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.s4p"
    path.write_text("# GHz S MA R 50\nthis is not a number\n1 2 3\n")
    code, out, err = run_cli(["--touchstone", str(path), "--corner", "tt"], capsys)
    assert code != 0 and out == ""
    assert len(err.strip().splitlines()) == 1 and "not a Touchstone file" in err


def test_cli_refuses_a_two_port(tmp_path, capsys):
    net = lossy_line_4port()
    path = tmp_path / "line.s2p"
    model.sdd_of(net).write_touchstone(str(path.with_suffix("")))
    code, _, err = run_cli(["--touchstone", str(path), "--corner", "tt"], capsys)
    assert code != 0 and len(err.strip().splitlines()) == 1 and "2-port" in err


def test_cli_refuses_an_active_network(tmp_path, capsys):
    net = lossy_line_4port(loss_db=-2.0)  # a gain of 2 dB: S21 = 1.26
    path = tmp_path / "gain.s4p"
    net.write_touchstone(str(path.with_suffix("")))
    code, _, err = run_cli(["--touchstone", str(path), "--corner", "tt"], capsys)
    assert code != 0 and len(err.strip().splitlines()) == 1 and "not passive" in err


def test_cli_refuses_a_file_short_of_25_ghz(tmp_path, capsys):
    net = lossy_line_4port(f_max=20e9)
    path = tmp_path / "short.s4p"
    net.write_touchstone(str(path.with_suffix("")))
    code, _, err = run_cli(["--touchstone", str(path), "--corner", "tt"], capsys)
    assert code != 0 and len(err.strip().splitlines()) == 1 and "short of 25 GHz" in err


@pytest.mark.parametrize("ports", ["1,1,3,4", "1,2,3", "a,b,c,d"])
def test_cli_refuses_bad_ports(tmp_path, capsys, ports):
    path = tmp_path / "line.s4p"
    lossy_line_4port().write_touchstone(str(path.with_suffix("")))
    code, _, err = run_cli(["--touchstone", str(path), "--ports", ports, "--corner", "tt"], capsys)
    assert code != 0 and len(err.strip().splitlines()) == 1 and "--ports" in err


def test_cli_refuses_a_missing_file(tmp_path, capsys):
    code, _, err = run_cli(["--touchstone", str(tmp_path / "none.s4p"), "--corner", "tt"], capsys)
    assert code != 0 and "no such file" in err


def test_cli_as_a_module_exits_non_zero_with_one_line(tmp_path):
    path = tmp_path / "garbled.s4p"
    path.write_text("garbage\n")
    done = subprocess.run([sys.executable, "-m", "bandboost.model", "--touchstone", str(path), "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_cli_prints_the_eye_and_the_code(tmp_path, capsys):
    path = tmp_path / "line.s4p"
    lossy_line_4port(loss_db=10.0, delay_s=100e-12).write_touchstone(str(path.with_suffix("")))
    f = np.linspace(1e8, 3e10, 60)
    z = np.full(f.size, 100.0 + 0j)
    inputs = model.save_inputs(tmp_path / "in.npz", {0: step(0, ramp_s=70e-12), 1: step(1, ramp_s=10e-12)},
                               {0: (f, z), 1: (f, z)}, corner="tt", source="test responses")
    code, out, err = run_cli(["--touchstone", str(path), "--corner", "tt", "--inputs", str(inputs)], capsys)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert figures["model_code_boost"] == "1"
    assert float(figures["stat_eye_width_ui"]) == pytest.approx(float(figures["stat_eye_width_ui_code_1"]))
    assert float(figures["stat_eye_width_ui_code_1"]) > float(figures["stat_eye_width_ui_code_0"])
    code, _, err = run_cli(["--touchstone", str(path), "--corner", "ss", "--inputs", str(inputs)], capsys)
    assert code != 0 and "of corner tt" in err


def _cli_inputs(tmp_path, loss_db, responses, corner="tt"):
    path = tmp_path / "line.s4p"
    lossy_line_4port(loss_db=loss_db, delay_s=100e-12).write_touchstone(str(path.with_suffix("")))
    f = np.linspace(1e8, 3e10, 60)
    z = np.full(f.size, 100.0 + 0j)
    inputs = model.save_inputs(tmp_path / "in.npz", responses, {c: (f, z) for c in responses}, corner=corner,
                               source="test responses")
    return path, inputs


def _figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))


def test_cli_says_when_every_eye_is_closed(tmp_path, capsys):
    # 40 dB of flat loss (test_choose_code_on_a_channel_too_lossy_for_the_boost): every eye closed,
    # the code of the lower BER floor (code 3, the larger swing) chosen, exit 0, and one plain line.
    path, inputs = _cli_inputs(tmp_path, 40.0, {0: step(0, ramp_s=10e-12, swing=0.2), 3: step(3, ramp_s=10e-12)})
    code, out, err = run_cli(["--touchstone", str(path), "--corner", "tt", "--inputs", str(inputs)], capsys)
    assert code == 0, err
    figures = _figures(out)
    assert figures["model_code_boost"] == "3"
    assert figures["stat_eye_open_code_0"] == figures["stat_eye_open_code_3"] == "0"
    closed = [line for line in out.splitlines() if line.startswith("closed eyes:")]
    assert len(closed) == 1 and "code 3 is chosen, the one of the lowest estimated BER" in closed[0]
    # an open eye: no such line, and its open flag
    path, inputs = _cli_inputs(tmp_path, 10.0, {0: step(0, ramp_s=10e-12, swing=0.2), 3: step(3, ramp_s=10e-12)})
    code, out, err = run_cli(["--touchstone", str(path), "--corner", "tt", "--inputs", str(inputs)], capsys)
    assert code == 0 and "closed eyes" not in out and _figures(out)["stat_eye_open_code_3"] == "1"


def test_cli_takes_the_deterministic_jitter_it_is_given(tmp_path, capsys):
    # The corner's stated DJ unless --dj-ps gives one; it is printed as an assumption and a figure.
    # 1 ps more DJ narrows a clean 10 ps edge's eye by 1 ps (0.025 UI) to 0.002 UI; a negative or
    # non-finite DJ fails with one line, before anything runs.
    path, inputs = _cli_inputs(tmp_path, 10.0, {3: step(3, ramp_s=10e-12)}, corner="ss")
    args = ["--touchstone", str(path), "--corner", "ss", "--inputs", str(inputs)]
    code, out, err = run_cli(args, capsys)
    assert code == 0, err
    assert _figures(out)["model_dj_ps"] == "3.59"
    assert "3.59 ps peak-to-peak deterministic jitter (dual-Dirac; the worst seed's UI spread" in out
    assert "0.4 ps rms random jitter" in out and "0.5 mV rms noise" in out
    code, more, err = run_cli(args + ["--dj-ps", "4.59"], capsys)
    assert code == 0, err
    assert _figures(more)["model_dj_ps"] == "4.59" and "(dual-Dirac; --dj-ps)" in more
    drop = float(_figures(out)["stat_eye_width_ui"]) - float(_figures(more)["stat_eye_width_ui"])
    assert drop == pytest.approx(1e-12 / UI, abs=0.002)
    for bad in ("-1", "nan", "inf"):
        code, out, err = run_cli(args + ["--dj-ps", bad], capsys)
        assert code != 0 and out == "" and len(err.strip().splitlines()) == 1 and "--dj-ps" in err


def test_long_run_counts_deterministic_jitter_errors_near_the_edge():
    # A jump edge at the far-end UI start, sampled 1 ps after it, no random jitter, 1 uV of noise: with
    # DJ = 3 ps the sample lands before the edge when d = -1.5 ps (half the bits), and is then wrong
    # when the bit before differs (half of those): BER = 1/4; 2e5 bits, +-4 sigma of the count. With
    # DJ = 1.5 ps (a Dirac at -0.75 ps) no sample crosses the edge: no error. DJ / 2 for DJ would give
    # none at 3 ps; DJ for DJ / 2, a quarter at 1.5 ps.
    fe = model.far_end(step(), 100.0, channel=through(), load=NO_PAD)
    bits = np.random.default_rng(2).integers(0, 2, 200_000).astype(np.uint8)
    quiet = dict(rj_s=0.0, noise_v=1e-6)
    run = model.long_run(fe, bits, fe.t_ref_s - fe.t_ref_s + 1e-12, assumptions=model.Assumptions(dj_s=3e-12, **quiet), seed=9)
    assert run.dj_s == 3e-12
    assert abs(run.errors - 0.25 * run.bits) < 4 * np.sqrt(0.25 * 0.75 * run.bits)
    run = model.long_run(fe, bits, 1e-12, assumptions=model.Assumptions(dj_s=1.5e-12, **quiet), seed=9)
    assert run.errors == 0
    # the Diracs are drawn after the jitter and the noise: a DJ too small to move a sample leaves the
    # noise's errors (0.08 V of noise on +-0.15 V: Q(1.9), 2.9 %) as they were with none
    a = model.long_run(fe, bits, 1e-12, assumptions=model.Assumptions(noise_v=0.08), seed=4)
    b = model.long_run(fe, bits, 1e-12, assumptions=model.Assumptions(noise_v=0.08, dj_s=1e-18), seed=4)
    assert a.errors == b.errors > 0.02 * a.bits


def test_project_channel_through_touchstone_equals_the_direct_one(tmp_path):
    # The project's channel written as a 4-port Touchstone file (10 MHz, then 50 MHz steps to 50 GHz)
    # and read back gives the far-end edges of the channel evaluated directly within 0.5 % of the
    # swing and 1 ps: what is left is the extrapolation to DC from 10 MHz (0.4 % of the DC gain)
    # and the 50 MHz steps that follow, through which the skin effect rises.
    from bandboost import channel

    freq = skrf.Frequency.from_f(np.r_[10e6, 50e6 * np.arange(1, 1001)], unit="hz")
    path = tmp_path / "project.s4p"
    channel.network(channel.design(), freq).write_touchstone(str(path.with_suffix("")))
    st = step(ramp_s=15e-12, overshoot=0.05)
    direct = model.far_end(st, 100.0)
    filed = model.far_end(st, 100.0, channel=model.read_touchstone(path))
    # The file's window follows its data (bandboost.model (8i)), the direct channel's is 16 ns: the
    # edges are compared over the direct channel's 16 ns.
    n = direct.rise_v.size
    assert filed.rise_v.size >= n
    assert filed.t_ref_s == pytest.approx(direct.t_ref_s, abs=1e-12)
    assert np.max(np.abs(filed.rise_v[:n] - direct.rise_v)) < 0.005 * 0.3
    assert np.max(np.abs(filed.fall_v[:n] - direct.fall_v)) < 0.005 * 0.3


def test_long_run_on_random_bits_agrees_with_the_statistical_eye():
    # Two independent computations of one BER: the chain of the statistical eye (characteristic
    # functions) and the time-domain superposition of the long run, on edges that differ between
    # rise and fall (only the rise overshoots), at a phase where the BER is about 1e-2; 2e5 random
    # bits, +-4 sigma of the count.
    # (PRBS31 is not random over the cursors' span: its bits at lags 28 and 31 fix the next one.)
    st = step(2, ramp_s=50e-12, overshoot=0.1, tau_s=30e-12, fall_scale=0.0)
    fe = model.far_end(st, 100.0, channel=flat_loss_channel())
    noisy = model.Assumptions(noise_v=4e-3)
    e = model.stat_eye_of(fe, noisy)
    k = int(np.argmin(np.abs(e.ber - 1e-2)))
    bits = np.random.default_rng(11).integers(0, 2, 200_000).astype(np.uint8)
    run = model.long_run(fe, bits, e.phases_s[k], assumptions=noisy, seed=4)
    expected = e.ber[k] * run.bits
    assert 1e-3 < e.ber[k] < 0.1
    assert abs(run.errors - expected) < 4 * np.sqrt(expected)


def test_cli_as_a_module_prints_the_code(tmp_path):
    # The module run by `python3 -m` (it hands over to the package's own module, whose StepResponse
    # the driver benches make).
    path = tmp_path / "line.s4p"
    lossy_line_4port(loss_db=10.0, delay_s=100e-12).write_touchstone(str(path.with_suffix("")))
    f = np.linspace(1e8, 3e10, 60)
    z = np.full(f.size, 100.0 + 0j)
    folder = tmp_path / "run"
    folder.mkdir()
    model.save_inputs(folder / model.INPUTS_FILE, {2: step(2, ramp_s=10e-12), 6: step(6, ramp_s=70e-12)},
                      {2: (f, z), 6: (f, z)}, corner="ff", source="test responses")
    done = subprocess.run([sys.executable, "-m", "bandboost.model", "--touchstone", str(path), "--ports", "1,2,3,4",
                           "--corner", "ff", "--inputs", str(folder)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    assert "model_code_boost = 2" in done.stdout.splitlines()
