"""Known answers of the model's two edge sets and the lane's UI widths (bandboost.model (7) to (7e),
bandboost.stateye (1b), (2b), (3b)): the edge classes, the superposition with equal sets against the
one-set formula, an isolated bit and a 1010 run with a known after-edge loss, the four-state pass
against an enumeration of every bit pattern and against the two-state pass, the statistical eye
with a known loss, the UI widths' offsets and the slots' phase, and the refusals."""
from __future__ import annotations

import dataclasses
import itertools
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import oaconvolve
from scipy.special import ndtri

from bandboost import model, stateye

ROOT = Path(__file__).resolve().parent.parent
UI = 40e-12
DT = 0.5e-12
S = int(round(UI / DT))


def far(rise, fall, rise_e=None, fall_e=None, v=0.1):
    """A FarEnd straight from edge responses (0 to D and 0 to -D), D = 2 v."""
    return model.FarEnd(code=0, dt_s=DT, edge_s=4 * UI, rise_v=rise, fall_v=fall, v_zero=-v, v_one=v,
                        t_ref_s=0.0, ui_s=UI, rise_edge_v=rise_e, fall_edge_v=fall_e)


def ramps(n_ui=24, ramp_ui=1.5, v=0.1):
    """Linear edges over ramp_ui from the boundary (4 UI into the record), and the sample times."""
    t = np.arange(n_ui * S) * DT - 4 * UI
    r = 2 * v * np.clip(t / (ramp_ui * UI), 0.0, 1.0)
    return t, r, -r


def one_set_waveform(fe, bits, prev):
    """The superposition (7) with one set, as the model wrote it before the after-edge set."""
    b = np.asarray(bits)
    full = np.r_[prev, b]
    rise = (full[1:] == 1) & (full[:-1] == 0)
    fall = (full[1:] == 0) & (full[:-1] == 1)
    imp_r, imp_f = np.zeros(b.size * S), np.zeros(b.size * S)
    imp_r[::S], imp_f[::S] = rise, fall
    inc = oaconvolve(imp_r, np.diff(fe.rise_v, prepend=0.0)) + oaconvolve(imp_f, np.diff(fe.fall_v, prepend=0.0))
    return (fe.v_one if prev else fe.v_zero) + np.cumsum(inc)


def test_edge_classes_known_answer():
    # bits 0 0 1 0 1 1 0 0 after a settled 0: a rise after a run at 2, a fall after an edge at 3, a
    # rise after an edge at 4, a fall after a run at 6
    c = model.edge_classes([0, 0, 1, 0, 1, 1, 0, 0], 0)
    assert np.flatnonzero(c["rise_run"]).tolist() == [2]
    assert np.flatnonzero(c["fall_edge"]).tolist() == [3]
    assert np.flatnonzero(c["rise_edge"]).tolist() == [4]
    assert np.flatnonzero(c["fall_run"]).tolist() == [6]
    # the bits before bit 0 set its class: 1 then 0 before a 1 makes bit 0 a rise after an edge
    c = model.edge_classes([1, 1], 0, prev2_bit=1)
    assert c["rise_edge"].tolist() == [True, False] and not c["rise_run"].any()
    with pytest.raises(ValueError):
        model.edge_classes([0, 2, 1], 0)
    with pytest.raises(ValueError):
        model.edge_classes([0, 1], 3)


def test_equal_sets_give_the_one_set_waveform():
    # the same superposition to round-off (each class is its own convolution now)
    _, r, f = ramps()
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0]
    one = far(r, f)
    two = far(r, f, r.copy(), f.copy())
    want = one_set_waveform(one, bits, 0)
    for fe in (one, two):
        _, v = model.far_end_waveform(fe, bits, prev_bit=0)
        assert v == pytest.approx(want, abs=1e-15)
    # offsets of zero are the even grid
    _, v = model.far_end_waveform(two, bits, prev_bit=0, offsets_s=np.zeros(len(bits)))
    assert v == pytest.approx(want, abs=1e-15)


