"""The link model of bandboost-tx: the driver's measured edges to the far end, the statistical eye,
the boost code it chooses, the eye on given bits, long runs, and the chip team's Touchstone input.

The chain (SI units: V, s, Hz, ohm; impedances differential):
  driver's pad steps (StepResponse: rise and fall into the bench load, per boost code)
  -> Thevenin source: V_oc(f) = V_pad(f) (Z_b + Z_dd(f)) / Z_b                                   (1)
     Z_b the bench load (50 ohm a side: 100 ohm), Z_dd the differential impedance into the pads
  -> far end: V_far(f) = V_oc(f) H(f),  H = transfer(Sdd, 100 ohm, Z_dd, Z_fe)                      (2)
     (bandboost.channel.transfer: the reflections at both mismatched ends included), Sdd the
     channel's mixed-mode 2-port, Z_fe = 2 R / (1 + j 2 pi f R C), R = 50 ohm and C = 200 fF a side (3)
  -> far-end edge responses r(t) (0 to D) and f(t) (0 to -D): each pad edge's increments filtered by
     (1)(2) and summed again (the edges are steps; their increments have finite length)            (4)
  -> cursors rho at each sampling phase, of each edge set (7a, 7b) (precursors out to the last above
     1 % of the main cursor, post-cursors until what is left of either set is below 0.1 mV) and the
     statistical eye (bandboost.stateye, its pass over edge classes (3b)) with
     random jitter, the deterministic jitter as a dual-Dirac, and noise (Assumptions; the deterministic
     jitter by corner, STATED_DJ_S, where the run measures none)
  -> widths at the target BER by code -> the code with the widest eye, the lower on a tie            (5)
     and where no code's eye is open at the target (every width 0), the code of the lowest
     estimated BER at its best phase (its BER floor), the lower on a tie, said in one line         (5b)
     or, where each code's responses cost a transistor run, by a climb (5a): from a few codes, the
     best so far by (5b) until both its neighbours are known; the same code as (5b) over all codes
     wherever the order of (5b) rises to one peak (or plateau) and falls after it
  -> on given bits, the superposition of edge responses, each edge in the set that applies:
       v(t) = v(b_-1) + sum_k sum_x [x at k] e_x(t - kT - d_k)                                       (7)
     x one of four classes of the boundary before bit k (7c), e_x its far-end response by (4):
       (7a) the after-run set r_a, f_a: a rise after 16 zeros, a fall after 16 ones (the driver's
            steps as drv_bench cuts them, StepResponse.rise_v and fall_v);
       (7b) the after-edge set r_e, f_e: a rise that follows a fall one UI before, a fall that
            follows a rise: the isolated bit's pad waveform w of ...000 1 000... (...111 0 111...)
            less the after-run response of its first edge, f_e(t) = w(t + T) - v_low - r_a(t + T - d),
            d that first edge's offset from its slot boundary (StepResponse.rise_edge_v, fall_edge_v;
            benches/blocks/drv_bench.py step_response);
       (7c) a rise or fall at k takes the after-edge set where b_{k-1} != b_{k-2} (a transition at
            k - 1), else the after-run set (edge_classes); so an isolated bit (...000 1 000...) is
            the driver's own waveform by construction, a 16-bit run is too, and a 1010 run is the
            superposition of after-edge steps, exact to the extent that the driver's memory of
            earlier edges is one UI long (the rest of (7) is linear);
       (7d) d_k the offset of bit k's UI boundary: with the lane's four UI widths w_0..w_3 (UI slot q
            from q<q>, their sum 4 T), UI slot q starts at P_q = w_0 + .. + w_(q-1), d = P_q - q T less
            the mean of the four, and sent bit s sits in slot (first_slot + s) mod 4 (LaneWidths:
            the widths, their source, the slot of the first sent bit); 0 where no widths are given
            (the even grid: the blocks stage and the statistical eye, whose deterministic jitter is
            the stated dual-Dirac);
       (7e) the lane's bits: zeros for the far end's whole memory, then the sent pattern from its
            first bit (lane_sent_eye_height; the counted bits are sent bits first_index ..), or a
            pattern taken as periodic (lane_eye_height)
     the lane's eye height from (7) by bandboost.eye.eye_from_bits at the 0 V threshold, and
     model_error_pct = |model - transistors| / transistors x 100
  -> long runs: (7) sampled at the statistical eye's phase + tau_n + d_n, tau_n ~ N(0, 0.4 ps) and
     d_n = +-DJ/2 with probability 1/2 each, plus N(0, 0.5 mV) noise from a seeded generator, decided
     at 0 V and compared with the bits; the error count is the model's estimate
The half-rate mode (12.5 Gb/s NRZ on the same 6.25 GHz clocks; CTRL bit 8, `half`): each bit fills two
of mux4's 40 ps slots (d0 = d1, d2 = d3), so only the rises of ck0 and ck180 make data edges.
  (10a) the mode's bit period T_m = 80 ps (MODE_BIT_S). The driver's steps are cut by the boost runs
        on their 25 Gb/s pattern, with the pin half high where they stand for the mode (the
        pre-driver's mode cut on: benches/model_bench.py driver_inputs(..., half=1), drv_bench's
        boost_half_K / boost_short_half_K): their checks, their record and their closure (6) are in
        40 ps slots (UI_S), and the far end (4) is the same; only the bits' spacing is T_m (mode_far_end)
  (10b) the edge sets by (7c) on the slot stream: an edge at a mode boundary (slot 0 or 2) follows two
        slots of one bit, a slot with no transition, so every edge of the mode takes the after-run set
        (7a); the after-edge set (7b), a memory of an edge one slot (40 ps) before, never applies. On
        the mode's bits this is (7) with T_m and the after-run set alone, and the statistical eye's (1)
        (bandboost.stateye) with T = T_m. The driver's memory of an edge two slots (80 ps) before is
        not measured by the boost runs and is taken as none (the model's approximation in the mode):
        applying the 40 ps after-edge set at 80 ps instead, the bound on that memory, moves the eyes of
        the blocks stages' full boost runs of eb30fc4's CI run (transistors' steps, the model) by -0.063
        to +0.035 UI (ff code 5, tt code 7) and -2.9 to +0.6 mV (ff code 4, ss code 7), and would move
        the mode's choice from 6 to 7 at every corner. Against the transistors at 12.5 Gb/s with the
        driver as at 25 Gb/s (drv_bench's mode PRBS runs, drv_prbs.sp with each PRBS7 bit in two slots
        and the pre-driver's mode cut off, tt, termination 15, 2026-12-21, transistors), the pads'
        waveform through (1)(2) reads a far-end eye of 243.37 / 166.54 mV at codes 6 / 3 and the
        model's superposed steps of the blocks stage at tt of eb30fc4's CI run 238.58 / 159.62 mV
        (-1.97 / -4.16 %): the after-run set alone holds at 80 ps. The pre-driver's mode cut (its pin
        half) changes the mode's edges (failure note 176), so the mode's figures take the boost runs
        with the pin high (failure note 180)
  (10c) the mode's two UI widths W_0 (ck0's rise to ck180's: slots 0 and 1) and W_1 (ck180's rise to the
        next ck0's), W_0 + W_1 = 2 T_m; mode UI q starts at Q_q (Q_0 = 0, Q_1 = W_0), d_q = Q_q - q T_m
        less the mean of the two, and sent bit s sits in mode UI (first_slot + s) mod 2 (ModeWidths;
        from the lane's four widths, W_0 = w_0 + w_1 and W_1 = w_2 + w_3; mode_offsets); 0 where no
        widths are given (the blocks stage, whose deterministic jitter is the stated dual-Dirac)
  (10d) the statistical eye at the target BER with the corner's assumptions as at 25 Gb/s (the same
        random jitter, noise and stated deterministic jitter, STATED_DJ_S: the worst seed's four-UI
        spread, which bounds the two mode edges' error too, stateye (9)); the choice by (5b), the climb
        by (5a) from MODE_CLIMB_START; the lane's eye (7e) with T_m and (10c) (mode_lane_sent_eye_height).
        On the lane deck in the mode at tt (a scratch run of 2026-12-21: termination 15, boost 6, trims
        16/11/16/11, ck90 and ck270 4 ps late, the driver without the pre-driver's mode cut, 254 counted
        bits from sent bit 63, transistors) the lane's eye is 247.72 mV and the model's 247.97 mV
        (0.10 %; the short boost run at code 6 of the lane stage at tt of eb30fc4's CI run, the widths
        of that stage's corrector model at the same trims, 79.99 / 80.01 ps; 247.97 on the even grid)
  (10e) the boost at the mode's Nyquist, 6.25 GHz over 781.25 MHz: the pad steps (6) superposed by (7)
        at 40 ps slots (each edge in its set by (7c); no channel) on 1100 repeated and on 16 ones and 16
        zeros repeated, the amplitudes of their fundamentals over whole periods after the first
        (bandboost.measure.tone_amplitude), 20 log10 of their ratio (superposed_boost_db): the same
        boost runs' steps against their own low-frequency level. The same superposition on 1010 at
        12.5 GHz reads the boost runs' own measured boost_db_code_K within 0.22 dB at every code and
        corner (the blocks stages of eb30fc4's CI run, transistors' steps: tt code 7 8.583 against
        8.368 dB, ss code 0 -1.414 against -1.537, ff code 6 5.832 against 5.969)
The booster is class B (its pair, its gates at rest at vhp near the devices' threshold, conducts on
the edges alone: circuits/booster.sp's header) and acts per transition, so the far end is the
superposition of edge responses, rising edges with the rise step and falling with the fall step
(bandboost.stateye (1)), not of one pulse. The driver has a memory of the edge before: under the
booster's edge the DC pair goes into triode, so a transition one UI after another loses current
against one after a run (at ss, boost code 6: the after-edge step 14 mV below the after-run one of
312 mV half a UI after its boundary and 20 mV 1.5 UI after it: a scratch short boost run at ss,
termination code 25, of 2026-12-21 on 0389e8e with the isolated bits added, transistors), which steps
taken after 16 equal bits cannot show:
hence the two sets (7a, 7b). The statistical eye takes the same rule, its cursors by edge class
(bandboost.stateye (1b), (2b), (3b)). Treating the driver as a linear Thevenin source for the
channel's reflections is the model's approximation: its open-circuit voltage is inferred from the
bench load by (1).

Closure. The settled far-end levels are v_zero = v_low H_t(0) and v_one = v_high H_t(0), with
H_t = (1)(2), and every rise must settle at D = v_one - v_zero and every fall at -D, or a long run
drifts. The pad steps are therefore closed on the settled levels over their last two UI:
  r_pad(t) = rise_v(t) - v_low + (v_high - rise_v(t_end)) s(t),  f_pad likewise with v_low, v_high  (6)
s a raised-cosine ramp from 0 to 1 over those two UI (the record ends at least 14 UI after the edge);
the after-edge set is closed on the same levels (closed_edge_set).

Frequencies. The model's grid is the FFT grid of a window at the steps' dt: 16 ns (62.5 MHz steps)
for the project's channel, and for a channel from data the least 16 ns 2^k that holds twice its far
end's settling (8i); the channel is known up to f_top (200 GHz for the project's channel, the last
frequency of a Touchstone file), and H_t is tapered by a raised cosine from 0.8 f_top to f_top and is
zero above. A Touchstone channel is prepared first (prepare_channel, equations 8a to 8i below: its
extension to DC, its step against its delay, passivity, causality and the window), then
interpolated in magnitude and unwrapped phase onto the grid.
Z_dd, measured from 100 MHz to f_max, is held at its lowest frequency's resistance below it (the
reactance going linearly to 0 at DC) and continued as the parallel R C of its last point above.

Command line (the driver's responses come from a run folder of benches/model_bench.py, which holds
them in model_inputs.npz, or the driver benches are run at the corner in --run DIR, by default
build/run/model/cli/C, which takes some minutes of ngspice: benches/model_bench.py --responses-only,
run as a program that writes that file; the package imports no bench):
    python3 -m bandboost.model --touchstone FILE --ports NP,NN,FP,FN --corner C [--inputs DIR | --run DIR]
                               [--dj-ps DJ]
It prints the channel's figures first (the loss at 12.5 GHz, passivity, causality and the window,
with a '# warning:' line for each repair); then each code's width, height and whether its eye is
open at the target (stat_eye_open_code_K), the chosen code, the deterministic jitter it assumed
(model_dj_ps: the corner's stated figure unless --dj-ps gives one), and, where no code opens the
eye, one line saying that the code of the lowest estimated BER was chosen (5b). A file it refuses
exits 2 with the reason on one line.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import Callable, Mapping

import numpy as np
import skrf
from scipy.signal import oaconvolve

from . import channel as channels
from . import eye as eyes
from . import measure
from . import stateye

UI_S = 40e-12  # 25 Gb/s
BENCH_LOAD_OHM = 100.0  # the driver benches' load: 50 ohm a side
WINDOW_S = 16e-9  # FFT window of the far-end responses with the project channel (its 1 ns, reflections and
# tail settle in 7.9 ns, (8i)), and the least window of a channel from data
PROJECT_F_TOP_HZ = 200e9  # the project's channel is evaluated to here (its segments' network is exact at any frequency)
REACH_HZ = 25e9  # a Touchstone channel must reach this frequency
CLOSE_UI = 2  # the pad steps are closed on their settled levels over their last 2 UI (6)
MIN_RECORD_UI = 14  # a step must last this long after its edge
PRECURSORS = 3  # the least span of precursors, j = -3 .. -1 (the edges after the sampled bit's), extended
PRECURSOR_SHARE = 0.01  # while a precursor is above this share of the main cursor (precursor_count)
INPUTS_FILE = "model_inputs.npz"  # the driver's responses in a run folder of benches/model_bench.py
TAIL_V = 1e-4  # cursors are kept until the sum of every later one is below this (V), a fifth of the noise


@dataclass(frozen=True, eq=False)
class StepResponse:
    """The driver's differential pad voltage vd = v(pad_p) - v(pad_n) (V) into the bench load
    (50 ohm a side to vdd) after one edge, on a uniform grid: sample k is at t0 + k*dt_s - edge_s
    relative to the edge, i.e. the edge (the UI boundary at which the data change) falls at
    t = edge_s on the grid. rise_v follows a run of at least 16 zeros, fall_v a run of at least 16
    ones (the after-run set, (7a)); v_low and v_high are the settled levels before each edge.

    rise_edge_v and fall_edge_v (the after-edge set, (7b)): a rise that follows a fall one UI
    before, and a fall that follows a rise, each as the waveform it would make from the settled
    level (v_low + r_e(t), v_high + f_e(t)): the isolated bit's waveform less the after-run
    response of its first edge (benches/blocks/drv_bench.py step_response). None: the driver has
    no memory of the edge before (both sets are the after-run one). slot3_shift_s: the bench's
    offset of the isolated bits' first edges (rise, fall) from their slot boundary (information).
    """

    code: int
    dt_s: float
    edge_s: float
    rise_v: np.ndarray = field(repr=False)
    fall_v: np.ndarray = field(repr=False)
    v_low: float
    v_high: float
    rise_edge_v: np.ndarray | None = field(default=None, repr=False)
    fall_edge_v: np.ndarray | None = field(default=None, repr=False)
    slot3_shift_s: tuple = ()

    @property
    def has_edge_set(self) -> bool:
        """Whether the step carries an after-edge set of its own."""
        return self.rise_edge_v is not None or self.fall_edge_v is not None


@dataclass(frozen=True)
class FarEndLoad:
    """The far-end receiver: r_side_ohm to its supply and c_side_f of pad a side."""

    r_side_ohm: float = 50.0
    c_side_f: float = 200e-15

    def impedance(self, f: np.ndarray) -> np.ndarray:
        """Z_fe(f) = 2 R / (1 + j 2 pi f R C), differential (ohm); equation (3)."""
        f = np.asarray(f, dtype=float)
        return 2 * self.r_side_ohm / (1 + 2j * np.pi * f * self.r_side_ohm * self.c_side_f)


@dataclass(frozen=True)
class Assumptions:
    """What the statistical eye and the long runs assume: random jitter (s rms), noise (V rms), the
    target BER, the receiver's threshold (V), and the deterministic jitter dj_s (s peak to peak, the
    dual-Dirac of bandboost.stateye (5b)) with where it came from. Assumptions() has no deterministic
    jitter; corner_assumptions gives a corner's stated figure."""

    rj_s: float = 0.4e-12
    noise_v: float = 0.5e-3
    target_ber: float = 1e-12
    threshold_v: float = 0.0
    dj_s: float = 0.0
    dj_source: str = "none"

    def __post_init__(self) -> None:
        for name in ("rj_s", "dj_s"):
            value = _real(getattr(self, name), name)
            if value < 0:
                raise ValueError(f"{name} must not be negative, not {value!r}")
        if not _real(self.noise_v, "noise_v") > 0:
            raise ValueError(f"noise_v must be positive, not {self.noise_v!r}")
        if not 0 < _real(self.target_ber, "target_ber") < 0.5:
            raise ValueError(f"target_ber must lie between 0 and 0.5, not {self.target_ber!r}")
        _real(self.threshold_v, "threshold_v")

    def describe(self) -> str:
        """The assumptions in one phrase, as the benches and the command line print them."""
        return (f"{self.rj_s * 1e12:g} ps rms random jitter, {self.dj_s * 1e12:g} ps peak-to-peak deterministic "
                f"jitter (dual-Dirac; {self.dj_source}), {self.noise_v * 1e3:g} mV rms noise, threshold "
                f"{self.threshold_v:g} V")


