"""Quick tests of the training logic and its bench: the RTL's PRBS register against bandboost.prbs,
the Yosys read of the RTL, the bench's parser of the simulator's output, the models' arithmetic,
and a few short Icarus runs (the full bench, with its block simulations, is signoff's)."""
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bandboost import prbs
from bandboost.corrector import Corrector

ROOT = Path(__file__).resolve().parent.parent

from benches.logic import logic_bench as lb  # noqa: E402



# ---------------------------------------------------------------- PRBS: the RTL's register in Python

def rtl_words(degree: int, tap: int, n_words: int, seed: int) -> list[int]:
    """bbtx_prbs as written: the bit sent is state[degree-1], then
    state <= {state[degree-2:0], state[degree-1] ^ state[tap-1]}; bit k of a word is the k-th sent."""
    state, mask, out = seed, (1 << degree) - 1, []
    for _ in range(n_words):
        word = 0
        for k in range(32):
            top = (state >> (degree - 1)) & 1
            word |= top << k
            state = ((state << 1) & mask) | (top ^ ((state >> (tap - 1)) & 1))
        out.append(word)
    return out


def test_rtl_prbs7_register_matches_reference():
    assert rtl_words(7, 6, 300, 0x7F) == prbs.words(prbs.prbs7(32 * 300), 32)


def test_rtl_prbs31_register_matches_reference():
    assert rtl_words(31, 28, 300, 0x7FFFFFFF) == prbs.words(prbs.prbs31(32 * 300), 32)


def test_first_words_by_hand():
    # PRBS7 from all ones: 1111111 0000001 0000011 0000101 0001..., bit 0 first -> 0x8A18207F.
    assert prbs.words(prbs.prbs7(64), 32)[0] == 0x8A18207F
    # PRBS31 from all ones: 31 ones, then 28 zeros, then 111: words 0x7FFFFFFF, 0x38000000.
    assert prbs.words(prbs.prbs31(64), 32) == [0x7FFFFFFF, 0x38000000]


def test_swapped_taps_are_caught():
    # The register with its taps swapped (x^7 + x + 1) is another sequence: the check can fail.
    assert rtl_words(7, 1, 10, 0x7F) != prbs.words(prbs.prbs7(320), 32)


# ---------------------------------------------------------------- Yosys reads the RTL

