* ser16to4_prbs: the 16:4 serialiser at 6.25 GHz with PRBS7 words from a bench model of the logic
*
* What it checks (post-processed by benches/blocks/ser16to4_prbs.py, from the waveforms this deck writes):
*   the q0..q3 streams, bit for bit, against PRBS7 (x^7 + x^6 + 1, seed all ones), with the block's
*   own fixed latency (a word is taken on the third rising edge of ck after the one that raises ckw);
*   that edge lies 250 .. 600 ps after the ckw edge that launched the word (the word-sampling window
*   of the project's block page); ck-to-q, ck-to-ckw, the block's supply power, and the setup and
*   hold margins seen at every flip-flop input of the block.
*
* Bench side (not IP):
*   ck   a trapezoid 0..vdd, 15 ps edges, 6.25 GHz, through 100 ohm into the block's ck pin
*   the logic's output register: an XSPICE d_state machine clocked by ckw (through adc_bridge),
*        stepping through the 127 words of PRBS7 (bit k of word j is bit 16j+k of the stream), 60 ps
*        clock-to-out, its outputs through dac_bridge (0..vdd, 30 ps edges) and 100 ohm into d0..d15
*   loads: 1 fF on each q<k> (an estimate of mux4's retiming input), 2 fF on ckw
*        (the logic's clock input); the block carries its own output wire loads
*   supply: the block alone on Vdd, so that i(Vdd) is the block's own current
*
* Power-up: the transient starts from initial conditions (uic), not from an operating point: every
* node of the block starts at 0 V with vdd present, as at power-up, unless start.spice forces it.
* (At the fast corner, 0 C, an operating point of this deck does not converge: the block's dynamic
* nodes have almost no conductance at DC; the block alone reaches one only through ngspice's
* transient-op fallback.)
* Files beside it, written by the script: words.in (the d_state table), start.spice (the stop time
* tstop, and for a forced power-up state the .ic lines of the divider's flip-flops).
.include header.spice
.include cells.spice
.include start.spice
.csparam tstop_s={tstop}

Vdd vdd 0 {vdd}

* the clock: the first rising edge at 100 ps, 50 % duty at mid level
Vck ckg 0 PULSE(0 {vdd} 100p 15p 15p 65p 160p)
Rck ckg ck 100

* the logic's output register: PRBS7 words launched on the rising edge of ckw
Vzero zero 0 0
aadz [zero] [dzero] adc1
aadc [ckw] [dckw] adc1
.model adc1 adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
awords [dzero] dckw dzero [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15] words
.model words d_state(clk_delay=60p reset_delay=60p state_file="words.in" reset_state=0)
adac [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15]
+ [v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
Rd0 v0 d0 100
Rd1 v1 d1 100
Rd2 v2 d2 100
Rd3 v3 d3 100
Rd4 v4 d4 100
Rd5 v5 d5 100
Rd6 v6 d6 100
Rd7 v7 d7 100
Rd8 v8 d8 100
Rd9 v9 d9 100
Rd10 v10 d10 100
Rd11 v11 d11 100
Rd12 v12 d12 100
Rd13 v13 d13 100
Rd14 v14 d14 100
Rd15 v15 d15 100

* the block
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck ckw q0 q1 q2 q3 vdd 0 ser16to4

* loads: mux4's retiming inputs (estimate) and the logic's clock input
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cckw ckw 0 2f

.control
tran 1p $&tstop_s 0 1p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ser16to4_wave.txt v(ck) v(ckw) v(q0) v(q1) v(q2) v(q3) i(vdd) i(vck) v(v0) v(v12)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xser.ckl) v(xser.ld) v(xser.div_a) v(xser.div_b) v(xser.div_b_b)
+ v(xser.m0_0) v(xser.m1_0) v(xser.m2_0) v(xser.m0_1) v(xser.m1_1) v(xser.m2_1)
+ v(xser.m0_2) v(xser.m1_2) v(xser.m2_2) v(xser.m0_3) v(xser.m1_3) v(xser.m2_3)
echo "ser_wave_written = 1"
.endc
.end
