"""The blocks stage's calibration seeds (benches/lane.py): the code each seed's training left, the
distinct codes drv_zout runs at, and every zout_ohm value printed; and the corrector stage's
half-rate mode figures as it prints them; on synthetic inputs (no ngspice, no Icarus). Known
answers, both orders, and missing or garbled inputs, which must fail."""
from __future__ import annotations

import math
import re

import pytest

from benches import lane


def seed(s: int, code, vos: float = 0.0, nearest: int = 20, timeout: int = 0) -> lane.SeedCalibration:
    return lane.SeedCalibration(seed=s, cmp_offset_v=vos, code_nearest=nearest, term_code=code, term_timeout=timeout)


def table(base: float) -> dict:
    """A drv_zout table at one code: (state, pad) -> ohm, each value distinct."""
    return {("one", "p"): base + 0.1, ("one", "n"): base + 0.2, ("zero", "p"): base + 0.3, ("zero", "n"): base + 0.4}


# ---------------------------------------------------------------- the seeds' codes

def test_seed_codes_are_the_codes_the_logic_left():
    # the logic's code, not the offset-free code of the seed's replica (code_nearest)
    got = lane.seed_codes([seed(1, 27, nearest=26), seed(2, 25, nearest=26), seed(3, 16, timeout=1)])
    assert got == {1: 27, 2: 25, 3: 16}


@pytest.mark.parametrize("seeds", [
    [],                                   # no seed
    [seed(1, 27), seed(1, 25)],           # a seed twice
    [seed(1, 32)],                        # not 5 bits
    [seed(1, -1)],
    [seed(1, 26.5)],                      # not a code
    [seed(1, True)],
])
def test_seed_codes_bad_input_fails(seeds):
    with pytest.raises(ValueError):
        lane.seed_codes(seeds)


def test_distinct_codes_once_each_less_the_nominal():
    assert lane.distinct_seed_codes(26, {1: 27, 2: 25, 3: 27, 4: 25, 5: 27}) == [25, 27]
    assert lane.distinct_seed_codes(26, {1: 26, 2: 26}) == []
    # the order of the seeds does not matter
    assert lane.distinct_seed_codes(26, {5: 28, 1: 24, 3: 26}) == [24, 28]


# ---------------------------------------------------------------- every value printed

def test_zout_judged_every_value_in_seed_order():
    nominal = [47.5, 48.3, 48.3, 47.5]
    codes = {2: 25, 1: 27, 3: 26}
    judged, info = lane.zout_judged(26, nominal, codes, {25: table(49.0), 27: table(46.0)})
    # the nominal four, then seed 1 (code 27), seed 2 (code 25), seed 3 (the nominal code)
    assert judged == pytest.approx(nominal + [46.1, 46.2, 46.3, 46.4] + [49.1, 49.2, 49.3, 49.4] + nominal)
    assert len(judged) == 16
    assert info["zout_ohm_seed_1_p_one"] == pytest.approx(46.1)
    assert info["zout_ohm_seed_1_n_zero"] == pytest.approx(46.4)
    assert info["zout_ohm_seed_2_n_one"] == pytest.approx(49.2)
    assert info["zout_ohm_seed_3_p_zero"] == pytest.approx(48.3)
    assert len(info) == 12
    # the worst value is judged wherever it falls
    assert min(judged) == pytest.approx(46.1) and max(judged) == pytest.approx(49.4)


@pytest.mark.parametrize("nominal,codes,tables", [
    ([47.5, 48.3, 48.3], {1: 26}, {}),                                  # three nominal values
    ([47.5, 48.3, 48.3, math.nan], {1: 26}, {}),                        # a garbled one
    ([47.5, 48.3, 48.3, 47.5], {1: 27}, {}),                            # no run at a seed's code
    ([47.5, 48.3, 48.3, 47.5], {1: 27}, {27: {("one", "p"): 46.0}}),    # a run missing values
    ([47.5, 48.3, 48.3, 47.5], {1: 27}, {27: table(math.nan)}),         # a garbled run
])
def test_zout_judged_bad_input_fails(nominal, codes, tables):
    with pytest.raises(ValueError):
        lane.zout_judged(26, nominal, codes, tables)


