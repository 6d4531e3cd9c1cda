# Sign-off and what CI costs

*The figures are from the clean-clone CI run of 50f3eb1 on 2 cores unless a line names another run.*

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
the boost code by the model's climb over the codes (from codes 6 and 7: three short boost runs at tt, two at ss and ff; the
blocks stage runs all eight for its boost rows and prints the exhaustive choice), and the corrector
stage starts its seeds' comparator offsets and its nominal delay table and detector at once, and its
seeds' pad runs as soon as the first training gives the termination code, beside its code finding.
The driver's PRBS runs at the lane's boost code and code 7 (the DC current's sag, the tails' margins,
the lowest pad and drain, vhp's peak-to-peak, the SNDR; information, no row reads them) are in no
stage: `make driver-prbs` runs them at the lane codes of a signoff run and writes docs/driver_prbs.md
(the lane stage ran them beside its lane deck up to the clean-clone CI run of 1c28063).

The four faults (`[[fault]]` in signoff/bandboost.toml, patches in tests/faults/) are slips a designer
could make. signoff plants each in a copy of the project and must see its named row, met on the clean
design, fail. All four run in every CI run, side by side, each with its share of CI's cores (-j 2
each on 8 cores) and CI's simulator slots, each rerunning only its row's bench at its row's corners:

| fault | slip | row (bench, corners rerun) | clean (spec stage of the clean-clone CI run of 50f3eb1 on 2 cores) | with the slip (faults stage of the same run; the rerun's wall and CPU) |
|---|---|---|---|---|
| dcdrv_tail_fins_mistyped | the DC driver's tail typed with 375 fins for 735 | dc_swing (blocks at ss) | 311.2 mVppd at the model's code 7 | 166.3 mVppd (166.267) at the model's code 4 (the DC tail about 3.33 mA for 6.29, from the booster's rest current and its share of the tail): caught (FAIL dc_swing, 428 s, 442 CPU-s) |
| booster_hp_cap_decade_short | the booster's high-pass capacitors typed 29 fF for 290 fF; the blocks bench's boost runs, which the model's step responses come from, simulate the booster | stat_eye_height (blocks at ss) | 128.5 mV at code 7 | -34.5 mV (-34.4561): every code's eye closed, and the model says so and takes code 7, the lowest estimated BER: caught (FAIL stat_eye_height, 449 s, 436 CPU-s) |
| term_search_count_cleared | the termination search's decision count cleared on every decision, so its time-out never fires | logic_failures (logic) | 0 | 140 failed checks (the ten cases that must end in that time-out never end); 6 of the 16 time-out cases still end in their flags, so timeout_flagged is 0, under logic_timeout's 1: caught (FAIL logic_failures, 153 s, 195 CPU-s) |
| ckw_period_mistyped | the serialiser clock's period typed 740 ps for 640 in the flow's SDC | flow_serial_clock (flow) | 0.64 ns | 0.74 ns (and the word clock 1.48 ns), routed with no violation: caught (FAIL flow_serial_clock, 435 s, 634 CPU-s) |

Each fault moved its row as in the clean-clone CI run of 1c28063 (166.268 mVppd, -34.31 mV, 140, 0.74
ns); the two circuit faults' figures moved with the boost runs' 3 ps step (failure note 172). No
pending row is named in this run (signoff/pending lists no row not yet met), so no rerun printed a
line for one; the faults stage counts each fault by its named row and passed 4 of 4 in 888 s.

## What CI costs

`.ci/run` ends with the cost table of its run (bandboost/cost.py): every bench run's own wall and
CPU seconds, from the cost line its log ends with (user and system CPU of the bench and of every child
it reaped: ngspice, Icarus, OpenROAD, workers). That of the clean-clone CI run of 50f3eb1 on 2 cores
(a fresh clone beside a copy of shared/, an empty HOME, CI=true, the whole run under `taskset -c 0,1`,
nothing else running on the machine, 2026-12-21), as `.ci/run` printed it:

