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

From the clean-clone CI run of 50f3eb1 on 2 cores (`.ci/run` from a fresh clone beside a copy of
shared/, an empty HOME, CI=true, the whole run under `taskset -c 0,1`, nothing else running on the
machine, 2026-12-21; `signoff run signoff/bandboost.toml` inside it): **SIGNOFF PASS**, the spec stage
27 of 27 rows and the faults stage 4 of 4 faults caught; 1,307 tests passed and the one listed miss
failed as expected. The same commit's clean-clone CI run on 8 cores gave every figure below to the
last digit (SIGNOFF PASS, 24.8 minutes, 8,361 CPU-s). Transistors are schematic ngspice on the ASAP7
models (no layout); the model is bandboost.model on the driver's transistor step responses. A row
whose limit names a corner is judged there alone; the other corners' values are printed as
information. CI took 72.2 minutes and 8,270 CPU-s on its 2 cores (the table below), within CI's 120
minutes, the 110-minute bound set for a 2-core machine and the 12,000 CPU-s bound; on 8 cores 24.8
minutes. This machine ran about twice as fast in these two runs as in the CI run of 1c28063 (the flow
and the logic bench, whose work did not change, took 0.59 and 0.47 of their CPU-s in it): at that
run's speed the same work would be some 14,000 to 17,600 CPU-s (8,270 over 0.59 and over 0.47;
signoff/pending, ci_aim; failure note 174). The long notes on every row, the margins and the other
runs are in [docs/results.md](docs/results.md).

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| codes (termination, boost), found in the run |  | 15, 6 | 25, 7 | 7, 7 | logic on model |  |
| PRBS7 errors at the far end, bits compared | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | transistors | met |
| far-end eye height (mV, at the 0 V threshold) | at least 35 at ss | 172.2 | 161.4 | 147.4 | transistors | met |
| far-end eye width (UI, at the 0 V threshold) | at least 0.40 at ss | 0.920 | 0.873 | 0.835 | transistors | met |
| energy per bit, every supply (pJ/bit) | at most 2.0 at tt | 0.943 | 0.856 | 1.179 | transistors | met |
| model against transistors, eye height (%) | at most 20 | 0.40 | 2.18 | 7.11 | both | met |
| DC swing into 100 ohm at the pad (mVppd) | at least 300 at ss | 320.6 | 311.2 | 325.2 | transistors | met |
| output impedance of each side (ohm), least and most of 24 values | 47 to 53 | 49.31, 51.87 | 48.95, 51.31 | 49.20, 51.29 | transistors | met |
| differential return loss, 0.1 to 6.25 GHz (dB) | at least 10 | 16.85 | 16.70 | 17.17 | transistors | met |
| boost at 12.5 GHz over 781 MHz, code 0 (dB) | at most 0 | -0.90 | -1.54 | -0.65 | transistors | met |
| boost at code 7 (dB) | at least 6 | 8.37 | 7.17 | 7.20 | transistors | met |
| largest boost step (dB) | at most 2 | 1.60 | 1.64 | 1.42 | transistors | met |
| smallest boost step (dB) | at least 0 | 1.08 | 0.90 | 0.88 | transistors | met |
| UI spread after correction (ps), worst of 5 mismatch seeds x +-4 ps | at most 3 | 1.16 | 1.32 | 0.87 | transistors | met |
| the same decks: worst pulse-width distortion of a UI (ps), worst pads' offset (mV) |  | 0.32, 1.31 | 0.47, 1.41 | 0.29, 1.78 | transistors |  |
| vhp's peak-to-peak over the driver's PRBS7 run at code 7 (mV; aim at most 10; outside CI since: `make driver-prbs`, docs/driver_prbs.md) |  | 5.11 | 4.17 | 6.29 | transistors |  |
| statistical-eye height at an estimated 1e-12 (mV) | at least 35 at ss | 140.4 | 128.5 | 94.1 | model | met |
| logic bench: failures, cases, time-out cases ending in their flags, unknown bits after reset | 0, >= 6, >= 1, 0 | 0, 46, 1 (16 of 16), 0 | | | Icarus on models | met |
| the logic's stock flow: violations, worst setup and hold slack (ns), word and serial periods (ns), derate (%) | 0, >= 0, >= 0, <= 1.28, <= 0.64, >= 5 | 0, +0.066, +0.018, 1.28, 0.64, 5 | | | standard cells, routed | met |
| return loss at 12.5 GHz (dB), stretch | at least 8 | 9.74 | 9.28 | 11.04 | transistors | met |
| statistical-eye width at an estimated 1e-12 (UI), stretch | at least 0.25 at ss | 0.693 | 0.640 | 0.536 | model | met |

What the clean-clone CI run of 50f3eb1 on 2 cores cost, each bench run's CPU-s and share of the
run's total (`make ci-cost RUN=<its run folder>`; the walls overlap, two benches at a time):

| stage | bench | tt | ss | ff | share |
|---|---|---|---|---|---|
| spec | blocks | 527 | 502 | 523 | 18.8 % |
| spec | corrector | 905 | 861 | 822 | 31.3 % |
| spec | lane | 535 | 474 | 559 | 19.0 % |
| spec | logic (once) | 153 | | | 1.9 % |
| spec | flow (once) | 702 | | | 8.5 % |
| fault dcdrv_tail_fins_mistyped | blocks | | 442 | | 5.3 % |
| fault booster_hp_cap_decade_short | blocks | | 436 | | 5.3 % |
| fault term_search_count_cleared | logic | 195 | | | 2.4 % |
| fault ckw_period_mistyped | flow | 634 | | | 7.7 % |

The spec stage 6,562 CPU-s in 55.5 minutes, the faults stage 1,708 in 14.8, the tests 1.8 minutes:
8,270 CPU-s in all, 68.9 minutes over 2 cores if CPU-bound, 72.2 minutes of CI wall.

The faults, each planted in a copy by its patch and rerun on its row's bench: the DC tail typed 375
fins for 735 (dc_swing 166.3 mVppd at ss), the termination search's count cleared (logic_failures
140), the booster's high-pass capacitors typed 29 fF for 290 fF (stat_eye_height -34.5 mV at ss), the
serial clock's period typed 740 ps for 640 in the flow's SDC (flow_serial_clock 0.74 ns): all four
caught.

The far-end eyes at tt and ss (transistors, 254 PRBS7 bits each; drawn from the lane stages of the
clean-clone CI run of 1c28063, whose lane figures this run repeats to the last digit):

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
