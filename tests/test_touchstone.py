"""Known answers of the model's Touchstone path (bandboost.model (8a) to (8i)): a chip team's 4-port read
as it comes, from a start above DC, with a phase that is not causal, with a step too coarse, slightly
active, and the window that follows the channel.

The cases are the files of tests/cases/touchstone (written by its make_cases.py): a causal line of
150 mm (skin effect with its internal inductance, a Djordjevic-Sarkar dielectric: about 8.2 dB at
12.5 GHz, 1.0 ns) at 100 MHz steps from 10 MHz, 100 MHz and 500 MHz; copies of it with a linear phase,
with no phase, with its dispersion reversed, and 1e-4 and 1e-2 over passive; and the project's channel
from 500 MHz and at 500 MHz and 1 GHz steps. Responses are the synthetic steps of tests/test_model.py
(a 15 ps ramp of 0.3 V with a 50 mV overshoot), so that no simulator runs here.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from bandboost import model

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "touchstone"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(CASES))

from test_model import UI, step, NO_PAD  # noqa: E402
import make_cases  # noqa: E402

STEP = step(ramp_s=15e-12, overshoot=0.05)
DT = STEP.dt_s


def prepared(name: str) -> model.PreparedChannel:
    return model.prepare_channel(model.read_touchstone(CASES / name), name=name)


def pulse(fe: model.FarEnd) -> tuple[np.ndarray, np.ndarray]:
    """The far end's 1 UI pulse r(t) - r(t - T) against t - t_ref (s, V)."""
    s = int(round(UI / fe.dt_s))
    p = fe.rise_v.copy()
    p[s:] -= fe.rise_v[:-s]
    return fe.t_s - fe.t_ref_s, p


def pulse_error(fe: model.FarEnd, ref: model.FarEnd) -> float:
    """max |p - p_ref| / max p_ref over -0.2 to 6 ns of the far-end UI start, the pulses aligned there."""
    t_ref, p_ref = pulse(ref)
    t, p = pulse(fe)
    keep = (t_ref > -0.2e-9) & (t_ref < 6e-9)
    return float(np.max(np.abs(np.interp(t_ref[keep], t, p) - p_ref[keep])) / p_ref.max())


def sdd21_db(ch, window_s=model.WINDOW_S, f_max=25e9):
    g = model.channel_on_grid(ch, DT, window_s)
    keep = g.f_hz <= f_max
    return g.f_hz[keep], 20 * np.log10(np.abs(g.s[keep, 1, 0]))


# ---- the reference: the causal line from 10 MHz ------------------------------------------------------

def test_the_reference_line_reads_as_its_equations():
    # From its first point (10 MHz) to 25 GHz the file reads within 0.01 dB of the line's equations
    # (c1, c2) at every grid frequency (the linear interpolation between 100 MHz points, 8d, is what
    # is left). Below 10 MHz it holds the loss of 10 MHz (8a): 0.046 dB above the line's DC loss, as
    # the law Rdc + (1 + j) Rs sqrt(f) has no onset (3.2 ohm/m of skin resistance at 10 MHz against
    # Rdc 10 ohm/m). It is causal (0.13 %), not repaired, passive, and 8.19 dB at 12.5 GHz.
    ch = prepared("line_10m.s4p")
    f, db = sdd21_db(ch)
    exact = 20 * np.log10(np.abs(make_cases.line(np.maximum(f, 1e3))[:, 1, 0]))
    above = f >= 10e6
    assert np.max(np.abs(db - exact)[above]) < 0.01
    assert db[0] - exact[0] == pytest.approx(-0.046, abs=0.002)
    assert ch.loss_db_at == {12.5e9: pytest.approx(8.192, abs=0.005)}
    assert ch.causality["SDD21"] < model.CAUSAL_REPAIR / 2 and not ch.repaired and not ch.warnings
    assert ch.delay_s == pytest.approx(make_cases.time_of_flight(), rel=0.05)


