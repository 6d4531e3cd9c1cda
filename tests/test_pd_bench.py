"""The UI detector bench's measurements on signals with known answers, and its decks' contract with
the script (no ngspice; a stand-in ngspice for the log checks)."""
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bandboost import mismatch, spice
from benches.blocks import pd_bench as pb

T = pb.PERIOD_S
ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- DC gain and offset

def test_gain_and_offset_known_answer_and_sign():
    pad = {"one": 0.16, "zero": -0.16, "mid": 0.0}
    out = {"one": 0.525 * 0.16 + 1e-3, "zero": -0.525 * 0.16 + 1e-3, "mid": 1e-3}
    g, off = pb.gain_offset(pad, out)
    assert g == pytest.approx(0.525, rel=1e-9)
    assert off == pytest.approx(1e-3, abs=1e-12)
    # a negative offset keeps its sign; unequal pad levels (mid off zero) are referred back
    pad = {"one": 0.17, "zero": -0.15, "mid": 0.01}
    out = {s: 0.5 * v - 2e-3 for s, v in pad.items()}
    g, off = pb.gain_offset(pad, out)
    assert g == pytest.approx(0.5, rel=1e-9) and off == pytest.approx(-2e-3, abs=1e-12)
    # a factor of 2 in the output is a factor of 2 in the gain
    g2, _ = pb.gain_offset(pad, {s: 2 * v for s, v in out.items()})
    assert g2 == pytest.approx(2 * g, rel=1e-9)


@pytest.mark.parametrize("pad, out, match", [
    ({"one": 0.16, "zero": -0.16}, {"one": 0.08, "zero": -0.08, "mid": 0.0}, "one, zero, mid"),
    ({"one": 0.16, "zero": -0.16, "mid": 0.0}, {"one": math.nan, "zero": -0.08, "mid": 0.0}, "not finite"),
    ({"one": 0.16, "zero": 0.16, "mid": 0.16}, {"one": 0.08, "zero": 0.08, "mid": 0.08}, "moves by"),
    ({"one": 0.16, "zero": -0.16, "mid": 0.3}, {"one": 0.08, "zero": -0.08, "mid": 0.0}, "not between"),
    ({"one": 0.16, "zero": -0.16, "mid": 0.0}, {"one": 0.08, "zero": -0.08, "mid": 0.01}, "not linear"),
    ({"one": "x", "zero": -0.16, "mid": 0.0}, {"one": 0.08, "zero": -0.08, "mid": 0.0}, "one, zero, mid"),
])
def test_gain_and_offset_refuse_garbled_states(pad, out, match):
    with pytest.raises(pb.BenchError, match=match):
        pb.gain_offset(pad, out)


# ---------------------------------------------------------------- the step's tau

def _grid(tstop=60e-9, dt=20e-12):
    return np.arange(0.0, tstop, dt)


@pytest.mark.parametrize("v0, v1", [(-0.084, 0.084), (0.084, -0.084)])  # a rise and a fall
def test_tau_of_a_single_pole_is_its_time_constant(v0, v1):
    t0, tau = 0.2e-9, 4.0e-9
    t = _grid()
    v = np.where(t <= t0, v0, v1 - (v1 - v0) * np.exp(-(t - t0) / tau))
    assert pb.settle_tau(t, v, t0, v1) == pytest.approx(tau, rel=2e-3)  # 20 ps grid on 27.6 ns
    # half the time constant reads half (a factor of 2 shows)
    v_half = np.where(t <= t0, v0, v1 - (v1 - v0) * np.exp(-(t - t0) / (tau / 2)))
    assert pb.settle_tau(t, v_half, t0, v1) == pytest.approx(tau / 2, rel=4e-3)


