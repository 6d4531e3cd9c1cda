"""Block benches of the composite driver: predrv, dcdrv, booster and bias, with term and pad_esd,
driven by mux4 (with its clock buffers) as in the lane.

Every bench's pads carry their next stage as in the lane: the UI detector's sense network (pd_sense,
the lane's Xpdet.Xsense), its outputs loaded by 3 fF a side for cmp's inputs (an estimate of its pmos
input pair's gate), so each figure is that of the pads as the line sees them. cmp itself is not
simulated here: behind pd_sense's 19 kohm it does not reach the pads, and its latch's operating point
sits metastable, which stopped drv_zout's operating point in a fault's rerun (failure note 151).

What each bench computes (SI units in the code; figures printed as `name = number`, in the units
their names give; bandboost.measure holds the computations):
  boost  benches/blocks/drv_boost.sp, one run a boost code k = 0..7: bench clocks in exact quadrature
         through 100 ohm into the lane's clock path (dcc: clkbuf, then dcc_dly at mid-code 16), ck0
         loaded with ser16to4's ck pin as measured on ser16to4 at the corner (ser_ck_pin), q0..q3
         from bench CMOS sources through 100 ohm into mux4, mux4 into tx_drv, the pads into 50 ohm a
         side to vdd; the pin half low (25 Gb/s) through 100 ohm, or high for the model in the
         half-rate mode (boost_run(..., half=1), folders boost_half_k / boost_short_half_k: the
         pre-driver's mode cut on, the same pattern; the lane stage's mode climb and
         benches/mode_model.py; no row reads their own boost or swing). On the pad's UI grid (measure.ui_grid, from the crossings of
         vd = v(pad_p) - v(pad_n)):
           boost_db_code_k = 20 log10(A_hf / A_lf) (dB), A_hf the amplitude of the 12.5 GHz component
                   of vd over 32 UI of 1010, A_lf that of the 781.25 MHz component over two periods of
                   16 ones and 16 zeros (LF_PERIODS; measure.tone_amplitude, boost_db): the ratio of the
                   fundamentals
           swing_mvppd_code_k = settled vd over the last 4 UI of 16 ones - the same after 16 zeros
                   (measure.dc_swing, mVppd)
           drv_pad_uiK_ps_code_k = the width of UI K (from q<K>) at the pad: the mean spacing of vd's
                   crossings of 0 in the 1010 run, UI K from crossing 4p + K to 4p + K + 1
                   (measure.ui_widths, 7 periods); information, not judged
           the step responses of the model (step_response, BoostRun.step): vd after 16 zeros and
                   after 16 ones (the after-run set, bandboost.model (7a)), and from an isolated 1
                   after 19 zeros and an isolated 0 after 19 ones, each in slot 3 so that its second
                   edge sits on a slot-0 boundary as the after-run steps do, that second edge's step
                   (the after-edge set, (7b)): the isolated bit's waveform less the after-run step
                   of its first edge, moved by that edge's measured offset from its boundary (the
                   bench's slot 3 against slot 0, -0.05 / -0.03 ps for the rise / fall in the
                   scratch short run at ss, code 6, termination 25, of 2026-12-21, transistors)
         The pattern: 16 UI of 1010, three periods of 16 ones and 16 zeros, the isolated bits' part
         (MEMORY_BITS, 72 bits, after the periods and their steps, before the windows that follow:
         it starts and ends in runs of zeros, so that the 1010 run after it starts as it did without
         it), 8 UI of 1010 to settle (HF_SETTLE_UI), 32 UI of 1010. The figures' windows come after the step part
         or before it and see the same bits as without the isolated bits; the steps' grid is read
         over the same part as without them; the figures' grid and the headroom leave the isolated
         bits' part out (figures_grid, headroom_figures' two windows). Against the pattern without
         it, a full run at ss, code 7, termination 25 (scratch runs of 2026-12-21 on 0389e8e, before
         and after, transistors) gave the same pad UI widths (within 1e-5 ps), swing (+0.008 mV),
         headroom (within 0.035 mV; the pairs' least the same), pad levels and common mode (the
         same), boost +0.010 dB (6.3105 -> 6.3208: the low-frequency window's end held the start of
         the next period's first edge, the 1010 run's, which at code 7 crosses before its boundary;
         now the zeros of the isolated bits' part) and supply powers within 0.09 %; the steps' grid
         0.15 ps later (its part had held that same edge's crossing), a shift common to every step.
         The 1010 run settles in 16 UI, not the 48 of before: full runs at ss, termination 25, codes
         0 and 7 (scratch runs of 2026-12-21 on 6f6bcf3, transistors) read -1.5367 / 7.2400 dB of boost
         against -1.5373 / 7.2307 dB with 48, the same swing (0.001 mV), pad UI widths (0.001 ps) and
         least headroom, powers within 0.03 %, for 9 % less CPU (the headroom's share below Vdsat
         is of the shorter window: 35.5 % against 41.6 % on the DC pair at code 7).
         What sets each length, measured on the full runs of the blocks stages at tt, ss and ff of
         the clean-clone CI run of 1c28063 (2 ps, every code, transistors; their raw files read again
         with this module's measures, no new run):
           - the 1010 run after the isolated bits' part settles in 8 UI: the 12.5 GHz amplitude over
             its first 8 UI lies 0.6 % above that of the 32 UI window read (ss, code 7: 507.29 against
             504.44 mV), over its next 8 UI within 0.1 % (503.98 mV); after that it drifts by about
             0.04 % every 8 UI (the booster's vhp taking the 1010 run's kicks, bias.sp). The window read
             after 8 UI in place of 16 moves the boost by at most 0.012 dB at any code and corner
             (ff, code 5: -0.0123 dB), 8 UI less a full run.
           - the low-frequency periods: the first after the 1010 warm-up does not settle (its
             781.25 MHz amplitude 1.3 % under the next one's at ss, code 7: 217.77 against 220.54 mV)
             and is not measured; the second and third are, and the after-run steps are read in the
             third. One measured period in place of two (the steps read in the second period, 32 UI
             less) moved the steps' history: with the 3 ps step below, the model's eye widths at ff
             moved by up to 0.0095 UI and the short runs' choice at ff went from code 7 to code 6
             (widths 0.5369 / 0.5373 UI at codes 7 / 6, a near tie; scratch short runs of 2026-12-21
             at ff, termination 7, on 2bf8db5, transistors, the model on the CI run's drv_cap), so both
             measured periods stay. The 2 ps runs' own residue of settling, the after-run steps read
             in the second period in place of the third: eye heights within 1.02 mV and widths within
             0.0043 UI at every code and corner (ff, code 7), the choice the same.
         A full run (blocks_figures, boost_table) carries the whole pattern. A short run (short=True:
         the model's step responses alone, for the code finding) stops 6 UI after the last sample of
         the after-edge rise's step, 7.28 ns; its boost, swing, UI widths, gate ratio and powers
         are not measured (NaN) and no figure is printed from it. The isolated bits' cost (ngspice
         alone, two decks side by side, scratch runs of 2026-12-21 at ss, termination 25): a short run
         (code 6) 20.8 -> 29.6 CPU-s (5.04 -> 7.28 ns), a full run (code 7, with the headroom probes)
         32.1 -> 47.0 CPU-s (8.28 -> 11.16 ns).
  zout   benches/blocks/drv_zout.sp: Zout = -(v+ - v-) / (i+ - i-) (ohm), the incremental output
         impedance of each pad at the operating point, i the current the block delivers out of the
         pad (the bench step source's value read back plus the far end's current by an ammeter),
         measure.incremental_impedance; both pads, both data states, every code. The detector's
         current is in neither, so Zout is that of the driver and the detector together.
  cap    benches/blocks/drv_cap.sp, both data states, every code: Zdd = vd / id, id = (ip - in) / 2,
         RL = -20 log10 |(Zdd - 100) / (Zdd + 100)| (measure.diff_return_loss_db), worst over
         100 MHz .. 6.25 GHz and both states; mode conversion 20 log10 |Scd11| from the pads' 2 x 2
         admittance (measure.mode_conversion_db); predrv's input capacitance; pad capacitance.
  op     benches/blocks/drv_op.sp: tail and supply currents, pad levels, electrical idle; the judged
         boost code's DC swing at 100 and 95 uA into iref, swing = vd(data 1) - vd(data 0) from two
         operating points (measure.static_swing). At DC this is the settled swing drv_boost reads
         over the last 4 UI of 16 equal bits: at ss, code 7, termination 25 (scratch runs of
         2026-12-20 on ebc8b89, drv_bench.py op against a full boost run, transistors) 307.63
         mVppd from the operating points against 308.19 from the boost run; at code 6,
         termination 26 (the blocks stage at ss on 7708aa8 with the wide nets' wire loads) 307.26
         against 307.82.
  margins (margin_figures; information, no row reads them, printed by the blocks stage at every
         corner):
           headroom_dc_pair_mv = least over the boost run at code 7 (its pattern from the low-
                   frequency periods to the end of the 1010 run) of the on device's Vds - Vdsat (mV),
                   the on device the one of dcdrv's pair carrying more current; _below_pct the share
                   of that time it spends below Vdsat; headroom_predrv3_pair_mv the same for
                   predrv's stage 3
           headroom_tail_<predrv1|predrv2|predrv3|mux4|dcdrv>_mv = least Vds - Vdsat of each tail
           pad_low_v = the pads' lowest voltage (V); pad_cm_mvpp = the peak-to-peak of their common
                   mode (mV)
                   Vdsat is the model's own (BSIM-CMG's operating-point output vdssat, saved by
                   drv_boost.sp at codes 0 and 7 into drv_headroom.raw); the same at code 0 as
                   *_code_0 (measure.least_headroom, least_headroom_on, least_level, peak_to_peak)
           booster_rest_ma = the booster's drain current from both pads at code 7, data static
                   (drv_op); booster_rest_pct_of_dc_tail = 100 x that / the DC tail's current
           swing_mvppd_iref_low = the judged code's DC swing with 95 uA into iref (drv_op, above);
                   swing_margin_mv_iref_low = that - 300 mVppd; swing_mvppd_dc_iref_nom at 100 uA
  prbs   benches/blocks/drv_prbs.sp at the judged boost code and code 7 (prbs_codes): PRBS7 through
         the driver, fed by mux4 and the clock path as drv_boost is: polarity, the pad's eye,
         superposition of the pulse response, supply power of each block; the DC current's steadiness
         (sag_figures): drv_sag_worst_pct_code_k, drv_sag_mean_pct_code_k = the loss of the DC pair's
         current (both sides' unit devices' channel currents, probed on the devices) in the worst PRBS7
         UI and on the mean, against its settled value after 32 zeros (%, positive = below it;
         measure.ui_means, current_sag); drv_margin_tail_<dcdrv|predrv1|predrv2|predrv3|mux4>_mv_code_k
         = each tail's least Vds - Vdsat over the PRBS7 part; drv_pad_lowest_v_code_k (and
         drv_drain_lowest_v_code_k, the DC pair's drains on the T-coils' centre taps); and the pad's
         SNDR by the linear fit pulse response (bandboost.sndr, as test equipment reports it: one whole
         PRBS7 period as a periodic record, the fit's error over every phase of every UI;
         drv_prbs_sndr_db_code_k, drv_sndr_db at the judged code, with p_max, sigma_e and sigma_n in mV;
         sigma_n = 0: no noise in the run, distortion alone). Information, no row reads it: no
         stage of benches/lane.py runs it; `make driver-prbs` (benches/driver_prbs.py) runs it at a
         signoff run's lane codes and writes docs/driver_prbs.md.
  mode-prbs  drv_prbs.sp in the 12.5 Gb/s half-rate mode (mode_prbs_run): every bit in two of mux4's
         slots (mode_prbs_pattern: 8 zeros, 8 ones, 8 zeros, then PRBS7 as the 25 Gb/s run's), the pin
         half at 1 (the pre-driver's cut, circuits/predrv.sp) or 0 (the driver as at 25 Gb/s), at the
         termination code and boost code given. mode_prbs_analysis: the PRBS7 bits received at the pads
         at the 80 ps UI (threshold 0 V, the eye's width in UI of 80 ps), the settled swing of the preamble's
         runs, each supply's time-weighted mean power over one whole PRBS7 period (pre, term, far, bias,
         bst, mux, ck: the driver, mux4 and the clock path; not ser16to4 or the logic) and their energy
         a bit at 12.5 Gb/s, the tails' least margins, the pads' and drains' lowest levels, vhp.
         Printed as mode_drv_<figure>_code_<K>_half_<0|1>. Information, no row reads it; the lane's
         mode_energy_pj is the whole lane's. A run at tt is about 125 CPU-s.

The judged figures (blocks_figures) are those at the termination code and boost code given (the
codes calibration and the model find); the same figures at every other boost code are printed under
other names, as information. Every figure is from transistors (schematic): ngspice on the ASAP7
models at the corner. Under `signoff run` the header and netlist are signoff's own.

    python3 benches/blocks/drv_bench.py figures --corner tt --boost-code 4 [--jobs 2]
    python3 benches/blocks/drv_bench.py mode-prbs --corner tt --term-code 15 --boost-code 3 --half 1 0

The detector on the pads (ss, termination code 25, boost code 6; scratch runs of 2026-12-21 on 27df3b7
against fa0c4b6, transistors, schematic): DC swing 312.760 -> 312.389 mVppd in the boost run, 312.63
-> 312.43 mVppd from drv_op's operating points; Zout 49.116 / 48.619 -> 49.060 / 48.554 ohm;
return loss 10.360 -> 10.367 dB (data at 1); boost 4.7179 -> 4.7205 dB; the pad's UI widths within
0.001 ps. A full boost run's CPU rose from 41.3 / 48.6 to 46.7 / 58.2 s (two pairs side by side with
other benches, +13 to +20 %): cmp's transistors, for pd_sense alone with 3 fF on its outputs took 44.0
s beside 46.7 without it.

The largest time step, 3 ps (BOOST_TMAX), against the 2 ps of before, of 2, 3 and 4 ps tried. 4 ps
left the tolerance below on a judged code (ss, code 7: boost -0.073 dB against 0.05);
3 ps holds it at every judged code and misses it by a little at three others (listed below: two closed
eyes and one width 0.0003 UI over), and is taken with those misses stated. The tolerance: boost within 0.05 dB at every code,
the DC swing within 0.5 mV, the model's eye within 2 mV of height and 0.01 UI of width at every code,
its choice the same, model_error_pct within 1 point: about twice what the 2 ps runs themselves move by
with the pattern's residue of settling (their after-run steps read one period earlier: eyes within
1.02 mV and 0.0043 UI; their 781.25 MHz tone read on one period: 0.02 to 0.04 dB), itself beside the 2 ps
step's own 0.017 dB from 1 ps (below). Against the blocks stages of the clean-clone CI run of 1c28063
(2 ps, the 1010 settling 16 UI), the blocks stages of c741dd7 / 7c40679 (3 ps, 8 UI; outside signoff,
alone on 2 cores with 2 slots, 2026-12-21, transistors, the model on them):
  - boost: -0.029 to -0.034 dB at tt, -0.029 to -0.034 at ss, -0.021 to -0.041 at ff (every code;
    boost_high at ss 7.2069 -> 7.1727 dB, boost_step 1.6368 -> 1.6358, boost_monotonic 0.8977 -> 0.8972);
    the DC swing within 0.01 mV at every code (dc_swing at ss 311.177 -> 311.182 mVppd)
  - the steps: each edge's crossing within 0.07 ps at ss and 0.32 ps at tt and ff (the clock path's
    delay at the coarser step), the shapes aligned on it within 5.4 mV over the edge's first 2 UI and
    within 0.33 mV after them; the after-edge steps within 16 mV unaligned
  - the model's eyes: the chosen code's 140.80 -> 140.43 mV, 0.6937 -> 0.6934 UI (tt, code 6), 129.10
    -> 128.53 mV, 0.6402 -> 0.6400 UI (ss, code 7; stat_eye_height, stat_eye_width), 93.32 -> 94.11 mV,
    0.5324 -> 0.5361 UI (ff, code 7); the same choice at each corner, at ff with code 7 ahead of code
    6 by 0.0016 UI where the 2 ps runs had 0.0046 (failure note 172); every code within the tolerance
    but three it misses by a little: tt code 1 -2.09 mV and ff code 0 -2.38 mV (both closed eyes),
    ff code 4 +0.0103 UI
  - model_error_pct on the CI run's lane raw files (model_bench.py --lane-raw, the lane's code's steps
    from these runs, the lane deck not rerun): 0.607 -> 0.396 % (tt), 1.764 -> 2.178 % (ss), 7.578 ->
    7.105 % (ff)
  - the pad's UI widths within 0.03 ps at ss, 0.15 ps at tt and 0.24 ps at ff over the codes
    (information; the judged code's within 0.07 ps), the supplies' energies within 0.9 %
  - the short runs (the corrector and lane stages' climb) take the same step: 3,722 -> 2,507 time
    points at ff, and their steps equal the full runs' first part sample for sample (0 V at codes 6
    and 7, ff); the 8 UI settle lies after their end
  - the blocks stage's CPU: 936.0 / 781.8 / 907.8 CPU-s at tt / ss / ff (tt and ff side by side, ss
    alone; other benches on the machine's other six cores) against 1,013.5 / 885.1 / 1,038.0 in the
    CI run (8 cores, CI alone)
  - the circuit faults (their patches applied to copies of c741dd7, the blocks stage at ss, side by
    side): dcdrv_tail_fins_mistyped dc_swing 166.267 mVppd at code 4 (166.268 in the CI run; the row
    at least 300), booster_hp_cap_decade_short stat_eye_height -34.456 mV at code 7, every code's eye
    closed (-34.305; the row at least 35); 825.9 and 869.9 CPU-s against 1,356.7 and 1,289.1 in the CI
    run's faults stage
  - 4 ps (a full run at ss, code 7, termination 25, scratch run of 2026-12-21 on 8ef004d): boost
    -0.073 dB (code 0 -0.070), the eye at code 7 1.69 mV lower; outside the tolerance on the boost, at a judged code.
  - the work of a full run at ss, code 7 (ngspice's own counts, the same deck before and after, side
    by side): 5,028 time points and 18,940 iterations at 2 ps, 3,271 and 13,075 at 3 ps with the
    shorter settle (69 %); CPU 95.4 against 74.4 s on a machine whose other six cores ran other
    benches (the CPU-s of a run there moved by up to 2x from hour to hour; the counts do not move).

Checks behind the boost runs (drv_boost at tt, termination code 16, transistors, schematic; ngspice
CPU of one thread, on this machine with 9 to 11 runs beside it on 8 cores, so +-20 %):
  - time step 2 ps against 1 ps, the deck with the clock path below (code 0): boost -1.656 ->
    -1.673 dB, swing 320.18 -> 320.18 mVppd, the pad's UI widths within 0.04 ps, the steps' grid
    0.41 ps later (a delay common to the whole run: the clock path's and the driver's); CPU 172 ->
    106 s. (With PULSE clocks at both steps: -1.656 -> -1.672 dB, grid 0.31 ps later.)
  - the short run is the full run's first part (the same sources, the same time points): at codes
    0 and 7 its step responses, levels and grid equal the full run's sample for sample (difference
    0 V); CPU 65 s against 91 to 107 s for the eight full runs in the same hour (a short run with
    PULSE clocks: 60 to 78 s).
  - the clock path (dcc at mid-code 16, in place of four clkbufs alone) and ser16to4's pin on ck0
    (0.496 fF at tt, ser_ck_pin, in place of a 3 fF estimate), with the 2 ps step, against the
    runs of d69c66c's bench at 1 ps: boost +0.039 to +0.048 dB at every code (code 5 5.292 ->
    5.341 dB), swing within 0.01 mVppd, largest and least step 1.756 / 0.919 -> 1.755 / 0.911 dB;
    the pad's UI widths (UI 0 to 3) 36.5 / 40.1 / 40.1 / 43.3 -> 39.5 / 40.0 / 40.1 / 40.4 ps at
    code 0; ck_cur (the clock path's supply) 0.076 -> 0.476 mW, the four dcc_dly now on it; CPU of
    a full run 103 to 124 s -> 91 to 107 s.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import corners, cost, eye, measure, prbs, rawfile, spice  # noqa: E402
from bandboost import sndr as sndr_mod  # noqa: E402
from bandboost.model import StepResponse  # noqa: E402

# the leaf cells of the decks: the driver's, mux4 and the clock path's, ser16to4's (its ck pin), and the
# UI detector's sense network (pd_sense on the pads, their next stage in the lane)
CELLS = ["mux4", "clkbuf", "dcc_dly", "ser16to4", "predrv", "dcdrv", "booster", "bias", "term", "pad_esd", "tcoil",
         "pd_sense"]
UI = 40e-12  # s, 25 Gb/s
PERIOD = 4 * UI  # s, the 6.25 GHz clocks
SWING = 0.3  # V, mux4's single-ended swing below vdd (drv_cap, drv_zout inputs)
RUN_BITS = 16  # the low-frequency pattern: 16 ones, 16 zeros
CODES = range(8)
STATES = ("one", "zero")
PADS = ("p", "n")
JOBS = 8  # ngspice runs at a time from this process (one thread each), whatever the thread pools above
# them: the eight boost runs at once; the machine-wide slots (bandboost.slots) hold them to the CPUs.
# The pools stay JOBS wide whatever the affinity: their threads only wait for a slot, then read their
# run's raw files (at most 1.3 MB a file: drv_boost.raw 0.76 MB and drv_headroom.raw 1.0 MB in the
# blocks stage at ss, drv_prbs.raw 1.3 MB in the lane stage at tt, of 1c28063's CI run, transistors),
# no memory of note; they start no process the slots do not hold.
_SLOTS = threading.BoundedSemaphore(JOBS)
RL_BAND_HZ = (100e6, 6.25e9)
RL_NYQUIST_HZ = 12.5e9
ZOUT_STEP_A = 0.2e-3  # the small current step of drv_zout (its value is read back from the run)

# mux4's bench (drv_boost.sp, drv_prbs.sp): the first 50 % rise of the bench ck0; the delay from it
# to the spine ck0 through the clock path at mid-code 16 at tt (42.3 ps, the corrector's delay table
# in dcc_dly's header: transistors, schematic); ser16to4's launch after it; the q sources' edges.
TCK0 = 200e-12
CLOCK_PATH_DELAY = 42e-12
C2Q = 40e-12
Q_EDGE = 30e-12
# the short run's end: 6 UI after the last sample of the step after 16 ones (as the full run's end
# leaves 6 UI after the pattern for the latency from the bench clock to the pad)
LATENCY_ALLOWANCE_UI = 6
# ser16to4's ck pin, measured on ser16to4 (ser_ck_pin): the pin through 100 ohm from a bench clock,
# its d static through 100 ohm, q0..q3 into 1 fF and ckw into 2 fF as in its own bench; from
# power-up (uic), the charge over the rising edge of the fourth period
SER_PIN_PERIODS = 5
SER_PIN_EDGE = 3  # the rising edge read: the fourth (0-based 3), after the divider has started
PAD_UI_PERIODS = 7  # periods of the 1010 run read for the pad's UI widths

# drv_boost's matrix solver: KLU. Against ngspice's own sparse solver, a full run at ss, code 7
# (termination 26; scratch runs of 2026-12-20 on b4bafc4, transistors) gave the same boost (6.19359 dB),
# swing, step responses (within 1e-6 mV) and pad UI widths (within 1e-7 ps) in 110.7 CPU-s against
# 121.2. A run that fails under KLU is run again on the sparse solver (boost_run).
BOOST_SOLVER = "klu"
# drv_boost's largest time step: 3 ps, of 2, 3 and 4 ps tried; within the tolerance stated in the
# module's notes (boost 0.05 dB, swing 0.5 mV, the model's eyes 2 mV and 0.01 UI, the same choice) of the
# 2 ps runs at every judged code at tt, ss and ff, and a little outside it at three other codes, stated
# there (the blocks stages of c741dd7 and 7c40679); 4 ps left it at ss, code 7
BOOST_TMAX = 3e-12  # s

WARM_UI = 16  # UI of 1010 before the low-frequency periods
LF_PERIODS = 2  # periods of 16 ones and 16 zeros measured, after the one that settles
HF_SETTLE_UI = 8  # UI of 1010 after the isolated bits' part, before the 32 UI of 1010 measured

STEP_DT = 0.5e-12  # s, the step responses' grid
STEP_LEAD_UI = 4  # UI before the edge
STEP_AFTER_UI = 15  # UI after it (the next edge is 16 UI later)


# ---- patterns and decks ------------------------------------------------------------------------

@dataclass(frozen=True)
class BoostPattern:
    """The boost run's bits and, as bit indices, where its parts lie.

    lf: the first bit of the two low-frequency periods measured (2 x 32 bits); hf: the first bit of
    the 32 bits of 1010 measured; rise / fall: the first bit after 16 zeros / 16 ones (the edges of
    the after-run step responses); ones_end / zeros_end: the bit after a run of 16 ones / zeros
    (swing); lone_one / lone_zero: an isolated 1 after 19 zeros and an isolated 0 after 16 ones,
    each in UI slot 3 of its word, so that its second edge (the after-edge fall at lone_one + 1, the
    after-edge rise at lone_zero + 1) falls on a slot-0 boundary, as rise and fall do; memory /
    memory_end: the first bit of the isolated bits' part and the bit after it; steps_end: the bit
    after the after-run steps' record (the steps' grid is read up to it).
    """

    bits: tuple
    lf: int
    hf: int
    rise: int
    fall: int
    ones_end: int
    zeros_end: int
    lone_one: int = -1
    lone_zero: int = -1
    memory: int = -1
    memory_end: int = -1
    steps_end: int = -1

    @property
    def short_end(self) -> int:
        """The bit after the last record a short run needs (the after-edge rise's)."""
        return self.lone_zero + 1 + STEP_AFTER_UI


# The isolated bits' part, between the three low-frequency periods and the 1010 run that settles
# for the 12.5 GHz window: 3 zeros (the 16 zeros before them make 19), an isolated 1 in slot 3, 16
# zeros (the after-edge fall's record, STEP_AFTER_UI, and one UI more: the next edge crosses before
# its boundary), 19 ones, an isolated 0 in slot 3, 16 ones (the after-edge rise's record), then 16
# zeros, so that the 1010 run starts after a run of 16 zeros as it did before this part was added
# and the windows after it see the same bits.
MEMORY_BITS = ([0] * 3 + [1] + [0] * (STEP_AFTER_UI + 1) + [1] * (RUN_BITS + 3) + [0] + [1] * (STEP_AFTER_UI + 1)
               + [0] * RUN_BITS)


def boost_pattern() -> BoostPattern:
    warm = [1, 0] * (WARM_UI // 2)
    square = ([1] * RUN_BITS + [0] * RUN_BITS) * (1 + LF_PERIODS)
    settle = [1, 0] * (HF_SETTLE_UI // 2)
    alt = [1, 0] * 16
    bits = warm + square + MEMORY_BITS + settle + alt
    period = 2 * RUN_BITS
    lf = len(warm) + period  # the first period settles the filters and the bias
    rise = len(warm) + LF_PERIODS * period  # the last period's ones follow the one before's 16 zeros
    fall = rise + RUN_BITS
    memory = len(warm) + len(square)
    lone_one = memory + 3
    lone_zero = lone_one + 1 + (STEP_AFTER_UI + 1) + (RUN_BITS + 3)
    pattern = BoostPattern(bits=tuple(bits), lf=lf, hf=memory + len(MEMORY_BITS) + len(settle), rise=rise,
                           fall=fall, ones_end=fall, zeros_end=fall + RUN_BITS, lone_one=lone_one,
                           lone_zero=lone_zero, memory=memory, memory_end=memory + len(MEMORY_BITS),
                           steps_end=fall + STEP_AFTER_UI)
    if (lone_one % 4, lone_zero % 4, rise % 4, fall % 4) != (3, 3, 0, 0) or len(MEMORY_BITS) % 4:
        raise ValueError("the after-edge steps must fall on the after-run steps' slot boundary")
    return pattern


def boost_windows(t0: float, pattern: BoostPattern | None = None) -> tuple[tuple[float, float], tuple[float, float]]:
    """The low-frequency and the 1010 windows (s) on the pad's grid (bit 0 starts at t0): two whole
    periods of 781.25 MHz and 16 whole periods of 12.5 GHz."""
    p = pattern or boost_pattern()
    lf = (t0 + p.lf * UI, t0 + (p.lf + LF_PERIODS * 2 * RUN_BITS) * UI)
    hf = (t0 + p.hf * UI, t0 + (p.hf + 32) * UI)
    return lf, hf


def mux_data_sources(bits, vdd_token: str = "{vdd}") -> str:
    """PWL sources vq0..vq3 (nodes qg0..qg3), 0 or vdd: word m's q<k> = bits[4m+k], launched together
    at TCK0 + m*PERIOD + CLOCK_PATH_DELAY + C2Q (50 % point) with Q_EDGE edges; word 0 from t = 0.
    mux4 sends word m in the period after its launch, q0 first, so bit j leaves in UI j of the
    stream that starts about one period after TCK0."""
    bits = [int(b) for b in bits]
    if len(bits) % 4 or not bits:
        raise ValueError("the bits must fill whole words of 4")
    if any(b not in (0, 1) for b in bits):
        raise ValueError("bits are 0 or 1")
    words = len(bits) // 4
    level = ("0", vdd_token)
    lines = ["* q0..q3 bench sources: bit 4m+k on q<k>, launched together each period"]
    for k in range(4):
        values = [bits[4 * m + k] for m in range(words)]
        pts = [(0.0, level[values[0]])]
        for m in range(1, words):
            if values[m] != values[m - 1]:
                t50 = TCK0 + m * PERIOD + CLOCK_PATH_DELAY + C2Q
                pts += [(t50 - Q_EDGE / 2, level[values[m - 1]]), (t50 + Q_EDGE / 2, level[values[m]])]
        lines.append(f"vq{k} qg{k} 0 PWL(")
        for j in range(0, len(pts), 8):
            lines.append("+ " + " ".join(f"{t:.6g} {v}" for t, v in pts[j:j + 8]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


_PARAM_LINE = re.compile(r"^\.param[ \t]+(.*)$", re.MULTILINE | re.IGNORECASE)
_PARAM_PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def run_parameters(text: str, name: str = "deck") -> tuple[list[str], re.Match]:
    """The names of a deck's run parameters, in their order, and the deck's .param line.

    A deck of this bench takes its codes, pattern and times as parameters: one top-level line
    `.param a=1 b=2 ...` (a standalone run's values), which alterparam can set. A deck with no such
    line or more than one, or a garbled pair, is refused."""
    lines = [m for m in _PARAM_LINE.finditer(text)]
    if len(lines) != 1:
        raise ValueError(f"{name}: {len(lines)} .param lines; a driver deck has one, its run parameters")
    names = []
    for pair in lines[0].group(1).split():
        m = _PARAM_PAIR.match(pair)
        if not m:
            raise ValueError(f"{name}: the .param pair {pair!r} is not name=value")
        names.append(m.group(1))
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: a run parameter is given twice on its .param line")
    return names, lines[0]


def param_text(value) -> str:
    """A run parameter's value as the .param line writes it: an integer as it is, a float to 10
    significant digits, a string (a value with its unit, e.g. 5120.0p) as given."""
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        if not np.isfinite(value):
            raise ValueError(f"a run parameter of {value} is not a number")
        return f"{float(value):.10g}"
    if isinstance(value, str) and re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?[a-zA-Z]*", value):
        return value
    raise ValueError(f"{value!r} is not a run parameter's value")


def with_params(text: str, params: dict, name: str = "deck") -> str:
    """The deck's text with this run's values of its run parameters (run_parameters): a `.param`
    line of every one of them, placed right after the deck's own (in ngspice the later value stands).
    A parameter the deck does not declare, or one it declares and the run leaves unset, is refused:
    no run takes a standalone value unseen."""
    names, line = run_parameters(text, name)
    unknown = [k for k in params if k not in names]
    if unknown:
        raise ValueError(f"{name}: no run parameter {unknown[0]}")
    unset = [k for k in names if k not in params]
    if unset:
        raise ValueError(f"{name}: run parameter {unset[0]} is left unset")
    values = " ".join(f"{k}={param_text(params[k])}" for k in names)
    block = f"\n* this run's values (drv_bench.py)\n.param {values}"
    return text[:line.end()] + block + text[line.end():]


def deck_text(name: str, params: dict) -> str:
    """A deck of this folder with this run's values of its run parameters (with_params)."""
    return with_params((DECKS / name).read_text(), params, name)


def run(folder: Path, corner: str | None, name: str, params: dict, expect: list[str],
        extra: dict[str, str] | None = None) -> tuple[Path, str]:
    """Prepare a run folder for one deck (and any extra files beside it) and run it."""
    spice.prepare(folder, corner, CELLS)
    for fname, text in (extra or {}).items():
        (folder / fname).write_text(text)
    spice.place_deck(folder, name, deck_text(name, params))
    with _SLOTS:
        log = spice.run(folder, name, expect=expect)
    return folder, log


def corner_vdd(corner: str | None) -> float:
    """The corner's vdd (V): the bench sources' levels (data, codes) follow it."""
    if corner is None:
        raise ValueError("a corner name is needed to set the bench sources' levels")
    return corners.corners()[corner].vdd


def _check_codes(term_code: int, boost_code: int | None = None) -> None:
    if not isinstance(term_code, (int, np.integer)) or not 0 <= term_code < 32:
        raise ValueError(f"termination code {term_code!r} is not 5 bits")
    if boost_code is not None and (not isinstance(boost_code, (int, np.integer)) or not 0 <= boost_code < 8):
        raise ValueError(f"boost code {boost_code!r} is not 3 bits")


# ---- boost, swing and step responses (driven by mux4) -------------------------------------------

# ---- ser16to4's clock pin (the load on ck0 in drv_boost and drv_prbs) ------------------------------

SER_PIN_DECK = """* ser16to4's ck pin: the block through 100 ohm from a bench clock (drv_bench.ser_ck_pin)
* run parameter: tstop, the run's end (s)
.param tstop=900p
.csparam tstop={tstop}
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vck ckg 0 PULSE(0 {vdd} 100p 15p 15p 65p 160p)
Rck ckg ck 100
Vlo lo 0 0
""" + "\n".join(f"Rd{k} lo d{k} 100" for k in range(16)) + """
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck ckw q0 q1 q2 q3 vdd 0 ser16to4
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cckw ckw 0 2f
* ser16to4's dynamic nodes float at DC: from power-up (uic), a 1 Gohm shunt on every node
.options rshunt=1e9
.control
tran 0.5p $&tstop 0 2p uic
write ser_ck_pin.raw v(ckg) v(ck) i(vck)
echo "ser_ck_pin_done = 1"
.endc
.end
"""


def ser_pin_deck() -> str:
    tstop = 100e-12 + SER_PIN_PERIODS * PERIOD
    return with_params(SER_PIN_DECK, {"tstop": f"{tstop * 1e12:.1f}p"}, "ser_ck_pin")


def pin_charge_ff(t, i_src, v_pin, vdd: float, edge: int = SER_PIN_EDGE) -> float:
    """C = Q / vdd (fF), Q = -integral of i(Vck) (the charge the bench source delivers into the pin)
    from 20 ps before the pin's `edge`-th rise through vdd/2 to 70 ps after it (before its fall)."""
    t = np.asarray(t, dtype=float)
    i_src = np.asarray(i_src, dtype=float)
    v_pin = np.asarray(v_pin, dtype=float)
    if not (t.ndim == 1 and t.shape == i_src.shape == v_pin.shape and t.size > 2):
        raise ValueError("the pin's waveforms must be matching 1-D vectors")
    if not (np.all(np.isfinite(i_src)) and np.all(np.isfinite(v_pin))) or np.any(np.diff(t) <= 0):
        raise ValueError("the pin's waveforms are not finite or their time does not rise")
    s = v_pin - vdd / 2
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    rises = t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])
    if rises.size <= edge:
        raise ValueError(f"the pin rises {rises.size} times; rise {edge} is needed")
    t0, t1 = rises[edge] - 20e-12, rises[edge] + 70e-12
    if t1 > t[-1]:
        raise ValueError("the run ends inside the charge window")
    grid = np.linspace(t0, t1, 1801)
    q = -np.trapezoid(np.interp(grid, t, i_src), grid)
    c_ff = q / vdd * 1e15
    if not 0 < c_ff < 100:
        raise ValueError(f"a pin charge of {c_ff:.4g} fF is not a gate's")
    return float(c_ff)


_PIN_MEMO: dict = {}
_PIN_LOCK = threading.Lock()


def ser_ck_pin(folder: Path, corner: str) -> float:
    """ser16to4's ck pin capacitance (fF) at the corner: the block itself in its own small run
    (SER_PIN_DECK, folder/ser_ck_pin), C = Q / vdd over one rising edge (pin_charge_ff). Memoised
    within the process by run folder and corner; transistors (schematic)."""
    key = (str(Path(folder).resolve()), corner)
    with _PIN_LOCK:
        if key not in _PIN_MEMO:
            run_folder = spice.prepare(Path(folder) / "ser_ck_pin", corner, CELLS)
            spice.place_deck(run_folder, "ser_ck_pin.sp", ser_pin_deck())
            with _SLOTS:
                spice.run(run_folder, "ser_ck_pin.sp", expect=["ser_ck_pin_done"])
            raw = rawfile.read(run_folder / "ser_ck_pin.raw")
            vdd = corner_vdd(corner)
            _PIN_MEMO[key] = pin_charge_ff(raw.time, raw.vec("i(vck)").real, raw.vec("v(ck)").real, vdd)
        return _PIN_MEMO[key]


# ---- boost, swing and step responses (driven by mux4) -------------------------------------------

# drv_boost.sp's supply sources whose power boost_analysis averages (the datasheet's energy by supply)
SUPPLY_NAMES = ("vdd_cur", "far_cur", "mux_cur", "ck_cur", "bias_cur")


@dataclass(frozen=True)
class BoostRun:
    """One drv_boost run. A short run (short=True) measures the step responses alone: boost_db,
    a_hf_v, a_lf_v, swing_v, gate_ratio and pre_pp_v are NaN, power_w is empty, pad_ui_s None."""

    code: int
    boost_db: float
    a_hf_v: float
    a_lf_v: float
    swing_v: float
    step: StepResponse
    gate_ratio: float
    pre_pp_v: float
    power_w: dict
    pad_ui_s: tuple | None = None  # the four UI widths at the pad (s), UI k from q<k>
    t0_s: float = float("nan")  # where bit 0 starts at the pad on the steps' grid (see boost_analysis)
    short: bool = False
    headroom: dict = field(default_factory=dict)  # headroom_figures of a full run (empty in a short one)


def boost_tstop(short: bool, pattern: BoostPattern | None = None) -> float:
    """The run's end (s): the stream starts a period after TCK0, then its bits and 6 UI of latency;
    a short run's bits end with the last step window (the after-edge rise's, short_end)."""
    p = pattern or boost_pattern()
    bits = p.short_end if short else len(p.bits)
    return TCK0 + PERIOD + (bits + LATENCY_ALLOWANCE_UI) * UI


def _check_half(half) -> int:
    """The pin half's level as a run parameter: 0 (25 Gb/s) or 1 (the half-rate mode's cut); anything
    else (a bool, 2, 0.5, a string) is refused."""
    if isinstance(half, bool) or not isinstance(half, (int, np.integer)) or int(half) not in (0, 1):
        raise ValueError(f"half is 0 or 1, not {half!r}")
    return int(half)


def boost_folder_name(code: int, short: bool, half: int = 0) -> str:
    """A boost run's folder: boost_K / boost_short_K at 25 Gb/s (half 0, as before), boost_half_K /
    boost_short_half_K with the pin half high (the mode's cut), so that neither run serves the other."""
    tag = "_half" if _check_half(half) else ""
    return f"boost_short{tag}_{code}" if short else f"boost{tag}_{code}"


def boost_setup(folder: Path, corner: str, code: int, term_code: int, short: bool = False,
                half: int = 0) -> tuple[dict, dict]:
    """(run parameters, extra files) of one drv_boost run: the stop time, the codes, ser16to4's ck pin
    on ck0 (measured at the corner, ser_ck_pin, to 0.1 aF), the headroom probes, the solver, the pin
    half (0: 25 Gb/s; 1: the half-rate mode's cut, the pattern unchanged), and the q sources' file
    (the whole pattern in either run, so that a short run is the full run's first part)."""
    _check_codes(term_code, code)
    half = _check_half(half)
    if not (isinstance(BOOST_TMAX, float) and math.isfinite(BOOST_TMAX) and 0 < BOOST_TMAX <= UI / 4):
        raise ValueError(f"a largest time step of {BOOST_TMAX!r} s is not a step of this deck (0 .. 10 ps)")
    pat = boost_pattern()
    params = {"bcode": code, "tcode": term_code, "cser": f"{ser_ck_pin(folder, corner):.4f}",
              "tstop": f"{boost_tstop(short, pat) * 1e12:.1f}p", "tmax": f"{BOOST_TMAX * 1e12:.4g}p", "headroom": 1 if probed(code, short) else 0,
              "use_klu": 1 if BOOST_SOLVER == "klu" else 0, "half": half}
    return params, {"drv_boost_data.spice": mux_data_sources(pat.bits)}


_BOOST_MEMO: dict = {}


def boost_run(folder: Path, corner: str, code: int, term_code: int, short: bool = False, half: int = 0) -> BoostRun:
    """One drv_boost run at a boost code (memoised within the process, by run folder, codes, the pin
    half and length). A short run is asked for by the code finding (the model's step responses); one
    that a full run of the same folder, codes and half has already answered is served from that run.
    half = 1: the pin half high (the half-rate mode's cut), in folders of its own (boost_folder_name)."""
    folder = Path(folder)
    half = _check_half(half)
    key = (str(folder.resolve()), corner, code, term_code, half)
    if (key, False) in _BOOST_MEMO:
        return _BOOST_MEMO[(key, False)]
    if short and (key, True) in _BOOST_MEMO:
        return _BOOST_MEMO[(key, True)]
    params, extra = boost_setup(folder, corner, code, term_code, short, half)
    name = boost_folder_name(code, short, half)
    try:
        run_folder, _ = run(folder / name, corner, "drv_boost.sp", params, ["drv_boost_done"], extra=extra)
    except spice.SpiceError as error:
        if params["use_klu"] != 1:
            raise
        # an operating point that fails under KLU: the same deck once more on ngspice's own sparse
        # solver (its KLU log kept beside); a deck that fails there too fails
        log = folder / name / "drv_boost.log"
        if log.is_file():
            log.replace(folder / name / "drv_boost_klu.log")
        try:
            run_folder, _ = run(folder / name, corner, "drv_boost.sp", params | {"use_klu": 0},
                                ["drv_boost_done"], extra=extra)
        except spice.SpiceError as again:
            raise again from error
    result = boost_analysis(run_folder, code, corner_vdd(corner), short=short)
    _BOOST_MEMO[(key, short)] = result
    return result


def figures_grid(t: np.ndarray, vd: np.ndarray, t0_step: float, pat: BoostPattern) -> float:
    """The full run's figures' grid (s, where bit 0 starts at the pad): the whole pattern's crossings
    (measure.ui_grid) less those of the isolated bits' part, so that the windows sit where the
    pattern without that part put them. The part lies between two runs of zeros (16 before it, 17
    at its end), so its samples from a UI after its start to half a UI before its end are left out
    with no crossing made across the gap, and its bits are read as zeros there (the line across the
    gap is low)."""
    start = t0_step + (pat.memory + 1) * UI  # inside the runs of zeros at both ends (the edge after the
    end = t0_step + (pat.memory_end - 0.5) * UI  # part crosses before its boundary at code 7)
    keep = (t < start) | (t > end)
    bits = np.array(pat.bits)
    bits[pat.memory:pat.memory_end] = 0
    return measure.ui_grid(t[keep], vd[keep], bits, TCK0 + PERIOD, UI, max_lag=4)


def mid_crossing(t: np.ndarray, v: np.ndarray, level: float, t_from: float, t_to: float) -> float:
    """The first time in [t_from, t_to] at which v crosses `level` (linear between samples), s."""
    inside = np.nonzero((t >= t_from) & (t <= t_to))[0]
    if inside.size < 2:
        raise ValueError(f"no samples between {t_from:.4g} and {t_to:.4g} s")
    tt, vv = t[inside], v[inside] - level
    flips = np.nonzero(np.signbit(vv[:-1]) != np.signbit(vv[1:]))[0]
    if flips.size == 0:
        raise ValueError(f"no crossing of {level:.4g} V between {t_from:.4g} and {t_to:.4g} s")
    k = int(flips[0])
    return float(tt[k] - vv[k] * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]))


def step_response(t: np.ndarray, vd: np.ndarray, t0_step: float, pat: BoostPattern, code: int) -> StepResponse:
    """The model's steps from one boost run on the steps' grid t0_step (bit 0's start at the pad).

    After a run (bandboost.model (7a)): rise_v after 16 zeros, fall_v after 16 ones, on STEP_DT from
    STEP_LEAD_UI before the boundary to STEP_AFTER_UI after it; v_low and v_high the settled levels.
    After an edge (7b): the isolated 1's waveform w (its first edge at boundary b = t0 + lone_one T,
    an after-run rise; its second, the after-edge fall, at b + T) less the after-run rise moved to the
    first edge's place:
        fall_edge_v(t) = v_high + w(t) - v_low - (rise_v(t + T - d) - v_low),   t from the second edge
    d the first edge's offset from b, measured as the offset of its crossing of (v_low + v_high) / 2
    from the after-run rise's crossing (both after a run of zeros; boundary 3 of the word against
    boundary 0, where rise_v was cut: the bench's own slot error, which is not a memory of the
    driver and is not left in the after-edge step); rise_edge_v likewise from the isolated 0 with
    fall_v. Both seconds edges sit on slot-0 boundaries, as rise_v and fall_v, so the four steps share
    one reference. The first edge's crossing lies half a UI before the second edge starts."""
    t_rise, t_fall = t0_step + pat.rise * UI, t0_step + pat.fall * UI
    length = (STEP_LEAD_UI + STEP_AFTER_UI) * UI
    lead = STEP_LEAD_UI * UI
    rise_v, edge = measure.cut_step(t, vd, t_rise, STEP_DT, lead, length)
    fall_v, _ = measure.cut_step(t, vd, t_fall, STEP_DT, lead, length)
    v_low = measure.settled_level(t, vd, t_rise, UI)
    v_high = measure.settled_level(t, vd, t_fall, UI)
    mid = 0.5 * (v_low + v_high)
    grid = np.arange(rise_v.size) * STEP_DT - edge  # relative to the boundary
    sets = {}
    for name, first_bit, after_run, start_level in (("fall", pat.lone_one, rise_v, v_low),
                                                    ("rise", pat.lone_zero, fall_v, v_high)):
        if first_bit < 0:
            raise ValueError("the boost pattern has no isolated bits")
        b_first = t0_step + first_bit * UI
        b_ref = t_rise if name == "fall" else t_fall
        d = ((mid_crossing(t, vd, mid, b_first - 0.5 * UI, b_first + 0.5 * UI) - b_first)
             - (mid_crossing(t, vd, mid, b_ref - 0.5 * UI, b_ref + 0.5 * UI) - b_ref))
        if not abs(d) < 0.25 * UI:
            raise ValueError(f"code {code}: the isolated bit's first edge lies {d * 1e12:.3g} ps off its boundary")
        w, _ = measure.cut_step(t, vd, b_first + UI, STEP_DT, lead, length)
        first = np.interp(grid + UI - d, grid, after_run - start_level, left=0.0)
        end_level = v_high if name == "fall" else v_low  # the level an after-run step of this kind starts at
        sets[name] = end_level + w - start_level - first
        sets[name + "_shift"] = d
    return StepResponse(code=code, dt_s=STEP_DT, edge_s=edge, rise_v=rise_v, fall_v=fall_v, v_low=v_low,
                        v_high=v_high, rise_edge_v=sets["rise"], fall_edge_v=sets["fall"],
                        slot3_shift_s=(sets["rise_shift"], sets["fall_shift"]))


def boost_analysis(run_folder: Path, code: int, vdd: float, short: bool = False) -> BoostRun:
    """The figures of one drv_boost run from its raw file (see boost_run); a short run's step
    responses alone."""
    pat = boost_pattern()
    raw = rawfile.read(run_folder / "drv_boost.raw")
    t, vd = raw.time, raw.vec("vd").real
    # The steps' grid: from vd's crossings up to 2 UI before the after-run steps' record ends, in a
    # full run as in a short one, so that both cut their steps on the same grid (the crossings of the
    # 1010 runs after it sit differently with the boost: at code 7 the whole pattern's grid lies
    # 0.7 ps from this one); the isolated bits' crossings after it are not in it, so the grid is the
    # one the pattern without them gave.
    part = t <= TCK0 + PERIOD + (pat.steps_end + LATENCY_ALLOWANCE_UI - 2) * UI
    t0_step = measure.ui_grid(t[part], vd[part], np.array(pat.bits[:pat.steps_end]), TCK0 + PERIOD,
                              UI, max_lag=4)
    step = step_response(t, vd, t0_step, pat, code)
    if short:
        nan = float("nan")
        return BoostRun(code=code, boost_db=nan, a_hf_v=nan, a_lf_v=nan, swing_v=nan, step=step, gate_ratio=nan,
                        pre_pp_v=nan, power_w={}, pad_ui_s=None, t0_s=float(t0_step), short=True)
    # the figures' grid: from the whole pattern's crossings
    t0 = figures_grid(t, vd, t0_step, pat)
    lf, hf = boost_windows(t0, pat)
    a_lf = measure.tone_amplitude(t, vd, 1.0 / (2 * RUN_BITS * UI), *lf)
    a_hf = measure.tone_amplitude(t, vd, 1.0 / (2 * UI), *hf)
    swing = measure.dc_swing(t, vd, t0 + pat.ones_end * UI, t0 + pat.zeros_end * UI, UI)
    # UI K of the pad from q<K>: the 1010 run's first bit (pat.hf) is bit 0 of a word; the window
    # opens half a UI before its crossing
    if pat.hf % 4:
        raise ValueError("the 1010 window must start on a word")
    widths = measure.ui_widths(t, vd, PERIOD, t0 + (pat.hf - 0.5) * UI, PAD_UI_PERIODS)
    headroom = {}
    if probed(code, short):
        probes = rawfile.read(run_folder / "drv_headroom.raw")
        if probes.time.size != t.size or np.any(probes.time != t):
            raise spice.SpiceError(f"{run_folder}: drv_headroom.raw is not on drv_boost.raw's time points")
        # the pattern from the low-frequency periods to the end of the 1010 run, less the isolated
        # bits' part (the windows the pattern without it had)
        headroom = headroom_figures(probes, t, (lf[0], t0 + (pat.memory - 0.5) * UI),
                                    (t0 + (pat.memory_end - 0.5) * UI, hf[1]))
    alt = (t > hf[0]) & (t < hf[1])
    pre = raw.vec("v(x1.pre_p)").real[alt]
    gate = float(np.ptp(raw.vec("v(x1.xbst.g_p)").real[alt]) / np.ptp(pre))
    # supply power over the two low-frequency periods and the 1010 run (W), each source at vdd
    power = {}
    for name in SUPPLY_NAMES:
        i = raw.vec(f"i({name})").real
        power[name] = vdd * 0.5 * (measure.settled_level(t, i, lf[1], UI, LF_PERIODS * 2 * RUN_BITS, 0.0)
                                   + measure.settled_level(t, i, hf[1], UI, 32, 0.0))
    return BoostRun(code=code, boost_db=measure.boost_db(a_hf, a_lf), a_hf_v=a_hf, a_lf_v=a_lf, swing_v=swing,
                    step=step, gate_ratio=gate, pre_pp_v=float(np.ptp(pre)), power_w=power,
                    pad_ui_s=widths.widths_s, t0_s=float(t0_step), headroom=headroom)


def let_vector(raw, name: str) -> np.ndarray:
    """A deck's `let` vector from a raw file: ngspice writes it under its name, or as v(name) / i(name)
    when it carries a voltage or current type; the one that is there (a missing one fails)."""
    for known in (name, f"v({name})", f"i({name})"):
        try:
            return raw.vec(known).real
        except (KeyError, rawfile.RawError):
            continue
    return raw.vec(name).real


# The devices drv_boost.sp probes: figure name -> the deck's vector stem (hd_<stem>_vds, _vdsat and,
# for a pair, _ids). A tail is one device; a pair is two, of which the one carrying more current is on.
HEADROOM_TAILS = {"predrv1": "pt1", "predrv2": "pt2", "predrv3": "pt3", "mux4": "mxt", "dcdrv": "dct"}
HEADROOM_PAIRS = {"dc_pair": ("dc1", "dc2"), "predrv3_pair": ("p3a", "p3b")}


def headroom_figures(raw, t: np.ndarray, *windows: tuple[float, float]) -> dict[str, float]:
    """Headroom of the driver's saturated devices over the windows (the boost run's pattern after its
    first period, from the low-frequency periods to the end of the 1010 run, less the isolated bits'
    part: two windows that join where the pattern without that part joined), from drv_boost's probes:

      headroom_<pair>_mv   least over the windows of the on device's Vds - Vdsat (mV), the on device
                           the one of the pair carrying more current (measure.least_headroom_on);
                           <pair>_below_pct: the share of the windows' time it spends below Vdsat (%)
      headroom_tail_<name>_mv  least Vds - Vdsat of each tail (measure.least_headroom), mV
      pad_low_v            the pads' lowest voltage (V); pad_cm_mvpp: the peak-to-peak of their common
                           mode (v(pad_p) + v(pad_n)) / 2 (mV)

    Vdsat is the model's own (BSIM-CMG's vdssat); Vds from the device's nodes. Over several windows
    a least is the least of each window's, a share the windows' shares weighted by their lengths, and
    the common mode's peak to peak its highest less its lowest over all of them."""
    if not windows:
        raise ValueError("no window")
    spans = [float(b - a) for a, b in windows]
    if any(not x > 0 for x in spans):
        raise ValueError(f"a window does not rise: {windows}")

    def vec(name):
        return let_vector(raw, name)

    out = {}
    for name, (a, b) in HEADROOM_PAIRS.items():
        sides = [tuple(vec(f"hd_{x}_{q}") for q in ("vds", "vdsat", "ids")) for x in (a, b)]
        hs = [measure.least_headroom_on(t, sides[0], sides[1], *w) for w in windows]
        out[f"headroom_{name}_mv"] = min(h.least_v for h in hs) * 1e3
        out[f"headroom_{name}_below_pct"] = sum(h.below_fraction * x for h, x in zip(hs, spans)) / sum(spans) * 100
    for name, stem in HEADROOM_TAILS.items():
        out[f"headroom_tail_{name}_mv"] = min(measure.least_headroom(t, vec(f"hd_{stem}_vds"), vec(f"hd_{stem}_vdsat"),
                                                                     *w).least_v for w in windows) * 1e3
    vp, vn = vec("v(pad_p)"), vec("v(pad_n)")
    out["pad_low_v"] = min(measure.least_level(t, [vp, vn], *w) for w in windows)
    cm = 0.5 * (vp + vn)
    low = min(measure.least_level(t, [cm], *w) for w in windows)
    high = -min(measure.least_level(t, [-cm], *w) for w in windows)
    out["pad_cm_mvpp"] = (high - low) * 1e3
    return out


HEADROOM_CODES = (0, 7)  # the codes whose headroom is printed (7 unsuffixed, the others _code_c)


def probed(code: int, short: bool) -> bool:
    """Whether a boost run carries the headroom probes: full runs at HEADROOM_CODES (the probes change
    no time point or figure; at ss, code 7, they took 104.4 against 97.6 CPU-s, two runs side by side)."""
    return not short and code in HEADROOM_CODES


def headroom_table(rows: dict[int, BoostRun], codes=HEADROOM_CODES) -> dict[str, float]:
    """The headroom figures of the full boost runs at `codes`: code 7's under their own names, every
    other code's with _code_c; information (no row reads them)."""
    out = {}
    for c in codes:
        r = full_runs({c: rows[c]})[c]
        if not r.headroom:
            raise ValueError(f"boost code {c}: the run carries no headroom figures")
        tag = "" if c == 7 else f"_code_{c}"
        out |= {f"{k}{tag}": v for k, v in r.headroom.items()}
    return out


def boost_runs(folder: Path, corner: str, term_code: int, short: bool = False, half: int = 0) -> dict[int, BoostRun]:
    _check_codes(term_code)
    half = _check_half(half)
    with ThreadPoolExecutor(JOBS) as pool:
        return dict(zip(CODES, pool.map(lambda c: boost_run(folder, corner, c, term_code, short, half), CODES)))


def full_runs(rows: dict[int, BoostRun]) -> dict[int, BoostRun]:
    """The rows, refused if one is a short run (its figures are not measured)."""
    short = [c for c, r in rows.items() if r.short]
    if short:
        raise ValueError(f"boost codes {short}: short runs carry no boost, swing or UI figures")
    return rows


def pad_ui_figures(rows: dict[int, BoostRun], judged_code: int | None = None) -> dict[str, float]:
    """drv_pad_uiK_ps (the judged code) and drv_pad_uiK_ps_code_c (every other code), ps, and their
    spread drv_pad_ui_spread_ps[_code_c]: information, not judged."""
    out = {}
    for c, r in sorted(full_runs(rows).items()):
        tag = "" if c == judged_code else f"_code_{c}"
        for k, w in enumerate(r.pad_ui_s):
            out[f"drv_pad_ui{k}_ps{tag}"] = w * 1e12
        out[f"drv_pad_ui_spread_ps{tag}"] = measure.ui_spread(r.pad_ui_s) * 1e12
    return out


def boost_table(folder: Path, corner: str, term_code: int) -> dict[str, float]:
    rows = full_runs(boost_runs(folder, corner, term_code))
    out = {}
    for c in CODES:
        out[f"boost_db_code_{c}"] = rows[c].boost_db
    for c in CODES:
        out[f"swing_mvppd_code_{c}"] = rows[c].swing_v * 1e3
    for c in CODES:
        out[f"boost_hf_mv_code_{c}"] = rows[c].a_hf_v * 1e3
        out[f"boost_lf_mv_code_{c}"] = rows[c].a_lf_v * 1e3
    steps = measure.boost_steps({c: rows[c].boost_db for c in CODES})
    out["booster_gate_ratio_1010_code_7"] = rows[7].gate_ratio
    out["predrv_pp_mv_1010_code_7"] = rows[7].pre_pp_v * 1e3
    for c in (0, 7):
        for name, p in rows[c].power_w.items():
            out[f"drv_boost_power_{name[:-4]}_mw_code_{c}"] = p * 1e3
    out |= {"boost_low_db": rows[0].boost_db, "boost_high_db": rows[7].boost_db,
            "boost_step_db": steps.largest_db, "boost_step_least_db": steps.least_db}
    out |= pad_ui_figures(rows)
    out["drv_ser_ck_pin_ff"] = ser_ck_pin(folder, corner)
    return out


# ---- output impedance --------------------------------------------------------------------------

# drv_zout.sp's block under test: the lines between its two marks (the driver with the bias block);
# and the pads' next stage (the UI detector), between its own two
ZOUT_DUT_MARKS = ("* ---- the block under test:", "* ---- end of the block under test ----")
ZOUT_LOAD_MARKS = ("* ---- the pads' next stage", "* ---- end of the pads' next stage ----")
TX_DRV_INCLUDE = ".include $ROOT/circuits/tx_drv.sp"


def _marked_block(text: str, marks: tuple[str, str], name: str) -> tuple[int, int]:
    """(start, end) offsets of the lines strictly between the line that starts with marks[0] and the
    line marks[1], each found once."""
    lines = text.splitlines(keepends=True)
    starts = [k for k, ln in enumerate(lines) if ln.startswith(marks[0])]
    ends = [k for k, ln in enumerate(lines) if ln.rstrip("\n") == marks[1]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise ValueError(f"{name}: the marks {marks} must each stand once, in that order")
    offset = [0]
    for ln in lines:
        offset.append(offset[-1] + len(ln))
    return offset[starts[0] + 1], offset[ends[0]]


def _zout_dut(text: str) -> str:
    """drv_zout.sp's block under test: its device lines between the marks (comments left out)."""
    a, b = _marked_block(text, ZOUT_DUT_MARKS, "drv_zout.sp")
    return "\n".join(ln for ln in text[a:b].splitlines() if ln and not ln.startswith("*"))


DRIVER_DUT = _zout_dut((DECKS / "drv_zout.sp").read_text())


def zout_mask(codes) -> int:
    """drv_zout's zcodes: bit c set for each boost code c run."""
    codes = list(codes)
    if not codes or any(not isinstance(c, (int, np.integer)) or not 0 <= c < 8 for c in codes):
        raise ValueError(f"boost codes {codes} are not 3 bits")
    return sum(1 << int(c) for c in set(codes))


def zout_deck(term_code: int, codes, dut: str | None = None, includes: str | None = None,
              pad_load: str | None = None) -> str:
    """drv_zout.sp for the termination code and the boost codes: its run parameters set, and, given
    dut, those lines in place of the deck's block under test (the driver with the bias block); given
    includes, those lines in place of its include of tx_drv (the test of the measurement with a
    resistor network; the coil variants); given pad_load, those lines in place of the pads' next
    stage (the UI detector; the test of the measurement leaves it out with "")."""
    _check_codes(term_code)
    text = with_params((DECKS / "drv_zout.sp").read_text(),
                       {"tcode": term_code, "zcodes": zout_mask(codes), "zdelta": f"{ZOUT_STEP_A:.6g}"}, "drv_zout.sp")
    if dut is not None:
        a, b = _marked_block(text, ZOUT_DUT_MARKS, "drv_zout.sp")
        text = text[:a] + dut.rstrip("\n") + "\n" + text[b:]
    if pad_load is not None:
        a, b = _marked_block(text, ZOUT_LOAD_MARKS, "drv_zout.sp")
        text = text[:a] + (pad_load.rstrip("\n") + "\n" if pad_load else "") + text[b:]
    if includes is not None:
        if text.count(TX_DRV_INCLUDE + "\n") != 1:
            raise ValueError(f"drv_zout.sp: `{TX_DRV_INCLUDE}` must stand once")
        text = text.replace(TX_DRV_INCLUDE + "\n", includes + "\n" if includes else "")
    return text


def zout_from_figures(figs: dict[str, float], codes) -> dict[tuple[int, str, str], float]:
    """Zout (ohm) for each (code, state, pad) from drv_zout's printed points:
    Zout = -(v+ - v-) / (i+ - i-), i = isrc + ifar (the current the block delivers out of the pad)."""
    out = {}
    for c in codes:
        for s in STATES:
            for p in PADS:
                key = f"zr_{c}_{s}_{p}"
                try:
                    vals = {sg: (figs[f"{key}_{sg}_v"], figs[f"{key}_{sg}_isrc"] + figs[f"{key}_{sg}_ifar"])
                            for sg in ("plus", "minus")}
                except KeyError as error:
                    raise spice.SpiceError(f"drv_zout: no point {error.args[0]}") from error
                out[(c, s, p)] = measure.incremental_impedance(*vals["plus"], *vals["minus"])
    return out


def zout_table(folder: Path, corner: str, term_code: int, codes=CODES) -> dict[tuple[int, str, str], float]:
    _check_codes(term_code)
    run_folder = spice.prepare(folder / "zout", corner, CELLS)
    spice.place_deck(run_folder, "drv_zout.sp", zout_deck(term_code, codes))
    with _SLOTS:
        log = spice.run(run_folder, "drv_zout.sp", expect=["drv_zout_done"])
    return zout_from_figures(spice.figures(log), codes)


# ---- small-signal loads --------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class PadLoad:
    f_hz: np.ndarray
    zdd: np.ndarray
    rl_db: np.ndarray
    mode_db: np.ndarray
    figures: dict


def _at(f: np.ndarray, y: np.ndarray, f0: float) -> complex:
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] / f0 - 1) > 1e-6:
        raise spice.SpiceError(f"no point at {f0:.6g} Hz in the sweep")
    return complex(y[k])