# ---- a low start (8a) ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["line_100m.s4p", "line_500m.s4p"])
def test_a_line_started_above_dc_reads_as_from_10_mhz(name):
    # Within 0.1 dB of the same line from 10 MHz from DC to 25 GHz (the DC end is the extrapolation:
    # 0.05 dB), and its far-end pulse within 1 % of its peak (aligned at the far-end UI start).
    ref, ch = prepared("line_10m.s4p"), prepared(name)
    f, db = sdd21_db(ch)
    _, db_ref = sdd21_db(ref)
    assert np.max(np.abs(db - db_ref)) < 0.1
    assert not ch.repaired, ch.warnings
    fe, fe_ref = model.far_end(STEP, 100.0, channel=ch), model.far_end(STEP, 100.0, channel=ref)
    assert pulse_error(fe, fe_ref) < 0.01


def test_low_loss_extension_known_answers():
    # A loss that is exactly a + b sqrt(f) + c f (dB) is continued exactly below f_1 = 500 MHz; a first
    # point at 10 MHz (<= HOLD_HZ) is held; the extension stays within 0 dB and the loss at f_1.
    f = np.arange(5, 101) * 100e6
    a, b, c = 0.3, 4e-5, 2e-10
    y = 10 ** (-(a + b * np.sqrt(f) + c * f) / 20)
    low = np.array([0.0, 100e6, 300e6])
    assert model.low_loss_db(f, y, low) == pytest.approx(a + b * np.sqrt(low) + c * low, abs=1e-6)
    f10 = np.r_[10e6, f]
    y10 = 10 ** (-(a + b * np.sqrt(f10) + c * f10) / 20)
    held = model.low_loss_db(f10, y10, np.array([0.0, 5e6]))
    assert held == pytest.approx(np.full(2, a + b * np.sqrt(10e6) + c * 10e6), abs=1e-9)
    steep = 10 ** (-(-3.0 + 1e-4 * np.sqrt(f)) / 20) / 10 ** (3 / 20)  # a fit whose DC is below 0 dB
    assert model.low_loss_db(f, steep, np.array([0.0])).min() >= 0.0


@pytest.mark.xfail(strict=True, reason="the project's channel falls from 1.8 dB at 500 MHz to 0.13 dB at DC through "
                   "a knee its skin cells put near 200 MHz (their fit band starts there); (8a) sees none of it from "
                   "500 MHz and reads 0.84 dB too lossy at DC, its pulse 18.5 % of its peak off")
def test_the_project_channel_from_500_mhz_reads_as_the_direct_one():
    ch = prepared("project_500m.s4p")
    f, db = sdd21_db(ch)
    _, db_ref = sdd21_db(None)
    assert np.max(np.abs(db - db_ref)) < 0.1
    assert pulse_error(model.far_end(STEP, 100.0, channel=ch), model.far_end(STEP, 100.0)) < 0.01


# ---- causality (8g, 8h) -------------------------------------------------------------------------

def _uniform(delay_s, f_top=25e9, step_hz=100e6):
    f = step_hz * np.arange(int(round(f_top / step_hz)) + 1)
    return f, np.exp(-2j * np.pi * f * delay_s)


def test_share_before_arrival_known_answers():
    # A pure delay of 1 ns: nothing before it (the Hann main lobe is +-40 ps at 25 GHz, the guard);
    # the same spectrum conjugated (an advance of 1 ns: a response at -1 ns): all of it before t = 0;
    # a 0.5 V unit response at 1 ns with 0.02 V at -1 ns: 0.02 / 0.52 of it.
    f, y = _uniform(1e-9)
    assert model.pre_arrival_share(f, y, f[-1], 1e-9) < 1e-4
    assert model.pre_arrival_share(f, np.conj(y), f[-1], 0.0) > 0.99
    mixed = 0.5 * y + 0.02 * np.conj(y)
    assert model.pre_arrival_share(f, mixed, f[-1], 1e-9) == pytest.approx(0.02 / 0.52, rel=0.02)
    assert model.pre_arrival_share(f, np.zeros(f.size), f[-1]) == 0.0


