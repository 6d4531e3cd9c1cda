"""Quick tests of the training logic and its bench: the RTL's PRBS register against bandboost.prbs,
the Yosys read of the RTL, the bench's parser of the simulator's output, the models' arithmetic,
and a few short Icarus runs (the full bench, with its block simulations, is signoff's)."""
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bandboost import prbs

ROOT = Path(__file__).resolve().parent.parent

from benches.logic import logic_bench as lb  # noqa: E402

from benches.blocks import clock_path  # noqa: E402
from benches.blocks import pd_bench  # noqa: E402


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


# ---------------------------------------------------------------- the models' arithmetic

def stand_in_delays(corner, seed, rise, fall):
    """clock_path.PhaseDelays itself, of known numbers (a stand-in for a simulation)."""
    return clock_path.PhaseDelays(corner, seed, tuple(map(tuple, rise)), tuple(map(tuple, fall)))


def stand_in_detector(corner, seed, gain, v0, cmp, tau, vcm=0.33, rise_delay_ps=(), codes=()):
    """pd_bench.Detector itself, of known numbers (a stand-in for a simulation)."""
    return pd_bench.Detector(corner, seed, gain, v0, cmp, tau, vcm, rise_delay_ps=tuple(rise_delay_ps),
                             codes=tuple(codes))


def stand_in(step=0.5, duty_ps=(0.0, 0.0, 0.0, 0.0), skew_ps=(0.0, 0.0, 0.0, 0.0), cmp=0.0, v0=0.0,
             tau=2.0, corner="tt", seed=None):
    """Delays 20 ps + step * code (+ skew), the fall duty_ps[k] later than the rise on phase k
    (rise and fall about their mean); detector 8.75 mV/ps on selects 1, 2 and half on 0, 3."""
    rise = [[20.0 + skew_ps[k] + step * c - duty_ps[k] / 2 for c in range(32)] for k in range(4)]
    fall = [[20.0 + skew_ps[k] + step * c + duty_ps[k] / 2 for c in range(32)] for k in range(4)]
    det = stand_in_detector(corner, seed, {0: 4.375e-3, 1: 8.75e-3, 2: 8.75e-3, 3: 4.375e-3},
                          {s: v0 for s in range(4)}, cmp, tau)
    return stand_in_delays(corner, seed, rise, fall), det


def model(quadrature_ps=4.0, **kw):
    return lb.corrector_model(*stand_in(**kw), quadrature_ps, source="stand-in")


def test_best_trims_known_answers():
    assert lb.best_trims(model(0.0)) == (16, 16, 16)
    # ck90 and ck270 4 ps late: 8 codes less on both; 4 ps early: 8 more
    assert lb.best_trims(model(4.0)) == (8, 16, 8)
    assert lb.best_trims(model(-4.0)) == (24, 16, 24)
    # a comparator offset of 4.375 mV: 1 ps of sel 0 (e2 +0.5 ps, one code), then 0.5 ps of sel 1 and
    # 2 (e1 and e3 +0.25 ps each, and +0.25 ps for e2's move): one code more on all three
    assert lb.best_trims(model(4.0, cmp=4.375e-3)) == (9, 17, 9)
    assert lb.best_trims(model(4.0, cmp=-4.375e-3)) == (7, 15, 7)
    # the detector's own offset v0 of the same sign cancels the comparator's
    assert lb.best_trims(model(4.0, cmp=4.375e-3, v0=4.375e-3)) == (8, 16, 8)
    # a skew of phase 180 alone: only its own trim moves (2 ps at 0.5 ps a code)
    assert lb.best_trims(model(0.0, skew_ps=(0.0, 0.0, 2.0, 0.0))) == (16, 12, 16)


def test_best_trims_out_of_range_raises():
    with pytest.raises(ValueError):
        lb.best_trims(model(12.0))   # 24 codes would be needed from 16
    with pytest.raises(ValueError):
        lb.best_trims(model(-9.0))


