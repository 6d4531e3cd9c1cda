"""The model at one corner, for the blocks stage, the lane's comparison, the long runs and the plots.

The driver's step responses and pad impedances come from the driver benches at the corner
(benches/blocks/drv_bench.py: the boost runs, driven by mux4, and the drv_cap sweep; transistors,
schematic); the rest is the model (bandboost.model, bandboost.stateye) through the project's channel
with the far end of 50 ohm and 200 fF a side.

Figures (printed as `name = number`; every one is from the model):
  stat_eye_width_ui            statistical-eye width at an estimated 1e-12 at the chosen code (UI),
                               0.4 ps rms random jitter, the corner's deterministic jitter as a
                               dual-Dirac (bandboost.model.STATED_DJ_S: the worst seed's UI spread
                               after correction, STATED_DJ_RUN, transistors; tt 2.52, ss 3.59,
                               ff 3.04 ps peak to peak),
                               0.5 mV rms noise, 0 V threshold
  stat_eye_height_mv           its height at the 0 V threshold (mV): 2 min(v1 - 0, 0 - v0), v1 and v0
                               where each tail reaches 2e-12 (bandboost.stateye (8))
  stat_eye_width_ui_code_K, stat_eye_height_mv_code_K   the same at every code K
  stat_eye_open_code_K         1 where code K's eye is open at 1e-12 (its width above 0), else 0
  model_code_boost             the code of the widest statistical eye (the lower on a tie); where no
                               code's eye is open, the code of the lowest estimated BER, said in a note
  model_prbs31_bits            bits counted in the long run (PRBS31 at the chosen code)
  model_prbs31_errors_estimate errors counted in it: the far end sampled at the statistical eye's best
                               phase from superposed edge responses, with random jitter, the
                               deterministic jitter's dual-Dirac and noise from a seeded generator (the
                               model's estimate, not the transistors')
  model_prbs31_ber_estimate    errors / bits; model_prbs31_ber_bound_estimate = 3 / bits when no error
                               is counted (the rule of three, 95 %)
  model_rj_ps, model_dj_ps, model_noise_mv  what the model assumed (the long run has the same
                               random and deterministic jitter and noise as the statistical eye)
The half-rate mode (12.5 Gb/s, bandboost.model (10): 80 ps bits, every edge in the after-run set, on the
steps of the boost runs with the pin half high, the mode's own driver (drv_bench boost_half_K; without
--inputs, --half runs them; benches/mode_model.py at every corner, the lane stage's climb at tt and ss):
  mode_stat_eye_width_ui, mode_stat_eye_height_mv, mode_stat_eye_width_ui_code_K,
  mode_stat_eye_height_mv_code_K, mode_stat_eye_open_code_K, mode_code_boost   as above, in the mode
                               (the width in UI of 80 ps), with the same stated assumptions
  mode_boost_db_code_K         6.25 GHz over 781.25 MHz (dB): the boost runs' pad steps superposed on
                               1100 and on 16 ones and 16 zeros at 40 ps slots (model (10e))
  mode_prbs31_bits, mode_prbs31_errors_estimate, mode_prbs31_ber_estimate,
  mode_prbs31_ber_bound_estimate, mode_rj_ps, mode_dj_ps, mode_noise_mv, mode_sampling_phase_ps,
  mode_prbs31_seed             the long run in the mode at its code: 2^20 PRBS31 bits at 80 ps
                               (an estimate with the noise and jitter it assumes)
For the lane stage in the mode: mode_climb_choice (the climb from model.MODE_CLIMB_START over the short
boost runs with the pin half high, drv/boost_short_half_K, each code run once) and mode_lane_comparison
(mode_model_eye_height_mv, mode_model_error_pct: the model's mode eye on the lane's counted bits with
its history and the mode's two UI widths, on the same half-high steps, against the transistors').

    python3 benches/model_bench.py --corner ss [--term-code N] [--out DIR | --inputs NPZ] [--plot docs/stat_eye_ss.png]
                                   [--lane-raw LANE.raw --lane-code K [--lane-widths-ps W0,W1,W2,W3] [--lane-only]]
                                   [--responses-only] [--half]

--lane-raw compares the model with a transistor lane run's raw file (lane_raw_comparison; with --half a run
in the mode, mode_lane_raw_comparison, the widths' four slots giving the mode's two): the lane's
own history and, with --lane-widths-ps (the lane stage prints them, model_lane_ui_width_ps_qK), its UI
widths, with the slots' phase checked on the run's pads; beside it the model on the counted bits taken
as one period (model_periodic_*). --lane-only: that comparison alone. --responses-only: the driver
benches and FOLDER/model_inputs.npz alone (the model's command line runs this as a program).

The lane comparison (model_error_pct), the lane stages outside signoff of 09c05f0 (ss) and d4451bf (tt,
ff; the same model), transistors against the model on the short boost runs: ss 2.58 % (boost code 7,
132.77 mV against 129.35), tt 5.48 % (code 6, 159.64 against 150.88), ff 4.84 % (code 6, 135.94
against 129.37). On the same runs the model with one edge set on the even grid read 5.71 / 6.01 /
4.53 % off (125.20 / 150.03 / 142.10 mV), with both sets on the even grid 2.27 / 4.47 / 4.35 %; at ss
on 0389e8e's lane run (code 6, 106.54 mV) one set read 125.50 mV (17.80 %), both sets 108.19 (1.55 %),
both sets and the widths 102.41 (3.87 %). What is left at tt and ff: the lane's pads, read at mid-UI
by run length against the model's pads, carry 2 to 4 % more than the boost runs' steps in the first
two UIs after an edge, after-run edges as much as after-edge ones, while runs of 4 to 7 agree within
1 % (at ss within 1 % throughout).
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import model, prbs  # noqa: E402

CODES = range(8)
JOBS = 8  # boost runs at a time from this bench (every code at once; bandboost.slots holds them to the CPUs;
# the threads only wait for drv_bench's runs, which hold no memory of note, so the pool stays this wide)
LONG_RUN_BITS = 2**20  # PRBS31 bits through the model at each corner
LONG_RUN_SEED = 31
INPUTS_FILE = model.INPUTS_FILE

_INPUTS: dict = {}


MODE_INPUTS_FILE = "model_inputs_half.npz"  # the same, from the boost runs with the pin half high


def _half_level(half) -> int:
    """The pin half's level: 0 or 1 (False and True as 0 and 1); anything else is refused."""
    if isinstance(half, (bool, np.bool_)):
        return int(half)
    if not isinstance(half, (int, np.integer)) or int(half) not in (0, 1):
        raise ValueError(f"half is 0 or 1, not {half!r}")
    return int(half)


