# Results

*The README's table of results sums these up. Every figure names its run: the clean-clone CI run of
50f3eb1 on 2 cores unless a line names another. The first section gives the 12.5 Gb/s half-rate mode
and the clean-clone CI run of 8c3657f on 8 cores (the mode built), with every 25 Gb/s figure that
moved from 50f3eb1's run to it.*

## The 12.5 Gb/s half-rate mode (the clean-clone CI run of 8c3657f on 8 cores)

`.ci/run` from a fresh clone of 8c3657f beside a copy of shared/, an empty HOME, CI=true, on all 8
cores with nothing else running, 2026-12-22: 1,474 tests passed and the listed miss failed as
expected; **SIGNOFF PASS**, the spec stage 36 of 36 rows in 16.8 minutes (the specification's 27 and
the mode's 9, signoff/bandboost.toml), the faults stage 5 of 5 in 8.7 minutes; 28.4 minutes and 9,167
CPU-s in all. The clean-clone CI run of 7995a1b on 2 cores (the whole run under `taskset -c 0,1`,
nothing else running, just after it; 7995a1b adds the docs of that run, the configuration's comments
and the doubled-wire table's mode rows) printed every row's values equal to the last digit: SIGNOFF
PASS, 79.1 minutes and 9,032 CPU-s (72.2 minutes and 8,270 CPU-s in that of 50f3eb1 on 2 cores).

**What the mode is.** CTRL.half = 1 (rtl/bbtx_regs.sv) sends each bit in two adjacent UIs of the
quarter-rate path (d2j = d2j+1: mux4's UI pairs 0-1 and 2-3 each carry one bit), so the line carries
12.5 Gb/s on the same 6.25 GHz clocks and only the rises of ck0 and ck180 make data edges. The word
interface keeps its 781.25 MHz clock: 16 data bits a 32-bit word (`data_i[15:0]`, bit 0 first), so no
clock, no constraint of the flow and no timing path changes; PRBS7 and PRBS31 step 16 times a word and
the loopback pattern takes two words. A CTRL write that changes the bit (idle 0, no training running or
starting) starts a training in the new mode and clears BOOST.valid, so the boost step waits for the
model's code of the new mode. In the mode the sequencer runs the termination search, then visit V0
alone (1100 and 0011: trim180 against trim0), leaves trim90 and trim270 at mid-code 16 (their rises
only hand a bit to its repeat inside mux4), then applies BOOST. The logic's output `half_o` drives the
analog pin `half`: the pre-driver's stages 2 and 3 at half their tails with twice their loads, which
keeps the swing and levels of its rules (1) to (3) and settles stage 3 to 1 % in 60 / 72 ps at tt / ss
inside the 80 ps UI (circuits/predrv.sp, "The half-rate mode's cut"; failure notes 177 and 178).

**The mode's rows** (all met; transistors unless marked):
- The lane at tt (`spec/lane/tt`, the deck in its `lane_half`, beside the 25 Gb/s deck): the RTL's
  PRBS7 at 12.5 Gb/s through the corrected clocks (ck90 and ck270 4 ps late at the bench), pads and
  channel, the pin `half` high, on the codes the logic's training in the mode left on the stage's
  corrector model (termination 15, trims 16 / 16 / 16 / 16) and the model's mode code 6: 0 errors in
  254 bits, far-end eye 248.6 mV and 0.956 UI of 80 ps, 1.332 pJ/bit (16.65 mW) at 12.5 Gb/s from
  every supply. A short run proves no low error rate: 254 bits.
- The model against that lane: 248.8 mV against 248.6 (0.06 %), on the short boost run at code 6 with
  the pin high (failure note 180), the lane's history and the mode's two UI widths 79.99 / 80.01 ps
  from the stage's corrector model at the mode's trims.
- The model's statistical eye in the mode at an estimated 1e-12, with 0.4 ps rms random jitter, the
  corner's stated deterministic jitter (2.52 / 3.59 ps at tt / ss) and 0.5 mV rms noise, from the lane
  stage's climb over short boost runs with the pin high (codes 5, 6 and 7): 225.7 mV and 0.821 UI at
  tt, 219.0 mV and 0.816 UI at ss (the row, at least 35 mV), code 6 at both. An estimate under those
  assumptions.
- The mode's UI spread under the same five mismatch seeds at +-4 ps, the worst 1.52 / 0.93 / 0.63 ps
  at tt / ss / ff (limit 3 ps). No deck of its own: from each seed's 25 Gb/s judged deck, ck0's edge as
  a rise (its 1010) to ck180's as a fall (its 0101), at the trims of the logic's training in the mode on
  the seed's model (ui_bench.mode_widths; in all 30 cases the mode's trim180 was the 25 Gb/s one, so no
  edge was moved). What differs from a deck in the mode: each edge follows a 40 ps bit rather than an
  80 ps one, trim90 and trim270 sit at the 25 Gb/s trims rather than 16, the boost code is the 25 Gb/s
  lane's, and the pin `half` is low. The worst, tt seed 2 (79.24 / 80.76 ps), is -0.47 ps of placement
  within half a 0.78 ps code and -0.29 ps of the driver's pulse-width distortion, which no trim moves.
- The logic bench: 59 cases, 13 in the mode (training at the tt, ss and ff models, the three time-outs,
  idle, a reset under the mode's training, the change of mode each way with the writes the rule
  ignores, the loopback pattern, PRBS7, PRBS31 and data words at 12.5 Gb/s): 0 failures. 19 slips of
  the mode in the bench's slip table, each caught (`make logic-slips`: 35 of 35, outside CI).
- The fifth fault, the mode's PRBS state taken one step late (one bit dropped at every word boundary):
  mode_logic_failures 2, caught.

**The mode's full model outside CI** (`make mode-model`, docs/half_rate_model.md: every code's full boost
run with the pin high at eb30fc4's CI codes, 995 CPU-s): the mode's code 6 / 6 / 5, 225.7 / 219.0 /
200.2 mV, 0.821 / 0.816 / 0.783 UI at tt / ss / ff; 1,048,488 PRBS31 bits through the model with no
error at each corner (an estimate; the rule-of-three bound 2.86e-6); the boost at 6.25 GHz over
781.25 MHz at code 6: 6.33 / 5.46 / 5.40 dB.

**Energy.** The mode's row (at most 2.0 pJ/bit at tt) is met at 1.332; its aim of 1.2 is missed
(signoff/pending, mode_energy_aim). Without the cut the mode's lane drew 1.711 pJ/bit (a scratch lane
run at tt before the pin, 2026-12-21, transistors). The driver's PRBS run in the mode at tt
(`python3 benches/blocks/drv_bench.py mode-prbs`, transistors, the driver, mux4 and the clock path):
the pre-driver 10.10 -> 5.37 mW with the cut, 16.50 mW and 1.320 pJ/bit in all at code 6 (1.156 at
code 3); the booster's CMOS inverters, 2.48 mW, are the largest part left that the mode could power
down.

**What the mode moved at 25 Gb/s** (the pin low; 50f3eb1's run -> 8c3657f's, tt / ss / ff): the
pre-driver's switches and split tails sit in every 25 Gb/s deck. The far-end eye 172.2 / 161.4 / 147.4
-> 172.5 / 161.7 / 146.3 mV; the model's agreement 0.40 / 2.18 / 7.11 -> 0.55 / 2.18 / 6.32 %; the DC
swing at ss 311.18 -> 311.35 mVppd (the switches' on resistance lifts stage 3's load by 0.68 % at ss);
the boost at code 7 8.37 / 7.17 / 7.20 -> 8.38 / 7.20 / 7.19 dB; the statistical eye at ss 128.5 ->
128.9 mV; the UI spread's worst 1.16 / 1.32 / 0.87 -> 1.16 / 1.32 / 1.20 ps (at ff the training ended
one trim90 code lower in 3 of 10 cases, the pads the same at the same trims, failure note 181); the
energy 0.943 / 0.856 / 1.179 -> 0.943 / 0.855 / 1.179 pJ/bit. The codes, the output impedance (within
0.01 ohm), the return loss (within 0.01 dB), the logic bench's and the flow's rows hold; the flow's
setup and hold slack +0.066 / +0.018 -> +0.068 / +0.019 ns with `half_o` timed as the codes are. The
statistical eye's height search now looks at every phase (failure note 175): the 25 Gb/s eyes equal
to the last digit on eb30fc4's boost runs.

