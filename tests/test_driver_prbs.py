"""Tests of the driver's PRBS runs at a signoff run's lane codes (benches/driver_prbs.py), no simulator.

    python3 -m pytest -q tests/test_driver_prbs.py

A run folder is written as signoff writes one (RUN/spec/lane/<corner>/command.log, figures as
`name = number`); drv_bench.prbs_run is replaced by a stand-in that returns known figures or fails.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from benches import driver_prbs as dp
from benches.blocks import drv_bench

# one run's figures as prbs_run returns them, each value its own so that a swapped name shows
KEYS = ["errors", "bits", "lag", "eye_mv", "eye_ui", "superpose_err_pct", "superpose_rms_pct", "p_pre_mw",
        "p_pads_mw", "p_bias_mw", "p_bst_mw", "sag_worst_pct", "sag_mean_pct", "sag_worst_ui", "dc_settled_ma",
        *[f"margin_tail_{n}_mv" for n in drv_bench.SAG_TAILS], "pad_lowest_v", "drain_lowest_v", "vhp_pp_mv",
        "vhp_mean_mv", "sndr_db", "sndr_pmax_mv", "sndr_sigma_e_mv", "sndr_sigma_n_mv"]


def fake_result(code: int) -> dict[str, float]:
    return {k: 100.0 * code + n + 0.25 for n, k in enumerate(KEYS)}


def write_log(run: Path, corner: str, text: str) -> Path:
    log = run / "spec" / "lane" / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


LANE_LOG = """cmp_offset_mv_nominal = -0.0248
# a note = 3 is not a figure
code_term = {term}
code_boost = {boost}
errors = 0
bits = 254
# cost: wall_s=1.0 cpu_s=1.0
"""


def test_codes_read_from_the_lane_log(tmp_path):
    write_log(tmp_path, "tt", LANE_LOG.format(term=15, boost=6))
    write_log(tmp_path, "ss", LANE_LOG.format(term=25, boost=7) + "code_term = 25\n")  # twice, equal: one code
    tt, ss = dp.read_codes(tmp_path, "tt"), dp.read_codes(tmp_path, "ss")
    assert (tt.term_code, tt.boost_code) == (15, 6)
    assert (ss.term_code, ss.boost_code) == (25, 7)


@pytest.mark.parametrize("text, match", [
    ("code_boost = 6\n", "no code_term"),
    ("code_term = 15\n", "no code_boost"),
    (LANE_LOG.format(term=15, boost=6) + "code_boost = 7\n", "code_boost printed as 6, 7"),
    (LANE_LOG.format(term=15, boost=8), "not a code 0..7"),
    (LANE_LOG.format(term=32, boost=6), "not a code 0..31"),
    (LANE_LOG.format(term=15, boost=6.5), "not a code"),
    (LANE_LOG.format(term=15, boost="nan"), "garbled|not a code"),
    (LANE_LOG.format(term="fifteen", boost=6), "garbled"),
    ("", "no code_term"),
])
def test_bad_codes_fail(tmp_path, text, match):
    write_log(tmp_path, "tt", text)
    with pytest.raises(dp.CodesError, match=match):
        dp.read_codes(tmp_path, "tt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(dp.CodesError, match="no such log"):
        dp.read_codes(tmp_path, "tt")


def test_prbs_named_known_answer():
    out = drv_bench.prbs_named(6, fake_result(6))
    r = fake_result(6)
    assert out["drv_prbs_errors_6"] == r["errors"]
    assert out["drv_power_predrv_mw_6"] == r["p_pre_mw"]
    assert out["drv_power_pads_mw_6"] == r["p_pads_mw"]
    assert out["drv_sag_worst_pct_code_6"] == r["sag_worst_pct"]
    assert out["drv_sag_mean_pct_code_6"] == r["sag_mean_pct"]
    assert out["drv_margin_tail_dcdrv_mv_code_6"] == r["margin_tail_dcdrv_mv"]
    assert out["drv_margin_tail_mux4_mv_code_6"] == r["margin_tail_mux4_mv"]
    assert out["drv_pad_lowest_v_code_6"] == r["pad_lowest_v"]
    assert out["drv_drain_lowest_v_code_6"] == r["drain_lowest_v"]
    assert out["drv_vhp_pp_mv_code_6"] == r["vhp_pp_mv"]
    assert out["drv_prbs_sndr_db_code_6"] == r["sndr_db"]
    assert out["drv_prbs_sndr_sigma_e_mv_code_6"] == r["sndr_sigma_e_mv"]
    assert len(out) == len(KEYS)
    assert len(set(out.values())) == len(KEYS)  # every figure its own value: no name read twice
    with pytest.raises(KeyError):
        drv_bench.prbs_named(6, {k: v for k, v in r.items() if k != "vhp_pp_mv"})


def test_prbs_checks_names_as_prbs_named(monkeypatch):
    monkeypatch.setattr(drv_bench, "prbs_run", lambda folder, corner, code, term: fake_result(code))
    out = drv_bench.prbs_checks(Path("/nonexistent"), "ss", 25, (6, 7), judged_code=6)
    assert out == drv_bench.prbs_named(6, fake_result(6)) | drv_bench.prbs_named(7, fake_result(7)) | {
        "drv_sndr_db": fake_result(6)["sndr_db"]}


def test_stem():
    assert dp.stem("drv_sag_worst_pct_code_6", 6) == "drv_sag_worst_pct_code_K"
    assert dp.stem("drv_prbs_errors_7", 7) == "drv_prbs_errors_K"
    assert dp.stem("drv_margin_tail_predrv1_mv_code_7", 7) == "drv_margin_tail_predrv1_mv_code_K"
    assert dp.stem("drv_sndr_db", 6) == "drv_sndr_db"


def test_runs_at_the_lane_codes_and_code_7(tmp_path, monkeypatch):
    write_log(tmp_path, "tt", LANE_LOG.format(term=15, boost=6))
    write_log(tmp_path, "ss", LANE_LOG.format(term=25, boost=7))
    calls = []

    def fake(folder, corner, code, term):
        calls.append((corner, code, term))
        return fake_result(code)

    monkeypatch.setattr(drv_bench, "prbs_run", fake)
    found, outcomes = dp.run_all(tmp_path, tmp_path / "out", ("tt", "ss"))
    assert sorted(calls) == [("ss", 7, 25), ("tt", 6, 15), ("tt", 7, 15)]
    assert [(o.corner, o.code, o.lane) for o in outcomes] == [("tt", 6, True), ("tt", 7, False), ("ss", 7, True)]
    assert all(o.error is None for o in outcomes)
    assert outcomes[0].figures["drv_sndr_db"] == fake_result(6)["sndr_db"]
    assert "drv_sndr_db" not in outcomes[1].figures
    assert outcomes[2].figures["drv_sndr_db"] == fake_result(7)["sndr_db"]


def test_a_failed_run_is_a_row_and_the_command_fails(tmp_path, monkeypatch):
    write_log(tmp_path, "tt", LANE_LOG.format(term=15, boost=6))
    write_log(tmp_path, "ss", LANE_LOG.format(term=25, boost=7))
    # ff: no lane log at all

    def fake(folder, corner, code, term):
        if code == 7 and corner == "tt":
            raise RuntimeError("ngspice stopped")
        r = fake_result(code)
        if corner == "ss":
            r["sndr_db"] = math.nan  # a figure that is not a number fails its run
        return r

    monkeypatch.setattr(drv_bench, "prbs_run", fake)
    md = tmp_path / "driver_prbs.md"
    rc = dp.main(["--run", str(tmp_path), "--run-name", "a test run", "--run-commit", "abc1234",
                  "--out", str(tmp_path / "out"), "--write", str(md)])
    assert rc == 1
    text = md.read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make driver-prbs` (benches/driver_prbs.py)")
    assert "a test run (commit abc1234" in first and "transistors" in first
    assert "| tt | 7 | FAILED: RuntimeError: ngspice stopped |" in text
    assert "| ss | 7 | FAILED: ValueError: not finite: drv_prbs_sndr_db_code_7, drv_sndr_db |" in text
    assert "| ff | (codes not read) | FAILED: codes:" in text and "no such log" in text
    assert "| figure | tt, code 6 (lane's) |" in text  # the one run that held
    assert f"| drv_vhp_pp_mv_code_K | {dp.fmt(fake_result(6)['vhp_pp_mv'])} |" in text
    values = (tmp_path / "out" / "values.csv").read_text()
    assert "tt,7,failed," in values and "ff,,failed," in values


def test_all_runs_held_exit_0(tmp_path, monkeypatch):
    for c, t, b in (("tt", 15, 6), ("ss", 25, 7), ("ff", 7, 7)):
        write_log(tmp_path, c, LANE_LOG.format(term=t, boost=b))
    monkeypatch.setattr(drv_bench, "prbs_run", lambda folder, corner, code, term: fake_result(code))
    md = tmp_path / "driver_prbs.md"
    assert dp.main(["--run", str(tmp_path), "--out", str(tmp_path / "out"), "--write", str(md)]) == 0
    text = md.read_text()
    assert "| figure | tt, code 6 (lane's) | tt, code 7 | ss, code 7 (lane's) | ff, code 7 (lane's) |" in text
    assert "## Runs that failed\n\nNone." in text
    assert "Against the codes' run" not in text  # these logs printed no PRBS figures


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_against_the_logged_figures_takes_the_largest_difference(tmp_path, order):
    figs = drv_bench.prbs_named(6, fake_result(6))
    names = ["drv_vhp_pp_mv_code_6", "drv_pad_lowest_v_code_6"]
    moved = dict(figs)
    # one figure 1 % off, the other 3 % off, in both orders
    moved[names[order[0]]] = figs[names[order[0]]] * 1.01
    moved[names[order[1]]] = figs[names[order[1]]] * 1.03
    log = LANE_LOG.format(term=15, boost=6) + "".join(f"{k} = {v:.6g}\n" for k, v in moved.items())
    write_log(tmp_path, "tt", log)
    found = {"tt": dp.read_codes(tmp_path, "tt")}
    lines = dp.compare([dp.Outcome("tt", 6, figs, lane=True)], found)
    assert len(lines) == 1
    worst = names[order[1]]
    assert f"({worst})" in lines[0]
    assert "largest relative difference 0.029" in lines[0]  # 1 - 1/1.03
    # equal figures read as nil, at the log's 6 digits
    write_log(tmp_path, "tt", LANE_LOG.format(term=15, boost=6) + "".join(f"{k} = {v:.6g}\n" for k, v in figs.items()))
    same = dp.compare([dp.Outcome("tt", 6, figs, lane=True)], {"tt": dp.read_codes(tmp_path, "tt")})
    assert "largest relative difference 0 at 6 significant digits" in same[0]