def driver_inputs(folder: Path | str, corner: str, term_code: int | None = None, short: bool = False,
                  codes=CODES, half: int = 0) -> model.Inputs:
    """The driver's step responses and pad impedances at the corner, at `codes` (all eight unless
    given; memoised within the process; also written to FOLDER/model_inputs.npz, a generated file,
    for the model's command line, when all eight are asked for; FOLDER/model_inputs_half.npz at half 1).
    short: the boost runs end once the step responses are read (drv_bench.boost_run's short runs; the
    corrector and lane stages), else the full runs that also give the judged boost figures.
    half: the pin half of the boost runs: 0 (25 Gb/s), 1 (the half-rate mode's cut: the pre-driver's
    stages 2 and 3 at half their tails with twice their loads; drv_bench's boost_half_K and
    boost_short_half_K). The pad impedance is drv_cap's with the pin low at either level: with the pin
    high it moved Zdd by at most 0.13 ohm from 100 MHz to 30 GHz at every code (0.13 %; the pad's
    capacitance at 6.25 GHz by +0.33 to +0.38 fF of 138 to 148 fF; drv_cap at tt, termination 15, a one,
    the circuits of 83eb47b, transistors, 2026-12-22), far below what moves an eye."""
    from benches.blocks import drv_bench

    folder = Path(folder).resolve()
    half = _half_level(half)
    if term_code is None:
        term_code = drv_bench.term_code_for(folder, corner)
    codes = tuple(sorted(set(int(c) for c in codes)))
    if not codes or any(c not in CODES for c in codes):
        raise ValueError(f"boost codes {codes} are not codes of 0..7")
    key = (str(folder), corner, int(term_code), bool(short), codes, half)
    if key in _INPUTS:
        return _INPUTS[key]
    # The boost runs JOBS at a time (they are memoised in drv_bench), then its own functions read them.
    with ThreadPoolExecutor(JOBS) as pool:
        runs = dict(zip(codes, pool.map(lambda c: drv_bench.boost_run(folder, corner, c, term_code, short=short,
                                                                      half=half), codes)))
    responses = {c: r.step for c, r in runs.items()}
    impedances = {c: drv_bench.pad_impedance(folder, corner, term_code, c) for c in codes}
    kind = "short boost runs" if short else "boost runs"
    pin = ("the pin half high (the half-rate mode's cut)" if half else "the pin half low (25 Gb/s)")
    source = (f"transistors (schematic): drv_bench {kind} with {pin} and drv_cap at {corner}, termination code "
              f"{term_code}, codes {', '.join(map(str, codes))}, run folder {folder}")
    if codes == tuple(CODES):
        model.save_inputs(folder / (MODE_INPUTS_FILE if half else INPUTS_FILE), responses, impedances,
                          corner=corner, source=source)
    inputs = model.Inputs(corner=corner, source=source, responses=responses, impedances=impedances)
    _INPUTS[key] = inputs
    return inputs


def long_run_figures(choice: model.Choice, bits: int = LONG_RUN_BITS, seed: int = LONG_RUN_SEED) -> dict[str, float]:
    """PRBS31 through the model at the chosen code (bandboost.model.long_run)."""
    fe = choice.far_ends[choice.code]
    phase = choice.eyes[choice.code].best_phase_s
    run = model.long_run(fe, prbs.prbs31(bits), phase, assumptions=choice.assumptions, seed=seed)
    out = {"model_prbs31_bits": float(run.bits), "model_prbs31_errors_estimate": float(run.errors),
           "model_prbs31_ber_estimate": run.ber_estimate}
    if run.errors == 0:
        out["model_prbs31_ber_bound_estimate"] = 3.0 / run.bits
    out |= {"model_rj_ps": run.rj_s * 1e12, "model_dj_ps": run.dj_s * 1e12, "model_noise_mv": run.noise_v * 1e3,
            "model_sampling_phase_ps": run.phase_s * 1e12, "model_prbs31_seed": float(run.seed)}
    return out