def test_model_refuses_bad_blocks():
    delays, det = stand_in()
    with pytest.raises(ValueError):   # not monotonic
        bad = [list(r) for r in delays.rise_ps]
        bad[2][10] = bad[2][9] - 1.0
        bad_fall = [list(r) for r in delays.fall_ps]
        bad_fall[2][10] = bad_fall[2][9] - 1.0
        lb.corrector_model(stand_in_delays("tt", None, bad, bad_fall), det, 4.0)
    with pytest.raises(ValueError):   # 31 codes
        lb.corrector_model(stand_in_delays("tt", None, [r[:31] for r in delays.rise_ps], delays.fall_ps), det, 4.0)
    with pytest.raises(ValueError):   # two corners
        lb.corrector_model(delays, stand_in_detector("ss", None, det.gain_v_per_ps, det.v0_v, 0.0, 2.0), 4.0)
    with pytest.raises(ValueError):   # a select of the sequencer's missing
        lb.corrector_model(delays, stand_in_detector("tt", None, {0: 1e-3, 2: 1e-3, 3: 1e-3}, det.v0_v, 0.0, 2.0), 4.0)
    with pytest.raises(ValueError):   # a negative gain
        lb.corrector_model(delays, stand_in_detector("tt", None, {0: 1e-3, 1: -1e-3, 2: 1e-3, 3: 1e-3}, det.v0_v, 0.0, 2.0), 4.0)


def test_ui_spread_known_answer_both_orders():
    m = model(4.0)
    assert m.widths_ps((16, 16, 16, 16)) == pytest.approx([44.0, 36.0, 44.0, 36.0])
    assert lb.ui_spread_ps(m, (16, 16, 16, 16)) == pytest.approx(8.0)
    assert lb.ui_spread_ps(m, (16, 8, 16, 8)) == pytest.approx(0.0)
    m2 = model(-4.0)   # the widest and narrowest in the other order: 36, 44, 36, 44
    assert m2.widths_ps((16, 16, 16, 16)) == pytest.approx([36.0, 44.0, 36.0, 44.0])
    assert lb.ui_spread_ps(m2, (16, 16, 16, 16)) == pytest.approx(8.0)


def test_detector_and_pad_widths():
    m = model(4.0, cmp=1e-3, v0=-2e-3)
    t = (16, 16, 16, 16)
    assert m.detector_v(1, t) == pytest.approx(8.75e-3 * 8.0 - 2e-3)
    assert m.detector_v(2, t) == pytest.approx(8.75e-3 * 8.0 - 2e-3)
    assert m.detector_v(0, t) == pytest.approx(-2e-3)
    assert m.detector_v(3, t) == pytest.approx(4.375e-3 * (80.0 - 80.0) - 2e-3)
    # the pad's widths are the rise-to-rise widths, as the detector's
    assert m.pad_widths_ps(t) == pytest.approx(m.widths_ps(t))


def test_widths_from_rises_only():
    # phase 270's rise 1 ps early and its fall 1 ps late (duty 2 ps): the rise table alone moves
    # the edges: UI 2 ends 1 ps early (39), UI 3 starts 1 ps early (41)
    d = model(0.0, duty_ps=(0.0, 0.0, 0.0, 2.0))
    t = (16, 16, 16, 16)
    assert d.widths_ps(t) == pytest.approx([40.0, 40.0, 39.0, 41.0])
    assert d.pad_widths_ps(t) == pytest.approx([40.0, 40.0, 39.0, 41.0])
    # a skew of phase 90's rise, the other way: UI 0 wider, UI 1 narrower
    s = model(0.0, skew_ps=(0.0, 1.0, 0.0, 0.0))
    assert s.widths_ps(t) == pytest.approx([41.0, 39.0, 40.0, 40.0])
    # the tb's table is the rise table
    assert d.delay_ps(3) == pytest.approx([20.0 + 0.5 * c - 1.0 for c in range(32)])


def test_a_fall_table_that_differs_does_not_move_the_trims():
    delays, det = stand_in()
    base = lb.corrector_model(delays, det, 4.0)
    falls = [[x + (3.7 if k == 0 else -2.0 if k == 2 else 0.9 * k) + 0.2 * c for c, x in enumerate(row)]
             for k, row in enumerate(delays.fall_ps)]
    other = lb.corrector_model(stand_in_delays("tt", None, delays.rise_ps, falls), det, 4.0)
    assert lb.best_trims(other) == lb.best_trims(base) == (8, 16, 8)
    assert other.widths_ps((16, 8, 16, 8)) == pytest.approx(base.widths_ps((16, 8, 16, 8)))
    # a fall table that is not monotonic (or missing) is not read either
    bad = [list(reversed(row)) for row in delays.fall_ps]
    assert lb.best_trims(lb.corrector_model(stand_in_delays("tt", None, delays.rise_ps, bad), det, 4.0)) == (8, 16, 8)
    # while the same change in the rise table moves them
    moved = lb.corrector_model(stand_in_delays("tt", None, falls, delays.fall_ps), det, 4.0)
    assert lb.best_trims(moved) != (8, 16, 8)


