* pd_load: phase_det's load on a pad (DC resistance, and its admittance at 100 MHz, 6.25 GHz and
* 12.5 GHz), and the network's differential transfer at 6.25 GHz
*
* Each pad pin held by an ideal source at the mean of its two levels (the incremental load at the
* training's operating point), pad_p's with an AC unit; the strobe low. Figures:
*   pd_load_rdc_ohm           v(pad_p) / the DC current into pad_p (the dividers' resistance)
*   pd_load_g_s_FXX, pd_load_b_s_FXX   Re, Im of Y = i / v into pad_p (S) at XX = 0g1, 6g25, 12g5
*   pd_load_h_FXX             |v(sense_p) - v(sense_n)| / |v(pad_p)| at XX (V/V)
* The script gives C = Im(Y) / (2 pi f) and R = 1 / Re(Y) (pd_bench.admittance).
.include header.spice
.include cells.spice
.include $ROOT/circuits/phase_det.sp
* the device under test: subcircuit pd_dut (phase_det, or the seed's copy of it), written by the
* script into dut.spice (pd_bench.write_dut)
.include dut.spice

* The pads' levels at the corner (V): pad_p and pad_n with the data at 1 (vp1, vn1) and at 0
* (vp0, vn0), from the driver's operating point (pd_pads_op.sp); defaults: tt's, code 15.
.param vp1=0.699931 vn1=0.538765 vp0=0.538765 vn0=0.699931
vdd vdd 0 {vdd}
vpp pad_p 0 dc {(vp1+vp0)/2} ac 1
vpn pad_n 0 dc {(vn1+vn0)/2}
Xdut pad_p pad_n strobe pe vdd 0 pd_dut
cpe pe 0 2f
* the strobe held low (the logic's output through 100 ohm): cmp resets, its inputs at their
* lightest load
vstb stbg 0 0
rstb stbg strobe 100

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
op
let x = v(pad_p)/(-i(vpp))
echo "pd_load_rdc_ohm = $&x"
ac lin 1 0.1g 0.1g
let y = -i(vpp)
let x = real(y)
echo "pd_load_g_s_0g1 = $&x"
let x = imag(y)
echo "pd_load_b_s_0g1 = $&x"
let x = mag(v(xdut.xpdet.sense_p) - v(xdut.xpdet.sense_n))
echo "pd_load_h_0g1 = $&x"
ac lin 1 6.25g 6.25g
let y = -i(vpp)
let x = real(y)
echo "pd_load_g_s_6g25 = $&x"
let x = imag(y)
echo "pd_load_b_s_6g25 = $&x"
let x = mag(v(xdut.xpdet.sense_p) - v(xdut.xpdet.sense_n))
echo "pd_load_h_6g25 = $&x"
ac lin 1 12.5g 12.5g
let y = -i(vpp)
let x = real(y)
echo "pd_load_g_s_12g5 = $&x"
let x = imag(y)
echo "pd_load_b_s_12g5 = $&x"
let x = mag(v(xdut.xpdet.sense_p) - v(xdut.xpdet.sense_n))
echo "pd_load_h_12g5 = $&x"
.endc
.end