_CAP_MEMO: dict = {}


def cap_params(term_code: int, state: str) -> dict:
    """drv_cap's run parameters: the termination code, the data state (1 for a one: in_p at vdd, in_n
    SWING below it; 0 for a zero, the other way) and SWING."""
    _check_codes(term_code)
    if state not in STATES:
        raise ValueError(f"state {state!r} is not one of {STATES}")
    return {"tcode": term_code, "data": 1 if state == "one" else 0, "in_swing": SWING}


def cap_sweep(folder: Path, corner: str, term_code: int, state: str) -> dict[int, PadLoad]:
    """drv_cap at one data state, every boost code (memoised within the process)."""
    _check_codes(term_code)
    if state not in STATES:
        raise ValueError(f"state {state!r} is not one of {STATES}")
    key = (str(Path(folder).resolve()), corner, term_code, state)
    if key in _CAP_MEMO:
        return _CAP_MEMO[key]
    run_folder, _ = run(folder / f"cap_{state}", corner, "drv_cap.sp", cap_params(term_code, state), ["drv_cap_done"])
    out = cap_analysis(run_folder)
    _CAP_MEMO[key] = out
    return out


def cap_analysis(run_folder: Path, codes=CODES) -> dict[int, PadLoad]:
    """The figures of one drv_cap run (one data state) from its raw files drv_cap_<code>.raw (see
    cap_sweep and the deck's header)."""
    out = {}
    for c in codes:
        raw = rawfile.read(Path(run_folder) / f"drv_cap_{c}.raw")
        f = raw.freq
        w = 2 * np.pi * f
        vec = raw.vec
        d = (vec("v(d_pad_p)"), vec("v(d_pad_n)"), vec("i(d_ip)"), vec("i(d_in)"))
        m = (vec("v(m_pad_p)"), vec("v(m_pad_n)"), vec("i(m_ip)"), vec("i(m_in)"))
        zdd = measure.diff_impedance(f, *d)
        rl = measure.diff_return_loss_db(f, *d)
        y = measure.admittance_from_two_drives(f, d, m)
        mode = measure.mode_conversion_db(f, y)
        figs = {}
        y_in = vec("i(a_iin)") / vec("v(a_in_p)")
        for f0, tag in ((1e9, "1g"), (12.5e9, "12g5")):
            figs[f"cin_ff_{tag}"] = _at(f, y_in, f0).imag / (2 * np.pi * f0) * 1e15
        zc = measure.diff_impedance(f, vec("v(c_pad_p)"), vec("v(c_pad_n)"), vec("i(c_ip)"), vec("i(c_in)"))
        cb, cc = (2 / zdd).imag / w, (2 / zc).imag / w  # a side: Y_se = 2 / Zdd
        for f0, tag in ((1e9, "1g"), (6.25e9, "6g25")):
            figs[f"cpad_ff_{tag}"] = _at(f, cb, f0).real * 1e15
            figs[f"cpad_added_ff_{tag}"] = (_at(f, cb, f0).real - _at(f, cc, f0).real) * 1e15
        worst = measure.worst_return_loss(f, rl, *RL_BAND_HZ)
        band = (f >= RL_BAND_HZ[0]) & (f <= RL_BAND_HZ[1])
        figs |= {"rl_db": worst.rl_db, "rl_worst_f_ghz": worst.f_hz / 1e9,
                 "rl_12g5_db": _at(f, rl, RL_NYQUIST_HZ).real,
                 "mode_conversion_db": float(np.max(mode[band])),
                 "mode_conversion_12g5_db": _at(f, mode, RL_NYQUIST_HZ).real}
        out[c] = PadLoad(f_hz=f, zdd=zdd, rl_db=rl, mode_db=mode, figures=figs)
    return out


