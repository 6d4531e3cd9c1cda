"""The lane's clock path as a bench: bench clocks and the corrector (dcc) on the lane's clock loads,
and the corrector's delay table measured on it. (The UI detector, phase_det, sits at the pads and
loads no clock spine: benches/blocks/pd_bench.py.)

Bench side (none of it is IP):
- clocks: four trapezoids 0..vdd, 15 ps edges, 6.25 GHz, through 100 ohm each into dcc's clock
  buffers, as the whole-lane deck has them; phase k may carry its own timing error perr_s[k] (s);
- trims (four 5-bit codes): bench levels through 100 ohm with 30 ps edges (the logic's outputs),
  held or stepped on a schedule;
- on the clock spines, the lane's loads: mux4 (its q inputs static through 100 ohm, its vbn from
  the bias block fed by a bench 100 uA into iref, idle low, its outputs into 4 fF a side, the
  pre-driver's input) and ser16to4 on ck0 (d static through 100 ohm; q0..q3 into 1 fF each, ckw
  into the logic's 2 fF);
- supplies: dcc on vdd_dcc and the loads on vdd, both at the corner's vdd, so that the corrector's
  power is its own.

The device under test is the bench subcircuit `clock_path` (dcc as Xdcc), instantiated as Xcp;
with a seed, the deck instantiates the copy that bandboost.mismatch.seeded makes of it, whose text
is seeded.spice. Node names for saved vectors: v(ckgK) the bench source before its 100 ohm,
v(ckinK) the pin, v(ckK) the spines.

Delay table (phase_delays), in SI units:
    rise_K(c) = t(ckK rises through vdd/2) - t(ckgK rises through vdd/2)
    fall_K(c) = t(ckK falls through vdd/2) - t(ckgK falls through vdd/2)
each from one clock period of code c's hold (the period ending 110 ps before the hold does, so
that every output edge read lands inside the hold), in ONE transient that steps all four trims
through 0..31 together.

Usage: python3 benches/blocks/clock_path.py --corner tt --out DIR [--seed N] [--wire-scale W]
prints the table (ps) and exits non-zero if the run fails or a table is not monotonic.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import rawfile, spice  # noqa: E402

PHASES = (0, 90, 180, 270)
CODES = 32
BITS = 5
UI_S = 40e-12
CLOCK_PERIOD_S = 4 * UI_S
CLOCK_EDGE_S = 15e-12
CLOCK_SOURCE_OHM = 100.0
LEVEL_EDGE_S = 30e-12
LEVEL_SOURCE_OHM = 100.0
IREF_A = 100e-6
# the lane's loads beyond the clock path's blocks
PREDRV_IN_F = 4e-15  # mux4 out_p / out_n: the pre-driver's input, a side
SER_Q_F = 1e-15  # ser16to4 q0..q3: mux4's retiming input as ser16to4's header takes it
LOGIC_PIN_F = 2e-15  # ckw: the logic's input pin and wire
# the delay table's transient: start-up at code 0, then each code held for HOLD_PERIODS periods;
# the table reads the source edges of one period that ends WINDOW_LEAD_S before the next code, so
# that every output edge it pairs with lands inside the code's hold (a delay longer than WINDOW_LEAD_S
# raises). The window then starts 50 ps after the code's change, once its 30 ps edges have settled.
# Start-up: 4 periods (0.64 ns) before code 0's hold; 8 periods gave the same table within 0.0003 ps
# at tt (every phase, code, rise and fall), so the clock path has settled by then.
# Time step: at most 2 ps (TABLE_TSTEP_MAX_S). The corrector's model reads the table's phases against
# each other and its code-to-code steps. Against 1 ps, one table each at tt on the clock path of
# d69c66c (transistors, schematic, on this machine with other runs beside them): every delay 0.08 to
# 0.34 ps later (rise mean +0.20 ps, fall +0.19 ps), the same on all four phases within 0.03 ps at
# every code; code-to-code steps changed by at most 0.08 ps (mean rise step 0.744 -> 0.741 ps);
# dcc_skew_ps 0.239 -> 0.258 ps, dcc_duty_err_ps 0.49 -> 0.55 ps; ngspice CPU 502 -> 298 s.
START_PERIODS = 4
HOLD_PERIODS = 2
WINDOW_LEAD_S = 110e-12
TABLE_TSTEP_MAX_S = 2e-12

LEAVES = ("clkbuf", "dcc_dly", "mux4", "ser16to4", "bias")
COMPOSITES = ("dcc",)
TOP = "clock_path"

WRAPPER = """* clock_path: the bench's device under test, the corrector (bench level)
.subckt clock_path ckin0 ckin90 ckin180 ckin270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t270_0 t270_1 t270_2 t270_3 t270_4
+ ck0 ck90 ck180 ck270 vdd_dcc vss
Xdcc ckin0 ckin90 ckin180 ckin270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t270_0 t270_1 t270_2 t270_3 t270_4
+ ck0 ck90 ck180 ck270 vdd_dcc vss dcc
.ends clock_path
"""

DEFAULT_SAVED = tuple(
    [f"v(ckg{p})" for p in PHASES] + [f"v(ck{p})" for p in PHASES]
    + ["v(vdd_dcc)", "i(vdd_dcc)"]
)


class TableError(RuntimeError):
    """A delay table that can't be made from a run, or one that is not monotonic."""