def test_yosys_reads_rtl_without_latch():
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on PATH"
    script = ("read_slang rtl/*.sv; hierarchy -top bbtx_logic; synth -top bbtx_logic; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    proc = subprocess.run([yosys, "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert "Latch inferred" not in proc.stdout
    assert "$_DFF" in proc.stdout  # it synthesised flops, so the top was really read


# ---------------------------------------------------------------- the parser of the tb's output

GOOD = """CHECK reset_values PASS codes 16
FIGURE reset_values_unknown_low 0
CHECK term_code FAIL within one code
FIGURE term_code 17
FIGURE ui_spread_ps 1.5000
INFO anything
SUMMARY checks 2 failures 1 unknown 3
/work/main/benches/logic/tb.sv:116: $finish called at 185920 (1ps)
"""


def test_parser_reads_good_output():
    r = lb.parse_output(GOOD)
    assert r.failures == 1 and r.unknown == 3
    assert r.failed() == ["term_code"]
    assert r.figures == {"reset_values_unknown_low": 0.0, "term_code": 17.0, "ui_spread_ps": 1.5}


@pytest.mark.parametrize("text", [
    "",                                                                  # nothing at all
    GOOD.replace("SUMMARY checks 2 failures 1 unknown 3\n", ""),         # no summary (crashed)
    GOOD.split("SUMMARY")[0],                                            # truncated before it
    GOOD.replace("/work/main/benches/logic/tb.sv:116: $finish called at 185920 (1ps)\n", ""),
    GOOD.replace("failures 1", "failures 0"),                            # counts disagree
    GOOD.replace("checks 2", "checks 3"),
    GOOD.replace("FIGURE term_code 17", "FIGURE term_code 17\nFIGURE term_code 18"),  # printed twice
    GOOD.replace("FIGURE term_code 17", "FIGURE term_code x"),           # not a number
    GOOD.replace("FIGURE term_code 17", "FIGURE term_code 1e999"),       # not finite
    GOOD.replace("CHECK term_code FAIL", "CHECK term_code MAYBE"),
    GOOD.replace("INFO anything", "VCD warning: something"),             # a stray line
    GOOD + "SUMMARY checks 2 failures 1 unknown 3\n",                    # after the end
    "SUMMARY checks 0 failures 0 unknown 0\ntb.sv:1: $finish called at 1 (1ps)\n",  # no check ran
])
def test_parser_refuses_garbled_output(text):
    with pytest.raises(lb.BenchError):
        lb.parse_output(text)


# ---------------------------------------------------------------- the model and the emulation

def stand_in_delays(corner="tt", step=0.5, skew_ps=(0.0, 0.0, 0.0, 0.0)):
    """A rise-delay table of known numbers: 20 ps + step * code (+ skew), and its measured codes."""
    rise = [[20.0 + skew_ps[k] + step * c for c in range(32)] for k in range(4)]
    return SimpleNamespace(corner=corner, seed=None, rise_ps=rise, measured_ps=[[rise[k][c] for c in (0, 16, 31)]
                                                                            for k in range(4)])


def stand_in_detector(corner="tt", gain=0.55, offset=0.0, cmp=0.0, tau=2.0):
    """pd_bench.Detector's fields (ui_common's API), of known numbers."""
    return SimpleNamespace(corner=corner, seed=None, sense_gain=gain, sense_offset_v=offset, cmp_offset_v=cmp,
                           tau_ns=tau, ripple_mv=0.1, cm_v=0.32)


def model(quadrature_ps=4.0, step=0.5, skew_ps=(0.0, 0.0, 0.0, 0.0), corner="tt", gain=0.55, offset=0.0, cmp=0.0,
          tau=2.0, **kw):
    """The bench's model on the stand-ins. With cmp 0 and no skew a reading can sit exactly on the
    offset (a tie the emulation breaks by '>', the tb's settling node by the side it comes from):
    the Icarus tests use untied models (untied())."""
    return lb.corrector_model(stand_in_delays(corner, step, skew_ps), stand_in_detector(corner, gain, offset, cmp, tau),
                              quadrature_ps, source="stand-in", **kw)


def untied(quadrature_ps=4.0, **kw):
    """A model no reading of which ties with the comparator's offset: skews and an offset that are
    no multiples of the steps, chosen so that on the tests' variants of it (the quadrature errors,
    offsets and distortions below) the visits' ties break both ways and every half-code reading
    lies half of half a code's reading or more from the offset, far beyond the ladder's ripple."""
    kw.setdefault("skew_ps", (0.0, -1.395, -0.945, -1.46))
    kw.setdefault("cmp", 0.1234e-3)
    kw.setdefault("tau", 4.43)      # the tt detector's settling: the ladder's ripple at the strobe then
    return model(quadrature_ps, **kw)  # about 1 % of half a code's reading (test_the_ladder_...)


def test_model_pad_edges_known_answer():
    m = model(4.0, skew_ps=(0.0, 0.3, -0.2, 0.1), pwd_ps=1.5)
    assert isinstance(m, Corrector) and m.ref_trims == (16, 16, 16, 16)
    # boundary k rises at 40 k + the bench error + the delay at 16 + the fixed latency; falls 1.5 ps later
    for k, err, skew in zip(range(4), (0.0, 4.0, 0.0, 4.0), (0.0, 0.3, -0.2, 0.1)):
        assert m.pad_rise_ps[k] == pytest.approx(40 * k + err + 28.0 + skew + lb.PAD_LATENCY_PS)
        assert m.pad_fall_ps[k] == pytest.approx(m.pad_rise_ps[k] + 1.5)
    assert m.amp_v == lb.PAD_AMP_V and m.sense_gain == 0.55 and m.cmp_offset_v == 0.0
    assert model(cmp_offset_v=-3e-3).cmp_offset_v == -3e-3      # a planted offset replaces the measured one
    with pytest.raises(ValueError):                              # two corners
        lb.corrector_model(stand_in_delays("ss"), stand_in_detector("tt"), 4.0)
    with pytest.raises(ValueError):                              # not the detector's figures
        lb.corrector_model(stand_in_delays(), SimpleNamespace(corner="tt", gain_v_per_ps={}), 4.0)


def _thresholds(v0=(21, 14), v1=(16, 16), v2=(16, 16)):
    """pe(pattern, trims) of hand-made thresholds: on each visit's pattern pe = 1 ("late") from
    code a of its lead trim up; on its inverse pe = 0 ("late") from code b up."""
    lead = {(1, 1, 0, 0): (2, v0[0], 0), (0, 0, 1, 1): (2, v0[1], 1), (0, 1, 1, 0): (3, v1[0], 0),
            (1, 0, 0, 1): (3, v1[1], 1), (1, 0, 1, 0): (1, v2[0], 0), (0, 1, 0, 1): (1, v2[1], 1)}

    def pe(pattern, trims):
        k, at, inv = lead[tuple(pattern)]
        late = trims[k] >= at
        return int(late) if not inv else int(not late)
    return pe


def test_emulation_hand_worked_walk():
    # V0: pattern 1100 late from 21: 16..20 up, late at 21 -> u 21 (6 decisions); its inverse from 21,
    # late from 14: 21..14 down, 13 not late -> u 14 (9 decisions); (21 + 14) >> 1 = 17. V1 and V2 turn
    # at 16 both ways (2 + 2 decisions each), a tie (32): two half-code readings each, at 15.5, both
    # "not late" (the step at 16): upper, code 16. Pass 2 from 17: V0 5 + 9, V1 and V2 2 + 2 + 2 each.
    w = lb.emulate_trims(_thresholds(), rounds=2)
    assert w.trims == (16, 16, 17, 16) and not w.timed_out and w.flags == 0
    assert [n for _, n, _ in w.searches] == [6, 9, 2, 2, 2, 2, 5, 9, 2, 2, 2, 2] and w.decisions == 45 + 8
    assert [(v, h, up) for v, _, h, up in w.halves] == [(1, 15.5, True), (1, 15.5, True), (2, 15.5, True),
                                                        (2, 15.5, True)] * 2
    # the inverse's reading first, then the pattern's
    assert [p for _, p, _, _ in w.halves[:2]] == [(1, 0, 0, 1), (0, 1, 1, 0)]
    # the registers' reset value is one pass: its first six searches, the same codes
    one = lb.emulate_trims(_thresholds())
    assert lb.TRIM_ROUNDS == 1 and one.trims == (16, 16, 17, 16)
    assert [n for _, n, _ in one.searches] == [6, 9, 2, 2, 2, 2] and one.decisions == 23 + 4
    assert w.turns == [21, 14, 16, 16, 16, 16] and w.turned == {0, 1, 2}
    # the rounding rule both ways: an odd sum of turn codes floors, (21 + 14) >> 1 = 17, (14 + 21) too;
    # an even sum, 20 + 14, is a tie between 16 and 17 that these steps (crossings just below the turn
    # codes: both readings upper) break up, to 17
    assert lb.emulate_trims(_thresholds(v0=(14, 21)), rounds=1).trims[2] == 17
    assert lb.emulate_trims(_thresholds(v0=(20, 14)), rounds=1).trims[2] == 17
    assert lb.emulate_trims(_thresholds(v0=(12, 13)), rounds=1).trims[2] == 12


def _crossings(v0=(17.3, 14.2)):
    """pe(pattern, trims) of V0 with crossings between codes, read as a straight line between the
    codes (a half code the mean of its two): on 1100 late above c_p, on 0011 late above c_i (pe 0);
    V1 and V2 turn at 15 / 16 (their crossings at 15.4 and 15.3: odd sums, no tie)."""
    def pe(pattern, trims):
        p = tuple(pattern)
        if p in ((1, 1, 0, 0), (0, 0, 1, 1)):
            x, c, inv = trims[2], v0[0] if p == (1, 1, 0, 0) else v0[1], p == (0, 0, 1, 1)
        elif p in ((0, 1, 1, 0), (1, 0, 0, 1)):
            x, c, inv = trims[3], 15.4 if p == (0, 1, 1, 0) else 15.6, p == (1, 0, 0, 1)
        else:
            x, c, inv = trims[1], 15.3 if p == (1, 0, 1, 0) else 15.9, p == (0, 1, 0, 1)
        late = x > c
        return int(late) if not inv else int(not late)
    return pe


@pytest.mark.parametrize("crossings, turns, code, way", [
    ((17.3, 14.2), (18, 15), 16, None),        # odd sum: 33 >> 1, the balance 15.75
    ((17.2, 15.2), (18, 16), 16, "down"),      # a tie at 17: both crossings in the lower half, balance 16.2
    ((17.7, 15.7), (18, 16), 17, "up"),        # both upper, balance 16.7
    ((17.7, 15.2), (18, 16), 17, "mixed"),     # one of each, balance 16.45: m, within 3/4
    ((17.2, 15.7), (18, 16), 17, "mixed"),
])
def test_emulation_breaks_ties_at_half_codes(crossings, turns, code, way):
    w = lb.emulate_trims(_crossings(crossings))
    assert tuple(w.turns[:2]) == turns and w.trims[2] == code, (w.turns, w.trims)
    assert lb.tie_ways(w).get(0) == way
    halves = [(p, h) for v, p, h, _ in w.halves if v == 0]
    assert halves == ([] if way is None else [((0, 0, 1, 1), turns[1] - 0.5), ((1, 1, 0, 0), turns[0] - 0.5)])
    # the code is the whole code nearest the balance wherever the readings agree, within 3/4 always
    balance = sum(crossings) / 2
    assert abs(code - balance) < 0.75
    if way != "mixed":
        assert code == round(balance)


def test_tie_code_known_answers():
    assert lb.tie_code(21, 14) == lb.tie_code(14, 21) == 17          # odd: exact, either order
    assert lb.tie_code(18, 16, False, False) == 16                    # both lower: m - 1
    assert lb.tie_code(18, 16, True, True) == 17                      # both upper: m
    assert lb.tie_code(18, 16, True, False) == lb.tie_code(16, 18, False, True) == 17   # mixed: m
    with pytest.raises(ValueError):
        lb.tie_code(18, 16)                                            # a tie needs its readings


def test_the_model_reads_a_half_code_as_the_mean_of_its_two_codes():
    m = untied(4.0, pwd_ps=1.1)
    lo, hi = (16, 12, 16, 12), (16, 13, 16, 13)
    for pattern in ((1, 0, 1, 0), (0, 1, 0, 1), (1, 1, 0, 0)):
        want = 0.5 * (m.detector_v(pattern, lo) + m.detector_v(pattern, hi))
        assert m.detector_v(pattern, (16, 12.5, 16, 12.5)) == pytest.approx(want, abs=1e-15)
        # one half code alone: trim90 at 12.5, trim270 at 12
        one = 0.5 * (m.detector_v(pattern, lo) + m.detector_v(pattern, (16, 13, 16, 12)))
        assert m.detector_v(pattern, (16, 12.5, 16, 12)) == pytest.approx(one, abs=1e-15)
    # the mean differs from both codes' readings: a factor of 2 or the wrong code would show
    a, b = m.detector_v((1, 0, 1, 0), lo), m.detector_v((1, 0, 1, 0), hi)
    assert abs(a - b) > 1e-4 and min(a, b) < m.detector_v((1, 0, 1, 0), (16, 12.5, 16, 12.5)) < max(a, b)
    for bad in ((16, 12.3, 16, 12), (16, 31.5, 16, 12), (16, -0.5, 16, 12)):
        with pytest.raises(ValueError):
            m.detector_v((1, 0, 1, 0), bad)
    with pytest.raises(ValueError):               # the judged widths are at whole codes only
        m.pad_widths_ps((16, 12.5, 16, 12))


def test_the_ladder_settles_as_the_measured_tau_and_passes_little_of_the_dither():
    for tau in (3.4, 4.43, 5.59):
        f, g = lb.detector_ladder(tau)
        # DC gain 1
        assert np.linalg.solve(np.eye(2) - f, g) == pytest.approx([1.0, 1.0], abs=1e-9)
        # its step from rest reaches 0.1 % at tau ln 1000 (to a ckw step)
        x, n, last = np.zeros(2), int(math.ceil(12 * tau / lb.CKW_CYCLE_NS)), 0
        for i in range(1, n):
            x = f @ x + g
            if abs(1 - x[1]) > 1e-3:
                last = i
        assert abs(last * lb.CKW_CYCLE_NS - tau * math.log(1000)) < 2 * lb.CKW_CYCLE_NS
        # a dither of one word a code (two ckw steps): the node's ripple, at any ckw step, is a few %
        # of the half difference, under half of tanh(1.28 / 2 tau), one lag of tau's at the word edges
        x, ys = np.zeros(2), []
        for i in range(400):
            x = f @ x + g * (1.0 if (i // 2) % 2 == 0 else -1.0)
            ys.append(x[1])
        ripple = max(abs(y) for y in ys[-8:])
        assert 0.003 < ripple < 0.06 and ripple < math.tanh(1.28 / (2 * tau)) / 2


def test_emulation_v2_moves_the_pair_and_keeps_v1s_difference():
    # V1 sets trim270 at 19 (turns 20, 19: (39) >> 1 = 19); V2's threshold is on trim90 (lead): turns 12 and
    # 11 -> 11, so trim90 moves 16 -> 11 and trim270 with it by -5: 14
    w = lb.emulate_trims(_thresholds(v1=(20, 19), v2=(12, 11)), rounds=1)
    assert w.trims == (16, 11, 17, 14), w.trims
    # trim270 overridden: V1 skipped and V2 moves trim90 alone; trim90 overridden: V2 skipped
    w = lb.emulate_trims(_thresholds(v1=(20, 19), v2=(12, 11)), rounds=1, overrides={3: 22})
    assert w.trims == (16, 11, 17, 22) and [p for p, _, _ in w.searches][2:] == [(1, 0, 1, 0), (0, 1, 0, 1)]
    w = lb.emulate_trims(_thresholds(v1=(20, 19), v2=(12, 11)), rounds=1, overrides={1: 9})
    assert w.trims == (16, 9, 17, 19) and len(w.searches) == 4


def test_emulation_time_outs_at_both_rails():
    # stuck at 1: each visit's first search walks down to 0 and times out after the limit, trims at 16
    w = lb.emulate_trims(lambda p, t: 1, trim_limit=29)
    assert w.trims == (16, 16, 16, 16) and w.timed_out == {1, 2, 3} and w.flags == 0b01110
    assert [n for _, n, _ in w.searches] == [29, 29, 29] and all(to for _, _, to in w.searches)
    # stuck at 0: up to 31; V2 moves trim90 alone (V1 timed out)
    w = lb.emulate_trims(lambda p, t: 0, trim_limit=20)
    assert w.trims == (16, 16, 16, 16) and w.flags == 0b01110 and w.decisions == 60
    # V2 timed out in the pair: trim90 to 16, trim270 back to its start code moved by 16 - 16
    pe = _thresholds(v1=(20, 19), v2=(40, 40))
    w = lb.emulate_trims(pe, rounds=1)
    assert w.trims == (16, 16, 17, 19) and w.timed_out == {1}
    with pytest.raises(ValueError):
        lb.emulate_trims(pe, overrides={4: 3})


def test_expected_trims_known_answers():
    # equal phases, 0.5 ps a code, ck90 and ck270 4 ps late: 1100 and 0110 balance at 16 (turns 17 and
    # 16, (33) >> 1 = 16); 1010 reads 88 ps high at 16 and loses 1 ps a code of the pair: its turn 9, the
    # inverse's 8 -> 8, the pair 4 ps early
    assert lb.expected_trims(model(4.0)) == (8, 16, 8)
    assert lb.expected_trims(model(-4.0)) == (24, 16, 24)
    # the same rule on the model whatever the offsets and the pulse-width distortion the two patterns share
    for kw in ({"cmp_offset_v": 2e-3}, {"cmp_offset_v": -2e-3}, {"pwd_ps": 1.5}, {"dc_v": 1e-3},
               {"offset": 1e-3}):
        assert lb.expected_trims(model(4.0, **kw)) == (8, 16, 8), kw
    # a different fixed latency or swing moves no trim
    m = model(4.0, skew_ps=(0.0, 0.7, -1.1, 0.3))
    t = lb.expected_trims(m)
    assert lb.expected_trims(dataclasses.replace(m, pad_rise_ps=tuple(x + 13 for x in m.pad_rise_ps),
                                                 pad_fall_ps=tuple(x + 13 for x in m.pad_fall_ps))) == t
    assert lb.expected_trims(dataclasses.replace(m, amp_v=0.2)) == t
    # the model's spread at its trims is within a code step or so
    assert lb.ui_spread_ps(m, (16, *t)) <= 1.0
    with pytest.raises(ValueError):                 # a model out of the trim range times out
        lb.expected_trims(model(16.0))
    with pytest.raises(TypeError):
        lb.expected_trims(SimpleNamespace(pe=lambda p, t: 0))


def test_settle_cycles_from_tau():
    assert lb.pd_settle_cycles(model(tau=2.0)) == math.ceil(20.0 * 2.0 / 1.28) + 1 + lb.PD_PIPE_CYCLES == 37
    assert lb.pd_settle_cycles(model(tau=0.1)) == 8
    with pytest.raises(ValueError):
        lb.pd_settle_cycles(model(tau=20.0))


def test_params_carry_the_corrector_model():
    m = model(4.0, cmp=1.5e-3, offset=-0.5e-3, tau=3.0, pwd_ps=2.0)
    case = lb.Case(name="x", kind="train", corrector=m, term_override=12, trim_overrides={3: 9}, trim_limit=29)
    text = lb.params_text(case)
    assert f"localparam real PAD_RISE1_PS = {44.0 + 28.0 + lb.PAD_LATENCY_PS:.9e};" in text
    assert f"localparam real PAD_FALL1_PS = {46.0 + 28.0 + lb.PAD_LATENCY_PS:.9e};" in text
    assert "localparam real DLY_REF2_PS = 2.800000000e+01;" in text
    assert "function automatic real dly3_ps" in text and "      31: return 3.550000000e+01;" in text
    assert "localparam real SENSE_GAIN = 5.500000000e-01;" in text
    assert "localparam real SENSE_OFFSET_V = -5.000000000e-04;" in text
    assert "localparam real PD_CMP_OFFSET_V = 1.500000000e-03;" in text
    assert f"localparam real AMP_V = {lb.PAD_AMP_V:.9e};" in text
    assert f"localparam integer PD_SETTLE_CYCLES = {lb.pd_settle_cycles(m)};" in text
    assert "localparam integer TERM_OVERRIDE = 12;" in text and "localparam integer TRIM270_OVERRIDE = 9;" in text
    assert "localparam integer TRIM90_OVERRIDE = -1;" in text and "localparam integer TRIM_LIMIT = 29;" in text


def test_params_refuse_bad_tables():
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="train", vrep_v=[0.1] * 31))
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="train", vrep_v=[float("nan")] * 32))
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="nokind"))
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="train", trim_limit=256))
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="train", trim_overrides={2: 32}))
    with pytest.raises(TypeError):
        lb.params_text(lb.Case(name="x", kind="train", corrector=SimpleNamespace()))


