# Sign-off and what CI costs

*The figures are from the clean-clone CI run of 1c28063 unless a line names another run.*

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
replica's table), and judges the output impedance at every code the logic finds on them. The corrector and lane stages choose
the boost code by the model's climb over the codes (three short boost runs at each corner; the
blocks stage runs all eight for its boost rows and prints the exhaustive choice), and the corrector
stage starts its seeds' comparator offsets and its nominal delay table and detector at once, and its
seeds' pad runs as soon as the first training gives the termination code, beside its code finding.
The driver's PRBS runs at the lane's boost code and code 7 (the DC current's sag, the tails' margins,
the lowest pad and drain, vhp's peak-to-peak, the SNDR; information, no row reads them) are in no
stage: `make driver-prbs` runs them at the lane codes of a signoff run and writes docs/driver_prbs.md
(the lane stage ran them beside its lane deck up to the clean-clone CI run of 1c28063).

The four faults (`[[fault]]` in signoff/bandboost.toml, patches in tests/faults/) are slips a designer
could make. signoff plants each in a copy of the project and must see its named row, met on the clean
design, fail. All four run in every CI run, side by side with 2 of the 8 cores each, each rerunning
only its row's bench at its row's corners:

| fault | slip | row (bench, corners rerun) | clean (spec stage of the clean-clone CI run of 1c28063) | with the slip (faults stage of the clean-clone CI run of 1c28063; the rerun's wall and CPU) |
|---|---|---|---|---|
| dcdrv_tail_fins_mistyped | the DC driver's tail typed with 375 fins for 735 | dc_swing (blocks at ss) | 311.2 mVppd at the model's code 7 | 166.3 mVppd (166.268) at the model's code 4 (the DC tail about 3.33 mA for 6.29, from the booster's rest current and its share of the tail): caught (FAIL dc_swing, 470 s, 1,357 CPU-s) |
| booster_hp_cap_decade_short | the booster's high-pass capacitors typed 29 fF for 290 fF; the blocks bench's boost runs, which the model's step responses come from, simulate the booster | stat_eye_height (blocks at ss) | 129.1 mV at code 7 | -34.3 mV (-34.3052): every code's eye closed, and the model says so and takes code 7, the lowest estimated BER (0.00204; boost at code 7 0.93 dB, from 7.21): caught (FAIL stat_eye_height, 505 s, 1,289 CPU-s) |
| term_search_count_cleared | the termination search's decision count cleared on every decision, so its time-out never fires | logic_failures (logic) | 0 | 140 failed checks (the ten cases that must end in that time-out never end); 6 of the 16 time-out cases still end in their flags, so timeout_flagged is 0, under logic_timeout's 1: caught (FAIL logic_failures, 490 s, 424 CPU-s) |
| ckw_period_mistyped | the serialiser clock's period typed 740 ps for 640 in the flow's SDC | flow_serial_clock (flow) | 0.64 ns | 0.74 ns (and the word clock 1.48 ns), routed with no violation: caught (FAIL flow_serial_clock, 701 s, 1,010 CPU-s) |

No pending row is named in this run (signoff/pending lists no row not yet met), so no rerun printed a
line for one; the faults stage counts each fault by its named row and passed 4 of 4 in 704 s.

## What CI costs

`.ci/run` ends with the cost table of its run (bandboost/cost.py): every bench run's own wall and
CPU seconds, from the cost line its log ends with (user and system CPU of the bench and of every child
it reaped: ngspice, Icarus, OpenROAD, workers). That of the clean-clone CI run of 1c28063 (a fresh
clone beside a copy of shared/, an empty HOME, CI=true, 8 cores, CI alone on the machine,
2026-12-21), as `.ci/run` printed it:

```
stage                              bench      corner      wall_s      cpu_s
---------------------------------------------------------------------------
spec                               blocks     tt          1031.9     1013.5
spec                               blocks     ss           686.5      885.1
spec                               blocks     ff           949.5     1038.0
spec                               corrector  tt          1240.7     2096.8
spec                               corrector  ss          1517.4     2145.4
spec                               corrector  ff          1215.7     2360.7
spec                               lane       tt          1149.8     1157.7
spec                               lane       ss          1962.6     1172.8
spec                               lane       ff          1762.1     1214.7
spec                               logic      tt           634.4      324.3
spec                               flow       tt           862.7     1197.3
fault dcdrv_tail_fins_mistyped     blocks     ss           470.3     1356.7
fault booster_hp_cap_decade_short  blocks     ss           505.1     1289.1
fault term_search_count_cleared    logic      tt           489.7      423.5
fault ckw_period_mistyped          flow       tt           701.0     1010.0
---------------------------------------------------------------------------
spec stage, sum                                          13013.3    14606.3
faults stage, sum                                         2166.1     4079.3
total                                                    15179.4    18685.6
The walls are each process's own and overlap in time; their sum is not the run's wall.
signoff's wall of each stage (report.json): spec 1965 s (32.8 min), faults 704 s (11.7 min)
total CPU over 2 cores: 9343 s (155.7 min): what a 2-core machine would take, CPU-bound
CI wall from .ci/run's start: 2822 s (47.0 min)
```

- Totals: the spec stage 14,606 CPU-s, the faults stage 4,079 CPU-s, **18,686 CPU-s in all (5.19
  CPU-hours)**. signoff's own wall: the spec stage 1,965 s (32.8 minutes), the faults stage 704 s
  (11.7 minutes); the tests took 2.4 minutes (142 s); **the whole CI 2,822 s (47.0 minutes)**.
- **The CI misses its aim on wall and on CPU.** 47.0 minutes is over the 42.8 minutes of the CI run of 1004c72 and over the
  specification's aim of 30 minutes (and 5.19 CPU-hours over its 3); the 18,686 CPU-s are over the
  15,299 CPU-s of the clean-clone CI run of 1004c72, the run before, 22 % more (signoff/pending,
  ci_aim). Of the runs on this machine only that of 0c97499 met the aim (18.0 minutes, 6,156 CPU-s).
- A 2-core machine would take about the total CPU over 2: 9,343 s (155.7 minutes), **over CI's 120**
  (127.5 minutes in the run of 1004c72).
- Where it goes: the corrector stage is 45 % of the spec stage (6,603 of 14,606 CPU-s): at ss its ten
  pad runs took 680 CPU-s and its ten judged decks 999 (its record, spec/corrector/ss/ui/ui_figures.json,
  gives each job's CPU; at tt 822 and 804, at ff 900 and 760), beside its code finding. The lane
  stage is 24 % (3,545 CPU-s), the blocks stage 20 % (2,937 CPU-s), the flow 1,197 and the logic
  bench 324 CPU-s.
- The corrector stage took 2,097 / 2,145 / 2,361 CPU-s at tt / ss / ff here, against 1,688 / 1,712 /
  1,594 CPU-s when the three corners of the same commit's corrector stage ran side by side alone
  (scratch runs on 5663f61, the same circuits and benches as 1c28063, 2026-12-21): the same work took
  about 30 % more CPU-s (6,603 against 4,994, +32 %; +24 / +25 / +48 % by corner) with all of CI's
  benches sharing the 8 cores. That is the measured comparison; no cause of it was proven by a run.
- The same simulations vary by about 20 % and more in CPU-s from run to run on this machine (failure
  note 99): the CI run of 4a67106 took 11,053 CPU-s and 36.0 minutes, a second one of the same sources
  13,170 CPU-s and 43.4 minutes, that of 0c97499 6,156 CPU-s and 18.0 minutes, that of 1004c72 15,299
  CPU-s and 42.8 minutes (failure note 160), against 18,686 here.
- `make ci-cost RUN=<run folder>` prints this table again with each bench run's share, the sums by
  bench and stage, and, for runs whose ngspice logs end in the run's own CPU (`* cpu_s:`, written by
  bandboost.spice.run from os.wait4), each bench run's sub-folders largest first. The run of 1c28063
  predates those lines, so its printout (make ci-cost on that run's kept folder, 2026-12-21) stops at
  the shares: the corrector stage 35.3 % of the total, the lane stage 19.0 %, the blocks stage 15.7 %,
  the two circuit faults' blocks reruns 7.3 and 6.9 %.
- The simulator slots and every pool that forks workers or starts Icarus or OpenROAD are sized by
  the CPUs of the process's affinity (bandboost.slots.cpus), not the machine's, so a CI run under
  `taskset -c 0,1` runs at most two simulators at once; signoff gives its benches no affinity of
  their own, so they all share those slots.
- The first clean-clone CI run of this design, of 36eb93e, failed (SIGNOFF FAIL): the blocks stage
  stopped on a probe of a device that had become an array (note 150); the second, of edb985b, failed
  its faults stage: a fault's rerun stopped in drv_zout on cmp's operating point (note 151). Both were
  fixed in 0c97499.