def _seed_fields(rise, codes, seed=3, corner="tt"):
    return dict(corner=corner, seed=seed, gain_v_per_ps={0: 4.375e-3, 1: 8.75e-3, 2: 8.75e-3, 3: 4.375e-3},
                v0_v={s: 0.0 for s in range(4)}, cmp_offset_v=0.0, tau_ns=2.0, vcm_v=0.33,
                rise_delay_ps=tuple(rise), codes=tuple(codes))


def _seed_detector(rise, codes, seed=3, corner="tt"):
    """A seed's short detector run: pd_bench.Detector with its rise delays and codes."""
    return pd_bench.Detector(**_seed_fields(rise, codes, seed, corner))


def test_seed_delays_known_answer():
    nominal, _ = stand_in(step=0.5)             # 20 + 0.5 c on every phase
    # the seed's run at codes 16, 12, 16, 20 read 28.0, 26.5, 27.2, 29.6: offsets 0, +0.5, -0.8, -0.4
    det = _seed_detector((28.0, 26.5, 27.2, 29.6), (16, 12, 16, 20))
    sd = lb.seed_delays(nominal, det)
    assert sd.offset_ps == pytest.approx((0.0, 0.5, -0.8, -0.4))
    assert sd.seed == 3 and sd.corner == "tt" and sd.codes == (16, 12, 16, 20)
    assert sd.rise_ps[1][0] == pytest.approx(20.5) and sd.rise_ps[2][31] == pytest.approx(20 + 15.5 - 0.8)
    assert sd.rise_ps[3][20] == pytest.approx(29.6)     # the measured point itself
    m = lb.corrector_model(sd, det, 0.0)
    # ck90 0.5 ps late: UI 0 wider by 0.5, UI 1 narrower; ck180 0.8 ps early; ck270 0.4 ps early
    assert m.widths_ps((16, 16, 16, 16)) == pytest.approx([40.5, 38.7, 40.4, 40.4])
    # the other order: phase 90 early, phase 270 late
    det2 = _seed_detector((28.0, 25.5, 28.0, 30.4), (16, 12, 16, 20))
    m2 = lb.corrector_model(lb.seed_delays(nominal, det2), det2, 0.0)
    assert m2.widths_ps((16, 16, 16, 16)) == pytest.approx([39.5, 40.5, 40.4, 39.6])


def test_seed_delays_refusals():
    nominal, _ = stand_in()
    good = ((28.0,) * 4, (16,) * 4)
    with pytest.raises(ValueError):        # the nominal table of a seed
        lb.seed_delays(stand_in_delays("tt", 2, nominal.rise_ps, nominal.fall_ps), _seed_detector(*good))
    with pytest.raises(ValueError):        # the nominal detector, no seed
        lb.seed_delays(nominal, _seed_detector(*good, seed=None))
    with pytest.raises(ValueError):        # two corners
        lb.seed_delays(nominal, _seed_detector(*good, corner="ss"))
    for rise, codes in [((28.0,) * 3, (16,) * 4), ((28.0,) * 4, (16,) * 3), ((28.0, float("nan"), 28.0, 28.0), (16,) * 4),
                        ((28.0,) * 4, (16, 32, 16, 16)), ((28.0,) * 4, (16, -1, 16, 16)),
                        ((28.0, 28.0 + 160.0, 28.0, 28.0), (16,) * 4)]:   # a period off: another edge
        # pd_bench.Detector refuses most of these itself; seed_delays refuses each again when
        # handed the same fields without that check (as a record read back could give them)
        if len(rise) == 4 and all(math.isfinite(x) for x in rise) and all(0 <= c < 32 for c in codes):
            with pytest.raises(ValueError):
                lb.seed_delays(nominal, _seed_detector(rise, codes))
        else:
            with pytest.raises(ValueError):
                _seed_detector(rise, codes)
        with pytest.raises(ValueError):
            lb.seed_delays(nominal, SimpleNamespace(**_seed_fields(rise, codes)))
    with pytest.raises(ValueError):        # a detector without the seed's rise delays
        lb.seed_delays(nominal, stand_in_detector("tt", 3, {s: 1e-3 for s in range(4)}, {s: 0.0 for s in range(4)}, 0.0, 2.0))
    with pytest.raises(ValueError):        # a seed's table with the nominal detector: one seed
        lb.corrector_model(lb.seed_delays(nominal, _seed_detector(*good)), stand_in()[1], 4.0)


