* clkbuf_edges: delay, 20-80 % edges, power and input charge of clkbuf at its two loads.
*
* Bench side (not IP): a bench trapezoid 0..vdd, 15 ps edges (0-100 %), 6.25 GHz, through 100 ohm
* into each buffer.
*   x0  the ck0 buffer: mux4's ck0 pin (about 1.2 fF, from mux4_prbs) and ser16to4's ck input
*       (estimated 3 fF): 4.2 fF beyond the buffer's own 1 fF spine
*   x1  any other phase: mux4's pin alone, 1.2 fF
* Each buffer has its own supply, so that its power is its own (load CV^2 f included).
* Figures, in ps, uW and fF (printed as name = number):
*   clkbuf_delay_ps_ck0 / _other   mid-level in (bench source) to mid-level out, mean of rise and fall
*   clkbuf_skew_ps_ck0 / _other    rise delay - fall delay (duty-cycle error the buffer adds, x 2)
*   clkbuf_rise_ps_*, clkbuf_fall_ps_*   20-80 % edges at the output
*   clkbuf_power_uw_*              vdd x mean supply current over 4 periods
*   clkbuf_cin_ff                  charge into the input over one rising edge / vdd (x1)
* Judged against the design figures in circuits/clkbuf.sp: edges <= 8 ps into the ck0 load.
.include header.spice
.include cells.spice

vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
Vg0 g0 0 PULSE(0 {vdd} 192.5p 15p 15p 65p 160p)
Vg1 g1 0 PULSE(0 {vdd} 192.5p 15p 15p 65p 160p)
Rg0 g0 in0 100
Rg1 g1 in1 100
X0 in0 out0 vdd0 0 clkbuf
X1 in1 out1 vdd1 0 clkbuf
Cl0 out0 0 4.2f
Cl1 out1 0 1.2f

* ASAP7 on ngspice: noopiter goes straight to gmin stepping for the operating point.
.options noopiter
.control
tran 0.25p 1.2n 0 0.5p
* levels from the simulated supply (the corner's vdd)
let vsup = v(vdd1)[0]
let vmid = vsup / 2
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup
meas tran dr0 trig v(g0) val=$&vmid rise=3 targ v(out0) val=$&vmid rise=3
meas tran df0 trig v(g0) val=$&vmid fall=3 targ v(out0) val=$&vmid fall=3
meas tran tr0 trig v(out0) val=$&v20 rise=3 targ v(out0) val=$&v80 rise=3
meas tran tf0 trig v(out0) val=$&v80 fall=3 targ v(out0) val=$&v20 fall=3
meas tran dr1 trig v(g1) val=$&vmid rise=3 targ v(out1) val=$&vmid rise=3
meas tran df1 trig v(g1) val=$&vmid fall=3 targ v(out1) val=$&vmid fall=3
meas tran tr1 trig v(out1) val=$&v20 rise=3 targ v(out1) val=$&v80 rise=3
meas tran tf1 trig v(out1) val=$&v80 fall=3 targ v(out1) val=$&v20 fall=3
meas tran i0 avg i(vdd0) from=360p to=1000p
meas tran i1 avg i(vdd1) from=360p to=1000p
* input charge over the third rising edge of the source (512.5 to 527.5 ps), and 33 ps after it
meas tran qin integ i(vg1) from=512p to=560p
let dly0 = (dr0 + df0) / 2 * 1e12
let skw0 = (dr0 - df0) * 1e12
let dly1 = (dr1 + df1) / 2 * 1e12
let skw1 = (dr1 - df1) * 1e12
let ris0 = tr0 * 1e12
let fal0 = tf0 * 1e12
let ris1 = tr1 * 1e12
let fal1 = tf1 * 1e12
let pw0 = -i0 * vsup * 1e6
let pw1 = -i1 * vsup * 1e6
let cinp = -qin / vsup * 1e15
echo "clkbuf_delay_ps_ck0 = $&dly0"
echo "clkbuf_skew_ps_ck0 = $&skw0"
echo "clkbuf_rise_ps_ck0 = $&ris0"
echo "clkbuf_fall_ps_ck0 = $&fal0"
echo "clkbuf_power_uw_ck0 = $&pw0"
echo "clkbuf_delay_ps_other = $&dly1"
echo "clkbuf_skew_ps_other = $&skw1"
echo "clkbuf_rise_ps_other = $&ris1"
echo "clkbuf_fall_ps_other = $&fal1"
echo "clkbuf_power_uw_other = $&pw1"
echo "clkbuf_cin_ff = $&cinp"
.endc
.end
