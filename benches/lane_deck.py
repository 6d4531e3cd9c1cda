"""The whole-lane transistor deck: bench clocks, the shipped training logic in Icarus, bandboost_tx,
the channel and the far-end bench receiver.

Bench side (none of it is IP):
- clocks: four trapezoids 0..vdd, 15 ps edges, 6.25 GHz, through 100 ohm each into the clock buffers;
  each phase may carry its own timing error (quadrature error), in seconds;
- the logic: the RTL (rtl/, top bbtx_logic) as it ships, inside the bench's wrapper
  benches/lane_logic.sv, run by XSPICE d_cosim in Icarus (simulation "ivlng") from the compiled
  lane_logic.vvp in the run folder. The lane's own word clock ckw reaches it through an adc_bridge
  (thresholds 0.45 and 0.55 vdd, 1 ps); the wrapper resets the logic and writes CTRL for PRBS7, and
  the logic's PRBS7 generator and 32:16 stage send the words. d_cosim's output delay (59 ps) and the
  adc_bridge's 1 ps make the logic's clock-to-output delay of 60 ps; the words leave through
  dac_bridge (0..vdd, 30 ps edges) and 100 ohm into d0..d15 (d0 leaves the lane first);
- the logic's pre-roll: a bench pulse source (0..vdd, 3 ps edges) through 100 ohm into the logic's
  second clock pin (2 fF, the same adc_bridge) makes nine 10 ps pulses 20 ps apart from 40 ps, just
  after the wrapper's reset; the wrapper clocks the logic by them through its reset and pipeline and
  then hands its clock to ckw while ckw is low, so that ckw's first rise is the logic's tenth edge,
  on which it sends its first word (the RTL is untouched);
- codes, delay trims, idle and the mode's pin half (high in the 12.5 Gb/s half-rate mode, low at
  25 Gb/s): static bench levels through 100 ohm; the UI detector's strobe
  (pe_strobe) held low through 100 ohm (the detector has no select: it reads the pads); the
  logic's input pin on pe is 2 fF;
- the reference current: 100 uA into iref;
- the bench reference resistor: 50 ohm from the rref pin to ground (off chip, not scaled by
  res_scale); after calibration the logic holds cal_en and cal_strobe low (through 100 ohm), and
  the logic's input pin on cal is 2 fF;
- far end: the project's channel model, then 50 ohm a side to a bench supply at vdd (a DC-coupled
  receiver terminated to its own supply) with 200 fF a side.

Every XSPICE delay and edge is set here (they default to 1 ns): adc_bridge rise_delay and
fall_delay, d_cosim delay, dac_bridge t_rise and t_fall.

The deck checks that the words started: d0 must first rise (the first PRBS7 word is 0x207f) before
WORDS_BY_S, or the deck does not print `lane_deck_done = 1` (a d_cosim that did not load, a logic
that never left reset, or a pre-roll that did not hand over leaves d0 low and fails the run).

Solver: trapezoidal integration, `.options klu`, tmax 2 ps (LaneSetup.tstep_max_s); the channel is
lossless line segments with lumped loss cells (bandboost.channel). The deck before these (the L-C
ladder channel, tmax 1 ps, ngspice's own sparse solver, no pre-roll, 21.08 ns) took 2,032 s of CPU
for 0 errors in 254 bits, eye 126.31 mV and 0.9106 UI, 0.8475 pJ/bit; this deck (15.98 ns) 675 s
for 0 errors in 254 bits, 125.56 mV and 0.9091 UI, 0.8477 pJ/bit (whole-lane runs at tt of
2026-12-20, transistors, termination 16, boost 5, trims 16/11/17/11, +4 ps, side by side with other
benches). The solver's comparisons in the deck's comments are on this deck stopped at 15.68 ns.
With the T-coils in tx_drv (its cell tcoil among the lane's cells), the lane stage at ss on c829d47
(transistors, termination 25, boost 6, trims 16/13/16/13, +4 ps): the deck 171 s of CPU and 173 s of
wall, 0 errors in 254 bits, 120.31 mV and 0.8735 UI, 0.7827 pJ/bit.

The 12.5 Gb/s half-rate mode (LaneSetup.half, run_lane(..., half=True); the constants HALF_*): the
wrapper's +half in d_cosim's arguments and on the self-clocked check, the pin half high, each bit on
two slots (sent_pattern checks the pairs), 80 ps UIs from the same T_START_S and ALIGN_BITS. The lane
stage at tt of 81f71b0 and again of f0013ce (transistors, termination 15, boost 6, trims 16/16/16/16,
+4 ps): 0 errors in 254 bits, 248.62 mV and 0.9564 UI of 80 ps, 1.3324 pJ/bit; the same deck on the last CI run's tt
codes (trims 16/11/16/11) at 065ed6f: 0 in 254, 248.62 mV, 0.9563 UI, 1.3301 pJ/bit, and at fd8a037,
before the pin existed (the pre-driver at full power): 247.72 mV, 0.9529 UI, 1.7112 pJ/bit.

The lane run (benches/lane.py's lane stage and benches/model_bench.py take their constants here):
    result, counted_bits, notes = run_lane(run, corner, term_code, boost_code, trims, quadrature_ps=4.0)
prepares the run folder (the lane's cells), writes and runs the deck, reads the far end and the
supplies' power, and checks the lane (bandboost.link.check_lane): T_START_S, ALIGN_BITS,
COUNTED_BITS, STOP_S. The parts one by one:
    pattern = prepare_lane(run, setup, title)   # after bandboost.spice.prepare(run, corner, cells)
    bandboost.spice.run(run, "lane.sp", expect=["lane_deck_done"])
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
LOGIC_SV = ROOT / "benches" / "lane_logic.sv"
LOGIC_TOP = "lane_logic"
LOGIC_VVP = "lane_logic.vvp"  # in the run folder, named to d_cosim relative to it

UI_S = 40e-12  # 25 Gb/s
CLOCK_PERIOD_S = 4 * UI_S  # 6.25 GHz quarter-rate clocks
WORD_BITS = 16
CKW_PERIOD_S = WORD_BITS * UI_S  # 640 ps, the lane's word clock
CLOCK_EDGE_S = 15e-12
CLOCK_SOURCE_OHM = 100.0
DATA_EDGE_S = 30e-12
DATA_SOURCE_OHM = 100.0
LOGIC_CLK_TO_OUT_S = 60e-12
ADC_DELAY_S = 1e-12  # adc_bridge on ckw, both edges
COSIM_DELAY_S = LOGIC_CLK_TO_OUT_S - ADC_DELAY_S  # d_cosim's output delay
LOGIC_PIN_F = 2e-15  # the logic's input pins (ckw, cal, pe)
IREF_A = 100e-6
RREF_OHM = 50.0  # the bench reference resistor
FAR_END_OHM = 50.0
FAR_END_PAD_F = 200e-15
PRBS7_BITS = 127

# The logic sends its first PRBS7 word on the tenth rising edge of its clock after the reset (two
# edges of reset synchroniser, the divider's first word-clock edges, two word-clock edges of
# synchroniser, the CTRL write, the word register, the 32:16 stage); prepare_lane checks that count
# on the self-clocked wrapper, pre-roll included. The pre-roll gives the first nine edges, so the
# lane's first ckw rise is the tenth. Without it, whole-lane runs at tt (transistors) had d0 first
# rise at 6.1 to 6.4 ns (ckw first rose at 0.25 to 0.55 ns). d0's first rise must come before
# WORDS_BY_S or the run fails.
FIRST_WORD_CKW_EDGE = 10
PREROLL_PULSES = FIRST_WORD_CKW_EDGE - 1
PREROLL_START_S = 40e-12  # after the wrapper's reset (it ends at 20 ps)
PREROLL_PERIOD_S = 20e-12
PREROLL_HIGH_S = 10e-12  # between the 50 % points
PREROLL_EDGE_S = 3e-12
WORDS_BY_S = 2e-9
# Self-clocked check: words read from the wrapper (16 PRBS7 periods after the first word).
CHECK_WORDS = FIRST_WORD_CKW_EDGE + PRBS7_BITS
COMPILE_TIMEOUT_S = 120
CHECK_TIMEOUT_S = 60

# The lane run. PRBS7 through the lane: bits before the count are for settling and for finding the
# latency. With the pre-roll, d0 first rose at 0.653 ns and the far end carried PRBS7 from 2.277 ns
# at tt (whole-lane runs at tt of 2026-12-20, transistors, termination 16, boost 5, trims
# 16/11/17/11, +4 ps); at ss 1.000 and 2.622 ns, at ff 0.635 and 2.263 ns (start-up runs of the same
# deck to 4.6 ns on the same codes, 2026-12-20, transistors). The check starts at 4.1 ns, 1.48 ns
# after ss's first PRBS7 bit, and its 40 alignment UIs follow: about 77 UI of PRBS7 have passed the
# channel before the first counted bit at ss, 86 at tt. The channel's cursors beyond 40 UI add to
# 7.7 % of its peak (model), beyond 60 UI to 3.4 %, so at least MIN_DATA_UI (70) are kept: run_lane
# counts them on every run (prbs_bits_before) and fails a run that has fewer.
T_START_S = 4.1e-9
ALIGN_BITS = 40
COUNTED_BITS = 254
MIN_DATA_UI = 70
STOP_S = T_START_S + (ALIGN_BITS + COUNTED_BITS + 3) * UI_S
LANE_TIMEOUT_S = 3 * 60 * 60

# The 12.5 Gb/s half-rate mode (LaneSetup.half = 1, run_lane(..., half=True)): the same 6.25 GHz
# quadrature clocks and word clock; the logic (CTRL bit 8, the wrapper's +half) puts each bit on two
# adjacent quarter-rate slots (d_o pairs (2j, 2j+1)), so each bit fills one UI of HALF_UI_S (80 ps)
# and a 16-bit d_o word carries 8 bits. The check keeps the 25 Gb/s deck's start (T_START_S) and its
# ALIGN_BITS of alignment, now in 80 ps UIs, then COUNTED_BITS counted bits; HALF_STOP_S adds the
# same 3 UIs of slack as STOP_S (up to one UI from T_START_S to the first crossing of the grid, two
# after the last counted UI for the eye's phases past its end). The channel's memory is a time: the
# 25 Gb/s deck keeps MIN_DATA_UI x 40 ps = 2.8 ns of PRBS7 at the far end before the first counted
# bit, and the mode keeps the same 2.8 ns, HALF_MIN_DATA_UI = 35 UI of 80 ps. On the mode's runs at tt
# (transistors, +4 ps) d0 first rose at 0.653 ns as at 25 Gb/s (the first word on ckw edge 10), the far
# end carried PRBS7 from 2.285 ns and 63 UI of it passed before the first counted bit (7.325 ns): the
# lane stage at tt of 81f71b0 (termination 15, boost 6, trims 16/16/16/16, the pin half high) and the
# deck alone on the last CI run's tt codes (15, 6, 16/11/16/11) at 065ed6f, 2026-12-22. The deck's 27.86
# ns cost 421 s of CPU and 18,836 time points in that stage (the 25 Gb/s deck beside it: 279 s, 11,664
# points for 15.98 ns), and 442 s on the same points in the lane stage at tt of f0013ce (every figure
# the same; the 25 Gb/s deck 291 s); alone at 065ed6f 414 s and 18,831 points, and at fd8a037 (before
# the pin half existed, the pre-driver without the mode's cut) 441 s and 19,175 points.
HALF_UI_S = 2 * UI_S
HALF_STOP_S = T_START_S + (ALIGN_BITS + COUNTED_BITS + 3) * HALF_UI_S
HALF_MIN_DATA_UI = int(round(MIN_DATA_UI * UI_S / HALF_UI_S))
HALF_PLUSARG = "+half"  # the wrapper's switch to the mode (benches/lane_logic.sv)


@dataclass(frozen=True)
class LaneTiming:
    """The lane check's timing in one mode: the UI (s), the deck's stop time (s), the least PRBS7 UIs
    at the far end before the first counted bit, and the mode's name for notes."""

    ui_s: float
    stop_s: float
    min_data_ui: int
    name: str


