* drv_cap: small-signal loads of the driver at one data state, every boost code: predrv's input
* capacitance, the capacitance dcdrv and booster add at each pad, and the pads' differential
* impedance, return loss and mode conversion
*
* Four copies share the code lines (ideal sources) and each driver copy has its own bias block: a
* shared one couples the copies through vhp and the tail lines (the booster's gates return to vhp
* through Rh), which made the two data states disagree by 2 to 8 ohm at 100 MHz. The data state (a 1: in_p at vdd, in_n at
* vdd - 0.3 V; a 0: the other way) is set by drv_bench.py on every copy's inputs:
*   A   the whole driver (tx_drv's blocks), AC drive at predrv's inputs, differential, +-0.5 V;
*       pads to the far end (50 ohm a side to vdd). C_in = Im(Y) / (2 pi f) a side, Y = i(in_p) / v(in_p).
*   BD  the whole driver, AC drive at the pads, differential (+0.5 V on pad_p, -0.5 V on pad_n), each
*       pad through its own source; DC through 1 H to the far end (open at the frequencies swept).
*       Both pads' currents are written (into the pad from its source).
*   BC  the same with a common-mode drive (+0.5 V on both pads): with BD it gives the pads' 2 x 2
*       admittance matrix, hence the mixed-mode Sdd11 and Scd11.
*   C   tx_drv's pads without its drivers: tcoil (its centre tap open), term on its far end, pad_esd,
*       the pad's own span wire load (tx_drv.sp) and the UI detector, driven as BD: the capacitance
*       the drivers add, as the pad sees it through the coil's first half, is C_pad(BD) - C_pad(C).
* Every copy's pads carry their next stage as in the lane, the UI detector's sense network (pd_sense,
* with 3 fF a side for cmp's inputs), so the return loss is that of the pads as the line sees them.
* drv_bench.py computes (bandboost.measure):
*   Zdd = vd / id, vd = v(pad_p) - v(pad_n), id = (ip - in) / 2 (diff_impedance; the model's output
*   network reads it from 100 MHz to 30 GHz)
*   RL = -20 log10 |(Zdd - 100) / (Zdd + 100)| (diff_return_loss_db), judged against the
*   specification's return-loss row (> 10 dB, 100 MHz .. 6.25 GHz) worst over both data states
*   mode conversion = 20 log10 |Scd11| (mode_conversion_db), printed beside it
* The sweep is linear, 50 MHz steps from 100 MHz to 30 GHz, so 6.25 and 12.5 GHz are points of it.
* The boost code runs 0 .. 7 inside the deck (one raw file a code, drv_cap_<code>.raw).
* Run parameters (.param): drv_bench.py writes each run's values as a .param line after the one below
* (a later value stands; the values below are a standalone run's); alterparam can set any of them:
*   tcode     the termination code, 0..31 (c0..c4 from its bits)
*   data      the data state: 1 (in_p at vdd, in_n in_swing below it) or 0 (the other way)
*   in_swing  mux4's single-ended swing below vdd at predrv's inputs (V)
* (a code line takes bit k as floor((c + 0.5)/2^k) - 2 floor((c + 0.5)/2^(k+1)): the 0.5 keeps a code
* that reads a hair off its integer on its bits, as a .csparam of 255 reads 2.8e-14 low)
.param tcode=16 data=1 in_swing=0.3
.include header.spice
.include cells.spice
.include $ROOT/circuits/tx_drv.sp
.include $ROOT/circuits/pd_sense.sp

vdd vdd 0 {vdd}
viref vref 0 {vdd}
iref_a vref a_iref dc 100u
Xbias_a a_iref 0 a_vbn_cml a_vbn_dc a_vbn_bst a_vhp vdd 0 bias
iref_d vref d_iref dc 100u
Xbias_d d_iref 0 d_vbn_cml d_vbn_dc d_vbn_bst d_vhp vdd 0 bias
iref_m vref m_iref dc 100u
Xbias_m m_iref 0 m_vbn_cml m_vbn_dc m_vbn_bst m_vhp vdd 0 bias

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
* each copy's pads carry their next stage as in the lane: the UI detector's sense network (pd_sense,
* 3 fF a side for cmp's inputs), every copy its own (failure note 151)

* ---- A: input side ----
vinp a_in_p 0 dc {vdd - in_swing*(1 - data)} ac 0.5
vinn a_in_n 0 dc {vdd - in_swing*data} ac -0.5
XA a_in_p a_in_n b0 b1 b2 c0 c1 c2 c3 c4 half a_vbn_cml a_vbn_dc a_vbn_bst a_vhp a_pad_p a_pad_n vdd 0 tx_drv
RAfp a_pad_p vdd 50
RAfn a_pad_n vdd 50
XApd a_pad_p a_pad_n a_pe_sp a_pe_sn vdd 0 pd_sense
CApd_sp a_pe_sp 0 {3f*cap_scale}
CApd_sn a_pe_sn 0 {3f*cap_scale}

* ---- BD: the pads of the whole driver, differential drive ----
vdip d_in_p 0 {vdd - in_swing*(1 - data)}
vdin d_in_n 0 {vdd - in_swing*data}
XD d_in_p d_in_n b0 b1 b2 c0 c1 c2 c3 c4 half d_vbn_cml d_vbn_dc d_vbn_bst d_vhp d_pad_p d_pad_n vdd 0 tx_drv
LDfp d_pad_p d_fp 1
LDfn d_pad_n d_fn 1
RDfp d_fp vdd 50
RDfn d_fn vdd 50
XDpd d_pad_p d_pad_n d_pe_sp d_pe_sn vdd 0 pd_sense
CDpd_sp d_pe_sp 0 {3f*cap_scale}
CDpd_sn d_pe_sn 0 {3f*cap_scale}
vDap d_pad_p d_ap dc 0 ac 0.5
vDan d_pad_n d_an dc 0 ac -0.5
CDap d_ap vdd 1
CDan d_an vdd 1

* ---- BC: the same, common-mode drive ----
vcip m_in_p 0 {vdd - in_swing*(1 - data)}
vcin m_in_n 0 {vdd - in_swing*data}
XM m_in_p m_in_n b0 b1 b2 c0 c1 c2 c3 c4 half m_vbn_cml m_vbn_dc m_vbn_bst m_vhp m_pad_p m_pad_n vdd 0 tx_drv
LMfp m_pad_p m_fp 1
LMfn m_pad_n m_fn 1
RMfp m_fp vdd 50
RMfn m_fn vdd 50
XMpd m_pad_p m_pad_n m_pe_sp m_pe_sn vdd 0 pd_sense
CMpd_sp m_pe_sp 0 {3f*cap_scale}
CMpd_sn m_pe_sn 0 {3f*cap_scale}
vMap m_pad_p m_ap dc 0 ac 0.5
vMan m_pad_n m_an dc 0 ac 0.5
CMap m_ap vdd 1
CMan m_an vdd 1

* ---- C: tcoil, term, pad_esd and the UI detector alone (tx_drv's pads without its drivers) ----
XCcp c_pad_p c_ctap_p c_term_p 0 tcoil
XCcn c_pad_n c_ctap_n c_term_n 0 tcoil
XCtp c_term_p c0 c1 c2 c3 c4 vdd 0 term
XCtn c_term_n c0 c1 c2 c3 c4 vdd 0 term
XCep c_pad_p vdd 0 pad_esd
XCen c_pad_n vdd 0 pad_esd
CCw_pp c_pad_p 0 {1f*wire_scale}
CCw_pn c_pad_n 0 {1f*wire_scale}
LCfp c_pad_p c_fp 1
LCfn c_pad_n c_fn 1
* the far end's DC path, as in BD (the pads sit at vdd here: no driver current)
RCfp c_fp vdd 50
RCfn c_fn vdd 50
XCpd c_pad_p c_pad_n c_pe_sp c_pe_sn vdd 0 pd_sense
CCpd_sp c_pe_sp 0 {3f*cap_scale}
CCpd_sn c_pe_sn 0 {3f*cap_scale}
vCap c_pad_p c_ap dc 0 ac 0.5
vCan c_pad_n c_an dc 0 ac -0.5
CCap c_ap vdd 1
CCan c_an vdd 1

.options noopiter

.control
let vv = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  let cv = $code
  let lv = vv*(cv - 2*floor(cv/2))
  alter vb0 dc = $&lv
  let lv = vv*(floor(cv/2) - 2*floor(cv/4))
  alter vb1 dc = $&lv
  let lv = vv*floor(cv/4)
  alter vb2 dc = $&lv
  ac lin 599 1e8 3e10
  * currents into the pads from their sources: ngspice's i(v) flows into the source's + node
  let a_iin = -i(vinp)
  let d_ip = -i(vdap)
  let d_in = -i(vdan)
  let m_ip = -i(vmap)
  let m_in = -i(vman)
  let c_ip = -i(vcap)
  let c_in = -i(vcan)
  set fn = drv_cap_{$code}.raw
  write $fn a_iin v(a_in_p) v(d_pad_p) v(d_pad_n) d_ip d_in v(m_pad_p) v(m_pad_n) m_ip m_in v(c_pad_p) v(c_pad_n) c_ip c_in
end
echo "drv_cap_done = 1"
.endc
.end
