"""The whole-lane transistor deck: bench clocks, the bench's model of the logic, bandboost_tx, the
channel and the far-end bench receiver.

Bench side (none of it is IP):
- clocks: four trapezoids 0..vdd, 15 ps edges, 6.25 GHz, through 100 ohm each into the clock buffers;
  each phase may carry its own timing error (quadrature error), in seconds;
- the logic's output register: an XSPICE d_state machine clocked by the lane's own word clock ckw,
  stepping through the 127 words of PRBS7 (16 bits a word, d0 first), its outputs through dac_bridge
  (0..vdd, 30 ps edges, 60 ps clock-to-out) and 100 ohm into d0..d15;
- codes and idle: static bench levels through 100 ohm;
- the reference current: 100 uA into iref;
- the bench reference resistor: 50 ohm from the rref pin to ground (off chip, not scaled by
  res_scale); after calibration the logic holds cal_en and cal_strobe low (through 100 ohm), and
  the logic's input pin on cal is 2 fF;
- far end: the project's channel model, then 50 ohm a side to a bench supply at vdd (a DC-coupled
  receiver terminated to its own supply) with 200 fF a side.
"""
from __future__ import annotations

from dataclasses import dataclass, field

UI_S = 40e-12  # 25 Gb/s
CLOCK_PERIOD_S = 4 * UI_S  # 6.25 GHz quarter-rate clocks
WORD_BITS = 16
CLOCK_EDGE_S = 15e-12
CLOCK_SOURCE_OHM = 100.0
DATA_EDGE_S = 30e-12
DATA_SOURCE_OHM = 100.0
LOGIC_CLK_TO_OUT_S = 60e-12
IREF_A = 100e-6
RREF_OHM = 50.0  # the bench reference resistor
FAR_END_OHM = 50.0
FAR_END_PAD_F = 200e-15


@dataclass(frozen=True)
class LaneSetup:
    term_code: int  # c0..c4, 5 bits
    boost_code: int  # b0..b2, 3 bits
    tstop_s: float
    idle: int = 0
    phase_error_s: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)
    tstep_max_s: float = 1e-12
    saved: tuple[str, ...] = field(default=("v(fe_p)", "v(fe_n)", "v(pad_p)", "v(pad_n)", "v(ckw)", "i(vdd)", "i(vtt)"))

    def __post_init__(self):
        if not 0 <= self.term_code < 32:
            raise ValueError(f"termination code {self.term_code} is not 5 bits")
        if not 0 <= self.boost_code < 8:
            raise ValueError(f"boost code {self.boost_code} is not 3 bits")
        if self.idle not in (0, 1):
            raise ValueError("idle is 0 or 1")
        if self.tstop_s <= 0 or self.tstep_max_s <= 0:
            raise ValueError("times must be positive")


def word_state_file(words: list[int]) -> str:
    """The d_state table: state j outputs word j (bit 0 = d0) and moves to state j+1, cyclically."""
    if not words:
        raise ValueError("no words")
    lines = []
    n = len(words)
    for j, word in enumerate(words):
        if not 0 <= word < 1 << WORD_BITS:
            raise ValueError(f"word {j} is not {WORD_BITS} bits")
        bits = " ".join("1s" if (word >> k) & 1 else "0s" for k in range(WORD_BITS))
        lines.append(f"{j} {bits} 0 -> {(j + 1) % n}")
    return "\n".join(lines) + "\n"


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


def _code_lines(setup: LaneSetup) -> list[str]:
    lines = ["* codes and idle: static bench levels through 100 ohm (hand-set in this deck)"]
    for k in range(5):
        level = "vhi" if (setup.term_code >> k) & 1 else "0"
        lines.append(f"Rc{k} {level} c{k} {DATA_SOURCE_OHM:g}")
    for k in range(3):
        level = "vhi" if (setup.boost_code >> k) & 1 else "0"
        lines.append(f"Rb{k} {level} b{k} {DATA_SOURCE_OHM:g}")
    lines.append(f"Ridle {'vhi' if setup.idle else '0'} idle {DATA_SOURCE_OHM:g}")
    lines.append("Vhi vhi 0 {vdd}")
    return lines


def _logic_lines() -> list[str]:
    d = " ".join(f"w{k}" for k in range(WORD_BITS))
    dv = " ".join(f"dv{k}" for k in range(WORD_BITS))
    lines = [
        "* the logic's output register: PRBS7 words launched on the rising edge of ckw",
        "Vzero zero 0 0",
        "aadz [zero] [dzero] adc_logic",
        "aadc [ckw] [dckw] adc_logic",
        ".model adc_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)",
        f"awords [dzero] dckw dzero [{d}] logic_words",
        f".model logic_words d_state(clk_delay={LOGIC_CLK_TO_OUT_S:.6g} reset_delay={LOGIC_CLK_TO_OUT_S:.6g}"
        ' state_file="words.in" reset_state=0)',
        f"adac [{d}] [{dv}] dac_logic",
        f".model dac_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise={DATA_EDGE_S:.6g} t_fall={DATA_EDGE_S:.6g})",
    ]
    lines += [f"Rd{k} dv{k} d{k} {DATA_SOURCE_OHM:g}" for k in range(WORD_BITS)]
    lines.append("* the logic's clock input on ckw: its pin and wire")
    lines.append("Cckw ckw 0 2f")
    return lines


def lane_deck(setup: LaneSetup, title: str = "bandboost-tx whole lane") -> str:
    """The deck text; it needs header.spice, cells.spice and words.in beside it."""
    d = " ".join(f"d{k}" for k in range(WORD_BITS))
    perr = " ".join(f"perr{k}={e:.6g}" for k, e in enumerate(setup.phase_error_s))
    lines = [
        f"* {title}",
        ".include header.spice",
        ".include cells.spice",
        ".include $ROOT/circuits/tx_drv.sp",
        ".include $ROOT/circuits/rcal.sp",
        ".include $ROOT/circuits/bandboost_tx.sp",
        ".include $ROOT/benches/channel.sp",
        f".param {perr}",
        "Vdd vdd 0 {vdd}",
        *_clock_lines(),
        *_code_lines(setup),
        *_logic_lines(),
        "* bench reference current into iref",
        f"Iref vdd iref {IREF_A:.6g}",
        "* bench reference resistor at rref; the calibration replica gated and its strobe low (done)",
        f"Rref rref 0 {RREF_OHM:g}",
        f"Rcal_en 0 cal_en {DATA_SOURCE_OHM:g}",
        f"Rcal_strobe 0 cal_strobe {DATA_SOURCE_OHM:g}",
        "Ccal cal 0 2f",
        "* the lane",
        f"Xtx {d} ckw c0 c1 c2 c3 c4 b0 b1 b2 idle ckin0 ckin90 ckin180 ckin270 iref rref cal_en cal_strobe cal pad_p pad_n vdd 0 bandboost_tx",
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
        ".control",
        "set filetype=binary",
        f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}",
        f"write lane.raw {' '.join(setup.saved)}",
        "echo lane_deck_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
