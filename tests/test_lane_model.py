"""The corrector stage's statistical eye with the deterministic jitter it measured (benches/lane.py
run_corrector): the chosen code's eye with the worst seed's UI spread after correction, printed for
information beside the stated figure, on synthetic inputs (no ngspice, no Icarus). A known answer
against the model with that jitter given, and a garbled spread, which must fail."""
from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bandboost import model  # noqa: E402
from benches import lane, model_bench  # noqa: E402
from benches.blocks import ui_bench  # noqa: E402
from test_model import NO_PAD, flat_loss_channel, step  # noqa: E402


def _mock(monkeypatch, worst_ps):
    responses = {6: step(6, ramp_s=10e-12)}
    monkeypatch.setattr(lane, "find_codes", lambda folder, corner, **kw: lane.Codes(20, 6, None, ()))
    monkeypatch.setattr(ui_bench, "Runs", lambda folder, corner: SimpleNamespace(stop=lambda: None))
    figs = {"ui_spread_ps": [1.0, worst_ps], "ui_spread_worst_ps": worst_ps, "ui_pads_reused": 0}
    for sign, t1 in (("p4", (16, 12, 16, 12)), ("m4", (16, 21, 16, 20))):
        for phase, t0, t in zip((0, 90, 180, 270), (16, 12, 16, 12) if sign == "p4" else (16, 20, 16, 20), t1):
            figs[f"ui_seed1_{sign}_start_trim{phase}"], figs[f"ui_seed1_{sign}_trim{phase}"] = t0, t
        figs[f"ui_seed1_{sign}_pad_reused"] = 0   # at boost code 6 every judged deck runs, T1 = T0 or not
        figs[f"ui_seed1_{sign}_trim_timeouts"] = 0
    monkeypatch.setattr(ui_bench, "ui_spread_figures", lambda *a, **k: dict(figs))
    asked = []

    def inputs(folder, corner, term_code, short, codes):
        asked.append((term_code, short, tuple(codes)))
        return SimpleNamespace(responses={c: responses[c] for c in codes}, impedances=100.0)
    monkeypatch.setattr(model_bench, "driver_inputs", inputs)
    real = model.choose_code
    monkeypatch.setattr(model, "choose_code", lambda r, z, corner, **k: real(r, z, corner, channel=flat_loss_channel(),
                                                                             load=NO_PAD, **k))
    return responses, asked, real


def test_corrector_stage_prints_the_eye_with_its_own_worst_spread(monkeypatch, tmp_path, capsys):
    # The worst seed's spread (3.1 ps, not the first seed's 1.0) is the eye's DJ: the width is the
    # model's with that DJ given, and is wider than the stated ss figure's (3.59 ps) by at most the
    # 0.49 ps between them; the code's short boost runs of the code finding are asked for.
    responses, asked, real = _mock(monkeypatch, 3.1)
    lane.run_corrector(tmp_path, "ss")
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert float(figs["model_corrector_dj_ps"]) == pytest.approx(3.1)
    given = real(responses, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD,
                 assumptions=model.Assumptions(dj_s=3.1e-12))
    stated = real(responses, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD)
    assert float(figs["model_corrector_stat_eye_width_ui"]) == pytest.approx(given.widths_ui[6], abs=1e-6)
    assert float(figs["model_corrector_stat_eye_height_mv"]) == pytest.approx(given.heights_v[6] * 1e3, abs=1e-3)
    assert figs["model_corrector_stat_eye_open"] == "1"
    # and not the stated figure's: wider, by no more than the DJs' difference (the width's slope
    # against DJ is below 1 here, on this edge and the phase grid's step)
    assert 0.0005 < given.widths_ui[6] - stated.widths_ui[6] <= 0.49e-12 / 40e-12 + 0.0005
    assert asked == [(20, True, (6,))]
    assert "as its deterministic jitter, in place of the stated 3.59 ps" in out
    # each seed and sign's T0 and T1, and whether its pad run was the judged deck
    assert ("# seed1 +4 ps: 1.000 ps; T0 16/12/16/12 -> T1 16/12/16/12; judged deck run at T1 and the lane's "
            "codes") in out
    assert "# seed1 -4 ps: 3.100 ps; T0 16/20/16/20 -> T1 16/21/16/20; judged deck run at T1 and the lane's codes" in out
    assert "the lane's codes (termination 20, boost 6)" in out
    assert "only where the boost code is 0, the sign +4 ps and T1 = T0 is the pad run the judged deck (0 of 2)" in out


