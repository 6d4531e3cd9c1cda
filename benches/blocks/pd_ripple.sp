* pd_ripple: the ripple at cmp's inputs on the pattern 1100 (6.25 GHz, the worst: its fundamental
* is the pattern's lowest), and the reading of the pattern's mean
*
* phase_det at its pad pins from bench sources through 25 ohm; from t0 each pad carries 1100 (UI 0
* first, 40 ps a UI, period 160 ps) between its levels at the corner, 15 ps ramps (25 Gb/s edges),
* pad_n the complement, the strobe low. dh (0 by default) moves the pattern's falls (pad_p's; pad_n's
* rises) dh later: its high time is 2 UI + dh at the mid level. Each pad starts at the pattern's
* mean (v0 + (v1 - v0) (2 UI + dh) / 4 UI: equal ramps, so the mean is exact), where the network
* settles on it. Saved: v(xdut.xpdet.sense_p),
* v(xdut.xpdet.sense_n), v(pad_p), v(pad_n) into pd_ripple.raw. The script (pd_bench.ripple_pp)
* takes the peak-to-peak of the difference at cmp's inputs about its trend (the straight line
* through its period means) over the last four periods. The ripple is tens of microvolts on 0.3 V:
* the step is held to 1 ps (tmax); ngspice's default tolerances read it within 0.001 uV of a run
* at reltol 1e-6, abstol 1e-15, vntol 1e-9 (tt, 12.92 uV both; 4.5 against 103 CPU-s; runs of
* 2026-12-21, transistors). With dh = +-2 ps (pd_bench.pattern_reading) the script takes the mean
* of the difference at cmp's inputs over the last four periods of each run: their difference over
* 4 ps is the network's reading of the pattern's high time (V/ps), which the corrector's model
* takes as sense_gain x 2 amp / 160 ps. Run numbers: tstop (3.2 ns), tmax (1 ps).
.include header.spice
.include cells.spice
.include $ROOT/circuits/phase_det.sp
* the device under test: subcircuit pd_dut (phase_det, or the seed's copy of it), written by the
* script into dut.spice (pd_bench.write_dut)
.include dut.spice

* The pads' levels at the corner (V): pad_p and pad_n with the data at 1 (vp1, vn1) and at 0
* (vp0, vn0), from the driver's operating point (pd_pads_op.sp); defaults: tt's, code 15.
.param vp1=0.699931 vn1=0.538765 vp0=0.538765 vn0=0.699931
.param t0=20p edge=15p ui=40p
.param dh=0
* pad_p: from its mean up to vp1 at t0 (UI 0), down at t0 + 2 UI + dh; from t0 + 4 UI the period
* repeats (the PWL's repeat from r = t0 + 4 UI, where it is low as at its last point)
vdd vdd 0 {vdd}
* the pads' source: the termination in parallel with the channel, 25 ohm a side (bench resistors)
rsp padg_p pad_p 25
rsn padg_n pad_n 25
Xdut pad_p pad_n strobe pe vdd 0 pd_dut
* the logic's input on pe: its pin and wire
cpe pe 0 2f
vpp padg_p 0 pwl(0 {vp0+(vp1-vp0)*(2*ui+dh)/(4*ui)} {t0} {vp0+(vp1-vp0)*(2*ui+dh)/(4*ui)}
+ {t0+edge} {vp1} {t0+2*ui+dh} {vp1} {t0+2*ui+dh+edge} {vp0} {t0+4*ui} {vp0} {t0+4*ui+edge} {vp1}
+ {t0+6*ui+dh} {vp1} {t0+6*ui+dh+edge} {vp0} {t0+8*ui} {vp0}) r={t0+4*ui}
vpn padg_n 0 pwl(0 {vn0+(vn1-vn0)*(2*ui+dh)/(4*ui)} {t0} {vn0+(vn1-vn0)*(2*ui+dh)/(4*ui)}
+ {t0+edge} {vn1} {t0+2*ui+dh} {vn1} {t0+2*ui+dh+edge} {vn0} {t0+4*ui} {vn0} {t0+4*ui+edge} {vn1}
+ {t0+6*ui+dh} {vn1} {t0+6*ui+dh+edge} {vn0} {t0+8*ui} {vn0}) r={t0+4*ui}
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
if $?pd_dh
  alterparam dh=$pd_dh
end
if $?pd_t0
  alterparam t0=$pd_t0
end
if $?pd_edge
  alterparam edge=$pd_edge
end
set tstop = 3.2n
if $?pd_tstop
  set tstop = $pd_tstop
end
set tmax = 1p
if $?pd_tmax
  set tmax = $pd_tmax
end
reset
set filetype=binary
tran 0.5p $tstop 0 $tmax
write pd_ripple.raw v(xdut.xpdet.sense_p) v(xdut.xpdet.sense_n) v(pad_p) v(pad_n)
echo "pd_ripple_done = 1"
.endc
.end
