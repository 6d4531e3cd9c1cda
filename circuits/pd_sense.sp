* pd_sense: the UI detector's sense network at the pads (leaf block, passive: resistors and capacitors)
*
* What it does
*   Takes each pad's voltage through a high-impedance divider that shifts the pads' common mode
*   (0.586 / 0.619 / 0.653 V at ss / tt / ff in the training state) into the comparator's input
*   range (0.25 .. 0.40 V), and low-passes it in two RC sections, so that out_p - out_n is the mean
*   of the pads' differential voltage over the training pattern times the divider's ratio. With a
*   4-UI pattern of period T = 160 ps sent by the logic, the mean is
*       mean = dc + amp (2 H / T - 1)          (H: the pattern's high time a period)
*   so that out_p - out_n = k mean (k the ratio below): phase_det's comparator (cmp) decides its sign
*   at the logic's strobe.
*
* Topology (one side; the n side the same). Each resistor is drawn as two halves with its own
* parasitic capacitance to the substrate between them (the estimate below).
*
*   pad_p --[R1 19k]--+-- x_p --[R3 40k]--+-- out_p  (to cmp in_p)
*                     |                   |
*                  [R2 21k]            [C2 60f]
*                  [C1 250f]              |
*                     |                  vss
*                    vss
*
* Ports (in order)
*   pad_p, pad_n  in   analog, the pads (tx_drv's pad_p / pad_n): 0.51 .. 0.735 V over the corners
*   out_p, out_n  out  analog, into cmp's in_p / in_n: common mode 0.31 .. 0.34 V, source 41 kohm
*   vdd, vss           supply (vdd unused: a passive network); 0.665 / 0.70 / 0.735 V, 0 .. 100 C
*
* Sizes and their reasons (every R times res_scale, every C times cap_scale)
*   R1 / R2, the divider's ratio k = R2 / (R1 + R2) = 21 / 40 = 0.525. The pads' common mode in the
*     training state (boost code 0, termination codes 15 / 25 / 7 at tt / ss / ff, data 1 and 0,
*     the far end 50 ohm a side to vdd; benches/blocks/pd_pads_op.sp, transistors) is 0.6193 /
*     0.5859 / 0.6526 V at tt / ss / ff; cmp's input range is 0.25 .. 0.40 V. The ratio that leaves
*     equal room at both ends, k (0.5859 + 0.6526) = 0.25 + 0.40, is 0.5246: 0.525 puts the inputs
*     at 0.325 / 0.308 / 0.343 V, 58 mV inside the range at ss and 57 mV at ff. res_scale moves R1
*     and R2 alike, so the ratio holds at every corner.
*   R1 + R2 = 40 kohm: the DC load on each pad, against the termination's 50 ohm (in parallel with
*     the far end's, 25 ohm) it lowers the pad's output impedance by 50 / 40k = 0.13 % (0.06 ohm);
*     15 uA a pad at 0.62 V, 18.6 uW for both from the pads (the network's only power).
*   C1 with R1 || R2 (9.98 kohm): the first pole, 2.49 ns; R3 and C2: the second, 2.40 ns. R3 is 4 x
*     R1 || R2 so that the second section loads the first lightly (the ladder's poles then lie at
*     4.0 and 1.5 ns, not at 2.5 and 2.4). Together they attenuate the pattern's ripple: on 1100
*     (6.25 GHz fundamental) the pads' difference is a square of +-amp (amp = 0.16 V), whose
*     fundamental at cmp is (4/pi) k amp = 0.107 V; at 6.25 GHz the two sections attenuate by
*     (2 pi f)^2 (R1||R2 C1 R3 C2) = 9,200, so about 23 uV peak-to-peak reach cmp, against a tenth of
*     one trim step's reading (1 ps of edge moves the pads' mean by 2 amp / 160 ps = 2.0 mV, times
*     k: 1.05 mV; a tenth 0.105 mV) at tt; at ff (R and C 0.85 and 0.90 x) 40 uV.
*   C2 = 60 fF also takes cmp's kick-back: a strobe's charge into in_p / in_n (a few fC) moves a
*     node of 60 fF by tens of mV at most, and the network returns it with its own time constants.
*   The settling: the two poles settle a step to 0.1 % in 29 ns (the single pole of equal t_0.1%
*     has tau = t_0.1% / ln 1000 = 4.2 ns); the logic waits 9.5 tau: 40 ns, 31 word cycles of
*     1.28 ns, within the SETTLE register's pd field (reset 64, at most 255).
*   Parasitics: a resistor is a silicide-blocked poly line over the shallow-trench oxide; with about
*     600 ohm a square and 0.4 um of width, a square holds 0.16 um^2 (0.1 fF/um^2 to the substrate)
*     and 0.8 um of edge (0.05 fF/um of fringe): 0.056 fF a square, taken as 0.1 fF a kohm (R1 1.9
*     fF, R2 2.1 fF, R3 4.0 fF), each at the middle of its resistor (two halves with the capacitor
*     between). At the pad: the wire from the pad to R1's head (0.15 fF) and R1's capacitance behind
*     half of R1 (9.5 kohm): at 6.25 GHz the pad sees about 1.2 fF and 45 kohm in parallel, against
*     200 fF of pad and ESD and 50 ohm.
*   Wire loads: the local nets x_p / x_n and out_p / out_n, 0.15 fF each.
*
* Design figures (benches/blocks/pd_bench.py; transistors for cmp, the network as drawn; figures of
* the runs in docs/blocks.md): see the bench's report lines sense_gain, sense_offset_v, tau_ns,
* ripple_mv, cm_v, load and power.
.subckt pd_sense pad_p pad_n out_p out_n vdd vss
* p side
Cw_pad_p pad_p vss {0.15f*wire_scale}
R1a_p pad_p r1m_p {9.5k*res_scale}
C1m_p r1m_p vss {1.9f*cap_scale}
R1b_p r1m_p x_p {9.5k*res_scale}
R2a_p x_p r2m_p {10.5k*res_scale}
C2m_p r2m_p vss {2.1f*cap_scale}
R2b_p r2m_p vss {10.5k*res_scale}
C1_p x_p vss {250f*cap_scale}
Cw_x_p x_p vss {0.15f*wire_scale}
R3a_p x_p r3m_p {20k*res_scale}
C3m_p r3m_p vss {4f*cap_scale}
R3b_p r3m_p out_p {20k*res_scale}
C2_p out_p vss {60f*cap_scale}
Cw_out_p out_p vss {0.15f*wire_scale}
* n side
Cw_pad_n pad_n vss {0.15f*wire_scale}
R1a_n pad_n r1m_n {9.5k*res_scale}
C1m_n r1m_n vss {1.9f*cap_scale}
R1b_n r1m_n x_n {9.5k*res_scale}
R2a_n x_n r2m_n {10.5k*res_scale}
C2m_n r2m_n vss {2.1f*cap_scale}
R2b_n r2m_n vss {10.5k*res_scale}
C1_n x_n vss {250f*cap_scale}
Cw_x_n x_n vss {0.15f*wire_scale}
R3a_n x_n r3m_n {20k*res_scale}
C3m_n r3m_n vss {4f*cap_scale}
R3b_n r3m_n out_n {20k*res_scale}
C2_n out_n vss {60f*cap_scale}
Cw_out_n out_n vss {0.15f*wire_scale}
.ends pd_sense
