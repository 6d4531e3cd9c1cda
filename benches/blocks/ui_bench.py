"""The UI-spread bench: the four UI widths at the pad of bandboost_tx on transistors, after the
logic's correction, with the bench's quadrature error (the specification's UI-spread row), and the
pad run the corrector's model is made from.

    python3 benches/blocks/ui_bench.py run --corner ss --out DIR --term T --boost B [--seeds 1 2 3 4 5] [--jobs N]
    python3 benches/blocks/ui_bench.py plot DIR_tt DIR_ss DIR_ff --run NAME [--png docs/ui_widths.png]
    python3 benches/blocks/ui_bench.py mode-widths DIR_tt DIR_ss DIR_ff --out DIR   (the half-rate mode, no ngspice)

The deck (`deck`), a short bench rather than the whole lane: the bench's quadrature clocks (four
trapezoids 0..vdd, 15 ps edges, 6.25 GHz, through 100 ohm, phase k rising k/4 of a period after
ck0, ck90 and ck270 carrying the quadrature error) into bandboost_tx (circuits/bandboost_tx.sp; with
a mismatch seed, the copy bandboost.mismatch.seeded makes of it, whose draws cover every transistor
from the clock buffers to the pads: dcc, mux4, predrv, dcdrv, booster, and phase_det's cmp); words
d0..d15 through 100 ohm that change once: d even 1 and d odd 0 (q0 = 1, q1 = 0, q2 = 1, q3 = 0, the
pad carries 1010 and every UI boundary is a crossing) until T_SWITCH_S, then every bit inverted
(0101); the codes and the trims as `.param` values (code_term, code_boost, code_trim0..code_trim270,
perr0..perr3, tswitch), their bits static bench levels through 100 ohm; pe_strobe, cal_en and cal_strobe low;
100 uA into iref; 50 ohm from rref to ground; the logic's input pins on ckw, pe and cal (2 fF each);
the pads into 50 ohm a side to a bench supply at vdd (the driver benches' load).

The reading (`pad_reading`), from vd = v(pad_p) - v(pad_n): on 1010 over PERIODS whole periods after
T_MEASURE_S, UI 0 the first UI that starts after the rise of mux4's UI-0 selection pulse (one0, high
from the rise of ck0 to the rise of ck90 while q0 = 1), and on 0101 the same after t_measure2_s with
mux4's zero0 (q0 = 0). Each boundary k is a crossing twice: on 1010 boundaries 0 and 2 rise and 1 and
3 fall, on 0101 the other way round, so each boundary's crossing as a rise and as a fall (ps, in one
frame: the time after the last rise of ck0's bench source, the same on both patterns); the four UI
widths on each pattern; amp_v, half of vd's peak-to-peak on 1010 and 0101 (the pads' swing on the
UI pattern at the deck's boost code, the booster's peaks in it: not the settled swing the mean's
equation holds (seed 1 at ss: 312 mV at boost code 6, 123 mV at boost code 0, where 1010 does not
settle; the corrector stages at ss of 7866d17 and b36c7b1, transistors); it scales the detector's
reading per ps and dc_v's second term below, and the middle of a pattern's and its inverse's turns
cancels both to first order);
dc_v, the pads' offset, from the two patterns' means: for a linear driver mean(P) = dc_v + amp_v (2 H
/ T - 1) (bandboost.corrector), and H(1010) + H(0101) = T + sum(falls) - sum(rises), so
    dc_v = (mean(1010) + mean(0101)) / 2 - amp_v (sum(falls) - sum(rises)) / T.
Each UI's mean over the two patterns, less 40 ps, is its position error (what the trims move); half
the difference of its widths on 1010 and 0101 is its pulse-width distortion (what no trim moves:
a 1 against a 0, the driver's).

When the words change the pad follows at the serialiser's next word load (ser16to4 takes a word
437 to 454 ps after a rise of ckw) a period and the driver's latency later. The divider has no
reset; from the operating point it starts in the same state (the nominal run at ss of 2026-12-21,
transistors: ckw rises at 0.124, 0.761, 1.401 ns, the pad on 0101 from 1.39 ns with T_SWITCH_S
1.10 ns), and the first period after the change already agrees with the next ones within 0.16 ps,
the second within 0.02 ps. A deck whose 0101 window still holds 1010 (a divider started in another
state) is refused by the reading (UI 0 must start with a fall there) and run once more with the
0101 window a whole word period later (`LATE_WORD_S`); a deck that fails again fails.

`start_trims` gives the starting trims T0 of each sign of the quadrature error: the logic's rule
(logic_bench.expected_trims, which the RTL follows decision for decision) on the corner's nominal
model (logic_bench.corrector_model: the nominal delay table and detector and the logic bench's
nominal pad edges; no mismatch and no transistor run of its own). `pad_model` makes the corrector's
model of a seed and sign (bandboost.corrector.Corrector) from that seed's pad run of that sign at T0,
the termination code and boost code 0 (PAD_BOOST_CODE: the sequencer trains termination, then the
trims, then applies the boost code, so the detector sees the pads at boost code 0 while the trims
train; with the boost code first, seed 2 at ff read 27 mV of pad offset from the booster's rest
currents at code 6 and its 1010 visit timed out, the corrector stage at ff of 10b068e, transistors),
the corner's nominal delay table (clock_path.phase_delays: each phase's rise delay at every code; a
seed's delay steps differ from the nominal ones by about 0.1 ps over seeds, dcc_dly's header, and
its offsets are in the pad run's crossings), the nominal detector's figures (pd_bench.detector:
sense gain, offset, tau) and the seed's comparator offset (pd_bench.cmp_offset_v). The model is
linear in the nominal delay table about T0, which the nominal model puts near where the seed's
training ends: made at reference trims 16/16/16/16 (at ss the trims then moved 4 to 8 codes) the
model misplaced boundaries by 0.5 to 1 ps in an even/odd pattern, and seed 3 at +4 ps read 3.093 ps
(boundary 1 left 1.2 ps late; the corrector stage at ss of b36c7b1, transistors). Made at T0
(16/13/16/13 at +4 ps, 16/20/16/20 at -4 ps at ss), with the pad run and the judged deck both at
boost code 6, each UI's position at T1 from the model came within 0.46 ps of the judged deck's (the
corrector stage at ss of 7866d17, transistors; T1 was 1 to 3 codes from T0 in every seed and sign).
With the pad run at boost code 0 and the judged deck at the lane's code, the model's positions at T1
(boost code 0) came within 0.65 ps of the judged deck's at ss (boost code 6) and 0.48 ps at tt (boost
code 5): the boost code's own move of the positions is in that difference (the corrector stages at
ss and tt of 7774306, transistors). Each seed has one pad run, at +4 ps (PAD_QUADRATURE_PS); its
-4 ps model is made from it (`other_sign_model`): the run's crossings moved by the nominal delay
table from +4 ps's T0 to -4 ps's (8 codes on trim90 and trim270 at ss) and by the bench error's
change (-8 ps on boundaries 1 and 3). Against the seeds' own -4 ps pad runs of the clean-clone CI
run of 1c28063 (`compare-signs`, sign_check; transistors, no new simulation) the made model's
crossings came within 0.34 ps of the own model's (the seed's delay steps over those 8 codes are not
the nominal ones), the logic's rule gave the same trims in 8 of 15 cases (one code apart on one trim
in the other 7), and at the judged trims its widths came within 0.52 / 0.34 / 0.30 ps of the judged
deck's at tt / ss / ff against 0.33 / 0.29 / 0.26 ps from the own model.

`ui_spread_figures` is the specification's row. At the corner, ONE nominal delay table and ONE
nominal detector (or the caller's own) and from them T0 of each sign; for each seed its comparator's
offset, its one pad run (+4 ps, at that sign's T0, the termination code and boost code 0) and, for
each sign (+4 and -4 ps), its model (the pad run's, or made from it: other_sign_model), the logic's
training on it (the RTL in Icarus: benches/logic/logic_bench.py train) with the
lane's codes written (the boost code applied after the trims), trims T1, and the judged deck: the
same deck at T1 and the lane's codes (the termination code and the model's boost code), always run:
one ui_spread_ps a seed and sign, from 1010, every one judged. Only where the lane's boost code is 0,
the sign is +4 ps and T1 = T0 is the judged deck the pad run itself (the same deck: seed, sign, codes and trims; only
its title line differs), not run again (`pad_reused`); at any other boost code, or at -4 ps, the pad run is not
the judged configuration and is never judged. The pad runs need the termination code (the first
training) and T0 (the nominal table and detector), not the boost code: in the corrector stage they
start when both are there, beside the model's climb (lane.find_codes). The jobs go to a
concurrent.futures process pool of parallel_jobs() workers (MAX_PARALLEL, no more than the CPUs),
one ngspice or one training each; the record (ui_figures.json) keeps each job's wall time and CPU,
the pad runs' boost code, T0 and T1 of every seed and sign, the judged deck's position errors and
distortions, whether its pad run was reused, and when the pad runs started (pads_at_s, after the
pool's start). Beside each value the bench prints the judged deck's pulse-width distortion boundary
by boundary, ui_seedS_<sign>_distortion<k>_ps (boundary k's crossing as a fall less its crossing as
a rise, ps: what no trim corrects), and its pads' offset, ui_seedS_<sign>_pad_offset_mv (dc_v above;
the pad run's, at boost code 0, is ui_seedS_p4_pad_dc_mv; the -4 ps model's crossings at its T0,
made from that run, are ui_seedS_m4_model_rise<k>_ps and _model_fall<k>_ps), and over every seed and sign the
largest of each whatever its sign (ui_distortion_worst_ps, ui_uncorrected_distortion_worst_ps for the
UIs' half differences, ui_pad_offset_worst_mv) (`distortion_figures`).

The 12.5 Gb/s half-rate mode's UI widths come from the same seeds and signs with no deck of their
own. Each bit of the mode fills two quarter-rate slots (d0 = d1, d2 = d3), so only boundaries 0 and
2, the rises of ck0 and ck180 at trim0 and trim180, make data edges, and the mode's 10 pattern (1100
in the slots) rises at boundary 0 and falls at boundary 2. For each seed and sign: the logic's
training in the mode on the same model (`train_mode`: logic_bench.train with half=True, the RTL in
Icarus; the sequencer trains V0 alone, 1100 against 0011, trim180 against trim0), and `mode_widths`
on that seed and sign's judged deck: the mode's 1 from boundary 0's crossing as a rise (the deck's
1010) to boundary 2's crossing as a fall (its 0101), its 0 the rest of the period, as the 25 Gb/s
widths take each boundary on 1010 as that pattern makes it; where the mode's trim0 or trim180
differs from T1's the edge is moved by the nominal delay table (as other_sign_model moves a trim;
printed as mode_ui_seedS_<sign>_ck0_shift_ps and _ck180_shift_ps, 0 where the deck's edges are the
mode's). mode_ui_spread_ps is their difference, one a seed and sign in ui_spread_ps's order, and
mode_ui_spread_worst_ps the largest (`mode_figures`). What is not a deck in the mode: each edge
comes after a 40 ps bit of 1010 or 0101, not after the mode's 80 ps bits (the ISI before the
crossing differs); trim90 and trim270 are at T1, not the mode's codes (their phases make no data edge
in the mode, but they still switch mux4's branches); the boost code is the 25 Gb/s lane's, not the
mode's; and the analog blocks the mode powers down (the `half` pin) are powered. `ui_bench.py
mode-widths` makes the same figures from a stored stage's record (ui_figures.json: each case's model,
T1 and judged reading), the mode's trainings in Icarus and no ngspice (`mode_from_record`). On the
corrector stages of the clean-clone CI run of eb30fc4 (its judged decks, transistors; the mode's
trainings of 9115082 in Icarus, 2026-12-21) mode_ui_spread_worst_ps is 1.517 / 0.931 / 0.643 ps at
tt / ss / ff (the 25 Gb/s ui_spread_worst_ps of the same decks 1.158 / 1.322 / 0.868 ps); in each
of the 30 cases the mode's trim180 is T1's (V0 reads boundaries 0 and 2 alone and runs first from
the same codes in either mode), so no edge is moved; the ten trainings took 1.7 / 1.9 / 1.5 CPU-s.
The mode's 1 is the mean placement of boundary 2 against boundary 0 plus the mean of their
pulse-width distortions (fall less rise), which V0's pattern and inverse cancel and no trim moves:
at tt seed 2, +4 ps, -0.466 ps of placement (-0.221 ps the model's at T1, half a 0.78 ps code at
most; the rest the model against the deck at the lane's boost code) and -0.292 ps of distortion
make 79.242 / 80.758 ps.
"""
from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import json
import math
import multiprocessing
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bandboost import corrector, measure, mismatch, rawfile, spice  # noqa: E402

LEAVES = ["ser16to4", "mux4", "predrv", "dcdrv", "booster", "term", "pad_esd", "tcoil", "clkbuf", "bias",
          "rcal_rep", "cmp", "dcc_dly", "pd_sense"]
COMPOSITES = ["tx_drv", "rcal", "dcc", "phase_det", "bandboost_tx"]

