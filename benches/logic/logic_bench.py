"""The logic bench of bandboost-tx: the training RTL (rtl/) in Icarus, its loops closed around models.

    python3 benches/logic/logic_bench.py bench [--out DIR]

Each case is one Icarus simulation of benches/logic/tb.sv and the RTL, with a parameter file
(case_params.svh) and, for the PRBS cases, the reference words (expected.hex) written into the
case's run folder. The bench prints, as `name = number`:
  failures             failed checks over every case (the tb's CHECK lines that read FAIL)
  cases                cases run to their end
  timeout_flagged      cases that had to end in a time-out flag and did, with the safe code
  unknown_after_reset  output bits X or Z while rst_ni is held low and after its release, every case
and per-case figures as case_<case>_<figure>.

The models and where their numbers come from (each run recomputes them; nothing is carried over):
  term        Zout of one side (term and pad_esd) by code, term_bench.zout at tt, ss and ff
              (transistors, schematic); the model's best termination code is the code nearest
              50 ohm of it (term_bench.code_nearest). A training case passes when the code the
              sequencer finds is within one code of it.
  replica     vrep and vhalf by code, rcal_bench.replica_table at the corner with the bench
              reference resistor (transistors, schematic), 50 ohm, and 25 and 100 ohm for the cases
              whose reference lies outside the trim range; the comparator is the tb's model with
              the input-referred offset of the cmp block with no mismatch, measured at the corner
              (rcal_bench.cmp_offset_nominal, transistors); the mismatch seeds' spread is the
              blocks stage's figure (rcal_err_ohm), not this bench's.
  corrector   the duty-cycle corrector (dcc) and phase detector (phase_det) at tt, ss and ff with
              no mismatch: each phase's RISE delay from its bench source to its spine at every
              trim code, in the lane's loads (clock_path.phase_delays' rise table; the UIs that
              mux4 selects and pd_xor averages run from rise to rise, so the falls play no part),
              and the detector's gain and own offset per select, its comparator's offset and its
              settling time constant (pd_bench.detector), all transistors (schematic); the bench's
              clocks carry +4 ps of quadrature error (ck90 and ck270 late; -4 ps in one case), as
              in the specification's UI-spread row. The model's best trims balance the detector on
              the delay tables in the sequencer's order (best_trims); a trained trim passes within
              one code of it. The training writes the SETTLE register's detector field from the
              measured time constant (pd_settle_cycles).
Its cost is the block runs: term, rcal and the corrector's delay table and detector at each of the
three corners, nine jobs in at most two processes (one ngspice each); the bench prints their wall
time and its own as `logic:` lines.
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

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BLOCKS = ROOT / "benches" / "blocks"
for path in (ROOT, BLOCKS):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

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

KIND = {"train": 1, "idle": 2, "pattern": 3, "prbs7": 4, "prbs31": 5, "order": 6, "reset_mid": 7, "regs": 8}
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
    exp_trims: tuple[int, int, int] = (MID_CODE, MID_CODE, MID_CODE)
    exp_flags: int = 0
    n_words: int = 0
    reset_at_cycles: int = 200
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
    delays: object = None     # clock_path.PhaseDelays, no mismatch
    detector: object = None   # pd_bench.Detector, no mismatch

    def corrector(self, quadrature_ps: float = QUADRATURE_ERROR_PS) -> Corrector:
        return corrector_model(self.delays, self.detector, quadrature_ps,
                               source=f"dcc and phase_det from transistors at {self.corner}, no mismatch")


def nominal_phase_delays(folder: Path, corner: str):
    """clock_path.phase_delays at the corner, no mismatch (transistors): the nominal rise table."""
    import clock_path  # benches/blocks/clock_path.py

    return clock_path.phase_delays(Path(folder) / "clock_path_nominal", corner, None)


def nominal_detector(folder: Path, corner: str):
    """pd_bench.detector at the corner, no mismatch (transistors)."""
    import pd_bench  # benches/blocks/pd_bench.py

    return pd_bench.detector(Path(folder) / "pd_nominal", corner, None)


def seed_detector(folder: Path, corner: str, seed: int, nominal_det):
    """pd_bench.detector of a mismatch seed with the nominal detector's gain (its short run: one
    trim state, selects 0, 1 and 2), which also reads each phase's rise delay at its codes."""
    import pd_bench  # benches/blocks/pd_bench.py

    return pd_bench.detector(Path(folder) / f"pd_seed{seed}", corner, seed, nominal=nominal_det)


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


def _first_models(folder: Path, corner: str):
    """Term's Zout by code, the replica's table and the calibration comparator's offset at a corner."""
    import rcal_bench
    import term_bench

    with own_corner_headers():
        z = term_bench.zout(folder / corner / "term", corner)
        rep = rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_OHM)
        vos = rcal_bench.cmp_offset_nominal(folder / corner / "rcal", corner, rep)
    return z, rep, vos


def corner_models(folder: Path) -> dict[str, CornerModel]:
    """Term's Zout, the replica's table, the comparator's offset, and the corrector's phase delays
    and detector (no mismatch) at tt, ss and ff (transistors, ngspice): nine jobs (those three
    corner by corner, and the delay table and the detector of each corner) in BLOCK_WORKERS
    processes, the longest first (one ngspice each at a time)."""
    import concurrent.futures

    import term_bench

    folder = Path(folder)
    with own_corner_headers():
        with concurrent.futures.ProcessPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            jd = {c: pool.submit(nominal_phase_delays, folder / c / "corrector", c) for c in CORNERS}
            jp = {c: pool.submit(nominal_detector, folder / c / "corrector", c) for c in CORNERS}
            jf = {c: pool.submit(_first_models, folder, c) for c in CORNERS}
            first = {c: jf[c].result() for c in CORNERS}
            blocks = {c: (jd[c].result(), jp[c].result()) for c in CORNERS}
    out = {}
    for corner in CORNERS:
        z, rep, vos = first[corner]
        delays, detector = blocks[corner]
        out[corner] = CornerModel(corner, z, term_bench.code_nearest(z), rep, vos, delays, detector)
    return out