def _schedule(value, what: str, width: int | None):
    """A level or a schedule [(t_s, value), ...] as a tuple of (t_s, value), times rising from 0."""
    if isinstance(value, (int, np.integer)) or (width and isinstance(value, tuple) and len(value) == width
                                                and all(isinstance(v, (int, np.integer)) for v in value)):
        return ((0.0, value),)
    try:
        steps = tuple((float(t), v) for t, v in value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"a {what} is a level or a schedule of (t_s, value), not {value!r}") from error
    if not steps:
        raise ValueError(f"an empty {what} schedule")
    times = [t for t, _ in steps]
    if times[0] != 0.0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"the {what} schedule must start at 0 s and rise: {times}")
    return steps


@dataclass(frozen=True)
class ClockSetup:
    """One run of the clock-path deck (corner-free: the corner is the run folder's header).

    perr_s   the bench timing error of each phase (0, 90, 180, 270), s; "+4 ps" of quadrature error
             is (0, 4e-12, 0, 4e-12)
    trims    four codes (c0, c90, c180, c270), or a schedule ((t_s, (c0, c90, c180, c270)), ...)
             starting at 0 s
    seed     mismatch seed (bandboost.mismatch), or None for the nominal devices
    uic      start the transient from initial conditions (every node at 0 V, the supplies on, as at
             power-up), as ser16to4's own bench does: an operating point of the deck with ser16to4
             on it does not converge (its dynamic nodes have almost no conductance at DC). The
             bias lines then settle within the first nanoseconds.
    """

    tstop_s: float
    perr_s: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)
    trims: object = (16, 16, 16, 16)
    seed: int | None = None
    tstep_max_s: float = 1e-12
    saved: tuple[str, ...] = field(default=DEFAULT_SAVED)
    uic: bool = True

    def __post_init__(self):
        if len(self.perr_s) != 4:
            raise ValueError("perr_s holds four timing errors")
        if not self.tstop_s > 0 or not self.tstep_max_s > 0:
            raise ValueError("times must be positive")
        for _, codes in self.trim_schedule():
            if len(codes) != 4 or any(not 0 <= int(c) < CODES for c in codes):
                raise ValueError(f"trims are four codes 0..31, not {codes}")
        if self.seed is not None and (not isinstance(self.seed, (int, np.integer)) or self.seed < 0):
            raise ValueError("a seed is a non-negative integer")
        if not self.saved:
            raise ValueError("no vector saved")

    def trim_schedule(self) -> tuple:
        steps = _schedule(self.trims, "trim", 4)
        return tuple((t, tuple(int(c) for c in codes)) for t, codes in steps)


