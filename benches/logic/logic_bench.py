"""The logic bench of bandboost-tx: the training RTL (rtl/) in Icarus, its loops closed around models.

    python3 benches/logic/logic_bench.py bench [--out DIR]

Each case is one Icarus simulation of benches/logic/tb.sv and the RTL, with a parameter file
(case_params.svh) and, for the PRBS cases, the reference words (expected.hex) written into the
case's run folder (build_cases lists them: training at each corner's model; the reference below and
above the trim range, the two comparators stuck, electrical idle and a reset mid-training at each
corner's model too; the boost code never written, the comparators' timing and BOOST.valid over
retrainings at tt; the word streams and the registers). The bench prints, as `name = number`:
  failures             failed checks over every case (the tb's CHECK lines that read FAIL)
  cases                cases run to their end
  timeout_flagged      the cases of a reference outside the trim range (below and above it, at tt,
                       ss and ff: OUT_OF_RANGE_CASES) that ended in the termination's time-out flag
                       with the safe code and no failed check
  timeout_<case>       1 for each other time-out case (a stuck comparator, the boost code never
                       written) that ended in its flags, 0 if not: printed, not counted above
  unknown_after_reset  output bits X or Z while rst_ni is held low and after its release, every case
  term_off_zout_best_max  the largest |trained termination code - the termination's own best code
                       (term_bench.code_nearest)| over the cases that calibrate it, and
  term_within_one_of_zout_best  1 when that is at most one code (figures only: the check is exact
                       against the replica's prediction)
and per-case figures as case_<case>_<figure>, and the models' as model_<corner>_<figure>; its last
line is the cost line (# cost: wall_s=... cpu_s=..., the process and every child it reaped).

The models and where their numbers come from (each run recomputes them; nothing is carried over):
  term        Zout of one side (term and pad_esd) by code, term_bench.zout at tt, ss and ff
              (transistors, schematic); its nearest code to 50 ohm (term_bench.code_nearest) is a
              printed figure only.
  replica     vrep and vhalf by code, rcal_bench.replica_table at the corner with the bench
              reference resistor (transistors, schematic), 50 ohm, and 25 and 100 ohm for the cases
              whose reference lies outside the trim range (at each corner); the comparator is the
              tb's model with the input-referred offset of the cmp block with no mismatch, measured at the corner
              (rcal_bench.cmp_offset_nominal, transistors). A training must end exactly on the code
              they predict (predicted_term_code: the lowest code whose vrep - vhalf exceeds the
              offset). The mismatch seeds' spread is the blocks stage's figure, not this bench's.
  corrector   the duty-cycle corrector (dcc) and phase detector at tt, ss and ff with no mismatch,
              from the bench's own short runs (transistors, schematic), not the lane's full tables:
              each phase's RISE delay from its bench source to its spine at codes 0, 16 and 31 in
              the lane's clock path and loads (short_delays: one short clock_path run through its
              ClockSetup, 1.46 ns), the model's table straight between them; and the detector's gain
              and own offset at selects 0, 1, 2, its settling time constant and its comparator's
              offset from pd_xor and cmp alone, fed by bench clocks through 100 ohm (detector_alone:
              benches/logic/pd_alone.sp, 6.8 ns, and pd_bench.cmp_offset). Select 3 is not measured
              (nan): a strobe on it fails. The bench's clocks carry +4 ps of quadrature error (ck90
              and ck270 late; -4 ps in one case), as in the specification's UI-spread row. The
              model's best trims balance the detector on the delay tables in the sequencer's order
              (best_trims); a trained trim passes within one code of it. The training writes the
              SETTLE register's detector field from the measured time constant (pd_settle_cycles).
              This model is for the logic's loops; the trims' accuracy is judged at the pad by the
              UI spread (the corrector bench).
Its cost is the block runs: at each of the three corners term and rcal (with the two references
outside the trim range), the short delay run and the detector alone, nine jobs in at most two
processes (one ngspice each); then the cases, CASE_WORKERS Icarus runs at a time, a few CPU-s in
all. The bench prints the block runs' wall time and its own as `logic:` lines.
Under `signoff run` this is a no_corners bench: the block simulations of every corner write their
own corner header from the limits file (SIGNOFF_HEADER and SIGNOFF_NETLIST, which name one corner,
are set aside while they run), and each case line says which corner's model it used.
"""
from __future__ import annotations

import argparse
import contextlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import prbs  # noqa: E402

RTL = ROOT / "rtl"
TB = HERE / "tb.sv"
CORNERS = ("tt", "ss", "ff")
PERIOD_PS = 160.0           # the 6.25 GHz clock phases
MID_CODE = 16
CODE_TOL = 1                # a trained code must lie within one code of the model's best
RREF_OHM = 50.0
RREF_BELOW_OHM = 25.0       # below the trim range (the replica's lowest resistance is above it)
RREF_ABOVE_OHM = 100.0      # above the trim range (code 0's resistance is below it)
PRBS_WORDS = 1100           # 32-bit words checked bit for bit for each PRBS
PATTERN_WORDS = 200
ORDER_WORDS = 1000
PATTERN = 0x9D2C5A01        # the loopback pattern of its case (bits 15:0 are not zero)
SIM_TIMEOUT_S = 600         # a guard only: each simulation stops itself by its cycle count
START_S = time.monotonic()  # the process's start, for its wall time


@dataclass(frozen=True)
class Corrector:
    """The duty-cycle corrector and phase detector at one corner, from their block simulations.

    Built by corrector_model from each phase's RISE delay from its bench source to its spine at
    every code, in the lane's loads (clock_path.PhaseDelays.rise_ps, or a seed's table made by
    seed_delays), pd_bench.detector (Detector: the gain and the detector's own offset v0 of each
    select, the phase_det comparator's input-referred offset, the settling time constant) and the
    bench's timing error of each phase. The edge of phase k is its rise:
        e_k = 40 k + error_ps[k] + rise_ps[k][trim_k]                              (ps)
    UI k = e_(k+1) - e_k (e_4 = e_0 + 160 ps), and the detector's differential output for select s
    is gain_v_per_ps[s] (first - second) + v0_v[s]; pe = 1 when it exceeds cmp_offset_v. Rises only:
    mux4 selects UI k from the rise of ck(90k) to the rise of ck(90(k+1)) (through a local
    inverter of the latter, whose delay is the same for all four UIs), and pd_xor averages the
    same pulses, so neither the falls nor the duty cycle enter the widths the detector sees or the
    pad's; a fall table, where one was measured, plays no part here.
    """

    corner: str
    seed: int | None
    error_ps: tuple[float, float, float, float]
    rise_ps: tuple[tuple[float, ...], ...]      # [phase][code]
    gain_v_per_ps: tuple[float, float, float, float]   # select 0..3
    v0_v: tuple[float, float, float, float]
    cmp_offset_v: float
    tau_ns: float
    source: str = ""

    def __post_init__(self):
        table = self.rise_ps
        if len(table) != 4 or any(len(row) != 32 for row in table):
            raise ValueError("rise_ps: 4 phases of 32 codes")
        if not all(math.isfinite(x) for row in table for x in row):
            raise ValueError("rise_ps holds a value that is not finite")
        if len(self.error_ps) != 4 or len(self.gain_v_per_ps) != 4 or len(self.v0_v) != 4:
            raise ValueError("four phase errors, four gains and four offsets (selects 0..3)")
        if any(not g > 0 for g in self.gain_v_per_ps[:3]):
            raise ValueError(f"the detector's gain must be positive for selects 0..2: {self.gain_v_per_ps}")
        if not all(math.isfinite(v) for v in self.v0_v[:3]):
            raise ValueError(f"the detector's offsets of selects 0..2 must be finite: {self.v0_v}")
        if math.isfinite(self.gain_v_per_ps[3]) != math.isfinite(self.v0_v[3]):
            raise ValueError("select 3: a gain and an offset, or neither (nan)")
        if not (math.isfinite(self.cmp_offset_v) and self.tau_ns > 0):
            raise ValueError("the comparator offset must be finite and tau positive")
        for k in range(4):
            d = self.delay_ps(k)
            if any(b <= a for a, b in zip(d, d[1:])):
                c = next(c for c in range(31) if d[c + 1] <= d[c])
                raise ValueError(f"phase {90 * k}: the rise delay does not rise from code {c} to {c + 1}")

    def delay_ps(self, k: int) -> list[float]:
        """Phase k's rise delay (ps) at every code: the table the tb takes."""
        return list(self.rise_ps[k])

    def edges_ps(self, trims) -> list[float]:
        return [40.0 * k + self.error_ps[k] + self.rise_ps[k][trims[k]] for k in range(4)]

    def widths_ps(self, trims) -> list[float]:
        """The four UI widths (ps) the detector sees at the trims of phases 0, 90, 180, 270."""
        e = self.edges_ps(trims)
        e.append(e[0] + PERIOD_PS)
        return [e[k + 1] - e[k] for k in range(4)]

    def pad_widths_ps(self, trims) -> list[float]:
        """The four UI widths (ps) mux4 makes, as this model predicts them: UI m is selected from the
        rise of phase m to the rise of phase m+1 plus one inverter delay (mux4's header), the same
        for every UI, so the pad's widths are the rise-to-rise widths, as the detector's are.
        Information only: the judged widths are the transistors' (ui_bench)."""
        return self.widths_ps(trims)

    @property
    def sel3_measured(self) -> bool:
        return math.isfinite(self.gain_v_per_ps[3])

    def detector_v(self, sel: int, trims) -> float:
        """avg_p - avg_n (V) for the select at the trims (select 3 only where it was measured)."""
        if sel == 3 and not self.sel3_measured:
            raise ValueError("select 3 was not measured in this detector's run")
        u = self.widths_ps(trims)
        first, second = {0: (u[0] + u[1], u[2] + u[3]), 1: (u[0], u[1]), 2: (u[2], u[3]),
                         3: (u[1] + u[2], u[3] + u[0])}[sel]
        return self.gain_v_per_ps[sel] * (first - second) + self.v0_v[sel]


QUADRATURE_ERROR_PS = 4.0   # the specification's UI-spread row: +-4 ps on the bench clocks