**What the mode costs CI** (against the clean-clone CI run of eb30fc4 on 8 cores, 8,299 CPU-s): the
lane stage at tt +491 CPU-s (the mode's own 518: its deck 427, its three short boost runs 91), at ss
+52 (the mode's climb), the fifth fault 152, the logic bench's 13 cases about 5, the corrector's
trainings in the mode about 2 a corner; the corrector at ff +198 from the pin's devices moving the
operating point's transient fallback to other decks (failure note 182). 9,167 CPU-s in all, +868,
within the 1,000 allowed for the mode's lane on top of the cost reached before.


Every figure below names its source. "Transistors" means schematic: ngspice on the ASAP7 models, with
estimated junction areas and wire loads, no layout. "Model" means bandboost.model on the driver's
transistor step responses. Unless a line says otherwise, every figure comes from `signoff run
signoff/bandboost.toml`, run by `.ci/run` from a fresh clone of commit 50f3eb1 beside a copy of
shared/, with an empty HOME and CI=true on 2026-12-21, the whole run pinned to two cores (`taskset -c
0,1`) with nothing else running on the machine (call it the clean-clone CI run of 50f3eb1 on 2
cores): 1,307 tests passed and one listed miss failed as expected (a strict xfail: the Touchstone
reader's high start on the project's channel, signoff/pending), then **SIGNOFF PASS**: the spec stage
passed 27 of 27 rows in 3,329 s (55.5 minutes); the faults stage caught all four faults in
888 s (14.8 minutes); the whole CI took 72.2 minutes and 8,270 CPU-s (docs/signoff.md, signoff/pending's
ci_aim). The same commit's clean-clone CI run on 8 cores, just before it on the same machine (call it
the clean-clone CI run of 50f3eb1 on 8 cores), printed every figure of the spec and faults stages
equal to the last digit, in 24.8 minutes and 8,361 CPU-s. The stretch rows are printed and gate
nothing (both met). The codes were found in that run, and none is set by hand:

- **Termination code:** found by the logic, the RTL in Icarus. Its sequencer searched against the
  corner's model. That model came from that run's own transistor runs: the replica's table, and the
  comparator's offset measured with no mismatch (-0.02, +0.02 and -0.07 mV at tt, ss and ff), and
  the same on each of the calibration's five mismatch seeds (drawn by the mismatch rule below). Each
  of the blocks, corrector and lane benches finds it again on its own runs; they agree.
- **Boost code:** chosen by the model as the widest statistical eye, then written by the logic: in the
  blocks stage over every code on the full boost runs, in the corrector and lane stages by the model's
  climb over short boost runs (the step responses alone; codes 6 and 7, then the neighbour that the
  widest needs: codes 5, 6 and 7 at tt, 6 and 7 at ss and ff in this run); the three choices agree at every corner:
  6 / 7 / 7 at tt / ss / ff.
- **Delay trims:** found by the same RTL on the corrector's model, with the bench clocks' +4 ps of
  quadrature error (ck90 and ck270 late). The logic sends 1100, 0110 and 1010 and their inverses
  (every word of the trim step is its 4-UI pattern) and the UI detector at the pads decides the sign
  of each pattern's mean. Each visit walks its trim to the code where the pattern's decision turns,
  then the inverse's, and keeps the middle: the comparator's offset, the pads' offset and the driver's
  pulse-width distortion enter both alike and cancel. Where the two turn codes sum to an odd number
  the middle is floored; where they sum to an even number the middle is a half code, and the logic
  breaks the tie at half a code: two more decisions with the moved trim (and V2's pair) dithered word
  by word between u - 1 and u, which keep m, m - 1 or (mixed) m (rtl/bbtx_seq.sv's header; failure
  note 162; the trims were always taken up before). V0 (1100) sets trim180, V1 (0110) trim270 against
  trim90, V2 (1010) trim90 and trim270 together, in one pass; the trims are trained at boost code 0,
  before the boost code is applied (rtl/bbtx_seq.sv). The corrector's model (bandboost/corrector.py)
  is each boundary's crossing at the pad as a rise and a fall, from a short pad run of bandboost_tx at
  the starting trims (the logic's rule on the nominal model) and boost code 0, moved by the nominal
  delay table, with the detector's gain and settling and the comparator's offset
  (benches/blocks/pd_bench.py); a half code reads as the mean of its two codes' readings. The lane
  stage's model is one such pad run with no mismatch. In the corrector stage each seed has one pad run,
  at +4 ps; its -4 ps model is that run's moved to the -4 ps starting trims by the nominal delay table
  and by the bench error (benches/blocks/ui_bench.py, other_sign_model and its comment).
- **The lane's bits** come from the RTL (its PRBS7 generator and 32:16 stage) in Icarus inside ngspice
  (XSPICE d_cosim), clocked by the lane's own ckw after a bench pre-roll of its reset (nine bench
  clock pulses, then ckw; the RTL untouched); the far end is compared with what the RTL sent. The lane
  runs on the corrected clocks, with the +4 ps of quadrature error on the bench clocks, through the
  channel as lossless line segments with their loss cells.

| row | limit | tt | ss | ff | source | met? |
|---|---|---|---|---|---|---|
| codes (termination, boost) |  | 15, 6 | 25, 7 | 7, 7 | logic on model |  |
| termination codes on the calibration's mismatch seeds 1 to 5 |  | 15 14 16 14 15 | 25 23 25 23 25 | 7 6 7 6 7 | logic on model |  |
| the lane stage's trims, phases 0 / 90 / 180 / 270 (its nominal pad run's model, +4 ps) |  | 16 / 11 / 16 / 11 | 16 / 12 / 16 / 12 | 16 / 9 / 16 / 9 | logic on model |  |
| PRBS7 errors at the far end, bits compared | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | transistors | yes |
| far-end eye height (mV, at the 0 V threshold) | at least 35 at ss | 172.2 | 161.4 | 147.4 | transistors | yes |
| far-end eye width (UI, at the 0 V threshold) | at least 0.40 at ss | 0.920 | 0.873 | 0.835 | transistors | yes |
| energy per bit, every supply (pJ/bit) | at most 2.0 at tt | 0.943 | 0.856 | 1.179 | transistors | yes |
| model's far-end eye height (mV), same bits and codes, the lane's UI widths |  | 172.9 | 157.8 | 136.9 | model |  |
| model against transistors, eye height (%) | at most 20 | 0.40 | 2.18 | 7.11 | both | yes |
| DC swing into 100 ohm at the pad (mVppd) | at least 300 at ss | 320.6 | 311.2 | 325.2 | transistors | yes |
| output impedance of each side (ohm), least and most of 24 values: both pads, both data states, the nominal code and every seed's code | 47 to 53 | 49.31, 51.87 | 48.95, 51.31 | 49.20, 51.29 | transistors | yes |
| differential return loss, 0.1 to 6.25 GHz (dB), both data states | at least 10 | 16.85 | 16.70 | 17.17 | transistors | yes |
| mode conversion, differential to common (dB) |  | -41.6 | -42.1 | -40.0 | transistors |  |
| boost at 12.5 GHz over 781 MHz, code 0 (dB) | at most 0 | -0.90 | -1.54 | -0.65 | transistors | yes |
| boost at code 7 (dB) | at least 6 | 8.37 | 7.17 | 7.20 | transistors | yes |
| largest boost step (dB) | at most 2 | 1.60 | 1.64 | 1.42 | transistors | yes |
| smallest boost step (dB) | at least 0 | 1.08 | 0.90 | 0.88 | transistors | yes |
| UI spread after correction (ps), worst of 5 mismatch seeds x +-4 ps (10 values each), every transistor from the clock buffers to the pads drawn by the mismatch rule | at most 3 | 1.16 | 1.32 | 0.87 | transistors | yes |
| the pad's UI spread in the driver's boost runs (ps; exact quadrature, trims at 16, the chosen code, no mismatch; read on the boost runs' 3 ps steps, failure note 173) |  | 0.13 | 0.12 | 0.14 | transistors |  |
| vhp's peak-to-peak over the PRBS7 part at code 7 (mV; `drv_vhp_pp_mv_code_7`, drv_prbs: that run's lane stage, and `make driver-prbs` at its codes, docs/driver_prbs.md) | aim at most 10 | 5.11 | 4.17 | 6.29 | transistors |  |
| logic bench: failures, cases, time-out cases all ending in their flags (16 cases, each counted), unknown bits after reset | 0, >= 6, >= 1, 0 | 0, 46, 1 (16 of 16), 0 | | | Icarus on models | yes |
| the logic's stock flow: violations, worst setup and hold slack (ns), word and serial periods (ns), derate (%) | 0, >= 0, >= 0, <= 1.28, <= 0.64, >= 5 | 0, +0.066, +0.018, 1.28, 0.64, 5 | | | standard cells, routed | yes |
| return loss at 12.5 GHz (dB), stretch | at least 8 | 9.74 | 9.28 | 11.04 | transistors | yes |
| statistical-eye width at an estimated 1e-12 (UI), with the deterministic jitter, stretch | at least 0.25 at ss | 0.693 | 0.640 | 0.536 | model | yes |
| statistical-eye height at an estimated 1e-12 (mV), with the deterministic jitter | at least 35 at ss | 140.4 | 128.5 | 94.1 | model | yes |
| PRBS31 through the model: bits, errors (an estimate) | | 1.0484 million, 0 | 1.0484 million, 0 | 1.0484 million, 0 | model | |

Against the clean-clone CI run of 1c28063 (before / after, tt / ss / ff unless marked), the changes
cut what CI simulates, not the design: the corrector stage runs one pad run a seed (at +4 ps; the -4 ps
model made from it, failure note 170) and reads its windows from the decks' own settling; the boost
runs take a 3 ps largest step and an 8 UI settle of 1010 (notes 172 and 173); the climb starts at
codes 6 and 7 (bandboost/model.py, CLIMB_START), two short boost runs at ss and ff; the driver's PRBS
runs left the lane stage for `make driver-prbs` (note 169); pools and simulator slots follow the CPUs
of the process's affinity (note 168). Every row holds, and the circuits are those of 1c28063. What
moved: the UI spread's worst 1.16 / 1.26 / 0.96 to 1.16 / 1.32 / 0.87 ps (seven of 30 values, each
one trim code; the section on margins under mismatch below); the boost at code 7 8.40 / 7.21 / 7.23 to
8.37 / 7.17 / 7.20 dB and at code 0 -0.87 / -1.51 / -0.63 to -0.90 / -1.54 / -0.65 dB (-0.02 to -0.04
dB at every code, the 3 ps step); the statistical eye at ss 129.1 to 128.5 mV (0.640 UI both); the
model's agreement 0.61 / 1.76 / 7.58 to 0.40 / 2.18 / 7.11 %; the DC swing at ss 311.177 to 311.182
mVppd. The lane's errors, bits, eyes and energy, the output impedance, the return loss, the codes and
the logic bench's and the flow's figures are equal to the last digit. The two circuit faults read
166.267 mVppd (166.268) and -34.46 mV (-34.31). The CI took 47.0 minutes and 18,686 CPU-s on 8 cores
before; 72.2 minutes and 8,270 CPU-s on 2 cores now (24.8 minutes and 8,361 on 8), much of the fall
from the machine itself (failure note 174).