def cap_sweeps(folder: Path, corner: str, term_code: int) -> dict[str, dict[int, PadLoad]]:
    with ThreadPoolExecutor(JOBS) as pool:
        return dict(zip(STATES, pool.map(lambda s: cap_sweep(folder, corner, term_code, s), STATES)))


def pad_impedance(folder: Path, corner: str, term_code: int, code: int, state: str = "one") -> tuple[np.ndarray, np.ndarray]:
    """(f_hz, zdd): the differential impedance (ohm) looking into the pads (term, pad_esd and the
    driver at its operating point, data state `state`), Zdd = vd / id with id = (ip - in) / 2, from
    100 MHz to 30 GHz in 50 MHz steps (drv_cap)."""
    _check_codes(term_code, code)
    load = cap_sweep(Path(folder), corner, term_code, state)[code]
    return load.f_hz.copy(), load.zdd.copy()


# ---- operating points --------------------------------------------------------------------------

OP_IREF_UA = (100, 95)  # drv_op's reference currents for the judged code's DC swing: the bench's, 5 % low
SWING_ROW_MVPPD = 300.0  # the specification's DC swing row (at least 300 mVppd), for the margin printed


_OP_MEMO: dict = {}


def op_points(folder: Path, corner: str, term_code: int, boost_code: int = 4) -> dict[str, float]:
    """drv_op's figures (memoised within the process by run folder, corner and codes): every boost
    code's operating point with the data at 1, idle, and the judged boost code's DC swing at 100 and
    95 uA into iref."""
    _check_codes(term_code, boost_code)
    key = (str(Path(folder).resolve()), corner, term_code, boost_code)
    if key in _OP_MEMO:
        return dict(_OP_MEMO[key])
    vdd = corner_vdd(corner)
    expect = ["drv_op_i_dc_tail_ma_0", "drv_op_i_bst_ma_7", "drv_op_idle_pad_p_v"]
    expect += [f"drv_op_judged_vd_{s}_v_iref_{i}" for i in OP_IREF_UA for s in STATES]
    _, log = run(folder / "op", corner, "drv_op.sp", {"tcode": term_code, "jcode": boost_code}, expect)
    figs = {k: v for k, v in spice.figures(log).items() if k.startswith("drv_op_")}
    _OP_MEMO[key] = figs
    figs = dict(figs)
    figs["drv_power_dcdrv_mw"] = vdd * figs["drv_op_i_dc_tail_ma_0"]
    figs["drv_power_predrv_mw"] = vdd * figs["drv_op_i_pre_ma_0"]
    figs["drv_power_bias_mw"] = vdd * figs["drv_op_i_bias_ma_0"]
    figs["drv_power_booster_rest_mw_7"] = vdd * figs["drv_op_i_bst_ma_7"]
    return figs


