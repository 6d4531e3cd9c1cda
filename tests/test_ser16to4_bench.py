"""Known-answer tests of the checks in ser16to4_prbs.py, on synthetic waveforms (no simulator).

    python3 -m pytest -q tests/test_ser16to4_bench.py

The synthetic block: ck at 6.25 GHz; ckw rising 45 ps after every fourth ck edge; the bench's words
on d0..d15 60 ps after each ckw edge; q<k> carrying the word taken on the third ck edge after the
one that raised ckw, 32 ps after each ck edge (all edges 10 ps ramps). The supply draws a steady
100 uA (70 uW at 0.7 V); the ck pin draws the charge of 0.5 fF and d0 that of 0.2 fF.
"""
from __future__ import annotations

import numpy as np
import pytest

from benches.blocks import ser16to4_prbs as sp
from bandboost import prbs, spice

VDD = 0.7
DT = 0.5e-12
RAMP = 10e-12
T_CK0 = 100e-12  # first ck edge (mid-ramp)
CK_TO_CKW = 45e-12
CK_TO_Q = 32e-12
N_WORDS = 12
FIRST_WORD = 5  # index of the word launched on the first ckw edge
C_CK = 0.5e-15
C_D0 = 0.2e-15
WORDS = prbs.words(prbs.prbs7(127 * 16), 16)


def ramp_wave(t, edges, levels, start):
    """A 0/VDD wave that moves to levels[i] at edges[i] (mid-ramp), linear ramps of RAMP."""
    v = np.full_like(t, start * VDD)
    for e, lev in zip(edges, levels):
        prev = np.interp(e - RAMP / 2, t, v)
        target = lev * VDD
        m = t >= e - RAMP / 2
        frac = np.clip((t[m] - (e - RAMP / 2)) / RAMP, 0, 1)
        v[m] = prev + (target - prev) * frac
    return v


def synthetic(latency_edges=3, swap=None, flip=None):
    tstop = T_CK0 + (N_WORDS + 4) * sp.WORD_S
    t = np.arange(0, tstop, DT)
    ck_edges = T_CK0 + sp.PERIOD_S * np.arange(int(tstop / sp.PERIOD_S) + 1)
    ck_rise = ck_edges
    ck_fall = ck_edges + sp.PERIOD_S / 2
    ev = sorted([(e, 1) for e in ck_rise] + [(e, 0) for e in ck_fall])
    w = {"time": t}
    w["v(ck)"] = ramp_wave(t, [e for e, _ in ev], [lv for _, lv in ev], 0)
    w["v(xser.ckl)"] = ramp_wave(t, [e + 13e-12 for e, _ in ev], [lv for _, lv in ev], 0)
    ckw_edges = ck_rise[::4] + CK_TO_CKW
    evw = sorted([(e, 1) for e in ckw_edges] + [(e + sp.WORD_S / 2, 0) for e in ckw_edges])
    w["v(ckw)"] = ramp_wave(t, [e for e, _ in evw], [lv for _, lv in evw], 0)
    # the words on the d pins; the first word is there from t = 0
    d_edges = ckw_edges + 60e-12
    d_words = [WORDS[(FIRST_WORD + n) % 127] for n in range(len(d_edges))]
    start_word = WORDS[(FIRST_WORD - 1) % 127]
    for k in range(16):
        w[f"v(d{k})"] = ramp_wave(t, d_edges, [(x >> k) & 1 for x in d_words], (start_word >> k) & 1)
    # q: for each ckw edge n, the word is taken at ck edge 4n + latency_edges, output from there
    q_levels = {k: [] for k in range(4)}
    q_edges = []
    for n, word in enumerate(d_words):
        cap = 4 * n + latency_edges
        for p in range(4):
            if cap + p >= len(ck_rise):
                break
            q_edges.append(ck_rise[cap + p] + CK_TO_Q)
            for k in range(4):
                q_levels[k].append((word >> (4 * p + k)) & 1)
    for k in range(4):
        levels = list(q_levels[k])
        if flip is not None and flip[0] == k:
            levels[flip[1]] ^= 1
        w[f"v(q{k})"] = ramp_wave(t, q_edges[: len(levels)], levels, 0)
    if swap:
        a, b = swap
        w[f"v(q{a})"], w[f"v(q{b})"] = w[f"v(q{b})"], w[f"v(q{a})"]
    w["i(vdd)"] = np.full_like(t, -100e-6)
    w["i(vck)"] = -C_CK * np.gradient(w["v(ck)"], t)
    w["v(v0)"] = w["v(d0)"] + 100.0 * C_D0 * np.gradient(w["v(d0)"], t)
    w["v(v12)"] = w["v(d12)"].copy()
    return w