def _levels_pwl(steps: list[tuple[float, int]]) -> str:
    """A PWL of bench levels (0 or vdd) changing at the given times with LEVEL_EDGE_S edges."""
    level = lambda b: "{vdd}" if b else "0"  # noqa: E731
    points = [f"0 {level(steps[0][1])}"]
    for (t, b), (_, before) in zip(steps[1:], steps[:-1]):
        if b == before:
            continue
        points.append(f"{t:.6g} {level(before)} {t + LEVEL_EDGE_S:.6g} {level(b)}")
    return f"PWL({' '.join(points)})"


def _clock_lines(setup: ClockSetup) -> list[str]:
    lines = ["* bench quadrature clocks: trapezoids through 100 ohm; phase k rises k/4 of a period after ck0"]
    width = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S  # 50 % duty at the mid level
    for k, p in enumerate(PHASES):
        start = k * UI_S + setup.perr_s[k] + CLOCK_PERIOD_S
        lines.append(f"Vck{p} ckg{p} 0 PULSE(0 {{vdd}} {start:.6g} {CLOCK_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} "
                     f"{width:.6g} {CLOCK_PERIOD_S:.6g})")
        lines.append(f"Rck{p} ckg{p} ckin{p} {CLOCK_SOURCE_OHM:g}")
    return lines


def _level_lines(setup: ClockSetup) -> list[str]:
    lines = ["* trims: the logic's outputs as bench levels through 100 ohm, 30 ps edges"]
    trims = setup.trim_schedule()
    for k, p in enumerate(PHASES):
        for b in range(BITS):
            steps = [(t, (codes[k] >> b) & 1) for t, codes in trims]
            lines.append(f"Vt{p}_{b} tg{p}_{b} 0 {_levels_pwl(steps)}")
            lines.append(f"Rt{p}_{b} tg{p}_{b} t{p}_{b} {LEVEL_SOURCE_OHM:g}")
    return lines


def seeded_top(seed: int | None) -> str:
    """The subcircuit the deck instantiates: clock_path, or its seeded copy's name."""
    if seed is None:
        return TOP
    from bandboost import mismatch
    _, new_top = mismatch.seeded(WRAPPER + _composite_text(), TOP, int(seed))
    return new_top


def _composite_text() -> str:
    """The composites' text with stand-in leaves (the copy's name does not depend on the leaves)."""
    parts = [(ROOT / "circuits" / f"{c}.sp").read_text() for c in COMPOSITES]
    for leaf, ports in (("clkbuf", "in out vdd vss"), ("dcc_dly", "in out t0 t1 t2 t3 t4 vdd vss")):
        parts.append(f".subckt {leaf} {ports}\n.ends {leaf}")
    return "\n".join(parts)


