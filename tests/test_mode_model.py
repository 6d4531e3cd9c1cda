"""benches/mode_model.py: the termination code read from a run's logs (missing, garbled, disagreeing
logs fail), the full runs' measured figures, a corner's figures on stand-in runs, and the document.

    python3 -m pytest -q tests/test_mode_model.py
"""
from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from benches import mode_model as mm  # noqa: E402
from benches import model_bench  # noqa: E402
from bandboost import model  # noqa: E402
from test_model import NO_PAD, flat_loss_channel, step  # noqa: E402


def write_log(run: Path, stage: str, corner: str, text: str) -> Path:
    log = run / "spec" / stage / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def test_the_term_code_is_the_lane_log_s_else_the_blocks_log_s(tmp_path):
    write_log(tmp_path, "lane", "tt", "# note\ncode_term = 15\ncode_boost = 6\n")
    write_log(tmp_path, "blocks", "tt", "code_term = 15\n")
    got = mm.read_term_code(tmp_path, "tt")
    assert got.code == 15 and "spec/lane/tt/command.log" in got.source
    write_log(tmp_path, "blocks", "ss", "code_term = 25\n")
    assert mm.read_term_code(tmp_path, "ss").code == 25


@pytest.mark.parametrize("lane, blocks, why", [
    (None, None, "no lane or blocks log"),
    ("code_boost = 6\n", None, "no code_term"),
    ("code_term = 15\ncode_term = 16\n", None, "printed as 15, 16"),
    ("code_term = 32\n", None, "not a code"),
    ("code_term = 14.5\n", None, "not a code"),
    ("code_term = nan\n", None, "garbled"),
    ("code_term = fifteen\n", None, "garbled"),
    ("code_term = 15\n", "code_term = 16\n", "disagree"),
    ("code_term = 16\n", "code_term = 15\n", "disagree"),
])
def test_a_missing_garbled_or_disagreeing_log_fails(tmp_path, lane, blocks, why):
    if lane is not None:
        write_log(tmp_path, "lane", "ff", lane)
    if blocks is not None:
        write_log(tmp_path, "blocks", "ff", blocks)
    with pytest.raises(Exception, match=why):
        mm.read_term_code(tmp_path, "ff")


def test_measured_figures_of_the_full_runs():
    rows = {0: SimpleNamespace(short=False, boost_db=-1.25, swing_v=0.412),
            7: SimpleNamespace(short=False, boost_db=7.5, swing_v=0.398)}
    figs = mm.measured_figures(rows)
    assert figs == {"half_boost_db_code_0": -1.25, "half_swing_mvppd_code_0": pytest.approx(412.0),
                    "half_boost_db_code_7": 7.5, "half_swing_mvppd_code_7": pytest.approx(398.0)}
    with pytest.raises(ValueError, match="short run"):
        mm.measured_figures({3: SimpleNamespace(short=True, boost_db=float("nan"), swing_v=float("nan"))})


@pytest.fixture
def stand_in(monkeypatch):
    """Stand-in boost runs: two codes' synthetic steps (a slow one and a fast one), the model on a flat
    channel; every run asked for is recorded with its pin level."""
    from benches.blocks import drv_bench

    responses = {c: step(c, ramp_s=(150e-12 if c < 4 else 10e-12), after_ui=30) for c in range(8)}
    asked = []
    monkeypatch.setattr(mm, "CODES", tuple(range(8)))
    monkeypatch.setattr(model_bench, "_INPUTS", {})
    monkeypatch.setattr(model_bench, "_MODE_CHOICES", {})
    real_long = model_bench.mode_long_run_figures
    monkeypatch.setattr(model_bench, "mode_long_run_figures", lambda choice: real_long(choice, bits=20_000))
    monkeypatch.setattr(drv_bench, "boost_run", lambda folder, corner, code, term, short=False, half=0:
                        asked.append((code, short, half, term)) or SimpleNamespace(
                            step=responses[code], short=short, boost_db=float(code), swing_v=0.4))
    monkeypatch.setattr(drv_bench, "pad_impedance", lambda folder, corner, term, code: 100.0)
    monkeypatch.setattr(model, "save_inputs", lambda *a, **k: None)
    real = model.choose_code
    monkeypatch.setattr(model, "choose_code", lambda r, z, corner, **k: real(r, z, corner, channel=flat_loss_channel(),
                                                                           load=NO_PAD, **k))
    return responses, asked


def test_a_corner_runs_every_code_with_the_pin_high_at_the_logged_code(tmp_path, stand_in):
    responses, asked = stand_in
    run = tmp_path / "run"
    write_log(run, "lane", "ss", "code_term = 25\n")
    r = mm.corner_model(run, tmp_path / "out", "ss")
    assert r.error is None, r.error
    assert sorted(set(asked)) == [(c, False, 1, 25) for c in range(8)]
    f = r.figures
    want = model.choose_code(responses, 100.0, "ss", half=True)  # the stand-in: on the flat channel
    assert f["mode_code_boost"] == want.code >= 4  # a fast step's code
    assert f["mode_stat_eye_height_mv"] == pytest.approx(want.heights_v[want.code] * 1e3)
    assert all(f"mode_boost_db_code_{c}" in f and f"mode_stat_eye_width_ui_code_{c}" in f for c in range(8))
    assert f["mode_prbs31_errors_estimate"] == 0 and 19_000 < f["mode_prbs31_bits"] <= 20_000
    assert r.measured["half_boost_db_code_3"] == 3.0
    assert any("pin half high" in n for n in r.notes)
    assert r.compare == {}  # the run kept no 25 Gb/s steps