UI_S = 40e-12
PERIOD_S = 4 * UI_S
WORD_PERIOD_S = 4 * PERIOD_S
CLOCK_EDGE_S = 15e-12
WORD_EDGE_S = 20e-12
SOURCE_OHM = 100.0
IREF_A = 100e-6
RREF_OHM = 50.0
LOAD_OHM = 50.0
PIN_F = 2e-15
# The deck starts from its operating point, so nothing moves before the first clock edge: ck0's
# source rises at CLOCK_START_S (0 s), phase k k/4 of a period later plus its error. With static
# words the pad carries 1010 from about 0.6 ns; at ss the period from 0.92 ns (clocks starting at
# 0.16 ns) was still 5 ps long and the next ones repeat to 0.1 ps: 1010 is read over PERIODS whole
# periods after T_MEASURE_S (0.84 ns with the clocks starting at 0), on time steps of at most
# TSTEP_MAX_S, and the periods must agree within SETTLED_PS (else the reading is refused as not
# settled). Against 3 periods from 0.9 ns on 1 ps steps, 2 ps steps moved the widths by at most
# 0.04 ps (tt); a 3 ps step moved them by up to 0.05 ps for 6 % less CPU: the step stays at 2 ps.
CLOCK_START_S = 0.0
T_MEASURE_S = 0.84e-9
SETTLED_PS = 0.3
PERIODS = 2
TSTEP_MAX_S = 2e-12
# The words change at T_SWITCH_S: the 1010 window (the first one0 rise after T_MEASURE_S, up to a
# period later, then PERIODS periods and UI 0's latency: it ends by 1.32 ns) closes before the
# earliest pad change a word load can make (the load, ser16to4's clock to q, one period through
# mux4 and the driver: about 0.24 ns after T_SWITCH_S; EARLIEST_CHANGE_S, checked). In the nominal
# run at ss (2026-12-21, transistors) the pad carried 0101 from 1.39 ns; its first whole period
# (from 1.55 ns) agreed with the later ones within 0.16 ps, the second within 0.02 ps. 0101 is read
# from the first zero0 rise after t_measure2_s(corner). zero0 rises only once q0 = 0, so its first rise
# after the change starts the change's own period, whose boundary 0 has no crossing (UI 3 before it
# and UI 0 are both 0); the reading starts at its second rise, the first whole period of 0101. The
# words reach mux4 a corner's divider phase after the load: in the 15 decks of each corner of the
# clean-clone CI run of 1c28063 (the corrector stages, transistors) zero0's first rises after the
# change were at 1.358-1.361 ns (ss), 1.661-1.664 ns (tt), 1.651-1.653 ns (ff), and the first whole
# period's at 1.518-1.521, 1.822-1.823, 1.811-1.813 ns. t_measure2_s is 38 to 53 ps before that rise
# (T_MEASURE2_SS_S 1.48 ns at ss, T_MEASURE2_S 1.77 ns elsewhere), and the run ends SELECT_WITHIN_S
# (80 ps) after t_measure2_s plus the window (window_end_s): a selection pulse that comes later than
# that is refused, not read on another period. The same 15 decks a corner read again on those windows
# (truncated at the shorter tstop) against their own reading of 1c28063: at tt and ff the same
# periods, the same figures; at ss, where 1c28063 read the second whole period (from 1.56 ns), each
# crossing moved by at most 0.066 ps, each 0101 width by 0.088 ps, the offset by 0.043 mV, the 1010
# widths not at all (their window is the same), for tstop 1.956 ns against 2.116 ns (ss) and 2.246
# against 2.276 ns (tt, ff). Before the vhp line held still the first whole period at ff was not
# settled (boundary 1 3.6 ps early, the corrector stage at ff of 7866d17, transistors).
T_SWITCH_S = 1.10e-9
# The judged deck reads 0101 over JUDGED_PERIODS_0101 whole period (the first whole one after the
# change; its 1010, which the row reads, over PERIODS with their settling check): its 0101 gives
# only the figures printed beside the row (each UI's position error and distortion, the boundaries'
# fall less rise, the pads' offset). The 30 judged decks of the clean-clone CI run of 1c28063 read
# so (transistors, truncated at the shorter run) gave 0101 widths within 0.023 / 0.173 / 0.009 ps
# (tt / ss / ff) of their own reading over two later periods (at ss the first whole period is not
# quite settled: the position errors and distortions move by at most half that, 0.087 ps), for
# tstop 2.086 / 1.796 / 2.086 ns against 2.246 / 1.956 / 2.246 ns. The pad runs, whose 0101
# crossings make the seeds' models and so the trims, keep PERIODS of 0101.
JUDGED_PERIODS_0101 = 1
EARLIEST_CHANGE_S = 0.2e-9
T_MEASURE2_S = 1.77e-9
T_MEASURE2_SS_S = 1.48e-9
SELECT_WITHIN_S = 80e-12
LATE_WORD_S = WORD_PERIOD_S
# UI 0 at the pad starts about 36 ps after the rise of its selection pulse (mux4's one0, from the
# rise of ck0: mux4's clock to output and the driver; a scratch run at tt; 28 ps at ss in the run
# of 2026-12-21). The pad's crossings come every UI, so UI 0's is looked for from half a UI before
# that latency: the first crossing from there must be a rise on 1010 (q0 = 1), a fall on 0101, and
# come within half a UI of LATENCY_S, or the reading is refused.
LATENCY_S = 36e-12
QUADRATURE_PS = (4.0, -4.0)
# Each seed's one pad run carries PAD_QUADRATURE_PS; the other sign's model is made from it
# (other_sign_model: the nominal delay table between the two signs' starting trims and the bench
# error between the signs). Checked on the two pad runs a seed of every seed and corner of the
# clean-clone CI run of 1c28063 (transistors, no new simulation: `ui_bench.py compare-signs`,
# sign_check, with the logic bench's emulation of the RTL's rule, which gave the RTL's trims in 30
# of 30 cases on the two-run models): the
# -4 ps model made from the +4 ps run put each boundary's crossing within 0.34 ps of the -4 ps
# run's own model at the judged deck's trims (0.05 to 0.34 ps over seeds and corners: the seed's own
# delay steps over the 8 codes between the signs' T0, which the nominal table does not carry); the
# logic's rule on it gave the same trims in 8 of 15 cases at -4 ps (7 one code apart on one trim);
# at the judged deck's trims its widths came within 0.52 / 0.34 / 0.30 ps (tt / ss / ff) of the
# judged deck's, against 0.33 / 0.29 / 0.26 ps from the -4 ps run's own model.
PAD_QUADRATURE_PS = 4.0
# The pad runs' boost code: the trims train at boost code 0 (the sequencer's order termination ->
# trims -> boost; Design failures, note 146), so the detector sees the pads there while they train.
PAD_BOOST_CODE = 0
# Jobs at once (one ngspice or one Icarus training each, one thread): at most MAX_PARALLEL, and no more
# than the CPUs this process may use. The total CPU does not depend on it; the wall time does.
MAX_PARALLEL = 4
RUN_TIMEOUT_S = 1800
# ngspice's matrix solver for the deck: its own sparse solver. KLU gave the same widths within 0.0001 ps
# in 8 to 11 % less CPU (seed 1 at tt, mid trims, +4 ps; scratch runs of 2026-12-20), but on seed 1 at
# -4 ps at tt its operating point failed gmin and source stepping and fell back to a transient
# operating point: 448 CPU seconds, where the sparse solver took 71 with no stepping (the corrector
# stage at tt of c1a3bc5). A deck that fails under KLU (solver="klu") is run again on the sparse solver.
SOLVER = "sparse"
# The trainer of the trims: "rtl", the logic's RTL in Icarus (logic_bench.train); "stand_in", the
# logic bench's Python emulation of the same rule (logic_bench.expected_trims), for tests: its
# figures are no row's and are printed under their own name (ui_spread_stand_in_ps).
TRAINER = "rtl"


def t_measure2_s(corner: str | None) -> float:
    """Where the corner's 0101 window starts looking for zero0's rise (the comment at T_MEASURE2_S)."""
    return T_MEASURE2_SS_S if corner == "ss" else T_MEASURE2_S


# Every deck reads its windows at the same times, whatever its boost code. The booster's filters return
# to vhp (the bias block: the follower's output through Riso, with Ndec's 13.7 to 20.4 pF on vhp),
# and when the pads start to switch from the deck's operating point (static words) the first edges'
# kicks move vhp by a few mV, given back in about 2 ns. With the former line (the follower and 1 pF)
# vhp fell from 234 to 107 mV and settled near 157 mV from 1.2 ns, and a deck at a boost code above 0
# read both windows a word period later (+28 % CPU a deck, failure note 159). On the present line, a
# judged-style deck at ff, boost code 7, termination 7, mid trims, +4 ps, no seed (scratch runs of
# 2026-12-21 on 5eb245f's circuits, transistors): the 1010 widths of each
# period from the one0 rise at 0.695 ns on are within 0.022 ps of the period from 1.655 ns (within
# 0.011 ps from 1.335 ns), and the deck read at these times against the same deck read a word period
# later gave 1010 widths within 0.010 ps, 0101 widths within 0.006 ps, crossings within 0.007 ps and
# the offset within 0.02 mV, for 89.7 CPU-s against 110.3 (failure note 164).


def window_times(corner: str | None, boost_code: int) -> dict[str, float]:
    """The UiSetup times of a deck at the corner and boost code: the 1010 window, the words' change
    and the 0101 window (the same at every boost code; the comment above)."""
    if isinstance(boost_code, bool) or not isinstance(boost_code, int) or not 0 <= boost_code < 8:
        raise ValueError(f"boost code {boost_code!r} is not 3 bits")
    return {"t_measure_s": T_MEASURE_S, "t_switch_s": T_SWITCH_S, "t_measure2_s": t_measure2_s(corner)}


def parallel_jobs() -> int:
    """MAX_PARALLEL, but no more than the CPUs this process may run on (bandboost.slots.cpus, its
    affinity; at least 1)."""
    from bandboost import slots

    return max(1, min(int(MAX_PARALLEL), slots.cpus()))


class UiBenchError(RuntimeError):
    """A deck that did not run, or a waveform from which the widths can't be read."""


class PatternError(UiBenchError):
    """The window of one pattern holds another (the words' change came a word period late)."""


@dataclass(frozen=True)
class UiSetup:
    term_code: int
    boost_code: int
    trims: tuple[int, int, int, int]        # phases 0, 90, 180, 270
    quadrature_ps: float = 4.0              # ck90 and ck270 late (ps) at the bench sources
    seed: int | None = None
    t_measure_s: float = T_MEASURE_S        # 1010 read from here
    t_switch_s: float = T_SWITCH_S          # the words change to 0101 here
    t_measure2_s: float = T_MEASURE2_S      # 0101 read from here
    periods: int = PERIODS
    tstep_max_s: float = TSTEP_MAX_S
    periods_0101: int | None = None         # 0101's whole periods read (None: periods)

    def __post_init__(self):
        if not 0 <= self.term_code < 32:
            raise ValueError(f"termination code {self.term_code} is not 5 bits")
        if not 0 <= self.boost_code < 8:
            raise ValueError(f"boost code {self.boost_code} is not 3 bits")
        if len(self.trims) != 4 or any(not 0 <= int(t) < 32 for t in self.trims):
            raise ValueError(f"four 5-bit trims, not {self.trims}")
        if not math.isfinite(self.quadrature_ps) or abs(self.quadrature_ps) > 20:
            raise ValueError(f"a quadrature error of {self.quadrature_ps} ps")
        if self.seed is not None and (isinstance(self.seed, bool) or not isinstance(self.seed, int) or self.seed < 0):
            raise ValueError(f"a seed is a non-negative integer or None, not {self.seed!r}")
        if self.periods < 1 or self.t_measure_s <= 0 or self.tstep_max_s <= 0:
            raise ValueError("periods, the measuring time and the time step must be positive")
        if self.periods_0101 is not None and (isinstance(self.periods_0101, bool)
                                              or not isinstance(self.periods_0101, int) or self.periods_0101 < 1):
            raise ValueError(f"0101's periods are a positive whole number or None, not {self.periods_0101!r}")
        if not self.t_measure_s < self.t_switch_s < self.t_measure2_s:
            raise ValueError("1010 is read before the words change, and 0101 after it")

    @property
    def n_0101(self) -> int:
        """0101's whole periods read."""
        return self.periods if self.periods_0101 is None else int(self.periods_0101)

    def window_end_s(self, t_from: float, periods: int | None = None) -> float:
        # the first selection pulse after t_from within SELECT_WITHIN_S (the reading refuses a later
        # one), UI 0's edge up to LATENCY_S + UI/2 after it, and the last of the periods' 4 x periods
        # + 1 crossings periods x PERIOD_S after that edge
        n = self.periods if periods is None else int(periods)
        return t_from + SELECT_WITHIN_S + n * PERIOD_S + LATENCY_S + UI_S / 2

    @property
    def tstop_s(self) -> float:
        # half a UI more for the last crossing's time steps
        return self.window_end_s(self.t_measure2_s, self.n_0101) + UI_S / 2

    @property
    def phase_error_s(self) -> tuple[float, float, float, float]:
        q = self.quadrature_ps * 1e-12
        return (0.0, q, 0.0, q)

    def late(self) -> "UiSetup":
        """The same deck with the 0101 window a word period later (the words' change one load late)."""
        return dataclasses.replace(self, t_measure2_s=self.t_measure2_s + LATE_WORD_S)


