* tx_drv_coil: tx_drv with a series peaking coil (pad_coil) between each side's driver node and its pad
* (composite: instances only; a variant beside tx_drv, not used by the lane)
*
* What it holds: the blocks of tx_drv (predrv, dcdrv, booster, term x 2, pad_esd x 2) with the same
* ports, and pad_coil x 2. The drains of dcdrv and booster and the termination sit on drv_p / drv_n;
* pad_esd and the channel on pad_p / pad_n; one pad_coil a side between them.
*
*   in_p/in_n --predrv--> pre_p/pre_n --+--> dcdrv   --+--> drv_p / drv_n --[pad_coil]--> pad_p / pad_n
*                                       +--> booster --+    term on each drv         pad_esd on each pad
*
* Ports (in order): as tx_drv (circuits/tx_drv.sp).
*
* Runs: benches/blocks/coil_bench.py (coil_cap, coil_boost, coil_zout), transistors, schematic, at the
* termination and boost codes the logic found (16, 5 / 26, 6 / 8, 5 at tt / ss / ff); the figures,
* beside those of tx_drv on the same decks, are in circuits/pad_coil.sp. Not used by the lane, and
* not a cell of the signoff configuration.
*
.subckt tx_drv_coil in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss
Xpre in_p in_n vbn_bst pre_p pre_n vdd vss predrv
Xdc pre_p pre_n vbn_dc drv_p drv_n vdd vss dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp drv_p drv_n vdd vss booster
Xterm_p drv_p c0 c1 c2 c3 c4 vdd vss term
Xterm_n drv_n c0 c1 c2 c3 c4 vdd vss term
Xcoil_p drv_p pad_p vss pad_coil
Xcoil_n drv_n pad_n vss pad_coil
Xesd_p pad_p vdd vss pad_esd
Xesd_n pad_n vdd vss pad_esd
.ends tx_drv_coil
