* tx_drv_tcoil: tx_drv with a bridged T-coil a side (tcoil): the pad at one end, the drains of dcdrv and
* booster at the centre tap, the termination at the other end (composite: instances only; a variant
* beside tx_drv, not used by the lane)
*
* What it holds: the blocks of tx_drv (predrv, dcdrv, booster, term x 2, pad_esd x 2) with the same
* ports, and tcoil x 2. The drains sit on ctap_p / ctap_n, the terminations on term_p / term_n,
* pad_esd and the channel on pad_p / pad_n.
*
*   in_p/in_n --predrv--> pre_p/pre_n --+--> dcdrv   --+--> ctap_p / ctap_n (centre taps)
*                                       +--> booster --+
*   pad_p --[La]-- ctap_p --[Lb]-- term_p (term)          and the same on the n side;
*   pad_esd on each pad
*
* Ports (in order): as tx_drv (circuits/tx_drv.sp).
*
* Runs: benches/blocks/coil_bench.py (variant tcoil), transistors, schematic, at the termination and
* boost codes the logic found (16, 5 / 26, 6 / 8, 5 at tt / ss / ff); the figures, beside those of
* tx_drv on the same decks, are in circuits/tcoil.sp. Not used by the lane, and not a cell of the
* signoff configuration.
*
.subckt tx_drv_tcoil in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss
Xpre in_p in_n vbn_bst pre_p pre_n vdd vss predrv
Xdc pre_p pre_n vbn_dc ctap_p ctap_n vdd vss dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp ctap_p ctap_n vdd vss booster
Xterm_p term_p c0 c1 c2 c3 c4 vdd vss term
Xterm_n term_n c0 c1 c2 c3 c4 vdd vss term
Xcoil_p pad_p ctap_p term_p vss tcoil
Xcoil_n pad_n ctap_n term_n vss tcoil
Xesd_p pad_p vdd vss pad_esd
Xesd_n pad_n vdd vss pad_esd
.ends tx_drv_tcoil
