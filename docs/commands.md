# Set-up, commands and run times

*The README gives the two set-up commands; these are all of them. The run times name their runs.*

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
                           # pad run (+4 ps; the -4 ps model made from it), the logic's training on each
                           # sign's model, then the UI widths at the pad over five mismatch seeds and
                           # +-4 ps of quadrature error (in OUT/corrector)
    python3 benches/blocks/ui_bench.py compare-signs DIR...  # one pad run a seed against two, from the
                           # records (ui_figures.json) of corrector stages that ran both signs' pad runs
                           # (the CI run of 1c28063's, spec/corrector/C/ui): no simulation
    make test              # installs the Python packages, then runs the tests (pytest)
    make logic             # the logic bench: the RTL in Icarus around the models of tt, ss and ff
    make logic-slips       # the logic bench's slip table (outside CI): the same models, then each slip
                           # of the RTL (logic_bench.SLIPS) in a scratch copy against the training
                           # cases; fails when one is not caught (in build/run/logic_slips; the table
                           # is in docs/results.md, "What the logic bench catches")
    make model CORNER=ss   # the model at a corner: statistical eyes by code, the choice, PRBS31 long run
    make wires2x           # the slow corner with every wire load doubled: blocks, corrector and lane at
                           # ss with wire_scale 1 and 2, and the margin table docs/wires2x.md
    make predrv-loads      # the pre-driver's load rule (benches/predrv_loads.py), then the lane at ss
                           # with the last stage's loads at -10 % and +10 %: docs/predrv_loads.md
                           # (outside CI)
    make flow              # the logic's stock OpenROAD flow (asap7, slow and fast corners, 5 % derate)
                           # through detailed routing: violations, worst slacks, clock periods, derate
    make flowplot          # the routed logic of the flow run to docs/flow_routed.png (KLayout)
    make driver-prbs RUN=DIR RUN_COMMIT=H RUN_NAME="..."
                           # the driver's PRBS runs (drv_prbs, outside CI: no row reads them) at tt, ss
                           # and ff at the lane codes a signoff run's lane stage printed (its
                           # spec/lane/C/command.log), at the lane's boost code and code 7, the corners
                           # side by side: the DC current's sag, the tails' margins, the lowest pad and
                           # drain, vhp's peak-to-peak, the SNDR, each block's power, to
                           # docs/driver_prbs.md (a failed run is a row; the target then exits 1)
    make mode-model RUN=DIR RUN_NAME="..."
                           # the 12.5 Gb/s half-rate mode's full model outside CI (benches/mode_model.py):
                           # at tt, ss and ff every code's full boost run with the pin half high at the
                           # termination code a signoff run's lane logs printed, each code's mode eye and
                           # boost at 6.25 GHz, the mode's code and its PRBS31 long run, to
                           # docs/half_rate_model.md (995 CPU-s, 148 s on 8 CPUs on 2026-12-22)
    make plots-half OUT=DIR  # the mode's far-end eye of a lane stage's run folder at tt (DIR/lane/lane_half)
                           # to docs/eye_half_tt.png
    python3 benches/blocks/drv_bench.py mode-prbs --corner tt ...  # the driver's PRBS7 run in the mode
                           # (each bit in two of mux4's slots, the pin half at 0 or 1): the pads' eye at
                           # the 80 ps UI, each supply's power, the energy a bit at 12.5 Gb/s (outside CI)
    python3 benches/predrv_loads.py rule-mode  # the pre-driver's load rule with the pin half high: each
                           # corner's bounds against the mode's load, twice rl3 (outside CI)
    python3 benches/blocks/ui_bench.py mode-widths DIR...  # the mode's UI widths from a stored corrector
                           # stage's record (ui_figures.json): the logic's training in the mode in Icarus,
                           # no ngspice
    make datasheet RUN=DIR RUN_COMMIT=H RUN_NAME="..."
                           # docs/datasheet.md from a signoff run's folder (report, values, the benches'
                           # logs and raw files) and the sources; fails on a missing or garbled input, or
                           # on a row the report lacks that signoff/pending does not name
    make ci-cost RUN=DIR   # where a finished signoff run's CPU went (bandboost.ci_cost): the cost table
                           # of .ci/run, each bench run's share of the total, per bench (over its corners)
                           # and per stage with their shares, the total over 2 cores, and where the
                           # ngspice logs carry each run's own CPU (the '* cpu_s:' line bandboost.spice.run
                           # ends a log with) each bench run's sub-folders summed, the top 15 largest
                           # first; a missing or garbled cost or CPU line fails (outside CI, no simulation)
    python3 -m bandboost.model --touchstone FILE --ports 1,2,3,4 --corner ss --inputs DIR
                           # a chip team's 4-port channel (ports: near p, near n, far p, far n) with the
                           # driver's responses of a model run folder DIR (or --run DIR to run the driver
                           # benches): prints the channel's loss at 12.5 GHz, passivity, causality and
                           # window first (a '# warning:' line for each repair), then the eyes, whether
                           # each is open, and the code it would choose (--dj-ps sets the deterministic
                           # jitter); a garbled, non-4-port or short (below 25 GHz) file, one more than
                           # 1e-3 over passive, more than 12.5 % non-causal, or with a step too coarse
                           # for its delay exits 2 with the reason (section "The model on a chip team's
                           # channel" of docs/results.md)

