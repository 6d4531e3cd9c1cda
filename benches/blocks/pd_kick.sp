* pd_kick: cmp's kick-back onto the sense nodes at a strobe, and how long it lasts
*
* phase_det at its pad pins from bench sources through 25 ohm, each pad at the mean of its two
* levels, pad_p vdp / 2 above that and pad_n vdp / 2 below it (vdp: the script's, the pads'
* difference that reads one trim step at cmp); the strobe as the logic makes it: its output (a
* flop of the word clock) high for one word cycle (1.28 ns between its mid-level crossings, 30 ps
* edges) through 100 ohm, rising at ts. Saved: v(xdut.xpdet.sense_p), v(xdut.xpdet.sense_n), v(pe), v(strobe), i(vdd) into
* pd_kick.raw (the supply feeds cmp alone: pd_sense is passive).
* The script (pd_bench.kickback) takes the disturbance of the inputs' difference and common mode
* from their levels before the strobe: its peaks, and the time from the strobe's rise after which
* the difference stays within a tenth of a trim step's reading of its level (and the common mode
* within 1 mV of its own); and cmp's supply power between decisions, the mean over the run's last
* 5 ns (the latch set, the strobe low). Run numbers: tstop
* (25 ns), tmax (5 ps).
.include header.spice
.include cells.spice
.include $ROOT/circuits/phase_det.sp
* the device under test: subcircuit pd_dut (phase_det, or the seed's copy of it), written by the
* script into dut.spice (pd_bench.write_dut)
.include dut.spice

* The pads' levels at the corner (V): pad_p and pad_n with the data at 1 (vp1, vn1) and at 0
* (vp0, vn0), from the driver's operating point (pd_pads_op.sp); defaults: tt's, code 15.
.param vp1=0.699931 vn1=0.538765 vp0=0.538765 vn0=0.699931
.param vdp=2m ts=0.5n sedge=30p shigh=1.25n
vdd vdd 0 {vdd}
* the pads' source: the termination in parallel with the channel, 25 ohm a side (bench resistors)
rsp padg_p pad_p 25
rsn padg_n pad_n 25
Xdut pad_p pad_n strobe pe vdd 0 pd_dut
* the logic's input on pe: its pin and wire
cpe pe 0 2f
vpp padg_p 0 dc {(vp1+vp0)/2 + vdp/2}
vpn padg_n 0 dc {(vn1+vn0)/2 - vdp/2}
vstb stbg 0 pwl(0 0 {ts} 0 {ts+sedge} {vdd} {ts+sedge+shigh} {vdd} {ts+2*sedge+shigh} 0)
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
if $?pd_vdp
  alterparam vdp=$pd_vdp
end
if $?pd_ts
  alterparam ts=$pd_ts
end
set tstop = 25n
if $?pd_tstop
  set tstop = $pd_tstop
end
set tmax = 5p
if $?pd_tmax
  set tmax = $pd_tmax
end
reset
set filetype=binary
tran 1p $tstop 0 $tmax
write pd_kick.raw v(xdut.xpdet.sense_p) v(xdut.xpdet.sense_n) v(pe) v(strobe) i(vdd)
echo "pd_kick_done = 1"
.endc
.end
