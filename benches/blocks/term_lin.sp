* term_lin: linearity of the termination over the pad voltage, codes 0, 16 and 31
* (term_bench.py puts the corner's 50 ohm code in place of 16)
*
* The pad is swept by a bench source from 0.35 V to vdd - 5 mV in 5 mV steps (at vdd the current
* is zero); the bank's current is i(v) = (vdd - v)/R. Incremental resistance r_inc(v) = 1/|di/dv|
* in ohm, chord resistance r_chord(v) = (vdd - v)/i(v). Figure: the largest departure of r_inc
* over the sweep from its value at 0.6 V, in per cent:
* term_rinc_dev_pct_code_N = 100 * max|r_inc(v)/r_inc(0.6 V) - 1|;
* and r_inc at 0.6 V (term_rinc_ohm_code_N). The design aim is a few per cent at most.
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
  dc vpad 0.35 $&vend 0.005
* i(vpad) is the current into the bench source's + node: the bank's current out of the pad
  let ibank = i(vpad)
  let rinc = -1/deriv(ibank)
* the sweep starts at 0.35 V in 5 mV steps: index 0 is 0.35 V, index 50 is 0.6 V
  let r06 = rinc[50]
  let dev = 100*abs(rinc/r06 - 1)
  let devmax = vecmax(dev)
  let rch = (vhi - v(pad))/ibank
  let rch035 = rch[0]
  let rch06 = rch[50]
  set names = ( $names term_rinc_ohm_code_$code term_rinc_dev_pct_code_$code )
  set vals = ( $vals "$&r06" "$&devmax" )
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