def rest_and_reference_figures(op: dict[str, float], boost_code: int) -> dict[str, float]:
    """From drv_op's figures (op_points):

      booster_rest_ma = the booster's drain current from both pads at code 7, data static at 1
                        (drv_op_i_bst_padn_ma_7 + drv_op_i_bst_padp_ma_7), mA
      booster_rest_pct_of_dc_tail = 100 booster_rest_ma / the DC tail's current at code 7 (%)
      swing_mvppd_iref_low = vd(1) - vd(0) at the judged boost code with 95 uA into iref (mVppd,
                        measure.static_swing); swing_mvppd_dc_iref_nom the same at 100 uA;
      swing_margin_mv_iref_low = swing_mvppd_iref_low - 300 (mV, the DC swing row's limit)

    Information (no row reads them); a figure missing from the run is refused."""
    try:
        rest = op["drv_op_i_bst_padn_ma_7"] + op["drv_op_i_bst_padp_ma_7"]
        tail = op["drv_op_i_dc_tail_ma_7"]
        vd = {(s, i): op[f"drv_op_judged_vd_{s}_v_iref_{i}"] for s in STATES for i in OP_IREF_UA}
    except KeyError as error:
        raise spice.SpiceError(f"drv_op: no figure {error.args[0]}") from error
    low = measure.static_swing(vd[("one", 95)], vd[("zero", 95)]) * 1e3
    nom = measure.static_swing(vd[("one", 100)], vd[("zero", 100)]) * 1e3
    return {"booster_rest_ma": rest, "booster_rest_pct_of_dc_tail": measure.percent_of(rest, tail),
            "swing_mvppd_dc_iref_nom": nom, "swing_mvppd_iref_low": low,
            "swing_margin_mv_iref_low": low - SWING_ROW_MVPPD, "swing_iref_low_boost_code": float(boost_code)}


