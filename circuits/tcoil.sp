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
*   pad   inout  analog  0.35 V .. vdd; the pad of one side: pad_esd (200 fF) and the channel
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
* Figures before the coil was put in tx_drv (benches/blocks/coil_bench.py, the former variant
* tx_drv_tcoil on drv_cap's, drv_boost's and drv_zout's decks; transistors, schematic; runs of
* 2026-12-19 on this file; the logic's codes
* 16, 5 / 26, 6 / 8, 5 at tt / ss / ff; the driver without coils on the same decks in brackets)
*   return loss   0.1 .. 6.25 GHz, both data states: 17.43 / 17.21 / 18.18 dB (10.47 / 10.35 / 10.55)
*                 at 12.5 GHz: 9.92 / 9.45 / 10.92 dB (5.70 / 5.63 / 5.83); above 8 dB up to
*                 14.8 / 14.2 / 16.1 GHz (8.8 / 8.7 / 8.9)
*   DC swing      at the judged code: 318.24 / 307.78 / 324.32 mVppd (318.29 / 307.86 / 324.36)
*   Zout          low and high pad: 49.49, 50.12 / 48.34, 49.16 / 48.98, 49.73 ohm (48.73, 49.34 /
*                 47.49, 48.27 / 48.33, 49.07)
*   boost         code 0: -0.85 / -2.02 / -0.47 dB (-1.71 / -2.89 / -1.33); code 7: 9.12 / 7.13 / 9.49 dB
*                 (7.97 / 6.06 / 8.34); the judged code: 6.23 / 5.52 / 7.17 dB (5.29 / 4.55 / 6.21)
*   boost steps   every code 0 .. 7: 1.03 .. 1.86 / 1.01 .. 1.85 / 0.64 .. 1.80 dB, rising at every code
*                 (the CI run of 8c67d0d without coils: 0.92 .. 1.76 / 1.00 .. 1.79 / 0.59 .. 1.79)
*   So the stretch row is met at every corner, the DC swing is kept (within 0.1 mV), boost_high gains
*   1.07 dB at ss, and boost_low loses 0.86 dB of its margin at ff (-0.47 dB against at most 0) and
*   boost_step up to 0.10 dB of its (1.86 dB at tt against at most 2): tx_drv does not carry it.
* Not run with the T-coil: the lane (its eye and PRBS), the driver's PRBS, idle and power benches, the
* doubled wire loads, the mismatch seeds.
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