def test_an_isolated_bit_and_1010_take_the_after_edge_steps():
    # a known after-edge loss: an edge after an edge has 20 % less swing over its first UI
    t, r, f = ramps(ramp_ui=0.25)
    loss = 0.2 * np.where((t > 0) & (t < UI), 1.0, 0.0) * (2 * 0.1)
    fe = far(r, f, r - loss, f + loss)
    at = lambda tau: int(round(tau / DT)) + 4 * S  # noqa: E731  (the sample tau after bit 0's boundary)
    bits = [0] * 4 + [1] + [0] * 8
    _, v = model.far_end_waveform(fe, bits, prev_bit=0)
    # the isolated 1 at bit 4: half a UI into bit 5, v_zero + r(1.5 UI) + f_e(0.5 UI) = -0.1 + 0.2 - 0.16
    assert v[at(5.5 * UI)] == pytest.approx(-0.06, abs=1e-12)
    assert v[at(4.5 * UI)] == pytest.approx(0.1, abs=1e-12)  # its own UI: an after-run rise, the full swing
    # in 1010 every edge after the first is after an edge: mid-UI levels sit 40 mV inside the swing
    alt = [0] * 4 + [1, 0] * 10
    _, v = model.far_end_waveform(fe, alt, prev_bit=0)
    for k in range(6, len(alt)):
        assert v[at((k + 0.5) * UI)] == pytest.approx(0.06 if alt[k] else -0.06, abs=1e-12)
    # with one set: the full swing
    _, v1 = model.far_end_waveform(far(r, f), alt, prev_bit=0)
    assert v1[at(10.5 * UI)] == pytest.approx(0.1, abs=1e-12)


def test_offsets_move_each_edge_by_its_slot():
    t, r, f = ramps(ramp_ui=0.5)
    fe = far(r, f, r.copy(), f.copy())
    bits = [0, 0, 1, 1, 0, 0, 1, 1]
    d = np.array([0.0, 0.0, 3e-12, 0.0, -2.5e-12, 0.0, 1.25e-12, 0.0])
    _, v = model.far_end_waveform(fe, bits, prev_bit=0, offsets_s=d)
    _, v0 = model.far_end_waveform(fe, bits, prev_bit=0)
    # the rise of bit 2 moved 3 ps later: v at its 25 % point is v0 at 3 ps earlier
    k = 2 * S + 4 * S + int(round(5e-12 / DT))
    assert v[k] == pytest.approx(v0[k - 6], abs=1e-9)
    # the fall of bit 4 moved 2.5 ps earlier
    k = 4 * S + 4 * S + int(round(5e-12 / DT))
    assert v[k] == pytest.approx(v0[k + 5], abs=1e-9)
    with pytest.raises(ValueError):
        model.far_end_waveform(fe, bits, offsets_s=np.zeros(3))
    with pytest.raises(ValueError):
        model.far_end_waveform(fe, bits, offsets_s=np.full(len(bits), 20e-12))


def test_slot_offsets_from_widths():
    w = np.array([38.74, 40.58, 40.08, 40.60]) * 1e-12
    d = model.slot_offsets(w, 8, 0)
    starts = np.array([0.0, 38.74, 79.32, 119.40]) - 40 * np.arange(4)
    starts = (starts - starts.mean()) * 1e-12
    assert d[:4] == pytest.approx(starts, abs=1e-18) and d[4:] == pytest.approx(starts, abs=1e-18)
    # the first bit's slot turns them
    assert model.slot_offsets(w, 4, 3) == pytest.approx(np.roll(starts, -3), abs=1e-18)
    # even widths: no offset
    assert np.all(model.slot_offsets([UI] * 4, 5, 2) == 0)
    for bad in ([UI] * 3, [UI, UI, UI, 2 * UI], [UI, UI, -UI, 3 * UI], [UI, UI, UI, np.nan]):
        with pytest.raises(ValueError):
            model.slot_offsets(bad, 4, 0)
    for slot in (4, -1, 1.5, True):
        with pytest.raises(ValueError):
            model.slot_offsets([UI] * 4, 4, slot)
    with pytest.raises(ValueError):
        model.LaneWidths((UI, UI, UI), "three")


