* bias: tail bias lines and the booster's gate level, from the bench reference current (leaf block)
*
* What it does
*   The bench pushes 100 uA into iref. That current runs through a replica of the DC driver's on
*   branch: an 8-fin nmos_slvt with its gate at vdd (the DC driver's pair device at the same 12.5 uA
*   a fin, its gate at the pre-driver's high level) over a 4-fin tail device whose gate is iref.
*   The loop sets iref to the gate voltage at which a 4-fin tail carries 100 uA (25 uA a fin) with
*   its drain where the DC driver's tail drain sits, at every corner. A plain diode sets 25 uA a fin
*   at vds = vgs (0.48 V); the DC driver's tail sits at 0.32 V (tt) and 0.25 V (ss), and an earlier
*   line made at a fixed drain voltage left it 16 % short at the slow corner.
*   - vbn_dc and vbn_bst: that gate voltage through a transmission gate each, with a 1 pF / 0.2 pF
*     decoupling capacitor; idle opens the gates and pulls the lines to vss (tails off).
*   - vbn_cml: a plain 4-fin diode fed by a pmos copy of the 100 uA, as mux4 expects its line
*     (25 uA a fin at vds = vgs, about 0.49 V at tt). idle leaves it on: mux4 and the pre-driver run.
*   - vhp: a pmos copy of the 100 uA into a 30-fin diode-connected replica of the booster's devices
*     over a 15-fin replica of its code switches (gate at vdd): the booster's devices, at the same
*     densities, rest at 3.3 uA a fin (more with the copy's error, see the figures). idle opens the
*     copy and pulls vhp to vss, which turns every booster device off.
*
* Ports (in order)
*   iref     in   bench reference current, 100 uA into the pin; the pin sits near 0.49 V (tt)
*   idle     in   CMOS 0 / vdd, 1 = electrical idle (dcdrv and booster off; terminations hold)
*   vbn_cml  out  bias line of mux4 and predrv (about 0.49 V tt), 0.5 pF on it
*   vbn_dc   out  bias line of dcdrv (0.49 V tt, 0.62 V ss), 1 pF on it; 0 in idle
*   vbn_bst  out  a 25 uA a fin line like vbn_dc (the booster does not use it), 0.2 pF; 0 in idle
*   vhp      out  the booster's gate level (about 0.3 V tt), 1 pF on it; 0 in idle
*   vdd vss       supply, 0.7 V +-5 %; 0 to 100 C
*
* Design figures
*   Replica ratio: 8-fin pair device over a 4-fin tail, as dcdrv's 580 over 290.
*   pmos mirror: a 16-fin pmos_slvt with 1.4 kohm between its drain and gate, so that its vds
*   (about 0.2 V) is near that of its copy into vbn_cml (0.21 V); 16 fins (6 uA a fin) keep |vgs|
*   low, so that the copies stay near saturation with about 0.2 V across them.
*   Current from vdd: 100 uA (nmos copy into the pmos diode) + 100 uA (vbn_cml) + about 115 uA (vhp);
*   the 100 uA into iref comes from the bench.
*   Switches: 2-fin transmission gates and pull-downs; the lines are static, so their resistance
*   (kilohms) only sets a settling time of about 10 ns on 1 pF (after idle).
*
* Topology
*
*            100 uA -> iref ---+-------------------------+---[TG]--- vbn_dc  (Cdc, pull-down)
*                              |  8 fins, gate at vdd     +---[TG]--- vbn_bst (Cbs, pull-down)
*                           [Nrp]--vdd                    |
*                              | trep                     +--|[Ncp] 4 fins --> pmos diode [Npd] (pg)
*                     iref --|[Nrt] 4 fins                          |
*                              |                      pg --+-------+----------------+
*                             vss                      [Npc] 16 fins          [Nph] 16, [Nhs] idle switch
*                                                          |                         |
*                                                vbn_cml --+ [Ndc] 4-fin diode  vhp --+ [Nhpr] 30-fin diode
*                                                                                    | yhp
*                                                                                 [Nhtr] 15 fins, gate vdd
*
* Figures (benches/blocks/drv_bench.py: drv_op, drv_prbs; transistors, schematic; tt, 0.7 V, 25 C
* unless a corner is named)
*   lines            vbn_cml 0.488 V, vbn_dc 0.493 V, vhp 0.297 V (tt); 0.518 / 0.618 / 0.312 V (ss);
*                    0.448 / 0.432 / 0.281 V (ff)
*   tail it sets     dcdrv's 290 fins: 7.26 mA (tt), 7.01 mA (ss), 7.39 mA (ff), against 7.25 mA
*   supply           0.32 mA, 0.23 mW (tt); 0.21 mA in idle, where the vhp copy is cut
*   copy errors      the pmos copies give vbn_cml's diode 105 uA (tt), 90 uA (ss), 113 uA (ff), and
*                    vhp's replica 115 / 111 / 119 uA: their drains sit at other voltages than
*                    the pmos diode's (drv_op)
*   idle             vbn_dc 6 uV, vhp 77 uV, both pads at 0.6999 V with 7 uA through them (tt)
*
.subckt bias iref idle vbn_cml vbn_dc vbn_bst vhp vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param fa=0.918e-15 fp=27n gp0=34n

* Replica of the DC driver's on branch: 8-fin pair device (gate at vdd) over a 4-fin tail (gate at iref).
Nrp iref vdd trep vss nmos_slvt l=20n nfin=8 adej={8*fa} asej={8*fa} pdej={2*(8*fp+gp0)} psej={2*(8*fp+gp0)}
Nrt trep iref vss vss nmos_slvt l=20n nfin=4 adej={4*fa} asej={4*fa} pdej={2*(4*fp+gp0)} psej={2*(4*fp+gp0)}

* idle inverter (2 + 2 fins: it drives four 2-fin gates).
Niin idle_b idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Niip idle_b idle vdd vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}

* vbn_dc: transmission gate from the replica's gate, 1 pF (the DC tail's gate-drain kick of about
* 8 fF moves it by under 1 %), pull-down in idle.
Ntdn vbn_dc idle_b iref vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Ntdp vbn_dc idle iref vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Npdd vbn_dc idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Cdc vbn_dc vss {1p*cap_scale}

