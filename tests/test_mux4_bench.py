"""The known-answer self-test of the measurement functions in benches/blocks/mux4_prbs.py (no simulator)."""

from benches.blocks import mux4_prbs


def test_mux4_bench_measurements_selftest():
    assert mux4_prbs.selftest() == 0


def test_duty_change_moves_only_the_named_widths():
    deck = mux4_prbs.DECK.read_text()
    out = mux4_prbs.apply_duty(deck, mux4_prbs.parse_duty("180:-6,90:+6"))
    assert "Vck90  ckg90  0 PULSE(0 {vdd} 232.5p 15p 15p 71p 160p)" in out
    assert "Vck180 ckg180 0 PULSE(0 {vdd} 272.5p 15p 15p 59p 160p)" in out
    assert "Vck270 ckg270 0 PULSE(0 {vdd} 312.5p 15p 15p 65p 160p)" in out
    assert mux4_prbs.apply_duty(deck, {}) == deck


def test_bad_duty_and_missing_subcircuit_fail():
    import pytest
    for bad in ("90", "45:3", "0:1,0:2", "270:-65"):
        with pytest.raises(ValueError):
            mux4_prbs.parse_duty(bad)
    with pytest.raises(ValueError):
        mux4_prbs.replace_subckt(".subckt mux4 a\n.ends mux4\n", "mux4", "* nothing here\n")
    with pytest.raises(ValueError):
        mux4_prbs.replace_subckt("* no mux4\n", "mux4", ".subckt mux4 a\n.ends mux4\n")
