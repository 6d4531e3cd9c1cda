* drv_op: operating points of the driver: tail currents, supply currents, pad levels, output
* impedance with the driver at the pad, and electrical idle
*
* The blocks of tx_drv one by one (each on its own supply source), the bias block, static data
* (in_p at vdd, in_n at vdd - 0.3 V: a 1), the far end of 50 ohm a side to its own supply. For each
* boost code 0 .. 7 and for idle, one operating point each; for the output impedance more, with
* 1 mA and 3 mA drawn out of pad_p (the high pad) and then out of pad_n (the low pad), as
* term_zout draws them (zout), and 0 and 0.2 mA (zinc, the incremental value at the operating point):
*   zout_tx = 1 / (1/zout_meas - 1/50), zout_meas = -(v2 - v1) / (i2 - i1) (ohm), the far end's
*   50 ohm taken out, so zout_tx is term, pad_esd and the driver's drains together. Judged against
*   the specification's output-impedance row (47 .. 53 ohm) at the codes calibration finds.
* Device currents are the models' own (@n...[ids]); supply currents are the sources'.
* Figures are echoed as drv_op_NAME_CODE = value; drv_bench.py passes them on.
* Tokens @...@ are set by drv_bench.py (the termination code).
.include header.spice
.include cells.spice

vdd_pre vdd_pre 0 {vdd}
vdd_t vdd_t 0 {vdd}
vfar vfar 0 {vdd}
vbias vddb 0 {vdd}
viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vddb 0 bias

vsp in_p 0 {vdd}
vsn in_n 0 {vdd-0.3}

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vc0 c0 0 @C0@
vc1 c1 0 @C1@
vc2 c2 0 @C2@
vc3 c3 0 @C3@
vc4 c4 0 @C4@

Xpre in_p in_n vbn_cml pre_p pre_n vdd_pre 0 predrv
Xdc pre_p pre_n vbn_dc pad_p pad_n vdd_t 0 dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp pad_p pad_n vdd_t 0 booster
Xterm_p pad_p c0 c1 c2 c3 c4 vdd_t 0 term
Xterm_n pad_n c0 c1 c2 c3 c4 vdd_t 0 term
Xesd_p pad_p vdd_t 0 pad_esd
Xesd_n pad_n vdd_t 0 pad_esd

Rfp pad_p vfar 50
Rfn pad_n vfar 50
ipp pad_p 0 dc 0
ipn pad_n 0 dc 0

* See term_zout: gmin stepping from the start converges where plain Newton does not.
.options noopiter

