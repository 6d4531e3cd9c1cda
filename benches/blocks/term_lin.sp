* term_lin: linearity of the termination over the pad voltage, codes 0, 16 and 31
* (term_bench.py puts the corner's 50 ohm code in place of 16)
*
* The pad is swept by a bench source from 0.10 V (below the pads' lowest voltage during boosted edges
* at code 7: drv_bench.py's pad_low_v, 0.121 V at tt, 0.154 V at ss, 0.120 V at ff) to vdd - 5 mV in
* 5 mV steps (at vdd the current is zero);
* the bank's current is i(v) = (vdd - v)/R. Incremental resistance r_inc(v) = 1/|di/dv| in ohm,
* chord resistance r_chord(v) = (vdd - v)/i(v). Figures: the largest departure of r_inc from its
* value at 0.6 V, in per cent, over the range the bank was designed for and over the pad's whole
* range:
*   term_rinc_dev_pct_code_N      = 100 * max|r_inc(v)/r_inc(0.6 V) - 1| over 0.35 V .. vdd
*   term_rinc_dev_pct_full_code_N = the same over 0.10 V .. vdd
* r_inc at 0.6 V (term_rinc_ohm_code_N), at 0.15 V and at 0.10 V (term_rinc_ohm_0v15_code_N,
* term_rinc_ohm_0v1_code_N); r_chord at 0.10, 0.15, 0.35 and 0.6 V. The design aim is a few per
* cent at most.
* term alone (pad_esd's leakage is 0.1 % of the bank's current at most, slow corner; pad_esd_dc bench).
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0
xterm pad c0 c1 c2 c3 c4 vdd vss term
vpad pad 0 dc 0.6

vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
rc0 c0s c0 100
rc1 c1s c1 100
rc2 c2s c2 100
rc3 c3s c3 100
rc4 c4s c4 100

* ASAP7 on ngspice: plain Newton from zero does not converge on a CMOS inverter whose output sits
* at vss (the term's gate drivers); gmin stepping does. noopiter goes to it directly, without the
* failed first attempt and its singular-matrix warnings.
.options noopiter

.control
let vhi = @vdd[dc]
let vend = vhi - 0.005
* Figures are gathered and printed after the last analysis: ngspice writes its notes (gmin
* stepping) to stderr, and one can land inside a line of stdout.
set names = ( )
set vals = ( )
foreach code 0 16 31
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16)
  alter vc0 dc = b0*vhi
  alter vc1 dc = b1*vhi
  alter vc2 dc = b2*vhi
  alter vc3 dc = b3*vhi
  alter vc4 dc = b4*vhi
  dc vpad 0.10 $&vend 0.005
* i(vpad) is the current into the bench source's + node: the bank's current out of the pad
  let ibank = i(vpad)
  let rinc = -1/deriv(ibank)
* the sweep starts at 0.10 V in 5 mV steps: index 0 is 0.10 V, 10 is 0.15 V, 50 is 0.35 V, 100 is 0.6 V
  let n = length(rinc)
  let r06 = rinc[100]
  let r01 = rinc[0]
  let r015 = rinc[10]
  let dev = 100*abs(rinc/r06 - 1)
  let devuse = dev[50,n-1]
  let devmax = vecmax(devuse)
  let devfull = vecmax(dev)
  let rch = (vhi - v(pad))/ibank
  let rch01 = rch[0]
  let rch015 = rch[10]
  let rch035 = rch[50]
  let rch06 = rch[100]
  let vchk = v(pad)[50]
  if abs(vchk - 0.35) > 1e-9
    echo "term_lin: the sweep's index 50 is at $&vchk V, not 0.35 V: error"
  end
  set names = ( $names term_rinc_ohm_code_$code term_rinc_dev_pct_code_$code )
  set vals = ( $vals "$&r06" "$&devmax" )
  set names = ( $names term_rinc_ohm_0v1_code_$code term_rinc_ohm_0v15_code_$code term_rinc_dev_pct_full_code_$code )
  set vals = ( $vals "$&r01" "$&r015" "$&devfull" )
  set names = ( $names term_rchord_ohm_0v1_code_$code term_rchord_ohm_0v15_code_$code )
  set vals = ( $vals "$&rch01" "$&rch015" )
  set names = ( $names term_rchord_ohm_0v35_code_$code term_rchord_ohm_0v6_code_$code )
  set vals = ( $vals "$&rch035" "$&rch06" )
end
let k = 1
foreach nm $names
  set kk = "$&k"
  echo "$nm = $vals[$kk]"
  let k = k + 1
end
.endc
.end