def test_tau_of_two_poles_is_their_time_to_a_thousandth():
    # v = 1 - (t1 e^{-t/t1} - t2 e^{-t/t2}) / (t1 - t2): the ladder's step; its error reaches 1e-3 at
    # the root below, longer than t1 ln 1000 (the prefactor t1 / (t1 - t2) > 1)
    t1, t2, t0 = 4.0e-9, 1.5e-9, 0.2e-9
    err = lambda x: (t1 * math.exp(-x / t1) - t2 * math.exp(-x / t2)) / (t1 - t2)  # noqa: E731
    tx = brentq(lambda x: err(x) - 1e-3, 1e-9, 100e-9)
    t = _grid(80e-9, 10e-12)
    x = np.clip(t - t0, 0, None)
    v = 0.1 * (1 - (t1 * np.exp(-x / t1) - t2 * np.exp(-x / t2)) / (t1 - t2))
    tau = pb.settle_tau(t, v, t0, 0.1)
    assert tau == pytest.approx(tx / math.log(1000), rel=1e-3)
    assert tau > t1  # the single pole of equal t_0.1% is slower than the slow pole


def test_tau_refuses_a_run_too_short_a_small_step_or_garbage():
    t0, tau = 0.2e-9, 4.0e-9
    t = _grid(20e-9)  # 20 ns: 27.6 ns are needed
    v = np.where(t <= t0, 0.0, 0.1 * (1 - np.exp(-(t - t0) / tau)))
    with pytest.raises(pb.BenchError, match="does not settle"):
        pb.settle_tau(t, v, t0, 0.1)
    t = _grid()
    v = np.where(t <= t0, 0.0, 0.5e-3 * (1 - np.exp(-(t - t0) / tau)))
    with pytest.raises(pb.BenchError, match="too small"):
        pb.settle_tau(t, v, t0, 0.5e-3)
    bad = np.where(t <= t0, 0.0, 0.1 * (1 - np.exp(-(t - t0) / tau)))
    bad[100] = np.nan
    with pytest.raises(pb.BenchError, match="not finite"):
        pb.settle_tau(t, bad, t0, 0.1)
    with pytest.raises(pb.BenchError, match="before the step"):
        pb.settle_tau(t + 1e-9, v, t0, 0.1)
    with pytest.raises(pb.BenchError, match="time does not rise"):
        pb.settle_tau(t[::-1], v, t0, 0.1)


# ---------------------------------------------------------------- the ripple

@pytest.mark.parametrize("amp", [10e-6, 20e-6])
def test_ripple_is_the_peak_to_peak_about_the_trend(amp):
    t = np.arange(0.0, 3.2e-9, 0.5e-12)
    # a 6.25 GHz sine on a settling level (a slope of 1 mV/ns and an offset): 2 amp peak-to-peak
    v = 0.3 + 1e6 * (t - 1e-9) * 1e-3 * 1e-3 + amp * np.sin(2 * np.pi * t / T + 0.3)
    assert pb.ripple_pp(t, v) == pytest.approx(2 * amp, rel=0.01)  # the line fit's residual of a sine


def test_mean_of_the_last_periods():
    # a sine of any phase averages out over whole periods; the mean is the level's (2 mV, and -2 mV)
    t = np.arange(0.0, 3.2e-9, 0.5e-12)
    for level in (2e-3, -2e-3):
        v = level + 50e-6 * np.sin(2 * np.pi * t / T + 1.0)
        assert pb.mean_of_last_periods(t, v) == pytest.approx(level, abs=1e-9)
    # a ramp's mean over the last four periods is its value at their middle
    v = 1e6 * t * 1e-3
    assert pb.mean_of_last_periods(t, v) == pytest.approx(1e3 * (t[-1] - 2 * T), rel=1e-6)
    with pytest.raises(pb.BenchError):
        pb.mean_of_last_periods(t[:500], v[:500])


def test_ripple_refuses_garbage():
    t = np.arange(0.0, 3.2e-9, 0.5e-12)
    v = 20e-6 * np.sin(2 * np.pi * t / T)
    with pytest.raises(pb.BenchError, match="do not lie inside"):
        pb.ripple_pp(t[t < 0.5e-9], v[t < 0.5e-9])
    coarse = np.arange(0.0, 3.2e-9, 40e-12)
    with pytest.raises(pb.BenchError, match="too few points"):
        pb.ripple_pp(coarse, np.sin(2 * np.pi * coarse / T))
    bad = v.copy()
    bad[-10] = np.inf
    with pytest.raises(pb.BenchError, match="not finite"):
        pb.ripple_pp(t, bad)
    with pytest.raises(pb.BenchError, match="matching"):
        pb.ripple_pp(t, v[:-1])


