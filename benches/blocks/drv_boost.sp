* drv_boost: swing, boost and step responses at the pad of the composite driver, one boost code a
* run, driven by mux4 as in the lane
*
* Bench side (not IP), as benches/blocks/mux4_prbs.sp and the lane deck feed mux4:
*   clocks  four trapezoids 0..vdd, 15 ps edges, 160 ps period, 50 % duty at mid level, in exact
*           quadrature (phase k rises k*40 ps after ck0, whose first 50 % rise is at 200 ps), through
*           100 ohm each into the lane's clock path: dcc (a clkbuf, then a dcc_dly, a phase), every
*           trim at its middle code 16 (t4 high, t0..t3 low), the logic's levels through 100 ohm.
*           ck0 also carries ser16to4's ck pin: cser fF, measured by drv_bench.py on ser16to4
*           itself at the corner (ser_ck_pin: the charge into the pin over a rising edge / vdd).
*   data    q0..q3 from bench CMOS sources (0..vdd, 30 ps edges) through 100 ohm, launched together
*           40 ps after the buffered ck0 rises, as ser16to4 launches them (drv_boost_data.spice,
*           written by drv_bench.py); word m carries bits 4m .. 4m+3, q<k> bit 4m+k, and mux4 sends
*           UI k of the next period from q<k>.
*   bias    the bias block from a bench 100 uA into iref; mux4 takes vbn_cml, as in the lane.
*   load    the pads into 50 ohm a side to a bench supply at vdd (the far end of a 100 ohm line), and
*           the pads' next stage as in the lane: the UI detector's sense network (pd_sense, 3 fF a
*           side for cmp's inputs; failure note 151).
*   codes   from the logic through 100 ohm (static).
* Data: 16 UI of 1010 to settle, three periods of 16 ones and 16 zeros (781.25 MHz; the first settles,
* the other two are measured), the isolated bits (3 zeros, a 1, 16 zeros, 19 ones, a 0, 16 ones, 16
* zeros: the after-edge steps), 8 UI of 1010 to settle again and 32 UI of 1010 (12.5 GHz). A short run
* (the model's step responses alone) stops 6 UI after the last sample of the after-edge rise's step
* (tstop, set by drv_bench.py). What sets each length (the settling measured in the 2 ps runs of the
* clean-clone CI run of 1c28063) is in drv_bench.py's notes on the pattern.
* Time step: at most tmax, 3 ps from drv_bench.py (BOOST_TMAX; its notes give the check against the 2 ps
* runs, the tolerance it was held to, and the check of 2 ps against 1 ps).
* drv_bench.py computes from the raw file (bandboost.measure), on the pad's UI grid found from the
* crossings of vd = v(pad_p) - v(pad_n):
*   boost_db = 20 log10(A(12.5 GHz, 1010) / A(781.25 MHz, 16/16)), A the fundamental amplitude of
*              vd over whole periods (tone_amplitude), judged against the specification's boost rows
*   swing_mvppd = settled vd over the last 4 UI of 16 ones - the same over 16 zeros (dc_swing),
*              judged against the specification's DC swing row (>= 300 mVppd at ss)
*   the step responses of the model: vd after 16 zeros (rise) and after 16 ones (fall), and the
*              after-edge steps from the isolated bits (drv_bench.py step_response)
*   pad_ui_ps: the four UI widths at the pad, from vd's crossings in the 1010 run (information)
*   headroom_*_mv, pad_low_v, pad_cm_mvpp: Vds - Vdsat of dcdrv's pair (the on side), predrv's stage 3
*              pair and every tail (predrv's three, mux4's, dcdrv's), least over the pattern after
*              its first period, and the pads' lowest voltage, from the probes below at codes 0 and 7
*              (information, drv_bench.py's margin_figures)
* Run parameters (.param): drv_bench.py writes each run's values as a .param line after the one below
* (a later value stands; the values below are a standalone run's); alterparam can set any of them:
*   bcode     the boost code, 0..7 (b0..b2 from its bits)
*   tcode     the termination code, 0..31 (c0..c4 from its bits)
*   cser      ser16to4's ck pin on ck0 (fF)
*   tstop     the run's end (s)
*   tmax      the largest time step (s)
*   headroom  1: the headroom probes below (drv_bench.py: full runs at codes 0 and 7), 0: none
*   use_klu   1: KLU, 0: ngspice's own sparse solver
*   half      the pin `half`: 0 = 25 Gb/s, 1 = the 12.5 Gb/s half-rate mode's cut (circuits/predrv.sp,
*             "The half-rate mode's cut": stages 2 and 3 at half their tails with twice their loads),
*             a static bench level through 100 ohm as the codes; drv_bench.py runs half = 1 in folders
*             of their own (boost_half_K, boost_short_half_K) for the model in the mode. The pattern
*             and the windows stay the 25 Gb/s ones (40 ps slots): the model in the mode takes only
*             the after-run steps (bandboost.model (10b)), whose edges fall on slot 0, a mode boundary
* (a code line takes bit k as floor((c + 0.5)/2^k) - 2 floor((c + 0.5)/2^(k+1)): the 0.5 keeps a code
* that reads a hair off its integer on its bits, as a .csparam of 255 reads 2.8e-14 low)
.param bcode=0 tcode=16 cser=0.5 tstop=5n tmax=2p headroom=0 use_klu=1 half=0
.include header.spice
.include cells.spice
.include $ROOT/circuits/tx_drv.sp
.include $ROOT/circuits/dcc.sp
.include $ROOT/circuits/pd_sense.sp
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam headroom={headroom}
.csparam use_klu={use_klu}

vdd vdd 0 {vdd}
vdd_mux vddm 0 {vdd}
vdd_ck vddc 0 {vdd}
vfar vfar 0 {vdd}
vbias vddb 0 {vdd}

* bench clocks: 0..vdd trapezoids, 15 ps edges, width 80 ps - 15 ps at the top for 50 % at mid level,
* the first rise of phase k starting at 192.5 ps + k*40 ps. Each is written as an expression of time
* (x, the time since its period began), not as a PULSE source: the same trapezoid, but its corners
* set no breakpoints. A PULSE's corners (16 a period for the four phases) each forced a time point
* and a cut step: a short run at code 0 (tt, this deck as of d7e7c4c, transistors) took 3186 time
* points with them and 2572 without (the step responses' grid 0.10 ps later, the steps within
* 0.9 mV, the levels equal).
Bck0 ckg0 0 V = {vdd}*u(time-192.5p)*min(1, max(0, min((time-192.5p-160p*floor((time-192.5p)/160p))/15p, (95p-(time-192.5p-160p*floor((time-192.5p)/160p)))/15p)))
Bck90 ckg90 0 V = {vdd}*u(time-232.5p)*min(1, max(0, min((time-232.5p-160p*floor((time-232.5p)/160p))/15p, (95p-(time-232.5p-160p*floor((time-232.5p)/160p)))/15p)))
Bck180 ckg180 0 V = {vdd}*u(time-272.5p)*min(1, max(0, min((time-272.5p-160p*floor((time-272.5p)/160p))/15p, (95p-(time-272.5p-160p*floor((time-272.5p)/160p)))/15p)))
Bck270 ckg270 0 V = {vdd}*u(time-312.5p)*min(1, max(0, min((time-312.5p-160p*floor((time-312.5p)/160p))/15p, (95p-(time-312.5p-160p*floor((time-312.5p)/160p)))/15p)))
Rck0   ckg0   ckin0   100
Rck90  ckg90  ckin90  100
Rck180 ckg180 ckin180 100
Rck270 ckg270 ckin270 100
* the lane's clock path on its own supply: four clkbuf, then four dcc_dly (circuits/dcc.sp)
Xdcc ckin0 ckin90 ckin180 ckin270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t270_0 t270_1 t270_2 t270_3 t270_4
+ ck0 ck90 ck180 ck270 vddc 0 dcc
* trims at mid-code 16 on every phase (the logic holds ck0 there; the bench clocks carry no
* quadrature error, so the other three stay there too): t4 from the logic's high level, t0..t3 low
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
.include drv_boost_data.spice
Rq0 qg0 q0 100
Rq1 qg1 q1 100
Rq2 qg2 q2 100
Rq3 qg3 q3 100

* bench reference current into the bias block; idle off
viref vref 0 {vdd}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vddb 0 bias

Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 vbn_cml in_p in_n vddm 0 mux4

* codes from the logic through 100 ohm (static here)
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
* the half-rate mode's pin (run parameter half: 0 = 25 Gb/s, 1 = the mode), a static bench level
* through 100 ohm, as the codes
vhalf halfs 0 {vdd*half}
Rhalf halfs half 100

X1 in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd 0 tx_drv

* far end of the line: 50 ohm a side to its own supply at vdd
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

* matrix solver: KLU when use_klu = 1 (drv_bench.py: KLU, the same figures within 1e-6 mV and 9 % less CPU
* at ss, code 7; a run that fails under KLU is run again with use_klu = 0, on ngspice's own sparse solver)
.options noopiter
.control
if use_klu > 0.5
option klu
else
option sparse
end
* headroom probes (drv_bench.py, headroom_figures): each device's saturation voltage is the model's own
* operating-point output (BSIM-CMG's vdssat); Vds comes from its nodes (the DC pair's drains on the
* T-coils' centre taps, x1.ctap_p / x1.ctap_n, not on the pads); the DC pair's and pre-driver
* stage 3's currents tell which side is on. `save all` keeps every node and branch as before. The DC
* pair's sides are arrays of 10 unit devices and the pre-driver's stage-3 sides of 20 (dcdrv.sp,
* predrv.sp): the units of a side are the same devices on the same nodes in this deck (no mismatch),
* so unit 0 stands for its side (its vdssat is the side's; its ids a tenth or a twentieth of the
* side's, the same share on both sides, so the side with the more current is still the on one).
* Probed at the codes drv_bench.py reads them at (headroom = 1: full runs at codes 0 and 7), into
* drv_headroom.raw: the probes change no time point and no figure, and cost about 7 % of a run's CPU.
if headroom > 0.5
save all
save @n.x1.xdc.n1_0[vdssat] @n.x1.xdc.n1_0[ids] @n.x1.xdc.n2_0[vdssat] @n.x1.xdc.n2_0[ids] @n.x1.xdc.nt[vdssat]
save @n.x1.xpre.n0t[vdssat] @n.x1.xpre.n1t[vdssat] @n.x1.xpre.n2t[vdssat] @n.xmux.nntail[vdssat]
save @n.x1.xpre.n2a_0[vdssat] @n.x1.xpre.n2a_0[ids] @n.x1.xpre.n2b_0[vdssat] @n.x1.xpre.n2b_0[ids]
end
tran 0.5p $&tstop 0 $&tmax
if headroom > 0.5
* Vds and Vdsat of each probed device (V) and the pair devices' drain currents (A)
let hd_dc1_vds = v(x1.ctap_n) - v(x1.xdc.tail)
let hd_dc1_vdsat = @n.x1.xdc.n1_0[vdssat]
let hd_dc1_ids = @n.x1.xdc.n1_0[ids]
let hd_dc2_vds = v(x1.ctap_p) - v(x1.xdc.tail)
let hd_dc2_vdsat = @n.x1.xdc.n2_0[vdssat]
let hd_dc2_ids = @n.x1.xdc.n2_0[ids]
let hd_dct_vds = v(x1.xdc.tail)
let hd_dct_vdsat = @n.x1.xdc.nt[vdssat]
let hd_pt1_vds = v(x1.xpre.t0)
let hd_pt1_vdsat = @n.x1.xpre.n0t[vdssat]
let hd_pt2_vds = v(x1.xpre.t1)
let hd_pt2_vdsat = @n.x1.xpre.n1t[vdssat]
let hd_pt3_vds = v(x1.xpre.t2)
let hd_pt3_vdsat = @n.x1.xpre.n2t[vdssat]
let hd_mxt_vds = v(xmux.tail)
let hd_mxt_vdsat = @n.xmux.nntail[vdssat]
let hd_p3a_vds = v(x1.pre_n) - v(x1.xpre.t2)
let hd_p3a_vdsat = @n.x1.xpre.n2a_0[vdssat]
let hd_p3a_ids = @n.x1.xpre.n2a_0[ids]
let hd_p3b_vds = v(x1.pre_p) - v(x1.xpre.t2)
let hd_p3b_vdsat = @n.x1.xpre.n2b_0[vdssat]
let hd_p3b_ids = @n.x1.xpre.n2b_0[ids]
write drv_headroom.raw v(pad_p) v(pad_n)
+ hd_dc1_vds hd_dc1_vdsat hd_dc1_ids hd_dc2_vds hd_dc2_vdsat hd_dc2_ids hd_dct_vds hd_dct_vdsat
+ hd_pt1_vds hd_pt1_vdsat hd_pt2_vds hd_pt2_vdsat hd_pt3_vds hd_pt3_vdsat hd_mxt_vds hd_mxt_vdsat
+ hd_p3a_vds hd_p3a_vdsat hd_p3a_ids hd_p3b_vds hd_p3b_vdsat hd_p3b_ids
end
let vd = v(pad_p) - v(pad_n)
let vdd_cur = -i(vdd)
let far_cur = -i(vfar)
let mux_cur = -i(vdd_mux)
let ck_cur = -i(vdd_ck)
let bias_cur = -i(vbias)
write drv_boost.raw vd v(pad_p) v(pad_n) vdd_cur far_cur mux_cur ck_cur bias_cur v(in_p) v(in_n) v(x1.pre_p) v(x1.pre_n) v(x1.xbst.g_p) v(vhp)
+ v(ck0) v(ck90) v(ck180) v(ck270)
echo "drv_boost_done = 1"
.endc
.end