def test_crossings_of_a_known_ramp():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) / 40e-12, 0, 1) * VDD  # crosses VDD/2 at 40 ps
    assert sp.crossings(t, v, VDD / 2, "rise") == pytest.approx([40e-12], abs=1e-15)
    assert len(sp.crossings(t, v, VDD / 2, "fall")) == 0


def test_right_stream_has_no_error_and_known_figures():
    r = sp.analyse(synthetic(), VDD, WORDS, 8, None)
    assert r.errors == 0
    assert r.bits == 8 * 16
    f = r.figures
    assert f["ck_to_q_ps"] == pytest.approx(CK_TO_Q * 1e12, abs=0.5)  # 1 ps sampling of a 10 ps ramp
    assert f["ck_to_ckw_ps"] == pytest.approx(CK_TO_CKW * 1e12, abs=0.5)
    assert f["ser_power_uw"] == pytest.approx(70.0, rel=1e-3)  # 100 uA from 0.7 V
    assert f["c_in_ck_ff"] == pytest.approx(C_CK * 1e15, rel=0.05)  # the ramp's ends are inside the window
    assert f["c_in_d0_ff"] == pytest.approx(C_D0 * 1e15, rel=0.05)
    # the ckl edge that takes a word: 3 periods less ck-to-ckw plus 13 ps after the ckw edge
    assert f["sample_after_ckw_min_ps"] == pytest.approx(480 - 45 + 13, abs=0.5)


@pytest.mark.parametrize("latency", [2, 4])
def test_a_word_taken_one_period_early_or_late_is_caught(latency):
    r = sp.analyse(synthetic(latency_edges=latency), VDD, WORDS, 8, None)
    assert r.errors > 16


@pytest.mark.parametrize("swap", [(1, 2), (2, 1), (0, 3)])
def test_swapped_lanes_are_caught(swap):
    assert sp.analyse(synthetic(swap=swap), VDD, WORDS, 8, None).errors > 0


def test_one_wrong_bit_is_one_error():
    # bit 20 of q2's stream is well inside the counted words (the first 2 words are skipped)
    assert sp.analyse(synthetic(flip=(2, 20)), VDD, WORDS, 8, None).errors == 1


def test_a_mid_level_is_an_error():
    w = synthetic()
    t = w["time"]
    cap = T_CK0 + sp.PERIOD_S * (4 * 4 + 3)  # a period of a counted word
    m = (t > cap + 50e-12) & (t < cap + 150e-12)
    w["v(q0)"] = w["v(q0)"].copy()
    w["v(q0)"][m] = VDD / 2 + 0.02 * np.sign(w["v(q0)"][m] - VDD / 2 + 1e-9)
    assert sp.analyse(w, VDD, WORDS, 8, None).errors == 1


def test_a_stopped_divider_fails():
    w = synthetic()
    w["v(ckw)"] = np.zeros_like(w["time"])
    with pytest.raises(spice.SpiceError):
        sp.analyse(w, VDD, WORDS, 8, None)


def test_garbled_wave_files_fail(tmp_path):
    bad = tmp_path / "w.txt"
    bad.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3\n")
    with pytest.raises(ValueError):
        sp.read_wave(bad)
    bad.write_text("no header here\n")
    with pytest.raises(spice.SpiceError):
        sp.read_wave(bad)
    bad.write_text(" time v(a) v(b)\n 0 1\n 1e-12 3\n")
    with pytest.raises(spice.SpiceError):
        sp.read_wave(bad)
