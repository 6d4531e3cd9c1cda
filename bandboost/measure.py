"""The block and lane measurements: tone amplitude and boost, return loss, output impedance, energy.

SI units throughout: s, Hz, V, A, ohm, W, J; dB where named. A waveform (t, v) is read as the
straight line through its points (see bandboost.eye.waveform for what is checked).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .eye import _count, _positive, _real, waveform

# Points a period of the tone on the grid a tone is taken from, at the least.
TONE_POINTS_PER_PERIOD = 256
# A grid larger than this is refused rather than allocated (points).
MAX_TONE_POINTS = 20_000_000


@dataclass(frozen=True)
class Tone:
    """The component of v at f over whole periods: v ~ amplitude_v * cos(2 pi f (t - t0_s) + phase_rad)."""

    amplitude_v: float
    phase_rad: float
    frequency_hz: float
    periods: int
    t0_s: float
    t1_s: float  # the end of the whole periods used, <= the t1 asked for


def _window(t: np.ndarray, t0: float, t1: float) -> None:
    """Refuse a window [t0, t1] that is empty or runs outside the waveform's time t."""
    if t1 <= t0:
        raise ValueError(f"t1 = {t1:.6g} s must come after t0 = {t0:.6g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s runs outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")

def tone(t, v, f, t0, t1) -> Tone:
    """c = (2/T) * integral over [t0, t0 + T] of v(t) exp(-j 2 pi f (t - t0)) dt, T = m/f, m = floor((t1 - t0) f).

    amplitude = |c| (V), phase = arg c. m >= 1 whole periods of f must fit in [t0, t1], inside the
    waveform. The integral is a DFT of v resampled (linearly) onto m*K uniform points, K at least
    TONE_POINTS_PER_PERIOD (256) and fine enough for the waveform's median time step: the sum is the
    trapezoid rule of the integral, within about (2 pi / K)^2 / 12 (5e-5 at K = 256) of the amplitude.
    Over whole periods a tone at a whole multiple of 1/T adds nothing (DC, harmonics, a neighbour
    k/T away); any other frequency leaks into c by up to about its amplitude / (pi * its distance from
    f in units of 1/T).
    """
    t, v = waveform(t, v)
    f = _positive(f, "f")
    t0 = _real(t0, "t0")
    t1 = _real(t1, "t1")
    _window(t, t0, t1)
    cycles = (t1 - t0) * f
    m = int(math.floor(cycles + 1e-9 * max(1.0, cycles)))
    if m < 1:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s holds {cycles:.3g} periods of {f:.6g} Hz; at least one is needed")
    period = 1.0 / f
    inside = (t >= t0) & (t <= t0 + m * period)
    native = float(np.median(np.diff(t[inside]))) if np.count_nonzero(inside) > 2 else period
    k = max(TONE_POINTS_PER_PERIOD, int(math.ceil(period / native)))
    n = m * k
    if n > MAX_TONE_POINTS:
        raise ValueError(f"{m} periods at {k} points a period make {n} points, more than {MAX_TONE_POINTS}")
    grid = t0 + (m * period) * np.arange(n) / n
    samples = np.interp(grid, t, v)
    c = 2.0 / n * np.sum(samples * np.exp(-2j * np.pi * m * np.arange(n) / n))
    return Tone(amplitude_v=float(abs(c)), phase_rad=float(np.angle(c)), frequency_hz=f, periods=m,
                t0_s=t0, t1_s=t0 + m * period)


def tone_amplitude(t, v, f, t0, t1) -> float:
    """|c| of `tone`: the amplitude (V) of the component of v at f over whole periods in [t0, t1]."""
    return tone(t, v, f, t0, t1).amplitude_v


def boost_db(a_high, a_low) -> float:
    """boost = 20 log10(a_high / a_low) (dB); both amplitudes positive and finite."""
    a_high = _positive(a_high, "a_high")
    a_low = _positive(a_low, "a_low")
    return 20.0 * math.log10(a_high / a_low)


@dataclass(frozen=True)
class PadBoost:
    """The driver's boost at the pad from a 1010 run and a low-frequency square run.

    boost_db = 20 log10(hf_amplitude_v / lf_amplitude_v), the ratio of the two fundamentals.
    """

    boost_db: float
    hf_amplitude_v: float
    lf_amplitude_v: float
    f_high_hz: float
    f_low_hz: float


