* phase_det: the UI detector of the duty-cycle and quadrature corrector, composite (instances only):
* pd_sense and cmp
*
* What it does
*   pd_sense divides and low-passes each pad's voltage: out_p - out_n is the mean of the pads'
*   differential voltage over the logic's 4-UI training pattern, times the divider's ratio. The
*   clocked comparator (cmp, the same block as the termination calibration's) decides its sign on each
*   rising edge of strobe and holds pe: pe = 1 when the pads' mean is above the comparator's offset,
*   i.e. when the pattern's high UIs are the wider. The logic sends each pattern and its inverse, and
*   takes the middle of the two codes where the decision turns: the comparator's offset (and the
*   driver's pulse-width distortion, which enters a pattern and its inverse alike) is cancelled in the
*   logic.
*
*   pad_p, pad_n --pd_sense--> sense_p, sense_n --cmp(strobe)--> pe
*
* Ports (in order)
*   pad_p, pad_n  in   analog, the pads (tx_drv's outputs)
*   strobe        in   CMOS, the strobe from the logic (a rising edge decides)
*   pe            out  CMOS, the held decision, to the logic's synchroniser
*   vdd, vss           supply
*
* The instance names are fixed: the mismatch draws of a seed are keyed by them
* (bandboost/mismatch.py); cmp keeps the name Xcmp, so its draws are those it had before.
.subckt phase_det pad_p pad_n strobe pe vdd vss
Xsense pad_p pad_n sense_p sense_n vdd vss pd_sense
Xcmp sense_p sense_n strobe pe vdd vss cmp
.ends phase_det