@dataclass(frozen=True)
class PadReading:
    """What the pad run reads (ps and V): each boundary's crossing as a rise and as a fall in one
    frame, the widths on each pattern, the pads' swing and offset."""

    rise_ps: tuple[float, float, float, float]
    fall_ps: tuple[float, float, float, float]
    widths_1010_ps: tuple[float, float, float, float]
    widths_0101_ps: tuple[float, float, float, float]
    amp_v: float
    dc_v: float
    latency_ps: float            # UI 0's start on 1010 after its selection pulse's rise

    @property
    def spread_ps(self) -> float:
        return measure.ui_spread(self.widths_1010_ps)

    @property
    def position_error_ps(self) -> tuple[float, ...]:
        """Each UI's mean over 1010 and 0101 less 40 ps: what the trims move."""
        return tuple((a + b) / 2 - UI_S * 1e12 for a, b in zip(self.widths_1010_ps, self.widths_0101_ps))

    @property
    def fall_minus_rise_ps(self) -> tuple[float, ...]:
        """Each boundary's crossing as a fall less its crossing as a rise (ps): the pulse-width
        distortion boundary by boundary (UI k's distortion_ps is minus or plus the mean of its two
        boundaries', by its sign on 1010). A pad offset dc_v moves every boundary's alike, by about
        2 dc_v over the slope of the crossing."""
        return tuple(f - r for r, f in zip(self.rise_ps, self.fall_ps))

    @property
    def distortion_ps(self) -> tuple[float, ...]:
        """Half of each UI's width on 1010 less its width on 0101: the pulse-width distortion (a 1
        against a 0), which no trim moves."""
        return tuple((a - b) / 2 for a, b in zip(self.widths_1010_ps, self.widths_0101_ps))


@dataclass(frozen=True)
class UiResult:
    widths_ps: tuple[float, float, float, float]   # on 1010 (the judged widths)
    spread_ps: float
    setup: UiSetup
    latency_ps: float       # UI 0's start at the pad after its selection pulse's rise
    reading: PadReading | None = None
    solver: str = "sparse"  # the matrix solver the deck ran on (SOLVER, or sparse after a KLU failure)
    late: bool = False      # the 0101 window moved a word period later (module docstring)


def deck(setup: UiSetup, top: str = "bandboost_tx", title: str = "bandboost-tx UI-spread bench",
         solver: str = SOLVER) -> str:
    """The deck text; it needs header.spice and cells.spice (and seeded.spice with a seed) beside it.
    Every code, trim, error and the switching time are `.param` values; solver: "klu" or "sparse"."""
    if solver not in ("klu", "sparse"):
        raise ValueError(f"no solver {solver!r}")

    def bit(name: str, k: int) -> str:
        # bit k of a code parameter, as a level: vdd * (floor((x + 0.5) / 2^k) - 2 floor((x + 0.5) / 2^(k+1))),
        # robust to a value read a hair off its integer (as alterparam may set it)
        return f"{{vdd*(floor(({name}+0.5)/{1 << k})-2*floor(({name}+0.5)/{2 << k}))}}"

    perr = " ".join(f"perr{k}={e:.6g}" for k, e in enumerate(setup.phase_error_s))
    trims = " ".join(f"code_trim{p}={int(t)}" for p, t in zip((0, 90, 180, 270), setup.trims))
    lines = [
        f"* {title}: trims {' '.join(str(t) for t in setup.trims)}, term {setup.term_code}, boost "
        f"{setup.boost_code}, ck90 and ck270 {setup.quadrature_ps:+g} ps late at the bench, "
        f"seed {setup.seed}; 1010, then 0101 from {setup.t_switch_s * 1e9:g} ns",
        ".include header.spice",
        ".include cells.spice",
        *[f".include $ROOT/circuits/{name}.sp" for name in COMPOSITES],
    ]
    if setup.seed is not None:
        lines.append(".include seeded.spice")
    lines += [f".param {perr}", f".param code_term={int(setup.term_code)} code_boost={int(setup.boost_code)} {trims}",
              f".param tswitch={setup.t_switch_s:.6g}",
              "Vdd vdd 0 {vdd}",
              "* bench quadrature clocks: trapezoids through 100 ohm; phase k rises k/4 of a period after ck0"]
    width = PERIOD_S / 2 - CLOCK_EDGE_S
    for k, name in enumerate(("0", "90", "180", "270")):
        lines.append(f"Vck{name} ckg{name} 0 PULSE(0 {{vdd}} {{{k * UI_S:.6g}+perr{k}+{CLOCK_START_S:.6g}}} "
                     f"{CLOCK_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} {width:.6g} {PERIOD_S:.6g})")
        lines.append(f"Rck{name} ckg{name} ckin{name} {SOURCE_OHM:g}")
    lines += ["* words: d even 1 and d odd 0 (1010 at the pad) until tswitch, then inverted (0101)",
              f"Vwa wa 0 PWL(0 {{vdd}} {{tswitch}} {{vdd}} {{tswitch+{WORD_EDGE_S:.6g}}} 0)",
              f"Vwb wb 0 PWL(0 0 {{tswitch}} 0 {{tswitch+{WORD_EDGE_S:.6g}}} {{vdd}})"]
    lines += [f"Rd{k} {'wa' if k % 2 == 0 else 'wb'} d{k} {SOURCE_OHM:g}" for k in range(16)]
    lines.append("* codes and trims, bit 0 first, and the strobes: static bench levels through 100 ohm")
    for name, pins, width_bits in (("code_term", "c", 5), ("code_boost", "b", 3)):
        for k in range(width_bits):
            lines += [f"V{pins}{k} {pins}{k}_s 0 {bit(name, k)}", f"R{pins}{k} {pins}{k}_s {pins}{k} {SOURCE_OHM:g}"]
    for phase in (0, 90, 180, 270):
        for k in range(5):
            lines += [f"Vt{phase}_{k} t{phase}_{k}_s 0 {bit(f'code_trim{phase}', k)}",
                      f"Rt{phase}_{k} t{phase}_{k}_s t{phase}_{k} {SOURCE_OHM:g}"]
    lines += [f"R{n} 0 {n} {SOURCE_OHM:g}" for n in ("idle", "half", "pe_strobe", "cal_en", "cal_strobe")]
    lines += [
        "* the logic's input pins",
        f"Cckw ckw 0 {PIN_F:.6g}",
        f"Cpe pe 0 {PIN_F:.6g}",
        f"Ccal cal 0 {PIN_F:.6g}",
        "* bench reference current and reference resistor",
        f"Iref vdd iref {IREF_A:.6g}",
        f"Rref rref 0 {RREF_OHM:g}",
        "Xtx " + " ".join(f"d{k}" for k in range(16)) + " ckw c0 c1 c2 c3 c4 b0 b1 b2 idle half ckin0 ckin90 ckin180 ckin270",
        "+ " + " ".join(f"t{p}_{k}" for p in (0, 90, 180, 270) for k in range(5)),
        f"+ pe_strobe pe iref rref cal_en cal_strobe cal pad_p pad_n vdd 0 {top}",
        "* the pads into 50 ohm a side to a bench supply at vdd",
        f"Rlp pad_p vfar {LOAD_OHM:g}",
        f"Rln pad_n vfar {LOAD_OHM:g}",
        "Vfar vfar 0 {vdd}",
        ".options method=trap",
        f".options {solver}",
        "* 1 Gohm from every node to ground, as in the lane deck (the serialiser's dynamic nodes)",
        ".options rshunt=1e9",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "* from the operating point: from initial conditions (uic) the bias lines charge their",
        "* decoupling at about 0.1 V a ns and the driver is still off at 1 ns (a scratch run at tt)",
        f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}",
        "write ui.raw v(pad_p) v(pad_n) v(xtx.xmux.one0) v(xtx.xmux.zero0)",
        "echo ui_bench_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def seeded_text(folder: Path, seed: int) -> tuple[str, str]:
    """The seed's copies of bandboost_tx's domains (bandboost.mismatch.seeded) from the run
    folder's cells and the composites: (text, the top to instantiate)."""
    text = (Path(folder) / "cells.spice").read_text()
    text += "\n" + "\n".join((spice.CIRCUITS / f"{name}.sp").read_text() for name in COMPOSITES)
    return mismatch.seeded(text, "bandboost_tx", seed)


# ---------------------------------------------------------------- the reading

def _crossings(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Times of v's crossings of 0 (linear between samples) and their directions (+1 rise, -1 fall)."""
    s = v > 0
    k = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[k] + (0.0 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc, np.where(v[k + 1] > v[k], 1, -1)


def _first_rise(t, sel, level: float, t_from: float, name: str) -> float:
    k = np.nonzero((sel[:-1] < level) & (sel[1:] >= level) & (t[1:] >= t_from))[0]
    if k.size == 0:
        raise UiBenchError(f"mux4's UI-0 selection pulse ({name}) never rises after {t_from:.4g} s")
    j = int(k[0])
    return float(t[j] + (level - sel[j]) * (t[j + 1] - t[j]) / (sel[j + 1] - sel[j]))


def _segment(t, vd, sel, setup: UiSetup, vdd: float, t_from: float, rising: bool, name: str,
             periods: int | None = None):
    """One pattern's window: (the 4 x periods + 1 crossing times from UI 0's start, the widths (s),
    latency (s), vd's peak-to-peak and mean over the whole periods; periods: the whole periods
    read, setup.periods unless given)."""
    n = setup.periods if periods is None else int(periods)
    t_sel = _first_rise(t, sel, vdd / 2, t_from, name)
    # the first crossing's direction before the widths: a window that starts on the change (its UI 0
    # held by the other pattern, or with no crossing there) is the other pattern, to be read later
    tc_all, dir_all = _crossings(t, vd)
    first = dir_all[tc_all >= t_sel + LATENCY_S - UI_S / 2]
    if first.size and (first[0] > 0) != rising:
        raise PatternError(f"on {name} the pad's first crossing after UI 0's selection {'falls' if rising else 'rises'}: "
                           f"not {name} there (pads or data swapped, a latency off by more than half a UI, or the "
                           f"words' change not where the deck expects it)")
    # after the pattern's check (a window on the change is the other pattern, read again later): a
    # pulse later than SELECT_WITHIN_S leaves the window past the deck's end (window_end_s)
    if t_sel - t_from > SELECT_WITHIN_S:
        raise UiBenchError(f"on {name} mux4's UI-0 selection pulse rises {(t_sel - t_from) * 1e12:.4g} ps after "
                           f"{t_from:.4g} s, not within {SELECT_WITHIN_S * 1e12:g} ps: the deck ends before its "
                           f"window would")
    try:
        w = measure.ui_widths(t, vd, PERIOD_S, t_sel + LATENCY_S - UI_S / 2, n)
    except ValueError as error:
        raise UiBenchError(f"the pad's UI widths on {name} can't be read: {error}") from error
    if w.rising_first != rising:
        raise PatternError(f"on {name} the pad's first crossing after UI 0's selection {'falls' if rising else 'rises'}: "
                           f"not {name} there (pads or data swapped, a latency off by more than half a UI, or the "
                           f"words' change not where the deck expects it)")
    latency = w.t0_s - t_sel
    if abs(latency - LATENCY_S) >= UI_S / 2:
        raise UiBenchError(f"on {name} the pad crosses {latency * 1e12:.3g} ps after UI 0's selection, not within "
                           f"half a UI of {LATENCY_S * 1e12:g} ps: UI 0's edge can't be told")
    each = [measure.ui_widths(t, vd, PERIOD_S, w.t0_s - UI_S / 2 + p * PERIOD_S, 1).widths_s
            for p in range(n)]
    moved = max(abs(a - b) for row in each for a, b in zip(row, each[0])) * 1e12
    if moved > SETTLED_PS:
        raise UiBenchError(f"on {name} the pad's widths move by {moved:.3g} ps from period to period: not settled")
    tc, direction = _crossings(t, vd)
    keep = tc >= w.t0_s - 1e-15
    tc, direction = tc[keep][: 4 * n + 1], direction[keep][: 4 * n + 1]
    expect = np.array([1 if (k % 2 == 0) == rising else -1 for k in range(tc.size)])
    if tc.size < 4 * n + 1 or np.any(direction != expect):
        raise UiBenchError(f"on {name} the pad's crossings do not alternate from UI 0's start")
    t0, t1 = tc[0], tc[0] + n * PERIOD_S
    m = (t > t0) & (t < t1)
    if np.count_nonzero(m) < 8 or t1 > t[-1]:
        raise UiBenchError(f"on {name} too few samples over the periods read")
    # the mean over whole periods, exactly from t0 to t1 (the ends interpolated)
    tt = np.concatenate(([t0], t[m], [t1]))
    vv = np.concatenate(([np.interp(t0, t, vd)], vd[m], [np.interp(t1, t, vd)]))
    mean = float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t1 - t0))
    pp = float(vv.max() - vv.min())
    return tc, w.widths_s, latency, pp, mean