def pad_boost(t_hf, v_hf, t_lf, v_lf, *, t0_hf, t0_lf, ui=40e-12, run_bits=16) -> PadBoost:
    """boost = 20 log10(A_hf / A_lf) (dB), from the pad differential voltage (V) of two runs.

    A_hf is the amplitude of the component at f_high = 1/(2 ui) (12.5 GHz at 40 ps) of the 1010 wave,
    A_lf that at f_low = 1/(2 run_bits ui) (781.25 MHz for 16 ones then 16 zeros) of the square wave,
    each by `tone` over the whole periods from t0 (after the start-up settles) to the end of its run.
    Both inputs are square waves of the same levels, so their own fundamentals are equal (but for
    the edges: sin(x)/x with x = pi f t_edge for linear edges of t_edge, -0.5 dB at 12.5 GHz for 15 ps)
    and the figure is the driver's gain at f_high over its gain at f_low, |H(f_high)| / |H(f_low)|,
    where the driver is linear over the swing; where it is not, it is the large-signal ratio of the
    fundamentals, which is what the pad carries.
    """
    ui = _positive(ui, "ui")
    run_bits = _count(run_bits, "run_bits", least=2)
    f_high = 1.0 / (2.0 * ui)
    f_low = 1.0 / (2.0 * run_bits * ui)
    t_hf_arr, v_hf_arr = waveform(t_hf, v_hf)
    t_lf_arr, v_lf_arr = waveform(t_lf, v_lf)
    a_hf = tone_amplitude(t_hf_arr, v_hf_arr, f_high, t0_hf, t_hf_arr[-1])
    a_lf = tone_amplitude(t_lf_arr, v_lf_arr, f_low, t0_lf, t_lf_arr[-1])
    return PadBoost(boost_db=boost_db(a_hf, a_lf), hf_amplitude_v=a_hf, lf_amplitude_v=a_lf,
                    f_high_hz=f_high, f_low_hz=f_low)


def _spectrum(f, x, name: str) -> np.ndarray:
    arr = np.asarray(x)
    if arr.dtype.kind not in "iufc":
        raise ValueError(f"{name} must be an array of numbers")
    arr = arr.astype(complex)
    if arr.ndim != 1 or arr.size != f.size:
        raise ValueError(f"{name} must be 1-D with one value a frequency ({f.size}), not of shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name} holds a value that is not finite")
    return arr


def _frequencies(f) -> np.ndarray:
    arr = np.asarray(f)
    if arr.dtype.kind == "c":
        if np.any(arr.imag != 0):
            raise ValueError("f must be real")
        arr = arr.real
    if arr.dtype.kind not in "iuf":
        raise ValueError("f must be an array of real numbers")
    arr = arr.astype(float)
    if arr.ndim != 1 or arr.size < 1:
        raise ValueError("f must be a non-empty 1-D array")
    if not np.all(np.isfinite(arr)) or np.any(arr <= 0):
        raise ValueError("f must be positive and finite")
    if arr.size > 1 and not np.all(np.diff(arr) > 0):
        raise ValueError("f must rise")
    return arr


# Below this |Gamma| the double-precision ratio carries no information; RL is capped at 300 dB.
GAMMA_FLOOR = 1e-15


def return_loss_db(f, v, i, z0_diff=100.0) -> np.ndarray:
    """RL = -20 log10 |Gamma| (dB), Gamma = (Zin - Z0) / (Zin + Z0), Zin = V / I, at each f (Hz).

    v is the differential voltage across the pads (V, complex phasor of an AC run), i the current
    into the pad port from the source (A, the same sign as v for a passive load: pass -i(vsrc) where
    the current is a source's own branch current). Z0 = z0_diff (ohm, 100 differential). A passive
    port has Re(Zin) >= 0 and |Gamma| <= 1; Re(Zin) < 0 is refused as a reversed current. |Gamma|
    below 1e-15 counts as 1e-15 (RL 300 dB).
    """
    f = _frequencies(f)
    v = _spectrum(f, v, "v")
    i = _spectrum(f, i, "i")
    z0 = _positive(z0_diff, "z0_diff")
    if np.any(i == 0):
        raise ValueError("i is zero at some frequency: no impedance")
    zin = v / i
    if np.any(zin.real < -1e-9 * np.abs(zin)):
        k = int(np.argmax(zin.real < -1e-9 * np.abs(zin)))
        raise ValueError(f"Re(Zin) < 0 at {f[k]:.6g} Hz ({zin[k]:.6g} ohm): is the current's sign reversed?")
    gamma = np.abs((zin - z0) / (zin + z0))
    return -20.0 * np.log10(np.maximum(gamma, GAMMA_FLOOR))


@dataclass(frozen=True)
class WorstReturnLoss:
    """The least return loss in a band, and where it falls."""

    rl_db: float
    f_hz: float


