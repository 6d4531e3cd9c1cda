"""Bench of the UI detector at the pads (phase_det: pd_sense and cmp), at one corner.

phase_det's pad pins are driven from bench sources through 25 ohm a side (the pads' own source
impedance: the 50 ohm termination in parallel with the channel's 50 ohm), at the pads' levels at
the corner: the driver's operating point in the training state (pd_pads_op.sp: tx_drv with the
bias block, boost code 0, the corner's termination code TERM_CODES, the data static at 1 and at 0,
the far end 50 ohm a side to vdd), with 25 Gb/s edges (15 ps ramps) where they move. The strobe is
the logic's: a word-clock flop's output, high one word cycle (1.28 ns), 30 ps edges, through
100 ohm. Every figure is from transistors for cmp and the network as drawn (schematic): ngspice on
the ASAP7 models at the corner. What each deck computes (SI units inside; figures printed as
`name = number` in the unit of the name):

  levels    pd_pads_op.sp: pad_p, pad_n at data 1 and 0 (V); amp_v = (vd(1) - vd(0)) / 2, half the
            pads' differential swing (vd = v(pad_p) - v(pad_n)); their common mode the mean of the four.
  gain      pd_dc.sp, three operating points (data 1, data 0, each pad at its mean), the strobe low:
                sense_gain     = (out_1 - out_0) / (pad_1 - pad_0)      (V/V; out = v(sense_p) - v(sense_n),
                                                                          pad = v(pad_p) - v(pad_n) at the pins)
                sense_offset_v = out_mid - sense_gain pad_mid           (V)
            and cm_v = (v(sense_p) + v(sense_n)) / 2 at the mean levels (V); the dividers' power
            v(pad) x i(pin) of both pads (W).
  tau       pd_step.sp: the pads stepped from data 0 to data 1 (15 ps ramp at t0). With x = 1e-3,
                t_x = the time from t0 after which |out(t) - out_1| <= x |out_1 - out_0|
                tau = t_x / ln(1 / x)                                   (s; settle_tau)
            the single pole with the same time to 0.1 %: for the network's two poles this tau is
            the longer of the pole time constants with a margin, so the logic's 9.5 tau covers its
            settling (9.5 tau / 1.28 ns word cycles, the SETTLE register's pd field).
  ripple    pd_ripple.sp: 1100 on the pads (6.25 GHz fundamental, the worst of the patterns: its
            fundamental is the lowest), from the pads' mean levels: the peak-to-peak of out about
            its trend (the straight line through its period means) over the last four periods
            (V; ripple_pp). Judged against a tenth of one trim step's reading:
                reading = sense_gain 2 amp_v / T x 1 ps  (T = 160 ps: 1 ps of edge moves the mean
                                                          of the pads' difference by 2 amp / T ps)
  pattern   pd_ripple.sp again with the high time 80 +- 2 ps (its falls moved; each run from its
            pattern's mean): (mean out(+2 ps) - mean out(-2 ps)) / 4 ps, the means over the last
            four periods (V/ps; pattern_reading), against the model's sense_gain 2 amp / T.
  kick      pd_kick.sp: the pads at their mean levels, apart by KICK_PAD_VD_FRACTION of a trim step
            (one step's reading at cmp), one strobe at 0.5 ns: out and the inputs' common mode less
            their levels before the strobe; their peaks, and the times from the strobe's rise after
            which out stays within a tenth of a trim step's reading of its level and the common
            mode within CM_BAND_V of its own (kickback); cmp's supply power over the last 5 ns
            (between decisions: the latch set, the strobe low).
  load      pd_load.sp: an ideal source at pad_p's mean level with an AC unit, pad_n held at its
            own: R_dc = v / i (ohm); at 0.1, 6.25 and 12.5 GHz, Y = i / v,
                C = Im(Y) / (2 pi f),   R_par = 1 / Re(Y)                (admittance)
            and |out / v(pad_p)| (the network's transfer, V/V).
  cmp offset  pd_cmp_offset.sp: bisection on the pads' difference (pads at their mean levels, the
            network in place), one strobe a trial from the operating point; vd read at cmp's
            inputs just before the strobe, the held decision after it:
                vos = (max vd of the trials deciding 0 + min vd of those deciding 1) / 2
            (rcal_bench.offset_from_trials). With a seed, phase_det is the seed's copy:
            bandboost.mismatch.seeded on phase_det, domain phase_det, exactly as the lane draws it
            (the draws depend on the seed, the domain and the instance's path inside it only).

Usage:
    python3 benches/blocks/pd_bench.py --corner ss --out build/run/pd/ss [--seeds 1 2 3 4 5]
        [--term-code N] [--wire-scale 2]

Decks take `.param` defaults and the run's values on ngspice's command line (-D pd_NAME=value:
alterparam for a .param, `set` for a control number); the script never edits a deck's text.
CPU (ngspice, one thread, at ss on this machine, the bench of c245df6 beside a tt run): levels
0.2 s, dc 0.2 s, step 3.2 s, ripple 4 s and the two pattern runs 7.5 s, kick 6.1 s, load 0.1 s, a
comparator offset 9 s (12 trials; 54.0 s for the nominal and five seeds): `detector` costs about
17 CPU-s a corner and `cmp_offset_v` about 9 a seed; the whole report with five seeds 76 CPU-s
(tt without seeds 32, ff 48). The step and ripple decks keep ngspice's default
tolerances: with reltol 1e-6 (and abstol 1e-15, vntol 1e-9) at tt they read the same tau within
0.002 ns and the same ripple within 0.001 uV, for 106 and 103 CPU-s against 3.9 and 4.5.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import rawfile, slots, spice  # noqa: E402

DECKS = Path(__file__).resolve().parent

PERIOD_S = 160e-12          # the 4-UI training pattern's period (the quarter-rate clock)
WORD_CYCLE_S = 1.28e-9      # the logic's word clock, 781.25 MHz
SETTLE_TAUS = 9.5           # the logic waits this many taus after a change (the corrector's rule)
SETTLE_FIELD_MAX = 255      # the SETTLE register's pd field, word cycles
TRIM_STEP_PS = 1.0          # one trim step at the pad, about 1 ps at ss (the delay tables)
TERM_CODES = {"tt": 15, "ss": 25, "ff": 7}  # the termination codes the calibration finds at each corner
CMP_INPUT_RANGE_V = (0.25, 0.40)  # cmp's input common-mode range (its header)
LEAVES = ("pd_sense", "cmp")
DRIVER_LEAVES = ("predrv", "dcdrv", "booster", "term", "pad_esd", "tcoil", "bias")

STEP_FRACTION = 1e-3        # tau from the time to 0.1 % of the step
STEP_T0_S = 0.2e-9 + 7.5e-12  # pd_step.sp's step: t0 and half its 15 ps ramp
RIPPLE_PERIODS = 4
KICK_STROBE_S = 0.5e-9      # pd_kick.sp's ts
KICK_POWER_S = 5e-9         # cmp's supply power: the mean over the kick run's last 5 ns
# The common mode's band after a kick: cmp's offset moves by about 0.017 mV a mV of its inputs'
# common mode (seed 4 at ss: -5.33, -4.93, -4.61 mV at 0.287, 0.308, 0.329 V; bisections of this
# bench with the pads' levels moved by -40, 0, +40 mV, scratch runs of 2026-12-21 on the tree of
# 2a97c33, transistors), so 1 mV moves it by a sixth of a tenth of a trim step's reading.
CM_BAND_V = 1e-3
CMP_PAD_BRACKET_V = 0.024   # the bisection's ends on the pads' difference: about +-12.6 mV at cmp
CMP_TRIALS = 12             # 2 ends and 10 halvings: a final interval of 48 mV / 1024 at the pads
TIMEOUT_S = 900
SIGNAL_TOL = 1e-9           # V: levels equal within this are "the same" in the checks below


class BenchError(RuntimeError):
    """A run or a figure that can't be made."""


