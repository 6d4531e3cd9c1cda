* bias: tail bias lines and the booster's gate level, from the bench reference current (leaf block)
*
* What it does
*   The bench pushes 100 uA into iref. That current runs through a replica of the DC driver's on
*   branch at its densities: a 10-fin nmos_slvt with its gate at vdd (the DC driver's pair device at
*   about the same current a fin, its gate at the pre-driver's high level) over a 12-fin tail device
*   whose gate is iref. The loop sets iref to the gate voltage at which a 12-fin tail carries 100 uA
*   (8.33 uA a fin) with its drain where the DC driver's tail drain sits, at every corner.
*   - vbn_dc: that gate voltage through a transmission gate, 1 pF; idle opens it and pulls the line
*     to vss (tail off). dcdrv's 735-fin tail carries 735 x 8.33 uA = 6.13 mA on it.
*   - vbn_bst: a pmos copy of the 100 uA into a replica of the pre-driver's on branch (8-fin pair
*     device over a 4-fin tail, 25 uA a fin): the pre-driver's tail line. The booster has no tail;
*     on vbn_cml (a plain diode) the pre-driver's last stage carried 75 % of its current at ss,
*     which cost the booster's gates a quarter of their drive. idle pulls it to vss.
*   - vbn_cml: a plain 4-fin diode fed by a pmos copy of the 100 uA, as mux4 expects its line
*     (25 uA a fin at vds = vgs, about 0.49 V at tt). idle leaves it on: mux4 runs.
*   - vhp: a pmos copy of the 100 uA into a 250-fin diode-connected replica of the booster's devices
*     over a 125-fin replica of its code switches (gate at vdd): about 0.4 uA a fin, near threshold,
*     so the booster rests nearly off (1.0 mA in all at code 5, 2.7 mA at code 7, tt). idle opens the copy and pulls
*     vhp to vss.
*
* Ports (in order)
*   iref     in   bench reference current, 100 uA into the pin; the pin sits near 0.39 V (tt)
*   idle     in   CMOS 0 / vdd, 1 = electrical idle (predrv, dcdrv and booster off; terminations hold)
*   vbn_cml  out  bias line of mux4 (about 0.49 V tt), 0.5 pF on it
*   vbn_dc   out  bias line of dcdrv: 8.33 uA a fin at its tail's drain voltage; 1 pF; 0 in idle
*   vbn_bst  out  bias line of predrv: 25 uA a fin at a squeezed tail's drain voltage; 1 pF; 0 in idle
*   vhp      out  the booster's gate level (about 0.2 V tt), 1 pF on it; 0 in idle
*   vdd vss       supply, 0.7 V +-5 %; 0 to 100 C
*
* Design figures
*   Replica ratios: 10-fin pair over a 12-fin tail, as dcdrv's 580 over 735 at the same current a
*   fin within 6 %; 8 over 4, as the pre-driver's pairs (twice their tails).
*   pmos mirror: a 16-fin pmos_slvt with 1.4 kohm between its drain and gate, so that its vds
*   (about 0.2 V) is near that of its copies (0.2 to 0.3 V); 16 fins (6 uA a fin) keep |vgs| low.
*   Current from vdd: 100 uA (nmos copy into the pmos diode) + about 100 uA each into vbn_cml, rpre
*   and vhp; the 100 uA into iref comes from the bench.
*   Switches: 2-fin transmission gates and pull-downs; the lines are static, so their resistance
*   (kilohms) only sets a settling time of about 10 ns on 1 pF (after idle).
*
* Topology
*
*            100 uA -> iref ---+-------------------------+---[TG]--- vbn_dc  (Cdc, pull-down)
*                              |  10 fins, gate at vdd    |
*                           [Nrp]--vdd                    +--|[Ncp] 12 fins --> pmos diode [Npd] (pg)
*                              | trep                                 |
*                     iref --|[Nrt] 12 fins      pg --+--------------+----------------+
*                              |                  [Npc] 16         [Npre] 16       [Nph] 16, [Nhs] idle
*                             vss                     |               |                |
*                                  vbn_cml --+ [Ndc] 4-fin diode   rpre: 8 / 4 replica   vhp --+ [Nhpr] 250-fin diode
*                                                                    --[TG]-- vbn_bst         | yhp
*                                                                                          [Nhtr] 125 fins, gate vdd
*
* Figures (benches/blocks/drv_bench.py; transistors, schematic; tt 0.7 V 25 C, ss 0.665 V 100 C, ff
* 0.735 V 0 C, each at the termination code term_bench finds nearest 50 ohm: 16 / 25 / 8; drv_boost driven
* by mux4 and four clkbufs from the bench clocks and q0..q3 through 100 ohm)
*   lines            vbn_cml 0.493 V, vbn_dc 0.320 V, vhp 0.177 V (tt); 0.518 / 0.346 / 0.163 V (ss);
*                    0.454 / 0.298 / 0.176 V (ff) (drv_op)
*   tails they set   dcdrv 6.38 / 6.28 / 6.53 mA (tt / ss / ff) against 6.13 mA by the line's value;
*                    predrv's last stage 10.55 / 8.44 / 12.25 mA against 11 mA (ss: 77 % of the rule
*                    at its squeezed drain, against 75 % on vbn_cml before, but at a 0.35 V swing)
*   supply           0.44 mA, 0.31 mW (tt); 0.32 mA in idle, where the vhp copy is cut
*   idle             vbn_dc 5 uV, vhp 77 uV, both pads at 0.6999 V with 9 uA through them (tt)
*
.subckt bias iref idle vbn_cml vbn_dc vbn_bst vhp vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param fa=0.918e-15 fp=27n gp0=34n

