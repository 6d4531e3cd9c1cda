"""The model bench's figures from a choice made on test responses: the names the blocks stage
prints, the chosen code's figures, and the long run's counts."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benches import model_bench  # noqa: E402
from bandboost import model  # noqa: E402
from test_model import NO_PAD, flat_loss_channel, step  # noqa: E402


@pytest.fixture(scope="module")
def choice():
    responses = {1: step(1, ramp_s=70e-12), 4: step(4, ramp_s=10e-12)}
    return model.choose_code(responses, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD)


def test_choice_figures_name_the_chosen_code(choice):
    figs = model_bench.choice_figures(choice)
    assert figs["model_code_boost"] == 4
    assert figs["stat_eye_width_ui"] == figs["stat_eye_width_ui_code_4"] > figs["stat_eye_width_ui_code_1"]
    assert figs["stat_eye_height_mv"] == pytest.approx(choice.heights_v[4] * 1e3)
    assert set(figs) == {"stat_eye_width_ui", "stat_eye_height_mv", "model_code_boost",
                         "stat_eye_width_ui_code_1", "stat_eye_height_mv_code_1", "stat_eye_open_code_1",
                         "stat_eye_width_ui_code_4", "stat_eye_height_mv_code_4", "stat_eye_open_code_4"}
    assert figs["stat_eye_open_code_4"] == 1 and figs["stat_eye_open_code_1"] == (figs["stat_eye_width_ui_code_1"] > 0)
    # the corner's stated deterministic jitter (ss: 3.59 ps), said in the notes beside 0.4 ps and 0.5 mV
    assert choice.assumptions.dj_s == pytest.approx(3.59e-12)
    notes = model_bench.choice_notes(choice)
    assert len(notes) == 1 and "3.59 ps peak-to-peak deterministic jitter" in notes[0]
    assert "0.4 ps rms random jitter" in notes[0] and "0.5 mV rms noise" in notes[0] and "db240ee" in notes[0]


def test_notes_say_when_every_eye_is_closed():
    # 46 dB of flat loss: +-1.5 mV at the far end against 0.5 mV of noise, closed at every code; the
    # larger swing (code 1's) has the lower BER and is chosen, and the notes say so in one line
    responses = {1: step(1, ramp_s=10e-12), 4: step(4, ramp_s=10e-12, swing=0.2)}
    choice = model.choose_code(responses, 100.0, "ss", channel=flat_loss_channel(loss_db=46.0), load=NO_PAD)
    assert choice.closed and choice.code == 1
    notes = model_bench.choice_notes(choice)
    assert len(notes) == 2 and notes[1].startswith("closed eyes: no boost code of 1, 4 opens the eye")
    assert "code 1 is chosen" in notes[1]
    figs = model_bench.choice_figures(choice)
    assert figs["stat_eye_open_code_1"] == figs["stat_eye_open_code_4"] == 0 and figs["model_code_boost"] == 1


def test_long_run_figures_count_the_bits_and_say_what_they_assume(choice):
    figs = model_bench.long_run_figures(choice, bits=50_000, seed=2)
    assert 49_000 < figs["model_prbs31_bits"] <= 50_000
    assert figs["model_prbs31_errors_estimate"] == 0  # a 0.8 UI eye at 0.5 mV of noise
    assert figs["model_prbs31_ber_bound_estimate"] == pytest.approx(3 / figs["model_prbs31_bits"])
    assert figs["model_rj_ps"] == pytest.approx(0.4) and figs["model_noise_mv"] == pytest.approx(0.5)
    assert figs["model_dj_ps"] == pytest.approx(3.59)  # the long run has the eye's deterministic jitter


def test_model_error_pct_of_the_bench_is_the_model_s():
    assert model_bench.model_error_pct(0.092, 0.0805) == pytest.approx(100 * 0.0115 / 0.0805)


def test_climb_choice_merges_its_rounds_without_running_a_code_twice(monkeypatch):
    """climb_choice asks the model once a round, for that round's codes alone, and its Choice holds
    every code evaluated: the climb's code and widths."""
    from types import SimpleNamespace

    from bandboost import model

    widths = {4: 0.61, 5: 0.71, 6: 0.67, 7: 0.60}
    asked = []
    monkeypatch.setattr(model_bench, "driver_inputs", lambda folder, corner, term, short, codes:
                        SimpleNamespace(responses=dict.fromkeys(codes), impedances=None))

    def choose(responses, impedances, corner):
        ks = sorted(responses)
        asked.append(ks)
        return model.Choice(code=model.choose({k: widths[k] for k in ks}, dict.fromkeys(ks, 0.0)), corner=corner,
                            widths_ui={k: widths[k] for k in ks}, heights_v={k: widths[k] / 10 for k in ks},
                            min_ber=dict.fromkeys(ks, 0.0), assumptions=model.Assumptions(),
                            eyes={k: k for k in ks}, far_ends={k: k for k in ks})
    monkeypatch.setattr(model, "choose_code", choose)
    choice = model_bench.climb_choice("unused", "tt", 16)
    # from the climb's start (6, 7): the peak at 5 takes two rounds more, for 5 and then 4
    assert model.CLIMB_START == (6, 7)
    assert choice.code == 5 and choice.widths_ui == {4: 0.61, 5: 0.71, 6: 0.67, 7: 0.60}
    assert asked == [[6, 7], [5], [4]] and set(choice.eyes) == {4, 5, 6, 7}