def margin_figures(folder, corner: str, term_code: int, boost_code: int) -> dict[str, float]:
    """The driver's margins, printed by the blocks stage as information (transistors, schematic, at
    the corner): the headroom of the boost runs at codes 0 and 7 (headroom_table; the stage's own
    boost runs, not run again), the booster's rest current and the DC swing with the reference 5 %
    low (rest_and_reference_figures, one drv_op run)."""
    _check_codes(term_code, boost_code)
    folder = Path(folder)
    rows = {c: boost_run(folder, corner, c, term_code) for c in HEADROOM_CODES}
    out = headroom_table(rows)
    out |= rest_and_reference_figures(op_points(folder, corner, term_code, boost_code), boost_code)
    return out


# ---- PRBS7: polarity, eye, superposition, power ----------------------------------------------

PULSE_LEAD = 32  # zeros before the isolated 1
PULSE_TAIL = 31  # zeros after it


def prbs_pattern() -> tuple[list[int], np.ndarray]:
    """Bits of the PRBS run: 32 zeros, a 1, 31 zeros, then PRBS7 (PRBS_WARM_BITS, one whole period
    of 127 bits on which the sag is read, PRBS_TAIL_BITS), then zeros to a whole word of 4 (mux4's
    words). One period holds every 7-bit history once: a second one (the run's length before
    2026-12-21) read the same worst UI within 0.01 % at ss, code 7, for twice the CPU."""
    sent = prbs.prbs7(PRBS_WARM_BITS + 127 + PRBS_TAIL_BITS)
    bits = [0] * PULSE_LEAD + [1] + [0] * PULSE_TAIL + [int(b) for b in sent]
    bits += [0] * ((-len(bits)) % 4)
    return bits, sent


