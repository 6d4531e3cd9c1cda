* booster: high-frequency booster beside the DC driver, fed through RC high-pass filters (leaf block)
*
* What it does
*   Adds current at the pads only at data transitions. Each gate takes the pre-driver's output
*   through a single-pole RC high-pass filter (Cc in series, Rh to vhp), so after an edge the gate
*   steps by about 75 % of the pre-driver's step and decays back to vhp with a time constant of about
*   28 ps. The devices are a pseudo-differential pair in class AB: no tail; each device's source goes
*   to vss through the code switch of its unit, and at rest both gates sit at vhp, where a device
*   carries about 4 uA a fin (set by the bias block's replica). After an edge one device turns on
*   hard and the other off, so the pad that falls gets a current pulse several times the rest
*   current. The pair is crossed like the DC driver's (g_p drives pad_n), so it adds to the DC
*   driver's edge.
*   Three units, 176, 397 and 977 fins a side, switched by b0, b1, b2 (CMOS, 1 = on) at their
*   sources; code 0 leaves every switch off and adds no current. The weights (0.65 : 1.47 : 3.62, not
*   1 : 2 : 4) spread the boost in dB: the pad's 12.5 GHz swing grows less than in proportion at the
*   high codes (the pads run out of headroom), so binary weights gave a first step of 2.5 dB and a
*   last one of 0.3 dB; these weights keep every step under 2 dB and the sum still reaches 6 dB.
*   Neutralisation: Cx from each gate to the pad on its own side (pad_p for g_p, whose device drains
*   pad_n) cancels the gate-drain capacitance's coupling from the pads into the gates. Without it the
*   gates' feedback made the pads look like up to 440 fF at code 7 and the return loss fell to 9.6 dB.
*
* Why class AB and not a pair with a tail
*   A tailed pair needs its tail current as common-mode current at all times. At 0.7 V with 25 ohm
*   at each pad, the 14 to 19 mA tail a 6 dB boost asks for lowers both pads by 0.17 to 0.24 V at
*   DC; the DC driver's pair goes into triode and the booster's own tail is squeezed. With this
*   pre-driver and DC driver the tailed pair reached 5.2 dB at code 7 with the DC swing at
*   314 mVppd (14 mA tail), and 5.8 dB with the swing down to 277 mVppd (19 mA), tt (drv_boost).
*   Here the sources go to vss through a switch: the devices need only about 0.15 V at their
*   drains, so the pads can swing down to about 0.22 V on 1010, and the rest current (12 mA at
*   code 7) is less than the tailed pair's 14 to 19 mA for more boost. The price is linearity: the
*   current is not a linear function of the gate voltage, so pulse responses superpose only
*   approximately (figures); the tailed pair, fully switched by the same gate swing, superposed no
*   better (24 % of the peak-to-peak at worst at its code 7, drv_prbs, tt).
*
* Ports (in order)
*   in_p in_n    in   CML from predrv (high near vdd, swing about 0.33 V), AC-coupled here
*   b0 b1 b2     in   CMOS 0 / vdd, boost code, b0 first; each drives its unit's source switch
*                     (176, 397, 977 fins of gate)
*   vbn          in   not used: this booster has no tail. The port stays so that the block keeps the
*                     page's port list; the bias block drives it as a 25 uA a fin line
*   vhp          in   DC level of the gates, from the bias block (about 0.30 V at tt); 0 in idle,
*                     which turns every device off
*   pad_p pad_n  out  current-mode, beside dcdrv on the pads
*   vdd vss           supply, 0.7 V +-5 %; 0 to 100 C
*
* Design figures
*   Cc = 300 fF and Rh = 70 ohm: the gates (1550 fins, about 80 fF with their overlap) and Cx (20 fF)
*   load the filter's output; Cc / (Cc + Cg + Cx) is about 0.75, which sets the 12.5 GHz drive the
*   gates get; the corner 1 / (2 pi Rh (Cc + Cg + Cx)) is about 5.7 GHz, under 12.5 GHz so the 1010
*   pattern passes, and high enough that after 16 equal bits the booster has fallen silent (it adds
*   0.15 dB to the low-frequency fundamental at code 7). A larger Rh (400 instead of 200 ohm, an
*   earlier sizing) loads the pre-driver less but let the booster run on for about 3.5 UI and cut the
*   boost at code 7 by 1.2 to 1.7 dB (drv_boost, tt); a smaller Cc gave less drive.
*   This is how the failure of RC filters driving wide gates is avoided here: Cc is about four
*   times the gates' capacitance, so the divider passes 0.74 of the pre-driver's swing on 1010; the
*   pre-driver's output impedance (36 ohm) is under half the filter's input impedance at 12.5 GHz
*   (about 90 ohm: 104 fF in parallel with 136 ohm, small-signal); and the filter's corner sits at
*   0.45 of 12.5 GHz, so the 12.5 GHz drive is near the divider's full value.
*   Units: pair devices w x 270 fins a side with w = 0.65, 1.47, 3.62 (176, 397, 977 fins); the rest
*   density (about 4 uA a fin) trades boost against common-mode current: at half of it code 7 lost
*   1.0 dB, at a quarter 2.1 dB (drv_boost, tt). Source switches have as many fins as the unit's pair
*   device (8 uA a fin at rest); the replica in bias holds the same switch density.
*
* Topology (one unit of three; Cc, Rh and Cx are shared)
*
*   in_p --||-- g_p --[Rh]-- vhp --[Rh]-- g_n --||-- in_n
*          Cc    |                          |    Cc
*   pad_p --||---+      pad_n --||----------+        Cx: neutralisation
*           Cx   |             Cx           |
*        pad_n --|[Np]                 [Nn]|-- pad_p   (crossed: g_p pulls pad_n down)
*                +-------- s<k> -----------+
*                           |
*                   b<k> --|[Nw]  code switch
*                           |
*                          vss
*
* Figures (benches/blocks/drv_bench.py: drv_boost, drv_prbs, drv_op, drv_cap; transistors,
* schematic; tt, 0.7 V, 25 C unless a corner is named; ss and ff at their calibrated termination codes)
*   boost at 12.5 GHz over 781.25 MHz, ratio of the fundamentals of the pad voltage into 100 ohm
*   differential (drv_boost), codes 0 .. 7:
*     tt  -1.88 -0.02  1.81  2.96  4.86  5.43  6.00  6.35 dB   largest step 1.90 dB, smallest 0.35 dB
*     ss  -3.14 -1.50  0.16  1.24  3.12  3.75  4.41  4.86 dB   largest step 1.88 dB
*     ff  -1.50  0.43  2.34  3.53  5.46  6.00  6.47  6.74 dB   largest step 1.94 dB
*   gate drive       on 1010 the gate swings 0.74 of the pre-driver's swing (code 7, tt)
*   rest current     12.35 mA in all at code 7 (tt), 11.75 mA (ss), 12.95 mA (ff) (drv_op); it lowers
*                    both pads by about 0.15 V and the DC swing from 363 to 329 mVppd (tt)
*   power            at code 7 over PRBS7 the pads draw 14.3 mW (dcdrv's 5.1 mW and this block's
*                    9.2 mW), about half of it through the far end (drv_prbs, tt)
*   superposition    the PRBS7 waveform at the pads against the sum of the isolated bit's pulse
*                    response: 19.7 % of the peak-to-peak at worst, 12.4 % rms at code 7; 0.8 % and
*                    0.5 % at code 0 (drv_prbs, tt)
*   pad capacitance  with dcdrv, 93 fF a pad at 6.25 GHz at codes 0, 4 and 7; return loss at the pads
*                    (term, pad_esd, driver) 10.9, 11.1, 11.2 dB over 100 MHz .. 6.25 GHz at codes 0,
*                    4, 7 (tt); 10.8 .. 11.2 dB (ss), 11.2 dB (ff); 5.9 dB at 12.5 GHz (drv_cap)
*   output impedance the rest current's output conductance pulls the pads' 50 ohm down: high pad
*                    46.3 ohm, low pad 38.0 ohm at code 7, against 49.9 and 48.2 ohm at code 0
*                    (incremental, drv_op, tt)
*
.subckt booster in_p in_n b0 b1 b2 vbn vhp pad_p pad_n vdd vss
* Junction estimate (docs/blocks.md): per fin 27 nm x 34 nm of diffusion; totals for N fins.
.param fa=0.918e-15 fp=27n gp0=34n

* High-pass filters: Cc in series, Rh to vhp (corner about 5.7 GHz with the gates' load).
Cc_p in_p g_p {300f*cap_scale}
Rh_p g_p vhp {70*res_scale}
Cc_n in_n g_n {300f*cap_scale}
Rh_n g_n vhp {70*res_scale}
* Neutralisation: about the gate-drain overlap of the 1550 fins (13 aF a fin).
Cx_p pad_p g_p {20f*cap_scale}
Cx_n pad_n g_n {20f*cap_scale}

* Unit 0 (b0): 176 fins a side, 0.65 of 270.
Np0 pad_n g_p s0 vss nmos_slvt l=20n nfin=176 adej={176*fa} asej={176*fa} pdej={2*(176*fp+gp0)} psej={2*(176*fp+gp0)}
Nn0 pad_p g_n s0 vss nmos_slvt l=20n nfin=176 adej={176*fa} asej={176*fa} pdej={2*(176*fp+gp0)} psej={2*(176*fp+gp0)}
Nw0 s0 b0 vss vss nmos_slvt l=20n nfin=176 adej={176*fa} asej={176*fa} pdej={2*(176*fp+gp0)} psej={2*(176*fp+gp0)}
* Unit 1 (b1): 397 fins a side, 1.47 of 270.
Np1 pad_n g_p s1 vss nmos_slvt l=20n nfin=397 adej={397*fa} asej={397*fa} pdej={2*(397*fp+gp0)} psej={2*(397*fp+gp0)}
Nn1 pad_p g_n s1 vss nmos_slvt l=20n nfin=397 adej={397*fa} asej={397*fa} pdej={2*(397*fp+gp0)} psej={2*(397*fp+gp0)}
Nw1 s1 b1 vss vss nmos_slvt l=20n nfin=397 adej={397*fa} asej={397*fa} pdej={2*(397*fp+gp0)} psej={2*(397*fp+gp0)}
* Unit 2 (b2): 977 fins a side, 3.62 of 270.
Np2 pad_n g_p s2 vss nmos_slvt l=20n nfin=977 adej={977*fa} asej={977*fa} pdej={2*(977*fp+gp0)} psej={2*(977*fp+gp0)}
Nn2 pad_p g_n s2 vss nmos_slvt l=20n nfin=977 adej={977*fa} asej={977*fa} pdej={2*(977*fp+gp0)} psej={2*(977*fp+gp0)}
Nw2 s2 b2 vss vss nmos_slvt l=20n nfin=977 adej={977*fa} asej={977*fa} pdej={2*(977*fp+gp0)} psej={2*(977*fp+gp0)}

* Wire loads: every internal net and both outputs (vbn's wire belongs to the bias block).
Cw_g_p g_p vss {0.15f*wire_scale}
Cw_g_n g_n vss {0.15f*wire_scale}
Cw_s0 s0 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_pad_p pad_p vss {0.15f*wire_scale}
Cw_pad_n pad_n vss {0.15f*wire_scale}
.ends booster
