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
     | c0..c4 (termination), b0..b2 (boost), 4 delay trims, s0 s1 pe_strobe <- pe, idle,           |
     | cal_en, cal_strobe <- cal                                                                     |
 ----|-----------------------------------------------------------------------------------------|---
 TRANSISTORS (ngspice, ASAP7)                                                                   v
 bench 6.25 GHz quadrature clocks --> dcc: 4 x (clkbuf -> dcc_dly, 5-bit trim) --> ck0..ck270 --+--> ser16to4 (16:4 CMOS)
                                  phase_det (pd_xor + cmp) <-- s0 s1 pe_strobe, ck0..ck270 ------+         | q0..q3
                                     | pe (to the logic's trim search)                          +--> mux4 (4:1 CML, UIs from rises)
                                                                                                | 25 Gb/s
                                                                                             predrv
                                                               +-----------------------------+-------------+
                                                             dcdrv (steady tail)     booster (CMOS inverters,
                                                               |                      RC high-pass, class B,
                                                               |                      7 thermometer units, b0..b2)
                                                               +----------+--------------------------------+
 bias (bench reference current, idle) --> tails     pad_p / pad_n: term x2 (c0..c4, 50 ohm), pad_esd x2 (200 fF)
 rcal (rcal_rep + cmp) <-- bench reference resistor at rref, c0..c4     |
                                   channel (project model: 100 ohm stripline, 14 dB at 12.5 GHz, 90 ohm connector)
                                                                          |
                                                   bench receiver: 50 ohm a side to vdd, 200 fF a side
 MODEL (bandboost/model.py, stateye.py): the driver's step responses and pad impedance at each corner
   -> scikit-rf cascade with the channel -> statistical eye at 1e-12 -> the boost code the logic writes
```

The duty-cycle and quadrature corrector delays each bench phase by its own 5-bit trim (`dcc_dly`),
and its phase detector (`pd_xor` and the calibration's comparator `cmp`) tells the logic which of two
UIs is the wider; the logic trims the 90, 180 and 270 degree phases against phase 0. mux4 makes each
UI from the rises of two adjacent phases only, so the clock path's duty-cycle error does not reach the
pad. The blocks, their ports and the conventions they keep are in [docs/blocks.md](docs/blocks.md); the
design failures met so far, with cause and fix, in [docs/failures.md](docs/failures.md).

## Set-up and the main commands

On a fresh machine with the tools below (ngspice 45, Icarus Verilog, Yosys, the ASAP7 kit under
`$PDK_ROOT`, Python 3.11):

    make lane CORNER=tt    # installs the Python packages, then at tt: the calibration blocks, the logic's
                           # training on the corner's model, the model's boost choice, the driver's block
                           # benches at those codes, and the whole transistor lane on them: errors, bits,
                           # eye height and width, energy per bit, and the model's eye against the lane's
    make test              # installs the Python packages, then runs the tests (pytest)
    make logic             # the logic bench: the RTL in Icarus around the models of tt, ss and ff
    make model CORNER=ss   # the model at a corner: statistical eyes by code, the choice, PRBS31 long run
    make wires2x           # the slow corner with every wire load doubled: blocks and lane at ss with
                           # wire_scale 1 and 2, and the margin table docs/wires2x.md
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
                           # benches): prints the statistical eye and the code it would choose; a garbled,
                           # non-4-port, non-passive or short (below 25 GHz) file exits non-zero

`make` alone lists every target. Run times in the CI run behind the figures below (8 cores, every
bench at once; the tests took 2 minutes and `signoff run`'s spec stage 86; its faults stage, then
running all four faults, had not ended when this was written, 25 minutes later; see the Sign-off
section):
- The blocks and lane stages at a corner run side by side; the lane deck alone took 40 to 46 minutes
  beside the other benches (294 bits after 9.2 ns of start-up, the RTL's first word reaching the far
  end at about 8.0 ns, on one core; 26 to 30 minutes in the run of 8c67d0d), and the UI-spread row
  (five mismatch seeds, both signs, two processes) is the larger part of the blocks stage.
- The logic bench: 54 minutes, nearly all of it the corrector's block runs at three corners (two at
  once); Icarus takes about a minute.
- The flow bench: 31 minutes on two threads beside the simulations (18.5 minutes in the run of
  8c67d0d).
- The faults stage reruns each planted fault's bench in a copy: the lane at tt, ss and ff (two at a
  time), the blocks at ss, the logic bench and the flow, side by side. The flow's rerun took 953 s;
  the others take near an hour or more each, the lane's two rounds about two hours. So three of the
  four faults now run only with `signoff run --release` (signoff/pending, ci_time).
- The specification aims CI at 30 minutes; this is far from it. What takes the time: the lane deck
  (one ngspice run), the UI spread's mismatch loops, the blocks stage run again by the lane bench
  (signoff's benches share no results), and the faults' reruns.

## Results

Every figure below names its source. "Transistors" means schematic: ngspice on the ASAP7 models, with
estimated junction areas and wire loads, no layout. "Model" means bandboost.model on the driver's
transistor step responses. Unless a line says otherwise, every figure comes from `signoff run
signoff/bandboost.toml`, run by `.ci/run` from a clean clone of commit 06e5c59 with an empty HOME on
2026-12-19: 673 tests passed, then the spec stage **PASS, 26 of 26 rows met** (the two stretch rows
are printed and gate nothing: one met, one missed); its faults stage was still running when this was
written, so that run has no verdict line here. Every figure of the table equals
that of the earlier run of 8c67d0d (the circuits and the benches' stages are the same). The codes
were found in that run,
and none is set by hand:

- **Termination code:** found by the logic, the RTL in Icarus. Its sequencer searched against the
  corner's model. That model came from that run's own transistor runs: the replica's table, and the
  comparator's offset measured with no mismatch (-0.03, -0.06 and -0.03 mV at tt, ss and ff).
- **Delay trims:** found by the same RTL on the corrector's model from that run's transistor runs: the
  delay table of each phase by code (dcc with the lane's loads) and the phase detector's gain and
  offsets (no mismatch), with the bench clocks' +4 ps of quadrature error (ck90 and ck270 late). The
  sequencer keeps the code nearest balance for edges 1 and 3 (the reference edge one code up during
  their search) and the lowest code reading 1 for edge 2 (failure note 78).
- **Boost code:** chosen by the model as the widest statistical eye, then written by the logic.
- **The lane's bits** come from the RTL (its PRBS7 generator and 32:16 stage) in Icarus inside ngspice
  (XSPICE d_cosim), clocked by the lane's own ckw; the far end is compared with what the RTL sent. The
  lane runs on the corrected clocks, with the +4 ps of quadrature error on the bench clocks.

| row | limit | tt | ss | ff | source | met? |
|---|---|---|---|---|---|---|
| codes (termination, boost) | | 16, 5 | 26, 6 | 8, 5 | logic on model | |
| delay trims found, phases 0 / 90 / 180 / 270 (+4 ps) | | 16 / 11 / 17 / 11 | 16 / 13 / 17 / 13 | 16 / 10 / 17 / 10 | logic on model | |
| PRBS7 errors at the far end, bits compared | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | transistors | yes |
| far-end eye height (mV, at the 0 V threshold) | at least 35 at ss | 126.3 | 118.1 | 137.5 | transistors | yes |
| far-end eye width (UI, at the 0 V threshold) | at least 0.40 at ss | 0.911 | 0.882 | 0.901 | transistors | yes |
| energy per bit, every supply (pJ/bit) | at most 2.0 at tt | 0.847 | 0.745 | 1.020 | transistors | yes |
| model's far-end eye height (mV), same bits and codes | | 127.1 | 106.5 | 136.6 | model | |
| model against transistors, eye height (%) | at most 20 | 0.59 | 9.86 | 0.64 | both | yes |
| DC swing into 100 ohm at the pad (mVppd) | at least 300 at ss | 318.3 | 307.9 | 324.4 | transistors | yes |
| output impedance of each side (ohm); high and low pad, both data states | 47 to 53 | 49.3, 48.7 | 48.3, 47.5 | 49.1, 48.3 | transistors | yes |
| differential return loss, 0.1 to 6.25 GHz (dB), both data states | at least 10 | 10.47 | 10.35 | 10.55 | transistors | yes |
| mode conversion, differential to common (dB) | | -43.1 | -43.5 | -42.0 | transistors | |
| boost at 12.5 GHz over 781 MHz, code 0 (dB) | at most 0 | -1.71 | -2.89 | -1.33 | transistors | yes |
| boost at code 7 (dB) | at least 6 | 7.97 | 6.06 | 8.34 | transistors | yes |
| largest boost step (dB) | at most 2 | 1.76 | 1.79 | 1.79 | transistors | yes |
| smallest boost step (dB) | at least 0 | 0.92 | 1.00 | 0.59 | transistors | yes |
| UI spread after correction (ps), worst of 5 mismatch seeds x +-4 ps (10 values each) | at most 3 | 2.09 (from 0.80) | 2.91 (from 1.22) | 1.94 (from 0.68) | transistors | yes |
| UI spread at mid trims, no correction (ps), seed 1, +4 ps | | 9.10 | 10.26 | 8.89 | transistors | |
| logic bench: failures, cases, time-out cases, unknown bits after reset | 0, >= 6, >= 1, 0 | 0, 16, 5, 0 | | | Icarus on models | yes |
| the logic's stock flow: violations, worst setup and hold slack (ns), word and serial periods (ns), derate (%) | 0, >= 0, >= 0, <= 1.28, <= 0.64, >= 5 | 0, +0.081, +0.022, 1.28, 0.64, 5 | | | standard cells, routed | yes |
| return loss at 12.5 GHz (dB), stretch | at least 8 | 5.70 | 5.63 | 5.83 | transistors | no |
| statistical-eye width at an estimated 1e-12 (UI), stretch | at least 0.25 at ss | 0.693 | 0.663 | 0.677 | model | yes |
| statistical-eye height at an estimated 1e-12 (mV) | | 91.6 | 74.6 | 99.2 | model | |
| PRBS31 through the model: bits, errors (an estimate) | | 1.0484 million, 0 | 1.0484 million, 0 | 1.0484 million, 0 | model | |
| calibration error, worst of 5 mismatch seeds (ohm) | | +0.96 (code 15) | -1.23 (code 27) | +0.93 (code 7) | transistors | |

Notes on the table:

- **The UI spread** is judged on all ten values a corner (five seeds, each at +4 and -4 ps of
  quadrature error on ck90 and ck270), each the spread of the four UI widths at the pad, through the
  clock path, mux4 and the driver on transistors, on the trims the RTL found on that seed's
  corrector model (15 mV threshold mismatch on every transistor of dcc and phase_det; pd_xor's pulse
  path drawn by one-fin units and the comparator's input pair by two-fin units, each with its own
  draw). The goal of 1.36 ps is met at no corner; at ss the worst value is 0.09 ps inside the limit.
  What sets it is the comparator's offset, common to every select, and the model's error on trims
  far from code 16 (failure note 78).
- **The flow's figures** are from the flow bench of the same run: OpenROAD-flow-scripts on asap7,
  bbtx_logic from synthesis at the slow corner through detailed routing, timed at the slow and fast
  Liberty corners with a 5 % derate early and late (standard cells, routed, extracted parasitics;
  neither the model nor transistors). The worst setup slack is at the slow corner, from a word
  register into the 32:16 stage; the worst hold slack is at the fast corner. The routed logic:

  ![routed logic](docs/flow_routed.png)

  (drawn from the flow bench's earlier run of 4147e01, before the sequencer's rounding: `make
  flowplot`).

- **Output impedance** is the incremental value at the operating point. It is judged on both pads in
  both data states at the codes the logic found. The boost code changes it a little: at ss it is
  47.5 to 48.4 ohm over codes 0 to 6, and 46.9 ohm at code 7.
- **Return loss and boost** are judged at the same codes. At every other code they are printed under
  other names, as information for a chip team that writes its own code.
- **Model assumptions:** 0.4 ps rms random jitter, 0.5 mV rms noise, the project's channel, and a far
  end of 50 ohm and 200 fF a side. Its long run counts no errors in about a million PRBS31 bits at each
  corner. That is an estimate under those assumptions, not a measured rate.
- **Short lane runs:** each transistor lane run compared 254 bits. That shows those bits were right;
  it proves no low error rate.
- **Energy** counts the lane's supply and the far-end termination supply over the counted bits. The
  DC-coupled receiver's termination carries part of the driver's current, so it is included. The bench
  clock generator and the bench model of the logic are not counted.

Margins that are thin, all at ss:
- UI spread after correction: 2.91 ps, 0.09 ps inside the 3 ps limit (seed 4, +4 ps).
- Boost at code 7: 0.06 dB over its limit (0.16 dB before mux4's selection was made from rises only:
  its pulses now overlap by an inverter's delay, and its output edges are 2 ps slower at ss).
- Output impedance: the low pad is 0.49 ohm over 47.
- DC swing: 7.9 mVppd over 300.

The calibration's mismatch case is not judged by any row. With the worst comparator seed, the
termination lands one code off: 27 instead of 26 at ss. At code 27 the low pad would be about 0.8 ohm
lower than the value above, below 47 ohm. That figure is estimated from the termination's step and was
not simulated. The replica balances one code above term's own best at ss (26 against 25); failure
note 25 gives the cause.

The boost at 12.5 GHz over 781.25 MHz, by code (transistors, the same run; dB):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -1.71 | -0.13 | 1.17 | 2.63 | 3.91 | 5.29 | 7.05 | 7.97 |
| ss | -2.90 | -1.73 | -0.73 | 0.44 | 1.52 | 2.75 | 4.54 | 6.06 |
| ff | -1.34 | 0.45 | 1.88 | 3.44 | 4.79 | 6.20 | 7.75 | 8.34 |

The statistical-eye width at an estimated 1e-12 by code, from the model in the same run (UI; the model
chooses the widest, the lower code on a tie):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.441 | 0.626 | **0.693** | 0.651 | 0.578 |
| ss | 0 | 0 | 0 | 0.168 | 0.479 | 0.659 | **0.663** | 0.583 |
| ff | 0 | 0 | 0 | 0.446 | 0.618 | **0.677** | 0.663 | 0.612 |

Where the power goes at tt (transistors; the driver's block benches `drv_bench.py op` and `prbs`, run
on the same circuits, not in the signoff run):

| block | mW |
|---|---|
| pre-driver | 9.39 |
| pads: DC driver and booster, through the terminations and the far end, PRBS7 | 4.42 at code 0, 11.50 at code 7 |
| the booster's CMOS inverters, of which static | 2.75, 0.44 |
| bias | 0.31 |
| mux4 | 0.23 |
| clock buffers | 0.08 |

The whole lane draws 0.847 pJ/bit at tt (about 21.2 mW at 25 Gb/s), measured by the lane run of the CI run of 06e5c59.

The far-end eye at the typical corner (transistors, the lane bench at tt of the CI run of 8c67d0d,
boost code 5, trims 16 / 11 / 17 / 11):

![far-end eye at tt](docs/eye_tt.png)

The model's statistical eye and bathtub at the slow corner (model, driver edges from transistors):

![statistical eye at ss](docs/stat_eye_ss.png)

A training trace of the logic at ss: the RTL in Icarus on the slow corner's model, from the logic bench
of the CI run of 8c67d0d. It shows the termination search against the replica's table, then the three delay
trims on the corrector's model (delay tables and detector from transistors, no mismatch, +4 ps of
quadrature error).

![training trace](docs/training_trace.png)

The UI widths at the pad before and after correction, and the spread after correction for every seed
and sign at tt, ss and ff (transistors, the blocks benches of the CI run of 8c67d0d; `make uiplot`):

![UI widths](docs/ui_widths.png)

The channel's loss (model, the lumped ladder that the lane simulates):

![channel loss](docs/channel_loss.png)

### The slow corner with every wire load doubled

[docs/wires2x.md](docs/wires2x.md) is the table of `make wires2x` (transistors unless marked): the
blocks and lane benches at ss with every wire load doubled (runs of a16147f), beside the ss values of
the CI run of 06e5c59 (the same circuits and stages). With every wire load doubled **every row judged
at ss is met**. The margins that moved most: the far-end eye height lost 4.2 mV (118.1 to 113.9), the
eye width 0.023 UI, the boost at code 7 0.043 dB (its margin now 0.019 dB, the thinnest), return loss
0.02 dB. The UI spread came out 0.13 ps lower (2.78 ps against 2.91); the trims of each seed were
not compared between the two runs.

### Return loss at 12.5 GHz: the pad coils

The stretch row is missed by the driver as it stands (5.63 dB at ss against at least 8). Two pad
coils, typed-in estimates of a device the kit lacks (circuits/pad_coil.sp, circuits/tcoil.sp; bench
benches/blocks/coil_bench.py), meet it on the driver's block benches: 13.55 dB at ss with a 0.45 nH
series coil, 9.45 dB with a bridged T-coil, and 17 to 18 dB in the 0.1 to 6.25 GHz band. Neither is in
tx_drv or the lane yet: each costs boost_low's margin at ff (-0.49 and -0.47 dB, from -1.33), and the
series coil 3 mVppd of DC swing at ss; the T-coil would add 1.07 dB to the boost at code 7 at ss.
Failure note 80 gives the cause and the three attempts; the lane, the model's boost choice and
signoff have not been run with a coil.

### The datasheet

[docs/datasheet.md](docs/datasheet.md) is generated by `make datasheet` (bandboost/datasheet.py) from
the signoff run named in its first line and from the sources: pins, supplies, modes, the register map,
the training sequence and its time-outs, every row at tt, ss and ff with its margin and source, the
doubled-wire margins, energy per bit by supply, the boost and statistical-eye tables, the model's
agreement, the bits simulated and the open items.

What is not yet met or built is in [signoff/pending](signoff/pending), each item with its reason, and
CI prints that list: `ci_time` alone, CI's run time against the specification's aim (below).

## Sign-off

The project needs the `signoff` command (installed on this machine; `signoff help`). It judges the
benches against the specification's locked limits (`signoff/bandboost.limits.toml`, an equal copy of
the locked file, included by `signoff/bandboost.toml`). Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a
sign-off. CI (`.ci/run`) checks that the tools it uses are there (ngspice with its Icarus bridge, Icarus,
Yosys, OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME`, signoff),
installs the Python packages, prints the tools' versions, runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`; it fails on a failed test, SIGNOFF FAIL or
SIGNOFF ERROR. The last clean-clone run, of 06e5c59 on 2026-12-19, passed 673 tests, and its spec
stage passed 26 of 26 rows (86 minutes). Its faults stage was still running, with all four faults,
when this was written; what it had shown by then is in the table below. The run before it, of
a16147f, ended in ERROR: the logic and flow benches timed out on a machine shared with other runs
(failure note 81).