def pad_reading(t, vd, one0, zero0, setup: UiSetup, vdd: float) -> PadReading:
    """The pad run's reading (module docstring) from the time, vd and mux4's UI-0 selection pulses
    (one0 on 1010, zero0 on 0101). Refused (UiBenchError): a missing or garbled input, a window with
    a crossing missing or extra, a first crossing of the wrong direction (PatternError: swapped
    rises and falls, or the other pattern), a latency off by half a UI or more, widths that still
    move from period to period."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    one0 = np.asarray(one0, dtype=float)
    zero0 = np.asarray(zero0, dtype=float)
    if t.ndim != 1 or t.size < 16 or not (vd.shape == one0.shape == zero0.shape == t.shape):
        raise UiBenchError("the time, the pads and the selection pulses must be 1-D and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vd)) and np.all(np.diff(t) > 0)):
        raise UiBenchError("the waveform holds a value that is not finite, or its time does not rise")
    if not vdd > 0:
        raise UiBenchError("vdd must be positive")
    a_tc, a_w, latency, a_pp, a_mean = _segment(t, vd, one0, setup, vdd, setup.t_measure_s, True, "1010")
    if a_tc[-1] >= setup.t_switch_s + EARLIEST_CHANGE_S:
        raise UiBenchError("the 1010 window runs past the earliest pad change the words' change can make")
    after = t[1:] >= setup.t_measure2_s
    if (not np.any((zero0[:-1] < vdd / 2) & (zero0[1:] >= vdd / 2) & after)
            and np.any((one0[:-1] < vdd / 2) & (one0[1:] >= vdd / 2) & after)):
        # no 0101 selection in the deck after t_measure2_s, one0 still selecting: the words' change
        # came later than the deck expects, the other pattern (read again a word period later)
        raise PatternError("on 0101 only 1010's selection pulse rises after the window's start: the words' change "
                           "not where the deck expects it")
    b_tc, b_w, _, b_pp, b_mean = _segment(t, vd, zero0, setup, vdd, setup.t_measure2_s, False, "0101",
                                          setup.n_0101)
    # the frame: ps after the last rise of ck0's bench source before boundary 0 on 1010; 0101's
    # periods are placed in the same frame (boundary 0 within half a period of 1010's)
    n_a = math.floor((a_tc[0] - CLOCK_START_S) / PERIOD_S)
    b0_a = a_tc[0] - CLOCK_START_S - n_a * PERIOD_S
    n_b = round((b_tc[0] - CLOCK_START_S - b0_a) / PERIOD_S)

    def frame(tc, n, periods):
        x = np.array([tc[4 * p + k] - CLOCK_START_S - (n + p) * PERIOD_S
                      for p in range(periods) for k in range(4)]).reshape(periods, 4)
        return x.mean(axis=0) * 1e12

    fa, fb = frame(a_tc, n_a, setup.periods), frame(b_tc, n_b, setup.n_0101)
    rise = tuple(float(fa[k] if k % 2 == 0 else fb[k]) for k in range(4))
    fall = tuple(float(fb[k] if k % 2 == 0 else fa[k]) for k in range(4))
    amp = (a_pp + b_pp) / 4.0
    dc = (a_mean + b_mean) / 2.0 - amp * (sum(fall) - sum(rise)) / (PERIOD_S * 1e12)
    return PadReading(rise_ps=rise, fall_ps=fall, widths_1010_ps=tuple(x * 1e12 for x in a_w),
                      widths_0101_ps=tuple(x * 1e12 for x in b_w), amp_v=float(amp), dc_v=float(dc),
                      latency_ps=float(latency * 1e12))


def distortion_figures(tag: str, reading: PadReading) -> dict[str, float]:
    """The judged deck's pulse-width distortion and pad offset under the names the bench prints
    beside its spread: {tag}_distortion{k}_ps, boundary k's fall less its rise (ps; k = 0 .. 3,
    PadReading.fall_minus_rise_ps), and {tag}_pad_offset_mv, the pads' offset (mV; PadReading.dc_v).
    A boundary's figure also carries any shift of the 0101 window's whole pattern against 1010's
    (+s at the boundaries that fall on 0101, 0 and 2, -s at 1 and 3), which no width sees: the
    nominal deck at ss, boost code 7, termination 25, trims 16 reads +0.21 / -0.19 / +0.19 / -0.17 ps
    with each UI's distortion within 0.02 ps of 0 (a scratch run of 2026-12-21 on d97d99a's
    circuits, transistors); the
    UIs' own distortion is {tag}_uncorrected_distortion<k>_ps. A reading without four finite rises
    and falls or a finite offset raises UiBenchError: a figure that can't be made is no figure."""
    try:
        rise = [float(x) for x in reading.rise_ps]
        fall = [float(x) for x in reading.fall_ps]
        dc = float(reading.dc_v)
    except (AttributeError, TypeError, ValueError) as error:
        raise UiBenchError(f"{tag}: no pad reading to take the distortion from ({error})") from error
    if len(rise) != 4 or len(fall) != 4 or not all(math.isfinite(x) for x in rise + fall + [dc]):
        raise UiBenchError(f"{tag}: the reading needs four finite rises and falls and a finite offset, not "
                           f"{rise}, {fall}, {dc}")
    figs = {f"{tag}_distortion{k}_ps": fall[k] - rise[k] for k in range(4)}
    figs[f"{tag}_pad_offset_mv"] = dc * 1e3
    return figs


def simulate(folder: Path, corner: str | None, setup: UiSetup, title: str = "bandboost-tx UI-spread bench",
             prepared: bool = False) -> UiResult:
    """Prepare the run folder (unless prepared), run the deck, read the pads (pad_reading); a deck
    whose 0101 window holds 1010 runs once more with the window a word period later."""
    folder = Path(folder)
    if not prepared:
        spice.prepare(folder, corner, LEAVES)
    top = "bandboost_tx"
    if setup.seed is not None:
        text, top = seeded_text(folder, setup.seed)
        (folder / "seeded.spice").write_text(
            f"* generated by benches/blocks/ui_bench.py (bandboost.mismatch.seeded, seed {setup.seed}); "
            f"not committed\n" + text)
    try:
        return _run_and_read(folder, setup, top, title)
    except PatternError as error:
        log = folder / "ui.log"
        if log.is_file():
            log.replace(folder / "ui_early.log")
        try:
            return _run_and_read(folder, setup.late(), top, title, late=True)
        except UiBenchError as again:
            raise again from error


def _run_and_read(folder: Path, setup: UiSetup, top: str, title: str, late: bool = False) -> UiResult:
    solver = SOLVER
    spice.place_deck(folder, "ui.sp", deck(setup, top, title, solver))
    try:
        spice.run(folder, "ui.sp", timeout_s=RUN_TIMEOUT_S, expect=["ui_bench_done"])
    except spice.SpiceError as error:
        if solver != "klu":
            raise
        # an operating point with many nonlinear devices can fail under KLU: the same deck once more
        # on ngspice's own sparse solver (a deck that fails there too fails); its log is kept
        log = folder / "ui.log"
        if log.is_file():
            log.replace(folder / "ui_klu.log")
        solver = "sparse"
        spice.place_deck(folder, "ui.sp", deck(setup, top, title, solver))
        try:
            spice.run(folder, "ui.sp", timeout_s=RUN_TIMEOUT_S, expect=["ui_bench_done"])
        except spice.SpiceError as again:
            raise again from error
    raw = rawfile.read(folder / "ui.raw")
    vd = raw.vec("v(pad_p)") - raw.vec("v(pad_n)")
    reading = pad_reading(raw.time, vd, raw.vec("v(xtx.xmux.one0)"), raw.vec("v(xtx.xmux.zero0)"), setup,
                          _vdd(folder))
    return UiResult(widths_ps=reading.widths_1010_ps, spread_ps=reading.spread_ps, setup=setup,
                    latency_ps=reading.latency_ps, reading=reading, solver=solver, late=late)


