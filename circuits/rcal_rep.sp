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
*   one past it (calibration rounds instead of truncating).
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
* Design figures (transistors, schematic; benches/blocks/rcal_bench.py cal, decks rcal_rep_dc.sp and
* rcal_tran.sp; the bench reference resistor 50 ohm unless said)
*   range            replica (with its half leg) from code 0 to 31: 70.4 .. 39.1 ohm (tt),
*                    81.1 .. 46.5 ohm (ss), 59.8 .. 32.8 ohm (ff); references of 30 and 90 ohm lie
*                    beyond code 31 and code 0 at every corner (the search ends flagged out of range)
*   near the crossing, vrep (mV) by code and vhalf (mV):
*                    tt  codes 14..18: 319.8 322.6 325.4 328.1 330.8, vhalf 324.9 -> code 16
*                    ss  codes 24..28: 294.6 296.6 298.6 300.6 302.5, vhalf 298.5 -> code 26
*                    ff  codes  6..10: 341.7 345.4 349.0 352.6 356.1, vhalf 346.8 -> code 8
*                    a code moves vrep by 2.0 mV (ss) .. 3.7 mV (ff): the comparator's offset must
*                    stay near a millivolt for calibration to land within a code
*   tracking         replica at code c against term (term_bench zout, with pad_esd) at code c + 1/2:
*                    +0.30 ohm (tt), +0.81 ohm (ss), +0.11 ohm (ff) at the crossing. Two causes:
*                    the replica works at 0.30 .. 0.35 V across it, term's Zout is taken at 0.05 ..
*                    0.15 V (the switches' resistance rises with their drain voltage); and the
*                    header's drop (50 mV tt, 68 mV ss, 41 mV ff at the crossing) takes as much from
*                    the replica switches' gate drive. A 3840-fin header halved the ss figure (+0.4
*                    ohm) in one DC run, for four times the gated leakage; not kept.
*                    With an offset-free comparator the code found is term's nearest at tt (16) and
*                    ff (8), one above it at ss (26 against 25: 49.5 against 50.3 ohm)
*   mismatch         the replica's own devices at 15 mV (seeds 1..5, drawn after the comparator's)
*                    move its resistance at the crossing by -0.12 .. +0.10 ohm (tt), -0.20 .. +0.17
*                    ohm (ss), under 0.03 ohm (ff); at ss three of five seeds then find 27
*   calibration      with each seed's comparator offset and replica (rcal_bench cal): codes found
*                    tt 17 15 17 15 16, ss 27 25 27 25 27, ff 8 7 8 7 8; term's Zout there less
*                    50 ohm, worst seed: +0.96 ohm (tt), -1.23 ohm (ss), +0.93 ohm (ff)
*   vhalf            falls with the code as the header's drop grows: 328.7 .. 322.3 mV (tt), 0.2 mV
*                    a code, a tenth of a code step; the bench compares each code with its own vhalf
*   power, en = 1    5.01 mW (tt), 4.03 mW (ss), 6.12 mW (ff) from vdd at code 16: replica, divider
*                    and the off-chip reference (2.1, 1.8 and 2.4 mW of it in the reference)
*   power, en = 0    1.3 uW (tt), 11.5 uW (ss, 100 C), 0.6 uW (ff, 0 C): the header's leakage
*   settling         0.8 ns after en rises, vrep - vhalf is within 0.02 mV of its final value (vrep
*                    and vhalf each within 1.5 mV; tt, one run of rcal_tran.sp); a code change 0.1 ns after a falling strobe edge settles before
*                    the next rising edge (the transient search's decisions match the DC table at
*                    every code of its window, tt, ss and ff)
* Run: python3 benches/blocks/rcal_bench.py cal --corner tt|ss|ff (decks rcal_rep_dc.sp, cmp_offset.sp,
* rcal_tran.sp; `replica` runs the DC table alone), schematic.
* Resistors are plain R elements; their own parasitic capacitance is not modelled.

.subckt rcal_rep rref c0 c1 c2 c3 c4 en vrep vhalf vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param afin=0.918e-15 pfin=27e-9 pend=34e-9

* Power gate: 960 fins (about 7 ohm on) carry the replica's 6.5 mA and the divider's 0.65 mA with
* 50 mV of drop at tt (68 mV at ss). The drop cancels in the ratiometric comparison; the size is set
* by the gate drive the replica's switches (sources at vtop, gates at vss) lose against term's,
* whose sources sit at vdd: half the replica's tracking error at ss (see the figures), against
* the gated leakage, which grows with the fins (11.5 uW at ss).
Nhdr vtop en_b vdd vdd pmos_slvt l=20n nfin=960 adej={960*afin} asej={960*afin} pdej={2*(960*pfin+pend)} psej={2*(960*pfin+pend)}
* Header gate driver: static; 4 fins turn the header on within about 0.2 ns (vtop at 0.63 V 0.2 ns
* after en rises, rcal_tran, tt) and load en with one small gate.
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
