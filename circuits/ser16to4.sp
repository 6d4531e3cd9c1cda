* ser16to4: 16:4 CMOS serialiser and its word-clock divider (leaf block of bandboost-tx)
*
* What it does
*   Takes a 16-bit word d0..d15 from the logic once every four periods of ck (6.25 GHz) and sends it
*   on four quarter-rate lines: q<k> carries d<k>, d<k+4>, d<k+8>, d<k+12> in turn, 160 ps each, the
*   four lines launched together on the rising edge of ck. mux4 puts q<k> in UI k, so d0 leaves the
*   lane first. It divides ck by 4 into ckw, the logic's word clock. It has no reset: the divider is
*   a two-stage Johnson counter whose four states all lie on its one cycle, and the load is decoded
*   from the same two flip-flops, so it starts from any power-up state and takes each word in the
*   same cycle. All CMOS, single clock phase: true-single-phase (TSPC) flip-flops and
*   transmission-gate muxes.
*
* Ports (in this order)
*   d0..d15  in   CMOS 0..vdd  the word; the logic launches it on the rising edge of ckw and it
*                              settles within 200 ps; the block takes it 437..454 ps after that edge
*                              (ss..ff), inside the 250..600 ps window of the project's block page.
*                              Load (charge over vdd at a rising edge): 0.14 fF on d0..d11 (through a
*                              transmission gate), 0.16..0.21 fF on d12..d15 (a flip-flop input)
*   ck       in   CMOS 0..vdd  6.25 GHz, 50 %: ck0 of the block page, from a clkbuf on a clock spine;
*                              load 0.44..0.59 fF (the local clock buffer's input)
*   ckw      out  CMOS 0..vdd  1.5625 GHz word clock, ck / 4, 50 %; rises 46 ps after ck at tt
*                              (38 ff .. 60 ss); drives the logic's clock input (2 fF estimated) and
*                              carries a 1 fF line, with 18 ps / 15 ps edges (10..90 %, tt)
*   q0..q3   out  CMOS 0..vdd  6.25 Gb/s each; ck-to-q 32 ps at tt (31..33), 26 ps ff, 41 ps ss;
*                              drives mux4's retiming input (1 fF estimated) with 17 ps / 12 ps edges
*   vdd, vss      supply       0.7 V (0.665 .. 0.735 V), 0 .. 100 C
*
* Design figures (transistors, schematic with junction areas and wire loads; decks
* benches/blocks/ser16to4_prbs.sp and ser16to4_flop.sp through benches/blocks/ser16to4_prbs.py)
*   PRBS7, 40 words (640 bits) at each of tt, ss, ff: no bit wrong; from four forced divider states
*   at tt, 6 words each: no bit wrong, the same latency
*   supply power 86 uW at tt (76 ss, 103 ff), about 3.4 fJ a bit at 25 Gb/s
*   flip-flop (1 fF load): setup 10 ps, hold 1 ps, ck-to-q 19 ps rising / 17 ps falling at tt
*   least slack at tt (setup / hold, ps): shift 95 / 18, load 96 / 46, divider 128 / 15, word 359 / 268;
*   least setup slack 75 ps at ss (shift), least hold slack 13 ps at ff (divider); at ss with every
*   wire load doubled, no bit wrong in 640, least setup slack 49 ps (shift)
*   262 transistors
*
* Topology
*
*   ck --|>o--|>o-- ckl: clock spine of the 18 flip-flops (4 and 12 fins)
*
*   divider (Johnson counter, div_a <= !div_b, div_b <= div_a):
*     +------------------------- div_b_b <--o<|---------+
*     |                                                 |
*     +--> [FA] --div_a--+--> [FB] --div_b--------------+
*                        +--|>o--|>o-- ckw (2 and 4 fins)
*     ld = NOR(div_a, div_b_b) --|>o-- ld_b
*   state (div_a div_b) after the rising edges e0..e3 of a word: 10, 11, 01 (ld = 1), 00;
*   e0 raises ckw; e3, the third rising edge after it, takes the word
*
*   lane k = 0..3:
*     d<k+12>      d<k+8>           d<k+4>           d<k>
*        |            | 1              | 1              | 1
*      [sh3] ------> mux -> [sh2] --> mux -> [sh1] --> mux -> [sh0] --> q<k>
*                     0                0                0       (mux: 1 while ld = 1, load;
*                                                                     0 while ld = 0, shift)
*     every [shN] takes its input on each rising edge of ckl; what sh3 takes is used only when
*     taken at the load edge
*
* Wire loads: 0.15 fF on every gate-output net (the stack nodes inside a gate are shared diffusion
* and carry none), 1 fF on the clock spine ckl, on ld and ld_b (lines through the 12 muxes) and on
* ckw (a clock line to the logic). Junction areas on every device (the block page's estimate).
* Run at tt, ss and ff (the specification's corners) with wire_scale 1, and at ss with wire_scale 2.
*
.subckt ser16to4_dff d ck q vdd vss
* Positive-edge TSPC flip-flop (single clock phase) with a static output inverter.
*   stage 1  x  = !d while ck = 0, held while ck = 1 (clocked PMOS next to x)
*   stage 2  y  precharged high while ck = 0, evaluates !x when ck rises
*   stage 3  qb = !y while ck = 1, held while ck = 0
*   output   q  = !qb, a static driver for the next mux or the block's output
.param af=0.918e-15 pf=54e-9 pc=68e-9
* stage 1: a P stack of 2+2 fins is about as strong as the 1-fin N, so x rises about as fast as it
* falls; its load is y's pull-down gate (2 fins) and the x wire, about 0.4 fF (estimate)
Np1 n1 d vdd vdd pmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Np2 x ck n1 vdd pmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nn1 x d vss vss nmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
* stage 2: the N stack of 2+2 fins discharges y faster than stage 3's 1+1-fin stack pulls a held-high
* qb down after the rising edge (the TSPC output glitch); 1-fin precharge P, y has a whole half period
Np3 y ck vdd vdd pmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Nn2 y x n2 vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nn3 n2 ck vss vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
* stage 3: P of 2 fins raises qb; N stack of 1+1 fins keeps that glitch small: under 10 mV at q in
* benches/blocks/ser16to4_flop.sp at tt
Np4 qb y vdd vdd pmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nn5 qb y n3 vss nmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Nn4 n3 ck vss vss nmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
* output inverter: 2 fins drive the next mux, or at the block's output 1 fF (mux4's input, estimate)
* plus wire, with 17 ps / 12 ps edges (10..90 %, tt, PRBS deck)
Nn6 q qb vss vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Np6 q qb vdd vdd pmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
* wire loads of the gate-output nets (the stack nodes n1 n2 n3 are shared diffusion, no wire)
Cwx x vss {0.15f*wire_scale}
Cwy y vss {0.15f*wire_scale}
Cwqb qb vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
.ends ser16to4_dff

.subckt ser16to4_mux2 a b s s_b y vdd vss
* 2:1 transmission-gate mux: y = a while s = 1, y = b while s = 0.
* 1 fin a device: a few kohm on (estimate), into about 0.4 fF of flip-flop input and wire: a few ps,
* against the 95 ps of setup slack that the shift path has at tt.
.param af=0.918e-15 pf=54e-9 pc=68e-9
Nna y s a vss nmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Npa y s_b a vdd pmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Nnb y s_b b vss nmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Npb y s b vdd pmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Cwy y vss {0.15f*wire_scale}
.ends ser16to4_mux2

.subckt ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck ckw q0 q1 q2 q3 vdd vss
.param af=0.918e-15 pf=54e-9 pc=68e-9
* ---- local clock buffer: ck -> ck_b -> ckl (the block's clock spine, 18 flops)
* 4 fins present 0.5 fF to the clock spine outside (tt, PRBS deck); 12 fins drive the 18 flip-flops'
* 108 clocked fins (about 7 fF, estimate) and the 1 fF spine with 14 ps / 11 ps edges (10..90 %, tt),
* fan-out 3 from the first stage
Nnc1 ck_b ck vss vss nmos_slvt l=20n nfin=4 adej={4*af} asej={4*af} pdej={4*pf+pc} psej={4*pf+pc}
Npc1 ck_b ck vdd vdd pmos_slvt l=20n nfin=4 adej={4*af} asej={4*af} pdej={4*pf+pc} psej={4*pf+pc}
Nnc2 ckl ck_b vss vss nmos_slvt l=20n nfin=12 adej={12*af} asej={12*af} pdej={12*pf+pc} psej={12*pf+pc}
Npc2 ckl ck_b vdd vdd pmos_slvt l=20n nfin=12 adej={12*af} asej={12*af} pdej={12*pf+pc} psej={12*pf+pc}
Cwck_b ck_b vss {0.15f*wire_scale}
Cwckl ckl vss {1f*wire_scale}
* ---- divide-by-4: a two-stage Johnson counter, div_a <= !div_b, div_b <= div_a
* Its four states (div_a div_b) 00 -> 10 -> 11 -> 01 -> 00 are one cycle: no state lies outside it,
* so it starts from any power-up state, and the load below is decoded from the same two flops.
Xfa div_b_b ckl div_a vdd vss ser16to4_dff
Xfb div_a ckl div_b vdd vss ser16to4_dff
* 1 fin: div_b_b drives one flip-flop input and the NOR below
Nnib div_b_b div_b vss vss nmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Npib div_b_b div_b vdd vdd pmos_slvt l=20n nfin=1 adej={1*af} asej={1*af} pdej={1*pf+pc} psej={1*pf+pc}
Cwdiv_b_b div_b_b vss {0.15f*wire_scale}
* ---- load decode: ld = !div_a & div_b = NOR(div_a, div_b_b), high in the one period (state 01)
* that ends on the edge where the word is taken: the third rising edge of ck after the one that raises ckw
* ld and ld_b each carry 24 transmission-gate fins (about 1.5 fF) and a 1 fF line through the 12 muxes;
* the NOR's 3-fin series P pull ld up in about 30 ps (10..90 %, tt): load setup slack 96 ps at tt
Npl1 nl1 div_a vdd vdd pmos_slvt l=20n nfin=3 adej={3*af} asej={3*af} pdej={3*pf+pc} psej={3*pf+pc}
Npl2 ld div_b_b nl1 vdd pmos_slvt l=20n nfin=3 adej={3*af} asej={3*af} pdej={3*pf+pc} psej={3*pf+pc}
Nnl1 ld div_a vss vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nnl2 ld div_b_b vss vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nnlb ld_b ld vss vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nplb ld_b ld vdd vdd pmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Cwld ld vss {1f*wire_scale}
Cwld_b ld_b vss {1f*wire_scale}
* ---- word clock out: ckw = div_a, buffered for 2 fF of logic clock input and a 1 fF line
* 2 then 4 fins: fan-out about 2.5 a stage, 18 ps / 15 ps edges at ckw (10..90 %, tt)
Nnw1 ckw_b div_a vss vss nmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Npw1 ckw_b div_a vdd vdd pmos_slvt l=20n nfin=2 adej={2*af} asej={2*af} pdej={2*pf+pc} psej={2*pf+pc}
Nnw2 ckw ckw_b vss vss nmos_slvt l=20n nfin=4 adej={4*af} asej={4*af} pdej={4*pf+pc} psej={4*pf+pc}
Npw2 ckw ckw_b vdd vdd pmos_slvt l=20n nfin=4 adej={4*af} asej={4*af} pdej={4*pf+pc} psej={4*pf+pc}
Cwckw_b ckw_b vss {0.15f*wire_scale}
Cwckw ckw vss {1f*wire_scale}
* ---- four 4-bit load-and-shift registers, lane k = 0..3:
*   ld = 1: sh0..sh3 <= d<k> d<k+4> d<k+8> d<k+12>;  ld = 0: sh0 <= sh1 <= sh2 <= sh3
*   q<k> is the output of sh0, so q<k> sends d<k>, d<k+4>, d<k+8>, d<k+12>, 160 ps each
*   sh3 takes d<k+12> at every edge; only the value taken at the load edge moves on to q<k>
* lane 0
Xs3_0 d12 ckl sh3_0 vdd vss ser16to4_dff
Xm2_0 d8 sh3_0 ld ld_b m2_0 vdd vss ser16to4_mux2
Xs2_0 m2_0 ckl sh2_0 vdd vss ser16to4_dff
Xm1_0 d4 sh2_0 ld ld_b m1_0 vdd vss ser16to4_mux2
Xs1_0 m1_0 ckl sh1_0 vdd vss ser16to4_dff
Xm0_0 d0 sh1_0 ld ld_b m0_0 vdd vss ser16to4_mux2
Xs0_0 m0_0 ckl q0 vdd vss ser16to4_dff
* lane 1
Xs3_1 d13 ckl sh3_1 vdd vss ser16to4_dff
Xm2_1 d9 sh3_1 ld ld_b m2_1 vdd vss ser16to4_mux2
Xs2_1 m2_1 ckl sh2_1 vdd vss ser16to4_dff
Xm1_1 d5 sh2_1 ld ld_b m1_1 vdd vss ser16to4_mux2
Xs1_1 m1_1 ckl sh1_1 vdd vss ser16to4_dff
Xm0_1 d1 sh1_1 ld ld_b m0_1 vdd vss ser16to4_mux2
Xs0_1 m0_1 ckl q1 vdd vss ser16to4_dff
* lane 2
Xs3_2 d14 ckl sh3_2 vdd vss ser16to4_dff
Xm2_2 d10 sh3_2 ld ld_b m2_2 vdd vss ser16to4_mux2
Xs2_2 m2_2 ckl sh2_2 vdd vss ser16to4_dff
Xm1_2 d6 sh2_2 ld ld_b m1_2 vdd vss ser16to4_mux2
Xs1_2 m1_2 ckl sh1_2 vdd vss ser16to4_dff
Xm0_2 d2 sh1_2 ld ld_b m0_2 vdd vss ser16to4_mux2
Xs0_2 m0_2 ckl q2 vdd vss ser16to4_dff
* lane 3
Xs3_3 d15 ckl sh3_3 vdd vss ser16to4_dff
Xm2_3 d11 sh3_3 ld ld_b m2_3 vdd vss ser16to4_mux2
Xs2_3 m2_3 ckl sh2_3 vdd vss ser16to4_dff
Xm1_3 d7 sh2_3 ld ld_b m1_3 vdd vss ser16to4_mux2
Xs1_3 m1_3 ckl sh1_3 vdd vss ser16to4_dff
Xm0_3 d3 sh1_3 ld ld_b m0_3 vdd vss ser16to4_mux2
Xs0_3 m0_3 ckl q3 vdd vss ser16to4_dff
.ends ser16to4
