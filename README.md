# bandboost-tx

A 25 Gb/s NRZ transmitter slice for the host ports of a switch ASIC driving a retimer, on the ASAP7
predictive FinFET models at 0.7 V, with its training logic and its link model. Its equaliser is
transmit pre-distortion by a composite current-mode driver: a DC driver steers a steady current, and a
high-frequency booster beside it takes the data on its gates through single-pole RC high-pass filters,
so it adds current only at transitions (class B: its gates rest near threshold). It is pre-layout:
hand-written SPICE blocks, ngspice benches, SystemVerilog training logic (`rtl/`) with its Icarus bench,
and a Python link model (the channel, the statistical eye and the boost choice).

```
 LOGIC (rtl/, SystemVerilog; Icarus in the benches)
   data / PRBS7 / PRBS31 / loopback pattern -> 32:16 stage --- d0..d15 at 1.5625 GHz ------------+
   registers + sequencer with time-outs  <------------------- ckw (1.5625 GHz; word clock = ckw/2) |
     | c0..c4 (termination), b0..b2 (boost), 4 delay trims, pe_strobe <- pe, idle,                 |
     | cal_en, cal_strobe <- cal                                                                     |
 ----|-----------------------------------------------------------------------------------------|---
 TRANSISTORS (ngspice, ASAP7)                                                                   v
 bench 6.25 GHz quadrature clocks --> dcc: 4 x (clkbuf -> dcc_dly, 5-bit trim) --> ck0..ck270 --+--> ser16to4 (16:4 CMOS)
                                                                                                +         | q0..q3
                                                                                                +--> mux4 (4:1 CML, UIs from rises)
                                                                                                | 25 Gb/s
                                                                                             predrv
                                                               +-----------------------------+-------------+
                                                             dcdrv (steady tail)     booster (CMOS inverters,
                                                               |                      RC high-pass, class B,
                                                               |                      7 thermometer units, b0..b2)
                                                               +----------+--------------------------------+
 bias (bench reference current, idle) --> tails     pad_p / pad_n: term x2 (c0..c4, 50 ohm), pad_esd x2 (200 fF)
 rcal (rcal_rep + cmp) <-- bench reference resistor at rref, c0..c4     +--> phase_det (pd_sense + cmp) <-- pe_strobe
                                                                        |      pe (to the logic's trim search)
                                   channel (project model: 100 ohm stripline, 14 dB at 12.5 GHz, 90 ohm connector)
                                                                          |
                                                   bench receiver: 50 ohm a side to vdd, 200 fF a side
 MODEL (bandboost/model.py, stateye.py): the driver's step responses and pad impedance at each corner
   -> scikit-rf cascade with the channel -> statistical eye at 1e-12 -> the boost code the logic writes
```