def bench_error_ps(quadrature_ps: float) -> tuple[float, float, float, float]:
    """The bench's timing error of each phase: "+4 ps" is ck90 and ck270 4 ps late against ck0 and
    ck180 at the bench sources, "-4 ps" 4 ps early."""
    q = float(quadrature_ps)
    return (0.0, q, 0.0, q)


def corrector_model(delays, detector, quadrature_ps: float, source: str = "") -> Corrector:
    """The model from a rise-delay table (clock_path.PhaseDelays, or a seed's SeedDelays) and
    pd_bench.Detector at one corner and seed, and the bench's quadrature error (ps). Only the
    table's rise_ps is read: its fall_ps, where it has one, does not enter the model."""
    if delays.corner != detector.corner:
        raise ValueError(f"delays at {delays.corner}, detector at {detector.corner}: one corner")
    if delays.seed != detector.seed:
        raise ValueError(f"delays of seed {delays.seed}, detector of seed {detector.seed}: one seed")
    sels = (0, 1, 2, 3)
    have = [s for s in sels if s in detector.gain_v_per_ps and s in detector.v0_v]
    missing = [s for s in (0, 1, 2) if s not in have]
    if missing:
        raise ValueError(f"the detector has no gain or offset for select {missing}")
    # select 3 is not the sequencer's: a seed's short detector run leaves it out (nan here)
    return Corrector(corner=delays.corner, seed=delays.seed, error_ps=bench_error_ps(quadrature_ps),
                     rise_ps=tuple(tuple(float(x) for x in row) for row in delays.rise_ps),
                     gain_v_per_ps=tuple(float(detector.gain_v_per_ps[s]) if s in have else math.nan for s in sels),
                     v0_v=tuple(float(detector.v0_v[s]) if s in have else math.nan for s in sels),
                     cmp_offset_v=float(detector.cmp_offset_v), tau_ns=float(detector.tau_ns),
                     source=source)


# A seed's rise delay in its detector run must lie within this of the nominal table at the same
# code: mismatch of 15 mV moves a phase by a few ps at ss; more is another measurement (another
# edge, another reference), not a seed's offset, and is refused.
SEED_OFFSET_MAX_PS = 20.0


@dataclass(frozen=True)
class SeedDelays:
    """A mismatch seed's rise-delay table (ps, [phase][code]), made without a delay-table run of its
    own: the nominal table (clock_path.phase_delays, no mismatch) shifted, phase by phase, by the
    seed's measured offset at one code (its detector run's rise delay at that run's code, less the
    nominal table's at the same code). The offset is taken as the same at every code: the step's
    spread over seeds is about 0.1 ps (dcc_dly's header), so over the few codes the training moves
    a trim the error is a fraction of that."""

    corner: str
    seed: int
    rise_ps: tuple[tuple[float, ...], ...]
    offset_ps: tuple[float, float, float, float]
    codes: tuple[int, int, int, int]


def seed_delays(nominal, detector) -> SeedDelays:
    """The seed's table from the nominal PhaseDelays (seed None) and the seed's pd_bench.Detector
    (its rise_delay_ps and codes): table[k][c] = nominal[k][c] + (rise_delay_ps[k] -
    nominal[k][codes[k]]). Refuses a nominal table of a seed, two corners, a detector of no seed or
    without four finite rise delays and four codes in 0..31, and an offset past SEED_OFFSET_MAX_PS."""
    if nominal.seed is not None:
        raise ValueError(f"the nominal table must be of no mismatch, not seed {nominal.seed}")
    if detector.seed is None:
        raise ValueError("a seed's table needs a seed's detector, not the nominal one")
    if nominal.corner != detector.corner:
        raise ValueError(f"nominal table at {nominal.corner}, detector at {detector.corner}: one corner")
    rise = getattr(detector, "rise_delay_ps", None)
    codes = getattr(detector, "codes", None)
    if rise is None or codes is None or len(rise) != 4 or len(codes) != 4:
        raise ValueError("the seed's detector gives no four rise delays and four codes")
    if not all(math.isfinite(float(x)) for x in rise):
        raise ValueError(f"the seed's rise delays are not finite: {rise}")
    if any(int(c) != c or not 0 <= int(c) <= 31 for c in codes):
        raise ValueError(f"the detector run's codes are not 5-bit codes: {codes}")
    table = [[float(x) for x in row] for row in nominal.rise_ps]
    if len(table) != 4 or any(len(row) != 32 for row in table):
        raise ValueError("the nominal table: 4 phases of 32 codes")
    offset = tuple(float(rise[k]) - table[k][int(codes[k])] for k in range(4))
    for k, off in enumerate(offset):
        if not abs(off) <= SEED_OFFSET_MAX_PS:
            raise ValueError(f"phase {90 * k}: the seed's rise delay is {off:+.3g} ps off the nominal table "
                             f"at code {int(codes[k])}: not the same measurement")
    shifted = tuple(tuple(x + offset[k] for x in table[k]) for k in range(4))
    return SeedDelays(corner=nominal.corner, seed=int(detector.seed), rise_ps=shifted, offset_ps=offset,
                      codes=tuple(int(c) for c in codes))


def filler_corrector() -> Corrector:
    """A corrector for the cases that never train (the word-stream and register cases): equal
    phases, 0.5 ps a code, 4.4 mV/ps. Its numbers are no figure of the design and are never printed."""
    row = tuple(10.0 + 0.5 * c for c in range(32))
    return Corrector(corner="none", seed=None, error_ps=(0.0, 0.0, 0.0, 0.0), rise_ps=(row,) * 4,
                     gain_v_per_ps=(2.2e-3, 4.4e-3, 4.4e-3, 2.2e-3),
                     v0_v=(0.0, 0.0, 0.0, 0.0), cmp_offset_v=0.0, tau_ns=2.0, source="filler")


# The boost codes software writes (the model's choice stands in as a fixed code per case).
BOOST_CODE = {"tt": 4, "ss": 6, "ff": 3}
REP_TAU_NS = 2.0            # assumption: the replica node's settling time constant (ns)

KIND = {"train": 1, "idle": 2, "pattern": 3, "prbs7": 4, "prbs31": 5, "order": 6, "reset_mid": 7, "regs": 8,
        "retrain": 9}
# BOOST.valid written before start (0), when the sequencer waits in its boost step (1), never (2)
BOOST_BEFORE, BOOST_WHEN_ASKED, BOOST_NEVER = 0, 1, 2
FLAG_BITS = {"term_timeout": 0, "trim90_timeout": 1, "trim180_timeout": 2, "trim270_timeout": 3, "boost_timeout": 4}


class BenchError(RuntimeError):
    """A simulation that did not run, or output that is not the bench's."""


# ---------------------------------------------------------------- the simulator's output

_CHECK = re.compile(r"^CHECK (?P<name>[a-z0-9_]+) (?P<verdict>PASS|FAIL)(?: (?P<detail>.*))?$")
_FIGURE = re.compile(r"^FIGURE (?P<name>[a-z0-9_]+) (?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
_INFO = re.compile(r"^INFO .*$")
_SUMMARY = re.compile(r"^SUMMARY checks (?P<checks>\d+) failures (?P<failures>\d+) unknown (?P<unknown>\d+)$")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")


@dataclass
class SimResult:
    """One case's simulation, as its output says."""

    checks: list[tuple[str, bool, str]] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)
    failures: int = 0
    unknown: int = 0

    def failed(self) -> list[str]:
        return [name for name, ok, _ in self.checks if not ok]


def parse_output(text: str) -> SimResult:
    """The tb's output: CHECK, FIGURE and INFO lines, then one SUMMARY, then Icarus's $finish line.

    Anything else, a repeated figure, a missing or repeated SUMMARY, a line after it, or counts in
    SUMMARY that disagree with the CHECK lines raise BenchError: garbled output never passes.
    """
    result = SimResult()
    summary = None
    finished = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line:
            continue
        if finished:
            raise BenchError(f"line {number} after the end of the simulation: {line!r}")
        if summary is not None:
            if _FINISH.match(line):
                finished = True
                continue
            raise BenchError(f"line {number} after SUMMARY: {line!r}")
        if m := _CHECK.match(line):
            result.checks.append((m["name"], m["verdict"] == "PASS", (m["detail"] or "").strip()))
        elif m := _FIGURE.match(line):
            if m["name"] in result.figures:
                raise BenchError(f"line {number}: figure {m['name']} printed twice")
            value = float(m["value"])
            if not math.isfinite(value):
                raise BenchError(f"line {number}: figure {m['name']} is not finite")
            result.figures[m["name"]] = value
        elif _INFO.match(line):
            pass
        elif m := _SUMMARY.match(line):
            summary = m
        else:
            raise BenchError(f"line {number} is not the bench's: {line!r}")
    if summary is None:
        raise BenchError("no SUMMARY line: the simulation did not reach its end")
    if not finished:
        raise BenchError("no $finish line after SUMMARY")
    n_checks, n_failures = int(summary["checks"]), int(summary["failures"])
    if n_checks != len(result.checks):
        raise BenchError(f"SUMMARY counts {n_checks} checks, the output holds {len(result.checks)}")
    if n_failures != len(result.failed()):
        raise BenchError(f"SUMMARY counts {n_failures} failures, the output holds {len(result.failed())}")
    if n_checks == 0:
        raise BenchError("no check ran")
    result.failures = n_failures
    result.unknown = int(summary["unknown"])
    return result


# ---------------------------------------------------------------- the models

# The sequencer's visits: select, the edge it trims (phase 90 k)
VISITS = ((0, 2), (1, 1), (2, 3))


def _balance_code(model: Corrector, sel: int, edge: int, trims: list[int]) -> int:
    """The code of `edge` nearest the detector's balance, detector_v(sel) = cmp_offset_v, the
    other trims as given: the crossing interpolated linearly between the two codes either side of
    it on the tables. No crossing over 0..31 raises ValueError."""
    def margin(code: int) -> float:
        t = list(trims)
        t[edge] = code
        return model.detector_v(sel, t) - model.cmp_offset_v

    m = [margin(c) for c in range(32)]
    if any(b <= a for a, b in zip(m, m[1:])):
        raise ValueError(f"select {sel}: the detector's output does not rise with trim {90 * edge}")
    if m[0] > 0 or m[31] < 0:
        raise ValueError(f"the corrector model needs trim {90 * edge} outside 0..31 (select {sel}: "
                         f"{m[0] * 1e3:.3g} to {m[31] * 1e3:.3g} mV past the comparator's offset)")
    c = next(c for c in range(31) if m[c] <= 0 < m[c + 1] or m[c] == 0)
    x = c + (0.0 - m[c]) / (m[c + 1] - m[c])
    return int(min(31, max(0, math.floor(x + 0.5))))


