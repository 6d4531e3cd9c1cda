* tcoil: one side's symmetric bridged T-coil: the pad at one end, the driver's drains at the centre tap,
* the termination at the other end (leaf block, passives)
*
* What it does
*   A centre-tapped coil whose two halves (La, Lb, coupled by k) and bridging capacitance Cb form a
*   T-network between the pad, the driver's drains and the 50 ohm termination:
*
*     pad (pad_esd 200 fF, channel) --La-- ctap (dcdrv and booster drains, 119 fF) --Lb-- term (50 ohm)
*
*   Without it every side's capacitance sits in one node beside the termination (about 330 fF at
*   6.25 GHz), and the reflection |Gamma| = x / sqrt(4 + x^2), x = w 50 ohm C, is 0.30 at 6.25 GHz
*   (10.3 dB) and 0.52 at 12.5 GHz (5.6 dB). The T-coil hides the drains' capacitance behind the
*   centre tap and, with the pad's 200 fF at the port end, makes a ladder of image impedance near
*   50 ohm up through 12.5 GHz. The classic bridged T-coil makes the input resistive at every
*   frequency for a capacitance at the centre tap alone; here the larger share (the pad's, fixed at the
*   pad by the specification) sits at the port end, so the match is not exact and the sizes below
*   come from a sweep.
*   The halves are equal, so their DC resistances are too: the DC current from the centre tap splits
*   between (Rb + 50 ohm termination) and (Ra + 50 ohm far end) in equal shares, and the pad's DC
*   level and swing are those without the coil (a series coil between the termination's node and the
*   pad, pad_coil, loses R_dc / (100 ohm + R_dc) of the swing instead). Each pad's output impedance
*   rises by about Ra + Rb (0.8 ohm at tt): Ra in series, Rb beside the termination's 50 ohm.
*   A pre-layout estimate: ASAP7 has no inductor device and no thick top metal; the coil is two
*   coupled L elements (K) with their losses and capacitances stated below, R and C scaled by the
*   corner's res_scale / cap_scale as the kit's other passives are. The inductances are set by the
*   geometry and are not scaled.
*
* Ports (in order)
*   pad   inout  analog  0.35 V .. vdd; the pad of one side: pad_esd (200 fF) and the channel (down to
*                        0.05 V over boosted edges at code 7, drv_boost's pad_low_v; below)
*   ctap  inout  analog  0.35 V .. vdd; the centre tap: dcdrv's and booster's drains of that side
*   term  inout  analog  0.35 V .. vdd; the termination of that side (term, 50 ohm to vdd)
*   vss   supply         0 V; the substrate under the coil
*   Temperature 0 .. 100 C (the resistances follow res_scale only; no temperature coefficient).
*
* Design figures (estimates for a symmetric octagonal spiral of 2 turns, one turn a half, 86 um outer
*   diameter, 5 um wide, 2 um spacing, 3 um thick top copper about 8 um over the substrate)
*   La, Lb  0.175 nH each, k = 0.5 (interleaved halves of a planar spiral reach 0.4 to 0.6), so
*           0.525 nH end to end (La + Lb + 2 k sqrt(La Lb)); the current-sheet expression for the
*           whole spiral (octagonal c1 = 1.07, c2 = 2.29, c4 = 0.19, n = 2, d_avg = 74 um) gives
*           0.53 nH. Chosen from a sweep of the halves (0.10 .. 0.30 nH, R_dc and R_p scaled with
*           them) and k (0.3 .. 0.7), equal halves: this netlist's nodes solved in a scratch Python
*           computation (not kept) on the driver's pad admittances from drv_cap (transistors; tt /
*           ss / ff at the logic's codes; at the chosen sizes within 0.02 dB of the bench at ss):
*           the worst corner is ss, and its 12.5 GHz return loss stays within 9.42 .. 9.53 dB from
*           0.15 nH to 0.2 nH and k 0.3 to 0.6; 0.175 nH with k 0.5 gives 9.94 / 9.44 / 10.96 dB
*           (tt / ss / ff) and keeps the band's worst above 17.4 dB. A symmetric T-coil does not
*           reach the series coil's 12.5 GHz figure here (pad_coil: 13.5 dB at ss): with the pad's
*           200 fF at the port end, the first half and the pad form the same ladder as pad_coil, and
*           the second half adds little; what it buys is the DC swing (above).
*   R_dc    0.4 ohm a half (x res_scale): about 450 um of 5 um wide, 3 um thick copper in all
*           (90 squares at 5.7 mohm: 0.51 ohm), plus the underpass and vias, halved.
*   R_p     250 ohm (/ res_scale) across each half: the skin, proximity, eddy and substrate losses
*           at 12.5 GHz lumped so that the whole coil (centre tap open, each half's voltage carrying
*           the mutual's share) has Q = 9.8 at 12.5 GHz at tt (Z = 4.18 + j40.95 ohm end to end); a
*           half alone has Q = 11.9. It stands for a series loss, so it divides by res_scale (the
*           whole coil's Q: 8.5 at ss, 11.5 at ff). (A first cut of 100 ohm took the half's own
*           voltage for the whole and left the coil at Q = 4.4.)
*   Cb      3 fF (x cap_scale) from pad to term: the inter-winding and underpass capacitance; no
*           bridging capacitor is added (10 and 20 fF lowered the 12.5 GHz return loss at ss by 0.05
*           and 0.15 dB in the sweep).
*   C_sub   5 fF (x cap_scale) at each end and 2 fF at the centre tap: 2250 um^2 of wire at
*           4.3 aF/um^2 (8 um of oxide) is 10 fF, plus fringe.
*
* Spreads of these estimates (pre-layout; none is measured) and what follows the corner
*   La, Lb  +-10 %: the current-sheet expression's own error (a few per cent for a planar spiral)
*           and what no layout fixes yet (the leads, the underpass, the turns' spacing). Set by the
*           geometry: the same at every corner, not scaled.
*   k       0.4 .. 0.6: the interleaved halves of a planar spiral; geometry, not scaled.
*   R_dc    +-20 % (the underpass and vias are the least known part); times res_scale at the corner
*           (1 / 1.15 / 0.85 at tt / ss / ff, the kit's +-15 % for its R elements).
*   R_p     175 .. 350 ohm (the substrate's loss is the least known part); divided by res_scale.
*   Cb      1.5 .. 6 fF; times cap_scale (1 / 1.10 / 0.90, the kit's +-10 % for its C elements).
*   C_sub   +-50 % (the oxide's thickness under the coil and the fringe); times cap_scale.
*   What the spreads of L and k cost at ss is below (Spread of L, Spread of k); the others were not run.
*
* Topology
*
*                            Cb (3 fF)
*          +---------------------||----------------------+
*          |                                             |
*   pad ---+--[Ra_dc]--+--[La]--+-- ctap --[Rb_dc]--+--[Lb]--+---+--- term
*          |           +-[Rpa]--+    |              +-[Rpb]--+   |
*        C_sub                 C_sub_c                           C_sub
*          |                         |                           |
*   vss ---+-------------------------+---------------------------+
*                      La, Lb coupled: K = 0.5, aiding from pad to term
*
* Figures in tx_drv (the blocks stage at tt / ss / ff on c829d47, transistors, schematic; the codes the
* logic and the model chose: termination 15 / 25 / 7, boost 5 / 6 / 6; the driver without the coil
* in brackets: the CI run of 0c97499, the same boost codes)
*   return loss   0.1 .. 6.25 GHz, both data states: 16.84 / 16.66 / 17.41 dB (10.45 / 10.35 / 10.40)
*                 at 12.5 GHz: 9.56 / 9.07 / 10.69 dB (5.63 / 5.56 / 5.73); above 8 dB up to 14.4 /
*                 13.8 / 16.0 GHz (coil_bench.rl_figures on that run's drv_cap raw files)
*   DC swing      at the judged code: 321.5 / 312.3 / 327.5 mVppd (321.6 / 312.4 / 327.5)
*   Zout          high and low pad at the nominal code: 51.13, 50.48 / 49.96, 49.42 / 50.65, 49.80 ohm;
*                 over every seed's code 49.59 .. 52.10 / 49.42 .. 51.48 / 49.80 .. 51.80 ohm (the
*                 worst without: 51.31 / 48.57 / 51.14)
*   boost         code 0: -0.83 / -1.51 / -0.61 dB (-1.67 / -2.36 / -1.44); code 7: 8.89 / 7.34 /
*                 8.54 dB (7.77 / 6.31 / 7.49); steps 1.12 .. 1.68 / 0.90 .. 1.69 / 0.90 .. 1.61 dB,
*                 rising at every code (1.00 .. 1.65 / 0.89 .. 1.63 / 0.87 .. 1.57)
*   model         statistical eye at ss 109.3 mV, 0.638 UI at code 6 (90.8 mV, 0.639 UI)
*   margins       at code 7 over the boosted edges (information, drv_boost's probes): the pads' lowest
*                 voltage 0.046 / 0.086 / 0.078 V, below the 0.10 V that term and pad_esd are
*                 characterised from; the DC pair's on device (its drains on the centre tap) 42 / 45
*                 / 34 % of the pattern below its Vdsat; their common mode 255 / 211 / 269 mVpp (at
*                 ss without the coil, coil_bench's tx_drv_nocoil on c829d47: 0.151 V, 39 %, 183
*                 mVpp)
*   So at ss the T-coil moves the 12.5 GHz return loss from 5.56 to 9.07 dB (the stretch row's 8 dB
*   met at every corner), the band's worst from 10.35 to 16.66 dB, boost_high from 6.31 to 7.34 dB;
*   the DC swing is kept within 0.1 mV, Zout rises by 0.85 ohm (49.42 against 48.57 ohm, the low pad
*   at code 25; Ra + Rb is 0.92 ohm at ss), and boost_low keeps a margin of 0.61 dB at ff, the least
*   of the three corners. What it costs is the pads' undershoot at code 7 (margins, above).
* The lane stage at ss on c829d47 (transistors; codes 25, 6, trims 16 / 13 / 16 / 13): 0 errors in 254
* bits, far-end eye 120.3 mV and 0.873 UI (106.5 mV, 0.868 UI), 0.783 pJ/bit (0.782); the model's eye
* 143.6 mV, 19.33 % above the transistors' against a limit of 20 (17.81 %).
* Against the driver without a coil on the same decks (benches/blocks/coil_bench.py at ss on c829d47,
* codes 25 and 6, transistors): tx_drv_nocoil 10.35 dB in band, 5.56 dB at 12.5 GHz (above 8 dB to
* 8.6 GHz), Zout 49.07, 48.57 ohm, boost -2.36 / 4.71 / 6.31 dB at codes 0 / 6 / 7, the same figures
* as the CI run above; the series coil (tx_drv_coil, pad_coil) 17.34 dB, 12.81 dB at 12.5 GHz (to
* 18.9 GHz), Zout 49.97, 49.46 ohm, boost -1.61 / 5.34 / 6.71 dB, swing 309.5 mVppd at code 6.
*
* Spread of L (scratch copies of this file with La and Lb at -10 % and +10 %, k and the rest as above;
* benches/blocks/coil_bench.py, variant tcoil, at ss on c829d47, codes 25 and 6, transistors; nominal
* in the middle):
*   return loss in band       15.94 / 16.66 / 17.30 dB
*   return loss at 12.5 GHz   9.11 / 9.07 / 8.90 dB (above 8 dB up to 13.9 / 13.8 / 13.5 GHz)
*   boost at codes 0, 7       -1.56, 7.29 / -1.51, 7.34 / -1.48, 7.38 dB (5.60 / 5.65 / 5.69 at code 6)
*   Zout                      49.96, 49.42 ohm at every L (a DC figure: L does not enter it)
*   So +-10 % of L costs at most 0.72 dB of the band's return loss (at -10 %) and 0.17 dB at 12.5 GHz
*   (at +10 %), and moves the boost by under 0.05 dB: no row comes near its limit for it.
* Spread of k (the same runs with k = 0.4 and 0.6, L as above; nominal 0.5 in the middle):
*   return loss in band       16.18 / 16.66 / 17.11 dB
*   return loss at 12.5 GHz   9.11 / 9.07 / 8.96 dB (above 8 dB up to 13.9 / 13.8 / 13.6 GHz)
*   boost at codes 0, 7       -1.48, 7.36 / -1.51, 7.34 / -1.54, 7.31 dB; Zout as above
*   So k over 0.4 .. 0.6 costs 0.48 dB of the band's return loss (at 0.4) and 0.11 dB at 12.5 GHz (at
*   0.6). The spread of R_dc, R_p, Cb and C_sub was not run (R_dc enters Zout as Ra + Rb: +-20 % of
*   it is +-0.18 ohm at ss).
* The driver's PRBS run (drv_prbs at ss, codes 0 and 7): figures in benches/blocks/drv_prbs.sp.
* With the T-coil and the pre-driver's 29.3 ohm loads, the clean-clone CI run of 1004c72 (every stage at
* tt / ss / ff, transistors; codes 15, 6 / 25, 7 / 7, 7): 12.5 GHz return loss 9.74 / 9.28 / 11.04 dB,
* the band's worst 16.85 / 16.70 / 17.17 dB, boost at code 7 8.45 / 7.24 / 7.26 dB, the lane's eye
* 168.2 / 151.0 / 109.9 mV, the UI spread 2.52 / 3.59 / 3.04 ps; output impedance up to 51.87 ohm at tt
* (calibration seeds 2 and 4, code 14: the coil's Ra + Rb beside the termination's step), inside the
* 47 .. 53 ohm row but above the 51.5 ohm the seeds had kept without the coil. With every wire load
* doubled at ss (make wires2x on 1004c72) every binding row holds. Not run with the T-coil: its idle
* and power benches outside the stages, the spread of R_dc, R_p, Cb and C_sub.
*
.subckt tcoil pad ctap term vss
* Half a: pad to the centre tap.
Ra_dc pad a1 {0.4*res_scale}
La a1 ctap 0.175n
Rpa a1 ctap {250/res_scale}
* Half b: the centre tap to the termination.
Rb_dc ctap b1 {0.4*res_scale}
Lb b1 term 0.175n
Rpb b1 term {250/res_scale}
* Coupling of the halves, aiding for a current from pad to term.
Kab La Lb 0.5
* The coil's own capacitance: bridging, and to the substrate.
Cb pad term {3f*cap_scale}
Csub_p pad vss {5f*cap_scale}
Csub_c ctap vss {2f*cap_scale}
Csub_t term vss {5f*cap_scale}
* Wire loads of the internal nets (the ports' wires belong to the blocks on them).
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
.ends tcoil
