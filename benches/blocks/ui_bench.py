"""The UI-spread bench: the four UI widths at the pad of bandboost_tx on transistors, after the
logic's correction, with the bench's quadrature error (the specification's UI-spread row).

    python3 benches/blocks/ui_bench.py run --corner tt --out DIR --term T --boost B [--seeds 1 2 3 4 5] [--jobs N]
    python3 benches/blocks/ui_bench.py plot DIR_tt DIR_ss DIR_ff [--png docs/ui_widths.png]

The deck (`deck`), a short bench rather than the whole lane: the bench's quadrature clocks (four
trapezoids 0..vdd, 15 ps edges, 6.25 GHz, through 100 ohm, phase k rising k/4 of a period after
ck0, ck90 and ck270 carrying the quadrature error) into bandboost_tx (circuits/bandboost_tx.sp;
with a mismatch seed, the copy bandboost.mismatch.seeded makes of it, whose draws cover every
transistor of the clock path (dcc), the phase detector (phase_det) and mux4: mux4's selection gates
and switches make the UI edges at the pad, and the detector, which builds its own pulses from the
spines, does not see them, so the seeds' detector runs carry no mux4 draws and the decks do); static words d0..d15 (d even
1, d odd 0: q0 = 1, q1 = 0, q2 = 1, q3 = 0, so the pad carries 1010 and every UI boundary is a
crossing), through 100 ohm; the codes and the trims the logic found, s0, s1, pe_strobe, cal_en and
cal_strobe low, all static bench levels through 100 ohm; 100 uA into iref; 50 ohm from rref to
ground; the logic's input pins on ckw, pe and cal (2 fF each); the pads into 50 ohm a side to a
bench supply at vdd (the driver benches' load). From the raw file: the four UI widths of
vd = v(pad_p) - v(pad_n) over PERIODS whole periods from its crossings (bandboost.measure
ui_widths), UI 0 the first that starts after the rise of mux4's UI-0 selection pulse (its node
one0, high from the rise of ck0 to the rise of ck90 while q0 = 1), and their spread (max - min).

`ui_spread_figures` is the specification's row. At the corner, ONE nominal delay table
(clock_path.phase_delays, no mismatch: each phase's rise delay at every code) and ONE nominal
detector (pd_bench.detector, no mismatch), both at once (or the caller's own, when it has run them);
and for each mismatch seed only the seed's short detector run (its seeded clock path in one trim
state, which also reads each phase's rise delay at its codes, and its comparator's bisection:
logic_bench.seed_short_run), taken on the nominal detector's gain once that is there
(logic_bench.seed_detector_from_short; the figures of pd_bench.detector with nominal=...). The
seeds' runs need nothing from the nominal blocks: they start at once, or, with
`start_seeds(folder, corner, seeds)`, before the caller has its nominal blocks (the corrector
stage's code finding), and `ui_spread_figures(..., started=...)` takes their results. A seed's
delay table is the nominal table shifted, phase by phase, by the seed's measured offset at one code
(its detector run's rise delay less the nominal table's at the same code; logic_bench.seed_delays):
the offset is taken as the same at every code, which holds to a fraction of the step's spread over
seeds (about 0.1 ps, dcc_dly's header). For each sign of the quadrature error (+4 and -4 ps) the
corrector's model on them, the logic's training (the RTL in Icarus, benches/logic/logic_bench.py
train) and this deck on the trims it found: one ui_spread_ps a seed and sign, every one judged.
At most parallel_jobs() processes at once (MAX_PARALLEL, no more than the CPUs), one ngspice or one
training each; the record (ui_figures.json) keeps each job's wall time and CPU.
"""
from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import heapq
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bandboost import measure, mismatch, rawfile, spice  # noqa: E402

LEAVES = ["ser16to4", "mux4", "predrv", "dcdrv", "booster", "term", "pad_esd", "clkbuf", "bias",
          "rcal_rep", "cmp", "dcc_dly", "pd_xor"]
COMPOSITES = ["tx_drv", "rcal", "dcc", "phase_det", "bandboost_tx"]

UI_S = 40e-12
PERIOD_S = 4 * UI_S
CLOCK_EDGE_S = 15e-12
SOURCE_OHM = 100.0
IREF_A = 100e-6
RREF_OHM = 50.0
LOAD_OHM = 50.0
PIN_F = 2e-15
# The deck starts from its operating point, so nothing moves before the first clock edge: ck0's
# source rises at CLOCK_START_S (0 s), phase k k/4 of a period later plus its error. The scratch runs
# quoted next had the clocks start a period later (0.16 ns), and their times are given as they read
# them: with static words the pad carries 1010 from about 0.6 ns; its widths repeat to 0.01 ps from
# period to period after 0.85 ns at tt, but at ss the period from 0.92 ns was still 5 ps long
# (48.3 / 37.7 / 40.1 / 38.8 ps) and the next ones repeat to 0.1 ps. They are read over PERIODS whole
# periods after T_MEASURE_S (1.0 ns in those runs, 0.84 ns with the clocks starting at 0), on time
# steps of at most TSTEP_MAX_S, and the periods must agree within SETTLED_PS (else the reading is
# refused as not settled). Against 3 periods from 0.9 ns on 1 ps steps, 2 ps steps moved the widths by
# at most 0.04 ps (tt). Starting the clocks at 0 s, with T_MEASURE_S and the end moved with them, gave
# the same widths within 0.0001 ps (seed 1 at tt, mid trims, +4 ps: 42.9341 / 35.5235 / 44.6275 /
# 36.9152 ps, transistors) in 63 CPU seconds against 81 (two single decks, one after the other on a
# loaded machine). A 3 ps step moved them by up to 0.05 ps for 6 % less CPU: the step stays at 2 ps.
CLOCK_START_S = 0.0
T_MEASURE_S = 0.84e-9
SETTLED_PS = 0.3
PERIODS = 2
TSTEP_MAX_S = 2e-12
# UI 0 at the pad starts about 36 ps after the rise of its selection pulse (mux4's one0, from
# the rise of ck0: mux4's clock to output and the driver; a scratch run at tt, 41 ps at ss).
# The pad's crossings come every UI, so UI 0's is looked for from half a UI before that
# latency: the first crossing from there must be a rise (q0 = 1) and come within half a UI of
# LATENCY_S, or the reading is refused (a latency off by more than half a UI can't be told
# from another UI's edge).
LATENCY_S = 36e-12
QUADRATURE_PS = (4.0, -4.0)
# Jobs at once (one ngspice or one Icarus training each, one thread): at most MAX_PARALLEL, and no more
# than the CPUs this process may use. The total CPU does not depend on it; the wall time does.
MAX_PARALLEL = 4
# the order in which ready jobs take a free worker: the nominal detector first (every seed's detector
# is made on its gain), the nominal table (every training waits for it), the trainings (short; each
# unlocks a deck), the seeds' runs, their decks, and the mid-trim deck, which nothing waits for, last.
# Seed runs started by start_seeds hold a worker each until they are done.
JOB_PRIORITY = {"detector": 0, "table": 1, "alone_nominal": 1, "train": 2, "seed_detector": 3, "seed_alone": 3,
                "seed_rise": 3, "deck": 4, "mid": 5}