# ---------------------------------------------------------------- short Icarus runs

def _require_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is not on PATH"


def test_registers_and_reset_in_icarus(tmp_path):
    _require_icarus()
    r = lb.simulate(lb.Case(name="regs", kind="regs"), tmp_path / "regs")
    assert r.failed() == [] and r.unknown == 0
    assert len(r.checks) >= 20


def test_prbs7_in_icarus_and_a_planted_error_is_seen(tmp_path):
    _require_icarus()
    words = prbs.words(prbs.prbs7(32 * 200), 32)
    good = lb.simulate(lb.Case(name="p", kind="prbs7", n_words=200, expected_words=words), tmp_path / "good")
    assert good.failed() == [] and good.figures["bit_errors"] == 0
    bad_words = list(words)
    bad_words[150] ^= 1 << 17  # one bit of one word of the reference
    bad = lb.simulate(lb.Case(name="p", kind="prbs7", n_words=200, expected_words=bad_words), tmp_path / "bad")
    assert "prbs7" in bad.failed() and bad.figures["bit_errors"] == 1


@pytest.mark.parametrize("word, pattern", [(0x33333333, (1, 1, 0, 0)), (0x99999999, (1, 0, 0, 1)),
                                           (0x55555555, (1, 0, 1, 0)), (0xAAAAAAAA, (0, 1, 0, 1)),
                                           (0x9D2C5A01, None)])
def test_the_tb_reads_the_pattern_on_d(tmp_path, word, pattern):
    """The tb's reading of d_o: the loopback pattern register's word; bit 4m+k is UI k. Its high time
    and settled reading against bandboost.corrector on a model whose boundaries are all different
    (skews, a pulse-width distortion, offsets), at the reset trims."""
    _require_icarus()
    m = untied(4.0, pwd_ps=1.5, offset=0.4e-3, dc_v=-2e-3)
    r = lb.simulate(lb.Case(name="d", kind="detector", corrector=m, pattern=word), tmp_path / "sim")
    assert r.failed() == []
    if pattern is None:
        assert r.figures["read_pattern"] == -1 and "read_target_uv" not in r.figures
        return
    assert r.figures["read_pattern"] == sum(b << k for k, b in enumerate(pattern))
    trims = (16, 16, 16, 16)
    assert r.figures["read_high_ps"] == pytest.approx(m.high_ps(pattern, trims), abs=1e-5)
    assert r.figures["read_target_uv"] == pytest.approx(m.detector_v(pattern, trims) * 1e6, abs=0.01)
    assert r.figures["read_node_uv"] == pytest.approx(r.figures["read_target_uv"], abs=1.0)


