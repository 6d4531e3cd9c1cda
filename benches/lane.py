"""The project's command bench, in three stages that signoff runs as three benches.

  python3 benches/lane.py blocks    [--corner C] [--out DIR]   calibration, model and driver blocks at the corner
  python3 benches/lane.py corrector [--corner C] [--out DIR]   the codes (lean), then the UI spread over seeds
  python3 benches/lane.py lane      [--corner C] [--out DIR]   the codes (lean), then the whole transistor lane

Under `signoff run` the corner, the cells ($SIGNOFF_NETLIST), the models ($SIGNOFF_HEADER) and the run
folder ($SIGNOFF_DIR) are signoff's; outside it they come from --corner and circuits/. Figures are
printed as `name = number` in the units of the specification's rows. The script exits non-zero when a
simulation fails or a figure can't be made; it never prints a figure it did not measure. Its last line
is its cost, `# cost: wall_s=W cpu_s=C` (its own and its reaped children's user and system CPU).

Each stage simulates only what its rows read; the stages share no results (each signoff bench runs
alone).

blocks (the rows of the driver, the calibration and the model):
  1. calibration (transistors): the replica's DC table against the 50 ohm bench reference and the
     comparator's offset at the corner, with no mismatch (benches/blocks/rcal_bench.py): the
     termination search's model, and the replica's power (rcal_rep_on_uw, rcal_rep_off_uw). Beside
     them, from the stage's start, the calibration's mismatch seeds (rcal_bench.SEEDS: 15 mV on
     every transistor of cmp and rcal_rep, as rcal_bench's cal draws them): each seed's replica
     table and comparator offset, then the logic's termination search (RTL in Icarus) on them:
     code_term_seed_S, cmp_offset_mv_seed_S (information); the calibration's transient search is
     not run here (`python3 benches/blocks/rcal_bench.py cal --corner C` prints it, outside signoff);
  2. the logic's termination search: the RTL (rtl/) in Icarus on the corner's replica table and the
     comparator's offset with no mismatch (benches/logic/logic_bench.py train). The corrector is not
     simulated in this stage: the training runs on a corrector model of equal phases (the logic
     bench's filler) so that the sequence completes, and its trims are neither printed nor used;
  3. the model (bandboost.model) takes the driver's step responses and pad impedance at that
     termination code (the full boost runs and drv_cap, transistors) and chooses the boost code with
     the widest statistical eye (where no code's eye is open, the code of the lowest BER, said in a
     note): stat_eye_* and model_* figures (model), with the corner's stated deterministic jitter
     (bandboost.model.STATED_DJ_S: the worst seed's UI spread after correction of the last clean-clone
     CI run; this stage has no corrector);
     (nothing of the half-rate mode: its model needs the boost runs with the pin half high, which
     the lane stage runs at tt and ss, and benches/mode_model.py at every code and corner, outside CI);
  4. the logic trains again with the model's code written into its boost register; the codes it
     leaves (code_term, code_boost) are the judged block figures' codes;
  5. the driver's block benches at those codes (transistors): swing, output impedance, return loss,
     boost (benches/blocks/drv_bench.py blocks_figures; the boost runs of step 3, not run again);
     the output impedance is judged at every seed's termination code too: zout_ohm prints the four
     values (both pads, both data states, at the boost code) of the nominal calibration's code and
     then of each seed's code, in seed order; drv_zout runs once for each distinct seed code that
     is not the nominal one (at the boost code alone), beside blocks_figures.
corrector and lane find the codes the same lean way (find_codes):
  1. the replica's table and the comparator's offset with no mismatch (transistors);
  2. a first training on them (as blocks' step 2) gives the termination code; then, side by side,
     the short boost runs at that code (the model's step responses only) of the codes the model's
     climb asks for (bandboost.model.climb: codes 6 and 7 (model.CLIMB_START), then the neighbours of the widest
     until both are known; blocks runs every code) with drv_cap, and the corrector's blocks at
     the corner with no mismatch: for the corrector stage the full delay table
     (clock_path.phase_delays) and the detector (pd_bench.detector: the sense network's gain,
     offset and tau), which every seed's model is made on, while each seed's comparator offset goes
     beside them (ui_bench.Runs); for the lane stage the logic bench's short delay run
     (logic_bench.short_delays) and the detector with its comparator (pd_bench.detector);
  3. as soon as the termination code (the first training) and the nominal table and detector are
     there, the starting trims T0 of each sign of the quadrature error (ui_bench.start_trims: the
     logic's rule, logic_bench.expected_trims, on the nominal model with the logic bench's nominal pad
     edges; no transistor run), and the pad runs at T0, the termination code and boost code 0
     (ui_bench.PAD_BOOST_CODE: the sequencer trains termination, then the trims, then applies the
     boost code, so boost code 0 is what the detector sees while the logic trains the trims; Design
     failures, note 146): in the corrector stage each seed's one, at +4 ps (ui_bench.Runs's pool;
     its -4 ps model is made from it, ui_bench.other_sign_model), in the lane stage one nominal pad run (benches/blocks/ui_bench.py: one short deck of
     bandboost_tx, no mismatch, at T0 of +4 ps, 1010 then 0101, read at the pads). They need no boost
     code and run beside the model's climb (a thread waits for the table and detector while the climb
     runs); a note says when they started (at ss 108 s after the code finding's start, the climb
     done at 146 s: the corrector stage at ss of 7774306, transistors, 3 cores). The model's climb
     chooses the boost code. The logic trains with it written: code_term, code_boost, and in the lane
     stage code_trim0..270 on the corrector's model of that pad run (ui_bench.pad_model about T0;
     corrector_start_trim0..270 beside them; the corrector stage's trims are each seed's: its last
     training runs on the logic bench's filler, for the codes alone);
corrector then (benches/blocks/ui_bench.py ui_spread_figures): for five mismatch seeds (every
  transistor from the clock buffers to the pads drawn by bandboost.mismatch's rule, 15 mV a 3-fin
  unit) and each sign of +-4 ps of quadrature error, the seed's corrector model of that sign (its one
  pad run at +4 ps and that sign's T0, the termination code and boost code 0; at -4 ps made from that
  run about -4 ps's T0 by the nominal delay table and the bench error), the
  logic's training on it (trims T1), and the judged deck: the same 1010-then-0101 deck at T1 and the
  lane's codes (the termination code and the model's boost code; 0101 over one period), always run
  (only where the boost code is 0, the sign +4 ps and T1 = T0 is the pad run that deck, not run
  again): ui_spread_ps (from 1010), one a
  seed and sign, beside the judged deck's position error of each UI (what the trims correct) and its
  pulse-width distortion (what they can't), T0, T1 and whether the pad run was reused
  (ui_seedS_<sign>_pad_reused); the 12.5 Gb/s half-rate mode's two UI widths of each seed and sign
  from the same judged deck (no deck of its own: ck0's rise as a rise on 1010 to ck180's as a fall on
  0101, at the trims of the logic's training in the mode on the same model, ck180's edge moved by
  the nominal delay table where the mode's trim180 is not T1's; ui_bench.mode_widths):
  mode_ui_spread_ps, one a seed and sign in ui_spread_ps's order, and mode_ui_spread_worst_ps; and,
  for information, the chosen code's statistical eye with the worst seed's spread as its
  deterministic jitter (model_corrector_*);
lane then: the whole transistor lane deck on those codes, the words from the RTL in Icarus
  (benches/lane_deck.py), the bench clocks carrying +4 ps of quadrature error on the corrected clocks,
  PRBS7 through pads and channel, and the model's far-end eye height on the same bits against the
  transistors' (model_error_pct): the model (bandboost.model (7) to (7e)) on the short boost runs at
  the lane's codes, each edge in its set (after a transition the after-edge step, after a UI with
  none the after-run step), the lane's history (zeros until the first word, then PRBS7; the sent
  index of the first counted bit from the run, model_lane_first_index) and its UI widths
  (model_lane_ui_width_ps_qK: the corrector's model of the nominal pad run at the trims the logic
  found, each boundary at the mean of its rise and fall; sent bit s in UI slot s mod 4, the word's
  order), the slots' phase checked on the run's pads (model_lane_pad_slot_err_ps_qK against
  model_lane_slot_offset_ps_qK, model_lane_slot_fit_ps_rR: a turn of the slots that fits better
  fails the stage). The driver's inputs at the lane's code are kept beside the lane's raw file
  (lane/model_inputs_lane.npz): `python3 benches/model_bench.py --corner C --inputs
  DIR/lane/model_inputs_lane.npz --lane-raw DIR/lane/lane.raw --lane-code K --lane-widths-ps
  W0,W1,W2,W3 --lane-only` reruns the comparison without ngspice. The driver's PRBS runs at the
  lane's boost code and code 7 (drv_prbs: the DC current's sag per UI, the tails' least
  Vds - Vdsat, the lowest pad and drain, vhp's peak-to-peak, the pad's SNDR), which no row reads,
  are not run in this stage: `make driver-prbs` (benches/driver_prbs.py) runs them at the codes a
  signoff run's lane stage printed, and writes them to docs/driver_prbs.md.
lane at tt and ss also runs the 12.5 Gb/s half-rate mode's model (MODE_MODEL_CORNERS; ff runs nothing
  of the mode), and at tt the mode's lane (half_lane; HALF_CORNERS), in a thread started after the code
  finding, beside the 25 Gb/s deck (one simulator slot each; it prints nothing until the 25 Gb/s
  figures are out, then its notes and figures):
  1. the model's mode boost code: its climb in the mode (benches/model_bench.py mode_climb_choice, 80 ps
     bits, bandboost.model (10), from model.MODE_CLIMB_START) on the short boost runs with the pin half
     high (drv/boost_short_half_K: the pre-driver's mode cut on, the mode's own driver; each code the
     climb asks for runs, none is the 25 Gb/s climb's) at the termination code found:
     mode_stat_eye_height_mv, mode_stat_eye_width_ui (the climb's code's), mode_stat_eye_height_mv_code_K
     (each climbed code, information), mode_model_code_boost_lean, mode_lean_width_ui_code_K,
     mode_lean_open_code_K, and at ss mode_code_boost (at tt the logic's, step 2, which writes it); the
     row of the model's statistical eye in the mode reads mode_stat_eye_height_mv at ss; at ss the
     stage's mode stops there;
  2. the logic's training in the mode (benches/logic/logic_bench.py train(..., half=True)) on the
     stage's corrector model of the nominal pad run, with the mode's boost code written: the
     termination found is written with TERM's override (the mode changes neither the replica nor its
     comparator), then visit V0 alone sets trim180 against trim0, trim90 and trim270 stay at mid-code
     16, then BOOST (mode_code_term, mode_code_boost, mode_code_trim0..270, mode_logic_flag_*);
  3. the mode's whole transistor lane (benches/lane_deck.py run_lane(..., half=True), folder
     lane/lane_half): the RTL's PRBS7 at one bit an 80 ps UI (each bit on two of mux4's slots), the
     pin half high, ck90 and ck270 4 ps late at the bench, 254 bits compared at the far end at 80 ps
     UIs after the 25 Gb/s deck's start and alignment: mode_errors, mode_bits, mode_eye_height_mv,
     mode_eye_width_ui (UI of 80 ps), mode_energy_pj (per 80 ps bit, the same supplies as energy_pj),
     mode_prbs_shift_bits;
  4. the model's comparison in the mode (model_bench.mode_lane_comparison, on step 1's short run with
     the pin half high at the mode's code): the model's mode eye on the same counted bits with the lane's history (the first counted bit's sent index from the run,
     mode_model_lane_first_index) and the mode's two UI widths (the corrector's model at the mode's
     trims, mode_model_lane_ui_width_ps_u0/u1): mode_model_eye_height_mv, mode_model_error_pct.
  A note gives the mode's own CPU by part (its deck's log, the boost runs it alone asked for, the
  training's Icarus).
No code is set by hand.
"""
from __future__ import annotations

