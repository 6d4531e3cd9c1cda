* pd_pads_op: the pads' DC levels in the corrector's training state, for the UI detector's bench
*
* The driver as in the lane (tx_drv: pre-driver, DC driver, booster, terminations, pads with ESD)
* with the bias block on a bench 100 uA into iref, the data static (in_p at vdd, in_n at vdd - 0.3 V:
* a 1; then swapped: a 0), the boost code 0 (the trims are found at boost code 0) and the
* termination code tcode (the code the calibration finds at the corner), the far end 50 ohm a side
* to a bench supply at vdd (the lane's receiver; the channel's DC resistance is left out). No
* phase detector is on the pads: they are the open-circuit levels of the pads' source, whose
* impedance is the termination in parallel with the far end (about 25 ohm a side).
* Parameters (.param defaults; the bench sets them on the command line, ngspice -D pd_tcode=N):
*   tcode   termination code 0..31, both sides
* Figures (V): pd_pads_p_one_v, pd_pads_n_one_v (data 1), pd_pads_p_zero_v, pd_pads_n_zero_v (data 0).
.include header.spice
.include cells.spice
.include $ROOT/circuits/tx_drv.sp

.param tcode=16
.param tc0={tcode-2*floor(tcode/2)} tc1={floor(tcode/2)-2*floor(tcode/4)} tc2={floor(tcode/4)-2*floor(tcode/8)}
.param tc3={floor(tcode/8)-2*floor(tcode/16)} tc4={floor(tcode/16)}

vdd vdd 0 {vdd}
vfar vfar 0 {vdd}
viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vdd 0 bias

vsp in_p 0 {vdd}
vsn in_n 0 {vdd-0.3}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vc0 c0 0 {tc0*vdd}
vc1 c1 0 {tc1*vdd}
vc2 c2 0 {tc2*vdd}
vc3 c3 0 {tc3*vdd}
vc4 c4 0 {tc4*vdd}
* the half-rate mode's pin, low: 25 Gb/s (fed as the codes)
vhalf half 0 0

Xdrv in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd 0 tx_drv
Rfp pad_p vfar 50
Rfn pad_n vfar 50

* gmin stepping from the start, as drv_op and term_zout have it
.options noopiter

.control
if $?pd_tcode
  alterparam tcode=$pd_tcode
  reset
end
let vv = @vdd[dc]
op
let x = v(pad_p)
echo "pd_pads_p_one_v = $&x"
let x = v(pad_n)
echo "pd_pads_n_one_v = $&x"
let lv = vv - 0.3
alter vsp dc = $&lv
alter vsn dc = $&vv
op
let x = v(pad_p)
echo "pd_pads_p_zero_v = $&x"
let x = v(pad_n)
echo "pd_pads_n_zero_v = $&x"
.endc
.end