@pytest.mark.parametrize("worst", [float("nan"), -1.0])
def test_corrector_stage_refuses_a_garbled_spread(monkeypatch, tmp_path, worst):
    _mock(monkeypatch, worst)
    with pytest.raises(ValueError):
        lane.run_corrector(tmp_path, "ss")


def test_blocks_stage_prints_the_model_s_notes_and_the_closed_eye_line(monkeypatch, tmp_path, capsys):
    # The blocks stage's step 3 on synthetic inputs (no ngspice, no Icarus): the model's figures, the
    # assumptions' note with the stated ss DJ, and, on a channel that closes every eye (40 dB of flat
    # loss), the line that says the code of the lowest BER (code 5's larger swing) was chosen; the
    # logic then trains with that code.
    from benches.blocks import rcal_bench
    from benches.logic import logic_bench

    responses = {2: step(2, ramp_s=10e-12, swing=0.2), 5: step(5, ramp_s=10e-12)}
    replica = SimpleNamespace(code_nearest=20, power_on_uw=1.0, power_off_uw=0.1)
    monkeypatch.setattr(rcal_bench, "SEEDS", (1,))
    monkeypatch.setattr(rcal_bench, "replica_table", lambda *a, **k: replica)
    monkeypatch.setattr(rcal_bench, "cmp_offset_nominal", lambda *a, **k: 0.0)
    monkeypatch.setattr(lane, "_seed_calibration", lambda folder, corner, s, nominal, corr: lane.SeedCalibration(s, 0.0, 20, 20, 0))
    trained = []

    def train(folder, corner, rep, vos, boost, corrector):
        trained.append(boost)
        return logic_bench.TrainResult(20, boost, (0, 0, 0, 0), {"term_timeout": 0, "boost_timeout": 0}, 100)
    monkeypatch.setattr(logic_bench, "train", train)
    monkeypatch.setattr(model_bench, "driver_inputs", lambda folder, corner, term, short=False, codes=None:
                        model_bench._INPUTS.setdefault("test", SimpleNamespace(responses=responses, impedances=100.0)))
    real = model.choose_code
    monkeypatch.setattr(model, "choose_code", lambda r, z, corner, **k: real(
        r, z, corner, channel=flat_loss_channel(loss_db=40.0), load=NO_PAD, **k))
    monkeypatch.setattr(model_bench, "_CHOICES", {})
    monkeypatch.setattr(model_bench, "_MODE_CHOICES", {})
    try:
        codes = lane.find_codes_blocks(tmp_path, "ss")
    finally:
        model_bench._INPUTS.pop("test", None)
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert figs["model_code_boost"] == "5" and codes.boost_code == 5 and trained == [0, 5]
    assert figs["stat_eye_open_code_2"] == figs["stat_eye_open_code_5"] == "0"
    assert figs["model_dj_ps"] == "3.59"
    notes = [line for line in out.splitlines() if line.startswith("# ")]
    assert any("3.59 ps peak-to-peak deterministic jitter" in n and "0.4 ps rms random jitter" in n for n in notes)
    closed = [n for n in notes if n.startswith("# closed eyes:")]
    assert len(closed) == 1 and "code 5 is chosen" in closed[0]
    # nothing of the half-rate mode: the 25 Gb/s boost runs are not the mode's driver (the lane stage
    # and benches/mode_model.py run the mode's, with the pin half high)
    assert not any(name.startswith("mode_") for name in figs)
    assert not any("half-rate mode" in n for n in notes)


class _Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def _codes_mocks(monkeypatch, order):
    """find_codes on stand-ins (no ngspice, no Icarus): the nominal table and detector of the stand-in
    bench of tests/test_ui_bench.py, the first training's termination code 21, the climb's boost
    code 5; `order` collects what happens, in order."""
    from benches.logic import logic_bench
    from test_ui_bench import _delays, _detector

    monkeypatch.setattr(lane, "_calibration_nominal", lambda folder, corner: (None, 0.0))

    def train(folder, corner, replica, vos, boost, corrector, *a):
        order.append(("train", boost, corrector.source[:6]))
        return logic_bench.TrainResult(21, boost, (16, 13, 16, 12), {"term_timeout": 0, "boost_timeout": 0,
                                                                     "trim90_timeout": 0}, 100)
    monkeypatch.setattr(logic_bench, "train", train)

    def climb(folder, corner, term, short=True):
        order.append(("climb", term))
        return SimpleNamespace(code=5, widths_ui={5: 0.6}, open_codes={5: True},
                               assumptions=SimpleNamespace(dj_s=3.05e-12))
    monkeypatch.setattr(model_bench, "climb_choice", climb)
    monkeypatch.setattr(model_bench, "choice_notes", lambda choice: [])
    return _delays("ss"), _detector("ss")