def out_of_range_tables(folder: Path, corner: str = "tt") -> dict[str, object]:
    """The replica against a reference below and above the trim range."""
    import rcal_bench

    with own_corner_headers():
        return {"below": rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_BELOW_OHM),
                "above": rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_ABOVE_OHM)}


def _no_crossing(replica) -> bool:
    """True when vrep - vhalf keeps one sign over all 32 codes (no code can balance)."""
    d = [v - h for v, h in zip(replica.vrep_v, _halves(replica))]
    return all(x > 0 for x in d) or all(x < 0 for x in d)


def build_cases(models: dict[str, CornerModel], outside: dict[str, object]) -> list[Case]:
    cases = []

    def training(name, corner, replica, about, quadrature_ps=QUADRATURE_ERROR_PS, **kw):
        m = models[corner]
        model = m.corrector(quadrature_ps)
        c = Case(name=name, kind=kw.pop("kind", "train"), corner=corner, vrep_v=list(replica.vrep_v),
                 vhalf_v=_halves(replica), cal_offset_v=m.cal_offset_v, corrector=model,
                 boost_code=BOOST_CODE[corner], exp_term=m.term_best,
                 exp_trims=best_trims(model), about=about)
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
    for side, table in outside.items():
        if not _no_crossing(table):
            raise BenchError(f"the reference of {table.rref_ohm:g} ohm is not {side} the trim range at tt")
        training(f"rref_{side}_tt", "tt", table,
                 f"reference {table.rref_ohm:g} ohm, {side} the trim range: replica from transistors at tt",
                 exp_flags=1 << FLAG_BITS["term_timeout"])
    training("cal_stuck_tt", "tt", models["tt"].replica, "calibration comparator that never toggles (tt model)",
             cal_stuck=0, exp_flags=1 << FLAG_BITS["term_timeout"])
    training("pe_stuck_tt", "tt", models["tt"].replica, "phase-error comparator that never toggles (tt model)",
             pd_stuck=1, exp_flags=sum(1 << FLAG_BITS[f"trim{p}_timeout"] for p in (90, 180, 270)))
    training("boost_timeout_tt", "tt", models["tt"].replica, "software never writes the boost code (tt model)",
             boost_write=BOOST_NEVER, exp_flags=1 << FLAG_BITS["boost_timeout"])
    training("idle_tt", "tt", models["tt"].replica, "electrical idle after training (tt model)", kind="idle")
    training("reset_mid_tt", "tt", models["tt"].replica,
             "reset in the middle of the termination search, then training again (tt model)", kind="reset_mid",
             reset_at_cycles=200)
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


def run_bench(out: Path) -> int:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    models = corner_models(out / "blocks")
    print(f"logic: the block runs of tt, ss and ff (term, rcal, clock_path.phase_delays, pd_bench.detector; "
          f"{BLOCK_WORKERS} at a time): {time.monotonic() - start:.0f} s of wall time", flush=True)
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
        print(f"logic: model {corner}: corrector from transistors (clock_path.phase_delays' rise table, "
              f"pd_bench.detector, no mismatch) with +4 ps of quadrature error", flush=True)
        say(f"model_{corner}_dly_step_ps", (c.delay_ps(1)[31] - c.delay_ps(1)[0]) / 31)
        say(f"model_{corner}_pd_gain1_mv_per_ps", c.gain_v_per_ps[1] * 1e3)
        say(f"model_{corner}_pd_cmp_offset_mv", c.cmp_offset_v * 1e3)
        say(f"model_{corner}_pd_tau_ns", c.tau_ns)
        say(f"model_{corner}_pd_settle_cycles", pd_settle_cycles(c))
        for p, code in zip((90, 180, 270), t):
            say(f"model_{corner}_trim{p}_best_code", code)
        say(f"model_{corner}_ui_spread_best_ps", ui_spread_ps(c, (MID_CODE, *t)))
    outside = out_of_range_tables(out / "blocks")
    cases = build_cases(models, outside)

    failures = cases_run = timeout_flagged = unknown = 0
    for case in cases:
        print(f"logic: case {case.name}: {case.about}", flush=True)
        result = simulate(case, out / "sim" / case.name)
        cases_run += 1
        failures += result.failures
        unknown += result.unknown
        for name in result.failed():
            print(f"logic: case {case.name}: check {name} FAILED", flush=True)
        for name, value in result.figures.items():
            say(f"case_{case.name}_{name}", value)
        say(f"case_{case.name}_failures", result.failures)
        if case.exp_flags and case.kind == "train":
            flagged = int(result.figures.get("flags", -1)) == case.exp_flags and not result.failures
            timeout_flagged += int(flagged)
    trace = out / "sim" / "train_ss" / "trace.csv"
    if trace.is_file():
        print(f"logic: training trace at ss: {trace}", flush=True)
    say("failures", failures)
    say("cases", cases_run)
    say("timeout_flagged", timeout_flagged)
    say("unknown_after_reset", unknown)
    print(f"logic: the whole bench: {time.monotonic() - start:.0f} s of wall time", flush=True)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("what", choices=["bench"])
    default_out = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "run" / "logic")
    parser.add_argument("--out", type=Path, default=Path(default_out), help="run folder (default $SIGNOFF_DIR or build/run/logic)")
    args = parser.parse_args(argv)
    return run_bench(args.out)


if __name__ == "__main__":
    sys.exit(main())
