"""Known-answer tests of the half-rate mode's PRBS run (drv_bench.mode_prbs_*; no simulator).

    python3 -m pytest -q tests/test_drv_bench_mode.py

The raw file is written by the test: the mode's slots (each bit in two of mux4's 40 ps slots) as NRZ
of +-A at the pads with linear 2 ps edges, 1.3 slots after the nominal stream start; the preamble's runs
at +-A_lead, the PRBS7 part at +-A. Each supply a constant current. The known answers:
  eye_mv = 2 A, errors 0 in every PRBS7 bit at the 80 ps UI;  swing_mvppd = 2 A_lead
  power_<supply>_mw = vdd x its current;  energy_pj = the total power x 80 ps (not 40 ps)
A swing larger and smaller than the eye's is run, so a swing read on the PRBS7 part or a factor of 2
in the UI fails; the 25 Gb/s pattern (one bit a slot) read as the mode fails; so does a swapped
polarity, a missing supply and a current of the wrong sign.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from benches.blocks import drv_bench
from bandboost import rawfile
from test_drv_bench_raw import DT, LATENCY_UI, PRBS_MARGINS, PRBS_TAILS, VDD, nrz, write_raw

CURRENT_MA = {name: 0.5 * (k + 1) for k, name in enumerate(drv_bench.MODE_SUPPLIES)}  # 0.5 .. 3.5 mA
PAD_CM = 0.6


def synthetic_mode(folder: Path, amp: float, amp_lead: float, polarity: int = 1, slots=None,
                   currents: dict | None = None) -> Path:
    if slots is None:
        slots, _ = drv_bench.mode_prbs_pattern()
    ui = drv_bench.UI
    lead_slots = 2 * len(drv_bench.MODE_LEAD)
    t_stream = drv_bench.TCK0 + drv_bench.PERIOD + LATENCY_UI * ui
    t = np.arange(0.0, drv_bench.TCK0 + drv_bench.PERIOD + (len(slots) + 6) * ui, DT)
    amps = [amp_lead] * lead_slots + [amp] * (len(slots) - lead_slots)
    vd = polarity * nrz(t, slots, t_stream, ui, amps)
    cur = CURRENT_MA if currents is None else currents
    names = ["vd"] + list(cur) + ["v(pad_p)", "v(pad_n)", "v(ctap_p)", "v(ctap_n)", "v(vhp)"]
    kinds = ["voltage"] + ["current"] * len(cur) + ["voltage"] * 5
    cols = [vd] + [np.full_like(t, 1e-3 * ma) for ma in cur.values()]
    cols += [PAD_CM + vd / 2, PAD_CM - vd / 2, PAD_CM - 0.02 + 0.6 * vd, PAD_CM - 0.02 - 0.6 * vd,
             np.full_like(t, 0.16)]
    for stem, (vds, vdsat) in PRBS_TAILS.items():
        names += [f"hd_{stem}_vds", f"hd_{stem}_vdsat"]
        kinds += ["voltage", "voltage"]
        cols += [np.full_like(t, vds), np.full_like(t, vdsat)]
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "drv_prbs.raw", names, kinds, t, cols)
    return folder


def test_the_mode_pattern_sends_each_bit_in_two_slots():
    slots, sent = drv_bench.mode_prbs_pattern()
    assert len(slots) % 4 == 0
    lead = len(drv_bench.MODE_LEAD)
    bits = list(drv_bench.MODE_LEAD) + [int(b) for b in sent]
    assert slots[:2 * len(bits)] == [b for b in bits for _ in range(2)]
    assert all(b == 0 for b in slots[2 * len(bits):])
    # d0 = d1 and d2 = d3 of every word: only slot boundaries 0 and 2 of a word carry data edges
    for m in range(len(bits) // 2):
        w = slots[4 * m:4 * m + 4]
        assert w[0] == w[1] and w[2] == w[3]
    assert len(sent) == drv_bench.PRBS_WARM_BITS + 127 + drv_bench.PRBS_TAIL_BITS
    assert lead == 24 and drv_bench.MODE_LEAD.count(1) == 8
    assert drv_bench.MODE_UI == pytest.approx(80e-12)


@pytest.mark.parametrize("amp, amp_lead", [(0.15, 0.2), (0.15, 0.1)])
def test_mode_analysis_of_a_known_waveform(tmp_path, amp, amp_lead):
    r = drv_bench.mode_prbs_analysis(synthetic_mode(tmp_path, amp, amp_lead), VDD)
    _, sent = drv_bench.mode_prbs_pattern()
    assert r["errors"] == 0 and r["bits"] == len(sent) and r["lag"] == 0
    assert r["eye_mv"] == pytest.approx(2e3 * amp, rel=0.02)
    assert r["eye_ui"] > 0.9  # 2 ps edges in an 80 ps UI
    assert r["swing_mvppd"] == pytest.approx(2e3 * amp_lead, rel=1e-3)
    total_ma = sum(CURRENT_MA.values())
    for name, ma in CURRENT_MA.items():
        assert r[f"power_{name.removesuffix('_cur')}_mw"] == pytest.approx(VDD * ma, rel=1e-6)
    assert r["power_total_mw"] == pytest.approx(VDD * total_ma, rel=1e-6)
    # at 12.5 Gb/s: E = P x 80 ps (P x 40 ps would be half)
    assert r["energy_pj"] == pytest.approx(VDD * total_ma * 1e-3 * 80e-12 * 1e12, rel=1e-6)
    for name, margin in PRBS_MARGINS.items():
        assert r[f"margin_tail_{name}_mv"] == pytest.approx(margin, abs=1e-6)
    assert r["pad_lowest_v"] == pytest.approx(PAD_CM - amp / 2, abs=1e-6)
    assert r["drain_lowest_v"] == pytest.approx(PAD_CM - 0.02 - 0.6 * amp, abs=1e-6)
    assert r["vhp_pp_mv"] == pytest.approx(0.0, abs=1e-9)


def test_mode_power_figures_of_known_currents():
    t = np.linspace(0.0, 20e-9, 2001)
    out = drv_bench.mode_power_figures(t, {"pre_cur": np.full_like(t, 2e-3), "bst_cur": np.full_like(t, 1e-3)},
                                       0.7, 1e-9, 127)
    assert out["power_pre_mw"] == pytest.approx(1.4) and out["power_bst_mw"] == pytest.approx(0.7)
    assert out["power_total_mw"] == pytest.approx(2.1)
    assert out["energy_pj"] == pytest.approx(2.1e-3 * 80e-12 * 1e12)
    at_40 = drv_bench.mode_power_figures(t, {"pre_cur": np.full_like(t, 2e-3)}, 0.7, 1e-9, 127, ui=40e-12)
    assert at_40["energy_pj"] == pytest.approx(1.4e-3 * 40e-12 * 1e12)
    # a current of the wrong sign is refused, as is a window past the run's end
    with pytest.raises(ValueError):
        drv_bench.mode_power_figures(t, {"pre_cur": np.full_like(t, -2e-3)}, 0.7, 1e-9, 127)
    with pytest.raises(ValueError):
        drv_bench.mode_power_figures(t, {"pre_cur": np.full_like(t, 2e-3)}, 0.7, 15e-9, 127)


def test_mode_analysis_refuses_what_is_not_the_mode(tmp_path):
    # the polarity swapped: no grid fits the slots
    with pytest.raises(ValueError):
        drv_bench.mode_prbs_analysis(synthetic_mode(tmp_path / "a", 0.15, 0.2, polarity=-1), VDD)
    # the 25 Gb/s pattern (one PRBS7 bit a slot) read as the mode: refused or counted wrong
    slots, _ = drv_bench.mode_prbs_pattern()
    lead = 2 * len(drv_bench.MODE_LEAD)
    single = slots[:lead] + [int(b) for b in drv_bench.prbs.prbs7(len(slots) - lead)]
    try:
        r = drv_bench.mode_prbs_analysis(synthetic_mode(tmp_path / "b", 0.15, 0.2, slots=single), VDD)
    except ValueError:
        pass
    else:
        assert r["errors"] > 10
    # a supply missing, or of the wrong sign
    missing = {k: v for k, v in CURRENT_MA.items() if k != "mux_cur"}
    with pytest.raises((rawfile.RawError, KeyError)):
        drv_bench.mode_prbs_analysis(synthetic_mode(tmp_path / "c", 0.15, 0.2, currents=missing), VDD)
    wrong = dict(CURRENT_MA, pre_cur=-CURRENT_MA["pre_cur"])
    with pytest.raises(ValueError):
        drv_bench.mode_prbs_analysis(synthetic_mode(tmp_path / "d", 0.15, 0.2, currents=wrong), VDD)
    # no raw file at all
    with pytest.raises((FileNotFoundError, rawfile.RawError)):
        drv_bench.mode_prbs_analysis(tmp_path / "none", VDD)


def test_the_mode_run_sets_the_pin_and_refuses_a_level_that_is_not_one():
    with pytest.raises(ValueError, match="half is 0 or 1"):
        drv_bench.mode_prbs_run(Path("/nonexistent"), "tt", 3, 15, 2)
    params = {"bcode": 3, "tcode": 15, "cser": "0.5", "tstop": "13000.0p"}
    text = drv_bench.deck_text("drv_prbs.sp", params | {"half": 1})
    assert ".param bcode=3 tcode=15 cser=0.5 tstop=13000.0p half=1" in text
    assert "vhalf halfs 0 {vdd*half}" in text and "Rhalf halfs half 100" in text
    assert "Xpre in_p in_n vbn_bst half pre_p pre_n vdd_pre 0 predrv" in text
    with pytest.raises(ValueError, match="half is left unset"):
        drv_bench.deck_text("drv_prbs.sp", params)


def test_mode_figures_are_named_by_code_and_pin():
    out = drv_bench.mode_prbs_named(3, 1, {"energy_pj": 1.2, "eye_mv": 300.0})
    assert out == {"mode_drv_energy_pj_code_3_half_1": 1.2, "mode_drv_eye_mv_code_3_half_1": 300.0}