# A seed's detector, from runs that need nothing from the nominal blocks (so they start at once, or
# before the nominal blocks with start_seeds), made once the nominal detector is there:
#   "short"  its short run of the whole seeded clock path and its comparator's bisection
#            (logic_bench.seed_short_run), on the nominal detector's gain (seed_detector_from_short):
#            the figures of logic_bench.seed_detector;
#   "split"  the cut run of its seeded clock path for its rise delays and phase_det alone for its
#            offsets, against phase_det alone with no seed once a corner (pd_bench.split_detector).
# "split" costs less (at ss 174 to 181 CPU seconds a seed: the cut run 31 to 34, phase_det alone with
# the bisection 125 to 133, a fifth of the nominal alone 17; against 310 to 323 for the short run,
# the UI-spread run at ss of 2026-12-20 on the same machine) but does not give the short run's offsets: against the short runs of the corrector stage's CI run
# of 7a2142b (seeds 1 to 5, its nominal detector; transistors), v0 moved by -1.65 to +0.25 mV at ss
# and -1.08 to +0.74 mV at tt (-0.47 to +0.17 ps on the nominal gain), and of the twenty trims a
# corner one moved a code at ss (seed 2 at -4 ps, ck270 19 to 20) and two at tt (seeds 2 and 4 at
# +4 ps, ck270 10 to 11 and 9 to 10): it is not the row's (pd_bench.split_detector).
SEED_RUNS = "short"
RUN_TIMEOUT_S = 1800
# ngspice's matrix solver for the deck: its own sparse solver. KLU gave the same widths within 0.0001 ps
# in 8 to 11 % less CPU (seed 1 at tt, mid trims, +4 ps: 58.0 against 63.0 and 63.5 against 71.6 CPU
# seconds, each pair one after the other; scratch runs of 2026-12-20, transistors), but on seed 1 at
# -4 ps at tt its operating point failed gmin and source stepping and fell back to a transient
# operating point: 448 CPU seconds, where the sparse solver took 71 with no stepping (the corrector
# stage at tt of c1a3bc5, 2026-12-20). A deck that fails under KLU (solver="klu") is run again on the
# sparse solver.
SOLVER = "sparse"


def parallel_jobs() -> int:
    """MAX_PARALLEL, but no more than the CPUs this process may run on (at least 1)."""
    try:
        cpus = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        cpus = os.cpu_count() or 1
    return max(1, min(int(MAX_PARALLEL), cpus))


class UiBenchError(RuntimeError):
    """A deck that did not run, or a waveform from which the widths can't be read."""


@dataclass(frozen=True)
class UiSetup:
    term_code: int
    boost_code: int
    trims: tuple[int, int, int, int]        # phases 0, 90, 180, 270
    quadrature_ps: float = 4.0              # ck90 and ck270 late (ps) at the bench sources
    seed: int | None = None
    t_measure_s: float = T_MEASURE_S
    periods: int = PERIODS
    tstep_max_s: float = TSTEP_MAX_S

    def __post_init__(self):
        if not 0 <= self.term_code < 32:
            raise ValueError(f"termination code {self.term_code} is not 5 bits")
        if not 0 <= self.boost_code < 8:
            raise ValueError(f"boost code {self.boost_code} is not 3 bits")
        if len(self.trims) != 4 or any(not 0 <= int(t) < 32 for t in self.trims):
            raise ValueError(f"four 5-bit trims, not {self.trims}")
        if not math.isfinite(self.quadrature_ps) or abs(self.quadrature_ps) > 20:
            raise ValueError(f"a quadrature error of {self.quadrature_ps} ps")
        if self.seed is not None and (not isinstance(self.seed, int) or self.seed < 0):
            raise ValueError(f"a seed is a non-negative integer or None, not {self.seed!r}")
        if self.periods < 1 or self.t_measure_s <= 0 or self.tstep_max_s <= 0:
            raise ValueError("periods, the measuring time and the time step must be positive")

    @property
    def tstop_s(self) -> float:
        # the first selection pulse after t_measure_s comes up to a period later, UI 0's edge up to
        # LATENCY_S + UI/2 after it (at ss the clock path alone is about 15 ps slower than at tt), and
        # the last of the periods' 4 x periods + 1 crossings periods x PERIOD_S after that edge; half
        # a UI more for that crossing's time steps
        return self.t_measure_s + (self.periods + 1) * PERIOD_S + LATENCY_S + UI_S

    @property
    def phase_error_s(self) -> tuple[float, float, float, float]:
        q = self.quadrature_ps * 1e-12
        return (0.0, q, 0.0, q)


@dataclass(frozen=True)
class UiResult:
    widths_ps: tuple[float, float, float, float]
    spread_ps: float
    setup: UiSetup
    latency_ps: float       # UI 0's start at the pad after its selection pulse's rise
    solver: str = "sparse"  # the matrix solver the deck ran on (SOLVER, or sparse after a KLU failure)


def _level(bit: int) -> str:
    return "vhi" if bit else "0"