def _replica(cross: float, slope_v: float = 4e-3, vhalf: float = 0.3):
    """A made-up replica table whose vrep - vhalf = slope (code - cross)."""
    return SimpleNamespace(vrep_v=[vhalf + slope_v * (c - cross) for c in range(32)], vhalf_v=vhalf,
                           vhalf_code_v=[vhalf] * 32)


def test_train_known_answer_and_offset_sign(tmp_path):
    _require_icarus()
    # vrep - vhalf = 4 mV (code - 12.5): the lowest code deciding 1 is 13 with no offset;
    # an offset of +7 mV needs 4 mV (code - 12.5) > 7 mV: code 15; -7 mV: code 11.
    r0 = lb.train(tmp_path / "a", "tt", _replica(12.5), 0.0, 5, model(4.0, cmp=0.1234e-3))
    assert (r0.term_code, r0.boost_code, r0.trims) == (13, 5, (16, 8, 16, 8))
    assert all(v == 0 for v in r0.flags.values()) and r0.cycles > 0
    assert lb.train(tmp_path / "b", "tt", _replica(12.5), 7e-3, 5, untied(4.0)).term_code == 15
    assert lb.train(tmp_path / "c", "tt", _replica(12.5), -7e-3, 5, untied(4.0)).term_code == 11


def test_train_out_of_range_flags_and_safe_code(tmp_path):
    _require_icarus()
    r = lb.train(tmp_path / "a", "tt", _replica(40.0), 0.0, 2, untied(4.0))  # no code reaches the crossing
    assert r.flags["term_timeout"] == 1 and r.term_code == 16 and r.boost_code == 2


@pytest.mark.parametrize("quadrature, kw", [(4.0, {}), (-4.0, {"cmp": 1.5e-3, "offset": -0.5e-3}),
                                            (4.0, {"pwd_ps": 1.234})])
def test_train_trims_are_the_emulations(tmp_path, quadrature, kw):
    _require_icarus()
    m = untied(quadrature, **kw)
    r = lb.train(tmp_path / "t", "tt", _replica(12.5), 0.0, 5, m)
    assert r.trims == (16, *lb.expected_trims(m)), r.trims
    assert not any(r.flags.values())
    with pytest.raises(ValueError):                  # a corner that is not the model's
        lb.train(tmp_path / "u", "ss", _replica(12.5), 0.0, 5, m)
    with pytest.raises(TypeError):                   # not a bandboost.corrector.Corrector
        lb.train(tmp_path / "v", "tt", _replica(12.5), 0.0, 5, SimpleNamespace(corner="tt"))


def test_a_reading_on_the_offset_is_refused(tmp_path):
    """Equal phases and no offset: a reading sits exactly on the comparator's offset, where the node
    decides by the side it comes from and the settled reading by '>': the bench says so (the
    decision differs from the settled one) rather than pass a training the emulation does not
    predict."""
    _require_icarus()
    with pytest.raises(lb.BenchError, match="pe_strobes_settled"):
        lb.train(tmp_path / "t", "tt", _replica(12.5), 0.0, 5, model(4.0))


def test_train_with_the_reference_overridden(tmp_path):
    _require_icarus()
    m = untied(0.0)
    r = lb.train(tmp_path / "t", "tt", _replica(12.5), 0.0, 5, m, trim0_override=18)
    assert r.trims == (18, *lb.emulate_trims(m.pe, overrides={0: 18}).trims[1:]), r.trims
    with pytest.raises(ValueError):
        lb.train(tmp_path / "u", "tt", _replica(12.5), 0.0, 5, m, trim0_override=32)


def test_interpolated_table_known_answer():

    codes = (0, 16, 31)
    rows = [(30.0, 42.0, 54.0), (30.0, 38.0, 53.0), (20.0, 28.0, 35.5), (31.0, 47.0, 62.0)]
    tab = lb.interpolated_table(codes, rows)
    assert tab[0][8] == pytest.approx(36.0) and tab[0][24] == pytest.approx(42.0 + 12.0 * 8 / 15)
    assert tab[1][16] == pytest.approx(38.0) and tab[1][31] == pytest.approx(53.0) and tab[1][0] == pytest.approx(30.0)
    assert tab[3][5] == pytest.approx(36.0)
    assert all(b > a for row in tab for a, b in zip(row, row[1:]))
    with pytest.raises(ValueError):
        lb.interpolated_table(codes, [(30.0, 29.0, 40.0)] * 4)      # falls from code 0 to 16
    with pytest.raises(ValueError):
        lb.interpolated_table(codes, [(30.0, 40.0)] * 4)            # a code missing
    with pytest.raises(ValueError):
        lb.interpolated_table(codes, [(30.0, float("nan"), 40.0)] * 4)


def test_delays_read_from_edges_known_answer():
    # bench sources: rising every 160 ps from 160 ps + 40 k ps; spines: each source edge delayed by
    # the code in force at the source edge's time: phase k, code c -> 30 + 0.7 c + k ps
    _, ends = lb.delay_schedule()
    codes = lb.DELAY_CODES
    t = np.arange(0.0, ends[-1] + 40e-12, 0.25e-12)
    sources, spines = [], []
    starts = [0.0] + ends[:-1]
    for k in range(4):
        src = np.zeros_like(t)
        out = np.zeros_like(t)
        for n in range(int(ends[-1] / 160e-12) + 1):
            r = 160e-12 + n * 160e-12 + 40e-12 * k
            c = next((c for c, a, b in zip(codes, starts, ends) if a <= r < b), codes[-1])
            dly = (30.0 + 0.7 * c + k) * 1e-12
            for wave, at in ((src, r), (out, r + dly)):
                wave += np.clip((t - at) / 15e-12, 0.0, 1.0) * 0.7 - np.clip((t - at - 80e-12) / 15e-12, 0.0, 1.0) * 0.7
        sources.append(src)
        spines.append(out)
    got = lb.delays_from_edges(t, sources, spines, 0.7)
    for k in range(4):
        assert got[k] == pytest.approx([30.0 + 0.7 * c + k for c in codes], abs=0.01)
    with pytest.raises(Exception):   # a spine that never rises
        lb.delays_from_edges(t, sources, [np.zeros_like(t)] * 4, 0.7)


def test_predicted_term_code_known_answer_and_sign():
    # vrep - vhalf = 4 mV (code - 12.5): 13 with no offset, 15 with +7 mV, 11 with -7 mV
    assert lb.predicted_term_code(_replica(12.5), 0.0) == 13
    assert lb.predicted_term_code(_replica(12.5), 7e-3) == 15
    assert lb.predicted_term_code(_replica(12.5), -7e-3) == 11
    with pytest.raises(ValueError):
        lb.predicted_term_code(_replica(40.0), 0.0)      # below the range: no code balances
    with pytest.raises(ValueError):
        lb.predicted_term_code(_replica(-5.0), 0.0)      # above it
    bad = _replica(12.5)
    bad.vrep_v[20] = bad.vrep_v[19] - 1e-3
    with pytest.raises(ValueError):
        lb.predicted_term_code(bad, 0.0)


def test_cost_line_format():
    line = lb.cost_line()
    assert re.fullmatch(r"# cost: wall_s=\d+\.\d cpu_s=\d+\.\d", line), line


# ---------------------------------------------------------------- the new cases in Icarus, and their slips

