* term_zout: single-ended output impedance of one side at DC, term and pad_esd alone, codes 0..31
*
* Term-only figures, not the specification's output-impedance row: an ideal bench current sink
* stands where the driver's transistors are, so nothing judged comes from this deck. The row is
* judged on the composite driver bench (drv_op: term, pad_esd and the driver's transistors on each
* pad). This deck serves the termination's design table and the code the other benches start from
* (term_bench.py zout and code_nearest).
*
* Zout = -(v2 - v1) / (i2 - i1), ohm, from two operating points with the bench drawing
* i1 = 1 mA and i2 = 3 mA out of the pad (pad near 0.65 V and 0.55 V: the range the pad covers
* when the DC driver's 6 mA flows into this termination and the far end's in parallel).
* The driver's output conductance (its drains on the pad) is not in this deck: term and pad_esd
* alone, the driver's share neglected. Its drain capacitance does not bear on a DC figure.
* Codes come from bench sources at 0 / vdd through 100 ohm (the logic's output, static here).
* Prints term_only_zout_ohm_code_N for N = 0..31. Nearest 50 ohm (term_bench.py zout, transistors,
* schematic): tt code 16 50.01 ohm, ss code 25 50.28 ohm, ff code 8 49.79 ohm.
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0

* Two copies of the side, one for each operating point, on the same code lines.
xterm1 pad1 c0 c1 c2 c3 c4 vdd vss term
xesd1 pad1 vdd vss pad_esd
xterm2 pad2 c0 c1 c2 c3 c4 vdd vss term
xesd2 pad2 vdd vss pad_esd

* bench currents drawn out of the pads
ipad1 pad1 0 dc 1m
ipad2 pad2 0 dc 3m

* the code, from the logic through 100 ohm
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
let isink1 = @ipad1[dc]
let isink2 = @ipad2[dc]
let vhi = @vdd[dc]
* Figures are gathered and printed after the last analysis: ngspice writes its notes (gmin
* stepping) to stderr, and one can land inside a line of stdout.
set zlist = ( )
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alter vc0 dc = b0*vhi
  alter vc1 dc = b1*vhi
  alter vc2 dc = b2*vhi
  alter vc3 dc = b3*vhi
  alter vc4 dc = b4*vhi
  op
  let zout = -(v(pad2) - v(pad1))/(isink2 - isink1)
  set zlist = ( $zlist "$&zout" )
  let code = code + 1
end
let code = 0
foreach z $zlist
  echo "term_only_zout_ohm_code_$&code = $z"
  let code = code + 1
end
.endc
.end