def deck(setup: UiSetup, top: str = "bandboost_tx", title: str = "bandboost-tx UI-spread bench",
         solver: str = SOLVER) -> str:
    """The deck text; it needs header.spice and cells.spice (and seeded.spice with a seed) beside it.
    solver: ngspice's matrix solver, "klu" or "sparse"."""
    if solver not in ("klu", "sparse"):
        raise ValueError(f"no solver {solver!r}")
    perr = " ".join(f"perr{k}={e:.6g}" for k, e in enumerate(setup.phase_error_s))
    lines = [
        f"* {title}: trims {' '.join(str(t) for t in setup.trims)}, term {setup.term_code}, boost "
        f"{setup.boost_code}, ck90 and ck270 {setup.quadrature_ps:+g} ps late at the bench, "
        f"seed {setup.seed}",
        ".include header.spice",
        ".include cells.spice",
        *[f".include $ROOT/circuits/{name}.sp" for name in COMPOSITES],
    ]
    if setup.seed is not None:
        lines.append(".include seeded.spice")
    lines += [f".param {perr}", "Vdd vdd 0 {vdd}", "Vhi vhi 0 {vdd}",
              "* bench quadrature clocks: trapezoids through 100 ohm; phase k rises k/4 of a period after ck0"]
    width = PERIOD_S / 2 - CLOCK_EDGE_S
    for k, name in enumerate(("0", "90", "180", "270")):
        lines.append(f"Vck{name} ckg{name} 0 PULSE(0 {{vdd}} {{{k * UI_S:.6g}+perr{k}+{CLOCK_START_S:.6g}}} "
                     f"{CLOCK_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} {width:.6g} {PERIOD_S:.6g})")
        lines.append(f"Rck{name} ckg{name} ckin{name} {SOURCE_OHM:g}")
    lines.append("* static words: d even 1, d odd 0 (q0 = 1, q1 = 0, q2 = 1, q3 = 0: 1010 at the pad)")
    lines += [f"Rd{k} {_level(k % 2 == 0)} d{k} {SOURCE_OHM:g}" for k in range(16)]
    lines.append("* codes, trims, select and strobes: static bench levels through 100 ohm")
    lines += [f"Rc{k} {_level((setup.term_code >> k) & 1)} c{k} {SOURCE_OHM:g}" for k in range(5)]
    lines += [f"Rb{k} {_level((setup.boost_code >> k) & 1)} b{k} {SOURCE_OHM:g}" for k in range(3)]
    for phase, trim in zip((0, 90, 180, 270), setup.trims):
        lines += [f"Rt{phase}_{k} {_level((int(trim) >> k) & 1)} t{phase}_{k} {SOURCE_OHM:g}" for k in range(5)]
    lines += [f"R{n} 0 {n} {SOURCE_OHM:g}" for n in ("idle", "s0", "s1", "pe_strobe", "cal_en", "cal_strobe")]
    lines += [
        "* the logic's input pins",
        f"Cckw ckw 0 {PIN_F:.6g}",
        f"Cpe pe 0 {PIN_F:.6g}",
        f"Ccal cal 0 {PIN_F:.6g}",
        "* bench reference current and reference resistor",
        f"Iref vdd iref {IREF_A:.6g}",
        f"Rref rref 0 {RREF_OHM:g}",
        "Xtx " + " ".join(f"d{k}" for k in range(16)) + " ckw c0 c1 c2 c3 c4 b0 b1 b2 idle ckin0 ckin90 ckin180 ckin270",
        "+ " + " ".join(f"t{p}_{k}" for p in (0, 90, 180, 270) for k in range(5)),
        f"+ s0 s1 pe_strobe pe iref rref cal_en cal_strobe cal pad_p pad_n vdd 0 {top}",
        "* the pads into 50 ohm a side to a bench supply at vdd",
        f"Rlp pad_p vfar {LOAD_OHM:g}",
        f"Rln pad_n vfar {LOAD_OHM:g}",
        "Vfar vfar 0 {vdd}",
        ".options method=trap",
        f".options {solver}",
        "* 1 Gohm from every node to ground, as in the lane deck (the serialiser's dynamic nodes)",
        ".options rshunt=1e9",
        ".control",
        "set filetype=binary",
        "* from the operating point: from initial conditions (uic) the bias lines charge their",
        "* decoupling at about 0.1 V a ns and the driver is still off at 1 ns (a scratch run at tt)",
        f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}",
        "write ui.raw v(pad_p) v(pad_n) v(xtx.xmux.one0)",
        "echo ui_bench_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def seeded_text(folder: Path, seed: int) -> tuple[str, str]:
    """The seed's copies of bandboost_tx's domains (bandboost.mismatch.seeded) from the run
    folder's cells and the composites: (text, the top to instantiate)."""
    text = (Path(folder) / "cells.spice").read_text()
    text += "\n" + "\n".join((spice.CIRCUITS / f"{name}.sp").read_text() for name in COMPOSITES)
    return mismatch.seeded(text, "bandboost_tx", seed)


def widths_from_raw(t, vd, one0, setup: UiSetup, vdd: float) -> tuple[measure.UiWidths, float]:
    """The widths of the pad's 1010 over setup.periods periods after setup.t_measure_s, UI 0 from
    the first crossing at or after LATENCY_S - UI/2 after the first rise of one0 (mux4's UI-0
    selection) past t_measure_s; refused if that crossing is not a rise of vd (q0 = 1) or does not
    come within half a UI of LATENCY_S after the pulse's rise."""
    t = np.asarray(t, dtype=float)
    one0 = np.asarray(one0, dtype=float)
    if one0.shape != t.shape:
        raise UiBenchError("the selection pulse and the time have different lengths")
    mid = vdd / 2
    k = np.nonzero((one0[:-1] < mid) & (one0[1:] >= mid) & (t[1:] >= setup.t_measure_s))[0]
    if k.size == 0:
        raise UiBenchError(f"mux4's UI-0 selection pulse never rises after {setup.t_measure_s:.4g} s")
    j = int(k[0])
    t_sel = t[j] + (mid - one0[j]) * (t[j + 1] - t[j]) / (one0[j + 1] - one0[j])
    try:
        w = measure.ui_widths(t, vd, PERIOD_S, t_sel + LATENCY_S - UI_S / 2, setup.periods)
    except ValueError as error:
        raise UiBenchError(f"the pad's UI widths can't be read: {error}") from error
    latency = w.t0_s - t_sel
    each = [measure.ui_widths(t, vd, PERIOD_S, w.t0_s - UI_S / 2 + p * PERIOD_S, 1).widths_s
            for p in range(setup.periods)]
    moved = max(abs(a - b) for row in each for a, b in zip(row, each[0])) * 1e12
    if moved > SETTLED_PS:
        raise UiBenchError(f"the pad's widths move by {moved:.3g} ps from period to period: not settled "
                           f"after {setup.t_measure_s * 1e9:g} ns")
    if not w.rising_first:
        raise UiBenchError(f"the pad's first crossing after UI 0's selection falls (q0 = 1 must rise): "
                           f"pads or data swapped, or a latency off by more than half a UI")
    if abs(latency - LATENCY_S) >= UI_S / 2:
        raise UiBenchError(f"the pad crosses {latency * 1e12:.3g} ps after UI 0's selection, not within "
                           f"half a UI of {LATENCY_S * 1e12:g} ps: UI 0's edge can't be told")
    return w, latency


