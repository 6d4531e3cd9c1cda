* rcal_rep: a replica of one side's termination (term) in series with the bench reference resistor at
* the pin rref, and the half-supply reference vhalf that the replica's mid node is compared with
*
* What it does
*   The replica is term's bank built from the same legs, switches and res_scale (rb beside code x unit
*   legs of ru + a 12-fin pmos_slvt), returned to a gated rail vtop instead of vdd. Its lower end is
*   the pin rref, which carries the bench reference resistor to vss off chip. vrep, a sense tap on the
*   pin, sits at vtop * Rref / (Rrep + Rref); vhalf = vtop / 2 from two equal resistors on the same
*   rail. vrep > vhalf exactly when Rrep < Rref, whatever vtop: the comparison is ratiometric on vtop,
*   so the power gate's drop (header Nhdr between vdd and vtop) is kept out of the measurement; it
*   only lowers the voltage across the replica a little (see the figures). As the code rises the
*   replica's resistance falls and vrep rises.
*   One always-on half unit leg (2 x ru in series with a 6-fin switch: half a unit leg's conductance,
*   tracking it) sits beside the bank, so that the replica at code c is term at code c + 1/2: the
*   lowest code at which vrep > vhalf is the code whose termination is nearest Rref, not the first
*   one past it (calibration rounds instead of truncating, within half a step).
*   en = 0 turns the header off: vtop falls, the replica, the divider and the reference resistor
*   carry no current (only the header's leakage), vrep and vhalf fall towards vss.
*
* Ports (in order; the block page's rcal_rep ports, refined by en for the power gate, CMOS from the
* logic, so that the 7 mA of the replica flows only while the termination is calibrated)
*   rref     inout  analog   the pin of the bench reference resistor (50 ohm nominal, to vss off
*                            chip, not res_scale'd); about vdd/2 while en = 1
*   c0..c4   in     CMOS     0 / vdd; termination code, the same lines as both terms; one
*                            2+2-fin inverter gate a line (about 0.18 fF)
*   en       in     CMOS     0 / vdd; 1 = replica powered (calibration), 0 = gated; one 4+4-fin
*                            inverter gate
*   vrep     out    analog   about vtop/2 near the balance code; a Kelvin tap on the pin (225 ohm,
*                            no DC current, 500 fF) for the comparator's in_p
*   vhalf    out    analog   vtop/2 from a 2 x 500 ohm divider (250 ohm source), 500 fF to vss against
*                            the comparator's kick-back; for the comparator's in_n
*   vdd      supply          0.665 / 0.70 / 0.735 V
*   vss      supply          0 V
*   Temperature 0 .. 100 C.
*
* Topology
*
*        vdd --+-----------------------------------------------+
*              |  Nhdr (pmos_slvt 960 fins, gate en_b)         |
*       vtop --+----+---------+--------- ... -+--------+       |
*              |    |         |               |        |       |
*            500   rb      g0_b-o| 12 f    g4_b-o|192 f  vss-o| 6 f   (half unit leg, always on)
*              |    |         |               |        |
*   vhalf -----+    |        ru/1 ...       ru/16     2 ru
*    500f     500   |         |               |        |
*              |    +---------+------ ... ----+--------+---- rref (pin) ---- Rref (bench) ---- vss
*             vss                                      |
*                                                      +-- 225 ohm (sense) -- vrep (500 fF)
*
*   c<k> --[inverter, 2+2 fins]--> g<k>_b ; en --[inverter, 4+4 fins]--> en_b
*
* Design figures (rcal_bench.py replica, schematic, Rref = 50 ohm)
*   replica current at the balance code about 6.5 mA; power when on and when gated: see the figures
*   below; the header drop (about 6 % of vdd) lowers the voltage across the replica from vdd/2 to
*   about 0.31 V at tt.
*   Figures: filled in below from the bench.
*
* Run: rcal_bench.py replica (benches/blocks/rcal_bench.py, deck rcal_rep_dc.sp), schematic.
* Resistors are plain R elements; their own parasitic capacitance is not modelled.

.subckt rcal_rep rref c0 c1 c2 c3 c4 en vrep vhalf vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param afin=0.918e-15 pfin=27e-9 pend=34e-9

* Power gate: 960 fins (about 7 ohm on at vsg = vdd, vds ~ 0, tt) carry the replica's 6.5 mA with
* about 45 mV of drop. Its drop cancels in the ratiometric comparison; it is sized so that the
* replica's switches (sources at vtop, gates at vss) lose little gate drive against term's, whose
* sources sit at vdd.
Nhdr vtop en_b vdd vdd pmos_slvt l=20n nfin=960 adej={960*afin} asej={960*afin} pdej={2*(960*pfin+pend)} psej={2*(960*pfin+pend)}
* Header gate driver: static; 4 fins charge the header gate (about 0.5 fF a fin) within a few ns.
Nen_n en_b en vss vss nmos_slvt l=20n nfin=4 adej={4*afin} asej={4*afin} pdej={2*(4*pfin+pend)} psej={2*(4*pfin+pend)}
Nen_p en_b en vdd vdd pmos_slvt l=20n nfin=4 adej={4*afin} asej={4*afin} pdej={2*(4*pfin+pend)} psej={2*(4*pfin+pend)}

* Replica of term's bank, leg for leg (term's header: its unit leg for a calibration replica).
rb rref vtop {71.35*res_scale}
r0 rref n0 {2120*res_scale}
r1 rref n1 {1060*res_scale}
r2 rref n2 {530*res_scale}
r3 rref n3 {265*res_scale}
r4 rref n4 {132.5*res_scale}
* Switches as term's: 12 x 2^k fins, bulk at vdd as term's (the well is at vdd).
Nsw0 n0 g0_b vtop vdd pmos_slvt l=20n nfin=12 adej={12*afin} asej={12*afin} pdej={2*(12*pfin+pend)} psej={2*(12*pfin+pend)}
Nsw1 n1 g1_b vtop vdd pmos_slvt l=20n nfin=24 adej={24*afin} asej={24*afin} pdej={2*(24*pfin+pend)} psej={2*(24*pfin+pend)}
Nsw2 n2 g2_b vtop vdd pmos_slvt l=20n nfin=48 adej={48*afin} asej={48*afin} pdej={2*(48*pfin+pend)} psej={2*(48*pfin+pend)}
Nsw3 n3 g3_b vtop vdd pmos_slvt l=20n nfin=96 adej={96*afin} asej={96*afin} pdej={2*(96*pfin+pend)} psej={2*(96*pfin+pend)}
Nsw4 n4 g4_b vtop vdd pmos_slvt l=20n nfin=192 adej={192*afin} asej={192*afin} pdej={2*(192*pfin+pend)} psej={2*(192*pfin+pend)}
* Half unit leg, always on: twice the unit resistor, half the unit switch (the same ratio of switch
* to resistor as every leg, so its conductance stays half a unit leg's over corners).
rh rref nh {4240*res_scale}
Nswh nh vss vtop vdd pmos_slvt l=20n nfin=6 adej={6*afin} asej={6*afin} pdej={2*(6*pfin+pend)} psej={2*(6*pfin+pend)}

* Gate drivers as term's: static code, 2 fins each, powered from vdd so that an on switch's gate
* sits at vss and an off switch's gate at vdd (above its source vtop: fully off).
Ninv0n g0_b c0 vss vss nmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv0p g0_b c0 vdd vdd pmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv1n g1_b c1 vss vss nmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv1p g1_b c1 vdd vdd pmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv2n g2_b c2 vss vss nmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv2p g2_b c2 vdd vdd pmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv3n g3_b c3 vss vss nmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv3p g3_b c3 vdd vdd pmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv4n g4_b c4 vss vss nmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}
Ninv4p g4_b c4 vdd vdd pmos_slvt l=20n nfin=2 adej={2*afin} asej={2*afin} pdej={2*(2*pfin+pend)} psej={2*(2*pfin+pend)}

* Half-supply reference on the gated rail: 2 x 500 ohm draw 0.65 mA (a tenth of the replica's
* current, gated with it) and give a 250 ohm source; 500 fF hold it against the comparator's
* kick-back (its 64-fin input devices): 125 ps, settled well within the 640 ps reset half of a
* 781.25 MHz strobe. Equal resistors: the ratio tracks res_scale.
rdt vtop vhalf {500*res_scale}
rdb vhalf vss {500*res_scale}
chalf vhalf vss {500f*cap_scale}

* Kelvin sense of the pin: the comparator's gate draws no DC current, so vrep is the pin's voltage.
* 225 ohm and 500 fF, with the replica and Rref in parallel (about 25 ohm) behind them, give vrep
* the same source (250 ohm, 500 fF) as vhalf, so that the comparator's kick-back is alike on both
* inputs and adds no offset of its own.
rsense rref vrep {225*res_scale}
crep vrep vss {500f*cap_scale}

* Wire loads: every internal net and each output.
cw_vtop vtop vss {0.15f*wire_scale}
cw_enb en_b vss {0.15f*wire_scale}
cw_rref rref vss {0.15f*wire_scale}
cw_vrep vrep vss {0.15f*wire_scale}
cw_vhalf vhalf vss {0.15f*wire_scale}
cw_n0 n0 vss {0.15f*wire_scale}
cw_n1 n1 vss {0.15f*wire_scale}
cw_n2 n2 vss {0.15f*wire_scale}
cw_n3 n3 vss {0.15f*wire_scale}
cw_n4 n4 vss {0.15f*wire_scale}
cw_nh nh vss {0.15f*wire_scale}
cw_g0 g0_b vss {0.15f*wire_scale}
cw_g1 g1_b vss {0.15f*wire_scale}
cw_g2 g2_b vss {0.15f*wire_scale}
cw_g3 g3_b vss {0.15f*wire_scale}
cw_g4 g4_b vss {0.15f*wire_scale}
.ends rcal_rep
