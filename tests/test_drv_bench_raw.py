"""Known-answer tests of the boost bench's figures read from a synthetic raw file (no simulator).

    python3 -m pytest -q tests/test_drv_bench_raw.py

drv_bench.boost_analysis reads drv_boost.raw as ngspice writes it and makes the boost, the DC swing
and the model's step responses. Here the raw file is written by the test: the boost pattern as an NRZ
waveform at the pads, +-A_lf through the warm-up and the 16/16 square, +-A_hf through the 1010 runs,
linear 2 ps edges centred on the UI boundaries, starting 1.3 UI after the nominal stream start (a
latency the bench must find). The known answers:
  boost_db = 20 log10(A_hf / A_lf)   (the ratio of the fundamentals of two squares of equal edges;
                                      a 2 ps edge takes 0.03 % off the 12.5 GHz fundamental)
  swing    = 2 A_lf                  (settled levels of the 16 ones and the 16 zeros)
  rise_v   settles at +A_lf and fall_v at -A_lf; v_low = -A_lf, v_high = +A_lf
  gate_ratio = 0.5                   (the booster's gate written as half the pre-driver's swing)
A ratio of 2 and of 1/2 are both run, so a swapped pair of windows or a factor of 2 fails.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import drv_bench
from bandboost import rawfile

DT = 0.5e-12
EDGE = 2e-12
LATENCY_UI = 1.3
VDD = 0.7
CURRENTS = ("vdd_cur", "far_cur", "mux_cur", "ck_cur", "bias_cur")


def nrz(t: np.ndarray, bits, t0: float, ui: float, amp) -> np.ndarray:
    """+-amp[k] for bit k from t0 + k ui, linear edges of EDGE centred on the boundaries."""
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0) * np.asarray(amp, dtype=float)
    x = (t - t0) / ui
    k = np.clip(np.floor(x).astype(int), 0, len(levels) - 1)
    v = levels[k]
    # the ramp across each boundary j (between bit j-1 and bit j)
    frac = x - np.floor(x)
    near_next = frac > 1 - EDGE / (2 * ui)
    near_prev = frac < EDGE / (2 * ui)
    nxt = np.clip(k + 1, 0, len(levels) - 1)
    prv = np.clip(k - 1, 0, len(levels) - 1)
    w_next = (frac - (1 - EDGE / (2 * ui))) * ui / EDGE  # 0 .. 0.5 before the boundary
    w_prev = 0.5 - frac * ui / EDGE                       # 0.5 .. 0 after it
    v = np.where(near_next, v + (levels[nxt] - v) * w_next, v)
    v = np.where(near_prev & (k > 0), v + (levels[prv] - v) * w_prev, v)
    before = x < 0
    v[before] = levels[0]
    return v


def write_raw(path: Path, names: list[str], kinds: list[str], t: np.ndarray, columns: list[np.ndarray]) -> None:
    """An ngspice ASCII raw file of one transient plot."""
    lines = ["Title: * synthetic drv_boost", "Date: Thu Jan  1 00:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {t.size}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    data = np.column_stack([t] + columns)
    for j, row in enumerate(data):
        lines.append(f" {j}\t{row[0]:.15e}")
        lines += [f"\t{x:.15e}" for x in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def synthetic_run(folder: Path, a_lf: float, a_hf: float, drop: str | None = None,
                  unsettled: float = 1.0) -> Path:
    """unsettled: the factor on the amplitude of the parts the bench must not read, the first of the
    low-frequency periods (after the warm-up) and the 1010 run's first HF_SETTLE_UI UI (1: settled)."""
    pat = drv_bench.boost_pattern()
    ui = drv_bench.UI
    t_stream = drv_bench.TCK0 + drv_bench.PERIOD + LATENCY_UI * ui
    tstop = drv_bench.TCK0 + drv_bench.PERIOD + (len(pat.bits) + 6) * ui
    t = np.arange(0.0, tstop, DT)
    # the 16/16 square and what precedes it at A_lf, the 1010 runs after it at A_hf
    square_end = pat.memory_end  # the 1010 runs after the isolated bits' part start here
    amp = [a_lf if k < square_end else a_hf for k in range(len(pat.bits))]
    for k in list(range(pat.lf - 32, pat.lf)) + list(range(pat.memory_end, pat.hf)):
        amp[k] *= unsettled
    vd = nrz(t, pat.bits, t_stream, ui, amp)
    pre = VDD - 0.15 + 0.15 * np.sign(vd)
    gate = 0.3 + 0.5 * (pre - pre.mean())
    names = ["vd", "v(x1.pre_p)", "v(x1.xbst.g_p)"] + [f"i({c})" for c in CURRENTS]
    kinds = ["voltage"] * 3 + ["current"] * len(CURRENTS)
    cols = [vd, pre, gate] + [np.full_like(t, 10e-3) for _ in CURRENTS]
    if drop is not None:
        k = names.index(drop)
        del names[k], kinds[k], cols[k]
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "drv_boost.raw", names, kinds, t, cols)
    return folder