def best_trims(model: Corrector) -> tuple[int, int, int]:
    """Trims of phases 90, 180, 270 that balance the modelled detector, phase 0 at mid-code.

    In the sequencer's order: select 0 (UI0+UI1 against UI2+UI3) sets the 180-degree edge, select
    1 (UI0 against UI1) the 90-degree edge, select 2 (UI2 against UI3) the 270-degree edge; each
    is the code nearest the balance gain (first - second) + v0 = the comparator's offset on the
    delay tables (with the codes already found for the edges before it). Select 0 depends on
    edges 0 and 2 only, and selects 1 and 2 on the 180-degree edge, so one pass is the answer.
    """
    trims = [MID_CODE] * 4
    for sel, edge in VISITS:
        trims[edge] = _balance_code(model, sel, edge, trims)
    return (trims[1], trims[2], trims[3])


def ui_spread_ps(model: Corrector, trims: tuple[int, int, int, int]) -> float:
    """max - min of the four UI widths (ps) the model gives at the trims of phases 0, 90, 180, 270."""
    u = model.widths_ps(trims)
    return max(u) - min(u)


# Settling of the detector before a strobe: the bench's settled check allows 0.2 mV; the largest
# step the detector takes is below gain * 160 ps (a select change); ln(1.4 V / 0.1 mV) is 9.5.
PD_SETTLE_TAUS = 9.5
WORD_CYCLE_NS = 1.28


def pd_settle_cycles(model: Corrector) -> int:
    """The SETTLE register's pd field the training writes: word cycles from a trim or select change
    to a strobe, PD_SETTLE_TAUS of the detector's measured time constant, at least 8."""
    n = max(8, math.ceil(PD_SETTLE_TAUS * model.tau_ns / WORD_CYCLE_NS) + 1)
    if n > 255:
        raise ValueError(f"the detector's tau of {model.tau_ns:g} ns needs {n} word cycles to settle; "
                         f"the register holds 255")
    return n


