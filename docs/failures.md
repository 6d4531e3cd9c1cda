# Design failures: cause and fix

Short notes of what failed while the lane was designed, newest last in each group. Figures are from
transistors (schematic) at tt unless said otherwise.

## The composite driver (predrv, dcdrv, booster, bias)

1. **A booster as a pair with a tail lost the swing.** Its common-mode current (14 to 19 mA for 6 dB)
   lowered both pads by 0.17 to 0.24 V; the DC pair went into triode, the swing fell to 227 mVppd and
   the boost reached 4.3 dB. Fix: a class-AB pseudo-differential booster with no tail, each unit
   switched at its sources by its code bit.
2. **The DC tail came out 27 % short.** PMOS copies behind series idle switches lost current in the
   switches. Fix: the bias replica is fed straight from iref; idle uses transmission gates and
   pull-downs.
3. **A bias line at a fixed drain voltage left the DC tail in triode at ss** (swing 270 mVppd). Fix:
   `vbn_dc` comes from a replica of the DC driver's on branch, with the pair at twice the tail.
4. **Pre-driver tails were squeezed** (10 % short at tt, 28 % at ss) with pairs at 1.5 times their
   tails. Fix: pairs at twice the tail; ss is still 25 % short (open).
5. **A 400 ohm filter resistor let the booster run on for about 3.5 UI**, costing 1.2 to 1.7 dB of
   boost. Fix: Rh = 70 ohm, Cc = 300 fF, and a 36 ohm last pre-driver stage to drive them. This is the
   RC filters' failure to drive wide gates (Rogers, *High-Speed Low-Voltage Line Driver for SerDes
   Applications*, section 4.4.4) met and mended: Cc is four times the gates' capacitance, and the
   pre-driver's output impedance is under half the filter's input impedance at 12.5 GHz.
6. **Binary unit weights gave a first boost step of 2.5 dB** because the top codes compress. Fix:
   weights 0.65 : 1.47 : 3.62.
7. **Gate feedback through the gate-drain capacitance made each pad look like 440 fF** (return loss
   9.6 dB). Fix: 20 fF neutralisation capacitors from each gate to the pad on its own side.
8. **A stacked DC tail, tried for output impedance, made it worse** (less headroom); not kept.

## Serialiser, mux and clocks

9. **Slow internal clock edges in ser16to4** (20 ps on its spine, 18 TSPC flops, 9 fF). Fix: a local
   clock buffer of 4 and 12 fins, 14 and 11 ps edges.
10. **No operating point for ser16to4 at ff** in its own bench: the TSPC flops' internal nodes float at
    DC while ck is low, and settle at mid-rail at 0 C. Fix in that bench: start from 0 V (power-up).
    The whole lane at ff still has to be checked for it.
11. **A forced-start-state test first proved nothing**: forcing only q and qb did not hold, an inner
    node recharged qb before the first edge. Fix: force the inner node too, and check the first ckw
    edge of each run.
12. **mux4 swing 280 mV at tt, 287 mV at ss.** Fix: loads 1.1 to 1.2 kohm; switches 14 to 18 fins,
    which keeps the tail node at 0.20 V at ss.
13. **mux4 UI widths of 39 and 41 ps with equal clock loads**: its own clock pins were unequal (0.69
    against 1.14 fF). Fix: dummy gate load on ck0 and ck180.
14. **mux4 UI widths of 37 to 43 ps with a 3 fF estimate on ck0**: a 6/6-fin clkbuf moves 1.5 ps per
    fF. Fix: a 10/12-fin clkbuf output stage, 0.8 ps per fF; the rest is for the duty-cycle corrector.

## Terminations and pads

15. **Switch sizing of the termination bank.** 16 fins a unit leg added 10 to 15 fF at the pad from the
    off segments' drains; 8 fins let the resistance move 4 % over the pad range at ss. Fix: 12 fins
    (1.5 % at ss, 8 fF at tt).

## Channel model

16. **A ladder cut-off of 50 GHz smeared the pulse**: the lumped sections delayed 12.5 GHz by 33 ps
    extra and added a precursor three times a real line's. Fix: cut-off at 100 GHz (twice the CPU).
17. **Skin and dielectric cells at fixed, evenly spaced corners** missed R(f) and G(f) by 10 to 55 %.
    Fix: corners fitted once and fixed as constants (within 3.1 % and 4.4 % from 0.3 to 25 GHz).

## Benches and measurements

18. **A boost read 2.1 dB high.** The first pad-boost measurement divided the 12.5 GHz fundamental by
    the low-frequency square's level instead of its fundamental (a factor 4/pi). Fix: boost is the
    ratio of the two fundamentals, |H(12.5 GHz)| / |H(781 MHz)| for a linear driver.
19. **An eye width of 1.0 UI on an eye with duty-cycle distortion.** The inner opening lets the
    threshold float, so rising edges late and falling edges early still left it open. Fix: the lane's
    eye width is taken at the receiver's 0 V threshold.
20. **A closed eye chose its own sampling phase.** With one wrong bit every phase had a negative margin,
    and sampling at the "best" of them counted 86 errors for one. Fix: decisions at mid-UI of the
    crossing grid, as a receiver whose clock recovery locks to the crossings samples.
21. **Runs voided by recoverable warnings.** ngspice prints "singular matrix" during gmin stepping
    before it recovers, and its notes on stderr can split a figure line on stdout. Fix: the runner
    reads stdout and stderr apart and treats only errors and aborts as fatal.
22. **The lane's first deck ran at about 2.3 CPU s a bit** (gear integration, 1 ps steps). Fix:
    trapezoidal integration took a third less CPU for waveforms within 3 mV, and the check starts
    2.8 ns in, not 4.5 ns.
23. **No operating point for the whole lane at ff.** The serialiser's dynamic flip-flops leave nodes
    floating at DC; gmin and source stepping and ngspice's transient operating point all failed.
    Starting from power-up instead (every node at 0 V, supplies ramped) was tried and dropped: the
    bias lines and the booster's high-pass capacitors took about 5 ns to settle, and the first 3 ns
    of data did not align. Fix: a 1 Gohm shunt from every node to ground (ngspice's rshunt), which
    makes the DC solution unique and changes no waveform of a 16 ns run (1 us time constants on
    femtofarad nodes). Keepers in the flip-flops would fix it in the design; they are not built.

## Calibration (rcal_rep, cmp)

24. **Comparator offset under per-device mismatch.** With one device a side, 15 mV on every device
    line read offsets up to 48 mV at tt over five seeds (17 code steps: one step moves vrep by only 2.0
    to 3.7 mV). Fix: the input pair is 32 unit devices of 2 fins a side and each latch device 8 units,
    each unit with its own mismatch draw (a common-centroid array): worst -4.9 mV over five seeds, so
    calibration is off by at most one code. The mismatch is drawn per unit device; the block's header
    says so.
25. **The replica's power gate cost its switches' gate drive.** A 68 mV drop across the header at ss
    left the replica +0.81 ohm off term at ss (it balances at code 26 where term alone is nearest 50
    ohm at 25). Partly fixed: vhalf is taken from the same gated rail, so the comparison is ratiometric;
    a 3840-fin header halved the error for four times the gated leakage and was not kept. Open: one
    code of error at ss.
26. **Bench control in ngspice, three faults.** `@param[dc]` does not read a `.param` (the bisection's
    bracket read as nothing and `alter` did nothing, so the first runs decided at 50 ohm); `let`
    vectors die with their plot and `step` is a reserved word; `meas ... avg` prints `from= to=` after
    its value, so it is not a figure line. Fixes: the script writes the numbers into the deck; `repeat`
    loops and `set` variables; the value is echoed.

## The logic and its bench

27. **Icarus `$isunknown` read 1 on known values** inside a bench function after its first call, so the
    detector model read 0 V and all three trims timed out. Fix: test for X with `(^x) === 1'bx`.
28. **Trimming adjacent intervals piled up their errors.** Comparing UI(k-1) with UI(k) edge by edge let
    each one-step search error add along the period: a 3 ps spread on the corrector's model at tt.
    Fix: trim the half periods first (edge 180), then each half (edges 90 and 270): 1.5, 0.6 and 1.0 ps
    at tt, ss and ff on the same model.
29. **A training case that passed by a stated offset.** The first logic bench gave its comparator model
    a stated offset per corner (+1.5, -1.5, +1.0 mV); at ss, where the replica balances one code above
    term's best, the ss case passed only because its stated sign was negative (any offset above about
    +0.1 mV missed the one-code check). Fix: the bench measures the cmp block's offset with no mismatch
    at each corner (-0.03, -0.06, -0.03 mV at tt, ss, ff) and uses that; the seeds' spread is judged
    in the calibration figures.

## Eye and lane measurements

30. **An eye shut at its threshold read as open.** The height was the inner opening (least one minus
    greatest zero), which ignores the threshold: a +-0.1 V NRZ with +0.09 V of offset read 200 mV at
    the 0 V threshold. Fix: h = 2 min(least one - vth, vth - greatest zero), at most 0 when shut.
31. **"Bits compared" echoed the request.** The lane's bits figure was the constant it was asked for, so
    its row could not fail. Fix: the bits are the decisions actually compared; a short waveform gives
    fewer. When the eye is shut, `receive` decides at the alignment's phase (as in note 20).
32. **Term-only figures under the specification's names.** The term-only benches (an ideal 3 mA sink
    for the driver) printed `rl_db` and `zout_ohm`. Fix: they print under `term_only_` names; the
    judged figures come from the driver benches only.

## The composite driver, repaired for output impedance and boost at every corner

33. **The low pad read 37 to 42 ohm.** The class-AB booster's rest current (12 mA at code 7) lowered
    both pads and pushed the DC pair's on device into triode. Fix: a class-B booster whose gates rest
    at vhp near threshold (about 0.4 uA a fin), so it draws current only at transitions, and a DC tail
    at a third of the rule's density for headroom: 47.6 to 49.8 ohm on both pads in both data states
    at codes 0 to 6, every corner (drv_zout, incremental).
34. **Class B driven from the CML swing lost the boost** (code 7 from 6.3 to 3.8 dB, tt): the gate step
    was too small to turn a class-B device on. Fix: a CMOS inverter ahead of each RC filter, inside the
    booster.
35. **An inverter with an slvt nmos** had its threshold at the CML low level, so the gate swung only
    0.15 V. Fix: an rvt nmos and four times the pmos fins.
36. **Two inverters in a row made the booster late** (2.4 dB against 4.6 dB at ss). Fix: one inverter.
37. **1.6 times the booster's fins put 368 fF on each pad** (return loss 9.4 dB at ss). Fix: 1.45 times
    and no neutralising capacitor.
38. **Binary unit weights under class B** made the first step 3.1 to 3.5 dB (tt, ff). Fix: seven
    thermometer units decoded from b0..b2 inside the booster.
39. **A new reference density starved the PMOS copies**: vbn_cml fell to 0.36 V and the pre-driver ran
    at 40 % because vbn_dc and vbn_bst came from one node. Fix: the copy device matched to the replica,
    and a separate replica line for the pre-driver's tails (which also mends the pre-driver's 25 %
    shortfall at ss, note 4).
40. **Boost at code 7 and DC swing at ss share one margin**: the pads' headroom caps the 12.5 GHz swing;
    each 4 % less tail current gave 0.15 to 0.3 dB more boost. Set where both pass: 6.12 dB and 311
    mVppd at ss.

## The driver benches

41. **Copies in drv_cap shared one bias block**: they coupled through vhp and the tail lines, and the
    data states disagreed by 2 to 8 ohm at 100 MHz. Fix: one bias block a copy.
42. **drv_zout's `if $state eq one` silently ran the "zero" state twice.** Fix: a numeric loop, and the
    deck prints the input levels it set.
43. **Settled levels read up to the pad's UI boundary** took in half the next edge: the swing read 2 to
    5 % low. Fix: a half-UI guard (measure.settled_level).
44. **One operating point of drv_zout did not converge at reltol 1e-6.** Fix: reltol 1e-5 there.

## The model

45. **A statistical eye too slow on edge-form cursors.** The lossy channel's edge responses are large
    and cancel; their sum reached about 1 V, so the voltage grid was huge (35 s a code). Fix: the
    waveform rewritten exactly in the bits' basis, pulse cursors plus a per-transition term (the
    booster's rise and fall differ): 1 to 3 s a code.
46. **Tails 4 to 8 % low.** Summing the sampled density lost part of the tails at Q of 5 to 7. Fix: the
    exact distribution function at the bin edges.
47. **The DC gain of a Touchstone file.** A file that starts at 50 MHz loses 1.4 % of its DC gain to the
    skin effect; the model holds the lowest point's magnitude down to DC, and a file from 10 MHz comes
    within 0.06 %.
48. **`python3 -m bandboost.model` made a second StepResponse class** (the module run as `__main__`), and
    the checks refused the driver benches' responses. Fix: the command hands over to the package's
    module.
49. **PRBS31 is not random over the cursors' span** (each bit is fixed by the bits 28 and 31 before it):
    at ss, code 2, a PRBS31 long run counted 4.5e-4 against the statistical eye's 1.75e-4, and random
    bits 1.76e-4. A property of the pattern, not a bug; the long runs stay PRBS31.

## The corrector's delay line (dcc_dly) and its clock-path bench

50. **One trimmed node did not settle at ss, and its rise and fall drifted apart with the code**
    (-9.4 ps rise minus fall at code 31, steps down to 0.28 ps). Fix: two trimmed nodes behind
    identical inverters, so that each output edge passes one N-pulled and one P-pulled trimmed node
    with the same load and the N/P ratio cancels from rise minus fall.
51. **The trim complements coupled to the trimmed nodes.** With 1-fin inverters making the bits'
    complements, rise minus fall jumped 0.2 to 0.6 ps where bits 3 and 4 turn on. Fix: complement
    inverters of 1, 1, 2, 4, 8 fins.
52. **An off unit's node floated.** With slvt switches and nothing holding an off unit, its node leaked
    to a level set by history, and the step 15 -> 16 was 0.40 ps against 0.6 ps around it. Fix: an rvt
    hold device to vss on each unit (rvt switches instead hid the units from fast edges).
53. **The delay table read edges of the next code.** Reading the last period of each code's hold paired
    phases 90 and 270 with output edges after the trims had moved: odd-code glitches of 0.3 to 0.5 ps
    and a false non-monotonic failure at ss. Fix: the window ends 110 ps before the hold does, and an
    output edge past the hold raises.
54. **The clock path with ser16to4 on it had no operating point at first** (mux4's dummy devices went
    singular under `noopiter`); the clock-path decks start from initial conditions. The whole lane,
    started so, left the driver's bias still settling in the counted bits (eye 8.9 mV); it solves its
    operating point with the present dcc_dly and stays there.

## The lane fed by the RTL (d_cosim)

55. **Double clocking.** adc_bridge gives x between its thresholds, and the Verilog counted 0 -> x and
    x -> 1 as two rising edges. Fix: the wrapper's clock holds its last 0/1 level through x.
56. **Bit order.** Icarus's bridge maps a vector's most significant bit to the first XSPICE node. Fix:
    the deck lists w15 first; the words were checked in a digital-only ngspice run (d0 = bit 0).
57. **A relative run folder** doubled iverilog's output path. Fix: the path is resolved first.

## The phase detector (pd_xor)

58. **1-fin XORs into a gate matrix** swung only 0.2 to 0.4 V and drew 126 to 159 uW. Fix: the XORs
    straight into their branch resistors, the routing after the first RC: 53 to 82 uW.
59. **2+2-fin XORs into 20 kohm** rose in 42 ps and swung 0.09 to 0.57 V, so the average carried the
    edges' shape and the gain read 10.3 mV/ps. Fix: 3+4 fins into 40 kohm: 10 ps edges, rail to rail.
60. **The comparator's kick-back into a 10 fF average** moved the common mode by 60 to 130 mV and the
    difference by +-5 mV at each strobe. Fix: larger sections behind the routing, and the detector's
    run holds the strobe low; the comparator's offset is measured behind a copy of the network.
