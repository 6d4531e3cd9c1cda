* drv_op: operating points of the driver: tail currents, supply currents, pad levels and
* electrical idle (the output impedance has its own deck, drv_zout)
*
* The blocks of tx_drv one by one (each on its own supply source; wired as tx_drv: the drains on the
* T-coils' centre taps, the terminations on their far ends, pad_esd on the pads; tx_drv's span wire
* loads on the same nets), the bias block, static data
* (in_p at vdd, in_n at vdd - 0.3 V: a 1), the far end of 50 ohm a side to its own supply, and the
* pads' next stage as in the lane, the UI detector's sense network (pd_sense, 3 fF for cmp). For each
* boost code 0 .. 7 and for idle, one operating point each.
* Device currents are the models' own (@n...[ids]); supply currents are the sources'.
* Figures are echoed as drv_op_NAME_CODE = value; drv_bench.py passes them on.
* Figures with the T-coils (the blocks stage at ss on c829d47, termination 25, judged code 6; transistors):
* DC swing 312.39 mVppd at 100 uA into iref, 297.57 mVppd at 95 uA; the booster's rest current at code
* 7 1.46 mA, 23.2 % of the DC tail.
* Run parameters (.param): drv_bench.py writes each run's values as a .param line after the one below
* (a later value stands; the values below are a standalone run's); alterparam can set any of them:
*   tcode  the termination code, 0..31 (c0..c4 from its bits)
*   jcode  the judged boost code, 0..7, for the DC swing at 100 and 95 uA into iref
* (a code line takes bit k as floor((c + 0.5)/2^k) - 2 floor((c + 0.5)/2^(k+1)): the 0.5 keeps a code
* that reads a hair off its integer on its bits, as a .csparam of 255 reads 2.8e-14 low)
.param tcode=16 jcode=4
.include header.spice
.include cells.spice
.include $ROOT/circuits/pd_sense.sp
* jcode's bits as levels, for the control section's alter
.csparam jb0={vdd*(floor((jcode+0.5)) - 2*floor((jcode+0.5)/2))}
.csparam jb1={vdd*(floor((jcode+0.5)/2) - 2*floor((jcode+0.5)/4))}
.csparam jb2={vdd*floor((jcode+0.5)/4)}

vdd_pre vdd_pre 0 {vdd}
vdd_t vdd_t 0 {vdd}
* the booster's inverters and decoder on their own supply source
vdd_bst vdd_bst 0 {vdd}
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
vc0 c0 0 {vdd*(floor((tcode+0.5)) - 2*floor((tcode+0.5)/2))}
vc1 c1 0 {vdd*(floor((tcode+0.5)/2) - 2*floor((tcode+0.5)/4))}
vc2 c2 0 {vdd*(floor((tcode+0.5)/4) - 2*floor((tcode+0.5)/8))}
vc3 c3 0 {vdd*(floor((tcode+0.5)/8) - 2*floor((tcode+0.5)/16))}
vc4 c4 0 {vdd*floor((tcode+0.5)/16)}
* the half-rate mode's pin, low: 25 Gb/s (fed as the codes)
vhalf half 0 0

Xpre in_p in_n vbn_bst half pre_p pre_n vdd_pre 0 predrv
Xdc pre_p pre_n vbn_dc ctap_p ctap_n vdd_t 0 dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp ctap_p ctap_n vdd_bst 0 booster
Xcoil_p pad_p ctap_p term_p 0 tcoil
Xcoil_n pad_n ctap_n term_n 0 tcoil
Xterm_p term_p c0 c1 c2 c3 c4 vdd_t 0 term
Xterm_n term_n c0 c1 c2 c3 c4 vdd_t 0 term
Xesd_p pad_p vdd_t 0 pad_esd
Xesd_n pad_n vdd_t 0 pad_esd
* tx_drv's wire loads of the wide nets (circuits/tx_drv.sp: the span rule; the drains' on the centre
* taps, the pad's own on the pads)
Cw_ctap_p_span ctap_p 0 {1.15f*wire_scale}
Cw_ctap_n_span ctap_n 0 {1.15f*wire_scale}
Cw_pad_p_span pad_p 0 {1f*wire_scale}
Cw_pad_n_span pad_n 0 {1f*wire_scale}
Cw_pre_p_span pre_p 0 {1.39f*wire_scale}
Cw_pre_n_span pre_n 0 {1.39f*wire_scale}

Rfp pad_p vfar 50
Rfn pad_n vfar 50
* the pads' next stage, as in the lane: the UI detector's sense network (pd_sense, the lane's
* Xpdet.Xsense), its outputs loaded by 3 fF a side for cmp's inputs (an estimate of its pmos input
* pair's gate: 32 units of 2 fins a side); cmp itself is not simulated here: behind pd_sense's
* 19 kohm it does not reach the pads, and its latch's operating point sits metastable, which stopped
* drv_zout's operating point (failure note 151)
Xpdet pad_p pad_n pd_pe_sp pd_pe_sn vdd 0 pd_sense
Cpdet_sp pd_pe_sp 0 {3f*cap_scale}
Cpdet_sn pd_pe_sn 0 {3f*cap_scale}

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
  let x = -i(vdd_bst)*1e3
  echo "drv_op_i_bst_supply_ma_$code = $&x"
  let x = @n.xdc.nt[ids]*1e3
  echo "drv_op_i_dc_tail_ma_$code = $&x"
  let x = (@n.xdc.n2_0[ids] + @n.xdc.n2_1[ids] + @n.xdc.n2_2[ids] + @n.xdc.n2_3[ids] + @n.xdc.n2_4[ids] + @n.xdc.n2_5[ids] + @n.xdc.n2_6[ids] + @n.xdc.n2_7[ids] + @n.xdc.n2_8[ids] + @n.xdc.n2_9[ids])*1e3
  echo "drv_op_i_dc_off_ma_$code = $&x"
  let x = (@n.xbst.nw1[ids] + @n.xbst.nw2[ids] + @n.xbst.nw3[ids] + @n.xbst.nw4[ids] + @n.xbst.nw5[ids] + @n.xbst.nw6[ids] + @n.xbst.nw7[ids])*1e3
  echo "drv_op_i_bst_ma_$code = $&x"
  let x = (@n.xbst.np1[ids] + @n.xbst.np2[ids] + @n.xbst.np3[ids] + @n.xbst.np4[ids] + @n.xbst.np5[ids] + @n.xbst.np6[ids] + @n.xbst.np7[ids])*1e3
  echo "drv_op_i_bst_padn_ma_$code = $&x"
  let x = (@n.xbst.nn1[ids] + @n.xbst.nn2[ids] + @n.xbst.nn3[ids] + @n.xbst.nn4[ids] + @n.xbst.nn5[ids] + @n.xbst.nn6[ids] + @n.xbst.nn7[ids])*1e3
  echo "drv_op_i_bst_padp_ma_$code = $&x"
  let x = @n.xpre.n0t[ids]*1e3
  echo "drv_op_i_pre_stage1_ma_$code = $&x"
* stages 2 and 3: both halves of each tail (on vbn and on vbh; the half-rate mode's switched halves)
  let x = (@n.xpre.n1t[ids] + @n.xpre.n1th[ids])*1e3
  echo "drv_op_i_pre_stage2_ma_$code = $&x"
  let x = (@n.xpre.n2t[ids] + @n.xpre.n2th[ids])*1e3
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
end
* The DC swing at the judged boost code (jb0 .. jb2: jcode's bits as levels), at the bench's
* 100 uA into iref and 5 % low (95 uA): vd = v(pad_p) - v(pad_n) with the data static at 1 (in_p at
* vdd, in_n 0.3 V below) and at 0 (swapped); drv_bench.py takes swing = vd(1) - vd(0). At DC the
* settled swing of drv_boost (the mean over the last 4 UI of 16 equal bits) is this operating point
* but for what has not settled in 16 UI (drv_bench.py's notes give both at 100 uA).
alter vb0 dc = $&jb0
alter vb1 dc = $&jb1
alter vb2 dc = $&jb2
foreach iref 100 95
  let ir = $iref*1e-6
  alter iref dc = $&ir
  alter vsp dc = $vvs
  let lv = vv - 0.3
  alter vsn dc = $&lv
  op
  let x = v(pad_p) - v(pad_n)
  echo "drv_op_judged_vd_one_v_iref_$iref = $&x"
  let x = @n.xdc.nt[ids]*1e3
  echo "drv_op_judged_i_dc_tail_ma_iref_$iref = $&x"
  alter vsn dc = $vvs
  alter vsp dc = $&lv
  op
  let x = v(pad_p) - v(pad_n)
  echo "drv_op_judged_vd_zero_v_iref_$iref = $&x"
end
alter iref dc = 100u
alter vsp dc = $vvs
let lv = vv - 0.3
alter vsn dc = $&lv
* electrical idle, code 7
alter vb0 dc = $vvs
alter vb1 dc = $vvs
alter vb2 dc = $vvs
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