@contextlib.contextmanager
def own_corner_headers():
    """Set signoff's one-corner header and netlist aside, so that each block run writes its own
    corner's header from the limits file (as spice.prepare does outside signoff)."""
    saved = {k: os.environ.pop(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if k in os.environ}
    try:
        yield
    finally:
        os.environ.update(saved)


def _sv_real(x: float) -> str:
    if not math.isfinite(x):
        raise ValueError(f"a model value is not finite: {x!r}")
    return f"{x:.9e}"


def _table_function(name: str, values: list[float]) -> str:
    if len(values) != 32:
        raise ValueError(f"{name}: a table of 32 codes, not {len(values)}")
    lines = [f"  function automatic real {name}(input integer code);", "    case (code)"]
    lines += [f"      {c}: return {_sv_real(v)};" for c, v in enumerate(values)]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    return "\n".join(lines)


@dataclass
class Case:
    """One simulation of the bench: its kind, the corner whose model it uses, and its parameters."""

    name: str
    kind: str
    corner: str = "tt"
    vrep_v: list[float] = field(default_factory=lambda: [0.0] * 32)
    vhalf_v: list[float] = field(default_factory=lambda: [0.0] * 32)
    cal_offset_v: float = 0.0
    cal_stuck: int = -1
    corrector: Corrector = field(default_factory=filler_corrector)
    pd_stuck: int = -1
    term_override: int = -1      # >= 0: written into TERM with its override bit before start
    trim0_override: int = -1     # >= 0: written into TRIM0 with its override bit before start
    boost_code: int = 0
    boost_write: int = BOOST_BEFORE
    check_codes: bool = True
    exp_term: int = MID_CODE
    zout_best: int = -1          # the termination's own best code (term_bench.code_nearest), a figure
    exp_trims: tuple[int, int, int] = (MID_CODE, MID_CODE, MID_CODE)
    exp_flags: int = 0
    n_words: int = 0
    reset_at_cycles: int = 200
    cmp_timing: int = 0          # 1: the comparators resolve within a ckw period of the sampling edges
    expected_words: list[int] = field(default_factory=list)
    about: str = ""


def params_text(case: Case) -> str:
    """case_params.svh for one case (a generated file in the case's run folder)."""
    if case.kind not in KIND:
        raise ValueError(f"unknown case kind {case.kind!r}")
    c = case.corrector
    lines = [
        f"// generated by benches/logic/logic_bench.py for case {case.name}; not committed",
        f"localparam integer CASE_KIND = {KIND[case.kind]};",
        f"localparam integer CHECK_CODES = {int(case.check_codes)};",
        _table_function("vrep_v", case.vrep_v),
        _table_function("vhalf_v", case.vhalf_v),
        f"localparam real VHALF_V = {_sv_real(case.vhalf_v[MID_CODE])};",
        f"localparam real CAL_OFFSET_V = {_sv_real(case.cal_offset_v)};",
        f"localparam integer CAL_STUCK = {case.cal_stuck};",
        f"localparam real REP_TAU_NS = {_sv_real(REP_TAU_NS)};",
    ]
    lines.append(f"// corrector model: {c.source or 'no source given'}, corner {c.corner}, seed {c.seed}")
    lines += [f"localparam real ERR{k}_PS = {_sv_real(c.error_ps[k])};" for k in range(4)]
    lines += [_table_function(f"dly{k}_ps", c.delay_ps(k)) for k in range(4)]
    # select 3 unmeasured (a seed's short detector run): 0 in the tb, which fails a strobe on it
    g = [x if math.isfinite(x) or s < 3 else 0.0 for s, x in enumerate(c.gain_v_per_ps)]
    v = [x if math.isfinite(x) or s < 3 else 0.0 for s, x in enumerate(c.v0_v)]
    lines += [f"localparam real PD_GAIN{s}_V_PER_PS = {_sv_real(g[s])};" for s in range(4)]
    lines += [f"localparam real PD_V0{s}_V = {_sv_real(v[s])};" for s in range(4)]
    lines.append(f"localparam integer PD_SEL3_MEASURED = {int(c.sel3_measured)};")
    lines += [
        f"localparam real PD_CMP_OFFSET_V = {_sv_real(c.cmp_offset_v)};",
        f"localparam integer PD_STUCK = {case.pd_stuck};",
        f"localparam integer CMP_TIMING = {int(case.cmp_timing)};",
        f"localparam real PD_TAU_NS = {_sv_real(c.tau_ns)};",
        f"localparam integer PD_SETTLE_CYCLES = {pd_settle_cycles(c)};",
        f"localparam integer TERM_OVERRIDE = {int(case.term_override)};",
        f"localparam integer TRIM0_OVERRIDE = {int(case.trim0_override)};",
        f"localparam integer BOOST_CODE = {int(case.boost_code)};",
        f"localparam integer BOOST_WRITE = {int(case.boost_write)};",
        f"localparam integer EXP_TERM = {int(case.exp_term)};",
        f"localparam integer EXP_TRIM90 = {int(case.exp_trims[0])};",
        f"localparam integer EXP_TRIM180 = {int(case.exp_trims[1])};",
        f"localparam integer EXP_TRIM270 = {int(case.exp_trims[2])};",
        f"localparam integer EXP_BOOST = {int(case.boost_code)};",
        f"localparam integer EXP_FLAGS = {int(case.exp_flags)};",
        f"localparam integer CODE_TOL = {CODE_TOL};",
        f"localparam integer N_WORDS = {int(case.n_words)};",
        f"localparam [31:0] PATTERN = 32'h{PATTERN:08X};",
        f"localparam integer RESET_AT_CYCLES = {int(case.reset_at_cycles)};",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- running Icarus

def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def rtl_files() -> list[Path]:
    """The RTL, the package first (Icarus needs it before its users)."""
    files = sorted(RTL.glob("*.sv"))
    pkgs = [f for f in files if f.stem.endswith("_pkg")]
    if not files or not pkgs:
        raise BenchError(f"no RTL or no package in {RTL}")
    return pkgs + [f for f in files if f not in pkgs]


def simulate(case: Case, folder: Path) -> SimResult:
    """Write the case's files into folder, compile tb.sv and the RTL with Icarus, run, parse."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case_params.svh").write_text(params_text(case))
    if case.kind in ("prbs7", "prbs31"):
        if len(case.expected_words) < case.n_words:
            raise ValueError(f"{case.name}: {len(case.expected_words)} reference words for {case.n_words}")
        (folder / "expected.hex").write_text(
            f"// generated by benches/logic/logic_bench.py from bandboost.prbs ({case.kind}); not committed\n"
            + "".join(f"{w:08X}\n" for w in case.expected_words[: case.n_words]))
    vvp_file = folder / "tb.vvp"
    compile_cmd = [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
                   "-I", str(folder), "-s", "tb", "-o", str(vvp_file)]
    compile_cmd += [str(f) for f in rtl_files()] + [str(TB)]
    proc = subprocess.run(compile_cmd, cwd=folder, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    (folder / "compile.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"{case.name}: iverilog failed; see {folder / 'compile.log'}")
    try:
        proc = subprocess.run([_tool("vvp"), "-n", str(vvp_file)], cwd=folder, capture_output=True,
                              text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{case.name}: vvp ran past {SIM_TIMEOUT_S} s") from error
    (folder / "sim.log").write_text(proc.stdout + ("\n* stderr:\n" + proc.stderr if proc.stderr else ""))
    if proc.returncode != 0:
        raise BenchError(f"{case.name}: vvp exited {proc.returncode}; see {folder / 'sim.log'}")
    if proc.stderr.strip():
        raise BenchError(f"{case.name}: vvp wrote to stderr; see {folder / 'sim.log'}")
    try:
        return parse_output(proc.stdout)
    except BenchError as error:
        raise BenchError(f"{case.name}: {error}; see {folder / 'sim.log'}") from error


# ---------------------------------------------------------------- train(), for the lane

@dataclass(frozen=True)
class TrainResult:
    """What the sequencer found on a corner's model: the lane uses term_code and boost_code."""

    term_code: int
    boost_code: int
    trims: tuple[int, int, int, int]  # phases 0, 90, 180, 270
    flags: dict[str, int]              # term_timeout, trim90_timeout, ..., boost_timeout
    cycles: int                        # word cycles of the training, start to done


def _train_result(figs: dict[str, float]) -> TrainResult:
    names = ["term_code", "boost_code", "trim0", "trim90", "trim180", "trim270", "flags", "cycles"]
    missing = [n for n in names if n not in figs]
    if missing:
        raise BenchError(f"the training printed no {', '.join(missing)}")
    flags = int(figs["flags"])
    return TrainResult(term_code=int(figs["term_code"]), boost_code=int(figs["boost_code"]),
                       trims=(int(figs["trim0"]), int(figs["trim90"]), int(figs["trim180"]), int(figs["trim270"])),
                       flags={name: (flags >> bit) & 1 for name, bit in FLAG_BITS.items()},
                       cycles=int(figs["cycles"]))


def _halves(replica) -> list[float]:
    vhalf = list(getattr(replica, "vhalf_code_v", []) or [])
    return vhalf if len(vhalf) == 32 else [float(replica.vhalf_v)] * 32


def train(folder: Path, corner: str, replica, cmp_offset_v: float, boost_code: int,
          model: Corrector, term_override: int | None = None,
          trim0_override: int | None = None) -> TrainResult:
    """The real RTL in Icarus on the corner's model: the replica table (rcal_bench.ReplicaTable),
    the calibration comparator's input-referred offset (V), the boost code the model chose
    (written into BOOST before start), and the corrector (corrector_model: the phase delays and
    the detector from block simulations, with the bench's quadrature error). Returns the codes the
    sequencer left. With term_override, the bench writes that code into TERM with its override
    bit before start: the termination step is skipped (no replica is needed, replica may be None)
    and only the trims and the boost code are trained. With trim0_override, the bench writes that
    code into TRIM0 with its override bit before start: the reference edge stays at it throughout
    (the sequencer does not raise it for edges 1 and 3, and keeps the lowest code reading 1 there).

    A simulation that fails, garbled output or a failed check of the bench's own (a strobe before
    its model settled, a training that never ends) raises BenchError; time-outs are results, in
    flags.
    """
    if not 0 <= int(boost_code) <= 7:
        raise ValueError(f"boost code {boost_code} is not 3 bits")
    if not math.isfinite(cmp_offset_v):
        raise ValueError("the comparator offset is not finite")
    if not isinstance(model, Corrector):
        raise TypeError("the corrector model is a logic_bench.Corrector (corrector_model)")
    if model.corner != corner:
        raise ValueError(f"a corrector model of {model.corner} for a training at {corner}")
    if term_override is None:
        vrep, vhalf, override = list(replica.vrep_v), _halves(replica), -1
    else:
        if not 0 <= int(term_override) <= 31:
            raise ValueError(f"termination code {term_override} is not 5 bits")
        vrep, vhalf, override = [0.0] * 32, [0.0] * 32, int(term_override)
    if trim0_override is not None and not 0 <= int(trim0_override) <= 31:
        raise ValueError(f"trim code {trim0_override} is not 5 bits")
    trim0 = -1 if trim0_override is None else int(trim0_override)
    case = Case(name=f"train_{corner}", kind="train", corner=corner, vrep_v=vrep, vhalf_v=vhalf,
                cal_offset_v=float(cmp_offset_v), corrector=model, term_override=override,
                trim0_override=trim0,
                boost_code=int(boost_code), boost_write=BOOST_BEFORE, check_codes=False)
    result = simulate(case, Path(folder) / "logic_train")
    if result.failures:
        raise BenchError(f"train at {corner}: the bench's checks failed: {', '.join(result.failed())}")
    return _train_result(result.figures)


# ---------------------------------------------------------------- the bench

@dataclass
class CornerModel:
    corner: str
    zout_ohm: dict[int, float]
    term_best: int
    replica: object
    cal_offset_v: float  # the cmp block's input-referred offset with no mismatch (V), measured
    delays: object = None     # ShortDelays (or clock_path.PhaseDelays), no mismatch
    detector: object = None   # pd_bench.Detector, no mismatch
    outside: dict = field(default_factory=dict)  # "below", "above": replica tables (out_of_range_tables)

    def corrector(self, quadrature_ps: float = QUADRATURE_ERROR_PS) -> Corrector:
        return corrector_model(self.delays, self.detector, quadrature_ps,
                               source=f"the short clock-path run and pd_xor and cmp alone, transistors at "
                                      f"{self.corner}, no mismatch")


def nominal_phase_delays(folder: Path, corner: str):
    """clock_path.phase_delays at the corner, no mismatch (transistors): the nominal rise table."""
    from benches.blocks import clock_path

    return clock_path.phase_delays(Path(folder) / "clock_path_nominal", corner, None)


def nominal_detector(folder: Path, corner: str, with_cmp: bool = True):
    """pd_bench.detector at the corner, no mismatch (transistors); with_cmp=False: without its
    comparator's bisection (cmp_offset_v NaN: for the seeds' gain, tau and settling alone)."""
    from benches.blocks import pd_bench

    return pd_bench.detector(Path(folder) / "pd_nominal", corner, None, with_cmp=with_cmp)


def seed_detector(folder: Path, corner: str, seed: int, nominal_det):
    """pd_bench.detector of a mismatch seed with the nominal detector's gain (its short run: one
    trim state, selects 0, 1 and 2), which also reads each phase's rise delay at its codes."""
    from benches.blocks import pd_bench

    return pd_bench.detector(Path(folder) / f"pd_seed{seed}", corner, seed, nominal=nominal_det)


def seed_short_run(folder: Path, corner: str, seed: int):
    """The runs of seed_detector that need nothing from the nominal detector: the seed's short run
    of its seeded clock path (pd_bench.run_detector, one trim state) and its comparator's offset at
    that run's common mode: (RunFigures, offset in V). seed_detector_from_short makes the Detector."""
    from benches.blocks import pd_bench

    where = Path(folder) / f"pd_seed{seed}"
    figs = pd_bench.run_detector(where / "detector", corner, int(seed), short=True)
    return figs, pd_bench.cmp_offset(where, corner, figs.vcm_v, int(seed))


def seed_detector_from_short(run, corner: str, seed: int, nominal_det):
    """seed_detector's Detector from seed_short_run's (RunFigures, offset) and the nominal detector's
    gain (pd_bench.detector_from_run): the same figures as seed_detector."""
    from benches.blocks import pd_bench

    figs, vos = run
    return pd_bench.detector_from_run(figs, corner, int(seed), vos, nominal=nominal_det)


def nominal_alone(folder: Path, corner: str):
    """pd_bench.alone_run with no mismatch: phase_det alone on the bench clocks of a seed's split run,
    whose levels a seed's are taken against (seed_detector_split)."""
    from benches.blocks import pd_bench

    return pd_bench.alone_run(Path(folder) / "pd_alone_nominal", corner, None)


def seed_rise(folder: Path, corner: str, seed: int) -> tuple[float, ...]:
    """A seed's rise delays (ps) at pd_bench.CODES_S from the cut run of its seeded clock path
    (pd_bench.rise_run), read as its short detector run reads them."""
    from benches.blocks import pd_bench

    return pd_bench.rise_run(Path(folder) / f"pd_rise_seed{seed}", corner, int(seed))


def seed_alone(folder: Path, corner: str, seed: int):
    """A seed's phase_det alone (pd_bench.alone_run), then its comparator's offset (pd_bench.cmp_offset)
    at that run's common mode: (RunFigures, offset in V). Needs no nominal figure."""
    from benches.blocks import pd_bench

    where = Path(folder) / f"pd_alone_seed{seed}"
    figs = pd_bench.alone_run(where, corner, int(seed))
    return figs, pd_bench.cmp_offset(where, corner, figs.vcm_v, int(seed))


def seed_detector_split(nominal_det, nominal_alone_figs, alone, rise_ps, seed: int):
    """A seed's pd_bench.Detector from its split runs (pd_bench.split_detector): the nominal
    detector's gain, its offsets moved by the seed's alone levels less the nominal alone's, the rise
    delays of its cut run (seed_rise) and its comparator's offset (seed_alone's)."""
    from benches.blocks import pd_bench

    figs, vos = alone
    return pd_bench.split_detector(nominal_det, nominal_alone_figs, figs, int(seed), rise_ps, vos)


def block_delays_and_detector(folder: Path, corner: str, seed: int | None = None, nominal=None,
                              workers: int = 1):
    """The corrector's block runs at the corner (transistors): with no seed, the nominal
    clock_path.phase_delays and pd_bench.detector (one after the other, or both at once with
    workers=2); with a seed, only the seed's short detector run (seed_detector) on `nominal`, the
    (delays, detector) of no mismatch at the same corner, and the seed's table made from the
    nominal one by seed_delays (no delay-table run a seed)."""
    folder = Path(folder)
    if seed is not None:
        if nominal is None:
            raise ValueError("a seed's corrector needs the nominal (delays, detector) of its corner")
        delays, det = nominal
        sdet = seed_detector(folder, corner, seed, det)
        return seed_delays(delays, sdet), sdet
    if workers <= 1:
        return nominal_phase_delays(folder, corner), nominal_detector(folder, corner)
    import concurrent.futures

    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        jd = pool.submit(nominal_phase_delays, folder, corner)
        jp = pool.submit(nominal_detector, folder, corner)
        return jd.result(), jp.result()


def block_corrector(folder: Path, corner: str, seed: int | None = None,
                    quadrature_ps: float = QUADRATURE_ERROR_PS, nominal=None, workers: int = 1) -> Corrector:
    """The corrector model of a corner and seed from its block simulations, with the bench's
    quadrature error (ps); a seed's needs the nominal (delays, detector) (block_delays_and_detector)."""
    delays, detector = block_delays_and_detector(folder, corner, seed, nominal, workers)
    what = "no mismatch" if seed is None else (f"mismatch seed {seed}: its detector run, and the nominal "
                                               f"rise table shifted by its offset at one code")
    return corrector_model(delays, detector, quadrature_ps,
                           source=f"dcc and phase_det from transistors at {corner}, {what}")


BLOCK_WORKERS = 2   # the bench's block runs, at most two at once (one ngspice each)


# ---------------------------------------------------------------- the logic's own short block runs

# The delay's short run: the lane's clock path (clock_path.ClockSetup and its deck: bench clocks
# through 100 ohm, dcc, the spines with mux4, ser16to4 and phase_det on them), the four trims
# stepped together through DELAY_CODES, the first held DELAY_FIRST_PERIODS clock periods from the
# start (its clocks begin one period in; the bias lines and the spines settle meanwhile), each
# other one DELAY_HOLD_PERIODS; each phase's rise delay read, as clock_path.phase_delays reads its
# table, from the first source rise of the period that ends clock_path.WINDOW_LEAD_S before the
# code's hold does, and the first spine rise after it. The model's table at every other code is
# the straight line between the two measured codes either side (the dcc_dly's steps are about equal,
# its header's figures); the trims the training reaches lie within a few codes of 16.
DELAY_CODES = (0, 16, 31)
DELAY_FIRST_PERIODS = 5
DELAY_HOLD_PERIODS = 2
DELAY_STOP_MARGIN_S = 20e-12     # past the last hold: its last spine edges land inside it
# The step: at most 2 ps. Against 1 ps on this run at tt (transistors), every phase's delay at
# codes 0, 16 and 31 moved by +0.19 to +0.30 ps, alike on the four phases within 0.06 ps, and the step
# from code 0 to 31 by -0.5 %; the model reads the phases against each other and the steps.
DELAY_TSTEP_MAX_S = 2e-12


@dataclass(frozen=True)
class ShortDelays:
    """Each phase's rise delay (ps) at DELAY_CODES from the short clock-path run (no mismatch), and
    the model's table rise_ps[phase][code] (32 codes), straight between the measured codes."""

    corner: str
    seed: None
    codes: tuple[int, ...]
    measured_ps: tuple[tuple[float, ...], ...]   # [phase][index into codes]
    rise_ps: tuple[tuple[float, ...], ...]


def delay_schedule(codes=DELAY_CODES) -> tuple[tuple[tuple[float, tuple[int, int, int, int]], ...], list[float]]:
    """The trims' schedule ((t_s, (c, c, c, c)), ...) of the short delay run and the end (s) of each
    code's hold."""
    period = 160e-12
    codes = tuple(int(c) for c in codes)
    if len(codes) < 2 or any(not 0 <= c <= 31 for c in codes) or list(codes) != sorted(set(codes)):
        raise ValueError(f"the delay run's codes must rise, two or more in 0..31: {codes}")
    ends = [DELAY_FIRST_PERIODS * period + i * DELAY_HOLD_PERIODS * period for i in range(len(codes))]
    starts = [0.0] + ends[:-1]
    return tuple((s, (c, c, c, c)) for s, c in zip(starts, codes)), ends


def delays_from_edges(t, sources, spines, vdd: float, codes=DELAY_CODES) -> tuple[tuple[float, ...], ...]:
    """rise[k][i] (ps): phase k's rise delay at codes[i], from its bench source's mid-level rise in
    the period ending clock_path.WINDOW_LEAD_S before the code's hold ends to the first spine rise
    after it, which must land inside the hold (clock_path.crossings and its reading of a code)."""
    from benches.blocks import clock_path

    _, ends = delay_schedule(codes)
    if len(sources) != 4 or len(spines) != 4:
        raise ValueError("four bench sources and four spines")
    out = []
    for k in range(4):
        src = clock_path.crossings(t, sources[k], vdd / 2, True)
        spn = clock_path.crossings(t, spines[k], vdd / 2, True)
        row = []
        for c, end in zip(codes, ends):
            hi = end - clock_path.WINDOW_LEAD_S
            row.append(1e12 * clock_path._delay(src, spn, hi - clock_path.CLOCK_PERIOD_S, hi, end,
                                                f"phase {90 * k}, code {c}, rise"))
        out.append(tuple(row))
    return tuple(out)


def interpolated_table(codes, measured_ps) -> tuple[tuple[float, ...], ...]:
    """rise_ps[k][c] for c = 0..31: straight between the measured codes either side, and on the
    line of the nearest two beyond the first or the last. A delay that does not rise from one
    measured code to the next raises ValueError."""
    codes = [int(c) for c in codes]
    table = []
    for k, row in enumerate(measured_ps):
        row = [float(x) for x in row]
        if len(row) != len(codes) or not all(math.isfinite(x) for x in row):
            raise ValueError(f"phase {90 * k}: {len(row)} finite delays for {len(codes)} codes")
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ValueError(f"phase {90 * k}: the rise delay does not rise over codes {codes}: {row}")
        out = []
        for c in range(32):
            j = min(max(next((i for i in range(len(codes) - 1) if c <= codes[i + 1]), len(codes) - 2), 0),
                    len(codes) - 2)
            c0, c1 = codes[j], codes[j + 1]
            out.append(row[j] + (row[j + 1] - row[j]) * (c - c0) / (c1 - c0))
        table.append(tuple(out))
    return tuple(table)


def short_delays(folder: Path, corner: str, codes=DELAY_CODES) -> ShortDelays:
    """The short clock-path run at the corner (transistors, no mismatch) and the model's table."""
    from benches.blocks import clock_path
    from bandboost import rawfile, spice

    schedule, ends = delay_schedule(codes)
    setup = clock_path.ClockSetup(tstop_s=ends[-1] + DELAY_STOP_MARGIN_S, trims=schedule, sel=0, strobe=None,
                                  tstep_max_s=DELAY_TSTEP_MAX_S,
                                  saved=tuple(f"v(ckg{p})" for p in clock_path.PHASES)
                                  + tuple(f"v(ck{p})" for p in clock_path.PHASES) + ("v(vdd_dcc)",))
    folder = Path(folder)
    path = clock_path.prepare(folder, corner, setup, name="delay_short.sp")
    path.write_text(path.read_text().replace("clock_path.raw", "delay_short.raw"))
    spice.run(folder, path.name, timeout_s=SIM_TIMEOUT_S, expect=["clock_path_done"])
    raw = rawfile.read(folder / "delay_short.raw")
    vdd = float(np.median(raw.vec("v(vdd_dcc)").real))
    measured = delays_from_edges(raw.time, [raw.vec(f"v(ckg{p})").real for p in clock_path.PHASES],
                                 [raw.vec(f"v(ck{p})").real for p in clock_path.PHASES], vdd, codes)
    return ShortDelays(corner=corner, seed=None, codes=tuple(int(c) for c in codes), measured_ps=measured,
                       rise_ps=interpolated_table(codes, measured))


# The detector alone (benches/logic/pd_alone.sp): pd_xor and cmp, each clock pin fed by a bench
# trapezoid through 100 ohm. Two timing states of the bench clocks: A, ck90, ck180 and ck270
# PD_SKEW_S late of ck0; B, as early. With e_k phase k's shift, the pairs are
#     d_0 = 2 e_2,  d_1 = 2 e_1 - e_0 - e_2,  d_2 = 2 e_3 - e_2 - e_0
# so A gives d = (+6, +3, +3) ps for selects 0, 1, 2 and B the negatives.
# The averages settle slowly (t_10 2.8 ns at tt, 3.45 at ss), and a select change re-routes pd_xor's
# branches and kicks them by 1 to 9 mV (this deck's first runs, tt), so a settled level of every
# select in both states takes some 15 ns. The levels come instead from pd_xor's own DC: every branch
# is a resistor (80 kohm, all equal) from a pulse node r<k> or rb<k> onto its capacitor, routed by a
# transmission gate to a side; the ladder from a side to avg carries no DC current (cmp's gates), so
# a side's settled level is the mean of its four branches' pulse nodes' means, and
#     vd_s = mean(pulse means routed to s_p at s) - mean(those routed to s_n at s)
# at every select from one window of each state (the pulses settle within a period; their means are
# read over the window's last PD_MEAN_PERIODS periods, when the branches have come near their levels,
# since a branch's load moves its pulse node's mean). The routing is read from pd_xor's netlist (the
# gate of each branch's n-channel gate to s_p and s_n). At the held select this is exact (a side's
# level is its sources' mean whatever their drivers' resistance): the output agreed with it within
# 0.13 mV in every state of the runs below. At the other two the branches sit on other nodes than
# they would (the idle node q, or the other side, vd/2 = 6 mV apart), which the drivers' resistance
# carries into the pulse means: against runs of this deck holding that select (tt, 4 ps step,
# transistors), the gains of the selects not held read 3 % (select 0) and 6 % (1 and 2) low, their
# offsets v0 within 0.32 mV (0.07 ps at their gains). Held 1: gains 2.029, 4.525, 4.036 mV/ps, v0
# -0.087, +0.206, -0.027 mV; held 2: 2.033, 4.260, 4.288 and +0.093, -0.030, +0.213; held 0:
# 2.095, 4.257, 4.038 and +0.014, -0.114, -0.107 (selects 0, 1, 2). A model for the logic's loops,
# which takes the pe flips, (v0 - offset) / gain, a few hundredths of a ps from the held runs'; the
# trims' accuracy is judged at the pad by the corrector bench. The output is measured too: the select held
# (PD_HELD_SEL) through both windows gives each state's fitted settled level at avg
# (pd_bench.settled_level), which must agree with vd of the same select within PD_DC_AGREE_V, and the
# step from A to B gives t_10 (pd_bench.settling_time), tau = t_10 / ln 10 as pd_bench defines it.
# gain and offset of a select from its two states (pd_bench.gain_and_offset):
#     gain_s = (vd_A,s - vd_B,s) / (d_A,s - d_B,s),   v0_s = mean over A, B of (vd_s - gain_s d_s)
# Select 3 is not the sequencer's and is not used (nan in the model).
PD_SKEW_S = 3e-12
PD_PERIOD_S = 160e-12
PD_EDGE_S = 15e-12
PD_START_S = 0.32e-9           # the pulses run from the first periods; the ladder starts preset
PD_HELD_SEL = 1
PD_SCHEDULE = (                # (timing state, select, window length in clock periods)
    ("A", PD_HELD_SEL, 16),    # from the preset near A's level
    ("B", PD_HELD_SEL, 24),    # the timing step: its t_10 (3.45 ns at ss) and B's level
)
PD_MEAN_PERIODS = 4
PD_DC_AGREE_V = 0.5e-3
PD_STOP_MARGIN_S = 0.1e-9
PD_TSTEP_MAX_S = 4e-12
PD_SELS = (0, 1, 2)
PD_PULSES = tuple(f"r{k}" for k in range(4)) + tuple(f"rb{k}" for k in range(4))
# the decoded select lines of pd_xor and the selects at which each is high
PD_GATE_SELS = {"s1b": (0, 1), "s1i": (2, 3), "s0b": (0, 2), "s0i": (1, 3),
                "d0": (0,), "d1": (1,), "d2": (2,), "d3": (3,), "vss": ()}


def pd_routing(cells_text: str) -> dict[int, tuple[list[str], list[str]]]:
    """sel -> (pulse nodes routed to s_p, those routed to s_n), from pd_xor's netlist text: each
    branch resistor from a pulse node to its branch node, and each branch's n-channel routing gate
    to s_p or s_n (its gate one of PD_GATE_SELS). Four branches a side at every select, of equal
    resistors, or ValueError."""
    m = re.search(r"^\.subckt\s+pd_xor\b.*?^\.ends", cells_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if m is None:
        raise ValueError("no pd_xor in the netlist")
    source, values, gates = {}, set(), []
    for line in m.group(0).splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Rr" and tok[1] in PD_PULSES and re.fullmatch(r"[yz][0-3][ab]", tok[2]):
            source[tok[2]] = tok[1]
            values.add(tok[3])
        elif len(tok) >= 6 and tok[0][0] in "NnMm" and "nmos" in line.lower() and re.fullmatch(r"[yz][0-3][ab]", tok[1]) \
                and tok[3] in ("s_p", "s_n"):
            gates.append((tok[1], tok[2], tok[3]))
    if len(source) != 16 or len(values) != 1:
        raise ValueError(f"pd_xor: {len(source)} branch resistors of {len(values)} values, not 16 equal ones")
    out = {}
    for sel in (0, 1, 2, 3):
        sides = {"s_p": [], "s_n": []}
        for branch, gate, side in gates:
            if gate not in PD_GATE_SELS:
                raise ValueError(f"pd_xor: the routing gate of {branch} is driven by {gate!r}, not a select line")
            if sel in PD_GATE_SELS[gate]:
                sides[side].append(source[branch])
        if len(sides["s_p"]) != 4 or len(sides["s_n"]) != 4:
            raise ValueError(f"pd_xor at select {sel}: {len(sides['s_p'])} branches on s_p, {len(sides['s_n'])} on s_n")
        out[sel] = (sides["s_p"], sides["s_n"])
    return out


def dc_level_v(pulse_means: dict[str, float], routing, sel: int) -> float:
    """vd (V) the ladder settles to at a select: the mean of the pulse means routed to s_p less that
    of those routed to s_n."""
    p, n = routing[sel]
    return float(np.mean([pulse_means[x] for x in p]) - np.mean([pulse_means[x] for x in n]))


def pd_windows(schedule=None) -> list[tuple[str, int, float, float]]:
    """(state, sel, start, end) of each window of the detector's run (s)."""
    out, t = [], PD_START_S
    for state, sel, periods in (schedule or PD_SCHEDULE):
        out.append((state, sel, t, t + periods * PD_PERIOD_S))
        t += periods * PD_PERIOD_S
    return out


def pd_step_s() -> float:
    """The time of the first timing step (s): the start of the first window of the other state."""
    w = pd_windows()
    return next(a for state, _, a, _ in w if state != w[0][0])


def pd_state_at(t_s: float) -> str:
    """The timing state of the bench clocks at a time (s): that of the window holding it."""
    w = pd_windows()
    for state, _, a, b in w:
        if t_s < b:
            return state
    return w[-1][0]


def pd_shift_s(state: str, k: int) -> float:
    if state not in ("A", "B"):
        raise ValueError(f"no timing state {state!r}")
    return 0.0 if k == 0 else (PD_SKEW_S if state == "A" else -PD_SKEW_S)


def _pwl(name: str, points: list[tuple[float, str]]) -> list[str]:
    lines = [f"{name} PWL("]
    for j in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{t:.6g} {v}" for t, v in points[j:j + 6]))
    lines.append("+ )")
    return lines


def pd_clock_lines(tstop_s: float) -> list[str]:
    """The four bench clocks as PWL sources ckg0..ckg270: phase k rises in PD_EDGE_S from 0 to vdd
    at n T + 40 (k + 1) ps + its shift in the timing state of period n (the state at the period's
    start; every window starts on a period), and falls half a period later, every period to tstop."""
    lines = ["* bench clocks: trapezoids, 15 ps edges, 6.25 GHz, 50 % duty, in the schedule's timing states"]
    n_periods = int(math.ceil(tstop_s / PD_PERIOD_S)) + 1
    for k, p in enumerate((0, 90, 180, 270)):
        pts = [(0.0, "0")]
        for n in range(n_periods):
            state = pd_state_at(n * PD_PERIOD_S + 1e-15)
            r = n * PD_PERIOD_S + k * PD_PERIOD_S / 4 + pd_shift_s(state, k) + PD_PERIOD_S / 4
            f = r + PD_PERIOD_S / 2
            pts += [(r, "0"), (r + PD_EDGE_S, "{vdd}"), (f, "{vdd}"), (f + PD_EDGE_S, "0")]
        lines += _pwl(f"Vck{p} ckg{p} 0", pts)
    return lines


def pd_select_lines() -> list[str]:
    """s0 and s1 as bench levels (0 or vdd) changing at each window's start, 30 ps edges."""
    w = pd_windows()
    lines = ["* the select, as the logic's outputs: bench levels, 30 ps edges"]
    for b in range(2):
        level = lambda s: "{vdd}" if (s >> b) & 1 else "0"  # noqa: E731
        pts = [(0.0, level(w[0][1]))]
        for (_, s_prev, _, _), (_, s, a, _) in zip(w, w[1:]):
            if (s >> b) & 1 != (s_prev >> b) & 1:
                pts += [(a, level(s_prev)), (a + 30e-12, level(s))]
        lines += _pwl(f"Vs{b} sg{b} 0", pts)
    return lines


def pd_deck(vdd_v: float) -> str:
    """pd_alone.sp with its clocks, select, preset and stop time filled in."""
    from benches.blocks import pd_bench

    text = (HERE / "pd_alone.sp").read_text()
    tstop = pd_windows()[-1][3] + PD_STOP_MARGIN_S
    # pd_xor's averaging nodes near their levels (pd_bench.PRESET), its sides and outputs apart by
    # the first window's level at the design gain (vdd / 160 ps a ps at selects 1 and 2, half at 0)
    state, sel = pd_windows()[0][:2]
    shifts = [pd_shift_s(state, k) for k in range(4)]
    d_ps = 1e12 * {0: 2 * shifts[2], 1: 2 * shifts[1] - shifts[0] - shifts[2],
                   2: 2 * shifts[3] - shifts[2] - shifts[0]}[sel]
    half_v = 0.5 * d_ps * vdd_v / 160.0 * (0.5 if sel == 0 else 1.0)
    side = {"s_p": half_v, "m_p": half_v, "avg_p": half_v, "s_n": -half_v, "m_n": -half_v, "avg_n": -half_v}
    preset = [f".ic v(xpd.{n})={f * vdd_v + side.get(n, 0.0):.5g}" for n, f in pd_bench.PRESET.items()]
    preset += [f".ic v({n})={f * vdd_v + side.get(n, 0.0):.5g}" for n, f in pd_bench.PRESET_PORTS.items()]
    for old, new in (("* @CLOCKS@", "\n".join(pd_clock_lines(tstop))),
                     ("* @SELECT@", "\n".join(pd_select_lines())),
                     ("* @PRESET@", "\n".join(preset)),
                     ("tran 0.5p 14.2n 0 2p uic", f"tran 0.5p {tstop:.6g} 0 {PD_TSTEP_MAX_S:.6g} uic")):
        if text.count(old) != 1:
            raise ValueError(f"pd_alone.sp: no single line {old!r}")
        text = text.replace(old, new)
    return text


@dataclass(frozen=True)
class AloneFigures:
    """What the detector's run gives (SI units)."""

    d_s: dict          # (state, sel) -> first - second (s), from the rises at the pins
    vd_v: dict         # (state, sel) -> vd from the pulse means (dc_level_v), selects 0..2
    out_v: dict        # state -> the fitted settled output at the held select (V)
    settle_s: float    # t_10 after the timing step
    vcm_v: float
    power_w: float


def pd_analyse(t, ck, vp, vn, vdd: float, pulses: dict, routing, idd=None) -> AloneFigures:
    """The figures of the detector's run: the pairs of each window from the rises at the four pins
    over its second half (pd_bench.ui_widths, rises only), vd of every select from the pulse means
    over its last PD_MEAN_PERIODS periods (dc_level_v), the held select's fitted settled output
    (pd_bench.settled_level, from half-way in), which must agree with vd within PD_DC_AGREE_V, and
    t_10 after the timing step (pd_bench.settling_time)."""
    from benches.blocks import pd_bench

    t = np.asarray(t, dtype=float)
    w = pd_windows()
    if [x[0] for x in w] != ["A", "B"] or w[0][1] != w[1][1]:
        raise ValueError("the detector's run is one window of A and one of B on a held select")
    if t[-1] < w[-1][3] - pd_bench.END_TOL_S:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.3f} ns, before its last window")
    rises = [pd_bench.crossings(t, v, vdd / 2, True) for v in ck]
    vd = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    d, lev, out, cms = {}, {}, {}, []
    for state, held, a, b in w:
        ui = pd_bench.ui_widths(rises, None, a + 0.5 * (b - a), b)
        tail = b - PD_MEAN_PERIODS * PD_PERIOD_S
        means = {}
        for name in PD_PULSES:
            _, mm = pd_bench.period_means(t, pulses[name], tail, b)
            means[name] = float(np.mean(mm))
        for sel in PD_SELS:
            d[(state, sel)] = pd_bench.pair_difference(ui, sel)
            lev[(state, sel)] = dc_level_v(means, routing, sel)
        tc, m = pd_bench.period_means(t, vd, a, b)
        out[state] = pd_bench.settled_level(tc, m, a, 0.5 * (b - a))
        if not abs(out[state] - lev[(state, held)]) <= PD_DC_AGREE_V:
            raise ValueError(f"state {state}, select {held}: the output settles at {out[state] * 1e3:.3f} mV, the "
                             f"pulse means give {lev[(state, held)] * 1e3:.3f} mV")
        _, mc = pd_bench.period_means(t, (np.asarray(vp) + np.asarray(vn)) / 2, tail, b)
        cms.append(float(np.mean(mc)))
    tc, m = pd_bench.period_means(t, vd, w[1][2], w[1][3])
    settle = pd_bench.settling_time(tc, m, w[1][2], out["A"], out["B"])
    power = math.nan
    if idd is not None:
        i = np.asarray(idd, dtype=float)
        keep = (t >= w[0][2]) & (t <= w[-1][3])
        power = float(-np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * vdd)
    return AloneFigures(d, lev, out, settle, float(np.mean(cms)), power)


def detector_from_alone(figs: AloneFigures, corner: str, cmp_offset_v: float):
    """pd_bench.Detector of selects 0, 1, 2 (no mismatch) from the run's figures and the comparator's
    offset: gain and v0 from the two states (pd_bench.gain_and_offset), tau = t_10 / ln 10."""
    from benches.blocks import pd_bench

    gains, v0 = {}, {}
    for sel in PD_SELS:
        g, off = pd_bench.gain_and_offset(figs.d_s[("A", sel)] * 1e12, figs.vd_v[("A", sel)],
                                          figs.d_s[("B", sel)] * 1e12, figs.vd_v[("B", sel)])
        if not g > 0:
            raise ValueError(f"select {sel}: the detector's gain {g * 1e3:.3g} mV/ps is not positive")
        gains[sel], v0[sel] = g, off
    return pd_bench.Detector(corner=corner, seed=None, gain_v_per_ps=gains, v0_v=v0, cmp_offset_v=cmp_offset_v,
                             tau_ns=figs.settle_s / math.log(10) * 1e9, vcm_v=figs.vcm_v,
                             settle_ns=figs.settle_s * 1e9, power_uw=figs.power_w * 1e6)


def detector_run(folder: Path, corner: str) -> AloneFigures:
    """The run of pd_alone.sp at the corner (transistors, no mismatch) and its figures."""
    from bandboost import corners, rawfile, spice

    run_folder = spice.prepare(Path(folder) / "pd_alone", corner, ["pd_xor", "cmp"])
    routing = pd_routing((run_folder / "cells.spice").read_text())
    vdd_nominal = corners.corners()[corner].vdd if corner in corners.corners() else 0.7
    spice.place_deck(run_folder, "pd_alone.sp", pd_deck(vdd_nominal))
    spice.run(run_folder, "pd_alone.sp", timeout_s=SIM_TIMEOUT_S, expect=["pd_alone_done"])
    raw = rawfile.read(run_folder / "pd_alone.raw")
    vdd = float(np.median(raw.vec("v(vdd_pd)").real))
    pulses = {name: raw.vec(f"v(xpd.{name})").real for name in PD_PULSES}
    return pd_analyse(raw.time, [raw.vec(f"v(ck{p})").real for p in (0, 90, 180, 270)],
                      raw.vec("v(avg_p)").real, raw.vec("v(avg_n)").real, vdd, pulses, routing,
                      raw.vec("i(vdd_pd)").real)


def detector_alone(folder: Path, corner: str, cmp_offset_v: float | None = None):
    """The detector at the corner from pd_xor and cmp alone (transistors, no mismatch): the run of
    pd_alone.sp, then (unless given) the comparator's offset at the measured common mode behind a
    copy of pd_xor's output network (pd_bench.cmp_offset, pd_cmp_offset.sp)."""
    from benches.blocks import pd_bench

    figs = detector_run(folder, corner)
    vos = pd_bench.cmp_offset(Path(folder), corner, figs.vcm_v) if cmp_offset_v is None else float(cmp_offset_v)
    return detector_from_alone(figs, corner, vos)


def _first_models(folder: Path, corner: str):
    """Term's Zout by code, the replica's table, the calibration comparator's offset, and the
    replica's tables against the references outside the trim range (out_of_range_tables) at a corner."""
    from benches.blocks import rcal_bench
    from benches.blocks import term_bench

    with own_corner_headers():
        z = term_bench.zout(folder / corner / "term", corner)
        rep = rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_OHM)
        vos = rcal_bench.cmp_offset_nominal(folder / corner / "rcal", corner, rep)
    return z, rep, vos, out_of_range_tables(folder, corner)


def corner_models(folder: Path) -> dict[str, CornerModel]:
    """Term's Zout, the replica's table (and its tables against the references outside the trim
    range), the calibration comparator's offset, and the corrector's model at tt, ss and ff
    (transistors, ngspice, no mismatch): the logic's own short block runs, three jobs a corner (term
    and rcal; the short clock-path delay run, short_delays; the detector alone, detector_alone) in
    BLOCK_WORKERS processes, one ngspice each at a time."""
    import concurrent.futures

    from benches.blocks import term_bench

    folder = Path(folder)
    with own_corner_headers():
        with concurrent.futures.ProcessPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            jp = {c: pool.submit(detector_alone, folder / c / "detector", c) for c in CORNERS}
            jd = {c: pool.submit(short_delays, folder / c / "delays", c) for c in CORNERS}
            jf = {c: pool.submit(_first_models, folder, c) for c in CORNERS}
            first = {c: jf[c].result() for c in CORNERS}
            blocks = {c: (jd[c].result(), jp[c].result()) for c in CORNERS}
    out = {}
    for corner in CORNERS:
        z, rep, vos, outside = first[corner]
        delays, detector = blocks[corner]
        out[corner] = CornerModel(corner, z, term_bench.code_nearest(z), rep, vos, delays, detector, outside)
    return out


def out_of_range_tables(folder: Path, corner: str = "tt") -> dict[str, object]:
    """The replica against a reference below and above the trim range at the corner (two DC runs of
    rcal_rep, about a CPU-s together). RREF_BELOW_OHM and RREF_ABOVE_OHM lie outside the range at
    tt, ss and ff (build_cases refuses a table that is not)."""
    from benches.blocks import rcal_bench

    with own_corner_headers():
        return {"below": rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_BELOW_OHM),
                "above": rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_ABOVE_OHM)}