def worst_return_loss(f, rl, f_lo, f_hi) -> WorstReturnLoss:
    """min of rl(f) over f_lo <= f <= f_hi (dB), with rl at f_lo and f_hi interpolated linearly in log f.

    The sweep must cover the band: f[0] <= f_lo < f_hi <= f[-1].
    """
    f = _frequencies(f)
    rl = np.asarray(rl)
    if rl.dtype.kind not in "iuf" or rl.ndim != 1 or rl.size != f.size:
        raise ValueError(f"rl must be a real 1-D array with one value a frequency ({f.size})")
    rl = rl.astype(float)
    if not np.all(np.isfinite(rl)):
        raise ValueError("rl holds a value that is not finite")
    f_lo = _positive(f_lo, "f_lo")
    f_hi = _positive(f_hi, "f_hi")
    if f_hi <= f_lo:
        raise ValueError(f"f_hi = {f_hi:.6g} Hz must be above f_lo = {f_lo:.6g} Hz")
    if f_lo < f[0] or f_hi > f[-1]:
        raise ValueError(f"the sweep ({f[0]:.6g} to {f[-1]:.6g} Hz) does not cover {f_lo:.6g} to {f_hi:.6g} Hz")
    logf = np.log(f)
    inside = (f > f_lo) & (f < f_hi)
    cand_f = np.concatenate(([f_lo], f[inside], [f_hi]))
    cand_rl = np.concatenate(([np.interp(math.log(f_lo), logf, rl)], rl[inside], [np.interp(math.log(f_hi), logf, rl)]))
    k = int(np.argmin(cand_rl))
    return WorstReturnLoss(rl_db=float(cand_rl[k]), f_hz=float(cand_f[k]))


def output_impedance(v1, i1, v2, i2) -> float:
    """Zout = -(v2 - v1) / (i2 - i1) (ohm), from two DC operating points (V, A) of one side.

    i is the current the pad delivers out of the block into the bench (a load drawing more current
    pulls the pad down, so a passive output gives Zout > 0). A result <= 0 is refused as a reversed
    current or points taken the wrong way round.
    """
    v1, i1, v2, i2 = (_real(x, name) for x, name in ((v1, "v1"), (i1, "i1"), (v2, "v2"), (i2, "i2")))
    if i2 == i1:
        raise ValueError("the two operating points carry the same current: no impedance")
    z = -(v2 - v1) / (i2 - i1)
    if z <= 0:
        raise ValueError(f"Zout = {z:.6g} ohm is not positive: i must be the current out of the pad")
    return z


def energy_per_bit(t, p, t0, t1, bits) -> float:
    """E = (integral over [t0, t1] of p(t) dt) / bits (J/bit), p the supply power (W), linear between points.

    p is the power the supply delivers (positive; from ngspice, -vdd * i(vdd_source)). The window
    must lie inside the waveform; a non-positive energy is refused as a sign error.
    """
    t, p = waveform(t, p)
    t0 = _real(t0, "t0")
    t1 = _real(t1, "t1")
    bits = _count(bits, "bits")
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    energy = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))
    if energy <= 0:
        raise ValueError(f"the energy over the window is {energy:.6g} J: p must be the power the supply delivers")
    return energy / bits


# ---- differential pads: return loss, mode conversion, impedance ------------------------------

def diff_impedance(f, vp, vn, ip, i_n) -> np.ndarray:
    """Zdd = vd / id (ohm) at each f (Hz), vd = vp - vn, id = (ip - i_n) / 2.

    vp, vn are the pads' voltage phasors (V) of an AC run that drives the pads differentially, ip,
    i_n the currents into each pad from its source (A, positive into the pad for a passive load).
    Both pads' currents count, so a load whose two sides differ reads the same whichever pad carries
    which side (a single pad's current would read one side only).
    """
    f = _frequencies(f)
    vp, vn = _spectrum(f, vp, "vp"), _spectrum(f, vn, "vn")
    ip, i_n = _spectrum(f, ip, "ip"), _spectrum(f, i_n, "i_n")
    vd = vp - vn
    id_ = (ip - i_n) / 2.0
    if np.any(id_ == 0):
        raise ValueError("the differential current is zero at some frequency: no impedance")
    if np.any(vd == 0):
        raise ValueError("the differential voltage is zero at some frequency: is the drive common-mode?")
    return vd / id_


def diff_return_loss_db(f, vp, vn, ip, i_n, z0_diff=100.0) -> np.ndarray:
    """RL = -20 log10 |(Zdd - Z0) / (Zdd + Z0)| (dB), Zdd = (vp - vn) / ((ip - i_n) / 2) (diff_impedance).

    Z0 = z0_diff (100 ohm differential). The run drives the pads differentially; both pads'
    currents make id, so the figure does not depend on which side is high.
    """
    f = _frequencies(f)
    vp, vn = _spectrum(f, vp, "vp"), _spectrum(f, vn, "vn")
    ip, i_n = _spectrum(f, ip, "ip"), _spectrum(f, i_n, "i_n")
    diff_impedance(f, vp, vn, ip, i_n)  # refuses a zero current or voltage
    return return_loss_db(f, vp - vn, (ip - i_n) / 2.0, z0_diff=z0_diff)