def test_a_seed_needs_the_nominal_blocks(tmp_path):
    with pytest.raises(ValueError):
        lb.block_delays_and_detector(tmp_path, "tt", 3, nominal=None)


def test_select_3_may_be_left_out():
    # a seed's short detector run measures selects 0..2: the model trains on them, and select 3
    # is written as unmeasured (the tb fails a strobe on it)
    delays, _ = stand_in()
    det = stand_in_detector("tt", None, {0: 4.375e-3, 1: 8.75e-3, 2: 8.75e-3}, {0: 0.0, 1: 0.0, 2: 0.0}, 0.0, 2.0)
    m = lb.corrector_model(delays, det, 4.0)
    assert lb.best_trims(m) == (8, 16, 8) and not m.sel3_measured
    with pytest.raises(ValueError):
        m.detector_v(3, (16, 16, 16, 16))
    text = lb.params_text(lb.Case(name="x", kind="train", corrector=m))
    assert "localparam integer PD_SEL3_MEASURED = 0;" in text
    assert "localparam real PD_GAIN3_V_PER_PS = 0.000000000e+00;" in text
    assert "localparam integer PD_SEL3_MEASURED = 1;" in lb.params_text(lb.Case(name="x", kind="train", corrector=model()))


def test_settle_cycles_from_tau():
    assert lb.pd_settle_cycles(model(tau=2.0)) == math.ceil(9.5 * 2.0 / 1.28) + 1
    assert lb.pd_settle_cycles(model(tau=0.1)) == 8
    with pytest.raises(ValueError):
        lb.pd_settle_cycles(model(tau=40.0))


def test_params_carry_the_corrector_model():
    m = model(4.0, cmp=1.5e-3, v0=-0.5e-3, tau=3.0)
    text = lb.params_text(lb.Case(name="x", kind="train", corrector=m, term_override=12))
    assert "localparam real ERR1_PS = 4.000000000e+00;" in text
    assert "localparam real ERR2_PS = 0.000000000e+00;" in text
    # the delay tables are the rise tables, 32 codes a phase
    assert "function automatic real dly3_ps" in text and "      31: return 3.550000000e+01;" in text
    d = lb.params_text(lb.Case(name="x", kind="train", corrector=model(4.0, duty_ps=(0.0, 0.0, 0.0, 2.0))))
    assert "      31: return 3.450000000e+01;" in d.split("function automatic real dly3_ps")[1].split("endfunction")[0]
    assert "localparam real PD_GAIN1_V_PER_PS = 8.750000000e-03;" in text
    assert "localparam real PD_V02_V = -5.000000000e-04;" in text
    assert "localparam real PD_CMP_OFFSET_V = 1.500000000e-03;" in text
    assert f"localparam integer PD_SETTLE_CYCLES = {lb.pd_settle_cycles(m)};" in text
    assert "localparam integer TERM_OVERRIDE = 12;" in text


def test_params_refuse_bad_tables():
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="train", vrep_v=[0.1] * 31))
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="train", vrep_v=[float("nan")] * 32))
    with pytest.raises(ValueError):
        lb.params_text(lb.Case(name="x", kind="nokind"))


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


def _replica(cross: float, slope_v: float = 4e-3, vhalf: float = 0.3):
    """A made-up replica table whose vrep - vhalf = slope (code - cross)."""
    return SimpleNamespace(vrep_v=[vhalf + slope_v * (c - cross) for c in range(32)], vhalf_v=vhalf,
                           vhalf_code_v=[vhalf] * 32)


def test_train_known_answer_and_offset_sign(tmp_path):
    _require_icarus()
    # vrep - vhalf = 4 mV (code - 12.5): the lowest code deciding 1 is 13 with no offset;
    # an offset of +7 mV needs 4 mV (code - 12.5) > 7 mV: code 15; -7 mV: code 11.
    r0 = lb.train(tmp_path / "a", "tt", _replica(12.5), 0.0, 5, model(4.0))
    assert (r0.term_code, r0.boost_code, r0.trims[0]) == (13, 5, 16)
    assert all(v == 0 for v in r0.flags.values()) and r0.cycles > 0
    assert lb.train(tmp_path / "b", "tt", _replica(12.5), 7e-3, 5, model(4.0)).term_code == 15
    assert lb.train(tmp_path / "c", "tt", _replica(12.5), -7e-3, 5, model(4.0)).term_code == 11


def test_train_out_of_range_flags_and_safe_code(tmp_path):
    _require_icarus()
    r = lb.train(tmp_path / "a", "tt", _replica(40.0), 0.0, 2, model(4.0))  # no code reaches the crossing
    assert r.flags["term_timeout"] == 1 and r.term_code == 16 and r.boost_code == 2


