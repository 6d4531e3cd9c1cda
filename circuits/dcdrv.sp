* dcdrv: DC driver, a current-steering pair with a steady tail (leaf block, transistors only)
*
* What it does
*   Steers a steady 7.25 mA tail into one pad or the other. With 50 ohm to vdd at each pad on chip
*   and 50 ohm at the far end, each pad sees 25 ohm, and the swing is 2 x 25 ohm x 7.25 mA = 360 mVppd
*   by the bias rule. The pair is crossed: in_p drives the device whose drain is pad_n, so in_p high
*   pulls pad_n down and makes pad_p > pad_n.
*
* Ports (in order)
*   in_p in_n    in   CML from predrv: high near vdd, low near vdd - 0.33 V
*   vbn          in   bias: vbn_dc, an NMOS gate line on which an nmos_slvt of N fins carries
*                     N x 25 uA with its drain where this block's tail sits (the bias block copies
*                     this block's on branch to make it)
*   pad_p pad_n  out  current-mode, into 50 ohm to vdd a side (termination) and the line
*   vdd vss           supply, 0.7 V +-5 %; 0 to 100 C (vdd carries no device here: the tail's current
*                     comes from the pads)
*
* Design figures
*   tail   290 fins x 25 uA = 7.25 mA: 300 mVppd into 100 ohm double-terminated needs 6 mA; 7.25 mA
*          leaves 20 % for the slow corner and for the booster's common-mode current, which lowers
*          the pads and squeezes the pair.
*   pair   580 fins a side (twice the tail): the on device sits at 12.5 uA a fin, its gate at the
*          pre-driver's high level (0.695 V), so the tail's drain sits at 0.32 V (tt), above the
*          tail's saturation voltage (0.25 V at tt; at ss 0.32 V against a drain at 0.25 V). The
*          bias block's replica has the same ratio (an 8-fin pair device over a 4-fin tail), so the
*          tail carries close to 25 uA a fin at that drain voltage at every corner (figures). A
*          290-fin pair (replica 4 fins) put the tail's drain at 0.18 V at code 7 and the low pad's
*          output impedance at 45.8 ohm instead of 48.2 (code 0, tt); 870 fins added 10 fF a pad and
*          15 fF a gate and cost 0.3 dB of boost at code 7 through the heavier pre-driver load.
*   Output impedance: the on side's drain looks into the pair over the tail, about 1.35 kohm at
*   tt, which pulls the low pad's 50 ohm down to 48 ohm (figures). Every 50 mV the pads fall (the
*   booster's rest current at the higher codes) pushes the pair further into triode and lowers it:
*   at code 7 the low pad reads 38 ohm (tt, drv_op).
*
* Topology
*
*        pad_p ---------+        +--------- pad_n
*                       |        |
*               in_n --|[N2]  [N1]|-- in_p          (crossed: in_p high pulls pad_n down)
*                       |        |
*                       +--tail--+
*                           |
*                   vbn --|[Nt]  290 fins
*                           |
*                          vss
*
* Figures (benches/blocks/drv_bench.py: drv_op, drv_boost, drv_cap; transistors, schematic; tt,
* 0.7 V, 25 C unless a corner is named; ss and ff with their calibrated termination codes)
*   tail current     7.26 mA (tt), 7.01 mA (ss), 7.39 mA (ff) at code 0 (drv_op); 6.95 mA at code 7
*                    (tt), where the pads sit 0.15 V lower; off side 1.3 uA (tt), 53 uA (ss, 100 C)
*   tail drain       0.32 V at code 0, 0.27 V at code 7 (tt); 0.25 V / 0.22 V (ss)
*   DC swing         363 mVppd at code 0 to 329 at code 7 (tt); 346 to 303 (ss); 369 to 336 (ff)
*                    (drv_boost: settled levels after 16 equal bits, into 100 ohm differential)
*   pad capacitance  dcdrv and booster add 93 fF a pad at 1 and 6.25 GHz (drv_cap, tt, code 0),
*                    about 20 fF of it this pair's drain
*   output impedance term, pad_esd and the driver at the low (pulled-down) pad, incremental at the
*                    operating point: 48.2 ohm at code 0 (tt), 46.4 ohm (ss), 48.6 ohm (ff); the high
*                    pad 49.9 ohm (drv_op)
*   power            5.1 mW (tail current x vdd, tt), drawn through the terminations and the far end
*
.subckt dcdrv in_p in_n vbn pad_p pad_n vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param fa=0.918e-15 fp=27n gp0=34n

* Pair: 580 fins a side, crossed for polarity (in_p -> pad_n).
N1 pad_n in_p tail vss nmos_slvt l=20n nfin=580 adej={580*fa} asej={580*fa} pdej={2*(580*fp+gp0)} psej={2*(580*fp+gp0)}
N2 pad_p in_n tail vss nmos_slvt l=20n nfin=580 adej={580*fa} asej={580*fa} pdej={2*(580*fp+gp0)} psej={2*(580*fp+gp0)}
* Tail: 290 fins x 25 uA = 7.25 mA.
Nt tail vbn vss vss nmos_slvt l=20n nfin=290 adej={290*fa} asej={290*fa} pdej={2*(290*fp+gp0)} psej={2*(290*fp+gp0)}

* Wire loads: the internal net and both outputs.
Cw_tail tail vss {0.15f*wire_scale}
Cw_pad_p pad_p vss {0.15f*wire_scale}
Cw_pad_n pad_n vss {0.15f*wire_scale}
.ends dcdrv
