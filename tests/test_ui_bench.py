"""The UI-spread bench without ngspice: its deck's text, the pad run's reading on a synthetic pad
waveform with known crossings (each boundary as a rise and as a fall), its refusals, the corrector's
model made from a reading, and the seeds' loop on stand-in blocks (the transistor deck replaced by
a synthetic pad on each seed's true edges; the training by the module's stand-in)."""
import dataclasses
import json
import re

import numpy as np
import pytest

from bandboost import corrector
from benches.blocks import ui_bench as ub
from benches.blocks import clock_path
from benches.blocks import pd_bench
from benches.logic import logic_bench

T_PS = 160.0


def test_deck_params_levels_ports_and_error():
    setup = ub.UiSetup(term_code=0b10110, boost_code=0b011, trims=(16, 9, 17, 1), quadrature_ps=-4.0)
    text = ub.deck(setup)
    assert "@" not in text
    # codes and trims as .param values, their bits from the parameters (bit k: floor((x+0.5)/2^k) - 2 floor(...))
    assert ".param code_term=22 code_boost=3 code_trim0=16 code_trim90=9 code_trim180=17 code_trim270=1" in text
    assert "Vc2 c2_s 0 {vdd*(floor((code_term+0.5)/4)-2*floor((code_term+0.5)/8))}" in text and "Rc2 c2_s c2 100" in text
    assert "Vt270_4 t270_4_s 0 {vdd*(floor((code_trim270+0.5)/16)-2*floor((code_trim270+0.5)/32))}" in text
    # the Q pair 4 ps early, the I pair on time
    assert ".param perr0=0 perr1=-4e-12 perr2=0 perr3=-4e-12" in text
    # words: d even 1 and d odd 0 until tswitch, then inverted
    assert ".param tswitch=1.1e-09" in text
    assert "Vwa wa 0 PWL(0 {vdd} {tswitch} {vdd} {tswitch+2e-11} 0)" in text
    assert "Vwb wb 0 PWL(0 0 {tswitch} 0 {tswitch+2e-11} {vdd})" in text
    assert "Rd0 wa d0 100" in text and "Rd1 wb d1 100" in text and "Rd15 wb d15 100" in text
    for n in ("pe_strobe", "cal_en", "cal_strobe", "idle"):
        assert f"R{n} 0 {n} 100" in text
    assert "s0" not in text.split("Xtx")[1].split("\n* the pads")[0]
    assert "Rlp pad_p vfar 50" in text and "Rln pad_n vfar 50" in text
    assert "v(xtx.xmux.one0) v(xtx.xmux.zero0)" in text
    assert ".include seeded.spice" not in text and "set num_threads=1" in text
    seeded = ub.deck(ub.UiSetup(1, 1, (16,) * 4, seed=3), top="bandboost_tx__s3")
    assert ".include seeded.spice" in seeded and "vdd 0 bandboost_tx__s3" in seeded


def _bits(text: str, name: str, hair: float = 0.0) -> int:
    """A code's value as the deck's bit expressions give it (the same arithmetic, on the value read
    `hair` off its integer)."""
    import math
    value = int(re.search(rf"\b{name}=(\d+)", text).group(1)) + hair
    expr = re.search(rf"floor\(\({name}\+0.5\)/1\)", text)
    assert expr, name
    return sum((math.floor((value + 0.5) / (1 << k)) - 2 * math.floor((value + 0.5) / (2 << k))) << k
               for k in range(5))


@pytest.mark.parametrize("hair", [0.0, -3e-14, 3e-14])
def test_deck_bits_give_the_code(hair):
    text = ub.deck(ub.UiSetup(31, 5, (0, 1, 30, 16)))
    assert [_bits(text, n, hair) for n in ("code_term", "code_boost", "code_trim0", "code_trim90", "code_trim180",
                                           "code_trim270")] == [31, 5, 0, 1, 30, 16]


def test_parallel_jobs_follow_the_cpus(monkeypatch):
    monkeypatch.setattr(ub, "MAX_PARALLEL", 4)
    monkeypatch.setattr(ub.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert ub.parallel_jobs() == 2
    monkeypatch.setattr(ub.os, "sched_getaffinity", lambda pid: set(range(8)), raising=False)
    assert ub.parallel_jobs() == 4
    monkeypatch.setattr(ub, "MAX_PARALLEL", 0)
    assert ub.parallel_jobs() == 1


def test_the_run_ends_after_the_0101_window():
    setup = ub.UiSetup(1, 1, (16,) * 4, quadrature_ps=4.0)
    text = ub.deck(setup)
    assert "Vck0 ckg0 0 PULSE(0 {vdd} {0+perr0+0} " in text
    need = setup.t_measure2_s + ub.SELECT_WITHIN_S + ub.LATENCY_S + ub.UI_S / 2 + setup.periods * ub.PERIOD_S
    assert need < setup.tstop_s < need + ub.UI_S
    assert f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}" in text
    late = setup.late()
    assert late.t_measure2_s == pytest.approx(setup.t_measure2_s + 640e-12)


def test_setup_refuses_bad_codes_and_windows():
    for kw in ({"term_code": 32}, {"boost_code": 8}, {"trims": (16, 16, 16)}, {"trims": (16, 16, 16, 40)},
               {"seed": -1}, {"quadrature_ps": float("nan")}, {"t_switch_s": 0.5e-9}, {"t_measure2_s": 1.0e-9}):
        args = {"term_code": 1, "boost_code": 1, "trims": (16,) * 4} | kw
        with pytest.raises(ValueError):
            ub.UiSetup(**args)


# ---------------------------------------------------------------- the reading, on a known waveform

RISE = (114.0, 157.5, 194.2, 237.9)   # boundary k's crossing as a rise (ps in the frame; at ss about 112)
FALL = (114.6, 157.1, 194.9, 237.4)   # and as a fall: unequal to every rise


def synthetic(rise=RISE, fall=FALL, amp=0.17, dc=0.0, t_change=1.39e-9, sel_lead_ps=30.0, dt=0.25e-12,
              tstop=2.4e-9, drop=None, edge_ps=10.0):
    """A pad carrying 1010 until the period that starts after t_change, then 0101: boundary k of
    period p at p T + rise[k] (rising) or fall[k] (falling), straight edges of edge_ps; one0 high
    for 50 ps from sel_lead_ps before UI 0's start on 1010 periods, zero0 the same on 0101 ones.
    drop: (time) a crossing near it left out (the level held)."""
    t = np.arange(0.0, tstop, dt)
    knots_t, knots_v = [0.0], [dc - amp]
    one0, zero0 = np.zeros_like(t), np.zeros_like(t)
    prev = 0
    n_periods = int(tstop / 160e-12) + 1
    for p in range(n_periods):
        start = p * 160e-12
        pattern = (1, 0, 1, 0) if start + rise[0] * 1e-12 < t_change else (0, 1, 0, 1)
        sel = one0 if pattern[0] else zero0
        b0 = start + (rise[0] if pattern[0] else fall[0]) * 1e-12
        sel[(t >= b0 - sel_lead_ps * 1e-12) & (t < b0 - sel_lead_ps * 1e-12 + 50e-12)] = 0.7
        for k in range(4):
            bit = pattern[k]
            if bit != prev:
                tb = start + (rise[k] if bit else fall[k]) * 1e-12
                if drop is not None and abs(tb - drop) < 20e-12:
                    continue
                h = edge_ps * 0.5e-12
                knots_t += [tb - h, tb + h]
                knots_v += [dc + (amp if prev else -amp), dc + (amp if bit else -amp)]
                prev = bit
    return t, np.interp(t, knots_t, knots_v), one0, zero0


SETUP = ub.UiSetup(25, 0, (16,) * 4, 4.0)


def test_pad_reading_known_answer():
    t, vd, one0, zero0 = synthetic()
    r = ub.pad_reading(t, vd, one0, zero0, SETUP, 0.7)
    assert r.rise_ps == pytest.approx(RISE, abs=0.01)
    assert r.fall_ps == pytest.approx(FALL, abs=0.01)
    w1010 = [FALL[1] - RISE[0], RISE[2] - FALL[1], FALL[3] - RISE[2], RISE[0] + T_PS - FALL[3]]
    w0101 = [RISE[1] - FALL[0], FALL[2] - RISE[1], RISE[3] - FALL[2], FALL[0] + T_PS - RISE[3]]
    assert r.widths_1010_ps == pytest.approx(w1010, abs=0.01)
    assert r.widths_0101_ps == pytest.approx(w0101, abs=0.01)
    assert r.spread_ps == pytest.approx(max(w1010) - min(w1010), abs=0.02)
    assert r.position_error_ps == pytest.approx([(a + b) / 2 - 40 for a, b in zip(w1010, w0101)], abs=0.01)
    assert r.distortion_ps == pytest.approx([(a - b) / 2 for a, b in zip(w1010, w0101)], abs=0.01)
    assert r.amp_v == pytest.approx(0.17, rel=1e-3)
    assert r.dc_v == pytest.approx(0.0, abs=1e-5)
    assert r.latency_ps == pytest.approx(30.0, abs=0.3)
    # the corrector's model made from it gives back the widths on 1010 at the trims of the run
    m = ub.pad_model(r, _delays(), _detector(), -1e-3, "tt", 2, 4.0, ref_trims=(16, 12, 17, 11))
    assert m.pad_widths_ps((16, 12, 17, 11)) == pytest.approx(w1010, abs=0.01)


