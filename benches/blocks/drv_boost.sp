* drv_boost: swing and boost at the pad of the composite driver, one boost code a run
*
* The composite tx_drv (predrv, dcdrv, booster, term and pad_esd a side) with the bias block beside
* it, fed by a bench CML source: vdd / vdd - 0.3 V (mux4's levels), 15 ps linear edges, through
* 1 kohm a side (mux4's load resistors). The pads are loaded by 50 ohm a side to a bench supply at
* vdd, standing for the far end of a 100 ohm line. Data: 16 UI of 1010 to settle, three periods of
* 16 ones and 16 zeros (781.25 MHz), 48 UI of 1010 to settle again and 32 UI of 1010 (12.5 GHz).
* drv_bench.py computes from the raw file:
*   boost_db = 20 log10(A(12.5 GHz, 1010) / A(781.25 MHz, 16/16)), A the fundamental amplitude of
*              v(pad_p) - v(pad_n) over whole periods (bandboost.measure.tone_amplitude), judged
*              against the specification's boost rows (code 0 <= 0 dB, code 7 >= 6 dB, steps <= 2 dB,
*              never falling)
*   swing_mvppd = mean of vd over the last 4 UI of a run of 16 ones - the same over 16 zeros,
*              judged against the specification's DC swing row (>= 300 mVppd at ss)
* Tokens @...@ are set by drv_bench.py: the code, the termination code and the two PWL sources.
.include header.spice
.include cells.spice
.include $ROOT/circuits/tx_drv.sp

vdd vdd 0 {vdd}
vfar vfar 0 {vdd}
vbias vddb 0 {vdd}

* bench reference current into the bias block; idle off
viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vddb 0 bias

* bench CML source: mux4's levels and load resistors
vsp sp 0 pwl(@PWL_P@)
vsn sn 0 pwl(@PWL_N@)
Rsp sp in_p 1k
Rsn sn in_n 1k

* codes from the logic through 100 ohm (static here)
vb0 b0s 0 @B0@
vb1 b1s 0 @B1@
vb2 b2s 0 @B2@
Rb0 b0s b0 100
Rb1 b1s b1 100
Rb2 b2s b2 100
vc0 c0s 0 @C0@
vc1 c1s 0 @C1@
vc2 c2s 0 @C2@
vc3 c3s 0 @C3@
vc4 c4s 0 @C4@
Rc0 c0s c0 100
Rc1 c1s c1 100
Rc2 c2s c2 100
Rc3 c3s c3 100
Rc4 c4s c4 100

X1 in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd 0 tx_drv

* far end of the line: 50 ohm a side to its own supply at vdd
Rfp pad_p vfar 50
Rfn pad_n vfar 50

.control
tran 0.5p @TSTOP@ 0 1p
let vd = v(pad_p) - v(pad_n)
let vdd_cur = -i(vdd)
let far_cur = -i(vfar)
write drv_boost.raw vd v(pad_p) v(pad_n) vdd_cur far_cur v(x1.pre_p) v(x1.pre_n) v(x1.xbst.g_p) v(vhp)
echo "drv_boost_done = 1"
.endc
.end
