* rcal: the termination calibration's analog part, composite (instances only): rcal_rep and cmp
*
* What it does
*   The replica of term (rcal_rep) against the bench reference resistor at rref gives vrep and the
*   half-supply reference vhalf; the clocked comparator (cmp) compares them on each rising edge of
*   strobe and holds cal: cal = 1 when vrep > vhalf, i.e. when the replica at the code on c0..c4
*   (with its half unit leg) has less resistance than the reference: the code is high enough.
*   The logic steps the code and reads cal; the lowest code with cal = 1 is the code whose
*   replica is nearest kz times the reference, kz the centring of rcal_rep (its header): the code
*   whose pad impedance, term in parallel with the driver, lies nearest 50 ohm. en = 0 gates the
*   replica's power when calibration is done (the comparator then draws only leakage while strobe
*   is still).
*
* Ports (in order; the block page's rcal ports, refined by en, rcal_rep's power gate)
*   rref     inout  analog   the pin of the bench reference resistor (50 ohm to vss off chip)
*   c0..c4   in     CMOS     termination code, the same lines as both terms
*   en       in     CMOS     1 = replica powered (calibration), 0 = gated
*   strobe   in     CMOS     calibration strobe from the logic (781.25 MHz word clock or divided)
*   cal      out    CMOS     the comparator's held decision
*   vdd, vss supply
*
* Figures: see rcal_rep and cmp; the composite is run by rcal_bench.py (cmp_offset.sp and
* rcal_tran.sp), schematic. The transient search (rcal_tran.sp, no mismatch, runs of 2026-12-20
* with rcal_rep's kz = 1.019 and 3840-fin header, scratch tran1_*) finds the DC table's code at
* every corner: 15 (tt), 25 (ss), 7 (ff); supply with en = 1 over the search 5.26 / 4.67 / 5.93 mW,
* after en falls with the strobe running 19.9 / 58.7 / 20.6 uW (tt / ss at 100 C / ff at 0 C); the
* comparator decides in 75 / 97 / 60 ps at 1.1 / 2.1 / 1.9 mV of input (transistors, schematic).
* In the blocks stage (benches/lane.py) the logic's search on each mismatch seed's table and
* offset sets the termination codes at which the output impedance is judged (rcal_rep's figures).
.subckt rcal rref c0 c1 c2 c3 c4 en strobe cal vdd vss
xrep rref c0 c1 c2 c3 c4 en vrep vhalf vdd vss rcal_rep
xcmp vrep vhalf strobe cal vdd vss cmp
.ends rcal