def test_distortion_figures_known_answer():
    """A pad whose every fall comes 0.6 ps after its rise at boundary 0, 0.4 ps before it at 1, and so
    on, and which sits 3 mV high: the printed distortion is each boundary's fall less its rise, the
    offset the pads' (a factor of 2 or a sign swapped would show)."""
    skew = (0.6, -0.4, 0.9, -0.2)
    fall = tuple(r + d for r, d in zip(RISE, skew))
    t, vd, one0, zero0 = synthetic(fall=fall, dc=3e-3, amp=0.2)
    r = ub.pad_reading(t, vd, one0, zero0, SETUP, 0.7)
    # the waveform's edges are placed about its own level dc, so its zero crossings carry the offset's
    # share as well: each rise 3 mV / (0.4 V / 10 ps) = 0.075 ps early, each fall as much late
    skew_at_zero = tuple(d + 0.15 for d in skew)
    assert r.fall_minus_rise_ps == pytest.approx(skew_at_zero, abs=0.01)
    figs = ub.distortion_figures("ui_seed2_m4", r)
    assert sorted(figs) == sorted([f"ui_seed2_m4_distortion{k}_ps" for k in range(4)] + ["ui_seed2_m4_pad_offset_mv"])
    assert [figs[f"ui_seed2_m4_distortion{k}_ps"] for k in range(4)] == pytest.approx(skew_at_zero, abs=0.01)
    # dc_v takes the distortion's share of the means out (not 3 mV + 0.2 V x 0.9 ps / 160 ps), in the
    # corrector's sense: the level that with the zero crossings' high times gives the patterns' means,
    # so the offset's own share of the crossings (8 x 0.075 ps) comes off too: 3 mV (1 - 4 x 10 / 160)
    assert figs["ui_seed2_m4_pad_offset_mv"] == pytest.approx(3.0 * (1 - 4 * 10.0 / T_PS), abs=0.02)
    # UI k's distortion is the mean of its two boundaries', signed by its level on 1010
    d = skew_at_zero
    ui = [(d[0] + d[1]) / 2, -(d[1] + d[2]) / 2, (d[2] + d[3]) / 2, -(d[3] + d[0]) / 2]
    assert r.distortion_ps == pytest.approx(ui, abs=0.01)
    # the rises and falls swapped (the pads read the other way round): every sign turns
    swapped = dataclasses.replace(r, rise_ps=r.fall_ps, fall_ps=r.rise_ps)
    assert [ub.distortion_figures("x", swapped)[f"x_distortion{k}_ps"] for k in range(4)] == \
        pytest.approx([-x for x in skew_at_zero], abs=0.01)
    # a low pad the other way
    t, vd, one0, zero0 = synthetic(dc=-2e-3, amp=0.2, edge_ps=2.0)
    assert ub.distortion_figures("x", ub.pad_reading(t, vd, one0, zero0, SETUP, 0.7))["x_pad_offset_mv"] == \
        pytest.approx(-2.0 * (1 - 4 * 2.0 / T_PS), abs=0.02)


def test_distortion_figures_refuse_a_missing_or_garbled_reading():
    r = _reading(RISE, FALL)
    with pytest.raises(ub.UiBenchError):
        ub.distortion_figures("x", None)
    with pytest.raises(ub.UiBenchError):
        ub.distortion_figures("x", dataclasses.replace(r, fall_ps=FALL[:3]))
    with pytest.raises(ub.UiBenchError):
        ub.distortion_figures("x", dataclasses.replace(r, rise_ps=(RISE[0], float("nan"), RISE[2], RISE[3])))
    with pytest.raises(ub.UiBenchError):
        ub.distortion_figures("x", dataclasses.replace(r, dc_v=float("inf")))


def test_pad_reading_offset_and_swing_give_the_pads_means():
    """dc_v as the model uses it: the corrector's mean on 1010 and on 0101 are the waveform's."""
    t, vd, one0, zero0 = synthetic(dc=3e-3, amp=0.2)
    r = ub.pad_reading(t, vd, one0, zero0, SETUP, 0.7)
    assert r.dc_v > 2e-3 and r.amp_v == pytest.approx(0.2, rel=1e-3)
    m = ub.pad_model(r, _delays(), _detector(), 0.0, "tt", None, 4.0, ref_trims=(16, 12, 16, 12))
    for bits, (a, b) in (((1, 0, 1, 0), (1.0e-9, 1.32e-9)), ((0, 1, 0, 1), (1.92e-9, 2.24e-9))):
        sel = (t >= a) & (t < b)
        assert m.mean_v(bits, (16, 12, 16, 12)) == pytest.approx(vd[sel].mean(), abs=0.1e-3)


def test_pad_reading_refusals():
    t, vd, one0, zero0 = synthetic()
    with pytest.raises(ub.PatternError):      # pads swapped: on 1010 UI 0 starts with a fall
        ub.pad_reading(t, -vd, one0, zero0, SETUP, 0.7)
    with pytest.raises(ub.UiBenchError):      # the selection pulses swapped
        ub.pad_reading(t, vd, zero0, one0, SETUP, 0.7)
    late = synthetic(t_change=2.03e-9)        # the words' change a word period late: 1010 where 0101 is read
    with pytest.raises(ub.PatternError):
        ub.pad_reading(*late, SETUP, 0.7)
    # a missing crossing in either window fails
    for when in (1.07e-9, 1.95e-9):
        with pytest.raises(ub.UiBenchError):
            ub.pad_reading(*synthetic(drop=when), SETUP, 0.7)
    for lead in (5.0, 60.0):                  # UI 0's edge more than half a UI from the expected 36 ps
        with pytest.raises(ub.UiBenchError):
            ub.pad_reading(*synthetic(sel_lead_ps=lead), SETUP, 0.7)
    with pytest.raises(ub.UiBenchError):      # the selection never rises
        ub.pad_reading(t, vd, np.zeros_like(t), zero0, SETUP, 0.7)
    with pytest.raises(ub.UiBenchError):      # no crossings at the pad
        ub.pad_reading(t, np.full_like(t, 0.1), one0, zero0, SETUP, 0.7)
    with pytest.raises(ub.UiBenchError):      # garbled: unequal lengths, a NaN
        ub.pad_reading(t, vd, one0[:-1], zero0, SETUP, 0.7)
    bad = vd.copy()
    bad[100] = np.nan
    with pytest.raises(ub.UiBenchError):
        ub.pad_reading(t, bad, one0, zero0, SETUP, 0.7)


def test_a_0101_window_on_the_change_is_the_other_pattern(monkeypatch):
    """The words change so late that the first zero0 rise after t_measure2_s selects the first 0101
    period, whose UI 0 has no crossing (1010's UI 3 and 0101's UI 0 both 0): the first crossing is
    boundary 1's rise, so the window is refused as the other pattern (PatternError: the deck runs
    again a word period later), and that before its widths are read, which the change's first period
    can garble (at ff its boundary 1 came 3.6 ps early: a period of 163.6 ps)."""
    setup = ub.UiSetup(25, 0, (16,) * 4, 4.0, t_measure2_s=1.72e-9)
    t, vd, one0, zero0 = synthetic(t_change=1.8e-9, tstop=2.6e-9)
    with pytest.raises(ub.PatternError, match="0101"):
        ub.pad_reading(t, vd, one0, zero0, setup, 0.7)
    real = ub.measure.ui_widths

    def garbled(t_, vd_, period_s, t_from, periods):
        if t_from > 1.5e-9:
            raise ValueError("period 0's four UIs add up to 163.6 ps, not 160 ps")
        return real(t_, vd_, period_s, t_from, periods)

    monkeypatch.setattr(ub.measure, "ui_widths", garbled)
    with pytest.raises(ub.PatternError):
        ub.pad_reading(t, vd, one0, zero0, setup, 0.7)
    # a window that does start with 0101's fall but cannot be read stays a failure, not a retry
    t, vd, one0, zero0 = synthetic(tstop=2.6e-9)
    with pytest.raises(ub.UiBenchError) as error:
        ub.pad_reading(t, vd, one0, zero0, setup, 0.7)
    assert not isinstance(error.value, ub.PatternError)


def test_the_0101_window_starts_by_corner():
    assert ub.t_measure2_s("ss") == pytest.approx(1.48e-9)
    assert ub.t_measure2_s("ff") == ub.t_measure2_s("tt") == pytest.approx(1.77e-9) == ub.UiSetup(1, 1, (16,) * 4).t_measure2_s


def test_a_selection_pulse_later_than_the_deck_allows_is_refused():
    """The deck ends SELECT_WITHIN_S after t_measure2_s plus the window: a 0101 selection that
    comes later (but on 0101) is refused as a deck that ends too soon, not read on a later period
    and not retried; one just within is read."""
    t, vd, one0, zero0 = synthetic(tstop=2.6e-9)   # zero0 rises 84.6 ps after each period's start
    late = ub.UiSetup(25, 0, (16,) * 4, 4.0, t_measure2_s=1.76e-9 - 1e-12)   # 85.6 ps before the rise
    with pytest.raises(ub.UiBenchError, match="not within 80 ps") as error:
        ub.pad_reading(t, vd, one0, zero0, late, 0.7)
    assert not isinstance(error.value, ub.PatternError)
    ok = ub.UiSetup(25, 0, (16,) * 4, 4.0, t_measure2_s=1.76e-9 + 10e-12)    # 74.6 ps before it
    r = ub.pad_reading(t, vd, one0, zero0, ok, 0.7)
    assert r.rise_ps == pytest.approx(RISE, abs=0.01)


