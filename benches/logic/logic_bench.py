"""The logic bench of bandboost-tx: the training RTL (rtl/) in Icarus, its loops closed around models.

    python3 benches/logic/logic_bench.py bench [--out DIR]    the bench (signoff's logic row, CI)
    python3 benches/logic/logic_bench.py slips [--out DIR]    the slip table (make logic-slips, outside CI)

Each case is one Icarus simulation of benches/logic/tb.sv and the RTL, with a parameter file
(case_params.svh) and, for the PRBS cases, the reference words (expected.hex) written into the
case's run folder (build_cases lists them: training at each corner's model with +4 and -4 ps of
quadrature error; at ss a planted comparator offset of each sign, a planted pulse-width distortion,
and trim270 or trim90 overridden; the reference below and above the trim range, the two comparators
stuck, electrical idle and a reset mid-training at each corner's model too; at tt the comparators
stuck the other way, the boost code never written (with a boost limit of its own), the comparators'
timing and BOOST.valid over retrainings; V2 timing out with trim270 free (ss); a tie broken down, one
up and one mixed, and two planted half-code faults that must be caught; the word streams and the
registers; and the 12.5 Gb/s half-rate mode's cases, mode_case: training in the mode at each
corner's model (V0 alone), the mode's time-outs of the termination, trim180's visit and the boost
step, idle and a reset under the mode's training at tt, a change of mode each way (mode_change_tt:
25 Gb/s, the mode by a CTRL write alone, back with a write of the other mode under the training,
a write with idle 1, a write just after a start, each against the rule of bbtx_regs), and the
mode's loopback pattern, PRBS7, PRBS31 and data words). The bench prints, as `name = number`:
  failures             failed checks over every case but the planted ones, plus one for each planted
                       case not caught (the tb's CHECK lines that read FAIL, and the bench's own)
  mode_failures        of them, those of the half-rate mode's cases (they count in failures too)
  cases, mode_cases    cases run to their end, and of them the mode's
  failing_cases        cases (not planted) with a failed check
  caught_<case>, planted_cases, planted_caught   each planted case (must_fail: a comparator wrong at
                       the half-code readings alone, a detector whose ripple at the strobe decides
                       them): 1 when every check it names failed
  timeout_<case>       1 for each time-out case (every training whose expected flags hold one: the
                       references outside the trim range, the stuck comparators, the boost code
                       never written) that ended in exactly its flags with no failed check, else 0
  timeout_cases, timeout_cases_ok  their count, and how many ended so
  timeout_flagged      1 when every time-out case ended so (and one ran at least), else 0: the row
                       logic_timeout's figure, whose least value is 1, so that one broken case
                       fails the row
  unknown_after_reset  output bits X or Z while rst_ni is held low and after its release, every case
  term_off_zout_best_max  the largest |trained termination code - the termination's own best code
                       (term_bench.code_nearest)| over the cases that calibrate it, and
  term_within_one_of_zout_best  1 when that is at most one code (figures only: the check is exact
                       against the replica's prediction)
and per-case figures as case_<case>_<figure>, and the models' as model_<corner>_<figure>; its last
line is the cost line (# cost: wall_s=... cpu_s=..., the process and every child it reaped).

The slip table is not the bench's: the slips subcommand (`make logic-slips`, outside CI, into
build/run/logic_slips) makes the same models, plants every slip of SLIPS in turn in a scratch copy of
the RTL and runs on each the cases that train (run_slips); it prints the table as `logic: slip |...|`
lines (a markdown table) and slip_<slip>_failures, _failing_cases, _timeout_cases_ok,
_planted_caught, _caught, slips and slips_caught, and exits 1 when a slip is not caught. In CI the
slips are gated by tests/test_logic.py (test_the_slips_are_caught), which applies every slip of SLIPS
on the stand-in cases that catch it, one or two Icarus cases a slip.

The models and where their numbers come from (each run recomputes them; nothing is carried over):
  term        Zout of one side (term and pad_esd) by code, term_bench.zout at tt, ss and ff
              (transistors, schematic); its nearest code to 50 ohm (term_bench.code_nearest) is a
              printed figure only.
  replica     vrep and vhalf by code, rcal_bench.replica_table at the corner with the bench
              reference resistor (transistors, schematic), 50 ohm, and 25 and 100 ohm for the cases
              whose reference lies outside the trim range (at each corner); the comparator is the
              tb's model with the input-referred offset of the cmp block with no mismatch, measured at the corner
              (rcal_bench.cmp_offset_nominal, transistors). A training must end exactly on the code
              they predict (predicted_term_code: the lowest code whose vrep - vhalf exceeds the
              offset). The mismatch seeds' spread is the blocks stage's figure, not this bench's.
  corrector   bandboost.corrector.Corrector at tt, ss and ff with no mismatch (corrector_model),
              from the bench's own short runs (transistors, schematic), not the lane's full tables:
              each phase's RISE delay from its bench source to its spine at codes 0, 16 and 31 in
              the lane's clock path and loads (short_delays: one short clock_path run through its
              ClockSetup, 1.46 ns), the model's table straight between them; and the UI detector's
              figures, pd_bench.detector (pd_sense's gain, offset and time constant, phase_det's
              comparator offset). The pads' edges are nominal: boundary k rises at 40 k ps + the
              bench clocks' error + the delay at trim 16 + PAD_LATENCY_PS and falls at the same time
              (no distortion unless a case plants one), the pads swing +-PAD_AMP_V. The bench's
              clocks carry +4 ps of quadrature error (ck90 and ck270 late; -4 ps in one case a
              corner), as in the specification's UI-spread row. The tb reads the training patterns
              the RTL sends on d_o and gives pe from the model's reading with its first-order
              settling; every training's trims, flags, decisions, half-code readings and turn codes
              must be exactly those of the emulation of the sequencer's rule on the same model
              (emulate_trims, expected_trims). The emulation reads a half-code reading as the mean of
              the two codes' readings (Corrector.detector_v: what pd_sense's RC sections average);
              the tb's detector node is pd_sense's two-section ladder (detector_ladder) on the
              trims as they dither, and at each half-code strobe it checks the ripple against the
              mean's distance from the comparator's offset (pe_half_decided: the case fails where
              the ripple reaches it; its figures pe_half_ripple_max_uv, pe_half_margin_min_uv and
              pe_half_margin_over_ripple_min). The tb also checks the boost step's wait (limit + 1
              word cycles at its time-out, boost_wait). The training writes the SETTLE register's detector field from the
              time constant (pd_settle_cycles) and the TIMEOUT register's limits (the stuck cases
              their own), and the tb checks that each timed-out search took exactly its limit's
              decisions. This model is for the logic's loops; the trims' accuracy is judged at the
              pad by the UI spread (the corrector bench).
Its cost is the block runs: at each of the three corners term and rcal (with the two references
outside the trim range), the short delay run and the detector, nine jobs in at most two processes
(one ngspice each; fewer on one CPU); then the cases, CASE_WORKERS Icarus runs at a time (no more
than the CPUs), a few CPU-s in all. The bench prints the block runs' wall time and its own as
`logic:` lines.
Under `signoff run` this is a no_corners bench: the block simulations of every corner write their
own corner header from the limits file (SIGNOFF_HEADER and SIGNOFF_NETLIST, which name one corner,
are set aside while they run), and each case line says which corner's model it used.
"""
from __future__ import annotations

import argparse
import contextlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import prbs, slots  # noqa: E402
from bandboost.corrector import Corrector, inverse  # noqa: E402

RTL = ROOT / "rtl"
TB = HERE / "tb.sv"
CORNERS = ("tt", "ss", "ff")
PERIOD_PS = 160.0           # the 6.25 GHz clock phases
MID_CODE = 16
RREF_OHM = 50.0
RREF_BELOW_OHM = 25.0       # below the trim range (the replica's lowest resistance is above it)
RREF_ABOVE_OHM = 100.0      # above the trim range (code 0's resistance is below it)
PRBS_WORDS = 1100           # 32-bit words checked bit for bit for each PRBS
PATTERN_WORDS = 200
ORDER_WORDS = 1000
PATTERN = 0x9D2C5A01        # the loopback pattern of its case (bits 15:0 are not zero)
# The half-rate mode's word cases: PRBS7 repeats in 127 words of 16 bits (its period past a word
# boundary at every offset), PRBS31 is checked over as many; the pattern's two halves alternate
HALF_PRBS_WORDS = 300
HALF_PATTERN_WORDS = 64
HALF_ORDER_WORDS = 300
SIM_TIMEOUT_S = 600         # a guard only: each simulation stops itself by its cycle count
START_S = time.monotonic()  # the process's start, for its wall time


# ---------------------------------------------------------------- the corrector's model

QUADRATURE_ERROR_PS = 4.0   # the specification's UI-spread row: +-4 ps on the bench clocks
# The pads' half swing where no levels are given (the stand-ins, the filler): the specification's
# least DC swing (300 mVppd into 100 ohm) halved, no offset. The bench's own models take the pads'
# settled levels in the training state from pd_bench.pad_levels (transistors). The trims depend on
# the swing only through the offsets' size in ps, which the middle of a pattern and its inverse
# cancels (a test: expected_trims does not move with it).
PAD_AMP_V = 0.15
# One fixed latency from each phase's spine to the pads (mux4, pre-driver, driver), the same for
# every boundary: it shifts the four boundaries alike and moves no trim (a test holds this).
PAD_LATENCY_PS = 20.0
PAD_REF_TRIMS = (MID_CODE,) * 4


def bench_error_ps(quadrature_ps: float) -> tuple[float, float, float, float]:
    """The bench's timing error of each phase: "+4 ps" is ck90 and ck270 4 ps late against ck0 and
    ck180 at the bench sources, "-4 ps" 4 ps early."""
    q = float(quadrature_ps)
    return (0.0, q, 0.0, q)


def pad_swing(levels) -> tuple[float, float]:
    """(amp_v, dc_v) from the pads' settled levels in the training state (pd_bench.PadLevels): the
    differential at data 1 is p_one - n_one, at data 0 p_zero - n_zero; amp_v is half their
    difference (half the settled swing), dc_v their mean (the pads' imbalance)."""
    one = float(levels.p_one_v) - float(levels.n_one_v)
    zero = float(levels.p_zero_v) - float(levels.n_zero_v)
    if not (one > 0 > zero):
        raise ValueError(f"the pads' levels do not follow the data: {one:+.4g} V at 1, {zero:+.4g} V at 0")
    return (one - zero) / 2.0, (one + zero) / 2.0


def corrector_model(delays, detector, quadrature_ps: float, source: str = "", cmp_offset_v: float | None = None,
                    pwd_ps: float = 0.0, dc_v: float | None = None, levels=None) -> Corrector:
    """The bench's bandboost.corrector.Corrector from a rise-delay table (ShortDelays or
    clock_path.PhaseDelays: its rise_ps[phase][code]) and the detector's figures (pd_bench.Detector:
    sense_gain, sense_offset_v, cmp_offset_v, tau_ns) at one corner, and the bench clocks' quadrature
    error (ps). The pad edges are nominal: boundary k rises at
        40 k + bench_error_ps[k] + rise_ps[k][16] + PAD_LATENCY_PS        (ps, at trims 16)
    and falls at the same time plus pwd_ps (0: no pulse-width distortion; a case plants one). The
    pads swing by their settled levels (pad_swing of pd_bench.PadLevels) where levels are given,
    else +-PAD_AMP_V about 0; dc_v, where given, replaces their offset. cmp_offset_v replaces the
    detector's comparator offset (a case plants one)."""
    if delays.corner != detector.corner:
        raise ValueError(f"delays at {delays.corner}, detector at {detector.corner}: one corner")
    for name in ("sense_gain", "sense_offset_v", "cmp_offset_v", "tau_ns"):
        if not hasattr(detector, name):
            raise ValueError(f"the detector gives no {name} (pd_bench.Detector)")
    err = bench_error_ps(quadrature_ps)
    table = tuple(tuple(float(x) for x in row) for row in delays.rise_ps)
    if len(table) != 4 or any(len(row) != 32 for row in table):
        raise ValueError("the delay table: 4 phases of 32 codes")
    rise = tuple(40.0 * k + err[k] + table[k][MID_CODE] + PAD_LATENCY_PS for k in range(4))
    fall = tuple(r + float(pwd_ps) for r in rise)
    vos = float(detector.cmp_offset_v if cmp_offset_v is None else cmp_offset_v)
    amp, dc = pad_swing(levels) if levels is not None else (PAD_AMP_V, 0.0)
    if dc_v is not None:
        dc = float(dc_v)
    return Corrector(corner=delays.corner, seed=getattr(delays, "seed", None), quadrature_ps=float(quadrature_ps),
                     delay_ps=table, ref_trims=PAD_REF_TRIMS, pad_rise_ps=rise, pad_fall_ps=fall,
                     amp_v=amp, dc_v=dc, sense_gain=float(detector.sense_gain),
                     sense_offset_v=float(detector.sense_offset_v), cmp_offset_v=vos,
                     tau_ns=float(detector.tau_ns), source=source)