# The deterministic jitter (peak to peak) the statistical eye assumes where a run has no corrector
# (the blocks stage, whose stat_eye rows are judged, the lane stage's climb, benches/model_bench.py
# and the command line): the worst seed's UI spread after correction (ui_spread_ps, the largest of
# five mismatch seeds at +-4 ps of quadrature error) at each corner, which bounds the edges'
# peak-to-peak position error (bandboost.stateye (9)). From the run below (transistors); update
# these figures and the run's name when the corrector's figure moves (the corrector stage prints
# its own worst seed's spread and the chosen code's eye with it).
STATED_DJ_RUN = ("the corrector stages at tt, ss and ff of db240ee (the T-coil in the driver, the pre-driver's "
                 "29.3 ohm loads, boost codes 6 / 7 / 7), outside signoff, transistors, every transistor from the "
                 "clock buffers to the pads drawn")
STATED_DJ_S = {"tt": 2.52e-12, "ss": 3.59e-12, "ff": 3.04e-12}


def corner_assumptions(corner: str, dj_s: float | None = None, dj_source: str | None = None) -> Assumptions:
    """The model's assumptions at a corner: the stated deterministic jitter of the corner
    (STATED_DJ_S), or dj_s (s peak to peak) with dj_source saying where it came from."""
    if dj_s is None:
        if corner not in STATED_DJ_S:
            raise ValueError(f"no stated deterministic jitter for corner {corner!r} (the corners are "
                             f"{', '.join(STATED_DJ_S)}): give it")
        return Assumptions(dj_s=STATED_DJ_S[corner],
                           dj_source=f"the worst seed's UI spread after correction at {corner}, {STATED_DJ_RUN}")
    return Assumptions(dj_s=dj_s, dj_source=dj_source or "given")


# ---- Inputs ---------------------------------------------------------------------------------------


_real = eyes._real  # a real, finite number, or ValueError (the package's one check)


def samples_per_ui(dt_s: float, ui_s: float) -> int:
    """s = ui / dt, which must be a whole number (to 1e-6)."""
    s = ui_s / dt_s
    if abs(s - round(s)) > 1e-6 * s or round(s) < 4:
        raise ValueError(f"the UI ({ui_s:.6g} s) is not a whole number (4 or more) of steps of {dt_s:.6g} s")
    return int(round(s))


def check_step(step: StepResponse, ui_s: float = UI_S) -> None:
    """Refuse a step response that the model cannot use (ValueError, saying why)."""
    if not isinstance(step, StepResponse):
        raise ValueError(f"a StepResponse is needed, not {type(step).__name__}")
    dt = _real(step.dt_s, "dt_s")
    if dt <= 0:
        raise ValueError(f"code {step.code}: dt_s must be positive, not {dt!r}")
    samples_per_ui(dt, ui_s)
    rise, fall = np.asarray(step.rise_v), np.asarray(step.fall_v)
    if (step.rise_edge_v is None) != (step.fall_edge_v is None):
        raise ValueError(f"code {step.code}: the after-edge set needs both rise_edge_v and fall_edge_v")
    edge_set = () if step.rise_edge_v is None else (("rise_edge_v", np.asarray(step.rise_edge_v)),
                                                    ("fall_edge_v", np.asarray(step.fall_edge_v)))
    for name, arr in (("rise_v", rise), ("fall_v", fall)) + edge_set:
        if arr.ndim != 1 or arr.dtype.kind not in "iuf":
            raise ValueError(f"code {step.code}: {name} must be a 1-D array of numbers")
        if not np.all(np.isfinite(arr)):
            raise ValueError(f"code {step.code}: {name} holds a value that is not finite")
    if rise.size != fall.size:
        raise ValueError(f"code {step.code}: rise_v has {rise.size} points and fall_v {fall.size}")
    for name, arr in edge_set:
        if arr.size != rise.size:
            raise ValueError(f"code {step.code}: {name} has {arr.size} points and rise_v {rise.size}")
    edge = _real(step.edge_s, "edge_s")
    span = (rise.size - 1) * dt
    if not (ui_s <= edge and edge + MIN_RECORD_UI * ui_s <= span + 1e-15):
        raise ValueError(f"code {step.code}: the record ({span:.4g} s) must start at least 1 UI before the edge "
                         f"(at {edge:.4g} s) and last {MIN_RECORD_UI} UI after it")
    v_low, v_high = _real(step.v_low, "v_low"), _real(step.v_high, "v_high")
    swing = v_high - v_low
    if swing <= 0:
        raise ValueError(f"code {step.code}: v_high ({v_high:.4g} V) must lie above v_low ({v_low:.4g} V)")
    k_edge = int(round(edge / dt))
    levels = {"rise_v": (v_low, v_high), "fall_v": (v_high, v_low), "rise_edge_v": (v_low, v_high),
              "fall_edge_v": (v_high, v_low)}
    for name, arr in (("rise_v", rise), ("fall_v", fall)) + edge_set:
        before, after = levels[name]
        if abs(arr[: max(k_edge - int(round(0.5 * ui_s / dt)), 1)].mean() - before) > 0.1 * swing:
            raise ValueError(f"code {step.code}: {name} does not start at its settled level ({before:.4g} V)")
        if abs(arr[-1] - after) > 0.1 * swing:
            raise ValueError(f"code {step.code}: {name} does not end near {after:.4g} V "
                             f"(it ends at {arr[-1]:.4g} V: a swapped edge or a short record?)")


def closed_edges(step: StepResponse, ui_s: float = UI_S) -> tuple[np.ndarray, np.ndarray, float]:
    """Equation (6): (r_pad, f_pad, D) with r_pad ending at D = v_high - v_low and f_pad at -D (V)."""
    check_step(step, ui_s)
    d = step.v_high - step.v_low
    rise = np.asarray(step.rise_v, dtype=float) - step.v_low
    fall = np.asarray(step.fall_v, dtype=float) - step.v_high
    n_close = min(int(round(CLOSE_UI * ui_s / step.dt_s)), rise.size - 1)
    ramp = np.zeros(rise.size)
    x = np.arange(1, n_close + 1) / n_close
    ramp[-n_close:] = 0.5 - 0.5 * np.cos(np.pi * x)
    return rise + (d - rise[-1]) * ramp, fall + (-d - fall[-1]) * ramp, float(d)


def closed_edge_set(step: StepResponse, ui_s: float = UI_S) -> tuple[np.ndarray, np.ndarray, float]:
    """Equation (6) on the after-edge set (7b): (r_e_pad, f_e_pad, D), closed on the same settled
    levels as the after-run set; the after-run set itself where the step has no after-edge set."""
    if not step.has_edge_set:
        return closed_edges(step, ui_s)
    return closed_edges(StepResponse(code=step.code, dt_s=step.dt_s, edge_s=step.edge_s,
                                     rise_v=np.asarray(step.rise_edge_v), fall_v=np.asarray(step.fall_edge_v),
                                     v_low=step.v_low, v_high=step.v_high), ui_s)


ImpedanceLike = float | tuple | Callable[[np.ndarray], np.ndarray]


def impedance_function(zdd: ImpedanceLike) -> Callable[[np.ndarray], np.ndarray]:
    """Z_dd(f) (ohm) from a resistance, a measured (f_hz, z) pair, or a function of f.

    A measured pair: linear between its points; below the first, its resistance with the reactance
    going linearly to 0 at DC; above the last, the parallel R C of the last point.
    """
    if callable(zdd):
        return zdd
    if isinstance(zdd, (int, float, np.integer, np.floating)) and not isinstance(zdd, bool):
        r = _real(zdd, "zdd")
        if r <= 0:
            raise ValueError(f"a resistive zdd must be positive, not {r!r}")
        return lambda f: np.full(np.shape(f), r, dtype=complex)
    if isinstance(zdd, tuple) and len(zdd) == 2:
        fz, z = np.asarray(zdd[0], dtype=float), np.asarray(zdd[1], dtype=complex)
        if fz.ndim != 1 or fz.shape != z.shape or fz.size < 2:
            raise ValueError("a measured zdd must be two 1-D arrays of equal length (f_hz, z)")
        if not (np.all(np.isfinite(fz)) and np.all(np.isfinite(z))) or np.any(np.diff(fz) <= 0) or fz[0] <= 0:
            raise ValueError("a measured zdd needs finite values at positive, rising frequencies")
        if np.any(z.real <= 0):
            raise ValueError("a measured zdd has a resistance that is not positive")
        y_top = 1 / z[-1]
        g_top, c_top = y_top.real, y_top.imag / (2 * np.pi * fz[-1])

        def zfun(f):
            f = np.asarray(f, dtype=float)
            out = np.interp(f, fz, z.real) + 1j * np.interp(f, fz, z.imag)
            low = f < fz[0]
            out[low] = z[0].real + 1j * z[0].imag * f[low] / fz[0]
            high = f > fz[-1]
            out[high] = 1 / (g_top + 2j * np.pi * f[high] * c_top)
            return out

        return zfun
    raise ValueError(f"zdd must be a resistance, an (f_hz, z) pair or a function of f, not {type(zdd).__name__}")


def impedance_for(zdd, code: int) -> Callable[[np.ndarray], np.ndarray]:
    """The code's Z_dd function: zdd may be one impedance for every code or a dict by code."""
    if isinstance(zdd, Mapping):
        if code not in zdd:
            raise ValueError(f"no pad impedance for boost code {code}")
        return impedance_function(zdd[code])
    return impedance_function(zdd)


# ---- Channels -------------------------------------------------------------------------------------


@dataclass(frozen=True, eq=False)
class ChannelOnGrid:
    """A channel's Sdd (100 ohm) on the model's grid f (Hz, from DC), known up to f_top_hz."""

    f_hz: np.ndarray = field(repr=False)
    s: np.ndarray = field(repr=False)  # (F, 2, 2)
    f_top_hz: float
    name: str