import argparse
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import link, model, prbs  # noqa: E402
from benches import lane_deck  # noqa: E402

# The specification's UI-spread row: +-4 ps of quadrature error on the bench clocks; the lane runs
# with +4 ps (ck90 and ck270 late) on the corrected clocks.
QUADRATURE_PS = 4.0


def say(name: str, value) -> None:
    for v in (value if isinstance(value, (list, tuple)) else [value]):
        print(f"{name} = {float(v):.6g}", flush=True)


def note(text: str) -> None:
    print(f"# {text}", flush=True)


@dataclass(frozen=True)
class Codes:
    term_code: int
    boost_code: int
    trims: tuple[int, int, int, int] | None   # None where the stage trains no corrector (blocks)
    nominal: tuple = ()   # the corrector's (PhaseDelays, Detector) of no mismatch the trims came from
    seeds: tuple = ()     # the blocks stage's calibration seeds (SeedCalibration), in seed order
    corrector: object = None  # the lane stage's corrector model (ui_bench.pad_model) the trims came from


@dataclass(frozen=True)
class SeedCalibration:
    """One mismatch seed of the calibration (transistors: the seed's replica table and comparator
    offset) and the termination code the logic (RTL in Icarus) found on them."""

    seed: int
    cmp_offset_v: float
    code_nearest: int    # the seed's replica table with an offset-free comparator
    term_code: int       # the code the logic left
    term_timeout: int    # its termination flag (a time-out leaves mid-code 16, judged as found)