def test_corrector_stage_starts_the_pad_runs_beside_the_climb_at_boost_code_0(monkeypatch, tmp_path, capsys):
    import threading

    order = []
    table, det = _codes_mocks(monkeypatch, order)
    started = threading.Event()

    class FakeRuns:
        folder = tmp_path

        def submit(self, kind, key, fn, *args):
            order.append(("submit", kind))
            return _Done(((table if kind == "table" else det), 1.0, 1.0))

        def pads(self, term, starts):
            order.append(("pads", term, dict(starts)))
            started.set()

    def climb(folder, corner, term, short=True):
        # the pad runs need no boost code: they start while the climb runs
        order.append(("climb", term))
        assert started.wait(10), "the pad runs waited for the climb"
        order.append(("climbed", term))
        return SimpleNamespace(code=5, widths_ui={5: 0.6}, open_codes={5: True},
                               assumptions=SimpleNamespace(dj_s=3.05e-12))
    monkeypatch.setattr(model_bench, "climb_choice", climb)
    codes = lane.find_codes(tmp_path, "ss", runs=FakeRuns())
    t0 = ui_bench.start_trims(table, det, "ss")
    assert t0 == {4.0: (16, 11, 16, 11), -4.0: (16, 21, 16, 21)}
    # the pad runs start after the first training (its termination code) and before the climb ends,
    # at the nominal model's trims; the climb's code is the lane's boost code
    kinds = [o[0] for o in order]
    assert kinds.index("train") < kinds.index("pads") < kinds.index("climbed")
    assert ("pads", 21, t0) in order
    assert codes.term_code == 21 and codes.boost_code == 5 and codes.trims is None
    out = capsys.readouterr().out
    assert "starting trims T0" in out and "+4 ps: 16/11/16/11; -4 ps: 16/21/16/21" in out
    assert "termination code 21 and boost code 0 (the training's)" in out


def _short_delays(folder, corner):
    from test_ui_bench import _delays
    return _delays(corner)


def _job_detector(folder, corner):
    from test_ui_bench import _detector
    return _detector(corner), 1.0, 1.0


def test_lane_stage_makes_its_model_at_the_starting_trims_and_boost_code_0(monkeypatch, tmp_path, capsys):
    import json
    import time as _time

    from benches.logic import logic_bench
    from test_ui_bench import _reading

    order = []
    table, det = _codes_mocks(monkeypatch, order)
    monkeypatch.setattr(logic_bench, "short_delays", _short_delays)     # run in the stage's own pool:
    monkeypatch.setattr(ui_bench, "job_detector", _job_detector)        # module-level, picklable
    log = tmp_path / "decks.jsonl"

    def simulate(folder, corner, setup, title=""):
        # the pad run goes to the stage's pool (a worker process): each deck a line
        with open(log, "a") as f:
            f.write(json.dumps([setup.term_code, setup.boost_code, list(setup.trims), setup.quadrature_ps,
                                setup.seed]) + "\n")
        r = _reading((30.0, 70.0, 110.0, 150.0), (30.0, 70.0, 110.0, 150.0))
        return ui_bench.UiResult(r.widths_1010_ps, r.spread_ps, setup, 30.0, reading=r)
    monkeypatch.setattr(ui_bench, "simulate", simulate)

    def climb(folder, corner, term, short=True):
        # the pad run needs no boost code: it runs while the climb does
        end = _time.monotonic() + 10
        while not log.exists() and _time.monotonic() < end:
            _time.sleep(0.02)
        assert log.exists(), "the nominal pad run waited for the climb"
        return SimpleNamespace(code=5, widths_ui={5: 0.6}, open_codes={5: True},
                               assumptions=SimpleNamespace(dj_s=3.05e-12))
    monkeypatch.setattr(model_bench, "climb_choice", climb)
    models = []
    real = ui_bench.pad_model
    monkeypatch.setattr(ui_bench, "pad_model", lambda *a, **k: models.append(k["ref_trims"]) or real(*a, **k))
    codes = lane.find_codes(tmp_path, "ss", full_corrector=False)
    decks = [json.loads(line) for line in log.read_text().splitlines()]
    assert decks == [[21, 0, [16, 11, 16, 11], 4.0, None]]
    assert models == [(16, 11, 16, 11)]
    assert codes.trims == (16, 13, 16, 12) and codes.boost_code == 5
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert [figs[f"corrector_start_trim{p}"] for p in (0, 90, 180, 270)] == ["16", "11", "16", "11"]
    assert "boost code 0 (the training's)" in out