@pytest.mark.parametrize("quadrature, kw", [(4.0, {}), (-4.0, {"cmp": 3e-3, "v0": -1e-3})])
def test_train_trims_on_the_model_both_signs(tmp_path, quadrature, kw):
    _require_icarus()
    m = model(quadrature, **kw)
    r = lb.train(tmp_path / "t", "tt", _replica(12.5), 0.0, 5, m)
    best = lb.best_trims(m)
    assert r.trims[0] == 16
    assert all(abs(got - want) <= 1 for got, want in zip(r.trims[1:], best)), (r.trims, best)
    assert not any(r.flags.values())
    # the trims found leave less than a code's worth of spread on the model
    assert lb.ui_spread_ps(m, r.trims) <= 1.0
    # and a corner that is not the model's is refused
    with pytest.raises(ValueError):
        lb.train(tmp_path / "u", "ss", _replica(12.5), 0.0, 5, m)


@pytest.mark.parametrize("skew, want", [
    # phase 90 and 270 0.35 ps late, phase 180 0.1 ps late, 0.5 ps a code: edge 2's difference
    # 2 (R180 - R0) - 160 balances at code 15.8 and keeps the lowest code reading 1, 16; edges 1 and 3
    # balance at 15.4, where the lowest code reading 1 would be 16 and the nearest is 15
    ((0.0, 0.35, 0.1, 0.35), (15, 16, 15)),
    # 0.35 ps early: balance at 16.8, the nearest code and the lowest reading 1 are both 17
    ((0.0, -0.35, 0.1, -0.35), (17, 16, 17)),
])
def test_train_rounds_edges_1_and_3(tmp_path, skew, want):
    _require_icarus()
    m = model(0.0, skew_ps=skew)
    r = lb.train(tmp_path / "t", "tt", _replica(12.5), 0.0, 5, m)
    assert r.trims == (16,) + want, r.trims
    assert not any(r.flags.values())


def test_trim0_overridden_keeps_the_lowest_code_reading_1(tmp_path):
    _require_icarus()
    # The skew of the first case above, with TRIM0 overridden at 16: the reference edge is not
    # raised during the visits of edges 1 and 3, so each keeps the lowest code reading 1 (16), not
    # the nearest (15). A sequencer that still raised it in its own count would keep 15.
    m = model(0.0, skew_ps=(0.0, 0.35, 0.1, 0.35))
    r = lb.train(tmp_path / "t", "tt", _replica(12.5), 0.0, 5, m, trim0_override=16)
    assert r.trims == (16, 16, 16, 16), r.trims
    assert not any(r.flags.values())
    with pytest.raises(ValueError):
        lb.train(tmp_path / "u", "tt", _replica(12.5), 0.0, 5, m, trim0_override=32)


# ---------------------------------------------------------------- the bench's own short block runs

def test_routing_read_from_pd_xor():
    r = lb.pd_routing((ROOT / "circuits" / "pd_xor.sp").read_text())
    # pd_xor's header: sel 1 p y0a y0b z1a z1b, n y1a y1b z0a z0b; sel 0 p y0a y1a z2a z3a, n y2a y3a z0a z1a
    assert sorted(r[1][0]) == ["r0", "r0", "rb1", "rb1"] and sorted(r[1][1]) == ["r1", "r1", "rb0", "rb0"]
    assert sorted(r[0][0]) == ["r0", "r1", "rb2", "rb3"] and sorted(r[0][1]) == ["r2", "r3", "rb0", "rb1"]
    assert sorted(r[2][0]) == ["r2", "r2", "rb3", "rb3"] and sorted(r[2][1]) == ["r3", "r3", "rb2", "rb2"]


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Ry0a r0 y0a", "Ry0a r0 w0a"),                          # a branch resistor lost
    lambda t: t.replace("Rz3b rb3 z3b {80k*res_scale}", "Rz3b rb3 z3b {40k*res_scale}"),  # unequal branches
    lambda t: t.replace("Nntpy0b y0b d1 s_p", "Nntpy0b y0b dx s_p"),            # a gate not a select line
    lambda t: t.replace("Nntpy0b y0b d1 s_p", "Nntpy0b y0b vss s_p"),           # three branches on a side
    lambda t: t.replace(".subckt pd_xor", ".subckt pd_xx"),                     # no pd_xor at all
])
def test_routing_refuses_a_garbled_netlist(garble):
    with pytest.raises(ValueError):
        lb.pd_routing(garble((ROOT / "circuits" / "pd_xor.sp").read_text()))