FILLER_CMP_OFFSET_V = 0.37e-3   # not a multiple of the filler's 0.52 mV a code: no reading ties


def filler_corrector() -> Corrector:
    """A corrector for the cases whose trims are not read (the word-stream and register cases, and
    the lane's blocks stage): equal phases, 0.5 ps a code, the bench's pads, a sense gain of 0.55
    and a comparator offset of FILLER_CMP_OFFSET_V (so that no reading sits exactly on it). Its
    numbers are no figure of the design and are never printed."""
    row = tuple(10.0 + 0.5 * c for c in range(32))
    rise = tuple(40.0 * k + row[MID_CODE] + PAD_LATENCY_PS for k in range(4))
    return Corrector(corner="none", seed=None, quadrature_ps=0.0, delay_ps=(row,) * 4, ref_trims=PAD_REF_TRIMS,
                     pad_rise_ps=rise, pad_fall_ps=rise, amp_v=PAD_AMP_V, dc_v=0.0, sense_gain=0.55,
                     sense_offset_v=0.0, cmp_offset_v=FILLER_CMP_OFFSET_V, tau_ns=2.0, source="filler")


# ---------------------------------------------------------------- the sequencer's rule (emulation)

# The trim step's visits (rtl/bbtx_seq.sv): the pattern (UI 0 first; its inverse follows) and the
# trim it moves (its lead); V2 moves trim270 with trim90 when trim270 is trained.
VISIT_PATTERNS = ((1, 1, 0, 0), (0, 1, 1, 0), (1, 0, 1, 0))
VISIT_LEAD = (2, 3, 1)
TRIM_LIMIT = 48             # TIMEOUT.trim's reset value: decisions of one search
TERM_LIMIT = 48             # TIMEOUT.term's reset value
BOOST_LIMIT = 4096          # TIMEOUT.boost's reset value (word cycles)
TRIM_ROUNDS = 1             # SETTLE.rounds' reset value (rtl/bbtx_pkg.sv TrimRoundsReset)


def _clamp(x: int) -> int:
    return 0 if x < 0 else 31 if x > 31 else int(x)


@dataclass
class Walk:
    """The emulation's result: the trims on the pins (phases 0, 90, 180, 270), the trims whose visit
    timed out (phase index k), the TURN registers' image (index 2v: visit v's pattern, 2v + 1 its
    inverse: the last turn code each search found, None before one), the visits that turned both
    times (TRAIN.turned), each search's (pattern, decisions, timed out), and each half-code reading's
    (visit, pattern, the leading trim's half code, upper: the decision said the crossing lies in the
    upper half of its code step)."""

    trims: tuple[int, int, int, int]
    timed_out: set = field(default_factory=set)
    turns: list = field(default_factory=lambda: [None] * 6)
    turned: set = field(default_factory=set)
    searches: list = field(default_factory=list)
    halves: list = field(default_factory=list)
    paired_halves: int = 0       # half-code readings with trim270 dithering with trim90 (V2's pair)

    @property
    def decisions(self) -> int:
        """Every pe decision of the trim step: the searches' and the half-code readings'."""
        return sum(n for _, n, _ in self.searches) + len(self.halves)

    @property
    def flags(self) -> int:
        """The trims' time-out flags as STATUS bits (FLAG_BITS)."""
        return sum(1 << FLAG_BITS[f"trim{90 * k}_timeout"] for k in self.timed_out)


def tie_code(u_pattern: int, u_inverse: int, upper_pattern: bool | None = None,
             upper_inverse: bool | None = None) -> int:
    """The visit's code from its two turn codes (rtl/bbtx_seq.sv, the rounding rule). With an odd sum
    it is (u_p + u_i) >> 1, exact. With an even sum, 2 m, the balance estimate is m - 1/2 and the two
    half-code readings decide: both upper (each crossing in the upper half of its step) m, both lower
    m - 1, mixed m (the balance then lies within 1/4 of m - 1/2: either code is within 3/4 of it)."""
    s = int(u_pattern) + int(u_inverse)
    if s % 2:
        return s >> 1
    if upper_pattern is None or upper_inverse is None:
        raise ValueError(f"turn codes {u_pattern} and {u_inverse} tie: the half-code readings decide")
    m = s >> 1
    return m - 1 if not upper_pattern and not upper_inverse else m


def emulate_trims(pe, trim_limit: int = TRIM_LIMIT, rounds: int = TRIM_ROUNDS, overrides=None,
                  half: bool = False) -> Walk:
    """The sequencer's trim step (rtl/bbtx_seq.sv, step 2), decision by decision, on pe(pattern,
    trims) -> 0 or 1 (the settled comparator on a 4-UI pattern, UI 0 first, at the pins' trims of
    phases 0, 90, 180, 270; a trim c + 1/2 is the half-code reading, the trim alternating between c
    and c + 1 word by word, which pe reads as the mean of the two codes' readings: Corrector.pe).
    overrides {phase index: code} are trims overridden in their registers (index 0 the reference):
    the pins hold them, and a visit whose trim is overridden is skipped.

    Each search walks one code at a time from the present code in the direction of its first
    decision ("late": pe = 1 on the pattern, 0 on its inverse, steps down) and stops when the
    decision changes, keeping the turn code u (the lowest code read "late": the code of the change
    when it came stepping up, the one above when stepping down); at a rail it stays; after
    trim_limit decisions with no change it times out. The inverse's search starts where the
    pattern's stopped. When u_p + u_i is odd the visit's code is (u_p + u_i) >> 1. When it is even,
    two half-code readings follow, the inverse at u_i - 1/2, then the pattern at u_p - 1/2 (each one
    decision; "late" there says the crossing lies in the lower half of its step), and tie_code
    chooses. V2 steps trim270 with trim90 (its pair, when trim270 is neither overridden nor timed
    out), stops at a rail when either reaches one, moves trim270 by what trim90 moves (limited to
    0..31) and dithers it with trim90, in step. A time-out puts the leading trim at 16 (and, in V2's
    pair, trim270 at its start code plus 16 less trim90's start code).

    half: the half-rate mode (CTRL.half): V0 alone, V1 and V2 skipped as an override skips them, so
    trim90 and trim270 stay at mid-code 16 (or their overrides)."""
    over = {int(k): int(c) for k, c in (overrides or {}).items()}
    if any(k not in (0, 1, 2, 3) or not 0 <= c <= 31 for k, c in over.items()):
        raise ValueError(f"overrides are {{phase index 0..3: 5-bit code}}, not {overrides!r}")
    seq = [MID_CODE] * 4          # the sequencer's own codes
    walk = Walk(trims=(0, 0, 0, 0))

    def pins(dither=()):
        return tuple(over.get(k, seq[k] + (0.5 if k in dither else 0)) for k in range(4))

    def active(v):
        return VISIT_LEAD[v] not in over and VISIT_LEAD[v] not in walk.timed_out and not (half and v != 0)

    def decide(pattern, inv, dither=()):
        decision = int(pe(pattern, pins(dither)))
        if decision not in (0, 1):
            raise ValueError(f"pe gave {decision!r}, not 0 or 1")
        return decision if not inv else 1 - decision      # late

    def move_to(lead, pair, code):
        if pair:
            seq[3] = _clamp(seq[3] + code - seq[lead])
        seq[lead] = code

    for _ in range(max(1, int(rounds))):
        for v in range(3):
            if not active(v):
                continue
            lead = VISIT_LEAD[v]
            pair = v == 2 and 3 not in over and 3 not in walk.timed_out
            lead0, part0 = seq[lead], seq[3]
            turns = []
            patterns = (VISIT_PATTERNS[v], inverse(VISIT_PATTERNS[v]))
            for inv in (0, 1):
                pattern = patterns[inv]
                first, up, tries, turn = True, False, 0, None
                while True:
                    late = decide(pattern, inv)
                    want_up = not late
                    tries += 1
                    cur = seq[lead]
                    if not first and want_up != up:
                        turn = cur if up else (cur + 1) & 31
                        break
                    if tries >= int(trim_limit):
                        break
                    rail = (cur == 31 or (pair and seq[3] == 31)) if want_up else (cur == 0 or (pair and seq[3] == 0))
                    move_to(lead, pair, cur if rail else cur + (1 if want_up else -1))
                    up, first = want_up, False
                walk.searches.append((pattern, tries, turn is None))
                if turn is None:
                    break
                turns.append(turn)
                walk.turns[2 * v + inv] = turn
            if len(turns) < 2:
                seq[lead] = MID_CODE
                if pair:
                    seq[3] = _clamp(part0 + MID_CODE - lead0)
                walk.timed_out.add(lead)
                continue
            upper = {}
            if (turns[0] + turns[1]) % 2 == 0:
                dither = (lead, 3) if pair else (lead,)
                for inv in (1, 0):
                    move_to(lead, pair, turns[inv] - 1)
                    upper[inv] = not decide(patterns[inv], inv, dither)
                    walk.halves.append((v, patterns[inv], turns[inv] - 0.5, upper[inv]))
                    walk.paired_halves += int(pair)
            move_to(lead, pair, tie_code(turns[0], turns[1], upper.get(0), upper.get(1)))
            walk.turned.add(v)
    walk.trims = pins()
    return walk


def model_pe(model: Corrector, stuck: int = -1):
    """pe(pattern, trims) of the model's settled detector, or a comparator stuck at 0 or 1."""
    if stuck in (0, 1):
        return lambda pattern, trims: int(stuck)
    return model.pe


def expected_trims(model: Corrector) -> tuple[int, int, int]:
    """The trims of phases 90, 180, 270 the sequencer's rule leaves on the model (emulate_trims at
    the registers' reset limits and passes, no override), phase 0 at mid-code 16. Raises ValueError
    where a visit times out on the model (no turn within the limit: the model needs a trim outside
    0..31 or its reading never changes)."""
    if not isinstance(model, Corrector):
        raise TypeError("the model is a bandboost.corrector.Corrector")
    walk = emulate_trims(model.pe)
    if walk.timed_out:
        raise ValueError(f"the sequencer times out on trims {sorted(90 * k for k in walk.timed_out)} of this model")
    return walk.trims[1], walk.trims[2], walk.trims[3]


def ui_spread_ps(model: Corrector, trims: tuple[int, int, int, int]) -> float:
    """max - min of the four UI widths (ps) at the pad on 1010 the model gives at the trims."""
    return model.spread_ps(trims)


# Settling of the detector before a strobe. The emulation decides on the settled reading, the tb on
# the node that approaches it: the two agree only when what is left of a step is smaller than the
# reading's distance from the comparator's offset (the tb's check pe_strobes_settled counts every
# strobe where they differ). The largest step is below the sense gain times the pads' full swing,
# 2 PAD_AMP_V (a pattern change, or the first pattern after the termination step's words), some
# 0.2 V; 20 time constants leave 2e-9 of it, 0.4 nV, against a reading that moves by about 0.5 mV a
# code (1.03 mV a ps of high time at a sense gain of 0.55). The pattern reaches the pads
# PD_PIPE_CYCLES after the sequencer changes it (word source, 32:16 stage, serialiser), which the
# count adds.
PD_SETTLE_TAUS = 20.0
PD_PIPE_CYCLES = 4
WORD_CYCLE_NS = 1.28


# pd_sense's network (circuits/pd_sense.sp, one side): R1 from the pad to x, R2 and C1 from x to
# ground, R3 from x to out, C2 from out to ground. Every R scales with res_scale and every C with
# cap_scale, so the network's shape (its poles' ratio, 2.66) is the same at every corner and only its
# time scale moves. The tb's detector node is this ladder, its time scale set by the measured
# settling (pd_bench.detector's tau_ns: the single pole of equal time to 0.1 %, so the ladder's step
# reaches 0.1 % at tau_ns ln 1000, as the transistor run's does). The ripple a half-code reading
# leaves at a strobe is the ladder's: its two sections pass 1.2 / 0.6 / 2.6 % of the half difference
# of the two codes' readings at tt / ss / ff (the ladder at each corner's scales, word-by-word dither,
# sampled at the word edges: a computation on the network's values, not a simulation); a single
# lag of tau_ns would pass 14 / 11 / 19 %, which the network's second section does not leave.
PD_LADDER_R1, PD_LADDER_R2, PD_LADDER_C1, PD_LADDER_R3, PD_LADDER_C2 = 19e3, 21e3, 250e-15, 40e3, 60e-15
CKW_CYCLE_NS = 0.64         # the tb's detector step (one ckw cycle)


def _ladder_continuous() -> tuple[np.ndarray, np.ndarray]:
    """(A, B) in 1/ns of pd_sense's ladder, states (x, out), its DC gain from the pad to out 1."""
    r1, r2, c1, r3, c2 = PD_LADDER_R1, PD_LADDER_R2, PD_LADDER_C1, PD_LADDER_R3, PD_LADDER_C2
    a = np.array([[-(1 / r1 + 1 / r2 + 1 / r3) / c1, 1 / (r3 * c1)], [1 / (r3 * c2), -1 / (r3 * c2)]]) * 1e-9
    b = np.array([1 / (r1 * c1), 0.0]) * 1e-9 * (r1 + r2) / r2
    return a, b