def test_a_0101_window_with_only_1010_s_selection_is_the_other_pattern():
    """The words change a word period later than the deck expects and the deck ends before zero0
    rises at all: while one0 still rises there, the window is the other pattern (PatternError: the
    deck runs again a word period later); with neither pulse it is no pattern (UiBenchError)."""
    t, vd, one0, zero0 = synthetic(t_change=2.5e-9, tstop=2.4e-9)
    with pytest.raises(ub.PatternError, match="only 1010"):
        ub.pad_reading(t, vd, one0, zero0, SETUP, 0.7)
    quiet = one0.copy()
    quiet[t >= 1.6e-9] = 0.0
    with pytest.raises(ub.UiBenchError) as error:
        ub.pad_reading(t, vd, quiet, zero0, SETUP, 0.7)
    assert not isinstance(error.value, ub.PatternError)


def test_a_deck_read_late_runs_once_more(tmp_path, monkeypatch):
    calls = []

    def fake(folder, setup, top, title, late=False):
        calls.append(setup)
        if not late:
            raise ub.PatternError("on 0101 the pad's first crossing rises")
        return ub.UiResult((40.0,) * 4, 0.0, setup, 30.0, late=True)

    monkeypatch.setattr(ub.spice, "prepare", lambda *a, **k: None)
    monkeypatch.setattr(ub, "_run_and_read", fake)
    r = ub.simulate(tmp_path, "tt", SETUP)
    assert r.late and calls[1].t_measure2_s == pytest.approx(SETUP.t_measure2_s + 640e-12)

    def always(folder, setup, top, title, late=False):
        raise ub.PatternError("again")

    monkeypatch.setattr(ub, "_run_and_read", always)
    with pytest.raises(ub.PatternError):
        ub.simulate(tmp_path, "tt", SETUP)


# ---------------------------------------------------------------- the model and the training stand-in

STEP = 0.8
NOMINAL_RISE = tuple(tuple(20.0 + STEP * c for c in range(32)) for _ in range(4))


def _delays(corner="tt"):
    fall = tuple(tuple(x + (3.0 if k == 1 else 0.0) for x in row) for k, row in enumerate(NOMINAL_RISE))
    return clock_path.PhaseDelays(corner, None, NOMINAL_RISE, fall)


def _detector(corner="tt"):
    return pd_bench.Detector(corner=corner, seed=None, sense_gain=0.5, sense_offset_v=0.4e-3, cmp_offset_v=0.0,
                            tau_ns=20.0, ripple_mv=0.1, cm_v=0.33)


def _reading(rise, fall):
    w = [fall[1] - rise[0], rise[2] - fall[1], fall[3] - rise[2], rise[0] + T_PS - fall[3]]
    w2 = [rise[1] - fall[0], fall[2] - rise[1], rise[3] - fall[2], fall[0] + T_PS - rise[3]]
    return ub.PadReading(tuple(rise), tuple(fall), tuple(w), tuple(w2), 0.15, 1e-3, 30.0)


def test_pad_model_about_the_trims_of_its_run():
    rise = (30.0, 74.0, 110.0, 154.0)      # +4 ps on boundaries 1 and 3
    fall = (30.4, 73.6, 110.4, 153.6)
    t0 = (16, 11, 16, 11)
    m = ub.pad_model(_reading(rise, fall), _delays(), _detector(), 2e-3, "tt", 3, 4.0, ref_trims=t0)
    assert isinstance(m, corrector.Corrector) and m.seed == 3 and m.cmp_offset_v == 2e-3
    assert m.sense_gain == 0.5 and m.sense_offset_v == 0.4e-3 and m.tau_ns == 20.0
    assert m.delay_ps[1] == NOMINAL_RISE[1]          # the rise table, not the falls
    assert m.ref_trims == t0 and m.quadrature_ps == 4.0
    # at the run's own trims the run's crossings; trim90 two codes down from 11 moves boundary 1 two
    # steps earlier, its rise and its fall (not two codes from 16)
    assert m.rise_ps(1, t0) == pytest.approx(74.0) and m.fall_ps(3, t0) == pytest.approx(153.6)
    assert m.rise_ps(1, (16, 9, 16, 11)) == pytest.approx(74.0 - 2 * STEP)
    assert m.fall_ps(1, (16, 9, 16, 11)) == pytest.approx(73.6 - 2 * STEP)
    assert m.rise_ps(3, (16, 11, 16, 14)) == pytest.approx(154.0 + 3 * STEP)
    with pytest.raises(TypeError):                   # the run's trims are always given
        ub.pad_model(_reading(rise, fall), _delays(), _detector(), 0.0, "tt", 3, 4.0)
    with pytest.raises(ValueError):                  # nominal blocks of another corner, or of a seed
        ub.pad_model(_reading(rise, fall), _delays("ss"), _detector(), 0.0, "tt", 3, 4.0, ref_trims=t0)
    with pytest.raises(ValueError):
        ub.pad_model(_reading(rise, fall), dataclasses.replace(_delays(), seed=2), _detector(), 0.0, "tt", 3, 4.0,
                     ref_trims=t0)


def test_other_sign_model_moves_the_run_by_the_table_and_the_bench_error():
    """The -4 ps model from a +4 ps run at T0 (16, 11, 16, 11), about the -4 ps T0 (16, 21, 16, 21),
    on a table whose steps are unequal (0.8 ps a code on phase 90, 1.6 ps on phase 270): boundaries
    1 and 3 move by the table between the two T0 less 8 ps (the bench error's change: a swapped sign
    would give +8), boundaries 0 and 2 not at all; rise and fall alike; at any trims the model is the
    run's model moved; bad trims or errors refused."""
    table = list(NOMINAL_RISE)
    table[3] = tuple(20.0 + 2 * STEP * c for c in range(32))
    delays = clock_path.PhaseDelays("tt", None, tuple(table), tuple(table))
    rise = (30.0, 74.0, 110.0, 154.0)
    fall = (30.4, 73.6, 110.4, 153.6)
    run = ub.pad_model(_reading(rise, fall), delays, _detector(), 2e-3, "tt", 3, 4.0, ref_trims=(16, 11, 16, 11))
    m = ub.other_sign_model(run, -4.0, (16, 21, 16, 21))
    assert m.quadrature_ps == -4.0 and m.ref_trims == (16, 21, 16, 21) and m.seed == 3
    assert m.cmp_offset_v == run.cmp_offset_v and m.amp_v == run.amp_v and m.dc_v == run.dc_v
    assert m.pad_rise_ps == pytest.approx((30.0, 74.0 + 10 * STEP - 8.0, 110.0, 154.0 + 20 * STEP - 8.0))
    assert m.pad_fall_ps == pytest.approx((30.4, 73.6 + 10 * STEP - 8.0, 110.4, 153.6 + 20 * STEP - 8.0))
    for trims in ((16, 21, 16, 21), (16, 18, 15, 24), (16, 11, 16, 11)):
        for k in range(4):
            shift = -8.0 if k in (1, 3) else 0.0
            assert m.rise_ps(k, trims) == pytest.approx(run.rise_ps(k, trims) + shift)
            assert m.fall_ps(k, trims) == pytest.approx(run.fall_ps(k, trims) + shift)
    # back to +4 ps at the run's own trims: the run's model again
    back = ub.other_sign_model(m, 4.0, (16, 11, 16, 11))
    assert back.pad_rise_ps == pytest.approx(rise) and back.pad_fall_ps == pytest.approx(fall)
    for bad in ((16, 21, 16), (16, 21, 16, 32), (16, 21.5, 16, 21), (16, True, 16, 21)):
        with pytest.raises(ValueError):
            ub.other_sign_model(run, -4.0, bad)
    for q in (float("nan"), 30.0):
        with pytest.raises(ValueError):
            ub.other_sign_model(run, q, (16, 21, 16, 21))
    with pytest.raises(TypeError):
        ub.other_sign_model(_reading(rise, fall), -4.0, (16, 21, 16, 21))