The simulator slots and the benches' pools follow the CPUs the process may run on (its affinity:
`bandboost.slots.cpus()`): under `taskset -c 0,1 make ...` at most two ngspice run at once (the slots
are the user's, across benches), and no bench's pool of worker processes or of Icarus runs, nor
OpenROAD's threads, is wider than two. `BANDBOOST_SLOTS=N` sets the slots alone, `FLOW_CORES=N`
OpenROAD's threads alone.

`make` alone lists every target. `make lane CORNER=tt` from a fresh clone of 78d82a0 (an empty HOME,
8 cores, nothing else running) took 788 s of wall, 13.1 minutes, and 944 CPU-s: the code finding
about 2.7 minutes, then the lane deck 618 s on one core (15.98 ns simulated, PRBS7 at the far end from
2.28 ns, 254 bits counted from 5.72 ns; 0 errors, eye height 125.6 mV).

Run times in the CI run behind the figures below (the clean-clone CI run of 50f3eb1 on 2 cores: a
fresh clone beside a copy of shared/, an empty HOME, CI=true, the whole run under `taskset -c 0,1`,
nothing else running on the machine, 2026-12-21; the cost table of docs/signoff.md is that run's):
- The tests: 1.8 minutes (1,307 passed, 1 a listed miss). signoff's spec stage: 55.5 minutes, never
  more simulators at once than the two CPUs (bandboost.slots). Its faults stage: 14.8 minutes. The
  whole CI: 72.2 minutes, 8,270 CPU-s. The same commit on 8 cores: 24.8 minutes, 8,361 CPU-s (the
  spec stage 15.5 minutes, the faults stage 7.2).
- The blocks stage: 502 to 527 CPU-s a corner (the calibration with no mismatch and its five seeds,
  eight full boost runs at a 3 ps largest step with their isolated bits, 349 to 355 CPU-s of it, the
  driver's block benches, the output impedance at every seed's code).
- The corrector stage: 822 to 905 CPU-s a corner (the nominal delay table and detector and each
  seed's comparator offset from its start, beside the code finding; the seeds' five pad runs, at +4
  ps, once the first training gives the termination code; ten trainings in Icarus; ten judged decks).
- The lane stage: 474 to 559 CPU-s a corner, the lane deck 316 to 354 of them. `make driver-prbs`
  (outside CI) at the lane codes of the CI run of 1c28063 (9ff7b6d, 2 cores of a loaded machine):
  311 s of wall, 611 CPU-s for its four runs.
- The logic bench: 153 CPU-s (its own short block runs at three corners, then its 46 Icarus cases).
  The flow bench: 702 CPU-s.
- `make logic-slips` (outside CI; on fc89459, 2026-12-21): 367 s of wall, 801 CPU-s.
- `make ci-cost RUN=<a signoff run's folder>` prints a finished run's cost table, each bench run's
  share, the sums by bench and stage, the total over 2 cores and, from each ngspice log's `* cpu_s:`
  line, each bench run's sub-folders largest first.
- The clean-clone CI run of 1c28063 took 47.0 minutes and 18,686 CPU-s on 8 cores. Part of the fall
  is what CI no longer simulates (failure notes 168 to 173), part the machine: the flow and the logic
  bench, whose work did not change, took 0.59 and 0.47 of their CPU-s of that run (failure note 174).
  The same simulations' CPU-s vary by about 20 % and more from run to run on this machine and by 2
  times from hour to hour (failure notes 99 and 160).
