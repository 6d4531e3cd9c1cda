* term_cap: the capacitance the termination bank adds at the pad, codes 0, 16 and 31
* (term_bench.py puts the corner's 50 ohm code in place of 16)
*
* An AC source on the pad (DC 0.6 V, the pad's typical level) gives the bank's admittance
* Y = i/v; its capacitance is C = Im(Y)/(2 pi f), in F, printed in fF at 1, 6.25 and 12.5 GHz:
* term_cpad_ff_fXX_code_N (XX = 1g, 6g25, 12g5), with the parallel resistance Re(1/Y) beside it
* (term_rpar_ohm_fXX_code_N). It is the pad wire, the off segments' switch drains seen through their
* resistors, and what the on segments leave of theirs. term alone; pad_esd has its own bench.
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0
xterm pad c0 c1 c2 c3 c4 vdd vss term
vpad pad 0 dc 0.6 ac 1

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
* i(vpad) is the current into the source's + node, i.e. out of the pad: Y = -i(vpad)/v(pad)
  ac lin 1 1e9 1e9
  let y = -i(vpad)/v(pad)
  let cff = real(imag(y)/(2*pi*frequency)*1e15)
  let rpar = real(1/real(y))
  set names = ( $names term_cpad_ff_f1g_code_$code term_rpar_ohm_f1g_code_$code )
  set vals = ( $vals "$&cff" "$&rpar" )
  ac lin 1 6.25e9 6.25e9
  let y = -i(vpad)/v(pad)
  let cff = real(imag(y)/(2*pi*frequency)*1e15)
  let rpar = real(1/real(y))
  set names = ( $names term_cpad_ff_f6g25_code_$code term_rpar_ohm_f6g25_code_$code )
  set vals = ( $vals "$&cff" "$&rpar" )
  ac lin 1 12.5e9 12.5e9
  let y = -i(vpad)/v(pad)
  let cff = real(imag(y)/(2*pi*frequency)*1e15)
  let rpar = real(1/real(y))
  set names = ( $names term_cpad_ff_f12g5_code_$code term_rpar_ohm_f12g5_code_$code )
  set vals = ( $vals "$&cff" "$&rpar" )
end
let k = 1
foreach nm $names
  set kk = "$&k"
  echo "$nm = $vals[$kk]"
  let k = k + 1
end
.endc
.end