@pytest.mark.parametrize("order", [1, 2])
def test_minimum_phase_of_poles_is_their_phase(order):
    # |H| of H = 1 / (1 + j f / fc)^order, fc = 5 GHz, on a grid to 200 GHz: its minimum phase is
    # -order atan(f / fc) within 1e-3 rad to 25 GHz once a delay of under 1 ps a pole is taken out
    # (the cepstrum's view of the spectrum's end at 200 GHz: 0.94 ps a pole; the repair fits the delay, 8h).
    f = 50e6 * np.arange(4001)
    h = 1 / (1 + 1j * f / 5e9) ** order
    mp = model.minimum_phase(np.abs(h))
    keep = f <= 25e9
    d = np.unwrap(np.angle(mp[keep])) - np.unwrap(np.angle(h[keep]))
    slope = np.sum(d * f[keep]) / np.sum(f[keep] ** 2)
    assert np.max(np.abs(d - slope * f[keep])) < 1e-3
    assert 0 < slope / (2 * np.pi) < order * 1e-12
    assert np.abs(mp[0] - 1) < 1e-6 and np.allclose(np.abs(mp), np.abs(h))


@pytest.mark.parametrize("name, share", [("line_linear.s4p", 0.068), ("line_magnitude.s4p", 0.091)])
def test_a_non_causal_copy_is_repaired_to_the_causal_pulse(name, share):
    # |S21| of the causal line with a linear phase (as simple loss models write) or with none: 6.8 %
    # and 9.1 % of the response before its arrival, above CAUSAL_REPAIR and under CAUSAL_REFUSE. The
    # repair (minimum phase and the fitted delay, 8h) brings the pulse within 1 % of the causal line's
    # (measured 0.84 and 0.82 %: the copies have no reflections, the line has); unrepaired, the
    # copy's pulse is more than 5 % off.
    ch = prepared(name)
    assert ch.causality["SDD21"] == pytest.approx(share, abs=0.01)
    assert ch.repaired and max(ch.causality_after["SDD21"], ch.causality_after["SDD12"]) < model.CAUSAL_REPAIR
    assert any(w.startswith("not causal") and f"{share * 100:.2g}"[:3] in w for w in ch.warnings), ch.warnings
    ref = model.far_end(STEP, 100.0, channel=prepared("line_10m.s4p"))
    assert pulse_error(model.far_end(STEP, 100.0, channel=ch), ref) < 0.01


def test_without_the_repair_the_linear_copy_is_far_off(monkeypatch):
    monkeypatch.setattr(model, "CAUSAL_REPAIR", 1.0)
    ch = prepared("line_linear.s4p")
    assert not ch.repaired
    ref = model.far_end(STEP, 100.0, channel=prepared("line_10m.s4p"))
    assert pulse_error(model.far_end(STEP, 100.0, channel=ch, window_s=32e-9), ref) > 0.05


def test_a_response_before_its_arrival_is_refused():
    # The line's dispersion reversed in time: 16 % before its arrival, above CAUSAL_REFUSE (12.5 %).
    with pytest.raises(model.ChannelFileError, match=r"not causal: 16(\.\d)? % of SDD21's impulse response lies "
                                                     r"before its arrival, beyond the 12.5 %"):
        prepared("line_reversed.s4p")


@pytest.mark.parametrize("bad", ["SDD21", "SDD12"])
def test_the_refusal_names_the_worse_transmission(bad):
    # A differential 2-port whose one transmission is the reversed line's and the other the causal
    # line's: the refusal names the reversed one, whichever it is.
    good, rev = prepared("line_10m.s4p"), skrf.Network(str(CASES / "line_reversed.s4p"))
    s_good, s_rev = model.sdd_of(model.read_touchstone(CASES / "line_10m.s4p")).s, model.sdd_of(rev).s
    s = s_good.copy()
    i, j = (1, 0) if bad == "SDD21" else (0, 1)
    s[:, i, j] = s_rev[:, i, j]
    net = skrf.Network(frequency=rev.frequency, s=s, z0=100.0, name="mixed")
    with pytest.raises(model.ChannelFileError, match=f"of {bad}'s impulse response"):
        model.prepare_channel(net)
    assert not good.repaired


# ---- the step (8e) -----------------------------------------------------------------------------

