* mux4: quarter-rate 4:1 CML mux with its retiming (leaf block, transistors only)
*
* Takes four CMOS streams q0..q3 at 6.25 Gb/s, launched together on the rising edge of ck0 by
* ser16to4, and sends them as one 25 Gb/s CML stream: UI k of each 160 ps period runs from the rise
* of ck(90k) to the rise of ck(90(k+1)) and carries q<k>. Latches on the clock phases hold each q<k>
* steady around its UI; per branch, CMOS 25 % pulses made from the rises of two adjacent phases and
* the data steer one tail current into one of two load resistors.
*
* Ports (in order)
*   q0..q3       in   CMOS 0..vdd, 6.25 Gb/s; all change together 30 to 60 ps after ck0 rises
*                     (accepted at tt: -40 to 95 ps, see the figures); one transmission gate each
*   ck0..ck270   in   CMOS 0..vdd, 6.25 GHz, quadrature (ckX rises X/360 of a period after ck0),
*                     each from a clkbuf on a clock spine; the UIs take only the rises, so the
*                     duty cycle (nominal 50 %) moves no UI; the latches use the falls too, with
*                     tens of ps of margin
*   vbn          in   bias: NMOS gate line, an nmos_slvt of N fins on it carries N x 25 uA (about
*                     0.48 V at tt); one 12-fin tail gate
*   out_p/out_n  out  CML, high at vdd, low at vdd - 0.3 V (tt); q<k> = 1 makes out_p > out_n;
*                     drives the pre-driver's input (about 4 fF a side)
*   vdd, vss          supply, 0.7 V +-5 %; 0 to 100 C
*
* Design figures (tt): tail 300 uA by the bias rule (about 255 uA at its drain voltage), 0.3 V
* single-ended swing, 25 Gb/s; pin loads about 0.7 fF (q), 1.2 fF (ck); all four clock pins load
* their phases equally (within 0.05 fF).
*
* Timing plan (ck0 rises at 0; period 160 ps; each latch passes while its clock is high):
*   q0..q3 launched at c = 30..60 ps, steady from c to 160 + c
*   a0..a3  on ck90  (40..120)    sample all four at 120, mid-way through their steady time;
*                                 steady from about 75 to 215
*   f0  on ck180 (80..160)  from a0: steady about 95 .. 255, around UI 0 at 160 .. 200
*   f1  on ck270 (120..200) from a1: steady about 135 .. 295, around UI 1 at 200 .. 240
*   b2  on ck270, then f2 on ck0 (160..240):  steady about 175 .. 335, around UI 2 at 240 .. 280
*   b3  on ck270, then f3 on ck90 (200..280): steady about 215 .. 375, around UI 3 at 280 .. 320
*   So a word leaves one period after it is launched, q0 first. Selection pulse k starts two gate
*   delays after the rise of ck(90k) and ends three (nck, NAND, inverter) after the rise of
*   ck(90(k+1)); the end path is sized fast enough that at mid level each pulse falls before its
*   successor rises (35 ps wide at mid level at ss: the hand-over below), the same for all four,
*   which moves every UI boundary alike. Each data node is steady from about 68 ps before its pulse
*   starts to about 42 ps after it ends at ss (the run below gives the margins).
*
* Why the pulses are made from rises only: the clock-path corrector's delay trims move a phase's
* rise and fall together, so a fall in the pulse (as in ck(90k) . ck(90k+270), which ends UI k at the
* fall of ck(90(k-1))) would let the clock path's duty-cycle error through to the pad, where no trim
* could remove it. With nck(90(k+1)) the UI boundaries are the four rises alone.
*
*      q<k> --[latch a<k>, ck90]--[latch b<k>, ck270 (k = 2, 3)]--[latch f<k>]--+-- d<k>, not d<k>
*
*                   vdd ----+-----------------------+
*                          [Rp]                    [Rn]
*                 out_p ----+                       +---- out_n
*                           |                       |
*   zero0..3 -> 4 switches  |                       |  4 switches <- one0..3
*                           +---------- tail -------+
*                                        |
*                               vbn -> [tail 12 fins]
*                                        |
*                                       vss
*   ck(90k) ----------------------------------+
*   ck(90(k+1)) --[inv, 3 and 3 fins]-- nck --+--[NAND3]--[inv]-- one<k>  (zero<k>: not d<k>)
*   d<k> -------------------------------------+
*   one<k> = ck(90k) . nck(90(k+1)) . d<k>,  zero<k> = ck(90k) . nck(90(k+1)) . not d<k>
*   nck<X> = not ck<X>, a local inverter a phase (NAND3 + inverter each pulse)
*
* Why two devices under each load: at 0.7 V, a load drop of 0.3 V leaves 0.4 V; a data pair over a
* selection switch over the tail (three devices) would starve the tail. Here the AND of clocks and
* data is done in CMOS, and each branch's CML part is one switch over a shared tail.
*
* Run at: tt (0.7 V, 25 C), benches/blocks/mux4_prbs.sp; also one run each at ss and ff.
*   Figures from transistors (schematic), mux4_prbs (256 PRBS7 bits, c2q 40 ps, ser16to4's ck
*   estimated at 3 fF on ck0), `python benches/blocks/mux4_prbs.py --corner tt|ss|ff`, tt / ss / ff:
*     bit errors                     0 / 0 / 0   (256 / 255 / 256 bits)
*     single-ended swing             304 / 299 / 282 mV;  output common mode 540 / 507 / 588 mV
*     eye height (differential)      589 / 549 / 556 mV
*     eye width                      36.4 / 34.4 / 37.4 ps
*     UI widths 0..3 (tt)            36.6, 40.1, 40.0, 43.3 ps; all of the spread is the 3 fF on ck0
*                                    (its rise 2.5 ps later and slower than the other phases', seen
*                                    whole at the UI 3 / UI 0 boundary now that the UIs are the
*                                    rises): with 0.5 fF there (--ser-ck-ff 0.5), 39.3, 40.0, 40.0,
*                                    40.6 ps; UI 1 and UI 2, bounded by the rises of ck90, ck180
*                                    and ck270 alone, are 40.04 and 39.98 ps (the mux's own clock
*                                    loads are equal); ss 34.9, 40.3, 40.0, 44.9; ff 37.5, 40.1,
*                                    40.0, 42.4 ps
*     UI widths, clock duty error    bench ck90 high 6 ps longer and ck180 6 ps shorter, rises kept
*                                    (--duty-ps 90:+6,180:-6), tt: 36.6, 40.1, 40.0, 43.3 ps, each
*                                    within 0.01 ps of the 50 % case (the earlier selection,
*                                    ck(90k) . ck(90k+270), moved them from 38.5, 42.5, 37.5, 41.5 to
*                                    41.6, 42.5, 41.3, 34.6 ps: +3.1, 0, +3.8, -6.9); ss: 34.9,
*                                    40.3, 40.0, 44.9 ps and ff: 37.5, 40.1, 39.9, 42.5 ps, each
*                                    within 0.01 ps of the 50 % case (the earlier selection at ss:
*                                    +3.3, 0, +3.8, -7.1 ps); 0 errors at all three
*     output 20-80 % (differential)  12.6 / 15.3 / 10.4 ps (the pulses' longer overlap: 11.0 / 13.1
*                                    / 8.9 with the earlier selection)
*     tail node, mean (least)        267 (245) / 219 (196) / 329 (310) mV
*     clock to output                24 ps at tt, buffered clock edge to output crossing
*     power from vdd                 240 / 202 / 273 uW (the four inverters and the longer overlap:
*                                    228 / 189 / 261 before)
*     retiming margins at tt (data steady before the pulse starts / after it ends), UI 0..3:
*                                    80 / 31, 78 / 29, 68 / 39, 70 / 34 ps (ss: least 64 / 25 ps;
*                                    ff: least 71 / 31.5 ps)
*     selection pulses               52 / 56 / 49 ps wide at mid level, edges of at most 6.6 / 9.4 /
*                                    5.1 ps (20-80 %; 7.2 at tt and 10.3 at ss before)
*     q launch accepted at tt        -40 to 95 ps after the ck0 rise at the pin (--c2q-ps), bit-exact
*                                    at both ends (sampling setup 22 ps at 95, hold 3 ps at -40); at
*                                    102 ps words start to slip a period (18 errors; run with the
*                                    earlier selection, whose first latches these are)
*     pin charge                     q0..q3 0.72 fF at tt; ck0, ck90, ck180, ck270 1.100, 1.108,
*                                    1.102, 1.107 fF at tt with the dummy inverters (0 errors, eye
*                                    590 mV; the ss and ff figures in this header are of the earlier
*                                    dummies, MOS capacitors of 4 + 5 fins: ss 0.981, 0.979, 0.985,
*                                    0.979; ff 1.333, 1.296, 1.334, 1.294 fF, within 0.04 fF)
*     ss, wire_scale 2               (--wire-scale 2) 0 errors (255 bits), eye 529 mV / 34.1 ps,
*                                    swing 297 mV, retiming margins least 57 / 24 ps, pulse edges
*                                    11.1 ps, 212 uW
*   (The figures above are of the earlier end path: nck 2+2 fins, the NAND's nck PMOS 1 fin, the
*   pulse inverter 3P/2N.)
*   This netlist (the end path sized for the hand-over), mux4_prbs runs of 2026-12-20, tt / ss / ff,
*   transistors (schematic), 256 / 255 / 256 PRBS7 bits, ser16to4's ck at the 3 fF estimate (the
*   bench's load then; see the runs with the measured pin below):
*     bit errors                     0 / 0 / 0
*     eye height / width             619 / 576 / 585 mV;  36.5 / 34.8 / 37.5 ps
*     UI widths 0..3                 tt 36.6, 40.0, 40.1, 43.3; ss 35.0, 40.1, 40.1, 44.8; ff 37.6,
*                                    40.0, 40.0, 42.4 ps (the 3 fF on ck0, as above)
*     swing, common mode             311 / 301 / 293 mV;  540 / 510 / 585 mV
*     output 20-80 % (differential)  9.4 / 12.6 / 7.2 ps (12.6 / 15.3 / 10.4 before)
*     tail node, mean (least)        211 (80) / 161 (58) / 280 (116) mV: the dip at each hand-over
*     clock to output                19 / 25 / 16 ps
*     power from vdd                 233 / 184 / 277 uW (240 / 205 / 273 before)
*     retiming margins, least        72 / 41, 68 / 42, 74 / 41 ps (start / end)
*     selection pulses               36.6 / 35.4 / 37.0 ps wide at mid level, edges of at most 7.8 /
*                                    10.7 / 6.3 ps (20-80 %)
*     clock pin charge               1.220 to 1.228 / 1.071 to 1.084 / 1.437 to 1.439 fF (about
*                                    0.1 fF more than before, the third fins of nck; the four pins
*                                    within 0.013 fF)
*   With ser16to4's measured ck pin on ck0 (the bench's default since 2026-12-21: 0.496 / 0.437 /
*   0.585 fF at tt / ss / ff, drv_bench.ser_ck_pin; the spine balance below in place), mux4_prbs runs
*   of 2026-12-21 on 0389e8e, transistors (schematic), 256 / 255 / 256 PRBS7 bits, 1 CPU-minute each:
*     bit errors                     0 / 0 / 0
*     eye height / width             624 / 596 / 586 mV;  39.8 / 39.7 / 39.8 ps
*     UI widths 0..3                 tt 39.93, 39.97, 40.05, 40.05; ss 39.92, 39.95, 40.07, 40.06;
*                                    ff 39.94, 39.99, 40.03, 40.04 ps: within 0.16 ps of each other
*                                    (the 3 fF estimate's 36.6 .. 43.3 ps spread was that load alone)
*     swing, common mode             311 / 299 / 293 mV;  540 / 510 / 585 mV
*     output 20-80 % (differential)  9.4 / 12.6 / 7.2 ps; clock to output 21 / 27 / 17 ps
*     tail node, mean (least)        212 (82) / 161 (59) / 280 (120) mV
*     power from vdd                 269 / 216 / 321 uW (the copies of ser16to4's clock buffer
*                                    included); clkbufs 74 / 63 / 92 uW
*     retiming margins, least        74 / 41, 71 / 42, 76 / 41 ps (start / end)
*     selection pulses               36.7 / 35.5 / 37.0 ps wide at mid level, edges of at most 7.8 /
*                                    10.7 / 6.3 ps (20-80 %)
*   With the spine balance (the copies of ser16to4's clock buffer, below), mux4_prbs at ss alone
*   (2026-12-20): 0 errors in 255 bits, eye 580 mV / 35.5 ps, 216 uW (32 uW for the three copies),
*   pin charge ck0 1.071 fF and ck90, ck180, ck270 1.511 to 1.520 fF (0.44 fF more: ser16to4's
*   clock input at ss); the other figures within 0.3 ps, 1 mV of the ss column above. Not run at
*   tt or ff.
*
* Mismatch. mux4 is a mismatch domain of its own (bandboost/mismatch.py): in the UI-spread decks
* (bandboost_tx on the trims) each of its transistor lines carries its own 15 mV draw of delvtrand,
* keyed by the name mux4. The rule is one draw a device line whatever its fins: the specification
* gives one figure, 15 mV, with no area law, and the flat rule is the harsher reading for every
* device of more than one fin (sigma / sqrt(nfin) would ease the 2- to 4-fin selection gates and
* the 18-fin switches). The corrector's phase detector builds its own pulses from the spines, so no
* trim removes mux4's own errors: they are kept small by the hand-over above.
* Figures: the UI-spread deck at ss (ui_bench.deck, bandboost_tx, trims 16, no quadrature error)
* with mux4's draws alone, its four pad widths less those of the same deck without mismatch; the
* spread of that difference for seeds 1 to 5 (scratch runs of 2026-12-20, transistors):
*   earlier end path                  2.16, 2.83, 1.76, 3.57, 2.71 ps; with only the 8 switches and
*                                     the tail drawn, seed 3 3.42 and seed 4 2.17 ps; only the
*                                     selection gates and nck, 1.69, 1.40, 2.37, 2.37, 1.10 ps; only
*                                     the latches or only the dummies, 0.01 ps (seed 3): the switches'
*                                     hand-over near vdd was the larger part
*   every selection device 3 times    (as 3 lines each, 144 more lines) 2.12, 1.56, 3.09, 2.38,
*     wider, earlier end path         1.47 ps: faster gates, the same hand-over
*   this netlist                      0.79, 1.08, 0.81, 1.95, 1.13 ps (pulses 35 ps at mid level)
*   a milder resize (nck 2+2, NAND    1.09, 1.57, 0.81, 2.52, 1.42 ps (pulses 44 ps at mid level,
*     PMOS 2, inverter 3P/3N)         crossing above mid level)
*   this netlist, every selection     0.26, 0.92, 0.96, 0.87, 0.46 ps, but 72 more transistor lines
*     device twice as two lines       in every deck holding mux4 (about 7 % of bandboost_tx's
*                                     devices): not taken, for the CI's CPU
*   The row itself (ui_spread_ps, benches/lane.py corrector, seeds 1 to 5 at +4 / -4 ps, the
*   corrector's trims, mux4 drawn; runs of 2026-12-20, transistors): at ss, earlier end path 2.48 /
*   1.79, 1.85 / 2.49, 3.46 / 1.90, 3.72 / 3.09, 3.23 / 2.62 ps (worst 3.72); this netlist 1.93 /
*   1.72, 1.54 / 2.22, 2.11 / 1.02, 3.13 / 1.94, 2.66 / 1.55 ps (worst 3.13, seed 4 at +4 ps, whose
*   corrector model alone leaves 2.26 ps: its comparator's offset, -5.2 mV); at tt this netlist
*   1.37 / 1.23, 1.91 / 1.30, 1.13 / 0.87, 2.31 / 1.80, 1.17 / 1.37 ps (worst 2.31). With the
*   spine balance, at ss: 2.54 / 2.74, 1.14 / 1.57, 0.46 / 0.90, 2.13 / 3.10, 2.01 / 2.53 ps (worst
*   3.10, seed 4 at -4 ps: a trim step from its detector's balance on the sel 2 pair; the pad less
*   the detector's model now averages +0.07, -0.03, -0.04, +0.05 ps over the ten cases, against
*   -0.12, -0.03, -0.02, +0.22 before). Not run at tt with it.
*
* Devices: 177 transistors, 2 resistors, 77 wire capacitors.
.subckt mux4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 vbn out_p out_n vdd vss
* ---- retiming latches -------------------------------------------------------------------------
* Each latch: input transmission gate (1+1 fins), inverter x -> y (1+1), inverter y -> z (1+1) and a
* feedback transmission gate z -> x (1+1) that holds x while the clock is low. One fin a device: a
* 1-fin gate (about 6 kohm on) settles x (about 0.35 fF of wire and gates) in a few ps, far inside the
* 40 ps and longer windows of the timing plan above, and a latch loads each of its two clock phases
* with only two fins (about 0.1 fF). q0..q3 see one transmission gate each.
* a0: samples q0 in the middle of its 160 ps (closes at the fall of ck90)
*     transparent while ck90 is high (ck270 low); a0_y = not q0, a0_z = q0
Nna0_ti q0 ck90 a0_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa0_ti q0 ck270 a0_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna0_i1 a0_y a0_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa0_i1 a0_y a0_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna0_i2 a0_z a0_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa0_i2 a0_z a0_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna0_tf a0_z ck270 a0_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa0_tf a0_z ck90 a0_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* a1: samples q1 in the middle of its 160 ps (closes at the fall of ck90)
*     transparent while ck90 is high (ck270 low); a1_y = not q1, a1_z = q1
Nna1_ti q1 ck90 a1_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa1_ti q1 ck270 a1_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna1_i1 a1_y a1_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa1_i1 a1_y a1_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna1_i2 a1_z a1_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa1_i2 a1_z a1_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna1_tf a1_z ck270 a1_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa1_tf a1_z ck90 a1_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* a2: samples q2 in the middle of its 160 ps (closes at the fall of ck90)
*     transparent while ck90 is high (ck270 low); a2_y = not q2, a2_z = q2
Nna2_ti q2 ck90 a2_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa2_ti q2 ck270 a2_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna2_i1 a2_y a2_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa2_i1 a2_y a2_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna2_i2 a2_z a2_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa2_i2 a2_z a2_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna2_tf a2_z ck270 a2_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa2_tf a2_z ck90 a2_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* a3: samples q3 in the middle of its 160 ps (closes at the fall of ck90)
*     transparent while ck90 is high (ck270 low); a3_y = not q3, a3_z = q3
Nna3_ti q3 ck90 a3_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa3_ti q3 ck270 a3_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna3_i1 a3_y a3_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa3_i1 a3_y a3_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna3_i2 a3_z a3_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa3_i2 a3_z a3_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nna3_tf a3_z ck270 a3_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npa3_tf a3_z ck90 a3_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* f0: holds q0 through UI 0 and UI 1 (closes at the rise of ck0)
*     transparent while ck180 is high (ck0 low); f0_y = not a0_y, f0_z = a0_y
Nnf0_ti a0_y ck180 f0_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf0_ti a0_y ck0 f0_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf0_i1 f0_y f0_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf0_i1 f0_y f0_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf0_i2 f0_z f0_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf0_i2 f0_z f0_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf0_tf f0_z ck0 f0_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf0_tf f0_z ck180 f0_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* f1: holds q1 through UI 1 and UI 2 (closes at the rise of ck90)
*     transparent while ck270 is high (ck90 low); f1_y = not a1_y, f1_z = a1_y
Nnf1_ti a1_y ck270 f1_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf1_ti a1_y ck90 f1_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf1_i1 f1_y f1_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf1_i1 f1_y f1_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf1_i2 f1_z f1_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf1_i2 f1_z f1_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf1_tf f1_z ck90 f1_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf1_tf f1_z ck270 f1_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* b2: passes q2 on half a period
*     transparent while ck270 is high (ck90 low); b2_y = not a2_y, b2_z = a2_y
Nnb2_ti a2_y ck270 b2_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb2_ti a2_y ck90 b2_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnb2_i1 b2_y b2_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb2_i1 b2_y b2_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnb2_i2 b2_z b2_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb2_i2 b2_z b2_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnb2_tf b2_z ck90 b2_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb2_tf b2_z ck270 b2_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* f2: holds q2 through UI 2 and UI 3 (closes at the rise of ck180)
*     transparent while ck0 is high (ck180 low); f2_y = not b2_y, f2_z = b2_y
Nnf2_ti b2_y ck0 f2_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf2_ti b2_y ck180 f2_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf2_i1 f2_y f2_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf2_i1 f2_y f2_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf2_i2 f2_z f2_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf2_i2 f2_z f2_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf2_tf f2_z ck180 f2_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf2_tf f2_z ck0 f2_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* b3: passes q3 on half a period
*     transparent while ck270 is high (ck90 low); b3_y = not a3_y, b3_z = a3_y
Nnb3_ti a3_y ck270 b3_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb3_ti a3_y ck90 b3_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnb3_i1 b3_y b3_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb3_i1 b3_y b3_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnb3_i2 b3_z b3_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb3_i2 b3_z b3_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnb3_tf b3_z ck90 b3_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npb3_tf b3_z ck270 b3_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* f3: holds q3 through UI 3 and UI 0 (closes at the rise of ck270)
*     transparent while ck90 is high (ck270 low); f3_y = not b3_y, f3_z = b3_y
Nnf3_ti b3_y ck90 f3_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf3_ti b3_y ck270 f3_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf3_i1 f3_y f3_x vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf3_i1 f3_y f3_x vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf3_i2 f3_z f3_y vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf3_i2 f3_z f3_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnf3_tf f3_z ck270 f3_x vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npf3_tf f3_z ck90 f3_x vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* ---- local inverted phases: nck<X> = not ck<X>, one a phase --------------------------------------
* Branch k's pulse ends when ck(90(k+1)) rises, through nck(90(k+1)); each phase feeds its own
* branch's gates and one of these inverters (for the branch before it), so all four pins carry the
* same selection load. 3 fins N and 3 fins P: nck drives the middle gates of two NAND3s (2 fins N +
* 3 fins P each) and 0.15 fF of wire, a fan-out under 2; its delay is the one stage by which a
* pulse's end path (nck, the NAND's pull-up, the inverter's pull-down) is longer than its start path
* (the NAND's pull-down, the inverter's pull-up). 3 fins rather than the earlier 2 (and the NAND's
* PMOS and the inverter's NMOS below) shorten the end path so that the pulses hand over below
* mid level (see the selection gates). Each pin's charge rises by about 0.1 fF with the third fins.
Nnick0 nck0 ck0 vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npick0 nck0 ck0 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nnick90 nck90 ck90 vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npick90 nck90 ck90 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nnick180 nck180 ck180 vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npick180 nck180 ck180 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Nnick270 nck270 ck270 vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npick270 nck270 ck270 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* ---- selection gates: 25 % pulses, one per branch and data level ---------------------------------
* one<k>  = ck(90k) and nck(90(k+1)) and q<k>      (UI k, q<k> = 1): pulls out_n down
* zero<k> = ck(90k) and nck(90(k+1)) and not q<k>  (UI k, q<k> = 0): pulls out_p down
* NAND3 + inverter. The NMOS stack (2 fins each, about 0.7 fin in series) has the clock that starts
* the pulse, ck(90k), next to the output and the held data at the bottom, so every pulse starts and
* ends on a clock edge, never on data; both edges are clock RISES (ck(90k) starts the pulse,
* ck(90(k+1)) ends it through nck). The PMOS on nck (3 fins) pulls the NAND node up when
* nck(90(k+1)) falls; the other two PMOS (1 fin each) only restore it. The inverter (3 fins P,
* 4 fins N) drives an 18-fin switch gate plus wire (about 1.1 fF).
* Why the end path is fast (the hand-over): at each UI boundary the tail current passes from the
* switch of pulse k-1 (gate falling) to that of pulse k (gate rising), and the pad crosses when the
* two switches carry equal currents, i.e. when their gates' overdrives are equal. With the earlier
* sizes (nck 2+2, the NAND's nck PMOS 1 fin, the inverter 3P/2N) the pulses were 56 ps wide at mid
* level at ss (52 at tt): both gates sat near vdd together for about 8 ps, the currents split by the
* switches' small overdrive difference there, and 15 mV on one 18-fin switch moved a boundary by
* 1 to 2 ps (mismatch figures in the header). Now the falling gate reaches mid level before the
* rising one (pulses 35 ps wide at mid level at ss): the gates cross below mid level where both
* slew fastest, so a switch's offset moves the crossing by far less. The price: the tail node dips
* at each hand-over (to about 60 mV at ss, 196 mV before), which the eye does not show (figures).
* one0 = ck0 and nck90 and f0_y
Nnone0_a one0_b ck0 one0_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone0_b one0_s1 nck90 one0_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone0_c one0_s2 f0_y vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npone0_a one0_b ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npone0_b one0_b nck90 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npone0_c one0_b f0_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnone0_d one0 one0_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npone0_d one0 one0_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* zero0 = ck0 and nck90 and f0_z
Nnzero0_a zero0_b ck0 zero0_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero0_b zero0_s1 nck90 zero0_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero0_c zero0_s2 f0_z vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npzero0_a zero0_b ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npzero0_b zero0_b nck90 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npzero0_c zero0_b f0_z vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnzero0_d zero0 zero0_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npzero0_d zero0 zero0_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* one1 = ck90 and nck180 and f1_y
Nnone1_a one1_b ck90 one1_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone1_b one1_s1 nck180 one1_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone1_c one1_s2 f1_y vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npone1_a one1_b ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npone1_b one1_b nck180 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npone1_c one1_b f1_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnone1_d one1 one1_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npone1_d one1 one1_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* zero1 = ck90 and nck180 and f1_z
Nnzero1_a zero1_b ck90 zero1_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero1_b zero1_s1 nck180 zero1_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero1_c zero1_s2 f1_z vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npzero1_a zero1_b ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npzero1_b zero1_b nck180 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npzero1_c zero1_b f1_z vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnzero1_d zero1 zero1_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npzero1_d zero1 zero1_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* one2 = ck180 and nck270 and f2_z
Nnone2_a one2_b ck180 one2_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone2_b one2_s1 nck270 one2_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone2_c one2_s2 f2_z vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npone2_a one2_b ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npone2_b one2_b nck270 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npone2_c one2_b f2_z vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnone2_d one2 one2_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npone2_d one2 one2_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* zero2 = ck180 and nck270 and f2_y
Nnzero2_a zero2_b ck180 zero2_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero2_b zero2_s1 nck270 zero2_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero2_c zero2_s2 f2_y vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npzero2_a zero2_b ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npzero2_b zero2_b nck270 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npzero2_c zero2_b f2_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnzero2_d zero2 zero2_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npzero2_d zero2 zero2_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* one3 = ck270 and nck0 and f3_z
Nnone3_a one3_b ck270 one3_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone3_b one3_s1 nck0 one3_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnone3_c one3_s2 f3_z vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npone3_a one3_b ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npone3_b one3_b nck0 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npone3_c one3_b f3_z vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnone3_d one3 one3_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npone3_d one3 one3_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* zero3 = ck270 and nck0 and f3_y
Nnzero3_a zero3_b ck270 zero3_s1 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero3_b zero3_s1 nck0 zero3_s2 vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nnzero3_c zero3_s2 f3_y vss vss nmos_slvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npzero3_a zero3_b ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npzero3_b zero3_b nck0 vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npzero3_c zero3_b f3_y vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnzero3_d zero3 zero3_b vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npzero3_d zero3 zero3_b vdd vdd pmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
* ---- CML combiner --------------------------------------------------------------------------------
* One tail and eight switches: in UI k exactly one of one<k>, zero<k> is high and steers the tail
* current into one load, so the stack under each load resistor is a switch over the tail (two
* devices). Tail: 12 fins on vbn, 12 x 25 uA = 300 uA by the bias rule; it carries about 255 uA
* at tt with its drain at the tail node (about 0.25 V at tt, 0.2 V at ss). Switches: 18 fins each,
* so that with the gate at vdd and the output low near 0.4 V the tail node stays near 0.2 V even at ss
* (14 fins left it at 0.18 V there and the swing at 287 mV; 20 fins gain only 8 mV more) against the
* drain capacitance each fin adds to the outputs (about 0.04 fF). Loads: 1200 ohm x res_scale, for about
* 0.3 V single-ended swing (255 uA x 1200 ohm); about 7.5 fF on each output (4 fF of pre-driver input,
* 0.15 fF of wire, the drains of four switches) puts the output pole near 9 ps (18 GHz).
Nns10 out_n one0 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns00 out_p zero0 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns11 out_n one1 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns01 out_p zero1 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns12 out_n one2 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns02 out_p zero2 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns13 out_n one3 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nns03 out_p zero3 tail vss nmos_slvt l=20n nfin=18 adej=1.652e-14 asej=1.652e-14 pdej=1.04e-06 psej=1.04e-06
Nntail tail vbn vss vss nmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Rp vdd out_p {1200*res_scale}
Rn vdd out_n {1200*res_scale}
* ---- clock load balance ---------------------------------------------------------------------------
* ck90 and ck270 clock eight latches, ck0 and ck180 two. A dummy inverter of 3 fins of NMOS and 4 of
* PMOS on ck0 and on ck180, its output driving only its wire, brings those pins to the charge of ck90
* and ck270 (within 0.008 fF at tt), so the four phases see equal loads and mux4 itself skews no UI.
* As MOS capacitors (4 + 5 fins, drain and source on their own rail) the dummies left the slice with
* no operating point at some trims and mismatch seeds (a singular matrix at their internal nodes;
* failure note 72); as inverters each has its own drain node (with the Miller charge of its output,
* one fin fewer of each gives the same pin charge).
Nndm_ck0 dmo_ck0 ck0 vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npdm_ck0 dmo_ck0 ck0 vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nndm_ck180 dmo_ck180 ck180 vss vss nmos_slvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Npdm_ck180 dmo_ck180 ck180 vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Cw_dmo_ck0 dmo_ck0 vss {0.15f*wire_scale}
Cw_dmo_ck180 dmo_ck180 vss {0.15f*wire_scale}
* ---- spine balance: ser16to4's clock input on ck0, copied onto ck90, ck180 and ck270 -------------
* ck0 alone also carries ser16to4's clock input (its local buffer: 4+4 fins, then 12+12 fins;
* 0.44 to 0.59 fF): its spine's rise came about 0.3 ps later and slower than the other three, and
* the pad and the phase detector, whose gates switch at their own thresholds, read a slower edge at
* different times. Over the corrector stage's ten cases at ss (seeds 1 to 5, +-4 ps) the pad's UI 0
* came out 0.12 ps shorter and UI 3 0.22 ps longer than the detector's model on average (tt: 0.13
* and 0.17 ps). A copy of that buffer on each of the other phases gives the four spines the same
* load and the same edge; its output stage drives only its wire.
Nnsb_ck90a sbm_ck90 ck90 vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npsb_ck90a sbm_ck90 ck90 vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nnsb_ck90b sbo_ck90 sbm_ck90 vss vss nmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Npsb_ck90b sbo_ck90 sbm_ck90 vdd vdd pmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Nnsb_ck180a sbm_ck180 ck180 vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npsb_ck180a sbm_ck180 ck180 vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nnsb_ck180b sbo_ck180 sbm_ck180 vss vss nmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Npsb_ck180b sbo_ck180 sbm_ck180 vdd vdd pmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Nnsb_ck270a sbm_ck270 ck270 vss vss nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Npsb_ck270a sbm_ck270 ck270 vdd vdd pmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nnsb_ck270b sbo_ck270 sbm_ck270 vss vss nmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Npsb_ck270b sbo_ck270 sbm_ck270 vdd vdd pmos_slvt l=20n nfin=12 adej=1.102e-14 asej=1.102e-14 pdej=7.16e-07 psej=7.16e-07
Cw_sbm_ck90 sbm_ck90 vss {0.15f*wire_scale}
Cw_sbm_ck180 sbm_ck180 vss {0.15f*wire_scale}
Cw_sbm_ck270 sbm_ck270 vss {0.15f*wire_scale}
Cw_sbo_ck90 sbo_ck90 vss {0.15f*wire_scale}
Cw_sbo_ck180 sbo_ck180 vss {0.15f*wire_scale}
Cw_sbo_ck270 sbo_ck270 vss {0.15f*wire_scale}
* ---- wire loads: 0.15 fF on every internal net and on the outputs ----------------------------
Cw_a0_x a0_x vss {0.15f*wire_scale}
Cw_a0_y a0_y vss {0.15f*wire_scale}
Cw_a0_z a0_z vss {0.15f*wire_scale}
Cw_a1_x a1_x vss {0.15f*wire_scale}
Cw_a1_y a1_y vss {0.15f*wire_scale}
Cw_a1_z a1_z vss {0.15f*wire_scale}
Cw_a2_x a2_x vss {0.15f*wire_scale}
Cw_a2_y a2_y vss {0.15f*wire_scale}
Cw_a2_z a2_z vss {0.15f*wire_scale}
Cw_a3_x a3_x vss {0.15f*wire_scale}
Cw_a3_y a3_y vss {0.15f*wire_scale}
Cw_a3_z a3_z vss {0.15f*wire_scale}
Cw_f0_x f0_x vss {0.15f*wire_scale}
Cw_f0_y f0_y vss {0.15f*wire_scale}
Cw_f0_z f0_z vss {0.15f*wire_scale}
Cw_f1_x f1_x vss {0.15f*wire_scale}
Cw_f1_y f1_y vss {0.15f*wire_scale}
Cw_f1_z f1_z vss {0.15f*wire_scale}
Cw_b2_x b2_x vss {0.15f*wire_scale}
Cw_b2_y b2_y vss {0.15f*wire_scale}
Cw_b2_z b2_z vss {0.15f*wire_scale}
Cw_f2_x f2_x vss {0.15f*wire_scale}
Cw_f2_y f2_y vss {0.15f*wire_scale}
Cw_f2_z f2_z vss {0.15f*wire_scale}
Cw_b3_x b3_x vss {0.15f*wire_scale}
Cw_b3_y b3_y vss {0.15f*wire_scale}
Cw_b3_z b3_z vss {0.15f*wire_scale}
Cw_f3_x f3_x vss {0.15f*wire_scale}
Cw_f3_y f3_y vss {0.15f*wire_scale}
Cw_f3_z f3_z vss {0.15f*wire_scale}
Cw_one0_b one0_b vss {0.15f*wire_scale}
Cw_one0_s1 one0_s1 vss {0.15f*wire_scale}
Cw_one0_s2 one0_s2 vss {0.15f*wire_scale}
Cw_one0 one0 vss {0.15f*wire_scale}
Cw_zero0_b zero0_b vss {0.15f*wire_scale}
Cw_zero0_s1 zero0_s1 vss {0.15f*wire_scale}
Cw_zero0_s2 zero0_s2 vss {0.15f*wire_scale}
Cw_zero0 zero0 vss {0.15f*wire_scale}
Cw_one1_b one1_b vss {0.15f*wire_scale}
Cw_one1_s1 one1_s1 vss {0.15f*wire_scale}
Cw_one1_s2 one1_s2 vss {0.15f*wire_scale}
Cw_one1 one1 vss {0.15f*wire_scale}
Cw_zero1_b zero1_b vss {0.15f*wire_scale}
Cw_zero1_s1 zero1_s1 vss {0.15f*wire_scale}
Cw_zero1_s2 zero1_s2 vss {0.15f*wire_scale}
Cw_zero1 zero1 vss {0.15f*wire_scale}
Cw_one2_b one2_b vss {0.15f*wire_scale}
Cw_one2_s1 one2_s1 vss {0.15f*wire_scale}
Cw_one2_s2 one2_s2 vss {0.15f*wire_scale}
Cw_one2 one2 vss {0.15f*wire_scale}
Cw_zero2_b zero2_b vss {0.15f*wire_scale}
Cw_zero2_s1 zero2_s1 vss {0.15f*wire_scale}
Cw_zero2_s2 zero2_s2 vss {0.15f*wire_scale}
Cw_zero2 zero2 vss {0.15f*wire_scale}
Cw_one3_b one3_b vss {0.15f*wire_scale}
Cw_one3_s1 one3_s1 vss {0.15f*wire_scale}
Cw_one3_s2 one3_s2 vss {0.15f*wire_scale}
Cw_one3 one3 vss {0.15f*wire_scale}
Cw_zero3_b zero3_b vss {0.15f*wire_scale}
Cw_zero3_s1 zero3_s1 vss {0.15f*wire_scale}
Cw_zero3_s2 zero3_s2 vss {0.15f*wire_scale}
Cw_zero3 zero3 vss {0.15f*wire_scale}
Cw_nck0 nck0 vss {0.15f*wire_scale}
Cw_nck90 nck90 vss {0.15f*wire_scale}
Cw_nck180 nck180 vss {0.15f*wire_scale}
Cw_nck270 nck270 vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_out_p out_p vss {0.15f*wire_scale}
Cw_out_n out_n vss {0.15f*wire_scale}
.ends mux4