def deck(setup: ClockSetup) -> str:
    """The deck text; it needs header.spice, cells.spice (the leaves) and, with a seed, seeded.spice
    beside it (prepare() writes them). Composites come from $ROOT/circuits."""
    top = seeded_top(setup.seed)
    t = "t0_0 t0_1 t0_2 t0_3 t0_4 t90_0 t90_1 t90_2 t90_3 t90_4 t180_0 t180_1 t180_2 t180_3 t180_4 " \
        "t270_0 t270_1 t270_2 t270_3 t270_4"
    lines = [
        "* clock path: bench clocks and dcc on the lane's clock loads",
        "* (benches/blocks/clock_path.py; transistors, schematic)",
        ".include header.spice",
        ".include cells.spice",
        *[f".include $ROOT/circuits/{c}.sp" for c in COMPOSITES],
        *WRAPPER.rstrip("\n").split("\n"),
    ]
    if setup.seed is not None:
        lines += [f"* mismatch seed {setup.seed}: the seeded copy of clock_path", ".include seeded.spice"]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vdd_dcc vdd_dcc 0 {vdd}",
        *_clock_lines(setup),
        *_level_lines(setup),
        "* the device under test",
        f"Xcp ckin0 ckin90 ckin180 ckin270 {t} ck0 ck90 ck180 ck270 vdd_dcc 0 {top}",
        "* the lane's loads on the spines: mux4 (q static), its bias, ser16to4 on ck0 (d static)",
        "Vlo lo 0 0",
        *[f"Rq{k} lo q{k} {LEVEL_SOURCE_OHM:g}" for k in range(4)],
        f"Iref vdd iref {IREF_A:.6g}",
        f"Ridle lo idle {LEVEL_SOURCE_OHM:g}",
        "Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vdd 0 bias",
        "Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 vbn_cml mux_p mux_n vdd 0 mux4",
        f"Cmux_p mux_p 0 {PREDRV_IN_F:.6g}",
        f"Cmux_n mux_n 0 {PREDRV_IN_F:.6g}",
        *[f"Rd{k} lo d{k} {LEVEL_SOURCE_OHM:g}" for k in range(16)],
        "Xser " + " ".join(f"d{k}" for k in range(16)) + " ck0 ckw sq0 sq1 sq2 sq3 vdd 0 ser16to4",
        *[f"Csq{k} sq{k} 0 {SER_Q_F:.6g}" for k in range(4)],
        f"Cckw ckw 0 {LOGIC_PIN_F:.6g}",
        "* a 1 Gohm shunt on every node (ser16to4's dynamic nodes and dcc_dly's switched units float",
        "* at DC), as the whole-lane deck has it; trapezoidal integration and KLU, as that deck (KLU",
        "* against ngspice's own sparse solver: the same rise delays within 1e-7 ps in 8 % less CPU, the",
        "* short delay run at ss, scratch runs of 2026-12-20 on b4bafc4; the run starts from initial",
        "* conditions, so no operating point is solved)",
        ".options rshunt=1e9 method=trap klu",
        ".control",
        "set filetype=binary",
        f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}{' uic' if setup.uic else ''}",
        f"write clock_path.raw {' '.join(setup.saved)}",
        "echo clock_path_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder: Path, corner: str | None, setup: ClockSetup, wire_scale: float | None = None,
            name: str = "clock_path.sp") -> Path:
    """Fill a run folder (header.spice, cells.spice, seeded.spice with a seed) and place the deck;
    returns the deck's path. Every leaf must be in circuits/ (or in signoff's netlist)."""
    folder = Path(folder)
    spice.prepare(folder, corner, list(LEAVES), wire_scale=wire_scale)
    if setup.seed is not None:
        from bandboost import mismatch
        text = (folder / "cells.spice").read_text() + "\n" + "\n".join(
            (ROOT / "circuits" / f"{c}.sp").read_text() for c in COMPOSITES) + "\n" + WRAPPER
        seeded_text, new_top = mismatch.seeded(text, TOP, int(setup.seed))
        if new_top != seeded_top(setup.seed):
            raise TableError(f"the seeded top {new_top} is not the deck's {seeded_top(setup.seed)}")
        (folder / "seeded.spice").write_text(seeded_text)
    return spice.place_deck(folder, name, deck(setup))


# ---- the delay table ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PhaseDelays:
    """Delay of each phase (0, 90, 180, 270) at each code 0..31, ps: bench source to spine, mid level."""

    corner: str
    seed: int | None
    rise_ps: tuple[tuple[float, ...], ...]
    fall_ps: tuple[tuple[float, ...], ...]
    power_uw: float | None = None  # dcc's supply power at code 16 (the four clkbuf and dcc_dly)
    wire_scale: float | None = None

    def delay_ps(self, phase: int, code: int) -> float:
        """Mean of the rise and fall delays of phase index 0..3 at a code."""
        return 0.5 * (self.rise_ps[phase][code] + self.fall_ps[phase][code])