def choice_figures(choice: model.Choice) -> dict[str, float]:
    """The choice's figures (the module's list): the chosen code's width and height, every code's
    width, height and whether its eye is open, and the code (the assumptions are long_run_figures')."""
    out = {"stat_eye_width_ui": choice.widths_ui[choice.code],
           "stat_eye_height_mv": choice.heights_v[choice.code] * 1e3}
    opened = choice.open_codes
    for c in sorted(choice.widths_ui):
        out[f"stat_eye_width_ui_code_{c}"] = choice.widths_ui[c]
        out[f"stat_eye_height_mv_code_{c}"] = choice.heights_v[c] * 1e3
        out[f"stat_eye_open_code_{c}"] = float(opened[c])
    out["model_code_boost"] = float(choice.code)
    return out


def choice_notes(choice: model.Choice) -> list[str]:
    """The notes the benches print beside a choice (without '# '): what the eyes assumed, and, where no
    code's eye is open at the target, the line that says the code of the lowest BER was chosen."""
    notes = [f"model statistical eyes at {choice.corner} (codes {', '.join(map(str, sorted(choice.widths_ui)))}) at an "
             f"estimated BER of {choice.assumptions.target_ber:g}: {choice.assumptions.describe()}"]
    if choice.closed:
        notes.append(choice.closed_line())
    return notes


_CHOICES: dict = {}


def corner_choice(folder: Path | str, corner: str, term_code: int | None = None, short: bool = False) -> model.Choice:
    inputs = driver_inputs(folder, corner, term_code, short)
    key = id(inputs)
    if key not in _CHOICES:
        _CHOICES[key] = model.choose_code(inputs.responses, inputs.impedances, corner)
    return _CHOICES[key]


def climb_choice(folder: Path | str, corner: str, term_code: int, short: bool = True) -> model.Choice:
    """The model's choice by its climb over the codes (bandboost.model.climb, equation 5a): the
    codes' boost runs a round at a time, side by side (JOBS), each round's eyes from the model on
    them; the Choice holds every code evaluated, and its code is the climb's (equation 5b on them)."""
    return _climb(folder, corner, term_code, short, model.CLIMB_START, half=False)


def _climb(folder, corner: str, term_code: int, short: bool, start, half: bool) -> model.Choice:
    rounds: list[model.Choice] = []

    def evaluate(codes: list[int]) -> dict[int, tuple[float, float]]:
        # the mode's climb on the boost runs with the pin half high, the 25 Gb/s climb's with it low
        inputs = driver_inputs(folder, corner, term_code, short, codes, half=int(bool(half)))
        rounds.append(model.choose_code(inputs.responses, inputs.impedances, corner, half=half))
        return {c: (rounds[-1].widths_ui[c], rounds[-1].min_ber[c]) for c in rounds[-1].widths_ui}

    code, known = model.climb(evaluate, start=start)
    merged = {name: {c: v for r in rounds for c, v in getattr(r, name).items()}
              for name in ("widths_ui", "heights_v", "min_ber", "eyes", "far_ends")}
    if (model.choose(merged["widths_ui"], merged["min_ber"]) != code
            or merged["widths_ui"] != {c: w for c, (w, _) in known.items()}):
        raise RuntimeError(f"the climb ended at code {code}, the model's choice on its codes differs")
    return model.Choice(code=code, corner=str(corner), assumptions=rounds[0].assumptions, half=half, **merged)


# ---- The half-rate mode (bandboost.model (10)) -------------------------------------------------------


def mode_choice_of(inputs: model.Inputs, corner: str | None = None) -> model.Choice:
    """The mode's choice (bandboost.model (10d)) over every code of the inputs: the widest eye at an
    80 ps bit, with the corner's stated assumptions (corner: the inputs' own unless given)."""
    return model.choose_code(inputs.responses, inputs.impedances, corner or inputs.corner, half=True)


_MODE_CHOICES: dict = {}


def mode_corner_choice(folder: Path | str, corner: str, term_code: int | None = None,
                       short: bool = False) -> model.Choice:
    """The mode's exhaustive choice on the corner's boost runs of every code with the pin half high
    (drv_bench's boost_half_K, or boost_short_half_K where short; memoised)."""
    inputs = driver_inputs(folder, corner, term_code, short, half=1)
    key = id(inputs)
    if key not in _MODE_CHOICES:
        _MODE_CHOICES[key] = mode_choice_of(inputs, corner)
    return _MODE_CHOICES[key]


def mode_climb_choice(folder_drv: Path | str, corner: str, term_code: int, short: bool = True) -> model.Choice:
    """The mode's choice by the climb (bandboost.model.climb, 5a, from model.MODE_CLIMB_START) over the
    short boost runs with the pin half high (the mode's cut) of the run folder (drv/boost_short_half_K):
    each code the climb asks for runs once (drv_bench's memo); none is served by the 25 Gb/s climb's
    runs (drv/boost_short_K, the pin low). The Choice's eyes are the mode's (half), its code the climb's."""
    return _climb(folder_drv, corner, term_code, short, model.MODE_CLIMB_START, half=True)