def test_start_trims_are_the_logic_s_rule_on_the_nominal_model():
    """The nominal model's boundaries 1 and 3 carry the bench error: 4 ps at 0.8 ps a code is 5 codes,
    down at +4 ps and up at -4 ps (trim180 stays: boundary 2 is on time); on a table of twice the step
    half the codes (3 at 1.6 ps a code: 2.5 rounds by the rule's middle); the sign and the size."""
    starts = ub.start_trims(_delays(), _detector(), "tt")
    assert starts == {4.0: (16, 11, 16, 11), -4.0: (16, 21, 16, 21)}
    coarse = clock_path.PhaseDelays("tt", None, tuple(tuple(20.0 + 2 * STEP * c for c in range(32)) for _ in range(4)),
                                    NOMINAL_RISE)
    c = ub.start_trims(coarse, _detector(), "tt", (4.0,))
    assert set(c) == {4.0} and c[4.0][0] == 16 and c[4.0][2] == 16 and c[4.0][1] in (13, 14) and c[4.0][1] == c[4.0][3]
    with pytest.raises(ValueError):                  # the nominal blocks: no seed, the corner's own
        ub.start_trims(dataclasses.replace(_delays(), seed=1), _detector(), "tt")
    with pytest.raises(ValueError):
        ub.start_trims(_delays("ss"), _detector("ss"), "tt")
    steep = clock_path.PhaseDelays("tt", None, tuple(tuple(20.0 + 0.05 * c for c in range(32)) for _ in range(4)),
                                   NOMINAL_RISE)
    with pytest.raises(ub.UiBenchError):             # 4 ps is 80 codes of 0.05 ps: the rule times out
        ub.start_trims(steep, _detector(), "tt")


@pytest.mark.parametrize("q", [4.0, -4.0])
def test_stand_in_training_balances_the_edges(tmp_path, monkeypatch, q):
    """Boundaries 1 and 3 q ps late, boundary 2 0.7 ps early, a comparator offset and a distortion
    (which the pattern and its inverse cancel): the stand-in's trims (the logic bench's emulation)
    leave each position error within a step or two of 0."""
    monkeypatch.setattr(ub, "TRAINER", "stand_in")
    rise = [30.0, 70.0 + q, 109.3, 150.0 + q]
    fall = [r + d for r, d in zip(rise, (0.6, -0.4, 0.6, -0.4))]
    m = ub.pad_model(_reading(rise, fall), _delays(), _detector(), 3e-3, "tt", 1, q, ref_trims=(16,) * 4)
    trained = ub.train(tmp_path, "tt", m, 0, 15)
    trims = trained.trims
    assert trims[0] == 16 and trained.trainer == "stand_in"
    assert (trims[1] < 16) == (q > 0) and (trims[3] < 16) == (q > 0)
    b = [m.rise_ps(k, trims) for k in range(4)]
    pos = [b[1] - b[0] - 40, b[2] - b[1] - 40, b[3] - b[2] - 40, b[0] + T_PS - b[3] - 40]
    assert max(abs(x) for x in pos) <= 2 * STEP + 1e-9, (trims, pos)


# ---------------------------------------------------------------- the seeds' loop on stand-ins

SKEW = {1: (0.0, 0.7, -0.4, 0.3), 2: (0.0, -0.6, 0.5, -0.2), 3: (0.0, 0.0, 0.0, 0.0)}  # boundary offsets (ps)
DIST = {1: 0.3, 2: -0.2, 3: 0.1}                                 # each seed's rise against fall (ps)
BOOST_SHIFT = 0.1   # boundary 1 later by this much a boost code (ps): a deck at another boost code differs


def _true_edges(seed, q, trims, boost=0):
    base = [30.0, 70.0, 110.0, 150.0]
    rise = [base[k] + SKEW[seed][k] + (q if k in (1, 3) else 0.0) + STEP * (trims[k] - 16)
            + (BOOST_SHIFT * boost if k == 1 else 0.0) for k in range(4)]
    fall = [r + DIST[seed] for r in rise]     # every fall DIST late of its rise: a 1 DIST wider
    return rise, fall


def fake_simulate(folder, corner, setup, title="", prepared=False):
    rise, fall = _true_edges(setup.seed, setup.quadrature_ps, setup.trims, setup.boost_code)
    r = _reading(rise, fall)
    return ub.UiResult(r.widths_1010_ps, r.spread_ps, setup, 30.0, reading=r)


def _stand_ins(monkeypatch, seen, log=None):
    def table(folder, corner, seed=None):
        seen.append("table")
        return _delays(corner)

    def detector(folder, corner):
        seen.append("detector")
        return _detector(corner)

    def cmp(folder, corner, seed):
        seen.append(f"cmp{seed}")
        return -0.5e-3 * seed

    def simulate(folder, corner, setup, title="", prepared=False):
        if log is not None:    # the decks run in the pool's worker processes: each one a line
            with open(log, "a") as f:
                f.write(json.dumps([setup.seed, setup.quadrature_ps, list(setup.trims), setup.term_code,
                                    setup.boost_code, title]) + "\n")
        return fake_simulate(folder, corner, setup, title)

    monkeypatch.setattr(clock_path, "phase_delays", table)
    monkeypatch.setattr(pd_bench, "detector", detector, raising=False)
    monkeypatch.setattr(pd_bench, "cmp_offset_v", cmp, raising=False)
    monkeypatch.setattr(ub, "simulate", simulate)
    monkeypatch.setattr(ub, "TRAINER", "stand_in")


T0 = {4.0: (16, 11, 16, 11), -4.0: (16, 21, 16, 21)}   # the rule on the stand-ins' nominal model


