* drv_prbs: PRBS7 through the driver, polarity and the pad's eye; an isolated bit for its pulse
*
* The blocks of tx_drv instanced one by one (so that each has its own supply source) with the bias
* block, the bench CML source of drv_boost (vdd / vdd - 0.3 V, 15 ps edges, 1 kohm a side) and the
* far end of 50 ohm a side to its own supply. Data: 32 zeros, one 1, 31 zeros (the pulse
* response), then PRBS7 (x^7 + x^6 + 1, seed all ones, two periods and some).
* drv_bench.py computes from the raw file:
*   drv_prbs_errors: bandboost.eye.receive on vd = v(pad_p) - v(pad_n) against the sent PRBS7 bits,
*     threshold 0 V: a 1 must give pad_p > pad_n (polarity); judged: 0 errors
*   drv_prbs_eye_mv, drv_prbs_eye_ui: the pad's own eye height and width at the best phase
*   drv_superpose_err_pct: 100 max |vd - vs| / (vd's swing) at the UI centres, vs the waveform the
*     isolated bit's pulse response predicts by superposition (a check for the model)
*   power: mean of each supply's current over the PRBS times its voltage
* Tokens @...@ are set by drv_bench.py.
.include header.spice
.include cells.spice

vdd_pre vdd_pre 0 {vdd}
vdd_t vdd_t 0 {vdd}
* the booster's inverters and decoder on their own supply source
vdd_bst vdd_bst 0 {vdd}
vfar vfar 0 {vdd}
vbias vddb 0 {vdd}

viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vddb 0 bias

vsp sp 0 pwl(@PWL_P@)
vsn sn 0 pwl(@PWL_N@)
Rsp sp in_p 1k
Rsn sn in_n 1k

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

* tx_drv's instances, with predrv on its own supply and the terminations on theirs
Xpre in_p in_n vbn_bst pre_p pre_n vdd_pre 0 predrv
Xdc pre_p pre_n vbn_dc pad_p pad_n vdd_t 0 dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp pad_p pad_n vdd_bst 0 booster
Xterm_p pad_p c0 c1 c2 c3 c4 vdd_t 0 term
Xterm_n pad_n c0 c1 c2 c3 c4 vdd_t 0 term
Xesd_p pad_p vdd_t 0 pad_esd
Xesd_n pad_n vdd_t 0 pad_esd

Rfp pad_p vfar 50
Rfn pad_n vfar 50

.control
tran 0.5p @TSTOP@ 0 1p
let vd = v(pad_p) - v(pad_n)
let pre_cur = -i(vdd_pre)
let term_cur = -i(vdd_t)
let far_cur = -i(vfar)
let bias_cur = -i(vbias)
let bst_cur = -i(vdd_bst)
write drv_prbs.raw vd pre_cur term_cur far_cur bias_cur bst_cur
echo "drv_prbs_done = 1"
.endc
.end