def _step_error(a: np.ndarray, b: np.ndarray, t_ns: np.ndarray) -> np.ndarray:
    """|1 - out(t)| of the ladder's unit step from rest, at the times t_ns."""
    lam, vec = np.linalg.eig(a)
    lam, vec = lam.real, vec.real
    x_inf = -np.linalg.solve(a, b)
    c = np.linalg.solve(vec, -x_inf)               # x(t) = x_inf + vec diag(exp(lam t)) c
    x = x_inf[:, None] + vec @ (c[:, None] * np.exp(np.outer(lam, t_ns)))
    return np.abs(1.0 - x[1])


def detector_ladder(tau_ns: float, dt_ns: float = CKW_CYCLE_NS):
    """(F, G): the ladder's exact step over dt_ns with its input held, x' = F x + G u (2 x 2 and 2),
    its time scale set so that its step reaches 0.1 % at tau_ns ln 1000 (pd_bench.detector's tau)."""
    if not (math.isfinite(tau_ns) and tau_ns > 0):
        raise ValueError(f"the detector's tau must be positive, not {tau_ns!r}")
    a, b = _ladder_continuous()
    t = np.linspace(0.0, 60.0, 600001)
    err = _step_error(a, b, t)
    t_unit = t[np.nonzero(err > 1e-3)[0][-1] + 1]
    scale = tau_ns * math.log(1000.0) / t_unit
    a, b = a / scale, b / scale
    lam, vec = np.linalg.eig(a)
    lam, vec = lam.real, vec.real
    f = vec @ np.diag(np.exp(lam * dt_ns)) @ np.linalg.inv(vec)
    g = np.linalg.solve(a, (f - np.eye(2)) @ b)
    return f, g


def pd_settle_cycles(model: Corrector) -> int:
    """The SETTLE register's pd field the training writes: word cycles from a trim or pattern change
    to a strobe, PD_SETTLE_TAUS of the detector's time constant plus the pipeline, at least 8."""
    n = max(8, math.ceil(PD_SETTLE_TAUS * model.tau_ns / WORD_CYCLE_NS) + 1 + PD_PIPE_CYCLES)
    if n > 255:
        raise ValueError(f"the detector's tau of {model.tau_ns:g} ns needs {n} word cycles to settle; "
                         f"the register holds 255")
    return n


# The boost codes software writes (the model's choice stands in as a fixed code per case).
BOOST_CODE = {"tt": 4, "ss": 6, "ff": 3}
REP_TAU_NS = 2.0            # assumption: the replica node's settling time constant (ns)

KIND = {"train": 1, "idle": 2, "pattern": 3, "prbs7": 4, "prbs31": 5, "order": 6, "reset_mid": 7, "regs": 8,
        "retrain": 9, "detector": 10, "mode_change": 11}
# BOOST.valid written before start (0), when the sequencer waits in its boost step (1), never (2)
BOOST_BEFORE, BOOST_WHEN_ASKED, BOOST_NEVER = 0, 1, 2
FLAG_BITS = {"term_timeout": 0, "trim90_timeout": 1, "trim180_timeout": 2, "trim270_timeout": 3, "boost_timeout": 4}


class BenchError(RuntimeError):
    """A simulation that did not run, or output that is not the bench's."""


# ---------------------------------------------------------------- the simulator's output

_CHECK = re.compile(r"^CHECK (?P<name>[a-z0-9_]+) (?P<verdict>PASS|FAIL)(?: (?P<detail>.*))?$")
_FIGURE = re.compile(r"^FIGURE (?P<name>[a-z0-9_]+) (?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
_INFO = re.compile(r"^INFO .*$")
_SUMMARY = re.compile(r"^SUMMARY checks (?P<checks>\d+) failures (?P<failures>\d+) unknown (?P<unknown>\d+)$")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")


@dataclass
class SimResult:
    """One case's simulation, as its output says."""

    checks: list[tuple[str, bool, str]] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)
    failures: int = 0
    unknown: int = 0

    def failed(self) -> list[str]:
        return [name for name, ok, _ in self.checks if not ok]


def parse_output(text: str) -> SimResult:
    """The tb's output: CHECK, FIGURE and INFO lines, then one SUMMARY, then Icarus's $finish line.

    Anything else, a repeated figure, a missing or repeated SUMMARY, a line after it, or counts in
    SUMMARY that disagree with the CHECK lines raise BenchError: garbled output never passes.
    """
    result = SimResult()
    summary = None
    finished = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line:
            continue
        if finished:
            raise BenchError(f"line {number} after the end of the simulation: {line!r}")
        if summary is not None:
            if _FINISH.match(line):
                finished = True
                continue
            raise BenchError(f"line {number} after SUMMARY: {line!r}")
        if m := _CHECK.match(line):
            result.checks.append((m["name"], m["verdict"] == "PASS", (m["detail"] or "").strip()))
        elif m := _FIGURE.match(line):
            if m["name"] in result.figures:
                raise BenchError(f"line {number}: figure {m['name']} printed twice")
            value = float(m["value"])
            if not math.isfinite(value):
                raise BenchError(f"line {number}: figure {m['name']} is not finite")
            result.figures[m["name"]] = value
        elif _INFO.match(line):
            pass
        elif m := _SUMMARY.match(line):
            summary = m
        else:
            raise BenchError(f"line {number} is not the bench's: {line!r}")
    if summary is None:
        raise BenchError("no SUMMARY line: the simulation did not reach its end")
    if not finished:
        raise BenchError("no $finish line after SUMMARY")
    n_checks, n_failures = int(summary["checks"]), int(summary["failures"])
    if n_checks != len(result.checks):
        raise BenchError(f"SUMMARY counts {n_checks} checks, the output holds {len(result.checks)}")
    if n_failures != len(result.failed()):
        raise BenchError(f"SUMMARY counts {n_failures} failures, the output holds {len(result.failed())}")
    if n_checks == 0:
        raise BenchError("no check ran")
    result.failures = n_failures
    result.unknown = int(summary["unknown"])
    return result