# ---------------------------------------------------------------- kick-back

def _kick_signal(t, ts, p1, p2, cm_jump):
    """vd: 1 mV, a kick of p1 (V) at ts decaying in 0.1 ns and one of p2 at ts + 1.28 ns decaying
    in 2 ns; cm: 0.32 V and a jump cm_jump decaying in 3 ns."""
    t1 = ts + 1.28e-9
    vd = 1e-3 + np.where(t >= ts, p1 * np.exp(-(t - ts) / 0.1e-9), 0.0) \
        + np.where(t >= t1, p2 * np.exp(-(t - t1) / 2e-9), 0.0)
    cm = 0.32 + np.where(t >= ts, cm_jump * np.exp(-(t - ts) / 3e-9), 0.0)
    return vd, cm


@pytest.mark.parametrize("p1, p2, cm_jump", [(1.2e-3, -0.3e-3, 18e-3), (-1.2e-3, 0.3e-3, -18e-3)])
def test_kickback_peaks_signs_and_settling(p1, p2, cm_jump):
    ts = 0.5e-9
    t = np.arange(0.0, 25e-9, 1e-12)
    vd, cm = _kick_signal(t, ts, p1, p2, cm_jump)
    k = pb.kickback(t, vd, cm, ts, 0.1e-3)
    assert k.vd_peak_v == pytest.approx(p1, rel=1e-3)
    assert k.cm_peak_v == pytest.approx(cm_jump, rel=1e-3)
    # the second kick leaves the band 2 ns x ln 3 after it (0.3 mV -> 0.1 mV)
    assert k.settle_s == pytest.approx(1.28e-9 + 2e-9 * math.log(3), abs=2e-12)
    # the common mode's 18 mV reach its 1 mV band 3 ns x ln 18 after the strobe
    assert k.cm_settle_s == pytest.approx(3e-9 * math.log(18), abs=2e-12)
    assert k.band_v == 0.1e-3 and k.cm_band_v == pb.CM_BAND_V == 1e-3


def test_kickback_refuses_an_unsettled_run_or_no_baseline():
    ts = 0.5e-9
    t = np.arange(0.0, 3e-9, 1e-12)
    vd, cm = _kick_signal(t, ts, 1.2e-3, -0.3e-3, 18e-3)
    with pytest.raises(pb.BenchError, match="not settled"):
        pb.kickback(t, vd, cm, ts, 0.1e-3)
    t = np.arange(0.45e-9, 25e-9, 1e-12)
    vd, cm = _kick_signal(t, ts, 1.2e-3, -0.3e-3, 18e-3)
    with pytest.raises(pb.BenchError, match="baseline"):
        pb.kickback(t, vd, cm, 0.4e-9, 0.1e-3)


def test_mean_power_of_a_supply_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, -1e-3, -50e-6)  # the source delivers 1 mA, then 50 uA
    assert pb.mean_power(t, i, 0.7, 5e-9) == pytest.approx(35e-6, rel=1e-9)
    assert pb.mean_power(t, 2 * i, 0.7, 5e-9) == pytest.approx(70e-6, rel=1e-9)
    with pytest.raises(pb.BenchError, match="no supply current"):
        pb.mean_power(t, i, 0.7, 20e-9)


def test_rising_crossing():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.5e-9) / 30e-12, 0, 1) * 0.7
    assert pb.rising_crossing(t, v, 0.35) == pytest.approx(0.515e-9, abs=1e-15)
    with pytest.raises(pb.BenchError, match="never rises"):
        pb.rising_crossing(t, 0.7 - v, 0.35)


# ---------------------------------------------------------------- load, reading, cycles