def predicted_term_code(replica, cal_offset_v: float) -> int:
    """The termination code the search must end on: the lowest code N with vrep[N] - vhalf[N] above
    the calibration comparator's offset (cal = 1 there: the code too high, or the first too high),
    which the search, stepping one code at a time from 16 to the change of decision, keeps. A table
    whose difference does not rise with the code, or with no such code but 31 or 0 at an end, raises
    ValueError (a reference outside the trim range has no predicted code: its case ends in the
    time-out)."""
    d = [v - h - float(cal_offset_v) for v, h in zip(replica.vrep_v, _halves(replica))]
    if len(d) != 32 or not all(math.isfinite(x) for x in d):
        raise ValueError("the replica table is not 32 finite values")
    if any(b <= a for a, b in zip(d, d[1:])):
        raise ValueError("vrep - vhalf does not rise with the code")
    if not d[0] <= 0 < d[31]:
        raise ValueError(f"no code balances the replica (from {d[0] * 1e3:.3g} to {d[31] * 1e3:.3g} mV "
                         f"past the offset): the reference lies outside the trim range")
    return next(c for c in range(32) if d[c] > 0)


def _no_crossing(replica) -> bool:
    """True when vrep - vhalf keeps one sign over all 32 codes (no code can balance)."""
    return _outside_side(replica) is not None