@contextlib.contextmanager
def own_corner_headers():
    """Set signoff's one-corner header and netlist aside, so that each block run writes its own
    corner's header from the limits file (as spice.prepare does outside signoff)."""
    saved = {k: os.environ.pop(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if k in os.environ}
    try:
        yield
    finally:
        os.environ.update(saved)


def _sv_real(x: float) -> str:
    if not math.isfinite(x):
        raise ValueError(f"a model value is not finite: {x!r}")
    return f"{x:.9e}"


def _table_function(name: str, values: list[float]) -> str:
    if len(values) != 32:
        raise ValueError(f"{name}: a table of 32 codes, not {len(values)}")
    lines = [f"  function automatic real {name}(input integer code);", "    case (code)"]
    lines += [f"      {c}: return {_sv_real(v)};" for c, v in enumerate(values)]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    return "\n".join(lines)


@dataclass
class Case:
    """One simulation of the bench: its kind, the corner whose model it uses, and its parameters."""

    name: str
    kind: str
    corner: str = "tt"
    vrep_v: list[float] = field(default_factory=lambda: [0.0] * 32)
    vhalf_v: list[float] = field(default_factory=lambda: [0.0] * 32)
    cal_offset_v: float = 0.0
    cal_stuck: int = -1
    corrector: Corrector = field(default_factory=filler_corrector)
    pd_stuck: int = -1
    term_override: int = -1      # >= 0: written into TERM with its override bit before start
    trim_overrides: dict = field(default_factory=dict)  # {phase index 0..3: code} into TRIMk before start
    term_limit: int = TERM_LIMIT   # written into TIMEOUT before start
    trim_limit: int = TRIM_LIMIT
    boost_limit: int = BOOST_LIMIT
    rounds: int = TRIM_ROUNDS      # written into SETTLE before start
    boost_code: int = 0
    boost_write: int = BOOST_BEFORE
    check_codes: bool = True
    exp_term: int = MID_CODE
    zout_best: int = -1          # the termination's own best code (term_bench.code_nearest), a figure
    exp_trims: tuple[int, int, int] = (MID_CODE, MID_CODE, MID_CODE)
    exp_flags: int = 0
    exp_pe_strobes: int = 0      # decisions of the trim step (the emulation's walk)
    exp_turns: tuple = (-1,) * 6     # visit v's pattern and inverse turn codes at 2v, 2v + 1
    exp_turned: int = 0          # bit v: visit v turned both times
    n_words: int = 0
    pattern: int = 0x9D2C5A01    # the loopback pattern register's value (pattern and detector cases)
    reset_at_cycles: int = 200
    cmp_timing: int = 0          # 1: the comparators resolve within a ckw period of the sampling edges
    expected_words: list[int] = field(default_factory=list)
    exp_half_strobes: int = 0    # half-code readings of the trim step (the emulation's walk)
    exp_half_pairs: int = 0      # of them, V2's with trim270 dithering with trim90
    node_tau_ns: float = 0.0     # > 0: a planted detector, one first-order lag of this tau, not the ladder
    half_wrong: int = 0          # 1: a planted comparator that decides the wrong way at half codes
    must_fail: tuple = ()        # a planted case: the checks that must fail (the case is then caught)
    about: str = ""
    half: int = 0                # 1: the case runs in the half-rate mode (CTRL.half)
    # the other mode's training on the same model (the change-of-mode case): EXP_M_* (expect_trims)
    exp_other: dict = field(default_factory=dict)


def expect_trims(case: Case) -> Case:
    """Fill the case's trim expectations from the emulation of the sequencer's rule (emulate_trims)
    on its model (or its stuck comparator), limits, passes and overrides: the trims on the pins, the
    trims' time-out flags (added to exp_flags), the trim step's decisions and the turn codes."""
    walk = emulate_trims(model_pe(case.corrector, case.pd_stuck), case.trim_limit, case.rounds,
                         case.trim_overrides, half=bool(case.half))
    case.exp_trims = (walk.trims[1], walk.trims[2], walk.trims[3])
    trim_bits = sum(1 << FLAG_BITS[f"trim{p}_timeout"] for p in (90, 180, 270))
    case.exp_flags = (case.exp_flags & ~trim_bits) | walk.flags
    case.exp_pe_strobes = walk.decisions
    case.exp_half_strobes = len(walk.halves)
    case.exp_half_pairs = walk.paired_halves
    case.exp_turns = tuple(-1 if t is None else t for t in walk.turns)
    case.exp_turned = sum(1 << v for v in walk.turned)
    # the other mode's training on the same model, limits, passes and overrides (EXP_M_*)
    other = emulate_trims(model_pe(case.corrector, case.pd_stuck), case.trim_limit, case.rounds,
                          case.trim_overrides, half=not case.half)
    case.exp_other = {"trims": (other.trims[1], other.trims[2], other.trims[3]),
                      "flags": (case.exp_flags & ~trim_bits) | other.flags, "pe_strobes": other.decisions,
                      "half_strobes": len(other.halves), "half_pairs": other.paired_halves,
                      "turns": tuple(-1 if t is None else t for t in other.turns),
                      "turned": sum(1 << v for v in other.turned)}
    return case


def params_text(case: Case) -> str:
    """case_params.svh for one case (a generated file in the case's run folder)."""
    if case.kind not in KIND:
        raise ValueError(f"unknown case kind {case.kind!r}")
    c = case.corrector
    if not isinstance(c, Corrector):
        raise TypeError(f"{case.name}: the corrector is a bandboost.corrector.Corrector")
    over = {int(k): int(v) for k, v in case.trim_overrides.items()}
    if any(k not in (0, 1, 2, 3) or not 0 <= v <= 31 for k, v in over.items()):
        raise ValueError(f"{case.name}: trim overrides {case.trim_overrides!r}")
    for name, value, top in (("term_limit", case.term_limit, 255), ("trim_limit", case.trim_limit, 255),
                             ("boost_limit", case.boost_limit, 65535), ("rounds", case.rounds, 15)):
        if not 0 <= int(value) <= top:
            raise ValueError(f"{case.name}: {name} {value} does not fit its field")
    lines = [
        f"// generated by benches/logic/logic_bench.py for case {case.name}; not committed",
        f"localparam integer CASE_KIND = {KIND[case.kind]};",
        f"localparam integer CHECK_CODES = {int(case.check_codes)};",
        _table_function("vrep_v", case.vrep_v),
        _table_function("vhalf_v", case.vhalf_v),
        f"localparam real VHALF_V = {_sv_real(case.vhalf_v[MID_CODE])};",
        f"localparam real CAL_OFFSET_V = {_sv_real(case.cal_offset_v)};",
        f"localparam integer CAL_STUCK = {case.cal_stuck};",
        f"localparam real REP_TAU_NS = {_sv_real(REP_TAU_NS)};",
    ]
    lines.append(f"// corrector model: {c.source or 'no source given'}, corner {c.corner}, seed {c.seed}")
    lines += [_table_function(f"dly{k}_ps", list(c.delay_ps[k])) for k in range(4)]
    lines += [f"localparam real DLY_REF{k}_PS = {_sv_real(c.delay_ps[k][c.ref_trims[k]])};" for k in range(4)]
    lines += [f"localparam real PAD_RISE{k}_PS = {_sv_real(c.pad_rise_ps[k])};" for k in range(4)]
    lines += [f"localparam real PAD_FALL{k}_PS = {_sv_real(c.pad_fall_ps[k])};" for k in range(4)]
    lines += [
        f"localparam real AMP_V = {_sv_real(c.amp_v)};",
        f"localparam real DC_V = {_sv_real(c.dc_v)};",
        f"localparam real SENSE_GAIN = {_sv_real(c.sense_gain)};",
        f"localparam real SENSE_OFFSET_V = {_sv_real(c.sense_offset_v)};",
        f"localparam real PD_CMP_OFFSET_V = {_sv_real(c.cmp_offset_v)};",
        f"localparam integer PD_STUCK = {case.pd_stuck};",
        f"localparam integer CMP_TIMING = {int(case.cmp_timing)};",
        f"localparam real PD_TAU_NS = {_sv_real(c.tau_ns)};",
        f"localparam integer PD_LADDER = {int(not case.node_tau_ns > 0)};",
        f"localparam real PD_NODE_TAU_NS = {_sv_real(case.node_tau_ns if case.node_tau_ns > 0 else c.tau_ns)};",
        f"localparam integer PD_HALF_WRONG = {int(case.half_wrong)};",
    ]
    f, g = detector_ladder(c.tau_ns)
    lines += [f"localparam real PD_F{i + 1}{j + 1} = {_sv_real(float(f[i, j]))};" for i in range(2) for j in range(2)]
    lines += [f"localparam real PD_G{i + 1} = {_sv_real(float(g[i]))};" for i in range(2)]
    lines += [
        f"localparam integer PD_SETTLE_CYCLES = {pd_settle_cycles(c)};",
        f"localparam integer TERM_OVERRIDE = {int(case.term_override)};",
    ]
    lines += [f"localparam integer TRIM{90 * k}_OVERRIDE = {over.get(k, -1)};" for k in range(4)]
    lines += [
        f"localparam integer TERM_LIMIT = {int(case.term_limit)};",
        f"localparam integer TRIM_LIMIT = {int(case.trim_limit)};",
        f"localparam integer BOOST_LIMIT = {int(case.boost_limit)};",
        f"localparam integer TRIM_ROUNDS = {int(case.rounds)};",
        f"localparam integer BOOST_CODE = {int(case.boost_code)};",
        f"localparam integer BOOST_WRITE = {int(case.boost_write)};",
        f"localparam integer EXP_TERM = {int(case.exp_term)};",
        f"localparam integer EXP_TRIM90 = {int(case.exp_trims[0])};",
        f"localparam integer EXP_TRIM180 = {int(case.exp_trims[1])};",
        f"localparam integer EXP_TRIM270 = {int(case.exp_trims[2])};",
        f"localparam integer EXP_BOOST = {int(case.boost_code)};",
        f"localparam integer EXP_FLAGS = {int(case.exp_flags)};",
        f"localparam integer EXP_PE_STROBES = {int(case.exp_pe_strobes)};",
        f"localparam integer EXP_HALF_STROBES = {int(case.exp_half_strobes)};",
        f"localparam integer EXP_HALF_PAIRS = {int(case.exp_half_pairs)};",
    ]
    lines += [f"localparam integer EXP_TURN{i} = {int(t)};" for i, t in enumerate(case.exp_turns)]
    lines.append(f"localparam integer HALF = {int(bool(case.half))};")
    o = case.exp_other or {"trims": case.exp_trims, "flags": case.exp_flags, "pe_strobes": case.exp_pe_strobes,
                           "half_strobes": case.exp_half_strobes, "half_pairs": case.exp_half_pairs,
                           "turns": case.exp_turns, "turned": case.exp_turned}
    lines += [
        f"localparam integer EXP_M_TRIM90 = {int(o['trims'][0])};",
        f"localparam integer EXP_M_TRIM180 = {int(o['trims'][1])};",
        f"localparam integer EXP_M_TRIM270 = {int(o['trims'][2])};",
        f"localparam integer EXP_M_FLAGS = {int(o['flags'])};",
        f"localparam integer EXP_M_PE_STROBES = {int(o['pe_strobes'])};",
        f"localparam integer EXP_M_HALF_STROBES = {int(o['half_strobes'])};",
        f"localparam integer EXP_M_HALF_PAIRS = {int(o['half_pairs'])};",
        f"localparam integer EXP_M_TURNED = {int(o['turned'])};",
    ]
    lines += [f"localparam integer EXP_M_TURN{i} = {int(x)};" for i, x in enumerate(o["turns"])]
    lines += [
        f"localparam integer EXP_TURNED = {int(case.exp_turned)};",
        f"localparam integer N_WORDS = {int(case.n_words)};",
        f"localparam [31:0] PATTERN = 32'h{int(case.pattern) & 0xFFFFFFFF:08X};",
        f"localparam integer RESET_AT_CYCLES = {int(case.reset_at_cycles)};",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- running Icarus

def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def rtl_files() -> list[Path]:
    """The RTL, the package first (Icarus needs it before its users)."""
    files = sorted(RTL.glob("*.sv"))
    pkgs = [f for f in files if f.stem.endswith("_pkg")]
    if not files or not pkgs:
        raise BenchError(f"no RTL or no package in {RTL}")
    return pkgs + [f for f in files if f not in pkgs]


def simulate(case: Case, folder: Path) -> SimResult:
    """Write the case's files into folder, compile tb.sv and the RTL with Icarus, run, parse."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case_params.svh").write_text(params_text(case))
    if case.kind in ("prbs7", "prbs31"):
        if len(case.expected_words) < case.n_words:
            raise ValueError(f"{case.name}: {len(case.expected_words)} reference words for {case.n_words}")
        (folder / "expected.hex").write_text(
            f"// generated by benches/logic/logic_bench.py from bandboost.prbs ({case.kind}); not committed\n"
            + "".join(f"{w:08X}\n" for w in case.expected_words[: case.n_words]))
    vvp_file = folder / "tb.vvp"
    compile_cmd = [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
                   "-I", str(folder), "-s", "tb", "-o", str(vvp_file)]
    compile_cmd += [str(f) for f in rtl_files()] + [str(TB)]
    proc = subprocess.run(compile_cmd, cwd=folder, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    (folder / "compile.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"{case.name}: iverilog failed; see {folder / 'compile.log'}")
    try:
        proc = subprocess.run([_tool("vvp"), "-n", str(vvp_file)], cwd=folder, capture_output=True,
                              text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{case.name}: vvp ran past {SIM_TIMEOUT_S} s") from error
    (folder / "sim.log").write_text(proc.stdout + ("\n* stderr:\n" + proc.stderr if proc.stderr else ""))
    if proc.returncode != 0:
        raise BenchError(f"{case.name}: vvp exited {proc.returncode}; see {folder / 'sim.log'}")
    if proc.stderr.strip():
        raise BenchError(f"{case.name}: vvp wrote to stderr; see {folder / 'sim.log'}")
    try:
        return parse_output(proc.stdout)
    except BenchError as error:
        raise BenchError(f"{case.name}: {error}; see {folder / 'sim.log'}") from error


# ---------------------------------------------------------------- train(), for the lane

@dataclass(frozen=True)
class TrainResult:
    """What the sequencer found on a corner's model: the lane uses term_code and boost_code."""

    term_code: int
    boost_code: int
    trims: tuple[int, int, int, int]  # phases 0, 90, 180, 270
    flags: dict[str, int]              # term_timeout, trim90_timeout, ..., boost_timeout
    cycles: int                        # word cycles of the training, start to done


def _train_result(figs: dict[str, float]) -> TrainResult:
    names = ["term_code", "boost_code", "trim0", "trim90", "trim180", "trim270", "flags", "cycles"]
    missing = [n for n in names if n not in figs]
    if missing:
        raise BenchError(f"the training printed no {', '.join(missing)}")
    flags = int(figs["flags"])
    return TrainResult(term_code=int(figs["term_code"]), boost_code=int(figs["boost_code"]),
                       trims=(int(figs["trim0"]), int(figs["trim90"]), int(figs["trim180"]), int(figs["trim270"])),
                       flags={name: (flags >> bit) & 1 for name, bit in FLAG_BITS.items()},
                       cycles=int(figs["cycles"]))


def _halves(replica) -> list[float]:
    vhalf = list(getattr(replica, "vhalf_code_v", []) or [])
    return vhalf if len(vhalf) == 32 else [float(replica.vhalf_v)] * 32


def train(folder: Path, corner: str, replica, cmp_offset_v: float, boost_code: int,
          model: Corrector, term_override: int | None = None,
          trim0_override: int | None = None, half: bool = False) -> TrainResult:
    """The real RTL in Icarus on the corner's model: the replica table (rcal_bench.ReplicaTable),
    the calibration comparator's input-referred offset (V), the boost code the model chose
    (written into BOOST before start), and the corrector (bandboost.corrector.Corrector: the tb
    reads the training patterns the RTL sends and gives pe from the model's settled reading with
    its first-order settling, tau_ns). Returns the codes the sequencer left (the trims on the pins)
    and its flags. With term_override, the bench writes that code into TERM with its override bit
    before start: the termination step is skipped (no replica is needed, replica may be None) and
    only the trims and the boost code are trained. With trim0_override, the bench writes that code
    into TRIM0 with its override bit before start: the reference edge stays at it.

    With half=True the training runs in the 12.5 Gb/s half-rate mode: the bench's start writes CTRL
    with half 1 (a change of mode from the reset's 25 Gb/s, which starts the training and clears
    BOOST.valid: bbtx_regs), the trim step is V0 alone (trim90 and trim270 stay at 16, or trim0's
    override), and the bench writes the boost code (the model's choice for the mode) when the
    sequencer waits for it. The trims returned are the mode's codes.

    A simulation that fails, garbled output or a failed check of the bench's own (a strobe before
    its model settled or with no pattern on d_o, a training that never ends) raises BenchError;
    time-outs are results, in flags.
    """
    if not 0 <= int(boost_code) <= 7:
        raise ValueError(f"boost code {boost_code} is not 3 bits")
    if not math.isfinite(cmp_offset_v):
        raise ValueError("the comparator offset is not finite")
    if not isinstance(model, Corrector):
        raise TypeError("the corrector model is a bandboost.corrector.Corrector")
    if model.corner != corner:
        raise ValueError(f"a corrector model of {model.corner} for a training at {corner}")
    if term_override is None:
        vrep, vhalf, override = list(replica.vrep_v), _halves(replica), -1
    else:
        if not 0 <= int(term_override) <= 31:
            raise ValueError(f"termination code {term_override} is not 5 bits")
        vrep, vhalf, override = [0.0] * 32, [0.0] * 32, int(term_override)
    if trim0_override is not None and not 0 <= int(trim0_override) <= 31:
        raise ValueError(f"trim code {trim0_override} is not 5 bits")
    over = {} if trim0_override is None else {0: int(trim0_override)}
    if not isinstance(half, bool):
        raise TypeError(f"half is True or False, not {half!r}")
    case = Case(name=f"train_{corner}" + ("_half" if half else ""), kind="train", corner=corner, vrep_v=vrep,
                vhalf_v=vhalf, cal_offset_v=float(cmp_offset_v), corrector=model, term_override=override,
                trim_overrides=over, boost_code=int(boost_code),
                boost_write=BOOST_WHEN_ASKED if half else BOOST_BEFORE, check_codes=False, half=int(half))
    result = simulate(case, Path(folder) / ("logic_train_half" if half else "logic_train"))
    if result.failures:
        raise BenchError(f"train at {corner}: the bench's checks failed: {', '.join(result.failed())}")
    return _train_result(result.figures)


# ---------------------------------------------------------------- the bench

@dataclass
class CornerModel:
    corner: str
    zout_ohm: dict[int, float]
    term_best: int
    replica: object
    cal_offset_v: float  # the cmp block's input-referred offset with no mismatch (V), measured
    delays: object = None     # ShortDelays (or clock_path.PhaseDelays), no mismatch
    detector: object = None   # pd_bench.Detector, no mismatch
    outside: dict = field(default_factory=dict)  # "below", "above": replica tables (out_of_range_tables)
    levels: object = None     # pd_bench.PadLevels: the pads' settled levels in the training state

    def corrector(self, quadrature_ps: float = QUADRATURE_ERROR_PS, **kw) -> Corrector:
        """The bench's model (corrector_model) at this corner; kw plants a comparator offset
        (cmp_offset_v), a pulse-width distortion (pwd_ps) or the pads' offset (dc_v)."""
        return corrector_model(self.delays, self.detector, quadrature_ps,
                               source=f"the short clock-path run, pd_bench.detector and the pads' levels, "
                                      f"transistors at {self.corner}, no mismatch; nominal pad edges",
                               levels=self.levels, **kw)


def bench_detector(folder: Path, corner: str):
    """The bench's detector runs at the corner, no mismatch (transistors): the pads' levels in the
    training state (pd_bench.pad_levels) and, on them, pd_bench.detector: (Detector, PadLevels)."""
    from benches.blocks import pd_bench

    levels = pd_bench.pad_levels(Path(folder), corner)
    return pd_bench.detector(Path(folder), corner, levels=levels), levels


# the bench's block runs, at most two at once (one ngspice each), in forked worker processes: no more
# of them than the CPUs this process may use (slots.pool_size)
BLOCK_WORKERS = 2


# ---------------------------------------------------------------- the logic's own short block runs

# The delay's short run: the lane's clock path (clock_path.ClockSetup and its deck: bench clocks
# through 100 ohm, dcc, the spines with mux4 and ser16to4 on them), the four trims
# stepped together through DELAY_CODES, the first held DELAY_FIRST_PERIODS clock periods from the
# start (its clocks begin one period in; the bias lines and the spines settle meanwhile), each
# other one DELAY_HOLD_PERIODS; each phase's rise delay read, as clock_path.phase_delays reads its
# table, from the first source rise of the period that ends clock_path.WINDOW_LEAD_S before the
# code's hold does, and the first spine rise after it. The model's table at every other code is
# the straight line between the two measured codes either side (the dcc_dly's steps are about equal,
# its header's figures); the trims the training reaches lie within a few codes of 16.
DELAY_CODES = (0, 16, 31)
DELAY_FIRST_PERIODS = 5
DELAY_HOLD_PERIODS = 2
DELAY_STOP_MARGIN_S = 20e-12     # past the last hold: its last spine edges land inside it
# The step: at most 2 ps. Against 1 ps on this run at tt (transistors), every phase's delay at
# codes 0, 16 and 31 moved by +0.19 to +0.30 ps, alike on the four phases within 0.06 ps, and the step
# from code 0 to 31 by -0.5 %; the model reads the phases against each other and the steps.
DELAY_TSTEP_MAX_S = 2e-12


@dataclass(frozen=True)
class ShortDelays:
    """Each phase's rise delay (ps) at DELAY_CODES from the short clock-path run (no mismatch), and
    the model's table rise_ps[phase][code] (32 codes), straight between the measured codes."""

    corner: str
    seed: None
    codes: tuple[int, ...]
    measured_ps: tuple[tuple[float, ...], ...]   # [phase][index into codes]
    rise_ps: tuple[tuple[float, ...], ...]


def delay_schedule(codes=DELAY_CODES) -> tuple[tuple[tuple[float, tuple[int, int, int, int]], ...], list[float]]:
    """The trims' schedule ((t_s, (c, c, c, c)), ...) of the short delay run and the end (s) of each
    code's hold."""
    period = 160e-12
    codes = tuple(int(c) for c in codes)
    if len(codes) < 2 or any(not 0 <= c <= 31 for c in codes) or list(codes) != sorted(set(codes)):
        raise ValueError(f"the delay run's codes must rise, two or more in 0..31: {codes}")
    ends = [DELAY_FIRST_PERIODS * period + i * DELAY_HOLD_PERIODS * period for i in range(len(codes))]
    starts = [0.0] + ends[:-1]
    return tuple((s, (c, c, c, c)) for s, c in zip(starts, codes)), ends


def delays_from_edges(t, sources, spines, vdd: float, codes=DELAY_CODES) -> tuple[tuple[float, ...], ...]:
    """rise[k][i] (ps): phase k's rise delay at codes[i], from its bench source's mid-level rise in
    the period ending clock_path.WINDOW_LEAD_S before the code's hold ends to the first spine rise
    after it, which must land inside the hold (clock_path.crossings and its reading of a code)."""
    from benches.blocks import clock_path

    _, ends = delay_schedule(codes)
    if len(sources) != 4 or len(spines) != 4:
        raise ValueError("four bench sources and four spines")
    out = []
    for k in range(4):
        src = clock_path.crossings(t, sources[k], vdd / 2, True)
        spn = clock_path.crossings(t, spines[k], vdd / 2, True)
        row = []
        for c, end in zip(codes, ends):
            hi = end - clock_path.WINDOW_LEAD_S
            row.append(1e12 * clock_path._delay(src, spn, hi - clock_path.CLOCK_PERIOD_S, hi, end,
                                                f"phase {90 * k}, code {c}, rise"))
        out.append(tuple(row))
    return tuple(out)


def interpolated_table(codes, measured_ps) -> tuple[tuple[float, ...], ...]:
    """rise_ps[k][c] for c = 0..31: straight between the measured codes either side, and on the
    line of the nearest two beyond the first or the last. A delay that does not rise from one
    measured code to the next raises ValueError."""
    codes = [int(c) for c in codes]
    table = []
    for k, row in enumerate(measured_ps):
        row = [float(x) for x in row]
        if len(row) != len(codes) or not all(math.isfinite(x) for x in row):
            raise ValueError(f"phase {90 * k}: {len(row)} finite delays for {len(codes)} codes")
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ValueError(f"phase {90 * k}: the rise delay does not rise over codes {codes}: {row}")
        out = []
        for c in range(32):
            j = min(max(next((i for i in range(len(codes) - 1) if c <= codes[i + 1]), len(codes) - 2), 0),
                    len(codes) - 2)
            c0, c1 = codes[j], codes[j + 1]
            out.append(row[j] + (row[j + 1] - row[j]) * (c - c0) / (c1 - c0))
        table.append(tuple(out))
    return tuple(table)


def short_delays(folder: Path, corner: str, codes=DELAY_CODES) -> ShortDelays:
    """The short clock-path run at the corner (transistors, no mismatch) and the model's table."""
    from benches.blocks import clock_path
    from bandboost import rawfile, spice

    schedule, ends = delay_schedule(codes)
    setup = clock_path.ClockSetup(tstop_s=ends[-1] + DELAY_STOP_MARGIN_S, trims=schedule,
                                  tstep_max_s=DELAY_TSTEP_MAX_S,
                                  saved=tuple(f"v(ckg{p})" for p in clock_path.PHASES)
                                  + tuple(f"v(ck{p})" for p in clock_path.PHASES) + ("v(vdd_dcc)",))
    folder = Path(folder)
    path = clock_path.prepare(folder, corner, setup, name="delay_short.sp")
    path.write_text(path.read_text().replace("clock_path.raw", "delay_short.raw"))
    spice.run(folder, path.name, timeout_s=SIM_TIMEOUT_S, expect=["clock_path_done"])
    raw = rawfile.read(folder / "delay_short.raw")
    vdd = float(np.median(raw.vec("v(vdd_dcc)").real))
    measured = delays_from_edges(raw.time, [raw.vec(f"v(ckg{p})").real for p in clock_path.PHASES],
                                 [raw.vec(f"v(ck{p})").real for p in clock_path.PHASES], vdd, codes)
    return ShortDelays(corner=corner, seed=None, codes=tuple(int(c) for c in codes), measured_ps=measured,
                       rise_ps=interpolated_table(codes, measured))


def _first_models(folder: Path, corner: str):
    """Term's Zout by code, the replica's table, the calibration comparator's offset, and the
    replica's tables against the references outside the trim range (out_of_range_tables) at a corner."""
    from benches.blocks import rcal_bench
    from benches.blocks import term_bench

    with own_corner_headers():
        z = term_bench.zout(folder / corner / "term", corner)
        rep = rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_OHM)
        vos = rcal_bench.cmp_offset_nominal(folder / corner / "rcal", corner, rep)
    return z, rep, vos, out_of_range_tables(folder, corner)


def corner_models(folder: Path) -> dict[str, CornerModel]:
    """Term's Zout, the replica's table (and its tables against the references outside the trim
    range), the calibration comparator's offset, and the corrector's model at tt, ss and ff
    (transistors, ngspice, no mismatch): the logic's own short block runs, three jobs a corner (term
    and rcal; the short clock-path delay run, short_delays; the detector, pd_bench.detector) in
    slots.pool_size(BLOCK_WORKERS) processes, one ngspice each at a time."""
    import concurrent.futures

    from benches.blocks import term_bench

    folder = Path(folder)
    with own_corner_headers():
        with concurrent.futures.ProcessPoolExecutor(max_workers=slots.pool_size(BLOCK_WORKERS)) as pool:
            jp = {c: pool.submit(bench_detector, folder / c / "detector", c) for c in CORNERS}
            jd = {c: pool.submit(short_delays, folder / c / "delays", c) for c in CORNERS}
            jf = {c: pool.submit(_first_models, folder, c) for c in CORNERS}
            first = {c: jf[c].result() for c in CORNERS}
            blocks = {c: (jd[c].result(), jp[c].result()) for c in CORNERS}
    out = {}
    for corner in CORNERS:
        z, rep, vos, outside = first[corner]
        delays, (detector, levels) = blocks[corner]
        out[corner] = CornerModel(corner, z, term_bench.code_nearest(z), rep, vos, delays, detector, outside, levels)
    return out


def out_of_range_tables(folder: Path, corner: str = "tt") -> dict[str, object]:
    """The replica against a reference below and above the trim range at the corner (two DC runs of
    rcal_rep, about a CPU-s together). RREF_BELOW_OHM and RREF_ABOVE_OHM lie outside the range at
    tt, ss and ff (build_cases refuses a table that is not)."""
    from benches.blocks import rcal_bench

    with own_corner_headers():
        return {"below": rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_BELOW_OHM),
                "above": rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_ABOVE_OHM)}


