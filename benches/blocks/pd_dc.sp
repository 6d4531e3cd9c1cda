* pd_dc: the sense network's DC gain, offset and common mode, and its static power
*
* phase_det driven at its pad pins from bench sources through 25 ohm a side (the pads' own source
* impedance), at the pads' levels at the corner; one operating point a state st:
*   st = 1: the data at 1 (pad_p at vp1, pad_n at vn1); st = 0: at 0; st = 0.5: each pad at the
*   mean of its two levels (the pads' common mode, their difference the mean of the two states').
* Figures (V, W): pd_dc_pad_vd_v_S, pd_dc_out_vd_v_S (S = one, zero, mid): v(pad_p) - v(pad_n) and
* v(sense_p) - v(sense_n) at cmp's inputs; pd_dc_out_cm_v_mid; pd_dc_pads_power_w_mid (the power the
* dividers take from the pads: v(pad) x the current into the pin, both pads). (cmp's supply is not
* read here: at an operating point its set-reset latch sits metastable, both NANDs half way, and its
* output inverter conducts; pd_kick.sp reads it after a decision.) The script takes
* (pd_bench.gain_offset)
*     sense_gain = (out_one - out_zero) / (pad_one - pad_zero),  sense_offset_v = out_mid - gain pad_mid
.include header.spice
.include cells.spice
.include $ROOT/circuits/phase_det.sp
* the device under test: subcircuit pd_dut (phase_det, or the seed's copy of it), written by the
* script into dut.spice (pd_bench.write_dut)
.include dut.spice

* The pads' levels at the corner (V): pad_p and pad_n with the data at 1 (vp1, vn1) and at 0
* (vp0, vn0), from the driver's operating point (pd_pads_op.sp); defaults: tt's, code 15.
.param vp1=0.699931 vn1=0.538765 vp0=0.538765 vn0=0.699931
.param st=1
vdd vdd 0 {vdd}
* the pads' source: the termination in parallel with the channel, 25 ohm a side (bench resistors)
rsp padg_p pad_p 25
rsn padg_n pad_n 25
Xdut pad_p pad_n strobe pe vdd 0 pd_dut
* the logic's input on pe: its pin and wire
cpe pe 0 2f
vpp padg_p 0 dc {vp0 + st*(vp1 - vp0)}
vpn padg_n 0 dc {vn0 + st*(vn1 - vn0)}
* the strobe held low (the logic's output through 100 ohm): cmp resets, its inputs at their
* lightest load
vstb stbg 0 0
rstb stbg strobe 100

* gmin stepping from the start (cmp's latch, as the other comparator decks)
.options noopiter

.control
* command-line values (ngspice -D pd_NAME=value) for the .param defaults and the run's numbers
if $?pd_vp1
  alterparam vp1=$pd_vp1
end
if $?pd_vn1
  alterparam vn1=$pd_vn1
end
if $?pd_vp0
  alterparam vp0=$pd_vp0
end
if $?pd_vn0
  alterparam vn0=$pd_vn0
end
reset
alterparam st=1
reset
op
let x = v(pad_p) - v(pad_n)
echo "pd_dc_pad_vd_v_one = $&x"
let x = v(xdut.xpdet.sense_p) - v(xdut.xpdet.sense_n)
echo "pd_dc_out_vd_v_one = $&x"
alterparam st=0
reset
op
let x = v(pad_p) - v(pad_n)
echo "pd_dc_pad_vd_v_zero = $&x"
let x = v(xdut.xpdet.sense_p) - v(xdut.xpdet.sense_n)
echo "pd_dc_out_vd_v_zero = $&x"
alterparam st=0.5
reset
op
let x = v(pad_p) - v(pad_n)
echo "pd_dc_pad_vd_v_mid = $&x"
let x = v(xdut.xpdet.sense_p) - v(xdut.xpdet.sense_n)
echo "pd_dc_out_vd_v_mid = $&x"
let x = (v(xdut.xpdet.sense_p) + v(xdut.xpdet.sense_n))/2
echo "pd_dc_out_cm_v_mid = $&x"
let x = v(pad_p)*(-i(vpp)) + v(pad_n)*(-i(vpn))
echo "pd_dc_pads_power_w_mid = $&x"
.endc
.end