def simulate(folder: Path, corner: str | None, setup: UiSetup, title: str = "bandboost-tx UI-spread bench",
             prepared: bool = False) -> UiResult:
    """Prepare the run folder (unless prepared), run the deck, read the widths."""
    folder = Path(folder)
    if not prepared:
        spice.prepare(folder, corner, LEAVES)
    top = "bandboost_tx"
    if setup.seed is not None:
        text, top = seeded_text(folder, setup.seed)
        (folder / "seeded.spice").write_text(
            f"* generated by benches/blocks/ui_bench.py (bandboost.mismatch.seeded, seed {setup.seed}); "
            f"not committed\n" + text)
    solver = SOLVER
    spice.place_deck(folder, "ui.sp", deck(setup, top, title, solver))
    try:
        spice.run(folder, "ui.sp", timeout_s=RUN_TIMEOUT_S, expect=["ui_bench_done"])
    except spice.SpiceError as error:
        if solver != "klu":
            raise
        # an operating point with many nonlinear devices can fail under KLU: the same deck once more
        # on ngspice's own sparse solver (a deck that fails there too fails); its log is kept
        log = folder / "ui.log"
        if log.is_file():
            log.replace(folder / "ui_klu.log")
        solver = "sparse"
        spice.place_deck(folder, "ui.sp", deck(setup, top, title, solver))
        try:
            spice.run(folder, "ui.sp", timeout_s=RUN_TIMEOUT_S, expect=["ui_bench_done"])
        except spice.SpiceError as again:
            raise again from error
    raw = rawfile.read(folder / "ui.raw")
    vd = raw.vec("v(pad_p)") - raw.vec("v(pad_n)")
    vdd = _vdd(folder)
    w, latency = widths_from_raw(raw.time, vd, raw.vec("v(xtx.xmux.one0)"), setup, vdd)
    widths = tuple(x * 1e12 for x in w.widths_s)
    return UiResult(widths_ps=widths, spread_ps=measure.ui_spread(widths), setup=setup,
                    latency_ps=latency * 1e12, solver=solver)