def _outside_side(replica) -> str | None:
    """Which side of the trim range the replica's reference lies: "below" when vrep - vhalf < 0 at
    every code (the replica's lowest resistance, code 31, still above the reference: cal reads 0
    throughout), "above" when it is > 0 at every code (code 0's resistance below it), None when some
    code balances."""
    d = [v - h for v, h in zip(replica.vrep_v, _halves(replica))]
    if all(x < 0 for x in d):
        return "below"
    if all(x > 0 for x in d):
        return "above"
    return None


# The cases whose reference resistor lies outside the trim range, at every corner's model:
# timeout_flagged counts these alone (the other time-outs, of a stuck comparator and of the boost
# code, print under their own names).
OUT_OF_RANGE_CASES = tuple(f"rref_{side}_{corner}" for corner in CORNERS for side in ("below", "above"))


def build_cases(models: dict[str, CornerModel]) -> list[Case]:
    """The bench's cases: training on each corner's model (and at tt with -4 ps of quadrature error);
    at every corner's model the reference below and above the trim range, the two comparators
    stuck, electrical idle and a reset mid-training; at tt alone the boost code never written, the
    comparators' timing near the sampling edges and the retrainings of BOOST.valid (register logic
    whose outcome no corner's model moves); then the word streams and the registers (no model)."""
    cases = []

    def training(name, corner, replica, about, quadrature_ps=QUADRATURE_ERROR_PS, **kw):
        m = models[corner]
        model = m.corrector(quadrature_ps)
        in_range = not _no_crossing(replica)
        c = Case(name=name, kind=kw.pop("kind", "train"), corner=corner, vrep_v=list(replica.vrep_v),
                 vhalf_v=_halves(replica), cal_offset_v=m.cal_offset_v, corrector=model,
                 boost_code=BOOST_CODE[corner],
                 exp_term=predicted_term_code(replica, m.cal_offset_v) if in_range else MID_CODE,
                 zout_best=m.term_best, exp_trims=best_trims(model), about=about)
        for key, value in kw.items():
            if not hasattr(c, key):
                raise TypeError(f"a case has no field {key!r}")
            setattr(c, key, value)
        cases.append(c)

    for corner in CORNERS:
        write = BOOST_WHEN_ASKED if corner == "ss" else BOOST_BEFORE
        training(f"train_{corner}", corner, models[corner].replica,
                 f"training on the {corner} model: term, replica, phase delays and detector from "
                 f"transistors at {corner}, +4 ps of quadrature error", boost_write=write)
    training("train_tt_minus4", "tt", models["tt"].replica,
             "training on the tt model with -4 ps of quadrature error", quadrature_ps=-QUADRATURE_ERROR_PS)
    for corner in CORNERS:
        rep = models[corner].replica
        for side in ("below", "above"):
            table = models[corner].outside.get(side)
            if table is None or _outside_side(table) != side:
                raise BenchError(f"the reference {side} the trim range at {corner}: "
                                 + ("no table" if table is None else f"{table.rref_ohm:g} ohm is not {side} it"))
            training(f"rref_{side}_{corner}", corner, table,
                     f"reference {table.rref_ohm:g} ohm, {side} the trim range: replica from transistors at {corner}",
                     exp_flags=1 << FLAG_BITS["term_timeout"])
        training(f"cal_stuck_{corner}", corner, rep, f"calibration comparator that never toggles ({corner} model)",
                 cal_stuck=0, exp_flags=1 << FLAG_BITS["term_timeout"])
        training(f"pe_stuck_{corner}", corner, rep, f"phase-error comparator that never toggles ({corner} model)",
                 pd_stuck=1, exp_flags=sum(1 << FLAG_BITS[f"trim{p}_timeout"] for p in (90, 180, 270)))
        training(f"idle_{corner}", corner, rep, f"electrical idle after training ({corner} model)", kind="idle")
        training(f"reset_mid_{corner}", corner, rep,
                 f"reset in the middle of the termination search, then training again ({corner} model)",
                 kind="reset_mid", reset_at_cycles=200)
    training("boost_timeout_tt", "tt", models["tt"].replica, "software never writes the boost code (tt model)",
             boost_write=BOOST_NEVER, exp_flags=1 << FLAG_BITS["boost_timeout"])
    training("cmp_timing_tt", "tt", models["tt"].replica,
             "comparators resolving within a ckw period of the edges that sample them (tt model)", cmp_timing=1)
    training("retrain_tt", "tt", models["tt"].replica,
             "BOOST.valid over retrainings: cleared at a start unless written since the last training, "
             "the boost step waiting or timing out (tt model)", kind="retrain")
    cases.append(Case(name="pattern", kind="pattern", n_words=PATTERN_WORDS, about="loopback pattern"))
    cases.append(Case(name="prbs7", kind="prbs7", n_words=PRBS_WORDS,
                      expected_words=prbs.words(prbs.prbs7(32 * PRBS_WORDS), 32),
                      about="PRBS7 against bandboost.prbs, bit for bit"))
    cases.append(Case(name="prbs31", kind="prbs31", n_words=PRBS_WORDS,
                      expected_words=prbs.words(prbs.prbs31(32 * PRBS_WORDS), 32),
                      about="PRBS31 against bandboost.prbs, bit for bit"))
    cases.append(Case(name="order", kind="order", n_words=ORDER_WORDS, about="32:16 order, data mode"))
    cases.append(Case(name="regs", kind="regs", about="register read-back, reset values and overrides"))
    return cases


