* ser16to4_flop: setup time, hold time and clock-to-q of the block's flip-flop (ser16to4_dff)
*
* Two flip-flops, one taking a rising and one a falling data step, each loaded with 1 fF (an output
* of the block into mux4's retiming input, the heaviest load a flip-flop of the block drives). The
* clock is a trapezoid 0..vdd with 14 ps edges (0..100 %; about 11 ps 10..90 %, where the block's
* own clock spine has 14 ps rising and 11 ps falling at tt), rising through vdd/2 at 80, 240, 400
* and 560 ps. The data step crosses vdd/2 at 400 ps + toff, with 10 ps edges; toff runs from -20 ps to +20 ps in 1 ps steps.
* benches/blocks/ser16to4_prbs.py reads the waveforms and takes, from each sweep:
*   setup time  the latest step before the edge that the edge at 400 ps still takes, with clock-to-q
*               at most 10 % above its value for an early step;
*   hold time   the earliest step after the edge that leaves the old value in place, the output
*               moving by less than 10 % of vdd until the next edge.
* Times are vdd/2 to vdd/2, from the clock at the flip-flop's pin.
.include header.spice
.include cells.spice
.param toff=0

Vdd vdd 0 {vdd}
Vck ck 0 PULSE(0 {vdd} 73p 14p 14p 66p 160p)
Vdr dr 0 PULSE(0 {vdd} {395p+toff} 10p 10p 1n 2n)
Vdf df 0 PULSE({vdd} 0 {395p+toff} 10p 10p 1n 2n)
Xr dr ck qr vdd 0 ser16to4_dff
Xf df ck qf vdd 0 ser16to4_dff
Cqr qr 0 1f
Cqf qf 0 1f

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
shell rm -f ser16to4_flop_wave.txt
let off = -20e-12
let n = 0
while n < 41
  alterparam toff = $&off
  reset
  tran 0.5p 700p 0 0.5p
  wrdata ser16to4_flop_wave.txt v(ck) v(dr) v(df) v(qr) v(qf)
  let off = off + 1e-12
  let n = n + 1
end
echo "flop_sweeps = $&n"
.endc
.end