The duty-cycle and quadrature corrector delays each bench phase by its own 5-bit trim (`dcc_dly`),
and its UI detector at the pads (`pd_sense`, a high-impedance divider and two RC sections, and the
calibration's comparator `cmp`) tells the logic whether a training pattern's high UIs are the wider.
The logic sends 1100, 0110 and 1010 and their inverses from its own word source, and trims the 180,
270 and (with 270) 90 degree phases against phase 0 at the middle of the two codes where a pattern's
and its inverse's decisions turn, which cancels the comparator's offset. The detector sees what the
pad sees: the clock path's, mux4's and the driver's errors alike. mux4 makes each UI from the rises of
two adjacent phases only, so the clock path's duty-cycle error does not reach the pad. The blocks, their ports and the conventions they keep are in [docs/blocks.md](docs/blocks.md); the
design failures met so far, with cause and fix, in [docs/failures.md](docs/failures.md).

## Set-up and the main commands

On a fresh machine with the tools below (ngspice 45, Icarus Verilog, Yosys, the ASAP7 kit under
`$PDK_ROOT`, Python 3.11):

    make lane CORNER=tt    # installs the Python packages, then at tt: the replica and comparator, the
                           # logic's termination search, the model's boost choice by its climb over
                           # short boost runs (three codes),
                           # the corrector's short model and the logic's trims on it, and the whole
                           # transistor lane on those codes: errors, bits, eye height and width, energy
                           # per bit, and the model's eye against the lane's (in OUT/lane)
    make blocks CORNER=ss  # the blocks stage: calibration with no mismatch, the termination
                           # search, the model's boost choice and statistical eye, the driver's block
                           # figures at those codes (in OUT/blocks)
    make corrector CORNER=ss  # the corrector stage: the codes found again beside the nominal delay
                           # table, the detector's figures and the seeds' comparator offsets; each seed's
                           # pad run, the logic's training on its model, then the UI widths at the pad
                           # over five mismatch seeds and +-4 ps of quadrature error (in OUT/corrector)
    make test              # installs the Python packages, then runs the tests (pytest)
    make logic             # the logic bench: the RTL in Icarus around the models of tt, ss and ff
    make model CORNER=ss   # the model at a corner: statistical eyes by code, the choice, PRBS31 long run
    make wires2x           # the slow corner with every wire load doubled: blocks, corrector and lane at
                           # ss with wire_scale 1 and 2, and the margin table docs/wires2x.md
    make flow              # the logic's stock OpenROAD flow (asap7, slow and fast corners, 5 % derate)
                           # through detailed routing: violations, worst slacks, clock periods, derate
    make flowplot          # the routed logic of the flow run to docs/flow_routed.png (KLayout)
    make datasheet RUN=DIR RUN_COMMIT=H RUN_NAME="..."
                           # docs/datasheet.md from a signoff run's folder (report, values, the benches'
                           # logs and raw files) and the sources; fails on a missing or garbled input, or
                           # on a row the report lacks that signoff/pending does not name
    python3 -m bandboost.model --touchstone FILE --ports 1,2,3,4 --corner ss --inputs DIR
                           # a chip team's 4-port channel (ports: near p, near n, far p, far n) with the
                           # driver's responses of a model run folder DIR (or --run DIR to run the driver
                           # benches): prints the channel's loss at 12.5 GHz, passivity, causality and
                           # window first (a '# warning:' line for each repair), then the eyes, whether
                           # each is open, and the code it would choose (--dj-ps sets the deterministic
                           # jitter); a garbled, non-4-port or short (below 25 GHz) file, one more than
                           # 1e-3 over passive, more than 12.5 % non-causal, or with a step too coarse
                           # for its delay exits 2 with the reason (section "The model on a chip team's
                           # channel" below)

`make` alone lists every target. `make lane CORNER=tt` from a fresh clone of 78d82a0 (an empty HOME,
8 cores, nothing else running) took 788 s of wall, 13.1 minutes, and 944 CPU-s: the code finding
about 2.7 minutes, then the lane deck 618 s on one core (15.98 ns simulated, PRBS7 at the far end from
2.28 ns, 254 bits counted from 5.72 ns; 0 errors, eye height 125.6 mV).

Run times in the CI run behind the figures below (the CI run of 0c97499, 8 cores, CI alone on the
machine; the Sign-off section's cost table is that run's):
- The tests: 0.9 minutes (1,101 passed, 1 a listed miss). signoff's spec stage: 12.1 minutes, eight
  corner runs at a time and never more simulators at once than CPUs (bandboost.slots). Its faults
  stage: 4.9 minutes, the four faults side by side. The whole CI: 18.0 minutes, 6,156 CPU-s.
- The blocks stage: 5 to 8 minutes a corner (the calibration with no mismatch and its five seeds,
  eight full boost runs at a 2 ps step, the driver's block benches, the output impedance at every
  seed's code), 375 to 440 CPU-s.
- The corrector stage: 5 to 8 minutes a corner (the nominal delay table and detector and each seed's
  comparator offset from its start, beside the code finding; the seeds' ten pad runs once the first
  training gives the termination code; ten trainings in Icarus; ten judged decks), 662 to 802 CPU-s.
- The lane stage: 8 to 9 minutes a corner beside the other benches, 291 to 320 CPU-s.
- The logic bench: 1.6 minutes (its own short block runs at three corners, then 40 Icarus cases, two
  at a time). The flow bench: 4.3 minutes.
- The same simulations' CPU-s vary by about 20 % from run to run on this machine (failure note 99);
  this run's are about 55 % of the CI run of 4a67106's (11,053 CPU-s), on sources whose decks grew (the
  arrays add 132 device lines to every lane deck). A machine of 2 cores would take about the total CPU
  over 2, 51 minutes, inside CI's 120. The specification's aim of 30 minutes and 3 CPU-hours on 8 cores
  is met by this run (18.0 minutes, 1.71 CPU-hours), and was missed by the earlier runs on this machine
  (36.0 and 43.4 minutes): it stands in signoff/pending (ci_aim) until it holds from run to run.

## Results

Every figure below names its source. "Transistors" means schematic: ngspice on the ASAP7 models, with
estimated junction areas and wire loads, no layout. "Model" means bandboost.model on the driver's
transistor step responses. Unless a line says otherwise, every figure comes from `signoff run
signoff/bandboost.toml`, run by `.ci/run` from a clean clone of commit 0c97499 with an empty HOME on
2026-12-21 (call it the CI run of 0c97499): 1,101 tests passed and one listed miss failed as expected
(a strict xfail: the Touchstone reader's high start on the project's channel, signoff/pending), then
**SIGNOFF OPEN** (CI passes; not signed off): the spec stage passed 26 of 27 rows in 12.1 minutes, with
the UI spread missed at ss and ff (on the pending list); the faults stage caught all four faults in 4.9
minutes; the whole CI took 18.0 minutes and 6,156 CPU-s (1.71 CPU-hours). Only SIGNOFF PASS is signed
off. The stretch rows are printed and gate nothing (one met, one missed).
The codes were found in that run, and none is set by
hand:

- **Termination code:** found by the logic, the RTL in Icarus. Its sequencer searched against the
  corner's model. That model came from that run's own transistor runs: the replica's table, and the
  comparator's offset measured with no mismatch (-0.02, +0.02 and -0.07 mV at tt, ss and ff), and
  the same on each of the calibration's five mismatch seeds. Each of
  the blocks, corrector and lane benches finds it again on its own runs; they agree.
- **Boost code:** chosen by the model as the widest statistical eye, then written by the logic: in the
  blocks stage over every code on the full boost runs, in the corrector and lane stages by the model's
  climb over short boost runs (the step responses alone; codes 5 and 6, then the neighbour that the
  widest needs: three codes at each corner); the three choices agree at every corner.
- **Delay trims:** found by the same RTL on the corrector's model, with the bench clocks' +4 ps of
  quadrature error (ck90 and ck270 late). The logic sends 1100, 0110 and 1010 and their inverses
  (every word of the trim step is its 4-UI pattern) and the UI detector at the pads decides the sign
  of each pattern's mean. Each visit walks its trim to the code where the pattern's decision turns,
  then the inverse's, and keeps the middle, (u_pattern + u_inverse) >> 1: the comparator's offset, the
  pads' offset and the driver's pulse-width distortion enter both alike and cancel. V0 (1100) sets
  trim180, V1 (0110) trim270 against trim90, V2 (1010) trim90 and trim270 together, in one pass; the
  trims are trained at boost code 0, before the boost code is applied (rtl/bbtx_seq.sv). The
  corrector's model (bandboost/corrector.py) is each boundary's crossing at the pad as a rise and a
  fall, from a short pad run of bandboost_tx at the starting trims (the logic's rule on the nominal
  model) and boost code 0, moved by the nominal delay table, with the detector's gain and settling
  and the comparator's offset (benches/blocks/pd_bench.py). The lane stage's model is one such pad
  run with no mismatch.
- **The lane's bits** come from the RTL (its PRBS7 generator and 32:16 stage) in Icarus inside ngspice
  (XSPICE d_cosim), clocked by the lane's own ckw after a bench pre-roll of its reset (nine bench
  clock pulses, then ckw; the RTL untouched); the far end is compared with what the RTL sent. The lane
  runs on the corrected clocks, with the +4 ps of quadrature error on the bench clocks, through the
  channel as lossless line segments with their loss cells.

| row | limit | tt | ss | ff | source | met? |
|---|---|---|---|---|---|---|
| codes (termination, boost) |  | 15, 5 | 25, 6 | 7, 6 | logic on model |  |
| termination codes on the calibration's mismatch seeds 1 to 5 |  | 15 14 16 14 15 | 25 23 25 23 25 | 7 6 7 6 7 | logic on model |  |
| the lane stage's trims, phases 0 / 90 / 180 / 270 (its nominal pad run's model, +4 ps) |  | 16 / 11 / 16 / 11 | 16 / 13 / 16 / 13 | 16 / 10 / 17 / 10 | logic on model |  |
| PRBS7 errors at the far end, bits compared | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | transistors | yes |
| far-end eye height (mV, at the 0 V threshold) | at least 35 at ss | 125.6 | 106.5 | 135.9 | transistors | yes |
| far-end eye width (UI, at the 0 V threshold) | at least 0.40 at ss | 0.908 | 0.868 | 0.903 | transistors | yes |
| energy per bit, every supply (pJ/bit) | at most 2.0 at tt | 0.870 | 0.782 | 1.085 | transistors | yes |
| model's far-end eye height (mV), same bits and codes |  | 123.8 | 125.5 | 142.1 | model |  |
| model against transistors, eye height (%) | at most 20 | 1.41 | 17.81 | 4.54 | both | yes |
| DC swing into 100 ohm at the pad (mVppd) | at least 300 at ss | 321.6 | 312.4 | 327.5 | transistors | yes |
| output impedance of each side (ohm), least and most of 24 values: both pads, both data states, the nominal code and every seed's code | 47 to 53 | 48.83, 51.31 | 48.57, 50.59 | 49.16, 51.14 | transistors | yes |
| differential return loss, 0.1 to 6.25 GHz (dB), both data states | at least 10 | 10.45 | 10.35 | 10.40 | transistors | yes |
| mode conversion, differential to common (dB) |  | -43.0 | -43.7 | -41.4 | transistors |  |
| boost at 12.5 GHz over 781 MHz, code 0 (dB) | at most 0 | -1.67 | -2.36 | -1.44 | transistors | yes |
| boost at code 7 (dB) | at least 6 | 7.77 | 6.31 | 7.49 | transistors | yes |
| largest boost step (dB) | at most 2 | 1.65 | 1.63 | 1.57 | transistors | yes |
| smallest boost step (dB) | at least 0 | 1.00 | 0.89 | 0.87 | transistors | yes |
| UI spread after correction (ps), worst of 5 mismatch seeds x +-4 ps (10 values each), every transistor from the clock buffers to the pads drawn | at most 3 | 1.51 | **3.24** | **3.54** | transistors | **no, at ss and ff (pending)** |
| the pad's UI spread in the driver's boost runs (ps; exact quadrature, trims at 16, the chosen code, no mismatch) |  | 0.08 | 0.11 | 0.07 | transistors |  |
| logic bench: failures, cases, time-out cases all ending in their flags (15 cases, each counted), unknown bits after reset | 0, >= 6, >= 1, 0 | 0, 40, 1 (15 of 15), 0 | | | Icarus on models | yes |
| the logic's stock flow: violations, worst setup and hold slack (ns), word and serial periods (ns), derate (%) | 0, >= 0, >= 0, <= 1.28, <= 0.64, >= 5 | 0, +0.070, +0.018, 1.28, 0.64, 5 | | | standard cells, routed | yes |
| return loss at 12.5 GHz (dB), stretch | at least 8 | 5.63 | 5.56 | 5.73 | transistors | no |
| statistical-eye width at an estimated 1e-12 (UI), with the deterministic jitter, stretch | at least 0.25 at ss | 0.670 | 0.639 | 0.597 | model | yes |
| statistical-eye height at an estimated 1e-12 (mV), with the deterministic jitter | at least 35 at ss | 88.2 | 90.8 | 102.3 | model | yes |
| PRBS31 through the model: bits, errors (an estimate) | | 1.0484 million, 0 | 1.0484 million, 0 | 1.0484 million, 0 | model | |

