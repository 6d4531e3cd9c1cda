* drv_cap: small-signal loads of the driver: predrv's input capacitance, the capacitance dcdrv and
* booster add at each pad, and the return loss at the pads
*
* Three copies share the bias block and the code lines:
*   A  the whole driver (tx_drv's blocks), AC drive at predrv's inputs, differential, +-0.5 V,
*      DC at @VIN_P@ / @VIN_N@; pads to the far end (50 ohm a side to vdd).
*      C_in = Im(Y) / (2 pi f) a side, Y = i(in_p) / v(in_p) (F).
*   B  the whole driver, AC drive at the pads, differential, +-0.5 V; DC through 1 H to the far end
*      (open at the frequencies swept), inputs static (a 1). Zin = vd / id between the pads;
*      C_pad = Im(Y_se) / (2 pi f), Y_se = 2 id / vd, a side.
*   C  term and pad_esd alone, driven as B: the capacitance the drivers add is C_pad(B) - C_pad(C).
* drv_bench.py computes RL = -20 log10 |(Zin - 100) / (Zin + 100)| (bandboost.measure.return_loss_db)
* from B, judged against the specification's return-loss row (> 10 dB, 100 MHz .. 6.25 GHz).
* Tokens @...@ are set by drv_bench.py (codes and input levels).
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
viref vref 0 {vdd}
iref vref iref dc 100u
Xbias iref 0 vbn_cml vbn_dc vbn_bst vhp vdd 0 bias

vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vc0 c0 0 @C0@
vc1 c1 0 @C1@
vc2 c2 0 @C2@
vc3 c3 0 @C3@
vc4 c4 0 @C4@

* ---- A: input side ----
vinp a_in_p 0 dc @VIN_P@ ac 0.5
vinn a_in_n 0 dc @VIN_N@ ac -0.5
XApre a_in_p a_in_n vbn_cml a_pre_p a_pre_n vdd 0 predrv
XAdc a_pre_p a_pre_n vbn_dc a_pad_p a_pad_n vdd 0 dcdrv
XAbst a_pre_p a_pre_n b0 b1 b2 vbn_bst vhp a_pad_p a_pad_n vdd 0 booster
XAtp a_pad_p c0 c1 c2 c3 c4 vdd 0 term
XAtn a_pad_n c0 c1 c2 c3 c4 vdd 0 term
XAep a_pad_p vdd 0 pad_esd
XAen a_pad_n vdd 0 pad_esd
RAfp a_pad_p vdd 50
RAfn a_pad_n vdd 50

* ---- B: the pads of the whole driver ----
vbip b_in_p 0 {vdd}
vbin b_in_n 0 {vdd-0.3}
XBpre b_in_p b_in_n vbn_cml b_pre_p b_pre_n vdd 0 predrv
XBdc b_pre_p b_pre_n vbn_dc b_pad_p b_pad_n vdd 0 dcdrv
XBbst b_pre_p b_pre_n b0 b1 b2 vbn_bst vhp b_pad_p b_pad_n vdd 0 booster
XBtp b_pad_p c0 c1 c2 c3 c4 vdd 0 term
XBtn b_pad_n c0 c1 c2 c3 c4 vdd 0 term
XBep b_pad_p vdd 0 pad_esd
XBen b_pad_n vdd 0 pad_esd
LBfp b_pad_p b_fp 1
LBfn b_pad_n b_fn 1
RBfp b_fp vdd 50
RBfn b_fn vdd 50
vBap b_pad_p b_ap dc 0 ac 0.5
vBan b_pad_n b_an dc 0 ac -0.5
CBap b_ap vdd 1
CBan b_an vdd 1

* ---- C: term and pad_esd alone ----
XCtp c_pad_p c0 c1 c2 c3 c4 vdd 0 term
XCtn c_pad_n c0 c1 c2 c3 c4 vdd 0 term
XCep c_pad_p vdd 0 pad_esd
XCen c_pad_n vdd 0 pad_esd
LCfp c_pad_p c_fp 1
LCfn c_pad_n c_fn 1
* the far end's DC path, as in B (the pads sit at vdd here: no driver current)
RCfp c_fp vdd 50
RCfn c_fn vdd 50
vCap c_pad_p c_ap dc 0 ac 0.5
vCan c_pad_n c_an dc 0 ac -0.5
CCap c_ap vdd 1
CCan c_an vdd 1

.options noopiter

.control
ac dec 40 1e8 12.5e9
let a_iin = -i(vinp)
let b_id = -i(vbap)
let b_vd = v(b_pad_p) - v(b_pad_n)
let c_id = -i(vcap)
let c_vd = v(c_pad_p) - v(c_pad_n)
write drv_cap.raw a_iin v(a_in_p) b_id b_vd c_id c_vd
echo "drv_cap_done = 1"
.endc
.end