@pytest.mark.parametrize("given, workers, boost", [(False, 1, 4), (True, 2, 0)])
def test_seed_loop_on_stand_ins(tmp_path, monkeypatch, given, workers, boost):
    seen = []
    log = tmp_path / "decks.jsonl"
    _stand_ins(monkeypatch, seen, log)
    monkeypatch.setattr(ub, "MAX_PARALLEL", workers)
    kw = {"nominal": (_delays(), _detector())} if given else {}
    figs = ub.ui_spread_figures(tmp_path / "run", "tt", 15, boost, seeds=(1, 2, 3), **kw)
    tmp_path = tmp_path / "run"
    record = json.loads((tmp_path / ub.RECORD).read_text())
    jobs = set(record["job_cpu_s"])
    # seeds 1 and 2 (skewed) train away from T0 and run their judged decks; seed 3 (on the nominal
    # edges, its offsets and distortion cancelled by the pattern and its inverse) trains back to T0:
    # at boost code 0 its pad run (+4 ps) is its judged deck of that sign, at any other code its
    # judged decks run too; one pad run a seed (+4 ps), both signs trained (-4 ps on the model made
    # from the +4 ps run)
    reused = boost == 0
    expect = ({"cmp_seed1", "cmp_seed2", "cmp_seed3"}
              | {f"pad_seed{s}_p4" for s in (1, 2, 3)}
              | {f"train_seed{s}_{q}" for s in (1, 2, 3) for q in ("p4", "m4")}
              | {f"mode_train_seed{s}_{q}" for s in (1, 2, 3) for q in ("p4", "m4")}
              | {f"deck_seed{s}_{q}" for s in (1, 2, 3) for q in ("p4", "m4") if not (reused and s == 3 and q == "p4")}
              | (set() if given else {"table", "detector"}))
    assert jobs == expect, jobs
    assert record["workers"] == min(workers, ub.parallel_jobs()) and record["trainer"] == ["stand_in"]
    assert record["start_trims"] == {"p4": list(T0[4.0]), "m4": list(T0[-4.0])}
    assert record["pad_boost_code"] == 0 and record["boost_code"] == boost
    # every pad run at +4 ps (PAD_QUADRATURE_PS), its T0, the termination code 15 and boost code 0 (the training's)
    decks = [json.loads(line) for line in log.read_text().splitlines()]
    pads = [d for d in decks if "pad run" in d[5]]
    assert ub.PAD_QUADRATURE_PS == 4.0
    assert sorted((d[0], d[1]) for d in pads) == [(s, 4.0) for s in (1, 2, 3)]
    assert all(tuple(d[2]) == T0[d[1]] and d[3] == 15 and d[4] == 0 for d in pads)
    # every judged deck at T1 and the lane's codes (termination 15 and the boost code)
    judged = [d for d in decks if "pad run" not in d[5]]
    assert len(judged) == (5 if reused else 6) and all(d[3:5] == [15, boost] for d in judged)
    assert all(d[0] in (1, 2) and tuple(d[2]) != T0[d[1]] for d in judged if d[0] != 3)
    assert not reused or all((d[0], d[1]) != (3, 4.0) for d in judged)
    # a stand-in's figures are no row's: printed under their own name
    assert "ui_spread_ps" not in figs and len(figs["ui_spread_stand_in_ps"]) == 6
    assert figs["ui_spread_stand_in_worst_ps"] == max(figs["ui_spread_stand_in_ps"])
    assert figs["ui_pads_reused"] == (1 if reused else 0) and figs["ui_pad_quadrature_ps"] == 4.0
    # the worst distortion whatever its sign: seed 1's +0.3 ps against seed 2's -0.2 ps
    assert figs["ui_distortion_worst_ps"] == pytest.approx(max(abs(d) for d in DIST.values()))
    assert figs["ui_uncorrected_distortion_worst_ps"] == pytest.approx(max(abs(d) for d in DIST.values()))
    assert figs["ui_pad_offset_worst_mv"] == pytest.approx(1.0)
    for s in (1, 2, 3):
        for q, sign in ((4.0, "p4"), (-4.0, "m4")):
            tag = f"ui_seed{s}_{sign}"
            pos = [figs[f"{tag}_corrected_position_error{k}_ps"] for k in range(4)]
            dist = [figs[f"{tag}_uncorrected_distortion{k}_ps"] for k in range(4)]
            # the trims leave the positions within a step or two; the distortion stays the seed's
            assert max(abs(x) for x in pos) <= 2 * STEP + 1e-9
            assert dist == pytest.approx([DIST[s], -DIST[s], DIST[s], -DIST[s]], abs=1e-9)
            assert [figs[f"{tag}_start_trim{p}"] for p in (0, 90, 180, 270)] == list(T0[q])
            assert figs[f"{tag}_pad_reused"] == (1 if s == 3 and reused and q > 0 else 0)
            t1 = tuple(figs[f"{tag}_trim{p}"] for p in (0, 90, 180, 270))
            assert (t1 == T0[q]) == (s == 3)
            # the pad run at +4 ps, at T0 and boost code 0: boundary 1 where the seed's edges put it;
            # at -4 ps the model made from it puts boundary 1 where that sign's edges are at its T0
            # (the stand-ins' edges move by the nominal table's step: exactly)
            where = "pad" if q > 0 else "model"
            assert f"{tag}_{'model' if q > 0 else 'pad'}_rise1_ps" not in figs
            assert figs[f"{tag}_{where}_rise1_ps"] == pytest.approx(70.0 + q + SKEW[s][1] + STEP * (T0[q][1] - 16))
            assert figs[f"{tag}_{where}_fall3_ps"] == pytest.approx(150.0 + q + SKEW[s][3] + DIST[s]
                                                                    + STEP * (T0[q][3] - 16))
            # the judged figures are the deck's at T1 and the lane's boost code (boundary 1 moved by it)
            want = _reading(*_true_edges(s, q, t1, boost))
            assert [figs[f"{tag}_width{k}_ps"] for k in range(4)] == pytest.approx(list(want.widths_1010_ps))
            assert pos == pytest.approx(list(want.position_error_ps))
            case = record["results"][str(s)]["cases"][0 if q > 0 else 1]
            assert case["start_trims"] == list(T0[q]) and case["trims"] == list(t1)
            assert case["pad_reused"] == (s == 3 and reused and q > 0) and case["pad_quadrature_ps"] == 4.0
            assert case["pad_boost_code"] == 0 and case["boost_code"] == boost
            assert case["position_error_ps"] == pytest.approx(list(want.position_error_ps))
            assert case["distortion_ps"] == pytest.approx(list(want.distortion_ps))
            # beside it, each boundary's fall less its rise and the pads' offset, the judged deck's
            assert [figs[f"{tag}_distortion{k}_ps"] for k in range(4)] == pytest.approx([DIST[s]] * 4)
            assert figs[f"{tag}_pad_offset_mv"] == pytest.approx(want.dc_v * 1e3)
            assert case["fall_minus_rise_ps"] == pytest.approx([DIST[s]] * 4)
        assert figs[f"ui_seed{s}_cmp_offset_mv"] == pytest.approx(-0.5 * s)
    # the half-rate mode: one value a seed and sign in the row's order, each from its judged deck at
    # T1 (the mode's trim180, V0 alone on the same model, is T1's here: no edge moved), the mode's 1
    # from boundary 0's rise to boundary 2's fall; a stand-in's under its own name
    assert "mode_ui_spread_ps" not in figs and len(figs["mode_ui_spread_stand_in_ps"]) == 6
    k = 0
    for s in (1, 2, 3):
        for q, sign in ((4.0, "p4"), (-4.0, "m4")):
            tag = f"ui_seed{s}_{sign}"
            t1 = tuple(figs[f"{tag}_trim{p}"] for p in (0, 90, 180, 270))
            rise, fall = _true_edges(s, q, t1, boost)
            w1 = fall[2] - rise[0]
            assert [figs[f"mode_{tag}_width{j}_ps"] for j in range(2)] == pytest.approx([w1, T_PS - w1])
            assert figs["mode_ui_spread_stand_in_ps"][k] == pytest.approx(abs(2 * w1 - T_PS))
            assert [figs[f"mode_{tag}_trim{p}"] for p in (0, 90, 180, 270)] == [16, 16, t1[2], 16]
            assert figs[f"mode_{tag}_ck0_shift_ps"] == 0.0 and figs[f"mode_{tag}_ck180_shift_ps"] == 0.0
            case = record["results"][str(s)]["cases"][0 if q > 0 else 1]
            assert case["mode_trims"] == [16, 16, t1[2], 16] and case["mode_widths_ps"] == pytest.approx([w1, T_PS - w1])
            k += 1
    assert figs["mode_ui_spread_stand_in_worst_ps"] == max(figs["mode_ui_spread_stand_in_ps"])
    assert len(ub.mode_notes(figs)) == 6
    # the stored stage gives the same figures again (mode_from_record: the trainings, no deck)
    again, cost = ub.mode_from_record(record, tmp_path / "again")
    assert set(again) == {name for name in figs if name.startswith("mode_")} and cost["cpu_s"] >= 0.0
    for name, value in again.items():
        assert value == pytest.approx(figs[name]), name
    # seed 3 back at T0: at boost code 0 the value is the pad run's own widths; at code 4 the judged
    # deck's, boundary 1 BOOST_SHIFT x 4 later than the pad run's
    pad_w0 = _reading(*_true_edges(3, 4.0, T0[4.0])).widths_1010_ps[0]
    assert figs["ui_seed3_p4_width0_ps"] == pytest.approx(pad_w0 + BOOST_SHIFT * boost)
    # +4 ps: the Q pair late, so its trims fall below 16; -4 ps: above
    assert figs["ui_seed1_p4_trim90"] < 16 < figs["ui_seed1_m4_trim90"]
    assert figs["ui_seed2_p4_trim270"] < 16 < figs["ui_seed2_m4_trim270"]
    assert figs["ui_seed1_p4_trim0"] == 16
    notes = ub.trims_notes(figs)
    assert len(notes) == 6 and notes[4].startswith("seed3 +4 ps: ") and "T0 16/11/16/11 -> T1 16/11/16/11" in notes[4]
    assert notes[4].endswith("the pad run is the judged deck" if reused else "judged deck run at T1 and the lane's codes")
    assert notes[0].endswith("judged deck run at T1 and the lane's codes")
    with pytest.raises(ValueError):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 1))
    # the plot reads the record: before (the pad run at T0) and after; its footer names the run given
    png = tmp_path / "ui_widths.png"
    ub.plot([tmp_path], png, "a test run")
    assert png.stat().st_size > 10_000
    with pytest.raises(ub.UiBenchError):
        ub.plot([tmp_path / "nothing"], png, "a test run")
    with pytest.raises(ub.UiBenchError):
        ub.plot([tmp_path], png, " ")


def test_trims_notes_refuse_a_missing_figure():
    figs = {"ui_spread_ps": [1.2, 0.9], "ui_seed4_p4_pad_reused": 1, "ui_seed4_m4_pad_reused": 0,
            "ui_seed4_p4_trim_timeouts": 0, "ui_seed4_m4_trim_timeouts": 1}
    for tag, t0, t1 in (("ui_seed4_p4", (16, 12, 15, 12), (16, 12, 15, 12)), ("ui_seed4_m4", (16, 20, 15, 20),
                                                                              (16, 19, 15, 21))):
        for p, a, b in zip((0, 90, 180, 270), t0, t1):
            figs[f"{tag}_start_trim{p}"], figs[f"{tag}_trim{p}"] = a, b
    notes = ub.trims_notes(figs)
    assert notes == ["seed4 +4 ps: 1.200 ps; T0 16/12/15/12 -> T1 16/12/15/12; the pad run is the judged deck",
                     "seed4 -4 ps: 0.900 ps; T0 16/20/15/20 -> T1 16/19/15/21; judged deck run at T1 and the "
                     "lane's codes; 1 trim visit(s) timed out, the safe code left"]
    del figs["ui_seed4_m4_trim270"]
    with pytest.raises(KeyError):
        ub.trims_notes(figs)
    with pytest.raises(KeyError):
        ub.trims_notes({"ui_spread_ps": [1.0], **{k: v for k, v in figs.items() if k != "ui_spread_ps"}})


def test_a_timed_out_training_is_judged_at_the_trims_it_left(tmp_path, monkeypatch):
    """A trim visit's time-out is a training outcome: the judged deck runs at the trims the logic
    left (the safe code), and the flag is printed beside the value."""
    _stand_ins(monkeypatch, [])
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    real = ub.train
    left = (16, 16, 16, 16)

    def train(folder, corner, model, boost_code, term_code):
        if model.seed == 2 and model.quadrature_ps > 0:
            return ub.Trained(left, {"term_timeout": 0, "trim90_timeout": 1, "trim180_timeout": 0,
                                     "trim270_timeout": 1, "boost_timeout": 0}, "stand_in")
        return real(folder, corner, model, boost_code, term_code)

    monkeypatch.setattr(ub, "train", train)
    figs = ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=(_delays(), _detector()))
    assert figs["ui_seed2_p4_trim_timeouts"] == 2
    assert figs["ui_seed2_m4_trim_timeouts"] == 0 and figs["ui_seed1_p4_trim_timeouts"] == 0
    assert figs["ui_trainings_timed_out"] == 1
    assert [figs[f"ui_seed2_p4_trim{p}"] for p in (0, 90, 180, 270)] == list(left)
    # the value is the judged deck's at the trims left (the row's order: seed 1 +4, -4, seed 2 +4, -4)
    want = _reading(*_true_edges(2, 4.0, left, 4))
    assert figs["ui_spread_stand_in_ps"][2] == pytest.approx(want.spread_ps)
    assert figs["ui_spread_stand_in_ps"][2] != pytest.approx(figs["ui_spread_stand_in_ps"][3])
    notes = ub.trims_notes(figs)
    assert notes[2].endswith("2 trim visit(s) timed out, the safe code left")
    assert "timed out" not in notes[0] + notes[1] + notes[3]