The four faults (`[[fault]]` in signoff/bandboost.toml, patches in tests/faults/) are slips a designer
could make. signoff plants each in a copy of the project and must see its named row, met on the clean
design, fail. The layout fault runs in every CI run; the other three run only with `signoff run
--release`, because their reruns would take CI past its 120 minutes (signoff/pending, ci_time):

| fault | slip | row | clean | with the slip (faults stage of the run of 06e5c59) |
|---|---|---|---|---|
| top_dc_bias_from_predriver_line | the top feeds the DC driver's bias port from the pre-driver's line; the driver benches, which the model's responses come from, are untouched | model_agreement (lane) | 0.59 / 9.86 / 0.64 % | tt 112 % (the lane's eye 59.9 mV against the model's 127.1): the row fails at tt; ss 19.4 %; ff still running when written |
| dcdrv_tail_fins_mistyped | the DC driver's tail typed with 375 fins for 735 | dc_swing at ss (blocks) | 307.9 mVppd | 164.8 mVppd: caught (FAIL dc_swing, 2409 s) |
| term_search_count_cleared | the termination search's decision count cleared on every decision, so its time-out never fires | logic_failures (logic) | 0 | 24 failed checks: caught (FAIL logic_failures, 1882 s); timeout_flagged fell from 5 to 2, as its patch says |
| ckw_period_mistyped | the serialiser clock's period typed 740 ps for 640 in the flow's SDC | flow_serial_clock (flow) | 0.64 ns | 0.74 ns: caught (FAIL flow_serial_clock, 953 s) |