.control
let vv = @vdd_t[dc]
set vvs = $&vv
foreach code 0 1 2 3 4 5 6 7
  let cv = $code
  let lv = vv*(cv - 2*floor(cv/2))
  alter vb0 dc = $&lv
  let lv = vv*(floor(cv/2) - 2*floor(cv/4))
  alter vb1 dc = $&lv
  let lv = vv*floor(cv/4)
  alter vb2 dc = $&lv
  alter ipp dc = 0
  alter ipn dc = 0
  op
  let x = v(pad_p)
  echo "drv_op_pad_p_v_$code = $&x"
  let x = v(pad_n)
  echo "drv_op_pad_n_v_$code = $&x"
  let x = -i(vdd_pre)*1e3
  echo "drv_op_i_pre_ma_$code = $&x"
  let x = (-i(vdd_t) - i(vfar))*1e3
  echo "drv_op_i_pads_ma_$code = $&x"
  let x = -i(vbias)*1e3
  echo "drv_op_i_bias_ma_$code = $&x"
  let x = @n.xdc.nt[ids]*1e3
  echo "drv_op_i_dc_tail_ma_$code = $&x"
  let x = @n.xdc.n2[ids]*1e3
  echo "drv_op_i_dc_off_ma_$code = $&x"
  let x = (@n.xbst.nw0[ids] + @n.xbst.nw1[ids] + @n.xbst.nw2[ids])*1e3
  echo "drv_op_i_bst_ma_$code = $&x"
  let x = (@n.xbst.np0[ids] + @n.xbst.np1[ids] + @n.xbst.np2[ids])*1e3
  echo "drv_op_i_bst_padn_ma_$code = $&x"
  let x = (@n.xbst.nn0[ids] + @n.xbst.nn1[ids] + @n.xbst.nn2[ids])*1e3
  echo "drv_op_i_bst_padp_ma_$code = $&x"
  let x = @n.xpre.n0t[ids]*1e3
  echo "drv_op_i_pre_stage1_ma_$code = $&x"
  let x = @n.xpre.n1t[ids]*1e3
  echo "drv_op_i_pre_stage2_ma_$code = $&x"
  let x = @n.xpre.n2t[ids]*1e3
  echo "drv_op_i_pre_stage3_ma_$code = $&x"
  let x = v(pre_p)
  echo "drv_op_pre_hi_v_$code = $&x"
  let x = v(pre_n)
  echo "drv_op_pre_lo_v_$code = $&x"
  let x = v(xdc.tail)
  echo "drv_op_dc_tail_v_$code = $&x"
  let x = v(vbn_cml)
  echo "drv_op_vbn_cml_v_$code = $&x"
  let x = v(vbn_dc)
  echo "drv_op_vbn_dc_v_$code = $&x"
  let x = v(vhp)
  echo "drv_op_vhp_v_$code = $&x"
  let x = @n.xbias.ndc[ids]*1e6
  echo "drv_op_i_vbn_cml_diode_ua_$code = $&x"
  let x = @n.xbias.nhpr[ids]*1e6
  echo "drv_op_i_vhp_replica_ua_$code = $&x"
  * output impedance: 1 mA and 3 mA out of each pad in turn
  alter ipp dc = 1m
  op
  let x = v(pad_p)
  set vp1 = $&x
  alter ipp dc = 3m
  op
  let x = v(pad_p)
  set vp2 = $&x
  alter ipp dc = 0
  alter ipn dc = 1m
  op
  let x = v(pad_n)
  set vn1 = $&x
  alter ipn dc = 3m
  op
  let x = v(pad_n)
  set vn2 = $&x
  alter ipn dc = 0
  * incremental: 0 and 0.2 mA out of each pad
  op
  let x = v(pad_p)
  set vp0 = $&x
  let x = v(pad_n)
  set vn0 = $&x
  alter ipp dc = 0.2m
  op
  let x = v(pad_p)
  set vpi = $&x
  alter ipp dc = 0
  alter ipn dc = 0.2m
  op
  let x = v(pad_n)
  set vni = $&x
  alter ipn dc = 0
  let zm = ($vp0 - $vpi)/0.2e-3
  let x = 1/(1/zm - 1/50)
  echo "drv_op_zinc_p_ohm_$code = $&x"
  let zm = ($vn0 - $vni)/0.2e-3
  let x = 1/(1/zm - 1/50)
  echo "drv_op_zinc_n_ohm_$code = $&x"
  let zm = ($vp1 - $vp2)/2e-3
  let x = 1/(1/zm - 1/50)
  echo "drv_op_zout_p_ohm_$code = $&x"
  let zm = ($vn1 - $vn2)/2e-3
  let x = 1/(1/zm - 1/50)
  echo "drv_op_zout_n_ohm_$code = $&x"
end
* electrical idle, code 7
alter vidle dc = $vvs
op
let x = v(pad_p)
echo "drv_op_idle_pad_p_v = $&x"
let x = v(pad_n)
echo "drv_op_idle_pad_n_v = $&x"
let x = (-i(vdd_t) - i(vfar))*1e3
echo "drv_op_idle_i_pads_ma = $&x"
let x = -i(vdd_pre)*1e3
echo "drv_op_idle_i_pre_ma = $&x"
let x = -i(vbias)*1e3
echo "drv_op_idle_i_bias_ma = $&x"
let x = v(vbn_dc)
echo "drv_op_idle_vbn_dc_v = $&x"
let x = v(vhp)
echo "drv_op_idle_vhp_v = $&x"
.endc
.end