def _vdd(folder: Path) -> float:
    """The supply of the run folder's header (its `.param vdd=...` line)."""
    import re

    text = (Path(folder) / "header.spice").read_text()
    m = re.findall(r"\bvdd\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise UiBenchError("the header gives no vdd")
    return float(m[-1])


# ---------------------------------------------------------------- the corrector's model

def pad_model(reading: PadReading, delays, det, cmp_offset_v: float, corner: str, seed: int | None,
              quadrature_ps: float, *, ref_trims, source: str = "") -> corrector.Corrector:
    """The corrector's model of one seed and sign: the pad run's crossings (at ref_trims, the trims
    the pad run was made at, with the quadrature error it carried), the nominal delay table's rise
    delays (delays.rise_ps[phase][code]), the nominal detector's sense gain, offset and tau (det:
    pd_bench.Detector) and the seed's comparator offset (V)."""
    if getattr(delays, "seed", None) is not None or getattr(det, "seed", None) is not None:
        raise ValueError("the delay table and the detector are the nominal ones (no mismatch)")
    if getattr(delays, "corner", corner) != corner or getattr(det, "corner", corner) != corner:
        raise ValueError(f"the nominal blocks must be of {corner}")
    return corrector.Corrector(
        corner=corner, seed=seed, quadrature_ps=float(quadrature_ps),
        delay_ps=tuple(tuple(float(x) for x in row) for row in delays.rise_ps),
        ref_trims=tuple(int(c) for c in ref_trims), pad_rise_ps=tuple(reading.rise_ps),
        pad_fall_ps=tuple(reading.fall_ps), amp_v=float(reading.amp_v), dc_v=float(reading.dc_v),
        sense_gain=float(det.sense_gain), sense_offset_v=float(det.sense_offset_v),
        cmp_offset_v=float(cmp_offset_v), tau_ns=float(det.tau_ns), source=source)


def position_widths_ps(model: corrector.Corrector, trims) -> tuple[float, float, float, float]:
    """The four UI widths (ps, UI slot k from q<k>) between the boundaries' positions at the trims,
    as the corrector's model places them: boundary k at the mean of its crossing as a rise and as a
    fall (model.rise_ps, model.fall_ps), UI k from boundary k to boundary k + 1 (boundary 4 is
    boundary 0 a period on). The mean leaves out the driver's pulse-width distortion (a rise against
    a fall, half their difference), which the link model's own rise and fall steps carry: these are
    the widths bandboost.model (7d) puts the lane's edges on."""
    pos = [0.5 * (model.rise_ps(k, trims) + model.fall_ps(k, trims)) for k in range(4)]
    pos.append(pos[0] + corrector.PERIOD_PS)
    return tuple(float(pos[k + 1] - pos[k]) for k in range(4))  # type: ignore[return-value]


def other_sign_model(model: corrector.Corrector, quadrature_ps: float, ref_trims,
                     source: str = "") -> corrector.Corrector:
    """The corrector's model of a seed at another bench quadrature error, made from the model of its
    pad run (model: its crossings at model.ref_trims with model.quadrature_ps): the same seed, pads
    and detector, each boundary k moved by the model's (nominal) delay table from the run's trims to
    ref_trims, delay_ps[k][ref_trims[k]] - delay_ps[k][model.ref_trims[k]], and by the bench error's
    change on its phase (ck90 and ck270 carry the error: boundaries 1 and 3 move by quadrature_ps -
    model.quadrature_ps), its rise and its fall alike. The result is a model about ref_trims (the
    other sign's starting trims), equal to the run's model moved at any trims. Trims that are not
    four 5-bit codes or a quadrature error that is not finite raise ValueError."""
    if not isinstance(model, corrector.Corrector):
        raise TypeError("the model is a bandboost.corrector.Corrector")
    q = float(quadrature_ps)
    if not math.isfinite(q) or abs(q) > 20:
        raise ValueError(f"a quadrature error of {quadrature_ps!r} ps")
    ref = tuple(ref_trims)
    if len(ref) != 4 or any(isinstance(c, bool) or int(c) != c or not 0 <= c <= 31 for c in ref):
        raise ValueError(f"four 5-bit trims, not {ref_trims!r}")
    ref = tuple(int(c) for c in ref)
    from benches.logic import logic_bench

    # the bench error's change on each phase between the run's sign and this one
    err = [a - b for a, b in zip(logic_bench.bench_error_ps(q), logic_bench.bench_error_ps(model.quadrature_ps))]
    shift = [model.delay_ps[k][ref[k]] - model.delay_ps[k][model.ref_trims[k]] + err[k] for k in range(4)]
    return dataclasses.replace(
        model, quadrature_ps=q, ref_trims=ref,
        pad_rise_ps=tuple(float(model.pad_rise_ps[k] + shift[k]) for k in range(4)),
        pad_fall_ps=tuple(float(model.pad_fall_ps[k] + shift[k]) for k in range(4)),
        source=source or f"{model.source}; moved to {q:+g} ps and trims {'/'.join(map(str, ref))} by the nominal "
                         f"delay table and the bench error")


def start_trims(delays, det, corner: str, signs=QUADRATURE_PS) -> dict[float, tuple[int, int, int, int]]:
    """The starting trims T0 of each of the bench's quadrature errors (signs, ps): {quadrature_ps: (16, t90,
    t180, t270)}, the logic's rule (logic_bench.expected_trims, the emulation the RTL matches decision
    for decision) on the corner's nominal model: logic_bench.corrector_model on the nominal delay
    table (delays.rise_ps) and the nominal detector (det: sense gain, offset, tau, comparator
    offset), with the logic bench's nominal pad edges (boundary k at 40 k ps + the bench error + the
    delay at trim 16 + PAD_LATENCY_PS, no distortion, +-PAD_AMP_V about 0). No mismatch, no
    transistor run of its own: it is where a seed's pad run is made, near where its training ends."""
    from benches.logic import logic_bench

    if getattr(delays, "seed", None) is not None or getattr(det, "seed", None) is not None:
        raise ValueError("the starting trims come from the nominal blocks (no mismatch)")
    if getattr(delays, "corner", corner) != corner or getattr(det, "corner", corner) != corner:
        raise ValueError(f"the nominal blocks must be of {corner}")
    out = {}
    for q in signs:
        q = float(q)
        m = logic_bench.corrector_model(delays, det, q, source=f"the nominal delay table and detector at {corner}, "
                                                               f"the logic bench's nominal pad edges")
        try:
            t90, t180, t270 = logic_bench.expected_trims(m)
        except ValueError as error:
            raise UiBenchError(f"the logic's rule times out on the nominal model at {q:+g} ps: {error}") from error
        out[q] = (logic_bench.MID_CODE, int(t90), int(t180), int(t270))
    return out


@dataclass(frozen=True)
class Trained:
    trims: tuple[int, int, int, int]
    flags: dict
    trainer: str


def train(folder: Path, corner: str, model: corrector.Corrector, boost_code: int, term_code: int) -> Trained:
    """The trims the logic finds on the model: TRAINER "rtl", the RTL in Icarus (logic_bench.train,
    the termination code written with its override, the boost code before start); "stand_in", the
    logic bench's Python emulation of the same rule (logic_bench.expected_trims; trim0 at 16)."""
    from benches.logic import logic_bench

    if TRAINER not in ("rtl", "stand_in"):
        raise ValueError(f"TRAINER is rtl or stand_in, not {TRAINER!r}")
    if not hasattr(logic_bench, "expected_trims"):
        raise UiBenchError("the logic bench does not train on bandboost.corrector.Corrector yet "
                           "(no logic_bench.expected_trims): the row can't be made")
    if TRAINER == "stand_in":
        try:
            t90, t180, t270 = logic_bench.expected_trims(model)
        except ValueError as error:
            raise UiBenchError(f"the emulation times out on this model: {error}") from error
        return Trained((16, int(t90), int(t180), int(t270)), {}, "stand_in")
    result = logic_bench.train(Path(folder), corner, None, 0.0, int(boost_code), model, int(term_code))
    return Trained(tuple(int(t) for t in result.trims), dict(result.flags), "rtl")


# ---------------------------------------------------------------- the half-rate mode's UI widths

# The 12.5 Gb/s half-rate mode (CTRL.half = 1): each bit fills two of mux4's quarter-rate slots (d0 = d1,
# d2 = d3 of each 4-UI group), so only boundaries 0 and 2, made from the rises of ck0 and ck180 at trim0
# and trim180, carry data edges (MODE_EDGES); boundaries 1 and 3 (ck90, ck270) join two equal slots.
# The mode's 10 pattern is 1100 in the slots: it rises at boundary 0 and falls at boundary 2, and its
# two UIs are 80 ps each at nominal (MODE_UI_PS).
MODE_EDGES = (0, 2)
MODE_UI_PS = 2 * UI_S * 1e12
# A width further than this from MODE_UI_PS can't be boundary 0's rise to boundary 2's fall of one
# period (a crossing of boundary 1 or 3 in its place is 40 ps off): the reading is refused.
MODE_WIDTH_OFF_PS = UI_S * 1e12 / 2


@dataclass(frozen=True)
class ModeWidths:
    """The half-rate mode's two UI widths (ps) on its 10 pattern, from a judged deck's crossings."""

    widths_ps: tuple[float, float]    # the 1 (boundary 0's rise to boundary 2's fall), then the 0 (to the next rise)
    rise0_ps: float                   # boundary 0's crossing as a rise at the mode's trims (ps in the deck's frame)
    fall2_ps: float                   # boundary 2's crossing as a fall at the mode's trims
    shift_ps: tuple[float, float]     # ck0's and ck180's edges moved from the deck's trims to the mode's (0: equal)

    @property
    def spread_ps(self) -> float:
        return float(max(self.widths_ps) - min(self.widths_ps))


def _five_bit_trims(trims, what: str) -> tuple[int, int, int, int]:
    t = tuple(trims)
    if len(t) != 4 or any(isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= 31 for c in t):
        raise ValueError(f"{what}: four 5-bit trims, not {trims!r}")
    return tuple(int(c) for c in t)  # type: ignore[return-value]


def mode_widths(reading: PadReading, deck_trims, mode_trims, delay_ps) -> ModeWidths:
    """The half-rate mode's two UI widths from a judged deck's reading (PadReading: each boundary's
    crossing as a rise, from its 1010 or 0101, and as a fall, in one frame), the deck's trims (T1),
    the trims the logic's training in the mode left, and the nominal delay table
    (delay_ps[phase][code], each phase's rise delay).

    The mode's 10 pattern (1100 in the quarter-rate slots) rises at boundary 0 (the rise of ck0) and
    falls at boundary 2 (the rise of ck180), so, as the 25 Gb/s widths take each boundary on 1010 as
    that pattern makes it, its 1 is boundary 0's crossing as a rise (the deck's 1010) to boundary
    2's crossing as a fall (the deck's 0101), and its 0 the rest of the period:
        w1 = fall_2 - rise_0,   w0 = 160 ps - w1
    Where the mode's trim0 or trim180 differs from the deck's, that edge is moved by the nominal
    table, delay_ps[k][mode] - delay_ps[k][deck] (as other_sign_model moves a trim; shift_ps says by
    how much, 0 where the trims are equal and the deck's edges are the mode's). The mode's trim90
    and trim270 make no data edge and are not read. A reading without four finite rises and falls, a
    table that is not 4 rising rows of 32 finite delays, or a width more than MODE_WIDTH_OFF_PS from
    80 ps raises UiBenchError; trims that are not four 5-bit codes raise ValueError."""
    deck = _five_bit_trims(deck_trims, "the deck's trims")
    mode = _five_bit_trims(mode_trims, "the mode's trims")
    try:
        rise = [float(x) for x in reading.rise_ps]
        fall = [float(x) for x in reading.fall_ps]
    except (AttributeError, TypeError, ValueError) as error:
        raise UiBenchError(f"no pad reading to take the mode's widths from ({error})") from error
    if len(rise) != 4 or len(fall) != 4 or not all(math.isfinite(x) for x in rise + fall):
        raise UiBenchError(f"the mode's widths need four finite rises and falls, not {rise}, {fall}")
    try:
        table = [[float(x) for x in row] for row in delay_ps]
    except (TypeError, ValueError) as error:
        raise UiBenchError(f"the delay table can't be read ({error})") from error
    if (len(table) != 4 or any(len(row) != 32 for row in table)
            or not all(math.isfinite(x) for row in table for x in row)
            or any(b <= a for row in table for a, b in zip(row, row[1:]))):
        raise UiBenchError("the delay table is 4 phases of 32 finite rising delays")
    shift = tuple(table[k][mode[k]] - table[k][deck[k]] for k in MODE_EDGES)
    rise0 = rise[0] + shift[0]
    fall2 = fall[2] + shift[1]
    w1 = fall2 - rise0
    widths = (w1, PERIOD_S * 1e12 - w1)
    if any(abs(w - MODE_UI_PS) > MODE_WIDTH_OFF_PS for w in widths):
        raise UiBenchError(f"the mode's widths {widths[0]:.4g} / {widths[1]:.4g} ps (boundary 0's rise at "
                           f"{rise0:.4g}, boundary 2's fall at {fall2:.4g} ps) are not two UIs of about "
                           f"{MODE_UI_PS:g} ps")
    return ModeWidths(widths_ps=(float(widths[0]), float(widths[1])), rise0_ps=float(rise0), fall2_ps=float(fall2),
                      shift_ps=(float(shift[0]), float(shift[1])))


def train_mode(folder: Path, corner: str, model: corrector.Corrector, boost_code: int, term_code: int) -> Trained:
    """The trims the logic finds in the half-rate mode on the model: TRAINER "rtl", the RTL in
    Icarus (logic_bench.train with half=True: the termination code written with its override, the
    boost code when the sequencer asks for it; the sequencer trains V0 alone, trim180 against trim0,
    and leaves trim90 and trim270 at mid-code 16); "stand_in", the logic bench's Python emulation of
    the same rule (logic_bench.emulate_trims with half=True). The trims are trained before the boost
    step, so the boost code written does not enter them. A logic bench that does not train in the
    mode raises UiBenchError."""
    import inspect

    from benches.logic import logic_bench

    if TRAINER not in ("rtl", "stand_in"):
        raise ValueError(f"TRAINER is rtl or stand_in, not {TRAINER!r}")
    if TRAINER == "stand_in":
        walk = logic_bench.emulate_trims(model.pe, half=True)
        flags = {f"trim{90 * k}_timeout": int(k in walk.timed_out) for k in (1, 2, 3)}
        return Trained(tuple(int(t) for t in walk.trims), flags, "stand_in")
    if "half" not in inspect.signature(logic_bench.train).parameters:
        raise UiBenchError("the logic bench does not train in the half-rate mode (logic_bench.train has no half): "
                           "the mode's widths can't be made")
    result = logic_bench.train(Path(folder), corner, None, 0.0, int(boost_code), model, int(term_code), half=True)
    return Trained(tuple(int(t) for t in result.trims), dict(result.flags), "rtl")


def mode_figures(cases: list[dict]) -> dict:
    """The mode's figures from its cases, in the row's order (each: seed, quadrature_ps, mode: its
    ModeWidths, mode_trained: its Trained): mode_ui_spread_ps, one a seed and sign (under
    mode_ui_spread_stand_in_ps where a training was the stand-in's), mode_ui_spread_worst_ps the
    largest; as information each case's two widths (width0 the 1 of the 10 pattern, width1 its 0),
    the mode's trims, its trims' time-outs and the shifts of ck0's and ck180's edges from the deck's
    trims. No case, or a case without its widths or training, raises UiBenchError."""
    if not cases:
        raise UiBenchError("no case to make the mode's widths from")
    try:
        stand_in = any(c["mode_trained"].trainer != "rtl" for c in cases)
        row = "mode_ui_spread_stand_in_ps" if stand_in else "mode_ui_spread_ps"
        figs: dict = {row: []}
        for c in cases:
            mode, trained = c["mode"], c["mode_trained"]
            tag = f"mode_ui_seed{int(c['seed'])}_{_tag(float(c['quadrature_ps']))}"
            figs[row].append(mode.spread_ps)
            for k in range(2):
                figs[f"{tag}_width{k}_ps"] = mode.widths_ps[k]
            for phase, trim in zip((0, 90, 180, 270), trained.trims):
                figs[f"{tag}_trim{phase}"] = int(trim)
            figs[f"{tag}_trim_timeouts"] = sum(int(bool(v)) for k, v in trained.flags.items() if k.startswith("trim"))
            figs[f"{tag}_ck0_shift_ps"] = mode.shift_ps[0]
            figs[f"{tag}_ck180_shift_ps"] = mode.shift_ps[1]
    except (KeyError, AttributeError, TypeError) as error:
        raise UiBenchError(f"a mode case without its widths or training: {error!r}") from error
    figs["mode_ui_spread_stand_in_worst_ps" if stand_in else "mode_ui_spread_worst_ps"] = max(figs[row])
    return figs


def mode_notes(figs: dict) -> list[str]:
    """One line a seed and sign from mode_figures' figures: its value, its two widths, the mode's
    trims and whether ck0's and ck180's edges are the deck's. A figure missing raises KeyError."""
    row = figs["mode_ui_spread_ps"] if "mode_ui_spread_ps" in figs else figs["mode_ui_spread_stand_in_ps"]
    tags = [name[: -len("_ck180_shift_ps")] for name in figs
            if name.startswith("mode_ui_seed") and name.endswith("_ck180_shift_ps")]   # in the row's order
    if len(row) != len(tags):
        raise KeyError(f"{len(row)} values and {len(tags)} seeds and signs")
    lines = []
    for value, tag in zip(row, tags):
        seed, sign = tag.split("_")[2:4]
        q = (1 if sign[0] == "p" else -1) * float(sign[1:])
        trims = "/".join(str(int(figs[f"{tag}_trim{p}"])) for p in (0, 90, 180, 270))
        moved = [(name, figs[f"{tag}_{name}_shift_ps"]) for name in ("ck0", "ck180")]
        moved = [f"{name}'s edge moved {s:+.3f} ps by the nominal delay table" for name, s in moved if s != 0.0]
        timeouts = int(figs[f"{tag}_trim_timeouts"])
        lines.append(f"{seed} {q:+g} ps: mode {float(value):.3f} ps ({figs[f'{tag}_width0_ps']:.3f} / "
                     f"{figs[f'{tag}_width1_ps']:.3f} ps); mode trims {trims}; "
                     + ("; ".join(moved) if moved else "ck0's and ck180's edges the judged deck's")
                     + (f"; {timeouts} trim visit(s) timed out, the safe code left" if timeouts else ""))
    return lines


# ---------------------------------------------------------------- the specification's row

def _tag(quadrature_ps: float) -> str:
    return f"{'p' if quadrature_ps > 0 else 'm'}{abs(quadrature_ps):g}"


def _fields(obj) -> dict:
    """A dataclass's fields for the record."""
    if dataclasses.is_dataclass(obj):
        return {k: (dict((str(a), b) for a, b in v.items()) if isinstance(v, dict) else v)
                for k, v in dataclasses.asdict(obj).items()}
    return {}


def _commit() -> str:
    """The project's commit for a run's record (short hash, "+changes" when the tree differs), or "?"."""
    import subprocess

    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, timeout=30, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "?"
    return head + ("+changes" if dirty else "")


def _cpu_s() -> float:
    """User + system CPU (s) of this process and of the children it has reaped (ngspice, Icarus)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def _timed(fn, *args):
    """fn(*args), its wall time and its CPU (s; in a worker process, the job's own with its ngspice)."""
    start, cpu = time.monotonic(), _cpu_s()
    result = fn(*args)
    return result, time.monotonic() - start, _cpu_s() - cpu


# Pool jobs: module-level functions (a process pool pickles them by name).

def job_table(folder: str, corner: str):
    from benches.blocks import clock_path

    return _timed(clock_path.phase_delays, Path(folder) / "clock_path_nominal", corner, None)


def job_detector(folder: str, corner: str):
    from benches.blocks import pd_bench

    return _timed(pd_bench.detector, Path(folder) / "pd_nominal", corner)


def job_cmp(folder: str, corner: str, seed: int):
    from benches.blocks import pd_bench

    return _timed(pd_bench.cmp_offset_v, Path(folder) / f"seed{seed}" / "cmp", corner, int(seed))


def job_deck(folder: str, corner: str, setup: UiSetup, title: str):
    return _timed(simulate, Path(folder), corner, setup, title)


def job_train(folder: str, corner: str, model, boost_code: int, term_code: int):
    return _timed(train, Path(folder), corner, model, boost_code, term_code)


def job_train_mode(folder: str, corner: str, model, boost_code: int, term_code: int):
    return _timed(train_mode, Path(folder), corner, model, boost_code, term_code)


def _noop(_=None) -> int:
    return 0


def _end_on_term(signum, frame):
    # SIGTERM ends a worker at once, with the ngspice or vvp it runs: a pool worker would otherwise
    # take the job's SystemExit as the job's result and go on to the next one
    import signal

    me = os.getpid()
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as f:
                parent = int(f.read().rsplit(")", 1)[1].split()[1])
            if parent == me:
                os.kill(int(entry), signal.SIGKILL)
        except (OSError, ValueError, IndexError):
            pass
    os._exit(128 + signum)


def _worker_start() -> None:
    import signal

    signal.signal(signal.SIGTERM, _end_on_term)


class Runs:
    """The corrector's runs of one folder, corner and seeds on one concurrent.futures process pool
    (parallel_jobs() workers, forked when it is made: make it before the caller starts a thread):
    each seed's comparator offset at once (it needs no code), its pad runs once the termination code
    and the starting trims are known (`pads`; they need no boost code), and whatever else the caller
    or ui_spread_figures submits (`submit`)."""

    def __init__(self, folder: Path, corner: str, seeds=(1, 2, 3, 4, 5), workers: int | None = None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.seeds = tuple(int(s) for s in seeds)
        if not self.seeds or len(set(self.seeds)) != len(self.seeds):
            raise ValueError(f"distinct seeds are needed, not {self.seeds}")
        self.workers = min(parallel_jobs(), workers or parallel_jobs())
        self.started_s = time.monotonic()
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=self.workers,
                                                           mp_context=multiprocessing.get_context("fork"),
                                                           initializer=_worker_start)
        # every worker forked now, before any thread of the caller starts
        list(self.pool.map(_noop, range(self.workers)))
        self.jobs: dict = {}        # future: (kind, key)
        self.term_code: int | None = None
        self.boost_code: int = PAD_BOOST_CODE  # the pad runs' boost code (the training's)
        self.starts: dict | None = None       # {quadrature_ps: T0}
        self.pads_at_s: float | None = None   # when the pad runs were submitted, s after started_s
        for s in self.seeds:
            self.submit("cmp", s, job_cmp, str(self.folder), corner, s)

    def submit(self, kind: str, key, fn, *args) -> concurrent.futures.Future:
        future = self.pool.submit(fn, *args)
        self.jobs[future] = (kind, key)
        return future

    def pads(self, term_code: int, starts: dict) -> None:
        """Each seed's one pad run, at PAD_QUADRATURE_PS, in the configuration the detector sees
        while the logic trains the trims: the termination code, boost code 0 (PAD_BOOST_CODE; the
        sequencer applies the boost code after the trims) and that sign's starting trims T0
        (starts: {quadrature_ps: T0} of both signs, start_trims; the other sign's model is made
        from this run about its own T0, other_sign_model)."""
        if self.term_code is not None:
            raise ValueError("the pad runs were started already")
        starts = {float(q): tuple(int(t) for t in starts[q]) for q in QUADRATURE_PS}
        for q, t0 in starts.items():
            UiSetup(int(term_code), self.boost_code, t0, q)   # checks the code and trims
        self.term_code, self.starts = int(term_code), starts
        self.pads_at_s = time.monotonic() - self.started_s
        q = PAD_QUADRATURE_PS
        t0 = starts[q]
        for s in self.seeds:
            self.submit("pad", (s, q), job_deck, str(self.folder / f"seed{s}" / f"pad_{_tag(q)}"), self.corner,
                        UiSetup(self.term_code, self.boost_code, t0, q, s,
                                **window_times(self.corner, self.boost_code)),
                        f"bandboost-tx pad run, seed {s}, {q:+g} ps, starting trims "
                        f"{'/'.join(map(str, t0))}, boost code {self.boost_code} (the training's)")

    def stop(self) -> None:
        """Cancel the jobs not started; end the workers still running one (SIGTERM: each ends its
        ngspice), and reap them."""
        for future in self.jobs:
            future.cancel()
        busy = any(not f.done() for f in self.jobs)
        procs = list(getattr(self.pool, "_processes", {}).values()) if busy else []
        for proc in procs:
            if proc.is_alive():
                proc.terminate()
        self.pool.shutdown(wait=True, cancel_futures=True)


def ui_spread_figures(folder: Path, corner: str, term_code: int, boost_code: int,
                      seeds=(1, 2, 3, 4, 5), nominal=None, runs: Runs | None = None) -> dict:
    """The specification's UI-spread row at the corner (transistors): `ui_spread_ps`, a list of one
    value a seed and sign (seed order, +4 ps then -4 ps) from 1010 of the judged deck (T1, term_code,
    boost_code), every one judged; and, under other names, each one's starting trims T0 and trained
    trims T1, whether its pad run (T0, term_code, boost code 0) was the judged deck (only where
    boost_code is 0 and T1 = T0), the judged deck's widths on 1010, position errors and distortions,
    the pad run's crossings, and the model's spread on T1.

    nominal: the corner's (PhaseDelays, Detector) of no mismatch, if the caller has them; else they
    are run here, once. runs: the Runs the caller made for this folder, corner and seeds (its
    comparator offsets already going, its pad runs perhaps started at this termination code and the
    nominal model's starting trims; else made here)."""
    folder = Path(folder).resolve()
    seeds = [int(s) for s in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"distinct seeds are needed, not {seeds}")
    if nominal is not None:
        table0, det0 = nominal
        if table0.seed is not None or det0.seed is not None or table0.corner != corner or det0.corner != corner:
            raise ValueError(f"the nominal blocks must be of no mismatch at {corner}")
    own = runs is None
    if own:
        runs = Runs(folder, corner, seeds)
    elif runs.corner != corner or list(runs.seeds) != seeds or runs.folder != folder:
        raise ValueError(f"the runs are of {runs.corner}, seeds {list(runs.seeds)} in {runs.folder}, not {corner}, "
                         f"seeds {seeds} in {folder}")
    try:
        return _ui_spread_figures(folder, corner, int(term_code), int(boost_code), seeds, nominal, runs)
    finally:
        runs.stop()


def _job_name(kind: str, key) -> str:
    if kind in ("table", "detector"):
        return kind
    if kind == "cmp":
        return f"{kind}_seed{key}"
    return f"{kind}_seed{key[0]}_{_tag(key[1])}"


def _ui_spread_figures(folder, corner, term_code, boost_code, seeds, nominal, runs: Runs) -> dict:
    where = str(folder)
    if runs.term_code is not None and runs.term_code != term_code:
        raise ValueError(f"the pad runs are at termination code {runs.term_code}, not {term_code}")
    if runs.boost_code != PAD_BOOST_CODE:
        raise ValueError(f"the pad runs are at boost code {runs.boost_code}, not the training's {PAD_BOOST_CODE}")
    table0 = det0 = None
    if nominal is not None:
        table0, det0 = nominal
    else:
        runs.submit("table", None, job_table, where, corner)
        runs.submit("detector", None, job_detector, where, corner)
    walls: dict = {}
    cpus: dict = {}
    cmps: dict = {}
    cases: dict = {s: {q: {} for q in QUADRATURE_PS} for s in seeds}
    starts = None

    def advance():
        nonlocal starts
        if starts is None and table0 is not None and det0 is not None:
            # the starting trims of each sign (the logic's rule on the nominal model), then the pad
            # runs at them, the termination code and boost code 0, unless the caller started them
            # (at the same trims)
            starts = start_trims(table0, det0, corner)
            if runs.term_code is None:
                runs.pads(term_code, starts)
            elif runs.starts != starts:
                raise UiBenchError(f"the pad runs started at trims {runs.starts}; the nominal model gives {starts}")
        for s in seeds:
            if s not in cmps or starts is None:
                continue
            # the seed's one pad run (PAD_QUADRATURE_PS, at its T0) gives its model of that sign; the
            # other sign's model is made from it about that sign's T0 (other_sign_model)
            p = PAD_QUADRATURE_PS
            run_case = cases[s][p]
            if "pad" not in run_case or "model" in run_case:
                continue
            t0 = starts[p]
            run_case["model"] = pad_model(
                run_case["pad"].reading, table0, det0, cmps[s], corner, s, p, ref_trims=t0,
                source=f"transistors at {corner}, seed {s}: its pad run at {p:+g} ps, trims "
                       f"{'/'.join(map(str, t0))}, termination code {term_code}, boost code "
                       f"{runs.boost_code} (the training's); its comparator, the nominal delay table and detector")
            for q in QUADRATURE_PS:
                c = cases[s][q]
                if q != p:
                    c["pad"] = run_case["pad"]
                    c["model"] = other_sign_model(
                        run_case["model"], q, starts[q],
                        source=f"transistors at {corner}, seed {s}: its pad run at {p:+g} ps, trims "
                               f"{'/'.join(map(str, t0))}, moved to {q:+g} ps and trims "
                               f"{'/'.join(map(str, starts[q]))} by the nominal delay table and the bench error; "
                               f"termination code {term_code}, boost code {runs.boost_code} (the training's); its "
                               f"comparator, the nominal delay table and detector")
                runs.submit("train", (s, q), job_train, str(folder / f"seed{s}" / f"train_{_tag(q)}"), corner,
                            c["model"], boost_code, term_code)
                # the half-rate mode's training on the same model (its trims are trained before the
                # boost step, so the boost code written does not enter them)
                runs.submit("mode_train", (s, q), job_train_mode, str(folder / f"seed{s}" / f"train_mode_{_tag(q)}"),
                            corner, c["model"], boost_code, term_code)

    advance()
    processed: set = set()
    while True:
        todo = [f for f in runs.jobs if f not in processed]
        if not todo:
            break
        done, _ = concurrent.futures.wait(todo, return_when=concurrent.futures.FIRST_COMPLETED)
        for future in done:
            processed.add(future)
            kind, key = runs.jobs[future]
            try:
                result, wall, cpu = future.result()
            except BaseException as error:
                raise UiBenchError(f"{_job_name(kind, key)} failed: {type(error).__name__}: {error}") from error
            name = _job_name(kind, key)
            walls[name], cpus[name] = wall, cpu
            if kind == "table":
                table0 = result
            elif kind == "detector":
                det0 = result
            elif kind == "cmp":
                cmps[key] = float(result)
            elif kind == "pad":
                cases[key[0]][key[1]]["pad"] = result
            elif kind == "train":
                s, q = key
                # A trim's time-out is one of the training's outcomes, not a failure of the bench:
                # the logic sets its flag and leaves the safe code (rtl/bbtx_seq.sv), and the lane
                # would run on the trims it left, so the judged deck runs at them like any other
                # (the flag is printed beside the value: ui_seedS_<sign>_trim_timeouts).
                c = cases[s][q]
                c["trained"] = result
                if (boost_code == runs.boost_code and q == PAD_QUADRATURE_PS
                        and tuple(result.trims) == tuple(starts[q])):
                    # the lane's boost code is the pad runs' (0), the sign is the pad run's and T1 = T0:
                    # only then is the pad run the judged deck (the same deck: the seed, the sign, the
                    # termination and boost codes and the trims; only its title line differs); at any
                    # other boost code, and at the other sign, the judged deck is run, whatever T1
                    c["ui"], c["reused"] = c["pad"], True
                else:
                    c["reused"] = False
                    runs.submit("deck", key, job_deck, str(folder / f"seed{s}" / f"ui_{_tag(q)}"), corner,
                                UiSetup(term_code, boost_code, result.trims, q, s,
                                        **window_times(corner, int(boost_code)),
                                        periods_0101=JUDGED_PERIODS_0101),
                                f"bandboost-tx UI-spread bench, seed {s}, {q:+g} ps, trims from the logic, "
                                f"the lane's codes")
            elif kind == "mode_train":
                cases[key[0]][key[1]]["mode_trained"] = result
            elif kind == "deck":
                cases[key[0]][key[1]]["ui"] = result
        advance()
    missing = [s for s in seeds if any("ui" not in cases[s][q] for q in QUADRATURE_PS)]
    if missing:
        raise UiBenchError(f"seeds {missing}: no judged deck")
    missing = [s for s in seeds if any("mode_trained" not in cases[s][q] for q in QUADRATURE_PS)]
    if missing:
        raise UiBenchError(f"seeds {missing}: no training in the half-rate mode")
    return _figures(folder, corner, term_code, boost_code, seeds, table0, det0, cmps, starts, cases,
                    walls, cpus, runs)


def _figures(folder, corner, term_code, boost_code, seeds, table0, det0, cmps, starts, cases,
             walls, cpus, runs) -> dict:
    results: dict = {}
    trainers = set()
    modes: list = []
    for s in seeds:
        r = {"seed": s, "cmp_offset_v": cmps[s], "cases": []}
        for q in QUADRATURE_PS:
            c = cases[s][q]
            model, res, trained, pad = c["model"], c["ui"], c["trained"], c["pad"]
            trainers.add(trained.trainer)
            rd = res.reading
            r["cases"].append({"quadrature_ps": q, "start_trims": list(starts[q]), "trims": list(trained.trims),
                               "pad_boost_code": runs.boost_code, "boost_code": int(boost_code),
                               "pad_quadrature_ps": PAD_QUADRATURE_PS,
                               "pad_reused": bool(c["reused"]), "trainer": trained.trainer,
                               "flags": trained.flags, "pad": _fields(pad.reading), "pad_latency_ps": pad.latency_ps,
                               "pad_late": pad.late, "pad_solver": pad.solver, "widths_ps": list(rd.widths_1010_ps),
                               "widths_0101_ps": list(rd.widths_0101_ps), "spread_ps": res.spread_ps,
                               "position_error_ps": list(rd.position_error_ps), "distortion_ps": list(rd.distortion_ps),
                               "fall_minus_rise_ps": list(rd.fall_minus_rise_ps), "judged": _fields(rd),
                               "latency_ps": res.latency_ps, "solver": res.solver, "late": res.late,
                               "model_pad_widths_ps": model.pad_widths_ps(trained.trims),
                               "model_start_widths_ps": model.pad_widths_ps(starts[q]), "model": _fields(model)})
            # the half-rate mode: its training's trims and its two UI widths from this judged deck
            mode_trained = c["mode_trained"]
            mode = mode_widths(rd, trained.trims, mode_trained.trims, model.delay_ps)
            modes.append({"seed": s, "quadrature_ps": q, "mode": mode, "mode_trained": mode_trained})
            r["cases"][-1].update({"mode_trims": list(mode_trained.trims), "mode_flags": mode_trained.flags,
                                   "mode_trainer": mode_trained.trainer, "mode_widths_ps": list(mode.widths_ps),
                                   "mode_spread_ps": mode.spread_ps, "mode_shift_ps": list(mode.shift_ps)})
        results[s] = r
    stand_in = trainers != {"rtl"}
    row = "ui_spread_ps" if not stand_in else "ui_spread_stand_in_ps"
    figs: dict = {row: []}
    for q in QUADRATURE_PS:
        for phase, trim in zip((0, 90, 180, 270), starts[q]):
            figs[f"ui_start_{_tag(q)}_trim{phase}"] = trim
    for s in seeds:
        r = results[s]
        figs[f"ui_seed{s}_cmp_offset_mv"] = r["cmp_offset_v"] * 1e3
        for case in r["cases"]:
            tag = f"ui_seed{s}_{_tag(case['quadrature_ps'])}"
            pad = cases[s][case["quadrature_ps"]]["pad"].reading
            figs[row].append(case["spread_ps"])
            for phase, trim in zip((0, 90, 180, 270), case["start_trims"]):
                figs[f"{tag}_start_trim{phase}"] = trim
            for phase, trim in zip((0, 90, 180, 270), case["trims"]):
                figs[f"{tag}_trim{phase}"] = trim
            # 1: the lane's boost code is the pad run's (0) and the trims the logic found are the
            # starting ones: the pad run is the judged deck
            figs[f"{tag}_pad_reused"] = int(case["pad_reused"])
            # the trims whose visit timed out in this training (each left at the safe code)
            figs[f"{tag}_trim_timeouts"] = sum(int(bool(v)) for k, v in case["flags"].items() if k.startswith("trim"))
            if case["quadrature_ps"] == PAD_QUADRATURE_PS:
                # the seed's pad run (at this sign's T0, boost code 0)
                for k in range(4):
                    figs[f"{tag}_pad_rise{k}_ps"] = pad.rise_ps[k]
                    figs[f"{tag}_pad_fall{k}_ps"] = pad.fall_ps[k]
                figs[f"{tag}_pad_amp_mv"] = pad.amp_v * 1e3
                figs[f"{tag}_pad_dc_mv"] = pad.dc_v * 1e3
                figs[f"{tag}_pad_spread_ps"] = pad.spread_ps
            else:
                # no pad run of this sign: its model's crossings at its T0, made from the seed's pad
                # run (other_sign_model)
                m = cases[s][case["quadrature_ps"]]["model"]
                for k in range(4):
                    figs[f"{tag}_model_rise{k}_ps"] = m.rise_ps(k, case["start_trims"])
                    figs[f"{tag}_model_fall{k}_ps"] = m.fall_ps(k, case["start_trims"])
            for k in range(4):
                figs[f"{tag}_width{k}_ps"] = case["widths_ps"][k]
            # what the trims correct (each UI's mean over 1010 and 0101, less 40 ps) and what they
            # can't (half the difference: the driver's pulse-width distortion)
            for k in range(4):
                figs[f"{tag}_corrected_position_error{k}_ps"] = case["position_error_ps"][k]
            for k in range(4):
                figs[f"{tag}_uncorrected_distortion{k}_ps"] = case["distortion_ps"][k]
            # the judged deck's distortion boundary by boundary (fall less rise) and its pads' offset
            # (the pad run's, at boost code 0, is {tag}_pad_dc_mv above)
            figs.update(distortion_figures(tag, cases[s][case["quadrature_ps"]]["ui"].reading))
            pe, di = case["position_error_ps"], case["distortion_ps"]
            figs[f"{tag}_position_spread_ps"] = max(pe) - min(pe)
            figs[f"{tag}_distortion_spread_ps"] = max(di) - min(di)
            figs[f"{tag}_model_spread_ps"] = max(case["model_pad_widths_ps"]) - min(case["model_pad_widths_ps"])
    figs["ui_spread_worst_ps" if not stand_in else "ui_spread_stand_in_worst_ps"] = max(figs[row])
    # the largest of the judged decks' distortions and offsets, whatever their sign: a boundary's fall
    # less its rise, a UI's half difference of its widths on 1010 and 0101, the pads' offset
    figs["ui_distortion_worst_ps"] = max(abs(v) for k, v in figs.items()
                                         if k.startswith("ui_seed") and re.search(r"_distortion[0-3]_ps$", k)
                                         and "_uncorrected_" not in k)
    figs["ui_uncorrected_distortion_worst_ps"] = max(abs(v) for k, v in figs.items()
                                                     if re.search(r"_uncorrected_distortion[0-3]_ps$", k))
    figs["ui_pad_offset_worst_mv"] = max(abs(v) for k, v in figs.items() if k.endswith("_pad_offset_mv"))
    figs["ui_pad_quadrature_ps"] = PAD_QUADRATURE_PS
    figs["ui_pads_reused"] = sum(int(c["pad_reused"]) for r in results.values() for c in r["cases"])
    figs["ui_trainings_timed_out"] = sum(int(any(v for k, v in c["flags"].items() if k.startswith("trim")))
                                         for r in results.values() for c in r["cases"])
    # the half-rate mode's UI widths under the same seeds and signs (mode_widths, no deck of its own)
    figs.update(mode_figures(modes))
    wall = time.monotonic() - runs.started_s
    record = {"wall_s": wall, "pads_at_s": runs.pads_at_s, "pad_boost_code": runs.boost_code,
              "job_wall_s": walls, "job_cpu_s": cpus,
              "workers": runs.workers,
              "generated_by": "benches/blocks/ui_bench.py ui_spread_figures (not committed)",
              "corner": corner, "term_code": int(term_code), "boost_code": int(boost_code), "commit": _commit(),
              "seeds": seeds, "trainer": sorted(trainers), "date_utc": time.strftime("%Y-%m-%d %H:%M", time.gmtime()),
              "start_trims": {_tag(q): list(starts[q]) for q in QUADRATURE_PS},
              "nominal": {"rise_ps": [list(map(float, row)) for row in table0.rise_ps], "detector": _fields(det0)},
              "results": {str(k): v for k, v in results.items()}, "figures": figs}
    (Path(folder) / RECORD).write_text(json.dumps(record, indent=1, default=float) + "\n")
    return figs


def trims_notes(figs: dict) -> list[str]:
    """One line a seed and sign from ui_spread_figures' figures: its value, T0 -> T1 (trim0/90/180/270)
    and whether its pad run was the judged deck. A figure missing raises KeyError."""
    lines = []
    row = figs["ui_spread_ps"] if "ui_spread_ps" in figs else figs["ui_spread_stand_in_ps"]
    tags = [name[: -len("_pad_reused")] for name in figs
            if name.startswith("ui_seed") and name.endswith("_pad_reused")]   # in the row's order
    if len(row) != len(tags):
        raise KeyError(f"{len(row)} values and {len(tags)} seeds and signs")
    for value, tag in zip(row, tags):
        t0 = "/".join(str(int(figs[f"{tag}_start_trim{p}"])) for p in (0, 90, 180, 270))
        t1 = "/".join(str(int(figs[f"{tag}_trim{p}"])) for p in (0, 90, 180, 270))
        seed, sign = tag.split("_")[1:3]
        q = (1 if sign[0] == "p" else -1) * float(sign[1:])
        reused = int(figs[f"{tag}_pad_reused"])
        timeouts = int(figs[f"{tag}_trim_timeouts"])
        lines.append(f"{seed} {q:+g} ps: {float(value):.3f} ps; T0 {t0} -> T1 {t1}; "
                     + ("the pad run is the judged deck" if reused else "judged deck run at T1 and the lane's codes")
                     + (f"; {timeouts} trim visit(s) timed out, the safe code left" if timeouts else ""))
    return lines


# ---------------------------------------------------------------- one pad run against two

def _model_from_record(fields: dict) -> corrector.Corrector:
    try:
        d = dict(fields)
        d["delay_ps"] = tuple(tuple(float(x) for x in row) for row in d["delay_ps"])
        for k in ("ref_trims", "pad_rise_ps", "pad_fall_ps"):
            d[k] = tuple(d[k])
        return corrector.Corrector(**d)
    except (KeyError, TypeError, ValueError) as error:
        raise UiBenchError(f"a case's model can't be read from the record: {error}") from error


def sign_check(record: dict, from_q: float = PAD_QUADRATURE_PS) -> list[dict]:
    """One pad run against two, from a ui_spread_figures record whose seeds each had a pad run of
    each sign (every case's model its own run's; the record of a stage before other_sign_model):
    for each seed and each sign other than from_q, that sign's model made from the from_q run's
    model (other_sign_model, about the sign's own T0) against the sign's own model. Each row:
    seed, quadrature_ps, the judged deck's trims (the RTL's, trims) and the logic's rule
    (logic_bench.expected_trims, the emulation the RTL follows) on the sign's own model
    (rule_two) and on the one made from the other run (rule_one); cross_ps, the largest
    difference of a boundary's crossing (rise or fall) between the two models at the judged trims;
    placement_two_ps and placement_one_ps, the largest difference of the model's four UI widths on
    1010 at the judged trims from the judged deck's (transistors). A record without both signs'
    own models, or a case without its fields, raises UiBenchError."""
    from benches.logic import logic_bench

    try:
        results = record["results"]
        seeds = record["seeds"]
    except (KeyError, TypeError) as error:
        raise UiBenchError(f"not a ui_spread_figures record: {error}") from error
    rows = []
    for s in seeds:
        try:
            cases = {float(c["quadrature_ps"]): c for c in results[str(s)]["cases"]}
        except (KeyError, TypeError) as error:
            raise UiBenchError(f"seed {s}: no cases in the record ({error})") from error
        if set(cases) != {float(q) for q in QUADRATURE_PS}:
            raise UiBenchError(f"seed {s}: cases at {sorted(cases)} ps, not both signs")
        if any(c.get("model", {}).get("quadrature_ps") != q or c.get("pad_quadrature_ps", q) != q
               for q, c in cases.items()):
            raise UiBenchError(f"seed {s}: a sign's model is not its own pad run's (a record of one pad run a seed)")
        run = _model_from_record(cases[float(from_q)]["model"])
        for q, c in cases.items():
            if q == float(from_q):
                continue
            own = _model_from_record(c["model"])
            one = other_sign_model(run, q, tuple(c["start_trims"]))
            trims = tuple(int(t) for t in c["trims"])
            judged = [float(x) for x in c["widths_ps"]]
            if len(trims) != 4 or len(judged) != 4:
                raise UiBenchError(f"seed {s} at {q:+g} ps: no judged trims or widths")
            rule = {}
            for name, m in (("two", own), ("one", one)):
                try:
                    rule[name] = (logic_bench.MID_CODE,) + tuple(int(t) for t in logic_bench.expected_trims(m))
                except ValueError as error:
                    raise UiBenchError(f"seed {s} at {q:+g} ps: the rule times out on the {name}-run model") from error
            cross = max(max(abs(one.rise_ps(k, trims) - own.rise_ps(k, trims)),
                            abs(one.fall_ps(k, trims) - own.fall_ps(k, trims))) for k in range(4))
            rows.append({"seed": int(s), "quadrature_ps": q, "trims": trims, "rule_two": rule["two"],
                         "rule_one": rule["one"], "cross_ps": float(cross),
                         "placement_two_ps": max(abs(a - b) for a, b in zip(own.pad_widths_ps(trims), judged)),
                         "placement_one_ps": max(abs(a - b) for a, b in zip(one.pad_widths_ps(trims), judged))})
    return rows


# ---------------------------------------------------------------- the mode's widths from a stored stage

def _reading_from_record(fields: dict) -> PadReading:
    try:
        d = dict(fields)
        for k in ("rise_ps", "fall_ps", "widths_1010_ps", "widths_0101_ps"):
            d[k] = tuple(float(x) for x in d[k])
        return PadReading(**d)
    except (KeyError, TypeError, ValueError) as error:
        raise UiBenchError(f"a case's judged reading can't be read from the record: {error}") from error


def mode_from_record(record: dict, folder: Path) -> tuple[dict, dict]:
    """The half-rate mode's figures (mode_figures) from a ui_spread_figures record (ui_figures.json)
    of a corrector stage: for each seed and sign in the row's order, the logic's training in the
    mode (train_mode) on the case's stored model at the record's termination and boost codes, in
    folder/seed<S>/train_mode_<sign>, and mode_widths from the case's judged deck's stored reading
    at its trims T1 and the model's (nominal) delay table. No ngspice. Returns (figures, cost: the
    trainings' CPU-s and wall s). A record without its corner, codes, cases, models, trims or
    readings raises UiBenchError."""
    try:
        corner, seeds = record["corner"], [int(s) for s in record["seeds"]]
        term_code, boost_code = int(record["term_code"]), int(record["boost_code"])
        results = record["results"]
    except (KeyError, TypeError, ValueError) as error:
        raise UiBenchError(f"not a ui_spread_figures record: {error!r}") from error
    folder = Path(folder)
    modes = []
    cpu, start = _cpu_s(), time.monotonic()
    for s in seeds:
        try:
            cases = {float(c["quadrature_ps"]): c for c in results[str(s)]["cases"]}
        except (KeyError, TypeError) as error:
            raise UiBenchError(f"seed {s}: no cases in the record ({error!r})") from error
        if set(cases) != {float(q) for q in QUADRATURE_PS}:
            raise UiBenchError(f"seed {s}: cases at {sorted(cases)} ps, not both signs")
        for q in QUADRATURE_PS:
            c = cases[float(q)]
            model = _model_from_record(c.get("model", {}))
            if model.corner != corner or model.seed != s or model.quadrature_ps != q:
                raise UiBenchError(f"seed {s} at {q:+g} ps: the stored model is of {model.corner}, seed {model.seed}, "
                                   f"{model.quadrature_ps:+g} ps")
            reading = _reading_from_record(c.get("judged", {}))
            trained = train_mode(folder / f"seed{s}" / f"train_mode_{_tag(q)}", corner, model, boost_code, term_code)
            try:
                trims = c["trims"]
            except KeyError as error:
                raise UiBenchError(f"seed {s} at {q:+g} ps: no judged trims in the record") from error
            modes.append({"seed": s, "quadrature_ps": q, "mode_trained": trained,
                          "mode": mode_widths(reading, trims, trained.trims, model.delay_ps)})
    cost = {"cpu_s": _cpu_s() - cpu, "wall_s": time.monotonic() - start}
    return mode_figures(modes), cost


# ---------------------------------------------------------------- the plot (docs/ui_widths.png)

RECORD = "ui_figures.json"
CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}


def plot(folders: list[Path], out: Path, run: str) -> None:
    """docs/ui_widths.png: a seed's four UI widths at the pad on 1010 before its training (its pad run
    at the starting trims T0, the logic's rule on the nominal model, and boost code 0, the training's)
    and after it (the judged deck at the trims T1 the logic found on the seed's model and the lane's
    codes; the pad run itself where the boost code is 0 and T1 = T0), the first seed
    at +4 ps, at each corner whose ui_spread_figures folder is given, and the ten values of each
    corner beside (transistors). The footer names `run`, the run as the command line gave it."""
    import textwrap

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not run or not str(run).strip():
        raise UiBenchError("the plot's footer names a run: give one")
    records = []
    for f in folders:
        path = Path(f) / RECORD
        if not path.is_file():
            raise UiBenchError(f"{path} is missing: run ui_spread_figures there first")
        records.append(json.loads(path.read_text()))
    records.sort(key=lambda r: CORNER_ORDER.get(r["corner"], 9))
    width_in, wrap_title, wrap_note = 11.0, 135, 215
    fig, axes = plt.subplots(1, 2, figsize=(width_in, 6.0), gridspec_kw={"width_ratios": [3, 2]})
    ax, bx = axes
    width = 0.8 / max(1, 2 * len(records))
    ticks: list[str] = []
    lo, hi = 38.0, 42.0
    for i, r in enumerate(records):
        seed = str(r["seeds"][0])
        res = r["results"][seed]
        after = res["cases"][0]
        before = after["pad"]["widths_1010_ps"]
        x = np.arange(4)
        who = f"{r['corner']} seed {seed}"
        ax.bar(x + (2 * i) * width - 0.4 + width / 2, before, width, color=f"C{i}", alpha=0.35,
               label=f"{who}, starting trims {'/'.join(str(t) for t in after['start_trims'])}, boost code "
                     f"{after.get('pad_boost_code', r.get('pad_boost_code', '?'))} "
                     f"(spread {max(before) - min(before):.2f} ps)")
        ax.bar(x + (2 * i + 1) * width - 0.4 + width / 2, after["widths_ps"], width, color=f"C{i}",
               label=f"{who}, trims {'/'.join(str(t) for t in after['trims'])} found, boost code {r['boost_code']}"
                     f"{' (the pad run itself)' if after['pad_reused'] else ''} (spread {after['spread_ps']:.2f} ps)")
        ax.plot(x + (2 * i + 1) * width - 0.4 + width / 2, after["model_pad_widths_ps"], "k_", ms=12,
                label="the corrector's model on the same trims" if i == 0 else None)
        lo, hi = min(lo, *before, *after["widths_ps"]), max(hi, *before, *after["widths_ps"])
        row = "ui_spread_ps" if "ui_spread_ps" in r["figures"] else "ui_spread_stand_in_ps"
        spreads = r["figures"][row]
        labels = [f"{s_}{'+' if q > 0 else '-'}" for s_ in r["seeds"] for q in QUADRATURE_PS]
        bx.plot(np.arange(len(spreads)) + len(ticks), spreads, "o-", color=f"C{i}", label=r["corner"])
        ticks += labels
    ax.axhline(40.0, color="k", lw=0.6)
    ax.set_xticks(np.arange(4), [f"UI {k}" for k in range(4)])
    ax.set_ylim(math.floor(lo) - 1, math.ceil(hi) + 2 + 0.9 * len(records))
    ax.set_ylabel("width at the pad on 1010 (ps)")
    ax.set_title("each corner's first seed, ck90 and ck270 4 ps late at the bench", fontsize=9)
    ax.legend(fontsize=6, loc="upper right", ncol=1)
    bx.set_xticks(np.arange(len(ticks)), ticks, fontsize=6, rotation=90)
    bx.axhline(3.0, color="r", lw=0.8, ls="--", label="row limit 3 ps")
    bx.set_ylim(0, max(3.5, max(max(r["figures"].get("ui_spread_ps", r["figures"].get("ui_spread_stand_in_ps")))
                                for r in records) * 1.2))
    bx.set_xlabel("mismatch seed and sign of the quadrature error (+4 ps, -4 ps)", fontsize=8)
    bx.set_ylabel("spread after correction (ps)")
    bx.legend(fontsize=7, loc="upper left")
    corners_ = ", ".join(r["corner"] for r in records)
    title = (f"UI widths at the pad, transistors (schematic, ngspice) at {corners_}: bandboost_tx at the starting "
             f"trims (the logic's rule on the nominal model) and on the trims the logic found on each mismatch "
             f"seed's corrector model (five seeds, +4 and -4 ps of quadrature error)")
    fig.suptitle("\n".join(textwrap.wrap(title, wrap_title)), fontsize=9)
    runs = "; ".join(f"{r['corner']}: term {r['term_code']} boost {r['boost_code']}, {r.get('date_utc', '')} UTC, "
                     f"commit {r.get('commit', '?')}, trainer {'/'.join(r.get('trainer', ['?']))}, "
                     f"{r.get('wall_s', 0) / 60:.0f} min" for r in records)
    notes = [f"run: {run} (benches/blocks/ui_bench.py ui_spread_figures; {runs})",
             "a seed's model: its one pad run, at +4 ps and its starting trims, the lane's termination code and "
             "boost code 0, as the detector sees the pads while the trims train (each boundary as a rise and a "
             "fall), the nominal delay table, the nominal detector and the seed's comparator offset; the -4 ps model "
             "made from it (moved to the -4 ps starting trims by the nominal delay table and the bench error); the "
             "judged deck at the trims found and the lane's termination and boost codes"]
    lines = [line for note in notes for line in textwrap.wrap(note, wrap_note)]
    foot = 0.012 + 0.016 * len(lines)
    fig.text(0.01, 0.008, "\n".join(lines), fontsize=6, va="bottom", ha="left")
    top = 1.0 - 0.026 * len(textwrap.wrap(title, wrap_title))
    fig.tight_layout(rect=(0, foot, 1, top))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)