def test_the_comparison_reads_the_run_s_25g_steps_without_a_run(tmp_path, stand_in):
    responses, asked = stand_in
    run = tmp_path / "run"
    write_log(run, "blocks", "tt", "code_term = 15\n")
    npz = run / "spec" / "blocks" / "tt" / "drv" / model.INPUTS_FILE
    npz.parent.mkdir(parents=True)
    f = np.linspace(1e8, 3e10, 50)
    # a stand-in file of two codes in save_inputs' layout (the fixture stubs the writer itself)
    np_inputs = {c: responses[c] for c in (2, 6)}
    arrays = {"corner": np.array("tt"), "source": np.array("stand-in 25 Gb/s steps"), "codes": np.array([2, 6])}
    for c, st in np_inputs.items():
        arrays[f"step_{c}"] = np.array([st.dt_s, st.edge_s, st.v_low, st.v_high])
        arrays[f"rise_{c}"], arrays[f"fall_{c}"] = st.rise_v, st.fall_v
        arrays[f"zf_{c}"], arrays[f"z_{c}"] = f, np.full(f.size, 100.0 + 0j)
    np.savez(npz, **arrays)
    figs, source = mm.comparison_figures(run, "tt")
    assert "stand-in 25 Gb/s steps" in source and set(asked) == set()
    assert figs["mode_code_boost"] == 6 and set(figs) >= {"mode_stat_eye_height_mv_code_2", "mode_boost_db_code_6"}
    # a file of another corner's steps fails
    with pytest.raises(ValueError, match="corner tt"):
        npz_ss = run / "spec" / "blocks" / "ss" / "drv" / model.INPUTS_FILE
        npz_ss.parent.mkdir(parents=True)
        npz.replace(npz_ss)
        mm.comparison_figures(run, "ss")
    assert mm.comparison_figures(None, "tt") == ({}, None)


def test_a_failed_corner_is_a_row_and_the_document_names_its_run(tmp_path, stand_in):
    run = tmp_path / "run"
    write_log(run, "lane", "tt", "code_term = 15\n")
    good = mm.corner_model(run, tmp_path / "out", "tt")
    bad = mm.corner_model(run, tmp_path / "out", "ff")  # no log at ff
    assert bad.error and "no lane or blocks log" in bad.error and not bad.figures
    text = mm.document([good, bad], "the run of x", "abc1234", "This command's cost: 1 s.")
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make mode-model`") and "the run of x" in first and "abc1234" in first
    assert "do not edit" in first
    assert f"| tt | 15 | {int(good.figures['mode_code_boost'])} |" in text
    assert "| ff | " in text.split("## Failed corners")[1]
    rows = [line for line in text.split("## tt")[1].splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert len(rows) == 8


def test_main_exits_1_where_a_corner_fails_and_writes_the_document(tmp_path, stand_in, capsys):
    run = tmp_path / "run"
    write_log(run, "lane", "tt", "code_term = 15\n")
    doc = tmp_path / "doc.md"
    rc = mm.main(["--run", str(run), "--corners", "tt,ff", "--out", str(tmp_path / "out"), "--write", str(doc)])
    out = capsys.readouterr().out
    assert rc == 1 and "# ff: FAILED" in out and "tt.mode_code_boost = " in out
    assert doc.read_text().startswith("Generated by")
    with pytest.raises(SystemExit):
        mm.main(["--run", str(tmp_path / "nowhere"), "--corners", "tt"])
    with pytest.raises(SystemExit):
        mm.main(["--corners", "tt,tt"])
    with pytest.raises(SystemExit):
        mm.main(["--corners", "nokit"])


def test_the_document_names_no_path_of_the_machine(tmp_path):
    """shown_paths: the run's folder becomes RUN and the tree's own folders are named from its root."""
    from benches import mode_model as mm

    run = tmp_path / "ci" / "build" / "signoff" / "bandboost"
    text = (f"codes of {run}/spec/lane/tt/command.log; inputs {mm.ROOT}/build/mode_model/tt/drv "
            f"and {run}/spec/blocks/ss/drv/model_inputs.npz")
    shown = mm.shown_paths(text, run)
    assert "RUN/spec/lane/tt/command.log" in shown and "RUN/spec/blocks/ss/drv" in shown
    assert "inputs build/mode_model/tt/drv" in shown
    assert str(tmp_path) not in shown and str(mm.ROOT) not in shown
    assert mm.shown_paths(text, None).count(str(run)) == 2  # no run: its path is not guessed away