def test_admittance_known_answer():
    f = 6.25e9
    c, r = pb.admittance(1 / 17e3, 2 * math.pi * f * 0.58e-15, f)
    assert c == pytest.approx(0.58e-15, rel=1e-12) and r == pytest.approx(17e3, rel=1e-12)
    with pytest.raises(pb.BenchError, match="passive"):
        pb.admittance(-1e-5, 1e-5, f)
    with pytest.raises(pb.BenchError, match="finite"):
        pb.admittance(1e-5, math.nan, f)


def test_trim_step_reading_and_settle_cycles():
    # 1 ps of edge moves the mean by 2 amp / 160 ps: 0.32 V / 160 = 2 mV, times 0.525
    assert pb.trim_step_reading_v(0.525, 0.16) == pytest.approx(1.05e-3, rel=1e-12)
    assert pb.trim_step_reading_v(0.525, 0.32) == pytest.approx(2.10e-3, rel=1e-12)
    assert pb.settle_cycles(4.427e-9) == 33  # 9.5 x 4.427 / 1.28 = 32.86
    assert pb.settle_cycles(1.28e-9 / 9.5 * 10) == 10  # exactly 10 cycles is 10, not 11
    with pytest.raises(pb.BenchError):
        pb.trim_step_reading_v(0.0, 0.16)


def test_offset_from_trials_known_answer_and_garbage():
    vdd = 0.665
    vd = [-0.0126, 0.0126, 0.0, -0.0063, -0.00315, -0.001575, -0.0007875]
    out = [0.0, vdd, vdd, 0.0, 0.0, vdd, 0.0]
    # deciding 0 at -0.7875 mV and 1 at -1.575 mV is not monotonic
    with pytest.raises(pb.BenchError, match="monotonic"):
        pb.offset_from_trials(vd, out, vdd)
    out = [0.0, vdd, vdd, 0.0, 0.0, 0.0, vdd]
    assert pb.offset_from_trials(vd, out, vdd) == pytest.approx((-0.001575 - 0.0007875) / 2, abs=1e-12)
    with pytest.raises(pb.BenchError, match="logic level"):
        pb.offset_from_trials(vd, out[:-1] + [vdd / 2], vdd)


# ---------------------------------------------------------------- results

def test_pad_levels_amp_and_common_mode():
    lv = pb.PadLevels("tt", 15, 0.70, 0.54, 0.54, 0.70)
    assert lv.amp_v == pytest.approx(0.16, abs=1e-12)
    assert lv.cm_v == pytest.approx(0.62, abs=1e-12)
    assert lv.defines() == {"vp1": 0.70, "vn1": 0.54, "vp0": 0.54, "vn0": 0.70}
    with pytest.raises(pb.BenchError, match="follow the data"):
        pb.PadLevels("tt", 15, 0.54, 0.70, 0.70, 0.54)  # swapped: pad_p low at data 1
    with pytest.raises(pb.BenchError, match="levels"):
        pb.PadLevels("tt", 15, math.nan, 0.54, 0.54, 0.70)


def test_detector_refuses_impossible_figures():
    good = dict(corner="ss", seed=None, sense_gain=0.525, sense_offset_v=0.0, cmp_offset_v=-1e-5,
                tau_ns=5.6, ripple_mv=0.015, cm_v=0.31)
    pb.Detector(**good)
    for key, bad in (("sense_gain", -0.5), ("sense_gain", 1.5), ("tau_ns", 0.0), ("ripple_mv", -0.01),
                     ("cm_v", math.nan), ("cmp_offset_v", math.inf), ("seed", -1)):
        with pytest.raises(ValueError):
            pb.Detector(**(good | {key: bad}))


def test_detector_json_round_trip(tmp_path):
    det = pb.Detector("ff", 3, 0.525, 1e-6, -2e-3, 3.5, 0.02, 0.343)
    pb.save(det, tmp_path / "d.json")
    assert pb.load(tmp_path / "d.json") == det


# ---------------------------------------------------------------- decks and the script

DECK_NAMES = ("pd_pads_op.sp", "pd_dc.sp", "pd_step.sp", "pd_ripple.sp", "pd_kick.sp", "pd_load.sp",
              "pd_cmp_offset.sp")