def test_a_step_too_coarse_for_the_delay_is_refused():
    # The project's channel (1.04 ns) at 500 MHz steps turns 3.3 rad a step, which unwraps as a rise:
    # a delay of -0.96 ns. At 1 GHz steps it turns 6.6 rad, which wraps to a delay of 45 ps: the far
    # end does not settle within the file's 1 ns period.
    with pytest.raises(model.ChannelFileError, match="rises with frequency .* 500 MHz is too coarse"):
        prepared("project_step500m.s4p")
    with pytest.raises(model.ChannelFileError, match="step of 1000 MHz is too coarse: the far end does not settle "
                                                     "within the file's own period of 1 / 1000 MHz = 1 ns"):
        prepared("project_1g.s4p")


def test_the_phase_step_limit_known_answer():
    # A delay of 3 ns at 100 MHz steps turns 1.88 rad a step (> pi / 2): refused, with the step needed
    # (pi / 2 / (2 pi 3 ns) = 83.3 MHz); at 50 MHz steps (0.94 rad) it is read.
    for step_hz, refused in ((100e6, True), (50e6, False)):
        f = step_hz * np.arange(1, int(25e9 / step_hz) + 1)
        s = np.zeros((f.size, 2, 2), dtype=complex)
        s[:, 0, 1] = s[:, 1, 0] = 0.5 * np.exp(-2j * np.pi * f * 3e-9)
        net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=100.0, name="delay")
        if refused:
            with pytest.raises(model.ChannelFileError, match=r"turns 1.88 rad a step.*at most 83.33 MHz"):
                model.prepare_channel(net)
        else:
            assert model.prepare_channel(net).phase_step_rad == pytest.approx(2 * np.pi * 50e6 * 3e-9, rel=1e-6)


# ---- passivity (8f) ----------------------------------------------------------------------------

def test_a_file_1e4_over_passive_is_clipped_with_a_warning():
    ch = prepared("line_over_1e-4.s4p")
    assert ch.passivity_excess == pytest.approx(1e-4, rel=1e-3) and ch.passivity_clipped
    assert any(w.startswith("not passive by 0.0001") for w in ch.warnings), ch.warnings
    sv = np.linalg.svd(ch.s, compute_uv=False)[:, 0]
    assert sv.max() <= 1 + 1e-6
    ref = model.far_end(STEP, 100.0, channel=prepared("line_10m.s4p"))
    assert pulse_error(model.far_end(STEP, 100.0, channel=ch), ref) < 0.002  # a 1e-4 scale, then clipped


def test_a_file_1e2_over_passive_is_refused():
    with pytest.raises(model.ChannelFileError, match=r"not passive: the largest singular value of S is 1.01 .* "
                                                     r"beyond the tolerance of 1 \+ 0.001"):
        model.read_touchstone(CASES / "line_over_1e-2.s4p")
    net = skrf.Network(str(CASES / "line_over_1e-2.s4p"))
    with pytest.raises(model.ChannelFileError, match="not passive"):
        model.prepare_channel(net)


@pytest.mark.parametrize("diag", [(1.2, 0.5), (0.5, 1.2)])
def test_clip_passive_known_answer(diag):
    # diag(1.2, 0.5) rotated by a unitary U: clipped to U diag(1, 0.5) U^H, in both orders; a passive
    # S is left as it is.
    u = np.array([[1, 1j], [1j, 1]]) / np.sqrt(2)
    s = (u @ np.diag(diag) @ u.conj().T)[None]
    out = model.clip_passive(s)
    assert np.allclose(out[0], u @ np.diag(np.minimum(diag, 1.0)) @ u.conj().T)
    passive = (u @ np.diag((0.9, 0.5)) @ u.conj().T)[None]
    assert np.array_equal(model.clip_passive(passive), passive)


# ---- the window (8i) ---------------------------------------------------------------------------