def _seed_calibration(folder: Path, corner: str, seed: int, nominal, corrector) -> SeedCalibration:
    """A seed's replica table and comparator offset (cmp and rcal_rep carry its draws, as in
    rcal_bench's cal; the comparator driven at the nominal table's code), then the logic's training
    on them (boost register 0, the filler corrector: the termination code alone is read)."""
    from benches.blocks import rcal_bench
    from benches.logic import logic_bench

    table = rcal_bench.replica_table(folder / "rcal", corner, seed=seed)
    vos = rcal_bench.seed_offset(folder / "rcal", corner, seed, nominal)
    trained = logic_bench.train(folder / f"logic_seed_{seed}", corner, table, vos, 0, corrector)
    return SeedCalibration(seed, vos, table.code_nearest, trained.term_code, trained.flags["term_timeout"])


def seed_codes(seeds) -> dict[int, int]:
    """{seed: the termination code the logic found at that seed}; the seeds distinct, each code 0..31."""
    out: dict[int, int] = {}
    for s in seeds:
        if s.seed in out:
            raise ValueError(f"seed {s.seed} twice")
        if isinstance(s.term_code, bool) or int(s.term_code) != s.term_code or not 0 <= s.term_code <= 31:
            raise ValueError(f"seed {s.seed}: termination code {s.term_code!r} is not 5 bits")
        out[s.seed] = int(s.term_code)
    if not out:
        raise ValueError("no calibration seeds")
    return out


def distinct_seed_codes(nominal_code: int, codes: dict[int, int]) -> list[int]:
    """The seeds' termination codes that drv_zout must run at: each distinct code once, less the
    nominal calibration's (blocks_figures' own table holds it), in rising order."""
    return sorted(set(codes.values()) - {int(nominal_code)})


ZOUT_ORDER = (("one", "p"), ("one", "n"), ("zero", "p"), ("zero", "n"))  # drv_bench.judged_figures' order


def zout_judged(nominal_code: int, nominal_values, codes: dict[int, int],
                tables: dict[int, dict]) -> tuple[list[float], dict[str, float]]:
    """Every zout_ohm value the blocks stage prints, and the seeds' values under their own names.

    nominal_values: the four values at the nominal code in ZOUT_ORDER (drv_bench.judged_figures);
    tables: {code: {(boost code's state, pad): ohm}} for each distinct seed code other than the
    nominal one, keyed (state, pad). Returns the four nominal values, then the four of each seed
    in seed order, and {zout_ohm_seed_S_<pad>_<state>: ohm}. A missing code or value raises."""
    nominal_values = [float(v) for v in nominal_values]
    if len(nominal_values) != 4 or not all(math.isfinite(v) for v in nominal_values):
        raise ValueError("the nominal code's zout is four finite values")
    judged = list(nominal_values)
    info: dict[str, float] = {}
    for seed in sorted(codes):
        code = codes[seed]
        if code == nominal_code:
            values = nominal_values
        else:
            if code not in tables:
                raise ValueError(f"no drv_zout run at code {code} (seed {seed})")
            try:
                values = [float(tables[code][key]) for key in ZOUT_ORDER]
            except KeyError as error:
                raise ValueError(f"code {code}: no zout at {error.args[0]}") from None
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"code {code}: a zout value is not finite")
        judged += values
        for (state, pad), v in zip(ZOUT_ORDER, values):
            info[f"zout_ohm_seed_{seed}_{pad}_{state}"] = v
    return judged, info


def _seed_zout_tables(folder: Path, corner: str, codes: Codes) -> dict[int, dict]:
    """drv_zout (transistors) at the boost code alone, once at each distinct seed code other than the
    nominal one, side by side: {code: {(state, pad): ohm}}."""
    from concurrent.futures import ThreadPoolExecutor

    from benches.blocks import drv_bench

    todo = distinct_seed_codes(codes.term_code, seed_codes(codes.seeds))
    if not todo:
        return {}

    def one(code: int) -> dict:
        z = drv_bench.zout_table(folder / f"term_{code}", corner, code, codes=[codes.boost_code])
        return {(s, p): z[(codes.boost_code, s, p)] for s, p in ZOUT_ORDER}

    # threads that only wait for drv_zout's ngspice slot (bandboost.slots) and read its figures from
    # the log: as wide as the codes
    with ThreadPoolExecutor(len(todo)) as pool:
        return dict(zip(todo, pool.map(one, todo)))


def _blocks_corrector(corner: str):
    """The corrector model the blocks stage's trainings run on: the logic bench's filler (equal phases,
    no figure of the design) at this corner, so that the sequence runs to its end. Its trims are not
    read."""
    import dataclasses

    from benches.logic import logic_bench

    return dataclasses.replace(logic_bench.filler_corrector(), corner=corner,
                               source="filler: equal phases (the blocks stage simulates no corrector)")


def _calibration_nominal(folder: Path, corner: str):
    """The replica's table and the comparator's input-referred offset with no mismatch (transistors)."""
    from benches.blocks import rcal_bench

    replica = rcal_bench.replica_table(folder / "rcal", corner)
    vos = rcal_bench.cmp_offset_nominal(folder / "rcal", corner, replica)
    say("cmp_offset_mv_nominal", vos * 1e3)
    return replica, vos


def _say_training(final, trims: bool) -> None:
    for name, flag in final.flags.items():
        if trims or not name.startswith("trim"):
            say(f"logic_flag_{name}", flag)
    say("logic_cycles", final.cycles)
    say("code_term", final.term_code)
    say("code_boost", final.boost_code)
    if trims:
        for phase, trim in zip((0, 90, 180, 270), final.trims):
            say(f"code_trim{phase}", trim)