def test_started_pad_runs_must_be_at_the_codes_and_the_nominal_model_s_trims(tmp_path, monkeypatch):
    _stand_ins(monkeypatch, [])
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    nominal = (_delays(), _detector())
    runs = ub.Runs(tmp_path, "tt", seeds=(3,))
    runs.pads(15, T0)
    assert runs.boost_code == ub.PAD_BOOST_CODE == 0  # the training's boost code, whatever the lane's
    with pytest.raises(ValueError):
        runs.pads(15, T0)                             # once
    with pytest.raises(ValueError):                   # another termination code than the pad runs'
        ub.ui_spread_figures(tmp_path, "tt", 16, 4, seeds=(3,), nominal=nominal, runs=runs)
    runs = ub.Runs(tmp_path, "tt", seeds=(3,))
    runs.pads(15, {4.0: (16, 12, 16, 11), -4.0: T0[-4.0]})
    with pytest.raises(ub.UiBenchError, match="nominal model"):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(3,), nominal=nominal, runs=runs)
    runs = ub.Runs(tmp_path, "tt", seeds=(3,))
    with pytest.raises((KeyError, ValueError)):      # both signs' trims, 5-bit
        runs.pads(15, {4.0: T0[4.0]})
    with pytest.raises(ValueError):
        runs.pads(15, {4.0: T0[4.0], -4.0: (16, 33, 16, 16)})
    runs.stop()
    runs = ub.Runs(tmp_path, "tt", seeds=(3,))
    runs.boost_code = 4                               # pad runs at another code than the training's
    with pytest.raises(ValueError, match="boost code"):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(3,), nominal=nominal, runs=runs)
    # the pad runs started at the termination code serve any lane boost code: at 4 the judged decks
    # run (seed 3 trains back to T0), at 0 the +4 ps pad run is its judged deck (the -4 ps one runs)
    for boost, reused in ((4, 0), (0, 1)):
        runs = ub.Runs(tmp_path, "tt", seeds=(3,))
        runs.pads(15, T0)
        figs = ub.ui_spread_figures(tmp_path, "tt", 15, boost, seeds=(3,), nominal=nominal, runs=runs)
        assert figs["ui_pads_reused"] == reused and len(figs["ui_spread_stand_in_ps"]) == 2


def test_seed_loop_refuses_nominal_of_another_corner_or_a_seed(tmp_path, monkeypatch):
    _stand_ins(monkeypatch, [])
    with pytest.raises(ValueError):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1,), nominal=(_delays("ss"), _detector("ss")))
    with pytest.raises(ValueError):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1,),
                             nominal=(dataclasses.replace(_delays(), seed=4), _detector()))


def test_seed_loop_fails_when_a_deck_or_a_comparator_fails(tmp_path, monkeypatch):
    _stand_ins(monkeypatch, [])
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)

    def failing(folder, corner, setup, title="", prepared=False):
        if setup.seed == 2 and "trims from the logic" in title:
            raise ub.UiBenchError("the pad's UI widths can't be read")
        return fake_simulate(folder, corner, setup)

    monkeypatch.setattr(ub, "simulate", failing)
    with pytest.raises(ub.UiBenchError, match="deck_seed2"):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=(_delays(), _detector()))
    assert not (tmp_path / ub.RECORD).exists()
    monkeypatch.setattr(ub, "simulate", fake_simulate)
    monkeypatch.setattr(pd_bench, "cmp_offset_v", lambda f, c, s: 1 / 0, raising=False)
    with pytest.raises(ub.UiBenchError, match="cmp_seed1"):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1,), nominal=(_delays(), _detector()))


def test_the_rtl_trainer_refuses_a_logic_bench_without_the_new_model(tmp_path, monkeypatch):
    from benches.logic import logic_bench

    monkeypatch.setattr(ub, "TRAINER", "rtl")
    monkeypatch.delattr(logic_bench, "expected_trims", raising=False)
    m = ub.pad_model(_reading((30.0, 74.0, 110.0, 154.0), (30.0, 74.0, 110.0, 154.0)), _delays(), _detector(),
                     0.0, "tt", 1, 4.0, ref_trims=(16,) * 4)
    with pytest.raises(ub.UiBenchError, match="expected_trims"):
        ub.train(tmp_path, "tt", m, 0, 15)


def test_the_command_line_refuses_no_jobs_and_a_plot_without_a_run(tmp_path, capsys):
    with pytest.raises(SystemExit):
        ub.main(["run", "--corner", "tt", "--out", str(tmp_path), "--term", "15", "--boost", "4", "--jobs", "0"])
    with pytest.raises(SystemExit):
        ub.main(["plot", str(tmp_path)])


def test_seeded_decks_carry_every_driver_draw(tmp_path):
    """The seeded copy of bandboost_tx draws dcc, phase_det, mux4, predrv, dcdrv and booster."""
    from bandboost import mismatch, spice

    spice.prepare(tmp_path, "tt", ub.LEAVES)
    text, top = ub.seeded_text(tmp_path, 2)
    subs = mismatch.parse(text)
    assert top == "bandboost_tx__s2"
    for name in ("mux4__s2", "predrv__s2", "dcdrv__s2", "booster__s2", "tx_drv__s2", "cmp__phase_det_xcmp__s2",
                 "dcc_dly__dcc_xd90__s2"):
        assert name in subs, name
    assert "pd_sense" in ub.LEAVES and "pd_xor" not in ub.LEAVES


def _sleeper(path: str) -> int:
    import subprocess
    proc = subprocess.Popen(["sleep", "30"])
    with open(path, "w") as f:
        f.write(str(proc.pid))
    proc.wait()
    return 0


def test_stopping_the_runs_ends_their_simulator(tmp_path, monkeypatch):
    """A job still running when the runs stop (a failure elsewhere): its worker and the program it
    runs end, at once."""
    import os
    import time
    monkeypatch.setattr(pd_bench, "cmp_offset_v", lambda f, c, s: 0.0, raising=False)
    monkeypatch.setattr(ub, "MAX_PARALLEL", 2)
    runs = ub.Runs(tmp_path, "tt", seeds=(1,))
    pid_file = tmp_path / "pid"
    runs.submit("deck", (1, 4.0), _sleeper, str(pid_file))
    for _ in range(200):
        if pid_file.exists() and pid_file.read_text():
            break
        time.sleep(0.02)
    pid = int(pid_file.read_text())
    start = time.monotonic()
    runs.stop()
    assert time.monotonic() - start < 10

    def alive(p):
        try:
            with open(f"/proc/{p}/stat") as f:
                return f.read().rsplit(")", 1)[1].split()[0] != "Z"
        except OSError:
            return False
    for _ in range(100):
        if not alive(pid):
            break
        time.sleep(0.05)
    assert not alive(pid)


def test_window_times_are_the_same_at_every_boost_code():
    plain = ub.window_times("ff", 0)
    assert plain == {"t_measure_s": ub.T_MEASURE_S, "t_switch_s": ub.T_SWITCH_S,
                     "t_measure2_s": ub.T_MEASURE2_S}
    assert ub.window_times("ss", 0)["t_measure2_s"] == ub.T_MEASURE2_SS_S
    assert ub.T_MEASURE2_SS_S != ub.T_MEASURE2_S
    for code in range(8):
        assert ub.window_times("ff", code) == plain
        assert ub.window_times("ss", code) == ub.window_times("ss", 0)
    boosted = ub.window_times("ss", 7)
    ub.UiSetup(25, 7, (16, 16, 16, 16), 4.0, 1, **boosted)  # a valid deck's times
    for bad in (-1, 8, 2.0, True, None, "7"):
        with pytest.raises(ValueError):
            ub.window_times("tt", bad)


def _two_run_record(plant_ps=0.0):
    """A record of one seed with a pad run of each sign on the stand-ins' linear edges (seed 1), the
    -4 ps run's boundary 1 plant_ps later than the linear edges put it (its rise and fall)."""
    cases = []
    for q in (4.0, -4.0):
        rise, fall = _true_edges(1, q, T0[q])
        if q < 0:
            rise[1] += plant_ps
            fall[1] += plant_ps
        m = ub.pad_model(_reading(rise, fall), _delays(), _detector(), -0.5e-3, "tt", 1, q, ref_trims=T0[q])
        t1 = (16,) + tuple(int(t) for t in logic_bench.expected_trims(m))
        judged = _reading(*_true_edges(1, q, t1)).widths_1010_ps
        cases.append({"quadrature_ps": q, "start_trims": list(T0[q]), "trims": list(t1), "widths_ps": list(judged),
                      "model": ub._fields(m)})
    return {"seeds": [1], "corner": "tt", "results": {"1": {"cases": cases}}}


