* pd_xor: phase-error front end of the corrector's phase detector (leaf block, transistors only)
*
* What it does
*   Turns the pair of UI widths that s1 s0 select into a differential DC voltage avg_p - avg_n whose
*   sign is that of (first - second); phase_det's comparator (cmp) decides it at the logic's strobe.
*   With UI k = R(k+1) - R(k) (rise of ck(90k) to rise of ck(90(k+1)), R(4) = R(0) + 160 ps):
*     sel = 2 s1 + s0   first         second        the logic trims
*       0               UI0 + UI1     UI2 + UI3     ck180
*       1               UI0           UI1           ck90
*       2               UI2           UI3           ck270
*       3               UI1 + UI2     UI3 + UI0     (not used by the sequencer)
*   Pulse k, r<k> = ck(90k) AND NOT ck(90(k+1)), the NOT a local inverter of the next phase (as
*   mux4 selects its UIs), is high from the rise of ck(90k) to the rise of ck(90(k+1)) plus that
*   inverter's delay: its mean is vdd (UI k + t_inv) / 160 ps, and t_inv is the same in all four.
*   Why pulses of rises only: mux4's UIs are made of the four rises only (the duty cycle drops out
*   of them), and the corrector's trims move a phase's rise and fall together, so a detector that
*   also averaged falls (as XORs of adjacent phases do) would null a mix of rise and fall intervals
*   that no trim can make equal to mux4's; these pulses average exactly what mux4 selects.
*   Each side averages the pulses of its pair and the complements of the other pair's:
*     p: r(first) and rb(second),  n: r(second) and rb(first)       (rb<k> = NOT r<k>)
*   so avg_p and avg_n sit at vdd/2 at every select (the pulses alone would sit near 0.28 vdd,
*   about 0.2 V, below cmp's input range), and a width error common to the complements (the NAND's
*   and inverter's unequal edges) cancels between the sides. Each of r<k>, rb<k> drives two equal
*   branches (a, b), each a resistor onto its own capacitor, always driven. Transmission gates route
*   four branches to each side at every select (the same time constant at every select) and the
*   other eight to an idle node q (four of pulses and four of complements: about vdd/2), so that a
*   branch always works into about vdd/2 and sits at the level it will have on a side when it is
*   switched in (left unloaded, a pulse branch sat at 0.28 vdd and a complement's at 0.72 vdd, and
*   each select change kicked the sides by about 10 mV, which then took several ns to leak away):
*     sel 0: p y0a y1a z2a z3a, n y2a y3a z0a z1a     sel 1: p y0a y0b z1a z1b, n y1a y1b z0a z0b
*     sel 2: p y2a y2b z3a z3b, n y3a y3b z2a z2b     sel 3: p y1b y2b z0b z3b, n y0b y3b z1b z2b
*   (y<k>a/b the branches of r<k>, z<k>a/b those of rb<k>; the rest on q). Each side filters its node s
*   through two more RC sections to avg. Ideal gain: vdd / 160 ps = 4.375 mV/ps at sel 1 and 2,
*   half that (2.19 mV/ps) at sel 0 and 3: half the XORs' (whose pulses came twice a period).
*
* Topology (one pulse and one side shown)
*
*   ck(90k) ------+--------------------+         decoder: s0, s1 -> d0..d3 (one-hot) and
*                 +--[inv]-- ckb<k>    |         s0/s1 true and complement, static CMOS
*                     (to NAND k-1)  [NAND2]-- rb<k> --+--[80k]-- z<k>a, z<k>b [2f] --TG-- s_p/s_n/q
*   ck(90k+90) --[inv]-- ckb<k+1> -----+               |
*                                                    [inv]-- r<k> --+--[80k]-- y<k>a [2f] --TG-- ..
*                                                                   +--[80k]-- y<k>b [2f] --TG-- ..
*   s_p --[4f]--[32k]-- m_p --[4f]--[64k]-- avg_p --[5f]   (and the same on the n side); q --[4f]
*
* Ports (in order)
*   ck0..ck270  in   CMOS 0..vdd, 6.25 GHz, quadrature: the corrected clock spines (dcc_dly's
*                    outputs); every pin loads its phase alike (one NAND input and one local
*                    inverter: 12 fins of gate, 0.88 fF at tt: figures below)
*   s0, s1      in   CMOS, static select from the logic (sel = 2 s1 + s0); 1+1 fins each
*   avg_p/avg_n out  analog, near vdd/2 (figures below; inside cmp's input range 0.25 .. 0.40 V),
*                    64 kohm and 5 fF at the pin; into cmp's in_p / in_n
*   vdd, vss         supply, 0.7 V +-5 %; 0 to 100 C
*
* Sizes and their reasons
*   Local complements (ckb), 2 fins N and 3 fins P: each drives one NAND input (7 fins) and its
*     wire; its falling delay (when the next phase rises) is the t_inv every pulse carries alike.
*   NAND2, 4 fins N a device in series and 3 fins P: its output rb<k> drives r<k>'s inverter
*     (7 fins) and four 80 kohm branches rail to rail; the doubled series N gives it a fall about
*     as fast as its rise.
*   Pulse inverter (r), 3 fins N and 4 fins P: four 80 kohm branches (20 kohm in all) rail to rail
*     inside a 45 ps pulse, as the XOR's 3+4 fins did into two 40 kohm (2+2 fins did not reach the
*     rails: the pulse's area then grows faster than its width); its on-resistance (a few kohm)
*     against 20 kohm keeps the mismatch of its drive a small part of the mean. (Sized by the
*     XOR's figures; the pulses' swing was not read from a waveform: the gains within 3 % of
*     vdd / 160 ps at tt are the evidence that they reach the rails.)
*   Branch 80 kohm and 2 fF: four a side in parallel are 20 kohm and 8 fF, the source the ladder
*     was designed on; the static current of all sixteen (each sees +-vdd/2 for part of a period)
*     costs about what the XORs' eight 40 kohm branches did.
*   Averaging network (branches 4 x 2 fF, s 4 fF, 32 kohm, 4 fF, 64 kohm, 5 fF at avg, with cmp's
*     input): the pulses come once a period, so the ripple to filter is at 6.25 GHz, not 12.5 GHz
*     as with the XORs; on a linear model of the ladder (the sel 1 waveform r0 - r1, +-vdd for
*     40 ps each), the XORs' network (2 fF, 16 kohm, 4 fF, 32 kohm) would leave 3.2 mV pk-pk at
*     avg, this one 0.9 mV, settling to a tenth of a step in 2.5 ns (model; run figures below).
*   Routing gates 1+1 fins: they carry only the differences of the branch means; their
*     resistance (four in parallel a side) adds to the ladder's only. Idle node q: 4 fF, a sink
*     at about vdd/2 for the eight branches off the sides (its ripple does not reach avg).
*   Decoder 1 fin a device: static levels, no timing.
*   Unused routing gates are kept, held off, so that every branch node carries three gates and
*     every pulse the same load.
*
* Design figures (transistors, schematic)
*   Bench: benches/blocks/pd_bench.py --corner C --out DIR [--seed N --nominal DIR/detector.json]:
*   the lane's clock path (bench clocks -> dcc -> spines with mux4, ser16to4 and phase_det), two
*   trim states (16, 20, 20, 12) and (16, 12, 12, 20), every select in each, 2.56 ns a select
*   (the figures below; the nominal run has since measured selects 0, 1 and 2 alone, the
*   sequencer's, and the select-3 rows are from that earlier run);
*   pairs from the rises at the spines; comparator offset by pd_cmp_offset.sp; pin charge and
*   pd_xor's power by pd_pins.sp (sel 1). No mismatch unless a seed is named. Rise delays: bench
*   source to spine at the first state's codes (dcc_dly and mux4 as in the tree at the run).
*                                                       tt        ss        ff
*   gain sel 0 (mV/ps)                                2.13      2.04      2.24
*   gain sel 1                                        4.39      4.20      4.58
*   gain sel 2                                        4.40      4.20      4.60
*   gain sel 3                                        2.13      2.01      2.24
*   v0 sel 0 (mV, own offset)                        -0.68     -1.05     -0.75
*   v0 sel 1                                         -0.02     -0.50     -0.39
*   v0 sel 2                                         -0.35     -0.82     -0.61
*   v0 sel 3                                         -0.10     -0.13     -0.09
*   pe flips at sel 0 (ps)                           -0.36     -0.55     -0.30
*   pe flips at sel 1                                -0.02     -0.14     -0.07
*   pe flips at sel 2                                -0.10     -0.21     -0.12
*   pe flips at sel 3                                -0.08     -0.10     -0.01
*   cmp offset (mV)                                  +0.07     +0.07     -0.07
*   ripple sel 0 (mV pk-pk)                           0.88      0.47      1.71
*   ripple sel 1                                      0.91      0.71      1.63
*   ripple sel 2                                      0.95      0.71      1.71
*   ripple sel 3                                      0.92      0.57      1.70
*   settling to 1/10 step (ns)                        2.77      3.45      2.19
*   tau = t10 / ln 10 (ns)                            1.20      1.50      0.95
*   common mode (V)                                  0.351     0.333     0.368
*   rise delay ck0 (ps, codes A)                     42.34     55.32     34.26
*   rise delay ck90                                  45.07     59.08     36.38
*   rise delay ck180                                 45.12     59.13     36.43
*   rise delay ck270                                 38.94     50.63     31.76
*   pin charge rise ck0 (fF)                         0.885     0.810     1.018
*   pin charge rise ck90                             0.884     0.810     1.017
*   pin charge rise ck180                            0.885     0.810     1.018
*   pin charge rise ck270                            0.885     0.810     1.018
*   pin charge fall ck0 (fF)                         0.828     0.823     0.846
*   pin charge fall ck90                             0.827     0.823     0.845
*   pin charge fall ck180                            0.828     0.824     0.846
*   pin charge fall ck270                            0.828     0.824     0.846
*   pd_xor power, sel 1 (uW)                          59.3      49.5      74.1
*   phase_det in the path (uW)                        59.9      50.3      74.6
*   (pin charge: the four pins within 0.004 fF of each other at every corner run)
*   Mismatch: 15 mV delvtrand on every transistor of dcc and phase_det (bandboost.mismatch). The
*   pulse path's devices (the complements, the NAND2s and the pulse inverters) are written as
*   arrays of one-fin unit devices in parallel, each with its own draw, the fin count and junction
*   geometry of each device unchanged (its areas and perimeters shared out among its units), as
*   a common-centroid layout of unit fins averages them (the comparator's input pair is drawn the
*   same way, in units of two fins). With one draw a device whatever its fins, the same seeds gave
*   v0 up to 7.9 mV at ss (seed 3, sel 1) and 5.8 mV at tt; drawn by units, up to 3.4 mV at ss.
*   The short run of each seed (codes 16, selects 1, 2, 0, 2.56 ns a select, on the nominal gain),
*   from the UI-spread bench's runs at tt, ss and ff on these units (ui_bench.ui_spread_figures, 5
*   seeds, schematic); pe flips at (v0 - cmp) / gain:
*   corner seed  v0 sel0  sel1   sel2 (mV)  cmp (mV)  flips sel0  sel1  sel2 (ps)
*   tt  1    -1.46  +1.41  -0.54    +1.39     -1.34  +0.00  -0.44
*   tt  2    +1.29  +0.06  -1.18    +2.81     -0.72  -0.63  -0.91
*   tt  3    -0.38  -0.38  -0.23    -0.22     -0.08  -0.04  -0.00
*   tt  4    +0.79  +0.31  -0.98    -3.93     +2.22  +0.97  +0.67
*   tt  5    -1.24  -2.24  +2.72    +1.59     -1.33  -0.87  +0.26
*   ss  1    -1.79  +1.65  -0.83    +1.88     -1.80  -0.05  -0.65
*   ss  2    +1.75  -0.01  -1.89    +2.61     -0.42  -0.62  -1.07
*   ss  3    -0.44  -0.80  -0.34    -0.22     -0.11  -0.14  -0.03
*   ss  4    +1.08  +0.06  -1.95    -5.20     +3.08  +1.25  +0.77
*   ss  5    -1.43  -3.09  +3.39    +2.42     -1.88  -1.31  +0.23
*   ff  1    -0.94  +1.44  -0.85    +1.44     -1.06  +0.00  -0.50
*   ff  2    +0.67  +0.26  -0.88    +2.76     -0.93  -0.55  -0.79
*   ff  3    -0.51  -0.24  +0.28    -0.17     -0.15  -0.02  +0.10
*   ff  4    +0.38  +0.18  -1.03    -3.88     +1.90  +0.89  +0.62
*   ff  5    -0.75  -1.57  +1.78    +1.39     -0.96  -0.65  +0.08
*   (the nominal figures above did not move with the units: gain 4.2047 against 4.2048 mV/ps and
*   v0 the same to 0.01 mV at ss, sel 1)
* Reading them: the gain is within 3 % of the ideal vdd / 160 ps (4.375 mV/ps at sel 1 and 2,
* 2.19 at sel 0 and 3) at tt, 4 % below at ss and 5 % above at ff; half the XORs' gain, so one
* delay step (about 0.5 ps) is about 2.2 mV at sel 1 and 2 and 1.1 mV at sel 0. The ripple (the
* pulses' 6.25 GHz) is 0.5 to 1.7 mV peak to peak: with the strobe locked to the clocks it is a
* fixed part of the offset at the strobe's phase, at most +-0.2 ps at sel 1, 2 and +-0.4 ps at sel 0
* (ff). Settling to a tenth of a step takes 2.8 ns at tt, 3.5 ns at ss: the logic's PdSettle should
* be at least 3 word cycles (3.84 ns) at ss. The nominal offsets are within 0.6 ps at every select
* and corner; over the five seeds pe flips up to 3.1 ps off at sel 0 (half the gain) and 1.3 ps
* at sel 1, 2 (ss): the comparator's offset (up to 5.2 mV, seed 4) now weighs more than pd_xor's own.
*
* Devices: 232 transistor lines (144 devices, the 32 of the pulse path as 120 one-fin units), 20 resistors and 23 capacitors of the averages, 61 wire capacitors.
.subckt pd_xor ck0 ck90 ck180 ck270 s0 s1 avg_p avg_n vdd vss
* ---- local complements of the phases: one inverter a phase (2+3 fins: drives the 7 fins of one NAND
*      input), the same on every pin; ckb<k> = not ck(90k)
Nnb0u0 ckb0 ck0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Nnb0u1 ckb0 ck0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Npb0u0 ckb0 ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb0u1 ckb0 ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb0u2 ckb0 ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnb1u0 ckb1 ck90 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Nnb1u1 ckb1 ck90 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Npb1u0 ckb1 ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb1u1 ckb1 ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb1u2 ckb1 ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnb2u0 ckb2 ck180 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Nnb2u1 ckb2 ck180 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Npb2u0 ckb2 ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb2u1 ckb2 ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb2u2 ckb2 ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnb3u0 ckb3 ck270 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Nnb3u1 ckb3 ck270 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=8.8e-08 psej=8.8e-08
Npb3u0 ckb3 ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb3u1 ckb3 ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb3u2 ckb3 ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
* ---- four pulses, r<k> = ck(90k) and not ck(90(k+1)): high from the rise of ck(90k) to the rise of
*      ck(90(k+1)) plus the complement's delay (rises only). NAND2 (4 fins N in series, 3 fins P), its
*      output rb<k> = not r<k>, then an inverter (3 fins N, 4 fins P); both drive four 80 kohm branches
* r0: UI 0, from the rise of ck0 to the rise of ck90
Nna0u0 rb0 ck0 nm0 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna0u1 rb0 ck0 nm0 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna0u2 rb0 ck0 nm0 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna0u3 rb0 ck0 nm0 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb0su0 nm0 ckb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb0su1 nm0 ckb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb0su2 nm0 ckb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb0su3 nm0 ckb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npa0u0 rb0 ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa0u1 rb0 ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa0u2 rb0 ck0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb0su0 rb0 ckb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb0su1 rb0 ckb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb0su2 rb0 ckb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr0u0 r0 rb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr0u1 r0 rb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr0u2 r0 rb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npr0u0 r0 rb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr0u1 r0 rb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr0u2 r0 rb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr0u3 r0 rb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
* r1: UI 1, from the rise of ck90 to the rise of ck180
Nna1u0 rb1 ck90 nm1 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna1u1 rb1 ck90 nm1 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna1u2 rb1 ck90 nm1 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna1u3 rb1 ck90 nm1 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb1su0 nm1 ckb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb1su1 nm1 ckb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb1su2 nm1 ckb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb1su3 nm1 ckb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npa1u0 rb1 ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa1u1 rb1 ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa1u2 rb1 ck90 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb1su0 rb1 ckb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb1su1 rb1 ckb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb1su2 rb1 ckb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr1u0 r1 rb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr1u1 r1 rb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr1u2 r1 rb1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npr1u0 r1 rb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr1u1 r1 rb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr1u2 r1 rb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr1u3 r1 rb1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
* r2: UI 2, from the rise of ck180 to the rise of ck270
Nna2u0 rb2 ck180 nm2 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna2u1 rb2 ck180 nm2 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna2u2 rb2 ck180 nm2 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna2u3 rb2 ck180 nm2 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb2su0 nm2 ckb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb2su1 nm2 ckb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb2su2 nm2 ckb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb2su3 nm2 ckb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npa2u0 rb2 ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa2u1 rb2 ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa2u2 rb2 ck180 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb2su0 rb2 ckb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb2su1 rb2 ckb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb2su2 rb2 ckb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr2u0 r2 rb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr2u1 r2 rb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr2u2 r2 rb2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npr2u0 r2 rb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr2u1 r2 rb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr2u2 r2 rb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr2u3 r2 rb2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
* r3: UI 3, from the rise of ck270 to the rise of ck0
Nna3u0 rb3 ck270 nm3 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna3u1 rb3 ck270 nm3 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna3u2 rb3 ck270 nm3 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nna3u3 rb3 ck270 nm3 vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb3su0 nm3 ckb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb3su1 nm3 ckb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb3su2 nm3 ckb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Nnb3su3 nm3 ckb0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npa3u0 rb3 ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa3u1 rb3 ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npa3u2 rb3 ck270 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb3su0 rb3 ckb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb3su1 rb3 ckb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npb3su2 rb3 ckb0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr3u0 r3 rb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr3u1 r3 rb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Nnr3u2 r3 rb3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.667e-08 psej=7.667e-08
Npr3u0 r3 rb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr3u1 r3 rb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr3u2 r3 rb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
Npr3u3 r3 rb3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=7.1e-08 psej=7.1e-08
* ---- select decoder (static CMOS, 1 fin a device: static levels)
Nns0b s0b s0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nps0b s0b s0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nns0i s0i s0b vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nps0i s0i s0b vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nns1b s1b s1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nps1b s1b s1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nns1i s1i s1b vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nps1i s1i s1b vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* d0 = 1 at sel 0: NOR(s0i, s1i), then d0b
Npd0a dm0 s0i vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd0b d0 s1i dm0 vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd0a d0 s0i vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd0b d0 s1i vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd0i d0b d0 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd0i d0b d0 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* d1 = 1 at sel 1: NOR(s0b, s1i), then d1b
Npd1a dm1 s0b vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd1b d1 s1i dm1 vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd1a d1 s0b vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd1b d1 s1i vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd1i d1b d1 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd1i d1b d1 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* d2 = 1 at sel 2: NOR(s0i, s1b), then d2b
Npd2a dm2 s0i vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd2b d2 s1b dm2 vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd2a d2 s0i vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd2b d2 s1b vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd2i d2b d2 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd2i d2b d2 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* d3 = 1 at sel 3: NOR(s0b, s1b), then d3b
Npd3a dm3 s0b vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd3b d3 s1b dm3 vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd3a d3 s0b vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd3b d3 s1b vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnd3i d3b d3 vss vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npd3i d3b d3 vdd vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* ---- branches: each of r<k> and rb<k> drives two resistors (80k) onto their own capacitors (2f),
*      y<k>a, y<k>b from r<k> and z<k>a, z<k>b from rb<k>; always driven
Ry0a r0 y0a {80k*res_scale}
Cy0a y0a vss {2f*cap_scale}
Ry0b r0 y0b {80k*res_scale}
Cy0b y0b vss {2f*cap_scale}
Rz0a rb0 z0a {80k*res_scale}
Cz0a z0a vss {2f*cap_scale}
Rz0b rb0 z0b {80k*res_scale}
Cz0b z0b vss {2f*cap_scale}
Ry1a r1 y1a {80k*res_scale}
Cy1a y1a vss {2f*cap_scale}
Ry1b r1 y1b {80k*res_scale}
Cy1b y1b vss {2f*cap_scale}
Rz1a rb1 z1a {80k*res_scale}
Cz1a z1a vss {2f*cap_scale}
Rz1b rb1 z1b {80k*res_scale}
Cz1b z1b vss {2f*cap_scale}
Ry2a r2 y2a {80k*res_scale}
Cy2a y2a vss {2f*cap_scale}
Ry2b r2 y2b {80k*res_scale}
Cy2b y2b vss {2f*cap_scale}
Rz2a rb2 z2a {80k*res_scale}
Cz2a z2a vss {2f*cap_scale}
Rz2b rb2 z2b {80k*res_scale}
Cz2b z2b vss {2f*cap_scale}
Ry3a r3 y3a {80k*res_scale}
Cy3a y3a vss {2f*cap_scale}
Ry3b r3 y3b {80k*res_scale}
Cy3b y3b vss {2f*cap_scale}
Rz3a rb3 z3a {80k*res_scale}
Cz3a z3a vss {2f*cap_scale}
Rz3b rb3 z3b {80k*res_scale}
Cz3b z3b vss {2f*cap_scale}
* ---- routing: from each branch a transmission gate (1+1 fins) to s_p, one to s_n and one to the idle
*      node q: four branches a side and the other eight on q at every select, so that a branch
*      always works into about vdd/2 and does not kick a side when it is switched in; gates never on
*      are held off (every branch node carries three gates)
Nntpy0a y0a s1b s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy0a y0a s1i s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny0a y0a vss s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny0a y0a vdd s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy0a y0a s1i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy0a y0a s1b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy0b y0b d1 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy0b y0b d1b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny0b y0b d3 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny0b y0b d3b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy0b y0b s0b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy0b y0b s0i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy1a y1a d0 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy1a y1a d0b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny1a y1a d1 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny1a y1a d1b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy1a y1a s1i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy1a y1a s1b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy1b y1b d3 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy1b y1b d3b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny1b y1b d1 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny1b y1b d1b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy1b y1b s0b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy1b y1b s0i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy2a y2a d2 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy2a y2a d2b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny2a y2a d0 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny2a y2a d0b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy2a y2a s0i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy2a y2a s0b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy2b y2b s1i s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy2b y2b s1b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny2b y2b vss s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny2b y2b vdd s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy2b y2b s1b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy2b y2b s1i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy3a y3a vss s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy3a y3a vdd s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny3a y3a s0b s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny3a y3a s0i s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy3a y3a s0i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy3a y3a s0b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpy3b y3b vss s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpy3b y3b vdd s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntny3b y3b s1i s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptny3b y3b s1b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqy3b y3b s1b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqy3b y3b s1i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz0a z0a vss s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz0a z0a vdd s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz0a z0a s1b s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz0a z0a s1i s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz0a z0a s1i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz0a z0a s1b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz0b z0b d3 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz0b z0b d3b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz0b z0b d1 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz0b z0b d1b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz0b z0b s0b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz0b z0b s0i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz1a z1a d1 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz1a z1a d1b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz1a z1a d0 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz1a z1a d0b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz1a z1a s1i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz1a z1a s1b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz1b z1b d1 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz1b z1b d1b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz1b z1b d3 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz1b z1b d3b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz1b z1b s0b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz1b z1b s0i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz2a z2a d0 s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz2a z2a d0b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz2a z2a d2 s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz2a z2a d2b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz2a z2a s0i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz2a z2a s0b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz2b z2b vss s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz2b z2b vdd s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz2b z2b s1i s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz2b z2b s1b s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz2b z2b s1b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz2b z2b s1i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz3a z3a s0b s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz3a z3a s0i s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz3a z3a vss s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz3a z3a vdd s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz3a z3a s0i q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz3a z3a s0b q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntpz3b z3b s1i s_p vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptpz3b z3b s1b s_p vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nntnz3b z3b vss s_n vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nptnz3b z3b vdd s_n vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nnqz3b z3b s1b q vss nmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Npqz3b z3b s1i q vdd pmos_slvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
* the idle node: eight branches (four of pulses, four of complements) at every select, about vdd/2
Cq q vss {4f*cap_scale}
* ---- the two averages: s, two more RC sections, avg (settling and ripple: see the header)
Cs_p s_p vss {4f*cap_scale}
R3_p s_p m_p {32k*res_scale}
Cm_p m_p vss {4f*cap_scale}
R4_p m_p avg_p {64k*res_scale}
C4_p avg_p vss {5f*cap_scale}
Cs_n s_n vss {4f*cap_scale}
R3_n s_n m_n {32k*res_scale}
Cm_n m_n vss {4f*cap_scale}
R4_n m_n avg_n {64k*res_scale}
C4_n avg_n vss {5f*cap_scale}
* ---- wire loads: every net of the block, pins included
Cw_ckb0 ckb0 vss {0.15f*wire_scale}
Cw_ckb1 ckb1 vss {0.15f*wire_scale}
Cw_ckb2 ckb2 vss {0.15f*wire_scale}
Cw_ckb3 ckb3 vss {0.15f*wire_scale}
Cw_rb0 rb0 vss {0.15f*wire_scale}
Cw_rb1 rb1 vss {0.15f*wire_scale}
Cw_rb2 rb2 vss {0.15f*wire_scale}
Cw_rb3 rb3 vss {0.15f*wire_scale}
Cw_r0 r0 vss {0.15f*wire_scale}
Cw_r1 r1 vss {0.15f*wire_scale}
Cw_r2 r2 vss {0.15f*wire_scale}
Cw_r3 r3 vss {0.15f*wire_scale}
Cw_nm0 nm0 vss {0.15f*wire_scale}
Cw_nm1 nm1 vss {0.15f*wire_scale}
Cw_nm2 nm2 vss {0.15f*wire_scale}
Cw_nm3 nm3 vss {0.15f*wire_scale}
Cw_s0b s0b vss {0.15f*wire_scale}
Cw_s0i s0i vss {0.15f*wire_scale}
Cw_s1b s1b vss {0.15f*wire_scale}
Cw_s1i s1i vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d0b d0b vss {0.15f*wire_scale}
Cw_d1b d1b vss {0.15f*wire_scale}
Cw_d2b d2b vss {0.15f*wire_scale}
Cw_d3b d3b vss {0.15f*wire_scale}
Cw_dm0 dm0 vss {0.15f*wire_scale}
Cw_dm1 dm1 vss {0.15f*wire_scale}
Cw_dm2 dm2 vss {0.15f*wire_scale}
Cw_dm3 dm3 vss {0.15f*wire_scale}
Cw_y0a y0a vss {0.15f*wire_scale}
Cw_y0b y0b vss {0.15f*wire_scale}
Cw_y1a y1a vss {0.15f*wire_scale}
Cw_y1b y1b vss {0.15f*wire_scale}
Cw_y2a y2a vss {0.15f*wire_scale}
Cw_y2b y2b vss {0.15f*wire_scale}
Cw_y3a y3a vss {0.15f*wire_scale}
Cw_y3b y3b vss {0.15f*wire_scale}
Cw_z0a z0a vss {0.15f*wire_scale}
Cw_z0b z0b vss {0.15f*wire_scale}
Cw_z1a z1a vss {0.15f*wire_scale}
Cw_z1b z1b vss {0.15f*wire_scale}
Cw_z2a z2a vss {0.15f*wire_scale}
Cw_z2b z2b vss {0.15f*wire_scale}
Cw_z3a z3a vss {0.15f*wire_scale}
Cw_z3b z3b vss {0.15f*wire_scale}
Cw_s_p s_p vss {0.15f*wire_scale}
Cw_s_n s_n vss {0.15f*wire_scale}
Cw_m_p m_p vss {0.15f*wire_scale}
Cw_m_n m_n vss {0.15f*wire_scale}
Cw_avg_p avg_p vss {0.15f*wire_scale}
Cw_avg_n avg_n vss {0.15f*wire_scale}
Cw_ck0 ck0 vss {0.15f*wire_scale}
Cw_ck90 ck90 vss {0.15f*wire_scale}
Cw_ck180 ck180 vss {0.15f*wire_scale}
Cw_ck270 ck270 vss {0.15f*wire_scale}
Cw_s0 s0 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
.ends pd_xor