def find_codes_blocks(folder: Path, corner: str) -> Codes:
    """The blocks stage's steps 1 to 4 (module docstring); returns the codes the logic left."""
    from benches.logic import logic_bench
    from benches import model_bench

    from concurrent.futures import ThreadPoolExecutor

    from bandboost import slots
    from benches.blocks import rcal_bench

    filler = _blocks_corrector(corner)
    # 1. the calibration at the corner with no mismatch: the replica's table and the comparator; the
    # seeds' calibrations start as soon as the nominal table (the comparator's operating code) is there
    replica = rcal_bench.replica_table(folder / "rcal", corner)
    # (each seed's training runs Icarus, which holds no slot: no more seeds at once than the CPUs)
    with ThreadPoolExecutor(slots.pool_size(len(rcal_bench.SEEDS))) as pool:
        jobs = [pool.submit(_seed_calibration, folder, corner, seed, replica, filler) for seed in rcal_bench.SEEDS]
        vos = rcal_bench.cmp_offset_nominal(folder / "rcal", corner, replica)
        say("cmp_offset_mv_nominal", vos * 1e3)
        say("rcal_code_nearest", replica.code_nearest)
        say("rcal_rep_on_uw", replica.power_on_uw)
        say("rcal_rep_off_uw", replica.power_off_uw)
        # 2. the termination search on the corner's replica model
        first = logic_bench.train(folder / "logic_first", corner, replica, vos, 0, filler)
        note(f"logic, first training (RTL in Icarus on the {corner} replica model): termination code "
             f"{first.term_code}, flags {first.flags}")
        # 3. the model chooses the boost code at that termination code (full boost runs)
        mfigs = model_bench.corner_figures(folder / "drv", corner, first.term_code)
        for name, value in mfigs.items():
            say(name, value)
        for line in model_bench.choice_notes(model_bench.corner_choice(folder / "drv", corner, first.term_code)):
            note(line)
        chosen = int(mfigs["model_code_boost"])
        # 4. the logic trains again with the model's code in its boost register
        final = logic_bench.train(folder / "logic", corner, replica, vos, chosen, filler)
        if final.term_code != first.term_code:
            raise RuntimeError(f"the two trainings found termination codes {first.term_code} and {final.term_code}")
        if final.flags["term_timeout"] or final.flags["boost_timeout"]:
            raise RuntimeError(f"the training timed out: {final.flags}")
        _say_training(final, trims=False)
        note(f"codes: termination {final.term_code} found by the logic (RTL in Icarus) on the {corner} replica "
             f"model from transistor runs; boost {final.boost_code} chosen by the model and written by the logic "
             f"(no corrector in this stage: the trainings ran on a corrector model of equal phases, trims not read)")
        seeds = tuple(job.result() for job in jobs)
    seed_codes(seeds)  # checks them
    for s in seeds:
        say(f"cmp_offset_mv_seed_{s.seed}", s.cmp_offset_v * 1e3)
        say(f"rcal_code_nearest_seed_{s.seed}", s.code_nearest)
        say(f"logic_flag_term_timeout_seed_{s.seed}", s.term_timeout)
        say(f"code_term_seed_{s.seed}", s.term_code)
    note(f"calibration seeds {', '.join(str(s.seed) for s in seeds)} (every transistor of cmp and "
         f"rcal_rep drawn by the mismatch rule, 15 mV a 3-fin unit; transistors): termination codes {', '.join(str(s.term_code) for s in seeds)} found by "
         f"the logic (RTL in Icarus) on each seed's replica table and comparator offset; nominal "
         f"{final.term_code}")
    return Codes(final.term_code, final.boost_code, None, seeds=seeds)


def find_codes(folder: Path, corner: str, full_corrector: bool = True, runs=None) -> Codes:
    """The corrector and lane stages' code finding (module docstring); returns the codes the logic
    left, with the corrector's blocks of no mismatch they came from.

    full_corrector: the corrector stage: the full nominal delay table (clock_path.phase_delays) and
    the nominal detector (pd_bench.detector), which the seeds' models are made on; runs (a
    ui_bench.Runs) takes those two jobs and starts its seeds' pad runs (T0 of each sign, the
    termination code, boost code 0: the training's configuration) once the termination code and the
    two jobs are there, beside the climb. Else (the lane stage): the logic bench's short delay run
    (one clock-path run at codes 0, 16 and 31, straight between them), the detector with its
    comparator, and one nominal pad run at T0 of +4 ps, the termination code and boost code 0, beside
    the climb likewise: the model the lane's trims are trained on."""
    import concurrent.futures
    from concurrent.futures import ThreadPoolExecutor

    from benches.blocks import ui_bench
    from benches.logic import logic_bench
    from benches import model_bench

    # The corrector's blocks need no code: they start first (one ngspice each, in worker processes
    # forked before any thread starts), beside the calibration, the first training and the short
    # boost runs (threads in this process).
    own = None
    if full_corrector and runs is not None:
        submit = runs.submit
    else:
        from bandboost import slots

        own = concurrent.futures.ProcessPoolExecutor(max_workers=slots.pool_size(2))  # forked workers
        submit = lambda kind, key, fn, *args: own.submit(fn, *args)  # noqa: E731
    try:
        if full_corrector:
            where = str(runs.folder) if runs is not None else str(folder / "corrector")
            jd = submit("table", None, ui_bench.job_table, where, corner)
            jp = submit("detector", None, ui_bench.job_detector, where, corner)
        else:
            jd = own.submit(logic_bench.short_delays, folder / "corrector" / "delays", corner)
            jp = own.submit(ui_bench.job_detector, str(folder / "corrector"), corner)
        started = time.monotonic()
        replica, vos = _calibration_nominal(folder, corner)
        first = logic_bench.train(folder / "logic_first", corner, replica, vos, 0, _blocks_corrector(corner))
        note(f"logic, first training (RTL in Icarus on the {corner} replica model): termination code "
             f"{first.term_code}")
        signs = ui_bench.QUADRATURE_PS if full_corrector else (QUADRATURE_PS,)

        def start_pads():
            # the starting trims of each sign: the logic's rule on the nominal model (no transistor
            # run), once the nominal table and detector are there; the pad runs at them, the
            # termination code and boost code 0 (the training's: the sequencer applies the boost code
            # after the trims), beside the climb, which they do not need
            t, d = (jd.result()[0] if full_corrector else jd.result()), jp.result()[0]
            starts_ = ui_bench.start_trims(t, d, corner, signs)
            at = time.monotonic() - started
            if full_corrector:
                if runs is not None:
                    runs.pads(first.term_code, starts_)
                return t, d, starts_, at, None
            setup = ui_bench.UiSetup(first.term_code, ui_bench.PAD_BOOST_CODE, starts_[QUADRATURE_PS], QUADRATURE_PS,
                                     None, **ui_bench.window_times(corner, ui_bench.PAD_BOOST_CODE))
            jpad = own.submit(ui_bench.job_deck, str(folder / "corrector" / "pad"), corner, setup,
                              "bandboost-tx pad run, no mismatch, starting trims, boost code 0 (the lane's "
                              "corrector model)")
            return t, d, starts_, at, jpad

        with ThreadPoolExecutor(1) as waiter:
            jstarts = waiter.submit(start_pads)
            choice = model_bench.climb_choice(folder / "drv", corner, first.term_code, short=True)
            climbed_s = time.monotonic() - started
            table, detector, starts, ready_s, jpad = jstarts.result()
        t0_text = "; ".join(f"{q:+g} ps: {'/'.join(map(str, t))}" for q, t in starts.items())
        if full_corrector and runs is not None:
            note(f"starting trims T0 (trim0/90/180/270; the logic's rule on the nominal delay table and detector "
                 f"with the logic bench's nominal pad edges): {t0_text}; the seeds' pad runs start at them, "
                 f"termination code {first.term_code} and boost code {ui_bench.PAD_BOOST_CODE} (the training's), "
                 f"{ready_s:.0f} s after the code finding's start, when the nominal table and detector were there "
                 f"(the climb, which they do not wait for, done at {climbed_s:.0f} s)")
        if not full_corrector:
            pad, pad_wall, _ = jpad.result()
            note(f"starting trims T0 (the logic's rule on the short delay run and the detector with the logic "
                 f"bench's nominal pad edges): {t0_text}; the nominal pad run at them, termination code "
                 f"{first.term_code} and boost code {ui_bench.PAD_BOOST_CODE} (the training's), started "
                 f"{ready_s:.0f} s after the code finding's start, beside the climb (done at {climbed_s:.0f} s), "
                 f"and took {pad_wall:.0f} s")
    finally:
        if own is not None:
            own.shutdown(wait=True, cancel_futures=True)
    nominal = (table, detector)
    if full_corrector:
        # the corrector stage: its trims are each seed's (ui_bench); the training below runs on the
        # filler, as the blocks stage's, for the codes alone
        corrector = _blocks_corrector(corner)
        note(f"corrector stage at {corner}: the nominal delay table and detector are the seeds' base; the "
             f"logic's last training runs on a corrector model of equal phases, its trims not read")
    else:
        t0 = starts[QUADRATURE_PS]
        what = (f"the short delay run at codes 0, 16, 31, the detector with its comparator, and the nominal pad "
                f"run at starting trims {'/'.join(map(str, t0))}, termination code {first.term_code}, boost code "
                f"{ui_bench.PAD_BOOST_CODE} (the training's)")
        corrector = ui_bench.pad_model(pad.reading, table, detector, detector.cmp_offset_v, corner, None,
                                       QUADRATURE_PS, ref_trims=t0,
                                       source=f"transistors at {corner}, no mismatch ({what})")
        r = pad.reading
        note(f"corrector model at {corner} ({what}; ck90 and ck270 {QUADRATURE_PS:g} ps late at the bench): "
             f"pad rises {'/'.join(f'{x:.2f}' for x in r.rise_ps)} ps, falls "
             f"{'/'.join(f'{x:.2f}' for x in r.fall_ps)} ps, amp {r.amp_v * 1e3:.1f} mV, offset "
             f"{r.dc_v * 1e3:.2f} mV; sense gain {detector.sense_gain:.4g}, comparator offset "
             f"{detector.cmp_offset_v * 1e3:.3g} mV, tau {detector.tau_ns:.3g} ns; widths at the starting trims "
             f"{'/'.join(f'{x:.2f}' for x in r.widths_1010_ps)} ps on 1010")
        for phase, trim in zip((0, 90, 180, 270), t0):
            say(f"corrector_start_trim{phase}", trim)
    say("model_code_boost_lean", choice.code)
    for c in sorted(choice.widths_ui):
        say(f"model_lean_width_ui_code_{c}", choice.widths_ui[c])
        say(f"model_lean_open_code_{c}", int(choice.open_codes[c]))
    say("model_lean_dj_ps", choice.assumptions.dj_s * 1e12)
    for line in model_bench.choice_notes(choice):
        note(line)
    note(f"model_code_boost_lean: the model's choice by its climb over the codes (bandboost.model.climb, from "
         f"codes {', '.join(map(str, model.CLIMB_START))}) on the short boost runs (step responses only) and "
         f"drv_cap; codes evaluated: {', '.join(map(str, sorted(choice.widths_ui)))}")
    final = logic_bench.train(folder / "logic", corner, replica, vos, choice.code, corrector)
    if final.term_code != first.term_code:
        raise RuntimeError(f"the two trainings found termination codes {first.term_code} and {final.term_code}")
    _say_training(final, trims=not full_corrector)
    trims = ("" if full_corrector else
             f"; delay trims found by the logic on the corrector's model from transistor runs (the nominal pad "
             f"run, no mismatch, {QUADRATURE_PS:+g} ps of quadrature error)")
    note(f"codes: termination {final.term_code} found by the logic (RTL in Icarus) on the {corner} model "
         f"from transistor runs; boost {final.boost_code} chosen by the model and written by the logic{trims}")
    return Codes(final.term_code, final.boost_code, None if full_corrector else tuple(final.trims), nominal,
                 corrector=None if full_corrector else corrector)