def say(name: str, value: float) -> None:
    if isinstance(value, float) and not value.is_integer():
        print(f"{name} = {value:.6g}", flush=True)
    else:
        print(f"{name} = {int(value)}", flush=True)


# The cases' Icarus runs, at most this many at once (one vvp each, single-threaded): the bench's
# grant of three cores. The block runs before them keep to BLOCK_WORKERS.
CASE_WORKERS = 3


def simulate_all(cases: list[Case], folder: Path, workers: int = CASE_WORKERS):
    """Each case's SimResult, in the cases' order, from simulate in up to `workers` threads (each
    waits on its own iverilog and vvp); the first case that raises stops the rest (not yet begun)
    and raises its error."""
    import concurrent.futures

    names = [c.name for c in cases]
    if len(set(names)) != len(names):
        raise ValueError(f"two cases of one name: {sorted(n for n in set(names) if names.count(n) > 1)}")
    if workers <= 1:
        for case in cases:
            yield simulate(case, Path(folder) / case.name)
        return
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=int(workers))
    try:
        jobs = [pool.submit(simulate, case, Path(folder) / case.name) for case in cases]
        for job in jobs:
            yield job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def run_cases(cases: list[Case], folder: Path, workers: int = CASE_WORKERS) -> dict[str, int]:
    """Simulate every case (simulate_all, up to `workers` at once; printing, in the cases' order, its
    figures and failed checks) and return the bench's summary: failures, cases, timeout_flagged (the
    cases of a reference outside the trim range, OUT_OF_RANGE_CASES, that ended in their flag with no
    failed check), unknown_after_reset, each other time-out case as timeout_<case> (1 when it ended
    in its flag), and term_off_zout_best_max (the largest |trained termination code - the
    termination's own best code| over the cases that calibrate it)."""
    failures = cases_run = timeout_flagged = unknown = term_off_zout = 0
    other_timeouts: dict[str, int] = {}
    for case, result in zip(cases, simulate_all(cases, folder, workers)):
        print(f"logic: case {case.name}: {case.about}", flush=True)
        cases_run += 1
        failures += result.failures
        unknown += result.unknown
        for name in result.failed():
            print(f"logic: case {case.name}: check {name} FAILED", flush=True)
        for name, value in result.figures.items():
            say(f"case_{case.name}_{name}", value)
        say(f"case_{case.name}_failures", result.failures)
        if case.exp_flags and case.kind == "train":
            flagged = int(int(result.figures.get("flags", -1)) == case.exp_flags and not result.failures)
            if case.name in OUT_OF_RANGE_CASES:
                timeout_flagged += flagged
            else:
                other_timeouts[case.name] = flagged
        if case.kind in ("train", "idle", "reset_mid", "retrain") and case.zout_best >= 0 and "term_code" in result.figures \
                and not case.exp_flags & (1 << FLAG_BITS["term_timeout"]):
            off = int(result.figures["term_code"]) - case.zout_best
            say(f"case_{case.name}_term_less_zout_best", off)
            term_off_zout = max(term_off_zout, abs(off))
    out = {"failures": failures, "cases": cases_run, "timeout_flagged": timeout_flagged,
           "unknown_after_reset": unknown}
    out.update({f"timeout_{name}": flagged for name, flagged in other_timeouts.items()})
    out["term_off_zout_best_max"] = term_off_zout
    out["term_within_one_of_zout_best"] = int(term_off_zout <= CODE_TOL)
    return out