```
stage                              bench      corner      wall_s      cpu_s
---------------------------------------------------------------------------
spec                               blocks     tt           345.4      527.3
spec                               blocks     ss           495.9      502.4
spec                               blocks     ff           928.4      522.7
spec                               corrector  tt           679.0      905.3
spec                               corrector  ss           743.8      860.5
spec                               corrector  ff           831.8      821.5
spec                               lane       tt           509.5      534.5
spec                               lane       ss           499.3      474.2
spec                               lane       ff           563.5      558.7
spec                               logic      tt           222.7      153.3
spec                               flow       tt           457.0      701.6
fault dcdrv_tail_fins_mistyped     blocks     ss           428.2      442.3
fault booster_hp_cap_decade_short  blocks     ss           448.9      435.9
fault term_search_count_cleared    logic      tt           152.9      194.9
fault ckw_period_mistyped          flow       tt           434.8      634.4
---------------------------------------------------------------------------
spec stage, sum                                           6276.3     6562.0
faults stage, sum                                         1464.8     1707.5
total                                                     7741.1     8269.6
The walls are each process's own and overlap in time; their sum is not the run's wall.
signoff's wall of each stage (report.json): spec 3329 s (55.5 min), faults 888 s (14.8 min)
total CPU over 2 cores: 4135 s (68.9 min): what a 2-core machine would take, CPU-bound
CI wall from .ci/run's start: 4332 s (72.2 min)
```

- Totals: the spec stage 6,562 CPU-s, the faults stage 1,708, **8,270 CPU-s in all (2.30
  CPU-hours)**; signoff's own wall: the spec stage 55.5 minutes, the faults stage 14.8; the tests 1.8
  minutes (107 s); **the whole CI 72.2 minutes on 2 cores**, within the 110 minutes set for a 2-core
  machine and CI's 120, and under 12,000 CPU-s. The total over 2 cores, 68.9 minutes, is what the wall
  comes to with both cores busy; the 3.3 minutes more are the tests and the stages' tails.
- Each bench's share (`make ci-cost RUN=<run folder>`): the corrector stage 31.3 % (2,587 CPU-s), the
  lane stage 19.0 % (1,567), the blocks stage 18.8 % (1,552), the flow 8.5 % (702), the logic bench
  1.9 % (153); the faults 20.6 %: the two circuit faults' blocks reruns at ss 5.3 % each, the flow's
  7.7 %, the logic bench's 2.4 %.
- Where it goes inside a bench run (the same printout, from each ngspice log's `* cpu_s:` line): the
  blocks stage's eight full boost runs are 66 to 71 % of it (349 to 355 CPU-s a corner); the corrector
  stage's five pad runs, ten judged decks and its 11 ns nominal delay table (71 to 81 CPU-s) make most
  of it, and at tt seed 1's pad run takes the transient fallback to its operating point (172 CPU-s;
  failure note 171); the lane stage's lane deck is 62 to 67 % of it (316 to 354 CPU-s).
- The same commit's clean-clone CI run on 8 cores, just before: SIGNOFF PASS, every figure equal,
  24.8 minutes and 8,361 CPU-s (the spec stage 15.5 minutes, the faults stage 7.2), within the
  specification's aim of 30 minutes and 3 CPU-hours and the 45 minutes and 15,299 CPU-s of the run
  before last.
- **The machine's speed moved as much as the work.** The clean-clone CI run of 1c28063 took 47.0
  minutes and 18,686 CPU-s on 8 cores. What CI simulates fell since (failure notes 168 to 173): the
  corrector stage's decks by 30 to 35 % of their time points, each full boost run by 35 %, two short
  boost runs and four PRBS runs less a corner. But the flow and the logic bench, whose work did not
  change, took 0.59 and 0.47 of their CPU-s of that run: at its speed this run would be some 14,000
  to 17,600 CPU-s, over 12,000 (failure note 174; signoff/pending, ci_aim). The same simulations vary by
  about 20 % and more in CPU-s from run to run, and by 2 times from hour to hour (failure notes 99 and
  160): the CI runs of 4a67106 took 11,053 and 13,170 CPU-s, that of 0c97499 6,156, of 1004c72 15,299,
  of 1c28063 18,686.
- The simulator slots and every pool that forks workers or starts Icarus or OpenROAD are sized by
  the CPUs of the process's affinity (bandboost.slots.cpus), not the machine's, so a CI run under
  `taskset -c 0,1` runs at most two simulators at once; signoff gives its benches no affinity of
  their own, so they all share those slots.
- The first clean-clone CI run of this design, of 36eb93e, failed (SIGNOFF FAIL): the blocks stage
  stopped on a probe of a device that had become an array (note 150); the second, of edb985b, failed
  its faults stage: a fault's rerun stopped in drv_zout on cmp's operating point (note 151). Both were
  fixed in 0c97499.