def test_sign_check_known_answer_and_refusals():
    rows = ub.sign_check(json.loads(json.dumps(_two_run_record(), default=float)))
    assert len(rows) == 1 and rows[0]["seed"] == 1 and rows[0]["quadrature_ps"] == -4.0
    # linear edges: the -4 ps model made from the +4 ps run is the -4 ps run's own
    assert rows[0]["cross_ps"] == pytest.approx(0.0, abs=1e-9)
    assert rows[0]["rule_one"] == rows[0]["rule_two"] == tuple(rows[0]["trims"])
    assert rows[0]["placement_one_ps"] == pytest.approx(rows[0]["placement_two_ps"], abs=1e-9)
    # a -4 ps run 0.3 ps off the linear edges on boundary 1: the made model misses it by 0.3 ps
    planted = ub.sign_check(json.loads(json.dumps(_two_run_record(0.3), default=float)))
    assert planted[0]["cross_ps"] == pytest.approx(0.3, abs=1e-9)
    # from the -4 ps run the +4 ps model: the same size, the other sign
    back = ub.sign_check(json.loads(json.dumps(_two_run_record(0.3), default=float)), from_q=-4.0)
    assert back[0]["quadrature_ps"] == 4.0 and back[0]["cross_ps"] == pytest.approx(0.3, abs=1e-9)
    # a record of one pad run a seed (the -4 ps case's model made from the +4 ps run), one sign
    # missing, or no record at all: refused
    one = _two_run_record()
    one["results"]["1"]["cases"][1]["pad_quadrature_ps"] = 4.0
    with pytest.raises(ub.UiBenchError, match="own pad run"):
        ub.sign_check(one)
    half = _two_run_record()
    half["results"]["1"]["cases"].pop()
    with pytest.raises(ub.UiBenchError, match="both signs"):
        ub.sign_check(half)
    broken = _two_run_record()
    del broken["results"]["1"]["cases"][0]["model"]["delay_ps"]
    with pytest.raises(ub.UiBenchError):
        ub.sign_check(broken)
    with pytest.raises(ub.UiBenchError):
        ub.sign_check({})


# ---------------------------------------------------------------- the half-rate mode's UI widths

# every boundary's rise and fall distinct, so that a swapped edge, a rise for a fall or another
# boundary gives another answer: the mode's 1 is FALL_M[2] - RISE_M[0] = 80.6 ps
RISE_M = (93.3, 133.5, 173.2, 213.9)
FALL_M = (93.6, 133.1, 173.9, 213.4)
# unequal steps a phase: 0.8 ps a code on phase 0, 1.3 on 180, 3 on 90 and 270 (which must not enter)
MODE_TABLE = (tuple(20.0 + 0.8 * c for c in range(32)), tuple(20.0 + 3.0 * c for c in range(32)),
              tuple(21.0 + 1.3 * c for c in range(32)), tuple(20.0 + 3.0 * c for c in range(32)))


def test_mode_widths_known_answer():
    m = ub.mode_widths(_reading(RISE_M, FALL_M), (16, 11, 17, 10), (16, 16, 17, 16), MODE_TABLE)
    # the 1 from boundary 0's rise to boundary 2's fall: not fall0 -> rise2 (79.6), not the means (79.9),
    # not a 25 Gb/s UI (40 ps); the spread is the two widths' difference (1.2 ps, not half or twice it)
    assert m.widths_ps == pytest.approx((80.6, 79.4))
    assert m.spread_ps == pytest.approx(1.2)
    assert m.rise0_ps == pytest.approx(93.3) and m.fall2_ps == pytest.approx(173.9)
    assert m.shift_ps == (0.0, 0.0)      # the mode's trim0 and trim180 are T1's: the deck's edges
    # the other sign of the same error: the 1 short by as much
    short = ub.mode_widths(_reading(RISE_M, (93.6, 133.1, 172.7, 213.4)), (16, 11, 17, 10), (16, 16, 17, 16),
                           MODE_TABLE)
    assert short.widths_ps == pytest.approx((79.4, 80.6)) and short.spread_ps == pytest.approx(1.2)


def test_mode_widths_move_an_edge_by_the_nominal_table():
    # the mode's trim180 two codes below T1's: ck180's edge 2 x 1.3 ps earlier, the 1 shorter by as much;
    # trim90 and trim270 (16 against 11 and 10, 3 ps a code) make no data edge and move nothing
    m = ub.mode_widths(_reading(RISE_M, FALL_M), (16, 11, 17, 10), (16, 16, 15, 16), MODE_TABLE)
    assert m.shift_ps == pytest.approx((0.0, -2.6))
    assert m.widths_ps == pytest.approx((78.0, 82.0)) and m.spread_ps == pytest.approx(4.0)
    # trim0 one code up: ck0's edge 0.8 ps later, the 1 shorter by 0.8 ps
    m0 = ub.mode_widths(_reading(RISE_M, FALL_M), (16, 11, 17, 10), (17, 16, 17, 16), MODE_TABLE)
    assert m0.shift_ps == pytest.approx((0.8, 0.0)) and m0.widths_ps == pytest.approx((79.8, 80.2))
    # and the other way round (the mode's trim180 above T1's): later, the 1 longer
    up = ub.mode_widths(_reading(RISE_M, FALL_M), (16, 11, 15, 10), (16, 16, 17, 16), MODE_TABLE)
    assert up.shift_ps == pytest.approx((0.0, 2.6)) and up.widths_ps == pytest.approx((83.2, 76.8))


def test_mode_widths_refuse_a_missing_or_garbled_input():
    good = _reading(RISE_M, FALL_M)
    t1, tm = (16, 11, 17, 10), (16, 16, 17, 16)
    for reading in (None, ub.PadReading(RISE_M[:3], FALL_M, (40.0,) * 4, (40.0,) * 4, 0.15, 0.0, 30.0),
                    _reading((float("nan"),) + RISE_M[1:], FALL_M)):
        with pytest.raises(ub.UiBenchError):
            ub.mode_widths(reading, t1, tm, MODE_TABLE)
    # a boundary's crossing of another period or boundary in place of boundary 2's fall: 120 ps is no
    # mode UI
    with pytest.raises(ub.UiBenchError, match="not two UIs"):
        ub.mode_widths(_reading(RISE_M, (93.6, 133.1, 213.3, 213.4)), t1, tm, MODE_TABLE)
    for table in (MODE_TABLE[:3], (MODE_TABLE[0][:31],) + MODE_TABLE[1:],
                  (tuple(reversed(MODE_TABLE[0])),) + MODE_TABLE[1:], ((float("nan"),) * 32,) + MODE_TABLE[1:], None):
        with pytest.raises(ub.UiBenchError):
            ub.mode_widths(good, t1, tm, table)
    for bad in ((16, 16, 17), (16, 16, 32, 16), (16, 16, 16.5, 16), (True, 16, 17, 16), (-1, 16, 17, 16)):
        with pytest.raises(ValueError):
            ub.mode_widths(good, t1, bad, MODE_TABLE)
        with pytest.raises(ValueError):
            ub.mode_widths(good, bad, tm, MODE_TABLE)


def _mode_case(seed, q, spread_half, trims=(16, 16, 17, 16), flags=None, trainer="rtl", shift=(0.0, 0.0)):
    w = 80.0 + spread_half
    return {"seed": seed, "quadrature_ps": q,
            "mode": ub.ModeWidths((w, 160.0 - w), 93.0, 93.0 + w, shift),
            "mode_trained": ub.Trained(trims, flags or {"trim180_timeout": 0}, trainer)}


@pytest.mark.parametrize("order", [(0.6, -0.15), (-0.15, 0.6)])
def test_mode_figures_in_the_row_s_order_and_the_worst_in_both_orders(order):
    cases = [_mode_case(2, 4.0, order[0]), _mode_case(2, -4.0, order[1], trims=(16, 16, 15, 16),
                                                      flags={"trim180_timeout": 1}, shift=(0.0, -1.6))]
    figs = ub.mode_figures(cases)
    assert figs["mode_ui_spread_ps"] == pytest.approx([2 * abs(order[0]), 2 * abs(order[1])])
    assert figs["mode_ui_spread_worst_ps"] == pytest.approx(1.2)     # whichever case holds it
    assert figs["mode_ui_seed2_p4_width0_ps"] == pytest.approx(80.0 + order[0])
    assert figs["mode_ui_seed2_m4_width1_ps"] == pytest.approx(80.0 - order[1])
    assert [figs[f"mode_ui_seed2_m4_trim{p}"] for p in (0, 90, 180, 270)] == [16, 16, 15, 16]
    assert figs["mode_ui_seed2_m4_trim_timeouts"] == 1 and figs["mode_ui_seed2_p4_trim_timeouts"] == 0
    assert figs["mode_ui_seed2_m4_ck180_shift_ps"] == -1.6 and figs["mode_ui_seed2_p4_ck180_shift_ps"] == 0.0
    notes = ub.mode_notes(figs)
    assert notes[0] == (f"seed2 +4 ps: mode {2 * abs(order[0]):.3f} ps ({80 + order[0]:.3f} / {80 - order[0]:.3f} ps); "
                        f"mode trims 16/16/17/16; ck0's and ck180's edges the judged deck's")
    assert notes[1].endswith("mode trims 16/16/15/16; ck180's edge moved -1.600 ps by the nominal delay table; "
                             "1 trim visit(s) timed out, the safe code left")
    # a stand-in's training: its own names, no row's
    stand = ub.mode_figures([_mode_case(1, 4.0, 0.2, trainer="stand_in"), _mode_case(1, -4.0, 0.1)])
    assert "mode_ui_spread_ps" not in stand and stand["mode_ui_spread_stand_in_worst_ps"] == pytest.approx(0.4)
    assert len(ub.mode_notes(stand)) == 2


