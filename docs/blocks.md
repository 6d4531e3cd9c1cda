# bandboost-tx: the project's block page

The specification's page of blocks and ports holds; this page adds the conventions that every block
of the project keeps, so that blocks designed apart fit together. Where it refines a port, it says why.

## Files

- One leaf block a file, `circuits/NAME.sp`, holding `.subckt NAME` with the ports in the order of the
  page of blocks. Composite levels (`circuits/tx_drv.sp`, `circuits/bandboost_tx.sp`) hold only other
  blocks and the wire loads of their wide nets, and are `.include`d by the benches.
- A leaf holds transistors, R and C elements and wire loads, nothing else: no B, E, G, F, H source,
  no XSPICE model, no switch, no ideal delay. Bench-only elements live in `benches/`.
  The pad coils (`tcoil`, `pad_coil`) are the one exception: they hold L and K elements, with their
  series resistance and their own capacitance stated, R and C scaled by res_scale / cap_scale (the
  inductance is set by the geometry and is not scaled). `tcoil` is in `tx_drv` itself, so in every
  driver deck, the lane and the signoff configuration's cells; `pad_coil` is only in the coil bench's
  variant `tx_drv_coil` (below), in no lane or signoff cell.
- Each file opens with a header: what the block does; each port with direction, kind (CML, CMOS,
  bias, supply) and range; the figures it is designed to; an ASCII sketch; the corner it was run at.
  Every device group carries the reason for its size.

## Devices and passives

- ASAP7 BSIM-CMG models, device lines starting with `N`: `Nname d g s b nmos_slvt l=20n nfin=N ...`
  (`nmos_slvt`, `nmos_lvt`, `nmos_rvt` and the `pmos_` ones; the bulk goes to `vss` or `vdd`).
- Junction areas on every device. The model's junction capacitance comes only from the instance's
  `adej`, `asej`, `pdej`, `psej` (totals for the device). Estimate: each fin's diffusion is 27 nm (the
  fin pitch) by 34 nm (the diffusion between two gates on the 54 nm poly pitch, less the 20 nm gate),
  so for N fins `adej = asej = N*0.918e-15` m^2 and `pdej = psej = 2*(N*27n + 34n)` m. A local
  `.param` inside the subcircuit may hold these numbers.
- Resistors and capacitors are plain `R` and `C` elements (ASAP7 has no passive devices), their values
  multiplied by `{res_scale}` and `{cap_scale}`.
- Wire loads: every internal net and every output port carries a capacitor to `vss`,
  `{0.15f*wire_scale}` on a local net and `{1f*wire_scale}` on a clock spine. A block loads its own
  nets and its outputs; an input's wire belongs to the block that drives it.

## Supplies and levels

- One supply `vdd` (0.7 V typical, 0.665 V slow, 0.735 V fast) and `vss` (0 V).
- CMOS signals swing 0 to `vdd`. Code bits and `idle` are CMOS, bit 0 first.
- CML signals hang from `vdd` through load resistors: high near `vdd`, low `vdd - I*R`.
- Polarity: a logical 1 on `d<k>` or `q<k>` makes every `_p` net higher than its `_n` net, through
  `mux4`, `predrv`, `dcdrv` and `booster`, so that a 1 is `pad_p > pad_n` at the pad.

## Clocks and timing (all at 6.25 GHz, period 160 ps, UI 40 ps)

