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
  corrector   the duty-cycle corrector and phase detector are not built yet (dcc_dly, pd_xor): the
              trims close around the model of CORRECTOR below, whose figures are assumptions.
              The model's best trims solve the detector's balance with its offset included
              (best_trims: phase 0 at mid-code; the 180-degree edge halves the period, the 90-
              and 270-degree edges halve each half), rounded to the nearest code.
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
    """The assumed duty-cycle corrector and phase detector at one corner (until dcc_dly, pd_xor).

    edges_ps: the raw rising edges of phases 0, 90, 180, 270 within the 160 ps period, quadrature
    error of the bench clocks and clock buffers included (ps); step_ps: dcc_dly's delay a code
    (ps; the range is 31 steps); gain_v_per_ps: pd_xor's DC output per ps of difference between
    the two selected UI widths (V/ps); offset_v: the phase-error comparator's input-referred offset
    (V); tau_ns: pd_xor's averaging time constant (ns).
    """

    edges_ps: tuple[float, float, float, float]
    step_ps: float
    gain_v_per_ps: float
    offset_v: float
    tau_ns: float = 4.0


# Assumptions, stated (not measured): +-4 ps of quadrature error on the bench clocks (the
# specification's UI-spread row), about 1 ps of further skew; a delay step of 0.5 ps at tt, slower
# at ss and faster at ff; an XOR detector's average of about 4 mV a ps; a comparator offset of a
# few mV.
CORRECTOR = {
    "tt": Corrector(edges_ps=(0.0, 44.0, 80.0, 116.0), step_ps=0.50, gain_v_per_ps=4.0e-3, offset_v=2.0e-3),
    "ss": Corrector(edges_ps=(0.0, 36.0, 81.0, 124.0), step_ps=0.65, gain_v_per_ps=3.0e-3, offset_v=-2.0e-3),
    "ff": Corrector(edges_ps=(0.0, 43.0, 79.0, 117.0), step_ps=0.40, gain_v_per_ps=5.0e-3, offset_v=1.0e-3),
}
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

def best_trims(model: Corrector) -> tuple[int, int, int]:
    """Trims of phases 90, 180, 270 that balance the modelled detector, phase 0 at mid-code.

    With o = vos / G (ps) and edge 0 at e0 (its raw time plus 16 steps), each select's balance
    G (first interval - second) = vos gives
        sel 0: (e2 - e0) - (e0 + T - e2) = o   ->  e2 = e0 + T/2 + o/2
        sel 1: (e1 - e0) - (e2 - e1) = o       ->  e1 = (e0 + e2 + o) / 2
        sel 2: (e3 - e2) - (e0 + T - e3) = o   ->  e3 = (e2 + e0 + T + o) / 2
    and the trim of edge k is (e_k - raw_k) / step, rounded to the nearest code.
    """
    if model.step_ps <= 0 or model.gain_v_per_ps <= 0:
        raise ValueError("the delay step and the detector gain must be positive")
    o = model.offset_v / model.gain_v_per_ps
    e0 = model.edges_ps[0] + model.step_ps * MID_CODE
    e2 = e0 + PERIOD_PS / 2 + o / 2
    e1 = (e0 + e2 + o) / 2
    e3 = (e2 + e0 + PERIOD_PS + o) / 2
    codes = []
    for k, wanted in ((1, e1), (2, e2), (3, e3)):
        code = round((wanted - model.edges_ps[k]) / model.step_ps)
        if not 0 <= code <= 31:
            raise ValueError(f"the corrector model needs trim {code} at phase {90 * k}: outside 0..31")
        codes.append(int(code))
    return tuple(codes)