def _stand_in_cases(corrector=None):
    corrector = corrector or untied(4.0, cmp=0.8123e-3)
    rep = _replica(12.5)
    base = dict(corner="tt", vrep_v=rep.vrep_v, vhalf_v=lb._halves(rep), cal_offset_v=0.0, corrector=corrector,
                boost_code=4, exp_term=lb.predicted_term_code(rep, 0.0), zout_best=13)
    below = _replica(40.0)
    cases = {"train": lb.Case(name="train_tt", kind="train", **base),
             "idle": lb.Case(name="idle_tt", kind="idle", **base),
             "timing": lb.Case(name="cmp_timing_tt", kind="train", cmp_timing=1, **base),
             "below": lb.Case(name="rref_below_tt", kind="train", exp_flags=1,
                              **dict(base, vrep_v=below.vrep_v, exp_term=16)),
             "stuck": lb.Case(name="cal_stuck_tt", kind="train", cal_stuck=0, exp_flags=1, term_limit=37,
                              **dict(base, exp_term=16)),
             "stuck1": lb.Case(name="cal_stuck1_tt", kind="train", cal_stuck=1, exp_flags=1, **dict(base, exp_term=16)),
             "pe_stuck": lb.Case(name="pe_stuck_tt", kind="train", pd_stuck=1, trim_limit=29, **base),
             "boost_timeout": lb.Case(name="boost_timeout_tt", kind="train", boost_write=lb.BOOST_NEVER,
                                      boost_limit=lb.STUCK_BOOST_LIMIT, exp_flags=16, **base),
             "v2_timeout": lb.Case(name="v2_timeout_tt", kind="train", trim_limit=lb.v2_timeout_limit(corrector),
                                   **base)}
    for name, (way, visit) in {"tie_down": ("down", None), "tie_up": ("up", None), "tie_mixed": ("mixed", None),
                               "tie_v2": (None, 2)}.items():
        m = _tie_model(way, visit)
        cases[name] = lb.Case(name=f"{name}_tt", kind="train", **dict(base, corrector=m))
    # the half-rate mode (the boost code written when asked: a change of mode clears BOOST.valid)
    for name, kind, kw in (("train_half", "train", {}), ("pe_stuck_half", "train", dict(pd_stuck=1, trim_limit=29)),
                           ("idle_half", "idle", {}), ("reset_mid_half", "reset_mid", {})):
        cases[name] = lb.Case(name=f"{name}_tt", kind=kind, half=1, boost_write=lb.BOOST_WHEN_ASKED, **kw, **base)
    cases["mode_change"] = lb.Case(name="mode_change_tt", kind="mode_change", **base)
    m = _tie_model("down", None)
    cases["planted_wrong"] = lb.Case(name="planted_half_wrong_tt", kind="train", half_wrong=1,
                                     must_fail=("pe_half_decided",), **dict(base, corrector=m))
    cases["planted_ripple"] = lb.Case(name="planted_half_ripple_tt", kind="train", node_tau_ns=0.05,
                                      must_fail=("pe_half_decided",), **dict(base, corrector=m))
    cases = {k: lb.expect_trims(c) for k, c in cases.items()}
    cases.update(_stand_in_streams_half())
    return cases


def _stand_in_streams_half(n=160):
    return {"pattern_half": lb.Case(name="pattern_half", kind="pattern", n_words=64, pattern=lb.PATTERN, half=1),
            "prbs7_half": lb.Case(name="prbs7_half", kind="prbs7", n_words=n, half=1,
                                  expected_words=prbs.words(prbs.doubled(prbs.prbs7(16 * n)), 32)),
            "prbs31_half": lb.Case(name="prbs31_half", kind="prbs31", n_words=n, half=1,
                                   expected_words=prbs.words(prbs.doubled(prbs.prbs31(16 * n)), 32)),
            "order_half": lb.Case(name="order_half", kind="order", n_words=n, half=1)}


def _half_margin(m, walk_kw=None):
    """The least distance of a half-code reading's mean from the offset, over half the two codes'
    difference, on the model's walk (inf where none)."""
    from bandboost.corrector import half_codes
    calls = []

    def pe(p, t):
        calls.append((p, t))
        return m.pe(p, t)
    walk = lb.emulate_trims(pe, **(walk_kw or {}))
    worst = math.inf
    for p, t in calls:
        if all(int(x) == x for x in t):
            continue
        lo, hi = half_codes(t)
        a, b = m.detector_v(p, lo), m.detector_v(p, hi)
        worst = min(worst, abs((a + b) / 2 - m.cmp_offset_v) / (abs(b - a) / 2))
    return worst, walk


_TIES = {}


def _tie_model(way, visit):
    """An untied model (tt) on which a visit's tie breaks `way` (or, with visit, any tie of that visit),
    every half-code reading a third of half a code's reading or more from the offset: the first over
    quadrature errors in 0.25 ps steps and a few comparator offsets."""
    key = (way, visit)
    if key not in _TIES:
        for cmp in (0.8123e-3, 0.1234e-3, -0.6123e-3, 1.5123e-3, -1.5123e-3):
            for q in np.arange(-6.0, 6.01, 0.25):
                m = untied(float(q), cmp=cmp)
                margin, walk = _half_margin(m)
                ways = lb.tie_ways(walk)
                hit = (visit in ways) if visit is not None else (way in ways.values())
                if hit and margin >= 0.33 and not walk.timed_out:
                    _TIES[key] = m
                    break
            if key in _TIES:
                break
        else:
            raise AssertionError(f"no stand-in model breaks a tie {way} (visit {visit})")
    return _TIES[key]


def _slipped_rtl(tmp_path, monkeypatch, path, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / path).read_text()
    assert text.count(old) == 1
    (rtl / path).write_text(text.replace(old, new))
    monkeypatch.setattr(lb, "RTL", rtl)


def test_new_cases_pass_and_count_in_icarus(tmp_path, capsys):
    _require_icarus()
    c = _stand_in_cases()
    names = ["train", "idle", "timing", "below", "stuck", "stuck1", "pe_stuck"]
    summary = lb.run_cases([c[n] for n in names], tmp_path)
    assert summary["failures"] == 0 and summary["cases"] == 7 and summary["unknown_after_reset"] == 0
    # every time-out case counts on its own, and all of them make timeout_flagged 1
    assert summary["timeout_cases"] == summary["timeout_cases_ok"] == 4 and summary["timeout_flagged"] == 1
    assert summary["timeout_cal_stuck_tt"] == summary["timeout_pe_stuck_tt"] == 1
    assert summary["term_off_zout_best_max"] == 0 and summary["term_within_one_of_zout_best"] == 1
    out = capsys.readouterr().out
    assert "case_idle_tt_idle_start_busy_polls = 0" in out and "case_cmp_timing_tt_sync_mismatches = 0" in out
    # the timed-out searches held their limits: 29 a visit, 37 for the termination
    assert "case_pe_stuck_tt_trim_timeout_searches = 3" in out and "case_pe_stuck_tt_trim_timeout_decisions_max = 29" in out
    assert "case_cal_stuck_tt_term_timeout_decisions = 37" in out


def test_ties_and_planted_half_code_faults_in_icarus(tmp_path, capsys):
    _require_icarus()
    c = _stand_in_cases()
    names = ["tie_down", "tie_up", "tie_mixed", "tie_v2", "planted_wrong", "planted_ripple", "boost_timeout", "v2_timeout"]
    summary = lb.run_cases([c[n] for n in names], tmp_path)
    # the ties pass exactly; both planted faults are caught (their failed checks count in no failure)
    assert summary["failures"] == 0 and summary["failing_cases"] == 0, summary
    assert summary["planted_cases"] == summary["planted_caught"] == 2
    assert summary["timeout_boost_timeout_tt"] == summary["timeout_v2_timeout_tt"] == 1
    out = capsys.readouterr().out
    assert "case_boost_timeout_tt_boost_wait_cycles = 1538" in out
    for n in ("tie_down_tt", "tie_up_tt", "tie_mixed_tt", "tie_v2_tt"):
        assert f"case_{n}_pe_half_undecided = 0" in out and f"case_{n}_pe_half_strobes = 0" not in out
    # a planted case that is not caught is a failure of the bench
    missed = dataclasses.replace(c["planted_ripple"], name="planted_not_caught", node_tau_ns=0.0)
    r = lb.run_cases([missed], tmp_path / "missed", quiet=True)
    assert r["failures"] == 1 and r["planted_caught"] == 0


def test_timeout_flagged_is_0_with_one_broken_case(tmp_path, monkeypatch):
    _require_icarus()
    c = _stand_in_cases()
    wrong = dataclasses.replace(c["below"], exp_flags=0)      # a case whose flag is not what it ends in
    wrong.name = "rref_wrong_tt"
    wrong.exp_flags = 1 << lb.FLAG_BITS["boost_timeout"]
    summary = lb.run_cases([c["below"], c["stuck"], wrong], tmp_path)
    assert summary["timeout_cases"] == 3 and summary["timeout_cases_ok"] == 2 and summary["timeout_flagged"] == 0
    assert lb.run_cases([c["train"]], tmp_path / "none")["timeout_flagged"] == 0   # none ran: not passed