def run_blocks(folder: Path, corner: str) -> Codes:
    """The blocks stage (module docstring); returns the codes the logic left."""
    from concurrent.futures import ThreadPoolExecutor

    from benches.blocks import drv_bench

    codes = find_codes_blocks(folder, corner)
    # 5. the driver's judged block figures at those codes (transistors; the boost runs are step 3's),
    # and beside them drv_zout at the seeds' other codes; zout_ohm holds the nominal code's four
    # values, then each seed's four
    with ThreadPoolExecutor(1) as pool:
        job = pool.submit(_seed_zout_tables, folder / "drv_seeds", corner, codes)
        dfigs = drv_bench.blocks_figures(folder / "drv", corner, codes.term_code, codes.boost_code)
        tables = job.result()
    judged, info = zout_judged(codes.term_code, dfigs["zout_ohm"], seed_codes(codes.seeds), tables)
    dfigs["zout_ohm"] = judged
    dfigs |= info
    for name, value in dfigs.items():
        say(name, value)
    note(f"zout_ohm: {len(judged)} values, the nominal calibration's code {codes.term_code} then seeds "
         f"{', '.join(str(s.seed) for s in codes.seeds)} at codes {', '.join(str(s.term_code) for s in codes.seeds)} "
         f"(boost code {codes.boost_code}; drv_zout run at {len(tables)} more code(s): "
         f"{', '.join(map(str, sorted(tables))) or 'none'}); min {min(judged):.3f}, max {max(judged):.3f} ohm")
    # 6. the driver's margins, information: headroom over the boost runs of step 3, the booster's rest
    # current and the DC swing with the reference 5 % low (one operating-point run)
    for name, value in drv_bench.margin_figures(folder / "drv", corner, codes.term_code, codes.boost_code).items():
        say(name, value)
    return codes