def test_dc_level_known_answer_both_signs():
    r = lb.pd_routing((ROOT / "circuits" / "pd_xor.sp").read_text())
    means = {"r0": 0.20, "r1": 0.18, "r2": 0.19, "r3": 0.19, "rb0": 0.50, "rb1": 0.52, "rb2": 0.51, "rb3": 0.51}
    # sel 1: (r0 + r0 + rb1 + rb1)/4 - (r1 + r1 + rb0 + rb0)/4 = (0.72 - 0.68) / 2 = 20 mV
    assert lb.dc_level_v(means, r, 1) == pytest.approx(0.02)
    assert lb.dc_level_v(means, r, 2) == pytest.approx(0.0)
    swapped = dict(means, r0=0.18, r1=0.20, rb0=0.52, rb1=0.50)
    assert lb.dc_level_v(swapped, r, 1) == pytest.approx(-0.02)
    # sel 0: (r0 + r1 + rb2 + rb3) - (r2 + r3 + rb0 + rb1), over 4: (1.40 - 1.40) / 4
    assert lb.dc_level_v(means, r, 0) == pytest.approx(0.0)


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


def test_detector_from_alone_known_answer():
    # gain 4 mV/ps at select 1, offset +0.5 mV: A at +3 ps reads 12.5 mV, B at -3 ps -11.5 mV
    d = {("A", 0): 6e-12, ("B", 0): -6e-12, ("A", 1): 3e-12, ("B", 1): -3e-12, ("A", 2): 3e-12, ("B", 2): -3e-12}
    vd = {("A", 0): 12e-3, ("B", 0): -12e-3, ("A", 1): 12.5e-3, ("B", 1): -11.5e-3, ("A", 2): 11.5e-3, ("B", 2): -12.5e-3}
    figs = lb.AloneFigures(d, vd, {"A": 12.5e-3, "B": -11.5e-3}, 2.3e-9 * math.log(10), 0.35, 60e-6)
    det = lb.detector_from_alone(figs, "tt", 0.1e-3)
    assert det.gain_v_per_ps[0] == pytest.approx(2e-3) and det.gain_v_per_ps[1] == pytest.approx(4e-3)
    assert det.v0_v[1] == pytest.approx(0.5e-3) and det.v0_v[2] == pytest.approx(-0.5e-3) and det.v0_v[0] == pytest.approx(0.0)
    assert det.tau_ns == pytest.approx(2.3) and det.cmp_offset_v == pytest.approx(0.1e-3)
    m = lb.corrector_model(*[stand_in()[0], det], 4.0)
    assert not m.sel3_measured
    with pytest.raises(ValueError):   # a gain that is not positive
        flipped = {**vd, ("A", 1): -12.5e-3, ("B", 1): 11.5e-3}
        lb.detector_from_alone(lb.AloneFigures(d, flipped, figs.out_v, figs.settle_s, 0.35, 60e-6), "tt", 0.0)


def test_select_3_as_nan_is_accepted():
    # a Detector carrying select 3 as NaN (not measured): the model trains on 0..2, the tb is told
    delays, _ = stand_in()
    nan = float("nan")
    det = stand_in_detector("tt", None, {0: 4.375e-3, 1: 8.75e-3, 2: 8.75e-3, 3: nan}, {0: 0.0, 1: 0.0, 2: 0.0, 3: nan}, 0.0, 2.0)
    m = lb.corrector_model(delays, det, 4.0)
    assert not m.sel3_measured and lb.best_trims(m) == (8, 16, 8)
    assert "localparam integer PD_SEL3_MEASURED = 0;" in lb.params_text(lb.Case(name="x", kind="train", corrector=m))
    with pytest.raises(ValueError):   # NaN on a select the sequencer uses
        lb.corrector_model(delays, stand_in_detector("tt", None, {0: nan, 1: 8.75e-3, 2: 8.75e-3},
                                                     {0: 0.0, 1: 0.0, 2: 0.0}, 0.0, 2.0), 4.0)


def test_pd_schedule_and_clocks():
    w = lb.pd_windows()
    assert [x[0] for x in w] == ["A", "B"] and w[0][1] == w[1][1] == lb.PD_HELD_SEL
    assert all(abs(a / 160e-12 - round(a / 160e-12)) < 1e-9 for _, _, a, _ in w)   # on a period
    assert lb.pd_state_at(w[0][2] + 1e-12) == "A" and lb.pd_state_at(w[1][2] + 1e-12) == "B"
    text = lb.pd_deck(0.7)
    assert "* @CLOCKS@\n" not in text and "* @SELECT@\n" not in text and "* @PRESET@\n" not in text
    assert text.count("PWL(") == 6 and f"0 {lb.PD_TSTEP_MAX_S:.6g} uic" in text