def ui_spread_ps(model: Corrector, trims: tuple[int, int, int, int]) -> float:
    """max - min of the four UI widths (ps) at the given trims of phases 0, 90, 180, 270."""
    e = [model.edges_ps[k] + model.step_ps * trims[k] for k in range(4)]
    e.append(e[0] + PERIOD_PS)
    ui = [e[k + 1] - e[k] for k in range(4)]
    return max(ui) - min(ui)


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
    corrector: Corrector = CORRECTOR["tt"]
    pd_stuck: int = -1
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
    lines += [f"localparam real EDGE{k}_PS = {_sv_real(c.edges_ps[k])};" for k in range(4)]
    lines += [
        f"localparam real DLY_STEP_PS = {_sv_real(c.step_ps)};",
        f"localparam real PD_GAIN_V_PER_PS = {_sv_real(c.gain_v_per_ps)};",
        f"localparam real PD_OFFSET_V = {_sv_real(c.offset_v)};",
        f"localparam integer PD_STUCK = {case.pd_stuck};",
        f"localparam real PD_TAU_NS = {_sv_real(c.tau_ns)};",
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
          pd_offset_v: float | None = None) -> TrainResult:
    """The real RTL in Icarus on the corner's model: the replica table (rcal_bench.ReplicaTable),
    the calibration comparator's input-referred offset (V), the boost code the model chose
    (written into BOOST before start), and the assumed corrector of CORRECTOR[corner] (its
    comparator offset pd_offset_v if given). Returns the codes the sequencer left.

    A simulation that fails, garbled output or a failed check of the bench's own (a strobe before
    its model settled, a training that never ends) raises BenchError; time-outs are results, in
    flags.
    """
    if corner not in CORRECTOR:
        raise ValueError(f"no corrector model for corner {corner!r}")
    if not 0 <= int(boost_code) <= 7:
        raise ValueError(f"boost code {boost_code} is not 3 bits")
    if not math.isfinite(cmp_offset_v):
        raise ValueError("the comparator offset is not finite")
    model = CORRECTOR[corner]
    if pd_offset_v is not None:
        model = Corrector(model.edges_ps, model.step_ps, model.gain_v_per_ps, float(pd_offset_v), model.tau_ns)
    case = Case(name=f"train_{corner}", kind="train", corner=corner, vrep_v=list(replica.vrep_v),
                vhalf_v=_halves(replica), cal_offset_v=float(cmp_offset_v), corrector=model,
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


def corner_models(folder: Path) -> dict[str, CornerModel]:
    """Term's Zout and the replica's table at tt, ss and ff (transistors, ngspice, one at a time)."""
    import rcal_bench
    import term_bench

    out = {}
    with own_corner_headers():
        for corner in CORNERS:
            z = term_bench.zout(folder / corner / "term", corner)
            rep = rcal_bench.replica_table(folder / corner / "rcal", corner, RREF_OHM)
            vos = rcal_bench.cmp_offset_nominal(folder / corner / "rcal", corner, rep)
            out[corner] = CornerModel(corner, z, term_bench.code_nearest(z), rep, vos)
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

    def training(name, corner, replica, about, **kw):
        m = models[corner]
        c = Case(name=name, kind=kw.pop("kind", "train"), corner=corner, vrep_v=list(replica.vrep_v),
                 vhalf_v=_halves(replica), cal_offset_v=m.cal_offset_v, corrector=CORRECTOR[corner],
                 boost_code=BOOST_CODE[corner], exp_term=m.term_best,
                 exp_trims=best_trims(CORRECTOR[corner]), about=about)
        for key, value in kw.items():
            if not hasattr(c, key):
                raise TypeError(f"a case has no field {key!r}")
            setattr(c, key, value)
        cases.append(c)

    for corner in CORNERS:
        write = BOOST_WHEN_ASKED if corner == "ss" else BOOST_BEFORE
        training(f"train_{corner}", corner, models[corner].replica,
                 f"training on the {corner} model: term and replica from transistors at {corner}, "
                 f"corrector assumed", boost_write=write)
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
    models = corner_models(out / "blocks")
    for corner, m in models.items():
        print(f"logic: model {corner}: term Zout by code and the replica table are from transistors "
              f"(schematic), ngspice at {corner}", flush=True)
        say(f"model_{corner}_term_best_code", m.term_best)
        say(f"model_{corner}_term_best_zout_ohm", m.zout_ohm[m.term_best])
        say(f"model_{corner}_replica_code_nearest", m.replica.code_nearest)
        say(f"model_{corner}_vhalf_v", m.replica.vhalf_v)
        say(f"model_{corner}_cal_offset_mv", m.cal_offset_v * 1e3)
        t = best_trims(CORRECTOR[corner])
        print(f"logic: model {corner}: the corrector is assumed (dcc_dly and pd_xor not built): step "
              f"{CORRECTOR[corner].step_ps} ps, gain {CORRECTOR[corner].gain_v_per_ps * 1e3:g} mV/ps, "
              f"offset {CORRECTOR[corner].offset_v * 1e3:g} mV", flush=True)
        for p, code in zip((90, 180, 270), t):
            say(f"model_{corner}_trim{p}_best_code", code)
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