def test_the_project_channel_keeps_its_16_ns_window():
    # The rule (8i) on the project's channel itself, exact from DC at 10 MHz steps to 200 GHz: it
    # settles to SETTLE_REL in 7.9 ns, so its window stays 16 ns; and far_end without a channel uses
    # the project channel on exactly that grid (the benches' figures do not move).
    from bandboost import channel

    f = 10e6 * np.arange(20001)
    sdd = model.sdd_of(channel.network(channel.design(), skrf.Frequency.from_f(np.maximum(f, 1e3), unit="hz")))
    settle = model.settle_time(f, sdd.s, f[-1])
    assert 7e-9 < settle < 8e-9
    fe = model.far_end(STEP, 100.0)
    explicit = model.far_end(STEP, 100.0, channel=model.project_channel(DT, model.WINDOW_S))
    assert fe.rise_v.size == int(round(16e-9 / DT))
    assert np.array_equal(fe.rise_v, explicit.rise_v) and np.array_equal(fe.fall_v, explicit.fall_v)


@pytest.mark.parametrize("delay_s, window_s", [(1e-9, 16e-9), (9e-9, 32e-9), (20e-9, 64e-9), (5e-9, 16e-9)])
def test_the_window_follows_the_channel(delay_s, window_s):
    # A matched flat line of 6 dB and a delay of 1, 9 or 20 ns (10 MHz steps to 25 GHz): it settles
    # 1.28 ns after its delay (the sidelobes of the model's taper from 20 to 25 GHz fall under
    # SETTLE_REL there), and the window is the least 16 ns 2^k holding twice that.
    f = 10e6 * np.arange(1, 2501)
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 0.5 * np.exp(-2j * np.pi * f * delay_s)
    ch = model.prepare_channel(skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=100.0, name="d"))
    assert ch.settle_s == pytest.approx(delay_s + 1.28e-9, abs=0.05e-9)
    assert ch.window_s == window_s
    fe = model.far_end(STEP, 100.0, channel=ch, load=NO_PAD)
    assert fe.rise_v.size == int(round(window_s / DT))
    assert fe.t_ref_s == pytest.approx(delay_s - 1.4e-12, abs=0.2e-12)  # the overshoot: half-swing 1.4 ps early


# ---- the command line ----------------------------------------------------------------------------

def _inputs(tmp_path):
    f = np.linspace(1e8, 3e10, 60)
    z = np.full(f.size, 100.0 + 0j)
    return model.save_inputs(tmp_path / "in.npz", {4: step(4, ramp_s=15e-12, overshoot=0.05),
                                                   5: step(5, ramp_s=15e-12, overshoot=0.08)},
                             {4: (f, z), 5: (f, z)}, corner="tt", source="synthetic steps (tests/test_model.py)")


@pytest.mark.parametrize("name, warned", [("line_10m.s4p", False), ("line_linear.s4p", True),
                                          ("line_over_1e-4.s4p", True)])
def test_cli_prints_the_channel_before_the_choice(tmp_path, capsys, name, warned):
    code = model.main(["--touchstone", str(CASES / name), "--corner", "tt", "--inputs", str(_inputs(tmp_path))])
    out = capsys.readouterr()
    assert code == 0, out.err
    lines = out.out.splitlines()
    first = {key: next(i for i, line in enumerate(lines) if line.startswith(key))
             for key in ("channel_loss_db_at_12.5ghz", "channel_passivity_excess", "channel_causal_share_pct_sdd21",
                         "channel_window_ns", "stat_eye_width_ui", "model_code_boost")}
    assert max(first[k] for k in first if k.startswith("channel")) < first["stat_eye_width_ui"]
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    assert float(figures["channel_window_ns"]) == 16
    assert float(figures["channel_loss_db_at_12.5ghz"]) == pytest.approx(8.19, abs=0.01)
    warnings = [line for line in lines if line.startswith("# warning:")]
    assert bool(warnings) == warned
    assert all(lines.index(w) < first["stat_eye_width_ui"] for w in warnings)


@pytest.mark.parametrize("name, reason", [("line_reversed.s4p", "not causal"), ("project_1g.s4p", "too coarse"),
                                          ("line_over_1e-2.s4p", "not passive")])
def test_cli_refuses_with_the_reason(tmp_path, capsys, name, reason):
    code = model.main(["--touchstone", str(CASES / name), "--corner", "tt", "--inputs", str(_inputs(tmp_path))])
    out = capsys.readouterr()
    assert code == 2 and out.out == ""
    assert len(out.err.strip().splitlines()) == 1 and reason in out.err