def table_setup(seed: int | None = None) -> ClockSetup:
    """The delay table's run: code 0 through start-up, then 0..31 on all four trims together,
    HOLD_PERIODS periods each, every code change at a period boundary of ck0's source; one period
    more at code 31 for the last edges to arrive."""
    start = START_PERIODS * CLOCK_PERIOD_S
    hold = HOLD_PERIODS * CLOCK_PERIOD_S
    trims = [(0.0, (0, 0, 0, 0))] + [(start + c * hold, (c, c, c, c)) for c in range(1, CODES)]
    return ClockSetup(tstop_s=start + CODES * hold + CLOCK_PERIOD_S, trims=tuple(trims), seed=seed,
                      tstep_max_s=TABLE_TSTEP_MAX_S)


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which v crosses level upward (rising) or downward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise TableError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TableError("a waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise TableError("a waveform's time does not rise")
    s = v - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def _delay(src: np.ndarray, out: np.ndarray, lo: float, hi: float, end: float, what: str) -> float:
    """The first source crossing in [lo, hi) and the first output crossing after it (within a
    period), which must come before `end` (the end of the code's hold)."""
    s = src[(src >= lo) & (src < hi)]
    if len(s) == 0:
        raise TableError(f"{what}: no source edge between {lo * 1e9:.4f} and {hi * 1e9:.4f} ns")
    o = out[(out > s[0]) & (out <= s[0] + CLOCK_PERIOD_S)]
    if len(o) == 0:
        raise TableError(f"{what}: no output edge within a period of the source edge at {s[0] * 1e9:.4f} ns")
    if o[0] >= end:
        raise TableError(f"{what}: the output edge at {o[0] * 1e9:.4f} ns lands past the code's hold "
                         f"(ends {end * 1e9:.4f} ns): a delay longer than {WINDOW_LEAD_S * 1e12:g} ps")
    return float(o[0] - s[0])


def window(c: int, start_s: float, hold_s: float) -> tuple[float, float, float]:
    """(lo, hi, end): the period [lo, hi) whose source edges the table reads for code c, and the end
    of the code's hold."""
    end = start_s + (c + 1) * hold_s
    hi = end - WINDOW_LEAD_S
    return hi - CLOCK_PERIOD_S, hi, end


def delay_table(t, sources, outputs, vdd: float, start_s: float, hold_s: float, codes: int = CODES):
    """rise[k][c], fall[k][c] (s) of each phase k from its source to its output, from the source
    edges of window(c): the period that ends WINDOW_LEAD_S before code c's hold does, at
    start_s + (c + 1) hold_s."""
    if not vdd > 0:
        raise TableError(f"a supply of {vdd} V")
    if len(sources) != len(outputs) or not sources:
        raise TableError("one source and one output a phase")
    rise = np.zeros((len(sources), codes))
    fall = np.zeros((len(sources), codes))
    for k, (src, out) in enumerate(zip(sources, outputs)):
        edges = {d: (crossings(t, src, vdd / 2, d), crossings(t, out, vdd / 2, d)) for d in (True, False)}
        for c in range(codes):
            lo, hi, end = window(c, start_s, hold_s)
            for d, table in ((True, rise), (False, fall)):
                what = f"phase {PHASES[k] if len(sources) == 4 else k}, code {c}, {'rise' if d else 'fall'}"
                table[k, c] = _delay(*edges[d], lo, hi, end, what)
    return rise, fall


def check_monotonic(rise_ps, fall_ps) -> None:
    """Raise TableError at the first phase and code where a delay does not rise with the code."""
    for name, table in (("rise", rise_ps), ("fall", fall_ps)):
        for k, row in enumerate(table):
            for c in range(1, len(row)):
                if not row[c] > row[c - 1]:
                    raise TableError(f"phase {PHASES[k]}: the {name} delay does not rise from code {c - 1} to {c} "
                                     f"({row[c - 1]:.3f} -> {row[c]:.3f} ps)")


def edge_ps(t, v, vdd: float, lo: float, hi: float) -> tuple[float, float]:
    """20-80 % rise and 80-20 % fall time (ps) of the first rising and the first falling edge of v
    that start in [lo, hi)."""
    out = []
    for rising in (True, False):
        a = crossings(t, v, (0.2 if rising else 0.8) * vdd, rising)
        b = crossings(t, v, (0.8 if rising else 0.2) * vdd, rising)
        a = a[(a >= lo) & (a < hi)]
        if len(a) == 0:
            raise TableError(f"no {'rising' if rising else 'falling'} edge between {lo * 1e9:.4f} and {hi * 1e9:.4f} ns")
        b = b[b > a[0]]
        if len(b) == 0:
            raise TableError(f"an edge at {a[0] * 1e9:.4f} ns does not finish")
        out.append(float(b[0] - a[0]) * 1e12)
    return out[0], out[1]


def edges_from_raw(path: Path, codes=(0, 16, 31)) -> dict[int, tuple[tuple[float, float], ...]]:
    """20-80 % (rise, fall) edges in ps of ck0..ck270: the first of each that starts between the
    start of window(c) and the end of code c's hold, from a delay-table run's raw file."""
    try:
        raw = rawfile.read(path)
        t = raw.time
        outputs = [raw.vec(f"v(ck{p})").real for p in PHASES]
        vdd = float(np.median(raw.vec("v(vdd_dcc)").real))
    except rawfile.RawError as error:
        raise TableError(str(error)) from error
    start = START_PERIODS * CLOCK_PERIOD_S
    hold = HOLD_PERIODS * CLOCK_PERIOD_S
    out = {}
    for c in codes:
        lo, _, end = window(c, start, hold)
        out[c] = tuple(edge_ps(t, v, vdd, lo, end) for v in outputs)
    return out


def table_from_raw(path: Path, corner: str, seed: int | None, wire_scale: float | None = None) -> PhaseDelays:
    """The delay table of a delay-table run's raw file (table_setup's schedule)."""
    try:
        raw = rawfile.read(path)
        t = raw.time
        sources = [raw.vec(f"v(ckg{p})").real for p in PHASES]
        outputs = [raw.vec(f"v(ck{p})").real for p in PHASES]
        vsup = raw.vec("v(vdd_dcc)").real
        idd = raw.vec("i(vdd_dcc)").real
    except rawfile.RawError as error:
        raise TableError(str(error)) from error
    vdd = float(np.median(vsup))
    start = START_PERIODS * CLOCK_PERIOD_S
    hold = HOLD_PERIODS * CLOCK_PERIOD_S
    if t[-1] < start + CODES * hold + CLOCK_PERIOD_S - 1e-13:
        raise TableError(f"{path}: the run ends at {t[-1] * 1e9:.3f} ns, before the last code's hold")
    rise, fall = delay_table(t, sources, outputs, vdd, start, hold)
    rise_ps, fall_ps = rise * 1e12, fall * 1e12
    check_monotonic(rise_ps, fall_ps)
    lo, hi, _ = window(16, start, hold)
    m = (t >= lo) & (t <= hi)
    power = float(-np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]) * vdd * 1e6)
    return PhaseDelays(corner, seed, tuple(map(tuple, rise_ps.tolist())), tuple(map(tuple, fall_ps.tolist())),
                       power_uw=power, wire_scale=wire_scale)