def lane_timing(half: bool = False) -> LaneTiming:
    """The 25 Gb/s check (UI_S, STOP_S, MIN_DATA_UI) or, with half, the mode's (HALF_*)."""
    if not isinstance(half, (bool, np.bool_)):
        raise ValueError(f"half is True or False, not {half!r}")
    if half:
        return LaneTiming(HALF_UI_S, HALF_STOP_S, HALF_MIN_DATA_UI, "12.5 Gb/s half-rate mode")
    return LaneTiming(UI_S, STOP_S, MIN_DATA_UI, "25 Gb/s")
# The cells the lane deck needs from signoff (leaf blocks); the composite levels are included.
LANE_CELLS = ["ser16to4", "mux4", "predrv", "dcdrv", "booster", "term", "pad_esd", "tcoil", "clkbuf", "bias",
              "rcal_rep", "cmp", "dcc_dly", "pd_sense"]


class LaneDeckError(RuntimeError):
    """The lane's logic could not be built or does not send the words the lane expects."""


@dataclass(frozen=True)
class LaneSetup:
    term_code: int  # c0..c4, 5 bits
    boost_code: int  # b0..b2, 3 bits
    tstop_s: float
    idle: int = 0
    trims: tuple[int, int, int, int] = (16, 16, 16, 16)  # delay trims of phases 0, 90, 180, 270
    phase_error_s: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)  # bench timing error a phase
    tstep_max_s: float = 2e-12
    half: int = 0  # 1: the 12.5 Gb/s half-rate mode (the wrapper's +half)
    saved: tuple[str, ...] = field(default=("v(fe_p)", "v(fe_n)", "v(pad_p)", "v(pad_n)", "v(ckw)", "i(vdd)", "i(vtt)"))

    def __post_init__(self):
        for name, value, bits in (("termination code", self.term_code, 5), ("boost code", self.boost_code, 3)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << bits:
                raise ValueError(f"{name} {value!r} is not {bits} bits")
        if self.idle not in (0, 1) or isinstance(self.idle, bool):
            raise ValueError("idle is 0 or 1")
        if self.half not in (0, 1) or isinstance(self.half, bool):
            raise ValueError("half is 0 or 1")
        if len(self.trims) != 4:
            raise ValueError(f"four delay trims (phases 0, 90, 180, 270), not {len(self.trims)}")
        for phase, trim in zip((0, 90, 180, 270), self.trims):
            if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < 32:
                raise ValueError(f"delay trim of phase {phase} {trim!r} is not 5 bits")
        if len(self.phase_error_s) != 4:
            raise ValueError(f"four phase errors, not {len(self.phase_error_s)}")
        for e in self.phase_error_s:
            if not np.isfinite(e) or abs(e) >= UI_S / 2:
                raise ValueError(f"phase error {e!r} s is not a finite fraction of half a UI")
        if not (self.tstop_s > 0 and self.tstep_max_s > 0):
            raise ValueError("times must be positive")
        if self.tstop_s <= WORDS_BY_S:
            raise ValueError(f"tstop {self.tstop_s:g} s ends before the words are due ({WORDS_BY_S:g} s)")


# ---------------------------------------------------------------- deck text

def _clock_lines() -> list[str]:
    lines = ["* bench quadrature clocks: trapezoids through 100 ohm; phase k rises k/4 of a period after ck0"]
    width = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S  # 50 % duty at the mid level
    for k, name in enumerate(("0", "90", "180", "270")):
        lines.append(
            f"Vck{name} ckg{name} 0 PULSE(0 {{vdd}} {{{k * UI_S:.6g}+perr{k}+{CLOCK_PERIOD_S:.6g}}} "
            f"{CLOCK_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} {width:.6g} {CLOCK_PERIOD_S:.6g})"
        )
        lines.append(f"Rck{name} ckg{name} ckin{name} {CLOCK_SOURCE_OHM:g}")
    return lines


def _level(bit: int) -> str:
    return "vhi" if bit else "0"


def _code_lines(setup: LaneSetup) -> list[str]:
    lines = ["* codes, delay trims and idle: static bench levels through 100 ohm"]
    for k in range(5):
        lines.append(f"Rc{k} {_level((setup.term_code >> k) & 1)} c{k} {DATA_SOURCE_OHM:g}")
    for k in range(3):
        lines.append(f"Rb{k} {_level((setup.boost_code >> k) & 1)} b{k} {DATA_SOURCE_OHM:g}")
    for phase, trim in zip((0, 90, 180, 270), setup.trims):
        for k in range(5):
            lines.append(f"Rt{phase}_{k} {_level((trim >> k) & 1)} t{phase}_{k} {DATA_SOURCE_OHM:g}")
    lines.append(f"Ridle {_level(setup.idle)} idle {DATA_SOURCE_OHM:g}")
    lines.append("* the mode's analog pin half (1 = the 12.5 Gb/s half-rate mode, which halves the pre-driver's")
    lines.append("* stages 2 and 3): a static bench level through 100 ohm, as the codes; low at 25 Gb/s")
    lines.append(f"Rhalf {_level(setup.half)} half {DATA_SOURCE_OHM:g}")
    lines.append("* the UI detector at the pads: its strobe held low by the logic, its pin on pe")
    lines.append(f"Rpe_strobe 0 pe_strobe {DATA_SOURCE_OHM:g}")
    lines.append(f"Cpe pe 0 {LOGIC_PIN_F:.6g}")
    lines.append("Vhi vhi 0 {vdd}")
    return lines


def preroll_pwl() -> str:
    """The pre-roll source's PWL points (0 V, then PREROLL_PULSES pulses to vdd, 0 V after)."""
    points = ["0 0"]
    half = PREROLL_EDGE_S / 2
    for k in range(PREROLL_PULSES):
        rise = PREROLL_START_S + k * PREROLL_PERIOD_S  # 50 % point of the rising edge
        fall = rise + PREROLL_HIGH_S
        points += [f"{rise - half:.6g} 0", f"{rise + half:.6g} {{vdd}}", f"{fall - half:.6g} {{vdd}}",
                   f"{fall + half:.6g} 0"]
    return " ".join(points)


def _preroll_lines() -> list[str]:
    return [
        f"* the logic's pre-roll: {PREROLL_PULSES} bench pulses after the wrapper's reset, then the wrapper",
        "* hands the logic's clock to ckw while ckw is low (benches/lane_logic.sv)",
        f"Vpre ckpre_g 0 PWL({preroll_pwl()})",
        f"Rpre ckpre_g ckpre {DATA_SOURCE_OHM:g}",
        f"Cckpre ckpre 0 {LOGIC_PIN_F:.6g}",
    ]


def cosim_args(half: int = 0) -> list[str]:
    """d_cosim's sim_args for ivlng: the compiled wrapper, then vvp's extended arguments (the mode's
    +half, which the wrapper reads with $test$plusargs)."""
    return [LOGIC_VVP] + ([HALF_PLUSARG] if half else [])


def _logic_lines(half: int = 0) -> list[str]:
    # ivlng maps a Verilog vector's most significant bit to the first node of the XSPICE list
    words = " ".join(f"w{k}" for k in reversed(range(WORD_BITS)))
    w = " ".join(f"w{k}" for k in range(WORD_BITS))
    dv = " ".join(f"dv{k}" for k in range(WORD_BITS))
    args = " ".join(f'"{a}"' for a in cosim_args(half))
    mode = ("in the 12.5 Gb/s half-rate mode (+half: each bit on two adjacent slots)" if half
            else "at 25 Gb/s")
    lines = [
        "* the logic: the RTL in Icarus (d_cosim), clocked by the pre-roll and then the lane's ckw; PRBS7",
        f"* from its own generator, {mode}.",
        "* Its input vector: [pre-roll, ckw], the pre-roll its most significant bit",
        "aadc [ckpre ckw] [dckpre dckw] adc_logic",
        f".model adc_logic adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} "
        f"rise_delay={ADC_DELAY_S:.6g} fall_delay={ADC_DELAY_S:.6g})",
        f"alogic [dckpre dckw] [{words}] logic_rtl",
        f'.model logic_rtl d_cosim(simulation="ivlng" sim_args=[{args}] delay={COSIM_DELAY_S:.6g})',
        f"adac [{w}] [{dv}] dac_logic",
        f".model dac_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} "
        f"input_load=1e-15 t_rise={DATA_EDGE_S:.6g} t_fall={DATA_EDGE_S:.6g})",
    ]
    lines += [f"Rd{k} dv{k} d{k} {DATA_SOURCE_OHM:g}" for k in range(WORD_BITS)]
    lines.append("* the logic's clock input on ckw: its pin and wire")
    lines.append(f"Cckw ckw 0 {LOGIC_PIN_F:.6g}")
    return lines


def lane_ports() -> list[str]:
    """bandboost_tx's ports in the order of its .subckt line (vss is the deck's ground)."""
    ports = [f"d{k}" for k in range(WORD_BITS)] + ["ckw", "c0", "c1", "c2", "c3", "c4", "b0", "b1", "b2", "idle", "half"]
    ports += ["ckin0", "ckin90", "ckin180", "ckin270"]
    ports += [f"t{phase}_{k}" for phase in (0, 90, 180, 270) for k in range(5)]
    ports += ["pe_strobe", "pe", "iref", "rref", "cal_en", "cal_strobe", "cal", "pad_p", "pad_n", "vdd", "0"]
    return ports


def lane_deck(setup: LaneSetup, title: str = "bandboost-tx whole lane") -> str:
    """The deck text; it needs header.spice, cells.spice and lane_logic.vvp beside it."""
    perr = " ".join(f"perr{k}={e:.6g}" for k, e in enumerate(setup.phase_error_s))
    lines = [
        f"* {title}",
        ".include header.spice",
        ".include cells.spice",
        ".include $ROOT/circuits/dcc.sp",
        ".include $ROOT/circuits/phase_det.sp",
        ".include $ROOT/circuits/tx_drv.sp",
        ".include $ROOT/circuits/rcal.sp",
        ".include $ROOT/circuits/bandboost_tx.sp",
        ".include $ROOT/benches/channel.sp",
        f".param {perr}",
        "Vdd vdd 0 {vdd}",
        *_clock_lines(),
        *_code_lines(setup),
        *_preroll_lines(),
        *_logic_lines(setup.half),
        "* bench reference current into iref",
        f"Iref vdd iref {IREF_A:.6g}",
        "* bench reference resistor at rref; the calibration replica gated and its strobe low (done)",
        f"Rref rref 0 {RREF_OHM:g}",
        f"Rcal_en 0 cal_en {DATA_SOURCE_OHM:g}",
        f"Rcal_strobe 0 cal_strobe {DATA_SOURCE_OHM:g}",
        f"Ccal cal 0 {LOGIC_PIN_F:.6g}",
        "* the lane",
        f"Xtx {' '.join(lane_ports())} bandboost_tx",
        "* channel and the far-end bench receiver",
        "Xch pad_p pad_n fe_p fe_n channel",
        f"Rfe_p fe_p vtt {FAR_END_OHM:g}",
        f"Rfe_n fe_n vtt {FAR_END_OHM:g}",
        f"Cfe_p fe_p 0 {FAR_END_PAD_F:.6g}",
        f"Cfe_n fe_n 0 {FAR_END_PAD_F:.6g}",
        "Vtt vtt 0 {vdd}",
        "* trapezoidal integration: on this deck it took a third less CPU than gear (order 2) for the",
        "* same waveforms to 3 mV, and the channel model's pulse agrees better with its FFT under it",
        ".options method=trap",
        "* A 1 Gohm shunt from every node to ground (rshunt): the serialiser's dynamic flip-flops leave",
        "* nodes floating at DC, and at ff the whole lane has no operating point without it. It draws",
        "* 1 nA at 1 V a node and gives femtofarad nodes time constants of a microsecond, against a",
        "* 16 ns run: it changes no waveform of the lane.",
        ".options rshunt=1e9",
        "* KLU for the sparse matrix: against ngspice's own sparse solver the lane took 652 s of CPU for",
        "* 720 s, on the same 10,227 time points and with the far end within 50 nV (whole-lane runs at tt",
        "* of 2026-12-20, transistors); the operating point of the whole lane converges under it at tt, ss",
        "* and ff, to the values of the sparse solver (operating points of 2026-12-20, transistors).",
        ".options klu",
        ".control",
        "set filetype=binary",
        "* from the operating point: started from initial conditions (uic) instead, the driver's bias",
        "* lines are still settling 12 ns later (the pads' differential peak 0.33 V against 0.41 V, tt)",
        "* tmax (LaneSetup.tstep_max_s) 2 ps: against 1 ps the far end at the counted UIs' centres moved by",
        "* up to 1.19 mV (rms 0.64 mV), its crossings 0.39 ps later, the eye 126.33 to 125.55 mV and 0.9095",
        "* to 0.9091 UI, for 652 s of CPU against 1,031 s (whole-lane runs at tt of 2026-12-20, transistors)",
        f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}",
        f"write lane.raw {' '.join(setup.saved)}",
        "* the words started: d0's first rise through mid-level (the first PRBS7 word sets d0)",
        "let lane_vmid = 0.5*v(vhi)[0]",
        "meas tran lane_first_word_s when v(d0)=$&lane_vmid rise=1",
        "let lane_first_word_ns = lane_first_word_s*1e9",
        "print lane_first_word_ns",
        f"if lane_first_word_s < {WORDS_BY_S:.6g}",
        "  echo lane_deck_done = 1",
        "else",
        f"  echo lane_words_late: d0 first rose after {WORDS_BY_S:.6g} s",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the logic in Icarus

def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise LaneDeckError(f"{name} is not on PATH: the lane's logic runs in Icarus")
    return path


def rtl_files() -> list[Path]:
    """The RTL, the package first (Icarus needs it before its users), then the bench's wrapper."""
    files = sorted(RTL.glob("*.sv"))
    pkgs = [f for f in files if f.stem.endswith("_pkg")]
    if not files or not pkgs:
        raise LaneDeckError(f"no RTL or no package in {RTL}")
    if not LOGIC_SV.is_file():
        raise LaneDeckError(f"no wrapper {LOGIC_SV}")
    return pkgs + [f for f in files if f not in pkgs] + [LOGIC_SV]


def compile_logic(run: Path) -> Path:
    """iverilog the RTL and the wrapper into run/lane_logic.vvp; raise on a missing tool or a failure."""
    run = Path(run).resolve()
    vvp_file = run / LOGIC_VVP
    if vvp_file.exists():
        vvp_file.unlink()
    cmd = [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
           "-s", LOGIC_TOP, "-o", str(vvp_file)] + [str(f) for f in rtl_files()]
    try:
        proc = subprocess.run(cmd, cwd=run, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LaneDeckError(f"iverilog ran past {COMPILE_TIMEOUT_S} s") from error
    log = run / "lane_logic_compile.log"
    log.write_text(" ".join(cmd) + "\n" + proc.stdout + proc.stderr)
    if proc.returncode != 0 or not vvp_file.is_file():
        raise LaneDeckError(f"iverilog failed (exit {proc.returncode}); see {log}")
    return vvp_file


_WORD = re.compile(r"^WORD (\d+) ([0-9a-fA-F]{4})$")


def parse_words(text: str) -> list[tuple[int, int]]:
    """The self-clocked wrapper's printout: [(ckw edge, word)], in order; anything else raises."""
    words, done = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(1ps\)", line):
            continue
        if done:
            raise LaneDeckError(f"a line after DONE: {line!r}")
        if line == "DONE":
            done = True
            continue
        match = _WORD.match(line)
        if not match:
            raise LaneDeckError(f"unparsed line from the wrapper: {line!r}")
        edge, word = int(match.group(1)), int(match.group(2), 16)
        if edge != len(words) + 1:
            raise LaneDeckError(f"ckw edge {edge} out of order (expected {len(words) + 1})")
        words.append((edge, word))
    if not done:
        raise LaneDeckError("the wrapper did not finish (no DONE)")
    return words


def sent_pattern(words: list[tuple[int, int]], half: bool = False) -> np.ndarray:
    """The 127 PRBS7 bits the logic sent, first sent first, from its words (bit k of a word is d_k).

    The first non-zero word must come on ckw edge FIRST_WORD_CKW_EDGE and every bit from it on must
    be bandboost.prbs.prbs7, from its seed, for every word read. half: the 12.5 Gb/s mode, where
    slots d_2j and d_2j+1 of every word carry one bit (so 8 bits a word, d0 and d1 the first sent):
    every such pair must be equal, and the bits are the pairs' in order.
    """
    from bandboost import prbs

    start = next((j for j, (_, w) in enumerate(words) if w), None)
    if start is None:
        raise LaneDeckError(f"the logic sent no word in {len(words)} ckw cycles")
    edge = words[start][0]
    if edge != FIRST_WORD_CKW_EDGE:
        raise LaneDeckError(f"the first word left on ckw edge {edge}, not {FIRST_WORD_CKW_EDGE}")
    slots = prbs.bits_from_words([w for _, w in words[start:]], WORD_BITS)
    if half:
        pairs = slots.reshape(-1, 2)
        split = np.flatnonzero(pairs[:, 0] != pairs[:, 1])
        if split.size:
            j = int(split[0])
            raise LaneDeckError(f"in the half-rate mode slots d{2 * j % WORD_BITS} and d{2 * j % WORD_BITS + 1} of "
                                f"word {2 * j // WORD_BITS} differ: a bit is not sent twice")
        sent, per_word = pairs[:, 0].copy(), WORD_BITS // 2
    else:
        sent, per_word = slots, WORD_BITS
    if sent.size < PRBS7_BITS:
        raise LaneDeckError(f"only {sent.size} bits sent, fewer than one PRBS7 period")
    want = prbs.prbs7(sent.size)
    if not np.array_equal(sent, want):
        bad = int(np.flatnonzero(sent != want)[0])
        slot = (bad % per_word) * (WORD_BITS // per_word)
        raise LaneDeckError(f"the logic's bit {bad} (word {bad // per_word}, d{slot}) is not PRBS7's")
    return sent[:PRBS7_BITS].copy()


def check_logic(run: Path, half: bool = False) -> np.ndarray:
    """Run the compiled wrapper self-clocked (vvp, outside ngspice), in the mode with half (its
    +half); return the PRBS7 bits it sends (sent_pattern)."""
    run = Path(run).resolve()
    cmd = [_tool("vvp"), "-n", LOGIC_VVP, "+selfclock", f"+words={CHECK_WORDS}"] + ([HALF_PLUSARG] if half else [])
    try:
        proc = subprocess.run(cmd, cwd=run, capture_output=True, text=True, timeout=CHECK_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LaneDeckError(f"vvp ran past {CHECK_TIMEOUT_S} s") from error
    (run / "lane_logic_check.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise LaneDeckError(f"vvp exited {proc.returncode}; see {run / 'lane_logic_check.log'}")
    return sent_pattern(parse_words(proc.stdout), half)


def prepare_lane(run: Path, setup: LaneSetup, title: str) -> np.ndarray:
    """Compile the logic into the run folder, check its words, write lane.sp; return the pattern.

    `run` must already hold header.spice and cells.spice (bandboost.spice.prepare). Returns the 127
    bits of PRBS7 that the RTL sends, first sent first (uint8 0/1), for link.check_lane; in the mode
    (setup.half) the mode's bits, one an 80 ps UI, from the wrapper run with +half.
    """
    from bandboost import spice

    run = Path(run).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise LaneDeckError(f"{run / name} is missing: prepare the run folder first")
    compile_logic(run)
    pattern = check_logic(run, bool(setup.half))
    spice.place_deck(run, "lane.sp", lane_deck(setup, title))
    return pattern


# ---------------------------------------------------------------- the lane run

def first_departure(t: np.ndarray, v: np.ndarray, fraction: float = 0.1) -> float:
    """The first time (s) at which v leaves its starting level by more than `fraction` of its largest
    excursion from it: the far end's first activity."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise LaneDeckError("the far end's waveform is too short or its time and values differ in length")
    dev = np.abs(v - v[0])
    if not dev.max() > 0:
        raise LaneDeckError("the far end never leaves its starting level: no data reached it")
    return float(t[int(np.flatnonzero(dev > fraction * dev.max())[0])])


def prbs_bits_before(lag_bits: int, t_counted_s: float, t_activity_s: float, ui: float = UI_S) -> int:
    """How many PRBS7 bits the far end carried before the first counted bit.

    The first counted bit is bit p = (ALIGN_BITS + lag_bits) mod 127 of the pattern, the first sent
    being bit 0, so p + 127 m bits came before it for some m >= 0; the first bit arrived at
    t_counted - (p + 127 m) UI, which cannot be before the far end's first activity (half a UI of
    slack): m is the largest that keeps it so. None does when even p bits would have arrived before
    the far end moved, and that raises. ui: the bits' UI (s; HALF_UI_S in the half-rate mode).
    """
    if isinstance(ui, bool) or not isinstance(ui, (int, float, np.floating)) or not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"the UI must be a positive time, not {ui!r}")
    p = (ALIGN_BITS + int(lag_bits)) % PRBS7_BITS
    if t_counted_s - p * ui < t_activity_s - ui / 2:
        raise LaneDeckError(f"the first counted bit is bit {p} of PRBS7, but the far end first moved at "
                            f"{t_activity_s * 1e9:.3f} ns, less than {p} UI before it ({t_counted_s * 1e9:.3f} ns)")
    m = int((t_counted_s - t_activity_s + ui / 2) / ui - p) // PRBS7_BITS
    return p + PRBS7_BITS * m


def deck_cpu_s(log_path: Path) -> float:
    """The deck's own CPU (s): the `* cpu_s:` line bandboost.spice.run ends its log with (that ngspice
    process alone, Icarus inside it; not the bench's other children, so two decks side by side each
    get their own). A log without one, or with a garbled one, raises."""
    from bandboost import ci_cost

    path = Path(log_path)
    if not path.is_file():
        raise LaneDeckError(f"no log {path}")
    try:
        cpu = ci_cost.run_cpu(path.read_text(errors="replace"), str(path))
    except ci_cost.CiCostError as error:
        raise LaneDeckError(str(error)) from None
    if cpu is None:
        raise LaneDeckError(f"{path} has no `* cpu_s:` line")
    return cpu


def run_lane(run: Path, corner: str, term_code: int, boost_code: int, trims, quadrature_ps: float = 4.0,
             half: bool = False):
    """The whole transistor lane at the corner on the codes: returns (bandboost.link.LaneResult, the
    counted bits in order (list of 0/1), a note on the run for the bench's log, with the deck's own
    CPU from its log, deck_cpu_s, and its time points).

    The run folder is prepared with the lane's cells (bandboost.spice.prepare: signoff's cells and
    models under signoff), the logic compiled and checked, the deck run to STOP_S with ck90 and ck270
    quadrature_ps late at the bench, and the far end v(fe_p) - v(fe_n) checked from T_START_S with
    ALIGN_BITS and COUNTED_BITS. The energy counts the power the lane's supply and the far-end
    termination's supply deliver, P = -vdd (i(vdd) + i(vtt)) (ngspice's i(V) flows into the + node).
    Bit k of the counted window is pattern[(ALIGN_BITS + k + lag) mod 127]. Raises (SpiceError,
    LaneDeckError, ValueError) on a run that failed, a far end that never moved, or fewer than
    MIN_DATA_UI bits of PRBS7 at the far end before the counted bits (prbs_bits_before).

    half: the 12.5 Gb/s half-rate mode (lane_timing(True)): the wrapper's +half, the RTL's PRBS7 at
    the mode's rate (each bit on two slots, sent_pattern), the deck run to HALF_STOP_S, the far end
    checked at each 80 ps UI (HALF_UI_S) from the same T_START_S with the same ALIGN_BITS and
    COUNTED_BITS, HALF_MIN_DATA_UI bits before the count; the eye's height and width in the mode's
    UI, the energy per counted bit of 80 ps from the same supplies.
    """
    from bandboost import corners, link, rawfile, spice

    timing = lane_timing(bool(half))
    ui = timing.ui_s
    run = Path(run)
    spice.prepare(run, corner, LANE_CELLS)
    q = quadrature_ps * 1e-12
    setup = LaneSetup(term_code=term_code, boost_code=boost_code, tstop_s=timing.stop_s, trims=tuple(trims),
                      phase_error_s=(0.0, q, 0.0, q), half=int(bool(half)))
    pattern = prepare_lane(run, setup, f"bandboost-tx whole lane, {timing.name}, corner {corner}, ck90 and ck270 "
                                       f"{quadrature_ps:g} ps late at the bench, trims from the logic")
    start = time.monotonic()
    log = spice.run(run, "lane.sp", timeout_s=LANE_TIMEOUT_S, expect=["lane_deck_done", "lane_first_word_ns"])
    wall_s = time.monotonic() - start
    cpu_s = deck_cpu_s(run / "lane.log")
    first_word_ns = spice.figures(log)["lane_first_word_ns"]
    raw = rawfile.read(run / "lane.raw")
    t = raw.time
    far = (raw.vec("v(fe_p)") - raw.vec("v(fe_n)")).real
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.corners()[corner].vdd)
    power = -vdd * (raw.vec("i(vdd)") + raw.vec("i(vtt)")).real
    result = link.check_lane(t, far, power, ui=ui, pattern=pattern, t_start=T_START_S,
                             align_bits=ALIGN_BITS, counted_bits=COUNTED_BITS)
    t_activity = first_departure(t, far)
    data_ui = prbs_bits_before(result.lag_bits, result.t_counted_s, t_activity, ui)
    if data_ui < timing.min_data_ui:
        raise LaneDeckError(f"only {data_ui} UI of PRBS7 reached the far end before the first counted bit "
                            f"(from {(result.t_counted_s - data_ui * ui) * 1e9:.3f} ns, counted from "
                            f"{result.t_counted_s * 1e9:.3f} ns); at least {timing.min_data_ui} are needed")
    counted = [int(pattern[(ALIGN_BITS + j + result.lag_bits) % pattern.size]) for j in range(result.bits)]
    notes = (f"lane deck at {corner}, {timing.name} (UI {ui * 1e12:g} ps): ngspice {cpu_s:.0f} s of CPU (user and "
             f"system, with Icarus in it), {wall_s:.0f} s of wall time, {timing.stop_s * 1e9:.2f} ns simulated at "
             f"tmax {setup.tstep_max_s * 1e12:g} ps, {t.size} time points; "
             f"d0 first rose at {first_word_ns:.3f} ns, the far end first moved at {t_activity * 1e9:.3f} ns and "
             f"carried PRBS7 from {(result.t_counted_s - data_ui * ui) * 1e9:.3f} ns: {data_ui} UI of it before the "
             f"{result.bits} counted bits (from {result.t_counted_s * 1e9:.3f} ns); "
             f"codes term {term_code}, boost {boost_code}, trims {tuple(trims)}, ck90 and ck270 "
             f"{quadrature_ps:g} ps late at the bench")
    return result, counted, notes