@pytest.mark.parametrize("a_lf,a_hf", [(0.08, 0.16), (0.16, 0.08)])
def test_boost_swing_and_steps_from_a_known_raw_file(tmp_path, a_lf, a_hf):
    run = drv_bench.boost_analysis(synthetic_run(tmp_path, a_lf, a_hf), 3, VDD)
    # the edges' share of the fundamentals and the interpolation: within 0.05 dB
    assert run.boost_db == pytest.approx(20 * math.log10(a_hf / a_lf), abs=0.05)
    assert run.swing_v == pytest.approx(2 * a_lf, rel=0.01)
    step = run.step
    assert step.code == 3
    assert step.v_low == pytest.approx(-a_lf, rel=0.01)
    assert step.v_high == pytest.approx(a_lf, rel=0.01)
    assert step.rise_v[-1] == pytest.approx(a_lf, rel=0.01)
    assert step.fall_v[-1] == pytest.approx(-a_lf, rel=0.01)
    # before the edge each step sits at the level it leaves
    assert step.rise_v[0] == pytest.approx(-a_lf, rel=0.01)
    assert step.fall_v[0] == pytest.approx(a_lf, rel=0.01)
    # the edge falls where the crossing is: the rise is at 0 V there (within one grid point's slope)
    k = int(round(step.edge_s / step.dt_s))
    assert abs(step.rise_v[k]) < a_lf * 0.5
    assert run.gate_ratio == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("a_lf,a_hf", [(0.08, 0.16), (0.16, 0.08)])
@pytest.mark.parametrize("unsettled", [0.5, 1.5])
def test_boost_reads_neither_the_settling_period_nor_the_1010_settle(tmp_path, a_lf, a_hf, unsettled):
    """The parts that settle (the first low-frequency period, the 1010 run's first HF_SETTLE_UI UI)
    carry another amplitude: the boost and the swing are those of the settled parts alone."""
    pat = drv_bench.boost_pattern()
    assert pat.hf - pat.memory_end == drv_bench.HF_SETTLE_UI == 8
    run = drv_bench.boost_analysis(synthetic_run(tmp_path, a_lf, a_hf, unsettled=unsettled), 4, VDD)
    assert run.boost_db == pytest.approx(20 * math.log10(a_hf / a_lf), abs=0.05)
    assert run.a_lf_v == pytest.approx(4 / math.pi * a_lf, rel=0.01)  # the fundamental of +-a_lf
    assert run.swing_v == pytest.approx(2 * a_lf, rel=0.01)


def test_boost_refuses_a_raw_file_without_its_vector(tmp_path):
    folder = synthetic_run(tmp_path, 0.1, 0.1, drop="vd")
    with pytest.raises((rawfile.RawError, KeyError, ValueError)):
        drv_bench.boost_analysis(folder, 0, VDD)