Against the CI run of 4a67106 the corrector's detector moved to the pads, and the seeds cover the whole
data path. pd_xor, which built its pulses from the clock spines and so never saw mux4's or the
driver's errors, left the design; phase_det is now pd_sense (a high-impedance divider and two RC
sections, 40 kohm and about 0.6 fF at each pad) and cmp. The logic sends 1100, 0110 and 1010 and their
inverses from its own word source and keeps the middle of each pair's turn codes, which cancels the
comparator's offset (failure notes 135 to 143). The pre-driver's and DC driver's pairs are written as
the unit arrays they are, each unit its own draw (note 144); every driver bench's pads carry the
detector, as in the lane (it took 0.4 mVppd of DC swing at ss). The trims are trained at boost code 0
in one pass, and the corrector bench judges a training that times out at the trims it left (notes 146
and 147). The model's stated deterministic jitter is the corrector stages' new worst figures (tt 1.51,
ss 3.24, ff 3.54 ps). The logic bench checks each time-out's decision count against the register's
limit and counts each time-out case on its own, and its expected trims follow the RTL's rule exactly.
Against the CI run of 4a67106: the lane's eye at ss rose from 104.9 to 106.5 mV (at tt from 122.8 to
125.6, at ff it fell from 140.9 to 135.9) and the model's error there fell from 19.79 to 17.81 % (the lane stage's trims now come from a pad run's model: 16 / 13 / 16 /
13 against 16 / 12 / 17 / 12); at ff the model's error rose from 0.99 to 4.54 %. The DC swing at ss fell
0.4 mVppd (312.8 to 312.4) with the detector's load on the pads, the least output impedance 0.05 ohm; the
statistical eye at ss, now with 3.24 ps of deterministic jitter, is 0.639 UI and 90.8 mV (0.644 and
91.2 with 3.05). The codes are those of 4a67106.

Notes on the table:

- **The UI spread** is the corrector bench's (`benches/lane.py corrector`). It is judged on all ten
  values a corner (five seeds, each at +4 and -4 ps of quadrature error on ck90 and ck270), each the
  spread of the four UI widths at the pad on 1010, through the clock path, mux4 and the driver on
  transistors, at the lane's codes and the trims the RTL found on that seed's corrector model. Each
  seed draws 15 mV of threshold mismatch on every transistor line from the clock buffers to the pads
  (dcc, mux4, predrv, dcdrv, booster and the detector's comparator; the section on margins under
  mismatch below gives the rule). Each seed's model is its pad run at the starting trims and boost code
  0, the configuration the detector sees while the logic trains. Worst: 1.51 / 3.24 / 3.54 ps
  at tt / ss / ff, over the limit at ss and ff (signoff/pending); the goal of 2 ps at ss is
  not met. At ss the rule's rounding of a tie on a 1 ps trim step leaves boundary 3 late (failure note
  148); at ff one seed's pulse-width distortion, from the pads' offset at boost code 6, is +-1.6 ps,
  which no trim corrects (note 149).
- **The flow's figures** are from the flow bench of the same run: OpenROAD-flow-scripts on asap7,
  bbtx_logic from synthesis at the slow corner through detailed routing, timed at the slow and fast
  Liberty corners with a 5 % derate early and late (standard cells, routed, extracted parasitics;
  neither the model nor transistors). d_o is timed from ckw at the ckw_i port, so the ckw tree and route
  count against the serialiser's set-up (30 % of the ckw period) and hold (-20 ps); the codes from the
  word clock at the divider flop's pin; the switch side's bus from the pin that drives clk_word_o,
  which leaves from a leaf of the word tree (the SDC's header gives each budget and why the bus is not
  timed on the generated clock at the port). `check_setup` found no unconstrained endpoint (clk_word_o,
  a clock's only source, is left out by name), no unclocked register pin, no loop. The worst setup
  slack is at the slow corner, +66.6 ps on the asynchronous comparator inputs' quarter-period bound
  to their synchronisers (the paths that ckw captures, d_o and the 32:16 stage, +106.8 ps; those the
  word clock captures +162.5 ps); the worst hold slack is at the fast corner, +20.5 ps in the word
  domain. The routed logic:

  ![routed logic](docs/flow_routed.png)

  (drawn from the flow bench's earlier run of 4147e01, before the sequencer's rounding: `make
  flowplot`).

- **Output impedance** is the incremental value at the operating point. It is judged on both pads in
  both data states at the codes the logic found, with no mismatch and on each calibration seed. The
  boost code changes it a little: at ss, at the nominal code 25, it is 48.9 to 49.3 ohm over codes 0 to
  5, and 48.3 ohm at code 7.
- **Return loss and boost** are judged at the same codes. At every other code they are printed under
  other names, as information for a chip team that writes its own code.
- **Model assumptions:** 0.4 ps rms random jitter; deterministic jitter as a dual-Dirac of the worst
  seed's UI spread after correction, 1.51 / 3.24 / 3.54 ps peak to peak at tt / ss / ff (a stated
  figure in bandboost/model.py, from the corrector stages at ss and ff of 532e130 and at tt of 7774306,
  outside signoff, transistors; the corrector stage of this run measured the same and prints the
  chosen code's eye with its own figure, 0.670 / 0.639 / 0.597 UI); 0.5 mV rms noise; the project's
  channel; and a far end of 50 ohm and 200 fF a side. Width and height are both taken where the
  bathtub's BER, the mean of the two tails, reaches 1e-12. Its long run counts no errors in about a
  million PRBS31 bits at each corner. That is an estimate under those assumptions, not a measured rate.
- **Short lane runs:** each transistor lane run compared 254 bits, after at least 77 UI of PRBS7 had
  reached the far end (86 at tt and ff, 77 at ss; a run with fewer than 70 fails). That shows those
  bits were right; it proves no low error rate.
- **Energy** counts the lane's supply and the far-end termination supply over the counted bits. The
  DC-coupled receiver's termination carries part of the driver's current, so it is included. The bench
  clock generator and the bench model of the logic are not counted.

Margins that are thin, at ss unless marked:
- UI spread after correction: 3.24 ps at ss (seed 1, -4 ps) and 3.54 ps at ff (seed 2, -4 ps), over the
  3 ps limit (signoff/pending).
- The model's agreement with the transistor lane: 17.81 %, 2.19 % inside the limit of 20 %.
- Boost at code 7: 6.31 dB, 0.31 dB over its limit.
- Return loss: 10.35 dB, 0.35 dB over its limit.
- Output impedance: 48.57 ohm at the least of its 24 values, 1.57 ohm over 47.
- DC swing: 312.4 mVppd, 12.4 over 300.

The calibration's mismatch seeds are judged: `zout_ohm` is printed at the code the logic finds on each
of the five seeds as well as at the nominal code (24 values a corner), and every value is within the
goal of 48.5 to 51.5 ohm (the section on margins under mismatch below).

The boost at 12.5 GHz over 781.25 MHz, by code (transistors, the same run; dB):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -1.67 | -0.24 | 0.96 | 2.32 | 3.53 | 5.18 | 6.76 | 7.77 |
| ss | -2.36 | -1.34 | -0.44 | 0.63 | 1.63 | 3.08 | 4.71 | 6.31 |
| ff | -1.44 | -0.03 | 1.15 | 2.48 | 3.67 | 5.24 | 6.62 | 7.49 |

The statistical-eye width at an estimated 1e-12 by code, with the deterministic jitter, from the model
in the same run (UI; the model chooses the widest open eye, the lower code on a tie):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.294 | 0.509 | **0.670** | 0.656 | 0.598 |
| ss | 0 | 0 | 0 | 0 | 0.344 | 0.576 | **0.639** | 0.571 |
| ff | 0 | 0 | 0 | 0.113 | 0.377 | 0.571 | **0.597** | 0.575 |

Where the power goes at tt (transistors; the driver's block bench `python3 benches/blocks/drv_bench.py
prbs --corner tt --term-code 15`, PRBS7 through the driver fed by mux4 and the lane's clock path, a
scratch run of 29bba93's sources on 2026-12-20, outside signoff; before: the same bench on 78d82a0's
driver at termination code 16, a scratch run of the same day; mW):

| block | before, code 0 / code 7 | now, code 0 / code 7 |
|---|---|---|
| pre-driver | 9.40 / 9.39 | 9.93 / 9.92 |
| pads: DC driver and booster, through the terminations and the far end | 4.43 / 11.35 | 4.41 / 10.59 |
| the booster's CMOS inverters | 2.76 / 2.75 | 2.56 / 2.56 |
| bias | 0.31 / 0.31 | 0.41 / 0.41 |
| sum of these | 16.90 / 23.80 | 17.26 / 23.48 |

mux4 (about 0.2 mW) and the clock buffers are not in that bench's split. The whole lane draws
**0.873 pJ/bit at tt** (about 21.8 mW at 25 Gb/s, boost code 5), measured by the lane run of the CI run
of 320fa18 (0.861 in the CI run of 29bba93, 0.848 in that of 78d82a0), against the aim of at most 0.65 pJ/bit (signoff/pending,
energy_aim): the pre-driver, 9.9 mW, was not sized down, because its load could not be cut without
losing boost at code 7 at ss (failure notes 113 and 115).

The far-end eye at the typical corner (transistors, the lane bench at tt of the CI run of 7a2142b,
boost code 5, trims 16 / 11 / 17 / 11):

![far-end eye at tt](docs/eye_tt.png)

The model's statistical eye and bathtub at the slow corner (model, driver edges from transistors: the
blocks bench at ss of the CI run of 7a2142b, its model inputs):

![statistical eye at ss](docs/stat_eye_ss.png)

A training trace of the logic at ss: the RTL in Icarus on the slow corner's model, from a run of the
logic bench of 532e130 (outside signoff). It shows the termination search against the replica's table,
then the three visits of the delay trims, each a pattern and its inverse, on the logic bench's
corrector model (its short delay run and the UI detector's figures, transistors, no mismatch, nominal
pad edges, +4 ps of quadrature error), then the boost code.

![training trace](docs/training_trace.png)

The UI widths at the pad of a seed before its training (its pad run at the starting trims and boost
code 0) and after it (the judged deck at the trims the logic found and the lane's codes), and the ten
values of each corner (transistors, the corrector stages of the CI run of 0c97499; `make uiplot` draws
it from corrector-stage folders):

![UI widths](docs/ui_widths.png)

The channel's loss (model, the line segments and loss cells that the lane simulates, bandboost/channel.py):

![channel loss](docs/channel_loss.png)

### Margins under mismatch, headroom and rest at the slow corner

Figures from the blocks and corrector stages of the CI run of 29bba93 (transistors; the model where
marked), with the pre-driver's 36 ohm loads, unless a paragraph names another run; the results table
above gives the rows of the CI run of 0c97499, in which the least output impedance at ss is 48.57 ohm
and the UI spread at ss 3.24 ps.

**Output impedance at every calibration seed.** The blocks stage runs the calibration's five mismatch
seeds (15 mV on every transistor line of cmp and rcal_rep, seeds 1 to 5) beside the calibration with no
mismatch, lets the logic (the RTL in Icarus) find the termination code on each seed's replica table and
comparator offset, and judges `zout_ohm` (both pads, both data states, at the chosen boost code) at the
nominal code and at every seed's code: 24 values a corner, each judged (drv_zout runs once per distinct
code). The calibration is centred on the pad's impedance, term in parallel with the driver, by an
unequal reference divider (rcal_rep's kz = 1.019, +0.48 ohm of pad impedance a +0.01), and the
replica's power gate has 3840 fins, so that its drop takes less of the replica switches' gate drive
(failure notes 116 to 119). The goal of 48.5 to 51.5 ohm holds at every seed and corner:

| corner | codes, nominal and seeds 1 to 5 | comparator offsets, seeds 1 to 5 (mV) | zout_ohm, least and most of 24 |
|---|---|---|---|
| tt | 15; 15 14 16 14 15 | +0.59 -4.10 +1.63 -3.34 -0.81 | 48.92 (seed 3), 51.38 (seeds 2 and 4) |
| ss | 25; 25 23 25 23 25 | +0.70 -4.70 +0.99 -3.54 -0.23 | 48.70 (nominal), 50.64 (seeds 2 and 4) |
| ff | 7; 7 6 7 6 7 | +0.64 -3.92 +1.69 -3.35 -0.90 | 49.27 (nominal), 51.21 (seeds 2 and 4) |

**The UI spread with the whole data path drawn.** The corrector stage's seeds draw every transistor
from the clock buffers to the pads: dcc, mux4, predrv, dcdrv, booster and the detector's comparator
(bandboost.mismatch; each block a domain keyed by its name, so that the draws of dcc, mux4 and
phase_det are those they were). The rule is one 15 mV draw a transistor line, whatever its fins: the
specification gives one figure with no area law, and the flat rule is the harsher reading for every
device of more than one fin. A device is drawn as more lines only where the physical device is an
array of units: the comparator's pair and latch (2-fin units), the pre-driver's three pairs (20 units a
side) and the DC driver's pair (10 units a side), each unit its own draw, as a common-centroid layout of
unit devices averages them (their headers; failure note 144). The detector senses the pads, so the
trims correct what the pad shows, the clock path's, mux4's and the driver's position errors alike; the
pulse-width distortion (a 1 longer than a 0) enters a pattern and its inverse alike and is not
corrected. The corrector stage prints, beside each value, each UI's position error after correction
(its mean over 1010 and 0101, less 40 ps) and its distortion (half their difference). The worst of ten
values, in the CI run of 0c97499 (transistors): tt 1.51 ps (seed 5, +4 ps), ss 3.24 ps (seed 1, -4 ps), ff
3.54 ps (seed 2, -4 ps); the other values at ss 0.78 to 2.79 ps. What is left
at ss is the rule's rounding of a tie in V1 on a 1 ps trim step (failure note 148); at ff, seed 2's
distortion at the lane's boost code, from the pad offset the booster's rest currents carry under
mismatch (failure note 149). Three attempts are recorded in signoff/pending, with the best figure at ss
(3.09 ps, models from pad runs at reference trims); the goal of 2 ps at ss is not met.

**Headroom at code 7 over the boosted edges** (the blocks stage's probes in the full boost run at code
7; Vds - Vdsat from the model's vdssat, least over the pattern; mV unless marked):

| figure | tt | ss | ff |
|---|---|---|---|
| DC pair's on device (`headroom_dc_pair_mv`); at code 0 | -300; +37 | -226; +51 | -340; +24 |
| share of the pattern below its Vdsat (%) | 44.2 | 41.9 | 18.6 |
| pre-driver tails, stages 1 / 2 / 3 | +80 / +57 / +40 | -7 / -35 / -40 | +169 / +146 / +127 |
| mux4's tail | -173 | -207 | -125 |
| DC driver's tail | -43 | -69 | -2 |
| pads' lowest voltage (V); their common mode (mVpp) | 0.120; 222 | 0.148; 186 | 0.127; 249 |

Every tail and the DC pair saturated through the edge is not met (signoff/pending, drv_headroom): the
booster at code 7 pulls the low pad far down on each edge (failure note 104). term and pad_esd are now
characterised from 0.10 V (failure note 108).

**The booster at rest** (drv_op at code 7, data static): 1.62 / 1.46 / 1.79 mA at tt / ss / ff, 25.4 /
23.3 / 27.5 % of the DC tail (41 to 44 % before: failure note 109), against the 10 % aimed at
(signoff/pending, drv_booster_rest). Its vhp now comes from a replica unit whose drain is held at a
pad-like level.

**The DC swing with the reference current 5 % low** (95 uA into iref, an operating point at the judged
codes; information): 305.3 / 297.4 / 311.0 mVppd at tt / ss / ff, 2.6 mV under 300 at ss
(signoff/pending, dc_swing_iref_low); at 100 uA 312.3 mVppd at ss.

**Wire loads.** The wide nets carry a wire load from their span (the rule in tx_drv's header: the fins
each net reaches at the kit's fin and gate pitch, 0.2 fF/um, and no wire under a clock spine's 1 fF):
the pads 1.46 fF, pre_p/pre_n 1.39 fF, the booster's gate nets 1.02 fF.

### The slow corner with every wire load doubled

[docs/wires2x.md](docs/wires2x.md) is the table of `make wires2x` (transistors unless marked): the
blocks, corrector and lane stages at ss with every wire load doubled (a run of 0c97499 outside
signoff, with only the docs changed in the tree), beside the ss values of the CI run of 0c97499. With
every wire load doubled one binding row is missed that is met at wire_scale 1: **the model's agreement
with the lane, 21.63 % against at most 20** (17.81 % at wire_scale 1); the lane's eye fell 4.0 mV
(106.5 to 102.6) and its width 0.017 UI, the return loss 0.06 dB, the boost at code 7 0.05 dB (its margin
0.26 dB). The UI spread at ss came out 2.60 ps (3.24 at wire_scale 1): the trims of each seed were not
compared between the two runs. Its three runs took 2, 4 and 4 minutes side by side. The model's
agreement at ss stands on the pre-driver's chosen load and on edges the model places on an even grid,
which the driver's own work is to make hold by design.

### Return loss at 12.5 GHz: the pad coils

The stretch row is missed by the driver as it stands (5.63 dB at ss against at least 8). Two pad
coils, typed-in estimates of a device the kit lacks (circuits/pad_coil.sp, circuits/tcoil.sp; bench
benches/blocks/coil_bench.py), meet it on the driver's block benches: 13.55 dB at ss with a 0.45 nH
series coil, 9.45 dB with a bridged T-coil, and 17 to 18 dB in the 0.1 to 6.25 GHz band. Neither is in
tx_drv or the lane yet: each costs boost_low's margin at ff (-0.49 and -0.47 dB, from -1.33), and the
series coil 3 mVppd of DC swing at ss; the T-coil would add 1.07 dB to the boost at code 7 at ss.
Failure note 80 gives the cause and the three attempts; the lane, the model's boost choice and
signoff have not been run with a coil.

### The model on a chip team's channel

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

What it prints, with the driver's step responses of the blocks stage at ss of the CI run of 0c97499
(transistors; `--inputs` that stage's drv/model_inputs.npz) and the deterministic jitter at its stated
figure for ss, for a causal 150 mm line from 10 MHz (tests/cases/touchstone/line_10m.s4p; of the
per-code lines only code 4's, the chosen, are shown):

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
    # model statistical eye at an estimated BER of 1e-12, 0.4 ps rms random jitter, 3.24 ps peak-to-peak deterministic jitter (dual-Dirac; the worst seed's UI spread after correction at ss, the corrector stages at ss and ff of 532e130 and at tt of 7774306 (the same trims by the logic's rule in one pass and two), outside signoff, transistors, every transistor from the clock buffers to the pads drawn), 0.5 mV rms noise, threshold 0 V; far end 50 ohm and 200 fF a side
    stat_eye_width_ui_code_4 = 0.721107
    stat_eye_height_mv_code_4 = 158.726
    stat_eye_open_code_4 = 1
    stat_eye_width_ui = 0.721107
    stat_eye_height_mv = 158.726
    model_dj_ps = 3.24
    model_code_boost = 4

and for the same line's magnitude with a linear phase, as simple loss models write it
(line_linear.s4p), repaired with a warning:

    channel_causal_share_pct_sdd21 = 6.84
    channel_causal_share_pct_sdd12 = 6.84
    channel_causal_share_pct_sdd11 = 0
    channel_causal_share_pct_sdd22 = 0
    # warning: not causal: SDD21 6.84 % and SDD12 6.84 % of their impulse responses before their arrival (more than 0.5 %): given the minimum phase of their magnitude and a delay of 0.9981 ns; after the repair SDD21 0.057 %, SDD12 0.057 %
    stat_eye_width_ui = 0.721042
    stat_eye_height_mv = 159.057
    model_code_boost = 4

When no code opens the eye at the target, the model chooses the code of the lowest estimated BER at
its best phase and prints one line beginning `closed eyes:` (failure note 125); on the ss responses
through the project channel scaled to 24 dB it chooses code 7 (an estimated BER of 2.5e-4, -31.9 mV)
where it used to take code 0 with no word.

### What the logic bench catches

Slips planted in a scratch copy of the RTL (not committed, no [[fault]]), each run against the logic
bench's cases on the corners' models (Icarus, the bench's own short block runs at tt, ss and ff; runs
of the RTL of 678d696, 39 cases, two passes of the trim visits, outside signoff). Each slip also sets
`timeout_flagged` to 0, which fails the logic_timeout row; failures are failed checks:

| slip | failed checks | failing cases | time-out cases that still end in their flags |
|---|---|---|---|
| a trim one code high | 155 | 30 | 4 of 15 |
| the trims' time-out after 49 decisions | 8 | 4 (the pe-stuck cases) | 11 of 15 |
| the trims' time-out after 255 decisions | 8 | 4 (the pe-stuck cases) | 11 of 15 |
| the trims' time-out broken at the 0 rail only | 27 | 3 (pe stuck at 1: the training never ends) | 12 of 15 |
| the termination's time-out after 49 decisions | 10 | 10 | |
| the termination's time-out broken at the 0 rail | 48 | 4 | |
| the termination one code low | 27 | 24 | |
| a trim's time-out flag lost | 12 | 4 | 11 of 15 |
| the termination's time-out flag lost | 20 | 10 | 5 of 15 |

Every one is caught: the expected trims follow the RTL's own rule on the model exactly (a Python
emulation of the walk, the turn codes and their middle; no tolerance), each time-out's count of
decisions is checked against the limit the case wrote, and each time-out case is counted on its own.
tests/test_logic.py applies seven of these slips (all but the termination's at 49 decisions and at
the 0 rail) to a scratch copy of the RTL in every run of the tests and checks that the tb's named checks
fail, on stand-in models.

### The datasheet

[docs/datasheet.md](docs/datasheet.md) is generated by `make datasheet` (bandboost/datasheet.py) from
the signoff run named in its first line and from the sources: pins, supplies, modes, the register map,
the training sequence and its time-outs, every row at tt, ss and ff with its margin and source, the
doubled-wire margins, energy per bit by supply, the boost and statistical-eye tables, the model's
agreement, the bits simulated and the open items.

The sheet of the CI run of 0c97499 was generated after that run, from its output folder, with the
sources as committed after it (the open items, the comments and the docs). Its section on the model's
command runs `python3 -m bandboost.model` on two of the project's Touchstone cases with that run's
driver responses at ss, when the sheet is generated.

What is not yet met or built is in [signoff/pending](signoff/pending), each item with its reason, and
CI prints that list: the row `ui_spread` at ss and ff (3.24 and 3.54 ps with the whole data path
drawn, over 3); `drv_headroom`, the DC pair and tails out of saturation on boosted edges at code 7;
`drv_booster_rest`, the booster's rest current over 10 % of the DC tail; `energy_aim`, the energy per
bit over the 0.65 pJ/bit aimed at; `dc_swing_iref_low`, the swing at ss with the reference 5 % low;
`tcoil_lane`, the T-coil not in the lane; `ci_aim`, CI's run time against the specification's aim of
30 minutes from run to run; `drv_clock_loads`, mux4_prbs.sp's estimated ck0 load; `flow_reset_flops`,
the logic's flops whose set/reset cells and tie cells set the flow's routing time; and
`touchstone_low_start`, the project's own channel written from 500 MHz, which the Touchstone reader
extends to DC 0.84 dB too lossy.

## Sign-off

The project needs the `signoff` command (installed on this machine; `signoff help`). It judges the
benches against the specification's locked limits (`signoff/bandboost.limits.toml`, an equal copy of
the locked file, included by `signoff/bandboost.toml`). Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a
sign-off. CI (`.ci/run`) checks that the tools it uses are there (ngspice with its Icarus bridge,
Icarus, Yosys, OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME`, signoff), installs the Python
packages, prints the tools' versions, runs `make test`, then `signoff run` on each configuration in
`signoff/` (its spec stage, then its faults stage), prints `signoff/pending`, and ends with the cost
table (`python3 -m bandboost.cost`); it fails on a failed test, on SIGNOFF FAIL or SIGNOFF ERROR, and
on a missing cost figure.

signoff runs five benches: `blocks`, `corrector` and `lane` (the three stages of benches/lane.py) at
tt, ss and ff, `logic` and `flow` once. Each simulates what its rows read, and they share no results:
each stage finds the codes again on its own runs. The blocks stage runs the calibration with no
mismatch and, beside it, its five mismatch seeds (each seed's comparator offset by bisection and its
replica's table), and judges the output impedance at every code they lead the logic to. The corrector and lane stages choose
the boost code by the model's climb over the codes (three short boost runs at each corner; the
blocks stage runs all eight for its boost rows and prints the exhaustive choice), and the corrector
stage starts its seeds' comparator offsets and its nominal delay table and detector at once, and its
seeds' pad runs as soon as the first training gives the termination code, beside its code finding.

The four faults (`[[fault]]` in signoff/bandboost.toml, patches in tests/faults/) are slips a designer
could make. signoff plants each in a copy of the project and must see its named row, met on the clean
design, fail. All four run in every CI run, side by side with 2 of the 8 cores each, each rerunning
only its row's bench at its row's corners:

| fault | slip | row (bench, corners rerun) | clean (spec stage) | with the slip (faults stage of the CI run of 0c97499; the rerun's wall) |
|---|---|---|---|---|
| dcdrv_tail_fins_mistyped | the DC driver's tail typed with 375 fins for 735 | dc_swing (blocks at ss) | 312.4 mVppd | 166.1 mVppd at the model's code 4: caught (FAIL dc_swing, 118 s) |
| booster_hp_cap_decade_short | the booster's high-pass capacitors typed 29 fF for 290 fF; the blocks bench's boost runs, which the model's step responses come from, simulate the booster | stat_eye_height (blocks at ss) | 90.8 mV | -43.1 mV: every code's eye closed, and the model says so and takes code 7, the lowest estimated BER (0.0064; boost at code 7 -0.003 dB): caught (FAIL stat_eye_height, 148 s) |
| term_search_count_cleared | the termination search's decision count cleared on every decision, so its time-out never fires | logic_failures (logic) | 0 | 120 failed checks (the cases that must end in that time-out never end); 5 of the 15 time-out cases still end in their flags, so timeout_flagged is 0 and logic_timeout fails too: caught (FAIL logic_failures, 108 s) |
| ckw_period_mistyped | the serialiser clock's period typed 740 ps for 640 in the flow's SDC | flow_serial_clock (flow) | 0.64 ns | 0.74 ns (and the word clock 1.48 ns): caught (FAIL flow_serial_clock, 295 s) |

### What CI costs

`.ci/run` ends with the cost table of its run (bandboost/cost.py): every bench run's own wall and
CPU seconds, from the cost line its log ends with (user and system CPU of the bench and of every child
it reaped: ngspice, Icarus, OpenROAD, workers). That of the CI run of 0c97499 (8 cores, CI alone on the
machine):

| stage | bench | tt | ss | ff |
|---|---|---|---|---|
| spec | blocks: wall, CPU (s) | 488, 403 | 470, 375 | 298, 440 |
| spec | corrector | 478, 769 | 421, 802 | 312, 662 |
| spec | lane | 463, 291 | 532, 297 | 466, 320 |
| spec | logic (once) | 98, 99 | | |
| spec | flow (once) | 260, 422 | | |
| fault dcdrv_tail_fins_mistyped | blocks | | 118, 340 | |
| fault booster_hp_cap_decade_short | blocks | | 148, 351 | |
| fault term_search_count_cleared | logic (once) | 108, 136 | | |
| fault ckw_period_mistyped | flow (once) | 295, 449 | | |

- Totals: the spec stage 4,880 CPU-s, the faults stage 1,276 CPU-s, **6,156 CPU-s in all (1.71
  CPU-hours)**. signoff's own wall: the spec stage 724 s (12.1 minutes), the faults stage 296 s (4.9
  minutes); the tests took 0.9 minutes; **the whole CI 1,078 s (18.0 minutes)**: within the aim of at
  most 60 minutes and 6 CPU-hours on 8 cores, and in this run within the specification's aim of 30
  minutes (signoff/pending, ci_aim, for the runs that missed it).
- A 2-core machine would take about the total CPU over 2: 3,078 s (51 minutes), inside CI's 120.
- The same simulations vary by about 20 % and more in CPU-s from run to run on this machine (failure
  note 99): the CI run of 4a67106 took 11,053 CPU-s and 36.0 minutes, a second one of the same sources
  13,170 CPU-s and 43.4 minutes, against 6,156 here on decks that grew (the arrays of note 144).
- Where it goes: the corrector stage is 46 % of the spec stage (2,233 of 4,880 CPU-s): at ss its ten pad
  runs and ten judged decks are most of it (its record, spec/corrector/C/ui/ui_figures.json, gives
  each job's CPU), beside its code finding. The driver decks carry pd_sense, not the whole phase_det
  (failure note 151).
- The first clean-clone CI run of this design, of 36eb93e, failed (SIGNOFF FAIL): the blocks stage
  stopped on a probe of a device that had become an array (note 150); the second, of edb985b, failed
  its faults stage: a fault's rerun stopped in drv_zout on cmp's operating point (note 151). Both are
  fixed in 0c97499.

## Layout

| path | what |
|---|---|
| `circuits/` | one leaf block a file (`.subckt` with the ports of docs/blocks.md), and the composite levels `dcc.sp`, `phase_det.sp`, `tx_drv.sp`, `rcal.sp`, `bandboost_tx.sp`; the pad coils `pad_coil.sp` and `tcoil.sp` with the driver variants that hold them, `tx_drv_coil.sp` and `tx_drv_tcoil.sp` (not in the lane) |
| `rtl/` | the logic, one SystemVerilog module a file (top `bbtx_logic`): PRBS7 and PRBS31 generators, the word source, the 32:16 stage, the register block, the sequencer |
| `benches/lane.py`, `benches/lane_deck.py`, `benches/lane_logic.sv` | the command bench in three stages that signoff runs as three benches: `blocks` (calibration, the termination search, the model's boost choice, the driver's block benches), `corrector` (the codes, then the UI spread over mismatch seeds) and `lane` (the codes on the corrector's short model, then the whole lane deck in `lane_deck.py`, its words from the RTL through d_cosim; `lane_logic.sv` is the bench's wrapper of the RTL); each stage's last line is its cost |
| `benches/wires2x.py` | the doubled-wire-load run at ss and its margin table (`make wires2x`) |
| `benches/blocks/coil_bench.py` | the pad coils' bench: the driver's cap, boost and output-impedance decks with `tx_drv_coil` or `tx_drv_tcoil` put in, beside the driver without coils (failure note 80; no lane or signoff cell uses the coils) |
| `bandboost/datasheet.py` | the datasheet's generator (`make datasheet`): docs/datasheet.md from one signoff run and the sources |
| `bandboost/cost.py` | the cost table that `.ci/run` ends with: each bench run's wall and CPU seconds from the cost line its log ends with, for the spec stage and each fault's rerun, their totals, the CPU over 2 cores and CI's wall |
| `tests/faults/` | the four planted slips that signoff applies to copies of the project in every run (`[[fault]]` in signoff/bandboost.toml), each a patch whose first lines say it is a deliberate test bug |
| `flow/` | the logic's stock OpenROAD flow: `run.sh` (ORFS on asap7), `config.mk`, the SDC in ps, the scripts before and after the clock tree, the report run in the final database, `read_reports.py` (the bench's figures) and `plot_routed.py` |
| `benches/blocks/` | the block benches, the package `benches.blocks` (decks and their scripts: drv_bench, rcal_bench, term_bench, clock_path and dcc_bench, pd_bench, ui_bench, ...); `benches`, `benches.blocks` and `benches.logic` are one package: a bench imports another by its package name, and a script run by its path puts only the repository root on sys.path |
| `benches/logic/` | the logic bench, the package `benches.logic` (`tb.sv`, `logic_bench.py`) and the training-trace plot |
| `benches/model_bench.py` | the model at a corner: figures, long runs, the statistical-eye plot |
| `benches/channel.sp` | the channel subcircuit, generated by `make channel` from `bandboost/channel.py` |
| `bandboost/` | the Python package: channel model, the link model (`model.py`, `stateye.py`), PRBS, raw-file reader, eye, measurements, lane check, run folders, mismatch seeds instance by instance (`mismatch.py`), the machine-wide simulator slots every ngspice run takes (`slots.py`) |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files from elsewhere (none yet) |
| `signoff/` | the signoff configuration, the locked limits' copy, the pending list |
| `docs/` | block page, failures, plots |

Python packages: NumPy, SciPy, scikit-rf, matplotlib and pytest, from `requirements.txt`; all are
served by the registry here. The logic bench is plain SystemVerilog driven by a Python script, so
cocotb is not used.