# ---------------------------------------------------------------- results

@dataclass(frozen=True)
class PadLevels:
    """The pads' levels in the training state (V): pad_p and pad_n with the data at 1 and at 0."""

    corner: str
    term_code: int
    p_one_v: float
    n_one_v: float
    p_zero_v: float
    n_zero_v: float

    def __post_init__(self):
        vals = (self.p_one_v, self.n_one_v, self.p_zero_v, self.n_zero_v)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and 0.0 < v < 1.0 for v in vals):
            raise BenchError(f"pad levels {vals!r} are not levels of a 0.7 V supply")
        if not (self.p_one_v - self.n_one_v > 0.01 and self.n_zero_v - self.p_zero_v > 0.01):
            raise BenchError("the pads do not follow the data (pad_p above pad_n at 1, below at 0)")

    @property
    def amp_v(self) -> float:
        """Half the pads' differential swing (V): (vd(1) - vd(0)) / 2."""
        return ((self.p_one_v - self.n_one_v) - (self.p_zero_v - self.n_zero_v)) / 2

    @property
    def cm_v(self) -> float:
        """The pads' common mode (V), the mean of the four levels."""
        return (self.p_one_v + self.n_one_v + self.p_zero_v + self.n_zero_v) / 4

    def defines(self) -> dict[str, float]:
        return {"vp1": self.p_one_v, "vn1": self.n_one_v, "vp0": self.p_zero_v, "vn0": self.n_zero_v}


