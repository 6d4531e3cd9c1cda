* rcal_rep_dc: the termination replica against the bench reference resistor, DC, codes 0..31
*
* At each code, from one operating point:
*   vrep_v_code_N   = v(vrep) (V), the replica's mid node (the Kelvin tap on the pin)
*   vhalf_v_code_N  = v(vhalf) (V), the half-supply reference on the gated rail
*   rrep_ohm_code_N = (v(vtop) - v(rref)) / i(Rref) (ohm), the replica's resistance
*   vtop_v_code_N   = v(vtop) (V), the gated rail
* and once: rcal_rep_on_uw_code_16 = vdd * i(vdd) (uW) at code 16 with en = 1, and
* rcal_rep_off_uw = vdd * i(vdd) with en = 0 at code 16 (the gated leakage), rcal_rep_off_vrep_v.
* The bench reference resistor is a plain resistor from the pin to vss (off chip, not res_scale'd);
* * its value is the deck's parameter rref_ohm. Codes and en come from bench sources at 0 / vdd
* through 100 ohm (the logic's outputs, static here). vrep and vhalf are unloaded: the comparator's
* gates draw no DC current (its kick-back is in the composite's transient, rcal_tran.sp).
.include header.spice
.include cells.spice

.param rref_ohm=50

vdd vdd 0 {vdd}
vss vss 0 0

xrep rref c0 c1 c2 c3 c4 en vrep vhalf vdd vss rcal_rep
* bench reference resistor, pin to vss
rbench rref 0 {rref_ohm}
vimeas rmeas 0 0

* the code and the enable, from the logic through 100 ohm
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
ven ens 0 dc {vdd}
rc0 c0s c0 100
rc1 c1s c1 100
rc2 c2s c2 100
rc3 c3s c3 100
rc4 c4s c4 100
ren ens en 100

* ASAP7 on ngspice: the gate drivers' inverters need gmin stepping (as term_zout does).
.options noopiter

.control
let vhi = @vdd[dc]
let rr = @rbench[resistance]
set vlist = ( )
set hlist = ( )
set rlist = ( )
set tlist = ( )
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
  let vr = v(vrep)
  let vh = v(vhalf)
  let vt = v(xrep.vtop)
  let rrep = (v(xrep.vtop) - v(rref))/(v(rref)/rr)
  set vlist = ( $vlist "$&vr" )
  set hlist = ( $hlist "$&vh" )
  set rlist = ( $rlist "$&rrep" )
  set tlist = ( $tlist "$&vt" )
  let code = code + 1
end
* code 16 with en = 1, then en = 0: the power on and gated
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = vhi
op
let pon = -vhi*i(vdd)*1e6
set pons = "$&pon"
alter ven dc = 0
op
let poff = -vhi*i(vdd)*1e6
let vroff = v(vrep)
let code = 0
foreach z $vlist
  echo "vrep_v_code_$&code = $z"
  let code = code + 1
end
let code = 0
foreach z $hlist
  echo "vhalf_v_code_$&code = $z"
  let code = code + 1
end
let code = 0
foreach z $rlist
  echo "rrep_ohm_code_$&code = $z"
  let code = code + 1
end
let code = 0
foreach z $tlist
  echo "vtop_v_code_$&code = $z"
  let code = code + 1
end
echo "rcal_rep_on_uw_code_16 = $pons"
echo "rcal_rep_off_uw = $&poff"
echo "rcal_rep_off_vrep_v = $&vroff"
.endc
.end