# The slips: one edit of a scratch copy of the RTL each, and what the cases say. (name, file, old, new,
# the cases run, the checks that must fail)
SLIPS = {   # the slip (logic_bench.SLIPS: its file and edit), the stand-in cases run, the checks that must fail
    "trim_one_code": (["train"], {"trim180", "trim90", "trim270"}),
    "trim_timeout_49": (["pe_stuck"], {"timeouts_at_their_limit", "pe_strobes"}),
    "trim_timeout_255": (["pe_stuck"], {"timeouts_at_their_limit", "pe_strobes"}),
    "trim_timeout_not_at_rail_0": (["pe_stuck"], {"training_ends"}),
    "term_timeout_49": (["stuck"], {"timeouts_at_their_limit"}),       # 38 decisions against a limit of 37
    "term_timeout_not_at_rail_0": (["stuck1"], {"training_ends", "flags"}),   # stuck at 1 walks to the 0 rail
    "term_one_code": (["train"], {"term_code"}),
    "trim_flag_lost": (["pe_stuck"], {"flags", "timeouts_one_a_flag"}),
    "term_flag_lost": (["stuck"], {"flags", "timeouts_one_a_flag"}),
    "boost_timeout_twice": (["boost_timeout"], {"boost_wait"}),
    "boost_timeout_4096": (["boost_timeout"], {"boost_wait"}),
    "v2_restore_lost": (["v2_timeout"], {"trim270"}),
    "tie_always_up": (["tie_down"], {"a trim"}),      # "a trim": trim90, trim180 or trim270 fails
    "tie_mixed_down": (["tie_mixed"], {"a trim"}),
    "no_dither": (["tie_down"], {"half_code_readings"}),
    "pair_not_dithered": (["tie_v2"], {"half_code_readings"}),
    "half_reading_at_turn": (["tie_mixed"], {"half_code_readings", "trim270"}),
    # the half-rate mode
    "half_v1_runs": (["train_half"], {"pe_strobes", "turn_codes"}),
    "half_v2_runs": (["train_half"], {"pe_strobes", "trim90"}),
    "half_v0_skipped": (["train_half", "pe_stuck_half"], {"pe_strobes", "trim180", "flags"}),
    "half_trims_kept": (["mode_change"], {"trim90", "trim270"}),
    "half_data_not_doubled": (["order_half"], {"order_32to16"}),
    "half_data_high_half": (["order_half"], {"order_32to16"}),
    "half_idle_words": (["idle_half"], {"idle_words_zero"}),
    "half_prbs_full_rate": (["prbs7_half", "prbs31_half"], {"prbs7", "prbs31"}),
    "half_prbs31_full_rate": (["prbs31_half"], {"prbs31"}),
    "half_pattern_one_half": (["pattern_half"], {"pattern"}),
    "half_pattern_swapped": (["pattern_half"], {"pattern"}),
    "half_change_no_training": (["mode_change"], {"pe_strobes", "trim90"}),
    "half_boost_valid_kept": (["mode_change"], {"to_other_valid_cleared", "boost_code"}),
    "half_change_under_training": (["mode_change"], {"half_applied", "back_half_kept"}),
    "half_change_in_idle": (["mode_change"], {"idle_write_half_kept"}),
    "half_change_start_pending": (["mode_change"], {"pending_start_half_kept"}),
    "half_reset_1": (["reset_mid_half"], {"reset_values", "reset_mid_half_cleared"}),
    "half_o_tied_low": (["train_half"], {"half_applied"}),
}


def test_the_slip_table_counts_a_slip_not_caught_and_fails(tmp_path, monkeypatch, capsys):
    """run_slips on two stand-in cases (one a time-out): a real slip is caught, an edit that changes
    nothing is not, and the slips subcommand then exits 1 (0 with only the real one)."""
    _require_icarus()
    path, old, _, _ = lb.SLIPS["term_one_code"]
    monkeypatch.setattr(lb, "SLIPS", {"term_one_code": lb.SLIPS["term_one_code"],
                                      "no_edit": (path, old, old, "an edit that changes nothing")})
    c = _stand_in_cases()
    monkeypatch.setattr(lb, "bench_models", lambda out: None)
    monkeypatch.setattr(lb, "build_cases", lambda models: [c["train"], c["below"]])
    assert lb.run_slip_table(tmp_path / "a") == 1
    out = capsys.readouterr().out
    # the termination one code low fails train's term_code; the reference below the range still times out
    assert "end in their flags (of 1) | planted cases caught (of 0) | caught |" in out, out
    assert "logic: slip | the termination one code low | 1 | 1 | 1 | 0 | yes |" in out, out
    assert "logic: slip | an edit that changes nothing | 0 | 0 | 1 | 0 | NO |" in out, out
    assert "logic: 1 of 2 slips NOT caught" in out
    assert "slips = 2" in out and "slips_caught = 1" in out and "slip_no_edit_caught = 0" in out
    monkeypatch.setattr(lb, "SLIPS", {"term_one_code": lb.SLIPS["term_one_code"]})
    assert lb.run_slip_table(tmp_path / "b") == 0


def test_the_tests_apply_every_slip_of_the_bench():
    """The slip table is made outside CI (logic_bench.py slips): the tests are the gate, so each slip
    of logic_bench.SLIPS has its cases and checks here."""
    assert set(SLIPS) == set(lb.SLIPS)


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_the_slips_are_caught(tmp_path, monkeypatch, slip):
    _require_icarus()
    path, old, new, _ = lb.SLIPS[slip]
    cases, must_fail = SLIPS[slip]
    _slipped_rtl(tmp_path, monkeypatch, path, old, new)
    c = _stand_in_cases()
    failed = set()
    for name in cases:
        failed |= set(lb.simulate(c[name], tmp_path / name).failed())
    if "a trim" in must_fail:
        assert failed & {"trim90", "trim180", "trim270"}, failed
        must_fail = must_fail - {"a trim"}
    assert must_fail <= failed, failed


def test_start_in_idle_and_idle_under_training_are_caught(tmp_path, monkeypatch):
    _require_icarus()
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_regs.sv", "        idle_q <= 1'b0;  // no idle under a training",
                 "        ;  // no idle under a training")
    r = lb.simulate(_stand_in_cases()["idle"], tmp_path / "a")
    assert r.failed() == ["idle_not_under_training"]
    _slipped_rtl(tmp_path / "b", monkeypatch, "bbtx_regs.sv", "start_q      <= (wr_ctrl && reg_wdata_i[0] && !reg_wdata_i[1]) || half_change;",
                 "start_q      <= (wr_ctrl && reg_wdata_i[0]) || half_change;")
    r = lb.simulate(_stand_in_cases()["idle"], tmp_path / "b" / "sim")
    assert "idle_refuses_start" in r.failed()


def test_comparator_past_its_synchroniser_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_logic.sv", "    .cal_i         (cal_sync),", "    .cal_i         (cal_i),")
    r = lb.simulate(_stand_in_cases()["timing"], tmp_path / "sim")
    assert "comparators_synchronised" in r.failed() and r.figures["sync_mismatches"] > 0


def test_a_strobe_with_no_pattern_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    # the word source's training input left out: the strobes see the data words, no 4-UI pattern
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_word_src.sv", "    if (!idle_i && train_en_i) begin",
                 "    if (1'b0) begin")
    r = lb.simulate(_stand_in_cases()["train"], tmp_path / "sim")
    assert "pe_strobes_on_patterns" in r.failed()


def test_a_pattern_in_the_wrong_uis_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    # the pattern sent reversed in its group (bit k as UI 3 - k): 1100 becomes 0011 and the searches
    # walk the other way
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_word_src.sv", "      word_d = {8{train_pat_i}};",
                 "      word_d = {8{train_pat_i[0], train_pat_i[1], train_pat_i[2], train_pat_i[3]}};")
    r = lb.simulate(_stand_in_cases()["train"], tmp_path / "sim")
    assert {"trim180", "pe_strobes"} <= set(r.failed()), r.failed()


def test_a_synchroniser_on_the_wrong_edge_is_caught_near_the_edges(tmp_path, monkeypatch):
    _require_icarus()
    # clocked on the falling word-clock edge: with the comparators resolving 50 ps after their strobe
    # nothing differs at the sequencer; resolving within a ckw period of the sampling edges, it does
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_sync.sv", "always_ff @(posedge clk_i or negedge rst_ni)",
                 "always_ff @(negedge clk_i or negedge rst_ni)")
    c = _stand_in_cases()
    assert lb.simulate(c["train"], tmp_path / "a").failed() == []
    assert lb.simulate(c["timing"], tmp_path / "b").failed() == ["comparators_synchronised"]


# ---------------------------------------------------------------- BOOST.valid over retrainings

def _retrain_case():
    return dataclasses.replace(_stand_in_cases()["train"], name="retrain_tt", kind="retrain")


def test_retrain_case_passes_in_icarus(tmp_path):
    _require_icarus()
    r = lb.simulate(_retrain_case(), tmp_path / "sim")
    assert r.failed() == [] and r.unknown == 0
    f = r.figures
    # the first training's code 4; the retraining asked for (4 + 3) % 8 = 7 gets 7, with no flag
    assert (f["boost_code"], f["flags"]) == (4, 0)
    assert (f["retrain_asked_boost_code"], f["retrain_asked_flags"]) == (7, 0)
    # nothing written: the boost step's time-out (flag bit 4, 16) and code 0; then 4 written before
    # the start is kept, with no flag
    assert (f["retrain_never_boost_code"], f["retrain_never_flags"]) == (0, 16)
    assert (f["retrain_written_boost_code"], f["retrain_written_flags"]) == (4, 0)
    # the time-out waited its BoostLimit (4096 word cycles, the TIMEOUT register's reset value)
    assert f["retrain_never_cycles"] > 4096 > f["retrain_asked_cycles"]
    assert f["retrain_asked_valid_wrong_polls"] == 0 and f["retrain_asked_boost_wait_polls"] >= 1


