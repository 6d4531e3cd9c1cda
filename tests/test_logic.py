"""Quick tests of the training logic and its bench: the RTL's PRBS register against bandboost.prbs,
the Yosys read of the RTL, the bench's parser of the simulator's output, the models' arithmetic,
and a few short Icarus runs (the full bench, with its block simulations, is signoff's)."""
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from bandboost import prbs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic_bench as lb  # noqa: E402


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

def test_best_trims_known_answers():
    ideal = lb.Corrector(edges_ps=(0.0, 40.0, 80.0, 120.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=0.0)
    assert lb.best_trims(ideal) == (16, 16, 16)
    skewed = lb.Corrector(edges_ps=(0.0, 44.0, 80.0, 116.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=0.0)
    assert lb.best_trims(skewed) == (8, 16, 24)  # 90 is 4 ps late: 8 codes less; 270 is 4 ps early
    # An offset of 8 mV at 4 mV/ps is 2 ps: e2 = 89, e1 = 49.5, e3 = 129.5 ps; of -8 mV the mirror.
    plus = lb.Corrector(edges_ps=(0.0, 44.0, 80.0, 116.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=8e-3)
    minus = lb.Corrector(edges_ps=(0.0, 44.0, 80.0, 116.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=-8e-3)
    assert lb.best_trims(plus) == (11, 18, 27)
    assert lb.best_trims(minus) == (5, 14, 21)


def test_best_trims_out_of_range_raises():
    far = lb.Corrector(edges_ps=(0.0, 60.0, 80.0, 120.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=0.0)
    with pytest.raises(ValueError):
        lb.best_trims(far)


def test_ui_spread_known_answer_both_orders():
    m = lb.Corrector(edges_ps=(0.0, 44.0, 80.0, 116.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=0.0)
    assert lb.ui_spread_ps(m, (16, 16, 16, 16)) == pytest.approx(8.0)   # widths 44, 36, 36, 44
    assert lb.ui_spread_ps(m, (16, 8, 16, 24)) == pytest.approx(0.0)
    # the widest and narrowest in the other order: 36, 44, 44, 36
    m2 = lb.Corrector(edges_ps=(0.0, 36.0, 80.0, 124.0), step_ps=0.5, gain_v_per_ps=4e-3, offset_v=0.0)
    assert lb.ui_spread_ps(m2, (16, 16, 16, 16)) == pytest.approx(8.0)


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
    r0 = lb.train(tmp_path / "a", "tt", _replica(12.5), 0.0, 5)
    assert (r0.term_code, r0.boost_code, r0.trims[0]) == (13, 5, 16)
    assert all(v == 0 for v in r0.flags.values()) and r0.cycles > 0
    assert lb.train(tmp_path / "b", "tt", _replica(12.5), 7e-3, 5).term_code == 15
    assert lb.train(tmp_path / "c", "tt", _replica(12.5), -7e-3, 5).term_code == 11


def test_train_out_of_range_flags_and_safe_code(tmp_path):
    _require_icarus()
    r = lb.train(tmp_path / "a", "tt", _replica(40.0), 0.0, 2)  # no code reaches the crossing
    assert r.flags["term_timeout"] == 1 and r.term_code == 16 and r.boost_code == 2