@pytest.mark.parametrize("deck", DECK_NAMES)
def test_decks_take_command_line_values_not_tokens(deck):
    text = (pb.DECKS / deck).read_text()
    assert not re.search(r"@[A-Z0-9_]+@", text), "a deck takes .param values, not tokens"
    if deck != "pd_pads_op.sp":
        for name in ("vp1", "vn1", "vp0", "vn0"):
            assert re.search(rf"^\.param .*\b{name}=", text, re.MULTILINE)
            assert f"if $?pd_{name}\n  alterparam {name}=$pd_{name}" in text
        assert ".include dut.spice" in text and "Xdut pad_p pad_n strobe pe vdd 0 pd_dut" in text
    # every value the script passes is one the deck reads
    extra = {"pd_pads_op.sp": ("tcode",), "pd_kick.sp": ("vdp",), "pd_cmp_offset.sp": ("lo", "hi", "trials")}
    for name in extra.get(deck, ()):
        assert f"if $?pd_{name}\n" in text


def test_the_decks_read_what_the_script_names():
    # pd_step's t0 and ramp are the script's STEP_T0_S; pd_kick's strobe its KICK_STROBE_S
    step = (pb.DECKS / "pd_step.sp").read_text()
    assert ".param t0=0.2n edge=15p" in step and pb.STEP_T0_S == pytest.approx(0.2e-9 + 7.5e-12)
    kick = (pb.DECKS / "pd_kick.sp").read_text()
    assert "ts=0.5n" in kick and pb.KICK_STROBE_S == pytest.approx(0.5e-9)