def test_a_sticky_boost_valid_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    # valid never cleared at a start (as before): the retraining applies the old code at once
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_regs.sv", "      if (start_o && (boost_taken_q || half_start_q) && !wr_boost) begin\n",
                 "      if (1'b0) begin\n")
    r = lb.simulate(_retrain_case(), tmp_path / "sim")
    failed = set(r.failed())
    assert {"retrain_valid_clear_until_written", "retrain_never_valid_clear", "retrain_never_valid_after",
            "boost_code", "flags"} <= failed, failed
    assert r.figures["retrain_asked_boost_code"] == 4 and r.figures["retrain_never_flags"] == 0


def test_boost_valid_cleared_at_every_start_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    # the other way wrong: valid cleared at every start, so a code written before it is lost too
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_regs.sv", "      if (start_o && (boost_taken_q || half_start_q) && !wr_boost) begin\n",
                 "      if (start_o && !wr_boost) begin\n")
    r = lb.simulate(_retrain_case(), tmp_path / "sim")
    failed = set(r.failed())
    assert {"valid_after_training", "retrain_written_valid_kept", "boost_code", "flags"} <= failed, failed
    assert r.figures["flags"] == 16 and r.figures["retrain_written_flags"] == 16


# ---------------------------------------------------------------- the cases at every corner's model

def _corner_models():
    def table(cross, rref):
        t = _replica(cross)
        t.rref_ohm = rref
        return t

    out = {}
    for corner in lb.CORNERS:
        # skews no multiples of the step, so that ties break every way on some variant (find_tie)
        delays = stand_in_delays(corner, skew_ps=(0.0, 0.31, -0.22, 0.13))
        det = stand_in_detector(corner, cmp=-0.6e-3, tau=4.43)
        out[corner] = lb.CornerModel(corner, {c: 50.0 for c in range(32)}, 13, _replica(12.5), 0.0, delays, det,
                                     {"below": table(40.0, 25.0), "above": table(-5.0, 100.0)})
    return out


def test_cases_at_every_corner():
    cases = lb.build_cases(_corner_models())
    names = [c.name for c in cases]
    assert len(names) == len(set(names)) == 59
    # the half-rate mode's cases: every one in the mode but the change of mode, which runs both
    mode = {c.name: c for c in cases if lb.mode_case(c)}
    assert sorted(mode) == sorted(["train_half_tt", "train_half_ss", "train_half_ff", "cal_stuck_half_tt",
                                   "pe_stuck_half_tt", "boost_timeout_half_tt", "idle_half_tt", "reset_mid_half_tt",
                                   "mode_change_tt", "pattern_half", "prbs7_half", "prbs31_half", "order_half"])
    assert all(c.half == 1 for n, c in mode.items() if n != "mode_change_tt") and mode["mode_change_tt"].half == 0
    for corner in lb.CORNERS:
        c = mode[f"train_half_{corner}"]
        assert c.corrector.corner == corner and c.boost_write == lb.BOOST_WHEN_ASKED
        walk = lb.emulate_trims(c.corrector.pe, half=True)
        assert c.exp_trims == walk.trims[1:] and c.exp_trims[0] == c.exp_trims[2] == 16
    assert mode["pe_stuck_half_tt"].exp_flags == 1 << lb.FLAG_BITS["trim180_timeout"]
    assert mode["cal_stuck_half_tt"].exp_flags == 1 << lb.FLAG_BITS["term_timeout"]
    assert mode["boost_timeout_half_tt"].exp_flags == 1 << lb.FLAG_BITS["boost_timeout"]
    assert all(lb.timeout_case(mode[n]) for n in ("pe_stuck_half_tt", "cal_stuck_half_tt", "boost_timeout_half_tt"))
    # the change of mode's other mode: the mode's walk on the same model
    mc = mode["mode_change_tt"]
    assert mc.exp_other["trims"] == lb.emulate_trims(mc.corrector.pe, half=True).trims[1:]
    assert mode["prbs7_half"].expected_words[0] == prbs.words(prbs.doubled(prbs.prbs7(16)), 32)[0]
    # the ties each way, the planted half-code faults (on the down tie's model), V2's time-out
    for stem in ("tie_down_", "tie_up_", "tie_mixed_", "planted_half_wrong_", "planted_half_ripple_", "v2_timeout_ss"):
        assert sum(n.startswith(stem) for n in names) == 1, stem
    by = {c.name: c for c in cases}
    for way in ("down", "up", "mixed"):
        case = next(c for n, c in by.items() if n.startswith(f"tie_{way}_"))
        walk = lb.emulate_trims(case.corrector.pe)
        assert way in lb.tie_ways(walk).values() and case.exp_half_strobes == len(walk.halves) >= 2
    planted = [c for c in cases if c.must_fail]
    assert sorted(c.name.rsplit("_", 1)[0] for c in planted) == ["planted_half_ripple", "planted_half_wrong"]
    assert all(not lb.timeout_case(c) for c in planted)
    v2 = by["v2_timeout_ss"]
    assert v2.exp_flags == 1 << lb.FLAG_BITS["trim90_timeout"] and lb.timeout_case(v2) and v2.trim_limit >= 3
    assert by["boost_timeout_tt"].boost_limit == lb.STUCK_BOOST_LIMIT != lb.BOOST_LIMIT
    assert cases[names.index("two_passes_ss")].rounds == 2
    for corner in lb.CORNERS:
        for stem in ("train", "train_{}_minus4", "rref_below", "rref_above", "cal_stuck", "pe_stuck", "idle",
                     "reset_mid"):
            stem = stem.format(corner) if "{}" in stem else stem
            if stem.endswith("minus4"):
                case = cases[names.index(stem)]
                assert case.corner == corner and case.corrector.quadrature_ps == -4.0
                continue
            case = cases[names.index(f"{stem}_{corner}")]
            # each on its own corner's model
            assert case.corner == corner and case.corrector.corner == corner, case.name
    assert set(lb.OUT_OF_RANGE_CASES) == {f"rref_{s}_{c}" for s in ("below", "above") for c in lb.CORNERS}
    below = cases[names.index("rref_below_ff")]
    assert below.exp_flags == 1 and below.vrep_v == _replica(40.0).vrep_v and below.exp_term == 16
    assert cases[names.index("pe_stuck_ss")].exp_flags == 0b01110
    assert cases[names.index("pe_stuck_ss")].trim_limit == lb.STUCK_TRIM_LIMIT
    assert cases[names.index("cal_stuck_ss")].term_limit == lb.STUCK_TERM_LIMIT
    # every training's trims, decisions and turns are the emulation's on its own model
    for case in cases:
        if case.kind == "train":
            walk = lb.emulate_trims(lb.model_pe(case.corrector, case.pd_stuck), case.trim_limit, case.rounds,
                                    case.trim_overrides, half=bool(case.half))
            assert case.exp_trims == walk.trims[1:] and case.exp_pe_strobes == walk.decisions, case.name
    # the planted faults: each sign of the comparator's offset, and the pulse-width distortion
    pos, neg = cases[names.index("cmp_offset_pos_ss")], cases[names.index("cmp_offset_neg_ss")]
    assert pos.corrector.cmp_offset_v == lb.PLANTED_CMP_OFFSET_V == -neg.corrector.cmp_offset_v
    pwd = cases[names.index("pwd_ss")].corrector
    assert pwd.pad_fall_ps[2] - pwd.pad_rise_ps[2] == pytest.approx(lb.PLANTED_PWD_PS)
    assert cases[names.index("ovr270_ss")].trim_overrides.keys() == {3}
    assert cases[names.index("ovr90_ss")].trim_overrides.keys() == {1}
    assert cases[names.index("retrain_tt")].kind == "retrain" and cases[names.index("retrain_tt")].boost_write == 0


def test_a_reference_inside_the_range_or_on_the_wrong_side_is_refused():
    models = _corner_models()
    inside = _replica(12.5)
    inside.rref_ohm = 50.0
    models["ss"].outside["above"] = inside             # crosses: not outside the trim range
    with pytest.raises(lb.BenchError, match="above"):
        lb.build_cases(models)
    models = _corner_models()
    o = models["tt"].outside
    o["below"], o["above"] = o["above"], o["below"]    # the two tables swapped
    with pytest.raises(lb.BenchError, match="below"):
        lb.build_cases(models)
    models = _corner_models()
    del models["ff"].outside["below"]                  # a table missing
    with pytest.raises(lb.BenchError):
        lb.build_cases(models)