def admittance_from_two_drives(f, drive_a, drive_b) -> np.ndarray:
    """The pads' 2x2 admittance matrix Y (S) at each f, from two AC runs with independent drives.

    Each drive is (vp, vn, ip, i_n): the pad voltages (V) and the currents into the pads (A) of one
    run. I = Y V for both runs: [ip_a ip_b; in_a in_b] = Y [vp_a vp_b; vn_a vn_b], so
    Y = I V^-1 (shape (len(f), 2, 2)). The two drives must be independent (e.g. one differential,
    one common-mode); a singular pair is refused.
    """
    f = _frequencies(f)
    if len(drive_a) != 4 or len(drive_b) != 4:
        raise ValueError("each drive is (vp, vn, ip, i_n)")
    a = [_spectrum(f, x, n) for x, n in zip(drive_a, ("vp_a", "vn_a", "ip_a", "in_a"))]
    b = [_spectrum(f, x, n) for x, n in zip(drive_b, ("vp_b", "vn_b", "ip_b", "in_b"))]
    v = np.empty((f.size, 2, 2), dtype=complex)
    i = np.empty((f.size, 2, 2), dtype=complex)
    v[:, 0, 0], v[:, 1, 0], i[:, 0, 0], i[:, 1, 0] = a
    v[:, 0, 1], v[:, 1, 1], i[:, 0, 1], i[:, 1, 1] = b
    det = v[:, 0, 0] * v[:, 1, 1] - v[:, 0, 1] * v[:, 1, 0]
    scale = np.abs(v).max(axis=(1, 2)) ** 2
    if np.any(np.abs(det) <= 1e-9 * scale):
        raise ValueError("the two drives are not independent: no admittance matrix")
    return i @ np.linalg.inv(v)


@dataclass(frozen=True)
class MixedMode:
    """Mixed-mode reflection of the pads: sdd (differential, 100 ohm), scd (differential in, common
    out, 25 ohm common-mode reference), at each frequency."""

    f_hz: np.ndarray
    sdd: np.ndarray
    scd: np.ndarray


def mixed_mode(f, y, z0_se=50.0) -> MixedMode:
    """Sdd11 and Scd11 of a two-pad port from its admittance matrix Y (S), shape (len(f), 2, 2).

    S = (I - z0 Y)(I + z0 Y)^-1 with z0 = z0_se (50 ohm a pad, i.e. 100 ohm differential and 25 ohm
    common-mode); with M = [[1, -1], [1, 1]] / sqrt(2), M S M^-1 = [[Sdd, Sdc], [Scd, Scc]]:
    Sdd11 = (S11 - S12 - S21 + S22) / 2 and Scd11 = (S11 - S12 + S21 - S22) / 2.
    """
    f = _frequencies(f)
    y = np.asarray(y)
    if y.dtype.kind not in "iufc" or y.shape != (f.size, 2, 2):
        raise ValueError(f"y must be a numeric array of shape ({f.size}, 2, 2), not {y.shape}")
    y = y.astype(complex)
    if not np.all(np.isfinite(y)):
        raise ValueError("y holds a value that is not finite")
    z0 = _positive(z0_se, "z0_se")
    eye2 = np.eye(2)
    s = (eye2 - z0 * y) @ np.linalg.inv(eye2 + z0 * y)
    sdd = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
    scd = (s[:, 0, 0] - s[:, 0, 1] + s[:, 1, 0] - s[:, 1, 1]) / 2
    return MixedMode(f_hz=f, sdd=sdd, scd=scd)


def mode_conversion_db(f, y, z0_se=50.0) -> np.ndarray:
    """20 log10 |Scd11| (dB, negative: the lower, the less conversion), Scd11 from `mixed_mode`.

    |Scd11| below 1e-15 counts as 1e-15 (-300 dB): a balanced load converts nothing.
    """
    mm = mixed_mode(f, y, z0_se)
    return 20.0 * np.log10(np.maximum(np.abs(mm.scd), GAMMA_FLOOR))


def worst_over_states(values: dict) -> tuple[object, float]:
    """The key and value of the least figure of a dict {state: value}; at least one state, all finite."""
    if not values:
        raise ValueError("no states")
    for key, x in values.items():
        _real(x, f"value of {key}")
    key = min(values, key=lambda k: values[k])
    return key, float(values[key])


# ---- output impedance at the operating point ----------------------------------------------------