def test_cost_line_format():
    line = lb.cost_line()
    assert re.fullmatch(r"# cost: wall_s=\d+\.\d cpu_s=\d+\.\d", line), line


# ---------------------------------------------------------------- the new cases in Icarus, and their slips

def _stand_in_cases(corrector):
    rep = _replica(12.5)
    base = dict(corner="tt", vrep_v=rep.vrep_v, vhalf_v=lb._halves(rep), cal_offset_v=0.0, corrector=corrector,
                boost_code=4, exp_term=lb.predicted_term_code(rep, 0.0), zout_best=13,
                exp_trims=lb.best_trims(corrector))
    below = _replica(40.0)
    return {"train": lb.Case(name="train_tt", kind="train", **base),
            "idle": lb.Case(name="idle_tt", kind="idle", **base),
            "timing": lb.Case(name="cmp_timing_tt", kind="train", cmp_timing=1, **base),
            "below": lb.Case(name="rref_below_tt", kind="train", exp_flags=1,
                             **dict(base, vrep_v=below.vrep_v, exp_term=16)),
            "stuck": lb.Case(name="cal_stuck_tt", kind="train", cal_stuck=0, exp_flags=1, **dict(base, exp_term=16))}


def _no_sel3_model():
    delays, _ = stand_in()
    det = stand_in_detector("tt", None, {0: 4.375e-3, 1: 8.75e-3, 2: 8.75e-3}, {0: 0.0, 1: 0.0, 2: 0.0}, 0.0, 2.0)
    return lb.corrector_model(delays, det, 4.0)


def _slipped_rtl(tmp_path, monkeypatch, path, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / path).read_text()
    assert text.count(old) == 1
    (rtl / path).write_text(text.replace(old, new))
    monkeypatch.setattr(lb, "RTL", rtl)


def test_new_cases_pass_and_count_in_icarus(tmp_path, capsys):
    _require_icarus()
    c = _stand_in_cases(_no_sel3_model())
    summary = lb.run_cases([c["train"], c["idle"], c["timing"], c["below"], c["stuck"]], tmp_path)
    assert summary["failures"] == 0 and summary["cases"] == 5 and summary["unknown_after_reset"] == 0
    # the reference below the range counts; the stuck comparator's time-out prints under its own name
    assert summary["timeout_flagged"] == 1 and summary["timeout_cal_stuck_tt"] == 1
    assert summary["term_off_zout_best_max"] == 0 and summary["term_within_one_of_zout_best"] == 1
    out = capsys.readouterr().out
    assert "case_idle_tt_idle_start_busy_polls = 0" in out and "case_cmp_timing_tt_sync_mismatches = 0" in out


def test_term_one_code_slip_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_seq.sv", "          term_d   = step_final;\n",
                 "          term_d   = step_final - 5'd1;\n")
    r = lb.simulate(_stand_in_cases(_no_sel3_model())["train"], tmp_path / "sim")
    assert r.failed() == ["term_code"] and r.figures["term_code"] == 12


def test_start_in_idle_and_idle_under_training_are_caught(tmp_path, monkeypatch):
    _require_icarus()
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_regs.sv", "        idle_q <= 1'b0;  // no idle under a training",
                 "        ;  // no idle under a training")
    r = lb.simulate(_stand_in_cases(_no_sel3_model())["idle"], tmp_path / "a")
    assert r.failed() == ["idle_not_under_training"]
    _slipped_rtl(tmp_path / "b", monkeypatch, "bbtx_regs.sv", "start_q <= wr_ctrl && reg_wdata_i[0] && !reg_wdata_i[1];",
                 "start_q <= wr_ctrl && reg_wdata_i[0];")
    r = lb.simulate(_stand_in_cases(_no_sel3_model())["idle"], tmp_path / "b" / "sim")
    assert "idle_refuses_start" in r.failed()


def test_comparator_past_its_synchroniser_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_logic.sv", "    .cal_i         (cal_sync),", "    .cal_i         (cal_i),")
    r = lb.simulate(_stand_in_cases(_no_sel3_model())["timing"], tmp_path / "sim")
    assert "comparators_synchronised" in r.failed() and r.figures["sync_mismatches"] > 0