def predicted_term_code(replica, cal_offset_v: float) -> int:
    """The termination code the search must end on: the lowest code N with vrep[N] - vhalf[N] above
    the calibration comparator's offset (cal = 1 there: the code too high, or the first too high),
    which the search, stepping one code at a time from 16 to the change of decision, keeps. A table
    whose difference does not rise with the code, or with no such code but 31 or 0 at an end, raises
    ValueError (a reference outside the trim range has no predicted code: its case ends in the
    time-out)."""
    d = [v - h - float(cal_offset_v) for v, h in zip(replica.vrep_v, _halves(replica))]
    if len(d) != 32 or not all(math.isfinite(x) for x in d):
        raise ValueError("the replica table is not 32 finite values")
    if any(b <= a for a, b in zip(d, d[1:])):
        raise ValueError("vrep - vhalf does not rise with the code")
    if not d[0] <= 0 < d[31]:
        raise ValueError(f"no code balances the replica (from {d[0] * 1e3:.3g} to {d[31] * 1e3:.3g} mV "
                         f"past the offset): the reference lies outside the trim range")
    return next(c for c in range(32) if d[c] > 0)


def _no_crossing(replica) -> bool:
    """True when vrep - vhalf keeps one sign over all 32 codes (no code can balance)."""
    return _outside_side(replica) is not None


def _outside_side(replica) -> str | None:
    """Which side of the trim range the replica's reference lies: "below" when vrep - vhalf < 0 at
    every code (the replica's lowest resistance, code 31, still above the reference: cal reads 0
    throughout), "above" when it is > 0 at every code (code 0's resistance below it), None when some
    code balances."""
    d = [v - h for v, h in zip(replica.vrep_v, _halves(replica))]
    if all(x < 0 for x in d):
        return "below"
    if all(x > 0 for x in d):
        return "above"
    return None


# The cases whose reference resistor lies outside the trim range, at every corner's model, and
# the other time-out cases (a stuck comparator, the boost code never written): timeout_flagged is
# 1 only when every one of them ends in its flags with no failed check.
OUT_OF_RANGE_CASES = tuple(f"rref_{side}_{corner}" for corner in CORNERS for side in ("below", "above"))
# The planted faults of the model's cases: a comparator offset of each sign (V, in place of the
# measured one) and a pulse-width distortion (the falls late of the rises, ps). Their trims follow
# the same rule (expect_trims); each visit's middle cancels them.
PLANTED_CMP_OFFSET_V = 2e-3
PLANTED_PWD_PS = 1.5
# The stuck cases' limits: other than the reset values, so the register's field is what counts.
STUCK_TERM_LIMIT = 37
STUCK_TRIM_LIMIT = 29
# The boost code never written: the boost step's count, other than the reset value 4096 and no power
# of two, so that the tb's check of the wait (boost_wait: limit + 1 word cycles) holds the register's
# field, not a constant.
STUCK_BOOST_LIMIT = 1537
# The quadrature errors (ps) and planted comparator offsets (V; none first) over which build_cases
# looks for a tie on the corners' models. An offset moves the pattern's and the inverse's crossings
# apart, which a mixed tie needs (with none they sit alike within their steps).
TIE_QUADRATURES_PS = (4.0, -4.0, 3.0, -3.0, 2.0, -2.0, 5.0, -5.0, 1.0, -1.0, 6.0, -6.0, 0.0)
TIE_PLANTED_OFFSETS_V = (None,) + tuple(s * k * 0.5e-3 for k in range(1, 7) for s in (-1, 1))
# The planted detector whose ripple decides the half-code readings: one lag this fast follows the
# present code, so at a half-code strobe it reads one code's reading, half the two codes' difference
# from the mean, always beyond the mean's distance from the offset (the offset lies between them).
PLANTED_FAST_NODE_TAU_NS = 0.05


