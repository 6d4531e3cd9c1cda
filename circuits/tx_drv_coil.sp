* tx_drv_coil: tx_drv with a series peaking coil (pad_coil) between each side's driver node and its pad
* (composite: instances only; a variant beside tx_drv, not used by the lane)
*
* What it holds: the blocks of tx_drv (predrv, dcdrv, booster, term x 2, pad_esd x 2) with the same
* ports, and pad_coil x 2 in place of tx_drv's T-coils. The drains of dcdrv and booster and the
* termination sit on ctap_p / ctap_n (named as tx_drv's centre taps, the drains' node, so that
* drv_boost's headroom probes resolve; here it is the series coil's driver end); pad_esd and the
* channel on pad_p / pad_n; one pad_coil a side between them. The wire loads are tx_drv's, by its
* span rule: the drains' 1.15 fF on ctap_p / ctap_n, the pad's own 1 fF on the pads, 1.39 fF on
* pre_p / pre_n.
*
*   in_p/in_n --predrv--> pre_p/pre_n --+--> dcdrv   --+--> ctap_p / ctap_n --[pad_coil]--> pad_p / pad_n
*                                       +--> booster --+    term on each ctap         pad_esd on each pad
*
* Ports (in order): as tx_drv (circuits/tx_drv.sp), half (the half-rate mode's cut of predrv) among them.
*
* Runs: benches/blocks/coil_bench.py (variant coil), transistors, schematic; the figures, beside those
* of tx_drv on the same decks, are in circuits/pad_coil.sp. Not used by the lane, and not a cell of the
* signoff configuration.
*
.subckt tx_drv_coil in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss
Xpre in_p in_n vbn_bst half pre_p pre_n vdd vss predrv
Xdc pre_p pre_n vbn_dc ctap_p ctap_n vdd vss dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp ctap_p ctap_n vdd vss booster
Xterm_p ctap_p c0 c1 c2 c3 c4 vdd vss term
Xterm_n ctap_n c0 c1 c2 c3 c4 vdd vss term
Xcoil_p ctap_p pad_p vss pad_coil
Xcoil_n ctap_n pad_n vss pad_coil
Xesd_p pad_p vdd vss pad_esd
Xesd_n pad_n vdd vss pad_esd
Cw_ctap_p_span ctap_p vss {1.15f*wire_scale}
Cw_ctap_n_span ctap_n vss {1.15f*wire_scale}
Cw_pad_p_span pad_p vss {1f*wire_scale}
Cw_pad_n_span pad_n vss {1f*wire_scale}
Cw_pre_p_span pre_p vss {1.39f*wire_scale}
Cw_pre_n_span pre_n vss {1.39f*wire_scale}
.ends tx_drv_coil