- `ck0`, `ck90`, `ck180`, `ck270`: CMOS, 50 % duty; `ckX` rises X/360 of a period after `ck0`. Each
  leaves the corrector `dcc` (its `clkbuf`, then its `dcc_dly`) on a clock spine, whose 1 fF is
  loaded inside `dcc_dly`. mux4's clock pin, with its spine balance, is 2.2 to 3.5 fF (2.21 / 2.51 /
  2.96 fF on `ck0` and 2.65 / 3.01 / 3.54 fF on the other phases at ss / tt / ff; mux4_prbs on
  7fb5020, transistors, 2026-12-21; 1.2 fF before its selection gates and nck were whole 3-fin
  fingers, failure note 165); it loads `dcc_dly`, not `clkbuf` (circuits/dcc_dly.sp's header).
- mux4 selects branch k while `ck(90k)` is high and `ck(90(k+1))` is still low (through a local
  inverter of `ck(90(k+1))`): UI k runs from the rise of `ck(90k)` to the rise of `ck(90(k+1))`, plus
  one inverter's delay that all four UIs share. So the UI widths are the intervals between the four
  rises whatever the duty cycle, and the corrector trims the rises (a trim moves a phase's rise and
  fall together, so a UI made from a fall would let duty-cycle error through; the first selection
  did, failure note 62). The UI detector reads the UIs at the pads (phase_det on `pad_p` / `pad_n`,
  below), after mux4, the pre-driver and the driver have made them.
- Quadrature error of the bench clocks: "+4 ps" puts `ckin90` and `ckin270` (the Q pair) 4 ps late
  against `ckin0` and `ckin180` at the bench sources, "-4 ps" 4 ps early.
- `ser16to4` takes `ck = ck0` and launches `q0..q3` together on its rising edge.
- `mux4`: UI k of each period runs from the rising edge of `ck(90k)` to that of `ck(90(k+1))`; it
  carries `q<k>`. The retiming that holds each `q<k>` through its UI is inside `mux4`.
- The serial order is `d0` first, then `d1` ... `d15`: `q<k>` sends `d<k>`, `d<k+4>`, `d<k+8>`, `d<k+12>`.
- `ckw` (1.5625 GHz, CMOS) leaves `ser16to4` for the logic. The logic launches each word `d0..d15`
  on the rising edge of `ckw`, and a word's bits settle within 200 ps after that edge. `ser16to4`
  samples a word between 250 ps and 600 ps after the `ckw` edge that launched it.

## Bias

- `bias` mirrors the bench reference current at `iref` (100 uA into the pin) to the tails.
- `vbn_cml`, `vbn_dc`, `vbn_bst` are NMOS gate voltages: an `nmos_slvt`, `l=20n`, of N fins whose gate
  is on one of them carries N times its line's density at the drain voltage of the tail it was made for.
  - `vbn_cml`: 25 uA a fin, from a diode (its drain at its gate); it feeds mux4 only.
  - `vbn_bst`: about 12.5 uA a fin at the pre-driver's tails' drain voltage, from a replica of the
    pre-driver's on branch (rpre in bias.sp); it is the pre-driver's tail line (the port keeps its page
    name; the booster has no tail and does not use it). idle turns it off.
  - `vbn_dc`: 8.33 uA a fin, from a replica of the DC driver's on branch (the DC tail runs at a third
    of the rule's density for headroom); at ss a line set at a fixed drain voltage left the DC tail in
    triode. idle turns it off.
- `vhp` is the DC level to which the booster's high-pass filters return its gates: a replica of the
  booster's devices near threshold (about 0.3 uA a fin), so that the booster draws current only at
  transitions (class B). idle pulls it to `vss`. A source follower with about 180 uA of sink sets it
  through 100 ohm, and a 250,000-fin MOS capacitor (13.7 to 20.4 pF) on `vhp` takes the filters'
  kicks, with the loop damped (circuits/bias.sp's header): over drv_prbs's PRBS7 part at boost code 7
  it moves 5.11 / 4.17 / 6.29 mVpp at tt / ss / ff (`drv_vhp_pp_mv_code_7`, the lane stages of the
  clean-clone CI run of 1c28063, transistors, and `make driver-prbs` at its codes, docs/driver_prbs.md; 5.11 / 4.19 / 6.30 in drv_bench.py prbs on 5eb245f; 27
  to 153 mVpp before the capacitor, failure note 164), within the 10 mVpp aimed at.
- `idle = 1` turns the driver off (pre-driver, `dcdrv`, `booster`); the terminations hold the pads at
  `vdd`. The booster holds its own CMOS inverters (ahead of its RC filters) and the thermometer decoder
  of `b0..b2`.

## The driver and its T-coils (refined ports)

- `tx_drv in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss`
  (composite: `predrv`, `dcdrv`, `booster`, `tcoil` x 2, `term` x 2, `pad_esd` x 2, and the wire loads
  of its wide nets): the page's ports and `half`; the coils add none. Each side has three nodes inside:
  - `pad_p` / `pad_n`, the pad: `pad_esd` (200 fF and its clamps) and the channel;
  - `ctap_p` / `ctap_n`, the coil's centre tap: `dcdrv`'s and `booster`'s drains (their ports keep the
    page's names `pad_p pad_n`, but in `tx_drv` they are wired to the centre taps, not to the pads);
  - `term_p` / `term_n`, the coil's far end: `term` (50 ohm to `vdd`, code `c0..c4`).
  A figure of "the pads" (swing, output impedance, return loss, the pads' lowest voltage, the UI
  detector's input) is read on `pad_p` / `pad_n`; a figure of "the drains" (the DC pair's headroom in
  drv_boost's probes, drv_prbs's lowest drain) on `ctap_p` / `ctap_n`.
- `tcoil pad ctap term vss` (leaf, passives: L, K, R and C only): one side's symmetric bridged T-coil,
  two coupled halves (`La` from `pad` to `ctap`, `Lb` from `ctap` to `term`, 0.175 nH each, k = 0.5,
  aiding from `pad` to `term`), each half's DC resistance and lumped loss, 3 fF bridging `pad` and
  `term`, and its capacitance to the substrate at each end and at the centre tap. `pad`, `ctap`,
  `term`: inout, analog, 0.35 V to `vdd` (the pad lower over boosted edges at code 7, failure note
  152); `vss`: the substrate under the coil. A modelled element
  (the kit has no inductor): its figures are estimates with stated spreads, in its header. The halves
  are equal, so the DC current from the centre tap splits equally between the termination and the far
  end, and the pads' DC level and swing are those without the coil; each pad's output impedance rises
  by about the two halves' resistance (0.8 ohm at tt).
- `half` (CMOS, static, from the logic's `half_o`; 1 = the 12.5 Gb/s half-rate mode) reaches
  `predrv in_p in_n vbn half out_p out_n vdd vss` alone: in the mode the pre-driver's stages 2 and 3
  run at half their tails with twice their loads, the same swing and levels at half their power
  (circuits/predrv.sp, "The half-rate mode's cut"). At 25 Gb/s every deck ties it low through its
  code source. It is a static line: it carries no wire load (about 1.5 fF by tx_drv's span rule on
  its 4,850 gate fins), which moves no figure of a run at a fixed mode.
- The pre-driver's last stage (`predrv`'s `out_p` / `out_n`, which drive `dcdrv`'s gates and the
  booster's inverters) has loads of 29.3 ohm, set by a stated rule (predrv.sp's header;
  benches/predrv_loads.py): the least load whose swing holds every stage it drives within 2 % of
  its full swing. `make predrv-loads` reruns the lane at ss with them at -10 % and +10 %.
- Variants on the coil bench only (benches/blocks/coil_bench.py; no lane or signoff cell):
  `tx_drv_nocoil`, written by the bench (the drains, `term` and `pad_esd` on one node a side), and
  `tx_drv_coil` (circuits/tx_drv_coil.sp: `pad_coil drv pad vss` between the drains' node and the pad,
  `term` on the drains' node). Both have `tx_drv`'s ports and name their drains' node `ctap_p` /
  `ctap_n`, so the same probes resolve in each.

## Calibration (refined ports)

- `rcal_rep rref c0 c1 c2 c3 c4 en vrep vhalf vdd vss`: the page's ports and `en` (CMOS, 1 = powered),
  which the replica's power gate needs: the logic turns it off when calibration is done. The gate is a
  PMOS header above both the replica and the divider that makes `vhalf` (half of the gated rail), so
  its drop cancels in the comparison. An always-on half unit leg makes the replica at code c equal term
  at c + 1/2, so that the lowest code with `cal` = 1 is the code nearest the reference.
- `rcal rref c0..c4 en strobe cal vdd vss` (composite: `rcal_rep` and `cmp`): `cal` = 1 when vrep >
  vhalf, that is when the code is at or above the reference; held between strobes. After `en` rises,
  wait at least one strobe period; change the code in the strobe's low half.
- `bandboost_tx` carries them as `rref` (the bench reference resistor, 50 ohm to `vss`, off chip),
  `cal_en`, `cal_strobe` and `cal`.

## The duty-cycle and quadrature corrector (refined ports)

- `dcc_dly in out t0 t1 t2 t3 t4 vdd vss`: non-inverting, `t0` the least significant bit; the delay
  rises monotonically with the code and keeps the duty cycle.
- `dcc` (composite: `clkbuf` and `dcc_dly` for each phase, instances `Xcb0..Xcb270`, `Xd0..Xd270`):
  `ckin0..ckin270`, the trims `t0_0..t0_4`, `t90_0..`, `t180_0..`, `t270_0..t270_4`, `ck0..ck270`.
- `pd_sense pad_p pad_n out_p out_n vdd vss` (leaf, passive: R and C only; `vdd` unused): each pad
  through a divider (19 k / 21 k, ratio 0.525, so the pads' common mode of 0.586 .. 0.653 V sits at
  0.307 .. 0.342 V, inside cmp's 0.25 .. 0.40 V) and two RC sections (2.5 and 2.4 ns) into cmp:
  `out_p - out_n` = 0.525 x the mean of the pads' difference over the training pattern. Every
  resistor is drawn as two halves with its parasitic capacitance (an estimate, 0.1 fF a kohm)
  between them. Its load on each pad: 40 kohm to `vss` at DC (x res_scale: 34 .. 46 kohm; 0.13 % of
  50 ohm, 15 uA), and at 6.25 GHz 0.56 .. 0.59 fF in parallel with 15 .. 19 kohm (12.5 GHz: 0.44 ..
  0.48 fF, 13 .. 15 kohm), against the pad's 200 fF and 50 ohm. It takes 14.9 / 19.2 / 25.0 uW
  (ss / tt / ff) from the pads, its only power.
- `phase_det pad_p pad_n strobe pe vdd vss` (composite: `pd_sense` as `Xsense`, `cmp` as `Xcmp`;
  the instance names key the mismatch draws): `pe` = 1 when `out_p - out_n` of pd_sense (its gain
  times the pads' mean difference over the pattern, plus its offset) is above cmp's offset at the
  rising `strobe`, that is when the pattern's high UIs are the wider; held between strobes. The
  logic sends each training pattern and its inverse and takes the middle of the two codes where
  `pe` turns, so cmp's offset, the pads' offset and the driver's pulse-width distortion cancel.
- `bandboost_tx` carries the trims, `pe_strobe` and `pe` between `ckin270` and `iref`; `pad_p`,
  `pad_n` feed `Xpdet`. The clock spines carry no phase detector pin (`pd_xor`, the former detector
  on the spines, is gone).
- The detector's figures (benches/blocks/pd_bench.py, the bench of c245df6: phase_det at its pad
  pins from bench sources through 25 ohm a side at the pads' levels in the training state, boost
  code 0 and termination codes 15 / 25 / 7, 15 ps edges, the logic's strobe; transistors for cmp,
  the network as drawn):

  | figure | tt | ss | ff |
  |---|---|---|---|
  | pads' common mode (V) | 0.619 | 0.586 | 0.653 |
  | half the pads' swing, amp (mV) | 161.2 | 157.1 | 164.7 |
  | sense gain (V/V), offset (mV) | 0.5250, 0.000 | 0.5250, 0.000 | 0.5250, 0.000 |
  | cmp's input common mode (V) | 0.325 | 0.307 | 0.342 |
  | one trim step's reading, 1 ps: sense gain x 2 amp / 160 ps (mV) | 1.058 | 1.031 | 1.081 |
  | the same read on 1100 at 80 +- 2 ps of high time (mV/ps) | 1.057 | 1.031 | 1.080 |
  | ripple on 1100 (uV pp; share of a step's reading) | 12.9 (1.2 %) | 7.1 (0.7 %) | 25.0 (2.3 %) |
  | tau = t_0.1% / ln 1000 (ns); 9.5 tau in word cycles | 4.43; 33 | 5.59; 42 | 3.40; 26 |
  | kick-back peaks, difference / common mode (mV) | 1.44 / 18.4 | 0.98 / 15.5 | -1.96 / 23.4 |
  | difference within 0.1 step's reading after (ns) | 1.33 | 1.35 | 1.33 |
  | common mode within 1 mV after (ns) | 6.8 | 6.5 | 6.8 |
  | cmp's offset, no mismatch (mV) | -0.01 | -0.01 | +0.01 |
  | cmp's supply between decisions (uW) | 0.06 | 0.50 | 0.03 |

  cmp's offset in phase_det at ss, seeds 1..5: +1.61, +2.77, +0.06, -4.93, +2.35 mV (cmp's lines are
  2-fin units, which the mismatch rule leaves at 15 mV each; not rerun since). CPU at ss:
  `detector` about 17 CPU-s, `cmp_offset_v` about 9 CPU-s a seed, the whole report with five seeds
  76 CPU-s.
- Mismatch: the draws of a seed are per instance, keyed by the composite and the instance's name
  (`bandboost/mismatch.py`), so every bench gives the same phase the same devices. One rule for every
  transistor drawn, in the corrector's seeds and in rcal_bench's calibration seeds alike (failure note
  166): 15 mV is the threshold sigma of a 3-fin unit (one finger, as the kit's cells draw their
  devices), and a wider line stands for its array with the array's sigma, 15 mV sqrt(3 / nfin); a line
  of at most 3 fins keeps the 15 mV it drew before. Each block's header gives its lines' sigmas by
  their fins.

## The logic (rtl/)

- Top `bbtx_logic`: `ckw_i` (1.5625 GHz from `ser16to4`), `rst_ni` (asynchronous, active low); it makes
  the 781.25 MHz word clock `clk_word_o` by dividing `ckw` by 2, so the two sides are synchronous.
  A reset takes effect on `ckw`'s edges (sampled on its falling edge, applied on its rising edge),
  so no high or low phase of `clk_word_o` is shorter than one `ckw` period, and `clk_word_o` stays
  low through a reset; at power-up it is unknown until the first rising `ckw` edge that follows a
  falling one. The 32:16 stage selects on a `ckw`-domain phase flop, not on the word clock. In the
  routed logic `clk_word_o` leaves from a leaf of the word clock's tree, so the switch side gets each
  edge when the word registers do (flow/post_cts.tcl).
- To the transistors: `d_o[15:0]` (`d0..d15`, launched on the rising edge of `ckw`), `term_code_o`
  (`c0..c4`), `boost_code_o` (`b0..b2`), four 5-bit trims (`trim0_o .. trim270_o`),
  `pe_strobe_o`, `cal_strobe_o`, `rep_en_o` (`cal_en`), `idle_o`, `half_o` (`half`, CTRL.half: the
  12.5 Gb/s half-rate mode); from them `cal_i` and `pe_i`, each through two flip-flops.
- The UI detector reads the pads on a 4-UI training pattern of the logic's own word source (bit
  4m+k of every word is UI k): `pe` = 1 means the pattern's high UIs are the wider. The logic visits
  1100 and 0011 (trim180), 0110 and 1001 (trim270), 1010 and 0101 (trim90 and trim270 together), each
  pattern and its inverse, and takes the middle of the two codes where `pe` turns. The delays rise
  with the code. Phase 0 is the reference, held at mid-code 16.
- The half-rate mode (CTRL.half = 1): 16 data bits a 32-bit word (`data_i[15:0]`, bit 0 first), each
  sent in two adjacent UIs (d2j = d2j+1), the word clock unchanged; PRBS7, PRBS31 and the loopback
  pattern at 12.5 Gb/s. Only the rises of ck0 and ck180 then make data edges; the training runs the
  termination search and the 1100 / 0011 visit alone (trim180), and leaves trim90 and trim270 at
  mid-code 16. A change of `half` starts a training in the new mode (rtl/bbtx_regs.sv's header).

## Bench side (not IP)

- Bench clocks: four trapezoids 0 to `vdd`, 15 ps edges, through 100 ohm each into `clkbuf`.
- `ck0` also drives `ser16to4`'s `ck` pin: every deck that has mux4 without `ser16to4` (the driver's
  decks, mux4_prbs) loads `ck0` with that pin's capacitance measured on `ser16to4` itself at the corner
  (drv_bench.ser_ck_pin; mux4_prbs.py takes a typed value only when asked, --ser-ck-ff).
- Every UI deck reads its 1010 and 0101 windows at the same times at every boost code
  (ui_bench.window_times; with the former `vhp` line a deck above code 0 read them a word period
  later, failure notes 159 and 164: the later window is gone).
- Data and codes: from the bench's model of the logic, through 100 ohm with 30 ps edges.
- Far end: the project's channel model, then 50 ohm a side to a bench supply at `vdd` (a DC-coupled
  receiver terminated to its own supply) and 200 fF a side.