def incremental_impedance(v_plus, i_plus, v_minus, i_minus, *, max_step_v=0.02) -> float:
    """Zout = -(v_plus - v_minus) / (i_plus - i_minus) (ohm): the incremental value at the operating point.

    (v, i) are the pad voltage (V) and the current the block delivers out of the pad into the bench
    (A), at the operating point with a small current step added (+delta, then -delta). A step that
    moves the pad by more than max_step_v (20 mV) is refused as no longer incremental; a non-positive
    result as a reversed current.
    """
    v_plus, i_plus, v_minus, i_minus = (_real(x, n) for x, n in (
        (v_plus, "v_plus"), (i_plus, "i_plus"), (v_minus, "v_minus"), (i_minus, "i_minus")))
    if abs(v_plus - v_minus) > _positive(max_step_v, "max_step_v"):
        raise ValueError(f"the step moved the pad by {abs(v_plus - v_minus) * 1e3:.3g} mV: not incremental")
    return output_impedance(v_minus, i_minus, v_plus, i_plus)


# ---- transient figures at the pad ---------------------------------------------------------------

def settled_level(t, v, t_end, ui, settle_ui=4, guard_ui=0.5) -> float:
    """Mean of v (V) over [t_end - (settle_ui + guard_ui) ui, t_end - guard_ui ui] (time-weighted,
    linear between points): the settled level of a run that ends at the UI boundary t_end.

    The guard keeps the next edge out: at the pad's UI boundary (its mean crossing) the edge is
    already half done, and a window up to the boundary read the levels 2 to 5 % low (the driver's
    benches, drv_boost).
    """
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_end = _real(t_end, "t_end")
    settle = _positive(settle_ui, "settle_ui") * ui
    guard = _real(guard_ui, "guard_ui") * ui
    if guard < 0:
        raise ValueError("guard_ui must not be negative")
    t1 = t_end - guard
    t0 = t1 - settle
    _window(t, t0, t1)
    grid = np.linspace(t0, t1, max(64, int(math.ceil(settle / 0.05e-12)) + 1))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / settle)


def dc_swing(t, vd, t_ones_end, t_zeros_end, ui, settle_ui=4, guard_ui=0.5) -> float:
    """DC swing (V, peak-to-peak differential) = settled vd at the end of a run of ones minus that at the
    end of a run of zeros, each the mean over settle_ui UI ending guard_ui UI before the run's end
    (settled_level). A swing that is not positive is refused (a swapped polarity or runs)."""
    hi = settled_level(t, vd, t_ones_end, ui, settle_ui, guard_ui)
    lo = settled_level(t, vd, t_zeros_end, ui, settle_ui, guard_ui)
    if hi <= lo:
        raise ValueError(f"the ones settle at {hi:.4g} V, not above the zeros' {lo:.4g} V: polarity or runs swapped")
    return hi - lo


@dataclass(frozen=True)
class BoostSteps:
    """Steps of boost between adjacent codes (dB): step k = boost(k+1) - boost(k)."""

    steps_db: tuple
    largest_db: float
    largest_at: int  # the lower code of the largest step
    least_db: float
    least_at: int


def boost_steps(boost_by_code: dict) -> BoostSteps:
    """Largest and smallest step of a boost table {code: dB} over adjacent codes 0..n-1 (n >= 2, no gap)."""
    if not isinstance(boost_by_code, dict) or len(boost_by_code) < 2:
        raise ValueError("a boost table of at least two codes is needed")
    codes = sorted(boost_by_code)
    if codes != list(range(len(codes))):
        raise ValueError(f"the codes must be 0..{len(codes) - 1} with no gap, not {codes}")
    b = [_real(boost_by_code[c], f"boost of code {c}") for c in codes]
    steps = tuple(b[k + 1] - b[k] for k in range(len(b) - 1))
    hi = int(np.argmax(steps))
    lo = int(np.argmin(steps))
    return BoostSteps(steps_db=steps, largest_db=steps[hi], largest_at=hi, least_db=steps[lo], least_at=lo)


def cut_step(t, v, t_edge, dt, lead, length) -> tuple[np.ndarray, float]:
    """The samples of v on a uniform grid of dt from t_edge - lead for `length` (s): (samples, edge_s).

    Sample k is at t_edge - lead + k dt; the edge falls at edge_s = lead on that grid (lead is
    rounded to a whole number of dt). The grid must lie inside the waveform.
    """
    t, v = waveform(t, v)
    dt = _positive(dt, "dt")
    t_edge = _real(t_edge, "t_edge")
    k_lead = int(round(_positive(lead, "lead") / dt))
    n = int(round(_positive(length, "length") / dt)) + 1
    t0 = t_edge - k_lead * dt
    _window(t, t0, t0 + (n - 1) * dt)
    return np.interp(t0 + dt * np.arange(n), t, v), k_lead * dt


