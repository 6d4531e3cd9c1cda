* pd_step: the sense network's settling after a step of the pads, for its time constant
*
* phase_det at its pad pins from bench sources through 25 ohm, the pads stepped from the data at 0
* to the data at 1 (their levels at the corner) at t0 with a 15 ps ramp (a 25 Gb/s edge), the
* strobe low. Saved: v(xdut.xpdet.sense_p), v(xdut.xpdet.sense_n) (cmp's inputs), v(pad_p),
* v(pad_n) into pd_step.raw. The script (pd_bench.settle_tau) takes the time t_x after which the
* difference at cmp's inputs stays within x = 0.1 % of the step of its final level (pd_dc's level
* of the data at 1), and
*     tau = t_x / ln(1 / x)
* (the single pole with the same time to 0.1 %). The band is 0.1 % of the step, about 0.17 mV:
* ngspice's default tolerances read tau within 0.002 ns of a run at reltol 1e-6, abstol 1e-15,
* vntol 1e-9 (tt, 4.427 ns both; 3.9 against 106 CPU-s; runs of 2026-12-21, transistors). Run
* numbers: tstop (60 ns), tmax (20 ps).
.include header.spice
.include cells.spice
.include $ROOT/circuits/phase_det.sp
* the device under test: subcircuit pd_dut (phase_det, or the seed's copy of it), written by the
* script into dut.spice (pd_bench.write_dut)
.include dut.spice

* The pads' levels at the corner (V): pad_p and pad_n with the data at 1 (vp1, vn1) and at 0
* (vp0, vn0), from the driver's operating point (pd_pads_op.sp); defaults: tt's, code 15.
.param vp1=0.699931 vn1=0.538765 vp0=0.538765 vn0=0.699931
.param t0=0.2n edge=15p
vdd vdd 0 {vdd}
* the pads' source: the termination in parallel with the channel, 25 ohm a side (bench resistors)
rsp padg_p pad_p 25
rsn padg_n pad_n 25
Xdut pad_p pad_n strobe pe vdd 0 pd_dut
* the logic's input on pe: its pin and wire
cpe pe 0 2f
vpp padg_p 0 pwl(0 {vp0} {t0} {vp0} {t0+edge} {vp1})
vpn padg_n 0 pwl(0 {vn0} {t0} {vn0} {t0+edge} {vn1})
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
if $?pd_t0
  alterparam t0=$pd_t0
end
if $?pd_edge
  alterparam edge=$pd_edge
end
set tstop = 60n
if $?pd_tstop
  set tstop = $pd_tstop
end
set tmax = 20p
if $?pd_tmax
  set tmax = $pd_tmax
end
reset
set filetype=binary
tran 1p $tstop 0 $tmax
write pd_step.raw v(xdut.xpdet.sense_p) v(xdut.xpdet.sense_n) v(pad_p) v(pad_n)
echo "pd_step_done = 1"
.endc
.end
