# Sign-off and what CI costs

*The figures are from the clean-clone CI run of 7995a1b on 2 cores unless a line names another run.*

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
The 12.5 Gb/s half-rate mode's rows are locked in the limits file (its mode_* rows, after the
specification's): the lane stage at tt runs the mode's whole transistor lane beside the 25 Gb/s deck,
the lane stage at tt and ss the model's climb in the mode on short boost runs with the pin half high,
the corrector stage the mode's UI widths from its judged decks (no deck of their own) and the logic
bench its 13 cases in the mode; the mode's full model at every code and corner is outside CI (`make
mode-model`, docs/half_rate_model.md).

The five faults (`[[fault]]` in signoff/bandboost.toml, patches in tests/faults/) are slips a designer
could make. signoff plants each in a copy of the project and must see its named row, met on the clean
design, fail. All five run in every CI run, side by side, each with its share of CI's cores (-j 2
each on 8 cores) and CI's simulator slots, each rerunning only its row's bench at its row's corners:

| fault | slip | row (bench, corners rerun) | clean (spec stage of the clean-clone CI run of 7995a1b on 2 cores) | with the slip (faults stage of the same run; the rerun's wall and CPU) |
|---|---|---|---|---|
| dcdrv_tail_fins_mistyped | the DC driver's tail typed with 375 fins for 735 | dc_swing (blocks at ss) | 311.35 mVppd at the model's code 7 | 166.3 mVppd (166.299) at the model's code 4: caught (FAIL dc_swing, 524 s, 444 CPU-s) |
| booster_hp_cap_decade_short | the booster's high-pass capacitors typed 29 fF for 290 fF; the blocks bench's boost runs, which the model's step responses come from, simulate the booster | stat_eye_height (blocks at ss) | 128.9 mV at code 7 | -34.4 mV (-34.3628): every code's eye closed, and the model says so and takes code 7, the lowest estimated BER: caught (FAIL stat_eye_height, 423 s, 439 CPU-s) |
| term_search_count_cleared | the termination search's decision count cleared on every decision, so its time-out never fires | logic_failures (logic) | 0 | 151 failed checks (the eleven cases that must end in that time-out never end, one of them in the half-rate mode); 8 of the 19 time-out cases still end in their flags, so timeout_flagged is 0, under logic_timeout's 1: caught (FAIL logic_failures, 157 s, 245 CPU-s) |
| ckw_period_mistyped | the serialiser clock's period typed 740 ps for 640 in the flow's SDC | flow_serial_clock (flow) | 0.64 ns | 0.74 ns (and the word clock 1.48 ns), routed with no violation: caught (FAIL flow_serial_clock, 542 s, 790 CPU-s) |
| prbs_half_step_late | in the half-rate mode each PRBS register's state after a word taken one step late (after its 17th step of 16): one bit of PRBS7 and of PRBS31 dropped at every word boundary | mode_logic_failures (logic) | 0 | 2 failed checks (the mode's prbs7_half and prbs31_half stream checks; failures 2): caught (FAIL mode_logic_failures, 119 s, 153 CPU-s) |

Each fault moved its row as in the clean-clone CI run of 8c3657f on 8 cores, to the last digit; against
that of 50f3eb1 (166.267 mVppd, -34.46 mV, 140, 0.74 ns) the two circuit faults' figures moved with the
pre-driver's new switches and split tails at ss (circuits/predrv.sp's header: the switches' on
resistance there lifts stage 3's load by 0.68 %), and the termination search's count with the mode's
cases. No pending row
is named in this run (signoff/pending lists no row not yet met), so no rerun printed a line for one;
the faults stage counts each fault by its named row and passed 5 of 5 in 1,070 s.

## What CI costs

`.ci/run` ends with the cost table of its run (bandboost/cost.py): every bench run's own wall and
CPU seconds, from the cost line its log ends with (user and system CPU of the bench and of every child
it reaped: ngspice, Icarus, OpenROAD, workers). That of the clean-clone CI run of 7995a1b on 2 cores
(a fresh clone beside a copy of shared/, an empty HOME, CI=true, the whole run under `taskset -c 0,1`,
nothing else running on the machine, 2026-12-22), as `.ci/run` printed it:

```
stage                              bench      corner      wall_s      cpu_s
---------------------------------------------------------------------------
spec                               blocks     tt           422.7      466.3
spec                               blocks     ss           458.4      425.0
spec                               blocks     ff           646.3      505.3
spec                               corrector  tt           740.3      874.4
spec                               corrector  ss           717.6      842.9
spec                               corrector  ff          1112.6     1042.9
spec                               lane       tt           963.4     1006.7
spec                               lane       ss           513.3      502.7
spec                               lane       ff           508.1      476.8
spec                               logic      tt           144.5      152.0
spec                               flow       tt           570.1      665.4
fault dcdrv_tail_fins_mistyped     blocks     ss           524.0      444.3
fault booster_hp_cap_decade_short  blocks     ss           423.4      438.8
fault term_search_count_cleared    logic      tt           157.1      245.3
fault ckw_period_mistyped          flow       tt           541.6      790.2
fault prbs_half_step_late          logic      tt           119.0      152.7
---------------------------------------------------------------------------
spec stage, sum                                           6797.3     6960.4
faults stage, sum                                         1765.1     2071.3
total                                                     8562.4     9031.6
The walls are each process's own and overlap in time; their sum is not the run's wall.
signoff's wall of each stage (report.json): spec 3508 s (58.5 min), faults 1070 s (17.8 min)
total CPU over 2 cores: 4516 s (75.3 min): what a 2-core machine would take, CPU-bound
CI wall from .ci/run's start: 4748 s (79.1 min)
```

- Totals: the spec stage 6,960 CPU-s, the faults stage 2,071, **9,032 CPU-s in all (2.51
  CPU-hours)**; signoff's own wall: the spec stage 58.5 minutes, the faults stage 17.8; the tests 2.7
  minutes (163 s); **the whole CI 79.1 minutes on 2 cores**, within the 110 minutes set for a 2-core
  machine and CI's 120, and under 12,000 CPU-s.
- Against the clean-clone CI run of 50f3eb1 on 2 cores (72.2 minutes, 8,270 CPU-s), before the
  half-rate mode: 762 CPU-s and 6.9 minutes more. The mode's own work: the lane stage at tt +472 (the
  mode's deck 447 CPU-s, its three short boost runs with the pin high 92), the lane stage at ss +29
  (its mode climb: 86 CPU-s of boost runs in the lane stage at ss of 5d2a0f8, run alone; the stage's spread hides it here), the fifth fault 153, the logic
  bench's 13 cases in the mode about 5, the corrector's trainings in the mode about 2 a corner. Beside
  it the corrector at ff +221: the pin's devices moved the operating point's transient fallback to
  other decks (failure note 182). The rest is the run-to-run spread of the same work (the flow's
  fault rerun +156, the blocks stage -156).
- Each bench's share (`make ci-cost RUN=<run folder>`): the corrector stage 30.6 % (2,760 CPU-s), the
  lane stage 22.0 % (1,986), the blocks stage 15.5 % (1,396), the flow 7.4 % (665), the logic bench
  1.7 % (152); the faults 22.9 %: the two circuit faults' blocks reruns at ss 4.9 % each, the flow's
  8.7 %, the logic bench's two 2.7 % and 1.7 %.
- The clean-clone CI run of 8c3657f on 8 cores, just before: SIGNOFF PASS, every row's values equal,
  28.4 minutes and 9,167 CPU-s (the spec stage 16.8 minutes, the faults stage 8.7), within the
  specification's aim of 30 minutes and 3 CPU-hours.
- **The machine's speed moves as much as the work** (failure note 174; signoff/pending, ci_aim): the
  flow and the logic bench took 0.59 and 0.47 of their CPU-s of the clean-clone CI run of 1c28063, a
  slower machine; the same simulations vary by about 20 % and more in CPU-s from run to run, and by 2
  times from hour to hour (failure notes 99 and 160).
- The simulator slots and every pool that forks workers or starts Icarus or OpenROAD are sized by
  the CPUs of the process's affinity (bandboost.slots.cpus), not the machine's, so a CI run under
  `taskset -c 0,1` runs at most two simulators at once; signoff gives its benches no affinity of
  their own, so they all share those slots.
- The first clean-clone CI run of this design, of 36eb93e, failed (SIGNOFF FAIL): the blocks stage
  stopped on a probe of a device that had become an array (note 150); the second, of edb985b, failed
  its faults stage: a fault's rerun stopped in drv_zout on cmp's operating point (note 151). Both were
  fixed in 0c97499.