def phase_delays(folder, corner: str, seed: int | None = None, wire_scale: float | None = None,
                 timeout_s: float = 3600) -> PhaseDelays:
    """Run the delay table at a corner (one transient, codes 0..31 on all four trims) and measure it.

    Raises spice.SpiceError if the run fails, TableError if an edge is missing or a table is not
    monotonic (naming the phase and the code)."""
    folder = Path(folder)
    setup = table_setup(seed)
    path = prepare(folder, corner, setup, wire_scale=wire_scale)
    spice.run(folder, path.name, timeout_s=timeout_s, expect=["clock_path_done"])
    return table_from_raw(folder / "clock_path.raw", corner, seed, wire_scale)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--wire-scale", type=float, default=None)
    args = ap.parse_args(argv)
    try:
        table = phase_delays(Path(args.out), args.corner, args.seed, args.wire_scale)
    except (spice.SpiceError, TableError) as error:
        print(f"* FAIL: {error}", file=sys.stderr)
        return 1
    print(f"* delay table at {args.corner}, seed {args.seed}, transistors (schematic): code, then rise/fall "
          "delay (ps) of ck0, ck90, ck180, ck270")
    for c in range(CODES):
        cells = "  ".join(f"{table.rise_ps[k][c]:7.2f}/{table.fall_ps[k][c]:7.2f}" for k in range(4))
        print(f"* {c:2d}  {cells}")
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import clock_path as _package_module

    sys.exit(_package_module.main())