def test_slot_phase_fit_picks_the_turn_either_way():
    p = np.array([-0.5, 0.3, 0.1, 0.1]) * 1e-12
    fit = model.slot_phase_fit(p, p)
    assert min(fit, key=fit.get) == 0 and fit[0] == 0
    turned = np.roll(p, 1)  # measured[q + 1] = p[q]: the slots turned by one
    fit = model.slot_phase_fit(turned, p)
    assert min(fit, key=fit.get) == 1 and fit[1] == pytest.approx(0, abs=1e-20)
    fit = model.slot_phase_fit(np.roll(p, 3), p)
    assert min(fit, key=fit.get) == 3
    with pytest.raises(ValueError):
        model.slot_phase_fit(p[:3], p)


def test_slot_position_errors_known_answer():
    # a square wave with every boundary of slot q moved by e_q: the crossings give e back (mean out)
    e = np.array([0.6, -0.2, -0.6, 0.2]) * 1e-12
    bits = np.array([1, 0] * 40 + [1, 1, 0, 0] * 20)
    t = np.arange(0, (bits.size + 2) * UI, DT)
    v = np.full(t.size, -1.0 if bits[0] == 0 else 1.0)
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            tc = k * UI + e[(2 + k) % 4]
            v = np.where(t >= tc, 1.0 if bits[k] else -1.0, v) if False else v
    # linear edges of 10 ps centred on each boundary
    v = np.zeros(t.size) + (2 * bits[0] - 1)
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            tc = k * UI + e[(2 + k) % 4]
            v += (2 * bits[k] - 1 - (2 * bits[k - 1] - 1)) * np.clip((t - tc) / 10e-12 + 0.5, 0, 1)
    got, counts = model.slot_position_errors(t, v, UI, 0.0, bits.size, 2)
    assert got == pytest.approx(e, abs=1e-15)
    assert counts.sum() > 100
    with pytest.raises(ValueError):
        model.slot_position_errors(t, v, UI, 0.0, bits.size + 10, 2)
    with pytest.raises(ValueError):
        model.slot_position_errors(t, v, UI, 0.0, bits.size, 5)


# ---- the statistical eye with two edge sets -----------------------------------------------------


def cursors(rng, count=3, first=-1, memory=True, phases=2):
    ph = -2e-12 + 1e-12 * np.arange(phases)
    rr = rng.normal(0, 0.01, (phases, count))
    ff = rng.normal(0, 0.01, (phases, count))
    kw = {}
    if memory:
        kw = {"rise_edge_v": rr + rng.normal(0, 0.005, rr.shape), "fall_edge_v": ff + rng.normal(0, 0.005, ff.shape)}
    return stateye.Cursors(ph, rr, ff, first, -0.1, 0.1, UI, **kw)


def enumerate_cf(c: stateye.Cursors, nu):
    """E[exp(-2 pi i nu v_n) | b_n] of (1b) over every pattern of the bits that reach v_n."""
    k = c.rise_v.shape[1]
    g = {0: np.zeros((c.phases_s.size, nu.size), complex), 1: np.zeros((c.phases_s.size, nu.size), complex)}
    # bits b_{n-j} for j = first .. last + 2 (the two oldest set the oldest edge's class)
    js = list(range(c.first, c.first + k + 2))
    for combo in itertools.product((0, 1), repeat=len(js)):
        b = dict(zip(js, combo))
        v = np.full(c.phases_s.size, c.v_one if b[0] else c.v_zero)
        for col in range(k):
            j = c.first + col
            now, before, older = b[j], b[j + 1], b[j + 2]
            if now == before:
                continue
            after_edge = before != older
            if now:
                v = v + (c.rise_edge_v if after_edge else c.rise_v)[:, col]
            else:
                v = v + (c.fall_edge_v if after_edge else c.fall_v)[:, col]
        g[b[0]] += np.exp(-2j * np.pi * nu[None, :] * v[:, None]) / 2 ** (len(js) - 1)
    return g[0], g[1]


