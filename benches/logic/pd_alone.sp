* pd_alone: the phase detector's front end (pd_xor) and its comparator (cmp) alone, for the logic
* bench's model of the detector (benches/logic/logic_bench.py, detector_alone)
*
* Bench side (none of it is IP):
* - clocks: four bench trapezoids 0..vdd, 15 ps edges, 6.25 GHz, 50 % duty at the mid level, each
*   through 100 ohm straight into pd_xor's clock pin (no dcc in this deck: the logic's model takes
*   the delays from the clock path's own short run). Their edges are written by the script as PWL
*   sources in place of the @CLOCKS@ line: two timing states of the phases, A then B, each phase
*   moving at a rise of ck0's source, so that the four UI widths the detector averages are set by
*   the bench alone;
* - the select s0 s1 and the strobe: bench levels through 100 ohm with 30 ps edges (the logic's
*   outputs); the select on the script's schedule (@SELECT@: one select held through both states),
*   the strobe held low, so that the averages settle as the network alone makes them (the
*   comparator's offset is its own deck's, pd_cmp_offset.sp);
* - pd_xor's outputs into cmp (its next stage, whose inputs load the averaging nodes as in use),
*   cmp's output pe into the logic's pin, 2 fF;
* - the averaging nodes preset near the first state's level (@PRESET@, .ic lines); the transient
*   starts from initial conditions.
* The script reads every select's settled level from the means of pd_xor's pulse nodes (r0..r3,
* rb0..rb3) and its routing, and the held select's from avg_p - avg_n as well (logic_bench.py, the
* detector alone).
* Saved: the four pins v(ck0)..v(ck270), pd_xor's pulse nodes r0..r3 and rb0..rb3, v(avg_p), v(avg_n),
* the supply v(vdd_pd) and its current i(vdd_pd) (pd_xor and cmp on it, unstrobed).
.include header.spice
.include cells.spice

Vdd_pd vdd_pd 0 {vdd}
* @CLOCKS@
Rck0 ckg0 ck0 100
Rck90 ckg90 ck90 100
Rck180 ckg180 ck180 100
Rck270 ckg270 ck270 100
* @SELECT@
Rs0 sg0 s0 100
Rs1 sg1 s1 100
Vstb stbg 0 0
Rstb stbg strobe 100
Xpd ck0 ck90 ck180 ck270 s0 s1 avg_p avg_n vdd_pd 0 pd_xor
Xcmp avg_p avg_n strobe pe vdd_pd 0 cmp
Cpe pe 0 2f
* @PRESET@
.options rshunt=1e9 method=trap

.control
set filetype=binary
tran 0.5p 14.2n 0 2p uic
write pd_alone.raw v(ck0) v(ck90) v(ck180) v(ck270) v(avg_p) v(avg_n) v(vdd_pd) i(vdd_pd) v(xpd.r0) v(xpd.r1) v(xpd.r2) v(xpd.r3) v(xpd.rb0) v(xpd.rb1) v(xpd.rb2) v(xpd.rb3)
echo pd_alone_done = 1
.endc
.end
