"""The model bench's figures from a choice made on test responses: the names the blocks stage
prints, the chosen code's figures, and the long run's counts."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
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
    monkeypatch.setattr(model_bench, "driver_inputs", lambda folder, corner, term, short, codes, half=0:
                        half == 0 and SimpleNamespace(responses=dict.fromkeys(codes), impedances=None))

    def choose(responses, impedances, corner, half=False):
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


# ---- the half-rate mode -------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def mode_choice():
    responses = {1: step(1, ramp_s=150e-12, after_ui=30), 4: step(4, ramp_s=10e-12)}
    inputs = model.Inputs(corner="ss", source="test", responses=responses, impedances=100.0)
    return model.choose_code(responses, 100.0, "ss", channel=flat_loss_channel(), load=NO_PAD, half=True), inputs


def test_mode_figures_name_the_mode_s_code_and_every_code_s_boost(mode_choice):
    choice, inputs = mode_choice
    figs = model_bench.mode_figures(choice, inputs)
    assert figs["mode_code_boost"] == 4
    assert figs["mode_stat_eye_width_ui"] == figs["mode_stat_eye_width_ui_code_4"] > figs["mode_stat_eye_width_ui_code_1"]
    assert figs["mode_stat_eye_height_mv"] == pytest.approx(choice.heights_v[4] * 1e3)
    assert set(figs) == {"mode_stat_eye_width_ui", "mode_stat_eye_height_mv", "mode_code_boost"} | {
        f"mode_{name}_code_{c}" for c in (1, 4) for name in ("stat_eye_width_ui", "stat_eye_height_mv",
                                                            "stat_eye_open", "boost_db")}
    assert figs["mode_boost_db_code_4"] == pytest.approx(model.mode_boost_db(inputs.responses[4]))
    # the slow step loses at 6.25 GHz; the 10 ps ramp hardly
    assert figs["mode_boost_db_code_1"] < -1.0 < figs["mode_boost_db_code_4"] < 0.0
    with pytest.raises(ValueError):  # a 25 Gb/s choice is not the mode's
        model_bench.mode_figures(model.choose_code(inputs.responses, 100.0, "ss", channel=flat_loss_channel(),
                                                   load=NO_PAD), inputs)
    with pytest.raises(ValueError):  # a code without a step
        model_bench.mode_figures(choice, model.Inputs("ss", "test", {4: inputs.responses[4]}, 100.0))


def test_mode_long_run_counts_80_ps_bits_under_the_mode_s_names(mode_choice):
    choice, _ = mode_choice
    figs = model_bench.mode_long_run_figures(choice, bits=40_000, seed=2)
    assert 39_000 < figs["mode_prbs31_bits"] <= 40_000
    assert figs["mode_prbs31_errors_estimate"] == 0
    assert figs["mode_prbs31_ber_bound_estimate"] == pytest.approx(3 / figs["mode_prbs31_bits"])
    assert figs["mode_dj_ps"] == pytest.approx(3.59) and figs["mode_rj_ps"] == pytest.approx(0.4)
    # sampled inside the 80 ps bit, past the 40 ps of a 25 Gb/s one
    assert 40 < figs["mode_sampling_phase_ps"] < 80
    assert not any(name.startswith("model_") for name in figs)
    with pytest.raises(ValueError):
        model_bench.mode_long_run_figures(model.choose_code({4: step(4, ramp_s=10e-12)}, 100.0, "ss",
                                                            channel=flat_loss_channel(), load=NO_PAD))


def test_mode_climb_runs_its_own_boost_runs_with_the_pin_high(monkeypatch):
    """In one process the 25 Gb/s climb (peak 6: codes 6, 7, then 5) and then the mode's (peak 4 here:
    6, 7, 5, then 4, then 3): the mode's climb runs every code it asks for with the pin half high, in
    folders of its own (boost_short_half_K), none served by the 25 Gb/s climb's runs (the pin low);
    each run once."""
    from types import SimpleNamespace

    from benches.blocks import drv_bench

    ran = []
    monkeypatch.setattr(drv_bench, "_BOOST_MEMO", {})
    monkeypatch.setattr(model_bench, "_INPUTS", {})
    monkeypatch.setattr(drv_bench, "boost_setup", lambda folder, corner, code, term, short=False, half=0:
                        ({"use_klu": 1, "half": half}, {}))
    levels = {}
    monkeypatch.setattr(drv_bench, "run", lambda folder, corner, deck, params, expect, extra=None:
                        levels.setdefault(Path(folder).name, params["half"]) is None or ran.append(Path(folder).name)
                        or (folder, None))
    monkeypatch.setattr(drv_bench, "boost_analysis", lambda folder, code, vdd, short=False:
                        SimpleNamespace(step=("half " if "half" in Path(folder).name else "") + f"step {code}"))
    monkeypatch.setattr(drv_bench, "corner_vdd", lambda corner: 0.7)
    monkeypatch.setattr(drv_bench, "pad_impedance", lambda folder, corner, term, code: 100.0)
    widths = {False: {3: 0.3, 4: 0.5, 5: 0.6, 6: 0.7, 7: 0.65}, True: {2: 0.6, 3: 0.75, 4: 0.8, 5: 0.78, 6: 0.7, 7: 0.6}}

    def choose(responses, impedances, corner, half=False):
        ks = sorted(responses)
        # the mode's eyes on the pin-high runs' steps, the 25 Gb/s eyes on the pin-low runs'
        assert all(responses[k] == ("half " if half else "") + f"step {k}" for k in ks)
        w = {k: widths[half][k] for k in ks}
        return model.Choice(code=model.choose(w, dict.fromkeys(ks, 0.0)), corner=corner, widths_ui=w,
                            heights_v=dict(w), min_ber=dict.fromkeys(ks, 0.0), assumptions=model.Assumptions(),
                            eyes=dict.fromkeys(ks), far_ends=dict.fromkeys(ks), half=half)
    monkeypatch.setattr(model, "choose_code", choose)
    rate = model_bench.climb_choice("/tmp/unused/drv", "tt", 15)
    # (a round's codes run side by side, in either order)
    assert rate.code == 6 and not rate.half
    assert sorted(ran[:2]) == ["boost_short_6", "boost_short_7"] and ran[2:] == ["boost_short_5"]
    mode = model_bench.mode_climb_choice("/tmp/unused/drv", "tt", 15)
    assert model.MODE_CLIMB_START == (6, 7)
    assert mode.code == 4 and mode.half and sorted(mode.widths_ui) == [3, 4, 5, 6, 7]
    assert sorted(ran[:2]) == ["boost_short_6", "boost_short_7"] and ran[2] == "boost_short_5"
    assert sorted(ran[3:5]) == ["boost_short_half_6", "boost_short_half_7"]
    assert ran[5:] == ["boost_short_half_5", "boost_short_half_4", "boost_short_half_3"]
    # each run's deck had the pin at its folder's level
    assert all(levels[name] == ("half" in name) for name in ran)
    # the same climbs again in the process: every run served from drv_bench's memo
    model_bench._INPUTS.clear()
    assert model_bench.mode_climb_choice("/tmp/unused/drv", "tt", 15).code == 4 and len(ran) == 8


def test_mode_lane_comparison_on_a_known_answer(monkeypatch):
    # the model's mode eye on the counted bits against a transistor height 5 % below it
    from bandboost import prbs

    responses = {5: step(5, ramp_s=60e-12, after_ui=30)}
    # the comparison takes the steps of the boost runs with the pin half high (the mode's deck's driver)
    monkeypatch.setattr(model_bench, "driver_inputs", lambda folder, corner, term, short, codes, half=0:
                        model.Inputs(corner, "test", {c: responses[c] for c in codes if half == 1}, 100.0))
    real = model.mode_lane_sent_eye_height
    monkeypatch.setattr(model, "mode_lane_sent_eye_height", lambda *a, **k: real(*a, channel=flat_loss_channel(),
                                                                                  load=NO_PAD, **k))
    pattern = prbs.prbs7(127)
    widths = model.LaneWidths((42e-12, 41e-12, 39e-12, 38e-12), "test")
    counted = pattern[(30 + np.arange(127)) % 127]
    want = real(responses, 100.0, 5, pattern, 30, 127, widths=model.ModeWidths((83e-12, 77e-12), "t"),
                channel=flat_loss_channel(), load=NO_PAD)
    out = model_bench.mode_lane_comparison("unused", "tt", 15, 5, counted, want / 1.05, sent=(pattern, 30, widths))
    assert set(out) == {"mode_model_eye_height_mv", "mode_model_error_pct"}
    assert out["mode_model_eye_height_mv"] == pytest.approx(want * 1e3)
    assert out["mode_model_error_pct"] == pytest.approx(5.0)
    with pytest.raises(ValueError, match="not the sent pattern"):  # the counted bits one bit off
        model_bench.mode_lane_comparison("unused", "tt", 15, 5, np.roll(counted, 1), 0.1, sent=(pattern, 30, widths))
    with pytest.raises(ValueError):  # a transistor height that is not positive
        model_bench.mode_lane_comparison("unused", "tt", 15, 5, counted, 0.0, sent=(pattern, 30, widths))


def test_mode_lane_raw_comparison_on_the_model_s_own_waveform(monkeypatch):
    # A "lane run" whose far end is the model's own mode waveform (zeros, then PRBS7 from sent bit 0 at
    # 80 ps; the widths (90, 70) ps): the lane's eye and the model's on the same counted bits agree
    # within the phase grid's step, and the first counted bit's sent index is the run's. With no widths
    # the model's eye on the run differs (swapped widths read about the same height on 254 bits of
    # PRBS7, whose patterns fall in both UIs: the crossings' test in test_model_mode catches a swap).
    from types import SimpleNamespace

    from bandboost import prbs, rawfile
    from benches import lane_deck

    responses = {5: step(5, ramp_s=130e-12, overshoot=0.04, after_ui=30)}
    ch = flat_loss_channel()
    real = model.mode_lane_sent_eye_height
    monkeypatch.setattr(model, "mode_lane_sent_eye_height", lambda *a, **k: real(*a, channel=ch, load=NO_PAD, **k))
    fe = model.mode_far_end(model.far_end(responses[5], 100.0, channel=ch, load=NO_PAD))
    pattern = prbs.prbs7(127)
    zeros = int(round((2.0e-9 - fe.t_ref_s) / model.MODE_BIT_S))  # the first bit reaches the far end at 2 ns
    sent = pattern[np.arange(400) % 127]
    widths = model.ModeWidths((90e-12, 70e-12), "test")
    stream = np.r_[np.zeros(zeros, dtype=np.int8), sent]
    offsets = np.r_[np.zeros(zeros), model.mode_offsets(widths.widths_s, sent.size, 0)]
    t, v = model.far_end_waveform(fe, stream, prev_bit=0, offsets_s=offsets)
    vecs = {"v(fe_p)": v / 2, "v(fe_n)": -v / 2, "i(vdd)": np.full(t.size, -1e-3), "i(vtt)": np.zeros(t.size)}
    monkeypatch.setattr(rawfile, "read", lambda path: SimpleNamespace(time=t, vec=lambda name: vecs[name]))
    monkeypatch.setattr(lane_deck, "prbs_bits_before", lambda lag, t_counted, t_activity, ui=None:
                        int(round((t_counted - (fe.t_ref_s + zeros * ui)) / ui)) if ui == model.MODE_BIT_S else 1 / 0)
    inputs = model.Inputs("tt", "test", responses, 100.0)
    out = model_bench.mode_lane_raw_comparison("unused.raw", inputs, 5, widths)
    assert out["mode_lane_bits"] == lane_deck.COUNTED_BITS and out["mode_lane_errors"] == 0
    first = int(out["mode_model_lane_first_index"])
    assert (first - lane_deck.ALIGN_BITS - int(round((lane_deck.T_START_S - 2.0e-9) / 80e-12))) % 127 in (0, 1, 126)
    assert out["mode_model_error_pct"] < 0.3
    assert out["mode_lane_eye_height_mv"] == pytest.approx(out["mode_model_eye_height_mv"], rel=0.003)
    swapped = model_bench.mode_lane_raw_comparison("unused.raw", inputs, 5, model.ModeWidths((70e-12, 90e-12), "x"))
    even = model_bench.mode_lane_raw_comparison("unused.raw", inputs, 5, None)
    assert swapped["mode_model_error_pct"] < 0.3
    assert even["mode_model_error_pct"] > out["mode_model_error_pct"] + 0.3
    # a first index given that is not the run's is used as given; a garbled one fails
    with pytest.raises(ValueError):
        model_bench.mode_lane_raw_comparison("unused.raw", inputs, 5, widths, first_index=-3)


def test_driver_inputs_take_the_pin_s_level_to_the_boost_runs(monkeypatch, tmp_path):
    """driver_inputs(..., half=1) asks drv_bench for the runs with the pin high, says so in its source,
    keeps them apart from the pin-low inputs and writes all eight to model_inputs_half.npz."""
    from types import SimpleNamespace

    from benches.blocks import drv_bench

    asked = []
    monkeypatch.setattr(model_bench, "_INPUTS", {})
    monkeypatch.setattr(drv_bench, "boost_run", lambda folder, corner, code, term, short=False, half=0:
                        asked.append((code, short, half)) or SimpleNamespace(step=f"step {code} half {half}"))
    monkeypatch.setattr(drv_bench, "pad_impedance", lambda folder, corner, term, code: 100.0)
    saved = []
    monkeypatch.setattr(model, "save_inputs", lambda path, responses, impedances, corner, source:
                        saved.append((Path(path).name, source)))
    high = model_bench.driver_inputs(tmp_path, "tt", 15, short=True, codes=(6, 7), half=1)
    low = model_bench.driver_inputs(tmp_path, "tt", 15, short=True, codes=(6, 7))
    assert high.responses == {6: "step 6 half 1", 7: "step 7 half 1"}
    assert low.responses == {6: "step 6 half 0", 7: "step 7 half 0"}
    assert "the pin half high" in high.source and "the pin half low" in low.source
    assert sorted(asked) == [(6, True, 0), (6, True, 1), (7, True, 0), (7, True, 1)] and not saved
    # memoised apart: asked again, no run more
    assert model_bench.driver_inputs(tmp_path, "tt", 15, short=True, codes=(7, 6), half=True) is high
    assert len(asked) == 4
    model_bench.driver_inputs(tmp_path, "tt", 15, half=1)
    assert saved == [(model_bench.MODE_INPUTS_FILE, saved[0][1])] and "pin half high" in saved[0][1]
    for bad in (2, -1, 0.5, "1", None):
        with pytest.raises(ValueError, match="half is 0 or 1"):
            model_bench.driver_inputs(tmp_path, "tt", 15, codes=(6,), half=bad)


def test_the_mode_s_exhaustive_choice_is_on_the_pin_high_runs(monkeypatch, mode_choice):
    _, inputs = mode_choice
    levels = []
    monkeypatch.setattr(model_bench, "_MODE_CHOICES", {})
    monkeypatch.setattr(model_bench, "driver_inputs", lambda folder, corner, term, short=False, codes=None, half=0:
                        levels.append(half) or inputs)
    real = model.choose_code
    monkeypatch.setattr(model, "choose_code", lambda r, z, corner, **k: real(r, z, corner, channel=flat_loss_channel(),
                                                                           load=NO_PAD, **k))
    choice = model_bench.mode_corner_choice("unused", "ss", 15)
    assert choice.half and choice.code == 4 and levels == [1]
    figs = model_bench.mode_corner_figures("unused", "ss", 15)
    assert set(levels) == {1} and figs["mode_code_boost"] == 4 and "mode_prbs31_bits" in figs


def test_mode_notes_say_which_steps(mode_choice):
    choice, _ = mode_choice
    assert "with the pin half high" in model_bench.mode_notes(choice)[0]
    assert "25 Gb/s steps (the pin half low" in model_bench.mode_notes(choice, half_steps=False)[0]