* vbn_bst: the same line for the booster's port; nothing draws from it, so 0.2 pF is enough.
Ntbn vbn_bst idle_b iref vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Ntbp vbn_bst idle iref vdd pmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Npdb vbn_bst idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Cbs vbn_bst vss {0.2p*cap_scale}

* Copy of the 100 uA into a pmos diode whose vds is held near its copies' by Rpd (100 uA x 1.4 kohm).
Ncp pg iref vss vss nmos_slvt l=20n nfin=4 adej={4*fa} asej={4*fa} pdej={2*(4*fp+gp0)} psej={2*(4*fp+gp0)}
Npd pdr pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Rpd pdr pg {1.4k*res_scale}

* vbn_cml: 100 uA into a 4-fin diode (25 uA a fin at vds = vgs), 0.5 pF.
Npc vbn_cml pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Ndc vbn_cml vbn_cml vss vss nmos_slvt l=20n nfin=4 adej={4*fa} asej={4*fa} pdej={2*(4*fp+gp0)} psej={2*(4*fp+gp0)}
Ccml vbn_cml vss {0.5p*cap_scale}

* vhp: 100 uA (through an idle switch) into a 30-fin booster-device replica over a 15-fin
* code-switch replica (gate at vdd): 3.3 uA a fin in the replica's device, 6.7 uA a fin in its
* switch, as in each booster unit (two devices of N fins over an N-fin switch). 1 pF; pulled to
* vss in idle.
Nph hps pg vdd vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Nhs vhp idle hps vdd pmos_slvt l=20n nfin=16 adej={16*fa} asej={16*fa} pdej={2*(16*fp+gp0)} psej={2*(16*fp+gp0)}
Nhpr vhp vhp yhp vss nmos_slvt l=20n nfin=30 adej={30*fa} asej={30*fa} pdej={2*(30*fp+gp0)} psej={2*(30*fp+gp0)}
Nhtr yhp vdd vss vss nmos_slvt l=20n nfin=15 adej={15*fa} asej={15*fa} pdej={2*(15*fp+gp0)} psej={2*(15*fp+gp0)}
Nhpd vhp idle vss vss nmos_slvt l=20n nfin=2 adej={2*fa} asej={2*fa} pdej={2*(2*fp+gp0)} psej={2*(2*fp+gp0)}
Chp vhp vss {1p*cap_scale}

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
.ends bias