PRBS_WARM_BITS = 16  # PRBS7 bits before the whole period the sag is read on
PRBS_TAIL_BITS = 4  # PRBS7 bits after it: the SNDR fit's precursors and the receiver's lag
PULSE_CUT_LEAD_UI = 1  # the pulse is cut from 1 UI before its bit's boundary at the pad (its rise)


def prbs_run(folder: Path, corner: str, code: int, term_code: int) -> dict[str, float]:
    _check_codes(term_code, code)
    vdd = corner_vdd(corner)
    bits, _ = prbs_pattern()
    tstop = TCK0 + PERIOD + (len(bits) + LATENCY_ALLOWANCE_UI) * UI
    params = {"bcode": code, "tcode": term_code, "cser": f"{ser_ck_pin(folder, corner):.4f}",
              "tstop": f"{tstop * 1e12:.1f}p", "half": 0}
    run_folder, _ = run(folder / f"prbs_{code}", corner, "drv_prbs.sp", params, ["drv_prbs_done"],
                        extra={"drv_prbs_data.spice": mux_data_sources(bits)})
    return prbs_analysis(run_folder, vdd)


def prbs_analysis(run_folder: Path, vdd: float) -> dict[str, float]:
    """The figures of one drv_prbs run from its raw file (see prbs_run and the deck's header). Times
    on the pad's UI grid: bit j of prbs_pattern starts at t0 + j UI (measure.ui_grid)."""
    bits, sent = prbs_pattern()
    raw = rawfile.read(Path(run_folder) / "drv_prbs.raw")
    t, vd = raw.time, raw.vec("vd").real
    t0 = measure.ui_grid(t, vd, np.array(bits), TCK0 + PERIOD, UI, max_lag=4)
    t_prbs = t0 + (PULSE_LEAD + 1 + PULSE_TAIL) * UI
    rx = eye.receive(t, vd, UI, t_prbs, sent, max_lag=4)

    # Pulse response of the isolated 1 against the settled zero level, on a 0.5 ps grid, cut from
    # PULSE_CUT_LEAD_UI before its boundary at the pad (the pad's boundary is mid-edge).
    grid = eye.resample(t, vd, 0.5e-12)
    index = lambda tt: int(round((tt - grid.t[0]) / grid.dt))  # noqa: E731
    lead = int(round(PULSE_CUT_LEAD_UI * UI / grid.dt))
    zero = (grid.t > t0 + (PULSE_LEAD - 12) * UI) & (grid.t < t0 + (PULSE_LEAD - 1) * UI)
    v0 = float(np.mean(grid.v[zero]))
    span = int(round((PULSE_TAIL - 1) * UI / grid.dt))
    k0 = index(t0 + PULSE_LEAD * UI) - lead
    if k0 < 0 or k0 + span > grid.v.size:
        raise ValueError("the isolated bit's pulse lies outside the run")
    pulse = grid.v[k0:k0 + span] - v0
    # Superposition over every bit sent (the leading zeros add nothing): vs = v0 + sum b_j p(t - j UI).
    vs = np.full_like(grid.v, v0)
    for j, b in enumerate(bits):
        if b:
            a = index(t0 + j * UI) - lead
            n = min(span, vs.size - a)
            if n > 0:
                vs[a:a + n] += pulse[:n]
    t_s = rx.t_first_s + rx.eye.best_phase_s + UI * np.arange(rx.bits)
    keep = t_s > t_prbs + 8 * UI
    actual = np.interp(t_s[keep], grid.t, grid.v)
    predicted = np.interp(t_s[keep], grid.t, vs)
    superpose = 100.0 * float(np.max(np.abs(actual - predicted))) / float(np.ptp(actual))
    superpose_rms = 100.0 * float(np.sqrt(np.mean((actual - predicted) ** 2))) / float(np.ptp(actual))

    window = t > t_prbs
    mean = {name: float(np.mean(raw.vec(f"i({name})").real[window])) for name in ("pre_cur", "term_cur", "far_cur", "bias_cur", "bst_cur")}
    out = {"errors": float(rx.errors), "bits": float(rx.bits), "lag": float(rx.alignment.lag),
           "eye_mv": rx.eye.height_v * 1e3, "eye_ui": rx.eye.width_ui, "superpose_err_pct": superpose,
           "superpose_rms_pct": superpose_rms,
           "p_pre_mw": vdd * mean["pre_cur"] * 1e3, "p_pads_mw": vdd * (mean["term_cur"] + mean["far_cur"]) * 1e3,
           "p_bias_mw": vdd * mean["bias_cur"] * 1e3, "p_bst_mw": vdd * mean["bst_cur"] * 1e3}
    out |= sag_figures(raw, t, t0, t_prbs + PRBS_WARM_BITS * UI, 127)
    r = prbs_sndr(t, vd, t0, bits, t_prbs + PRBS_WARM_BITS * UI)
    out |= {"sndr_db": r.sndr_db, "sndr_pmax_mv": r.p_max_v * 1e3, "sndr_sigma_e_mv": r.sigma_e_v * 1e3,
            "sndr_sigma_n_mv": r.sigma_n_v * 1e3}
    out |= vhp_figures(raw, t, t_prbs, t_prbs + len(sent) * UI)
    return out


