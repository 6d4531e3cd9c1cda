* pd_sense: the UI detector's sense network at the pads (leaf block, passive: resistors and capacitors)
*
* What it does
*   Takes each pad's voltage through a high-impedance divider that shifts it from the pads' common
*   mode (about 0.55 .. 0.62 V over the corners) into the comparator's input range (0.25 .. 0.40 V),
*   and low-passes it in two RC sections, so that out_p - out_n is the mean of the pads' differential
*   voltage over the training pattern times the divider's ratio. With a 4-UI pattern of period
*   T = 160 ps sent by the logic, the mean is proportional to the pattern's high UIs less its low
*   ones: phase_det's comparator (cmp) decides its sign at the logic's strobe.
*
* Topology (one side; the n side the same)
*
*   pad_p --[R1 18k]--+-- x_p --[R3 20k]--+-- out_p  (to cmp in_p)
*                     |                   |
*                  [R2 22k]            [C2 50f]
*                  [C1 100f]              |
*                     |                  vss
*                    vss
*
* Ports (in order)
*   pad_p, pad_n  in   analog, the pads (tx_drv's pad_p / pad_n)
*   out_p, out_n  out  analog, into cmp's in_p / in_n
*   vdd, vss           supply (vdd unused: a passive network)
*
* Sizes and their reasons (first cut)
*   R1 / R2: the divider's ratio 22 / 40 = 0.55 puts a pad common mode of 0.55 .. 0.62 V at
*     0.30 .. 0.34 V, inside cmp's input range; 40 kohm from each pad to vss loads a 50 ohm pad by
*     0.13 % (15 uA of DC current a pad at 0.6 V).
*   C1, R3, C2: two poles near 160 MHz (9.9 kohm * 100 fF and 20 kohm * 50 fF): the pattern's ripple
*     at 6.25 GHz is attenuated by about 1500.
.subckt pd_sense pad_p pad_n out_p out_n vdd vss
R1p pad_p x_p 18k
R2p x_p vss 22k
C1p x_p vss 100f
R3p x_p out_p 20k
C2p out_p vss 50f
R1n pad_n x_n 18k
R2n x_n vss 22k
C1n x_n vss 100f
R3n x_n out_n 20k
C2n out_n vss 50f
.ends pd_sense