def test_seed_zout_tables_runs_each_distinct_code_once(monkeypatch, tmp_path):
    from benches.blocks import drv_bench

    calls = []

    def fake(folder, corner, term_code, codes):
        calls.append((term_code, tuple(codes)))
        return {(c, s, p): 40.0 + term_code + 0.1 * k
                for c in codes for k, (s, p) in enumerate(lane.ZOUT_ORDER)}

    monkeypatch.setattr(drv_bench, "zout_table", fake)
    codes = lane.Codes(26, 6, None, seeds=tuple(seed(s, c) for s, c in zip(range(1, 6), (27, 25, 27, 25, 26))))
    got = lane._seed_zout_tables(tmp_path, "ss", codes)
    assert sorted(calls) == [(25, (6,)), (27, (6,))]   # the boost code alone, the nominal code not run
    assert sorted(got) == [25, 27]
    assert got[27][("zero", "n")] == pytest.approx(67.3)
    assert lane._seed_zout_tables(tmp_path, "ss", lane.Codes(26, 6, None, seeds=(seed(1, 26),))) == {}


# ---------------------------------------------------------------- the corrector stage's mode figures

def test_corrector_stage_prints_the_mode_s_widths_in_the_row_s_order(monkeypatch, tmp_path, capsys):
    """run_corrector prints ui_bench's half-rate mode figures as the stage made them (one a seed and
    sign, in ui_spread_ps's order, the worst beside them) and the note that defines them; a stage
    whose mode training failed fails."""
    from types import SimpleNamespace

    from benches import model_bench
    from benches.blocks import ui_bench

    modes = []
    for s, q, half in ((1, 4.0, 0.6), (1, -4.0, -0.15)):     # unequal, the worst first
        modes.append({"seed": s, "quadrature_ps": q, "mode": ui_bench.ModeWidths((80 + half, 80 - half), 93.0,
                                                                                  173.0 + half, (0.0, 0.0)),
                      "mode_trained": ui_bench.Trained((16, 16, 17, 16), {"trim180_timeout": 0}, "rtl")})
    figs = {"ui_spread_ps": [0.5, 0.9], "ui_spread_worst_ps": 0.9, "ui_pads_reused": 0}
    for sign in ("p4", "m4"):
        for phase in (0, 90, 180, 270):
            figs[f"ui_seed1_{sign}_start_trim{phase}"] = figs[f"ui_seed1_{sign}_trim{phase}"] = 16
        figs[f"ui_seed1_{sign}_pad_reused"] = 0
        figs[f"ui_seed1_{sign}_trim_timeouts"] = 0
    figs |= ui_bench.mode_figures(modes)
    monkeypatch.setattr(lane, "find_codes", lambda folder, corner, **kw: lane.Codes(20, 6, None, ()))
    monkeypatch.setattr(ui_bench, "Runs", lambda folder, corner: SimpleNamespace(stop=lambda: None))
    monkeypatch.setattr(ui_bench, "ui_spread_figures", lambda *a, **k: dict(figs))
    monkeypatch.setattr(model_bench, "measured_dj_figures", lambda *a, **k: {"model_corrector_dj_ps": 0.9})
    lane.run_corrector(tmp_path, "ss")
    out = capsys.readouterr().out
    assert [float(x) for x in re.findall(r"^mode_ui_spread_ps = (\S+)$", out, re.M)] == pytest.approx([1.2, 0.3])
    assert float(re.search(r"^mode_ui_spread_worst_ps = (\S+)$", out, re.M).group(1)) == pytest.approx(1.2)
    assert float(re.search(r"^mode_ui_seed1_m4_width0_ps = (\S+)$", out, re.M).group(1)) == pytest.approx(79.85)
    assert "# mode_ui_spread_ps: the 12.5 Gb/s half-rate mode's two UI widths" in out
    assert "high from boundary 0's crossing as a rise (the deck's 1010) to boundary 2's as a fall" in out

    def fails(*a, **k):
        raise ui_bench.UiBenchError("seeds [1]: no training in the half-rate mode")

    monkeypatch.setattr(ui_bench, "ui_spread_figures", fails)
    with pytest.raises(ui_bench.UiBenchError):
        lane.run_corrector(tmp_path, "ss")