def tie_ways(walk: Walk) -> dict[int, str]:
    """{visit: "down" | "up" | "mixed"} for each visit whose half-code readings broke a tie in the
    walk (its last pass): both lower, both upper, or one of each."""
    out = {}
    for v in range(3):
        ups = [u for w, _, _, u in walk.halves if w == v][-2:]
        if len(ups) == 2:
            out[v] = "up" if all(ups) else "down" if not any(ups) else "mixed"
    return out


def find_tie(models: dict, way: str, corners=("ss", "tt", "ff")):
    """(corner, quadrature_ps, plant, visit) of the first model on which the rule breaks a tie the
    given way, or None: the corners in that order, each with the measured comparator offset and then
    the planted ones (TIE_PLANTED_OFFSETS_V), each over TIE_QUADRATURES_PS."""
    for corner in corners:
        for vos in TIE_PLANTED_OFFSETS_V:
            plant = {} if vos is None else {"cmp_offset_v": vos}
            for q in TIE_QUADRATURES_PS:
                walk = emulate_trims(models[corner].corrector(q, **plant).pe)
                if walk.timed_out:
                    continue
                for v, w in tie_ways(walk).items():
                    if w == way:
                        return corner, q, plant, v
    return None


def v2_timeout_limit(model: Corrector) -> int:
    """The least trim limit (3 or more) at which V0 and V1 turn and V2 times out on the model, with
    trim270 free: V2's search then moves the pair by two codes or more before its time-out, which
    must put trim270 back to its code at the visit's start (moved by what trim90 moves). Raises
    BenchError where no limit does."""
    for limit in range(3, TRIM_LIMIT):
        walk = emulate_trims(model.pe, trim_limit=limit)
        if walk.timed_out == {1}:
            return limit
        if walk.timed_out - {1}:
            continue
    raise BenchError("no trim limit times out V2 alone on the model")


def build_cases(models: dict[str, CornerModel]) -> list[Case]:
    """The bench's cases: training on each corner's model with +4 and -4 ps of quadrature error; at
    ss a planted comparator offset of each sign and a planted pulse-width distortion, and trim270
    or trim90 overridden; at every corner's model the reference below and above the trim range,
    the two comparators stuck (each at the value that walks to a rail: cal at 0 and pe at 1; at tt
    the other values, to the other rails), electrical idle and a reset mid-training; at tt alone
    the boost code never written, the comparators' timing near the sampling edges and the
    retrainings of BOOST.valid (register logic whose outcome no corner's model moves); then the
    word streams, the registers and the tb's reading of the patterns (no model). Every training's
    trims, flags, decisions and turn codes are the emulation's (expect_trims)."""
    cases = []

    def training(name, corner, replica, about, quadrature_ps=QUADRATURE_ERROR_PS, plant=None,
                 trim_timeout_ok=False, **kw):
        m = models[corner]
        model = m.corrector(quadrature_ps, **(plant or {}))
        in_range = not _no_crossing(replica)
        c = Case(name=name, kind=kw.pop("kind", "train"), corner=corner, vrep_v=list(replica.vrep_v),
                 vhalf_v=_halves(replica), cal_offset_v=m.cal_offset_v, corrector=model,
                 boost_code=BOOST_CODE[corner],
                 exp_term=predicted_term_code(replica, m.cal_offset_v) if in_range else MID_CODE,
                 zout_best=m.term_best, about=about)
        for key, value in kw.items():
            if not hasattr(c, key):
                raise TypeError(f"a case has no field {key!r}")
            setattr(c, key, value)
        expect_trims(c)
        trim_bits = c.exp_flags & ~((1 << FLAG_BITS["term_timeout"]) | (1 << FLAG_BITS["boost_timeout"]))
        if c.pd_stuck < 0 and trim_bits and not trim_timeout_ok:
            raise BenchError(f"{name}: the sequencer's rule times out a trim on the {corner} model (flags "
                             f"{c.exp_flags:05b}): a search finds no turn within 0..31 or the limit")
        cases.append(c)

    for corner in CORNERS:
        write = BOOST_WHEN_ASKED if corner == "ss" else BOOST_BEFORE
        training(f"train_{corner}", corner, models[corner].replica,
                 f"training on the {corner} model: term, replica, phase delays and detector from "
                 f"transistors at {corner}, +4 ps of quadrature error", boost_write=write)
        training(f"train_{corner}_minus4", corner, models[corner].replica,
                 f"training on the {corner} model with -4 ps of quadrature error", quadrature_ps=-QUADRATURE_ERROR_PS)
    ss = models["ss"].replica
    for sign, tag in ((1, "pos"), (-1, "neg")):
        training(f"cmp_offset_{tag}_ss", "ss", ss,
                 f"the ss model with a planted comparator offset of {sign * PLANTED_CMP_OFFSET_V * 1e3:+g} mV",
                 plant={"cmp_offset_v": sign * PLANTED_CMP_OFFSET_V})
    training("two_passes_ss", "ss", ss, "the ss model trained over two passes of the three visits "
             "(SETTLE.rounds written 2; its reset value is one)", rounds=2)
    training("pwd_ss", "ss", ss, f"the ss model with a planted pulse-width distortion: falls {PLANTED_PWD_PS:g} ps "
             f"late of the rises", plant={"pwd_ps": PLANTED_PWD_PS})
    # the overrides two codes off the codes the training finds on the model (V2 moving trim90 alone
    # has to make up the override's error on trim270 too: it must stay within the trim range)
    t90, _, t270 = expected_trims(models["ss"].corrector())
    o270, o90 = _clamp(t270 + 2), _clamp(t90 - 2)
    training("ovr270_ss", "ss", ss, f"trim270 overridden at {o270}: V1 skipped, V2 moves trim90 alone (ss model)",
             trim_overrides={3: o270})
    training("ovr90_ss", "ss", ss, f"trim90 overridden at {o90}: V2 skipped, V1 sets trim270 against it (ss model)",
             trim_overrides={1: o90})
    for corner in CORNERS:
        rep = models[corner].replica
        for side in ("below", "above"):
            table = models[corner].outside.get(side)
            if table is None or _outside_side(table) != side:
                raise BenchError(f"the reference {side} the trim range at {corner}: "
                                 + ("no table" if table is None else f"{table.rref_ohm:g} ohm is not {side} it"))
            training(f"rref_{side}_{corner}", corner, table,
                     f"reference {table.rref_ohm:g} ohm, {side} the trim range: replica from transistors at {corner}",
                     exp_flags=1 << FLAG_BITS["term_timeout"])
        training(f"cal_stuck_{corner}", corner, rep, f"calibration comparator stuck at 0, walking to code 31 "
                 f"({corner} model; term limit {STUCK_TERM_LIMIT})",
                 cal_stuck=0, term_limit=STUCK_TERM_LIMIT, exp_flags=1 << FLAG_BITS["term_timeout"])
        training(f"pe_stuck_{corner}", corner, rep, f"phase-error comparator stuck at 1, each visit's first search "
                 f"walking to code 0 ({corner} model; trim limit {STUCK_TRIM_LIMIT})",
                 pd_stuck=1, trim_limit=STUCK_TRIM_LIMIT)
        training(f"idle_{corner}", corner, rep, f"electrical idle after training ({corner} model)", kind="idle")
        training(f"reset_mid_{corner}", corner, rep,
                 f"reset in the middle of the termination search, then training again ({corner} model)",
                 kind="reset_mid", reset_at_cycles=200)
    tt = models["tt"].replica
    training("cal_stuck1_tt", "tt", tt, "calibration comparator stuck at 1, walking to code 0 (tt model)",
             cal_stuck=1, exp_flags=1 << FLAG_BITS["term_timeout"])
    training("pe_stuck0_tt", "tt", tt, "phase-error comparator stuck at 0, each visit's first search walking "
             "to code 31 (tt model)", pd_stuck=0)
    training("boost_timeout_tt", "tt", tt, f"software never writes the boost code (tt model; boost limit "
             f"{STUCK_BOOST_LIMIT} word cycles)", boost_write=BOOST_NEVER, boost_limit=STUCK_BOOST_LIMIT,
             exp_flags=1 << FLAG_BITS["boost_timeout"])
    # V2 times out with trim270 free (V1 turned): the time-out puts trim90 at 16 and trim270 back
    limit = v2_timeout_limit(models["ss"].corrector())
    training("v2_timeout_ss", "ss", ss, f"V2 times out with trim270 free (ss model, trim limit {limit}: V0 and "
             f"V1 turn, V2's first search does not)", trim_limit=limit, trim_timeout_ok=True)
    # the ties: one broken down (both half-code readings lower: m - 1), one up (both upper: m), one
    # mixed (one of each: m)
    ties = {}
    for way in ("down", "up", "mixed"):
        found = find_tie(models, way)
        if found is None:
            raise BenchError(f"no tie breaks {way} on the corners' models over the quadrature errors "
                             f"{TIE_QUADRATURES_PS} and the planted offsets: the case can't be made")
        corner, q, plant, v = found
        ties[way] = found
        what = f", a planted comparator offset of {plant['cmp_offset_v'] * 1e3:+g} mV" if plant else ""
        training(f"tie_{way}_{corner}", corner, models[corner].replica,
                 f"V{v}'s turn codes tie and its half-code readings break it {way} ({corner} model, "
                 f"{q:+g} ps of quadrature error{what})", quadrature_ps=q, plant=plant)
    # planted, each must be caught: a comparator wrong at the half-code readings alone, and a
    # detector whose ripple at the strobe decides them
    corner, q, _, v = ties["down"]
    lead = f"trim{90 * VISIT_LEAD[v]}"
    training(f"planted_half_wrong_{corner}", corner, models[corner].replica,
             f"planted: the comparator decides the wrong way at the half-code readings only ({corner} model, "
             f"{q:+g} ps; V{v}'s tie then breaks up)", quadrature_ps=q, half_wrong=1,
             must_fail=("pe_half_decided", lead))
    training(f"planted_half_ripple_{corner}", corner, models[corner].replica,
             f"planted: a detector of one lag of {PLANTED_FAST_NODE_TAU_NS:g} ns, whose ripple at the strobe "
             f"decides the half-code readings ({corner} model, {q:+g} ps)", quadrature_ps=q,
             node_tau_ns=PLANTED_FAST_NODE_TAU_NS, must_fail=("pe_half_decided",))
    training("cmp_timing_tt", "tt", tt,
             "comparators resolving within a ckw period of the edges that sample them (tt model)", cmp_timing=1)
    training("retrain_tt", "tt", tt,
             "BOOST.valid over retrainings: cleared at a start unless written since the last training, "
             "the boost step waiting or timing out (tt model)", kind="retrain")
    # the half-rate mode (CTRL.half): training at each corner's model (V0 alone), the time-outs
    # (termination, trim180's visit, boost), idle, a reset under the mode's training, a change of
    # mode each way; the boost code written when the sequencer asks (a change of mode clears
    # BOOST.valid, so a code written before the start would not be the training's)
    for corner in CORNERS:
        training(f"train_half_{corner}", corner, models[corner].replica,
                 f"training in the half-rate mode on the {corner} model (V0 alone; trim90 and trim270 at 16)",
                 half=1, boost_write=BOOST_WHEN_ASKED)
    training("cal_stuck_half_tt", "tt", tt, f"the half-rate mode: calibration comparator stuck at 0 (term limit "
             f"{STUCK_TERM_LIMIT})", half=1, boost_write=BOOST_WHEN_ASKED, cal_stuck=0, term_limit=STUCK_TERM_LIMIT,
             exp_flags=1 << FLAG_BITS["term_timeout"])
    training("pe_stuck_half_tt", "tt", tt, f"the half-rate mode: phase-error comparator stuck at 1, V0's search "
             f"timing out (trim limit {STUCK_TRIM_LIMIT})", half=1, boost_write=BOOST_WHEN_ASKED, pd_stuck=1,
             trim_limit=STUCK_TRIM_LIMIT)
    training("boost_timeout_half_tt", "tt", tt, f"the half-rate mode: software never writes the boost code (boost "
             f"limit {STUCK_BOOST_LIMIT})", half=1, boost_write=BOOST_NEVER, boost_limit=STUCK_BOOST_LIMIT,
             exp_flags=1 << FLAG_BITS["boost_timeout"])
    training("idle_half_tt", "tt", tt, "the half-rate mode: electrical idle after training (tt model)", kind="idle",
             half=1, boost_write=BOOST_WHEN_ASKED)
    training("reset_mid_half_tt", "tt", tt, "the half-rate mode: reset in the middle of its training (half back "
             "to 0), then training in the mode again (tt model)", kind="reset_mid", reset_at_cycles=200, half=1,
             boost_write=BOOST_WHEN_ASKED)
    training("mode_change_tt", "tt", tt, "a change of mode each way retrains (25 Gb/s, then the mode by a CTRL "
             "write alone, then back with a write under the training; then a write with idle 1; tt model)",
             kind="mode_change")
    cases.append(Case(name="pattern", kind="pattern", n_words=PATTERN_WORDS, pattern=PATTERN,
                      about="loopback pattern"))
    cases.append(Case(name="prbs7", kind="prbs7", n_words=PRBS_WORDS,
                      expected_words=prbs.words(prbs.prbs7(32 * PRBS_WORDS), 32),
                      about="PRBS7 against bandboost.prbs, bit for bit"))
    cases.append(Case(name="prbs31", kind="prbs31", n_words=PRBS_WORDS,
                      expected_words=prbs.words(prbs.prbs31(32 * PRBS_WORDS), 32),
                      about="PRBS31 against bandboost.prbs, bit for bit"))
    cases.append(Case(name="order", kind="order", n_words=ORDER_WORDS, about="32:16 order, data mode"))
    cases.append(Case(name="regs", kind="regs", about="register read-back, reset values and overrides"))
    cases.append(Case(name="pattern_half", kind="pattern", n_words=HALF_PATTERN_WORDS, pattern=PATTERN, half=1,
                      about="the half-rate mode: the loopback pattern over two words, bits 15:0 first, each bit twice"))
    cases.append(Case(name="prbs7_half", kind="prbs7", n_words=HALF_PRBS_WORDS, half=1,
                      expected_words=prbs.words(prbs.doubled(prbs.prbs7(16 * HALF_PRBS_WORDS)), 32),
                      about="the half-rate mode: PRBS7 16 bits a word, each twice, against bandboost.prbs"))
    cases.append(Case(name="prbs31_half", kind="prbs31", n_words=HALF_PRBS_WORDS, half=1,
                      expected_words=prbs.words(prbs.doubled(prbs.prbs31(16 * HALF_PRBS_WORDS)), 32),
                      about="the half-rate mode: PRBS31 16 bits a word, each twice, against bandboost.prbs"))
    cases.append(Case(name="order_half", kind="order", n_words=HALF_ORDER_WORDS, half=1,
                      about="the half-rate mode: data_i[15:0], each bit twice, bits 15:0 of each word first"))
    return cases