def ui_grid(t, v, bits, t_ref, ui, max_lag=8) -> float:
    """The time (s) at which bit 0 of `bits` starts at the point where v is observed.

    The UI boundaries are the mean position of v's crossings of 0 folded on the UI (circular mean
    of (t_c - t_ref) mod ui); the whole number of UI of latency, 0 .. max_lag, is the one at which
    the signs of v at the UI centres agree best with the bits (1 = v > 0). At least 90 % must agree,
    and the best lag must beat every other by 10 % of the bits, or the grid is refused.
    """
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_ref = _real(t_ref, "t_ref")
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 8 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a 1-D array of at least 8 zeros and ones")
    s = np.sign(v)
    k = np.nonzero(s[:-1] * s[1:] < 0)[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    tc = tc[tc > t_ref]
    if tc.size < 4:
        raise ValueError(f"only {tc.size} crossings of 0 after {t_ref:.4g} s: no UI grid")
    ang = 2 * np.pi * ((tc - t_ref) % ui) / ui
    phase = (math.atan2(np.sin(ang).mean(), np.cos(ang).mean()) % (2 * np.pi)) * ui / (2 * np.pi)
    scores = {}
    for lag in range(_count(max_lag, "max_lag", least=0) + 1):
        t0 = t_ref + phase + lag * ui
        centres = t0 + ui * (np.arange(b.size) + 0.5)
        if centres[-1] > t[-1]:
            continue
        scores[lag] = float(np.mean((np.interp(centres, t, v) > 0) == (b == 1)))
    if not scores:
        raise ValueError("the waveform ends before the bits do at every lag")
    best = max(scores, key=scores.get)
    others = [s_ for lag, s_ in scores.items() if lag != best]
    if scores[best] < 0.9 or (others and (scores[best] - max(others)) * b.size < 4):
        raise ValueError(f"no lag fits the bits: agreement {scores}")
    return t_ref + phase + best * ui


# ---- UI widths of a 1010 pattern at the pad -----------------------------------------------------

# A period's four widths must add up to the period within UI_PERIOD_TOL of it, and each width lie
# within UI_WIDTH_TOL of a quarter period; anything else is a missing or an extra crossing (a
# glitch, a wrong period, a pattern that is not 1010) and is refused.
UI_PERIOD_TOL = 0.02
UI_WIDTH_TOL = 0.5


@dataclass(frozen=True)
class UiWidths:
    """The four UI widths of a period of a 1010 pattern, each the mean over whole periods (s).

    widths_s[k] is UI k, UI 0 the first that starts at or after t_from; t0_s the crossing that
    starts UI 0 of the first period used; rising_first True when vd rises through 0 there.
    """

    widths_s: tuple[float, float, float, float]
    periods: int
    t0_s: float
    rising_first: bool


def _zero_crossings(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Times of v's crossings of 0 (linear between points) and their direction (+1 rising, -1 falling).

    A sample exactly at 0 is taken with the sign of the sample before it, so that a touch of 0 is
    no crossing and a crossing through a 0 sample is counted once.
    """
    s = np.sign(v)
    for k in range(1, s.size):
        if s[k] == 0:
            s[k] = s[k - 1]
    if s[0] == 0:
        nz = np.nonzero(s)[0]
        s[: nz[0] if nz.size else s.size] = s[nz[0]] if nz.size else 1.0
    k = np.nonzero(s[:-1] * s[1:] < 0)[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc, s[k + 1]


def ui_widths(t, vd, period_s, t_from, periods) -> UiWidths:
    """The four UI widths (s) of each period of vd, from its crossings of 0, averaged over `periods`.

    vd carries a 1010 pattern, so that every UI boundary is a crossing. UI 0 starts at the first
    crossing at or after t_from; UI k of period p runs from crossing 4p + k to crossing 4p + k + 1,
    and widths_s[k] is the mean over p = 0 .. periods - 1. Refused: a waveform that is missing or
    garbled (see bandboost.eye.waveform), fewer than 4 periods + 1 crossings after t_from, a period
    whose four widths do not add up to period_s within 2 %, or a width outside a quarter period
    +-50 % (an extra or a missing crossing, a wrong period).
    """
    t, vd = waveform(t, vd)
    period = _positive(period_s, "period_s")
    t_from = _real(t_from, "t_from")
    n = _count(periods, "periods")
    tc, direction = _zero_crossings(t, vd)
    keep = tc >= t_from
    tc, direction = tc[keep], direction[keep]
    if tc.size < 4 * n + 1:
        raise ValueError(f"{tc.size} crossings of 0 at or after {t_from:.6g} s; {4 * n + 1} are needed "
                         f"for {n} periods")
    w = np.diff(tc[: 4 * n + 1]).reshape(n, 4)
    quarter = period / 4.0
    bad = np.abs(w - quarter) > UI_WIDTH_TOL * quarter
    if np.any(bad):
        p, k = (int(x) for x in np.argwhere(bad)[0])
        raise ValueError(f"UI {k} of period {p} is {w[p, k] * 1e12:.4g} ps wide, not near a quarter of "
                         f"{period * 1e12:.4g} ps: a crossing is missing or extra")
    sums = w.sum(axis=1)
    off = np.abs(sums - period) > UI_PERIOD_TOL * period
    if np.any(off):
        p = int(np.argmax(off))
        raise ValueError(f"period {p}'s four UIs add up to {sums[p] * 1e12:.4g} ps, not {period * 1e12:.4g} ps")
    mean = w.mean(axis=0)
    return UiWidths(widths_s=tuple(float(x) for x in mean), periods=n, t0_s=float(tc[0]),
                    rising_first=bool(direction[0] > 0))


def ui_spread(widths) -> float:
    """max - min of the UI widths (same unit as given); at least two finite widths."""
    arr = np.asarray(getattr(widths, "widths_s", widths))
    if arr.dtype.kind not in "iuf" or arr.ndim != 1 or arr.size < 2:
        raise ValueError("widths must be a 1-D array of at least two real numbers")
    arr = arr.astype(float)
    if not np.all(np.isfinite(arr)):
        raise ValueError("a width is not finite")
    return float(arr.max() - arr.min())


# ---- headroom of devices meant to stay in saturation ----------------------------------------------

@dataclass(frozen=True)
class Headroom:
    """The least of margin(t) = vds(t) - vdsat(t) over a window (V), where it falls (s), and the share of
    the window's time (0 .. 1) over which the margin is below 0 (the device in triode)."""

    least_v: float
    at_s: float
    below_fraction: float


def _margin_in_window(t: np.ndarray, m: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The points of m inside [t0, t1] with m interpolated (linearly) at both ends."""
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    mw = np.concatenate(([np.interp(t0, t, m)], m[inside], [np.interp(t1, t, m)]))
    return tw, mw


def _below_fraction(t: np.ndarray, m: np.ndarray) -> float:
    """The share of [t[0], t[-1]] over which the straight line through (t, m) is below 0."""
    dt = np.diff(t)
    a, b = m[:-1], m[1:]
    frac = np.where((a < 0) & (b < 0), 1.0, 0.0)
    cross = (a < 0) != (b < 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(a < 0, -a, -b) / (np.abs(a) + np.abs(b))
    frac = np.where(cross, part, frac)
    return float(np.sum(frac * dt) / (t[-1] - t[0]))


def least_headroom(t, vds, vdsat, t0, t1) -> Headroom:
    """margin(t) = vds(t) - vdsat(t) (V), its least over [t0, t1] and where, and the time share below 0.

    vds is the device's drain-source voltage and vdsat its saturation voltage (the model's own
    operating-point output), both on the time points t (s); between points the margin is the straight
    line. The window must lie inside the waveform. A tail or cascode device is meant to stay in
    saturation: margin > 0 all the time.
    """
    t, vds = waveform(t, vds)
    _, vdsat = waveform(t, vdsat)
    t0, t1 = _real(t0, "t0"), _real(t1, "t1")
    tw, mw = _margin_in_window(t, vds - vdsat, t0, t1)
    k = int(np.argmin(mw))
    return Headroom(least_v=float(mw[k]), at_s=float(tw[k]), below_fraction=_below_fraction(tw, mw))


def least_headroom_on(t, side_a, side_b, t0, t1) -> Headroom:
    """The on device's margin vds - vdsat (V) of a switching pair, its least over [t0, t1] and where.

    side_a, side_b: (vds, vdsat, ids) of each device of the pair, on the time points t (V, V, A). At
    each point the on device is the one carrying the larger current (a tie goes to side a); its
    margin is taken there, so the least is that of whichever side is on (the off device's vds - vdsat
    is no concern). Swapping the sides gives the same result but at a tie.
    """
    for name, side in (("side_a", side_a), ("side_b", side_b)):
        if not isinstance(side, (tuple, list)) or len(side) != 3:
            raise ValueError(f"{name} must be (vds, vdsat, ids)")
    t, _ = waveform(t, side_a[0])
    parts = [[waveform(t, x)[1] for x in side] for side in (side_a, side_b)]
    (va, sa, ia), (vb, sb, ib) = parts
    margin = np.where(ia >= ib, va - sa, vb - sb)
    t0, t1 = _real(t0, "t0"), _real(t1, "t1")
    tw, mw = _margin_in_window(t, margin, t0, t1)
    k = int(np.argmin(mw))
    return Headroom(least_v=float(mw[k]), at_s=float(tw[k]), below_fraction=_below_fraction(tw, mw))


def least_level(t, waves, t0, t1) -> float:
    """The least value (V) of any of the waveforms `waves` (each on the time points t) over [t0, t1],
    straight lines between points, the window inside the waveforms; at least one waveform."""
    if not isinstance(waves, (tuple, list)) or not waves:
        raise ValueError("waves must be a non-empty list of waveforms")
    t0, t1 = _real(t0, "t0"), _real(t1, "t1")
    least = math.inf
    for v in waves:
        tt, vv = waveform(t, v)
        least = min(least, float(np.min(_margin_in_window(tt, vv, t0, t1)[1])))
    return least


def peak_to_peak(t, v, t0, t1) -> float:
    """max - min of v over [t0, t1] (straight lines between points; the window inside the waveform)."""
    t, v = waveform(t, v)
    vw = _margin_in_window(t, v, _real(t0, "t0"), _real(t1, "t1"))[1]
    return float(np.max(vw) - np.min(vw))


def percent_of(part, whole) -> float:
    """100 * part / whole (%): a current as a share of another; part >= 0, whole > 0, both finite."""
    part = _real(part, "part")
    whole = _positive(whole, "whole")
    if part < 0:
        raise ValueError(f"part must not be negative, not {part!r}")
    return 100.0 * part / whole


def static_swing(vd_one, vd_zero) -> float:
    """DC swing (V, peak-to-peak differential) = vd with the data at 1 - vd with the data at 0, from two
    operating points; refused unless vd_one > 0 > vd_zero (a swapped polarity or a driver that does
    not switch)."""
    vd_one = _real(vd_one, "vd_one")
    vd_zero = _real(vd_zero, "vd_zero")
    if not vd_one > 0 > vd_zero:
        raise ValueError(f"vd is {vd_one:.4g} V at 1 and {vd_zero:.4g} V at 0: not a switching driver of "
                         "the right polarity")
    return vd_one - vd_zero


# ---- a steady current's sag, UI by UI -------------------------------------------------------------

def ui_means(t, x, t_first, ui, count) -> np.ndarray:
    """The mean of x over each UI [t_first + k ui, t_first + (k + 1) ui], k = 0 .. count - 1: the
    integral of the straight line through (t, x) over the UI, divided by ui (exact for that line: the
    UI bounds are put into the grid). Every UI must lie inside the waveform."""
    t, x = waveform(t, x)
    ui = _positive(ui, "ui")
    t_first = _real(t_first, "t_first")
    count = _count(count, "count")
    bounds = t_first + ui * np.arange(count + 1)
    _window(t, float(bounds[0]), float(bounds[-1]))
    grid = np.union1d(t[(t > bounds[0]) & (t < bounds[-1])], bounds)
    xs = np.interp(grid, t, x)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (xs[1:] + xs[:-1]) * np.diff(grid))))
    at = np.interp(bounds, grid, area)
    return np.diff(at) / ui


@dataclass(frozen=True)
class CurrentSag:
    """The loss of a steady current UI by UI against its settled value (%, positive where the current
    is below it): loss_k = 100 (settled - i_k) / settled, i_k the UI's mean current."""

    settled_a: float
    worst_pct: float     # the largest loss of any one UI
    worst_index: int     # which UI (0-based, in the order given)
    mean_pct: float      # the loss of the mean over all the UIs (the mean of loss_k)
    per_ui_pct: np.ndarray


def current_sag(per_ui, settled) -> CurrentSag:
    """The sag of a current meant to be steady (a DC driver's tail) from its per-UI means `per_ui` (A,
    ui_means) against its settled value `settled` (A, settled_level after a long run of equal bits):
    the worst UI's loss and the mean loss (CurrentSag). The settled current must be positive and
    every mean finite."""
    settled = _positive(settled, "settled")
    arr = np.asarray(per_ui)
    if arr.ndim != 1 or arr.size == 0 or arr.dtype.kind not in "iuf":
        raise ValueError("per_ui must be a non-empty 1-D array of real numbers")
    arr = arr.astype(float)
    if not np.all(np.isfinite(arr)):
        raise ValueError("a UI's mean current is not finite")
    loss = 100.0 * (settled - arr) / settled
    k = int(np.argmax(loss))
    return CurrentSag(settled_a=settled, worst_pct=float(loss[k]), worst_index=k, mean_pct=float(np.mean(loss)),
                      per_ui_pct=loss)