# The tails whose headroom the PRBS run reads: figure name -> drv_prbs.sp's vector stem (hd_<stem>_vds,
# hd_<stem>_vdsat)
SAG_TAILS = {"dcdrv": "dct", "predrv1": "pt1", "predrv2": "pt2", "predrv3": "pt3", "mux4": "mxt"}
SAG_SETTLE_UI = 8  # the settled DC current: its mean over the last 8 UI of the 32 leading zeros


def sag_figures(raw, t: np.ndarray, t0: float, t_prbs: float, prbs_bits: int) -> dict[str, float]:
    """The DC current's sag and the tails' headroom over the PRBS7 part of one drv_prbs run:

      sag_worst_pct   the largest loss of any PRBS7 UI's mean DC current against the settled current
                      (%, positive where the current is below it; measure.ui_means, current_sag): the
                      DC current is dcdrv's pair, both sides' ten units' channel currents summed
                      (hd_dc_ids); the settled current its mean over the last SAG_SETTLE_UI UI of the
                      32 leading zeros (measure.settled_level), a long run of equal bits
      sag_mean_pct    the loss of the mean over the PRBS7 UIs (%)
      sag_worst_ui    where the worst UI falls (0-based UI of the PRBS7 part)
      dc_settled_ma   the settled DC current (mA)
      margin_tail_<name>_mv  least Vds - Vdsat over the PRBS7 part of each tail (mV; dcdrv, predrv
                      stages 1 to 3, mux4; Vdsat the model's own vdssat, measure.least_headroom)
      pad_lowest_v    the pads' lowest voltage over the PRBS7 part (V); drain_lowest_v the same of the
                      DC pair's drains (the T-coils' centre taps ctap_p / ctap_n, tx_drv.sp)

    On the pad's UI grid t0 (bit j of prbs_pattern starts at t0 + j UI)."""
    def vec(name):
        return let_vector(raw, name)

    i_dc = vec("hd_dc_ids")
    t_end = t_prbs + prbs_bits * UI
    settled = measure.settled_level(t, i_dc, t0 + PULSE_LEAD * UI, UI, SAG_SETTLE_UI)
    sag = measure.current_sag(measure.ui_means(t, i_dc, t_prbs, UI, prbs_bits), settled)
    out = {"sag_worst_pct": sag.worst_pct, "sag_mean_pct": sag.mean_pct, "sag_worst_ui": float(sag.worst_index),
           "dc_settled_ma": settled * 1e3}
    for name, stem in SAG_TAILS.items():
        h = measure.least_headroom(t, vec(f"hd_{stem}_vds"), vec(f"hd_{stem}_vdsat"), t_prbs, t_end)
        out[f"margin_tail_{name}_mv"] = h.least_v * 1e3
    out["pad_lowest_v"] = measure.least_level(t, [vec("v(pad_p)"), vec("v(pad_n)")], t_prbs, t_end)
    out["drain_lowest_v"] = measure.least_level(t, [vec("v(ctap_p)"), vec("v(ctap_n)")], t_prbs, t_end)
    return out


def vhp_figures(raw, t: np.ndarray, t_from: float, t_to: float) -> dict[str, float]:
    """The booster's gate level over the PRBS7 part of one drv_prbs run ([t_from, t_to], every PRBS7
    bit sent): vhp_pp_mv, the peak-to-peak of v(vhp) (mV, measure.peak_to_peak; the aim is at most
    10 mV: a vhp that holds still, bias.sp), and vhp_mean_mv, its mean (mV). A run without v(vhp)
    is refused."""
    v = raw.vec("v(vhp)").real
    if not np.all(np.isfinite(v)):
        raise ValueError("v(vhp) is not finite")
    inside = (t >= t_from) & (t <= t_to)
    if not inside.any():
        raise ValueError("the PRBS7 part lies outside the run")
    return {"vhp_pp_mv": measure.peak_to_peak(t, v, t_from, t_to) * 1e3,
            "vhp_mean_mv": float(np.mean(v[inside])) * 1e3}


# SNDR by the linear fit pulse response (bandboost.sndr), as test equipment reports a transmitter's:
# the capture is the whole PRBS7 period after the warm bits (127 UI, the period the sag is read on),
# a periodic record (the warm bits before it and the tail bits after it are the same PRBS7 bits that
# a repeated pattern would carry), sampled at 40 phases a UI (1 ps); a pulse of SNDR_NP UIs with
# SNDR_DP precursors; the error's rms over all 127 x 40 samples. The driver's pulse at the pad lasts
# about 6 UI (the superposition's pulse, drv_prbs), so 16 UI hold it with room; its oldest symbol
# (13 UI back) lies within the 16 warm bits. sigma_n = 0: the run simulates no noise, so the figure is
# one of distortion alone.
SNDR_NP = 16
SNDR_DP = 2
SNDR_PHASES = 40
SNDR_PERIODS = 1
SNDR_SIGMA_N_V = 0.0  # no noise source in drv_prbs


def prbs_sndr(t: np.ndarray, vd: np.ndarray, t0: float, bits, t_capture: float):
    """The pad's SNDR over SNDR_PERIODS whole PRBS7 periods from t_capture (bandboost.sndr.sndr; no
    noise in the run: sigma_n = 0, distortion alone)."""
    first = int(round((t_capture - t0) / UI))
    return sndr_mod.sndr(t, vd, t0, UI, bits, first, prbs.PRBS7_PERIOD, SNDR_NP, SNDR_DP,
                         sigma_n_v=SNDR_SIGMA_N_V, periods=SNDR_PERIODS, phases=SNDR_PHASES)


def prbs_codes(boost_code: int) -> tuple[int, ...]:
    """The boost codes of the PRBS runs: the judged (lane's) code and code 7, once each."""
    if boost_code is None:
        raise ValueError("the judged boost code is needed")
    _check_codes(0, boost_code)
    return tuple(sorted({int(boost_code), 7}))


def prbs_named(code: int, r: dict[str, float]) -> dict[str, float]:
    """One PRBS run's figures (prbs_run at boost code `code`) under their printed names: _<code> or
    _code_<code> (prbs_analysis, sag_figures)."""
    out = {f"drv_prbs_errors_{code}": r["errors"], f"drv_prbs_bits_{code}": r["bits"],
           f"drv_prbs_lag_ui_{code}": r["lag"], f"drv_prbs_eye_mv_{code}": r["eye_mv"],
           f"drv_prbs_eye_ui_{code}": r["eye_ui"], f"drv_superpose_err_pct_{code}": r["superpose_err_pct"],
           f"drv_superpose_rms_pct_{code}": r["superpose_rms_pct"],
           f"drv_power_predrv_mw_{code}": r["p_pre_mw"], f"drv_power_pads_mw_{code}": r["p_pads_mw"],
           f"drv_power_bias_mw_{code}": r["p_bias_mw"], f"drv_power_booster_inverters_mw_{code}": r["p_bst_mw"]}
    out |= {f"drv_sag_worst_pct_code_{code}": r["sag_worst_pct"], f"drv_sag_mean_pct_code_{code}": r["sag_mean_pct"],
            f"drv_sag_worst_ui_code_{code}": r["sag_worst_ui"], f"drv_dc_settled_ma_code_{code}": r["dc_settled_ma"]}
    out |= {f"drv_margin_tail_{n}_mv_code_{code}": r[f"margin_tail_{n}_mv"] for n in SAG_TAILS}
    out[f"drv_pad_lowest_v_code_{code}"] = r["pad_lowest_v"]
    out[f"drv_drain_lowest_v_code_{code}"] = r["drain_lowest_v"]
    out[f"drv_vhp_pp_mv_code_{code}"] = r["vhp_pp_mv"]
    out[f"drv_vhp_mean_mv_code_{code}"] = r["vhp_mean_mv"]
    out[f"drv_prbs_sndr_db_code_{code}"] = r["sndr_db"]
    out |= {f"drv_prbs_sndr_{n}_mv_code_{code}": r[f"sndr_{n}_mv"] for n in ("pmax", "sigma_e", "sigma_n")}
    return out


def prbs_checks(folder: Path, corner: str, term_code: int, codes=(0, 7), judged_code: int | None = None
                ) -> dict[str, float]:
    """The PRBS runs at `codes` (side by side): each code's figures with _<code> or _code_<code>
    (prbs_named), and drv_sndr_db, the judged code's SNDR, where it is one of them."""
    if judged_code is not None and judged_code not in codes:
        raise ValueError(f"the judged boost code {judged_code} is not among the PRBS runs' codes {codes}")
    with ThreadPoolExecutor(JOBS) as pool:
        rows = dict(zip(codes, pool.map(lambda c: prbs_run(folder, corner, c, term_code), codes)))
    out = {}
    for c, r in rows.items():
        out |= prbs_named(c, r)
    if judged_code is not None:
        out["drv_sndr_db"] = rows[judged_code]["sndr_db"]
    return out


def prbs_note(judged_code: int) -> str:
    """What the PRBS figures are (`drv_bench.py prbs` prints it beside them)."""
    return (f"drv_prbs (transistors, the driver fed by mux4 and the clock path) at boost codes "
            f"{', '.join(map(str, prbs_codes(judged_code)))}: drv_sag_*: the loss of the DC pair's current "
            f"(both sides' unit devices' channel currents) in each PRBS7 UI against its settled value after "
            f"{PULSE_LEAD} zeros, the worst UI and the mean (%, positive = below settled); drv_margin_tail_*: the "
            f"least Vds - Vdsat of each tail over the PRBS7 part (mV, the model's vdssat); drv_pad_lowest_v; "
            f"drv_vhp_pp_mv: the booster's gate level vhp's peak-to-peak over the PRBS7 part (mV; the aim "
            f"is at most 10 mV), drv_vhp_mean_mv its mean; "
            f"drv_sndr_db: the pad's SNDR at code {judged_code} by the linear fit pulse response over one whole "
            f"PRBS7 period ({prbs.PRBS7_PERIOD} UI, periodic), {SNDR_NP} UI, {SNDR_DP} precursors, the fit's "
            f"error over every one of {SNDR_PHASES} phases of every UI; 10 log10(p_max^2 / (sigma_e^2 + "
            f"sigma_n^2)) with sigma_n = {SNDR_SIGMA_N_V * 1e3:g} mV: no noise is simulated, distortion alone "
            f"(drv_prbs_sndr_pmax_mv, _sigma_e_mv, _sigma_n_mv); information, no row reads them")


# ---- the half-rate mode's PRBS run (12.5 Gb/s: each bit in two of mux4's slots) ------------------

MODE_UI = 2 * UI  # s, the mode's UI: 80 ps
MODE_BIT_RATE_HZ = 1.0 / MODE_UI
MODE_LEAD = (0,) * 8 + (1,) * 8 + (0,) * 8  # mode bits before the PRBS7: the settled levels of each state
MODE_SUPPLIES = ("pre_cur", "term_cur", "far_cur", "bias_cur", "bst_cur", "mux_cur", "ck_cur")


def mode_prbs_pattern() -> tuple[list[int], np.ndarray]:
    """The mode's run: its bits (MODE_LEAD, then PRBS7: PRBS_WARM_BITS, one whole period of 127 bits
    on which the powers are read, PRBS_TAIL_BITS) each sent in two adjacent slots of mux4 (slots 2j
    and 2j + 1 carry bit j: d0 = d1 and d2 = d3 of every word, so only ck0's and ck180's rises make
    data edges), then zero slots to a whole word of 4. Returns (the slots, the PRBS7 bits sent)."""
    sent = prbs.prbs7(PRBS_WARM_BITS + 127 + PRBS_TAIL_BITS)
    bits = list(MODE_LEAD) + [int(b) for b in sent]
    slots = [b for b in bits for _ in range(2)]
    slots += [0] * ((-len(slots)) % 4)
    return slots, sent