def test_cases_side_by_side_keep_their_order_and_figures(tmp_path):
    _require_icarus()
    c = _stand_in_cases()
    cases = [c["stuck"], c["train"], c["below"]]
    together = list(lb.simulate_all(cases, tmp_path / "a", workers=2))
    alone = list(lb.simulate_all(cases, tmp_path / "b", workers=1))
    assert [r.figures for r in together] == [r.figures for r in alone]
    assert [r.figures["flags"] for r in together] == [1, 0, 1]
    with pytest.raises(ValueError):                    # two cases of one name
        list(lb.simulate_all([c["train"], c["train"]], tmp_path / "c"))
    bad = lb.Case(name="bad", kind="nokind")
    with pytest.raises(ValueError):                    # a case that fails stops the bench
        list(lb.simulate_all([c["train"], bad, c["stuck"]], tmp_path / "d", workers=2))


def test_the_cases_run_no_more_at_once_than_the_cpus(tmp_path, monkeypatch):
    """simulate_all's default width is slots.pool_size(CASE_WORKERS): one CPU runs the cases one after
    the other in the caller's thread, three CPUs two at a time (Icarus holds no simulator slot)."""
    import threading
    import time

    held, most, where, lock = [0], [0], set(), threading.Lock()

    def fake_simulate(case, folder):
        with lock:
            held[0] += 1
            most[0] = max(most[0], held[0])
            where.add(threading.get_ident())
        time.sleep(0.05)
        with lock:
            held[0] -= 1
        return case.name

    monkeypatch.setattr(lb, "simulate", fake_simulate)
    cases = [lb.Case(name=f"c{k}", kind="train") for k in range(5)]
    for cpus, width in (({0}, 1), ({0, 1, 2}, 2)):
        monkeypatch.setattr(lb.slots.os, "sched_getaffinity", lambda pid, c=cpus: set(c), raising=False)
        held[0], most[0] = 0, 0
        where.clear()
        assert list(lb.simulate_all(cases, tmp_path)) == [c.name for c in cases]
        assert most[0] == width
        if width == 1:
            assert where == {threading.get_ident()}


def test_a_model_that_times_out_a_trim_is_refused():
    models = _corner_models()
    models["ss"].delays = stand_in_delays("ss", step=0.1)     # 3.2 ps of range: 4 ps of error does not fit
    with pytest.raises(lb.BenchError, match="times out a trim"):
        lb.build_cases(models)


def test_pad_swing_known_answer_and_refusal():
    # +0.20 V at 1 and -0.16 V at 0: half the swing 0.18 V, the offset +0.02 V; the other way round -0.02
    lv = SimpleNamespace(p_one_v=0.70, n_one_v=0.50, p_zero_v=0.52, n_zero_v=0.68)
    assert lb.pad_swing(lv) == pytest.approx((0.18, 0.02))
    lv2 = SimpleNamespace(p_one_v=0.68, n_one_v=0.52, p_zero_v=0.50, n_zero_v=0.70)
    assert lb.pad_swing(lv2) == pytest.approx((0.18, -0.02))
    m = lb.corrector_model(stand_in_delays(), stand_in_detector(), 4.0, levels=lv)
    assert (m.amp_v, m.dc_v) == pytest.approx((0.18, 0.02))
    with pytest.raises(ValueError):                  # the pads do not follow the data
        lb.pad_swing(SimpleNamespace(p_one_v=0.5, n_one_v=0.7, p_zero_v=0.52, n_zero_v=0.68))


# ---------------------------------------------------------------- the half-rate mode

def test_doubled_known_answer_and_refusal():
    assert prbs.doubled([1, 0, 1]).tolist() == [1, 1, 0, 0, 1, 1]
    # the mode's first 32-bit PRBS7 word: the seed's seven ones twice, then 0000001 twice, ...
    w = prbs.words(prbs.doubled(prbs.prbs7(16)), 32)[0]
    assert w == int("".join(str(b) for b in reversed(prbs.doubled(prbs.prbs7(16)))), 2) and w & 0x3FFF == 0x3FFF
    with pytest.raises(ValueError):
        prbs.doubled([0, 2])


def test_emulation_in_the_mode_moves_trim180_alone():
    m = untied(4.0)
    full, half = lb.emulate_trims(m.pe), lb.emulate_trims(m.pe, half=True)
    # V0 is the same visit in both modes; V1 and V2 do not run in the mode
    assert half.trims[2] == full.trims[2] and half.trims[1] == half.trims[3] == 16
    assert {p for p, _, _ in half.searches} == {(1, 1, 0, 0), (0, 0, 1, 1)} and half.turned == {0}
    assert half.decisions < full.decisions
    # trim90 overridden: the mode leaves it at its override
    assert lb.emulate_trims(m.pe, overrides={1: 9}, half=True).trims[1] == 9


def test_train_in_the_mode(tmp_path):
    _require_icarus()
    m = untied(4.0)
    full = lb.train(tmp_path / "a", "tt", _replica(12.5), 0.0, 5, m)
    half = lb.train(tmp_path / "b", "tt", _replica(12.5), 0.0, 6, m, half=True)
    assert half.trims == (16, 16, full.trims[2], 16) and full.trims[1] != 16
    assert half.term_code == full.term_code and half.boost_code == 6 and not any(half.flags.values())
    assert half.cycles < full.cycles
    with pytest.raises(TypeError):
        lb.train(tmp_path / "c", "tt", _replica(12.5), 0.0, 6, m, half=1)


def test_mode_cases_pass_and_count_in_icarus(tmp_path, capsys):
    _require_icarus()
    c = _stand_in_cases()
    names = ["train_half", "pe_stuck_half", "idle_half", "reset_mid_half", "mode_change", "pattern_half",
             "prbs7_half", "prbs31_half", "order_half", "train"]
    summary = lb.run_cases([c[n] for n in names], tmp_path)
    assert summary["failures"] == summary["mode_failures"] == 0 and summary["unknown_after_reset"] == 0, summary
    assert summary["mode_cases"] == 9 and summary["cases"] == 10
    assert summary["timeout_pe_stuck_half_tt"] == 1
    out = capsys.readouterr().out
    # the mode's training: V0 alone, trim90 and trim270 at 16; the change of mode's three trainings
    assert "case_train_half_tt_half = 1" in out and "case_train_half_tt_trim90 = 16" in out
    assert "case_train_half_tt_trim270 = 16" in out and "case_train_tt_half = 0" in out
    assert "case_mode_change_tt_to_other_half = 1" in out and "case_mode_change_tt_back_half = 0" in out
    assert "case_mode_change_tt_to_other_trim90 = 16" in out and "case_mode_change_tt_back_trim90 = 11" in out
    # a failure in a mode case counts in both; one in a 25 Gb/s case in failures alone
    wrong = dataclasses.replace(c["train_half"], name="train_half_wrong", exp_trims=(16, 17, 16))
    wrong25 = dataclasses.replace(c["train"], name="train_wrong", exp_term=3)
    r = lb.run_cases([wrong, wrong25], tmp_path / "wrong", quiet=True)
    assert r["mode_failures"] == 1 and r["failures"] == 2 and r["mode_cases"] == 1


def test_the_mode_fault_applies_and_names_itself():
    patch = ROOT / "tests" / "faults" / "prbs_half_step_late.patch"
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    proc = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


@pytest.mark.parametrize("half", [False, True])
def test_the_lane_wrapper_sends_prbs7_in_either_mode(tmp_path, half):
    """benches/lane_logic.sv self-clocked: the first word on ckw edge 10 in both modes; PRBS7, or with
    +half PRBS7 with each bit twice (bandboost.prbs.doubled), from its seed, for every bit."""
    _require_icarus()
    rtl = lb.rtl_files()
    vvp = tmp_path / "lane_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Wno-implicit-dimensions", "-s", "lane_logic", "-o",
                    str(vvp)] + [str(f) for f in rtl] + [str(ROOT / "benches" / "lane_logic.sv")],
                   check=True, capture_output=True)
    args = ["vvp", "-n", str(vvp), "+selfclock", "+words=300"] + (["+half"] if half else [])
    out = subprocess.run(args, check=True, capture_output=True, text=True).stdout
    words = [(int(e), int(w, 16)) for e, w in re.findall(r"^WORD (\d+) ([0-9a-f]{4})$", out, re.M)]
    assert len(words) == 300 and "DONE" in out
    start = next(j for j, (_, w) in enumerate(words) if w)
    assert words[start][0] == 10
    sent = prbs.bits_from_words([w for _, w in words[start:]], 16)
    want = prbs.doubled(prbs.prbs7(sent.size // 2)) if half else prbs.prbs7(sent.size)
    assert sent.size > 2 * 254 and np.array_equal(sent, want)