@pytest.mark.parametrize("first", [0, -1])
def test_four_state_pass_against_every_pattern(first):
    rng = np.random.default_rng(7)
    c = cursors(rng, count=3, first=first)
    nu = np.linspace(0, 300.0, 7)
    g0, g1 = stateye.isi_characteristic(c, nu)
    e0, e1 = enumerate_cf(c, nu)
    assert g0 == pytest.approx(e0, abs=1e-12) and g1 == pytest.approx(e1, abs=1e-12)
    # the after-edge cursors matter: the one-set pass differs from the enumeration
    plain = dataclasses.replace(c, rise_edge_v=None, fall_edge_v=None)
    p0, _ = stateye.isi_characteristic(plain, nu)
    assert np.abs(p0 - e0).max() > 1e-3


def test_four_state_pass_with_equal_sets_is_the_two_state_pass():
    rng = np.random.default_rng(3)
    c = cursors(rng, count=5, first=-2, memory=False)
    same = dataclasses.replace(c, rise_edge_v=c.rise_v.copy(), fall_edge_v=c.fall_v.copy())
    nu = np.linspace(0, 500.0, 11)
    a, b = stateye.isi_characteristic(c, nu), stateye.isi_characteristic(same, nu)
    assert a[0] == pytest.approx(b[0], abs=1e-13) and a[1] == pytest.approx(b[1], abs=1e-13)
    ea, eb = stateye.stat_eye(c, rj_s=0.0), stateye.stat_eye(same, rj_s=0.0)
    assert eb.height_v == pytest.approx(ea.height_v, abs=1e-9)


def test_stat_eye_with_a_known_after_edge_loss():
    # no ISI but an after-edge loss delta at the main cursor: a 1 after 0 after 1 sits at A - delta,
    # one pattern in four of the ones, so the ones' contour is where Q((A - delta - v) / sigma) / 4 = 2e-12
    a, delta, sigma = 0.1, 0.012, 0.5e-3
    ph = -2e-12 + 1e-12 * np.arange(5)
    zero = np.zeros((ph.size, 1))
    c = stateye.Cursors(ph, zero, zero, 0, -a, a, UI, rise_edge_v=zero - delta, fall_edge_v=zero + delta)
    e = stateye.stat_eye(c, rj_s=0.0, noise_v=sigma)
    q = -ndtri(8e-12)
    assert e.height_v == pytest.approx(2 * (a - delta - q * sigma), abs=10e-6)
    # with the loss on the rise alone the worse side is still the rise's, either way round
    c2 = stateye.Cursors(ph, zero, zero, 0, -a, a, UI, rise_edge_v=zero - delta, fall_edge_v=zero + 0.5 * delta)
    c3 = stateye.Cursors(ph, zero, zero, 0, -a, a, UI, rise_edge_v=zero - 0.5 * delta, fall_edge_v=zero + delta)
    h2, h3 = stateye.stat_eye(c2, rj_s=0.0, noise_v=sigma).height_v, stateye.stat_eye(c3, rj_s=0.0, noise_v=sigma).height_v
    assert h2 == pytest.approx(e.height_v, abs=10e-6) and h3 == pytest.approx(e.height_v, abs=10e-6)
    # without the loss: the lone level's contour
    plain = stateye.stat_eye(stateye.Cursors(ph, zero, zero, 0, -a, a, UI), rj_s=0.0, noise_v=sigma)
    assert plain.height_v - e.height_v == pytest.approx(2 * delta, abs=0.2e-3)