def run_corrector(folder: Path, corner: str) -> Codes:
    """The corrector stage (module docstring): the codes, then the UI spread over the seeds."""
    from benches.blocks import ui_bench

    # The corrector's pool first (its workers forked before any thread of this process starts): the
    # seeds' comparator offsets start at once, the nominal blocks with the code finding, the seeds'
    # pad runs as soon as the termination code is known.
    runs = ui_bench.Runs(folder / "ui", corner)
    try:
        codes = find_codes(folder, corner, runs=runs)
    except BaseException:
        runs.stop()
        raise
    start = time.monotonic()
    ufigs = ui_bench.ui_spread_figures(folder / "ui", corner, codes.term_code, codes.boost_code,
                                       nominal=codes.nominal, runs=runs)
    row = ufigs["ui_spread_ps"] if "ui_spread_ps" in ufigs else ufigs["ui_spread_stand_in_ps"]
    note(f"ui_spread_ps: bandboost_tx (transistors) on the trims T1 the logic (RTL in Icarus) found on each "
         f"mismatch seed's corrector model and the lane's codes (termination {codes.term_code}, boost "
         f"{codes.boost_code}), seeds 1 to 5, each at +4 then -4 ps of quadrature error, read on 1010; a seed's "
         f"model of {ui_bench.PAD_QUADRATURE_PS:+g} ps is its one pad run at that sign's starting trims T0 (the "
         f"logic's rule on the nominal model), the termination code and boost code {ui_bench.PAD_BOOST_CODE} (the "
         f"training's; each boundary as a rise and as a fall), the nominal delay table and detector and its "
         f"comparator's offset, and its model of the other sign that model moved to the other sign's T0 by the "
         f"nominal delay table and the bench error (ui_bench.other_sign_model); only where the boost code is "
         f"{ui_bench.PAD_BOOST_CODE}, the sign {ui_bench.PAD_QUADRATURE_PS:+g} ps and T1 = T0 is the pad run the judged deck "
         f"({ufigs['ui_pads_reused']:.0f} of {len(row)}); "
         f"beside each value, the judged deck's "
         f"corrected_position_error of each UI (its mean over 1010 and 0101 less 40 ps: what the trims move) and "
         f"its uncorrected_distortion (half the difference: the driver's pulse-width distortion, which no trim "
         f"moves); {time.monotonic() - start:.0f} s of wall time after the code finding")
    for name, value in ufigs.items():
        say(name, value)
    for line in ui_bench.trims_notes(ufigs):
        note(line)
    note("mode_ui_spread_ps: the 12.5 Gb/s half-rate mode's two UI widths, each seed and sign in ui_spread_ps's "
         "order, from the same judged deck (no deck of its own; ui_bench.mode_widths): in the mode only the rises "
         "of ck0 and ck180 (trim0, trim180) make data edges, and its 10 pattern (1100 in the quarter-rate slots) "
         "is high from boundary 0's crossing as a rise (the deck's 1010) to boundary 2's as a fall (its 0101), "
         "its 0 the rest of the 160 ps period; the trims are the logic's training in the mode (RTL in Icarus, "
         "V0 alone) on the seed's same model, and where its trim0 or trim180 is not T1's the edge is moved by "
         "the nominal delay table (mode_ui_seedS_<sign>_ck0_shift_ps, _ck180_shift_ps); not a deck in the mode: "
         "each edge after a 40 ps bit rather than an 80 ps one, trim90 and trim270 at T1, the 25 Gb/s boost code, "
         "the blocks the mode powers down powered")
    # information: the chosen code's statistical eye with this run's worst seed's UI spread after
    # correction as the deterministic jitter (the choice above, and the blocks stage's judged eye,
    # assume the corner's stated figure, bandboost.model.STATED_DJ_S)
    from benches import model_bench

    worst = ufigs.get("ui_spread_worst_ps", ufigs.get("ui_spread_stand_in_worst_ps"))
    mfigs = model_bench.measured_dj_figures(
        folder / "drv", corner, codes.term_code, codes.boost_code, worst,
        f"the worst seed's UI spread after correction measured in this run at {corner}, transistors")
    note(f"model statistical eye at boost code {codes.boost_code} with this run's worst seed's UI spread after "
         f"correction ({worst:.4g} ps) as its deterministic jitter, in place of the stated "
         f"{model.STATED_DJ_S[corner] * 1e12:.4g} ps ({model.STATED_DJ_RUN}); information, not judged")
    for name, value in mfigs.items():
        say(name, value)
    return codes


def _four(figs: dict, stem: str) -> str:
    return "/".join(f"{figs[stem + str(q)]:.2f}" for q in range(4))


def lane_widths(codes: Codes) -> model.LaneWidths:
    """The lane's UI widths for the model (bandboost.model (7d)): the corrector's model of the lane
    stage's nominal pad run (ui_bench.pad_model about T0) at the trims the logic found, each
    boundary at the mean of its crossing as a rise and as a fall (ui_bench.position_widths_ps); sent
    bit s sits in UI slot s mod 4 (the first PRBS7 bit is d0 of a word, d0 leaves first and
    ser16to4 and mux4 send d4m+k in slot k; pad_slot_check tests it on the run)."""
    from benches.blocks import ui_bench

    if codes.corrector is None or codes.trims is None:
        raise ValueError("the lane's UI widths need the lane stage's corrector model and trims")
    widths = ui_bench.position_widths_ps(codes.corrector, codes.trims)
    source = (f"the corrector's model at trims {'/'.join(map(str, codes.trims))} ({codes.corrector.source}), "
              f"each boundary at the mean of its rise and fall")
    return model.LaneWidths(tuple(w * 1e-12 for w in widths), source, first_slot=0)


def run_lane(folder: Path, corner: str, codes: Codes) -> tuple[link.LaneResult, dict[str, float]]:
    """The lane stage's last step: the whole lane deck on the codes (benches/lane_deck.py run_lane),
    and the model's comparison on the same bits, with the lane's history (zeros, then PRBS7 from
    its first sent bit: the sent index of the first counted bit from the run) and UI widths
    (lane_widths), each edge in its set (bandboost.model (7c)); the slots' phase checked on the
    run's pads (model_bench.pad_slot_check). The driver's inputs at the lane's code are kept in the
    lane's folder (model_inputs_lane.npz) for benches/model_bench.py --lane-raw."""
    from benches import model_bench
    from bandboost import rawfile

    result, counted, notes = lane_deck.run_lane(folder / "lane", corner, codes.term_code, codes.boost_code,
                                                codes.trims, QUADRATURE_PS)
    note(notes)
    widths = lane_widths(codes)
    raw = rawfile.read(folder / "lane" / "lane.raw")
    t = raw.time
    far = (raw.vec("v(fe_p)") - raw.vec("v(fe_n)")).real
    first = model_bench.lane_first_index(t, far, result)
    pattern = prbs.prbs7(lane_deck.PRBS7_BITS)  # the RTL's, as lane_deck.sent_pattern checks
    inputs = model_bench.driver_inputs(folder / "drv", corner, codes.term_code, True, (codes.boost_code,))
    model.save_inputs(folder / "lane" / "model_inputs_lane.npz", inputs.responses, inputs.impedances,
                      corner=corner, source=inputs.source)
    fe = model.far_end(inputs.responses[codes.boost_code], model.impedance_for(inputs.impedances, codes.boost_code))
    pad = (raw.vec("v(pad_p)") - raw.vec("v(pad_n)")).real
    check = model_bench.pad_slot_check(t, pad, result, first, widths, fe.t_ref_s)
    comparison = model_bench.lane_comparison(folder / "drv", corner, codes.term_code, codes.boost_code,
                                             counted, result.eye_height_v, short=True,
                                             sent=(pattern, first, widths))
    for q, w in enumerate(widths.widths_s):
        say(f"model_lane_ui_width_ps_q{q}", w * 1e12)
    say("model_lane_first_index", first)
    for name, value in check.items():
        say(name, value)
    note(f"model_eye_height_mv: the lane's history (zeros, then PRBS7; the first counted bit is sent bit {first}) "
         f"and UI widths {'/'.join(f'{w * 1e12:.2f}' for w in widths.widths_s)} ps ({widths.source}); each rise "
         f"and fall after a transition takes the after-edge step, after a UI with none the after-run step "
         f"(bandboost.model (7c), both from the short boost runs); the slots' offsets at the pads: "
         f"{_four(check, 'model_lane_pad_slot_err_ps_q')} ps measured against {_four(check, 'model_lane_slot_offset_ps_q')} "
         f"ps from the widths")
    return result, comparison


