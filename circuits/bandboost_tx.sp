* bandboost_tx: the transmitter slice's top level (composite: instances of blocks only).
*
* What it holds, in data-path order:
*   dcc          the duty-cycle and quadrature corrector's clock path: 4 x (clkbuf, dcc_dly), the
*                bench's quadrature clocks ckin0..ckin270 -> ck0..ck270 on clock spines, each phase
*                delayed by its 5-bit trim from the logic
*   phase_det    the UI detector (pd_sense, cmp) at the pads: pe = 1 when the pads' mean over the
*                logic's training pattern is positive (its high UIs the wider); decided on each
*                rising edge of pe_strobe
*   ser16to4     16:4 CMOS serialiser on ck0; makes the word clock ckw for the logic
*   mux4         quarter-rate 4:1 CML mux on the four phases -> 25 Gb/s CML (mux_p/mux_n)
*   bias         tail bias lines from the bench reference current at iref; idle turns the driver off
*   tx_drv       pre-driver, DC driver and RC-fed booster, two 50 ohm terminations, two pads with ESD
*   rcal         termination calibration: a replica of the termination against the bench reference
*                resistor at rref, compared with half its rail by a clocked comparator (rcal_rep, cmp);
*                it takes the same code c0..c4 as both terminations
*
*   ckin0..270 --dcc (trims)--> ck0..ck270 --+--> ser16to4 (ck0) --q0..q3--> mux4 --mux_p/n--> tx_drv --> pad_p/n
*                                            +-------------------------------^
*   pad_p, pad_n --> phase_det (pe_strobe) --> pe (to the logic)
*   iref, idle --> bias --> vbn_cml (mux4, predrv), vbn_dc, vbn_bst, vhp (tx_drv)
*   half --> tx_drv (predrv: the mode's halved stages 2 and 3)
*   rref, c0..c4, cal_en, cal_strobe --> rcal --> cal (to the logic's termination search)
*
* Ports (CMOS unless said otherwise):
*   d0..d15     in   the word from the logic, d0 leaves the lane first
*   ckw         out  1.5625 GHz word clock to the logic
*   c0..c4      in   termination code, both sides
*   b0..b2      in   boost code
*   idle        in   1 = electrical idle (driver tails off, terminations hold)
*   half        in   1 = the 12.5 Gb/s half-rate mode: the pre-driver's cut (circuits/predrv.sp); 0 at
*                    25 Gb/s. Static, from the logic's half_o
*   ckin0..270  in   bench quadrature clocks, 6.25 GHz
*   tK_0..tK_4  in   phase K's delay trim (K = 0, 90, 180, 270), tK_0 the least significant bit
*   pe_strobe   in   the phase detector's strobe
*   pe          out  CMOS, the UI detector's held decision: 1 = the pads' mean over the pattern is positive
*   iref        in   bench reference current, 100 uA into the pin
*   rref        in   the bench reference resistor's pin (50 ohm to vss, off chip)
*   cal_en      in   CMOS, 1 = the calibration replica powered (the logic gates it off when done)
*   cal_strobe  in   CMOS, the calibration comparator's strobe from the logic
*   cal         out  CMOS, the comparator's held decision: 1 = the code is at or above the reference
*   pad_p/n     out  the pads (CML current-mode, 50 ohm to vdd each)
*   vdd, vss         supply
*
.subckt bandboost_tx d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ckw
+ c0 c1 c2 c3 c4 b0 b1 b2 idle half ckin0 ckin90 ckin180 ckin270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t270_0 t270_1 t270_2 t270_3 t270_4
+ pe_strobe pe iref rref cal_en cal_strobe cal pad_p pad_n vdd vss
Xdcc ckin0 ckin90 ckin180 ckin270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t270_0 t270_1 t270_2 t270_3 t270_4
+ ck0 ck90 ck180 ck270 vdd vss dcc
Xpdet pad_p pad_n pe_strobe pe vdd vss phase_det
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ckw q0 q1 q2 q3 vdd vss ser16to4
Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 vbn_cml mux_p mux_n vdd vss mux4
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vdd vss bias
Xdrv mux_p mux_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss tx_drv
Xrcal rref c0 c1 c2 c3 c4 cal_en cal_strobe cal vdd vss rcal
.ends bandboost_tx