def run_bench(out: Path) -> int:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    models = corner_models(out / "blocks")
    print(f"logic: the block runs of tt, ss and ff (term, rcal, the short delay run, the detector alone; "
          f"{BLOCK_WORKERS} at a time): {time.monotonic() - START_S:.0f} s of wall time", flush=True)
    for corner, m in models.items():
        print(f"logic: model {corner}: term Zout by code and the replica table are from transistors "
              f"(schematic), ngspice at {corner}", flush=True)
        say(f"model_{corner}_term_best_code", m.term_best)
        say(f"model_{corner}_term_best_zout_ohm", m.zout_ohm[m.term_best])
        say(f"model_{corner}_replica_code_nearest", m.replica.code_nearest)
        say(f"model_{corner}_vhalf_v", m.replica.vhalf_v)
        say(f"model_{corner}_cal_offset_mv", m.cal_offset_v * 1e3)
        c = m.corrector()
        t = best_trims(c)
        print(f"logic: model {corner}: corrector from transistors (the short clock-path run at codes "
              f"{', '.join(map(str, DELAY_CODES))}, pd_xor and cmp alone, no mismatch) with +4 ps of "
              f"quadrature error", flush=True)
        for k in range(4):
            for code, value in zip(DELAY_CODES, m.delays.measured_ps[k]):
                say(f"model_{corner}_rise_ps_ck{90 * k}_code{code}", value)
        say(f"model_{corner}_dly_step_ps", (c.delay_ps(1)[31] - c.delay_ps(1)[0]) / 31)
        for s in PD_SELS:
            say(f"model_{corner}_pd_gain{s}_mv_per_ps", c.gain_v_per_ps[s] * 1e3)
            say(f"model_{corner}_pd_v0{s}_mv", c.v0_v[s] * 1e3)
        say(f"model_{corner}_pd_cmp_offset_mv", c.cmp_offset_v * 1e3)
        say(f"model_{corner}_pd_tau_ns", c.tau_ns)
        say(f"model_{corner}_pd_settle_cycles", pd_settle_cycles(c))
        for p, code in zip((90, 180, 270), t):
            say(f"model_{corner}_trim{p}_best_code", code)
        say(f"model_{corner}_ui_spread_best_ps", ui_spread_ps(c, (MID_CODE, *t)))
    cases = build_cases(models)

    summary = run_cases(cases, out / "sim")
    trace = out / "sim" / "train_ss" / "trace.csv"
    if trace.is_file():
        print(f"logic: training trace at ss: {trace}", flush=True)
    for name, value in summary.items():
        say(name, value)
    print(f"logic: the whole bench: {time.monotonic() - START_S:.0f} s of wall time", flush=True)
    return 0


def cost_line() -> str:
    """The cost convention's last line: the process's wall time from its start and the user and system
    CPU of the process and of every child it has waited for (RUSAGE_SELF + RUSAGE_CHILDREN)."""
    import resource

    cpu = sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                               resource.getrusage(resource.RUSAGE_CHILDREN)))
    return f"# cost: wall_s={time.monotonic() - START_S:.1f} cpu_s={cpu:.1f}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("what", choices=["bench"])
    default_out = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "run" / "logic")
    parser.add_argument("--out", type=Path, default=Path(default_out), help="run folder (default $SIGNOFF_DIR or build/run/logic)")
    args = parser.parse_args(argv)
    try:
        return run_bench(args.out)
    finally:
        print(cost_line(), flush=True)


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.logic import logic_bench as _package_module

    sys.exit(_package_module.main())
