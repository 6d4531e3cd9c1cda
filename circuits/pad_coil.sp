* pad_coil: one side's series peaking coil between the driver's node and the pad (leaf block, passives)
*
* What it does
*   Splits one side's capacitance into two shunt groups with a series inductance between them, a
*   third-order low-pass ladder (pi: C - L - C) closed by the 50 ohm termination:
*
*     pad (channel side): pad_esd, 200 fF  --L--  drv: dcdrv and booster drains, term (50 ohm)
*
*   The coil lets the pad's 200 fF and the drains' 120 fF act as the two shunt arms of a low-pass
*   ladder whose image impedance stays near 50 ohm far above the single node's corner; the network is
*   transparent at DC, and the current-mode driver behind it still sees its 50 ohm termination at the
*   drain node.
*
* Where the 12.5 GHz reflection comes from, and what a coil can reach
*   Each side's capacitance sits in one node beside the 50 ohm termination: at 6.25 GHz, ss, boost
*   code 6, 335 fF in all, of which pad_esd 212.6 fF (200 fF x cap_scale 1.1), the drains of dcdrv
*   and booster 119 fF and term 4 fF (drv_cap's cpad_ff_6g25 and cpad_added_ff_6g25); 327 fF at tt
*   (200 + 118 + 8). A 50 ohm termination beside C reflects |Gamma| = x / sqrt(4 + x^2), x = w 50 ohm C:
*   10.35 dB at 6.25 GHz and 5.63 dB at 12.5 GHz at ss. The pad's 200 fF alone, with every other
*   capacitance gone, would still leave 8.7 / 8.3 / 9.2 dB at 12.5 GHz (tt / ss / ff): no trimming of
*   the driver's fins reaches the stretch row's 8 dB with margin; a series element must separate the
*   pad from the drains. The Bode-Fano bound for 50 ohm beside 335 fF (the integral of
*   ln 1/|Gamma| over w at most pi / (R C)) allows a flat 20.7 dB up to 12.5 GHz, so the limit is
*   the network, not the load.
*   What the coil bench measured (benches/blocks/coil_bench.py, transistors, schematic, drv_cap's
*   deck with the coils in place, both data states, the logic's codes 16, 5 / 26, 6 / 8, 5 at
*   tt / ss / ff; the driver without coils on the same decks in brackets):
*     this series coil, 0.45 nH:  0.1 .. 6.25 GHz worst 18.05 / 17.91 / 18.60 dB (10.47 / 10.35 /
*                                 10.55); at 12.5 GHz 14.41 / 13.55 / 16.46 dB (5.70 / 5.63 / 5.83);
*                                 it stays above 8 dB up to 20.2 / 19.0 / 21.3 GHz (8.8 / 8.7 / 8.9)
*     a symmetric T-coil (tcoil): 0.1 .. 6.25 GHz 17.2 dB and 12.5 GHz 9.45 dB at ss (figures in
*                                 circuits/tcoil.sp): the DC swing is kept, the match is not as good
*     the coil in series with the drains alone, the termination left at the pad: 9.90 dB in the
*                                 band and 4.90 dB at 12.5 GHz at ss (a scratch computation in Python
*                                 on drv_cap's admittances, not kept, not a deck): below its
*                                 resonance the drains' branch looks larger
*   What it costs the other rows (the same runs): the DC swing loses R_dc / (100 ohm + R_dc):
*   315.7 / 304.9 / 322.2 mVppd at the judged codes (318.3 / 307.9 / 324.4); each pad's output
*   impedance rises by R_dc (low and high pad 49.5, 50.1 / 48.4, 49.2 / 49.0, 49.7 ohm); and since
*   less of the driver's current is lost in the pad's capacitance at 12.5 GHz, the boost rises at
*   every code, most at code 0: -0.91 / -2.17 / -0.49 dB at code 0 (-1.71 / -2.89 / -1.33) and
*   8.23 / 6.35 / 8.45 dB at code 7 (7.97 / 6.06 / 8.34); steps at ss 1.00 .. 1.65 dB.
*
*   This is a pre-layout estimate: ASAP7 has no inductor device and no thick top metal, so the coil
*   is an L element with its losses and its own capacitances stated below, R and C scaled by
*   res_scale / cap_scale as the kit's other passives are. The inductance is set by the coil's
*   geometry and is not scaled.
*
* Ports (in order)
*   drv   inout  analog  0.35 V .. vdd; the driver's node of one side: dcdrv's and booster's drains,
*                        term (the 50 ohm termination to vdd)
*   pad   inout  analog  0.35 V .. vdd; the pad of one side: pad_esd (200 fF) and the channel
*   vss   supply         0 V; the substrate under the coil (its capacitance to substrate returns here)
*   Temperature 0 .. 100 C (the resistances follow res_scale only; no temperature coefficient is modelled).
*
* Design figures (estimates for an octagonal spiral, 2 turns, 78 um outer diameter, 5 um wide,
*   2 um spacing, in a 3 um thick top copper layer about 8 um over the substrate, with an underpass)
*   L_s    0.45 nH. The current-sheet expression for a planar spiral, L = mu0 n^2 d_avg c1 / 2
*          (ln(c2 / rho) + c4 rho^2), with the octagonal coefficients c1 = 1.07, c2 = 2.29, c4 = 0.19,
*          n = 2, d_avg = 66 um, fill rho = 0.18, gives 0.45 nH. Chosen from a sweep of 0.30 to
*          0.65 nH (R_dc and R_p scaled with L, so Q stays), a scratch computation in Python (not
*          kept) of this network on the driver's pad admittances from drv_cap (transistors; tt / ss /
*          ff at the logic's codes; at 0.45 nH it agreed with the bench within 0.02 dB): the 12.5 GHz
*          return loss at ss, the worst corner, is 10.5 dB at 0.30 nH, 12.7 at 0.40, 13.6 at 0.45,
*          13.9 at 0.50 and 12.0 at 0.65 nH; 0.45 nH gives up 0.4 dB of it against 0.50 nH for
*          11 % less R_dc (DC swing) and area, and keeps the band's worst above 18 dB.
*   R_dc   0.8 ohm (x res_scale): about 420 um of 5 um wide, 3 um thick copper (84 squares at
*          5.7 mohm a square: 0.48 ohm), plus the underpass in a thinner layer and the vias.
*   R_p    420 ohm (/ res_scale) across the inductance: the skin and proximity losses and the eddy
*          and substrate losses at 12.5 GHz lumped into one parallel resistance, so that the coil's
*          series impedance has Q = Im(Z) / Re(Z) = 9.4 at 12.5 GHz (tt: Z = 3.75 + j35.1 ohm) while
*          its DC resistance stays R_dc (Q is 3.5 at 1 GHz, set by R_dc). It stands for a series
*          loss, so it divides by res_scale: a more resistive metal lowers Q (8.1 at ss, 11.0 at ff).
*          Q of 8 to 10 at 12.5 GHz is what a sub-nH spiral on a conductive CMOS substrate is taken
*          to reach here (an estimate, not from the kit); the copper alone (skin depth 0.59 um at
*          12.5 GHz, about 1.3 ohm with proximity) would give about 27.
*   C_sub  5 fF (x cap_scale) at each end: 2100 um^2 of wire at 4.3 aF/um^2 (8 um of oxide, er 3.9)
*          is 9 fF, plus fringe, split between the two ends.
*   C_w    2 fF (x cap_scale) across the coil: the underpass crossing the turns (about 50 um^2 at
*          1 um of dielectric, 35 aF/um^2) and the turns' side walls. Self-resonance with C_sub and
*          C_w is near 100 GHz, far above the band.
*   DC:    the coil's R_dc sits between the termination's node and the pad, so the DC swing into
*          the far end falls by R_dc / (100 ohm + R_dc), about 0.8 % (0.9 % at ss), and each pad's
*          output impedance rises by R_dc.
*
* Topology
*
*                         C_w (2 fF)
*             +-------------||-------------+
*             |                            |
*    drv -----+--[R_dc]-- m --+--[L_s]--+--+----- pad
*             |               |         |  |
*           C_sub             +-[R_p ]--+  C_sub
*             |                            |
*    vss -----+----------------------------+
*
* Runs: benches/blocks/coil_bench.py (the driver with this coil in place, circuits/tx_drv_coil.sp),
* runs of 2026-12-19 on this file: the differential return loss 0.1 .. 6.25 GHz and at 12.5 GHz in
* both data states (drv_cap's deck with the coil), the DC swing and the boost at codes 0 and 7 and at
* the judged code, every code at ss (drv_boost's deck with the coil), the output impedance (drv_zout's
* deck with the coil); the figures above. Not run with the coil: the lane (its eye and PRBS), the
* PRBS, idle and power benches of the driver, the doubled wire loads, the mismatch seeds.
*
.subckt pad_coil drv pad vss
* Series arm: R_dc, then the inductance with its lumped high-frequency loss across it.
Rdc drv m {0.8*res_scale}
Ls m pad 0.45n
Rp m pad {420/res_scale}
* The coil's own capacitance: to the substrate at each end, and across the winding.
Csub_d drv vss {5f*cap_scale}
Csub_p pad vss {5f*cap_scale}
Cw drv pad {2f*cap_scale}
* Wire load of the internal net (the ports' wires belong to the blocks on them).
Cw_m m vss {0.15f*wire_scale}
.ends pad_coil