def mode_figures(choice: model.Choice, inputs: model.Inputs | None = None) -> dict[str, float]:
    """The mode's choice figures: mode_stat_eye_width_ui, mode_stat_eye_height_mv (the chosen code's),
    mode_stat_eye_width_ui_code_K, mode_stat_eye_height_mv_code_K, mode_stat_eye_open_code_K,
    mode_code_boost; and, where the inputs are given, mode_boost_db_code_K at every code of the
    choice (6.25 GHz over 781.25 MHz, bandboost.model (10e))."""
    if not choice.half:
        raise ValueError("the mode's figures need the mode's choice (half)")
    out = {("mode_code_boost" if name == "model_code_boost" else "mode_" + name): value
           for name, value in choice_figures(choice).items()}
    if inputs is not None:
        for c in sorted(choice.widths_ui):
            if c not in inputs.responses:
                raise ValueError(f"no step response for boost code {c}")
            out[f"mode_boost_db_code_{c}"] = model.mode_boost_db(inputs.responses[c])
    return out


def mode_long_run_figures(choice: model.Choice, bits: int = LONG_RUN_BITS, seed: int = LONG_RUN_SEED) -> dict[str, float]:
    """PRBS31 through the model in the mode at the chosen code (one bit an 80 ps UI): long_run_figures'
    figures under mode_ names (mode_prbs31_bits, mode_prbs31_errors_estimate, ...; an estimate with
    the noise and jitter it assumes)."""
    if not choice.half:
        raise ValueError("the mode's long run needs the mode's choice (half)")
    return {"mode_" + name.removeprefix("model_"): value for name, value in long_run_figures(choice, bits, seed).items()}


def mode_notes(choice: model.Choice, half_steps: bool = True) -> list[str]:
    """The notes beside the mode's figures (without '# '); half_steps: whether the steps are the boost
    runs' with the pin half high (the mode's own driver) or with it low (25 Gb/s, for comparison)."""
    steps = ("the driver's steps with the pin half high (the boost runs at half 1: the pre-driver's mode cut on)"
             if half_steps else "the driver's 25 Gb/s steps (the pin half low: without the pre-driver's mode cut)")
    notes = [f"half-rate mode (bandboost.model (10)): 80 ps bits on {steps}, every edge in the after-run set, the "
             f"even grid; " + choice_notes(choice)[0],
             "mode_boost_db_code_K: 6.25 GHz over 781.25 MHz, the same boost runs' pad steps superposed on 1100 and "
             "on 16 ones and 16 zeros at 40 ps slots (model)",
             "mode_prbs31_*: PRBS31 through the model at the mode's code, one bit an 80 ps UI; its error count and "
             "rate are estimates with the noise and jitter above"]
    if choice.closed:
        notes.append("mode: " + choice.closed_line())
    return notes


def mode_corner_figures(folder: Path | str, corner: str, term_code: int) -> dict[str, float]:
    """The mode's full figures at the corner from the full boost runs of every code with the pin half
    high (benches/mode_model.py): the choice over every code, the boost at 6.25 GHz by code, the long run."""
    inputs = driver_inputs(folder, corner, term_code, half=1)
    choice = mode_corner_choice(folder, corner, term_code)
    return mode_figures(choice, inputs) | mode_long_run_figures(choice)


def _mode_sent(bits, sent):
    pattern, first_index, widths = sent
    expect = np.asarray(pattern)[(int(first_index) + np.arange(len(bits))) % len(pattern)]
    if not np.array_equal(expect, np.asarray(bits)):
        raise ValueError("the counted bits are not the sent pattern from the first index")
    return pattern, int(first_index), widths


def mode_lane_eye_height(folder: Path | str, corner: str, term_code: int, code: int, bits, short: bool = True, *,
                         sent) -> float:
    """The model's far-end eye height (V) in the mode on the lane's counted bits (one bit an 80 ps UI),
    with the lane's history and the mode's UI widths: sent = (pattern, the sent index of the first
    counted bit, widths: a bandboost.model.ModeWidths, the lane's four slot widths as a LaneWidths, or
    None for the even grid); bandboost.model.mode_lane_sent_eye_height on the code's (short) boost runs
    with the pin half high (the mode's cut, as the mode's lane deck runs it)."""
    pattern, first_index, widths = _mode_sent(bits, sent)
    inputs = driver_inputs(folder, corner, term_code, short, (code,), half=1)
    return model.mode_lane_sent_eye_height(inputs.responses, inputs.impedances, code, pattern, first_index,
                                           len(bits), widths=widths)


def mode_lane_comparison(folder: Path | str, corner: str, term_code: int, code: int, bits,
                         transistors_height_v: float, short: bool = True, *, sent) -> dict[str, float]:
    """The lane stage's comparison in the mode: mode_model_eye_height_mv (mode_lane_eye_height) and
    mode_model_error_pct against the transistor lane's mode eye height (V, at the 0 V threshold)."""
    height = mode_lane_eye_height(folder, corner, term_code, code, bits, short, sent=sent)
    return {"mode_model_eye_height_mv": height * 1e3,
            "mode_model_error_pct": model_error_pct(height, transistors_height_v)}