61. **A window ending at the run's last point was refused** (simulator rounding), and a fit-residual
    limit of 50 uV refused a good ss run (58 uV). Fix: 0.1 ps of tolerance and a 0.1 ns stop margin;
    the residual limit 0.2 mV (a garbled level is millivolts off).

## The corrector closed by the logic (first round)

62. **Delay trims could not correct the clock path's duty-cycle error.** mux4 selected UI k while
    ck(90k) and ck(90k+270) were high, so UI k ended at the fall of ck(90(k-1)): each pad boundary was
    the mean of one phase's rise and another phase's fall, and UI0+UI1 = 80 + (d0 - d2)/2 ps whatever
    the trims (d = a phase's fall delay less its rise delay). Mismatch put d at up to 3.7 ps at ss
    (seed 2: 0.27, -1.18, 3.74, -3.22 ps at code 16), and the XOR detector, which averages rise and
    fall intervals, could not see it: after correction the pad's UI spread was 2.87 / 3.49 ps (seed
    2, +4 / -4 ps) and 5.38 / 5.99 ps (seed 3) at ss (transistors; the model's 2.59 / 3.06 / 5.40 /
    5.89). Fix: mux4 and pd_xor both make their pulses from rises only (a phase's rise to the next
    phase's rise, through a local inverter), so the duty cycle drops out of the UIs and the detector
    averages what mux4 selects; the model takes the rise delays.
63. **The corrector's block runs were too long for a mismatch loop.** One delay table took 14.5 min at tt
    and 19 at ss, one detector 14: five seeds in two processes would have taken 90 min a corner.
    Fix: dcc_dly's switched units merged bit by bit (fewer devices), one nominal delay table a corner,
    and each seed's table the nominal one shifted by the seed's measured delay at one code; a seed's
    detector run holds one trim state and the three selects the sequencer uses.
64. **The sequencer's search leaves each edge up to one code past balance** (it keeps the lowest code
    at which pe reads 1): up to 0.74 ps at tt and 1 ps at ss an edge. Left as it is; it is inside the
    figures above.
65. **Merged units lost capacitance.** One n-fin device has less junction perimeter and overlap
    capacitance than n one-fin devices, and the shortfall grows as 2^b - 1: with the capacitor at
    2^b x 0.02 fF alone, the carry step 15 -> 16 was 0.18 ps against a 0.61 ps mean (tt) and the range
    fell from 23.0 to 19.2 ps. Fix: 0.095 fF x (2^b - 1) more, fitted at tt; each merged net keeps the
    wire of the 2^b units it stands for (2^b x 0.15 fF), so the loads stay binary at wire_scale 2.
66. **A 2 ps time step** moved the delay table by up to 0.33 ps; the table's runs stay at 1 ps.
67. **mux4's pin charge, rebalanced.** The first rises-only version left ck0 and ck180 0.065 fF above
    ck90 and ck270 (the earlier dummies were already 0.06 fF off). Fix: one NMOS dummy fin fewer on
    each, within 0.02 fF at tt. With +-6 ps of duty-cycle error on the bench clocks the UI widths now
    move by under 0.01 ps, against 3 to 7 ps with the earlier selection (mux4_prbs, tt and ss).

## The phase detector from rises only

68. **Pulses alone sit at 0.28 vdd (about 0.2 V), outside cmp's input range.** Fix: each side averages
    its pair's pulses and the complements of the other pair's, so the common mode stays near vdd/2.
69. **The bench averaged rise and fall intervals** when the pulses had become rises only: false
    offsets of up to -0.2 mV at tt. Fix: the pairs from rises only.
70. **Windows too short for the slower network.** 1.92 ns windows against a t10 of 2.8 ns read the sel 0
    gain 14 % high at tt and 33 % at ss; in the seeded short run, 2.08 ns windows left seeds 3 and 4 at
    tt unfitted (vd overshoots after a select change and creeps back by about 0.5 mV). Fix: 2.56 ns a
    select in both runs (the seeded run 8.4 ns).
71. **Branches left unloaded idled at 0.28 and 0.72 vdd**, and each select change kicked the sides by
    about 10 mV for nanoseconds. Fix: the idle branches go to an idle node at about vdd/2.
72. **No operating point at one seed and trim.** In the clean-clone CI run of 5b0af2b, the UI-spread
    deck at tt, mismatch seed 2, -4 ps (trims from the logic) found no operating point: a singular
    matrix at the internal nodes of mux4's balance dummies (MOS capacitors, drain, source and bulk on
    one rail), gmin and source stepping failed, and the blocks bench stopped. The same deck solved with
    the four dummies removed, as capacitors, or as dummy inverters whose drains form their own node.
    Fix: each pair of dummies is an inverter driving only its wire, one fin fewer of each for the
    Miller charge of its output (3 + 4 fins; the four pins within 0.008 fF at tt, mux4_prbs).
73. **No operating point again, at another seed.** With note 72's fix, the project's CI run of 0d86b89
    and the blocks bench at tt (`signoff sim ... blocks --corner tt` from a clean clone of 0d86b89) both
    stopped on the UI-spread deck of seed 2 at +4 ps (trims 16/12/15/10): Newton, gmin stepping and
    source stepping failed, and ngspice's transient fallback, at its default 100 ns step, ended
    "timestep too small". Note 72's dummies were one place where Newton failed, not the cause: the
    slice holds many latches and bias loops, and whether Newton lands on a solution from its starting
    point moves with each seed's draws. Fix: every run folder's .spiceinit sets that fallback to a
    transient from zero at 10 ps steps for 100 ns (`optran 1 1 1 10p 100n 0`), long enough for the
    bias lines' decoupling to charge. On the failing deck with 50 ns the bias nodes came within 0.1 mV
    of seed 2 at -4 ps's own converged operating point (3 ns left them up to 0.36 V off); with 100 ns
    the deck ran, its widths settled, and its spread was 1.54 ps. Decks whose Newton iteration
    converges never reach the fallback.

## The logic's stock flow

74. **The clock tree step skipped the whole word clock (CTS-0105).** Placement put a buffer on the
    `clk_word_o` port, which the tree builder took for a tree already built: the 366 word registers
    were left on one net (-1.02 ns setup, 543 hold buffers). Fix: flow/pre_cts.tcl removes that port
    buffer before the tree is built.
75. **The word-register-to-32:16 crossing missed setup by 123 ps at the slow corner.** The divider's
    output is also the 32:16 stage's phase select, so mux inputs hung on the clock's path and it took
    355 ps. Fix: pre_cts.tcl moves those data loads behind their own buffer and sizes up the path's
    gates; with note 76 the crossing has +76.6 ps (the flow bench's run of 4147e01, standard cells,
    routed).
76. **The 32-bit cycle counter missed setup by 175 ps at the slow corner.** The platform's adder
    mapping built it as a ripple chain of 28 half adders, about 1.3 ns. Fix: `ADDER_MAP_FILE` empty in
    flow/config.mk, so synthesis builds the carry from gates.
