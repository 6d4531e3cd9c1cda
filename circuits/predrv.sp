* predrv: CML pre-driver, three tapered current-steering stages (leaf block, transistors only)
*
* What it does
*   Takes the 25 Gb/s CML stream from mux4 and drives the gates of the DC driver and, through the
*   booster's RC high-pass filters, the gates of the booster. Each stage is a differential pair with
*   a tail on vbn and load resistors to vdd; the stages grow about 5x each, so that mux4 sees a small
*   input and the last stage has a low output impedance (29.3 ohm) for the heavy load behind it. Each
*   stage steers its tail fully, so its output is a sum of shaped current steps (its edges do not
*   depend on the input's edges once the input switches it).
*
* Ports (in order)
*   in_p in_n    in   CML from mux4: high at vdd, low at vdd - 0.3 V; one 40-fin gate a side,
*                     about 2.1 to 2.6 fF (figures below)
*   vbn          in   bias: NMOS gate line, an nmos_slvt of N fins on it carries about N x 12.5 uA
*                     at a squeezed tail's drain voltage (vbn_bst, from the bias block's replica of
*                     this block's on branch)
*   half         in   CMOS, static: 1 = the 12.5 Gb/s half-rate mode (stages 2 and 3 at half their
*                     tails with twice their loads: the same levels and swing, the power halved; below,
*                     "The half-rate mode's cut"), 0 = 25 Gb/s. Gate load: four pmos switches (2 x 220
*                     + 2 x 2200 fins), a 4-fin pull-down and a 2 + 2-fin inverter
*   out_p out_n  out  CML, high near vdd, low near vdd - 0.39 V (tt); in_p high makes out_p high;
*                     drives dcdrv's gates and the booster's inverters
*   vdd vss           supply, 0.7 V +-5 %; 0 to 100 C
*
* Design figures (nominal, by the bias rule; the runs give the real values below)
*   stage  tail           pair (each side)  load        swing (nominal)   why
*   1      40 fins 0.5 mA 40 fins           650 ohm     0.33 V            small input for mux4's 1 kohm load
*   2      180 fins 2.25 mA 180 fins        150 ohm     0.34 V            drives stage 3's 880-fin pair
*   3      880 fins 11 mA 880 fins          29.3 ohm    0.32 V            drives dcdrv's gates and the
*                                                                         booster's inverters (below)
*   Each tail has as many fins as its pair: at about 12.5 uA a fin its saturation voltage is 0.21 V
*   at ss (0.29 V at 25 uA a fin over half the fins, where stage 3's tail sat at 0.225 V, 63 mV into
*   triode, and carried 8.44 mA at ss). The tails take vbn_bst, made by a replica of this on branch,
*   so they carry their rule current at the drain voltage they sit at. At ss the last stage now
*   carries 9.85 mA (90 % of 11; its tail's drain 0.168 V against 0.208 V of saturation voltage, stage
*   2's 21 mV and stage 1's 7 mV short of it, drv_op); at tt 11.17 mA. The larger current at ss gives
*   the pre-driver's output 326 mV peak-to-peak on 1010 at ss (267 before) and the booster's
*   inverters a lower CML low: their static current fell from 0.85 to 0.28 mA (ss) and from 0.63 to
*   0.36 mA (tt). With the former booster bias (2.56 mA of rest at code 7), this line with a 16-fin
*   copy raised the boost at code 7 at ss from 6.15 to 6.67 dB (drv_boost, termination code 25).
*   The pre-driver's tails and pairs take no more fins than before on the signal path (the pairs and
*   load resistors are unchanged): the doubled tails sit on the common-mode nodes t0..t2.
*   The last stage's loads R (R2p, R2n) are set by design (benches/predrv_loads.py rule, `make
*   predrv-loads`: operating points of dcdrv and the booster, on the bias block, the T-coils,
*   terminations and far end as in tx_drv, their gates on two DC sources; stage 3 alone, with these
*   loads, gives its current I3 and high level V_high; transistors, schematic, at tt / ss / ff with
*   each corner's lane codes; run of 2026-12-21 on these loads). The swing must bring each stage it
*   drives within 2 % of its full swing:
*     (1) the DC pair: with one gate at V_high and the other dV below, the off side carries at most
*         1 % of the pair's current, 2 % of the DC swing: dV = 232 / 290 / 207 mV (tt / ss / ff),
*         I3 = 11.54 / 10.40 / 12.43 mA, R >= 20.1 / 27.9 / 16.6 ohm
*     (2) the booster's inverters: with their input at the CML low V_high - I3 R, the inverter's
*         output comes within 2 % of vdd: dV = 325 / 304 / 349 mV, R >= 28.1 / 29.3 / 28.1 ohm. The
*         booster is class B with its gates resting near threshold, so its current is close to
*         exponential in the gate's step, which the inverter's high level sets: the boost at code 7
*         at ff read 5.71 / 6.56 / 8.70 dB with 27.55 / 28.4 / 32.6 ohm loads (the blocks stages of
*         2026-12-21 with the T-coils; 27.55 ohm came from this rule with the inverter at 90 % of
*         vdd, 32.6 ohm from it at 99 %)
*     (3) the DC driver's headroom: with both gates at the crossing level V_high - I3 R / 2, the DC
*         tail's Vds - Vdsat stays >= 0: crossing level >= 0.404 / 0.448 / 0.371 V, R <= 51.2 /
*         40.4 / 58.6 ohm
*     (4) the time constant against the UI: R C with C = 124 fF on each output (an AC run at ss, with
*         28.4 ohm loads, of the output node with dcdrv's gates, the booster's inverter, the stage's
*         own drains and the wire) settles to 1 % (4.6 R C) inside the 40 ps UI for R <= 70 ohm
*   The window is 29.3 .. 40.4 ohm, bound by ss at both ends. Every condition but (1) and (2) prefers
*   the smaller swing: dcdrv's tail node falls by about half the swing less the pair's Vgs step at
*   each crossing, and the tail's current falls with its drain voltage well above its Vdsat (the
*   735-fin tail at ss loses 7.6 % from 0.267 to 0.183 V, a scratch sweep), a compression the
*   model's step responses (after 16 equal bits) do not carry. So R is the least of the window, the
*   least swing that fully switches the booster's inverters at the slow corner. I3 follows R (a
*   smaller R lifts the stage's drains and its current with them: 10.13 mA at 32.6 ohm, 10.40 at
*   29.3, 10.53 at 27.55), so R is the rule's fixed point R = dV / I3(R), 29.26 ohm, written 29.3
*   ohm. (It was 32 ohm, picked among 30 / 32 / 34 ohm from the lane's agreement with the model,
*   failure notes 122 and 123. On the lane stage at ss with the T-coils: 27.55 ohm read 119.9 mV
*   of far-end eye with the model 7.44 % above it, 32.6 ohm 119.7 mV and 20.61 %; scratch runs of
*   2026-12-21, transistors.) The stage's current is unchanged.
*   A 0.5 to 3 pF capacitor on dcdrv's tail node removed the compression too (the model within 0.3
*   to 9.5 % of the lane at ss) but cost the pads 0.4 to 1.2 dB of return loss (below the
*   specification's 10 dB at every corner) and took the boost at code 0 above 0 dB at ff: not kept.
*
* The half-rate mode's cut (pin half; 12.5 Gb/s, an 80 ps UI)
*   What the mode can power down: at 12.5 Gb/s each bit fills two of mux4's slots, so the clock path,
*   mux4 and ser16to4 run as at 25 Gb/s, the DC driver's tail sets the swing the mode keeps, and the
*   booster is class B (it draws at edges, half as many in the mode, and little at rest). The
*   pre-driver is the block whose power is set by its bandwidth: at a fixed swing a stage's current
*   I and load R give I R, and its time constant R C. In the mode stages 2 and 3 run at half their
*   tails with twice their loads: the same I R, so the same levels (V_high = vdd less the off side's
*   current, the low level vdd - I R), and rules (1) to (3) above hold as they are; rule (4) is then
*   met against the 80 ps UI (below). Stage 1 (0.53 mA) is left whole: it would save 0.19 mW for a
*   1.3 kohm load on stage 2's 180-fin pair.
*   Each tail of stages 2 and 3 is two halves (N1t / N1th 90 + 90 fins, N2t / N2th 440 + 440: the
*   same 180 and 880 fins), one on vbn, the other on vbh; each load is two branches of 2 rl in
*   parallel (R1p / R1bp of 2 x 150 ohm, R2p / R2bp of 2 x 29.3 ohm), one of them through a pmos
*   switch from vdd. At 25 Gb/s (half low) vbh = vbn and the switches are on: the circuit of before.
*   In the mode vbh is at vss (the switched halves off) and the switches open (the loads 2 rl).
*   The cut on stage 3 (stage 2 the same with its own sizes; one side of the loads drawn):
*
*        vdd ---+------------+                 vbn --+------------------|[N2t 440]  (tail half on vbn)
*               |            |                       |                     |
*        half -|[Ns3p 2200]  [R2p 2 rl3]      hb --|[Npass 48]            t2
*               | x3p        |                       |                     |
*            [R2bp 2 rl3 - ron3]                    vbh ----------------|[N2th 440] (switched half)
*               |            |                       |
*               +---- out_p -+             half --|[Npd 4] to vss;  hb = not half (Nhbn / Nhbp)
*
*   Sizes, by what each does:
*     Ns3p / Ns3n   2200 fins: on resistance 2.98 ohm at tt (6.55 / 9.57 / 5.02 kohm a fin at tt /
*                   ss / ff, 10 mV across, scratch op runs of 2026-12-21 on eb30fc4's kit, transistors),
*                   5 % of its 58.6 ohm branch, taken off the branch's resistor (R2bp = 2 rl3 - ron3).
*                   Its spread over the corners moves the 25 Gb/s load by about a quarter of its own
*                   change (two equal branches in parallel): +0.23 ohm at ss (+0.68 %), -0.06 ohm at ff
*                   (-0.25 %) on the rule's 29.3 ohm x res_scale. Off in the mode its drain holds 81 fF
*                   (an AC run of the device alone, tt and ss alike; scratch run of 2026-12-21), behind
*                   the branch's 55.6 ohm on the output: with the output's 124 fF (rule (4)) and the
*                   load 2 rl3 the output settles to 1 % in 60 / 72 ps (tt / ss, that RC network's step
*                   response computed from these values) against the mode's 80 ps UI: rule (4) in the
*                   mode. A smaller switch settles faster in the mode but spreads the 25 Gb/s load more
*                   (1100 fins: 6 ohm, +0.45 ohm at ss).
*     Ns2p / Ns2n   220 fins: 29.8 ohm at tt, 10 % of its 300 ohm branch (R1bp = 2 rl2 - ron2); its
*                   spread moves stage 2's 150 ohm by +1.3 % at ss, -0.5 % at ff. Off, 8 fF at its drain; with stage
*                   3's input (about 35 fF, above) stage 2's output settles to 1 % in 61 / 76 ps (tt /
*                   ss, the same computation); with 440 fins (16 fF) 77 / 93 ps, over the UI at ss.
*                   Stage 2 only has to steer stage 3's pair fully, which takes a part of its swing.
*     Npass         48 fins, vbn to vbh, gate hb (= not half): 228 / 506 ohm on at tt / ss (vbn at
*                   0.393 / 0.426 V: scratch op runs of 2026-12-21 of the bias block with this device,
*                   transistors). With the switched halves' gates (530 fins, 27.5 fF at tt) a 6 / 12 ps
*                   time constant: vbh follows vbn through every edge's kick on the tails' drains, as
*                   the gates on vbn do behind the bias block's 1 pF; it carries no DC current, so at
*                   25 Gb/s the switched halves carry the same current as the halves on vbn.
*     Npd           4 fins, vbh to vss in the mode (gate half); off at 25 Gb/s. It holds only the
*                   halves' gates at 0 V against the open pass device.
*     Nhbn / Nhbp   2 + 2 fins: the inverter that makes hb from the static half (its speed is no
*                   concern).
*   What it does (drv_bench.py mode-prbs: the driver fed by mux4 and the clock path, PRBS7 at 12.5 Gb/s,
*   each bit in two of mux4's slots, into 50 ohm a side; transistors, schematic, on e396b7f, 2026-12-21 and 22;
*   powers time-weighted over one PRBS7 period, mW; energy a bit at 12.5 Gb/s of these supplies, the
*   driver's, mux4's and the clock path's, not ser16to4's or the logic's):
*     tt, termination 15     code 3, half 0   code 3, half 1   code 6, half 0 *   code 6, half 1
*     pre-driver             10.10            5.37             10.10            5.37
*     terminations, far end  2.69, 2.74       2.64, 2.69       3.76, 3.83       3.66, 3.73
*     booster's inverters    2.34             2.49             2.33             2.48
*     bias, mux4, clocks     0.41, 0.34, 0.50 0.41, 0.34, 0.50 0.41, 0.34, 0.50 0.41, 0.34, 0.50
*     total; pJ/bit          19.11; 1.529     14.44; 1.156     21.26; 1.701     16.50; 1.320
*     pads' eye (mV, UI)     321.7, 0.993     322.1, 0.992     320.6, 0.984     320.8, 0.987
*     pads' swing (mVppd)    322.6            322.8            320.7            320.9
*     stage 3's tail margin  60.9 mV          85.3 mV          60.3 mV          86.3 mV
*     (* on eb30fc4, before the pin.) 0 errors in 147 bits in every run. The cut takes 4.73 mW (the
*     tails' 6.76 mA less at 0.7 V); the booster's inverters draw 0.15 mW more (the pre-driver's
*     slower edges hold them longer between their rails), the pads 0.1 mW less (the booster's kicks a
*     little smaller); the pads' eye and swing do not move.
*     At ss (termination 25) and ff (7), code 3, half 0 -> 1: the pre-driver 8.62 -> 4.75 / 11.42 ->
*     6.01 mW, in all 16.33 -> 12.48 / 23.42 -> 17.79 mW, 1.306 -> 0.998 / 1.873 -> 1.423 pJ/bit; the
*     pads' eye 313.6 -> 315.1 / 328.5 -> 328.8 mV (0.988 -> 0.994 / 0.996 -> 0.987 UI), the swing
*     313.8 -> 315.4 / 329.6 -> 329.7 mVppd, 0 errors; at ss stage 3's tail leaves triode (its least
*     margin -23.2 -> +8.7 mV: half the current through the pair lifts the tail's drain).
*   At 25 Gb/s (half low) the cut's transistors leave the driver as it was:
*     drv_bench.py prbs at tt, termination 15, codes 6 / 7 (on e396b7f, against docs/driver_prbs.md, made
*     on 9ff7b6d): the pads' eye 320.565 / 319.206 mV (320.558 / 319.201), 0.9039 / 0.8910 UI (0.9036 /
*     0.8905); the pre-driver 10.106 / 10.104 mW (10.107 / 10.105), the pads 8.659 / 10.541 mW (8.658 /
*     10.542), the booster's inverters 3.106 / 3.056 mW (3.109 / 3.058); stage 3's tail margin 59.5 /
*     59.9 mV (58.0 / 58.4). The blocks stage (benches/lane.py blocks) at tt / ss / ff on e396b7f
*     against the clean-clone CI run of eb30fc4 (in brackets): DC swing 320.567 / 311.350 / 325.192
*     mVppd (320.566 / 311.182 / 325.202), boost at code 0 -0.892 / -1.527 / -0.651 dB (-0.896 / -1.537
*     / -0.655), at code 7 8.383 / 7.195 / 7.193 dB (8.368 / 7.173 / 7.204), largest step 1.603 / 1.638
*     / 1.414 dB (1.601 / 1.636 / 1.417), return loss 16.85 / 16.70 / 17.16 dB (16.85 / 16.70 / 17.17),
*     output impedance 49.30 .. 51.87 / 48.96 .. 51.31 / 49.20 .. 51.29 ohm (49.31 .. 51.87 / 48.95 ..
*     51.31 / 49.20 .. 51.29), the model's statistical eye 140.9 / 128.9 / 93.2 mV (140.4 / 128.5 /
*     94.1), the same codes (15, 6 / 25, 7 / 7, 7; at ff code 7 ahead of code 6 by 0.0016 UI of eye
*     width, as before, failure note 172). At ss the loads' switches sit above their tt on resistance
*     (stage 3's load +0.68 %, above), which raises the pre-driver's swing by as much, and with it the
*     DC pair's switching (+0.17 mVppd) and the booster's kick (+0.01 to +0.02 dB); at ff below it
*     (-0.25 %), and the boost at code 7 falls by 0.011 dB.
*     The corrector stage at tt / ss / ff on a920e5f (against the same CI run): the worst UI spread
*     1.161 / 1.323 / 1.202 ps (1.158 / 1.322 / 0.868), every seed and sign within 0.0044 / 0.0065 ps at
*     tt / ss on the same trims; at ff the logic's training ended one trim90 code lower in 3 of 10
*     cases, the pads the same at the same trims (failure note 181).
*     The lane stage at ss / ff on 4332e62 (against the same CI run): 0 errors in 254 bits, far-end eye
*     161.7 / 146.3 mV (161.4 / 147.4), 0.872 / 0.834 UI (0.873 / 0.835), 0.8547 / 1.1788 pJ/bit
*     (0.8559 / 1.1792), the model 2.18 / 6.32 % from the lane (2.18 / 7.11), the same codes.
*   Rules (1) to (3) in the mode (benches/predrv_loads.py rule-mode: the rule's operating points with
*   half high, on 52545bd, transistors, 2026-12-22): I3 5.92 / 5.48 / 6.31 mA at tt / ss / ff, 0.513 /
*   0.529 / 0.508 of the 25 Gb/s I3 (11.54 / 10.37 / 12.43 mA: the tail's half on vbn sits at a
*   higher drain voltage, at ss out of triode); R >= 54.99 / 56.37 / 55.36 ohm (the inverters, (2)),
*   R <= 100.1 / 78.35 / 115.4 ohm (the DC tail's headroom, (3)), against the mode's load 2 rl3 =
*   58.6 ohm: inside every window, with 4.0 % over ss's bound where rl3 sits 0.3 % under the 25 Gb/s
*   rule's 29.39 ohm (the same run at half low: R >= 28.11 / 29.38 / 28.08, R <= 51.18 / 40.58 /
*   58.56 ohm). Both read in the rule's own terms, each corner's bounds in its own ohms against the
*   load's value at tt (failure note 179).
*   Mismatch: the cut's lines follow every line of before, so the rule's draws of those lines keep
*   their order; the tails' halves draw one each by their fins (440 fins 1.24 mV, 90 fins 2.74 mV),
*   and the tail's current is the mean of its two halves, the sigma of the one line before (0.88 and
*   1.94 mV: they move both sides alike); the switches Ns3 0.55 mV (2200 fins), Ns2 1.75 mV (220
*   fins), in series with a load branch (a draw moves the branch by a share of its 5 to 10 %); the
*   pass device 3.75 mV and the static pull-down and inverter 13.0 and 15 mV (no current, no edge).
*
* Topology (one stage; three in a row)
*
*        vdd ----+--------------+
*               [R]            [R]
*        o_n ----+              +---- o_p        stage k+1 takes o_p / o_n as its in_p / in_n
*                |              |
*        in_p --|[pair]    [pair]|-- in_n
*                +------+-------+
*                       t
*               vbn --|[tail]
*                       |
*                      vss
*
* Figures (benches/blocks/drv_bench.py; transistors, schematic; tt 0.7 V 25 C, ss 0.665 V 100 C, ff
* 0.735 V 0 C, each at the termination code term_bench finds nearest 50 ohm: 16 / 25 / 8; drv_boost driven
* by mux4 and four clkbufs from the bench clocks and q0..q3 through 100 ohm)
*   tail currents    stage 3 11.17 mA (tt), 9.85 mA (ss), 12.20 mA (ff); stages 1 / 2 0.53 / 2.35,
*                    0.48 / 2.10, 0.56 / 2.53 mA (drv_op)
*   supply           14.04 mA, 9.8 mW (tt); 12.43 mA (ss); 15.30 mA (ff) (drv_op); off in idle;
*                    9.91 mW over PRBS7 at tt (drv_prbs, codes 0 and 7)
*   output levels    with 36 ohm: 0.694 V / 0.304 V static (drv_op, tt); 0.649 / 0.273 V (ss), 0.731 /
*                    0.365 V (ff); 326 mV peak-to-peak on 1010 at code 7 (ss, drv_boost). Not rerun
*                    with 32 ohm: the low level sits about 4 ohm x the stage's current higher (some
*                    40 mV at ss)
*   with 32 ohm      the blocks stage at each corner (scratch runs of 2026-12-20, transistors;
*                    termination codes 15 / 25 / 7 found by the logic): boost at code 7 7.77 / 6.31 /
*                    7.49 dB (tt / ss / ff; 8.08 / 6.26 / 8.17 with 36 ohm), at code 0 -1.67 / -2.35 /
*                    -1.44 dB; largest step 1.65 / 1.63 / 1.57 dB; return loss 10.45 / 10.36 / 10.40
*                    dB; pads' impedance at every calibration seed's code 48.89 .. 51.38 / 48.62 ..
*                    50.64 / 49.24 .. 51.21 ohm
*   with 29.3 ohm    the blocks stages with the T-coils (2026-12-21, transistors; termination codes
*                    15 / 25 / 7, boost codes 5 / 6 / 6 found by the logic and the model): boost at
*                    code 7 8.45 / 7.22 / 7.31 dB, at code 0 -0.87 / -1.53 / -0.63 dB; largest step
*                    1.61 / 1.65 / 1.45 dB; return loss 16.85 / 16.68 / 17.40 dB; pads' impedance at
*                    every calibration seed's code 49.57 .. 52.10 / 49.33 .. 51.47 / 49.79 .. 51.80
*                    ohm; DC swing at ss 312.0 mVppd; the lane stage at ss: 121.3 mV of far-end eye,
*                    0 errors, the model 11.98 % above it
*
* Mismatch (the corrector's seeds, bandboost/mismatch.py: the rule of one unit of 3 fins at the
*   specification's 15 mV, a line of nfin > 3 fins at its array's sigma 15 mV * sqrt(3 / nfin))
*   The pairs' offsets make the driver's pulse-width distortion: a pair whose two sides differ by dVt
*   crosses where its input difference equals dVt, so every rise of the stage comes early and every
*   fall late (or the other way), by dVt over the input's slope at the crossing. The inputs of all
*   three stages cross at about 31 to 35 mV/ps (differential, ss, boost code 6), so the three pairs
*   matter alike: a 15 mV draw on one side of a pair written as one line moved each UI's width on
*   1010 against its width on 0101 by 0.82 ps (stage 1), 0.94 ps (stage 2) and 0.88 ps (stage 3)
*   of distortion (half the difference), a 1010 spread of 1.7 to 1.9 ps from that one device, which
*   no trim can move (scratch pad runs of bandboost_tx at ss, 2026-12-21, term 25, boost 6, +4 ps,
*   reference trims; transistors; a sensitivity, per mV, which the rule does not change).
*   So each pair's sides are written as arrays of 20 unit devices, each unit a line with its own
*   draw: stage 1 20 x 2 fins, stage 2 20 x 9 fins, stage 3 20 x 44 fins a side (the same 40, 180
*   and 880 fins). Layout reason: a differential pair this wide is drawn as a common-centroid array
*   of unit fingers on one diffusion strip (ABBA), so that both sides share gradients and the gate
*   runs stay short; each unit's junction is a twentieth of the whole device's estimate (shared
*   diffusion), so the nominal circuit is unchanged: the nominal pad run at ss (the one above)
*   moved every crossing by -0.0004 ps with the arrays against the single lines.
*   Sigma by the rule, each line by its own fins: a stage-1 unit (2 fins) 15 mV, a stage-2 unit
*   (9 fins) 8.66 mV, a stage-3 unit (44 fins) 3.92 mV; so each side's threshold (the mean of its 20
*   units, bandboost.mismatch.array_sigma_v) 3.35 / 1.94 / 0.88 mV and a pair's difference 4.74 /
*   2.74 / 1.24 mV (stages 1 / 2 / 3); the tails, one line each, 4.11 mV (40 fins), 1.94 mV (180)
*   and 0.88 mV (880): they move both sides' currents alike (common mode). From the sensitivities
*   above, the pairs' distortion is then about 0.18 / 0.12 / 0.05 ps a side (sigma; scaled from the
*   one-device runs, not rerun). (Before the rule, one 15 mV draw a line whatever its fins: 3.35 mV
*   a side in every stage and 0.18 to 0.21 ps a side.) The cost: 114 more device lines in every deck
*   of the slice (bandboost_tx 825 -> 957 lines with dcdrv's arrays), which took the pad run (these
*   arrays and dcdrv's) from 41.8 and 44.4 to 57.5 and 59.1 CPU-s at ss (two pairs of runs side by
*   side): 16 % more lines, about 35 % more CPU. A stage-2 or stage-3 side written as one line of
*   180 or 880 fins would draw the same sigma as its array (1.94, 0.88 mV) for 38 fewer lines each;
*   the arrays stay, as the layout draws them.
*
.subckt predrv in_p in_n vbn half out_p out_n vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param fa=0.918e-15 fp=27n gp0=34n
* The loads at 25 Gb/s: stage 3's rl3 (the rule of the header), stage 2's rl2. Each load is two
* branches of 2 x rl in parallel, one of them through a pmos switch (on resistance ron3 / ron2 at tt,
* taken off its branch's resistor) that the half-rate mode opens (header, "The half-rate mode's cut").
.param rl3=29.3 rl2=150 ron3=2.98 ron2=29.8

* Stage 1: 0.5 mA (40 tail fins x 12.5 uA); 650 ohm x 0.5 mA = 0.33 V, enough to steer stage 2 fully.
* Its 40-fin pair is the input mux4 sees (one 40-fin gate a side), as 20 units of 2 fins a side (header).
N0a_0 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_1 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_2 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_3 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_4 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_5 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_6 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_7 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_8 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_9 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_10 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_11 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_12 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_13 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_14 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_15 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_16 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_17 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_18 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0a_19 o0_n in_p t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_0 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_1 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_2 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_3 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_4 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_5 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_6 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_7 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_8 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_9 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_10 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_11 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_12 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_13 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_14 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_15 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_16 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_17 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_18 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0b_19 o0_p in_n t0 vss nmos_slvt l=20n nfin=2 adej={40*fa/20} asej={40*fa/20} pdej={2*(40*fp+gp0)/20} psej={2*(40*fp+gp0)/20}
N0t t0 vbn vss vss nmos_slvt l=20n nfin=40 adej={40*fa} asej={40*fa} pdej={2*(40*fp+gp0)} psej={2*(40*fp+gp0)}
R0p vdd o0_p {650*res_scale}
R0n vdd o0_n {650*res_scale}

* Stage 2: 2.25 mA (180 tail fins); 150 ohm x 2.25 mA = 0.34 V; 150 ohm against stage 3's input (about
* 35 fF with its Miller part) is a 5 ps pole. Pair: 20 units of 9 fins a side (header).
N1a_0 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_1 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_2 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_3 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_4 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_5 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_6 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_7 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_8 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_9 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_10 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_11 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_12 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_13 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_14 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_15 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_16 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_17 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_18 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1a_19 o1_n o0_p t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_0 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_1 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_2 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_3 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_4 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_5 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_6 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_7 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_8 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_9 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_10 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_11 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_12 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_13 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_14 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_15 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_16 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_17 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_18 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1b_19 o1_p o0_n t1 vss nmos_slvt l=20n nfin=9 adej={180*fa/20} asej={180*fa/20} pdej={2*(180*fp+gp0)/20} psej={2*(180*fp+gp0)/20}
N1t t1 vbn vss vss nmos_slvt l=20n nfin=90 adej={90*fa} asej={90*fa} pdej={2*(90*fp+gp0)} psej={2*(90*fp+gp0)}
R1p vdd o1_p {2*rl2*res_scale}
R1n vdd o1_n {2*rl2*res_scale}

* Stage 3: 11 mA (880 tail fins); 29.3 ohm x 11 mA = 0.32 V (0.30 V at ss, 10.40 mA). The loads are set by
* the design rule of the header: the least swing that brings the booster's inverters within 2 % of
* vdd at ss, over the DC pair's need, within the DC tail's headroom at the crossing and the time
* constant.
* Pair: 20 units of 44 fins a side (header).
N2a_0 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_1 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_2 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_3 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_4 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_5 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_6 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_7 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_8 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_9 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_10 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_11 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_12 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_13 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_14 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_15 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_16 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_17 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_18 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2a_19 out_n o1_p t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_0 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_1 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_2 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_3 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_4 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_5 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_6 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_7 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_8 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_9 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_10 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_11 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_12 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_13 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_14 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_15 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_16 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_17 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_18 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2b_19 out_p o1_n t2 vss nmos_slvt l=20n nfin=44 adej={880*fa/20} asej={880*fa/20} pdej={2*(880*fp+gp0)/20} psej={2*(880*fp+gp0)/20}
N2t t2 vbn vss vss nmos_slvt l=20n nfin=440 adej={440*fa} asej={440*fa} pdej={2*(440*fp+gp0)} psej={2*(440*fp+gp0)}
R2p vdd out_p {2*rl3*res_scale}
R2n vdd out_n {2*rl3*res_scale}

* Wire loads: every internal net and both outputs.
Cw_o0_p o0_p vss {0.15f*wire_scale}
Cw_o0_n o0_n vss {0.15f*wire_scale}
Cw_t0 t0 vss {0.15f*wire_scale}
Cw_o1_p o1_p vss {0.15f*wire_scale}
Cw_o1_n o1_n vss {0.15f*wire_scale}
Cw_t1 t1 vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_out_p out_p vss {0.15f*wire_scale}
Cw_out_n out_n vss {0.15f*wire_scale}

* The half-rate mode's cut (header). Its transistors follow every line above, so that the mismatch
* rule's draws of the lines above keep their order.
* The switched halves of the tails of stages 2 and 3, on vbh: vbn at 25 Gb/s, vss in the mode.
N1th t1 vbh vss vss nmos_slvt l=20n nfin=90 adej={90*fa} asej={90*fa} pdej={2*(90*fp+gp0)} psej={2*(90*fp+gp0)}
N2th t2 vbh vss vss nmos_slvt l=20n nfin=440 adej={440*fa} asej={440*fa} pdej={2*(440*fp+gp0)} psej={2*(440*fp+gp0)}
* vbh's pass device from vbn (on at 25 Gb/s: hb high) and its pull-down (on in the mode)
Npass vbn hb vbh vss nmos_slvt l=20n nfin=48 adej={48*fa} asej={48*fa} pdej={2*(48*fp+gp0)} psej={2*(48*fp+gp0)}
Npd vbh half vss vss nmos_slvt l=20n nfin=4 adej={4*fa} asej={4*fa} pdej={2*(4*fp+gp0)} psej={2*(4*fp+gp0)}
* hb = not half, for the pass device's gate
Nhbn hb half vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Nhbp hb half vdd vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
* The switched branches of the loads: a pmos from vdd (on at 25 Gb/s: half low), then the branch's
* resistor less the switch's on resistance at tt
Ns2p x2p half vdd vdd pmos_slvt l=20n nfin=220 adej={220*fa} asej={220*fa} pdej={2*(220*fp+gp0)} psej={2*(220*fp+gp0)}
Ns2n x2n half vdd vdd pmos_slvt l=20n nfin=220 adej={220*fa} asej={220*fa} pdej={2*(220*fp+gp0)} psej={2*(220*fp+gp0)}
R1bp x2p o1_p {(2*rl2-ron2)*res_scale}
R1bn x2n o1_n {(2*rl2-ron2)*res_scale}
Ns3p x3p half vdd vdd pmos_slvt l=20n nfin=2200 adej={2200*fa} asej={2200*fa} pdej={2*(2200*fp+gp0)} psej={2*(2200*fp+gp0)}
Ns3n x3n half vdd vdd pmos_slvt l=20n nfin=2200 adej={2200*fa} asej={2200*fa} pdej={2*(2200*fp+gp0)} psej={2*(2200*fp+gp0)}
R2bp x3p out_p {(2*rl3-ron3)*res_scale}
R2bn x3n out_n {(2*rl3-ron3)*res_scale}
Cw_vbh vbh vss {0.15f*wire_scale}
Cw_hb hb vss {0.15f*wire_scale}
Cw_x2p x2p vss {0.15f*wire_scale}
Cw_x2n x2n vss {0.15f*wire_scale}
Cw_x3p x3p vss {0.15f*wire_scale}
Cw_x3n x3n vss {0.15f*wire_scale}
.ends predrv