def measured_dj_figures(folder: Path | str, corner: str, term_code: int, code: int, dj_ps: float,
                        source: str, short: bool = True) -> dict[str, float]:
    """The chosen code's statistical eye with a deterministic jitter the run measured (dj_ps, peak to
    peak: the corrector stage's worst seed's UI spread after correction), for information beside the
    stated figure the choice was made with: model_corrector_dj_ps, model_corrector_stat_eye_width_ui,
    model_corrector_stat_eye_height_mv, model_corrector_stat_eye_open (the code's boost runs are
    those of the code finding, memoised; short: the short boost runs)."""
    inputs = driver_inputs(folder, corner, term_code, short, (code,))
    a = model.corner_assumptions(corner, float(dj_ps) * 1e-12, source)
    e = model.choose_code(inputs.responses, inputs.impedances, corner, assumptions=a)
    return {"model_corrector_dj_ps": a.dj_s * 1e12, "model_corrector_stat_eye_width_ui": e.widths_ui[code],
            "model_corrector_stat_eye_height_mv": e.heights_v[code] * 1e3,
            "model_corrector_stat_eye_open": float(e.open_codes[code])}


def corner_figures(folder: Path | str, corner: str, term_code: int) -> dict[str, float]:
    """The blocks stage's model figures at the corner (see the module's list)."""
    choice = corner_choice(folder, corner, term_code)
    return choice_figures(choice) | long_run_figures(choice)


def lane_eye_height(folder: Path | str, corner: str, term_code: int, code: int, bits, ui: float = model.UI_S,
                    short: bool = False, *, sent=None) -> float:
    """The model's far-end eye height (V) on the lane's counted bits at the lane's codes, with the
    corner's driver responses (short: those of the short boost runs, as the lane stage found its
    codes on). sent: None, the bits as one period of a repeating pattern (bandboost.model.
    lane_eye_height); or (pattern, first_index, widths), the lane's own history and UI boundaries
    (bandboost.model.lane_sent_eye_height: the sent pattern, the sent index of the first counted
    bit, a bandboost.model.LaneWidths or None)."""
    inputs = driver_inputs(folder, corner, term_code, short, (code,))
    if sent is None:
        return model.lane_eye_height(inputs.responses, inputs.impedances, code, bits, ui)
    pattern, first_index, widths = sent
    return model.lane_sent_eye_height(inputs.responses, inputs.impedances, code, pattern, first_index,
                                      len(bits), ui, widths=widths)


def model_error_pct(model_v: float, transistors_v: float) -> float:
    """|model - transistors| / transistors x 100 (%)."""
    return model.model_error_pct(model_v, transistors_v)


def lane_comparison(folder: Path | str, corner: str, term_code: int, code: int, bits, transistors_height_v: float,
                    ui: float = model.UI_S, short: bool = False, *, sent=None) -> dict[str, float]:
    """The lane stage's comparison: model_eye_height_mv on the lane's counted bits at its codes, and
    model_error_pct against the transistor lane's eye height (V, at the 0 V threshold); sent as in
    lane_eye_height (the sent bits the model's stream must match where given)."""
    if sent is not None:
        pattern, first_index, _ = sent
        expect = np.asarray(pattern)[(int(first_index) + np.arange(len(bits))) % len(pattern)]
        if not np.array_equal(expect, np.asarray(bits)):
            raise ValueError("the counted bits are not the sent pattern from the first index")
    height = lane_eye_height(folder, corner, term_code, code, bits, ui, short, sent=sent)
    return {"model_eye_height_mv": height * 1e3, "model_error_pct": model_error_pct(height, transistors_height_v)}


def lane_first_index(t, far, result) -> int:
    """The sent index of the lane's first counted bit: the PRBS7 bits before it
    (benches/lane_deck.py prbs_bits_before, from the far end's first activity)."""
    from benches import lane_deck

    return int(lane_deck.prbs_bits_before(result.lag_bits, result.t_counted_s, lane_deck.first_departure(t, far)))