def test_seeded_dut_carries_the_lanes_draws_of_cmp(tmp_path):
    (tmp_path / "cells.spice").write_text(spice.cell_text(list(pb.LEAVES)))
    top = pb.write_dut(tmp_path, 3)
    dut = (tmp_path / "dut.spice").read_text()
    assert top == "phase_det__s3"
    assert "Xpdet pad_p pad_n strobe pe vdd vss phase_det__s3" in dut
    # the same seed in a top that holds phase_det as the lane does (Xpdet inside bandboost_tx)
    lane = spice.cell_text(list(pb.LEAVES)) + "\n" + (ROOT / "circuits" / "phase_det.sp").read_text() + \
        "\n.subckt lane_top pad_p pad_n st pe vdd vss\nXpdet pad_p pad_n st pe vdd vss phase_det\n.ends lane_top\n"
    lane_text, _ = mismatch.seeded(lane, "lane_top", 3)

    def cmp_draws(text):
        m = re.search(r"^\.subckt cmp__phase_det_xcmp__s3\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
        assert m, "no seeded copy of cmp"
        return mismatch.draws(m.group(0))

    assert len(cmp_draws(dut)) > 100
    assert cmp_draws(dut) == cmp_draws(lane_text)
    assert cmp_draws(dut) != cmp_draws(mismatch.seeded(lane, "lane_top", 4)[0].replace("__s4", "__s3"))
    pb.write_dut(tmp_path, None)
    nominal = (tmp_path / "dut.spice").read_text()
    assert "Xpdet pad_p pad_n strobe pe vdd vss phase_det\n" in nominal and "delvtrand" not in nominal
    with pytest.raises(pb.BenchError):
        pb.write_dut(tmp_path, -1)


def _fake_ngspice(tmp_path, monkeypatch, stdout: str, rc: int = 0):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + stdout + "\nEOF\nexit " + str(rc) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:" + __import__("os").environ["PATH"])
    monkeypatch.setenv("BANDBOOST_SLOT_DIR", str(tmp_path / "slots"))


def test_run_deck_judges_the_log(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    _fake_ngspice(tmp_path, monkeypatch, "pd_dc_pad_vd_v_one = 0.16\npd_dc_out_vd_v_one = 0.084")
    figs = pb.run_deck(run, "pd_dc.sp", {"vp1": 0.7}, ["pd_dc_pad_vd_v_one"])
    assert figs["pd_dc_out_vd_v_one"] == pytest.approx(0.084)
    assert "--define=pd_vp1=0.7" in (run / "pd_dc.log").read_text()
    with pytest.raises(spice.SpiceError, match="no figure pd_dc_cmp_power_w_mid"):
        pb.run_deck(run, "pd_dc.sp", {}, ["pd_dc_cmp_power_w_mid"])
    with pytest.raises(pb.BenchError, match="command-line value"):
        pb.run_deck(run, "pd_dc.sp", {"Bad Name": 1.0})
    _fake_ngspice(tmp_path, monkeypatch, "Error: unknown subckt pd_dut\npd_dc_pad_vd_v_one = 0.16")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        pb.run_deck(run, "pd_dc.sp", {}, ["pd_dc_pad_vd_v_one"])
    _fake_ngspice(tmp_path, monkeypatch, "pd_dc_pad_vd_v_one = 0.16", rc=1)
    with pytest.raises(spice.SpiceError, match="exited 1"):
        pb.run_deck(run, "pd_dc.sp", {}, [])


def _trials(vd, out):
    figs = {f"cmp_trial_vd_v_{j}": v for j, v in enumerate(vd)}
    figs.update({f"cmp_trial_out_v_{j}": v for j, v in enumerate(out)})
    return figs


def test_cmp_offset_run_reads_the_trials_and_refuses_a_broken_bisection(tmp_path, monkeypatch):
    lv = pb.PadLevels("ss", 25, 0.664, 0.507, 0.507, 0.664)
    vdd = 0.665
    # a comparator of +1.0 mV offset, bisected as the deck does on the pads' difference (gain 0.525)
    lo, hi = -pb.CMP_PAD_BRACKET_V, pb.CMP_PAD_BRACKET_V
    vd, out = [], []
    for j in range(pb.CMP_TRIALS):
        x = lo if j == 0 else hi if j == 1 else (lo + hi) / 2
        d = 0.525 * x
        one = d > 1.0e-3
        vd.append(d)
        out.append(vdd if one else 0.0)
        if j >= 2:
            hi, lo = (x, lo) if one else (hi, x)
    monkeypatch.setattr(pb, "run_deck", lambda *a, **k: _trials(vd, out))
    vos = pb.cmp_offset_run(tmp_path, lv, vdd)
    assert vos == pytest.approx(1.0e-3, abs=0.525 * 2 * pb.CMP_PAD_BRACKET_V / 2 ** (pb.CMP_TRIALS - 2))
    monkeypatch.setattr(pb, "run_deck", lambda *a, **k: _trials(vd, out) | {"cmp_bracket_failed": 1.0})
    with pytest.raises(pb.BenchError, match="outside the bracket"):
        pb.cmp_offset_run(tmp_path, lv, vdd)
    monkeypatch.setattr(pb, "run_deck", lambda *a, **k: _trials(vd[:5], out[:5]))
    with pytest.raises(pb.BenchError, match="stopped early"):
        pb.cmp_offset_run(tmp_path, lv, vdd)
    # the sign: a comparator of -1.0 mV reads -1.0 mV
    out_neg = [vdd if d > -1.0e-3 else 0.0 for d in vd]
    monkeypatch.setattr(pb, "run_deck", lambda *a, **k: _trials(vd, out_neg))
    assert pb.cmp_offset_run(tmp_path, lv, vdd) < 0


def test_the_sense_network_is_passive_and_scaled():
    # pd_sense: resistors times res_scale, capacitors times cap_scale or wire_scale, no transistor
    text = (ROOT / "circuits" / "pd_sense.sp").read_text()
    body = text[text.index(".subckt pd_sense"):]
    lines = [ln for ln in body.splitlines()[1:-1] if ln.strip() and not ln.startswith("*")]
    assert lines and all(ln[0] in "RC" for ln in lines)
    for ln in lines:
        value = ln.split()[3]
        assert ("res_scale" in value) if ln[0] == "R" else ("cap_scale" in value or "wire_scale" in value), ln