The blocks stage runs twice at each corner, once for `blocks`
and once, without its mismatch loops and block figures, for `lane`, because signoff's benches share no
results.

## Layout

| path | what |
|---|---|
| `circuits/` | one leaf block a file (`.subckt` with the ports of docs/blocks.md), and the composite levels `dcc.sp`, `phase_det.sp`, `tx_drv.sp`, `rcal.sp`, `bandboost_tx.sp`; the pad coils `pad_coil.sp` and `tcoil.sp` with the driver variants that hold them, `tx_drv_coil.sp` and `tx_drv_tcoil.sp` (not in the lane) |
| `rtl/` | the logic, one SystemVerilog module a file (top `bbtx_logic`): PRBS7 and PRBS31 generators, the word source, the 32:16 stage, the register block, the sequencer |
| `benches/lane.py`, `benches/lane_deck.py`, `benches/lane_logic.sv` | the command bench: calibration blocks, the corrector's blocks, training, the model's choice, the driver's block benches, the UI spread over mismatch seeds, then the whole lane deck, its words from the RTL through d_cosim (`lane_logic.sv` is the bench's wrapper of the RTL) |
| `benches/wires2x.py` | the doubled-wire-load run at ss and its margin table (`make wires2x`) |
| `benches/blocks/coil_bench.py` | the pad coils' bench: the driver's cap, boost and output-impedance decks with `tx_drv_coil` or `tx_drv_tcoil` put in, beside the driver without coils (failure note 80; no lane or signoff cell uses the coils) |
| `bandboost/datasheet.py` | the datasheet's generator (`make datasheet`): docs/datasheet.md from one signoff run and the sources |
| `tests/faults/` | the four planted slips that signoff applies to copies of the project (`[[fault]]` in signoff/bandboost.toml), each a patch whose first lines say it is a deliberate test bug |
| `flow/` | the logic's stock OpenROAD flow: `run.sh` (ORFS on asap7), `config.mk`, the SDC in ps, the scripts before and after the clock tree, the report run in the final database, `read_reports.py` (the bench's figures) and `plot_routed.py` |
| `benches/blocks/` | the block benches (decks and their scripts: drv_bench, rcal_bench, term_bench, clock_path and dcc_bench, pd_bench, ui_bench, ...) |
| `benches/logic/` | the logic bench (`tb.sv`, `logic_bench.py`) and the training-trace plot |
| `benches/model_bench.py` | the model at a corner: figures, long runs, the statistical-eye plot |
| `benches/channel.sp` | the channel subcircuit, generated by `make channel` from `bandboost/channel.py` |
| `bandboost/` | the Python package: channel model, the link model (`model.py`, `stateye.py`), PRBS, raw-file reader, eye, measurements, lane check, run folders, mismatch seeds instance by instance (`mismatch.py`) |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files from elsewhere (none yet) |
| `signoff/` | the signoff configuration, the locked limits' copy, the pending list |
| `docs/` | block page, failures, plots |

Python packages: NumPy, SciPy, scikit-rf, matplotlib and pytest, from `requirements.txt`; all are
served by the registry here. The logic bench is plain SystemVerilog driven by a Python script, so
cocotb is not used.
