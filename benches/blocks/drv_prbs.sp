* drv_prbs: PRBS7 through the driver, polarity and the pad's eye; an isolated bit for its pulse
*
* The blocks of tx_drv instanced one by one (so that each has its own supply source), wired as tx_drv
* (the drains on the T-coils' centre taps, the terminations on their far ends, pad_esd on the pads)
* with tx_drv's span wire loads on the same nets, and the bias block, fed by mux4 as drv_boost feeds it: bench clocks in exact quadrature through 100 ohm into
* the lane's clock path (dcc: clkbuf, then dcc_dly at mid-code 16), ck0 loaded with ser16to4's ck
* pin (cser fF, measured on ser16to4 at the corner by drv_bench.py), q0..q3 from bench CMOS
* sources through 100 ohm (drv_prbs_data.spice, written by drv_bench.py: word m carries bits
* 4m .. 4m+3), mux4 into predrv. The far end: 50 ohm a side to its own supply; the pads' next stage
* as in the lane: the UI detector's sense network (pd_sense, 3 fF for cmp). Data: 32 zeros, one
* 1, 31 zeros (the pulse response), then PRBS7 (x^7 + x^6 + 1, seed all ones: 16 bits, one whole
* period of 127 on which the DC current's sag is read, 4 bits), then zeros to a whole word. The
* solver's largest step is 2 ps, as drv_boost's: at ss, code 7 (2026-12-21, transistors) the run
* with 1 ps and two PRBS7 periods read the same sag (18.52 %), tails' margins (within 0.9 mV),
* lowest pad (0.1 mV) and SNDR (29.92 against 29.99 dB, the fit at one phase a UI that drv_bench.py
* used then) for 223 CPU-s against 105.
* drv_bench.py computes from the raw file, on the pad's UI grid (measure.ui_grid, from the
* crossings of vd = v(pad_p) - v(pad_n)):
*   drv_prbs_errors: bandboost.eye.receive on vd against the sent PRBS7 bits, threshold 0 V: a 1
*     must give pad_p > pad_n (polarity); judged: 0 errors
*   drv_prbs_eye_mv, drv_prbs_eye_ui: the pad's own eye height and width at the best phase
*   drv_superpose_err_pct: 100 max |vd - vs| / (vd's swing) at the UI centres, vs the waveform the
*     isolated bit's pulse response predicts by superposition (a check for the model)
*   power: mean of each supply's current over the PRBS times its voltage
*   drv_vhp_pp_mv, drv_vhp_mean_mv: the booster's gate level vhp's peak-to-peak and mean over the
*     PRBS7 part (information; the aim is at most 10 mV)
* Figures with the T-coils (drv_bench.py prbs at ss on c829d47, termination 25, transistors, schematic;
* codes 0 / 7): 0 errors in 270 bits at both; the pad's eye 313.4 mV, 0.982 UI / 312.6 mV, 0.856 UI;
* superposition error 7.19 / 11.33 % (rms 4.61 / 6.07 %); 228 CPU-s, 117 s of wall on 2 cores.
* The half-rate mode (drv_bench.py mode-prbs): the same deck with every bit in two of mux4's slots
* (drv_prbs_data.spice from drv_bench.mode_prbs_pattern) and the pin half at 1 or 0; its figures from
* drv_bench.mode_prbs_analysis, with mux4's and the clock path's supplies (mux_cur, ck_cur) beside the
* driver's.
* Run parameters (.param): drv_bench.py writes each run's values as a .param line after the one below
* (a later value stands; the values below are a standalone run's); alterparam can set any of them:
*   bcode  the boost code, 0..7 (b0..b2 from its bits)
*   tcode  the termination code, 0..31 (c0..c4 from its bits)
*   cser   ser16to4's ck pin on ck0 (fF)
*   tstop  the run's end (s)
*   half   the pin `half` (0 = 25 Gb/s, 1 = the 12.5 Gb/s half-rate mode's cut; a static bench level
*          through 100 ohm, as the codes)
* (a code line takes bit k as floor((c + 0.5)/2^k) - 2 floor((c + 0.5)/2^(k+1)): the 0.5 keeps a code
* that reads a hair off its integer on its bits, as a .csparam of 255 reads 2.8e-14 low)
.param bcode=0 tcode=16 cser=0.5 tstop=13n half=0
.include header.spice
.include cells.spice
.include $ROOT/circuits/dcc.sp
.include $ROOT/circuits/pd_sense.sp
.csparam tstop={tstop}

vdd_pre vdd_pre 0 {vdd}
vdd_t vdd_t 0 {vdd}
* the booster's inverters and decoder on their own supply source
vdd_bst vdd_bst 0 {vdd}
vfar vfar 0 {vdd}
vbias vddb 0 {vdd}
vdd_mux vddm 0 {vdd}
vdd_ck vddc 0 {vdd}

viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vddb 0 bias

* bench clocks: 0..vdd trapezoids, 15 ps edges, width 80 ps - 15 ps at the top for 50 % at mid level
Vck0   ckg0   0 PULSE(0 {vdd} 192.5p 15p 15p 65p 160p)
Vck90  ckg90  0 PULSE(0 {vdd} 232.5p 15p 15p 65p 160p)
Vck180 ckg180 0 PULSE(0 {vdd} 272.5p 15p 15p 65p 160p)
Vck270 ckg270 0 PULSE(0 {vdd} 312.5p 15p 15p 65p 160p)
Rck0   ckg0   ckin0   100
Rck90  ckg90  ckin90  100
Rck180 ckg180 ckin180 100
Rck270 ckg270 ckin270 100
* the lane's clock path on its own supply: four clkbuf, then four dcc_dly (circuits/dcc.sp)
Xdcc ckin0 ckin90 ckin180 ckin270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t270_0 t270_1 t270_2 t270_3 t270_4
+ ck0 ck90 ck180 ck270 vddc 0 dcc
* trims at mid-code 16 on every phase, as in drv_boost: t4 high, t0..t3 low, through 100 ohm
vtrim_hi trim_hi 0 {vdd}
vtrim_lo trim_lo 0 0
Rt0_0 trim_lo t0_0 100
Rt0_1 trim_lo t0_1 100
Rt0_2 trim_lo t0_2 100
Rt0_3 trim_lo t0_3 100
Rt0_4 trim_hi t0_4 100
Rt90_0 trim_lo t90_0 100
Rt90_1 trim_lo t90_1 100
Rt90_2 trim_lo t90_2 100
Rt90_3 trim_lo t90_3 100
Rt90_4 trim_hi t90_4 100
Rt180_0 trim_lo t180_0 100
Rt180_1 trim_lo t180_1 100
Rt180_2 trim_lo t180_2 100
Rt180_3 trim_lo t180_3 100
Rt180_4 trim_hi t180_4 100
Rt270_0 trim_lo t270_0 100
Rt270_1 trim_lo t270_1 100
Rt270_2 trim_lo t270_2 100
Rt270_3 trim_lo t270_3 100
Rt270_4 trim_hi t270_4 100
* ser16to4's ck pin on ck0 (measured on ser16to4 at the corner)
Cser ck0 0 {cser*1e-15}

* data sources vq0..vq3 (nodes qg0..qg3), written by drv_bench.py
.include drv_prbs_data.spice
Rq0 qg0 q0 100
Rq1 qg1 q1 100
Rq2 qg2 q2 100
Rq3 qg3 q3 100

* mux4 on its own supply, its tail from the bias block's vbn_cml, into predrv's inputs
Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 vbn_cml in_p in_n vddm 0 mux4

vb0 b0s 0 {vdd*(floor((bcode+0.5)) - 2*floor((bcode+0.5)/2))}
vb1 b1s 0 {vdd*(floor((bcode+0.5)/2) - 2*floor((bcode+0.5)/4))}
vb2 b2s 0 {vdd*floor((bcode+0.5)/4)}
Rb0 b0s b0 100
Rb1 b1s b1 100
Rb2 b2s b2 100
vc0 c0s 0 {vdd*(floor((tcode+0.5)) - 2*floor((tcode+0.5)/2))}
vc1 c1s 0 {vdd*(floor((tcode+0.5)/2) - 2*floor((tcode+0.5)/4))}
vc2 c2s 0 {vdd*(floor((tcode+0.5)/4) - 2*floor((tcode+0.5)/8))}
vc3 c3s 0 {vdd*(floor((tcode+0.5)/8) - 2*floor((tcode+0.5)/16))}
vc4 c4s 0 {vdd*floor((tcode+0.5)/16)}
Rc0 c0s c0 100
Rc1 c1s c1 100
Rc2 c2s c2 100
Rc3 c3s c3 100
Rc4 c4s c4 100
vhalf halfs 0 {vdd*half}
Rhalf halfs half 100

* tx_drv's instances, with predrv on its own supply and the terminations on theirs (the booster's on its own)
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

* ASAP7 on ngspice: plain Newton from zero may fail on mux4's operating point; noopiter goes
* straight to gmin stepping (as drv_boost)
.options noopiter
.control
* headroom and DC-current probes (drv_bench.py, prbs_analysis): each tail's saturation voltage is the
* model's own operating-point output (BSIM-CMG's vdssat), its Vds from its nodes; the DC current is
* the channel current (ids) of every unit device of dcdrv's pair, both sides (10 units a side,
* dcdrv.sp), summed: what the pair steers into the pads, read on the devices themselves (no source
* between blocks). `save all` keeps every node and branch as before.
save all
save @n.xdc.n1_0[ids] @n.xdc.n1_1[ids] @n.xdc.n1_2[ids] @n.xdc.n1_3[ids] @n.xdc.n1_4[ids]
save @n.xdc.n1_5[ids] @n.xdc.n1_6[ids] @n.xdc.n1_7[ids] @n.xdc.n1_8[ids] @n.xdc.n1_9[ids]
save @n.xdc.n2_0[ids] @n.xdc.n2_1[ids] @n.xdc.n2_2[ids] @n.xdc.n2_3[ids] @n.xdc.n2_4[ids]
save @n.xdc.n2_5[ids] @n.xdc.n2_6[ids] @n.xdc.n2_7[ids] @n.xdc.n2_8[ids] @n.xdc.n2_9[ids]
save @n.xdc.nt[vdssat] @n.xdc.nt[ids] @n.xpre.n0t[vdssat] @n.xpre.n1t[vdssat] @n.xpre.n2t[vdssat]
save @n.xmux.nntail[vdssat]
tran 0.5p $&tstop 0 2p
let vd = v(pad_p) - v(pad_n)
* the DC pair's current (A): both sides' ten units
let hd_dc_side1 = @n.xdc.n1_0[ids] + @n.xdc.n1_1[ids] + @n.xdc.n1_2[ids] + @n.xdc.n1_3[ids] + @n.xdc.n1_4[ids]
+ + @n.xdc.n1_5[ids] + @n.xdc.n1_6[ids] + @n.xdc.n1_7[ids] + @n.xdc.n1_8[ids] + @n.xdc.n1_9[ids]
let hd_dc_side2 = @n.xdc.n2_0[ids] + @n.xdc.n2_1[ids] + @n.xdc.n2_2[ids] + @n.xdc.n2_3[ids] + @n.xdc.n2_4[ids]
+ + @n.xdc.n2_5[ids] + @n.xdc.n2_6[ids] + @n.xdc.n2_7[ids] + @n.xdc.n2_8[ids] + @n.xdc.n2_9[ids]
let hd_dc_ids = hd_dc_side1 + hd_dc_side2
let hd_dct_ids = @n.xdc.nt[ids]
* Vds and Vdsat of each tail (V): dcdrv, predrv's stages 1 to 3, mux4
let hd_dct_vds = v(xdc.tail)
let hd_dct_vdsat = @n.xdc.nt[vdssat]
let hd_pt1_vds = v(xpre.t0)
let hd_pt1_vdsat = @n.xpre.n0t[vdssat]
let hd_pt2_vds = v(xpre.t1)
let hd_pt2_vdsat = @n.xpre.n1t[vdssat]
let hd_pt3_vds = v(xpre.t2)
let hd_pt3_vdsat = @n.xpre.n2t[vdssat]
let hd_mxt_vds = v(xmux.tail)
let hd_mxt_vdsat = @n.xmux.nntail[vdssat]
let pre_cur = -i(vdd_pre)
let term_cur = -i(vdd_t)
let far_cur = -i(vfar)
let bias_cur = -i(vbias)
let bst_cur = -i(vdd_bst)
let mux_cur = -i(vdd_mux)
let ck_cur = -i(vdd_ck)
write drv_prbs.raw vd pre_cur term_cur far_cur bias_cur bst_cur mux_cur ck_cur v(pad_p) v(pad_n) v(ctap_p) v(ctap_n)
+ hd_dc_ids hd_dct_ids hd_dct_vds hd_dct_vdsat hd_pt1_vds hd_pt1_vdsat hd_pt2_vds hd_pt2_vdsat
+ hd_pt3_vds hd_pt3_vdsat hd_mxt_vds hd_mxt_vdsat v(vhp) v(xbias.yd) v(xbst.g_p) v(xbst.g_n)
echo "drv_prbs_done = 1"
.endc
.end