def mode_case(case: Case) -> bool:
    """A case of the half-rate mode: one run in it, or the change of mode."""
    return bool(case.half) or case.kind == "mode_change"


def timeout_case(case: Case) -> bool:
    """A case that must end in a time-out flag: its expected flags hold one (a training)."""
    return case.kind == "train" and case.exp_flags != 0


def say(name: str, value: float) -> None:
    if isinstance(value, float) and not value.is_integer():
        print(f"{name} = {value:.6g}", flush=True)
    else:
        print(f"{name} = {int(value)}", flush=True)


# The cases' Icarus runs, at most this many at once (one vvp each, single-threaded), and no more than
# the CPUs this process may use (Icarus holds no simulator slot): slots.pool_size(CASE_WORKERS). The
# block runs before them keep to BLOCK_WORKERS likewise.
CASE_WORKERS = 2


def simulate_all(cases: list[Case], folder: Path, workers: int | None = None):
    """Each case's SimResult, in the cases' order, from simulate in up to `workers` threads (each
    waits on its own iverilog and vvp; default slots.pool_size(CASE_WORKERS)); the first case that
    raises stops the rest (not yet begun) and raises its error."""
    import concurrent.futures

    if workers is None:
        workers = slots.pool_size(CASE_WORKERS)

    names = [c.name for c in cases]
    if len(set(names)) != len(names):
        raise ValueError(f"two cases of one name: {sorted(n for n in set(names) if names.count(n) > 1)}")
    if workers <= 1:
        for case in cases:
            yield simulate(case, Path(folder) / case.name)
        return
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=int(workers))
    try:
        jobs = [pool.submit(simulate, case, Path(folder) / case.name) for case in cases]
        for job in jobs:
            yield job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def run_cases(cases: list[Case], folder: Path, workers: int | None = None, quiet: bool = False) -> dict[str, int]:
    """Simulate every case (simulate_all, up to `workers` at once; printing, in the cases' order, its
    figures and failed checks, unless quiet) and return the bench's summary: failures, cases, the
    time-out cases (timeout_case: every training whose expected flags hold one) each as
    timeout_<case> (1 when it ended in exactly its flags with no failed check), timeout_cases and
    timeout_cases_ok (their count, and how many ended so), timeout_flagged (1 when every one of them
    did and there is at least one, else 0: the row logic_timeout reads it with its least value 1, so
    one broken case fails it), the planted cases (a case with must_fail: its failed checks are its
    purpose and count in no failure; it is caught when every check it names failed) each as
    caught_<case>, planted_cases and planted_caught, unknown_after_reset, and term_off_zout_best_max
    (the largest |trained termination code - the termination's own best code| over the cases that
    calibrate it). A planted case not caught adds one to failures: a check that can't fail is a
    failure of the bench. failing_cases counts the cases other than the planted ones with a failed
    check (the slip table's column)."""
    failures = cases_run = unknown = term_off_zout = failing = 0
    mode_failures = mode_cases = 0
    timeouts: dict[str, int] = {}
    caught: dict[str, int] = {}
    show = (lambda *a, **k: None) if quiet else say
    for case, result in zip(cases, simulate_all(cases, folder, workers)):
        if not quiet:
            print(f"logic: case {case.name}: {case.about}", flush=True)
        cases_run += 1
        unknown += result.unknown
        if case.must_fail:
            missed = sorted(set(case.must_fail) - set(result.failed()))
            caught[case.name] = int(not missed)
            if not quiet:
                print(f"logic: case {case.name}: planted, must fail {', '.join(case.must_fail)}: "
                      + ("caught" if not missed else f"NOT caught ({', '.join(missed)} passed)"), flush=True)
        else:
            failures += result.failures
            failing += int(result.failures > 0)
            if mode_case(case):
                mode_failures += result.failures
            if not quiet:
                for name in result.failed():
                    print(f"logic: case {case.name}: check {name} FAILED", flush=True)
        mode_cases += int(mode_case(case))
        for name, value in result.figures.items():
            show(f"case_{case.name}_{name}", value)
        show(f"case_{case.name}_failures", result.failures)
        if timeout_case(case):
            timeouts[case.name] = int(int(result.figures.get("flags", -1)) == case.exp_flags and not result.failures)
        if case.kind in ("train", "idle", "reset_mid", "retrain", "mode_change") and case.zout_best >= 0 and "term_code" in result.figures \
                and not case.exp_flags & (1 << FLAG_BITS["term_timeout"]) and not case.must_fail:
            off = int(result.figures["term_code"]) - case.zout_best
            show(f"case_{case.name}_term_less_zout_best", off)
            term_off_zout = max(term_off_zout, abs(off))
    failures += sum(1 for ok in caught.values() if not ok)
    out = {"failures": failures, "mode_failures": mode_failures, "cases": cases_run, "mode_cases": mode_cases,
           "failing_cases": failing}
    out.update({f"timeout_{name}": ok for name, ok in timeouts.items()})
    out["timeout_cases"] = len(timeouts)
    out["timeout_cases_ok"] = sum(timeouts.values())
    out["timeout_flagged"] = int(bool(timeouts) and all(timeouts.values()))
    out.update({f"caught_{name}": ok for name, ok in caught.items()})
    out["planted_cases"] = len(caught)
    out["planted_caught"] = sum(caught.values())
    out["unknown_after_reset"] = unknown
    out["term_off_zout_best_max"] = term_off_zout
    out["term_within_one_of_zout_best"] = int(term_off_zout <= 1)
    return out


# ---------------------------------------------------------------- the slips