* Replica of the DC driver's on branch at its densities: a 10-fin pair device (gate at vdd, 10 uA a
* fin; dcdrv's 580 fins at 10.6 uA) over a 12-fin tail (gate at iref, 8.33 uA a fin as dcdrv's 735).
Nrp iref vdd trep vss nmos_slvt l=20n nfin=10 adej={10*fa} asej={10*fa} pdej={2*(10*fp+gp0)} psej={2*(10*fp+gp0)}
Nrt trep iref vss vss nmos_slvt l=20n nfin=12 adej={12*fa} asej={12*fa} pdej={2*(12*fp+gp0)} psej={2*(12*fp+gp0)}

* idle inverter (2 + 2 fins: it drives four 2-fin gates).
Niin idle_b idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Niip idle_b idle vdd vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}

* vbn_dc: transmission gate from the replica's gate, 1 pF (the DC tail's gate-drain kick of about
* 8 fF moves it by under 1 %), pull-down in idle.
Ntdn vbn_dc idle_b iref vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Ntdp vbn_dc idle iref vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Npdd vbn_dc idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Cdc vbn_dc vss {1p*cap_scale}

* vbn_bst: the pre-driver's tail line (25 uA a fin at a squeezed tail's drain voltage), from the
* replica rpre below; the pre-driver's 550 tail fins couple its common-mode kicks onto it: 1 pF.
Ntbn vbn_bst idle_b rpre vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Ntbp vbn_bst idle rpre vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Npdb vbn_bst idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Cbs vbn_bst vss {1p*cap_scale}

* Copy of the 100 uA into a pmos diode whose vds is held near its copies' by Rpd (100 uA x 1.4 kohm).
* (12 fins, as the replica's tail: the same 100 uA at the iref line's density)
Ncp pg iref vss vss nmos_slvt l=20n nfin=12 adej={12*fa} asej={12*fa} pdej={2*(12*fp+gp0)} psej={2*(12*fp+gp0)}
Npd pdr pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Rpd pdr pg {1.4k*res_scale}

* vbn_cml: 100 uA into a 4-fin diode (25 uA a fin at vds = vgs), 0.5 pF.
Npc vbn_cml pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Ndc vbn_cml vbn_cml vss vss nmos_slvt l=20n nfin=4 adej={4*fa} asej={4*fa} pdej={2*(4*fp+gp0)} psej={2*(4*fp+gp0)}
Ccml vbn_cml vss {0.5p*cap_scale}

* vhp: 100 uA (through an idle switch) into a 250-fin booster-device replica over a 125-fin
* code-switch replica (gate at vdd): about 0.4 uA a fin in the replica's device (0.8 in its switch,
* as in each booster unit: two devices of N fins over an N-fin switch), which holds the booster's
* gates near threshold at every corner. 1 pF; pulled to vss in idle.
Nph hps pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Nhs vhp idle hps vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Nhpr vhp vhp yhp vss nmos_slvt l=20n nfin=250 adej={250*fa} asej={250*fa} pdej={2*(250*fp+gp0)} psej={2*(250*fp+gp0)}
Nhtr yhp vdd vss vss nmos_slvt l=20n nfin=125 adej={125*fa} asej={125*fa} pdej={2*(125*fp+gp0)} psej={2*(125*fp+gp0)}
Nhpd vhp idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Chp vhp vss {1p*cap_scale}

* rpre: a pmos copy of the 100 uA into a replica of the pre-driver's on branch (an 8-fin pair device,
* gate at vdd, over a 4-fin tail, gate at rpre: 25 uA a fin at the drain voltage where the pre-driver's
* tails sit, whose pairs have twice their tails' fins).
Npre rpre pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Nrp2 rpre vdd trep2 vss nmos_slvt l=20n nfin=8 adej={8*fa} asej={8*fa} pdej={2*(8*fp+gp0)} psej={2*(8*fp+gp0)}
Nrt2 trep2 rpre vss vss nmos_slvt l=20n nfin=4 adej={4*fa} asej={4*fa} pdej={2*(4*fp+gp0)} psej={2*(4*fp+gp0)}

* Wire loads: every internal net and every output (and the iref input's wire, which the bench drives).
Cw_iref iref vss {0.15f*wire_scale}
Cw_trep trep vss {0.15f*wire_scale}
Cw_idle_b idle_b vss {0.15f*wire_scale}
Cw_pg pg vss {0.15f*wire_scale}
Cw_pdr pdr vss {0.15f*wire_scale}
Cw_hps hps vss {0.15f*wire_scale}
Cw_yhp yhp vss {0.15f*wire_scale}
Cw_vbn_cml vbn_cml vss {0.15f*wire_scale}
Cw_vbn_dc vbn_dc vss {0.15f*wire_scale}
Cw_vbn_bst vbn_bst vss {0.15f*wire_scale}
Cw_vhp vhp vss {0.15f*wire_scale}
Cw_rpre rpre vss {0.15f*wire_scale}
Cw_trep2 trep2 vss {0.15f*wire_scale}
.ends bias