def main(argv: list[str] | None = None) -> int:
    global MAX_PARALLEL, TRAINER
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    run = sub.add_parser("run", help="ui_spread_figures at one corner")
    run.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    run.add_argument("--out", required=True, type=Path)
    run.add_argument("--term", type=int, required=True)
    run.add_argument("--boost", type=int, required=True)
    run.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    run.add_argument("--trainer", choices=["rtl", "stand_in"], default=TRAINER)
    run.add_argument("--jobs", type=int, default=None, help=f"jobs at once (default MAX_PARALLEL, {MAX_PARALLEL}; "
                                                            f"never more than the CPUs)")
    cs = sub.add_parser("compare-signs", help="one pad run a seed against two, from the records of stages that "
                                              "ran both signs' pad runs (sign_check; no simulation)")
    cs.add_argument("folders", nargs="+", type=Path, help="ui_spread_figures folders (holding ui_figures.json)")
    md = sub.add_parser("mode-widths", help="the half-rate mode's UI widths from the records of corrector stages "
                                            "(mode_from_record: the mode's trainings in Icarus, no ngspice)")
    md.add_argument("folders", nargs="+", type=Path, help="ui_spread_figures folders (holding ui_figures.json)")
    md.add_argument("--out", required=True, type=Path, help="run folder of the trainings (one folder a corner)")
    md.add_argument("--trainer", choices=["rtl", "stand_in"], default=TRAINER)
    pl = sub.add_parser("plot", help="docs/ui_widths.png from the run folders of ui_spread_figures")
    pl.add_argument("folders", nargs="+", type=Path)
    pl.add_argument("--run", required=True, help="the run the footer names (e.g. a CI run and its commit)")
    pl.add_argument("--png", type=Path, default=ROOT / "docs" / "ui_widths.png")
    args = parser.parse_args(argv)
    if args.what == "compare-signs":
        for f in args.folders:
            path = Path(f) / RECORD
            if not path.is_file():
                raise UiBenchError(f"{path} is missing")
            record = json.loads(path.read_text())
            rows = sign_check(record)
            corner = record.get("corner", "?")
            print(f"# {path} ({corner}, commit {record.get('commit', '?')}): each sign's model made from the "
                  f"{PAD_QUADRATURE_PS:+g} ps pad run against its own")
            for r in rows:
                print(f"{corner} seed {r['seed']} {r['quadrature_ps']:+g} ps: judged trims "
                      f"{'/'.join(map(str, r['trims']))}; the rule on its own model "
                      f"{'/'.join(map(str, r['rule_two']))}, on the model made from the other run "
                      f"{'/'.join(map(str, r['rule_one']))}; crossings within {r['cross_ps']:.3f} ps; widths from the "
                      f"judged deck's: own model {r['placement_two_ps']:.3f} ps, made {r['placement_one_ps']:.3f} ps")
            same = sum(r["rule_one"] == r["rule_two"] for r in rows)
            print(f"# {corner}: the rule gives the same trims in {same} of {len(rows)}; crossings within "
                  f"{max(r['cross_ps'] for r in rows):.3f} ps; worst placement own {max(r['placement_two_ps'] for r in rows):.3f}"
                  f" ps, made {max(r['placement_one_ps'] for r in rows):.3f} ps")
        return 0
    if args.what == "mode-widths":
        TRAINER = args.trainer
        records = []
        for f in args.folders:
            path = Path(f) / RECORD
            if not path.is_file():
                raise UiBenchError(f"{path} is missing")
            records.append((path, json.loads(path.read_text())))
        corners = [r.get("corner") for _, r in records]
        if len(set(corners)) != len(corners):
            raise UiBenchError(f"one record a corner, not {corners}")
        for path, record in records:
            figs, cost = mode_from_record(record, Path(args.out) / str(record["corner"]))
            print(f"# {path} ({record['corner']}, commit {record.get('commit', '?')}, termination "
                  f"{record['term_code']}, boost {record['boost_code']}): the half-rate mode's UI widths from each "
                  f"seed and sign's judged deck at the trims of the logic's training in the mode (trainer {TRAINER})",
                  flush=True)
            for name, value in figs.items():
                for v in (value if isinstance(value, list) else [value]):
                    print(f"{name} = {float(v):.6g}", flush=True)
            for line in mode_notes(figs):
                print(f"# {record['corner']} {line}", flush=True)
            print(f"# {record['corner']}: the mode's trainings took {cost['cpu_s']:.1f} CPU-s, {cost['wall_s']:.1f} s "
                  f"of wall time", flush=True)
        return 0
    if args.what == "plot":
        plot(args.folders, args.png, args.run)
        print(f"# wrote {args.png}")
        return 0
    if not args.corner:
        parser.error("--corner is needed outside signoff")
    if args.jobs is not None:
        if args.jobs < 1:
            parser.error("--jobs is 1 or more")
        MAX_PARALLEL = args.jobs
    TRAINER = args.trainer
    start = time.monotonic()
    runs = Runs(args.out, args.corner, args.seeds)
    figs = ui_spread_figures(args.out, args.corner, args.term, args.boost, args.seeds, runs=runs)
    print(f"# ui_spread_figures at {args.corner}, seeds {args.seeds}: {time.monotonic() - start:.0f} s of wall time",
          flush=True)
    for name, value in figs.items():
        for v in (value if isinstance(value, list) else [value]):
            print(f"{name} = {float(v):.6g}", flush=True)
    print(f"# cost: wall_s={time.monotonic() - start:.1f} cpu_s={_cpu_s():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import ui_bench as _package_module

    sys.exit(_package_module.main())
