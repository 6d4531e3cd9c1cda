* pad_rl: differential return loss at the pads, tx_drv's pads without its drivers on each side (tcoil,
* term on its far end, pad_esd on the pad), ESD included, with an ideal DC sink standing for the driver
*
* Term-only figures, not the specification's return-loss rows: an ideal 3 mA bench sink and a
* fixed 20 fF stand where the driver's transistors are (on the coil's centre tap, where tx_drv puts
* the drains), so nothing judged comes from this deck. Those rows are judged on the composite driver
* bench (drv_cap: tx_drv, the driver's transistors with its coils, terminations and pads). This deck
* shows what the coil, the termination and the pad alone leave of the return loss.
*
* A floating AC source of 100 ohm drives pad_p against pad_n; the run writes the differential
* voltage vd = v(pad_p) - v(pad_n) and the current id into pad_p (out of pad_n) from 100 MHz to
* 12.5 GHz in 50 MHz steps to pad_rl.txt. The return loss is computed from them by
* benches/blocks/term_bench.py:
*   Zin = vd/id, Gamma = (Zin - 100)/(Zin + 100), RL = -20 log10 |Gamma|  (dB)
*   term_only_rl_db = min RL over 100 MHz .. 6.25 GHz (the band of the specification's return-loss row)
*   term_only_rl_12g5_db = RL at 12.5 GHz (the frequency of the specification's stretch row)
* Each side, wired as tx_drv: tcoil from the pad to term (at the code set below: the script sets the
* corner's 50 ohm code), pad_esd on the pad, and an estimate of the driver in place of its
* transistors on the centre tap: 20 fF of drain capacitance to vss and a bench DC sink of 3 mA (the
* DC driver's 6 mA tail shared by the two pads on average) whose output conductance is neglected.
* The code lines come from the logic through 100 ohm.
* Prints term_only_rl_dc_pad_v, the pad's DC level (V).
* Figures (term_bench.py rl, transistors, schematic, at each corner's 50 ohm code of term_zout; runs of
* this deck on the cells of c829d47; without the coil, term and pad_esd on the pad, in brackets):
*   tt code 16: term_only_rl_db 20.2 (worst at 6.25 GHz), term_only_rl_12g5_db 9.8 (13.2, 7.8)
*   ss code 25: 19.0, 9.0 (12.9, 7.5);  ff code 8: 21.6, 10.6 (13.6, 8.1)
.include header.spice
.include cells.spice
* tcoil is not among term_bench.py's cells (term, pad_esd): the deck includes it itself
.include $ROOT/circuits/tcoil.sp

.param code=16

vdd vdd 0 {vdd}
vss vss 0 0

xcoil_p pad_p ctap_p term_p vss tcoil
xterm_p term_p c0 c1 c2 c3 c4 vdd vss term
xesd_p pad_p vdd vss pad_esd
cdrv_p ctap_p 0 20f
idrv_p ctap_p 0 dc 3m

xcoil_n pad_n ctap_n term_n vss tcoil
xterm_n term_n c0 c1 c2 c3 c4 vdd vss term
xesd_n pad_n vdd vss pad_esd
cdrv_n ctap_n 0 20f
idrv_n ctap_n 0 dc 3m

* the 100 ohm differential source
vs sp pad_n dc 0 ac 1
rs sp pad_p 100

vc0 c0s 0 dc {vdd*(code - 2*floor(code/2))}
vc1 c1s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3s 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4s 0 dc {vdd*floor(code/16)}
rc0 c0s c0 100
rc1 c1s c1 100
rc2 c2s c2 100
rc3 c3s c3 100
rc4 c4s c4 100

* ASAP7 on ngspice: go straight to gmin stepping for the operating points (see term_zout).
.options noopiter

.control
op
let vpadp = v(pad_p)
set vpadp = "$&vpadp"
ac lin 249 1e8 1.25e10
let vd = v(pad_p) - v(pad_n)
* current from sp through rs into pad_p
let id = (v(sp) - v(pad_p))/100
wrdata pad_rl.txt vd id
* printed after the last analysis: ngspice's notes go to stderr and can split a line of stdout
echo "term_only_rl_dc_pad_v = $vpadp"
.endc
.end