def _vdd(folder: Path) -> float:
    """The supply of the run folder's header (its `.param vdd=...` line)."""
    import re

    text = (Path(folder) / "header.spice").read_text()
    m = re.findall(r"\bvdd\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise UiBenchError("the header gives no vdd")
    return float(m[-1])


# ---------------------------------------------------------------- the specification's row

def _tag(quadrature_ps: float) -> str:
    return f"{'p' if quadrature_ps > 0 else 'm'}{abs(quadrature_ps):g}"


class _Inline:
    """An executor that runs each job when it is submitted (MAX_PARALLEL = 1)."""

    def submit(self, fn, *args):
        future = concurrent.futures.Future()
        try:
            future.set_result(fn(*args))
        except BaseException as error:  # noqa: BLE001 - handed to the caller through the future
            future.set_exception(error)
        return future

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def _fields(obj) -> dict:
    """A detector's fields for the record (numbers, tuples and dicts of numbers)."""
    import dataclasses

    if dataclasses.is_dataclass(obj):
        return {k: (dict((str(a), b) for a, b in v.items()) if isinstance(v, dict) else v)
                for k, v in dataclasses.asdict(obj).items()}
    return {k: getattr(obj, k) for k in ("corner", "seed", "gain_v_per_ps", "v0_v", "cmp_offset_v", "tau_ns")
            if hasattr(obj, k)}


def _alone_v0(figs, det) -> dict:
    """An alone run's v0 by select (V) on the nominal detector's gain, for the record."""
    from benches.blocks import pd_bench

    return {str(k): v for k, v in pd_bench.alone_v0(figs, det.gain_v_per_ps).items()}


def _commit() -> str:
    """The project's commit for a run's record (short hash, "+changes" when the tree differs), or "?"."""
    import subprocess

    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, timeout=30, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "?"
    return head + ("+changes" if dirty else "")


def _cpu_s() -> float:
    """User + system CPU (s) of this process and of the children it has reaped (ngspice, Icarus)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def _timed(fn, *args):
    """fn(*args), its wall time and its CPU (s; in a worker process, the job's own with its ngspice)."""
    start, cpu = time.monotonic(), _cpu_s()
    result = fn(*args)
    return result, time.monotonic() - start, _cpu_s() - cpu


def _job_name(kind: str, key) -> str:
    if kind in ("table", "detector", "alone_nominal"):
        return kind
    if kind == "seed_alone":
        return f"alone_seed{key}"
    if kind == "seed_rise":
        return f"rise_seed{key}"
    if kind == "mid":
        return f"deck_seed{key}_mid"
    if kind == "seed_detector":
        return f"detector_seed{key}"
    return f"{'train' if kind == 'train' else 'deck'}_seed{key[0]}_{_tag(key[1])}"


def _job_table(folder: str, corner: str):
    from benches.logic import logic_bench

    return _timed(logic_bench.nominal_phase_delays, Path(folder) / "nominal", corner)


def _job_detector(folder: str, corner: str):
    from benches.logic import logic_bench

    return _timed(logic_bench.nominal_detector, Path(folder) / "nominal", corner)


def _job_seed_short(folder: str, corner: str, seed: int):
    from benches.logic import logic_bench

    return _timed(logic_bench.seed_short_run, Path(folder) / f"seed{seed}" / "blocks", corner, seed)


def _job_alone_nominal(folder: str, corner: str):
    from benches.logic import logic_bench

    return _timed(logic_bench.nominal_alone, Path(folder) / "nominal", corner)


def _job_seed_alone(folder: str, corner: str, seed: int):
    from benches.logic import logic_bench

    return _timed(logic_bench.seed_alone, Path(folder) / f"seed{seed}" / "blocks", corner, seed)


def _job_seed_rise(folder: str, corner: str, seed: int):
    from benches.logic import logic_bench

    return _timed(logic_bench.seed_rise, Path(folder) / f"seed{seed}" / "blocks", corner, seed)


def _seed_jobs(where: str, corner: str, seeds) -> list:
    """(kind, key, fn, args) of the seeds' runs (SEED_RUNS), none of which needs the nominal blocks:
    "short", each seed's short clock-path run with its comparator's bisection; "split", the longest
    first, phase_det alone with no seed, each seed's phase_det alone with its comparator's bisection,
    each seed's cut clock-path run."""
    if SEED_RUNS == "short":
        return [("seed_detector", s, _job_seed_short, (where, corner, s)) for s in seeds]
    if SEED_RUNS != "split":
        raise ValueError(f"SEED_RUNS is short or split, not {SEED_RUNS!r}")
    return ([("alone_nominal", None, _job_alone_nominal, (where, corner))]
            + [("seed_alone", s, _job_seed_alone, (where, corner, s)) for s in seeds]
            + [("seed_rise", s, _job_seed_rise, (where, corner, s)) for s in seeds])


# ---------------------------------------------------------------- seed runs started early

def _end_on_term(signum, frame):
    # SIGTERM ends a started worker by an exception: subprocess.run (spice.run) then kills its ngspice
    raise SystemExit(128 + signum)


def _seed_worker(conn, jobs) -> None:
    """A started worker: its jobs one after the other, each result (index, True, value) or (index,
    False, error text) sent on conn. It stays in the caller's process group; SIGTERM ends it and the
    ngspice it runs."""
    import signal
    import traceback

    signal.signal(signal.SIGTERM, _end_on_term)
    for index, fn, args in jobs:
        try:
            conn.send((index, True, fn(*args)))
        except BaseException as error:  # noqa: BLE001 - sent to the caller, which raises it
            conn.send((index, False, f"{type(error).__name__}: {error}\n{traceback.format_exc()}"))
    conn.close()


class SeedRuns:
    """The seeds' runs started by start_seeds: worker processes forked at once, each with its share
    of the jobs, and the pipes their results come back on. It starts no thread in the caller."""

    def __init__(self, folder: Path, corner: str, seeds: tuple, jobs: list, workers: int):
        import multiprocessing

        self.folder, self.corner, self.seeds, self.jobs, self.workers = folder, corner, seeds, jobs, workers
        self.started_s = time.monotonic()
        self.used = False
        self.stopped = False
        ctx = multiprocessing.get_context("fork")
        # the longest first, each to the worker with the least work so far (est. CPU seconds a job)
        cost = {"alone_nominal": 2.0, "seed_alone": 2.0, "seed_rise": 1.0, "seed_detector": 4.0}
        shares: list = [[] for _ in range(max(1, min(workers, len(jobs))))] if jobs else []
        load = [0.0] * len(shares)
        for index, (kind, _, fn, args) in enumerate(jobs):
            w = load.index(min(load))
            shares[w].append((index, fn, args))
            load[w] += cost.get(kind, 1.0)
        self.procs, self.conns = [], []
        self.shares = [[index for index, _, _ in share] for share in shares]
        for share in shares:
            reader, writer = ctx.Pipe(duplex=False)
            proc = ctx.Process(target=_seed_worker, args=(writer, share), daemon=True)
            proc.start()
            writer.close()
            self.procs.append(proc)
            self.conns.append(reader)

    def futures(self) -> dict:
        """A Future for each job, {future: (kind, key)}, and a thread that fills them as the results
        come (call it once, after the caller's own worker processes are forked)."""
        import threading

        if self.used:
            raise ValueError("these seed runs were used already")
        self.used = True
        futs = [concurrent.futures.Future() for _ in self.jobs]

        def settle(future, ok, value):
            # a future the caller cancelled (it failed on another job, or stopped) takes no result
            try:
                if ok:
                    future.set_result(value)
                else:
                    future.set_exception(value)
            except concurrent.futures.InvalidStateError:
                pass

        def read():
            from multiprocessing.connection import wait

            open_conns = dict(zip(self.conns, range(len(self.conns))))
            while open_conns and not self.stopped:
                try:
                    ready = wait(list(open_conns), timeout=1.0)
                except (OSError, ValueError):   # the pipes closed by stop()
                    return
                for conn in ready:
                    try:
                        index, ok, value = conn.recv()
                    except (EOFError, OSError, ValueError):
                        # the worker has ended: a job of its share without a result failed
                        w = open_conns.pop(conn)
                        proc = self.procs[w]
                        proc.join(timeout=5.0)
                        for index in self.shares[w]:
                            settle(futs[index], False, UiBenchError(
                                f"the started {_job_name(*self.jobs[index][:2])} gave no result: its worker "
                                f"(pid {proc.pid}) ended with exit code {proc.exitcode}"))
                        continue
                    settle(futs[index], ok, value if ok else
                           UiBenchError(f"the started {_job_name(*self.jobs[index][:2])} failed: {value}"))

        threading.Thread(target=read, name="seed-runs", daemon=True).start()
        return {f: (kind, key) for f, (kind, key, _, _) in zip(futs, self.jobs)}

    def stop(self) -> None:
        """End the workers that are still running, with the ngspice each runs (SIGTERM, then SIGKILL
        after 10 s), and reap them all."""
        self.stopped = True
        for proc in self.procs:
            if proc.is_alive():
                proc.terminate()
        for proc in self.procs:
            proc.join(timeout=10.0)
            if proc.is_alive():
                proc.kill()
                proc.join(timeout=10.0)
        for conn in self.conns:
            conn.close()


def start_seeds(folder: Path, corner: str, seeds=(1, 2, 3, 4, 5), workers: int | None = None) -> SeedRuns:
    """Start the seeds' runs of ui_spread_figures at once, before the nominal blocks exist: they
    need nothing from them (SEED_RUNS: "short", each seed's short clock-path run and its
    comparator's bisection; "split", each seed's phase_det alone with its comparator's bisection and
    its cut clock-path run, and phase_det alone with no seed). At most parallel_jobs() worker
    processes (fewer with `workers`, for a caller that runs its own jobs meanwhile), forked here:
    call it before the caller starts a thread. Hand the result to ui_spread_figures(...,
    started=...) with the same folder, corner and seeds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    seeds = tuple(int(s) for s in seeds)
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"distinct seeds are needed, not {seeds}")
    if workers is not None and (not isinstance(workers, int) or workers < 1):
        raise ValueError(f"workers is 1 or more, not {workers!r}")
    jobs = _seed_jobs(str(folder), corner, seeds)
    return SeedRuns(folder, corner, seeds, jobs, min(parallel_jobs(), workers or parallel_jobs()))


def _job_deck(folder: str, corner: str, setup: UiSetup, title: str):
    return _timed(simulate, Path(folder), corner, setup, title)


def _job_train(folder: str, corner: str, boost_code: int, model, term_code: int):
    from benches.logic import logic_bench

    return _timed(logic_bench.train, Path(folder), corner, None, 0.0, boost_code, model, term_code)


def ui_spread_figures(folder: Path, corner: str, term_code: int, boost_code: int,
                      seeds=(1, 2, 3, 4, 5), nominal=None, started: SeedRuns | None = None,
                      mid: bool = True) -> dict:
    """The specification's UI-spread row at the corner (transistors): `ui_spread_ps`, a list of one
    value a seed and sign (seed order, +4 ps then -4 ps), every one judged; and, under other names,
    the trims the logic found, the widths, the model's spread on the same trims, each seed's rise
    offset against the nominal table (ps, at its detector run's codes), the two nominal runs'
    agreement, and the spread at mid trims (no correction) for the first seed at +4 ps.

    nominal: the corner's (PhaseDelays, Detector) of no mismatch, if the caller has them; else they
    are run here, once. A seed's delay table is the nominal table shifted by the seed's offset at
    one code (module docstring). The ngspice runs (the nominal table and detector, each seed's
    short detector run, the trainings, the decks) go to at most parallel_jobs() worker processes
    as soon as what they need is there, in the order of JOB_PRIORITY: a seed's runs (SEED_RUNS:
    "short", its short clock-path run with its comparator's bisection; "split", its phase_det alone
    and cut clock-path run, and phase_det alone with no seed), none of which waits for anything; its
    two trainings (the RTL in Icarus) once its detector is made from its runs and the nominal
    detector and the nominal table is there, each deck after its training; the mid-trim deck, which
    nothing waits for, last, once every judged deck has gone to a worker.

    started: the seed runs start_seeds started for this folder, corner and seeds: their results are
    taken as they come, and no seed run is started again. A failure in one of them fails this call.
    mid: run the mid-trim deck (the first seed at +4 ps with every trim at 16, no correction: the
    "before" of docs/ui_widths.png), which no row reads; the corrector stage leaves it out."""
    try:
        return _ui_spread_figures(folder, corner, term_code, boost_code, seeds, nominal, started, mid)
    finally:
        if started is not None:
            started.stop()


def _ui_spread_figures(folder, corner, term_code, boost_code, seeds, nominal, started, mid=True) -> dict:
    from benches.logic import logic_bench

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    seeds = [int(s) for s in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"distinct seeds are needed, not {seeds}")
    split = SEED_RUNS == "split"
    if SEED_RUNS not in ("split", "short"):
        raise ValueError(f"SEED_RUNS is short or split, not {SEED_RUNS!r}")
    if started is not None:
        if not isinstance(started, SeedRuns):
            raise TypeError("started is what start_seeds returned")
        if started.corner != corner or list(started.seeds) != seeds or started.folder != folder:
            raise ValueError(f"the started seed runs are of {started.corner}, seeds {list(started.seeds)} in "
                             f"{started.folder}, not {corner}, seeds {seeds} in {folder}")
    table0 = det0 = alone0 = None
    if nominal is not None:
        table0, det0 = nominal
        if table0.seed is not None or det0.seed is not None or table0.corner != corner or det0.corner != corner:
            raise ValueError(f"the nominal blocks must be of no mismatch at {corner}")
    start = time.monotonic() if started is None else started.started_s
    where = str(folder)
    walls: dict = {}
    cpus: dict = {}
    sdets: dict = {}
    rises: dict = {}
    alones: dict = {}
    shorts: dict = {}
    tables: dict = {}
    cases: dict = {s: {} for s in seeds}
    before: dict = {}
    trained: set = set()
    workers = parallel_jobs()
    pool_cm = (_Inline() if workers <= 1
               else concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, 3 * len(seeds) + 3)))
    with pool_cm as pool:
        running: dict = {}
        ready: list = []   # (priority, order, kind, key, fn, args): submitted as workers come free
        order = iter(range(1 << 30))

        def put(kind, key, fn, *args):
            heapq.heappush(ready, (JOB_PRIORITY[kind], next(order), kind, key, fn, args))

        def fill():
            while ready and len(running) < workers:
                _, _, kind, key, fn, args = heapq.heappop(ready)
                running[pool.submit(fn, *args)] = (kind, key)

        def make_detectors():
            # a seed's detector once its runs (with "split", phase_det alone with no seed too) and the
            # nominal detector are in
            for seed in seeds:
                if seed in sdets or det0 is None:
                    continue
                if split and alone0 is not None and seed in rises and seed in alones:
                    sdets[seed] = logic_bench.seed_detector_split(det0, alone0, alones[seed], rises[seed], seed)
                elif not split and seed in shorts:
                    sdets[seed] = logic_bench.seed_detector_from_short(shorts[seed], corner, seed, det0)

        def trainings():
            for seed in seeds:
                if seed in trained or seed not in sdets or table0 is None:
                    continue
                trained.add(seed)
                tables[seed] = logic_bench.seed_delays(table0, sdets[seed])
                for q in QUADRATURE_PS:
                    model = logic_bench.corrector_model(
                        tables[seed], sdets[seed], q,
                        source=f"transistors at {corner}, seed {seed}: its detector run, the nominal "
                               f"rise table shifted by its offset at one code")
                    cases[seed][q] = {"model": model}
                    put("train", (seed, q), _job_train, str(folder / f"seed{seed}" / f"train_{_tag(q)}"), corner,
                        boost_code, model, term_code)

        if workers > 1 and started is not None:
            # this pool's workers are forked now, before the thread that reads the started runs starts
            pool.submit(int).result()
        if nominal is None:
            put("table", None, _job_table, where, corner)
            put("detector", None, _job_detector, where, corner)
        if started is not None:
            running.update(started.futures())
        else:
            for kind, key, fn, args in _seed_jobs(where, corner, seeds):
                put(kind, key, fn, *args)
        q_mid = QUADRATURE_PS[0]
        decks_put = [0]

        def mid_last():
            # the mid-trim deck, which no row reads, is the last job to start: once every judged deck is out
            if mid and decks_put[0] == len(seeds) * len(QUADRATURE_PS):
                decks_put[0] += 1
                put("mid", seeds[0], _job_deck, str(folder / f"seed{seeds[0]}" / "ui_mid"), corner,
                    UiSetup(term_code, boost_code, (16, 16, 16, 16), q_mid, seeds[0]),
                    f"bandboost-tx UI-spread bench, seed {seeds[0]}, {q_mid:+g} ps, mid trims (no correction)")

        try:
            fill()
            while running:
                done, _ = concurrent.futures.wait(list(running), return_when=concurrent.futures.FIRST_COMPLETED)
                for future in done:
                    kind, key = running.pop(future)
                    result, wall, cpu = future.result()
                    name = _job_name(kind, key)
                    walls[name], cpus[name] = wall, cpu
                    if kind == "table":
                        table0 = result
                    elif kind == "detector":
                        det0 = result
                    elif kind == "alone_nominal":
                        alone0 = result
                    elif kind == "seed_alone":
                        alones[key] = result
                    elif kind == "seed_rise":
                        rises[key] = result
                    elif kind == "seed_detector":
                        shorts[key] = result
                    elif kind == "train":
                        seed, q = key
                        if any(result.flags[f"trim{p}_timeout"] for p in (90, 180, 270)):
                            raise UiBenchError(f"seed {seed}, {q:+g} ps: a trim timed out in the training "
                                               f"({result.flags})")
                        cases[seed][q]["trims"] = result.trims
                        put("deck", key, _job_deck, str(folder / f"seed{seed}" / f"ui_{_tag(q)}"), corner,
                            UiSetup(term_code, boost_code, result.trims, q, seed),
                            f"bandboost-tx UI-spread bench, seed {seed}, {q:+g} ps, trims from the logic")
                        decks_put[0] += 1
                    elif kind == "mid":
                        before[key] = {"quadrature_ps": q_mid, "widths_ps": result.widths_ps,
                                       "spread_ps": result.spread_ps}
                    else:
                        cases[key[0]][key[1]]["ui"] = result
                make_detectors()
                trainings()
                mid_last()
                fill()
        except BaseException:
            for future in running:
                future.cancel()
            raise
    if table0 is None or det0 is None or (split and alone0 is None):
        raise UiBenchError("the nominal blocks did not run")
    missing = [s for s in seeds if s not in sdets or any("ui" not in cases[s].get(q, {}) for q in QUADRATURE_PS)]
    if missing:
        raise UiBenchError(f"seeds {missing}: no detector or no deck")
    results: dict = {}
    for seed in seeds:
        r = {"seed": seed, "rise_offset_ps": list(tables[seed].offset_ps), "offset_codes": list(tables[seed].codes),
             "cases": []}
        for q in QUADRATURE_PS:
            c = cases[seed][q]
            model, res = c["model"], c["ui"]
            r["cases"].append({"quadrature_ps": q, "trims": c["trims"], "widths_ps": res.widths_ps,
                               "spread_ps": res.spread_ps, "latency_ps": res.latency_ps, "solver": res.solver,
                               "model_widths_ps": model.widths_ps(c["trims"]),
                               "model_pad_widths_ps": model.pad_widths_ps(c["trims"]),
                               "model_mid_widths_ps": model.widths_ps((16, 16, 16, 16))})
        if seed in before:
            r["before"] = before[seed]
        results[seed] = r
    figs: dict = {"ui_spread_ps": []}
    # the two nominal runs' agreement: the nominal detector run's rise delays against the nominal
    # table at the same codes (the seeds' offsets are taken across these two kinds of run)
    if getattr(det0, "rise_delay_ps", ()) and getattr(det0, "codes", ()):
        for k, phase in enumerate((0, 90, 180, 270)):
            figs[f"ui_nominal_rise_diff{phase}_ps"] = (float(det0.rise_delay_ps[k])
                                                       - float(table0.rise_ps[k][int(det0.codes[k])]))
    for seed in seeds:
        r = results[seed]
        for phase, off in zip((0, 90, 180, 270), r["rise_offset_ps"]):
            figs[f"ui_seed{seed}_rise_offset{phase}_ps"] = off
        for case in r["cases"]:
            tag = f"ui_seed{seed}_{_tag(case['quadrature_ps'])}"
            figs["ui_spread_ps"].append(case["spread_ps"])
            for phase, trim in zip((0, 90, 180, 270), case["trims"]):
                figs[f"{tag}_trim{phase}"] = trim
            for k, w in enumerate(case["widths_ps"]):
                figs[f"{tag}_width{k}_ps"] = w
            figs[f"{tag}_model_spread_ps"] = max(case["model_widths_ps"]) - min(case["model_widths_ps"])
            figs[f"{tag}_model_mid_spread_ps"] = max(case["model_mid_widths_ps"]) - min(case["model_mid_widths_ps"])
        if "before" in r:
            b = r["before"]
            for k, w in enumerate(b["widths_ps"]):
                figs[f"ui_mid_seed{seed}_{_tag(b['quadrature_ps'])}_width{k}_ps"] = w
            figs[f"ui_mid_seed{seed}_{_tag(b['quadrature_ps'])}_spread_ps"] = b["spread_ps"]
    figs["ui_spread_worst_ps"] = max(figs["ui_spread_ps"])
    wall = time.monotonic() - start
    record = {"wall_s": wall, "job_wall_s": walls, "job_cpu_s": cpus, "workers": workers,
              "nominal_given": nominal is not None, "mid_deck": bool(mid),
              "generated_by": "benches/blocks/ui_bench.py ui_spread_figures (not committed)",
              "corner": corner, "term_code": int(term_code), "boost_code": int(boost_code), "commit": _commit(),
              "seeds": seeds, "run": str(folder), "date_utc": time.strftime("%Y-%m-%d %H:%M", time.gmtime()),
              "seed_tables": "the nominal rise table shifted by each seed's offset at one code",
              "nominal": {"rise_ps": [list(map(float, row)) for row in table0.rise_ps],
                          "detector": _fields(det0)},
              "seed_detectors": {str(k): _fields(v) for k, v in sdets.items()},
              "seed_runs": SEED_RUNS, "started": started is not None,
              "alone_v0_v": ({"nominal": _alone_v0(alone0, det0), **{str(k): _alone_v0(v[0], det0) for k, v in alones.items()}}
                             if split else {}),
              "alone_vcm_v": ({"nominal": alone0.vcm_v, **{str(k): v[0].vcm_v for k, v in alones.items()}}
                              if split else {}),
              "results": {str(k): v for k, v in results.items()}, "figures": figs}
    (folder / RECORD).write_text(json.dumps(record, indent=1, default=float) + "\n")
    return figs


# ---------------------------------------------------------------- the plot (docs/ui_widths.png)

RECORD = "ui_figures.json"
CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}


def plot(folders: list[Path], out: Path) -> None:
    """docs/ui_widths.png: the four UI widths at the pad before correction (mid trims) and after it,
    for the first seed at +4 ps, at each corner whose ui_spread_figures run folder is given, with
    every seed's and sign's spread beside (transistors)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records = []
    for f in folders:
        path = Path(f) / RECORD
        if not path.is_file():
            raise UiBenchError(f"{path} is missing: run ui_spread_figures there first")
        records.append(json.loads(path.read_text()))
    records.sort(key=lambda r: CORNER_ORDER.get(r["corner"], 9))
    import textwrap

    # the figure's own width in characters of its small print, for wrapping the title and captions
    width_in, wrap_title, wrap_note = 11.0, 135, 215
    fig, axes = plt.subplots(1, 2, figsize=(width_in, 6.0), gridspec_kw={"width_ratios": [3, 2]})
    ax, bx = axes
    width = 0.8 / max(1, 2 * len(records))
    ticks: list[str] = []
    lo, hi = 38.0, 42.0
    for i, r in enumerate(records):
        seed = str(r["seeds"][0])
        res = r["results"][seed]
        if "before" not in res:
            raise UiBenchError(f"{r.get('run', '?')}: no mid-trim deck in this run (the corrector stage runs "
                               f"none): make the plot from `ui_bench.py run` folders")
        before = res["before"]["widths_ps"]
        after = next(c for c in res["cases"] if c["quadrature_ps"] == res["before"]["quadrature_ps"])
        x = np.arange(4)
        who = f"{r['corner']} seed {seed}"
        ax.bar(x + (2 * i) * width - 0.4 + width / 2, before, width, color=f"C{i}", alpha=0.35,
               label=f"{who}, mid trims (spread {max(before) - min(before):.2f} ps)")
        ax.bar(x + (2 * i + 1) * width - 0.4 + width / 2, after["widths_ps"], width, color=f"C{i}",
               label=f"{who}, trims {'/'.join(str(t) for t in after['trims'])} "
                     f"(spread {after['spread_ps']:.2f} ps)")
        ax.plot(x + (2 * i + 1) * width - 0.4 + width / 2, after["model_pad_widths_ps"], "k_", ms=12,
                label="model on the same trims (rise to rise)" if i == 0 else None)
        lo, hi = min(lo, *before, *after["widths_ps"]), max(hi, *before, *after["widths_ps"])
        spreads = r["figures"]["ui_spread_ps"]
        labels = [f"{s_}{'+' if q > 0 else '-'}" for s_ in r["seeds"] for q in QUADRATURE_PS]
        bx.plot(np.arange(len(spreads)) + len(ticks), spreads, "o-", color=f"C{i}", label=r["corner"])
        ticks += labels
    ax.axhline(40.0, color="k", lw=0.6)
    ax.set_xticks(np.arange(4), [f"UI {k}" for k in range(4)])
    # room above the bars for the legend
    ax.set_ylim(math.floor(lo) - 1, math.ceil(hi) + 2 + 0.9 * len(records))
    ax.set_ylabel("width at the pad (ps)")
    ax.set_title("each run's first seed, ck90 and ck270 4 ps late at the bench", fontsize=9)
    ax.legend(fontsize=6, loc="upper right", ncol=1)
    # one tick a seed and sign, upright: they no longer run into each other
    bx.set_xticks(np.arange(len(ticks)), ticks, fontsize=6, rotation=90)
    bx.axhline(3.0, color="r", lw=0.8, ls="--", label="row limit 3 ps")
    bx.set_ylim(0, max(3.5, max(max(r["figures"]["ui_spread_ps"]) for r in records) * 1.2))
    bx.set_xlabel("mismatch seed and sign of the quadrature error (+4 ps, -4 ps)", fontsize=8)
    bx.set_ylabel("spread after correction (ps)")
    bx.legend(fontsize=7, loc="upper left")
    corners_ = ", ".join(r["corner"] for r in records)
    seeds_ = "; ".join(f"{r['corner']} seeds {' '.join(str(x) for x in r['seeds'])}" for r in records)
    title = (f"UI widths at the pad, transistors (schematic, ngspice) at {corners_}: bandboost_tx on the trims "
             f"the logic found (the RTL in Icarus on each mismatch seed's corrector model; {seeds_}; "
             f"+4 and -4 ps of quadrature error)")
    fig.suptitle("\n".join(textwrap.wrap(title, wrap_title)), fontsize=9)
    runs = "; ".join(f"{r['corner']}: term {r['term_code']} boost {r['boost_code']}, {r.get('date_utc', '')} UTC, "
                     f"commit {r.get('commit', '?')}, {r.get('run', '') or '?'}, seeds "
                     f"{' '.join(str(x) for x in r['seeds'])}, {r.get('wall_s', 0) / 60:.0f} min" for r in records)
    notes = [f"run: benches/blocks/ui_bench.py ui_spread_figures ({runs})",
             "a seed's delay table is the nominal table (clock_path.phase_delays, no mismatch) shifted by the "
             "seed's rise offset measured at one code in its detector run (the step's spread over seeds is "
             "about 0.1 ps)"]
    lines = [line for note in notes for line in textwrap.wrap(note, wrap_note)]
    foot = 0.012 + 0.016 * len(lines)   # the captions' height, a fraction of the figure
    fig.text(0.01, 0.008, "\n".join(lines), fontsize=6, va="bottom", ha="left")
    top = 1.0 - 0.026 * len(textwrap.wrap(title, wrap_title))
    fig.tight_layout(rect=(0, foot, 1, top))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)


def main(argv: list[str] | None = None) -> int:
    global MAX_PARALLEL
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    run = sub.add_parser("run", help="ui_spread_figures at one corner")
    run.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    run.add_argument("--out", required=True, type=Path)
    run.add_argument("--term", type=int, required=True)
    run.add_argument("--boost", type=int, required=True)
    run.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    run.add_argument("--jobs", type=int, default=None, help=f"jobs at once (default MAX_PARALLEL, {MAX_PARALLEL}; "
                                                            f"never more than the CPUs)")
    pl = sub.add_parser("plot", help="docs/ui_widths.png from the run folders of ui_spread_figures")
    pl.add_argument("folders", nargs="+", type=Path)
    pl.add_argument("--png", type=Path, default=ROOT / "docs" / "ui_widths.png")
    args = parser.parse_args(argv)
    if args.what == "plot":
        plot(args.folders, args.png)
        print(f"# wrote {args.png}")
        return 0
    if not args.corner:
        parser.error("--corner is needed outside signoff")
    if args.jobs is not None:
        if args.jobs < 1:
            parser.error("--jobs is 1 or more")
        MAX_PARALLEL = args.jobs
    start = time.monotonic()
    # the seeds' runs first, forked before anything else: they need nothing from the nominal blocks
    started = start_seeds(args.out, args.corner, args.seeds)
    figs = ui_spread_figures(args.out, args.corner, args.term, args.boost, args.seeds, started=started)
    print(f"# ui_spread_figures at {args.corner}, seeds {args.seeds}: {time.monotonic() - start:.0f} s of wall time",
          flush=True)
    for name, value in figs.items():
        for v in (value if isinstance(value, list) else [value]):
            print(f"{name} = {float(v):.6g}", flush=True)
    print(f"# cost: wall_s={time.monotonic() - start:.1f} cpu_s={_cpu_s():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import ui_bench as _package_module

    sys.exit(_package_module.main())