def test_cursors_refuse_half_an_edge_set():
    ph = -2e-12 + 1e-12 * np.arange(3)
    zero = np.zeros((3, 2))
    with pytest.raises(ValueError):
        stateye.Cursors(ph, zero, zero, -1, -0.1, 0.1, UI, rise_edge_v=zero)
    with pytest.raises(ValueError):
        stateye.Cursors(ph, zero, zero, -1, -0.1, 0.1, UI, rise_edge_v=zero, fall_edge_v=np.zeros((3, 3)))
    with pytest.raises(ValueError):
        stateye.Cursors(ph, zero, zero, -1, -0.1, 0.1, UI, rise_edge_v=zero, fall_edge_v=zero + np.nan)


# ---- the steps, their file and the model's use of them ---------------------------------------------


def through(f_max=1e12, step_hz=62.5e6):
    """A differential through (Sdd21 = 1, no reflection), 100 ohm, DC to f_max."""
    import skrf

    f = skrf.Frequency.from_f(step_hz * np.arange(0, int(f_max / step_hz) + 1), unit="hz")
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    return model.channel_on_grid(skrf.Network(frequency=f, s=s, z0=100.0, name="through"), DT)


def pad_step(loss=0.0, swing=0.3):
    """A pad step pair with a linear 10 ps edge, and an after-edge set that loses `loss` of the swing
    over the first UI after its edge."""
    n = int(round(20 * UI / DT)) + 1
    edge = 4 * UI
    t = np.arange(n) * DT - edge
    base = np.clip(t / 10e-12 + 0.5, 0, 1)
    lo, hi = -swing / 2, swing / 2
    dip = loss * swing * ((t > 0) & (t < UI))
    return model.StepResponse(code=2, dt_s=DT, edge_s=edge, rise_v=lo + swing * base, fall_v=hi - swing * base,
                              v_low=lo, v_high=hi, rise_edge_v=lo + swing * base - dip,
                              fall_edge_v=hi - swing * base + dip)


def test_inputs_file_keeps_the_after_edge_set(tmp_path):
    st = pad_step(0.05)
    path = model.save_inputs(tmp_path / "in.npz", {2: st}, {2: (np.array([1e8, 1e10]), np.array([100.0, 90.0]))},
                             corner="ss", source="test")
    back = model.load_inputs(path).responses[2]
    assert np.array_equal(back.rise_edge_v, st.rise_edge_v) and np.array_equal(back.fall_edge_v, st.fall_edge_v)
    # a file with half the set is refused
    data = dict(np.load(path))
    del data["fall_edge_2"]
    np.savez(tmp_path / "half.npz", **data)
    with pytest.raises(ValueError):
        model.load_inputs(tmp_path / "half.npz")
    # and a set that does not end at its level
    with pytest.raises(ValueError):
        model.check_step(dataclasses.replace(st, fall_edge_v=st.rise_edge_v))


def test_lane_eye_with_equal_sets_and_even_widths_is_unchanged():
    st = pad_step(0.0)
    plain = dataclasses.replace(st, rise_edge_v=None, fall_edge_v=None)
    pattern = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1] * 4, dtype=np.int8)
    ch = through()
    a = model.lane_sent_eye_height({2: plain}, 100.0, 2, pattern, 21, 40, channel=ch)
    b = model.lane_sent_eye_height({2: st}, 100.0, 2, pattern, 21, 40, channel=ch,
                                   widths=model.LaneWidths((UI,) * 4, "even", 1))
    assert b == pytest.approx(a, abs=1e-12)
    assert a == pytest.approx(0.3, abs=0.01)  # a through: the pad's swing
    # a known after-edge loss of 10 % over the first UI: the eye's worst 1 (and 0) lose 30 mV
    lossy = model.lane_sent_eye_height({2: pad_step(0.1)}, 100.0, 2, pattern, 21, 40, channel=ch)
    assert lossy == pytest.approx(a - 2 * 0.03, abs=2e-3)
    # uneven widths move the edges: the 10 ps edges stay inside their UIs, the eye's best phase as open
    uneven = model.lane_sent_eye_height({2: plain}, 100.0, 2, pattern, 21, 40, channel=ch,
                                        widths=model.LaneWidths((38e-12, 42e-12, 38e-12, 42e-12), "uneven"))
    assert uneven == pytest.approx(a, abs=2e-3)
    with pytest.raises(ValueError):
        model.lane_sent_eye_height({2: st}, 100.0, 3, pattern, 21, 40, channel=ch)
    with pytest.raises(ValueError):
        model.lane_sent_eye_height({2: st}, 100.0, 2, np.ones(16, dtype=np.int8), 0, 10, channel=ch)
    with pytest.raises(ValueError):
        model.lane_sent_eye_height({2: st}, 100.0, 2, pattern, -1, 40, channel=ch)