def test_a_strobe_on_select_3_unmeasured_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_seq.sv",
                 "            visit_d = nxt;\n            sel_d   = nxt;\n            state_d = StTrimSettle;\n          end else begin\n            state_d = StBoost;\n          end\n        end\n      end",
                 "            visit_d = nxt;\n            sel_d   = (nxt == 2'd2) ? 2'd3 : nxt;\n            state_d = StTrimSettle;\n          end else begin\n            state_d = StBoost;\n          end\n        end\n      end")
    r = lb.simulate(_stand_in_cases(_no_sel3_model())["train"], tmp_path / "sim")
    assert "pe_strobes_sel3_modelled" in r.failed() and r.figures["pe_strobes_sel3"] > 0


def test_a_synchroniser_on_the_wrong_edge_is_caught_near_the_edges(tmp_path, monkeypatch):
    _require_icarus()
    # clocked on the falling word-clock edge: with the comparators resolving 50 ps after their strobe
    # nothing differs at the sequencer; resolving within a ckw period of the sampling edges, it does
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_sync.sv", "always_ff @(posedge clk_i or negedge rst_ni)",
                 "always_ff @(negedge clk_i or negedge rst_ni)")
    c = _stand_in_cases(_no_sel3_model())
    assert lb.simulate(c["train"], tmp_path / "a").failed() == []
    assert lb.simulate(c["timing"], tmp_path / "b").failed() == ["comparators_synchronised"]


# ---------------------------------------------------------------- BOOST.valid over retrainings

def _retrain_case():
    import dataclasses

    return dataclasses.replace(_stand_in_cases(_no_sel3_model())["train"], name="retrain_tt", kind="retrain")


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
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_regs.sv", "      if (start_o && boost_taken_q && !wr_boost) begin\n",
                 "      if (1'b0) begin\n")
    r = lb.simulate(_retrain_case(), tmp_path / "sim")
    failed = set(r.failed())
    assert {"retrain_valid_clear_until_written", "retrain_never_valid_clear", "retrain_never_valid_after",
            "boost_code", "flags"} <= failed, failed
    assert r.figures["retrain_asked_boost_code"] == 4 and r.figures["retrain_never_flags"] == 0


def test_boost_valid_cleared_at_every_start_is_caught(tmp_path, monkeypatch):
    _require_icarus()
    # the other way wrong: valid cleared at every start, so a code written before it is lost too
    _slipped_rtl(tmp_path, monkeypatch, "bbtx_regs.sv", "      if (start_o && boost_taken_q && !wr_boost) begin\n",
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
        delays, det = stand_in(corner=corner)
        out[corner] = lb.CornerModel(corner, {c: 50.0 for c in range(32)}, 13, _replica(12.5), 0.0, delays, det,
                                     {"below": table(40.0, 25.0), "above": table(-5.0, 100.0)})
    return out


def test_cases_at_every_corner():
    cases = lb.build_cases(_corner_models())
    names = [c.name for c in cases]
    assert len(names) == len(set(names)) == 30
    for corner in lb.CORNERS:
        for stem in ("train", "rref_below", "rref_above", "cal_stuck", "pe_stuck", "idle", "reset_mid"):
            case = cases[names.index(f"{stem}_{corner}")]
            # each on its own corner's model
            assert case.corner == corner and case.corrector.corner == corner, case.name
    assert set(lb.OUT_OF_RANGE_CASES) == {f"rref_{s}_{c}" for s in ("below", "above") for c in lb.CORNERS}
    below = cases[names.index("rref_below_ff")]
    assert below.exp_flags == 1 and below.vrep_v == _replica(40.0).vrep_v and below.exp_term == 16
    assert cases[names.index("pe_stuck_ss")].exp_flags == 0b01110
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
    c = _stand_in_cases(_no_sel3_model())
    cases = [c["stuck"], c["train"], c["below"]]
    together = list(lb.simulate_all(cases, tmp_path / "a", workers=3))
    alone = list(lb.simulate_all(cases, tmp_path / "b", workers=1))
    assert [r.figures for r in together] == [r.figures for r in alone]
    assert [r.figures["flags"] for r in together] == [1, 0, 1]
    with pytest.raises(ValueError):                    # two cases of one name
        list(lb.simulate_all([c["train"], c["train"]], tmp_path / "c"))
    bad = lb.Case(name="bad", kind="nokind")
    with pytest.raises(ValueError):                    # a case that fails stops the bench
        list(lb.simulate_all([c["train"], bad, c["stuck"]], tmp_path / "d", workers=3))
