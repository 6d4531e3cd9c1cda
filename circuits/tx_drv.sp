* tx_drv: the composite current-mode driver with its T-coils, terminations and pads (composite: instances
* and the wide nets' wire loads)
*
* What it holds
*   predrv    three CML stages from mux4's output to pre_p / pre_n, its stages 2 and 3 halved in the
*             half-rate mode (pin half; circuits/predrv.sp) (tail line vbn_bst: a 12.5 uA a
*             fin line made at a squeezed tail's drain voltage, which the booster, having no tail,
*             leaves free; on vbn_cml, a plain diode, the last stage carried 75 % of its current at ss)
*   dcdrv     steady 6.2 mA current-steering pair on the centre taps (tail line vbn_dc, 8.33 uA a fin)
*   booster   class-B pair beside it (its drains on the centre taps too), vhp near threshold, its gates fed from pre_p / pre_n through
*             CMOS inverters and RC high-pass filters returned to vhp; b0..b2 set seven thermometer
*             units (code 0 adds no current)
*   tcoil x 2 a bridged T-coil a side (a modelled element, circuits/tcoil.sp): the pad at one end,
*             dcdrv's and booster's drains at the centre tap (ctap_p / ctap_n), the termination at
*             the other end (term_p / term_n)
*   term x 2  50 ohm to vdd a side on the coil's far end, 5-bit code c0..c4 (both sides take the same
*             code)
*   pad_esd x 2  200 fF of pad and clamps a side, on the pads with the channel
*
*   in_p/in_n --predrv--> pre_p/pre_n --+--> dcdrv   --+--> ctap_p / ctap_n (the coils' centre taps)
*                                       +--> booster --+
*   pad_p --[La]-- ctap_p --[Lb]-- term_p (term)      and the same on the n side;
*   pad_esd and the channel on pad_p / pad_n
*
* Ports (in order)
*   in_p in_n        in   CML from mux4 (high at vdd, swing 0.3 V)
*   b0 b1 b2         in   CMOS boost code, b0 first
*   c0 .. c4         in   CMOS termination code, c0 first
*   half             in   CMOS, 1 = the 12.5 Gb/s half-rate mode: predrv's stages 2 and 3 at half their
*                         tails with twice their loads (circuits/predrv.sp); 0 at 25 Gb/s. Static
*   vbn_cml          in   bias line of mux4 (unused here: the port stays for the page's list)
*   vbn_dc vbn_bst   in   bias lines (bias block): dcdrv's tail, predrv's tails (and the booster's
*                         unused port)
*   vhp              in   the booster's gate level
*   pad_p pad_n      out  the pads; in_p high makes pad_p > pad_n
*   vdd vss               supply
*
* Runs: benches/blocks/drv_bench.py (blocks_figures: swing, output impedance, return loss and the boost
* table, driven by mux4; PRBS7 polarity, idle, capacitances), with the bias block beside it; figures
* are in the leaf blocks' headers. With the T-coils, the blocks stage at tt / ss / ff on c829d47
* (transistors, schematic; the codes the logic and the model chose: termination 15 / 25 / 7, boost
* 5 / 6 / 6): DC swing 321.5 / 312.3 / 327.5 mVppd at the judged code; output impedance 51.13,
* 50.48 / 49.96, 49.42 / 50.65, 49.80 ohm (high and low pad, both data states) at the nominal code,
* 49.59 .. 52.10 / 49.42 .. 51.48 / 49.80 .. 51.80 ohm over every seed's code; differential return
* loss 16.84 / 16.66 / 17.41 dB (100 MHz .. 6.25 GHz, both states) and 9.56 / 9.07 / 10.69 dB at
* 12.5 GHz; boost from -0.83 / -1.51 / -0.61 dB at code 0 to 8.89 / 7.34 / 8.54 dB at code 7, steps
* 1.12 .. 1.68 / 0.90 .. 1.69 / 0.90 .. 1.61 dB; the model's statistical eye at ss 109.3 mV and
* 0.638 UI. Without the coils (the CI run of 0c97499, boost 5 / 6 / 6 and termination 25 at ss, the
* model's and the logic's choice): 321.6 / 312.4 / 327.5 mVppd, Zout 48.57 .. 51.31 ohm over
* the corners, return loss 10.35 .. 10.45 dB and 5.56 .. 5.73 dB at 12.5 GHz, boost -2.36 dB at code
* 0 and 6.31 dB at code 7 at ss, statistical eye 90.8 mV and 0.639 UI at ss.
* The coil's cost is at code 7 over the boosted edges (information, drv_boost's probes; the runs
* above, tt / ss / ff): the pads' lowest voltage falls to 0.046 / 0.086 / 0.078 V, below the 0.10 V
* that term and pad_esd are characterised from, and the DC pair (its drains on the centre taps)
* spends 42 / 45 / 34 % of the pattern below its Vdsat, its least Vds - Vdsat -299 / -233 / -313 mV.
* On the same decks at ss without the coil (benches/blocks/coil_bench.py's tx_drv_nocoil on c829d47,
* codes 25 and 7): the pads to 0.151 V, the DC pair 39 % below, -237 mV.
* Idle also turns predrv off (its tail line vbn_bst goes to vss).
*
* Wire loads of the wide nets (an estimate until a layout exists). A net that reaches N fins of drain
* or gate spans the square those fins take: area = N x 27 nm (the kit's fin pitch) x 54 nm (its gate
* pitch) / 0.5 (half the area holds fins; the rest contacts, dummies, guard rings and wiring), span =
* 2 sqrt(area) (the square's half perimeter), C = 0.2 fF/um (the kit's lower metal) x span, and no
* wire below a clock spine's 1 fF; times wire_scale, as every wire load. The blocks' own 0.15 fF
* stubs on these nets stay beside it.
*   ctap_p, ctap_n the drains: dcdrv 580 + booster 2248 drain fins: 2828 fins, 8.2 um^2, span 5.7 um,
*                  1.15 fF (here, on the centre taps)
*   pad_p, pad_n   pad_esd 800 + 960 fins: 1760 fins, 5.1 um^2, span 4.5 um, 0.91 fF: the floor, 1 fF
*                  (here, on the pads)
*   term_p, term_n no fins of drain or gate (term's switches sit behind its resistors): no span load;
*                  the coil's own 5 fF of substrate capacitance at that end stands for its wire
*   pre_p, pre_n   predrv stage 3's 880 drain fins, dcdrv's 580 and the booster inverter's 540 + 2160
*                  gate fins: 4160 fins, 12.1 um^2, span 7.0 um, 1.39 fF (here)
*   g_p, g_n       the booster's 2248 gate fins: 6.6 um^2, span 5.1 um, 1.02 fF (in booster.sp's
*                  wire-load block, Cw_g_p_span and Cw_g_n_span)
* With these loads, at ss (the blocks stage, scratch run of 2026-12-20 on 7708aa8 with them; codes 26
* and 6 found by the logic and the model; transistors, schematic, the statistical eye the model's):
* DC swing 307.8 mVppd, output impedance 48.27 / 47.49 ohm (high / low pad, both states), return loss
* 10.31 dB (5.61 dB at 12.5 GHz), boost -2.80 dB at code 0 to 6.17 dB at code 7, steps 1.00 .. 1.79
* dB, statistical eye 73.7 mV and 0.681 UI; without them (the CI run of 0f6d046) 307.8, 48.3 / 47.5,
* 10.35 (5.63), -2.78 to 6.19, 1.01 .. 1.79, 74.0 and 0.682.
*
.subckt tx_drv in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss
Xpre in_p in_n vbn_bst half pre_p pre_n vdd vss predrv
Xdc pre_p pre_n vbn_dc ctap_p ctap_n vdd vss dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp ctap_p ctap_n vdd vss booster
Xcoil_p pad_p ctap_p term_p vss tcoil
Xcoil_n pad_n ctap_n term_n vss tcoil
Xterm_p term_p c0 c1 c2 c3 c4 vdd vss term
Xterm_n term_n c0 c1 c2 c3 c4 vdd vss term
Xesd_p pad_p vdd vss pad_esd
Xesd_n pad_n vdd vss pad_esd
* Wire loads of the wide nets, from their span (the rule above)
Cw_ctap_p_span ctap_p vss {1.15f*wire_scale}
Cw_ctap_n_span ctap_n vss {1.15f*wire_scale}
Cw_pad_p_span pad_p vss {1f*wire_scale}
Cw_pad_n_span pad_n vss {1f*wire_scale}
Cw_pre_p_span pre_p vss {1.39f*wire_scale}
Cw_pre_n_span pre_n vss {1.39f*wire_scale}
.ends tx_drv
