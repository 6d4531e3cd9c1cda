* drv_zout: output impedance of each pad at the operating point, incremental, both data states,
* every boost code asked for
*
* The block under test (tx_drv with the bias block beside it, or, in the test of the measurement,
* a plain resistor network) sits between static inputs and the far end of 50 ohm a side to its
* own supply at vdd. At each boost code and data state (a 1: in_p at vdd, in_n at vdd - 0.3 V; a 0:
* the other way), a small current +delta and then -delta is drawn out of one pad at a time (ipp,
* ipn) and the operating point solved. Printed for each point, for drv_bench.py to compute with:
*   zr_<code>_<state>_<pad>_<plus|minus>_v      the pad's voltage (V)
*   zr_<code>_<state>_<pad>_<plus|minus>_isrc   the bench source's current, read back from it (A)
*   zr_<code>_<state>_<pad>_<plus|minus>_ifar   the current from the pad into the far end (A), by a
*                                               0 V ammeter
* drv_bench.py (bandboost.measure.incremental_impedance):
*   i_block = isrc + ifar (the current the block delivers out of the pad)
*   Zout = -(v_plus - v_minus) / (i_block_plus - i_block_minus)   (ohm)
* so no value of the far end or of the step is typed in; judged against the specification's
* output-impedance row (47 .. 53 ohm) on both pads in both states at the judged codes.
* Run parameters (.param): drv_bench.py writes each run's values as a .param line after the one below
* (a later value stands; the values below are a standalone run's); alterparam can set any of them:
*   tcode   the termination code, 0..31 (c0..c4 from its bits)
*   zcodes  the boost codes run, as a mask: code c runs when bit c is 1 (255: every code)
*   zdelta  the small current step drawn out of a pad (A)
* (a code line takes bit k as floor((c + 0.5)/2^k) - 2 floor((c + 0.5)/2^(k+1)): the 0.5 keeps a code
* that reads a hair off its integer on its bits, as a .csparam of 255 reads 2.8e-14 low)
.param tcode=16 zcodes=255 zdelta=0.2m
.include header.spice
.include cells.spice
.include $ROOT/circuits/tx_drv.sp
.csparam zcodes={zcodes}
.csparam zdelta={zdelta}

vdd_t vdd_t 0 {vdd}
vfar vfar 0 {vdd}

vsp in_p 0 {vdd}
vsn in_n 0 {vdd-0.3}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vc0 c0 0 {vdd*(floor((tcode+0.5)) - 2*floor((tcode+0.5)/2))}
vc1 c1 0 {vdd*(floor((tcode+0.5)/2) - 2*floor((tcode+0.5)/4))}
vc2 c2 0 {vdd*(floor((tcode+0.5)/4) - 2*floor((tcode+0.5)/8))}
vc3 c3 0 {vdd*(floor((tcode+0.5)/8) - 2*floor((tcode+0.5)/16))}
vc4 c4 0 {vdd*floor((tcode+0.5)/16)}
* the half-rate mode's pin, low: 25 Gb/s (fed as the codes)
vhalf half 0 0

* ---- the block under test: nets in_p in_n b0 b1 b2 c0..c4 pad_p pad_n, supply vdd_t ----
* (the driver with the bias block beside it; drv_bench.zout_deck puts another block in place of the
* lines from here to the end mark, for the test of the measurement and the coil variants)
viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vdd_t 0 bias
X1 in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd_t 0 tx_drv
* ---- end of the block under test ----

* ---- the pads' next stage, as in the lane: the UI detector's sense network (pd_sense, 3 fF for cmp) ----
* (failure note 151); its current out of the pads is neither isrc nor ifar, so Zout is that of the block and the
* detector together, the pad as the line sees it (drv_bench.zout_deck leaves it out for the test of
* the measurement)
.include $ROOT/circuits/pd_sense.sp
Xpdet pad_p pad_n pd_pe_sp pd_pe_sn vdd 0 pd_sense
Cpdet_sp pd_pe_sp 0 {3f*cap_scale}
Cpdet_sn pd_pe_sn 0 {3f*cap_scale}
* ---- end of the pads' next stage ----

* far end, each side through a 0 V ammeter
vamp pad_p fp 0
Rfp fp vfar 50
vamn pad_n fn 0
Rfn fn vfar 50
* the bench's small-step sources: current out of each pad
ipp pad_p 0 dc 0
ipn pad_n 0 dc 0

* reltol 1e-5: the step moves the pad by about 5 mV, resolved to 1e-6 V (at 1e-6 one of 224 points
* failed to converge at tt)
.options noopiter reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
let vv = @vdd_t[dc]
let dl = zdelta
* the codes of the mask zcodes alone: zc the mask as an integer (a .csparam of 255 reads 2.8e-14
* low), w = 2^code, bit code = floor(zc/w) - 2 floor(zc/2w), exact for integers and powers of 2
let zc = floor(zcodes + 0.5)
let w = 1
foreach code 0 1 2 3 4 5 6 7
  let cv = $code
  let on = floor(zc/w) - 2*floor(zc/(2*w))
  let w = 2*w
  if on > 0.5
    let lv = vv*(cv - 2*floor(cv/2))
    alter vb0 dc = $&lv
    let lv = vv*(floor(cv/2) - 2*floor(cv/4))
    alter vb1 dc = $&lv
    let lv = vv*floor(cv/4)
    alter vb2 dc = $&lv
    foreach st 1 0
      if $st > 0
        set state = one
        alter vsp dc = $&vv
        let lv = vv - 0.3
        alter vsn dc = $&lv
      else
        set state = zero
        let lv = vv - 0.3
        alter vsp dc = $&lv
        alter vsn dc = $&vv
      end
      let x = @vsp[dc]
      echo "zr_{$code}_{$state}_in_p_v = $&x"
      let x = @vsn[dc]
      echo "zr_{$code}_{$state}_in_n_v = $&x"
      * pad_p, +delta then -delta
      alter ipn dc = 0
      alter ipp dc = $&dl
      op
      let x = v(pad_p)
      echo "zr_{$code}_{$state}_p_plus_v = $&x"
      let x = @ipp[dc]
      echo "zr_{$code}_{$state}_p_plus_isrc = $&x"
      let x = i(vamp)
      echo "zr_{$code}_{$state}_p_plus_ifar = $&x"
      let lv = -dl
      alter ipp dc = $&lv
      op
      let x = v(pad_p)
      echo "zr_{$code}_{$state}_p_minus_v = $&x"
      let x = @ipp[dc]
      echo "zr_{$code}_{$state}_p_minus_isrc = $&x"
      let x = i(vamp)
      echo "zr_{$code}_{$state}_p_minus_ifar = $&x"
      * pad_n, +delta then -delta
      alter ipp dc = 0
      alter ipn dc = $&dl
      op
      let x = v(pad_n)
      echo "zr_{$code}_{$state}_n_plus_v = $&x"
      let x = @ipn[dc]
      echo "zr_{$code}_{$state}_n_plus_isrc = $&x"
      let x = i(vamn)
      echo "zr_{$code}_{$state}_n_plus_ifar = $&x"
      let lv = -dl
      alter ipn dc = $&lv
      op
      let x = v(pad_n)
      echo "zr_{$code}_{$state}_n_minus_v = $&x"
      let x = @ipn[dc]
      echo "zr_{$code}_{$state}_n_minus_isrc = $&x"
      let x = i(vamn)
      echo "zr_{$code}_{$state}_n_minus_ifar = $&x"
      alter ipn dc = 0
    end
  end
end
echo "drv_zout_done = 1"
.endc
.end
