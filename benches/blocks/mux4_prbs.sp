* mux4_prbs: the quarter-rate 4:1 CML mux carrying PRBS7 at 25 Gb/s, with its four clock buffers.
*
* Run by benches/blocks/mux4_prbs.py, which writes mux4_prbs_data.spice (the q0..q3 sources) into the
* run folder, runs this deck and judges the waveforms it writes to mux4_prbs.raw.
*
* Bench side (not IP):
*   clocks  four trapezoids 0..vdd, 15 ps edges (0-100 %), 160 ps period, 50 % duty at mid level,
*           through 100 ohm each into a clkbuf; phase k rises k*40 ps after ck0. ck0 rises first at
*           tck0 = 200 ps.
*   data    q0..q3 from bench CMOS sources (30 ps edges, 0-100 %) through 100 ohm, all launched
*           together a set clock-to-q after the buffered ck0 rises, as ser16to4 launches them; word m
*           carries PRBS7 bits 4m .. 4m+3, q<k> bit 4m+k (mux4_prbs_data.spice).
*   bias    vbn from a diode-connected nmos_slvt of 4 fins fed by a bench 100 uA source, decoupled
*           by 1 pF: what the bias block gives on vbn_cml.
*   loads   ck0 also drives ser16to4's ck input: its pin capacitance at the corner, cser fF, measured
*           on ser16to4 itself by mux4_prbs.py (drv_bench.ser_ck_pin, the figure the driver's decks
*           load ck0 with), or --ser-ck-ff's value.
*           out_p/out_n drive the pre-driver's input: estimated 4 fF a side (mux4 loads its own
*           output wires).
*   ammeters  0 V sources between each clkbuf and mux4's clock pin measure that pin's charge.
*   supplies  vdd_mux feeds mux4 alone, vdd_ck the four clkbufs, vdd_b the bench bias source.
*
* Judged in mux4_prbs.py: bits at the UI centres against the PRBS7 stream, eye, UI widths, power.
* Run parameters (.param): mux4_prbs.py writes the run's value as a .param line after this one:
*   cser   ser16to4's ck pin on ck0 (fF)
.param cser=1
.include header.spice
.include cells.spice

vdd_mux vddm 0 {vdd}
vdd_ck  vddc 0 {vdd}
vdd_b   vddb 0 {vdd}

* bench clocks: 0..vdd trapezoids, 15 ps edges, width 80 ps - 15 ps at the top for 50 % at mid level
Vck0   ckg0   0 PULSE(0 {vdd} 192.5p 15p 15p 65p 160p)
Vck90  ckg90  0 PULSE(0 {vdd} 232.5p 15p 15p 65p 160p)
Vck180 ckg180 0 PULSE(0 {vdd} 272.5p 15p 15p 65p 160p)
Vck270 ckg270 0 PULSE(0 {vdd} 312.5p 15p 15p 65p 160p)
Rck0   ckg0   ckin0   100
Rck90  ckg90  ckin90  100
Rck180 ckg180 ckin180 100
Rck270 ckg270 ckin270 100
Xcb0   ckin0   ck0   vddc 0 clkbuf
Xcb90  ckin90  ck90  vddc 0 clkbuf
Xcb180 ckin180 ck180 vddc 0 clkbuf
Xcb270 ckin270 ck270 vddc 0 clkbuf
Vam0   ck0   ckm0   0
Vam90  ck90  ckm90  0
Vam180 ck180 ckm180 0
Vam270 ck270 ckm270 0
* ser16to4's ck input on ck0 (its measured pin, or --ser-ck-ff)
Cser ck0 0 {cser*1f}

* data sources vq0..vq3 (nodes qg0..qg3), written by mux4_prbs.py
.include mux4_prbs_data.spice
Rq0 qg0 q0 100
Rq1 qg1 q1 100
Rq2 qg2 q2 100
Rq3 qg3 q3 100

* bias: bench 100 uA into a 4-fin diode (4 x 25 uA), decoupled
Ibias vddb vbn 100u
Nbias vbn vbn 0 0 nmos_slvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Cbias vbn 0 1p
.nodeset v(vbn)=0.48

Xmux q0 q1 q2 q3 ckm0 ckm90 ckm180 ckm270 vbn out_p out_n vddm 0 mux4

* pre-driver input estimate
Clp out_p 0 4f
Cln out_n 0 4f

* ASAP7 on ngspice: plain Newton from zero may fail on the operating point (singular-matrix
* warnings); noopiter goes straight to gmin stepping.
.options noopiter
.control
tran 0.25p 10.9n 0 0.5p
write mux4_prbs.raw v(out_p) v(out_n) v(ck0) v(ck90) v(ck180) v(ck270) v(ckg0) v(ckg90) v(ckg180) v(ckg270)
+ v(q0) v(q1) v(q2) v(q3) v(qg0) v(qg1) v(qg2) v(qg3)
+ v(vddm) i(vdd_mux) i(vdd_ck) i(vam0) i(vam90) i(vam180) i(vam270)
+ v(xmux.f0_y) v(xmux.f1_y) v(xmux.f2_z) v(xmux.f3_z)
+ v(xmux.one0) v(xmux.one1) v(xmux.one2) v(xmux.one3)
+ v(xmux.zero0) v(xmux.zero1) v(xmux.zero2) v(xmux.zero3) v(xmux.tail) v(vbn)
.endc
.end
