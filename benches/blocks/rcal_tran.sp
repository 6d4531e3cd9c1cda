* rcal_tran: the calibration composite (rcal) in time: enable, then a linear search of the code
*
* The logic's side is a bench model: en rises at 0.2 ns; from the first strobe on, the code steps
* up by one a strobe period, changing 0.1 ns after each falling strobe edge (the reset half of the
* period: about 0.5 ns to settle before the next rising edge), from the script's first code. The
* strobe is the word clock, 781.25 MHz, through 100 ohm with 30 ps edges; codes and en through
* 100 ohm with 30 ps edges. The bench reference resistor is a plain 50 ohm resistor, pin to vss.
* cal is read 1.0 ns after each rising strobe edge (held by the latch, before the next edge):
*     rcal_tran_out_v_K = v(cal) after strobe K (V), K = 0 .. NCODES-1, strobe K at code first + K
* and the supply's average power with en = 1 over the search, rcal_tran_on_uw (uW), and after en
* falls at the end (gated, strobe still running), rcal_tran_off_uw.
* The script (rcal_bench.tran_search) turns them into the code found and checks it against the DC
* table's prediction. No mismatch here (the nominal devices).
.include header.spice
.include cells.spice
.include $ROOT/circuits/rcal.sp

vdd vdd 0 {vdd}
vss vss 0 0

xrcal rref c0 c1 c2 c3 c4 en strobe cal vdd vss rcal
rbench rref 0 50
cload cal 0 2f

* the code and en sources (PWL, 30 ps edges), written by the script:
* @SOURCES@
rc0 c0s c0 100
rc1 c1s c1 100
rc2 c2s c2 100
rc3 c3s c3 100
rc4 c4s c4 100
ren ens en 100
vstb stbs 0 pulse(0 {vdd} 3n 30p 30p 0.61n 1.28n)
rstb stbs strobe 100

.options noopiter
.control
tran 2p 20n
* the measures, written by the script:
* @MEASURES@
.endc
.end