Against the clean-clone CI run of 1004c72 (before / after, tt / ss / ff unless marked): one mismatch
rule for every transistor drawn (failure note 166), the trims' ties broken at half a code (note 162),
the vhp line held by its capacitor behind 100 ohm and a damped loop (note 164) and mux4's selection
gates and nck in whole 3-fin fingers (note 165). The UI spread after correction went from 2.52 / 3.59 /
3.04 ps (missed at ss and ff) to 1.16 / 1.26 / 0.96 ps, met at every corner; the SIGNOFF OPEN of that
run is a SIGNOFF PASS here. The lane's eye rose from 168.2 / 151.0 / 109.9 to 172.2 / 161.4 / 147.4 mV
(its width from 0.924 / 0.853 / 0.838 to 0.920 / 0.873 / 0.835 UI), and the model's agreement with it
went from 6.89 / 4.09 / 5.90 % to 0.61 / 1.76 / 7.58 %: within the 5 % goal at tt and ss, over it at ff
(within the 10 % aim and the row's 20 %; the section on the model below). The statistical eye at ss
went from 119.9 mV and 0.637 UI to 129.1 mV and 0.640 UI, at ff from 67.9 mV and 0.489 UI to 93.3 mV
and 0.532 UI. The boost at code 7 went from 8.45 / 7.24 / 7.26 to 8.40 / 7.21 / 7.23 dB and at code 0
from -0.87 / -1.54 / -0.64 to -0.87 / -1.51 / -0.63 dB; the DC swing at ss from 311.0 to 311.2 mVppd;
the output impedance's least and most are as they were (48.95 ohm at ss, 51.87 at tt). The energy per
bit at tt rose from 0.934 to 0.943 pJ/bit. vhp now moves 5.11 / 4.17 / 6.29 mVpp over the PRBS7 part at
code 7 (that run's lane stage's drv_prbs runs, which now run outside CI as `make driver-prbs`; 27 to 153 mVpp on 21f160d's circuits, note 164), and the UI
decks read their windows at the same times at every boost code (the later window at codes above 0 is
gone). Beside these: the pad's SNDR over every phase of a whole PRBS7 period with its noise term (0,
stated); a figure printed twice in a bench's log now fails; term and pad_esd characterised down to 0 V;
rcal_tran by parameters; the datasheet's paths relative. The whole CI took 47.0 minutes and 18,686
CPU-s (42.8 and 15,299). The pre-driver's last-stage loads are 29.3 ohm by a stated rule (failure note
157); `make predrv-loads` on 1004c72, before the changes above, reran the lane at ss with them at -10 %
and +10 % (docs/predrv_loads.md, outside signoff, transistors): 0 errors, eyes 143.6 and 150.5 mV, the
model within 6.13 and 2.12 % of the lane; it was not rerun on 1c28063.

Notes on the table:

- **The UI spread** is the corrector bench's (`benches/lane.py corrector`). It is judged on all ten
  values a corner (five seeds, each at +4 and -4 ps of quadrature error on ck90 and ck270), each the
  spread of the four UI widths at the pad on 1010, through the clock path, mux4 and the driver on
  transistors, at the lane's codes and the trims the RTL found on that seed's corrector model. Each
  seed draws every transistor line from the clock buffers to the pads (dcc, mux4, predrv, dcdrv,
  booster and the detector's comparator) by the one mismatch rule (bandboost/mismatch.py: 15 mV a
  3-fin unit, a wider line at its array's sigma; the section on margins under mismatch below). Each
  seed's model is its pad run at the starting trims and boost code 0, the configuration the detector
  sees while the logic trains (one run a seed at +4 ps; the -4 ps model made from it); the judged deck is at the lane's boost code (6 / 7 / 7) and reads its
  windows at the same times at every code. Worst: 1.16 / 1.32 / 0.87 ps at tt / ss / ff (tt seed 5 at
  +4 ps; ss seed 5 at -4 ps; ff seed 4 at -4 ps), met, and within the goal of 2 ps at every corner. The section
  on margins under mismatch below gives the ten values, the distortion and the pads' offset.
- **The flow's figures** are from the flow bench of the same run: OpenROAD-flow-scripts on asap7,
  bbtx_logic from synthesis at the slow corner through detailed routing, timed at the slow and fast
  Liberty corners with a 5 % derate early and late (standard cells, routed, extracted parasitics;
  neither the model nor transistors). d_o is timed from ckw at the ckw_i port, so the ckw tree and route
  count against the serialiser's set-up (30 % of the ckw period) and hold (-20 ps); the codes from the
  word clock at the divider flop's pin; the switch side's bus from the pin that drives clk_word_o,
  which leaves from a leaf of the word tree (the SDC's header gives each budget and why the bus is not
  timed on the generated clock at the port). `check_setup` found no unconstrained endpoint (clk_word_o,
  a clock's only source, is left out by name), no unclocked register pin, no loop. The worst setup
  slack is at the slow corner, +65.8 ps on the asynchronous comparator inputs' quarter-period bound
  to their synchronisers (the "path delay" group; the paths that ckw captures, d_o and the 32:16
  stage, +105.4 ps; those the word clock captures +105.7 ps); the worst hold slack is at the fast
  corner, +17.7 ps in the word domain (the flow's timing report, bbtx_flow_timing.rpt, of this run).
  The routed logic:

  ![routed logic](flow_routed.png)

  (drawn from the flow bench's earlier run of 4147e01, before the sequencer's rounding: `make
  flowplot`).

- **Output impedance** is the incremental value at the operating point. It is judged on both pads in
  both data states at the codes the logic found, with no mismatch and on each calibration seed. The
  boost code changes it a little: at ss, at the nominal code 25, the lower of the two pads' values is
  49.94 ohm at code 0, 49.33 at code 6 and 48.95 at code 7 (the judged code), the higher 50.16, 49.95
  and 49.79 ohm. The T-coil's halves add about their resistance to each pad (0.92 ohm at ss).
- **Return loss and boost** are judged at the same codes. At every other code they are printed under
  other names, as information for a chip team that writes its own code.
- **Model assumptions:** the driver's two edge sets, after a run and after an edge (the section on the
  model below); 0.4 ps rms random jitter; deterministic jitter as a dual-Dirac of the worst seed's UI
  spread after correction, 2.52 / 3.59 / 3.04 ps peak to peak at tt / ss / ff (a stated figure in
  bandboost/model.py, from the corrector stages at tt, ss and ff of db240ee, outside signoff,
  transistors, before the mismatch rule, the tie-break and mux4's fingers; the corrector stage of this
  run measured 1.16 / 1.26 / 0.96 ps, so the stated figure is the harsher, and prints the chosen
  code's eye with its own figure as information: 0.728 / 0.699 / 0.584 UI and 142.1 / 131.5 / 95.3
  mV); 0.5 mV rms noise; the project's channel; and a far end of 50 ohm and 200 fF a side. Width and
  height are both taken where the bathtub's BER, the mean of the two tails, reaches 1e-12. Its long run
  counts no errors in about a million PRBS31 bits at each corner. That is an estimate under those
  assumptions, not a measured rate.
- **Short lane runs:** each transistor lane run compared 254 bits, after at least 78 UI of PRBS7 had
  reached the far end (86 at tt, 78 at ss, 87 at ff; a run with fewer than 70 fails). That shows those
  bits were right; it proves no low error rate.
- **Energy** counts the lane's supply and the far-end termination supply over the counted bits. The
  DC-coupled receiver's termination carries part of the driver's current, so it is included. The bench
  clock generator and the bench model of the logic are not counted.

Margins that are thin, at ss unless marked:
- Largest boost step: 1.64 dB, 0.36 dB under its limit of 2.
- Boost at code 0 at ff: -0.63 dB, 0.63 dB under its limit of 0 (the least of the three corners).
- Output impedance: 48.95 ohm at the least of its 24 values at ss, 1.95 ohm over 47; 51.87 ohm at the
  most at tt, 1.13 ohm under 53.
- DC swing: 311.2 mVppd, 11.2 over 300.
- Boost at code 7: 7.21 dB, 1.21 dB over its limit of 6.
- The flow's hold slack: +17.7 ps at the fast corner.
The UI spread (1.26 ps at worst, at ss, against 3), the model's agreement with the lane (7.58 % at
worst, at ff, against 20) and the return loss (16.70 dB) are no longer thin.

The calibration's mismatch seeds are judged: `zout_ohm` is printed at the code the logic finds on each
of the five seeds as well as at the nominal code (24 values a corner). At ss and ff every value is
within the goal of 48.5 to 51.5 ohm; at tt seeds 2 and 4 (code 14) reach 51.87 ohm, 0.37 ohm over the
goal and inside the limit of 47 to 53 (the section on margins under mismatch below).

The boost at 12.5 GHz over 781.25 MHz, by code (transistors, the same run; dB):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -0.87 | 0.50 | 1.65 | 2.97 | 4.15 | 5.75 | 7.32 | 8.40 |
| ss | -1.51 | -0.48 | 0.41 | 1.49 | 2.50 | 3.96 | 5.60 | 7.21 |
| ff | -0.63 | 0.38 | 1.26 | 2.30 | 3.25 | 4.59 | 6.00 | 7.23 |

The statistical-eye width at an estimated 1e-12 by code, with the deterministic jitter, from the model
in the same run (UI; the model chooses the widest open eye, the lower code on a tie):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.301 | 0.486 | 0.649 | **0.694** | 0.649 |
| ss | 0 | 0 | 0 | 0.114 | 0.369 | 0.555 | 0.623 | **0.640** |
| ff | 0 | 0 | 0 | 0 | 0.273 | 0.459 | 0.528 | **0.532** |

At ss and ff the widest eye is at the top code, 7 (at ff 0.532 UI, against 0.597 UI at code 6 in the
CI run of 0c97499; information: the statistical eye is judged at ss).

Where the power goes at tt (transistors; the driver's PRBS runs of the lane stage at tt of the
clean-clone CI run of 1c28063, its drv_power_*_mw_K figures, which `make driver-prbs` at that run's
codes gives again in docs/driver_prbs.md: drv_prbs, one PRBS7 period through the
driver fed by mux4 and the lane's clock path, termination code 15, at the lane's boost code 6 and at
code 7; before: the driver's block bench `python3 benches/blocks/drv_bench.py prbs --corner tt
--term-code 15` on 29bba93's sources, without the T-coil and with 36 ohm loads, at codes 0 and 7, a
scratch run of 2026-12-20, outside signoff; mW):

| block | 29bba93, code 0 / code 7 | 1c28063, code 6 / code 7 |
|---|---|---|
| pre-driver | 9.93 / 9.92 | 10.11 / 10.11 |
| pads: DC driver and booster, through the terminations and the far end | 4.41 / 10.59 | 8.66 / 10.54 |
| the booster's CMOS inverters | 2.56 / 2.56 | 3.11 / 3.06 |
| bias | 0.41 / 0.41 | 0.42 / 0.41 |
| sum of these | 17.26 / 23.48 | 22.30 / 24.11 |

mux4 and the clock buffers are not in that bench's split (mux4 draws about 67 uW more since its
selection gates are whole 3-fin fingers, failure note 165). The whole lane draws **0.943 pJ/bit at
tt** (about 23.6 mW at 25 Gb/s, boost code 6), measured by the lane run of the clean-clone CI run of
1c28063 (0.934 in that of 1004c72, 0.870 at code 5 in that of 0c97499), against the aim of at most
0.65 pJ/bit (signoff/pending, energy_aim): the pre-driver, 10.1 mW, was not sized down, because its
load could not be cut without losing boost at code 7 at ss (failure notes 113 and 115; its loads are
now set by the rule of note 157).

The far-end eyes at the typical and the slow corner (transistors, the lane stages at tt and ss of the
clean-clone CI run of 1c28063: boost code 6, trims 16 / 11 / 16 / 11 at tt; boost code 7, trims 16 /
12 / 16 / 12 at ss):

![far-end eye at tt](eye_tt.png)

![far-end eye at ss](eye_ss.png)

The model's statistical eye and bathtub at the slow corner (model, driver edges from transistors: the
blocks bench at ss of the CI run of 7a2142b, its model inputs; not redrawn since):

![statistical eye at ss](stat_eye_ss.png)

A training trace of the logic at ss: the RTL in Icarus on the slow corner's model, from the logic
bench's case train_ss of the clean-clone CI run of 1c28063 (`make trace`). It shows the termination
search against the replica's table, then the three visits of the delay trims, each a pattern and its
inverse with the half-code readings where a visit's turn codes tie, on the logic bench's corrector
model (its short delay run and the UI detector's figures, transistors, no mismatch, nominal pad edges,
+4 ps of quadrature error), then the boost code.

![training trace](training_trace.png)

The UI widths at the pad of a seed before its training (its pad run at the starting trims and boost
code 0) and after it (the judged deck at the trims the logic found and the lane's codes), and the ten
values of each corner (transistors, the corrector stages of the clean-clone CI run of 50f3eb1 on 2
cores; a seed's -4 ps model is made from its +4 ps pad run; `make uiplot` draws it from corrector-stage
folders):

![UI widths](ui_widths.png)

The channel's loss (model, the line segments and loss cells that the lane simulates, bandboost/channel.py):

![channel loss](channel_loss.png)

## Margins under mismatch, headroom, sag and rest

Figures from the blocks, corrector and lane stages of the clean-clone CI run of 50f3eb1 on 2 cores
(transistors; the model where marked; the calibration's and the lane's figures are those of 1c28063's
run to the last digit), with the T-coils in tx_drv, the pre-driver's 29.3 ohm loads, the mismatch
rule, the vhp line held by its capacitor and mux4's selection gates in whole fingers, unless a
paragraph names another run.

**The mismatch rule.** One rule for every transistor drawn, stated once in bandboost/mismatch.py and
used by rcal_bench's calibration seeds too (failure note 166): the specification's 15 mV is the
threshold sigma of one unit device, a 3-fin finger at l = 20 nm as the kit's cells draw their devices
(one line a finger), and a line of more fins stands for the array of units its layout would be, with
the array's sigma, 15 mV sqrt(3 / nfin). A line of at most three fins is one unit and keeps the value
it drew before (every 1-, 2- and 3-fin device draws exactly what it drew under the earlier rule of one
15 mV draw a line). Before it two rules stood side by side: the comparator's pair and latch, the
pre-driver's three pairs and the DC driver's pair were arrays of unit lines with one 15 mV draw a
unit, while every other line, the booster's 540- to 2160-fin inverter devices among them, took one 15
mV draw whatever its fins. Under the rule the booster's 540- and 2160-fin inverter lines draw 1.12
and 0.56 mV (failure note 165). Each block's header states its lines' sigmas by their fins.

**Output impedance at every calibration seed.** The blocks stage runs the calibration's five mismatch
seeds (cmp and rcal_rep drawn by the rule, seeds 1 to 5) beside the calibration with no mismatch, lets
the logic (the RTL in Icarus) find the termination code on each seed's replica table and comparator
offset, and judges `zout_ohm` (both pads, both data states, at the chosen boost code) at the nominal
code and at every seed's code: 24 values a corner, each judged (drv_zout runs once per distinct code).
The calibration is centred on the pad's impedance, term in parallel with the driver, by an unequal
reference divider (rcal_rep's kz = 1.019, +0.48 ohm of pad impedance a +0.01), and the replica's power
gate has 3840 fins, so that its drop takes less of the replica switches' gate drive (failure notes 116
to 119). The goal of 48.5 to 51.5 ohm holds at every seed at ss and ff; at tt seeds 2 and 4 (code 14)
reach 51.87 ohm, 0.37 ohm over it (51.38 in the CI run of 29bba93, before the T-coil's halves added
about 0.8 ohm to each pad at tt), inside the limit of 47 to 53:

| corner | codes, nominal and seeds 1 to 5 | comparator offsets, seeds 1 to 5 (mV) | zout_ohm, least and most of 24 |
|---|---|---|---|
| tt | 15; 15 14 16 14 15 | +0.61 -4.18 +1.57 -3.31 -0.82 | 49.31 (seed 3), 51.87 (seeds 2 and 4) |
| ss | 25; 25 23 25 23 25 | +0.67 -4.65 +0.91 -3.53 -0.13 | 48.95 (nominal, seeds 1, 3, 5), 51.31 (seeds 2 and 4) |
| ff | 7; 7 6 7 6 7 | +0.69 -4.06 +1.66 -3.39 -0.88 | 49.20 (nominal, seeds 1, 3, 5), 51.29 (seeds 2 and 4) |

**The UI spread with the whole data path drawn.** The corrector stage's seeds draw every transistor
from the clock buffers to the pads by the rule: dcc, mux4, predrv, dcdrv, booster and the detector's
comparator (bandboost.mismatch; each block a domain keyed by its name). The detector senses the pads,
so the trims correct what the pad shows, the clock path's, mux4's and the driver's position errors
alike; the pulse-width distortion (a 1 longer than a 0) enters a pattern and its inverse alike and is
not corrected. Since the clean-clone CI run of 1004c72 (2.52 / 3.59 / 3.04 ps worst, over the limit at
ss and ff) four things changed:

- the mismatch rule above. The rule alone, before any other change (the corrector stages at tt, ss and
  ff of d97d99a, transistors, 2026-12-21): the worst UI spread 1.44 / 1.84 / 1.18 ps, most of the fall
  from the driver's wide devices reading their arrays' sigma (failure note 166);
- the trims' ties broken at half a code (two dithered readings; rtl/bbtx_seq.sv's header): the rule's
  rounding of a tie, which was always taken up (failure notes 148 and 162), no longer moves a trim by
  a code;
- mux4's selection gates and nck in whole 3-fin fingers (three times the fins, every ratio kept): a pad
  boundary is a rise on one pattern and a fall on the other, handed over by different gates, and the
  gates' 1- to 4-fin devices drew the full 15 mV each; the multi-finger devices now draw 7.5 to 10.6
  mV (failure note 165). mux4's clock pin grew from 1.2 fF to 2.2 to 3.5 fF with its spine balance
  (circuits/dcc_dly.sp's header);
- the vhp line held (circuits/bias.sp: a 250,000-fin MOS capacitor behind 100 ohm, a damped loop;
  failure note 164), so that the judged decks at a boost code above 0 read their windows at the same
  times as at code 0: the later window is gone.

The corrector stage prints, beside each value, each UI's position error after correction (its mean
over 1010 and 0101, less 40 ps), its distortion (half their difference), each boundary's distortion on
the judged deck (`ui_seedS_<sign>_distortion<k>_ps`, its crossing as a fall less its crossing as a
rise) and the pads' offset (`ui_seedS_<sign>_pad_offset_mv`), and the worst of each over the seeds.
The ten values (ps; seeds 1 to 5, each at +4 / -4 ps of quadrature error; transistors):

| corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 | worst | worst boundary distortion, `ui_distortion_worst_ps` | worst UI half difference, `ui_uncorrected_distortion_worst_ps` | pads' offset, `ui_pad_offset_worst_mv` (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.79 / 0.41 | 0.85 / 0.62 | 0.14 / 0.81 | 1.12 / 0.79 | 1.16 / 0.87 | 1.16 (seed 5, +4 ps) | 0.47 | 0.32 | 1.31 |
| ss | 0.37 / 0.81 | 0.95 / 0.99 | 0.92 / 1.01 | 0.55 / 1.26 | 0.91 / 1.32 | 1.32 (seed 5, -4 ps) | 0.70 | 0.47 | 1.41 |
| ff | 0.49 / 0.69 | 0.51 / 0.73 | 0.18 / 0.54 | 0.48 / 0.87 | 0.80 / 0.40 | 0.87 (seed 4, -4 ps) | 0.43 | 0.29 | 1.78 |

Seven of the 30 values moved against the clean-clone CI run of 1c28063, each where one trim moved by
one code: the -4 ps cases on the model made from the seed's +4 ps pad run (tt seeds 2, 3, 5; ss seed 5;
ff seeds 2, 4), and at ss seed 2 at +4 ps, whose pad run's crossings moved by at most 0.066 ps with its
0101 window a period earlier (failure note 170; the worst 1.16 / 1.26 / 0.96 ps there). `python3
benches/blocks/ui_bench.py compare-signs` on that run's record (both signs' pad runs, no new
simulation) puts the made -4 ps model's UIs within 0.52 / 0.34 / 0.30 ps of the judged decks against
0.33 / 0.29 / 0.26 ps from each seed's own -4 ps run: one run a seed places them less closely than two.

Every value is within the limit of 3 ps and the goal of 2 ps. The pads' offset at ff, +26.5 mV at
seed 2 under the earlier rule (the CI run of 21f160d, failure note 165), is at most 1.78 mV here.

**Headroom at code 7 over the boosted edges** (the blocks stage's probes in the full boost run at code
7, at its 3 ps largest step; Vds - Vdsat from the model's vdssat, least over the pattern; mV unless marked; the DC pair's drains
on the T-coils' centre taps):

| figure | tt | ss | ff |
|---|---|---|---|
| DC pair's on device (`headroom_dc_pair_mv`); at code 0 | -299; +30 | -236; +38 | -295; +21 |
| share of the pattern below its Vdsat (%) | 32.3 | 33.8 | 35.8 |
| pre-driver tails, stages 1 / 2 / 3 | +80 / +60 / +58 | -7 / -34 / -23 | +168 / +147 / +140 |
| mux4's tail | -150 | -184 | -100 |
| DC driver's tail | -21 | -50 | +42 |
| pads' lowest voltage (V); their common mode (mVpp) | 0.062; 246 | 0.098; 203 | 0.135; 236 |

Every tail and the DC pair saturated through the edge is not met (signoff/pending, drv_headroom): the
booster at code 7 pulls the low pad far down on each edge (failure note 104), and the T-coil rings the
pad after each boosted edge (failure note 152). term and pad_esd are characterised down to 0 V, every
pad voltage a boosted edge reaches, and their headers (circuits/term.sp, circuits/pad_esd.sp) say
what changes below 0.10 V.

**The DC current's sag** (the driver's PRBS runs, drv_prbs at the lane's boost code and at code 7, of
the lane stage of the clean-clone CI run of 1c28063; no stage of CI runs them since: `make driver-prbs`
at that run's codes gave every figure again, equal at 6 digits, docs/driver_prbs.md: one whole PRBS7 period at a 2 ps step, termination codes 15 / 25 / 7; the DC pair's current,
both sides' unit devices, in each PRBS7 UI against its value settled after 32 zeros, positive below
it; the tails' least Vds - Vdsat over the PRBS7 part; vhp's peak-to-peak and mean over the PRBS7 part;
the pad's SNDR by the linear fit pulse response of IEEE 802.3, bandboost/sndr.py, over one whole
periodic PRBS7 period, 16 UI with 2 precursors, the fit's error over every one of 40 phases of every
UI, with the noise term sigma_n = 0 mV stated: no noise is simulated, distortion alone; information,
no row reads them):

| figure | tt, code 6 / code 7 | ss, code 7 | ff, code 7 |
|---|---|---|---|
| sag in the worst UI (%), `drv_sag_worst_pct_code_K` | 10.09 / 19.11 | 18.69 | 15.08 |
| sag on the PRBS7 mean (%), `drv_sag_mean_pct_code_K` | 3.92 / 6.84 | 6.55 | 4.83 |
| the settled DC current (mA) | 6.42 / 6.41 | 6.30 | 6.56 |
| DC driver's tail (mV), `drv_margin_tail_dcdrv_mv_code_K` | +34 / -20 | -49 | +45 |
| pre-driver tails, stages 1 / 2 / 3 (mV) | +80 / +58 / +58; +80 / +59 / +58 | -7 / -34 / -23 | +161 / +147 / +141 |
| mux4's tail (mV) | -152 / -152 | -188 | -103 |
| the pads' lowest voltage (V), `drv_pad_lowest_v_code_K` | 0.161 / 0.064 | 0.100 | 0.141 |
| the drains' lowest voltage (V, the centre taps), `drv_drain_lowest_v_code_K` | 0.221 / 0.141 | 0.170 | 0.180 |
| vhp's peak-to-peak (mV), `drv_vhp_pp_mv_code_K`; its mean (mV) | 4.94 / 5.11; 158.9 / 158.9 | 4.17; 138.0 | 6.29; 159.4 |
| the pad's SNDR (dB), `drv_prbs_sndr_db_code_K` (`drv_sndr_db` at the lane's code) | 26.41 / 23.90 | 29.26 | 20.74 |

The aim, a sag of at most 3 % in the worst UI at the lane's code at every corner, is missed at every
corner (10.09 / 18.69 / 15.08 % at tt / ss / ff): it stays open in signoff/pending (drv_headroom).
Failure note 156 gives the cause (the DC tail's current follows its drain voltage well above its
Vdsat, and under a boosted edge the on pair device drags the tail node down with its falling drain)
and three attempts at ss, code 6: the 29.3 ohm loads kept, 8.31 % worst and 3.51 % mean there in
the blocks stage of a153636. At ss the lane's code is 7, where the sag is deepest. vhp's aim of at
most 10 mVpp is met at every corner (failure note 164). The SNDR here is over every phase of the whole
period; the clean-clone CI run of 1004c72 took one phase a UI, the phase of the highest fitted peak,
and its figures (30.40 / 29.99 / 22.06 dB at the lane's codes) are not comparable with these.

**The booster at rest** (drv_op at code 7, data static): 1.62 / 1.46 / 1.79 mA at tt / ss / ff, 25.3 /
23.2 / 27.5 % of the DC tail (41 to 44 % before: failure note 109), against the 10 % aimed at
(signoff/pending, drv_booster_rest). Its vhp comes from a replica unit whose drain is held at a
pad-like level, through 100 ohm onto its MOS capacitor.

**The DC swing with the reference current 5 % low** (95 uA into iref, an operating point at the judged
codes; information): 304.5 / 296.3 / 309.1 mVppd at tt / ss / ff, 3.7 mV under 300 at ss
(signoff/pending, dc_swing_iref_low); at 100 uA 311.1 mVppd at ss.

**Wire loads.** The wide nets carry a wire load from their span (the rule in tx_drv's header: the fins
each net reaches at the kit's fin and gate pitch, 0.2 fF/um, and no wire under a clock spine's 1 fF):
the drains on the centre taps 1.15 fF, the pads 1 fF (the floor), pre_p/pre_n 1.39 fF, the booster's
gate nets 1.02 fF; the coil's far end carries the coil's own 5 fF to the substrate.

## The slow corner with every wire load doubled

[docs/wires2x.md](wires2x.md) is the table of `make wires2x` (transistors unless marked): the
blocks, corrector and lane stages at ss with every wire load doubled beside the same stages at
wire_scale 1. Its table is from `make wires2x` on 1c28063 (started 2026-12-21 17:43 UTC, the three
wire_scale 2 runs side by side: blocks 5, corrector 10 and lane 12 minutes of wall, 949 / 1,900 / 920
CPU-s), with the wire_scale 1 column read from the clean-clone CI run of 1c28063. Every row holds with
every wire load doubled: the UI spread 1.76 ps (1.26 at wire_scale 1), the far-end eye 161.5 mV and
0.877 UI, the model's agreement 2.33 % (1.76), the DC swing 311.1 mVppd, boost at code 7 7.16 dB, the
statistical eye 127.9 mV.

## Return loss at 12.5 GHz: the T-coil

The stretch row is met with the bridged T-coil in tx_drv (circuits/tcoil.sp; failure note 80): 9.74 /
9.28 / 11.04 dB at 12.5 GHz at tt / ss / ff against at least 8, and 16.85 / 16.70 / 17.17 dB over 0.1
to 6.25 GHz (the clean-clone CI run of 1c28063; without the coil, the CI run of 0c97499: 5.63 / 5.56 / 5.73 and
10.45 / 10.35 / 10.40 dB). The coil is a modelled element, typed-in estimates of a device the kit
lacks: a centre-tapped spiral of two coupled halves, 0.175 nH each, k = 0.5, with their resistance,
lumped loss and capacitances, each with a stated spread (its header). The drains of dcdrv and booster
sit on its centre tap, the termination at its far end, pad_esd and the channel on the pad; its halves
are equal, so the DC current splits equally and the DC swing is kept (311.2 mVppd at ss; 312.4
without, the CI run of 0c97499). The output impedance rises by about the halves' resistance (the least
at ss 48.95 ohm, 48.57 without), and the boost rises at every code (at ss -1.51 dB at code 0 and 7.21
dB at code 7, -2.36 and 6.31 without; boost_low keeps 0.63 dB at ff). What it costs is the pads'
undershoot at code 7 over the boosted edges: their lowest voltage is 0.063 / 0.099 / 0.136 V at tt /
ss / ff (the blocks stage's probes above), below the 0.10 V that term and pad_esd were characterised
from when the coil went in (failure note 152); they are now characterised down to 0 V.

benches/blocks/coil_bench.py compares the driver as built with the driver without a coil
(tx_drv_nocoil) and with a 0.45 nH series coil a side (tx_drv_coil, circuits/pad_coil.sp) on the same
decks. At ss on c829d47 (codes 25 and 6, transistors; circuits/tcoil.sp's header): 9.07 dB at 12.5 GHz
with the T-coil, 5.56 without, 12.81 with the series coil, whose series resistance costs DC swing
(309.5 mVppd at code 6). The spreads of L (+-10 %) and k (0.4 to 0.6) cost at most 0.17 and 0.11 dB at
12.5 GHz at ss on the same bench; those of the coil's resistances and capacitances were not run.

## The model and the driver's memory

The model (bandboost/model.py (7) to (7e), bandboost/stateye.py (1b) to (3b)) takes two edge sets from
the driver's boost runs at each code (the blocks stage's full runs, the corrector and lane stages'
short ones; transistors): the after-run set, a rise after 16 zeros and a fall after 16 ones, and the
after-edge set, a rise one UI after a fall and a fall one UI after a rise, from the isolated bits of the same runs (...000 1 000..., ...111 0 111..., each record
with 16 bits of run after it: failure note 154). Each rise and fall takes the after-edge step where
the UI before it held a transition, else the after-run step, in the superposition (7c) and in the
statistical eye's four-state pass (3b): so an isolated bit and a long run are the driver's own
waveforms, and a 1010 run is exact to the extent that the driver's memory of earlier edges is one UI
long. The blocks stage and the statistical eye place the edges on an even grid and take the
deterministic jitter as the stated dual-Dirac; the lane comparison places each edge by the corrector
model's UI widths at the trims the logic found (each boundary at the mean of its rise and fall; sent
bit s in UI slot s mod 4), takes the lane's own history (zeros until the first word, then PRBS7), and
checks the slots' phase on the lane's pads (a turn of the slots that fits better fails the stage).
What neither set carries: the DC current's sag where it builds over more than one UI of edges
(above). The vhp line's recovery over about a nanosecond, which neither set carried either (failure
note 159), is gone since vhp is held by its capacitor (failure note 164): 4.17 to 6.29 mVpp over the
PRBS7 part at code 7 in this run's lane stages.

The lane's UI widths in this run (ps, UI slots 0 to 3, `model_lane_ui_width_ps_q0..q3`): 40.19 /
39.80 / 40.20 / 39.81 at tt, 39.86 / 40.14 / 39.86 / 40.15 at ss, 39.97 / 40.08 / 39.91 / 40.05 at ff.
The model's eye against the lane's: 173.3 / 158.5 / 136.2 mV against 172.2 / 161.4 / 147.4 mV at tt /
ss / ff, 0.607 / 1.764 / 7.578 % (above the lane's at tt, below it at ss and ff); in the clean-clone CI
run of 1004c72, before the vhp line was held, 6.89 / 4.09 / 5.90 %, each below the lane's; in the CI
run of 0c97499, one edge set on an even grid, 1.41 / 17.81 / 4.54 %. Since that run the lane's eye rose
most at ff (109.9 to 147.4 mV; 142.4 mV with the vhp line's change alone, failure note 164) and the
model's less (103.4 to 136.2 mV): the agreement at ff is over
the 5 % goal (signoff/pending, model_agreement_goal) and within the 10 % aim; its share between the
two edge sets and the sag was not split (failure note 164: a third edge set was not built).
Failure note 153 gives each step's share on the same raw files at ss (17.80 % with one edge set,
1.55 % with both, 3.87 % with the widths too). `python3 benches/model_bench.py --lane-only` reruns the
comparison on a lane stage's folder without ngspice (benches/lane.py's docstring).

## The model on a chip team's channel

`python3 -m bandboost.model --touchstone FILE` takes a 4-port as field solvers and instruments write
it (bandboost/model.py, equations 8a to 8i). A file that starts above DC is extended to DC: the loss
by a fit a + b sqrt(f) + c f of its lowest points (held from the first point when that is at most
20 MHz), the phase by the minimum phase of that magnitude plus the fitted delay (8a); the reflections'
magnitude at DC is bounded by 1 - |SDD21(0)| so that the extension stays passive (8b). The step must
be fine enough for the delay (at most pi/2 of phase a step, and the far end settled within three
quarters of 1 / step), or the file is refused (8e). Passivity: an excess up to 1e-6 is used as it is,
up to 1e-3 clipped with a warning, beyond that refused (8f). Causality is the share of SDD21's and
SDD12's impulse responses before their arrival: above 0.5 % they are repaired by the minimum phase of
their magnitude plus the fitted delay, with a warning naming the figure, and above 12.5 % the file is
refused (8g, 8h). The time window is the least 16 ns x 2^k that holds twice the far end's settling
(8i). These figures are printed before the choice. The tests (tests/test_touchstone.py) run each
behaviour on files the project writes (tests/cases/touchstone, by its make_cases.py); one case is a
listed miss: the project's own channel written from 500 MHz reads 0.84 dB too lossy at DC
(signoff/pending, touchstone_low_start; failure note 130).

What it prints, with the driver's step responses of the blocks stage at ss of the clean-clone CI run
of 1004c72 (transistors; `--inputs` that stage's drv/model_inputs.npz, the command run after that CI
run; not rerun on 1c28063's responses) and the
deterministic jitter at its stated figure for ss, for a causal 150 mm line from 10 MHz
(tests/cases/touchstone/line_10m.s4p; of the per-code lines only code 4's, the chosen, are shown):

    # channel tests/cases/touchstone/line_10m.s4p (ports 1,2,3,4): 10 MHz to 25 GHz, steps up to 100 MHz, delay 0.9824 ns (0.617 rad a step, at most 1.57)
    channel_loss_db_at_12.5ghz = 8.192
    channel_passivity_excess = -0.00128
    channel_causal_share_pct_sdd21 = 0.126
    channel_causal_share_pct_sdd12 = 0.126
    channel_causal_share_pct_sdd11 = 1.36
    channel_causal_share_pct_sdd22 = 1.36
    channel_window_ns = 16
    # passivity: excess up to 1e-06 used as it is, up to 0.001 clipped, above refused; causality: the share of SDD21's and SDD12's responses before their arrival, repaired above 0.5 % and refused above 12.5 % (SDD11's and SDD22's printed); window: twice the far end's settling (7.02 ns), at least 16 ns
    # driver responses: transistors (schematic): drv_bench boost runs and drv_cap at ss, termination code 25, codes 0, 1, 2, 3, 4, 5, 6, 7, run folder DIR
    # model statistical eye at an estimated BER of 1e-12, 0.4 ps rms random jitter, 3.59 ps peak-to-peak deterministic jitter (dual-Dirac; the worst seed's UI spread after correction at ss, the corrector stages at tt, ss and ff of db240ee (the T-coil in the driver, the pre-driver's 29.3 ohm loads, boost codes 6 / 7 / 7), outside signoff, transistors, every transistor from the clock buffers to the pads drawn), 0.5 mV rms noise, threshold 0 V; far end 50 ohm and 200 fF a side
    stat_eye_width_ui_code_4 = 0.694825
    stat_eye_height_mv_code_4 = 151.392
    stat_eye_open_code_4 = 1
    stat_eye_width_ui = 0.694825
    stat_eye_height_mv = 151.392
    model_dj_ps = 3.59
    model_code_boost = 4

and for the same line's magnitude with a linear phase, as simple loss models write it
(line_linear.s4p), repaired with a warning:

    channel_causal_share_pct_sdd21 = 6.84
    channel_causal_share_pct_sdd12 = 6.84
    channel_causal_share_pct_sdd11 = 0
    channel_causal_share_pct_sdd22 = 0
    # warning: not causal: SDD21 6.84 % and SDD12 6.84 % of their impulse responses before their arrival (more than 0.5 %): given the minimum phase of their magnitude and a delay of 0.9981 ns; after the repair SDD21 0.057 %, SDD12 0.057 %
    stat_eye_width_ui = 0.692442
    stat_eye_height_mv = 150.15
    model_code_boost = 4

When no code opens the eye at the target, the model chooses the code of the lowest estimated BER at
its best phase and prints one line beginning `closed eyes:` (failure note 125); on the ss responses
through the project channel scaled to 24 dB it chooses code 7 (an estimated BER of 2.5e-4, -31.9 mV)
where it used to take code 0 with no word.

## What the logic bench catches

Slips a designer could make, each planted in a scratch copy of the RTL (logic_bench.SLIPS; not
committed, no [[fault]]) and run against the logic bench's 41 cases that train (of its 46; the word-stream,
register and order cases do not run the sequencer) on the bench's own models of tt, ss and ff (its
short block runs, transistors, schematic). The table is that of one run of `make logic-slips`
(`python3 benches/logic/logic_bench.py slips --out build/run/logic_slips`) on fc89459, Icarus on the
bench's models, 2026-12-21: 367 s of wall time, 801 CPU-s. A slip is caught when the bench would
fail on it: failed checks above 0 (the failed checks of the cases that are not planted, plus one for
each planted case not caught; failing cases counts the former), or a time-out case that no longer ends in exactly its flags (`timeout_flagged` 0, which fails the
logic_timeout row):

| slip | failed checks | failing cases | time-out cases that still end in their flags (of 16) | planted cases caught (of 2) | caught |
|---|---|---|---|---|---|
| a visit's code one high (odd sums) | 78 | 34 | 4 | 2 | yes |
| the trims' time-out one decision late | 10 | 5 | 11 | 2 | yes |
| the trims' time-out at 255 decisions, not its register's count | 14 | 5 | 11 | 2 | yes |
| the trims' time-out broken at the 0 rail | 30 | 3 | 13 | 2 | yes |
| the termination's time-out one decision late | 10 | 10 | 6 | 2 | yes |
| the termination's time-out broken at the 0 rail | 56 | 4 | 12 | 2 | yes |
| the termination one code low | 32 | 29 | 10 | 2 | yes |
| a trim's time-out flag lost | 10 | 5 | 11 | 2 | yes |
| the termination's time-out flag lost | 20 | 10 | 6 | 2 | yes |
| the boost time-out at twice its count | 2 | 2 | 15 | 2 | yes |
| the boost time-out fixed at 4096 word cycles | 1 | 1 | 15 | 2 | yes |
| V2's time-out leaves trim270 where the search left it | 1 | 1 | 15 | 2 | yes |
| a tie always taken up (the former rule) | 42 | 18 | 8 | 2 | yes |
| a tie taken down unless both half-code readings say upper | 2 | 1 | 16 | 2 | yes |
| the half-code readings at the lower code, no dither | 155 | 34 | 4 | 0 | yes |
| V2's trim270 not dithered with trim90 | 75 | 31 | 5 | 1 | yes |
| the inverse's half-code reading at u_i + 1/2 | 35 | 31 | 5 | 2 | yes |

Every one is caught (slips 17, slips_caught 17): the expected trims follow the RTL's own rule on the
model exactly (a Python emulation of the walk, the turn codes, the ties at half a code; no tolerance),
each time-out's count of decisions is checked against the limit the case wrote, and each time-out case
is counted on its own. The table is made outside CI (it costs about 2.5 times the bench itself, whose
run on 715025f took 180 s of wall time and 322 CPU-s); signoff's logic bench runs the cases alone. In
the clean-clone CI run of 1c28063 (Icarus on the bench's own models of tt, ss and ff) the bench ran
its 46 cases with 0 failed checks and 0 failing cases; all 16 time-out cases ended in exactly their
flags (the termination's and the trims' time-outs at each corner, the comparators stuck at either
rail, the boost wait with the boost code never written, and V2's time-out with trim270 free); both
planted cases were caught; no output bit was unknown after reset; 634 s of wall time beside the other
benches and 324 CPU-s.
The gate in CI is tests/test_logic.py: test_the_slips_are_caught applies all 17 slips, each to a
scratch copy of the RTL, on the one stand-in Icarus case (tt, stand-in models) that catches it, and
checks that the tb's named checks fail; a test also checks that its list is logic_bench.SLIPS.

## The datasheet

[docs/datasheet.md](datasheet.md) is generated by `make datasheet` (bandboost/datasheet.py) from
the signoff run named in its first line and from the sources: pins, supplies, modes, the register map,
the training sequence and its time-outs, every row at tt, ss and ff with its margin and source, the
doubled-wire margins, energy per bit by supply, the boost and statistical-eye tables, the model's
agreement, the bits simulated and the open items.

The sheet of the clean-clone CI run of 50f3eb1 on 2 cores was generated after that run, from its output folder,
with the sources as committed after it (the open items, the comments and the docs). Its section on
the model's command runs `python3 -m bandboost.model` on two of the project's Touchstone cases with
that run's driver responses at ss, when the sheet is generated.

What is not yet met or built is in [signoff/pending](../signoff/pending), each item with its reason, and
CI prints that list. No row is on it: every row was met in the clean-clone CI run of 50f3eb1 on 2
cores (the UI spread, over 3 ps at ss and ff in that of 1004c72, is 1.32 ps at worst, and vhp's activity, open
before, is within its 10 mVpp aim). The items left: `ci_aim`, CI's run time and CPU against the
specification's aim of 30 minutes and 3 CPU-hours and the 2-core machine's bounds (met by the clean-clone
CI runs of 50f3eb1, 72.2 minutes and 8,270 CPU-s on 2 cores and 24.8 minutes on 8, on a machine that ran
about twice as fast as for 1c28063's run, 47.0 minutes and 18,686 CPU-s: open until a run on a machine
as slow holds them, failure note 174); `drv_headroom`, the DC pair and tails out of
saturation on boosted edges at code 7 and the DC current's sag through them (at most 3 % in the worst UI
aimed at, 10.09 / 18.69 / 15.08 % at tt / ss / ff); `drv_booster_rest`, the booster's rest current over
10 % of the DC tail; `model_agreement_goal`, the model within 5 % of the lane at every corner (7.11 % at
ff); `zout_seed_goal`, every calibration seed within 48.5 to 51.5 ohm (51.87 ohm at tt); `energy_aim`,
the energy per bit over the 0.65 pJ/bit aimed at; `dc_swing_iref_low`, the swing at ss with the
reference 5 % low; `flow_reset_flops`, the logic's flops whose set/reset cells and tie cells set the
flow's routing time; and `touchstone_low_start`, the project's own channel written from 500 MHz, which
the Touchstone reader extends to DC 0.84 dB too lossy.