# ---------------------------------------------------------------- the 12.5 Gb/s half-rate mode's lane

HALF_CORNERS = ("tt",)  # the mode's transistor lane runs at tt alone (its rows are judged there)


@dataclass(frozen=True)
class HalfCodes:
    """The mode's codes: the termination as the lane stage found it, the model's mode boost code, the
    trims the logic's mode training left on the lane's corrector model."""

    term_code: int
    boost_code: int
    trims: tuple[int, int, int, int]
    flags: dict
    cycles: int


@dataclass
class HalfLane:
    """The mode's part of the lane stage, for main to print: figures in print order and notes."""

    figures: dict
    notes: list
    cpu_s: dict  # the mode's own CPU (s) by part, for the stage's cost note


def half_codes(folder: Path, corner: str, codes: Codes, boost_code: int) -> HalfCodes:
    """The logic's training in the mode (benches.logic.logic_bench.train(..., half=True): the
    termination step, then visit V0 alone, then BOOST) on the lane stage's corrector model (the
    nominal pad run, codes.corrector), with the model's mode boost code written into BOOST. The
    termination is the one the lane stage found (codes.term_code, written with TERM's override bit:
    the mode does not change the replica or its comparator, so the training's termination step would
    find it again); the trims are the mode's, as the sequencer leaves them."""
    from benches.logic import logic_bench

    if codes.corrector is None:
        raise ValueError("the mode's training needs the lane stage's corrector model")
    trained = logic_bench.train(folder / "logic_half", corner, None, 0.0, boost_code, codes.corrector,
                                term_override=codes.term_code, half=True)
    if trained.term_code != codes.term_code:
        raise RuntimeError(f"the mode's training left termination code {trained.term_code}, not the "
                           f"written {codes.term_code}")
    if trained.boost_code != boost_code:
        raise RuntimeError(f"the mode's training left boost code {trained.boost_code}, not the model's {boost_code}")
    timeouts = {name: flag for name, flag in trained.flags.items() if flag}
    if timeouts:
        raise RuntimeError(f"the mode's training timed out: {timeouts}")
    return HalfCodes(trained.term_code, trained.boost_code, tuple(trained.trims), dict(trained.flags), trained.cycles)


MODE_MODEL_CORNERS = ("tt", "ss")  # the mode's model climb (its row reads ss; tt's code feeds the mode's lane)


def _boost_run_cpu_s(drv: Path, codes, half: int = 1) -> float:
    """The CPU (s) of the short boost runs at `codes` in the run folder's drv/boost_short_half_K (the pin
    half high; drv/boost_short_K where half is 0), each run's own log line (bandboost.spice); a run
    without its log or line raises."""
    from benches.blocks import drv_bench

    return sum(lane_deck.deck_cpu_s(Path(drv) / drv_bench.boost_folder_name(c, True, half) / "drv_boost.log")
               for c in codes)


def half_boost_choice(folder: Path, corner: str, codes: Codes):
    """The model's mode boost code at the lane's termination code: its climb in the mode
    (benches/model_bench.py mode_climb_choice, from bandboost.model.MODE_CLIMB_START) on the short
    boost runs with the pin half high (drv/boost_short_half_K; every code it asks for runs for the mode).
    Returns (the code, figures, notes, the CPU of those boost runs)."""
    from benches import model_bench

    drv = folder / "drv"
    choice = model_bench.mode_climb_choice(drv, corner, codes.term_code, short=True)
    ran = sorted(choice.widths_ui)
    figs = {"mode_stat_eye_height_mv": choice.heights_v[choice.code] * 1e3,
            "mode_stat_eye_width_ui": choice.widths_ui[choice.code]}
    for c in ran:
        figs[f"mode_stat_eye_height_mv_code_{c}"] = choice.heights_v[c] * 1e3
    figs["mode_model_code_boost_lean"] = choice.code
    for c in ran:
        figs[f"mode_lean_width_ui_code_{c}"] = choice.widths_ui[c]
        figs[f"mode_lean_open_code_{c}"] = int(choice.open_codes[c])
    notes = [f"mode_stat_eye_height_mv, mode_stat_eye_width_ui, mode_model_code_boost_lean: the model's choice in "
             f"the mode (80 ps bits, bandboost.model (10)) by its climb from codes "
             f"{', '.join(map(str, model.MODE_CLIMB_START))} at termination code {codes.term_code} on the short boost "
             f"runs with the pin half high (drv/boost_short_half_K, transistors: the mode's own driver); codes "
             f"evaluated and run for the mode: {', '.join(map(str, ran))}; mode_stat_eye_height_mv_code_K: "
             f"information"]
    notes += model_bench.mode_notes(choice)[:1]
    return choice.code, figs, notes, _boost_run_cpu_s(drv, ran)


def mode_model(folder: Path, corner: str, codes: Codes) -> HalfLane:
    """The mode's model alone (the lane stage at ss): half_boost_choice, and mode_code_boost (the
    climb's code; at tt the logic writes it and half_lane prints the logic's)."""
    boost, figs, notes, cpu = half_boost_choice(folder, corner, codes)
    return HalfLane(figs | {"mode_code_boost": boost}, notes, {"boost runs": cpu})


def half_widths(codes: Codes, trims) -> model.ModeWidths:
    """The mode's two UI widths for the model (bandboost.model (10c)): the corrector's model of the lane
    stage's nominal pad run (ui_bench.pad_model about T0) at the mode's trims, each boundary at the mean
    of its rise and fall (ui_bench.position_widths_ps), slots 0 + 1 and 2 + 3; the first sent bit is d0
    of a word, in slot 0."""
    from benches.blocks import ui_bench

    if codes.corrector is None:
        raise ValueError("the mode's UI widths need the lane stage's corrector model")
    widths = ui_bench.position_widths_ps(codes.corrector, tuple(trims))
    source = (f"the corrector's model at the mode's trims {'/'.join(map(str, trims))} ({codes.corrector.source}), "
              f"each boundary at the mean of its rise and fall")
    return model.ModeWidths.from_lane(model.LaneWidths(tuple(w * 1e-12 for w in widths), source, first_slot=0))