def pad_slot_check(t, pad, result, first_index: int, widths: model.LaneWidths, delay_s: float) -> dict[str, float]:
    """The slots' phase on the lane's run: the pads' zero crossings over the counted bits' UIs (found
    a channel delay delay_s before the far end's, on the pads' own crossing grid; the sent index of
    each UI from the far end's first index, held to the pattern's period by the pads' own alignment),
    their mean offset at each slot's boundary (bandboost.model.slot_position_errors) against the
    offsets the widths give (slot_offsets), at each turn of the slots (slot_phase_fit). Returns
    model_lane_pad_slot_err_ps_qK (measured), model_lane_slot_offset_ps_qK (from the widths),
    model_lane_slot_fit_ps_rR (rms at turn R) and model_lane_first_slot (the slot of the first
    counted bit). A turn other than 0 that fits better by more than 0.1 ps raises."""
    from benches import lane_deck
    from bandboost import link

    ui = model.UI_S
    n = int(result.bits)
    t0 = result.t_counted_s - delay_s
    phase = link.crossing_phase(t, pad, ui, t0 - ui, t0 + (n + 1) * ui)
    t_first = t0 - 0.5 * ui + ((phase - (t0 - 0.5 * ui)) % ui)  # the pads' UI start nearest t0
    pattern = prbs.prbs7(lane_deck.PRBS7_BITS)
    mid = np.interp(t_first + ui * (np.arange(n) + 0.5), t, pad) > 0
    lag = link.cyclic_lag(pattern, mid.astype(np.int8))
    guess = int(first_index) + int(round((t_first - t0) / ui))
    offset = (lag.shift - guess) % pattern.size
    index = guess + (offset if offset <= pattern.size // 2 else offset - pattern.size)
    first_slot = (widths.first_slot + index) % 4
    measured, counts = model.slot_position_errors(t, pad, ui, t_first, n, first_slot)
    predicted = model.slot_offsets(widths.widths_s, 4, 0)
    fit = model.slot_phase_fit(measured, predicted)
    out = {f"model_lane_pad_slot_err_ps_q{q}": measured[q] * 1e12 for q in range(4)}
    out |= {f"model_lane_slot_offset_ps_q{q}": predicted[q] * 1e12 for q in range(4)}
    out |= {f"model_lane_slot_fit_ps_r{r}": fit[r] * 1e12 for r in range(4)}
    out["model_lane_pad_index_shift"] = float(index - guess)
    out["model_lane_first_slot"] = float((widths.first_slot + int(first_index)) % 4)
    best = min(fit, key=fit.get)
    if best != 0 and fit[0] - fit[best] > 0.1e-12:
        raise ValueError(f"the pads' slot offsets fit the widths turned by {best} slots better than as assumed "
                         f"({fit[best] * 1e12:.3g} against {fit[0] * 1e12:.3g} ps rms)")
    return out


def lane_raw_comparison(raw_path: Path, inputs: model.Inputs, code: int,
                        widths: model.LaneWidths | None = None) -> dict[str, float]:
    """The model against a transistor lane run's raw file (benches/lane.py's deck, its settings):
    the lane's eye by bandboost.link.check_lane; the model's on the same counted bits with the lane's
    history (the sent index of the first counted bit from the run, lane_first_index) and, where given,
    the lane's UI widths, both edge sets where the inputs carry them; and the model on the bits taken
    as one period (the comparison before the history and the widths) beside it."""
    from benches import lane_deck  # the lane's counting constants
    from bandboost import link, rawfile

    raw = rawfile.read(raw_path)
    t = raw.time
    far = (raw.vec("v(fe_p)") - raw.vec("v(fe_n)")).real
    power = -float(model.corners_vdd(inputs.corner)) * (raw.vec("i(vdd)") + raw.vec("i(vtt)")).real
    pattern = prbs.prbs7(127)
    result = link.check_lane(t, far, power, ui=model.UI_S, pattern=pattern, t_start=lane_deck.T_START_S,
                             align_bits=lane_deck.ALIGN_BITS, counted_bits=lane_deck.COUNTED_BITS)
    k = np.arange(lane_deck.ALIGN_BITS, lane_deck.ALIGN_BITS + result.bits)
    sent = pattern[(k + result.lag_bits) % pattern.size]
    first = lane_first_index(t, far, result)
    periodic = model.lane_eye_height(inputs.responses, inputs.impedances, code, sent, model.UI_S)
    height = model.lane_sent_eye_height(inputs.responses, inputs.impedances, code, pattern, first, sent.size,
                                        model.UI_S, widths=widths)
    out = {"lane_eye_height_mv": result.eye_height_v * 1e3, "model_lane_first_index": float(first),
           "model_periodic_eye_height_mv": periodic * 1e3,
           "model_periodic_error_pct": model.model_error_pct(periodic, result.eye_height_v),
           "model_eye_height_mv": height * 1e3,
           "model_error_pct": model.model_error_pct(height, result.eye_height_v)}
    if widths is not None:
        pad = (raw.vec("v(pad_p)") - raw.vec("v(pad_n)")).real
        fe = model.far_end(inputs.responses[code], model.impedance_for(inputs.impedances, code))
        out |= pad_slot_check(t, pad, result, first, widths, fe.t_ref_s)
    return out


def mode_lane_raw_comparison(raw_path: Path, inputs: model.Inputs, code: int,
                             widths: model.ModeWidths | model.LaneWidths | None = None,
                             first_index: int | None = None) -> dict[str, float]:
    """The model in the mode against a transistor lane run's raw file of the mode (the lane deck with
    half = 1: PRBS7 at one bit an 80 ps UI): the lane's eye by bandboost.link.check_lane at 80 ps from
    the deck's start, alignment and counted bits; the model's (mode_lane_sent_eye_height) on the same
    counted bits with the lane's history and, where given, the mode's UI widths. first_index: the sent
    index of the first counted bit; None: from the run (benches/lane_deck.py prbs_bits_before at the
    mode's UI, from the far end's first activity)."""
    from benches import lane_deck  # the lane's counting constants
    from bandboost import link, rawfile

    raw = rawfile.read(raw_path)
    t = raw.time
    far = (raw.vec("v(fe_p)") - raw.vec("v(fe_n)")).real
    power = -float(model.corners_vdd(inputs.corner)) * (raw.vec("i(vdd)") + raw.vec("i(vtt)")).real
    pattern = prbs.prbs7(lane_deck.PRBS7_BITS)
    result = link.check_lane(t, far, power, ui=model.MODE_BIT_S, pattern=pattern, t_start=lane_deck.T_START_S,
                             align_bits=lane_deck.ALIGN_BITS, counted_bits=lane_deck.COUNTED_BITS)
    k = np.arange(lane_deck.ALIGN_BITS, lane_deck.ALIGN_BITS + result.bits)
    sent = pattern[(k + result.lag_bits) % pattern.size]
    if first_index is None:
        try:
            first_index = lane_deck.prbs_bits_before(result.lag_bits, result.t_counted_s,
                                                     lane_deck.first_departure(t, far), ui=model.MODE_BIT_S)
        except TypeError:
            raise ValueError("lane_deck.prbs_bits_before takes no UI here: give the first counted bit's sent "
                             "index") from None
    height = model.mode_lane_sent_eye_height(inputs.responses, inputs.impedances, code, pattern, int(first_index),
                                             sent.size, widths=widths)
    return {"mode_lane_eye_height_mv": result.eye_height_v * 1e3, "mode_lane_eye_width_ui": result.eye_width_ui,
            "mode_lane_errors": float(result.errors), "mode_lane_bits": float(result.bits),
            "mode_model_lane_first_index": float(first_index), "mode_model_eye_height_mv": height * 1e3,
            "mode_model_error_pct": model.model_error_pct(height, result.eye_height_v)}


def commit() -> str:
    """The repository's commit (git describe --always --dirty), or 'unknown commit' outside git."""
    import subprocess

    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                              capture_output=True, text=True, timeout=30)
    except OSError:
        return "unknown commit"
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown commit"