def fft_frequencies(dt_s: float, window_s: float = WINDOW_S) -> np.ndarray:
    """f_k = k / (N dt), k = 0 .. N/2, N = window / dt (Hz)."""
    n = int(round(window_s / dt_s))
    n += n % 2
    return np.arange(n // 2 + 1) / (n * dt_s)


@lru_cache(maxsize=4)
def project_channel(dt_s: float, window_s: float = WINDOW_S) -> ChannelOnGrid:
    """The project's channel (bandboost.channel, its design as built) on the grid, to 200 GHz."""
    f = fft_frequencies(dt_s, window_s)
    f_in = f[f <= PROJECT_F_TOP_HZ]
    sdd = channels.differential(channels.network(channels.design(), skrf.Frequency.from_f(f_in, unit="hz")))
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[: f_in.size] = sdd.s
    return ChannelOnGrid(f, s, float(f_in[-1]), "project channel (bandboost.channel)")


def sdd_of(net: skrf.Network) -> skrf.Network:
    """The differential 2-port (100 ohm) of a 4-port (in_p, in_n, out_p, out_n) or of a 2-port Sdd."""
    if net.nports == 4:
        sdd = channels.differential(net)
    elif net.nports == 2:
        sdd = net.copy()
    else:
        raise ValueError(f"a channel must be a 4-port or a differential 2-port, not a {net.nports}-port")
    if not np.allclose(sdd.z0, 100.0):
        sdd.renormalize(100.0)
    return sdd


def _polar_on_grid(f_data: np.ndarray, y: np.ndarray, f: np.ndarray) -> np.ndarray:
    """y(f) by linear interpolation of magnitude and unwrapped phase (equation (8d)). Below the first
    frequency, when it is above DC: the magnitude of the lowest frequency, and the phase extrapolated
    linearly from the two lowest, set at DC to the nearest multiple of pi (S is real at DC); (8a) and
    (8b) replace this below the first frequency."""
    mag, ph = np.abs(y), np.unwrap(np.angle(y))
    if f_data[0] > 0:
        back = f_data[0] / (f_data[1] - f_data[0])
        ph0 = ph[0] - back * (ph[1] - ph[0])
        f_data = np.r_[0.0, f_data]
        mag, ph = np.r_[mag[0], mag], np.r_[np.pi * round(ph0 / np.pi), ph]
    return np.interp(f, f_data, mag) * np.exp(1j * np.interp(f, f_data, ph))


# ---- A channel from data: DC, step, passivity, causality, window ------------------------------------
#
# A chip team's file (a field solver's or an instrument's) is read as it comes, on its own frequencies,
# and prepared once (prepare_channel) before the model's grid is made from it:
#   (8a) SDD21, SDD12 below the first frequency f_1 (when f_1 > 0): the loss IL(f) (dB) of f_1 held to
#        DC when f_1 <= HOLD_HZ; else IL(f) = IL(f_1) + F(f) - F(f_1), F(f) = a + b sqrt(f) + c f the
#        least-squares fit over the lowest points (f_1 to max(4 f_1, 1 GHz)), kept within 0 and IL(f_1)
#        (a the DC loss of a line whose R = Rdc + Rs sqrt(f) and G ~ f: exact in the low-loss limit;
#        a channel whose loss below f_1 departs from that law is read with that error: the project's
#        channel, whose skin cells start at 200 MHz, reads 0.84 dB too lossy at DC from 500 MHz and
#        0.13 dB too little from 100 or 200 MHz);
#        the phase below f_1 the minimum phase of that magnitude (8h) less 2 pi f tau_r, tau_r the
#        delay of the file's phase above f_1 against it, plus a term linear in f that joins it to the
#        file's phase at the first grid point above f_1 (a linear phase alone is not causal there:
#        the causal line of tests/cases/touchstone from 500 MHz showed 1.4 % before its arrival)
#   (8b) SDD11, SDD22 below f_1: the phase linear from the two lowest points to the nearest multiple
#        of pi at DC; the magnitude linear from min(|S11(f_1)|, 1 - |SDD21(0)|) at DC to |S11(f_1)|
#        (so that S is passive at DC: a symmetric 2-port's largest singular value there is
#        |S21| + |S11|; holding the reflection of 100 MHz on the project's channel, 0.067 against
#        its 0.015 at DC, made S active at DC, and clipping that one point shifted the far end's
#        settled level by 0.75 % against the rest of its step)
#   (8c) the prepared grid: uniform from DC to f_top (the file's last frequency) at the file's largest
#        step df, so that the file's own period is T = 1 / df
#   (8d) between the file's points: linear in magnitude and unwrapped phase
#   (8e) step: the delay tau fitted to SDD21's unwrapped phase over the file; the phase turns by
#        2 pi df tau a step, which must stay under pi / 2 so that unwrapping follows it (T then holds
#        four delays: the arrival and the first echo at 3 tau of a line mismatched at both ends); a
#        delay below -1 ps (the phase rising with frequency) is a phase that wrapped unseen
#        The far end must settle (8i) within three quarters of T (the last quarter is (8g)'s, before
#        t = 0): a longer response folds onto itself, and a phase that turns by more than 2 pi a step
#        (the project's channel at 1 GHz steps: 6.6 rad, which wraps to a delay of 45 ps) shows so
#   (8f) passivity: sigma_max(S) - 1 at each frequency; up to PASSIVITY_ROUNDOFF it is the file's
#        rounding, up to PASSIVITY_TOL it is clipped (S = U min(Sigma, 1) V^H) with a warning, and
#        beyond it the file is refused; the prepared S (8a to 8h) is clipped again, silently (the
#        extension and the repair may add round-off: 2e-16 on the causal line of tests/cases/touchstone
#        from 100 MHz)
#   (8g) causality: h(t) = irfft(S(f) w(f)) over T, w(f) = 0.5 + 0.5 cos(pi f / f_top) (a Hann taper:
#        its impulse's main lobe is +-1 / f_top); the share p = sum |h| over -T/4 <= t < max(t_a, 0) -
#        1 / f_top, divided by sum |h|: what lies before the arrival t_a (and before t = 0 in any case),
#        less the main lobe's half-width. For SDD21 and SDD12, t_a = tau_r, the delay of the file's
#        phase against the minimum phase of its
#        magnitude (8h): a causal line's response starts there; the response of a linear-phase copy is
#        symmetric about its delay. For SDD11 and SDD22, t_a = 0; their shares are printed, not judged:
#        their extension below f_1 (8b) is a guess and their responses are long (the causal line of
#        tests/cases/touchstone: 1.4 % from 10 MHz, 4.3 % from 100 MHz, 17 % from 500 MHz), and they
#        reach the far end only through the ends' mismatch
#   (8h) repair, when p > CAUSAL_REPAIR for SDD21 or SDD12: both take the minimum phase of their
#        magnitude (real cepstrum c of ln|S| over T, folded: c_mp = c (n = 0, N/2), 2 c
#        (0 < n < N/2), 0 after) times exp(-j 2 pi f tau_r), tau_r the least-squares delay of the
#        file's phase less the minimum phase (weights |S|^2). p > CAUSAL_REFUSE: the file is refused
#   (8i) window: the far-end transfer H_n with the nominal ends (100 ohm at the pads and
#        FarEndLoad()), h_n = irfft(H_n taper); t_settle the least t after which sum |h_n| (what is
#        left of a step) is below SETTLE_REL |H_n(0)|; the window is the least WINDOW_S 2^k
#        (k >= 0) holding 2 t_settle, at most WINDOW_MAX_S: half the window for the channel to settle
#        and half for the step record (far_end needs the record in half the window)

PASSIVITY_ROUNDOFF = 1e-6  # sigma_max - 1 below this is the file's printed digits: used as it is (8f)
PASSIVITY_TOL = 1e-3  # (8f): 0.0087 dB, ten times a solver's usual 1e-4 of noise; above it, a gain, not noise
CAUSAL_REPAIR = 5e-3  # (8g, 8h): SDD21's or SDD12's share before arrival above which they are repaired.
# The causal line of tests/cases/touchstone shows 0.13 % from 10 MHz and 0.32 % from 100 MHz (tails of
# the band-limited response wrapping round its 10 ns period); its linear-phase copy 6.8 %
CAUSAL_REFUSE = 0.125  # (8h): refused above this. Files with a wrong phase law are mended (a linear
# phase 6.8 %, no phase at all 9.1 %); a response whose tail comes before its arrival (the line's
# dispersion reversed in time, 16 %) is not a channel's, and a repair would replace it
PHASE_STEP_MAX = np.pi / 2  # (8e): largest phase turn of SDD21 a frequency step
NEGATIVE_DELAY_S = 1e-12  # (8e): a fitted delay below minus this is a phase rising with frequency
LOW_FIT_HZ = 1e9  # (8a): the fit of the low-frequency loss spans f_1 to max(4 f_1, this)
HOLD_HZ = 20e6  # (8a): a first frequency at or below this keeps its loss to DC: copper of 18 to 35 um
# carries its current in its whole thickness up to 14 to 54 MHz (skin depth 66 um / sqrt(f / 1 MHz)
# equal to half the thickness), so its loss there is the DC loss
SETTLE_REL = 3e-4  # (8i): TAIL_V / 0.33 V: what is left of a far-end step of the driver's swing
# (0.31 to 0.33 V at the pad, the datasheet's dc_swing) is under TAIL_V
SHARE_FLOOR = 1e-9  # (8g): an element whose sum |h| is below this is taken as zero (no share)
WINDOW_MAX_S = 256e-9  # (8i): the longest window (512k points at 0.5 ps)


def passivity_excess(s: np.ndarray) -> tuple[float, int]:
    """(max over f of the largest singular value of S) - 1, and the index of that frequency (8f)."""
    sv = np.linalg.svd(s, compute_uv=False)[:, 0]
    k = int(np.argmax(sv))
    return float(sv[k] - 1.0), k


def clip_passive(s: np.ndarray) -> np.ndarray:
    """S with every singular value above 1 set to 1, frequency by frequency: S = U min(Sigma, 1) V^H (8f)."""
    u, sv, vh = np.linalg.svd(s)
    out = s.copy()
    over = sv[:, 0] > 1.0
    if over.any():
        out[over] = (u[over] * np.minimum(sv[over], 1.0)[:, None, :]) @ vh[over]
    return out


def fitted_delay(f_hz: np.ndarray, y: np.ndarray, weight: np.ndarray | None = None) -> float:
    """tau (s) of the least-squares line phi = phi_0 - 2 pi f tau through y's unwrapped phase (8a, 8e)."""
    ph = np.unwrap(np.angle(y))
    w = np.ones(f_hz.size) if weight is None else np.asarray(weight, dtype=float)
    a = np.vstack([np.ones(f_hz.size), -2 * np.pi * f_hz]).T * np.sqrt(w)[:, None]
    sol = np.linalg.lstsq(a, ph * np.sqrt(w), rcond=None)[0]
    return float(sol[1])


def low_loss_fit(f_hz: np.ndarray, y: np.ndarray) -> np.ndarray:
    """(a, b, c) of IL(f) = a + b sqrt(f) + c f (dB, f in Hz), least squares over the lowest points,
    f_1 to max(4 f_1, LOW_FIT_HZ) (at least the four lowest): (8a)."""
    use = f_hz <= max(4 * f_hz[0], LOW_FIT_HZ)
    if np.count_nonzero(use) < 4:
        use = np.arange(f_hz.size) < min(4, f_hz.size)
    fu = f_hz[use]
    il = -20 * np.log10(np.maximum(np.abs(y[use]), 1e-300))
    a = np.vstack([np.ones(fu.size), np.sqrt(fu), fu]).T
    return np.linalg.lstsq(a, il, rcond=None)[0]


def low_loss_db(f_data: np.ndarray, y: np.ndarray, f: np.ndarray) -> np.ndarray:
    """IL(f) (dB) below the first frequency f_1 by (8a): the loss of f_1 held when f_1 <= HOLD_HZ, else
    IL(f_1) + F(f) - F(f_1), F the fit of low_loss_fit, kept within 0 and IL(f_1)."""
    il1 = float(-20 * np.log10(abs(y[0])))
    if f_data[0] <= HOLD_HZ or f_data.size < 3:
        return np.full(np.shape(f), il1)
    a, b, c = low_loss_fit(f_data, y)
    fit = lambda x: a + b * np.sqrt(x) + c * x
    return np.clip(il1 + fit(np.asarray(f)) - fit(f_data[0]), min(0.0, il1), max(0.0, il1))


def _transmission_on_grid(f_data: np.ndarray, y: np.ndarray, f: np.ndarray) -> np.ndarray:
    """SDD21 or SDD12 on the grid f (from DC): (8a) below the first frequency, (8d) above it."""
    out = _polar_on_grid(f_data, y, f)
    if f_data[0] <= 0:
        return out
    low = f_data <= max(4 * f_data[0], LOW_FIT_HZ)
    if np.count_nonzero(low) < 2:
        low = np.arange(f_data.size) < 2
    tau = fitted_delay(f_data[low], y[low])
    ph1 = float(np.angle(y[0]))  # where _polar_on_grid's unwrapped phase starts
    ph_dc = np.pi * round((ph1 + 2 * np.pi * f_data[0] * tau) / np.pi)
    below = f < f_data[0]
    fb = f[below]
    out[below] = 10 ** (-low_loss_db(f_data, y, fb) / 20) * np.exp(1j * (ph_dc + (ph1 - ph_dc) * fb / f_data[0]))
    return out


def _reflection_on_grid(f_data: np.ndarray, y: np.ndarray, f: np.ndarray, dc_most: float) -> np.ndarray:
    """SDD11 or SDD22 on the grid f (from DC) by (8b): below the first frequency f_1 the phase of
    _polar_on_grid, and the magnitude linear from min(|y(f_1)|, dc_most) at DC to |y(f_1)|."""
    out = _polar_on_grid(f_data, y, f)
    if f_data[0] <= 0:
        return out
    m1 = abs(y[0])
    m0 = min(m1, max(dc_most, 0.0))
    below = f < f_data[0]
    mag = m0 + (m1 - m0) * f[below] / f_data[0]
    out[below] = mag * np.exp(1j * np.angle(out[below]))
    return out


def causal_low_phase(f_u: np.ndarray, y: np.ndarray, f_1: float) -> np.ndarray:
    """SDD21's phase below f_1 as the minimum phase of its magnitude and the delay tau_r of the file's
    phase above f_1 against it, joined to the file's phase at f_1 by a term linear in f (8a)."""
    below = f_u < f_1
    if f_1 <= 0 or not below.any() or below.all():
        return y
    mp = minimum_phase(np.abs(y))
    above = ~below
    tau_r = fitted_delay(f_u[above], y[above] / mp[above], np.abs(y[above]) ** 2)
    model_ph = np.unwrap(np.angle(mp)) - 2 * np.pi * f_u * tau_r
    k1 = int(np.argmax(above))
    data_ph = np.unwrap(np.angle(y))
    join = data_ph[k1] - model_ph[k1]
    join -= 2 * np.pi * round(join / (2 * np.pi))
    out = y.copy()
    fb = f_u[below]
    ph = model_ph[below] + join * fb / f_u[k1]
    out[below] = np.abs(y[below]) * np.exp(1j * ph)
    return out


def minimum_phase(mag: np.ndarray) -> np.ndarray:
    """The minimum-phase spectrum of |S| on a uniform grid from DC to the period's Nyquist (8h)."""
    n = 2 * (mag.size - 1)
    c = np.fft.irfft(np.log(np.maximum(mag, 1e-12)), n)
    fold = np.zeros(n)
    fold[0], fold[n // 2] = c[0], c[n // 2]
    fold[1 : n // 2] = 2 * c[1 : n // 2]
    return np.exp(np.fft.rfft(fold, n))


def hann(f: np.ndarray, f_top: float) -> np.ndarray:
    """w(f) = 0.5 + 0.5 cos(pi f / f_top), 0 above f_top (8g)."""
    return np.where(f <= f_top, 0.5 + 0.5 * np.cos(np.pi * np.minimum(f / f_top, 1.0)), 0.0)


def pre_arrival_share(f_uniform: np.ndarray, y: np.ndarray, f_top: float, arrival_s: float = 0.0) -> float:
    """p of (8g): the share of |h| from a quarter period before t = 0 to max(arrival_s, 0) - 1 / f_top."""
    n = 2 * (f_uniform.size - 1)
    h = np.abs(np.fft.irfft(y * hann(f_uniform, f_top), n))
    total = h.sum()
    if not total > SHARE_FLOOR:  # an element that is zero but for round-off (an ideal match)
        return 0.0
    dt = 1 / (n * f_uniform[1])
    end = min(int(math.floor((max(arrival_s, 0.0) - 1 / f_top) / dt)), n // 2)  # a sample, negative before t = 0
    k = np.arange(-(n // 4), max(end, -(n // 4)))
    return float(h[k % n].sum() / total)


def arrival(f_uniform: np.ndarray, y: np.ndarray) -> float:
    """t_a of (8g) (s): the delay tau_r of y against the minimum phase of its magnitude (8h)."""
    mp = minimum_phase(np.abs(y))
    return fitted_delay(f_uniform[1:], y[1:] / mp[1:], np.abs(y[1:]) ** 2)


@dataclass(frozen=True, eq=False)
class PreparedChannel:
    """A channel from data, prepared by (8a) to (8i): Sdd (100 ohm) on a uniform grid from DC to f_top,
    the figures of each step, and the warnings of what was repaired."""

    name: str
    f_hz: np.ndarray = field(repr=False)  # uniform, from DC, step df (8c)
    s: np.ndarray = field(repr=False)  # (F, 2, 2) Sdd
    f_top_hz: float
    f_first_hz: float  # the file's lowest frequency
    step_hz: float  # the file's largest step
    delay_s: float  # (8e)
    phase_step_rad: float  # (8e): 2 pi df tau
    loss_db_at: dict  # {f_hz: SDD21 loss in dB at the file's frequency nearest f_hz}
    passivity_excess: float  # (8f), as read
    passivity_f_hz: float
    passivity_clipped: bool
    causality: dict  # (8g): {"SDD21": p, ...} as read
    causality_after: dict  # (8g) after the repair (the same when none)
    repaired: bool
    settle_s: float  # (8i)
    window_s: float  # (8i)
    warnings: tuple


def prepare_channel(net: skrf.Network, name: str | None = None) -> PreparedChannel:
    """Equations (8a) to (8i) on a 4-port (in_p, in_n, out_p, out_n) or a differential 2-port:
    passivity, step, DC, causality and window. ChannelFileError says why a channel is refused."""
    if not isinstance(net, skrf.Network):
        raise ValueError(f"a channel must be a scikit-rf Network, not {type(net).__name__}")
    label = name or net.name or "channel"
    f_data = np.asarray(net.f, dtype=float)
    if f_data.size < 2:
        raise ChannelFileError(f"{label}: fewer than two frequencies")
    if not (np.all(np.isfinite(net.s)) and np.all(np.isfinite(f_data))):
        raise ChannelFileError(f"{label}: a value is not finite")
    if np.any(np.diff(f_data) <= 0):
        raise ChannelFileError(f"{label}: the frequencies do not rise")
    warnings = []
    # (8f) passivity, on the network as given (the single-ended 4-port's S bounds its Sdd's)
    excess, k = passivity_excess(net.s)
    clipped = excess > PASSIVITY_ROUNDOFF
    if excess > PASSIVITY_TOL:
        raise ChannelFileError(f"{label}: not passive: the largest singular value of S is {1 + excess:.6g} at "
                               f"{f_data[k] / 1e9:.4g} GHz, beyond the tolerance of 1 + {PASSIVITY_TOL:g}")
    if clipped:
        net = net.copy()
        net.s = clip_passive(net.s)
        warnings.append(f"not passive by {excess:.3g} (largest singular value {1 + excess:.6g} at "
                        f"{f_data[k] / 1e9:.4g} GHz, within the tolerance of {PASSIVITY_TOL:g}): "
                        f"singular values above 1 clipped to 1")
    sdd = sdd_of(net)
    f_data, s_data = sdd.f.copy(), sdd.s.copy()
    s21 = s_data[:, 1, 0]
    # (8e) the step against the delay
    step = float(np.max(np.diff(f_data)))
    strong = np.abs(s21) >= 1e-3 * np.abs(s21).max()
    tau = fitted_delay(f_data[strong], s21[strong], np.abs(s21[strong]) ** 2)
    turn = 2 * np.pi * step * tau
    if tau < -NEGATIVE_DELAY_S:
        raise ChannelFileError(f"{label}: the phase of SDD21 rises with frequency (a delay of {tau * 1e12:.4g} ps): "
                               f"the frequency step of {step / 1e6:.4g} MHz is too coarse for the channel's delay "
                               f"(its phase wraps unseen between points), or the file is not causal")
    if turn > PHASE_STEP_MAX:
        raise ChannelFileError(f"{label}: the frequency step of {step / 1e6:.4g} MHz is too coarse for the "
                               f"channel's delay of {tau * 1e9:.4g} ns: SDD21's phase turns {turn:.3g} rad a step, "
                               f"more than pi/2 = {PHASE_STEP_MAX:.3g} rad (a step of at most "
                               f"{PHASE_STEP_MAX / (2 * np.pi * tau) / 1e6:.4g} MHz is needed)")
    # (8c) the uniform grid from DC, (8a, 8b, 8d) onto it
    f_top = float(f_data[-1])
    count = int(math.floor(f_top / step + 1e-9))
    f_u = step * np.arange(count + 1)
    s_u = np.zeros((f_u.size, 2, 2), dtype=complex)
    for i, j in ((1, 0), (0, 1)):
        s_u[:, i, j] = _transmission_on_grid(f_data, s_data[:, i, j], f_u)
        s_u[:, i, j] = causal_low_phase(f_u, s_u[:, i, j], f_data[0])
    s_u[0] = s_u[0].real  # S is real at DC
    dc_most = 1.0 - max(abs(s_u[0, 1, 0]), abs(s_u[0, 0, 1]))  # (8b): passive at DC beside SDD21(0)
    for i, j in ((0, 0), (1, 1)):
        s_u[:, i, j] = _reflection_on_grid(f_data, s_data[:, i, j], f_u, dc_most)
    s_u[0] = s_u[0].real
    # (8g) causality as read; (8h) the repair
    names = {"SDD21": (1, 0), "SDD12": (0, 1), "SDD11": (0, 0), "SDD22": (1, 1)}
    t_a = {nm: arrival(f_u, s_u[:, i, j]) if nm in ("SDD21", "SDD12") else 0.0 for nm, (i, j) in names.items()}
    shares = {nm: pre_arrival_share(f_u, s_u[:, i, j], f_top, t_a[nm]) for nm, (i, j) in names.items()}
    through = max(shares["SDD21"], shares["SDD12"])
    if through > CAUSAL_REFUSE:
        worst = "SDD21" if shares["SDD21"] >= shares["SDD12"] else "SDD12"
        raise ChannelFileError(f"{label}: not causal: {shares[worst] * 100:.3g} % of {worst}'s impulse response lies "
                               f"before its arrival, beyond the {CAUSAL_REFUSE * 100:g} % that a repair may mend")
    fixed = []
    if through > CAUSAL_REPAIR:
        for nm in ("SDD21", "SDD12"):
            i, j = names[nm]
            y = s_u[:, i, j]
            mp = minimum_phase(np.abs(y))
            tau_r = fitted_delay(f_u[1:], y[1:] / mp[1:], np.abs(y[1:]) ** 2)
            s_u[:, i, j] = mp * np.exp(-2j * np.pi * f_u * tau_r)
        fixed.append(f"SDD21 {shares['SDD21'] * 100:.3g} % and SDD12 {shares['SDD12'] * 100:.3g} % of their "
                     f"impulse responses before their arrival (more than {CAUSAL_REPAIR * 100:g} %): given the "
                     f"minimum phase of their magnitude and a delay of {tau_r * 1e9:.4g} ns")
    s_u[0] = s_u[0].real
    after = {nm: pre_arrival_share(f_u, s_u[:, i, j], f_top, arrival(f_u, s_u[:, i, j]) if nm in ("SDD21", "SDD12")
                                   else 0.0) for nm, (i, j) in names.items()}
    repaired = bool(fixed)
    if repaired:
        warnings.append("not causal: " + "; ".join(fixed) + "; after the repair "
                        + ", ".join(f"{nm} {after[nm] * 100:.2g} %" for nm in ("SDD21", "SDD12")))
    loss = {}
    for f_at in (12.5e9,):
        kk = int(np.argmin(np.abs(f_data - f_at)))
        loss[float(f_data[kk])] = float(-20 * np.log10(abs(s_data[kk, 1, 0])))
    s_u = clip_passive(s_u)  # (8f) again: the extension, the interpolation and the repair may add round-off
    settle = settle_time(f_u, s_u, f_top)
    if settle >= 0.75 / step:
        raise ChannelFileError(f"{label}: the frequency step of {step / 1e6:.4g} MHz is too coarse: the far end does "
                               f"not settle within the file's own period of 1 / {step / 1e6:.4g} MHz = "
                               f"{1 / step * 1e9:.4g} ns (the three quarters of it after t = 0), so the channel's "
                               f"response folds onto itself (its delay may have wrapped unseen: {tau * 1e9:.4g} ns "
                               f"fitted)")
    window = WINDOW_S
    while window < 2 * settle and window < WINDOW_MAX_S:
        window *= 2
    return PreparedChannel(name=label, f_hz=f_u, s=s_u, f_top_hz=f_top, f_first_hz=float(f_data[0]), step_hz=step,
                           delay_s=tau, phase_step_rad=turn, loss_db_at=loss, passivity_excess=excess,
                           passivity_f_hz=float(f_data[k]), passivity_clipped=bool(clipped), causality=shares,
                           causality_after=after, repaired=bool(repaired), settle_s=settle, window_s=window,
                           warnings=tuple(warnings))


def settle_time(f_u: np.ndarray, s_u: np.ndarray, f_top: float) -> float:
    """t_settle of (8i) (s): the far end with the nominal ends (100 ohm pads, FarEndLoad())."""
    n = 2 * (f_u.size - 1)
    h_n = channels.transfer(s_u, 100.0, 100.0, FarEndLoad().impedance(f_u)) * taper(f_u, f_top)
    h = np.fft.irfft(h_n, n)
    h_abs = np.abs(h[: n - n // 4])  # the quarter before t = 0 is (8g)'s
    left = np.cumsum(h_abs[::-1])[::-1]  # left[k]: sum of |h| from sample k on
    dt = 1 / (n * f_u[1])
    small = np.nonzero(left < SETTLE_REL * abs(h_n[0].real))[0]
    return float((small[0] if small.size else h_abs.size) * dt)


def channel_on_grid(net: skrf.Network | PreparedChannel | ChannelOnGrid | None, dt_s: float,
                    window_s: float | None = None) -> ChannelOnGrid:
    """A channel's Sdd on the model's grid (the FFT grid of window_s at dt_s): the project's when net is
    None (window WINDOW_S unless given), else the network's (4-port in_p, in_n, out_p, out_n or
    differential 2-port) prepared by prepare_channel (8a to 8i; window its own (8i) unless given) and
    interpolated (8d) up to its last frequency."""
    if net is None:
        return project_channel(dt_s, WINDOW_S if window_s is None else window_s)
    if isinstance(net, ChannelOnGrid):
        return net
    prep = net if isinstance(net, PreparedChannel) else prepare_channel(net)
    f = fft_frequencies(dt_s, prep.window_s if window_s is None else window_s)
    inside = f <= prep.f_top_hz
    s = np.zeros((f.size, 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[inside, i, j] = _polar_on_grid(prep.f_hz, prep.s[:, i, j], f[inside])
    return ChannelOnGrid(f, s, prep.f_top_hz, prep.name)


def taper(f: np.ndarray, f_top: float) -> np.ndarray:
    """1 below 0.8 f_top, a raised cosine to 0 at f_top, 0 above."""
    x = np.clip((np.asarray(f) - 0.8 * f_top) / (0.2 * f_top), 0.0, 1.0)
    return 0.5 + 0.5 * np.cos(np.pi * x)


def open_circuit_factor(zdd: np.ndarray, z_bench: float = BENCH_LOAD_OHM) -> np.ndarray:
    """V_oc / V_pad = (Z_b + Z_dd) / Z_b: the Thevenin source behind the measured pad voltage; (1)."""
    return (z_bench + zdd) / z_bench


def far_end_transfer(ch: ChannelOnGrid, zdd: np.ndarray, load: FarEndLoad) -> np.ndarray:
    """H_t(f) = V_far / V_pad = (1)(2) on the grid, tapered above 0.8 f_top."""
    h = channels.transfer(ch.s, 100.0, zdd, load.impedance(ch.f_hz))
    return open_circuit_factor(zdd) * h * taper(ch.f_hz, ch.f_top_hz)


# ---- Far-end edge responses ----------------------------------------------------------------------


@dataclass(frozen=True, eq=False)
class FarEnd:
    """The far-end differential edge responses of one code (V), on the steps' grid: sample i is at
    t_i = i dt - edge_s after the pad's UI boundary. rise_v goes from 0 to D, fall_v from 0 to -D;
    v_zero and v_one are the settled far-end levels; t_ref_s is where the far-end UI starts (the mean
    edge (r - f) / 2 crosses D / 2), in the same time frame."""

    code: int
    dt_s: float
    edge_s: float
    rise_v: np.ndarray = field(repr=False)
    fall_v: np.ndarray = field(repr=False)
    v_zero: float
    v_one: float
    t_ref_s: float
    ui_s: float
    rise_edge_v: np.ndarray | None = field(default=None, repr=False)  # the after-edge set (7b), None: none
    fall_edge_v: np.ndarray | None = field(default=None, repr=False)

    @property
    def t_s(self) -> np.ndarray:
        return np.arange(self.rise_v.size) * self.dt_s - self.edge_s

    @property
    def has_edge_set(self) -> bool:
        return self.rise_edge_v is not None

    def edge_set(self) -> tuple[np.ndarray, np.ndarray]:
        """(rise, fall) of the after-edge set (7b): the after-run set where there is none."""
        if self.rise_edge_v is None:
            return self.rise_v, self.fall_v
        return self.rise_edge_v, self.fall_edge_v


def far_end(step: StepResponse, zdd: ImpedanceLike, *,
            channel: skrf.Network | PreparedChannel | ChannelOnGrid | None = None,
            load: FarEndLoad = FarEndLoad(), ui_s: float = UI_S, window_s: float | None = None) -> FarEnd:
    """Equation (4): r = cumsum(irfft(rfft(diff r_pad) H_t)), f likewise; levels v H_t(0).

    The window: window_s if given, else the channel's (channel_on_grid: WINDOW_S for the project's,
    (8i) for a channel from data, the grid's own for a ChannelOnGrid)."""
    r_pad, f_pad, d = closed_edges(step, ui_s)
    ch = channel_on_grid(channel, step.dt_s, window_s)
    n = 2 * (ch.f_hz.size - 1)
    if r_pad.size > n // 2:
        raise ValueError(f"the step record ({r_pad.size} points) is longer than half the window ({n} points)")
    z = impedance_function(zdd)(ch.f_hz)
    h = far_end_transfer(ch, z, load)
    h0 = float(h[0].real)

    def through(edge):
        inc = np.diff(edge, prepend=0.0)
        return np.cumsum(np.fft.irfft(np.fft.rfft(inc, n) * h, n))

    rise, fall = through(r_pad), through(f_pad)
    rise_e = fall_e = None
    if step.has_edge_set:
        re_pad, fe_pad, _ = closed_edge_set(step, ui_s)
        rise_e, fall_e = through(re_pad), through(fe_pad)
    d_far = d * h0
    if not d_far > 0:
        raise ValueError(f"code {step.code}: the far end's swing is {d_far:.4g} V: the channel passes no DC")
    late = rise.size - int(round(1e-9 / step.dt_s))
    settle = max(np.abs(rise[late:] - d_far).max(), np.abs(fall[late:] + d_far).max())
    if rise_e is not None:
        settle = max(settle, np.abs(rise_e[late:] - d_far).max(), np.abs(fall_e[late:] + d_far).max())
    if settle > 0.02 * d_far:
        raise ValueError(f"code {step.code}: the far-end edges have not settled within the {n * step.dt_s:.3g} s "
                         f"window (they are {settle / d_far * 100:.3g} % of the swing off their level in its last ns)")
    mean_edge = 0.5 * (rise - fall)
    t = np.arange(rise.size) * step.dt_s - step.edge_s
    k = int(np.argmax(mean_edge >= 0.5 * d_far))
    if k == 0:
        raise ValueError(f"code {step.code}: the far-end edge never reaches half its swing")
    t_ref = t[k - 1] + (0.5 * d_far - mean_edge[k - 1]) / (mean_edge[k] - mean_edge[k - 1]) * step.dt_s
    return FarEnd(code=int(step.code), dt_s=float(step.dt_s), edge_s=float(step.edge_s), rise_v=rise, fall_v=fall,
                  v_zero=float(step.v_low * h0), v_one=float(step.v_high * h0), t_ref_s=float(t_ref), ui_s=ui_s,
                  rise_edge_v=rise_e, fall_edge_v=fall_e)


def edge_at(fe: FarEnd, t_s: np.ndarray, after_edge: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """(r(t), f(t)) at times after the pad's UI boundary (linear between samples, held at the ends);
    after_edge: the after-edge set (7b)."""
    t = fe.t_s
    rise, fall = fe.edge_set() if after_edge else (fe.rise_v, fe.fall_v)
    return np.interp(t_s, t, rise, left=0.0), np.interp(t_s, t, fall, left=0.0)


def cursor_values(fe: FarEnd, phases_s: np.ndarray, first: int, count: int,
                  after_edge: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """rho_r, rho_f of bandboost.stateye (1) at phases after t_ref: shapes (P, count), j = first ..; (V);
    after_edge: those of the after-edge set (stateye (1b))."""
    j = first + np.arange(count)
    at = fe.t_ref_s + j[None, :] * fe.ui_s + np.asarray(phases_s, dtype=float)[:, None]
    r, f = edge_at(fe, at, after_edge)
    d = fe.v_one - fe.v_zero
    step = d * (j >= 0)[None, :]
    return r - step, f + step


def cursor_count(fe: FarEnd, phases_s: np.ndarray, first: int = -PRECURSORS, tail_v: float = TAIL_V) -> int:
    """The least K such that the cursors left out, j >= first + K, would move no sample by tail_v or more.

    In the bits' basis (bandboost.stateye (2)) the samples move by at most
    sum_{j >= first + K} (|c(j)| + |h(j)|) + |g(end)| (the worst phase), g(end) what is left of the
    edge at the end of the window; K is the least count that keeps this below tail_v.
    """
    usable = int((fe.t_s[-1] - fe.t_ref_s - phases_s.max()) / fe.ui_s) - first
    worst, end = 0.0, 0.0
    for after_edge in ((False, True) if fe.has_edge_set else (False,)):
        rr, ff = cursor_values(fe, phases_s, first, usable, after_edge)
        g, h = 0.5 * (rr - ff), 0.5 * (rr + ff)
        c = np.diff(g, axis=1, prepend=0.0)
        worst = np.maximum(worst, (np.abs(c) + np.abs(h)).max(axis=0))
        end = max(end, float(np.abs(g[:, -1]).max()))
    later = np.cumsum(worst[::-1])[::-1] + end  # later[i]: what leaving out i.. moves (either set)
    small = np.nonzero(later < tail_v)[0]
    if small.size == 0:
        raise ValueError(f"code {fe.code}: the far-end tail does not fall below {tail_v:g} V within the window")
    return max(int(small[0]), 1 - first)


def precursor_count(fe: FarEnd, phases_s: np.ndarray, share: float | None = None) -> int:
    """The span P of precursors (j = -P .. -1): at least PRECURSORS, and out to the earliest precursor
    that is above `share` (PRECURSOR_SHARE, 1 %, unless given) of the main cursor.

    In the bits' basis (bandboost.stateye (2)), with no truncation: precursor j's size is
    max over the phases of |c(j)| + |h(j)|, c(j) = g(j) - g(j - 1) the pulse response's precursor and
    h(j) the booster's per-transition excess (V); the main cursor's amplitude is the pulse response's
    largest main cursor over the phases, max c(0) (V). Every j from -1 back to the start of the edges'
    record is checked (before it the edges are 0), so a precursor beyond a small one is found too.
    Raises ValueError if the earliest precursor on record is still above the share (the record is too
    short to bound the precursors)."""
    share = PRECURSOR_SHARE if share is None else _real(share, "share")
    phases_s = np.asarray(phases_s, dtype=float)
    reach = int(math.floor((fe.t_ref_s + phases_s.min() - fe.t_s[0]) / fe.ui_s))  # j >= -reach lies on record
    first = -max(reach, PRECURSORS)
    rr, ff = cursor_values(fe, phases_s, first - 1, 2 - first)  # j = first - 1 .. 0
    g, h = 0.5 * (rr - ff), 0.5 * (rr + ff)
    c = np.diff(g, axis=1)  # c(j) for j = first .. 0 (c(0) without D)
    main = float((c[:, -1] + (fe.v_one - fe.v_zero)).max())
    size = (np.abs(c[:, :-1]) + np.abs(h[:, 1:-1])).max(axis=0)  # j = first .. -1
    if fe.has_edge_set:  # the after-edge set's precursors too (stateye (1b))
        rr, ff = cursor_values(fe, phases_s, first - 1, 2 - first, True)
        g, h = 0.5 * (rr - ff), 0.5 * (rr + ff)
        size = np.maximum(size, (np.abs(np.diff(g, axis=1)[:, :-1]) + np.abs(h[:, 1:-1])).max(axis=0))
    above = np.nonzero(size > share * main)[0]
    if above.size == 0:
        return PRECURSORS
    earliest = first + int(above[0])
    if int(above[0]) == 0 and reach >= PRECURSORS:
        raise ValueError(f"code {fe.code}: a precursor {-earliest} UI before the main cursor is still above "
                         f"{share:.0%} of it at the start of the edges' record")
    return max(PRECURSORS, -earliest)


def cursors(fe: FarEnd, *, phase_step_s: float | None = None, margin_s: float = 4e-12) -> stateye.Cursors:
    """The statistical eye's cursors over phases -margin .. T + margin after t_ref (s): the precursors
    of precursor_count, the post-cursors of cursor_count."""
    step = fe.dt_s if phase_step_s is None else _real(phase_step_s, "phase_step_s")
    count = int(math.floor((fe.ui_s + 2 * margin_s) / step + 1e-9)) + 1
    phases = -margin_s + step * np.arange(count)
    first = -precursor_count(fe, phases)
    k = cursor_count(fe, phases, first)
    rr, ff = cursor_values(fe, phases, first, k)
    rr_e = ff_e = None
    if fe.has_edge_set:
        rr_e, ff_e = cursor_values(fe, phases, first, k, True)
    return stateye.Cursors(phases_s=phases, rise_v=rr, fall_v=ff, first=first, v_zero=fe.v_zero,
                           v_one=fe.v_one, ui_s=fe.ui_s, rise_edge_v=rr_e, fall_edge_v=ff_e)


# ---- The eye and the choice -----------------------------------------------------------------------


def stat_eye_of(fe: FarEnd, assumptions: Assumptions = Assumptions(), *, phase_step_s: float | None = None) -> stateye.StatEye:
    """The statistical eye of one code's far-end edges (bandboost.stateye, equations 1 to 8), with the
    assumptions' random jitter, deterministic jitter (dual-Dirac, 5b) and noise."""
    if not isinstance(assumptions, Assumptions):
        raise ValueError(f"assumptions must be an Assumptions, not {type(assumptions).__name__}")
    # the jitter's reach beyond the UI: the Diracs at +-DJ/2 and 10 rms of the random jitter about each
    margin = max(4e-12, 10 * assumptions.rj_s + 0.5 * assumptions.dj_s)
    return stateye.stat_eye(cursors(fe, phase_step_s=phase_step_s, margin_s=margin), rj_s=assumptions.rj_s,
                            noise_v=assumptions.noise_v, target_ber=assumptions.target_ber,
                            threshold_v=assumptions.threshold_v, dj_s=assumptions.dj_s)


def _merit(code: int, width_ui: float, min_ber: float) -> tuple:
    """The order of (5b): an open eye (width > 0) before any closed one; open eyes by width, closed
    ones by their lowest BER; then the lower code. Smaller is better."""
    if width_ui > 0:
        return (0, -width_ui, code)
    return (1, min_ber, code)


def choose(widths_ui: Mapping[int, float], min_ber: Mapping[int, float]) -> int:
    """Equation (5b): the code (5) picks where any code's eye is open at the target BER (width > 0);
    where none is, the code of the lowest estimated BER at its best phase (the BER floor), the lower
    code on a tie. ValueError on no codes, a code missing from either mapping, or a value that is
    not finite (a width) or not in [0, 1] (a BER)."""
    if not widths_ui:
        raise ValueError("no widths to choose from")
    if set(widths_ui) != set(min_ber):
        raise ValueError(f"widths for codes {sorted(widths_ui)}, BERs for codes {sorted(min_ber)}")
    for c in widths_ui:
        w, b = float(widths_ui[c]), float(min_ber[c])
        if not math.isfinite(w) or w < 0:
            raise ValueError(f"code {c}: width {w} is not a finite share of the UI")
        if not (math.isfinite(b) and 0 <= b <= 1):
            raise ValueError(f"code {c}: BER {b} is not a probability")
    return min(widths_ui, key=lambda c: _merit(c, float(widths_ui[c]), float(min_ber[c])))


CLIMB_START = (6, 7)  # the climb's first codes (5a): where the project's channel puts its widest eye
# (6 at tt, 7 at ss and ff: the blocks stage's exhaustive choice and the lean climb's in the CI run of
# 1c28063, transistors' responses through the model), so that the climb ends after those two runs
# where the peak is 7 (its one neighbour, 6, is known) and after one code more (5) where it is 6: two
# short boost runs at ss and ff, three at tt (from (5, 6) it took three at every corner). The start
# moves no choice where the codes' order rises to one peak and falls (climb's docstring); it sets only
# how many runs the climb takes to reach that peak.


def climb(evaluate: Callable[[list[int]], Mapping[int, tuple[float, float]]], start=CLIMB_START,
          codes=range(8)) -> tuple[int, dict[int, tuple[float, float]]]:
    """Equation (5a): the code a climb finds by (5b), and the (width_ui, min_ber) of every code it
    evaluated.

    evaluate(list of codes) returns each code's (width at the target in UI, lowest estimated BER at
    its best phase) (one call a round: the caller may run the codes' simulations side by side). From
    `start`, each round evaluates the neighbours (code +-1, within `codes`) of the best code so far
    by (5b) that are not yet known; the climb ends when both neighbours of that code are known. So it
    climbs the width where an eye is open, and, where every eye it has seen is closed, the BER floor
    downhill (towards the lower floor); an open eye outranks every closed one. Where that order over
    the codes rises to one peak (or plateau) and then falls, this is the code (5b) picks from every
    code; a second, separate peak beyond a worse code would be missed (the exhaustive choice of the
    blocks stage runs every code). Raises ValueError on an empty or out-of-range start, a missing
    code, or a width or BER that (5b) refuses."""
    codes = list(codes)
    first = sorted(set(int(c) for c in start))
    if not first or any(c not in codes for c in first):
        raise ValueError(f"the climb's start {list(start)} must be codes of {codes}")
    known: dict[int, tuple[float, float]] = {}

    def ask(which: list[int]) -> None:
        got = evaluate(list(which))
        for c in which:
            if c not in got:
                raise ValueError(f"no width for code {c}")
            try:
                w, b = (float(x) for x in got[c])
            except (TypeError, ValueError):
                raise ValueError(f"code {c}: {got[c]!r} is not a (width_ui, min_ber) pair") from None
            if not (math.isfinite(w) and math.isfinite(b)):
                raise ValueError(f"code {c}: width {w} or BER {b} is not finite")
            known[c] = (w, b)

    def best() -> int:
        return choose({c: v[0] for c, v in known.items()}, {c: v[1] for c, v in known.items()})

    ask(first)
    while True:
        top = best()
        need = [c for c in (top - 1, top + 1) if c in codes and c not in known]
        if not need:
            return top, known
        ask(need)


@dataclass(frozen=True)
class Choice:
    """The chosen code and every code's statistical eye (width in UI, height in V at the threshold,
    the lowest BER over the phases), by (5b)."""

    code: int
    corner: str
    widths_ui: dict[int, float]
    heights_v: dict[int, float]
    min_ber: dict[int, float]
    assumptions: Assumptions
    eyes: dict[int, stateye.StatEye] = field(repr=False, compare=False)
    far_ends: dict[int, FarEnd] = field(repr=False, compare=False)
    half: bool = False  # the half-rate mode's eyes (10): the bit period MODE_BIT_S

    @property
    def open_codes(self) -> dict[int, bool]:
        """{code: the eye is open at the target BER (width > 0: the BER at the threshold is at most the
        target at some phase)}."""
        return {c: self.widths_ui[c] > 0 for c in sorted(self.widths_ui)}

    @property
    def closed(self) -> bool:
        """No code's eye is open at the target: the code is the one of the lowest BER floor (5b)."""
        return not any(self.open_codes.values())

    def closed_line(self) -> str | None:
        """The one line that says the choice fell to the lowest BER, or None where an eye is open."""
        if not self.closed:
            return None
        c = self.code
        return (f"closed eyes: no boost code of {', '.join(map(str, sorted(self.widths_ui)))} opens the eye at an "
                f"estimated BER of {self.assumptions.target_ber:g}; code {c} is chosen, the one of the lowest "
                f"estimated BER at its best phase ({self.min_ber[c]:.3g}, height {self.heights_v[c] * 1e3:.4g} mV)")


def choose_code(responses: Mapping[int, StepResponse], zdd, corner: str, *,
                channel: skrf.Network | ChannelOnGrid | None = None, load: FarEndLoad = FarEndLoad(),
                assumptions: Assumptions | None = None, ui_s: float = UI_S, half: bool = False) -> Choice:
    """The boost code by (5b): the widest statistical eye at the target BER (the lower code on a tie),
    or, where no code's eye is open, the code of the lowest estimated BER.

    responses: the driver's steps by code; zdd: the pads' differential impedance, one for every code
    or a dict by code (bandboost.model.impedance_function's forms); channel: None for the project's;
    assumptions: None for the corner's (corner_assumptions: its stated deterministic jitter);
    half: the half-rate mode's eyes (10: the bit period MODE_BIT_S, the after-run set alone; the
    steps' slot ui_s stays 40 ps).
    """
    if not responses:
        raise ValueError("no step responses")
    if assumptions is None:
        assumptions = corner_assumptions(corner)
    widths, heights, floors, stat, ends = {}, {}, {}, {}, {}
    for code in sorted(responses):
        step = responses[code]
        if step.code != code:
            raise ValueError(f"the response filed under code {code} is code {step.code}'s")
        fe = far_end(step, impedance_for(zdd, code), channel=channel, load=load, ui_s=ui_s)
        if half:
            fe = mode_far_end(fe)
        e = stat_eye_of(fe, assumptions)
        widths[code], heights[code], floors[code], stat[code], ends[code] = e.width_ui, e.height_v, e.min_ber, e, fe
    return Choice(code=choose(widths, floors), corner=str(corner), widths_ui=widths, heights_v=heights,
                  min_ber=floors, assumptions=assumptions, eyes=stat, far_ends=ends, half=bool(half))


# ---- Waveforms on given bits ----------------------------------------------------------------------


def _bits(bits) -> np.ndarray:
    arr = np.asarray(bits)
    if arr.ndim != 1 or arr.size == 0 or arr.dtype.kind not in "biu" or not np.all((arr == 0) | (arr == 1)):
        raise ValueError("bits must be a non-empty 1-D sequence of 0 and 1")
    return arr.astype(np.int8)


def edge_classes(bits, prev_bit: int, prev2_bit: int | None = None) -> dict[str, np.ndarray]:
    """Equation (7c): which step each UI boundary takes. For bit k (b_-1 = prev_bit, b_-2 = prev2_bit,
    prev_bit if None: the line settled before bit 0), a rise or fall at k follows a transition at
    k - 1 (b_{k-1} != b_{k-2}: the after-edge set) or a UI with none (the after-run set).
    Returns boolean arrays rise_run, rise_edge, fall_run, fall_edge, one entry a bit."""
    b = _bits(bits)
    p1 = int(prev_bit)
    p2 = p1 if prev2_bit is None else int(prev2_bit)
    if p1 not in (0, 1) or p2 not in (0, 1):
        raise ValueError("the bits before bit 0 are 0 or 1")
    full = np.r_[p2, p1, b].astype(np.int8)
    now, before, older = full[2:], full[1:-1], full[:-2]
    rise, fall = (now == 1) & (before == 0), (now == 0) & (before == 1)
    after_edge = before != older
    return {"rise_run": rise & ~after_edge, "rise_edge": rise & after_edge,
            "fall_run": fall & ~after_edge, "fall_edge": fall & after_edge}


def far_end_waveform(fe: FarEnd, bits, prev_bit: int | None = None,
                     offsets_s: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray]:
    """v(t) = v(b_-1) + sum_k sum_class [class at k] e_class(t - kT - d_k) on the steps' grid (s, V): (7).

    Bit k's pad UI starts at k T + d_k (offsets_s: d_k a bit, s, None for 0: the even grid); the
    far end's at t_ref + k T + d_k. Each rise and fall takes its set by (7c) (edge_classes: the
    after-edge set after a transition, the after-run set after a UI with none; one set where the
    far end has no after-edge set). Before bit 0 the line has settled at prev_bit (bits[0] if
    None), and after the last bit it holds it: the waveform lasts the bits' time and the edges'
    record. Computed as the running sum of the edges' increments (4); an offset that is not a
    whole number of steps moves the increments by linear interpolation between samples.
    """
    b = _bits(bits)
    s = samples_per_ui(fe.dt_s, fe.ui_s)
    prev = int(b[0]) if prev_bit is None else int(prev_bit)
    classes = edge_classes(b, prev)
    rise_e, fall_e = fe.edge_set()
    shapes = {"rise_run": fe.rise_v, "rise_edge": rise_e, "fall_run": fe.fall_v, "fall_edge": fall_e}
    if offsets_s is None:
        offsets = np.zeros(b.size)
    else:
        offsets = np.asarray(offsets_s, dtype=float)
        if offsets.shape != b.shape or not np.all(np.isfinite(offsets)):
            raise ValueError(f"offsets_s must hold one finite offset a bit ({b.size}), not shape {offsets.shape}")
        if np.abs(offsets).max(initial=0.0) >= 0.5 * fe.ui_s:
            raise ValueError("an edge offset of half a UI or more")
    n = b.size * s
    pad = int(math.ceil(np.abs(offsets).max(initial=0.0) / fe.dt_s)) + 1
    inc = np.zeros(n + fe.rise_v.size - 1 + 2 * pad)
    k_grid = np.arange(fe.rise_v.size + 2 * pad) - pad  # the shifted increments' samples, from -pad
    for name, where in classes.items():
        if not where.any():
            continue
        step_inc = np.diff(shapes[name], prepend=0.0)
        cumulative = np.cumsum(step_inc)
        for d in np.unique(offsets[where]):
            if d == 0:
                moved_inc = np.r_[np.zeros(pad), step_inc, np.zeros(pad)]
            else:  # the step moved by d (its running sum interpolated, then differenced again)
                moved = np.interp(k_grid - d / fe.dt_s, np.arange(cumulative.size), cumulative, left=0.0)
                moved_inc = np.diff(moved, prepend=0.0)
            imp = np.zeros(n)
            imp[::s] = where & (offsets == d)
            inc += oaconvolve(imp, moved_inc)
    v = (fe.v_one if prev else fe.v_zero) + np.cumsum(inc)[pad: pad + n + fe.rise_v.size - 1]
    return np.arange(v.size) * fe.dt_s - fe.edge_s, v


def slot_offsets(widths_s, count: int, first_slot: int) -> np.ndarray:
    """Equation (7d): d_k of each of `count` bits from the four UI widths w_0..w_3 (s, UI slot q
    from q<q>; their sum 4 T): UI slot q starts at P_q = w_0 + .. + w_(q-1) in the period, d_q =
    P_q - q T less the mean of the four (a common delay moves no eye), and bit k sits in slot
    (first_slot + k) mod 4."""
    w = np.asarray(widths_s, dtype=float)
    if w.shape != (4,) or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise ValueError(f"four positive UI widths are needed, not {widths_s!r}")
    period = float(w.sum())
    ui = period / 4
    if abs(period - 4 * UI_S) > 1e-3 * UI_S:
        raise ValueError(f"the four UI widths add up to {period * 1e12:.4g} ps, not {4 * UI_S * 1e12:g} ps")
    if isinstance(first_slot, bool) or int(first_slot) != first_slot or not 0 <= first_slot <= 3:
        raise ValueError(f"the first bit's slot is 0 .. 3, not {first_slot!r}")
    starts = np.r_[0.0, np.cumsum(w)[:3]] - ui * np.arange(4)
    starts -= starts.mean()
    return starts[(int(first_slot) + np.arange(int(count))) % 4]


@dataclass(frozen=True)
class LaneWidths:
    """What the lane's UI boundaries are in the model (7d): the four UI widths w_0..w_3 (s, UI slot q
    from q<q>), where they came from, and the slot of the first sent bit of the pattern (the sent
    bit s sits in slot (first_slot + s) mod 4)."""

    widths_s: tuple[float, float, float, float]
    source: str
    first_slot: int = 0

    def __post_init__(self) -> None:
        slot_offsets(self.widths_s, 1, self.first_slot)  # checks them


def lane_sent_eye_height(responses: Mapping[int, StepResponse], zdd, code: int, pattern, first_index: int,
                         count: int, ui: float = UI_S, *, widths: LaneWidths | None = None,
                         channel: skrf.Network | ChannelOnGrid | None = None, load: FarEndLoad = FarEndLoad(),
                         phases: int = 64) -> float:
    """The model's far-end eye height (V) on the lane's counted bits, with the lane's history (7e).

    The lane sends zeros until its first word, then `pattern` (PRBS7, first sent first) over and
    over: sent bit s is pattern[s mod P]. The counted bits are sent bits first_index ..
    first_index + count - 1. The model's stream is that: zeros for the far end's whole memory, the
    sent bits from s = 0 to four past the last counted one, each rise and fall in its set (7c),
    each UI boundary at its slot's offset (7d, widths; the even grid where None), and the far end
    is measured as the lane measures it (bandboost.eye.eye_from_bits at 0 V over 64 phases, on the
    even grid from the far end's UI start t_ref)."""
    pat = _bits(pattern)
    if isinstance(first_index, bool) or int(first_index) != first_index or first_index < 0:
        raise ValueError(f"first_index must be a whole number of bits, not {first_index!r}")
    if int(count) < 8:
        raise ValueError(f"{count} counted bits are too few")
    if code not in responses:
        raise ValueError(f"no step response for boost code {code}")
    fe = far_end(responses[code], impedance_for(zdd, code), channel=channel, load=load, ui_s=_real(ui, "ui"))
    memory = int(math.ceil(fe.t_s[-1] / fe.ui_s)) + 1
    sent = pat[np.arange(int(first_index) + int(count) + 4) % pat.size]
    stream = np.r_[np.zeros(memory, dtype=np.int8), sent]
    offsets = None
    if widths is not None:
        offsets = np.r_[np.zeros(memory), slot_offsets(widths.widths_s, sent.size, widths.first_slot)]
    t, v = far_end_waveform(fe, stream, prev_bit=0, offsets_s=offsets)
    counted = sent[int(first_index): int(first_index) + int(count)]
    if counted.all() or not counted.any():
        raise ValueError("the counted bits must hold both ones and zeros")
    t_first = fe.t_ref_s + (memory + int(first_index)) * fe.ui_s
    measured = eyes.eye_from_bits(t, v, fe.ui_s, t_first, counted, phases=phases, threshold=0.0)
    return float(measured.height_v)


def lane_eye_height(responses: Mapping[int, StepResponse], zdd, code: int, bits, ui: float, *,
                    channel: skrf.Network | ChannelOnGrid | None = None, load: FarEndLoad = FarEndLoad(),
                    phases: int = 64) -> float:
    """The model's far-end eye height (V) on given bits taken as one period of a repeating pattern.

    The ISI into the first bits is the pattern's own; the far-end waveform (far_end_waveform, the
    even grid, each edge in its set by (7c)) is measured by bandboost.eye.eye_from_bits over 64
    phases with the 0 V threshold, as bandboost.link measures the lane, and its height_v is
    returned. The lane stage uses lane_sent_eye_height (the lane's own history and UI widths).
    """
    b = _bits(bits)
    if b.all() or not b.any():
        raise ValueError("the bits must hold both ones and zeros")
    if code not in responses:
        raise ValueError(f"no step response for boost code {code}")
    fe = far_end(responses[code], impedance_for(zdd, code), channel=channel, load=load, ui_s=_real(ui, "ui"))
    memory = int(math.ceil(fe.t_s[-1] / fe.ui_s))
    copies = int(math.ceil(memory / b.size)) + 1
    stream = np.r_[np.tile(b, copies + 1), b[:4]]
    t, v = far_end_waveform(fe, stream, prev_bit=int(b[-1]))
    start = copies * b.size
    t_first = fe.t_ref_s + start * fe.ui_s
    measured = eyes.eye_from_bits(t, v, fe.ui_s, t_first, b, phases=phases, threshold=0.0)
    return float(measured.height_v)


def slot_position_errors(t, v, ui: float, t_first: float, count: int, first_slot: int) -> tuple[np.ndarray, np.ndarray]:
    """The mean offset of v's zero crossings at each UI slot's boundary (s, their mean taken out), and
    the number of crossings behind each, over `count` UIs from t_first (UI k starts at t_first + k ui
    and sits in slot (first_slot + k) mod 4; a crossing belongs to the nearest boundary). For the
    lane's pads: where the corrector's residue puts each slot's boundary, to check the slots'
    phase (slot_phase_fit)."""
    t, v = eyes.waveform(t, v)
    ui, t_first = _real(ui, "ui"), _real(t_first, "t_first")
    if isinstance(first_slot, bool) or int(first_slot) != first_slot or not 0 <= first_slot <= 3:
        raise ValueError(f"the first UI's slot is 0 .. 3, not {first_slot!r}")
    end = t_first + int(count) * ui
    if t_first < t[0] or end > t[-1]:
        raise ValueError("the UIs do not lie inside the waveform")
    inside = (t >= t_first - 0.5 * ui) & (t <= end)
    ts, vs = t[inside], v[inside]
    flips = np.nonzero(np.signbit(vs[:-1]) != np.signbit(vs[1:]))[0]
    tc = ts[flips] - vs[flips] * (ts[flips + 1] - ts[flips]) / (vs[flips + 1] - vs[flips])
    k = np.rint((tc - t_first) / ui).astype(int)
    keep = (k >= 0) & (k < int(count))
    tc, k = tc[keep], k[keep]
    slots = (int(first_slot) + k) % 4
    err = tc - (t_first + k * ui)
    counts = np.array([np.count_nonzero(slots == q) for q in range(4)])
    if counts.min() < 4:
        raise ValueError(f"too few crossings at some slot's boundary: {counts.tolist()}")
    means = np.array([err[slots == q].mean() for q in range(4)])
    return means - means.mean(), counts


def slot_phase_fit(measured_s, predicted_s) -> dict[int, float]:
    """{r: rms over q of measured[(q + r) mod 4] - predicted[q]} (s): how well the measured slot
    offsets fit the predicted ones with the slots turned by r (r = 0: the slots as assumed)."""
    m, p = np.asarray(measured_s, dtype=float), np.asarray(predicted_s, dtype=float)
    if m.shape != (4,) or p.shape != (4,) or not (np.all(np.isfinite(m)) and np.all(np.isfinite(p))):
        raise ValueError("four finite offsets each are needed")
    return {r: float(np.sqrt(np.mean((np.roll(m, -r) - p) ** 2))) for r in range(4)}


def model_error_pct(model_v: float, transistors_v: float) -> float:
    """model_error_pct = |model - transistors| / transistors x 100 (%)."""
    model_v, transistors_v = _real(model_v, "model_v"), _real(transistors_v, "transistors_v")
    if transistors_v <= 0:
        raise ValueError(f"the transistor figure must be positive, not {transistors_v!r}")
    return abs(model_v - transistors_v) / transistors_v * 100.0


def corners_vdd(corner: str) -> float:
    """The corner's supply (V), from the locked corner table (bandboost.corners)."""
    from . import corners

    return corners.corners()[corner].vdd


# ---- Long runs ------------------------------------------------------------------------------------


@dataclass(frozen=True)
class LongRun:
    """A long run through the model: bits counted, errors, and what it assumed. A rate from it is an
    estimate (the model's noise and jitter, not the transistors')."""

    bits: int
    errors: int
    phase_s: float  # sampling phase after the far-end UI start
    rj_s: float
    noise_v: float
    seed: int
    dj_s: float = 0.0  # the dual-Dirac's peak to peak (s)

    @property
    def ber_estimate(self) -> float:
        """errors / bits."""
        return self.errors / self.bits


JITTER_REACH = 10  # the long runs' random jitter is clipped at 10 rms (+-4 ps at 0.4 ps rms: 8 phase steps of 0.5 ps)


def long_run(fe: FarEnd, bits, phase_s: float, *, assumptions: Assumptions = Assumptions(), seed: int = 1,
             phase_step_s: float | None = None) -> LongRun:
    """Errors over the bits: v_n = v(b_n) + sum_j rho(b_{n-j}, b_{n-j-1}, b_{n-j-2}; j) at phase_s + tau_n + d_n,
    plus noise (the cursors of each edge's set by (7c): bandboost.stateye (1b)).

    tau_n ~ N(0, rj), the noise ~ N(0, sigma_n) and then (where DJ > 0) d_n = +-DJ/2 with probability
    1/2 each, from numpy's default generator with the seed (with DJ = 0 the draws are those of a run
    without it); v at phase_s + tau_n + d_n is linear between the streams at phase_s + m dphi,
    |m| dphi <= 10 rms + DJ/2 (tau is clipped at 10 rms). Decisions d_n = v_n > threshold. The first
    bits, as many as the cursors are long, and the last P (the precursors, precursor_count) are not
    counted.
    """
    b = _bits(bits)
    step = fe.dt_s if phase_step_s is None else _real(phase_step_s, "phase_step_s")
    reach = JITTER_REACH * assumptions.rj_s
    streams = max(1, int(math.ceil((reach + 0.5 * assumptions.dj_s) / step)))
    offsets = step * np.arange(-streams, streams + 1)
    phases = _real(phase_s, "phase_s") + offsets
    first = -precursor_count(fe, phases)
    k = cursor_count(fe, phases, first)
    rr, ff = cursor_values(fe, phases, first, k)
    rr_e, ff_e = cursor_values(fe, phases, first, k, True) if fe.has_edge_set else (rr, ff)
    cls = {name: where.astype(float) for name, where in edge_classes(b, int(b[0])).items()}
    if not fe.has_edge_set:  # one set: the two classes of an edge add into one convolution each
        cls = {"rise_run": cls["rise_run"] + cls["rise_edge"], "fall_run": cls["fall_run"] + cls["fall_edge"]}
    rng = np.random.default_rng(seed)
    tau = np.clip(rng.normal(0.0, assumptions.rj_s, b.size), -reach, reach)
    noise = rng.normal(0.0, assumptions.noise_v, b.size)
    if assumptions.dj_s > 0:
        tau = tau + assumptions.dj_s * (rng.integers(0, 2, b.size) - 0.5)
    tau = np.clip(tau, offsets[0], offsets[-1] * (1 - 1e-12))
    pos = (tau - offsets[0]) / step
    lo = np.floor(pos).astype(int)
    a = pos - lo
    v = np.where(b == 1, fe.v_one, fe.v_zero) + noise
    for m in range(offsets.size):
        weight = np.where(lo == m, 1 - a, 0.0) + np.where(lo == m - 1, a, 0.0)
        if not weight.any():
            continue
        kernels = {"rise_run": rr[m], "fall_run": ff[m], "rise_edge": rr_e[m], "fall_edge": ff_e[m]}
        isi = sum(oaconvolve(where, kernels[name])[-first : -first + b.size] for name, where in cls.items())
        v += weight * isi
    counted = slice(k + first, b.size + first)
    decided = (v > assumptions.threshold_v).astype(np.int8)
    errors = int(np.count_nonzero(decided[counted] != b[counted]))
    return LongRun(bits=int(b[counted].size), errors=errors, phase_s=float(phase_s), rj_s=assumptions.rj_s,
                   noise_v=assumptions.noise_v, seed=int(seed), dj_s=assumptions.dj_s)


# ---- The half-rate mode (10) ----------------------------------------------------------------------

MODE_BIT_S = 2 * UI_S  # (10a): 12.5 Gb/s, each bit two of mux4's 40 ps slots
MODE_NYQUIST_HZ = 1 / (2 * MODE_BIT_S)  # 6.25 GHz: the fundamental of 1100 at 40 ps slots
BOOST_LF_HZ = 1 / (32 * UI_S)  # 781.25 MHz: the fundamental of 16 ones and 16 zeros (the boost runs' low frequency)
MODE_BOOST_UNIT = (1, 1, 0, 0)  # (10e): the mode's 10 at 40 ps slots
LF_UNIT = (1,) * 16 + (0,) * 16
# (10e): the superposed patterns' periods: the first settles from the line's rest (its first edge an
# after-run one, as every later edge of these patterns is), the rest are read whole
TONE_SETTLE_PERIODS = 1
TONE_PERIODS = {MODE_BOOST_UNIT: 32, LF_UNIT: 2, (1, 0): 32}
# (5a) in the mode: the climb's first codes. The mode's widest eye lies at code 6 at tt, ss and ff (the
# exhaustive choice (10d) on the full boost runs of the blocks stages of eb30fc4's CI run, transistors'
# steps, the model; widths 0.838 / 0.824 / 0.823 UI against 0.825 / 0.813 / 0.818 at code 7 and
# 0.832 / 0.799 / 0.807 at code 5), so from (6, 7) the climb ends after one code more, 5. On the boost
# runs with the pin half high (the mode's own driver: benches/mode_model.py at 5d2a0f8 on the
# termination codes of eb30fc4's CI run, transistors' steps, the model; docs/half_rate_model.md) the
# widest eye lies at code 6 at tt and ss (0.8211 / 0.8155 UI against 0.8049 / 0.8025 at 7 and 0.8209 /
# 0.7868 at 5) and at 5 at ff (0.7835 against 0.7810 at 6 and 0.7270 at 4): from (6, 7) the climb takes
# three codes there too (6, 7, then 5; at ff 4 more). The lane stage's mode climb runs its own short runs with the pin
# high (they can no longer come from the 25 Gb/s climb's). The start moves no choice where the codes'
# order rises to one peak and falls (climb); it sets how many runs the climb takes.
MODE_CLIMB_START = (6, 7)


def mode_far_end(fe: FarEnd) -> FarEnd:
    """The mode's far end (10a, 10b): the far-end edges of far_end (the steps cut, checked and closed in
    40 ps slots) with the bit period MODE_BIT_S, and no after-edge set (on the slot stream no edge of
    the mode follows a transition one slot before). ValueError for a far end not of 40 ps slots."""
    if not isinstance(fe, FarEnd):
        raise ValueError(f"a FarEnd is needed, not {type(fe).__name__}")
    if abs(fe.ui_s - UI_S) > 1e-6 * UI_S:
        raise ValueError(f"the mode's far end is made from one of {UI_S * 1e12:g} ps slots, not {fe.ui_s * 1e12:.4g} ps")
    return FarEnd(code=fe.code, dt_s=fe.dt_s, edge_s=fe.edge_s, rise_v=fe.rise_v, fall_v=fe.fall_v,
                  v_zero=fe.v_zero, v_one=fe.v_one, t_ref_s=fe.t_ref_s, ui_s=MODE_BIT_S)


def mode_offsets(widths_s, count: int, first_slot: int) -> np.ndarray:
    """Equation (10c): d_k of each of `count` mode bits from the two mode UI widths W_0, W_1 (s; W_0 from
    ck0's rise to ck180's, their sum 2 T_m): mode UI q starts at Q_q (Q_0 = 0, Q_1 = W_0), d_q = Q_q -
    q T_m less the mean of the two, and bit k sits in mode UI (first_slot + k) mod 2."""
    w = np.asarray(widths_s, dtype=float)
    if w.shape != (2,) or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise ValueError(f"two positive mode UI widths are needed, not {widths_s!r}")
    if abs(float(w.sum()) - 2 * MODE_BIT_S) > 1e-3 * MODE_BIT_S:
        raise ValueError(f"the two mode UI widths add up to {w.sum() * 1e12:.4g} ps, not {2 * MODE_BIT_S * 1e12:g} ps")
    if isinstance(first_slot, bool) or int(first_slot) != first_slot or not 0 <= first_slot <= 1:
        raise ValueError(f"the first bit's mode UI is 0 or 1, not {first_slot!r}")
    starts = np.array([0.0, w[0] - MODE_BIT_S])
    starts -= starts.mean()
    return starts[(int(first_slot) + np.arange(int(count))) % 2]


@dataclass(frozen=True)
class ModeWidths:
    """The mode's two UI widths (10c): W_0 (s, from ck0's rise to ck180's: slots 0 and 1) and W_1 (from
    ck180's rise to the next ck0's), where they came from, and the mode UI (0 or 1) of the first sent
    bit (sent bit s sits in mode UI (first_slot + s) mod 2)."""

    widths_s: tuple[float, float]
    source: str
    first_slot: int = 0

    def __post_init__(self) -> None:
        mode_offsets(self.widths_s, 1, self.first_slot)  # checks them

    @classmethod
    def from_lane(cls, lane: LaneWidths) -> "ModeWidths":
        """The mode's widths from the lane's four slot widths: W_0 = w_0 + w_1, W_1 = w_2 + w_3; the first
        sent bit's slot must be a mode boundary (slot 0 or 2)."""
        if not isinstance(lane, LaneWidths):
            raise ValueError(f"a LaneWidths is needed, not {type(lane).__name__}")
        if lane.first_slot % 2:
            raise ValueError(f"the first sent bit's slot {lane.first_slot} is not a mode boundary (slot 0 or 2)")
        w = lane.widths_s
        return cls((w[0] + w[1], w[2] + w[3]), f"{lane.source}; the mode's two UIs as slots 0 + 1 and 2 + 3",
                   lane.first_slot // 2)


def mode_widths(widths) -> ModeWidths | None:
    """A ModeWidths as it is, a LaneWidths as ModeWidths.from_lane, None as None."""
    if widths is None or isinstance(widths, ModeWidths):
        return widths
    return ModeWidths.from_lane(widths)


def mode_lane_sent_eye_height(responses: Mapping[int, StepResponse], zdd, code: int, pattern, first_index: int,
                              count: int, *, widths: ModeWidths | LaneWidths | None = None,
                              channel: skrf.Network | ChannelOnGrid | None = None, load: FarEndLoad = FarEndLoad(),
                              phases: int = 64) -> float:
    """The model's far-end eye height (V) in the mode on the lane's counted bits, with the lane's
    history (7e) at one bit a mode UI (10a): zeros for the far end's whole memory, then the sent
    pattern (sent bit s is pattern[s mod P]) from s = 0 to four past the last counted one, every edge
    in the after-run set (10b), each mode boundary at its offset (10c; widths a ModeWidths, or the
    lane's four slot widths as a LaneWidths; the even grid where None); measured as the lane measures
    it (bandboost.eye.eye_from_bits at 0 V over 64 phases of an 80 ps UI from the far end's UI start).
    The counted bits are sent bits first_index .. first_index + count - 1."""
    pat = _bits(pattern)
    if isinstance(first_index, bool) or int(first_index) != first_index or first_index < 0:
        raise ValueError(f"first_index must be a whole number of bits, not {first_index!r}")
    if isinstance(count, bool) or int(count) != count or int(count) < 8:
        raise ValueError(f"{count!r} counted bits are too few")
    if code not in responses:
        raise ValueError(f"no step response for boost code {code}")
    widths = mode_widths(widths)
    fe = mode_far_end(far_end(responses[code], impedance_for(zdd, code), channel=channel, load=load))
    memory = int(math.ceil(fe.t_s[-1] / fe.ui_s)) + 1
    sent = pat[np.arange(int(first_index) + int(count) + 4) % pat.size]
    counted = sent[int(first_index): int(first_index) + int(count)]
    if counted.all() or not counted.any():
        raise ValueError("the counted bits must hold both ones and zeros")
    stream = np.r_[np.zeros(memory, dtype=np.int8), sent]
    offsets = None
    if widths is not None:
        offsets = np.r_[np.zeros(memory), mode_offsets(widths.widths_s, sent.size, widths.first_slot)]
    t, v = far_end_waveform(fe, stream, prev_bit=0, offsets_s=offsets)
    t_first = fe.t_ref_s + (memory + int(first_index)) * fe.ui_s
    measured = eyes.eye_from_bits(t, v, fe.ui_s, t_first, counted, phases=phases, threshold=0.0)
    return float(measured.height_v)


def pad_edges(step: StepResponse) -> FarEnd:
    """The pad's own edges as a FarEnd (no channel, no far end): the closed steps (6) of both sets from
    v_low to v_high, on the steps' grid with the boundary at t = 0 and 40 ps slots; for (10e)."""
    rise, fall, _ = closed_edges(step)
    rise_e = fall_e = None
    if step.has_edge_set:
        rise_e, fall_e, _ = closed_edge_set(step)
    return FarEnd(code=int(step.code), dt_s=float(step.dt_s), edge_s=float(step.edge_s), rise_v=rise, fall_v=fall,
                  v_zero=float(step.v_low), v_one=float(step.v_high), t_ref_s=0.0, ui_s=UI_S,
                  rise_edge_v=rise_e, fall_edge_v=fall_e)


def superposed_tone_v(step: StepResponse, unit) -> float:
    """The amplitude (V) of the fundamental of `unit` (bits at 40 ps slots, repeated) at the pad, from the
    steps superposed by (7) with each edge in its set (7c): TONE_SETTLE_PERIODS periods from the line at
    rest at the unit's last bit, then TONE_PERIODS[unit] periods read whole (10e)."""
    unit = tuple(int(b) for b in _bits(unit))
    if unit not in TONE_PERIODS:
        raise ValueError(f"no tone is read on the pattern {unit!r}: its periods are not set (TONE_PERIODS)")
    if unit.count(1) * 2 != len(unit):
        raise ValueError(f"the pattern {unit!r} is not balanced")
    periods = TONE_PERIODS[unit]
    fe = pad_edges(step)
    bits = np.tile(np.array(unit, dtype=np.int8), TONE_SETTLE_PERIODS + periods)
    t, v = far_end_waveform(fe, bits, prev_bit=unit[-1])
    period = len(unit) * UI_S
    t0 = TONE_SETTLE_PERIODS * period
    return measure.tone_amplitude(t, v, 1 / period, t0, t0 + periods * period)


def superposed_boost_db(step: StepResponse, unit=MODE_BOOST_UNIT) -> float:
    """Equation (10e): 20 log10 of the fundamental of `unit` (1100: the mode's 6.25 GHz) over that of 16
    ones and 16 zeros (781.25 MHz), both from the same steps superposed at the pad (dB)."""
    return measure.boost_db(superposed_tone_v(step, unit), superposed_tone_v(step, LF_UNIT))


def mode_boost_db(step: StepResponse) -> float:
    """The boost at the mode's Nyquist, 6.25 GHz over 781.25 MHz (dB), equation (10e)."""
    return superposed_boost_db(step, MODE_BOOST_UNIT)


# ---- The driver's responses in a file ------------------------------------------------------------


def save_inputs(path: Path | str, responses: Mapping[int, StepResponse], impedances: Mapping[int, tuple],
                *, corner: str, source: str) -> Path:
    """Write the responses and pad impedances (f_hz, z) by code to an .npz file (generated data)."""
    arrays: dict[str, np.ndarray] = {"corner": np.array(corner), "source": np.array(source),
                                     "codes": np.array(sorted(responses), dtype=int)}
    for code in sorted(responses):
        st = responses[code]
        arrays[f"step_{code}"] = np.array([st.dt_s, st.edge_s, st.v_low, st.v_high])
        arrays[f"rise_{code}"], arrays[f"fall_{code}"] = np.asarray(st.rise_v), np.asarray(st.fall_v)
        if st.has_edge_set:
            arrays[f"rise_edge_{code}"] = np.asarray(st.rise_edge_v)
            arrays[f"fall_edge_{code}"] = np.asarray(st.fall_edge_v)
        if code in impedances:
            f, z = impedances[code]
            arrays[f"zf_{code}"], arrays[f"z_{code}"] = np.asarray(f, dtype=float), np.asarray(z, dtype=complex)
    path = Path(path)
    np.savez(path, **arrays)
    return path


@dataclass(frozen=True)
class Inputs:
    """The driver's responses and pad impedances at one corner, and where they came from."""

    corner: str
    source: str
    responses: dict[int, StepResponse]
    impedances: dict[int, tuple]


def load_inputs(path: Path | str) -> Inputs:
    """Read save_inputs' file; every code must carry a step and an impedance (ValueError if not)."""
    path = Path(path)
    try:
        data = np.load(path, allow_pickle=False)
    except (OSError, ValueError) as exc:
        raise ValueError(f"{path}: not a file of the model's inputs ({exc})") from None
    with data:
        try:
            responses, impedances = {}, {}
            for code in data["codes"].tolist():
                dt, edge, v_low, v_high = data[f"step_{code}"].tolist()
                edge_set = {}
                if f"rise_edge_{code}" in data.files or f"fall_edge_{code}" in data.files:
                    edge_set = {"rise_edge_v": data[f"rise_edge_{code}"], "fall_edge_v": data[f"fall_edge_{code}"]}
                responses[code] = StepResponse(code=int(code), dt_s=dt, edge_s=edge, rise_v=data[f"rise_{code}"],
                                               fall_v=data[f"fall_{code}"], v_low=v_low, v_high=v_high, **edge_set)
                impedances[code] = (data[f"zf_{code}"], data[f"z_{code}"])
            corner, source = str(data["corner"]), str(data["source"])
        except KeyError as exc:
            raise ValueError(f"{path}: {exc.args[0]} is missing") from None
    for step in responses.values():
        check_step(step)
    return Inputs(corner=corner, source=source, responses=responses, impedances=impedances)


# ---- Touchstone -----------------------------------------------------------------------------------


class ChannelFileError(ValueError):
    """A channel file the model refuses, with the reason."""


def parse_ports(text: str) -> tuple[int, int, int, int]:
    """'NP,NN,FP,FN' -> four distinct port numbers from 1 to 4."""
    try:
        ports = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise ChannelFileError(f"--ports must be four port numbers NP,NN,FP,FN, not {text!r}") from None
    if len(ports) != 4 or sorted(ports) != [1, 2, 3, 4]:
        raise ChannelFileError(f"--ports must name ports 1 to 4 once each, not {text!r}")
    return ports  # type: ignore[return-value]


def read_touchstone(path: Path | str, ports: tuple[int, int, int, int] = (1, 2, 3, 4), *,
                    reach_hz: float = REACH_HZ, passivity_tol: float = PASSIVITY_TOL) -> skrf.Network:
    """A chip team's 4-port, its ports reordered to in_p, in_n, out_p, out_n (Touchstone numbers NP, NN,
    FP, FN), checked: readable, 4 ports, finite, passive within the tolerance (largest singular value
    of S at most 1 + passivity_tol at every frequency, (8f)) and reaching reach_hz. ChannelFileError
    says why not. The network is returned as read: prepare_channel clips what is within the tolerance,
    and checks the step, the DC extension and the causality (8a to 8i)."""
    path = Path(path)
    if not path.is_file():
        raise ChannelFileError(f"{path}: no such file")
    try:
        net = skrf.Network(str(path))
    except (ValueError, IndexError, KeyError, TypeError, NotImplementedError, UnicodeDecodeError, OSError) as exc:
        reason = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise ChannelFileError(f"{path}: not a Touchstone file that can be read ({reason})") from None
    if net.nports != 4:
        raise ChannelFileError(f"{path}: a {net.nports}-port; the channel must be a 4-port")
    if net.f.size < 2:
        raise ChannelFileError(f"{path}: fewer than two frequencies")
    if not (np.all(np.isfinite(net.s)) and np.all(np.isfinite(net.f))):
        raise ChannelFileError(f"{path}: a value is not finite")
    if np.any(np.diff(net.f) <= 0):
        raise ChannelFileError(f"{path}: the frequencies do not rise")
    if net.f[-1] < reach_hz * (1 - 1e-9):
        raise ChannelFileError(f"{path}: the frequencies end at {net.f[-1] / 1e9:.4g} GHz, "
                               f"short of {reach_hz / 1e9:g} GHz")
    excess, k = passivity_excess(net.s)
    if excess > passivity_tol:
        raise ChannelFileError(f"{path}: not passive: the largest singular value of S is {1 + excess:.6g} "
                               f"at {net.f[k] / 1e9:.4g} GHz, beyond the tolerance of 1 + {passivity_tol:g}")
    order = [p - 1 for p in ports]
    s = net.s[:, order][:, :, order]
    z0 = net.z0[:, order]
    out = skrf.Network(frequency=net.frequency, s=s, z0=z0, name=path.stem)
    if not np.allclose(out.z0, 50.0):
        out.renormalize(50.0)
    return out


# ---- Command line ---------------------------------------------------------------------------------


def channel_lines(ch: PreparedChannel, ports: str) -> list[str]:
    """The channel's figures as the command prints them, before the choice: the loss at 12.5 GHz, the
    file's frequencies and delay (8e), passivity (8f), causality (8g, 8h) and the window (8i), and a
    '# warning:' line for each repair."""
    (f_loss, loss_db), = ch.loss_db_at.items()
    out = [f"# channel {ch.name} (ports {ports}): {ch.f_first_hz / 1e6:.4g} MHz to {ch.f_top_hz / 1e9:.4g} GHz, "
           f"steps up to {ch.step_hz / 1e6:.4g} MHz, delay {ch.delay_s * 1e9:.4g} ns "
           f"({ch.phase_step_rad:.3g} rad a step, at most {PHASE_STEP_MAX:.3g})",
           f"channel_loss_db_at_{f_loss / 1e9:g}ghz = {loss_db:.4g}",
           f"channel_passivity_excess = {ch.passivity_excess:.3g}",
           f"channel_causal_share_pct_sdd21 = {ch.causality['SDD21'] * 100:.3g}",
           f"channel_causal_share_pct_sdd12 = {ch.causality['SDD12'] * 100:.3g}",
           f"channel_causal_share_pct_sdd11 = {ch.causality['SDD11'] * 100:.3g}",
           f"channel_causal_share_pct_sdd22 = {ch.causality['SDD22'] * 100:.3g}",
           f"channel_window_ns = {ch.window_s * 1e9:.4g}",
           f"# passivity: excess up to {PASSIVITY_ROUNDOFF:g} used as it is, up to {PASSIVITY_TOL:g} clipped, above "
           f"refused; causality: the share of SDD21's and SDD12's responses before their arrival, repaired above "
           f"{CAUSAL_REPAIR * 100:g} % and refused above {CAUSAL_REFUSE * 100:g} % (SDD11's and SDD22's printed); "
           f"window: twice the far end's settling ({ch.settle_s * 1e9:.3g} ns), at least {WINDOW_S * 1e9:g} ns"]
    out += [f"# warning: {w}" for w in ch.warnings]
    return out


DRIVER_BENCH = Path(__file__).resolve().parent.parent / "benches" / "model_bench.py"  # the driver benches' runner


def _driver_inputs(corner: str, run: Path, term_code: int | None) -> Inputs:
    """Run the driver benches at the corner for the responses: benches/model_bench.py as a program
    (--responses-only: the boost runs and drv_cap, transistors), which writes RUN/model_inputs.npz,
    then read that file. The package imports no bench: the file (save_inputs, load_inputs) is the
    whole interface. A run that fails raises ValueError with the end of its output."""
    import subprocess

    if not DRIVER_BENCH.is_file():
        raise ValueError(f"the driver benches' runner {DRIVER_BENCH} is not there: give --inputs")
    cmd = [sys.executable, str(DRIVER_BENCH), "--corner", corner, "--out", str(run), "--responses-only"]
    if term_code is not None:
        cmd += ["--term-code", str(int(term_code))]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
        raise ValueError(f"the driver benches failed (exit {done.returncode}): {tail[0]}")
    return load_inputs(Path(run) / INPUTS_FILE)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bandboost.model",
                                     description="the statistical eye through a chip team's Touchstone channel, "
                                                 "and the boost code the model would choose")
    parser.add_argument("--touchstone", required=True, type=Path, help="the channel, a 4-port Touchstone file")
    parser.add_argument("--ports", default="1,2,3,4", help="Touchstone port numbers of near p, near n, far p, far n")
    parser.add_argument("--corner", required=True, help="the corner of the driver's responses: tt, ss or ff")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--inputs", type=Path, help="the driver's responses: a run folder of benches/model_bench.py "
                                                     "(its model_inputs.npz) or such a file")
    source.add_argument("--run", type=Path, help="run folder for the driver benches (default build/run/model/cli/CORNER)")
    parser.add_argument("--term-code", type=int, default=None, help="termination code for the driver benches")
    parser.add_argument("--dj-ps", type=float, default=None,
                        help="deterministic jitter, peak to peak (ps; default the corner's stated figure, "
                             "the worst seed's UI spread after correction)")
    args = parser.parse_args(argv)
    if args.dj_ps is not None and not (math.isfinite(args.dj_ps) and args.dj_ps >= 0):
        print(f"bandboost.model: --dj-ps must be a finite peak to peak of 0 ps or more, not {args.dj_ps!r}",
              file=sys.stderr)
        return 2
    try:
        ports = parse_ports(args.ports)
        net = prepare_channel(read_touchstone(args.touchstone, ports), name=str(args.touchstone))
        from . import corners

        if args.corner not in corners.corners():
            raise ChannelFileError(f"no corner {args.corner!r} (the corners are {', '.join(corners.corners())})")
        for line in channel_lines(net, args.ports):  # the channel's figures, before the driver and the choice
            print(line)
        if args.inputs is not None:
            inputs = load_inputs(args.inputs / INPUTS_FILE if args.inputs.is_dir() else args.inputs)
            if inputs.corner != args.corner:
                raise ChannelFileError(f"{args.inputs}: its responses are of corner {inputs.corner}, not {args.corner}")
        else:
            run = args.run or Path(__file__).resolve().parent.parent / "build" / "run" / "model" / "cli" / args.corner
            inputs = _driver_inputs(args.corner, run, args.term_code)
        assumptions = (corner_assumptions(args.corner) if args.dj_ps is None else
                       corner_assumptions(args.corner, args.dj_ps * 1e-12, "--dj-ps"))
        choice = choose_code(inputs.responses, inputs.impedances, args.corner, channel=net, assumptions=assumptions)
    except ValueError as exc:
        print(f"bandboost.model: {exc}", file=sys.stderr)
        return 2
    a = choice.assumptions
    print(f"# driver responses: {inputs.source}")
    print(f"# model statistical eye at an estimated BER of {a.target_ber:g}, {a.describe()}; "
          f"far end 50 ohm and 200 fF a side")
    for code in sorted(choice.widths_ui):
        print(f"stat_eye_width_ui_code_{code} = {choice.widths_ui[code]:.6g}")
        print(f"stat_eye_height_mv_code_{code} = {choice.heights_v[code] * 1e3:.6g}")
        print(f"stat_eye_open_code_{code} = {int(choice.open_codes[code])}")
    print(f"stat_eye_width_ui = {choice.widths_ui[choice.code]:.6g}")
    print(f"stat_eye_height_mv = {choice.heights_v[choice.code] * 1e3:.6g}")
    print(f"model_dj_ps = {a.dj_s * 1e12:.6g}")
    print(f"model_code_boost = {choice.code}")
    if choice.closed:
        print(choice.closed_line())
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it, so that the StepResponse the driver
    # benches make (they import bandboost.model) is the class the checks know.
    from bandboost import model as _package_model

    sys.exit(_package_model.main())