def test_mode_figures_and_notes_refuse_a_missing_case_or_figure():
    with pytest.raises(ub.UiBenchError):
        ub.mode_figures([])
    broken = _mode_case(1, 4.0, 0.2)
    del broken["mode_trained"]
    with pytest.raises(ub.UiBenchError):
        ub.mode_figures([broken])
    with pytest.raises(ub.UiBenchError):
        ub.mode_figures([{**_mode_case(1, 4.0, 0.2), "mode": None}])
    figs = ub.mode_figures([_mode_case(1, 4.0, 0.2), _mode_case(1, -4.0, 0.1)])
    del figs["mode_ui_seed1_m4_trim180"]
    with pytest.raises(KeyError):
        ub.mode_notes(figs)
    figs = ub.mode_figures([_mode_case(1, 4.0, 0.2), _mode_case(1, -4.0, 0.1)])
    figs["mode_ui_spread_ps"].append(0.5)
    with pytest.raises(KeyError):
        ub.mode_notes(figs)


def test_the_mode_s_stand_in_trains_trim180_alone(tmp_path, monkeypatch):
    """Boundary 2 1.6 ps late (two codes of 0.8 ps), boundaries 1 and 3 4 ps late: in the mode V0 alone
    moves trim180 two codes down; trim90 and trim270 stay at 16 whatever boundaries 1 and 3 do."""
    monkeypatch.setattr(ub, "TRAINER", "stand_in")
    rise = [30.0, 74.0, 111.6, 154.0]
    fall = [r + d for r, d in zip(rise, (0.6, -0.4, 0.6, -0.4))]
    m = ub.pad_model(_reading(rise, fall), _delays(), _detector(), 3e-3, "tt", 1, 4.0, ref_trims=(16,) * 4)
    trained = ub.train_mode(tmp_path, "tt", m, 0, 15)
    assert trained.trims == (16, 16, 14, 16) and trained.trainer == "stand_in"
    assert not any(trained.flags.values())


def test_the_mode_s_rtl_trainer_needs_the_logic_bench_s_mode(tmp_path, monkeypatch):
    monkeypatch.setattr(ub, "TRAINER", "rtl")
    m = ub.pad_model(_reading((30.0, 74.0, 110.0, 154.0), (30.0, 74.0, 110.0, 154.0)), _delays(), _detector(),
                     0.0, "tt", 1, 4.0, ref_trims=(16,) * 4)

    def without(folder, corner, replica, cmp_offset_v, boost_code, model, term_override=None, trim0_override=None):
        raise AssertionError("never called")

    monkeypatch.setattr(logic_bench, "train", without)
    with pytest.raises(ub.UiBenchError, match="half"):
        ub.train_mode(tmp_path, "tt", m, 0, 15)
    asked = []

    def with_half(folder, corner, replica, cmp_offset_v, boost_code, model, term_override=None, trim0_override=None,
                  half=False):
        asked.append((corner, boost_code, term_override, half))
        return logic_bench.TrainResult(15, boost_code, (16, 16, 18, 16), {"trim180_timeout": 0}, 100)

    monkeypatch.setattr(logic_bench, "train", with_half)
    trained = ub.train_mode(tmp_path, "tt", m, 6, 15)
    assert asked == [("tt", 6, 15, True)] and trained.trims == (16, 16, 18, 16) and trained.trainer == "rtl"


def _mode_record():
    """A stored stage of one seed on the stand-ins' linear edges: each sign's model, T1 and judged reading."""
    cases = []
    for q in (4.0, -4.0):
        m = ub.pad_model(_reading(*_true_edges(1, q, T0[q])), _delays(), _detector(), -0.5e-3, "tt", 1, q,
                         ref_trims=T0[q])
        t1 = (16,) + tuple(int(t) for t in logic_bench.expected_trims(m))
        cases.append({"quadrature_ps": q, "trims": list(t1), "judged": ub._fields(_reading(*_true_edges(1, q, t1))),
                      "model": ub._fields(m)})
    return json.loads(json.dumps({"seeds": [1], "corner": "tt", "term_code": 15, "boost_code": 4,
                                  "results": {"1": {"cases": cases}}}, default=float))


def test_mode_from_record_known_answer_and_refusals(tmp_path, monkeypatch):
    monkeypatch.setattr(ub, "TRAINER", "stand_in")
    record = _mode_record()
    figs, cost = ub.mode_from_record(record, tmp_path)
    for k, case in enumerate(record["results"]["1"]["cases"]):
        rise, fall = _true_edges(1, case["quadrature_ps"], tuple(case["trims"]))
        assert figs["mode_ui_spread_stand_in_ps"][k] == pytest.approx(abs(2 * (fall[2] - rise[0]) - T_PS))
    assert set(cost) == {"cpu_s", "wall_s"}
    for spoil in (lambda r: r.pop("term_code"), lambda r: r["results"]["1"]["cases"].pop(),
                  lambda r: r["results"]["1"]["cases"][0].pop("judged"),
                  lambda r: r["results"]["1"]["cases"][1]["judged"].pop("fall_ps"),
                  lambda r: r["results"]["1"]["cases"][0].pop("trims"),
                  lambda r: r["results"]["1"]["cases"][0]["model"].pop("delay_ps"),
                  lambda r: r["results"]["1"]["cases"][0]["model"].update(corner="ss"),
                  lambda r: r["results"]["1"]["cases"][1]["model"].update(quadrature_ps=4.0),
                  lambda r: r.update(results={})):
        bad = _mode_record()
        spoil(bad)
        with pytest.raises(ub.UiBenchError):
            ub.mode_from_record(bad, tmp_path)


def test_the_mode_widths_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(ub, "TRAINER", ub.TRAINER)      # the command line sets it: restored after the test
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / ub.RECORD).write_text(json.dumps(_mode_record()))
    assert ub.main(["mode-widths", str(folder), "--out", str(tmp_path / "out"), "--trainer", "stand_in"]) == 0
    out = capsys.readouterr().out
    assert len(re.findall(r"^mode_ui_spread_stand_in_ps = ", out, re.M)) == 2
    assert "# tt seed1 +4 ps: mode " in out and "# tt: the mode's trainings took " in out
    with pytest.raises(ub.UiBenchError):                   # no record there
        ub.main(["mode-widths", str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--trainer", "stand_in"])
    with pytest.raises(ub.UiBenchError, match="one record a corner"):
        ub.main(["mode-widths", str(folder), str(folder), "--out", str(tmp_path / "out"), "--trainer", "stand_in"])


def test_seed_loop_moves_ck180_where_the_mode_s_trim180_is_not_t1_s(tmp_path, monkeypatch):
    """A mode training that leaves trim180 one code above T1's (seed 1, +4 ps): that case's ck180 edge
    is moved by the nominal table (0.8 ps a code), the others are the judged decks' own; a mode
    training that fails fails the stage, naming it."""
    _stand_ins(monkeypatch, [])
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    real = ub.train_mode

    def train_mode(folder, corner, model, boost_code, term_code):
        got = real(folder, corner, model, boost_code, term_code)
        if model.seed == 1 and model.quadrature_ps > 0:
            return ub.Trained((16, 16, got.trims[2] + 1, 16), got.flags, got.trainer)
        return got

    monkeypatch.setattr(ub, "train_mode", train_mode)
    figs = ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=(_delays(), _detector()))
    assert figs["mode_ui_seed1_p4_ck180_shift_ps"] == pytest.approx(STEP)
    assert figs["mode_ui_seed1_p4_trim180"] == figs["ui_seed1_p4_trim180"] + 1
    rise, fall = _true_edges(1, 4.0, tuple(figs[f"ui_seed1_p4_trim{p}"] for p in (0, 90, 180, 270)), 4)
    assert figs["mode_ui_seed1_p4_width0_ps"] == pytest.approx(fall[2] + STEP - rise[0])
    assert figs["mode_ui_spread_stand_in_ps"][0] == pytest.approx(abs(2 * (fall[2] + STEP - rise[0]) - T_PS))
    for tag in ("seed1_m4", "seed2_p4", "seed2_m4"):
        assert figs[f"mode_ui_{tag}_ck180_shift_ps"] == 0.0 and figs[f"mode_ui_{tag}_ck0_shift_ps"] == 0.0
    assert "ck180's edge moved +0.800 ps by the nominal delay table" in ub.mode_notes(figs)[0]

    def failing(folder, corner, model, boost_code, term_code):
        if model.seed == 2:
            raise ub.UiBenchError("the logic bench does not train in the half-rate mode")
        return real(folder, corner, model, boost_code, term_code)

    monkeypatch.setattr(ub, "train_mode", failing)
    with pytest.raises(ub.UiBenchError, match="mode_train_seed2"):
        ub.ui_spread_figures(tmp_path / "fails", "tt", 15, 4, seeds=(1, 2), nominal=(_delays(), _detector()))
    assert not (tmp_path / "fails" / ub.RECORD).exists()