def plot(path: Path, choice: model.Choice, run: str | None = None) -> Path:
    """The statistical eye at the chosen code (log10 BER over phase and threshold) and its bathtub,
    with the random jitter, the deterministic jitter's dual-Dirac and the noise; `run` names the run
    in the footer."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    e = choice.eyes[choice.code]
    t = e.tails
    ui = e.ui_s
    edges = t.grid.edges_v
    ber = 0.5 * (t.ones + t.zeros)  # every threshold at the computed phases, no jitter
    keep = (edges > choice.far_ends[choice.code].v_zero * 1.6) & (edges < choice.far_ends[choice.code].v_one * 1.6)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9.0, 4.1), dpi=80)
    x = t.phases_s / ui
    mesh = ax1.pcolormesh(x, edges[keep] * 1e3, np.log10(np.clip(ber[:, keep].T, 1e-15, 1)), vmin=-15, vmax=0,
                          cmap="viridis", shading="auto")
    ax1.contour(x, edges[keep] * 1e3, np.log10(np.clip(ber[:, keep].T, 1e-30, 1)), levels=[-12], colors="w",
                linewidths=1)
    fig.colorbar(mesh, ax=ax1, label="log10 BER")
    ax1.set_xlabel("phase (UI after the far-end UI start)")
    ax1.set_ylabel("threshold (mV)")
    ax1.set_title(f"statistical eye, code {choice.code} (noise, no jitter)", fontsize=9)
    ax2.semilogy(e.phases_s / ui, np.clip(e.ber, 1e-15, 1), color="tab:blue")
    ax2.axhline(e.target_ber, color="grey", linestyle=":", linewidth=1)
    ax2.axvline(e.left_s / ui, color="tab:orange", linewidth=0.8)
    ax2.axvline(e.right_s / ui, color="tab:orange", linewidth=0.8)
    ax2.set_ylim(1e-15, 1)
    ax2.text(0.5, 2e-15, "below 1e-15: the numerics' floor", ha="center", fontsize=7, color="grey")
    ax2.set_xlabel("phase (UI)")
    ax2.set_ylabel("BER at 0 V")
    ax2.set_title(f"bathtub: {e.width_ui:.3f} UI at {e.target_ber:g}\n{e.rj_s * 1e12:g} ps rms rj, "
                  f"{e.dj_s * 1e12:g} ps pk-pk dj (dual-Dirac), {e.noise_v * 1e3:g} mV rms noise", fontsize=8)
    ax2.grid(True, linewidth=0.5, alpha=0.5)
    fig.suptitle(f"Model at {choice.corner}: driver edges from transistors (schematic), project channel; "
                 f"height {e.height_v * 1e3:.1f} mV", fontsize=9)
    if run:
        fig.text(0.5, 0.01, run, ha="center", va="bottom", fontsize=7, color="dimgrey")
    fig.tight_layout(rect=(0, 0.04 if run else 0, 1, 1))
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return path


def _term_code(source: str) -> str:
    """The termination code named in the inputs' source ('termination code N'), or '?'."""
    import re

    found = re.search(r"termination code (\d+)", source)
    return found.group(1) if found else "?"


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--term-code", type=int, default=None, help="default: the code term_bench finds nearest 50 ohm")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/run/model/CORNER)")
    parser.add_argument("--plot", type=Path, default=None, help="write the statistical eye and bathtub PNG here")
    parser.add_argument("--inputs", type=Path, default=None,
                        help="the driver's responses from an earlier run's model_inputs.npz (no ngspice run)")
    parser.add_argument("--lane-raw", type=Path, default=None,
                        help="a transistor lane run's lane.raw (benches/lane.py's deck at this corner) to compare with")
    parser.add_argument("--lane-code", type=int, default=4, help="the boost code of that lane run")
    parser.add_argument("--lane-widths-ps", default=None,
                        help="W0,W1,W2,W3: the lane's four UI widths (ps, UI slot k from q<k>; the lane stage prints "
                             "them as model_lane_ui_width_ps_qK) for the model's edges (bandboost.model (7d))")
    parser.add_argument("--lane-widths-source", default="given on the command line", help="where the widths came from")
    parser.add_argument("--lane-only", action="store_true",
                        help="with --lane-raw: the lane comparison alone (no choice, no long run)")
    parser.add_argument("--half", action="store_true",
                        help="the half-rate mode's figures too (bandboost.model (10): mode_*), after the 25 Gb/s ones; "
                             "with --lane-raw, the raw file is a lane run in the mode (mode_lane_raw_comparison)")
    parser.add_argument("--responses-only", action="store_true",
                        help="run the driver benches, write FOLDER/model_inputs.npz and stop (the model's command line)")
    args = parser.parse_args(argv)
    folder = (args.out or ROOT / "build" / "run" / "model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    if args.inputs:
        inputs = model.load_inputs(args.inputs)
        if inputs.corner != args.corner:
            parser.error(f"{args.inputs} holds corner {inputs.corner}'s responses, not {args.corner}'s")
    else:
        inputs = driver_inputs(folder, args.corner, args.term_code)
    print(f"# driver responses: {inputs.source} ({time.monotonic() - start:.0f} s)", flush=True)
    if args.responses_only:
        if args.inputs:
            parser.error("--responses-only runs the driver benches: not with --inputs")
        print(f"# written: {folder / INPUTS_FILE}", flush=True)
        return 0
    widths = None
    if args.lane_widths_ps is not None:
        try:
            values = tuple(float(x) * 1e-12 for x in args.lane_widths_ps.split(","))
            widths = model.LaneWidths(values, args.lane_widths_source)
        except ValueError as error:
            parser.error(f"--lane-widths-ps: {error}")
        if not args.lane_raw:
            parser.error("--lane-widths-ps needs --lane-raw")
    if args.lane_only:
        if not args.lane_raw:
            parser.error("--lane-only needs --lane-raw")
        print(f"# against the transistor lane run {args.lane_raw} at boost code {args.lane_code}", flush=True)
        compare = mode_lane_raw_comparison if args.half else lane_raw_comparison
        for name, value in compare(args.lane_raw, inputs, args.lane_code, widths).items():
            say(name, value)
        return 0
    start = time.monotonic()
    if args.inputs:
        choice = model.choose_code(inputs.responses, inputs.impedances, args.corner)
    else:
        choice = corner_choice(folder, args.corner, args.term_code)
    for name, value in choice_figures(choice).items():
        say(name, value)
    for line in choice_notes(choice):
        print(f"# {line}", flush=True)
    print(f"# statistical eyes of {len(choice.widths_ui)} codes: {time.monotonic() - start:.1f} s", flush=True)
    start = time.monotonic()
    for name, value in long_run_figures(choice).items():
        say(name, value)
    print(f"# PRBS31 long run through the model: {time.monotonic() - start:.1f} s; its error count is an "
          f"estimate with the noise and jitter above", flush=True)
    mode_inputs = inputs
    if args.half and not args.inputs:
        # the mode's own driver: the full boost runs with the pin half high
        mode_inputs = driver_inputs(folder, args.corner, args.term_code, half=1)
    if args.half:
        start = time.monotonic()
        print(f"# the mode's driver responses: {mode_inputs.source}", flush=True)
        mode = mode_choice_of(mode_inputs)
        for name, value in mode_figures(mode, mode_inputs).items():
            say(name, value)
        for name, value in mode_long_run_figures(mode).items():
            say(name, value)
        for line in mode_notes(mode, half_steps="pin half high" in mode_inputs.source):
            print(f"# {line}", flush=True)
        print(f"# the mode's figures: {time.monotonic() - start:.1f} s", flush=True)
    if args.plot:
        plot(args.plot, choice, f"model_bench at {args.corner}, commit {commit()}, model on transistor step "
                                f"responses (drv_bench and drv_cap at {args.corner}, termination code "
                                f"{_term_code(inputs.source)})")
    if args.lane_raw:
        print(f"# against the transistor lane run {args.lane_raw} at boost code {args.lane_code}", flush=True)
        compare = mode_lane_raw_comparison if args.half else lane_raw_comparison
        for name, value in compare(args.lane_raw, mode_inputs if args.half else inputs, args.lane_code,
                                   widths).items():
            say(name, value)
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches import model_bench as _package_module

    sys.exit(_package_module.main())
