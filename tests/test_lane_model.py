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
    monkeypatch.setattr(lane, "find_codes", lambda folder, corner: lane.Codes(20, 6, None, ()))
    monkeypatch.setattr(ui_bench, "start_seeds", lambda folder, corner: SimpleNamespace(stop=lambda: None))
    monkeypatch.setattr(ui_bench, "ui_spread_figures", lambda *a, **k: {"ui_spread_ps": [1.0, worst_ps],
                                                                         "ui_spread_worst_ps": worst_ps})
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
    # The worst seed's spread (2.9 ps, not the first seed's 1.0) is the eye's DJ: the width is the
    # model's with that DJ given, and differs from the stated ss figure's (3.05 ps) by the 0.15 ps
    # between them (0.0037 UI, to 0.001); the code's short boost runs of the code finding are asked for.
    responses, asked, real = _mock(monkeypatch, 2.9)
    lane.run_corrector(tmp_path, "ss")
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert float(figs["model_corrector_dj_ps"]) == pytest.approx(2.9)
    given = real(responses, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD,
                 assumptions=model.Assumptions(dj_s=2.9e-12))
    stated = real(responses, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD)
    assert float(figs["model_corrector_stat_eye_width_ui"]) == pytest.approx(given.widths_ui[6], abs=1e-6)
    assert float(figs["model_corrector_stat_eye_height_mv"]) == pytest.approx(given.heights_v[6] * 1e3, abs=1e-3)
    assert figs["model_corrector_stat_eye_open"] == "1"
    assert given.widths_ui[6] - stated.widths_ui[6] == pytest.approx(0.15e-12 / 40e-12, abs=0.001)
    assert asked == [(20, True, (6,))]
    assert "as its deterministic jitter, in place of the stated 3.05 ps" in out


@pytest.mark.parametrize("worst", [float("nan"), -1.0])
def test_corrector_stage_refuses_a_garbled_spread(monkeypatch, tmp_path, worst):
    _mock(monkeypatch, worst)
    with pytest.raises(ValueError):
        lane.run_corrector(tmp_path, "ss")