@dataclass(frozen=True)
class Detector:
    """The UI detector's figures at one corner (transistors for cmp, the network as drawn).

    sense_gain: DC (out_p - out_n) / (pad_p - pad_n), V/V; sense_offset_v: out_p - out_n at zero pad
    difference (V); cmp_offset_v: input-referred, pe = 1 when v(out_p) - v(out_n) > cmp_offset_v;
    tau_ns: the differential settling time constant at cmp's inputs (t_0.1% / ln 1000); ripple_mv:
    peak-to-peak at cmp's inputs on 1100 at the corner's pad swing; cm_v: cmp's input common mode.
    """

    corner: str
    seed: int | None
    sense_gain: float
    sense_offset_v: float
    cmp_offset_v: float
    tau_ns: float
    ripple_mv: float
    cm_v: float

    def __post_init__(self):
        if self.seed is not None and (not isinstance(self.seed, int) or self.seed < 0):
            raise ValueError(f"a seed is a non-negative integer or None, not {self.seed!r}")
        if not (math.isfinite(self.sense_gain) and 0 < self.sense_gain < 1):
            raise ValueError(f"sense_gain must lie in (0, 1) (a passive divider), not {self.sense_gain!r}")
        for name in ("sense_offset_v", "cmp_offset_v"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")
        if not (math.isfinite(self.tau_ns) and self.tau_ns > 0):
            raise ValueError(f"tau_ns must be positive, not {self.tau_ns!r}")
        if not (math.isfinite(self.ripple_mv) and self.ripple_mv >= 0):
            raise ValueError(f"ripple_mv must be non-negative, not {self.ripple_mv!r}")
        if not (math.isfinite(self.cm_v) and 0 < self.cm_v < 1):
            raise ValueError(f"cm_v {self.cm_v!r} is not a common mode of a 0.7 V supply")


@dataclass(frozen=True)
class Kick:
    """cmp's kick-back at a strobe: peaks of the disturbance of out (differential) and of the inputs'
    common mode (V, signed: the value of largest magnitude), and the times from the strobe's rise
    after which out stays within band_v and the common mode within cm_band_v (s)."""

    vd_peak_v: float
    cm_peak_v: float
    settle_s: float
    band_v: float
    cm_settle_s: float = math.nan
    cm_band_v: float = math.nan


@dataclass(frozen=True)
class Load:
    """phase_det's load on a pad: DC resistance (ohm), and C (F) and parallel R (ohm) at each
    frequency (Hz); the network's transfer |out / v(pad_p)| there."""

    rdc_ohm: float
    c_f: dict
    rpar_ohm: dict
    h: dict


# ---------------------------------------------------------------- measurements (pure)

def gain_offset(pad_vd: dict, out_vd: dict) -> tuple[float, float]:
    """sense_gain = (out[one] - out[zero]) / (pad[one] - pad[zero]) (V/V) and
    sense_offset_v = out[mid] - gain pad[mid] (V), of the three DC states one, zero, mid.
    A garbled input (a state missing, a value not finite, no pad difference between the states, a
    middle state not between the two or off the line through them by more than 1 % of the swing
    at the output: a network that is not linear) raises BenchError."""
    states = ("one", "zero", "mid")
    try:
        p = {s: float(pad_vd[s]) for s in states}
        o = {s: float(out_vd[s]) for s in states}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the DC states one, zero, mid: {error}") from error
    if not all(math.isfinite(v) for v in (*p.values(), *o.values())):
        raise BenchError("a DC level is not finite")
    dp = p["one"] - p["zero"]
    if abs(dp) < 1e-3:
        raise BenchError(f"the pads' difference moves by {dp * 1e3:.3g} mV between data 1 and 0")
    gain = (o["one"] - o["zero"]) / dp
    if not min(p["one"], p["zero"]) <= p["mid"] <= max(p["one"], p["zero"]):
        raise BenchError("the middle state's pad difference is not between data 1's and data 0's")
    line = o["zero"] + gain * (p["mid"] - p["zero"])
    if abs(o["mid"] - line) > 0.01 * abs(o["one"] - o["zero"]):
        raise BenchError(f"the middle state lies {(o['mid'] - line) * 1e3:.3g} mV off the line: not linear")
    return float(gain), float(o["mid"] - gain * p["mid"])


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise BenchError("a waveform needs matching time and value vectors of four points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("a waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("a waveform's time does not rise")
    return t, v


def settle_tau(t, v, t_step: float, v_final: float, frac: float = STEP_FRACTION) -> float:
    """tau = t_x / ln(1 / x) (s): t_x the time from t_step after which |v - v_final| stays within
    x |v_final - v(t_step)| (x = frac), interpolated between the last point outside and the next.
    A step below 1 mV, no point before t_step, or a waveform still outside the band over the last
    tenth of its span raise BenchError."""
    t, v = _waveform(t, v)
    if not 0 < frac < 1:
        raise BenchError("the band is a fraction of the step")
    before = t <= t_step
    if not before.any():
        raise BenchError("no point before the step")
    v0 = float(v[before][-1])
    step = v_final - v0
    if abs(step) < 1e-3:
        raise BenchError(f"a step of {step * 1e3:.3g} mV is too small to time")
    err = np.abs(v - v_final) / abs(step)
    after = np.nonzero(t > t_step)[0]
    out = after[err[after] > frac]
    if out.size == 0:
        raise BenchError("the waveform is inside the band from the step on: no settling to time")
    j = int(out[-1])
    if j + 1 >= t.size or t[j] > t[-1] - 0.1 * (t[-1] - t_step):
        raise BenchError(f"the waveform does not settle within {frac:g} of the step before the run ends")
    e0, e1 = err[j], err[j + 1]
    t_cross = t[j] + (e0 - frac) / (e0 - e1) * (t[j + 1] - t[j])
    return float((t_cross - t_step) / math.log(1.0 / frac))


def period_means(t, v, t0: float, n: int, period: float = PERIOD_S) -> tuple[np.ndarray, np.ndarray]:
    """Centres (s) and means (trapezoidal) of v over n whole periods from t0."""
    t, v = _waveform(t, v)
    if n < 1 or t0 < t[0] - 1e-15 or t0 + n * period > t[-1] + 1e-15:
        raise BenchError(f"{n} periods from {t0:.4g} s do not lie inside the waveform")
    centres, means = [], []
    for j in range(n):
        a, b = t0 + j * period, t0 + (j + 1) * period
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        centres.append((a + b) / 2)
        means.append(np.trapezoid(vv, tt) / period)
    return np.array(centres), np.array(means)


def ripple_pp(t, v, t_end: float | None = None, periods: int = RIPPLE_PERIODS, period: float = PERIOD_S) -> float:
    """Peak-to-peak of v about its trend over the last `periods` periods before t_end (default:
    the waveform's end), V: v less the straight line through its period means, max - min."""
    t, v = _waveform(t, v)
    if periods < 2:
        raise BenchError("the ripple needs two periods or more")
    end = t[-1] if t_end is None else float(t_end)
    t0 = end - periods * period
    tc, m = period_means(t, v, t0, periods, period)
    keep = (t >= t0) & (t <= end)
    if np.count_nonzero(keep) < 8 * periods:
        raise BenchError("too few points a period to read a ripple")
    slope, icept = np.polyfit(tc, m, 1)
    rest = v[keep] - (slope * t[keep] + icept)
    return float(np.max(rest) - np.min(rest))


def rising_crossing(t, v, level: float) -> float:
    """The first time (s) v rises through level (linear interpolation); none raises BenchError."""
    t, v = _waveform(t, v)
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    if idx.size == 0:
        raise BenchError(f"the waveform never rises through {level:.4g}")
    k = int(idx[0])
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def _last_exit(t, d, after, band: float, what: str) -> float:
    """The time (s) after which |d| stays within band among the points `after` (interpolated; the
    first of them when it never leaves it); still outside over the last tenth of the run raises."""
    out = after[np.abs(d[after]) > band]
    if not out.size:
        return float(t[after[0]])
    j = int(out[-1])
    if j + 1 >= t.size or t[j] > t[-1] - 0.1 * (t[-1] - t[after[0]]):
        raise BenchError(f"the kick-back's {what} has not settled within its band when the run ends")
    e0, e1 = abs(d[j]), abs(d[j + 1])
    return float(t[j] + (e0 - band) / (e0 - e1) * (t[j + 1] - t[j]))


def kickback(t, vd, cm, t_strobe: float, band_v: float, cm_band_v: float = CM_BAND_V,
             baseline_s: float = 0.2e-9) -> Kick:
    """The disturbance of vd and cm from their means over [t_strobe - baseline_s, t_strobe): the
    signed peaks after t_strobe, and the times from t_strobe after which |vd - its level| stays
    within band_v and |cm - its level| within cm_band_v (0 when it never leaves it). A disturbance
    still outside its band over the last tenth of the run, or no baseline, raise BenchError."""
    t, vd = _waveform(t, vd)
    _, cm = _waveform(t, cm)
    if not (band_v > 0 and cm_band_v > 0):
        raise BenchError("the bands must be positive")
    base = (t >= t_strobe - baseline_s) & (t < t_strobe)
    if np.count_nonzero(base) < 2:
        raise BenchError("no baseline before the strobe")
    d = vd - float(np.mean(vd[base]))
    c = cm - float(np.mean(cm[base]))
    after = np.nonzero(t >= t_strobe)[0]
    if after.size < 4:
        raise BenchError("no waveform after the strobe")
    kd = after[np.argmax(np.abs(d[after]))]
    kc = after[np.argmax(np.abs(c[after]))]
    settle = _last_exit(t, d, after, band_v, "difference") - t_strobe
    cm_settle = _last_exit(t, c, after, cm_band_v, "common mode") - t_strobe
    return Kick(float(d[kd]), float(c[kc]), max(0.0, settle), float(band_v), max(0.0, cm_settle), float(cm_band_v))


def mean_power(t, i_supply, vdd: float, t0: float) -> float:
    """vdd x the mean current the supply source delivers from t0 to the end (W; ngspice's sign: a
    source's current is negative when it delivers)."""
    t, i = _waveform(t, i_supply)
    keep = t >= t0
    if np.count_nonzero(keep) < 2 or not vdd > 0:
        raise BenchError("no supply current to average")
    tk = t[keep]
    return float(-np.trapezoid(i[keep], tk) / (tk[-1] - tk[0]) * vdd)


def admittance(g_s: float, b_s: float, f_hz: float) -> tuple[float, float]:
    """(C, R_par) of an admittance Y = G + jB at f: C = B / (2 pi f) (F), R_par = 1 / G (ohm)."""
    if not all(math.isfinite(x) for x in (g_s, b_s, f_hz)) or not f_hz > 0:
        raise BenchError("an admittance needs finite G, B and a positive frequency")
    if not g_s > 0:
        raise BenchError(f"a passive load has G > 0, not {g_s!r}")
    return b_s / (2 * math.pi * f_hz), 1.0 / g_s


def trim_step_reading_v(sense_gain: float, amp_v: float, step_ps: float = TRIM_STEP_PS) -> float:
    """The reading at cmp of one trim step (V): 1 ps of edge moves the pads' mean difference by
    2 amp / T (the corrector's mean(P) = dc + amp (2 H / T - 1)), times the network's gain."""
    if not (sense_gain > 0 and amp_v > 0 and step_ps > 0):
        raise BenchError("the reading needs a positive gain, swing and step")
    return sense_gain * 2 * amp_v / (PERIOD_S * 1e12) * step_ps


def settle_cycles(tau_s: float) -> int:
    """Word cycles the logic waits for SETTLE_TAUS taus: ceil(9.5 tau / 1.28 ns)."""
    if not tau_s > 0:
        raise BenchError("a positive tau")
    return int(math.ceil(SETTLE_TAUS * tau_s / WORD_CYCLE_S - 1e-9))


def offset_from_trials(vd_v, out_v, vdd: float) -> float:
    """vos = (max vd of the trials deciding 0 + min vd of those deciding 1) / 2 (V), as
    rcal_bench.offset_from_trials (its checks: outputs at a logic level, both decisions held,
    monotonic)."""
    from benches.blocks import rcal_bench

    try:
        return rcal_bench.offset_from_trials(list(vd_v), list(out_v), vdd)
    except ValueError as error:
        raise BenchError(str(error)) from error


# ---------------------------------------------------------------- runs

CPU_S: dict[str, float] = {}  # ngspice CPU seconds of this process's runs, by deck (for the report)


def run_deck(folder: Path, deck: str, defines: dict[str, float] | None = None,
             expect: list[str] | None = None, timeout_s: float = TIMEOUT_S) -> dict[str, float]:
    """Place a deck of benches/blocks in the run folder and run `ngspice -b -D pd_NAME=value ... deck`;
    returns its figures. The log is judged as bandboost.spice.run judges it (spice.check_log: an
    error, an abort or a failed measure raises spice.SpiceError; so does a missing figure)."""
    folder = Path(folder)
    spice.place_deck(folder, deck, (DECKS / deck).read_text())
    args = ["ngspice", "-b"]
    for name, value in (defines or {}).items():
        if not re.fullmatch(r"[a-z0-9_]+", name) or not math.isfinite(float(value)):
            raise BenchError(f"a command-line value {name}={value!r}")
        args.append(f"--define=pd_{name}={float(value):.9g}")
    args.append(deck)
    log_path = folder / (Path(deck).stem + ".log")
    with slots.slot():
        proc = spice.run_child(args, folder, timeout_s, env=os.environ | {"OMP_NUM_THREADS": "1"})
    CPU_S[deck] = CPU_S.get(deck, 0.0) + proc.cpu_s  # this run's own CPU (os.wait4), not its neighbours'
    log, notes = proc.stdout.decode(errors="replace"), proc.stderr.decode(errors="replace")
    spice.write_log(log_path, log, notes, proc, head=" ".join(args) + "\n")
    if proc.timed_out:
        raise spice.SpiceError(f"{deck}: ngspice ran past {timeout_s:g} s; see {log_path}")
    if proc.returncode != 0:
        raise spice.SpiceError(f"{deck}: ngspice exited {proc.returncode}; see {log_path}")
    spice.check_log(log + "\n" + notes, str(log_path))
    figs = spice.figures(log)
    missing = [n for n in (expect or []) if n not in figs]
    if missing:
        raise spice.SpiceError(f"{deck}: no figure {', '.join(missing)} in {log_path}")
    return figs


def write_dut(folder: Path, seed: int | None) -> str:
    """Write dut.spice: subcircuit pd_dut (pad_p pad_n strobe pe vdd vss) around phase_det, or
    around the seed's copy of it (bandboost.mismatch.seeded on phase_det, domain phase_det, on the
    run folder's cells and circuits/phase_det.sp). Returns the name pd_dut instantiates."""
    folder = Path(folder)
    top, copies = "phase_det", ""
    if seed is not None:
        from bandboost import mismatch

        if not isinstance(seed, (int, np.integer)) or seed < 0:
            raise BenchError(f"a seed is a non-negative integer, not {seed!r}")
        full = (folder / "cells.spice").read_text() + "\n" + (ROOT / "circuits" / "phase_det.sp").read_text()
        copies, top = mismatch.seeded(full, "phase_det", int(seed), domains=("phase_det",))
    text = (f"* generated by benches/blocks/pd_bench.py (write_dut, seed {seed}); not committed\n" + copies
            + f"\n.subckt pd_dut pad_p pad_n strobe pe vdd vss\nXpdet pad_p pad_n strobe pe vdd vss {top}\n"
            + ".ends pd_dut\n")
    (folder / "dut.spice").write_text(text)
    return top


def prepare(folder: Path, corner: str, seed: int | None = None, wire_scale: float | None = None) -> Path:
    """A run folder for phase_det's decks (header, cells pd_sense and cmp, dut.spice)."""
    folder = spice.prepare(Path(folder), corner, list(LEAVES), wire_scale=wire_scale)
    write_dut(folder, seed)
    return folder


def corner_vdd(corner: str) -> float:
    from bandboost import corners

    table = corners.corners()
    if corner not in table:
        raise BenchError(f"no corner {corner!r} in the limits")
    return table[corner].vdd


def pad_levels(folder: Path, corner: str, term_code: int | None = None,
               wire_scale: float | None = None) -> PadLevels:
    """The pads' levels in the training state at the corner (pd_pads_op.sp)."""
    code = TERM_CODES.get(corner) if term_code is None else int(term_code)
    if code is None or not 0 <= code <= 31:
        raise BenchError(f"no termination code for corner {corner!r}: give term_code")
    run_folder = spice.prepare(Path(folder) / "levels", corner, list(DRIVER_LEAVES), wire_scale=wire_scale)
    names = ["pd_pads_p_one_v", "pd_pads_n_one_v", "pd_pads_p_zero_v", "pd_pads_n_zero_v"]
    figs = run_deck(run_folder, "pd_pads_op.sp", {"tcode": code}, expect=names)
    return PadLevels(corner, code, *(figs[n] for n in names))


@dataclass(frozen=True)
class DcFigures:
    sense_gain: float
    sense_offset_v: float
    cm_v: float
    pad_vd_v: dict
    out_vd_v: dict
    pads_power_w: float


def dc_run(folder: Path, levels: PadLevels) -> DcFigures:
    """pd_dc.sp in a prepared run folder."""
    states = ("one", "zero", "mid")
    expect = [f"pd_dc_{k}_vd_v_{s}" for k in ("pad", "out") for s in states]
    expect += ["pd_dc_out_cm_v_mid", "pd_dc_pads_power_w_mid"]
    figs = run_deck(folder, "pd_dc.sp", levels.defines(), expect)
    pad = {s: figs[f"pd_dc_pad_vd_v_{s}"] for s in states}
    out = {s: figs[f"pd_dc_out_vd_v_{s}"] for s in states}
    gain, offset = gain_offset(pad, out)
    return DcFigures(gain, offset, figs["pd_dc_out_cm_v_mid"], pad, out, figs["pd_dc_pads_power_w_mid"])


def _out(raw) -> np.ndarray:
    return (raw.vec("v(xdut.xpdet.sense_p)") - raw.vec("v(xdut.xpdet.sense_n)")).real


def step_run(folder: Path, levels: PadLevels, dc: DcFigures) -> float:
    """tau (s) from pd_step.sp; the final level is pd_dc's out at data 1, and the run's level
    before the step must be pd_dc's at data 0."""
    run_deck(folder, "pd_step.sp", levels.defines(), ["pd_step_done"])
    raw = rawfile.read(Path(folder) / "pd_step.raw")
    t, out = raw.time, _out(raw)
    step = dc.out_vd_v["one"] - dc.out_vd_v["zero"]
    if abs(out[0] - dc.out_vd_v["zero"]) > 1e-3 * abs(step):
        raise BenchError(f"the step run starts {(out[0] - dc.out_vd_v['zero']) * 1e3:.3g} mV off the DC level of data 0")
    return settle_tau(t, out, STEP_T0_S, dc.out_vd_v["one"])


def ripple_run(folder: Path, levels: PadLevels) -> float:
    """The ripple (V peak-to-peak) at cmp's inputs on 1100, pd_ripple.sp."""
    run_deck(folder, "pd_ripple.sp", levels.defines(), ["pd_ripple_done"])
    raw = rawfile.read(Path(folder) / "pd_ripple.raw")
    return ripple_pp(raw.time, _out(raw))


PATTERN_DH_S = 2e-12  # the pattern runs' high time 80 ps +- 2 ps


def mean_of_last_periods(t, v, periods: int = RIPPLE_PERIODS, period: float = PERIOD_S) -> float:
    """The mean (V) of v over its last whole periods (trapezoidal, period by period)."""
    t, v = _waveform(t, v)
    _, m = period_means(t, v, t[-1] - periods * period, periods, period)
    return float(np.mean(m))


def pattern_reading(folder: Path, corner: str, levels: PadLevels, wire_scale: float | None = None) -> float:
    """The network's reading of the pattern's high time on 1100 (V/s): pd_ripple.sp with the high
    time 80 ps + and - PATTERN_DH_S, each from its own mean,
        reading = (mean_out(+dh) - mean_out(-dh)) / (2 dh)
    (the means over the last four periods); the corrector's model takes sense_gain x 2 amp / T."""
    means = {}
    for sign, tag in ((1, "p"), (-1, "m")):
        run_folder = prepare(Path(folder) / f"pattern_{tag}", corner, None, wire_scale)
        run_deck(run_folder, "pd_ripple.sp", levels.defines() | {"dh": sign * PATTERN_DH_S}, ["pd_ripple_done"])
        raw = rawfile.read(run_folder / "pd_ripple.raw")
        means[sign] = mean_of_last_periods(raw.time, _out(raw))
    return (means[1] - means[-1]) / (2 * PATTERN_DH_S)


def kick_run(folder: Path, levels: PadLevels, dc: DcFigures, vdd: float) -> tuple[Kick, float]:
    """cmp's kick-back (pd_kick.sp) with the pads one trim step's reading apart at cmp, the band a
    tenth of that reading; and cmp's supply power between decisions (W)."""
    reading = trim_step_reading_v(dc.sense_gain, levels.amp_v)
    run_deck(folder, "pd_kick.sp", levels.defines() | {"vdp": reading / dc.sense_gain}, ["pd_kick_done"])
    raw = rawfile.read(Path(folder) / "pd_kick.raw")
    t = raw.time
    sp, sn = raw.vec("v(xdut.xpdet.sense_p)").real, raw.vec("v(xdut.xpdet.sense_n)").real
    t_strobe = rising_crossing(t, raw.vec("v(strobe)").real, vdd / 2)
    if abs(t_strobe - KICK_STROBE_S) > 0.1e-9:
        raise BenchError(f"the strobe rises at {t_strobe * 1e9:.3f} ns, not near {KICK_STROBE_S * 1e9:g} ns")
    kick = kickback(t, sp - sn, (sp + sn) / 2, t_strobe, 0.1 * reading)
    return kick, mean_power(t, raw.vec("i(vdd)").real, vdd, t[-1] - KICK_POWER_S)


LOAD_FREQS = {"0g1": 0.1e9, "6g25": 6.25e9, "12g5": 12.5e9}


def load_run(folder: Path, levels: PadLevels) -> Load:
    """phase_det's load on pad_p (pd_load.sp)."""
    expect = ["pd_load_rdc_ohm"] + [f"pd_load_{k}_{f}" for f in LOAD_FREQS for k in ("g_s", "b_s", "h")]
    figs = run_deck(folder, "pd_load.sp", levels.defines(), expect)
    c, r, h = {}, {}, {}
    for tag, f in LOAD_FREQS.items():
        c[f], r[f] = admittance(figs[f"pd_load_g_s_{tag}"], figs[f"pd_load_b_s_{tag}"], f)
        h[f] = figs[f"pd_load_h_{tag}"]
    return Load(figs["pd_load_rdc_ohm"], c, r, h)


def cmp_offset_run(folder: Path, levels: PadLevels, vdd: float) -> float:
    """The bisection (pd_cmp_offset.sp) in a prepared run folder (its dut.spice: nominal or a seed's)."""
    expect = [f"cmp_trial_{k}_v_{j}" for k in ("vd", "out") for j in range(2)]
    figs = run_deck(folder, "pd_cmp_offset.sp",
                    levels.defines() | {"lo": -CMP_PAD_BRACKET_V, "hi": CMP_PAD_BRACKET_V, "trials": CMP_TRIALS},
                    expect)
    if figs.get("cmp_bracket_failed"):
        raise BenchError(f"{folder}: the offset lies outside the bracket of +-{CMP_PAD_BRACKET_V * 1e3:g} mV at the pads")
    vd, out = [], []
    for j in range(CMP_TRIALS):
        a, b = f"cmp_trial_vd_v_{j}", f"cmp_trial_out_v_{j}"
        if a not in figs or b not in figs:
            raise BenchError(f"{folder}: no figure {a if a not in figs else b}: the bisection stopped early")
        vd.append(figs[a])
        out.append(figs[b])
    return offset_from_trials(vd, out, vdd)


# ---------------------------------------------------------------- the API

def cmp_offset_v(folder: Path, corner: str, seed: int | None, wire_scale: float | None = None,
                 levels: PadLevels | None = None) -> float:
    """The input-referred offset (V) of phase_det's cmp with the seed's draws (seed None: no
    mismatch), in phase_det at the pads' mean levels at the corner (pad_levels, unless given)."""
    folder = Path(folder)
    if levels is None:
        levels = pad_levels(folder, corner, wire_scale=wire_scale)
    tag = "nominal" if seed is None else f"seed_{int(seed)}"
    run_folder = prepare(folder / f"cmp_offset_{tag}", corner, seed, wire_scale)
    return cmp_offset_run(run_folder, levels, corner_vdd(corner))


def detector(folder: Path, corner: str, wire_scale: float | None = None, term_code: int | None = None,
             levels: PadLevels | None = None) -> Detector:
    """The detector at the corner, no mismatch: the pads' levels, then phase_det's DC gain, offset
    and common mode, its step's tau, its ripple on 1100 and its comparator's offset."""
    folder = Path(folder)
    if levels is None:
        levels = pad_levels(folder, corner, term_code, wire_scale)
    run_folder = prepare(folder / "detector", corner, None, wire_scale)
    dc = dc_run(run_folder, levels)
    tau_s = step_run(run_folder, levels, dc)
    ripple_v = ripple_run(run_folder, levels)
    vos = cmp_offset_v(folder, corner, None, wire_scale, levels)
    return Detector(corner=corner, seed=None, sense_gain=dc.sense_gain, sense_offset_v=dc.sense_offset_v,
                    cmp_offset_v=vos, tau_ns=tau_s * 1e9, ripple_mv=ripple_v * 1e3, cm_v=dc.cm_v)


def save(det: Detector, path: Path) -> None:
    """A Detector as JSON (a generated file, never committed)."""
    d = asdict(det)
    d["generated"] = "by benches/blocks/pd_bench.py (transistors, schematic); not committed"
    Path(path).write_text(json.dumps(d, indent=1) + "\n")


def load(path: Path) -> Detector:
    """A Detector written by save()."""
    d = json.loads(Path(path).read_text())
    d.pop("generated", None)
    return Detector(**d)


def report(folder: Path, corner: str, seeds=(), wire_scale: float | None = None,
           term_code: int | None = None) -> dict[str, float]:
    """Every figure of the bench at the corner (the printed names and units), the detector's and
    the seeds' comparator offsets with them."""
    folder = Path(folder)
    levels = pad_levels(folder, corner, term_code, wire_scale)
    det = detector(folder, corner, wire_scale, levels=levels)
    run_folder = folder / "detector"
    dc = dc_run(run_folder, levels)
    vdd = corner_vdd(corner)
    kick, cmp_power_w = kick_run(run_folder, levels, dc, vdd)
    ld = load_run(run_folder, levels)
    reading = trim_step_reading_v(dc.sense_gain, levels.amp_v)
    on_pattern = pattern_reading(folder, corner, levels, wire_scale) * 1e-12  # V/ps
    out = {
        "pd_term_code": float(levels.term_code),
        "pd_pad_cm_v": levels.cm_v,
        "pd_pad_amp_mv": levels.amp_v * 1e3,
        "pd_sense_gain": det.sense_gain,
        "pd_sense_offset_mv": det.sense_offset_v * 1e3,
        "pd_cm_v": det.cm_v,
        "pd_cm_margin_mv": min(det.cm_v - CMP_INPUT_RANGE_V[0], CMP_INPUT_RANGE_V[1] - det.cm_v) * 1e3,
        "pd_trim_step_reading_mv": reading * 1e3,
        "pd_pattern_reading_mv_per_ps": on_pattern * 1e3,
        "pd_ripple_mv": det.ripple_mv,
        "pd_ripple_of_reading": det.ripple_mv * 1e-3 / reading,
        "pd_tau_ns": det.tau_ns,
        "pd_settle_cycles": float(settle_cycles(det.tau_ns * 1e-9)),
        "pd_kick_vd_peak_mv": kick.vd_peak_v * 1e3,
        "pd_kick_cm_peak_mv": kick.cm_peak_v * 1e3,
        "pd_kick_settle_ns": kick.settle_s * 1e9,
        "pd_kick_cm_settle_ns": kick.cm_settle_s * 1e9,
        "pd_load_rdc_kohm": ld.rdc_ohm * 1e-3,
    }
    for tag, f in LOAD_FREQS.items():
        out[f"pd_load_c_ff_{tag}"] = ld.c_f[f] * 1e15
        out[f"pd_load_rpar_kohm_{tag}"] = ld.rpar_ohm[f] * 1e-3
    out["pd_sense_h_6g25"] = ld.h[LOAD_FREQS["6g25"]]
    out["pd_sense_power_uw"] = dc.pads_power_w * 1e6
    out["pd_cmp_power_uw_between_decisions"] = cmp_power_w * 1e6
    out["pd_cmp_offset_mv"] = det.cmp_offset_v * 1e3
    save(det, folder / "detector.json")
    for seed in seeds:
        out[f"pd_cmp_offset_mv_seed{int(seed)}"] = cmp_offset_v(folder, corner, int(seed), wire_scale, levels) * 1e3
    return out


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("--corner", default="ss", help="a corner of signoff/bandboost.limits.toml")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/run/pd/CORNER)")
    parser.add_argument("--seeds", type=int, nargs="*", default=[], help="mismatch seeds for cmp's offset")
    parser.add_argument("--term-code", type=int, default=None, help="termination code (default the corner's)")
    parser.add_argument("--wire-scale", type=float, default=None, help="wire_scale other than the corner's")
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build" / "run" / "pd" / args.corner)
    out = report(folder, args.corner, args.seeds, args.wire_scale, args.term_code)
    for name, value in out.items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} could not be made")
        print(f"{name} = {value:.6g}", flush=True)
    for deck, cpu in CPU_S.items():
        print(f"* ngspice CPU {deck}: {cpu:.1f} s")


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes the other benches check under one name.
    from benches.blocks import pd_bench as _package_module

    _package_module.main()