def test_choice_with_equal_sets_is_the_one_set_choice():
    st = pad_step(0.0)
    plain = dataclasses.replace(st, rise_edge_v=None, fall_edge_v=None)
    ch = through()
    # no deterministic jitter: on a through the eye is flat over many phases, and with the dual-Dirac
    # the height's few candidate phases (stateye (8)) are picked among near-ties by round-off
    plain_eye = model.Assumptions()
    a = model.choose_code({2: plain}, 100.0, "ss", channel=ch, assumptions=plain_eye)
    b = model.choose_code({2: st}, 100.0, "ss", channel=ch, assumptions=plain_eye)
    assert b.widths_ui[2] == pytest.approx(a.widths_ui[2], abs=1e-5)  # the tails at 1e-12 to round-off
    assert b.heights_v[2] == pytest.approx(a.heights_v[2], abs=1e-8)
    # a known loss of 8 % over the first UI after an edge: the height loses 2 x 24 mV
    lossy = model.choose_code({2: pad_step(0.08)}, 100.0, "ss", channel=ch, assumptions=plain_eye)
    assert lossy.heights_v[2] == pytest.approx(a.heights_v[2] - 2 * 0.024, abs=1e-3)


def test_the_package_imports_no_bench():
    for path in (ROOT / "bandboost").glob("*.py"):
        text = path.read_text()
        assert "from benches" not in text and "import benches" not in text, path.name


def test_the_command_line_runs_the_driver_benches_as_a_program(tmp_path, monkeypatch):
    st = pad_step(0.02)
    script = tmp_path / "bench.py"
    script.write_text(
        "import sys, numpy as np\n"
        "sys.path.insert(0, %r)\n"
        "from bandboost import model\n"
        "args = sys.argv[1:]\n"
        "assert '--responses-only' in args\n"
        "out = args[args.index('--out') + 1]\n"
        "import pathlib; pathlib.Path(out).mkdir(parents=True, exist_ok=True)\n"
        "d = np.load(%r)\n"
        "st = model.StepResponse(2, float(d['dt']), float(d['edge']), d['r'], d['f'], float(d['lo']), float(d['hi']),"
        " d['re'], d['fe'])\n"
        "model.save_inputs(pathlib.Path(out) / model.INPUTS_FILE, {2: st}, {2: (np.array([1e8, 1e10]),"
        " np.array([100.0, 90.0]))}, corner=args[args.index('--corner') + 1], source='fake bench')\n"
        % (str(ROOT), str(tmp_path / "st.npz")))
    np.savez(tmp_path / "st.npz", dt=st.dt_s, edge=st.edge_s, r=st.rise_v, f=st.fall_v, lo=st.v_low, hi=st.v_high,
             re=st.rise_edge_v, fe=st.fall_edge_v)
    monkeypatch.setattr(model, "DRIVER_BENCH", script)
    got = model._driver_inputs("ss", tmp_path / "run", None)
    assert got.source == "fake bench" and np.array_equal(got.responses[2].rise_edge_v, st.rise_edge_v)
    script.write_text("import sys\nprint('no models here', file=sys.stderr)\nsys.exit(3)\n")
    with pytest.raises(ValueError, match="no models here"):
        model._driver_inputs("ss", tmp_path / "run2", None)
    monkeypatch.setattr(model, "DRIVER_BENCH", tmp_path / "missing.py")
    with pytest.raises(ValueError):
        model._driver_inputs("ss", tmp_path / "run3", None)