def test_boost_refuses_a_truncated_raw_file(tmp_path):
    folder = synthetic_run(tmp_path, 0.1, 0.1)
    raw = folder / "drv_boost.raw"
    text = raw.read_text()
    raw.write_text(text[: len(text) // 3])
    with pytest.raises((rawfile.RawError, ValueError)):
        drv_bench.boost_analysis(folder, 0, VDD)


# ---- drv_cap: the pads' small-signal figures from a known load (cap_analysis) --------------------
#
# Each pad is written as 50 ohm to AC ground beside its own capacitance, C_p on pad_p and C_n on
# pad_n (unequal, so the two pads' currents must both count), and term and pad_esd alone (the C
# drive) as 50 ohm beside C_c a pad. Driven +-0.5 V (BD) and +0.5 V on both (BC), as drv_cap drives:
#   Zdd = vd / ((ip - in) / 2) = 2 / Y_avg, Y_avg = 1/50 + j w C_avg, C_avg = (C_p + C_n) / 2, so
#   RL = -20 log10 (x / sqrt(4 + x^2)), x = w 50 ohm C_avg;  cpad_ff = C_avg;  cpad_added = C_avg - C_c;
#   Scd11 = (S11 - S22) / 2, S_kk = (1 - 50 Y_k) / (1 + 50 Y_k) (the pads are not coupled);
#   cin_ff = C_in, the A drive's input written as i = j w C_in v.

CAP_F = np.arange(1e8, 3e10 + 1, 5e7)
C_P, C_N, C_C, C_IN = 360e-15, 300e-15, 210e-15, 2e-15
CAP_NAMES = ["i(a_iin)", "v(a_in_p)", "v(d_pad_p)", "v(d_pad_n)", "i(d_ip)", "i(d_in)", "v(m_pad_p)",
             "v(m_pad_n)", "i(m_ip)", "i(m_in)", "v(c_pad_p)", "v(c_pad_n)", "i(c_ip)", "i(c_in)"]


def write_ac_raw(path: Path, names: list[str], f: np.ndarray, columns: list[np.ndarray]) -> None:
    """An ngspice ASCII raw file of one AC plot (complex values as re,im)."""
    kinds = ["current" if n.startswith("i(") else "voltage" for n in names]
    lines = ["Title: * synthetic drv_cap", "Date: Thu Jan  1 00:00:00  2026", "Plotname: AC Analysis",
             "Flags: complex", f"No. Variables: {len(names) + 1}", f"No. Points: {f.size}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for j in range(f.size):
        lines.append(f" {j}\t{f[j]:.15e},0.000000000000000e+00")
        lines += [f"\t{c[j].real:.15e},{c[j].imag:.15e}" for c in columns]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def synthetic_cap_run(folder: Path, codes=(0, 1), drop: str | None = None) -> Path:
    f = CAP_F
    w = 2 * np.pi * f
    yp, yn, yc = 1 / 50 + 1j * w * C_P, 1 / 50 + 1j * w * C_N, 1 / 50 + 1j * w * C_C
    one = np.ones(f.size, dtype=complex)
    cols = {"i(a_iin)": 0.5j * w * C_IN, "v(a_in_p)": 0.5 * one,
            "v(d_pad_p)": 0.5 * one, "v(d_pad_n)": -0.5 * one, "i(d_ip)": 0.5 * yp, "i(d_in)": -0.5 * yn,
            "v(m_pad_p)": 0.5 * one, "v(m_pad_n)": 0.5 * one, "i(m_ip)": 0.5 * yp, "i(m_in)": 0.5 * yn,
            "v(c_pad_p)": 0.5 * one, "v(c_pad_n)": -0.5 * one, "i(c_ip)": 0.5 * yc, "i(c_in)": -0.5 * yc}
    names = [n for n in CAP_NAMES if n != drop]
    folder.mkdir(parents=True, exist_ok=True)
    for c in codes:
        write_ac_raw(folder / f"drv_cap_{c}.raw", names, f, [cols[n] for n in names])
    return folder


def test_cap_analysis_of_a_known_load(tmp_path):
    loads = drv_bench.cap_analysis(synthetic_cap_run(tmp_path), codes=(0, 1))
    assert sorted(loads) == [0, 1]
    figs = loads[1].figures
    c_avg = (C_P + C_N) / 2

    def rl(f):
        x = 2 * np.pi * f * 50 * c_avg
        return -20 * math.log10(x / math.sqrt(4 + x * x))

    # an RC load's RL falls with f: the band's worst is at its top, 6.25 GHz
    assert figs["rl_db"] == pytest.approx(rl(6.25e9), abs=1e-6)
    assert figs["rl_worst_f_ghz"] == pytest.approx(6.25)
    assert figs["rl_12g5_db"] == pytest.approx(rl(12.5e9), abs=1e-6)
    assert figs["cpad_ff_1g"] == pytest.approx(c_avg * 1e15, rel=1e-6)
    assert figs["cpad_added_ff_6g25"] == pytest.approx((c_avg - C_C) * 1e15, rel=1e-6)
    assert figs["cin_ff_1g"] == pytest.approx(C_IN * 1e15, rel=1e-6)
    w = 2 * np.pi * 12.5e9
    s11, s22 = ((1 - 50 * (1 / 50 + 1j * w * c)) / (1 + 50 * (1 / 50 + 1j * w * c)) for c in (C_P, C_N))
    assert figs["mode_conversion_12g5_db"] == pytest.approx(20 * math.log10(abs((s11 - s22) / 2)), abs=1e-6)
    # a factor of 2 in the capacitance would move the return loss by several dB
    x2 = 2 * np.pi * 12.5e9 * 50 * 2 * c_avg
    assert abs(-20 * math.log10(x2 / math.sqrt(4 + x2 * x2)) - figs["rl_12g5_db"]) > 3


def test_cap_analysis_refuses_a_missing_vector_or_file(tmp_path):
    with pytest.raises(rawfile.RawError):
        drv_bench.cap_analysis(synthetic_cap_run(tmp_path / "a", drop="i(d_in)"), codes=(0,))
    with pytest.raises((FileNotFoundError, rawfile.RawError)):
        drv_bench.cap_analysis(synthetic_cap_run(tmp_path / "b", codes=(0,)), codes=(0, 1))


# ---- short runs, the pad's UI widths -------------------------------------------------------------
#
# The same synthetic pad waveform, but every UI boundary moved by the offset of its UI within the
# word: boundary j at t_stream + j UI + OFFSETS[j mod 4]. UI k then spans UI + OFFSETS[k+1] - OFFSETS[k]
# (k+1 taken mod 4), the known answer of drv_pad_uiK_ps; the offsets and their negatives are both run,
# so that widths read in the wrong order or from the wrong UI fail.

OFFSETS = (0.0, -2e-12, 1e-12, 0.5e-12)


def nrz_at(t: np.ndarray, levels, starts) -> np.ndarray:
    """levels[j] from starts[j]; linear edges of EDGE centred on each start (starts[0] unused)."""
    v = np.full_like(t, float(levels[0]))
    for j in range(1, len(levels)):
        if levels[j] != levels[j - 1]:
            v += (levels[j] - levels[j - 1]) * np.clip((t - starts[j]) / EDGE + 0.5, 0.0, 1.0)
    return v


def skewed_run(folder: Path, a_lf: float, a_hf: float, offsets, tstop: float | None = None) -> Path:
    pat = drv_bench.boost_pattern()
    ui = drv_bench.UI
    t_stream = drv_bench.TCK0 + drv_bench.PERIOD + LATENCY_UI * ui
    t = np.arange(0.0, tstop or drv_bench.boost_tstop(False), DT)
    square_end = pat.memory_end  # the 1010 runs after the isolated bits' part start here
    levels = [(a_lf if k < square_end else a_hf) * (1 if b else -1) for k, b in enumerate(pat.bits)]
    starts = [t_stream + j * ui + offsets[j % 4] for j in range(len(pat.bits))]
    vd = nrz_at(t, levels, starts)
    pre = VDD - 0.15 + 0.15 * np.sign(vd)
    gate = 0.3 + 0.5 * (pre - pre.mean())
    names = ["vd", "v(x1.pre_p)", "v(x1.xbst.g_p)"] + [f"i({c})" for c in CURRENTS]
    kinds = ["voltage"] * 3 + ["current"] * len(CURRENTS)
    cols = [vd, pre, gate] + [np.full_like(t, 10e-3) for _ in CURRENTS]
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "drv_boost.raw", names, kinds, t, cols)
    return folder


@pytest.mark.parametrize("sign", [1, -1])
def test_pad_ui_widths_of_a_known_skew(tmp_path, sign):
    offsets = [sign * o for o in OFFSETS]
    run = drv_bench.boost_analysis(skewed_run(tmp_path, 0.1, 0.1, offsets), 5, VDD)
    ui = drv_bench.UI
    want = [ui + offsets[(k + 1) % 4] - offsets[k] for k in range(4)]
    # linear edges, a 0.5 ps grid: the crossings are exact to well under 0.01 ps
    assert run.pad_ui_s == pytest.approx(want, abs=0.01e-12)
    figs = drv_bench.pad_ui_figures({5: run, 6: run}, judged_code=5)
    assert figs["drv_pad_ui1_ps"] == pytest.approx(want[1] * 1e12, abs=0.01)
    assert figs["drv_pad_ui3_ps_code_6"] == pytest.approx(want[3] * 1e12, abs=0.01)
    assert figs["drv_pad_ui_spread_ps"] == pytest.approx((max(want) - min(want)) * 1e12, abs=0.02)


def test_short_run_reads_the_full_runs_steps_and_no_figure(tmp_path):
    full = drv_bench.boost_analysis(synthetic_run(tmp_path / "full", 0.08, 0.16), 2, VDD)
    folder = synthetic_run(tmp_path / "short", 0.08, 0.16)
    # cut the same waveform at the short run's end
    raw = rawfile.read(folder / "drv_boost.raw")
    keep = raw.time <= drv_bench.boost_tstop(True)
    names = ["vd", "v(x1.pre_p)", "v(x1.xbst.g_p)"] + [f"i({c})" for c in CURRENTS]
    kinds = ["voltage"] * 3 + ["current"] * len(CURRENTS)
    write_raw(folder / "drv_boost.raw", names, kinds, raw.time[keep], [raw.vec(n).real[keep] for n in names])
    short = drv_bench.boost_analysis(folder, 2, VDD, short=True)
    assert short.short and not full.short
    # both cut their steps on the grid of the crossings before the short run's end: the same samples
    assert short.t0_s == pytest.approx(full.t0_s, abs=1e-18)
    assert np.allclose(short.step.rise_v, full.step.rise_v, rtol=0, atol=1e-12)
    assert np.allclose(short.step.fall_v, full.step.fall_v, rtol=0, atol=1e-12)
    assert short.step.v_low == pytest.approx(full.step.v_low, abs=1e-12)
    assert short.step.v_high == pytest.approx(full.step.v_high, abs=1e-12)
    for value in (short.boost_db, short.swing_v, short.a_hf_v, short.a_lf_v, short.gate_ratio):
        assert math.isnan(value)
    assert short.pad_ui_s is None and short.power_w == {}
    # no figure is made from a short run
    with pytest.raises(ValueError, match="short"):
        drv_bench.pad_ui_figures({2: short})
    with pytest.raises(ValueError, match="short"):
        drv_bench.full_runs({1: full, 2: short})
    # and the full analysis of a short run's file fails: its pattern is not all there
    with pytest.raises(ValueError):
        drv_bench.boost_analysis(folder, 2, VDD)


# ---- ser16to4's ck pin: C = Q / vdd over one rising edge (pin_charge_ff) --------------------------
#
# A pin of capacitance C driven through 100 ohm by 15 ps trapezoids: i(Vck) = -C dv/dt (the source's
# current, into its + node). The known answer is C; 0.5 and 1 fF are both run.

def pin_waves(c_f: float, periods: int = 5):
    t = np.arange(0.0, 100e-12 + periods * drv_bench.PERIOD, 0.1e-12)
    src = np.zeros_like(t)
    for m in range(periods):
        a = 100e-12 + m * drv_bench.PERIOD
        src += VDD * (np.clip((t - a) / 15e-12, 0, 1) - np.clip((t - a - 80e-12) / 15e-12, 0, 1))
    tau = 100.0 * c_f
    v = np.zeros_like(t)
    for k in range(1, t.size):  # the RC's response to the source, exact for a step of the grid
        a = math.exp(-(t[k] - t[k - 1]) / tau)
        v[k] = src[k] + (v[k - 1] - src[k - 1]) * a - (src[k] - src[k - 1]) * tau / (t[k] - t[k - 1]) * (1 - a)
    i_src = -(src - v) / 100.0
    return t, i_src, v


@pytest.mark.parametrize("c_f", [0.5e-15, 1e-15])
def test_pin_charge_of_a_known_capacitance(c_f):
    t, i, v = pin_waves(c_f)
    assert drv_bench.pin_charge_ff(t, i, v, VDD) == pytest.approx(c_f * 1e15, rel=0.01)


def test_pin_charge_refuses_garbled_or_short_waves():
    t, i, v = pin_waves(0.5e-15)
    with pytest.raises(ValueError):
        drv_bench.pin_charge_ff(t, i[:-1], v, VDD)
    with pytest.raises(ValueError, match="rises"):
        drv_bench.pin_charge_ff(t[t < 500e-12], i[t < 500e-12], v[t < 500e-12], VDD)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        drv_bench.pin_charge_ff(t, bad, v, VDD)
    with pytest.raises(ValueError, match="gate"):
        drv_bench.pin_charge_ff(t, -i, v, VDD)  # a swapped current sign gives a negative charge


# ---- drv_prbs: the pad's PRBS from mux4 (prbs_analysis) ------------------------------------------
#
# The pattern as NRZ of +-A with linear edges, starting 1.3 UI after the nominal stream start: a
# linear waveform, so the isolated bit's pulse predicts it exactly (superposition error ~ 0), every
# PRBS7 bit is right, and the eye is 2 A high. Written with the polarity swapped, the bits are wrong.

PRBS_CURRENTS = ("pre_cur", "term_cur", "far_cur", "bias_cur", "bst_cur")
# the tails' probes: (vds, vdsat) held at known values, so each margin is known (mV)
PRBS_TAILS = {"dct": (0.26, 0.20), "pt1": (0.30, 0.21), "pt2": (0.25, 0.215), "pt3": (0.19, 0.209), "mxt": (0.22, 0.25)}
PRBS_MARGINS = {"dcdrv": 60.0, "predrv1": 90.0, "predrv2": 35.0, "predrv3": -19.0, "mux4": -30.0}
DC_A = 6.3e-3        # the DC pair's settled current
DIP_UI = (100, 103)  # PRBS7 UIs 100 .. 102 carry DC_A (1 - DIP); the middle one wholly
PAD_CM = 0.6
# vhp: VHP_V with a triangular dip of VHP_DIP_V at PRBS7 UI VHP_DIP_UI (read) and one of 5 VHP_DIP_V in
# the isolated bit's part before the PRBS7 part (not read)
VHP_V = 0.16
VHP_DIP_V = 6e-3
VHP_DIP_UI = 40


def synthetic_prbs(folder: Path, amp: float, polarity: int = 1, dip: float = 0.10) -> Path:
    bits, _ = drv_bench.prbs_pattern()
    ui = drv_bench.UI
    t_stream = drv_bench.TCK0 + drv_bench.PERIOD + LATENCY_UI * ui
    t = np.arange(0.0, drv_bench.TCK0 + drv_bench.PERIOD + (len(bits) + 6) * ui, DT)
    vd = polarity * nrz(t, bits, t_stream, ui, [amp] * len(bits))
    t_prbs = t_stream + (drv_bench.PULSE_LEAD + 1 + drv_bench.PULSE_TAIL) * ui
    i_dc = np.where((t >= t_prbs + DIP_UI[0] * ui) & (t < t_prbs + DIP_UI[1] * ui), DC_A * (1 - dip), DC_A)
    vhp = (VHP_V - VHP_DIP_V * np.clip(1 - np.abs(t - (t_prbs + VHP_DIP_UI * ui)) / ui, 0, None)
           - 5 * VHP_DIP_V * np.clip(1 - np.abs(t - (t_prbs - 10 * ui)) / ui, 0, None))
    names = ["vd"] + [f"i({c})" for c in PRBS_CURRENTS] + ["v(pad_p)", "v(pad_n)", "v(ctap_p)", "v(ctap_n)",
                                                           "hd_dc_ids", "v(vhp)"]
    kinds = ["voltage"] + ["current"] * len(PRBS_CURRENTS) + ["voltage"] * 4 + ["current", "voltage"]
    cols = [vd] + [np.full_like(t, 1e-3 * (k + 1)) for k in range(len(PRBS_CURRENTS))]
    # the drains (the coils' centre taps) swing 1.2 times the pads about a 20 mV lower level
    cols += [PAD_CM + vd / 2, PAD_CM - vd / 2, PAD_CM - 0.02 + 0.6 * vd, PAD_CM - 0.02 - 0.6 * vd, i_dc, vhp]
    for stem, (vds, vdsat) in PRBS_TAILS.items():
        names += [f"hd_{stem}_vds", f"hd_{stem}_vdsat"]
        kinds += ["voltage", "voltage"]
        cols += [np.full_like(t, vds), np.full_like(t, vdsat)]
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "drv_prbs.raw", names, kinds, t, cols)
    return folder


def test_prbs_analysis_of_a_known_linear_waveform(tmp_path):
    r = drv_bench.prbs_analysis(synthetic_prbs(tmp_path, 0.15), VDD)
    assert r["errors"] == 0 and r["bits"] == len(drv_bench.prbs_pattern()[1])  # every PRBS7 bit sent
    assert r["eye_mv"] == pytest.approx(300.0, rel=0.02)
    assert r["superpose_err_pct"] < 0.5  # linear: only the grid's interpolation is left
    assert r["p_pre_mw"] == pytest.approx(VDD * 1.0, rel=1e-6)  # 1 mA at vdd
    assert r["p_pads_mw"] == pytest.approx(VDD * (2.0 + 3.0), rel=1e-6)
    # the DC current: 10 % lost over three UIs of the PRBS7 part, the middle one wholly
    assert r["dc_settled_ma"] == pytest.approx(DC_A * 1e3, rel=1e-9)
    assert r["sag_worst_pct"] == pytest.approx(10.0, abs=0.01)
    # UI 100 of the PRBS7 part is UI 84 of the whole period the sag is read on (after the warm bits)
    warm = drv_bench.PRBS_WARM_BITS
    assert r["sag_worst_ui"] in (100 - warm, 101 - warm, 102 - warm)
    assert r["sag_mean_pct"] == pytest.approx(3 * 10.0 / 127, rel=0.02)
    for name, margin in PRBS_MARGINS.items():
        assert r[f"margin_tail_{name}_mv"] == pytest.approx(margin, abs=1e-6)
    assert r["pad_lowest_v"] == pytest.approx(PAD_CM - 0.15 / 2, abs=1e-6)
    assert r["drain_lowest_v"] == pytest.approx(PAD_CM - 0.02 - 0.6 * 0.15, abs=1e-6)
    # vhp: the PRBS7 part's dip alone (the isolated bit's part's five times larger one is not read)
    assert r["vhp_pp_mv"] == pytest.approx(VHP_DIP_V * 1e3, rel=0.02)
    assert r["vhp_mean_mv"] == pytest.approx(VHP_V * 1e3, abs=0.1)
    # a linear waveform (NRZ with linear edges is a sum of equal pulses): the fit leaves no error
    # but the grid's interpolation
    assert r["sndr_db"] > 60.0
    # the fit's peak is half the NRZ step (symbols +-1): 0.15 V for a 0.3 V step; no noise simulated
    assert r["sndr_pmax_mv"] == pytest.approx(150.0, rel=0.01)
    assert r["sndr_sigma_n_mv"] == 0.0
    assert 10 * math.log10((r["sndr_pmax_mv"] / r["sndr_sigma_e_mv"]) ** 2) == pytest.approx(r["sndr_db"])


def test_prbs_analysis_sag_follows_the_dip(tmp_path):
    # twice the dip reads twice the sag (a factor of 2 caught), and no dip reads none
    r = drv_bench.prbs_analysis(synthetic_prbs(tmp_path / "a", 0.15, dip=0.20), VDD)
    assert r["sag_worst_pct"] == pytest.approx(20.0, abs=0.01)
    r = drv_bench.prbs_analysis(synthetic_prbs(tmp_path / "b", 0.15, dip=0.0), VDD)
    assert r["sag_worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["sag_mean_pct"] == pytest.approx(0.0, abs=1e-9)


def test_prbs_analysis_refuses_a_swapped_polarity_or_a_missing_vector(tmp_path):
    with pytest.raises(ValueError):
        drv_bench.prbs_analysis(synthetic_prbs(tmp_path / "a", 0.15, polarity=-1), VDD)
    folder = synthetic_prbs(tmp_path / "b", 0.15)
    raw = rawfile.read(folder / "drv_prbs.raw")
    names = ["vd"] + [f"i({c})" for c in PRBS_CURRENTS[1:]]
    write_raw(folder / "drv_prbs.raw", names, ["voltage"] + ["current"] * 4, raw.time,
              [raw.vec(n).real for n in names])
    with pytest.raises(rawfile.RawError):
        drv_bench.prbs_analysis(folder, VDD)
    # the DC current's vector missing, or garbled (not finite): refused
    for name in ("hd_dc_ids", "hd_mxt_vdsat", "v(vhp)"):
        folder = synthetic_prbs(tmp_path / f"c_{name}", 0.15)
        raw = rawfile.read(folder / "drv_prbs.raw")
        keep = [n for n in raw.names if n not in ("time", name)]
        write_raw(folder / "drv_prbs.raw", keep, ["voltage"] * len(keep), raw.time, [raw.vec(n).real for n in keep])
        with pytest.raises((rawfile.RawError, KeyError)):
            drv_bench.prbs_analysis(folder, VDD)
    folder = synthetic_prbs(tmp_path / "d", 0.15)
    raw = rawfile.read(folder / "drv_prbs.raw")
    keep = [n for n in raw.names if n != "time"]
    cols = [raw.vec(n).real.copy() for n in keep]
    cols[keep.index("hd_dc_ids")][5000] = float("nan")
    write_raw(folder / "drv_prbs.raw", keep, ["voltage"] * len(keep), raw.time, cols)
    with pytest.raises(ValueError):
        drv_bench.prbs_analysis(folder, VDD)
    # vhp garbled (not finite): refused, not read as a peak-to-peak
    folder = synthetic_prbs(tmp_path / "e", 0.15)
    raw = rawfile.read(folder / "drv_prbs.raw")
    cols = [raw.vec(n).real.copy() for n in keep]
    cols[keep.index("v(vhp)")][5000] = float("nan")
    write_raw(folder / "drv_prbs.raw", keep, ["voltage"] * len(keep), raw.time, cols)
    with pytest.raises(ValueError):
        drv_bench.prbs_analysis(folder, VDD)
