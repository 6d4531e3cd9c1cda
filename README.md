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
                                                                          | the drains on ctap_p / ctap_n, the T-coils' centre taps
 bias (bench reference current, idle) --> tails     tcoil x2: pad_p / pad_n (pad_esd x2, 200 fF) at one end,
                                                    term x2 (c0..c4, 50 ohm) at the other
 rcal (rcal_rep + cmp) <-- bench reference resistor at rref, c0..c4     +--> phase_det (pd_sense + cmp) <-- pe_strobe
                                                                        |      pe (to the logic's trim search)
                                   channel (project model: 100 ohm stripline, 14 dB at 12.5 GHz, 90 ohm connector)
                                                                          |
                                                   bench receiver: 50 ohm a side to vdd, 200 fF a side
 MODEL (bandboost/model.py, stateye.py): the driver's step responses (after a run, after an edge) and pad impedance at each corner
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

## Results

From the clean-clone CI run of 7995a1b on 2 cores (`.ci/run` from a fresh clone beside a copy of
shared/, an empty HOME, CI=true, the whole run under `taskset -c 0,1`, nothing else running on the
machine, 2026-12-22; `signoff run signoff/bandboost.toml` inside it): **SIGNOFF PASS**, the spec stage
36 of 36 rows (the specification's 27 and the half-rate mode's 9) and the faults stage 5 of 5 faults
caught; 1,475 tests passed and the one listed miss failed as expected. The clean-clone CI run of
8c3657f on 8 cores, just before it (the same circuits, benches and rows; 7995a1b adds the docs of
that run, the configuration's comments and the doubled-wire table's mode rows), printed every row's
values equal to the last digit (SIGNOFF PASS, 28.4 minutes, 9,167 CPU-s). The clean-clone CI run of 198c66d on 8 cores, after it (two mends outside the benches' figures: a
word in drv_bench's prose, and mode_model reading a log's code by driver_prbs's check), did the same
(SIGNOFF PASS, 28.0 minutes, 8,885 CPU-s). The clean-clone CI run of 0f61e15 on 8 cores (the limits file
copied from the lock, which now holds the half-rate mode's rows, and the far end's condition under the
table below) did the same: SIGNOFF PASS, 36 of 36 rows, 5 of 5 faults, 1,475 tests passed, 30.6 minutes
and 10,311 CPU-s; docs/datasheet.md is made from that run, and every figure in it equals the sheet of
7995a1b's run. Transistors are schematic
ngspice on the ASAP7 models (no layout); the model is bandboost.model on the driver's transistor step
responses. A row whose limit names a corner is judged there alone; the other corners' values are
printed as information. CI took 79.1 minutes and 9,032 CPU-s on its 2 cores (the table below), within
CI's 120 minutes, the 110-minute bound set for a 2-core machine and the 12,000 CPU-s bound: the clean-clone
CI run of 50f3eb1 on 2 cores, before the mode, took 72.2 minutes and 8,270 CPU-s: 762 CPU-s more
now, within the 1,000 allowed for the mode's lane, bench by bench below. The long notes on every row, the margins and the other runs are in
[docs/results.md](docs/results.md).

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| codes (termination, boost), found in the run |  | 15, 6 | 25, 7 | 7, 7 | logic on model |  |
| PRBS7 errors at the far end, bits compared | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | transistors | met |
| far-end eye height (mV, at the 0 V threshold) | at least 35 at ss | 172.5 | 161.7 | 146.3 | transistors | met |
| far-end eye width (UI, at the 0 V threshold) | at least 0.40 at ss | 0.920 | 0.872 | 0.834 | transistors | met |
| energy per bit, every supply (pJ/bit) | at most 2.0 at tt | 0.943 | 0.855 | 1.179 | transistors | met |
| model against transistors, eye height (%) | at most 20 | 0.55 | 2.18 | 6.32 | both | met |
| DC swing into 100 ohm at the pad (mVppd) | at least 300 at ss | 320.6 | 311.4 | 325.2 | transistors | met |
| output impedance of each side (ohm), least and most of 24 values | 47 to 53 | 49.30, 51.87 | 48.96, 51.31 | 49.20, 51.29 | transistors | met |
| differential return loss, 0.1 to 6.25 GHz (dB) | at least 10 | 16.85 | 16.70 | 17.16 | transistors | met |
| boost at 12.5 GHz over 781 MHz, code 0 (dB) | at most 0 | -0.89 | -1.53 | -0.65 | transistors | met |
| boost at code 7 (dB) | at least 6 | 8.38 | 7.20 | 7.19 | transistors | met |
| largest boost step (dB) | at most 2 | 1.60 | 1.64 | 1.41 | transistors | met |
| smallest boost step (dB) | at least 0 | 1.08 | 0.90 | 0.87 | transistors | met |
| UI spread after correction (ps), worst of 5 mismatch seeds x +-4 ps | at most 3 | 1.16 | 1.32 | 1.20 | transistors | met |
| the same decks: worst pulse-width distortion of a UI (ps), worst pads' offset (mV) |  | 0.32, 1.31 | 0.47, 1.42 | 0.29, 1.85 | transistors |  |
| vhp's peak-to-peak over the driver's PRBS7 run at code 7 (mV; aim at most 10; outside CI: `make driver-prbs` at 1c28063's lane codes, docs/driver_prbs.md) |  | 5.11 | 4.17 | 6.29 | transistors |  |
| statistical-eye height at an estimated 1e-12 (mV) | at least 35 at ss | 140.9 | 128.9 | 93.2 | model | met |
| logic bench: failures, cases, time-out cases ending in their flags, unknown bits after reset | 0, >= 6, >= 1, 0 | 0, 59, 1 (19 of 19), 0 | | | Icarus on models | met |
| the logic's stock flow: violations, worst setup and hold slack (ns), word and serial periods (ns), derate (%) | 0, >= 0, >= 0, <= 1.28, <= 0.64, >= 5 | 0, +0.068, +0.019, 1.28, 0.64, 5 | | | standard cells, routed | met |
| return loss at 12.5 GHz (dB), stretch | at least 8 | 9.74 | 9.28 | 11.04 | transistors | met |
| statistical-eye width at an estimated 1e-12 (UI), stretch | at least 0.25 at ss | 0.694 | 0.640 | 0.533 | model | met |

The driver's rows (DC swing, output impedance, return loss, boost) are measured with the pads into
50 ohm a side to vdd, a DC-coupled receiver; into a floating 100 ohm across the pads, as an AC-coupled
receiver loads them, the low pad's output impedance at ss and ff and the boost at code 7 fail their rows.

### The 12.5 Gb/s half-rate mode

CTRL.half = 1 puts the lane at 12.5 Gb/s on the same 6.25 GHz clocks: the logic sends each bit in two
adjacent UIs, so only the rises of ck0 and ck180 make data edges (a half-rate transmitter; the
quadrature error of ck90 and ck270 drops out). The chip team's word interface keeps its clock: a 32-bit
word every 1.28 ns of which `data_i[15:0]` are the mode's 16 bits, bit 0 first (the word clock, the
32:16 stage and the flow's constraints stay as they are); PRBS7, PRBS31 and the loopback pattern run at
12.5 Gb/s. A change of the bit starts a training in the new mode: the termination search, then the
1100 / 0011 visit alone (trim180 against trim0; trim90 and trim270 stay at mid-code 16), then the
model's boost code for the mode. In the mode the pin `half` halves the pre-driver's stages 2 and 3 and
doubles their loads (the same swing at half their power). The mode's rows are locked in the limits
file beside the specification's (signoff/bandboost.limits.toml, the mode_* rows; in the CI runs below
they stood in signoff/bandboost.toml, the same rows and limits), at the specification's limits where
the same figure applies; all met in the same CI runs:

| the mode's row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| codes (termination, boost, trims 0/90/180/270), the logic's training in the mode |  | 15, 6, 16/16/16/16 | boost 6 | | logic on model |  |
| PRBS7 errors at the far end, bits compared (12.5 Gb/s) | 0 in at least 254 at tt | 0 in 254 | | | transistors | met |
| far-end eye height (mV) | at least 35 at tt | 248.6 | | | transistors | met |
| far-end eye width (UI of 80 ps) | at least 0.40 at tt | 0.956 | | | transistors | met |
| energy per bit, every supply (pJ/bit; aim 1.2) | at most 2.0 at tt | 1.332 | | | transistors | met (aim missed) |
| model against transistors, eye height (%) | at most 20 at tt | 0.06 | | | both | met |
| statistical-eye height at an estimated 1e-12 (mV), same jitter and noise as at 25 Gb/s | at least 35 at ss | 225.7 | 219.0 | | model | met |
| UI spread of the mode's two UIs (ps), worst of 5 seeds x +-4 ps | at most 3 | 1.52 | 0.93 | 0.63 | transistors | met |
| logic bench: failures among the mode's 13 cases | 0 | 0 | | | Icarus on models | met |

The mode's lane runs at tt alone (its eye at ss and ff is the model's): the lane stage at tt runs it
beside the 25 Gb/s deck, and at tt and ss the model's climb in the mode on short boost runs with the
pin high. The mode's UI widths come from the 25 Gb/s seeds' judged decks (ck0's edge as a rise, ck180's
as a fall, at the trims of the logic's training in the mode on each seed's model), with no deck of their
own: each edge there follows a 40 ps bit rather than an 80 ps one (docs/results.md). The mode's full
model at every corner and code, outside CI (`make mode-model`, docs/half_rate_model.md, on eb30fc4's
CI codes, 2026-12-22): the mode's code 6 / 6 / 5, 225.7 / 219.0 / 200.2 mV, 0.821 / 0.816 / 0.783 UI
at tt / ss / ff, and 1,048,488 PRBS31 bits with no error through the model at each corner (an
estimate, with 0.4 ps rms random jitter, the corner's deterministic jitter and 0.5 mV rms noise).
The energy of 1.332 pJ/bit misses the mode's aim of 1.2 (signoff/pending, mode_energy_aim).

![far-end eye in the half-rate mode at tt](docs/eye_half_tt.png)

What the clean-clone CI run of 7995a1b on 2 cores cost, each bench run's CPU-s and share of the
run's total (`make ci-cost RUN=<its run folder>`; the walls overlap, two benches at a time), and what
changed against that of 50f3eb1 on 2 cores:

| stage | bench | tt | ss | ff | share | against 50f3eb1's run |
|---|---|---|---|---|---|---|
| spec | blocks | 466 | 425 | 505 | 15.5 % | -156 in all (nothing of the mode runs here) |
| spec | corrector | 874 | 843 | 1,043 | 30.6 % | +172: ff +221 from the pin's devices moving the operating point's transient fallback (failure note 182); the mode's trainings about 2 a corner |
| spec | lane | 1,007 | 503 | 477 | 22.0 % | tt +472 (the mode's own 540: its deck 447, its three short boost runs 92), ss +29 (with the mode's climb, 86), ff -82 |
| spec | logic (once) | 152 | | | 1.7 % | -1 (13 more cases, 5) |
| spec | flow (once) | 665 | | | 7.4 % | -37 |
| fault dcdrv_tail_fins_mistyped | blocks | | 444 | | 4.9 % | +2 |
| fault booster_hp_cap_decade_short | blocks | | 439 | | 4.9 % | +3 |
| fault term_search_count_cleared | logic | 245 | | | 2.7 % | +50 |
| fault ckw_period_mistyped | flow | 790 | | | 8.7 % | +156 (the same work) |
| fault prbs_half_step_late | logic | 153 | | | 1.7 % | the fifth fault |

The spec stage 6,960 CPU-s in 58.5 minutes, the faults stage 2,071 in 17.8, the tests 2.7 minutes:
9,032 CPU-s in all, 75.3 minutes over 2 cores if CPU-bound, 79.1 minutes of CI wall. The run-to-run
spread of the same work is some 20 % (the flow's fault rerun +156, the blocks stage -156).

The faults, each planted in a copy by its patch and rerun on its row's bench: the DC tail typed 375
fins for 735 (dc_swing 166.3 mVppd at ss), the termination search's count cleared (logic_failures
151), the booster's high-pass capacitors typed 29 fF for 290 fF (stat_eye_height -34.4 mV at ss), the
serial clock's period typed 740 ps for 640 in the flow's SDC (flow_serial_clock 0.74 ns), and in the
half-rate mode each PRBS register's state taken one step late, one bit dropped at every word boundary
(mode_logic_failures 2): all five caught.

The far-end eyes at tt and ss at 25 Gb/s (transistors, 254 PRBS7 bits each; drawn from the lane stages
of the clean-clone CI run of 8c3657f on 8 cores, whose lane figures this run repeats to the last digit):

![far-end eye at tt](docs/eye_tt.png) ![far-end eye at ss](docs/eye_ss.png)

What is not yet met or built, each item with its reason, is in [signoff/pending](signoff/pending).

## Set-up

On a machine with ngspice 45, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
the `signoff` command:

    make lane CORNER=tt    # installs the Python packages, then at tt: the codes (the logic's termination
                           # search, the model's boost choice, the corrector's trims) and the whole
                           # transistor lane on them: errors, bits, eye height and width, energy per bit,
                           # and the model's eye against the lane's (in OUT/lane)
    make test              # installs the Python packages, then runs the tests (pytest)

`make` alone lists every target; [docs/commands.md](docs/commands.md) explains each (the blocks and
corrector stages, the logic bench, the model, the doubled wire loads, the flow, the datasheet, the
model on a chip team's channel) and what they cost.

## Sign-off

The project needs the `signoff` command (installed on this machine; `signoff help`). It judges the
benches against the specification's locked limits (`signoff/bandboost.limits.toml`, included by
`signoff/bandboost.toml`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, and it is not a sign-off. How CI runs it, the
benches and faults, and what CI costs: [docs/signoff.md](docs/signoff.md).

## More

- [docs/results.md](docs/results.md): the whole table of results with its notes, the margins that
  are thin, the margins under mismatch, headroom, sag and rest, the doubled wire loads, the T-coil,
  the model and the driver's memory, the model on a chip team's channel, what the logic bench
  catches, the datasheet's notes and the open items.
- [docs/commands.md](docs/commands.md): every command and its run times.
- [docs/signoff.md](docs/signoff.md): sign-off, CI, the faults and the cost table.
- [docs/datasheet.md](docs/datasheet.md): the datasheet, generated from a signoff run.
- [docs/driver_prbs.md](docs/driver_prbs.md): the driver's PRBS runs at a signoff run's lane codes
  (the DC current's sag, the tails' margins, vhp, the SNDR; `make driver-prbs`, outside CI).
- [docs/blocks.md](docs/blocks.md): the blocks, their ports and conventions;
  [docs/failures.md](docs/failures.md): the design failures met, with cause and fix.
- [docs/layout.md](docs/layout.md): what each folder holds, and the Python packages.