# Slips a designer could make, each one edit of a scratch copy of the RTL (never committed): (file,
# the text, its slipped replacement, what it does). The slips subcommand (run_slip_table) runs every
# case that trains on each and prints the table: a slip is caught when the bench would fail (failures
# above 0, or timeout_flagged 0). tests/test_logic.py applies each one on the stand-in cases.
SLIPS = {
    "trim_one_code": ("bbtx_seq.sv", "            trim_d[edge_cur] = mid_code;\n",
                      "            trim_d[edge_cur] = mid_code + 5'd1;\n", "a visit's code one high (odd sums)"),
    "trim_timeout_49": ("bbtx_seq.sv", "if (!step_found && ({1'b0, tries_q} + 9'd1 < {1'b0, trim_limit_i})) begin",
                        "if (!step_found && ({1'b0, tries_q} < {1'b0, trim_limit_i})) begin",
                        "the trims' time-out one decision late"),
    "trim_timeout_255": ("bbtx_seq.sv", "if (!step_found && ({1'b0, tries_q} + 9'd1 < {1'b0, trim_limit_i})) begin",
                         "if (!step_found && ({1'b0, tries_q} + 9'd1 < 9'd255)) begin",
                         "the trims' time-out at 255 decisions, not its register's count"),
    "trim_timeout_not_at_rail_0": ("bbtx_seq.sv", "      StTrimDecide: begin\n        tries_d = tries_q + 8'd1;",
                                   "      StTrimDecide: begin\n        tries_d = (rail_dn && !want_up) ? tries_q : tries_q + 8'd1;",
                                   "the trims' time-out broken at the 0 rail"),
    "term_timeout_49": ("bbtx_seq.sv", "end else if ({1'b0, tries_q} + 9'd1 >= {1'b0, term_limit_i}) begin",
                        "end else if ({1'b0, tries_q} >= {1'b0, term_limit_i}) begin",
                        "the termination's time-out one decision late"),
    "term_timeout_not_at_rail_0": ("bbtx_seq.sv", "      StTermDecide: begin\n        tries_d = tries_q + 8'd1;",
                                   "      StTermDecide: begin\n        tries_d = (rail_dn && !want_up) ? tries_q : tries_q + 8'd1;",
                                   "the termination's time-out broken at the 0 rail"),
    "term_one_code": ("bbtx_seq.sv", "          term_d   = step_final;\n", "          term_d   = step_final - 5'd1;\n",
                      "the termination one code low"),
    "trim_flag_lost": ("bbtx_seq.sv", "          to_trim_d[edge_cur - 2'd1] = 1'b1;\n", "",
                       "a trim's time-out flag lost"),
    "term_flag_lost": ("bbtx_seq.sv", "          to_term_d = 1'b1;\n", "", "the termination's time-out flag lost"),
    "boost_timeout_twice": ("bbtx_seq.sv", "end else if (cnt_q >= boost_limit_i) begin",
                            "end else if (cnt_q >= {boost_limit_i[14:0], 1'b0}) begin",
                            "the boost time-out at twice its count"),
    "boost_timeout_4096": ("bbtx_seq.sv", "end else if (cnt_q >= boost_limit_i) begin",
                           "end else if (cnt_q >= 16'd4096) begin", "the boost time-out fixed at 4096 word cycles"),
    "v2_restore_lost": ("bbtx_seq.sv", "            trim_d[3] = moved_by(part0_q, TrimMidCode, lead0_q);\n",
                        "            trim_d[3] = trim_q[3];\n", "V2's time-out leaves trim270 where the search left it"),
    "tie_always_up": ("bbtx_seq.sv", "  assign tie_code   = (!hup_q && !want_up) ? turn_sum[5:1] - 5'd1 : turn_sum[5:1];",
                      "  assign tie_code   = turn_sum[5:1];", "a tie always taken up (the former rule)"),
    "tie_mixed_down": ("bbtx_seq.sv", "  assign tie_code   = (!hup_q && !want_up) ? turn_sum[5:1] - 5'd1 : turn_sum[5:1];",
                       "  assign tie_code   = (!hup_q || !want_up) ? turn_sum[5:1] - 5'd1 : turn_sum[5:1];",
                       "a tie taken down unless both half-code readings say upper"),
    "no_dither": ("bbtx_seq.sv", "    dith_d       = half_q ? ~dith_q : 1'b0;", "    dith_d       = 1'b0;",
                  "the half-code readings at the lower code, no dither"),
    "pair_not_dithered": ("bbtx_seq.sv", "  assign dith_k[3] = half_q && dith_q && ((edge_cur == 2'd3) || pair_now);",
                          "  assign dith_k[3] = half_q && dith_q && (edge_cur == 2'd3);",
                          "V2's trim270 not dithered with trim90"),
    "half_reading_at_turn": ("bbtx_seq.sv", "            trim_d[edge_cur] = step_final - 5'd1;\n",
                             "            trim_d[edge_cur] = step_final;\n",
                             "the inverse's half-code reading at u_i + 1/2"),
    # the half-rate mode
    "half_v1_runs": ("bbtx_seq.sv", "  assign skip_now = trim_skip_i | {half_i, 1'b0, half_i};",
                     "  assign skip_now = trim_skip_i | {1'b0, 1'b0, half_i};", "the mode runs V1 (trim270)"),
    "half_v2_runs": ("bbtx_seq.sv", "  assign skip_now = trim_skip_i | {half_i, 1'b0, half_i};",
                     "  assign skip_now = trim_skip_i | {half_i, 1'b0, 1'b0};", "the mode runs V2 (trim90)"),
    "half_v0_skipped": ("bbtx_seq.sv", "  assign skip_now = trim_skip_i | {half_i, 1'b0, half_i};",
                        "  assign skip_now = trim_skip_i | {half_i, half_i, half_i};",
                        "the mode skips V0 too (trim180 not trained)"),
    "half_trims_kept": ("bbtx_seq.sv", "          trim_d     = {4{TrimMidCode}};\n",
                        "          trim_d     = half_i ? trim_q : {4{TrimMidCode}};\n",
                        "a training in the mode keeps trim90 and trim270 from the training before"),
    "half_data_not_doubled": ("bbtx_word_src.sv", "  assign data_half    = doubled(data_i[15:0]);",
                              "  assign data_half    = data_i;", "the mode sends data_i as in 25 Gb/s"),
    "half_data_high_half": ("bbtx_word_src.sv", "  assign data_half    = doubled(data_i[15:0]);",
                            "  assign data_half    = doubled(data_i[31:16]);", "the mode sends data_i[31:16]"),
    "half_idle_words": ("bbtx_word_src.sv", "    end else if (!idle_i) begin\n", "    end else begin\n",
                        "the mode's words sent in electrical idle"),
    "half_prbs_full_rate": ("bbtx_prbs.sv", "assign state_d = !en_i ? Seed : (half_i ? state_half : state_next);",
                            "assign state_d = !en_i ? Seed : state_next;",
                            "the PRBS registers step 32 times a word in the mode (16 bits of each dropped)"),
    "half_prbs31_full_rate": ("bbtx_word_src.sv", "    .en_i  (mode_i == ModePrbs31 && !idle_i),\n    .half_i(half_i),",
                              "    .en_i  (mode_i == ModePrbs31 && !idle_i),\n    .half_i(1'b0),",
                              "PRBS31 steps 32 times a word in the mode"),
    "half_pattern_one_half": ("bbtx_word_src.sv", "  assign pat_hi_d     = half_i && pat_sent && !pat_hi_q;",
                              "  assign pat_hi_d     = 1'b0;", "the mode's loopback pattern sends bits 15:0 only"),
    "half_pattern_swapped": ("bbtx_word_src.sv",
                             "  assign pattern_half = doubled(pat_hi_q ? pattern_i[31:16] : pattern_i[15:0]);",
                             "  assign pattern_half = doubled(pat_hi_q ? pattern_i[15:0] : pattern_i[31:16]);",
                             "the mode's loopback pattern sends bits 31:16 first"),
    "half_change_no_training": ("bbtx_regs.sv",
                                "      start_q      <= (wr_ctrl && reg_wdata_i[0] && !reg_wdata_i[1]) || half_change;",
                                "      start_q      <= (wr_ctrl && reg_wdata_i[0] && !reg_wdata_i[1]);",
                                "a change of mode starts no training"),
    "half_boost_valid_kept": ("bbtx_regs.sv", "      if (start_o && (boost_taken_q || half_start_q) && !wr_boost) begin",
                              "      if (start_o && boost_taken_q && !wr_boost) begin",
                              "a change of mode keeps a code written before it (the old mode's)"),
    "half_change_under_training": ("bbtx_regs.sv", "(reg_wdata_i[8] != half_q) && !reg_wdata_i[1] && !busy_i && !start_q;",
                                   "(reg_wdata_i[8] != half_q) && !reg_wdata_i[1] && !start_q;",
                                   "the mode changed by a write under a training"),
    "half_change_in_idle": ("bbtx_regs.sv", "(reg_wdata_i[8] != half_q) && !reg_wdata_i[1] && !busy_i && !start_q;",
                            "(reg_wdata_i[8] != half_q) && !busy_i && !start_q;",
                            "the mode changed (and a training started) by a write with idle 1"),
    "half_change_start_pending": ("bbtx_regs.sv", "(reg_wdata_i[8] != half_q) && !reg_wdata_i[1] && !busy_i && !start_q;",
                                  "(reg_wdata_i[8] != half_q) && !reg_wdata_i[1] && !busy_i;",
                                  "the mode changed by a write while a start is pending"),
    "half_reset_1": ("bbtx_regs.sv", "      half_q         <= 1'b0;\n", "      half_q         <= 1'b1;\n",
                     "CTRL.half resets to 1"),
    "half_o_tied_low": ("bbtx_logic.sv", "  assign half_o = half;", "  assign half_o = 1'b0;",
                        "half_o not driven by the mode"),
}


@contextlib.contextmanager
def slipped_rtl(folder: Path, slip: str):
    """A scratch copy of rtl/ with one slip (SLIPS) in folder/rtl, in force for simulate while the
    context lasts. A slip whose text is not found once in its file raises BenchError (a slip that
    can't be planted is not passed)."""
    global RTL
    path, old, new, _ = SLIPS[slip]
    rtl = (Path(folder) / "rtl").resolve()
    if rtl.exists():
        shutil.rmtree(rtl)
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / path).read_text()
    if text.count(old) != 1:
        raise BenchError(f"slip {slip}: its text is in {path} {text.count(old)} times, not once")
    (rtl / path).write_text(text.replace(old, new))
    saved, RTL = RTL, rtl
    try:
        yield rtl
    finally:
        RTL = saved


SLIP_KINDS = ("train", "idle", "reset_mid", "retrain", "mode_change")   # the cases that run the sequencer


def run_slips(cases: list[Case], folder: Path) -> dict[str, int]:
    """Every slip of SLIPS against every case that trains (SLIP_KINDS: the sequencer's slips; the
    word-stream, register and detector cases of 25 Gb/s do not run it) and every case of the
    half-rate mode (mode_case: the mode's slips are in the sequencer, the registers, the word source
    and the PRBS generators), a quiet run_cases on its scratch RTL; prints the table
    (one `logic: slip |...|` line a slip) and the figures slip_<name>_failures, _failing_cases,
    _timeout_cases_ok, _planted_caught and _caught, and returns slips and slips_caught."""
    cases = [c for c in cases if c.kind in SLIP_KINDS or mode_case(c)]
    n_timeout = sum(1 for c in cases if timeout_case(c))
    n_planted = sum(1 for c in cases if c.must_fail)
    print(f"logic: slip | slip | failed checks | failing cases | time-out cases that still end in their flags "
          f"(of {n_timeout}) | planted cases caught (of {n_planted}) | caught |", flush=True)
    caught = 0
    for slip in SLIPS:
        with slipped_rtl(Path(folder) / slip, slip):
            r = run_cases(cases, Path(folder) / slip / "sim", quiet=True)
        ok = int(r["failures"] > 0 or r["timeout_flagged"] == 0)
        caught += ok
        for key in ("failures", "failing_cases", "timeout_cases_ok", "planted_caught"):
            say(f"slip_{slip}_{key}", r[key])
        say(f"slip_{slip}_caught", ok)
        print(f"logic: slip | {SLIPS[slip][3]} | {r['failures']} | {r['failing_cases']} | {r['timeout_cases_ok']} | "
              f"{r['planted_caught']} | {'yes' if ok else 'NO'} |", flush=True)
    return {"slips": len(SLIPS), "slips_caught": caught}


def bench_models(out: Path) -> dict:
    """The corner models of tt, ss and ff from the bench's own block runs in out/blocks (corner_models),
    their figures printed as model_<corner>_<figure>."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    models = corner_models(out / "blocks")
    print(f"logic: the block runs of tt, ss and ff (term, rcal, the short delay run, pd_bench.detector; "
          f"{slots.pool_size(BLOCK_WORKERS)} at a time): {time.monotonic() - START_S:.0f} s of wall time", flush=True)
    for corner, m in models.items():
        print(f"logic: model {corner}: term Zout by code and the replica table are from transistors "
              f"(schematic), ngspice at {corner}", flush=True)
        say(f"model_{corner}_term_best_code", m.term_best)
        say(f"model_{corner}_term_best_zout_ohm", m.zout_ohm[m.term_best])
        say(f"model_{corner}_replica_code_nearest", m.replica.code_nearest)
        say(f"model_{corner}_vhalf_v", m.replica.vhalf_v)
        say(f"model_{corner}_cal_offset_mv", m.cal_offset_v * 1e3)
        c = m.corrector()
        print(f"logic: model {corner}: corrector from transistors (the short clock-path run at codes "
              f"{', '.join(map(str, DELAY_CODES))}, pd_bench.detector, no mismatch), nominal pad edges, "
              f"+4 ps of quadrature error", flush=True)
        for k in range(4):
            for code, value in zip(DELAY_CODES, m.delays.measured_ps[k]):
                say(f"model_{corner}_rise_ps_ck{90 * k}_code{code}", value)
        say(f"model_{corner}_dly_step_ps", (c.delay_ps[1][31] - c.delay_ps[1][0]) / 31)
        say(f"model_{corner}_pad_amp_mv", c.amp_v * 1e3)
        say(f"model_{corner}_pad_dc_mv", c.dc_v * 1e3)
        say(f"model_{corner}_sense_gain", c.sense_gain)
        say(f"model_{corner}_sense_offset_mv", c.sense_offset_v * 1e3)
        say(f"model_{corner}_pd_cmp_offset_mv", c.cmp_offset_v * 1e3)
        say(f"model_{corner}_pd_tau_ns", c.tau_ns)
        say(f"model_{corner}_pd_settle_cycles", pd_settle_cycles(c))
        t = expected_trims(c)
        for p, code in zip((90, 180, 270), t):
            say(f"model_{corner}_trim{p}_expected_code", code)
        say(f"model_{corner}_ui_spread_expected_ps", ui_spread_ps(c, (MID_CODE, *t)))
    return models


def run_bench(out: Path) -> int:
    """The bench: the models (bench_models), then every case of build_cases (run_cases), and the
    summary's figures. The slip table is not made here but by the slips subcommand (run_slip_table,
    `make logic-slips`, outside CI); the tests (tests/test_logic.py) apply every slip of SLIPS on
    stand-in cases."""
    out = Path(out)
    cases = build_cases(bench_models(out))
    summary = run_cases(cases, out / "sim")
    trace = out / "sim" / "train_ss" / "trace.csv"
    if trace.is_file():
        print(f"logic: training trace at ss: {trace}", flush=True)
    for name, value in summary.items():
        say(name, value)
    print(f"logic: the whole bench: {time.monotonic() - START_S:.0f} s of wall time", flush=True)
    return 0


def run_slip_table(out: Path) -> int:
    """The slip table (the slips subcommand, `make logic-slips`, outside CI): the models as the bench
    makes them (bench_models), then every slip of SLIPS against the bench's cases that train
    (run_slips), each on a scratch copy of the RTL in out/slips; prints the table and its figures, and
    returns 1 when a slip is not caught (a slip the cases do not catch is a failure of the bench's
    cases), else 0."""
    out = Path(out)
    cases = build_cases(bench_models(out))
    t0 = time.monotonic()
    slips = run_slips(cases, out / "slips")
    print(f"logic: the slips: {time.monotonic() - t0:.0f} s of wall time", flush=True)
    for name, value in slips.items():
        say(name, value)
    missed = slips["slips"] - slips["slips_caught"]
    if missed:
        print(f"logic: {missed} of {slips['slips']} slips NOT caught", flush=True)
    return int(missed > 0)


def cost_line() -> str:
    """The cost convention's last line: the process's wall time from its start and the user and system
    CPU of the process and of every child it has waited for (RUSAGE_SELF + RUSAGE_CHILDREN)."""
    import resource

    cpu = sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                               resource.getrusage(resource.RUSAGE_CHILDREN)))
    return f"# cost: wall_s={time.monotonic() - START_S:.1f} cpu_s={cpu:.1f}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("what", choices=["bench", "slips"], help="bench: the cases; slips: the slip table")
    parser.add_argument("--out", type=Path, default=None,
                        help="run folder (default: bench, $SIGNOFF_DIR or build/run/logic; slips, build/run/logic_slips)")
    args = parser.parse_args(argv)
    if args.out is None:
        args.out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic") if args.what == "bench" \
            else ROOT / "build" / "run" / "logic_slips"
    try:
        return run_bench(args.out) if args.what == "bench" else run_slip_table(args.out)
    finally:
        print(cost_line(), flush=True)


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.logic import logic_bench as _package_module

    sys.exit(_package_module.main())