def half_comparison(folder: Path, corner: str, codes: Codes, half: HalfCodes, result: link.LaneResult, counted):
    """The model's comparison in the mode (benches/model_bench.py mode_lane_comparison): its eye on the
    mode's counted bits with the lane's history (zeros, then PRBS7 at 80 ps; the sent index of the
    first counted bit from the mode's run, lane_deck.prbs_bits_before at HALF_UI_S) and the mode's two
    UI widths (half_widths), on the short boost run at the mode's code. Returns (figures, notes)."""
    from benches import model_bench
    from bandboost import rawfile

    raw = rawfile.read(folder / "lane_half" / "lane.raw")
    far = (raw.vec("v(fe_p)") - raw.vec("v(fe_n)")).real
    first = lane_deck.prbs_bits_before(result.lag_bits, result.t_counted_s, lane_deck.first_departure(raw.time, far),
                                       lane_deck.HALF_UI_S)
    widths = half_widths(codes, half.trims)
    pattern = prbs.prbs7(lane_deck.PRBS7_BITS)  # the RTL's at the mode's rate, as lane_deck.sent_pattern checks
    comparison = model_bench.mode_lane_comparison(folder / "drv", corner, half.term_code, half.boost_code, counted,
                                                  result.eye_height_v, short=True, sent=(pattern, first, widths))
    figs = {f"mode_model_lane_ui_width_ps_u{k}": w * 1e12 for k, w in enumerate(widths.widths_s)}
    figs["mode_model_lane_first_index"] = first
    figs |= comparison
    notes = [f"mode_model_eye_height_mv: the model in the mode (80 ps bits, every edge in the after-run set, "
             f"bandboost.model (10), on the short boost run at code {half.boost_code} with the pin half high, the "
             f"pre-driver's mode cut on as in the mode's deck) on the mode's counted bits, with the lane's history (zeros, then PRBS7; the "
             f"first counted bit is sent bit {first}) and the mode's UI widths "
             f"{'/'.join(f'{w * 1e12:.2f}' for w in widths.widths_s)} ps ({widths.source}); mode_eye_height_mv: the "
             f"transistor lane in the mode; both at the 0 V threshold"]
    return figs, notes


def half_lane(folder: Path, corner: str, codes: Codes) -> HalfLane:
    """The mode's part of the lane stage at the corner, after the 25 Gb/s codes (beside the 25 Gb/s
    deck, in its own thread; it prints nothing, main prints what it returns):
      1. the model's mode boost code (half_boost_choice) at the lane's termination code;
      2. the mode's trims by the logic's mode training on the lane's corrector model (half_codes);
      3. the mode's lane deck (benches/lane_deck.py run_lane(..., half=True): the RTL's PRBS7 at
         12.5 Gb/s, 254 bits counted at the far end at 80 ps UIs), in folder/lane_half;
      4. the model's comparison on the mode's counted bits (half_comparison).
    Its CPU by part: the deck's own log, the boost runs the mode alone asked for (their logs), the
    training's Icarus (the process's reaped children over it)."""
    figs: dict[str, float] = {}
    notes: list[str] = []
    cpu: dict[str, float] = {}
    start = time.monotonic()
    boost, choice_figs, choice_notes, boost_cpu = half_boost_choice(folder, corner, codes)
    figs |= choice_figs
    notes += choice_notes
    cpu["boost runs"] = boost_cpu
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    half = half_codes(folder, corner, codes, boost)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["training"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, flag in half.flags.items():
        figs[f"mode_logic_flag_{name}"] = flag
    figs["mode_logic_cycles"] = half.cycles
    figs["mode_code_term"] = half.term_code
    figs["mode_code_boost"] = half.boost_code
    for phase, trim in zip((0, 90, 180, 270), half.trims):
        figs[f"mode_code_trim{phase}"] = trim
    notes.append(f"mode codes: termination {half.term_code} (the lane stage's, written with TERM's override), boost "
                 f"{half.boost_code} chosen by the model at 6.25 GHz and written by the logic, delay trims "
                 f"{'/'.join(map(str, half.trims))} left by the logic's mode training (visit V0 alone) on the corrector's "
                 f"model of the lane stage's nominal pad run; {time.monotonic() - start:.0f} s after the 25 Gb/s codes")
    result, counted, deck_note = lane_deck.run_lane(folder / "lane_half", corner, half.term_code, half.boost_code,
                                                    half.trims, QUADRATURE_PS, half=True)
    cpu["deck"] = lane_deck.deck_cpu_s(folder / "lane_half" / "lane.log")
    notes.append(deck_note)
    figs["mode_errors"] = result.errors
    figs["mode_bits"] = result.bits
    figs["mode_eye_height_mv"] = result.eye_height_v * 1e3
    figs["mode_eye_width_ui"] = result.eye_width_ui
    figs["mode_energy_pj"] = result.energy_j_per_bit * 1e12
    figs["mode_prbs_shift_bits"] = result.lag_bits
    cfigs, cnotes = half_comparison(folder, corner, codes, half, result, counted)
    figs |= cfigs
    notes += cnotes
    return HalfLane(figs, notes, cpu)


def cost_line(start: float) -> str:
    """The bench's cost: its own wall time, and the user and system CPU of this process and of every
    child it has reaped (ngspice, vvp, worker processes)."""
    cpu = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        r = resource.getrusage(who)
        cpu += r.ru_utime + r.ru_stime
    return f"# cost: wall_s={time.monotonic() - start:.1f} cpu_s={cpu:.1f}"


def main(argv: list[str] | None = None) -> int:
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("stage", choices=["blocks", "corrector", "lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("--out is needed outside signoff")
    if not os.environ.get("SIGNOFF_HEADER") and not args.corner:
        parser.error("--corner is needed outside signoff")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    corner = args.corner or os.environ["SIGNOFF_CORNER"]
    try:
        if args.stage == "blocks":
            run_blocks(folder, corner)
        elif args.stage == "corrector":
            run_corrector(folder, corner)
        else:
            codes = find_codes(folder, corner, full_corrector=False)
            half = None
            if corner in MODE_MODEL_CORNERS:
                # the mode's model climb (and at tt its codes, deck and comparison) in a thread beside
                # the 25 Gb/s deck (one simulator slot each); it prints nothing until both are done
                from concurrent.futures import ThreadPoolExecutor

                pool = ThreadPoolExecutor(1)
                half = pool.submit(half_lane if corner in HALF_CORNERS else mode_model, folder, corner, codes)
                pool.shutdown(wait=False)
            result, comparison = run_lane(folder, corner, codes)
            say("errors", result.errors)
            say("bits", result.bits)
            say("eye_height_mv", result.eye_height_v * 1e3)
            say("eye_width_ui", result.eye_width_ui)
            say("energy_pj", result.energy_j_per_bit * 1e12)
            # where in the 127-bit PRBS7 period the first checked UI falls (found on the alignment bits)
            say("prbs_shift_bits", result.lag_bits)
            note("model_eye_height_mv: the model (bandboost.model) on the lane's counted bits at the lane's "
                 "codes; eye_height_mv: the transistor lane; both at the 0 V threshold")
            say("model_eye_height_mv", comparison["model_eye_height_mv"])
            say("model_error_pct", comparison["model_error_pct"])
            if half is not None:
                mode = half.result()
                for line in mode.notes:
                    note(line)
                for name, value in mode.figures.items():
                    say(name, value)
                note("the mode's own CPU (s): " + ", ".join(f"{k} {v:.1f}" for k, v in mode.cpu_s.items())
                     + f", {sum(mode.cpu_s.values()):.1f} in all")
    finally:
        print(cost_line(start), flush=True)
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches import lane as _package_module

    sys.exit(_package_module.main())