def mode_prbs_run(folder: Path, corner: str, code: int, term_code: int, half: int) -> dict[str, float]:
    """drv_prbs.sp in the mode's pattern (mode_prbs_pattern) at the codes, the pin `half` at `half`
    (1 = the mode's cut on, 0 = the driver as at 25 Gb/s); mode_prbs_analysis's figures."""
    _check_codes(term_code, code)
    if half not in (0, 1):
        raise ValueError(f"half is 0 or 1, not {half!r}")
    vdd = corner_vdd(corner)
    slots, _ = mode_prbs_pattern()
    tstop = TCK0 + PERIOD + (len(slots) + LATENCY_ALLOWANCE_UI) * UI
    params = {"bcode": code, "tcode": term_code, "cser": f"{ser_ck_pin(folder, corner):.4f}",
              "tstop": f"{tstop * 1e12:.1f}p", "half": half}
    run_folder, _ = run(folder / f"mode_prbs_{code}_half{half}", corner, "drv_prbs.sp", params, ["drv_prbs_done"],
                        extra={"drv_prbs_data.spice": mux_data_sources(slots)})
    return mode_prbs_analysis(run_folder, vdd)


def mode_power_figures(t: np.ndarray, currents: dict[str, np.ndarray], vdd: float, t0: float, bits: int,
                       ui: float = MODE_UI) -> dict[str, float]:
    """Each supply's mean power over `bits` whole UIs from t0 (mW, time-weighted: measure.energy_per_bit
    over the window times the bit rate), their total, and the energy a bit at the UI `ui`
    (energy_pj). currents {name: the current the supply delivers (A, positive)}; a supply whose
    energy is not positive is refused (a sign error)."""
    out, total = {}, 0.0
    for name, i in currents.items():
        e = measure.energy_per_bit(t, vdd * np.asarray(i, dtype=float), t0, t0 + bits * ui, bits)
        out[f"power_{name.removesuffix('_cur')}_mw"] = e / ui * 1e3
        total += e
    out["power_total_mw"] = total / ui * 1e3
    out["energy_pj"] = total * 1e12
    return out


def mode_prbs_analysis(run_folder: Path, vdd: float) -> dict[str, float]:
    """The mode's figures of one drv_prbs run in mode_prbs_pattern, from its raw file:
      errors, bits, lag, eye_mv, eye_ui: the PRBS7 bits received at the pads (bandboost.eye.receive on
        vd = v(pad_p) - v(pad_n) at the 80 ps UI, threshold 0 V; the eye's width in UI of 80 ps)
      swing_mvppd: the settled vd at the end of the 8 ones of the preamble less that at the end of the 8
        zeros after them (measure.dc_swing, the last 4 slots of each run, 0.5 slot of guard)
      power_<supply>_mw, power_total_mw, energy_pj: over the PRBS7 period (mode_power_figures)
      pad_lowest_v, drain_lowest_v: over the PRBS7 part; vhp_pp_mv, vhp_mean_mv
      margin_tail_<dcdrv|predrv1..3|mux4>_mv: each tail's least Vds - Vdsat over the PRBS7 part
    The slots' grid from the crossings of vd (measure.ui_grid at 40 ps on the slots)."""
    slots, sent = mode_prbs_pattern()
    raw = rawfile.read(Path(run_folder) / "drv_prbs.raw")
    t, vd = raw.time, raw.vec("vd").real
    t0 = measure.ui_grid(t, vd, np.array(slots), TCK0 + PERIOD, UI, max_lag=4)
    lead = len(MODE_LEAD)
    t_prbs = t0 + lead * MODE_UI
    rx = eye.receive(t, vd, MODE_UI, t_prbs, sent, max_lag=2)
    ones_end = t0 + (MODE_LEAD.index(1) + MODE_LEAD.count(1)) * MODE_UI
    swing = measure.dc_swing(t, vd, ones_end, t_prbs, UI)
    t_period = t_prbs + PRBS_WARM_BITS * MODE_UI
    currents = {name: let_vector(raw, name) for name in MODE_SUPPLIES}
    out = {"errors": float(rx.errors), "bits": float(rx.bits), "lag": float(rx.alignment.lag),
           "eye_mv": rx.eye.height_v * 1e3, "eye_ui": rx.eye.width_ui, "swing_mvppd": swing * 1e3}
    out |= mode_power_figures(t, currents, vdd, t_period, 127)
    t_end = t_prbs + len(sent) * MODE_UI
    for name, stem in SAG_TAILS.items():
        h = measure.least_headroom(t, let_vector(raw, f"hd_{stem}_vds"), let_vector(raw, f"hd_{stem}_vdsat"),
                                   t_prbs, t_end)
        out[f"margin_tail_{name}_mv"] = h.least_v * 1e3
    out["pad_lowest_v"] = measure.least_level(t, [let_vector(raw, "v(pad_p)"), let_vector(raw, "v(pad_n)")],
                                              t_prbs, t_end)
    out["drain_lowest_v"] = measure.least_level(t, [let_vector(raw, "v(ctap_p)"), let_vector(raw, "v(ctap_n)")],
                                                t_prbs, t_end)
    out |= vhp_figures(raw, t, t_prbs, t_end)
    return out


def mode_prbs_named(code: int, half: int, r: dict[str, float]) -> dict[str, float]:
    """One mode run's figures under their printed names: mode_drv_<figure>_code_<code>_half_<half>."""
    return {f"mode_drv_{k}_code_{code}_half_{half}": v for k, v in r.items()}


# ---- the judged figures ----------------------------------------------------------------------------

def judged_figures(boost: dict[int, float], swing_v: dict[int, float], zout: dict, rl: dict, rl12: dict,
                   mode: dict, boost_code: int) -> dict[str, object]:
    """The row figures at the judged boost code, and every other code's under other names.

    boost {code: dB}; swing_v {code: V}; zout {(code, state, pad): ohm}; rl, rl12, mode
    {(code, state): dB}. rl_db is the worst of both data states; zout_ohm is a list of the four
    values (pad_p, pad_n) x (one, zero) at the judged code, each judged.
    """
    steps = measure.boost_steps(boost)
    out: dict[str, object] = {
        "swing_mvppd": swing_v[boost_code] * 1e3,
        "zout_ohm": [zout[(boost_code, s, p)] for s in STATES for p in PADS],
        "rl_db": measure.worst_over_states({s: rl[(boost_code, s)] for s in STATES})[1],
        "rl_12g5_db": measure.worst_over_states({s: rl12[(boost_code, s)] for s in STATES})[1],
        "boost_low_db": boost[0],
        "boost_high_db": boost[max(boost)],
        "boost_step_db": steps.largest_db,
        "boost_step_least_db": steps.least_db,
        "mode_conversion_db": max(mode[(boost_code, s)] for s in STATES),
    }
    for c in sorted(boost):
        out[f"boost_db_code_{c}"] = boost[c]
    for c in sorted(boost):
        if c == boost_code:
            continue
        out[f"swing_mvppd_code_{c}"] = swing_v[c] * 1e3
        for s in STATES:
            for p in PADS:
                out[f"zout_ohm_code_{c}_{p}_{s}"] = zout[(c, s, p)]
        out[f"rl_db_code_{c}"] = measure.worst_over_states({s: rl[(c, s)] for s in STATES})[1]
        out[f"rl_12g5_db_code_{c}"] = measure.worst_over_states({s: rl12[(c, s)] for s in STATES})[1]
        out[f"mode_conversion_db_code_{c}"] = max(mode[(c, s)] for s in STATES)
    for s in STATES:
        out[f"rl_db_{s}"] = rl[(boost_code, s)]
    return out


def blocks_figures(folder, corner: str, term_code: int, boost_code: int) -> dict[str, object]:
    """Every judged block figure at the judged codes (the row figure names), plus every other boost
    code's figures under other names (see judged_figures). Transistors, schematic, at the corner."""
    _check_codes(term_code, boost_code)
    folder = Path(folder)
    with ThreadPoolExecutor(3) as pool:
        f_cap = pool.submit(cap_sweeps, folder, corner, term_code)
        f_z = pool.submit(zout_table, folder, corner, term_code)
        rows = full_runs(boost_runs(folder, corner, term_code))
        caps, zout = f_cap.result(), f_z.result()
    rl = {(c, s): caps[s][c].figures["rl_db"] for s in STATES for c in CODES}
    rl12 = {(c, s): caps[s][c].figures["rl_12g5_db"] for s in STATES for c in CODES}
    mode = {(c, s): caps[s][c].figures["mode_conversion_db"] for s in STATES for c in CODES}
    out = judged_figures({c: r.boost_db for c, r in rows.items()}, {c: r.swing_v for c, r in rows.items()},
                         zout, rl, rl12, mode, boost_code)
    out |= pad_ui_figures(rows, boost_code)
    out |= supply_energy_figures(rows[boost_code])
    out["drv_ser_ck_pin_ff"] = ser_ck_pin(folder, corner)
    return out


BIT_RATE_HZ = 1.0 / UI


def supply_energy_figures(row: BoostRun) -> dict[str, float]:
    """drv_energy_fj_<supply>: each supply's power in a full boost run (boost_analysis: averaged over
    the pattern's low-frequency periods and its 1010 run) over 25 Gb/s, in fJ a bit; the datasheet's
    energy by supply reads these. A short run, or a supply missing or not finite, is refused."""
    if row.short or not row.power_w:
        raise ValueError(f"boost code {row.code}: a short run has no supply power")
    out = {}
    for name in SUPPLY_NAMES:
        w = row.power_w.get(name)
        if w is None or not math.isfinite(w) or w < 0:
            raise ValueError(f"boost code {row.code}: the power of {name} is {w!r}")
        out[f"drv_energy_fj_{name}"] = w / BIT_RATE_HZ * 1e15
    return out


# ---- main --------------------------------------------------------------------------------------

def term_code_for(folder: Path, corner: str) -> int:
    from benches.blocks import term_bench
    return term_bench.code_nearest(term_bench.zout(folder / "term", corner))


def show(figs: dict) -> None:
    for name, value in figs.items():
        for v in (value if isinstance(value, list) else [value]):
            print(f"{name} = {v:.6g}", flush=True)


def main(argv: list[str] | None = None) -> None:
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("bench", choices=["figures", "boost", "zout", "cap", "op", "prbs", "margins", "mode-prbs", "all"])
    parser.add_argument("--corner", default="tt", help="a corner of signoff/bandboost.limits.toml")
    parser.add_argument("--term-code", type=int, default=None,
                        help="termination code (default: the code term_bench finds nearest 50 ohm)")
    parser.add_argument("--boost-code", type=int, default=4, help="the judged boost code")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/run/driver/CORNER)")
    parser.add_argument("--half", type=int, choices=(0, 1), nargs="+", default=[1],
                        help="mode-prbs: the pin half's levels to run (1 = the mode's cut on, 0 = off)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time (default {JOBS})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(args.jobs)
    folder = args.out or ROOT / "build" / "run" / "driver" / args.corner
    code = args.term_code if args.term_code is not None else term_code_for(folder, args.corner)
    _check_codes(code, args.boost_code)
    show({"drv_term_code": code, "drv_boost_code": args.boost_code})
    if args.bench in ("figures", "all"):
        show(blocks_figures(folder, args.corner, code, args.boost_code))
    if args.bench == "boost":
        show(boost_table(folder, args.corner, code))
    if args.bench == "zout":
        z = zout_table(folder, args.corner, code)
        show({f"zout_ohm_code_{c}_{p}_{s}": v for (c, s, p), v in z.items()})
    if args.bench == "cap":
        for s, rows in cap_sweeps(folder, args.corner, code).items():
            for c, load in rows.items():
                show({f"drv_{k}_code_{c}_{s}": v for k, v in load.figures.items()})
    if args.bench in ("op", "all"):
        op = op_points(folder, args.corner, code, args.boost_code)
        show(op)
        show(rest_and_reference_figures(op, args.boost_code))
    if args.bench == "margins":
        show(margin_figures(folder, args.corner, code, args.boost_code))
    if args.bench in ("prbs", "all"):
        show(prbs_checks(folder, args.corner, code, prbs_codes(args.boost_code), args.boost_code))
        print(f"# {prbs_note(args.boost_code)}", flush=True)
    if args.bench == "mode-prbs":
        with ThreadPoolExecutor(JOBS) as pool:
            runs = dict(zip(args.half, pool.map(lambda h: mode_prbs_run(folder, args.corner, args.boost_code, code, h),
                                                args.half)))
        for h, r in runs.items():
            show(mode_prbs_named(args.boost_code, h, r))
        print(f"# mode_drv_*: drv_prbs (transistors) in the 12.5 Gb/s half-rate mode, each bit in two of mux4's "
              f"slots, at termination code {code} and boost code {args.boost_code}, the pin half at the level "
              f"named; powers over one whole PRBS7 period, time-weighted; energy_pj a bit at 12.5 Gb/s of the "
              f"supplies listed (the driver, mux4 and the clock path; no ser16to4 or logic)", flush=True)
    if args.bench == "all":
        show(boost_table(folder, args.corner, code))
    print(cost.process_line(start), flush=True)  # the last line: wall and CPU (this process and its ngspice runs)


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import drv_bench as _package_module

    _package_module.main()