77. **OpenROAD 26Q2 traps met on the way:** `insert_buffer` without `-buffer_name` ends the tool with
    signal 11; `report_worst_slack` has no `-corner` (`report_checks -scenes C -format slack_only`
    serves); `get_nets -of_objects` on a port fails with STA-0100 (the database's port serves).

## The UI spread at ss after the mux4 fix

78. **UI spread at ss 3.007 ps, over the 3 ps limit, once mux4's dummies had changed.** The `make
    wires2x` run of 0d86b89 (ss, wire_scale 1, transistors) gave 0.87 to 3.007 ps over the ten
    cases (seed 3, +4 ps the worst); the CI run of 5b0af2b had given 2.89 ps worst on the earlier
    dummies. The model on the same trims gave 3.00 ps: the trims the logic found, not the
    transistors' agreement with the model, set it. What sets it, read from the seeds' detector
    runs and the sequencer's rule (an emulation of the search in Python on each seed's model, which
    gave the RTL's trims code for code):
    - the detector's own offset v0, up to 7.9 mV (1.9 ps) at sel 1, with one threshold draw a
      device whatever its fins;
    - the comparator's offset, up to 5.2 mV, common to every select: it moves the balance of all
      three visits the same way, as a moved reference edge would (seed 4: about 2.5 ps of spread);
    - the search's rule: the lowest code reading 1 leaves each visit's difference between 0 and 2
      steps past balance, of the same sign at every visit (about 1.5 steps of spread on average, up
      to 3 steps, 3 ps at ss where a step is 1.0 ps);
    - the model's error on the trims far from code 16 (a seed's table is the nominal one shifted
      at one code): up to 0.7 ps on one width.
    Attempts, each a UI-spread run at ss (ui_bench.ui_spread_figures, seeds 1 to 5, schematic):
    1. pd_xor's pulse-path devices as one-fin units, each with its own draw (as the comparator's
       input pair is drawn by units): v0 fell to 3.4 mV at most, but the worst spread was 3.09 ps
       (seed 1, +4 ps), the comparator's offset and the search's rule now setting it.
    2. The search's rule rounded for edges 1 and 3 (the reference edge one code up during their
       visits, the code kept one below the lowest reading 1: bbtx_seq), on one draw a device: worst
       3.80 ps (seed 4, +4 ps; model 2.51 ps). Rounding takes off the common bias but leaves the
       offsets bare, and that seed's offsets and bias had partly cancelled.
    3. Both together (the units and the rounded search): worst 2.91 ps at ss (seed 4, +4 ps; model
       2.38 ps worst), 2.09 ps at tt, 1.94 ps at ff: met, with 0.09 ps to spare at ss. That is the
       design now. What is left is the comparator's offset, common to every select (cancelling it
       needs its inputs swapped and each search run both ways), and the model's error far from
       code 16 (a seed's table from two codes of its own run would take it); the goal of 1.36 ps is
       not reached.
79. **With every wire load doubled the UI spread at ss is missed: 4.26 ps** (make wires2x, run of
    0d86b89, on one draw a device and the lowest-code search, before note 78's design). The step
    grows to 1.25 ps with the wires and the offsets stay: the search's bias (up to 3 steps) and the
    detector's and comparator's offsets add to 4.26 ps at seed 3, +4 ps. Note 78's design has not
    been run with doubled wires; the table docs/wires2x.md is of 0d86b89 and says so. Fix still to
    make: the comparator's offset cancelled, or a finer step at ss with the same range at ff.
    Run again on note 78's design (make wires2x, doubled-wire runs of a16147f): 2.78 ps at seed 5,
    +4 ps, met with 0.22 ps to spare, and every other row judged at ss met (docs/wires2x.md). The
    fixes named above are still not made; they would widen that margin.

## The return loss at 12.5 GHz

80. **Return loss at 12.5 GHz 5.70 / 5.63 / 5.83 dB (tt / ss / ff) against the stretch row's 8 dB**
    (transistors, schematic; the CI run of 8c67d0d, and the same on the coil bench's runs of the
    driver without coils).
    - Cause: each side's capacitance sits in one node beside the 50 ohm termination, 327 / 335 fF
      at 6.25 GHz at tt / ss (pad_esd's 200 fF x cap_scale, the drains of dcdrv and booster 119 fF,
      term 4 to 12 fF), and |Gamma| = x / sqrt(4 + x^2) with x = w 50 ohm C. The pad's 200 fF alone
      would leave 8.7 / 8.3 / 9.2 dB at 12.5 GHz, so no sizing of the driver reaches 8 dB with
      margin: a series element has to stand between the pad and the drains.
    - Attempts, each with an estimated coil (L elements with their series resistance, a lumped loss
      for a Q of about 9 at 12.5 GHz, and capacitance to substrate and across the winding; the kit
      has no inductor), at the logic's codes; figures tt / ss / ff:
      1. The termination left at the pad and 0.45 nH in series with the drains alone (a scratch
         computation in Python on drv_cap's pad admittances from transistors, not a deck): 10.02 /
         9.90 / 10.10 dB in the band, 4.92 / 4.90 / 5.02 dB at 12.5 GHz. Below its resonance (about
         22 GHz) the drains' branch looks larger from the pad, and the pad's 200 fF stays beside the
         termination: the binding return-loss row would be lost at ss.
      2. A 0.45 nH series coil between the drain node and the pad (circuits/pad_coil.sp in
         tx_drv_coil; benches/blocks/coil_bench.py): 18.05 / 17.91 / 18.60 dB in the band, 14.41 /
         13.55 / 16.46 dB at 12.5 GHz: the row is met at every corner. Its series resistance takes
         about 1 % of the DC swing (304.9 mVppd at ss, from 307.9), and the boost rises at every
         code, most at code 0 (-0.49 dB at ff, from -1.33).
      3. A symmetric bridged T-coil (circuits/tcoil.sp in tx_drv_tcoil; halves of 0.175 nH, k = 0.5,
         3 fF bridging): 17.43 / 17.21 / 18.18 dB in the band, 9.92 / 9.45 / 10.92 dB at 12.5 GHz:
         met. DC swing kept (307.78 mVppd at ss); boost at code 7 9.12 / 7.13 / 9.49 dB (from 7.97 /
         6.06 / 8.34); boost at code 0 -0.85 / -2.02 / -0.47 dB; largest step 1.86 / 1.85 / 1.80 dB.
    - Standing: reachable with a coil on the block benches, but tx_drv and the lane carry none yet,
      so the product's figure is unchanged and the row is printed as missed. Attempt 3 trades 0.86
      dB of boost_low's margin at ff for 1.07 dB more of boost_high's at ss (today its thinnest
      margin, 0.06 dB). Not run with either coil: the lane (eye, PRBS, the model's boost choice), the
      driver's PRBS, idle and power benches, doubled wire loads, mismatch seeds and signoff.
    - Fixed: attempt 3's T-coil is now in tx_drv itself, every driver deck, the lane and the signoff
      cells: 9.56 / 9.07 / 10.69 dB at 12.5 GHz at tt / ss / ff (blocks stages on c829d47,
      transistors, schematic; note 152).

## CI on a loaded machine

81. **The logic and flow benches timed out in a clean-clone CI run of a16147f** (ERROR spec, 16 of
    26 items, after 7507 s): the logic bench had not finished after its 60 minutes, the flow after
    its 45. Cause: the run shared the 8 cores with the doubled-wire runs (four bench processes, each
    with its own pool of ngspice runs) and with block benches of the pad coils, about 20 processes
    for 8 cores, so every bench ran at about half speed (the spec stage took 125 minutes against 57
    in the run of 8c67d0d). Fix: CI runs alone on the machine; the two benches' time-outs are 90 and
    60 minutes (39 and 18.5 minutes in the run of 8c67d0d beside the other benches). No figure of
    that run is used.

## CI's time: each bench simulates only what its rows read

82. **CI no longer fitted its 120 minutes, and three of the four faults ran only with `--release`**
    (a fresh clone of d964d2b on 8 cores: the spec stage passed 26 of 26 rows in 117 minutes, about
    40,600 CPU-s, and the faults stage was cut off at 7,200 s). Cause: the benches simulated far more
    than their rows read: the corrector's nominal delay table (11 ns) and detector (22.9 ns) ran nine
    times (blocks, lane and logic at each corner), 48 boost runs of 12.1 ns, the UI-spread seeds inside
    the blocks bench, and a lane deck of 21.1 ns on a 9,524-element ladder channel with 6.4 ns of the
    logic's start-up. Fix: three stages of benches/lane.py (blocks without the corrector, a corrector
    bench for the UI spread, the lane), the lane's and corrector's code finding on short boost runs, the
    logic bench on short block runs of its own, the channel as line segments, the lane's pre-roll, 2 ps
    steps and KLU where each was checked (notes 83 to 89), and every fault in every CI run.
83. **Line segments of 25 ps made a 1.1 dB stop band at 20 GHz in the channel** (bandboost/channel.py,
    a scratch computation on the cascade). Cause: the lumped skin and dielectric cells between the
    lossless segments reflect in phase at 1 / (2 t), so the loss fell with frequency from 20 to 21 GHz.
    Fix: segments of at most 12.5 ps (the stop band moves to 40 GHz; within 0.05 dB of the distributed
    line to 25 GHz), at about 20 CPU-s more a lane run. The ladder they replace was 6.9 % of the pulse's
    peak off its distributed line and 3.5 ps late; the segments are 0.087 % off, on the same sample.
84. **A lane check from 3.8 ns was on the edge at ss**, and a first-crossing measure of the data's
    arrival picked up start-up noise (the lane deck's start-up runs to 4.6 ns at ss and ff). Cause:
    with the logic's pre-roll PRBS7 reaches the far end at 2.28 ns at tt but 2.62 ns at ss (the first
    ckw edge comes later), which left about 70 UI of data before the counted bits; and the far end rests
    near 0 V from the operating point. Fix: the check starts at 4.1 ns, and every lane run counts the
    PRBS7 bits that reached the far end before the first counted bit, from the alignment's position in
    the pattern limited by the far end's first real movement, and fails below 70 UI.
85. **The driver benches' pad UIs were uneven: 36.5 to 43.3 ps at tt** (drv_boost, transistors; 35.5 to
    44.3 ps at ss in a design review's rerun). Cause: their clocks came through clkbuf alone, without
    the lane's dcc_dly, and ck0 was loaded with a 3 fF estimate for ser16to4's clock pin, so ck0 came
    out late. Fix: the driver benches run the lane's clock path (clkbuf, then dcc_dly at its middle
    code) in exact quadrature, with ck0 loaded by ser16to4's pin measured on ser16to4 at the corner
    (0.496 fF at tt, 0.437 at ss); the pad's UIs are 39.5 to 40.4 ps at tt and 39.4 to 40.6 ps at ss.
86. **Short and full boost runs gave step responses 38 mV apart at code 7** (tt, a first version of the
    short run). Cause: the steps were cut on a timing grid taken from all of a run's crossings, and the
    boosted 1010 part that only the full run has moved the grid by 0.7 ps. Fix: both kinds cut their
    steps on one grid from the crossings before the short run's end; the two now agree sample for
    sample (tt, codes 0 and 7).
87. **The logic bench ran the lane's full corrector tables at three corners: 54 minutes** (the CI run
    of 06e5c59). Fix: its models come from short block runs of its own (one clock-path run at codes 0,
    16 and 31, a straight line between them; pd_xor and cmp alone in benches/logic/pd_alone.sp), 479 to
    561 CPU-s for the whole bench. On the way, short detector windows after a select change gave biased
    levels (the averages are kicked by 1 to 9 mV and settle as slowly as a step; select 2's offset read
    +1.74 mV); fix: each select's level from the means of pd_xor's pulse nodes and its routing read
    from the netlist, with the measured output at the held select as a check within 0.5 mV.
88. **Five checks of the logic bench could not fail** (a design review of d964d2b). Causes: the
    time-out count summed all five time-out cases (with the termination's time-out broken it still read
    2); the termination code was checked within one code of the prediction (a one-code slip passed);
    nothing tried to start a training in idle, and the RTL did not refuse one; every model had select
    3, so pe_strobes_sel3_modelled was always true; the comparators resolved 50 ps after the strobe,
    never near the sampling edge. Fixes: timeout_flagged counts only the references outside the trim
    range (the others print as timeout_CASE); the termination code is checked exactly against the
    replica's table and the comparator's offset, the one code against term's own best printed apart;
    training and idle are interlocked in the RTL (a start only with idle 0, idle refused while busy)
    and checked both ways; a select-3 strobe on a model without select 3 decides x and fails; a case
    with the comparators resolving near the sampling edges and a check against a two-flop model of the
    pins. Each was shown failing on a planted slip (scratch patches, not kept; the synchroniser slips
    also by unit tests on a temporary copy of the RTL). While changing the idle register, a write made
    conditional on busy broke the datasheet's reading of the register map (it reads the literal form
    q <= reg_wdata_i[..]); fix: the literal write kept, the interlock a separate statement.
89. **Presets do not shorten the seeded detector run** (pd_bench, seed 1 at tt, transistors). Cause:
    in the first clock period the comparator and the clock path lift avg_p and avg_n by about 50 mV,
    which swamps any preset; every select change then kicks vd by up to about 10 mV, recovering with
    about 1.2 ns, so the 2.56 ns windows' levels are extrapolated by 2.4 to 2.6 mV. Windows cut to
    1.92 ns moved select 2's level by 2.7 mV (about 0.6 ps); at 1.44 and 1.28 ns the fit was refused.
    Not fixed: the windows stay at 2.56 ns, and the UI-spread part of the corrector bench costs about
    2,400 CPU-s at ss. Dropping select 3 from the nominal run (17.7 ns for 22.9) moved select 1's gain
    at ss by +1.4 % (4.205 to 4.266 mV/ps): the select-3 windows had given kick-free transitions.
90. **Two commits that did not run together, and a crash that is no catch.** From 654593c until
    drv_bench's short runs were committed, the committed model_bench called drv_bench.boost_run(...,
    short=...), which the committed drv_bench did not accept: a fault's rerun crashed on it. Fix: a
    caller and the function it calls are committed together. And in a scratch signoff run a bench that
    exits non-zero under a fault was reported as no item going from pass to fail: under a fault a bench
    must print the failing figure and exit 0, as the blocks bench does under both circuit faults.
91. **Bench modules reached each other through sys.path, and benches/lane.py and benches/model_bench.py
    imported each other.** A module imported under its bare name (drv_bench) beside its package name,
    or a script's own `__main__` copy, holds a second copy of its module state (drv_bench's memo of
    boost runs, model_bench's of the driver's inputs) and of its classes. Fix: benches, benches.blocks
    and benches.logic are one package; every bench imports another by its package name, a script run
    by its path puts only the repository root on sys.path and runs the package's copy of itself; the
    lane's counting constants live in benches/lane_deck.py, so model_bench no longer imports lane.py;
    tests/test_bench_imports.py fails on a bare import, a module loaded under a bare name or an import
    circle from benches.lane.
92. **The UI-spread deck under KLU: one operating point took 448 CPU-s** (the corrector stage at tt of
    c1a3bc5, seed 1 at -4 ps, transistors). Cause: under KLU the deck's operating point failed gmin
    and source stepping and fell back to a transient operating point; the same deck on ngspice's
    sparse solver converged at once (71 CPU-s). KLU had saved 8 to 11 % on decks that converged.
    Fix: the deck runs on the sparse solver.

93. **The corrector and lane stages ran all eight boost codes for a choice that reads only the
    widest** (the CI run of 7a2142b: eight short boost runs of 65 to 75 CPU-s in each of the six
    stages, 2026-12-20 scratch runs on b4bafc4 at ss: 73 to 78 CPU-s each). Cause: the model's
    choice took every code's statistical eye. Fix: the model's climb (bandboost.model.climb,
    equation 5a) from codes 5 and 6 to the widest code whose two neighbours are known: the same
    code as the exhaustive choice wherever the width over the codes has one peak, three boost runs
    at tt, ss and ff (the blocks stage still runs all eight for its boost rows and prints the
    exhaustive choice). Checked (transistors, the model on their step responses): the lane stage at
    tt (9cab6b6, the climb then from 4, 5, 6) evaluated codes 4, 5 and 6 and chose 5, their widths
    0.6098 / 0.7144 / 0.6715 UI as the blocks stage's exhaustive ones; the corrector stage at ss
    (50fc919) evaluated 4 to 7 and chose 6 (0.4548 / 0.6508 / 0.6815 / 0.5988 UI, as the blocks
    stage's). The climb's tests cover one peak, plateaus, a rise, a fall, and a second peak beyond a
    dip, which it misses as its docstring says.
94. **The blocks stage ran the calibration's five mismatch seeds, which no row reads** (about 330
    CPU-s a run at ss: five comparator bisections of about 58 CPU-s and the transient search of 37,
    scratch run of b4bafc4 at ss; five runs in every CI with the two circuit faults). Fix: the
    blocks stage runs the calibration with no mismatch alone (the termination search's model and the
    replica's power); `python3 benches/blocks/rcal_bench.py cal --corner C` prints the seeds. The
    blocks stage at ss (523b928, a lightly loaded machine) took 865 CPU-s and 391 s of wall, every
    judged figure equal to the CI run of 7a2142b's (swing 307.819 mVppd, output impedance 48.27 /
    47.49 ohm, boost at code 7 6.19359 dB, statistical-eye height 73.999 mV).
95. **Decks solved on ngspice's own sparse solver where KLU gives the same answer.** drv_boost at ss,
    code 7, termination 26: 121.2 CPU-s sparse against 110.7 with KLU, the boost (6.19359 dB), swing,
    step responses (within 1e-6 mV) and pad UI widths (within 1e-7 ps) the same; the clock path's
    short delay run at ss: 46.3 against 42.4 CPU-s, its delays within 1e-7 ps (scratch runs of
    2026-12-20 on b4bafc4, transistors). Fix: KLU in drv_boost (a run that fails under it runs again
    on the sparse solver, as the UI deck's did before note 92) and in the clock-path decks, which
    start from initial conditions and solve no operating point. Over all eight codes at ss the
    model's statistical eyes moved by at most 0.0002 mV (its judged height at code 6, 73.9986 to
    73.9987 mV) and 0.00002 UI (code 3's nearly closed eye, 0.02411 to 0.02409 UI): the blocks stage
    at ss of b4bafc4 (2026-12-20) against the CI run of 78d82a0. Not taken: the comparator's
    bisection deck (52.4 CPU-s with KLU against 52.9, no gain) and the UI deck (note 92).
96. **The corrector stage ran two things no row reads**: the mid-trim deck (the "before" of
    docs/ui_widths.png: one UI deck of 60 to 80 CPU-s a corner) and the nominal detector's comparator
    bisection (about 58 CPU-s a corner: each seed has its own comparator; the seeds read the nominal
    detector's gain, tau and settling alone), with the training on the nominal model whose trims
    were printed but not judged. Fix: the stage runs neither (ui_spread_figures(mid=False),
    pd_bench.detector(with_cmp=False)); its last training runs on the filler for the codes; `ui_bench.py
    run` still runs the mid-trim deck for the plot.
97. **A cheaper seed run moved trims** (scratch runs of 2026-12-20 against the
    CI record of 7a2142b, transistors). The seed's detector run (8.4 ns of the whole seeded clock
    path, about 250 CPU-s) was split into a cut clock-path run for the rise delays (0.98 ns) and
    phase_det alone on bench clocks with the spines' mid-level slope (pd_det_alone.sp), its v0 taken
    against phase_det alone with no seed: 138 to 181 CPU-s a seed. Its rise offsets agreed within
    0.0003 ps, but its detector offsets moved by -1.65 to +0.74 mV (-0.47 to +0.17 ps where pe flips),
    and the logic's trims moved in one case of ten at ss (seed 2, -4 ps, ck270 19 to 20) and two at
    tt. Cause: phase_det alone misses the seed's interactions with the real spines (bench clocks
    copying each spine's edges still left -0.29 to +0.63 mV). The 8.4 ns run carries a bias of its own
    against the 17.7 ns nominal run: +0.26 / +0.28 / +1.15 mV on selects 0 / 1 / 2 at ss with no seed.
    Not taken: the row keeps the short run (ui_bench SEED_RUNS = "short"); the seeds' runs now start
    at the stage's beginning, beside its code finding (ui_bench.start_seeds), which shortens its wall
    time, not its CPU.
98. **The flow's detailed routing costs what the design costs** (flow/run.sh, 2 threads; runs of
    2026-12-20 on a shared machine, named as in flow/config.mk). Detailed routing is about three quarters
    of the flow's CPU: its first passes rip up and reroute every net (2,725 cells, 2,888 nets, 386 of
    the flops with asynchronous set and reset and 388 tie cells holding their set pins), whatever the
    count of violations. Utilisation 45 or 60 % (more violations and a slower pin access), routing
    layers up to M5 (a stubborn last pass) and one site of padding round every cell (the same CPU)
    were each tried and not kept. Fix: the steps no row reads went: the repair after global routing
    (it found nothing to repair in the CI run of 7a2142b), so that the router reuses the global
    route's pin access; the per-stage metric reports; the IR-drop analysis: 1,607 against 1,426 CPU-s
    and 1,012 against 911 s of wall (run0b against runG2, side by side), every flow figure the same
    (0 violations, +0.0734 / +0.0214 ns, 1.28 / 0.64 ns, 5 %). A smaller logic (a reset style that does
    not map every flop onto a set/reset flop with a tie cell) is the lever left: signoff/pending.
99. **A bench's CPU seconds move by about 20 % with what else the machine runs.** The corrector stage
    at ss took 3,720 CPU-s in the CI run of 7a2142b and 4,472 with the same code beside other runs
    (2026-12-20, b4bafc4); a seed's detector run 244 to 254 against 299 to 323; the flow 1,322 and
    1,426 CPU-s with the same settings. Cause: runs that share the machine's caches and memory with
    more runs than it has cores (note 100), not the work. Fix: a lever's CPU is compared only between
    runs made side by side, and CI's cost is that of one CI run, as its cost table prints it.
100. **Starting the seeds' runs early put them in the spec stage's crowd: 300 to 320 CPU-s a seed
    against 241 to 256** (a clean-clone CI run of 7335a6a, stopped 33 minutes into its spec stage,
    against the CI run of 7a2142b; transistors). Cause: for its first 20 minutes 25 to 28 processes
    were runnable on 8 cores (eight benches, each with its own runs side by side; load average 25 to
    28), and CPU seconds grow when more simulators share the cores than there are cores. The same
    crowd kept the blocks stage, 1,009 to 1,071 CPU-s, running for 21 minutes, so the corrector at ff
    began only 21 minutes in, as before; the corrector took 3,282 CPU-s at tt and 3,538 at ss (3,470
    and 3,720 in the CI run of 7a2142b) despite notes 93 to 96. Fix: machine-wide simulator slots
    (bandboost.slots): every ngspice run holds one of os.cpu_count() lock files while it runs, so no
    more simulators run at once than there are CPUs, whichever bench runs them; and the driver's eight
    boost runs wait at once, so that the blocks stage holds its share of the slots.

### Judged figures moved by the cost levers (notes 82 to 100)

Each lever's check, before against after, on one deck or bench (transistors unless marked; scratch
runs of 2026-12-20 on the commits named, each at the corner given). The CI run's figures against
those of the CI run of 06e5c59 are in the README's results.

| lever | figure (row) | before | after | runs |
|---|---|---|---|---|
| channel as 12.5 ps line segments (model) | stat_eye_height at ss (stat_eye_height) | 74.65 mV | 74.07 mV | model_bench on the same ss driver responses of d69c66c, the ladder channel against the segments of 24a3f9c |
| lane deck: segments, tmax 2 ps, KLU, pre-roll, check from 4.1 ns (tt, codes 16 / 5 / 16-11-17-11) | far-end eye height (eye_height) | 126.31 mV | 125.56 mV | lane deck of d69c66c against ed206b6 |
| same | far-end eye width (eye_width) | 0.9106 UI | 0.9091 UI | same |
| same | energy (energy) | 0.8475 pJ/bit | 0.8477 pJ/bit | same |
| same | model against transistors (model_agreement) | 0.59 % | 1.47 % | same, the model on full boost runs |
| same | errors in 254 bits (prbs_errors) | 0 | 0 | same |
| driver benches on the lane's clock path, ck0 loaded by ser16to4's pin, 2 ps steps (tt) | boost at code 0 (boost_low) | -1.713 dB | -1.673 dB | drv_bench of d69c66c against b2b7e26 |
| same (tt) | boost at code 7 (boost_high) | 7.968 dB | 8.007 dB | same |
| same (tt) | largest / least boost step (boost_step, boost_monotonic) | 1.756 / 0.919 dB | 1.755 / 0.911 dB | same |
| same (ss, codes 26 / 6) | DC swing (dc_swing) | 307.9 mVppd | 307.8 mVppd | the CI run of 06e5c59 against drv_bench of b2b7e26 |
| same (ss) | output impedance, high and low pad (output_impedance) | 48.3 / 47.5 ohm | 48.27 / 47.49 ohm | same |
| same (ss) | return loss (return_loss) | 10.35 dB | 10.347 dB | same |
| same (ss) | boost at code 0 / code 7 (boost_low, boost_high) | -2.89 / 6.06 dB | -2.776 / 6.194 dB | same |
| same (ss) | largest / least step (boost_step, boost_monotonic) | 1.79 / 1.00 dB | 1.794 / 1.006 dB | same |
| delay table at 2 ps, detector without select 3, decks from their operating point (ss) | UI spread, ten values (ui_spread) | 1.22 to 2.91 ps | 1.216 to 2.911 ps | the CI run of 06e5c59 against ui_bench of 660a902 |
| logic bench on its own short runs | logic_timeout (now the out-of-range cases alone) | 5 | 2 | the CI run of 06e5c59 against logic_bench of 313c5cd |
| same | logic_cases (a comparator-timing case added) | 16 | 17 | same |
| RTL: training interlocked with idle | worst setup / hold slack (flow_setup, flow_hold) | +0.081 / +0.022 ns | +0.0734 / +0.0214 ns | the CI run of 06e5c59 against flow/run.sh of 319aa74 (standard cells, routed) |

The levers of notes 93 to 100 moved no judged figure beyond note 95's 0.0001 mV: the clean-clone CI
run of 78d82a0 gave every row's figure at every corner, the codes, the lane's trims and the ten
UI-spread values a corner equal to the CI run of 7a2142b's to the printed digit (the model's climb chose codes 5, 6 and 5 at tt, ss and ff on
the same widths as the exhaustive choice; transistors, and the model on their step responses).

## Margins under mismatch and headroom at the slow corner

Transistors (schematic) unless marked; scratch runs of 2026-12-20 on the commits named.

101. **The corrector never saw mux4's mismatch.** The UI-spread seeds drew only dcc and phase_det,
    but mux4's selection gates and switches make the pad's edges, and the detector builds its own
    pulses from the clock spines. With mux4 drawn, the worst UI spread at ss rose from 2.91 to 3.72 ps
    (seed 4, +4 ps; the corrector stage of 4fe2065). Fix: mux4 is a mismatch domain of its own, a
    leaf keyed by its name (bandboost.mismatch), and the draws of dcc and phase_det are unchanged line
    for line (tested; seed 4 at +4 ps on the former mux4 without draws, at the same trims, gave
    2.9108 ps against the CI's 2.911).
102. **mux4's switches handed over near vdd.** The selection pulses were 56 ps wide at mid level at
    ss, so both switch gates sat near vdd at once, and 15 mV on one 18-fin switch moved a UI boundary
    by 1 to 2 ps (the switches alone drawn, seed 3: 3.42 ps). Fix: the selection's end path resized
    (the nck inverter 3+3 fins, the NAND's nck pmos 3 fins, the pulse inverter's nmos 4 fins); the
    pulses are 35 ps wide at mid level, mux4's own spread over seeds 1 to 5 at ss fell from a mean of
    2.61 to 1.15 ps, and the row's worst at ss from 3.72 to 3.13 ps (c67dc84). The tail node now dips
    to 58 mV at ss on each hand-over (196 mV before). Three lines a selection device (144 more lines)
    gave a mean of 1.82 ps and an estimated worst of 3.19 ps: not taken.
103. **ck0's spine carried more load than the other three** (ser16to4's clock input): the pad's UI 0
    came out 0.12 ps shorter and UI 3 0.22 ps longer than the detector's model on average at ss.
    Fix: a copy of ser16to4's clock input buffer on ck90, ck180 and ck270 inside mux4 (e0fedba); the
    averages now agree within 0.07 ps and the nominal detector's offsets halved. The row's worst at ss:
    3.10 ps (seed 4, -4 ps), still over 3 ps (signoff/pending); the detector's own view leaves up to
    2.3 ps of it, from its comparator's offset (-5.2 mV at seed 4) and the 0.75 ps trim step.
104. **The DC pair leaves saturation on boosted edges.** At boost code 7 the booster pulls the low
    pad to 0.154 V at ss and 0.12 V at tt and ff; the DC pair's on device then sits 240 mV under its
    Vdsat at ss and 37.5 % of the pattern below it (52.5 % at ff), against +49 mV at code 0
    (`headroom_dc_pair_mv`, the blocks stage's probes of 7708aa8). Cause: the class-B booster sinks
    from the same pads, whose common mode swings 170 mVpp. Open (signoff/pending).
105. **Tails in triode at ss, code 7:** the pre-driver's three at -74, -49 and -65 mV of Vds - Vdsat,
    mux4's at -67 mV, the DC driver's at -56 mV (the same run). Cause: the bias lines are made for
    squeezed drains at 0.665 V. Open (signoff/pending).
106. **The DC swing needs an exact reference current.** With 95 uA into iref the swing is 293.0 mVppd
    at ss, 7.0 mV under 300 (the tail follows iref, 6.27 to 5.97 mA, and the margin at 100 uA is 7.8
    mV). Printed as information (`swing_mvppd_iref_low`); a trimmed reference or about 2.4 % more tail,
    which costs boost at code 7, would hold it. Open (signoff/pending).
107. **`[vdsat]` is not the saturation voltage's name in this kit's BSIM-CMG model**: ngspice only warns
    "not available". Its name is `vdssat`. ngspice also writes `let` vectors to a raw file as `name`,
    `v(name)` or `i(name)` by their type. Fix: the probes read `vdssat`, and the reader tries each form.
108. **term and pad_esd were characterised over 0.35 V to vdd, while the pads reach 0.12 V.** Fix: their
    decks sweep from 0.10 V: term's incremental resistance at 0.10 V is 2.1 % (tt), 4.6 % (ss) and
    0.8 % (ff) over its value at 0.6 V; pad_esd leaks at most 11.9 uA at ss (e4818f8).
109. **The booster was not at rest: 2.56 to 2.90 mA at code 7, 41 to 44 % of the DC tail** (drv_op,
    ss / tt / ff). The vhp replica, a 250-fin diode, had its drain at 0.17 V while the booster's drains
    sit at the pads, and the booster's rvt inverters saw a CML low of 0.33 V against a threshold of
    0.35 V (0.85 mA static at ss, 1.88 mA at ff). Fix (6b6f277, 65af5da): vhp from a replica unit with
    its drain held at a pad-like 0.39 to 0.41 V by a follower loop, and the pre-driver's tail line at
    12.5 uA a fin over doubled tails, whose lower CML low takes most of the inverters' static current
    (0.28 / 0.36 mA at ss / tt; 1.95 at ff, unchanged). The rest is now 1.46 / 1.62 / 1.79 mA, 23 /
    25 / 27 % of the tail: over the 10 % aimed at (signoff/pending). The replica's drain explained
    only 10 to 20 % of it; the density itself sets it, because on 1010 the gate peaks only 0.25 V over
    vhp, so rest current and boost move together (drv_boost at ss, code 7: 6.5 % of the tail gave
    4.74 dB, 11 % 5.47 dB, 20 % 6.11 dB, 23 % 6.25 dB, against boost_high's 6 dB).
110. **A vhp follower that could only pull up.** With a 50 uA sink, vhp fell from 0.088 to 0.04 V during
    the boost run, and the boost at code 7 at ss lost 2 dB. Fix: a 180 uA sink and 0.1 pF on the
    replica's drain.
111. **A pmos copy with no headroom.** The pre-driver's 25 uA-a-fin line put its replica at 0.53 V at
    ss, leaving the pmos copy 0.13 V: it gave 84 uA (105 at tt), and the tails carried 77 to 80 % of
    their current. Fix: the line at 12.5 uA a fin over doubled tails (40 / 180 / 880 fins); the last
    stage carries 9.85 mA at ss (8.44 before).
112. **A lower pre-driver common mode squeezed the DC tail.** 660-fin tails on the former line lowered
    the common mode by 45 mV, but the DC tail's drain fell to 0.23 V, the swing to 303.5 mVppd and the
    boost at code 7 to 6.04 dB at ss. Not kept.
113. **A CMOS stage ahead of the booster's inverters** (full CMOS levels, no crowbar current) delayed
    the booster's pulse by 11 ps and cost 1.1 dB at code 7 at ss (1.4 dB with 450 fF filter
    capacitors); nmos_sram inverters in place of nmos_rvt cost 0.33 dB. Not kept.
114. **Less rest current grew the step from code 5 to 6** to 1.82 dB (ss) and 1.83 dB (tt). Fix: units
    5, 6 and 7 of 321, 510 and 858 fins (251, 540, 898 before; 2248 in all), which gives largest steps
    of 1.70 / 1.70 / 1.72 dB (tt / ss / ff).
115. **The pre-driver was not sized down to save energy.** A smaller booster inverter (400 + 1600 fins)
    cost 0.15 dB at code 7 at ss, and taking its load off the pre-driver with a CMOS stage failed on
    boost (note 113). The lane at tt draws 0.861 pJ/bit with these changes (the CI run of 29bba93; 0.848 in
    that of 78d82a0), over the 0.65 aimed at (signoff/pending).
116. **The output impedance was judged at the offset-free code only.** The blocks stage printed
    zout_ohm at the code found with no mismatch; with 15 mV on every transistor of cmp and rcal_rep,
    the seeds at ss landed on codes 27, 25, 27, 25 and 27, and the low pad at 27 read 46.84 ohm, under
    47. Fix: the logic trains on each seed's replica table and comparator offset, and zout_ohm is
    judged at every seed's code as well (203c632).
117. **The calibration was centred on term alone.** The pad is term in parallel with the driver
    (about 1.5 kohm at ss, 3 kohm at tt and ff), so the pads sat 0.7 to 1.6 ohm under 50 at term's
    best code. Fix: an unequal reference divider, its ratio kz the one centring parameter in rcal_rep
    (+0.48 ohm of pad impedance a +0.01); 1.019 with the present driver, the middle of the window
    1.011 to 1.027 that holds every seed within 48.5 to 51.5 ohm (83a8676).
118. **The replica read 0.81 ohm high at ss** from its power gate's 68 mV drop, which its switches lost
    as gate drive. Fix: a 3840-fin header (960 before) and an 8+8-fin gate driver: 0.41 / 0.15 / 0.05
    ohm less at ss / tt / ff, for 45.5 uW of gated leakage at ss (11.5 before). The rest of the
    tracking error is the drain voltage the replica works at.
119. **The offset bench's bracket assumed vhalf = vtop / 2**, which no longer holds with kz. Fix: the
    bracket is centred with vtop from the replica's table; the seeds' offsets are found by bisection
    alone, eight steps from +-20 mV (the same offsets at ss, 97 CPU-s for five seeds instead of 123).
120. **A larger comparator met the UI spread at ss but broke the detectors' settling checks.** The
    detector's comparator offset (up to -5.2 mV at seed 4 at ss) comes mostly from its latch's draws:
    with them set to 0 seed 4 read +0.42 mV. A pair of 64 lines a side with a latch of 24 lines (624
    fins against 300) read -2.16 to +3.17 mV in the calibration and -1.25 to +3.44 mV in the detector,
    decided in 111 ps at ss, and gave a worst UI spread of 2.75 ps at ss (the tree of b3c6725), 2.13 ps
    at tt and 1.78 ps at ff (the tree of 83a8676). But its input capacitance (2.6 fF a side with the
    strobe low, against 1.3) slows the detector network's last node: the nominal detector needs a
    4.48 ns step window (3.84 before), and the lane stage's and the logic bench's detector runs
    (pd_xor with cmp alone) then stop on "the level does not settle within the window" at ss. Not
    kept; the windows of those runs are the next step. A pair of 128 lines a side stopped on a time
    step too small at ss.
121. **The model no longer agrees with the transistor lane at ss: 31.5 % against at most 20 %** (the
    CI run of 29bba93; the row model_agreement, met before, fails CI). The lane's far-end eye at ss
    fell from 117.8 mV (the CI run of 78d82a0) to 98.8 mV, while the model's on the same bits rose
    from 105.5 to 129.8 mV; at tt and ff they agree within 0.9 %. Lane stages at ss on 29bba93 with
    mux4 as it was before its resize (4fe2065's mux4.sp) and with the resize but without the spine
    balance (c67dc84's) read 105.0 and 105.6 mV against the model's 129.8 (23.6 and 22.9 %; scratch
    runs of 2026-12-20, transistors): the spine balance costs the lane 6.8 mV at ss, and the rest of the
    loss comes with the driver's and the calibration's changes (notes 109 to 119). The driver's own pulse
    response does not explain it: drv_prbs (PRBS7 through the driver alone, fed by mux4 and the
    clock path) at ss reads a worst superposition error of 4.6 % at code 7 (rms 1.9 %) against 13.5 %
    on 78d82a0's driver, and 8.1 % at code 0 against 6.3 %; its pad eye at code 7 rose from 307.0 to
    313.0 mV (at tt, code 7: 18.3 % against 13.5 %; scratch runs of 2026-12-20, transistors). Cause
    not found and not yet fixed. What the lane has and the driver's benches lack is the serialiser,
    the corrected clocks on the lane stage's short corrector model (trims 16 / 12 / 17 / 12 at ss,
    16 / 13 / 17 / 13 before) and the channel; the next step is the lane's own UI widths at ss against the model's
    even UIs, with and without the spine balance.
122. **Cause of note 121: the DC driver compressed on dense data at ss, and the driver's step
    responses do not see it.** Lane stages at ss on 60b7583 with one part of the driver taken back
    at a time (scratch runs of 2026-12-20, transistors, termination 25, boost 6, lane eye and
    model on the same bits): rcal_rep of 0f6d046 (the calibration before kz), 98.3 mV and 129.6 (31.9 %); the
    wide nets' wire loads taken out, 99.1 and 130.0 (31.2 %); booster.sp of 0f6d046, 98.0 and
    129.6; 4 pF on vhp instead of 1, 97.8 and 130.2; the pre-driver and its bias line of 0f6d046, 98.8 and 112.1 (13.5 %); the pre-driver,
    the bias block and the booster of 0f6d046, 109.3 and 105.6 (3.4 %); every circuit of 0f6d046,
    117.8 and 105.5, as in its CI run. So the stronger pre-driver of 6b6f277 raised the model's eye
    by 17.7 mV and the lane's by nothing. A best linear fit of the lane's own far end (27 cursors
    over its 250 bits) predicts 120.0 mV where the lane reads 98.8 (at tt 131.8 against 129.6), so no
    model built on step responses could agree; the fit's residual grows along the chain, 0.1 % of
    the main cursor at mux4's output, 1.1 % at the pre-driver's, 2.3 % at the booster's gates, 3.2 %
    at the pads and 4.1 % at the far end, and it follows the product of three successive bits (runs
    larger, alternations smaller than linear). Probed in the lane: dcdrv's tail node fell from 0.26
    to 0.14 V at every crossing of pre_p and pre_n (its pair's sources follow the crossing level, half
    a swing below the high level), so the tail went into triode at each transition and the DC current
    sagged with the density of transitions. A capacitor on that tail node proved it: 1 pF gave the
    lane 110.2 mV and the model 0.3 % off it, 3 pF 112.7 mV and 1.9 %; but 0.5, 1 and 2 pF cost the
    pads' return loss 0.5 to 1.2 dB (9.26 to 9.93 dB, under the specification's 10 dB at every corner,
    and with 20 ohm in series with 1 pF 9.88 dB at ff) and took the boost at code 0 to +0.13 and
    +0.24 dB at ff: not kept. Fix: predrv's last stage loads 36 -> 30 ohm, the same current with a
    smaller swing and a shallower dip: the lane at ss 106.1 mV, the model 14.0 % above it (32 ohm:
    104.9 mV and 19.8 %); the blocks rows held at every corner (boost at code 7 at ss 6.24 dB,
    return loss 10.36 dB; scratch runs of 2026-12-20). The isolated-step model still reads high at
    ss while the driver compresses; the headroom item in signoff/pending stays. Note 123 took it
    to 32 ohm.
123. **30 ohm on predrv's last stage broke the lane at ff.** The CI run of dc169d7 (stopped once it
    printed it) read the lane at ff at 93.9 mV against 164.4 with 36 ohm, the model 23.4 % above it
    (the lane's own best linear fit 108.1 mV, its residual 12 mV rms against 2 to 4 elsewhere): a
    second compression that the lane stage at ff, not run before that CI, would have shown. Lane
    stages at ff with 32, 33 and 34 ohm read 140.9, 151.4 and 156.6 mV, the model within 1.0, 0.8
    and 0.2 %; at ss 34 ohm read 102.4 mV and 24.1 % (scratch runs of 2026-12-20, transistors). Fix:
    32 ohm, the one value of these that holds the agreement at ss (19.8 %) and ff; the margin at ss
    is 0.2 %. The cause at ff (the smaller swing against the booster inverters' switching point is
    the first suspect) is not probed.

## The model's channel input, its closed eyes and jitter, and the logic for the chip team

124. **BOOST.valid stayed set across a retraining.** The register block never cleared BOOST.valid, so
    a second training's boost step saw the old valid at once and applied the old code without
    waiting for the model's new choice; a retraining whose code was never written ended with no boost
    time-out flag. Fix: a start clears valid when BOOST was not written after the last training ended
    (a code written before or during a training is that training's; one written between trainings is
    kept). The logic bench's retrain case (tt model) checks a training and three retrainings: valid
    reads 0 from the start until the new code is written; with no write the step times out to code 0;
    a code written before the start is kept. The old register block fails 7 of its checks, and one
    that cleared valid at every start fails 6 (the logic bench, Icarus on the models, 2026-12-21).
125. **The model chose code 0 with no word when every code's eye was closed** (the ladder scaled to
    24 dB: code 0 at an estimated BER of 0.34 and -208 mV, code 7 at 6.8e-5 and -24 mV). The choice
    took the widest eye, and with every width 0 the tie went to the lowest code. Fix: where no eye is
    open at the target, the model takes the code of the lowest estimated BER at its best phase and
    says so in one line; the climb orders codes the same way (bandboost/model.py, (5b)). On the ss
    step responses through the project channel scaled to 24 dB it now chooses code 7 (BER 2.5e-4,
    -31.9 mV). Three smaller faults of the statistical eye were mended with it: the width and the
    height were taken at probabilities a factor of 2 apart (the height's contours now sit where each
    tail reaches twice the target, the bathtub's measure); the eye left out the corrector's
    deterministic jitter (now a dual-Dirac of the worst seed's UI spread after correction, each
    corner's stated figure); and only three precursors were used (now extended while one exceeds 1 %
    of the main cursor; the project channel still needs three at every code). On the same step
    responses (model_bench at each corner, model on transistor step responses, 2026-12-21) the chosen
    codes stayed 5 / 6 / 6 at tt / ss / ff, and the chosen code's width fell from 0.705 / 0.717 /
    0.683 to 0.655 / 0.644 / 0.626 UI, its height from 88.2 / 92.2 / 104.4 to 87.9 / 91.2 / 103.9 mV.
126. **Share before t = 0 did not tell a causal file from a non-causal one.** A causal line read
    0.12 % of SDD21's impulse before t = 0 and its linear-phase copy 0.63 % on a 10 ns period. Fix:
    the share is measured before the arrival, the delay fitted against the minimum phase (8g):
    0.13 % against 6.8 % (tests/test_touchstone.py on the cases of tests/cases/touchstone).
127. **A linear phase below a file's first frequency is itself not causal.** It made the causal line
    written from 500 MHz read 1.4 % before its arrival and be repaired, its pulse 1.35 % off. Fix: the
    minimum phase of the extended magnitude below the first frequency, plus the fitted delay (8a):
    0.09 %, not repaired, the pulse 0.46 % off the same line from 10 MHz.
128. **A held reflection made the channel active at DC.** Holding SDD11 below 100 MHz (0.067 against
    0.015 at DC) gave a largest singular value of 1.03 at DC; clipping that point moved the far end's
    settled level 0.75 % against the rest of its step, and the tail check refused the file. Fix: the
    reflection at DC is bounded by 1 - |SDD21(0)| (8b).
129. **1 GHz steps wrap the phase unseen.** The project channel turns 6.6 rad a step at 1 GHz steps,
    which reads as a 45 ps delay, so the phase-step check passed it. Fix: the far end must also
    settle within three quarters of the file's own period 1 / step (8e); such a file is refused with
    that reason.
130. **The DC loss of a file that starts high: not fixed.** The project channel's loss falls from
    1.8 dB at 500 MHz to 0.13 dB at DC through a knee its skin cells put near 200 MHz (their fit band
    starts there). A fit a + b sqrt(f) + c f from 500 MHz (8a) sees none of it and reads 0.84 dB too
    lossy at DC, its pulse 18.5 % of its peak off (a causal line of plain skin and dielectric loss
    from 500 MHz reads within 0.05 dB and 0.46 %). A fill of the missing band chosen to make the
    response causal landed within 0.001 dB from 100 MHz but was ill-conditioned from 500 MHz and was
    not kept. The test stays in as a listed miss (a strict xfail in tests/test_touchstone.py) and the
    item stands in signoff/pending (touchstone_low_start).
131. **A generated clock at clk_word_o stopped the clock-tree step** (CTS-0114, "overlaps a previous
    clock"): the port hangs on the word clock's root net. Fix: the SDC makes clk_word_out only after
    the tree, when flow/post_cts.tcl sources it again (scratch flow runs to the clock-tree step,
    2026-12-21).
132. **The bus counted from the forwarded clock at the tree's root failed hold: 219 endpoints,
    -224 ps**; the repair added 27 % of area in hold buffers and still left -46 ps. The tree step
    leaves the port on the root net, a whole tree (3 buffers, 165 ps at slow) ahead of the word
    registers. Fix: flow/post_cts.tcl moves the port to the nearest leaf net of the word tree, so the
    switch side gets each edge when the word registers do.
133. **With the port on a leaf, the bus timed on clk_word_out still failed hold: 219 endpoints, 498
    buffers, -15.6 ps left.** OpenSTA credits no clock-reconvergence pessimism across a generated
    clock at a port (0 ps, against 110 ps through a reference pin), and the flow's early clock paths
    run far faster than its late ones (20.3 against 36.9 ps on clkbuf_0_ckw_i). Fix: the bus counts
    from clk_word at the pin that drives clk_word_o, the same edge; no hold violation after the tree
    (the SDC's header gives the reason).
134. **A plain copy of the divider flop as the 32:16 stage's phase flop was merged into it by Yosys**
    (the same next-state logic), which put the clock back on a data pin. Fix: the phase flop holds
    the divider's complement, and the divider's next state is taken from it, so div_q drives only
    clock pins and the port.

## The UI detector at the pads, and the whole data path under mismatch

135. **The clock-side detector never saw the pads' errors.** pd_xor built its pulses from the clock
    spines, so mux4's own UI errors and the driver's never reached the trims: at ss seed 4 the
    corrector's model predicted 1.82 ps where the pads read 3.05 ps. Fix: the detector moved to the
    pads (pd_sense, a divider and two RC sections into cmp); the logic sends 1100, 0110 and 1010 and
    their inverses from its own word source and takes the middle of each pair's turn codes, which
    cancels the comparator's offset. pd_xor left the design.
136. **pd_sense's first cut did not scale its passives** (bare R and C values), so its divider and
    time constants would not have moved with the corners. Fix: every R times res_scale and every C
    times cap_scale, and each resistor's parasitic capacitance (0.1 fF a kohm, an estimate) drawn
    between its two halves.
137. **A DC deck of cmp sat metastable.** pd_dc read cmp's supply as 54 / 37 / 84 uW (tt / ss / ff)
    with the strobe low: at the operating point the NAND latch settled half way (pe at 0.30 V) and
    its output inverter conducted about 39 uA. Fix: cmp's supply is read after a decision, over the
    last 5 ns of the kick-back run: 0.06 / 0.50 / 0.03 uW.
138. **ngspice's control-language `if` compares numbers, not words**: `foreach s one zero mid` with
    `if $s = one` never matched, and the three DC states came out the same. `alterparam name = value`
    with spaces did not apply either. Fix: the states are set one after another with
    `alterparam st=...` and `reset`.
139. **A `.param term=...` was refused by ngspice** ("Undefined parameter [term]"), next to a
    subcircuit named term. Fix: the UI deck's parameters are named code_term, code_boost and
    code_trim*.
140. **A `.csparam` of 255 reached the control section 2.8e-14 low**, and drv_zout's code mask
    dropped boost code 0 (the blocks stage at ss stopped: "no point zr_0_one_p_plus_v"). Of 0 to 32,
    64, 128 and 255 only 255 did; instance lines read all exactly. Fix: the mask is rounded first
    and walked by doubling; every code bit is floor((c + 0.5) / 2^k) - 2 floor((c + 0.5) / 2^(k+1));
    flags compare with 0.5; tests at every code and at codes 1e-9 off.
141. **The trim searches' range.** Each search must find its turn inside 0..31; V2 takes up the
    quadrature error first (about 8 codes of the pair at +-4 ps), which leaves less room for the
    second pass's V1 searches. The logic bench's planted cases were first 8 mV of offset and 3 ps of
    distortion, and both timed out on a stand-in model at 0.5 ps a code. Fix: plants of +-2 mV and
    1.5 ps, and the bench refuses a training whose rule times out on its model. On the corners'
    models a visit first times out at a comparator offset of +-8.2 / +-12.3 / +-5.2 mV (tt / ss / ff)
    and at a distortion of 7.5 / 11.9 / 4.6 ps (logic bench models).
142. **A reading exactly on the comparator's offset.** Equal phases and a zero offset put readings on
    it; the tb's settling node then decided by the side it came from, the emulation by ">", and they
    disagreed. Fix: the tb counts every strobe whose node and settled reading lie on different sides
    of the offset (check pe_strobes_settled), the settle count is 20 time constants (9.5 before), and
    the filler corrector has a 0.37 mV offset.
143. **The emulation's TURN image after a later pass's time-out** kept only complete pairs, while the
    RTL keeps each search's last turn. Fix: the emulation keeps the registers' image; TURN is cleared
    at start.
144. **The driver's distortion under the flat rule.** One 15 mV draw on a wide pre-driver pair
    written as one line skews every 1 against every 0 by 0.8 to 0.9 ps: a 1010 spread near 1.8 ps
    from one device, which no trim moves (scratch pad runs at ss, transistors). Fix: predrv's pairs
    as 20 unit devices a side and dcdrv's as 10, the same fins, each unit its own draw, as a
    common-centroid array averages them (the headers say so); a nominal pad run moved every crossing
    by -0.0004 ps. Cost: bandboost_tx from 825 to 957 device lines, a pad run 35 % more CPU.
145. **A pool worker survived SIGTERM**: concurrent.futures took a job's SystemExit as its result,
    so a worker told to stop went on to its next job with its ngspice running. Fix: the worker's
    SIGTERM handler kills its children and exits at once (a test).
146. **The trims trained at the lane's boost code timed out at ff** (not kept). With the order
    termination -> boost -> trims, the detector at the pads sees the lane's configuration, and at ss
    each seed's model, made from its pad run at the starting trims and the lane's codes, placed the
    UI positions within 0.46 ps of the transistors'. But at ff, boost code 6, seed 2's pads averaged
    33.3 mV on 1010 and 44.0 mV on 0101: 27 mV of pad offset from the booster's rest currents under
    mismatch (they sit near threshold), which pushed the 1010 visit about 7 codes of the
    trim90 / trim270 pair past its centre; trim270 reached code 0 and the visit timed out (the
    corrector stage at ff of 10b068e, transistors). At ss the worst value was 3.243 ps (seed 1, -4 ps),
    against 3.093 with the models at reference trims and boost 0. Fix: the order termination -> trims
    -> boost, as before; the seeds' pad runs at the starting trims stay, at boost code 0, and the
    judged decks run at the lane's codes. (The register rule that this order needed, a BOOST code
    spent only from the boost step on, went with it.)
147. **The trims trained at boost code 0 timed out at ff on seed 2 (+4 ps), and the corrector bench
    stopped.** Seed 2's comparator offset is +3.55 mV at cmp's inputs; at ff a trim code is about
    0.45 ps, so each visit's pattern and inverse turned 13 to 16 codes apart (V0 21 / 5, V1 22 / 7,
    V2 11 / 4) on the first pass, which found its codes. The second pass started where V2 had left
    the pair (trim270 near 5), and V1's and V2's inverse searches walked trim270 to code 0 and timed
    out (the corrector stage at ff of 7774306, transistors; the emulation on the seed's model agrees).
    The bench raised on the time-out, so ff printed no value. Fix: one pass by default (SETTLE.rounds'
    reset 1): the visits are decoupled in their order (V2 moves b1 and b3 together and keeps V1's
    b3 - b1), and on the other 28 seeds and signs of the three corners a second pass moved one trim
    by one code twice; a two-pass case stays in the logic bench. And a time-out is judged as the lane
    would carry it: the deck runs at the trims the logic left, with the flag beside the value. At ff
    seed 2 then trains (16/8/13/7 and 16/22/13/21, no time-out; the corrector stage at ff of 532e130).
148. **The UI spread at ss is 3.24 ps (seed 1, -4 ps): not fixed.** The models made at the starting
    trims place the UI positions within 0.46 ps of the transistors', but the rule leaves boundary 3
    late in all ten cases at ss (UI3 short by 0.14 to 1.34 ps): V1's turns were 21 (pattern) and 19
    (inverse), and (u_p + u_i) >> 1 gave 20, where 19 would leave UI 2 and 3 at +0.26 / -0.20 ps instead
    of +1.33 / -1.27 (the seed's model). Two even turn codes say only that the balance lies within a
    code, and the rule takes the upper one; V1 and V2 both move trim270, so its share adds. A trim step
    of about 1 ps at ss makes that code most of the spread. Breaking the tie the other way helps some
    seeds and hurts others, and was not made.
149. **The UI spread at ff is 3.54 ps (seed 2, -4 ps): not fixed.** Its positions are within 0.52 ps,
    but its pulse-width distortion at the lane's boost code 6 is +1.64 / -1.63 / +1.19 / -1.12 ps
    (the corrector stage at ff of 532e130): the booster's rest currents under mismatch unbalance the
    pads by about 27 mV at code 6 (note 146), and an offset moves a rise's crossing one way and a
    fall's the other. The trims correct positions, not distortion, and the detector cancels both
    alike. A booster whose rest current does not unbalance the pads is the lever (the driver's own
    work).
150. **The blocks stage stopped in CI: the headroom probes named devices that had become arrays.**
    drv_boost.sp saved `@n.x1.xdc.n1[vdssat]` and drv_op.sp read `@n.xdc.n2[ids]`, but dcdrv's pair
    and the pre-driver's stage-3 pair are now arrays of unit devices (note 144): ngspice refused the
    vector ("RHS ... invalid") and every row of the blocks bench gave no value (the clean-clone CI run
    of 36eb93e, SIGNOFF FAIL; the corrector and lane stages, which run no probes, passed). The bench
    that ran the driver decks with the detector's load had no arrays, and the branch with the arrays
    ran no blocks stage. Fix: the probes take unit 0 of each side (the units are the same devices on
    the same nodes with no mismatch; its ids is the same share of each side's), and drv_op sums the
    ten units of the off side; drv_bench.py margins at ss reads them again (-237.5 mV on the DC pair
    at code 7, as before the arrays).
151. **A fault's rerun stopped in drv_zout: cmp's operating point.** With the whole phase_det on the
    driver decks' pads, the DC driver's fault (its tail typed 375 fins) gave drv_zout no operating
    point ("timestep too small; trouble with node vdd_pd#branch", the faults stage of the CI run of
    edb985b): cmp's latch sits metastable at a DC point with its strobe low (note 137), and the fault
    stopped with an error instead of failing dc_swing. Fix: the driver decks carry pd_sense, the part
    of the detector the pads see, with 3 fF a side at its outputs for cmp's inputs (an estimate of its
    input pair's gate); behind pd_sense's 19 kohm cmp does not reach the pads, and a boost run costs
    13 to 20 % less CPU without its 121 transistors. The fault's patch takes the DC driver's arrayed
    pair as context (it changes the tail alone, as before).

## A driver that stays linear through its boosted edges, and a model that knows its memory

152. **The pads undershoot further at boost code 7 with the T-coil in tx_drv** (information; no row
    fails). The lowest pad is 0.046 / 0.086 / 0.078 V at tt / ss / ff, against 0.151 V at ss on the
    same decks without the coil (the blocks stages on c829d47, transistors): the coil rings the pad
    after each boosted edge, and at ss the DC pair's time below its Vdsat rises from 39 to 45 % of the
    pattern, the pads' common mode from 183 to 211 mVpp. term and pad_esd are characterised down to
    0.10 V only. The lane at ss on it: 0 errors in 254 bits, eye 120.31 mV (106.5 before) and the
    model 143.56 mV, 19.33 % above it (17.81 % before): the model's eye grew more than the
    transistors'. Not sized away (a coil picked to hold a figure would be a tuned value): the DC
    driver's sag and the model's memory are the levers (notes 153 on).

153. **The model missed the driver's memory** and read the ss lane's eye 17.8 % high (the CI run of
    0c97499: transistors 106.5 mV, model 125.5 mV). Its steps were taken after 16 equal bits, but under
    the booster's edge the DC pair goes into triode: at ss, boost code 6, an edge one UI after another
    is 14 mV (of 312 mV) below the after-run edge half a UI after its boundary, and 20 mV below 1.5 UI
    after (drv_boost's isolated bits, transistors). A pulse fitted to the lane's PRBS run alone read the
    eye 13.5 % high, 7.6 % with ten third-order products: a fit to one pattern is not the driver's
    memory. Fix: after-edge steps from isolated bits in the boost runs (...000 1 000..., ...111 0
    111...); each edge takes its set in the superposition (bandboost.model (7c)) and in the
    statistical eye's four-state pass (bandboost.stateye (3b)); the lane comparison places each edge by
    the corrector model's UI widths at the trims the logic found and takes the lane's own history. On
    the same raw files (lane stages outside signoff, transistors for the lane, model for its eye):
    ss (0389e8e, code 6) 17.80 % with one edge set, 1.55 % with both, 3.87 % with the widths too; the
    model then chose code 7 at ss, where the lane read 132.77 mV and the model 2.58 % from it; tt
    5.48 %, ff 4.84 % (d4451bf). What is left at tt and ff is between the bench and the lane: the
    lane's pads carry 2 to 4 % more swing than drv_boost's steps in the first two UIs after an edge,
    after-run edges as much as after-edge ones.
154. **A step record held the next edge's start.** The first cut of the isolated bits ended each
    record at the next edge's boundary, and at codes 6 and 7 an edge crosses before its boundary: the
    after-edge rise read wrong. Fix: one UI more of run after each record (16 bits, not 15).
155. **The statistical eye's height search is fragile at near-ties** (not fixed; no row reads it so).
    It looks at a few candidate phases (bandboost.stateye (8)); on a flat eye (a through channel with
    the dual-Dirac jitter) the pick among near-equal phases follows round-off and the height moved by
    4 mV in a test of the model on a through. On the project's channel the eye has one clear peak.
156. **The DC current sags through the boosted edges (dcdrv): not fixed.** The blocks stage's PRBS
    runs (drv_prbs, transistors) read the DC pair's current per UI: at ss, boost code 6, without the
    coil and with 32 ohm loads, 9.37 % lost in the worst UI and 4.21 % on the PRBS7 mean; 3.3 % from
    the crossings alone at code 0. Cause: the tail's current follows its drain voltage well above its
    Vdsat (the 735-fin tail at ss loses 7.6 % from 0.267 to 0.183 V), and under a boosted edge the on
    pair device becomes a closed switch that drags the tail node down with its falling drain. Three
    attempts at ss, code 6, with the T-coil (8.83 / 4.02 % before them): the pre-driver's loads at
    28.4 ohm (a smaller swing, a shallower crossing dip) 8.09 / 3.33 %, every row met at tt, ss and ff;
    the DC tail at a quarter of the fin density (2940 fins) 9.91 / 4.35 %, the DC current rising to
    6.83 mA; the DC pair at half its fins 13.3 / 6.1 %, the tail 86 mV into triode. A steady current
    needs the drains' lowest level near 0.45 V, a boost code of about 3 at ss at 0.665 V. Kept: the
    rule's 29.3 ohm loads (note 157), 8.31 % worst and 3.51 % mean at ss code 6 (blocks stage, 
    a153636, transistors).
157. **The pre-driver's load rule: the booster's class-B boost tracks the inverters' high level
    steeply.** The rule (circuits/predrv.sp) takes the least R whose swing fully switches every stage
    the last stage drives. With the booster's inverter held to 90 % of vdd it gave 27.55 ohm, and the
    boost at code 7 at ff fell to 5.71 dB (boost_high fails, at least 6): the class-B pair's gate rests
    near threshold, so its current is near exponential in the step the inverter's high level sets
    (ff code 7: 5.71 / 6.56 / 8.70 dB at 27.55 / 28.4 / 32.6 ohm, blocks stages with the T-coils). At
    99 % it gave 32.6 ohm, whose lane at ss read 20.61 % from the model of that time (one edge set).
    The rule now holds each driven stage within 2 % of its full swing: the DC pair's 1 % of current
    on its off side is 2 % of its swing, and the inverter's step within 2 % of the rail, 29.3 ohm (the
    window 29.3 .. 40.4 ohm, ss at both ends). The share was settled after the other two had each
    broken a row; the same share for both stages is its reason, and the history stays in predrv.sp.
158. **A reset style with fewer set/reset flops did not shorten the flow** (flow/run.sh, scratch runs
    of 2026-12-21). The registers written before they are read lost their asynchronous reset: the
    sequencer's search counters and start codes (40 flops) and the PRBS generators (38). The routed
    logic went from 433 to 355 set/reset flops, 435 to 357 tie cells, 3,394 to 3,248 cells, 3,447 to
    3,300 nets and 433 to 426 um^2; routing still ended at 0 violations, and the logic bench printed
    the same 1,388 figures. Detailed routing went from 615 to 576 CPU-s and the whole flow from 863 to
    817 (1 thread each, side by side: 5 % less). Cause: the router's first passes follow the die's area
    and its nets, which moved by 2 to 4 %, and the plain flop the stock synthesis picks, DFFHQx4
    (0.365 um^2), is nearly the size of the set/reset flop (0.379 um^2): each register saves only its
    tie cell and an output inverter. The 32:16 stage's output flops keep their reset: the whole-lane
    deck resets the logic before its first clock pulse, and an unreset d_o would read X (0.5 vdd at
    the deck's bridge) for 40 ps. No fix for the cost; the changes stay, each right on its own.
159. **A judged UI deck at ff, boost code 7, was refused as not settled: the vhp line moves with the
    booster's activity.** With the T-coil and the pre-driver's 29.3 ohm loads the model chose boost code
    7 at ff, and the corrector stage stopped: seed 4's judged deck at +4 ps read 1010 widths that moved
    by 0.378 ps from one period to the next (the bench refuses more than 0.3; the corrector stage at ff
    of 2026-12-21 on 6f6bcf3, transistors). Cause: the booster's high-pass filters return to vhp, the
    bias block's source follower with a 180 uA sink and 1 pF. When the pads start to switch from the
    deck's operating point (static words), the filters' kicks pull vhp from 234 mV to 107 mV at 0.84 ns,
    and it settles near 157 mV from about 1.2 ns: 77 mV below its static level, so the booster's rest
    and boost depend on the data's activity, a memory of about a nanosecond that the model's step
    responses (after 16 equal bits, and after one edge) do not carry. The same deck with its words held
    read widths within 0.12 ps of their settled values from 1.48 ns on. Fix in the bench: a deck at a
    boost code above 0 reads both windows a word period later (ui_bench.BOOST_SETTLE_S; about 28 % more
    CPU for each judged deck). Not fixed in the circuit: a vhp line stiff against the filters' kicks
    (a lower-impedance follower, or a sink that follows the booster's code) is left open (pending,
    drv_vhp_activity).
160. **CI's CPU rose against the run before, on a machine that ran slower** (not fixed; pending,
    ci_aim). The clean-clone CI run of 1004c72 passed (SIGNOFF OPEN, every binding row met but the UI
    spread) in 42.8 minutes and 15,299 CPU-s, against 18.0 minutes and 6,156 CPU-s for 0c97499's. The
    benches whose work did not grow took 2.0 to 2.3 times their CPU-s of that run (the flow 982 against
    422 with 5 % fewer nets, its fault 910 against 449, the logic bench 231 against 99), and 0c97499's
    own blocks stage at ss rerun alone took 698 CPU-s against its CI's 375: the machine ran about 2.2
    times slower in CPU-s. Scaled by that, the run is about 6,950 CPU-s, some 13 % over. What was added:
    the driver's PRBS runs (two a corner, in the lane stage so that the faults' reruns skip them; cut
    from two PRBS7 periods at a 1 ps step to one at 2 ps, 223 to 105 CPU-s at ss code 7), the isolated
    bits of the model's after-edge steps in every boost run (+37 % a full run, of which the 1010
    settle's cut from 48 to 16 UI gave back 9 %), and the judged UI decks' windows a word period later
    (+28 % a deck, note 159). The 2-core estimate of this run, 127.5 minutes, is over CI's 120; scaled,
    about 58 minutes.
161. **The fast corner's eye fell with the model's code 7** (information; no row reads ff's eye). With
    the T-coil, the pre-driver's 29.3 ohm loads and the model's memory, the model chose boost code 7 at
    ff (its statistical eye 0.489 UI at 67.9 mV, against 0.445 UI at code 6), and the ff lane read
    109.9 mV of far-end eye (135.9 mV at code 6 in the CI run of 0c97499; the model 103.4 mV, 5.90 %
    below it). The boost at ff is 7.26 dB at code 7 (7.49 before) and the pad's SNDR at code 7 is 22.1
    dB, against 30.0 at ss (the lane stages of 1004c72, transistors): at ff the booster's class-B
    current follows the inverters' high level steeply (note 157), and the pads compress. The model's
    choice carries it (its eye is the widest at code 7); the ff corner's eye is the smallest of the
    three, 75 mV over the specification's 35 mV, which binds at ss alone.
162. **The trims' ties were always taken up, and the logic bench's detector model could not have
    judged a half-code reading.** When a visit's two turn codes sum to an even number, the balance
    estimate is a half code, and `(u_p + u_i) >> 1` took the code above it every time (19 / 24 / 16
    of the 30 visits at tt / ss / ff in an emulation of the RTL's rule on the seeds' corrector models of
    the CI run of 1004c72); at whole codes the pattern and its inverse say nothing more. Fix: bbtx_seq
    reads the balance at half a code, two more decisions with the moved trim (and V2's pair) dithered
    word by word between u - 1 and u, and takes m, m - 1 or (mixed) m from them; the emulation and
    Corrector.detector_v read a half code as the mean of its two codes' readings. The tb's detector
    node was one lag of the settling tau; on a word-by-word dither it leaves a ripple of 14 / 11 / 19 %
    of half the two codes' difference at the strobe, against 1.2 / 0.6 / 2.6 % for pd_sense's two
    sections (a computation on the network's values at each corner's scales, not a simulation), and
    train_ff's half-code reading (38.7 uV from the offset, 107 uV of one-lag ripple) would have failed
    on a ripple the circuit does not have. The tb's node is now the two-section ladder, its time scale
    from the measured settling (within 4 % of the network's own at tt), and a case fails where the
    ripple at a half-code strobe reaches the reading's distance from the offset: the least ratio was
    2.86 (train_ff, 13.5 uV of ripple) in the logic bench of 0d01fc5 (Icarus on the bench's own
    transistor block runs of tt, ss and ff, 2026-12-21). The pattern's own ripple at cmp (12.9 / 7.1
    / 25.0 uV peak-to-peak, pd_sense's header) is not in the tb's model; at ff it would take about
    12.5 uV more of that 38.7 uV.
163. **The datasheet's test read a comment's half as an absolute path.** The whole suite on the
    tree of 860f6a1 (2026-12-21; no file of the datasheet or the RTL changed since fac6ffc) fails
    one: test_datasheet's test_the_sheet_names_no_absolute_path, whose pattern
    `(?<![\w.~$-])/[\w.-]+` takes `(u_p + u_i)/2` and `(f_p + f_i)/2` in rtl/bbtx_seq.sv's header
    (lines 32 and 38, note 162's tie rule, which the datasheet quotes) for paths. Fix: the comment's
    halves are written with spaced slashes, `(u_p + u_i) / 2` (a5a4be3); the test's pattern stands.

164. **The vhp line moved with the data, and its loop rang.** In the drv_prbs run at ff, code 7, on
    21f160d (drv_bench.py prbs, termination 7, transistors, 2026-12-21) vhp spanned 60 to 213 mV over
    the PRBS7 part (153 mVpp; 27 mVpp at ss), each edge after a run pulled it tens of mV down within
    its UI, and at ss its start-up rang +54 / -37 / +8 mV with a period of about 2 ns. Cause: each
    edge the booster's falling gate leads its rising one by about 10 ps (the two inverters trip at
    different points of the pre-driver's swing), so the currents of the filters' two Rh into vhp do
    not cancel: a doublet of charge, up to 66 fC within a UI and 101 fC within a
    nanosecond at ff (the running integral of (g_p + g_n - 2 vhp) / Rh). vhp held it on 1 pF and the
    follower, and the loop (the replica's integrator at yd, about 25 Grad/s at tt, over the follower's
    pole on vhp's 1 pF and the filters, about 2 Grad/s) had a damping of about 0.14; a larger
    capacitor on vhp alone lowers that pole further and rings more. Fix (circuits/bias.sp, its header's
    vhp line): the follower drives vhf, the loop's node (the replica's gate, Cvf 0.2 pF), and vhp is
    vhf through Riso, 100 ohm, with a 250,000-fin pmos_slvt MOS capacitor on vhp (gate at vhp,
    source, drain and n-well at vdd: 13.7 / 16.4 / 20.4 pF at ss / tt / ff, about 725 um^2) sized so
    that 101 fC is 5 mV at ff, half of the 10 mV aim. No DC flows in Riso. The loop sees Riso, not
    the capacitor, at its crossover: with Cyd = Cvf = 0.2 pF its damping is 2.3 / 2.7 / 2.3
    (tt / ss / ff); Riso also damps the series R-L-C that the closed loop's inductive output makes
    with the capacitor (critical at 77 ohm at tt). With Riso at 330 ohm (a first sizing) the start-up
    kick's tail (+8 to +11 mV, given back over 5 to 7 ns) lay over the PRBS7 part: 7.2 / 5.8 / 7.2
    mVpp (tt / ss / ff). With 100 ohm, drv_vhp_pp_mv_code_7 = 5.11 / 4.19 / 6.30 mV (drv_bench.py
    prbs at tt, ss, ff on 5eb245f's circuits, terminations 15 / 25 / 7, 2026-12-21, transistors; 140 /
    139 / 152 CPU-s).
    The loop (benches/blocks/bias_bench.py, the booster at code 7 as vhp's load): a +10 uA step of the
    reference current moves vhp by +2.1 to +2.6 mV with no overshoot, within 1 mV in 2.8 to 2.9 ns;
    from idle, no overshoot, within 1 mV in 13.3 to 19.4 ns. The judged UI decks now read at the same
    times at every boost code (note 159's word period dropped): at ff, code 7, termination 7, mid
    trims, +4 ps, no seed, the deck read at those times against the same deck read a word period
    later gave 1010 widths within 0.010 ps and the offset within 0.02 mV, for 89.7 CPU-s against 110.3
    (the former circuit's deck with the late windows: 110.3); vhp there stayed within 159.4 to
    167.8 mV from the operating point on (2.9 mVpp over the 1010 window). The boost rows (the blocks
    stage of benches/lane.py at ss and ff on 5eb245f's circuits, transistors, 2026-12-21, against the
    clean-clone CI run of 1004c72): code 7 7.186 / 7.227 dB (7.240 / 7.257), code 0 -1.537 / -0.634
    (-1.537 / -0.637), steps 0.899 .. 1.638 / 0.879 .. 1.411 dB (0.901 .. 1.651 / 0.859 .. 1.452), DC
    swing 310.9 / 325.2 mVppd (311.0 / 325.9); energy from every supply of the boost runs 0.8139 /
    1.1023 pJ/bit (0.8138 / 1.093: at ff vhp no longer sags while the pads switch, so the booster
    draws 0.23 mW more); the model's statistical eye 128.7 mV, 0.641 UI / 93.0 mV, 0.532 UI at code 7
    (119.9 mV, 0.638 UI / 67.9 mV, 0.489 UI). The lane stage at tt (same circuits): 0 errors in 254
    bits, the far-end eye 173.1 mV and 0.919 UI at boost code 6 (168.2 mV, 0.924 UI), the model within
    0.41 % of it (6.90 %), 0.940 pJ/bit (0.934); at ss: 0 errors in 254 bits, 154.0 mV and 0.856 UI
    at code 7 (151.0 mV, 0.853 UI), the model within 0.94 % (4.09 %), 0.853 pJ/bit (0.852); at ff: 0
    errors in 254 bits, 142.4 mV and 0.823 UI at code 7 (109.9 mV, 0.838 UI), the model 130.7 mV,
    8.18 % below it (5.90 %), 1.176 pJ/bit (1.143). At ff the model's agreement is worse than before
    and over the 5 % goal (within the 10 % aim); not looked into (a third edge set was not built).

165. **mux4's one and zero gates made a UI's pulse-width distortion at the pads; the booster's inverters
    no longer do** (fixed in mux4; the booster unchanged). On bandboost_tx at trims 16, no quadrature
    error, 1010 then 0101 (ui_bench's deck, every domain drawn by the mismatch rule of d97d99a: 15 mV
    a 3-fin unit, a wider line at its array's sigma; transistors, scratch runs of 2026-12-21), each
    UI's distortion (half its width on 1010 less its width on 0101) reached 0.62 / 0.62 / 0.64 ps at
    ss, boost code 7 (seeds 2, 5, 4) and 0.87 ps at code 0 (seed 2), and it was the same at both codes:
    not the booster. Cause: a pad boundary is a rise on one pattern and a fall on the other, handed
    over by different gates (on 1010 zero<k-1> to one<k>, on 0101 one<k-1> to zero<k>); the selection
    gates' 1- to 4-fin devices draw the full 15 mV each, and a gate's edge moves by its stage delay
    times dVt over the overdrive. Fix (mux4.sp, the selection gates and nck): every fin of those
    devices a 3-fin finger (three times the fins, every ratio kept, so the NAND stage keeps its delay
    and the hand-over stays below mid level); the multi-finger devices draw 7.5 to 10.6 mV and the
    inverter into the switch gate is faster. At ss, code 7, the worst UI fell to 0.35 / 0.44 / 0.20 /
    0.36 / 0.31 ps (seeds 1..5). A stronger inverter alone on the tripled NAND read worse (0.51 ps on
    seed 4): the NAND stage dominates. Price: about 1.3 fF more a clock pin, +67 uW in mux4 and +13 uW
    in the clkbufs at tt (mux4_prbs). The booster: under the rule its 540- and 2160-fin inverter lines
    draw 1.12 and 0.56 mV, and the pads' offset at ff, code 7, fell from +26.5 mV (seed 2, the earlier
    rule, the clean-clone CI run of 21f160d) to +0.31 / +2.73 / +0.72 / -0.26 / +2.06 mV over seeds 1..5,
    with no change to the booster. Left: at ss, code 0 (the training's state, which each visit's
    pattern and inverse cancel), seed 2 keeps 0.69 ps in UI 3, of which mux4's own draws make 0.15 ps
    (mux4's domain alone drawn): the rest is the driver's pairs (predrv, dcdrv). The row's own bench
    at ss on 8422bf8 (ui_bench run, termination 25, boost code 7, the RTL's training; transistors) read
    a worst ui_spread_ps of 1.90 ps over the ten cases, each UI's distortion at most 0.45 ps; at ff on
    33d8567 (termination 7, boost code 7) 1.53 ps, each UI's distortion at most 0.28 ps, the pads'
    offset at most 2.82 mV; at tt on 303d275 (termination 15, boost code 6) 1.73 ps, each UI's
    distortion at most 0.32 ps. These runs are the row's bench alone (ui_bench run with the lane's codes
    typed in), not the corrector stage of benches/lane.py.

166. **Two mismatch rules stood side by side.** predrv's and dcdrv's pairs were arrays of unit lines
    with one 15 mV draw a unit, while every other line, the booster's 540- to 2160-fin inverter devices
    and its 858-fin class-B device among them, took one 15 mV draw whatever its fins: an 858-fin
    device drew as much as a 2-fin gate, and the pads' offset at ff, code 7, followed the booster
    inverters' draws in 4 of 5 seeds (+26.5 mV at seed 2, the clean-clone CI run of 21f160d). Fix: one rule,
    stated once in bandboost/mismatch.py and used by rcal_bench's calibration seeds too: the
    specification's 15 mV is the sigma of one unit, a 3-fin finger as the kit's cells draw their
    devices, and a line of more fins stands for its array with the array's sigma, 15 mV sqrt(3 / nfin)
    (d97d99a); a line of at most three fins keeps the value it drew before. The rule alone, before any
    other change (the corrector stages at tt, ss and ff of d97d99a, transistors, 2026-12-21): the worst
    UI spread 1.44 / 1.84 / 1.18 ps against 2.52 / 3.59 / 3.04 ps in the CI run of 1004c72. Most of
    that came from the wide devices of the driver reading their arrays' sigma; the ties' rounding
    (note 162) and mux4's gates (note 165) were still as they were.

167. **CI's CPU rose again** (not fixed; pending, ci_aim). The clean-clone CI run of 1c28063 took
    18,686 CPU-s and 47.0 minutes, against 15,299 CPU-s and 42.8 minutes in that of 1004c72, with
    SIGNOFF PASS. The work added is small: two more comparator decisions a tie in the trainings
    (Icarus), the logic bench's new cases (324 CPU-s against 231), mux4's tripled selection gates
    (the same lines); the judged UI decks read no later window (89.7 CPU-s against 110.3 for the ff
    code-7 deck, note 164). What was measured: the corrector stage took 2,097 / 2,145 / 2,361 CPU-s at
    tt / ss / ff inside CI, while the same commit's three corrector stages run side by side alone on
    the same machine (scratch runs of 5663f61, 2026-12-21) took 1,688 / 1,712 / 1,594 CPU-s: the same
    simulations about 30 % dearer in CPU-s when every bench of CI shares the 8 cores. The slip table
    (17 RTL copies, about 690 CPU-s a run) was kept out of the logic bench for this reason (make
    logic-slips). Over 2 cores the run would take 155.7 minutes, beyond CI's 120. Fix left open: the
    corrector stage's cost itself (its ten pad runs and ten judged decks a corner) and the two circuit
    faults' reruns of the whole blocks stage.

168. **The simulator slots counted the machine's CPUs, not CI's share of them.** bandboost.slots gave
    os.cpu_count() slots, and the lane stage's own process pool (2), the logic bench's block workers
    (2) and Icarus cases (2), the blocks stage's five seed calibrations (each a training in Icarus)
    and OpenROAD's threads (2) were fixed widths. Under `taskset -c 0,1` on this 8-core machine the
    slots would have let eight ngspice share two cores, the crowd of note 100 again, while nothing
    in the benches' output would say so. A second fault of the same kind: pd_bench took each run's
    CPU as the difference of RUSAGE_CHILDREN around it, which counts every child another thread
    reaped meanwhile. Fix: one count, bandboost.slots.cpus(), the process's affinity
    (os.sched_getaffinity), sizes the slots and every pool that forks workers or starts processes the
    slots do not hold (pool_size); the thread pools that only wait for a slot stay as wide as before
    and say so. Each ngspice run's own CPU now comes from os.wait4 and ends its log (`* cpu_s:`), and
    `make ci-cost` sums those lines by sub-folder. What was run: the tests (pools under a
    monkeypatched and a real one-CPU affinity, the runner on a stand-in ngspice); no bench and no CI
    run under taskset, so no figure of a 2-core run stands here yet.
169. **The lane stage ran what no row reads, and its deck's CPU note counted it.** The driver's PRBS
    runs (drv_prbs at the lane's boost code and code 7: the DC current's sag, the tails' margins, vhp,
    the SNDR; information) ran beside the lane deck in every CI run, two at tt and one at ss and ff
    (the lane's code there is 7). lane_deck.run_lane takes the deck's CPU as the growth of
    RUSAGE_CHILDREN over the deck's run, so the PRBS runs reaped in that window were counted as the
    deck's: the clean-clone CI run of 1c28063 printed 793 / 740 / 817 s of ngspice CPU for the deck
    at tt / ss / ff, where the deck alone took 484 / 475 / 535 s (the lane stages below; a poller of
    each ngspice's own CPU read 483.4 / 474.6 / 534.5). Fix: the PRBS runs left the stage for `make
    driver-prbs` (benches/driver_prbs.py, 67d6966), which runs them at a signoff run's lane codes
    and writes docs/driver_prbs.md; at the codes of that CI run every one of their figures came out
    equal to the ones its lane stage printed (9ff7b6d, transistors). The lane stage without them
    (transistors, 2026-12-21, on cores of their own: ss by itself on 2 cores on 9ff7b6d, tt and ff side by side on 2 cores on 68028a8)
    printed every figure of that CI run's lane stage unchanged, the PRBS figures aside, for 921 /
    908 / 970 CPU-s at tt / ss / ff against 1,158 / 1,173 / 1,215 inside CI. The deck's note now
    counts the deck alone because no other child ends in its window; it would count one again if a
    run were put beside the deck (not changed).
170. **The corrector stage's cost, in part** (note 167's open fix; not met: about 1,200 CPU-s a corner).
    Its decks were longer than their settling needs and it ran both signs' pad runs. Fix: one pad run a
    seed, at +4 ps; the -4 ps model is that run's moved to -4 ps's starting trims by the nominal delay
    table and the bench error (ui_bench.other_sign_model). Against each seed's own -4 ps pad run of the
    clean-clone CI run of 1c28063 (`ui_bench.py compare-signs`, no new simulation) the made model's
    crossings came within 0.34 ps of the own model's, the logic's rule gave the same trims in 8 of 15
    cases and one code apart on one trim in the other 7, and at the judged trims it placed the UIs
    within 0.52 / 0.34 / 0.30 ps of the judged decks (tt / ss / ff) against 0.33 / 0.29 / 0.26 ps: it
    places them less closely than two runs do at every corner (by up to 0.19 ps at tt). It is kept for
    the five pad runs it saves a corner (about 400 CPU-s), and `ui_bench.py compare-signs` repeats the
    check on any stage that ran both signs. The
    0101 window starts at the first whole 0101 period at every corner (at ss it read the second) and the
    run ends 80 ps of slack after the window's start, not a period; the judged deck reads its 0101 over
    one period (its 1010, the row's, over two). The stage's decks (transistors, ngspice time points) at
    tt / ss / ff: 29,152 / 26,720 / 29,193 in the CI run of 1c28063, 20,476 / 17,538 / 20,506 now. Its
    CPU: 1,679 / 1,858 / 1,458 CPU-s (the corrector stages of 83b160b / 45b305e / 83b160b on 3 cores, tt
    and ff side by side, the machine's other 5 cores busy with other runs; 2026-12-21), against 2,097 /
    2,145 / 2,361 in that CI run and 1,688 / 1,712 / 1,594 alone. The same five pad decks at ss took 375
    and then 424 CPU-s in two runs (note 99). Side by side on the same 3 cores (note 99's rule; the
    corrector stages at ss of 8ef004d and of 83b160b, transistors, 2026-12-21): 2,171 CPU-s before,
    1,716 after (-21 %; the pad runs 816 -> 410, the judged decks 839 -> 790, the rest 516 in both: the
    table, detector, comparators and trainings, and the code finding's 279 and 283), 22 minutes of wall
    each; the run of 8ef004d gave every ui_spread value of the CI run of 1c28063 to the last digit. The
    UI spread (worst of ten) 1.158 / 1.322 / 0.868 ps against 1.158 / 1.257 / 0.957: seven of 30 values
    moved, each where one trim moved by one code (the -4 ps cases on the made model, and at ss seed 2 at
    +4 ps, whose pad run's crossings moved by at most 0.066 ps with its 0101 window a period earlier);
    at ss the judged decks' boundary distortion worst is 0.699 ps against 0.581 (0101 read over its
    first whole period moves a boundary's fall less rise by up to 0.13 ps, failing nothing:
    information). Left: the nominal delay table (11 ns, 114 to 152 CPU-s), the code finding (about 300
    CPU-s) and the decks' operating points (note 171).

171. **A deck's operating point costs a quarter of it, and its latches follow the path to it.** At ss
    (seed 1's decks of the corrector stage of 8ef004d with changes, transistors, scratch runs of
    2026-12-21, an `op` alone) the operating point took 19.5 CPU-s of the judged deck (about 80
    CPU-s in all) and 26.6 of the pad run: Newton from zero fails, dynamic gmin stepping converges.
    Skipping the first Newton iteration (`optran 0 1 1 ...`) ended by source stepping at 29.4 CPU-s
    on an operating point with a node 0.66 V away from the usual one (a latch or divider in its other
    state); nodesets from the pad run's operating point made gmin stepping fail (30.3 CPU-s). So the
    decks' results hang on the path ngspice takes to the operating point, not only on the circuit.
    At tt seed 1's pad run at +4 ps (trims 16/11/16/11, termination 15) fails every stepping and
    takes the transient fallback (OPTRAN, 100 ns at 10 ps): 273 CPU-s here and 282 in the CI run of
    1c28063, against 50 to 74 for the other seeds. Not fixed: the decks keep the project's path;
    a cheaper way to the same operating point (note 73 found 50 ns of fallback within 0.1 mV) is not
    tried here.
    The same deck's `op` alone (seed 1 at +4 ps, ss, the corrector stage of 1c28063, scratch runs of
    2026-12-21): 21.4 s and 2,315 iterations as the project runs it; with `gminsteps=0` (straight to
    source stepping) 4.2 s and 530 iterations, `gminsteps=3` 8.0 s, `gminfactor=100` 17.7 s, each
    ending with the comparator's and mux4's divider latches in their other state (0.66 V apart); only
    `gmin=1e-10` kept the state (within 21 uV) and saved nothing (21.6 s). With the MOS capacitor on
    vhp replaced by a plain 16 pF for the test, gmin stepping still ran (15.3 s): the singular-matrix
    note on Ndec's internal drain is not what makes the operating point dear.
172. **A shorter boost pattern turned the model's choice at ff.** To cut the boost runs' CPU, the
    pattern measured one low-frequency period in place of two (the after-run steps read one period
    after the 1010 warm-up, 32 UI less) with a 3 ps step in place of 2 ps. The short runs at ff
    (termination 7, codes 5 to 7; scratch runs of 2026-12-21 on 2bf8db5, transistors, the model on
    the drv_cap of the clean-clone CI run of 1c28063) widened the eyes by up to 0.0095 UI, and the
    climb's choice went from code 7 to code 6 (0.5373 against 0.5369 UI), where the 2 ps runs have
    code 7 ahead by 0.0046 UI. Either change alone kept code 7: one period at 2 ps (0.5339 / 0.5307
    UI at codes 7 / 6), two periods at 3 ps (0.5361 / 0.5345). Fix: the two measured periods kept,
    the 3 ps step taken (c741dd7). The choice at ff rests on a near tie of eye widths, so a change
    of the driver's responses of a few thousandths of a UI can turn it.
173. **The boost runs' own UI widths at the pad moved with their time step** (information; no row
    reads them). With drv_boost's largest step at 3 ps (note 172), `drv_pad_ui_spread_ps`, the four UI
    widths' spread on the boost run's 1010 (exact quadrature, trims at 16, no mismatch), read 0.13 /
    0.12 / 0.14 ps at the chosen codes (tt / ss / ff) and up to 0.36 ps at other codes (ff, code 3),
    against 0.07 to 0.10 ps at every code at 2 ps (the blocks stages of the clean-clone CI runs of
    50f3eb1 and 1c28063, transistors). Cause: the crossings of a 1010 run are read between time
    points, and at 3 ps the points fall differently on each UI's edge. The step responses the model
    takes align within 0.32 ps and within its tolerance (drv_bench.py's notes), and the UI spread the
    row judges comes from the corrector's decks at 2 ps. Not fixed: the figure is printed as before and
    stated here as no finer than about 0.3 ps.
174. **CI's CPU fell under its bounds, but half of the fall is the machine's** (note 167's open fix;
    signoff/pending, ci_aim). The clean-clone CI run of 50f3eb1 on 2 cores (the whole run under
    `taskset -c 0,1`, nothing else running, 2026-12-21) took 72.2 minutes and 8,270 CPU-s, and the same
    commit's on 8 cores 24.8 minutes and 8,361 CPU-s, against 47.0 minutes and 18,686 CPU-s for the
    clean-clone CI run of 1c28063 on 8 cores. What CI simulates fell (notes 168 to 173): the corrector
    stage's five pad runs a corner and shorter windows (its decks' time points 29,152 / 26,720 / 29,193
    to 20,476 / 17,538 / 20,506 at tt / ss / ff, note 170), every full boost run 5,028 to 3,271 time
    points (note 172), two short boost runs at ss and ff in the corrector and lane stages (the climb's
    start at codes 6 and 7), and the lane stage's four PRBS runs (note 169). But the benches whose work
    did not change ran faster too: the flow took 702 CPU-s (1,197 in 1c28063's run), the logic bench
    153 (324), their faults 634 (1,010) and 195 (424); the lane deck, the same 15.98 ns, 316 to 354
    CPU-s (273 to 319 in the run on 8 cores; 793 / 740 / 817 in 1c28063's lane stage, which counted the PRBS runs beside it, and 484 /
    475 / 535 alone on 2 cores of a loaded machine earlier that day). Cause: the machine's speed,
    which moves by 2 times and more from hour to hour (notes 99 and 160), not the benches. At 1c28063's
    speed (the flow's and the logic bench's ratios, 0.59 and 0.47) this run's work would cost some
    14,000 to 17,600 CPU-s, over the 12,000 bound. Not fixed: CI holds its bounds on a machine as fast
    as this one; the largest parts left are the corrector stage (31 %: its judged decks, the nominal
    delay table's 11 ns deck, the operating points, note 171), the lane deck and the flow twice.
175. **The statistical eye's height search missed the top of the half-rate mode's eye** (model).
    The height (bandboost.stateye (8)) is the largest over the phases, but it was searched with the
    jitter only near the three best phases without jitter and the phase of the lowest BER. On the
    mode's 80 ps eye, whose top is flat over many phases, those lay off the phase where the jittered
    height is largest: 220.48 against 223.30 mV at ff, code 6 (the mode's code), and 228.19 against
    232.85 at code 7; 229.77 against 230.37 at ss, code 7 (the model in the mode on the full boost
    runs of the blocks stages of eb30fc4's CI run, transistors' steps, 2026-12-21). A known-answer
    test, the mode's eye against the 25 Gb/s eye of a step twice as fast, showed it first (13.2
    against 23.4 mV on a synthetic step with an overshoot). Fix: the height is searched at every phase
    of the grid. At 25 Gb/s every figure of the three corners' blocks stages of that run is the same
    to its last printed digit (model_bench --inputs on their model_inputs.npz, every stat_eye_* and
    model_* figure); the eyes cost about 20 % more Python (9.0 to 10.9 s for eight codes at tt).
176. **The mode's model takes the 25 Gb/s steps, but the mode cuts the pre-driver** (model; fixed by note 180).
    The model in the half-rate mode (bandboost.model (10)) takes the driver's steps of the boost runs,
    which run with the pin half low. With the pre-driver's mode cut on (half = 1: stages 2 and 3 at
    half their tail current with twice their load), the pads' edges are slower and the booster's kick
    smaller: drv_bench's mode PRBS runs at tt, termination 15 (drv_prbs.sp, each PRBS7 bit in two
    slots, 2026-12-21, transistors), their pads' waveform taken through the model's transfer (1)(2) to
    the far end, read 225.25 / 147.26 mV of eye at codes 6 / 3 with the cut against 243.37 / 166.54
    without it, where the model on the steps of the blocks stage at tt of eb30fc4's CI run reads
    238.58 / 159.62 mV (+5.9 / +8.4 % over the transistors with the cut; -2.0 / -4.2 % without it).
    Cause: the boost runs have no pin half. Not fixed here: the mode's figures (mode_stat_eye_*,
    mode_boost_db_code_K, mode_code_boost) are those of the driver without the cut, which the notes
    say; the fix is boost runs with half = 1 (drv_bench's boost deck with the pin set), whose steps the
    model takes as they are (model_bench.driver_inputs' responses), at the cost of the short runs at the
    mode's codes (about 30 CPU-s a code at ss, drv_bench's notes).
177. **The half-rate mode drew the full rate's power for half the bits.** At 12.5 Gb/s (each bit in
    two of mux4's slots) the driver, mux4 and the clock path drew 21.26 mW at boost code 6 and 19.11
    mW at code 3, 1.70 and 1.53 pJ/bit, against the mode's aim of 1.2 (drv_bench.py mode-prbs at tt,
    termination 15, on eb30fc4, transistors, 2026-12-21; the pre-driver alone 10.10 mW at both codes,
    as at 25 Gb/s). Cause: every CML stage draws its tail whatever the bit rate; only the booster's
    edges and their share of the pads' power halve. Fix: the pin half (circuits/predrv.sp, "The
    half-rate mode's cut"): the pre-driver's stages 2 and 3 at half their tails with twice their
    loads, the same swing and levels; 5.37 mW of pre-driver and 14.44 mW in all at code 3, 1.156
    pJ/bit, and 16.50 mW, 1.320 pJ/bit at code 6 (the same runs on e396b7f, half at 1).
178. **The first switches of stage 2's loads made the mode's stage 2 slower than its UI at ss.** With
    440-fin pmos switches (5 % of the 300 ohm branch, as stage 3's), each switch's 16 fF at its drain,
    open in the mode, hangs behind the branch's resistor on stage 2's output beside stage 3's input
    (about 35 fF): the output's step response settles to 1 % in 93 ps at ss (77 ps at tt), over the
    mode's 80 ps UI (the RC network computed from the device's AC capacitance, a scratch run of
    2026-12-21, and the resistors at ss). Fix: 220-fin switches (29.8 ohm, 10 % of the branch; 8 fF):
    61 / 76 ps at tt / ss; their spread over the corners moves stage 2's 25 Gb/s load by +1.3 % at ss,
    where stage 2 only has to steer stage 3's pair fully. No run was made with the 440-fin switches
    at ss; at tt the mode's PRBS run with them (code 6) read the same pad eye within 0.01 mV.
179. **The pre-driver's load rule reads each corner's bounds in that corner's ohms against the load's
    value at tt** (found, not fixed). benches/predrv_loads.py rule takes each corner's bounds as dV / I3,
    I3 the corner's current through the corner's resistors (res_scale 1.15 at ss, 0.85 at ff), and
    the least R over the corners as rl3, which each corner then multiplies by res_scale. The rule on
    the cut's tree (dea7de5 with I3 read on both halves of stage 3's tail; its operating points at tt,
    ss and ff, transistors, 2026-12-22): R >= 28.12 / 29.39 / 28.09 ohm (tt / ss / ff, the inverters'
    condition (2), the largest lower bound at each corner), R <= 51.19 / 40.59 / 58.56 ohm (the DC
    tail's headroom (3)), the rule's value 29.39 ohm (29.26 before the cut: at ss the switches' on
    resistance lifts stage 3's load by 0.68 % and I3 falls a little with it). The loads themselves are
    29.3 / 33.7 / 24.9 ohm: at ff 24.9 ohm is under (2)'s 28.09 ohm there (a 309 mV swing against the
    349 mV that bring the inverters' output within 2 % of vdd), and at ss 33.7 ohm lies mid-window.
    Read in each corner's own terms, rl3 would need 33.05 ohm (ff's (2) over 0.85) against ss's (3)
    at 35.30 ohm (40.59 over 1.15). Not fixed: it changes the 25 Gb/s loads and every figure that
    follows them, outside the half-rate mode's cut; stated for the next change of the loads.
180. **The mode's model on the mode's own driver** (model and transistors; note 176's fix). The boost
    deck (benches/blocks/drv_boost.sp) takes the pin half as a run parameter, a static bench level
    through 100 ohm as the codes; drv_bench runs it high in folders of its own (boost_half_K,
    boost_short_half_K), the pattern the 25 Gb/s one. The mode's climb, its exhaustive choice and its
    comparison with the lane (benches/model_bench.py) take those runs; the lane stage runs the mode's
    climb at tt and ss (its row reads ss), and the blocks stage prints nothing of the mode. drv_cap
    stays at the pin low: with the pin high it moved Zdd by at most 0.13 ohm from 100 MHz to 30 GHz at
    every code, the pad's capacitance at 6.25 GHz by +0.33 to +0.38 fF of 138 to 148 fF (drv_cap at tt,
    termination 15, a one, the circuits of 83eb47b, transistors, 2026-12-22). What it moved (the model
    on transistors' steps, benches/mode_model.py at 5d2a0f8, termination codes of eb30fc4's CI run,
    docs/half_rate_model.md): the mode's eye at its code 225.7 mV / 0.821 UI at tt (code 6; on the
    25 Gb/s steps of that CI run 224.1 / 0.838), 219.0 / 0.816 at ss (code 6; 217.8 / 0.824), and at ff
    the choice moved from 6 to 5, 200.2 mV / 0.783 UI (code 6: 227.5 / 0.781; on the 25 Gb/s steps
    code 6, 223.3 / 0.823): the cut narrows every code's mode eye, by 0.009 to 0.047 UI, lowers the
    heights of codes 0 to 5 by 2 to 12 mV and raises those of codes 6 and 7 by 1 to 6 mV (those steps
    are of eb30fc4's circuits, before the pin existed). The lane stages at tt and ss of 5d2a0f8 (2026-12-22,
    transistors' steps and lane): the climb at both on codes 6, 7, 5 ends at 6; at tt the mode's lane
    on code 6 read 248.62 mV, the model 248.77 mV (0.06 %; 247.95 mV and 0.27 % on the 25 Gb/s steps in
    the lane stage at tt of 81f71b0); at ss mode_stat_eye_height_mv 218.99 mV. The cut's effect on the
    model's eye at the mode's code is so small at tt that it agrees with the lane deck's own runs
    (248.62 mV with the cut against 247.72 before the pin existed, benches/lane_deck.py's notes), not
    with note 176's drv_prbs reading of -18 mV at code 6; those drv_prbs runs were not rerun here. The
    boost runs' own 12.5 GHz boost with the pin high (information; the mode never sends 1010 at 40 ps)
    falls to 5.24 / 5.47 / 1.84 dB at code 7 at tt / ss / ff, and the steps superposed on 1010 read it
    within 0.8 dB (tt code 5: 3.33 against 2.54). Cost: the mode's climb now runs its own three short
    runs, 96.2 CPU-s at tt and 86.2 at ss (the lane stages above; they ran beside the 25 Gb/s deck).
181. **The corrector stage's worst UI spread at ff moved from 0.868 to 1.202 ps with the half-rate
    mode's cut in the pre-driver** (information; the row, at most 3 ps, is met). The corrector stage at
    ff on a920e5f (transistors, 2026-12-22) against the clean-clone CI run of eb30fc4: in 3 of the 10
    seed and sign cases the logic's training ended one trim90 code lower (seed 2 at +4 ps: T1
    16/10/15/9 -> 16/9/15/8, spread 0.510 -> 1.119 ps; seed 5 at +4 ps: 16/10/17/8 -> 16/9/17/8,
    0.801 -> 1.202 ps; seed 5 at -4 ps: 16/24/17/22 -> 16/23/17/22, 0.398 -> 1.091 ps); the other
    seven within 0.02 ps, and at tt and ss every case within 0.0044 / 0.0065 ps on the same trims
    (worst 1.158 -> 1.161 / 1.322 -> 1.323 ps). The pads are not what moved: seed 5 at -4 ps on one
    judged deck each (scratch runs of 2026-12-22 at ff, transistors) read 0.392 ps on the new tree at
    the old trims 16/24/17/22 (0.398 in the CI run) and 1.085 ps on eb30fc4's tree at the new trims
    16/23/17/22 (1.091 on the new one). Cause: the training decides each trim at the middle of the two
    codes where the detector's decision turns on a pattern and its inverse, and at ff these sat near a
    code's edge; the seeds' pad runs at the starting trims moved by up to 0.18 ps of edge time and
    0.09 mV of pad offset at ff (0.06 ps and 0.005 mV at tt), from the cut's devices: each tail of
    stages 2 and 3 is two lines with their own draws (the same sigma of the tail, another sample of
    it), the new transistors draw their own, and at ff stage 3's load sits 0.25 % under its tt value.
    Not fixed: the trims are the logic's quantised choice; the figure at ff is one code's worth of
    that choice.
182. **The operating point's transient fallback moved to other decks of the corrector stage** (note
    171's path dependence; cost). With the cut's transistors in the pre-driver, the corrector stages
    at tt and ff on a920e5f (transistors, 2026-12-22) had the decks whose operating point fails every
    stepping (the comparator's latch node singular) and takes the 100 ns transient fallback in other
    places than the clean-clone CI run of eb30fc4: at tt seed 5's judged deck at +4 ps (43.6 -> 168.8
    CPU-s) in place of seed 1's pad run at +4 ps (180.9 -> 32.2), at ff seed 3's judged deck at -4 ps
    (36.6 -> 190.1) and seed 5's pad run at +4 ps (47.8 -> 184.2), none before at ff; none at ss in
    either. The stages' ngspice CPU: 1,015 -> 907 (tt), 870 -> 826 (ss), 833 -> 1,108 CPU-s (ff); the
    rest of the decks cost the same within the machine's spread. Not fixed: which decks take the
    fallback follows the path to the operating point, not the circuit's size; a cheaper path (note 171)
    would remove the cost wherever it lands.

## The far end the driver's rows assume

183. **The documents did not say that the driver's rows hold into a DC-coupled far end only.** The
    specification's far end is a bench receiver of 50 ohm a side with 200 fF pads, and does not say
    where its terminations return; the project returns them to vdd, and every driver bench loads the
    pads so. Transistor runs (schematic) outside the project's benches, with the pads into a floating
    100 ohm across them as an AC-coupled receiver loads them, found the low pad's output impedance at
    ss and ff under the row's 47 ohm and the boost at code 7 under its 6 dB, while the DC swing at ss
    and the return loss held. Cause: with no common-mode path at the far end, the DC tail's whole
    current returns through the on-chip terminations, so the low pad and its centre tap sit lower, the
    on DC device keeps less voltage across it, its output conductance in parallel with the termination
    pulls the pad's impedance down, and the boosted edges compress. Against the specification's far
    end this is no fault of the circuit, and the circuit is not changed. Fix (documents): the README,
    under its results table, and the datasheet's section 2 (its generator and the sheet) say that the
    driver's rows are measured into 50 ohm a side to vdd and that into a floating 100 ohm the low pad's
    output impedance at ss and ff and the boost at code 7 fail their rows. No bench of the project
    runs the floating far end, so no row or figure of the project reads it.
